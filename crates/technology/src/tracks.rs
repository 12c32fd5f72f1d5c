// Routing tracks file

use std::path::Path;

use crate::deck::nanometres;
use crate::TechError;

/// The two forms of a tracks line, named in every refusal.
const FORMS: &str = "a tracks line is LAYER X|Y OFFSET PITCH or \
     make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D";

/// The options of a make_tracks line, in the order of the `LayerTracks` fields.
const OPTIONS: [&str; 4] = ["-x_offset", "-x_pitch", "-y_offset", "-y_pitch"];

/// The axis that a tracks line sets: `X` gives the x positions of vertical tracks, and `Y`
/// the y positions of horizontal ones.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axis {
    X,
    Y,
}

/// The tracks of one layer along one axis, in nanometres, with the line that gave them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TrackLine {
    pub layer: String,
    pub axis: Axis,
    pub offset: i64,
    pub pitch: i64,
    pub line: usize,
}

impl TrackLine {
    /// Track positions from `low` to `high`, both included.
    pub fn positions(&self, low: i64, high: i64) -> Vec<i64> {
        let first = self.offset + (low - self.offset).div_euclid(self.pitch) * self.pitch;
        (0..)
            .map(|step| first + step * self.pitch)
            .skip_while(|&position| position < low)
            .take_while(|&position| position <= high)
            .collect()
    }
}

/// The tracks of one layer along both axes, in nanometres, as a make_tracks line gives them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LayerTracks {
    pub layer: String,
    pub x_offset: i64,
    pub x_pitch: i64,
    pub y_offset: i64,
    pub y_pitch: i64,
}

impl LayerTracks {
    /// Parses `make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D`, with the
    /// options in any order, each exactly once, and nothing else on the line. The values are
    /// unsigned micrometres on the 1 nm scale, and a pitch is never zero.
    pub fn parse(line: &str) -> Result<LayerTracks, String> {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["make_tracks", layer, options @ ..] = &words[..] else {
            return Err(FORMS.to_string());
        };
        if layer.starts_with('-') {
            return Err(format!("the layer comes before {layer}"));
        }

        // Options in any order
        let mut values: [Option<i64>; 4] = [None; 4];
        for pair in options.chunks(2) {
            let option = pair[0];
            let slot = OPTIONS
                .iter()
                .position(|name| *name == option)
                .ok_or_else(|| format!("unknown option {option:?}"))?;
            if values[slot].is_some() {
                return Err(format!("{option} is given twice"));
            }
            let [_, text] = pair else {
                return Err(format!("{option} has no value"));
            };
            let value = nanometres(text).map_err(|reason| format!("{option} {reason}"))?;
            if value == 0 && option.ends_with("pitch") {
                return Err(format!("{option} is zero"));
            }
            values[slot] = Some(value);
        }
        let [Some(x_offset), Some(x_pitch), Some(y_offset), Some(y_pitch)] = values else {
            let missing: Vec<&str> = OPTIONS
                .iter()
                .zip(values)
                .filter(|(_, value)| value.is_none())
                .map(|(option, _)| *option)
                .collect();
            return Err(format!("missing {}", missing.join(", ")));
        };
        Ok(LayerTracks {
            layer: layer.to_string(),
            x_offset,
            x_pitch,
            y_offset,
            y_pitch,
        })
    }
}

/// The lines of a tracks file, each in one of two forms, with values in micrometres:
///
/// | form | gives |
/// | --- | --- |
/// | `LAYER X\|Y OFFSET PITCH`, as OpenLane writes it | one axis of a layer |
/// | `make_tracks LAYER -x_offset A -x_pitch B -y_offset C -y_pitch D`, as OpenROAD reads it | both axes of a layer |
///
/// Both forms may stand in one file, and each layer and axis is given at most once across them.
/// Blank lines are skipped, and so is a line whose first character after its indent is `#`, so
/// that a Tcl file's comments read, such as the first line that icsv-tracks writes. A comment
/// after a command on the same line is refused with that line.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Tracks {
    pub lines: Vec<TrackLine>,
    origin: String,
}

impl Tracks {
    pub fn read(path: &Path) -> Result<Tracks, TechError> {
        let text = std::fs::read_to_string(path).map_err(|source| TechError::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Tracks::parse(&text, &path.display().to_string())
    }

    /// Parses every line, refusing one of neither form with its line number.
    pub fn parse(text: &str, origin: &str) -> Result<Tracks, TechError> {
        let mut tracks = Tracks {
            lines: Vec::new(),
            origin: origin.to_string(),
        };
        for (index, text) in text.lines().enumerate() {
            let number = index + 1;
            let trimmed = text.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            tracks
                .parse_line(trimmed, number)
                .map_err(|reason| TechError::Garbled {
                    origin: origin.to_string(),
                    line: number,
                    reason,
                    text: trimmed.to_string(),
                })?;
        }
        Ok(tracks)
    }

    /// Adds the track lines of one line of the file.
    fn parse_line(&mut self, text: &str, number: usize) -> Result<(), String> {
        let fields: Vec<&str> = text.split_whitespace().collect();
        if fields[0] == "make_tracks" {
            let layer = LayerTracks::parse(text)?;
            self.add(&layer.layer, Axis::X, layer.x_offset, layer.x_pitch, number)?;
            return self.add(&layer.layer, Axis::Y, layer.y_offset, layer.y_pitch, number);
        }

        // OpenLane's four fields
        let [layer, axis, offset, pitch] = fields[..] else {
            return Err(FORMS.to_string());
        };
        let axis = match axis {
            "X" => Axis::X,
            "Y" => Axis::Y,
            _ => return Err("the direction is X or Y".to_string()),
        };
        let offset = nanometres(offset)?;
        let pitch = nanometres(pitch)?;
        if pitch == 0 {
            return Err("the pitch is zero".to_string());
        }
        self.add(layer, axis, offset, pitch, number)
    }

    fn add(
        &mut self,
        layer: &str,
        axis: Axis,
        offset: i64,
        pitch: i64,
        number: usize,
    ) -> Result<(), String> {
        if let Some(earlier) = self
            .lines
            .iter()
            .find(|earlier| earlier.layer == layer && earlier.axis == axis)
        {
            return Err(format!(
                "{layer} is given twice in {axis:?}, first at line {}",
                earlier.line
            ));
        }
        self.lines.push(TrackLine {
            layer: layer.to_string(),
            axis,
            offset,
            pitch,
            line: number,
        });
        Ok(())
    }

    /// The line of one layer and axis.
    pub fn line(&self, layer: &str, axis: Axis) -> Result<&TrackLine, TechError> {
        self.lines
            .iter()
            .find(|line| line.layer == layer && line.axis == axis)
            .ok_or_else(|| TechError::MissingEntry {
                origin: self.origin.clone(),
                what: format!("{layer} {axis:?} line"),
            })
    }
}
