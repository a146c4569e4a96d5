use super::{at, um, Verdict};
use crate::kit::layers;
use crate::layout::flat::Layout;
use crate::layout::geometry::{intersection, subtract, Rect};

/// LU.b: every part of N+ Activ outside NWell lies within 20 um of a pSD substrate tie.
pub const LIMIT: f64 = 20_000.0;

// the search stops when a box's half diagonal falls under this, in nm
const RESOLUTION: f64 = 0.5;

/// N+ Activ outside NWell, and the substrate ties (Activ under pSD outside NWell), as boxes.
pub fn areas(layout: &Layout) -> (Vec<Rect>, Vec<Rect>) {
    let (psd, nwell) = (layout.on(layers::PSD), layout.on(layers::NWELL));
    let mut nplus = Vec::new();
    let mut ties = Vec::new();
    for activ in layout.on(layers::ACTIV) {
        let cut: Vec<Rect> = psd.iter().chain(&nwell).copied().collect();
        nplus.extend(subtract(&activ, &cut));
        for p in &psd {
            if let Some(part) = intersection(&activ, p) {
                ties.extend(subtract(&part, &nwell));
            }
        }
    }
    (nplus, ties)
}

fn distance(x: f64, y: f64, ties: &[Rect]) -> f64 {
    ties.iter()
        .map(|t| {
            let dx = (f64::from(t.x0) - x).max(x - f64::from(t.x1)).max(0.0);
            let dy = (f64::from(t.y0) - y).max(y - f64::from(t.y1)).max(0.0);
            dx.hypot(dy)
        })
        .fold(f64::INFINITY, f64::min)
}

/// The point of `areas` farthest from every box of `ties`, with its distance in nm, found by
/// branch and bound: the distance moves no faster than the point, so a box whose centre lies
/// within its half diagonal of the best so far cannot hold a farther point.
pub fn farthest(areas: &[Rect], ties: &[Rect]) -> Option<(f64, f64, f64)> {
    let mut best: Option<(f64, f64, f64)> = None;
    let mut boxes: Vec<(f64, f64, f64, f64)> = Vec::new();
    for a in areas {
        let (x0, y0, x1, y1) = (f64::from(a.x0), f64::from(a.y0), f64::from(a.x1), f64::from(a.y1));
        for (x, y) in [(x0, y0), (x1, y0), (x0, y1), (x1, y1)] {
            let d = distance(x, y, ties);
            if best.is_none_or(|(b, _, _)| d > b) {
                best = Some((d, x, y));
            }
        }
        boxes.push((x0, y0, x1, y1));
    }
    while let Some((x0, y0, x1, y1)) = boxes.pop() {
        let (cx, cy) = ((x0 + x1) / 2.0, (y0 + y1) / 2.0);
        let d = distance(cx, cy, ties);
        let (held, _, _) = best?;
        if d > held {
            best = Some((d, cx, cy));
        }
        let half = (x1 - x0).hypot(y1 - y0) / 2.0;
        if half < RESOLUTION || d + half <= best.map_or(0.0, |b| b.0) {
            continue;
        }
        boxes.extend([(x0, y0, cx, cy), (cx, y0, x1, cy), (x0, cy, cx, y1), (cx, cy, x1, y1)]);
    }
    best
}

pub fn judge(layout: &Layout) -> Result<Verdict, String> {
    let (nplus, ties) = areas(layout);
    let rule = "LU.b substrate tie distance".to_string();
    if nplus.is_empty() {
        return Ok(Verdict { rule, figure: "no N+ Activ outside NWell".into(), pass: true });
    }
    if ties.is_empty() {
        return Ok(Verdict { rule, figure: "N+ Activ outside NWell with no substrate tie at all".into(), pass: false });
    }
    let (d, x, y) = farthest(&nplus, &ties).expect("areas and ties are there");
    Ok(Verdict {
        rule,
        figure: format!("worst {} um at {}, limit {} um", um(d), at(x, y), um(LIMIT)),
        pass: d <= LIMIT,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_farthest_corner_is_found_straight_and_across() {
        let tie = [Rect::new(0, 0, 1000, 1000)];
        let straight = [Rect::new(20_000, 0, 21_000, 1000)];
        let (d, x, _) = farthest(&straight, &tie).unwrap();
        assert!((d - 20_000.0).abs() < 1.0 && x == 21_000.0, "{d}");
        // 3-4-5: the far corner lies 3 and 4 um off the tie's corner
        let across = [Rect::new(1500, 1500, 4000, 5000)];
        let (d, x, y) = farthest(&across, &tie).unwrap();
        assert!((d - 5000.0).abs() < 1.0 && (x, y) == (4000.0, 5000.0), "{d}");
    }

    #[test]
    fn a_point_between_two_ties_is_found_inside_an_area() {
        // the far point lies in the middle of a strip between ties 10 um apart
        let ties = [Rect::new(0, 0, 100, 100), Rect::new(10_100, 0, 10_200, 100)];
        let strip = [Rect::new(100, 0, 10_100, 100)];
        let (d, x, _) = farthest(&strip, &ties).unwrap();
        assert!((d - 5000.0).abs() < 1.0 && (x - 5100.0).abs() < 2.0, "{d} {x}");
    }

    #[test]
    fn the_farther_of_two_areas_wins_in_either_order() {
        let tie = [Rect::new(0, 0, 100, 100)];
        let near = Rect::new(3000, 0, 3100, 100);
        let far = Rect::new(7000, 0, 7100, 100);
        for areas in [[near, far], [far, near]] {
            let (d, x, _) = farthest(&areas, &tie).unwrap();
            assert!((d - 7000.0).abs() < 1.0 && x == 7100.0, "{d}");
        }
    }
}
