// icsieve models at the limits

mod common;

use common::{icsieve, scratch, text, write_cut};

fn case(name: &str) -> String {
    format!("tests/cases/models/{name}.cdl")
}

/// The devices that the findings name, in order.
fn flagged(stdout: &str) -> Vec<String> {
    stdout
        .lines()
        .map(|line| line.split_whitespace().nth(1).unwrap_or("").to_string())
        .collect()
}

#[test]
fn widths_one_step_either_side_of_the_narrow_limit() {
    let run = icsieve(&["models", &case("widths")]);
    assert_eq!(run.status, 1);
    assert_eq!(
        flagged(&run.stdout),
        [
            "XFULLNARROWNFET",
            "XFULLWIDESPECIAL",
            "MSHORTNARROWNFET",
            "MSHORTWIDESPECIAL"
        ]
    );
    assert!(run.stdout.contains(
        "widths XFULLNARROWNFET tests/cases/models/widths.cdl:9: extracted model: sky130_fd_pr__nfet_01v8 at w = 0.415 um, needs sky130_fd_pr__special_nfet_01v8; scnfet under areaid.standardc extracts as sky130_fd_pr__special_nfet_01v8"
    ), "{}", run.stdout);
    assert!(run.stdout.contains(
        "MSHORTWIDESPECIAL tests/cases/models/widths.cdl:12: extracted model: special_nfet_01v8 at w = 0.42 um, needs sky130_fd_pr__nfet_01v8"
    ), "{}", run.stdout);
    assert!(run.stderr.contains("checked 8 devices"), "{}", run.stderr);
}

#[test]
fn outside_the_standard_cell_area_the_narrow_model_cannot_be_drawn() {
    let run = icsieve(&["models", &case("widths"), "--outside-standard-cell"]);
    assert_eq!(run.status, 1);
    assert_eq!(
        flagged(&run.stdout),
        [
            "XFULLNARROWSPECIAL",
            "MSHORTNARROWSPECIAL",
            "XFULLNARROWNFET",
            "XFULLWIDESPECIAL",
            "MSHORTNARROWNFET",
            "MSHORTWIDESPECIAL"
        ]
    );
    assert!(
        run.stdout
            .contains("no device line extracts nfet outside areaid.standardc at this size"),
        "{}",
        run.stdout
    );
}

#[test]
fn sizes_at_the_wrong_unit_scale_are_found() {
    let run = icsieve(&["models", &case("units")]);
    assert_eq!(run.status, 1);
    assert_eq!(flagged(&run.stdout), ["XMETRES", "XNOSUFFIX"]);
    assert!(
        run.stdout.contains(
            "diff/tap.2: w = 3.6e-7 um, needs at least 0.14 um; w=0.36u is written in metres"
        ),
        "{}",
        run.stdout
    );
    assert!(
        run.stdout.contains("unit scale: w = 3.6e5 um"),
        "{}",
        run.stdout
    );
}

#[test]
fn continuations_comments_and_calls_are_read() {
    let run = icsieve(&["models", &case("syntax")]);
    assert_eq!(run.status, 0, "{}", run.stdout);
    assert!(run.stderr.contains("checked 3 devices"), "{}", run.stderr);
    assert!(
        run.stderr
            .contains("2 calls of the netlists' own subcircuits and 1 element other than M or X"),
        "{}",
        run.stderr
    );
}

#[test]
fn a_model_that_no_extraction_names_is_found() {
    let run = icsieve(&["models", &case("unknown_model")]);
    assert_eq!(run.status, 1);
    assert!(
        run.stdout
            .contains("sky130_fd_pr__nokit_nfet, needs a device that the tech file extracts"),
        "{}",
        run.stdout
    );
}

#[test]
fn unreadable_netlists_fail_with_their_line() {
    for (name, line) in [
        ("unknown_card", ":3:"),
        ("cut_element", ":3:"),
        ("garbled_width", ":3:"),
        ("unclosed", "unclosed has no .ends"),
    ] {
        let run = icsieve(&["models", &case(name)]);
        assert_eq!(run.status, 2, "{name}");
        assert!(run.stdout.is_empty(), "{name}");
        assert!(run.stderr.contains(line), "{name}: {}", run.stderr);
    }
}

#[test]
fn empty_missing_and_binary_inputs_fail() {
    let folder = scratch("models-inputs");
    let cut = folder.join("cut.gds");
    write_cut(&cut);
    for path in [case("empty"), case("missing"), text(&cut).to_string()] {
        let run = icsieve(&["models", &path]);
        assert_eq!(run.status, 2, "{path}");
    }
}

#[test]
fn a_folder_needs_every_listed_cell() {
    let folder = scratch("models-folder");
    let list = folder.join("library.toml");
    std::fs::write(
        &list,
        "[[cell]]\nname = \"syntax\"\n\n[[cell]]\nname = \"nokit\"\n",
    )
    .unwrap();
    let run = icsieve(&["models", "tests/cases/models", "--cells", text(&list)]);
    assert_eq!(run.status, 2);
    assert!(
        run.stderr.contains("nokit.cdl does not exist"),
        "{}",
        run.stderr
    );
}

#[test]
fn a_missing_tech_file_fails() {
    let run = icsieve(&["models", &case("syntax"), "--tech", "nokit.tech"]);
    assert_eq!(run.status, 2);
}
