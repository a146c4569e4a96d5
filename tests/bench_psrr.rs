mod common;

use common::{figure, run_bench_with};

#[test]
fn psrr_reads_ratios_either_side_of_40_db() {
    for (ripple, expected) in [("0.0098", 40.1755), ("0.0102", 39.8280)] {
        let run = run_bench_with("psrr.sp", "psrr_ratio.spice", &format!("ratio{ripple}"), &[("cbias", "1p"), ("ripple", ripple)]);
        assert!(run.success, "{ripple}: {}", run.output);
        assert!((figure(&run, "psrr_1k_db") - expected).abs() < 0.001, "{ripple}: {}", run.output);
    }
}

#[test]
fn psrr_fails_a_zero_current_operating_point() {
    let run = run_bench_with("psrr.sp", "line_dead.spice", "dead", &[("cbias", "1p")]);
    assert!(!run.success);
    assert!(run.output.contains("zero-current state"), "{}", run.output);
    assert!(!run.figures.contains_key("psrr_1k_db"), "{}", run.output);
}

#[test]
fn psrr_fails_a_garbled_cell() {
    let run = run_bench_with("psrr.sp", "psrr_garbled.spice", "garbled", &[("cbias", "1p")]);
    assert!(!run.success);
    assert!(!run.figures.contains_key("psrr_1k_db"), "{}", run.output);
}

#[test]
fn psrr_fails_without_a_cell() {
    let run = run_bench_with("psrr.sp", "missing_cell.spice", "missing", &[("cbias", "1p")]);
    assert!(!run.success);
    assert!(!run.figures.contains_key("psrr_1k_db"), "{}", run.output);
}
