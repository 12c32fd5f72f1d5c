// Arcs and tables

use crate::deck::Point;
use crate::function::{self, Assignment, Expression};
use crate::input::{CellEntry, Entry, Grid};
use crate::measure::EventFigures;
use crate::model::{
    significant, Arc, CellResult, InputPin, Leakage, OutputPin, PowerKind, PowerPin, Sense, Table,
};
use std::collections::BTreeMap;

/// A related pin with one state of the other inputs in which it moves at least one output.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub related: String,
    pub side: BTreeMap<String, bool>,
}

/// What one ngspice run of a cell simulates.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub assignments: Vec<Assignment>,
    pub cases: Vec<Case>,
    pub points: Vec<Point>,
    pub leakage_states: Vec<BTreeMap<String, bool>>,
    pub grid: Option<Grid>,
}

/// Both events of one point for one output: the input rising, then falling.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointFigures {
    pub input_rising: EventFigures,
    pub input_falling: EventFigures,
}

/// Output levels before and after the related pin rises, in one side state.
pub fn response(
    expression: &Expression,
    related: &str,
    side: &BTreeMap<String, bool>,
) -> Result<(bool, bool), String> {
    let mut levels = side.clone();
    levels.insert(related.to_string(), false);
    let low = expression
        .evaluate(&levels)
        .map_err(|error| error.to_string())?;
    levels.insert(related.to_string(), true);
    let high = expression
        .evaluate(&levels)
        .map_err(|error| error.to_string())?;
    Ok((low, high))
}

/// Lists the cases, points and leakage states of a cell.
pub fn plan(cell: &CellEntry, grid: Option<&Grid>) -> Result<Plan, String> {
    // A cell without outputs, such as the tap, has nothing to simulate
    let assignments = if cell.outputs.is_empty() {
        Vec::new()
    } else {
        function::parse_assignments(&cell.function)
            .map_err(|error| format!("{}: {error}", cell.name))?
    };
    let assigned: Vec<&str> = assignments
        .iter()
        .map(|assignment| assignment.output.as_str())
        .collect();
    if assigned != cell.outputs.iter().map(String::as_str).collect::<Vec<_>>() {
        return Err(format!(
            "{}: the function assigns {:?}, the outputs are {:?}",
            cell.name, assigned, cell.outputs
        ));
    }
    for assignment in &assignments {
        for pin in assignment.expression.pins() {
            if !cell.inputs.contains(&pin) {
                return Err(format!(
                    "{}: {} reads {pin}, which is no input",
                    cell.name, assignment.output
                ));
            }
        }
    }

    // Side states that let each input move an output
    let mut cases = Vec::new();
    for related in &cell.inputs {
        let others: Vec<String> = cell
            .inputs
            .iter()
            .filter(|pin| *pin != related)
            .cloned()
            .collect();
        for side in function::states(&others) {
            let mut moves = false;
            for assignment in &assignments {
                let (low, high) = response(&assignment.expression, related, &side)?;
                moves |= low != high;
            }
            if moves {
                cases.push(Case {
                    related: related.clone(),
                    side,
                });
            }
        }
    }

    // Every grid point of every case
    let mut points = Vec::new();
    if !cases.is_empty() {
        let grid = grid.ok_or_else(|| format!("{}: no grid for a cell with arcs", cell.name))?;
        for case in &cases {
            for &transition_ns in &grid.transitions_ns {
                for &load_pf in &grid.loads_pf {
                    points.push(Point {
                        index: points.len(),
                        related: case.related.clone(),
                        side: case.side.clone(),
                        transition_ns,
                        load_pf,
                    });
                }
            }
        }
    }

    let leakage_states = if assignments.is_empty() {
        Vec::new()
    } else {
        function::states(&cell.inputs)
    };
    Ok(Plan {
        assignments,
        cases,
        points,
        leakage_states,
        grid: grid.cloned(),
    })
}

/// The slowest side state: the greatest value of each entry.
pub fn slowest(tables: &[Table]) -> Result<Table, String> {
    let first = tables.first().ok_or("no side state to choose from")?;
    let mut result = first.clone();
    for table in &tables[1..] {
        if table.transitions_ns != first.transitions_ns || table.loads_pf != first.loads_pf {
            return Err("side states with different grids".to_string());
        }
        for (row, values) in result.values.iter_mut().zip(&table.values) {
            for (kept, value) in row.iter_mut().zip(values) {
                *kept = kept.max(*value);
            }
        }
    }
    Ok(result)
}

