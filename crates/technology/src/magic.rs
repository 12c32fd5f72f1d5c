// Magic technology file reader

use std::collections::BTreeMap;
use std::path::Path;

use formats::GdsLayer;

use crate::devices::{read_extract_devices, read_type_places, ExtractDevice, Places};
use crate::paths::default_tech_path;
use crate::rules::{divide_exactly, RuleBook, RuleStatement};
use crate::TechError;

/// Layer map, grid and DRC rule values read from a Magic tech file.
///
/// A `drc` section distance is in internal units divided by that section's `scalefactor`,
/// and one internal unit is the gdsii style's `scalefactor` in that style's unit, so
/// `width allnwell 840` with `scalefactor 10` here and `scalefactor 10 nanometers` there
/// is 840 / 10 * 10 nm = 840 nm.
/// The `cifwidth`, `cifspacing` and `cifmaxwidth` distances are in the unit of the CIF
/// style that `cifstyle` names (nanometres for a `nanometers` style).
/// Areas are kept apart. `rule_nm` never returns an area, and
/// `area_rule_nm2` gives the `area` statements in square nanometres.
#[derive(Clone, Debug)]
pub struct MagicTech {
    origin: String,
    layers: BTreeMap<String, (GdsLayer, usize)>,
    grid_nm: i64,
    first_grows: Vec<(String, String, i64, usize)>,
    rules: RuleBook,
    areas: RuleBook,
    resistances: Vec<Resistance>,
    devices: Vec<ExtractDevice>,
    type_places: Option<BTreeMap<String, Places>>,
    cif_styles: Vec<CifStyleText>,
    drc_lines: Vec<Line>,
}

/// The CIF layer of style gdsii that writes the standard-cell area.
const STANDARD_CELL_LAYER: &str = "STDCELL";

