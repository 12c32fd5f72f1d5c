// Flat cell layouts

use geometry::{Point, Rect};

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

impl GdsLayer {
    pub const fn new(layer: i16, datatype: i16) -> GdsLayer {
        GdsLayer { layer, datatype }
    }
}

impl std::fmt::Display for GdsLayer {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "{}/{}", self.layer, self.datatype)
    }
}

/// One drawn shape: a rectangle, or a closed rectilinear outline without a repeated first point.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Shape {
    Rect(Rect),
    Polygon(Vec<Point>),
}

impl Shape {
    /// The corners in order, a rectangle's from its lower left corner counter-clockwise.
    pub fn outline(&self) -> Vec<Point> {
        match self {
            Shape::Rect(rect) => vec![
                Point::new(rect.left, rect.bottom),
                Point::new(rect.right, rect.bottom),
                Point::new(rect.right, rect.top),
                Point::new(rect.left, rect.top),
            ],
            Shape::Polygon(points) => points.clone(),
        }
    }
}

/// A text label at a point.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: GdsLayer,
    pub text: String,
    pub at: Point,
}

/// One cell with its shapes and labels, in nanometres.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(GdsLayer, Shape)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Cell::default()
        }
    }

    pub fn add_rect(&mut self, layer: GdsLayer, rect: Rect) {
        self.shapes.push((layer, Shape::Rect(rect)));
    }

    pub fn add_label(&mut self, layer: GdsLayer, text: &str, at: Point) {
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            at,
        });
    }
}
