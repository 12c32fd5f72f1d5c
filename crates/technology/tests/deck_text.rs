// KLayout deck text parsing and its failures

use technology::{KlayoutDeck, TechError};

fn parse(text: &str) -> Result<KlayoutDeck, TechError> {
    KlayoutDeck::parse(text, "test.drc")
}

#[test]
fn reads_calls_before_output() {
    let text = "\
nsdm = polygons(93, 44)
# nsdm.width(0.5, euclidian).output(\"nsdm.2\", \"commented out\")
nsdm.outside(areaid_ce).width(0.38, euclidian).output(\"nsdm.2\", \"nsdm.2 : min. nsdm width in periphery : 0.38um\")
licon.separation(npc, 0.09, euclidian).output('licon.4', 'licon.4 : 0.09um')
";
    let deck = parse(text).unwrap();
    assert_eq!(deck.rule_nm("nsdm.2").unwrap(), 380);
    assert_eq!(deck.rule_nm("licon.4").unwrap(), 90);
    assert_eq!(deck.rule_statements("nsdm.2")[0].line, 3);
}

#[test]
fn chained_lines_join() {
    let text = "npc.space(0.27,\n  euclidian)\n  .output(\"npc.2\", \"npc.2 : 0.27um\")\n";
    assert_eq!(parse(text).unwrap().rule_nm("npc.2").unwrap(), 270);
}

#[test]
fn non_numeric_value_names_its_line() {
    let text = "npc.width(0.27, euclidian).output(\"npc.1\", \"ok\")\nnpc.space(abc, euclidian).output(\"npc.2\", \"bad\")\n";
    let error = parse(text).unwrap_err();
    match &error {
        TechError::Garbled { line, .. } => assert_eq!(*line, 2),
        other => panic!("expected a garbled line, got {other}"),
    }
    assert!(error.to_string().contains("test.drc:2:"), "{error}");
}

#[test]
fn value_off_the_nanometre_fails() {
    let error = parse("npc.space(0.2705, euclidian).output(\"npc.2\", \"x\")\n").unwrap_err();
    assert!(
        error.to_string().contains("whole number of nanometres"),
        "{error}"
    );
}

#[test]
fn output_name_must_be_a_literal() {
    let error = parse("npc.space(0.27, euclidian).output(name, \"x\")\n").unwrap_err();
    assert!(error.to_string().contains("string literal"), "{error}");
}

#[test]
fn unclosed_statement_fails() {
    let error = parse("npc.space(0.27, euclidian).output(\"npc.2\", \"x\"\n").unwrap_err();
    assert!(error.to_string().contains("not closed"), "{error}");
}

#[test]
fn unknown_drc_comparison_fails() {
    let error = parse("via.drc(with_holes > 0).output(\"via.3\", \"x\")\n").unwrap_err();
    assert!(error.to_string().contains("drc call"), "{error}");
}

#[test]
fn conflicting_values_fail_in_either_order() {
    for (first, second) in [("0.38", "0.29"), ("0.29", "0.38")] {
        let text = format!(
            "nsdm.space({first}, euclidian).output(\"nsdm.1\", \"a\")\nnsdm.space({second}, euclidian).output(\"nsdm.1\", \"b\")\n"
        );
        let deck = parse(&text).unwrap();
        let error = deck.rule_nm("nsdm.1").unwrap_err();
        assert!(
            matches!(error, TechError::ConflictingRule { .. }),
            "{error}"
        );
        assert_eq!(deck.rule_values("nsdm.1").len(), 2);
    }
}

#[test]
fn absent_output_fails() {
    let deck = parse("npc.width(0.27, euclidian).output(\"npc.1\", \"x\")\n").unwrap();
    let error = deck.rule_nm("npc.2").unwrap_err();
    assert!(matches!(error, TechError::MissingRule { .. }), "{error}");
}

#[test]
fn missing_file_names_the_path() {
    let path = std::path::Path::new("/nonexistent/nokit/nokit_mr.drc");
    let error = KlayoutDeck::read(path).unwrap_err();
    assert!(matches!(error, TechError::Io { .. }), "{error}");
    assert!(
        error
            .to_string()
            .contains("/nonexistent/nokit/nokit_mr.drc"),
        "{error}"
    );
}
