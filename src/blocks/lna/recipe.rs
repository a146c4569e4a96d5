//! The sizing recipe of the amplifier, worked from the gm/ID tables.

use super::parasitics::{self, Wiring};
use crate::blocks::iref::recipe as reference;
use crate::blocks::Sized;
use crate::equations::{self, Complex};
use crate::gmid::Table;
use crate::kit::corners::Corner;
use crate::kit::{self, Kit};
use crate::netlist::{cmim_fault, rppd_fault, MosKind};
use crate::sizer::{density_at_gm_id, fingered, group, per_um, worst_by, MosSize, Tables};

pub struct Recipe {
    pub l_nm: u32,
    /// the standard load of `iref`, which MB1 repeats and MB2 is made of
    pub bias_unit: MosSize,
    /// a finger as wide as the tables' reference device, so that ids per um holds
    pub finger_max_nm: u32,
    pub source_ohm: f64,
    pub s11_max_db: f64,
    pub gain_min_db: f64,
    pub nf_max_db: f64,
    pub load_farad: f64,
    pub band_hz: (f64, f64),
    pub signal_hz: f64,
    pub supply_target: f64,
    pub gamma: f64,
    /// CC over CC plus MP's gate capacitance
    pub coupling: f64,
    /// RB with CC sets a high-pass corner this far under the band
    pub highpass_below: f64,
    /// MB2 must slew MP's gate by its VSG within this time after the reference wakes
    pub slew_target: f64,
    pub rf_w_nm: u32,
    pub rb_w_nm: u32,
    pub rb_segment_max_nm: u32,
    pub rppd_sheet: f64,
    pub caps: Parasitics,
}

/// Capacitance per um of width that the tables leave out: the gate overlaps and the drain
/// junction, read from the kit's operating point of 5 um fingers at tt, 27 C.
pub struct Parasitics {
    pub nmos_overlap: f64,
    pub pmos_overlap: f64,
    pub nmos_junction: f64,
    pub pmos_junction: f64,
}

pub const RECIPE: Recipe = Recipe {
    l_nm: 130,
    bias_unit: MosSize { w_nm: 2000, l_nm: 1000, nf: 1 },
    finger_max_nm: 2000,
    source_ohm: 50.0,
    // the locked limits, which the sizer keeps the most margin to
    s11_max_db: -10.0,
    gain_min_db: 15.0,
    nf_max_db: 4.0,
    load_farad: 100e-15,
    band_hz: (0.4e9, 1.0e9),
    signal_hz: 868e6,
    // the locked limit is 1.5 mA at every corner and supply, and the extracted cell drew 2 to 3%
    // more than the schematic, which drew up to 5% more than the tables predict
    supply_target: 1.42e-3,
    // the textbook 1 read the noise bench 0.7 to 1.1 dB low, and with the sizer's own gm
    // 1.63 to 1.65 fits all 15 corners of the first sizes (signoff run signoff/lna.toml at
    // commit 0bc88d2)
    gamma: 1.64,
    coupling: 0.8,
    highpass_below: 100.0,
    slew_target: 100e-9,
    rf_w_nm: 1000,
    rb_w_nm: 500,
    rb_segment_max_nm: 40_000,
    rppd_sheet: 260.0,
    caps: Parasitics { nmos_overlap: 0.41e-15, pmos_overlap: 0.37e-15, nmos_junction: 0.19e-15, pmos_junction: 0.155e-15 },
};

/// The supplies of the locked rows, and the two ends at which the search judges a size.
pub const SUPPLIES: [f64; 3] = [1.08, 1.2, 1.32];
const SEARCH_SUPPLIES: [usize; 2] = [0, 2];

/// The parasitics file of the last extraction, which `kumbiasizer parasitics lna` writes.
pub const WIRING_FILE: &str = include_str!("parasitics.toml");

const SEARCH_CORNERS: [&str; 9] = ["tt_27", "tt_125", "ss_125", "ff_125", "sf_125", "fs_125", "ff_m40", "sf_m40", "tt_m40"];

// rppd's heads: 35 Ohm um of contact at each end, and 6 nm of extra width (the kit's rppd subcircuit)
const RPPD_HEAD_OHM_UM: f64 = 35.0;
const RPPD_WIDTH_GAIN_NM: f64 = 6.0;

#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub mb2_units: u32,
    pub pmos_unit: MosSize,
    pub mp_units: u32,
    pub nmos_unit: MosSize,
    pub mn_units: u32,
    pub rf_l_nm: u32,
    pub rb_segments: u32,
    pub rb_segment_l_nm: u32,
    pub cc_side_nm: u32,
}

