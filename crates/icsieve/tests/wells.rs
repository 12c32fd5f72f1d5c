// icsieve wells at the limits of tap reach

mod common;

use std::path::Path;
use std::sync::OnceLock;

use common::{icsieve, scratch, text, unreadable_inputs_fail, write_cells, Run};
use formats::{Cell, GdsLayer, Reference};
use geometry::{Point, Rect};
use technology::MagicTech;

/// The kit's reach, 14.915 um from the licon edge, which the tech file's grow steps add up to.
const REACH: i64 = 14915;
const GRID: i64 = 5;
const LICON: i64 = 170;

struct Layers {
    diff: GdsLayer,
    tap: GdsLayer,
    contact: GdsLayer,
    li: GdsLayer,
    nsdm: GdsLayer,
    psdm: GdsLayer,
    nwell: GdsLayer,
    deep_nwell: GdsLayer,
}

fn layers() -> &'static Layers {
    static LAYERS: OnceLock<Layers> = OnceLock::new();
    LAYERS.get_or_init(|| {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        let layer = |name: &str| tech.gds_layer(name).unwrap();
        Layers {
            diff: layer("DIFF"),
            tap: layer("TAP"),
            contact: layer("CONT"),
            li: layer("LI"),
            nsdm: layer("NSDM"),
            psdm: layer("PSDM"),
            nwell: layer("NWELL"),
            deep_nwell: layer("DNWELL"),
        }
    })
}

fn licon_at(x: i64, y: i64) -> Rect {
    Rect::new(x, y, x + LICON, y + LICON)
}

/// A tap licon at (x, y) on tap, under li1 unless told, with the implant of its kind.
fn add_tap(cell: &mut Cell, x: i64, y: i64, implant: GdsLayer, with_li: bool) {
    let layers = layers();
    let licon = licon_at(x, y);
    cell.add_rect(layers.tap, licon.grown(120, 120));
    cell.add_rect(implant, licon.grown(245, 245));
    cell.add_rect(layers.contact, licon);
    if with_li {
        cell.add_rect(layers.li, licon.grown(0, 80));
    }
}

fn p_tap(name: &str, x: i64, y: i64) -> Cell {
    let mut cell = Cell::new(name);
    add_tap(&mut cell, x, y, layers().psdm, true);
    cell
}

/// Diffusion under an implant, drawn at the origin of its own cell.
fn diffusion(name: &str, rect: Rect, implant: GdsLayer) -> Cell {
    let mut cell = Cell::new(name);
    cell.add_rect(layers().diff, rect);
    cell.add_rect(implant, rect.grown(125, 125));
    cell
}

fn ndiff(name: &str) -> Cell {
    diffusion(name, Rect::new(0, 0, 420, 420), layers().nsdm)
}

fn pdiff(name: &str) -> Cell {
    diffusion(name, Rect::new(0, 0, 420, 420), layers().psdm)
}

/// Writes the cells and a top structure `row` that places each at its point.
fn write_row(path: &Path, placed: &[(Cell, Point)]) {
    let mut cells: Vec<Cell> = placed.iter().map(|(cell, _)| cell.clone()).collect();
    cells.push(Cell::new("row"));
    let references: Vec<Reference> = placed
        .iter()
        .map(|(cell, origin)| Reference {
            parent: placed.len(),
            child: cell.name.clone(),
            origin: *origin,
            mirror_x: false,
            rotation: 0,
            array: None,
        })
        .collect();
    formats::write_gds_with_references(path, "cases", &cells, &references).unwrap();
}

fn wells(path: &Path) -> Run {
    icsieve(&["wells", text(path)])
}

/// An ndiff of 0.42 um whose far edge lies `distance` from the licon's right edge.
fn ndiff_beside_p_tap(folder: &Path, distance: i64) -> Run {
    let path = folder.join(format!("ndiff-{distance}.gds"));
    write_row(
        &path,
        &[
            (p_tap("tap", 0, 0), Point::new(0, 0)),
            (ndiff("device"), Point::new(LICON + distance - 420, 0)),
        ],
    );
    wells(&path)
}

