// icsieve checks

pub mod cells;
pub mod finding;
pub mod grid;
pub mod models;
pub mod names;
pub mod netlist;
pub mod number;

pub use finding::{Finding, InputError, Report};
