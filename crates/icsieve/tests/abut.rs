// icsieve abut at the limits of its seam rules

mod common;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use common::{icsieve, scratch, text, write_cells, write_cut, Run};
use formats::{Cell, GdsLayer, LefSite};
use geometry::Rect;
use icsieve::seam::SeamRules;
use technology::{KlayoutDeck, MagicTech};

const SITE: i64 = 480;
const HEIGHT: i64 = 3330;
const RAIL: i64 = 240;
const NWELL_BOTTOM: i64 = 1650;
const BAND: i64 = 190;

struct Layers {
    standard_cell: GdsLayer,
    nwell: GdsLayer,
    nsdm: GdsLayer,
    psdm: GdsLayer,
    diff: GdsLayer,
    tap: GdsLayer,
    poly: GdsLayer,
    npc: GdsLayer,
    li: GdsLayer,
    met1: GdsLayer,
}

fn kit() -> &'static (MagicTech, KlayoutDeck) {
    static KIT: OnceLock<(MagicTech, KlayoutDeck)> = OnceLock::new();
    KIT.get_or_init(|| {
        (
            MagicTech::read_default().expect("the kit's tech file reads"),
            KlayoutDeck::read_default().expect("the kit's deck reads"),
        )
    })
}

fn layers() -> &'static Layers {
    static LAYERS: OnceLock<Layers> = OnceLock::new();
    LAYERS.get_or_init(|| {
        let layer = |name: &str| kit().0.gds_layer(name).unwrap();
        Layers {
            standard_cell: layer("STDCELL"),
            nwell: layer("NWELL"),
            nsdm: layer("NSDM"),
            psdm: layer("PSDM"),
            diff: layer("DIFF"),
            tap: layer("TAP"),
            poly: layer("POLY"),
            npc: layer("NPC"),
            li: layer("LI"),
            met1: layer("MET1"),
        }
    })
}

/// A cell of a number of sites with its frame, both rails and an nwell 0.190 um past both side edges.
fn railed(name: &str, sites: i64) -> Cell {
    let layers = layers();
    let width = sites * SITE;
    let mut cell = Cell::new(name);
    cell.add_rect(layers.standard_cell, Rect::new(0, 0, width, HEIGHT));
    for centre in [0, HEIGHT] {
        cell.add_rect(
            layers.met1,
            Rect::new(0, centre - RAIL, width, centre + RAIL),
        );
        cell.add_rect(layers.li, Rect::new(0, centre - 85, width, centre + 85));
    }
    cell.add_rect(
        layers.nwell,
        Rect::new(-BAND, NWELL_BOTTOM, width + BAND, HEIGHT + BAND),
    );
    cell
}

/// A logic cell: nsdm up to the nwell edge and psdm above it.
fn frame(name: &str, sites: i64) -> Cell {
    let layers = layers();
    let width = sites * SITE;
    let mut cell = railed(name, sites);
    cell.add_rect(layers.nsdm, Rect::new(0, -BAND, width, NWELL_BOTTOM));
    cell.add_rect(
        layers.psdm,
        Rect::new(0, NWELL_BOTTOM, width, HEIGHT + BAND),
    );
    cell
}

/// A one-site tap whose implants leave the rail bands to the logic cells' implants.
fn tap(name: &str) -> Cell {
    let layers = layers();
    let mut cell = railed(name, 1);
    cell.add_rect(layers.nsdm, Rect::new(0, -BAND, SITE, BAND));
    cell.add_rect(layers.psdm, Rect::new(0, BAND, SITE, 1270));
    cell.add_rect(layers.tap, Rect::new(135, 315, 345, 1145));
    cell.add_rect(layers.nsdm, Rect::new(0, 2030, SITE, HEIGHT - BAND));
    cell.add_rect(
        layers.psdm,
        Rect::new(0, HEIGHT - BAND, SITE, HEIGHT + BAND),
    );
    cell.add_rect(layers.tap, Rect::new(135, 2155, 345, 3015));
    cell
}

/// Writes each cell as NAME.gds, the cell list and a site file, and runs abut on the folder.
fn abut(folder: &Path, cells: &[Cell], extra: &[&str]) -> Run {
    let gds = folder.join("gds");
    std::fs::create_dir_all(&gds).unwrap();
    let mut list = String::from("# cells of one test\n");
    for cell in cells {
        write_cells(
            &gds.join(format!("{}.gds", cell.name)),
            std::slice::from_ref(cell),
        );
        list.push_str(&format!("[[cell]]\nname = \"{}\"\n", cell.name));
    }
    let cells_file = folder.join("library.toml");
    std::fs::write(&cells_file, list).unwrap();
    let site_file = folder.join("site.lef");
    let site = LefSite {
        name: "test_site".to_string(),
        class: "CORE".to_string(),
        symmetry: "Y".to_string(),
        width: SITE,
        height: HEIGHT,
    };
    formats::write_lef(&site_file, &[], &[site]).unwrap();
    let mut arguments = vec![
        "abut",
        text(&gds),
        "--site",
        "test_site",
        "--site-lef",
        text(&site_file),
        "--cells",
        text(&cells_file),
        "--tap",
        "test_tap",
    ];
    arguments.extend_from_slice(extra);
    icsieve(&arguments)
}

