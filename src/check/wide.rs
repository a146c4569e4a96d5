use super::rings::components;
use super::{at, um, Verdict};
use crate::kit::layers::{self, Layer};
use crate::layout::flat::Layout;
use crate::layout::geometry::Rect;

/// A spacing beside wide metal: a line wider than `width` faces a shape of another polygon over
/// a parallel run longer than `run`, and must keep `space` from it, all in nm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rule {
    pub name: &'static str,
    pub layer: Layer,
    pub width: i32,
    pub run: i32,
    pub space: i32,
}

pub const RULES: [Rule; 12] = [
    Rule { name: "Metal1", layer: layers::METAL1, width: 300, run: 1000, space: 220 },
    Rule { name: "Metal1", layer: layers::METAL1, width: 10_000, run: 10_000, space: 600 },
    Rule { name: "Metal2", layer: layers::METAL2, width: 390, run: 1000, space: 240 },
    Rule { name: "Metal2", layer: layers::METAL2, width: 10_000, run: 10_000, space: 600 },
    Rule { name: "Metal3", layer: layers::METAL3, width: 390, run: 1000, space: 240 },
    Rule { name: "Metal3", layer: layers::METAL3, width: 10_000, run: 10_000, space: 600 },
    Rule { name: "Metal4", layer: layers::METAL4, width: 390, run: 1000, space: 240 },
    Rule { name: "Metal4", layer: layers::METAL4, width: 10_000, run: 10_000, space: 600 },
    Rule { name: "Metal5", layer: layers::METAL5, width: 390, run: 1000, space: 240 },
    Rule { name: "Metal5", layer: layers::METAL5, width: 10_000, run: 10_000, space: 600 },
    // TopMetal1 has no wider spacing for wide lines, so its least space (TM1.b) holds at every width
    Rule { name: "TopMetal1", layer: layers::TOPMETAL1, width: 0, run: 0, space: 1640 },
    Rule { name: "TopMetal2", layer: layers::TOPMETAL2, width: 5000, run: 50_000, space: 5000 },
];

/// Facing distance and parallel run of two boxes that face each other along x or y, if they do.
pub fn facing(a: &Rect, b: &Rect) -> Option<(i32, i32)> {
    let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
    let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
    let run_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    let run_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    if gap_x >= 0 && run_y > 0 {
        Some((gap_x, run_y))
    } else if gap_y >= 0 && run_x > 0 {
        Some((gap_y, run_x))
    } else {
        None
    }
}

/// The least spacing (and where) between a box wider than the rule's width and a box of another
/// polygon that faces it over more than the rule's run; None when no pair qualifies.
pub fn worst(rects: &[Rect], rule: &Rule) -> Option<(i32, Rect, Rect)> {
    let mut polygon = vec![0; rects.len()];
    for (k, members) in components(rects).into_iter().enumerate() {
        for i in members {
            polygon[i] = k;
        }
    }
    let mut best: Option<(i32, Rect, Rect)> = None;
    for (i, a) in rects.iter().enumerate() {
        if a.width().min(a.height()) <= rule.width {
            continue;
        }
        for (j, b) in rects.iter().enumerate() {
            if polygon[i] == polygon[j] {
                continue;
            }
            if let Some((gap, run)) = facing(a, b) {
                if run > rule.run && best.is_none_or(|(g, _, _)| gap < g) {
                    best = Some((gap, *a, *b));
                }
            }
        }
    }
    best
}

/// The least distance from a box wider than `width` to a box of another polygon, whatever
/// their run: how near the wide-metal rule comes to applying.
pub fn nearest(rects: &[Rect], width: i32) -> Option<i32> {
    let mut polygon = vec![0; rects.len()];
    for (k, members) in components(rects).into_iter().enumerate() {
        for i in members {
            polygon[i] = k;
        }
    }
    let mut best: Option<i32> = None;
    for (i, a) in rects.iter().enumerate().filter(|(_, a)| a.width().min(a.height()) > width) {
        for (j, b) in rects.iter().enumerate() {
            if polygon[i] != polygon[j] {
                let gap = a.gap(b);
                if best.is_none_or(|g| gap < g) {
                    best = Some(gap);
                }
            }
        }
    }
    best
}

/// A verdict for each rule whose layer is drawn.
pub fn judge(layout: &Layout) -> Vec<Verdict> {
    let mut verdicts = Vec::new();
    for rule in &RULES {
        let rects = layout.on(rule.layer);
        if rects.is_empty() {
            continue;
        }
        let title = format!("{} beside {} um wide", rule.name, um(rule.width.into()));
        let condition = format!("wider than {} um over a run above {} um", um(rule.width.into()), um(rule.run.into()));
        verdicts.push(match worst(&rects, rule) {
            None => {
                let wide = rects.iter().any(|r| r.width().min(r.height()) > rule.width);
                let near = match nearest(&rects, rule.width) {
                    Some(g) => format!("nearest beside such a line at any run {} um", um(g.into())),
                    None if wide => String::from("no other polygon on the layer"),
                    None => String::from("no line is that wide"),
                };
                Verdict { rule: title, figure: format!("no line {condition}; {near}"), pass: true }
            }
            Some((gap, a, b)) => {
                // the middle of the gap, halfway along the run
                let x = f64::from(a.x0.max(b.x0) + a.x1.min(b.x1)) / 2.0;
                let y = f64::from(a.y0.max(b.y0) + a.y1.min(b.y1)) / 2.0;
                Verdict {
                    rule: title,
                    figure: format!(
                        "worst {} um beside a line {condition}, at {}, limit {} um",
                        um(gap.into()),
                        at(x, y),
                        um(rule.space.into())
                    ),
                    pass: gap >= rule.space,
                }
            }
        });
    }
    verdicts
}

#[cfg(test)]
mod tests {
    use super::*;

    const M1: Rule = RULES[0];

    #[test]
    fn facing_needs_a_shared_run() {
        let a = Rect::new(0, 0, 305, 2000);
        assert_eq!(facing(&a, &Rect::new(520, 500, 700, 1505)), Some((215, 1005)));
        assert_eq!(facing(&Rect::new(520, 500, 700, 1505), &a), Some((215, 1005)));
        assert_eq!(facing(&a, &Rect::new(520, 2000, 700, 3000)), None);
        assert_eq!(facing(&a, &Rect::new(0, 2300, 100, 3000)), Some((300, 100)));
    }

    #[test]
    fn two_violations_report_the_worse_in_either_order() {
        let wide = Rect::new(0, 0, 305, 2000);
        let nearer = Rect::new(305 + 150, 0, 700, 1500);
        let near = Rect::new(-300, 0, -200, 1500);
        for rects in [[wide, nearer, near], [wide, near, nearer]] {
            let (gap, _, b) = worst(&rects, &M1).unwrap();
            assert_eq!((gap, b), (150, nearer));
        }
    }
}
