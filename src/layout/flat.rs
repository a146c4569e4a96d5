//! A layout as flat rectangles, the wires that join them, and the Kelvin connection's check.

use std::collections::HashMap;

use gds21::{GdsElement, GdsLibrary, GdsStrans};

use super::geometry::{bounding, Rect};
use super::import;
use crate::kit::layers::{self, Layer};

// a quarter-turn placement: (x, y) -> (a x + b y + dx, c x + d y + dy)
#[derive(Debug, Clone, Copy)]
struct Place {
    m: [i32; 4],
    dx: i32,
    dy: i32,
}

impl Place {
    const IDENTITY: Place = Place { m: [1, 0, 0, 1], dx: 0, dy: 0 };

    fn point(&self, x: i32, y: i32) -> (i32, i32) {
        (self.m[0] * x + self.m[1] * y + self.dx, self.m[2] * x + self.m[3] * y + self.dy)
    }

    fn rect(&self, r: &Rect) -> Rect {
        let (xa, ya) = self.point(r.x0, r.y0);
        let (xb, yb) = self.point(r.x1, r.y1);
        Rect::new(xa, ya, xb, yb)
    }

    // self after `inner`: a shape of the child is placed by inner, then by self
    fn then(&self, inner: &Place) -> Place {
        let [a, b, c, d] = self.m;
        let [e, f, g, h] = inner.m;
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Place { m: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], dx, dy }
    }

    fn of(strans: &Option<GdsStrans>, x: i32, y: i32, cell: &str) -> Result<Place, String> {
        let Some(s) = strans else { return Ok(Place { dx: x, dy: y, ..Place::IDENTITY }) };
        if s.mag.is_some_and(|m| (m - 1.0).abs() > 1e-12) || s.abs_mag || s.abs_angle {
            return Err(format!("the placement of {cell} is scaled or absolute, which the check does not read"));
        }
        let angle = s.angle.unwrap_or(0.0);
        let turns = (angle / 90.0).round();
        if (angle - turns * 90.0).abs() > 1e-9 {
            return Err(format!("{cell} is placed at {angle} degrees; only quarter turns are read"));
        }
        let rotation = match (turns as i64).rem_euclid(4) {
            0 => [1, 0, 0, 1],
            1 => [0, -1, 1, 0],
            2 => [-1, 0, 0, -1],
            _ => [0, 1, -1, 0],
        };
        // GDS mirrors about the x axis before it turns
        let m = if s.reflected { [rotation[0], -rotation[1], rotation[2], -rotation[3]] } else { rotation };
        Ok(Place { m, dx: x, dy: y })
    }
}

/// Every box of cell `top` of `library` and of the cells it places, in the top cell's nm.
pub fn flatten(library: &GdsLibrary, top: &str) -> Result<Vec<(Layer, Rect)>, String> {
    let cells: HashMap<&str, &gds21::GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut out = Vec::new();
    let mut stack = vec![(top.to_string(), Place::IDENTITY, 0usize)];
    while let Some((name, place, depth)) = stack.pop() {
        if depth > 16 {
            return Err(format!("cell {name} is placed more than 16 levels deep"));
        }
        let cell = cells.get(name.as_str()).ok_or_else(|| format!("the layout holds no cell {name}"))?;
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let rect = import::rectangle(&b.xy).ok_or_else(|| {
                        format!("{name} has a polygon that is not a rectangle on {}/{}", b.layer, b.datatype)
                    })?;
                    out.push(((b.layer, b.datatype), place.rect(&rect)));
                }
                GdsElement::GdsBox(b) => {
                    let rect = import::rectangle(&b.xy)
                        .ok_or_else(|| format!("{name} has a malformed box on {}/{}", b.layer, b.boxtype))?;
                    out.push(((b.layer, b.boxtype), place.rect(&rect)));
                }
                GdsElement::GdsStructRef(r) => {
                    let inner = Place::of(&r.strans, r.xy.x, r.xy.y, &r.name)?;
                    stack.push((r.name.clone(), place.then(&inner), depth + 1));
                }
                GdsElement::GdsArrayRef(a) => return Err(format!("{name} places {} as an array, which is not read", a.name)),
                GdsElement::GdsPath(p) => {
                    return Err(format!("{name} has a path on {}/{}, which is not read", p.layer, p.datatype))
                }
                GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
            }
        }
    }
    Ok(out)
}