impl MagicTech {
    /// Read and parse a tech file.
    pub fn read(path: &Path) -> Result<MagicTech, TechError> {
        let text = std::fs::read_to_string(path).map_err(|source| TechError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        MagicTech::parse(&text, &path.display().to_string())
    }

    /// Read the tech file that `PDK_ROOT` and `PDK` name.
    pub fn read_default() -> Result<MagicTech, TechError> {
        MagicTech::read(&default_tech_path()?)
    }

    /// Parse tech file text; `origin` names it in errors.
    pub fn parse(text: &str, origin: &str) -> Result<MagicTech, TechError> {
        let lines = logical_lines(text, origin)?;
        let sections = split_sections(lines, origin)?;
        let cifoutput = only_section(&sections, "cifoutput", origin)?;
        let drc = only_section(&sections, "drc", origin)?;

        let styles = read_cif_styles(cifoutput, origin)?;
        let gdsii = gdsii_style(&styles, origin)?;
        let layers = layer_map(gdsii, origin)?;

        let scale = gdsii.scale.ok_or_else(|| TechError::MissingEntry {
            origin: origin.to_string(),
            what: "scalefactor in cifoutput style gdsii".to_string(),
        })?;
        let (gridlimit, gridlimit_line) =
            gdsii.gridlimit.ok_or_else(|| TechError::MissingEntry {
                origin: origin.to_string(),
                what: "gridlimit in cifoutput style gdsii".to_string(),
            })?;
        let grid_nm = gridlimit
            .checked_mul(scale.unit_angstrom)
            .and_then(|angstrom| divide_exactly(angstrom, ANGSTROM_PER_NM))
            .ok_or_else(|| TechError::Garbled {
                origin: origin.to_string(),
                line: gridlimit_line,
                reason: "gridlimit is not a whole number of nanometres".to_string(),
                text: format!("gridlimit {gridlimit}"),
            })?;

        let mut first_grows = Vec::new();
        for grow in &gdsii.grows {
            let nm = divide_exactly(grow.distance * scale.unit_angstrom, ANGSTROM_PER_NM)
                .ok_or_else(|| TechError::MissingEntry {
                    origin: origin.to_string(),
                    what: format!("a whole-nanometre grow of layer {}", grow.layer),
                })?;
            first_grows.push((grow.layer.clone(), grow.sources.clone(), nm, grow.line));
        }

        let internal_angstrom = scale.factor * scale.unit_angstrom;
        let mut reader = DrcReader {
            origin,
            styles: &styles,
            internal_angstrom,
            scalefactor: None,
            cif_unit_angstrom: None,
            drc_styles: 0,
            rules: RuleBook::new(origin, "nm"),
            areas: RuleBook::new(origin, "nm^2"),
        };
        for line in &drc.lines {
            reader.read(line)?;
        }

        // Extraction values, when the file has an extract section
        let (resistances, devices) = match sections.iter().find(|section| section.name == "extract")
        {
            Some(_) => {
                let extract = only_section(&sections, "extract", origin)?;
                (
                    read_resistances(extract, origin)?,
                    read_extract_devices(extract, origin)?,
                )
            }
            None => (Vec::new(), Vec::new()),
        };

        // Input types, when the file has a cifinput section and a standard-cell area
        let marker = layers.get(STANDARD_CELL_LAYER).map(|(layer, _)| *layer);
        let type_places = match (
            sections.iter().find(|section| section.name == "cifinput"),
            marker,
        ) {
            (Some(_), Some(marker)) => Some(read_type_places(
                only_section(&sections, "cifinput", origin)?,
                origin,
                marker,
            )?),
            _ => None,
        };

        // Style lines and drc lines, for the readers of layer blocks
        let cif_styles = styles
            .iter()
            .map(|style| CifStyleText {
                name: style.name.clone(),
                header: style.header.clone(),
                unit_angstrom: style.scale.map(|scale| scale.unit_angstrom),
                lines: style.lines.clone(),
            })
            .collect();

        Ok(MagicTech {
            origin: origin.to_string(),
            layers,
            grid_nm,
            first_grows,
            rules: reader.rules,
            areas: reader.areas,
            resistances,
            devices,
            type_places,
            cif_styles,
            drc_lines: drc.lines.clone(),
        })
    }

    /// GDS layer and datatype of a CIF layer name in style gdsii.
    pub fn gds_layer(&self, name: &str) -> Result<GdsLayer, TechError> {
        self.layers
            .get(name)
            .map(|(layer, _)| *layer)
            .ok_or_else(|| TechError::MissingLayer {
                origin: self.origin.clone(),
                name: name.to_string(),
            })
    }

    /// Every CIF layer name of style gdsii with its GDS pair.
    pub fn layers(&self) -> Vec<(&str, GdsLayer)> {
        self.layers
            .iter()
            .map(|(name, (layer, _))| (name.as_str(), *layer))
            .collect()
    }

    /// Manufacturing grid in nanometres.
    /// First grow step, in nanometres, of the gdsii layer block `layer NAME SOURCES`.
    ///
    /// NPC, for example, is drawn as the poly contacts (`pc`) grown by this distance.
    pub fn cif_first_grow(&self, layer: &str, sources: &str) -> Result<i64, TechError> {
        let found: Vec<_> = self
            .first_grows
            .iter()
            .filter(|(name, from, _, _)| name == layer && from == sources)
            .collect();
        let (_, _, first, _) = found.first().ok_or_else(|| TechError::MissingEntry {
            origin: self.origin.clone(),
            what: format!("grow of layer {layer} from {sources} in cifoutput style gdsii"),
        })?;
        if found.iter().any(|(_, _, distance, _)| distance != first) {
            return Err(TechError::ConflictingRule {
                origin: self.origin.clone(),
                name: format!("grow of layer {layer} from {sources}"),
                unit: "nm",
                values: found
                    .iter()
                    .map(|(_, _, distance, line)| ("grow".to_string(), *distance, *line))
                    .collect(),
            });
        }
        Ok(*first)
    }

    pub fn grid_nm(&self) -> i64 {
        self.grid_nm
    }

    /// The distance of a rule in nanometres, when all its statements agree.
    pub fn rule_nm(&self, name: &str) -> Result<i64, TechError> {
        self.rules
            .unique(name, None)
            .map_err(|error| self.explain_area(name, error))
    }

    /// The distance of a rule from statements of one kind only, such as `spacing`.
    pub fn rule_nm_of_kind(&self, name: &str, kind: &str) -> Result<i64, TechError> {
        self.rules.unique(name, Some(kind))
    }

    /// The distance of a rule from the statements whose message begins with `start`.
    pub fn rule_with_message(&self, name: &str, start: &str) -> Result<i64, TechError> {
        self.rules.unique_with_message(name, start)
    }

    /// Distinct (statement kind, nanometres) pairs of a rule, in file order.
    pub fn rule_values(&self, name: &str) -> Vec<(String, i64)> {
        self.rules.values(name)
    }

    /// Every distance statement of a rule.
    pub fn rule_statements(&self, name: &str) -> &[RuleStatement] {
        self.rules.statements(name)
    }

    /// Names that carry a distance.
    pub fn rule_names(&self) -> Vec<&str> {
        self.rules.names()
    }

    /// The area of an `area` rule in square nanometres, when all its statements agree.
    pub fn area_rule_nm2(&self, name: &str) -> Result<i64, TechError> {
        self.areas.unique(name, None)
    }

    /// Every area statement of a rule.
    pub fn area_statements(&self, name: &str) -> &[RuleStatement] {
        self.areas.statements(name)
    }

    /// Sheet resistance in ohms per square that the default extract style gives a type, such as `allli`.
    pub fn sheet_resistance_ohm(&self, type_name: &str) -> Result<f64, TechError> {
        self.resistance(ResistanceKind::Sheet, type_name)
    }

    /// Resistance in ohms of one cut that the default extract style gives a contact type, such as `mcon`.
    pub fn contact_resistance_ohm(&self, type_name: &str) -> Result<f64, TechError> {
        self.resistance(ResistanceKind::Contact, type_name)
    }

    /// The `device` lines of the default extract style, in file order.
    pub fn extract_devices(&self) -> Result<&[ExtractDevice], TechError> {
        if self.devices.is_empty() {
            return Err(TechError::MissingEntry {
                origin: self.origin.clone(),
                what: "device line in the default extract style".to_string(),
            });
        }
        Ok(&self.devices)
    }

    /// Where the default cifinput style can read a Magic type: under the standard-cell area
    /// (the GDS pair of CIF layer STDCELL in style gdsii), elsewhere, or both.
    pub fn type_places(&self, type_name: &str) -> Result<Places, TechError> {
        let places = self
            .type_places
            .as_ref()
            .ok_or_else(|| TechError::MissingEntry {
                origin: self.origin.clone(),
                what: format!(
                    "cifinput section, or CIF layer {STANDARD_CELL_LAYER} in style gdsii"
                ),
            })?;
        places
            .get(type_name)
            .copied()
            .ok_or_else(|| TechError::MissingEntry {
                origin: self.origin.clone(),
                what: format!("layer {type_name} in the default cifinput style"),
            })
    }

    fn resistance(&self, kind: ResistanceKind, type_name: &str) -> Result<f64, TechError> {
        let found: Vec<&Resistance> = self
            .resistances
            .iter()
            .filter(|entry| entry.kind == kind && entry.types.iter().any(|name| name == type_name))
            .collect();
        match found[..] {
            [entry] => Ok(entry.milliohm as f64 / 1000.0),
            [] => Err(TechError::MissingEntry {
                origin: self.origin.clone(),
                what: format!(
                    "{} {type_name} in the default extract style",
                    kind.keyword()
                ),
            }),
            [first, second, ..] => Err(TechError::ConflictingRule {
                origin: self.origin.clone(),
                name: format!("{} {type_name}", kind.keyword()),
                unit: "mOhm",
                values: vec![
                    (kind.keyword().to_string(), first.milliohm, first.line),
                    (kind.keyword().to_string(), second.milliohm, second.line),
                ],
            }),
        }
    }

    /// The name that errors give the file.
    pub(crate) fn origin(&self) -> &str {
        &self.origin
    }

    /// The cifoutput styles of a name, in file order.
    pub(crate) fn cif_styles_named<'a>(
        &'a self,
        name: &'a str,
    ) -> impl Iterator<Item = &'a CifStyleText> {
        self.cif_styles
            .iter()
            .filter(move |style| style.name == name)
    }

    /// The lines of the drc section, every style and variant together.
    pub(crate) fn drc_lines(&self) -> &[Line] {
        &self.drc_lines
    }

    fn explain_area(&self, name: &str, error: TechError) -> TechError {
        match error {
            TechError::MissingRule {
                origin, name: rule, ..
            } if self.areas.contains(name) => TechError::MissingRule {
                origin,
                name: rule,
                reason: "carries only an area, read by area_rule_nm2".to_string(),
            },
            other => other,
        }
    }
}

