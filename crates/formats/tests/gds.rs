// GDS round trips and failures

use std::path::PathBuf;

use formats::{
    read_gds, write_gds, write_gds_with_references, Cell, FormatError, GdsLayer, GdsStreamWriter,
    Reference, Shape,
};
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans,
    GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use geometry::{Point, Rect};

const LI1: GdsLayer = GdsLayer::new(67, 20);
const LI1_LABEL: GdsLayer = GdsLayer::new(67, 5);

fn scratch(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("formats-{name}"))
}

fn sample_cell() -> Cell {
    let mut cell = Cell::new("sample");
    cell.add_rect(LI1, Rect::new(-120, 0, 481, 330));
    let outline = [
        (0, 0),
        (200, 0),
        (200, 100),
        (100, 100),
        (100, 300),
        (0, 300),
    ];
    cell.shapes.push((
        GdsLayer::new(68, 20),
        Shape::Polygon(outline.iter().map(|&(x, y)| Point::new(x, y)).collect()),
    ));
    cell.add_label(LI1_LABEL, "A", Point::new(-35, 151));
    cell
}

fn save_library(name: &str, units: GdsUnits, elements: Vec<GdsElement>) -> PathBuf {
    let mut library = GdsLibrary::new("direct");
    library.units = units;
    let mut structure = GdsStruct::new("top");
    structure.elems = elements;
    library.structs.push(structure);
    let path = scratch(name);
    library.save(&path).unwrap();
    path
}

fn boundary(points: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: 67,
        datatype: 20,
        xy: GdsPoint::vec(points),
        ..GdsBoundary::default()
    })
}

#[test]
fn round_trip_keeps_shapes_labels_and_off_grid_coordinates() {
    let path = scratch("round-trip.gds");
    write_gds(&path, "lib", &[sample_cell()]).unwrap();
    let file = read_gds(&path).unwrap();
    assert_eq!(file.library, "lib");
    assert_eq!(file.cells, vec![sample_cell()]);
    assert!(file.references.is_empty());
    assert!((file.db_unit_nm - 1.0).abs() < 1e-9);

    // Compare bytes of two writes
    let again = scratch("round-trip-again.gds");
    write_gds(&again, "lib", &[sample_cell()]).unwrap();
    assert_eq!(
        std::fs::read(&path).unwrap(),
        std::fs::read(&again).unwrap()
    );
}

#[test]
fn two_structures_with_one_name_both_survive() {
    let mut first = Cell::new("twin");
    first.add_rect(LI1, Rect::new(0, 0, 10, 10));
    let mut second = Cell::new("twin");
    second.add_rect(LI1, Rect::new(0, 0, 20, 10));
    let path = scratch("twins.gds");
    write_gds(&path, "lib", &[first.clone(), second.clone()]).unwrap();
    let file = read_gds(&path).unwrap();
    assert_eq!(file.cells, vec![first, second]);
    assert_eq!(
        file.cells_named("twin")
            .map(|(index, _)| index)
            .collect::<Vec<_>>(),
        vec![0, 1]
    );
}

#[test]
fn truncated_file_fails() {
    let path = scratch("truncated.gds");
    write_gds(&path, "lib", &[sample_cell()]).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2 + 1]).unwrap();
    let error = read_gds(&path).unwrap_err();
    assert!(matches!(error, FormatError::Gds { .. }), "{error}");
    assert!(
        error.to_string().contains("formats-truncated.gds"),
        "{error}"
    );
}

#[test]
fn missing_file_fails() {
    let error = read_gds(&scratch("absent.gds")).unwrap_err();
    assert!(matches!(error, FormatError::Io { .. }), "{error}");
}

#[test]
fn coordinate_beyond_32_bits_is_refused() {
    let mut cell = Cell::new("huge");
    cell.add_rect(LI1, Rect::new(0, 0, i32::MAX as i64 + 1, 10));
    let error = write_gds(&scratch("huge.gds"), "lib", &[cell]).unwrap_err();
    assert!(matches!(error, FormatError::Value { .. }), "{error}");
}

