// Delay comparison with the kit

use characterizer::lookup::{arcs, check_units, find_cell, Arc, Outside};
use characterizer::reader::{parse_library, Group};
use clap::Parser;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

fn main() -> ExitCode {
    match run(&Options::parse()) {
        Ok(report) => {
            print!("{report}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("icsv-compare: {message}");
            ExitCode::from(2)
        }
    }
}

fn run(options: &Options) -> Result<String, String> {
    let icsv = load("icsv", &options.icsv)?;
    let kit = load("kit", &options.kit)?;
    let report = compare(&icsv, &kit, &options.point, &options.pairs)?;
    eprintln!("icsv-compare: done");
    Ok(report)
}

// Command line

/// Compares the delays of icsv cells with those of kit cells at one transition and load.
///
/// Each delay is interpolated bilinearly in its cell_rise or cell_fall table, and the comparison
/// is printed as a Markdown table on standard output. The exit status is 0 when the table was
/// printed and 2 on any error.
#[derive(Parser)]
#[command(name = "icsv-compare", version)]
struct Options {
    /// Liberty file of the icsv cells.
    #[arg(long, value_name = "ICSV.lib")]
    icsv: PathBuf,
    /// Liberty file of the kit's cells.
    #[arg(long, value_name = "KIT.lib")]
    kit: PathBuf,
    #[command(flatten)]
    point: Point,
    /// An icsv cell and the kit cell that it is compared with. Give one or more.
    #[arg(long = "pair", required = true, value_name = "ICSV_CELL=KIT_CELL", value_parser = pair)]
    pairs: Vec<Pair>,
}

/// Input transition in ns and output load in pF.
#[derive(clap::Args)]
struct Point {
    /// Input transition in ns, a finite number above zero.
    #[arg(long, value_name = "NS", allow_negative_numbers = true, value_parser = quantity)]
    transition: f64,
    /// Output load in pF, a finite number above zero.
    #[arg(long, value_name = "PF", allow_negative_numbers = true, value_parser = quantity)]
    load: f64,
}

#[derive(Clone)]
struct Pair {
    icsv: String,
    kit: String,
}

fn quantity(value: &str) -> Result<f64, String> {
    match value.parse::<f64>() {
        Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
        _ => Err("expected a finite number above zero".to_string()),
    }
}

fn pair(value: &str) -> Result<Pair, String> {
    match value.split_once('=') {
        Some((icsv, kit)) if !icsv.is_empty() && !kit.is_empty() && !kit.contains('=') => {
            Ok(Pair {
                icsv: icsv.to_string(),
                kit: kit.to_string(),
            })
        }
        _ => Err("expected two cell names joined by one =".to_string()),
    }
}

// Library loading

fn load(role: &str, path: &Path) -> Result<Group, String> {
    eprintln!("icsv-compare: reading {role} library {}", path.display());
    let start = Instant::now();
    let text = fs::read_to_string(path)
        .map_err(|error| format!("cannot read {role} library {}: {error}", path.display()))?;
    let library = parse_library(&text)
        .and_then(|library| check_units(&library).map(|()| library))
        .map_err(|error| format!("{role} library {}: {error}", path.display()))?;
    eprintln!(
        "icsv-compare: {role} library {} read: {} cells in {:.2} s",
        library.names.join(", "),
        library.children("cell").count(),
        start.elapsed().as_secs_f64()
    );
    Ok(library)
}

// Comparison

struct Delays {
    rise: f64,
    fall: f64,
}

struct Notes {
    extrapolated: Vec<String>,
    several: Vec<String>,
}

/// The largest cell_rise and the largest cell_fall at the point over the
/// arc's timing groups, in ns.
fn slowest(cell: &str, arc: &Arc, point: &Point, notes: &mut Notes) -> Result<Delays, String> {
    let mut rise: Option<f64> = None;
    let mut fall: Option<f64> = None;
    for timing in &arc.timings {
        for (name, grid, slot) in [
            ("cell_rise", &timing.rise, &mut rise),
            ("cell_fall", &timing.fall, &mut fall),
        ] {
            let lookup = grid.interpolate(point.transition, point.load);
            if !(lookup.value > 0.0) {
                return Err(format!(
                    "{cell} {} {name} (line {}) gives {} ns at the point, not a positive delay",
                    arc.label(),
                    grid.line,
                    lookup.value
                ));
            }
            let mut outside = Vec::new();
            if let Some(side) = lookup.transition {
                outside.push(format!(
                    "transition {} the grid {}..{} ns",
                    side_word(side),
                    grid.transition[0],
                    grid.transition[grid.transition.len() - 1]
                ));
            }
            if let Some(side) = lookup.load {
                outside.push(format!(
                    "load {} the grid {}..{} pF",
                    side_word(side),
                    grid.load[0],
                    grid.load[grid.load.len() - 1]
                ));
            }
            if !outside.is_empty() {
                notes.extrapolated.push(format!(
                    "{cell} {} {name} (line {}): {}",
                    arc.label(),
                    grid.line,
                    outside.join(", ")
                ));
            }
            *slot = Some(slot.map_or(lookup.value, |value: f64| value.max(lookup.value)));
        }
    }

    if arc.timings.len() > 1 {
        let conditions: Vec<String> = arc
            .timings
            .iter()
            .map(|timing| match &timing.when {
                Some(when) => format!("when {when}"),
                None => "no when".to_string(),
            })
            .collect();
        notes.several.push(format!(
            "{cell} {}: {} groups ({})",
            arc.label(),
            arc.timings.len(),
            conditions.join("; ")
        ));
    }

    match (rise, fall) {
        (Some(rise), Some(fall)) => Ok(Delays { rise, fall }),
        _ => Err(format!("{cell} {} has no timing group", arc.label())),
    }
}

fn side_word(side: Outside) -> &'static str {
    match side {
        Outside::Below => "below",
        Outside::Above => "above",
    }
}

