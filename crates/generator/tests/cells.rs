// Committed cells drawn with the kit's rules

mod common;

use common::{kit, project_file};
use formats::{Cell, GdsLayer, Shape};
use generator::abstracts::abstract_of;
use generator::drawing::Drawing;
use generator::library::{parse_library, CellSpec, Family};
use generator::template::Template;
use geometry::{Point, Rect, Region};

fn template_text() -> String {
    project_file("template/icsv.toml")
}

fn library_text() -> String {
    project_file("cells/library.toml")
}

fn replaced(text: &str, old: &str, new: &str) -> String {
    assert!(text.contains(old), "no `{old}` to replace");
    text.replacen(old, new, 1)
}

fn template() -> Template {
    Template::parse(&template_text()).unwrap()
}

fn spec(cells: &[CellSpec], name: &str) -> CellSpec {
    cells
        .iter()
        .find(|cell| cell.name == name)
        .unwrap_or_else(|| panic!("no cell {name}"))
        .clone()
}

fn committed(name: &str) -> CellSpec {
    spec(&parse_library(&library_text()).unwrap(), name)
}

fn every_cell() -> Vec<CellSpec> {
    parse_library(&library_text()).unwrap()
}

fn logic_cells() -> Vec<CellSpec> {
    every_cell()
        .into_iter()
        .filter(|cell| !cell.outputs.is_empty())
        .collect()
}

fn draw(spec: &CellSpec, template: &Template) -> Result<Drawing, String> {
    let kit = kit();
    generator::draw(spec, template, &kit.rules, kit.layers)
}

/// Every shape vertex and label position of a cell that is off the grid.
fn off_grid(cell: &Cell, grid: i64) -> Vec<Point> {
    let mut points = Vec::new();
    for (_, shape) in &cell.shapes {
        match shape {
            Shape::Rect(rect) => points.extend([
                Point::new(rect.left, rect.bottom),
                Point::new(rect.right, rect.bottom),
                Point::new(rect.right, rect.top),
                Point::new(rect.left, rect.top),
            ]),
            Shape::Polygon(vertices) => points.extend(vertices.iter().copied()),
        }
    }
    points.extend(cell.labels.iter().map(|label| label.at));
    points.retain(|point| point.x.rem_euclid(grid) != 0 || point.y.rem_euclid(grid) != 0);
    points
}

fn rects_on(drawing: &Drawing, layer: GdsLayer) -> Vec<Rect> {
    drawing
        .cell
        .shapes
        .iter()
        .filter(|(on, _)| *on == layer)
        .map(|(_, shape)| match shape {
            Shape::Rect(rect) => *rect,
            Shape::Polygon(_) => panic!("the generator draws rectangles only"),
        })
        .collect()
}

fn spans(rects: &[Rect]) -> Vec<(i64, i64)> {
    let mut spans: Vec<(i64, i64)> = rects.iter().map(|rect| (rect.bottom, rect.top)).collect();
    spans.sort();
    spans
}

fn pin_shapes(drawing: &Drawing, name: &str) -> Vec<Rect> {
    drawing
        .pins
        .iter()
        .filter(|pin| pin.name == name)
        .map(|pin| pin.rect)
        .collect()
}

fn pin(drawing: &Drawing, name: &str) -> Rect {
    let shapes: Vec<Rect> = drawing
        .pins
        .iter()
        .filter(|pin| pin.name == name)
        .map(|pin| pin.rect)
        .collect();
    assert_eq!(shapes.len(), 1, "pin {name} has {} shapes", shapes.len());
    shapes[0]
}

/// An mcon-sized square inside the pin centred on an li1 track and a met1 track.
fn track_landing(pin: Rect, template: &Template, mcon: i64) -> Option<Point> {
    let columns = (0..)
        .map(|k| template.li1_offset + k * template.li1_pitch)
        .take_while(|x| *x <= pin.right);
    let rows: Vec<i64> = (0..)
        .map(|k| template.met1_offset + k * template.met1_pitch)
        .take_while(|y| *y <= pin.top)
        .collect();
    for x in columns {
        for &y in &rows {
            let centre = Point::new(x, y);
            if pin.contains(&Rect::centred(centre, mcon, mcon)) {
                return Some(centre);
            }
        }
    }
    None
}

