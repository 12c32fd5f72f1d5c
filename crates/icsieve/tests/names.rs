// icsieve names on repeated structures

mod common;

use common::{cell, icsieve, scratch, text, write_cells};
use geometry::Rect;

#[test]
fn equal_copies_are_no_finding() {
    let folder = scratch("names-equal");
    let path = folder.join("merged.gds");
    let inverter = cell("inv", Rect::new(0, 0, 170, 170));
    write_cells(&path, &[inverter.clone(), inverter]);
    let run = icsieve(&["names", text(&path)]);
    assert_eq!(run.status, 0);
    assert!(run.stdout.is_empty());
    assert!(run.stderr.contains("checked 1 structure name;"));
}

#[test]
fn copies_one_vertex_apart_are_reported_with_the_vertex() {
    let folder = scratch("names-vertex");
    let path = folder.join("merged.gds");
    let first = cell("inv", Rect::new(0, 0, 170, 170));
    let second = cell("inv", Rect::new(0, 0, 170, 175));
    write_cells(
        &path,
        &[first, second, cell("other", Rect::new(0, 0, 5, 5))],
    );
    let run = icsieve(&["names", text(&path)]);
    assert_eq!(run.status, 1);
    let lines = run.lines();
    assert_eq!(lines.len(), 1, "{lines:?}");
    assert!(lines[0].starts_with("inv (0.000, 0.000): unique structure name: 2 structures named inv, copy 2 unlike copy 1"), "{}", lines[0]);
    assert!(
        lines[0].contains("to (0.170, 0.170) in copy 1"),
        "{}",
        lines[0]
    );
}

#[test]
fn the_differing_copy_is_named_in_either_order() {
    let folder = scratch("names-order");
    let same = cell("inv", Rect::new(0, 0, 170, 170));
    let other = cell("inv", Rect::new(0, 0, 170, 180));
    for (order, expected) in [
        (
            vec![same.clone(), same.clone(), other.clone()],
            "copy 3 unlike copy 1",
        ),
        (
            vec![same.clone(), other.clone(), same.clone()],
            "copy 2 unlike copy 1",
        ),
    ] {
        let path = folder.join("merged.gds");
        write_cells(&path, &order);
        let run = icsieve(&["names", text(&path)]);
        assert_eq!(run.status, 1);
        assert_eq!(run.lines().len(), 1);
        assert!(run.stdout.contains(expected), "{}", run.stdout);
    }
}

#[test]
fn an_extra_shape_is_counted_by_layer() {
    let folder = scratch("names-count");
    let path = folder.join("merged.gds");
    let first = cell("inv", Rect::new(0, 0, 170, 170));
    let mut second = first.clone();
    second.add_rect(common::LI1, Rect::new(400, 0, 570, 170));
    write_cells(&path, &[first, second]);
    let run = icsieve(&["names", text(&path)]);
    assert_eq!(run.status, 1);
    assert!(
        run.stdout
            .contains("copy 1 holds 1 shapes on 67/20 and copy 2 holds 2"),
        "{}",
        run.stdout
    );
    assert!(
        run.stdout.starts_with("inv (0.400, 0.000)"),
        "{}",
        run.stdout
    );
}

#[test]
fn a_listed_cell_missing_from_the_file_fails() {
    let folder = scratch("names-listed");
    let path = folder.join("merged.gds");
    write_cells(&path, &[cell("inv", Rect::new(0, 0, 170, 170))]);
    let list = folder.join("library.toml");
    std::fs::write(
        &list,
        "[[cell]]\nname = \"inv\"\n\n[[cell]]\nname = \"tap\"\n",
    )
    .unwrap();
    let run = icsieve(&["names", text(&path), "--cells", text(&list)]);
    assert_eq!(run.status, 2);
    assert!(
        run.stderr.contains("no structure named tap"),
        "{}",
        run.stderr
    );
}

#[test]
fn empty_missing_and_cut_inputs_fail() {
    common::unreadable_inputs_fail("names");
}
