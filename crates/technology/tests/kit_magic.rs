// Values read from the kit's Magic tech file

use std::sync::OnceLock;

use formats::GdsLayer;
use technology::{KlayoutDeck, MagicTech, TechError};

fn kit() -> &'static MagicTech {
    static TECH: OnceLock<MagicTech> = OnceLock::new();
    TECH.get_or_init(|| {
        let path = technology::default_tech_path().expect("PDK_ROOT and PDK name the kit");
        MagicTech::read(&path).expect("the kit's tech file parses")
    })
}

fn deck() -> &'static KlayoutDeck {
    static DECK: OnceLock<KlayoutDeck> = OnceLock::new();
    DECK.get_or_init(|| KlayoutDeck::read_default().expect("the kit's deck parses"))
}

// Read a decimal as a whole number of 10^-digits units
fn decimal(text: &str, digits: u32) -> i64 {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    assert!(
        fraction.len() as u32 <= digits,
        "{text} has too many digits"
    );
    let padded = format!("{fraction:0<width$}", width = digits as usize);
    whole.parse::<i64>().unwrap() * 10_i64.pow(digits) + padded.parse::<i64>().unwrap_or(0)
}

// Find the number a message prints before `um`
fn printed_number(message: &str, suffix: &str) -> String {
    message
        .split_whitespace()
        .find_map(|word| {
            word.strip_suffix(suffix)
                .filter(|number| number.parse::<f64>().is_ok())
        })
        .unwrap_or_else(|| panic!("no number ending in {suffix} in `{message}`"))
        .to_string()
}

#[test]
fn layer_map_matches_the_kit() {
    let expected = [
        ("NWELL", 64, 20),
        ("DIFF", 65, 20),
        ("TAP", 65, 44),
        ("POLY", 66, 20),
        ("CONT", 66, 44),
        ("NPC", 95, 20),
        ("LI", 67, 20),
        ("LITXT", 67, 5),
        ("LIPIN", 67, 16),
        ("MCON", 67, 44),
        ("MET1", 68, 20),
        ("MET1TXT", 68, 5),
        ("MET1PIN", 68, 16),
        ("NSDM", 93, 44),
        ("PSDM", 94, 20),
        ("STDCELL", 81, 4),
        ("BOUND", 235, 4),
        ("WELLTXT", 64, 5),
        ("WELLPIN", 64, 16),
        ("SUBTXT", 64, 59),
        ("SUBPIN", 122, 16),
    ];
    for (name, layer, datatype) in expected {
        assert_eq!(
            kit().gds_layer(name).unwrap(),
            GdsLayer::new(layer, datatype),
            "{name}"
        );
    }
}

#[test]
fn layer_without_calma_is_missing() {
    let error = kit().gds_layer("CELLBOUND").unwrap_err();
    assert!(matches!(error, TechError::MissingLayer { .. }), "{error}");
    assert!(error.to_string().contains("CELLBOUND"));
}

#[test]
fn grid_is_read_from_the_gdsii_style() {
    assert_eq!(kit().grid_nm(), 5);
}

#[test]
fn rule_values_are_the_kit_values() {
    let expected = [
        ("nwell.1", 840),
        ("nwell.2a", 1270),
        ("poly.1a", 150),
        ("poly.2", 210),
        ("licon.1", 170),
        ("licon.14", 190),
        ("licon.5a", 40),
        ("licon.5c", 60),
        ("licon.8", 50),
        ("licon.8a", 80),
        ("diff/tap.3", 270),
        ("diff/tap.8", 180),
        ("diff/tap.9", 340),
        ("li.1", 170),
        ("li.3", 170),
        ("li.5", 80),
        ("met1.2", 140),
        ("met1.4", 30),
        ("met1.5", 60),
        ("mcon.1", 170),
        ("mcon.2", 190),
    ];
    for (name, nanometres) in expected {
        assert_eq!(kit().rule_nm(name).unwrap(), nanometres, "{name}");

        // Magic prints the value read where a message has %d, and some messages print none
        let printing = kit()
            .rule_statements(name)
            .iter()
            .filter(|statement| statement.message.contains("%d"))
            .count();
        assert!(printing > 0, "{name} has no message that prints its value");
    }
}

