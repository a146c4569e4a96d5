//! Guard rings: a closed band of tap diffusion, contacted to Metal1 all round, drawn around an
//! item. A terminal of the ring's own net is wired onto the band, and a wire of any other net is
//! carried over the band on Metal2, so that the band's Metal1 is never cut.

use super::geometry::{snap, Rect};
use super::leaves::Tie;
use super::place::{Item, Pin, Shape, Side};
use super::route::{PAD_HEIGHT, PAD_LEAST, STUB_MOST, TRACK_WIDTH, VIA};
use crate::kit::layers;

// the band, in nm
pub const ACTIV: i32 = 440;
/// Metal1 over the contacts, kept at 0.28 um so that the wide-metal spacing (lines wider than
/// 0.3 um) does not apply to it
pub const METAL: i32 = 280;
const CONT: i32 = 160;
/// 0.16 um contacts 0.18 um apart, the kit's least pitch
pub const CONT_PITCH: i32 = 340;
// pSD beyond the p+ band (pSD.c1 asks for 0.03 um) and NWell beyond the n+ band, as the kit's ntap1
const PSD_OVER: i32 = 50;
const NWELL_OVER: i32 = 240;

// a crossing: its first pad this far from the enclosed item, and every pad 0.22 um from the band
const PAD_GAP: i32 = 200;
const WIDE_SPACE: i32 = 220;
/// From the enclosed item to the inner edge of the band's Metal1
pub const INNER: i32 = PAD_GAP + PAD_HEIGHT + WIDE_SPACE;

/// One ring: its name, what it guards (a matched group or the whole cell), its diffusion and its rail.
#[derive(Debug, Clone, PartialEq)]
pub struct Ring {
    pub name: String,
    pub guards: String,
    pub tie: Tie,
    pub net: String,
    /// the centre line of the band; every side is a whole number of contact pitches long, and a
    /// contact sits at every pitch
    pub centre: Rect,
}

impl Ring {
    pub fn moved(&self, dx: i32, dy: i32) -> Ring {
        Ring { centre: self.centre.moved(dx, dy), ..self.clone() }
    }

    fn implant_half(&self) -> i32 {
        match self.tie {
            Tie::Substrate => ACTIV / 2 + PSD_OVER,
            Tie::Well => ACTIV / 2 + NWELL_OVER,
        }
    }

    /// The outer edge of the ring's pSD or NWell.
    pub fn outline(&self) -> Rect {
        grow(&self.centre, self.implant_half())
    }

    /// The area of the band out to its pSD or NWell edges, in um2.
    pub fn area_um2(&self) -> f64 {
        let half = self.implant_half();
        let (outer, inner) = (grow(&self.centre, half), grow(&self.centre, -half));
        let area = |r: &Rect| f64::from(r.width()) * f64::from(r.height()) / 1e6;
        area(&outer) - area(&inner)
    }

    /// The inner edge of the band's Metal1: everything the ring encloses lies within it.
    pub fn inside(&self) -> Rect {
        grow(&self.centre, -METAL / 2)
    }

    /// Every contact of the band, corners once.
    pub fn contacts(&self) -> Vec<Rect> {
        let c = &self.centre;
        let (nx, ny) = (c.width() / CONT_PITCH, c.height() / CONT_PITCH);
        let mut at: Vec<(i32, i32)> = Vec::new();
        for k in 0..=nx {
            at.push((c.x0 + k * CONT_PITCH, c.y0));
            at.push((c.x0 + k * CONT_PITCH, c.y1));
        }
        for k in 1..ny {
            at.push((c.x0, c.y0 + k * CONT_PITCH));
            at.push((c.x1, c.y0 + k * CONT_PITCH));
        }
        at.into_iter().map(|(x, y)| Rect::centred(x, y, CONT, CONT)).collect()
    }

