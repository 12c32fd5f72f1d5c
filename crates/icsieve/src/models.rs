// Extracted model names

use std::collections::BTreeSet;
use std::path::Path;

use technology::{ExtractDevice, MagicTech};

use crate::netlist::{read_netlist, Element, ElementKind, Netlist};
use crate::number::spice_number;
use crate::{Finding, InputError, Report};

/// A size at or above this many times the least legal size was written in micro-units without
/// the `u`, as `w=360000` for `w=360000u`.
const SCALE_ERROR: f64 = 1e6;

/// What the models check read besides its findings.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Counts {
    pub devices: usize,
    /// Devices of a class that extraction names without size conditions, such as resistors.
    pub unpredicted: usize,
    pub calls: usize,
    pub others: usize,
}

/// The device class whose names this command predicts.
const PREDICTED_CLASS: &str = "msubcircuit";

/// The least legal sizes in micrometres, from the tech file's rules.
struct Limits {
    width_um: f64,
    width_rule: &'static str,
    length_um: f64,
    length_rule: &'static str,
}

fn least_value_um(tech: &MagicTech, rule: &str) -> Result<f64, InputError> {
    tech.rule_values(rule)
        .into_iter()
        .map(|(_, nanometres)| nanometres)
        .min()
        .map(|nanometres| nanometres as f64 / 1000.0)
        .ok_or_else(|| InputError(format!("the tech file has no rule {rule}")))
}

/// A size in micrometres as short text: `0.36`, `3.6e-7`.
fn size_text(value: f64) -> String {
    if value != 0.0 && (value.abs() < 1e-3 || value.abs() >= 1e5) {
        return format!("{value:e}");
    }
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn place_of(element: &Element) -> String {
    format!("{}:{}", element.file.display(), element.line)
}

fn subject_of(element: &Element) -> String {
    if element.subcircuit.is_empty() {
        element.name.clone()
    } else {
        format!("{} {}", element.subcircuit, element.name)
    }
}

/// The device lines of a netlisted model, by its full name or the short name after `__`.
fn lines_of<'a>(
    devices: &'a [ExtractDevice],
    element: &Element,
) -> Result<Vec<&'a ExtractDevice>, InputError> {
    let full: Vec<&ExtractDevice> = devices
        .iter()
        .filter(|device| device.model == element.model)
        .collect();
    if !full.is_empty() {
        return Ok(full);
    }
    let suffix = format!("__{}", element.model);
    let short: Vec<&ExtractDevice> = devices
        .iter()
        .filter(|device| device.model.ends_with(&suffix))
        .collect();
    let names: BTreeSet<&str> = short.iter().map(|device| device.model.as_str()).collect();
    if names.len() > 1 {
        return Err(InputError(format!(
            "{}: the short name {} fits {}",
            place_of(element),
            element.model,
            names.into_iter().collect::<Vec<_>>().join(" and ")
        )));
    }
    Ok(short)
}

/// Reads a size parameter in micrometres, or `None` when the element does not give it.
fn size(element: &Element, name: &str) -> Result<Option<f64>, InputError> {
    let Some((_, text)) = element.parameters.iter().find(|(key, _)| key == name) else {
        return Ok(None);
    };
    spice_number(text).map(Some).ok_or_else(|| {
        InputError(format!(
            "{}: cannot read {name}={text} as a number",
            place_of(element)
        ))
    })
}

fn scale_finding(
    element: &Element,
    name: &str,
    value: f64,
    least: f64,
    rule: &str,
) -> Option<Finding> {
    let written = element
        .parameters
        .iter()
        .find(|(key, _)| key == name)
        .map(|(_, text)| text.as_str())
        .unwrap_or("");
    let finding = |rule: &str, required: String, cause: String| Finding {
        subject: subject_of(element),
        place: place_of(element),
        rule: rule.to_string(),
        measured: format!("{name} = {} um", size_text(value)),
        required,
        cause,
    };
    if value < least {
        let cause = if value * SCALE_ERROR >= least {
            format!(
                "{name}={written} is written in metres, and the kit's subcircuit models take micrometres, so write {name}={}",
                size_text(value * SCALE_ERROR)
            )
        } else {
            "smaller than any device that the kit allows".to_string()
        };
        return Some(finding(
            rule,
            format!("at least {} um", size_text(least)),
            cause,
        ));
    }
    if value >= least * SCALE_ERROR {
        return Some(finding(
            "unit scale",
            format!("under {} um", size_text(least * SCALE_ERROR)),
            format!(
                "{name}={written} reads as micrometres, and is the size in micro-units without the u suffix, so write {name}={}",
                size_text(value / SCALE_ERROR)
            ),
        ));
    }
    None
}

