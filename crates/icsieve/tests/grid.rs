// icsieve grid at the limits

mod common;

use common::{cell, icsieve, scratch, text, write_cells, write_structures};
use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsPath, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem,
};
use geometry::Rect;

/// The kit's grid is 5 nm, and GDS coordinates reach 2^31 - 1 database units.
const LARGE: i64 = 2_000_000_000;

fn boundary(points: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: 67,
        datatype: 20,
        xy: GdsPoint::vec(points),
        ..GdsBoundary::default()
    })
}

fn structure(name: &str, elements: Vec<GdsElement>) -> GdsStruct {
    let mut structure = GdsStruct::new(name);
    structure.elems = elements;
    structure
}

#[test]
fn one_nanometre_off_at_a_large_coordinate_is_found() {
    let folder = scratch("grid-large");
    let on = folder.join("on.gds");
    write_cells(
        &on,
        &[cell(
            "far",
            Rect::new(LARGE, LARGE, LARGE + 170, LARGE + 170),
        )],
    );
    let run = icsieve(&["grid", text(&on)]);
    assert_eq!(run.status, 0);

    let off = folder.join("off.gds");
    write_cells(
        &off,
        &[cell(
            "far",
            Rect::new(LARGE, LARGE, LARGE + 171, LARGE + 170),
        )],
    );
    let run = icsieve(&["grid", text(&off)]);
    assert_eq!(run.status, 1);
    let lines = run.lines();
    assert_eq!(lines.len(), 2, "{lines:?}");
    assert_eq!(
        lines[0],
        "far (2000000.171, 2000000.000): x.1b: x = 2000000.171 um off the grid, needs a multiple of 0.005 um; point 2 of element 1 (BOUNDARY on 67/20)"
    );
}

#[test]
fn half_nanometre_units_are_read_exactly() {
    let folder = scratch("grid-half");
    let path = folder.join("half.gds");
    // 10 units are 5 nm, on the grid, and 11 units are 5.5 nm, off it
    write_structures(
        &path,
        0.5e-9,
        vec![structure(
            "half",
            vec![boundary(&[(0, 0), (10, 0), (10, 11), (0, 11), (0, 0)])],
        )],
    );
    let run = icsieve(&["grid", text(&path)]);
    assert_eq!(run.status, 1);
    assert_eq!(run.lines().len(), 2);
    assert!(
        run.stdout.contains("y = 0.0055 um off the grid"),
        "{}",
        run.stdout
    );
}

#[test]
fn ten_nanometre_units_are_always_on_a_five_nanometre_grid() {
    let folder = scratch("grid-ten");
    let path = folder.join("ten.gds");
    write_structures(
        &path,
        10e-9,
        vec![structure(
            "ten",
            vec![boundary(&[(0, 0), (1, 0), (1, 3), (0, 3), (0, 0)])],
        )],
    );
    assert_eq!(icsieve(&["grid", text(&path)]).status, 0);
}

#[test]
fn labels_path_points_and_references_are_checked() {
    let folder = scratch("grid-elements");
    let path = folder.join("elements.gds");
    let label = GdsElement::GdsTextElem(GdsTextElem {
        string: "A".to_string(),
        layer: 67,
        texttype: 5,
        xy: GdsPoint::new(12, 10),
        ..GdsTextElem::default()
    });
    let path_element = GdsElement::GdsPath(GdsPath {
        layer: 67,
        datatype: 20,
        width: Some(170),
        xy: GdsPoint::vec(&[(0, 0), (0, 503)]),
        ..GdsPath::default()
    });
    let reference = GdsElement::GdsStructRef(GdsStructRef {
        name: "child".to_string(),
        xy: GdsPoint::new(1001, 0),
        ..GdsStructRef::default()
    });
    // Two copies 7.5 nm apart: the second falls off the grid
    let array = GdsElement::GdsArrayRef(GdsArrayRef {
        name: "child".to_string(),
        xy: [
            GdsPoint::new(0, 0),
            GdsPoint::new(15, 0),
            GdsPoint::new(0, 10),
        ],
        cols: 2,
        rows: 1,
        ..GdsArrayRef::default()
    });
    write_structures(
        &path,
        1e-9,
        vec![
            structure(
                "child",
                vec![boundary(&[(0, 0), (5, 0), (5, 5), (0, 5), (0, 0)])],
            ),
            structure("parent", vec![label, path_element, reference, array]),
        ],
    );
    let run = icsieve(&["grid", text(&path)]);
    assert_eq!(run.status, 1);
    let lines = run.lines();
    assert_eq!(lines.len(), 4, "{lines:?}");
    assert!(
        lines[0].contains("x = 0.012 um") && lines[0].contains("TEXT"),
        "{}",
        lines[0]
    );
    assert!(
        lines[1].contains("y = 0.503 um") && lines[1].contains("PATH"),
        "{}",
        lines[1]
    );
    assert!(
        lines[2].contains("x = 1.001 um") && lines[2].contains("SREF"),
        "{}",
        lines[2]
    );
    assert!(
        lines[3].contains("x = 0.0075 um") && lines[3].contains("copy 2 of element 4"),
        "{}",
        lines[3]
    );
}

#[test]
fn a_folder_needs_every_listed_cell() {
    let folder = scratch("grid-folder");
    let list = folder.join("library.toml");
    std::fs::write(
        &list,
        "[[cell]]\nname = \"inv\"\n\n[[cell]]\nname = \"tap\"\n",
    )
    .unwrap();
    let gds = folder.join("gds");
    std::fs::create_dir_all(&gds).unwrap();

    // An empty folder and one cell short both fail
    let run = icsieve(&["grid", text(&gds), "--cells", text(&list)]);
    assert_eq!(run.status, 2);
    write_cells(
        &gds.join("inv.gds"),
        &[cell("inv", Rect::new(0, 0, 170, 170))],
    );
    let run = icsieve(&["grid", text(&gds), "--cells", text(&list)]);
    assert_eq!(run.status, 2);
    assert!(
        run.stderr.contains("tap.gds does not exist"),
        "{}",
        run.stderr
    );

    write_cells(
        &gds.join("tap.gds"),
        &[cell("tap", Rect::new(0, 0, 170, 170))],
    );
    let run = icsieve(&["grid", text(&gds), "--cells", text(&list)]);
    assert_eq!(run.status, 0);
    assert!(
        run.stderr.contains("checked 2 structures in 2 files"),
        "{}",
        run.stderr
    );
}

#[test]
fn empty_missing_and_cut_inputs_fail() {
    common::unreadable_inputs_fail("grid");
}

#[test]
fn a_missing_tech_file_fails() {
    let folder = scratch("grid-tech");
    let path = folder.join("one.gds");
    write_cells(&path, &[cell("one", Rect::new(0, 0, 170, 170))]);
    let run = icsieve(&["grid", text(&path), "--tech", "nokit.tech"]);
    assert_eq!(run.status, 2);
    assert!(run.stderr.contains("nokit.tech"), "{}", run.stderr);
}
