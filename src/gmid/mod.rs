//! gm/ID tables of the lv devices. PMOS tables hold magnitudes (VSG, VSD, VBS and a positive
//! current), so both devices are read the same way.

use std::collections::BTreeMap;
use std::fs;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use sha2::{Digest, Sha256};

use crate::kit::corners::{Corner, MOS_LIB, RES_LIB};
use crate::kit::Kit;
use crate::netlist::MosKind;

pub mod check;
pub mod interp;
pub mod sweep;

// sweep grid
pub const L_NM: [u32; 7] = [130, 260, 500, 1000, 2000, 5000, 10_000];
pub const VSB: [f64; 7] = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6];
pub const VGS_STEPS: usize = 40;
pub const VGS_MAX: f64 = 1.2;
pub const W_REF_NM: u32 = 2000;

/// The VDS sweeps as first value, last value and step count. The steps are fine up to 0.6 V,
/// where the edge of saturation moves with VGS, and coarse above it.
pub const VDS_SWEEPS: [(f64, f64, usize); 2] = [(0.025, 0.6, 23), (0.7, 1.2, 5)];
pub const VDS: [f64; 30] = vds_grid();
pub const VGS: [f64; VGS_STEPS + 1] = vgs_grid();

pub const GENERATOR: &str = "kumbiasizer tables";
pub const COLUMNS: [&str; 11] = ["l_nm", "vds", "vsb", "vgs", "ids", "gm", "gds", "gmb", "vth", "vdss", "cgg"];

/// Raised whenever the grid, the columns or their meaning change, so older tables are swept again.
pub const FORMAT: u32 = 2;

// grid voltages are compared with this slack, so 0.1 + 0.2 still lands on 0.3
const SLACK: f64 = 1e-9;

const fn vds_grid() -> [f64; 30] {
    let mut grid = [0.0; 30];
    let (mut at, mut sweep) = (0, 0);
    while sweep < VDS_SWEEPS.len() {
        let (first, last, steps) = VDS_SWEEPS[sweep];
        let mut step = 0;
        while step <= steps {
            grid[at] = first + (last - first) * step as f64 / steps as f64;
            at += 1;
            step += 1;
        }
        sweep += 1;
    }
    assert!(at == grid.len());
    grid
}

const fn vgs_grid() -> [f64; VGS_STEPS + 1] {
    let mut grid = [0.0; VGS_STEPS + 1];
    let mut step = 0;
    while step <= VGS_STEPS {
        grid[step] = VGS_MAX * step as f64 / VGS_STEPS as f64;
        step += 1;
    }
    grid
}

pub fn vgs_at(step: usize) -> f64 {
    VGS[step]
}

/// Figures per um of width. Currents, conductances and cgg scale with width, vth and vdss do not.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Point {
    pub ids: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub vth: f64,
    pub vdss: f64,
    pub cgg: f64,
}

impl Point {
    pub fn gm_over_id(&self) -> f64 {
        self.gm / self.ids
    }

    pub fn gds_over_id(&self) -> f64 {
        self.gds / self.ids
    }

    // the interpolated forms: log(ids), gm/ID, log(gds), gmb/ID, vth, vdss, log(cgg)
    fn fields(&self) -> Option<[f64; 7]> {
        let positive = [self.ids, self.gds, self.cgg].iter().all(|&x| x.is_finite() && x > 0.0);
        let finite = [self.gm, self.gmb, self.vth, self.vdss].iter().all(|x| x.is_finite());
        (positive && finite).then(|| {
            [self.ids.ln(), self.gm / self.ids, self.gds.ln(), self.gmb / self.ids, self.vth, self.vdss, self.cgg.ln()]
        })
    }

    fn from_fields(f: [f64; 7]) -> Point {
        let ids = f[IDS].exp();
        Point { ids, gm: f[1] * ids, gds: f[2].exp(), gmb: f[3] * ids, vth: f[4], vdss: f[5], cgg: f[6].exp() }
    }
}

const IDS: usize = 0;

/// What a table was made from. A table is used only while all of it matches the current kit,
/// sweep deck and ngspice.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Key {
    pub models: String,
    pub deck: String,
    pub ngspice: String,
}

impl Key {
    /// The key of the table of `kind` at `corner` that this kumbiasizer would sweep now.
    pub fn current(kit: &Kit, kind: MosKind, corner: &str) -> Result<Key, String> {
        let corner = Corner::find(corner)?;
        Ok(Key {
            models: current_hash(kit)?,
            deck: sha256(sweep::deck(kind, &corner).as_bytes()),
            ngspice: crate::ngspice::version()?,
        })
    }
}

