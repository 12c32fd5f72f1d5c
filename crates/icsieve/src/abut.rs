// Cells placed side by side and stacked

use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use formats::{Cell, GdsFile, GdsIndex, Reference, Shape};
use geometry::{Point, Rect, Region};

use crate::seam::{
    check_seam, worst_of_each_rule, Fault, Group, Rail, RailLines, SeamFault, SeamRules, Side, FAR,
};
use crate::shapes::layer_regions;
use crate::{completes_a_tenth, micrometres, place, Finding, InputError, Report};

/// A library cell in its own frame, the lower left corner of its areaid.standardc box at the origin.
#[derive(Clone, Debug)]
pub struct LibraryCell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    /// One region for each rule layer.
    pub regions: Vec<Region>,
    /// The structure as read with its SREFs, then every structure that it places at any depth.
    /// Each SREF's parent is left at 0, since the writer numbers the structures.
    pub hierarchy: Vec<(Cell, Vec<Reference>)>,
    /// The corner of its areaid.standardc box.
    pub frame: Point,
}

/// Mirrored about the y axis or not, as a placer flips a cell within its row.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flip {
    North,
    FlippedNorth,
}

impl Flip {
    pub const BOTH: [Flip; 2] = [Flip::North, Flip::FlippedNorth];

    fn name(self) -> &'static str {
        match self {
            Flip::North => "N",
            Flip::FlippedNorth => "FN",
        }
    }

    // The same flip in a row turned upside down
    fn flipped_row_name(self) -> &'static str {
        match self {
            Flip::North => "FS",
            Flip::FlippedNorth => "S",
        }
    }

    // The cell's own edge that lies to the right once placed
    fn right_edge(self) -> &'static str {
        match self {
            Flip::North => "right",
            Flip::FlippedNorth => "left",
        }
    }

    fn left_edge(self) -> &'static str {
        match self {
            Flip::North => "left",
            Flip::FlippedNorth => "right",
        }
    }
}

/// The site that every cell must fill a whole number of.
#[derive(Clone, Debug)]
pub struct Site {
    pub width: i64,
    pub height: i64,
}

/// What abut found, and what it placed and counted.
pub struct AbutRun {
    pub report: Report,
    pub cells: usize,
    pub other_heights: Vec<String>,
    pub side_seams: usize,
    pub side_checks: usize,
    pub stackings: usize,
    pub window_checks: usize,
}

/// Reads the expected cells from GDS files, each by its structure name.
pub fn load_cells(
    files: &[PathBuf],
    expected: &[String],
    rules: &SeamRules,
) -> Result<Vec<LibraryCell>, InputError> {
    let mut loaded: Vec<GdsFile> = Vec::new();
    for file in files {
        eprintln!("icsieve abut: reading {}", file.display());
        loaded.push(formats::read_gds(file)?);
    }
    let lookups: Vec<GdsIndex> = loaded.iter().map(GdsFile::index).collect();
    let mut cells = Vec::with_capacity(expected.len());
    for name in expected {
        let found = loaded.iter().enumerate().find_map(|(number, file)| {
            file.cells_named(name)
                .next()
                .map(|(index, _)| (number, index))
        });
        let Some((number, index)) = found else {
            return Err(InputError(format!(
                "no structure {name} in {}",
                files
                    .iter()
                    .map(|file| file.display().to_string())
                    .collect::<Vec<_>>()
                    .join(", ")
            )));
        };
        let lookup = &lookups[number];
        let shapes = lookup
            .flattened(index)
            .map_err(|message| InputError(format!("{}: {message}", files[number].display())))?;
        cells.push(library_cell(
            name,
            hierarchy(&loaded[number], lookup, index),
            &shapes,
            rules,
        )?);
    }
    Ok(cells)
}

/// A structure with its SREFs, then each structure that it places at any depth, once.
///
/// Flattening has already refused a name that the file lacks and a structure that places itself.
fn hierarchy(file: &GdsFile, lookup: &GdsIndex, top: usize) -> Vec<(Cell, Vec<Reference>)> {
    let mut order = vec![top];
    let mut next = 0;
    while next < order.len() {
        for reference in lookup.references_in(order[next]) {
            if let Some(child) = lookup.first_named(&reference.child) {
                if !order.contains(&child) {
                    order.push(child);
                }
            }
        }
        next += 1;
    }
    order
        .into_iter()
        .map(|index| {
            let references = lookup
                .references_in(index)
                .map(|reference| Reference {
                    parent: 0,
                    ..reference.clone()
                })
                .collect();
            (file.cells[index].clone(), references)
        })
        .collect()
}

