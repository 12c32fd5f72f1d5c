// LEF statements passed over

/// Library statements that icsieve does not use. They are blanked before lef21 parses the
/// text, which refuses each of them in LEF 5.8 files.
pub const PASSED_OVER: &[&str] = &[
    "NAMESCASESENSITIVE",
    "USEMINSPACING",
    "CLEARANCEMEASURE",
    "MANUFACTURINGGRID",
    "PROPERTYDEFINITIONS",
    "LAYER",
    "VIA",
    "VIARULE",
];

/// UNITS lines other than DATABASE MICRONS, each with the one unit that LEF allows it.
pub const PASSED_OVER_UNITS: &[(&str, &str)] = &[
    ("TIME", "NANOSECONDS"),
    ("CAPACITANCE", "PICOFARADS"),
    ("RESISTANCE", "OHMS"),
    ("POWER", "MILLIWATTS"),
    ("CURRENT", "MILLIAMPS"),
    ("VOLTAGE", "VOLTS"),
    ("FREQUENCY", "MEGAHERTZ"),
];

/// Library statements that lef21 reads and that end at their first semicolon.
const READ_SIMPLE: &[&str] = &[
    "VERSION",
    "BUSBITCHARS",
    "DIVIDERCHAR",
    "NOWIREEXTENSIONATPIN",
];

/// A statement that could not be passed over, with its line.
#[derive(Debug, PartialEq, Eq)]
pub struct PassOverError {
    pub line: usize,
    pub message: String,
}

struct Token {
    start: usize,
    end: usize,
    line: usize,
}

/// Splits LEF text into tokens as lef21's lexer does: a semicolon that starts a token stands
/// alone, a string runs to its closing quote, a number runs over digits and points, and a name
/// runs to the next white space. Comments are dropped.
fn tokens(text: &str) -> Vec<Token> {
    let bytes = text.as_bytes();
    let mut found = Vec::new();
    let mut position = 0;
    let mut line = 1;
    while position < bytes.len() {
        let byte = bytes[position];

        // Skip white space and comments
        if byte == b'\n' {
            line += 1;
            position += 1;
            continue;
        }
        if byte.is_ascii_whitespace() {
            position += 1;
            continue;
        }
        if byte == b'#' {
            while position < bytes.len() && bytes[position] != b'\n' {
                position += 1;
            }
            continue;
        }

        // Take one token
        let start = position;
        let start_line = line;
        position += 1;
        match byte {
            b';' => {}
            b'"' => {
                while position < bytes.len() && bytes[position] != b'"' {
                    if bytes[position] == b'\n' {
                        line += 1;
                    }
                    position += 1;
                }
                position = (position + 1).min(bytes.len());
            }
            b'-' | b'0'..=b'9' => {
                while position < bytes.len()
                    && (bytes[position].is_ascii_digit() || bytes[position] == b'.')
                {
                    position += 1;
                }
            }
            _ => {
                while position < bytes.len() && !bytes[position].is_ascii_whitespace() {
                    position += 1;
                }
            }
        }
        found.push(Token {
            start,
            end: position,
            line: start_line,
        });
    }
    found
}

