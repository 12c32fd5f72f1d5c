// LEF abstract reading and writing

use std::fmt::Display;
use std::path::{Path, PathBuf};

use geometry::{Point, Rect};
use lef21::{
    LefBlockClassType, LefCoreClassType, LefDbuPerMicron, LefDecimal, LefEndCapClassType, LefError,
    LefGeometry, LefLayerGeometries, LefMacroClass, LefPadClassType, LefPinDirection, LefPinShape,
    LefPinUse, LefPoint, LefPort, LefShape, LefSiteClass, LefSymmetry, LefUnits,
};

use crate::caught::catch_quietly;
use crate::lef_pass_over::pass_over;
use crate::FormatError;

/// One cell abstract, in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LefMacro {
    pub name: String,
    /// CLASS words, such as "CORE" or "CORE WELLTAP", or empty for none.
    pub class: String,
    pub origin: Point,
    /// Width and height.
    pub size: (i64, i64),
    /// Site name, or empty for none.
    pub site: String,
    /// SYMMETRY words, such as "X Y", or empty for none.
    pub symmetry: String,
    pub pins: Vec<LefPin>,
    /// Obstruction rectangles with their layer names.
    pub obstructions: Vec<(String, Rect)>,
    /// Obstruction POLYGON outlines with their layer names, in file order and not closed.
    pub obstruction_polygons: Vec<(String, Vec<Point>)>,
}

/// One macro pin with all its port rectangles.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct LefPin {
    pub name: String,
    /// INPUT, OUTPUT, OUTPUT TRISTATE, INOUT or FEEDTHRU, or empty for none.
    pub direction: String,
    /// SIGNAL, ANALOG, POWER, GROUND or CLOCK, or empty for none.
    pub usage: String,
    /// ABUTMENT, RING or FEEDTHRU.
    pub shape: Option<String>,
    /// Port rectangles with their layer names, all written in one PORT.
    pub ports: Vec<(String, Rect)>,
    /// Port POLYGON outlines with their layer names, in file order and not closed.
    pub port_polygons: Vec<(String, Vec<Point>)>,
}

/// One placement site, in nanometres.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct LefSite {
    pub name: String,
    /// CORE or PAD.
    pub class: String,
    /// SYMMETRY words, such as "Y", or empty for none.
    pub symmetry: String,
    pub width: i64,
    pub height: i64,
}

/// The macros and sites of one LEF file, in file order.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct LefLibrary {
    pub macros: Vec<LefMacro>,
    pub sites: Vec<LefSite>,
}

/// Writes sites and macros as a LEF 5.8 file with 1000 database units per micron.
pub fn write_lef(path: &Path, macros: &[LefMacro], sites: &[LefSite]) -> Result<(), FormatError> {
    let text = render(macros, sites).map_err(|message| FormatError::value(path, message))?;
    std::fs::write(path, text).map_err(|error| FormatError::io(path, error))
}

/// The text that `write_lef` writes.
pub fn lef_text(macros: &[LefMacro], sites: &[LefSite]) -> Result<String, FormatError> {
    render(macros, sites)
        .map_err(|message| FormatError::value(&PathBuf::from("(LEF text)"), message))
}