#[derive(Debug, Clone)]
pub struct Table {
    pub kind: MosKind,
    pub corner: String,
    pub key: Key,
    // interpolated forms, one list each in the order of `index`
    fields: [Vec<f64>; 7],
}

pub fn file_name(kind: MosKind, corner: &str) -> String {
    format!("{}_{corner}.txt", kind.model())
}

pub fn path(dir: &Path, kind: MosKind, corner: &str) -> PathBuf {
    dir.join(file_name(kind, corner))
}

pub fn sha256(bytes: &[u8]) -> String {
    let digest = Sha256::digest(bytes);
    format!("sha256:{}", digest.iter().map(|byte| format!("{byte:02x}")).collect::<String>())
}

/// The first line of a table, which carries its key and the checksum of the lines below it.
pub fn header(kind: MosKind, corner: &str, key: &Key, body: &str) -> String {
    format!(
        "# {GENERATOR} format={FORMAT} device={} corner={corner} w_um={} ng=1 models={} deck={} ngspice={} body={}",
        kind.model(),
        W_REF_NM as f64 / 1000.0,
        key.models,
        key.deck,
        key.ngspice,
        sha256(body.as_bytes())
    )
}

// VDS and VSB vary fastest, because a lookup reads across them at each VGS step
fn index(l: usize, vds: usize, vsb: usize, vgs: usize) -> usize {
    ((l * (VGS_STEPS + 1) + vgs) * VDS.len() + vds) * VSB.len() + vsb
}

pub const ROWS: usize = L_NM.len() * VDS.len() * VSB.len() * (VGS_STEPS + 1);

fn inside(value: f64, grid: &[f64], what: &str) -> Result<f64, String> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !value.is_finite() || value < first - SLACK || value > last + SLACK {
        return Err(format!("{what} of {value} V is outside the table's {first} to {last} V"));
    }
    Ok(value.clamp(first, last))
}

fn l_index(l_nm: u32) -> Result<usize, String> {
    L_NM.iter().position(|&l| l == l_nm).ok_or_else(|| {
        let list: Vec<String> = L_NM.iter().map(u32::to_string).collect();
        format!("L of {l_nm} nm is not in the table's list ({} nm)", list.join(", "))
    })
}

// the fields of the header line, or None when it is not a table header
fn header_fields(line: &str) -> Option<BTreeMap<&str, &str>> {
    let rest = line.strip_prefix(&format!("# {GENERATOR} "))?;
    rest.split_whitespace().map(|field| field.split_once('=')).collect()
}

/// The table text of `points`, in the order `read` expects.
pub fn format(kind: MosKind, corner: &str, key: &Key, points: &[Point]) -> Result<String, String> {
    if points.len() != ROWS {
        return Err(format!("{} points where the grid holds {ROWS}", points.len()));
    }
    let mut body = COLUMNS.join(" ");
    body.push('\n');
    for (l, &l_nm) in L_NM.iter().enumerate() {
        for (d, &vds) in VDS.iter().enumerate() {
            for (b, &vsb) in VSB.iter().enumerate() {
                for (g, &vgs) in VGS.iter().enumerate() {
                    let p = &points[index(l, d, b, g)];
                    body.push_str(&format!(
                        "{l_nm} {vds:.3} {vsb:.1} {vgs:.3} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e}\n",
                        p.ids, p.gm, p.gds, p.gmb, p.vth, p.vdss, p.cgg
                    ));
                }
            }
        }
    }
    Ok(format!("{}\n{body}", header(kind, corner, key, &body)))
}

impl Table {
    /// Reads the table of `kind` at `corner` from `dir` and refuses it unless its key is the
    /// current one and its body matches its checksum.
    pub fn load(dir: &Path, kind: MosKind, corner: &str) -> Result<Table, String> {
        let kit = Kit::from_env().map_err(|e| e.to_string())?;
        Table::read(&path(dir, kind, corner), kind, corner, &Key::current(&kit, kind, corner)?)
    }

