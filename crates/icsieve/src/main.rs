// icsieve command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use icsieve::cells::{expected_cells, input_files};
use icsieve::{InputError, Report};
use technology::MagicTech;

/// Checks for SKY130 standard-cell libraries: faults that a cell checked alone does not show.
///
/// Each command prints one line per finding on standard output, and its progress on standard
/// error. The exit status is 0 when nothing was found, 1 on any finding, and 2 when an input is
/// missing or cannot be read, when a listed cell has no file, or when nothing was checked.
#[derive(Parser)]
#[command(name = "icsieve", version)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Lists every structure name that a GDS file holds more than once with different contents.
    Names {
        /// The merged GDS file.
        gds: PathBuf,
        /// Library TOML or LEF file whose cells must all be structures of the file.
        #[arg(long)]
        cells: Option<PathBuf>,
    },
    /// Checks every vertex, path point, reference origin and label against the manufacturing grid.
    ///
    /// The grid is the gridlimit of the tech file's gdsii output style.
    Grid {
        /// GDS files, or folders that hold NAME.gds for every listed cell.
        #[arg(required = true)]
        inputs: Vec<PathBuf>,
        #[command(flatten)]
        library: Library,
    },
    /// Checks that each device's netlisted model is the one that extraction gives it.
    ///
    /// The tech file's `device msubcircuit` lines of the default extract style give the name that
    /// each Magic type extracts as, with their width conditions. Every device is taken as drawn
    /// under areaid.standardc, as in a standard cell, unless --outside-standard-cell is given.
    /// M elements may name models by the short names of the kit's CDL, such as nfet_01v8. Sizes
    /// are in micrometres, so w=0.36u is a unit-scale error and w=360000u is 0.36 um.
    Models {
        /// SPICE or CDL netlists, or folders that hold NAME.cdl for every listed cell.
        #[arg(required = true)]
        inputs: Vec<PathBuf>,
        #[command(flatten)]
        library: Library,
        /// Take devices as drawn outside areaid.standardc.
        #[arg(long)]
        outside_standard_cell: bool,
    },
}

/// The tech file and the cell list of the commands that read folders.
#[derive(clap::Args)]
struct Library {
    /// Magic tech file [default: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech]
    #[arg(long)]
    tech: Option<PathBuf>,
    /// Library TOML or LEF file that lists the cells of a folder.
    #[arg(long, default_value = "cells/library.toml")]
    cells: PathBuf,
}

fn read_tech(path: Option<PathBuf>) -> Result<MagicTech, InputError> {
    let path = match path {
        Some(path) => path,
        None => technology::default_tech_path()?,
    };
    Ok(MagicTech::read(&path)?)
}

fn run(command: Command) -> Result<(Report, String), InputError> {
    match command {
        Command::Names { gds, cells } => {
            let expected = cells.as_deref().map(expected_cells).transpose()?;
            eprintln!("icsieve names: reading {}", gds.display());
            let report = icsieve::names::check_names(&gds, expected.as_deref())?;
            let summary = format!("checked {} structure names", report.subjects);
            Ok((report, summary))
        }
        Command::Grid { inputs, library } => {
            let tech = read_tech(library.tech)?;
            let files = input_files(&inputs, &library.cells, "gds")?;
            let paths: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
            let report = icsieve::grid::check_grid(&paths, tech.grid_nm())?;
            let summary = format!(
                "checked {} structures in {} files on a {} nm grid",
                report.subjects,
                files.len(),
                tech.grid_nm()
            );
            Ok((report, summary))
        }
        Command::Models {
            inputs,
            library,
            outside_standard_cell,
        } => {
            let tech = read_tech(library.tech)?;
            let files = input_files(&inputs, &library.cells, "cdl")?;
            let paths: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
            let (report, counts) =
                icsieve::models::check_models(&paths, &tech, !outside_standard_cell)?;
            let summary = format!(
                "checked {} devices in {} files; not checked are {} devices of classes without size conditions (such as rsubcircuit), {} calls of the netlists' own subcircuits and {} elements that are no M or X (resistors, capacitors, sources)",
                counts.devices,
                files.len(),
                counts.unpredicted,
                counts.calls,
                counts.others
            );
            Ok((report, summary))
        }
    }
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let name = match &arguments.command {
        Command::Names { .. } => "names",
        Command::Grid { .. } => "grid",
        Command::Models { .. } => "models",
    };
    match run(arguments.command) {
        Err(error) => {
            eprintln!("icsieve {name}: {error}");
            ExitCode::from(2)
        }
        Ok((report, summary)) => {
            for finding in &report.findings {
                println!("{finding}");
            }
            eprintln!(
                "icsieve {name}: {summary}; {} findings",
                report.findings.len()
            );
            if report.subjects == 0 {
                eprintln!("icsieve {name}: nothing was checked");
                ExitCode::from(2)
            } else if report.findings.is_empty() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            }
        }
    }
}
