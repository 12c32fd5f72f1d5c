// Repeated structure names

use std::collections::BTreeMap;
use std::path::Path;

use formats::{GdsFile, GdsLayer};

use crate::finding::place;
use crate::{Finding, InputError, Report};

/// Columns, rows, column step and row step of an array reference.
type Lattice = (u32, u32, (i64, i64), (i64, i64));

/// One element of a structure in a form that sorts and compares.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Element {
    Shape {
        layer: GdsLayer,
        points: Vec<(i64, i64)>,
    },
    Label {
        layer: GdsLayer,
        text: String,
        at: (i64, i64),
    },
    Reference {
        child: String,
        origin: (i64, i64),
        mirror_x: bool,
        rotation: u16,
        array: Option<Lattice>,
    },
}

impl Element {
    fn group(&self) -> String {
        match self {
            Element::Shape { layer, .. } => format!("shapes on {layer}"),
            Element::Label { layer, .. } => format!("labels on {layer}"),
            Element::Reference { child, .. } => format!("references to {child}"),
        }
    }

    fn first_point(&self) -> (i64, i64) {
        match self {
            Element::Shape { points, .. } => points[0],
            Element::Label { at, .. } => *at,
            Element::Reference { origin, .. } => *origin,
        }
    }

    fn describe(&self) -> String {
        match self {
            Element::Shape { layer, points } if points.len() == 4 => {
                let (low, high) = (points[0], points[2]);
                format!(
                    "a rectangle on {layer} from {} to {}",
                    place(low.0, low.1),
                    place(high.0, high.1)
                )
            }
            Element::Shape { layer, points } => format!(
                "an outline of {} vertices on {layer} from {}",
                points.len(),
                place(points[0].0, points[0].1)
            ),
            Element::Label { layer, text, at } => {
                format!("label {text:?} on {layer} at {}", place(at.0, at.1))
            }
            Element::Reference {
                child,
                origin,
                mirror_x,
                rotation,
                array,
            } => {
                let mirror = if *mirror_x { ", mirrored" } else { "" };
                let lattice = match array {
                    Some((columns, rows, _, _)) => format!(", {columns} by {rows} array"),
                    None => String::new(),
                };
                format!(
                    "a reference to {child} at {} rotated {rotation}{mirror}{lattice}",
                    place(origin.0, origin.1)
                )
            }
        }
    }
}

/// The outline's vertices from its least vertex, in the direction that sorts first.
fn canonical_outline(points: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let rotate = |points: &[(i64, i64)]| -> Vec<(i64, i64)> {
        let start = (0..points.len())
            .min_by_key(|index| points[*index])
            .unwrap_or(0);
        points[start..]
            .iter()
            .chain(points[..start].iter())
            .copied()
            .collect()
    };
    let forward = rotate(points);
    let mut reversed_points = points.to_vec();
    reversed_points.reverse();
    let backward = rotate(&reversed_points);
    forward.min(backward)
}

fn elements(file: &GdsFile, index: usize) -> Vec<Element> {
    let cell = &file.cells[index];
    let mut elements = Vec::new();
    for (layer, shape) in &cell.shapes {
        let points: Vec<(i64, i64)> = shape
            .outline()
            .iter()
            .map(|point| (point.x, point.y))
            .collect();
        elements.push(Element::Shape {
            layer: *layer,
            points: canonical_outline(&points),
        });
    }
    for label in &cell.labels {
        elements.push(Element::Label {
            layer: label.layer,
            text: label.text.clone(),
            at: (label.at.x, label.at.y),
        });
    }
    for reference in file.references_in(index) {
        elements.push(Element::Reference {
            child: reference.child.clone(),
            origin: (reference.origin.x, reference.origin.y),
            mirror_x: reference.mirror_x,
            rotation: reference.rotation,
            array: reference.array.map(|array| {
                (
                    array.columns,
                    array.rows,
                    (array.column_step.x, array.column_step.y),
                    (array.row_step.x, array.row_step.y),
                )
            }),
        });
    }
    elements.sort();
    elements
}

/// What differs between two sorted copies, as the place and the cause, or `None` when they are equal.
fn difference(first: &[Element], other: &[Element], copy: usize) -> Option<(String, String)> {
    if first == other {
        return None;
    }

    // Count each group in both copies
    let mut counts: BTreeMap<String, (usize, usize)> = BTreeMap::new();
    for element in first {
        counts.entry(element.group()).or_default().0 += 1;
    }
    for element in other {
        counts.entry(element.group()).or_default().1 += 1;
    }
    let uneven = counts
        .iter()
        .find(|(_, (in_first, in_other))| in_first != in_other);

    // Find the first element in one copy only
    let mut only = None;
    let (mut i, mut j) = (0, 0);
    while i < first.len() || j < other.len() {
        match (first.get(i), other.get(j)) {
            (Some(a), Some(b)) if a == b => {
                i += 1;
                j += 1;
            }
            (Some(a), Some(b)) if a < b => {
                only = Some((a, 1));
                break;
            }
            (Some(_), Some(b)) => {
                only = Some((b, copy));
                break;
            }
            (Some(a), None) => {
                only = Some((a, 1));
                break;
            }
            (None, Some(b)) => {
                only = Some((b, copy));
                break;
            }
            (None, None) => break,
        }
    }
    let (element, holder) = only?;

    let mut cause = match uneven {
        Some((group, (in_first, in_other))) => {
            format!("copy 1 holds {in_first} {group} and copy {copy} holds {in_other}; ")
        }
        None => String::new(),
    };
    cause.push_str(&format!(
        "the first element in one copy only is {} in copy {holder}",
        element.describe()
    ));
    let (x, y) = element.first_point();
    Some((place(x, y), cause))
}

/// Lists every structure name that the file holds more than once with different contents.
///
/// With `expected`, each listed cell must be a structure of the file.
pub fn check_names(path: &Path, expected: Option<&[String]>) -> Result<Report, InputError> {
    let file = formats::read_gds(path)?;
    let mut copies: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut order = Vec::new();
    for (index, cell) in file.cells.iter().enumerate() {
        let entry = copies.entry(cell.name.as_str()).or_default();
        if entry.is_empty() {
            order.push(cell.name.as_str());
        }
        entry.push(index);
    }
    if let Some(expected) = expected {
        if let Some(missing) = expected
            .iter()
            .find(|name| !copies.contains_key(name.as_str()))
        {
            return Err(InputError(format!(
                "{} holds no structure named {missing}, which the cell list names",
                path.display()
            )));
        }
    }

    // Compare every later copy with the first
    let mut report = Report {
        subjects: order.len(),
        ..Report::default()
    };
    for name in order {
        let indices = &copies[name];
        if indices.len() < 2 {
            continue;
        }
        let first = elements(&file, indices[0]);
        for (copy, index) in indices.iter().enumerate().skip(1) {
            let other = elements(&file, *index);
            if let Some((place, cause)) = difference(&first, &other, copy + 1) {
                report.findings.push(Finding {
                    subject: name.to_string(),
                    place,
                    rule: "unique structure name".to_string(),
                    measured: format!(
                        "{} structures named {name}, copy {} unlike copy 1",
                        indices.len(),
                        copy + 1
                    ),
                    required: "one structure or equal copies".to_string(),
                    cause,
                });
            }
        }
    }
    Ok(report)
}
