//! The project's own layout rules, judged on the built GDS: a guard ring round every group of
//! the layout recipe, the substrate tie distance of LU.b and the spacing beside wide metal.

pub mod latchup;
pub mod rings;
pub mod wide;

use crate::kit::layers::{self, Layer};
use crate::layout::flat::Layout;
use crate::layout::leaves::Tie;
use crate::layout::{RingSpec, Recipe};
use crate::netlist::Circuit;

/// One judged rule: its name, its figure in words and whether it holds.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub rule: String,
    pub figure: String,
    pub pass: bool,
}

impl Verdict {
    pub fn line(&self) -> String {
        format!("{:<28} {}  {}", self.rule, self.figure, if self.pass { "PASS" } else { "FAIL" })
    }
}

pub fn um(nm: f64) -> String {
    format!("{:.3}", nm / 1000.0)
}

pub fn at(x: f64, y: f64) -> String {
    format!("({}, {}) um", um(x), um(y))
}

fn needed(layout: &Layout, layer: Layer, name: &str) -> Result<(), String> {
    if layout.shapes.iter().any(|(l, _)| *l == layer) {
        Ok(())
    } else {
        Err(format!("the layout has no {name} ({}/{}), so the rules cannot be judged", layer.0, layer.1))
    }
}

/// Judges every rule on `layout`, the flattened top cell of `circuit` drawn by `recipe`. An
/// error means a rule could not be judged.
pub fn judge(layout: &Layout, recipe: &Recipe, circuit: &Circuit) -> Result<Vec<Verdict>, String> {
    for (layer, name) in [(layers::ACTIV, "Activ"), (layers::PSD, "pSD"), (layers::CONT, "Cont"), (layers::METAL1, "Metal1")] {
        needed(layout, layer, name)?;
    }
    let specs: Vec<RingSpec> = recipe.ring_specs(circuit)?;
    if specs.iter().any(|s| s.tie == Tie::Well) {
        needed(layout, layers::NWELL, "NWell")?;
    }
    let mut verdicts = rings::judge(layout, &specs, circuit)?;
    verdicts.push(latchup::judge(layout)?);
    verdicts.extend(wide::judge(layout));
    Ok(verdicts)
}
