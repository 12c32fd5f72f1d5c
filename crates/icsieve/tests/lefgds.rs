// icsieve lefgds at the limits

mod common;

use std::path::Path;

use common::{exits_2, fails_with, icsieve, passes, scratch, text, write_cells, write_cut, Run};
use formats::{Cell, GdsLayer};
use geometry::{Point, Rect};

const LI1: GdsLayer = GdsLayer::new(67, 20);
const LI1_TEXT: GdsLayer = GdsLayer::new(67, 5);
const MET1: GdsLayer = GdsLayer::new(68, 20);
const MCON: GdsLayer = GdsLayer::new(67, 44);
const STANDARD_CELL: GdsLayer = GdsLayer::new(81, 4);
const BOUNDARY: GdsLayer = GdsLayer::new(235, 4);

const HEIGHT: i64 = 3330;

fn case(name: &str) -> String {
    format!("tests/cases/lefgds/{name}")
}

/// A cell `width` wide, its frame drawn on areaid.standardc and on the boundary.
fn framed(name: &str, width: i64) -> Cell {
    let mut cell = Cell::new(name);
    cell.add_rect(STANDARD_CELL, Rect::new(0, 0, width, HEIGHT));
    cell.add_rect(BOUNDARY, Rect::new(0, 0, width, HEIGHT));
    cell
}

/// The li1 of pin A in every LEF case.
fn pin_a() -> Rect {
    Rect::new(155, 1210, 325, 1610)
}

/// A cell with pin A drawn on li1 and labelled on li1 text at `label`.
fn with_pin_a(name: &str, width: i64, label: Point) -> Cell {
    let mut cell = framed(name, width);
    cell.add_rect(LI1, pin_a());
    cell.add_label(LI1_TEXT, "A", label);
    cell
}

/// Writes one cell to its own GDS file and runs lefgds on it against a LEF case.
fn lefgds(folder: &Path, lef: &str, cell: Cell) -> Run {
    let gds = folder.join(format!("{}.gds", cell.name));
    write_cells(&gds, &[cell]);
    icsieve(&[
        "lefgds",
        &case(lef),
        text(&gds),
        "--site-lef",
        &case("site.lef"),
    ])
}

#[test]
fn a_label_on_the_li1_edge_passes_and_a_grid_step_outside_fails() {
    let folder = scratch("lefgds-label");
    let run = lefgds(
        &folder,
        "label.lef",
        with_pin_a("labelled", 960, Point::new(155, 1400)),
    );
    passes(&run);
    assert!(
        run.stderr.contains("checked 1 cell with 1 pin; 0 findings"),
        "{}",
        run.stderr
    );

    let run = lefgds(
        &folder,
        "label.lef",
        with_pin_a("labelled", 960, Point::new(150, 1400)),
    );
    fails_with(
        &run,
        &["labelled A (0.155, 1.210): label: label A at (0.150, 1.400) on no drawn li1, needs label A on li1 or met1 of its net; PIN rectangle (0.155, 1.210) to (0.325, 1.610) lies on li1 (0.155, 1.210) to (0.325, 1.610)"],
    );
}

#[test]
fn a_pin_a_grid_step_past_its_drawn_li1_fails_pin() {
    // The drawn li1 stops at x = 0.320, one grid step inside the PIN's right edge
    let mut cell = framed("labelled", 960);
    cell.add_rect(LI1, Rect::new(155, 1210, 320, 1610));
    cell.add_label(LI1_TEXT, "A", Point::new(240, 1400));
    let run = lefgds(&scratch("lefgds-pin"), "label.lef", cell);
    fails_with(
        &run,
        &["labelled A (0.320, 1.210): pin: (0.320, 1.210) to (0.325, 1.610) of the PIN outside drawn li1, needs the PIN inside drawn li1; PIN rectangle (0.155, 1.210) to (0.325, 1.610), li1 drawn on 67/20"],
    );
}