fn table(grid: &Grid, mut value: impl FnMut(usize, usize) -> f64) -> Table {
    Table {
        transitions_ns: grid.transitions_ns.clone(),
        loads_pf: grid.loads_pf.clone(),
        values: (0..grid.transitions_ns.len())
            .map(|row| {
                (0..grid.loads_pf.len())
                    .map(|column| significant(value(row, column)))
                    .collect()
            })
            .collect(),
    }
}

/// Builds the cell's views from the figures of every point and the supply current of every static state.
///
/// `figures[point][output]` follows the plan's points and the cell's outputs, and `supply_currents`
/// its leakage states, as ngspice reports them (negative while the supply delivers).
pub fn assemble(
    cell: &CellEntry,
    plan: &Plan,
    vdd: f64,
    area_um2: f64,
    capacitance_entry: Entry,
    figures: &[Vec<PointFigures>],
    supply_currents: &[f64],
) -> Result<CellResult, String> {
    if figures.len() != plan.points.len() {
        return Err(format!(
            "{}: {} measured points for {} planned",
            cell.name,
            figures.len(),
            plan.points.len()
        ));
    }
    if supply_currents.len() != plan.leakage_states.len() {
        return Err(format!(
            "{}: {} leakage states measured for {} planned",
            cell.name,
            supply_currents.len(),
            plan.leakage_states.len()
        ));
    }
    let size = plan
        .grid
        .as_ref()
        .map(|grid| grid.transitions_ns.len() * grid.loads_pf.len())
        .unwrap_or(0);
    let figure = |case: usize, row: usize, column: usize, output: usize| -> &PointFigures {
        let grid = plan.grid.as_ref().unwrap();
        &figures[case * size + row * grid.loads_pf.len() + column][output]
    };

    // Arcs, each from its slowest side state
    let mut outputs = Vec::new();
    for (output_index, assignment) in plan.assignments.iter().enumerate() {
        let mut arcs = Vec::new();
        for related in &cell.inputs {
            let mut states: Vec<(usize, bool)> = Vec::new();
            for (case_index, case) in plan.cases.iter().enumerate() {
                if &case.related != related {
                    continue;
                }
                let (low, high) = response(&assignment.expression, related, &case.side)?;
                if low != high {
                    states.push((case_index, high));
                }
            }
            if states.is_empty() {
                continue;
            }
            let sense = if states.iter().all(|&(_, high)| high) {
                Sense::PositiveUnate
            } else if states.iter().all(|&(_, high)| !high) {
                Sense::NegativeUnate
            } else {
                Sense::NonUnate
            };

            let grid = plan.grid.as_ref().unwrap();
            let mut collected: [Vec<Table>; 6] = Default::default();
            for &(case, output_follows) in &states {
                // The output rises on the input's rising edge when it follows the input
                let rise = |point: &PointFigures| {
                    if output_follows {
                        point.input_rising
                    } else {
                        point.input_falling
                    }
                };
                let fall = |point: &PointFigures| {
                    if output_follows {
                        point.input_falling
                    } else {
                        point.input_rising
                    }
                };
                let at = |row, column| figure(case, row, column, output_index);
                collected[0].push(table(grid, |row, column| rise(at(row, column)).delay * 1e9));
                collected[1].push(table(grid, |row, column| fall(at(row, column)).delay * 1e9));
                collected[2].push(table(grid, |row, column| {
                    rise(at(row, column)).transition * 1e9
                }));
                collected[3].push(table(grid, |row, column| {
                    fall(at(row, column)).transition * 1e9
                }));
                collected[4].push(table(grid, |row, column| {
                    rise(at(row, column)).internal_energy * 1e12
                }));
                collected[5].push(table(grid, |row, column| {
                    fall(at(row, column)).internal_energy * 1e12
                }));
            }
            let [cell_rise, cell_fall, rise_transition, fall_transition, rise_energy, fall_energy] =
                collected.map(|tables| slowest(&tables));
            arcs.push(Arc {
                related_pin: related.clone(),
                sense,
                cell_rise: cell_rise?,
                cell_fall: cell_fall?,
                rise_transition: rise_transition?,
                fall_transition: fall_transition?,
                rise_energy: rise_energy?,
                fall_energy: fall_energy?,
            });
        }
        // Hold the output to the ends of its tables
        let grid = plan.grid.as_ref().filter(|_| !arcs.is_empty());
        let max_capacitance = grid.and_then(|grid| grid.loads_pf.last().copied());
        let max_transition = grid.and_then(|grid| grid.transitions_ns.last().copied());
        outputs.push(OutputPin {
            name: assignment.output.clone(),
            function: assignment.expression.liberty(),
            max_capacitance,
            max_transition,
            arcs,
        });
    }

    // Input capacitance from the first case of each pin
    let mut inputs = Vec::new();
    for pin in &cell.inputs {
        let case = plan
            .cases
            .iter()
            .position(|case| &case.related == pin)
            .ok_or_else(|| format!("{}: input {pin} moves no output", cell.name))?;
        let point = figure(
            case,
            capacitance_entry.transition,
            capacitance_entry.load,
            0,
        );
        let rise_capacitance = point.input_rising.input_charge / vdd * 1e12;
        let fall_capacitance = -point.input_falling.input_charge / vdd * 1e12;
        if rise_capacitance <= 0.0 || fall_capacitance <= 0.0 {
            return Err(format!(
                "{}: input {pin} took no charge ({rise_capacitance:e}, {fall_capacitance:e} pF)",
                cell.name
            ));
        }
        inputs.push(InputPin {
            name: pin.clone(),
            rise_capacitance: significant(rise_capacitance),
            fall_capacitance: significant(fall_capacitance),
        });
    }

    // Leakage of every static state
    let mut leakage = Vec::new();
    for (state, &current) in plan.leakage_states.iter().zip(supply_currents) {
        let power_nw = -current * vdd * 1e9;
        if !(power_nw >= 0.0) {
            return Err(format!(
                "{}: the supply takes {current:e} A in state '{}'",
                cell.name,
                function::when(&cell.inputs, state)
            ));
        }
        leakage.push(Leakage {
            when: function::when(&cell.inputs, state),
            power_nw: significant(power_nw),
        });
    }

    Ok(CellResult {
        name: cell.name.clone(),
        area_um2,
        power_pins: power_pins(&cell.ports),
        inputs,
        outputs,
        leakage,
    })
}