fn only_line(run: &Run) -> String {
    assert_eq!(run.status, 1, "{}", run.stderr);
    let lines = run.lines();
    assert_eq!(lines.len(), 1, "{lines:?}");
    lines[0].to_string()
}

/// The finding of the seam of `left` beside `right`, both unflipped.
fn left_right_line(run: &Run) -> String {
    run.lines()
        .into_iter()
        .find(|line| line.starts_with("left|right N|N "))
        .unwrap_or_else(|| panic!("no left|right N|N line in {}", run.stdout))
        .to_string()
}

/// The findings of side-by-side seams, whose subjects join the two cells with `|`.
fn side_lines(run: &Run) -> Vec<&str> {
    run.lines()
        .into_iter()
        .filter(|line| line.split(' ').next().unwrap_or("").contains('|'))
        .collect()
}

#[test]
fn rules_match_the_numbers_the_kit_prints() {
    let (tech, deck) = kit();
    let rules = SeamRules::read(tech, deck).unwrap();
    let expected = [
        ("nwell", 840, 1270),
        ("nsdm", 380, 380),
        ("psdm", 380, 380),
        ("diffusion", 150, 270),
        ("poly", 150, 210),
        ("npc", 270, 270),
        ("li1", 170, 170),
        ("met1", 140, 140),
    ];
    for ((name, width, space), rule) in expected.iter().zip(&rules.layers) {
        eprintln!("{} width {} space {}", rule.name, rule.width, rule.space);
        assert_eq!((rule.name, rule.width, rule.space), (*name, *width, *space));

        // The tech file's messages print %d, so each value is compared with the deck's message
        for (rule_name, value) in [
            (&rule.width_rule, rule.width),
            (&rule.space_rule, rule.space),
        ] {
            let deck_name = rule_name
                .replace("diff/tap.", "difftap.")
                .replace("met1.", "m1.");
            let printed = format!(": {}um\")", value as f64 / 1000.0);
            let output = format!(".output(\"{deck_name}\"");
            let found = deck_text()
                .lines()
                .any(|line| line.contains(&output) && line.trim_end().ends_with(&printed));
            assert!(found, "no {output} message ends in {printed}");
        }
    }
}

fn deck_text() -> &'static str {
    static TEXT: OnceLock<String> = OnceLock::new();
    TEXT.get_or_init(|| {
        let path = technology::default_deck_path().unwrap();
        std::fs::read_to_string(path).unwrap()
    })
}

#[test]
fn a_clean_library_passes_every_seam() {
    let folder = scratch("abut-clean");
    let run = abut(
        &folder,
        &[frame("wide", 3), frame("narrow", 2), tap("test_tap")],
        &[],
    );
    assert_eq!(run.status, 0, "{}", run.stdout);
    assert!(
        run.stderr
            .contains("checked 3 cells in 36 seams side by side"),
        "{}",
        run.stderr
    );
}

// Pulls one cell's nwell back from its right edge
fn nwell_pulled_back(name: &str, inside: i64) -> Cell {
    let mut cell = frame(name, 3);
    let width = 3 * SITE;
    let layers = layers();
    cell.shapes.retain(|(layer, _)| *layer != layers.nwell);
    cell.add_rect(
        layers.nwell,
        Rect::new(-BAND, NWELL_BOTTOM, width - inside, HEIGHT + BAND),
    );
    cell
}

/// The stacked findings, each as its subject and the nwell.1 width it gives.
fn stacked_necks(run: &Run) -> Vec<String> {
    let side = side_lines(run);
    run.lines()
        .into_iter()
        .filter(|line| !side.contains(line))
        .map(|line| {
            let (subject, _) = line.split_once(" (").unwrap_or_else(|| panic!("{line}"));
            let (_, rest) = line
                .split_once(": nwell.1: nwell ")
                .unwrap_or_else(|| panic!("not an nwell neck: {line}"));
            let width = rest.split(' ').next().unwrap_or("");
            format!("{subject} {width}")
        })
        .collect()
}

