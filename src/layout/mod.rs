use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use crate::kit::layers::{self, Layer};
use crate::kit::GRID_NM;
use crate::netlist::{Circuit, Device, Mos, MosKind};

pub mod flat;
pub mod geometry;
pub mod import;
pub mod item;
pub mod leaves;
pub mod place;
pub mod ring;
pub mod route;
pub mod write;

use flat::Kelvin;
use geometry::{bounding, Rect};
use import::LeafCell;
use leaves::Tie;
use item::{Item, Placed, Ring, Shape, MARK_FORCE, MARK_HEAD, MARK_SENSE};

// the cell's own rings lie this far outside everything else and outside each other
const OUTER_GAP: i32 = 600;

// the deck grows an nBuLay 1 um inside every wide NWell and merges it with the ntap1's own,
// and the NWell reaches 1 um past the row to keep each tap's nBuLay inside the grown one
const WELL_MARGIN: i32 = 1000;

/// A run of transistors within a row.
#[derive(Debug, Clone, PartialEq)]
pub enum Part {
    /// a matched group in this order, drawn as one block with a dummy at each end whose
    /// terminals all sit on the row's bulk net, inside a guard ring named `ring` of the row's
    /// tie diffusion on that net
    Matched { name: &'static str, order: Vec<String>, ring: &'static str },
    /// devices in this order, with ties between them where a row runs long
    Free(Vec<String>),
}

/// What goes into one row, listed from the top of the cell down.
#[derive(Debug, Clone)]
pub enum RowKind {
    /// transistors of one kind and one bulk
    Devices(Vec<Part>),
    /// every rppd, as one series chain starting at net `start`, with a dummy segment above and
    /// below on the bulk net, inside a p+ guard ring named `ring` that guards group `group`
    Serpentine { start: &'static str, group: &'static str, ring: &'static str },
    /// subcells and capacitors side by side, left to right
    Blocks(Vec<Block>),
}

/// A large part of a blocks row.
#[derive(Debug, Clone)]
pub enum Block {
    /// an instance of another circuit, drawn by that circuit's own recipe and placed as a
    /// subcell whose ports are brought out on Metal3
    Cell { device: &'static str, recipe: fn() -> Recipe },
    /// a MIM capacitor with a via stack from Metal2 to each plate
    Mim { device: &'static str },
}

impl Block {
    pub fn device(&self) -> &'static str {
        match self {
            Block::Cell { device, .. } | Block::Mim { device } => device,
        }
    }
}

/// A ring around the whole cell, on `net`.
#[derive(Debug, Clone, PartialEq)]
pub struct OuterRing {
    pub name: &'static str,
    pub tie: Tie,
    pub net: &'static str,
}

/// A net wired as a Kelvin connection at the head of the rppd chain: the terminals on `net` of the
/// `force` devices are wired to the head on one wire, those of the `sense` devices on another,
/// and the two meet only at the head's contact.
#[derive(Debug, Clone, PartialEq)]
pub struct KelvinNet {
    pub net: &'static str,
    pub force: Vec<&'static str>,
    pub sense: Vec<&'static str>,
}

/// The routing name of a Kelvin net's sense wire, which keeps its own tracks and spine.
pub fn sense_wire(net: &str) -> String {
    format!("{net}:sense")
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Power,
    Ground,
    Input,
    Output,
}

/// A block's layout recipe: its rows, the rings around the whole cell from the inside out, the
/// Kelvin connection, its port directions and the nets labelled in the top cell.
#[derive(Debug, Clone)]
pub struct Recipe {
    pub rows: Vec<RowKind>,
    pub outer: Vec<OuterRing>,
    pub kelvin: Option<KelvinNet>,
    pub directions: Vec<(&'static str, Direction)>,
    pub labels: Vec<&'static str>,
    /// nets on wide tracks whose tracks in neighbouring channels are joined by Metal3 straps
    /// across the rows between them, the RF nets of an amplifier
    pub straps: Vec<&'static str>,
    /// rings whose band is wired to the channel below at every terminal of its net that lands
    /// on it, where the devices' sources carry a signal current
    pub tied: Vec<&'static str>,
}

impl Recipe {
    /// Every matched group with its units in order.
    pub fn groups(&self) -> Vec<(&'static str, &[String])> {
        self.rows
            .iter()
            .flat_map(|row| match row {
                RowKind::Devices(parts) => parts.as_slice(),
                RowKind::Serpentine { .. } | RowKind::Blocks(_) => &[],
            })
            .filter_map(|part| match part {
                Part::Matched { name, order, .. } => Some((*name, order.as_slice())),
                Part::Free(_) => None,
            })
            .collect()
    }

