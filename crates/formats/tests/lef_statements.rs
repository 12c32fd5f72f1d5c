// LEF statements of the kit and the flow platforms

use std::path::{Path, PathBuf};

use formats::{read_lef, write_lef, FormatError, LefLibrary, PASSED_OVER, PASSED_OVER_UNITS};
use geometry::{Point, Rect};

fn scratch(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("formats-statements-{name}"))
}

fn variable(name: &str) -> String {
    std::env::var(name).unwrap_or_else(|_| panic!("{name} must be set for the kit's LEF files"))
}

/// The files of a folder whose names end in `extension`, sorted; a missing folder fails.
fn files(folder: &Path, extension: &str) -> Vec<PathBuf> {
    let entries =
        std::fs::read_dir(folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display()));
    let mut found: Vec<PathBuf> = entries
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|given| given == extension))
        .collect();
    found.sort();
    found
}

/// Every LEF of the kit's libraries and of the sky130hd and sky130hs platforms.
fn kit_lef_files() -> Vec<PathBuf> {
    let kit = Path::new(&variable("PDK_ROOT"))
        .join(variable("PDK"))
        .join("libs.ref");
    let platforms = Path::new(&variable("FLOW_HOME")).join("platforms");
    let mut libraries: Vec<PathBuf> = std::fs::read_dir(&kit)
        .unwrap_or_else(|error| panic!("{}: {error}", kit.display()))
        .map(|entry| entry.unwrap().path())
        .collect();
    libraries.sort();

    let mut found = Vec::new();
    for library in libraries {
        if library.join("lef").is_dir() {
            found.extend(files(&library.join("lef"), "lef"));
        }
        if library.join("techlef").is_dir() {
            found.extend(files(&library.join("techlef"), "tlef"));
        }
    }
    for platform in ["sky130hd", "sky130hs"] {
        let folder = platforms.join(platform).join("lef");
        found.extend(files(&folder, "lef"));
        found.extend(files(&folder, "tlef"));
    }
    found
}

#[test]
fn every_lef_of_the_kit_and_the_platforms_is_read() {
    let paths = kit_lef_files();
    assert!(paths.len() >= 10, "found only {paths:?}");
    let mut sites = 0;
    let mut macros = 0;
    for path in &paths {
        eprintln!("reading {}", path.display());
        let library =
            read_lef(path).unwrap_or_else(|error| panic!("refused {}: {error}", path.display()));
        sites += library.sites.len();
        macros += library.macros.len();
    }
    eprintln!(
        "read {} files, {sites} sites and {macros} macros",
        paths.len()
    );
    assert!(sites > 0 && macros > 0);
}

#[test]
fn the_kit_tech_lef_gives_unithd() {
    let path = Path::new(&variable("PDK_ROOT"))
        .join(variable("PDK"))
        .join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let library = read_lef(&path).unwrap();
    let unithd = library
        .sites
        .iter()
        .find(|site| site.name == "unithd")
        .expect("unithd");
    assert_eq!((unithd.width, unithd.height), (460, 2720));
    assert_eq!(unithd.class, "CORE");
    assert_eq!(unithd.symmetry, "Y");
}

const SITE: &str = "SITE probe_site\n  CLASS CORE ;\n  SIZE 0.480 BY 3.330 ;\nEND probe_site\n";

/// One case of each passed-over statement, as the kit and the flow write them.
const CASES: &[(&str, &str)] = &[
    ("NAMESCASESENSITIVE", "NAMESCASESENSITIVE ON ;\n"),
    ("USEMINSPACING", "USEMINSPACING OBS OFF ;\n"),
    ("CLEARANCEMEASURE", "CLEARANCEMEASURE EUCLIDEAN ;\n"),
    ("MANUFACTURINGGRID", "MANUFACTURINGGRID 0.005 ;\n"),
    (
        "PROPERTYDEFINITIONS",
        "PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\nEND PROPERTYDEFINITIONS\n",
    ),
    (
        "LAYER",
        "LAYER met1\n  TYPE ROUTING ;\n  PROPERTY LEF58_TYPE \"TYPE ROUTING ; END met1\" ;\n  WIDTH 0.14 ;\nEND met1\n",
    ),
    (
        "VIA",
        "VIA L1M1_PR DEFAULT\n  LAYER li1 ;\n    RECT -0.085 -0.085 0.085 0.085 ;\n  LAYER mcon ;\n    RECT -0.085 -0.085 0.085 0.085 ;\nEND L1M1_PR\n",
    ),
    (
        "VIARULE",
        "VIARULE L1M1_PR GENERATE\n  LAYER li1 ;\n    ENCLOSURE 0 0 ;\n  LAYER mcon ;\n    RECT -0.085 -0.085 0.085 0.085 ;\n    SPACING 0.36 BY 0.36 ;\nEND L1M1_PR\n",
    ),
];