fn library_cell(
    name: &str,
    hierarchy: Vec<(Cell, Vec<Reference>)>,
    shapes: &[(formats::GdsLayer, Shape)],
    rules: &SeamRules,
) -> Result<LibraryCell, InputError> {
    let drawn = layer_regions(name, shapes)?;
    let region_of = |layers: &[formats::GdsLayer]| {
        layers
            .iter()
            .filter_map(|layer| drawn.get(layer))
            .fold(Region::new(), |union, region| union.union(region))
    };

    // Frame from areaid.standardc
    let Some(frame) = region_of(&[rules.standard_cell]).bbox() else {
        return Err(InputError(format!(
            "{name} has no areaid.standardc ({}) to give its frame",
            rules.standard_cell
        )));
    };
    let mut regions = Vec::with_capacity(rules.layers.len());
    for rule in &rules.layers {
        regions.push(region_of(&rule.layers).translated(-frame.left, -frame.bottom));
    }
    Ok(LibraryCell {
        name: name.to_string(),
        width: frame.width(),
        height: frame.height(),
        regions,
        hierarchy,
        frame: Point::new(frame.left, frame.bottom),
    })
}

impl LibraryCell {
    /// The cell's regions with the cell flipped within its frame.
    fn placed(&self, flip: Flip) -> Vec<Region> {
        match flip {
            Flip::North => self.regions.clone(),
            Flip::FlippedNorth => self
                .regions
                .iter()
                .map(|region| region.mirrored_x(0).translated(self.width, 0))
                .collect(),
        }
    }
}

fn clip(region: &Region, rect: Rect) -> Region {
    region.intersection(&Region::from_rect(rect))
}

// Interned sides, each kept once however many cells share it
#[derive(Default)]
struct Sides {
    ids: HashMap<Side, usize>,
    sides: Vec<Side>,
}

impl Sides {
    fn intern(&mut self, side: Side) -> usize {
        if let Some(&id) = self.ids.get(&side) {
            return id;
        }
        let id = self.sides.len();
        self.ids.insert(side.clone(), id);
        self.sides.push(side);
        id
    }
}

// Runs a check on every item with a fixed number of threads, keeping the results that hold faults
fn in_parallel<T: Sync>(
    items: &[T],
    jobs: usize,
    check: impl Fn(&T) -> Vec<SeamFault> + Sync,
) -> Vec<(usize, Vec<SeamFault>)> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<(usize, Vec<SeamFault>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| loop {
                let start = next.fetch_add(256, Ordering::Relaxed);
                if start >= items.len() {
                    break;
                }
                let end = (start + 256).min(items.len());
                let batch: Vec<(usize, Vec<SeamFault>)> = (start..end)
                    .map(|index| (index, check(&items[index])))
                    .filter(|(_, faults)| !faults.is_empty())
                    .collect();
                if !batch.is_empty() {
                    results.lock().unwrap().extend(batch);
                }
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _)| *index);
    results
}

// How far each layer reaches past any edge of any cell
fn crossings(row: &[&LibraryCell], layers: usize) -> Vec<i64> {
    (0..layers)
        .map(|layer| {
            row.iter()
                .filter_map(|cell| {
                    let bounds = cell.regions[layer].bbox()?;
                    Some(
                        [
                            -bounds.left,
                            bounds.right - cell.width,
                            -bounds.bottom,
                            bounds.top - cell.height,
                        ]
                        .into_iter()
                        .max()
                        .unwrap_or(0)
                        .max(0),
                    )
                })
                .max()
                .unwrap_or(0)
        })
        .collect()
}

// The regions of one group, cut to a rectangle and moved; other layers left empty
fn group_side(
    rules: &SeamRules,
    placed: &[Region],
    group: Group,
    cut: Rect,
    shift: (i64, i64),
    transpose: bool,
) -> Side {
    let mut regions = vec![Region::new(); rules.layers.len()];
    for layer in group.layers() {
        let region = clip(&placed[layer], cut).translated(shift.0, shift.1);
        regions[layer] = if transpose {
            transposed(&region)
        } else {
            region
        };
    }
    Side::new(rules, regions)
}

