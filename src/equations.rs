//! Square-law and gm/ID relations used to check the tables and to explain the sizes.

/// Thermal voltage kT/q at `temp_c` in volts.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333e-5;
    BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
}

/// Ohm's law for the reference resistor: the resistance that carries `current` at `voltage`.
pub fn resistance(voltage: f64, current: f64) -> f64 {
    voltage / current
}

/// Saturation overdrive of the square law, I = (uCox / 2) (W/L) Vov^2.
pub fn overdrive(current: f64, ucox: f64, aspect: f64) -> f64 {
    (2.0 * current / (ucox * aspect)).sqrt()
}

/// Saturation current of the square law.
pub fn square_law_current(overdrive: f64, ucox: f64, aspect: f64) -> f64 {
    0.5 * ucox * aspect * overdrive * overdrive
}

/// gm/ID of the square law in saturation, 2 / Vov.
pub fn gm_over_id_strong(overdrive: f64) -> f64 {
    2.0 / overdrive
}

/// gm/ID in weak inversion, 1 / (n Vt), the ceiling that no bias exceeds.
pub fn gm_over_id_weak(slope_factor: f64, temp_c: f64) -> f64 {
    1.0 / (slope_factor * thermal_voltage(temp_c))
}

/// Squares of a resistor of `resistance` in a material of `sheet` ohms per square.
pub fn squares(resistance: f64, sheet: f64) -> f64 {
    resistance / sheet
}

/// Relative change of a drain current when VDS moves by `delta_vds`, from gds/ID.
pub fn line_change(gds_over_id: f64, delta_vds: f64) -> f64 {
    gds_over_id * delta_vds
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    #[test]
    fn reference_resistor_of_the_specification() {
        // 0.45 V across RREF at 2 uA
        assert!(close(resistance(0.45, 2e-6), 225e3, 1e-9));
        // rppd at 260 ohm per square needs about 865 squares
        assert!(close(squares(225e3, 260.0), 865.4, 1e-3));
    }

    #[test]
    fn overdrive_of_the_specification() {
        // W/L = 0.2 at 2 uA with uCox = 200 uA/V2
        let vov = overdrive(2e-6, 200e-6, 0.2);
        assert!(close(vov, 0.316, 2e-3), "{vov}");
        assert!(close(square_law_current(vov, 200e-6, 0.2), 2e-6, 1e-12));
        assert!(close(gm_over_id_strong(vov), 6.32, 2e-3));
    }

    #[test]
    fn overdrive_grows_with_current_and_falls_with_width() {
        assert!(overdrive(4e-6, 200e-6, 0.2) > overdrive(2e-6, 200e-6, 0.2));
        assert!(overdrive(2e-6, 200e-6, 0.4) < overdrive(2e-6, 200e-6, 0.2));
        assert!(close(overdrive(8e-6, 200e-6, 0.2), 2.0 * overdrive(2e-6, 200e-6, 0.2), 1e-12));
    }

    #[test]
    fn weak_inversion_ceiling() {
        assert!(close(thermal_voltage(27.0), 0.025_87, 1e-3));
        // n = 1.3 at 27 C gives about 29.7 per volt
        assert!(close(gm_over_id_weak(1.3, 27.0), 29.73, 2e-3));
        assert!(gm_over_id_weak(1.3, 125.0) < gm_over_id_weak(1.3, -40.0));
    }

    #[test]
    fn line_change_of_a_mirror() {
        // 0.1 per volt over the 0.24 V supply range is 2.4%
        assert!(close(line_change(0.1, 0.24), 0.024, 1e-12));
    }
}
