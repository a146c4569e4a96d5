//! The sizing recipe of the trimmed reference: the unit, N0 and K of the output mirror, and
//! the code that the tables predict at every corner.

use crate::blocks::iref::recipe::{self as core, Bias, Recipe as CoreRecipe, Sizes as CoreSizes, RECIPE as CORE};
use crate::gmid::L_NM;
use crate::kit::cards::{PmosMismatch, RppdSheets};
use crate::kit::corners::LOCKED;
use crate::kit::rppd::RppdTemp;
use crate::netlist::MosKind;
use crate::sizer::{fingered, group, MosSize, Tables};

pub struct Recipe {
    /// IOUT that the search aims at, at 27 C and 1.2 V, as TARGET of benches/iref_trim/decks.py.
    /// It sits under 2 uA because the trimmed current drifts up more than down over
    /// temperature and supply: aimed at 2 uA it spread from 1.976 to 2.120 uA over the 15 corners
    pub target: f64,
    pub spare_codes: u32,
    /// 3-sigma mismatch of the untrimmed output, rounded up from the 500-sample Monte Carlo
    /// of `iref` (sigma/mean 0.0188, reports/iref-mc.md)
    pub mismatch_3sigma: f64,
    /// gate capacitance that every unit together may put on PG. The loop settles through PG, so
    /// a longer unit matches better but wakes slower: units of 1.815/5 um (about 14 pF) woke in
    /// 2.69 us at ff_125 on the schematic and units of 0.725/2 um in 0.96 us
    pub pg_capacitance_max: f64,
    pub unit_l_least_nm: u32,
    /// VSD minus VDSAT that every unit keeps behind its switch
    pub unit_headroom: f64,
    pub switch_l_nm: u32,
    pub switch_w_step_nm: u32,
}

pub const RECIPE: Recipe = Recipe {
    target: 1.95e-6,
    spare_codes: 4,
    mismatch_3sigma: 0.06,
    pg_capacitance_max: 5e-12,
    unit_l_least_nm: 1000,
    unit_headroom: 0.1,
    switch_l_nm: 130,
    switch_w_step_nm: 100,
};

pub const CODES: u32 = 64;
const SEARCH_VDD: f64 = 1.2;
const SUPPLIES: [f64; 3] = [1.08, 1.2, 1.32];
const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const RESISTORS: [&str; 3] = ["typ", "bcs", "wcs"];

/// The output mirror's fixed group and unit count of the input.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Range {
    pub k: u32,
    pub n0: u32,
}

impl Range {
    /// The largest K whose 64 codes cover untrimmed outputs from `low` to `high` with the spare
    /// codes at each end, and the N0 that centres them.
    pub fn covering(low: f64, high: f64, target: f64, spare: u32) -> Result<Range, String> {
        if !(low > 0.0 && high > low && target > 0.0) {
            return Err(format!("no range covers untrimmed outputs from {low:e} to {high:e} A"));
        }
        let usable = f64::from(CODES - 1 - 2 * spare);
        let widest = (usable / (target / low - target / high)).floor() as u32;
        // N0 is whole, so a K at the edge may leave no N0 with the spare codes at both ends
        for k in (1..=widest).rev() {
            let centre = 0.5 * (target * f64::from(k) / low + target * f64::from(k) / high) - 0.5 * f64::from(CODES - 1);
            for n0 in [centre.round(), centre.floor(), centre.ceil()] {
                let range = Range { k, n0: n0.max(0.0) as u32 };
                let (least, most) = (range.exact_code(target, high), range.exact_code(target, low));
                if least >= f64::from(spare) && most <= f64::from(CODES - 1 - spare) {
                    return Ok(range);
                }
            }
        }
        Err(format!("no K gives {spare} spare codes at each end for untrimmed outputs from {low:e} to {high:e} A"))
    }

    /// The code, not rounded, that brings an untrimmed output `untrimmed` to `target`.
    pub fn exact_code(&self, target: f64, untrimmed: f64) -> f64 {
        target * f64::from(self.k) / untrimmed - f64::from(self.n0)
    }

    /// The nearest code in 0 to 63, as the bench's search and comparison find it.
    pub fn code(&self, target: f64, untrimmed: f64) -> u32 {
        self.exact_code(target, untrimmed).round().clamp(0.0, f64::from(CODES - 1)) as u32
    }