/// Places every cell beside every cell and stacks every pair across both rails.
pub fn check_abut(
    cells: &[LibraryCell],
    site: &Site,
    rules: &SeamRules,
    jobs: usize,
) -> Result<AbutRun, InputError> {
    // Row cells, one site high
    let mut other_heights = Vec::new();
    let mut row: Vec<&LibraryCell> = Vec::new();
    for cell in cells {
        if cell.width % site.width != 0 || cell.width == 0 {
            return Err(InputError(format!(
                "{} is {} um wide, not a whole number of {} um sites",
                cell.name,
                micrometres(cell.width),
                micrometres(site.width)
            )));
        }
        if cell.height == site.height {
            row.push(cell);
        } else {
            other_heights.push(cell.name.clone());
        }
    }
    let mut rules = rules.clone();
    rules.crossing = crossings(&row, rules.layers.len());

    let mut findings = Vec::new();
    let (side_seams, side_checks) = side_by_side(&row, site, &rules, jobs, &mut findings);
    let (stackings, window_checks) = stacked(&row, site, &rules, jobs, &mut findings);
    findings.sort_by(|a: &Finding, b: &Finding| {
        (&a.subject, &a.rule, &a.place).cmp(&(&b.subject, &b.rule, &b.place))
    });
    Ok(AbutRun {
        report: Report {
            findings,
            subjects: side_seams + stackings,
        },
        cells: row.len(),
        other_heights,
        side_seams,
        side_checks,
        stackings,
        window_checks,
    })
}

// Side-by-side seams: the left cell's right edge against the right cell's left edge
fn side_by_side(
    row: &[&LibraryCell],
    site: &Site,
    rules: &SeamRules,
    jobs: usize,
    findings: &mut Vec<Finding>,
) -> (usize, usize) {
    let lines = RailLines {
        bottom: 0,
        top: site.height,
    };
    let started = std::time::Instant::now();
    let mut checks = 0;
    let mut seam_faults: HashMap<(usize, Flip, usize, Flip), Vec<SeamFault>> = HashMap::new();
    for group in Group::all(rules) {
        let depth = rules.depth(group);

        // Each cell's edges, kept once however many cells share them
        let mut sides = Sides::default();
        let mut right_edges = HashMap::new();
        let mut left_edges = HashMap::new();
        for (number, cell) in row.iter().enumerate() {
            for flip in Flip::BOTH {
                let placed = cell.placed(flip);
                let right_cut = Rect::new(cell.width - depth, -FAR, cell.width + depth, FAR);
                let right = group_side(rules, &placed, group, right_cut, (-cell.width, 0), false);
                let left = group_side(
                    rules,
                    &placed,
                    group,
                    Rect::new(-depth, -FAR, depth, FAR),
                    (0, 0),
                    false,
                );
                right_edges.insert((number, flip), sides.intern(right));
                left_edges.insert((number, flip), sides.intern(left));
            }
        }

        // Each distinct pair of edges once
        let mut pairs: Vec<(usize, usize)> = right_edges
            .values()
            .flat_map(|&left| left_edges.values().map(move |&right| (left, right)))
            .collect();
        pairs.sort();
        pairs.dedup();
        checks += pairs.len();
        let failing: HashMap<(usize, usize), Vec<SeamFault>> =
            in_parallel(&pairs, jobs, |&(left, right)| {
                check_seam(
                    rules,
                    &sides.sides[left],
                    &sides.sides[right],
                    group,
                    Some(lines),
                    (-FAR, FAR),
                )
            })
            .into_iter()
            .map(|(index, faults)| (pairs[index], faults))
            .collect();
        if failing.is_empty() {
            continue;
        }

        // The seams whose pair of edges failed
        for (&(left_number, left_flip), &left) in &right_edges {
            for (&(right_number, right_flip), &right) in &left_edges {
                if let Some(faults) = failing.get(&(left, right)) {
                    seam_faults
                        .entry((left_number, left_flip, right_number, right_flip))
                        .or_default()
                        .extend(faults.iter().cloned());
                }
            }
        }
    }
    for ((left_number, left_flip, right_number, right_flip), faults) in seam_faults {
        let seam = SideSeam {
            left: row[left_number],
            left_flip,
            right: row[right_number],
            right_flip,
        };
        for fault in worst_of_each_rule(faults) {
            findings.push(seam.finding(&fault, rules));
        }
    }
    eprintln!(
        "icsieve abut: side by side, {checks} distinct pairs of edges in {:.2} s",
        started.elapsed().as_secs_f64()
    );
    (4 * row.len() * row.len(), checks)
}