// The stacked necks of a cell whose nwell stops `inside` its right edge, worked out by hand.
// Both nwells cross the top rail by 0.190 um, so a neck runs corner to corner over the overlap
// along the rail and 0.380 um across it.
fn pulled_back_necks(inside: i64) -> Vec<String> {
    let mut necks = Vec::new();
    for (subject, overlap) in [
        ("pulled/pulled FN/S -0.960", SITE + BAND - inside),
        ("pulled/pulled N/FS -0.960", SITE + BAND - inside),
        ("pulled/pulled N/S 0.480", 2 * SITE - 2 * inside),
        ("pulled/pulled N/S 0.960", SITE - 2 * inside),
        ("pulled/test_tap FN/FS 0.000", SITE + BAND - inside),
        ("pulled/test_tap FN/S 0.000", SITE + BAND - inside),
        ("pulled/test_tap N/FS 0.960", SITE + BAND - inside),
        ("pulled/test_tap N/S 0.960", SITE + BAND - inside),
    ] {
        let squared = overlap * overlap + 4 * BAND * BAND;
        let width = (squared as f64).sqrt().floor() as i64;
        if width < 840 {
            necks.push(format!("{subject} 0.{width:03}"));
        }
    }
    necks
}

#[test]
fn an_nwell_ending_at_the_edge_passes_side_by_side_and_one_step_inside_fails() {
    // Stacked, an nwell that no longer reaches past the edge leaves necks
    let folder = scratch("abut-nwell-edge");
    let run = abut(
        &folder,
        &[nwell_pulled_back("pulled", 0), tap("test_tap")],
        &[],
    );
    assert!(side_lines(&run).is_empty(), "{}", run.stdout);
    assert_eq!(stacked_necks(&run), pulled_back_necks(0));

    let folder = scratch("abut-nwell-inside");
    let run = abut(
        &folder,
        &[nwell_pulled_back("pulled", 5), tap("test_tap")],
        &[],
    );
    assert_eq!(
        side_lines(&run),
        ["pulled|pulled N|FN (1.440, 1.650): nwell.2a: nwell gap 0.010 um across the seam, needs 1.270 um; pulled nwell stops 0.005 um inside its right edge"]
    );
    assert_eq!(stacked_necks(&run), pulled_back_necks(5));
}

#[test]
fn pulling_the_nwell_back_by_0_000_or_0_005_um_opens_no_gap() {
    // The nwell runs 0.190 um past the edge, so a short pull-back still overlaps the mirror's
    for pull_back in [0, 5] {
        let folder = scratch(&format!("abut-nwell-pull-back-{pull_back}"));
        let cell = nwell_pulled_back("pulled", pull_back - BAND);
        let run = abut(&folder, &[cell, tap("test_tap")], &[]);
        assert_eq!(run.status, 0, "{pull_back} nm: {}", run.stdout);
    }
}

#[test]
fn the_planted_pull_back_gives_a_gap_of_0_380_um() {
    let folder = scratch("abut-nwell-planted");
    let run = abut(
        &folder,
        &[nwell_pulled_back("pulled", BAND), tap("test_tap")],
        &[],
    );
    assert_eq!(
        side_lines(&run),
        ["pulled|pulled N|FN (1.440, 1.650): nwell.2a: nwell gap 0.380 um across the seam, needs 1.270 um; pulled nwell stops 0.190 um inside its right edge"]
    );
    assert_eq!(stacked_necks(&run), pulled_back_necks(BAND));
}

// A cell whose nsdm in its middle site reaches below the rail band by `past`
fn inner_implant(past: i64) -> Cell {
    let mut cell = frame("inner", 3);
    cell.add_rect(layers().nsdm, Rect::new(SITE, -BAND - past, 2 * SITE, 0));
    cell
}

#[test]
fn an_implant_past_the_band_in_an_inner_site_meets_the_tap_at_one_offset() {
    let folder = scratch("abut-inner-band");
    let run = abut(&folder, &[inner_implant(0), tap("test_tap")], &[]);
    assert_eq!(run.status, 0, "{}", run.stdout);

    let folder = scratch("abut-inner-past");
    let run = abut(&folder, &[inner_implant(5), tap("test_tap")], &[]);
    let lines = run.lines();
    assert_eq!(run.status, 1);

    // Only with the tap under the middle site, in either flip of each
    for line in &lines {
        assert!(line.starts_with("inner/test_tap "), "{line}");
        assert!(line.contains(" 0.480 (0.480, -0.195): nsdm over psdm: nsdm of inner over psdm of test_tap, 0.005 um deep and 0.480 um long, needs no overlap across the bottom rail; inner nsdm reaches 0.195 um past its bottom edge, test_tap psdm stops 0.190 um inside its bottom edge"), "{line}");
    }
    assert_eq!(lines.len(), 4, "{lines:?}");
}

// A tap whose p-tap and its psdm run into the rail band, where the row below brings nsdm
fn tap_under_rail() -> Cell {
    let mut cell = tap("test_tap");
    let layers = layers();
    cell.shapes.retain(|(layer, shape)| {
        !(*layer == layers.nsdm && matches!(shape, formats::Shape::Rect(rect) if rect.bottom < 0))
    });
    cell.add_rect(layers.psdm, Rect::new(0, -BAND, SITE, BAND));
    cell.add_rect(layers.tap, Rect::new(135, 0, 345, 315));
    cell
}