    pub fn trimmed(&self, code: u32, untrimmed: f64) -> f64 {
        f64::from(self.n0 + code) / f64::from(self.k) * untrimmed
    }
}

/// One corner of a configuration with the code that the tables predict for it.
#[derive(Debug, Clone, PartialEq)]
pub struct Predicted {
    pub corner: String,
    pub code: u32,
    /// IOUT after the trim at 1.08, 1.2 and 1.32 V
    pub iout: [f64; 3],
    pub isupply: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub range: Range,
    pub unit: MosSize,
    pub unit_sigma: f64,
    pub pg_capacitance: f64,
    pub switch: MosSize,
    /// the greatest drop of a switch and the least unit headroom behind it
    pub switch_drop: f64,
    pub unit_headroom: f64,
    /// untrimmed output at 27 C and 1.2 V, least and greatest over process and resistors
    pub spread: (f64, f64),
    pub locked: Vec<Predicted>,
    pub crossings: Vec<Predicted>,
}

struct Kit<'a> {
    tables: &'a Tables,
    core: &'a CoreSizes,
    rppd: &'a RppdTemp,
    sheets: RppdSheets,
}

impl Kit<'_> {
    fn sheet(&self, resistor: &str) -> f64 {
        match resistor {
            "bcs" => self.sheets.bcs,
            "wcs" => self.sheets.wcs,
            _ => self.sheets.typ,
        }
    }

    /// The loop with MP1, MP2 and one output device of `mirror`, RREF at its sheet and temperature.
    fn solve(&self, mirror: &MosSize, process: &str, temp: i32, resistor: &str, vdd: f64) -> Result<Bias, String> {
        let corner = format!("{process}_{}", if temp < 0 { format!("m{}", -temp) } else { temp.to_string() });
        let recipe = CoreRecipe { rppd_sheet: self.sheet(resistor) * self.rppd.ratio(f64::from(temp)), ..CORE };
        let sizes = CoreSizes { mirror: *mirror, ..self.core.clone() };
        core::solve(&recipe, self.tables, &sizes, &corner, vdd)
    }

    /// Untrimmed output at 27 C and 1.2 V, least and greatest over process and resistor corner.
    fn spread(&self, mirror: &MosSize) -> Result<(f64, f64), String> {
        let mut all = Vec::new();
        for process in PROCESSES {
            for resistor in RESISTORS {
                all.push(self.solve(mirror, process, 27, resistor, SEARCH_VDD)?.iout);
            }
        }
        Ok(core::least_and_greatest(&all))
    }
}

/// MP1 as K units of `unit`.
fn input_of(unit: &MosSize, k: u32) -> MosSize {
    MosSize { w_nm: unit.w_nm * k, l_nm: unit.l_nm, nf: k }
}

/// The longest unit, at the W over L that K units need to match `iref`'s mirror, whose units
/// together keep PG's gate capacitance within the recipe's, with its current sigma.
fn choose_unit(recipe: &Recipe, kit: &Kit, mismatch: &PmosMismatch, k: u32) -> Result<(MosSize, f64, f64), String> {
    let aspect = f64::from(kit.core.mirror.w_nm) / f64::from(kit.core.mirror.l_nm) / f64::from(k);
    let pmos = kit.tables.get(MosKind::Pmos, "tt_27")?;
    // MP1, MP2, the fixed group near K and the 63 binary units
    let units = f64::from(3 * k + CODES - 1);
    let mut misses = Vec::new();
    for l_nm in L_NM.iter().rev().copied().filter(|&l| l >= recipe.unit_l_least_nm) {
        let unit = match fingered(aspect * f64::from(l_nm) / 1000.0, l_nm, crate::kit::FINGER_W_MAX_NM) {
            Ok(unit) if unit.nf == 1 => unit,
            Ok(_) => continue,
            Err(e) => {
                misses.push(format!("L {l_nm} nm: {e}"));
                continue;
            }
        };
        let per_um = recipe.target / f64::from(k) / unit.w_um();
        let mut vsg: f64 = 0.5;
        for _ in 0..20 {
            vsg = pmos.vgs_for(l_nm, vsg.clamp(0.05, 1.2), 0.0, per_um)?;
        }
        let point = pmos.at(l_nm, vsg, 0.0, vsg)?;
        let capacitance = units * point.cgg * unit.w_um();
        let area = unit.w_um() * f64::from(l_nm) / 1000.0;
        let sigma = mismatch.current_sigma(area, point.gm_over_id());
        if capacitance <= recipe.pg_capacitance_max {
            return Ok((unit, sigma, capacitance));
        }
        misses.push(format!("L {l_nm} nm: {:.1} pF", capacitance * 1e12));
    }
    Err(format!("no unit keeps PG under {:.1} pF: {}", recipe.pg_capacitance_max * 1e12, misses.join(", ")))
}