struct SideSeam<'a> {
    left: &'a LibraryCell,
    left_flip: Flip,
    right: &'a LibraryCell,
    right_flip: Flip,
}

impl SideSeam<'_> {
    fn finding(&self, fault: &SeamFault, rules: &SeamRules) -> Finding {
        let ends = Ends {
            first: (&self.left.name, self.left_flip.right_edge()),
            second: (&self.right.name, self.right_flip.left_edge()),
        };
        let (rule, measured, required, cause) = describe(fault, rules, &ends, "the seam");
        Finding {
            subject: format!(
                "{}|{} {}|{}",
                self.left.name,
                self.right.name,
                self.left_flip.name(),
                self.right_flip.name()
            ),
            place: place(self.left.width + fault.across, fault.along),
            rule,
            measured,
            required,
            cause,
        }
    }
}

// The two cells of a seam with the edge of each that meets it: left first, then right
struct Ends<'a> {
    first: (&'a str, &'a str),
    second: (&'a str, &'a str),
}

// How far a shape lies from its cell's edge, in words
fn extent(cell: &str, layer: &str, edge: &str, reach: i64) -> String {
    match reach.cmp(&0) {
        std::cmp::Ordering::Less => format!(
            "{cell} {layer} stops {} um inside its {edge} edge",
            micrometres(-reach)
        ),
        std::cmp::Ordering::Equal => format!("{cell} {layer} ends at its {edge} edge"),
        std::cmp::Ordering::Greater => format!(
            "{cell} {layer} reaches {} um past its {edge} edge",
            micrometres(reach)
        ),
    }
}

