use super::geometry::{bounding, snap, Rect, Transform};
use super::import::LeafCell;
use crate::kit::layers::{self, Layer};
use crate::netlist::{Circuit, Device, Mos, Net, Res};

// gate contact, in nm
const CONT: i32 = 160;
const POLY_ENCLOSURE: i32 = 70;
const M1_ENDCAP: i32 = 50;
const M1_SPACE: i32 = 180;

// placement, in nm
pub const ITEM_GAP: i32 = 500;
pub const TIE_RUN: i32 = 10_000;
const SEGMENT_GAP: i32 = 300;

/// Which channel a pin is wired to: the one above its row or the one below.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Up,
    Down,
}

/// Metal1 of a terminal, where a vertical stub starts.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
    pub side: Side,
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
}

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
        self
    }
}

/// A transistor with fingers upright, source and drain wired down and the gate wired up
/// through a poly bar over the fingers.
pub fn mos(device: &Mos, cell: &LeafCell) -> Result<Item, String> {
    let strips = cell.on(layers::METAL1);
    let fingers = cell.on(layers::GATPOLY);
    let count = device.nf as usize;
    if strips.len() != count + 1 || fingers.len() != count {
        return Err(format!(
            "{}: leaf {} has {} Metal1 strips and {} gates, expected {} and {count}",
            device.name,
            cell.name,
            strips.len(),
            fingers.len(),
            count + 1
        ));
    }
    let poly_top = fingers.iter().map(|r| r.y1).max().unwrap_or_default();
    let strip_top = strips.iter().map(|r| r.y1).max().unwrap_or_default();

    // gate bar and contact
    let least = CONT + 2 * POLY_ENCLOSURE;
    let (mut x0, mut x1) = (fingers[0].x0, fingers[count - 1].x1);
    if x1 - x0 < least {
        x0 = snap((x0 + x1) / 2 - least / 2);
        x1 = x0 + least;
    }
    let x = snap((x0 + x1) / 2);
    let y = (poly_top + POLY_ENCLOSURE + CONT / 2).max(strip_top + M1_SPACE + M1_ENDCAP + CONT / 2);
    let gate = device.g.name();
    let bar = Rect::new(x0, poly_top, x1, y + CONT / 2 + POLY_ENCLOSURE);
    let pad = Rect::centred(x, y, CONT, CONT + 2 * M1_ENDCAP);
    let shapes = vec![
        Shape::new(layers::GATPOLY, bar, Some(gate)),
        Shape::new(layers::CONT, Rect::centred(x, y, CONT, CONT), None),
        Shape::new(layers::METAL1, pad, Some(gate)),
    ];

    let mut pins: Vec<Pin> = strips
        .iter()
        .enumerate()
        .map(|(i, strip)| {
            let net = if i % 2 == 0 { &device.s } else { &device.d };
            Pin { net: net.name().to_string(), rect: *strip, side: Side::Down }
        })
        .collect();
    pins.push(Pin { net: gate.to_string(), rect: pad, side: Side::Up });

    Ok(Item {
        name: device.name.clone(),
        instances: vec![Placed { leaf: cell.name.clone(), at: Transform::shift(0, 0) }],
        footprint: cell.bbox().union(&bar).union(&pad),
        shapes,
        wires: Vec::new(),
        pins,
    })
}

/// A substrate or well tie, wired down to `net`.
pub fn tie(name: &str, net: &str, cell: &LeafCell) -> Result<Item, String> {
    let metal = cell.on(layers::METAL1);
    let rect = bounding(&metal).ok_or_else(|| format!("leaf {} has no Metal1", cell.name))?;
    Ok(Item {
        name: name.to_string(),
        instances: vec![Placed { leaf: cell.name.clone(), at: Transform::shift(0, 0) }],
        shapes: Vec::new(),
        wires: metal.iter().map(|r| Shape::new(layers::METAL1, *r, Some(net))).collect(),
        pins: vec![Pin { net: net.to_string(), rect, side: Side::Down }],
        footprint: cell.bbox(),
    })
}

/// One resistor segment of a chain, with the nets on its two ends.
#[derive(Debug, Clone)]
pub struct Link<'a> {
    pub device: &'a Res,
    pub from: Net,
    pub to: Net,
}

