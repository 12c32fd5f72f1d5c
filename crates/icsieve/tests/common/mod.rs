// Shared test cases for the icsieve commands

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use formats::{Cell, GdsLayer};
use gds21::{GdsLibrary, GdsStruct, GdsUnits};
use geometry::Rect;

pub const LI1: GdsLayer = GdsLayer::new(67, 20);

/// The exit status, standard output and standard error of one icsieve run.
pub struct Run {
    pub status: i32,
    pub stdout: String,
    pub stderr: String,
}

impl Run {
    pub fn lines(&self) -> Vec<&str> {
        self.stdout.lines().collect()
    }
}

pub fn icsieve(arguments: &[&str]) -> Run {
    icsieve_in(&repository(), arguments)
}

/// Runs icsieve from another folder, as a user of another library does.
pub fn icsieve_in(folder: &Path, arguments: &[&str]) -> Run {
    eprintln!(
        "running icsieve {} in {}",
        arguments.join(" "),
        folder.display()
    );
    let output = Command::new(env!("CARGO_BIN_EXE_icsieve"))
        .args(arguments)
        .current_dir(folder)
        .output()
        .expect("icsieve runs");
    let run = Run {
        status: output.status.code().unwrap_or(-1),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    eprintln!("exit {}\n{}{}", run.status, run.stdout, run.stderr);
    run
}

/// Runs abut on one GDS file and a cell list, with a site from a LEF file, on two threads.
pub fn abut_file(gds: &Path, cells: &Path, site: &str, site_lef: &Path, extra: &[&str]) -> Run {
    let mut arguments = vec![
        "abut",
        text(gds),
        "--cells",
        text(cells),
        "--site",
        site,
        "--site-lef",
        text(site_lef),
        "--jobs",
        "2",
    ];
    arguments.extend_from_slice(extra);
    icsieve(&arguments)
}

/// Exit 0 with no finding.
pub fn passes(run: &Run) {
    assert_eq!(run.status, 0, "{}{}", run.stdout, run.stderr);
    assert!(run.stdout.is_empty(), "{}", run.stdout);
}

/// Exit 1 with exactly these lines.
pub fn fails_with(run: &Run, expected: &[&str]) {
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert_eq!(run.lines(), expected);
}

/// Exit 2 with nothing on standard output.
pub fn exits_2(run: &Run) {
    assert_eq!(run.status, 2, "{}", run.stdout);
    assert!(run.stdout.is_empty(), "{}", run.stdout);
}

/// The kit's sky130_fd_sc_hd folder. A missing variable fails the test.
pub fn hd() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let kit = std::env::var("PDK").expect("PDK must be set");
    PathBuf::from(root)
        .join(kit)
        .join("libs.ref/sky130_fd_sc_hd")
}

pub fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A fresh folder for one test's files.
pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("icsieve-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

/// A cell of one li1 rectangle, at a 1 nm database unit.
pub fn cell(name: &str, rect: Rect) -> Cell {
    let mut cell = Cell::new(name);
    cell.add_rect(LI1, rect);
    cell
}

pub fn write_cells(path: &Path, cells: &[Cell]) {
    formats::write_gds(path, "cases", cells).unwrap();
}

/// Writes structures through gds21, with a database unit of `meters`.
pub fn write_structures(path: &Path, meters: f64, structures: Vec<GdsStruct>) {
    let mut library = GdsLibrary::new("cases");
    library.units = GdsUnits::new(meters / 1e-6, meters);
    library.structs = structures;
    library.save(path).unwrap();
}

/// Writes the first half of a valid file, which ends inside a record.
pub fn write_cut(path: &Path) {
    let whole = path.with_extension("whole.gds");
    write_cells(&whole, &[cell("cut", Rect::new(0, 0, 170, 170))]);
    let bytes = std::fs::read(&whole).unwrap();
    std::fs::write(path, &bytes[..bytes.len() / 2 + 1]).unwrap();
}

/// An empty file, a missing file, a GDS cut mid-record and a library without structures each exit 2.
pub fn unreadable_inputs_fail(command: &str) {
    let folder = scratch(&format!("{command}-inputs"));
    let empty = folder.join("empty.gds");
    std::fs::write(&empty, b"").unwrap();
    let cut = folder.join("cut.gds");
    write_cut(&cut);
    let nothing = folder.join("nothing.gds");
    write_cells(&nothing, &[]);
    for path in [empty, folder.join("missing.gds"), cut, nothing] {
        let run = icsieve(&[command, text(&path)]);
        assert_eq!(run.status, 2, "{}", path.display());
        assert!(run.stdout.is_empty());
    }
}