impl Sizes {
    pub fn mp_w_um(&self) -> f64 {
        f64::from(self.mp_units) * self.pmos_unit.w_um()
    }

    pub fn mn_w_um(&self) -> f64 {
        f64::from(self.mn_units) * self.nmos_unit.w_um()
    }

    pub fn rf_ohm(&self, recipe: &Recipe) -> f64 {
        rppd_ohm(recipe.rf_w_nm, self.rf_l_nm, recipe.rppd_sheet)
    }

    pub fn rb_ohm(&self, recipe: &Recipe) -> f64 {
        f64::from(self.rb_segments) * rppd_ohm(recipe.rb_w_nm, self.rb_segment_l_nm, recipe.rppd_sheet)
    }

    pub fn cc_farad(&self) -> f64 {
        kit::cmim_farad(self.cc_side_nm, self.cc_side_nm)
    }
}

/// An rppd segment's resistance with its two heads.
pub fn rppd_ohm(w_nm: u32, l_nm: u32, sheet: f64) -> f64 {
    sheet * f64::from(l_nm) / (f64::from(w_nm) + RPPD_WIDTH_GAIN_NM) + 2.0 * RPPD_HEAD_OHM_UM * 1000.0 / f64::from(w_nm)
}

/// The segment length that gives `ohm`, on the 5 nm grid.
fn rppd_length(w_nm: u32, ohm: f64, sheet: f64) -> Result<u32, String> {
    let body = ohm - 2.0 * RPPD_HEAD_OHM_UM * 1000.0 / f64::from(w_nm);
    let l_nm = (body / sheet * (f64::from(w_nm) + RPPD_WIDTH_GAIN_NM) / 5.0).round() * 5.0;
    if !(l_nm.is_finite() && l_nm > 0.0) {
        return Err(format!("{ohm:.0} Ohm is less than the heads of an rppd {w_nm} nm wide"));
    }
    let l_nm = l_nm as u32;
    match rppd_fault(w_nm, l_nm) {
        Some(rule) => Err(format!("rppd of {ohm:.0} Ohm, {w_nm} by {l_nm} nm: {rule}")),
        None => Ok(l_nm),
    }
}

/// The bias and small-signal figures at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub vdd: f64,
    pub iref: f64,
    pub core: f64,
    pub supply: f64,
    pub vout: f64,
    pub vsg_mp: f64,
    pub gm_n: f64,
    pub gm_p: f64,
    pub gds: f64,
    pub cgg_p: f64,
    pub s11_worst_db: f64,
    pub s11_worst_hz: f64,
    pub gain_db: f64,
    pub nf_db: f64,
    pub wake_tau: f64,
    pub slew: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub sizes: Sizes,
    pub choice: Choice,
    pub predictions: Vec<Prediction>,
}

impl Outcome {
    /// The greatest or least of a figure over the corners, and its corner.
    pub fn worst(&self, figure: impl Fn(&Prediction) -> f64, greatest: bool) -> (f64, &str) {
        worst_by(&self.predictions, |p| &p.corner, figure, greatest)
    }
}

/// Small-signal values of the core at one bias, for the three-node model.
#[derive(Debug, Clone, Copy)]
pub struct Core {
    pub gm_n: f64,
    pub gm_p: f64,
    pub gds: f64,
    pub c_in: f64,
    pub c_gate_p: f64,
    pub c_feedback_n: f64,
    pub c_feedback_p: f64,
    pub c_out: f64,
    pub rf: f64,
    pub rb: f64,
    pub cc: f64,
}

impl Core {
    /// Input admittance, voltage gain v(RFOUT) / v(RFIN) and MP's gate per volt at RFIN, at
    /// `hz` with `load` farad on RFOUT. The nodes are RFIN, RFOUT and MP's gate. RB returns
    /// to MB3's gate, which is taken as ground.
    pub fn response(&self, hz: f64, load: f64) -> (Complex, Complex, Complex) {
        let w = 2.0 * std::f64::consts::PI * hz;
        let jc = |c: f64| Complex::new(0.0, w * c);
        let real = Complex::real;
        let feedback = real(1.0 / self.rf) + jc(self.c_feedback_n);

        // v(out) and v(gate) per volt at RFIN, from the two node equations
        //   out:  (vo - 1) F + gm_n + gm_p vg + vo (gds + j w Cout) + (vo - vg) j w Cgd_p = 0
        //   gate: (vg - 1) j w CC + vg (1/RB + j w Cgs_p) + (vg - vo) j w Cgd_p = 0
        let a = feedback + real(self.gds) + jc(self.c_out + load) + jc(self.c_feedback_p);
        let b = real(self.gm_p) - jc(self.c_feedback_p);
        let c = feedback - real(self.gm_n);
        let d = jc(self.c_feedback_p);
        let e = jc(self.cc) + real(1.0 / self.rb) + jc(self.c_gate_p) + jc(self.c_feedback_p);
        let f = jc(self.cc);
        // a vo + b vg = c and -d vo + e vg = f
        let vo = (c * e - b * f) / (a * e + b * d);
        let vg = (f + d * vo) / e;

        let into = jc(self.c_in) + feedback * (real(1.0) - vo) + jc(self.cc) * (real(1.0) - vg);
        (into, vo, vg)
    }
}