/// Supply and body ports, by the kit's names.
pub fn power_pins(ports: &[String]) -> Vec<PowerPin> {
    ports
        .iter()
        .filter_map(|port| {
            let kind = match port.as_str() {
                "VPWR" => PowerKind::PrimaryPower,
                "VGND" => PowerKind::PrimaryGround,
                "VPB" => PowerKind::Nwell,
                "VNB" => PowerKind::Pwell,
                _ => return None,
            };
            Some(PowerPin {
                name: port.clone(),
                kind,
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        Grid {
            drive: 1,
            transitions_ns: vec![0.01, 0.1],
            loads_pf: vec![0.001, 0.01],
        }
    }

    fn entry(name: &str, inputs: &[&str], function: &str) -> CellEntry {
        let mut ports: Vec<String> = inputs.iter().map(|pin| pin.to_string()).collect();
        ports.extend(["VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from));
        CellEntry {
            name: name.to_string(),
            sites: 3,
            ports,
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            outputs: vec!["Y".to_string()],
            function: function.to_string(),
        }
    }

    fn figures(delay: f64) -> PointFigures {
        let event = EventFigures {
            delay,
            transition: 2.0 * delay,
            internal_energy: 1e-15,
            input_charge: 2e-15,
        };
        PointFigures {
            input_rising: event,
            input_falling: EventFigures {
                input_charge: -1.8e-15,
                delay: delay / 2.0,
                ..event
            },
        }
    }

    #[test]
    fn finds_the_side_states_of_the_aoi21() {
        eprintln!("planning the aoi21");
        let plan = plan(
            &entry("icsv_aoi21_1", &["A1", "A2", "B1"], "Y = !((A1 & A2) | B1)"),
            Some(&grid()),
        )
        .unwrap();
        let related: Vec<&str> = plan
            .cases
            .iter()
            .map(|case| case.related.as_str())
            .collect();
        assert_eq!(related, ["A1", "A2", "B1", "B1", "B1"]);
        assert_eq!(plan.points.len(), 5 * 4);
        assert_eq!(plan.leakage_states.len(), 8);
    }

    #[test]
    fn takes_the_slowest_side_state_in_either_order() {
        eprintln!("checking that the slowest side state wins whichever comes first");
        let quick = table(&grid(), |row, column| 0.01 * (row + column) as f64);
        let slow = table(&grid(), |row, column| 0.02 * (row + column) as f64 + 0.001);
        assert_eq!(slowest(&[quick.clone(), slow.clone()]).unwrap(), slow);
        assert_eq!(slowest(&[slow.clone(), quick.clone()]).unwrap(), slow);

        // Mixed: each entry comes from whichever state is slower there
        let crossing = table(&grid(), |row, _| if row == 0 { 1.0 } else { 0.0 });
        let mixed = slowest(&[crossing, slow.clone()]).unwrap();
        assert_eq!(mixed.values[0], [1.0, 1.0]);
        assert_eq!(mixed.values[1], slow.values[1]);
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn assembles_a_nand() {
        eprintln!("assembling a nand2 from made-up figures");
        let cell = entry("icsv_nand2_1", &["A", "B"], "Y = !(A & B)");
        let plan = plan(&cell, Some(&grid())).unwrap();
        assert_eq!(plan.cases.len(), 2);
        let mut measured = Vec::new();
        for (index, _) in plan.points.iter().enumerate() {
            measured.push(vec![figures(1e-11 * (index + 1) as f64)]);
        }
        let capacitance = Entry {
            transition: 1,
            load: 0,
        };
        let result = assemble(
            &cell,
            &plan,
            1.8,
            4.7952,
            capacitance,
            &measured,
            &[-1e-12, -2e-12, -3e-12, -4e-12],
        )
        .unwrap();
        let arcs = &result.outputs[0].arcs;
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[0].sense, Sense::NegativeUnate);

        // A's output rises as A falls, at half the rising-edge delay
        assert!((arcs[0].cell_rise.values[0][0] - 0.005).abs() < 1e-12);
        assert!((arcs[0].cell_fall.values[1][1] - 0.04).abs() < 1e-12);
        assert!((arcs[1].cell_fall.values[0][0] - 0.05).abs() < 1e-12);
        assert_eq!(result.inputs[0].rise_capacitance, 0.00111111);
        assert!((result.inputs[0].fall_capacitance - 1e-3).abs() < 1e-12);
        assert!((result.leakage[3].power_nw - 7.2e-3).abs() < 1e-12);
        assert_eq!(result.leakage[3].when, "A&B");
    }

    #[test]
    fn picks_the_slowest_of_three_side_states() {
        eprintln!(
            "checking B1 of the aoi21 with its slowest side state first, in the middle and last"
        );
        let cell = entry("icsv_aoi21_1", &["A1", "A2", "B1"], "Y = !((A1 & A2) | B1)");
        let plan = plan(&cell, Some(&grid())).unwrap();
        let capacitance = Entry {
            transition: 0,
            load: 0,
        };
        let leakage = vec![-1e-12; 8];
        for slow_case in [2, 3, 4] {
            let measured: Vec<Vec<PointFigures>> = plan
                .points
                .iter()
                .enumerate()
                .map(|(index, _)| {
                    vec![figures(if index / 4 == slow_case {
                        3e-11
                    } else {
                        1e-11 + 1e-13 * index as f64
                    })]
                })
                .collect();
            let result =
                assemble(&cell, &plan, 1.8, 1.0, capacitance, &measured, &leakage).unwrap();
            let b1 = &result.outputs[0].arcs[2];
            assert_eq!(b1.related_pin, "B1");
            assert!(
                (b1.cell_fall.values[1][0] - 0.03).abs() < 1e-12,
                "slow case {slow_case}"
            );
            assert!(
                (b1.fall_transition.values[0][1] - 0.06).abs() < 1e-12,
                "slow case {slow_case}"
            );
        }
    }

    #[test]
    fn refuses_mismatched_inputs() {
        eprintln!("checking missing points, reversed leakage and a function on an unknown pin");
        let cell = entry("icsv_inv_1", &["A"], "Y = !A");
        let plan = plan(&cell, Some(&grid())).unwrap();
        let measured: Vec<Vec<PointFigures>> =
            plan.points.iter().map(|_| vec![figures(1e-11)]).collect();
        let capacitance = Entry {
            transition: 0,
            load: 0,
        };
        assert!(assemble(
            &cell,
            &plan,
            1.8,
            1.0,
            capacitance,
            &measured[1..],
            &[-1e-12, -1e-12]
        )
        .is_err());
        assert!(assemble(&cell, &plan, 1.8, 1.0, capacitance, &measured, &[-1e-12]).is_err());
        assert!(assemble(
            &cell,
            &plan,
            1.8,
            1.0,
            capacitance,
            &measured,
            &[-1e-12, 1e-12]
        )
        .is_err());
        assert!(super::plan(&entry("icsv_inv_1", &["A"], "Y = !B"), Some(&grid())).is_err());
        assert!(super::plan(&entry("icsv_inv_1", &["A"], "Z = !A"), Some(&grid())).is_err());
        assert!(super::plan(&cell, None).is_err());
    }
}
