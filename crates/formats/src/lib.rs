// Layout file formats

mod caught;
mod error;
mod gds;
mod kind;
mod layout;
mod lef;
mod lef_pass_over;

pub use error::FormatError;
pub use gds::{
    read_gds, read_gds_coordinates, write_gds, write_gds_with_references, ElementCoordinates,
    GdsCoordinates, GdsFile, GdsIndex, GdsStreamWriter, Reference, ReferenceArray,
    StructureCoordinates,
};
pub use kind::{file_kind, kind_of, FileKind, GDS_HEADER};
pub use layout::{Cell, GdsLayer, Label, Shape};
pub use lef::{lef_text, read_lef, write_lef, LefLibrary, LefMacro, LefPin, LefSite};
pub use lef_pass_over::{PASSED_OVER, PASSED_OVER_UNITS};