#[test]
fn zeroed_dates_are_read() {
    let path = scratch("zero-dates.gds");
    write_gds(&path, "lib", &[sample_cell()]).unwrap();
    let mut bytes = std::fs::read(&path).unwrap();
    // HEADER takes 6 bytes, then BGNLIB has a 4-byte header and 24 bytes of dates
    bytes[10..34].fill(0);
    std::fs::write(&path, &bytes).unwrap();
    assert_eq!(read_gds(&path).unwrap().cells, vec![sample_cell()]);
}

#[test]
fn ten_nanometre_units_scale() {
    let text = GdsElement::GdsTextElem(GdsTextElem {
        string: "Y".into(),
        layer: 67,
        texttype: 5,
        xy: GdsPoint::new(1, -1),
        ..GdsTextElem::default()
    });
    let elements = vec![boundary(&[(0, 0), (3, 0), (3, 2), (0, 2), (0, 0)]), text];
    let path = save_library("ten-nm.gds", GdsUnits::new(1e-2, 1e-8), elements);
    let file = read_gds(&path).unwrap();
    assert!((file.db_unit_nm - 10.0).abs() < 1e-9);
    let mut expected = Cell::new("top");
    expected.add_rect(LI1, Rect::new(0, 0, 30, 20));
    expected.add_label(LI1_LABEL, "Y", Point::new(10, -10));
    assert_eq!(file.cells, vec![expected]);
}

#[test]
fn half_nanometre_units_need_even_coordinates() {
    let units = || GdsUnits::new(5e-4, 5e-10);
    let even = save_library(
        "half-nm-even.gds",
        units(),
        vec![boundary(&[(0, 0), (4, 0), (4, 2), (0, 2)])],
    );
    assert_eq!(
        read_gds(&even).unwrap().cells[0].shapes[0].1,
        Shape::Rect(Rect::new(0, 0, 2, 1))
    );

    let odd = save_library(
        "half-nm-odd.gds",
        units(),
        vec![boundary(&[(0, 0), (3, 0), (3, 2), (0, 2)])],
    );
    let error = read_gds(&odd).unwrap_err().to_string();
    assert!(error.contains("structure top, element 1"), "{error}");

    let inexact = save_library("pi-nm.gds", GdsUnits::new(1e-3, 3.14159e-9), vec![]);
    assert!(read_gds(&inexact).is_err());
}

#[test]
fn paths_become_segment_rectangles() {
    let path = |path_type| {
        GdsElement::GdsPath(GdsPath {
            layer: 67,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 50)]),
            width: Some(20),
            path_type: Some(path_type),
            ..GdsPath::default()
        })
    };
    let flush = read_gds(&save_library(
        "path-flush.gds",
        GdsUnits::default(),
        vec![path(0)],
    ))
    .unwrap();
    let rects: Vec<Shape> = flush.cells[0]
        .shapes
        .iter()
        .map(|(_, shape)| shape.clone())
        .collect();
    assert_eq!(
        rects,
        vec![
            Shape::Rect(Rect::new(0, -10, 110, 10)),
            Shape::Rect(Rect::new(90, -10, 110, 50))
        ]
    );

    let extended = read_gds(&save_library(
        "path-extended.gds",
        GdsUnits::default(),
        vec![path(2)],
    ))
    .unwrap();
    assert_eq!(
        extended.cells[0].shapes[0].1,
        Shape::Rect(Rect::new(-10, -10, 110, 10))
    );
    assert_eq!(
        extended.cells[0].shapes[1].1,
        Shape::Rect(Rect::new(90, -10, 110, 60))
    );

    let round = read_gds(&save_library(
        "path-round.gds",
        GdsUnits::default(),
        vec![path(1)],
    ));
    assert!(round.unwrap_err().to_string().contains("PATH on 67/20"));
}