/// Reads the macros and sites of a LEF file through lef21's parser.
///
/// The library statements of `PASSED_OVER` and the UNITS lines of `PASSED_OVER_UNITS` are
/// passed over. Port and obstruction PATH, VIA and ITERATE statements are errors, as is a macro
/// without SIZE and any coordinate that is not a whole nanometre. A syntax error carries the line
/// where lef21 stopped, which is the line of the token after a missing value.
pub fn read_lef(path: &Path) -> Result<LefLibrary, FormatError> {
    let bytes = FormatError::read_bytes(path, "a LEF file")?;
    FormatError::expect_kind(path, &bytes, crate::FileKind::Text, "a LEF file")?;
    let text = String::from_utf8(bytes).map_err(|error| FormatError::io(path, error))?;
    let kept = pass_over(&text).map_err(|error| FormatError::Lef {
        path: path.to_path_buf(),
        line: Some(error.line),
        message: error.message,
    })?;

    // Parse a copy, because lef21 0.2.0 reads only from a file
    let copy = ScratchFile::write(&kept).map_err(|error| FormatError::io(path, error))?;
    let owned = copy.path.clone();

    // Catch lef21's panics. lef21 0.2.0 uses character counts as byte offsets,
    // so non-ASCII text makes it panic.
    let parsed = catch_quietly(move || lef21::LefLibrary::open(owned));
    drop(copy);
    let library = match parsed {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(describe_error(path, error)),
        Err(_) => {
            return Err(FormatError::Lef {
                path: path.to_path_buf(),
                line: None,
                message: "lef21 panicked on this text, as it does on non-ASCII characters"
                    .to_string(),
            })
        }
    };
    convert_library(&library).map_err(|message| FormatError::Lef {
        path: path.to_path_buf(),
        line: None,
        message,
    })
}

/// A uniquely named file in the temporary folder, removed when dropped.
struct ScratchFile {
    path: PathBuf,
}

impl ScratchFile {
    fn write(text: &str) -> std::io::Result<ScratchFile> {
        use std::io::Write;
        use std::sync::atomic::{AtomicUsize, Ordering};

        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, Ordering::Relaxed);
        let path =
            std::env::temp_dir().join(format!("formats-lef-{}-{number}.lef", std::process::id()));
        let mut file = std::fs::File::options()
            .write(true)
            .create_new(true)
            .open(&path)?;
        let copy = ScratchFile { path };
        file.write_all(text.as_bytes())?;
        Ok(copy)
    }
}

impl Drop for ScratchFile {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

fn render(macros: &[LefMacro], sites: &[LefSite]) -> Result<String, String> {
    let mut library = lef21::LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(
            LefDbuPerMicron::try_new(LefDecimal::from(1000))
                .map_err(|error| format!("{error:?}"))?,
        ),
        ..LefUnits::default()
    });
    for site in sites {
        library.sites.push(encode_site(site)?);
    }
    for cell in macros {
        library.macros.push(encode_macro(cell)?);
    }
    let text = library
        .to_string()
        .map_err(|error| format!("lef21 could not write: {error:?}"))?;
    repair_lef21_text(&text, macros, sites)
}

fn encode_site(site: &LefSite) -> Result<lef21::LefSite, String> {
    check_name("site", &site.name)?;
    let class =
        keyword(&[LefSiteClass::Core, LefSiteClass::Pad], &site.class).ok_or_else(|| {
            format!(
                "site {}: class {:?} is not CORE or PAD",
                site.name, site.class
            )
        })?;
    Ok(lef21::LefSite {
        name: site.name.clone(),
        class,
        size: (microns(site.width), microns(site.height)),
        symmetry: symmetries(&site.symmetry)
            .map_err(|message| format!("site {}: {}", site.name, message))?,
        row_pattern: lef21::Unsupported,
    })
}

fn encode_macro(cell: &LefMacro) -> Result<lef21::LefMacro, String> {
    check_name("macro", &cell.name)?;
    let context = |message: String| format!("macro {}: {}", cell.name, message);
    let mut encoded = lef21::LefMacro::new(cell.name.as_str());
    if !cell.class.is_empty() {
        encoded.class = Some(macro_class(&cell.class).map_err(context)?);
    }
    encoded.origin = Some(lef_point(cell.origin));
    encoded.size = Some((microns(cell.size.0), microns(cell.size.1)));
    encoded.symmetry = symmetries(&cell.symmetry).map_err(context)?;
    if !cell.site.is_empty() {
        check_name("site", &cell.site).map_err(context)?;
        encoded.site = Some(cell.site.clone());
    }
    for pin in &cell.pins {
        encoded.pins.push(encode_pin(pin).map_err(context)?);
    }
    encoded.obs = layer_groups(&cell.obstructions, &cell.obstruction_polygons).map_err(context)?;
    Ok(encoded)
}

