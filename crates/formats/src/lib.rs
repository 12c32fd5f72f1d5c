// Layout file formats

mod layout;

pub use layout::{Cell, GdsLayer, Label, Shape};
