// Manhattan geometry core

mod distance;
mod polygon;
mod rect;
mod region;

pub use distance::DISTANCE_TOLERANCE;
pub use polygon::{GeometryError, Polygon};
pub use rect::{Point, Rect};
pub use region::{merge_spans, Region};
