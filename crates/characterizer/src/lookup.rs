// Liberty delay tables

use crate::reader::Group;

pub fn check_units(library: &Group) -> Result<(), String> {
    let time = library
        .simple("time_unit")?
        .ok_or("time_unit is not stated; 1ns is required")?;
    if time.value != "1ns" {
        return Err(format!(
            "line {}: time_unit is {}; 1ns is required",
            time.line, time.value
        ));
    }

    let capacitance = library
        .complex("capacitive_load_unit")?
        .ok_or("capacitive_load_unit is not stated; (1, pf) is required")?;
    match capacitance.arguments.as_slice() {
        [number, unit] if number.parse::<f64>() == Ok(1.0) && unit.eq_ignore_ascii_case("pf") => {
            Ok(())
        }
        arguments => Err(format!(
            "line {}: capacitive_load_unit is ({}); (1, pf) is required",
            capacitance.line,
            arguments.join(", ")
        )),
    }
}

// Delay tables

#[derive(Clone)]
pub struct Grid {
    pub line: usize,
    pub transition: Vec<f64>,
    pub load: Vec<f64>,
    /// Indexed by transition, then load.
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Outside {
    Below,
    Above,
}

pub struct Lookup {
    pub value: f64,
    pub transition: Option<Outside>,
    pub load: Option<Outside>,
}

pub fn numbers(text: &str) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|piece| match piece.trim().parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => Err(format!("{:?} is not a number", piece.trim())),
        })
        .collect()
}

pub fn axis(table: &Group, template: &Group, name: &str) -> Result<Vec<f64>, String> {
    let attribute = match table.complex(name)? {
        Some(attribute) => attribute,
        None => template.complex(name)?.ok_or_else(|| {
            format!(
                "line {}: {} and its template have no {name}",
                table.line,
                table.label()
            )
        })?,
    };
    let mut points = Vec::new();
    for argument in &attribute.arguments {
        points.extend(
            numbers(argument).map_err(|error| format!("line {}: {error}", attribute.line))?,
        );
    }
    if points.len() < 2 {
        return Err(format!(
            "line {}: {name} has fewer than two points",
            attribute.line
        ));
    }
    if points.windows(2).any(|pair| pair[0] >= pair[1]) {
        return Err(format!(
            "line {}: {name} is not strictly increasing",
            attribute.line
        ));
    }
    Ok(points)
}

pub fn grid(table: &Group, library: &Group) -> Result<Grid, String> {
    // Template and axis order
    let [template_name] = table.names.as_slice() else {
        return Err(format!(
            "line {}: {} needs one template name",
            table.line,
            table.label()
        ));
    };
    let mut templates = library
        .children("lu_table_template")
        .filter(|template| template.names.first() == Some(template_name));
    let template = templates.next().ok_or_else(|| {
        format!(
            "line {}: template {template_name} is not defined",
            table.line
        )
    })?;
    if templates.next().is_some() {
        return Err(format!("template {template_name} is defined twice"));
    }
    let variable = |name: &str| -> Result<Option<String>, String> {
        Ok(template
            .simple(name)?
            .map(|attribute| attribute.value.clone()))
    };
    let variables = (
        variable("variable_1")?,
        variable("variable_2")?,
        variable("variable_3")?,
    );
    let transposed = match (variables.0.as_deref(), variables.1.as_deref(), variables.2) {
        (Some("input_net_transition"), Some("total_output_net_capacitance"), None) => false,
        (Some("total_output_net_capacitance"), Some("input_net_transition"), None) => true,
        _ => {
            return Err(format!(
                "line {}: template {template_name} does not have the two variables \
                 input_net_transition and total_output_net_capacitance",
                template.line
            ))
        }
    };

    // Axes and values
    let index_1 = axis(table, template, "index_1")?;
    let index_2 = axis(table, template, "index_2")?;
    let values = table
        .complex("values")?
        .ok_or_else(|| format!("line {}: {} has no values", table.line, table.label()))?;
    let rows = values
        .arguments
        .iter()
        .map(|row| numbers(row))
        .collect::<Result<Vec<_>, _>>()
        .map_err(|error| format!("line {}: {error}", values.line))?;
    if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
        return Err(format!(
            "line {}: values are not {} rows of {}",
            values.line,
            index_1.len(),
            index_2.len()
        ));
    }

    // Transition first
    if transposed {
        let values = (0..index_2.len())
            .map(|transition| rows.iter().map(|row| row[transition]).collect())
            .collect();
        Ok(Grid {
            line: table.line,
            transition: index_2,
            load: index_1,
            values,
        })
    } else {
        Ok(Grid {
            line: table.line,
            transition: index_1,
            load: index_2,
            values: rows,
        })
    }
}