/// Every rppd of `circuit` as one series chain from net `start`. A net between two links
/// must join exactly those two and nothing else.
pub fn chain<'a>(circuit: &'a Circuit, start: &str) -> Result<Vec<Link<'a>>, String> {
    let resistors: Vec<&Res> = circuit
        .devices
        .iter()
        .filter_map(|d| match d {
            Device::Res(r) => Some(r),
            _ => None,
        })
        .collect();
    let touches = |net: &Net| -> usize {
        circuit
            .devices
            .iter()
            .map(|d| match d {
                Device::Mos(m) => [&m.d, &m.g, &m.s].iter().filter(|n| **n == net).count(),
                Device::Res(r) => [&r.p, &r.n].iter().filter(|n| **n == net).count(),
            })
            .sum::<usize>()
            + circuit.ports.iter().filter(|p| *p == net).count()
    };

    let mut links: Vec<Link> = Vec::new();
    let mut net = Net::new(start);
    loop {
        let next: Vec<&&Res> = resistors
            .iter()
            .filter(|r| (r.p == net || r.n == net) && !links.iter().any(|l| l.device.name == r.name))
            .collect();
        let resistor = match next.as_slice() {
            [] if links.is_empty() => return Err(format!("no rppd starts at net {start}")),
            [] => break,
            [one] => **one,
            _ => {
                return Err(format!(
                    "net {} joins {} rppd segments, a serpentine needs a single chain",
                    net.name(),
                    next.len()
                ))
            }
        };
        let to = if resistor.p == net { resistor.n.clone() } else { resistor.p.clone() };
        links.push(Link { device: resistor, from: net.clone(), to: to.clone() });
        if touches(&to) != 2 {
            break;
        }
        net = to;
    }
    if let Some(left) = resistors.iter().find(|r| !links.iter().any(|l| l.device.name == r.name)) {
        return Err(format!("{} is not in the rppd chain from {start}", left.name));
    }
    Ok(links)
}

/// The chain as a serpentine of segments turned on their side and stacked, the first on top.
/// Straps alternate between the right and the left ends, the first link's free end is wired
/// up and the last one's down.
pub fn serpentine(links: &[Link], cell: &LeafCell) -> Result<Item, String> {
    let turn = Transform::turn(0, 0);
    let shapes: Vec<(Layer, Rect)> = cell.shapes.iter().map(|(layer, rect)| (*layer, turn.rect(rect))).collect();
    let body = match cell.on(layers::POLYRES).as_slice() {
        [one] => turn.rect(one),
        other => return Err(format!("leaf {} has {} PolyRes bodies, expected one", cell.name, other.len())),
    };
    let mut heads: Vec<Rect> = cell.on(layers::METAL1).iter().map(|r| turn.rect(r)).collect();
    heads.sort();
    let [left, right] = heads.as_slice() else {
        return Err(format!("leaf {} has {} Metal1 heads, expected two", cell.name, heads.len()));
    };
    let outline = bounding(shapes.iter().map(|(_, r)| r)).expect("a leaf holds at least one box");
    let pitch = body.height() + SEGMENT_GAP;
    let last = links.len() - 1;

    let mut item = Item {
        name: format!("{}..{}", links[0].device.name, links[last].device.name),
        instances: Vec::new(),
        shapes: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        footprint: outline.moved(-outline.x0, -outline.y0),
    };
    let mut ends: Vec<(Rect, Rect)> = Vec::new();
    for (k, link) in links.iter().enumerate() {
        let (dx, dy) = (-outline.x0, (last - k) as i32 * pitch - outline.y0);
        item.instances.push(Placed { leaf: cell.name.clone(), at: turn.moved(dx, dy) });
        item.footprint = item.footprint.union(&outline.moved(dx, dy));
        let (l, r) = (left.moved(dx, dy), right.moved(dx, dy));
        // even links run left to right, odd ones back
        let (entry, exit) = if k % 2 == 0 { (l, r) } else { (r, l) };
        item.wires.push(Shape::new(layers::METAL1, entry, Some(link.from.name())));
        item.wires.push(Shape::new(layers::METAL1, exit, Some(link.to.name())));
        ends.push((entry, exit));
    }
    for k in 0..last {
        let strap = ends[k].1.union(&ends[k + 1].0);
        item.shapes.push(Shape::new(layers::METAL1, strap, Some(links[k].to.name())));
    }
    item.pins.push(Pin { net: links[0].from.name().to_string(), rect: ends[0].0, side: Side::Up });
    item.pins.push(Pin { net: links[last].to.name().to_string(), rect: ends[last].1, side: Side::Down });
    Ok(item)
}

/// A row of items on one baseline, left to right, with a tie at each end and one after
/// every TIE_RUN of devices.
pub fn row(items: Vec<Item>, make_tie: &dyn Fn(usize) -> Result<Item, String>) -> Result<Vec<Item>, String> {
    let mut placed: Vec<Item> = Vec::new();
    let mut x = 0;
    let count = items.len();
    put(make_tie(0)?, &mut placed, &mut x);
    let mut since_tie = 0;
    for (i, item) in items.into_iter().enumerate() {
        let start = x;
        put(item, &mut placed, &mut x);
        since_tie += x - start;
        if since_tie > TIE_RUN && i + 1 < count {
            put(make_tie(placed.len())?, &mut placed, &mut x);
            since_tie = 0;
        }
    }
    put(make_tie(placed.len())?, &mut placed, &mut x);
    Ok(placed)
}

fn put(item: Item, placed: &mut Vec<Item>, x: &mut i32) {
    let (dx, dy) = (*x - item.footprint.x0, -item.footprint.y0);
    let item = item.moved(dx, dy);
    *x = item.footprint.x1 + ITEM_GAP;
    placed.push(item);
}
