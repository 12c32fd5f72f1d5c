// Cell list

use crate::template::nanometres;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLibrary {
    cell: Vec<RawCell>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCell {
    name: String,
    family: String,
    sites: i64,
    ports: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<String>,
    function: String,
    nfet: Option<RawDevice>,
    pfet: Option<RawDevice>,
    b1_nfet: Option<RawDevice>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    width: f64,
    length: f64,
}

/// A device size in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Device {
    pub width: i64,
    pub length: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Family {
    Inverter,
    Buffer,
    Nand,
    AndOrInvert,
    Tie,
    Tap,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellSpec {
    pub name: String,
    pub family: Family,
    pub sites: i64,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub function: String,
    pub nfet: Option<Device>,
    pub pfet: Option<Device>,
    pub b1_nfet: Option<Device>,
}

impl CellSpec {
    /// The ports that the LEF carries: every port but the wells, in the schematic's order.
    pub fn lef_ports(&self) -> Vec<&str> {
        self.ports
            .iter()
            .map(String::as_str)
            .filter(|port| *port != "VNB" && *port != "VPB")
            .collect()
    }

    /// The first output, for a cell that drives one.
    pub fn output(&self) -> Result<&str, String> {
        self.outputs
            .first()
            .map(String::as_str)
            .ok_or_else(|| format!("{} has no output", self.name))
    }

    pub fn nfet(&self) -> Result<Device, String> {
        self.nfet
            .ok_or_else(|| format!("{} has no nfet size", self.name))
    }

    pub fn pfet(&self) -> Result<Device, String> {
        self.pfet
            .ok_or_else(|| format!("{} has no pfet size", self.name))
    }

    pub fn b1_nfet(&self) -> Result<Device, String> {
        self.b1_nfet
            .ok_or_else(|| format!("{} has no b1_nfet size", self.name))
    }
}

fn device(raw: Option<RawDevice>) -> Result<Option<Device>, String> {
    raw.map(|raw| {
        Ok(Device {
            width: nanometres(raw.width)?,
            length: nanometres(raw.length)?,
        })
    })
    .transpose()
}

pub fn read_library(path: &Path) -> Result<Vec<CellSpec>, String> {
    let text =
        std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_library(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_library(text: &str) -> Result<Vec<CellSpec>, String> {
    let raw: RawLibrary = toml::from_str(text).map_err(|error| error.to_string())?;
    let mut cells = Vec::new();
    for cell in raw.cell {
        let family = match cell.family.as_str() {
            "inverter" => Family::Inverter,
            "buffer" => Family::Buffer,
            "nand" => Family::Nand,
            "aoi21" => Family::AndOrInvert,
            "tie" => Family::Tie,
            "tap" => Family::Tap,
            other => return Err(format!("{}: unknown family {other}", cell.name)),
        };
        if cell.sites < 1 {
            return Err(format!("{}: {} sites", cell.name, cell.sites));
        }
        for pin in cell.inputs.iter().chain(&cell.outputs) {
            if !cell.ports.contains(pin) {
                return Err(format!("{}: pin {pin} is not among its ports", cell.name));
            }
        }
        cells.push(CellSpec {
            name: cell.name,
            family,
            sites: cell.sites,
            ports: cell.ports,
            inputs: cell.inputs,
            outputs: cell.outputs,
            function: cell.function,
            nfet: device(cell.nfet)?,
            pfet: device(cell.pfet)?,
            b1_nfet: device(cell.b1_nfet)?,
        });
    }
    if cells.is_empty() {
        return Err("no cells".to_string());
    }
    Ok(cells)
}
