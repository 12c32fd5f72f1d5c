// Checks across one seam

use formats::GdsLayer;
use geometry::{merge_spans, Point, Rect, Region};
use technology::{KlayoutDeck, MagicTech};

use crate::InputError;

/// Far enough to stand for an unbounded extent in nanometres.
pub const FAR: i64 = 1 << 40;

/// One layer that abut checks, with its width and spacing rules.
#[derive(Clone, Debug)]
pub struct LayerRule {
    pub name: &'static str,
    pub layers: Vec<GdsLayer>,
    pub width_rule: String,
    pub width: i64,
    pub space_rule: String,
    pub space: i64,
}

/// The layers of a seam check, in the order of `SeamRules::layers`.
pub const NWELL: usize = 0;
pub const NSDM: usize = 1;
pub const PSDM: usize = 2;
pub const DIFFUSION: usize = 3;
pub const LI1: usize = 6;
pub const MET1: usize = 7;

/// Every rule that a seam is checked against, read from the kit's tech file and deck.
#[derive(Clone, Debug)]
pub struct SeamRules {
    pub layers: Vec<LayerRule>,
    pub standard_cell: GdsLayer,
    /// How far each layer reaches past a cell edge, the most of any cell; zero until a library is read.
    pub crossing: Vec<i64>,
}

impl SeamRules {
    pub fn read(tech: &MagicTech, deck: &KlayoutDeck) -> Result<SeamRules, InputError> {
        let layer = |name: &str| tech.gds_layer(name).map_err(InputError::from);
        let magic = |name: &str| tech.rule_nm(name).map_err(InputError::from);
        let deck_rule =
            |name: &str, kind: &str| deck.rule_nm_of_kind(name, kind).map_err(InputError::from);
        let entry = |name: &'static str,
                     layers: Vec<GdsLayer>,
                     width: (&str, i64),
                     space: (&str, i64)| LayerRule {
            name,
            layers,
            width_rule: width.0.to_string(),
            width: width.1,
            space_rule: space.0.to_string(),
            space: space.1,
        };

        // The deck names nsdm and psdm spacing .1 and width .2
        let li_width = tech.rule_with_message("li.1", "Local interconnect width")?;
        let layers = vec![
            entry(
                "nwell",
                vec![layer("NWELL")?],
                ("nwell.1", magic("nwell.1")?),
                ("nwell.2a", magic("nwell.2a")?),
            ),
            entry(
                "nsdm",
                vec![layer("NSDM")?],
                ("nsdm.2", deck_rule("nsdm.2", "width")?),
                ("nsdm.1", deck_rule("nsdm.1", "space")?),
            ),
            entry(
                "psdm",
                vec![layer("PSDM")?],
                ("psdm.2", deck_rule("psdm.2", "width")?),
                ("psdm.1", deck_rule("psdm.1", "space")?),
            ),
            entry(
                "diffusion",
                vec![layer("DIFF")?, layer("TAP")?],
                ("diff/tap.1", magic("diff/tap.1")?),
                ("diff/tap.3", magic("diff/tap.3")?),
            ),
            entry(
                "poly",
                vec![layer("POLY")?],
                ("poly.1a", magic("poly.1a")?),
                ("poly.2", magic("poly.2")?),
            ),
            entry(
                "npc",
                vec![layer("NPC")?],
                ("npc.1", deck_rule("npc.1", "width")?),
                ("npc.2", deck_rule("npc.2", "space")?),
            ),
            entry(
                "li1",
                vec![layer("LI")?],
                ("li.1", li_width),
                ("li.3", magic("li.3")?),
            ),
            entry(
                "met1",
                vec![layer("MET1")?],
                ("met1.1", magic("met1.1")?),
                ("met1.2", magic("met1.2")?),
            ),
        ];
        Ok(SeamRules {
            crossing: vec![0; layers.len()],
            layers,
            standard_cell: layer("STDCELL")?,
        })
    }

    /// How far from a seam a group's shapes are kept: the spacing, and as far again as any
    /// cell of the library draws the layer past its own edge.
    pub fn depth(&self, group: Group) -> i64 {
        group
            .layers()
            .iter()
            .map(|&layer| self.layers[layer].space + self.crossing[layer])
            .max()
            .unwrap_or(0)
    }
}

