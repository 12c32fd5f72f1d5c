// Extracted device names

use std::collections::BTreeMap;

use formats::GdsLayer;

use crate::magic::{default_style_lines, Section};
use crate::TechError;

/// One `device` line of the default extract style.
#[derive(Clone, Debug, PartialEq)]
pub struct ExtractDevice {
    /// The device class, such as `msubcircuit` or `rsubcircuit`.
    pub class: String,
    /// The subcircuit name that extraction writes, such as `sky130_fd_pr__nfet_01v8`.
    pub model: String,
    /// The Magic types whose gate area this line extracts.
    pub types: Vec<String>,
    /// Conditions on the device's size, all of which must hold.
    pub conditions: Vec<Condition>,
    pub line: usize,
}

impl ExtractDevice {
    /// Whether the line applies to a device of this width and length in micrometres, or `None`
    /// when one of its conditions is on another parameter, such as an area.
    pub fn applies(&self, width_um: f64, length_um: f64) -> Option<bool> {
        let mut applies = true;
        for condition in &self.conditions {
            let value = match condition.parameter.as_str() {
                "w" => width_um,
                "l" => length_um,
                _ => return None,
            };
            applies &= condition.holds(value);
        }
        Some(applies)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Relation {
    Less,
    LessOrEqual,
    Greater,
    GreaterOrEqual,
}

/// A size condition such as `w<0.42`, in micrometres as the extract style's `units` gives them.
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    /// The parameter's name, `w` and `l` being width and length.
    pub parameter: String,
    pub relation: Relation,
    pub value_um: f64,
    /// The condition as the tech file writes it.
    pub text: String,
}

/// Two sizes closer than this fraction of the larger count as equal, so that `420000u` meets `w>=0.42`.
const EQUAL_FRACTION: f64 = 1e-9;

impl Condition {
    pub fn holds(&self, value_um: f64) -> bool {
        let scale = value_um.abs().max(self.value_um.abs());
        let equal = (value_um - self.value_um).abs() <= EQUAL_FRACTION * scale;
        match self.relation {
            Relation::Less => value_um < self.value_um && !equal,
            Relation::LessOrEqual => value_um < self.value_um || equal,
            Relation::Greater => value_um > self.value_um && !equal,
            Relation::GreaterOrEqual => value_um > self.value_um || equal,
        }
    }
}

/// Where a Magic type can be read from GDS: under the standard-cell area marker, elsewhere, or both.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Places {
    pub standard_cell: bool,
    pub elsewhere: bool,
}

impl Places {
    const ANYWHERE: Places = Places {
        standard_cell: true,
        elsewhere: true,
    };
    const STANDARD_CELL: Places = Places {
        standard_cell: true,
        elsewhere: false,
    };

    fn union(self, other: Places) -> Places {
        Places {
            standard_cell: self.standard_cell || other.standard_cell,
            elsewhere: self.elsewhere || other.elsewhere,
        }
    }

    fn intersection(self, other: Places) -> Places {
        Places {
            standard_cell: self.standard_cell && other.standard_cell,
            elsewhere: self.elsewhere && other.elsewhere,
        }
    }

    fn outside_marker(self) -> Places {
        Places {
            standard_cell: false,
            elsewhere: self.elsewhere,
        }
    }
}

/// Reads the `device` lines of the first extract style that apply to its default variant.
pub(crate) fn read_extract_devices(
    section: &Section,
    origin: &str,
) -> Result<Vec<ExtractDevice>, TechError> {
    let mut devices = Vec::new();
    for line in default_style_lines(section, origin, "extract")? {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        if words[0] != "device" {
            continue;
        }
        let (class, model, types) = match words.get(1..4) {
            Some([class, model, types]) => (class, model, types),
            _ => {
                return Err(
                    line.garbled(origin, "device line without a class, a model and its types")
                )
            }
        };
        let types = types
            .split(',')
            .map(|name| name.trim_start_matches('*').to_string())
            .filter(|name| !name.is_empty())
            .collect::<Vec<_>>();
        if types.is_empty() {
            return Err(line.garbled(origin, "device line without a type"));
        }
        let conditions = words[4..]
            .iter()
            .filter(|word| word.contains('<') || word.contains('>'))
            .map(|word| {
                parse_condition(word).ok_or_else(|| {
                    line.garbled(origin, format!("cannot read the condition {word}"))
                })
            })
            .collect::<Result<Vec<_>, _>>()?;
        devices.push(ExtractDevice {
            class: class.to_string(),
            model: model.to_string(),
            types,
            conditions,
            line: line.number,
        });
    }
    Ok(devices)
}