fn read_text(name: &str, text: &str) -> Result<LefLibrary, FormatError> {
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    read_lef(&path)
}

#[test]
fn each_passed_over_statement_has_a_case_and_is_read() {
    let named: Vec<&str> = CASES.iter().map(|(name, _)| *name).collect();
    assert_eq!(named, PASSED_OVER);
    for (name, statement) in CASES {
        eprintln!("passing over {name}");
        let text = format!("VERSION 5.8 ;\n{statement}{SITE}END LIBRARY\n");
        let library = read_text(&format!("{name}.lef"), &text)
            .unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!(library.sites.len(), 1, "{name}");
        assert_eq!(library.sites[0].width, 480, "{name}");
    }
}

#[test]
fn each_passed_over_unit_line_is_read() {
    for (name, unit) in PASSED_OVER_UNITS {
        eprintln!("passing over UNITS {name}");
        let text = format!(
            "VERSION 5.8 ;\nUNITS\n  {name} {unit} 1 ;\n  DATABASE MICRONS 1000 ;\nEND UNITS\n{SITE}END LIBRARY\n"
        );
        let library = read_text(&format!("units-{name}.lef"), &text)
            .unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!(library.sites.len(), 1, "{name}");
    }
}

/// The error's line, and its text, which must name the file.
fn error_line(name: &str, text: &str) -> (usize, String) {
    let error = read_text(name, text).unwrap_err();
    let FormatError::Lef {
        line: Some(line), ..
    } = &error
    else {
        panic!("{name}: no line in {error}");
    };
    let message = error.to_string();
    assert!(message.contains(&format!("{name}:{line}:")), "{message}");
    (*line, message)
}

#[test]
fn a_cut_site_size_after_passed_over_statements_names_its_line() {
    let text = "VERSION 5.7 ;\nNAMESCASESENSITIVE ON ;\nUNITS\n  TIME NANOSECONDS 1 ;\n  DATABASE MICRONS 1000 ;\nEND UNITS\nLAYER met1\n  TYPE ROUTING ;\nEND met1\nSITE unithd\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.46 BY ;\nEND unithd\nEND LIBRARY\n";
    let (line, message) = error_line("cut-size.lef", text);

    // lef21 0.2.0 names the line of the token after the missing number, as in the LEF tests
    assert_eq!(line, 14, "{message}");
    assert!(message.contains("expected: Number"), "{message}");
}

#[test]
fn garbled_passed_over_statements_fail_with_their_line() {
    let cases = [
        ("USEMINSPACING OBS ;\n", 2, "USEMINSPACING"),
        ("NAMESCASESENSITIVE MAYBE ;\n", 2, "NAMESCASESENSITIVE"),
        ("CLEARANCEMEASURE ;\n", 2, "CLEARANCEMEASURE"),
        ("MANUFACTURINGGRID fine ;\n", 2, "MANUFACTURINGGRID"),
        (
            "USEMINSPACING OBS OFF\nSITE probe_site\n",
            2,
            "USEMINSPACING",
        ),
        ("LAYER met1\n  TYPE ROUTING ;\n", 2, "END met1"),
        ("VIA L1M1_PR DEFAULT\n  LAYER li1 ;\n", 2, "END L1M1_PR"),
        (
            "PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\n",
            2,
            "END PROPERTYDEFINITIONS",
        ),
        ("UNITS\n  TIME NANOSECONDS ;\nEND UNITS\n", 3, "TIME"),
        ("UNITS\n  VOLTAGE MILLIVOLTS 1 ;\nEND UNITS\n", 3, "VOLTAGE"),
        ("UNITS\n  DATABASE MICRONS 1000 ;\n", 2, "END UNITS"),
    ];
    for (index, (statement, expected, named)) in cases.iter().enumerate() {
        let text = format!("VERSION 5.8 ;\n{statement}");
        let (line, message) = error_line(&format!("garbled-{index}.lef"), &text);
        assert_eq!(line, *expected, "{message}");
        assert!(message.contains(named), "{message}");
    }
}

