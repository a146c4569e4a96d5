//! Monotone cubic (PCHIP) interpolation along one axis of a table.
//!
//! The slopes at the nodes come from the neighbouring secants (Fritsch and Carlson), so a piece
//! never overshoots its two nodes where the data are monotone and a straight line is reproduced
//! exactly. Only the four nodes around the interval are read.

/// The value at `v` of the monotone cubic through `y(k)` on the nodes `x[k]`.
/// `v` must lie on the grid. `y` is called only for the nodes next to the interval.
pub fn pchip(x: &[f64], v: f64, y: impl Fn(usize) -> f64) -> f64 {
    let (i, t) = cell(x, v);
    // on a node the cubic gives the node's value, so its neighbours are not read
    if t == 0.0 {
        return y(i);
    }
    if t == 1.0 {
        return y(i + 1);
    }
    Piece::new(x, i, y).at(t)
}

/// The cubic between nodes i and i + 1, as its end values and end slopes scaled to the interval.
#[derive(Debug, Clone, Copy)]
pub struct Piece {
    y0: f64,
    y1: f64,
    m0: f64,
    m1: f64,
}

impl Piece {
    pub fn new(x: &[f64], i: usize, y: impl Fn(usize) -> f64) -> Piece {
        let first = i.saturating_sub(1);
        let last = (i + 2).min(x.len() - 1);
        let mut values = [0.0; 4];
        for k in first..=last {
            values[k - first] = y(k);
        }
        let at = |k: usize| values[k - first];
        let h = x[i + 1] - x[i];
        let s0 = slope(x, i, first, last, &at);
        let s1 = slope(x, i + 1, first, last, &at);
        Piece { y0: at(i), y1: at(i + 1), m0: s0 * h, m1: s1 * h }
    }

    /// The value at the fraction `t` of the way from node i to node i + 1.
    pub fn at(&self, t: f64) -> f64 {
        let (t2, t3) = (t * t, t * t * t);
        (2.0 * t3 - 3.0 * t2 + 1.0) * self.y0 + (t3 - 2.0 * t2 + t) * self.m0 + (3.0 * t2 - 2.0 * t3) * self.y1
            + (t3 - t2) * self.m1
    }
}

/// The interval of `x` that holds `v` and the fraction of the way across it.
pub fn cell(x: &[f64], v: f64) -> (usize, f64) {
    let last = x.len() - 2;
    let i = x.partition_point(|&node| node <= v).saturating_sub(1).min(last);
    (i, ((v - x[i]) / (x[i + 1] - x[i])).clamp(0.0, 1.0))
}

// slope at node k from the nodes first..=last that were read
fn slope(x: &[f64], k: usize, first: usize, last: usize, y: &impl Fn(usize) -> f64) -> f64 {
    let secant = |a: usize| (y(a + 1) - y(a)) / (x[a + 1] - x[a]);
    if k > first && k < last {
        let (h0, h1) = (x[k] - x[k - 1], x[k + 1] - x[k]);
        let (d0, d1) = (secant(k - 1), secant(k));
        if d0 * d1 <= 0.0 {
            return 0.0;
        }
        let (w1, w2) = (2.0 * h1 + h0, h1 + 2.0 * h0);
        return (w1 + w2) / (w1 / d0 + w2 / d1);
    }

    // an end node of the grid: three-point estimate, kept to the sense of the end secant
    let (near, far, h0, h1) = if k == first {
        (secant(k), secant(k + 1), x[k + 1] - x[k], x[k + 2] - x[k + 1])
    } else {
        (secant(k - 1), secant(k - 2), x[k] - x[k - 1], x[k - 1] - x[k - 2])
    };
    let estimate = ((2.0 * h0 + h1) * near - h0 * far) / (h0 + h1);
    if estimate * near <= 0.0 {
        0.0
    } else if near * far < 0.0 && estimate.abs() > 3.0 * near.abs() {
        3.0 * near
    } else {
        estimate
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GRID: [f64; 6] = [0.0, 0.1, 0.15, 0.3, 0.6, 1.2];

    #[test]
    fn a_straight_line_is_exact_on_an_uneven_grid() {
        let line = |v: f64| 2.0 - 3.5 * v;
        for v in [0.0, 0.03, 0.1, 0.12, 0.2999, 0.45, 1.0, 1.2] {
            let got = pchip(&GRID, v, |k| line(GRID[k]));
            assert!((got - line(v)).abs() < 1e-12, "{v}: {got}");
        }
    }

    #[test]
    fn nodes_are_hit() {
        let y = [0.0, 1.0, 1.2, 5.0, 5.1, 9.0];
        for (k, &node) in GRID.iter().enumerate() {
            assert!((pchip(&GRID, node, |j| y[j]) - y[k]).abs() < 1e-12);
        }
    }

    #[test]
    fn a_step_does_not_overshoot() {
        let y = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0];
        for step in 0..=120 {
            let v = step as f64 / 100.0;
            let got = pchip(&GRID, v, |k| y[k]);
            assert!((0.0..=1.0).contains(&got), "{v}: {got}");
        }
    }

    #[test]
    fn a_curve_is_closer_than_a_straight_piece() {
        let grid: Vec<f64> = (0..=12).map(|k| k as f64 * 0.1).collect();
        let curve = |v: f64| (3.0 * v).exp();
        let v = 0.55;
        let cubic = pchip(&grid, v, |k| curve(grid[k]));
        let straight = (curve(0.5) + curve(0.6)) / 2.0;
        assert!((cubic / curve(v) - 1.0).abs() < 1e-3, "{cubic}");
        assert!((straight / curve(v) - 1.0).abs() > 1e-3);
    }

    #[test]
    fn only_the_four_neighbours_are_read() {
        let read = std::cell::RefCell::new(Vec::new());
        pchip(&GRID, 0.2, |k| {
            read.borrow_mut().push(k);
            k as f64
        });
        assert_eq!(*read.borrow(), vec![1, 2, 3, 4]);
        read.borrow_mut().clear();
        pchip(&GRID, 0.05, |k| {
            read.borrow_mut().push(k);
            k as f64
        });
        assert_eq!(*read.borrow(), vec![0, 1, 2]);
        read.borrow_mut().clear();
        pchip(&GRID, 0.3, |k| {
            read.borrow_mut().push(k);
            k as f64
        });
        assert_eq!(*read.borrow(), vec![3]);
    }
}
