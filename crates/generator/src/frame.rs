// Rails, well and implant bands

use crate::drawing::{Drawing, Metal};
use crate::layers::Layers;
use crate::library::{CellSpec, Device};
use crate::rules::Rules;
use crate::template::Template;
use geometry::{Point, Rect};

/// Starts a cell of the given number of sites with its rails, nwell and rail implant bands.
pub fn frame(
    name: &str,
    sites: i64,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Drawing {
    let width = sites * template.site_width;
    let height = template.row_height;
    let mut drawing = Drawing::new(name, layers, rules.grid, width, height);
    let half_rail = template.rail_width / 2;

    // Draw both rails on met1 and li1
    for (net, centre) in template.rail_centres() {
        let rail = Rect::new(0, centre - half_rail, width, centre + half_rail);
        drawing.pin(net, Metal::Met1, rail);
        drawing.wire(Metal::Li1, rail);

        // Join them with one mcon per site
        let mut x = template.rail_mcon_offset;
        while x < width {
            drawing.rect(
                layers.mcon,
                Rect::centred(Point::new(x, centre), rules.mcon, rules.mcon),
            );
            x += template.rail_mcon_pitch;
        }
    }

    // Draw the nwell past both side edges
    drawing.rect(
        layers.nwell,
        Rect::new(
            -template.nwell_overhang,
            template.nwell_bottom,
            width + template.nwell_overhang,
            template.nwell_top,
        ),
    );

    // Keep nsdm under VGND and psdm under VPWR
    drawing.rect(
        layers.nsdm,
        Rect::new(0, template.nsdm_bottom, width, template.rail_band_nsdm_top),
    );
    drawing.rect(
        layers.psdm,
        Rect::new(0, template.rail_band_psdm_bottom, width, template.psdm_top),
    );
    drawing
}

/// A vertical span, bottom and top, in nanometres.
pub type Band = (i64, i64);

/// Starts a logic cell with its frame, its implants and the labels of its body terminals.
pub fn logic_frame(spec: &CellSpec, template: &Template, rules: &Rules, layers: Layers) -> Drawing {
    let mut drawing = frame(&spec.name, spec.sites, template, rules, layers);
    logic_implants(&mut drawing, template);
    body_labels(&mut drawing, template, rules);
    drawing
}

/// The nfet band, against the top of its template band, and the pfet band, against the bottom of its,
/// so that both devices stand next to the gate contact row.
pub fn device_bands(
    spec: &CellSpec,
    nfet: Device,
    pfet: Device,
    template: &Template,
) -> Result<(Band, Band), String> {
    let ndiff = (template.ndiff_top - nfet.width, template.ndiff_top);
    let pdiff = (template.pdiff_bottom, template.pdiff_bottom + pfet.width);
    if ndiff.0 < template.ndiff_bottom {
        return Err(format!(
            "{}: nfet of {} nm does not fit its band",
            spec.name, nfet.width
        ));
    }
    if pdiff.1 > template.pdiff_top {
        return Err(format!(
            "{}: pfet of {} nm does not fit its band",
            spec.name, pfet.width
        ));
    }
    if nfet.length != pfet.length {
        return Err(format!("{}: nfet and pfet lengths differ", spec.name));
    }
    Ok((ndiff, pdiff))
}

/// Refuses a template whose gate contact row comes within licon.14 of either device band.
pub fn check_contact_row(
    spec: &CellSpec,
    ndiff: Band,
    pdiff: Band,
    template: &Template,
    rules: &Rules,
) -> Result<(), String> {
    let contact_top = template.gate_contact_bottom + rules.licon;
    let clearance = (template.gate_contact_bottom - ndiff.1).min(pdiff.0 - contact_top);
    if clearance < rules.poly_contact_to_diff {
        return Err(format!(
            "{}: gate contact row is {clearance} nm from a diffusion, where licon.14 needs {} nm",
            spec.name, rules.poly_contact_to_diff
        ));
    }
    Ok(())
}

/// Fills the implants of a logic cell: nsdm up to the nwell edge and psdm above it.
pub fn logic_implants(drawing: &mut Drawing, template: &Template) {
    let layers = drawing.layers;
    let width = drawing.width;
    drawing.rect(
        layers.nsdm,
        Rect::new(0, template.nsdm_bottom, width, template.nwell_bottom),
    );
    drawing.rect(
        layers.psdm,
        Rect::new(0, template.nwell_bottom, width, template.psdm_top),
    );
}

/// Labels the body terminals of a cell with no taps of its own.
pub fn body_labels(drawing: &mut Drawing, template: &Template, rules: &Rules) {
    let layers = drawing.layers;
    let centre = drawing.width / 2;

    // Place both labels on the rail centre lines, where no diffusion lies
    let well = Point::new(centre, template.row_height);
    let substrate = Point::new(centre, 0);
    drawing.body_label(
        "VPB",
        layers.nwell_label,
        layers.nwell_pin,
        well,
        rules.licon,
    );
    drawing.body_label(
        "VNB",
        layers.pwell_label,
        layers.pwell_pin,
        substrate,
        rules.licon,
    );
}

/// Stacks as many contacts as fit between two heights, centred and on the grid.
pub fn contact_stack(bottom: i64, top: i64, rules: &Rules) -> Result<Vec<(i64, i64)>, String> {
    let room = top - bottom;
    if room < rules.licon {
        return Err(format!("no contact fits between y = {bottom} and {top} nm"));
    }
    let pitch = rules.licon + rules.licon_space;
    let count = (room + rules.licon_space) / pitch;
    let used = count * rules.licon + (count - 1) * rules.licon_space;
    let start = rules.snap_down(bottom + (room - used) / 2);
    Ok((0..count)
        .map(|index| {
            let y = start + index * pitch;
            (y, y + rules.licon)
        })
        .collect())
}
