// Manufacturing grid

use std::path::Path;

use formats::{ElementCoordinates, GdsCoordinates};

use crate::finding::micrometres;
use crate::{Finding, InputError, Report};

/// A coordinate stored in database units, for a file whose unit is `numerator / denominator` nm.
#[derive(Clone, Copy, Debug)]
struct Unit {
    numerator: i128,
    denominator: i128,
}

impl Unit {
    /// Whether `units / divisor` database units is a whole number of grid steps.
    fn on_grid(&self, units: i128, divisor: i128, grid_nm: i128) -> bool {
        (units * self.numerator) % (divisor * self.denominator * grid_nm) == 0
    }

    /// `units / divisor` database units in micrometres, with as many decimals as it needs.
    fn micrometres(&self, units: i128, divisor: i128) -> String {
        let numerator = units * self.numerator;
        let denominator = divisor * self.denominator * 1000;
        let sign = if (numerator < 0) != (denominator < 0) && numerator != 0 {
            "-"
        } else {
            ""
        };
        let (numerator, denominator) = (numerator.abs(), denominator.abs());
        let whole = numerator / denominator;
        let mut remainder = numerator % denominator;
        let mut digits = String::new();
        while digits.len() < 3 || (remainder != 0 && digits.len() < 12) {
            remainder *= 10;
            digits.push(char::from(b'0' + (remainder / denominator) as u8));
            remainder %= denominator;
        }
        let approximate = if remainder != 0 { "~" } else { "" };
        format!("{approximate}{sign}{whole}.{digits}")
    }
}

/// Every point an element places, as numerators over a common divisor in database units.
/// An AREF places one origin for each copy, which can fall between database units.
fn placed_points(element: &ElementCoordinates) -> (Vec<(i128, i128)>, i128) {
    let points: Vec<(i128, i128)> = element
        .points
        .iter()
        .map(|(x, y)| (*x as i128, *y as i128))
        .collect();
    let Some((columns, rows)) = element.array else {
        return (points, 1);
    };
    if points.len() != 3 || columns == 0 || rows == 0 {
        return (points, 1);
    }
    let (columns, rows) = (columns as i128, rows as i128);
    let divisor = columns * rows;
    let (origin, column_corner, row_corner) = (points[0], points[1], points[2]);
    let mut placed = Vec::with_capacity((columns * rows) as usize);
    for row in 0..rows {
        for column in 0..columns {
            let x = origin.0 * divisor
                + column * (column_corner.0 - origin.0) * rows
                + row * (row_corner.0 - origin.0) * columns;
            let y = origin.1 * divisor
                + column * (column_corner.1 - origin.1) * rows
                + row * (row_corner.1 - origin.1) * columns;
            placed.push((x, y));
        }
    }
    (placed, divisor)
}

fn check_file(coordinates: &GdsCoordinates, grid_nm: i64, report: &mut Report) {
    let unit = Unit {
        numerator: coordinates.nm_per_unit.0 as i128,
        denominator: coordinates.nm_per_unit.1 as i128,
    };
    let grid = grid_nm as i128;
    for structure in &coordinates.structures {
        report.subjects += 1;
        for element in &structure.elements {
            let (points, divisor) = placed_points(element);
            for (number, (x, y)) in points.iter().enumerate() {
                let off = [("x", *x), ("y", *y)]
                    .into_iter()
                    .filter(|(_, value)| !unit.on_grid(*value, divisor, grid))
                    .map(|(axis, value)| {
                        format!("{axis} = {} um", unit.micrometres(value, divisor))
                    })
                    .collect::<Vec<_>>();
                if off.is_empty() {
                    continue;
                }
                let which = match element.array {
                    Some(_) => format!("copy {} of", number + 1),
                    None => format!("point {} of", number + 1),
                };
                report.findings.push(Finding {
                    subject: structure.name.clone(),
                    place: format!(
                        "({}, {})",
                        unit.micrometres(*x, divisor),
                        unit.micrometres(*y, divisor)
                    ),
                    rule: "x.1b".to_string(),
                    measured: format!("{} off the grid", off.join(" and ")),
                    required: format!("a multiple of {} um", micrometres(grid_nm)),
                    cause: format!("{which} element {} ({})", element.number, element.kind),
                });
            }
        }
    }
}

/// Checks every vertex, path point, reference origin and label of each file against the grid.
pub fn check_grid(paths: &[&Path], grid_nm: i64) -> Result<Report, InputError> {
    if grid_nm <= 0 {
        return Err(InputError(format!("grid of {grid_nm} nm is not a grid")));
    }
    let mut report = Report::default();
    for path in paths {
        eprintln!("icsieve grid: reading {}", path.display());
        let coordinates = formats::read_gds_coordinates(path)?;
        check_file(&coordinates, grid_nm, &mut report);
    }
    Ok(report)
}