/// The segment of the axis used for `x`: the one holding it, or the end
/// segment nearest to it when it lies outside.
pub fn segment(axis: &[f64], x: f64) -> (usize, Option<Outside>) {
    let last = axis.len() - 1;
    let lower = axis[1..last].iter().take_while(|&&point| point < x).count();
    let outside = if x < axis[0] {
        Some(Outside::Below)
    } else if x > axis[last] {
        Some(Outside::Above)
    } else {
        None
    };
    (lower, outside)
}

impl Grid {
    /// Bilinear in the segment found on each axis; outside the grid the same
    /// formula extrapolates linearly from the two nearest index values.
    pub fn interpolate(&self, transition: f64, load: f64) -> Lookup {
        let (row, transition_outside) = segment(&self.transition, transition);
        let (column, load_outside) = segment(&self.load, load);
        let across =
            |points: &[f64], at: usize, x: f64| (x - points[at]) / (points[at + 1] - points[at]);
        let u = across(&self.transition, row, transition);
        let v = across(&self.load, column, load);
        let along = |values: &[f64]| values[column] + (values[column + 1] - values[column]) * v;
        let near = along(&self.values[row]);
        let far = along(&self.values[row + 1]);
        Lookup {
            value: near + (far - near) * u,
            transition: transition_outside,
            load: load_outside,
        }
    }
}

// Timing arcs

#[derive(Clone)]
pub struct Timing {
    pub when: Option<String>,
    pub rise: Grid,
    pub fall: Grid,
}

pub struct Arc {
    pub related: String,
    pub output: String,
    pub timings: Vec<Timing>,
}

impl Arc {
    pub fn label(&self) -> String {
        format!("{} -> {}", self.related, self.output)
    }
}

pub fn find_cell<'a>(library: &'a Group, name: &str) -> Result<&'a Group, String> {
    let mut found = library
        .children("cell")
        .filter(|cell| cell.names.first().map(String::as_str) == Some(name));
    let cell = found
        .next()
        .ok_or_else(|| format!("cell {name} is not in library {}", library.names.join(", ")))?;
    if found.next().is_some() {
        return Err(format!("cell {name} is defined twice"));
    }
    Ok(cell)
}

pub fn arcs(cell: &Group, library: &Group) -> Result<Vec<Arc>, String> {
    for kind in ["bus", "bundle"] {
        if let Some(group) = cell.children(kind).next() {
            return Err(format!(
                "line {}: {kind} pins are not read by this comparison",
                group.line
            ));
        }
    }

    let mut arcs: Vec<Arc> = Vec::new();
    for pin in cell.children("pin") {
        for timing in pin.children("timing") {
            // Combinational arcs only
            let related = timing
                .simple("related_pin")?
                .ok_or_else(|| format!("line {}: timing group has no related_pin", timing.line))?;
            if let Some(kind) = timing.simple("timing_type")? {
                if kind.value != "combinational" {
                    return Err(format!(
                        "line {}: timing_type {} is not compared",
                        kind.line, kind.value
                    ));
                }
            }

            // Tables
            let entry = Timing {
                when: timing
                    .simple("when")?
                    .map(|attribute| attribute.value.clone()),
                rise: grid(timing.only_child("cell_rise")?, library)?,
                fall: grid(timing.only_child("cell_fall")?, library)?,
            };

            for output in &pin.names {
                for related in related.value.split_whitespace() {
                    match arcs
                        .iter_mut()
                        .find(|arc| arc.related == related && &arc.output == output)
                    {
                        Some(arc) => arc.timings.push(entry.clone()),
                        None => arcs.push(Arc {
                            related: related.to_string(),
                            output: output.clone(),
                            timings: vec![entry.clone()],
                        }),
                    }
                }
            }
        }
    }
    Ok(arcs)
}
