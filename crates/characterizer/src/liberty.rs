// Liberty writer

use crate::model::{self, Arc, CellResult, Corner, PowerKind, Sense, Table};
use liberty_db::cell::{LeakagePower, PgPin, PgType};
use liberty_db::common::items::WordSet;
use liberty_db::expression::{BddVariableSet, BooleanExpression, Expr, LogicBooleanExpression};
use liberty_db::library::{DelayModel, OperatingConditions, VoltageMap};
use liberty_db::pin::Direction;
use liberty_db::table::{DriverWaveform, TableLookUp, TableTemple, Values, Variable};
use liberty_db::timing::{TimingSenseType, TimingTableLookUp, TimingType};
use liberty_db::units::{
    CapacitiveLoadUnit, CurrentUnit, LeakagePowerUnit, PullingResistanceUnit, TimeUnit, VoltageUnit,
};
use liberty_db::{Cell, DefaultCtx, InternalPower, Library, Pin, Timing};
use std::fmt;
use std::str::FromStr;

/// Program name and version, for the first line of each written file.
pub const GENERATOR: &str = concat!("icsv-char ", env!("CARGO_PKG_VERSION"));

/// Slew thresholds in percent of the supply; delays are taken at 50 %.
pub const SLEW_LOWER_PCT: f64 = 20.0;
pub const SLEW_UPPER_PCT: f64 = 80.0;
pub const DELAY_PCT: f64 = 50.0;

/// Name of the library-level driver waveform and of its template.
pub const DRIVER_WAVEFORM: &str = "driver_ramp";

/// Why a writer refused its input.
#[derive(Clone, Debug, PartialEq)]
pub enum WriteError {
    /// The library name, the corner or the list of cells.
    Library(String),
    /// One cell's data.
    Cell { cell: String, problem: String },
}

impl fmt::Display for WriteError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            WriteError::Library(problem) => write!(formatter, "{problem}"),
            WriteError::Cell { cell, problem } => write!(formatter, "cell {cell}: {problem}"),
        }
    }
}

impl std::error::Error for WriteError {}

fn cell_error(cell: &CellResult, problem: impl Into<String>) -> WriteError {
    WriteError::Cell {
        cell: cell.name.clone(),
        problem: problem.into(),
    }
}

/// The library name of a corner, such as icsv_tt_025C_1v80.
pub fn library_name(corner: &Corner) -> String {
    format!("icsv_{}", corner.name)
}

/// A Liberty and Verilog name: a letter or underscore, then letters, digits and underscores.
pub fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    chars
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Reads a Liberty function or `when` over the given pins; any other name is an error.
pub fn parse_function(
    text: &str,
    pins: &[&str],
) -> Result<(Expr, liberty_db::biodivine_lib_bdd::Bdd), String> {
    if text.trim().is_empty() {
        return Err("empty expression".to_string());
    }
    let expression = BooleanExpression::from_str(text)
        .map_err(|error| format!("'{text}' does not parse: {error}"))?
        .expr;
    let variables = BddVariableSet::new(pins);
    let bdd = variables.safe_eval_expression(&expression).ok_or_else(|| {
        format!(
            "'{text}' names a pin that is not one of: {}",
            pins.join(" ")
        )
    })?;
    Ok((expression, bdd))
}

/// A cell read and checked, ready to write.
struct CheckedCell {
    inputs: Vec<String>,
    power: String,
    ground: String,
    functions: Vec<Expr>,
    senses: Vec<Vec<TimingSenseType>>,
    whens: Vec<Option<Expr>>,
}

/// Refuses a cell whose data cannot make a sound Liberty cell; the Verilog writer uses it too.
pub fn check_cell(cell: &CellResult) -> Result<(), WriteError> {
    read_cell(cell).map(|_| ())
}