/// MN's VGS, which is also RFOUT's dc level, where it carries MP's current.
fn settle_output(nmos: &Table, pmos: &Table, sizes: &Sizes, l_nm: u32, vsg: f64, vdd: f64) -> Result<(f64, f64), String> {
    let mp_current = |vout: f64| -> Result<f64, String> { Ok(pmos.ids(l_nm, vdd - vout, 0.0, vsg)? * sizes.mp_w_um()) };
    let mn_current = |vout: f64| -> Result<f64, String> { Ok(nmos.ids(l_nm, vout, 0.0, vout)? * sizes.mn_w_um()) };
    let (mut low, mut high) = (0.1, 1.1);
    for _ in 0..36 {
        let middle = 0.5 * (low + high);
        if mn_current(middle)? < mp_current(middle)? {
            low = middle;
        } else {
            high = middle;
        }
    }
    let vout = 0.5 * (low + high);
    Ok((vout, mp_current(vout)?))
}

/// Bias, gain, match and noise at one corner and supply from the tables, with the wiring
/// scaled by the core width.
pub fn predict(recipe: &Recipe, tables: &Tables, sizes: &Sizes, wiring: &Wiring, corner: &str, vdd: f64, iref: f64) -> Result<Prediction, String> {
    let nmos = tables.get(MosKind::Nmos, corner)?;
    let pmos = tables.get(MosKind::Pmos, corner)?;
    let l = recipe.l_nm;

    // MB2 copies MB1 at PB's VDS, and MB3 carries that current as a diode
    let unit = &recipe.bias_unit;
    // MB1 is a diode, so its VDS is its VGS; a second lookup at the first VGS settles it
    let vgs_mb1 = nmos.vgs_for(unit.l_nm, 0.3, 0.0, per_um(iref, unit))?;
    let vgs_mb1 = nmos.vgs_for(unit.l_nm, vgs_mb1, 0.0, per_um(iref, unit))?;
    let mb1 = nmos.ids(unit.l_nm, vgs_mb1, 0.0, vgs_mb1)?;
    let mut vsg = 0.5;
    let mut diode = 0.0;
    for _ in 0..50 {
        diode = f64::from(sizes.mb2_units) * iref * nmos.ids(unit.l_nm, vdd - vsg, 0.0, vgs_mb1)? / mb1;
        let next = pmos.vgs_for(l, vsg, 0.0, per_um(diode, &sizes.pmos_unit))?;
        let settled = (next - vsg).abs() < 1e-7;
        vsg = next;
        if settled {
            break;
        }
    }
    let (vout, core) = settle_output(nmos, pmos, sizes, l, vsg, vdd)?;

    let n = nmos.at(l, vout, 0.0, vout)?;
    let p = pmos.at(l, vdd - vout, 0.0, vsg)?;
    let (wn, wp) = (sizes.mn_w_um(), sizes.mp_w_um());
    let caps = &recipe.caps;
    let wire = |net: &str| wiring.to_others(net, wn + wp);
    let across = |a: &str, b: &str| wiring.between(a, b, wn + wp);
    let small = Core {
        gm_n: n.gm * wn,
        gm_p: p.gm * wp,
        gds: n.gds * wn + p.gds * wp,
        c_in: (n.cgg + caps.nmos_overlap) * wn + wire("RFIN"),
        c_gate_p: (p.cgg + caps.pmos_overlap) * wp + wire("PGATE"),
        c_feedback_n: caps.nmos_overlap * wn + across("RFIN", "RFOUT"),
        c_feedback_p: caps.pmos_overlap * wp + across("RFOUT", "PGATE"),
        c_out: caps.nmos_junction * wn + caps.pmos_junction * wp + wire("RFOUT"),
        rf: sizes.rf_ohm(recipe),
        rb: sizes.rb_ohm(recipe),
        cc: sizes.cc_farad() + across("RFIN", "PGATE"),
    };

    let mut worst = (f64::NEG_INFINITY, 0.0);
    for step in 0..=60 {
        let hz = recipe.band_hz.0 + (recipe.band_hz.1 - recipe.band_hz.0) * f64::from(step) / 60.0;
        let (admittance, _, _) = small.response(hz, recipe.load_farad);
        let db = equations::reflection_db(admittance, recipe.source_ohm);
        if db > worst.0 {
            worst = (db, hz);
        }
    }
    let (_, gain, _) = small.response(recipe.signal_hz, recipe.load_farad);
    let kelvin = f64::from(Corner::find(corner)?.temp) + 273.15;
    let factor = equations::feedback_noise_factor_at(recipe.gamma, small.gm_n + small.gm_p, recipe.source_ohm, small.rf, kelvin);
    let gate = small.cc + small.c_gate_p;

    Ok(Prediction {
        corner: corner.to_string(),
        vdd,
        iref,
        core,
        // the reference draws about three times its output: two branches and IOUT
        supply: core + diode + 3.0 * iref,
        vout,
        vsg_mp: vsg,
        gm_n: small.gm_n,
        gm_p: small.gm_p,
        gds: small.gds,
        cgg_p: small.c_gate_p,
        s11_worst_db: worst.0,
        s11_worst_hz: worst.1,
        gain_db: 20.0 * gain.abs().log10(),
        nf_db: 10.0 * factor.log10(),
        wake_tau: small.rb * gate,
        slew: (gate + wire("PB")) * vsg / diode,
    })
}