/// A flattened layout with the cells that its top cell places and the labels it holds.
#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub shapes: Vec<(Layer, Rect)>,
    /// each cell that the top cell places, with the outline of its boxes where it is placed
    pub placed: Vec<(String, Rect)>,
    /// text, layer and position of every label in the top cell
    pub labels: Vec<(String, Layer, i32, i32)>,
}

impl Layout {
    pub fn on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }
}

/// Reads a GDS stream into a Layout of its cell `top`; `shown` names the stream in messages.
pub fn read_layout(bytes: Vec<u8>, shown: &str, top: &str) -> Result<Layout, String> {
    let library = import::parse(bytes, shown)?;
    let shapes = flatten(&library, top).map_err(|e| format!("{shown}: {e}"))?;
    let cell = library.structs.iter().find(|s| s.name == top).ok_or_else(|| format!("{shown}: holds no cell {top}"))?;
    let mut outlines: HashMap<String, Rect> = HashMap::new();
    let mut layout = Layout { shapes, ..Layout::default() };
    for element in &cell.elems {
        match element {
            GdsElement::GdsStructRef(r) => {
                if !outlines.contains_key(&r.name) {
                    let inner = flatten(&library, &r.name).map_err(|e| format!("{shown}: {e}"))?;
                    let outline = bounding(inner.iter().map(|(_, rect)| rect))
                        .ok_or_else(|| format!("{shown}: cell {} is empty", r.name))?;
                    outlines.insert(r.name.clone(), outline);
                }
                let place = Place::of(&r.strans, r.xy.x, r.xy.y, &r.name).map_err(|e| format!("{shown}: {e}"))?;
                layout.placed.push((r.name.clone(), place.rect(&outlines[&r.name])));
            }
            GdsElement::GdsTextElem(t) => layout.labels.push((t.string.clone(), (t.layer, t.texttype), t.xy.x, t.xy.y)),
            _ => {}
        }
    }
    Ok(layout)
}

/// Reads a GDS stream and flattens its cell `top`; `shown` names the stream in messages.
pub fn read(bytes: Vec<u8>, shown: &str, top: &str) -> Result<Vec<(Layer, Rect)>, String> {
    let library = import::parse(bytes, shown)?;
    flatten(&library, top).map_err(|e| format!("{shown}: {e}"))
}

pub fn joined(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 && {
        // touching along an edge joins, touching at a corner alone does not
        let (w, h) = (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0));
        w > 0 || h > 0
    }
}

/// The wires of Metal1, Via1 and Metal2: `shapes` indexed, and for each the shapes it joins.
/// Boxes of one metal join where they overlap or share an edge; a Via1 joins the Metal1 and
/// Metal2 that it overlaps.
pub struct Wires {
    pub shapes: Vec<(Layer, Rect)>,
    next: Vec<Vec<usize>>,
}

impl Wires {
    pub fn new(all: &[(Layer, Rect)]) -> Wires {
        let shapes: Vec<(Layer, Rect)> = all
            .iter()
            .filter(|(l, _)| [layers::METAL1, layers::VIA1, layers::METAL2].contains(l))
            .copied()
            .collect();
        let mut order: Vec<usize> = (0..shapes.len()).collect();
        order.sort_by_key(|&i| shapes[i].1.x0);
        let mut next = vec![Vec::new(); shapes.len()];
        for (k, &i) in order.iter().enumerate() {
            let (la, a) = shapes[i];
            for &j in &order[k + 1..] {
                let (lb, b) = shapes[j];
                if b.x0 > a.x1 {
                    break;
                }
                let linked = if la == lb {
                    la != layers::VIA1 && joined(&a, &b)
                } else {
                    (la == layers::VIA1 || lb == layers::VIA1) && a.overlaps(&b)
                };
                if linked {
                    next[i].push(j);
                    next[j].push(i);
                }
            }
        }
        Wires { shapes, next }
    }

    /// The index of the Metal1 box equal to `rect`.
    pub fn metal1(&self, rect: &Rect) -> Option<usize> {
        self.shapes.iter().position(|(l, r)| *l == layers::METAL1 && r == rect)
    }

