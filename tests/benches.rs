mod common;

use common::{figure, run_bench};

#[test]
fn dc_reads_a_steady_cell() {
    let run = run_bench("dc.sp", "dc_steady.spice", "steady");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "iout_ua") - 2.0).abs() < 0.01);
    // 2 uA out plus 1.2 uA through the 1 Mohm bias resistor
    assert!((figure(&run, "isupply_ua") - 3.2).abs() < 0.01);
}

#[test]
fn dc_accepts_a_drift_inside_two_percent() {
    let run = run_bench("dc.sp", "dc_drift_inside.spice", "inside");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "iout_ua") - 2.0).abs() < 0.01);
}

#[test]
fn dc_fails_a_drift_past_two_percent() {
    let run = run_bench("dc.sp", "dc_drift_past.spice", "past");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("iout_ua"), "{}", run.output);
}

#[test]
fn dc_fails_a_zero_current_operating_point() {
    let run = run_bench("dc.sp", "dc_zero_op.spice", "zero");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("iout_ua"), "{}", run.output);
}

#[test]
fn dc_fails_a_supply_drift_past_two_percent() {
    let run = run_bench("dc.sp", "dc_supply_drift_past.spice", "supply");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("isupply_ua"), "{}", run.output);
}

#[test]
fn dc_fails_without_a_cell() {
    let run = run_bench("dc.sp", "missing_cell.spice", "missing");
    assert!(!run.success);
}

#[test]
fn line_matches_the_slope_in_both_senses() {
    for (cell, tag) in [("line_rising.spice", "rising"), ("line_falling.spice", "falling")] {
        let run = run_bench("line.sp", cell, tag);
        assert!(run.success, "{}", run.output);
        // 0.1 per volt over 0.24 V
        assert!((figure(&run, "change_pct") - 2.4).abs() < 0.01, "{cell}: {}", run.output);
    }
}

#[test]
fn line_fails_a_dead_output() {
    let run = run_bench("line.sp", "line_dead.spice", "dead");
    assert!(!run.success);
    assert!(run.output.contains("no output current"), "{}", run.output);
    assert!(!run.figures.contains_key("change_pct"), "{}", run.output);
}