#[test]
fn references_keep_their_transforms() {
    let single = GdsElement::GdsStructRef(GdsStructRef {
        name: "leaf".into(),
        xy: GdsPoint::new(100, 200),
        strans: Some(GdsStrans {
            reflected: true,
            angle: Some(270.0),
            ..GdsStrans::default()
        }),
        ..GdsStructRef::default()
    });
    let array = GdsElement::GdsArrayRef(GdsArrayRef {
        name: "leaf".into(),
        xy: [
            GdsPoint::new(0, 0),
            GdsPoint::new(30, 0),
            GdsPoint::new(0, 40),
        ],
        cols: 3,
        rows: 2,
        ..GdsArrayRef::default()
    });
    let file = read_gds(&save_library(
        "references.gds",
        GdsUnits::default(),
        vec![single, array],
    ))
    .unwrap();
    assert_eq!(file.references.len(), 2);

    let first = &file.references[0];
    assert_eq!((first.parent, first.child.as_str()), (0, "leaf"));
    assert_eq!(
        (first.origin, first.mirror_x, first.rotation),
        (Point::new(100, 200), true, 270)
    );
    assert_eq!(first.array, None);

    let second = &file.references[1];
    let lattice = second.array.unwrap();
    assert_eq!((lattice.columns, lattice.rows), (3, 2));
    assert_eq!(
        (lattice.column_step, lattice.row_step),
        (Point::new(10, 0), Point::new(0, 20))
    );
    assert_eq!(second.origins()[5], Point::new(20, 20));
    assert_eq!(file.references_in(0).count(), 2);
}

#[test]
fn empty_text_fails_without_panic() {
    let text = GdsElement::GdsTextElem(GdsTextElem {
        layer: 67,
        texttype: 5,
        ..GdsTextElem::default()
    });
    let path = save_library("empty-text.gds", GdsUnits::default(), vec![text]);
    let error = read_gds(&path).unwrap_err();
    assert!(matches!(error, FormatError::Gds { .. }), "{error}");

    let mut cell = Cell::new("blank");
    cell.add_label(LI1_LABEL, "", Point::new(0, 0));
    assert!(write_gds(&scratch("blank.gds"), "lib", &[cell]).is_err());
}

#[test]
fn coordinates_are_kept_in_database_units() {
    let path = save_library(
        "coordinates-half-nm.gds",
        GdsUnits::new(5e-4, 5e-10),
        vec![
            boundary(&[(0, 0), (3, 0), (3, 2), (0, 2), (0, 0)]),
            GdsElement::GdsArrayRef(GdsArrayRef {
                name: "child".to_string(),
                xy: [
                    GdsPoint::new(1, 0),
                    GdsPoint::new(7, 0),
                    GdsPoint::new(1, 4),
                ],
                cols: 3,
                rows: 2,
                ..GdsArrayRef::default()
            }),
        ],
    );
    let file = formats::read_gds_coordinates(&path).unwrap();
    assert_eq!(file.nm_per_unit, (1, 2));
    let elements = &file.structures[0].elements;
    assert_eq!(elements[0].points, [(0, 0), (3, 0), (3, 2), (0, 2)]);
    assert_eq!(elements[0].kind, "BOUNDARY on 67/20");
    assert_eq!(elements[1].points, [(1, 0), (7, 0), (1, 4)]);
    assert_eq!(elements[1].array, Some((3, 2)));
    assert_eq!(elements[1].number, 2);
}

#[test]
fn coordinates_of_a_truncated_file_fail() {
    let path = scratch("coordinates-truncated.gds");
    write_gds(&path, "lib", &[sample_cell()]).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2 + 1]).unwrap();
    assert!(formats::read_gds_coordinates(&path).is_err());
    assert!(formats::read_gds_coordinates(&scratch("coordinates-absent.gds")).is_err());
}

fn place(parent: usize, child: &str, origin: Point, mirror_x: bool, rotation: u16) -> Reference {
    Reference {
        parent,
        child: child.to_string(),
        origin,
        mirror_x,
        rotation,
        array: None,
    }
}

fn single_rect(shapes: &[(GdsLayer, Shape)]) -> Rect {
    assert_eq!(shapes.len(), 1, "{shapes:?}");
    match &shapes[0].1 {
        Shape::Rect(rect) => *rect,
        other => panic!("expected a rectangle, got {other:?}"),
    }
}