fn read_cell(cell: &CellResult) -> Result<CheckedCell, WriteError> {
    // Names and area
    if !is_name(&cell.name) {
        return Err(cell_error(cell, "the name is not a plain identifier"));
    }
    if !(cell.area_um2.is_finite() && cell.area_um2 > 0.0) {
        return Err(cell_error(
            cell,
            format!("area {} um2 is not a positive number", cell.area_um2),
        ));
    }
    let mut names: Vec<&str> = Vec::new();
    let pin_names = cell
        .power_pins
        .iter()
        .map(|pin| &pin.name)
        .chain(cell.inputs.iter().map(|pin| &pin.name))
        .chain(cell.outputs.iter().map(|pin| &pin.name));
    for name in pin_names {
        if !is_name(name) {
            return Err(cell_error(
                cell,
                format!("pin name '{name}' is not a plain identifier"),
            ));
        }
        if names.contains(&name.as_str()) {
            return Err(cell_error(cell, format!("two pins are named {name}")));
        }
        names.push(name);
    }

    // Supply and body pins
    let of_kind = |kind: PowerKind| {
        cell.power_pins
            .iter()
            .filter(|pin| pin.kind == kind)
            .map(|pin| pin.name.clone())
            .collect::<Vec<_>>()
    };
    let only = |kind: PowerKind, label: &str| match of_kind(kind).as_slice() {
        [name] => Ok(name.clone()),
        names => Err(cell_error(
            cell,
            format!("{} {label} pins, not one", names.len()),
        )),
    };
    let power = only(PowerKind::PrimaryPower, "primary_power")?;
    let ground = only(PowerKind::PrimaryGround, "primary_ground")?;
    for (kind, label) in [(PowerKind::Nwell, "nwell"), (PowerKind::Pwell, "pwell")] {
        if of_kind(kind).len() > 1 {
            return Err(cell_error(cell, format!("more than one {label} pin")));
        }
    }

    // Input capacitance
    for pin in &cell.inputs {
        for (label, value) in [
            ("rise", pin.rise_capacitance),
            ("fall", pin.fall_capacitance),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(cell_error(
                    cell,
                    format!("input {} has {label} capacitance {value} pF", pin.name),
                ));
            }
        }
    }

    // Output functions and arcs
    let inputs: Vec<&str> = cell.inputs.iter().map(|pin| pin.name.as_str()).collect();
    let variables = BddVariableSet::new(&inputs);
    let mut functions = Vec::new();
    let mut senses = Vec::new();
    for output in &cell.outputs {
        let (expression, bdd) = parse_function(&output.function, &inputs)
            .map_err(|problem| cell_error(cell, format!("output {}: {problem}", output.name)))?;
        for (attribute, limit, unit) in [
            ("max_capacitance", output.max_capacitance, "pF"),
            ("max_transition", output.max_transition, "ns"),
        ] {
            if let Some(limit) = limit {
                if !(limit.is_finite() && limit > 0.0) {
                    return Err(cell_error(
                        cell,
                        format!("output {} has {attribute} {limit} {unit}", output.name),
                    ));
                }
            }
        }
        let support = bdd.support_set();
        for input in &inputs {
            let variable = variables
                .var_by_name(input)
                .expect("every input is a variable");
            let arcs = output
                .arcs
                .iter()
                .filter(|arc| arc.related_pin == *input)
                .count();
            match (support.contains(&variable), arcs) {
                (true, 1) | (false, 0) => {}
                (true, 0) => {
                    return Err(cell_error(
                        cell,
                        format!(
                            "output {} depends on {input} but has no arc from it",
                            output.name
                        ),
                    ))
                }
                (false, _) => {
                    return Err(cell_error(
                        cell,
                        format!(
                            "output {} has an arc from {input} but does not depend on it",
                            output.name
                        ),
                    ))
                }
                (true, _) => {
                    return Err(cell_error(
                        cell,
                        format!("output {} has {arcs} arcs from {input}", output.name),
                    ))
                }
            }
        }
        let mut output_senses = Vec::new();
        for arc in &output.arcs {
            let Some(variable) = variables.var_by_name(&arc.related_pin) else {
                return Err(cell_error(
                    cell,
                    format!(
                        "output {} has an arc from {}, which is not an input",
                        output.name, arc.related_pin
                    ),
                ));
            };
            let low = bdd.var_restrict(variable, false);
            let high = bdd.var_restrict(variable, true);
            let sense = match (low.and_not(&high).is_false(), high.and_not(&low).is_false()) {
                (true, false) => Sense::PositiveUnate,
                (false, true) => Sense::NegativeUnate,
                _ => Sense::NonUnate,
            };
            if sense != arc.sense {
                return Err(cell_error(
                    cell,
                    format!(
                        "arc {} to {} is marked {:?} but the function makes it {:?}",
                        arc.related_pin, output.name, arc.sense, sense
                    ),
                ));
            }
            output_senses.push(timing_sense(arc.sense));
            for (label, table) in tables(arc) {
                table.check().map_err(|problem| {
                    cell_error(
                        cell,
                        format!(
                            "arc {} to {}, {label}: {problem}",
                            arc.related_pin, output.name
                        ),
                    )
                })?;
            }
        }
        functions.push(expression);
        senses.push(output_senses);
    }

    // Leakage states, which only a cell without signal pins may lack
    let signal_pins = !cell.inputs.is_empty() || !cell.outputs.is_empty();
    if cell.leakage.is_empty() && signal_pins {
        return Err(cell_error(cell, "no leakage figure"));
    }
    let mut whens = Vec::new();
    let mut states = Vec::new();
    for state in &cell.leakage {
        if !(state.power_nw.is_finite() && state.power_nw >= 0.0) {
            return Err(cell_error(
                cell,
                format!("leakage {} nW in state '{}'", state.power_nw, state.when),
            ));
        }
        let when = if state.when.trim().is_empty() {
            None
        } else {
            Some(
                parse_function(&state.when, &inputs)
                    .map_err(|problem| cell_error(cell, format!("leakage state: {problem}")))?,
            )
        };
        let bdd = when.as_ref().map(|(_, bdd)| bdd.clone());
        if states.contains(&bdd) {
            return Err(cell_error(
                cell,
                format!("leakage state '{}' is given twice", state.when),
            ));
        }
        states.push(bdd);
        whens.push(when.map(|(expression, _)| expression));
    }

    Ok(CheckedCell {
        inputs: inputs.iter().map(|name| name.to_string()).collect(),
        power,
        ground,
        functions,
        senses,
        whens,
    })
}