#[test]
fn every_cell_lies_on_the_grid() {
    let template = template();
    let grid = kit().rules.grid;
    assert_eq!(grid, 5);
    for spec in every_cell() {
        eprintln!("grid: {}", spec.name);
        let drawing = draw(&spec, &template).unwrap();
        assert_eq!(off_grid(&drawing.cell, grid), [], "{}", spec.name);
        let merged = drawing.merged().unwrap();
        assert_eq!(off_grid(&merged, grid), [], "{} merged", spec.name);
    }
}

#[test]
fn gate_contact_one_nanometre_off_is_reported_off_grid() {
    let text = replaced(
        &template_text(),
        "gate_contact_bottom = 1.360",
        "gate_contact_bottom = 1.361",
    );
    let template = Template::parse(&text).unwrap();
    let grid = kit().rules.grid;
    let drawing = draw(&committed("icsv_inv_1"), &template).unwrap();
    let points = off_grid(&drawing.cell, grid);
    assert!(!points.is_empty());
    assert!(points.iter().any(|point| point.y == 1361), "{points:?}");
    assert!(points.iter().all(|point| point.x % grid == 0), "{points:?}");
}

#[test]
fn pin_labels_lie_inside_their_pins() {
    let template = template();
    for spec in every_cell() {
        let name = &spec.name;
        let drawing = draw(&spec, &template).unwrap();
        for pin in &drawing.pins {
            let labels: Vec<_> = drawing
                .cell
                .labels
                .iter()
                .filter(|label| label.text == pin.name)
                .collect();
            assert_eq!(
                labels.len(),
                1,
                "{name}: pin {} has {} labels",
                pin.name,
                labels.len()
            );
            let at = labels[0].at;
            assert!(
                pin_shapes(&drawing, &pin.name)
                    .iter()
                    .any(|shape| shape.contains_point(at)),
                "{name}: label {} at {at:?} lies outside its pin",
                pin.name
            );
        }
    }
}

#[test]
fn tap_diffusion_and_implants_follow_the_template() {
    let template = template();
    let layers = kit().layers;
    let drawing = draw(&committed("icsv_tap"), &template).unwrap();
    assert_eq!(
        spans(&rects_on(&drawing, layers.tap)),
        [
            (template.ptap_bottom, template.ptap_top),
            (template.ntap_bottom, template.ntap_top)
        ]
    );
    assert_eq!(
        spans(&rects_on(&drawing, layers.psdm)),
        [
            (template.rail_band_nsdm_top, template.tap_psdm_top),
            (template.rail_band_psdm_bottom, template.psdm_top)
        ]
    );
    assert_eq!(
        spans(&rects_on(&drawing, layers.nsdm)),
        [
            (template.nsdm_bottom, template.rail_band_nsdm_top),
            (template.tap_nsdm_bottom, template.rail_band_psdm_bottom)
        ]
    );
    for rect in rects_on(&drawing, layers.psdm)
        .into_iter()
        .chain(rects_on(&drawing, layers.nsdm))
    {
        assert_eq!((rect.left, rect.right), (0, drawing.width), "{rect:?}");
    }
}

#[test]
fn every_width_is_its_sites() {
    let template = template();
    for spec in every_cell() {
        let drawing = draw(&spec, &template).unwrap();
        let width = spec.sites * template.site_width;
        assert_eq!(drawing.width, width, "{}", spec.name);
        assert_eq!(
            rects_on(&drawing, kit().layers.boundary),
            [Rect::new(0, 0, width, template.row_height)],
            "{}",
            spec.name
        );
    }
}

#[test]
fn every_signal_pin_holds_a_landing_on_both_track_grids() {
    let template = template();
    let mcon = kit().rules.mcon;
    for spec in logic_cells() {
        let drawing = draw(&spec, &template).unwrap();
        for name in spec.inputs.iter().chain(&spec.outputs) {
            let shapes = pin_shapes(&drawing, name);
            assert!(
                shapes
                    .iter()
                    .any(|shape| track_landing(*shape, &template, mcon).is_some()),
                "{} {name} at {shapes:?} holds no landing",
                spec.name
            );
        }
    }
}

