use super::geometry::{bounding, snap, Rect, Transform};
use super::import::LeafCell;
use super::item::{Item, Pin, Placed, Shape, Side, MARK_HEAD, PAD_HEIGHT, TRACK_END, TRACK_PITCH, TRACK_WIDTH, VIA};
use crate::kit::layers::{self, Layer, M1_SPACE};
use crate::kit::GRID_NM;
use crate::netlist::{Cap, Circuit, Device, Instance, Mos, Net, Res};

// gate contact, in nm
const CONT: i32 = 160;
const POLY_ENCLOSURE: i32 = 70;
const M1_ENDCAP: i32 = 50;

// placement, in nm
pub const ITEM_GAP: i32 = 500;
pub const TIE_RUN: i32 = 10_000;
const SEGMENT_GAP: i32 = 300;
const DUMMY_JOG: i32 = 1000;
const JOG_PIN: i32 = 300;
const GRID: i32 = GRID_NM as i32;
// a subcell's port pads sit this far above its outline, each tall enough for the least
// Metal2 area of 0.144 um2
const LAND_GAP: i32 = 600;
const LAND_HEIGHT: i32 = 500;

// a MIM's via stacks: 6 by 6 cuts at the pitch that arrays over 3 by 3 need (V1.b1, Vn.b1)
// on 3 um pads, 4 by 4 TopVia1 on a Metal5 island that encloses them by 0.23 um (TV1.c) under
// a TopMetal1 strap that encloses them by 0.53 um (TV1.d), and the stacks 1 um clear of the
// Metal5 plate (M5.e asks 0.24 um, which the kit's deck does not catch between two wide shapes)
const STACK: i32 = 3000;
const STACK_VIAS: i32 = 6;
const STACK_VIA_PITCH: i32 = 480;
const TOP_VIA: i32 = 420;
const TOP_VIA_PITCH: i32 = 840;
const TOP_VIAS: i32 = 4;
const ISLAND: i32 = 3400;
const STRAP: i32 = 4000;
const STACK_GAP: i32 = 1000;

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
            Pin::new(net.name(), *strip, Side::Down)
        })
        .collect();
    pins.push(Pin::new(gate, pad, Side::Up));

    Ok(Item {
        name: device.name.clone(),
        instances: vec![Placed { leaf: cell.name.clone(), at: Transform::shift(0, 0) }],
        footprint: cell.bbox().union(&bar).union(&pad),
        shapes,
        wires: Vec::new(),
        pins,
        channels: bounding(&fingers).map(|c| (device.name.clone(), c)).into_iter().collect(),
        marks: Vec::new(),
        rings: Vec::new(),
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
        pins: vec![Pin::new(net, rect, Side::Down)],
        footprint: cell.bbox(),
        channels: Vec::new(),
        marks: Vec::new(),
        rings: Vec::new(),
    })
}

/// One resistor segment of a chain, with the nets on its two ends.
#[derive(Debug, Clone)]
pub struct Link<'a> {
    pub device: &'a Res,
    pub from: Net,
    pub to: Net,
}

/// The rppd segments of `circuit` in series from net `start`, up to the first net that joins
/// anything but the two links beside it.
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
            .map(|d| d.nets().into_iter().filter(|n| *n == net).count())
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
    Ok(links)
}

