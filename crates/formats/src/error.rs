// Format errors

use std::path::{Path, PathBuf};

use crate::FileKind;

/// A failure to read or write a layout or abstract file, naming the file.
#[derive(Debug)]
pub enum FormatError {
    /// The file could not be opened, read or written.
    Io { path: PathBuf, message: String },
    /// The GDS stream is malformed or holds something this reader does not take.
    Gds { path: PathBuf, message: String },
    /// The LEF text is malformed or holds something this reader does not take.
    Lef {
        path: PathBuf,
        line: Option<usize>,
        message: String,
    },
    /// A value cannot be written in the format.
    Value { path: PathBuf, message: String },
    /// The path holds another kind of file, or a folder.
    Kind {
        path: PathBuf,
        expected: &'static str,
        found: FileKind,
    },
}

impl FormatError {
    pub(crate) fn io(path: &Path, error: impl std::fmt::Display) -> FormatError {
        FormatError::Io {
            path: path.to_path_buf(),
            message: error.to_string(),
        }
    }

    pub(crate) fn gds(path: &Path, message: impl Into<String>) -> FormatError {
        FormatError::Gds {
            path: path.to_path_buf(),
            message: message.into(),
        }
    }

    /// An error when the bytes read from `path` are not of the kind `wanted`, which is called
    /// `expected` in words. The bytes already read are judged, so that a pipe is read once.
    pub(crate) fn expect_kind(
        path: &Path,
        bytes: &[u8],
        wanted: FileKind,
        expected: &'static str,
    ) -> Result<(), FormatError> {
        let found = crate::kind_of(bytes);
        if found == wanted {
            return Ok(());
        }
        Err(FormatError::Kind {
            path: path.to_path_buf(),
            expected,
            found,
        })
    }

    /// The bytes of a file, or an error that says a folder is not one.
    pub(crate) fn read_bytes(path: &Path, expected: &'static str) -> Result<Vec<u8>, FormatError> {
        if path.is_dir() {
            return Err(FormatError::Kind {
                path: path.to_path_buf(),
                expected,
                found: FileKind::Folder,
            });
        }
        std::fs::read(path).map_err(|error| FormatError::io(path, error))
    }

    pub(crate) fn value(path: &Path, message: impl Into<String>) -> FormatError {
        FormatError::Value {
            path: path.to_path_buf(),
            message: message.into(),
        }
    }

    /// The file the error is about.
    pub fn path(&self) -> &Path {
        match self {
            FormatError::Io { path, .. }
            | FormatError::Gds { path, .. }
            | FormatError::Lef { path, .. }
            | FormatError::Value { path, .. }
            | FormatError::Kind { path, .. } => path,
        }
    }
}

impl std::fmt::Display for FormatError {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            FormatError::Io { path, message } => {
                write!(
                    formatter,
                    "{}: cannot access file: {}",
                    path.display(),
                    message
                )
            }
            FormatError::Gds { path, message } => {
                write!(formatter, "{}: bad GDS: {}", path.display(), message)
            }
            FormatError::Lef {
                path,
                line: Some(line),
                message,
            } => write!(
                formatter,
                "{}:{}: bad LEF: {}",
                path.display(),
                line,
                message
            ),
            FormatError::Lef {
                path,
                line: None,
                message,
            } => write!(formatter, "{}: bad LEF: {}", path.display(), message),
            FormatError::Value { path, message } => {
                write!(formatter, "{}: cannot write: {}", path.display(), message)
            }
            FormatError::Kind {
                path,
                expected,
                found,
            } => {
                let example = match found {
                    FileKind::Text => " (such as LEF, SPICE or TOML)",
                    _ => "",
                };
                write!(
                    formatter,
                    "{}: expected {expected}, but this is {}{example}",
                    path.display(),
                    found.words()
                )
            }
        }
    }
}

impl std::error::Error for FormatError {}