fn square_cmim(farad: f64) -> Result<u32, String> {
    let side_um = (farad / kit::CMIM_F_PER_UM2).sqrt();
    let side_nm = ((side_um * 1000.0 / 5.0).ceil() * 5.0) as u32;
    match cmim_fault(side_nm, side_nm) {
        Some(rule) => Err(format!("CC of {:.2} pF as a square of {side_nm} nm: {rule}", farad * 1e12)),
        None => Ok(side_nm),
    }
}

/// One point of the sizer's search: the gm/ID of MN and of MP at tt, 27 C, and the input
/// resistance that RF is set for.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub gm_id_n: f64,
    pub gm_id_p: f64,
    pub match_ohm: f64,
}

/// Sizes the amplifier for a core current `core` at tt, 27 C.
fn size_at(recipe: &Recipe, tables: &Tables, wiring: &Wiring, iref_tt: f64, core: f64, choice: Choice) -> Result<Sizes, String> {
    let nmos = tables.get(MosKind::Nmos, "tt_27")?;
    let pmos = tables.get(MosKind::Pmos, "tt_27")?;
    let l = recipe.l_nm;

    // both devices carry the core current, each with its own gm and gds
    let density_n = density_at_gm_id(nmos, l, 0.5, 0.0, choice.gm_id_n)?;
    let density_p = density_at_gm_id(pmos, l, 0.7, 0.0, choice.gm_id_p)?;
    let n = nmos.at(l, 0.5, 0.0, nmos.vgs_for(l, 0.5, 0.0, density_n)?)?;
    let vsg = pmos.vgs_for(l, 0.7, 0.0, density_p)?;
    let p = pmos.at(l, 0.7, 0.0, vsg)?;
    let gds = (n.gds_over_id() + p.gds_over_id()) * core;
    let rf = equations::feedback_resistor(choice.match_ohm, (choice.gm_id_n + choice.gm_id_p) * core, 1.0 / gds);
    let rf_l_nm = rppd_length(recipe.rf_w_nm, rf, recipe.rppd_sheet)?;

    // CC for the coupling, RB for the high-pass corner. MP's drain overlap counts with the
    // Miller factor of the least gain, because RFOUT swings against the gate.
    let mp_w = core / density_p;
    let miller = 1.0 + 10f64.powf(recipe.gain_min_db / 20.0);
    let gate_p = (p.cgg + recipe.caps.pmos_overlap * (1.0 + miller)) * mp_w + wiring.to_others("PGATE", core / density_n + mp_w);
    let cc_side_nm = square_cmim(gate_p * recipe.coupling / (1.0 - recipe.coupling))?;
    let cc = kit::cmim_farad(cc_side_nm, cc_side_nm);
    let rb = 1.0 / (2.0 * std::f64::consts::PI * recipe.band_hz.0 / recipe.highpass_below * (cc + gate_p));
    let rb_total_l = (rb / recipe.rppd_sheet) * (f64::from(recipe.rb_w_nm) + RPPD_WIDTH_GAIN_NM);
    let rb_segments = (rb_total_l / f64::from(recipe.rb_segment_max_nm)).ceil().max(1.0) as u32;
    let rb_segment_l_nm = rppd_length(recipe.rb_w_nm, rb / f64::from(rb_segments), recipe.rppd_sheet)?;

    // MB3 is one unit of MP at its own VSD, which is its VSG. The first mirror step is what
    // fills a unit of two full fingers, or more where MB2 must slew MP's gate faster.
    let diode_density = pmos.ids(l, vsg, 0.0, vsg)?;
    let full_unit = 2.0 * f64::from(recipe.finger_max_nm) / 1000.0;
    let slew_units = ((cc + gate_p) * vsg / (iref_tt * recipe.slew_target)).ceil();
    let mb2_units = (full_unit * diode_density / iref_tt).round().max(slew_units).max(2.0) as u32;
    let pmos_unit = fingered(f64::from(mb2_units) * iref_tt / diode_density, l, recipe.finger_max_nm)?;
    let mp_units = (mp_w / pmos_unit.w_um()).round().max(1.0) as u32;
    let nmos_unit = fingered(full_unit, l, recipe.finger_max_nm)?;
    let mn_units = (core / density_n / nmos_unit.w_um()).round().max(1.0) as u32;
    Ok(Sizes { mb2_units, pmos_unit, mp_units, nmos_unit, mn_units, rf_l_nm, rb_segments, rb_segment_l_nm, cc_side_nm })
}