pub(crate) const ANGSTROM_PER_NM: i64 = 10;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum ResistanceKind {
    Sheet,
    Contact,
}

impl ResistanceKind {
    fn keyword(self) -> &'static str {
        match self {
            ResistanceKind::Sheet => "resist",
            ResistanceKind::Contact => "contact",
        }
    }
}

/// One `resist` or `contact` line: milliohms per square or per cut.
#[derive(Clone, Debug)]
struct Resistance {
    kind: ResistanceKind,
    types: Vec<String>,
    milliohm: i64,
    line: usize,
}

/// Reads the `resist` and `contact` lines of the first extract style that apply to its default variant.
fn read_resistances(section: &Section, origin: &str) -> Result<Vec<Resistance>, TechError> {
    let mut resistances = Vec::new();
    for line in default_style_lines(section, origin, "extract")? {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        match words[..] {
            // A type marked None is no electrical node
            ["resist", _, "None"] => {}
            ["resist", types, value, ..] | ["contact", types, value] => {
                let kind = if words[0] == "resist" {
                    ResistanceKind::Sheet
                } else {
                    ResistanceKind::Contact
                };
                let types = types.split('/').next().unwrap_or(types);
                let milliohm = value
                    .parse::<i64>()
                    .ok()
                    .filter(|value| *value > 0)
                    .ok_or_else(|| {
                        line.garbled(
                            origin,
                            format!(
                                "{} value is not a positive whole number of milliohms",
                                kind.keyword()
                            ),
                        )
                    })?;
                resistances.push(Resistance {
                    kind,
                    types: types
                        .split(',')
                        .map(|name| name.trim_matches(|c| c == '(' || c == ')').to_string())
                        .collect(),
                    milliohm,
                    line: line.number,
                });
            }
            _ => {}
        }
    }
    Ok(resistances)
}

