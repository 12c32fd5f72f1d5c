// icsieve on another library, as a user types it

mod common;

use std::path::{Path, PathBuf};

use common::{cell, exits_2, hd, icsieve, icsieve_in, scratch, text, write_cells, Run};
use geometry::Rect;

fn merged_gds() -> PathBuf {
    hd().join("gds/sky130_fd_sc_hd.gds")
}

fn merged_lef() -> PathBuf {
    hd().join("lef/sky130_fd_sc_hd.lef")
}

fn tech_lef() -> PathBuf {
    hd().join("techlef/sky130_fd_sc_hd__nom.tlef")
}

fn tracks() -> PathBuf {
    hd().join("../../libs.tech/openlane/sky130_fd_sc_hd/tracks.info")
}

/// Exit 2 with each of `words` in the message on standard error.
fn refused_with(run: &Run, words: &[&str]) {
    exits_2(run);
    for word in words {
        assert!(run.stderr.contains(word), "no {word:?} in {}", run.stderr);
    }
}

/// A list of two hd cells, the inverter and the tap, in a file of the given name.
fn two_cells(folder: &Path, name: &str) -> PathBuf {
    let list = folder.join(name);
    std::fs::write(
        &list,
        "# two cells of sky130_fd_sc_hd\nsky130_fd_sc_hd__inv_1\n\nsky130_fd_sc_hd__tapvpwrvgnd_1\n",
    )
    .unwrap();
    list
}

#[test]
fn a_folder_without_a_list_asks_for_one_and_shows_the_form() {
    // A folder of the user's own, where cells/library.toml does not exist
    let folder = scratch("another-folder");
    let (gds, cdl, lef) = (hd().join("gds"), hd().join("cdl"), hd().join("lef"));
    let tracks = tracks();
    let cases: [(&str, Vec<&str>); 4] = [
        ("grid", vec![text(&gds)]),
        ("models", vec![text(&cdl)]),
        ("lefgds", vec![text(&lef), text(&gds)]),
        ("access", vec![text(&lef), "--tracks", text(&tracks)]),
    ];
    for (command, inputs) in cases {
        let mut arguments = vec![command];
        arguments.extend(inputs);
        let run = icsieve_in(&folder, &arguments);
        let needs = format!("is a folder, so icsieve {command} needs --cells LIST");
        let form = format!(": icsieve {command} ");
        refused_with(
            &run,
            &[&needs, &form, "a library TOML, a LEF or one name a line"],
        );
    }

    // A merged GDS, which abut places cell by cell
    let gds = merged_gds();
    let run = icsieve_in(&folder, &["abut", text(&gds), "--site", "unithd"]);
    refused_with(
        &run,
        &[
            "is a GDS file, so icsieve abut needs --cells LIST",
            "icsieve abut GDS --cells LIST --site SITE --site-lef LEF",
        ],
    );
}

#[test]
fn the_project_list_is_the_default_where_it_exists_and_the_message_names_the_option() {
    let gds = hd().join("gds");
    let run = icsieve(&["grid", text(&gds)]);
    refused_with(
        &run,
        &[
            "reading the cell list cells/library.toml, the default; --cells names another",
            "cells/library.toml lists icsv_inv_1, but",
            "sky130_fd_sc_hd/gds/icsv_inv_1.gds does not exist",
            "with --cells",
        ],
    );
}

#[test]
fn a_list_of_one_name_a_line_is_read_and_a_table_in_it_is_refused() {
    let folder = scratch("another-list");
    let gds = merged_gds();
    let list = two_cells(&folder, "list.txt");
    let run = icsieve_in(&folder, &["names", text(&gds), "--cells", text(&list)]);
    assert_eq!(run.status, 0, "{}", run.stderr);
    assert!(
        run.stderr
            .contains("checked 446 structure names; 0 findings"),
        "{}",
        run.stderr
    );

    // A name that the file does not hold
    std::fs::write(&list, "sky130_fd_sc_hd__inv_1\nnokit_cell\n").unwrap();
    let run = icsieve_in(&folder, &["names", text(&gds), "--cells", text(&list)]);
    refused_with(&run, &["no structure named nokit_cell"]);

    // A TOML table in a text list
    std::fs::write(&list, "[[cell]]\nname = \"sky130_fd_sc_hd__inv_1\"\n").unwrap();
    let run = icsieve_in(&folder, &["names", text(&gds), "--cells", text(&list)]);
    refused_with(
        &run,
        &["list.txt:1: a cell list that is neither .toml nor .lef holds one cell name a line"],
    );

    // A garbled library TOML
    let toml = folder.join("list.toml");
    std::fs::write(&toml, "[[cell]]\nname = sky130_fd_sc_hd__inv_1\n").unwrap();
    let run = icsieve_in(&folder, &["names", text(&gds), "--cells", text(&toml)]);
    refused_with(
        &run,
        &[
            "list.toml:2: ",
            "a library TOML lists each cell as a [[cell]] table",
        ],
    );
}