    /// Every ring with what it guards: a group's name, or "cell" for the rings around the cell.
    pub fn rings(&self) -> Vec<(&'static str, &'static str)> {
        let mut rings = Vec::new();
        for row in &self.rows {
            match row {
                RowKind::Devices(parts) => rings.extend(parts.iter().filter_map(|part| match part {
                    Part::Matched { name, ring, .. } => Some((*ring, *name)),
                    Part::Free(_) => None,
                })),
                RowKind::Serpentine { group, ring, .. } => rings.push((*ring, *group)),
                RowKind::Blocks(_) => {}
            }
        }
        rings.extend(self.outer.iter().map(|ring| (ring.name, "cell")));
        rings
    }
}

/// What a ring must be: its diffusion, its rail and the devices it guards.
#[derive(Debug, Clone, PartialEq)]
pub struct RingSpec {
    pub name: &'static str,
    pub guards: &'static str,
    pub tie: Tie,
    pub net: String,
    pub devices: Vec<String>,
}

impl Recipe {
    /// Every ring of `rings()` with its diffusion, rail and devices from `circuit`: a group's
    /// ring ties to the group's bulk, in ntap for PMOS and ptap otherwise, and a ring around
    /// the cell guards every device.
    pub fn ring_specs(&self, circuit: &Circuit) -> Result<Vec<RingSpec>, String> {
        let mut specs = Vec::new();
        for row in &self.rows {
            match row {
                RowKind::Devices(parts) => {
                    for part in parts {
                        let Part::Matched { name, order, ring } = part else { continue };
                        let units: Vec<&Mos> = order.iter().map(|n| mos_named(circuit, n)).collect::<Result<_, _>>()?;
                        let first = units.first().ok_or_else(|| format!("the matched group {name} holds no device"))?;
                        let tie = if first.kind == MosKind::Pmos { Tie::Well } else { Tie::Substrate };
                        let net = one_bulk(units.iter().map(|m| m.b.name()), name)?;
                        specs.push(RingSpec { name: ring, guards: name, tie, net, devices: order.clone() });
                    }
                }
                RowKind::Serpentine { start, group, ring } => {
                    let links = place::chain(circuit, start)?;
                    let net = one_bulk(links.iter().map(|l| l.device.b.name()), group)?;
                    let devices = links.iter().map(|l| l.device.name.clone()).collect();
                    specs.push(RingSpec { name: ring, guards: group, tie: Tie::Substrate, net, devices });
                }
                RowKind::Blocks(_) => {}
            }
        }
        for outer in &self.outer {
            let devices = circuit.devices.iter().map(|d| d.name().to_string()).collect();
            specs.push(RingSpec { name: outer.name, guards: "cell", tie: outer.tie, net: outer.net.to_string(), devices });
        }
        Ok(specs)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i32,
    pub y: i32,
}

/// The top cell: leaf instances, own shapes and labels, with its lower left corner at the origin.
#[derive(Debug, Clone)]
pub struct Drawing {
    pub name: String,
    pub leaves: Vec<LeafCell>,
    /// the top cells of other circuits that this one places, each once
    pub subcells: Vec<Drawing>,
    pub instances: Vec<Placed>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<(String, Direction)>,
    pub bbox: Rect,
    /// the gate fingers of every placed transistor, dummies included, by instance name
    pub channels: Vec<(String, Rect)>,
    /// every guard ring, those of the groups first
    pub rings: Vec<Ring>,
    /// the Kelvin connection as drawn
    pub kelvin: Option<Kelvin>,
}

struct Leaves<'a> {
    folder: &'a Path,
    cells: HashMap<String, LeafCell>,
    order: Vec<String>,
}

impl Leaves<'_> {
    fn get(&mut self, name: &str) -> Result<LeafCell, String> {
        if !self.cells.contains_key(name) {
            let cell = import::read_leaf(self.folder, name)?;
            self.cells.insert(name.to_string(), cell);
            self.order.push(name.to_string());
        }
        Ok(self.cells[name].clone())
    }
}

fn one_bulk<'a>(nets: impl Iterator<Item = &'a str>, what: &str) -> Result<String, String> {
    let distinct: BTreeSet<&str> = nets.collect();
    match distinct.len() {
        1 => Ok(distinct.into_iter().next().unwrap().to_string()),
        0 => Err(format!("the {what} row is empty")),
        _ => Err(format!(
            "the {what} row has bulks on {}, a row takes one",
            distinct.into_iter().collect::<Vec<_>>().join(", ")
        )),
    }
}

fn mos_named<'a>(circuit: &'a Circuit, name: &str) -> Result<&'a Mos, String> {
    match circuit.device(name) {
        Some(Device::Mos(mos)) => Ok(mos),
        Some(_) => Err(format!("{name} in a transistor row of the recipe is not a transistor")),
        None => Err(format!("{name} of the recipe is not in {}", circuit.name)),
    }
}