/// The drop across a switch finger of `width_um` that carries `current` into IOUT at `vout`.
/// Above 0.6 V of body bias the tables stop and their edge is used.
fn switch_drop(pmos: &crate::gmid::Table, l_nm: u32, width_um: f64, current: f64, vdd: f64, vout: f64) -> Result<f64, String> {
    let carried = |drop: f64| -> Result<f64, String> {
        let source = vout + drop;
        Ok(width_um * pmos.ids(l_nm, drop, (vdd - source).clamp(0.0, 0.6), source)?)
    };
    let (mut low, mut high) = (0.025, 0.6);
    if carried(high)? < current {
        return Err(format!("a switch finger of {width_um} um cannot carry {current:e} A within 0.6 V"));
    }
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if carried(middle)? < current { low = middle } else { high = middle }
    }
    Ok(high)
}

/// One finger of the switches: every group's switch has a finger for each unit, so every switch
/// drops the same voltage and the code steps stay equal. The finger is the narrowest that leaves
/// each unit its headroom at every corner and supply.
fn choose_switch(recipe: &Recipe, kit: &Kit, range: &Range, unit: &MosSize) -> Result<(MosSize, f64, f64), String> {
    let mirror = input_of(unit, range.k);
    let step = f64::from(recipe.switch_w_step_nm) / 1000.0;
    let mut width_um = f64::from(crate::kit::FINGER_W_FINE_NM) / 1000.0;
    while width_um <= f64::from(crate::kit::FINGER_W_MAX_NM) / 1000.0 {
        let (mut least, mut worst_drop) = (f64::INFINITY, 0.0f64);
        for corner in LOCKED {
            let (nmos, pmos) = (kit.tables.get(MosKind::Nmos, corner.name)?, kit.tables.get(MosKind::Pmos, corner.name)?);
            for resistor in RESISTORS {
                for vdd in SUPPLIES {
                    let bias = kit.solve(&mirror, corner.process, corner.temp, resistor, vdd)?;
                    let per_unit = bias.iout / f64::from(range.k);
                    let trimmed = recipe.target * 1.05;
                    let vout = nmos.vgs_for(CORE.load.l_nm, 0.6, 0.0, trimmed / CORE.load.w_um())?;
                    let drop = switch_drop(pmos, recipe.switch_l_nm, width_um, per_unit, vdd, vout)?;
                    let vsd = vdd - vout - drop;
                    let vdsat = pmos.at(unit.l_nm, vsd.clamp(0.025, 1.2), 0.0, bias.vsg_mp1)?.vdss;
                    least = least.min(vsd - vdsat);
                    worst_drop = worst_drop.max(drop);
                }
            }
        }
        if least >= recipe.unit_headroom {
            let finger = fingered(width_um, recipe.switch_l_nm, crate::kit::FINGER_W_MAX_NM)?;
            return Ok((finger, worst_drop, least));
        }
        width_um += step;
    }
    Err(format!("no switch finger leaves the units {:.0} mV of headroom", recipe.unit_headroom * 1e3))
}

fn predict(recipe: &Recipe, kit: &Kit, range: &Range, mirror: &MosSize, resistors: &[&str]) -> Result<Vec<Predicted>, String> {
    let mut out = Vec::new();
    for resistor in resistors {
        for corner in LOCKED {
            let found = kit.solve(mirror, corner.process, 27, resistor, SEARCH_VDD)?;
            let code = range.code(recipe.target, found.iout);
            let mut iout = [0.0; 3];
            let mut isupply: f64 = 0.0;
            for (slot, vdd) in iout.iter_mut().zip(SUPPLIES) {
                let bias = kit.solve(mirror, corner.process, corner.temp, resistor, vdd)?;
                *slot = range.trimmed(code, bias.iout);
                if vdd == SEARCH_VDD {
                    isupply = 2.0 * bias.iref + *slot;
                }
            }
            let name = if *resistor == "typ" { corner.name.to_string() } else { format!("{}_r{resistor}", corner.name) };
            out.push(Predicted { corner: name, code, iout, isupply });
        }
    }
    Ok(out)
}

