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

/// Whether `done` of `total` items is the first count in a new tenth of them.
///
/// Progress printed at these counts comes at most ten times and always at the last item, and is
/// the same on every run.
pub fn completes_a_tenth(done: usize, total: usize) -> bool {
    done > 0 && done <= total && done * 10 / total > (done - 1) * 10 / total
}

#[cfg(test)]
mod tests {
    use super::completes_a_tenth;

    fn counts(total: usize) -> Vec<usize> {
        (0..=total + 1)
            .filter(|&done| completes_a_tenth(done, total))
            .collect()
    }

    #[test]
    fn progress_comes_at_each_tenth_and_at_the_last() {
        assert_eq!(counts(100), [10, 20, 30, 40, 50, 60, 70, 80, 90, 100]);
        assert!(!completes_a_tenth(9, 100));
        assert!(!completes_a_tenth(11, 100));
        assert_eq!(counts(16), [2, 4, 5, 7, 8, 10, 12, 13, 15, 16]);
        assert_eq!(counts(739_600).len(), 10);
        assert_eq!(counts(739_600)[0], 73_960);
    }

    #[test]
    fn fewer_than_ten_items_each_count_and_none_print_nothing() {
        assert_eq!(counts(3), [1, 2, 3]);
        assert_eq!(counts(1), [1]);
        assert!(counts(0).is_empty());
        assert!(!completes_a_tenth(0, 10));
    }
}