/// The chain as a serpentine of segments turned on their side and stacked at one pitch, the
/// first on top. Straps alternate between the right and the left ends, the first link's free
/// end is wired up and the last one's down. With `dummy` a segment of the same leaf is added
/// above and below the chain, both heads wired to that net. With `sense` the first head is also
/// left by a Via1 on the wire of that name, a Kelvin sense wire, and is marked MARK_HEAD.
pub fn serpentine(links: &[Link], cell: &LeafCell, dummy: Option<&str>, sense: Option<&str>) -> Result<Item, String> {
    if let Some(bent) = links.iter().find(|l| l.device.bends != 0) {
        return Err(format!(
            "{} has b={}, the serpentine takes straight segments",
            bent.device.name, bent.device.bends
        ));
    }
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
    if !(left.x1 <= body.x0 && body.x1 <= right.x0) {
        return Err(format!("leaf {} does not have its Metal1 heads at the two ends of its body", cell.name));
    }
    let outline = bounding(shapes.iter().map(|(_, r)| r)).expect("a leaf holds at least one box");
    let pitch = body.height() + SEGMENT_GAP;
    let last = links.len() - 1;
    let below = usize::from(dummy.is_some());

    let mut item = Item {
        name: format!("{}..{}", links[0].device.name, links[last].device.name),
        instances: Vec::new(),
        shapes: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        footprint: outline.moved(-outline.x0, -outline.y0),
        channels: Vec::new(),
        marks: Vec::new(),
        rings: Vec::new(),
    };
    let mut place = |level: usize| {
        let (dx, dy) = (-outline.x0, level as i32 * pitch - outline.y0);
        item.instances.push(Placed { leaf: cell.name.clone(), at: turn.moved(dx, dy) });
        item.footprint = item.footprint.union(&outline.moved(dx, dy));
        (left.moved(dx, dy), right.moved(dx, dy))
    };
    let mut ends: Vec<(Rect, Rect)> = Vec::new();
    for k in 0..links.len() {
        let (l, r) = place(below + last - k);
        // even links run left to right, odd ones back
        ends.push(if k % 2 == 0 { (l, r) } else { (r, l) });
    }
    let dummies = dummy.map(|net| (net, place(0), place(below + last + 1)));
    for (k, link) in links.iter().enumerate() {
        item.wires.push(Shape::new(layers::METAL1, ends[k].0, Some(link.from.name())));
        item.wires.push(Shape::new(layers::METAL1, ends[k].1, Some(link.to.name())));
    }
    for k in 0..last {
        let strap = ends[k].1.union(&ends[k + 1].0);
        item.shapes.push(Shape::new(layers::METAL1, strap, Some(links[k].to.name())));
    }

    let first = links[0].from.name();
    let head = ends[0].0;
    let (tail, end) = (ends[last].1, links[last].to.name());
    let (mut top_pin, mut bottom_pin) = (head, tail);
    // a head sideways by a jog that only abuts it, so that a sense wire that leaves the head by
    // a via meets it at the head alone; the jog's far end is where the head is wired
    let mut lead = |head: Rect, net: &str| {
        let jog = if head.x0 < body.x0 - outline.x0 {
            Rect::new(head.x0 - DUMMY_JOG, head.y0, head.x0, head.y1)
        } else {
            Rect::new(head.x1, head.y0, head.x1 + DUMMY_JOG, head.y1)
        };
        item.shapes.push(Shape::new(layers::METAL1, jog, Some(net)));
        item.footprint = item.footprint.union(&jog);
        if jog.x1 == head.x0 {
            Rect::new(jog.x0, jog.y0, jog.x0 + JOG_PIN, jog.y1)
        } else {
            Rect::new(jog.x1 - JOG_PIN, jog.y0, jog.x1, jog.y1)
        }
    };
    if let Some((net, (low_left, low_right), (high_left, high_right))) = dummies {
        // the dummies sit right above the first head and right below the last, so the first
        // is led out before it is wired up, and the last too unless it is on the dummies' net
        top_pin = lead(head, first);
        if end != net {
            bottom_pin = lead(tail, end);
        }
        for (head, side) in [(low_left, Side::Down), (low_right, Side::Down), (high_left, Side::Up), (high_right, Side::Up)] {
            item.wires.push(Shape::new(layers::METAL1, head, Some(net)));
            item.pins.push(Pin::new(net, head, side));
        }
    }
    if let Some(sense) = sense {
        if dummy.is_none() {
            return Err(format!("the Kelvin head of {} needs the dummy segments, which lead its force wire out", item.name));
        }
        item.pins.push(Pin { via: true, ..Pin::new(sense, head, Side::Up) });
        item.marks.push((MARK_HEAD.to_string(), head));
    }
    item.pins.push(Pin::new(first, top_pin, Side::Up));
    item.pins.push(Pin::new(end, bottom_pin, Side::Down));
    Ok(item)
}

