// Gate rows, contacts and pads

use crate::drawing::{Drawing, Metal};
use crate::frame::{check_contact_row, contact_stack, device_bands, logic_frame, Band};
use crate::layers::Layers;
use crate::library::CellSpec;
use crate::rules::Rules;
use crate::template::Template;
use geometry::{Point, Rect, Region};

/// Gates at the poly pitch with a contact column beside each one, as x spans in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GateRow {
    pub gates: Vec<(i64, i64)>,
    pub contacts: Vec<(i64, i64)>,
}

impl GateRow {
    /// Places `count` gates of one length at the poly pitch, the first centred at `first_centre`.
    /// The end contacts stand one contact-to-gate space outside the first and last gate, and the
    /// inner contacts are centred between their gates.
    pub fn new(
        first_centre: i64,
        count: usize,
        length: i64,
        rules: &Rules,
    ) -> Result<GateRow, String> {
        if count == 0 {
            return Err("a gate row needs a gate".to_string());
        }
        let pitch = rules.poly_pitch();
        let gates: Vec<(i64, i64)> = (0..count as i64)
            .map(|index| {
                let left = first_centre + index * pitch - length / 2;
                (left, left + length)
            })
            .collect();

        // Place the end columns and centre the inner ones
        let first = gates[0];
        let last = gates[count - 1];
        let mut contacts = vec![(
            first.0 - rules.contact_to_gate - rules.licon,
            first.0 - rules.contact_to_gate,
        )];
        for pair in gates.windows(2) {
            let left = rules.snap_down((pair[0].1 + pair[1].0 - rules.licon) / 2);
            if left - pair[0].1 < rules.contact_to_gate
                || pair[1].0 - left - rules.licon < rules.contact_to_gate
            {
                return Err(format!(
                    "a contact between gates at x = {} and {} nm is too near a gate",
                    pair[0].0, pair[1].0
                ));
            }
            contacts.push((left, left + rules.licon));
        }
        contacts.push((
            last.1 + rules.contact_to_gate,
            last.1 + rules.contact_to_gate + rules.licon,
        ));
        Ok(GateRow { gates, contacts })
    }

    /// The diffusion's x span, enclosing the end contacts.
    pub fn diffusion(&self, rules: &Rules) -> (i64, i64) {
        let last = self.contacts[self.contacts.len() - 1];
        (
            self.contacts[0].0 - rules.diff_licon_enclosure,
            last.1 + rules.diff_licon_enclosure,
        )
    }

    /// Refuses a row whose diffusion comes nearer a side edge than half the diffusion space.
    pub fn check_inside(&self, width: i64, rules: &Rules, cell: &str) -> Result<(), String> {
        let inset = rules.snap_up(rules.diff_space / 2);
        let (left, right) = self.diffusion(rules);
        if left < inset || right > width - inset {
            return Err(format!(
                "{cell}: diffusion from x = {left} to {right} nm comes within {inset} nm of a side edge"
            ));
        }
        Ok(())
    }
}

/// A logic cell's frame with its device bands and a row of gates on the site boundaries.
pub struct GateCell {
    pub drawing: Drawing,
    pub row: GateRow,
    pub ndiff: Band,
    pub pdiff: Band,
}

impl GateCell {
    /// Starts a cell of `count` gates, centred on the site boundaries so that the inner contact columns meet
    /// li1 tracks.
    pub fn start(
        spec: &CellSpec,
        count: usize,
        template: &Template,
        rules: &Rules,
        layers: Layers,
    ) -> Result<GateCell, String> {
        let nfet = spec.nfet()?;
        let pfet = spec.pfet()?;
        let (ndiff, pdiff) = device_bands(spec, nfet, pfet, template)?;
        check_contact_row(spec, ndiff, pdiff, template, rules)?;
        let drawing = logic_frame(spec, template, rules, layers);
        let row = GateRow::new(template.site_width, count, nfet.length, rules)?;
        row.check_inside(drawing.width, rules, &spec.name)?;
        Ok(GateCell {
            drawing,
            row,
            ndiff,
            pdiff,
        })
    }

    /// Draws both diffusions across the whole row, and the gates over them.
    pub fn draw_devices(&mut self, rules: &Rules) {
        let layer = self.drawing.layers.diff;
        let (left, right) = self.row.diffusion(rules);
        for band in [self.ndiff, self.pdiff] {
            self.drawing
                .rect(layer, Rect::new(left, band.0, right, band.1));
        }
        self.draw_gates(rules);
    }

    /// Draws the gates from the poly overhang below the nfets to the one above the pfets.
    pub fn draw_gates(&mut self, rules: &Rules) {
        draw_gates(
            &mut self.drawing,
            &self.row,
            self.ndiff.0 - rules.poly_overhang,
            self.pdiff.1 + rules.poly_overhang,
        );
    }
}

/// Draws each gate of a row from one height to another.
pub fn draw_gates(drawing: &mut Drawing, row: &GateRow, bottom: i64, top: i64) {
    let layer = drawing.layers.poly;
    for &gate in &row.gates {
        drawing.rect(layer, Rect::new(gate.0, bottom, gate.1, top));
    }
}

/// Lowest and highest heights that a contact of a net other than a rail may reach, clear of the li1 rails.
pub fn signal_contact_limits(template: &Template, rules: &Rules) -> (i64, i64) {
    let (rail_top, rail_bottom) = template.rail_li1_edges();
    let clearance = rules.li_space + rules.li_licon_end_enclosure;
    (rail_top + clearance, rail_bottom - clearance)
}

