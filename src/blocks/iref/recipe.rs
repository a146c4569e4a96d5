//! The sizing recipe of the reference, worked from the gm/ID tables.

use crate::gmid::L_NM;
use crate::kit::corners::Corner;
use crate::kit::rppd::RppdTemp;
use crate::netlist::{rppd_fault, MosKind};
use crate::sizer::{density_at_gm_id, group, halves, per_um, two_finger_units, worst_by, MosSize, Tables};

pub struct Recipe {
    /// branch current aimed at when MN1 is placed at its zero-temperature-coefficient point
    pub iref: f64,
    pub reference_l_nm: u32,
    /// MN1's current density over the one where VGS over RREF is flattest
    pub reference_density_scale: f64,
    pub clamp_l_nm: u32,
    /// MN2 in moderate inversion keeps its VGS and VDSAT low
    pub clamp_gm_id: f64,
    /// None lets the tables choose; a fixed value is checked against the line target
    pub mirror_l_nm: Option<u32>,
    pub line_target_pct: f64,
    pub band: (f64, f64),
    pub headroom_target: f64,
    pub mirror_w_max_um: f64,
    pub finger_max_nm: u32,
    pub rppd_w_nm: u32,
    pub rppd_segment_max_nm: u32,
    pub rppd_sheet: f64,
    pub load: MosSize,
}

pub const RECIPE: Recipe = Recipe {
    iref: 2e-6,
    reference_l_nm: 10000,
    reference_density_scale: 1.0,
    clamp_l_nm: 1000,
    clamp_gm_id: 20.0,
    mirror_l_nm: None,
    // the locked limit is 5%; extraction and mismatch take the rest
    line_target_pct: 3.0,
    band: (1.5e-6, 2.5e-6),
    headroom_target: 0.150,
    mirror_w_max_um: 40.0,
    finger_max_nm: 5000,
    rppd_w_nm: 500,
    rppd_segment_max_nm: 40_000,
    rppd_sheet: 260.0,
    load: MosSize { w_nm: 2000, l_nm: 1000, nf: 1 },
};

const SUPPLIES: [f64; 3] = [1.08, 1.2, 1.32];

// three devices in one row need at least two units each to share a centroid
const MIRROR_UNITS_LEAST: u32 = 2;

#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub mn1: MosSize,
    pub mn2: MosSize,
    pub mirror: MosSize,
    pub rref_segments: u32,
    pub rref_segment_l_nm: u32,
    pub rref_w_nm: u32,
}

impl Sizes {
    pub fn rref_ohm(&self, sheet: f64) -> f64 {
        sheet * f64::from(self.rref_segments) * f64::from(self.rref_segment_l_nm) / f64::from(self.rref_w_nm)
    }
}

/// The loop's solution at one corner and supply.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub iref: f64,
    pub iout: f64,
    pub vgs_mn1: f64,
    pub vgs_mn2: f64,
    pub vsg_mp1: f64,
    pub vds_mn2: f64,
    pub vdsat_mn2: f64,
}

impl Bias {
    pub fn clamp_headroom(&self) -> f64 {
        self.vds_mn2 - self.vdsat_mn2
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub bias: [Bias; 3],
}

impl Prediction {
    pub fn line_pct(&self) -> f64 {
        let currents = self.bias.map(|b| b.iout);
        let (low, high) = least_and_greatest(&currents);
        100.0 * (high - low) / self.bias[1].iout
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub sizes: Sizes,
    pub flat_density: f64,
    pub predictions: Vec<Prediction>,
}

impl Outcome {
    pub fn iout_range(&self) -> (f64, f64) {
        let all: Vec<f64> = self.predictions.iter().flat_map(|p| p.bias.map(|b| b.iout)).collect();
        least_and_greatest(&all)
    }

    /// The worst line change and its corner.
    pub fn worst_line(&self) -> (f64, &str) {
        worst_by(&self.predictions, |p| &p.corner, |p| p.line_pct(), true)
    }

    /// The least clamp headroom at 1.08 V and its corner.
    pub fn worst_headroom(&self) -> (f64, &str) {
        worst_by(&self.predictions, |p| &p.corner, |p| p.bias[0].clamp_headroom(), false)
    }
}

pub fn least_and_greatest(values: &[f64]) -> (f64, f64) {
    values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), &v| (low.min(v), high.max(v)))
}

