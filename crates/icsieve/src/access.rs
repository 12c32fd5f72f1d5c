// Pin access at track crossings

use formats::LefMacro;
use geometry::{Point, Rect, Region};
use technology::{Axis, MagicTech, TechLef, TrackLine, Tracks, Via};

use crate::shapes::lef_region;
use crate::{micrometres, place, Finding, InputError};

/// The vias, tracks and spacing that decide whether an mcon lands at a crossing.
#[derive(Clone, Debug)]
pub struct AccessRules {
    pub vias: Vec<Via>,
    pub li1_tracks: TrackLine,
    pub met1_tracks: TrackLine,
    /// met1.2 in nanometres.
    pub met1_spacing: i64,
}

impl AccessRules {
    /// The li1-to-met1 vias of the technology LEF, the li1 X and met1 Y tracks, and met1.2.
    pub fn read(
        tech: &MagicTech,
        tech_lef: &TechLef,
        tracks: &Tracks,
    ) -> Result<AccessRules, InputError> {
        let vias: Vec<Via> = tech_lef.mcon_vias().into_iter().cloned().collect();
        if vias.is_empty() {
            return Err(InputError(
                "the technology LEF has no VIA of li1, mcon and met1".to_string(),
            ));
        }
        Ok(AccessRules {
            vias,
            li1_tracks: tracks.line("li1", Axis::X)?.clone(),
            met1_tracks: tracks.line("met1", Axis::Y)?.clone(),
            met1_spacing: tech.rule_nm("met1.2")?,
        })
    }
}

/// What the check of one macro found.
#[derive(Debug, Default)]
pub struct MacroAccess {
    pub findings: Vec<Finding>,
    /// Signal pins checked.
    pub pins: usize,
    /// Power and ground pins, which rails reach and tracks need not.
    pub supplies: usize,
    /// Signal pins with neither li1 nor met1, which are left to the layers above.
    pub upper: Vec<String>,
    /// Each crossing on a checked pin's li1 with the best via there and what blocks it.
    pub listing: Vec<String>,
    /// True when the crossings seen by the macro flipped in X or Y differ from these.
    pub flips_differ: bool,
}

// The met1 of one other pin or of the obstructions
struct Obstacle {
    name: String,
    rects: Vec<Rect>,
}

// What keeps one via from landing at one crossing
#[derive(Clone, Debug)]
struct Landing {
    via: usize,
    /// The farthest any of the li1 enclosure lies from the pin's li1, in nanometres, when some
    /// of it lies outside.
    overhang: Option<f64>,
    /// The nearest met1 that is closer than met1.2, with its distance.
    crowded: Option<(usize, i64)>,
    /// met1.2 less that distance.
    shortfall: i64,
}

impl Landing {
    fn fits(&self) -> bool {
        self.overhang.is_none() && self.crowded.is_none()
    }

    fn badness(&self) -> f64 {
        self.overhang.unwrap_or(0.0).max(self.shortfall as f64)
    }
}

fn distance(dx: i64, dy: i64) -> i64 {
    ((dx * dx + dy * dy) as f64).sqrt().round() as i64
}

fn squared(dx: i64, dy: i64) -> i128 {
    (dx as i128) * (dx as i128) + (dy as i128) * (dy as i128)
}

fn rect_gap(a: &Rect, b: &Rect) -> (i64, i64) {
    (
        (a.left - b.right).max(b.left - a.right).max(0),
        (a.bottom - b.top).max(b.bottom - a.top).max(0),
    )
}

fn point_gap(point: Point, rect: &Rect) -> (i64, i64) {
    (
        (rect.left - point.x).max(point.x - rect.right).max(0),
        (rect.bottom - point.y).max(point.y - rect.top).max(0),
    )
}

// Squared distance from a point to the nearest part of a region
fn point_to_region(point: Point, region: &Region) -> i128 {
    region
        .rects()
        .iter()
        .map(|rect| {
            let (dx, dy) = point_gap(point, rect);
            squared(dx, dy)
        })
        .min()
        .unwrap_or(i128::MAX)
}

fn is_supply(usage: &str) -> bool {
    usage == "POWER" || usage == "GROUND"
}

// How far a via's li1 at a crossing reaches past the pin's li1, when any of it lies outside
fn overhang(li1: &[Rect], at: Point, pin: &Region) -> Option<f64> {
    let enclosure = Region::from_rects(li1.iter().map(|rect| rect.translated(at.x, at.y)));
    let outside = enclosure.difference(pin);
    if outside.is_empty() {
        return None;
    }
    let farthest = outside
        .farthest_distance(pin)
        .expect("a pin checked for li1 access has li1");
    Some(farthest)
}

