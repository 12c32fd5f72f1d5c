// icsv-char

use characterizer::deck::Bench;
use characterizer::input;
use characterizer::liberty;
use characterizer::run::{self, Job};
use characterizer::tables;
use characterizer::verilog;
use clap::builder::RangedU64ValueParser;
use clap::{ArgAction, Parser};
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

/// Characterises the icsv cells at every corner and writes their Liberty and Verilog.
///
/// The corners are those of signoff/icsv.limits.toml. Each cell is simulated with ngspice on
/// OUT/extracted/NAME.spice, in its own folder under OUT/char. The libraries go to OUT/lib and
/// the Verilog to OUT/verilog. Run it from the project folder, as it reads cells/library.toml,
/// cells/characterise.toml, template/icsv.toml and signoff/icsv.limits.toml from there. The exit
/// status is 0 when every view was written, 1 when a run or a view failed, and 2 when an input is
/// missing or wrong.
#[derive(Parser)]
#[command(name = "icsv-char", version)]
struct Options {
    /// Folder that holds the extracted netlists and receives the views.
    #[arg(long, default_value = "build")]
    out: PathBuf,
    /// Simulations that run at once [default: the number of cores]
    #[arg(long, value_parser = RangedU64ValueParser::<usize>::new().range(1..))]
    jobs: Option<usize>,
    /// Cells to characterise, separated by commas [default: every cell of cells/library.toml]
    #[arg(long, value_delimiter = ',', action = ArgAction::Set, value_name = "CELL,...")]
    cells: Option<Vec<String>>,
}

fn models() -> Result<PathBuf, String> {
    let root = env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = env::var("PDK").map_err(|_| "PDK is not set".to_string())?;
    let path = Path::new(&root)
        .join(&kit)
        .join("libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(format!("no combined models at {}", path.display()));
    }
    Ok(path)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Lists one job for each cell and corner.
fn jobs(options: &Options) -> Result<Vec<Job>, String> {
    let cells = input::cells(Path::new("cells/library.toml"))?;
    let site_area = input::site_area(Path::new("template/icsv.toml"))?;
    let settings = input::settings(Path::new("cells/characterise.toml"))?;
    let corners = input::corners(Path::new("signoff/icsv.limits.toml"))?;
    let models = models()?;

    let chosen: Vec<_> = match &options.cells {
        None => cells,
        Some(names) => {
            for name in names {
                if !cells.iter().any(|cell| &cell.name == name) {
                    return Err(format!("{name} is not in cells/library.toml"));
                }
            }
            cells
                .into_iter()
                .filter(|cell| names.contains(&cell.name))
                .collect()
        }
    };

    let mut jobs = Vec::new();
    for cell in &chosen {
        let netlist = options
            .out
            .join("extracted")
            .join(format!("{}.spice", cell.name));
        let ports = input::netlist_ports(&netlist, &cell.name)?;
        if ports != cell.ports {
            return Err(format!(
                "{}: ports {:?} differ from cells/library.toml",
                netlist.display(),
                ports
            ));
        }
        let grid = if cell.inputs.is_empty() {
            None
        } else {
            Some(settings.grid_for(&cell.name)?)
        };
        let plan = tables::plan(cell, grid)?;
        let netlist = fs::canonicalize(&netlist)
            .map_err(|error| format!("{}: {error}", netlist.display()))?;
        for corner in &corners {
            let folder = options.out.join("char").join(&corner.name).join(&cell.name);
            jobs.push(Job {
                cell: cell.clone(),
                corner: corner.clone(),
                plan: plan.clone(),
                bench: Bench {
                    cell: cell.name.clone(),
                    corner: corner.clone(),
                    models: models.clone(),
                    netlist: netlist.clone(),
                    ports: ports.clone(),
                    inputs: cell.inputs.clone(),
                    outputs: cell.outputs.clone(),
                    points: plan.points.clone(),
                    leakage_states: plan.leakage_states.clone(),
                },
                folder,
                area_um2: f64::from(cell.sites) * site_area,
                capacitance_entry: settings.capacitance,
            });
        }
    }
    if jobs.is_empty() {
        return Err("no cell to characterise".to_string());
    }
    Ok(jobs)
}

fn main() -> ExitCode {
    let started = Instant::now();
    let options = Options::parse();
    let workers = options
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()));
    let jobs = match jobs(&options) {
        Ok(jobs) => jobs,
        Err(message) => {
            eprintln!("icsv-char: {message}");
            return ExitCode::from(2);
        }
    };
    let corners = input::corners(Path::new("signoff/icsv.limits.toml")).unwrap();
    let specify = input::settings(Path::new("cells/characterise.toml"))
        .unwrap()
        .specify;

    // Simulate every cell at every corner
    eprintln!("icsv-char: {} runs on {workers} workers", jobs.len());
    let order: Vec<String> = jobs.iter().map(|job| job.cell.name.clone()).collect();
    let results = run::run_all(Path::new("ngspice"), jobs, workers);
    let mut failed = false;
    for (job, result) in &results {
        if let Err(message) = result {
            eprintln!(
                "icsv-char: {} at {}: {message}",
                job.cell.name, job.corner.name
            );
            failed = true;
        }
    }
    if failed {
        return ExitCode::from(1);
    }

    // One library for each corner, in the order of cells/library.toml and not of finishing
    for (number, corner) in corners.iter().enumerate() {
        let finished: Vec<_> = results
            .iter()
            .filter(|(job, _)| job.corner == *corner)
            .map(|(_, result)| result.clone().unwrap())
            .collect();
        let cells = run::in_order(finished, &order);
        let name = format!("icsv_{}", corner.name);
        let text = match liberty::write_library(&name, corner, &cells) {
            Ok(text) => text,
            Err(message) => {
                eprintln!("icsv-char: {name}: {message}");
                return ExitCode::from(1);
            }
        };
        let path = options.out.join("lib").join(format!("{name}.lib"));
        if let Err(message) = write(&path, &text) {
            eprintln!("icsv-char: {message}");
            return ExitCode::from(1);
        }
        eprintln!("icsv-char: wrote {}", path.display());

        // Verilog delays come from the first corner's tables
        if number == 0 {
            for cell in &cells {
                let path = options.out.join("verilog").join(format!("{}.v", cell.name));
                let result = verilog::write_cell(cell, (specify.transition, specify.load))
                    .map_err(|message| message.to_string())
                    .and_then(|text| write(&path, &text));
                if let Err(message) = result {
                    eprintln!("icsv-char: {}: {message}", cell.name);
                    return ExitCode::from(1);
                }
                eprintln!("icsv-char: wrote {}", path.display());
            }
        }
    }
    eprintln!(
        "icsv-char: finished in {:.0} s",
        started.elapsed().as_secs_f64()
    );
    ExitCode::SUCCESS
}
