// icsieve checks

pub mod abut;
pub mod access;
pub mod cells;
pub mod finding;
pub mod grid;
pub mod lefgds;
pub mod models;
pub mod names;
pub mod netlist;
pub mod number;
pub mod seam;
pub mod shapes;
pub mod wells;

pub use finding::{completes_a_tenth, micrometres, place, Finding, InputError, Report};
