// GDS stream reading and writing

use std::collections::{HashMap, HashSet};
use std::fs::File;
use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};

use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsError, GdsLibrary, GdsPath, GdsPoint,
    GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use geometry::{Point, Rect};

use crate::caught::catch_quietly;
use crate::{Cell, FormatError, GdsLayer, Label, Shape};

const RECORD_BGNLIB: u8 = 0x01;
const RECORD_ENDLIB: u8 = 0x04;
const RECORD_BGNSTR: u8 = 0x05;
const ENDLIB: [u8; 4] = [0x00, 0x04, RECORD_ENDLIB, 0x00];

/// The contents of one GDS file, converted to nanometres.
#[derive(Clone, Debug, PartialEq)]
pub struct GdsFile {
    pub library: String,
    /// Every structure in file order, repeated names included.
    pub cells: Vec<Cell>,
    /// Every SREF and AREF in file order.
    pub references: Vec<Reference>,
    /// The file's database unit in nanometres.
    pub db_unit_nm: f64,
}

impl GdsFile {
    /// The structures called `name`, with their indices in `cells`, in file order.
    pub fn cells_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = (usize, &'a Cell)> {
        self.cells
            .iter()
            .enumerate()
            .filter(move |(_, cell)| cell.name == name)
    }

    /// The references placed in the structure at `index` of `cells`.
    pub fn references_in(&self, index: usize) -> impl Iterator<Item = &Reference> {
        self.references
            .iter()
            .filter(move |reference| reference.parent == index)
    }

    /// Indices of the structures that no other structure places, in file order.
    pub fn top_structures(&self) -> Vec<usize> {
        let placed: HashSet<&str> = self
            .references
            .iter()
            .map(|reference| reference.child.as_str())
            .collect();
        (0..self.cells.len())
            .filter(|&index| !placed.contains(self.cells[index].name.as_str()))
            .collect()
    }

    /// Lookups by name and by parent, built once for a file with many structures.
    pub fn index(&self) -> GdsIndex<'_> {
        let mut first = HashMap::with_capacity(self.cells.len());
        for (index, cell) in self.cells.iter().enumerate() {
            first.entry(cell.name.as_str()).or_insert(index);
        }
        let mut placed_in = vec![Vec::new(); self.cells.len()];
        for (number, reference) in self.references.iter().enumerate() {
            if let Some(list) = placed_in.get_mut(reference.parent) {
                list.push(number);
            }
        }
        GdsIndex {
            file: self,
            first,
            placed_in,
        }
    }

    /// The shapes of the structure at `index` with every placed structure's shapes, in its coordinates.
    ///
    /// A placed name stands for the first structure of that name. A name that no structure has,
    /// and a structure that places itself at any depth, are errors.
    pub fn flattened(&self, index: usize) -> Result<Vec<(GdsLayer, Shape)>, String> {
        self.index().flattened(index)
    }

    /// The shapes and labels of the structure at `index` with those of every placed structure.
    pub fn flattened_with_labels(
        &self,
        index: usize,
    ) -> Result<(Vec<(GdsLayer, Shape)>, Vec<Label>), String> {
        self.index().flattened_with_labels(index)
    }
}

/// A file's structures by name and the references that each one places.
///
/// Each lookup takes constant time, so flattening every row of a large file takes time in
/// proportion to the file. The index borrows the file, which therefore cannot change under it.
pub struct GdsIndex<'a> {
    file: &'a GdsFile,
    first: HashMap<&'a str, usize>,
    placed_in: Vec<Vec<usize>>,
}

impl<'a> GdsIndex<'a> {
    /// The references placed in the structure at `index`, in file order.
    pub fn references_in(&self, index: usize) -> impl Iterator<Item = &'a Reference> + '_ {
        self.placed_in
            .get(index)
            .into_iter()
            .flatten()
            .map(|&number| &self.file.references[number])
    }

    /// The first structure of a name.
    pub fn first_named(&self, name: &str) -> Option<usize> {
        self.first.get(name).copied()
    }

    /// The shapes of the structure at `index` with every placed structure's shapes, as
    /// `GdsFile::flattened` gives them.
    pub fn flattened(&self, index: usize) -> Result<Vec<(GdsLayer, Shape)>, String> {
        Ok(self.flattened_with_labels(index)?.0)
    }