fn describe(
    fault: &SeamFault,
    rules: &SeamRules,
    ends: &Ends,
    across: &str,
) -> (String, String, String, String) {
    let (first, first_edge) = ends.first;
    let (second, second_edge) = ends.second;
    match &fault.fault {
        Fault::Spacing {
            layer,
            distance,
            left_reach,
            right_reach,
        } => {
            let rule = &rules.layers[*layer];
            let measured = if *distance == 0 {
                format!("{} corners touch across {across}", rule.name)
            } else {
                format!(
                    "{} gap {} um across {across}",
                    rule.name,
                    micrometres(*distance)
                )
            };

            // Beside a shape that reaches the edge, a shape that stops short is at fault. Between
            // two that stop short, each that keeps less than half the spacing clear is at fault.
            let first_words = extent(first, rule.name, first_edge, *left_reach);
            let second_words = extent(second, rule.name, second_edge, *right_reach);
            let half_clear = |reach: i64| -2 * reach >= rule.space;
            let at_fault = match (*left_reach >= 0, *right_reach >= 0) {
                (true, false) => (false, true),
                (false, true) => (true, false),
                _ => (!half_clear(*left_reach), !half_clear(*right_reach)),
            };
            let cause = match at_fault {
                (true, false) => first_words,
                (false, true) => second_words,
                _ if first_words == second_words => first_words,
                _ => format!("{first_words}, and {second_words}"),
            };
            (
                rule.space_rule.clone(),
                measured,
                format!("{} um", micrometres(rule.space)),
                cause,
            )
        }
        Fault::Width {
            layer,
            width,
            left_owns,
            right_owns,
        } => {
            let rule = &rules.layers[*layer];
            let owners: Vec<String> = [
                (*left_owns, first, first_edge),
                (*right_owns, second, second_edge),
            ]
            .iter()
            .filter(|(owns, _, _)| *owns)
            .map(|(_, cell, edge)| format!("{cell} {} at its {edge} edge", rule.name))
            .collect();
            (
                rule.width_rule.clone(),
                format!("{} {} um wide at {across}", rule.name, micrometres(*width)),
                format!("{} um", micrometres(rule.width)),
                format!("narrowed by {}", owners.join(" and ")),
            )
        }
        Fault::Implant {
            nsdm_on_left,
            depth,
            length,
            on_diffusion,
            nsdm_reach,
            psdm_reach,
        } => {
            let ((n_cell, n_edge), (p_cell, p_edge)) = if *nsdm_on_left {
                (ends.first, ends.second)
            } else {
                (ends.second, ends.first)
            };
            let on = if *on_diffusion { " on diffusion" } else { "" };
            (
                "nsdm over psdm".to_string(),
                format!(
                    "nsdm of {n_cell} over psdm of {p_cell}{on}, {} um deep and {} um long",
                    micrometres(*depth),
                    micrometres(*length)
                ),
                format!("no overlap across {across}"),
                format!(
                    "{}, {}",
                    extent(n_cell, "nsdm", n_edge, *nsdm_reach),
                    extent(p_cell, "psdm", p_edge, *psdm_reach)
                ),
            )
        }
        Fault::Rail {
            layer,
            rail,
            left,
            right,
        } => {
            let rule = &rules.layers[*layer];
            let rail_name = match rail {
                Rail::Bottom => "bottom rail",
                Rail::Top => "top rail",
            };
            let width = |span: &Option<(i64, i64)>| span.map_or(0, |(low, high)| high - low);
            let words = |cell: &str, edge: &str, span: &Option<(i64, i64)>| match span {
                None => format!("{cell} has no {rail_name} {} at its {edge} edge", rule.name),
                Some((low, high)) => format!(
                    "{cell} {rail_name} {} runs from y = {} to {} um at its {edge} edge",
                    rule.name,
                    micrometres(*low),
                    micrometres(*high)
                ),
            };
            let (narrow, wide) = if width(left) <= width(right) {
                ((first, first_edge, left), (second, right))
            } else {
                ((second, second_edge, right), (first, left))
            };
            (
                "rail".to_string(),
                format!(
                    "{rail_name} {} {} um wide on the {} side of {across}",
                    rule.name,
                    micrometres(width(narrow.2)),
                    narrow.0
                ),
                format!(
                    "{} um from y = {} as on the {} side",
                    micrometres(width(wide.1)),
                    wide.1.map_or("-".to_string(), |span| micrometres(span.0)),
                    wide.0
                ),
                words(narrow.0, narrow.1, narrow.2),
            )
        }
    }
}

// Stacking: a band along one rail, cut into windows of one site
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Occurrence {
    cell: usize,
    flip: Flip,
    column: i64,
}

fn transposed(region: &Region) -> Region {
    Region::from_rects(
        region
            .rects()
            .into_iter()
            .map(|rect| Rect::new(rect.bottom, rect.left, rect.top, rect.right)),
    )
}

