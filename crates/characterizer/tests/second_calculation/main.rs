// Second calculations

use characterizer::reader::{parse_library, Group};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::OnceLock;

mod resimulation;

/// Corner of every comparison, as the Liberty file and the kit's library sections name it
const CORNER: &str = "tt_025C_1v80";
const PROCESS: &str = "tt";
const TEMPERATURE_C: f64 = 25.0;
const VDD: f64 = 1.8;

/// Cells of the library, each of whose inputs is compared
const CELLS: [&str; 5] = [
    "icsv_inv_1",
    "icsv_nand2_1",
    "icsv_aoi21_1",
    "icsv_conb_1",
    "icsv_tap",
];

/// A Liberty figure must lie within this factor of its second value, either way.
///
/// Any figure that passes within the square root of 2 would fall outside it if it were off by a factor of 2 either way.
const BOUND: f64 = std::f64::consts::SQRT_2;

/// Delay point, by transition and load index: the smallest transition and the second-largest load, where the load dominates
const DELAY_POINT: (usize, usize) = (0, 5);

/// Energy point: the smallest transition, where the least short-circuit current flows.
///
/// Liberty's internal energy is the supply's energy less the load's C V squared, so the smallest load also keeps that difference small.
const ENERGY_POINT: (usize, usize) = (0, 0);

/// The 20 % to 80 % transition of a straight ramp is 0.6 of its full swing.
const RAMP_SHARE: f64 = 0.6;

/// Permittivity of vacuum, F/m
const VACUUM_PERMITTIVITY: f64 = 8.8541878128e-12;

/// Model parameters that ngspice's showmod prints for each device
const MODEL_PARAMETERS: [&str; 29] = [
    "toxe", "epsrox", "cgso", "cgdo", "cgsl", "cgdl", "cf", "cjs", "mjs", "pbs", "cjsws", "mjsws",
    "pbsws", "cjswgs", "mjswgs", "pbswgs", "cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd",
    "cjswgd", "mjswgd", "pbswgd", "lmin", "lmax", "wmin", "wmax",
];

// Paths

fn project_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn liberty_path() -> PathBuf {
    project_root()
        .join("build/lib")
        .join(format!("icsv_{CORNER}.lib"))
}

fn netlist_path(cell: &str) -> PathBuf {
    project_root()
        .join("build/extracted")
        .join(format!("{cell}.spice"))
}

fn kit_folder() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let folder = Path::new(&root).join("sky130A/libs.tech/combined");
    if !folder.is_dir() {
        return Err(format!("{} is not a folder", folder.display()));
    }
    Ok(folder)
}

fn scratch(test: &str) -> Result<PathBuf, String> {
    let folder = std::env::temp_dir().join(format!(
        "icsv-second-calculation-{}-{test}",
        std::process::id()
    ));
    fs::create_dir_all(&folder)
        .map_err(|error| format!("cannot make {}: {error}", folder.display()))?;
    Ok(folder)
}

fn read(path: &Path) -> Result<String, String> {
    eprintln!("  reading {}", path.display());
    fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))
}

fn number(text: &str, what: &str) -> Result<f64, String> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| format!("{what}: '{text}' is not a number"))?;
    if !value.is_finite() {
        return Err(format!("{what}: '{text}' is not finite"));
    }
    Ok(value)
}

/// A SPICE number, with an optional scale suffix such as f or meg.
fn spice_number(text: &str, what: &str) -> Result<f64, String> {
    let lower = text.trim().to_lowercase();
    let scales = [
        ("meg", 1e6),
        ("a", 1e-18),
        ("f", 1e-15),
        ("p", 1e-12),
        ("n", 1e-9),
        ("u", 1e-6),
        ("m", 1e-3),
        ("k", 1e3),
    ];
    for (suffix, scale) in scales {
        if let Some(stem) = lower.strip_suffix(suffix) {
            if let Ok(value) = number(stem, what) {
                return Ok(value * scale);
            }
        }
    }
    number(&lower, what)
}

// Liberty reading

/// Lookups on the shared reader's groups; each refuses an entry that is missing or given twice.
trait Lookup {
    fn values(&self, name: &str) -> Result<&[String], String>;
    fn word(&self, name: &str) -> Result<&str, String>;
    fn number(&self, name: &str) -> Result<f64, String>;
    fn child(&self, kind: &str, name: &str) -> Result<&Group, String>;
}

impl Lookup for Group {
    fn values(&self, name: &str) -> Result<&[String], String> {
        match self.complex(name)? {
            Some(attribute) => Ok(&attribute.arguments),
            None => Err(format!("{} has no {name}", self.label())),
        }
    }

    fn word(&self, name: &str) -> Result<&str, String> {
        match self.simple(name)? {
            Some(attribute) => Ok(&attribute.value),
            None => Err(format!("{} has no {name}", self.label())),
        }
    }

    fn number(&self, name: &str) -> Result<f64, String> {
        number(self.word(name)?, &format!("{} {name}", self.label()))
    }

    fn child(&self, kind: &str, name: &str) -> Result<&Group, String> {
        match self
            .groups
            .iter()
            .filter(|group| group.kind == kind && group.names == [name])
            .collect::<Vec<_>>()[..]
        {
            [group] => Ok(group),
            [] => Err(format!("{} has no {kind} ({name})", self.label())),
            _ => Err(format!(
                "{} has {kind} ({name}) more than once",
                self.label()
            )),
        }
    }
}

/// Refuses a library whose units or corner differ from the ones the second calculations use.
fn check_header(library: &Group) -> Result<(), String> {
    check_units(library)?;
    check_corner(library, VDD, TEMPERATURE_C)
}

/// Refuses a library in units other than ns, V, nW and pF.
fn check_units(library: &Group) -> Result<(), String> {
    for (name, expected) in [
        ("time_unit", "1ns"),
        ("voltage_unit", "1V"),
        ("leakage_power_unit", "1nW"),
    ] {
        let found = library.word(name)?;
        if found != expected {
            return Err(format!("{name} is {found}, not {expected}"));
        }
    }
    match library.values("capacitive_load_unit")? {
        [scale, unit]
            if number(scale, "capacitive_load_unit")? == 1.0 && unit.eq_ignore_ascii_case("pf") => {
        }
        values => {
            return Err(format!(
                "capacitive_load_unit is ({}), not (1, pf)",
                values.join(", ")
            ))
        }
    }
    Ok(())
}

/// Refuses a library whose nominal supply or temperature is not the one given.
fn check_corner(library: &Group, vdd: f64, temperature_c: f64) -> Result<(), String> {
    let voltage = library.number("nom_voltage")?;
    let temperature = library.number("nom_temperature")?;
    if voltage != vdd || temperature != temperature_c {
        return Err(format!(
            "the library is at {voltage} V and {temperature} C, not {vdd} V and {temperature_c} C"
        ));
    }
    Ok(())
}

fn list(text: &str, what: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|item| number(item, what)).collect()
}

/// One table: rows follow the input transition (ns), columns the output load (pF).
#[derive(Clone, Debug, PartialEq)]
struct Table {
    transitions: Vec<f64>,
    loads: Vec<f64>,
    values: Vec<Vec<f64>>,
}

impl Table {
    fn at(&self, (transition, load): (usize, usize)) -> Result<f64, String> {
        self.values
            .get(transition)
            .and_then(|row| row.get(load))
            .copied()
            .ok_or(format!("the table has no entry ({transition}, {load})"))
    }
}

/// Reads a table group, taking missing indices from its template and refusing a template with other axes.
fn table(library: &Group, group: &Group, template_kind: &str) -> Result<Table, String> {
    let [template_name] = &group.names[..] else {
        return Err(format!("{} does not name one template", group.label()));
    };
    let template = library.child(template_kind, template_name)?;
    let first = template.word("variable_1")?;
    let second = template.word("variable_2")?;
    if !matches!(first, "input_net_transition" | "input_transition_time")
        || second != "total_output_net_capacitance"
    {
        return Err(format!(
            "{} runs over {first} and {second}, not input transition and output load",
            template.label()
        ));
    }
    let index = |name: &str| -> Result<Vec<f64>, String> {
        let source = if group.complex(name)?.is_some() {
            group
        } else {
            template
        };
        match source.values(name)? {
            [text] => list(text, &format!("{} {name}", group.label())),
            _ => Err(format!("{} {name} is not one string", source.label())),
        }
    };
    let transitions = index("index_1")?;
    let loads = index("index_2")?;
    let values = group
        .values("values")?
        .iter()
        .map(|row| list(row, &format!("{} values", group.label())))
        .collect::<Result<Vec<_>, _>>()?;
    if values.len() != transitions.len() || values.iter().any(|row| row.len() != loads.len()) {
        return Err(format!(
            "{} values are not {} rows of {}",
            group.label(),
            transitions.len(),
            loads.len()
        ));
    }
    Ok(Table {
        transitions,
        loads,
        values,
    })
}

/// The table of one kind in the output pin's timing or internal_power group for one related pin.
fn arc_table(
    library: &Group,
    cell: &Group,
    output: &str,
    related: &str,
    arc_kind: &str,
    table_kind: &str,
) -> Result<Table, String> {
    let pin = cell.child("pin", output)?;
    let arcs: Vec<&Group> = pin
        .children(arc_kind)
        .filter(|arc| arc.word("related_pin") == Ok(related))
        .collect();
    let [arc] = arcs[..] else {
        return Err(format!(
            "{} has {} {arc_kind} groups from {related}, not one",
            pin.label(),
            arcs.len()
        ));
    };
    let groups: Vec<&Group> = arc.children(table_kind).collect();
    let [group] = groups[..] else {
        return Err(format!(
            "the {arc_kind} from {related} has {} {table_kind} tables, not one",
            groups.len()
        ));
    };
    let template_kind = if arc_kind == "timing" {
        "lu_table_template"
    } else {
        "power_lut_template"
    };
    table(library, group, template_kind)
}

/// The leakage figure of the state whose `when` reads exactly as given, spaces aside.
fn leakage(cell: &Group, when: &str) -> Result<f64, String> {
    let states: Vec<&Group> = cell
        .children("leakage_power")
        .filter(|state| {
            state
                .word("when")
                .is_ok_and(|found| found.replace(' ', "") == when)
        })
        .collect();
    let [state] = states[..] else {
        return Err(format!(
            "{} has {} leakage_power groups when {when}, not one",
            cell.label(),
            states.len()
        ));
    };
    state.number("value")
}

