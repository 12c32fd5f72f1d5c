// Template parsing and its failures

use generator::template::{nanometres, Template};
use std::path::PathBuf;

fn committed_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../template/icsv.toml")
}

fn committed_text() -> String {
    std::fs::read_to_string(committed_path()).expect("the committed template reads")
}

// Change one line of the committed text
fn edited(old: &str, new: &str) -> String {
    let text = committed_text();
    assert!(text.contains(old), "the template has no `{old}`");
    text.replacen(old, new, 1)
}

#[test]
fn committed_template_parses() {
    let template = Template::read(&committed_path()).unwrap();
    assert_eq!(template.row_height, 3330);
    assert_eq!(template.site_width, 480);
    assert_eq!(template.met1_pitch, 370);
}

#[test]
fn nanometres_refuses_a_fraction_of_a_nanometre() {
    let error = nanometres(0.0005).unwrap_err();
    assert!(error.contains("0.0005"), "{error}");
}

#[test]
fn nanometres_accepts_a_whole_nanometre() {
    assert_eq!(nanometres(3.33), Ok(3330));
}

#[test]
fn unknown_key_fails() {
    let text = edited(
        "site_width = 0.480\n",
        "site_width = 0.480\nsite_height = 3.330\n",
    );
    let error = Template::parse(&text).unwrap_err();
    assert!(error.contains("site_height"), "{error}");
}

#[test]
fn missing_section_fails() {
    let text = edited("[rail_bands]\nnsdm_top = 0.190\npsdm_bottom = 3.140\n", "");
    let error = Template::parse(&text).unwrap_err();
    assert!(error.contains("rail_bands"), "{error}");
}

#[test]
fn row_height_off_the_met1_pitch_fails() {
    let text = edited("height = 3.330", "height = 3.335");
    let error = Template::parse(&text).unwrap_err();
    assert!(error.contains("3335") && error.contains("370"), "{error}");
}

#[test]
fn site_width_off_the_li1_pitch_fails() {
    let text = edited("site_width = 0.480", "site_width = 0.460");
    let error = Template::parse(&text).unwrap_err();
    assert!(error.contains("460") && error.contains("480"), "{error}");
}

#[test]
fn band_with_bottom_above_top_fails() {
    let text = edited("ndiff_top = 1.170", "ndiff_top = 0.295");
    let error = Template::parse(&text).unwrap_err();
    assert!(error.contains("nfet band"), "{error}");
}