    /// Diffusion, implant or well, contacts and Metal1 of the band, each side one rectangle.
    pub fn shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        let mut band = |layer, half: i32, net: Option<&str>| {
            for side in sides(&self.centre, half) {
                shapes.push(Shape::new(layer, side, net));
            }
        };
        band(layers::ACTIV, ACTIV / 2, None);
        band(layers::METAL1, METAL / 2, Some(self.net.as_str()));
        match self.tie {
            Tie::Substrate => band(layers::PSD, self.implant_half(), None),
            Tie::Well => band(layers::NWELL, self.implant_half(), None),
        }
        shapes.extend(self.contacts().into_iter().map(|r| Shape::new(layers::CONT, r, None)));
        shapes
    }
}

fn grow(rect: &Rect, by: i32) -> Rect {
    Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)
}

// top, bottom, left and right of a band `half` either side of the centre line
fn sides(c: &Rect, half: i32) -> [Rect; 4] {
    [
        Rect::new(c.x0 - half, c.y1 - half, c.x1 + half, c.y1 + half),
        Rect::new(c.x0 - half, c.y0 - half, c.x1 + half, c.y0 + half),
        Rect::new(c.x0 - half, c.y0 - half, c.x0 + half, c.y1 + half),
        Rect::new(c.x1 - half, c.y0 - half, c.x1 + half, c.y1 + half),
    ]
}

/// The centre line of a ring whose band Metal1 lies at least `clearance` outside `inside`,
/// each side rounded up to whole contact pitches.
pub fn centre_around(inside: &Rect, clearance: i32) -> Rect {
    let reach = clearance + METAL / 2;
    let whole = |from: i32, to: i32| from + CONT_PITCH * ((to - from + CONT_PITCH - 1) / CONT_PITCH);
    let (x0, y0) = (snap(inside.x0 - reach), snap(inside.y0 - reach));
    Rect::new(x0, y0, whole(x0, inside.x1 + reach), whole(y0, inside.y1 + reach))
}

/// A ring around the whole cell whose pSD or NWell lies at least `gap` outside `inside`.
pub fn outside(name: &str, tie: Tie, net: &str, inside: &Rect, gap: i32) -> Ring {
    let mut ring = Ring { name: name.to_string(), guards: "cell".to_string(), tie, net: net.to_string(), centre: *inside };
    ring.centre = centre_around(inside, gap + ring.implant_half() - METAL / 2);
    ring
}

