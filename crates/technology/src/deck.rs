// KLayout DRC deck reader

use std::path::Path;

use crate::paths::default_deck_path;
use crate::rules::{RuleBook, RuleStatement};
use crate::TechError;

/// Rule values by output name, read from a KLayout DRC deck.
///
/// A value is the first numeric argument, in micrometres, of a `width`, `space`, `notch`,
/// `isolated`, `separation`, `overlap`, `enclosing` or `enclosed` call, or the number that a
/// `drc(width < 0.17)` call compares against, on the statement that ends in
/// `.output("NAME", ...)`. Calls nested in another call's arguments are not read.
/// Area selections (`with_area`), grid checks (`ongrid`) and length selections
/// (`without_length`) are not read. Ruby conditions are not evaluated, so both branches
/// of an `if` are read.
#[derive(Clone, Debug)]
pub struct KlayoutDeck {
    rules: RuleBook,
}

const MEASURES: [&str; 8] = [
    "width",
    "space",
    "notch",
    "isolated",
    "separation",
    "overlap",
    "enclosing",
    "enclosed",
];

impl KlayoutDeck {
    /// Read and parse a deck.
    pub fn read(path: &Path) -> Result<KlayoutDeck, TechError> {
        let text = std::fs::read_to_string(path).map_err(|source| TechError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        KlayoutDeck::parse(&text, &path.display().to_string())
    }

    /// Read the deck that `PDK_ROOT` and `PDK` name.
    pub fn read_default() -> Result<KlayoutDeck, TechError> {
        KlayoutDeck::read(&default_deck_path()?)
    }

    /// Parse deck text; `origin` names it in errors.
    pub fn parse(text: &str, origin: &str) -> Result<KlayoutDeck, TechError> {
        let mut rules = RuleBook::new(origin, "nm");
        for statement in split_statements(text, origin)? {
            read_statement(&statement, origin, &mut rules)?;
        }
        Ok(KlayoutDeck { rules })
    }

    /// The value of an output name in nanometres, when all its statements agree.
    pub fn rule_nm(&self, name: &str) -> Result<i64, TechError> {
        self.rules.unique(name, None)
    }

    /// The value from calls of one kind only, such as `space`.
    pub fn rule_nm_of_kind(&self, name: &str, kind: &str) -> Result<i64, TechError> {
        self.rules.unique(name, Some(kind))
    }

    /// Distinct (call kind, nanometres) pairs of an output name, in file order.
    pub fn rule_values(&self, name: &str) -> Vec<(String, i64)> {
        self.rules.values(name)
    }

    /// Every call that gave the output name a value.
    pub fn rule_statements(&self, name: &str) -> &[RuleStatement] {
        self.rules.statements(name)
    }

    /// Output names that carry a value.
    pub fn rule_names(&self) -> Vec<&str> {
        self.rules.names()
    }
}

struct Statement {
    line: usize,
    text: String,
}

impl Statement {
    fn garbled(&self, origin: &str, reason: impl Into<String>) -> TechError {
        TechError::Garbled {
            origin: origin.to_string(),
            line: self.line,
            reason: reason.into(),
            text: self.text.trim().to_string(),
        }
    }
}

#[derive(Default)]
struct Scanner {
    quote: Option<char>,
    escaped: bool,
    depth: i64,
}

impl Scanner {
    /// Steps over one character inside a string; false when the scanner is outside any string.
    fn within_string(&mut self, character: char) -> bool {
        let Some(quote) = self.quote else {
            return false;
        };
        if self.escaped {
            self.escaped = false;
        } else if character == '\\' {
            self.escaped = true;
        } else if character == quote {
            self.quote = None;
        }
        true
    }
}

// Split the deck into statements
//
// A statement runs on while a bracket or string is open, after a line that ends in `\`,
// `.` or `,`, and into a next line that begins with `.`.
fn split_statements(text: &str, origin: &str) -> Result<Vec<Statement>, TechError> {
    let lines: Vec<&str> = text.lines().collect();
    let mut statements = Vec::new();
    let mut scanner = Scanner::default();
    let mut current = String::new();
    let mut start = 0;
    for (index, raw) in lines.iter().enumerate() {
        if current.is_empty() {
            start = index + 1;
        }
        let code = strip_comment(raw, &mut scanner)
            .map_err(|reason| garbled_line(origin, index + 1, reason, raw))?;
        current.push_str(code);
        if scanner.quote.is_some() {
            current.push('\n');
            continue;
        }
        let ending = code.trim_end();
        let next_is_chain = lines
            .iter()
            .skip(index + 1)
            .map(|line| line.trim_start())
            .find(|line| !line.is_empty() && !line.starts_with('#'))
            .is_some_and(|line| line.starts_with('.') && !line.starts_with(".."));
        let continued = scanner.depth > 0
            || ending.ends_with('\\')
            || ending.ends_with(',')
            || (ending.ends_with('.') && !ending.ends_with(".."))
            || (next_is_chain && !ending.is_empty());
        if continued {
            if let Some(stripped) = current.trim_end().strip_suffix('\\') {
                current = stripped.to_string();
            }
            current.push(' ');
            continue;
        }
        if !current.trim().is_empty() {
            statements.push(Statement {
                line: start,
                text: std::mem::take(&mut current),
            });
        }
        current.clear();
    }
    if scanner.quote.is_some() || scanner.depth > 0 || !current.trim().is_empty() {
        let text = lines.get(start.saturating_sub(1)).copied().unwrap_or("");
        return Err(garbled_line(
            origin,
            start,
            "statement is not closed at the end of the file".to_string(),
            text,
        ));
    }
    Ok(statements)
}

fn garbled_line(origin: &str, line: usize, reason: String, text: &str) -> TechError {
    TechError::Garbled {
        origin: origin.to_string(),
        line,
        reason,
        text: text.trim().to_string(),
    }
}

// Cut a line at a comment, tracking strings and brackets
fn strip_comment<'a>(line: &'a str, scanner: &mut Scanner) -> Result<&'a str, String> {
    for (position, character) in line.char_indices() {
        if scanner.within_string(character) {
            continue;
        }
        match character {
            '#' => return Ok(&line[..position]),
            '"' | '\'' => scanner.quote = Some(character),
            '(' | '[' | '{' => scanner.depth += 1,
            ')' | ']' | '}' => {
                scanner.depth -= 1;
                if scanner.depth < 0 {
                    return Err("closing bracket without an opening one".to_string());
                }
            }
            _ => {}
        }
    }
    Ok(line)
}

