use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint};

use super::geometry::{bounding, Rect};
use crate::kit::layers::Layer;

/// A leaf cell as drawn by scripts/leaf.py: its boxes, and its elements for copying.
#[derive(Debug, Clone)]
pub struct LeafCell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub elements: Vec<GdsElement>,
}

impl LeafCell {
    /// Distinct boxes on `layer`, sorted left to right.
    pub fn on(&self, layer: Layer) -> Vec<Rect> {
        let mut rects: Vec<Rect> = self.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect();
        rects.sort();
        rects.dedup();
        rects
    }

    pub fn bbox(&self) -> Rect {
        bounding(self.shapes.iter().map(|(_, rect)| rect)).expect("a leaf holds at least one box")
    }
}

pub(crate) fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    let corners = match points {
        [a, b, c, d, e] if a == e => [a, b, c, d],
        [a, b, c, d] => [a, b, c, d],
        _ => return None,
    };
    let xs: Vec<i32> = corners.iter().map(|p| p.x).collect();
    let ys: Vec<i32> = corners.iter().map(|p| p.y).collect();
    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    let on_corner = corners.iter().all(|p| (p.x == rect.x0 || p.x == rect.x1) && (p.y == rect.y0 || p.y == rect.y1));
    let sides_alternate = (0..4).all(|i| {
        let (p, q) = (corners[i], corners[(i + 1) % 4]);
        (p.x == q.x) != (p.y == q.y)
    });
    (on_corner && sides_alternate && rect.width() > 0 && rect.height() > 0).then_some(rect)
}

/// A GDS library from its bytes; `shown` names the file in messages.
pub(crate) fn parse(bytes: Vec<u8>, shown: &str) -> Result<GdsLibrary, String> {
    // gds21 panics on some corrupt records (a month 0 in a date) instead of returning an
    // error, so the panic is caught and its message kept off the terminal
    let hook = std::panic::take_hook();
    std::panic::set_hook(Box::new(|_| {}));
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(bytes));
    std::panic::set_hook(hook);
    match parsed {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(e)) => Err(format!("{shown}: not a readable GDS ({e})")),
        Err(_) => Err(format!("{shown}: not a readable GDS")),
    }
}

/// Reads `folder/NAME.gds`, which must hold a flat cell called NAME drawn in boxes on a 1 nm grid.
pub fn read_leaf(folder: &Path, name: &str) -> Result<LeafCell, String> {
    let path = folder.join(format!("{name}.gds"));
    let shown = path.display();
    let bytes =
        std::fs::read(&path).map_err(|e| format!("{shown}: cannot read the leaf ({e}); run scripts/leaf.py first"))?;
    let library = parse(bytes, &shown.to_string())?;
    let metres = library.units.db_unit();
    if (metres - 1e-9).abs() > 1e-15 {
        return Err(format!("{shown}: database unit is {metres:e} m, expected 1 nm"));
    }
    let cell =
        library.structs.iter().find(|s| s.name == name).ok_or_else(|| format!("{shown}: holds no cell {name}"))?;
    let mut shapes = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let rect = rectangle(&b.xy).ok_or_else(|| {
                    format!("{shown}: {name} has a polygon that is not a rectangle on {}/{}", b.layer, b.datatype)
                })?;
                shapes.push(((b.layer, b.datatype), rect));
            }
            GdsElement::GdsBox(b) => {
                let rect = rectangle(&b.xy)
                    .ok_or_else(|| format!("{shown}: {name} has a malformed box on {}/{}", b.layer, b.boxtype))?;
                shapes.push(((b.layer, b.boxtype), rect));
            }
            GdsElement::GdsTextElem(_) => {}
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err(format!("{shown}: {name} places other cells; a leaf must be flat"));
            }
            GdsElement::GdsPath(p) => {
                return Err(format!(
                    "{shown}: {name} has a path on {}/{}; a leaf holds only boxes",
                    p.layer, p.datatype
                ))
            }
            GdsElement::GdsNode(n) => return Err(format!("{shown}: {name} has a node on {}/{}", n.layer, n.nodetype)),
        }
    }
    if shapes.is_empty() {
        return Err(format!("{shown}: {name} is empty"));
    }
    Ok(LeafCell { name: name.to_string(), shapes, elements: cell.elems.clone() })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles_are_recognised_in_either_winding() {
        let ccw = GdsPoint::vec(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)]);
        let cw = GdsPoint::vec(&[(0, 0), (0, 5), (10, 5), (10, 0), (0, 0)]);
        assert_eq!(rectangle(&ccw), Some(Rect::new(0, 0, 10, 5)));
        assert_eq!(rectangle(&cw), Some(Rect::new(0, 0, 10, 5)));
        let bent = GdsPoint::vec(&[(0, 0), (10, 0), (10, 5), (5, 5), (0, 0)]);
        assert_eq!(rectangle(&bent), None);
        let crossed = GdsPoint::vec(&[(0, 0), (10, 5), (10, 0), (0, 5), (0, 0)]);
        assert_eq!(rectangle(&crossed), None);
    }
}
