// icsieve access at the limits

mod common;

use std::path::PathBuf;

use common::{exits_2, fails_with, icsieve, passes, scratch, text, Run};

fn case(name: &str) -> String {
    format!("tests/cases/access/{name}")
}

/// The kit's technology LEF, given explicitly so that no default is read.
fn tech_lef() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let kit = std::env::var("PDK").expect("PDK is set");
    PathBuf::from(root)
        .join(kit)
        .join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
        .to_string_lossy()
        .into_owned()
}

/// Runs access on one input with a tracks file and a technology LEF.
fn access_with(input: &str, tracks: &str, tech_lef: &str, extra: &[&str]) -> Run {
    let mut arguments = vec!["access", input, "--tracks", tracks, "--tech-lef", tech_lef];
    arguments.extend_from_slice(extra);
    icsieve(&arguments)
}

/// Runs access on one LEF case with li1 tracks at x = 0.24 + k 0.48 and met1 tracks at y = 0.185 + k 0.37.
fn access(lef: &str) -> Run {
    access_with(&case(lef), &case("tracks.info"), &tech_lef(), &[])
}

/// The finding of an input whose li1 is two pieces with the met1 track in the gap between them.
const GAP: &str = "gap A (0.240, 0.555): access: no crossing on the pin's li1, needs 1; nearest crossing (0.240, 0.555) with L1M1_PR: its li1 reaches 0.063 um past the pin's li1";

#[test]
fn an_mcon_li1_that_fits_exactly_passes_and_a_grid_step_over_fails() {
    // The via's li1 is 0.170 um square, so at (0.720, 1.295) it spans x 0.635 to 0.805
    let run = access("enclosed.lef");
    passes(&run);
    assert!(
        run.stderr.contains("checked 1 signal pin of 1 cell with 5 vias; not checked are 2 power and ground pins; 0 findings"),
        "{}",
        run.stderr
    );

    fails_with(
        &access("short.lef"),
        &["short A (0.720, 1.295): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.720, 1.295) with L1M1_PR: its li1 reaches 0.005 um past the pin's li1"],
    );
}

#[test]
fn an_li1_gap_under_the_mcon_fails_down_to_a_grid_step_and_passes_closed() {
    // The via's li1 spans y 0.470 to 0.640 at (0.240, 0.555), across the gap from y 0.505.
    // Every corner of the gap strip touches the pin, and its middle lies half the gap away.
    fails_with(&access("gap.lef"), &[GAP]);

    // A gap of 0.005 um, whose 2.5 nm is rounded up
    fails_with(
        &access("gap_step.lef"),
        &["gap_step A (0.240, 0.555): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.240, 0.555) with L1M1_PR: its li1 reaches 0.003 um past the pin's li1"],
    );

    passes(&access("gap_closed.lef"));
}

#[test]
fn the_crossings_listing_of_an_li1_gap_names_only_crossings_on_the_li1() {
    // The crossing in the gap is off the pin's li1, so it is reported but not listed
    let listed = |lef: &str| {
        access_with(
            &case(lef),
            &case("tracks.info"),
            &tech_lef(),
            &["--crossings"],
        )
    };
    let run = listed("gap.lef");
    fails_with(&run, &[GAP]);
    assert!(
        !run.stderr.contains("icsieve access: gap A "),
        "{}",
        run.stderr
    );

    let run = listed("gap_step.lef");
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert!(
        run.stderr.contains("icsieve access: gap_step A crossing (0.240, 0.555) with L1M1_PR is blocked: its li1 reaches 0.003 um past the pin's li1\n"),
        "{}",
        run.stderr
    );

    let run = listed("gap_closed.lef");
    passes(&run);
    assert!(
        run.stderr
            .contains("icsieve access: gap_closed A crossing (0.240, 0.555) with L1M1_PR lands\n"),
        "{}",
        run.stderr
    );
}

#[test]
fn met1_at_met1_2_from_a_neighbour_passes_and_a_grid_step_closer_fails() {
    // The narrowest via met1, L1M1_PR_R, reaches x = 0.835, and pin B starts 0.140 or 0.135 um right of it
    passes(&access("spacing_at.lef"));

    fails_with(
        &access("spacing_under.lef"),
        &["spacing A (0.720, 1.295): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.720, 1.295) with L1M1_PR_R: its met1 is 0.135 um from pin B, under met1.2 of 0.140 um"],
    );
}

#[test]
fn the_nearer_of_two_met1_neighbours_is_named_in_either_order() {
    // Pin B on the left and pin C on the right, one at 0.130 um and the other at 0.135 um
    for (lef, nearer) in [("nearer_first.lef", "B"), ("nearer_last.lef", "C")] {
        let expected = format!("neighbours A (0.720, 1.295): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.720, 1.295) with L1M1_PR_R: its met1 is 0.130 um from pin {nearer}, under met1.2 of 0.140 um");
        fails_with(&access(lef), &[expected.as_str()]);
    }
}

#[test]
fn the_crossing_that_fails_less_is_reported_in_either_order() {
    // The pin's li1 stops 0.005 um short at one crossing and 0.010 um short at the other
    for (lef, y) in [("lower_better.lef", "1.295"), ("upper_better.lef", "1.665")] {
        let expected = format!("crossings A (0.720, {y}): access: 0 of 2 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.720, {y}) with L1M1_PR: its li1 reaches 0.005 um past the pin's li1");
        fails_with(&access(lef), &[expected.as_str()]);
    }
}

