// Slow and heavy entries re-simulated

use super::*;
use characterizer::deck::{LEAD_NS, SETTLE_NS, SETTLE_NS_PER_PF};
use characterizer::input;
use characterizer::model::Corner;

/// The corners of the locked limits, each of which has a committed Liberty
fn corners() -> Result<Vec<Corner>, String> {
    input::corners(&project_root().join("signoff/icsv.limits.toml"))
}

/// The buffer, whose output edge is far faster than its slowest input ramp
const CELL: &str = "icsv_buf_2";

/// Slowest input transition and smallest load, by table index
const TRANSITION_ENTRY: (usize, usize) = (6, 0);

/// Fastest input transition and largest load, where the energy window is longest
const ENERGY_ENTRY: (usize, usize) = (0, 6);

/// The specification's allowance is the larger of 5 % of the re-simulated figure and 2 ps.
///
/// An energy has no floor of its own, so it takes the 5 % alone.
const SHARE: f64 = 0.05;
const FLOOR_NS: f64 = 0.002;

/// Largest time step of the first run. The second run halves it.
const STEP_NS: f64 = 0.001;

/// Halving the step must move a time by less than 0.1 ps and an energy by less than 0.1 fJ.
const CONVERGED_NS: f64 = 0.0001;
const CONVERGED_PJ: f64 = 0.0001;

/// One Liberty entry of the buffer's A to X arc
#[derive(Clone, Copy, Debug, PartialEq)]
struct Case {
    table: &'static str,
    entry: (usize, usize),
    output_rises: bool,
}

const CASES: [Case; 4] = [
    Case {
        table: "rise_transition",
        entry: TRANSITION_ENTRY,
        output_rises: true,
    },
    Case {
        table: "fall_transition",
        entry: TRANSITION_ENTRY,
        output_rises: false,
    },
    Case {
        table: "rise_power",
        entry: ENERGY_ENTRY,
        output_rises: true,
    },
    Case {
        table: "fall_power",
        entry: ENERGY_ENTRY,
        output_rises: false,
    },
];

impl Case {
    fn is_time(&self) -> bool {
        self.table.ends_with("_transition")
    }

    fn arc_kind(&self) -> &'static str {
        if self.is_time() {
            "timing"
        } else {
            "internal_power"
        }
    }
}

/// Input transition (ns) and output load (pF) of one case, with its Liberty figure
#[derive(Clone, Copy, Debug, PartialEq)]
struct Entry {
    transition: f64,
    load: f64,
    liberty: f64,
}

/// Times of one transient in ns. The energy window runs from the input ramp's start to its end, plus the
/// characteriser's settling time and its share for each pF of load.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Window {
    start: f64,
    ramp: f64,
    stop: f64,
}

impl Window {
    fn new(entry: &Entry) -> Window {
        let ramp = entry.transition / RAMP_SHARE;
        Window {
            start: LEAD_NS,
            ramp,
            stop: LEAD_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * entry.load,
        }
    }
}

// Liberty

fn committed_liberty(corner: &Corner) -> PathBuf {
    project_root()
        .join("lib")
        .join(format!("icsv_{}.lib", corner.name))
}

/// Reads the committed Liberty of one corner and refuses one of another corner or in other units.
fn read_corner(corner: &Corner) -> Result<Group, String> {
    let library = parse_library(&read(&committed_liberty(corner))?)?;
    let name = format!("icsv_{}", corner.name);
    if library.names != [name.as_str()] {
        return Err(format!("{} is not library ({name})", library.label()));
    }
    check_units(&library)?;
    check_corner(&library, corner.vdd, corner.temperature)?;
    Ok(library)
}

