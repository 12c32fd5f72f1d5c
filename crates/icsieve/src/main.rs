// icsieve command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use formats::{GdsFile, LefMacro, LefSite};
use icsieve::abut::{check_abut, load_cells, write_rows, Site};
use icsieve::access::AccessRules;
use icsieve::cells::{cell_list, expected_cells, input_files, list_needed};
use icsieve::lefgds::{Layout, LefGdsLayers};
use icsieve::seam::SeamRules;
use icsieve::{Finding, InputError, Report};
use technology::{KlayoutDeck, MagicTech, TechLef, Tracks};

/// Checks for SKY130 standard-cell libraries: faults that a cell checked alone does not show.
///
/// Each command prints one line per finding on standard output, and its progress and a summary
/// on standard error.
#[derive(Parser)]
#[command(name = "icsieve", version, after_help = EXIT_STATUS)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

/// The exit statuses, printed at the end of each command's help.
const EXIT_STATUS: &str = "Exit status:
  0  nothing was found
  1  one finding or more, one line each on standard output
  2  an input is missing, of the wrong kind or holds a line that cannot be parsed, a listed cell
     has no file, or nothing was checked";

/// The help text of --cells.
const CELLS_HELP: &str = "Cell list: a library TOML of [[cell]] tables with name = \"...\", a LEF whose MACROs are the cells, or a text file with one name a line [default: cells/library.toml where it exists]";

#[derive(Subcommand)]
enum Command {
    /// Lists every structure name that a GDS file holds more than once with different contents.
    #[command(after_help = EXIT_STATUS)]
    Names {
        /// The merged GDS file.
        gds: PathBuf,
        /// Cell list whose cells must all be structures of the file: a library TOML of [[cell]] tables with name = "...", a LEF whose MACROs are the cells, or a text file with one name a line.
        #[arg(long)]
        cells: Option<PathBuf>,
    },
    /// Checks every vertex, path point, reference origin and label against the manufacturing grid.
    ///
    /// The grid is the gridlimit of the tech file's gdsii output style.
    #[command(after_help = EXIT_STATUS)]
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
    #[command(after_help = EXIT_STATUS)]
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
    #[command(after_help = EXIT_STATUS)]
    Abut(AbutArguments),
    /// Compares LEF abstracts with their layouts.
    ///
    /// SIZE must equal the layout's areaid.standardc box, and its boundary where one is drawn, and
    /// be a whole number of the macro's SITE. Each PIN shape on li1 or met1 must lie inside drawn
    /// metal of that layer on a net that carries a label of the pin's name, the nets joined through
    /// licon and mcon. Every drawn li1 and met1 shape must lie under a PIN or an OBS of its layer. Given two files, every macro of the LEF is checked against the structure of
    /// its name; given two folders, NAME.lef and NAME.gds of every listed cell.
    #[command(after_help = EXIT_STATUS)]
    Lefgds {
        /// LEF file, or a folder that holds NAME.lef for every listed cell.
        lef: PathBuf,
        /// GDS file, or a folder that holds NAME.gds for every listed cell.
        gds: PathBuf,
        #[command(flatten)]
        library: Library,
        /// LEF file that defines the sites the macros stand on, such as a technology LEF [default: lef/icsv_site.lef where it exists]
        #[arg(long)]
        site_lef: Option<PathBuf>,
    },
    /// Lists every signal pin that no track crossing can reach with an mcon.
    ///
    /// A crossing is an li1 track (the tracks file's li1 X line) over a met1 track (its met1 Y
    /// line), taken in the macro's own coordinates. A pin passes when at one crossing some
    /// li1-mcon-met1 via of the technology LEF has its li1 inside the pin's li1 and its met1 at
    /// least met1.2 from the met1 of every other pin and of the obstructions. A pin with met1 also
    /// passes where a crossing lies on its met1. Power and ground pins are the rails and are not
    /// checked.
    #[command(after_help = EXIT_STATUS)]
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
    #[command(after_help = EXIT_STATUS)]
    Wells {
        /// The GDS file.
        gds: PathBuf,
        /// Magic tech file [default: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech]
        #[arg(long)]
        tech: Option<PathBuf>,
    },
}