/// Items side by side, ITEM_GAP apart, on one baseline, with no ties between them.
pub fn line(items: Vec<Item>) -> Vec<Item> {
    let mut placed = Vec::new();
    let mut x = 0;
    for item in items {
        put(item, &mut placed, &mut x);
    }
    placed
}

/// The top cell `cell` of another circuit, placed whole for `instance`. Each port is brought up
/// from a Via2 on one of its Metal2 `pins` (in the cell's own nm, by port name) on a Metal3
/// column to a pad just above `bbox`, where a Via2 and a Via1 take it down to Metal1. The
/// columns keep the track pitch, so that the pads above the cell do not meet.
pub fn instance(instance: &Instance, cell: &str, bbox: Rect, pins: &[(String, Rect)]) -> Result<Item, String> {
    let land = bbox.y1 + LAND_GAP + LAND_HEIGHT / 2;
    let mut columns: Vec<i32> = Vec::new();
    let mut item = Item {
        name: instance.name.clone(),
        instances: vec![Placed { leaf: cell.to_string(), at: Transform::shift(0, 0) }],
        shapes: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        footprint: bbox,
        channels: Vec::new(),
        marks: Vec::new(),
        rings: Vec::new(),
    };
    if instance.pins.len() != instance.cell.ports.len() {
        return Err(format!("{} has {} pins for the {} ports of {cell}", instance.name, instance.pins.len(), instance.cell.ports.len()));
    }
    for (port, net) in instance.cell.ports.iter().zip(&instance.pins) {
        let mut tracks: Vec<&Rect> = pins.iter().filter(|(name, _)| name == port.name()).map(|(_, r)| r).collect();
        if tracks.is_empty() {
            return Err(format!("port {} of {cell} has no Metal2 pin", port.name()));
        }
        // the track nearest the top gives the shortest column
        tracks.sort_by_key(|r| -r.y1);
        let free = |x: i32| columns.iter().all(|c| (c - x).abs() >= TRACK_PITCH);
        let found = tracks.iter().find_map(|track| {
            let (low, high) = (track.x0 + TRACK_END, track.x1 - TRACK_END);
            (0..).map(|k| snap(low) + k * GRID).take_while(|x| *x <= high).find(|x| free(*x)).map(|x| (x, *track))
        });
        let Some((x, track)) = found else {
            return Err(format!("port {} of {cell} has no free column on its Metal2 pins", port.name()));
        };
        columns.push(x);
        let y = track.centre_y();
        let wire = Some(net.name());
        item.shapes.push(Shape::new(layers::VIA2, Rect::centred(x, y, VIA, VIA), None));
        let column = Rect::new(x - TRACK_WIDTH / 2, y - PAD_HEIGHT / 2, x + TRACK_WIDTH / 2, land + LAND_HEIGHT / 2);
        item.shapes.push(Shape::new(layers::METAL3, column, wire));
        let pad = Rect::centred(x, land, TRACK_WIDTH, LAND_HEIGHT);
        item.shapes.push(Shape::new(layers::VIA2, Rect::centred(x, land, VIA, VIA), None));
        item.shapes.push(Shape::new(layers::METAL2, pad, wire));
        item.shapes.push(Shape::new(layers::VIA1, Rect::centred(x, land, VIA, VIA), None));
        item.shapes.push(Shape::new(layers::METAL1, pad, wire));
        item.footprint = item.footprint.union(&pad);
        item.pins.push(Pin::new(net.name(), pad, Side::Up));
    }
    Ok(item)
}