    pub fn read(path: &Path, kind: MosKind, corner: &str, key: &Key) -> Result<Table, String> {
        let shown = path.display();
        let text = fs::read_to_string(path).map_err(|e| format!("{shown}: {e}"))?;
        let (first, body) = text.split_once('\n').unwrap_or((&text, ""));

        let fields = header_fields(first).ok_or_else(|| format!("{shown}: first line is not a table header"))?;
        let field = |name: &str| fields.get(name).copied().unwrap_or("");
        let again = "run `kumbiasizer tables` again";
        let format = field("format");
        if format != FORMAT.to_string() {
            let made = if format.is_empty() { "1" } else { format };
            return Err(format!("{shown}: written in table format {made}, this kumbiasizer reads {FORMAT}, {again}"));
        }
        if field("device") != kind.model() || field("corner") != corner {
            return Err(format!("{shown}: first line is not the header of {} at {corner}", kind.model()));
        }
        if field("models") != key.models {
            return Err(format!("{shown}: made from other models ({}), {again}", field("models")));
        }
        if field("deck") != key.deck {
            return Err(format!("{shown}: made by another sweep deck, {again}"));
        }
        if field("ngspice") != key.ngspice {
            return Err(format!("{shown}: made by {} where {} runs now, {again}", field("ngspice"), key.ngspice));
        }
        if first != header(kind, corner, key, body) {
            if field("body") != sha256(body.as_bytes()) {
                return Err(format!("{shown}: body does not match its checksum, {again}"));
            }
            return Err(format!("{shown}: first line is not the header of {} at {corner}", kind.model()));
        }

        let mut lines = body.lines();
        let names: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
        let mut columns = [0usize; COLUMNS.len()];
        for (slot, wanted) in columns.iter_mut().zip(COLUMNS) {
            *slot = names
                .iter()
                .position(|&name| name == wanted)
                .ok_or_else(|| format!("{shown}: no column {wanted}"))?;
        }
        if names.len() != COLUMNS.len() {
            return Err(format!("{shown}: {} columns where {} are expected", names.len(), COLUMNS.len()));
        }

        let mut fields: [Vec<f64>; 7] = std::array::from_fn(|_| vec![0.0; ROWS]);
        let mut count = 0;
        for (number, line) in lines.enumerate() {
            let number = number + 3;
            let parts: Vec<&str> = line.split_whitespace().collect();
            let garbled = || format!("{shown}: line {number} is garbled");
            if parts.len() != COLUMNS.len() {
                return Err(garbled());
            }
            let mut row = [0.0; COLUMNS.len()];
            for (value, &column) in row.iter_mut().zip(&columns) {
                *value = crate::ngspice::number(parts[column]).ok_or_else(garbled)?;
            }
            let at = count;
            count += 1;
            if at >= ROWS {
                return Err(format!("{shown}: more rows than the grid holds"));
            }
            let vgs = at % (VGS_STEPS + 1);
            let vsb = at / (VGS_STEPS + 1) % VSB.len();
            let vds = at / (VGS_STEPS + 1) / VSB.len() % VDS.len();
            let l = at / (VGS_STEPS + 1) / VSB.len() / VDS.len();
            let expected = [L_NM[l] as f64, VDS[vds], VSB[vsb], VGS[vgs]];
            if row[..4].iter().zip(expected).any(|(got, want)| (got - want).abs() > 1e-6) {
                return Err(format!("{shown}: line {number} is off the grid"));
            }
            let point = Point {
                ids: row[4],
                gm: row[5],
                gds: row[6],
                gmb: row[7],
                vth: row[8],
                vdss: row[9],
                cgg: row[10],
            };
            let values = point.fields().ok_or_else(|| {
                format!("{shown}: line {number} holds an ids, gds or cgg that is not positive")
            })?;
            let slot = index(l, vds, vsb, vgs);
            for (list, value) in fields.iter_mut().zip(values) {
                list[slot] = value;
            }
        }
        if count != ROWS {
            return Err(format!("{shown}: {count} rows where the grid holds {ROWS}"));
        }
        Ok(Table { kind, corner: corner.to_string(), key: key.clone(), fields })
    }

    /// Figures at one bias. `l_nm` must be one of `L_NM`. The voltages are interpolated inside
    /// the grid by monotone cubics along VSB, VDS and then VGS, of log(ids), gm/ID, log(gds),
    /// gmb/ID, vth, vdss and log(cgg), and refused outside it.
    pub fn at(&self, l_nm: u32, vds: f64, vsb: f64, vgs: f64) -> Result<Point, String> {
        let (l, vds, vsb, vgs) = self.bias(l_nm, vds, vsb, vgs)?;
        let mut fields = [0.0; 7];
        for (field, slot) in fields.iter_mut().enumerate() {
            *slot = self.field(l, field, vds, vsb, vgs);
        }
        Ok(Point::from_fields(fields))
    }

