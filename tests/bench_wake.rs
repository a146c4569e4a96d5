mod common;

use common::{figure, run_bench_with, Outcome};

fn wake(cell: &str, tag: &str) -> Outcome {
    run_bench_with("wake.sp", cell, &format!("wake-{tag}"), &[("cbias", "1p")])
}

// with 1 fF the standard load follows a step of IOUT within a few ns, so the figure is the stand-in's own delay
fn wake_bare_load(cell: &str, tag: &str) -> Outcome {
    run_bench_with("wake.sp", cell, &format!("wake-{tag}"), &[("cbias", "1f")])
}

fn kick(cell: &str, tag: &str) -> Outcome {
    run_bench_with("kick.sp", cell, &format!("kick-{tag}"), &[("cbias", "1p")])
}

#[test]
fn wake_settles_just_inside_two_us() {
    let run = wake_bare_load("wake_settle_inside.spice", "inside");
    assert!(run.success, "{}", run.output);
    let settle = figure(&run, "t_settle_us");
    assert!(settle > 1.95 && settle < 1.98, "{settle}");
}

#[test]
fn wake_settles_just_past_two_us() {
    let run = wake_bare_load("wake_settle_past.spice", "past");
    assert!(run.success, "{}", run.output);
    let settle = figure(&run, "t_settle_us");
    assert!(settle > 2.05 && settle < 2.08, "{settle}");
}

#[test]
fn wake_counts_a_cell_already_at_its_final_value_as_settled() {
    let run = wake("dc_steady.spice", "steady");
    assert!(run.success, "{}", run.output);
    assert_eq!(figure(&run, "t_settle_us"), 0.0);
}

#[test]
fn wake_prints_the_window_for_a_ringing_cell() {
    let run = wake("wake_ringing.spice", "ringing");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "t_settle_us") - 20.0).abs() < 1e-6, "{}", run.output);
}

#[test]
fn wake_prints_the_window_for_a_zero_current_lock() {
    let run = wake("wake_zero_lock.spice", "lock");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "t_settle_us") - 20.0).abs() < 1e-6, "{}", run.output);
    assert!(figure(&run, "iout_final_ua") < 0.01);
}

#[test]
fn wake_takes_the_greater_off_current_in_both_orders() {
    for (cell, tag, powerup, disabled) in [
        ("wake_off_powerup_greater.spice", "powerup", 0.3, 0.1),
        ("wake_off_disabled_greater.spice", "disabled", 0.1, 0.3),
    ] {
        let run = wake(cell, tag);
        assert!(run.success, "{}", run.output);
        assert!((figure(&run, "isupply_powerup_ua") - powerup).abs() < 1e-3, "{cell}: {}", run.output);
        assert!((figure(&run, "isupply_disabled_ua") - disabled).abs() < 1e-3, "{cell}: {}", run.output);
        assert!((figure(&run, "isupply_off_ua") - 0.3).abs() < 1e-3, "{cell}: {}", run.output);
    }
}

#[test]
fn wake_reports_a_cell_left_drawing_current_after_disable() {
    let run = wake("wake_off_latched.spice", "latched");
    assert!(run.success, "{}", run.output);
    let off = figure(&run, "isupply_off_ua");
    assert!(off > 1.0 && (off - 1.05).abs() < 1e-3, "{off}");
}

#[test]
fn wake_fails_without_a_cell() {
    let run = wake("missing_cell.spice", "missing");
    assert!(!run.success);
    assert!(!run.figures.contains_key("t_settle_us"), "{}", run.output);
}

#[test]
fn kick_reads_a_cell_that_recovers() {
    let run = kick("kick_recovers.spice", "recovers");
    assert!(run.success, "{}", run.output);
    assert!(figure(&run, "iout_end_of_pulse_ua") < 0.01, "{}", run.output);
    assert!((figure(&run, "iout_after_ua") - 2.0).abs() < 0.01, "{}", run.output);
}

#[test]
fn kick_reads_a_cell_that_stays_at_zero() {
    let run = kick("kick_stays_dead.spice", "dead");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "iout_before_ua") - 2.0).abs() < 0.01, "{}", run.output);
    assert!(figure(&run, "iout_after_ua") < 0.01, "{}", run.output);
}

#[test]
fn kick_fails_a_cell_without_the_inner_nets() {
    let run = kick("dc_steady.spice", "no_nets");
    assert!(!run.success);
    assert!(run.output.contains("not a net of the cell"), "{}", run.output);
    assert!(!run.figures.contains_key("iout_after_ua"), "{}", run.output);
}

#[test]
fn kick_fails_without_a_cell() {
    let run = kick("missing_cell.spice", "missing");
    assert!(!run.success);
    assert!(!run.figures.contains_key("iout_after_ua"), "{}", run.output);
}