/// A MIM capacitor with both plates brought down to Metal1 pads above it: the top plate
/// (TopMetal1) through a strap at its left end onto a Metal5 island of its own, the bottom
/// plate (Metal5) through a tab at its right end. Each stack has a pad on every metal from
/// Metal1 up, joined by arrays of vias.
pub fn mim(cap: &Cap, cell: &LeafCell) -> Result<Item, String> {
    let one = |layer: Layer, what: &str| {
        bounding(&cell.on(layer)).ok_or_else(|| format!("{}: leaf {} has no {what}", cap.name, cell.name))
    };
    let (plate, top) = (one(layers::METAL5, "Metal5 plate")?, one(layers::TOPMETAL1, "TopMetal1 plate")?);
    let y = plate.y1 + STACK_GAP + ISLAND / 2;
    let (left, right) = (top.x0 + STRAP / 2, plate.x1 - STACK / 2);
    let mut item = Item {
        name: cap.name.clone(),
        instances: vec![Placed { leaf: cell.name.clone(), at: Transform::shift(0, 0) }],
        shapes: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        footprint: cell.bbox(),
        channels: Vec::new(),
        marks: Vec::new(),
        rings: Vec::new(),
    };

    // top plate: a TopMetal1 strap over the plate's edge onto its own Metal5 island
    let wire = Some(cap.top.name());
    let strap = Rect::new(left - STRAP / 2, top.y1 - STRAP, left + STRAP / 2, y + STRAP / 2);
    item.shapes.push(Shape::new(layers::TOPMETAL1, strap, wire));
    item.shapes.push(Shape::new(layers::METAL5, Rect::centred(left, y, ISLAND, ISLAND), wire));
    item.shapes.extend(array(layers::TOPVIA1, left, y, TOP_VIA, TOP_VIA_PITCH, TOP_VIAS));
    item.shapes.extend(via_stack(left, y, wire));

    // bottom plate: a Metal5 tab up from the plate
    let bottom = Some(cap.bottom.name());
    let tab = Rect::new(right - STACK / 2, plate.y1 - STACK / 2, right + STACK / 2, y + STACK / 2);
    item.shapes.push(Shape::new(layers::METAL5, tab, bottom));
    item.shapes.extend(via_stack(right, y, bottom));

    for (x, net) in [(left, cap.top.name()), (right, cap.bottom.name())] {
        let pad = Rect::centred(x, y, STACK, STACK);
        item.footprint = item.footprint.union(&pad).union(&strap);
        item.pins.push(Pin::new(net, pad, Side::Up));
    }
    Ok(item)
}

// square pads on Metal1 to Metal4 at (x, y), and on Metal5 where a plate's tab or island does
// not cover it, each pair joined by an array of vias
fn via_stack(x: i32, y: i32, net: Option<&str>) -> Vec<Shape> {
    let pad = Rect::centred(x, y, STACK, STACK);
    let mut shapes: Vec<Shape> = [layers::METAL1, layers::METAL2, layers::METAL3, layers::METAL4]
        .into_iter()
        .map(|layer| Shape::new(layer, pad, net))
        .collect();
    for via in [layers::VIA1, layers::VIA2, layers::VIA3, layers::VIA4] {
        shapes.extend(array(via, x, y, VIA, STACK_VIA_PITCH, STACK_VIAS));
    }
    shapes
}

// `count` by `count` cuts of `size` at `pitch`, centred on (x, y)
fn array(layer: Layer, x: i32, y: i32, size: i32, pitch: i32, count: i32) -> Vec<Shape> {
    let first = -(count - 1) * pitch / 2;
    let mut cuts = Vec::new();
    for i in 0..count {
        for j in 0..count {
            cuts.push(Shape::new(layer, Rect::centred(x + first + i * pitch, y + first + j * pitch, size, size), None));
        }
    }
    cuts
}

