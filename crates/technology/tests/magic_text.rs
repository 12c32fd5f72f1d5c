// Magic tech text parsing and its failures

use formats::GdsLayer;
use technology::{MagicTech, TechError};

const CIFOUTPUT: &str = "cifoutput
style gdsii
 scalefactor 10  nanometers
 gridlimit 5

 templayer CELLBOUND
\tboundary

 layer NWELL\tallnwell
 \tcalma \t64 20

 layer CONT allcont
\tsquares-grid 0 170 170
\tcalma\t66 44

 layer CONT xpc
\tcalma 66 44

style drc
 scalefactor 10  nanometers
end
";

fn tech_text(drc_body: &str) -> String {
    format!("tech\n format 35\nend\n\n{CIFOUTPUT}\ndrc\n style drc variants (fast)\n scalefactor 10\n cifstyle drc\n{drc_body}end\n")
}

fn parse(text: &str) -> Result<MagicTech, TechError> {
    MagicTech::parse(text, "test.tech")
}

fn garbled_line(error: &TechError) -> usize {
    match error {
        TechError::Garbled { line, .. } => *line,
        other => panic!("expected a garbled line, got {other}"),
    }
}

#[test]
fn reads_layers_grid_and_rules() {
    let text = tech_text(" width allnwell 840 \"N-well width < %d (nwell.1)\"\n");
    let tech = parse(&text).unwrap();
    assert_eq!(tech.gds_layer("NWELL").unwrap(), GdsLayer::new(64, 20));
    assert_eq!(tech.gds_layer("CONT").unwrap(), GdsLayer::new(66, 44));
    assert_eq!(tech.grid_nm(), 5);
    assert_eq!(tech.rule_nm("nwell.1").unwrap(), 840);
}

#[test]
fn continuation_lines_join() {
    let text = tech_text(
        " spacing allnwell allnwell 1270 touching_ok \\\n\t\"N-well spacing < %d (nwell.2a)\"\n",
    );
    assert_eq!(parse(&text).unwrap().rule_nm("nwell.2a").unwrap(), 1270);
}

#[test]
fn drc_scalefactor_sets_the_unit() {
    let text = tech_text("").replace(" scalefactor 10\n cifstyle", " scalefactor 1\n cifstyle");
    let text = text.replace(
        "cifstyle drc\nend",
        "cifstyle drc\n width allnwell 84 \"N-well width < %d (nwell.1)\"\nend",
    );
    assert_eq!(parse(&text).unwrap().rule_nm("nwell.1").unwrap(), 840);
}

#[test]
fn centimicron_style_scales_grid_and_rules() {
    let text = tech_text(" width allnwell 84 \"N-well width < %d (nwell.1)\"\n").replacen(
        " scalefactor 10  nanometers\n gridlimit 5",
        " scalefactor 1\n gridlimit 1",
        1,
    );
    let tech = parse(&text).unwrap();
    assert_eq!(tech.grid_nm(), 10);
    assert_eq!(tech.rule_nm("nwell.1").unwrap(), 84);
}

#[test]
fn cif_rules_use_the_cif_style_unit() {
    let text = tech_text(
        " cifspacing mvnwell lvnwell 2000 touching_illegal \"HV to LV nwell < 2.0um (nwell.8)\"\n",
    );
    assert_eq!(parse(&text).unwrap().rule_nm("nwell.8").unwrap(), 2000);
}

#[test]
fn areas_scale_by_the_square() {
    let text = tech_text(" area allm1 83000 140 \"Metal1 minimum area < %a (met1.6)\"\n")
        .replace(" scalefactor 10\n cifstyle", " scalefactor 1\n cifstyle");
    assert_eq!(
        parse(&text).unwrap().area_rule_nm2("met1.6").unwrap(),
        8_300_000
    );
}

#[test]
fn non_numeric_distance_names_its_line() {
    let text = tech_text(" width allnwell 840 \"N-well width < %d (nwell.1)\"\n width allpoly abc \"poly width < %d (poly.1a)\"\n");
    let error = parse(&text).unwrap_err();
    let expected_line = text.lines().position(|line| line.contains("abc")).unwrap() + 1;
    assert_eq!(garbled_line(&error), expected_line);
    let shown = error.to_string();
    assert!(
        shown.contains(&format!("test.tech:{expected_line}:")),
        "{shown}"
    );
    assert!(shown.contains("abc"), "{shown}");
}