#[test]
fn a_frame_a_grid_step_wider_than_the_lef_size_fails_size() {
    // SIZE is two whole sites, so only the frames disagree with it
    let run = lefgds(
        &scratch("lefgds-size"),
        "size.lef",
        with_pin_a("sized", 965, Point::new(240, 1400)),
    );
    fails_with(
        &run,
        &[
            "sized (0.960, 3.330): size: LEF box (0.000, 0.000) to (0.960, 3.330), needs the areaid.standardc's (0.000, 0.000) to (0.965, 3.330); SIZE 0.960 BY 3.330 with ORIGIN 0.000 0.000, areaid.standardc on 81/4",
            "sized (0.960, 3.330): size: LEF box (0.000, 0.000) to (0.960, 3.330), needs the boundary's (0.000, 0.000) to (0.965, 3.330); SIZE 0.960 BY 3.330 with ORIGIN 0.000 0.000, boundary on 235/4",
        ],
    );
}

#[test]
#[ignore = "listed miss: lefgds passes a layout that has no boundary shape at all instead of reporting that SIZE cannot be compared with it."]
fn a_layout_without_a_boundary_fails_size() {
    let mut cell = with_pin_a("sized", 960, Point::new(240, 1400));
    cell.shapes.retain(|(layer, _)| *layer != BOUNDARY);
    let run = lefgds(&scratch("lefgds-no-boundary"), "size.lef", cell);
    assert_eq!(run.status, 1, "{}", run.stderr);
    let lines = run.lines();
    assert_eq!(lines.len(), 1, "{lines:?}");
    assert!(
        lines[0].contains(": size: ") && lines[0].contains("boundary"),
        "{}",
        lines[0]
    );
}

#[test]
fn a_width_a_grid_step_over_one_site_fails_only_site() {
    // The frames are as wide as SIZE, so size does not fire
    let run = lefgds(
        &scratch("lefgds-site"),
        "part_site.lef",
        with_pin_a("narrow", 485, Point::new(240, 1400)),
    );
    fails_with(
        &run,
        &["narrow (0.485, 3.330): site: width 0.485 um, needs a whole number of 0.480 um; SITE test_site is 0.480 by 3.330 um"],
    );
}

#[test]
fn an_obs_that_covers_the_metal_passes_and_a_grid_step_short_fails() {
    let folder = scratch("lefgds-obs");
    let mut cell = with_pin_a("covered", 960, Point::new(240, 1400));
    cell.add_rect(LI1, Rect::new(635, 500, 805, 2800));

    passes(&lefgds(&folder, "obs.lef", cell.clone()));

    let run = lefgds(&folder, "obs_short.lef", cell);
    fails_with(
        &run,
        &["covered li1 (0.635, 2.795): obs: (0.635, 2.795) to (0.805, 2.800) of drawn li1 in no PIN or OBS, needs the shape under a PIN or OBS of li1; li1 drawn on 67/20"],
    );
}

#[test]
fn a_met1_pin_joined_by_an_mcon_to_its_li1_label_passes() {
    // The met1 runs from y = 1.400 over the top of the pin's li1
    let joined = |mcon: Rect| {
        let mut cell = with_pin_a("joined", 960, Point::new(240, 1300));
        cell.add_rect(MET1, Rect::new(100, 1400, 400, 1720));
        cell.add_rect(MCON, mcon);
        cell
    };
    let folder = scratch("lefgds-mcon");

    // Under both layers, and overlapping the met1 by one grid step
    for bottom in [1440, 1235] {
        let cell = joined(Rect::new(155, bottom, 325, bottom + 170));
        passes(&lefgds(&folder, "joined.lef", cell));
    }

    // Touching the met1 only along its bottom edge
    let cell = joined(Rect::new(155, 1230, 325, 1400));
    fails_with(
        &lefgds(&folder, "joined.lef", cell),
        &["joined A (0.100, 1.400): label: label A at (0.240, 1.300) on li1 of another net, needs label A on li1 or met1 of its net; PIN rectangle (0.100, 1.400) to (0.400, 1.720) lies on met1 (0.100, 1.400) to (0.400, 1.720)"],
    );
}

