// Farthest distance from one region to another

use geometry::{Rect, Region, DISTANCE_TOLERANCE};

fn region(rects: &[Rect]) -> Region {
    Region::from_rects(rects.iter().copied())
}

/// Checks a figure against a true distance worked by hand, allowing the documented shortfall.
fn assert_distance(name: &str, from: &Region, to: &Region, expected: f64) {
    let found = from.farthest_distance(to);
    eprintln!("{name}: {found:?}, true {expected}");
    let found = found.unwrap_or_else(|| panic!("{name}: no distance"));
    assert!(
        expected - DISTANCE_TOLERANCE <= found && found <= expected,
        "{name}: {found}, true {expected}"
    );
}

fn pad() -> Region {
    region(&[Rect::new(0, 0, 100, 100)])
}

#[test]
fn a_piece_beyond_one_edge_is_as_far_as_it_reaches() {
    // The strip x 100 to 105 lies 5 nm right of the pad at most
    let wider = region(&[Rect::new(0, 0, 105, 100)]);
    assert_distance("beyond an edge", &wider, &pad(), 5.0);

    // One nanometre past, and the pad itself
    let step = region(&[Rect::new(0, 0, 101, 100)]);
    assert_distance("a nanometre past", &step, &pad(), 1.0);
    assert_distance("inside", &pad(), &pad(), 0.0);
}

#[test]
fn a_piece_past_a_corner_is_measured_on_the_diagonal() {
    // Corner (130, 140) lies 30 nm right and 40 nm above the pad's corner (100, 100)
    let diagonal = region(&[Rect::new(100, 100, 130, 140)]);
    assert_distance("past a corner", &diagonal, &pad(), 50.0);
}

#[test]
fn the_gap_between_two_rectangles_is_farthest_at_its_middle() {
    // An inverter input of two li1 pieces with a 125 nm gap, y 250 to 375, and a 170 nm
    // square across it. Every corner of the gap strip touches a piece, and its middle line
    // at y = 312.5 lies 62.5 nm from both.
    let pieces = region(&[Rect::new(0, 0, 500, 250), Rect::new(0, 375, 500, 415)]);
    let square = region(&[Rect::new(115, 215, 285, 385)]);
    assert_distance("125 nm gap", &square, &pieces, 62.5);

    // A gap of one grid step, y 250 to 255
    let pieces = region(&[Rect::new(0, 0, 500, 250), Rect::new(0, 255, 500, 415)]);
    assert_distance("5 nm gap", &square, &pieces, 2.5);

    // The same pieces meeting at y = 250
    let pieces = region(&[Rect::new(0, 0, 500, 250), Rect::new(0, 250, 500, 415)]);
    assert_distance("no gap", &square, &pieces, 0.0);
}

#[test]
fn a_ridge_off_the_halving_points_is_found() {
    // The square covers y 470 to 640 of a gap from 505 to 650, so the farthest line,
    // y = 577.5, lies 72.5 nm from both pieces and is no corner or centre of the strip
    let pieces = region(&[Rect::new(0, 0, 500, 505), Rect::new(0, 650, 500, 900)]);
    let square = region(&[Rect::new(100, 470, 300, 640)]);
    assert_distance("uneven gap", &square, &pieces, 72.5);

    // The same across x
    let pieces = region(&[Rect::new(0, 0, 505, 500), Rect::new(650, 0, 900, 500)]);
    let square = region(&[Rect::new(470, 100, 640, 300)]);
    assert_distance("uneven gap across x", &square, &pieces, 72.5);
}

#[test]
fn a_point_equidistant_from_three_pieces_is_found() {
    // Pads left and right of a 100 nm notch, x 100 to 200, and a bar above it at y = 300.
    // On x = 150 the pads' corners lie sqrt(50^2 + (y - 100)^2) away and the bar 300 - y,
    // which meet at y = 193.75 at 106.25 nm.
    let pieces = region(&[
        Rect::new(0, 0, 100, 100),
        Rect::new(200, 0, 300, 100),
        Rect::new(0, 300, 300, 400),
    ]);
    let notch = region(&[Rect::new(100, 0, 200, 300)]);
    assert_distance("three pieces", &notch, &pieces, 106.25);
}

#[test]
fn the_farther_of_two_pieces_is_taken_in_either_order() {
    // One piece reaches 7 nm past the pad and the other 4 nm, on either side
    let left_farther = [Rect::new(-7, 0, 0, 100), Rect::new(100, 0, 104, 100)];
    let right_farther = [Rect::new(-4, 0, 0, 100), Rect::new(100, 0, 107, 100)];
    for (name, rects) in [("left", left_farther), ("right", right_farther)] {
        let mut reversed = rects;
        reversed.reverse();
        assert_distance(name, &region(&rects), &pad(), 7.0);
        assert_distance(name, &region(&reversed), &pad(), 7.0);
    }
}

#[test]
fn an_empty_region_is_at_no_distance_and_nothing_is_measured_to_an_empty_one() {
    assert_distance("empty", &Region::new(), &pad(), 0.0);
    assert_eq!(pad().farthest_distance(&Region::new()), None);
    assert_eq!(Region::new().farthest_distance(&Region::new()), None);
}
