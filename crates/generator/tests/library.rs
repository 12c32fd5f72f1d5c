// Cell list parsing and its failures

use generator::library::{parse_library, read_library, Family};
use std::path::PathBuf;

fn committed_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../cells/library.toml")
}

// Change one value of the committed text
fn edited(old: &str, new: &str) -> String {
    let text = std::fs::read_to_string(committed_path()).expect("the committed cell list reads");
    assert!(text.contains(old), "the cell list has no `{old}`");
    text.replacen(old, new, 1)
}

#[test]
fn committed_cell_list_parses() {
    let cells = read_library(&committed_path()).unwrap();
    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(
        names,
        [
            "icsv_inv_1",
            "icsv_nand2_1",
            "icsv_aoi21_1",
            "icsv_buf_2",
            "icsv_conb_1",
            "icsv_tap"
        ]
    );
    let families: Vec<Family> = cells.iter().map(|cell| cell.family).collect();
    assert_eq!(
        families,
        [
            Family::Inverter,
            Family::Nand,
            Family::AndOrInvert,
            Family::Buffer,
            Family::Tie,
            Family::Tap
        ]
    );
    assert_eq!(cells[0].nfet.unwrap().width, 740);
    assert_eq!(cells[2].b1_nfet.unwrap().width, 360);
    assert_eq!(cells[3].pfet.unwrap().width, 1120);
    assert_eq!(cells[4].nfet.unwrap().width, 360);
    assert_eq!(cells[4].pfet.unwrap().width, 420);
}

#[test]
fn unknown_family_fails() {
    let error = parse_library(&edited("family = \"tap\"", "family = \"latch\"")).unwrap_err();
    assert!(
        error.contains("icsv_tap") && error.contains("latch"),
        "{error}"
    );
}

#[test]
fn input_that_is_not_a_port_fails() {
    let error = parse_library(&edited("inputs = [\"A\"]", "inputs = [\"B\"]")).unwrap_err();
    assert!(
        error.contains("icsv_inv_1") && error.contains("B"),
        "{error}"
    );
}

#[test]
fn zero_sites_fails() {
    let error = parse_library(&edited("sites = 3", "sites = 0")).unwrap_err();
    assert!(error.contains("icsv_inv_1"), "{error}");
}

#[test]
fn empty_list_fails() {
    assert!(parse_library("cell = []\n").is_err());
    assert!(parse_library("").is_err());
}

#[test]
fn device_width_off_the_nanometre_fails() {
    let error = parse_library(&edited("width = 0.74", "width = 0.7405")).unwrap_err();
    assert!(error.contains("0.7405"), "{error}");
}