#[test]
fn ndiff_at_the_reach_passes_and_one_step_past_fails() {
    let folder = scratch("wells-ndiff-limit");
    let inside = ndiff_beside_p_tap(&folder, REACH);
    assert_eq!(inside.status, 0, "{}", inside.stderr);
    assert!(inside.stdout.is_empty());
    assert!(inside.stderr.contains("checked 1 arrangement;"));

    let past = ndiff_beside_p_tap(&folder, REACH + GRID);
    assert_eq!(past.status, 1);
    assert_eq!(
        past.lines(),
        ["row (15.085, 0.000): LU.2: ndiff 14.920 um from the nearest p-tap licon, needs within 14.915 um; 0.005 by 0.420 um of ndiff has no p-tap licon under li1 within reach outside nwell"]
    );
}

fn pdiff_beside_n_tap(folder: &Path, distance: i64, gap: bool) -> Run {
    let layers = layers();
    let path = folder.join(format!("pdiff-{distance}-{gap}.gds"));
    let mut tap = Cell::new("tap");
    add_tap(&mut tap, 0, 0, layers.nsdm, true);

    // One nwell, or a U whose arms meet 40 um below the tap
    let right_arm = LICON + distance - 420 - 1000;
    let mut well = Cell::new("well");
    if gap {
        well.add_rect(layers.nwell, Rect::new(-2000, -40000, 2000, 2000));
        well.add_rect(
            layers.nwell,
            Rect::new(right_arm, -40000, right_arm + 4000, 2000),
        );
        well.add_rect(
            layers.nwell,
            Rect::new(-2000, -40000, right_arm + 4000, -36000),
        );
    } else {
        well.add_rect(
            layers.nwell,
            Rect::new(-2000, -2000, right_arm + 4000, 2000),
        );
    }
    write_row(
        &path,
        &[
            (tap, Point::new(0, 0)),
            (well, Point::new(0, 0)),
            (pdiff("device"), Point::new(LICON + distance - 420, 0)),
        ],
    );
    wells(&path)
}

#[test]
fn pdiff_at_the_reach_passes_and_one_step_past_fails() {
    let folder = scratch("wells-pdiff-limit");
    let inside = pdiff_beside_n_tap(&folder, REACH, false);
    assert_eq!(inside.status, 0, "{}", inside.stderr);
    assert!(inside.stdout.is_empty());

    let past = pdiff_beside_n_tap(&folder, REACH + GRID, false);
    assert_eq!(past.status, 1);
    assert_eq!(
        past.lines(),
        ["row (15.085, 0.000): LU.3: pdiff 14.920 um from the nearest n-tap licon, needs within 14.915 um; 0.005 by 0.420 um of pdiff has no n-tap licon under li1 within reach inside nwell"]
    );
}

#[test]
fn a_gap_in_the_nwell_cuts_the_n_tap_reach() {
    let folder = scratch("wells-pdiff-gap");
    let distance = 6000;
    let joined = pdiff_beside_n_tap(&folder, distance, false);
    assert_eq!(joined.status, 0, "{}", joined.stderr);

    // The reach cannot jump the 2.75 um of p-substrate between the arms
    let cut = pdiff_beside_n_tap(&folder, distance, true);
    assert_eq!(cut.status, 1);
    let lines = cut.lines();
    assert_eq!(lines.len(), 1, "{lines:?}");
    assert!(
        lines[0].starts_with("row (5.750, 0.000): LU.3: pdiff "),
        "{}",
        lines[0]
    );
    let measured = measured_um(lines[0], "pdiff ");
    assert!(measured > 60.0, "measured around the U: {}", lines[0]);
}

