// icsieve command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use formats::{GdsFile, LefMacro, LefSite};
use icsieve::abut::{check_abut, load_cells, write_rows, Site};
use icsieve::access::AccessRules;
use icsieve::cells::{expected_cells, input_files};
use icsieve::lefgds::{Layout, LefGdsLayers};
use icsieve::seam::SeamRules;
use icsieve::{InputError, Report};
use technology::{KlayoutDeck, MagicTech, TechLef, Tracks};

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
    /// Compares LEF abstracts with their layouts.
    ///
    /// SIZE must equal the layout's areaid.standardc box, and its boundary where one is drawn, and
    /// be a whole number of the macro's SITE. Each PIN shape on li1 or met1 must lie inside drawn
    /// metal of that layer on a net that carries a label of the pin's name, the nets joined through
    /// licon and mcon. Every drawn li1 and met1 shape must lie under a PIN or an OBS of its layer. Given two files, every macro of the LEF is checked against the structure of
    /// its name; given two folders, NAME.lef and NAME.gds of every listed cell.
    Lefgds {
        /// LEF file, or a folder that holds NAME.lef for every listed cell.
        lef: PathBuf,
        /// GDS file, or a folder that holds NAME.gds for every listed cell.
        gds: PathBuf,
        #[command(flatten)]
        library: Library,
        /// LEF file that defines the sites the macros stand on.
        #[arg(long, default_value = "lef/icsv_site.lef")]
        site_lef: PathBuf,
    },
    /// Lists every signal pin that no track crossing can reach with an mcon.
    ///
    /// A crossing is an li1 track (the tracks file's li1 X line) over a met1 track (its met1 Y
    /// line), taken in the macro's own coordinates. A pin passes when at one crossing some
    /// li1-mcon-met1 via of the technology LEF has its li1 inside the pin's li1 and its met1 at
    /// least met1.2 from the met1 of every other pin and of the obstructions. A pin with met1 also
    /// passes where a crossing lies on its met1. Power and ground pins are the rails and are not
    /// checked.
    Access {
        /// LEF files, or folders that hold NAME.lef for every listed cell.
        #[arg(required = true)]
        inputs: Vec<PathBuf>,
        #[command(flatten)]
        library: Library,
        /// Tracks file with lines `LAYER X|Y OFFSET PITCH` (OpenLane's tracks.info) or
        /// `make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D` (a flow platform's
        /// make_tracks.tcl), in micrometres, either form or both.
        #[arg(long)]
        tracks: PathBuf,
        /// Technology LEF with the vias [default: $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
        #[arg(long)]
        tech_lef: Option<PathBuf>,
        /// List each crossing on a checked pin's li1 on standard error, with the best via there.
        #[arg(long)]
        crossings: bool,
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

// The macros of LEF files, or of NAME.lef in a folder for every listed cell
fn read_macros(
    command: &str,
    inputs: &[PathBuf],
    list: &Path,
) -> Result<(Vec<LefMacro>, Vec<LefSite>), InputError> {
    let mut macros = Vec::new();
    let mut sites = Vec::new();
    for input in inputs {
        let listed = input.is_dir();
        for file in input_files(std::slice::from_ref(input), list, "lef")? {
            eprintln!("icsieve {command}: reading {}", file.display());
            let library = formats::read_lef(&file)?;
            sites.extend(library.sites);
            if !listed {
                macros.extend(library.macros);
                continue;
            }
            let name = file
                .file_stem()
                .unwrap_or_default()
                .to_string_lossy()
                .to_string();
            let Some(cell) = library.macros.into_iter().find(|cell| cell.name == name) else {
                return Err(InputError(format!(
                    "{} has no MACRO {name}",
                    file.display()
                )));
            };
            macros.push(cell);
        }
    }
    Ok((macros, sites))
}

fn run_lefgds(
    lef: PathBuf,
    gds: PathBuf,
    library: Library,
    site_lef: PathBuf,
) -> Result<(Report, String), InputError> {
    let tech = read_tech(library.tech)?;
    let layers = LefGdsLayers::read(&tech)?;
    if lef.is_dir() != gds.is_dir() {
        return Err(InputError(format!(
            "{} and {} must both be files or both be folders",
            lef.display(),
            gds.display()
        )));
    }
    let (macros, mut sites) = read_macros("lefgds", std::slice::from_ref(&lef), &library.cells)?;
    sites.extend(formats::read_lef(&site_lef)?.sites);

    // Each macro's structure, from its own file in a folder or from the one file
    let mut files: Vec<(PathBuf, GdsFile)> = Vec::new();
    let mut report = Report::default();
    let mut unchecked = Vec::new();
    let mut pins = 0;
    for cell in &macros {
        let path = if gds.is_dir() {
            gds.join(format!("{}.gds", cell.name))
        } else {
            gds.clone()
        };
        if !files.iter().any(|(loaded, _)| *loaded == path) {
            if !path.is_file() {
                return Err(InputError(format!("{} does not exist", path.display())));
            }
            eprintln!("icsieve lefgds: reading {}", path.display());
            files.push((path.clone(), formats::read_gds(&path)?));
        }
        let file = &files.iter().find(|(loaded, _)| *loaded == path).unwrap().1;
        let Some((index, _)) = file.cells_named(&cell.name).next() else {
            return Err(InputError(format!(
                "{} has no structure {}",
                path.display(),
                cell.name
            )));
        };
        let (shapes, labels) = file
            .flattened_with_labels(index)
            .map_err(|message| InputError(format!("{}: {message}", path.display())))?;
        let check = icsieve::lefgds::check_cell(cell, &Layout { shapes, labels }, &sites, &layers)?;
        report.subjects += 1;
        report.findings.extend(check.findings);
        pins += check.pins;
        unchecked.extend(
            check
                .unchecked
                .into_iter()
                .map(|pin| format!("{} {pin}", cell.name)),
        );
    }
    let mut summary = format!("checked {} cells with {pins} pins", report.subjects);
    if !unchecked.is_empty() {
        summary.push_str(&format!(
            "; not checked are the shapes of {} pins on layers other than li1 and met1, such as {}",
            unchecked.len(),
            unchecked
                .iter()
                .take(3)
                .cloned()
                .collect::<Vec<_>>()
                .join(", ")
        ));
    }
    Ok((report, summary))
}

fn run_access(
    inputs: Vec<PathBuf>,
    library: Library,
    tracks: PathBuf,
    tech_lef: Option<PathBuf>,
    crossings: bool,
) -> Result<(Report, String), InputError> {
    let tech = read_tech(library.tech)?;
    let tech_lef = match tech_lef {
        Some(path) => path,
        None => technology::default_tech_lef_path()?,
    };
    eprintln!(
        "icsieve access: reading {} and {}",
        tech_lef.display(),
        tracks.display()
    );
    let rules = AccessRules::read(&tech, &TechLef::read(&tech_lef)?, &Tracks::read(&tracks)?)?;
    let (macros, _) = read_macros("access", &inputs, &library.cells)?;
    let mut report = Report::default();
    let mut supplies = 0;
    let mut flipped = Vec::new();
    let mut upper = Vec::new();
    for cell in &macros {
        let result = icsieve::access::check_macro(cell, &rules, crossings)?;
        for line in &result.listing {
            eprintln!("icsieve access: {line}");
        }
        report.subjects += result.pins;
        report.findings.extend(result.findings);
        supplies += result.supplies;
        upper.extend(
            result
                .upper
                .iter()
                .map(|pin| format!("{} {pin}", cell.name)),
        );
        if result.flips_differ {
            flipped.push(cell.name.clone());
        }
    }
    let mut summary = format!(
        "checked {} signal pins of {} cells with {} vias; not checked are {supplies} power and ground pins",
        report.subjects,
        macros.len(),
        rules.vias.len()
    );
    if !upper.is_empty() {
        summary.push_str(&format!(
            "; not checked, as they have neither li1 nor met1, are {} signal pins: {}",
            upper.len(),
            upper.join(", ")
        ));
    }
    if !flipped.is_empty() {
        summary.push_str(&format!(
            "; checked only as placed N, as their crossings move when flipped, are {} cells such as {}",
            flipped.len(),
            flipped.iter().take(3).cloned().collect::<Vec<_>>().join(", ")
        ));
    }
    Ok((report, summary))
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
        Command::Lefgds {
            lef,
            gds,
            library,
            site_lef,
        } => run_lefgds(lef, gds, library, site_lef),
        Command::Access {
            inputs,
            library,
            tracks,
            tech_lef,
            crossings,
        } => run_access(inputs, library, tracks, tech_lef, crossings),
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
        Command::Lefgds { .. } => "lefgds",
        Command::Access { .. } => "access",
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