/// The text with every passed-over library statement and UNITS line replaced by spaces.
///
/// Line breaks are kept, so lef21 reports the file's own line numbers. The scan stops at the
/// first library statement that is neither read by lef21 nor passed over, and leaves it to
/// lef21, which refuses it with its line.
pub fn pass_over(text: &str) -> Result<String, PassOverError> {
    let tokens = tokens(text);
    let word = |index: usize| tokens.get(index).map(|token| &text[token.start..token.end]);
    let mut blanked: Vec<(usize, usize)> = Vec::new();
    let mut index = 0;

    while let Some(first) = word(index) {
        let key = first.to_ascii_uppercase();
        let line = tokens[index].line;
        let error = |message: String| PassOverError { line, message };
        match key.as_str() {
            "MACRO" | "SITE" => {
                let name = word(index + 1).ok_or_else(|| error(format!("{key} without a name")))?;
                index = end_of_block(&tokens, text, index + 2, name)
                    .ok_or_else(|| error(format!("{key} {name} has no END {name}")))?;
            }
            "UNITS" => {
                index = pass_over_units(&tokens, text, index + 1, &mut blanked)?;
            }
            "END" => break,
            _ if READ_SIMPLE.contains(&key.as_str()) => {
                index = end_of_statement(&tokens, text, index)
                    .ok_or_else(|| error(format!("{key} has no closing semicolon")))?;
            }
            "PROPERTYDEFINITIONS" => {
                let end = end_of_block(&tokens, text, index + 1, "PROPERTYDEFINITIONS")
                    .ok_or_else(|| error(format!("{key} has no END PROPERTYDEFINITIONS")))?;
                blanked.push((tokens[index].start, tokens[end - 1].end));
                index = end;
            }
            "LAYER" | "VIA" | "VIARULE" => {
                let name = word(index + 1).ok_or_else(|| error(format!("{key} without a name")))?;
                let end = end_of_block(&tokens, text, index + 2, name)
                    .ok_or_else(|| error(format!("{key} {name} has no END {name}")))?;
                blanked.push((tokens[index].start, tokens[end - 1].end));
                index = end;
            }
            "NAMESCASESENSITIVE" | "USEMINSPACING" | "CLEARANCEMEASURE" | "MANUFACTURINGGRID" => {
                let end = end_of_statement(&tokens, text, index)
                    .ok_or_else(|| error(format!("{key} has no closing semicolon")))?;
                let words: Vec<String> = (index + 1..end - 1)
                    .filter_map(word)
                    .map(str::to_ascii_uppercase)
                    .collect();
                let words: Vec<&str> = words.iter().map(String::as_str).collect();
                let legal = match key.as_str() {
                    "NAMESCASESENSITIVE" => matches!(words.as_slice(), ["ON" | "OFF"]),
                    "USEMINSPACING" => matches!(words.as_slice(), ["OBS" | "PIN", "ON" | "OFF"]),
                    "CLEARANCEMEASURE" => matches!(words.as_slice(), ["MAXXY" | "EUCLIDEAN"]),
                    _ => matches!(words.as_slice(), [value] if is_number(value)),
                };
                if !legal {
                    return Err(error(format!(
                        "{key} {} is not a {key} statement",
                        words.join(" ")
                    )));
                }
                blanked.push((tokens[index].start, tokens[end - 1].end));
                index = end;
            }
            _ => break,
        }
    }

    // Blank the statements, keeping line breaks
    let mut bytes = text.as_bytes().to_vec();
    for (start, end) in blanked {
        for byte in &mut bytes[start..end] {
            if *byte != b'\n' && *byte != b'\r' {
                *byte = b' ';
            }
        }
    }
    Ok(String::from_utf8(bytes).expect("blanking whole tokens keeps UTF-8"))
}

/// The index after the statement's first semicolon.
fn end_of_statement(tokens: &[Token], text: &str, from: usize) -> Option<usize> {
    (from..tokens.len())
        .find(|&index| &text[tokens[index].start..tokens[index].end] == ";")
        .map(|index| index + 1)
}

/// The index after `END name`.
fn end_of_block(tokens: &[Token], text: &str, from: usize, name: &str) -> Option<usize> {
    let word = |index: usize| &text[tokens[index].start..tokens[index].end];
    (from..tokens.len().saturating_sub(1))
        .find(|&index| word(index).eq_ignore_ascii_case("END") && word(index + 1) == name)
        .map(|index| index + 2)
}

/// Blanks the unit lines of a UNITS block and returns the index after its END UNITS.
fn pass_over_units(
    tokens: &[Token],
    text: &str,
    from: usize,
    blanked: &mut Vec<(usize, usize)>,
) -> Result<usize, PassOverError> {
    let word = |index: usize| tokens.get(index).map(|token| &text[token.start..token.end]);
    let mut index = from;
    loop {
        let Some(first) = word(index) else {
            let line = tokens[from - 1].line;
            return Err(PassOverError {
                line,
                message: "UNITS has no END UNITS".to_string(),
            });
        };
        let key = first.to_ascii_uppercase();
        let line = tokens[index].line;
        if key == "END" {
            return Ok(index + 2);
        }
        let Some(&(_, unit)) = PASSED_OVER_UNITS.iter().find(|(name, _)| *name == key) else {
            // Leave DATABASE and anything else to lef21
            index = end_of_statement(tokens, text, index).ok_or(PassOverError {
                line,
                message: format!("UNITS line {key} has no closing semicolon"),
            })?;
            continue;
        };
        let legal = word(index + 1).is_some_and(|given| given.eq_ignore_ascii_case(unit))
            && word(index + 2).is_some_and(is_number)
            && word(index + 3) == Some(";");
        if !legal {
            return Err(PassOverError {
                line,
                message: format!("UNITS line {key} must read {key} {unit} value ;"),
            });
        }
        blanked.push((tokens[index].start, tokens[index + 3].end));
        index += 4;
    }
}

fn is_number(word: &str) -> bool {
    !word.is_empty() && word.parse::<f64>().is_ok_and(f64::is_finite)
}