/// Draws a stack of diffusion contacts in a column and returns the li1 that covers them,
/// enclosing the stack by li.5 at its ends.
pub fn contact_column(
    drawing: &mut Drawing,
    rules: &Rules,
    column: (i64, i64),
    bottom: i64,
    top: i64,
) -> Result<Rect, String> {
    let stack = contact_stack(bottom, top, rules)
        .map_err(|error| format!("{}: column at x = {}: {error}", drawing.cell.name, column.0))?;
    let layer = drawing.layers.licon;
    for &(low, high) in &stack {
        drawing.rect(layer, Rect::new(column.0, low, column.1, high));
    }
    Ok(Rect::new(
        column.0,
        stack[0].0 - rules.li_licon_end_enclosure,
        column.1,
        stack[stack.len() - 1].1 + rules.li_licon_end_enclosure,
    ))
}

/// Which pair of a poly head's sides takes licon.8a's longer enclosure.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum HeadEnds {
    /// Left and right, for a head with room beside it.
    Sides,
    /// Top and bottom, for a head between two gates.
    Ends,
}

/// Draws a poly contact on a head joined to its gate, with the contact's npc, and returns the head.
pub fn gate_contact(
    drawing: &mut Drawing,
    rules: &Rules,
    contact: Rect,
    gate: (i64, i64),
    ends: HeadEnds,
) -> Rect {
    let layers = drawing.layers;
    let (long, short) = (rules.poly_licon_end_enclosure, rules.poly_licon_enclosure);
    let head = match ends {
        HeadEnds::Sides => contact.grown(long, short),
        HeadEnds::Ends => contact.grown(short, long),
    };
    drawing.rect(layers.licon, contact);
    drawing.rect(
        layers.poly,
        Rect::new(
            head.left.min(gate.0),
            head.bottom,
            head.right.max(gate.1),
            head.top,
        ),
    );
    drawing.rect(
        layers.npc,
        contact.grown(rules.npc_enclosure, rules.npc_enclosure),
    );
    head
}

/// Merges npc pieces that stand closer than npc.2, as Magic bridges them when it writes GDS.
pub fn bridge_npc(drawing: &mut Drawing, rules: &Rules) {
    let layer = drawing.layers.npc;
    let mut pieces = Vec::new();
    // Leave any npc polygon in place, so that the merge step refuses it as it refuses every polygon
    drawing.cell.shapes.retain(|(on, shape)| match shape {
        formats::Shape::Rect(rect) if *on == layer => {
            pieces.push(*rect);
            false
        }
        _ => true,
    });
    // Close by just under half of npc.2, so that a gap of exactly npc.2 stays open
    let half = (rules.npc_space - 1) / 2;
    let bridged = Region::from_rects(pieces)
        .sized(half, half)
        .sized(-half, -half);
    for rect in bridged.rects() {
        drawing.rect(layer, rect);
    }
}

/// An mcon-sized landing at the crossing of an li1 track and a met1 track.
pub fn landing(x: i64, y: i64, rules: &Rules) -> Rect {
    Rect::centred(Point::new(x, y), rules.mcon, rules.mcon)
}

/// The li1 pad of an input: its gate contact, enclosed by li.5 at top and bottom, spread to a landing.
pub fn input_pad(contact: Rect, landing: Rect, rules: &Rules) -> Rect {
    contact
        .grown(0, rules.li_licon_end_enclosure)
        .bounding(&landing)
}

/// The left edge of a gate contact nearest a side edge: half of npc.2 plus the npc grow inside it,
/// so that the npc of a mirrored neighbour stays clear.
pub fn gate_contact_inset(rules: &Rules) -> i64 {
    rules.snap_up(rules.npc_space / 2 + rules.npc_enclosure)
}

/// Euclidean distance between two rectangles, zero where they touch or overlap.
pub fn distance(first: Rect, second: Rect) -> f64 {
    let dx = (second.left - first.right)
        .max(first.left - second.right)
        .max(0);
    let dy = (second.bottom - first.top)
        .max(first.bottom - second.top)
        .max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// Li1 shapes by net, held to li.3 between nets before a cell is written.
#[derive(Clone, Debug, Default)]
pub struct NetShapes {
    shapes: Vec<(String, Rect)>,
}

impl NetShapes {
    /// Starts with the li1 of both rails.
    pub fn with_rails(width: i64, template: &Template) -> NetShapes {
        let mut shapes = NetShapes::default();
        let half = template.rail_width / 2;
        for (net, centre) in template.rail_centres() {
            shapes.add(net, Rect::new(0, centre - half, width, centre + half));
        }
        shapes
    }

    pub fn add(&mut self, net: &str, rect: Rect) {
        self.shapes.push((net.to_string(), rect));
    }

    /// Refuses the first pair of shapes of different nets that come closer than li.3.
    pub fn check(&self, rules: &Rules, cell: &str) -> Result<(), String> {
        for (index, (net, rect)) in self.shapes.iter().enumerate() {
            for (other_net, other) in &self.shapes[index + 1..] {
                let apart = distance(*rect, *other);
                if net != other_net && apart < rules.li_space as f64 {
                    return Err(format!(
                        "{cell}: {net} at {rect:?} and {other_net} at {other:?} are {apart:.0} nm apart on li1"
                    ));
                }
            }
        }
        Ok(())
    }
}

/// Draws every rectangle of a net's li1 as one pin, labelled on its first rectangle.
pub fn li1_pin(drawing: &mut Drawing, name: &str, rects: &[Rect]) {
    if let Some((first, rest)) = rects.split_first() {
        drawing.pin(name, Metal::Li1, *first);
        for rect in rest {
            drawing.pin_part(name, Metal::Li1, *rect);
        }
    }
}