/// The least margin of the predicted S11, gain and noise figure to their limits, in dB.
fn least_margin(recipe: &Recipe, predictions: &[Prediction]) -> f64 {
    predictions
        .iter()
        .map(|p| (recipe.s11_max_db - p.s11_worst_db).min(p.gain_db - recipe.gain_min_db).min(recipe.nf_max_db - p.nf_db))
        .fold(f64::INFINITY, f64::min)
}

/// The sizes for a core current `core` with the greatest least margin over the rows. MN's
/// and MP's gm/ID and the input resistance that sets RF are searched on a grid at the hot
/// corners, where gain and noise are poorest, the fast cold ones, where the match is, and
/// tt, 27 C, and the best is then predicted at every corner.
fn size_for_margin(recipe: &Recipe, tables: &Tables, wiring: &Wiring, iref: &[(String, [f64; 3])], core: f64) -> Result<Outcome, String> {
    let current = |corner: &str| iref.iter().find(|(c, _)| c == corner).map(|(_, i)| *i).ok_or(format!("no reference current at {corner}"));
    let iref_tt = current("tt_27")?[1];
    let mut search: Vec<(&str, f64, f64)> = Vec::new();
    for corner in SEARCH_CORNERS {
        let currents = current(corner)?;
        for k in SEARCH_SUPPLIES {
            search.push((corner, SUPPLIES[k], currents[k]));
        }
    }

    let mut best: Option<(f64, Choice, Sizes)> = None;
    let mut misses = Vec::new();
    for n in 0..=14 {
        for p in 0..=14 {
            for m in 0..=8 {
                let choice = Choice { gm_id_n: 8.0 + f64::from(n), gm_id_p: 6.0 + f64::from(p), match_ohm: 50.0 + 5.0 * f64::from(m) };
                let trial = size_at(recipe, tables, wiring, iref_tt, core, choice).and_then(|sizes| {
                    let predictions = search
                        .iter()
                        .map(|(corner, vdd, i)| predict(recipe, tables, &sizes, wiring, corner, *vdd, *i))
                        .collect::<Result<Vec<_>, String>>()?;
                    Ok((least_margin(recipe, &predictions), sizes))
                });
                match trial {
                    Ok((margin, sizes)) => {
                        if best.as_ref().is_none_or(|(least, _, _)| margin > *least) {
                            best = Some((margin, choice, sizes));
                        }
                    }
                    Err(message) => misses.push(message),
                }
            }
        }
    }
    let Some((_, choice, sizes)) = best else {
        misses.truncate(2);
        return Err(format!("no size on the grid can be predicted; {}", misses.join("; ")));
    };
    let predictions = predict_all(recipe, tables, &sizes, wiring, iref)?;
    Ok(Outcome { sizes, choice, predictions })
}