#[test]
fn a_tap_under_the_rail_is_counter_doped_by_the_row_below() {
    let folder = scratch("abut-tap-under-rail");
    let run = abut(&folder, &[frame("logic", 2), tap_under_rail()], &[]);
    assert_eq!(run.status, 1);
    let found = run.lines().iter().any(|line| {
        line.contains("nsdm over psdm: nsdm of logic over psdm of test_tap on diffusion")
    });
    assert!(found, "{}", run.stdout);
}

// A cell with one shape at a distance from its right edge
fn near_right_edge(name: &str, layer: GdsLayer, from_edge: i64, size: i64) -> Cell {
    let mut cell = frame(name, 3);
    let right = 3 * SITE - from_edge;
    cell.add_rect(layer, Rect::new(right - size, 1000, right, 1000 + size));
    cell
}

#[test]
fn poly_and_npc_at_a_mirrored_seam_pass_at_the_rule_and_fail_a_step_inside() {
    let layers = layers();
    for (layer, rule, limit, size) in [
        (layers.poly, "poly.2", 210, 150),
        (layers.npc, "npc.2", 270, 270),
    ] {
        for clear in [limit / 2, limit / 2 + 5] {
            let folder = scratch(&format!("abut-{rule}-clear-{clear}"));
            let cell = near_right_edge("edge", layer, clear, size);
            let run = abut(&folder, &[cell, tap("test_tap")], &[]);
            assert_eq!(run.status, 0, "{rule} {clear} nm clear: {}", run.stdout);
        }

        let folder = scratch(&format!("abut-{rule}-past"));
        let cell = near_right_edge("edge", layer, limit / 2 - 5, size);
        let line = only_line(&abut(&folder, &[cell, tap("test_tap")], &[]));
        let gap = format!("gap 0.{:03} um across the seam", limit - 10);
        assert!(line.starts_with("edge|edge N|FN "), "{line}");
        assert!(
            line.contains(&format!(": {rule}: ")) && line.contains(&gap),
            "{line}"
        );
    }
}

// Two cells with li1 near the shared seam at two heights, each `inside` its edge
fn li_pair(left_inside: [i64; 2], right_inside: [i64; 2]) -> [Cell; 2] {
    let li = layers().li;
    let width = 3 * SITE;
    let mut left = frame("left", 3);
    let mut right = frame("right", 3);
    for (slot, bottom) in [1000, 2000].into_iter().enumerate() {
        left.add_rect(
            li,
            Rect::new(width - 500, bottom, width - left_inside[slot], bottom + 300),
        );
        right.add_rect(li, Rect::new(right_inside[slot], bottom, 500, bottom + 300));
    }
    [left, right]
}

#[test]
fn the_worst_of_two_unequal_gaps_is_reported_in_either_order() {
    // The worst gap low, then high; a side that keeps 0.085 um clear is not named
    let both = "left li1 stops 0.030 um inside its right edge, and right li1 stops 0.040 um inside its left edge";
    let cases = [
        ([30, 40], [40, 100], "(1.445, 1.000)", "0.070", both),
        ([40, 30], [100, 40], "(1.445, 2.000)", "0.070", both),
        (
            [40, 20],
            [80, 90],
            "(1.475, 2.000)",
            "0.110",
            "left li1 stops 0.020 um inside its right edge",
        ),
        (
            [20, 40],
            [90, 80],
            "(1.475, 1.000)",
            "0.110",
            "left li1 stops 0.020 um inside its right edge",
        ),
    ];
    for (number, (left_inside, right_inside, place, gap, cause)) in cases.into_iter().enumerate() {
        let folder = scratch(&format!("abut-worst-{number}"));
        let [left, right] = li_pair(left_inside, right_inside);
        let run = abut(&folder, &[left, right, tap("test_tap")], &[]);
        let line = left_right_line(&run);
        assert_eq!(
            line,
            format!("left|right N|N {place}: li.3: li1 gap {gap} um across the seam, needs 0.170 um; {cause}")
        );
    }
}

#[test]
fn implants_that_meet_their_like_only_at_a_corner_are_reported() {
    // A tap with psdm below and nsdm above the nwell edge, the opposite of a logic cell
    let layers = layers();
    let mut swapped = tap("test_tap");
    swapped
        .shapes
        .retain(|(layer, _)| *layer != layers.nsdm && *layer != layers.psdm);
    swapped.add_rect(layers.nsdm, Rect::new(0, -BAND, SITE, BAND));
    swapped.add_rect(layers.psdm, Rect::new(0, BAND, SITE, NWELL_BOTTOM));
    swapped.add_rect(layers.nsdm, Rect::new(0, NWELL_BOTTOM, SITE, HEIGHT - BAND));
    swapped.add_rect(
        layers.psdm,
        Rect::new(0, HEIGHT - BAND, SITE, HEIGHT + BAND),
    );
    let folder = scratch("abut-corner");
    let run = abut(&folder, &[frame("logic", 2), swapped], &[]);
    for rule in ["nsdm.1", "psdm.1"] {
        let expected = format!(
            "logic|test_tap N|N (0.960, 1.650): {rule}: {} corners touch across the seam",
            &rule[..4]
        );
        assert!(
            run.lines().iter().any(|line| line.starts_with(&expected)),
            "{expected} in {}",
            run.stdout
        );
    }
}

