use std::collections::{BTreeSet, HashMap};
use std::path::Path;

use crate::kit::layers::{self, Layer};
use crate::netlist::{Circuit, Device, MosKind};

pub mod geometry;
pub mod import;
pub mod leaves;
pub mod place;
pub mod route;
pub mod write;

use geometry::{bounding, Rect};
use import::LeafCell;
use leaves::Tie;
use place::{Item, Placed, Shape};

// the deck grows an nBuLay 1 um inside every wide NWell and merges it with the ntap1's own,
// and the NWell reaches 1 um past the row to keep each tap's nBuLay inside the grown one
const WELL_MARGIN: i32 = 1000;

/// What goes into one row, listed from the top of the cell down.
#[derive(Debug, Clone, PartialEq)]
pub enum RowKind {
    /// every transistor of this kind, in netlist order
    Mos(MosKind),
    /// every rppd, as one series chain starting at this net
    Serpentine(&'static str),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Power,
    Ground,
    Input,
    Output,
}

/// A block's layout recipe: its rows, its port directions and the nets labelled in the top cell.
#[derive(Debug, Clone)]
pub struct Recipe {
    pub rows: Vec<RowKind>,
    pub directions: Vec<(&'static str, Direction)>,
    pub labels: Vec<&'static str>,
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
    pub instances: Vec<Placed>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<(String, Direction)>,
    pub bbox: Rect,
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

fn build_row(
    kind: &RowKind,
    circuit: &Circuit,
    leaves: &mut Leaves,
    placed: &mut Vec<String>,
) -> Result<(Vec<Item>, bool), String> {
    let (items, bulk, tie, what) = match kind {
        RowKind::Mos(mos_kind) => {
            let devices: Vec<_> = circuit
                .devices
                .iter()
                .filter_map(|d| match d {
                    Device::Mos(m) if m.kind == *mos_kind => Some(m),
                    _ => None,
                })
                .collect();
            let what = mos_kind.model();
            let bulk = one_bulk(devices.iter().map(|m| m.b.name()), what)?;
            let mut items = Vec::new();
            for device in devices {
                let cell = leaves.get(&leaves::leaf_of(&Device::Mos(device.clone())).name)?;
                items.push(place::mos(device, &cell)?);
                placed.push(device.name.clone());
            }
            let tie = if *mos_kind == MosKind::Pmos { Tie::Well } else { Tie::Substrate };
            (items, bulk, tie, what)
        }
        RowKind::Serpentine(start) => {
            let links = place::chain(circuit, start)?;
            let names: BTreeSet<String> =
                links.iter().map(|l| leaves::leaf_of(&Device::Res(l.device.clone())).name).collect();
            if names.len() != 1 {
                return Err(format!(
                    "the rppd chain from {start} mixes the leaves {}",
                    names.into_iter().collect::<Vec<_>>().join(", ")
                ));
            }
            let cell = leaves.get(names.first().unwrap())?;
            let bulk = one_bulk(links.iter().map(|l| l.device.b.name()), "rppd")?;
            placed.extend(links.iter().map(|l| l.device.name.clone()));
            (vec![place::serpentine(&links, &cell)?], bulk, Tie::Substrate, "rppd")
        }
    };
    let tie_cell = leaves.get(&tie.leaf().name)?;
    let row = place::row(items, &|n| place::tie(&format!("{what}_tie{n}"), &bulk, &tie_cell))?;
    Ok((row, tie == Tie::Well))
}

/// Places and routes `circuit` by `recipe` from the leaf GDS files in `folder`.
pub fn generate(circuit: &Circuit, recipe: &Recipe, folder: &Path) -> Result<Drawing, String> {
    let mut leaves = Leaves { folder, cells: HashMap::new(), order: Vec::new() };
    let mut placed: Vec<String> = Vec::new();
    let mut rows: Vec<Vec<Item>> = Vec::new();
    let mut wells: Vec<bool> = Vec::new();
    for kind in &recipe.rows {
        let (row, well) = build_row(kind, circuit, &mut leaves, &mut placed)?;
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

    // rows and channels from the bottom up
    let channels = route::channels(&rows);
    let mut spans = vec![(0, 0); channels.len()];
    let mut outlines = vec![Rect::new(0, 0, 0, 0); rows.len()];
    let mut y = 0;
    for index in (0..channels.len()).rev() {
        spans[index] = (y, y + channels[index].height());
        y = spans[index].1;
        if index > 0 {
            let row = std::mem::take(&mut rows[index - 1]);
            let margin = if wells[index - 1] { WELL_MARGIN } else { 0 };
            let outline = bounding(row.iter().map(|item| &item.footprint)).expect("a row holds its ties");
            let outline = Rect::new(outline.x0 - margin, outline.y0 - margin, outline.x1 + margin, outline.y1 + margin);
            let dy = y - outline.y0;
            rows[index - 1] = row.into_iter().map(|item| item.moved(0, dy)).collect();
            outlines[index - 1] = outline.moved(0, dy);
            y += outline.height();
        }
    }
    let left = outlines.iter().map(|outline| outline.x0).min().unwrap_or(0);
    let routing = route::route(&rows, &channels, &spans, left);

    // the top cell
    let mut instances = Vec::new();
    let mut shapes = Vec::new();
    let mut known = Vec::new();
    for ((row, well), outline) in rows.iter().zip(&wells).zip(&outlines) {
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

    // ports and labels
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

    // lower left corner to the origin
    let mut outline: Vec<Rect> = outlines.clone();
    outline.extend(shapes.iter().map(|s| s.rect));
    let bbox = bounding(&outline).expect("a drawing holds shapes");
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    for placed in &mut instances {
        placed.at = placed.at.moved(dx, dy);
    }
    for shape in &mut shapes {
        shape.rect = shape.rect.moved(dx, dy);
    }
    for label in &mut labels {
        label.x += dx;
        label.y += dy;
    }

    let cells = leaves.order.iter().map(|name| leaves.cells[name].clone()).collect();
    Ok(Drawing {
        name: circuit.name.clone(),
        leaves: cells,
        instances,
        shapes,
        labels,
        ports,
        bbox: bbox.moved(dx, dy),
    })
}
