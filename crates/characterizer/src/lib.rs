// icsv characteriser

pub mod deck;
pub mod function;
pub mod input;
pub mod liberty;
pub mod lookup;
pub mod measure;
pub mod model;
pub mod reader;
pub mod run;
pub mod tables;
pub mod verilog;