/// The current density at which MN1's VGS over RREF, the branch current, moves least between
/// -40 and 125 C at tt, with RREF following the kit's rppd temperature coefficients.
fn flat_density(tables: &Tables, l_nm: u32, rppd: &RppdTemp) -> Result<f64, String> {
    let temperatures = ["tt_m40", "tt_27", "tt_125"];
    let mut ratios = Vec::new();
    for name in temperatures {
        ratios.push(rppd.ratio(f64::from(Corner::find(name)?.temp)));
    }
    let mut best: Option<(f64, f64)> = None;
    for step in 0..=400 {
        let density = 0.05e-6 * 10f64.powf(f64::from(step) / 200.0);
        let mut currents = Vec::new();
        let mut vgs_27 = 0.0;
        for (corner, ratio) in temperatures.iter().zip(&ratios) {
            match tables.get(MosKind::Nmos, corner)?.vgs_for(l_nm, 0.6, 0.0, density) {
                Ok(vgs) => {
                    currents.push(vgs / ratio);
                    if *corner == "tt_27" {
                        vgs_27 = vgs;
                    }
                }
                Err(_) => break,
            }
        }
        if currents.len() < temperatures.len() {
            continue;
        }
        let (low, high) = least_and_greatest(&currents);
        let spread = (high - low) / vgs_27;
        if best.is_none_or(|(least, _)| spread < least) {
            best = Some((spread, density));
        }
    }
    best.map(|(_, density)| density).ok_or_else(|| format!("no current density of L {l_nm} nm lies in the tables"))
}

/// Solves the self-bias loop at one corner and supply from the tables.
pub fn solve(recipe: &Recipe, tables: &Tables, sizes: &Sizes, corner: &str, vdd: f64) -> Result<Bias, String> {
    let nmos = tables.get(MosKind::Nmos, corner)?;
    let pmos = tables.get(MosKind::Pmos, corner)?;
    let rref = sizes.rref_ohm(recipe.rppd_sheet);
    let (lm, l1, l2) = (sizes.mirror.l_nm, sizes.mn1.l_nm, sizes.mn2.l_nm);

    let mut iref = recipe.iref;
    let (mut vgs1, mut vsg, mut vload): (f64, f64, f64) = (0.45, 0.5, 0.5);
    for _ in 0..200 {
        vsg = pmos.vgs_for(lm, vsg.clamp(0.05, 1.2), 0.0, per_um(iref, &sizes.mirror))?;
        let vpg = vdd - vsg;
        let vgs2 = nmos.vgs_for(l2, (vpg - vgs1).clamp(0.05, 1.2), vgs1, per_um(iref, &sizes.mn2))?;
        let vnd = vgs1 + vgs2;

        // MP2 and MP3 copy MP1 at their own VSD
        let diode = pmos.ids(lm, vsg, 0.0, vsg)?;
        let ratio_mp2 = pmos.ids(lm, (vdd - vnd).clamp(0.05, 1.2), 0.0, vsg)? / diode;
        vgs1 = nmos.vgs_for(l1, vnd.clamp(0.05, 1.2), 0.0, per_um(ratio_mp2 * iref, &sizes.mn1))?;

        let ratio_mp3 = pmos.ids(lm, (vdd - vload).clamp(0.05, 1.2), 0.0, vsg)? / diode;
        let iout = ratio_mp3 * iref;
        vload = nmos.vgs_for(recipe.load.l_nm, vload.clamp(0.05, 1.2), 0.0, per_um(iout, &recipe.load))?;

        let next = vgs1 / rref;
        if (next - iref).abs() < 1e-13 {
            iref = next;
            let vds2 = vdd - vsg - vgs1;
            let vdsat2 = nmos.at(l2, vds2.clamp(0.05, 1.2), vgs1, vgs2)?.vdss;
            return Ok(Bias { iref, iout, vgs_mn1: vgs1, vgs_mn2: vgs2, vsg_mp1: vsg, vds_mn2: vds2, vdsat_mn2: vdsat2 });
        }
        iref = 0.5 * (iref + next);
    }
    Err(format!("the loop did not settle at {corner}, {vdd} V"))
}