#[test]
fn inverter_input_lands_on_the_first_track() {
    let template = template();
    let mcon = kit().rules.mcon;
    let drawing = draw(&committed("icsv_inv_1"), &template).unwrap();
    let landing = track_landing(pin(&drawing, "A"), &template, mcon).unwrap();
    assert_eq!(landing, Point::new(240, 1295));
}

#[test]
fn nfet_too_wide_for_its_band_fails() {
    let text = replaced(
        &library_text(),
        "nfet = { width = 0.74",
        "nfet = { width = 0.90",
    );
    let spec = spec(&parse_library(&text).unwrap(), "icsv_inv_1");
    let error = draw(&spec, &template()).unwrap_err();
    assert!(
        error.contains("icsv_inv_1") && error.contains("nfet"),
        "{error}"
    );
}

#[test]
fn pfet_too_wide_for_its_band_fails() {
    let text = replaced(
        &library_text(),
        "pfet = { width = 1.12",
        "pfet = { width = 1.30",
    );
    let spec = spec(&parse_library(&text).unwrap(), "icsv_inv_1");
    let error = draw(&spec, &template()).unwrap_err();
    assert!(
        error.contains("icsv_inv_1") && error.contains("pfet"),
        "{error}"
    );
}

#[test]
fn devices_filling_their_bands_draw_and_one_grid_step_more_fails() {
    let template = template();
    let grid = kit().rules.grid;
    let bands = [
        (
            "nfet = { width = 0.74",
            "nfet",
            template.ndiff_top - template.ndiff_bottom,
        ),
        (
            "pfet = { width = 1.12",
            "pfet",
            template.pdiff_top - template.pdiff_bottom,
        ),
    ];
    for (old, device, band) in bands {
        for (width, fits) in [(band, true), (band + grid, false)] {
            let new = format!("{device} = {{ width = {:.3}", width as f64 / 1000.0);
            let text = replaced(&library_text(), old, &new);
            let spec = spec(&parse_library(&text).unwrap(), "icsv_inv_1");
            let result = draw(&spec, &template);
            assert_eq!(
                result.is_ok(),
                fits,
                "{device} of {width} nm: {:?}",
                result.err()
            );
        }
    }
}

#[test]
fn abstract_lists_pins_rails_and_obstructions() {
    let template = template();
    let layers = kit().layers;
    for spec in every_cell() {
        let name = &spec.name;
        let drawing = draw(&spec, &template).unwrap();
        let lef = abstract_of(&spec, &drawing, &template).unwrap();

        // Check pin order and rail shapes
        let pins: Vec<&str> = lef.pins.iter().map(|pin| pin.name.as_str()).collect();
        let expected: Vec<&str> = spec
            .ports
            .iter()
            .map(String::as_str)
            .filter(|port| *port != "VNB" && *port != "VPB")
            .collect();
        assert_eq!(pins, expected, "{name}");
        for pin in &lef.pins {
            let rail = pin.name == "VGND" || pin.name == "VPWR";
            let shape = pin.shape.as_deref();
            assert_eq!(shape, rail.then_some("ABUTMENT"), "{name} {}", pin.name);
        }

        // Find li1 drawn without a pin purpose
        let pin_shapes = rects_on(&drawing, layers.li_pin);
        let wires: Vec<Rect> = rects_on(&drawing, layers.li)
            .into_iter()
            .filter(|rect| !pin_shapes.contains(rect))
            .collect();
        assert!(!wires.is_empty(), "{name}");
        let li1_obstructions: Vec<Rect> = lef
            .obstructions
            .iter()
            .filter(|(layer, _)| layer == "li1")
            .map(|(_, rect)| *rect)
            .collect();
        for wire in &wires {
            assert!(
                li1_obstructions.contains(wire),
                "{name}: {wire:?} not under OBS"
            );
        }
        assert_eq!(li1_obstructions.len(), wires.len(), "{name}");
    }
    let inverter = committed("icsv_inv_1");
    let drawing = draw(&inverter, &template).unwrap();
    let lef = abstract_of(&inverter, &drawing, &template).unwrap();
    let pins: Vec<&str> = lef.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(pins, ["A", "VGND", "VPWR", "Y"]);
}