// a dummy of the size of `like` with every terminal on its bulk
fn dummy_of(like: &Mos, name: String) -> Mos {
    let rail = like.b.clone();
    Mos { name, d: rail.clone(), g: rail.clone(), s: rail, ..like.clone() }
}

// marks the terminals of `item` on the Kelvin net, and moves those of a sense device to the sense wire
fn kelvin_terminals(item: &mut Item, kelvin: Option<&KelvinNet>) {
    let Some(k) = kelvin else { return };
    let device = device_of(&item.name);
    let (sense, force) = (k.sense.contains(&device), k.force.contains(&device));
    for pin in item.pins.iter_mut().filter(|pin| pin.net == k.net) {
        if sense {
            item.marks.push((MARK_SENSE.to_string(), pin.rect));
            pin.net = sense_wire(k.net);
        } else if force {
            item.marks.push((MARK_FORCE.to_string(), pin.rect));
        }
    }
    if sense {
        for shape in item.shapes.iter_mut().chain(item.wires.iter_mut()).filter(|s| s.net.as_deref() == Some(k.net)) {
            shape.net = Some(sense_wire(k.net));
        }
    }
}

fn build_row(
    kind: &RowKind,
    circuit: &Circuit,
    kelvin: Option<&KelvinNet>,
    leaves: &mut Leaves,
    placed: &mut Vec<String>,
) -> Result<(Vec<Item>, bool), String> {
    let (items, bulk, tie, what) = match kind {
        RowKind::Devices(parts) => {
            let mut items = Vec::new();
            let mut devices: Vec<&Mos> = Vec::new();
            let item = |device: &Mos, leaves: &mut Leaves| -> Result<Item, String> {
                let cell = leaves.get(&leaves::mos_leaf(device).name)?;
                let mut item = place::mos(device, &cell)?;
                kelvin_terminals(&mut item, kelvin);
                Ok(item)
            };
            let mut rings: Vec<(&str, &str, Item)> = Vec::new();
            for part in parts {
                match part {
                    Part::Matched { name, order, ring } => {
                        let units: Vec<&Mos> = order.iter().map(|n| mos_named(circuit, n)).collect::<Result<_, _>>()?;
                        let (Some(first), Some(last)) = (units.first(), units.last()) else {
                            return Err(format!("the matched group {name} holds no device"));
                        };
                        let mut group = vec![item(&dummy_of(first, format!("{name}_dummy1")), leaves)?];
                        for unit in &units {
                            group.push(item(unit, leaves)?);
                        }
                        group.push(item(&dummy_of(last, format!("{name}_dummy2")), leaves)?);
                        rings.push((ring, name, place::merge(name, group)?));
                        items.push(None);
                        devices.extend(units);
                    }
                    Part::Free(names) => {
                        for name in names {
                            let device = mos_named(circuit, name)?;
                            items.push(Some(item(device, leaves)?));
                            devices.push(device);
                        }
                    }
                }
            }
            let kinds: BTreeSet<&str> = devices.iter().map(|m| m.kind.model()).collect();
            let [what] = kinds.into_iter().collect::<Vec<_>>()[..] else {
                return Err("a transistor row must hold devices of one kind".to_string());
            };
            let bulk = one_bulk(devices.iter().map(|m| m.b.name()), what)?;
            placed.extend(devices.iter().map(|m| m.name.clone()));
            let tie = if devices[0].kind == MosKind::Pmos { Tie::Well } else { Tie::Substrate };
            let mut groups = rings.into_iter();
            let items = items
                .into_iter()
                .map(|item| match item {
                    Some(item) => Ok(item),
                    None => {
                        let (ring, name, group) = groups.next().expect("one group for each gap");
                        ring::enclose(group, ring, name, tie, &bulk)
                    }
                })
                .collect::<Result<Vec<Item>, String>>()?;
            (items, bulk, tie, what)
        }
        RowKind::Serpentine { start, group, ring } => {
            let links = place::chain(circuit, start)?;
            let names: BTreeSet<String> =
                links.iter().map(|l| leaves::res_leaf(l.device).name).collect();
            if names.len() != 1 {
                return Err(format!(
                    "the rppd chain from {start} mixes the leaves {}",
                    names.into_iter().collect::<Vec<_>>().join(", ")
                ));
            }
            let cell = leaves.get(names.first().unwrap())?;
            let bulk = one_bulk(links.iter().map(|l| l.device.b.name()), "rppd")?;
            placed.extend(links.iter().map(|l| l.device.name.clone()));
            let sense = kelvin.filter(|k| k.net == *start).map(|k| sense_wire(k.net));
            let serpentine = place::serpentine(&links, &cell, Some(&bulk), sense.as_deref())?;
            let enclosed = ring::enclose(serpentine, ring, group, Tie::Substrate, &bulk)?;
            (vec![enclosed], bulk, Tie::Substrate, "rppd")
        }
        RowKind::Blocks(_) => return Err("a blocks row has no devices of its own".to_string()),
    };
    let tie_cell = leaves.get(&tie.leaf().name)?;
    let row = place::row(items, &|n| place::tie(&format!("{what}_tie{n}"), &bulk, &tie_cell))?;
    Ok((row, tie == Tie::Well))
}