fn read_library() -> Result<Group, String> {
    let library = parse_library(&read(&liberty_path())?)?;
    check_header(&library)?;
    Ok(library)
}

// Extracted netlists

#[derive(Clone, Debug, PartialEq)]
struct Device {
    name: String,
    drain: String,
    gate: String,
    source: String,
    body: String,
    model: String,
    width_um: f64,
    length_um: f64,
    drain_area_um2: f64,
    drain_perimeter_um: f64,
    source_area_um2: f64,
    source_perimeter_um: f64,
}

impl Device {
    fn is_pfet(&self) -> Result<bool, String> {
        match (self.model.contains("pfet"), self.model.contains("nfet")) {
            (true, false) => Ok(true),
            (false, true) => Ok(false),
            _ => Err(format!(
                "{}: model {} is neither an nfet nor a pfet",
                self.name, self.model
            )),
        }
    }

    fn same_size(&self, other: &Device) -> bool {
        self.model == other.model
            && self.width_um == other.width_um
            && self.length_um == other.length_um
    }

    /// Width and length in metres, as the kit's bins state them.
    fn size_m(&self) -> (f64, f64) {
        (self.width_um * 1e-6, self.length_um * 1e-6)
    }
}

#[derive(Clone, Debug, PartialEq)]
struct Capacitor {
    first: String,
    second: String,
    farads: f64,
}

#[derive(Clone, Debug, PartialEq)]
struct Netlist {
    ports: Vec<String>,
    devices: Vec<Device>,
    capacitors: Vec<Capacitor>,
}

impl Netlist {
    /// Sum of the wiring capacitors between the net and any net the filter accepts.
    fn wiring(&self, net: &str, other: impl Fn(&str) -> bool) -> f64 {
        self.capacitors
            .iter()
            .filter_map(
                |capacitor| match (capacitor.first == net, capacitor.second == net) {
                    (true, false) => Some((&capacitor.second, capacitor.farads)),
                    (false, true) => Some((&capacitor.first, capacitor.farads)),
                    _ => None,
                },
            )
            .filter(|(far, _)| other(far))
            .map(|(_, farads)| farads)
            .sum()
    }
}

/// Reads the cell's subcircuit: transistors and wiring capacitors only, anything else is refused.
fn parse_netlist(text: &str, cell: &str) -> Result<Netlist, String> {
    // Lines with their continuations
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines
                .last_mut()
                .ok_or("the netlist starts with a continuation")?;
            last.push(' ');
            last.push_str(rest);
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
    }

    // Subcircuit
    let start = lines
        .iter()
        .position(|line| {
            line.split_whitespace()
                .take(2)
                .map(str::to_lowercase)
                .eq([".subckt".to_string(), cell.to_lowercase()])
        })
        .ok_or(format!("no .subckt {cell}"))?;
    let length = lines[start..]
        .iter()
        .position(|line| line.to_lowercase().starts_with(".ends"))
        .ok_or(format!("{cell} has no .ends"))?;
    let ports = lines[start]
        .split_whitespace()
        .skip(2)
        .map(str::to_string)
        .collect();

    let mut netlist = Netlist {
        ports,
        devices: Vec::new(),
        capacitors: Vec::new(),
    };
    for line in &lines[start + 1..start + length] {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields[0].chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('X') if fields.len() >= 6 => {
                let mut parameters = BTreeMap::new();
                for field in &fields[6..] {
                    let (key, value) = field
                        .split_once('=')
                        .ok_or(format!("{}: '{field}' is not key=value", fields[0]))?;
                    parameters.insert(
                        key.to_lowercase(),
                        spice_number(value, &format!("{} {key}", fields[0]))?,
                    );
                }
                let get = |key: &str| {
                    parameters
                        .get(key)
                        .copied()
                        .ok_or(format!("{} has no {key}=", fields[0]))
                };
                netlist.devices.push(Device {
                    name: fields[0].to_string(),
                    drain: fields[1].to_string(),
                    gate: fields[2].to_string(),
                    source: fields[3].to_string(),
                    body: fields[4].to_string(),
                    model: fields[5].to_string(),
                    width_um: get("w")?,
                    length_um: get("l")?,
                    drain_area_um2: get("ad")?,
                    drain_perimeter_um: get("pd")?,
                    source_area_um2: get("as")?,
                    source_perimeter_um: get("ps")?,
                });
            }
            Some('C') if fields.len() == 4 => netlist.capacitors.push(Capacitor {
                first: fields[1].to_string(),
                second: fields[2].to_string(),
                farads: spice_number(fields[3], fields[0])?,
            }),
            _ => return Err(format!("{cell}: cannot read '{line}'")),
        }
    }
    Ok(netlist)
}

fn read_netlist(cell: &str) -> Result<Netlist, String> {
    parse_netlist(&read(&netlist_path(cell))?, cell)
}

// Kit model cards

/// Key and value pairs of a model card; a value is a number or a braced expression.
fn card_values(text: &str) -> BTreeMap<String, String> {
    let mut values = BTreeMap::new();
    let chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while let Some(offset) = chars[index..].iter().position(|&c| c == '=') {
        let equals = index + offset;
        let key: String = chars[..equals]
            .iter()
            .rev()
            .skip_while(|c| c.is_whitespace())
            .take_while(|c| c.is_alphanumeric() || **c == '_')
            .collect();
        let key: String = key.chars().rev().collect();
        let mut start = equals + 1;
        while start < chars.len() && chars[start].is_whitespace() {
            start += 1;
        }
        let mut end = start;
        if chars.get(start) == Some(&'{') {
            let mut depth = 0;
            while end < chars.len() {
                depth += match chars[end] {
                    '{' => 1,
                    '}' => -1,
                    _ => 0,
                };
                end += 1;
                if depth == 0 {
                    break;
                }
            }
        } else {
            while end < chars.len() && !chars[end].is_whitespace() {
                end += 1;
            }
        }
        values.insert(key.to_lowercase(), chars[start..end].iter().collect());
        index = end.max(equals + 1);
    }
    values
}

/// The binned card that a kit subcircuit uses at a width and length in metres, read from the model file's text.
fn kit_card(
    text: &str,
    subcircuit: &str,
    width: f64,
    length: f64,
) -> Result<(String, BTreeMap<String, String>), String> {
    // Statements with their continuations, comments dropped
    let mut statements: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = statements.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
        } else if !line.is_empty() && !line.starts_with('*') {
            statements.push(line.to_string());
        }
    }

    // The model that the subcircuit's transistor names
    let start = statements
        .iter()
        .position(|line| {
            line.split_whitespace()
                .take(2)
                .map(str::to_lowercase)
                .eq([".subckt".to_string(), subcircuit.to_lowercase()])
        })
        .ok_or(format!("the model file has no .subckt {subcircuit}"))?;
    let transistor = statements[start + 1..]
        .iter()
        .take_while(|line| !line.to_lowercase().starts_with(".ends"))
        .find(|line| line.starts_with(['M', 'm']))
        .ok_or(format!("{subcircuit} holds no transistor"))?;
    let model = transistor
        .split_whitespace()
        .nth(5)
        .ok_or(format!("{subcircuit}: the transistor names no model"))?
        .to_lowercase();

    // The one bin that holds the size
    let mut found = Vec::new();
    for statement in &statements {
        let mut words = statement.split_whitespace();
        if words.next().map(str::to_lowercase).as_deref() != Some(".model") {
            continue;
        }
        let name = words.next().unwrap_or_default().to_lowercase();
        if name.rsplit_once('.').map(|(base, _)| base) != Some(model.as_str()) {
            continue;
        }
        let values = card_values(statement);
        let limit = |key: &str| -> Result<f64, String> {
            number(
                values.get(key).ok_or(format!("{name} has no {key}"))?,
                &format!("{name} {key}"),
            )
        };
        if (limit("lmin")?..limit("lmax")?).contains(&length)
            && (limit("wmin")?..limit("wmax")?).contains(&width)
        {
            found.push((name, values));
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        count => Err(format!(
            "{count} bins of {model} hold w = {width:e} m, l = {length:e} m, not one"
        )),
    }
}

/// Checks that ngspice used the card read from the kit's file: same bin and same oxide.
fn check_card(
    subcircuit: &str,
    device: &Device,
    parameters: &BTreeMap<String, f64>,
) -> Result<(), String> {
    let path = kit_folder()?.join("continuous/models_fet.spice");
    let (width, length) = device.size_m();
    let (name, values) = kit_card(&read(&path)?, subcircuit, width, length)?;
    for key in ["lmin", "lmax", "wmin", "wmax", "toxe", "epsrox"] {
        let text = values.get(key).ok_or(format!("{name} has no {key}"))?;
        let from_file = number(text, &format!("{name} {key}"))?;
        let from_ngspice = parameter(parameters, key)?;
        if (from_file - from_ngspice).abs() > 1e-5 * from_file.abs() {
            return Err(format!(
                "{name} {key} is {from_file:e} in the file but ngspice used {from_ngspice:e}"
            ));
        }
    }
    eprintln!(
        "  {} ({subcircuit}) uses card {name}: toxe {} m, epsrox {}, as ngspice does",
        device.name, values["toxe"], values["epsrox"]
    );
    Ok(())
}

// ngspice runs

/// One transistor alone, its body tied to its source, at a gate-source and drain-source voltage given as magnitudes.
#[derive(Clone, Debug)]
struct Lone {
    device: Device,
    gate_source: f64,
    drain_source: f64,
}

/// What ngspice reports for a lone transistor.
#[derive(Clone, Debug)]
struct LoneFigures {
    /// Current that the higher supply delivers, A
    current: f64,
    /// Threshold voltage magnitude at the bias, V
    threshold: f64,
    /// Model parameters of the card ngspice picked
    parameters: BTreeMap<String, f64>,
}

fn parameter(parameters: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    parameters
        .get(name)
        .copied()
        .ok_or(format!("ngspice printed no model parameter {name}"))
}

