// Manhattan geometry core

mod rect;

pub use rect::{Point, Rect};