fn predict(recipe: &Recipe, tables: &Tables, sizes: &Sizes) -> Result<Vec<Prediction>, String> {
    tables
        .corners
        .iter()
        .map(|corner| {
            let mut bias = Vec::new();
            for vdd in SUPPLIES {
                bias.push(solve(recipe, tables, sizes, corner, vdd)?);
            }
            Ok(Prediction { corner: corner.clone(), bias: [bias[0], bias[1], bias[2]] })
        })
        .collect()
}

fn rref_segments(recipe: &Recipe, ohm: f64) -> Result<(u32, u32), String> {
    let length_nm = ohm / recipe.rppd_sheet * f64::from(recipe.rppd_w_nm);
    let segments = (length_nm / f64::from(recipe.rppd_segment_max_nm)).ceil().max(1.0) as u32;
    let each = (length_nm / f64::from(segments) / 5.0).round() as u32 * 5;
    if let Some(rule) = rppd_fault(recipe.rppd_w_nm, each) {
        return Err(format!("RREF segment of {each} nm: {rule}"));
    }
    Ok((segments, each))
}

/// Centres the predicted output currents in the band by the resistor alone.
fn centre_rref(recipe: &Recipe, tables: &Tables, sizes: &Sizes, start_ohm: f64) -> Result<Sizes, String> {
    let mut best: Option<(f64, Sizes)> = None;
    for step in -40..=40 {
        let ohm = start_ohm * (1.0 + 0.005 * f64::from(step));
        let (segments, each) = rref_segments(recipe, ohm)?;
        let trial = Sizes { rref_segments: segments, rref_segment_l_nm: each, ..sizes.clone() };
        let Ok(predictions) = predict(recipe, tables, &trial) else { continue };
        let all: Vec<f64> = predictions.iter().flat_map(|p| p.bias.map(|b| b.iout)).collect();
        let (low, high) = least_and_greatest(&all);
        let margin = (low / recipe.band.0).min(recipe.band.1 / high);
        if best.as_ref().is_none_or(|(m, _)| margin > *m) {
            best = Some((margin, trial));
        }
    }
    best.map(|(_, sizes)| sizes).ok_or_else(|| "no resistor puts the loop in the tables' range".to_string())
}

/// Sizes the reference. A fixed mirror L that misses the line target is refused.
pub fn size(recipe: &Recipe, tables: &Tables, rppd: &RppdTemp) -> Result<Outcome, String> {
    let nominal = tables.get(MosKind::Nmos, "tt_27")?;

    // reference branch where VGS / RREF is flattest over temperature
    let density = flat_density(tables, recipe.reference_l_nm, rppd)? * recipe.reference_density_scale;
    let vgs_flat = nominal.vgs_for(recipe.reference_l_nm, 0.6, 0.0, density)?;
    let mn1 = halves(recipe.iref / density, recipe.reference_l_nm, recipe.finger_max_nm)?;
    let start_ohm = vgs_flat / recipe.iref;

    // clamp in moderate inversion
    let clamp_density = density_at_gm_id(nominal, recipe.clamp_l_nm, 0.2, vgs_flat, recipe.clamp_gm_id)?;
    let mn2 = halves(recipe.iref / clamp_density, recipe.clamp_l_nm, recipe.finger_max_nm)?;

    let (segments, each) = rref_segments(recipe, start_ohm)?;
    let lengths: Vec<u32> = match recipe.mirror_l_nm {
        Some(l) => vec![l],
        None => L_NM.iter().copied().filter(|&l| l >= 260 && l <= 5000).collect(),
    };

    let mut misses = Vec::new();
    for l_nm in lengths {
        // the narrowest mirror that meets the headroom target, or that comes within
        // 10 mV of the best headroom any width up to the ceiling gives
        let mut swept = Vec::new();
        let mut width = 1.0;
        while width <= recipe.mirror_w_max_um {
            let mirror = two_finger_units(width, l_nm, recipe.finger_max_nm, MIRROR_UNITS_LEAST)?;
            let trial = Sizes { mn1, mn2, mirror, rref_segments: segments, rref_segment_l_nm: each, rref_w_nm: recipe.rppd_w_nm };
            if let Ok(predictions) = predict(recipe, tables, &trial) {
                let headroom = predictions.iter().map(|p| p.bias[0].clamp_headroom()).fold(f64::INFINITY, f64::min);
                swept.push((headroom, trial));
            }
            width += 1.0;
        }
        let best = swept.iter().map(|(headroom, _)| *headroom).fold(f64::NEG_INFINITY, f64::max);
        let enough = recipe.headroom_target.min(best - 0.010);
        let Some((_, trial)) = swept.into_iter().find(|(headroom, _)| *headroom >= enough) else {
            misses.push(format!("mirror L {l_nm} nm has no width that solves at every corner"));
            continue;
        };

        let sizes = centre_rref(recipe, tables, &trial, start_ohm)?;
        let outcome = Outcome { predictions: predict(recipe, tables, &sizes)?, sizes, flat_density: density };
        let (line, corner) = outcome.worst_line();
        let (low, high) = outcome.iout_range();
        if line > recipe.line_target_pct {
            misses.push(format!(
                "mirror L {:.2} um predicts a line change of {line:.1}% at {corner}, over the {:.1}% target",
                f64::from(l_nm) / 1000.0,
                recipe.line_target_pct
            ));
            continue;
        }
        if low < recipe.band.0 || high > recipe.band.1 {
            misses.push(format!(
                "mirror L {:.2} um predicts IOUT from {:.3} to {:.3} uA, outside the band",
                f64::from(l_nm) / 1000.0,
                low * 1e6,
                high * 1e6
            ));
            continue;
        }
        return Ok(outcome);
    }
    Err(misses.join("; "))
}

