// Routing tracks of the platform

use crate::template::Template;
use std::path::{Path, PathBuf};

pub use technology::LayerTracks;

/// The layers that the platform's track file must give, above li1 and met1.
pub const UPPER_LAYERS: [&str; 4] = ["met2", "met3", "met4", "met5"];

/// The layers whose tracks come from the template.
pub const TEMPLATE_LAYERS: [&str; 2] = ["li1", "met1"];

/// One make_tracks line of the platform, with its text as written.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PlatformLine {
    pub number: usize,
    pub text: String,
    pub tracks: LayerTracks,
}

/// The tracks that the template sets: li1 across the sites, met1 on its own pitch both ways.
pub fn template_tracks(template: &Template) -> [LayerTracks; 2] {
    [
        LayerTracks {
            layer: "li1".to_string(),
            x_offset: template.li1_offset,
            x_pitch: template.li1_pitch,
            y_offset: template.met1_offset,
            y_pitch: template.met1_pitch,
        },
        LayerTracks {
            layer: "met1".to_string(),
            x_offset: template.met1_offset,
            x_pitch: template.met1_pitch,
            y_offset: template.met1_offset,
            y_pitch: template.met1_pitch,
        },
    ]
}

/// Parses a make_tracks file. Blank lines and Tcl comments are skipped, and every other
/// line must be `make_tracks LAYER` with each of the four offset and pitch options once.
pub fn parse_platform(text: &str) -> Result<Vec<PlatformLine>, String> {
    let mut lines: Vec<PlatformLine> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }

        // make_tracks lines alone
        if trimmed.split_whitespace().next() != Some("make_tracks") {
            return Err(format!(
                "line {number} is not a make_tracks line: {trimmed:?}"
            ));
        }
        let tracks =
            LayerTracks::parse(trimmed).map_err(|reason| format!("line {number}: {reason}"))?;
        if lines
            .iter()
            .any(|earlier| earlier.tracks.layer == tracks.layer)
        {
            return Err(format!("line {number}: {} is given twice", tracks.layer));
        }
        lines.push(PlatformLine {
            number,
            text: trimmed.to_string(),
            tracks,
        });
    }
    Ok(lines)
}

/// The platform's lines of met2 to met5, in that order. A missing layer or one that is
/// neither these nor li1 and met1 is an error.
pub fn upper_lines(lines: &[PlatformLine]) -> Result<Vec<PlatformLine>, String> {
    for line in lines {
        let layer = line.tracks.layer.as_str();
        if !UPPER_LAYERS.contains(&layer) && !TEMPLATE_LAYERS.contains(&layer) {
            return Err(format!(
                "line {}: layer {layer} is not one of li1 and met1 to met5",
                line.number
            ));
        }
    }
    UPPER_LAYERS
        .iter()
        .map(|layer| {
            lines
                .iter()
                .find(|line| line.tracks.layer == *layer)
                .cloned()
                .ok_or_else(|| format!("the platform's file has no {layer} line"))
        })
        .collect()
}

/// Writes nanometres as micrometres with no trailing zeros.
pub fn micrometres(value: i64) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.abs();
    let text = format!("{sign}{}.{:03}", magnitude / 1000, magnitude % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn make_tracks_line(tracks: &LayerTracks) -> String {
    format!(
        "make_tracks {} -x_offset {} -x_pitch {} -y_offset {} -y_pitch {}",
        tracks.layer,
        micrometres(tracks.x_offset),
        micrometres(tracks.x_pitch),
        micrometres(tracks.y_offset),
        micrometres(tracks.y_pitch)
    )
}

/// The text of both files for a template and the platform's make_tracks text.
#[derive(Debug)]
pub struct TrackFiles {
    pub make_tracks: String,
    pub tracks_info: String,
}

/// Builds make_tracks.tcl and tracks.info. `header` is the provenance line of make_tracks.tcl.
pub fn track_files(
    template: &Template,
    platform_text: &str,
    header: &str,
) -> Result<TrackFiles, String> {
    let upper = upper_lines(&parse_platform(platform_text)?)?;
    let own = template_tracks(template);

    // Tcl for OpenROAD
    let mut make_tracks = format!("# {header}\n");
    for tracks in &own {
        make_tracks.push_str(&make_tracks_line(tracks));
        make_tracks.push('\n');
    }
    for line in &upper {
        make_tracks.push_str(&line.text);
        make_tracks.push('\n');
    }

    // OpenLane's four fields a line, with no comment
    let mut tracks_info = String::new();
    for tracks in own.iter().chain(upper.iter().map(|line| &line.tracks)) {
        tracks_info.push_str(&format!(
            "{layer} X {} {}\n{layer} Y {} {}\n",
            micrometres(tracks.x_offset),
            micrometres(tracks.x_pitch),
            micrometres(tracks.y_offset),
            micrometres(tracks.y_pitch),
            layer = tracks.layer
        ));
    }
    Ok(TrackFiles {
        make_tracks,
        tracks_info,
    })
}

/// Reads the template and the platform's file and writes both track files into `out`.
pub fn write_track_files(
    template_path: &Path,
    platform_path: &Path,
    out: &Path,
) -> Result<[PathBuf; 2], String> {
    let template = Template::read(template_path)?;
    let platform_text = std::fs::read_to_string(platform_path)
        .map_err(|error| format!("{}: {error}", platform_path.display()))?;
    let header = format!(
        "Generated by icsv-tracks from {} and {}",
        template_path.display(),
        platform_path.display()
    );
    let files = track_files(&template, &platform_text, &header)
        .map_err(|error| format!("{}: {error}", platform_path.display()))?;

    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
    let paths = [out.join("make_tracks.tcl"), out.join("tracks.info")];
    for (path, text) in paths.iter().zip([&files.make_tracks, &files.tracks_info]) {
        std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(paths)
}
