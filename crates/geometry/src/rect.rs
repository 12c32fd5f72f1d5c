// Points and rectangles

/// A point in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle in nanometres, with left <= right and bottom <= top.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Rect {
    /// Builds a rectangle from two opposite corners in any order.
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            left: x0.min(x1),
            bottom: y0.min(y1),
            right: x0.max(x1),
            top: y0.max(y1),
        }
    }

    /// Builds a rectangle of the given size centred on a point.
    pub fn centred(centre: Point, width: i64, height: i64) -> Rect {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x - width / 2 + width,
            centre.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.right - self.left
    }

    pub fn height(&self) -> i64 {
        self.top - self.bottom
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    /// True when the rectangle covers no area.
    pub fn is_empty(&self) -> bool {
        self.width() <= 0 || self.height() <= 0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.left + self.right) / 2, (self.bottom + self.top) / 2)
    }

    /// The common area of two rectangles, if they overlap with positive area.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let left = self.left.max(other.left);
        let bottom = self.bottom.max(other.bottom);
        let right = self.right.min(other.right);
        let top = self.top.min(other.top);
        if left < right && bottom < top {
            Some(Rect {
                left,
                bottom,
                right,
                top,
            })
        } else {
            None
        }
    }

    /// True when the rectangles share area; touching edges do not count.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.intersection(other).is_some()
    }

    /// True when the rectangles share area or an edge or a corner.
    pub fn touches(&self, other: &Rect) -> bool {
        self.left <= other.right
            && other.left <= self.right
            && self.bottom <= other.top
            && other.bottom <= self.top
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.left <= other.left
            && self.bottom <= other.bottom
            && other.right <= self.right
            && other.top <= self.top
    }

    pub fn contains_point(&self, point: Point) -> bool {
        self.left <= point.x
            && point.x <= self.right
            && self.bottom <= point.y
            && point.y <= self.top
    }

    /// The smallest rectangle that holds both.
    pub fn bounding(&self, other: &Rect) -> Rect {
        Rect {
            left: self.left.min(other.left),
            bottom: self.bottom.min(other.bottom),
            right: self.right.max(other.right),
            top: self.top.max(other.top),
        }
    }

    pub fn translated(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            left: self.left + dx,
            bottom: self.bottom + dy,
            right: self.right + dx,
            top: self.top + dy,
        }
    }

    /// Grows each side by dx in x and dy in y; negative values shrink.
    pub fn grown(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            left: self.left - dx,
            bottom: self.bottom - dy,
            right: self.right + dx,
            top: self.top + dy,
        }
    }

    /// Mirrors about the vertical line x = axis.
    pub fn mirrored_x(&self, axis: i64) -> Rect {
        Rect::new(
            2 * axis - self.right,
            self.bottom,
            2 * axis - self.left,
            self.top,
        )
    }

    /// Mirrors about the horizontal line y = axis.
    pub fn mirrored_y(&self, axis: i64) -> Rect {
        Rect::new(
            self.left,
            2 * axis - self.top,
            self.right,
            2 * axis - self.bottom,
        )
    }
}
