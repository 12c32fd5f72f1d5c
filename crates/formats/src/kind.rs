// What a path holds

use std::io::Read;
use std::path::Path;

/// The kind of file at a path, told from its first bytes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum FileKind {
    Missing,
    Folder,
    Empty,
    /// A stream that begins with a GDS HEADER record.
    Gds,
    /// Text that is valid UTF-8, such as LEF, SPICE or TOML.
    Text,
    /// Anything else.
    Binary,
}

impl FileKind {
    /// The kind in words, such as `a GDS stream`.
    pub fn words(self) -> &'static str {
        match self {
            FileKind::Missing => "missing",
            FileKind::Folder => "a folder",
            FileKind::Empty => "an empty file",
            FileKind::Gds => "a GDS stream",
            FileKind::Text => "text",
            FileKind::Binary => "binary data",
        }
    }
}

/// A GDS stream begins with a HEADER record of 6 bytes: length 6, record type 0, data type 2.
pub const GDS_HEADER: [u8; 4] = [0x00, 0x06, 0x00, 0x02];

/// Tells what `path` holds from its first 4 KiB.
///
/// A pipe or device is not opened, since a sample would take bytes that its reader needs, and
/// is told as missing.
pub fn file_kind(path: &Path) -> FileKind {
    if path.is_dir() {
        return FileKind::Folder;
    }
    if !path.is_file() {
        return FileKind::Missing;
    }
    let Ok(mut file) = std::fs::File::open(path) else {
        return FileKind::Missing;
    };
    let mut start = Vec::with_capacity(4096);
    if file.by_ref().take(4096).read_to_end(&mut start).is_err() {
        return FileKind::Missing;
    }
    kind_of(&start)
}

/// Tells what a file holds from its first bytes.
pub fn kind_of(start: &[u8]) -> FileKind {
    if start.is_empty() {
        return FileKind::Empty;
    }
    if start.starts_with(&GDS_HEADER) {
        return FileKind::Gds;
    }

    // A UTF-8 character may be cut at the end of the sample
    let text = match std::str::from_utf8(start) {
        Ok(_) => true,
        Err(error) => error.error_len().is_none() && error.valid_up_to() + 4 > start.len(),
    };
    if text && !start.contains(&0) {
        FileKind::Text
    } else {
        FileKind::Binary
    }
}