#[test]
fn a_rail_narrowed_at_one_end_is_reported_with_its_cell() {
    let layers = layers();
    let mut narrowed = frame("narrowed", 3);
    narrowed.shapes.retain(|(layer, _)| *layer != layers.met1);
    narrowed.add_rect(layers.met1, Rect::new(0, -RAIL, 3 * SITE, RAIL));
    narrowed.add_rect(
        layers.met1,
        Rect::new(SITE, HEIGHT - RAIL, 3 * SITE, HEIGHT + RAIL),
    );
    narrowed.add_rect(
        layers.met1,
        Rect::new(0, HEIGHT - RAIL + 100, SITE, HEIGHT + RAIL),
    );
    let folder = scratch("abut-rail");
    let run = abut(&folder, &[narrowed, tap("test_tap")], &[]);
    let expected = "test_tap|narrowed N|N (0.480, 3.090): rail: top rail met1 0.380 um wide on the narrowed side of the seam, needs 0.480 um from y = 3.090 as on the test_tap side; narrowed top rail met1 runs from y = 3.190 to 3.570 um at its left edge";
    assert!(run.lines().contains(&expected), "{}", run.stdout);
}

#[test]
fn written_rows_pass_wells_and_the_same_pair_without_taps_fails() {
    let folder = scratch("abut-rows");
    let rows = folder.join("rows.gds");
    let mut logic = frame("logic", 3);
    let layers = layers();
    logic.add_rect(layers.diff, Rect::new(200, 500, 1240, 1000));
    logic.add_rect(layers.diff, Rect::new(200, 2100, 1240, 2800));
    let run = abut(
        &folder,
        &[logic, tap_with_contacts()],
        &["--write", text(&rows)],
    );
    assert_eq!(run.status, 0, "{}", run.stdout);
    assert!(run.stderr.contains("wrote 16 rows"), "{}", run.stderr);
    let run = icsieve(&["wells", text(&rows)]);
    assert_eq!(run.status, 0, "{}", run.stdout);

    // The same pair with its taps left out
    let file = formats::read_gds(&rows).unwrap();
    let cells: Vec<Cell> = file.cells.clone();
    let references: Vec<formats::Reference> = file
        .references
        .iter()
        .filter(|reference| reference.child != "test_tap")
        .cloned()
        .collect();
    let bare = folder.join("bare.gds");
    formats::write_gds_with_references(&bare, "bare", &cells, &references).unwrap();
    let run = icsieve(&["wells", text(&bare)]);
    assert_eq!(run.status, 1, "{}", run.stdout);
}

// Each structure of a GDS file by name, each followed by its SREFs in file order
fn structure_listing(path: &Path) -> String {
    let file = formats::read_gds(path).unwrap();
    let mut listing = String::new();
    for (index, cell) in file.cells.iter().enumerate() {
        listing.push_str(&format!("{}\n", cell.name));
        for reference in file.references_in(index) {
            listing.push_str(&format!(
                "  {} at ({}, {}), mirrored {}, turned {}\n",
                reference.child,
                reference.origin.x,
                reference.origin.y,
                reference.mirror_x,
                reference.rotation
            ));
        }
    }
    listing
}

#[test]
fn rows_of_three_cells_are_the_listed_structures_and_references() {
    let folder = scratch("abut-rows-listing");
    let rows = folder.join("rows.gds");
    let run = abut(
        &folder,
        &[frame("logic", 3), frame("nand", 2), tap_with_contacts()],
        &["--write", text(&rows)],
    );
    assert_eq!(run.status, 0, "{}", run.stdout);
    let listing = structure_listing(&rows);
    let written = folder.join("rows.txt");
    std::fs::write(&written, &listing).unwrap();
    eprintln!("wrote the listing to {}", written.display());

    let case =
        std::fs::read_to_string(common::repository().join("tests/cases/abut/rows.txt")).unwrap();
    let expected: String = case
        .lines()
        .skip(1)
        .map(|line| format!("{line}\n"))
        .collect();
    assert!(listing == expected, "the rows differ from the case");

    // Progress at every tenth of the 36 rows
    let progress: Vec<&str> = run
        .stderr
        .lines()
        .filter(|line| line.ends_with(" of 36 rows"))
        .collect();
    let counts = [4, 8, 11, 15, 18, 22, 26, 29, 33, 36];
    let expected: Vec<String> = counts
        .iter()
        .map(|count| format!("icsieve abut: wrote {count} of 36 rows"))
        .collect();
    assert_eq!(progress, expected);
}