/// The entry of each case, refused unless the arc from A to X is positive unate.
fn entries(library: &Group) -> Result<Vec<Entry>, String> {
    let cell = library.child("cell", CELL)?;
    let pin = cell.child("pin", "X")?;
    let senses: Vec<&str> = pin
        .children("timing")
        .filter(|arc| arc.word("related_pin") == Ok("A"))
        .map(|arc| arc.word("timing_sense"))
        .collect::<Result<_, _>>()?;
    if senses != ["positive_unate"] {
        return Err(format!(
            "{CELL} X from A has the timing senses {senses:?}, not one positive_unate"
        ));
    }
    CASES
        .iter()
        .map(|case| {
            let table = arc_table(library, cell, "X", "A", case.arc_kind(), case.table)?;
            let (row, column) = case.entry;
            Ok(Entry {
                transition: *table
                    .transitions
                    .get(row)
                    .ok_or(format!("{} has no transition {row}", case.table))?,
                load: *table
                    .loads
                    .get(column)
                    .ok_or(format!("{} has no load {column}", case.table))?,
                liberty: table.at(case.entry)?,
            })
        })
        .collect()
}

// Deck

/// The bench node of each port of the extracted buffer.
fn node(port: &str) -> Result<&'static str, String> {
    match port {
        "A" => Ok("a"),
        "X" => Ok("x"),
        "VPWR" | "VPB" => Ok("vpwr"),
        "VGND" | "VNB" => Ok("0"),
        _ => Err(format!("{CELL} has an unknown port {port}")),
    }
}

fn seconds(nanoseconds: f64) -> String {
    format!("{:.6e}", nanoseconds * 1e-9)
}