#[test]
fn every_help_gives_the_list_forms_and_ends_with_the_exit_statuses() {
    let commands = [
        ("names", true),
        ("grid", true),
        ("models", true),
        ("abut", true),
        ("lefgds", true),
        ("access", true),
        ("wells", false),
    ];
    for (command, lists) in commands {
        let run = icsieve(&[command, "--help"]);
        assert_eq!(run.status, 0, "{}", run.stderr);
        if lists {
            assert!(
                run.stdout.contains("[[cell]] tables with name = \"...\""),
                "{command}: {}",
                run.stdout
            );
        }
        assert!(
            run.stdout.contains("Exit status:\n  0  nothing was found"),
            "{command}: {}",
            run.stdout
        );
        assert!(
            run.stdout.trim_end().ends_with("or nothing was checked"),
            "{command}: {}",
            run.stdout
        );
    }
}

#[test]
fn a_site_without_its_lef_names_the_option() {
    let folder = scratch("another-site");
    let (gds, lef) = (merged_gds(), merged_lef());
    let run = icsieve_in(
        &folder,
        &[
            "abut",
            text(&gds),
            "--cells",
            text(&lef),
            "--site",
            "unithd",
        ],
    );
    refused_with(
        &run,
        &[
            "--site unithd needs --site-lef LEF",
            "the default lef/icsv_site.lef does not exist here",
        ],
    );
}

#[test]
fn a_site_that_the_file_lacks_lists_the_sites_it_holds() {
    let folder = scratch("another-wrong-site");
    let gds = merged_gds();
    let list = two_cells(&folder, "list.txt");
    let site_lef = tech_lef();
    let run = icsieve_in(
        &folder,
        &[
            "abut",
            text(&gds),
            "--cells",
            text(&list),
            "--site",
            "nokit_site",
            "--site-lef",
            text(&site_lef),
        ],
    );
    refused_with(
        &run,
        &[
            "sky130_fd_sc_hd__nom.tlef (--site-lef) has no SITE nokit_site (--site)",
            "it holds SITE unithd, unithddbl",
        ],
    );
}

#[test]
fn a_site_that_the_macros_do_not_stand_on_is_refused_before_the_passes() {
    // From the project's folder, where lef/icsv_site.lef defines icsv_333
    let (gds, lef) = (merged_gds(), merged_lef());
    let run = icsieve(&[
        "abut",
        text(&gds),
        "--cells",
        text(&lef),
        "--site",
        "icsv_333",
    ]);
    refused_with(
        &run,
        &[
            "reading the site LEF lef/icsv_site.lef, the default; --site-lef names another",
            "sky130_fd_sc_hd.lef stand on SITE unithd, unithddbl, but --site is icsv_333 from lef/icsv_site.lef",
            "give --site unithd",
        ],
    );
    assert!(!run.stderr.contains("side by side"), "{}", run.stderr);
}

#[test]
fn the_tap_is_checked_before_any_cell_is_read() {
    let folder = scratch("another-tap");
    let gds = merged_gds();
    let list = two_cells(&folder, "list.txt");
    let site_lef = tech_lef();
    let rows = folder.join("rows.gds");
    let run = icsieve_in(
        &folder,
        &[
            "abut",
            text(&gds),
            "--cells",
            text(&list),
            "--site",
            "unithd",
            "--site-lef",
            text(&site_lef),
            "--write",
            text(&rows),
        ],
    );
    refused_with(
        &run,
        &[
            "the tap icsv_tap (--tap) is not one of the cells of",
            "name the library's tap cell with --tap",
        ],
    );
    assert!(!run.stderr.contains("reading"), "{}", run.stderr);
    assert!(!rows.exists());
}

#[test]
fn lefgds_names_the_files_it_read_for_sites_and_the_option() {
    let folder = scratch("another-lefgds-site");
    let (lef, gds) = (merged_lef(), merged_gds());
    let run = icsieve_in(&folder, &["lefgds", text(&lef), text(&gds)]);
    refused_with(
        &run,
        &[
            "stands on SITE unithd, but",
            "sky130_fd_sc_hd.lef defines no SITE",
            "with --site-lef",
        ],
    );

    // A site LEF that holds other sites
    let hs = PathBuf::from(std::env::var("FLOW_HOME").expect("FLOW_HOME must be set"))
        .join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef");
    let run = icsieve_in(
        &folder,
        &["lefgds", text(&lef), text(&gds), "--site-lef", text(&hs)],
    );
    refused_with(
        &run,
        &["sky130_fd_sc_hs.tlef (--site-lef) define SITE unit, unitdbl"],
    );
}

