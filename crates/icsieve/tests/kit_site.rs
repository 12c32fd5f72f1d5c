// icsieve abut with the kit's tech LEF

mod common;

use std::path::PathBuf;

use common::{abut_file, hd, scratch, Run};
use formats::LefSite;

const CELLS: &[&str] = &[
    "sky130_fd_sc_hd__a2111oi_0",
    "sky130_fd_sc_hd__and2_0",
    "sky130_fd_sc_hd__conb_1",
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
];

fn tech_lef() -> PathBuf {
    hd().join("techlef/sky130_fd_sc_hd__nom.tlef")
}

/// Runs abut on four hd cells with the given site file.
fn abut(folder: &std::path::Path, site_lef: &std::path::Path) -> Run {
    let mut list = String::from("# four cells of sky130_fd_sc_hd\n");
    for name in CELLS {
        list.push_str(&format!("[[cell]]\nname = \"{name}\"\n"));
    }
    let cells = folder.join("cells.toml");
    std::fs::write(&cells, list).unwrap();
    let gds = hd().join("gds/sky130_fd_sc_hd.gds");
    abut_file(
        &gds,
        &cells,
        "unithd",
        site_lef,
        &["--tap", "sky130_fd_sc_hd__tapvpwrvgnd_1"],
    )
}

/// The summary line of a run, without its thread count.
fn summary(run: &Run) -> String {
    run.stderr
        .lines()
        .find(|line| line.contains("checked "))
        .expect("a summary line")
        .to_string()
}

#[test]
fn the_tech_lef_as_shipped_gives_the_seams_of_its_site_alone() {
    let folder = scratch("kit-site");

    // The SITE statement alone, as the report used to copy it out
    let alone = folder.join("unithd.lef");
    let site = LefSite {
        name: "unithd".to_string(),
        class: "CORE".to_string(),
        symmetry: "Y".to_string(),
        width: 460,
        height: 2720,
    };
    formats::write_lef(&alone, &[], &[site]).unwrap();

    let shipped = abut(&folder, &tech_lef());
    let copied = abut(&folder, &alone);
    assert_eq!(shipped.status, 1, "{}", shipped.stderr);
    assert_eq!(shipped.stdout, copied.stdout);
    assert_eq!(summary(&shipped), summary(&copied));
    let expected = "sky130_fd_sc_hd__a2111oi_0|sky130_fd_sc_hd__and2_0 N|N (3.300, 1.345): npc.2: npc gap 0.160 um across the seam, needs 0.270 um; sky130_fd_sc_hd__and2_0 npc stops 0.160 um inside its left edge";
    assert!(shipped.lines().contains(&expected), "{}", shipped.stdout);
}

#[test]
fn a_tech_lef_with_a_cut_site_size_exits_2_with_its_line() {
    let folder = scratch("kit-site-cut");
    let shipped = std::fs::read_to_string(tech_lef()).unwrap();
    let line = shipped
        .lines()
        .position(|line| line.trim() == "SIZE 0.46 BY 2.72 ;")
        .expect("unithd's SIZE line")
        + 1;
    let cut = shipped.replacen("SIZE 0.46 BY 2.72 ;", "SIZE 0.46 BY ;", 1);
    let garbled = folder.join("cut.tlef");
    std::fs::write(&garbled, cut).unwrap();

    let run = abut(&folder, &garbled);
    assert_eq!(run.status, 2);
    assert!(run.stdout.is_empty());

    // lef21 0.2.0 names the line after the missing number, as the formats tests show
    let named = format!("cut.tlef:{}: bad LEF", line + 1);
    assert!(run.stderr.contains(&named), "{}", run.stderr);
}