#[test]
fn two_failing_pins_are_both_reported_in_either_lef_order() {
    // Label A a grid step and label B two grid steps left of their li1
    let mut cell = framed("pair", 960);
    cell.add_rect(LI1, pin_a());
    cell.add_label(LI1_TEXT, "A", Point::new(150, 1400));
    cell.add_rect(LI1, Rect::new(635, 1210, 805, 1610));
    cell.add_label(LI1_TEXT, "B", Point::new(625, 1400));
    let a = "pair A (0.155, 1.210): label: label A at (0.150, 1.400) on no drawn li1, needs label A on li1 or met1 of its net; PIN rectangle (0.155, 1.210) to (0.325, 1.610) lies on li1 (0.155, 1.210) to (0.325, 1.610)";
    let b = "pair B (0.635, 1.210): label: label B at (0.625, 1.400) on no drawn li1, needs label B on li1 or met1 of its net; PIN rectangle (0.635, 1.210) to (0.805, 1.610) lies on li1 (0.635, 1.210) to (0.805, 1.610)";

    let folder = scratch("lefgds-pair");
    fails_with(&lefgds(&folder, "a_first.lef", cell.clone()), &[a, b]);
    fails_with(&lefgds(&folder, "b_first.lef", cell), &[b, a]);
}

#[test]
fn an_empty_folder_exits_2_and_the_filled_folder_passes() {
    let folder = scratch("lefgds-folder");
    let list = folder.join("library.toml");
    std::fs::write(&list, "[[cell]]\nname = \"labelled\"\n").unwrap();
    let lef = folder.join("lef");
    let gds = folder.join("gds");
    std::fs::create_dir_all(&lef).unwrap();
    std::fs::create_dir_all(&gds).unwrap();
    let arguments = [
        "lefgds",
        text(&lef),
        text(&gds),
        "--cells",
        text(&list),
        "--site-lef",
        &case("site.lef"),
    ];

    let run = icsieve(&arguments);
    exits_2(&run);
    assert!(
        run.stderr.contains("labelled.lef does not exist"),
        "{}",
        run.stderr
    );

    // The same folders with the one listed cell in each
    let source = common::repository().join(case("label.lef"));
    std::fs::copy(source, lef.join("labelled.lef")).unwrap();
    write_cells(
        &gds.join("labelled.gds"),
        &[with_pin_a("labelled", 960, Point::new(240, 1400))],
    );
    passes(&icsieve(&arguments));
}

#[test]
fn a_missing_or_garbled_lef_exits_2() {
    let folder = scratch("lefgds-lef");
    let gds = folder.join("labelled.gds");
    write_cells(&gds, &[with_pin_a("labelled", 960, Point::new(240, 1400))]);
    for lef in ["missing.lef", "garbled.lef"] {
        let run = icsieve(&[
            "lefgds",
            &case(lef),
            text(&gds),
            "--site-lef",
            &case("site.lef"),
        ]);
        exits_2(&run);
        assert!(run.stderr.contains(lef), "{}", run.stderr);
    }
}

#[test]
fn a_gds_cut_mid_record_exits_2() {
    let folder = scratch("lefgds-cut");
    let gds = folder.join("labelled.gds");
    write_cut(&gds);
    let run = icsieve(&[
        "lefgds",
        &case("label.lef"),
        text(&gds),
        "--site-lef",
        &case("site.lef"),
    ]);
    exits_2(&run);
}

#[test]
fn a_lef_file_with_a_gds_folder_exits_2() {
    let folder = scratch("lefgds-mixed");
    write_cells(
        &folder.join("labelled.gds"),
        &[with_pin_a("labelled", 960, Point::new(240, 1400))],
    );
    let run = icsieve(&[
        "lefgds",
        &case("label.lef"),
        text(&folder),
        "--site-lef",
        &case("site.lef"),
    ]);
    exits_2(&run);
    assert!(
        run.stderr.contains("must both be files or both be folders"),
        "{}",
        run.stderr
    );
}