    /// The shapes and labels of the structure at `index` with those of every placed structure.
    pub fn flattened_with_labels(
        &self,
        index: usize,
    ) -> Result<(Vec<(GdsLayer, Shape)>, Vec<Label>), String> {
        let mut flat = (Vec::new(), Vec::new());
        let mut path = Vec::new();
        self.flatten_into(index, Placement::IDENTITY, &mut path, &mut flat)?;
        Ok(flat)
    }

    fn flatten_into(
        &self,
        index: usize,
        placement: Placement,
        path: &mut Vec<usize>,
        flat: &mut (Vec<(GdsLayer, Shape)>, Vec<Label>),
    ) -> Result<(), String> {
        let cells = &self.file.cells;
        if path.contains(&index) {
            return Err(format!("structure {} places itself", cells[index].name));
        }
        path.push(index);
        for (layer, shape) in &cells[index].shapes {
            flat.0.push((*layer, placement.shape(shape)));
        }
        for label in &cells[index].labels {
            flat.1.push(Label {
                layer: label.layer,
                text: label.text.clone(),
                at: placement.point(label.at),
            });
        }
        for reference in self.references_in(index) {
            let Some(child) = self.first_named(&reference.child) else {
                return Err(format!(
                    "structure {} places {}, which the file does not hold",
                    cells[index].name, reference.child
                ));
            };
            for origin in reference.origins() {
                let inner = Placement {
                    mirror_x: reference.mirror_x,
                    rotation: reference.rotation,
                    origin,
                };
                self.flatten_into(child, placement.then(inner), path, flat)?;
            }
        }
        path.pop();
        Ok(())
    }
}

/// Mirror about the x axis, then a counter-clockwise rotation, then a move to the origin.
#[derive(Clone, Copy, Debug)]
struct Placement {
    mirror_x: bool,
    rotation: u16,
    origin: Point,
}

impl Placement {
    const IDENTITY: Placement = Placement {
        mirror_x: false,
        rotation: 0,
        origin: Point { x: 0, y: 0 },
    };

    fn point(&self, point: Point) -> Point {
        let y = if self.mirror_x { -point.y } else { point.y };
        let (x, y) = match self.rotation {
            90 => (-y, point.x),
            180 => (-point.x, -y),
            270 => (y, -point.x),
            _ => (point.x, y),
        };
        Point::new(x + self.origin.x, y + self.origin.y)
    }

    fn shape(&self, shape: &Shape) -> Shape {
        match shape {
            Shape::Rect(rect) => {
                let a = self.point(Point::new(rect.left, rect.bottom));
                let b = self.point(Point::new(rect.right, rect.top));
                Shape::Rect(Rect::new(
                    a.x.min(b.x),
                    a.y.min(b.y),
                    a.x.max(b.x),
                    a.y.max(b.y),
                ))
            }
            Shape::Polygon(points) => {
                Shape::Polygon(points.iter().map(|&point| self.point(point)).collect())
            }
        }
    }

    // The placement of an inner structure, given in this one's coordinates
    fn then(&self, inner: Placement) -> Placement {
        let origin = self.point(inner.origin);
        let mirror_x = self.mirror_x != inner.mirror_x;
        let rotation = if self.mirror_x {
            (self.rotation + 360 - inner.rotation) % 360
        } else {
            (self.rotation + inner.rotation) % 360
        };
        Placement {
            mirror_x,
            rotation,
            origin,
        }
    }
}

/// A placement of one structure in another, as an SREF or AREF stores it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Reference {
    /// Index of the placing structure in `GdsFile::cells`.
    pub parent: usize,
    pub child: String,
    pub origin: Point,
    /// Mirror about the x axis, applied before the rotation.
    pub mirror_x: bool,
    /// Counter-clockwise rotation in degrees: 0, 90, 180 or 270.
    pub rotation: u16,
    pub array: Option<ReferenceArray>,
}

/// The lattice of an AREF, with steps in the parent's coordinates as the file stores them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ReferenceArray {
    pub columns: u32,
    pub rows: u32,
    pub column_step: Point,
    pub row_step: Point,
}

impl Reference {
    /// The origin of every placed copy, row by row.
    pub fn origins(&self) -> Vec<Point> {
        let Some(array) = self.array else {
            return vec![self.origin];
        };
        let mut origins = Vec::with_capacity(array.rows as usize * array.columns as usize);
        for row in 0..array.rows as i64 {
            for column in 0..array.columns as i64 {
                origins.push(Point::new(
                    self.origin.x + column * array.column_step.x + row * array.row_step.x,
                    self.origin.y + column * array.column_step.y + row * array.row_step.y,
                ));
            }
        }
        origins
    }
}