// The distance a finding prints after `word`
fn measured_um(line: &str, word: &str) -> f64 {
    let (_, after) = line.split_once(&format!(": {word}")).unwrap();
    after.split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn a_diagonal_inside_the_square_passes_and_past_its_corner_fails() {
    let folder = scratch("wells-diagonal");
    for (distance, status) in [(REACH, 0), (REACH + GRID, 1)] {
        let path = folder.join(format!("diagonal-{distance}.gds"));
        let corner = LICON + distance - 420;
        write_row(
            &path,
            &[
                (p_tap("tap", 0, 0), Point::new(0, 0)),
                (ndiff("device"), Point::new(corner, corner)),
            ],
        );
        let run = wells(&path);
        assert_eq!(run.status, status, "{}", run.stderr);
        if status == 1 {
            assert_eq!(
                run.lines(),
                ["row (15.085, 14.670): LU.2: ndiff 14.920 um from the nearest p-tap licon, needs within 14.915 um; 0.420 by 0.420 um of ndiff has no p-tap licon under li1 within reach outside nwell"]
            );
        }
    }
}

#[test]
fn an_nwell_band_cuts_the_p_tap_reach() {
    let folder = scratch("wells-band");
    let layers = layers();
    let distance = 8000;
    for band in [false, true] {
        let path = folder.join(format!("band-{band}.gds"));
        let mut placed = vec![
            (p_tap("tap", 0, 0), Point::new(0, 0)),
            (ndiff("device"), Point::new(LICON + distance - 420, 0)),
        ];

        // A tapped nwell band of 1 um, 60 um long, between the tap and the ndiff
        if band {
            let mut well = Cell::new("band");
            well.add_rect(layers.nwell, Rect::new(2000, -30000, 3000, 30000));
            add_tap(&mut well, 2415, 0, layers.nsdm, true);
            placed.push((well, Point::new(0, 0)));
        }
        write_row(&path, &placed);
        let run = wells(&path);
        if !band {
            assert_eq!(run.status, 0, "{}", run.stderr);
            continue;
        }
        assert_eq!(run.status, 1);
        let lines = run.lines();
        assert_eq!(lines.len(), 1, "{lines:?}");
        assert!(
            lines[0].starts_with("row (7.750, 0.000): LU.2: ndiff "),
            "{}",
            lines[0]
        );
        assert!(measured_um(lines[0], "ndiff ") > 50.0, "{}", lines[0]);
    }
}

#[test]
fn an_nwell_without_an_n_tap_fails() {
    let folder = scratch("wells-untapped");
    let layers = layers();
    for tapped in [true, false] {
        let path = folder.join(format!("nwell-{tapped}.gds"));
        let mut well = Cell::new("well");
        well.add_rect(layers.nwell, Rect::new(0, 0, 2000, 3000));
        if tapped {
            add_tap(&mut well, 900, 1400, layers.nsdm, true);
        }
        write_row(
            &path,
            &[
                (p_tap("tap", 0, 0), Point::new(0, 0)),
                (well, Point::new(5000, 0)),
            ],
        );
        let run = wells(&path);
        if tapped {
            assert_eq!(run.status, 0, "{}", run.stderr);
            continue;
        }
        assert_eq!(run.status, 1);
        assert_eq!(
            run.lines(),
            ["row (5.000, 0.000): nwell.4: nwell with no n-tap, needs an n-tap licon under li1 in every nwell; this nwell of 2.000 by 3.000 um holds no n-tap licon under li1"]
        );
    }
}

#[test]
fn a_tap_without_li1_over_its_licon_does_not_count() {
    let folder = scratch("wells-no-li");
    for with_li in [true, false] {
        let path = folder.join(format!("li-{with_li}.gds"));
        let mut tap = Cell::new("tap");
        add_tap(&mut tap, 0, 0, layers().psdm, with_li);
        write_row(
            &path,
            &[
                (tap, Point::new(0, 0)),
                (ndiff("device"), Point::new(2000, 0)),
            ],
        );
        let run = wells(&path);
        if with_li {
            assert_eq!(run.status, 0, "{}", run.stderr);
            continue;
        }
        assert_eq!(run.status, 1);
        assert_eq!(
            run.lines(),
            ["row (2.000, 0.000): LU.2: no p-tap in reach, needs a p-tap licon within 14.915 um; 0.420 by 0.420 um of ndiff has no p-tap licon under li1 that can reach it outside nwell"]
        );
    }
}

#[test]
fn two_unequal_diffusions_past_the_reach_are_both_reported_in_either_order() {
    let folder = scratch("wells-two");
    let near = (ndiff("near"), Point::new(LICON + 20000 - 420, 0));
    let far = (ndiff("far"), Point::new(-30000, 0));
    for (order, pair) in [("near-far", [&near, &far]), ("far-near", [&far, &near])] {
        let path = folder.join(format!("{order}.gds"));
        write_row(
            &path,
            &[
                (p_tap("tap", 0, 0), Point::new(0, 0)),
                pair[0].clone(),
                pair[1].clone(),
            ],
        );
        let run = wells(&path);
        assert_eq!(run.status, 1);
        let lines = run.lines();
        assert_eq!(lines.len(), 2, "{lines:?}");
        assert!(
            lines[0].starts_with(
                "row (-30.000, 0.000): LU.2: ndiff 30.000 um from the nearest p-tap licon"
            ),
            "{order}: {}",
            lines[0]
        );
        assert!(
            lines[1].starts_with(
                "row (19.750, 0.000): LU.2: ndiff 20.000 um from the nearest p-tap licon"
            ),
            "{order}: {}",
            lines[1]
        );
    }
}

#[test]
fn unreadable_files_exit_2() {
    unreadable_inputs_fail("wells");
}

#[test]
fn progress_counts_the_arrangements_at_every_tenth() {
    let folder = scratch("wells-progress");
    let path = folder.join("rows.gds");
    let mut cells = vec![p_tap("tap", 0, 0), ndiff("device"), Cell::new("lone")];
    let mut references = Vec::new();
    for number in 0..12 {
        cells.push(Cell::new(&format!("row_{number}")));
        for (child, x) in [("tap", 0), ("device", 1000)] {
            references.push(Reference {
                parent: cells.len() - 1,
                child: child.to_string(),
                origin: Point::new(x, 0),
                mirror_x: false,
                rotation: 0,
                array: None,
            });
        }
    }
    formats::write_gds_with_references(&path, "cases", &cells, &references).unwrap();
    let run = wells(&path);
    assert_eq!(run.status, 0, "{}", run.stderr);
    let progress: Vec<&str> = run
        .stderr
        .lines()
        .filter(|line| line.contains(" of 12 "))
        .collect();
    let expected: Vec<String> = [2, 3, 4, 5, 6, 8, 9, 10, 11, 12]
        .iter()
        .map(|count| format!("icsieve wells: checked {count} of 12 arrangements"))
        .collect();
    assert_eq!(progress, expected);
    assert!(
        run.stderr.contains("checked 12 arrangements"),
        "{}",
        run.stderr
    );
}

#[test]
fn a_file_of_lone_cells_checks_nothing() {
    let folder = scratch("wells-lone");
    let path = folder.join("lone.gds");
    write_cells(&path, &[p_tap("tap", 0, 0), ndiff("device")]);
    let run = wells(&path);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());
    assert!(run.stderr.contains("nothing was checked"), "{}", run.stderr);
}

