/// 1 nm database unit
pub type Nm = i64;

pub const UM: Nm = 1000;

/// um to nearest nm
pub fn nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

pub fn um(length: Nm) -> f64 {
    length as f64 / 1000.0
}

pub fn snap_up(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid + if value.rem_euclid(grid) == 0 { 0 } else { grid }
}

pub fn snap_down(value: Nm, grid: Nm) -> Nm {
    value.div_euclid(grid) * grid
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Corners in any order
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn from_centre(centre: Point, width: Nm, height: Nm) -> Self {
        let x0 = centre.x - width / 2;
        let y0 = centre.y - height / 2;
        Rect { x0, y0, x1: x0 + width, y1: y0 + height }
    }

    pub fn from_points(a: Point, b: Point) -> Self {
        Rect::new(a.x, a.y, b.x, b.y)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let cut = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (cut.x0 < cut.x1 && cut.y0 < cut.y1).then_some(cut)
    }

    /// Edge contact does not count
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.intersection(other).is_some()
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, point: Point) -> bool {
        self.x0 <= point.x && point.x <= self.x1 && self.y0 <= point.y && point.y <= self.y1
    }

    /// Negative amount shrinks
    pub fn grow(&self, amount: Nm) -> Rect {
        self.grow_xy(amount, amount)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Grown about its centre
    pub fn at_least(&self, width: Nm, height: Nm) -> Rect {
        let dx = (width - self.width()).max(0);
        let dy = (height - self.height()).max(0);
        Rect { x0: self.x0 - dx / 2, y0: self.y0 - dy / 2, x1: self.x1 + dx - dx / 2, y1: self.y1 + dy - dy / 2 }
    }

    /// Zero where projections overlap
    pub fn gap(&self, other: &Rect) -> (Nm, Nm) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }

    /// Left, bottom, right, top
    pub fn enclosure(&self, inner: &Rect) -> [Nm; 4] {
        [inner.x0 - self.x0, inner.y0 - self.y0, self.x1 - inner.x1, self.y1 - inner.y1]
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
}

pub fn bounds<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, rect| Some(acc.map_or(*rect, |seen: Rect| seen.union(rect))))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_helpers() {
        let rect = Rect::new(100, 200, 0, 0);
        assert_eq!((rect.width(), rect.height()), (100, 200));
        assert_eq!(rect.centre(), Point::new(50, 100));
        assert_eq!(rect.grow(10), Rect::new(-10, -10, 110, 210));
        assert_eq!(Rect::new(5, 5, 105, 205).union(&rect), Rect::new(0, 0, 105, 205));
        assert_eq!(rect.at_least(150, 100), Rect::new(-25, 0, 125, 200));
        assert_eq!(rect.translate(-10, 30), Rect::new(-10, 30, 90, 230));
    }
}