#[test]
fn written_references_flatten_through_mirror_and_rotation() {
    let mut leaf = Cell::new("leaf");
    leaf.add_rect(LI1, Rect::new(0, 0, 10, 20));
    let cells = [
        leaf,
        Cell::new("middle"),
        Cell::new("top"),
        Cell::new("turned"),
    ];

    // Mirrored middle under a quarter turn, worked by hand
    let references = [
        place(1, "leaf", Point::new(0, 0), false, 90),
        place(2, "middle", Point::new(0, 0), true, 90),
        place(3, "leaf", Point::new(100, 0), true, 0),
    ];
    let path = scratch("flatten.gds");
    write_gds_with_references(&path, "flatten", &cells, &references).unwrap();
    let file = read_gds(&path).unwrap();
    assert_eq!(file.references.len(), 3);
    assert_eq!(file.top_structures(), vec![2, 3]);
    assert_eq!(
        single_rect(&file.flattened(1).unwrap()),
        Rect::new(-20, 0, 0, 10)
    );
    assert_eq!(
        single_rect(&file.flattened(2).unwrap()),
        Rect::new(0, -20, 10, 0)
    );
    assert_eq!(
        single_rect(&file.flattened(3).unwrap()),
        Rect::new(100, -20, 110, 0)
    );
}

#[test]
fn the_index_gives_the_file_order_of_references_and_the_first_of_two_names() {
    let mut first = Cell::new("leaf");
    first.add_rect(LI1, Rect::new(0, 0, 10, 20));
    let mut second = Cell::new("leaf");
    second.add_rect(LI1, Rect::new(0, 0, 30, 30));
    let cells = [first, Cell::new("top"), second];

    // Two placements in top, the later one first in x
    let references = [
        place(1, "leaf", Point::new(100, 0), false, 0),
        place(1, "leaf", Point::new(0, 0), false, 0),
    ];
    let path = scratch("index.gds");
    write_gds_with_references(&path, "index", &cells, &references).unwrap();
    let file = read_gds(&path).unwrap();
    let lookup = file.index();
    let origins: Vec<i64> = lookup
        .references_in(1)
        .map(|reference| reference.origin.x)
        .collect();
    assert_eq!(origins, [100, 0]);
    assert_eq!(lookup.references_in(0).count(), 0);
    assert_eq!(lookup.references_in(7).count(), 0);
    assert_eq!(lookup.first_named("leaf"), Some(0));
    assert_eq!(lookup.first_named("nowhere"), None);
    assert_eq!(lookup.flattened(1).unwrap(), file.flattened(1).unwrap());
    assert_eq!(lookup.flattened(1).unwrap().len(), 2);
}

#[test]
fn flattening_a_missing_or_cyclic_structure_fails() {
    let cells = [Cell::new("loop"), Cell::new("orphan")];
    let references = [place(0, "loop", Point::new(0, 0), false, 0)];
    let path = scratch("cycle.gds");
    write_gds_with_references(&path, "cycle", &cells, &references).unwrap();
    let file = read_gds(&path).unwrap();
    let error = file.flattened(0).unwrap_err();
    assert!(error.contains("places itself"), "{error}");

    let unknown = [place(1, "nowhere", Point::new(0, 0), false, 0)];
    let error = write_gds_with_references(&scratch("unknown.gds"), "unknown", &cells, &unknown)
        .unwrap_err()
        .to_string();
    assert!(error.contains("nowhere"), "{error}");
}