#[test]
fn deep_nwell_is_not_handled() {
    let folder = scratch("wells-deep");
    let path = folder.join("deep.gds");
    let mut deep = Cell::new("deep");
    deep.add_rect(layers().deep_nwell, Rect::new(-3000, -3000, 3000, 3000));
    write_row(
        &path,
        &[
            (p_tap("tap", 0, 0), Point::new(0, 0)),
            (deep, Point::new(0, 0)),
        ],
    );
    let run = wells(&path);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());
    assert!(run.stderr.contains("deep nwell"), "{}", run.stderr);
}

#[test]
fn a_wrong_tech_file_exits_2() {
    let folder = scratch("wells-tech");
    let path = folder.join("row.gds");
    write_row(&path, &[(p_tap("tap", 0, 0), Point::new(0, 0))]);
    let run = icsieve(&[
        "wells",
        text(&path),
        "--tech",
        text(&folder.join("nokit.tech")),
    ]);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());
}

#[test]
fn a_folder_or_a_row_that_places_a_missing_cell_exits_2() {
    let folder = scratch("wells-folder");
    let run = wells(&folder);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());

    // A row whose only cell is not in the file
    let path = folder.join("missing.gds");
    let mut row = gds21::GdsStruct::new("row");
    row.elems
        .push(gds21::GdsElement::GdsStructRef(gds21::GdsStructRef {
            name: "absent".into(),
            xy: gds21::GdsPoint::new(0, 0),
            ..Default::default()
        }));
    common::write_structures(&path, 1e-9, vec![row]);
    let run = wells(&path);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());
    assert!(run.stderr.contains("absent"), "{}", run.stderr);
}