struct Call {
    name: String,
    method: bool,
    nested: bool,
    arguments: String,
}

// Find every call with its argument text
fn find_calls(text: &str) -> Vec<Call> {
    enum Frame {
        Call(usize, usize),
        Group,
    }
    let mut calls: Vec<Call> = Vec::new();
    let mut frames: Vec<Frame> = Vec::new();
    let mut quote: Option<char> = None;
    let mut escaped = false;
    for (position, character) in text.char_indices() {
        if let Some(open) = quote {
            if escaped {
                escaped = false;
            } else if character == '\\' {
                escaped = true;
            } else if character == open {
                quote = None;
            }
            continue;
        }
        match character {
            '"' | '\'' => quote = Some(character),
            '(' => {
                let before = &text[..position];
                let name_start = before
                    .rfind(|c: char| {
                        !(c.is_ascii_alphanumeric() || c == '_' || c == '?' || c == '!')
                    })
                    .map_or(0, |index| index + 1);
                let name = &before[name_start..];
                if name.is_empty() || name.starts_with(|c: char| c.is_ascii_digit()) {
                    frames.push(Frame::Group);
                    continue;
                }
                let nested = frames.iter().any(|frame| matches!(frame, Frame::Call(..)));
                calls.push(Call {
                    name: name.to_string(),
                    method: before[..name_start].ends_with('.'),
                    nested,
                    arguments: String::new(),
                });
                frames.push(Frame::Call(calls.len() - 1, position + 1));
            }
            ')' => {
                if let Some(Frame::Call(index, start)) = frames.pop() {
                    calls[index].arguments = text[start..position].to_string();
                }
            }
            _ => {}
        }
    }
    calls
}

