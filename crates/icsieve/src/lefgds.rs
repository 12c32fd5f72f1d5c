// LEF abstracts against their layouts

use formats::{GdsLayer, Label, LefMacro, LefSite, Shape};
use geometry::{Point, Rect, Region};
use technology::MagicTech;

use crate::shapes::{layer_regions, lef_polygon, lef_region};
use crate::{micrometres, place, Finding, InputError};

/// The drawn layer and the label layers of one LEF routing layer.
#[derive(Clone, Debug)]
pub struct Metal {
    pub lef: String,
    pub drawn: GdsLayer,
    pub labels: [GdsLayer; 2],
}

/// The GDS layers that lefgds compares with the LEF.
#[derive(Clone, Debug)]
pub struct LefGdsLayers {
    pub standard_cell: GdsLayer,
    pub boundary: GdsLayer,
    pub poly: GdsLayer,
    pub diffusion: GdsLayer,
    pub tap: GdsLayer,
    pub licon: GdsLayer,
    pub mcon: GdsLayer,
    pub metals: Vec<Metal>,
}

impl LefGdsLayers {
    /// li1 and met1 with their text and pin purposes, the layers that join them into nets,
    /// areaid.standardc and the boundary, from the tech file's GDS style.
    pub fn read(tech: &MagicTech) -> Result<LefGdsLayers, InputError> {
        let layer = |name: &str| tech.gds_layer(name).map_err(InputError::from);
        let metal = |lef: &str, cif: &str| -> Result<Metal, InputError> {
            Ok(Metal {
                lef: lef.to_string(),
                drawn: layer(cif)?,
                labels: [layer(&format!("{cif}TXT"))?, layer(&format!("{cif}PIN"))?],
            })
        };
        Ok(LefGdsLayers {
            standard_cell: layer("STDCELL")?,
            boundary: layer("BOUND")?,
            poly: layer("POLY")?,
            diffusion: layer("DIFF")?,
            tap: layer("TAP")?,
            licon: layer("CONT")?,
            mcon: layer("MCON")?,
            metals: vec![metal("li1", "LI")?, metal("met1", "MET1")?],
        })
    }

    fn metal(&self, lef: &str) -> Option<&Metal> {
        self.metals.iter().find(|metal| metal.lef == lef)
    }
}

/// The flat shapes and labels of one cell's layout.
pub struct Layout {
    pub shapes: Vec<(GdsLayer, Shape)>,
    pub labels: Vec<Label>,
}

/// What a cell check found and the pins that it did not check.
#[derive(Debug, Default)]
pub struct CellCheck {
    pub findings: Vec<Finding>,
    pub pins: usize,
    /// Pin shapes on layers with no drawn counterpart here, as `PIN on LAYER`.
    pub unchecked: Vec<String>,
}

fn corners(rect: Rect) -> String {
    format!(
        "{} to {}",
        place(rect.left, rect.bottom),
        place(rect.right, rect.top)
    )
}

fn cover(covered: &mut Vec<(String, Region)>, layer: &str, region: &Region) {
    match covered.iter_mut().find(|(name, _)| name == layer) {
        Some((_, union)) => *union = union.union(region),
        None => covered.push((layer.to_string(), region.clone())),
    }
}