/// The shapes of one side of a seam, a region for each rule layer.
///
/// The seam is the line x = 0. The side's own cell lies at x < 0 for the left side and x > 0
/// for the right side, and its shapes may cross the line.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Side {
    pub regions: Vec<Region>,
    narrow: Vec<bool>,
    edges: Vec<Edges>,
}

/// The straight edges of one layer of a side, each kind sorted by direction and level.
#[derive(Clone, Debug, Default, PartialEq, Eq, Hash)]
struct Edges {
    /// Edges with the layer toward a greater level.
    lower: Vec<Line>,
    /// Edges with the layer toward a smaller level.
    upper: Vec<Line>,
}

/// One straight edge of a side's layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
struct Line {
    vertical: bool,
    /// The x of a vertical edge or the y of a horizontal one.
    level: i64,
    low: i64,
    high: i64,
    /// 1 where the layer lies toward a greater level, -1 where it lies toward a smaller one.
    inward: i64,
}

impl Line {
    // From an edge that has the region on its left
    fn from_edge((from, to): (Point, Point)) -> Line {
        if from.x == to.x {
            Line {
                vertical: true,
                level: from.x,
                low: from.y.min(to.y),
                high: from.y.max(to.y),
                inward: if to.y < from.y { 1 } else { -1 },
            }
        } else {
            Line {
                vertical: false,
                level: from.y,
                low: from.x.min(to.x),
                high: from.x.max(to.x),
                inward: if to.x > from.x { 1 } else { -1 },
            }
        }
    }

    fn order(&self) -> (bool, i64, i64) {
        (self.vertical, self.level, self.low)
    }

    // A rectangle given across and along the line, in the seam's frame
    fn rect(&self, across: (i64, i64), along: (i64, i64)) -> Rect {
        if self.vertical {
            Rect::new(across.0, along.0, across.1, along.1)
        } else {
            Rect::new(along.0, across.0, along.1, across.1)
        }
    }

    // The parts of the line that stay an edge once the other side's shapes are merged in
    fn kept(&self, other: &Region) -> Vec<(i64, i64)> {
        let outside = self.rect(
            (self.level - self.inward, self.level),
            (self.low, self.high),
        );
        let covered = merge_spans(
            other
                .intersection(&Region::from_rect(outside))
                .rects()
                .into_iter()
                .map(|rect| {
                    if self.vertical {
                        (rect.bottom, rect.top)
                    } else {
                        (rect.left, rect.right)
                    }
                })
                .collect(),
        );
        let mut kept = Vec::new();
        let mut start = self.low;
        for (low, high) in covered {
            if low > start {
                kept.push((start, low));
            }
            start = start.max(high);
        }
        if start < self.high {
            kept.push((start, self.high));
        }
        kept
    }
}

impl Side {
    /// Keeps which layers hold a part narrower than their width rule near the seam, and the
    /// straight edges of each layer.
    ///
    /// Merging two sides never leaves a part that holds no square of the width rule unless
    /// one side has such a part, so that test runs only there. A neck between a corner of
    /// one side and an edge or corner of the other is found from the edges of both.
    pub fn new(rules: &SeamRules, regions: Vec<Region>) -> Side {
        let narrow = rules
            .layers
            .iter()
            .enumerate()
            .map(|(layer, rule)| {
                let band = judged_band(rule, rules.depth(Group::Layer(layer)));
                !regions[layer].is_empty()
                    && !narrow_parts(&regions[layer], rule.width)
                        .intersection(&band)
                        .is_empty()
            })
            .collect();
        Side {
            edges: edges(&regions),
            regions,
            narrow,
        }
    }

    /// The side seen from the other side of the seam: mirrored about x = 0.
    pub fn mirrored(&self) -> Side {
        let regions: Vec<Region> = self
            .regions
            .iter()
            .map(|region| region.mirrored_x(0))
            .collect();
        Side {
            narrow: self.narrow.clone(),
            edges: edges(&regions),
            regions,
        }
    }
}

