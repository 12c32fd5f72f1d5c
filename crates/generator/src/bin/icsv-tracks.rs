// icsv-tracks command

use generator::tracks::write_track_files;
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: icsv-tracks [--template FILE] --platform MAKE_TRACKS.tcl --out DIR";

struct Options {
    template: PathBuf,
    platform: PathBuf,
    out: PathBuf,
}

fn parse_options() -> Result<Options, String> {
    let mut template = PathBuf::from("template/icsv.toml");
    let mut platform = None;
    let mut out = None;
    let mut arguments = std::env::args().skip(1);
    while let Some(flag) = arguments.next() {
        let value = arguments
            .next()
            .map(PathBuf::from)
            .ok_or_else(|| format!("{flag} needs a value\n{USAGE}"));
        match flag.as_str() {
            "--template" => template = value?,
            "--platform" => platform = Some(value?),
            "--out" => out = Some(value?),
            _ => return Err(format!("unknown argument {flag}\n{USAGE}")),
        }
    }
    Ok(Options {
        template,
        platform: platform.ok_or_else(|| format!("--platform is required\n{USAGE}"))?,
        out: out.ok_or_else(|| format!("--out is required\n{USAGE}"))?,
    })
}

fn run() -> Result<(), String> {
    let options = parse_options()?;
    eprintln!(
        "icsv-tracks: reading {} and {}",
        options.template.display(),
        options.platform.display()
    );
    for path in write_track_files(&options.template, &options.platform, &options.out)? {
        eprintln!("icsv-tracks: wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("icsv-tracks: {error}");
            ExitCode::from(2)
        }
    }
}
