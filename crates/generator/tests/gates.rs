// Gate rows, npc bridging and li1 spacing

mod common;

use common::{kit, project_file};
use formats::Shape;
use generator::drawing::Drawing;
use generator::gates::{bridge_npc, GateRow, NetShapes};
use generator::template::Template;
use geometry::Rect;

fn template() -> Template {
    Template::parse(&project_file("template/icsv.toml")).unwrap()
}

fn npc_rects(drawing: &Drawing) -> Vec<Rect> {
    drawing
        .cell
        .shapes
        .iter()
        .filter(|(layer, _)| *layer == kit().layers.npc)
        .map(|(_, shape)| match shape {
            Shape::Rect(rect) => *rect,
            Shape::Polygon(_) => panic!("npc is drawn as rectangles"),
        })
        .collect()
}

#[test]
fn two_gates_on_site_boundaries_put_the_middle_column_on_a_track() {
    let row = GateRow::new(480, 2, 150, &kit().rules).unwrap();
    assert_eq!(row.gates, [(405, 555), (885, 1035)]);
    assert_eq!(row.contacts, [(180, 350), (635, 805), (1090, 1260)]);
    assert_eq!(row.diffusion(&kit().rules), (140, 1300));
    assert_eq!((row.contacts[1].0 + row.contacts[1].1) / 2, 720);
}

#[test]
fn diffusion_length_matches_the_plan() {
    let rules = &kit().rules;
    for count in 1..=3 {
        let row = GateRow::new(480, count, 150, rules).unwrap();
        let (left, right) = row.diffusion(rules);
        assert_eq!(
            right - left,
            rules.active_length(count as i64),
            "{count} gates"
        );
    }
}

#[test]
fn inner_contact_too_near_a_gate_fails() {
    // A gate of 0.200 um leaves (0.480 - 0.200 - 0.170) / 2 = 0.055 um, exactly licon.11
    let rules = &kit().rules;
    assert!(GateRow::new(480, 2, 200, rules).is_ok());
    let error = GateRow::new(480, 2, 210, rules).unwrap_err();
    assert!(error.contains("too near a gate"), "{error}");
}

#[test]
fn empty_gate_row_fails() {
    assert!(GateRow::new(480, 0, 150, &kit().rules).is_err());
}

#[test]
fn row_past_a_side_edge_fails() {
    let rules = &kit().rules;
    let row = GateRow::new(480, 2, 150, rules).unwrap();
    assert!(row.check_inside(1440, rules, "case").is_ok());

    // The diffusion ends at 1.300 um, so 1.435 um leaves 0.135 um and 1.430 um one grid step less
    assert!(row.check_inside(1435, rules, "case").is_ok());
    let error = row.check_inside(1430, rules, "case").unwrap_err();
    assert!(
        error.contains("case") && error.contains("side edge"),
        "{error}"
    );
}

#[test]
fn npc_closer_than_npc_2_is_bridged() {
    let rules = &kit().rules;
    for (gap, pieces) in [(265, 1), (270, 2)] {
        let mut drawing = Drawing::new("npc_case", kit().layers, 5, 2400, 3330);
        let first = Rect::new(100, 1260, 470, 1630);
        drawing.rect(kit().layers.npc, first);
        drawing.rect(kit().layers.npc, first.translated(370 + gap, 0));
        bridge_npc(&mut drawing, rules);
        let rects = npc_rects(&drawing);
        assert_eq!(rects.len(), pieces, "gap {gap}: {rects:?}");
        if pieces == 1 {
            assert_eq!(rects[0], Rect::new(100, 1260, 470 + 370 + gap, 1630));
        }
    }
}

#[test]
fn li1_nets_one_grid_step_inside_li_3_fail_in_either_order() {
    let rules = &kit().rules;
    let first = Rect::new(0, 0, 170, 400);
    for (gap, clear) in [(170, true), (165, false)] {
        let second = first.translated(170 + gap, 0);
        for (a, b) in [(first, second), (second, first)] {
            let mut nets = NetShapes::default();
            nets.add("A", a);
            nets.add("Y", b);
            let result = nets.check(rules, "case");
            assert_eq!(result.is_ok(), clear, "gap {gap}: {result:?}");
        }
    }
}

#[test]
fn li1_nets_apart_on_a_diagonal_are_measured_corner_to_corner() {
    // 0.120 um across and 0.120 um up is 0.170 um apart only along the diagonal
    let rules = &kit().rules;
    let mut nets = NetShapes::default();
    nets.add("A", Rect::new(0, 0, 170, 170));
    nets.add("Y", Rect::new(290, 290, 460, 460));
    let error = nets.check(rules, "case").unwrap_err();
    assert!(
        error.contains("170 nm") || error.contains("apart"),
        "{error}"
    );

    let mut nets = NetShapes::default();
    nets.add("A", Rect::new(0, 0, 170, 170));
    nets.add("Y", Rect::new(295, 295, 465, 465));
    assert!(nets.check(rules, "case").is_ok());
}

#[test]
fn one_net_may_touch_itself() {
    let mut nets = NetShapes::default();
    nets.add("Y", Rect::new(0, 0, 170, 400));
    nets.add("Y", Rect::new(100, 300, 600, 470));
    assert!(nets.check(&kit().rules, "case").is_ok());
}

#[test]
fn rails_are_held_to_li_3() {
    let template = template();
    let mut nets = NetShapes::with_rails(1440, &template);
    nets.add("Y", Rect::new(635, 410, 805, 900));
    assert!(nets.check(&kit().rules, "case").is_ok());
    nets.add("A", Rect::new(155, 405, 405, 900));
    let error = nets.check(&kit().rules, "case").unwrap_err();
    assert!(error.contains("VGND") && error.contains("A"), "{error}");
}

#[test]
fn nearest_tracks() {
    let template = template();
    assert_eq!(template.li1_track_near(1200), 1200);
    assert_eq!(template.li1_track_near(1175), 1200);
    assert_eq!(template.li1_track_near(1655), 1680);
    assert_eq!(template.met1_track_near(1445), 1295);
    assert_eq!(template.met1_track_near(1475), 1295);
    assert_eq!(template.met1_track_near(1485), 1665);
    assert_eq!(template.rail_li1_edges(), (240, 3090));
}