/// Writes the deck; each transistor gets its own three supplies.
fn lone_deck(models: &Path, lone: &[Lone]) -> Result<String, String> {
    let mut deck = format!(
        "* lone transistors\n.lib \"{}\" {PROCESS}\n.temp {TEMPERATURE_C}\n",
        models.display()
    );
    let mut control = String::from(".control\nset num_threads=1\nop\n");
    for (
        number,
        Lone {
            device,
            gate_source,
            drain_source,
        },
    ) in lone.iter().enumerate()
    {
        let (source, higher) = if device.is_pfet()? {
            (VDD, "s")
        } else {
            (0.0, "d")
        };
        let sign = if device.is_pfet()? { -1.0 } else { 1.0 };
        deck.push_str(&format!(
            "v_s{number} s{number} 0 {source}\nv_g{number} g{number} 0 {}\nv_d{number} d{number} 0 {}\n",
            source + sign * gate_source,
            source + sign * drain_source
        ));
        deck.push_str(&format!(
            "x{number} d{number} g{number} s{number} s{number} {} w={} l={} ad={} pd={} as={} ps={}\n",
            device.model,
            device.width_um,
            device.length_um,
            device.drain_area_um2,
            device.drain_perimeter_um,
            device.source_area_um2,
            device.source_perimeter_um
        ));
        let instance = format!("m.x{number}.m{}", device.model.to_lowercase());
        control.push_str(&format!(
            "let current_{number} = -i(v_{higher}{number})\nprint current_{number}\n"
        ));
        control.push_str(&format!(
            "let threshold_{number} = @{instance}[vth]\nprint threshold_{number}\n"
        ));
        control.push_str(&format!(
            "showmod {instance} : {}\n",
            MODEL_PARAMETERS.join(" ")
        ));
    }
    deck.push_str(&control);
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// The value after "name = " on the line that ngspice's print wrote.
fn printed(log: &str, name: &str) -> Result<f64, String> {
    let prefix = format!("{name} = ");
    let line = log
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with(&prefix))
        .ok_or(format!("ngspice printed no {name}"))?;
    number(&line[prefix.len()..], name)
}

/// Model parameters that showmod printed, by instance (x0, x1 and on).
fn showmod(log: &str) -> Result<BTreeMap<String, BTreeMap<String, f64>>, String> {
    let mut instances: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in log.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields[..] {
            ["model", name] => {
                let instance = name
                    .split_once(':')
                    .ok_or(format!(
                        "showmod model line '{}' names no instance",
                        line.trim()
                    ))?
                    .0;
                current = Some(instance.to_string());
            }
            [key, value] if current.is_some() && MODEL_PARAMETERS.contains(&key) => {
                let instance = current.clone().unwrap();
                instances.entry(instance.clone()).or_default().insert(
                    key.to_string(),
                    number(value, &format!("{instance} {key}"))?,
                );
            }
            _ => {}
        }
    }
    Ok(instances)
}

/// Runs ngspice in batch mode on one thread and returns what it printed.
fn run_ngspice(folder: &Path, program: &str, deck: &str) -> Result<String, String> {
    let deck_path = folder.join("deck.sp");
    fs::write(&deck_path, deck)
        .map_err(|error| format!("cannot write {}: {error}", deck_path.display()))?;
    eprintln!("  running {program} -b {}", deck_path.display());
    let output = Command::new(program)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|error| format!("{program} cannot start: {error}"))?;
    let log = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    fs::write(folder.join("deck.log"), &log)
        .map_err(|error| format!("cannot write the log: {error}"))?;
    if !output.status.success() {
        return Err(format!(
            "{program} failed with {}; its log is {}",
            output.status,
            folder.join("deck.log").display()
        ));
    }
    Ok(log)
}

/// Simulates the lone transistors with the kit's models and reads back current, threshold and parameters.
fn simulate(folder: &Path, program: &str, lone: &[Lone]) -> Result<Vec<LoneFigures>, String> {
    let models = kit_folder()?.join("sky130.lib.spice");
    let log = run_ngspice(folder, program, &lone_deck(&models, lone)?)?;
    let log_path = folder.join("deck.log");
    let mut cards = showmod(&log)?;
    (0..lone.len())
        .map(|number| {
            let parameters = cards.remove(&format!("x{number}")).ok_or(format!(
                "showmod printed nothing for x{number}; see {}",
                log_path.display()
            ))?;
            for name in MODEL_PARAMETERS {
                parameter(&parameters, name)?;
            }
            Ok(LoneFigures {
                current: printed(&log, &format!("current_{number}"))
                    .map_err(|error| format!("{error}; see {}", log_path.display()))?,
                threshold: printed(&log, &format!("threshold_{number}"))?.abs(),
                parameters,
            })
        })
        .collect()
}

// Hand models

/// Gate capacitance from gate area and oxide, plus overlap and fringe at both edges (cgso, cgsl, cf and their drain twins).
fn gate_capacitance(device: &Device, parameters: &BTreeMap<String, f64>) -> Result<f64, String> {
    let (width, length) = device.size_m();
    let oxide =
        parameter(parameters, "epsrox")? * VACUUM_PERMITTIVITY / parameter(parameters, "toxe")?;
    let source_edge = parameter(parameters, "cgso")?
        + parameter(parameters, "cgsl")?
        + parameter(parameters, "cf")?;
    let drain_edge = parameter(parameters, "cgdo")?
        + parameter(parameters, "cgdl")?
        + parameter(parameters, "cf")?;
    Ok(width * length * oxide + width * (source_edge + drain_edge))
}

/// Charge a junction of zero-bias capacitance c0 takes on from one reverse bias to another, with C = c0 / (1 + v / pb)^m.
fn junction_charge(
    c0: f64,
    grading: f64,
    built_in: f64,
    from: f64,
    to: f64,
) -> Result<f64, String> {
    if !(0.0..1.0).contains(&grading) || built_in <= 0.0 || from < 0.0 || to < 0.0 {
        return Err(format!("junction m = {grading}, pb = {built_in} V from {from} V to {to} V is outside the depletion formula"));
    }
    let charge = |bias: f64| {
        c0 * built_in / (1.0 - grading) * ((1.0 + bias / built_in).powf(1.0 - grading) - 1.0)
    };
    Ok(charge(to) - charge(from))
}

/// A transistor's junction on the node, as a linear capacitance with the same charge over the reverse-bias swing.
///
/// The perimeter includes the gate edge, which has its own sidewall capacitance, as in the kit's cards (permod = 1).
fn junction_capacitance(
    device: &Device,
    on_drain: bool,
    parameters: &BTreeMap<String, f64>,
    from: f64,
    to: f64,
) -> Result<f64, String> {
    let (side, area, perimeter) = if on_drain {
        (
            "d",
            device.drain_area_um2 * 1e-12,
            device.drain_perimeter_um * 1e-6,
        )
    } else {
        (
            "s",
            device.source_area_um2 * 1e-12,
            device.source_perimeter_um * 1e-6,
        )
    };
    let (width, _) = device.size_m();
    if from == to {
        return Err(format!("{}: the junction does not swing", device.name));
    }
    if perimeter < width {
        return Err(format!(
            "{}: perimeter {perimeter:e} m is shorter than the gate edge",
            device.name
        ));
    }
    let get = |name: &str| parameter(parameters, &format!("{name}{side}"));
    let parts = [
        (get("cj")? * area, get("mj")?, get("pb")?),
        (
            get("cjsw")? * (perimeter - width),
            get("mjsw")?,
            get("pbsw")?,
        ),
        (get("cjswg")? * width, get("mjswg")?, get("pbswg")?),
    ];
    let mut charge = 0.0;
    for (c0, grading, built_in) in parts {
        charge += junction_charge(c0, grading, built_in, from, to)?.abs();
    }
    Ok(charge / (to - from).abs())
}

/// Capacitance that the output's driver charges, apart from the load, split by origin.
#[derive(Clone, Copy, Debug)]
struct Switched {
    /// Wiring from the output to fixed nets
    wiring: f64,
    /// Wiring and gate-drain overlap between input and output, which swing the opposite way
    coupling: f64,
    /// Drain junctions on the output over its swing
    junctions: f64,
}

impl Switched {
    /// The coupling counts twice because the input swings the other way at the same time (Miller).
    fn total(&self) -> f64 {
        self.wiring + 2.0 * self.coupling + self.junctions
    }
}

/// The output's own capacitance while it swings between two voltages.
fn switched(
    netlist: &Netlist,
    input: &str,
    output: &str,
    figures: &BTreeMap<String, BTreeMap<String, f64>>,
    from: f64,
    to: f64,
) -> Result<Switched, String> {
    let wiring = netlist.wiring(output, |far| far != input);
    let mut coupling = netlist.wiring(output, |far| far == input);
    let mut junctions = 0.0;
    for device in netlist
        .devices
        .iter()
        .filter(|device| device.drain == output || device.source == output)
    {
        let parameters = figures
            .get(&device.name)
            .ok_or(format!("no model parameters for {}", device.name))?;
        let on_drain = device.drain == output;

        // Reverse bias of the junction: the nfet's body sits at ground, the pfet's at the supply
        let (body, expected_body) = if device.is_pfet()? {
            (VDD, "VPB")
        } else {
            (0.0, "VNB")
        };
        if device.body != expected_body {
            return Err(format!(
                "{}: body on {}, not {expected_body}",
                device.name, device.body
            ));
        }
        junctions += junction_capacitance(
            device,
            on_drain,
            parameters,
            (from - body).abs(),
            (to - body).abs(),
        )?;

        if device.gate == input {
            let edge = if on_drain {
                ["cgdo", "cgdl", "cf"]
            } else {
                ["cgso", "cgsl", "cf"]
            };
            let per_width: f64 = edge
                .iter()
                .map(|name| parameter(parameters, name))
                .sum::<Result<f64, String>>()?;
            coupling += device.size_m().0 * per_width;
        }
    }
    Ok(Switched {
        wiring,
        coupling,
        junctions,
    })
}

/// Delay from the input's 50 % to the output's 50 % for a load driven by a transistor of saturation current `current`.
///
/// The step part is 0.69 R C with R = 3/4 VDD / Idsat.
/// The ramp part takes the current to grow in proportion to the gate overdrive until the ramp ends.
/// The output then lags a step at the input's 50 % by Vth / VDD / 2 of the full ramp.
fn hand_delay(current: f64, threshold: f64, capacitance: f64, transition_ns: f64) -> f64 {
    let resistance = 0.75 * VDD / current;
    let ramp_ns = transition_ns / RAMP_SHARE;
    0.69 * resistance * capacitance * 1e9 + threshold / VDD / 2.0 * ramp_ns
}

// Comparisons

