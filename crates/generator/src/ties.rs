// Tap tie resistance count

use crate::layers::Layers;
use formats::{Cell, GdsLayer, Shape};
use geometry::Rect;
use technology::MagicTech;

/// Contact and sheet values of the count, in ohms, from the extract section of the kit's Magic tech file.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TieValues {
    pub li_sheet: f64,
    pub mcon: f64,
    pub ntap_licon: f64,
    pub ptap_licon: f64,
}

impl TieValues {
    pub fn read(tech: &MagicTech) -> Result<TieValues, String> {
        let text = |error: technology::TechError| error.to_string();
        Ok(TieValues {
            li_sheet: tech.sheet_resistance_ohm("allli").map_err(text)?,
            mcon: tech.contact_resistance_ohm("mcon").map_err(text)?,
            ntap_licon: tech.contact_resistance_ohm("nsc").map_err(text)?,
            ptap_licon: tech.contact_resistance_ohm("psc").map_err(text)?,
        })
    }
}

/// One tie from a rail's mcon down a straight li1 strip to a column of tap licons.
///
/// Squares are counted along the strip's centreline, each stretch over the width of the li1 that
/// it runs in, so a wide rail counts fewer squares than the narrow strip below it.
#[derive(Clone, Debug, PartialEq)]
pub struct Tie {
    pub mcon_ohm: f64,
    pub sheet_ohm: f64,
    pub licon_ohm: f64,
    /// Squares from the mcon's centre to the near edge of the nearest licon
    pub rail_squares: f64,
    /// Squares between the facing edges of each licon and the next one away from the rail
    pub gap_squares: Vec<f64>,
}

impl Tie {
    pub fn licons(&self) -> usize {
        self.gap_squares.len() + 1
    }

    /// Resistance from the rail to the tap: the mcon, the strip, then the licons as a ladder.
    pub fn resistance_ohm(&self) -> f64 {
        let mut ladder = self.licon_ohm;
        for gap in self.gap_squares.iter().rev() {
            let branch = gap * self.sheet_ohm + ladder;
            ladder = self.licon_ohm * branch / (self.licon_ohm + branch);
        }
        self.mcon_ohm + self.rail_squares * self.sheet_ohm + ladder
    }
}

/// The n-tie to VPWR and the p-tie to VGND of a tap cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Ties {
    pub n: Tie,
    pub p: Tie,
}

/// Counts both ties of a one-column tap, such as icsv_tap or the kit's one-site tap.
pub fn count(cell: &Cell, layers: &Layers, values: &TieValues) -> Result<Ties, String> {
    let fail = |message: String| format!("{}: {message}", cell.name);
    let taps = rects(cell, layers.tap).map_err(fail)?;
    let nwells = rects(cell, layers.nwell).map_err(fail)?;
    let in_nwell = |tap: &Rect| nwells.iter().any(|well| well.contains(tap));
    let (n_taps, p_taps): (Vec<Rect>, Vec<Rect>) = taps.into_iter().partition(in_nwell);
    let (&[n_tap], &[p_tap]) = (&n_taps[..], &p_taps[..]) else {
        return Err(fail(format!(
            "{} n-taps and {} p-taps, not one of each",
            n_taps.len(),
            p_taps.len()
        )));
    };
    let tie = |tap: Rect, licon_ohm: f64, well: &str| {
        count_tie(cell, layers, values, tap, licon_ohm)
            .map_err(|message| fail(format!("{well}-tie: {message}")))
    };
    Ok(Ties {
        n: tie(n_tap, values.ntap_licon, "n")?,
        p: tie(p_tap, values.ptap_licon, "p")?,
    })
}

/// Rectangles of one layer; a polygon is refused, since the count follows straight strips only.
fn rects(cell: &Cell, layer: GdsLayer) -> Result<Vec<Rect>, String> {
    cell.shapes
        .iter()
        .filter(|(on, _)| *on == layer)
        .map(|(_, shape)| match shape {
            Shape::Rect(rect) => Ok(*rect),
            Shape::Polygon(_) => Err(format!("a polygon on {layer} is not counted")),
        })
        .collect()
}