    fn bias(&self, l_nm: u32, vds: f64, vsb: f64, vgs: f64) -> Result<(usize, f64, f64, f64), String> {
        Ok((l_index(l_nm)?, inside(vds, &VDS, "VDS")?, inside(vsb, &VSB, "VSB")?, inside(vgs, &VGS, "VGS")?))
    }

    fn field(&self, l: usize, field: usize, vds: f64, vsb: f64, vgs: f64) -> f64 {
        interp::pchip(&VGS, vgs, |g| self.across(l, field, vds, vsb, g))
    }

    // one field at grid step g of VGS, interpolated across VDS and VSB
    fn across(&self, l: usize, field: usize, vds: f64, vsb: f64, g: usize) -> f64 {
        let list = &self.fields[field];
        interp::pchip(&VDS, vds, |d| interp::pchip(&VSB, vsb, |b| list[index(l, d, b, g)]))
    }

    /// ids per um alone, as `at(..).ids` gives it.
    pub fn ids(&self, l_nm: u32, vds: f64, vsb: f64, vgs: f64) -> Result<f64, String> {
        let (l, vds, vsb, vgs) = self.bias(l_nm, vds, vsb, vgs)?;
        Ok(self.field(l, IDS, vds, vsb, vgs).exp())
    }

    /// The VGS at which the interpolated ids reaches `ids_per_um`, so that
    /// `at(l, vds, vsb, vgs_for(..)).ids` gives the current back.
    pub fn vgs_for(&self, l_nm: u32, vds: f64, vsb: f64, ids_per_um: f64) -> Result<f64, String> {
        let (l, vds, vsb, _) = self.bias(l_nm, vds, vsb, 0.0)?;
        // each step of the line is worked out once, because the sizer calls this in its inner loops
        let known: [std::cell::Cell<f64>; VGS_STEPS + 1] = std::array::from_fn(|_| std::cell::Cell::new(f64::NAN));
        let line = |g: usize| {
            if known[g].get().is_nan() {
                known[g].set(self.across(l, IDS, vds, vsb, g));
            }
            known[g].get()
        };
        let outside = || {
            format!(
                "{ids_per_um} A/um is outside the table's {:.3e} to {:.3e} A/um at L {l_nm} nm, VDS {vds} V, VSB {vsb} V",
                line(0).exp(),
                line(VGS_STEPS).exp()
            )
        };
        if !(ids_per_um.is_finite() && ids_per_um > 0.0) {
            return Err(outside());
        }
        let target = ids_per_um.ln();

        // the step that holds the target, by halving where ids rises with VGS throughout
        let (mut low, mut high) = (0, VGS_STEPS);
        while high - low > 1 {
            let middle = (low + high) / 2;
            if line(middle) <= target {
                low = middle;
            } else {
                high = middle;
            }
        }
        if target < line(0) || target > line(VGS_STEPS) {
            return Err(outside());
        }
        if !(line(low) <= target && target <= line(low + 1)) {
            return Err(format!("ids of {ids_per_um} A/um is not reached on a rising part of the table"));
        }

        let piece = interp::Piece::new(&VGS, low, line);
        let (mut below, mut above) = (0.0, 1.0);
        for _ in 0..48 {
            let middle = 0.5 * (below + above);
            if piece.at(middle) < target {
                below = middle;
            } else {
                above = middle;
            }
        }
        Ok(VGS[low] + 0.5 * (below + above) * (VGS[low + 1] - VGS[low]))
    }

    pub(crate) fn from_points(kind: MosKind, corner: &str, key: &Key, points: &[Point]) -> Result<Table, String> {
        if points.len() != ROWS {
            return Err(format!("{} points where the grid holds {ROWS}", points.len()));
        }
        let mut fields: [Vec<f64>; 7] = std::array::from_fn(|_| Vec::with_capacity(ROWS));
        for p in points {
            let values = p.fields().ok_or_else(|| format!("an ids, gds or cgg that is not positive: {p:?}"))?;
            for (list, value) in fields.iter_mut().zip(values) {
                list.push(value);
            }
        }
        Ok(Table { kind, corner: corner.to_string(), key: key.clone(), fields })
    }
}

