// First grow of a CIF output layer

use technology::{MagicTech, TechError};

const CIFOUTPUT: &str = "cifoutput
style gdsii
 scalefactor 10  nanometers
 gridlimit 5

 layer NPC pc
\tsquares-grid 0 170 170
\tgrow 100
\tbridge 270 270
\tgrow 130
\tcalma 95 20

 layer NPC xpc,xhrpoly,uhrpoly
\tgrow 95
\tcalma 95 20

style drc
 scalefactor 10  nanometers
end
";

fn tech_text(cifoutput: &str) -> String {
    format!("tech\n format 35\nend\n\n{cifoutput}\ndrc\n style drc variants (fast)\n scalefactor 10\n cifstyle drc\nend\n")
}

fn parse(text: &str) -> Result<MagicTech, TechError> {
    MagicTech::parse(text, "test.tech")
}

#[test]
fn kit_npc_grows_from_poly_contacts_by_100_nm() {
    let tech = MagicTech::read_default().expect("the kit's tech file reads");
    assert_eq!(tech.cif_first_grow("NPC", "pc").unwrap(), 100);
}

#[test]
fn first_grow_of_each_block() {
    let tech = parse(&tech_text(CIFOUTPUT)).unwrap();
    assert_eq!(tech.cif_first_grow("NPC", "pc").unwrap(), 100);
    assert_eq!(
        tech.cif_first_grow("NPC", "xpc,xhrpoly,uhrpoly").unwrap(),
        95
    );
}

#[test]
fn missing_layer_block_fails() {
    let tech = parse(&tech_text(CIFOUTPUT)).unwrap();
    let error = tech.cif_first_grow("LVTN", "lvtn").unwrap_err();
    assert!(matches!(error, TechError::MissingEntry { .. }), "{error}");
    assert!(error.to_string().contains("LVTN"), "{error}");
}

#[test]
fn blocks_with_different_first_grows_fail_in_either_order() {
    for (first, second) in [(100, 120), (120, 100)] {
        let blocks = format!(
            " layer NPC pc\n\tgrow {first}\n\tcalma 95 20\n\n layer NPC pc\n\tgrow {second}\n\tcalma 95 20\n"
        );
        let text = tech_text(&CIFOUTPUT.replace(
            " layer NPC pc\n\tsquares-grid 0 170 170\n\tgrow 100\n\tbridge 270 270\n\tgrow 130\n\tcalma 95 20\n",
            &blocks,
        ));
        assert!(text.contains(&blocks));
        let tech = parse(&text).unwrap();
        let error = tech.cif_first_grow("NPC", "pc").unwrap_err();
        assert!(
            matches!(error, TechError::ConflictingRule { .. }),
            "{error}"
        );
    }
}

#[test]
fn grow_with_a_word_for_its_distance_names_its_line() {
    let text = tech_text(&CIFOUTPUT.replace("\tgrow 100\n", "\tgrow abc\n"));
    let expected_line = text
        .lines()
        .position(|line| line.contains("grow abc"))
        .unwrap()
        + 1;
    match parse(&text).unwrap_err() {
        TechError::Garbled { line, .. } => assert_eq!(line, expected_line),
        other => panic!("expected a garbled line, got {other}"),
    }
}

#[test]
fn garbled_later_grow_or_shrink_names_its_line() {
    for garbled in ["\tgrow 13o\n", "\tshrink -5\n"] {
        let text = tech_text(&CIFOUTPUT.replace("\tgrow 130\n", garbled));
        assert!(text.contains(garbled), "the replacement must land");
        let expected_line = text
            .lines()
            .position(|line| format!("{line}\n") == garbled)
            .unwrap()
            + 1;
        match parse(&text).unwrap_err() {
            TechError::Garbled { line, .. } => assert_eq!(line, expected_line),
            other => panic!("expected a garbled line, got {other}"),
        }
    }
}
