// Buffer family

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

/// Name of the node between the two stages.
const INVERTED: &str = "inverted";

/// Draws X = A as two inverters on one diffusion, the output stage's two fingers at the left.
///
/// Both rows run supply, inverted, X, inverted, supply, A, inverted. The fingers are joined by poly across the
/// contact row and contacted on a head beside the second finger, and the inverted node runs right from there on
/// li1 to the input stage's drain column. A's contact stands past the end of the diffusion.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let input = match spec.inputs.as_slice() {
        [input] => input,
        _ => return Err(format!("{} must have one input", spec.name)),
    };
    let output = spec.output()?;

    // Draw three gates on the site boundaries, across both diffusions
    let mut cell = GateCell::start(spec, 3, template, rules, layers)?;
    cell.draw_devices(rules);
    let GateCell {
        mut drawing,
        row,
        ndiff,
        pdiff,
    } = cell;
    let width = drawing.width;
    let height = drawing.height;
    let (_, diff_right) = row.diffusion(rules);
    let [first_finger, second_finger, input_gate] = [row.gates[0], row.gates[1], row.gates[2]];
    let [outer_supply, output_column, inner_supply, drain_column] = [
        row.contacts[0],
        row.contacts[1],
        row.contacts[2],
        row.contacts[3],
    ];

    // Contact the fingers as far right as A's gate allows
    let row_bottom = template.gate_contact_bottom;
    let contact_right = input_gate.0 - rules.poly_space - rules.poly_licon_enclosure;
    let finger_contact = Rect::new(
        contact_right - rules.licon,
        row_bottom,
        contact_right,
        row_bottom + rules.licon,
    );
    let head = gate_contact(
        &mut drawing,
        rules,
        finger_contact,
        second_finger,
        HeadEnds::Ends,
    );

    // Join the fingers across the contact row
    let strap = Rect::new(first_finger.0, head.bottom, second_finger.1, head.top);
    if strap.bottom - ndiff.1 < rules.poly_diff_space || pdiff.0 - strap.top < rules.poly_diff_space
    {
        return Err(format!(
            "{}: the poly joining the fingers is within poly.4 of a diffusion",
            spec.name
        ));
    }
    drawing.rect(layers.poly, strap);

    // Contact A past the end of the diffusion, clear of both the diffusion and a neighbour's npc
    let input_left = diff_right + rules.poly_contact_to_diff;
    let input_contact = Rect::new(
        input_left,
        row_bottom,
        input_left + rules.licon,
        row_bottom + rules.licon,
    );
    if width - input_contact.right < gate_contact_inset(rules) {
        return Err(format!(
            "{}: A's gate contact is {} nm from the right edge",
            spec.name,
            width - input_contact.right
        ));
    }
    gate_contact(
        &mut drawing,
        rules,
        input_contact,
        input_gate,
        HeadEnds::Sides,
    );
    let landing_y = template.met1_track_near(row_bottom + rules.licon / 2);
    let input_pad = input_pad(
        input_contact,
        landing(
            template.li1_track_near(input_contact.centre().x),
            landing_y,
            rules,
        ),
        rules,
    );
    bridge_npc(&mut drawing, rules);

    // Enclose the fingers' contact at top and bottom, and run the inverted node right at its height
    let finger_pad = finger_contact.grown(0, rules.li_licon_end_enclosure);
    let inverted_strip = Rect::new(
        finger_contact.left,
        finger_contact.bottom,
        drain_column.1,
        finger_contact.top,
    );

    // Stack the contacts, cutting short the nfet columns that stand beside the fingers' pad
    let (lowest, highest) = signal_contact_limits(template, rules);
    let end = rules.diff_licon_end_enclosure;
    let n_bottom = (ndiff.0 + end).max(lowest);
    let n_top = ndiff.1 - end;
    let n_short = n_top.min(finger_pad.bottom - rules.li_space - rules.li_licon_end_enclosure);
    let p_bottom =
        (pdiff.0 + end).max(finger_pad.top + rules.li_space + rules.li_licon_end_enclosure);
    let p_top = (pdiff.1 - end).min(highest);
    let column = |drawing: &mut Drawing, x: (i64, i64), bottom: i64, top: i64| {
        contact_column(drawing, rules, x, bottom, top)
    };
    let outer_ground = column(&mut drawing, outer_supply, n_bottom, n_top)?;
    let outer_power = column(&mut drawing, outer_supply, p_bottom, p_top)?;
    let output_n = column(&mut drawing, output_column, n_bottom, n_short)?;
    let output_p = column(&mut drawing, output_column, p_bottom, p_top)?;
    let inner_ground = column(&mut drawing, inner_supply, n_bottom, n_short)?;
    let inner_power = column(&mut drawing, inner_supply, p_bottom, p_top)?;
    let drain_n = column(&mut drawing, drain_column, n_bottom, n_top)?;
    let drain_p = column(&mut drawing, drain_column, p_bottom, p_top)?;

    // Tie the supply columns to the rails
    let mut nets = NetShapes::with_rails(width, template);
    let mut wire = |drawing: &mut Drawing, net: &str, rect: Rect| {
        drawing.wire(Metal::Li1, rect);
        nets.add(net, rect);
    };
    for ground in [outer_ground, inner_ground] {
        wire(
            &mut drawing,
            "VGND",
            Rect::new(ground.left, 0, ground.right, ground.top),
        );
    }
    for power in [outer_power, inner_power] {
        wire(
            &mut drawing,
            "VPWR",
            Rect::new(power.left, power.bottom, power.right, height),
        );
    }

    // Join the inverted node from the fingers' pad to the drains
    wire(&mut drawing, INVERTED, finger_pad);
    wire(&mut drawing, INVERTED, inverted_strip);
    wire(
        &mut drawing,
        INVERTED,
        Rect::new(drain_n.left, drain_n.bottom, drain_n.right, drain_p.top),
    );

    // Cross the contact row with the output one li1 space left of the fingers' pad
    let crossing_right = finger_pad.left - rules.li_space;
    let crossing = Rect::new(
        crossing_right - rules.li_width,
        output_n.bottom,
        crossing_right,
        output_p.top,
    );
    if crossing.right > output_n.right || crossing.left < output_n.left - rules.li_width {
        return Err(format!(
            "{}: the output's crossing at x = {} nm does not meet its columns",
            spec.name, crossing.left
        ));
    }
    let output_shapes = [crossing, output_n, output_p];
    for shape in output_shapes {
        nets.add(output, shape);
    }
    nets.add(input, input_pad);
    nets.check(rules, &spec.name)?;
    li1_pin(&mut drawing, output, &output_shapes);
    li1_pin(&mut drawing, input, &[input_pad]);
    Ok(drawing)
}
