use std::io::Read;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::sync::OnceLock;

use kumbiasizer::gmid::{self, model_hash, sha256, Key, Table};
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

// the ngspice that PATH finds now, for the stand-ins that pass decks on to it
fn real_ngspice() -> String {
    std::env::var("PATH")
        .unwrap_or_default()
        .split(':')
        .map(|dir| Path::new(dir).join("ngspice"))
        .find(|path| path.is_file())
        .map(|path| path.display().to_string())
        .expect("ngspice on PATH")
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
    let low = table.at(500, 0.3, 0.2, 0.39).unwrap();
    let high = table.at(500, 0.3, 0.2, 0.42).unwrap();
    let middle = table.at(500, 0.3, 0.2, 0.405).unwrap();
    assert!(low.ids < middle.ids && middle.ids < high.ids);
    assert_eq!(table.ids(500, 0.3, 0.2, 0.405).unwrap(), middle.ids);

    assert!(table.at(500, 0.3, 0.2, 1.2).is_ok());
    assert!(table.at(500, 0.3, 0.2, 1.2001).is_err());
    assert!(table.at(500, 0.025, 0.2, 0.5).is_ok());
    assert!(table.at(500, 0.0249, 0.2, 0.5).is_err());
    assert!(table.at(500, 0.3, 0.6001, 0.5).is_err());
    assert!(table.at(510, 0.3, 0.2, 0.5).is_err());

    let vgs = table.vgs_for(500, 0.3, 0.2, middle.ids).unwrap();
    within(vgs, 0.405, 1e-9, "vgs_for");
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
    let key = Key::current(&kit(), MosKind::Pmos, "tt_27").unwrap();
    let start = format!(
        "# kumbiasizer tables format={} device=sg13_lv_pmos corner=tt_27 w_um=2 ng=1 models={} deck={} ngspice={} body=sha256:",
        gmid::FORMAT,
        model_hash(&kit()).unwrap(),
        key.deck,
        key.ngspice
    );
    assert!(first.starts_with(&start), "{first}");
    assert!(key.ngspice.starts_with("ngspice-"), "{}", key.ngspice);
}

// the first line with its body checksum made anew for `text`
fn signed(text: &str) -> String {
    let (first, body) = text.split_once('\n').unwrap();
    let cut = first.find(" body=").unwrap();
    format!("{} body={}\n{body}", &first[..cut], sha256(body.as_bytes()))
}

// a copy of both typical tables
fn copied(tag: &str) -> PathBuf {
    let dir = scratch(tag);
    std::fs::create_dir_all(&dir).unwrap();
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        std::fs::copy(gmid::path(typical(), kind, "tt_27"), gmid::path(&dir, kind, "tt_27")).unwrap();
    }
    dir
}

// a copy of the typical tables with `edit` applied to the lines of the nmos one and its
// checksum made anew
fn edited(tag: &str, edit: impl Fn(usize, &str) -> String) -> PathBuf {
    let dir = copied(tag);
    let file = gmid::path(&dir, MosKind::Nmos, "tt_27");
    let text = std::fs::read_to_string(&file).unwrap();
    let lines: Vec<String> = text.lines().enumerate().map(|(i, line)| edit(i, line)).collect();
    std::fs::write(&file, signed(&(lines.join("\n") + "\n"))).unwrap();
    dir
}

fn swept_again(run: &Output, reason: &str) {
    let printed = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(printed.contains("tables: tt_27 written"), "{printed}");
    assert!(printed.contains("swept again") && printed.contains(reason), "{printed}");
}

fn first_line(dir: &Path, kind: MosKind) -> String {
    std::fs::read_to_string(gmid::path(dir, kind, "tt_27")).unwrap().lines().next().unwrap().to_string()
}

