use crate::kit::GRID_NM;

/// An axis-aligned rectangle in nm, with x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(xa: i32, ya: i32, xb: i32, yb: i32) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(x: i32, y: i32, width: i32, height: i32) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn centre_x(&self) -> i32 {
        snap((self.x0 + self.x1) / 2)
    }

    pub fn centre_y(&self) -> i32 {
        snap((self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn moved(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn contains(&self, x: i32, y: i32) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// The distance between the closest edges, 0 when the two touch or overlap.
    pub fn gap(&self, other: &Rect) -> i32 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        if dx == 0 || dy == 0 {
            dx.max(dy)
        } else {
            // corner to corner, rounded down as a rule deck measures it
            ((dx as f64).hypot(dy as f64)) as i32
        }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// The smallest rectangle holding every one of `rects`, or None for none.
pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, rect| Some(acc.map_or(*rect, |box_| box_.union(rect))))
}

/// The parts of `rect` that none of `cutters` covers, as rectangles that do not overlap.
pub fn subtract(rect: &Rect, cutters: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![*rect];
    for cut in cutters {
        let mut next = Vec::new();
        for piece in pieces {
            if !piece.overlaps(cut) {
                next.push(piece);
                continue;
            }
            // below and above the cut, then left and right of it within its height
            let (y0, y1) = (piece.y0.max(cut.y0), piece.y1.min(cut.y1));
            if piece.y0 < cut.y0 {
                next.push(Rect::new(piece.x0, piece.y0, piece.x1, cut.y0));
            }
            if cut.y1 < piece.y1 {
                next.push(Rect::new(piece.x0, cut.y1, piece.x1, piece.y1));
            }
            if piece.x0 < cut.x0 {
                next.push(Rect::new(piece.x0, y0, cut.x0, y1));
            }
            if cut.x1 < piece.x1 {
                next.push(Rect::new(cut.x1, y0, piece.x1, y1));
            }
        }
        pieces = next;
    }
    pieces
}

/// The overlap of two rectangles, if they share an area.
pub fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    a.overlaps(b).then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

/// Rounds down to the manufacturing grid.
pub fn snap(value: i32) -> i32 {
    value.div_euclid(GRID_NM as i32) * GRID_NM as i32
}

/// Placement of a leaf: an optional quarter turn counter-clockwise, then a shift.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub turned: bool,
    pub dx: i32,
    pub dy: i32,
}

impl Transform {
    pub fn shift(dx: i32, dy: i32) -> Transform {
        Transform { turned: false, dx, dy }
    }

    pub fn turn(dx: i32, dy: i32) -> Transform {
        Transform { turned: true, dx, dy }
    }

    pub fn point(&self, x: i32, y: i32) -> (i32, i32) {
        if self.turned {
            (-y + self.dx, x + self.dy)
        } else {
            (x + self.dx, y + self.dy)
        }
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }

    pub fn moved(&self, dx: i32, dy: i32) -> Transform {
        Transform { dx: self.dx + dx, dy: self.dy + dy, ..*self }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bounding_takes_the_outer_edges_in_either_order() {
        let a = Rect::new(0, 10, 50, 20);
        let b = Rect::new(-5, 0, 40, 30);
        let expected = Rect::new(-5, 0, 50, 30);
        assert_eq!(bounding(&[a, b]), Some(expected));
        assert_eq!(bounding(&[b, a]), Some(expected));
        assert_eq!(bounding(&[]), None);
    }

    #[test]
    fn quarter_turn_maps_x_to_y() {
        let turn = Transform::turn(100, 0);
        assert_eq!(turn.rect(&Rect::new(0, 0, 500, 38_000)), Rect::new(-37_900, 0, 100, 500));
        assert_eq!(turn.point(10, 20), (80, 10));
    }

    #[test]
    fn gap_of_neighbours() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap(&Rect::new(280, 0, 300, 100)), 180);
        assert_eq!(Rect::new(280, 0, 300, 100).gap(&a), 180);
        assert_eq!(a.gap(&Rect::new(50, 50, 60, 60)), 0);
        assert_eq!(a.gap(&Rect::new(130, 140, 200, 200)), 50);
    }

    #[test]
    fn subtraction_keeps_the_area_outside_every_cut() {
        let area = |rects: &[Rect]| rects.iter().map(|r| i64::from(r.width()) * i64::from(r.height())).sum::<i64>();
        let r = Rect::new(0, 0, 100, 100);
        assert_eq!(subtract(&r, &[Rect::new(40, 40, 60, 60)]).len(), 4);
        assert_eq!(area(&subtract(&r, &[Rect::new(40, 40, 60, 60)])), 10_000 - 400);
        assert_eq!(area(&subtract(&r, &[Rect::new(-10, -10, 50, 200), Rect::new(40, 0, 200, 50)])), 50 * 50);
        assert!(subtract(&r, &[Rect::new(-1, -1, 101, 101)]).is_empty());
        assert_eq!(subtract(&r, &[Rect::new(100, 0, 200, 100)]), vec![r]);
        assert_eq!(intersection(&r, &Rect::new(50, 90, 300, 300)), Some(Rect::new(50, 90, 100, 100)));
        assert_eq!(intersection(&r, &Rect::new(100, 0, 300, 300)), None);
    }

    #[test]
    fn snapping_rounds_down() {
        assert_eq!(snap(1237), 1235);
        assert_eq!(snap(-3), -5);
        assert_eq!(Rect::new(0, 0, 155, 10).centre_x(), 75);
    }
}