/// Connected pieces of the conducting layers, joined into nets through licon and mcon.
struct Nets {
    /// Each piece with its conductor's name and its net's root.
    pieces: Vec<(&'static str, Region)>,
    parent: Vec<usize>,
}

impl Nets {
    fn build(drawn_on: &dyn Fn(GdsLayer) -> Region, layers: &LefGdsLayers) -> Nets {
        // Diffusion is cut at each gate, so only source and drain pieces join
        let diffusion = drawn_on(layers.diffusion).difference(&drawn_on(layers.poly));
        let metal = |lef: &str| drawn_on(layers.metal(lef).unwrap().drawn);
        let conductors: [(&'static str, Region); 5] = [
            ("li1", metal("li1")),
            ("met1", metal("met1")),
            ("poly", drawn_on(layers.poly)),
            ("diffusion", diffusion),
            ("tap", drawn_on(layers.tap)),
        ];
        let mut pieces = Vec::new();
        for (conductor, region) in conductors {
            pieces.extend(
                region
                    .components()
                    .into_iter()
                    .map(|piece| (conductor, piece)),
            );
        }
        let mut nets = Nets {
            parent: (0..pieces.len()).collect(),
            pieces,
        };

        // Join the pieces that each contact touches
        let contacts: [(GdsLayer, &[&str]); 2] = [
            (layers.licon, &["li1", "poly", "diffusion", "tap"]),
            (layers.mcon, &["li1", "met1"]),
        ];
        for (layer, joined) in contacts {
            for cut in drawn_on(layer).components() {
                let touched: Vec<usize> = (0..nets.pieces.len())
                    .filter(|&index| {
                        let (conductor, piece) = &nets.pieces[index];
                        joined.contains(conductor) && !piece.intersection(&cut).is_empty()
                    })
                    .collect();
                for pair in touched.windows(2) {
                    nets.join(pair[0], pair[1]);
                }
            }
        }
        nets
    }

    fn root(&self, mut index: usize) -> usize {
        while self.parent[index] != index {
            index = self.parent[index];
        }
        index
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.parent[a.max(b)] = a.min(b);
    }

    // The net of the piece that holds a shape known to lie inside drawn metal
    fn net_under(&self, layer: &str, shape: &Region) -> usize {
        let index = self
            .pieces
            .iter()
            .position(|(conductor, piece)| *conductor == layer && piece.covers(shape))
            .expect("a shape inside drawn metal lies inside one piece");
        self.root(index)
    }

    // The net of the metal piece under a label, if any
    fn net_at(&self, label: &Label, layers: &LefGdsLayers) -> Option<usize> {
        let metal = layers
            .metals
            .iter()
            .find(|metal| metal.labels.contains(&label.layer))?;
        self.pieces
            .iter()
            .position(|(conductor, piece)| {
                *conductor == metal.lef && piece.contains_point(label.at)
            })
            .map(|index| self.root(index))
    }

    fn labelled(&self, net: usize, text: &str, layout: &Layout, layers: &LefGdsLayers) -> bool {
        layout
            .labels
            .iter()
            .filter(|label| label.text == text)
            .any(|label| self.net_at(label, layers) == Some(net))
    }

    fn piece_bounds(&self, net: usize, layer: &str) -> Option<Rect> {
        self.pieces
            .iter()
            .enumerate()
            .filter(|(index, (conductor, _))| *conductor == layer && self.root(*index) == net)
            .filter_map(|(_, (_, piece))| piece.bbox())
            .reduce(|a, b| a.bounding(&b))
    }

    // Where the labels of a pin's name are instead
    fn describe_labels(&self, text: &str, layout: &Layout, layers: &LefGdsLayers) -> String {
        let named: Vec<&Label> = layout
            .labels
            .iter()
            .filter(|label| label.text == text)
            .collect();
        let on_metal = named.iter().find_map(|label| {
            let metal = layers
                .metals
                .iter()
                .find(|metal| metal.labels.contains(&label.layer))?;
            Some((label, metal))
        });
        match (on_metal, named.first()) {
            (Some((label, metal)), _) => {
                let at = place(label.at.x, label.at.y);
                match self.net_at(label, layers) {
                    Some(_) => format!("label {text} at {at} on {} of another net", metal.lef),
                    None => format!("label {text} at {at} on no drawn {}", metal.lef),
                }
            }
            (None, Some(label)) => format!(
                "label {text} only on {} at {}",
                label.layer,
                place(label.at.x, label.at.y)
            ),
            (None, None) => format!("no label {text}"),
        }
    }
}

/// Compares one macro with its layout.
pub fn check_cell(
    cell: &LefMacro,
    layout: &Layout,
    sites: &[LefSite],
    layers: &LefGdsLayers,
) -> Result<CellCheck, InputError> {
    let name = cell.name.as_str();
    let drawn = layer_regions(name, &layout.shapes)?;
    let drawn_on = |layer: GdsLayer| drawn.get(&layer).cloned().unwrap_or_default();
    let mut check = CellCheck::default();
    let mut findings = Vec::new();
    let mut finding = |subject: String,
                       at: Point,
                       rule: &str,
                       measured: String,
                       required: String,
                       cause: String| {
        findings.push(Finding {
            subject,
            place: place(at.x, at.y),
            rule: rule.to_string(),
            measured,
            required,
            cause,
        })
    };

    // SIZE against the boundary
    let (width, height) = cell.size;
    let lef_box = Rect::new(
        -cell.origin.x,
        -cell.origin.y,
        width - cell.origin.x,
        height - cell.origin.y,
    );
    let size_text = format!(
        "SIZE {} BY {} with ORIGIN {} {}",
        micrometres(width),
        micrometres(height),
        micrometres(cell.origin.x),
        micrometres(cell.origin.y)
    );
    let frame = drawn_on(layers.standard_cell).bbox();
    if frame.is_none() {
        finding(
            name.to_string(),
            Point::new(lef_box.left, lef_box.bottom),
            "size",
            format!("no areaid.standardc on {}", layers.standard_cell),
            format!("one that matches the LEF box {}", corners(lef_box)),
            size_text.clone(),
        );
    }
    let boundary = drawn_on(layers.boundary).bbox();
    for (outline, layer, what) in [
        (frame, layers.standard_cell, "areaid.standardc"),
        (boundary, layers.boundary, "boundary"),
    ] {
        let Some(outline) = outline.filter(|outline| *outline != lef_box) else {
            continue;
        };
        let at = if (outline.left, outline.bottom) != (lef_box.left, lef_box.bottom) {
            Point::new(lef_box.left, lef_box.bottom)
        } else {
            Point::new(lef_box.right, lef_box.top)
        };
        finding(
            name.to_string(),
            at,
            "size",
            format!("LEF box {}", corners(lef_box)),
            format!("the {what}'s {}", corners(outline)),
            format!("{size_text}, {what} on {layer}"),
        );
    }

    // Whole sites
    if cell.site.is_empty() {
        finding(
            name.to_string(),
            Point::new(lef_box.left, lef_box.bottom),
            "site",
            "no SITE".to_string(),
            "one to count the width in".to_string(),
            size_text,
        );
    } else {
        let Some(site) = sites.iter().find(|site| site.name == cell.site) else {
            return Err(InputError(format!(
                "{name} stands on SITE {}, which no site LEF defines",
                cell.site
            )));
        };
        for (axis, length, step) in [
            ("width", width, site.width),
            ("height", height, site.height),
        ] {
            if length % step != 0 {
                finding(
                    name.to_string(),
                    Point::new(lef_box.right, lef_box.top),
                    "site",
                    format!("{axis} {} um", micrometres(length)),
                    format!("a whole number of {} um", micrometres(step)),
                    format!(
                        "SITE {} is {} by {} um",
                        site.name,
                        micrometres(site.width),
                        micrometres(site.height)
                    ),
                );
            }
        }
    }

    // Pins on labelled nets
    let nets = Nets::build(&drawn_on, layers);
    let mut covered: Vec<(String, Region)> = Vec::new();
    for pin in &cell.pins {
        check.pins += 1;
        let subject = format!("{name} {}", pin.name);
        let mut shapes: Vec<(String, Rect)> = pin.ports.clone();
        for (layer, points) in &pin.port_polygons {
            let region = lef_polygon(name, layer, points)?;
            shapes.extend(region.rects().into_iter().map(|rect| (layer.clone(), rect)));
        }

        // Each shape inside drawn metal, and the nets under them
        let mut unlabelled: Vec<(usize, String, Rect)> = Vec::new();
        for (layer, rect) in &shapes {
            cover(&mut covered, layer, &Region::from_rect(*rect));
            let Some(metal) = layers.metal(layer) else {
                let entry = format!("{} on {layer}", pin.name);
                if !check.unchecked.contains(&entry) {
                    check.unchecked.push(entry);
                }
                continue;
            };
            let shape = Region::from_rect(*rect);
            let outside = shape.difference(&drawn_on(metal.drawn));
            if let Some(part) = outside.bbox() {
                finding(
                    subject.clone(),
                    Point::new(part.left, part.bottom),
                    "pin",
                    format!("{} of the PIN outside drawn {layer}", corners(part)),
                    format!("the PIN inside drawn {layer}"),
                    format!(
                        "PIN rectangle {}, {layer} drawn on {}",
                        corners(*rect),
                        metal.drawn
                    ),
                );
                continue;
            }
            let net = nets.net_under(layer, &shape);
            if !nets.labelled(net, &pin.name, layout, layers)
                && !unlabelled.iter().any(|(other, _, _)| *other == net)
            {
                unlabelled.push((net, layer.clone(), *rect));
            }
        }

        // One finding for each net of the pin that lacks its label
        for (net, layer, rect) in unlabelled {
            finding(
                subject.clone(),
                Point::new(rect.left, rect.bottom),
                "label",
                nets.describe_labels(&pin.name, layout, layers),
                format!("label {} on li1 or met1 of its net", pin.name),
                format!(
                    "PIN rectangle {} lies on {layer} {}",
                    corners(rect),
                    corners(nets.piece_bounds(net, &layer).unwrap_or(rect))
                ),
            );
        }
    }

    // OBS over the rest of the metal
    for metal in &layers.metals {
        let region = lef_region(
            name,
            &metal.lef,
            &cell.obstructions,
            &cell.obstruction_polygons,
        )?;
        cover(&mut covered, &metal.lef, &region);
    }
    for metal in &layers.metals {
        let cover = covered
            .iter()
            .find(|(name, _)| *name == metal.lef)
            .map(|(_, region)| region.clone())
            .unwrap_or_default();
        for part in drawn_on(metal.drawn).difference(&cover).components() {
            let bounds = part.bbox().unwrap();
            finding(
                format!("{name} {}", metal.lef),
                Point::new(bounds.left, bounds.bottom),
                "obs",
                format!(
                    "{} of drawn {} in no PIN or OBS",
                    corners(bounds),
                    metal.lef
                ),
                format!("the shape under a PIN or OBS of {}", metal.lef),
                format!("{} drawn on {}", metal.lef, metal.drawn),
            );
        }
    }
    check.findings = findings;
    Ok(check)
}
