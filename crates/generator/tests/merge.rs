// Layers merged for GDS

use formats::Shape;
use generator::drawing::Drawing;
use generator::layers::Layers;
use geometry::Rect;
use std::sync::OnceLock;
use technology::MagicTech;

fn layers() -> Layers {
    static LAYERS: OnceLock<Layers> = OnceLock::new();
    *LAYERS.get_or_init(|| {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        Layers::read(&tech).expect("the kit names every layer")
    })
}

fn drawing() -> Drawing {
    Drawing::new("merge_case", layers(), 5, 1440, 3330)
}

#[test]
fn implants_that_touch_are_written() {
    let mut drawing = drawing();
    drawing.rect(layers().nsdm, Rect::new(0, -190, 1440, 1650));
    drawing.rect(layers().psdm, Rect::new(0, 1650, 1440, 3520));
    assert!(drawing.merged().is_ok());
}

#[test]
fn implants_that_overlap_by_one_grid_step_stop_the_generator() {
    for (nsdm_top, psdm_bottom) in [(1655, 1650), (1650, 1645)] {
        let mut drawing = drawing();
        drawing.rect(layers().psdm, Rect::new(0, psdm_bottom, 1440, 3520));
        drawing.rect(layers().nsdm, Rect::new(0, -190, 1440, nsdm_top));
        let error = drawing.merged().unwrap_err();
        assert!(error.contains("nsdm and psdm overlap"), "{error}");
    }
}

#[test]
fn overlapping_rectangles_merge_into_one_outline() {
    let mut drawing = drawing();
    drawing.rect(layers().poly, Rect::new(890, 300, 1040, 3080));
    drawing.rect(layers().poly, Rect::new(155, 1310, 1040, 1580));
    let merged = drawing.merged().unwrap();
    let poly: Vec<_> = merged
        .shapes
        .iter()
        .filter(|(layer, _)| *layer == layers().poly)
        .collect();
    assert_eq!(poly.len(), 1);
    match &poly[0].1 {
        Shape::Polygon(points) => assert_eq!(points.len(), 8),
        other => panic!("expected one outline, got {other:?}"),
    }
}

#[test]
fn a_ring_stops_the_generator() {
    let mut drawing = drawing();
    for rect in [
        Rect::new(0, 0, 600, 170),
        Rect::new(0, 430, 600, 600),
        Rect::new(0, 0, 170, 600),
        Rect::new(430, 0, 600, 600),
    ] {
        drawing.rect(layers().li, rect);
    }
    let error = drawing.merged().unwrap_err();
    assert!(error.contains("encloses a hole"), "{error}");
}

#[test]
fn labels_pass_through() {
    let mut drawing = drawing();
    drawing.pin(
        "A",
        generator::drawing::Metal::Li1,
        Rect::new(155, 1210, 405, 1610),
    );
    assert_eq!(drawing.merged().unwrap().labels, drawing.cell.labels);
}