/// Items side by side, ITEM_GAP apart, merged into one item named `name`. Their channels are
/// centred on one line, so that devices of different heights share a centroid.
pub fn merge(name: &str, items: Vec<Item>) -> Result<Item, String> {
    let mut placed: Vec<Item> = Vec::new();
    let mut x = 0;
    for item in items {
        put(item, &mut placed, &mut x);
    }
    centre_channels(&mut placed);
    let footprint = bounding(placed.iter().map(|item| &item.footprint)).ok_or_else(|| format!("{name} holds no item"))?;
    let mut merged = Item {
        name: name.to_string(),
        instances: Vec::new(),
        shapes: Vec::new(),
        wires: Vec::new(),
        pins: Vec::new(),
        footprint,
        channels: Vec::new(),
        marks: Vec::new(),
        rings: Vec::new(),
    };
    for item in placed {
        merged.instances.extend(item.instances);
        merged.shapes.extend(item.shapes);
        merged.wires.extend(item.wires);
        merged.pins.extend(item.pins);
        merged.channels.extend(item.channels);
        merged.marks.extend(item.marks);
        merged.rings.extend(item.rings);
    }
    Ok(merged)
}

/// A row of items on one baseline, left to right, with a tie at each end and one after every
/// TIE_RUN of items.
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

