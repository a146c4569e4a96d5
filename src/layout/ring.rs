//! Guard rings: a closed band of tap diffusion, contacted to Metal1 all round, drawn around an
//! item. A terminal of the ring's own net is wired onto the band, and a wire of any other net is
//! carried over the band on Metal2, so that the band's Metal1 is never cut.

use super::geometry::{snap, Rect};
use super::item::{Item, Pin, Ring, Shape, Side, METAL, CONT_PITCH, PAD_HEIGHT, PAD_LEAST, STUB_MOST, TRACK_WIDTH, VIA};
use super::leaves::Tie;
use crate::kit::layers;

// a crossing: its first pad this far from the enclosed item, and every pad 0.22 um from the band
const PAD_GAP: i32 = 200;
const WIDE_SPACE: i32 = 220;
/// From the enclosed item to the inner edge of the band's Metal1
pub const INNER: i32 = PAD_GAP + PAD_HEIGHT + WIDE_SPACE;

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

/// Adds a pin on the bottom side of each ring of `item` named in `tied` wherever a terminal of
/// the ring's own net lands there, so that the band is wired to the channel below all along
/// and not at its corners alone.
pub fn tie_along(item: &mut Item, tied: &[&str]) {
    for ring in item.rings.iter().filter(|ring| tied.contains(&ring.name.as_str())) {
        let bottom = ring.centre.y0;
        let landings: Vec<i32> = item
            .shapes
            .iter()
            .filter(|s| s.layer == layers::METAL1 && s.net.as_deref() == Some(ring.net.as_str()) && s.rect.y0 == bottom)
            .map(|s| s.rect.centre_x())
            .collect();
        for x in landings {
            item.pins.push(Pin::new(&ring.net, Rect::centred(x, bottom, METAL, METAL), Side::Down));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::item::tests::ring;
    use crate::layout::item::{grow, sides};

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
    fn a_tied_ring_gets_a_pin_below_each_terminal_of_its_net_and_others_none() {
        let item = enclose(device(), "r", "g", Tie::Substrate, "VSS").unwrap();
        let bottom = item.rings[0].centre.y0;
        let mut tied = item.clone();
        tie_along(&mut tied, &["r"]);
        let added: Vec<&Pin> = tied.pins[item.pins.len()..].iter().collect();
        // the device's one VSS terminal, at 0 to 0.16 um, lands on the bottom side
        assert_eq!(added.len(), 1);
        assert_eq!((added[0].net.as_str(), added[0].side, added[0].rect.centre_y()), ("VSS", Side::Down, bottom));
        assert_eq!(added[0].rect.centre_x(), 80);
        let mut other = item.clone();
        tie_along(&mut other, &["another"]);
        assert_eq!(other.pins, item.pins);
    }

    #[test]
    fn a_via_pin_on_the_rings_own_net_fails() {
        let mut d = device();
        d.pins[3].net = "VSS".into();
        assert!(enclose(d, "r", "g", Tie::Substrate, "VSS").unwrap_err().contains("cannot leave by a via"));
    }
}
