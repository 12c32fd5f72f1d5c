// ngspice runs

use crate::deck::{self, Bench};
use crate::input::{CellEntry, Entry};
use crate::measure::{self, Event, Probes, Waveform};
use crate::model::{CellResult, Corner};
use crate::tables::{self, Plan, PointFigures};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::mpsc;
use std::sync::{Arc, Mutex};
use std::time::Instant;

/// Printed by the deck's last line, so a run that stopped early is caught.
const FINISHED: &str = "icsv-char finished";

/// One cell at one corner, in its own run folder.
#[derive(Clone, Debug)]
pub struct Job {
    pub cell: CellEntry,
    pub corner: Corner,
    pub plan: Plan,
    pub bench: Bench,
    pub folder: PathBuf,
    pub area_um2: f64,
    pub capacitance_entry: Entry,
}

/// Runs ngspice on a deck in its folder with one thread, and returns its log.
pub fn ngspice(program: &Path, folder: &Path, deck: &str) -> Result<String, String> {
    fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    for entry in fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))? {
        let path = entry.map_err(|error| error.to_string())?.path();
        if path.is_file() {
            fs::remove_file(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        }
    }
    fs::write(folder.join("deck.sp"), deck)
        .map_err(|error| format!("{}: {error}", folder.display()))?;

    let output = Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot start {}: {error}", program.display()))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    let log_path = folder.join("ngspice.log");
    fs::write(&log_path, &log).map_err(|error| format!("{}: {error}", log_path.display()))?;

    if !output.status.success() {
        return Err(format!(
            "ngspice failed ({}), see {}",
            output.status,
            log_path.display()
        ));
    }
    check_log(&log).map_err(|message| format!("{message}, see {}", log_path.display()))?;
    Ok(log)
}

/// Refuses a log with an error, an aborted analysis or no closing line.
pub fn check_log(log: &str) -> Result<(), String> {
    for line in log.lines() {
        let lower = line.to_lowercase();
        if lower.contains("error")
            || lower.contains("timestep too small")
            || lower.contains("aborted")
        {
            return Err(format!("ngspice says '{}'", line.trim()));
        }
    }
    if !log.lines().any(|line| line.trim() == FINISHED) {
        return Err("ngspice stopped before the end of the deck".to_string());
    }
    Ok(())
}

/// Reads the supply current that the deck printed for each leakage state.
pub fn leakage_currents(log: &str, count: usize) -> Result<Vec<f64>, String> {
    (0..count)
        .map(|number| {
            let name = format!("leakage_{number}");
            let line = log
                .lines()
                .find(|line| line.split('=').next().map(str::trim) == Some(name.as_str()))
                .ok_or_else(|| format!("no {name} in the log"))?;
            let value = line.split('=').nth(1).unwrap_or("").trim();
            value
                .parse::<f64>()
                .map_err(|_| format!("cannot read '{}'", line.trim()))
        })
        .collect()
}

/// The supply current at the operating point of the given input state.
fn state_current(
    states: &[BTreeMap<String, bool>],
    currents: &[f64],
    state: &BTreeMap<String, bool>,
) -> Result<f64, String> {
    states
        .iter()
        .position(|candidate| candidate == state)
        .and_then(|index| currents.get(index).copied())
        .ok_or_else(|| format!("no operating point for the input state {state:?}"))
}