#[test]
fn a_file_or_folder_of_the_wrong_kind_is_named() {
    let (lef, gds) = (merged_lef(), merged_gds());

    // The LEF and the GDS swapped
    let run = icsieve(&["lefgds", text(&gds), text(&lef)]);
    refused_with(
        &run,
        &["so they are the wrong way round: icsieve lefgds LEF GDS"],
    );

    // A GDS where the LEF belongs
    let run = icsieve(&["lefgds", text(&gds), text(&gds)]);
    refused_with(&run, &["expected a LEF file, but this is a GDS stream"]);

    // A LEF where the GDS belongs
    let run = icsieve(&["names", text(&lef)]);
    refused_with(&run, &["expected a GDS file, but this is text"]);

    // A folder where the GDS belongs
    let folder = hd().join("gds");
    let run = icsieve(&["names", text(&folder)]);
    refused_with(&run, &["is a folder; icsieve names takes one GDS file"]);

    // A GDS where the netlist belongs
    let run = icsieve(&["models", text(&gds)]);
    refused_with(
        &run,
        &["expected a SPICE or CDL netlist, but this is a GDS stream"],
    );
}

#[test]
fn access_says_which_technology_lef_it_read_by_default() {
    let run = icsieve(&[
        "access",
        "tests/cases/access/enclosed.lef",
        "--tracks",
        "tests/cases/access/tracks.info",
    ]);
    assert_eq!(run.status, 0, "{}", run.stderr);
    assert!(
        run.stderr.contains(
            "sky130_fd_sc_hd__nom.tlef, the default, for its vias; --tech-lef names another"
        ),
        "{}",
        run.stderr
    );
}

#[test]
fn the_summary_counts_findings_by_rule_in_the_singular_and_plural() {
    let run = icsieve(&[
        "access",
        "tests/cases/access/short.lef",
        "--tracks",
        "tests/cases/access/tracks.info",
        "--tech-lef",
        text(&tech_lef()),
    ]);
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert!(
        run.stderr.contains("checked 1 signal pin of 1 cell with 5 vias; not checked are 2 power and ground pins; 1 finding: access 1"),
        "{}",
        run.stderr
    );

    let gds = merged_gds();
    let run = icsieve(&["grid", text(&gds)]);
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert!(
        run.stderr
            .contains("checked 446 structures in 1 file on a 5 nm grid; 16 findings: x.1b 16"),
        "{}",
        run.stderr
    );
}

#[test]
fn wells_says_that_it_checks_rows_and_names_the_lone_cells() {
    // A library of lone cells, as a merged GDS holds them
    let folder = scratch("another-wells");
    let gds = folder.join("cells.gds");
    write_cells(
        &gds,
        &[
            cell("first", Rect::new(0, 0, 170, 170)),
            cell("second", Rect::new(0, 0, 340, 170)),
        ],
    );
    let run = icsieve_in(&folder, &["wells", text(&gds)]);
    refused_with(
        &run,
        &[
            "checked 0 arrangements; 2 top structures that place nothing, such as first, second, are no subjects",
            "wells checks rows and blocks that place cells, such as the rows that icsieve abut --write lays",
            "nothing was checked",
        ],
    );

    // The kit's merged GDS, whose one arrangement is the spare-cell macro
    let merged = merged_gds();
    let run = icsieve(&["wells", text(&merged)]);
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert!(
        run.stderr.contains(
            "checked 1 arrangement; 441 top structures that place nothing, such as sky130_fd_sc_hd__or4bb_4"
        ),
        "{}",
        run.stderr
    );
}

#[test]
fn a_file_given_through_a_pipe_is_read_whole() {
    let folder = scratch("another-pipe");
    let gds = folder.join("cells.gds");
    write_cells(&gds, &[cell("first", Rect::new(0, 0, 170, 170))]);
    let lef = common::repository().join("tests/cases/access/enclosed.lef");
    let binary = env!("CARGO_BIN_EXE_icsieve");

    // Process substitution hands each command a pipe, which can be read once only
    for (command, input, summary) in [
        ("names", &gds, "checked 1 structure name; 0 findings"),
        ("grid", &gds, "checked 1 structure in 1 file"),
        ("access", &lef, "checked 1 signal pin of 1 cell"),
    ] {
        let mut line = format!("{binary} {command} <(cat {})", text(input));
        if command == "access" {
            line.push_str(" --tracks tests/cases/access/tracks.info");
        }
        eprintln!("running {line}");
        let output = std::process::Command::new("bash")
            .args(["-c", &line])
            .current_dir(common::repository())
            .output()
            .expect("bash runs");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(0), "{stderr}");
        assert!(stderr.contains(summary), "{stderr}");
    }
}
