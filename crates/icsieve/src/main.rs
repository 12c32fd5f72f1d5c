// icsieve command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use icsieve::abut::{check_abut, load_cells, write_rows, Site};
use icsieve::cells::{expected_cells, input_files};
use icsieve::seam::SeamRules;
use icsieve::{InputError, Report};
use technology::{KlayoutDeck, MagicTech};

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
    /// Places every cell beside every cell and stacks every pair, and checks each seam.
    ///
    /// Side by side, each cell meets every cell and the tap in the four orientation pairs
    /// N|N, N|FN, FN|N and FN|FN. Stacked, each pair shares the bottom rail and the top rail in
    /// both X orientations at every whole-site offset at which the two overlap, the second cell
    /// flipped as rows are. Each seam is checked for rail continuity, for nwell, nsdm, psdm,
    /// diffusion, poly, npc, li1 and met1 width and spacing, and for nsdm over psdm. The rules
    /// come from the tech file and the KLayout deck. A cell's frame is its areaid.standardc box,
    /// and cells more than one site high are only listed.
    Abut {
        /// GDS files, or folders that hold NAME.gds for every listed cell.
        #[arg(required = true)]
        inputs: Vec<PathBuf>,
        #[command(flatten)]
        library: Library,
        /// The site, by its name in --site-lef.
        #[arg(long)]
        site: String,
        /// LEF file that defines the site.
        #[arg(long, default_value = "lef/icsv_site.lef")]
        site_lef: PathBuf,
        /// KLayout deck [default: $PDK_ROOT/$PDK/libs.tech/klayout/drc/$PDK_mr.drc]
        #[arg(long)]
        deck: Option<PathBuf>,
        /// The tap cell that --write puts at each end of a row.
        #[arg(long, default_value = "icsv_tap")]
        tap: String,
        /// Write every side-by-side pair as a row between two taps to this GDS file.
        #[arg(long)]
        write: Option<PathBuf>,
        /// Threads that check seams [default: the number of cores]
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Checks that every diffusion lies within reach of a tap of its well and every nwell has a tap.
    ///
    /// The subjects are the top structures that place other structures, such as rows and routed
    /// blocks. A tap counts where its licon lies under li1. The reach is built as the tech file's
    /// drc output style builds ptap_reach and ntap_reach, the tap licons grown in steps with the
    /// well mask applied after each step, so it is a square that never crosses a well edge.
    Wells {
        /// The GDS file.
        gds: PathBuf,
        /// Magic tech file [default: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech]
        #[arg(long)]
        tech: Option<PathBuf>,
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

fn read_site(path: &Path, name: &str) -> Result<Site, InputError> {
    let library = formats::read_lef(path)?;
    let Some(site) = library.sites.iter().find(|site| site.name == name) else {
        return Err(InputError(format!("{} has no SITE {name}", path.display())));
    };
    Ok(Site {
        width: site.width,
        height: site.height,
    })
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
        Command::Abut {
            inputs,
            library,
            site,
            site_lef,
            deck,
            tap,
            write,
            jobs,
        } => {
            let tech = read_tech(library.tech)?;
            let deck = match deck {
                Some(path) => KlayoutDeck::read(&path)?,
                None => KlayoutDeck::read_default()?,
            };
            let rules = SeamRules::read(&tech, &deck)?;
            let site = read_site(&site_lef, &site)?;
            let expected = expected_cells(&library.cells)?;
            let files = input_files(&inputs, &library.cells, "gds")?;
            let cells = load_cells(&files, &expected, &rules)?;
            let jobs = jobs.unwrap_or_else(|| {
                std::thread::available_parallelism().map_or(1, |cores| cores.get())
            });
            let run = check_abut(&cells, &site, &rules, jobs)?;
            if let Some(path) = write {
                let rows = write_rows(&path, &cells, &tap, &site)?;
                eprintln!("icsieve abut: wrote {rows} rows to {}", path.display());
            }
            let mut summary = format!(
                "checked {} cells in {} seams side by side ({} distinct pairs of edges) and {} stackings ({} distinct pairs of windows) on {jobs} threads",
                run.cells, run.side_seams, run.side_checks, run.stackings, run.window_checks
            );
            if !run.other_heights.is_empty() {
                summary.push_str(&format!(
                    "; not placed, as they are not one site high: {}",
                    run.other_heights.join(", ")
                ));
            }
            Ok((run.report, summary))
        }
        Command::Wells { gds, tech } => {
            let tech = read_tech(tech)?;
            eprintln!("icsieve wells: reading {}", gds.display());
            let report = icsieve::wells::check_wells(&gds, &tech)?;
            let summary = format!("checked {} arrangements", report.subjects);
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
        Command::Abut { .. } => "abut",
        Command::Wells { .. } => "wells",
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