fn inverter_with(old: &str, new: &str) -> Result<Drawing, String> {
    let template = Template::parse(&replaced(&template_text(), old, new)).unwrap();
    draw(&committed("icsv_inv_1"), &template)
}

#[test]
fn gate_contact_row_keeps_licon_14_to_both_diffusions() {
    // The nfet ends at 1.170 and the pfet starts at 1.830, so the 0.170 contact row may sit from 1.360 to 1.470
    for bottom in ["1.360", "1.470"] {
        let line = format!("gate_contact_bottom = {bottom}");
        assert!(
            inverter_with("gate_contact_bottom = 1.360", &line).is_ok(),
            "{line}"
        );
    }
    for bottom in ["1.355", "1.475"] {
        let line = format!("gate_contact_bottom = {bottom}");
        let error = inverter_with("gate_contact_bottom = 1.360", &line).unwrap_err();
        assert!(error.contains("gate contact row"), "{line}: {error}");
    }
}

#[test]
fn nwell_must_hold_the_pfet() {
    assert!(inverter_with("[nwell]\nbottom = 1.650", "[nwell]\nbottom = 1.650").is_ok());
    let error = inverter_with("[nwell]\nbottom = 1.650", "[nwell]\nbottom = 1.655").unwrap_err();
    assert!(error.contains("nwell"), "{error}");

    // A 0.680 um active with 0.180 um enclosure needs 1.040 um, reached at an overhang of -0.200
    assert!(inverter_with("overhang = 0.190", "overhang = -0.200").is_ok());
    let error = inverter_with("overhang = 0.190", "overhang = -0.205").unwrap_err();
    assert!(error.contains("nwell"), "{error}");
}

/// Gate areas, where poly crosses diffusion, below or above the nwell edge, one rectangle a gate.
fn gates(drawing: &Drawing, below_nwell: bool, template: &Template) -> Vec<Rect> {
    let layers = kit().layers;
    let poly = Region::from_rects(rects_on(drawing, layers.poly));
    let diff = Region::from_rects(rects_on(drawing, layers.diff));

    // Join the slabs of each gate, which a jog in the diffusion beside it splits
    let mut gates: Vec<Rect> = Vec::new();
    for slab in poly.intersection(&diff).rects() {
        if (slab.top <= template.nwell_bottom) != below_nwell {
            continue;
        }
        match gates.iter_mut().find(|gate| {
            gate.left == slab.left && gate.right == slab.right && gate.top == slab.bottom
        }) {
            Some(gate) => gate.top = slab.top,
            None => gates.push(slab),
        }
    }
    gates
}

#[test]
fn devices_are_drawn_at_their_listed_widths() {
    let template = template();
    let expected = [
        ("icsv_nand2_1", vec![740, 740], vec![1120, 1120]),
        ("icsv_aoi21_1", vec![360, 740, 740], vec![1120, 1120, 1120]),
        ("icsv_conb_1", vec![360], vec![420]),
        ("icsv_buf_2", vec![740, 740, 740], vec![1120, 1120, 1120]),
    ];
    for (name, nfets, pfets) in expected {
        let drawing = draw(&committed(name), &template).unwrap();
        let widths = |below| {
            let mut gates = gates(&drawing, below, &template);
            gates.sort_by_key(|gate| gate.left);
            for gate in &gates {
                assert_eq!(gate.width(), 150, "{name}: gate length at {gate:?}");
            }
            gates.iter().map(Rect::height).collect::<Vec<_>>()
        };
        assert_eq!(widths(true), nfets, "{name} nfets");
        assert_eq!(widths(false), pfets, "{name} pfets");
    }
}

