// Rule values by name

use std::collections::{BTreeMap, BTreeSet};

use crate::TechError;

/// One statement that gave a value to a rule name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RuleStatement {
    /// Statement or call kind, such as `spacing` or `width`.
    pub kind: String,
    /// Value in nanometres, or square nanometres for an area.
    pub value: i64,
    /// First line of the statement.
    pub line: usize,
    /// Magic: the layer lists before the distance. KLayout: the arguments of the call.
    pub operands: Vec<String>,
    /// The message the statement prints.
    pub message: String,
}

#[derive(Clone, Debug)]
pub(crate) struct RuleBook {
    origin: String,
    unit: &'static str,
    statements: BTreeMap<String, Vec<RuleStatement>>,
    unvalued: BTreeSet<String>,
}

impl RuleBook {
    pub(crate) fn new(origin: &str, unit: &'static str) -> RuleBook {
        RuleBook {
            origin: origin.to_string(),
            unit,
            statements: BTreeMap::new(),
            unvalued: BTreeSet::new(),
        }
    }

    pub(crate) fn record(&mut self, name: &str, statement: RuleStatement) {
        self.statements
            .entry(name.to_string())
            .or_default()
            .push(statement);
    }

    pub(crate) fn mark_unvalued(&mut self, name: &str) {
        self.unvalued.insert(name.to_string());
    }

    pub(crate) fn contains(&self, name: &str) -> bool {
        self.statements.contains_key(name)
    }

    pub(crate) fn names(&self) -> Vec<&str> {
        self.statements.keys().map(String::as_str).collect()
    }

    pub(crate) fn statements(&self, name: &str) -> &[RuleStatement] {
        self.statements.get(name).map(Vec::as_slice).unwrap_or(&[])
    }

    pub(crate) fn values(&self, name: &str) -> Vec<(String, i64)> {
        self.distinct(name, |_| true)
            .into_iter()
            .map(|(kind, value, _)| (kind, value))
            .collect()
    }

    pub(crate) fn unique(&self, name: &str, kind: Option<&str>) -> Result<i64, TechError> {
        let found = self.distinct(name, |statement| {
            kind.is_none_or(|kind| kind == statement.kind)
        });
        if found.is_empty() {
            return Err(self.missing(name, kind.map(|kind| format!("has no {kind} statement"))));
        }
        self.agreed(name, found)
    }

    pub(crate) fn unique_with_message(&self, name: &str, start: &str) -> Result<i64, TechError> {
        let found = self.distinct(name, |statement| statement.message.starts_with(start));
        if found.is_empty() {
            let reason = format!("has no message that begins `{start}`");
            return Err(self.missing(name, Some(reason)));
        }
        self.agreed(name, found)
    }

    fn agreed(&self, name: &str, found: Vec<(String, i64, usize)>) -> Result<i64, TechError> {
        let values: BTreeSet<i64> = found.iter().map(|(_, value, _)| *value).collect();
        if values.len() == 1 {
            return Ok(found[0].1);
        }
        Err(TechError::ConflictingRule {
            origin: self.origin.clone(),
            name: name.to_string(),
            unit: self.unit,
            values: found,
        })
    }

    fn missing(&self, name: &str, narrower: Option<String>) -> TechError {
        let reason = match narrower {
            Some(reason) if self.contains(name) => reason,
            _ if self.unvalued.contains(name) => {
                "is checked only by statements that carry no value".to_string()
            }
            _ => "is not in the file".to_string(),
        };
        TechError::MissingRule {
            origin: self.origin.clone(),
            name: name.to_string(),
            reason,
        }
    }

    // Keep the first line of each distinct kind and value
    fn distinct(
        &self,
        name: &str,
        keep: impl Fn(&RuleStatement) -> bool,
    ) -> Vec<(String, i64, usize)> {
        let mut found: Vec<(String, i64, usize)> = Vec::new();
        for statement in self
            .statements(name)
            .iter()
            .filter(|statement| keep(statement))
        {
            let seen = found
                .iter()
                .any(|(kind, value, _)| *kind == statement.kind && *value == statement.value);
            if !seen {
                found.push((statement.kind.clone(), statement.value, statement.line));
            }
        }
        found
    }
}

/// Divide exactly, or give `None` when a remainder is left.
pub(crate) fn divide_exactly(numerator: i64, denominator: i64) -> Option<i64> {
    if denominator == 0 || numerator % denominator != 0 {
        return None;
    }
    Some(numerator / denominator)
}