/// Measures every point of a finished run.
pub fn measure(job: &Job, log: &str) -> Result<CellResult, String> {
    let vdd = job.corner.vdd;
    let currents = leakage_currents(log, job.plan.leakage_states.len())?;
    let mut figures = Vec::new();
    for point in &job.bench.points {
        let timing = point.timing();
        let input = format!(
            "v({})",
            deck::node(&point.related, &job.cell.inputs, &job.cell.outputs)?
        );
        let current = format!("i(vin_{})", point.related.to_lowercase());
        let mut waveforms = Vec::new();
        for input_rises in [true, false] {
            let path = job.folder.join(point.waveform_file(input_rises));
            let text = fs::read_to_string(&path)
                .map_err(|error| format!("{}: {error}", path.display()))?;
            let waveform = Waveform::parse(&text, &path.display().to_string())
                .map_err(|error| error.to_string())?;
            waveforms.push((path, waveform));
        }

        let mut outputs = Vec::new();
        for (output_index, pin) in job.cell.outputs.iter().enumerate() {
            let output = format!(
                "v({})",
                deck::node(pin, &job.cell.inputs, &job.cell.outputs)?
            );
            let probes = Probes {
                input: &input,
                output: &output,
                supply_current: "i(vpwr)",
                input_current: &current,
            };
            let expression = &job.plan.assignments[output_index].expression;
            let (low, high) = tables::response(expression, &point.related, &point.side)?;
            if low == high {
                return Err(format!(
                    "{}: point {} does not move output {pin}",
                    job.cell.name, point.index
                ));
            }
            let mut events = Vec::new();
            for ((path, waveform), input_rises) in waveforms.iter().zip([true, false]) {
                let mut after = point.side.clone();
                after.insert(point.related.clone(), input_rises);
                let event = Event {
                    start: timing.start_ns * 1e-9,
                    stop: timing.stop_ns * 1e-9,
                    input_rises,
                    output_rises: if input_rises { high } else { low },
                    vdd,
                    load_farads: point.load_pf * 1e-12,
                    leakage_current: state_current(&job.plan.leakage_states, &currents, &after)
                        .map_err(|error| format!("{}: {error}", job.cell.name))?,
                };
                events.push(
                    measure::event(waveform, &probes, &event)
                        .map_err(|error| format!("{}: {error}", path.display()))?,
                );
            }
            outputs.push(PointFigures {
                input_rising: events[0],
                input_falling: events[1],
            });
        }
        figures.push(outputs);
    }

    tables::assemble(
        &job.cell,
        &job.plan,
        vdd,
        job.area_um2,
        job.capacitance_entry,
        &figures,
        &currents,
    )
}

/// Puts results that arrived in finishing order into the given order of cell names.
pub fn in_order(mut cells: Vec<CellResult>, order: &[String]) -> Vec<CellResult> {
    cells.sort_by_key(|cell| order.iter().position(|name| *name == cell.name));
    cells
}

