// Routed block figures computed a second way

use characterizer::lookup::{arcs, check_units, find_cell};
use characterizer::reader::{parse_library, Group};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Tolerance of the path's table sum against OpenSTA, tight enough that the path read at the other edge fails.
const PATH_TOLERANCE: f64 = 0.03;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn block(folder: &str, file: &str) -> PathBuf {
    root()
        .join("build/block")
        .join(folder)
        .join("icsv/icsv_block/base")
        .join(file)
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path)
        .unwrap_or_else(|error| panic!("{}: {error}; run make block first", path.display()))
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Edge {
    Rise,
    Fall,
}

/// One cell on a path: the input pin, its slew, the output's load, edge and delay.
#[derive(Clone, Debug, PartialEq)]
struct Stage {
    cell: String,
    input: String,
    slew: f64,
    load: f64,
    edge: Edge,
    delay: f64,
}

struct PinLine {
    numbers: Vec<f64>,
    edge: Edge,
    instance: String,
    pin: String,
    cell: String,
}

/// Reads a pin line of a full report with the fields slew, cap, input pins and fanout.
fn pin_line(line: &str) -> Result<Option<PinLine>, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(at) = words.iter().position(|word| *word == "^" || *word == "v") else {
        return Ok(None);
    };
    let [name, cell] = &words[at + 1..] else {
        return match &words[at + 1..] {
            ["input" | "output", "external", "delay"] => Ok(None),
            _ => Err(format!("unread path line: {line}")),
        };
    };
    let Some(cell) = cell
        .strip_prefix('(')
        .and_then(|cell| cell.strip_suffix(')'))
    else {
        return Err(format!("unread path line: {line}"));
    };
    let numbers = words[..at]
        .iter()
        .map(|word| word.parse::<f64>())
        .collect::<Result<Vec<_>, _>>()
        .map_err(|_| format!("unread number in path line: {line}"))?;
    let (instance, pin) = name.rsplit_once('/').unwrap_or(("", name));
    Ok(Some(PinLine {
        numbers,
        edge: if words[at] == "^" {
            Edge::Rise
        } else {
            Edge::Fall
        },
        instance: instance.to_string(),
        pin: pin.to_string(),
        cell: cell.to_string(),
    }))
}

/// The cells of the first path in a report, each from its input pin line and output pin line.
fn path_stages(report: &str) -> Result<(Vec<Stage>, f64), String> {
    let mut stages = Vec::new();
    let mut pending: Option<PinLine> = None;
    let mut arrival = None;
    for line in report.lines() {
        if line.trim_end().ends_with("data arrival time") {
            let value = line.split_whitespace().next().unwrap_or("");
            arrival = Some(
                value
                    .parse::<f64>()
                    .map_err(|_| format!("unread arrival: {line}"))?,
            );
            break;
        }
        let Some(pin) = pin_line(line)? else {
            continue;
        };
        if pin.cell == "in" || pin.cell == "out" {
            continue;
        }
        match (pending.take(), pin.numbers.as_slice()) {
            (None, [slew, _wire, _time]) => {
                pending = Some(PinLine {
                    numbers: vec![*slew],
                    ..pin
                })
            }
            (Some(input), [_fanout, load, _slew, delay, _time])
                if input.instance == pin.instance =>
            {
                stages.push(Stage {
                    cell: pin.cell,
                    input: input.pin,
                    slew: input.numbers[0],
                    load: *load,
                    edge: pin.edge,
                    delay: *delay,
                })
            }
            _ => return Err(format!("path line out of order: {line}")),
        }
    }
    if pending.is_some() {
        return Err("the path ends on an input pin".to_string());
    }
    let arrival = arrival.ok_or("the report has no data arrival time")?;
    if stages.is_empty() {
        return Err("the path holds no cell".to_string());
    }
    Ok((stages, arrival))
}

/// The sum of the slowest table delay of each stage, at its own edge or at the other one.
fn table_sum(stages: &[Stage], library: &Group, swap: bool) -> Result<f64, String> {
    let mut sum = 0.0;
    for stage in stages {
        let cell = find_cell(library, &stage.cell)?;
        let arcs = arcs(cell, library)?;
        let arc = arcs
            .iter()
            .find(|arc| arc.related == stage.input)
            .ok_or_else(|| format!("{} has no arc from {}", stage.cell, stage.input))?;
        let rise = (stage.edge == Edge::Rise) != swap;
        let delay = arc
            .timings
            .iter()
            .map(|timing| {
                let grid = if rise { &timing.rise } else { &timing.fall };
                grid.interpolate(stage.slew, stage.load).value
            })
            .fold(f64::NEG_INFINITY, f64::max);
        sum += delay;
    }
    Ok(sum)
}