/// The reference's entry in the block list.
pub fn sized(kit: &crate::kit::Kit, tables: &Tables, model_hash: &str) -> Result<crate::blocks::Sized, String> {
    let rppd = crate::kit::rppd::read(kit)?;
    let outcome = size(&RECIPE, tables, &rppd)?;
    Ok(crate::blocks::Sized { summary: summary(&RECIPE, &outcome), sizes_rs: render(&outcome, model_hash) })
}

/// What the sizer chose and what the tables predict, a line each.
pub fn summary(recipe: &Recipe, outcome: &Outcome) -> Vec<String> {
    let s = &outcome.sizes;
    let um = |nm: u32| f64::from(nm) / 1000.0;
    let (low, high) = outcome.iout_range();
    let (line, line_corner) = outcome.worst_line();
    let (headroom, headroom_corner) = outcome.worst_headroom();
    vec![
        format!(
            "MN1 {}/{} um in two halves at {:.3} uA/um, {} the density where VGS over RREF is flattest from -40 to 125 C",
            um(s.mn1.w_nm),
            um(s.mn1.l_nm),
            outcome.flat_density * 1e6,
            if recipe.reference_density_scale == 1.0 { "at".to_string() } else { format!("{} times", recipe.reference_density_scale) }
        ),
        format!("MN2 {}/{} um in two halves at gm/ID {}", um(s.mn2.w_nm), um(s.mn2.l_nm), recipe.clamp_gm_id),
        format!("MP1 to MP3 {}/{} um each, in {} units of two fingers", um(s.mirror.w_nm), um(s.mirror.l_nm), s.mirror.nf / 2),
        format!("RREF {} segments of {}/{} um, {:.1} kOhm at {} Ohm per square", s.rref_segments, um(s.rref_w_nm), um(s.rref_segment_l_nm), s.rref_ohm(recipe.rppd_sheet) / 1e3, recipe.rppd_sheet),
        format!("predicted IOUT {:.3} to {:.3} uA over 15 corners at 1.08, 1.2 and 1.32 V", low * 1e6, high * 1e6),
        format!("predicted line change {line:.2}% at worst ({line_corner}), target {:.1}%", recipe.line_target_pct),
        format!("predicted MN2 headroom {:.0} mV at worst ({headroom_corner}, 1.08 V), target {:.0} mV", headroom * 1e3, recipe.headroom_target * 1e3),
    ]
}