/// Every corner at every supply.
pub fn predict_all(recipe: &Recipe, tables: &Tables, sizes: &Sizes, wiring: &Wiring, iref: &[(String, [f64; 3])]) -> Result<Vec<Prediction>, String> {
    let mut predictions = Vec::new();
    for (corner, currents) in iref {
        for (vdd, current) in SUPPLIES.iter().zip(currents) {
            predictions.push(predict(recipe, tables, sizes, wiring, corner, *vdd, *current)?);
        }
    }
    Ok(predictions)
}

/// Sizes the amplifier with the most core current whose predicted supply stays under the
/// target at every corner and supply.
pub fn size(recipe: &Recipe, tables: &Tables, wiring: &Wiring, iref: &[(String, [f64; 3])]) -> Result<Outcome, String> {
    // the supply follows the core current, so a few rescaled rounds land under the target
    let mut core = recipe.supply_target;
    for _ in 0..8 {
        let outcome = size_for_margin(recipe, tables, wiring, iref, core)?;
        let (supply, _) = outcome.worst(|p| p.supply, true);
        if supply <= recipe.supply_target {
            return Ok(outcome);
        }
        core *= 0.998 * recipe.supply_target / supply;
    }
    Err(format!("no core current keeps the predicted supply under {:.2} mA at every corner", recipe.supply_target * 1e3))
}

/// The reference's predicted output current at every corner, at 1.08, 1.2 and 1.32 V.
fn reference_currents(kit: &Kit, tables: &Tables) -> Result<Vec<(String, [f64; 3])>, String> {
    let rppd = kit::rppd::read(kit)?;
    let outcome = reference::size(&reference::RECIPE, tables, &rppd)?;
    Ok(outcome.predictions.iter().map(|p| (p.corner.clone(), p.bias.map(|b| b.iout))).collect())
}

/// The amplifier's entry in the block list.
pub fn sized(kit: &Kit, tables: &Tables, model_hash: &str) -> Result<Sized, String> {
    let wiring = parasitics::parse(WIRING_FILE).map_err(|e| format!("src/blocks/lna/parasitics.toml: {e}"))?;
    let iref = reference_currents(kit, tables)?;
    let outcome = size(&RECIPE, tables, &wiring, &iref)?;
    let mut lines = vec![format!("wiring from {}", wiring.run)];
    lines.extend(summary(&RECIPE, &outcome));
    Ok(Sized { summary: lines, sizes_rs: render(&RECIPE, &outcome, model_hash) })
}

/// What the sizer chose and what the tables predict, a line each.
pub fn summary(recipe: &Recipe, outcome: &Outcome) -> Vec<String> {
    let s = &outcome.sizes;
    let um = |nm: u32| f64::from(nm) / 1000.0;
    let mut lines = vec![
        format!("MN {} units of {}/{} um in {} fingers, {:.1} um in all", s.mn_units, um(s.nmos_unit.w_nm), um(s.nmos_unit.l_nm), s.nmos_unit.nf, s.mn_w_um()),
        format!("MP {} units of {}/{} um in {} fingers, {:.1} um in all, MB3 one unit", s.mp_units, um(s.pmos_unit.w_nm), um(s.pmos_unit.l_nm), s.pmos_unit.nf, s.mp_w_um()),
        format!("MB2 {} units of MB1 ({}/{} um), the mirror steps {} and {}", s.mb2_units, um(recipe.bias_unit.w_nm), um(recipe.bias_unit.l_nm), s.mb2_units, s.mp_units),
        format!(
            "gm/ID {} for MN and {} for MP at tt_27 and RF for {} Ohm at the input, the greatest least margin to the S11, gain and noise limits",
            outcome.choice.gm_id_n,
            outcome.choice.gm_id_p,
            outcome.choice.match_ohm,
        ),
        format!("RF {}/{} um, {:.0} Ohm", um(recipe.rf_w_nm), um(s.rf_l_nm), s.rf_ohm(recipe)),
        format!("RB {} segments of {}/{} um, {:.1} kOhm", s.rb_segments, um(recipe.rb_w_nm), um(s.rb_segment_l_nm), s.rb_ohm(recipe) / 1e3),
        format!("CC {} um square, {:.3} pF", um(s.cc_side_nm), s.cc_farad() * 1e12),
        "predicted: corner, VDD, supply mA, RFOUT V, gm mS, S11 dB (worst, GHz), gain dB, NF dB, RB tau ns, slew ns".to_string(),
    ];
    for p in &outcome.predictions {
        lines.push(format!(
            "{:<7} {:.2} {:.3} {:.3} {:.1} {:.2} ({:.2}) {:.2} {:.2} {:.1} {:.1}",
            p.corner,
            p.vdd,
            p.supply * 1e3,
            p.vout,
            (p.gm_n + p.gm_p) * 1e3,
            p.s11_worst_db,
            p.s11_worst_hz / 1e9,
            p.gain_db,
            p.nf_db,
            p.wake_tau * 1e9,
            p.slew * 1e9
        ));
    }
    for vdd in SUPPLIES {
        let at: Vec<Prediction> = outcome.predictions.iter().filter(|p| p.vdd == vdd).cloned().collect();
        let (s11, s11_at) = worst_by(&at, |p| &p.corner, |p| p.s11_worst_db, true);
        let (gain, gain_at) = worst_by(&at, |p| &p.corner, |p| p.gain_db, false);
        let (nf, nf_at) = worst_by(&at, |p| &p.corner, |p| p.nf_db, true);
        let (supply, supply_at) = worst_by(&at, |p| &p.corner, |p| p.supply, true);
        lines.push(format!(
            "predicted worst at {vdd} V: S11 {s11:.2} dB ({s11_at}), gain {gain:.2} dB ({gain_at}), NF {nf:.2} dB ({nf_at}), supply {:.3} mA ({supply_at})",
            supply * 1e3
        ));
    }
    lines
}