// Stacked pairs across the bottom rail and across the top rail
fn stacked(
    row: &[&LibraryCell],
    site: &Site,
    rules: &SeamRules,
    jobs: usize,
    findings: &mut Vec<Finding>,
) -> (usize, usize) {
    let started = std::time::Instant::now();

    // Stackings of the library: a cell over itself and its mirror image are one stacking
    let mut stackings = 0;
    for (number, first) in row.iter().enumerate() {
        let own = (first.width / site.width) as usize;
        stackings += 2 * (2 * own - 1) + 1;
        for second in &row[number + 1..] {
            let columns = own + (second.width / site.width) as usize - 1;
            stackings += 4 * columns;
        }
    }
    stackings *= 2;

    let mut checks = 0;
    for rail in [Rail::Bottom, Rail::Top] {
        let mut stacks: BTreeMap<(usize, Flip, usize, Flip, i64), Vec<SeamFault>> = BTreeMap::new();
        for group in Group::all(rules) {
            let depth = rules.depth(group);
            let margin = group
                .layers()
                .iter()
                .map(|&layer| rules.layers[layer].space)
                .max()
                .unwrap_or(0);

            // Windows with the rail at x = 0 and the cell at x > 0, a site along y
            let mut sides = Sides::default();
            let mut occurrences: BTreeMap<usize, Vec<Occurrence>> = BTreeMap::new();
            for (number, cell) in row.iter().enumerate() {
                for flip in Flip::BOTH {
                    let mut placed = cell.placed(flip);
                    if rail == Rail::Top {
                        placed = placed
                            .iter()
                            .map(|region| region.mirrored_y(0).translated(0, cell.height))
                            .collect();
                    }
                    for column in 0..cell.width / site.width {
                        let start = column * site.width;
                        let cut =
                            Rect::new(start - margin, -depth, start + site.width + margin, depth);
                        let window = group_side(rules, &placed, group, cut, (-start, 0), true);
                        let id = sides.intern(window);
                        occurrences.entry(id).or_default().push(Occurrence {
                            cell: number,
                            flip,
                            column,
                        });
                    }
                }
            }

            // Each unordered pair of distinct windows once, the second one mirrored
            let count = sides.sides.len();
            let pairs: Vec<(usize, usize)> = (0..count)
                .flat_map(|first| (first..count).map(move |second| (first, second)))
                .collect();
            checks += pairs.len();
            let mirrored: Vec<Side> = sides.sides.iter().map(Side::mirrored).collect();
            let failing = in_parallel(&pairs, jobs, |&(first, second)| {
                check_seam(
                    rules,
                    &mirrored[second],
                    &sides.sides[first],
                    group,
                    None,
                    (0, site.width),
                )
            });

            // Gather the faults of each stacking from its windows
            for (index, faults) in failing {
                let (first_id, second_id) = pairs[index];
                for a in &occurrences[&first_id] {
                    for b in &occurrences[&second_id] {
                        if first_id == second_id && a > b {
                            continue;
                        }

                        // Name the earlier cell of the library first
                        let (one, other, mirror) = if a.cell <= b.cell {
                            (a, b, false)
                        } else {
                            (b, a, true)
                        };
                        let key = (
                            one.cell,
                            one.flip,
                            other.cell,
                            other.flip,
                            (one.column - other.column) * site.width,
                        );
                        let entry = stacks.entry(key).or_default();
                        for fault in &faults {
                            let mut fault = fault.clone();
                            fault.along += one.column * site.width;
                            fault.along_end += one.column * site.width;
                            if mirror {
                                fault = mirrored_fault(fault);
                            }
                            entry.push(fault);
                        }
                    }
                }
            }
        }
        for ((one, one_flip, other, other_flip, offset), faults) in stacks {
            let stack = Stack {
                rail,
                first: row[one],
                first_flip: one_flip,
                second: row[other],
                second_flip: other_flip,
                offset,
            };
            for fault in worst_of_each_rule(faults) {
                findings.push(stack.finding(&fault, rules));
            }
        }
    }
    eprintln!(
        "icsieve abut: stacked, {checks} distinct pairs of windows in {:.2} s",
        started.elapsed().as_secs_f64()
    );
    (stackings, checks)
}

// A fault seen from the other side of its seam
fn mirrored_fault(mut fault: SeamFault) -> SeamFault {
    fault.across = -fault.across;
    fault.fault = match fault.fault {
        Fault::Spacing {
            layer,
            distance,
            left_reach,
            right_reach,
        } => Fault::Spacing {
            layer,
            distance,
            left_reach: right_reach,
            right_reach: left_reach,
        },
        Fault::Width {
            layer,
            width,
            left_owns,
            right_owns,
        } => Fault::Width {
            layer,
            width,
            left_owns: right_owns,
            right_owns: left_owns,
        },
        Fault::Implant {
            nsdm_on_left,
            depth,
            length,
            on_diffusion,
            nsdm_reach,
            psdm_reach,
        } => Fault::Implant {
            nsdm_on_left: !nsdm_on_left,
            depth,
            length,
            on_diffusion,
            nsdm_reach,
            psdm_reach,
        },
        rail @ Fault::Rail { .. } => rail,
    };
    fault
}

// Two cells across a shared rail: the first in a row of orientation N, the second in the flipped row
struct Stack<'a> {
    rail: Rail,
    first: &'a LibraryCell,
    first_flip: Flip,
    second: &'a LibraryCell,
    second_flip: Flip,
    offset: i64,
}

