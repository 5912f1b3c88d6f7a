// Loop and closed-loop figures

use std::f64::consts::PI;

use crate::kernel::Complex;
use crate::tables::{GmIdTable, Point, TableError};
use crate::units::Volt;

/// 1 + j f / corner, a pole or zero at `corner`.
pub fn factor(frequency: f64, corner: f64) -> Complex {
    Complex::new(1.0, frequency / corner)
}

/// A two-stage Miller OTA with a nulling resistor, solved node by node: the
/// first stage's transconductance into its node's resistance and
/// capacitance, the second stage's into its own, and between the two nodes
/// the branch of `nulling` and `compensation` in series beside the driver's
/// gate-drain capacitance (`bridge`). Farads, ohms and siemens.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TwoStage {
    pub gm1: f64,
    pub r1: f64,
    pub c1: f64,
    pub gm2: f64,
    pub r2: f64,
    pub c2: f64,
    pub bridge: f64,
    pub compensation: f64,
    pub nulling: f64,
}

impl TwoStage {
    /// Output over input voltage, positive at DC.
    pub fn gain(&self, frequency: f64) -> Complex {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let real = |value: f64| Complex::new(value, 0.0);
        let miller =
            s * self.compensation / (Complex::ONE + s * (self.compensation * self.nulling));
        let branch = miller + s * self.bridge;
        let first = real(1.0 / self.r1) + s * self.c1 + branch;
        let second = real(1.0 / self.r2) + s * self.c2 + branch;
        let forward = real(self.gm2) - branch;
        forward * self.gm1 / (first * second + branch * forward)
    }
}

/// A loop gain as a DC gain, poles and zeros, in hertz, times the transfer
/// of an OTA where one is given.
#[derive(Debug, Clone, PartialEq)]
pub struct Loop {
    pub dc: f64,
    pub poles: Vec<f64>,
    pub zeros: Vec<f64>,
    pub ota: Option<TwoStage>,
}

impl Loop {
    /// A loop of DC gain, poles and zeros alone.
    pub fn poles(dc: f64, poles: Vec<f64>, zeros: Vec<f64>) -> Loop {
        Loop {
            dc,
            poles,
            zeros,
            ota: None,
        }
    }

    pub fn at(&self, frequency: f64) -> Complex {
        let mut gain = Complex::new(self.dc, 0.0);
        for &pole in &self.poles {
            gain = gain / factor(frequency, pole);
        }
        for &zero in &self.zeros {
            gain = gain * factor(frequency, zero);
        }
        match &self.ota {
            Some(ota) => gain * ota.gain(frequency),
            None => gain,
        }
    }

    pub fn decibels(&self, frequency: f64) -> f64 {
        20.0 * self.at(frequency).abs().log10()
    }

    /// Crossover frequency and phase margin: the first fall through unity
    /// on a 1 % scan from 1 kHz, found to 1e-9 by bisection. A loop that
    /// starts below unity has no crossover.
    pub fn margin(&self) -> Option<(f64, f64)> {
        let frequency = first_below(|frequency| self.at(frequency).abs(), 1.0, 1e3, 1e11)?;
        let mut phase = self.at(frequency).degrees();
        while phase > 0.0 {
            phase -= 360.0;
        }
        Some((frequency, 180.0 + phase))
    }
}

/// The first frequency from `start` where `magnitude` falls below `level`,
/// scanned in 1 % steps and then bisected; None if it starts below or never
/// falls before `stop`.
fn first_below(magnitude: impl Fn(f64) -> f64, level: f64, start: f64, stop: f64) -> Option<f64> {
    if magnitude(start) < level {
        return None;
    }
    let mut above = start;
    while above < stop {
        let below = above * 1.01;
        if magnitude(below) < level {
            let (mut low, mut high) = (above, below);
            for _ in 0..30 {
                let middle = (low * high).sqrt();
                if magnitude(middle) < level {
                    high = middle;
                } else {
                    low = middle;
                }
            }
            return Some(high);
        }
        above = below;
    }
    None
}