fn tt_library() -> Group {
    let path = root().join("build/lib/icsv_tt_025C_1v80.lib");
    let library = parse_library(&read(&path)).expect("the tt Liberty reads");
    check_units(&library).expect("the tt Liberty is in ns and pF");
    library
}

#[test]
fn worst_path_is_the_sum_of_its_table_delays() {
    // Report the path again with four digits, from the final netlist and its extraction
    let results = block("results", "");
    let script = format!(
        "read_liberty {lib}\nread_verilog {results}/6_final.v\nlink_design icsv_block\n\
         read_sdc {results}/6_final.sdc\nread_spef {results}/6_final.spef\n\
         report_checks -path_delay max -fields {{slew cap input_pins fanout}} -digits 4 -format full\n",
        lib = root().join("build/lib/icsv_tt_025C_1v80.lib").display(),
        results = results.display(),
    );
    let script_path = std::env::temp_dir().join(format!("icsv_path_{}.tcl", std::process::id()));
    std::fs::write(&script_path, script).unwrap();
    eprintln!("running sta on the final netlist");
    let output = Command::new("sta")
        .args(["-no_init", "-exit"])
        .arg(&script_path)
        .output()
        .expect("sta runs");
    std::fs::remove_file(&script_path).unwrap();
    assert!(output.status.success(), "sta failed");
    let report = String::from_utf8_lossy(&output.stdout);
    let (stages, arrival) = path_stages(&report).unwrap();

    // Tie it to the flow's own final report, which gives two digits
    let final_report = read(&block("reports", "6_finish.rpt"));
    let section = final_report
        .split("report_checks -path_delay max")
        .nth(1)
        .expect("the final report has a max path");
    let (_, flow_arrival) = path_stages(section).unwrap();
    eprintln!("arrival {arrival:.4} ns here, {flow_arrival:.2} ns in the flow's report");
    assert!((arrival - flow_arrival).abs() <= 0.005);

    // Sum the tables at each stage's slew and load, then at the other edge
    let library = tt_library();
    let reported: f64 = stages.iter().map(|stage| stage.delay).sum();
    let own = table_sum(&stages, &library, false).unwrap();
    let swapped = table_sum(&stages, &library, true).unwrap();
    eprintln!(
        "{} cells: OpenSTA {reported:.4} ns, tables {own:.4} ns, tables at the other edge {swapped:.4} ns",
        stages.len()
    );
    assert!((own / reported - 1.0).abs() <= PATH_TOLERANCE);
    assert!((swapped / reported - 1.0).abs() > PATH_TOLERANCE);
    assert!((2.0 * own / reported - 1.0).abs() > PATH_TOLERANCE);
}

/// Cell counts by master, the filler counted apart, and the sites of the rows, from a DEF.
struct Placement {
    cells: BTreeMap<String, usize>,
    fillers: BTreeMap<String, usize>,
    sites: BTreeMap<String, usize>,
}

fn placement(def: &str) -> Result<Placement, String> {
    let mut sites = BTreeMap::new();
    let mut cells = BTreeMap::new();
    let mut fillers = BTreeMap::new();
    let mut inside = false;
    for line in def.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["ROW", _, site, _, _, _, "DO", across, "BY", up, ..] => {
                let across: usize = across.parse().map_err(|_| format!("unread row: {line}"))?;
                let up: usize = up.parse().map_err(|_| format!("unread row: {line}"))?;
                *sites.entry(site.to_string()).or_insert(0) += across * up;
            }
            ["ROW", ..] => return Err(format!("unread row: {line}")),
            ["COMPONENTS", ..] => inside = true,
            ["END", "COMPONENTS"] => inside = false,
            ["-", name, master, ..] if inside => {
                let counts = if name.starts_with("FILLER_") {
                    &mut fillers
                } else {
                    &mut cells
                };
                *counts.entry(master.to_string()).or_insert(0) += 1;
            }
            _ => {}
        }
    }
    if sites.is_empty() || cells.is_empty() {
        return Err("the DEF holds no rows or no cells".to_string());
    }
    Ok(Placement {
        cells,
        fillers,
        sites,
    })
}

