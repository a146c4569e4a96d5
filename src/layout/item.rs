//! What placement, rings and routing share: items and their pins and shapes, guard ring
//! bands, and the routing grid.

use super::geometry::{Rect, Transform};
use super::leaves::Tie;
use crate::kit::layers::{self, Layer};

// routing, in nm: Metal1 runs vertically, Metal2 horizontally
pub const TRACK_WIDTH: i32 = 300;
pub const TRACK_PITCH: i32 = 560;
pub const TRACK_END: i32 = 150;
pub const VIA: i32 = 190;
pub const PAD_HEIGHT: i32 = 290;
pub const PAD_LEAST: i32 = 210;
pub const STUB_MOST: i32 = 300;
pub const CLEARANCE: i32 = 450;
pub const CHANNEL_LEAST: i32 = 1500;

/// Which channel a pin is wired to: the one above its row or the one below.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Up,
    Down,
}

/// Metal1 of a terminal, where a vertical stub starts. A pin with `via` is left by a Via1 at
/// its centre and a Metal2 wire instead, which only a ring crossing draws.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
    pub side: Side,
    pub via: bool,
}

impl Pin {
    pub fn new(net: &str, rect: Rect, side: Side) -> Pin {
        Pin { net: net.to_string(), rect, side, via: false }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
        Shape { layer, rect, net: net.map(str::to_string) }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub leaf: String,
    pub at: Transform,
}

/// Leaves and own shapes that move together: one device, one tie or one serpentine.
#[derive(Debug, Clone)]
pub struct Item {
    pub name: String,
    pub instances: Vec<Placed>,
    pub shapes: Vec<Shape>,
    /// leaf metal whose net is known, for the spacing check only
    pub wires: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub footprint: Rect,
    /// the gate fingers of each transistor in the item by instance name, whose centre is the
    /// device's centroid
    pub channels: Vec<(String, Rect)>,
    /// named rectangles that move with the item, such as the Kelvin head and terminals
    pub marks: Vec<(String, Rect)>,
    /// guard rings drawn around the item
    pub rings: Vec<Ring>,
}

/// Marks of a Kelvin connection: the head contact, and the terminals of its force and sense wires.
pub const MARK_HEAD: &str = "kelvin:head";
pub const MARK_FORCE: &str = "kelvin:force";
pub const MARK_SENSE: &str = "kelvin:sense";

impl Item {
    pub fn moved(mut self, dx: i32, dy: i32) -> Item {
        for placed in &mut self.instances {
            placed.at = placed.at.moved(dx, dy);
        }
        for shape in self.shapes.iter_mut().chain(self.wires.iter_mut()) {
            shape.rect = shape.rect.moved(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.moved(dx, dy);
        }
        self.footprint = self.footprint.moved(dx, dy);
        for (_, rect) in self.channels.iter_mut().chain(self.marks.iter_mut()) {
            *rect = rect.moved(dx, dy);
        }
        for ring in &mut self.rings {
            *ring = ring.moved(dx, dy);
        }
        self
    }
}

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

    pub fn implant_half(&self) -> i32 {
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

pub fn grow(rect: &Rect, by: i32) -> Rect {
    Rect::new(rect.x0 - by, rect.y0 - by, rect.x1 + by, rect.y1 + by)
}

// top, bottom, left and right of a band `half` either side of the centre line
pub fn sides(c: &Rect, half: i32) -> [Rect; 4] {
    [
        Rect::new(c.x0 - half, c.y1 - half, c.x1 + half, c.y1 + half),
        Rect::new(c.x0 - half, c.y0 - half, c.x1 + half, c.y0 + half),
        Rect::new(c.x0 - half, c.y0 - half, c.x0 + half, c.y1 + half),
        Rect::new(c.x1 - half, c.y0 - half, c.x1 + half, c.y1 + half),
    ]
}


#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn ring(tie: Tie, centre: Rect) -> Ring {
        Ring { name: "r".into(), guards: "g".into(), tie, net: "VSS".into(), centre }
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
}
