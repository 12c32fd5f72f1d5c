// Manhattan geometry core

mod polygon;
mod rect;
mod region;

pub use polygon::{GeometryError, Polygon};
pub use rect::{Point, Rect};
pub use region::{merge_spans, Region};