/// The model files that a table deck loads, in a fixed order.
pub fn model_files(kit: &Kit) -> Result<Vec<PathBuf>, String> {
    let models = kit.ngspice_models();
    let mut files = vec![models.join(MOS_LIB), models.join(RES_LIB), models.join("resistors_mod.lib")];
    let listing = fs::read_dir(&models).map_err(|e| format!("{}: {e}", models.display()))?;
    let mut moslv: Vec<PathBuf> = listing
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("sg13g2_moslv_")))
        .collect();
    if moslv.is_empty() {
        return Err(format!("{}: no sg13g2_moslv_ model files", models.display()));
    }
    moslv.sort();
    files.extend(moslv);
    files.push(kit.root.join("libs.tech").join("ngspice").join("osdi").join("psp103.osdi"));
    files.push(kit.spiceinit());
    Ok(files)
}

// the sizer loads every table in one process, so the kit's hash is taken once per process
fn current_hash(kit: &Kit) -> Result<String, String> {
    static KNOWN: Mutex<Vec<(PathBuf, String)>> = Mutex::new(Vec::new());
    let mut known = KNOWN.lock().unwrap_or_else(|e| e.into_inner());
    if let Some((_, hash)) = known.iter().find(|(root, _)| *root == kit.root) {
        return Ok(hash.clone());
    }
    let hash = model_hash(kit)?;
    known.push((kit.root.clone(), hash.clone()));
    Ok(hash)
}