fn landing(
    rules: &AccessRules,
    via: usize,
    at: Point,
    overhang: Option<f64>,
    obstacles: &[Obstacle],
) -> Landing {
    let via_shapes = &rules.vias[via];

    // met1 enclosure against other met1
    let mut crowded: Option<(usize, i128, i64)> = None;
    for rect in via_shapes.rects("met1") {
        let placed = rect.translated(at.x, at.y);
        for (index, obstacle) in obstacles.iter().enumerate() {
            for other in &obstacle.rects {
                let (dx, dy) = rect_gap(&placed, other);
                let gap = squared(dx, dy);
                let spacing = squared(rules.met1_spacing, 0);
                if gap < spacing && crowded.is_none_or(|(_, nearest, _)| gap < nearest) {
                    crowded = Some((index, gap, distance(dx, dy)));
                }
            }
        }
    }
    Landing {
        via,
        overhang,
        crowded: crowded.map(|(index, _, gap)| (index, gap)),
        shortfall: crowded.map_or(0, |(_, _, gap)| rules.met1_spacing - gap),
    }
}

// What keeps a via from landing, in words
fn blocks(landing: &Landing, rules: &AccessRules, obstacles: &[Obstacle]) -> String {
    let mut found = Vec::new();
    if let Some(overhang) = landing.overhang {
        // Round up, so the figure never understates the spill and a refused via never reads 0.000
        found.push(format!(
            "its li1 reaches {} um past the pin's li1",
            micrometres(overhang.ceil() as i64)
        ));
    }
    if let Some((index, gap)) = landing.crowded {
        found.push(format!(
            "its met1 is {} um from {}, under met1.2 of {} um",
            micrometres(gap),
            obstacles[index].name,
            micrometres(rules.met1_spacing)
        ));
    }
    found.join(", and ")
}

// Track positions within the box and whether they stay the same when the box is flipped
fn positions(tracks: &TrackLine, low: i64, high: i64) -> (Vec<i64>, bool) {
    let found = tracks.positions(low, high);
    let mut flipped: Vec<i64> = found.iter().map(|&value| low + high - value).collect();
    flipped.sort_unstable();
    let same = flipped == found;
    (found, same)
}