/// One transient for each case, each from the operating point before its edge, then the operating point after it.
///
/// Each transient runs one lead past its window, because ngspice's find fails at the transient's last time.
fn deck(
    corner: &Corner,
    models: &Path,
    netlist: &Path,
    ports: &[String],
    entries: &[Entry],
    step_ns: f64,
) -> Result<String, String> {
    let nodes = ports
        .iter()
        .map(|port| node(port))
        .collect::<Result<Vec<_>, _>>()?;
    for needed in ["a", "x", "vpwr", "0"] {
        if !nodes.contains(&needed) {
            return Err(format!("no {CELL} port is tied to {needed}"));
        }
    }
    let vdd = corner.vdd;
    let mut deck = format!(
        "* {CELL} re-simulated at {} with a step of {} ps\n.lib \"{}\" {}\n.temp {}\n.include \"{}\"\n",
        corner.name,
        step_ns * 1e3,
        models.display(),
        corner.process,
        corner.temperature,
        netlist.display()
    );
    deck.push_str(&format!("vpwr vpwr 0 {vdd}\n"));
    deck.push_str("va a 0 pulse(0 0 0 1e-12 1e-12 1 2)\n");
    deck.push_str("cload x 0 1e-15\n");
    deck.push_str(&format!("xbuf {} {CELL}\n", nodes.join(" ")));
    deck.push_str(".control\nset num_threads=1\n");

    for (case, entry) in CASES.iter().zip(entries) {
        let window = Window::new(entry);
        let label = case.table;
        let (from, to) = if case.output_rises {
            (0.0, vdd)
        } else {
            (vdd, 0.0)
        };
        let sense = if case.output_rises { "rise" } else { "fall" };

        // Edge
        deck.push_str(&format!("alter cload = {:.6e}\n", entry.load * 1e-12));
        deck.push_str(&format!(
            "alter @va[pulse] = [ {from} {to} {} {} {} 1 2 ]\n",
            seconds(window.start),
            seconds(window.ramp),
            seconds(window.ramp)
        ));
        deck.push_str(&format!(
            "tran {} {} 0 {}\n",
            seconds(step_ns),
            seconds(window.stop + LEAD_NS),
            seconds(step_ns)
        ));
        for (name, share) in [("low", 0.2), ("high", 0.8)] {
            deck.push_str(&format!(
                "meas tran {label}_{name} when v(x)={:.6} {sense}=1\n",
                share * vdd
            ));
        }
        deck.push_str(&format!(
            "meas tran {label}_charge integ i(vpwr) from={} to={}\n",
            seconds(window.start),
            seconds(window.stop)
        ));
        deck.push_str(&format!(
            "meas tran {label}_output find v(x) at={}\n",
            seconds(window.stop)
        ));
        deck.push_str("destroy all\n");

        // Operating point after the edge
        deck.push_str(&format!(
            "alter @va[pulse] = [ {to} {to} 0 1e-12 1e-12 1 2 ]\n"
        ));
        deck.push_str(&format!(
            "op\nlet {label}_leakage = i(vpwr)\nprint {label}_leakage\ndestroy all\n"
        ));
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

// Measures

/// The figure of each case in the Liberty's units, ns or pJ, from one run's log.
///
/// The energy is the supply's over the window, less the leakage at the operating point after the edge over the same
/// window and, on a rising output, the load's C V squared.
fn figures(log: &str, corner: &Corner, entries: &[Entry]) -> Result<Vec<f64>, String> {
    let vdd = corner.vdd;
    CASES
        .iter()
        .zip(entries)
        .map(|(case, entry)| {
            let label = case.table;
            let window = Window::new(entry);

            // Settling at the window's end
            let target = if case.output_rises { vdd } else { 0.0 };
            let output = measured(log, &format!("{label}_output"))?;
            if (output - target).abs() > SETTLED_SHARE * vdd {
                return Err(format!(
                    "{label}: the output is at {output:.4} V at its window's end, not within {:.3} V of {target} V",
                    SETTLED_SHARE * vdd
                ));
            }

            if case.is_time() {
                let low = measured(log, &format!("{label}_low"))?;
                let high = measured(log, &format!("{label}_high"))?;
                return Ok((high - low).abs() * 1e9);
            }

            // ngspice counts the current into the source's positive node, so the supply delivers the negative
            let delivered = -vdd * measured(log, &format!("{label}_charge"))?;
            let leakage = -vdd
                * measured(log, &format!("{label}_leakage"))?
                * (window.stop - window.start)
                * 1e-9;
            let charged = if case.output_rises {
                entry.load * 1e-12 * vdd * vdd
            } else {
                0.0
            };
            Ok((delivered - leakage - charged) * 1e12)
        })
        .collect()
}

/// The larger of the specification's share of the re-simulated figure and, for a time, its floor.
fn allowance(case: &Case, resimulated: f64) -> f64 {
    let share = SHARE * resimulated.abs();
    if case.is_time() {
        share.max(FLOOR_NS)
    } else {
        share
    }
}

/// Prints one case and fails when the step has not converged or the Liberty lies outside the allowance.
fn judge(
    corner: &Corner,
    case: &Case,
    entry: &Entry,
    first: f64,
    halved: f64,
) -> Result<(), String> {
    let (unit, scale, converged) = if case.is_time() {
        ("ps", 1e3, CONVERGED_NS)
    } else {
        ("fJ", 1e3, CONVERGED_PJ)
    };
    let allowed = allowance(case, halved);
    let error = (entry.liberty - halved).abs();
    let change = (halved - first).abs();
    eprintln!(
        "  {CELL} {} | {} | {} ns, {} pF | re-simulated {:.2} {unit}, {:.3} {unit} from halving the step | Liberty {:.2} {unit} | allowance {:.2} {unit} | error over allowance {:.2}",
        case.table,
        corner.name,
        entry.transition,
        entry.load,
        halved * scale,
        change * scale,
        entry.liberty * scale,
        allowed * scale,
        error / allowed
    );
    let place = format!(
        "{CELL} {} at {}, {} ns and {} pF",
        case.table, corner.name, entry.transition, entry.load
    );
    if !(change < converged) {
        return Err(format!(
            "{place}: halving the step moved the figure by {:.3} {unit}, not less than {:.1} {unit}",
            change * scale,
            converged * scale
        ));
    }
    if !(error <= allowed) {
        return Err(format!(
            "{place}: Liberty {:.2} {unit} against re-simulated {:.2} {unit}, outside {:.2} {unit}",
            entry.liberty * scale,
            halved * scale,
            allowed * scale
        ));
    }
    Ok(())
}

/// Re-simulates one corner at the first and the halved step, and judges each case.
fn resimulate(corner: &Corner) -> Result<Vec<String>, String> {
    eprintln!("  {CELL} at {}", corner.name);
    let library = read_corner(corner)?;
    let entries = entries(&library)?;
    let netlist = read_netlist(CELL)?;
    let models = kit_folder()?.join("sky130.lib.spice");

    let mut runs = Vec::new();
    for (step, name) in [(STEP_NS, "first"), (STEP_NS / 2.0, "halved")] {
        let text = deck(
            corner,
            &models,
            &netlist_path(CELL),
            &netlist.ports,
            &entries,
            step,
        )?;
        let folder = scratch(&format!("resimulation-{}-{name}", corner.name))?;
        let log = run_ngspice(&folder, "ngspice", &text)?;
        runs.push(
            figures(&log, corner, &entries)
                .map_err(|error| format!("{error}; see {}", folder.join("deck.log").display()))?,
        );
    }

    let mut misses = Vec::new();
    for (index, (case, entry)) in CASES.iter().zip(&entries).enumerate() {
        if let Err(miss) = judge(corner, case, entry, runs[0][index], runs[1][index]) {
            misses.push(miss);
        }
    }
    Ok(misses)
}

#[test]
fn buffer_slow_input_and_heavy_load_entries_resimulate() -> Result<(), String> {
    eprintln!(
        "re-simulating {CELL}'s slow-input transitions and heavy-load energies at each corner"
    );
    let mut misses = Vec::new();
    for corner in &corners()? {
        misses.extend(resimulate(corner)?);
    }
    fail_on(misses)
}

// Limits of the check itself

fn typical() -> Corner {
    Corner {
        name: "tt_025C_1v80".to_string(),
        process: "tt".to_string(),
        vdd: 1.8,
        temperature: 25.0,
    }
}

fn entry(liberty: f64) -> Entry {
    Entry {
        transition: 1.5,
        load: 0.001,
        liberty,
    }
}

#[test]
fn fails_a_liberty_of_another_corner_or_none() {
    eprintln!("reading the tt Liberty as if it were at 1.6 V, then a corner with no Liberty");
    assert!(read_corner(&typical()).is_ok());
    let low = Corner {
        vdd: 1.6,
        ..typical()
    };
    assert!(read_corner(&low).is_err());
    let none = Corner {
        name: "nokit_025C_1v80".to_string(),
        ..typical()
    };
    assert!(read_corner(&none).is_err());
}

#[test]
fn allowance_takes_the_larger_of_share_and_floor() {
    eprintln!("checking the allowance where the floor is larger and where the share is");
    let time = CASES[0];
    let energy = CASES[2];
    assert!((allowance(&time, 0.030) - 0.002).abs() < 1e-15);
    assert!((allowance(&time, 0.060) - 0.003).abs() < 1e-15);
    assert!((allowance(&energy, 0.014) - 0.0007).abs() < 1e-15);
    assert!((allowance(&energy, -0.014) - 0.0007).abs() < 1e-15);
}

#[test]
fn fails_a_figure_just_past_its_allowance() {
    eprintln!("checking Liberty figures just inside and just past the allowance, above and below");
    let time = CASES[0];
    let energy = CASES[3];
    for (case, resimulated, allowed) in [
        (time, 0.030, 0.002),
        (time, 0.060, 0.003),
        (energy, 0.020, 0.001),
    ] {
        for sign in [1.0, -1.0] {
            let inside = entry(resimulated + sign * allowed * 0.999);
            let past = entry(resimulated + sign * allowed * 1.001);
            assert!(judge(&typical(), &case, &inside, resimulated, resimulated).is_ok());
            assert!(judge(&typical(), &case, &past, resimulated, resimulated).is_err());
        }
    }
}

#[test]
fn fails_a_step_that_has_not_converged() {
    eprintln!("checking halving changes just under and just over 0.1 ps and 0.1 fJ");
    for (case, converged) in [(CASES[1], CONVERGED_NS), (CASES[2], CONVERGED_PJ)] {
        for sign in [1.0, -1.0] {
            let halved = 0.05;
            let settled = halved + sign * converged * 0.99;
            let moving = halved + sign * converged * 1.01;
            assert!(judge(&typical(), &case, &entry(halved), settled, halved).is_ok());
            assert!(judge(&typical(), &case, &entry(halved), moving, halved).is_err());
        }
    }
    assert!(judge(&typical(), &CASES[0], &entry(0.05), f64::NAN, 0.05).is_err());
}

/// Measures as ngspice prints them for a deck of the four cases, each settled
fn measures(vdd: f64) -> String {
    let mut log = String::new();
    for case in &CASES {
        let label = case.table;
        let target = if case.output_rises { vdd } else { 0.0 };
        log.push_str(&format!("{label}_low = 1.000000e-09\n"));
        log.push_str(&format!("{label}_high = 1.045000e-09\n"));
        log.push_str(&format!("{label}_charge = -2.000000e-14\n"));
        log.push_str(&format!("{label}_output = {target:.6e}\n"));
        log.push_str(&format!("{label}_leakage = -1.000000e-09\n"));
    }
    log
}

#[test]
fn measures_transitions_and_energies_from_a_log() {
    eprintln!(
        "measuring the four cases from a log, and failing garbled, missing and unsettled ones"
    );
    let corner = &typical();
    let entries =
        [entry(0.0), entry(0.0), entry(0.0), entry(0.0)].map(|entry| Entry { load: 0.1, ..entry });
    let log = measures(corner.vdd);
    let found = figures(&log, corner, &entries).unwrap();

    // The supply gives 36 fJ, 1 nA over the 13 ns window 0.0234 fJ, and the rising load takes 324 fJ
    let window = Window::new(&entries[0]);
    let leakage = 1.8 * 1e-9 * (window.stop - window.start) * 1e-9 * 1e12;
    assert!((found[0] - 0.045).abs() < 1e-12);
    assert!((found[1] - 0.045).abs() < 1e-12);
    assert!((found[2] - (0.036 - leakage - 0.324)).abs() < 1e-12);
    assert!((found[3] - (0.036 - leakage)).abs() < 1e-12);

    for broken in [
        log.replace("rise_power_leakage = -1.000000e-09\n", ""),
        log.replace(
            "fall_transition_high = 1.045000e-09",
            "fall_transition_high = nan",
        ),
        log.replace(
            "fall_power_output = 0.000000e0",
            "fall_power_output = 2.000000e-02",
        ),
        log.replace(
            "rise_transition_low = 1.000000e-09\n",
            "rise_transition_low = 1.000000e-09\nrise_transition_low = 1.000000e-09\n",
        ),
    ] {
        assert!(figures(&broken, corner, &entries).is_err());
    }
}

#[test]
fn writes_each_case_from_its_operating_point() {
    eprintln!("writing the deck and refusing one with an unknown port");
    let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"].map(String::from);
    let entries = [entry(0.0), entry(0.0), entry(0.0), entry(0.0)];
    let slow = Corner {
        name: "ss_100C_1v60".to_string(),
        process: "ss".to_string(),
        vdd: 1.6,
        temperature: 100.0,
    };
    let text = deck(
        &slow,
        Path::new("/kit/sky130.lib.spice"),
        Path::new("/build/icsv_buf_2.spice"),
        &ports,
        &entries,
        STEP_NS,
    )
    .unwrap();
    assert!(text.contains(".lib \"/kit/sky130.lib.spice\" ss"));
    assert!(text.contains("xbuf a 0 0 vpwr vpwr x icsv_buf_2"));
    assert!(text.contains("meas tran fall_transition_low when v(x)=0.320000 fall=1"));
    assert!(text.contains("alter @va[pulse] = [ 1.6 1.6 0 1e-12 1e-12 1 2 ]"));
    assert!(text.contains("tran 1.000000e-12 "));

    let mut unknown = ports.to_vec();
    unknown.push("KAPWR".to_string());
    assert!(deck(
        &slow,
        Path::new("/kit/sky130.lib.spice"),
        Path::new("/build/icsv_buf_2.spice"),
        &unknown,
        &entries,
        STEP_NS
    )
    .is_err());
}