#[test]
fn gate_contacts_keep_clear_of_the_side_edges() {
    // Half of npc.2 plus the npc grow, so that npc and poly heads clear a mirrored neighbour
    let template = template();
    let layers = kit().layers;
    let inset = 235;
    for spec in logic_cells() {
        let drawing = draw(&spec, &template).unwrap();
        let poly = Region::from_rects(rects_on(&drawing, layers.poly));
        let diff = Region::from_rects(rects_on(&drawing, layers.diff));
        let mut found = 0;
        for contact in rects_on(&drawing, layers.licon) {
            let on_poly = poly.covers(&Region::from_rect(contact));
            let on_diff = !diff.intersection(&Region::from_rect(contact)).is_empty();
            assert!(!(on_poly && on_diff), "{}: {contact:?} on both", spec.name);
            if on_poly {
                found += 1;
                assert!(
                    contact.left >= inset && contact.right <= drawing.width - inset,
                    "{}: gate contact {contact:?}",
                    spec.name
                );
            }
        }
        // The tie contacts both of its gates, and the buffer its output stage too
        let gate_nets = match spec.family {
            Family::Tie => 2,
            Family::Buffer => spec.inputs.len() + 1,
            _ => spec.inputs.len(),
        };
        assert_eq!(found, gate_nets, "{}", spec.name);
    }
}

fn drawn_with_row(name: &str, bottom: &str) -> Result<Drawing, String> {
    let line = format!("gate_contact_bottom = {bottom}");
    let text = replaced(&template_text(), "gate_contact_bottom = 1.360", &line);
    draw(&committed(name), &Template::parse(&text).unwrap())
}

#[test]
fn contact_row_limits_of_the_gates_with_pads() {
    // licon.14 to the nfet sets the lowest row. Above 1.390 the input landing moves to the 1.665 track,
    // which brings the pads within li.3 of the pfet contacts in the NAND and leaves no room for VPWR's in the AOI
    let highest = [
        ("icsv_nand2_1", "apart on li1"),
        ("icsv_aoi21_1", "no contact fits"),
    ];
    for (name, cause) in highest {
        for bottom in ["1.360", "1.390"] {
            let result = drawn_with_row(name, bottom);
            assert!(result.is_ok(), "{name} at {bottom}: {:?}", result.err());
        }
        let error = drawn_with_row(name, "1.355").unwrap_err();
        assert!(error.contains("licon.14"), "{name}: {error}");
        let error = drawn_with_row(name, "1.395").unwrap_err();
        assert!(error.contains(cause), "{name}: {error}");
    }
}

#[test]
fn aoi21_b1_nfet_no_wider_than_the_a_nfets() {
    let template = template();
    let text = replaced(
        &library_text(),
        "b1_nfet = { width = 0.36",
        "b1_nfet = { width = 0.745",
    );
    let error = draw(
        &spec(&parse_library(&text).unwrap(), "icsv_aoi21_1"),
        &template,
    )
    .unwrap_err();
    assert!(error.contains("B1's nfet"), "{error}");

    let text = replaced(
        &library_text(),
        "b1_nfet = { width = 0.36, length = 0.15 }\n",
        "",
    );
    let error = draw(
        &spec(&parse_library(&text).unwrap(), "icsv_aoi21_1"),
        &template,
    )
    .unwrap_err();
    assert!(error.contains("b1_nfet"), "{error}");
}

#[test]
fn tie_needs_a_high_and_a_low_output() {
    let text = replaced(
        &library_text(),
        "outputs = [\"HI\", \"LO\"]",
        "outputs = [\"HI\"]",
    );
    let error = draw(
        &spec(&parse_library(&text).unwrap(), "icsv_conb_1"),
        &template(),
    )
    .unwrap_err();
    assert!(error.contains("high and a low"), "{error}");
}

#[test]
fn aoi21_a1_head_keeps_poly_2_to_the_a2_gate() {
    // Moving the li1 tracks right widens B1's pad, which pushes the output and A1's contact toward A2.
    // At an offset of 0.340 um A1's head ends 0.210 um from A2's gate, exactly poly.2.
    let drawn = |offset: &str| {
        let line = format!("li1_offset = {offset}");
        let text = replaced(&template_text(), "li1_offset = 0.240", &line);
        draw(&committed("icsv_aoi21_1"), &Template::parse(&text).unwrap())
    };
    if let Err(error) = drawn("0.340") {
        assert!(!error.contains("poly head"), "{error}");
    }
    let error = drawn("0.345").unwrap_err();
    assert!(error.contains("A1's poly head is 205 nm"), "{error}");
}