/// Writes one structure per cell with a database unit of 1 nm and fixed dates.
pub fn write_gds(path: &Path, library: &str, cells: &[Cell]) -> Result<(), FormatError> {
    write_gds_with_references(path, library, cells, &[])
}

/// Writes one structure per cell, each with the SREFs whose parent is its index in `cells`.
///
/// Arrays are refused, and so are a reference to a name that no cell has and a reference whose
/// parent is not one of the cells.
pub fn write_gds_with_references(
    path: &Path,
    library: &str,
    cells: &[Cell],
    references: &[Reference],
) -> Result<(), FormatError> {
    // Each cell's references in one pass
    let mut placed: Vec<Vec<&Reference>> = vec![Vec::new(); cells.len()];
    for reference in references {
        let Some(list) = placed.get_mut(reference.parent) else {
            return Err(FormatError::value(
                path,
                format!(
                    "a reference of {} names structure {} as its parent, but {} are written",
                    reference.child,
                    reference.parent,
                    cells.len()
                ),
            ));
        };
        list.push(reference);
    }

    let mut writer = GdsStreamWriter::create(path, library)?;
    for (cell, references) in cells.iter().zip(placed) {
        writer.write(cell, references)?;
    }
    writer.finish()
}

/// A GDS file written one structure at a time, with a database unit of 1 nm and fixed dates.
///
/// The bytes are those of one library that holds every structure written, in the order written.
/// The file is written under its name with `.partial` added and renamed by `finish`, so a write
/// that fails leaves an earlier file of that name as it was.
pub struct GdsStreamWriter {
    path: PathBuf,
    partial: PathBuf,
    file: BufWriter<File>,
    library: String,
    header: usize,
    structures: usize,
    names: HashSet<String>,
    /// Placing cell and placed name of each reference to a name not yet written.
    awaited: Vec<(String, String)>,
    finished: bool,
}

impl GdsStreamWriter {
    /// Creates the file and writes the library's header.
    pub fn create(path: &Path, library: &str) -> Result<GdsStreamWriter, FormatError> {
        let mut partial = path.as_os_str().to_owned();
        partial.push(".partial");
        let partial = PathBuf::from(partial);
        let file = File::create(&partial).map_err(|error| FormatError::io(path, error))?;
        let mut writer = GdsStreamWriter {
            path: path.to_path_buf(),
            partial,
            file: BufWriter::new(file),
            library: library.to_string(),
            header: 0,
            structures: 0,
            names: HashSet::new(),
            awaited: Vec::new(),
            finished: false,
        };

        // The header is the library without structures, less its ENDLIB
        let bytes = writer.library_bytes(None)?;
        writer.header = bytes.len() - ENDLIB.len();
        writer.put(&bytes[..writer.header])?;
        Ok(writer)
    }

    /// Writes the next structure with its SREFs, whose parent must be the structure's index.
    ///
    /// A placed name may be written later, and `finish` refuses a name that never is.
    pub fn write<'a>(
        &mut self,
        cell: &Cell,
        references: impl IntoIterator<Item = &'a Reference>,
    ) -> Result<(), FormatError> {
        let structure = encode_structure(
            cell,
            self.structures,
            references,
            &self.names,
            &mut self.awaited,
        )
        .map_err(|message| FormatError::value(&self.path, message))?;
        self.names.insert(cell.name.clone());
        self.structures += 1;

        // gds21 writes whole libraries only, so the structure is written as a library of its
        // own, and the header and ENDLIB that every such library shares are cut off.
        let bytes = self.library_bytes(Some(structure))?;
        self.put(&bytes[self.header..bytes.len() - ENDLIB.len()])
    }

    /// Ends the library and gives the file its name.
    pub fn finish(mut self) -> Result<(), FormatError> {
        if let Some((parent, child)) = self
            .awaited
            .iter()
            .find(|(_, child)| !self.names.contains(child))
        {
            return Err(FormatError::value(
                &self.path,
                format!("cell {parent} places {child}, which is not written"),
            ));
        }
        self.put(&ENDLIB)?;
        self.file
            .flush()
            .map_err(|error| FormatError::io(&self.path, error))?;
        std::fs::rename(&self.partial, &self.path)
            .map_err(|error| FormatError::io(&self.path, error))?;
        self.finished = true;
        Ok(())
    }

    fn library_bytes(&self, structure: Option<GdsStruct>) -> Result<Vec<u8>, FormatError> {
        let mut gds = GdsLibrary::new(self.library.as_str());
        gds.units = GdsUnits::new(1e-3, 1e-9);
        gds.dates = fixed_dates();
        gds.structs.extend(structure);
        let mut bytes = Vec::new();
        gds.write(&mut bytes)
            .map_err(|error| FormatError::value(&self.path, error.to_string()))?;
        Ok(bytes)
    }

    fn put(&mut self, bytes: &[u8]) -> Result<(), FormatError> {
        self.file
            .write_all(bytes)
            .map_err(|error| FormatError::io(&self.path, error))
    }
}