struct Row {
    icsv: String,
    kit: String,
    arc: String,
    icsv_delays: Delays,
    kit_delays: Delays,
}

fn compare(icsv: &Group, kit: &Group, point: &Point, pairs: &[Pair]) -> Result<String, String> {
    let mut rows = Vec::new();
    let mut notes = Notes {
        extrapolated: Vec::new(),
        several: Vec::new(),
    };

    for pair in pairs {
        // Cells and arcs
        let icsv_cell =
            find_cell(icsv, &pair.icsv).map_err(|error| format!("icsv library: {error}"))?;
        let kit_cell =
            find_cell(kit, &pair.kit).map_err(|error| format!("kit library: {error}"))?;
        let icsv_arcs =
            arcs(icsv_cell, icsv).map_err(|error| format!("icsv cell {}: {error}", pair.icsv))?;
        let kit_arcs =
            arcs(kit_cell, kit).map_err(|error| format!("kit cell {}: {error}", pair.kit))?;
        if icsv_arcs.is_empty() {
            return Err(format!("icsv cell {} has no timing arcs", pair.icsv));
        }
        let same = |a: &Arc, b: &Arc| a.related == b.related && a.output == b.output;
        if let Some(extra) = kit_arcs
            .iter()
            .find(|kit_arc| !icsv_arcs.iter().any(|icsv_arc| same(icsv_arc, kit_arc)))
        {
            return Err(format!(
                "kit cell {} has arc {} that icsv cell {} lacks",
                pair.kit,
                extra.label(),
                pair.icsv
            ));
        }

        // Delays at the point
        let first = rows.len();
        for arc in &icsv_arcs {
            let kit_arc = kit_arcs
                .iter()
                .find(|kit_arc| same(arc, kit_arc))
                .ok_or_else(|| format!("kit cell {} has no arc {}", pair.kit, arc.label()))?;
            rows.push(Row {
                icsv: pair.icsv.clone(),
                kit: pair.kit.clone(),
                arc: arc.label(),
                icsv_delays: slowest(&pair.icsv, arc, point, &mut notes)?,
                kit_delays: slowest(&pair.kit, kit_arc, point, &mut notes)?,
            });
        }
        let count = rows.len() - first;
        eprintln!(
            "icsv-compare: {} beside {}: {count} {}",
            pair.icsv,
            pair.kit,
            if count == 1 { "arc" } else { "arcs" }
        );

        // Mean over the pair's arcs
        let arcs_read = &rows[first..];
        if arcs_read.len() > 1 {
            let mean = |pick: fn(&Row) -> f64| {
                arcs_read.iter().map(pick).sum::<f64>() / arcs_read.len() as f64
            };
            let row = Row {
                icsv: pair.icsv.clone(),
                kit: pair.kit.clone(),
                arc: format!("mean of {} arcs", arcs_read.len()),
                icsv_delays: Delays {
                    rise: mean(|row| row.icsv_delays.rise),
                    fall: mean(|row| row.icsv_delays.fall),
                },
                kit_delays: Delays {
                    rise: mean(|row| row.kit_delays.rise),
                    fall: mean(|row| row.kit_delays.fall),
                },
            };
            rows.push(row);
        }
    }

    Ok(report(icsv, kit, point, &rows, &notes))
}

