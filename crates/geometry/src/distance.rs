// Distances between regions

use std::cmp::Ordering;
use std::collections::BinaryHeap;

use crate::rect::Rect;
use crate::region::Region;

/// How far below the true figure `Region::farthest_distance` may stop, in nanometres.
pub const DISTANCE_TOLERANCE: f64 = 0.01;

/// An axis-aligned box of the search, in nanometres, with an upper bound on its farthest distance.
#[derive(Clone, Copy, Debug)]
struct Cell {
    left: f64,
    bottom: f64,
    right: f64,
    top: f64,
    upper: f64,
}

impl PartialEq for Cell {
    fn eq(&self, other: &Cell) -> bool {
        self.cmp(other) == Ordering::Equal
    }
}

impl Eq for Cell {}

impl PartialOrd for Cell {
    fn partial_cmp(&self, other: &Cell) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Cell {
    fn cmp(&self, other: &Cell) -> Ordering {
        self.upper.total_cmp(&other.upper)
    }
}

/// The rectangles of the region measured to, in nanometres.
struct Targets {
    rects: Vec<[f64; 4]>,
}

impl Targets {
    /// Distance from a point to the nearest target.
    fn nearest(&self, x: f64, y: f64) -> f64 {
        self.rects
            .iter()
            .map(|&[left, bottom, right, top]| {
                let dx = (left - x).max(x - right).max(0.0);
                let dy = (bottom - y).max(y - top).max(0.0);
                dx * dx + dy * dy
            })
            .fold(f64::INFINITY, f64::min)
            .sqrt()
    }

    /// The largest distance over the box, taken for each target alone, and the least of those.
    ///
    /// The distance to one rectangle is convex, so over a box it peaks at a corner. Its x and
    /// y parts vary separately, so the worst corner pairs the worst x with the worst y.
    fn upper(&self, left: f64, bottom: f64, right: f64, top: f64) -> f64 {
        self.rects
            .iter()
            .map(|&[target_left, target_bottom, target_right, target_top]| {
                let gap_x = |x: f64| (target_left - x).max(x - target_right).max(0.0);
                let gap_y = |y: f64| (target_bottom - y).max(y - target_top).max(0.0);
                let dx = gap_x(left).max(gap_x(right));
                let dy = gap_y(bottom).max(gap_y(top));
                dx * dx + dy * dy
            })
            .fold(f64::INFINITY, f64::min)
            .sqrt()
    }

    /// The largest distance at the corners and the centre of the box.
    fn lower(&self, cell: &Cell) -> f64 {
        let middle_x = (cell.left + cell.right) / 2.0;
        let middle_y = (cell.bottom + cell.top) / 2.0;
        [
            (cell.left, cell.bottom),
            (cell.right, cell.bottom),
            (cell.left, cell.top),
            (cell.right, cell.top),
            (middle_x, middle_y),
        ]
        .into_iter()
        .map(|(x, y)| self.nearest(x, y))
        .fold(0.0, f64::max)
    }

    fn cell(&self, left: f64, bottom: f64, right: f64, top: f64) -> Cell {
        Cell {
            left,
            bottom,
            right,
            top,
            upper: self.upper(left, bottom, right, top),
        }
    }

    /// The two halves of a box, cut across x or across y.
    fn halves(&self, cell: &Cell, across_x: bool) -> [Cell; 2] {
        if across_x {
            let middle = (cell.left + cell.right) / 2.0;
            [
                self.cell(cell.left, cell.bottom, middle, cell.top),
                self.cell(middle, cell.bottom, cell.right, cell.top),
            ]
        } else {
            let middle = (cell.bottom + cell.top) / 2.0;
            [
                self.cell(cell.left, cell.bottom, cell.right, middle),
                self.cell(cell.left, middle, cell.right, cell.top),
            ]
        }
    }
}

fn bounds(rect: &Rect) -> [f64; 4] {
    [
        rect.left as f64,
        rect.bottom as f64,
        rect.right as f64,
        rect.top as f64,
    ]
}

impl Region {
    /// The largest distance from a point of this region to the nearest point of other, in
    /// nanometres (the directed Hausdorff distance).
    ///
    /// | Case | Result |
    /// |---|---|
    /// | other is empty, whatever this region holds | `None`, as nothing lies at a distance from nothing |
    /// | this region is empty or lies inside other | `Some(0.0)` |
    /// | otherwise | `Some(d)`, with d reached at a point of this region |
    ///
    /// The figure is never above the true distance and at most `DISTANCE_TOLERANCE` below it.
    /// Where part of this region lies outside other, it is at least half a nanometre.
    pub fn farthest_distance(&self, other: &Region) -> Option<f64> {
        if other.is_empty() {
            return None;
        }
        let outside = self.difference(other);
        if outside.is_empty() {
            return Some(0.0);
        }
        let targets = Targets {
            rects: other.rects().iter().map(bounds).collect(),
        };

        // Bound each outside rectangle, keeping those that may hold a farther point
        let mut best: f64 = 0.0;
        let mut open = BinaryHeap::new();
        for rect in outside.rects() {
            let [left, bottom, right, top] = bounds(&rect);
            let cell = targets.cell(left, bottom, right, top);
            best = best.max(targets.lower(&cell));
            open.push(cell);
        }

        // Halve the most promising box until no box can beat the best point by the tolerance
        while let Some(cell) = open.pop() {
            if cell.upper <= best + DISTANCE_TOLERANCE {
                break;
            }

            // Cut the shorter side only where its halves' bounds add up to less than the
            // longer cut's by a quarter of the tolerance, as a ridge between two facing edges
            // needs cuts across it alone. The sum falls by no more than the side cut, so a
            // side under that margin is cut only as the longer and every box shrinks until
            // it is dropped.
            let wide = cell.right - cell.left >= cell.top - cell.bottom;
            let long_cut = targets.halves(&cell, wide);
            let short_cut = targets.halves(&cell, !wide);
            let sum = |halves: &[Cell; 2]| halves[0].upper + halves[1].upper;
            let halves = if sum(&short_cut) < sum(&long_cut) - DISTANCE_TOLERANCE / 4.0 {
                short_cut
            } else {
                long_cut
            };
            for half in halves {
                best = best.max(targets.lower(&half));
                if half.upper > best + DISTANCE_TOLERANCE {
                    open.push(half);
                }
            }
        }
        Some(best)
    }
}