/// The text of sizes.rs for the outcome. MN1 and MN2 are written as one half each, and the
/// mirror devices as one unit of two fingers, because the netlist repeats every half and unit.
pub fn render(outcome: &Outcome, model_hash: &str) -> String {
    let s = &outcome.sizes;
    let part = |kind: &str, size: &MosSize, parts: u32| {
        format!("{kind}<{}, {}, {}>", group(size.w_nm / parts), group(size.l_nm), size.nf / parts)
    };
    let units = s.mirror.nf / 2;
    format!(
        "// generated by `kumbiasizer size iref` from the gm/ID tables of models {model_hash}
use crate::netlist::{{Nmos, Pmos, Rppd}};

// reference branch, MN1 in two halves
pub type Mn1Half = {mn1};
pub type RrefSegment = Rppd<{rw}, {rl}, 0>;
pub const RREF_SEGMENTS: usize = {segments};

// clamp, MN2 in two halves
pub type Mn2Half = {mn2};

// mirror and output, each device in units of two fingers
pub type MirrorUnit = {mirror};
pub const MIRROR_UNITS: usize = {units};

// fixed by the recipe: compensation, enable, start-up
pub type PgCapacitor = Pmos<10_000, 10_000, 1>;
pub type NdCapacitor = Nmos<10_000, 10_000, 1>;
pub type EnablePmos = Pmos<500, 130, 1>;
pub type EnableNmos = Nmos<500, 130, 1>;
pub type Msu = Nmos<500, 500, 1>;
pub type Msp = Pmos<150, 10_000, 1>;
pub type Msn = Nmos<1000, 5000, 1>;
",
        mn1 = part("Nmos", &s.mn1, 2),
        mn2 = part("Nmos", &s.mn2, 2),
        mirror = part("Pmos", &s.mirror, units),
        rw = group(s.rref_w_nm),
        rl = group(s.rref_segment_l_nm),
        segments = s.rref_segments,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_and_greatest_in_either_order() {
        assert_eq!(least_and_greatest(&[1.0, 3.0, 2.0]), (1.0, 3.0));
        assert_eq!(least_and_greatest(&[3.0, 1.0, 2.0]), (1.0, 3.0));
    }

    fn prediction(corner: &str, iout: [f64; 3], headroom: f64) -> Prediction {
        let bias = iout.map(|i| Bias {
            iref: i,
            iout: i,
            vgs_mn1: 0.45,
            vgs_mn2: 0.3,
            vsg_mp1: 0.5,
            vds_mn2: 0.1 + headroom,
            vdsat_mn2: 0.1,
        });
        Prediction { corner: corner.to_string(), bias }
    }

    #[test]
    fn worst_line_and_headroom_in_either_order() {
        let a = prediction("tt_27", [1.98e-6, 2.0e-6, 2.02e-6], 0.12);
        let b = prediction("ss_m40", [1.9e-6, 2.0e-6, 2.1e-6], 0.08);
        let sizes = Sizes {
            mn1: MosSize { w_nm: 1000, l_nm: 5000, nf: 1 },
            mn2: MosSize { w_nm: 1000, l_nm: 5000, nf: 1 },
            mirror: MosSize { w_nm: 1000, l_nm: 5000, nf: 1 },
            rref_segments: 1,
            rref_segment_l_nm: 1000,
            rref_w_nm: 500,
        };
        for predictions in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let outcome = Outcome { sizes: sizes.clone(), flat_density: 1e-6, predictions };
            let (line, corner) = outcome.worst_line();
            assert_eq!(corner, "ss_m40");
            assert!((line - 10.0).abs() < 1e-9);
            let (headroom, corner) = outcome.worst_headroom();
            assert_eq!(corner, "ss_m40");
            assert!((headroom - 0.08).abs() < 1e-9);
        }
    }

    #[test]
    fn line_change_of_a_falling_output() {
        let falling = prediction("ff_125", [2.1e-6, 2.0e-6, 1.9e-6], 0.1);
        assert!((falling.line_pct() - 10.0).abs() < 1e-9);
    }

    #[test]
    fn resistor_splits_into_legal_segments() {
        // 225 kOhm at 260 per square and 0.5 um is 432.7 um, eleven segments of 39.34 um
        let (segments, each) = rref_segments(&RECIPE, 225e3).unwrap();
        assert_eq!(segments, 11);
        assert!((f64::from(segments * each) - 432_692.0).abs() < 30.0, "{segments} x {each}");
        assert_eq!(each % 5, 0);
    }
}
