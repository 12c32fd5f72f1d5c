// Rectilinear polygons

use std::fmt;

use crate::rect::{Point, Rect};
use crate::region::Region;

/// Why an outline cannot be read as a rectilinear polygon.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum GeometryError {
    /// The outline has fewer than four points.
    TooFewPoints { count: usize },
    /// The edge from point `index` to the next point is neither horizontal nor vertical.
    NotRectilinear {
        index: usize,
        from: Point,
        to: Point,
    },
}

impl fmt::Display for GeometryError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            GeometryError::TooFewPoints { count } => {
                write!(
                    formatter,
                    "a rectilinear outline needs at least 4 points, got {count}"
                )
            }
            GeometryError::NotRectilinear { index, from, to } => write!(
                formatter,
                "edge {index} from ({}, {}) to ({}, {}) is neither horizontal nor vertical",
                from.x, from.y, to.x, to.y
            ),
        }
    }
}

impl std::error::Error for GeometryError {}

/// A closed rectilinear outline. The first point is not repeated at the end.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    pub fn new(points: Vec<Point>) -> Polygon {
        Polygon { points }
    }

    /// The outline of a rectangle, counter-clockwise from the lower left corner.
    pub fn from_rect(rect: Rect) -> Polygon {
        Polygon {
            points: vec![
                Point::new(rect.left, rect.bottom),
                Point::new(rect.right, rect.bottom),
                Point::new(rect.right, rect.top),
                Point::new(rect.left, rect.top),
            ],
        }
    }

    /// The edges as pairs of points, including the closing edge.
    pub fn edges(&self) -> impl Iterator<Item = (Point, Point)> + '_ {
        let count = self.points.len();
        (0..count).map(move |i| (self.points[i], self.points[(i + 1) % count]))
    }

    /// True when every edge is horizontal or vertical.
    pub fn is_rectilinear(&self) -> bool {
        self.edges()
            .all(|(from, to)| from.x == to.x || from.y == to.y)
    }

    /// Checks the point count and that every edge is horizontal or vertical.
    pub fn validate(&self) -> Result<(), GeometryError> {
        if self.points.len() < 4 {
            return Err(GeometryError::TooFewPoints {
                count: self.points.len(),
            });
        }
        for (index, (from, to)) in self.edges().enumerate() {
            if from.x != to.x && from.y != to.y {
                return Err(GeometryError::NotRectilinear { index, from, to });
            }
        }
        Ok(())
    }

    /// Shoelace area, positive for a counter-clockwise outline.
    pub fn signed_area(&self) -> i128 {
        let twice: i128 = self
            .edges()
            .map(|(from, to)| from.x as i128 * to.y as i128 - to.x as i128 * from.y as i128)
            .sum();
        twice / 2
    }

    pub fn area(&self) -> i128 {
        self.signed_area().abs()
    }

    /// True when the outline runs counter-clockwise.
    pub fn is_counter_clockwise(&self) -> bool {
        self.signed_area() > 0
    }

    pub fn bbox(&self) -> Option<Rect> {
        let first = self.points.first()?;
        let start = Rect::new(first.x, first.y, first.x, first.y);
        Some(self.points.iter().fold(start, |bounds, point| {
            bounds.bounding(&Rect::new(point.x, point.y, point.x, point.y))
        }))
    }

    pub fn translated(&self, dx: i64, dy: i64) -> Polygon {
        Polygon {
            points: self
                .points
                .iter()
                .map(|p| Point::new(p.x + dx, p.y + dy))
                .collect(),
        }
    }

    /// Splits the area inside the outline into the rectangles of its canonical region.
    pub fn to_rects(&self) -> Result<Vec<Rect>, GeometryError> {
        Ok(Region::from_polygon(self)?.rects())
    }
}
