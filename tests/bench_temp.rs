mod common;

use common::{figure, run_bench, run_bench_with};

fn box_ppm(iout: impl Fn(f64) -> f64) -> f64 {
    let points: Vec<f64> = (-40..=125).map(|celsius| iout(celsius as f64)).collect();
    let largest = points.iter().cloned().fold(f64::MIN, f64::max);
    let smallest = points.iter().cloned().fold(f64::MAX, f64::min);
    1e6 * (largest - smallest) / (iout(27.0) * 165.0)
}

#[test]
fn temp_reads_a_linear_slope_in_both_senses() {
    for slope in ["400u", "-400u"] {
        let run = run_bench_with("temp.sp", "temp_slope.spice", &format!("slope{slope}"), &[("slope", slope)]);
        assert!(run.success, "{slope}: {}", run.output);
        assert!((figure(&run, "tc_ppm") - 400.0).abs() < 0.01, "{slope}: {}", run.output);
    }
}

#[test]
fn temp_reads_slopes_either_side_of_the_limit() {
    for (slope, expected) in [("499u", 499.0), ("501u", 501.0), ("-501u", 501.0)] {
        let run = run_bench_with("temp.sp", "temp_slope.spice", &format!("limit{slope}"), &[("slope", slope)]);
        assert!(run.success, "{slope}: {}", run.output);
        assert!((figure(&run, "tc_ppm") - expected).abs() < 0.01, "{slope}: {}", run.output);
    }
}

#[test]
fn temp_picks_an_inner_extreme_in_both_orders() {
    let hump = box_ppm(|celsius| 1.0 - 1e-6 * (celsius - 40.0).powi(2));
    let dip = box_ppm(|celsius| 1.0 + 1e-6 * (celsius - 40.0).powi(2));
    for (cell, expected) in [("temp_hump.spice", hump), ("temp_dip.spice", dip)] {
        let run = run_bench("temp.sp", cell, cell);
        assert!(run.success, "{cell}: {}", run.output);
        assert!((figure(&run, "tc_ppm") - expected).abs() < 0.01, "{cell}: {expected} against {}", run.output);
    }
}

#[test]
fn temp_fails_a_zero_current_point_in_the_sweep() {
    let run = run_bench("temp.sp", "temp_drops.spice", "drops");
    assert!(!run.success);
    assert!(run.output.contains("zero-current state"), "{}", run.output);
    assert!(!run.figures.contains_key("tc_ppm"), "{}", run.output);
}

#[test]
fn temp_fails_a_dead_cell() {
    let run = run_bench("temp.sp", "line_dead.spice", "dead");
    assert!(!run.success);
    assert!(!run.figures.contains_key("tc_ppm"), "{}", run.output);
}

#[test]
fn temp_fails_without_a_cell() {
    let run = run_bench("temp.sp", "missing_cell.spice", "missing");
    assert!(!run.success);
    assert!(!run.figures.contains_key("tc_ppm"), "{}", run.output);
}
