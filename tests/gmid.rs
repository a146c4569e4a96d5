use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use kumbiasizer::gmid::{self, model_hash, Table};
use kumbiasizer::kit::corners::Corner;
use kumbiasizer::kit::Kit;
use kumbiasizer::netlist::MosKind;
use kumbiasizer::ngspice;

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kz-gmid-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn tables(out: &Path, envs: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"));
    command.args(["tables", "--corner", "tt_27", "--out"]).arg(out);
    for (key, value) in envs {
        command.env(key, value);
    }
    command.output().unwrap()
}

// one sweep at tt_27 shared by every test of this file
fn typical() -> &'static Path {
    static DIR: OnceLock<PathBuf> = OnceLock::new();
    DIR.get_or_init(|| {
        let dir = scratch("typical");
        let run = tables(&dir, &[]);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        dir
    })
}

fn kit() -> Kit {
    Kit::from_env().unwrap()
}

fn one_line_failure(run: &Output) -> String {
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr).into_owned();
    assert_eq!(message.lines().count(), 1, "{message}");
    message
}

fn left_files(dir: &Path) -> Vec<String> {
    std::fs::read_dir(dir)
        .map(|entries| entries.map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect())
        .unwrap_or_default()
}

// a folder holding only `script` under the name ngspice, put in front of PATH
fn stand_in(script: &str, tag: &str) -> (PathBuf, String) {
    let bin = scratch(tag).join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let target = bin.join("ngspice");
    std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice").join(script), &target).unwrap();
    std::fs::set_permissions(&target, std::fs::Permissions::from_mode(0o755)).unwrap();
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    (bin, path)
}

/// Figures of one 2 um device straight from an operating point, per um.
fn direct(kind: MosKind, l: &str, vds: f64, vsb: f64, vgs: f64) -> gmid::Point {
    let corner = Corner::find("tt_27").unwrap();
    let sign = match kind {
        MosKind::Nmos => 1.0,
        MosKind::Pmos => -1.0,
    };
    let deck = format!(
        "direct operating point\n{}xm1 d g 0 b {} w=2u l={l} ng=1\nvd d 0 {}\nvg g 0 {}\nvb b 0 {}\n.control\nop\nprint {}\n.endc\n.end\n",
        corner.header(),
        kind.model(),
        sign * vds,
        sign * vgs,
        -sign * vsb,
        ["ids", "gm", "gds", "gmb", "vth", "vdss", "cgg"]
            .map(|f| format!("@n.xm1.n{}[{f}]", kind.model()))
            .join(" ")
    );
    let run = ngspice::run(&kit(), "the direct operating point", &deck, &[]).unwrap();
    let value = |f: &str| ngspice::value(&run.stdout, &format!("@n.xm1.n{}[{f}]", kind.model())).unwrap();
    gmid::Point {
        ids: value("ids") / 2.0,
        gm: value("gm") / 2.0,
        gds: value("gds") / 2.0,
        gmb: value("gmb") / 2.0,
        vth: value("vth"),
        vdss: value("vdss"),
        cgg: value("cgg") / 2.0,
    }
}

fn within(table: f64, direct: f64, share: f64, what: &str) {
    assert!((table - direct).abs() <= share * direct.abs(), "{what}: table {table:e} against direct {direct:e}");
}

#[test]
fn table_matches_a_direct_operating_point() {
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let table = Table::load(typical(), kind, "tt_27").unwrap();
        let point = table.at(1000, 0.6, 0.0, 0.45).unwrap();
        let op = direct(kind, "1u", 0.6, 0.0, 0.45);
        within(point.gm_over_id(), op.gm_over_id(), 0.01, "gm/ID");
        within(point.vdss, op.vdss, 0.01, "vdss");
        within(point.ids, op.ids, 0.01, "ids");
        within(point.cgg, op.cgg, 0.01, "cgg");
        assert!(point.ids > 0.0 && point.vth > 0.0, "{kind:?} is not stored as magnitudes: {point:?}");
    }
}

#[test]
#[test]
fn interpolated_point_stays_close_to_a_direct_operating_point() {
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let table = Table::load(typical(), kind, "tt_27").unwrap();
        let point = table.at(2000, 0.5, 0.1, 0.455).unwrap();
        let op = direct(kind, "2u", 0.5, 0.1, 0.455);
        within(point.gm_over_id(), op.gm_over_id(), 0.01, "gm/ID between grid points");
        within(point.vdss, op.vdss, 0.01, "vdss between grid points");
    }
}

#[test]
fn point_between_body_bias_steps_stays_close_to_a_direct_operating_point() {
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let table = Table::load(typical(), kind, "tt_27").unwrap();
        let point = table.at(2000, 0.5, 0.15, 0.455).unwrap();
        let op = direct(kind, "2u", 0.5, 0.15, 0.455);
        within(point.gm_over_id(), op.gm_over_id(), 0.01, "gm/ID between grid points");
        within(point.vdss, op.vdss, 0.01, "vdss between grid points");
    }
}

#[test]
fn interpolation_lies_between_neighbours_and_stops_at_the_grid() {
    let table = Table::load(typical(), MosKind::Nmos, "tt_27").unwrap();
    let low = table.at(500, 0.3, 0.2, 0.40).unwrap();
    let high = table.at(500, 0.3, 0.2, 0.41).unwrap();
    let middle = table.at(500, 0.3, 0.2, 0.405).unwrap();
    within(middle.ids, (low.ids + high.ids) / 2.0, 1e-9, "midpoint");
    assert!(low.ids < middle.ids && middle.ids < high.ids);

    assert!(table.at(500, 0.3, 0.2, 1.2).is_ok());
    assert!(table.at(500, 0.3, 0.2, 1.2001).is_err());
    assert!(table.at(500, 0.0499, 0.2, 0.5).is_err());
    assert!(table.at(500, 0.3, 0.6001, 0.5).is_err());
    assert!(table.at(510, 0.3, 0.2, 0.5).is_err());

    let vgs = table.vgs_for(500, 0.3, 0.2, middle.ids).unwrap();
    within(vgs, 0.405, 1e-6, "vgs_for");
    assert!(table.vgs_for(500, 0.3, 0.2, 1.0).is_err());
}