// Split an argument list at its top-level commas
fn split_arguments(text: &str) -> Vec<String> {
    let mut arguments = Vec::new();
    let mut current = String::new();
    let mut scanner = Scanner::default();
    for character in text.chars() {
        if scanner.within_string(character) {
            current.push(character);
            continue;
        }
        match character {
            '"' | '\'' => scanner.quote = Some(character),
            '(' | '[' | '{' => scanner.depth += 1,
            ')' | ']' | '}' => scanner.depth -= 1,
            ',' if scanner.depth == 0 => {
                arguments.push(current.trim().to_string());
                current.clear();
                continue;
            }
            _ => {}
        }
        current.push(character);
    }
    if !current.trim().is_empty() || !arguments.is_empty() {
        arguments.push(current.trim().to_string());
    }
    arguments
}

fn string_literal(text: &str) -> Option<&str> {
    let quote = text.chars().next().filter(|c| *c == '"' || *c == '\'')?;
    let inner = text.strip_prefix(quote)?.strip_suffix(quote)?;
    Some(inner)
}

fn is_number(text: &str) -> bool {
    let (whole, fraction) = match text.split_once('.') {
        Some((whole, fraction)) => (whole, Some(fraction)),
        None => (text, None),
    };
    let digits = |part: &str| !part.is_empty() && part.chars().all(|c| c.is_ascii_digit());
    digits(whole) && fraction.is_none_or(digits)
}

/// Micrometres written as a decimal, converted to whole nanometres.
pub(crate) fn nanometres(text: &str) -> Result<i64, String> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));

    // Refuse a sign, since "-0" would parse as 0 and lose it
    if whole.is_empty() || !whole.bytes().all(|byte| byte.is_ascii_digit()) {
        return Err(format!("`{text}` is not an unsigned decimal"));
    }
    if whole.len() > 12 {
        return Err(format!("`{text}` is too large"));
    }

    // Refuse an exponent or a second point before the fraction is cut to nanometres
    if !fraction.bytes().all(|byte| byte.is_ascii_digit()) {
        return Err(format!("`{text}` is not a number"));
    }
    let (kept, rest) = fraction.split_at(fraction.len().min(3));
    if rest.chars().any(|c| c != '0') {
        return Err(format!("`{text}` um is not a whole number of nanometres"));
    }
    let whole: i64 = whole
        .parse()
        .map_err(|_| format!("`{text}` is not a number"))?;
    let padded = format!("{kept:0<3}");
    let fraction: i64 = padded
        .parse()
        .map_err(|_| format!("`{text}` is not a number"))?;
    Ok(whole * 1000 + fraction)
}

