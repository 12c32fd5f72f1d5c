// Well taps and tap reach

use std::collections::HashMap;
use std::path::Path;

use formats::{GdsIndex, GdsLayer};
use geometry::{Rect, Region};
use technology::{CifOperation, CifRule, MagicTech, Tap, TapReach, TechError};

use crate::finding::{micrometres, place};
use crate::shapes::layer_regions;
use crate::{completes_a_tenth, Finding, InputError, Report};

/// The CIF layer of style gdsii that holds deep nwell, which standard cells never draw.
const DEEP_NWELL: &str = "DNWELL";

/// The drawn layers that the Magic types below are read from, by their names in style gdsii.
struct Layers {
    diff: GdsLayer,
    tap: GdsLayer,
    contact: GdsLayer,
    li: GdsLayer,
    nsdm: GdsLayer,
    psdm: GdsLayer,
    nwell: GdsLayer,
    poly: GdsLayer,
    deep_nwell: GdsLayer,
    pnp_marker: GdsLayer,
}

impl Layers {
    fn read(tech: &MagicTech) -> Result<Layers, TechError> {
        Ok(Layers {
            diff: tech.gds_layer("DIFF")?,
            tap: tech.gds_layer("TAP")?,
            contact: tech.gds_layer("CONT")?,
            li: tech.gds_layer("LI")?,
            nsdm: tech.gds_layer("NSDM")?,
            psdm: tech.gds_layer("PSDM")?,
            nwell: tech.gds_layer("NWELL")?,
            poly: tech.gds_layer("POLY")?,
            deep_nwell: tech.gds_layer(DEEP_NWELL)?,
            pnp_marker: tech.gds_layer("PNPID")?,
        })
    }
}

/// The Magic types that the reach blocks of style drc start from or cut by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum MagicType {
    Nwell,
    Pnp,
    DeepNwell,
    PtapContact,
    NtapContact,
    Ndiff,
    Pdiff,
}

impl MagicType {
    /// The type that a name of style drc stands for, high-voltage types with their own kind.
    fn named(name: &str) -> Option<MagicType> {
        match name {
            "nwell" => Some(MagicType::Nwell),
            "pnp" => Some(MagicType::Pnp),
            "dnwell" => Some(MagicType::DeepNwell),
            "psc" | "mvpsc" => Some(MagicType::PtapContact),
            "nsc" | "mvnsc" => Some(MagicType::NtapContact),
            "*ndiff" | "*mvndiff" => Some(MagicType::Ndiff),
            "*pdiff" | "*mvpdiff" => Some(MagicType::Pdiff),
            _ => None,
        }
    }
}

/// The types of one subject, read from its drawn layers as Magic's cifinput style sky130 reads them.
struct Types {
    nwell: Region,
    pnp: Region,
    deep_nwell: Region,
    ptap_contact: Region,
    ntap_contact: Region,
    ndiff: Region,
    pdiff: Region,
    /// Drawn NWELL, which is nwell and pnp together.
    all_nwell: Region,
}

impl Types {
    fn read(drawn: &HashMap<GdsLayer, Region>, layers: &Layers) -> Types {
        let empty = Region::new();
        let layer = |name: GdsLayer| drawn.get(&name).unwrap_or(&empty);
        let all_nwell = layer(layers.nwell).clone();

        // A tap licon counts only under li1, as in pscbase and nscbase
        let active = layer(layers.diff).union(layer(layers.tap));
        let contact = layer(layers.contact)
            .intersection(layer(layers.li))
            .intersection(&active);
        let ptap_contact = contact
            .intersection(layer(layers.psdm))
            .difference(&all_nwell);
        let ntap_contact = contact
            .intersection(layer(layers.nsdm))
            .intersection(&all_nwell);

        // Diffusion of the devices, gates taken away
        let ndiff = layer(layers.diff)
            .intersection(layer(layers.nsdm))
            .difference(&all_nwell)
            .difference(layer(layers.poly));
        let pdiff = layer(layers.diff)
            .intersection(layer(layers.psdm))
            .intersection(&all_nwell)
            .difference(layer(layers.poly));

        Types {
            nwell: all_nwell.difference(layer(layers.pnp_marker)),
            pnp: all_nwell.intersection(layer(layers.pnp_marker)),
            deep_nwell: layer(layers.deep_nwell).clone(),
            ptap_contact,
            ntap_contact,
            ndiff,
            pdiff,
            all_nwell,
        }
    }

    fn get(&self, kind: MagicType) -> &Region {
        match kind {
            MagicType::Nwell => &self.nwell,
            MagicType::Pnp => &self.pnp,
            MagicType::DeepNwell => &self.deep_nwell,
            MagicType::PtapContact => &self.ptap_contact,
            MagicType::NtapContact => &self.ntap_contact,
            MagicType::Ndiff => &self.ndiff,
            MagicType::Pdiff => &self.pdiff,
        }
    }
}

