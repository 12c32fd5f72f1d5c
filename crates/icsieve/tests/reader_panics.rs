// Inputs that the GDS and LEF readers panic on

mod common;

use std::path::{Path, PathBuf};

use common::{cell, icsieve, repository, scratch, text, write_cells, Run};
use geometry::Rect;

const GDS_MESSAGE: &str =
    "gds21 panicked on a malformed record, such as a string without characters";
const LEF_MESSAGE: &str = "lef21 panicked on this text, as it does on non-ASCII characters";

/// Exit 2 with the reader's message, and no report of the panic or of a source file.
fn says_only(run: &Run, message: &str) {
    assert_eq!(run.status, 2, "{}", run.stderr);
    assert!(run.stdout.is_empty(), "{}", run.stdout);
    assert!(run.stderr.contains(message), "{}", run.stderr);
    for line in run.stderr.lines() {
        assert!(
            !line.contains("panicked") || line.contains(message),
            "{line}"
        );
        assert!(
            !line.contains(".rs:") && !line.contains("RUST_BACKTRACE"),
            "{line}"
        );
    }
}

/// Writes the stream of a hex case, with `string_record` in place of its STRING record.
fn stream_of(case: &str, folder: &Path, string_record: &str) -> PathBuf {
    let dump = std::fs::read_to_string(repository().join("tests/cases/gds").join(case)).unwrap();
    let mut bytes = Vec::new();
    for line in dump.lines().filter(|line| !line.starts_with('#')) {
        let mut fields = line.split_whitespace();
        let mut hex = fields.next().unwrap();
        if fields.next() == Some("STRING") {
            hex = string_record;
        }
        for pair in hex.as_bytes().chunks(2) {
            let pair = std::str::from_utf8(pair).unwrap();
            bytes.push(u8::from_str_radix(pair, 16).unwrap());
        }
    }
    let path = folder.join(case.replace(".hex", ".gds"));
    std::fs::write(&path, bytes).unwrap();
    path
}

#[test]
fn a_string_without_characters_exits_2_with_the_message_and_no_panic_report() {
    let folder = scratch("reader-empty-string");
    let path = stream_of("empty_string.hex", &folder, "00041906");
    for command in ["names", "grid"] {
        says_only(&icsieve(&[command, text(&path)]), GDS_MESSAGE);
    }
}

#[test]
fn the_same_stream_with_one_character_is_read() {
    let folder = scratch("reader-one-character");
    let path = stream_of("empty_string.hex", &folder, "000619064100");
    for command in ["names", "grid"] {
        let run = icsieve(&[command, text(&path)]);
        assert_eq!(run.status, 0, "{command}: {}", run.stderr);
    }
}

#[test]
fn a_lef_of_non_ascii_text_exits_2_with_the_message_and_no_panic_report() {
    let folder = scratch("reader-non-ascii");
    let gds = folder.join("cell.gds");
    write_cells(&gds, &[cell("cell", Rect::new(0, 0, 170, 170))]);
    let lef = repository().join("tests/cases/lefgds/non_ascii.lef");
    let run = icsieve(&["lefgds", text(&lef), text(&gds), "--site-lef", text(&lef)]);
    says_only(&run, LEF_MESSAGE);
}
