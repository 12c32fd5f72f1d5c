// ngspice decks

use crate::model::Corner;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

/// Output settling allowed after the input ramp, before the load's share is added.
pub const SETTLE_NS: f64 = 0.5;

/// Settling added per pF of load, about ten times the RC of the weakest drive-1 stack.
pub const SETTLE_NS_PER_PF: f64 = 100.0;

/// Time before the first input edge, so the operating point holds still.
pub const LEAD_NS: f64 = 0.1;

/// The 20 % to 80 % transition of a straight ramp is 0.6 of its full swing time.
pub const RAMP_SHARE: f64 = 0.6;

/// An output edge at no load, below the library's fastest 20 % to 80 % edge, icsv_inv_1's fall of 7.1 ps.
pub const FASTEST_EDGE_NS: f64 = 0.005;

/// Growth of an output edge for each pF of load, below the library's strongest drive, icsv_buf_2's fall at 1.8 ns per pF.
pub const EDGE_NS_PER_PF: f64 = 1.0;

/// Largest time steps across the faster of the input ramp and the output edge
pub const STEPS_PER_EDGE: f64 = 100.0;

/// One table point: the related pin rises, and in a second transient falls, while the side pins hold.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub index: usize,
    pub related: String,
    pub side: BTreeMap<String, bool>,
    pub transition_ns: f64,
    pub load_pf: f64,
}

/// When the input edge of each transient happens.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub ramp_ns: f64,
    pub start_ns: f64,
    pub stop_ns: f64,
    pub max_step_ns: f64,
}

impl Point {
    pub fn timing(&self) -> Timing {
        let ramp_ns = self.transition_ns / RAMP_SHARE;
        let window_ns = ramp_ns + SETTLE_NS + SETTLE_NS_PER_PF * self.load_pf;

        // A buffer's output edge comes from its inner stage, so it can be far faster than a slow input ramp.
        // Bound the step by the faster of the ramp and the fastest output edge at this load.
        let output_edge_ns = FASTEST_EDGE_NS + EDGE_NS_PER_PF * self.load_pf;
        let max_step_ns = (ramp_ns.min(output_edge_ns) / STEPS_PER_EDGE).clamp(0.0005, 0.02);

        Timing {
            ramp_ns,
            start_ns: LEAD_NS,
            stop_ns: LEAD_NS + window_ns,
            max_step_ns,
        }
    }

    pub fn waveform_file(&self, input_rises: bool) -> String {
        let edge = if input_rises { "rise" } else { "fall" };
        format!("point_{}_{edge}.txt", self.index)
    }
}

/// Everything one ngspice process runs for one cell at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub cell: String,
    pub corner: Corner,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub points: Vec<Point>,
    pub leakage_states: Vec<BTreeMap<String, bool>>,
}

/// The node that a cell port is tied to in the bench.
pub fn node(port: &str, inputs: &[String], outputs: &[String]) -> Result<String, String> {
    match port {
        "VPWR" | "VPB" => Ok("vpwr".to_string()),
        "VGND" | "VNB" => Ok("vgnd".to_string()),
        _ if inputs.iter().any(|pin| pin == port) => Ok(format!("in_{}", port.to_lowercase())),
        _ if outputs.iter().any(|pin| pin == port) => Ok(format!("out_{}", port.to_lowercase())),
        _ => Err(format!("port {port} is no input, output, supply or body")),
    }
}