fn tables(arc: &Arc) -> [(&'static str, &Table); 6] {
    [
        ("cell_rise", &arc.cell_rise),
        ("cell_fall", &arc.cell_fall),
        ("rise_transition", &arc.rise_transition),
        ("fall_transition", &arc.fall_transition),
        ("rise_power", &arc.rise_energy),
        ("fall_power", &arc.fall_energy),
    ]
}

fn timing_sense(sense: Sense) -> TimingSenseType {
    match sense {
        Sense::PositiveUnate => TimingSenseType::PositiveUnate,
        Sense::NegativeUnate => TimingSenseType::NegativeUnate,
        Sense::NonUnate => TimingSenseType::NonUnate,
    }
}

/// Supply voltage that a pin of this kind is held at.
fn pin_voltage(kind: PowerKind, corner: &Corner) -> f64 {
    match kind {
        PowerKind::PrimaryPower | PowerKind::Nwell => corner.vdd,
        PowerKind::PrimaryGround | PowerKind::Pwell => 0.0,
    }
}

fn pg_type(kind: PowerKind) -> PgType {
    match kind {
        PowerKind::PrimaryPower => PgType::PrimaryPower,
        PowerKind::PrimaryGround => PgType::PrimaryGround,
        PowerKind::Nwell => PgType::Nwell,
        PowerKind::Pwell => PgType::Pwell,
    }
}

/// Distinct grids of one sort of table, each named once.
struct Templates {
    prefix: &'static str,
    input: Variable,
    grids: Vec<(Vec<f64>, Vec<f64>)>,
}

impl Templates {
    /// Delay tables name their input axis input_net_transition, and power tables input_transition_time.
    fn new(prefix: &'static str, input: Variable) -> Templates {
        Templates {
            prefix,
            input,
            grids: Vec::new(),
        }
    }

    fn name_of(&self, number: usize) -> String {
        let (transitions, loads) = &self.grids[number];
        format!(
            "{}_{}x{}_{}",
            self.prefix,
            transitions.len(),
            loads.len(),
            number + 1
        )
    }

    fn name_for(&mut self, table: &Table) -> String {
        let number = match self.grids.iter().position(|(transitions, loads)| {
            *transitions == table.transitions_ns && *loads == table.loads_pf
        }) {
            Some(number) => number,
            None => {
                self.grids
                    .push((table.transitions_ns.clone(), table.loads_pf.clone()));
                self.grids.len() - 1
            }
        };
        self.name_of(number)
    }

    fn groups(&self) -> Vec<TableTemple<DefaultCtx>> {
        (0..self.grids.len())
            .map(|number| {
                let (transitions, loads) = &self.grids[number];
                template(
                    self.name_of(number),
                    self.input,
                    Variable::TOTAL_OUTPUT_NET_CAPACITANCE,
                    transitions,
                    loads,
                )
            })
            .collect()
    }
}

fn template(
    name: String,
    variable_1: Variable,
    variable_2: Variable,
    index_1: &[f64],
    index_2: &[f64],
) -> TableTemple<DefaultCtx> {
    let mut group = TableTemple::<DefaultCtx>::default();
    group.name = name;
    group.variable_1 = Some(variable_1);
    group.variable_2 = Some(variable_2);
    group.index_1 = Some(index_1.to_vec());
    group.index_2 = Some(index_2.to_vec());
    group
}

fn timing_table(table: &Table, templates: &mut Templates) -> TimingTableLookUp<DefaultCtx> {
    TimingTableLookUp {
        name: templates.name_for(table),
        index_1: table.transitions_ns.clone(),
        index_2: table.loads_pf.clone(),
        values: table.values.concat(),
        ..Default::default()
    }
}

fn power_table(table: &Table, templates: &mut Templates) -> TableLookUp<DefaultCtx> {
    let mut group = TableLookUp::<DefaultCtx>::default();
    group.name = templates.name_for(table);
    group.index_1 = table.transitions_ns.clone();
    group.index_2 = table.loads_pf.clone();
    group.values = Values {
        chunk_size: table.loads_pf.len(),
        inner: table.values.concat(),
    };
    group
}

fn build_cell(
    cell: &CellResult,
    checked: CheckedCell,
    delay: &mut Templates,
    energy: &mut Templates,
) -> Cell<DefaultCtx> {
    let mut group = Cell::<DefaultCtx>::default();
    group.name = cell.name.clone();
    group.area = Some(cell.area_um2);
    group.cell_leakage_power = cell.cell_leakage();
    let inputs: Vec<&str> = checked.inputs.iter().map(String::as_str).collect();
    group.extra_ctx.logic_variables = BddVariableSet::new(&inputs);

    // Supply and body pins
    for pin in &cell.power_pins {
        let mut pg_pin = PgPin::<DefaultCtx>::default();
        pg_pin.name = pin.name.clone();
        pg_pin.voltage_name = pin.name.clone();
        pg_pin.pg_type = pg_type(pin.kind);
        _ = group.pg_pin.insert(pg_pin);
    }

    // Leakage states
    for (state, when) in cell.leakage.iter().zip(checked.whens) {
        let mut leakage = LeakagePower::<DefaultCtx>::default();
        leakage.when = when.map(|expression| {
            LogicBooleanExpression::new(expression, &group.extra_ctx.logic_variables)
        });
        leakage.value = state.power_nw;
        _ = group.leakage_power.insert(leakage);
    }

    // Input pins
    for input in &cell.inputs {
        let mut pin = Pin::<DefaultCtx>::default();
        pin.name = input.name.clone();
        pin.direction = Some(Direction::Input);
        pin.capacitance = Some(input.capacitance());
        pin.rise_capacitance = Some(input.rise_capacitance);
        pin.fall_capacitance = Some(input.fall_capacitance);
        pin.related_power_pin = checked.power.clone();
        pin.related_ground_pin = checked.ground.clone();
        _ = group.pin.insert(pin);
    }

    // Output pins with their arcs
    for ((output, function), senses) in cell
        .outputs
        .iter()
        .zip(checked.functions)
        .zip(checked.senses)
    {
        let mut pin = Pin::<DefaultCtx>::default();
        pin.name = output.name.clone();
        pin.direction = Some(Direction::Output);
        pin.function = Some(LogicBooleanExpression::new(
            function,
            &group.extra_ctx.logic_variables,
        ));
        pin.max_capacitance = output.max_capacitance;
        pin.max_transition = output.max_transition;
        pin.related_power_pin = checked.power.clone();
        pin.related_ground_pin = checked.ground.clone();
        for (arc, sense) in output.arcs.iter().zip(senses) {
            let mut timing = Timing::<DefaultCtx>::default();
            timing.related_pin = WordSet::from(arc.related_pin.as_str());
            timing.timing_sense = Some(sense);
            timing.timing_type = Some(TimingType::COMBINATIONAL);
            timing.cell_rise = Some(timing_table(&arc.cell_rise, delay));
            timing.cell_fall = Some(timing_table(&arc.cell_fall, delay));
            timing.rise_transition = Some(timing_table(&arc.rise_transition, delay));
            timing.fall_transition = Some(timing_table(&arc.fall_transition, delay));
            _ = pin.timing.insert(timing);

            let mut power = InternalPower::<DefaultCtx>::default();
            power.related_pin = WordSet::from(arc.related_pin.as_str());
            power.rise_power = Some(power_table(&arc.rise_energy, energy));
            power.fall_power = Some(power_table(&arc.fall_energy, energy));
            _ = pin.internal_power.insert(power);
        }
        _ = group.pin.insert(pin);
    }
    group
}

/// The straight input ramp, written out as the library's normalized driver waveform.
///
/// A ramp whose 20 % to 80 % time is the transition t spans 0 to 1 of the supply in t / 0.6, and reaches each voltage at its
/// share of that time.
fn driver_waveform(transitions: &[f64]) -> (TableTemple<DefaultCtx>, DriverWaveform<DefaultCtx>) {
    let voltages = [
        0.0,
        SLEW_LOWER_PCT / 100.0,
        DELAY_PCT / 100.0,
        SLEW_UPPER_PCT / 100.0,
        1.0,
    ];
    let span = (SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100.0;
    let mut waveform = DriverWaveform::<DefaultCtx>::default();
    waveform.name = DRIVER_WAVEFORM.to_string();
    waveform.index_1 = transitions.to_vec();
    waveform.index_2 = voltages.to_vec();
    waveform.values = Values {
        chunk_size: voltages.len(),
        inner: transitions
            .iter()
            .flat_map(|transition| {
                voltages
                    .iter()
                    .map(move |voltage| voltage * transition / span)
            })
            .collect(),
    };
    (
        template(
            DRIVER_WAVEFORM.to_string(),
            Variable::INPUT_NET_TRANSITION,
            Variable::NORMALIZED_VOLTAGE,
            transitions,
            &voltages,
        ),
        waveform,
    )
}

/// Formats one corner's library through liberty-db, or refuses garbled input.
pub fn write_library(
    library_name: &str,
    corner: &Corner,
    cells: &[CellResult],
) -> Result<String, WriteError> {
    // Check the corner and the list
    if !is_name(library_name) {
        return Err(WriteError::Library(format!(
            "library name '{library_name}' is not a plain identifier"
        )));
    }
    if !is_name(&corner.name) {
        return Err(WriteError::Library(format!(
            "corner name '{}' is not a plain identifier",
            corner.name
        )));
    }
    if !(corner.vdd.is_finite() && corner.vdd > 0.0) {
        return Err(WriteError::Library(format!(
            "corner {} has supply {} V",
            corner.name, corner.vdd
        )));
    }
    if !corner.temperature.is_finite() {
        return Err(WriteError::Library(format!(
            "corner {} has temperature {}",
            corner.name, corner.temperature
        )));
    }
    if cells.is_empty() {
        return Err(WriteError::Library("no cells".to_string()));
    }
    for (number, cell) in cells.iter().enumerate() {
        if cells[..number].iter().any(|other| other.name == cell.name) {
            return Err(WriteError::Library(format!(
                "cell {} is given twice",
                cell.name
            )));
        }
    }

    // Write the header
    let mut library = Library::<DefaultCtx>::default();
    library.name = vec![library_name.to_string()];
    // Give the comment two lines: liberty-db writes a one-line comment as a bare "** text", which OpenSTA and Yosys reject.
    _ = library.comments_this_entry().or_insert(format!(
        "Generated by {GENERATOR}, formatted by liberty-db\nCorner {}: process {}, {} V, {} C",
        corner.name, corner.process, corner.vdd, corner.temperature
    ));
    library.delay_model = DelayModel::TableLookup;
    library.time_unit = TimeUnit::_1ns;
    library.voltage_unit = VoltageUnit::_1V;
    library.current_unit = Some(CurrentUnit::_1mA);
    library.pulling_resistance_unit = Some(PullingResistanceUnit::_1kohm);
    library.leakage_power_unit = Some(LeakagePowerUnit::_1nW);
    library.capacitive_load_unit = Some(CapacitiveLoadUnit::PF(model::CAPACITANCE_UNIT_PF));
    library.nom_process = Some(1.0);
    library.nom_voltage = Some(corner.vdd);
    library.nom_temperature = Some(corner.temperature);
    library.input_threshold_pct_rise = DELAY_PCT;
    library.input_threshold_pct_fall = DELAY_PCT;
    library.output_threshold_pct_rise = DELAY_PCT;
    library.output_threshold_pct_fall = DELAY_PCT;
    library.slew_lower_threshold_pct_rise = SLEW_LOWER_PCT;
    library.slew_lower_threshold_pct_fall = SLEW_LOWER_PCT;
    library.slew_upper_threshold_pct_rise = SLEW_UPPER_PCT;
    library.slew_upper_threshold_pct_fall = SLEW_UPPER_PCT;
    library.slew_derate_from_library = 1.0;
    let mut conditions = OperatingConditions::<DefaultCtx>::default();
    conditions.name = corner.name.clone();
    conditions.process = 1.0;
    conditions.voltage = corner.vdd;
    conditions.temperature = corner.temperature;
    _ = library.operating_conditions.insert(conditions);
    library.default_operating_conditions = Some(corner.name.clone());

    // Write the cells
    let mut delay = Templates::new("delay", Variable::INPUT_NET_TRANSITION);
    let mut energy = Templates::new("energy", Variable::INPUT_TRANSITION_TIME);
    let mut supplies: Vec<(String, PowerKind)> = Vec::new();
    for cell in cells {
        let checked = read_cell(cell)?;
        for pin in &cell.power_pins {
            match supplies.iter().find(|(name, _)| *name == pin.name) {
                Some((_, kind)) if *kind != pin.kind => {
                    return Err(cell_error(
                        cell,
                        format!(
                            "pin {} is {:?} here but {:?} in an earlier cell",
                            pin.name, pin.kind, kind
                        ),
                    ));
                }
                Some(_) => {}
                None => supplies.push((pin.name.clone(), pin.kind)),
            }
        }
        _ = library
            .cell
            .insert(build_cell(cell, checked, &mut delay, &mut energy));
    }

    // Write the supplies, templates and driver
    for (name, kind) in &supplies {
        _ = library.voltage_map.insert(VoltageMap {
            name: name.clone(),
            voltage: pin_voltage(*kind, corner),
        });
    }
    library.lu_table_template.extend(delay.groups());
    library.power_lut_template.extend(energy.groups());

    // Limit every slew to the shortest table
    library.default_max_transition = delay
        .grids
        .iter()
        .filter_map(|(transitions, _)| transitions.last().copied())
        .min_by(f64::total_cmp);
    let mut transitions: Vec<f64> = delay
        .grids
        .iter()
        .flat_map(|(transitions, _)| transitions.iter().copied())
        .collect();
    transitions.sort_by(f64::total_cmp);
    transitions.dedup();
    if !transitions.is_empty() {
        let (template, waveform) = driver_waveform(&transitions);
        _ = library.lu_table_template.insert(template);
        _ = library.normalized_driver_waveform.insert(waveform);
    }

    Ok(library.to_string())
}

#[cfg(test)]
#[path = "../tests/samples/mod.rs"]
pub(crate) mod samples;

#[cfg(test)]
mod tests {
    use super::samples;
    use super::*;
    use liberty_db::PinId;

    fn written() -> String {
        let corner = samples::corner();
        write_library(&library_name(&corner), &corner, &samples::library())
            .expect("the sample library writes")
    }

    fn parsed(text: &str) -> Library<DefaultCtx> {
        Library::<DefaultCtx>::parse_lib(text, None).expect("liberty-db reads its own output")
    }

    fn refused(cells: &[CellResult], expected: &str) {
        let corner = samples::corner();
        match write_library(&library_name(&corner), &corner, cells) {
            Ok(_) => panic!("a library was written although {expected}"),
            Err(error) => {
                eprintln!("  refused: {error}");
                assert!(
                    error.to_string().contains(expected),
                    "'{error}' does not say '{expected}'"
                );
            }
        }
    }

    fn accepted(cells: &[CellResult]) {
        let corner = samples::corner();
        if let Err(error) = write_library(&library_name(&corner), &corner, cells) {
            panic!("refused: {error}");
        }
    }

    #[test]
    fn header_states_units_thresholds_and_corner() {
        eprintln!("writing the sample library and reading its header");
        let text = written();
        assert!(
            text.starts_with("/** Generated by icsv-char "),
            "first line: {}",
            text.lines().next().unwrap()
        );
        for line in [
            "library (icsv_tt_025C_1v80) {",
            "delay_model : table_lookup;",
            "time_unit : 1ns;",
            "voltage_unit : 1V;",
            "current_unit : 1mA;",
            "pulling_resistance_unit : 1kohm;",
            "leakage_power_unit : 1nW;",
            "capacitive_load_unit (1.0, pf);",
            "nom_process : 1.0;",
            "nom_voltage : 1.8;",
            "nom_temperature : 25.0;",
            "default_operating_conditions : tt_025C_1v80;",
            "operating_conditions (tt_025C_1v80) {",
            "input_threshold_pct_rise : 50.0;",
            "input_threshold_pct_fall : 50.0;",
            "output_threshold_pct_rise : 50.0;",
            "output_threshold_pct_fall : 50.0;",
            "slew_lower_threshold_pct_rise : 20.0;",
            "slew_lower_threshold_pct_fall : 20.0;",
            "slew_upper_threshold_pct_rise : 80.0;",
            "slew_upper_threshold_pct_fall : 80.0;",
            "slew_derate_from_library : 1.0;",
            "voltage_map (VPWR, 1.8);",
            "voltage_map (VGND, 0.0);",
            "voltage_map (VPB, 1.8);",
            "voltage_map (VNB, 0.0);",
        ] {
            eprintln!("  {line}");
            assert!(
                text.lines().any(|written| written.trim() == line),
                "no line '{line}'"
            );
        }

        eprintln!("reading the header back through liberty-db");
        let library = parsed(&text);
        let conditions = library
            .operating_conditions
            .iter()
            .next()
            .expect("operating conditions");
        assert_eq!(
            (
                conditions.process,
                conditions.voltage,
                conditions.temperature
            ),
            (1.0, 1.8, 25.0)
        );
        assert_eq!(library.time_unit, TimeUnit::_1ns);
        assert_eq!(
            library.capacitive_load_unit,
            Some(CapacitiveLoadUnit::PF(1.0))
        );
    }

    #[test]
    fn slow_corner_sets_its_own_header() {
        eprintln!("writing the samples at 1.6 V and 100 C");
        let corner = Corner {
            name: "ss_100C_1v60".to_string(),
            process: "ss".to_string(),
            vdd: 1.6,
            temperature: 100.0,
        };
        let text = write_library(&library_name(&corner), &corner, &samples::library()).unwrap();
        for line in [
            "library (icsv_ss_100C_1v60) {",
            "nom_voltage : 1.6;",
            "nom_temperature : 100.0;",
            "default_operating_conditions : ss_100C_1v60;",
            "voltage_map (VPWR, 1.6);",
            "voltage_map (VPB, 1.6);",
            "voltage_map (VGND, 0.0);",
        ] {
            eprintln!("  {line}");
            assert!(
                text.lines().any(|written| written.trim() == line),
                "no line '{line}'"
            );
        }
        let library = parsed(&text);
        let conditions = library.operating_conditions.iter().next().unwrap();
        assert_eq!(
            (
                conditions.name.as_str(),
                conditions.voltage,
                conditions.temperature
            ),
            ("ss_100C_1v60", 1.6, 100.0)
        );
    }

    #[test]
    fn driver_is_a_straight_ramp() {
        eprintln!("checking the normalized driver waveform against a straight ramp");
        let library = parsed(&written());
        let waveform = library
            .normalized_driver_waveform
            .iter()
            .next()
            .expect("a driver waveform");
        let (mut transitions, _) = samples::grid_a();
        transitions.extend(samples::grid_b().0);
        transitions.sort_by(f64::total_cmp);
        assert_eq!(waveform.index_1, transitions);
        assert_eq!(waveform.index_2, [0.0, 0.2, 0.5, 0.8, 1.0]);
        for (row, transition) in waveform.index_1.iter().enumerate() {
            for (column, voltage) in waveform.index_2.iter().enumerate() {
                let time = waveform.values.inner[row * 5 + column];
                assert!(
                    (time - voltage * transition / 0.6).abs() < 1e-12,
                    "{time} ns at {voltage} of a {transition} ns ramp"
                );
            }
            let lower = waveform.values.inner[row * 5 + 1];
            let upper = waveform.values.inner[row * 5 + 3];
            eprintln!("  {transition} ns: 20 % to 80 % takes {} ns", upper - lower);
            assert!((upper - lower - transition).abs() < 1e-12);
        }
    }

    #[test]
    fn every_arc_round_trips_with_its_tables() {
        let library = parsed(&written());
        for cell in samples::library() {
            let group = library.cell.get(cell.name.as_str()).expect("cell written");
            eprintln!("{}: area, leakage and pins", cell.name);
            assert_eq!(group.area, Some(cell.area_um2));
            assert_eq!(group.cell_leakage_power, cell.cell_leakage());
            assert_eq!(group.pg_pin.len(), 4);
            for input in &cell.inputs {
                let pin = group
                    .pin
                    .get(&PinId::from(input.name.as_str()))
                    .expect("input written");
                assert_eq!(pin.direction, Some(Direction::Input));
                assert_eq!(pin.capacitance, Some(input.capacitance()));
                assert_eq!(pin.rise_capacitance, Some(input.rise_capacitance));
                assert_eq!(pin.fall_capacitance, Some(input.fall_capacitance));
                assert_eq!(
                    (
                        pin.related_power_pin.as_str(),
                        pin.related_ground_pin.as_str()
                    ),
                    ("VPWR", "VGND")
                );
            }
            for output in &cell.outputs {
                let pin = group
                    .pin
                    .get(&PinId::from(output.name.as_str()))
                    .expect("output written");
                assert_eq!(pin.direction, Some(Direction::Output));
                assert_eq!(pin.max_capacitance, output.max_capacitance);
                assert_eq!(pin.max_transition, output.max_transition);
                assert_eq!(pin.timing.len(), output.arcs.len());
                assert_eq!(pin.internal_power.len(), output.arcs.len());
                for arc in &output.arcs {
                    eprintln!(
                        "  arc {} to {}: six tables, every entry",
                        arc.related_pin, output.name
                    );
                    let timing = pin
                        .timing
                        .iter()
                        .find(|timing| timing.related_pin.to_string() == arc.related_pin)
                        .expect("timing group");
                    assert_eq!(timing.timing_sense, Some(timing_sense(arc.sense)));
                    assert_eq!(timing.timing_type, Some(TimingType::COMBINATIONAL));
                    let delays = [
                        &timing.cell_rise,
                        &timing.cell_fall,
                        &timing.rise_transition,
                        &timing.fall_transition,
                    ];
                    let expected = [
                        &arc.cell_rise,
                        &arc.cell_fall,
                        &arc.rise_transition,
                        &arc.fall_transition,
                    ];
                    for (written, table) in delays.into_iter().zip(expected) {
                        let written = written.as_ref().expect("delay table written");
                        assert_eq!(written.index_1, table.transitions_ns);
                        assert_eq!(written.index_2, table.loads_pf);
                        assert_eq!(written.values, table.values.concat());
                    }
                    let power = pin
                        .internal_power
                        .iter()
                        .find(|power| power.related_pin.to_string() == arc.related_pin)
                        .expect("power group");
                    for (written, table) in [
                        (&power.rise_power, &arc.rise_energy),
                        (&power.fall_power, &arc.fall_energy),
                    ] {
                        let written = written.as_ref().expect("power table written");
                        assert_eq!(written.index_1, table.transitions_ns);
                        assert_eq!(written.index_2, table.loads_pf);
                        assert_eq!(written.values.inner, table.values.concat());
                    }
                }
            }
        }
    }

    #[test]
    fn functions_and_leakage_states_round_trip() {
        let library = parsed(&written());
        for cell in samples::library() {
            eprintln!(
                "{}: functions and {} leakage states",
                cell.name,
                cell.leakage.len()
            );
            let group = library.cell.get(cell.name.as_str()).unwrap();
            let inputs: Vec<&str> = cell.inputs.iter().map(|pin| pin.name.as_str()).collect();
            for output in &cell.outputs {
                let pin = group.pin.get(&PinId::from(output.name.as_str())).unwrap();
                let written = pin.function.as_ref().expect("function written").to_string();
                assert_eq!(
                    parse_function(&written, &inputs).unwrap().1,
                    parse_function(&output.function, &inputs).unwrap().1
                );
            }
            assert_eq!(group.leakage_power.len(), cell.leakage.len());
            for state in &cell.leakage {
                let found = group
                    .leakage_power
                    .iter()
                    .find(|written| written.value == state.power_nw)
                    .expect("leakage state written");
                match &found.when {
                    None => assert!(state.when.is_empty()),
                    Some(when) => {
                        assert_eq!(
                            parse_function(&when.to_string(), &inputs).unwrap().1,
                            parse_function(&state.when, &inputs).unwrap().1
                        )
                    }
                }
            }
        }
    }

    #[test]
    fn tap_and_tie_have_no_arcs() {
        let text = written();
        let library = parsed(&text);
        eprintln!("tap: area, leakage and supply pins only");
        let tap = library.cell.get("icsv_tap").unwrap();
        assert!(tap.pin.is_empty());
        assert_eq!(tap.area, Some(1.332));
        assert_eq!(tap.leakage_power.len(), 1);
        assert!(tap
            .leakage_power
            .iter()
            .all(|leakage| leakage.when.is_none()));
        let types: Vec<String> = tap
            .pg_pin
            .iter()
            .map(|pin| format!("{} {} {}", pin.name, pin.pg_type, pin.voltage_name))
            .collect();
        assert_eq!(
            types,
            [
                "VGND primary_ground VGND",
                "VNB pwell VNB",
                "VPB nwell VPB",
                "VPWR primary_power VPWR"
            ]
        );

        eprintln!("tie: constant outputs without timing");
        let tie = library.cell.get("icsv_conb_1").unwrap();
        for (name, function) in [("HI", "1"), ("LO", "0")] {
            let pin = tie.pin.get(&PinId::from(name)).unwrap();
            assert_eq!(pin.function.as_ref().unwrap().to_string(), function);
            assert!(pin.timing.is_empty() && pin.internal_power.is_empty());
        }
    }

    #[test]
    fn one_template_per_grid() {
        let library = parsed(&written());
        let mut delay: Vec<&str> = library
            .lu_table_template
            .iter()
            .map(|template| template.name.as_str())
            .collect();
        let mut energy: Vec<&str> = library
            .power_lut_template
            .iter()
            .map(|template| template.name.as_str())
            .collect();
        eprintln!("delay templates {delay:?}, energy templates {energy:?}");
        delay.sort();
        energy.sort();
        assert_eq!(delay, ["delay_3x4_1", "delay_3x5_2", DRIVER_WAVEFORM]);
        assert_eq!(energy, ["energy_3x4_1", "energy_3x5_2"]);
        let aoi = library.cell.get("icsv_aoi21_1").unwrap();
        let timing = aoi
            .pin
            .get(&PinId::from("Y"))
            .unwrap()
            .timing
            .iter()
            .next()
            .unwrap();
        assert_eq!(timing.cell_rise.as_ref().unwrap().name, "delay_3x5_2");
        let template = library
            .lu_table_template
            .iter()
            .find(|template| template.name == "delay_3x5_2")
            .unwrap();
        assert_eq!(template.variable_1, Some(Variable::INPUT_NET_TRANSITION));
        for template in &library.power_lut_template {
            eprintln!("{}: input axis {:?}", template.name, template.variable_1);
            assert_eq!(template.variable_1, Some(Variable::INPUT_TRANSITION_TIME));
        }
        assert_eq!(
            template.variable_2,
            Some(Variable::TOTAL_OUTPUT_NET_CAPACITANCE)
        );
        assert_eq!(
            template.index_1.as_deref(),
            Some(samples::grid_b().0.as_slice())
        );
        assert_eq!(
            template.index_2.as_deref(),
            Some(samples::grid_b().1.as_slice())
        );
    }

    #[test]
    fn default_max_transition_is_the_shortest_table_end() {
        // The sample grids end at 0.2823 ns and 0.2 ns, so either order must give 0.2 ns
        let corner = samples::corner();
        let mut cells = samples::library();
        for order in ["as listed", "reversed"] {
            let text = write_library(&library_name(&corner), &corner, &cells).unwrap();
            let limit = parsed(&text).default_max_transition;
            eprintln!("cells {order}: default_max_transition {limit:?}");
            assert_eq!(limit, Some(0.2));
            cells.reverse();
        }
    }

    #[test]
    fn numbers_keep_their_digits() {
        eprintln!("checking that a nine-digit entry is written whole");
        let text = written();
        let entry = samples::inverter().outputs[0].arcs[0].cell_rise.values[1][2];
        eprintln!("  looking for {entry}");
        let digits = format!("{entry}");
        assert!(digits.len() >= 10);
        assert!(text.contains(&digits));
    }

    #[test]
    fn refuses_garbled_tables() {
        eprintln!("a row one value short");
        let mut cell = samples::inverter();
        cell.outputs[0].arcs[0].fall_transition.values[1].pop();
        refused(&[cell], "row 1 has 3 values for 4 loads");

        eprintln!("a row too many");
        let mut cell = samples::nand2();
        let extra = cell.outputs[0].arcs[1].cell_fall.values[0].clone();
        cell.outputs[0].arcs[1].cell_fall.values.push(extra);
        refused(&[cell], "4 rows of values for 3 transitions");

        eprintln!("a value that is not a number");
        let mut cell = samples::aoi21();
        cell.outputs[0].arcs[2].rise_energy.values[1][2] = f64::NAN;
        refused(&[cell], "rise_power: row 1 holds NaN");

        eprintln!("transitions that fall, then two equal loads");
        let mut cell = samples::inverter();
        cell.outputs[0].arcs[0].cell_rise.transitions_ns.swap(0, 1);
        refused(&[cell], "transition points do not rise");
        let mut cell = samples::inverter();
        cell.outputs[0].arcs[0].cell_rise.loads_pf[2] =
            cell.outputs[0].arcs[0].cell_rise.loads_pf[1];
        refused(&[cell], "load points do not rise");

        eprintln!("a load just below zero, then a load of zero");
        let mut cell = samples::inverter();
        cell.outputs[0].arcs[0].cell_rise.loads_pf[0] = -1e-12;
        refused(&[cell], "is not a finite non-negative number");
        let mut cell = samples::inverter();
        cell.outputs[0].arcs[0].cell_rise.loads_pf[0] = 0.0;
        accepted(&[cell]);
    }

    #[test]
    fn refuses_garbled_functions_and_arcs() {
        eprintln!("an empty function");
        let mut cell = samples::inverter();
        cell.outputs[0].function = String::new();
        refused(&[cell], "output Y: empty expression");

        eprintln!("a function that does not parse");
        let mut cell = samples::nand2();
        cell.outputs[0].function = "!(A&".to_string();
        refused(&[cell], "does not parse");

        eprintln!("a function of a pin that is no input");
        let mut cell = samples::nand2();
        cell.outputs[0].function = "!(A&C)".to_string();
        refused(&[cell], "names a pin that is not one of: A B");

        eprintln!("a missing arc");
        let mut cell = samples::aoi21();
        cell.outputs[0].arcs.remove(1);
        refused(&[cell], "depends on A2 but has no arc from it");

        eprintln!("an arc from an input the output does not depend on");
        let mut cell = samples::nand2();
        cell.outputs[0].function = "!A".to_string();
        refused(&[cell], "has an arc from B but does not depend on it");

        eprintln!("an arc given twice");
        let mut cell = samples::inverter();
        let arc = cell.outputs[0].arcs[0].clone();
        cell.outputs[0].arcs.push(arc);
        refused(&[cell], "has 2 arcs from A");

        eprintln!("a tie output with an arc");
        let mut cell = samples::tie();
        cell.outputs[0].arcs.push(samples::arc(
            "A",
            Sense::PositiveUnate,
            &samples::grid_a(),
            0.01,
        ));
        refused(&[cell], "arc from A, which is not an input");
    }

    #[test]
    fn sense_must_fit_the_function() {
        eprintln!("the NAND's arc marked positive unate");
        let mut cell = samples::nand2();
        cell.outputs[0].arcs[0].sense = Sense::PositiveUnate;
        refused(
            &[cell],
            "marked PositiveUnate but the function makes it NegativeUnate",
        );

        eprintln!("an AND marked negative unate, then as it is");
        let mut cell = samples::nand2();
        cell.outputs[0].function = "A&B".to_string();
        refused(
            &[cell.clone()],
            "marked NegativeUnate but the function makes it PositiveUnate",
        );
        for arc in &mut cell.outputs[0].arcs {
            arc.sense = Sense::PositiveUnate;
        }
        accepted(&[cell]);

        eprintln!("an XOR marked unate in either direction, then non-unate");
        let mut cell = samples::nand2();
        cell.outputs[0].function = "A^B".to_string();
        refused(&[cell.clone()], "the function makes it NonUnate");
        cell.outputs[0].arcs[0].sense = Sense::PositiveUnate;
        refused(&[cell.clone()], "the function makes it NonUnate");
        for arc in &mut cell.outputs[0].arcs {
            arc.sense = Sense::NonUnate;
        }
        accepted(&[cell]);
    }

    #[test]
    fn refuses_garbled_pins_and_figures() {
        eprintln!("an input capacitance of zero, then just above");
        let mut cell = samples::inverter();
        cell.inputs[0].fall_capacitance = 0.0;
        refused(&[cell.clone()], "input A has fall capacitance 0 pF");
        cell.inputs[0].fall_capacitance = 1e-9;
        accepted(&[cell]);

        eprintln!("a leakage just below zero, then zero");
        let mut cell = samples::nand2();
        cell.leakage[2].power_nw = -1e-9;
        refused(&[cell.clone()], "leakage -0.000000001 nW in state 'A&!B'");
        cell.leakage[2].power_nw = 0.0;
        accepted(&[cell]);

        eprintln!("no leakage at all, in a cell with pins and in the tap");
        let mut cell = samples::inverter();
        cell.leakage.clear();
        refused(&[cell], "no leakage figure");
        let mut cell = samples::tap();
        cell.leakage.clear();
        accepted(&[cell]);

        eprintln!("one state given twice in another order");
        let mut cell = samples::nand2();
        cell.leakage[3].when = "B&A".to_string();
        cell.leakage[2].when = "B&A".to_string();
        refused(&[cell], "leakage state 'B&A' is given twice");

        eprintln!("a max_capacitance of zero");
        let mut cell = samples::inverter();
        cell.outputs[0].max_capacitance = Some(0.0);
        refused(&[cell], "max_capacitance 0 pF");

        eprintln!("a max_transition of zero");
        let mut cell = samples::inverter();
        cell.outputs[0].max_transition = Some(0.0);
        refused(&[cell], "max_transition 0 ns");

        eprintln!("an area of zero");
        let mut cell = samples::tap();
        cell.area_um2 = 0.0;
        refused(&[cell], "area 0 um2");

        eprintln!("no ground pin, then two power pins");
        let mut cell = samples::inverter();
        cell.power_pins.retain(|pin| pin.name != "VGND");
        refused(&[cell], "0 primary_ground pins");
        let mut cell = samples::inverter();
        cell.power_pins.push(crate::model::PowerPin {
            name: "VPWR2".to_string(),
            kind: PowerKind::PrimaryPower,
        });
        refused(&[cell], "2 primary_power pins");

        eprintln!("a pin name used twice");
        let mut cell = samples::inverter();
        cell.outputs[0].name = "A".to_string();
        refused(&[cell], "two pins are named A");

        eprintln!("a supply pin whose kind differs between cells");
        let mut cell = samples::nand2();
        for pin in &mut cell.power_pins {
            if pin.name == "VPB" {
                pin.kind = PowerKind::Pwell;
            }
        }
        cell.power_pins.retain(|pin| pin.name != "VNB");
        refused(
            &[samples::inverter(), cell],
            "pin VPB is Pwell here but Nwell in an earlier cell",
        );
    }

    #[test]
    fn refuses_a_garbled_library() {
        eprintln!("the same cell twice");
        refused(
            &[samples::inverter(), samples::inverter()],
            "cell icsv_inv_1 is given twice",
        );

        eprintln!("no cells");
        refused(&[], "no cells");

        eprintln!("a supply of zero");
        let mut corner = samples::corner();
        corner.vdd = 0.0;
        let error = write_library("icsv_tt", &corner, &samples::library()).unwrap_err();
        eprintln!("  refused: {error}");
        assert_eq!(
            error,
            WriteError::Library("corner tt_025C_1v80 has supply 0 V".to_string())
        );

        eprintln!("a library name with a space");
        let error = write_library("icsv tt", &samples::corner(), &samples::library()).unwrap_err();
        eprintln!("  refused: {error}");
        assert!(matches!(error, WriteError::Library(_)));
    }
}
