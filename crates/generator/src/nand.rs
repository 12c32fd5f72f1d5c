// NAND family

use crate::drawing::{Drawing, Metal};
use crate::gates::{
    bridge_npc, contact_column, gate_contact, gate_contact_inset, input_pad, landing, li1_pin,
    signal_contact_limits, GateCell, HeadEnds, NetShapes,
};
use crate::layers::Layers;
use crate::library::CellSpec;
use crate::rules::Rules;
use crate::template::Template;
use geometry::Rect;

/// Draws a two-input NAND: nfets in series and pfets in parallel on two gates at the site boundaries.
/// The gate contacts sit on heads jogged over the end columns, whose nfet contacts are cut short
/// beneath the input pads, and the output crosses the contact row on the middle track.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let (first, second) = match spec.inputs.as_slice() {
        [first, second] => (first, second),
        _ => return Err(format!("{} must have two inputs", spec.name)),
    };
    let output = spec.output()?;

    // Draw both gates on the site boundaries, so that the middle column meets an li1 track
    let mut cell = GateCell::start(spec, 2, template, rules, layers)?;
    cell.draw_devices(rules);
    let GateCell {
        mut drawing,
        row,
        ndiff,
        pdiff,
    } = cell;
    let width = drawing.width;
    let height = drawing.height;

    // Contact each gate over its end column, as far out as the npc of a neighbour allows
    let inset = gate_contact_inset(rules);
    let row_bottom = template.gate_contact_bottom;
    let contacts = [
        Rect::new(
            inset,
            row_bottom,
            inset + rules.licon,
            row_bottom + rules.licon,
        ),
        Rect::new(
            width - inset - rules.licon,
            row_bottom,
            width - inset,
            row_bottom + rules.licon,
        ),
    ];
    for (contact, &gate) in contacts.iter().zip(&row.gates) {
        gate_contact(&mut drawing, rules, *contact, gate, HeadEnds::Sides);
    }
    bridge_npc(&mut drawing, rules);

    // Spread each input to a landing on the met1 track nearest its contact
    let landing_y = template.met1_track_near(contacts[0].centre().y);
    let tracks = [
        template.li1_offset,
        template.li1_track_near(width - template.li1_offset),
    ];
    let pads: Vec<Rect> = contacts
        .iter()
        .zip(tracks)
        .map(|(contact, track)| input_pad(*contact, landing(track, landing_y, rules), rules))
        .collect();

    // Stack the pfet contacts below the VPWR rail's li1
    let (lowest, highest) = signal_contact_limits(template, rules);
    let p_top = (pdiff.1 - rules.diff_licon_end_enclosure).min(highest);
    let p_bottom = pdiff.0 + rules.diff_licon_end_enclosure;
    let mut p_li = Vec::new();
    for &column in &row.contacts {
        p_li.push(contact_column(
            &mut drawing,
            rules,
            column,
            p_bottom,
            p_top,
        )?);
    }

    // Cut the end nfet contacts short beneath the input pads
    let pad_bottom = pads[0].bottom.min(pads[1].bottom);
    let n_top = (ndiff.1 - rules.diff_licon_end_enclosure)
        .min(pad_bottom - rules.li_space - rules.li_licon_end_enclosure);
    let n_bottom = (ndiff.0 + rules.diff_licon_end_enclosure).max(lowest);
    let ground = contact_column(&mut drawing, rules, row.contacts[0], n_bottom, n_top)?;
    let drain = contact_column(&mut drawing, rules, row.contacts[2], n_bottom, n_top)?;

    // Tie the first and last pfet and the first nfet to the rails
    let mut nets = NetShapes::with_rails(width, template);
    let ground = Rect::new(ground.left, 0, ground.right, ground.top);
    drawing.wire(Metal::Li1, ground);
    nets.add("VGND", ground);
    for li in [p_li[0], p_li[2]] {
        let supply = Rect::new(li.left, li.bottom, li.right, height);
        drawing.wire(Metal::Li1, supply);
        nets.add("VPWR", supply);
    }

    // Run the output down the middle track and across to the last nfet contact
    let column = row.contacts[1];
    let output_shapes = [
        Rect::new(column.0, drain.bottom, column.1, p_li[1].top),
        Rect::new(column.0, drain.bottom, drain.right, drain.top),
    ];
    for shape in output_shapes {
        nets.add(output, shape);
    }
    nets.add(first, pads[0]);
    nets.add(second, pads[1]);
    nets.check(rules, &spec.name)?;
    li1_pin(&mut drawing, output, &output_shapes);
    li1_pin(&mut drawing, first, &pads[..1]);
    li1_pin(&mut drawing, second, &pads[1..]);
    Ok(drawing)
}
