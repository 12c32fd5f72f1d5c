// Help and argument errors of icsv-char and icsv-compare

#[path = "../../generator/tests/command_line/mod.rs"]
mod command_line;

use command_line::check_command_line;

#[test]
fn icsv_char_command_line() {
    check_command_line(
        "icsv-char",
        env!("CARGO_BIN_EXE_icsv-char"),
        &["--out", "--jobs", "--cells"],
    );
}

#[test]
fn icsv_compare_command_line() {
    check_command_line(
        "icsv-compare",
        env!("CARGO_BIN_EXE_icsv-compare"),
        &["--icsv", "--kit", "--transition", "--load", "--pair"],
    );
}