impl Drop for GdsStreamWriter {
    // An unfinished file has no ENDLIB, so it is removed
    fn drop(&mut self) {
        if !self.finished {
            let _ = std::fs::remove_file(&self.partial);
        }
    }
}

/// Reads every structure of a GDS file in file order.
///
/// Boundaries and boxes become shapes, a four-corner boundary becoming a rectangle. A path
/// becomes one rectangle per segment, each stretched by half the width at inner bends. Round-ended
/// paths, diagonal edges, NODE elements, magnified or non-right-angle references and any
/// coordinate that is not a whole nanometre are errors naming the structure and element.
pub fn read_gds(path: &Path) -> Result<GdsFile, FormatError> {
    let (library, scale) = read_library(path)?;
    let meters = library.units.db_unit();
    let mut file = GdsFile {
        library: library.name.clone(),
        cells: Vec::with_capacity(library.structs.len()),
        references: Vec::new(),
        db_unit_nm: meters * 1e9,
    };
    for (index, structure) in library.structs.iter().enumerate() {
        let cell = convert_structure(index, structure, scale, &mut file.references)
            .map_err(|message| FormatError::gds(path, message))?;
        file.cells.push(cell);
    }
    Ok(file)
}

/// Every coordinate that a GDS file stores, in its own database units.
///
/// Nothing is converted, so a coordinate that is no whole nanometre is kept as it is.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GdsCoordinates {
    pub library: String,
    /// Nanometres per database unit as an exact ratio, numerator then denominator.
    pub nm_per_unit: (i64, i64),
    pub structures: Vec<StructureCoordinates>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StructureCoordinates {
    pub name: String,
    pub elements: Vec<ElementCoordinates>,
}

/// The points of one element in file order, a boundary's closing point left out.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ElementCoordinates {
    /// The element's position in its structure, counting from 1.
    pub number: usize,
    /// The kind and layer, such as `BOUNDARY on 67/20`.
    pub kind: String,
    pub points: Vec<(i64, i64)>,
    /// Columns and rows of an AREF, whose points are its origin and its two lattice corners.
    pub array: Option<(u32, u32)>,
}

/// Reads every structure's coordinates without converting them.
pub fn read_gds_coordinates(path: &Path) -> Result<GdsCoordinates, FormatError> {
    let (library, scale) = read_library(path)?;
    let structures = library
        .structs
        .iter()
        .map(|structure| StructureCoordinates {
            name: structure.name.clone(),
            elements: structure
                .elems
                .iter()
                .enumerate()
                .map(|(index, element)| element_coordinates(index + 1, element))
                .collect(),
        })
        .collect();
    Ok(GdsCoordinates {
        library: library.name.clone(),
        nm_per_unit: (scale.numerator, scale.denominator),
        structures,
    })
}

/// Decodes a file with gds21 and finds its database unit as an exact ratio of nanometres.
fn read_library(path: &Path) -> Result<(GdsLibrary, Scale), FormatError> {
    let mut bytes = FormatError::read_bytes(path, "a GDS file")?;
    FormatError::expect_kind(path, &bytes, crate::FileKind::Gds, "a GDS file")?;
    replace_impossible_dates(&mut bytes);
    let library = decode_stream(bytes).map_err(|message| FormatError::gds(path, message))?;
    let meters = library.units.db_unit();
    let scale = Scale::from_meters(meters).ok_or_else(|| {
        FormatError::gds(
            path,
            format!("database unit of {meters:e} m does not convert exactly to nanometres"),
        )
    })?;
    Ok((library, scale))
}

