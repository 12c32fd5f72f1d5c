// icsv-tracks command

use clap::Parser;
use generator::tracks::write_track_files;
use std::path::PathBuf;
use std::process::ExitCode;

/// Writes the routing tracks of the icsv platform, make_tracks.tcl and tracks.info.
///
/// The li1 and met1 tracks come from the template and the met2 to met5 tracks from the
/// platform's make_tracks.tcl. The exit status is 0 when both files were written and 2 on any
/// error.
#[derive(Parser)]
#[command(name = "icsv-tracks", version)]
struct Options {
    /// Template TOML file with the li1 and met1 tracks.
    #[arg(long, default_value = "template/icsv.toml")]
    template: PathBuf,
    /// The platform's make_tracks.tcl, which gives the met2 to met5 tracks.
    #[arg(long, value_name = "MAKE_TRACKS.tcl")]
    platform: PathBuf,
    /// Folder that receives make_tracks.tcl and tracks.info.
    #[arg(long)]
    out: PathBuf,
}

fn run(options: Options) -> Result<(), String> {
    eprintln!(
        "icsv-tracks: reading {} and {}",
        options.template.display(),
        options.platform.display()
    );
    for path in write_track_files(&options.template, &options.platform, &options.out)? {
        eprintln!("icsv-tracks: wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Options::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("icsv-tracks: {error}");
            ExitCode::from(2)
        }
    }
}