/// The lines of a section's first style that apply to that style's default variant.
///
/// Magic reads with the first style unless told otherwise, and a `variants` line limits the lines
/// after it to the variants that it lists, `()` being the style's plain name and `*` all of them.
pub(crate) fn default_style_lines<'a>(
    section: &'a Section,
    origin: &str,
    what: &str,
) -> Result<Vec<&'a Line>, TechError> {
    let mut lines = Vec::new();
    let mut styles = 0;
    let mut applies = true;
    for line in &section.lines {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        match words[..] {
            ["style", ..] => {
                styles += 1;
                applies = true;
            }
            _ if styles != 1 => {}
            ["variants", ..] => {
                let listed = words[1..].join("");
                applies = listed == "*" || listed.split(',').any(|variant| variant == "()");
            }
            _ if applies => lines.push(line),
            _ => {}
        }
    }
    if styles == 0 {
        return Err(TechError::MissingEntry {
            origin: origin.to_string(),
            what: format!("style in the {what} section"),
        });
    }
    Ok(lines)
}

#[derive(Clone, Debug)]
pub(crate) struct Line {
    pub(crate) number: usize,
    pub(crate) text: String,
}

impl Line {
    pub(crate) fn garbled(&self, origin: &str, reason: impl Into<String>) -> TechError {
        TechError::Garbled {
            origin: origin.to_string(),
            line: self.number,
            reason: reason.into(),
            text: self.text.trim().to_string(),
        }
    }
}

// Join continuations and drop comments
fn logical_lines(text: &str, origin: &str) -> Result<Vec<Line>, TechError> {
    let mut lines = Vec::new();
    let mut pending: Option<Line> = None;
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_end();
        let (body, continued) = match trimmed.strip_suffix('\\') {
            Some(body) => (body, true),
            None => (trimmed, false),
        };
        match pending.as_mut() {
            Some(line) => {
                line.text.push(' ');
                line.text.push_str(body);
            }
            None => {
                let start = body.trim_start();
                if start.is_empty() || start.starts_with('#') {
                    continue;
                }
                pending = Some(Line {
                    number: index + 1,
                    text: body.to_string(),
                });
            }
        }
        if !continued {
            lines.extend(pending.take());
        }
    }
    match pending {
        Some(line) => Err(line.garbled(origin, "continuation at the end of the file")),
        None => Ok(lines),
    }
}

pub(crate) struct Section {
    name: String,
    header: Line,
    lines: Vec<Line>,
}

fn split_sections(lines: Vec<Line>, origin: &str) -> Result<Vec<Section>, TechError> {
    let mut sections = Vec::new();
    let mut current: Option<Section> = None;
    for line in lines {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        match current.as_mut() {
            None => {
                if words.len() != 1 {
                    return Err(line.garbled(origin, "expected a section name alone on its line"));
                }
                current = Some(Section {
                    name: words[0].to_string(),
                    header: line,
                    lines: Vec::new(),
                });
            }
            Some(_) if words == ["end"] => sections.extend(current.take()),
            Some(section) => section.lines.push(line),
        }
    }
    match current {
        Some(section) => Err(section.header.garbled(origin, "section has no end line")),
        None => Ok(sections),
    }
}

