// Expected cells and input files

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::InputError;

#[derive(Deserialize)]
struct Library {
    cell: Vec<Entry>,
}

#[derive(Deserialize)]
struct Entry {
    name: String,
}

/// The cells that a list names: the `[[cell]]` tables of a library TOML file, or the MACROs of a LEF file.
pub fn expected_cells(list: &Path) -> Result<Vec<String>, InputError> {
    let names = if list.extension().is_some_and(|extension| extension == "lef") {
        formats::read_lef(list)?
            .macros
            .into_iter()
            .map(|cell| cell.name)
            .collect::<Vec<_>>()
    } else {
        let text = std::fs::read_to_string(list)
            .map_err(|error| InputError(format!("cannot read {}: {error}", list.display())))?;
        let library: Library = toml::from_str(&text)
            .map_err(|error| InputError(format!("{}: {error}", list.display())))?;
        library.cell.into_iter().map(|cell| cell.name).collect()
    };
    if names.is_empty() {
        return Err(InputError(format!("{} lists no cells", list.display())));
    }
    Ok(names)
}

/// Each input file as it is, and for each folder the file `NAME.EXTENSION` of every listed cell.
///
/// A folder needs the list, and a listed cell with no file is an error.
pub fn input_files(
    inputs: &[PathBuf],
    list: &Path,
    extension: &str,
) -> Result<Vec<PathBuf>, InputError> {
    let mut files = Vec::new();
    for input in inputs {
        if !input.is_dir() {
            if !input.is_file() {
                return Err(InputError(format!("{} does not exist", input.display())));
            }
            files.push(input.clone());
            continue;
        }
        for name in expected_cells(list)? {
            let file = input.join(format!("{name}.{extension}"));
            if !file.is_file() {
                return Err(InputError(format!(
                    "{} lists {name}, but {} does not exist",
                    list.display(),
                    file.display()
                )));
            }
            files.push(file);
        }
    }
    Ok(files)
}