pub fn size(recipe: &Recipe, tables: &Tables, core: &CoreSizes, rppd: &RppdTemp, sheets: RppdSheets, mismatch: &PmosMismatch) -> Result<Outcome, String> {
    let kit = Kit { tables, core, rppd, sheets };

    // K from the spread with iref's own mirror, then again with the chosen unit until K settles
    let mut mirror = core.mirror;
    let mut last = None;
    for _ in 0..4 {
        let spread = kit.spread(&mirror)?;
        let low = spread.0 * (1.0 - recipe.mismatch_3sigma);
        let high = spread.1 * (1.0 + recipe.mismatch_3sigma);
        let range = Range::covering(low, high, recipe.target, recipe.spare_codes)?;
        let (unit, unit_sigma, pg_capacitance) = choose_unit(recipe, &kit, mismatch, range.k)?;
        mirror = input_of(&unit, range.k);
        if last == Some(range) {
            let (switch, switch_drop, unit_headroom) = choose_switch(recipe, &kit, &range, &unit)?;
            let locked = predict(recipe, &kit, &range, &mirror, &["typ"])?;
            let mut crossings = predict(recipe, &kit, &range, &mirror, &["bcs", "wcs"])?;
            crossings.insert(0, locked[0].clone());
            return Ok(Outcome { range, unit, unit_sigma, pg_capacitance, switch, switch_drop, unit_headroom, spread, locked, crossings });
        }
        last = Some(range);
    }
    Err("K did not settle between the spread and the unit".to_string())
}

/// The trimmed reference's entry in the block list.
pub fn sized(kit: &crate::kit::Kit, tables: &Tables, model_hash: &str) -> Result<crate::blocks::Sized, String> {
    let rppd = crate::kit::rppd::read(kit)?;
    let sheets = crate::kit::cards::rppd_sheets(kit)?;
    let mismatch = crate::kit::cards::pmos_mismatch(kit)?;
    let core = core::size(&CORE, tables, &rppd)?.sizes;
    let outcome = size(&RECIPE, tables, &core, &rppd, sheets, &mismatch)?;
    Ok(crate::blocks::Sized { summary: summary(&RECIPE, &outcome), sizes_rs: render(&outcome, model_hash) })
}

fn codes_line(title: &str, predicted: &[Predicted]) -> String {
    let codes: Vec<String> = predicted.iter().map(|p| format!("{} {}", p.corner, p.code)).collect();
    format!("predicted code, {title}: {}", codes.join(", "))
}

fn iout_line(title: &str, predicted: &[Predicted]) -> String {
    let all: Vec<f64> = predicted.iter().flat_map(|p| p.iout).collect();
    let (low, high) = core::least_and_greatest(&all);
    let isupply = predicted.iter().map(|p| p.isupply).fold(0.0, f64::max);
    format!("predicted IOUT after the trim, {title}: {:.3} to {:.3} uA at 1.08, 1.2 and 1.32 V; supply {:.2} uA at worst", low * 1e6, high * 1e6, isupply * 1e6)
}

pub fn summary(recipe: &Recipe, outcome: &Outcome) -> Vec<String> {
    let um = |nm: u32| f64::from(nm) / 1000.0;
    let Range { k, n0 } = outcome.range;
    let (low, high) = outcome.spread;
    vec![
        format!(
            "unit {}/{} um, {:.2} pF of gate on PG from every unit, current sigma {:.2}% from the kit's mismatch card; MP1 and MP2 {k} units each, fixed group N0 {n0}",
            um(outcome.unit.w_nm),
            um(outcome.unit.l_nm),
            outcome.pg_capacitance * 1e12,
            100.0 * outcome.unit_sigma
        ),
        format!(
            "untrimmed IOUT {:.3} to {:.3} uA at 27 C and 1.2 V over process and rppd's corners, {:.3} to {:.3} uA with {:.0}% for 3-sigma mismatch",
            low * 1e6,
            high * 1e6,
            low * (1.0 - recipe.mismatch_3sigma) * 1e6,
            high * (1.0 + recipe.mismatch_3sigma) * 1e6,
            100.0 * recipe.mismatch_3sigma
        ),
        format!(
            "range IOUT/IREF {:.4} to {:.4} in steps of 1/{k}, codes {:.1} to {:.1} for that spread",
            f64::from(n0) / f64::from(k),
            f64::from(n0 + CODES - 1) / f64::from(k),
            outcome.range.exact_code(recipe.target, high * (1.0 + recipe.mismatch_3sigma)),
            outcome.range.exact_code(recipe.target, low * (1.0 - recipe.mismatch_3sigma)),
        ),
        format!(
            "switch finger {}/{} um, one for each unit of its group; drop {:.0} mV at worst, unit VSD minus VDSAT {:.0} mV at least",
            um(outcome.switch.w_nm),
            um(outcome.switch.l_nm),
            outcome.switch_drop * 1e3,
            outcome.unit_headroom * 1e3
        ),
        codes_line("iref-trim", &outcome.locked),
        codes_line("iref-trim-crossings", &outcome.crossings),
        iout_line("iref-trim", &outcome.locked),
        iout_line("iref-trim-crossings", &outcome.crossings),
    ]
}