fn only_section<'a>(
    sections: &'a [Section],
    name: &str,
    origin: &str,
) -> Result<&'a Section, TechError> {
    let mut found = sections.iter().filter(|section| section.name == name);
    let first = found.next().ok_or_else(|| TechError::MissingEntry {
        origin: origin.to_string(),
        what: format!("{name} section"),
    })?;
    match found.next() {
        Some(second) => Err(second
            .header
            .garbled(origin, format!("second {name} section"))),
        None => Ok(first),
    }
}

#[derive(Clone, Copy, Debug)]
struct Scale {
    factor: i64,
    unit_angstrom: i64,
}

#[derive(Debug)]
struct CifStyle {
    name: String,
    header: Line,
    scale: Option<Scale>,
    gridlimit: Option<(i64, usize)>,
    calma: Vec<(String, GdsLayer, usize)>,
    grows: Vec<FirstGrow>,
    lines: Vec<Line>,
}

/// The lines of one cifoutput style after its header.
#[derive(Clone, Debug)]
pub(crate) struct CifStyleText {
    pub(crate) name: String,
    pub(crate) header: Line,
    /// Angstroms in one unit of the style's distances, from its scalefactor line.
    pub(crate) unit_angstrom: Option<i64>,
    pub(crate) lines: Vec<Line>,
}

/// The first grow step of a layer block, in the style's distance unit.
#[derive(Debug)]
struct FirstGrow {
    layer: String,
    sources: String,
    distance: i64,
    line: usize,
}

// Read style, scalefactor, gridlimit, layer and calma lines
//
// Of the layer operations only the first grow of each block is read.
// The others (and-not, squares, bridge and the rest) are not.
fn read_cif_styles(section: &Section, origin: &str) -> Result<Vec<CifStyle>, TechError> {
    let mut styles: Vec<CifStyle> = Vec::new();
    let mut block: Option<(String, bool)> = None;
    let mut sources = String::new();
    let mut grown = false;
    for line in &section.lines {
        let words: Vec<&str> = line.text.split_whitespace().collect();
        if words[0] == "style" {
            let name = words
                .get(1)
                .ok_or_else(|| line.garbled(origin, "style without a name"))?;
            styles.push(CifStyle {
                name: name.to_string(),
                header: line.clone(),
                scale: None,
                gridlimit: None,
                calma: Vec::new(),
                grows: Vec::new(),
                lines: Vec::new(),
            });
            block = None;
            continue;
        }
        let style = styles
            .last_mut()
            .ok_or_else(|| line.garbled(origin, "cifoutput line before the first style"))?;
        style.lines.push(line.clone());
        match words[0] {
            "scalefactor" => {
                if style.scale.is_some() {
                    return Err(line.garbled(origin, "second scalefactor in one style"));
                }
                style.scale = Some(parse_scalefactor(&words, line, origin)?);
            }
            "gridlimit" => {
                let value = match words.as_slice() {
                    [_, value] => positive_integer(value),
                    _ => None,
                };
                let value = value.ok_or_else(|| {
                    line.garbled(origin, "gridlimit needs one positive whole number")
                })?;
                style.gridlimit = Some((value, line.number));
            }
            "layer" | "templayer" => {
                let name = words
                    .get(1)
                    .ok_or_else(|| line.garbled(origin, "layer without a name"))?;
                block = Some((name.to_string(), false));
                sources = words
                    .get(2..)
                    .map(|rest| rest.join(" "))
                    .unwrap_or_default();
                grown = false;
            }
            "grow" | "shrink" => {
                let (name, _) = block
                    .as_ref()
                    .ok_or_else(|| line.garbled(origin, "grow or shrink line outside a layer"))?;
                let distance = match words.as_slice() {
                    [_, value] => positive_integer(value),
                    _ => None,
                };
                let distance = distance.ok_or_else(|| {
                    line.garbled(origin, "grow and shrink need one positive whole number")
                })?;
                if words[0] == "grow" && !grown {
                    style.grows.push(FirstGrow {
                        layer: name.clone(),
                        sources: sources.clone(),
                        distance,
                        line: line.number,
                    });
                    grown = true;
                }
            }
            "calma" => {
                let (name, seen) = block
                    .as_mut()
                    .ok_or_else(|| line.garbled(origin, "calma line outside a layer"))?;
                if *seen {
                    return Err(line.garbled(origin, "second calma line in one layer"));
                }
                let pair = match words.as_slice() {
                    [_, layer, datatype] => {
                        layer.parse::<i16>().ok().zip(datatype.parse::<i16>().ok())
                    }
                    _ => None,
                };
                let (layer, datatype) = pair
                    .ok_or_else(|| line.garbled(origin, "calma needs a GDS layer and datatype"))?;
                if layer < 0 || datatype < 0 {
                    return Err(line.garbled(origin, "negative GDS layer or datatype"));
                }
                *seen = true;
                style
                    .calma
                    .push((name.clone(), GdsLayer::new(layer, datatype), line.number));
            }
            _ => {}
        }
    }
    Ok(styles)
}