fn encode_pin(pin: &LefPin) -> Result<lef21::LefPin, String> {
    check_name("pin", &pin.name)?;
    let context = |message: String| format!("pin {}: {}", pin.name, message);
    let mut encoded = lef21::LefPin {
        name: pin.name.clone(),
        ..lef21::LefPin::default()
    };
    if !pin.direction.is_empty() {
        let directions = [
            LefPinDirection::Input,
            LefPinDirection::Output { tristate: false },
            LefPinDirection::Output { tristate: true },
            LefPinDirection::Inout,
            LefPinDirection::FeedThru,
        ];
        let direction = directions
            .into_iter()
            .find(|direction| direction.to_string() == pin.direction)
            .ok_or_else(|| {
                context(format!(
                    "direction {:?} is not a LEF direction",
                    pin.direction
                ))
            })?;
        encoded.direction = Some(direction);
    }
    if !pin.usage.is_empty() {
        let uses = [
            LefPinUse::Signal,
            LefPinUse::Analog,
            LefPinUse::Power,
            LefPinUse::Ground,
            LefPinUse::Clock,
        ];
        encoded.use_ = Some(
            keyword(&uses, &pin.usage)
                .ok_or_else(|| context(format!("use {:?} is not a LEF pin use", pin.usage)))?,
        );
    }
    if let Some(shape) = &pin.shape {
        let shapes = [
            LefPinShape::Abutment,
            LefPinShape::Ring,
            LefPinShape::FeedThru,
        ];
        encoded.shape = Some(
            keyword(&shapes, shape)
                .ok_or_else(|| context(format!("shape {shape:?} is not a LEF pin shape")))?,
        );
    }
    if !pin.ports.is_empty() || !pin.port_polygons.is_empty() {
        encoded.ports.push(LefPort {
            class: None,
            layers: layer_groups(&pin.ports, &pin.port_polygons).map_err(context)?,
        });
    }
    Ok(encoded)
}

/// Groups rectangles, then polygons, under one LAYER statement per run of equal layer names.
fn layer_groups(
    rects: &[(String, Rect)],
    polygons: &[(String, Vec<Point>)],
) -> Result<Vec<LefLayerGeometries>, String> {
    let rect_shapes = rects.iter().map(|(layer, rect)| {
        let shape = LefShape::Rect(
            lef_point(Point::new(rect.left, rect.bottom)),
            lef_point(Point::new(rect.right, rect.top)),
        );
        (layer, shape)
    });
    let polygon_shapes = polygons.iter().map(|(layer, points)| {
        let shape = LefShape::Polygon(points.iter().copied().map(lef_point).collect());
        (layer, shape)
    });
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for (layer, shape) in rect_shapes.chain(polygon_shapes) {
        check_name("layer", layer)?;
        let shape = LefGeometry::Shape(shape);
        match groups.last_mut() {
            Some(group) if group.layer_name == *layer => group.geometries.push(shape),
            _ => groups.push(LefLayerGeometries {
                layer_name: layer.clone(),
                geometries: vec![shape],
                ..LefLayerGeometries::default()
            }),
        }
    }
    Ok(groups)
}

