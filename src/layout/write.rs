use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::geometry::Rect;
use super::{Direction, Drawing};
use crate::kit::layers::{self, Layer};

pub fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[
            (rect.x0, rect.y0),
            (rect.x1, rect.y0),
            (rect.x1, rect.y1),
            (rect.x0, rect.y1),
            (rect.x0, rect.y0),
        ]),
        ..Default::default()
    })
}

/// The drawing as GDS: one structure per leaf, then the top cells of the subcells, then the
/// top cell.
pub fn gds(drawing: &Drawing) -> Result<Vec<u8>, String> {
    let mut library = GdsLibrary::new(drawing.name.as_str());
    library.units = GdsUnits::new(1e-3, 1e-9);
    for leaf in &drawing.leaves {
        let mut cell = GdsStruct::new(leaf.name.as_str());
        cell.elems = leaf.elements.clone();
        library.structs.push(cell);
    }
    for subcell in &drawing.subcells {
        library.structs.push(top_cell(subcell));
    }
    library.structs.push(top_cell(drawing));
    stream(&library)
}

fn top_cell(drawing: &Drawing) -> GdsStruct {
    let mut top = GdsStruct::new(drawing.name.as_str());
    for placed in &drawing.instances {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placed.leaf.clone(),
            xy: GdsPoint::new(placed.at.dx, placed.at.dy),
            strans: placed.at.turned.then(|| GdsStrans { angle: Some(90.0), ..Default::default() }),
            ..Default::default()
        }));
    }
    for shape in &drawing.shapes {
        top.elems.push(boundary(shape.layer, &shape.rect));
    }
    for label in &drawing.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.0,
            texttype: label.layer.1,
            xy: GdsPoint::new(label.x, label.y),
            ..Default::default()
        }));
    }
    top
}

/// The bytes of `library`, with fixed dates.
pub fn stream(library: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| format!("GDS of {} was not written: {e}", library.name))?;
    fix_dates(&mut bytes);
    Ok(bytes)
}

// the same drawing gives the same bytes: every library and cell date becomes 2026-01-01 00:00:00
fn fix_dates(bytes: &mut [u8]) {
    const DATE: [i16; 6] = [2026, 1, 1, 0, 0, 0];
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = usize::from(u16::from_be_bytes([bytes[at], bytes[at + 1]]));
        if length < 4 || at + length > bytes.len() {
            return;
        }
        let kind = [bytes[at + 2], bytes[at + 3]];
        // BGNLIB and BGNSTR, each with two dates of six 2-byte integers
        if (kind == [0x01, 0x02] || kind == [0x05, 0x02]) && length == 28 {
            for (k, value) in DATE.iter().chain(DATE.iter()).enumerate() {
                bytes[at + 4 + 2 * k..at + 6 + 2 * k].copy_from_slice(&value.to_be_bytes());
            }
        }
        at += length;
    }
}

const UPPER: [(Layer, &str); 4] =
    [(layers::METAL3, "Metal3"), (layers::METAL4, "Metal4"), (layers::METAL5, "Metal5"), (layers::TOPMETAL1, "TopMetal1")];

// the own shapes of every subcell where the drawing places it
fn subcell_shapes(drawing: &Drawing) -> Vec<(Layer, Rect)> {
    let mut shapes = Vec::new();
    for placed in &drawing.instances {
        if let Some(cell) = drawing.subcells.iter().find(|cell| cell.name == placed.leaf) {
            shapes.extend(cell.shapes.iter().map(|s| (s.layer, placed.at.rect(&s.rect))));
        }
    }
    shapes
}

fn micron(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(rect.x0), micron(rect.y0)),
        LefPoint::new(micron(rect.x1), micron(rect.y1)),
    ))
}

fn on_layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(lef_rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// The abstract: ports' tracks as Metal2 pins, every other Metal2 shape and all of Metal1 as obstruction.
pub fn lef(drawing: &Drawing) -> Result<String, String> {
    let mut cell = LefMacro::new(drawing.name.as_str());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign { cell_name: drawing.name.clone(), pt: None, orient: Default::default() });
    cell.origin = Some(LefPoint::new(micron(0), micron(0)));
    cell.size = Some((micron(drawing.bbox.width()), micron(drawing.bbox.height())));

    for (port, direction) in &drawing.ports {
        let rects: Vec<Rect> = drawing
            .shapes
            .iter()
            .filter(|s| s.layer == layers::METAL2_PIN && s.net.as_deref() == Some(port))
            .map(|s| s.rect)
            .collect();
        if rects.is_empty() {
            return Err(format!("port {port} has no Metal2 pin"));
        }
        let (direction, use_) = match direction {
            Direction::Power => (LefPinDirection::Inout, Some(LefPinUse::Power)),
            Direction::Ground => (LefPinDirection::Inout, Some(LefPinUse::Ground)),
            Direction::Input => (LefPinDirection::Input, Some(LefPinUse::Signal)),
            Direction::Output => (LefPinDirection::Output { tristate: false }, Some(LefPinUse::Signal)),
        };
        cell.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers: vec![on_layer("Metal2", &rects)] }],
            direction: Some(direction),
            use_,
            ..Default::default()
        });
    }

    // a port's Metal2 that is not under its pin, such as a jumper over a guard ring, is obstruction
    let pinned = |shape: &super::item::Shape| {
        drawing.shapes.iter().any(|p| p.layer == layers::METAL2_PIN && p.net == shape.net && p.rect == shape.rect)
    };
    let mut blocked: Vec<Rect> =
        drawing.shapes.iter().filter(|s| s.layer == layers::METAL2 && !pinned(s)).map(|s| s.rect).collect();
    let inner = subcell_shapes(drawing);
    blocked.extend(inner.iter().filter(|(layer, _)| *layer == layers::METAL2).map(|(_, rect)| *rect));
    cell.obs.push(on_layer("Metal1", &[drawing.bbox]));
    if !blocked.is_empty() {
        cell.obs.push(on_layer("Metal2", &blocked));
    }

    // Metal3 and up, wherever drawn, such as a MIM's plates or a strap, blocks the whole cell
    let leaf_layers: Vec<Layer> = drawing.leaves.iter().flat_map(|leaf| leaf.shapes.iter().map(|(layer, _)| *layer)).collect();
    for (layer, name) in UPPER {
        let drawn = drawing.shapes.iter().any(|s| s.layer == layer)
            || inner.iter().any(|(l, _)| *l == layer)
            || leaf_layers.contains(&layer);
        if drawn {
            cell.obs.push(on_layer(name, &[drawing.bbox]));
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(cell);
    let text = library.to_string().map_err(|e| format!("LEF of {} was not written: {e:?}", drawing.name))?;
    // lef21 0.2 ends the MACRO line with a semicolon, which LEF (and lef21's own reader) refuses
    let lines: Vec<&str> = text
        .lines()
        .map(|line| if line.starts_with("MACRO ") { line.trim_end().trim_end_matches(';') } else { line })
        .map(str::trim_end)
        .collect();
    Ok(lines.join("\n") + "\n")
}
