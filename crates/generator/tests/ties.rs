// Tap ties counted from layout against their netlists

mod common;

use common::{kit, project_file};
use generator::library::parse_library;
use generator::template::Template;
use generator::ties::{count, TieValues, Ties};
use std::path::PathBuf;
use technology::MagicTech;

/// The kit's one-site tap, which bounds icsv_tap's ties
const KIT_TAP: &str = "sky130_fd_sc_hd__tapvpwrvgnd_1";

/// A netlist resistor may differ from the count by its rounding to 0.1 ohm, over a few resistors.
const TOLERANCE_OHM: f64 = 0.1;

fn values() -> TieValues {
    let tech = MagicTech::read_default().expect("the kit's tech file reads");
    TieValues::read(&tech).expect("the tech file gives every tie value")
}

fn icsv_ties() -> Ties {
    let kit = kit();
    let template = Template::parse(&project_file("template/icsv.toml")).unwrap();
    let cells = parse_library(&project_file("cells/library.toml")).unwrap();
    let spec = cells.iter().find(|cell| cell.name == "icsv_tap").unwrap();
    let drawing = generator::draw(spec, &template, &kit.rules, kit.layers).unwrap();
    count(&drawing.cell, &kit.layers, &values()).unwrap()
}

fn kit_ties() -> Ties {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let pdk = std::env::var("PDK").expect("PDK is set");
    let path = PathBuf::from(root)
        .join(pdk)
        .join("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds");
    eprintln!("  reading {}", path.display());
    let file = formats::read_gds(&path).unwrap();
    let cells: Vec<_> = file.cells_named(KIT_TAP).collect();
    let [(_, cell)] = cells[..] else {
        panic!("the kit's GDS holds {} structures {KIT_TAP}", cells.len());
    };
    count(cell, &kit().layers, &values()).unwrap()
}

#[derive(Clone, Debug, PartialEq)]
struct Resistor {
    first: String,
    second: String,
    ohm: f64,
}

/// Resistors of one subcircuit; capacitors are passed over and any other element is refused.
fn resistors(netlist: &str, cell: &str) -> Result<Vec<Resistor>, String> {
    let lines: Vec<&str> = netlist
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('*'))
        .collect();
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().take(2).collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell
        })
        .ok_or(format!("no .subckt {cell}"))?;
    let mut found = Vec::new();
    for line in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0].chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('.') if words[0].eq_ignore_ascii_case(".ends") => return Ok(found),
            Some('C') => {}
            Some('R') if words.len() == 4 => {
                let ohm: f64 = words[3]
                    .parse()
                    .map_err(|_| format!("{}: '{}' is not a number of ohms", words[0], words[3]))?;
                if !(ohm.is_finite() && ohm > 0.0) {
                    return Err(format!("{}: {ohm} ohm is not a resistance", words[0]));
                }
                found.push(Resistor {
                    first: words[1].to_string(),
                    second: words[2].to_string(),
                    ohm,
                });
            }
            _ => return Err(format!("'{line}' is no resistor or capacitor")),
        }
    }
    Err(format!("{cell} has no .ends"))
}

/// Resistance between two nodes, from one ampere driven in at the first with the second grounded.
fn equivalent(resistors: &[Resistor], from: &str, to: &str) -> Result<f64, String> {
    // Nodes that reach the driven node
    let mut nodes = vec![from.to_string()];
    let mut grew = true;
    while grew {
        grew = false;
        for resistor in resistors {
            for (near, far) in [
                (&resistor.first, &resistor.second),
                (&resistor.second, &resistor.first),
            ] {
                if nodes.contains(near) && !nodes.contains(far) {
                    nodes.push(far.clone());
                    grew = true;
                }
            }
        }
    }
    if !nodes.iter().any(|node| node == to) {
        return Err(format!("{from} has no resistive path to {to}"));
    }
    nodes.retain(|node| node != to);

    // Conductance matrix with the current in the last column
    let size = nodes.len();
    let index = |node: &str| nodes.iter().position(|other| other == node);
    let mut matrix = vec![vec![0.0; size + 1]; size];
    for resistor in resistors {
        let conductance = 1.0 / resistor.ohm;
        let (first, second) = (index(&resistor.first), index(&resistor.second));
        for (own, other) in [(first, second), (second, first)] {
            if let Some(row) = own {
                matrix[row][row] += conductance;
                if let Some(column) = other {
                    matrix[row][column] -= conductance;
                }
            }
        }
    }
    matrix[0][size] = 1.0;

    // Gaussian elimination, then the driven node's voltage
    for pivot in 0..size {
        let best = (pivot..size)
            .max_by(|&a, &b| matrix[a][pivot].abs().total_cmp(&matrix[b][pivot].abs()))
            .unwrap();
        matrix.swap(pivot, best);
        if matrix[pivot][pivot].abs() < 1e-15 {
            return Err(format!("the network from {from} to {to} is singular"));
        }
        for row in 0..size {
            if row != pivot {
                let factor = matrix[row][pivot] / matrix[pivot][pivot];
                for column in pivot..=size {
                    matrix[row][column] -= factor * matrix[pivot][column];
                }
            }
        }
    }
    Ok(matrix[0][size] / matrix[0][0])
}