fn level(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

fn hold(source: &str, volts: f64) -> String {
    format!("alter @{source}[pulse] = [ {volts} {volts} 0 1e-12 1e-12 1 2 ]\n")
}

fn seconds(nanoseconds: f64) -> String {
    format!("{:.6e}", nanoseconds * 1e-9)
}

fn source(pin: &str) -> String {
    format!("vin_{}", pin.to_lowercase())
}

fn load(pin: &str) -> String {
    format!("cload_{}", pin.to_lowercase())
}

/// Writes the deck, whose waveforms and printed leakage the measurement reads back.
pub fn write(bench: &Bench) -> Result<String, String> {
    let vdd = bench.corner.vdd;
    let mut deck = String::new();

    // Models, corner and cell
    writeln!(
        deck,
        "* {} at {}, written by icsv-char",
        bench.cell, bench.corner.name
    )
    .unwrap();
    writeln!(
        deck,
        ".lib \"{}\" {}",
        bench.models.display(),
        bench.corner.process
    )
    .unwrap();
    writeln!(deck, ".temp {}", bench.corner.temperature).unwrap();
    writeln!(deck, ".include \"{}\"", bench.netlist.display()).unwrap();

    // Supplies, inputs and loads
    writeln!(deck, "vpwr vpwr 0 {vdd}").unwrap();
    writeln!(deck, "vgnd vgnd 0 0").unwrap();
    for pin in &bench.inputs {
        writeln!(
            deck,
            "{} {} 0 pulse(0 0 0 1e-12 1e-12 1 2)",
            source(pin),
            node(pin, &bench.inputs, &bench.outputs)?
        )
        .unwrap();
    }
    for pin in &bench.outputs {
        writeln!(
            deck,
            "{} {} 0 1e-15",
            load(pin),
            node(pin, &bench.inputs, &bench.outputs)?
        )
        .unwrap();
    }
    let nodes = bench
        .ports
        .iter()
        .map(|port| node(port, &bench.inputs, &bench.outputs))
        .collect::<Result<Vec<_>, _>>()?;
    writeln!(deck, "xdut {} {}", nodes.join(" "), bench.cell).unwrap();

    // Two transients for each table point, each from the operating point before its edge
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set num_threads=1").unwrap();
    writeln!(deck, "set wr_singlescale").unwrap();
    writeln!(deck, "set wr_vecnames").unwrap();
    for point in &bench.points {
        let timing = point.timing();
        let related = source(&point.related);
        for (pin, &high) in &point.side {
            deck.push_str(&hold(&source(pin), level(high, vdd)));
        }
        for pin in &bench.outputs {
            writeln!(deck, "alter {} = {:.6e}", load(pin), point.load_pf * 1e-12).unwrap();
        }
        let mut vectors = vec![format!(
            "v({})",
            node(&point.related, &bench.inputs, &bench.outputs)?
        )];
        for pin in &bench.outputs {
            vectors.push(format!("v({})", node(pin, &bench.inputs, &bench.outputs)?));
        }
        vectors.push("i(vpwr)".to_string());
        vectors.push(format!("i({related})"));

        for input_rises in [true, false] {
            let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
            writeln!(
                deck,
                "alter @{related}[pulse] = [ {from} {to} {} {} {} 1 2 ]",
                seconds(timing.start_ns),
                seconds(timing.ramp_ns),
                seconds(timing.ramp_ns)
            )
            .unwrap();
            writeln!(
                deck,
                "tran {} {} 0 {}",
                seconds(timing.max_step_ns),
                seconds(timing.stop_ns),
                seconds(timing.max_step_ns)
            )
            .unwrap();

            // Destroying the plot keeps a failed transient from rewriting the last waveform
            writeln!(
                deck,
                "wrdata {} {}",
                point.waveform_file(input_rises),
                vectors.join(" ")
            )
            .unwrap();
            writeln!(deck, "destroy all").unwrap();
        }
        deck.push_str(&hold(&related, 0.0));
    }

    // Supply current in each static state
    for (number, state) in bench.leakage_states.iter().enumerate() {
        for (pin, &high) in state {
            deck.push_str(&hold(&source(pin), level(high, vdd)));
        }
        writeln!(deck, "op").unwrap();
        writeln!(deck, "let leakage_{number} = i(vpwr)").unwrap();
        writeln!(deck, "print leakage_{number}").unwrap();
        writeln!(deck, "destroy all").unwrap();
    }
    writeln!(deck, "echo icsv-char finished").unwrap();
    writeln!(deck, ".endc").unwrap();
    writeln!(deck, ".end").unwrap();
    Ok(deck)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> Bench {
        Bench {
            cell: "icsv_inv_1".to_string(),
            corner: Corner {
                name: "tt_025C_1v80".to_string(),
                process: "tt".to_string(),
                vdd: 1.8,
                temperature: 25.0,
            },
            models: PathBuf::from("/kit/sky130.lib.spice"),
            netlist: PathBuf::from("/build/extracted/icsv_inv_1.spice"),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
                .map(String::from)
                .to_vec(),
            inputs: vec!["A".to_string()],
            outputs: vec!["Y".to_string()],
            points: vec![Point {
                index: 0,
                related: "A".to_string(),
                side: BTreeMap::new(),
                transition_ns: 0.06,
                load_pf: 0.01,
            }],
            leakage_states: vec![[("A".to_string(), true)].into_iter().collect()],
        }
    }

    #[test]
    fn ties_ports_to_their_nodes() {
        eprintln!("writing an inverter deck");
        let deck = write(&inverter()).unwrap();
        assert!(deck.contains("xdut in_a vgnd vgnd vpwr vpwr out_y icsv_inv_1"));
        assert!(deck.contains(".lib \"/kit/sky130.lib.spice\" tt"));
        assert!(deck.contains(".temp 25"));
        assert!(deck.contains("alter cload_y = 1.000000e-14"));
        assert!(deck.contains("print leakage_0"));
        assert!(deck.contains("set num_threads=1"));
    }

    #[test]
    fn ramps_over_the_full_swing() {
        eprintln!("checking that a 60 ps transition is a 100 ps ramp");
        let timing = inverter().points[0].timing();
        assert!((timing.ramp_ns - 0.1).abs() < 1e-12);
        assert!(timing.stop_ns > timing.start_ns + timing.ramp_ns + SETTLE_NS);
        let deck = write(&inverter()).unwrap();
        assert!(deck.contains(
            "alter @vin_a[pulse] = [ 0 1.8 1.000000e-10 1.000000e-10 1.000000e-10 1 2 ]"
        ));
        assert!(deck.contains(
            "alter @vin_a[pulse] = [ 1.8 0 1.000000e-10 1.000000e-10 1.000000e-10 1 2 ]"
        ));
        assert!(deck.contains("wrdata point_0_fall.txt v(in_a) v(out_y) i(vpwr) i(vin_a)"));
    }

    #[test]
    fn steps_by_the_faster_of_ramp_and_output_edge() {
        eprintln!("checking the step where the ramp is faster and where the output edge is");
        let point = |transition_ns: f64, load_pf: f64| Point {
            transition_ns,
            load_pf,
            ..inverter().points[0].clone()
        };

        // A 100 ps ramp into 200 fF, then a 1 ns ramp into 100 fF, whose output edge is 105 ps
        let ramp_faster = point(0.06, 0.2).timing();
        let edge_faster = point(0.6, 0.1).timing();
        assert!((ramp_faster.max_step_ns - 0.001).abs() < 1e-12);
        assert!((edge_faster.max_step_ns - 0.00105).abs() < 1e-12);

        // icsv_buf_2's slowest ramp into its smallest load takes the least step
        assert_eq!(point(1.5, 0.001).timing().max_step_ns, 0.0005);
    }

    #[test]
    fn refuses_an_unknown_port() {
        eprintln!("checking that an unknown port fails");
        let mut bench = inverter();
        bench.ports.push("KAPWR".to_string());
        assert!(write(&bench).is_err());
    }
}
