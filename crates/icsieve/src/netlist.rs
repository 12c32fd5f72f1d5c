// SPICE and CDL netlist reading

use std::path::{Path, PathBuf};

use crate::InputError;

/// One element line of a netlist, with its continuations joined.
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub file: PathBuf,
    /// The line on which the element starts.
    pub line: usize,
    /// The subcircuit that holds it, or empty at the top level.
    pub subcircuit: String,
    pub name: String,
    pub kind: ElementKind,
    /// The model or subcircuit that an M or X element names.
    pub model: String,
    /// Parameters as written, names in lower case.
    pub parameters: Parameters,
}

/// Parameter names and values in the order written.
pub type Parameters = Vec<(String, String)>;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ElementKind {
    /// An M element, whose model the kit's CDL gives by its short name.
    Transistor,
    /// An X element: a kit device or another subcircuit.
    Call,
    /// Any other element, such as a resistor or a source.
    Other,
}

/// The elements and subcircuit names of one or more netlists.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub elements: Vec<Element>,
    pub subcircuits: Vec<String>,
}

/// The dot cards that the reader accepts: subcircuits are followed, the others carry no devices.
const CARDS: [&str; 12] = [
    ".subckt", ".ends", ".end", ".global", ".param", ".option", ".options", ".include", ".lib",
    ".endl", ".model", ".temp",
];

/// Reads each file and appends its elements.
pub fn read_netlist(path: &Path, netlist: &mut Netlist) -> Result<(), InputError> {
    let bytes = std::fs::read(path)
        .map_err(|error| InputError(format!("cannot read {}: {error}", path.display())))?;
    let text = String::from_utf8(bytes).map_err(|error| {
        InputError(format!(
            "{}: expected a SPICE or CDL netlist, but this is {}",
            path.display(),
            formats::kind_of(error.as_bytes()).words()
        ))
    })?;
    let garbled = |line: usize, reason: &str, text: &str| {
        InputError(format!(
            "{}:{line}: {reason}: `{}`",
            path.display(),
            text.trim()
        ))
    };

    // Join continuations and drop comments
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let body = strip_comment(raw);
        let trimmed = body.trim();
        if trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let (_, last) = lines
                .last_mut()
                .ok_or_else(|| garbled(index + 1, "continuation before any line", raw))?;
            last.push(' ');
            last.push_str(rest);
            continue;
        }
        lines.push((index + 1, trimmed.to_string()));
    }

    // Read cards and elements
    let mut open: Vec<String> = Vec::new();
    for (number, line) in lines {
        let tokens = tokens(&line);
        let first = tokens[0].to_ascii_lowercase();
        if first.starts_with('.') {
            if !CARDS.contains(&first.as_str()) {
                return Err(garbled(number, "unknown card", &line));
            }
            match first.as_str() {
                ".subckt" => {
                    let name = tokens
                        .get(1)
                        .ok_or_else(|| garbled(number, ".subckt without a name", &line))?;
                    netlist.subcircuits.push(name.clone());
                    open.push(name.clone());
                }
                ".ends" => {
                    open.pop()
                        .ok_or_else(|| garbled(number, ".ends without a .subckt", &line))?;
                }
                _ => {}
            }
            continue;
        }

        let kind = match first.as_bytes()[0] {
            b'm' => ElementKind::Transistor,
            b'x' => ElementKind::Call,
            byte if byte.is_ascii_alphabetic() => ElementKind::Other,
            _ => return Err(garbled(number, "not an element or a card", &line)),
        };
        let (words, parameters) =
            split_parameters(&tokens).map_err(|reason| garbled(number, &reason, &line))?;
        let model = match kind {
            ElementKind::Transistor => match words.as_slice() {
                [_, _, _, _, _, model] => model.clone(),
                _ => {
                    return Err(garbled(
                        number,
                        "an M element needs four nodes and a model",
                        &line,
                    ))
                }
            },
            ElementKind::Call => match words.iter().position(|word| word == "/") {
                Some(slash) if slash + 2 == words.len() && slash >= 1 => words[slash + 1].clone(),
                Some(_) => return Err(garbled(number, "a CDL call needs one name after /", &line)),
                None if words.len() >= 2 => words[words.len() - 1].clone(),
                None => return Err(garbled(number, "an X element needs a subcircuit", &line)),
            },
            ElementKind::Other => String::new(),
        };
        netlist.elements.push(Element {
            file: path.to_path_buf(),
            line: number,
            subcircuit: open.last().cloned().unwrap_or_default(),
            name: tokens[0].clone(),
            kind,
            model,
            parameters,
        });
    }
    if let Some(name) = open.last() {
        return Err(InputError(format!(
            "{}: subcircuit {name} has no .ends",
            path.display()
        )));
    }
    Ok(())
}

/// The text before a comment: a line that starts with `*`, or an inline `$` or `;`.
fn strip_comment(line: &str) -> &str {
    if line.trim_start().starts_with('*') {
        return "";
    }
    let end = line
        .char_indices()
        .find(|(index, character)| {
            *character == ';'
                || (*character == '$'
                    && (*index == 0 || line[..*index].ends_with(char::is_whitespace)))
        })
        .map(|(index, _)| index)
        .unwrap_or(line.len());
    &line[..end]
}

/// Words of a line, with spaces around `=` removed so that `w = 0.36` is one word.
fn tokens(line: &str) -> Vec<String> {
    let mut joined = String::with_capacity(line.len());
    let mut words = line.split_whitespace().peekable();
    while let Some(word) = words.next() {
        joined.push_str(word);
        let glued = word.ends_with('=') || words.peek().is_some_and(|next| next.starts_with('='));
        if !glued {
            joined.push(' ');
        }
    }
    joined.split_whitespace().map(str::to_string).collect()
}

/// Splits the words before the first `name=value` from the parameters, which must all be of that form.
fn split_parameters(tokens: &[String]) -> Result<(Vec<String>, Parameters), String> {
    let start = tokens
        .iter()
        .position(|token| token.contains('='))
        .unwrap_or(tokens.len());
    let mut parameters = Vec::new();
    for token in &tokens[start..] {
        match token.split_once('=') {
            Some((name, value)) if !name.is_empty() && !value.is_empty() => {
                parameters.push((name.to_ascii_lowercase(), value.to_string()))
            }
            _ => return Err(format!("cannot read the parameter {token}")),
        }
    }
    Ok((tokens[..start].to_vec(), parameters))
}