/// The frequency where `response` has fallen 3 dB below its value at 1 MHz.
pub fn bandwidth(response: impl Fn(f64) -> Complex) -> Option<f64> {
    let reference = response(1e6).abs();
    first_below(
        |frequency| response(frequency).abs(),
        reference / 2f64.sqrt(),
        1e6,
        1e10,
    )
}

/// Gain at 1 MHz less the kernel loss, and the bandwidth with the mixer
/// pole, of a loop whose gain with an ideal OTA is `ideal`.
pub fn closed_loop(
    differential: &Loop,
    ideal: impl Fn(f64) -> Complex,
    kernel_loss_db: f64,
    kernel_pole: f64,
) -> (f64, f64) {
    let closed = |frequency: f64| {
        let loop_gain = differential.at(frequency);
        ideal(frequency) * loop_gain / (Complex::ONE + loop_gain)
    };
    let gain_db = 20.0 * closed(1e6).abs().log10() - kernel_loss_db;
    let bw = bandwidth(|frequency| closed(frequency) / factor(frequency, kernel_pole))
        .unwrap_or(f64::NAN);
    (gain_db, bw)
}

/// IIP3 at the source from the second-stage driver's third order, given as
/// its bias point, width and VDS. The loop divides it by the first stage's
/// gain and raises it by |1 + T|^1.5; `forward` is the loop gain over the
/// first stage's, and `feed_in` the share of the capacitor-node voltage
/// that reaches the OTA's input. `sinc` refers the capacitor nodes to the
/// source EMF, and the power is the available power into 100 ohm.
pub fn intercept_dbm(
    table: &GmIdTable,
    (driver, width, vds): (&Point, f64, f64),
    differential: &Loop,
    forward: f64,
    feed_in: f64,
    sinc: f64,
) -> Result<f64, TableError> {
    let intercept_gate = gate_intercept(table, driver.vgs.0, vds, width)?;
    let loop_at_tone = differential.at(1.1e6);
    let first_gain = loop_at_tone.abs() / forward;
    let intercept_input =
        2.0 * intercept_gate / first_gain / feed_in * (Complex::ONE + loop_at_tone).abs().powf(1.5);
    let emf = intercept_input / sinc;
    Ok(10.0 * (emf * emf / 800.0 / 1e-3).log10())
}

/// Overshoot of a second-order loop with the given phase margin, in %.
pub fn overshoot(margin_deg: f64) -> f64 {
    // Damping from the margin of a two-pole loop, then the step's peak
    let target = margin_deg.to_radians().tan();
    let mut damping: f64 = 0.01;
    while damping < 1.0 {
        let root = ((1.0 + 4.0 * damping.powi(4)).sqrt() - 2.0 * damping * damping).sqrt();
        if 2.0 * damping / root >= target {
            break;
        }
        damping += 0.0005;
    }
    if damping >= 1.0 {
        return 0.0;
    }
    100.0 * (-PI * damping / (1.0 - damping * damping).sqrt()).exp()
}

/// Gate voltage at which the device carries `density` (A/um) at `vds`.
pub fn bias(table: &GmIdTable, density: f64, vds: f64) -> Result<Point, TableError> {
    table.at_density(density, Volt(vds))
}

/// Third-order intercept at the gate, in volts of amplitude, from the
/// current's Taylor terms around `vgs` on the table's 20 mV grid.
pub fn gate_intercept(
    table: &GmIdTable,
    vgs: f64,
    vds: f64,
    width_um: f64,
) -> Result<f64, TableError> {
    let step = 0.02;
    let current = |offset: f64| -> Result<f64, TableError> {
        Ok(width_um * table.at(Volt(vgs + offset * step), Volt(vds))?.id_w)
    };
    let (minus2, minus1, plus1, plus2) =
        (current(-2.0)?, current(-1.0)?, current(1.0)?, current(2.0)?);
    let first = (plus1 - minus1) / (2.0 * step);
    let third = (plus2 - 2.0 * plus1 + 2.0 * minus1 - minus2) / (2.0 * step.powi(3)) / 6.0;
    Ok((4.0 / 3.0 * (first / third).abs()).sqrt())
}