fn device_of(unit: &str) -> &str {
    unit.rsplit_once('_').map_or(unit, |(device, _)| device)
}

/// A one-row order of `units` units of each device in which every device's centroid falls on
/// the row centre: a half and its mirror image, around A B C C A B B C A for three devices
/// with an odd count. Unit names are DEVICE_N, counted from 1.
pub fn interleave(devices: &[&str], units: usize) -> Result<Vec<String>, String> {
    let mut count = vec![0usize; devices.len()];
    let mut name = |d: usize| {
        count[d] += 1;
        format!("{}_{}", devices[d], count[d])
    };
    let (middle, pairs) = match (units % 2, devices.len()) {
        (0, _) => (Vec::new(), units / 2),
        (1, 3) if units >= 3 => (vec![0, 1, 2, 2, 0, 1, 1, 2, 0], (units - 3) / 2),
        _ => return Err(format!("no one-row common-centroid order of {units} units for {} devices", devices.len())),
    };
    let half: Vec<usize> = (0..pairs).flat_map(|_| 0..devices.len()).collect();
    let order: Vec<usize> = half.iter().chain(&middle).chain(half.iter().rev()).copied().collect();
    Ok(order.into_iter().map(&mut name).collect())
}

/// How far each device's centroid lies from the centre of its matched group, in nm (x, y).
/// A device is the part of a unit's name before its last underscore, so MP1_2 is a unit of
/// MP1. The group centre is the centre of the channels of all its units.
pub fn centroid_offsets(channels: &[(String, Rect)], group: &str, order: &[String]) -> Result<Vec<(String, f64, f64)>, String> {
    let mut units: Vec<(String, Rect)> = Vec::new();
    for name in order {
        let found: Vec<&Rect> = channels.iter().filter(|(n, _)| n == name).map(|(_, r)| r).collect();
        match found.as_slice() {
            [one] => units.push((name.clone(), **one)),
            [] => return Err(format!("unit {name} of group {group} is not placed")),
            _ => return Err(format!("unit {name} of group {group} is placed more than once")),
        }
    }
    let outline = bounding(units.iter().map(|(_, r)| r)).ok_or_else(|| format!("group {group} holds no unit"))?;
    let centre = |r: &Rect| (f64::from(r.x0 + r.x1) / 2.0, f64::from(r.y0 + r.y1) / 2.0);
    let (cx, cy) = centre(&outline);
    let mut devices: Vec<String> = Vec::new();
    for (name, _) in &units {
        let device = device_of(name).to_string();
        if !devices.contains(&device) {
            devices.push(device);
        }
    }
    Ok(devices
        .into_iter()
        .map(|device| {
            let mine: Vec<(f64, f64)> = units
                .iter()
                .filter(|(name, _)| device_of(name) == device)
                .map(|(_, r)| centre(r))
                .collect();
            let count = mine.len() as f64;
            let (x, y) = mine.iter().fold((0.0, 0.0), |(x, y), (a, b)| (x + a, y + b));
            (device, x / count - cx, y / count - cy)
        })
        .collect())
}