/// Checks every signal pin of one macro for a track crossing where an mcon lands.
///
/// With `list`, each crossing on a checked pin's li1 is described in `listing`.
pub fn check_macro(
    cell: &LefMacro,
    rules: &AccessRules,
    list: bool,
) -> Result<MacroAccess, InputError> {
    let name = cell.name.as_str();
    let bounds = Rect::new(
        -cell.origin.x,
        -cell.origin.y,
        cell.size.0 - cell.origin.x,
        cell.size.1 - cell.origin.y,
    );
    let (columns, columns_same) = positions(&rules.li1_tracks, bounds.left, bounds.right);
    let (rows, rows_same) = positions(&rules.met1_tracks, bounds.bottom, bounds.top);
    let crossings: Vec<Point> = columns
        .iter()
        .flat_map(|&x| rows.iter().map(move |&y| Point::new(x, y)))
        .collect();
    let mut result = MacroAccess {
        flips_differ: !(columns_same && rows_same),
        ..MacroAccess::default()
    };

    // met1 of every pin and of the obstructions
    let mut met1: Vec<Obstacle> = Vec::new();
    for pin in &cell.pins {
        met1.push(Obstacle {
            name: format!("pin {}", pin.name),
            rects: lef_region(name, "met1", &pin.ports, &pin.port_polygons)?.rects(),
        });
    }
    met1.push(Obstacle {
        name: "OBS".to_string(),
        rects: lef_region(name, "met1", &cell.obstructions, &cell.obstruction_polygons)?.rects(),
    });

    for (number, pin) in cell.pins.iter().enumerate() {
        if is_supply(&pin.usage) {
            result.supplies += 1;
            continue;
        }
        result.pins += 1;
        let subject = format!("{name} {}", pin.name);
        let li1 = lef_region(name, "li1", &pin.ports, &pin.port_polygons)?;

        // A pin with met1 is reached where a crossing lies on it
        let own_met1 = Region::from_rects(met1[number].rects.iter().copied());
        if crossings.iter().any(|&at| own_met1.contains_point(at)) {
            continue;
        }
        if li1.is_empty() && own_met1.is_empty() {
            result.upper.push(pin.name.clone());
            result.pins -= 1;
            continue;
        }
        let Some(li1_bounds) = li1.bbox() else {
            let nearest = crossings
                .iter()
                .min_by_key(|&&at| (point_to_region(at, &own_met1), at.x, at.y));
            let (at, measured) = match nearest {
                Some(&at) if !own_met1.is_empty() => (
                    at,
                    format!(
                        "nearest crossing {} lies {} um off the pin's met1",
                        place(at.x, at.y),
                        micrometres((point_to_region(at, &own_met1) as f64).sqrt().round() as i64)
                    ),
                ),
                _ => (
                    Point::new(bounds.left, bounds.bottom),
                    "no crossing on the pin's met1".to_string(),
                ),
            };
            result.findings.push(Finding {
                subject,
                place: place(at.x, at.y),
                rule: "access".to_string(),
                measured,
                required: "a crossing on its met1 or an mcon on its li1".to_string(),
                cause: "the pin has no li1".to_string(),
            });
            continue;
        };
        let obstacles: Vec<Obstacle> = met1
            .iter()
            .enumerate()
            .filter(|(index, _)| *index != number)
            .map(|(_, obstacle)| Obstacle {
                name: obstacle.name.clone(),
                rects: obstacle.rects.clone(),
            })
            .collect();

        // The best via at each crossing
        let mut best: Vec<(Point, i128, Landing)> = Vec::with_capacity(crossings.len());
        for &at in &crossings {
            // Vias of the same li1 share one overhang
            let mut measured: Vec<(&[Rect], Option<f64>)> = Vec::new();
            let mut landings = Vec::with_capacity(rules.vias.len());
            for (via, shapes) in rules.vias.iter().enumerate() {
                let shape = shapes.rects("li1");
                let reach = match measured.iter().find(|(seen, _)| *seen == shape) {
                    Some(&(_, reach)) => reach,
                    None => {
                        let reach = overhang(shape, at, &li1);
                        measured.push((shape, reach));
                        reach
                    }
                };
                landings.push(landing(rules, via, at, reach, &obstacles));
            }
            let chosen = landings
                .into_iter()
                .reduce(|kept, next| {
                    if (!next.fits(), next.badness()) < (!kept.fits(), kept.badness()) {
                        next
                    } else {
                        kept
                    }
                })
                .unwrap();
            best.push((at, point_to_region(at, &li1), chosen));
        }
        if list {
            for (at, _, landing) in best.iter().filter(|(_, gap, _)| *gap == 0) {
                let verdict = if landing.fits() {
                    "lands".to_string()
                } else {
                    format!("is blocked: {}", blocks(landing, rules, &obstacles))
                };
                result.listing.push(format!(
                    "{name} {} crossing {} with {} {verdict}",
                    pin.name,
                    place(at.x, at.y),
                    rules.vias[landing.via].name
                ));
            }
        }
        if best.iter().any(|(_, _, landing)| landing.fits()) {
            continue;
        }

        // Report the nearest crossing and what blocks it
        let inside = best.iter().filter(|(_, gap, _)| *gap == 0).count();
        let nearest = best
            .iter()
            .min_by(|(at, gap, landing), (other_at, other_gap, other)| {
                gap.cmp(other_gap)
                    .then(landing.badness().total_cmp(&other.badness()))
                    .then((at.x, at.y).cmp(&(other_at.x, other_at.y)))
            });
        let Some((at, _, landing)) = nearest else {
            result.findings.push(Finding {
                subject,
                place: place(li1_bounds.left, li1_bounds.bottom),
                rule: "access".to_string(),
                measured: "no track crossing in the cell".to_string(),
                required: "one".to_string(),
                cause: format!(
                    "li1 tracks at x = {} + k {} um, met1 tracks at y = {} + k {} um",
                    micrometres(rules.li1_tracks.offset),
                    micrometres(rules.li1_tracks.pitch),
                    micrometres(rules.met1_tracks.offset),
                    micrometres(rules.met1_tracks.pitch)
                ),
            });
            continue;
        };
        result.findings.push(Finding {
            subject,
            place: place(at.x, at.y),
            rule: "access".to_string(),
            measured: if inside == 0 {
                "no crossing on the pin's li1".to_string()
            } else {
                format!("0 of {inside} crossings on the pin's li1 land an mcon")
            },
            required: "1".to_string(),
            cause: format!(
                "nearest crossing {} with {}: {}",
                place(at.x, at.y),
                rules.vias[landing.via].name,
                blocks(landing, rules, &obstacles)
            ),
        });
    }
    Ok(result)
}