// The straight edges of each layer
fn edges(regions: &[Region]) -> Vec<Edges> {
    regions
        .iter()
        .map(|region| {
            let mut edges = Edges::default();
            for line in region.straight_edges().into_iter().map(Line::from_edge) {
                if line.inward == 1 {
                    edges.lower.push(line);
                } else {
                    edges.upper.push(line);
                }
            }
            edges.lower.sort_by_key(Line::order);
            edges.upper.sort_by_key(Line::order);
            edges
        })
        .collect()
}

// Shapes are cut at the depth, so only parts well inside it are judged; doubled coordinates
fn judged_band(rule: &LayerRule, depth: i64) -> Region {
    let inner = 2 * (depth - rule.width);
    if inner <= 0 {
        return Region::new();
    }
    Region::from_rect(Rect::new(-inner, -FAR, inner, FAR))
}

/// What one seam check found, in the seam's frame.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Fault {
    /// Shapes of the two sides closer than the spacing rule; zero for corners that touch.
    Spacing {
        layer: usize,
        distance: i64,
        left_reach: i64,
        right_reach: i64,
    },
    /// A part of the merged layer narrower than the width rule.
    Width {
        layer: usize,
        width: i64,
        left_owns: bool,
        right_owns: bool,
    },
    /// One side's nsdm over the other side's psdm.
    Implant {
        nsdm_on_left: bool,
        depth: i64,
        length: i64,
        on_diffusion: bool,
        nsdm_reach: i64,
        psdm_reach: i64,
    },
    /// A rail whose extent along the seam differs on the two sides.
    Rail {
        layer: usize,
        rail: Rail,
        left: Option<(i64, i64)>,
        right: Option<(i64, i64)>,
    },
}

/// The rail along the bottom or the top edge of a cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Rail {
    Bottom,
    Top,
}

/// A fault with the point that places it: across the seam, and along it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SeamFault {
    pub fault: Fault,
    pub across: i64,
    pub along: i64,
    /// Where the fault ends along the seam, at or after `along`.
    pub along_end: i64,
}

impl SeamFault {
    /// The rule whose worst fault a seam reports, and the key that orders faults of one rule.
    pub fn rule_key(&self) -> (u8, usize) {
        match self.fault {
            Fault::Spacing { layer, .. } => (0, layer),
            Fault::Width { layer, .. } => (1, layer),
            Fault::Implant { .. } => (2, 0),
            Fault::Rail { layer, rail, .. } => (3, 2 * layer + rail as usize),
        }
    }

    /// Smaller is worse.
    pub fn severity(&self) -> i64 {
        match &self.fault {
            Fault::Spacing { distance, .. } => *distance,
            Fault::Width { width, .. } => *width,
            Fault::Implant { depth, .. } => -depth,
            Fault::Rail { left, right, .. } => {
                let width = |span: &Option<(i64, i64)>| span.map_or(0, |(low, high)| high - low);
                width(left).min(width(right))
            }
        }
    }
}

/// Where a seam's rails lie along it, for side-by-side seams only.
#[derive(Clone, Copy, Debug)]
pub struct RailLines {
    pub bottom: i64,
    pub top: i64,
}

/// The checks of one group of layers, kept apart so that equal shapes of a group are checked once.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Group {
    /// Width and spacing of one layer, and the rails where the layer is li1 or met1.
    Layer(usize),
    /// nsdm over psdm, with diffusion to say where it lies.
    Implants,
}

impl Group {
    pub fn all(rules: &SeamRules) -> Vec<Group> {
        let mut groups: Vec<Group> = (0..rules.layers.len()).map(Group::Layer).collect();
        groups.push(Group::Implants);
        groups
    }

    /// The rule layers whose shapes the group's checks read.
    pub fn layers(self) -> Vec<usize> {
        match self {
            Group::Layer(layer) => vec![layer],
            Group::Implants => vec![NSDM, PSDM, DIFFUSION],
        }
    }
}