/// A name in a block of style drc: a Magic type, or an earlier block by its place in `Plan::blocks`.
#[derive(Clone, Copy, Debug)]
enum Source {
    Type(MagicType),
    Block(usize),
}

#[derive(Clone, Debug)]
enum Step {
    Grow(i64),
    And(Vec<Source>),
    AndNot(Vec<Source>),
}

#[derive(Clone, Debug)]
struct Block {
    sources: Vec<Source>,
    steps: Vec<Step>,
}

/// The blocks of style drc that the reach and missing layers need, each after those it names.
#[derive(Default)]
struct Plan {
    blocks: Vec<Block>,
    places: HashMap<String, usize>,
}

impl Plan {
    fn source(
        &mut self,
        name: &str,
        tech: &MagicTech,
        trail: &mut Vec<String>,
    ) -> Result<Source, InputError> {
        if let Some(kind) = MagicType::named(name) {
            return Ok(Source::Type(kind));
        }
        if let Some(&place) = self.places.get(name) {
            return Ok(Source::Block(place));
        }
        if trail.iter().any(|earlier| earlier == name) {
            return Err(InputError(format!(
                "style drc of the tech file builds {name} from itself"
            )));
        }
        let block = tech.cif_drc_block(name).map_err(|error| match error {
            TechError::MissingEntry { .. } => InputError(format!(
                "{error}, and icsieve wells does not read {name} as a Magic type"
            )),
            other => InputError::from(other),
        })?;

        trail.push(name.to_string());
        let mut sources = Vec::new();
        for source in &block.sources {
            sources.push(self.source(source, tech, trail)?);
        }
        let mut steps = Vec::new();
        for step in &block.steps {
            steps.push(match &step.operation {
                CifOperation::Grow(distance) => Step::Grow(*distance),
                CifOperation::And(names) => Step::And(self.sources(names, tech, trail)?),
                CifOperation::AndNot(names) => Step::AndNot(self.sources(names, tech, trail)?),
            });
        }
        trail.pop();

        self.blocks.push(Block { sources, steps });
        self.places.insert(name.to_string(), self.blocks.len() - 1);
        Ok(Source::Block(self.blocks.len() - 1))
    }

    fn sources(
        &mut self,
        names: &[String],
        tech: &MagicTech,
        trail: &mut Vec<String>,
    ) -> Result<Vec<Source>, InputError> {
        names
            .iter()
            .map(|name| self.source(name, tech, trail))
            .collect()
    }

    fn place(&self, name: &str) -> usize {
        self.places[name]
    }

    /// Every block's layer for one subject, in the order of `blocks`.
    fn evaluate(&self, types: &Types) -> Vec<Region> {
        let mut values: Vec<Region> = Vec::with_capacity(self.blocks.len());
        for block in &self.blocks {
            let start = union_of(&block.sources, types, &values);
            let value = apply(&block.steps, start, types, &values);
            values.push(value);
        }
        values
    }
}

fn union_of(sources: &[Source], types: &Types, values: &[Region]) -> Region {
    sources
        .iter()
        .fold(Region::new(), |union, source| match source {
            Source::Type(kind) => union.union(types.get(*kind)),
            Source::Block(place) => union.union(&values[*place]),
        })
}

fn apply(steps: &[Step], start: Region, types: &Types, values: &[Region]) -> Region {
    steps.iter().fold(start, |region, step| match step {
        Step::Grow(distance) => region.sized(*distance, *distance),
        Step::And(sources) => region.intersection(&union_of(sources, types, values)),
        Step::AndNot(sources) => region.difference(&union_of(sources, types, values)),
    })
}

/// One tap reach, ready to apply to each subject.
struct Reach {
    tap: Tap,
    rule: CifRule,
    grown_nm: i64,
    reach: usize,
    missing: usize,
    /// The largest grow step, by which the reach goes on growing to measure a distance.
    step_nm: i64,
    /// The well mask that follows the last grow step.
    mask: Vec<Step>,
}

impl Reach {
    fn new(reach: TapReach, plan: &mut Plan, tech: &MagicTech) -> Result<Reach, InputError> {
        let mut trail = Vec::new();
        plan.source(&reach.missing.name, tech, &mut trail)?;
        let reach_place = plan.place(&reach.reach.name);
        let missing_place = plan.place(&reach.missing.name);

        // The reach grows at least once, as tap_reach makes sure
        let steps = &plan.blocks[reach_place].steps;
        let after_last_grow = steps
            .iter()
            .rposition(|step| matches!(step, Step::Grow(_)))
            .map_or(0, |last| last + 1);
        let step_nm = steps
            .iter()
            .filter_map(|step| match step {
                Step::Grow(distance) => Some(*distance),
                _ => None,
            })
            .max()
            .unwrap_or(0);
        Ok(Reach {
            tap: reach.tap,
            grown_nm: reach.reach.grown_nm(),
            rule: reach.rule,
            reach: reach_place,
            missing: missing_place,
            step_nm,
            mask: steps[after_last_grow..].to_vec(),
        })
    }
}

