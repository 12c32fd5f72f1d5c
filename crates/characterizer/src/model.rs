// Characterisation results

/// Units of every figure below, as the Liberty header states them.
pub const TIME_UNIT: &str = "1ns";
pub const CAPACITANCE_UNIT_PF: f64 = 1.0;
pub const LEAKAGE_UNIT: &str = "1nW";

/// Significant digits kept of each measured figure, far finer than the simulation's accuracy.
pub const SIGNIFICANT_DIGITS: i32 = 6;

/// Rounds a figure to `SIGNIFICANT_DIGITS`, so that rebuilt views do not differ in noise digits.
pub fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let digits = SIGNIFICANT_DIGITS - value.abs().log10().ceil() as i32;
    if digits > 0 {
        let scale = 10f64.powi(digits);
        (value * scale).round() / scale
    } else {
        let scale = 10f64.powi(-digits);
        (value / scale).round() * scale
    }
}

/// One process corner, as the locked limits name it.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
}

/// A 7 by 7 table: rows follow the input transition (ns), columns the output load (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub transitions_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// The entry at one grid point, by transition index and load index.
    pub fn value(&self, transition: usize, load: usize) -> Option<f64> {
        self.values.get(transition)?.get(load).copied()
    }

    /// Refuses a table that is not one finite value for every grid point of two rising axes.
    pub fn check(&self) -> Result<(), String> {
        for (axis, points) in [
            ("transition", &self.transitions_ns),
            ("load", &self.loads_pf),
        ] {
            if points.is_empty() {
                return Err(format!("no {axis} points"));
            }
            if let Some(point) = points
                .iter()
                .find(|point| !(point.is_finite() && **point >= 0.0))
            {
                return Err(format!(
                    "{axis} point {point} is not a finite non-negative number"
                ));
            }
            if let Some(pair) = points.windows(2).find(|pair| pair[1] <= pair[0]) {
                return Err(format!(
                    "{axis} points do not rise: {} then {}",
                    pair[0], pair[1]
                ));
            }
        }
        if self.values.len() != self.transitions_ns.len() {
            return Err(format!(
                "{} rows of values for {} transitions",
                self.values.len(),
                self.transitions_ns.len()
            ));
        }
        for (row, values) in self.values.iter().enumerate() {
            if values.len() != self.loads_pf.len() {
                return Err(format!(
                    "row {row} has {} values for {} loads",
                    values.len(),
                    self.loads_pf.len()
                ));
            }
            if let Some(value) = values.iter().find(|value| !value.is_finite()) {
                return Err(format!("row {row} holds {value}"));
            }
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// Delay, transition and internal energy from one input to one output.
///
/// Delays and transitions are in ns, energies in pJ (pF times V squared).
/// A rise table is for the output rising.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_energy: Table,
    pub fall_energy: Table,
}

/// Input pin capacitance in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        significant((self.rise_capacitance + self.fall_capacitance) / 2.0)
    }
}

/// An output with its Liberty function, such as "!(A&B)" or "1".
#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub arcs: Vec<Arc>,
}

/// Leakage in nW for one input state, given as a Liberty `when` ("A&!B"), empty for a cell without inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub power_nw: f64,
}

/// Liberty's pg_type of a supply or body port.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PowerKind {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PowerPin {
    pub name: String,
    pub kind: PowerKind,
}

/// Everything measured for one cell at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CellResult {
    pub name: String,
    pub area_um2: f64,
    pub power_pins: Vec<PowerPin>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<Leakage>,
}

impl CellResult {
    /// Mean leakage over the input states, in nW, for a cell that was simulated.
    pub fn cell_leakage(&self) -> Option<f64> {
        if self.leakage.is_empty() {
            return None;
        }
        Some(significant(
            self.leakage.iter().map(|state| state.power_nw).sum::<f64>()
                / self.leakage.len() as f64,
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn keeps_six_significant_digits() {
        eprintln!("rounding figures to six significant digits");
        assert_eq!(significant(0.0028310539790017478), 0.00283105);
        assert_eq!(significant(-0.0012345649), -0.00123456);
        assert_eq!(significant(123.4567891), 123.457);
        assert_eq!(significant(0.0), 0.0);
        assert_eq!(significant(1234567.0), 1234570.0);
    }
}
