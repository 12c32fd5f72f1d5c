// Expected cells and input files

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::InputError;

/// The cell list read where `--cells` is not given and the file exists.
pub const DEFAULT_LIST: &str = "cells/library.toml";

/// The forms of a cell list, for help texts and messages.
pub const LIST_FORMS: &str = "a library TOML of [[cell]] tables with name = \"...\", a LEF whose MACROs are the cells, or a text file with one name a line";

#[derive(Deserialize)]
struct Library {
    cell: Vec<Entry>,
}

#[derive(Deserialize)]
struct Entry {
    name: String,
}

/// The list that `--cells` names, or the project's own list where it exists, which is then
/// named on standard error.
pub fn cell_list(command: &str, given: Option<PathBuf>) -> Option<PathBuf> {
    given.or_else(|| {
        let default = PathBuf::from(DEFAULT_LIST);
        if !default.is_file() {
            return None;
        }
        eprintln!("icsieve {command}: reading the cell list {DEFAULT_LIST}, the default; --cells names another");
        Some(default)
    })
}

/// The error for an input that needs a cell list when none was given or found.
pub fn list_needed(command: &str, input: &Path, form: &str) -> InputError {
    let what = if input.is_dir() {
        "a folder"
    } else {
        "a GDS file"
    };
    InputError(format!(
        "{} is {what}, so icsieve {command} needs --cells LIST (a library TOML, a LEF or one name a line) to know its cells: icsieve {command} {form}",
        input.display()
    ))
}

/// The cells that a list names.
///
/// A `.lef` file gives its MACROs and a `.toml` file its `[[cell]]` tables. Any other file holds
/// one name a line, with blank lines and `#` comments skipped.
pub fn expected_cells(list: &Path) -> Result<Vec<String>, InputError> {
    if list.is_dir() {
        return Err(InputError(format!(
            "{} is a folder, where --cells names a file: {LIST_FORMS}",
            list.display()
        )));
    }
    let extension = list
        .extension()
        .map(|extension| extension.to_string_lossy().to_lowercase());
    let names = match extension.as_deref() {
        Some("lef") => formats::read_lef(list)?
            .macros
            .into_iter()
            .map(|cell| cell.name)
            .collect::<Vec<_>>(),
        Some("toml") => {
            let text = read_text(list)?;
            let library: Library = toml::from_str(&text).map_err(|error| {
                let line = error
                    .span()
                    .map_or(String::new(), |span| {
                        format!(":{}", text[..span.start].matches('\n').count() + 1)
                    });
                InputError(format!(
                    "{}{line}: {}; a library TOML lists each cell as a [[cell]] table with name = \"...\"",
                    list.display(),
                    error.message()
                ))
            })?;
            library.cell.into_iter().map(|cell| cell.name).collect()
        }
        _ => names_by_line(list, &read_text(list)?)?,
    };
    if names.is_empty() {
        return Err(InputError(format!("{} lists no cells", list.display())));
    }
    Ok(names)
}

fn read_text(list: &Path) -> Result<String, InputError> {
    std::fs::read_to_string(list)
        .map_err(|error| InputError(format!("cannot read {}: {error}", list.display())))
}

// One name a line
fn names_by_line(list: &Path, text: &str) -> Result<Vec<String>, InputError> {
    let mut names = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if line.split_whitespace().count() > 1 || line.contains(['=', '[', ']', '"', ';']) {
            return Err(InputError(format!(
                "{}:{}: a cell list that is neither .toml nor .lef holds one cell name a line, not {line:?}",
                list.display(),
                index + 1
            )));
        }
        names.push(line.to_string());
    }
    Ok(names)
}

/// Each input file as it is, and for each folder the file `NAME.EXTENSION` of every listed cell.
///
/// A folder needs the list that `--cells` gives, or else the default list, and a listed cell with
/// no file is an error. `form` shows how the command is typed with a list, for the message when
/// there is none.
pub fn input_files(
    command: &str,
    inputs: &[PathBuf],
    list: Option<&Path>,
    extension: &str,
    form: &str,
) -> Result<Vec<PathBuf>, InputError> {
    let mut files = Vec::new();
    for input in inputs {
        if !input.is_dir() {
            if !input.exists() {
                return Err(InputError(format!("{} does not exist", input.display())));
            }
            files.push(input.clone());
            continue;
        }
        let Some(list) = cell_list(command, list.map(Path::to_path_buf)) else {
            return Err(list_needed(command, input, form));
        };
        for name in expected_cells(&list)? {
            let file = input.join(format!("{name}.{extension}"));
            if !file.is_file() {
                return Err(InputError(format!(
                    "{} lists {name}, but {} does not exist; name the list of {} with --cells",
                    list.display(),
                    file.display(),
                    input.display()
                )));
            }
            files.push(file);
        }
    }
    Ok(files)
}
