// Region sizing

use geometry::{Point, Rect, Region};

#[test]
fn grow_then_shrink_restores_a_rectangle() {
    let rect = Region::from_rect(Rect::new(0, 0, 300, 120));
    let grown = rect.sized(30, 20);
    assert_eq!(grown, Region::from_rect(Rect::new(-30, -20, 330, 140)));
    assert_eq!(grown.sized(-30, -20), rect);
    assert_eq!(rect.sized(0, 0), rect);
}

#[test]
fn shrinking_a_bar_past_half_its_width_leaves_nothing() {
    let bar = Region::from_rect(Rect::new(0, 0, 300, 1000));
    assert!(bar.sized(-150, -150).is_empty());
    assert!(bar.sized(-150, 0).is_empty());
    assert!(bar.sized(-151, -151).is_empty());
    assert_eq!(
        bar.sized(-149, -149),
        Region::from_rect(Rect::new(149, 149, 151, 851))
    );
    assert_eq!(
        bar.sized(-149, 0),
        Region::from_rect(Rect::new(149, 0, 151, 1000))
    );
}

/// A U with a 100 nm wide notch, 200 nm deep.
fn u_shape() -> Region {
    Region::from_rects([
        Rect::new(0, 0, 300, 100),
        Rect::new(0, 100, 100, 300),
        Rect::new(200, 100, 300, 300),
    ])
}

#[test]
fn notch_narrower_than_twice_the_growth_fills() {
    let shape = u_shape();
    assert_eq!(
        shape.sized(60, 60),
        Region::from_rect(Rect::new(-60, -60, 360, 360))
    );
    assert_eq!(
        shape.sized(50, 50),
        Region::from_rect(Rect::new(-50, -50, 350, 350))
    );

    // Keep a 2 nm notch when the growth is 1 nm short
    let short = shape.sized(49, 49);
    assert_eq!(short.area(), 398 * 398 - 2 * 200);
    assert!(!short.contains_point(Point::new(150, 250)));
    assert!(short.contains_point(Point::new(150, 149)));
}

#[test]
fn shrinking_the_complement_opens_a_notch_and_splits_a_neck() {
    let dumbbell = Region::from_rects([
        Rect::new(0, 0, 100, 100),
        Rect::new(100, 40, 200, 60),
        Rect::new(200, 0, 300, 100),
    ]);
    assert_eq!(
        dumbbell.sized(-10, -10),
        Region::from_rects([Rect::new(10, 10, 90, 90), Rect::new(210, 10, 290, 90)])
    );
    assert_eq!(
        dumbbell.sized(-9, -9),
        Region::from_rects([
            Rect::new(9, 9, 91, 91),
            Rect::new(91, 49, 209, 51),
            Rect::new(209, 9, 291, 91),
        ])
    );

    // Shrink into the inner corners of a U
    let shrunk = u_shape().sized(-20, -20);
    assert_eq!(
        shrunk,
        Region::from_rects([
            Rect::new(20, 20, 280, 80),
            Rect::new(20, 80, 80, 280),
            Rect::new(220, 80, 280, 280),
        ])
    );
}

#[test]
fn sizing_is_orthogonal_at_corners() {
    let grown = Region::from_rect(Rect::new(0, 0, 100, 100)).sized(10, 10);
    assert!(grown.contains_point(Point::new(-10, -10)));
    assert!(grown.contains_point(Point::new(110, 110)));

    let corners = Region::from_rects([Rect::new(0, 0, 100, 100), Rect::new(100, 100, 200, 200)]);
    assert_eq!(corners.sized(-5, -5).area(), 2 * 90 * 90);
    assert_eq!(corners.sized(5, 5).area(), 2 * 110 * 110 - 10 * 10);
}

#[test]
fn anisotropic_and_mixed_signs() {
    let bar = Region::from_rect(Rect::new(0, 0, 300, 100));
    assert_eq!(
        bar.sized(10, 0),
        Region::from_rect(Rect::new(-10, 0, 310, 100))
    );
    assert_eq!(
        bar.sized(0, -10),
        Region::from_rect(Rect::new(0, 10, 300, 90))
    );

    // Size x first, then y
    assert_eq!(
        bar.sized(10, -20),
        Region::from_rect(Rect::new(-10, 20, 310, 80))
    );
    let steps = Region::from_rects([Rect::new(0, 0, 100, 30), Rect::new(100, 0, 200, 60)]);
    assert_eq!(
        steps.sized(-10, 20),
        Region::from_rects([Rect::new(10, -20, 190, 50), Rect::new(110, 50, 190, 80)])
    );
}

#[test]
fn sizing_an_empty_region_stays_empty() {
    assert!(Region::new().sized(10, 10).is_empty());
    assert!(Region::new().sized(-10, -10).is_empty());
}