#[test]
fn unchanged_models_keep_the_tables() {
    let dir = typical();
    let file = gmid::path(dir, MosKind::Pmos, "tt_27");
    let before = std::fs::metadata(&file).unwrap().modified().unwrap();
    let run = tables(dir, &[]);
    assert!(run.status.success());
    assert!(String::from_utf8_lossy(&run.stdout).contains("tables: tt_27 kept"));
    assert_eq!(std::fs::metadata(&file).unwrap().modified().unwrap(), before);
    let first = std::fs::read_to_string(&file).unwrap().lines().next().unwrap().to_string();
    assert_eq!(
        first,
        format!("# kumbiasizer tables device=sg13_lv_pmos corner=tt_27 w_um=2 ng=1 models={}", model_hash(&kit()).unwrap())
    );
}

// a copy of the typical nmos table with `edit` applied to its lines
fn edited(tag: &str, edit: impl Fn(usize, &str) -> String) -> PathBuf {
    let text = std::fs::read_to_string(gmid::path(typical(), MosKind::Nmos, "tt_27")).unwrap();
    let dir = scratch(tag);
    std::fs::create_dir_all(&dir).unwrap();
    let lines: Vec<String> = text.lines().enumerate().map(|(i, line)| edit(i, line)).collect();
    std::fs::write(gmid::path(&dir, MosKind::Nmos, "tt_27"), lines.join("\n") + "\n").unwrap();
    dir
}

#[test]
fn table_without_a_column_is_refused() {
    let dir = edited("column", |_, line| {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with('#') {
            line.to_string()
        } else {
            [&fields[..6], &fields[7..]].concat().join(" ")
        }
    });
    let err = Table::load(&dir, MosKind::Nmos, "tt_27").unwrap_err();
    assert!(err.contains("no column gds"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn table_of_other_models_is_refused() {
    let dir = edited("hash", |i, line| {
        if i == 0 {
            let cut = line.find("models=").unwrap();
            format!("{}models=sha256:{}", &line[..cut], "0".repeat(64))
        } else {
            line.to_string()
        }
    });
    let err = Table::load(&dir, MosKind::Nmos, "tt_27").unwrap_err();
    assert!(err.contains("other models"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn garbled_line_is_refused() {
    let dir = edited("garbled", |i, line| if i == 1000 { line.replacen('e', "e+e", 1) } else { line.to_string() });
    let err = Table::load(&dir, MosKind::Nmos, "tt_27").unwrap_err();
    assert!(err.contains("line 1001 is garbled"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();

    let dir = edited("short", |i, line| if i > 20_000 { String::new() } else { line.to_string() });
    assert!(Table::load(&dir, MosKind::Nmos, "tt_27").is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn unknown_kit_fails_in_one_line() {
    let out = scratch("nokit");
    let message = one_line_failure(&tables(&out, &[("KUMBIASIZER_KIT", "nokit")]));
    assert!(message.contains("unknown kit 'nokit'"), "{message}");
    assert!(!out.exists());
}

#[test]
fn unknown_corner_fails_in_one_line() {
    let out = scratch("corner");
    let run = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"))
        .args(["tables", "--corner", "tt_85", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(one_line_failure(&run).contains("unknown corner 'tt_85'"));
    assert!(!out.exists());
}

#[test]
fn missing_ngspice_fails_in_one_line() {
    let out = scratch("missing");
    let empty = scratch("empty-path");
    std::fs::create_dir_all(&empty).unwrap();
    let message = one_line_failure(&tables(&out, &[("PATH", empty.to_str().unwrap())]));
    assert!(message.contains("ngspice is not on PATH"), "{message}");
    assert!(left_files(&out).is_empty(), "{:?}", left_files(&out));
}

#[test]
fn ngspice_error_leaves_no_table() {
    let out = scratch("error");
    let (_, path) = stand_in("error.sh", "error-bin");
    let message = one_line_failure(&tables(&out, &[("PATH", &path)]));
    assert!(message.contains("unknown subckt"), "{message}");
    assert!(left_files(&out).is_empty(), "{:?}", left_files(&out));
}

#[test]
fn garbled_sweep_leaves_no_table() {
    let out = scratch("garbled-run");
    let (_, path) = stand_in("garbled.sh", "garbled-bin");
    let message = one_line_failure(&tables(&out, &[("PATH", &path)]));
    assert!(message.contains("garbled"), "{message}");
    assert!(left_files(&out).is_empty(), "{:?}", left_files(&out));
}

#[test]
fn deck_with_a_bad_model_fails() {
    let deck = "bad model\n.lib cornerMOSlv.lib mos_tt\nxm1 d g 0 0 sg13_lv_nmosx w=2u l=1u ng=1\nvd d 0 0.6\n.control\nop\n.endc\n.end\n";
    let err = ngspice::run(&kit(), "a bad model", deck, &[]).unwrap_err();
    assert!(err.contains("unknown subckt") && !err.contains('\n'), "{err}");

    // ngspice exits 0 here, so only its error line tells
    let deck = "missing vector\nvd d 0 0.6\nr1 d 0 1k\n.control\nop\nprint v(nonode)\n.endc\n.end\n";
    let err = ngspice::run(&kit(), "a missing vector", deck, &[]).unwrap_err();
    assert!(err.contains("nonode"), "{err}");
}