fn plain(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn report(icsv: &Group, kit: &Group, point: &Point, rows: &[Row], notes: &Notes) -> String {
    let library_name = |library: &Group| library.names.join(", ");
    let mut text = String::new();

    // Heading and table
    let _ = writeln!(
        text,
        "Delay at {} ps input transition and {} fF load, {} beside {}, each value interpolated \
         bilinearly in its cell_rise or cell_fall table.\n",
        plain(point.transition * 1e3),
        plain(point.load * 1e3),
        library_name(icsv),
        library_name(kit)
    );
    text.push_str(
        "| icsv cell | kit cell | arc | icsv rise ps | kit rise ps | icsv fall ps | kit fall ps | rise ratio | fall ratio |\n",
    );
    text.push_str("| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n");
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} | {:.2} |",
            row.icsv,
            row.kit,
            row.arc,
            row.icsv_delays.rise * 1e3,
            row.kit_delays.rise * 1e3,
            row.icsv_delays.fall * 1e3,
            row.kit_delays.fall * 1e3,
            row.icsv_delays.rise / row.kit_delays.rise,
            row.icsv_delays.fall / row.kit_delays.fall
        );
    }

    // Notes
    text.push_str("\nRatios are icsv / kit. A mean row averages the pair's arcs; its ratios are ratios of those means.\n");
    if notes.extrapolated.is_empty() {
        text.push_str("Extrapolation: none; the point lies inside the grid of every table read.\n");
    } else {
        let _ = writeln!(
            text,
            "Extrapolated linearly from the two nearest index values: {}.",
            notes.extrapolated.join("; ")
        );
    }
    if notes.several.is_empty() {
        text.push_str("Timing groups: one per arc in both libraries.\n");
    } else {
        let _ = writeln!(
            text,
            "Several timing groups, the largest (slowest) value taken for each column: {}.",
            notes.several.join("; ")
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use characterizer::lookup::Grid;
    use clap::error::ErrorKind;

    const HEADER: &str = r#"library (test) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.1");
        index_2 ("0.001, 0.01");
    }
    lu_table_template (swapped) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.001, 0.01");
        index_2 ("0.01, 0.05, 0.1");
    }