fn read_statement(
    statement: &Statement,
    origin: &str,
    rules: &mut RuleBook,
) -> Result<(), TechError> {
    let calls = find_calls(&statement.text);
    let outputs: Vec<&Call> = calls
        .iter()
        .filter(|call| call.method && call.name == "output")
        .collect();
    let output = match outputs.as_slice() {
        [] => return Ok(()),
        [output] => output,
        _ => return Err(statement.garbled(origin, "more than one output call")),
    };
    let output_arguments = split_arguments(&output.arguments);
    let name = output_arguments
        .first()
        .and_then(|argument| string_literal(argument))
        .filter(|name| !name.is_empty())
        .ok_or_else(|| statement.garbled(origin, "output name is not a string literal"))?;
    let message = output_arguments
        .get(1)
        .map(|argument| string_literal(argument).unwrap_or(argument).to_string())
        .unwrap_or_default();

    let mut valued = false;
    for call in &calls {
        if !call.method || call.nested {
            continue;
        }
        let arguments = split_arguments(&call.arguments);
        let (kind, number) = if call.name == "drc" {
            match drc_comparison(&call.arguments) {
                Some((kind, number)) => (kind, number),
                None => {
                    return Err(statement.garbled(origin, "drc call is not a distance comparison"));
                }
            }
        } else if MEASURES.contains(&call.name.as_str()) {
            let number = arguments
                .iter()
                .find(|argument| is_number(argument))
                .ok_or_else(|| {
                    statement.garbled(
                        origin,
                        format!("{} call has no numeric argument", call.name),
                    )
                })?;
            (call.name.clone(), number.clone())
        } else {
            continue;
        };
        let value = nanometres(&number).map_err(|reason| statement.garbled(origin, reason))?;
        rules.record(
            name,
            RuleStatement {
                kind,
                value,
                line: statement.line,
                operands: arguments,
                message: message.clone(),
            },
        );
        valued = true;
    }
    if !valued {
        rules.mark_unvalued(name);
    }
    Ok(())
}

// Read `width < 0.17` or `width(projection) <= 0.15`
fn drc_comparison(text: &str) -> Option<(String, String)> {
    let text = text.trim();
    let measure_end = text
        .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
        .unwrap_or(text.len());
    let measure = &text[..measure_end];
    if !MEASURES.contains(&measure) && measure != "length" {
        return None;
    }
    let mut rest = text[measure_end..].trim_start();
    if rest.starts_with('(') {
        let close = rest.find(')')?;
        rest = rest[close + 1..].trim_start();
    }
    let operator = ["<=", ">=", "==", "!=", "<", ">"]
        .into_iter()
        .find(|operator| rest.starts_with(operator))?;
    let number = rest[operator.len()..].trim();
    if !is_number(number) {
        return None;
    }
    Some((format!("drc {measure} {operator}"), number.to_string()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometres_to_nanometres() {
        assert_eq!(nanometres("0.38"), Ok(380));
        assert_eq!(nanometres("1.27"), Ok(1270));
        assert_eq!(nanometres("3"), Ok(3000));
        assert_eq!(nanometres("0.0050"), Ok(5));
        assert!(nanometres("0.0561").is_err());
        assert!(nanometres("0.0005").is_err());
        assert!(nanometres("-0.23").is_err());
        assert!(nanometres("+1").is_err());
        assert_eq!(
            nanometres("2.4e-1"),
            Err("`2.4e-1` is not a number".to_string())
        );
        assert_eq!(
            nanometres("0.4.8"),
            Err("`0.4.8` is not a number".to_string())
        );
    }

    #[test]
    fn numbers_are_plain_decimals() {
        assert!(is_number("0.15"));
        assert!(is_number("4"));
        assert!(!is_number("1.dbu"));
        assert!(!is_number("0.2 + 1.dbu"));
        assert!(!is_number("euclidian"));
        assert!(!is_number(".5"));
    }

    #[test]
    fn nested_calls_are_marked() {
        let calls = find_calls("m1.edges.enclosing(via.drc(width == 0.15), 0.055, euclidian).output(\"via.4a\", \"x (y)\")");
        let names: Vec<(&str, bool)> = calls
            .iter()
            .map(|call| (call.name.as_str(), call.nested))
            .collect();
        assert_eq!(
            names,
            [("enclosing", false), ("drc", true), ("output", false)]
        );
        assert_eq!(
            split_arguments(&calls[0].arguments),
            ["via.drc(width == 0.15)", "0.055", "euclidian"]
        );
    }

    #[test]
    fn drc_comparisons() {
        assert_eq!(
            drc_comparison("width < 0.17"),
            Some(("drc width <".to_string(), "0.17".to_string()))
        );
        assert_eq!(
            drc_comparison("width(projection) <= 0.15"),
            Some(("drc width <=".to_string(), "0.15".to_string()))
        );
        assert_eq!(drc_comparison("with_holes > 0"), None);
    }
}
