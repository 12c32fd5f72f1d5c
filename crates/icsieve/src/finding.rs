// Findings and reports

use std::fmt;

/// One fault found, printed as one line.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finding {
    /// The cell, device or pair of cells.
    pub subject: String,
    /// Coordinates in micrometres, or a file and line.
    pub place: String,
    pub rule: String,
    pub measured: String,
    pub required: String,
    pub cause: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            formatter,
            "{} {}: {}: {}, needs {}; {}",
            self.subject, self.place, self.rule, self.measured, self.required, self.cause
        )
    }
}

/// What one command found, and how many subjects it checked.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Report {
    pub findings: Vec<Finding>,
    pub subjects: usize,
}

/// An input that is missing, unreadable or holds a line that cannot be parsed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InputError(pub String);

impl fmt::Display for InputError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for InputError {}

impl From<formats::FormatError> for InputError {
    fn from(error: formats::FormatError) -> Self {
        InputError(error.to_string())
    }
}

impl From<technology::TechError> for InputError {
    fn from(error: technology::TechError) -> Self {
        InputError(error.to_string())
    }
}

/// A length in nanometres as micrometres with three decimals, such as `1.250`.
pub fn micrometres(nanometres: i64) -> String {
    let sign = if nanometres < 0 { "-" } else { "" };
    let magnitude = nanometres.unsigned_abs();
    format!("{sign}{}.{:03}", magnitude / 1000, magnitude % 1000)
}

/// A point in nanometres as `(x, y)` in micrometres.
pub fn place(x: i64, y: i64) -> String {
    format!("({}, {})", micrometres(x), micrometres(y))
}
