// Technology read errors

use std::fmt;
use std::path::PathBuf;

use formats::GdsLayer;

/// A failure to find or understand the kit's technology data.
#[derive(Debug)]
pub enum TechError {
    /// A file could not be read.
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
    /// An environment variable that locates the kit is unset or empty.
    MissingVariable { name: String },
    /// A line that could not be parsed.
    Garbled {
        origin: String,
        line: usize,
        reason: String,
        text: String,
    },
    /// A section, style or setting that the file must have.
    MissingEntry { origin: String, what: String },
    /// A CIF layer name with no GDS pair in style gdsii.
    MissingLayer { origin: String, name: String },
    /// A CIF layer name that maps to two different GDS pairs.
    ConflictingLayer {
        origin: String,
        name: String,
        first: (GdsLayer, usize),
        second: (GdsLayer, usize),
    },
    /// A rule name with no recorded value.
    MissingRule {
        origin: String,
        name: String,
        reason: String,
    },
    /// A rule name with more than one distinct value, as (kind, value, first line).
    ConflictingRule {
        origin: String,
        name: String,
        unit: &'static str,
        values: Vec<(String, i64, usize)>,
    },
}

impl fmt::Display for TechError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TechError::Io { path, source } => {
                write!(formatter, "cannot read {}: {}", path.display(), source)
            }
            TechError::MissingVariable { name } => {
                write!(formatter, "environment variable {name} is not set")
            }
            TechError::Garbled {
                origin,
                line,
                reason,
                text,
            } => write!(formatter, "{origin}:{line}: {reason}: `{text}`"),
            TechError::MissingEntry { origin, what } => write!(formatter, "{origin}: no {what}"),
            TechError::MissingLayer { origin, name } => write!(
                formatter,
                "{origin}: CIF layer {name} has no calma line in style gdsii"
            ),
            TechError::ConflictingLayer {
                origin,
                name,
                first,
                second,
            } => write!(
                formatter,
                "{origin}: CIF layer {name} maps to {} at line {} and to {} at line {}",
                first.0, first.1, second.0, second.1
            ),
            TechError::MissingRule {
                origin,
                name,
                reason,
            } => write!(formatter, "{origin}: rule {name} {reason}"),
            TechError::ConflictingRule {
                origin,
                name,
                unit,
                values,
            } => {
                write!(formatter, "{origin}: rule {name} has conflicting values:")?;
                for (index, (kind, value, line)) in values.iter().enumerate() {
                    let separator = if index == 0 { " " } else { ", " };
                    write!(formatter, "{separator}{kind} {value} {unit} (line {line})")?;
                }
                Ok(())
            }
        }
    }
}

impl std::error::Error for TechError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            TechError::Io { source, .. } => Some(source),
            _ => None,
        }
    }
}