"#;

    // Rows by transition 0.01, 0.05, 0.1; columns by load 0.001, 0.01
    const RISE: &str = r#""1, 2", "3, 4", "5, 8""#;
    const FALL: &str = r#""2, 3", "4, 6", "6, 9""#;

    fn library(cells: &str) -> String {
        format!("{HEADER}{cells}}}\n")
    }

    fn timing(related: &str, when: Option<&str>, rise: &str, fall: &str) -> String {
        let when = when.map_or(String::new(), |when| format!("when : \"{when}\";"));
        format!(
            "timing () {{ related_pin : \"{related}\"; timing_sense : negative_unate; \
             timing_type : combinational; {when}
             cell_rise (delay) {{ values ({rise}); }}
             cell_fall (delay) {{ values ({fall}); }} }}\n"
        )
    }

    fn cell(name: &str, inputs: &[&str], timings: &str) -> String {
        let pins: String = inputs
            .iter()
            .map(|input| format!("pin ({input}) {{ direction : input; }}\n"))
            .collect();
        format!("cell ({name}) {{ {pins} pin (Y) {{ direction : output; {timings} }} }}\n")
    }

    fn point(transition: f64, load: f64) -> Point {
        Point { transition, load }
    }

    fn pairs(list: &[(&str, &str)]) -> Vec<Pair> {
        list.iter()
            .map(|(icsv, kit)| Pair {
                icsv: icsv.to_string(),
                kit: kit.to_string(),
            })
            .collect()
    }

    fn compare_texts(
        icsv: &str,
        kit: &str,
        at: Point,
        list: &[(&str, &str)],
    ) -> Result<String, String> {
        let icsv = parse_library(icsv)?;
        check_units(&icsv)?;
        let kit = parse_library(kit)?;
        check_units(&kit)?;
        compare(&icsv, &kit, &at, &pairs(list))
    }

    fn close(actual: f64, expected: f64) -> bool {
        (actual - expected).abs() < 1e-12
    }

    #[test]
    fn interpolates_a_hand_computed_point() {
        eprintln!("test: bilinear interpolation at a hand-computed point");
        let grid = Grid {
            line: 1,
            transition: vec![0.01, 0.1],
            load: vec![0.001, 0.01],
            values: vec![vec![1.0, 2.0], vec![3.0, 5.0]],
        };

        // u = v = 1/3: 4/9 * 1 + 2/9 * 2 + 2/9 * 3 + 1/9 * 5 = 19/9
        let lookup = grid.interpolate(0.04, 0.004);
        assert!(close(lookup.value, 19.0 / 9.0), "{}", lookup.value);
        assert_eq!((lookup.transition, lookup.load), (None, None));

        // Grid points are returned as they are
        assert!(close(grid.interpolate(0.1, 0.001).value, 3.0));
        assert!(close(grid.interpolate(0.01, 0.01).value, 2.0));
    }

    #[test]
    fn extrapolates_just_past_the_grid_edge() {
        eprintln!("test: linear extrapolation from the two nearest index values");
        let library =
            parse_library(&library(&cell("x", &["A"], &timing("A", None, RISE, FALL)))).unwrap();
        let arcs = arcs(find_cell(&library, "x").unwrap(), &library).unwrap();
        let grid = &arcs[0].timings[0].rise;

        // On the last transition point: inside
        let edge = grid.interpolate(0.1, 0.001);
        assert!(close(edge.value, 5.0));
        assert_eq!(edge.transition, None);

        // Just above: from the points 0.05 and 0.1, 3 + 2 * 0.06 / 0.05
        let above = grid.interpolate(0.11, 0.001);
        assert!(close(above.value, 5.4), "{}", above.value);
        assert_eq!(above.transition, Some(Outside::Above));
        assert_eq!(above.load, None);

        // Just below: from the points 0.01 and 0.05, 1 + 2 * (-0.001 / 0.04)
        let below = grid.interpolate(0.009, 0.001);
        assert!(close(below.value, 0.95), "{}", below.value);
        assert_eq!(below.transition, Some(Outside::Below));

        // Load just above: 1 + 1 * 0.0091 / 0.009 at transition 0.01
        let load = grid.interpolate(0.01, 0.0101);
        assert!(close(load.value, 1.0 + 0.0091 / 0.009), "{}", load.value);
        assert_eq!(load.load, Some(Outside::Above));

        // The report names the extrapolation
        let text = library_text_pair(RISE, FALL);
        let report = compare_texts(&text, &text, point(0.11, 0.005), &[("x", "x")]).unwrap();
        eprintln!("{report}");
        assert!(report.contains("Extrapolated linearly"));
        assert!(report.contains("transition above the grid 0.01..0.1 ns"));
        let report = compare_texts(&text, &text, point(0.1, 0.01), &[("x", "x")]).unwrap();
        assert!(report.contains("Extrapolation: none"));
    }

    fn library_text_pair(rise: &str, fall: &str) -> String {
        library(&cell("x", &["A"], &timing("A", None, rise, fall)))
    }

    #[test]
    fn finds_axes_by_variable_name() {
        eprintln!("test: axes found by template variable names in either order");
        let normal = library(&cell("x", &["A"], &timing("A", None, RISE, FALL)));
        let swapped = normal
            .replace("cell_rise (delay)", "cell_rise (swapped)")
            .replace("cell_fall (delay)", "cell_fall (swapped)")
            .replace(
                r#"values ("1, 2", "3, 4", "5, 8")"#,
                r#"values ("1, 3, 5", "2, 4, 8")"#,
            )
            .replace(
                r#"values ("2, 3", "4, 6", "6, 9")"#,
                r#"values ("2, 4, 6", "3, 6, 9")"#,
            );
        assert_ne!(normal, swapped);
        for text in [&normal, &swapped] {
            let library = parse_library(text).unwrap();
            let arcs = arcs(find_cell(&library, "x").unwrap(), &library).unwrap();
            let rise = arcs[0].timings[0].rise.interpolate(0.075, 0.0055);
            let fall = arcs[0].timings[0].fall.interpolate(0.075, 0.0055);
            // Midway between the rows 3, 4 and 5, 8: (3.5 + 6.5) / 2; for fall (5 + 7.5) / 2
            assert!(close(rise.value, 5.0), "{}", rise.value);
            assert!(close(fall.value, 6.25), "{}", fall.value);
        }
    }

    #[test]
    fn takes_the_slowest_timing_group_in_both_orders() {
        let fast = (RISE, FALL);
        let slow = (r#""2, 3", "6, 8", "10, 16""#, r#""1, 1", "1, 1", "1, 1""#);
        // At the grid point (0.05, 0.001): fast 3 and 4, slow 6 and 1
        for (label, when) in [("when", [Some("A"), Some("!A")]), ("no when", [None, None])] {
            for (order, first, second) in [("fast first", fast, slow), ("slow first", slow, fast)] {
                eprintln!("test: slowest of two timing groups ({label}), {order}");
                let timings = timing("A", when[0], first.0, first.1)
                    + &timing("A", when[1], second.0, second.1);
                let text = library(&cell("x", &["A"], &timings));
                let library = parse_library(&text).unwrap();
                let arcs = arcs(find_cell(&library, "x").unwrap(), &library).unwrap();
                assert_eq!(arcs.len(), 1);
                let mut notes = Notes {
                    extrapolated: Vec::new(),
                    several: Vec::new(),
                };
                let delays = slowest("x", &arcs[0], &point(0.05, 0.001), &mut notes).unwrap();
                assert!(close(delays.rise, 6.0), "{}", delays.rise);
                assert!(close(delays.fall, 4.0), "{}", delays.fall);
                assert_eq!(notes.several.len(), 1);
                assert!(notes.several[0].contains("2 groups"));

                let single = library_text_pair(RISE, FALL);
                let report =
                    compare_texts(&text, &single, point(0.05, 0.001), &[("x", "x")]).unwrap();
                assert!(report.contains("largest (slowest) value taken"));
                assert!(report.contains(
                    "| x | x | A -> Y | 6000.0 | 3000.0 | 4000.0 | 4000.0 | 2.00 | 1.00 |"
                ));
            }
        }
    }

    #[test]
    fn writes_the_table_with_means() {
        eprintln!("test: table rows and the mean row of a two-arc pair");
        let icsv = library(&cell(
            "two",
            &["A", "B"],
            &(timing("A", None, RISE, FALL)
                + &timing("B", None, RISE, r#""4, 6", "8, 12", "12, 18""#)),
        ));
        let kit = icsv.replace("cell (two)", "cell (nokit_two)");
        let report =
            compare_texts(&icsv, &kit, point(0.05, 0.001), &[("two", "nokit_two")]).unwrap();
        eprintln!("{report}");
        assert!(
            report.starts_with("Delay at 50 ps input transition and 1 fF load, test beside test,")
        );
        assert!(report.contains(
            "| two | nokit_two | A -> Y | 3000.0 | 3000.0 | 4000.0 | 4000.0 | 1.00 | 1.00 |"
        ));
        assert!(report.contains(
            "| two | nokit_two | B -> Y | 3000.0 | 3000.0 | 8000.0 | 8000.0 | 1.00 | 1.00 |"
        ));
        assert!(report.contains("| two | nokit_two | mean of 2 arcs | 3000.0 | 3000.0 | 6000.0 | 6000.0 | 1.00 | 1.00 |"));
        assert!(report.contains("Timing groups: one per arc in both libraries."));
    }

    #[test]
    fn checks_units() {
        let good = library("");
        let cases = [
            ("time unit 1ps", good.replace("\"1ns\"", "\"1ps\"")),
            ("time unit garbled", good.replace("\"1ns\"", "\"1xs\"")),
            (
                "time unit missing",
                good.replace("time_unit : \"1ns\";", ""),
            ),
            ("capacitance in ff", good.replace("(1, pf)", "(1, ff)")),
            ("capacitance 10 pf", good.replace("(1, pf)", "(10, pf)")),
            (
                "capacitance missing",
                good.replace("capacitive_load_unit (1, pf);", ""),
            ),
            (
                "time unit twice",
                good.replace("time_unit : \"1ns\";", "time_unit : 1ns; time_unit : 1ns;"),
            ),
        ];
        eprintln!("test: units, stated 1ns and 1 pF");
        check_units(&parse_library(&good).unwrap()).unwrap();
        eprintln!("test: units, capacitance written as (1.0, \"pf\")");
        check_units(&parse_library(&good.replace("(1, pf)", "(1.0, \"pf\")")).unwrap()).unwrap();
        for (name, text) in cases {
            eprintln!("test: units, {name}");
            assert_ne!(text, good);
            assert!(
                check_units(&parse_library(&text).unwrap()).is_err(),
                "{name} was accepted"
            );
        }
    }

    #[test]
    fn fails_on_missing_or_wrong_pieces() {
        let good = library_text_pair(RISE, FALL);
        let other_arc = library(&cell("x", &["B"], &timing("B", None, RISE, FALL)));
        let extra_arc = library(&cell(
            "x",
            &["A", "B"],
            &(timing("A", None, RISE, FALL) + &timing("B", None, RISE, FALL)),
        ));
        let no_arcs = library("cell (x) { pin (A) { direction : input; } }");
        let cases = [
            (
                "missing kit cell",
                good.clone(),
                good.replace("cell (x)", "cell (nokit_x)"),
            ),
            (
                "missing icsv cell",
                good.replace("cell (x)", "cell (y)"),
                good.clone(),
            ),
            ("missing arc in kit", good.clone(), no_arcs.clone()),
            ("other arc in kit", good.clone(), other_arc),
            ("extra arc in kit", good.clone(), extra_arc),
            ("no arcs in icsv", no_arcs.clone(), no_arcs),
            (
                "missing cell_fall",
                good.clone(),
                good.replace("cell_fall (delay)", "rise_transition (delay)"),
            ),
            (
                "missing template",
                good.clone(),
                good.replace("cell_rise (delay)", "cell_rise (nokit)"),
            ),
            (
                "missing values",
                good.clone(),
                good.replace("values (\"2, 3\"", "index_3 (\"2, 3\""),
            ),
            (
                "short values",
                good.clone(),
                good.replace("\"5, 8\"", "\"5\""),
            ),
            (
                "garbled values",
                good.clone(),
                good.replace("\"5, 8\"", "\"5, 8x\""),
            ),
            (
                "missing related pin",
                good.clone(),
                good.replace("related_pin : \"A\";", ""),
            ),
            (
                "sequential timing",
                good.clone(),
                good.replace("combinational", "rising_edge"),
            ),
            (
                "decreasing index",
                good.clone(),
                good.replace("0.01, 0.05, 0.1", "0.01, 0.1, 0.05"),
            ),
            (
                "one-point index",
                good.clone(),
                good.replace("(\"0.001, 0.01\")", "(\"0.001\")"),
            ),
            (
                "template with one variable",
                good.clone(),
                good.replace(
                    "variable_2 : total_output_net_capacitance;\n        index_1 (\"0.01",
                    "index_1 (\"0.01",
                ),
            ),
            (
                "zero delay",
                good.clone(),
                library_text_pair(RISE, r#""0, 0", "0, 0", "0, 0""#),
            ),
            ("bus pin", good.clone(), good.replace("pin (A)", "bus (A)")),
        ];
        for (name, icsv, kit) in cases {
            eprintln!("test: must fail, {name}");
            assert!(icsv != good || kit != good, "{name} changed nothing");
            let result = compare_texts(&icsv, &kit, point(0.05, 0.005), &[("x", "x")]);
            eprintln!("      {result:?}");
            assert!(result.is_err(), "{name} was accepted");
        }
    }

    /// Parses a command line as the program does, after its name.
    fn parse(line: &str) -> Result<Options, clap::Error> {
        Options::try_parse_from(std::iter::once("icsv-compare").chain(line.split_whitespace()))
    }

    #[test]
    fn parses_options() {
        let base = "--icsv a.lib --kit b.lib --transition 0.05 --load 0.0096";

        eprintln!("test: options, a good command line");
        let options = parse(&format!("{base} --pair x=y --pair u=v")).unwrap();
        assert_eq!(options.icsv, PathBuf::from("a.lib"));
        assert_eq!(options.kit, PathBuf::from("b.lib"));
        assert_eq!(options.point.transition, 0.05);
        assert_eq!(options.point.load, 0.0096);
        assert_eq!(options.pairs.len(), 2);
        assert_eq!(
            (
                options.pairs[1].icsv.as_str(),
                options.pairs[1].kit.as_str()
            ),
            ("u", "v")
        );

        eprintln!("test: options, a transition just above zero");
        let tiny = format!("{base} --pair x=y").replace("0.05", "1e-9");
        assert_eq!(parse(&tiny).unwrap().point.transition, 1e-9);

        let cases = [
            (
                "no pair",
                base.to_string(),
                ErrorKind::MissingRequiredArgument,
            ),
            (
                "pair without =",
                format!("{base} --pair xy"),
                ErrorKind::ValueValidation,
            ),
            (
                "pair with empty kit cell",
                format!("{base} --pair x="),
                ErrorKind::ValueValidation,
            ),
            (
                "pair with empty icsv cell",
                format!("{base} --pair =y"),
                ErrorKind::ValueValidation,
            ),
            (
                "pair with two =",
                format!("{base} --pair x=y=z"),
                ErrorKind::ValueValidation,
            ),
            (
                "zero transition",
                format!("{base} --pair x=y").replace("0.05", "0"),
                ErrorKind::ValueValidation,
            ),
            (
                "infinite transition",
                format!("{base} --pair x=y").replace("0.05", "inf"),
                ErrorKind::ValueValidation,
            ),
            (
                "negative load",
                format!("{base} --pair x=y").replace("0.0096", "-0.0096"),
                ErrorKind::ValueValidation,
            ),
            (
                "garbled load",
                format!("{base} --pair x=y").replace("0.0096", "9.6fF"),
                ErrorKind::ValueValidation,
            ),
            (
                "missing kit",
                format!("{base} --pair x=y").replace("--kit b.lib", ""),
                ErrorKind::MissingRequiredArgument,
            ),
            (
                "missing transition",
                format!("{base} --pair x=y").replace("--transition 0.05", ""),
                ErrorKind::MissingRequiredArgument,
            ),
            (
                "repeated icsv",
                format!("{base} --pair x=y --icsv c.lib"),
                ErrorKind::ArgumentConflict,
            ),
            (
                "unknown argument",
                format!("{base} --pair x=y --corner tt"),
                ErrorKind::UnknownArgument,
            ),
            (
                "value missing",
                format!("{base} --pair"),
                ErrorKind::InvalidValue,
            ),
        ];
        for (name, line, kind) in cases {
            eprintln!("test: options must fail, {name}");
            let Err(error) = parse(&line) else {
                panic!("{name} was accepted");
            };
            let message = error.to_string();
            eprintln!("      {}", message.lines().next().unwrap_or_default());
            assert_eq!(error.kind(), kind, "{name}: {message}");
        }
    }

    #[test]
    fn fails_on_a_missing_file() {
        eprintln!("test: a missing library file fails");
        let options = parse(
            "--icsv /nonexistent/nokit.lib --kit /nonexistent/nokit.lib \
             --transition 0.05 --load 0.0096 --pair x=y",
        )
        .unwrap();
        let error = run(&options).unwrap_err();
        eprintln!("      {error}");
        assert!(error.contains("cannot read icsv library"));
    }
}