#[test]
fn a_library_statement_not_on_the_list_still_fails_with_its_line() {
    for (index, statement) in [
        "MAXVIASTACK 4 ;\n",
        "NONDEFAULTRULE wide\nEND wide\n",
        "FIXEDMASK ;\n",
    ]
    .iter()
    .enumerate()
    {
        let text =
            format!("VERSION 5.8 ;\nUSEMINSPACING OBS OFF ;\n{statement}{SITE}END LIBRARY\n");
        let (line, message) = error_line(&format!("unlisted-{index}.lef"), &text);
        assert_eq!(line, 3, "{message}");
    }
}

#[test]
fn a_layer_inside_a_macro_is_not_passed_over() {
    let text = "VERSION 5.8 ;\nLAYER met1\n  TYPE ROUTING ;\nEND met1\nMACRO probe\n  SIZE 0.480 BY 3.330 ;\n  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.1 0.3 0.3 ;\n    END\n  END A\n  OBS\n    LAYER met1 ;\n      RECT 0 0 0.48 0.2 ;\n  END\nEND probe\nEND LIBRARY\n";
    let library = read_text("macro-layer.lef", text).unwrap();
    let probe = &library.macros[0];
    assert_eq!(
        probe.pins[0].ports,
        vec![("li1".to_string(), Rect::new(100, 100, 300, 300))]
    );
    assert_eq!(
        probe.obstructions,
        vec![("met1".to_string(), Rect::new(0, 0, 480, 200))]
    );
}

#[test]
fn polygons_are_kept_as_drawn_and_written_back() {
    let text = "VERSION 5.8 ;\nMACRO probe\n  SIZE 4.0 BY 4.0 ;\n  PIN A\n    PORT\n      LAYER met1 ;\n        POLYGON 0 0 1 0 1 1 0 1 ;\n    END\n  END A\n  OBS\n    LAYER met4 ;\n      POLYGON 0.000 5.700 0.400 5.700 0.400 5.300 ;\n      RECT 0 0 1 1 ;\n  END\nEND probe\nEND LIBRARY\n";
    let library = read_text("polygons.lef", text).unwrap();
    let probe = &library.macros[0];
    let square = vec![
        Point::new(0, 0),
        Point::new(1000, 0),
        Point::new(1000, 1000),
        Point::new(0, 1000),
    ];
    assert_eq!(
        probe.pins[0].port_polygons,
        vec![("met1".to_string(), square)]
    );
    assert!(probe.pins[0].ports.is_empty());
    let triangle = vec![
        Point::new(0, 5700),
        Point::new(400, 5700),
        Point::new(400, 5300),
    ];
    assert_eq!(
        probe.obstruction_polygons,
        vec![("met4".to_string(), triangle)]
    );
    assert_eq!(probe.obstructions.len(), 1);

    let copy = scratch("polygons-copy.lef");
    write_lef(&copy, &library.macros, &[]).unwrap();
    assert_eq!(read_lef(&copy).unwrap(), library);
}

#[test]
fn a_polygon_vertex_finer_than_a_nanometre_fails() {
    let text = "MACRO fine\n  SIZE 1.0 BY 1.0 ;\n  OBS\n    LAYER met1 ;\n      POLYGON 0 0 0.0005 0 0 1 ;\n  END\nEND fine\nEND LIBRARY\n";
    let error = read_text("polygon-fine.lef", text).unwrap_err().to_string();
    assert!(
        error.contains("macro fine") && error.contains("0.0005"),
        "{error}"
    );
}
