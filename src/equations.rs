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

/// A complex number for the small-signal relations.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub const fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
}

impl std::ops::Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl std::ops::Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl std::ops::Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl std::ops::Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }
}

/// Input resistance of a shunt-feedback stage, (RF + ZL) / (1 + gm ZL), with ZL the load
/// in parallel with the stage's own output resistance.
pub fn feedback_input_resistance(rf: f64, gm: f64, load: f64) -> f64 {
    (rf + load) / (1.0 + gm * load)
}

/// The RF that gives the input resistance `rin`, the same relation solved for RF.
pub fn feedback_resistor(rin: f64, gm: f64, load: f64) -> f64 {
    rin * (1.0 + gm * load) - load
}

/// Magnitude of the voltage gain of a shunt-feedback stage, (gm - 1/RF) / (1/ZL + 1/RF).
pub fn feedback_gain(gm: f64, rf: f64, load: f64) -> f64 {
    (gm - 1.0 / rf) / (1.0 / load + 1.0 / rf)
}

/// Noise factor of a shunt-feedback stage from a source of `rs`, 1 + gamma / (gm Rs) + Rs / RF.
pub fn feedback_noise_factor(gamma: f64, gm: f64, rs: f64, rf: f64) -> f64 {
    coupled_noise_factor(gamma, gm, gm, rs, rf)
}

/// The same with the stage at `kelvin` and the source at the standard 290 K, as the noise
/// figure is defined: the stage's own terms grow with its temperature.
pub fn feedback_noise_factor_at(gamma: f64, gm: f64, rs: f64, rf: f64, kelvin: f64) -> f64 {
    1.0 + kelvin / 290.0 * (feedback_noise_factor(gamma, gm, rs, rf) - 1.0)
}

/// The same where the devices' channel noise comes from `gm_noise` but only `gm_signal`
/// amplifies the input, as when one of two devices is driven through a coupling capacitor:
/// 1 + gamma gm_noise / (gm_signal^2 Rs) + Rs / RF.
pub fn coupled_noise_factor(gamma: f64, gm_noise: f64, gm_signal: f64, rs: f64, rf: f64) -> f64 {
    1.0 + gamma * gm_noise / (gm_signal * gm_signal * rs) + rs / rf
}

/// Input reflection in dB of an input admittance seen from a source of `z0`.
pub fn reflection_db(admittance: Complex, z0: f64) -> f64 {
    let zy = admittance * Complex::real(z0);
    let gamma = (Complex::real(1.0) - zy) / (Complex::real(1.0) + zy);
    20.0 * gamma.abs().log10()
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

    #[test]
    fn input_resistance_of_the_plan() {
        // RF 1 kOhm, gm 25 mS: 65 Ohm on the core's own 1.5 kOhm, about 475 Ohm with a 50 Ohm port
        assert!(close(feedback_input_resistance(1000.0, 25e-3, 1500.0), 64.94, 1e-3));
        let port = 1.0 / (1.0 / 1500.0 + 1.0 / 50.0);
        assert!(close(feedback_input_resistance(1000.0, 25e-3, port), 474.4, 1e-3));
        assert!(close(feedback_resistor(64.935, 25e-3, 1500.0), 1000.0, 1e-4));
    }

    #[test]
    fn gain_of_the_plan() {
        // 24 mS over 1.667 mS is 14.4, 23.2 dB
        let gain = feedback_gain(25e-3, 1000.0, 1500.0);
        assert!(close(gain, 14.4, 1e-3), "{gain}");
        assert!(close(20.0 * gain.log10(), 23.17, 1e-3));
        assert!(feedback_gain(25e-3, 2000.0, 1500.0) > gain);
    }

    #[test]
    fn noise_figure_of_the_plan() {
        // gamma 1, 25 mS and 1 kOhm from 50 Ohm: F = 1 + 0.8 + 0.05, 2.67 dB
        let factor = feedback_noise_factor(1.0, 25e-3, 50.0, 1000.0);
        assert!(close(factor, 1.85, 1e-12));
        assert!(close(10.0 * factor.log10(), 2.672, 1e-3));
        // at 125 C the stage's terms of 0.85 grow by 398.15 / 290
        assert!(close(feedback_noise_factor_at(1.0, 25e-3, 50.0, 1000.0, 398.15), 1.0 + 0.85 * 1.372_93, 1e-5));
        assert!(close(feedback_noise_factor_at(1.0, 25e-3, 50.0, 1000.0, 290.0), factor, 1e-12));
        // 20 mS driven fully and 15 mS through a coupling of 0.8: gm 32 mS amplifies, 35 mS is noisy
        let coupled = coupled_noise_factor(1.0, 35e-3, 32e-3, 50.0, 1000.0);
        assert!(close(coupled, 1.0 + 35e-3 / (32e-3 * 32e-3 * 50.0) + 0.05, 1e-12));
        assert!(close(coupled, 1.7336, 1e-4));
    }

    #[test]
    fn reflection_of_known_loads() {
        // 50 Ohm matches, 100 Ohm and 25 Ohm both reflect a third, -9.54 dB
        assert!(reflection_db(Complex::real(1.0 / 50.0), 50.0) < -200.0);
        assert!(close(reflection_db(Complex::real(1.0 / 100.0), 50.0), -9.542, 1e-3));
        assert!(close(reflection_db(Complex::real(1.0 / 25.0), 50.0), -9.542, 1e-3));
        // 50 Ohm with 50 Ohm of reactance in series: |j50 / (100 + j50)| = 0.447, -6.99 dB
        let z = Complex::new(50.0, 50.0);
        assert!(close(reflection_db(Complex::real(1.0) / z, 50.0), -6.990, 1e-3));
    }

    #[test]
    fn complex_division_undoes_multiplication() {
        let (a, b) = (Complex::new(3.0, -2.0), Complex::new(-1.5, 4.0));
        let back = a * b / b;
        assert!((back.re - 3.0).abs() < 1e-12 && (back.im + 2.0).abs() < 1e-12);
        assert!(close((a - b).abs(), (4.5f64 * 4.5 + 36.0).sqrt(), 1e-12));
    }
}