/// Words for the findings of one kind of tap.
struct Words {
    diffusion: &'static str,
    tap: &'static str,
    article: &'static str,
    well: &'static str,
}

fn words(tap: Tap) -> Words {
    match tap {
        Tap::P => Words {
            diffusion: "ndiff",
            tap: "p-tap",
            article: "a",
            well: "outside nwell",
        },
        Tap::N => Words {
            diffusion: "pdiff",
            tap: "n-tap",
            article: "an",
            well: "inside nwell",
        },
    }
}

/// What wells found, and the top structures that were no subjects.
pub struct WellsRun {
    pub report: Report,
    /// Top structures that place nothing, such as the cells of a library.
    pub lone: Vec<String>,
}

/// Checks the arrangements of a GDS file for diffusion beyond tap reach and nwells without a tap.
///
/// The subjects are the top structures that place at least one other structure. A lone cell is
/// not checked, since a cell is tapped by the taps of its row.
pub fn check_wells(path: &Path, tech: &MagicTech) -> Result<WellsRun, InputError> {
    let layers = Layers::read(tech)?;
    let mut plan = Plan::default();
    let reaches = [
        Reach::new(tech.tap_reach(Tap::P)?, &mut plan, tech)?,
        Reach::new(tech.tap_reach(Tap::N)?, &mut plan, tech)?,
    ];
    let nwell_rule = tech.cif_rule("nwell_missing_tap")?;

    let file = formats::read_gds(path)?;
    let lookup = file.index();
    let (arrangements, lone): (Vec<usize>, Vec<usize>) = file
        .top_structures()
        .into_iter()
        .partition(|&index| lookup.references_in(index).next().is_some());
    let mut report = Report::default();
    for (number, &index) in arrangements.iter().enumerate() {
        let name = &file.cells[index].name;
        let drawn = drawn_layers(&lookup, &file.cells[index].name, index, path)?;
        let types = Types::read(&drawn, &layers);
        if let Some(bounds) = types.deep_nwell.bbox() {
            return Err(InputError(format!(
                "{}: {name} draws deep nwell ({DEEP_NWELL} {}) from {}, which icsieve wells does not handle, since standard cells never draw it",
                path.display(),
                layers.deep_nwell,
                place(bounds.left, bounds.bottom)
            )));
        }
        report.subjects += 1;

        let values = plan.evaluate(&types);
        let window = drawn
            .values()
            .filter_map(Region::bbox)
            .reduce(|first, second| first.bounding(&second));
        for reach in &reaches {
            check_reach(name, reach, &values, &types, window, &mut report);
        }
        check_nwell_taps(name, &nwell_rule, &types, &mut report);
        if completes_a_tenth(number + 1, arrangements.len()) {
            eprintln!(
                "icsieve wells: checked {} of {} arrangements",
                number + 1,
                arrangements.len()
            );
        }
    }
    let lone = lone
        .into_iter()
        .map(|index| file.cells[index].name.clone())
        .collect();
    Ok(WellsRun { report, lone })
}

/// The drawn shapes of a structure and all it places, merged by layer.
fn drawn_layers(
    lookup: &GdsIndex,
    name: &str,
    index: usize,
    path: &Path,
) -> Result<HashMap<GdsLayer, Region>, InputError> {
    let shapes = lookup
        .flattened(index)
        .map_err(|reason| InputError(format!("{}: {reason}", path.display())))?;
    layer_regions(name, &shapes)
        .map_err(|InputError(reason)| InputError(format!("{}: {reason}", path.display())))
}

fn check_reach(
    subject: &str,
    reach: &Reach,
    values: &[Region],
    types: &Types,
    window: Option<Rect>,
    report: &mut Report,
) {
    let missing = values[reach.missing].components();
    if missing.is_empty() {
        return;
    }
    let distances = match window {
        Some(bounds) => measure(reach, &missing, values, types, bounds),
        None => vec![None; missing.len()],
    };
    let words = words(reach.tap);
    for (piece, distance) in missing.iter().zip(distances) {
        let Some(bounds) = piece.bbox() else {
            continue;
        };
        let corner = lower_left(piece);
        let size = format!(
            "{} by {} um of {}",
            micrometres(bounds.width()),
            micrometres(bounds.height()),
            words.diffusion
        );
        let (measured, required, cause) = match distance {
            Some(distance) => (
                format!(
                    "{} {} um from the nearest {} licon",
                    words.diffusion,
                    micrometres(distance),
                    words.tap
                ),
                format!("within {} um", micrometres(reach.grown_nm)),
                format!(
                    "{size} has no {} licon under li1 within reach {}",
                    words.tap, words.well
                ),
            ),
            None => (
                format!("no {} in reach", words.tap),
                format!(
                    "{} {} licon within {} um",
                    words.article,
                    words.tap,
                    micrometres(reach.grown_nm)
                ),
                format!(
                    "{size} has no {} licon under li1 that can reach it {}",
                    words.tap, words.well
                ),
            ),
        };
        report.findings.push(Finding {
            subject: subject.to_string(),
            place: place(corner.0, corner.1),
            rule: reach.rule.rule.clone(),
            measured,
            required,
            cause,
        });
    }
}