fn parse_scalefactor(words: &[&str], line: &Line, origin: &str) -> Result<Scale, TechError> {
    let factor = words
        .get(1)
        .and_then(|word| positive_integer(word))
        .ok_or_else(|| line.garbled(origin, "scalefactor needs a positive whole number"))?;
    let unit_angstrom = match &words[2..] {
        [] => 100,
        ["nanometers"] => 10,
        ["angstroms"] => 1,
        _ => return Err(line.garbled(origin, "scalefactor unit is not nanometers or angstroms")),
    };
    Ok(Scale {
        factor,
        unit_angstrom,
    })
}

fn gdsii_style<'a>(styles: &'a [CifStyle], origin: &str) -> Result<&'a CifStyle, TechError> {
    let mut found = styles.iter().filter(|style| style.name == "gdsii");
    let first = found.next().ok_or_else(|| TechError::MissingEntry {
        origin: origin.to_string(),
        what: "cifoutput style gdsii".to_string(),
    })?;
    match found.next() {
        Some(second) => Err(second
            .header
            .garbled(origin, "second cifoutput style gdsii")),
        None => Ok(first),
    }
}

fn layer_map(
    style: &CifStyle,
    origin: &str,
) -> Result<BTreeMap<String, (GdsLayer, usize)>, TechError> {
    let mut layers: BTreeMap<String, (GdsLayer, usize)> = BTreeMap::new();
    for (name, layer, line) in &style.calma {
        match layers.get(name) {
            Some((first, first_line)) if first != layer => {
                return Err(TechError::ConflictingLayer {
                    origin: origin.to_string(),
                    name: name.clone(),
                    first: (*first, *first_line),
                    second: (*layer, *line),
                });
            }
            Some(_) => {}
            None => {
                layers.insert(name.clone(), (*layer, *line));
            }
        }
    }
    Ok(layers)
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Measure {
    Distance,
    Area,
}

#[derive(Clone, Copy)]
struct RuleShape {
    /// Index of the value among the operands after the keyword.
    value_index: usize,
    measure: Measure,
    cif: bool,
    /// A maximum width of zero means the layer must be empty and carries no distance.
    zero_is_presence: bool,
}

fn rule_shape(keyword: &str) -> Option<RuleShape> {
    let shape = |value_index, measure, cif, zero_is_presence| RuleShape {
        value_index,
        measure,
        cif,
        zero_is_presence,
    };
    match keyword {
        "width" | "notch" | "off_grid" => Some(shape(1, Measure::Distance, false, false)),
        "maxwidth" => Some(shape(1, Measure::Distance, false, true)),
        "spacing" | "surround" | "overhang" | "extend" | "edge" | "edge4way" => {
            Some(shape(2, Measure::Distance, false, false))
        }
        "widespacing" => Some(shape(3, Measure::Distance, false, false)),
        "area" => Some(shape(1, Measure::Area, false, false)),
        "cifwidth" => Some(shape(1, Measure::Distance, true, false)),
        "cifmaxwidth" => Some(shape(1, Measure::Distance, true, true)),
        "cifspacing" => Some(shape(2, Measure::Distance, true, false)),
        "cifarea" => Some(shape(1, Measure::Area, true, false)),
        _ => None,
    }
}

struct DrcReader<'a> {
    origin: &'a str,
    styles: &'a [CifStyle],
    internal_angstrom: i64,
    scalefactor: Option<i64>,
    cif_unit_angstrom: Option<i64>,
    drc_styles: usize,
    rules: RuleBook,
    areas: RuleBook,
}