#[test]
fn repeated_equal_values_are_one_value() {
    let statements = kit().rule_statements("licon.1");
    assert!(statements.len() > 1);
    assert_eq!(kit().rule_values("licon.1"), [("width".to_string(), 170)]);
}

#[test]
fn licon_11_has_one_value_per_gate_kind() {
    let error = kit().rule_nm("licon.11").unwrap_err();
    assert!(
        matches!(error, TechError::ConflictingRule { .. }),
        "{error}"
    );
    let values: Vec<i64> = kit()
        .rule_values("licon.11")
        .iter()
        .map(|(_, value)| *value)
        .collect();
    assert_eq!(values, [55, 50, 40, 75]);

    // Pick the standard cell gate by its layer list
    let standard_cell: Vec<i64> = kit()
        .rule_statements("licon.11")
        .iter()
        .filter(|statement| {
            statement
                .operands
                .iter()
                .any(|operand| operand.split(',').any(|layer| layer == "scnfet"))
        })
        .map(|statement| statement.value)
        .collect();
    assert_eq!(standard_cell, [50]);

    // Pick by message
    let plain = kit()
        .rule_with_message("licon.11", "Diffusion contact to gate")
        .unwrap();
    let standard = kit()
        .rule_with_message("licon.11", "Diffusion contact to standard cell gate")
        .unwrap();
    assert_eq!((plain, standard), (55, 50));
    assert!(kit()
        .rule_with_message("licon.11", "No such message")
        .is_err());
}

#[test]
fn names_with_several_values_conflict() {
    for name in ["poly.8", "diff/tap.2"] {
        let error = kit().rule_nm(name).unwrap_err();
        assert!(
            matches!(error, TechError::ConflictingRule { .. }),
            "{name}: {error}"
        );
        assert!(error.to_string().contains("line"), "{error}");
    }
    assert_eq!(kit().rule_values("poly.8").len(), 2);
    assert_eq!(kit().rule_values("diff/tap.2").len(), 4);
}

#[test]
fn literal_numbers_in_messages_match_the_scale() {
    for name in ["nwell.8", "met1.3a", "met2.3a", "met3.3c"] {
        let statements = kit().rule_statements(name);
        assert!(!statements.is_empty(), "{name}");
        for statement in statements {
            let printed = decimal(&printed_number(&statement.message, "um"), 3);
            assert_eq!(statement.value, printed, "{name} line {}", statement.line);
        }
    }
    for name in ["nsd.10b", "psd.10b"] {
        let statements = kit().area_statements(name);
        assert!(!statements.is_empty(), "{name}");
        for statement in statements {
            let printed = decimal(&printed_number(&statement.message, "um^2"), 6);
            assert_eq!(statement.value, printed, "{name} line {}", statement.line);
        }
    }
}

#[test]
fn magic_values_agree_with_the_deck() {
    let pairs = [
        ("nwell.1", "nwell.1"),
        ("nwell.2a", "nwell.2a"),
        ("poly.1a", "poly.1a"),
        ("poly.2", "poly.2"),
        ("diff/tap.3", "difftap.3"),
        ("li.1", "li.1"),
        ("li.3", "li.3"),
        ("mcon.1", "ct.1_a"),
        ("mcon.2", "ct.2"),
        ("met1.1", "m1.1"),
        ("met1.2", "m1.2"),
        ("met1.4", "791_m1.4"),
        ("met3.1", "m3.1"),
        ("met5.1", "m5.1"),
    ];
    for (magic, klayout) in pairs {
        assert_eq!(
            kit().rule_nm(magic).unwrap(),
            deck().rule_nm(klayout).unwrap(),
            "{magic} and {klayout}"
        );
    }
}

#[test]
fn messages_naming_several_rules_are_not_recorded() {
    for name in ["licon.9", "psdm.5a", "nwell.5a", "rpm.3"] {
        let error = kit().rule_nm(name).unwrap_err();
        assert!(
            matches!(error, TechError::MissingRule { .. }),
            "{name}: {error}"
        );
    }
}