/// The options of abut.
#[derive(clap::Args)]
struct AbutArguments {
    /// GDS files, or folders that hold NAME.gds for every listed cell.
    #[arg(required = true)]
    inputs: Vec<PathBuf>,
    #[command(flatten)]
    library: Library,
    /// The site, by its name in --site-lef.
    #[arg(long)]
    site: String,
    /// LEF file that defines the site, such as a technology LEF [default: lef/icsv_site.lef where it exists]
    #[arg(long)]
    site_lef: Option<PathBuf>,
    /// KLayout deck [default: $PDK_ROOT/$PDK/libs.tech/klayout/drc/$PDK_mr.drc]
    #[arg(long)]
    deck: Option<PathBuf>,
    /// The tap cell that --write puts at each end of a row, one of the listed cells.
    #[arg(long, default_value = "icsv_tap")]
    tap: String,
    /// Write every side-by-side pair as a row between two taps to this GDS file.
    #[arg(long)]
    write: Option<PathBuf>,
    /// Threads that check seams [default: the number of cores]
    #[arg(long)]
    jobs: Option<usize>,
}

/// The tech file and the cell list of the commands that read folders.
#[derive(clap::Args)]
struct Library {
    /// Magic tech file [default: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech]
    #[arg(long)]
    tech: Option<PathBuf>,
    #[arg(long, help = CELLS_HELP)]
    cells: Option<PathBuf>,
}

fn read_tech(path: Option<PathBuf>) -> Result<MagicTech, InputError> {
    let path = match path {
        Some(path) => path,
        None => technology::default_tech_path()?,
    };
    Ok(MagicTech::read(&path)?)
}

/// The project's own site LEF, read where `--site-lef` is not given and the file exists.
const DEFAULT_SITE_LEF: &str = "lef/icsv_site.lef";

fn site_lef_or_default(command: &str, given: Option<PathBuf>) -> Option<PathBuf> {
    given.or_else(|| {
        let default = PathBuf::from(DEFAULT_SITE_LEF);
        if !default.is_file() {
            return None;
        }
        eprintln!(
            "icsieve {command}: reading the site LEF {DEFAULT_SITE_LEF}, the default; --site-lef names another"
        );
        Some(default)
    })
}

fn site_names(sites: &[LefSite]) -> String {
    if sites.is_empty() {
        return "no SITE".to_string();
    }
    let names: Vec<&str> = sites.iter().map(|site| site.name.as_str()).collect();
    format!("SITE {}", names.join(", "))
}

fn read_site(path: Option<PathBuf>, name: &str) -> Result<(Site, PathBuf), InputError> {
    let Some(path) = site_lef_or_default("abut", path) else {
        return Err(InputError(format!(
            "--site {name} needs --site-lef LEF, a LEF file that defines it, such as the library's technology LEF; the default {DEFAULT_SITE_LEF} does not exist here"
        )));
    };
    let library = formats::read_lef(&path)?;
    let Some(site) = library.sites.iter().find(|site| site.name == name) else {
        return Err(InputError(format!(
            "{} (--site-lef) has no SITE {name} (--site); it holds {}",
            path.display(),
            site_names(&library.sites)
        )));
    };
    let site = Site {
        width: site.width,
        height: site.height,
    };
    Ok((site, path))
}

/// The cells of abut's list. A LEF list is read once, and refused when its macros stand on other
/// sites than `--site`.
fn abut_cells(list: &Path, site: &str, site_lef: &Path) -> Result<Vec<String>, InputError> {
    if list.extension().is_none_or(|extension| extension != "lef") {
        return expected_cells(list);
    }
    let library = formats::read_lef(list)?;
    let mut named: Vec<&str> = Vec::new();
    for cell in &library.macros {
        if !cell.site.is_empty() && !named.contains(&cell.site.as_str()) {
            named.push(&cell.site);
        }
    }
    if !named.is_empty() && !named.contains(&site) {
        return Err(InputError(format!(
            "the macros of {} stand on SITE {}, but --site is {site} from {}; give --site {} and a --site-lef that defines it",
            list.display(),
            named.join(", "),
            site_lef.display(),
            named[0]
        )));
    }
    if library.macros.is_empty() {
        return Err(InputError(format!("{} lists no cells", list.display())));
    }
    Ok(library.macros.into_iter().map(|cell| cell.name).collect())
}