fn off_centre(dx: f64, dy: f64) -> bool {
    dx.abs() > f64::from(GRID_NM) || dy.abs() > f64::from(GRID_NM)
}

/// The devices of every matched group whose centroid lies more than one grid step from the
/// group centre, as messages.
pub fn centroid_faults(drawing: &Drawing, recipe: &Recipe) -> Result<Vec<String>, String> {
    let mut faults = Vec::new();
    for (group, order) in recipe.groups() {
        for (device, dx, dy) in centroid_offsets(&drawing.channels, group, order)? {
            if off_centre(dx, dy) {
                faults.push(format!("{device} of group {group} sits {dx:.1}, {dy:.1} nm off the group centre"));
            }
        }
    }
    Ok(faults)
}

/// Places and routes `circuit` by `recipe` from the leaf GDS files in `folder`.
pub fn generate(circuit: &Circuit, recipe: &Recipe, folder: &Path) -> Result<Drawing, String> {
    let mut leaves = Leaves { folder, cells: HashMap::new(), order: Vec::new() };
    let mut subcells = Vec::new();
    let mut drawing = draw(circuit, recipe, &mut leaves, &mut subcells)?;
    drawing.leaves = leaves.order.iter().map(|name| leaves.cells[name].clone()).collect();
    drawing.subcells = subcells;
    Ok(drawing)
}

// the top cell of `circuit`; the leaves and subcells that it places are gathered in `leaves`
// and `subcells`
fn draw(circuit: &Circuit, recipe: &Recipe, leaves: &mut Leaves, subcells: &mut Vec<Drawing>) -> Result<Drawing, String> {
    let (mut rows, wells) = build_rows(circuit, recipe, leaves, subcells)?;
    let (channels, spans, outlines) = stack(&mut rows, &wells, &recipe.straps);
    let left = outlines.iter().map(|outline| outline.x0).min().unwrap_or(0);
    let mut routing = route::route(&rows, &channels, &spans, left)?;
    strap(recipe, &rows, &mut routing)?;
    let rings = outer_rings(recipe, &rows, &outlines, &mut routing)?;
    let (instances, mut shapes) = assemble(circuit, &rows, &wells, &outlines, &routing)?;
    let (ports, labels) = label(circuit, recipe, &routing, &mut shapes)?;
    to_origin(circuit, recipe, Drawing {
        name: circuit.name.clone(),
        leaves: Vec::new(),
        subcells: Vec::new(),
        instances,
        shapes,
        labels,
        ports,
        bbox: Rect::new(0, 0, 0, 0),
        channels: Vec::new(),
        rings,
        kelvin: None,
    }, &rows, &outlines)
}

// every row of the recipe, checking that each device is placed exactly once
fn build_rows(
    circuit: &Circuit,
    recipe: &Recipe,
    leaves: &mut Leaves,
    subcells: &mut Vec<Drawing>,
) -> Result<(Vec<Vec<Item>>, Vec<bool>), String> {
    let mut placed: Vec<String> = Vec::new();
    let mut rows: Vec<Vec<Item>> = Vec::new();
    let mut wells: Vec<bool> = Vec::new();
    for kind in &recipe.rows {
        let (row, well) = match kind {
            RowKind::Blocks(blocks) => (build_blocks(blocks, circuit, leaves, subcells, &mut placed)?, false),
            _ => {
                let (mut row, well) = build_row(kind, circuit, recipe.kelvin.as_ref(), leaves, &mut placed)?;
                for item in &mut row {
                    ring::tie_along(item, &recipe.tied);
                }
                (row, well)
            }
        };
        rows.push(row);
        wells.push(well);
    }
    for device in &circuit.devices {
        match placed.iter().filter(|name| *name == device.name()).count() {
            1 => {}
            0 => return Err(format!("{} is in no row of the recipe", device.name())),
            _ => return Err(format!("{} is in more than one row of the recipe", device.name())),
        }
    }
    Ok((rows, wells))
}

