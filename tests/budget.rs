use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kz-budget-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn kumbiasizer(args: &[&str], paths: &[&Path]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"));
    command.args(args);
    for path in paths {
        command.arg(path);
    }
    command.output().unwrap()
}

// the report's row for `device` in the section of `corner` at `vdd`, split into cells
fn row(report: &str, corner: &str, vdd: &str, device: &str) -> Vec<String> {
    let heading = format!("## {corner} at {vdd} V");
    let section = report.split("\n## ").find(|s| format!("## {s}").starts_with(&heading)).unwrap();
    let line = section.lines().find(|line| line.starts_with(&format!("| {device} |"))).unwrap();
    line.split('|').map(|cell| cell.trim().to_string()).filter(|cell| !cell.is_empty()).collect()
}

fn millivolts(cell: &str) -> f64 {
    cell.parse().unwrap()
}

#[test]
fn mn2_drain_matches_the_clamp_path() {
    let dir = scratch("iref");
    let netlist = kumbiasizer(&["netlist", "iref", "--out"], &[&dir]);
    assert!(netlist.status.success());
    let run = kumbiasizer(
        &["budget", "iref", "--netlist"],
        &[&dir.join("iref.spice"), Path::new("--out"), &dir.join("reports")],
    );
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let report = std::fs::read_to_string(dir.join("reports/iref-budget.md")).unwrap();

    let mut head = report.lines().filter(|line| !line.is_empty());
    assert_eq!(head.next(), Some("# iref voltage budget"));
    let origin = head.next().unwrap();
    assert!(origin.starts_with("Written by `kumbiasizer budget iref` on 20"), "{origin}");
    assert!(origin.contains("iref.spice"), "{origin}");

    // columns: device, type, role, ID, VGS, VDS, VDSAT, margin
    let mp1 = row(&report, "ss_m40", "1.08", "MP1");
    let mn1 = row(&report, "ss_m40", "1.08", "MN1");
    let mn2 = row(&report, "ss_m40", "1.08", "MN2");
    let clamp_path = 1080.0 - millivolts(&mp1[4]) - millivolts(&mn1[4]);
    let printed = millivolts(&mn2[5]);
    assert!((printed - clamp_path).abs() <= 1.0, "VDS(MN2) {printed} mV against {clamp_path} mV");
    assert!(printed > 0.0 && printed < 1080.0);
    // each printed figure is rounded to 0.1 mV
    assert!((millivolts(&mn2[7]) - (printed - millivolts(&mn2[6]))).abs() <= 0.11);

    for capacitor in ["MCP", "MCD"] {
        let cells = row(&report, "ss_m40", "1.08", capacitor);
        assert_eq!((cells[2].as_str(), cells[7].as_str()), ("capacitor", "-"));
    }
    let worst = report.split("## Worst margins").nth(1).unwrap();
    assert!(!worst.split("## Under").next().unwrap().contains("MCP"));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn missing_netlist_fails_and_writes_nothing() {
    let dir = scratch("missing");
    let run = kumbiasizer(
        &["budget", "iref", "--netlist"],
        &[&dir.join("iref.spice"), Path::new("--out"), &dir.join("reports")],
    );
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains("iref.spice"), "{message}");
    assert!(!dir.join("reports").exists());
}

#[test]
fn netlist_without_the_block_fails() {
    let dir = scratch("other");
    std::fs::create_dir_all(&dir).unwrap();
    let netlist = dir.join("iref.spice");
    std::fs::write(&netlist, "* other\n.subckt other A B\nXM1 A B B B sg13_lv_nmos w=1u l=1u ng=1\n.ends\n").unwrap();
    let run = kumbiasizer(&["budget", "iref", "--netlist"], &[&netlist, Path::new("--out"), &dir.join("reports")]);
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("no subcircuit iref"));
    assert!(!dir.join("reports").exists());
    std::fs::remove_dir_all(&dir).unwrap();
}