fn count_tie(
    cell: &Cell,
    layers: &Layers,
    values: &TieValues,
    tap: Rect,
    licon_ohm: f64,
) -> Result<Tie, String> {
    let li = rects(cell, layers.li)?;
    let licons: Vec<Rect> = rects(cell, layers.licon)?
        .into_iter()
        .filter(|licon| tap.contains(licon))
        .collect();
    if licons.is_empty() {
        return Err(format!("no licon on the tap at {tap:?}"));
    }

    // The rail's mcon nearest the tap
    let mcons = rects(cell, layers.mcon)?;
    let distance = |mcon: &Rect| (mcon.centre().y - tap.centre().y).abs();
    let mcon = *mcons
        .iter()
        .min_by_key(|mcon| distance(mcon))
        .ok_or("no mcon")?;
    if mcons
        .iter()
        .filter(|other| distance(other) == distance(&mcon))
        .count()
        > 1
    {
        return Err(format!("two mcons lie equally near the tap at {tap:?}"));
    }
    let column = mcon.centre().x;
    if let Some(licon) = licons.iter().find(|licon| licon.centre().x != column) {
        return Err(format!(
            "licon at {licon:?} is off the mcon's column x = {column} nm"
        ));
    }

    // Licons from the rail outward, each by its near and far edge
    let above = mcon.centre().y > tap.centre().y;
    let mut edges: Vec<(i64, i64)> = licons
        .iter()
        .map(|licon| {
            if above {
                (licon.top, licon.bottom)
            } else {
                (licon.bottom, licon.top)
            }
        })
        .collect();
    edges.sort_by_key(|&(near, _)| (near - mcon.centre().y).abs());
    let rail_squares = squares(&li, column, mcon.centre().y, edges[0].0)?;
    let mut gap_squares = Vec::new();
    for pair in edges.windows(2) {
        let (far, next) = (pair[0].1, pair[1].0);
        if (next - mcon.centre().y).abs() < (far - mcon.centre().y).abs() {
            return Err(format!(
                "licons at y = {} and {} nm overlap along the strip",
                pair[0].0, pair[1].0
            ));
        }
        gap_squares.push(squares(&li, column, far, next)?);
    }
    Ok(Tie {
        mcon_ohm: values.mcon,
        sheet_ohm: values.li_sheet,
        licon_ohm,
        rail_squares,
        gap_squares,
    })
}

/// Squares of li1 along x = column between two heights, each stretch over the width of the li1 it crosses.
fn squares(li: &[Rect], column: i64, from: i64, to: i64) -> Result<f64, String> {
    let (low, high) = (from.min(to), from.max(to));
    let mut cuts: Vec<i64> = li
        .iter()
        .flat_map(|rect| [rect.bottom, rect.top])
        .filter(|&y| y > low && y < high)
        .chain([low, high])
        .collect();
    cuts.sort();
    cuts.dedup();
    let mut total = 0.0;
    for stretch in cuts.windows(2) {
        let (bottom, top) = (stretch[0], stretch[1]);
        let width = width_at(li, column, bottom, top).ok_or(format!(
            "li1 is broken at x = {column} nm between y = {bottom} and {top} nm"
        ))?;
        total += (top - bottom) as f64 / width as f64;
    }
    Ok(total)
}

