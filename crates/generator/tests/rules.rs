// Rule values read from the kit

use generator::rules::Rules;
use std::sync::OnceLock;
use technology::{KlayoutDeck, MagicTech};

fn rules() -> &'static Rules {
    static RULES: OnceLock<Rules> = OnceLock::new();
    RULES.get_or_init(|| {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        let deck = KlayoutDeck::read_default().expect("the kit's deck reads");
        Rules::read(&tech, &deck).expect("the kit holds every rule the generator draws to")
    })
}

#[test]
fn poly_pitch_is_the_largest_of_three_pitches() {
    let rules = rules();
    let plain = rules.poly_width + rules.poly_space;
    let contacted_poly = rules.poly_space + rules.licon + 2 * rules.poly_licon_enclosure;
    let contact_to_gate = 2 * rules.contact_to_gate + rules.poly_width + rules.licon;
    assert_eq!(plain, 360);
    assert_eq!(contacted_poly, 480);
    assert_eq!(contact_to_gate, 430);
    assert_eq!(rules.poly_pitch(), 480);
}

#[test]
fn active_length_grows_by_one_pitch_per_gate() {
    let rules = rules();
    assert_eq!(rules.active_length(1), 680);
    for gates in 2..=4 {
        assert_eq!(rules.active_length(gates), 680 + 480 * (gates - 1));
    }
}

#[test]
fn contact_to_gate_is_the_plain_gate_value() {
    assert_eq!(rules().contact_to_gate, 55);
}

#[test]
fn npc_enclosure_is_the_grow_from_poly_contacts() {
    assert_eq!(rules().npc_enclosure, 100);
    assert_eq!(rules().npc_space, 270);
}

#[test]
fn well_width_takes_the_enclosure_when_it_is_larger() {
    let rules = rules();
    let (active, enclosure) = (680, 180);
    assert!(active + 2 * enclosure > rules.nwell_width);
    assert_eq!(rules.well_width(active, enclosure), 1040);
}

#[test]
fn well_width_takes_the_least_width_when_it_is_larger() {
    let rules = rules();
    let (active, enclosure) = (400, 180);
    assert!(active + 2 * enclosure < rules.nwell_width);
    assert_eq!(rules.well_width(active, enclosure), rules.nwell_width);
}

#[test]
fn snap_just_past_a_grid_line() {
    let rules = rules();
    assert_eq!(rules.grid, 5);
    assert_eq!(rules.snap_up(1001), 1005);
    assert_eq!(rules.snap_down(1001), 1000);
}

#[test]
fn snap_on_a_grid_line_keeps_the_value() {
    let rules = rules();
    assert_eq!(rules.snap_up(1000), 1000);
    assert_eq!(rules.snap_down(1000), 1000);
}

#[test]
fn snap_negative_values_toward_their_directions() {
    let rules = rules();
    assert_eq!(rules.snap_up(-1001), -1000);
    assert_eq!(rules.snap_down(-1001), -1005);
    assert_eq!(rules.snap_up(-1000), -1000);
    assert_eq!(rules.snap_down(-1000), -1000);
}

#[test]
fn poly_to_diffusion_space_and_li1_width_match_their_messages() {
    // The kit gives poly.4 as 0.075 um and li.1 as 0.17 um
    assert_eq!(rules().poly_diff_space, 75);
    assert_eq!(rules().li_width, 170);
}