/// The text of sizes.rs for the outcome.
pub fn render(recipe: &Recipe, outcome: &Outcome, model_hash: &str) -> String {
    let s = &outcome.sizes;
    let mos = |kind: &str, size: &MosSize| format!("{kind}<{}, {}, {}>", group(size.w_nm), group(size.l_nm), size.nf);
    format!(
        "// generated by `kumbiasizer size lna` from the gm/ID tables of models {model_hash}
use crate::netlist::{{Cmim, Nmos, Pmos, Rppd}};

// bias mirror: MB1 is the standard load, MB2 repeats it and MB3 is one unit of MP
pub type BiasUnit = {bias};
pub const MB2_UNITS: usize = {mb2};
pub type PmosUnit = {pmos};
pub const MP_UNITS: usize = {mp};

// core
pub type NmosUnit = {nmos};
pub const MN_UNITS: usize = {mn};
pub type Feedback = Rppd<{rfw}, {rfl}, 0>;
pub type BiasSegment = Rppd<{rbw}, {rbl}, 0>;
pub const RB_SEGMENTS: usize = {rbn};
pub type Coupling = Cmim<{cc}, {cc}>;

// fixed by the recipe: EN low holds MP's gate at VDD and opens the bias mirror's sources
pub type EnablePmos = Pmos<500, 130, 1>;
pub type EnableNmos = Nmos<3000, 130, 2>;
",
        bias = mos("Nmos", &recipe.bias_unit),
        mb2 = s.mb2_units,
        pmos = mos("Pmos", &s.pmos_unit),
        mp = s.mp_units,
        nmos = mos("Nmos", &s.nmos_unit),
        mn = s.mn_units,
        rfw = group(recipe.rf_w_nm),
        rfl = group(s.rf_l_nm),
        rbw = group(recipe.rb_w_nm),
        rbl = group(s.rb_segment_l_nm),
        rbn = s.rb_segments,
        cc = group(s.cc_side_nm),
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn prediction(corner: &str, s11: f64, gain: f64, nf: f64, supply: f64) -> Prediction {
        Prediction {
            corner: corner.to_string(),
            vdd: 1.2,
            iref: 2e-6,
            core: supply,
            supply,
            vout: 0.5,
            vsg_mp: 0.55,
            gm_n: 0.02,
            gm_p: 0.015,
            gds: 0.002,
            cgg_p: 1e-13,
            s11_worst_db: s11,
            s11_worst_hz: 0.4e9,
            gain_db: gain,
            nf_db: nf,
            wake_tau: 3e-8,
            slew: 5e-8,
        }
    }

    fn sizes() -> Sizes {
        Sizes {
            mb2_units: 10,
            pmos_unit: MosSize { w_nm: 4000, l_nm: 130, nf: 2 },
            mp_units: 40,
            nmos_unit: MosSize { w_nm: 4000, l_nm: 130, nf: 2 },
            mn_units: 75,
            rf_l_nm: 2440,
            rb_segments: 1,
            rb_segment_l_nm: 38_000,
            cc_side_nm: 36_500,
        }
    }

    #[test]
    fn worst_and_least_margin_in_either_order() {
        let a = prediction("tt_27", -13.0, 17.0, 3.0, 1.2e-3);
        let b = prediction("fs_125", -10.5, 15.8, 3.9, 1.3e-3);
        for predictions in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let outcome = Outcome { sizes: sizes(), choice: Choice { gm_id_n: 16.0, gm_id_p: 12.0, match_ohm: 65.0 }, predictions };
            assert_eq!(outcome.worst(|p| p.s11_worst_db, true), (-10.5, "fs_125"));
            assert_eq!(outcome.worst(|p| p.gain_db, false), (15.8, "fs_125"));
            assert_eq!(outcome.worst(|p| p.supply, true), (1.3e-3, "fs_125"));
            // noise 0.1 dB from its limit is the least of 0.5, 0.8 and 0.1
            assert!((least_margin(&RECIPE, &outcome.predictions) - 0.1).abs() < 1e-9);
        }
    }

    #[test]
    fn a_row_just_past_its_limit_has_a_negative_margin() {
        let past = prediction("ff_125", -9.99, 16.0, 3.0, 1.2e-3);
        assert!((least_margin(&RECIPE, &[past]) + 0.01).abs() < 1e-9);
        let low_gain = prediction("ff_125", -12.0, 14.99, 3.0, 1.2e-3);
        assert!((least_margin(&RECIPE, &[low_gain]) + 0.01).abs() < 1e-9);
    }

    #[test]
    fn rppd_resistance_with_its_heads() {
        // 2.44 um at 1 um wide: 260 x 2440 / 1006 = 630.6 Ohm of body and 2 x 35 Ohm of heads
        assert!((rppd_ohm(1000, 2440, 260.0) - 700.6).abs() < 0.1);
        let l = rppd_length(1000, 700.6, 260.0).unwrap();
        assert_eq!(l, 2440);
        assert!(rppd_length(1000, 60.0, 260.0).is_err());
        assert!(rppd_length(500, 200.0, 260.0).unwrap_err().contains("under 0.5 um"));
    }

    #[test]
    fn cmim_squares_round_up_and_stop_at_mim_g() {
        // 2 pF at 1.5 fF/um2 is a 36.515 um square, rounded up to the 5 nm grid
        assert_eq!(square_cmim(2e-12).unwrap(), 36_515);
        assert!(square_cmim(9e-12).unwrap_err().contains("Mim.g"));
    }

    #[test]
    fn the_three_node_model_falls_back_to_the_plain_relations() {
        // no capacitance, CC and RB so large that MP's gate follows RFIN
        let core = Core {
            gm_n: 20e-3,
            gm_p: 5e-3,
            gds: 1.0 / 1500.0,
            c_in: 0.0,
            c_gate_p: 0.0,
            c_feedback_n: 0.0,
            c_feedback_p: 0.0,
            c_out: 0.0,
            rf: 1000.0,
            rb: 1e12,
            cc: 1.0,
        };
        let (admittance, gain, gate) = core.response(1e6, 0.0);
        assert!((gain.re + equations::feedback_gain(25e-3, 1000.0, 1500.0)).abs() < 1e-6, "{gain:?}");
        assert!(gain.im.abs() < 1e-6);
        assert!((gate.re - 1.0).abs() < 1e-9);
        // what is left of the input admittance is RF's, (1 - Av) / RF
        let rin = equations::feedback_input_resistance(1000.0, 25e-3, 1500.0);
        let expected = 1.0 / rin;
        let rf_part = (1.0 - gain.re) / 1000.0;
        assert!((rf_part - expected).abs() < 1e-9);
        assert!(admittance.re > expected, "CC's 1 F adds to the input");
    }

    #[test]
    fn the_rendered_sizes_name_every_type() {
        let outcome = Outcome { sizes: sizes(), choice: Choice { gm_id_n: 16.0, gm_id_p: 12.0, match_ohm: 65.0 }, predictions: vec![] };
        let text = render(&RECIPE, &outcome, "sha256:0");
        assert!(text.starts_with("// generated by `kumbiasizer size lna`"));
        for line in [
            "pub type PmosUnit = Pmos<4000, 130, 2>;",
            "pub const MP_UNITS: usize = 40;",
            "pub type Feedback = Rppd<1000, 2440, 0>;",
            "pub type BiasSegment = Rppd<500, 38_000, 0>;",
            "pub type Coupling = Cmim<36_500, 36_500>;",
            "pub type EnablePmos = Pmos<500, 130, 1>;",
            "pub type EnableNmos = Nmos<3000, 130, 2>;",
        ] {
            assert!(text.contains(line), "{line}");
        }
    }
}