/// Width of the li1 that spans a whole stretch and holds the column, joining rectangles that touch.
fn width_at(li: &[Rect], column: i64, bottom: i64, top: i64) -> Option<i64> {
    let mut spans: Vec<(i64, i64)> = li
        .iter()
        .filter(|rect| rect.bottom <= bottom && rect.top >= top)
        .map(|rect| (rect.left, rect.right))
        .collect();
    spans.sort();
    let mut joined: Vec<(i64, i64)> = Vec::new();
    for (left, right) in spans {
        match joined.last_mut() {
            Some(last) if left <= last.1 => last.1 = last.1.max(right),
            _ => joined.push((left, right)),
        }
    }
    joined
        .into_iter()
        .find(|&(left, right)| left <= column && column <= right)
        .map(|(left, right)| right - left)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LAYERS: [(i16, i16); 5] = [(65, 44), (64, 20), (66, 44), (67, 20), (67, 44)];

    fn layers() -> Layers {
        let layer = |index: usize| GdsLayer::new(LAYERS[index].0, LAYERS[index].1);
        let other = GdsLayer::new(1, 0);
        Layers {
            nwell: layer(1),
            nwell_label: other,
            nwell_pin: other,
            pwell_label: other,
            pwell_pin: other,
            diff: other,
            tap: layer(0),
            nsdm: other,
            psdm: other,
            poly: other,
            licon: layer(2),
            npc: other,
            li: layer(3),
            li_label: other,
            li_pin: other,
            mcon: layer(4),
            met1: other,
            met1_label: other,
            met1_pin: other,
            standard_cell: other,
            boundary: other,
        }
    }

    const VALUES: TieValues = TieValues {
        li_sheet: 10.0,
        mcon: 5.0,
        ntap_licon: 100.0,
        ptap_licon: 300.0,
    };

    /// A 400 nm wide tap: 200 nm rails of li1, 200 nm strips, a 2000 nm tall cell.
    fn tap_cell() -> Cell {
        let layers = layers();
        let mut cell = Cell::new("nokit_tap");
        let mut add = |layer: GdsLayer, rect: Rect| cell.shapes.push((layer, Shape::Rect(rect)));
        add(layers.nwell, Rect::new(0, 1000, 400, 2100));
        add(layers.li, Rect::new(0, -100, 400, 100));
        add(layers.li, Rect::new(0, 1900, 400, 2100));
        add(layers.mcon, Rect::new(100, -100, 300, 100));
        add(layers.mcon, Rect::new(100, 1900, 300, 2100));
        add(layers.tap, Rect::new(100, 200, 300, 800));
        add(layers.tap, Rect::new(100, 1200, 300, 1800));
        add(layers.li, Rect::new(100, 0, 300, 700));
        add(layers.li, Rect::new(100, 1300, 300, 2000));
        add(layers.licon, Rect::new(150, 300, 250, 400));
        add(layers.licon, Rect::new(150, 1600, 250, 1700));
        add(layers.licon, Rect::new(150, 1400, 250, 1500));
        cell
    }

    #[test]
    fn counts_a_small_tap() {
        eprintln!("counting a made-up tap of known squares");
        let ties = count(&tap_cell(), &layers(), &VALUES).unwrap();

        // p: 100 nm of rail at 400 nm, then 200 nm of strip at 200 nm
        assert!((ties.p.rail_squares - 1.25).abs() < 1e-12, "{:?}", ties.p);
        assert!(ties.p.gap_squares.is_empty());
        assert!((ties.p.resistance_ohm() - (5.0 + 12.5 + 300.0)).abs() < 1e-9);

        // n: 100 nm of rail at 400 nm, 200 nm of strip at 200 nm, licons 0.5 square apart
        assert!((ties.n.rail_squares - 1.25).abs() < 1e-12, "{:?}", ties.n);
        assert_eq!(ties.n.gap_squares, [0.5]);
        let ladder = 100.0 * 105.0 / 205.0;
        assert!((ties.n.resistance_ohm() - (5.0 + 12.5 + ladder)).abs() < 1e-9);
    }

    #[test]
    fn a_nearer_licon_or_a_wider_strip_counts_less() {
        eprintln!("moving the far licon one step nearer, then widening the strip by one step");
        let base = count(&tap_cell(), &layers(), &VALUES)
            .unwrap()
            .n
            .resistance_ohm();
        let mut nearer = tap_cell();
        nearer.shapes[11].1 = Shape::Rect(Rect::new(150, 1401, 250, 1501));
        let moved = count(&nearer, &layers(), &VALUES)
            .unwrap()
            .n
            .resistance_ohm();
        assert!(moved < base, "{moved} against {base}");
        let mut wider = tap_cell();
        wider.shapes[8].1 = Shape::Rect(Rect::new(99, 1300, 300, 2000));
        let widened = count(&wider, &layers(), &VALUES)
            .unwrap()
            .n
            .resistance_ohm();
        assert!(widened < base, "{widened} against {base}");
    }

    fn refused(case: &str, cell: &Cell, expected: &str) {
        match count(cell, &layers(), &VALUES) {
            Ok(ties) => panic!("{case} was counted: {ties:?}"),
            Err(error) => {
                eprintln!("  {case}: refused, {error}");
                assert!(error.contains(expected), "{case}: {error}");
            }
        }
    }

    #[test]
    fn refuses_taps_it_cannot_count() {
        eprintln!("refusing taps that the count cannot follow");
        let layers = layers();
        let mut broken = tap_cell();
        broken.shapes[7].1 = Shape::Rect(Rect::new(100, 101, 300, 700));
        refused("a strip one step short of the rail", &broken, "broken");
        let mut shifted = tap_cell();
        shifted.shapes[9].1 = Shape::Rect(Rect::new(151, 300, 251, 400));
        refused(
            "a licon one step off the column",
            &shifted,
            "off the mcon's column",
        );
        let mut polygon = tap_cell();
        polygon.shapes.push((layers.li, Shape::Polygon(Vec::new())));
        refused("an li1 polygon", &polygon, "polygon");
        let mut bare = tap_cell();
        bare.shapes.retain(|(layer, _)| *layer != layers.licon);
        refused("a tap without licons", &bare, "no licon");
        let mut one_tap = tap_cell();
        one_tap.shapes.remove(5);
        refused("a cell with one tap", &one_tap, "0 p-taps");
        let mut side = tap_cell();
        side.shapes[11].1 = Shape::Rect(Rect::new(150, 1550, 250, 1650));
        refused("two licons overlapping along the strip", &side, "overlap");
    }
}