#[test]
fn tie_gate_contacts_keep_licon_14_to_both_devices() {
    // Each gate contact stands 0.055 um beside the other device's diffusion, so licon.14 needs 0.182 um of height
    // between them, which a device of 0.595 um leaves and one of 0.600 um does not
    for (device, committed_width) in [("nfet", "0.36"), ("pfet", "0.42")] {
        for (width, fits) in [("0.595", true), ("0.600", false)] {
            let old = format!("\n{device} = {{ width = {committed_width},");
            let new = format!("\n{device} = {{ width = {width},");
            let text = replaced(&library_text(), &old, &new);
            let result = draw(
                &spec(&parse_library(&text).unwrap(), "icsv_conb_1"),
                &template(),
            );
            match (result, fits) {
                (Ok(_), true) => {}
                (Err(error), false) => {
                    assert!(error.contains("licon.14"), "{device} {width}: {error}")
                }
                (result, _) => panic!("{device} of {width} um: {:?}", result.err()),
            }
        }
    }
}

/// Resistors of the hand-counted tie netlist that end on a body port.
fn tie_contacts(netlist: &str, body: &str) -> usize {
    netlist
        .lines()
        .filter(|line| line.starts_with('R'))
        .filter(|line| {
            line.split_whitespace()
                .skip(1)
                .take(2)
                .any(|node| node == body)
        })
        .count()
}

#[test]
fn tap_contacts_match_the_tie_netlist() {
    eprintln!("counting the tap's licons against cells/icsv_tap.rc.spice");
    let layers = kit().layers;
    let drawing = draw(&committed("icsv_tap"), &template()).unwrap();
    let netlist = project_file("cells/icsv_tap.rc.spice");
    let licons = rects_on(&drawing, layers.licon);
    let on_tap = |tap: &Rect| licons.iter().filter(|licon| tap.contains(licon)).count();

    // The p-tap lies below the n-tap
    let mut taps = rects_on(&drawing, layers.tap);
    taps.sort_by_key(|tap| tap.bottom);
    assert_eq!(taps.len(), 2);
    assert_eq!(
        on_tap(&taps[0]),
        tie_contacts(&netlist, "VNB"),
        "p-tap licons"
    );
    assert_eq!(
        on_tap(&taps[1]),
        tie_contacts(&netlist, "VPB"),
        "n-tap licons"
    );
    assert_eq!(
        rects_on(&drawing, layers.mcon).len(),
        2,
        "one mcon on each rail"
    );
}

#[test]
fn buffer_needs_five_sites() {
    // A's contact stands past the diffusion, so a fourth site leaves it within the npc inset of the edge
    let template = template();
    let mut spec = committed("icsv_buf_2");
    assert!(draw(&spec, &template).is_ok());
    spec.sites = 4;
    let error = draw(&spec, &template).unwrap_err();
    assert!(error.contains("from the right edge"), "{error}");
}

#[test]
fn buffer_head_keeps_poly_2_to_the_input_gate() {
    let template = template();
    let layers = kit().layers;
    let drawing = draw(&committed("icsv_buf_2"), &template).unwrap();
    let poly = Region::from_rects(rects_on(&drawing, layers.poly));
    let mut gates = gates(&drawing, true, &template);
    gates.sort_by_key(|gate| gate.left);
    let input_gate = gates[2];

    // Measure from the input gate to the poly on its left in the contact row
    let row = template.gate_contact_bottom;
    let probe = Rect::new(0, row, input_gate.left, row + 170);
    let reach = poly
        .intersection(&Region::from_rect(probe))
        .rects()
        .iter()
        .map(|rect| rect.right)
        .max()
        .unwrap();
    assert_eq!(input_gate.left - reach, 210);
}