fn element_coordinates(number: usize, element: &GdsElement) -> ElementCoordinates {
    let pairs = |points: &[GdsPoint]| -> Vec<(i64, i64)> {
        points
            .iter()
            .map(|point| (point.x as i64, point.y as i64))
            .collect()
    };
    let (mut points, array) = match element {
        GdsElement::GdsBoundary(boundary) => (pairs(&boundary.xy), None),
        GdsElement::GdsPath(path) => (pairs(&path.xy), None),
        GdsElement::GdsBox(element) => (pairs(&element.xy), None),
        GdsElement::GdsNode(node) => (pairs(&node.xy), None),
        GdsElement::GdsTextElem(text) => (pairs(std::slice::from_ref(&text.xy)), None),
        GdsElement::GdsStructRef(reference) => (pairs(std::slice::from_ref(&reference.xy)), None),
        GdsElement::GdsArrayRef(array) => (
            pairs(&array.xy),
            Some((array.cols.max(0) as u32, array.rows.max(0) as u32)),
        ),
    };
    let closed = matches!(element, GdsElement::GdsBoundary(_) | GdsElement::GdsBox(_));
    if closed && points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    ElementCoordinates {
        number,
        kind: element_kind(element),
        points,
        array,
    }
}

// One cell as a structure, a name placed before it is written kept in `awaited`
fn encode_structure<'a>(
    cell: &Cell,
    index: usize,
    references: impl IntoIterator<Item = &'a Reference>,
    names: &HashSet<String>,
    awaited: &mut Vec<(String, String)>,
) -> Result<GdsStruct, String> {
    let mut structure = GdsStruct::new(cell.name.as_str());
    structure.dates = fixed_dates();

    // Write shapes as closed boundaries
    for (layer, shape) in &cell.shapes {
        let corners = shape.outline();
        if corners.len() < 3 {
            return Err(format!(
                "cell {}: a polygon on {} has {} points",
                cell.name,
                layer,
                corners.len()
            ));
        }
        let mut xy = corners
            .iter()
            .map(|point| {
                gds_point(point).map_err(|message| format!("cell {}: {}", cell.name, message))
            })
            .collect::<Result<Vec<_>, _>>()?;
        xy.push(xy[0].clone());
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.layer,
            datatype: layer.datatype,
            xy,
            ..GdsBoundary::default()
        }));
    }

    // Write labels as texts
    for label in &cell.labels {
        if label.text.is_empty() {
            return Err(format!(
                "cell {}: a label on {} has no text",
                cell.name, label.layer
            ));
        }
        let xy =
            gds_point(&label.at).map_err(|message| format!("cell {}: {}", cell.name, message))?;
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy,
            ..GdsTextElem::default()
        }));
    }

    // Write references as SREFs
    for reference in references {
        if reference.parent != index {
            return Err(format!(
                "cell {}: a reference of {} names structure {} as its parent, but this is structure {index}",
                cell.name, reference.child, reference.parent
            ));
        }
        if reference.array.is_some() {
            return Err(format!(
                "cell {}: writing an array of {} is not supported",
                cell.name, reference.child
            ));
        }
        if !names.contains(&reference.child) {
            awaited.push((cell.name.clone(), reference.child.clone()));
        }
        if reference.rotation % 90 != 0 || reference.rotation >= 360 {
            return Err(format!(
                "cell {}: a rotation of {} degrees is not a right angle",
                cell.name, reference.rotation
            ));
        }
        let strans = (reference.mirror_x || reference.rotation != 0).then(|| GdsStrans {
            reflected: reference.mirror_x,
            angle: (reference.rotation != 0).then_some(reference.rotation as f64),
            ..GdsStrans::default()
        });
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: reference.child.clone(),
            xy: gds_point(&reference.origin)
                .map_err(|message| format!("cell {}: {}", cell.name, message))?,
            strans,
            ..GdsStructRef::default()
        }));
    }
    Ok(structure)
}

/// Every date is the Unix epoch, so that the same cells always give the same bytes.
fn fixed_dates() -> GdsDateTimes {
    GdsDateTimes {
        modified: Default::default(),
        accessed: Default::default(),
    }
}