/// DSB noise figure: the kernel's noise factor plus the amplifier's input
/// noise resistance over 4 Rs sinc^2(D).
pub fn noise_figure(noise_ohms: f64, switch_ohms: f64, source_ohms: f64, sinc: f64) -> f64 {
    let factor =
        (1.0 + switch_ohms / source_ohms + noise_ohms / (4.0 * source_ohms)) / (sinc * sinc);
    10.0 * factor.log10()
}

/// Threshold rise of nfet_01v8 with its source above its body,
/// gamma (sqrt(phi + vsb) - sqrt(phi)). The tables hold the body at the
/// source, and the fit to the kit at L = 1 um (tests/cases/body_effect.sp)
/// is within 3.1 mV from 0.1 to 0.4 V at every corner.
pub const NFET_BODY_GAMMA: f64 = 0.43;
pub const NFET_BODY_PHI: f64 = 0.66;

pub fn nfet_body_shift(vsb: f64) -> f64 {
    let vsb = vsb.max(0.0);
    NFET_BODY_GAMMA * ((NFET_BODY_PHI + vsb).sqrt() - NFET_BODY_PHI.sqrt())
}

/// A drain-source voltage kept inside the tables' sweep.
pub fn clamp_vds(vds: f64) -> f64 {
    vds.clamp(0.1, 1.35)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_pole_bandwidth_is_the_pole() {
        let pole = 40e6;
        let bw = bandwidth(|frequency| Complex::ONE / factor(frequency, pole)).unwrap();
        println!("one pole at 40 MHz: -3 dB at {:.3} MHz", bw / 1e6);
        assert!((bw / pole - 1.0).abs() < 2e-3);
    }

    #[test]
    fn two_pole_margin_matches_the_closed_form() {
        // T = 100 / ((1 + s/p1)(1 + s/p2)) crosses where 100 p1 p2 / f^2 = 1
        // nearly; the margin is 90 - atan(fc/p2) plus the p1 term
        let two_pole = Loop::poles(100.0, vec![1e6, 200e6], vec![]);
        let (crossover, margin) = two_pole.margin().unwrap();
        let expected =
            180.0 - (crossover / 1e6).atan().to_degrees() - (crossover / 200e6).atan().to_degrees();
        println!(
            "two poles: crossover {:.1} MHz, margin {margin:.2} deg",
            crossover / 1e6
        );
        assert!((margin - expected).abs() < 0.1);
        assert!(margin > 60.0 && margin < 70.0);
    }

    #[test]
    fn loop_without_crossing_gives_none() {
        let weak = Loop::poles(0.5, vec![1e6], vec![]);
        assert!(weak.margin().is_none());
    }

    #[test]
    fn overshoot_falls_with_margin() {
        // A second-order loop at 45 degrees has about 23 % overshoot, none at 80
        let at_45 = overshoot(45.0);
        let at_60 = overshoot(60.0);
        println!("overshoot at 45 deg {at_45:.1} %, at 60 deg {at_60:.1} %");
        assert!((at_45 - 23.3).abs() < 1.5);
        assert!(at_60 < at_45);
        assert_eq!(overshoot(80.0), 0.0);
    }

    fn stage() -> TwoStage {
        TwoStage {
            gm1: 2e-3,
            r1: 200e3,
            c1: 250e-15,
            gm2: 4e-3,
            r2: 3e3,
            c2: 1.1e-12,
            bridge: 0.0,
            compensation: 400e-15,
            nulling: 0.0,
        }
    }

    #[test]
    fn two_stage_starts_at_its_dc_gain_and_falls_as_its_loaded_miller_capacitor() {
        let ota = stage();
        let dc = ota.gm1 * ota.r1 * ota.gm2 * ota.r2;
        assert!((ota.gain(1.0).abs() / dc - 1.0).abs() < 1e-6);
        assert!(ota.gain(1.0).im.abs() < 1e-3 * dc);

        // Between the poles gm1 / (2 pi f C), where the first node sees Cc
        // and C1 through the second stage's finite gain A2 = gm2 R2
        let frequency = 20e6;
        let second_gain = ota.gm2 * ota.r2;
        let loaded = ota.compensation * (1.0 + 1.0 / second_gain) + ota.c1 / second_gain;
        let expected = ota.gm1 / (2.0 * PI * frequency * loaded);
        let gain = ota.gain(frequency).abs();
        println!("two-stage gain at 20 MHz {gain:.2} against {expected:.2}");
        assert!((gain / expected - 1.0).abs() < 0.02);
    }

    #[test]
    fn two_stage_has_the_poles_of_its_denominator() {
        // With Rz = 1/gm2 the zero is gone, and the denominator 1 + b1 s +
        // b2 s^2 has poles at 1/b1 and b1/b2 when they lie far apart
        let ota = TwoStage {
            nulling: 1.0 / stage().gm2,
            ..stage()
        };
        let b1 = ota.r1 * (ota.c1 + ota.compensation)
            + ota.r2 * (ota.c2 + ota.compensation)
            + ota.gm2 * ota.r1 * ota.r2 * ota.compensation;
        let b2 = ota.r1 * ota.r2 * (ota.c1 * ota.c2 + ota.compensation * (ota.c1 + ota.c2));
        let first = 1.0 / (2.0 * PI * b1);
        let second = b1 / b2 / (2.0 * PI);
        let at_first = ota.gain(first).degrees();
        let at_second = ota.gain(second).degrees();
        println!(
            "poles at {:.3} MHz and {:.1} MHz: {at_first:.1} and {at_second:.1} deg",
            first / 1e6,
            second / 1e6
        );
        assert!((at_first + 45.0).abs() < 1.0, "{at_first}");
        assert!((at_second + 135.0).abs() < 8.0, "{at_second}");
    }

    #[test]
    fn two_stage_matches_a_solve_with_the_nulling_node() {
        // Keep the node between Rz and Cc and solve the three nodes by
        // Cramer's rule, then compare with the two-node solve
        let ota = TwoStage {
            nulling: 700.0,
            bridge: 60e-15,
            ..stage()
        };
        for frequency in [1e3, 1e6, 30e6, 300e6, 3e9] {
            let s = Complex::new(0.0, 2.0 * PI * frequency);
            let real = |value: f64| Complex::new(value, 0.0);
            let zero = real(0.0);
            let (gz, cc, cb) = (
                real(1.0 / ota.nulling),
                s * ota.compensation,
                s * ota.bridge,
            );
            // rows: first node, nulling node, output; columns v1, vz, vo
            let matrix = [
                [real(1.0 / ota.r1) + s * ota.c1 + gz + cb, -gz, -cb],
                [-gz, gz + cc, -cc],
                [
                    real(ota.gm2) - cb,
                    -cc,
                    real(1.0 / ota.r2) + s * ota.c2 + cc + cb,
                ],
            ];
            let drive = [real(-ota.gm1), zero, zero];
            let det = |m: [[Complex; 3]; 3]| {
                m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                    - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                    + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])
            };
            let mut output = matrix;
            for row in 0..3 {
                output[row][2] = drive[row];
            }
            let three = det(output) / det(matrix);
            let two = ota.gain(frequency);
            println!(
                "{:.0e} Hz: {:.4e} at {:.3} deg against {:.4e} at {:.3} deg",
                frequency,
                three.abs(),
                three.degrees(),
                two.abs(),
                two.degrees()
            );
            assert!((three - two).abs() < 1e-9 * two.abs());
        }
    }

    #[test]
    fn noise_figure_of_a_noiseless_amplifier_is_the_kernel_figure() {
        // (1 + 5/50) / sinc^2(0.25) is the thesis example's 1.33 dB
        let sinc = (std::f64::consts::FRAC_PI_4).sin() / std::f64::consts::FRAC_PI_4;
        let figure = noise_figure(0.0, 5.0, 50.0, sinc);
        println!("noise figure with Rn = 0: {figure:.3} dB");
        assert!((figure - 1.33).abs() < 0.01);
    }
}