/// Checks the shapes of two sides that meet at x = 0.
///
/// Only faults between the two sides are found: each side is taken as checked on its own.
/// A fault that lies along the seam wholly outside `along` is dropped, and one that starts
/// before it is placed at its start, so that windows which overlap report each fault in the
/// window where it lies. Rails are checked only where `rails` gives their lines.
pub fn check_seam(
    rules: &SeamRules,
    left: &Side,
    right: &Side,
    group: Group,
    rails: Option<RailLines>,
    along: (i64, i64),
) -> Vec<SeamFault> {
    let mut faults = Vec::new();
    match group {
        Group::Layer(layer) => {
            let rule = &rules.layers[layer];
            let (left_shapes, right_shapes) = (&left.regions[layer], &right.regions[layer]);
            spacing(layer, rule, left_shapes, right_shapes, &mut faults);
            if left.narrow[layer] || right.narrow[layer] {
                let depth = rules.depth(group);
                width(layer, rule, depth, left_shapes, right_shapes, &mut faults);
            }
            necks(layer, rule, left, right, along, &mut faults);
            if let (Some(lines), LI1 | MET1) = (rails, layer) {
                rail_faults(layer, lines, left_shapes, right_shapes, &mut faults);
            }
        }
        Group::Implants => implants(&left.regions, &right.regions, &mut faults),
    }
    faults.retain(|fault| fault.along < along.1 && fault.along_end >= along.0);
    for fault in &mut faults {
        fault.along = fault.along.max(along.0);
    }
    faults
}

// Gap between two ranges, negative when they overlap
fn gap(low_a: i64, high_a: i64, low_b: i64, high_b: i64) -> i64 {
    low_a.max(low_b) - high_a.min(high_b)
}

fn spacing(
    layer: usize,
    rule: &LayerRule,
    left: &Region,
    right: &Region,
    faults: &mut Vec<SeamFault>,
) {
    if left.is_empty() || right.is_empty() {
        return;
    }
    let left_rects = left.rects();
    let right_rects = right.rects();
    let limit = rule.space as i128 * rule.space as i128;
    let mut merged: Option<Region> = None;
    for a in &left_rects {
        for b in &right_rects {
            let dx = gap(a.left, a.right, b.left, b.right);
            let dy = gap(a.bottom, a.top, b.bottom, b.top);

            // Shapes that overlap or share an edge merge
            if (dx < 0 && dy <= 0) || (dx <= 0 && dy < 0) {
                continue;
            }
            let (cx, cy) = (dx.max(0) as i128, dy.max(0) as i128);
            let squared = cx * cx + cy * cy;
            if squared >= limit {
                continue;
            }

            // A gap that the merged layer fills, or borders on, lies inside one shape
            let between = Rect::new(
                a.right.min(b.right).min(a.left.max(b.left)),
                a.top.min(b.top).min(a.bottom.max(b.bottom)),
                a.left.max(b.left).max(a.right.min(b.right)),
                a.bottom.max(b.bottom).max(a.top.min(b.top)),
            );
            let union = merged.get_or_insert_with(|| left.union(right));
            if filled(union, &between) {
                continue;
            }
            faults.push(SeamFault {
                fault: Fault::Spacing {
                    layer,
                    distance: (squared as f64).sqrt().floor() as i64,
                    left_reach: a.right,
                    right_reach: -b.left,
                },
                across: (between.left + between.right).div_euclid(2),
                along: between.bottom,
                along_end: between.top,
            });
        }
    }
}

// Whether the merged layer fills a gap, or runs along both sides of a gap of no area
fn filled(union: &Region, between: &Rect) -> bool {
    let covered = |rect: Rect| union.covers(&Region::from_rect(rect));
    let (left, bottom, right, top) = (between.left, between.bottom, between.right, between.top);
    match (right > left, top > bottom) {
        (true, true) => covered(*between),
        (true, false) => {
            covered(Rect::new(left, bottom - 1, right, bottom))
                || covered(Rect::new(left, bottom, right, bottom + 1))
        }
        (false, true) => {
            covered(Rect::new(left - 1, bottom, left, top))
                || covered(Rect::new(left, bottom, left + 1, top))
        }
        // Corners that touch, unless a third shape joins them
        (false, false) => {
            let quadrant = |dx: i64, dy: i64| {
                let (x, y) = (left + dx, bottom + dy);
                covered(Rect::new(
                    x.min(left),
                    y.min(bottom),
                    x.max(left),
                    y.max(bottom),
                ))
            };
            if quadrant(1, 1) && quadrant(-1, -1) {
                quadrant(-1, 1) || quadrant(1, -1)
            } else {
                quadrant(1, 1) || quadrant(-1, -1)
            }
        }
    }
}

