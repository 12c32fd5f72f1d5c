// Command-line checks shared by the crates' help tests

use std::process::Command;

/// Runs a program and gives its exit status, standard output and standard error.
fn run(program: &str, arguments: &[&str]) -> (Option<i32>, String, String) {
    let output = Command::new(program).args(arguments).output().unwrap();
    (
        output.status.code(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

/// Checks the help, the version and an unknown argument of one program.
pub fn check_command_line(name: &str, program: &str, options: &[&str]) {
    for flag in ["--help", "-h"] {
        eprintln!("test: {name} {flag} exits with 0 and names its options");
        let (status, help, _) = run(program, &[flag]);
        assert_eq!(status, Some(0), "{name} {flag}");
        assert!(help.contains(&format!("Usage: {name}")), "{help}");
        for option in options {
            assert!(
                help.contains(option),
                "{name} {flag} lacks {option}: {help}"
            );
        }
    }

    eprintln!("test: {name} --version exits with 0");
    let (status, version, _) = run(program, &["--version"]);
    assert_eq!(status, Some(0));
    assert!(version.starts_with(name), "{version}");

    eprintln!("test: {name} must exit with 2, unknown argument");
    let (status, _, message) = run(program, &["--corner", "tt"]);
    eprintln!(
        "      status {status:?}: {}",
        message.lines().next().unwrap_or_default()
    );
    assert_eq!(status, Some(2));
    assert!(message.contains("--corner"), "{message}");
}
