// Tracks files in the OpenLane and make_tracks forms

use std::path::PathBuf;

use technology::{Axis, LayerTracks, TechError, Tracks};

const MAKE_TRACKS: &str = "\
make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -y_pitch 0.37 -x_offset 0.185 -y_offset 0.185 -x_pitch 0.37
";

const BOTH_FORMS: &str = "\
# li1 from OpenROAD, met1 from OpenLane

make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
met1 X 0.185 0.37
  # met1 rows
met1 Y 0.185 0.37
";

const BOTH_FORMS_NAMED: &str = "both forms: a tracks line is LAYER X|Y OFFSET PITCH or \
     make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D";

/// The line number and reason of a refused file.
fn refusal(text: &str) -> (usize, String) {
    match Tracks::parse(text, "case").unwrap_err() {
        TechError::Garbled { line, reason, .. } => (line, reason),
        other => panic!("expected a garbled line, got {other}"),
    }
}

/// Offset and pitch of one layer and axis.
fn values(tracks: &Tracks, layer: &str, axis: Axis) -> (i64, i64, usize) {
    let line = tracks.line(layer, axis).unwrap();
    (line.offset, line.pitch, line.line)
}

fn kit_file(variable: &str, path: &str) -> PathBuf {
    let root = std::env::var(variable).unwrap_or_else(|_| panic!("{variable} must be set"));
    PathBuf::from(root).join(path)
}

fn kit_tracks_info() -> PathBuf {
    let kit = std::env::var("PDK").expect("PDK must be set");
    kit_file(
        "PDK_ROOT",
        &format!("{kit}/libs.tech/openlane/sky130_fd_sc_hd/tracks.info"),
    )
}

#[test]
fn a_make_tracks_line_gives_both_axes_with_options_in_any_order() {
    println!("make_tracks form, met1 with its options reordered");
    let tracks = Tracks::parse(MAKE_TRACKS, "case").unwrap();
    assert_eq!(tracks.lines.len(), 4);
    assert_eq!(values(&tracks, "li1", Axis::X), (240, 480, 1));
    assert_eq!(values(&tracks, "li1", Axis::Y), (185, 370, 1));
    assert_eq!(values(&tracks, "met1", Axis::X), (185, 370, 2));
    assert_eq!(values(&tracks, "met1", Axis::Y), (185, 370, 2));
    assert!(tracks.line("met2", Axis::X).is_err());

    let layer = LayerTracks::parse(MAKE_TRACKS.lines().nth(1).unwrap()).unwrap();
    assert_eq!(
        layer,
        LayerTracks {
            layer: "met1".to_string(),
            x_offset: 185,
            x_pitch: 370,
            y_offset: 185,
            y_pitch: 370,
        }
    );
}

#[test]
fn an_openlane_line_gives_one_axis() {
    println!("OpenLane form");
    let tracks = Tracks::parse("li1 X 0.24 0.48\nmet1 Y 0.185 0.37\n", "case").unwrap();
    assert_eq!(tracks.lines.len(), 2);
    assert_eq!(values(&tracks, "li1", Axis::X), (240, 480, 1));
    assert_eq!(values(&tracks, "met1", Axis::Y), (185, 370, 2));
    assert!(tracks.line("li1", Axis::Y).is_err());
}

#[test]
fn both_forms_stand_in_one_file_with_comments_and_blank_lines() {
    println!("both forms, with a comment line, an indented comment and a blank line");
    let tracks = Tracks::parse(BOTH_FORMS, "case").unwrap();
    assert_eq!(tracks.lines.len(), 4);
    assert_eq!(values(&tracks, "li1", Axis::X), (240, 480, 3));
    assert_eq!(values(&tracks, "li1", Axis::Y), (185, 370, 3));
    assert_eq!(values(&tracks, "met1", Axis::X), (185, 370, 4));
    assert_eq!(values(&tracks, "met1", Axis::Y), (185, 370, 6));
}

#[test]
fn each_missing_option_is_named_with_its_line() {
    let full = "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48";
    for (option, value) in [
        ("-x_offset", "0.24"),
        ("-x_pitch", "0.48"),
        ("-y_offset", "0.24"),
        ("-y_pitch", "0.48"),
    ] {
        println!("must fail, make_tracks without {option}");
        let line = full.replacen(&format!(" {option} {value}"), "", 1);
        assert_eq!(line.split_whitespace().count(), 8, "{line}");
        let (number, reason) = refusal(&format!("{}{line}\n", MAKE_TRACKS));
        assert_eq!(number, 3, "{reason}");
        assert_eq!(reason, format!("missing {option}"));
    }

    println!("must fail, make_tracks without any option");
    let (number, reason) = refusal("make_tracks met2\n");
    assert_eq!(number, 1);
    assert_eq!(reason, "missing -x_offset, -x_pitch, -y_offset, -y_pitch");
}

