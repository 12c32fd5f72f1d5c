// Inverter family

use crate::drawing::{Drawing, Metal};
use crate::frame::{check_contact_row, contact_stack, device_bands, logic_frame};
use crate::layers::Layers;
use crate::library::CellSpec;
use crate::rules::Rules;
use crate::template::Template;
use geometry::{Point, Rect};

/// Draws a one-finger inverter: the gate contact sits on the input's li1 track at the left,
/// and the devices stand flush with the right edge so that the drain column meets the output's track.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let nfet = spec.nfet()?;
    let pfet = spec.pfet()?;
    let input = spec
        .inputs
        .first()
        .ok_or_else(|| format!("{} has no input", spec.name))?;
    let output = spec.output()?;
    let (ndiff, pdiff) = device_bands(spec, nfet, pfet, template)?;
    check_contact_row(spec, ndiff, pdiff, template, rules)?;

    let mut drawing = logic_frame(spec, template, rules, layers);
    let width = drawing.width;
    let height = drawing.height;

    // Place the columns from the right edge
    let diff_right = width - rules.snap_up(rules.diff_space / 2);
    let diff_left = diff_right - rules.active_length(1) + rules.poly_width - nfet.length;
    let drain = (
        diff_right - rules.diff_licon_enclosure - rules.licon,
        diff_right - rules.diff_licon_enclosure,
    );
    let gate = (
        drain.0 - rules.contact_to_gate - nfet.length,
        drain.0 - rules.contact_to_gate,
    );
    let source = (
        gate.0 - rules.contact_to_gate - rules.licon,
        gate.0 - rules.contact_to_gate,
    );

    // Hold the nwell to the kit's rules
    let well = width + 2 * template.nwell_overhang;
    let needed = rules.well_width(diff_right - diff_left, rules.nwell_pdiff_enclosure);
    if well < needed || pdiff.0 - template.nwell_bottom < rules.nwell_pdiff_enclosure {
        return Err(format!(
            "{}: nwell of {well} nm does not hold the pfet, which needs {needed} nm",
            spec.name
        ));
    }
    drawing.rect(
        layers.diff,
        Rect::new(diff_left, ndiff.0, diff_right, ndiff.1),
    );
    drawing.rect(
        layers.diff,
        Rect::new(diff_left, pdiff.0, diff_right, pdiff.1),
    );

    // Stack contacts clear of the li1 rails
    let rail_li_top = template.rail_width / 2;
    let rail_li_bottom = height - template.rail_width / 2;
    let li_clearance = rules.li_space + rules.li_licon_end_enclosure;
    let n_contacts = contact_stack(
        (ndiff.0 + rules.diff_licon_end_enclosure).max(rail_li_top + li_clearance),
        ndiff.1 - rules.diff_licon_end_enclosure,
        rules,
    )?;
    let p_contacts = contact_stack(
        pdiff.0 + rules.diff_licon_end_enclosure,
        (pdiff.1 - rules.diff_licon_end_enclosure).min(rail_li_bottom - li_clearance),
        rules,
    )?;
    for &(bottom, top) in n_contacts.iter().chain(&p_contacts) {
        drawing.rect(layers.licon, Rect::new(source.0, bottom, source.1, top));
        drawing.rect(layers.licon, Rect::new(drain.0, bottom, drain.1, top));
    }
    let n_li = (
        n_contacts[0].0 - rules.li_licon_end_enclosure,
        n_contacts[n_contacts.len() - 1].1 + rules.li_licon_end_enclosure,
    );
    let p_li = (
        p_contacts[0].0 - rules.li_licon_end_enclosure,
        p_contacts[p_contacts.len() - 1].1 + rules.li_licon_end_enclosure,
    );

    // Tie the sources to the rails
    drawing.wire(Metal::Li1, Rect::new(source.0, 0, source.1, n_li.1));
    drawing.wire(Metal::Li1, Rect::new(source.0, p_li.0, source.1, height));

    // Join the drains on the output's track
    let output_track = template.li1_track_near((drain.0 + drain.1) / 2);
    let output_left = drain.0.min(output_track - rules.mcon / 2);
    let output_right = drain.1.max(output_track + rules.mcon / 2);
    if output_right > width {
        return Err(format!(
            "{}: output track at x = {output_track} nm leaves the cell",
            spec.name
        ));
    }
    drawing.pin(
        output,
        Metal::Li1,
        Rect::new(output_left, n_li.0, output_right, p_li.1),
    );

    // Draw the gate with its poly overhang
    let gate_bottom = ndiff.0 - rules.poly_overhang;
    let gate_top = pdiff.1 + rules.poly_overhang;
    drawing.rect(
        layers.poly,
        Rect::new(gate.0, gate_bottom, gate.1, gate_top),
    );

    // Contact the gate on the first li1 track, far enough in that npc clears a mirrored neighbour
    let contact_left = rules.snap_up(rules.npc_space / 2 + rules.npc_enclosure);
    let contact = Rect::new(
        contact_left,
        template.gate_contact_bottom,
        contact_left + rules.licon,
        template.gate_contact_bottom + rules.licon,
    );
    drawing.rect(layers.licon, contact);
    drawing.rect(
        layers.npc,
        contact.grown(rules.npc_enclosure, rules.npc_enclosure),
    );
    let head = contact.grown(rules.poly_licon_end_enclosure, rules.poly_licon_enclosure);
    drawing.rect(
        layers.poly,
        Rect::new(head.left, head.bottom, gate.1, head.top),
    );

    // Spread the input pin from the contact to a met1 track crossing
    let input_track = template.li1_offset;
    let landing_y = template.met1_track_near(contact.centre().y);
    let landing = Rect::centred(Point::new(input_track, landing_y), rules.mcon, rules.mcon);
    let pad = landing.bounding(&Rect::new(
        contact.left,
        contact.bottom - rules.li_licon_end_enclosure,
        contact.right,
        contact.top + rules.li_licon_end_enclosure,
    ));
    if source.0 - pad.right < rules.li_space {
        return Err(format!(
            "{}: input pin and source column are {} nm apart",
            spec.name,
            source.0 - pad.right
        ));
    }
    drawing.pin(input, Metal::Li1, pad);
    Ok(drawing)
}