/// Runs the jobs on up to `workers` threads and prints each as it finishes.
pub fn run_all(
    program: &Path,
    jobs: Vec<Job>,
    workers: usize,
) -> Vec<(Job, Result<CellResult, String>)> {
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(
        jobs.into_iter().collect::<std::collections::VecDeque<_>>(),
    ));
    let (sender, receiver) = mpsc::channel();
    let started = Instant::now();

    let mut handles = Vec::new();
    for _ in 0..workers.max(1) {
        let queue = Arc::clone(&queue);
        let sender = sender.clone();
        let program = program.to_path_buf();
        handles.push(std::thread::spawn(move || loop {
            let Some(job) = queue.lock().unwrap().pop_front() else {
                break;
            };
            let begun = Instant::now();
            let simulated = if job.bench.points.is_empty() && job.bench.leakage_states.is_empty() {
                Ok(String::new())
            } else {
                deck::write(&job.bench).and_then(|text| ngspice(&program, &job.folder, &text))
            };
            let result = simulated.and_then(|log| measure(&job, &log));
            let seconds = begun.elapsed().as_secs_f64();
            sender.send((job, result, seconds)).unwrap();
        }));
    }
    drop(sender);

    let mut results = Vec::new();
    for (job, result, seconds) in receiver {
        let verdict = match &result {
            Ok(_) => "done".to_string(),
            Err(message) => format!("FAILED: {message}"),
        };
        eprintln!(
            "[{}/{total}] {} at {}: {} points in {seconds:.1} s ({:.0} s in all), {verdict}",
            results.len() + 1,
            job.cell.name,
            job.corner.name,
            job.bench.points.len(),
            started.elapsed().as_secs_f64()
        );
        results.push((job, result));
    }
    for handle in handles {
        handle.join().unwrap();
    }
    results
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_leakage_lines() {
        eprintln!("reading printed leakage currents");
        let log = "Doing analysis\nleakage_0 = -1.96526e-12\nleakage_1 = -3.32339e-10\nicsv-char finished\n";
        assert_eq!(
            leakage_currents(log, 2).unwrap(),
            [-1.96526e-12, -3.32339e-10]
        );
        assert!(leakage_currents(log, 3).is_err());
        assert!(leakage_currents("leakage_0 = nan0x\n", 1).is_err());
    }

    #[test]
    fn finds_the_current_of_the_state_after_the_edge() {
        eprintln!("finding each state's operating current, and failing a state with none");
        let states = crate::function::states(&["A".to_string(), "B".to_string()]);
        let currents = [-1e-12, -2e-12, -3e-12, -4e-12];
        let state = |a: bool, b: bool| -> BTreeMap<String, bool> {
            [("A".to_string(), a), ("B".to_string(), b)]
                .into_iter()
                .collect()
        };
        assert_eq!(
            state_current(&states, &currents, &state(false, true)),
            Ok(-2e-12)
        );
        assert_eq!(
            state_current(&states, &currents, &state(true, false)),
            Ok(-3e-12)
        );
        assert!(state_current(&states, &currents[..2], &state(true, true)).is_err());
        let unknown: BTreeMap<String, bool> = [("C".to_string(), true)].into_iter().collect();
        assert!(state_current(&states, &currents, &unknown).is_err());
    }

    #[test]
    fn refuses_failed_logs() {
        eprintln!("checking logs with errors or an early stop");
        assert!(check_log("all fine\nicsv-char finished\n").is_ok());
        assert!(check_log("all fine\n").is_err());
        assert!(check_log("Error: no such vector v(out_y)\nicsv-char finished\n").is_err());
        assert!(check_log("doAnalyses: TRAN:  Timestep too small\nicsv-char finished\n").is_err());
    }

    fn named(name: &str) -> CellResult {
        CellResult {
            name: name.to_string(),
            area_um2: 1.0,
            power_pins: Vec::new(),
            inputs: Vec::new(),
            outputs: Vec::new(),
            leakage: Vec::new(),
        }
    }

    #[test]
    fn orders_results_by_the_library() {
        eprintln!("ordering results that finished in either order");
        let order = ["icsv_inv_1", "icsv_nand2_1", "icsv_tap"].map(String::from);
        for finished in [
            ["icsv_tap", "icsv_inv_1", "icsv_nand2_1"],
            ["icsv_nand2_1", "icsv_tap", "icsv_inv_1"],
        ] {
            let cells = in_order(finished.iter().map(|name| named(name)).collect(), &order);
            let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
            assert_eq!(names, ["icsv_inv_1", "icsv_nand2_1", "icsv_tap"]);
        }
    }

    #[test]
    fn fails_a_deck_that_ngspice_refuses() {
        eprintln!("running ngspice on a deck with a device of no known model");
        let folder = std::env::temp_dir().join(format!("icsv-char-refused-{}", std::process::id()));
        let deck = "* refused deck\nm1 d g 0 0 nokit_nfet w=1u l=0.15u\nvd d 0 1.8\nvg g 0 1.8\n\
            .control\nop\nprint i(vd)\necho icsv-char finished\n.endc\n.end\n";
        let result = ngspice(Path::new("ngspice"), &folder, deck);
        eprintln!("  {result:?}");
        assert!(result.is_err());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn fails_without_ngspice() {
        eprintln!("checking that a missing simulator fails");
        let folder = std::env::temp_dir().join(format!("icsv-char-run-{}", std::process::id()));
        let result = ngspice(
            Path::new("/nonexistent/ngspice"),
            &folder,
            "* empty\n.end\n",
        );
        assert!(result.is_err());
    }
}
