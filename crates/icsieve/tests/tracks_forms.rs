// icsieve access with tracks in the OpenLane and make_tracks forms

mod common;

use std::path::PathBuf;

use common::{exits_2, icsieve, text, Run};

fn variable(name: &str) -> String {
    std::env::var(name).unwrap_or_else(|_| panic!("{name} must be set"))
}

/// A file of the kit's hd library or OpenLane folder.
fn kit(path: &str) -> PathBuf {
    PathBuf::from(variable("PDK_ROOT"))
        .join(variable("PDK"))
        .join(path)
}

fn tech_lef() -> PathBuf {
    kit("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
}

fn access(lef: &str, tracks: &str) -> Run {
    icsieve(&[
        "access",
        lef,
        "--tracks",
        tracks,
        "--tech-lef",
        text(&tech_lef()),
    ])
}

/// The summary, which counts the pins and findings.
fn summary(run: &Run) -> &str {
    run.stderr.lines().last().unwrap_or_default()
}

#[test]
fn the_hd_platform_make_tracks_and_the_kit_tracks_info_give_the_same_findings() {
    let lef = kit("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    let platform = PathBuf::from(variable("FLOW_HOME")).join("platforms/sky130hd/make_tracks.tcl");
    let info = kit("libs.tech/openlane/sky130_fd_sc_hd/tracks.info");

    eprintln!("test: hd's whole LEF with the platform's make_tracks.tcl");
    let from_platform = access(text(&lef), text(&platform));
    eprintln!("test: hd's whole LEF with the kit's tracks.info");
    let from_kit = access(text(&lef), text(&info));

    // Exit 1 on both, so that two refusals cannot agree
    assert_eq!(from_platform.status, 1, "{}", from_platform.stderr);
    assert_eq!(from_kit.status, 1, "{}", from_kit.stderr);
    assert!(!from_kit.stdout.is_empty());
    assert_eq!(from_platform.lines(), from_kit.lines());
    assert_eq!(summary(&from_platform), summary(&from_kit));
    assert!(
        summary(&from_kit).contains(" findings"),
        "{}",
        from_kit.stderr
    );
}

#[test]
fn a_case_gives_the_same_finding_in_both_forms() {
    eprintln!("test: short.lef with tracks.info and with the same tracks as make_tracks lines");
    let from_info = access(
        "tests/cases/access/short.lef",
        "tests/cases/access/tracks.info",
    );
    let from_tcl = access(
        "tests/cases/access/short.lef",
        "tests/cases/tracks_forms/make_tracks.tcl",
    );
    assert_eq!(from_info.status, 1, "{}", from_info.stderr);
    assert_eq!(from_tcl.status, 1, "{}", from_tcl.stderr);
    assert_eq!(from_tcl.lines().len(), 1);
    assert_eq!(from_tcl.lines(), from_info.lines());
}

#[test]
fn a_garbled_make_tracks_line_exits_2_with_its_file_and_line() {
    eprintln!("test: must exit 2, met3's y pitch written with a decimal comma at line 5");
    let run = access(
        "tests/cases/access/enclosed.lef",
        "tests/cases/tracks_forms/garbled_met3.tcl",
    );
    exits_2(&run);
    assert!(
        run.stderr.contains(
            "tests/cases/tracks_forms/garbled_met3.tcl:5: -y_pitch `0,68` is not an unsigned decimal: `make_tracks met3"
        ),
        "{}",
        run.stderr
    );
}
