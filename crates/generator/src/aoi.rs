// AND-OR-invert family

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

/// Draws Y = !((A1 & A2) | B1) with the gates in the order B1, A1, A2 at the site boundaries.
///
/// The nfet row runs VGND, B1, Y, A1, A2, VGND, and B1's narrow nfet keeps to the bottom of the band,
/// so its gate contact sits low over the first column. The pfet row runs Y, B1, P, A1, VPWR, A2, P:
/// the output rises between B1's and A1's pads and turns back over B1's pad to the first column,
/// and the inner node P passes beneath the VPWR contacts, which are cut short.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let nfet = spec.nfet()?;
    let narrow = spec.b1_nfet()?;
    let (a1, a2, b1) = match spec.inputs.as_slice() {
        [a1, a2, b1] => (a1, a2, b1),
        _ => return Err(format!("{} must have inputs A1, A2 and B1", spec.name)),
    };
    let output = spec.output()?;
    if narrow.length != nfet.length {
        return Err(format!("{}: B1's nfet length differs", spec.name));
    }
    if narrow.width > nfet.width {
        return Err(format!(
            "{}: B1's nfet of {} nm is wider than the A nfets",
            spec.name, narrow.width
        ));
    }

    // Centre the gates on the site boundaries
    let mut cell = GateCell::start(spec, 3, template, rules, layers)?;
    cell.draw_gates(rules);
    let GateCell {
        mut drawing,
        row,
        ndiff,
        pdiff,
    } = cell;
    let width = drawing.width;
    let height = drawing.height;
    let (diff_left, diff_right) = row.diffusion(rules);
    let [b1_gate, a1_gate, a2_gate] = [row.gates[0], row.gates[1], row.gates[2]];
    let [first, output_column, inner, last] = [
        row.contacts[0],
        row.contacts[1],
        row.contacts[2],
        row.contacts[3],
    ];

    // Keep the wide nfets one poly.4 space clear of B1's gate
    let narrow_diff = (ndiff.0, ndiff.0 + narrow.width);
    let wide_left = b1_gate.1 + rules.poly_diff_space;
    drawing.rect(
        layers.diff,
        Rect::new(diff_left, narrow_diff.0, wide_left, narrow_diff.1),
    );
    drawing.rect(
        layers.diff,
        Rect::new(wide_left, ndiff.0, diff_right, ndiff.1),
    );
    drawing.rect(
        layers.diff,
        Rect::new(diff_left, pdiff.0, diff_right, pdiff.1),
    );

    // Contact B1's nfet on both sides within its narrow band
    let (lowest, highest) = signal_contact_limits(template, rules);
    let end = rules.diff_licon_end_enclosure;
    let narrow_bottom = (narrow_diff.0 + end).max(lowest);
    let ground = contact_column(
        &mut drawing,
        rules,
        first,
        narrow_bottom,
        narrow_diff.1 - end,
    )?;
    let drain = contact_column(
        &mut drawing,
        rules,
        output_column,
        narrow_bottom,
        narrow_diff.1 - end,
    )?;

    // Contact B1 low over the first column, one li1 space above the ground contact's li1
    let inset = gate_contact_inset(rules);
    let b1_bottom = ground.top + rules.li_space + rules.li_licon_end_enclosure;
    let b1_contact = Rect::new(
        inset,
        b1_bottom,
        inset + rules.licon,
        b1_bottom + rules.licon,
    );
    if b1_contact.bottom - narrow_diff.1 < rules.poly_contact_to_diff
        || wide_left - b1_contact.right < rules.poly_contact_to_diff
    {
        return Err(format!(
            "{}: B1's gate contact is within licon.14 of a diffusion",
            spec.name
        ));
    }
    gate_contact(&mut drawing, rules, b1_contact, b1_gate, HeadEnds::Sides);
    let landing_y = template.met1_track_near(template.gate_contact_bottom + rules.licon / 2);
    let b1_pad = input_pad(
        b1_contact,
        landing(template.li1_offset, landing_y, rules),
        rules,
    );

    // Raise the output one li1 space right of B1's pad
    let rise_left = b1_pad.right + rules.li_space;
    let rise_right = rise_left + rules.li_width;

    // Contact A1 one li1 space right of the output, on a head whose ends take licon.8a
    let row_bottom = template.gate_contact_bottom;
    let a1_left = rise_right + rules.li_space;
    let a1_contact = Rect::new(
        a1_left,
        row_bottom,
        a1_left + rules.licon,
        row_bottom + rules.licon,
    );
    let a1_head = gate_contact(&mut drawing, rules, a1_contact, a1_gate, HeadEnds::Ends);
    if a2_gate.0 - a1_head.right < rules.poly_space {
        return Err(format!(
            "{}: A1's poly head is {} nm from A2's gate",
            spec.name,
            a2_gate.0 - a1_head.right
        ));
    }
    let a1_pad = input_pad(
        a1_contact,
        landing(
            template.li1_track_near(inner.0 + rules.licon / 2),
            landing_y,
            rules,
        ),
        rules,
    );

    // Contact A2 over the last column, as far out as the npc of a neighbour allows
    let a2_contact = Rect::new(
        width - inset - rules.licon,
        row_bottom,
        width - inset,
        row_bottom + rules.licon,
    );
    gate_contact(&mut drawing, rules, a2_contact, a2_gate, HeadEnds::Sides);
    let a2_pad = input_pad(
        a2_contact,
        landing(
            template.li1_track_near(width - template.li1_offset),
            landing_y,
            rules,
        ),
        rules,
    );
    bridge_npc(&mut drawing, rules);

    // Cut the last nfet contacts short beneath A2's pad
    let n_top = (ndiff.1 - end).min(a2_pad.bottom - rules.li_space - rules.li_licon_end_enclosure);
    let far_ground = contact_column(
        &mut drawing,
        rules,
        last,
        (ndiff.0 + end).max(lowest),
        n_top,
    )?;

    // Turn the output back over B1's pad, and pass the inner node P above it
    let turn_bottom = b1_pad.top + rules.li_space;
    let turn = Rect::new(
        first.0,
        turn_bottom,
        rise_right,
        turn_bottom + rules.li_width,
    );
    let rise = Rect::new(rise_left, drain.bottom, rise_right, turn.top);
    let strip_bottom = turn.top.max(a1_pad.top).max(a2_pad.top) + rules.li_space;
    let strip = Rect::new(
        output_column.0,
        strip_bottom,
        last.1,
        strip_bottom + rules.li_width,
    );

    // Stack the pfet contacts, the VPWR column above the strip and the P column above the rise
    let p_bottom = pdiff.0 + end;
    let p_top = (pdiff.1 - end).min(highest);
    let clear_of = |li: Rect| li.top + rules.li_space + rules.li_licon_end_enclosure;
    let output_p = contact_column(&mut drawing, rules, first, p_bottom, p_top)?;
    let p_near = contact_column(
        &mut drawing,
        rules,
        output_column,
        p_bottom.max(clear_of(rise)),
        p_top,
    )?;
    let supply = contact_column(
        &mut drawing,
        rules,
        inner,
        p_bottom.max(clear_of(strip)),
        p_top,
    )?;
    let p_far = contact_column(&mut drawing, rules, last, p_bottom, p_top)?;

    // Tie the VGND and VPWR columns to the rails
    let mut nets = NetShapes::with_rails(width, template);
    let mut wire = |drawing: &mut Drawing, net: &str, rect: Rect| {
        drawing.wire(Metal::Li1, rect);
        nets.add(net, rect);
    };
    wire(
        &mut drawing,
        "VGND",
        Rect::new(ground.left, 0, ground.right, ground.top),
    );
    wire(
        &mut drawing,
        "VGND",
        Rect::new(far_ground.left, 0, far_ground.right, far_ground.top),
    );
    wire(
        &mut drawing,
        "VPWR",
        Rect::new(supply.left, supply.bottom, supply.right, height),
    );

    // Join P's columns through the strip
    wire(
        &mut drawing,
        "P",
        Rect::new(p_near.left, strip.bottom, p_near.right, p_near.top),
    );
    wire(&mut drawing, "P", strip);
    wire(
        &mut drawing,
        "P",
        Rect::new(
            p_far.left,
            p_far.bottom.min(strip.bottom),
            p_far.right,
            p_far.top,
        ),
    );

    // Draw the output and the pads
    let output_shapes = [
        Rect::new(rise.left, drain.bottom, drain.right, drain.top),
        rise,
        turn,
        Rect::new(output_p.left, turn.bottom, output_p.right, output_p.top),
    ];
    for shape in output_shapes {
        nets.add(output, shape);
    }
    nets.add(a1, a1_pad);
    nets.add(a2, a2_pad);
    nets.add(b1, b1_pad);
    nets.check(rules, &spec.name)?;
    li1_pin(&mut drawing, output, &output_shapes);
    li1_pin(&mut drawing, a1, &[a1_pad]);
    li1_pin(&mut drawing, a2, &[a2_pad]);
    li1_pin(&mut drawing, b1, &[b1_pad]);
    Ok(drawing)
}