/// `item` inside a ring named `name` that guards `guards`. Pins of the ring's net are wired onto
/// the band and leave the item; every other pin is carried over the band by a Metal2 jumper and
/// leaves it as the Metal1 pad outside. Two pins at the bottom corners tie the band to its rail.
pub fn enclose(mut item: Item, name: &str, guards: &str, tie: Tie, net: &str) -> Result<Item, String> {
    let inner = item.footprint;
    let centre = centre_around(&inner, INNER);
    let ring = Ring { name: name.to_string(), guards: guards.to_string(), tie, net: net.to_string(), centre };
    let (top, bottom) = (centre.y1, centre.y0);
    let jumper = |x: i32, from: i32, to: i32| {
        Rect::new(x - TRACK_WIDTH / 2, from.min(to) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, from.max(to) + TRACK_WIDTH / 2)
    };

    let mut pins = Vec::new();
    for pin in std::mem::take(&mut item.pins) {
        let width = pin.rect.width().min(STUB_MOST);
        let x = pin.rect.centre_x();
        let x0 = snap(x - width / 2);
        let up = pin.side == Side::Up;
        if pin.net == net {
            if pin.via {
                return Err(format!("{name}: a pin of its own net {net} cannot leave by a via"));
            }
            let stub = if up { Rect::new(x0, pin.rect.y0, x0 + width, top) } else { Rect::new(x0, bottom, x0 + width, pin.rect.y1) };
            item.shapes.push(Shape::new(layers::METAL1, stub, Some(net)));
            continue;
        }
        let wire = Some(pin.net.as_str());
        let pad = |y: i32| Rect::centred(x, y, width.max(PAD_LEAST), PAD_HEIGHT);
        let (first, outside) = if up {
            (inner.y1 + PAD_GAP + PAD_HEIGHT / 2, top + METAL / 2 + WIDE_SPACE + PAD_HEIGHT / 2)
        } else {
            (inner.y0 - PAD_GAP - PAD_HEIGHT / 2, bottom - METAL / 2 - WIDE_SPACE - PAD_HEIGHT / 2)
        };
        let start = if pin.via {
            pin.rect.centre_y()
        } else {
            let stub = if up { Rect::new(x0, pin.rect.y0, x0 + width, first) } else { Rect::new(x0, first, x0 + width, pin.rect.y1) };
            item.shapes.push(Shape::new(layers::METAL1, stub, wire));
            item.shapes.push(Shape::new(layers::METAL1, pad(first), wire));
            first
        };
        item.shapes.push(Shape::new(layers::VIA1, Rect::centred(x, start, VIA, VIA), None));
        item.shapes.push(Shape::new(layers::METAL2, jumper(x, start, outside), wire));
        item.shapes.push(Shape::new(layers::VIA1, Rect::centred(x, outside, VIA, VIA), None));
        item.shapes.push(Shape::new(layers::METAL1, pad(outside), wire));
        item.footprint = item.footprint.union(&pad(outside));
        pins.push(Pin::new(&pin.net, pad(outside), pin.side));
    }
    for x in [centre.x0, centre.x1] {
        pins.push(Pin::new(net, Rect::centred(x, bottom, METAL, METAL), Side::Down));
    }
    item.pins = pins;
    item.shapes.extend(ring.shapes());
    item.footprint = item.footprint.union(&ring.outline());
    item.rings.push(ring);
    Ok(item)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring(tie: Tie, centre: Rect) -> Ring {
        Ring { name: "r".into(), guards: "g".into(), tie, net: "VSS".into(), centre }
    }

    #[test]
    fn centre_line_clears_the_inside_and_is_whole_pitches() {
        for inside in [Rect::new(0, 0, 5000, 2000), Rect::new(-1235, 40, 7005, 9990)] {
            let c = centre_around(&inside, INNER);
            assert_eq!(c.width() % CONT_PITCH, 0);
            assert_eq!(c.height() % CONT_PITCH, 0);
            let metal = ring(Tie::Substrate, c).inside();
            assert!(metal.x0 <= inside.x0 - INNER && metal.y0 <= inside.y0 - INNER, "{metal:?}");
            assert!(metal.x1 >= inside.x1 + INNER && metal.y1 >= inside.y1 + INNER, "{metal:?}");
            assert!(metal.x0 > inside.x0 - INNER - CONT_PITCH - 5, "{metal:?}");
            assert_eq!(c.x0 % 5, 0);
            assert_eq!(c.y0 % 5, 0);
        }
    }

    #[test]
    fn an_outer_ring_keeps_its_implant_clear_of_the_inside() {
        let inside = Rect::new(0, 0, 10_000, 5000);
        for tie in [Tie::Substrate, Tie::Well] {
            let r = outside("o", tie, "VDD", &inside, 600);
            let o = r.outline();
            let inner = grow(&r.centre, -(o.x1 - r.centre.x1));
            assert!(inner.x0 <= -600 && inner.y0 <= -600 && inner.x1 >= 10_600 && inner.y1 >= 5600, "{tie:?} {inner:?}");
            assert!(inner.x0 > -600 - CONT_PITCH, "{tie:?} {inner:?}");
            assert_eq!(r.guards, "cell");
        }
    }

    #[test]
    fn contacts_run_all_round_at_the_least_spacing_and_never_overlap() {
        let r = ring(Tie::Well, Rect::new(0, 0, 4 * CONT_PITCH, 2 * CONT_PITCH));
        let contacts = r.contacts();
        assert_eq!(contacts.len(), 2 * 5 + 2);
        for (i, a) in contacts.iter().enumerate() {
            for b in &contacts[i + 1..] {
                assert!(a.gap(b) >= 180, "{a:?} {b:?}");
            }
            let metal = r.shapes().into_iter().filter(|s| s.layer == layers::METAL1).map(|s| s.rect).collect::<Vec<_>>();
            assert!(metal.iter().any(|m| m.x0 <= a.x0 && a.x1 <= m.x1 && m.y0 <= a.y0 && a.y1 <= m.y1));
        }
    }

    #[test]
    fn the_implant_follows_the_diffusion() {
        let c = Rect::new(0, 0, 3400, 3400);
        let p = ring(Tie::Substrate, c);
        let n = ring(Tie::Well, c);
        assert!(p.shapes().iter().any(|s| s.layer == layers::PSD));
        assert!(!p.shapes().iter().any(|s| s.layer == layers::NWELL));
        assert!(n.shapes().iter().any(|s| s.layer == layers::NWELL));
        assert!(!n.shapes().iter().any(|s| s.layer == layers::PSD));
        assert_eq!(p.outline(), Rect::new(-270, -270, 3670, 3670));
        // 3.94 um square less 2.86 um square, and 4.32 less 2.48 for the well's 0.92 um band
        assert!((p.area_um2() - (3.94 * 3.94 - 2.86 * 2.86)).abs() < 1e-9);
        assert!((n.area_um2() - (4.32 * 4.32 - 2.48 * 2.48)).abs() < 1e-9);
        assert_eq!(n.outline(), Rect::new(-460, -460, 3860, 3860));
    }

    fn device() -> Item {
        Item {
            name: "d".into(),
            instances: Vec::new(),
            shapes: Vec::new(),
            wires: Vec::new(),
            pins: vec![
                Pin::new("VSS", Rect::new(0, 0, 160, 1000), Side::Down),
                Pin::new("A", Rect::new(2000, 0, 2160, 1000), Side::Down),
                Pin::new("B", Rect::new(1000, 1100, 1300, 1400), Side::Up),
                Pin { via: true, ..Pin::new("C", Rect::new(3000, 500, 3300, 960), Side::Up) },
            ],
            footprint: Rect::new(0, 0, 3300, 1400),
            channels: Vec::new(),
            marks: Vec::new(),
            rings: Vec::new(),
        }
    }

    #[test]
    fn own_net_lands_on_the_band_and_other_nets_cross_it_on_metal2() {
        let item = enclose(device(), "r", "g", Tie::Substrate, "VSS").unwrap();
        let r = &item.rings[0];
        let nets: Vec<(&str, Side)> = item.pins.iter().map(|p| (p.net.as_str(), p.side)).collect();
        assert_eq!(nets, [("A", Side::Down), ("B", Side::Up), ("C", Side::Up), ("VSS", Side::Down), ("VSS", Side::Down)]);
        // every pin that leaves lies outside the band's Metal1
        for pin in item.pins.iter().filter(|p| p.net != "VSS") {
            assert!(pin.rect.y1 < r.centre.y0 - METAL / 2 || pin.rect.y0 > r.centre.y1 + METAL / 2, "{pin:?}");
            assert!(item.footprint.contains(pin.rect.x0, pin.rect.y0));
        }
        let on = |layer, net: &str| -> Vec<Rect> {
            item.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
        };
        // a Metal2 jumper each for A, B and C, and no Metal1 of theirs over the band
        for net in ["A", "B", "C"] {
            assert_eq!(on(layers::METAL2, net).len(), 1, "{net}");
            for m in on(layers::METAL1, net) {
                for side in sides(&r.centre, METAL / 2) {
                    assert!(m.gap(&side) >= WIDE_SPACE, "{net}: {m:?} {side:?}");
                }
            }
        }
        // C leaves by a via at its own centre, so it draws no Metal1 inside
        assert_eq!(on(layers::METAL1, "C").len(), 1);
        // the VSS terminal reaches the band
        assert!(on(layers::METAL1, "VSS").iter().any(|m| m.x0 == 0 && m.y0 == r.centre.y0));
        assert_eq!(crate::layout::route::spacing_fault(&item.shapes), None);
    }

    #[test]
    fn a_via_pin_on_the_rings_own_net_fails() {
        let mut d = device();
        d.pins[3].net = "VSS".into();
        assert!(enclose(d, "r", "g", Tie::Substrate, "VSS").unwrap_err().contains("cannot leave by a via"));
    }
}