fn macro_class(text: &str) -> Result<LefMacroClass, String> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let unknown = || format!("class {text:?} is not a LEF macro class");
    let core_types = [
        LefCoreClassType::FeedThru,
        LefCoreClassType::TieHigh,
        LefCoreClassType::TieLow,
        LefCoreClassType::Spacer,
        LefCoreClassType::AntennaCell,
        LefCoreClassType::WellTap,
    ];
    let block_types = [LefBlockClassType::BlackBox, LefBlockClassType::Soft];
    let pad_types = [
        LefPadClassType::Input,
        LefPadClassType::Output,
        LefPadClassType::Inout,
        LefPadClassType::Power,
        LefPadClassType::Spacer,
        LefPadClassType::AreaIo,
    ];
    let endcap_types = [
        LefEndCapClassType::Pre,
        LefEndCapClassType::Post,
        LefEndCapClassType::TopLeft,
        LefEndCapClassType::TopRight,
        LefEndCapClassType::BottomLeft,
        LefEndCapClassType::BottomRight,
    ];
    let class = match words.as_slice() {
        ["CORE"] => LefMacroClass::Core { tp: None },
        ["CORE", kind] => LefMacroClass::Core {
            tp: Some(keyword(&core_types, kind).ok_or_else(unknown)?),
        },
        ["BLOCK"] => LefMacroClass::Block { tp: None },
        ["BLOCK", kind] => LefMacroClass::Block {
            tp: Some(keyword(&block_types, kind).ok_or_else(unknown)?),
        },
        ["PAD"] => LefMacroClass::Pad { tp: None },
        ["PAD", kind] => LefMacroClass::Pad {
            tp: Some(keyword(&pad_types, kind).ok_or_else(unknown)?),
        },
        ["ENDCAP", kind] => LefMacroClass::EndCap {
            tp: keyword(&endcap_types, kind).ok_or_else(unknown)?,
        },
        ["COVER"] => LefMacroClass::Cover { bump: false },
        ["COVER", "BUMP"] => LefMacroClass::Cover { bump: true },
        ["RING"] => LefMacroClass::Ring,
        _ => return Err(unknown()),
    };
    Ok(class)
}

fn class_text(class: &LefMacroClass) -> String {
    match class {
        LefMacroClass::Core { tp: None } => "CORE".to_string(),
        LefMacroClass::Core { tp: Some(kind) } => format!("CORE {kind}"),
        LefMacroClass::Block { tp: None } => "BLOCK".to_string(),
        LefMacroClass::Block { tp: Some(kind) } => format!("BLOCK {kind}"),
        LefMacroClass::Pad { tp: None } => "PAD".to_string(),
        LefMacroClass::Pad { tp: Some(kind) } => format!("PAD {kind}"),
        LefMacroClass::EndCap { tp } => format!("ENDCAP {tp}"),
        LefMacroClass::Cover { bump: false } => "COVER".to_string(),
        LefMacroClass::Cover { bump: true } => "COVER BUMP".to_string(),
        LefMacroClass::Ring => "RING".to_string(),
    }
}

fn symmetries(text: &str) -> Result<Option<Vec<LefSymmetry>>, String> {
    if text.trim().is_empty() {
        return Ok(None);
    }
    let choices = [LefSymmetry::X, LefSymmetry::Y, LefSymmetry::R90];
    text.split_whitespace()
        .map(|word| {
            keyword(&choices, word).ok_or_else(|| format!("symmetry {word:?} is not X, Y or R90"))
        })
        .collect::<Result<Vec<_>, _>>()
        .map(Some)
}

fn symmetry_text(symmetry: &Option<Vec<LefSymmetry>>) -> String {
    symmetry
        .iter()
        .flatten()
        .map(|entry| entry.to_string())
        .collect::<Vec<_>>()
        .join(" ")
}

/// The choice whose LEF word is `word`.
fn keyword<T: Display + Copy>(choices: &[T], word: &str) -> Option<T> {
    choices
        .iter()
        .copied()
        .find(|choice| choice.to_string() == word)
}

fn check_name(what: &str, name: &str) -> Result<(), String> {
    let unusable =
        |character: char| character.is_whitespace() || matches!(character, ';' | '"' | '#');
    if name.is_empty() || name.chars().any(unusable) {
        return Err(format!("{what} name {name:?} cannot be written in LEF"));
    }
    Ok(())
}