// Parts of a region that hold no square of the given side, in doubled coordinates
fn narrow_parts(region: &Region, width: i64) -> Region {
    let doubled = Region::from_rects(
        region
            .rects()
            .into_iter()
            .map(|rect| Rect::new(2 * rect.left, 2 * rect.bottom, 2 * rect.right, 2 * rect.top)),
    );
    // Coordinates are whole nanometres, so a part exactly as wide as the rule keeps a sliver
    let opened = doubled
        .sized(1 - width, 1 - width)
        .sized(width - 1, width - 1);
    doubled.difference(&opened)
}

fn width(
    layer: usize,
    rule: &LayerRule,
    depth: i64,
    left: &Region,
    right: &Region,
    faults: &mut Vec<SeamFault>,
) {
    let band = judged_band(rule, depth);
    let union = left.union(right);
    let narrow = narrow_parts(&union, rule.width).intersection(&band);
    for part in narrow.rects() {
        let owner = |side: &Region| {
            side.rects().iter().any(|rect| {
                Rect::new(2 * rect.left, 2 * rect.bottom, 2 * rect.right, 2 * rect.top)
                    .overlaps(&part)
            })
        };
        faults.push(SeamFault {
            fault: Fault::Width {
                layer,
                width: part.width().min(part.height()) / 2,
                left_owns: owner(left),
                right_owns: owner(right),
            },
            across: part.left.div_euclid(2),
            along: part.bottom.div_euclid(2),
            along_end: (part.top + 1).div_euclid(2),
        });
    }
}

// Where an edge of one side faces an edge of the other across the merged layer, closer than the
// width rule, measured corner to corner where the two edges do not overlap along their length.
// Each side is taken as checked on its own, and a layer's width rule is never above its
// spacing rule, so a pair of edges of one side is left out.
fn necks(
    layer: usize,
    rule: &LayerRule,
    left: &Side,
    right: &Side,
    along: (i64, i64),
    faults: &mut Vec<SeamFault>,
) {
    if left.regions[layer].is_empty() || right.regions[layer].is_empty() {
        return;
    }
    let limit = rule.width as i128 * rule.width as i128;
    let mut union: Option<Region> = None;
    for (lower_side, upper_side) in [(left, right), (right, left)] {
        let uppers = &upper_side.edges[layer].upper;
        for lower in &lower_side.edges[layer].lower {
            // Upper edges of the same direction above it, closer than the width rule
            let first = uppers.partition_point(|upper| {
                (upper.vertical, upper.level) <= (lower.vertical, lower.level)
            });
            for upper in &uppers[first..] {
                let across = upper.level - lower.level;
                if upper.vertical != lower.vertical || across >= rule.width {
                    break;
                }

                // Along the seam, the pair must reach the part that this check reports
                let (first_along, last_along) = if lower.vertical {
                    (lower.low.min(upper.low), lower.high.max(upper.high))
                } else {
                    (lower.level, upper.level)
                };
                if first_along >= along.1 || last_along < along.0 {
                    continue;
                }
                let apart = gap(lower.low, lower.high, upper.low, upper.high).max(0);
                let squared = |apart: i64| (across as i128).pow(2) + (apart as i128).pow(2);
                if squared(apart) >= limit {
                    continue;
                }

                // What is left of each edge once the two sides merge
                for low_part in lower.kept(&upper_side.regions[layer]) {
                    for high_part in upper.kept(&lower_side.regions[layer]) {
                        let apart = gap(low_part.0, low_part.1, high_part.0, high_part.1);
                        let distance = squared(apart.max(0));
                        if distance >= limit {
                            continue;
                        }

                        // Between the closest points the merged layer must run unbroken
                        let closest = if apart < 0 {
                            (low_part.0.max(high_part.0), low_part.1.min(high_part.1))
                        } else if low_part.1 <= high_part.0 {
                            (low_part.1, high_part.0)
                        } else {
                            (high_part.1, low_part.0)
                        };
                        let between = lower.rect((lower.level, upper.level), closest);
                        let union = union.get_or_insert_with(|| {
                            left.regions[layer].union(&right.regions[layer])
                        });
                        if !filled(union, &between) {
                            continue;
                        }
                        faults.push(SeamFault {
                            fault: Fault::Width {
                                layer,
                                width: (distance as f64).sqrt().floor() as i64,
                                left_owns: true,
                                right_owns: true,
                            },
                            across: (between.left + between.right).div_euclid(2),
                            along: between.bottom,
                            along_end: between.top,
                        });
                    }
                }
            }
        }
    }
}

