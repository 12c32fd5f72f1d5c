// The panic hook while readers' panics are caught
//
// This file holds one test, so that its recording hook is set before any reader runs in its
// process.

use std::path::PathBuf;
use std::sync::{Barrier, Mutex};

use formats::{read_gds, FormatError};
use gds21::{GdsElement, GdsLibrary, GdsStruct, GdsTextElem};

static REPORTED: Mutex<Vec<String>> = Mutex::new(Vec::new());

// A stream whose TEXT has a STRING record of no characters, on which gds21 0.2.0 panics
fn empty_string_file() -> PathBuf {
    let mut structure = GdsStruct::new("text");
    structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
        layer: 67,
        texttype: 5,
        ..GdsTextElem::default()
    }));
    let mut library = GdsLibrary::new("cases");
    library.structs.push(structure);
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("formats-hook-empty-string.gds");
    library.save(&path).unwrap();
    path
}

#[test]
fn caught_reader_panics_are_quiet_on_every_thread_and_other_panics_are_reported() {
    std::panic::set_hook(Box::new(|info| {
        let message = info
            .payload()
            .downcast_ref::<&str>()
            .map(|text| text.to_string())
            .unwrap_or_default();
        REPORTED.lock().unwrap().push(message);
    }));
    let path = empty_string_file();

    // Four readers and one unrelated panic at once
    let start = Barrier::new(5);
    std::thread::scope(|scope| {
        for _ in 0..4 {
            scope.spawn(|| {
                start.wait();
                for _ in 0..25 {
                    let error = read_gds(&path).unwrap_err();
                    assert!(matches!(error, FormatError::Gds { .. }), "{error}");
                    assert!(error.to_string().contains("gds21 panicked"), "{error}");
                }
            });
        }
        let unrelated = scope.spawn(|| {
            start.wait();
            panic!("an unrelated panic");
        });
        assert!(unrelated.join().is_err());
    });

    // A panic on a thread after its reader returned
    let after = std::thread::spawn(move || {
        assert!(read_gds(&path).is_err());
        panic!("a panic after reading");
    });
    assert!(after.join().is_err());

    let mut reported = REPORTED.lock().unwrap().clone();
    reported.sort();
    assert_eq!(reported, ["a panic after reading", "an unrelated panic"]);
}
