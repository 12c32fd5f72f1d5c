// Extract devices and input types from tech text

use technology::{MagicTech, TechError};

const HEAD: &str = "tech
 format 35
end

cifoutput
style gdsii
 scalefactor 10 nanometers
 gridlimit 5
 layer STDCELL scnfet
\tcalma 81 4
end

drc
 style drc
 scalefactor 10
end
";

const CIFINPUT: &str = "cifinput
style sky130 variants (),(vendor)
 scalefactor 10 nanometers

 templayer fetarea DIFF
 and POLY

 templayer stdarea fetarea
 and STDCELL

 layer nfet fetarea
 and-not STDCELL

 layer scnfet fetarea
 and STDCELL

 layer nfetlvt fetarea
 and LVTN

 layer bothfet fetarea
 and STDCELL
 or POLY

 layer derivedfet stdarea
 grow 5

 calma DIFF 65 20
 calma POLY 66 20
 calma LVTN 125 44
 calma STDCELL 81 4
style other
 scalefactor 10 nanometers
 layer otherfet DIFF
 calma DIFF 65 20
end
";

const EXTRACT: &str = "extract
 style ngspice variants (),(orig)
 units microns

 variants ()
 device msubcircuit sky130_fd_pr__nfet_01v8 nfet,scnfet \\
\t*ndiff *ndiff pwell,space/w error w>=0.42 l=l w=w
 device msubcircuit sky130_fd_pr__special_nfet_01v8 scnfet \\
\t*ndiff *ndiff pwell,space/w error w<0.42 l=l w=w

 variants (orig)
 device msubcircuit nokit_orig_nfet scnfet *ndiff *ndiff pwell error

 variants *
 device msubcircuit sky130_fd_pr__npn_05v5_W1p00L1p00 npn *ndiff dnwell space/w error a1>0.99
 device rsubcircuit sky130_fd_pr__res_generic_po rmp *poly l=l w=w
 style other
 device msubcircuit nokit_other_nfet scnfet *ndiff *ndiff pwell error
end
";

fn parse(text: &str) -> Result<MagicTech, TechError> {
    MagicTech::parse(text, "test.tech")
}

fn tech() -> MagicTech {
    parse(&format!("{HEAD}\n{CIFINPUT}\n{EXTRACT}")).unwrap()
}

#[test]
fn default_style_and_variant_lines_are_read() {
    let tech = tech();
    let models: Vec<&str> = tech
        .extract_devices()
        .unwrap()
        .iter()
        .map(|device| device.model.as_str())
        .collect();
    assert_eq!(
        models,
        [
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__special_nfet_01v8",
            "sky130_fd_pr__npn_05v5_W1p00L1p00",
            "sky130_fd_pr__res_generic_po"
        ]
    );
    assert_eq!(tech.extract_devices().unwrap()[3].class, "rsubcircuit");
    assert_eq!(tech.extract_devices().unwrap()[0].types, ["nfet", "scnfet"]);
    assert_eq!(tech.extract_devices().unwrap()[1].line, 61);
}

#[test]
fn width_conditions_hold_one_step_either_side() {
    let tech = tech();
    let devices = tech.extract_devices().unwrap();
    let (wide, narrow) = (&devices[0], &devices[1]);
    assert_eq!(wide.applies(0.42, 0.15), Some(true));
    assert_eq!(wide.applies(0.415, 0.15), Some(false));
    assert_eq!(narrow.applies(0.415, 0.15), Some(true));
    assert_eq!(narrow.applies(0.42, 0.15), Some(false));

    // 420000u read as a product of floats still meets w>=0.42
    let product = 420000.0 * 1e-6;
    assert_eq!(wide.applies(product, 0.15), Some(true));
    assert_eq!(narrow.applies(product, 0.15), Some(false));
}

#[test]
fn condition_on_another_parameter_is_undecided() {
    let tech = tech();
    assert_eq!(tech.extract_devices().unwrap()[2].applies(1.0, 1.0), None);
}

#[test]
fn types_follow_the_marker_through_their_steps() {
    let tech = tech();
    let places = |name: &str| tech.type_places(name).unwrap();
    assert!(!places("nfet").standard_cell && places("nfet").elsewhere);
    assert!(places("scnfet").standard_cell && !places("scnfet").elsewhere);
    assert!(places("nfetlvt").standard_cell && places("nfetlvt").elsewhere);
    assert!(places("bothfet").standard_cell && places("bothfet").elsewhere);
    assert!(places("derivedfet").standard_cell && !places("derivedfet").elsewhere);
}

#[test]
fn only_the_first_input_style_is_read() {
    assert!(tech().type_places("otherfet").is_err());
}

#[test]
fn garbled_condition_names_its_line() {
    let text = format!("{HEAD}\n{CIFINPUT}\n{EXTRACT}").replace("w<0.42", "w<0.4x2");
    match parse(&text).unwrap_err() {
        TechError::Garbled { line, reason, .. } => {
            assert_eq!(line, 61);
            assert!(reason.contains("w<0.4x2"), "{reason}");
        }
        other => panic!("expected a garbled line, got {other}"),
    }
}

#[test]
fn missing_extract_section_fails_when_asked() {
    let tech = parse(&format!("{HEAD}\n{CIFINPUT}")).unwrap();
    assert!(tech.extract_devices().is_err());
}

#[test]
fn input_style_without_the_marker_fails() {
    let text = format!("{HEAD}\n{CIFINPUT}\n{EXTRACT}").replace(" calma STDCELL 81 4\n", "");
    let error = parse(&text).unwrap_err();
    assert!(error.to_string().contains("81/4"), "{error}");
}

#[test]
fn missing_input_section_fails_when_asked() {
    let tech = parse(&format!("{HEAD}\n{EXTRACT}")).unwrap();
    assert!(tech.type_places("scnfet").is_err());
}