pub fn render(outcome: &Outcome, model_hash: &str) -> String {
    let (unit, finger) = (&outcome.unit, &outcome.switch);
    let switches: String = (0..6)
        .map(|bit| format!("pub type Switch{bit} = Pmos<{}, {}, {}>;\n", group(finger.w_nm << bit), group(finger.l_nm), 1u32 << bit))
        .collect();
    format!(
        "// generated by `kumbiasizer size iref_trim` from the gm/ID tables of models {model_hash}
use crate::netlist::Pmos;

// mirror unit: MP1 and MP2 are K units each, the output N0 fixed units and six binary groups
pub type TrimUnit = Pmos<{}, {}, 1>;
pub const K: usize = {};
pub const N0: usize = {};

// group switches, a finger for each unit of the group
{switches}",
        group(unit.w_nm),
        group(unit.l_nm),
        outcome.range.k,
        outcome.range.n0,
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn range_covers_the_spread_with_spare_codes() {
        // 1.5 to 2.7 uA: 55 usable codes over 2 (1/1.5 - 1/2.7) = 0.5926 per unit of K gives K 92
        let range = Range::covering(1.5e-6, 2.7e-6, 2e-6, 4).unwrap();
        assert_eq!(range.k, 92);
        let (least, most) = (range.exact_code(2e-6, 2.7e-6), range.exact_code(2e-6, 1.5e-6));
        assert!(least >= 4.0 && most <= 59.0, "{least} {most}");
        assert!((least + most - 63.0).abs() <= 1.0, "centred: {least} {most}");
    }

    #[test]
    fn a_spread_just_past_the_range_takes_a_smaller_k() {
        // K 92 and N0 60 put 2.875 uA at code 4 and 1.5462 uA at code 59, so a spread down to
        // 1.5463 uA fits K 92 and one down to 1.5447 uA, 0.1% wider, needs K 91
        let fits = Range::covering(1.5463e-6, 2.875e-6, 2e-6, 4).unwrap();
        let wider = Range::covering(1.5447e-6, 2.875e-6, 2e-6, 4).unwrap();
        assert_eq!((fits.k, fits.n0, wider.k), (92, 60, 91));
    }

    #[test]
    fn no_range_for_a_garbled_or_reversed_spread() {
        assert!(Range::covering(2.7e-6, 1.5e-6, 2e-6, 4).is_err());
        assert!(Range::covering(f64::NAN, 1.5e-6, 2e-6, 4).is_err());
        assert!(Range::covering(0.1e-6, 20e-6, 2e-6, 4).is_err());
    }

    #[test]
    fn code_rounds_to_the_nearer_and_stays_in_range() {
        let range = Range { k: 100, n0: 70 };
        // 2 uA from 2 uA untrimmed needs 100 units, code 30
        assert_eq!(range.code(2e-6, 2e-6), 30);
        assert_eq!(range.code(2e-6, 2e-6 * 100.0 / 100.4), 30);
        assert_eq!(range.code(2e-6, 2e-6 * 100.0 / 100.6), 31);
        assert_eq!(range.code(2e-6, 1e-6), 63);
        assert_eq!(range.code(2e-6, 4e-6), 0);
        assert!((range.trimmed(30, 2e-6) - 2e-6).abs() < 1e-15);
    }
}