// A frame cell whose diffusion lies in a structure named inner, which it places
fn write_placing(folder: &Path, name: &str, sites: i64, diffusion_right: i64) {
    let mut inner = Cell::new("inner");
    inner.add_rect(layers().diff, Rect::new(200, 500, diffusion_right, 1000));
    let placing = formats::Reference {
        parent: 1,
        child: "inner".to_string(),
        origin: geometry::Point::new(0, 0),
        mirror_x: false,
        rotation: 0,
        array: None,
    };
    formats::write_gds_with_references(
        &folder.join("gds").join(format!("{name}.gds")),
        "cases",
        &[inner, frame(name, sites)],
        &[placing],
    )
    .unwrap();
}

// Rows of the cells that abut last wrote into the folder
fn write_rows_of(folder: &Path) -> (Run, PathBuf) {
    let rows = folder.join("rows.gds");
    let run = icsieve(&[
        "abut",
        text(&folder.join("gds")),
        "--site",
        "test_site",
        "--site-lef",
        text(&folder.join("site.lef")),
        "--cells",
        text(&folder.join("library.toml")),
        "--tap",
        "test_tap",
        "--write",
        text(&rows),
    ]);
    (run, rows)
}

#[test]
fn a_cell_that_places_a_structure_is_written_with_it() {
    let folder = scratch("abut-rows-hierarchy");
    abut(&folder, &[frame("logic", 3), tap_with_contacts()], &[]);

    // logic again, its diffusion in a structure of its own
    write_placing(&folder, "logic", 3, 1240);

    let (run, rows) = write_rows_of(&folder);
    assert!(run.status == 0 || run.status == 1, "{}", run.stderr);
    let file = formats::read_gds(&rows).unwrap();
    let (logic, _) = file.cells_named("logic").next().unwrap();
    let placed: Vec<&str> = file
        .references_in(logic)
        .map(|reference| reference.child.as_str())
        .collect();
    assert_eq!(placed, ["inner"]);
    assert!(file.cells_named("inner").next().is_some());
}

#[test]
fn two_cells_that_place_different_structures_of_one_name_cannot_be_written() {
    let folder = scratch("abut-rows-clash");
    abut(
        &folder,
        &[frame("logic", 3), frame("other", 2), tap_with_contacts()],
        &[],
    );

    // logic and other each place a structure named inner, with different diffusion
    write_placing(&folder, "logic", 3, 1240);
    write_placing(&folder, "other", 2, 760);

    let (run, rows) = write_rows_of(&folder);
    assert_eq!(run.status, 2, "{}", run.stderr);
    assert!(
        run.stderr
            .contains("logic and other each hold a different structure named inner"),
        "{}",
        run.stderr
    );
    assert!(!rows.exists());
}

// The test tap with licons under li1 on both taps, tied to the rails
fn tap_with_contacts() -> Cell {
    let mut cell = tap("test_tap");
    let contact = kit().0.gds_layer("CONT").unwrap();
    let li = layers().li;
    for bottom in [645, 2500] {
        cell.add_rect(contact, Rect::new(155, bottom, 325, bottom + 170));
    }
    cell.add_rect(li, Rect::new(85, 0, 395, 1025));
    cell.add_rect(li, Rect::new(85, 2305, 395, HEIGHT));
    cell
}

/// Runs abut again on a folder that `abut` wrote, with the named site.
fn rerun(folder: &Path, site: &str) -> Run {
    icsieve(&[
        "abut",
        text(&folder.join("gds")),
        "--site",
        site,
        "--site-lef",
        text(&folder.join("site.lef")),
        "--cells",
        text(&folder.join("library.toml")),
    ])
}

fn library_folder(name: &str) -> (PathBuf, Vec<Cell>) {
    (scratch(name), vec![frame("logic", 2), tap("test_tap")])
}

#[test]
fn an_empty_folder_a_missing_cell_and_a_cut_file_exit_2() {
    // Every listed cell missing
    let (folder, cells) = library_folder("abut-empty");
    let run = abut(&folder, &cells, &[]);
    assert_eq!(run.status, 0, "{}", run.stderr);
    for cell in &cells {
        std::fs::remove_file(folder.join("gds").join(format!("{}.gds", cell.name))).unwrap();
    }
    let again = rerun(&folder, "test_site");
    assert_eq!(again.status, 2);
    assert!(again.stdout.is_empty());

    // One listed cell missing
    let (folder, cells) = library_folder("abut-missing");
    abut(&folder, &cells, &[]);
    std::fs::remove_file(folder.join("gds").join("logic.gds")).unwrap();
    let run = rerun(&folder, "test_site");
    assert_eq!(run.status, 2);
    assert!(
        run.stderr.contains("logic.gds does not exist"),
        "{}",
        run.stderr
    );

    // One file cut mid-record
    let (folder, cells) = library_folder("abut-cut");
    abut(&folder, &cells, &[]);
    write_cut(&folder.join("gds").join("logic.gds"));
    let run = rerun(&folder, "test_site");
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());
}