/// Microns with three decimals, exact from nanometres.
fn microns(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3)
}

fn lef_point(point: Point) -> LefPoint {
    LefPoint::new(microns(point.x), microns(point.y))
}

fn nanometres(value: &LefDecimal) -> Result<i64, String> {
    let mantissa = value.mantissa();
    let scale = value.scale();
    let exact = if scale <= 3 {
        mantissa.checked_mul(10i128.pow(3 - scale))
    } else {
        let divisor = 10i128.pow(scale - 3);
        (mantissa % divisor == 0).then(|| mantissa / divisor)
    };
    exact
        .and_then(|whole| i64::try_from(whole).ok())
        .ok_or_else(|| format!("{value} um is not a whole nanometre"))
}

fn point_nm(point: &LefPoint) -> Result<Point, String> {
    Ok(Point::new(nanometres(&point.x)?, nanometres(&point.y)?))
}

/// Rewrites the lines that lef21 0.2.0 gets wrong, and trims trailing spaces.
/// It ends the SITE and MACRO opening lines and a site's END line with " ;" and writes a site's
/// class as "CLASS CORE;". OpenROAD's LEF reader and lef21's own reader reject those lines.
fn repair_lef21_text(text: &str, macros: &[LefMacro], sites: &[LefSite]) -> Result<String, String> {
    let mut repaired = String::with_capacity(text.len());
    let mut sites_opened = 0;
    let mut macros_opened = 0;
    let mut open_site: Option<&str> = None;
    for line in text.lines() {
        let line = line.trim_end();
        let next_site = sites.get(sites_opened).map(|site| site.name.as_str());
        let next_macro = macros.get(macros_opened).map(|cell| cell.name.as_str());
        let rewritten = match open_site {
            Some(name) if line == format!("END {name} ;") => {
                open_site = None;
                format!("END {name}")
            }
            Some(_) if line.ends_with(';') && !line.ends_with(" ;") => {
                format!("{} ;", &line[..line.len() - 1])
            }
            Some(_) => line.to_string(),
            None => match (next_site, next_macro) {
                (Some(name), _) if line == format!("SITE {name} ;") => {
                    sites_opened += 1;
                    open_site = Some(name);
                    format!("SITE {name}")
                }
                (_, Some(name)) if line == format!("MACRO {name} ;") => {
                    macros_opened += 1;
                    format!("MACRO {name}")
                }
                _ => line.to_string(),
            },
        };
        repaired.push_str(&rewritten);
        repaired.push('\n');
    }
    if sites_opened != sites.len() || macros_opened != macros.len() || open_site.is_some() {
        return Err(
            "lef21 wrote SITE or MACRO lines in a form this writer does not repair".to_string(),
        );
    }
    Ok(repaired)
}

fn describe_error(path: &Path, error: LefError) -> FormatError {
    let lef = |line: Option<usize>, message: String| FormatError::Lef {
        path: path.to_path_buf(),
        line,
        message,
    };
    match error {
        LefError::Lex {
            next_char, line, ..
        } => lef(Some(line), format!("cannot read character {next_char:?}")),
        LefError::Parse {
            tp,
            ctx,
            token,
            line_num,
            ..
        } => {
            // Quote the line from the file, because lef21 cuts its own copy short.
            let content = std::fs::read_to_string(path)
                .ok()
                .and_then(|text| {
                    text.lines()
                        .nth(line_num.saturating_sub(1))
                        .map(|line| line.trim().to_string())
                })
                .unwrap_or_default();
            let within = ctx
                .iter()
                .map(|context| format!("{context:?}"))
                .collect::<Vec<_>>()
                .join(" > ");
            lef(
                Some(line_num),
                format!("{tp:?} at {token:?} in {within}: {content}"),
            )
        }
        LefError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) => FormatError::io(path, io),
            None => lef(None, inner.to_string()),
        },
        LefError::Str(message) => lef(None, message),
    }
}