/// How far each piece lies from the nearest tap licon, or None where no tap can reach it.
///
/// The reach goes on growing by its largest step with its well mask after each step, within the
/// subject's bounds widened by the reach, so a distance is measured only through the region that
/// the reach may grow through. The last step is then narrowed to the least grow that covers the
/// piece, so the distance is that of the piece's farthest point.
fn measure(
    reach: &Reach,
    pieces: &[Region],
    values: &[Region],
    types: &Types,
    bounds: Rect,
) -> Vec<Option<i64>> {
    let mut distances = vec![None; pieces.len()];
    if reach.step_nm <= 0 {
        return distances;
    }
    let margin = reach.grown_nm + reach.step_nm;
    let window = Region::from_rect(bounds.grown(margin, margin));
    let grow = |region: &Region, distance: i64| {
        apply(&reach.mask, region.sized(distance, distance), types, values).intersection(&window)
    };

    let mut region = values[reach.reach].clone();
    let mut travelled = reach.grown_nm;
    let mut pending: Vec<usize> = (0..pieces.len()).collect();
    while !pending.is_empty() {
        let next = grow(&region, reach.step_nm);
        let (covered, open): (Vec<usize>, Vec<usize>) = pending
            .into_iter()
            .partition(|&number| next.covers(&pieces[number]));
        for number in covered {
            let (mut low, mut high) = (1, reach.step_nm);
            while low < high {
                let middle = low + (high - low) / 2;
                if grow(&region, middle).covers(&pieces[number]) {
                    high = middle;
                } else {
                    low = middle + 1;
                }
            }
            distances[number] = Some(travelled + low);
        }
        pending = open;
        if next == region {
            break;
        }
        region = next;
        travelled += reach.step_nm;
    }
    distances
}

fn check_nwell_taps(subject: &str, rule: &CifRule, types: &Types, report: &mut Report) {
    for nwell in types.all_nwell.components() {
        if !nwell.intersection(&types.ntap_contact).is_empty() {
            continue;
        }
        let Some(bounds) = nwell.bbox() else {
            continue;
        };
        let corner = lower_left(&nwell);
        report.findings.push(Finding {
            subject: subject.to_string(),
            place: place(corner.0, corner.1),
            rule: rule.rule.clone(),
            measured: "nwell with no n-tap".to_string(),
            required: "an n-tap licon under li1 in every nwell".to_string(),
            cause: format!(
                "this nwell of {} by {} um holds no n-tap licon under li1",
                micrometres(bounds.width()),
                micrometres(bounds.height())
            ),
        });
    }
}

/// The lowest corner of a region, the leftmost where several are lowest.
fn lower_left(region: &Region) -> (i64, i64) {
    region
        .rects()
        .first()
        .map(|rect| (rect.left, rect.bottom))
        .unwrap_or_default()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parts_split_at_corners_and_join_along_edges() {
        let region = Region::from_rects([
            Rect::new(0, 0, 10, 10),
            Rect::new(10, 10, 20, 20),
            Rect::new(5, 20, 15, 30),
            Rect::new(100, 0, 110, 10),
        ]);
        let parts = region.components();
        assert_eq!(parts.len(), 3, "{parts:?}");
        assert_eq!(parts[0], Region::from_rect(Rect::new(0, 0, 10, 10)));
        assert_eq!(parts[1], Region::from_rect(Rect::new(100, 0, 110, 10)));
        assert_eq!(
            parts[2],
            Region::from_rects([Rect::new(10, 10, 20, 20), Rect::new(5, 20, 15, 30)])
        );
        assert_eq!(lower_left(&parts[2]), (10, 10));
    }

    #[test]
    fn a_ring_is_one_piece() {
        let outer = Region::from_rect(Rect::new(0, 0, 30, 30));
        let ring = outer.difference(&Region::from_rect(Rect::new(10, 10, 20, 20)));
        assert_eq!(ring.components().len(), 1);
        assert!(Region::new().components().is_empty());
    }
}