// The bytes of gds21's write of one library of all the structures, each cell with its references
fn one_library(cells: &[Cell], references: &[Reference]) -> Vec<u8> {
    let epoch = || GdsDateTimes {
        modified: Default::default(),
        accessed: Default::default(),
    };
    let mut library = GdsLibrary::new("streamed");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = epoch();
    for (index, cell) in cells.iter().enumerate() {
        let mut structure = GdsStruct::new(cell.name.as_str());
        structure.dates = epoch();
        for (layer, shape) in &cell.shapes {
            let mut corners: Vec<(i64, i64)> = shape
                .outline()
                .iter()
                .map(|point| (point.x, point.y))
                .collect();
            corners.push(corners[0]);
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.layer,
                datatype: layer.datatype,
                xy: corners
                    .iter()
                    .map(|&(x, y)| GdsPoint::new(x as i32, y as i32))
                    .collect(),
                ..GdsBoundary::default()
            }));
        }
        for label in &cell.labels {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.layer,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
                ..GdsTextElem::default()
            }));
        }
        for reference in references
            .iter()
            .filter(|reference| reference.parent == index)
        {
            let turned = reference.mirror_x || reference.rotation != 0;
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: reference.child.clone(),
                xy: GdsPoint::new(reference.origin.x as i32, reference.origin.y as i32),
                strans: turned.then(|| GdsStrans {
                    reflected: reference.mirror_x,
                    angle: (reference.rotation != 0).then_some(reference.rotation as f64),
                    ..GdsStrans::default()
                }),
                ..GdsStructRef::default()
            }));
        }
        library.structs.push(structure);
    }
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    bytes
}

#[test]
fn structures_written_one_at_a_time_equal_one_library_of_them() {
    let mut leaf = Cell::new("leaf");
    leaf.add_rect(LI1, Rect::new(0, 0, 10, 20));
    let cells = [
        sample_cell(),
        Cell::new("early"),
        leaf,
        Cell::new("top"),
        Cell::new("late"),
    ];

    // References of two parents interleaved, and one placed before it is written
    let references = [
        place(3, "sample", Point::new(0, 0), false, 0),
        place(1, "late", Point::new(5, 5), false, 270),
        place(3, "leaf", Point::new(700, 0), true, 180),
        place(3, "late", Point::new(-40, 30), true, 0),
        place(1, "leaf", Point::new(0, -5), false, 90),
    ];
    let path = scratch("streamed.gds");
    write_gds_with_references(&path, "streamed", &cells, &references).unwrap();
    let written = std::fs::read(&path).unwrap();
    assert!(
        written == one_library(&cells, &references),
        "the bytes differ"
    );

    let file = read_gds(&path).unwrap();
    let names: Vec<&str> = file.cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["sample", "early", "leaf", "top", "late"]);
    let placed: Vec<(usize, &str)> = file
        .references
        .iter()
        .map(|reference| (reference.parent, reference.child.as_str()))
        .collect();
    assert_eq!(
        placed,
        [
            (1, "late"),
            (1, "leaf"),
            (3, "sample"),
            (3, "leaf"),
            (3, "late")
        ]
    );
}

#[test]
fn a_reference_to_no_cell_or_from_no_parent_fails_and_keeps_the_earlier_file() {
    let path = scratch("kept.gds");
    let cells = [sample_cell(), Cell::new("top")];
    write_gds(&path, "kept", &cells).unwrap();
    let earlier = std::fs::read(&path).unwrap();
    let partial = scratch("kept.gds.partial");

    let nowhere = [place(1, "nowhere", Point::new(0, 0), false, 0)];
    let error = write_gds_with_references(&path, "kept", &cells, &nowhere)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("cell top places nowhere, which is not written"),
        "{error}"
    );
    assert_eq!(std::fs::read(&path).unwrap(), earlier);
    assert!(!partial.exists());

    let orphan = [place(2, "sample", Point::new(0, 0), false, 0)];
    let error = write_gds_with_references(&path, "kept", &cells, &orphan)
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("names structure 2 as its parent, but 2 are written"),
        "{error}"
    );
    assert_eq!(std::fs::read(&path).unwrap(), earlier);

    // A reference handed to the wrong structure of a stream
    let mut writer = GdsStreamWriter::create(&path, "kept").unwrap();
    writer.write(&cells[0], &[]).unwrap();
    let error = writer
        .write(&cells[1], &[place(0, "sample", Point::new(0, 0), false, 0)])
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("names structure 0 as its parent, but this is structure 1"),
        "{error}"
    );
    drop(writer);
    assert_eq!(std::fs::read(&path).unwrap(), earlier);
    assert!(!partial.exists());
}