#[test]
fn a_cell_without_a_frame_or_of_part_sites_exits_2() {
    let layers = layers();
    let mut frameless = frame("logic", 2);
    frameless
        .shapes
        .retain(|(layer, _)| *layer != layers.standard_cell);
    let run = abut(
        &scratch("abut-frameless"),
        &[frameless, tap("test_tap")],
        &[],
    );
    assert_eq!(run.status, 2);
    assert!(run.stderr.contains("no areaid.standardc"), "{}", run.stderr);

    let mut odd = frame("logic", 2);
    odd.shapes
        .retain(|(layer, _)| *layer != layers.standard_cell);
    odd.add_rect(layers.standard_cell, Rect::new(0, 0, 2 * SITE + 5, HEIGHT));
    let run = abut(&scratch("abut-odd"), &[odd, tap("test_tap")], &[]);
    assert_eq!(run.status, 2);
    assert!(run.stderr.contains("not a whole number"), "{}", run.stderr);
    assert!(
        run.stderr.contains("the site is SITE test_site of ")
            && run
                .stderr
                .contains("site.lef, set by --site and --site-lef"),
        "{}",
        run.stderr
    );
}

#[test]
fn an_unknown_site_exits_2() {
    let folder = scratch("abut-site");
    let cells = [frame("logic", 2), tap("test_tap")];
    abut(&folder, &cells, &[]);
    let run = rerun(&folder, "nokit_site");
    assert_eq!(run.status, 2);
    assert!(run.stderr.contains("no SITE nokit_site"), "{}", run.stderr);
}

#[test]
fn a_deck_without_the_implant_rules_exits_2() {
    let folder = scratch("abut-deck");
    let deck = folder.join("empty.drc");
    std::fs::write(&deck, "# a deck with no rules\n").unwrap();
    let run = abut(
        &folder,
        &[frame("logic", 2), tap("test_tap")],
        &["--deck", text(&deck)],
    );
    assert_eq!(run.status, 2);
    assert!(run.stderr.contains("nsdm"), "{}", run.stderr);
}

#[test]
fn beside_npc_that_reaches_the_edge_the_cell_that_stops_short_is_named() {
    // One cell's npc ends at its right edge, the other's stops 0.160 um inside its left edge
    let npc = layers().npc;
    let mut reaching = frame("reaching", 3);
    reaching.add_rect(npc, Rect::new(3 * SITE - 300, 1000, 3 * SITE, 1400));
    let mut short = frame("short", 3);
    short.add_rect(npc, Rect::new(160, 1000, 460, 1400));
    let run = abut(
        &scratch("abut-npc-cause"),
        &[reaching, short, tap("test_tap")],
        &[],
    );
    let expected = "reaching|short N|N (1.520, 1.000): npc.2: npc gap 0.160 um across the seam, needs 0.270 um; short npc stops 0.160 um inside its left edge";
    assert!(run.lines().contains(&expected), "{}", run.stdout);
}

// A cell whose nwell runs from `bottom` to `top`, 0.190 um past both side edges
fn nwell_from_to(name: &str, bottom: i64, top: i64) -> Cell {
    let mut cell = railed(name, 3);
    let layers = layers();
    cell.shapes.retain(|(layer, _)| *layer != layers.nwell);
    cell.add_rect(layers.nwell, Rect::new(-BAND, bottom, 3 * SITE + BAND, top));
    cell
}

// Runs abut on one cell and checks that each finding names the same gap, in every stacking
fn stacked_gaps(case: &str, cell: Cell, expected: &str) {
    let run = abut(&scratch(case), &[cell], &[]);
    assert_eq!(run.status, 1, "{}", run.stderr);
    let lines = run.lines();

    // A three-site cell meets itself in 11 stackings across one rail
    assert_eq!(lines.len(), 11, "{lines:?}");
    for line in lines {
        let finding = line.split_once(": ").map_or("", |(_, finding)| finding);
        assert_eq!(finding, expected, "{line}");
    }
}

#[test]
fn a_top_edge_nwell_pull_back_fails_one_grid_step_past_nwell_2a() {
    // Stacked on its own flipped copy the gap is twice the pull-back, so nwell.2a allows 0.635 um
    let clear = HEIGHT - 635;
    let run = abut(
        &scratch("abut-top-clear"),
        &[nwell_from_to("pulled", NWELL_BOTTOM, clear)],
        &[],
    );
    assert_eq!(run.status, 0, "{}", run.stdout);

    stacked_gaps(
        "abut-top-past",
        nwell_from_to("pulled", NWELL_BOTTOM, clear + 5),
        "nwell.2a: nwell gap 1.260 um across the top rail, needs 1.270 um; pulled nwell stops 0.630 um inside its top edge",
    );
}