fn parse_condition(word: &str) -> Option<Condition> {
    let split = word.find(['<', '>'])?;
    let (name, rest) = word.split_at(split);
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    let (relation, value) = if let Some(value) = rest.strip_prefix("<=") {
        (Relation::LessOrEqual, value)
    } else if let Some(value) = rest.strip_prefix(">=") {
        (Relation::GreaterOrEqual, value)
    } else if let Some(value) = rest.strip_prefix('<') {
        (Relation::Less, value)
    } else {
        (Relation::Greater, rest.strip_prefix('>')?)
    };
    let value_um = value
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())?;
    Some(Condition {
        parameter: name.to_string(),
        relation,
        value_um,
        text: word.to_string(),
    })
}

/// Finds where each Magic type of the first cifinput style can be read, for its default variant.
///
/// `marker` is the GDS pair of the standard-cell area. The CIF layer that reads it is found from
/// the style's `calma` lines, and each `layer` block is followed through its `and`, `and-not` and
/// `or` steps. A templayer passes its places on to the blocks that name it.
pub(crate) fn read_type_places(
    section: &Section,
    origin: &str,
    marker: GdsLayer,
) -> Result<BTreeMap<String, Places>, TechError> {
    let lines = default_style_lines(section, origin, "cifinput")?;

    // Find the marker's CIF layer
    let mut marker_names = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        if words[0] != "calma" {
            continue;
        }
        let pair = match words.as_slice() {
            [_, name, layer, datatype] => layer
                .parse::<i16>()
                .ok()
                .zip(datatype.parse::<i16>().ok())
                .map(|(layer, datatype)| (name, GdsLayer::new(layer, datatype))),
            _ => None,
        };
        let (name, layer) = pair.ok_or_else(|| {
            line.garbled(
                origin,
                "calma needs a CIF layer, a GDS layer and a datatype",
            )
        })?;
        if layer == marker {
            marker_names.push(name.to_string());
        }
    }
    if marker_names.is_empty() {
        return Err(TechError::MissingEntry {
            origin: origin.to_string(),
            what: format!("cifinput calma line that reads the standard-cell area {marker}"),
        });
    }

    // Follow each block's steps
    let mut temporary: BTreeMap<String, Places> = BTreeMap::new();
    let mut types: BTreeMap<String, Places> = BTreeMap::new();
    let mut block: Option<(String, bool, Places)> = None;
    let places_of = |list: &str, temporary: &BTreeMap<String, Places>| -> Places {
        list.split(',')
            .map(|name| {
                if marker_names.iter().any(|marker| marker == name) {
                    Places::STANDARD_CELL
                } else {
                    temporary.get(name).copied().unwrap_or(Places::ANYWHERE)
                }
            })
            .fold(Places::default(), Places::union)
    };
    let close = |block: &mut Option<(String, bool, Places)>,
                 temporary: &mut BTreeMap<String, Places>,
                 types: &mut BTreeMap<String, Places>| {
        if let Some((name, is_type, places)) = block.take() {
            let table = if is_type { types } else { temporary };
            let entry = table.entry(name).or_default();
            *entry = entry.union(places);
        }
    };
    for line in &lines {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        match words[0] {
            "layer" | "templayer" => {
                close(&mut block, &mut temporary, &mut types);
                let name = words
                    .get(1)
                    .ok_or_else(|| line.garbled(origin, "layer without a name"))?;
                let places = match words.get(2) {
                    Some(sources) => places_of(sources, &temporary),
                    None => Places::default(),
                };
                block = Some((name.to_string(), words[0] == "layer", places));
            }
            "and" | "and-not" | "or" => {
                let (_, _, places) = block
                    .as_mut()
                    .ok_or_else(|| line.garbled(origin, "boolean step outside a layer"))?;
                let list = words
                    .get(1)
                    .ok_or_else(|| line.garbled(origin, "boolean step without layers"))?;
                *places = match words[0] {
                    "and" => places.intersection(places_of(list, &temporary)),
                    "or" => places.union(places_of(list, &temporary)),
                    _ if list
                        .split(',')
                        .any(|name| marker_names.iter().any(|marker| marker == name)) =>
                    {
                        places.outside_marker()
                    }
                    _ => *places,
                };
            }
            "grow" | "shrink" | "labels" | "copyup" | "bloat-or" | "bloat-all" | "squares"
            | "squares-grid" | "slots" | "bridge" | "boundary" | "mask-hints" | "close"
            | "min-width" => {}
            _ => close(&mut block, &mut temporary, &mut types),
        }
    }
    close(&mut block, &mut temporary, &mut types);
    Ok(types)
}
