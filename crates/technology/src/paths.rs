// Kit file locations

use std::env;
use std::path::PathBuf;

use crate::TechError;

/// `$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech`
pub fn default_tech_path() -> Result<PathBuf, TechError> {
    let (root, kit) = kit_from_environment()?;
    Ok(root
        .join(&kit)
        .join("libs.tech")
        .join("magic")
        .join(format!("{kit}.tech")))
}

/// `$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc`
pub fn default_deck_path() -> Result<PathBuf, TechError> {
    let (root, kit) = kit_from_environment()?;
    Ok(root
        .join(&kit)
        .join("libs.tech")
        .join("klayout")
        .join("drc")
        .join(format!("{kit}_mr.drc")))
}

fn kit_from_environment() -> Result<(PathBuf, String), TechError> {
    let root = variable("PDK_ROOT")?;
    let kit = variable("PDK")?;
    Ok((PathBuf::from(root), kit))
}

fn variable(name: &str) -> Result<String, TechError> {
    match env::var(name) {
        Ok(value) if !value.trim().is_empty() => Ok(value),
        _ => Err(TechError::MissingVariable {
            name: name.to_string(),
        }),
    }
}