#[test]
fn a_bottom_edge_nwell_pull_back_fails_one_grid_step_past_nwell_2a() {
    // A cell of the flipped kind, its nwell along the bottom rail
    let top = HEIGHT - NWELL_BOTTOM;
    let run = abut(
        &scratch("abut-bottom-clear"),
        &[nwell_from_to("pulled", 635, top)],
        &[],
    );
    assert_eq!(run.status, 0, "{}", run.stdout);

    stacked_gaps(
        "abut-bottom-past",
        nwell_from_to("pulled", 630, top),
        "nwell.2a: nwell gap 1.260 um across the bottom rail, needs 1.270 um; pulled nwell stops 0.630 um inside its bottom edge",
    );
}

// A two-site cell whose nwell reaches `past` beyond each side edge and 0.190 um beyond the top
fn side_reach(past: i64) -> Cell {
    let mut cell = frame("reach", 2);
    let layers = layers();
    cell.shapes.retain(|(layer, _)| *layer != layers.nwell);
    cell.add_rect(
        layers.nwell,
        Rect::new(-past, NWELL_BOTTOM, 2 * SITE + past, HEIGHT + BAND),
    );
    cell
}

#[test]
fn a_stacked_nwell_neck_is_measured_corner_to_corner_against_nwell_1() {
    // A site apart, the two nwells overlap by a site and both reaches, and by 0.380 um across
    // the rail. The neck runs corner to corner: 0.135 um gives 0.750 and 0.380, so 0.8408 um,
    // and 0.130 um gives 0.740 and 0.380, so 0.8319 um.
    let run = abut(&scratch("abut-neck-clear"), &[side_reach(135)], &[]);
    assert_eq!(run.status, 0, "{}", run.stdout);

    let run = abut(&scratch("abut-neck-narrow"), &[side_reach(130)], &[]);
    assert_eq!(run.status, 1, "{}", run.stderr);
    let lines = run.lines();
    for line in &lines {
        assert!(
            line.contains(": nwell.1: nwell 0.831 um wide at the top rail, needs 0.840 um; narrowed by reach nwell at its top edge and reach nwell at its top edge"),
            "{line}"
        );
    }
    // Each flip pair a site to the left; a site to the right is the same stacking mirrored
    assert_eq!(lines.len(), 4, "{lines:?}");
    assert!(
        lines.contains(&"reach/reach N/FS -0.480 (0.000, 3.330): nwell.1: nwell 0.831 um wide at the top rail, needs 0.840 um; narrowed by reach nwell at its top edge and reach nwell at its top edge"),
        "{lines:?}"
    );
}

// Two cells whose li1 meets across the seam at two heights, sharing `shared` nm of edge at each
fn li_necks(shared: [i64; 2]) -> [Cell; 2] {
    let li = layers().li;
    let width = 3 * SITE;
    let mut left = frame("left", 3);
    let mut right = frame("right", 3);
    for (slot, bottom) in [1000, 2000].into_iter().enumerate() {
        left.add_rect(li, Rect::new(width - 300, bottom, width, bottom + 300));
        let start = bottom + 300 - shared[slot];
        right.add_rect(li, Rect::new(0, start, 300, start + 300));
    }
    [left, right]
}

#[test]
fn li1_that_meets_along_0_005_um_of_edge_is_a_li_1_neck() {
    let [left, right] = li_necks([5, 300]);
    let run = abut(&scratch("abut-li-neck"), &[left, right], &[]);
    let expected = "left|right N|N (1.440, 1.295): li.1: li1 0.005 um wide at the seam, needs 0.170 um; narrowed by left li1 at its right edge and right li1 at its left edge";
    assert!(run.lines().contains(&expected), "{}", run.stdout);
    assert!(
        !run.lines().iter().any(|line| line.contains(": li.3: ")),
        "{}",
        run.stdout
    );
}

#[test]
fn the_narrower_of_two_necks_is_reported_in_either_order() {
    for (number, (shared, place, width)) in [
        ([5, 10], "(1.440, 1.295)", "0.005"),
        ([10, 5], "(1.440, 2.295)", "0.005"),
        ([300, 10], "(1.440, 2.290)", "0.010"),
    ]
    .into_iter()
    .enumerate()
    {
        let [left, right] = li_necks(shared);
        let run = abut(
            &scratch(&format!("abut-necks-{number}")),
            &[left, right],
            &[],
        );
        let line = left_right_line(&run);
        assert_eq!(
            line,
            format!("left|right N|N {place}: li.1: li1 {width} um wide at the seam, needs 0.170 um; narrowed by left li1 at its right edge and right li1 at its left edge")
        );
    }
}