// lifts every item so that its channel centre meets the highest one
fn centre_channels(items: &mut [Item]) {
    let centre = |item: &Item| item.channels.first().map(|(_, c)| c.y0 + c.y1);
    let Some(top) = items.iter().filter_map(centre).max() else { return };
    for item in items.iter_mut() {
        if let Some(twice) = centre(item) {
            let lift = snap((top - twice) / 2);
            *item = item.clone().moved(0, lift);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{MosPins, NWell, Nmos, PSub, Rail, ResPins, Rppd};

    fn block(name: &str, width: i32, height: i32) -> Item {
        Item {
            name: name.to_string(),
            instances: Vec::new(),
            shapes: Vec::new(),
            wires: Vec::new(),
            pins: vec![Pin::new("A", Rect::new(100, 200, 260, height), Side::Down)],
            footprint: Rect::new(-50, -300, width - 50, height - 300),
            channels: Vec::new(),
            marks: Vec::new(),
        rings: Vec::new(),
        }
    }

    fn tie_block(_: usize) -> Result<Item, String> {
        Ok(block("tie", 1000, 1000))
    }

    fn buffer() -> Instance {
        let (a, y) = (Net::new("A"), Net::new("Y"));
        let vss: Rail<PSub> = Rail::new("VSS");
        let cell = Circuit::new("buf", &[&a, &y, vss.net()]);
        Instance { name: "X1".into(), cell, pins: vec![Net::new("IN"), Net::new("OUT"), Net::new("VSS")] }
    }

    #[test]
    fn a_subcell_brings_each_port_up_to_its_own_pad_above_it() {
        let bbox = Rect::new(0, 0, 20_000, 10_000);
        // A and Y share one stretch of x, so Y moves one pitch along; VSS takes its upper track
        let pins: Vec<(String, Rect)> = vec![
            ("A".into(), Rect::new(1000, 2000, 4000, 2300)),
            ("Y".into(), Rect::new(1000, 5000, 4000, 5300)),
            ("VSS".into(), Rect::new(0, 500, 20_000, 800)),
            ("VSS".into(), Rect::new(8000, 9000, 9000, 9300)),
        ];
        let item = instance(&buffer(), "buf", bbox, &pins).unwrap();
        let nets: Vec<&str> = item.pins.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(nets, ["IN", "OUT", "VSS"]);
        let xs: Vec<i32> = item.pins.iter().map(|p| p.rect.centre_x()).collect();
        assert_eq!(xs, [1000 + TRACK_END, 1000 + TRACK_END + TRACK_PITCH, 8000 + TRACK_END]);
        assert!(item.pins.iter().all(|p| p.side == Side::Up && p.rect.y0 > bbox.y1));
        let columns: Vec<Rect> = item.shapes.iter().filter(|s| s.layer == layers::METAL3).map(|s| s.rect).collect();
        assert_eq!(columns.len(), 3);
        assert!(columns[2].y0 < 9150 && columns[2].y1 > bbox.y1, "{:?}", columns[2]);
        let pads = item.shapes.iter().filter(|s| s.layer == layers::METAL2).map(|s| s.rect);
        assert!(pads.clone().all(|r| r.width() * r.height() >= 144_000), "M2.d");
    }

    #[test]
    fn a_subcell_port_without_a_pin_or_a_free_column_fails() {
        let bbox = Rect::new(0, 0, 20_000, 10_000);
        let pins: Vec<(String, Rect)> = vec![("A".into(), Rect::new(1000, 2000, 4000, 2300))];
        let err = instance(&buffer(), "buf", bbox, &pins).unwrap_err();
        assert!(err.contains("port Y of buf has no Metal2 pin"), "{err}");
        let narrow: Vec<(String, Rect)> = ["A", "Y", "VSS"].iter().map(|n| (n.to_string(), Rect::new(1000, 2000, 1400, 2300))).collect();
        let err = instance(&buffer(), "buf", bbox, &narrow).unwrap_err();
        assert!(err.contains("port Y of buf has no free column"), "{err}");
    }

    #[test]
    fn a_mim_leaf_without_its_plates_fails() {
        let (top, bottom) = (Net::new("T"), Net::new("B"));
        let cap = Cap { name: "C1".into(), top, bottom, w_nm: 10_000, l_nm: 10_000 };
        let cell = LeafCell { name: "cmim_bare".into(), shapes: vec![(layers::METAL5, Rect::new(0, 0, 11_200, 11_200))], elements: Vec::new() };
        assert!(mim(&cap, &cell).unwrap_err().contains("has no TopMetal1 plate"));
        let mut whole = cell.clone();
        whole.shapes.push((layers::TOPMETAL1, Rect::new(1065, 1065, 10_135, 10_135)));
        let item = mim(&cap, &whole).unwrap();
        let nets: Vec<&str> = item.pins.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(nets, ["T", "B"]);
        assert!(item.pins[0].rect.centre_x() < item.pins[1].rect.centre_x());
    }

    #[test]
    fn row_sits_on_one_baseline_and_keeps_the_tallest_item() {
        for order in [[("low", 3000), ("tall", 9000)], [("tall", 9000), ("low", 3000)]] {
            let items = order.iter().map(|(name, height)| block(name, 2000, *height)).collect();
            let row = row(items, &tie_block).unwrap();
            assert!(row.iter().all(|item| item.footprint.y0 == 0));
            let outline = bounding(row.iter().map(|item| &item.footprint)).unwrap();
            assert_eq!(outline.height(), 9000, "{order:?}");
            for pair in row.windows(2) {
                assert_eq!(pair[1].footprint.x0 - pair[0].footprint.x1, ITEM_GAP);
            }
        }
    }

    #[test]
    fn long_rows_get_ties_between_devices() {
        let items: Vec<Item> = (0..6).map(|i| block(&format!("d{i}"), 4000, 1000)).collect();
        let row = row(items, &tie_block).unwrap();
        let names: Vec<&str> = row.iter().map(|item| item.name.as_str()).collect();
        assert_eq!(names, ["tie", "d0", "d1", "d2", "tie", "d3", "d4", "d5", "tie"]);
        let short = row_of_two();
        assert_eq!(short, ["tie", "d0", "d1", "tie"]);
    }

    fn row_of_two() -> Vec<String> {
        let items: Vec<Item> = (0..2).map(|i| block(&format!("d{i}"), 1000, 1000)).collect();
        row(items, &tie_block).unwrap().into_iter().map(|item| item.name).collect()
    }

    fn ladder(extra: bool) -> Circuit {
        let (top, a, b, tap) = (Net::new("TOP"), Net::new("A"), Net::new("B"), Net::new("TAP"));
        let vss: Rail<PSub> = Rail::new("VSS");
        let vdd: Rail<NWell> = Rail::new("VDD");
        let mut c = Circuit::new("ladder", &[vdd.net(), vss.net(), &top]);
        c.add(Rppd::<500, 2000, 0>::new("R1", ResPins { p: &top, n: &a, b: &vss }));
        c.add(Rppd::<500, 2000, 0>::new("R2", ResPins { p: &b, n: &a, b: &vss }));
        c.add(Rppd::<500, 2000, 0>::new("R3", ResPins { p: &b, n: vss.net(), b: &vss }));
        if extra {
            c.add(Rppd::<500, 2000, 0>::new("R4", ResPins { p: &a, n: &tap, b: &vss }));
        }
        c.add(Nmos::<1000, 1000, 1>::new("M1", MosPins { d: &top, g: &top, s: vss.net(), b: &vss }));
        c
    }

    #[test]
    fn chain_follows_the_series_nets_whichever_way_a_segment_points() {
        let c = ladder(false);
        let links = chain(&c, "TOP").unwrap();
        let walk: Vec<(&str, &str, &str)> =
            links.iter().map(|l| (l.device.name.as_str(), l.from.name(), l.to.name())).collect();
        assert_eq!(walk, [("R1", "TOP", "A"), ("R2", "A", "B"), ("R3", "B", "VSS")]);
    }

    #[test]
    fn serpentine_takes_only_straight_segments() {
        let (top, a) = (Net::new("TOP"), Net::new("A"));
        let vss: Rail<PSub> = Rail::new("VSS");
        let mut c = Circuit::new("bent", &[vss.net(), &top]);
        c.add(Rppd::<500, 2000, 1>::new("R1", ResPins { p: &top, n: &a, b: &vss }));
        c.add(Rppd::<500, 2000, 1>::new("R2", ResPins { p: &a, n: vss.net(), b: &vss }));
        let cell = LeafCell {
            name: "rppd_bent".into(),
            shapes: vec![(layers::POLYRES, Rect::new(0, 0, 500, 2000))],
            elements: Vec::new(),
        };
        let err = serpentine(&chain(&c, "TOP").unwrap(), &cell, None, None).unwrap_err();
        assert!(err.contains("R1 has b=1"), "{err}");
    }

    #[test]
    fn chain_refuses_a_branch_and_a_missing_start_and_ends_at_a_tap() {
        let (top, a) = (Net::new("TOP"), Net::new("A"));
        let vss: Rail<PSub> = Rail::new("VSS");
        let mut fork = Circuit::new("fork", &[vss.net(), &top]);
        fork.add(Rppd::<500, 2000, 0>::new("R1", ResPins { p: &top, n: &a, b: &vss }));
        fork.add(Rppd::<500, 2000, 0>::new("R2", ResPins { p: &top, n: vss.net(), b: &vss }));
        let err = chain(&fork, "TOP").unwrap_err();
        assert!(err.contains("net TOP joins 2 rppd segments"), "{err}");
        let stops: Vec<String> = chain(&ladder(true), "TOP").unwrap().iter().map(|l| l.device.name.clone()).collect();
        assert_eq!(stops, ["R1"], "a net that joins three segments ends the chain");
        let err = chain(&ladder(false), "NOWHERE").unwrap_err();
        assert!(err.contains("no rppd starts at net NOWHERE"), "{err}");
    }

    fn unit(name: &str, width: i32, channel_low: i32, channel_high: i32) -> Item {
        Item { channels: vec![(name.to_string(), Rect::new(0, channel_low, 100, channel_high))], ..block(name, width, 3000) }
    }

    #[test]
    fn merged_channels_share_one_centre_line_in_either_order() {
        for heights in [[(500, 1500), (200, 3200)], [(200, 3200), (500, 1500)]] {
            let items = heights.iter().enumerate().map(|(i, (low, high))| unit(&format!("u{i}"), 2000, *low, *high)).collect();
            let merged = merge("g", items).unwrap();
            let centres: Vec<i32> = merged.channels.iter().map(|(_, c)| c.y0 + c.y1).collect();
            assert_eq!(centres.len(), 2);
            assert!((centres[0] - centres[1]).abs() <= 2 * crate::kit::GRID_NM as i32, "{centres:?}");
            assert_eq!(merged.pins.len(), 2);
            assert_eq!(merged.footprint.width(), 2 * 2000 + ITEM_GAP);
        }
        assert!(merge("none", Vec::new()).unwrap_err().contains("none holds no item"));
    }
}
