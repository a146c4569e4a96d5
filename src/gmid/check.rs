//! Spot check of the tables against direct operating points of one device at random biases.

use std::path::Path;

use super::{Point, Table, L_NM, W_REF_NM};
use crate::kit::corners::Corner;
use crate::kit::{um, Kit};
use crate::netlist::MosKind;
use crate::ngspice;

/// The bias range the tables must hold to their stated accuracy.
pub const VGS_RANGE: (f64, f64) = (0.2, 1.0);
pub const VDS_RANGE: (f64, f64) = (0.05, 1.2);
pub const VSB_RANGE: (f64, f64) = (0.0, 0.6);

const FIGURES: [&str; 7] = ["ids", "gm", "gds", "gmb", "vth", "vdss", "cgg"];

/// One compared quantity, with the largest relative error the check accepts.
pub struct Quantity {
    pub name: &'static str,
    pub limit: Option<f64>,
    pub value: fn(&Point) -> f64,
}

pub const QUANTITIES: [Quantity; 9] = [
    Quantity { name: "ids/W", limit: Some(0.01), value: |p| p.ids },
    Quantity { name: "gm/ID", limit: Some(0.01), value: |p| p.gm_over_id() },
    Quantity { name: "gds/ID", limit: Some(0.10), value: |p| p.gds_over_id() },
    Quantity { name: "gm/W", limit: None, value: |p| p.gm },
    Quantity { name: "gds/W", limit: None, value: |p| p.gds },
    Quantity { name: "gmb/W", limit: None, value: |p| p.gmb },
    Quantity { name: "vth", limit: None, value: |p| p.vth },
    Quantity { name: "vdss", limit: None, value: |p| p.vdss },
    Quantity { name: "cgg/W", limit: None, value: |p| p.cgg },
];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub kind: MosKind,
    pub corner: Corner,
    pub l_nm: u32,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

impl Sample {
    pub fn describe(&self) -> String {
        format!(
            "{} {} L {} um VGS {:.4} V VDS {:.4} V VSB {:.4} V",
            self.kind.model(),
            self.corner.name,
            um(self.l_nm).trim_end_matches('u'),
            self.vgs,
            self.vds,
            self.vsb
        )
    }
}

// splitmix64, so a seed draws the same points on every machine
struct Draw(u64);

impl Draw {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn uniform(&mut self, (low, high): (f64, f64)) -> f64 {
        low + (high - low) * (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }

    fn pick(&mut self, count: usize) -> usize {
        (self.next() % count as u64) as usize
    }
}

/// `count` random points at each corner: a device, an L of the list and a bias in the range.
pub fn draw(corners: &[Corner], count: usize, seed: u64) -> Vec<Sample> {
    let mut draw = Draw(seed);
    let mut samples = Vec::with_capacity(corners.len() * count);
    for corner in corners {
        for _ in 0..count {
            let kind = [MosKind::Nmos, MosKind::Pmos][draw.pick(2)];
            let l_nm = L_NM[draw.pick(L_NM.len())];
            let vgs = draw.uniform(VGS_RANGE);
            let vds = draw.uniform(VDS_RANGE);
            let vsb = draw.uniform(VSB_RANGE);
            samples.push(Sample { kind, corner: *corner, l_nm, vgs, vds, vsb });
        }
    }
    samples
}

/// Operating points of every sample, which must share device and corner, in one ngspice run.
/// Each sample is a device of its own with its own sources.
pub fn direct(kit: &Kit, samples: &[Sample]) -> Result<Vec<Point>, String> {
    let Some(first) = samples.first() else { return Ok(Vec::new()) };
    if samples.iter().any(|s| s.kind != first.kind || s.corner != first.corner) {
        return Err("one direct run takes samples of one device at one corner".into());
    }
    let model = first.kind.model();
    let sign = match first.kind {
        MosKind::Nmos => 1.0,
        MosKind::Pmos => -1.0,
    };
    let mut deck = format!("spot check of {model} at {}\n{}", first.corner.name, first.corner.header());
    for (i, s) in samples.iter().enumerate() {
        deck.push_str(&format!(
            "xm{i} d{i} g{i} 0 b{i} {model} w={} l={} ng=1\nvd{i} d{i} 0 {}\nvg{i} g{i} 0 {}\nvb{i} b{i} 0 {}\n",
            um(W_REF_NM),
            um(s.l_nm),
            sign * s.vds,
            sign * s.vgs,
            -sign * s.vsb
        ));
    }
    deck.push_str(".control\nop\n");
    for i in 0..samples.len() {
        let names: Vec<String> = FIGURES.iter().map(|f| format!("@n.xm{i}.n{model}[{f}]")).collect();
        deck.push_str(&format!("print {}\n", names.join(" ")));
    }
    deck.push_str(".endc\n.end\n");

    let title = format!("the spot check of {model} at {}", first.corner.name);
    let run = ngspice::run(kit, &title, &deck, &[])?;
    let scale = W_REF_NM as f64 / 1000.0;
    (0..samples.len())
        .map(|i| {
            let value = |f: &str| ngspice::value(&run.stdout, &format!("@n.xm{i}.n{model}[{f}]")).map_err(|e| format!("{title}: {e}"));
            Ok(Point {
                ids: value("ids")? / scale,
                gm: value("gm")? / scale,
                gds: value("gds")? / scale,
                gmb: value("gmb")? / scale,
                vth: value("vth")?,
                vdss: value("vdss")?,
                cgg: value("cgg")? / scale,
            })
        })
        .collect()
}

/// The relative error of a table figure against the direct one. A direct figure of zero or
/// one that is not finite cannot judge the table, so it is an error.
pub fn relative(table: f64, direct: f64) -> Result<f64, String> {
    if !(direct.is_finite() && direct != 0.0 && table.is_finite()) {
        return Err(format!("a table figure of {table:e} cannot be compared with a direct figure of {direct:e}"));
    }
    Ok(table / direct - 1.0)
}

/// The entry with the largest error magnitude; the first of equal ones.
pub fn worst(errors: &[f64]) -> Option<(usize, f64)> {
    errors.iter().copied().enumerate().fold(None, |best, (i, e)| match best {
        Some((_, b)) if b.abs() >= e.abs() => best,
        _ => Some((i, e)),
    })
}

#[derive(Debug)]
pub struct Line {
    pub name: &'static str,
    pub error: f64,
    pub at: usize,
    pub limit: Option<f64>,
}

impl Line {
    pub fn passed(&self) -> bool {
        self.limit.is_none_or(|limit| self.error.abs() <= limit)
    }
}

/// The worst error of every quantity over `samples`, with the tables' figures against the
/// direct ones. A sample that falls outside a table fails the whole check.
pub fn compare(samples: &[Sample], tables: &[&Table], direct: &[Point]) -> Result<Vec<Line>, String> {
    if tables.len() != samples.len() || direct.len() != samples.len() || samples.is_empty() {
        return Err(format!("{} samples, {} tables and {} direct points", samples.len(), tables.len(), direct.len()));
    }
    let mut errors = vec![Vec::with_capacity(samples.len()); QUANTITIES.len()];
    for ((sample, table), op) in samples.iter().zip(tables).zip(direct) {
        let looked_up = table
            .at(sample.l_nm, sample.vds, sample.vsb, sample.vgs)
            .map_err(|e| format!("{}: {e}", sample.describe()))?;
        for (quantity, list) in QUANTITIES.iter().zip(errors.iter_mut()) {
            let error = relative((quantity.value)(&looked_up), (quantity.value)(op))
                .map_err(|e| format!("{} of {}: {e}", quantity.name, sample.describe()))?;
            list.push(error);
        }
    }
    Ok(QUANTITIES
        .iter()
        .zip(&errors)
        .map(|(quantity, list)| {
            let (at, error) = worst(list).unwrap_or((0, f64::NAN));
            Line { name: quantity.name, error, at, limit: quantity.limit }
        })
        .collect())
}

/// Draws `count` samples at each corner, runs their direct operating points, one ngspice run
/// per device and corner, and compares them with the tables in `dir`.
pub fn run(kit: &Kit, dir: &Path, corners: &[Corner], count: usize, seed: u64) -> Result<(Vec<Sample>, Vec<Line>), String> {
    if count == 0 {
        return Err("--check needs at least one point".into());
    }
    let samples = draw(corners, count, seed);
    let mut groups: Vec<(MosKind, Corner)> = Vec::new();
    let mut group_of = Vec::with_capacity(samples.len());
    for sample in &samples {
        let key = (sample.kind, sample.corner);
        let at = groups.iter().position(|g| *g == key).unwrap_or_else(|| {
            groups.push(key);
            groups.len() - 1
        });
        group_of.push(at);
    }
    let loaded: Vec<Table> =
        groups.iter().map(|(kind, corner)| Table::load(dir, *kind, corner.name)).collect::<Result<_, _>>()?;
    let runs = ngspice::spread(&(0..groups.len()).collect::<Vec<_>>(), |&group| {
        let members: Vec<Sample> = samples.iter().zip(&group_of).filter(|(_, g)| **g == group).map(|(s, _)| *s).collect();
        direct(kit, &members)
    })?;

    // back into the order of the draw
    let mut taken = vec![0usize; groups.len()];
    let mut ordered = Vec::with_capacity(samples.len());
    let mut tables = Vec::with_capacity(samples.len());
    for &group in &group_of {
        ordered.push(runs[group][taken[group]]);
        tables.push(&loaded[group]);
        taken[group] += 1;
    }
    let lines = compare(&samples, &tables, &ordered)?;
    Ok((samples, lines))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(name: &'static str, error: f64) -> Line {
        let limit = QUANTITIES.iter().find(|q| q.name == name).unwrap().limit;
        Line { name, error, at: 0, limit }
    }

    fn typical(l_nm: u32, vgs: f64, vds: f64, vsb: f64) -> Sample {
        Sample { kind: MosKind::Nmos, corner: Corner::find("tt_27").unwrap(), l_nm, vgs, vds, vsb }
    }

    #[test]
    fn limits_hold_just_inside_and_fail_just_past() {
        for name in ["ids/W", "gm/ID"] {
            assert!(line(name, 0.0099).passed() && line(name, -0.0099).passed());
            assert!(!line(name, 0.0101).passed() && !line(name, -0.0101).passed());
        }
        assert!(line("gds/ID", -0.099).passed());
        assert!(!line("gds/ID", 0.101).passed());
        assert!(line("cgg/W", 0.5).passed());
    }

    #[test]
    fn the_worst_is_the_largest_magnitude_in_either_order() {
        assert_eq!(worst(&[0.002, -0.008, 0.005]), Some((1, -0.008)));
        assert_eq!(worst(&[0.005, -0.008, 0.002]), Some((1, -0.008)));
        assert_eq!(worst(&[-0.003, 0.007]), Some((1, 0.007)));
        assert_eq!(worst(&[0.007, -0.003]), Some((0, 0.007)));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn a_figure_that_cannot_judge_is_an_error() {
        assert!((relative(1.01, 1.0).unwrap() - 0.01).abs() < 1e-12);
        assert!((relative(0.99, 1.0).unwrap() + 0.01).abs() < 1e-12);
        assert!(relative(1.0, 0.0).is_err());
        assert!(relative(1.0, f64::NAN).is_err());
        assert!(relative(f64::INFINITY, 1.0).is_err());
    }

    #[test]
    fn a_seed_draws_the_same_points_inside_the_range() {
        let corners = [Corner::find("tt_27").unwrap(), Corner::find("ss_m40").unwrap()];
        let (a, b) = (draw(&corners, 50, 7), draw(&corners, 50, 7));
        assert_eq!(a, b);
        assert_ne!(a, draw(&corners, 50, 8));
        assert_eq!(a.len(), 100);
        assert!(a[..50].iter().all(|s| s.corner.name == "tt_27") && a[50..].iter().all(|s| s.corner.name == "ss_m40"));
        for s in &a {
            assert!((VGS_RANGE.0..=VGS_RANGE.1).contains(&s.vgs));
            assert!((VDS_RANGE.0..=VDS_RANGE.1).contains(&s.vds));
            assert!((VSB_RANGE.0..=VSB_RANGE.1).contains(&s.vsb));
            assert!(L_NM.contains(&s.l_nm));
        }
        assert!(a.iter().any(|s| s.kind == MosKind::Nmos) && a.iter().any(|s| s.kind == MosKind::Pmos));
    }

    #[test]
    fn a_sample_outside_the_table_fails_the_comparison() {
        let table = super::super::tests::exponential_table();
        let inside = typical(1000, 0.5, 0.6, 0.1);
        let op = table.at(1000, 0.6, 0.1, 0.5).unwrap();
        let lines = compare(&[inside], &[&table], &[op]).unwrap();
        assert!(lines.iter().all(|l| l.passed() && l.error.abs() < 1e-12));

        let outside = Sample { vds: 1.3, ..inside };
        assert!(compare(&[outside], &[&table], &[op]).unwrap_err().contains("VDS of 1.3 V"));
        let off_list = Sample { l_nm: 1500, ..inside };
        assert!(compare(&[off_list], &[&table], &[op]).is_err());
        let dead = Point { ids: 0.0, ..op };
        assert!(compare(&[inside], &[&table], &[dead]).unwrap_err().contains("cannot be compared"));
        assert!(compare(&[], &[], &[]).is_err());
    }

    #[test]
    fn a_table_off_by_just_over_one_percent_fails() {
        let table = super::super::tests::exponential_table();
        let sample = typical(500, 0.41, 0.33, 0.25);
        let exact = table.at(500, 0.33, 0.25, 0.41).unwrap();
        for (share, pass) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            let op = Point { ids: exact.ids / share, gm: exact.gm / (share * share), ..exact };
            let lines = compare(&[sample], &[&table], &[op]).unwrap();
            let ids = lines.iter().find(|l| l.name == "ids/W").unwrap();
            let gm_id = lines.iter().find(|l| l.name == "gm/ID").unwrap();
            assert_eq!(ids.passed(), pass, "{share}");
            assert_eq!(gm_id.passed(), pass, "{share}");
        }
    }
}