impl DrcReader<'_> {
    fn read(&mut self, line: &Line) -> Result<(), TechError> {
        let origin = self.origin;
        let tokens = magic_tokens(&line.text);
        let keyword = tokens[0].text.as_str();
        match keyword {
            "style" => {
                self.drc_styles += 1;
                if self.drc_styles > 1 {
                    return Err(line.garbled(origin, "a second drc style is not read"));
                }
            }
            "scalefactor" => {
                let value = match tokens.as_slice() {
                    [_, value] if !value.quoted => positive_integer(&value.text),
                    _ => None,
                };
                let value = value.ok_or_else(|| {
                    line.garbled(origin, "scalefactor needs one positive whole number")
                })?;
                self.scalefactor = Some(value);
            }
            "cifstyle" => {
                let name = match tokens.as_slice() {
                    [_, name] => name.text.as_str(),
                    _ => return Err(line.garbled(origin, "cifstyle needs one style name")),
                };
                let style = self
                    .styles
                    .iter()
                    .find(|style| style.name == name)
                    .ok_or_else(|| line.garbled(origin, "cifstyle names no cifoutput style"))?;
                let scale = style.scale.ok_or_else(|| {
                    line.garbled(origin, "the named cifoutput style has no scalefactor")
                })?;
                self.cif_unit_angstrom = Some(scale.unit_angstrom);
            }
            "variants" => {}
            "stepsize" => {
                if !matches!(tokens.as_slice(), [_, value] if positive_integer(&value.text).is_some())
                {
                    return Err(line.garbled(origin, "stepsize needs one positive whole number"));
                }
            }
            "angles" => {
                let angle = tokens.get(2).filter(|token| !token.quoted);
                if angle
                    .and_then(|token| token.text.parse::<i64>().ok())
                    .is_none()
                {
                    return Err(line.garbled(origin, "angles needs a whole number of degrees"));
                }
                self.mark_unvalued(&tokens);
            }
            "rect_only" | "exact_overlap" | "no_overlap" | "rectangle" => {
                self.mark_unvalued(&tokens)
            }
            _ => match rule_shape(keyword) {
                Some(shape) => self.read_rule(line, &tokens, shape)?,
                None => return Err(line.garbled(origin, "unknown drc statement")),
            },
        }
        Ok(())
    }

    fn read_rule(
        &mut self,
        line: &Line,
        tokens: &[Token],
        shape: RuleShape,
    ) -> Result<(), TechError> {
        let origin = self.origin;
        let (message, operands) = match tokens.split_last() {
            Some((last, rest)) if last.quoted => (last.text.clone(), &rest[1..]),
            _ => return Err(line.garbled(origin, "rule has no message in double quotes")),
        };
        if operands.iter().any(|token| token.quoted) {
            return Err(line.garbled(origin, "quoted text before the message"));
        }
        let raw_text = operands
            .get(shape.value_index)
            .ok_or_else(|| line.garbled(origin, "rule has too few operands"))?;
        let raw: i64 = raw_text.text.parse().map_err(|_| {
            line.garbled(
                origin,
                format!("value `{}` is not a whole number", raw_text.text),
            )
        })?;
        if shape.measure == Measure::Area {
            let horizon = operands
                .get(shape.value_index + 1)
                .ok_or_else(|| line.garbled(origin, "area rule has no horizon"))?;
            if horizon.text.parse::<i64>().is_err() {
                return Err(line.garbled(
                    origin,
                    format!("horizon `{}` is not a whole number", horizon.text),
                ));
            }
        }
        if raw < 0 {
            return Err(line.garbled(origin, "negative value"));
        }
        if raw == 0 && shape.zero_is_presence {
            self.mark_unvalued(tokens);
            return Ok(());
        }

        let value = self.convert(line, raw, shape)?;
        let Some(name) = single_rule_name(&message).map(str::to_string) else {
            return Ok(());
        };
        let statement = RuleStatement {
            kind: tokens[0].text.clone(),
            value,
            line: line.number,
            operands: operands[..shape.value_index]
                .iter()
                .map(|token| token.text.clone())
                .collect(),
            message,
        };
        match shape.measure {
            Measure::Distance => self.rules.record(&name, statement),
            Measure::Area => self.areas.record(&name, statement),
        }
        Ok(())
    }

    fn mark_unvalued(&mut self, tokens: &[Token]) {
        let message = tokens.last().filter(|token| token.quoted);
        if let Some(name) = message.and_then(|token| single_rule_name(&token.text)) {
            self.rules.mark_unvalued(name);
        }
    }

    // Scale a value to nanometres, or square nanometres for an area
    fn convert(&self, line: &Line, raw: i64, shape: RuleShape) -> Result<i64, TechError> {
        let origin = self.origin;
        let (numerator, denominator) = if shape.cif {
            let unit = self
                .cif_unit_angstrom
                .ok_or_else(|| line.garbled(origin, "cif rule before the cifstyle line"))?;
            (unit, ANGSTROM_PER_NM)
        } else {
            let scalefactor = self
                .scalefactor
                .ok_or_else(|| line.garbled(origin, "rule before the drc scalefactor line"))?;
            (self.internal_angstrom, scalefactor * ANGSTROM_PER_NM)
        };
        let converted = match shape.measure {
            Measure::Distance => raw
                .checked_mul(numerator)
                .and_then(|value| divide_exactly(value, denominator)),
            Measure::Area => raw
                .checked_mul(numerator * numerator)
                .and_then(|value| divide_exactly(value, denominator * denominator)),
        };
        converted.ok_or_else(|| line.garbled(origin, "value is not a whole number of nanometres"))
    }
}