// The macros of LEF files, or of NAME.lef in a folder for every listed cell
fn read_macros(
    command: &str,
    inputs: &[PathBuf],
    list: Option<&Path>,
    form: &str,
) -> Result<(Vec<LefMacro>, Vec<LefSite>), InputError> {
    let mut macros = Vec::new();
    let mut sites = Vec::new();
    for input in inputs {
        let listed = input.is_dir();
        for file in input_files(command, std::slice::from_ref(input), list, "lef", form)? {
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

// The LEF and the GDS given the wrong way round
fn check_order(lef: &Path, gds: &Path) -> Result<(), InputError> {
    use formats::FileKind;
    if formats::file_kind(lef) == FileKind::Gds && formats::file_kind(gds) == FileKind::Text {
        return Err(InputError(format!(
            "{} is a GDS stream and {} is text, so they are the wrong way round: icsieve lefgds LEF GDS",
            lef.display(),
            gds.display()
        )));
    }
    Ok(())
}

fn run_lefgds(
    lef: PathBuf,
    gds: PathBuf,
    library: Library,
    site_lef: Option<PathBuf>,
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
    check_order(&lef, &gds)?;
    let list = library.cells;
    let (macros, mut sites) = read_macros(
        "lefgds",
        std::slice::from_ref(&lef),
        list.as_deref(),
        "LEF_FOLDER GDS_FOLDER --cells LIST",
    )?;

    // Sites from the cells' own LEF, then from --site-lef
    let mut site_files = vec![lef.display().to_string()];
    if let Some(path) = site_lef_or_default("lefgds", site_lef) {
        sites.extend(formats::read_lef(&path)?.sites);
        site_files.push(format!("{} (--site-lef)", path.display()));
    }
    for cell in &macros {
        if !cell.site.is_empty() && !sites.iter().any(|site| site.name == cell.site) {
            return Err(InputError(format!(
                "{} stands on SITE {}, but {} {} {}; name a LEF that defines it with --site-lef, such as the library's technology LEF",
                cell.name,
                cell.site,
                site_files.join(" and "),
                if site_files.len() == 1 { "defines" } else { "define" },
                site_names(&sites)
            )));
        }
    }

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
    let mut summary = format!(
        "checked {} with {}",
        count(report.subjects, "cell", "cells"),
        count(pins, "pin", "pins")
    );
    if !unchecked.is_empty() {
        summary.push_str(&format!(
            "; not checked are the shapes of {} on layers other than li1 and met1, such as {}",
            count(unchecked.len(), "pin", "pins"),
            first_three(&unchecked)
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
        Some(path) => {
            eprintln!(
                "icsieve access: reading the technology LEF {}",
                path.display()
            );
            path
        }
        None => {
            let path = technology::default_tech_lef_path()?;
            eprintln!(
                "icsieve access: reading the technology LEF {}, the default, for its vias; --tech-lef names another",
                path.display()
            );
            path
        }
    };
    eprintln!("icsieve access: reading the tracks {}", tracks.display());
    let rules = AccessRules::read(&tech, &TechLef::read(&tech_lef)?, &Tracks::read(&tracks)?)?;
    let list = library.cells;
    let (macros, _) = read_macros(
        "access",
        &inputs,
        list.as_deref(),
        "LEF_FOLDER --cells LIST --tracks TRACKS",
    )?;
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
        "checked {} of {} with {}; not checked are {}",
        count(report.subjects, "signal pin", "signal pins"),
        count(macros.len(), "cell", "cells"),
        count(rules.vias.len(), "via", "vias"),
        count(supplies, "power and ground pin", "power and ground pins")
    );
    if !upper.is_empty() {
        summary.push_str(&format!(
            "; not checked, as they have neither li1 nor met1, are {}: {}",
            count(upper.len(), "signal pin", "signal pins"),
            upper.join(", ")
        ));
    }
    if !flipped.is_empty() {
        summary.push_str(&format!(
            "; checked only as placed N, as their crossings move when flipped, are {} such as {}",
            count(flipped.len(), "cell", "cells"),
            first_three(&flipped)
        ));
    }
    Ok((report, summary))
}

fn run_abut(arguments: AbutArguments) -> Result<(Report, String), InputError> {
    let AbutArguments {
        inputs,
        library,
        site: site_name,
        site_lef,
        deck,
        tap,
        write,
        jobs,
    } = arguments;
    let tech = read_tech(library.tech)?;
    let deck = match deck {
        Some(path) => KlayoutDeck::read(&path)?,
        None => KlayoutDeck::read_default()?,
    };
    let rules = SeamRules::read(&tech, &deck)?;

    // The list, the site and the tap, before any cell is read
    let Some(list) = cell_list("abut", library.cells) else {
        return Err(list_needed(
            "abut",
            &inputs[0],
            "GDS --cells LIST --site SITE --site-lef LEF",
        ));
    };
    let (site, site_file) = read_site(site_lef, &site_name)?;
    let expected = abut_cells(&list, &site_name, &site_file)?;
    if write.is_some() && !expected.contains(&tap) {
        return Err(InputError(format!(
            "the tap {tap} (--tap) is not one of the cells of {}, and --write puts a tap at each end of a row; name the library's tap cell with --tap",
            list.display()
        )));
    }

    let files = input_files(
        "abut",
        &inputs,
        Some(&list),
        "gds",
        "GDS --cells LIST --site SITE --site-lef LEF",
    )?;
    let cells = load_cells(&files, &expected, &rules)?;
    let jobs =
        jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |cores| cores.get()));
    let run = check_abut(&cells, &site, &rules, jobs).map_err(|InputError(message)| {
        InputError(format!(
            "{message}; the site is SITE {site_name} of {}, set by --site and --site-lef",
            site_file.display()
        ))
    })?;
    if let Some(path) = write {
        let rows = write_rows(&path, &cells, &tap, &site)?;
        eprintln!(
            "icsieve abut: wrote {} to {}",
            count(rows, "row", "rows"),
            path.display()
        );
    }
    let mut summary = format!(
        "checked {} in {} side by side ({}) and {} ({}) on {}",
        count(run.cells, "cell", "cells"),
        count(run.side_seams, "seam", "seams"),
        count(
            run.side_checks,
            "distinct pair of edges",
            "distinct pairs of edges"
        ),
        count(run.stackings, "stacking", "stackings"),
        count(
            run.window_checks,
            "distinct pair of windows",
            "distinct pairs of windows"
        ),
        count(jobs, "thread", "threads")
    );
    if !run.other_heights.is_empty() {
        summary.push_str(&format!(
            "; not placed, as they are not one site high: {}",
            run.other_heights.join(", ")
        ));
    }
    Ok((run.report, summary))
}

fn run(command: Command) -> Result<(Report, String), InputError> {
    match command {
        Command::Names { gds, cells } => {
            if gds.is_dir() {
                return Err(InputError(format!(
                    "{} is a folder; icsieve names takes one GDS file, such as a library's merged GDS, since a name can repeat only within one file",
                    gds.display()
                )));
            }
            let expected = cells.as_deref().map(expected_cells).transpose()?;
            eprintln!("icsieve names: reading {}", gds.display());
            let report = icsieve::names::check_names(&gds, expected.as_deref())?;
            let summary = format!(
                "checked {}",
                count(report.subjects, "structure name", "structure names")
            );
            Ok((report, summary))
        }
        Command::Grid { inputs, library } => {
            let tech = read_tech(library.tech)?;
            let list = library.cells;
            let files = input_files(
                "grid",
                &inputs,
                list.as_deref(),
                "gds",
                "FOLDER --cells LIST",
            )?;
            let paths: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
            let report = icsieve::grid::check_grid(&paths, tech.grid_nm())?;
            let summary = format!(
                "checked {} in {} on a {} nm grid",
                count(report.subjects, "structure", "structures"),
                count(files.len(), "file", "files"),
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
            let list = library.cells;
            let files = input_files(
                "models",
                &inputs,
                list.as_deref(),
                "cdl",
                "FOLDER --cells LIST",
            )?;
            let paths: Vec<&Path> = files.iter().map(PathBuf::as_path).collect();
            let (report, counts) =
                icsieve::models::check_models(&paths, &tech, !outside_standard_cell)?;
            let summary = format!(
                "checked {} in {}; not checked are {} of classes without size conditions (such as rsubcircuit), {} of the netlists' own subcircuits and {} other than M or X (resistors, capacitors, sources)",
                count(counts.devices, "device", "devices"),
                count(files.len(), "file", "files"),
                count(counts.unpredicted, "device", "devices"),
                count(counts.calls, "call", "calls"),
                count(counts.others, "element", "elements")
            );
            Ok((report, summary))
        }
        Command::Abut(arguments) => run_abut(arguments),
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
            let run = icsieve::wells::check_wells(&gds, &tech)?;
            let mut summary = format!(
                "checked {}",
                count(run.report.subjects, "arrangement", "arrangements")
            );
            if !run.lone.is_empty() {
                summary.push_str(&format!(
                    "; {} that place nothing, such as {}, are no subjects, since a lone cell is tapped by its row",
                    count(run.lone.len(), "top structure", "top structures"),
                    first_three(&run.lone)
                ));
            }
            if run.report.subjects == 0 {
                summary.push_str(
                    "; wells checks rows and blocks that place cells, such as the rows that icsieve abut --write lays or a routed block",
                );
            }
            Ok((run.report, summary))
        }
    }
}

/// The first three names of a list, for a summary.
fn first_three(names: &[String]) -> String {
    names.iter().take(3).cloned().collect::<Vec<_>>().join(", ")
}

/// A count with its noun, such as `1 finding` or `2 findings`.
fn count(number: usize, singular: &str, plural: &str) -> String {
    if number == 1 {
        format!("1 {singular}")
    } else {
        format!("{number} {plural}")
    }
}

/// The count of findings, by rule where there are any, such as `3 findings: npc.2 2, li.3 1`.
fn findings_by_rule(findings: &[Finding]) -> String {
    let total = count(findings.len(), "finding", "findings");
    if findings.is_empty() {
        return total;
    }
    let mut rules: Vec<(&str, usize)> = Vec::new();
    for finding in findings {
        match rules.iter_mut().find(|(rule, _)| *rule == finding.rule) {
            Some((_, number)) => *number += 1,
            None => rules.push((&finding.rule, 1)),
        }
    }
    rules.sort_by(|first, second| second.1.cmp(&first.1).then(first.0.cmp(second.0)));
    let parts: Vec<String> = rules
        .iter()
        .map(|(rule, number)| format!("{rule} {number}"))
        .collect();
    format!("{total}: {}", parts.join(", "))
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let name = match &arguments.command {
        Command::Names { .. } => "names",
        Command::Grid { .. } => "grid",
        Command::Models { .. } => "models",
        Command::Abut(_) => "abut",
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
                "icsieve {name}: {summary}; {}",
                findings_by_rule(&report.findings)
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

#[cfg(test)]
mod tests {
    use super::*;

    fn findings(rules: &[&str]) -> Vec<Finding> {
        rules
            .iter()
            .map(|rule| Finding {
                subject: "cell".to_string(),
                place: "(0.000, 0.000)".to_string(),
                rule: rule.to_string(),
                measured: "1".to_string(),
                required: "0".to_string(),
                cause: "test".to_string(),
            })
            .collect()
    }

    #[test]
    fn the_rule_with_more_findings_comes_first_in_either_order() {
        assert_eq!(
            findings_by_rule(&findings(&["li.3", "npc.2", "npc.2"])),
            "3 findings: npc.2 2, li.3 1"
        );
        assert_eq!(
            findings_by_rule(&findings(&["npc.2", "li.3", "li.3"])),
            "3 findings: li.3 2, npc.2 1"
        );
    }

    #[test]
    fn rules_with_equal_counts_go_by_name() {
        assert_eq!(
            findings_by_rule(&findings(&["nwell.2a", "li.3"])),
            "2 findings: li.3 1, nwell.2a 1"
        );
    }

    #[test]
    fn one_finding_and_none_are_counted_in_words() {
        assert_eq!(
            findings_by_rule(&findings(&["access"])),
            "1 finding: access 1"
        );
        assert_eq!(findings_by_rule(&[]), "0 findings");
        assert_eq!(count(1, "file", "files"), "1 file");
        assert_eq!(count(0, "file", "files"), "0 files");
        assert_eq!(count(2, "file", "files"), "2 files");
    }
}