fn implants(left: &[Region], right: &[Region], faults: &mut Vec<SeamFault>) {
    for nsdm_on_left in [true, false] {
        let (n_side, p_side) = if nsdm_on_left {
            (left, right)
        } else {
            (right, left)
        };
        let n = &n_side[NSDM];
        let p = &p_side[PSDM];
        if n.is_empty() || p.is_empty() {
            continue;
        }
        let overlap = n.intersection(p);
        if overlap.is_empty() {
            continue;
        }

        // An overlap that either cell holds on its own is not the seam's
        let own = n_side[NSDM]
            .intersection(&n_side[PSDM])
            .union(&p_side[NSDM].intersection(&p_side[PSDM]));
        let new = overlap.difference(&own);
        let Some(bounds) = new.bbox() else {
            continue;
        };
        let diffusion = left[DIFFUSION].union(&right[DIFFUSION]);
        let reach = |region: &Region, on_left: bool| {
            let touching: Vec<Rect> = region
                .rects()
                .into_iter()
                .filter(|rect| rect.touches(&bounds))
                .collect();
            if on_left {
                touching.iter().map(|rect| rect.right).max().unwrap_or(0)
            } else {
                touching.iter().map(|rect| -rect.left).max().unwrap_or(0)
            }
        };
        faults.push(SeamFault {
            fault: Fault::Implant {
                nsdm_on_left,
                depth: bounds.width(),
                length: bounds.height(),
                on_diffusion: !new.intersection(&diffusion).is_empty(),
                nsdm_reach: reach(n, nsdm_on_left),
                psdm_reach: reach(p, !nsdm_on_left),
            },
            across: bounds.left,
            along: bounds.bottom,
            along_end: bounds.top,
        });
    }
}

// The span along the seam of the side's shapes that cross the line at one rail
fn rail_span(region: &Region, on_left: bool, line: i64) -> Option<(i64, i64)> {
    let spans: Vec<(i64, i64)> = region
        .rects()
        .into_iter()
        .filter(|rect| {
            if on_left {
                rect.left < 0 && rect.right >= 0
            } else {
                rect.left <= 0 && rect.right > 0
            }
        })
        .map(|rect| (rect.bottom, rect.top))
        .collect();
    geometry::merge_spans(spans)
        .into_iter()
        .find(|&(low, high)| low <= line && line <= high)
}

fn rail_faults(
    layer: usize,
    lines: RailLines,
    left: &Region,
    right: &Region,
    faults: &mut Vec<SeamFault>,
) {
    for (rail, line) in [(Rail::Bottom, lines.bottom), (Rail::Top, lines.top)] {
        let left_span = rail_span(left, true, line);
        let right_span = rail_span(right, false, line);
        if left_span == right_span {
            continue;
        }
        let along = [left_span, right_span]
            .iter()
            .flatten()
            .map(|span| span.0)
            .min()
            .unwrap_or(line);
        faults.push(SeamFault {
            fault: Fault::Rail {
                layer,
                rail,
                left: left_span,
                right: right_span,
            },
            across: 0,
            along,
            along_end: along,
        });
    }
}

/// The worst fault of each rule, in rule order.
pub fn worst_of_each_rule(mut faults: Vec<SeamFault>) -> Vec<SeamFault> {
    faults.sort_by_key(|fault| {
        (
            fault.rule_key(),
            fault.severity(),
            fault.along,
            fault.across,
        )
    });
    faults.dedup_by_key(|fault| fault.rule_key());
    faults
}
