// Values read from the kit's KLayout deck

use std::sync::OnceLock;

use technology::{KlayoutDeck, TechError};

fn deck() -> &'static KlayoutDeck {
    static DECK: OnceLock<KlayoutDeck> = OnceLock::new();
    DECK.get_or_init(|| {
        let path = technology::default_deck_path().expect("PDK_ROOT and PDK name the kit");
        KlayoutDeck::read(&path).expect("the kit's deck parses")
    })
}

#[test]
fn implant_rules() {
    for name in ["nsdm.1", "nsdm.2", "psdm.1", "psdm.2"] {
        assert_eq!(deck().rule_nm(name).unwrap(), 380, "{name}");
    }
    assert_eq!(deck().rule_nm_of_kind("nsdm.1", "space").unwrap(), 380);
    assert_eq!(deck().rule_nm_of_kind("nsdm.2", "width").unwrap(), 380);
}

#[test]
fn npc_rules() {
    assert_eq!(deck().rule_nm("npc.1").unwrap(), 270);
    assert_eq!(deck().rule_nm("npc.2").unwrap(), 270);
}

#[test]
fn both_branches_of_a_condition_are_read() {
    // The deck checks nsdm.1 once with and once without the SRAM exclusion
    assert_eq!(deck().rule_statements("nsdm.1").len(), 2);
}

#[test]
fn message_prints_the_value() {
    for name in [
        "nsdm.1", "nsdm.2", "psdm.1", "psdm.2", "npc.1", "npc.2", "ct.2",
    ] {
        for statement in deck().rule_statements(name) {
            let printed = statement
                .message
                .rsplit(':')
                .next()
                .and_then(|tail| tail.trim().strip_suffix("um"))
                .unwrap_or_else(|| panic!("{name}: {}", statement.message));
            let (whole, fraction) = printed.split_once('.').unwrap_or((printed, ""));
            let nanometres = whole.parse::<i64>().unwrap() * 1000
                + format!("{fraction:0<3}").parse::<i64>().unwrap();
            assert_eq!(statement.value, nanometres, "{name}");
        }
    }
}

#[test]
fn comparison_calls_are_read() {
    assert_eq!(deck().rule_nm("ct.1_a").unwrap(), 170);
    assert_eq!(
        deck().rule_values("ct.1_a"),
        [("drc width <".to_string(), 170)]
    );
}

#[test]
fn nested_calls_are_not_read() {
    // via.4a encloses vias selected by drc(width == 0.15) by 0.055
    assert_eq!(
        deck().rule_values("via.4a"),
        [("enclosing".to_string(), 55)]
    );
}

#[test]
fn output_without_a_value_fails() {
    let error = deck().rule_nm("li.5").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
    assert!(error.to_string().contains("no value"), "{error}");
}

#[test]
fn absent_output_fails() {
    let error = deck().rule_nm("nsdm.99").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
}
