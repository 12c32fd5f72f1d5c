// Sample cells for the writers' tests
//
// The Liberty writer's unit tests include this file and share it with the Verilog writer's; the tool tests include it too
// and import `model` at their root. Within one arc no two entries of its six tables are equal, so a swapped table, row or
// column shows.

use crate::model::{
    Arc, CellResult, Corner, InputPin, Leakage, OutputPin, PowerKind, PowerPin, Sense, Table,
};

pub fn corner() -> Corner {
    Corner {
        name: "tt_025C_1v80".to_string(),
        process: "tt".to_string(),
        vdd: 1.8,
        temperature: 25.0,
    }
}

/// Grid of the inverter and NAND: three transitions by four loads.
pub fn grid_a() -> (Vec<f64>, Vec<f64>) {
    (
        vec![0.01, 0.0531, 0.2823],
        vec![0.0005, 0.00265, 0.014, 0.0742],
    )
}

/// Grid of the AOI: three transitions by five loads.
pub fn grid_b() -> (Vec<f64>, Vec<f64>) {
    (vec![0.02, 0.08, 0.2], vec![0.001, 0.004, 0.01, 0.03, 0.05])
}

/// Entry (row, column) is seed + row / 10 + column / 100, with digits down to the ninth significant one.
pub fn table(grid: &(Vec<f64>, Vec<f64>), seed: f64) -> Table {
    let (transitions_ns, loads_pf) = grid.clone();
    let values = (0..transitions_ns.len())
        .map(|row| {
            (0..loads_pf.len())
                .map(|column| seed + row as f64 / 10.0 + column as f64 / 100.0 + 1.23456789e-5)
                .collect()
        })
        .collect();
    Table {
        transitions_ns,
        loads_pf,
        values,
    }
}

/// An arc whose six tables start from different seeds, rise below fall.
pub fn arc(related_pin: &str, sense: Sense, grid: &(Vec<f64>, Vec<f64>), seed: f64) -> Arc {
    Arc {
        related_pin: related_pin.to_string(),
        sense,
        cell_rise: table(grid, seed),
        cell_fall: table(grid, seed + 0.005),
        rise_transition: table(grid, seed + 0.002),
        fall_transition: table(grid, seed + 0.003),
        rise_energy: table(grid, seed + 0.004),
        fall_energy: table(grid, seed - 0.5),
    }
}

pub fn power_pins() -> Vec<PowerPin> {
    [
        ("VGND", PowerKind::PrimaryGround),
        ("VNB", PowerKind::Pwell),
        ("VPB", PowerKind::Nwell),
        ("VPWR", PowerKind::PrimaryPower),
    ]
    .into_iter()
    .map(|(name, kind)| PowerPin {
        name: name.to_string(),
        kind,
    })
    .collect()
}

pub fn input(name: &str, rise_capacitance: f64) -> InputPin {
    InputPin {
        name: name.to_string(),
        rise_capacitance,
        fall_capacitance: rise_capacitance * 0.9,
    }
}

/// Leakage in every state of the inputs, first input most significant, each state a different figure.
pub fn leakage(inputs: &[&str], base_nw: f64) -> Vec<Leakage> {
    (0..1usize << inputs.len())
        .map(|code| {
            let when = inputs
                .iter()
                .enumerate()
                .map(|(index, pin)| {
                    if code >> (inputs.len() - 1 - index) & 1 == 1 {
                        pin.to_string()
                    } else {
                        format!("!{pin}")
                    }
                })
                .collect::<Vec<_>>()
                .join("&");
            Leakage {
                when,
                power_nw: base_nw + code as f64 * 0.25,
            }
        })
        .collect()
}

pub fn inverter() -> CellResult {
    CellResult {
        name: "icsv_inv_1".to_string(),
        area_um2: 3.9960,
        power_pins: power_pins(),
        inputs: vec![input("A", 0.00231)],
        outputs: vec![OutputPin {
            name: "Y".to_string(),
            function: "!A".to_string(),
            max_capacitance: Some(0.0742),
            max_transition: Some(0.2823),
            arcs: vec![arc("A", Sense::NegativeUnate, &grid_a(), 0.02)],
        }],
        leakage: leakage(&["A"], 0.5),
    }
}

pub fn nand2() -> CellResult {
    CellResult {
        name: "icsv_nand2_1".to_string(),
        area_um2: 4.7952,
        power_pins: power_pins(),
        inputs: vec![input("A", 0.00242), input("B", 0.00247)],
        outputs: vec![OutputPin {
            name: "Y".to_string(),
            function: "!(A&B)".to_string(),
            max_capacitance: Some(0.0742),
            max_transition: Some(0.2823),
            arcs: vec![
                arc("A", Sense::NegativeUnate, &grid_a(), 0.03),
                arc("B", Sense::NegativeUnate, &grid_a(), 0.04),
            ],
        }],
        leakage: leakage(&["A", "B"], 1.0),
    }
}

pub fn aoi21() -> CellResult {
    CellResult {
        name: "icsv_aoi21_1".to_string(),
        area_um2: 6.3936,
        power_pins: power_pins(),
        inputs: vec![
            input("A1", 0.00233),
            input("A2", 0.00238),
            input("B1", 0.00251),
        ],
        outputs: vec![OutputPin {
            name: "Y".to_string(),
            function: "!((A1&A2)|B1)".to_string(),
            max_capacitance: Some(0.05),
            max_transition: Some(0.2),
            arcs: vec![
                arc("A1", Sense::NegativeUnate, &grid_b(), 0.05),
                arc("A2", Sense::NegativeUnate, &grid_b(), 0.06),
                arc("B1", Sense::NegativeUnate, &grid_b(), 0.07),
            ],
        }],
        leakage: leakage(&["A1", "A2", "B1"], 2.0),
    }
}

pub fn tie() -> CellResult {
    CellResult {
        name: "icsv_conb_1".to_string(),
        area_um2: 4.7952,
        power_pins: power_pins(),
        inputs: Vec::new(),
        outputs: vec![
            OutputPin {
                name: "HI".to_string(),
                function: "1".to_string(),
                max_capacitance: None,
                max_transition: None,
                arcs: Vec::new(),
            },
            OutputPin {
                name: "LO".to_string(),
                function: "0".to_string(),
                max_capacitance: None,
                max_transition: None,
                arcs: Vec::new(),
            },
        ],
        leakage: vec![Leakage {
            when: String::new(),
            power_nw: 0.125,
        }],
    }
}

pub fn tap() -> CellResult {
    CellResult {
        name: "icsv_tap".to_string(),
        area_um2: 1.3320,
        power_pins: power_pins(),
        inputs: Vec::new(),
        outputs: Vec::new(),
        leakage: vec![Leakage {
            when: String::new(),
            power_nw: 0.0,
        }],
    }
}

pub fn library() -> Vec<CellResult> {
    vec![inverter(), nand2(), aoi21(), tie(), tap()]
}