#[test]
fn garbled_continued_statement_names_its_first_line() {
    let text = tech_text(
        " spacing allpoly allpoly 2x1 touching_ok \\\n\t\"poly spacing < %d (poly.2)\"\n",
    );
    let expected_line = text.lines().position(|line| line.contains("2x1")).unwrap() + 1;
    assert_eq!(garbled_line(&parse(&text).unwrap_err()), expected_line);
}

#[test]
fn rule_without_message_fails() {
    let text = tech_text(" width allnwell 840\n");
    assert!(matches!(
        parse(&text).unwrap_err(),
        TechError::Garbled { .. }
    ));
}

#[test]
fn unknown_drc_statement_fails() {
    let text = tech_text(" widthh allnwell 840 \"N-well width < %d (nwell.1)\"\n");
    let error = parse(&text).unwrap_err();
    assert!(
        error.to_string().contains("unknown drc statement"),
        "{error}"
    );
}

#[test]
fn rule_before_scalefactor_fails() {
    let text = tech_text("").replace(
        " scalefactor 10\n cifstyle drc\n",
        " width allnwell 840 \"N-well width < %d (nwell.1)\"\n scalefactor 10\n",
    );
    let error = parse(&text).unwrap_err();
    assert!(error.to_string().contains("scalefactor"), "{error}");
}

#[test]
fn distance_off_the_nanometre_fails() {
    let text = tech_text("").replace(" scalefactor 10\n cifstyle", " scalefactor 3\n cifstyle");
    let text = text.replace(
        "cifstyle drc\nend",
        "cifstyle drc\n width allnwell 10 \"N-well width < %d (nwell.1)\"\nend",
    );
    let error = parse(&text).unwrap_err();
    assert!(
        error.to_string().contains("whole number of nanometres"),
        "{error}"
    );
}

#[test]
fn garbled_calma_fails() {
    let text = tech_text("").replace("calma \t64 20", "calma \t64 x");
    let error = parse(&text).unwrap_err();
    let expected_line = text.lines().position(|line| line.contains("64 x")).unwrap() + 1;
    assert_eq!(garbled_line(&error), expected_line);
}

#[test]
fn calma_outside_a_layer_fails() {
    let text = tech_text("").replace(" gridlimit 5\n", " gridlimit 5\n calma 1 2\n");
    let error = parse(&text).unwrap_err();
    assert!(error.to_string().contains("outside a layer"), "{error}");
}

#[test]
fn layer_with_two_pairs_fails() {
    let text = tech_text("").replace("\tcalma 66 44", "\tcalma 66 45");
    let error = parse(&text).unwrap_err();
    assert!(
        matches!(error, TechError::ConflictingLayer { .. }),
        "{error}"
    );
    assert!(error.to_string().contains("CONT"), "{error}");
}

#[test]
fn missing_gdsii_style_fails() {
    let text = tech_text("").replace("style gdsii", "style other");
    let error = parse(&text).unwrap_err();
    assert!(matches!(error, TechError::MissingEntry { .. }), "{error}");
    assert!(error.to_string().contains("gdsii"), "{error}");
}

#[test]
fn missing_gridlimit_fails() {
    let text = tech_text("").replace(" gridlimit 5\n", "");
    let error = parse(&text).unwrap_err();
    assert!(matches!(error, TechError::MissingEntry { .. }), "{error}");
    assert!(error.to_string().contains("gridlimit"), "{error}");
}

#[test]
fn missing_drc_section_fails() {
    let error = parse(CIFOUTPUT).unwrap_err();
    assert!(error.to_string().contains("drc section"), "{error}");
}

#[test]
fn section_without_end_fails() {
    let text = tech_text("");
    let cut = text.rfind("end").unwrap();
    let error = parse(&text[..cut]).unwrap_err();
    assert!(error.to_string().contains("no end line"), "{error}");
}

#[test]
fn absent_rule_fails() {
    let tech = parse(&tech_text(
        " width allnwell 840 \"N-well width < %d (nwell.1)\"\n",
    ))
    .unwrap();
    let error = tech.rule_nm("nwell.2a").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
    assert!(tech.rule_values("nwell.2a").is_empty());
}