    /// Every shape reached from `from` without passing through `cut`.
    pub fn reach(&self, from: usize, cut: Option<usize>) -> Vec<bool> {
        let mut seen = vec![false; self.shapes.len()];
        let mut todo = vec![from];
        seen[from] = true;
        if let Some(c) = cut {
            seen[c] = c != from;
        }
        while let Some(i) = todo.pop() {
            for &j in &self.next[i] {
                if !seen[j] {
                    seen[j] = true;
                    todo.push(j);
                }
            }
        }
        if let Some(c) = cut {
            seen[c] = c == from;
        }
        seen
    }
}

/// A Kelvin connection as the generator drew it: the head contact's Metal1, and the Metal1 of
/// the terminals on its force and sense wires.
#[derive(Debug, Clone, PartialEq)]
pub struct Kelvin {
    pub net: String,
    pub head: Rect,
    pub force: Vec<Rect>,
    pub sense: Vec<Rect>,
}

/// What is wrong with the Kelvin connection in `shapes`: a terminal that does not reach the head,
/// or force and sense wires that still meet once the head is taken away. An error where the head
/// or a terminal is not in the layout.
pub fn kelvin_faults(shapes: &[(Layer, Rect)], kelvin: &Kelvin) -> Result<Vec<String>, String> {
    let wires = Wires::new(shapes);
    let net = &kelvin.net;
    let head = wires.metal1(&kelvin.head).ok_or_else(|| format!("the Kelvin head of {net} is not on Metal1 in the layout"))?;
    let find = |rects: &[Rect], what: &str| -> Result<Vec<usize>, String> {
        if rects.is_empty() {
            return Err(format!("the Kelvin connection of {net} has no {what} terminal"));
        }
        rects
            .iter()
            .map(|r| wires.metal1(r).ok_or_else(|| format!("a {what} terminal of {net} at {} is not on Metal1", at(r))))
            .collect()
    };
    let force = find(&kelvin.force, "force")?;
    let sense = find(&kelvin.sense, "sense")?;
    let from_head = wires.reach(head, None);
    let mut faults = Vec::new();
    for (what, ends) in [("force", &force), ("sense", &sense)] {
        for &end in ends.iter() {
            if !from_head[end] {
                faults.push(format!("the {what} terminal of {net} at {} does not reach the head", at(&wires.shapes[end].1)));
            }
        }
    }
    let mut forced = vec![false; wires.shapes.len()];
    for &end in &force {
        for (i, r) in wires.reach(end, Some(head)).into_iter().enumerate() {
            forced[i] |= r;
        }
    }
    for &end in &sense {
        let sensed = wires.reach(end, Some(head));
        let shared: Vec<&Rect> = (0..wires.shapes.len()).filter(|&i| forced[i] && sensed[i]).map(|i| &wires.shapes[i].1).collect();
        if let Some(spot) = bounding(shared.iter().copied()) {
            faults.push(format!(
                "the force and sense wires of {net} meet away from the head, in {} shapes within {} to {}",
                shared.len(),
                at(&Rect::new(spot.x0, spot.y0, spot.x0, spot.y0)),
                at(&Rect::new(spot.x1, spot.y1, spot.x1, spot.y1))
            ));
            break;
        }
    }
    Ok(faults)
}