fn gds_point(point: &Point) -> Result<GdsPoint, String> {
    match (i32::try_from(point.x), i32::try_from(point.y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => Err(format!(
            "coordinate ({}, {}) nm is outside the 32-bit range of GDS",
            point.x, point.y
        )),
    }
}

/// Overwrites BGNLIB and BGNSTR dates that are not calendar dates with the Unix epoch.
/// gds21 panics on such dates, and some writers leave the fields zero.
fn replace_impossible_dates(bytes: &mut [u8]) {
    let mut offset = 0;
    while offset + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[offset], bytes[offset + 1]]) as usize;
        let record_type = bytes[offset + 2];
        if length < 4 || record_type == RECORD_ENDLIB {
            return;
        }
        let dated = record_type == RECORD_BGNLIB || record_type == RECORD_BGNSTR;
        if dated && length == 28 && offset + 28 <= bytes.len() {
            for start in [offset + 4, offset + 16] {
                let mut values = [0i16; 6];
                for (slot, value) in values.iter_mut().enumerate() {
                    *value =
                        i16::from_be_bytes([bytes[start + 2 * slot], bytes[start + 2 * slot + 1]]);
                }
                if !is_calendar_time(values) {
                    for (slot, value) in [1970i16, 1, 1, 0, 0, 0].iter().enumerate() {
                        bytes[start + 2 * slot..start + 2 * slot + 2]
                            .copy_from_slice(&value.to_be_bytes());
                    }
                }
            }
        }
        offset += length;
    }
}

fn is_calendar_time(values: [i16; 6]) -> bool {
    let [year, month, day, hour, minute, second] = values;
    let leap = (year % 4 == 0 && year % 100 != 0) || year % 400 == 0;
    let days = match month {
        1 | 3 | 5 | 7 | 8 | 10 | 12 => 31,
        4 | 6 | 9 | 11 => 30,
        2 if leap => 29,
        2 => 28,
        _ => return false,
    };
    (1..=days).contains(&day)
        && (0..24).contains(&hour)
        && (0..60).contains(&minute)
        && (0..60).contains(&second)
}

/// Decodes a stream with gds21, turning its panics into errors.
/// gds21 0.2.0 panics on a string record without characters, such as an empty TEXT.
fn decode_stream(bytes: Vec<u8>) -> Result<GdsLibrary, String> {
    match catch_quietly(move || GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(error)) => Err(describe_error(error)),
        Err(_) => Err(
            "gds21 panicked on a malformed record, such as a string without characters".to_string(),
        ),
    }
}

fn describe_error(error: GdsError) -> String {
    match error {
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => {
                "the stream ends inside a record (truncated file)".to_string()
            }
            _ => inner.to_string(),
        },
        GdsError::Parse {
            msg,
            record,
            recordnum,
            bytepos,
            ..
        } => format!("{msg} at record {recordnum} (byte {bytepos}): {record:?}"),
        other => other.to_string(),
    }
}

/// A database unit in nanometres, as an exact ratio of whole numbers.
#[derive(Clone, Copy, Debug)]
struct Scale {
    numerator: i64,
    denominator: i64,
}

impl Scale {
    fn from_meters(meters: f64) -> Option<Scale> {
        let nanometres = meters * 1e9;
        if !nanometres.is_finite() || nanometres <= 0.0 {
            return None;
        }
        (1..=1000i64).find_map(|denominator| {
            let product = nanometres * denominator as f64;
            let whole = product.round();
            let exact = (1.0..=1e9).contains(&whole) && (product - whole).abs() <= 1e-9 * whole;
            exact.then_some(Scale {
                numerator: whole as i64,
                denominator,
            })
        })
    }

    fn length(&self, value: i64) -> Result<i64, String> {
        let product = value * self.numerator;
        if product % self.denominator != 0 {
            return Err(format!(
                "{} database units is not a whole nanometre at {}/{} nm per unit",
                value, self.numerator, self.denominator
            ));
        }
        Ok(product / self.denominator)
    }

    fn point(&self, point: &GdsPoint) -> Result<Point, String> {
        Ok(Point::new(
            self.length(point.x as i64)?,
            self.length(point.y as i64)?,
        ))
    }
}

