// Cell drawing with its abstract

use crate::layers::Layers;
use formats::{Cell, GdsLayer, Shape};
use geometry::{Point, Rect, Region};
use std::collections::BTreeMap;

/// Routing layers as the LEF names them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Metal {
    Li1,
    Met1,
}

impl Metal {
    pub fn lef_name(self) -> &'static str {
        match self {
            Metal::Li1 => "li1",
            Metal::Met1 => "met1",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinShape {
    pub name: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// A cell as it is drawn, with its pins and obstructions kept apart for the LEF.
#[derive(Clone, Debug)]
pub struct Drawing {
    pub layers: Layers,
    pub grid: i64,
    pub width: i64,
    pub height: i64,
    pub cell: Cell,
    pub pins: Vec<PinShape>,
    pub obstructions: Vec<(Metal, Rect)>,
}

impl Drawing {
    pub fn new(name: &str, layers: Layers, grid: i64, width: i64, height: i64) -> Drawing {
        let mut drawing = Drawing {
            layers,
            grid,
            width,
            height,
            cell: Cell::new(name),
            pins: Vec::new(),
            obstructions: Vec::new(),
        };
        let outline = Rect::new(0, 0, width, height);
        drawing.rect(layers.boundary, outline);
        drawing.rect(layers.standard_cell, outline);
        drawing
    }

    pub fn rect(&mut self, layer: GdsLayer, rect: Rect) {
        self.cell.add_rect(layer, rect);
    }

    fn metal_layers(&self, metal: Metal) -> (GdsLayer, GdsLayer, GdsLayer) {
        match metal {
            Metal::Li1 => (self.layers.li, self.layers.li_pin, self.layers.li_label),
            Metal::Met1 => (
                self.layers.met1,
                self.layers.met1_pin,
                self.layers.met1_label,
            ),
        }
    }

    /// Draws metal that belongs to no pin; the LEF covers it with an obstruction.
    pub fn wire(&mut self, metal: Metal, rect: Rect) {
        let (drawn, _, _) = self.metal_layers(metal);
        self.rect(drawn, rect);
        self.obstructions.push((metal, rect));
    }

    /// Draws a pin shape with its pin purpose and a label at its centre, snapped down to the grid.
    pub fn pin(&mut self, name: &str, metal: Metal, rect: Rect) {
        let (drawn, pin, label) = self.metal_layers(metal);
        self.rect(drawn, rect);
        self.rect(pin, rect);

        // Snap the label, since a side of an odd number of grid steps puts the centre between grid lines
        let centre = rect.centre();
        let at = Point::new(
            centre.x.div_euclid(self.grid) * self.grid,
            centre.y.div_euclid(self.grid) * self.grid,
        );
        self.cell.add_label(label, name, at);
        self.pins.push(PinShape {
            name: name.to_string(),
            metal,
            rect,
        });
    }

    /// Draws one more shape of a pin that is already labelled.
    pub fn pin_part(&mut self, name: &str, metal: Metal, rect: Rect) {
        let (drawn, pin, _) = self.metal_layers(metal);
        self.rect(drawn, rect);
        self.rect(pin, rect);
        self.pins.push(PinShape {
            name: name.to_string(),
            metal,
            rect,
        });
    }

    /// Labels a well or the substrate, with a small pin shape under the label.
    pub fn body_label(&mut self, name: &str, label: GdsLayer, pin: GdsLayer, at: Point, size: i64) {
        self.rect(pin, Rect::centred(at, size, size));
        self.cell.add_label(label, name, at);
    }

    /// The cell with each layer merged into outlines, as it is written to GDS.
    pub fn merged(&self) -> Result<Cell, String> {
        let mut regions: BTreeMap<GdsLayer, Vec<Rect>> = BTreeMap::new();
        for (layer, shape) in &self.cell.shapes {
            match shape {
                Shape::Rect(rect) => regions.entry(*layer).or_default().push(*rect),
                Shape::Polygon(_) => {
                    return Err(format!(
                        "{}: only rectangles are drawn on {layer}",
                        self.cell.name
                    ))
                }
            }
        }

        // Refuse counter-doping before anything is written
        let implant =
            |layer: GdsLayer| Region::from_rects(regions.get(&layer).cloned().unwrap_or_default());
        let overlap = implant(self.layers.nsdm).intersection(&implant(self.layers.psdm));
        if let Some(place) = overlap.bbox() {
            return Err(format!(
                "{}: nsdm and psdm overlap at {place:?}",
                self.cell.name
            ));
        }

        // Merge each layer; a hole would be filled by a plain GDS boundary, so it stops the generator
        let mut merged = Cell::new(&self.cell.name);
        for (layer, rects) in regions {
            for outline in Region::from_rects(rects).polygons() {
                if !outline.is_counter_clockwise() {
                    return Err(format!("{}: {layer} encloses a hole", self.cell.name));
                }
                let shape = match outline.bbox() {
                    Some(bbox) if outline.points.len() == 4 => Shape::Rect(bbox),
                    _ => Shape::Polygon(outline.points),
                };
                merged.shapes.push((layer, shape));
            }
        }
        merged.labels = self.cell.labels.clone();
        Ok(merged)
    }
}