// a row of subcells and capacitors side by side, which need no ties of their own
fn build_blocks(
    blocks: &[Block],
    circuit: &Circuit,
    leaves: &mut Leaves,
    subcells: &mut Vec<Drawing>,
    placed: &mut Vec<String>,
) -> Result<Vec<Item>, String> {
    let mut items = Vec::new();
    for block in blocks {
        let name = block.device();
        let device = circuit.device(name).ok_or_else(|| format!("{name} of the recipe is not in {}", circuit.name))?;
        let item = match (block, device) {
            (Block::Cell { recipe, .. }, Device::Inst(instance)) => {
                let known = subcells.iter().position(|cell| cell.name == instance.cell.name);
                let index = match known {
                    Some(index) => index,
                    None => {
                        let drawing = draw(&instance.cell, &recipe(), leaves, subcells)?;
                        subcells.push(drawing);
                        subcells.len() - 1
                    }
                };
                let cell = &subcells[index];
                let pins: Vec<(String, Rect)> = cell
                    .shapes
                    .iter()
                    .filter(|s| s.layer == layers::METAL2_PIN)
                    .filter_map(|s| s.net.clone().map(|net| (net, s.rect)))
                    .collect();
                place::instance(instance, &cell.name, cell.bbox, &pins)?
            }
            (Block::Mim { .. }, Device::Cap(cap)) => {
                let cell = leaves.get(&leaves::leaf_of(device).expect("a capacitor has a leaf").name)?;
                place::mim(cap, &cell)?
            }
            (Block::Cell { .. }, _) => return Err(format!("{name} is drawn as a subcell but is no instance of a circuit")),
            (Block::Mim { .. }, _) => return Err(format!("{name} is drawn as a MIM but is no capacitor")),
        };
        placed.push(name.to_string());
        items.push(item);
    }
    Ok(place::line(items))
}

// Metal3 straps of the recipe's nets, clear of the Metal3 that the rows already hold
fn strap(recipe: &Recipe, rows: &[Vec<Item>], routing: &mut route::Routing) -> Result<(), String> {
    let mut taken: Vec<(String, Rect)> = rows
        .iter()
        .flatten()
        .flat_map(|item| &item.shapes)
        .filter(|s| s.layer == layers::METAL3)
        .map(|s| (s.net.clone().unwrap_or_default(), s.rect))
        .collect();
    for net in &recipe.straps {
        if route::strap(routing, net, &mut taken) == 0 {
            return Err(format!("net {net} has no two tracks that a Metal3 strap can join"));
        }
    }
    Ok(())
}

// rows and channels stacked from the bottom up: each channel's (bottom, top) and each row's outline
fn stack(rows: &mut [Vec<Item>], wells: &[bool], wide: &[&str]) -> (Vec<route::Channel>, Vec<(i32, i32)>, Vec<Rect>) {
    let channels = route::channels(rows, wide);
    let mut spans = vec![(0, 0); channels.len()];
    let mut outlines = vec![Rect::new(0, 0, 0, 0); rows.len()];
    let mut y = 0;
    for index in (0..channels.len()).rev() {
        spans[index] = (y, y + channels[index].height());
        y = spans[index].1;
        if index > 0 {
            let row = std::mem::take(&mut rows[index - 1]);
            let margin = if wells[index - 1] { WELL_MARGIN } else { 0 };
            let outline = bounding(row.iter().map(|item| &item.footprint)).expect("a row holds at least one item");
            let outline = Rect::new(outline.x0 - margin, outline.y0 - margin, outline.x1 + margin, outline.y1 + margin);
            let dy = y - outline.y0;
            rows[index - 1] = row.into_iter().map(|item| item.moved(0, dy)).collect();
            outlines[index - 1] = outline.moved(0, dy);
            y += outline.height();
        }
    }
    (channels, spans, outlines)
}

// the rings around the cell, each tied by the Metal2 tracks of its net led out to its left side,
// after the groups' own rings
fn outer_rings(recipe: &Recipe, rows: &[Vec<Item>], outlines: &[Rect], routing: &mut route::Routing) -> Result<Vec<Ring>, String> {
    let mut inside = bounding(outlines.iter().chain(routing.shapes.iter().map(|s| &s.rect))).expect("a cell holds rows");
    let mut rings: Vec<Ring> = rows.iter().flatten().flat_map(|item| item.rings.iter().cloned()).collect();
    for outer in &recipe.outer {
        let ring = ring::outside(outer.name, outer.tie, outer.net, &inside, OUTER_GAP);
        let x = ring.centre.x0;
        if route::lead_left(routing, outer.net, x) == 0 {
            return Err(format!("the ring {} has no Metal2 track of {} to tie it", outer.name, outer.net));
        }
        inside = ring.outline();
        routing.shapes.extend(ring.shapes());
        rings.push(ring);
    }
    Ok(rings)
}