#[test]
fn the_nearest_crossing_off_the_li1_is_reported_in_either_order() {
    // The pin's li1 lies between the li1 tracks, 0.160 um from one and 0.165 um from the other
    for (lef, x) in [
        ("off_track_left.lef", "0.240"),
        ("off_track_right.lef", "0.720"),
    ] {
        let expected = format!("off_track A ({x}, 1.295): access: no crossing on the pin's li1, needs 1; nearest crossing ({x}, 1.295) with L1M1_PR: its li1 reaches 0.245 um past the pin's li1");
        fails_with(&access(lef), &[expected.as_str()]);
    }
}

#[test]
fn two_failing_pins_are_both_reported_in_either_lef_order() {
    let a = "pair A (0.720, 1.295): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.720, 1.295) with L1M1_PR: its li1 reaches 0.005 um past the pin's li1";
    let b = "pair B (0.240, 1.665): access: 0 of 1 crossings on the pin's li1 land an mcon, needs 1; nearest crossing (0.240, 1.665) with L1M1_PR: its li1 reaches 0.010 um past the pin's li1";
    fails_with(&access("a_first.lef"), &[a, b]);
    fails_with(&access("b_first.lef"), &[b, a]);
}

#[test]
fn power_and_ground_pins_are_not_checked() {
    // li1 rails that no crossing lies on pass as power and ground, and fail as signals
    let run = access("supplies.lef");
    passes(&run);
    assert!(
        run.stderr.contains(
            "checked 1 signal pin of 1 cell with 5 vias; not checked are 2 power and ground pins"
        ),
        "{}",
        run.stderr
    );

    fails_with(
        &access("signal_rails.lef"),
        &[
            "rails VGND (0.240, 0.185): access: no crossing on the pin's li1, needs 1; nearest crossing (0.240, 0.185) with L1M1_PR: its li1 reaches 0.185 um past the pin's li1",
            "rails VPWR (0.240, 3.145): access: no crossing on the pin's li1, needs 1; nearest crossing (0.240, 3.145) with L1M1_PR: its li1 reaches 0.185 um past the pin's li1",
        ],
    );
}

#[test]
fn a_met1_only_pin_passes_with_a_crossing_on_its_edge_and_fails_a_grid_step_away() {
    passes(&access("met1_on.lef"));

    fails_with(
        &access("met1_off.lef"),
        &["met1_only B (0.240, 1.295): access: nearest crossing (0.240, 1.295) lies 0.005 um off the pin's met1, needs a crossing on its met1 or an mcon on its li1; the pin has no li1"],
    );
}

#[test]
fn an_empty_folder_exits_2_and_the_filled_folder_passes() {
    let folder = scratch("access-folder");
    let list = folder.join("library.toml");
    std::fs::write(&list, "[[cell]]\nname = \"enclosed\"\n").unwrap();
    let lef = folder.join("lef");
    std::fs::create_dir_all(&lef).unwrap();
    let extra = ["--cells", text(&list)];

    let run = access_with(text(&lef), &case("tracks.info"), &tech_lef(), &extra);
    exits_2(&run);
    assert!(
        run.stderr.contains("enclosed.lef does not exist"),
        "{}",
        run.stderr
    );

    // The same folder with the one listed cell
    let source = common::repository().join(case("enclosed.lef"));
    std::fs::copy(source, lef.join("enclosed.lef")).unwrap();
    passes(&access_with(
        text(&lef),
        &case("tracks.info"),
        &tech_lef(),
        &extra,
    ));
}

#[test]
fn a_missing_or_garbled_lef_exits_2() {
    for lef in ["missing.lef", "garbled.lef"] {
        let run = access(lef);
        exits_2(&run);
        assert!(run.stderr.contains(lef), "{}", run.stderr);
    }
}

#[test]
fn an_unparsed_or_incomplete_tracks_file_exits_2() {
    for (tracks, message) in [
        (
            "short_line.info",
            "short_line.info:1: a tracks line is LAYER X|Y OFFSET PITCH or make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D: `li1 X 0.24`",
        ),
        ("no_met1_y.info", "no met1 Y line"),
        ("missing.info", "missing.info"),
    ] {
        let run = access_with(&case("enclosed.lef"), &case(tracks), &tech_lef(), &[]);
        exits_2(&run);
        assert!(run.stderr.contains(message), "{}", run.stderr);
    }
}

#[test]
fn a_tech_lef_without_an_li1_mcon_met1_via_exits_2() {
    let run = access_with(
        &case("enclosed.lef"),
        &case("tracks.info"),
        &case("no_mcon_via.tlef"),
        &[],
    );
    exits_2(&run);
    assert!(
        run.stderr
            .contains("the technology LEF has no VIA of li1, mcon and met1"),
        "{}",
        run.stderr
    );

    let run = access_with(
        &case("enclosed.lef"),
        &case("tracks.info"),
        &case("missing.tlef"),
        &[],
    );
    exits_2(&run);
}

#[test]
fn a_macro_whose_crossings_move_when_flipped_is_named() {
    // Tracks at x = 0.24, 0.72 and 1.20 in a 1.200 um macro become 0.00, 0.48 and 0.96 flipped
    let run = access("uneven.lef");
    passes(&run);
    assert!(
        run.stderr
            .contains("checked only as placed N, as their crossings move when flipped, are 1 cell such as uneven"),
        "{}",
        run.stderr
    );

    let run = access("enclosed.lef");
    passes(&run);
    assert!(!run.stderr.contains("move when flipped"), "{}", run.stderr);
}