impl Stack<'_> {
    fn finding(&self, fault: &SeamFault, rules: &SeamRules) -> Finding {
        // In the window frame the second cell is the left side and the first the right side
        let (edge, rail_words, y) = match self.rail {
            Rail::Bottom => ("bottom", "the bottom rail", fault.across),
            Rail::Top => ("top", "the top rail", self.first.height - fault.across),
        };
        let ends = Ends {
            first: (&self.second.name, edge),
            second: (&self.first.name, edge),
        };
        let (rule, measured, required, cause) = describe(fault, rules, &ends, rail_words);
        Finding {
            subject: format!(
                "{}/{} {}/{} {}",
                self.first.name,
                self.second.name,
                self.first_flip.name(),
                self.second_flip.flipped_row_name(),
                micrometres(self.offset)
            ),
            place: place(fault.along, y),
            rule,
            measured,
            required,
            cause,
        }
    }
}

/// Writes each side-by-side pair as a row of its own between two taps.
///
/// Each row is a structure that places the tap, the left cell, the right cell and the tap again,
/// and the file holds every cell's structure as it was read. The rows are written as they are
/// laid, with a progress line at every tenth of them.
pub fn write_rows(
    path: &Path,
    cells: &[LibraryCell],
    tap: &str,
    site: &Site,
) -> Result<usize, InputError> {
    let Some(tap_cell) = cells.iter().find(|cell| cell.name == tap) else {
        return Err(InputError(format!("the tap {tap} is not one of the cells")));
    };
    let row: Vec<&LibraryCell> = cells
        .iter()
        .filter(|cell| cell.height == site.height)
        .collect();
    if let Some((structure, _)) = cells
        .iter()
        .flat_map(|cell| &cell.hierarchy)
        .find(|(structure, _)| structure.name.starts_with("row_"))
    {
        return Err(InputError(format!(
            "the structure {} clashes with the names of the rows",
            structure.name
        )));
    }

    // The cells as read with what they place, each name once, then the rows
    let mut writer = formats::GdsStreamWriter::create(path, "rows")?;
    let mut written: HashMap<&str, (&str, (&Cell, &[Reference]))> = HashMap::new();
    let mut structures = 0;
    for cell in cells {
        for (structure, references) in &cell.hierarchy {
            if let Some((first, same_name)) = written.get(structure.name.as_str()) {
                if *same_name != (structure, references.as_slice()) {
                    return Err(InputError(format!(
                        "{} and {} each hold a different structure named {}, which one file cannot hold",
                        first, cell.name, structure.name
                    )));
                }
                continue;
            }
            let placed: Vec<Reference> = references
                .iter()
                .map(|reference| Reference {
                    parent: structures,
                    ..reference.clone()
                })
                .collect();
            writer.write(structure, &placed)?;
            written.insert(&structure.name, (&cell.name, (structure, references)));
            structures += 1;
        }
    }
    let place_cell = |parent: usize, cell: &LibraryCell, flip: Flip, x: i64| -> Reference {
        let (origin_x, mirror_x, rotation) = match flip {
            Flip::North => (x - cell.frame.x, false, 0),
            Flip::FlippedNorth => (x + cell.width + cell.frame.x, true, 180),
        };
        Reference {
            parent,
            child: cell.name.clone(),
            origin: Point::new(origin_x, -cell.frame.y),
            mirror_x,
            rotation,
            array: None,
        }
    };
    let total = 4 * row.len() * row.len();
    let mut count = 0;
    let mut references = Vec::with_capacity(4);
    for left in &row {
        for right in &row {
            for left_flip in Flip::BOTH {
                for right_flip in Flip::BOTH {
                    let parent = structures + count;
                    let structure = Cell::new(&format!(
                        "row_{count:06}_{}_{}_{}_{}",
                        left.name,
                        left_flip.name(),
                        right.name,
                        right_flip.name()
                    ));
                    references.clear();
                    let mut x = 0;
                    for (cell, flip) in [
                        (tap_cell, Flip::North),
                        (left, left_flip),
                        (right, right_flip),
                        (tap_cell, Flip::North),
                    ] {
                        references.push(place_cell(parent, cell, flip, x));
                        x += cell.width;
                    }
                    writer.write(&structure, &references)?;
                    count += 1;
                    if completes_a_tenth(count, total) {
                        eprintln!("icsieve abut: wrote {count} of {total} rows");
                    }
                }
            }
        }
    }
    writer.finish()?;
    Ok(count)
}
