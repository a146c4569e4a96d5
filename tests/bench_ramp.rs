mod common;

use common::{figure, run_bench_with};

const TRAMPS: [(&str, f64); 5] = [("1u", 1e-6), ("10u", 10e-6), ("100u", 100e-6), ("1m", 1e-3), ("10m", 10e-3)];

// a few points more than the step gives, for the start of the run and the breakpoint at the end of the ramp
const SPARE: f64 = 50.0;

// the bench's tran step, which ngspice never exceeds
fn step(tramp: f64) -> f64 {
    tramp.max(20e-6) / 2000.0
}

#[test]
fn ramp_points_stay_in_budget_on_the_committed_cell() {
    // every ramp and tail takes at most 2000 steps, the ramps under 20 us fewer
    for (name, tramp) in TRAMPS {
        let run = run_bench_with("ramp.sp", "../../../cells/iref.spice", &format!("points-{name}"), &[("tramp", name)]);
        assert!(run.success, "{name}: {}", run.output);
        let ramp = figure(&run, "ramp_points");
        let tail = figure(&run, "tail_points");
        let ramp_steps = tramp / step(tramp);
        assert!(ramp >= ramp_steps && ramp <= ramp_steps + SPARE, "{name}: {ramp} points on the ramp");
        let tail_steps = 20e-6 / step(tramp);
        assert!(tail >= tail_steps && tail <= tail_steps + SPARE, "{name}: {tail} points on the tail");
        assert!((1.5..=2.5).contains(&figure(&run, "iout_end_ua")), "{name}: {}", run.output);
    }
}

#[test]
fn ramp_follows_the_supply_into_the_band() {
    for (name, tramp) in [("10u", 10e-6), ("1m", 1e-3)] {
        let run = run_bench_with("ramp.sp", "ramp_follows.spice", &format!("follows-{name}"), &[("tramp", name)]);
        assert!(run.success, "{name}: {}", run.output);
        assert!((figure(&run, "iout_end_ua") - 2.0).abs() < 0.001, "{name}: {}", run.output);
        // 90% of the end value is reached with VDD at 90% of its end, within one step
        let expected = 0.9 * tramp * 1e6;
        let t_start = figure(&run, "t_start_us");
        assert!(t_start >= expected && t_start <= expected + step(tramp) * 1e6 * 1.01, "{name}: {t_start} us");
    }
}

#[test]
fn ramp_times_a_known_delay_in_the_tail_and_in_the_ramp() {
    for name in ["1u", "10u"] {
        let run = run_bench_with("ramp.sp", "ramp_delayed.spice", &format!("delayed-{name}"), &[("tramp", name)]);
        assert!(run.success, "{name}: {}", run.output);
        assert!((figure(&run, "iout_end_ua") - 2.0).abs() < 0.001, "{name}: {}", run.output);
        let t_start = figure(&run, "t_start_us");
        assert!(t_start > 5.009 && t_start <= 5.0101, "{name}: {t_start} us");
    }
}

#[test]
fn ramp_prints_a_dead_cell_as_zero_current() {
    let run = run_bench_with("ramp.sp", "line_dead.spice", "dead", &[("tramp", "1u")]);
    assert!(run.success, "{}", run.output);
    assert!(figure(&run, "iout_end_ua").abs() < 0.01, "{}", run.output);
    assert!((figure(&run, "t_start_us") - 21.0).abs() < 1e-6, "{}", run.output);
}

#[test]
fn ramp_fails_without_a_cell() {
    let run = run_bench_with("ramp.sp", "missing_cell.spice", "missing", &[("tramp", "1u")]);
    assert!(!run.success);
    assert!(!run.figures.contains_key("iout_end_ua"), "{}", run.output);
}