#[test]
fn a_garbled_line_fails_with_its_line_and_reason() {
    for (name, line, says) in [
        (
            "option twice",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -x_offset 0.24 -y_pitch 0.48",
            "-x_offset is given twice",
        ),
        (
            "unknown option",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -z_pitch 0.48",
            "unknown option \"-z_pitch\"",
        ),
        (
            "option without its value",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch",
            "-y_pitch has no value",
        ),
        (
            "no layer",
            "make_tracks -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
            "the layer comes before -x_offset",
        ),
        (
            "zero x pitch",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0 -y_offset 0.24 -y_pitch 0.48",
            "-x_pitch is zero",
        ),
        (
            "zero y pitch written with decimals",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.000",
            "-y_pitch is zero",
        ),
        ("zero OpenLane pitch", "met2 Y 0.24 0", "the pitch is zero"),
        (
            "negative offset",
            "make_tracks met2 -x_offset -0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
            "-x_offset `-0.24` is not an unsigned decimal",
        ),
        (
            "plus sign",
            "make_tracks met2 -x_offset 0.24 -x_pitch +0.48 -y_offset 0.24 -y_pitch 0.48",
            "-x_pitch `+0.48` is not an unsigned decimal",
        ),
        (
            "signed OpenLane offset",
            "met2 X -0.24 0.48",
            "`-0.24` is not an unsigned decimal",
        ),
        (
            "garbled number",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48x -y_offset 0.24 -y_pitch 0.48",
            "-x_pitch `0.48x` is not a number",
        ),
        (
            "exponent",
            "make_tracks met2 -x_offset 2.4e-1 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
            "-x_offset `2.4e-1` is not a number",
        ),
        (
            "half a nanometre",
            "make_tracks met2 -x_offset 0.2405 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
            "-x_offset `0.2405` um is not a whole number of nanometres",
        ),
        (
            "garbled OpenLane number",
            "met2 X 0.24 0.4.8",
            "`0.4.8` is not a number",
        ),
        (
            "trailing Tcl comment",
            "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48 ;# met2",
            "unknown option \";#\"",
        ),
        (
            "OpenLane direction",
            "met2 Z 0.24 0.48",
            "the direction is X or Y",
        ),
        (
            "another command",
            "set_layer_rc -layer met2 -resistance 0.125",
            BOTH_FORMS_NAMED,
        ),
        (
            "misspelt command",
            "make_track met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48",
            BOTH_FORMS_NAMED,
        ),
        ("short OpenLane line", "met2 X 0.24", BOTH_FORMS_NAMED),
        (
            "long OpenLane line",
            "met2 X 0.24 0.48 0.48",
            BOTH_FORMS_NAMED,
        ),
    ] {
        println!("must fail, {name}");
        let text = format!("{BOTH_FORMS}{line}\n");
        let (number, reason) = refusal(&text);
        println!("      line {number}: {reason}");
        assert_eq!(number, 7, "{name}: {reason}");
        let says = says.strip_prefix("both forms: ").unwrap_or(says);
        assert_eq!(reason, says, "{name}");
    }
}

#[test]
fn a_layer_and_axis_given_twice_across_the_forms_fail() {
    for (name, text, number, says) in [
        (
            "OpenLane line after make_tracks",
            format!("{MAKE_TRACKS}li1 Y 0.17 0.34\n"),
            3,
            "li1 is given twice in Y, first at line 1",
        ),
        (
            "make_tracks after an OpenLane line",
            "met2 X 0.24 0.48\n\nmake_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48\n".to_string(),
            3,
            "met2 is given twice in X, first at line 1",
        ),
        (
            "make_tracks twice",
            format!("{MAKE_TRACKS}make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34\n"),
            3,
            "met1 is given twice in X, first at line 2",
        ),
        (
            "OpenLane line twice",
            format!("{BOTH_FORMS}met1 Y 0.17 0.34\n"),
            7,
            "met1 is given twice in Y, first at line 6",
        ),
    ] {
        println!("must fail, {name}");
        let (line, reason) = refusal(&text);
        println!("      line {line}: {reason}");
        assert_eq!((line, reason.as_str()), (number, says), "{name}");
    }
}

#[test]
fn a_refusal_names_the_file_line_and_text() {
    println!("must fail, the shown error names origin, line and text");
    let error = Tracks::parse("li1 X 0.24\n", "short.info").unwrap_err();
    assert_eq!(
        error.to_string(),
        "short.info:1: a tracks line is LAYER X|Y OFFSET PITCH or make_tracks LAYER \
         -x_offset A -x_pitch B -y_offset C -y_pitch D: `li1 X 0.24`"
    );
}

#[test]
fn the_hd_platform_make_tracks_matches_the_kit_tracks_info() {
    let platform = kit_file("FLOW_HOME", "platforms/sky130hd/make_tracks.tcl");
    println!(
        "reading {} and {}",
        platform.display(),
        kit_tracks_info().display()
    );
    let from_platform = Tracks::read(&platform).unwrap();
    let from_kit = Tracks::read(&kit_tracks_info()).unwrap();
    assert_eq!(from_platform.lines.len(), 12);
    assert_eq!(from_kit.lines.len(), 12);
    for line in &from_kit.lines {
        let other = from_platform.line(&line.layer, line.axis).unwrap();
        assert_eq!(
            (other.offset, other.pitch),
            (line.offset, line.pitch),
            "{line:?}"
        );
    }
    assert_eq!(values(&from_platform, "li1", Axis::X), (230, 460, 1));
    assert_eq!(values(&from_platform, "met5", Axis::Y), (1700, 3400, 6));
}

#[test]
fn the_hs_platform_make_tracks_reads() {
    let platform = kit_file("FLOW_HOME", "platforms/sky130hs/make_tracks.tcl");
    println!("reading {}", platform.display());
    let tracks = Tracks::read(&platform).unwrap();
    assert_eq!(tracks.lines.len(), 12);
    assert_eq!(values(&tracks, "li1", Axis::X), (240, 480, 1));
    assert_eq!(values(&tracks, "met1", Axis::Y), (185, 370, 2));
    assert_eq!(values(&tracks, "met5", Axis::X), (1850, 3330, 6));
}