fn convert_library(library: &lef21::LefLibrary) -> Result<LefLibrary, String> {
    let mut converted = LefLibrary::default();
    for site in &library.sites {
        converted.sites.push(LefSite {
            name: site.name.clone(),
            class: site.class.to_string(),
            symmetry: symmetry_text(&site.symmetry),
            width: nanometres(&site.size.0)
                .map_err(|message| format!("site {}: {}", site.name, message))?,
            height: nanometres(&site.size.1)
                .map_err(|message| format!("site {}: {}", site.name, message))?,
        });
    }
    for cell in &library.macros {
        converted.macros.push(
            convert_macro(cell).map_err(|message| format!("macro {}: {}", cell.name, message))?,
        );
    }
    Ok(converted)
}

fn convert_macro(cell: &lef21::LefMacro) -> Result<LefMacro, String> {
    let (width, height) = cell.size.as_ref().ok_or("no SIZE")?;
    let origin = match &cell.origin {
        Some(origin) => point_nm(origin)?,
        None => Point::new(0, 0),
    };
    let mut pins = Vec::with_capacity(cell.pins.len());
    for pin in &cell.pins {
        let mut ports = Vec::new();
        let mut port_polygons = Vec::new();
        for port in &pin.ports {
            let (rects, polygons) = layer_shapes(&port.layers)
                .map_err(|message| format!("pin {}: {}", pin.name, message))?;
            ports.extend(rects);
            port_polygons.extend(polygons);
        }
        pins.push(LefPin {
            name: pin.name.clone(),
            direction: pin
                .direction
                .as_ref()
                .map(|direction| direction.to_string())
                .unwrap_or_default(),
            usage: pin.use_.map(|usage| usage.to_string()).unwrap_or_default(),
            shape: pin.shape.map(|shape| shape.to_string()),
            ports,
            port_polygons,
        });
    }
    let (obstructions, obstruction_polygons) =
        layer_shapes(&cell.obs).map_err(|message| format!("OBS: {message}"))?;
    Ok(LefMacro {
        name: cell.name.clone(),
        class: cell.class.as_ref().map(class_text).unwrap_or_default(),
        origin,
        size: (nanometres(width)?, nanometres(height)?),
        site: cell.site.clone().unwrap_or_default(),
        symmetry: symmetry_text(&cell.symmetry),
        pins,
        obstructions,
        obstruction_polygons,
    })
}

/// Rectangles and polygon outlines of each layer group.
type LayerShapes = (Vec<(String, Rect)>, Vec<(String, Vec<Point>)>);

fn layer_shapes(groups: &[LefLayerGeometries]) -> Result<LayerShapes, String> {
    let mut rects = Vec::new();
    let mut polygons = Vec::new();
    for group in groups {
        if let Some(via) = group.vias.first() {
            return Err(format!(
                "VIA {} on layer {} is not supported",
                via.via_name, group.layer_name
            ));
        }
        for geometry in &group.geometries {
            let (first, second) = match geometry {
                LefGeometry::Shape(LefShape::Rect(first, second)) => (first, second),
                LefGeometry::Shape(LefShape::Polygon(points)) => {
                    let outline = points.iter().map(point_nm).collect::<Result<_, _>>()?;
                    polygons.push((group.layer_name.clone(), outline));
                    continue;
                }
                LefGeometry::Shape(LefShape::Path(_)) => {
                    return Err(format!(
                        "PATH on layer {} is not supported",
                        group.layer_name
                    ))
                }
                LefGeometry::Iterate { .. } => {
                    return Err(format!(
                        "ITERATE on layer {} is not supported",
                        group.layer_name
                    ))
                }
            };
            let (first, second) = (point_nm(first)?, point_nm(second)?);
            rects.push((
                group.layer_name.clone(),
                Rect::new(first.x, first.y, second.x, second.y),
            ));
        }
    }
    Ok((rects, polygons))
}
