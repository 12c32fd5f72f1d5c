// Tap cell

use crate::drawing::{Drawing, Metal};
use crate::frame::{body_labels, contact_stack, frame};
use crate::layers::Layers;
use crate::library::CellSpec;
use crate::rules::Rules;
use crate::template::Template;
use geometry::Rect;

/// Draws the well tap: a p-tap tied to VGND and an n-tap tied to VPWR, each through li1.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    let mut drawing = frame(&spec.name, spec.sites, template, rules, layers);
    let width = drawing.width;
    let height = drawing.height;

    // Keep both taps half a diffusion space inside the side edges
    let inset = rules.snap_up(rules.diff_space / 2);
    let ptap = Rect::new(
        inset,
        template.ptap_bottom,
        width - inset,
        template.ptap_top,
    );
    let ntap = Rect::new(
        inset,
        template.ntap_bottom,
        width - inset,
        template.ntap_top,
    );
    if ptap.width() < rules.licon {
        return Err(format!(
            "{}: tap of {} nm holds no contact",
            spec.name,
            ptap.width()
        ));
    }
    drawing.rect(layers.tap, ptap);
    drawing.rect(layers.tap, ntap);

    // Draw the tap implants between the rail bands
    drawing.rect(
        layers.psdm,
        Rect::new(0, template.rail_band_nsdm_top, width, template.tap_psdm_top),
    );
    drawing.rect(
        layers.nsdm,
        Rect::new(
            0,
            template.tap_nsdm_bottom,
            width,
            template.rail_band_psdm_bottom,
        ),
    );

    // Contact each tap at its rail's end, which shortens the li1 from the rail
    let contact_left = rules.snap_down((width - rules.licon) / 2);
    let contact_right = contact_left + rules.licon;
    let enclosure = rules.tap_licon_end_enclosure;
    let p_contacts = contact_stack(ptap.bottom + enclosure, ptap.top - enclosure, rules)?;
    let n_contacts = contact_stack(ntap.bottom + enclosure, ntap.top - enclosure, rules)?;
    let p_contacts = shifted(&p_contacts, ptap.bottom + enclosure - p_contacts[0].0);
    let n_contacts = shifted(
        &n_contacts,
        ntap.top - enclosure - n_contacts[n_contacts.len() - 1].1,
    );
    for &(bottom, top) in p_contacts.iter().chain(&n_contacts) {
        drawing.rect(
            layers.licon,
            Rect::new(contact_left, bottom, contact_right, top),
        );
    }

    // Tie strips as wide as li.3 to the next cell allows
    let strip_left = rules.snap_up(rules.li_space / 2);
    let strip_right = width - strip_left;
    let p_top = p_contacts[p_contacts.len() - 1].1 + rules.li_licon_end_enclosure;
    let n_bottom = n_contacts[0].0 - rules.li_licon_end_enclosure;
    drawing.wire(Metal::Li1, Rect::new(strip_left, 0, strip_right, p_top));
    drawing.wire(
        Metal::Li1,
        Rect::new(strip_left, n_bottom, strip_right, height),
    );
    body_labels(&mut drawing, template, rules);
    Ok(drawing)
}

fn shifted(contacts: &[(i64, i64)], by: i64) -> Vec<(i64, i64)> {
    contacts
        .iter()
        .map(|&(bottom, top)| (bottom + by, top + by))
        .collect()
}