#[test]
fn an_edited_body_is_refused_and_swept_again() {
    let dir = copied("body");
    let file = gmid::path(&dir, MosKind::Nmos, "tt_27");
    let original = std::fs::read_to_string(&file).unwrap();
    let mut lines: Vec<String> = original.lines().map(str::to_string).collect();
    let changed = lines[5000].replacen(" 1.", " 2.", 1);
    assert_ne!(changed, lines[5000]);
    lines[5000] = changed;
    std::fs::write(&file, lines.join("\n") + "\n").unwrap();

    let err = Table::load(&dir, MosKind::Nmos, "tt_27").unwrap_err();
    assert!(err.contains("sg13_lv_nmos_tt_27.txt") && err.contains("does not match its checksum"), "{err}");
    swept_again(&tables(&dir, &[]), "does not match its checksum");
    assert_eq!(std::fs::read_to_string(&file).unwrap(), original);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn a_table_of_another_sweep_deck_is_swept_again() {
    let corner = Corner::find("tt_27").unwrap();
    let edited_deck = gmid::sweep::deck(MosKind::Pmos, &corner) + "* one more line\n";
    let current = Key::current(&kit(), MosKind::Pmos, "tt_27").unwrap();
    assert_ne!(sha256(edited_deck.as_bytes()), current.deck);

    let dir = copied("deck");
    let file = gmid::path(&dir, MosKind::Pmos, "tt_27");
    let text = std::fs::read_to_string(&file).unwrap();
    std::fs::write(&file, text.replacen(&current.deck, &sha256(edited_deck.as_bytes()), 1)).unwrap();
    assert!(Table::load(&dir, MosKind::Pmos, "tt_27").unwrap_err().contains("another sweep deck"));
    swept_again(&tables(&dir, &[]), "another sweep deck");
    assert!(first_line(&dir, MosKind::Pmos).contains(&format!("deck={}", current.deck)));
    assert!(Table::load(&dir, MosKind::Pmos, "tt_27").is_ok());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn another_ngspice_version_sweeps_again() {
    let dir = copied("version");
    let real = real_ngspice();
    let (_, path) = stand_in("other_version.sh", "version-bin");
    let version = Key::current(&kit(), MosKind::Nmos, "tt_27").unwrap().ngspice;
    let run = tables(&dir, &[("PATH", &path), ("KZ_REAL_NGSPICE", &real)]);
    swept_again(&run, &format!("made by {version} where ngspice-99 runs now"));
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        assert!(first_line(&dir, kind).contains(" ngspice=ngspice-99 "), "{}", first_line(&dir, kind));
    }

    // and back with the real one
    swept_again(&tables(&dir, &[]), &format!("made by ngspice-99 where {version} runs now"));
    assert!(first_line(&dir, MosKind::Nmos).contains(&format!(" ngspice={version} ")));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn an_older_table_format_is_refused() {
    let dir = edited("format", |i, line| if i == 0 { line.replacen(" format=2 ", " ", 1) } else { line.to_string() });
    let err = Table::load(&dir, MosKind::Nmos, "tt_27").unwrap_err();
    assert!(err.contains("table format 1"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();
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
    let models = model_hash(&kit()).unwrap();
    let dir = edited("hash", |i, line| if i == 0 { line.replacen(&models, &format!("sha256:{}", "0".repeat(64)), 1) } else { line.to_string() });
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

fn check(dir: &Path, args: &[&str], envs: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"));
    command.args(["tables", "--corner", "tt_27", "--out"]).arg(dir).args(args);
    for (key, value) in envs {
        command.env(key, value);
    }
    command.output().unwrap()
}

#[test]
fn spot_check_prints_every_quantity_and_passes() {
    let run = check(typical(), &["--check", "6", "--seed", "5"], &[]);
    let printed = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{printed}{}", String::from_utf8_lossy(&run.stderr));
    assert!(printed.contains("check: 6 points, 6 at each of tt_27, seed 5"), "{printed}");
    for quantity in ["ids/W", "gm/ID", "gds/ID", "gm/W", "gds/W", "gmb/W", "vth", "vdss", "cgg/W"] {
        let line = printed.lines().find(|l| l.starts_with(&format!("check: {quantity} "))).unwrap_or_else(|| panic!("{quantity}: {printed}"));
        assert!(line.contains("worst") && line.contains(" at sg13_lv_"), "{line}");
    }
    assert_eq!(printed.lines().filter(|l| l.ends_with("pass")).count(), 3, "{printed}");

    // the same seed draws the same points
    let again = check(typical(), &["--check", "6", "--seed", "5"], &[]);
    let checks = |out: &[u8]| String::from_utf8_lossy(out).lines().filter(|l| l.starts_with("check:")).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(checks(&run.stdout), checks(&again.stdout));
}

#[test]
fn spot_check_with_no_points_fails() {
    let message = one_line_failure(&check(typical(), &["--check", "0"], &[]));
    assert!(message.contains("at least one point"), "{message}");
}

#[test]
fn spot_check_fails_when_an_operating_point_fails() {
    let real = real_ngspice();
    let (_, path) = stand_in("op_error.sh", "op-error-bin");
    let message = one_line_failure(&check(typical(), &["--check", "4"], &[("PATH", &path), ("KZ_REAL_NGSPICE", &real)]));
    assert!(message.contains("spot check") && message.contains("no convergence"), "{message}");
}

#[test]
fn spot_check_fails_on_a_garbled_operating_point() {
    let real = real_ngspice();
    let (_, path) = stand_in("op_garbled.sh", "op-garbled-bin");
    let message = one_line_failure(&check(typical(), &["--check", "4"], &[("PATH", &path), ("KZ_REAL_NGSPICE", &real)]));
    assert!(message.contains("[gm]") && message.contains("1.2.3e-5"), "{message}");
}

fn lookup(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_kumbiasizer"))
        .arg("lookup")
        .args(args)
        .arg("--tables")
        .arg(typical())
        .output()
        .unwrap()
}

fn printed_value(printed: &str, name: &str) -> f64 {
    let line = printed.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("{name}: {printed}"));
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

#[test]
fn lookup_prints_the_tables_figures() {
    let run = lookup(&["pmos", "tt_27", "--l", "2", "--vgs", "0.455", "--vds", "0.5", "--vsb", "0.15"]);
    let printed = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(printed.starts_with("sg13_lv_pmos tt_27 L 2 um VSG 0.455 V VSD 0.5 V VBS 0.15 V"), "{printed}");
    let table = Table::load(typical(), MosKind::Pmos, "tt_27").unwrap();
    let p = table.at(2000, 0.5, 0.15, 0.455).unwrap();
    for (name, want) in [
        ("ids/W", p.ids * 1e6),
        ("gm/W", p.gm * 1e6),
        ("gds/W", p.gds * 1e6),
        ("gm/ID", p.gm_over_id()),
        ("vth", p.vth),
        ("vdss", p.vdss),
        ("cgg/W", p.cgg * 1e15),
    ] {
        within(printed_value(&printed, name), want, 1e-5, name);
    }

    // against the device itself
    let op = direct(MosKind::Pmos, "2u", 0.5, 0.15, 0.455);
    within(printed_value(&printed, "ids/W") * 1e-6, op.ids, 0.01, "ids/W against the device");
    within(printed_value(&printed, "gm/ID"), op.gm_over_id(), 0.01, "gm/ID against the device");
}

#[test]
fn lookup_refuses_what_the_tables_do_not_hold() {
    let refused = |device: &str, l: &str, vds: &str, vsb: &str, want: &str| {
        let args = [device, "tt_27", "--l", l, "--vgs", "0.5", "--vds", vds, "--vsb", vsb];
        let message = one_line_failure(&lookup(&args));
        assert!(message.contains(want), "{args:?}: {message}");
    };
    refused("npn", "1", "0.6", "0", "unknown device 'npn'");
    refused("nmos", "1.5", "0.6", "0", "L of 1500 nm is not in the table's list");
    refused("nmos", "1", "1.3", "0", "VDS of 1.3 V is outside");
    refused("nmos", "1", "0.6", "-0.1", "VSB of -0.1 V is outside");
    let message = one_line_failure(&lookup(&["nmos", "tt_85", "--l", "1", "--vgs", "0.5", "--vds", "0.6"]));
    assert!(message.contains("unknown corner 'tt_85'"), "{message}");
}

#[test]
fn a_closed_pipe_ends_the_printing_quietly() {
    let mut child = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"))
        .args(["tables", "--corner", "tt_27", "--out"])
        .arg(typical())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    drop(child.stdout.take());
    let mut stderr = String::new();
    child.stderr.take().unwrap().read_to_string(&mut stderr).unwrap();
    assert!(child.wait().unwrap().success(), "{stderr}");
    assert!(stderr.is_empty(), "{stderr}");
}

#[test]
fn decks_are_written_and_nothing_runs() {
    let dir = scratch("decks");
    let empty = scratch("decks-path");
    std::fs::create_dir_all(&empty).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"))
        .args(["tables", "--corner", "ss_m40", "--decks"])
        .arg(&dir)
        .env("PATH", &empty)
        .output()
        .unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let corner = Corner::find("ss_m40").unwrap();
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let folder = dir.join(format!("{}_ss_m40", kind.model()));
        assert_eq!(std::fs::read_to_string(folder.join("deck.sp")).unwrap(), gmid::sweep::deck(kind, &corner));
        assert!(std::fs::read_to_string(folder.join(".spiceinit")).unwrap().ends_with("set num_threads=1\n"));
    }
    assert_eq!(left_files(&dir).len(), 2);
    std::fs::remove_dir_all(&dir).unwrap();
}

fn table_time(tool: &str, args: &[&str]) -> Output {
    Command::new("bash")
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/table_time.sh"))
        .args(args)
        .env("TOOL", tool)
        .output()
        .unwrap()
}

#[test]
fn table_time_pairs_the_tool_with_bare_ngspice() {
    let run = table_time(env!("CARGO_BIN_EXE_kumbiasizer"), &["0", "tt_27"]);
    let printed = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let line = printed.lines().last().unwrap_or_default();
    assert!(line.starts_with("core 0: cold ") && line.contains(" s, bare ngspice ") && line.contains("; 2 tables, ") && line.ends_with(" MB"), "{line}");
    let ratio: f64 = line.split("cold/bare ").nth(1).unwrap().split(';').next().unwrap().parse().unwrap();
    // the tool runs the same decks, so it can neither beat ngspice by much nor take twice as long
    assert!(ratio > 0.8 && ratio < 2.0, "{line}");
}

#[test]
fn table_time_fails_without_its_tool_or_a_core() {
    assert!(!table_time("/nonexistent/kumbiasizer", &["0", "tt_27"]).status.success());
    assert!(!table_time(env!("CARGO_BIN_EXE_kumbiasizer"), &[]).status.success());
    assert!(!table_time(env!("CARGO_BIN_EXE_kumbiasizer"), &["0", "tt_85"]).status.success());
}