fn at(r: &Rect) -> String {
    format!("({:.3}, {:.3}) um", f64::from(r.x0) / 1000.0, f64::from(r.y0) / 1000.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const M1: Layer = layers::METAL1;
    const M2: Layer = layers::METAL2;
    const V1: Layer = layers::VIA1;

    // a head with a force wire on Metal1 to its left and a sense wire leaving by a via onto Metal2
    fn kelvin_case() -> (Vec<(Layer, Rect)>, Kelvin) {
        let head = Rect::new(0, 0, 300, 460);
        let force_end = Rect::new(-3000, 0, -2700, 460);
        let sense_end = Rect::new(2000, 3000, 2300, 3300);
        let shapes = vec![
            (M1, head),
            (M1, Rect::new(-1000, 0, 0, 460)),
            (M1, Rect::new(-3000, 0, -1000, 460)),
            (M1, force_end),
            (V1, Rect::new(55, 135, 245, 325)),
            (M2, Rect::new(0, 80, 300, 3300)),
            (M2, Rect::new(0, 3000, 2300, 3300)),
            (V1, Rect::new(2055, 3055, 2245, 3245)),
            (M1, sense_end),
        ];
        (shapes, Kelvin { net: "NX".into(), head, force: vec![force_end], sense: vec![sense_end] })
    }

    #[test]
    fn wires_that_meet_only_at_the_head_pass() {
        let (shapes, kelvin) = kelvin_case();
        assert_eq!(kelvin_faults(&shapes, &kelvin).unwrap(), Vec::<String>::new());
    }

    #[test]
    fn a_bridge_on_either_metal_is_found() {
        for bridge in [(M1, Rect::new(-1500, 460, -1300, 3300)), (M2, Rect::new(-1500, 200, 0, 400))] {
            let (mut shapes, kelvin) = kelvin_case();
            shapes.push(bridge);
            if bridge.0 == M2 {
                // a via from the force wire up to the bridge, which touches the sense Metal2
                shapes.push((V1, Rect::new(-1450, 205, -1260, 395)));
            } else {
                shapes.push((M1, Rect::new(-1500, 3000, 2000, 3300)));
            }
            let faults = kelvin_faults(&shapes, &kelvin).unwrap();
            assert_eq!(faults.len(), 1, "{faults:?}");
            assert!(faults[0].contains("meet away from the head"), "{faults:?}");
        }
    }

    #[test]
    fn a_via_that_lands_on_the_force_wire_is_a_meeting() {
        let (mut shapes, kelvin) = kelvin_case();
        // the sense via moved so that it also overlaps the force Metal1 beside the head
        shapes[4] = (V1, Rect::new(-95, 135, 95, 325));
        assert!(kelvin_faults(&shapes, &kelvin).unwrap().iter().any(|f| f.contains("meet away")));
    }

    #[test]
    fn a_terminal_off_the_head_is_named() {
        let (mut shapes, kelvin) = kelvin_case();
        shapes.remove(1);
        let faults = kelvin_faults(&shapes, &kelvin).unwrap();
        assert_eq!(faults.len(), 1);
        assert!(faults[0].contains("force terminal of NX at (-3.000, 0.000) um does not reach the head"), "{faults:?}");
    }

    #[test]
    fn a_missing_head_or_terminal_fails() {
        let (shapes, kelvin) = kelvin_case();
        let moved = Kelvin { head: Rect::new(5, 0, 305, 460), ..kelvin.clone() };
        assert!(kelvin_faults(&shapes, &moved).unwrap_err().contains("head of NX is not on Metal1"));
        let none = Kelvin { sense: Vec::new(), ..kelvin.clone() };
        assert!(kelvin_faults(&shapes, &none).unwrap_err().contains("no sense terminal"));
        let lost = Kelvin { force: vec![Rect::new(9, 9, 99, 99)], ..kelvin };
        assert!(kelvin_faults(&shapes, &lost).unwrap_err().contains("force terminal of NX at (0.009, 0.009) um is not on Metal1"));
    }

    #[test]
    fn corners_alone_do_not_join_and_vias_join_only_across_layers() {
        let shapes = vec![
            (M1, Rect::new(0, 0, 100, 100)),
            (M1, Rect::new(100, 100, 200, 200)),
            (M1, Rect::new(100, 0, 200, 50)),
            (M2, Rect::new(0, 0, 100, 100)),
        ];
        let wires = Wires::new(&shapes);
        let seen = wires.reach(0, None);
        assert_eq!(seen, [true, false, true, false]);
    }

    #[test]
    fn quarter_turns_compose() {
        let turn = Place { m: [0, -1, 1, 0], dx: 10, dy: 0 };
        let half = turn.then(&turn);
        assert_eq!(half.point(1, 0), (9, 10));
        assert_eq!(Place::IDENTITY.then(&turn).point(1, 2), turn.point(1, 2));
        let mirrored = Place::of(&Some(GdsStrans { reflected: true, ..Default::default() }), 0, 0, "c").unwrap();
        assert_eq!(mirrored.point(3, 4), (3, -4));
        let quarter = Place::of(&Some(GdsStrans { angle: Some(90.0), ..Default::default() }), 0, 0, "c").unwrap();
        assert_eq!(quarter.point(3, 4), (-4, 3));
        assert!(Place::of(&Some(GdsStrans { angle: Some(45.0), ..Default::default() }), 0, 0, "c").is_err());
    }
}