fn convert_structure(
    index: usize,
    structure: &GdsStruct,
    scale: Scale,
    references: &mut Vec<Reference>,
) -> Result<Cell, String> {
    let mut cell = Cell::new(&structure.name);
    for (number, element) in structure.elems.iter().enumerate() {
        let result = match element {
            GdsElement::GdsBoundary(boundary) => boundary_shape(&boundary.xy, scale).map(|shape| {
                cell.shapes
                    .push((GdsLayer::new(boundary.layer, boundary.datatype), shape))
            }),
            GdsElement::GdsBox(element) => box_rect(&element.xy, scale)
                .map(|rect| cell.add_rect(GdsLayer::new(element.layer, element.boxtype), rect)),
            GdsElement::GdsPath(path) => path_rects(path, scale).map(|rects| {
                for rect in rects {
                    cell.add_rect(GdsLayer::new(path.layer, path.datatype), rect);
                }
            }),
            GdsElement::GdsTextElem(text) => scale.point(&text.xy).map(|at| {
                cell.labels.push(Label {
                    layer: GdsLayer::new(text.layer, text.texttype),
                    text: text.string.clone(),
                    at,
                })
            }),
            GdsElement::GdsStructRef(reference) => struct_reference(
                index,
                &reference.name,
                &reference.xy,
                &reference.strans,
                scale,
            )
            .map(|reference| references.push(reference)),
            GdsElement::GdsArrayRef(array) => {
                array_reference(index, array, scale).map(|reference| references.push(reference))
            }
            GdsElement::GdsNode(_) => Err("NODE elements are not supported".to_string()),
        };
        result.map_err(|message| {
            format!(
                "structure {}, element {} ({}): {}",
                structure.name,
                number + 1,
                element_kind(element),
                message
            )
        })?;
    }
    Ok(cell)
}

fn element_kind(element: &GdsElement) -> String {
    match element {
        GdsElement::GdsBoundary(boundary) => {
            format!("BOUNDARY on {}/{}", boundary.layer, boundary.datatype)
        }
        GdsElement::GdsBox(element) => format!("BOX on {}/{}", element.layer, element.boxtype),
        GdsElement::GdsPath(path) => format!("PATH on {}/{}", path.layer, path.datatype),
        GdsElement::GdsTextElem(text) => {
            format!("TEXT {:?} on {}/{}", text.string, text.layer, text.texttype)
        }
        GdsElement::GdsStructRef(reference) => format!("SREF of {}", reference.name),
        GdsElement::GdsArrayRef(array) => format!("AREF of {}", array.name),
        GdsElement::GdsNode(node) => format!("NODE on {}/{}", node.layer, node.nodetype),
    }
}

fn boundary_shape(xy: &[GdsPoint], scale: Scale) -> Result<Shape, String> {
    let mut points = xy
        .iter()
        .map(|point| scale.point(point))
        .collect::<Result<Vec<_>, _>>()?;
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 3 {
        return Err(format!(
            "{} distinct vertices are too few for an outline",
            points.len()
        ));
    }

    // Refuse diagonal edges
    for (i, from) in points.iter().enumerate() {
        let to = points[(i + 1) % points.len()];
        if from.x != to.x && from.y != to.y {
            return Err(format!(
                "edge from ({}, {}) to ({}, {}) nm is not horizontal or vertical",
                from.x, from.y, to.x, to.y
            ));
        }
    }

    // Keep four distinct corners as a rectangle
    let bounds = bounding_rect(&points);
    let on_corners = points.iter().all(|point| {
        (point.x == bounds.left || point.x == bounds.right)
            && (point.y == bounds.bottom || point.y == bounds.top)
    });
    let mut distinct = points.clone();
    distinct.sort();
    distinct.dedup();
    if points.len() == 4 && distinct.len() == 4 && on_corners {
        return Ok(Shape::Rect(bounds));
    }
    Ok(Shape::Polygon(points))
}

fn box_rect(xy: &[GdsPoint], scale: Scale) -> Result<Rect, String> {
    let points = xy
        .iter()
        .map(|point| scale.point(point))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(bounding_rect(&points))
}

fn bounding_rect(points: &[Point]) -> Rect {
    let left = points.iter().map(|point| point.x).min().unwrap_or(0);
    let right = points.iter().map(|point| point.x).max().unwrap_or(0);
    let bottom = points.iter().map(|point| point.y).min().unwrap_or(0);
    let top = points.iter().map(|point| point.y).max().unwrap_or(0);
    Rect::new(left, bottom, right, top)
}

