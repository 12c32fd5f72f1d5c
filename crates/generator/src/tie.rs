// Tie family

use crate::drawing::{Drawing, Metal};
use crate::frame::logic_frame;
use crate::gates::{
    bridge_npc, contact_column, distance, gate_contact, landing, li1_pin, signal_contact_limits,
    GateRow, HeadEnds, NetShapes,
};
use crate::layers::Layers;
use crate::library::CellSpec;
use crate::rules::Rules;
use crate::template::Template;
use geometry::{Point, Rect};

/// Draws a transistor tie cell: the pfet drives the high output and takes its gate from the low one,
/// and the nfet drives the low output and takes its gate from the high one.
///
/// The nfet stands at the left against the VGND rail's li1 and the pfet at the right against the
/// VPWR rail's li1. The low output crosses the cell on a met1 track near the contact row, and the
/// high output on a track above it, so the two cross-coupled nets never meet on li1.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let nfet = spec.nfet()?;
    let pfet = spec.pfet()?;
    let (high, low) = match spec.outputs.as_slice() {
        [high, low] => (high, low),
        _ => return Err(format!("{} must have a high and a low output", spec.name)),
    };
    if nfet.length != pfet.length {
        return Err(format!("{}: nfet and pfet lengths differ", spec.name));
    }

    let mut drawing = logic_frame(spec, template, rules, layers);
    let width = drawing.width;
    let height = drawing.height;

    // Centre the nfet's gate on the first site boundary and the pfet's on the second
    let n_row = GateRow::new(template.site_width, 1, nfet.length, rules)?;
    let p_row = GateRow::new(2 * template.site_width, 1, pfet.length, rules)?;
    n_row.check_inside(width, rules, &spec.name)?;
    p_row.check_inside(width, rules, &spec.name)?;
    let n_span = n_row.diffusion(rules);
    let p_span = p_row.diffusion(rules);

    // Set each device against its rail's li1
    let (lowest, highest) = signal_contact_limits(template, rules);
    let end = rules.diff_licon_end_enclosure;
    let ndiff = (lowest - end, lowest - end + nfet.width);
    let pdiff = (highest + end - pfet.width, highest + end);
    if ndiff.1 > template.ndiff_top || pdiff.0 < template.pdiff_bottom {
        return Err(format!(
            "{}: nfet of {} nm or pfet of {} nm does not fit its band",
            spec.name, nfet.width, pfet.width
        ));
    }
    drawing.rect(layers.diff, Rect::new(n_span.0, ndiff.0, n_span.1, ndiff.1));
    drawing.rect(layers.diff, Rect::new(p_span.0, pdiff.0, p_span.1, pdiff.1));

    // Contact both devices
    let low_column = contact_column(
        &mut drawing,
        rules,
        n_row.contacts[0],
        ndiff.0 + end,
        ndiff.1 - end,
    )?;
    let ground = contact_column(
        &mut drawing,
        rules,
        n_row.contacts[1],
        ndiff.0 + end,
        ndiff.1 - end,
    )?;
    let supply = contact_column(
        &mut drawing,
        rules,
        p_row.contacts[0],
        pdiff.0 + end,
        pdiff.1 - end,
    )?;
    let high_column = contact_column(
        &mut drawing,
        rules,
        p_row.contacts[1],
        pdiff.0 + end,
        pdiff.1 - end,
    )?;
    let mut nets = NetShapes::with_rails(width, template);
    for (net, rect) in [
        ("VGND", Rect::new(ground.left, 0, ground.right, ground.top)),
        (
            "VPWR",
            Rect::new(supply.left, supply.bottom, supply.right, height),
        ),
    ] {
        drawing.wire(Metal::Li1, rect);
        nets.add(net, rect);
    }

    // Contact the pfet's gate on the low output's track near the contact row
    let n_gate = n_row.gates[0];
    let p_gate = p_row.gates[0];
    let low_y = template.met1_track_near(template.gate_contact_bottom + rules.licon / 2);
    let p_contact = Rect::centred(
        Point::new((p_gate.0 + p_gate.1) / 2, low_y),
        rules.licon,
        rules.licon,
    );
    let low_landing = landing(template.li1_offset, low_y, rules);
    let low_strip = Rect::new(
        low_landing.left,
        p_contact.bottom,
        p_contact.right + rules.li_licon_end_enclosure,
        p_contact.top,
    );

    // Take the first track above whose strip and npc clear the low output's
    let npc_reach = |contact: Rect| contact.grown(rules.npc_enclosure, rules.npc_enclosure);
    let mut high_y = low_y;
    let n_contact = loop {
        high_y += template.met1_pitch;
        let contact = Rect::centred(
            Point::new((n_gate.0 + n_gate.1) / 2, high_y),
            rules.licon,
            rules.licon,
        );
        let npc_clear =
            distance(npc_reach(contact), npc_reach(p_contact)) >= rules.npc_space as f64;
        let li_clear = contact.bottom - low_strip.top >= rules.li_space;
        if npc_clear && li_clear {
            break contact;
        }
        if contact.top > highest {
            return Err(format!(
                "{}: no track above the low output is clear",
                spec.name
            ));
        }
    };
    let high_landing = landing(
        template.li1_track_near(high_column.left + rules.licon / 2),
        high_y,
        rules,
    );
    let high_strip = Rect::new(
        n_contact.left - rules.li_licon_end_enclosure,
        n_contact.bottom,
        high_landing.right,
        n_contact.top,
    );

    // Hold both poly contacts clear of both devices
    let diffusions = [
        Rect::new(n_span.0, ndiff.0, n_span.1, ndiff.1),
        Rect::new(p_span.0, pdiff.0, p_span.1, pdiff.1),
    ];
    for contact in [p_contact, n_contact] {
        for diffusion in diffusions {
            if distance(contact, diffusion) < rules.poly_contact_to_diff as f64 {
                return Err(format!(
                    "{}: the gate contact at {contact:?} is within licon.14 of a diffusion",
                    spec.name
                ));
            }
        }
    }

    // Draw each gate from its device to its contact
    let n_head = gate_contact(&mut drawing, rules, n_contact, n_gate, HeadEnds::Sides);
    let p_head = gate_contact(&mut drawing, rules, p_contact, p_gate, HeadEnds::Sides);
    bridge_npc(&mut drawing, rules);
    let n_poly = [
        n_head,
        Rect::new(
            n_gate.0,
            ndiff.0 - rules.poly_overhang,
            n_gate.1,
            n_head.top,
        ),
    ];
    let p_poly = [
        p_head,
        Rect::new(
            p_gate.0,
            p_head.bottom,
            p_gate.1,
            pdiff.1 + rules.poly_overhang,
        ),
    ];
    for rect in n_poly.iter().chain(&p_poly) {
        drawing.rect(layers.poly, *rect);
    }

    // Keep the two gates' poly apart by poly.2
    for n_rect in n_poly {
        for p_rect in p_poly {
            let gap = distance(n_rect, p_rect);
            if gap < rules.poly_space as f64 {
                return Err(format!(
                    "{}: the two gates' poly are {gap:.0} nm apart",
                    spec.name
                ));
            }
        }
    }

    // Join each output's column to its strip
    let low_shapes = [
        low_strip,
        Rect::new(
            low_column.left,
            low_column.bottom,
            low_column.right,
            low_strip.top,
        ),
    ];
    let high_shapes = [
        high_strip,
        Rect::new(
            high_column.left,
            high_strip.bottom,
            high_column.right,
            high_column.top,
        ),
    ];
    for shape in high_shapes {
        nets.add(high, shape);
    }
    for shape in low_shapes {
        nets.add(low, shape);
    }
    nets.check(rules, &spec.name)?;
    li1_pin(&mut drawing, high, &high_shapes);
    li1_pin(&mut drawing, low, &low_shapes);
    Ok(drawing)
}