/// SHA-256 over the names and contents of the model files, as `sha256:HEX`.
pub fn model_hash(kit: &Kit) -> Result<String, String> {
    let mut hasher = Sha256::new();
    let mut buffer = Vec::new();
    for file in model_files(kit)? {
        buffer.clear();
        fs::File::open(&file)
            .and_then(|mut f| f.read_to_end(&mut buffer))
            .map_err(|e| format!("{}: {e}", file.display()))?;
        let name = file.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        hasher.update(name.as_bytes());
        hasher.update([0]);
        hasher.update((buffer.len() as u64).to_le_bytes());
        hasher.update(&buffer);
    }
    let digest = hasher.finalize();
    Ok(format!("sha256:{}", digest.iter().map(|byte| format!("{byte:02x}")).collect::<String>()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn key() -> Key {
        Key { models: "sha256:0".into(), deck: "sha256:1".into(), ngspice: "ngspice-45".into() }
    }

    // log(ids) and log(gds) linear in every voltage and gm/ID constant, which the cubics
    // reproduce exactly
    pub(super) fn exponential_table() -> Table {
        let mut points = vec![Point::default(); ROWS];
        for (l, &l_nm) in L_NM.iter().enumerate() {
            for (d, &vds) in VDS.iter().enumerate() {
                for (b, &vsb) in VSB.iter().enumerate() {
                    for (g, &vgs) in VGS.iter().enumerate() {
                        let ids = 1e-6 * (20.0 * vgs + 0.5 * vds - 3.0 * vsb).exp();
                        points[index(l, d, b, g)] = Point {
                            ids,
                            gm: 20.0 * ids,
                            gds: 0.5 * ids,
                            gmb: 3.0 * ids,
                            vth: 0.3 + 0.1 * vsb,
                            vdss: 0.1 + vgs / 2.0,
                            cgg: l_nm as f64 * 1e-18,
                        };
                    }
                }
            }
        }
        Table::from_points(MosKind::Nmos, "tt_27", &key(), &points).unwrap()
    }

    #[test]
    fn grids_hold_the_sweeps() {
        assert_eq!(VDS.len(), VDS_SWEEPS.iter().map(|s| s.2 + 1).sum::<usize>());
        assert!((VDS[0] - 0.025).abs() < 1e-12 && (VDS[23] - 0.6).abs() < 1e-12 && (VDS[29] - 1.2).abs() < 1e-12);
        assert!(VDS.windows(2).all(|pair| pair[1] > pair[0]));
        assert!((VGS[1] - 0.03).abs() < 1e-12 && VGS[VGS_STEPS] == VGS_MAX);
    }

    #[test]
    fn interpolates_between_grid_points() {
        let t = exponential_table();
        let p = t.at(1000, 0.513, 0.137, 0.455).unwrap();
        let want = 1e-6 * (20.0 * 0.455 + 0.5 * 0.513 - 3.0 * 0.137f64).exp();
        assert!((p.ids / want - 1.0).abs() < 1e-12, "{} against {want}", p.ids);
        assert!((p.gm_over_id() - 20.0).abs() < 1e-9);
        assert!((p.gds_over_id() - 0.5).abs() < 1e-9);
        assert!((p.vdss - (0.1 + 0.455 / 2.0)).abs() < 1e-12);
        assert!((p.vth - 0.3137).abs() < 1e-12);
        assert!((p.cgg - 1e-15).abs() < 1e-27);
        let corner = t.at(130, 1.2, 0.6, 1.2).unwrap();
        assert!((corner.ids / (1e-6 * (24.0 + 0.6 - 1.8f64).exp()) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn refuses_points_outside_the_grid() {
        let t = exponential_table();
        assert!(t.at(1000, 0.024, 0.0, 0.5).unwrap_err().contains("VDS"));
        assert!(t.at(1000, 1.201, 0.0, 0.5).unwrap_err().contains("VDS"));
        assert!(t.at(1000, 0.6, -0.001, 0.5).unwrap_err().contains("VSB"));
        assert!(t.at(1000, 0.6, 0.601, 0.5).unwrap_err().contains("VSB"));
        assert!(t.at(1000, 0.6, 0.0, 1.201).unwrap_err().contains("VGS"));
        assert!(t.at(1000, 0.6, 0.0, -0.001).unwrap_err().contains("VGS"));
        assert!(t.at(1000, 0.6, 0.0, f64::NAN).is_err());
        assert!(t.at(1500, 0.6, 0.0, 0.5).unwrap_err().contains("1500 nm"));
    }

    #[test]
    fn vgs_for_inverts_ids() {
        let t = exponential_table();
        let ids = 1e-6 * (20.0 * 0.4321 + 0.3f64).exp();
        let vgs = t.vgs_for(2000, 0.6, 0.0, ids).unwrap();
        assert!((vgs - 0.4321).abs() < 1e-9, "{vgs}");
        let back = t.at(2000, 0.6, 0.0, vgs).unwrap().ids;
        assert!((back / ids - 1.0).abs() < 1e-12);
        assert!(t.vgs_for(2000, 0.6, 0.0, 1e-6 * (24.5f64).exp()).unwrap_err().contains("outside"));
        assert!(t.vgs_for(2000, 0.6, 0.0, -1e-9).is_err());
    }

    #[test]
    fn a_point_that_is_not_positive_is_refused() {
        let mut points = vec![Point { ids: 1e-6, gm: 1e-5, gds: 1e-7, gmb: 1e-6, vth: 0.4, vdss: 0.1, cgg: 1e-15 }; ROWS];
        assert!(Table::from_points(MosKind::Nmos, "tt_27", &key(), &points).is_ok());
        points[77].gds = 0.0;
        assert!(Table::from_points(MosKind::Nmos, "tt_27", &key(), &points).unwrap_err().contains("not positive"));
    }

    #[test]
    fn round_trips_through_text() {
        let t = exponential_table();
        let points: Vec<Point> =
            (0..ROWS).map(|i| Point::from_fields(std::array::from_fn(|f| t.fields[f][i]))).collect();
        let dir = std::env::temp_dir().join(format!("kz-gmid-unit-{}", std::process::id()));
        let file = path(&dir, MosKind::Nmos, "tt_27");
        let text = format(MosKind::Nmos, "tt_27", &key(), &points).unwrap();
        crate::files::write_atomic(&file, text.as_bytes()).unwrap();
        let back = Table::read(&file, MosKind::Nmos, "tt_27", &key()).unwrap();
        let (a, b) = (t.at(500, 0.3, 0.2, 0.71).unwrap(), back.at(500, 0.3, 0.2, 0.71).unwrap());
        assert!((a.ids - b.ids).abs() < 1e-6 * a.ids);
        assert!(Table::read(&file, MosKind::Pmos, "tt_27", &key()).is_err());
        assert!(Table::read(&file, MosKind::Nmos, "ss_27", &key()).is_err());
        let other = |change: fn(&mut Key)| {
            let mut k = key();
            change(&mut k);
            Table::read(&file, MosKind::Nmos, "tt_27", &k).unwrap_err()
        };
        assert!(other(|k| k.models = "sha256:9".into()).contains("other models"));
        assert!(other(|k| k.deck = "sha256:9".into()).contains("another sweep deck"));
        assert!(other(|k| k.ngspice = "ngspice-99".into()).contains("made by ngspice-45 where ngspice-99 runs now"));
        fs::remove_dir_all(&dir).unwrap();
    }
}