fn path_rects(path: &GdsPath, scale: Scale) -> Result<Vec<Rect>, String> {
    // A negative width is absolute, which is the same thing without magnification.
    let width = scale.length(path.width.unwrap_or(0).unsigned_abs() as i64)?;
    if width == 0 {
        return Err("a path of zero width has no outline".to_string());
    }
    if width % 2 != 0 {
        return Err(format!(
            "half of the width {width} nm is not a whole nanometre"
        ));
    }
    let half = width / 2;
    let (begin, end) = match path.path_type.unwrap_or(0) {
        0 => (0, 0),
        2 => (half, half),
        4 => (
            scale.length(path.begin_extn.unwrap_or(0) as i64)?,
            scale.length(path.end_extn.unwrap_or(0) as i64)?,
        ),
        1 => return Err("round path ends are not supported".to_string()),
        other => return Err(format!("path type {other} is not defined")),
    };

    let mut points = path
        .xy
        .iter()
        .map(|point| scale.point(point))
        .collect::<Result<Vec<_>, _>>()?;
    points.dedup();
    if points.len() < 2 {
        return Err("a path needs two distinct points".to_string());
    }

    // Cover each segment with a rectangle
    let last = points.len() - 2;
    let mut rects = Vec::with_capacity(points.len() - 1);
    for (i, pair) in points.windows(2).enumerate() {
        let (from, to) = (pair[0], pair[1]);
        let before = if i == 0 { begin } else { half };
        let after = if i == last { end } else { half };
        let rect = if from.y == to.y {
            let direction = (to.x - from.x).signum();
            Rect::new(
                from.x - direction * before,
                from.y - half,
                to.x + direction * after,
                to.y + half,
            )
        } else if from.x == to.x {
            let direction = (to.y - from.y).signum();
            Rect::new(
                from.x - half,
                from.y - direction * before,
                to.x + half,
                to.y + direction * after,
            )
        } else {
            return Err(format!(
                "segment from ({}, {}) to ({}, {}) nm is not horizontal or vertical",
                from.x, from.y, to.x, to.y
            ));
        };
        rects.push(rect);
    }
    Ok(rects)
}

fn struct_reference(
    parent: usize,
    child: &str,
    xy: &GdsPoint,
    strans: &Option<GdsStrans>,
    scale: Scale,
) -> Result<Reference, String> {
    let (mirror_x, rotation) = transform(strans)?;
    Ok(Reference {
        parent,
        child: child.to_string(),
        origin: scale.point(xy)?,
        mirror_x,
        rotation,
        array: None,
    })
}

fn array_reference(parent: usize, array: &GdsArrayRef, scale: Scale) -> Result<Reference, String> {
    if array.cols < 1 || array.rows < 1 {
        return Err(format!(
            "{} columns by {} rows is not an array",
            array.cols, array.rows
        ));
    }
    let step = |corner: &GdsPoint, count: i16| -> Result<Point, String> {
        let dx = corner.x as i64 - array.xy[0].x as i64;
        let dy = corner.y as i64 - array.xy[0].y as i64;
        let count = count as i64;
        if dx % count != 0 || dy % count != 0 {
            return Err(format!(
                "span ({dx}, {dy}) does not divide into {count} equal steps"
            ));
        }
        Ok(Point::new(
            scale.length(dx / count)?,
            scale.length(dy / count)?,
        ))
    };
    let column_step = step(&array.xy[1], array.cols)?;
    let row_step = step(&array.xy[2], array.rows)?;
    let mut reference = struct_reference(parent, &array.name, &array.xy[0], &array.strans, scale)?;
    reference.array = Some(ReferenceArray {
        columns: array.cols as u32,
        rows: array.rows as u32,
        column_step,
        row_step,
    });
    Ok(reference)
}

fn transform(strans: &Option<GdsStrans>) -> Result<(bool, u16), String> {
    let Some(strans) = strans else {
        return Ok((false, 0));
    };
    if strans.abs_mag || strans.abs_angle {
        return Err("absolute magnification or angle is not supported".to_string());
    }
    if let Some(magnification) = strans.mag {
        if (magnification - 1.0).abs() > 1e-9 {
            return Err(format!("magnification {magnification} is not supported"));
        }
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarters = (angle / 90.0).round();
    if (angle - quarters * 90.0).abs() > 1e-9 {
        return Err(format!(
            "rotation of {angle} degrees is not a multiple of 90"
        ));
    }
    Ok((
        strans.reflected,
        (quarters as i64).rem_euclid(4) as u16 * 90,
    ))
}