#[test]
fn conflicting_values_fail_in_either_order() {
    for (first, second) in [(840, 850), (850, 840)] {
        let body = format!(
            " width allnwell {first} \"N-well width < %d (nwell.1)\"\n width nwell {second} \"N-well width < %d (nwell.1)\"\n"
        );
        let tech = parse(&tech_text(&body)).unwrap();
        let error = tech.rule_nm("nwell.1").unwrap_err();
        assert!(
            matches!(error, TechError::ConflictingRule { .. }),
            "{error}"
        );
        let shown = error.to_string();
        assert!(
            shown.contains(&first.to_string()) && shown.contains(&second.to_string()),
            "{shown}"
        );
        assert_eq!(
            tech.rule_values("nwell.1"),
            [("width".to_string(), first), ("width".to_string(), second)]
        );
    }
}

#[test]
fn width_and_spacing_of_one_name_are_both_kept() {
    let body =
        " width a 170 \"x < %d (licon.1)\"\n spacing a a 170 touching_ok \"y < %d (licon.1)\"\n";
    let tech = parse(&tech_text(body)).unwrap();
    assert_eq!(tech.rule_nm("licon.1").unwrap(), 170);
    assert_eq!(tech.rule_values("licon.1").len(), 2);
}

#[test]
fn several_names_in_one_message_are_skipped() {
    let body = " spacing pc allpdifflv 235 touching_illegal \"x < %d (licon.9 + psdm.5a)\"\n";
    let tech = parse(&tech_text(body)).unwrap();
    assert!(tech.rule_nm("licon.9").is_err());
    assert!(tech.rule_names().is_empty());
}

#[test]
fn missing_file_names_the_path() {
    let path = std::path::Path::new("/nonexistent/nokit/nokit.tech");
    let error = MagicTech::read(path).unwrap_err();
    assert!(matches!(error, TechError::Io { .. }), "{error}");
    assert!(
        error.to_string().contains("/nonexistent/nokit/nokit.tech"),
        "{error}"
    );
}

const EXTRACT: &str = "extract
 style ngspice variants (),(si),(lrhc)
 variants (),(si)
 resist (allli)/locali 12800
 contact mcon 9300
 contact ndc,nsc 185000
 variants (lrhc)
 resist (allli)/locali 99000
 variants *
 contact pdc,psc 585000
 style other
 contact mcon 1
end
";

fn with_extract(extract: &str) -> String {
    format!("{}\n{extract}", tech_text(""))
}

#[test]
fn reads_resistances_of_the_default_variant() {
    eprintln!("reading resist and contact lines of the first extract style's plain variant");
    let tech = parse(&with_extract(EXTRACT)).unwrap();
    assert_eq!(tech.sheet_resistance_ohm("allli").unwrap(), 12.8);
    assert_eq!(tech.contact_resistance_ohm("mcon").unwrap(), 9.3);
    assert_eq!(tech.contact_resistance_ohm("nsc").unwrap(), 185.0);
    assert_eq!(tech.contact_resistance_ohm("psc").unwrap(), 585.0);
    assert!(tech.sheet_resistance_ohm("mcon").is_err());
    assert!(tech.contact_resistance_ohm("allli").is_err());
}

#[test]
fn refuses_missing_twice_given_and_garbled_resistances() {
    eprintln!("refusing a missing extract section, a type given twice and a garbled value");
    let tech = parse(&tech_text("")).unwrap();
    assert!(matches!(
        tech.contact_resistance_ohm("mcon"),
        Err(TechError::MissingEntry { .. })
    ));
    let twice = EXTRACT.replace(" variants *\n", " variants *\n contact mcon 9400\n");
    assert!(matches!(
        parse(&with_extract(&twice))
            .unwrap()
            .contact_resistance_ohm("mcon"),
        Err(TechError::ConflictingRule { .. })
    ));
    let garbled = EXTRACT.replace("9300", "9.3");
    let error = parse(&with_extract(&garbled)).unwrap_err();
    let line = with_extract(&garbled)
        .lines()
        .position(|line| line.contains("contact mcon 9.3"))
        .unwrap()
        + 1;
    assert_eq!(garbled_line(&error), line, "{error}");
    assert!(parse(&with_extract(
        "extract\n resist (allli)/locali 12800\nend\n"
    ))
    .is_err());
}