pub(crate) struct Token {
    pub(crate) text: String,
    pub(crate) quoted: bool,
}

// Split on blanks, keeping quoted text whole
//
// A quote left open runs to the end of the line, as Magic reads it. The kit has such a
// line (`rect_only ... "MiM cap must be rectangular (capm.7)`).
pub(crate) fn magic_tokens(text: &str) -> Vec<Token> {
    let mut tokens = Vec::new();
    let mut characters = text.chars().peekable();
    while let Some(&character) = characters.peek() {
        if character.is_whitespace() {
            characters.next();
            continue;
        }
        if character == '"' {
            characters.next();
            let quoted: String = characters.by_ref().take_while(|&c| c != '"').collect();
            tokens.push(Token {
                text: quoted,
                quoted: true,
            });
            continue;
        }
        let mut word = String::new();
        while let Some(&c) = characters.peek() {
            if c.is_whitespace() {
                break;
            }
            word.push(c);
            characters.next();
        }
        tokens.push(Token {
            text: word,
            quoted: false,
        });
    }
    tokens
}

/// The rule name in a message's closing parentheses, when it holds exactly one.
pub(crate) fn single_rule_name(message: &str) -> Option<&str> {
    let body = message.trim_end().strip_suffix(')')?;
    let open = body.rfind('(')?;
    let name = body[open + 1..].trim();
    let first = name.chars().next()?;
    let allowed = |c: char| c.is_ascii_alphanumeric() || matches!(c, '.' | '/' | '_' | '-');
    if first.is_ascii_alphanumeric() && name.chars().all(allowed) {
        Some(name)
    } else {
        None
    }
}

pub(crate) fn positive_integer(text: &str) -> Option<i64> {
    text.parse::<i64>().ok().filter(|value| *value > 0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rule_name_alone_in_parentheses() {
        assert_eq!(
            single_rule_name("N-well width < %d (nwell.1)"),
            Some("nwell.1")
        );
        assert_eq!(single_rule_name("x (diff/tap.3) "), Some("diff/tap.3"));
        assert_eq!(single_rule_name("x (licon.9 + psdm.5a)"), None);
        assert_eq!(single_rule_name("x (nwell.5a, 7)"), None);
        assert_eq!(single_rule_name("x (P+ poly.1a)"), None);
        assert_eq!(single_rule_name("no name"), None);
        assert_eq!(single_rule_name("x ()"), None);
    }

    #[test]
    fn open_quote_runs_to_line_end() {
        let tokens = magic_tokens("rect_only *mimcap \"MiM cap (capm.7)");
        assert_eq!(tokens.len(), 3);
        assert!(tokens[2].quoted);
        assert_eq!(tokens[2].text, "MiM cap (capm.7)");
    }

    #[test]
    fn tabs_separate_words() {
        let tokens = magic_tokens("\tcalma\t64 20");
        let words: Vec<&str> = tokens.iter().map(|token| token.text.as_str()).collect();
        assert_eq!(words, ["calma", "64", "20"]);
    }
}