/// A value with four significant digits, without an exponent.
fn significant(value: f64) -> String {
    let decimals = if value == 0.0 || !value.is_finite() {
        0
    } else {
        (3 - value.abs().log10().floor() as i32).max(0) as usize
    };
    format!("{value:.decimals$}")
}

fn within(ratio: f64, bound: f64) -> bool {
    ratio.is_finite() && ratio >= 1.0 / bound && ratio <= bound
}

/// Prints one comparison line and returns the ratio of the Liberty figure to the second value.
fn report(figure: &str, point: &str, second: f64, liberty: f64) -> f64 {
    let ratio = liberty / second;
    eprintln!(
        "  {figure} | {point} | second {} | Liberty {} | ratio {ratio:.3} | bound 1/{BOUND:.3} to {BOUND:.3}",
        significant(second),
        significant(liberty)
    );
    ratio
}

/// Prints one comparison and fails when the Liberty figure lies outside the bound of the second value.
fn compare(figure: &str, point: &str, second: f64, liberty: f64) -> Result<f64, String> {
    let ratio = report(figure, point, second, liberty);
    if !(second > 0.0 && liberty > 0.0 && within(ratio, BOUND)) {
        return Err(format!("{figure} at {point}: Liberty {} against second value {}, ratio {ratio:.3}, outside {BOUND:.3}", significant(liberty), significant(second)));
    }
    Ok(ratio)
}

/// As `compare`, for figures of either sign: both must have the same sign and lie within the bound.
///
/// A negative ratio, from figures of different signs, lies outside the bound, and so does a zero second value.
fn compare_signed(figure: &str, point: &str, second: f64, liberty: f64) -> Result<f64, String> {
    let ratio = report(figure, point, second, liberty);
    if !within(ratio, BOUND) {
        return Err(format!("{figure} at {point}: Liberty {} against second value {}, ratio {ratio:.3}, of the other sign or outside {BOUND:.3}", significant(liberty), significant(second)));
    }
    Ok(ratio)
}

/// Fails when a second value set against the other edge's or state's Liberty figure would also pass, so the check could not tell them apart.
fn apart(figure: &str, second: f64, other: f64) -> Result<(), String> {
    let ratio = other / second;
    let (second_text, other_text) = (significant(second), significant(other));
    eprintln!("  {figure} swapped | second {second_text} | other Liberty {other_text} | ratio {ratio:.3} | must lie outside {BOUND:.3}");
    if ratio.is_nan() {
        return Err(format!(
            "{figure}: the swapped figure {other_text} cannot be set against {second_text}"
        ));
    }
    if within(ratio, BOUND) {
        return Err(format!("{figure}: the swapped figure {other_text} also lies within {BOUND:.3} of {second_text}"));
    }
    Ok(())
}

fn fail_on(misses: Vec<String>) -> Result<(), String> {
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join("\n"))
    }
}

/// The inverter's Liberty cell and netlist, and its two transistors at drive and at leakage bias.
struct Inverter {
    library: Group,
    netlist: Netlist,
    nfet: Device,
    pfet: Device,
    /// nfet at drive, pfet at drive, nfet off, pfet off
    figures: Vec<LoneFigures>,
}

impl Inverter {
    fn cell(&self) -> Result<&Group, String> {
        self.library.child("cell", "icsv_inv_1")
    }

    /// Model parameters by device name
    fn parameters(&self) -> BTreeMap<String, BTreeMap<String, f64>> {
        [
            (self.nfet.name.clone(), self.figures[0].parameters.clone()),
            (self.pfet.name.clone(), self.figures[1].parameters.clone()),
        ]
        .into()
    }
}

fn inverter(test: &str) -> Result<Inverter, String> {
    let library = read_library()?;
    let netlist = read_netlist("icsv_inv_1")?;
    let pick = |pfet: bool| -> Result<Device, String> {
        let found: Vec<&Device> = netlist
            .devices
            .iter()
            .filter(|device| device.gate == "A" && device.is_pfet() == Ok(pfet))
            .collect();
        match found[..] {
            [device] => Ok(device.clone()),
            _ => Err(format!(
                "the inverter has {} {} on A, not one",
                found.len(),
                if pfet { "pfets" } else { "nfets" }
            )),
        }
    };
    let (nfet, pfet) = (pick(false)?, pick(true)?);
    let lone = [
        Lone {
            device: nfet.clone(),
            gate_source: VDD,
            drain_source: VDD,
        },
        Lone {
            device: pfet.clone(),
            gate_source: VDD,
            drain_source: VDD,
        },
        Lone {
            device: nfet.clone(),
            gate_source: 0.0,
            drain_source: VDD,
        },
        Lone {
            device: pfet.clone(),
            gate_source: 0.0,
            drain_source: VDD,
        },
    ];
    let figures = simulate(&scratch(test)?, "ngspice", &lone)?;
    Ok(Inverter {
        library,
        netlist,
        nfet,
        pfet,
        figures,
    })
}

// Inverter edges in one transient

/// Quiet time between a window's opening and its input edge.
///
/// Each window also closes this long before the next edge, so the current sampled there as leakage has settled and is not yet the next edge's.
const EDGE_LEAD_NS: f64 = 0.1;

/// Window given to each edge, many times the output's settling at the energy point.
///
/// The check at each window's end fails when the output has not settled within it.
const EDGE_WINDOW_NS: f64 = 2.0;

/// Share of the swing within which the output counts as settled at a window's end
const SETTLED_SHARE: f64 = 0.01;

/// Largest time step as a share of the input ramp
const STEP_SHARE: f64 = 0.02;

/// The inverter's rise_power and fall_power tables from A to Y, refused unless they share one grid.
fn power_tables(library: &Group) -> Result<(Table, Table), String> {
    let cell = library.child("cell", "icsv_inv_1")?;
    let rise = arc_table(library, cell, "Y", "A", "internal_power", "rise_power")?;
    let fall = arc_table(library, cell, "Y", "A", "internal_power", "fall_power")?;
    if fall.transitions != rise.transitions || fall.loads != rise.loads {
        return Err("rise_power and fall_power have different grids".to_string());
    }
    Ok((rise, fall))
}

/// Input transition (ns) and output load (pF) of the energy point, from the table's indices.
fn energy_point(table: &Table) -> Result<(f64, f64), String> {
    let transition = *table
        .transitions
        .get(ENERGY_POINT.0)
        .ok_or("no transition at the energy point")?;
    let load = *table
        .loads
        .get(ENERGY_POINT.1)
        .ok_or("no load at the energy point")?;
    Ok((transition, load))
}

/// Times of the one transient, in seconds: the falling output's window, then the rising output's, each with its input edge one lead after it opens.
#[derive(Clone, Copy, Debug, PartialEq)]
struct EdgeTiming {
    ramp: f64,
    window: f64,
    falling_window: (f64, f64),
    rising_window: (f64, f64),
    rising_input: f64,
    falling_input: f64,
    stop: f64,
}

impl EdgeTiming {
    /// The full ramp is the 20 % to 80 % transition over 0.6.
    fn new(transition_ns: f64) -> Result<EdgeTiming, String> {
        let ramp = transition_ns / RAMP_SHARE * 1e-9;
        let lead = EDGE_LEAD_NS * 1e-9;
        let window = EDGE_WINDOW_NS * 1e-9;
        if !(ramp > 0.0 && ramp < (window - lead) / 10.0) {
            return Err(format!(
                "a transition of {transition_ns} ns does not fit a window of {EDGE_WINDOW_NS} ns"
            ));
        }
        Ok(EdgeTiming {
            ramp,
            window,
            falling_window: (lead, lead + window),
            rising_window: (lead + window, lead + 2.0 * window),
            rising_input: 2.0 * lead,
            falling_input: 2.0 * lead + window,
            stop: 2.0 * lead + 2.0 * window,
        })
    }
}

/// The cell node that each port of the extracted subcircuit is tied to in the edge deck.
fn edge_node(port: &str) -> Result<&'static str, String> {
    match port {
        "A" => Ok("a"),
        "Y" => Ok("y"),
        "VPWR" | "VPB" => Ok("vpwr"),
        "VGND" | "VNB" => Ok("0"),
        _ => Err(format!("the inverter has an unknown port {port}")),
    }
}