// the placed leaves and subcells and every own shape, with the spacing of known nets judged
fn assemble(
    circuit: &Circuit,
    rows: &[Vec<Item>],
    wells: &[bool],
    outlines: &[Rect],
    routing: &route::Routing,
) -> Result<(Vec<Placed>, Vec<Shape>), String> {
    let mut instances = Vec::new();
    let mut shapes = Vec::new();
    let mut known = Vec::new();
    for ((row, well), outline) in rows.iter().zip(wells).zip(outlines) {
        if *well {
            shapes.push(Shape::new(layers::NWELL, *outline, None));
        }
        for item in row {
            instances.extend(item.instances.iter().cloned());
            shapes.extend(item.shapes.iter().cloned());
            known.extend(item.wires.iter().cloned());
            known.extend(item.pins.iter().map(|pin| Shape::new(layers::METAL1, pin.rect, Some(&pin.net))));
        }
    }
    shapes.extend(routing.shapes.iter().cloned());
    known.extend(shapes.iter().cloned());
    if let Some(fault) = route::spacing_fault(&known) {
        return Err(format!("routing of {} failed: {fault}", circuit.name));
    }
    Ok((instances, shapes))
}

// port directions, Metal2 pins on every track of a port, and a label on one track of every
// port and named net
fn label(
    circuit: &Circuit,
    recipe: &Recipe,
    routing: &route::Routing,
    shapes: &mut Vec<Shape>,
) -> Result<(Vec<(String, Direction)>, Vec<Label>), String> {
    let mut ports = Vec::new();
    for port in &circuit.ports {
        let direction = recipe
            .directions
            .iter()
            .find(|(name, _)| *name == port.name())
            .map(|(_, d)| *d)
            .ok_or_else(|| format!("the recipe gives no direction for port {}", port.name()))?;
        ports.push((port.name().to_string(), direction));
        for track in routing.tracks.iter().filter(|t| t.net == port.name()) {
            shapes.push(Shape::new(layers::METAL2_PIN, track.rect, Some(port.name())));
        }
    }
    let mut labels = Vec::new();
    let mut named: Vec<&str> = recipe.labels.clone();
    named.extend(circuit.ports.iter().map(|p| p.name()).filter(|p| !recipe.labels.contains(p)));
    for net in named {
        let track = routing
            .tracks
            .iter()
            .find(|t| t.net == net)
            .ok_or_else(|| format!("net {net} has no Metal2 track to carry its label"))?;
        let (x, y) = (track.rect.centre_x(), track.y);
        labels.push(Label { text: net.to_string(), layer: layers::METAL2_TEXT, x, y });
        if circuit.ports.iter().any(|p| p.name() == net) {
            labels.push(Label { text: net.to_string(), layer: layers::METAL2_PIN, x, y });
        }
    }
    Ok((ports, labels))
}

// moves the lower left corner to the origin, and takes the channels and Kelvin marks along
fn to_origin(circuit: &Circuit, recipe: &Recipe, mut drawing: Drawing, rows: &[Vec<Item>], outlines: &[Rect]) -> Result<Drawing, String> {
    let mut outline: Vec<Rect> = outlines.to_vec();
    outline.extend(drawing.shapes.iter().map(|s| s.rect));
    let bbox = bounding(&outline).expect("a drawing holds shapes");
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    for placed in &mut drawing.instances {
        placed.at = placed.at.moved(dx, dy);
    }
    for shape in &mut drawing.shapes {
        shape.rect = shape.rect.moved(dx, dy);
    }
    for label in &mut drawing.labels {
        label.x += dx;
        label.y += dy;
    }
    drawing.bbox = bbox.moved(dx, dy);
    drawing.channels = rows
        .iter()
        .flatten()
        .flat_map(|item| item.channels.iter().map(|(name, c)| (name.clone(), c.moved(dx, dy))))
        .collect();
    drawing.rings = drawing.rings.iter().map(|ring| ring.moved(dx, dy)).collect();
    let marked = |what: &str| -> Vec<Rect> {
        rows.iter().flatten().flat_map(|item| &item.marks).filter(|(m, _)| m == what).map(|(_, r)| r.moved(dx, dy)).collect()
    };
    drawing.kelvin = match &recipe.kelvin {
        None => None,
        Some(k) => match marked(MARK_HEAD).as_slice() {
            [head] => Some(Kelvin { net: k.net.to_string(), head: *head, force: marked(MARK_FORCE), sense: marked(MARK_SENSE) }),
            other => {
                return Err(format!(
                    "the Kelvin net {} of {} has {} heads, expected one rppd chain from it",
                    k.net,
                    circuit.name,
                    other.len()
                ))
            }
        },
    };
    Ok(drawing)
}