#[test]
fn areas_are_kept_apart() {
    assert_eq!(kit().area_rule_nm2("met1.6").unwrap(), 83_000);
    assert_eq!(kit().area_rule_nm2("li.6").unwrap(), 56_100);
    let error = kit().rule_nm("met1.6").unwrap_err();
    assert!(error.to_string().contains("area"), "{error}");
}

#[test]
fn kinds_can_be_asked_for_separately() {
    assert_eq!(kit().rule_nm_of_kind("met1.3a", "cifspacing").unwrap(), 280);
    assert_eq!(
        kit().rule_nm_of_kind("met1.3b", "widespacing").unwrap(),
        280
    );
    assert!(kit().rule_nm_of_kind("met1.2", "width").is_err());
}

#[test]
fn rule_without_a_distance_fails() {
    // LU.2 is checked by a cifmaxwidth of zero, which carries no distance
    let error = kit().rule_nm("LU.2").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
    assert!(error.to_string().contains("no value"), "{error}");
}

#[test]
fn absent_rule_fails() {
    let error = kit().rule_nm("nwell.99").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
    assert!(error.to_string().contains("nwell.99"));
}

#[test]
fn tie_resistances_are_in_ohms() {
    eprintln!("reading the kit's li1 sheet, mcon and tap licon resistances");

    // The extract section gives milliohms, so a value read a thousand times too large fails here
    assert_eq!(kit().sheet_resistance_ohm("allli").unwrap(), 12.8);
    assert_eq!(kit().contact_resistance_ohm("mcon").unwrap(), 9.3);
    assert_eq!(kit().contact_resistance_ohm("nsc").unwrap(), 185.0);
    assert_eq!(kit().contact_resistance_ohm("psc").unwrap(), 585.0);
}

#[test]
fn narrow_standard_cell_nfets_extract_as_special_nfet() {
    let devices = kit().extract_devices().unwrap();
    let models_at = |type_name: &str, width_um: f64| -> Vec<&str> {
        devices
            .iter()
            .filter(|device| device.class == "msubcircuit")
            .filter(|device| device.types.iter().any(|name| name == type_name))
            .filter(|device| device.applies(width_um, 0.15) == Some(true))
            .map(|device| device.model.as_str())
            .collect()
    };
    assert_eq!(
        models_at("scnfet", 0.415),
        ["sky130_fd_pr__special_nfet_01v8"]
    );
    assert_eq!(models_at("scnfet", 0.42), ["sky130_fd_pr__nfet_01v8"]);
    assert_eq!(models_at("nfet", 0.42), ["sky130_fd_pr__nfet_01v8"]);
    assert!(models_at("nfet", 0.415).is_empty());
    assert_eq!(
        models_at("scpfethvt", 0.415),
        ["sky130_fd_pr__special_pfet_01v8_hvt"]
    );
    assert_eq!(models_at("scpfet", 0.36), ["sky130_fd_pr__pfet_01v8"]);
}

#[test]
fn only_the_extract_styles_default_variant_is_read() {
    // The (orig) variant names the same models as plain mosfets, which must not appear
    let devices = kit().extract_devices().unwrap();
    let nfet_lines: Vec<usize> = devices
        .iter()
        .filter(|device| device.model == "sky130_fd_pr__nfet_01v8")
        .map(|device| device.line)
        .collect();
    assert_eq!(nfet_lines.len(), 1, "{nfet_lines:?}");
}

#[test]
fn standard_cell_types_are_read_under_the_area_marker_only() {
    let places = |name: &str| kit().type_places(name).unwrap();
    for name in ["scnfet", "scpfet", "scpfethvt"] {
        assert!(
            places(name).standard_cell && !places(name).elsewhere,
            "{name}"
        );
    }
    for name in ["nfet", "pfet", "pfethvt"] {
        assert!(
            !places(name).standard_cell && places(name).elsewhere,
            "{name}"
        );
    }
    assert!(places("nfetlvt").standard_cell && places("nfetlvt").elsewhere);
    assert!(kit().type_places("nokit_fet").is_err());
}