/// One transient with both input edges, and the charge, current and output that ngspice measures at each window.
///
/// The n-well tie VPB shares the VPWR source, so the charge of the pfet's drain junction counts as the cell's.
fn edge_deck(
    models: &Path,
    netlist: &Path,
    ports: &[String],
    timing: &EdgeTiming,
    load_pf: f64,
) -> Result<String, String> {
    let nodes = ports
        .iter()
        .map(|port| edge_node(port))
        .collect::<Result<Vec<_>, _>>()?;
    for needed in ["a", "y", "vpwr", "0"] {
        if !nodes.contains(&needed) {
            return Err(format!("no inverter port is tied to {needed}"));
        }
    }
    let high = timing.falling_input - timing.rising_input - timing.ramp;
    let step = timing.ramp * STEP_SHARE;
    let mut deck = format!(
        "* inverter edges in one transient\n.lib \"{}\" {PROCESS}\n.temp {TEMPERATURE_C}\n.include \"{}\"\n",
        models.display(),
        netlist.display()
    );
    deck.push_str(&format!("vpwr vpwr 0 {VDD}\n"));
    deck.push_str(&format!(
        "va a 0 pulse(0 {VDD} {:.6e} {:.6e} {:.6e} {high:.6e} {:.6e})\n",
        timing.rising_input,
        timing.ramp,
        timing.ramp,
        10.0 * timing.stop
    ));
    deck.push_str(&format!("cload y 0 {:.6e}\n", load_pf * 1e-12));
    deck.push_str(&format!("xinv {} icsv_inv_1\n", nodes.join(" ")));
    deck.push_str(".control\nset num_threads=1\n");
    deck.push_str(&format!(
        "tran {step:.6e} {:.6e} 0 {step:.6e}\n",
        timing.stop
    ));
    for (edge, (start, stop)) in [
        ("falling", timing.falling_window),
        ("rising", timing.rising_window),
    ] {
        deck.push_str(&format!(
            "meas tran {edge}_charge integ i(vpwr) from={start:.6e} to={stop:.6e}\n"
        ));
        deck.push_str(&format!(
            "meas tran {edge}_current find i(vpwr) at={stop:.6e}\n"
        ));
        deck.push_str(&format!(
            "meas tran {edge}_output find v(y) at={stop:.6e}\n"
        ));
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// The value of one `meas` result in ngspice's log; a failed or repeated measurement is refused.
///
/// ngspice pads a short name to a column before its `=` and writes a long one straight against it.
fn measured(log: &str, name: &str) -> Result<f64, String> {
    let values: Vec<&str> = log
        .lines()
        .filter_map(|line| {
            let (first, rest) = line.split_once('=')?;
            (first.trim() == name).then(|| rest.split_whitespace().next().unwrap_or(""))
        })
        .collect();
    match values[..] {
        [value] => number(value, name),
        [] => Err(format!("ngspice measured no {name}")),
        _ => Err(format!("ngspice measured {name} {} times", values.len())),
    }
}

/// Internal energy of each output edge in pJ, at the transition (ns) and load (pF) where it was simulated.
#[derive(Clone, Copy, Debug, PartialEq)]
struct EdgeEnergies {
    transition: f64,
    load: f64,
    rising: f64,
    falling: f64,
}

/// Energy from VPWR over each window, less the leakage at the window's end and, on the rising output, the load's C V squared.
fn edge_energies(
    log: &str,
    timing: &EdgeTiming,
    transition: f64,
    load: f64,
) -> Result<EdgeEnergies, String> {
    let edge = |edge: &str, target: f64| -> Result<f64, String> {
        // Settling at the window's end
        let output = measured(log, &format!("{edge}_output"))?;
        if (output - target).abs() > SETTLED_SHARE * VDD {
            return Err(format!(
                "the {edge} output is at {output:.4} V at its window's end, not within {:.3} V of {target} V",
                SETTLED_SHARE * VDD
            ));
        }

        // ngspice counts the current into the source's positive node, so the supply delivers the negative
        let delivered = -VDD * measured(log, &format!("{edge}_charge"))?;
        let leakage = -VDD * measured(log, &format!("{edge}_current"))? * timing.window;
        let charged = if target == VDD {
            load * 1e-12 * VDD * VDD
        } else {
            0.0
        };
        eprintln!(
            "  {edge} output: from VPWR {:.4} fJ, leakage {:.6} fJ, load {:.4} fJ, settled at {output:.4} V",
            delivered * 1e15,
            leakage * 1e15,
            charged * 1e15
        );
        Ok((delivered - leakage - charged) * 1e12)
    };
    let falling = edge("falling", 0.0)?;
    let rising = edge("rising", VDD)?;
    Ok(EdgeEnergies {
        transition,
        load,
        rising,
        falling,
    })
}

/// Simulates the extracted inverter at the library's energy point and measures each edge's internal energy.
fn simulate_edges(library: &Group) -> Result<EdgeEnergies, String> {
    let (rise, _) = power_tables(library)?;
    let (transition, load) = energy_point(&rise)?;
    let timing = EdgeTiming::new(transition)?;
    let netlist = read_netlist("icsv_inv_1")?;
    let models = kit_folder()?.join("sky130.lib.spice");
    eprintln!(
        "  A rises over {:.4} ns at {:.4} ns and falls at {:.4} ns, windows of {EDGE_WINDOW_NS} ns from {:.4} and {:.4} ns, load {load} pF",
        timing.ramp * 1e9,
        timing.rising_input * 1e9,
        timing.falling_input * 1e9,
        timing.falling_window.0 * 1e9,
        timing.rising_window.0 * 1e9
    );
    let deck = edge_deck(
        &models,
        &netlist_path("icsv_inv_1"),
        &netlist.ports,
        &timing,
        load,
    )?;
    let folder = scratch("edges")?;
    let log = run_ngspice(&folder, "ngspice", &deck)?;
    edge_energies(&log, &timing, transition, load)
        .map_err(|error| format!("{error}; see {}", folder.join("deck.log").display()))
}

/// The one simulation of the edges, shared by the tests that compare it with a library.
fn edges() -> Result<EdgeEnergies, String> {
    static EDGES: OnceLock<Result<EdgeEnergies, String>> = OnceLock::new();
    EDGES
        .get_or_init(|| read_library().and_then(|library| simulate_edges(&library)))
        .clone()
}

/// Compares each edge's Liberty energy with its second value, and fails if the other edge's would also pass.
fn check_edges(library: &Group, energies: &EdgeEnergies) -> Result<(), String> {
    let (rise, fall) = power_tables(library)?;
    let (transition, load) = energy_point(&rise)?;
    if (transition, load) != (energies.transition, energies.load) {
        return Err(format!(
            "the library's energy point is {transition} ns, {load} pF, but the edges were simulated at {} ns, {} pF",
            energies.transition, energies.load
        ));
    }
    let point = format!("{transition} ns, {load} pF");
    let rise_liberty = rise.at(ENERGY_POINT)?;
    let fall_liberty = fall.at(ENERGY_POINT)?;

    let mut misses = Vec::new();
    for result in [
        compare_signed(
            "icsv_inv_1 rise_power (pJ)",
            &point,
            energies.rising,
            rise_liberty,
        )
        .map(|_| ()),
        compare_signed(
            "icsv_inv_1 fall_power (pJ)",
            &point,
            energies.falling,
            fall_liberty,
        )
        .map(|_| ()),
        apart("icsv_inv_1 rise_power (pJ)", energies.rising, fall_liberty),
        apart("icsv_inv_1 fall_power (pJ)", energies.falling, rise_liberty),
    ] {
        if let Err(miss) = result {
            misses.push(miss);
        }
    }
    fail_on(misses)
}

/// The Liberty text with the inverter's rise_power and fall_power tables exchanged.
fn exchange_power_tables(text: &str) -> Result<String, String> {
    let start = text
        .find("cell (icsv_inv_1)")
        .ok_or("the library has no cell (icsv_inv_1)")?;
    let end = text[start + 1..]
        .find("cell (")
        .map_or(text.len(), |offset| start + 1 + offset);
    let find = |name: &str| -> Result<usize, String> {
        let found: Vec<usize> = text[start..end]
            .match_indices(name)
            .map(|(offset, _)| start + offset)
            .collect();
        match found[..] {
            [at] => Ok(at),
            _ => Err(format!(
                "icsv_inv_1 has {} tables '{name}', not one",
                found.len()
            )),
        }
    };
    let (rise, fall) = (find("rise_power (")?, find("fall_power (")?);

    // Both names have the same length, so neither offset moves
    let mut exchanged = text.to_string();
    exchanged.replace_range(rise..rise + "rise_power".len(), "fall_power");
    exchanged.replace_range(fall..fall + "fall_power".len(), "rise_power");
    Ok(exchanged)
}

// Second calculations against the Liberty

#[test]
fn input_capacitance_from_gate_area() -> Result<(), String> {
    eprintln!("comparing each input's Liberty capacitance with gate area times oxide capacitance, overlap, fringe and wiring");
    let library = read_library()?;

    // Transistors on inputs
    let mut inputs: Vec<(String, String, Netlist)> = Vec::new();
    for cell in CELLS {
        let group = library.child("cell", cell)?;
        let pins: Vec<String> = group
            .children("pin")
            .filter(|pin| pin.word("direction") == Ok("input"))
            .map(|pin| pin.names.join(","))
            .collect();
        if pins.is_empty() {
            eprintln!("  {cell}: no inputs");
            continue;
        }
        eprintln!("  {cell}: inputs {}", pins.join(" "));
        let netlist = read_netlist(cell)?;
        for pin in pins {
            inputs.push((cell.to_string(), pin, netlist.clone()));
        }
    }
    if !inputs
        .iter()
        .any(|(cell, pin, _)| cell == "icsv_inv_1" && pin == "A")
    {
        return Err("the inverter's input A is missing".to_string());
    }
    let mut lone: Vec<Lone> = Vec::new();
    for (_, pin, netlist) in &inputs {
        for device in netlist.devices.iter().filter(|device| device.gate == *pin) {
            if !lone.iter().any(|known| known.device.same_size(device)) {
                lone.push(Lone {
                    device: device.clone(),
                    gate_source: 0.0,
                    drain_source: 0.0,
                });
            }
        }
    }
    let figures = simulate(&scratch("capacitance")?, "ngspice", &lone)?;
    let parameters_of = |device: &Device| {
        let number = lone
            .iter()
            .position(|known| known.device.same_size(device))
            .expect("every gate transistor was simulated");
        &figures[number].parameters
    };

    // Kit cards of the inverter's transistors
    let inverter = read_netlist("icsv_inv_1")?;
    for device in &inverter.devices {
        check_card(&device.model, device, parameters_of(device))?;
    }

    // Comparisons
    let mut misses = Vec::new();
    for (cell, pin, netlist) in &inputs {
        let mut gates = 0.0;
        let mut count = 0;
        for device in netlist.devices.iter().filter(|device| device.gate == *pin) {
            let capacitance = gate_capacitance(device, parameters_of(device))?;
            eprintln!(
                "  {cell} {pin}: {} {} w {} um l {} um, {:.3} fF",
                device.name,
                device.model,
                device.width_um,
                device.length_um,
                capacitance * 1e15
            );
            gates += capacitance;
            count += 1;
        }
        if count == 0 {
            misses.push(format!("{cell} {pin} is the gate of no transistor"));
            continue;
        }
        let wiring = netlist.wiring(pin, |_| true);
        eprintln!(
            "  {cell} {pin}: {count} gates {:.3} fF, wiring {:.3} fF",
            gates * 1e15,
            wiring * 1e15
        );
        let liberty = library
            .child("cell", cell)?
            .child("pin", pin)?
            .number("capacitance")?;
        if let Err(miss) = compare(
            &format!("{cell} {pin} capacitance (pF)"),
            "tt",
            (gates + wiring) * 1e12,
            liberty,
        ) {
            misses.push(miss);
        }
    }
    fail_on(misses)
}

#[test]
fn inverter_delay_from_drive_current() -> Result<(), String> {
    eprintln!("comparing the inverter's cell_fall and cell_rise with 0.69 R C from the lone transistors' saturation currents");
    let inverter = inverter("delay")?;
    let cell = inverter.cell()?;
    let fall = arc_table(&inverter.library, cell, "Y", "A", "timing", "cell_fall")?;
    let rise = arc_table(&inverter.library, cell, "Y", "A", "timing", "cell_rise")?;
    if fall.transitions != rise.transitions || fall.loads != rise.loads {
        return Err("cell_fall and cell_rise have different grids".to_string());
    }
    let transition = *fall
        .transitions
        .get(DELAY_POINT.0)
        .ok_or("no transition at the delay point")?;
    let load = *fall
        .loads
        .get(DELAY_POINT.1)
        .ok_or("no load at the delay point")?;
    let point = format!("{transition} ns, {load} pF");
    let parameters = inverter.parameters();

    // Output swings from its start to 50 %
    let falling = switched(&inverter.netlist, "A", "Y", &parameters, VDD, VDD / 2.0)?;
    let rising = switched(&inverter.netlist, "A", "Y", &parameters, 0.0, VDD / 2.0)?;
    let (pull_down, pull_up) = (&inverter.figures[0], &inverter.figures[1]);
    for (edge, own, device, figures) in [
        ("fall", falling, &inverter.nfet, pull_down),
        ("rise", rising, &inverter.pfet, pull_up),
    ] {
        eprintln!(
            "  {edge}: {} Idsat {:.1} uA, |Vth| {:.3} V, wiring {:.3} fF, coupling {:.3} fF, junctions {:.3} fF, load {:.1} fF",
            device.name,
            figures.current * 1e6,
            figures.threshold,
            own.wiring * 1e15,
            own.coupling * 1e15,
            own.junctions * 1e15,
            load * 1e3
        );
    }
    let fall_second = hand_delay(
        pull_down.current,
        pull_down.threshold,
        load * 1e-12 + falling.total(),
        transition,
    );
    let rise_second = hand_delay(
        pull_up.current,
        pull_up.threshold,
        load * 1e-12 + rising.total(),
        transition,
    );
    let fall_liberty = fall.at(DELAY_POINT)?;
    let rise_liberty = rise.at(DELAY_POINT)?;

    let mut misses = Vec::new();
    for result in [
        compare(
            "icsv_inv_1 cell_fall (ns)",
            &point,
            fall_second,
            fall_liberty,
        )
        .map(|_| ()),
        compare(
            "icsv_inv_1 cell_rise (ns)",
            &point,
            rise_second,
            rise_liberty,
        )
        .map(|_| ()),
        apart("icsv_inv_1 cell_fall (ns)", fall_second, rise_liberty),
        apart("icsv_inv_1 cell_rise (ns)", rise_second, fall_liberty),
    ] {
        if let Err(miss) = result {
            misses.push(miss);
        }
    }
    fail_on(misses)
}

#[test]
fn inverter_internal_energy_from_switched_capacitance() -> Result<(), String> {
    eprintln!("comparing the inverter's rise_power plus fall_power with C V squared of its output's own capacitance");
    let inverter = inverter("energy")?;
    let (rise, fall) = power_tables(&inverter.library)?;
    let (transition, load) = energy_point(&rise)?;

    // A full cycle charges the output's own capacitance once from the supply and dumps it to ground
    let own = switched(
        &inverter.netlist,
        "A",
        "Y",
        &inverter.parameters(),
        0.0,
        VDD,
    )?;
    eprintln!(
        "  output Y: wiring {:.3} fF, coupling {:.3} fF, junctions {:.3} fF, total {:.3} fF",
        own.wiring * 1e15,
        own.coupling * 1e15,
        own.junctions * 1e15,
        own.total() * 1e15
    );
    let second = own.total() * VDD * VDD * 1e12;
    let liberty = rise.at(ENERGY_POINT)? + fall.at(ENERGY_POINT)?;
    eprintln!(
        "  rise_power {:.5} pJ, fall_power {:.5} pJ",
        rise.at(ENERGY_POINT)?,
        fall.at(ENERGY_POINT)?
    );
    compare(
        "icsv_inv_1 rise_power + fall_power (pJ)",
        &format!("{transition} ns, {load} pF"),
        second,
        liberty,
    )
    .map(|_| ())
}

#[test]
fn inverter_edge_energy_from_one_transient() -> Result<(), String> {
    eprintln!("comparing the inverter's rise_power and fall_power with the supply energy of each edge in one transient of the extracted cell");
    let library = read_library()?;
    let energies = edges()?;
    check_edges(&library, &energies)
}

#[test]
fn inverter_edge_energy_fails_with_exchanged_tables() -> Result<(), String> {
    eprintln!("checking that the edge energy comparison fails on a library whose rise_power and fall_power are exchanged");
    let text = read(&liberty_path())?;
    let library = parse_library(&text)?;
    let exchanged = parse_library(&exchange_power_tables(&text)?)?;
    check_header(&exchanged)?;

    // The exchange must have moved the tables, or the check below proves nothing
    let (rise, fall) = power_tables(&library)?;
    let (exchanged_rise, exchanged_fall) = power_tables(&exchanged)?;
    if exchanged_rise != fall || exchanged_fall != rise {
        return Err("the exchanged library does not hold the tables exchanged".to_string());
    }

    let energies = edges()?;
    match check_edges(&exchanged, &energies) {
        Ok(()) => Err("the exchanged library passed the edge energy comparison".to_string()),
        Err(error) => {
            eprintln!("  the exchanged library fails as it should:\n{error}");
            Ok(())
        }
    }
}

#[test]
fn inverter_leakage_from_lone_devices() -> Result<(), String> {
    eprintln!("comparing the inverter's leakage in each state with the off transistor's current times the supply");
    let inverter = inverter("leakage")?;
    let cell = inverter.cell()?;

    // With A high the pfet is off, with A low the nfet
    let high_second = inverter.figures[3].current * VDD * 1e9;
    let low_second = inverter.figures[2].current * VDD * 1e9;
    let high_liberty = leakage(cell, "A")?;
    let low_liberty = leakage(cell, "!A")?;

    let mut misses = Vec::new();
    for result in [
        compare(
            "icsv_inv_1 leakage when A (nW)",
            "tt",
            high_second,
            high_liberty,
        )
        .map(|_| ()),
        compare(
            "icsv_inv_1 leakage when !A (nW)",
            "tt",
            low_second,
            low_liberty,
        )
        .map(|_| ()),
        apart("icsv_inv_1 leakage when A (nW)", high_second, low_liberty),
        apart("icsv_inv_1 leakage when !A (nW)", low_second, high_liberty),
    ] {
        if let Err(miss) = result {
            misses.push(miss);
        }
    }
    fail_on(misses)
}

// Failures and limits of the checks themselves

const SNIPPET: &str = r#"
library (nokit) {
    time_unit : 1ns;
    voltage_unit : 1V;
    leakage_power_unit : 1nW;
    capacitive_load_unit (1.0, pf);
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell (icsv_inv_1) {
        leakage_power () {
            when : "A";
            value : 0.5;
        }
        pin (A) {
            capacitance : 0.0028;
            direction : input;
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                cell_fall (delay_2x3) {
                    values ("1, 2, 3", \
                        "4, 5, 6");
                }
            }
        }
    }
}
"#;

fn refused<T: std::fmt::Debug>(case: &str, result: Result<T, String>) {
    match result {
        Ok(value) => panic!("{case} was accepted: {value:?}"),
        Err(error) => eprintln!("  {case}: refused, {error}"),
    }
}

#[test]
fn reads_a_liberty_snippet() {
    eprintln!("reading a small Liberty text");
    let library = parse_library(SNIPPET).unwrap();
    check_header(&library).unwrap();
    let cell = library.child("cell", "icsv_inv_1").unwrap();
    let table = arc_table(&library, cell, "Y", "A", "timing", "cell_fall").unwrap();
    assert_eq!(table.transitions, [0.01, 0.1]);
    assert_eq!(table.loads, [0.001, 0.01, 0.1]);
    assert_eq!(table.at((1, 0)).unwrap(), 4.0);
    assert_eq!(table.at((0, 2)).unwrap(), 3.0);
    assert_eq!(leakage(cell, "A").unwrap(), 0.5);
    assert_eq!(
        cell.child("pin", "A")
            .unwrap()
            .number("capacitance")
            .unwrap(),
        0.0028
    );
}

#[test]
fn fails_missing_files() {
    eprintln!("checking that missing files fail");
    let folder = scratch("missing").unwrap();
    refused("a missing Liberty file", read(&folder.join("nokit.lib")));
    refused(
        "a missing netlist",
        read(&folder.join("nokit.spice")).and_then(|text| parse_netlist(&text, "icsv_inv_1")),
    );
}

#[test]
fn fails_garbled_liberty() {
    eprintln!("checking that garbled or incomplete Liberty text fails");
    let library = |text: &str| {
        parse_library(text).and_then(|library| check_header(&library).map(|_| library))
    };
    let table = |text: &str| {
        library(text).and_then(|library| {
            let cell = library.child("cell", "icsv_inv_1")?.clone();
            arc_table(&library, &cell, "Y", "A", "timing", "cell_fall")
        })
    };
    refused(
        "an unclosed group",
        parse_library(&SNIPPET.replacen("        }\n    }\n}", "        }\n    }\n", 1)),
    );
    refused(
        "a missing semicolon",
        parse_library(&SNIPPET.replace("value : 0.5;", "value : 0.5")),
    );
    refused(
        "an unclosed string",
        parse_library(&SNIPPET.replace("\"A\";", "\"A;")),
    );
    refused(
        "an unclosed comment",
        parse_library(&format!("/* {SNIPPET}")),
    );
    refused(
        "two libraries",
        parse_library(&format!("{SNIPPET}{SNIPPET}")),
    );
    refused(
        "a time unit of 1ps",
        library(&SNIPPET.replace("1ns", "1ps")),
    );
    refused(
        "a capacitance unit of ff",
        library(&SNIPPET.replace("(1.0, pf)", "(1.0, ff)")),
    );
    refused(
        "another supply",
        library(&SNIPPET.replace("nom_voltage : 1.8", "nom_voltage : 1.6")),
    );
    refused(
        "a short row",
        table(&SNIPPET.replace("\"4, 5, 6\"", "\"4, 5\"")),
    );
    refused(
        "a missing row",
        table(&SNIPPET.replace(", \\\n                        \"4, 5, 6\"", "")),
    );
    refused(
        "a word among the values",
        table(&SNIPPET.replace("\"4, 5, 6\"", "\"4, five, 6\"")),
    );
    refused(
        "a template with its axes swapped",
        table(
            &SNIPPET
                .replace(
                    "variable_1 : input_net_transition",
                    "variable_1 : total_output_net_capacitance",
                )
                .replace(
                    "variable_2 : total_output_net_capacitance",
                    "variable_2 : input_net_transition",
                ),
        ),
    );
    refused(
        "a missing template",
        table(&SNIPPET.replace("lu_table_template (delay_2x3)", "lu_table_template (other)")),
    );
    refused(
        "a missing table",
        library(SNIPPET).and_then(|library| {
            let cell = library.child("cell", "icsv_inv_1")?.clone();
            arc_table(&library, &cell, "Y", "A", "timing", "cell_rise")
        }),
    );
    refused(
        "a missing arc",
        library(SNIPPET).and_then(|library| {
            let cell = library.child("cell", "icsv_inv_1")?.clone();
            arc_table(&library, &cell, "Y", "B", "timing", "cell_fall")
        }),
    );
    refused(
        "a missing cell",
        library(SNIPPET).and_then(|library| library.child("cell", "icsv_nand2_1").cloned()),
    );
    refused(
        "a missing leakage state",
        library(SNIPPET).and_then(|library| leakage(library.child("cell", "icsv_inv_1")?, "!A")),
    );
}

const NETLIST: &str = "* nokit inverter
.subckt icsv_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0
+ as=0.2 ps=2.0 w=0.74 l=0.15
Cw0 A VGND 1e-16
Cw1 A Y 2e-16
Cw2 Y VGND 0.4f
.ends icsv_inv_1
";

#[test]
fn reads_a_netlist_and_fails_garbled_ones() {
    eprintln!("reading a small netlist, then garbled ones");
    let netlist = parse_netlist(NETLIST, "icsv_inv_1").unwrap();
    assert_eq!(netlist.devices.len(), 2);
    assert_eq!(netlist.devices[1].source_perimeter_um, 2.0);
    assert!((netlist.wiring("A", |_| true) - 3e-16).abs() < 1e-30);
    assert!((netlist.wiring("Y", |far| far != "A") - 4e-16).abs() < 1e-30);
    refused("another cell", parse_netlist(NETLIST, "icsv_nand2_1"));
    refused(
        "a missing .ends",
        parse_netlist(&NETLIST.replace(".ends icsv_inv_1", ""), "icsv_inv_1"),
    );
    refused(
        "a resistor",
        parse_netlist(
            &NETLIST.replace("Cw2 Y VGND 0.4f", "R0 Y VGND 10"),
            "icsv_inv_1",
        ),
    );
    refused(
        "a missing width",
        parse_netlist(&NETLIST.replace(" w=1.12", ""), "icsv_inv_1"),
    );
    refused(
        "a garbled value",
        parse_netlist(&NETLIST.replace("0.4f", "0.4x"), "icsv_inv_1"),
    );
    refused(
        "a bare suffix",
        parse_netlist(&NETLIST.replace("0.4f", "f"), "icsv_inv_1"),
    );
}

const CARDS: &str = "* nokit cards
.subckt nokit_nfet d g s b
Mnokit_nfet d g s b nokit_model l = {l} w = {w}
.ends
.model nokit_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 1e-06
+ toxe = 4.1e-9 cgso = {2e-10/ratio}
.model nokit_model.2 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 1e-06 wmax = 3e-06
+ toxe = {4.2e-9 + x * (1 + y)}
";

#[test]
fn picks_the_bin_that_holds_the_size() {
    eprintln!("picking bins in a small model file");
    let (name, values) = kit_card(CARDS, "nokit_nfet", 0.74e-6, 0.15e-6).unwrap();
    assert_eq!(name, "nokit_model.1");
    assert_eq!(values["toxe"], "4.1e-9");
    assert_eq!(values["cgso"], "{2e-10/ratio}");
    let (name, values) = kit_card(CARDS, "nokit_nfet", 1e-6, 0.15e-6).unwrap();
    assert_eq!(name, "nokit_model.2");
    assert_eq!(values["toxe"], "{4.2e-9 + x * (1 + y)}");
    assert!(number(&values["toxe"], "toxe").is_err());
    refused(
        "a width just past the last bin",
        kit_card(CARDS, "nokit_nfet", 3.0001e-6, 0.15e-6),
    );
    refused(
        "a length just past the bins",
        kit_card(CARDS, "nokit_nfet", 0.74e-6, 1.8e-7),
    );
    refused(
        "another subcircuit",
        kit_card(CARDS, "nokit_pfet", 0.74e-6, 0.15e-6),
    );
}

#[test]
fn reads_showmod_and_print_lines() {
    eprintln!("reading ngspice's showmod and print lines");
    let log = "current_0 = 3.43e-04\n BSIM4v5 models\n      model    x0:nshort_model.40\n       toxe             4.148e-09\n     epsrox  3.9\n";
    assert_eq!(printed(log, "current_0").unwrap(), 3.43e-4);
    assert_eq!(showmod(log).unwrap()["x0"]["toxe"], 4.148e-9);
    refused("a missing print", printed(log, "current_1"));
    refused(
        "an unknown parameter",
        showmod(&log.replace("4.148e-09", "?????????")),
    );
    refused(
        "a missing parameter",
        parameter(&showmod(log).unwrap()["x0"], "cgso"),
    );
}

#[test]
fn fails_without_ngspice_or_a_known_model() {
    eprintln!("checking that a missing simulator or an unknown model fails");
    let netlist = parse_netlist(NETLIST, "icsv_inv_1").unwrap();
    let lone = [Lone {
        device: netlist.devices[1].clone(),
        gate_source: 1.8,
        drain_source: 1.8,
    }];
    let folder = scratch("tool").unwrap();
    refused(
        "a missing simulator",
        simulate(
            &folder,
            &folder.join("nokit-ngspice").display().to_string(),
            &lone,
        ),
    );
    let mut unknown = lone[0].clone();
    unknown.device.model = "nokit_nfet".to_string();
    refused("an unknown model", simulate(&folder, "ngspice", &[unknown]));
}

#[test]
fn bounds_catch_a_factor_of_two_and_their_own_limits() {
    eprintln!(
        "checking the bound just inside and just past each limit, and a factor of 2 either way"
    );
    let limit = 1e-9;
    assert!(within(BOUND * (1.0 - limit), BOUND));
    assert!(!within(BOUND * (1.0 + limit), BOUND));
    assert!(within(1.0 / BOUND * (1.0 + limit), BOUND));
    assert!(!within(1.0 / BOUND * (1.0 - limit), BOUND));
    assert!(!within(f64::NAN, BOUND));
    assert!(compare("one", "test", 1.0, BOUND * (1.0 - limit)).is_ok());
    assert!(compare("one", "test", 1.0, BOUND * (1.0 + limit)).is_err());
    assert!(compare("one", "test", BOUND * (1.0 - limit), 1.0).is_ok());
    assert!(compare("one", "test", BOUND * (1.0 + limit), 1.0).is_err());
    assert!(compare("negative", "test", -1.0, -1.0).is_err());

    // Any ratio that passes, doubled or halved, fails
    for ratio in [1.0 / BOUND * (1.0 + limit), 1.0, BOUND * (1.0 - limit)] {
        assert!(within(ratio, BOUND));
        assert!(
            !within(2.0 * ratio, BOUND) && !within(ratio / 2.0, BOUND),
            "ratio {ratio}"
        );
    }
    assert!(apart("swap", 1.0, BOUND * (1.0 + limit)).is_ok());
    assert!(apart("swap", 1.0, BOUND * (1.0 - limit)).is_err());
    assert!(apart("swap", BOUND * (1.0 + limit), 1.0).is_ok());
    assert!(apart("swap", BOUND * (1.0 - limit), 1.0).is_err());
}

#[test]
fn signed_bound_takes_either_sign_and_refuses_a_mismatch() {
    eprintln!("checking the signed bound just inside and just past each limit, both orders and both signs");
    let limit = 1e-9;
    for one in [1.0, -1.0] {
        assert!(compare_signed("signed", "test", one, one * BOUND * (1.0 - limit)).is_ok());
        assert!(compare_signed("signed", "test", one, one * BOUND * (1.0 + limit)).is_err());
        assert!(compare_signed("signed", "test", one * BOUND * (1.0 - limit), one).is_ok());
        assert!(compare_signed("signed", "test", one * BOUND * (1.0 + limit), one).is_err());
        assert!(compare_signed("signed", "test", one, one / BOUND * (1.0 + limit)).is_ok());
        assert!(compare_signed("signed", "test", one, one / BOUND * (1.0 - limit)).is_err());
    }
    assert!(compare_signed("mismatch", "test", 1.0, -1.0).is_err());
    assert!(compare_signed("mismatch", "test", -1.0, 1.0).is_err());
    assert!(compare_signed("zero", "test", 0.0, 1.0).is_err());
    assert!(compare_signed("zero", "test", 1.0, 0.0).is_err());
    assert!(compare_signed("zeros", "test", 0.0, 0.0).is_err());
    assert!(compare_signed("not a number", "test", f64::NAN, 1.0).is_err());
    assert!(compare_signed("not a number", "test", -1.0, f64::NAN).is_err());

    // The other edge's figure of the other sign is told apart
    assert!(apart("swap", -1.0, 1.0).is_ok());
    assert!(apart("swap", -1.0, -BOUND * (1.0 - limit)).is_err());
    assert!(apart("swap", -1.0, -BOUND * (1.0 + limit)).is_ok());
    assert!(apart("not a number", f64::NAN, 1.0).is_err());
    assert!(apart("not a number", 1.0, f64::NAN).is_err());
    assert!(apart("zeros", 0.0, 0.0).is_err());
}

/// Measures as ngspice prints them for the edge deck
const MEASURES: &str = "No. of Data Rows : 12754
falling_charge      =  6.58149e-16 from=  1.00000e-10 to=  2.10000e-09
falling_current     =  -2.926807e-10
falling_output      =  3.453056e-07
rising_charge       =  -5.26805e-15 from=  2.10000e-09 to=  4.10000e-09
rising_current      =  -1.943390e-12
rising_output       =  1.800000e+00
rise_transition_high=  1.536618e-09
";

#[test]
fn reads_measures_and_fails_missing_or_garbled_ones() {
    eprintln!("reading ngspice's meas lines, then missing, failed, repeated and garbled ones");
    assert_eq!(measured(MEASURES, "falling_charge").unwrap(), 6.58149e-16);
    assert_eq!(measured(MEASURES, "rising_current").unwrap(), -1.94339e-12);
    assert_eq!(
        measured(MEASURES, "rise_transition_high").unwrap(),
        1.536618e-9
    );
    refused("a missing measure", measured(MEASURES, "nokit_charge"));
    refused(
        "a failed measure",
        measured(
            &MEASURES.replace(
                "rising_charge       =  -5.26805e-15 from=  2.10000e-09 to=  4.10000e-09",
                " meas tran rising_charge integ i(vpwr) from=2.1e-09 to=4.1e-09 failed!",
            ),
            "rising_charge",
        ),
    );
    refused(
        "a repeated measure",
        measured(&format!("{MEASURES}{MEASURES}"), "rising_charge"),
    );
    refused(
        "a garbled value",
        measured(
            &MEASURES.replace("-5.26805e-15", "-5.26x05e-15"),
            "rising_charge",
        ),
    );
    refused(
        "a value of nan",
        measured(&MEASURES.replace("-5.26805e-15", "nan"), "rising_charge"),
    );
}

#[test]
fn edge_energy_subtracts_leakage_and_load_and_needs_a_settled_output() {
    eprintln!(
        "computing edge energies from measures, then with an unsettled output or a missing measure"
    );
    let timing = EdgeTiming::new(0.01).unwrap();
    let energies = edge_energies(MEASURES, &timing, 0.01, 0.0005).unwrap();
    assert_eq!((energies.transition, energies.load), (0.01, 0.0005));
    assert!(
        (energies.falling - -1.18572185e-3).abs() < 1e-11,
        "{energies:?}"
    );
    assert!(
        (energies.rising - 7.862483e-3).abs() < 1e-11,
        "{energies:?}"
    );

    // Settled within 1 % of the swing, 18 mV
    let output = |from: &str, to: &str| {
        assert_eq!(MEASURES.matches(from).count(), 1, "{from}");
        edge_energies(&MEASURES.replace(from, to), &timing, 0.01, 0.0005)
    };
    assert!(output("3.453056e-07", "0.0179").is_ok());
    refused(
        "a falling output just past settling",
        output("3.453056e-07", "0.0181"),
    );
    assert!(output("1.800000e+00", "1.7821").is_ok());
    refused(
        "a rising output just past settling",
        output("1.800000e+00", "1.7819"),
    );
    refused(
        "a missing leakage current",
        edge_energies(
            &MEASURES.replace("falling_current", "nokit_current"),
            &timing,
            0.01,
            0.0005,
        ),
    );
    refused("an empty log", edge_energies("", &timing, 0.01, 0.0005));
}

#[test]
fn writes_an_edge_deck_with_both_input_edges() {
    eprintln!("writing the inverter's edge deck, then with an unknown or a missing port");
    let netlist = parse_netlist(NETLIST, "icsv_inv_1").unwrap();
    let timing = EdgeTiming::new(0.06).unwrap();
    assert!((timing.ramp - 1e-10).abs() < 1e-22);
    assert!((timing.falling_input - timing.rising_input - EDGE_WINDOW_NS * 1e-9).abs() < 1e-22);
    assert!(timing.falling_window.0 < timing.rising_input);
    assert!(timing.rising_input + timing.ramp < timing.falling_window.1);
    assert!(timing.falling_window.1 < timing.falling_input);
    assert!(timing.falling_input + timing.ramp < timing.rising_window.1);
    assert!(timing.rising_window.1 < timing.stop);
    let deck = |ports: &[String]| {
        edge_deck(
            Path::new("/kit/sky130.lib.spice"),
            Path::new("/build/extracted/icsv_inv_1.spice"),
            ports,
            &timing,
            0.0005,
        )
    };
    let text = deck(&netlist.ports).unwrap();
    eprintln!("{text}");
    for line in [
        ".lib \"/kit/sky130.lib.spice\" tt",
        ".temp 25",
        "xinv a 0 0 vpwr vpwr y icsv_inv_1",
        "set num_threads=1",
        "va a 0 pulse(0 1.8 2.000000e-10 1.000000e-10 1.000000e-10 1.900000e-9 4.200000e-8)",
        "cload y 0 5.000000e-16",
        "meas tran falling_charge integ i(vpwr) from=1.000000e-10 to=2.100000e-9",
        "meas tran rising_charge integ i(vpwr) from=2.100000e-9 to=4.100000e-9",
        "meas tran rising_output find v(y) at=4.100000e-9",
    ] {
        assert!(text.contains(line), "the deck lacks '{line}'");
    }
    let mut unknown = netlist.ports.clone();
    unknown.push("KAPWR".to_string());
    refused("an unknown port", deck(&unknown));
    let without_output: Vec<String> = netlist
        .ports
        .iter()
        .filter(|port| *port != "Y")
        .cloned()
        .collect();
    refused("a missing output", deck(&without_output));

    // The ramp, transition over 0.6, must stay under a tenth of the 1.9 ns from edge to window end
    assert!(EdgeTiming::new(0.1139).is_ok());
    refused("a transition of zero", EdgeTiming::new(0.0));
    refused("a transition of nan", EdgeTiming::new(f64::NAN));
    refused(
        "a transition just past what the window allows",
        EdgeTiming::new(0.1141),
    );
}

/// The small Liberty text with power tables whose first row is given; the energy point is 0.01 ns, 0.0005 pF.
fn power_snippet(rise: &str, fall: &str) -> String {
    let template = "    power_lut_template (energy_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 (\"0.01, 0.1\");
        index_2 (\"0.0005, 0.01\");
    }
    cell (icsv_inv_1) {";
    let power = format!(
        "            internal_power () {{
                related_pin : A;
                rise_power (energy_2x2) {{
                    values (\"{rise}\", \"1, 1\");
                }}
                fall_power (energy_2x2) {{
                    values (\"{fall}\", \"1, 1\");
                }}
            }}
            timing () {{"
    );
    SNIPPET
        .replace("    cell (icsv_inv_1) {", template)
        .replace("            timing () {", &power)
}

#[test]
fn edge_check_fails_exchanged_tables_signs_and_points() {
    eprintln!("checking edge energies against a small library, then an exchanged, a mismatched and an indistinct one");
    let text = power_snippet("0.0077, 1", "-0.0012, 1");
    let library = parse_library(&text).unwrap();
    let energies = EdgeEnergies {
        transition: 0.01,
        load: 0.0005,
        rising: 0.0075,
        falling: -0.0013,
    };
    check_edges(&library, &energies).unwrap();

    let exchanged = parse_library(&exchange_power_tables(&text).unwrap()).unwrap();
    assert_eq!(
        power_tables(&exchanged).unwrap().0.at((0, 0)).unwrap(),
        -0.0012
    );
    refused("exchanged tables", check_edges(&exchanged, &energies));
    refused(
        "a falling energy of the other sign",
        check_edges(
            &library,
            &EdgeEnergies {
                falling: 0.0013,
                ..energies
            },
        ),
    );
    refused(
        "energies from another point",
        check_edges(
            &library,
            &EdgeEnergies {
                load: 0.01,
                ..energies
            },
        ),
    );

    // Edges too alike to tell apart fail even though each lies within the bound
    let alike = parse_library(&power_snippet("0.0077, 1", "0.0070, 1")).unwrap();
    refused(
        "edges too alike",
        check_edges(
            &alike,
            &EdgeEnergies {
                rising: 0.0077,
                falling: 0.0070,
                ..energies
            },
        ),
    );

    refused(
        "a library without the inverter",
        exchange_power_tables(SNIPPET.replace("icsv_inv_1", "icsv_nand2_1").as_str()),
    );
    refused(
        "a cell without power tables",
        exchange_power_tables(SNIPPET),
    );
}

#[test]
fn junction_charge_follows_the_depletion_formula() {
    eprintln!("checking the junction charge against its limits");
    let linear = junction_charge(1e-15, 0.0, 0.7, 0.0, 1.8).unwrap();
    assert!((linear - 1.8e-15).abs() < 1e-27);
    let graded = junction_charge(1e-15, 0.5, 0.7, 0.0, 1.8).unwrap();
    let expected = 1e-15 * 0.7 / 0.5 * ((1.0f64 + 1.8 / 0.7).sqrt() - 1.0);
    assert!((graded - expected).abs() < 1e-27);
    assert!(graded < linear);
    assert_eq!(
        junction_charge(1e-15, 0.5, 0.7, 0.9, 0.0).unwrap(),
        -junction_charge(1e-15, 0.5, 0.7, 0.0, 0.9).unwrap()
    );
    refused("m of 1", junction_charge(1e-15, 1.0, 0.7, 0.0, 1.8));
    refused(
        "a forward bias",
        junction_charge(1e-15, 0.5, 0.7, -0.01, 1.8),
    );
    refused("pb of 0", junction_charge(1e-15, 0.5, 0.0, 0.0, 1.8));
}

#[test]
fn junction_capacitance_adds_area_sidewall_and_gate_edge() {
    eprintln!("checking a drain junction of fixed capacitance, then one without swing or with too short a perimeter");
    let netlist = parse_netlist(NETLIST, "icsv_inv_1").unwrap();
    let device = netlist.devices[1].clone();
    let mut parameters: BTreeMap<String, f64> = MODEL_PARAMETERS
        .iter()
        .map(|name| (name.to_string(), 0.0))
        .collect();
    for (name, value) in [
        ("cjd", 1e-3),
        ("cjswd", 1e-10),
        ("cjswgd", 2e-10),
        ("pbd", 0.7),
        ("pbswd", 0.7),
        ("pbswgd", 0.7),
    ] {
        parameters.insert(name.to_string(), value);
    }

    // Area 0.2 um2, sidewall 2.0 - 0.74 um, gate edge 0.74 um
    let expected = 1e-3 * 0.2e-12 + 1e-10 * 1.26e-6 + 2e-10 * 0.74e-6;
    let found = junction_capacitance(&device, true, &parameters, 0.0, 1.8).unwrap();
    assert!((found - expected).abs() < 1e-6 * expected, "{found:e} F");
    refused(
        "a junction without swing",
        junction_capacitance(&device, true, &parameters, 0.9, 0.9),
    );
    let short = Device {
        drain_perimeter_um: 0.73,
        ..device
    };
    refused(
        "a perimeter shorter than the gate edge",
        junction_capacitance(&short, true, &parameters, 0.0, 1.8),
    );
}
