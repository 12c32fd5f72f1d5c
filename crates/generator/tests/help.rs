// Help and argument errors of icsv-gen and icsv-tracks

mod command_line;

use command_line::check_command_line;

#[test]
fn icsv_gen_command_line() {
    check_command_line(
        "icsv-gen",
        env!("CARGO_BIN_EXE_icsv-gen"),
        &["--template", "--library", "--tech", "--deck", "--out"],
    );
}

#[test]
fn icsv_tracks_command_line() {
    check_command_line(
        "icsv-tracks",
        env!("CARGO_BIN_EXE_icsv-tracks"),
        &["--template", "--platform", "--out"],
    );
}