/// Compares both ties of a netlist with their count, printing each.
fn check_netlist(path: &str, cell: &str, ties: &Ties) {
    eprintln!("  reading {path}");
    let resistors = resistors(&project_file(path), cell).unwrap();
    for (tie, rail, body, name) in [
        (&ties.n, "VPWR", "VPB", "n-tie"),
        (&ties.p, "VGND", "VNB", "p-tie"),
    ] {
        let netlist = equivalent(&resistors, rail, body).unwrap();
        let counted = tie.resistance_ohm();
        eprintln!(
            "  {cell} {name}: {} licons, {:.3} squares to the first, gaps {:?} squares, count {counted:.2} ohm, netlist {netlist:.2} ohm",
            tie.licons(),
            tie.rail_squares,
            tie.gap_squares
                .iter()
                .map(|gap| format!("{gap:.3}"))
                .collect::<Vec<_>>()
        );
        assert!(
            (netlist - counted).abs() <= TOLERANCE_OHM,
            "{cell} {name}: the netlist gives {netlist:.2} ohm and the layout counts {counted:.2} ohm"
        );
    }
}

#[test]
fn icsv_tap_netlist_matches_its_layout() {
    eprintln!("counting icsv_tap's ties from its drawing against cells/icsv_tap.rc.spice");
    check_netlist("cells/icsv_tap.rc.spice", "icsv_tap", &icsv_ties());
}

#[test]
fn kit_tap_netlist_matches_its_layout() {
    eprintln!("counting the kit's one-site tap from the kit's GDS against its counted netlist");
    check_netlist(&format!("benches/{KIT_TAP}.rc.spice"), KIT_TAP, &kit_ties());
}

#[test]
fn tie_bounds_are_the_kit_taps_drops() {
    eprintln!("checking that each tie bound is the kit tap's drop at 1 mA, rounded up to 0.1 mV");
    let resistors = resistors(
        &project_file(&format!("benches/{KIT_TAP}.rc.spice")),
        KIT_TAP,
    )
    .unwrap();
    let configuration: toml::Value = project_file("signoff/icsv.toml").parse().unwrap();
    let specs = configuration["spec"].as_array().unwrap();
    for (name, rail, body) in [
        ("tap_vpb_tie", "VPWR", "VPB"),
        ("tap_vnb_tie", "VGND", "VNB"),
    ] {
        let spec = specs
            .iter()
            .find(|spec| spec["name"].as_str() == Some(name))
            .unwrap_or_else(|| panic!("no spec {name}"));
        let bound = spec["max"].as_float().unwrap();

        // One ohm drops one millivolt at 1 mA
        let drop = equivalent(&resistors, rail, body).unwrap();
        let rounded = (drop * 10.0 - 1e-9).ceil() / 10.0;
        eprintln!("  {name}: kit tap {drop:.3} mV, rounded up {rounded:.1} mV, bound {bound} mV");
        assert_eq!(bound, rounded, "{name}");
    }
}

const NETWORK: &str = "* nokit ties
.subckt nokit_tap VGND VNB VPB VPWR
R1 VPWR a 10
R2 a VPB 100
R3 a b 20
R4 b VPB 100
Rp VGND VNB 300
C1 VGND VPWR 1f
.ends nokit_tap
";

#[test]
fn equivalent_resistance_of_a_small_ladder() {
    eprintln!("solving a ladder of known resistance, from either end");
    let resistors = resistors(NETWORK, "nokit_tap").unwrap();
    let ladder = 10.0 + 100.0 * 120.0 / 220.0;
    for (from, to) in [("VPWR", "VPB"), ("VPB", "VPWR")] {
        let found = equivalent(&resistors, from, to).unwrap();
        assert!((found - ladder).abs() < 1e-9, "{from} to {to}: {found}");
    }
    assert!((equivalent(&resistors, "VGND", "VNB").unwrap() - 300.0).abs() < 1e-9);
}

#[test]
fn refuses_garbled_and_open_netlists() {
    eprintln!("refusing garbled netlists and ties without a path");
    let refused = |case: &str, result: Result<f64, String>| match result {
        Ok(value) => panic!("{case} was accepted: {value}"),
        Err(error) => eprintln!("  {case}: refused, {error}"),
    };
    let solve = |text: &str, from: &str, to: &str| {
        resistors(text, "nokit_tap").and_then(|found| equivalent(&found, from, to))
    };
    refused(
        "a garbled value",
        solve(&NETWORK.replace("R3 a b 20", "R3 a b 2O"), "VPWR", "VPB"),
    );
    refused(
        "a zero resistor",
        solve(&NETWORK.replace("R3 a b 20", "R3 a b 0"), "VPWR", "VPB"),
    );
    refused(
        "a transistor",
        solve(
            &NETWORK.replace("C1 VGND VPWR 1f", "X1 a b c d nfet"),
            "VPWR",
            "VPB",
        ),
    );
    refused(
        "a missing .ends",
        solve(&NETWORK.replace(".ends nokit_tap", ""), "VPWR", "VPB"),
    );
    refused(
        "another cell",
        resistors(NETWORK, "nokit_other").map(|_| 0.0),
    );
    refused("a tie with no path", solve(NETWORK, "VPWR", "VNB"));
}