#[cfg(test)]
mod tests {
    use super::*;

    // centroid index of every device in an order, in unit steps
    fn centres(order: &[String]) -> Vec<(String, f64)> {
        let mut devices: Vec<(String, f64, f64)> = Vec::new();
        for (k, name) in order.iter().enumerate() {
            let device = name.rsplit_once('_').unwrap().0.to_string();
            match devices.iter_mut().find(|(d, _, _)| *d == device) {
                Some(entry) => {
                    entry.1 += k as f64;
                    entry.2 += 1.0;
                }
                None => devices.push((device, k as f64, 1.0)),
            }
        }
        devices.into_iter().map(|(d, sum, count)| (d, sum / count)).collect()
    }

    #[test]
    fn one_grid_step_off_is_the_most_allowed() {
        for (dx, dy) in [(5.0, 0.0), (-5.0, 0.0), (0.0, 5.0), (0.0, -5.0)] {
            assert!(!off_centre(dx, dy));
            assert!(off_centre(dx * 1.02, dy * 1.02));
        }
    }

    #[test]
    fn interleaving_puts_every_centroid_on_the_centre() {
        let three = interleave(&["A", "B", "C"], 3).unwrap();
        assert_eq!(three, ["A_1", "B_1", "C_1", "C_2", "A_2", "B_2", "B_3", "C_3", "A_3"]);
        for (devices, units) in [(vec!["A", "B", "C"], 2), (vec!["A", "B", "C"], 5), (vec!["A", "B"], 4), (vec!["A", "B", "C"], 6)] {
            let order = interleave(&devices, units).unwrap();
            assert_eq!(order.len(), devices.len() * units);
            let middle = (order.len() - 1) as f64 / 2.0;
            for (device, centre) in centres(&order) {
                assert!((centre - middle).abs() < 1e-9, "{device} in {order:?}");
            }
        }
        assert!(interleave(&["A", "B"], 3).is_err());
        assert!(interleave(&["A", "B", "C"], 1).is_err());
    }

    fn placed(order: &[&str]) -> (Vec<(String, Rect)>, Vec<String>) {
        let channels = order
            .iter()
            .enumerate()
            .map(|(k, name)| (name.to_string(), Rect::new(k as i32 * 1000, 0, k as i32 * 1000 + 600, 2000)))
            .collect();
        (channels, order.iter().map(|n| n.to_string()).collect())
    }

    #[test]
    fn offsets_find_a_group_that_is_not_common_centroid_in_either_order() {
        let (channels, order) = placed(&["A_1", "B_1", "B_2", "A_2"]);
        for (_, dx, dy) in centroid_offsets(&channels, "g", &order).unwrap() {
            assert_eq!((dx, dy), (0.0, 0.0));
        }
        for sequence in [["A_1", "A_2", "B_1", "B_2"], ["B_1", "B_2", "A_1", "A_2"]] {
            let (channels, order) = placed(&sequence);
            let offsets = centroid_offsets(&channels, "g", &order).unwrap();
            let of = |device: &str| offsets.iter().find(|(d, _, _)| d == device).unwrap().1;
            assert_eq!(of("A"), -of("B"));
            assert!((of("A").abs() - 1000.0).abs() < 1e-9, "{offsets:?}");
        }
        let (channels, _) = placed(&["A_1", "B_1"]);
        assert!(centroid_offsets(&channels, "g", &["A_1".into(), "C_1".into()]).unwrap_err().contains("C_1"));
        let twice = [channels.clone(), channels].concat();
        assert!(centroid_offsets(&twice, "g", &["A_1".into()]).unwrap_err().contains("more than once"));
        assert!(centroid_offsets(&[], "g", &[]).unwrap_err().contains("no unit"));
    }
}