/// The area of each committed LEF macro and site in um2.
fn macro_areas() -> BTreeMap<String, f64> {
    let mut areas = BTreeMap::new();
    let square = |width: i64, height: i64| width as f64 * height as f64 / 1e6;
    for entry in std::fs::read_dir(root().join("lef")).unwrap() {
        let path = entry.unwrap().path();
        let library =
            formats::read_lef(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        for cell in library.macros {
            areas.insert(cell.name, square(cell.size.0, cell.size.1));
        }
        for site in library.sites {
            areas.insert(site.name, square(site.width, site.height));
        }
    }
    areas
}

/// The last "Design area A um^2 U% utilization." line of a flow log.
fn design_area(log: &str) -> Result<(f64, f64), String> {
    let line = log
        .lines()
        .filter(|line| line.starts_with("Design area "))
        .last()
        .ok_or("the log states no design area")?;
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["Design", "area", area, "um^2", percent, "utilization."] => {
            let area = area.parse().map_err(|_| format!("unread: {line}"))?;
            let percent = percent
                .trim_end_matches('%')
                .parse()
                .map_err(|_| format!("unread: {line}"))?;
            Ok((area, percent))
        }
        _ => Err(format!("unread: {line}")),
    }
}

#[test]
fn area_and_utilisation_follow_from_the_cell_counts() {
    // Count every placed cell and weigh it by its LEF size
    let def = read(&block("results", "6_final.def"));
    let placement = placement(&def).unwrap();
    let areas = macro_areas();
    let core: f64 = placement
        .sites
        .iter()
        .map(|(site, count)| *count as f64 * areas[site])
        .sum();
    let weigh = |counts: &BTreeMap<String, usize>| -> f64 {
        counts
            .iter()
            .map(|(master, count)| *count as f64 * areas[master])
            .sum()
    };
    for (master, count) in &placement.cells {
        eprintln!("{master}: {count}");
    }
    for (master, count) in &placement.fillers {
        eprintln!("{master} as filler: {count}");
    }
    let logic = weigh(&placement.cells);
    let filled = logic + weigh(&placement.fillers);
    eprintln!(
        "cells {logic:.1} um2, with filler {filled:.1} um2, core {:.1} um2",
        core
    );

    // Compare with the flow's figures before and after filling
    let (route_area, route_percent) = design_area(&read(&block("logs", "5_2_route.log"))).unwrap();
    let (final_area, final_percent) = design_area(&read(&block("logs", "6_report.log"))).unwrap();
    eprintln!("flow: {route_area} um2 at {route_percent} % routed, {final_area} um2 at {final_percent} % filled");
    assert!((logic - route_area).abs() <= 1.0);
    assert!((100.0 * logic / core - route_percent).abs() <= 1.0);
    assert!((filled - final_area).abs() <= 1.0);
    assert!((100.0 * filled / core - final_percent).abs() <= 1.0);
}

#[test]
fn garbled_path_reports_fail() {
    eprintln!("an empty report");
    assert!(path_stages("").is_err());

    eprintln!("a delay that is not a number");
    let line = "     4    0.0138    0.0576    0.07x0    1.0781 ^ input25/X (icsv_buf_2)";
    assert!(pin_line(line).is_err());

    eprintln!("an output pin with no input pin before it");
    let report = format!("{line}\n   2.5   data arrival time\n").replace("0.07x0", "0.0780");
    assert!(path_stages(&report).unwrap_err().contains("out of order"));

    eprintln!("a path that ends on an input pin");
    let report = "                    0.0576    0.0003    1.0784 ^ _160_/A (icsv_inv_1)\n   2.5   data arrival time\n";
    assert!(path_stages(report)
        .unwrap_err()
        .contains("ends on an input"));

    eprintln!("a path with no arrival line");
    let report = "                    0.0576    0.0003    1.0784 ^ _160_/A (icsv_inv_1)\n\
                  \x20    2    0.0060    0.0302    0.0457    1.1241 v _160_/Y (icsv_inv_1)\n";
    assert!(path_stages(report).unwrap_err().contains("no data arrival"));
}

#[test]
fn garbled_placements_and_logs_fail() {
    eprintln!("a DEF row whose site count is not a number");
    let def = "UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 icsv_333 0 0 N DO x BY 1 STEP 480 0 ;\n";
    assert!(placement(def).is_err());

    eprintln!("a DEF with rows and no cells");
    let def = "UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 icsv_333 0 0 N DO 9 BY 1 STEP 480 0 ;\n";
    assert!(placement(def).is_err());

    eprintln!("a log without a design area, and one with a garbled one");
    assert!(design_area("nothing here\n").is_err());
    assert!(design_area("Design area many um^2 56% utilization.\n").is_err());
}