fn check_device(
    element: &Element,
    lines: &[&ExtractDevice],
    devices: &[ExtractDevice],
    tech: &MagicTech,
    limits: &Limits,
    standard_cell: bool,
) -> Result<Option<Finding>, InputError> {
    let width = size(element, "w")?;
    let length = size(element, "l")?;

    // Sizes at the wrong unit scale
    if let Some(width) = width {
        if let Some(finding) =
            scale_finding(element, "w", width, limits.width_um, limits.width_rule)
        {
            return Ok(Some(finding));
        }
    }
    if let Some(length) = length {
        if let Some(finding) =
            scale_finding(element, "l", length, limits.length_um, limits.length_rule)
        {
            return Ok(Some(finding));
        }
    }

    // Types that can be drawn here
    let model = &lines[0].model;
    let area = if standard_cell {
        "under areaid.standardc"
    } else {
        "outside areaid.standardc"
    };
    let mut types = BTreeSet::new();
    for line in lines {
        for name in &line.types {
            let places = tech.type_places(name)?;
            let drawable = if standard_cell {
                places.standard_cell
            } else {
                places.elsewhere
            };
            if drawable {
                types.insert(name.clone());
            }
        }
    }
    let finding = |measured: String, required: String, cause: String| Finding {
        subject: subject_of(element),
        place: place_of(element),
        rule: "extracted model".to_string(),
        measured,
        required,
        cause,
    };
    let sized = match width {
        Some(width) => format!("{} at w = {} um", element.model, size_text(width)),
        None => element.model.clone(),
    };
    if types.is_empty() {
        return Ok(Some(finding(
            sized,
            format!("a model that extraction gives {area}"),
            format!(
                "no type that extracts as {model} is read {area} (types {})",
                lines
                    .iter()
                    .flat_map(|line| line.types.iter().cloned())
                    .collect::<BTreeSet<_>>()
                    .into_iter()
                    .collect::<Vec<_>>()
                    .join(", ")
            ),
        )));
    }

    // Predict the extracted name at this size
    let mut predicted: Vec<&ExtractDevice> = Vec::new();
    for device in devices {
        if device.class != PREDICTED_CLASS || !device.types.iter().any(|name| types.contains(name))
        {
            continue;
        }
        let needs = |parameter: &str| {
            device
                .conditions
                .iter()
                .any(|condition| condition.parameter == parameter)
        };
        for (parameter, given) in [("w", width), ("l", length)] {
            if given.is_none() && needs(parameter) {
                return Ok(Some(finding(
                    format!("{} without {parameter}", element.model),
                    format!("{parameter} in um"),
                    format!(
                        "the tech file's line {} chooses {} by {parameter}",
                        device.line, device.model
                    ),
                )));
            }
        }
        match device.applies(width.unwrap_or(0.0), length.unwrap_or(0.0)) {
            Some(true) => predicted.push(device),
            Some(false) => {}
            None => {
                return Err(InputError(format!(
                    "{}: the tech file's line {} sets a condition on a parameter other than w and l, so the model of {} cannot be predicted",
                    place_of(element),
                    device.line,
                    element.model
                )))
            }
        }
    }
    if predicted.iter().any(|device| &device.model == model) {
        return Ok(None);
    }
    let type_list = types.into_iter().collect::<Vec<_>>().join(", ");
    let Some(first) = predicted.first() else {
        return Ok(Some(finding(
            sized,
            "a size that extraction names".to_string(),
            format!("no device line extracts {type_list} {area} at this size"),
        )));
    };
    let conditions = first
        .conditions
        .iter()
        .map(|condition| condition.text.as_str())
        .collect::<Vec<_>>()
        .join(" ");
    let names = predicted
        .iter()
        .map(|device| device.model.as_str())
        .collect::<BTreeSet<_>>()
        .into_iter()
        .collect::<Vec<_>>()
        .join(" or ");
    let cause = format!(
        "{type_list} {area} extracts as {names} by the tech file's line {}{}",
        first.line,
        if conditions.is_empty() {
            String::new()
        } else {
            format!(" ({conditions})")
        }
    );
    Ok(Some(finding(sized, names, cause)))
}

/// Checks the model and sizes of every device in the netlists against what extraction names.
///
/// With `standard_cell`, every device is taken as drawn under areaid.standardc.
pub fn check_models(
    paths: &[&Path],
    tech: &MagicTech,
    standard_cell: bool,
) -> Result<(Report, Counts), InputError> {
    let devices = tech.extract_devices()?;
    let limits = Limits {
        width_um: least_value_um(tech, "diff/tap.2")?,
        width_rule: "diff/tap.2",
        length_um: least_value_um(tech, "poly.1a")?,
        length_rule: "poly.1a",
    };

    let mut netlist = Netlist::default();
    for path in paths {
        eprintln!("icsieve models: reading {}", path.display());
        read_netlist(path, &mut netlist)?;
    }

    let mut report = Report::default();
    let mut counts = Counts::default();
    for element in &netlist.elements {
        match element.kind {
            ElementKind::Other => {
                counts.others += 1;
                continue;
            }
            ElementKind::Call if netlist.subcircuits.contains(&element.model) => {
                counts.calls += 1;
                continue;
            }
            _ => {}
        }
        let lines = lines_of(devices, element)?;
        let predicted: Vec<&ExtractDevice> = lines
            .iter()
            .copied()
            .filter(|device| device.class == PREDICTED_CLASS)
            .collect();
        if !lines.is_empty() && predicted.is_empty() {
            counts.unpredicted += 1;
            continue;
        }
        counts.devices += 1;
        report.subjects += 1;
        if lines.is_empty() {
            report.findings.push(Finding {
                subject: subject_of(element),
                place: place_of(element),
                rule: "extracted model".to_string(),
                measured: element.model.clone(),
                required: "a device that the tech file extracts".to_string(),
                cause: "no device line of the default extract style names it, and no subcircuit of the netlists is called so".to_string(),
            });
            continue;
        }
        if let Some(finding) = check_device(element, &lines, devices, tech, &limits, standard_cell)?
        {
            report.findings.push(finding);
        }
    }
    Ok((report, counts))
}
