// Switched-RC kernel

use std::f64::consts::PI;
use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

use crate::units::{engineering, Decibel, Farad, Hertz, Ohm, Quantity};

/// Region ratio at the border of the mixing and sampling regions.
pub const REGION_BORDER: f64 = 2.0;

/// Noise figure of the 65-nm receiver with 5 ohm switches, quoted for comparison.
pub const THESIS_NOISE_FIGURE: Decibel = Decibel(1.9);

/// Relative step of the search for the exact pole.
const POLE_SCAN_STEP: f64 = 1.002;

/// Halvings of the bracket once the exact pole is found.
const POLE_BISECTIONS: u32 = 60;

/// Lowest closed-form pole, as a fraction of the LO, that the exact transfer resolves.
///
/// The transfer adds the IF, as a fraction of the LO, to the harmonic number,
/// so it sees the IF only in steps of `f64::EPSILON` of the LO. Below this
/// floor a step exceeds 1e-5 of the pole, a tenth of the last digit printed.
pub const POLE_FLOOR: f64 = f64::EPSILON / 1e-5;

/// Which kernel of the thesis: one switch a period, or two half a period apart.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum KernelKind {
    /// Single-ended: the capacitor reaches the source once a period.
    Single,
    /// Differential: `+vi/2` in the first half, `-vi/2` in the second.
    Differential,
}

impl KernelKind {
    pub fn name(self) -> &'static str {
        match self {
            KernelKind::Single => "se",
            KernelKind::Differential => "di",
        }
    }

    /// Largest duty cycle that keeps the switches from overlapping.
    pub fn max_duty(self) -> f64 {
        match self {
            KernelKind::Single => 1.0,
            KernelKind::Differential => 0.5,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Region {
    Mixing,
    Sampling,
}

#[derive(Debug, Clone, PartialEq)]
pub enum KernelError {
    /// An argument out of its range, named as on the command line.
    Argument {
        argument: &'static str,
        message: String,
    },
    /// The response never fell 3 dB within the searched range.
    NoPole { searched_to: Hertz },
    /// The response was already 3 dB down where the search starts.
    DownAtStart { frequency: Hertz },
}

impl fmt::Display for KernelError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            KernelError::Argument { argument, message } => write!(f, "{argument}: {message}"),
            KernelError::NoPole { searched_to } => write!(
                f,
                "the exact response does not fall 3 dB below its low-IF value up to {searched_to}"
            ),
            KernelError::DownAtStart { frequency } => write!(
                f,
                "the exact response is already 3 dB below its low-IF value at {frequency}, where the search for the pole starts"
            ),
        }
    }
}

impl std::error::Error for KernelError {}

/// One kernel: source and switch resistance, duty cycle, capacitor and LO.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Kernel {
    kind: KernelKind,
    source: Ohm,
    switch: Ohm,
    duty: f64,
    capacitance: Farad,
    lo: Hertz,
}

impl Kernel {
    pub fn new(
        kind: KernelKind,
        source: Ohm,
        switch: Ohm,
        duty: f64,
        capacitance: Farad,
        lo: Hertz,
    ) -> Result<Kernel, KernelError> {
        let refuse = |argument, message: String| Err(KernelError::Argument { argument, message });

        // Check each argument against its range
        if !(source.0 > 0.0 && source.0.is_finite()) {
            return refuse("--rs", format!("{source} is not a positive resistance"));
        }
        if !(switch.0 > 0.0 && switch.0.is_finite()) {
            return refuse("--ron", format!("{switch} is not a positive resistance"));
        }
        if !(capacitance.0 > 0.0 && capacitance.0.is_finite()) {
            return refuse(
                "--c",
                format!("{capacitance} is not a positive capacitance"),
            );
        }
        if !(lo.0 > 0.0 && lo.0.is_finite()) {
            return refuse("--flo", format!("{lo} is not a positive frequency"));
        }

        // Keep the duty cycle within the kernel's range
        let in_range = match kind {
            KernelKind::Differential => duty > 0.0 && duty <= 0.5,
            KernelKind::Single => duty > 0.0 && duty < 1.0,
        };
        if !in_range {
            let range = match kind {
                KernelKind::Differential => "(0, 0.5]",
                KernelKind::Single => "(0, 1)",
            };
            return refuse(
                "--duty",
                format!(
                    "{duty} is outside {range} for the {} kernel",
                    kind.name().to_uppercase()
                ),
            );
        }

        // Keep the pole where the exact transfer can resolve it
        let kernel = Kernel {
            kind,
            source,
            switch,
            duty,
            capacitance,
            lo,
        };
        let pole = kernel.closed_form_pole() / lo;
        if pole.is_nan() || pole < POLE_FLOOR {
            // Round the largest capacitor down, so it is itself taken
            let largest = capacitance.0 * pole / POLE_FLOOR;
            let scale = 10f64.powi(3 - largest.log10().floor() as i32);
            let largest = Farad((largest * scale).floor() / scale);
            return refuse(
                "--c",
                format!(
                    "{capacitance} puts the pole at {} of the LO with Rs = {source}, Ron = {switch}, D = {duty} and flo = {lo}, below the {} that the exact transfer resolves, so C must be at most {largest}",
                    plain(pole),
                    plain(POLE_FLOOR)
                ),
            );
        }

        Ok(kernel)
    }

    /// `R = Rs + Ron`, the resistance of every loop that charges the capacitor.
    pub fn loop_resistance(&self) -> Ohm {
        self.source + self.switch
    }

    /// `frc = 1 / (2 pi R C)`.
    pub fn rc_bandwidth(&self) -> Hertz {
        1.0 / (2.0 * PI * (self.loop_resistance() * self.capacitance))
    }

    /// `Gamma = D Ts / (R C)`, on-time over the RC time constant.
    pub fn region_ratio(&self) -> f64 {
        self.duty / (self.lo * (self.loop_resistance() * self.capacitance))
    }

    pub fn region(&self) -> Region {
        if self.region_ratio() < REGION_BORDER {
            Region::Mixing
        } else {
            Region::Sampling
        }
    }

    /// Within a factor of two of the border, where neither closed form holds well.
    pub fn near_border(&self) -> bool {
        let ratio = self.region_ratio();
        ratio > REGION_BORDER / 2.0 && ratio < REGION_BORDER * 2.0
    }

    /// Mixing-region pole: `D frc` for SE, `2 D frc = D / (pi R C)` for DI.
    pub fn closed_form_pole(&self) -> Hertz {
        let paths = match self.kind {
            KernelKind::Single => 1.0,
            KernelKind::Differential => 2.0,
        };
        paths * self.duty * self.rc_bandwidth()
    }

    /// `-20 log10(sinc(D))`, the mixing-region conversion loss.
    pub fn conversion_loss(&self) -> Decibel {
        -Decibel::from_voltage_ratio(sinc(self.duty))
    }

    /// `(1 + Ron / Rs) / sinc^2(D)`, the noise factor of a filled polyphase mixer.
    pub fn noise_factor(&self) -> Decibel {
        Decibel::from_power_ratio((1.0 + self.switch / self.source) / sinc(self.duty).powi(2))
    }

    /// Exact harmonic transfer `H_n(fo)` from the input at `fo - n flo` to the output at `fo`.
    ///
    /// The DI kernel is referred to the differential output of a kernel pair
    /// fed with `+vi/2` and `-vi/2`, which is twice the voltage of one
    /// capacitor, so that it reaches `sinc(D)` at low IF as the mixing-region
    /// form does.
    pub fn transfer(&self, harmonic: i32, output: Hertz) -> Complex {
        let n = f64::from(harmonic);
        let normalised_output = output / self.lo;
        let normalised_input = normalised_output - n;
        let rc_bandwidth = self.rc_bandwidth();
        let gamma = self.region_ratio();

        // Output filter and the tracking term
        let output_filter = Complex::ONE / Complex::new(1.0, output / rc_bandwidth);
        let tracking = Complex::polar(1.0, -PI * self.duty * n) * (self.duty * sinc(self.duty * n));

        // Input filter at the switching moments
        let input_filter = Complex::ONE / Complex::new(1.0, (output - n * self.lo) / rc_bandwidth);
        let numerator = exp_minus_decay(2.0 * PI * self.duty * normalised_input, gamma);
        let (hold, switching, pair) = match self.kind {
            KernelKind::Single => (
                1.0 - self.duty,
                numerator / exp_minus_decay(2.0 * PI * normalised_input, gamma),
                Complex::ONE,
            ),
            KernelKind::Differential => (
                0.5 - self.duty,
                -(numerator / exp_plus_decay(PI * normalised_input, gamma)),
                Complex::ONE - Complex::polar(1.0, -PI * n),
            ),
        };

        // Holding term: (exp(j 2 pi h fo/fs) - 1) / (j 2 pi fo/fs)
        let half_angle = PI * hold * normalised_output;
        let holding = Complex::polar(1.0, half_angle) * (hold * sinc(hold * normalised_output));

        pair * output_filter * (tracking + holding * switching * input_filter)
    }

    /// `|H_-1|` at zero IF.
    pub fn low_if_gain(&self) -> f64 {
        self.transfer(-1, Hertz(0.0)).abs()
    }

    /// Low-IF loss from the exact transfer.
    pub fn exact_loss(&self) -> Decibel {
        -Decibel::from_voltage_ratio(self.low_if_gain())
    }

    /// The lowest IF at which `|H_-1|` has fallen 3 dB (half power) below its low-IF value.
    pub fn exact_pole(&self) -> Result<Hertz, KernelError> {
        let threshold = self.low_if_gain() / 2f64.sqrt();
        let gain = |frequency: f64| self.transfer(-1, Hertz(frequency)).abs();

        // Step up from far below the closed-form pole and the LO
        let scale = self.closed_form_pole().0.min(self.lo.0);
        let limit = 1e3
            * self
                .closed_form_pole()
                .0
                .max(self.lo.0)
                .max(self.rc_bandwidth().0);
        let mut below = scale * 1e-4;
        if gain(below) < threshold {
            return Err(KernelError::DownAtStart {
                frequency: Hertz(below),
            });
        }
        let mut above = below * POLE_SCAN_STEP;
        while gain(above) >= threshold {
            if above > limit {
                return Err(KernelError::NoPole {
                    searched_to: Hertz(limit),
                });
            }
            below = above;
            above *= POLE_SCAN_STEP;
        }

        // Close in on the crossing
        for _ in 0..POLE_BISECTIONS {
            let middle = 0.5 * (below + above);
            if gain(middle) >= threshold {
                below = middle;
            } else {
                above = middle;
            }
        }
        Ok(Hertz(0.5 * (below + above)))
    }

    /// Every figure of the kernel, one `name = value unit` line each.
    ///
    /// Nothing is returned when the exact pole cannot be found, so a caller
    /// prints either all the figures or none.
    pub fn summary(&self) -> Result<String, KernelError> {
        let exact_pole = self.exact_pole()?;
        let mut region = match self.region() {
            Region::Mixing => "mixing".to_string(),
            Region::Sampling => "sampling".to_string(),
        };
        if self.near_border() {
            region += ", near the border at 2 where neither closed form holds well";
        }

        let lines = [
            format!("kind = {}", self.kind.name()),
            format!("loop_resistance = {}", rounded(self.loop_resistance(), 4)),
            format!("rc_bandwidth = {}", rounded(self.rc_bandwidth(), 4)),
            format!("region_ratio = {}", plain(self.region_ratio())),
            format!("region = {region}"),
            format!("pole_closed_form = {}", rounded(self.closed_form_pole(), 4)),
            format!("pole_exact = {}", rounded(exact_pole, 4)),
            format!("loss_exact = {}", decibels(self.exact_loss())),
            format!("conversion_loss = {}", decibels(self.conversion_loss())),
            format!("noise_factor = {}", decibels(self.noise_factor())),
            format!(
                "noise_figure_thesis = {:.1} dB (the 65-nm receiver with 5 ohm switches, for comparison only)",
                THESIS_NOISE_FIGURE.0
            ),
        ];
        Ok(lines.join("\n") + "\n")
    }
}

// A quantity to the given significant digits, with a space before its unit
fn rounded<Q: Quantity>(quantity: Q, digits: usize) -> String {
    let (mantissa, prefix) = engineering(significant_value(quantity.value(), digits));
    format!("{mantissa} {prefix}{}", Q::SYMBOL)
}

// A plain number to four significant digits, in exponent form far from 1
fn plain(value: f64) -> String {
    if (1e-3..1e4).contains(&value.abs()) {
        significant_value(value, 4).to_string()
    } else {
        format!("{value:.3e}")
    }
}

// Two decimals, without the sign of a negative zero
fn decibels(level: Decibel) -> String {
    let text = format!("{:.2} dB", level.0);
    match text.strip_prefix('-') {
        Some(rest) if rest == "0.00 dB" => rest.to_string(),
        _ => text,
    }
}

fn significant_value(value: f64, digits: usize) -> f64 {
    format!("{:.*e}", digits.saturating_sub(1), value)
        .parse()
        .expect("a number written in exponent form reads back")
}

/// `sin(pi x) / (pi x)`, 1 at zero.
pub fn sinc(x: f64) -> f64 {
    if x.abs() < 1e-8 {
        1.0 - (PI * x).powi(2) / 6.0
    } else {
        (PI * x).sin() / (PI * x)
    }
}

// exp(j angle) - exp(-gamma), kept accurate where the two nearly cancel
fn exp_minus_decay(angle: f64, gamma: f64) -> Complex {
    Complex::new(
        -2.0 * (0.5 * angle).sin().powi(2) - (-gamma).exp_m1(),
        angle.sin(),
    )
}

// exp(j angle) + exp(-gamma), kept accurate where the two nearly cancel
fn exp_plus_decay(angle: f64, gamma: f64) -> Complex {
    Complex::new(
        2.0 * (0.5 * angle).cos().powi(2) + (-gamma).exp_m1(),
        angle.sin(),
    )
}

/// A complex number, enough for the kernel's transfer functions.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn polar(magnitude: f64, angle: f64) -> Complex {
        Complex::new(magnitude * angle.cos(), magnitude * angle.sin())
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    /// Argument in degrees, from -180 to 180.
    pub fn degrees(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }
}

impl Add for Complex {
    type Output = Complex;

    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;

    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Neg for Complex {
    type Output = Complex;

    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl Mul for Complex {
    type Output = Complex;

    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;

    fn mul(self, factor: f64) -> Complex {
        Complex::new(self.re * factor, self.im * factor)
    }
}

impl Div for Complex {
    type Output = Complex;

    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / scale,
            (self.im * other.re - self.re * other.im) / scale,
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kernel(
        kind: KernelKind,
        source: f64,
        switch: f64,
        duty: f64,
        capacitance: f64,
        lo: f64,
    ) -> Kernel {
        make(kind, source, switch, duty, capacitance, lo).unwrap()
    }

    fn make(
        kind: KernelKind,
        source: f64,
        switch: f64,
        duty: f64,
        capacitance: f64,
        lo: f64,
    ) -> Result<Kernel, KernelError> {
        Kernel::new(
            kind,
            Ohm(source),
            Ohm(switch),
            duty,
            Farad(capacitance),
            Hertz(lo),
        )
    }

    fn thesis_example(kind: KernelKind) -> Kernel {
        kernel(kind, 50.0, 5.0, 0.25, 65e-12, 200e6)
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    // Integrate exp(x u) over 0 to span
    fn integral(x: Complex, span: f64) -> Complex {
        let scaled = x * span;
        if scaled.abs() < 1e-6 {
            return (Complex::ONE + scaled * 0.5) * span;
        }
        let grown = Complex::polar(scaled.re.exp(), scaled.im);
        (grown - Complex::ONE) / x
    }

    /// The same transfer by a second route: the steady state of the switched
    /// RC, solved interval by interval for an input exp(j 2 pi fi t), and its
    /// Fourier coefficient at fo taken over one period. The DI capacitor is fed
    /// with +vi and -vi, which is the pair output of the kernel.
    fn state_space(kernel: &Kernel, harmonic: i32, output: f64) -> Complex {
        let period = 1.0 / kernel.lo.0;
        let decay = 1.0 / (kernel.loop_resistance().0 * kernel.capacitance.0);
        let on = kernel.duty * period;
        let input = 2.0 * PI * (output - f64::from(harmonic) * kernel.lo.0);
        let out = 2.0 * PI * output;

        // Intervals: start, length, decay rate, input weight
        let intervals: Vec<(f64, f64, f64, f64)> = match kernel.kind {
            KernelKind::Single => vec![(0.0, on, decay, decay), (on, period - on, 0.0, 0.0)],
            KernelKind::Differential => vec![
                (0.0, on, decay, decay),
                (on, period / 2.0 - on, 0.0, 0.0),
                (period / 2.0, on, decay, -decay),
                (period / 2.0 + on, period / 2.0 - on, 0.0, 0.0),
            ],
        };

        // Chain one period and solve v(Ts) = exp(j w Ts) v(0)
        let mut alpha = Complex::ONE;
        let mut beta = Complex::new(0.0, 0.0);
        for &(start, length, rate, weight) in &intervals {
            let fall = (-rate * length).exp();
            let drive = Complex::polar(weight, input * start)
                * (Complex::polar(1.0, input * length) - Complex::new(fall, 0.0))
                / Complex::new(rate, input);
            alpha = alpha * fall;
            beta = beta * fall
                + if weight == 0.0 {
                    Complex::new(0.0, 0.0)
                } else {
                    drive
                };
        }
        let mut voltage = beta / (Complex::polar(1.0, input * period) - alpha);

        // Fourier coefficient at the output frequency
        let mut total = Complex::new(0.0, 0.0);
        for &(start, length, rate, weight) in &intervals {
            let shift = Complex::polar(1.0, -out * start);
            if weight == 0.0 {
                total = total + shift * voltage * integral(Complex::new(0.0, -out), length);
            } else {
                let forced = Complex::polar(weight, input * start) / Complex::new(rate, input);
                total = total
                    + shift
                        * ((voltage - forced) * integral(Complex::new(-rate, -out), length)
                            + forced * integral(Complex::new(0.0, input - out), length));
                voltage = voltage * (-rate * length).exp()
                    + forced
                        * (Complex::polar(1.0, input * length)
                            - Complex::new((-rate * length).exp(), 0.0));
            }
        }
        total * (1.0 / period)
    }

    #[test]
    fn transfer_matches_a_second_calculation() {
        let kernels = [
            thesis_example(KernelKind::Differential),
            thesis_example(KernelKind::Single),
            kernel(KernelKind::Differential, 50.0, 5.0, 0.25, 2.84e-12, 200e6),
            kernel(KernelKind::Single, 50.0, 5.0, 0.25, 2.84e-12, 200e6),
            kernel(KernelKind::Differential, 50.0, 10.0, 0.125, 9.9e-12, 100e6),
            kernel(KernelKind::Single, 50.0, 10.0, 0.4, 30e-12, 300e6),
        ];
        for kernel in &kernels {
            for harmonic in [-3, -1, 1, 2] {
                for output in [0.0, 1e6, 22e6, 150e6, 333e6, 910e6] {
                    let direct = kernel.transfer(harmonic, Hertz(output));
                    let second = state_space(kernel, harmonic, output);
                    let error = (direct - second).abs();
                    assert!(
                        error <= 1e-9 * second.abs().max(1e-3),
                        "{:?} n = {harmonic} at {output} Hz: {direct:?} against {second:?}",
                        kernel.kind
                    );
                }
            }
        }
    }

    #[test]
    fn even_harmonics_vanish_in_the_di_kernel() {
        let kernel = thesis_example(KernelKind::Differential);
        for harmonic in [-2, 0, 2, 4] {
            assert!(kernel.transfer(harmonic, Hertz(5e6)).abs() < 1e-12);
        }
        assert!(
            thesis_example(KernelKind::Single)
                .transfer(0, Hertz(5e6))
                .abs()
                > 0.1
        );
    }

    /// Hand values of the closed forms at one point.
    struct Hand {
        resistance: f64,
        rc_bandwidth: f64,
        region_ratio: f64,
        region: Region,
        di_pole: f64,
        se_pole: f64,
        loss: f64,
        noise: f64,
    }

    fn check_hand(source: f64, switch: f64, duty: f64, capacitance: f64, lo: f64, hand: Hand) {
        let di = kernel(
            KernelKind::Differential,
            source,
            switch,
            duty,
            capacitance,
            lo,
        );
        let se = kernel(KernelKind::Single, source, switch, duty, capacitance, lo);
        assert_eq!(di.loop_resistance(), Ohm(hand.resistance));
        assert!(close(di.rc_bandwidth().0, hand.rc_bandwidth, 1e-4));
        assert!(close(di.region_ratio(), hand.region_ratio, 1e-3));
        assert_eq!(di.region(), hand.region);
        assert!(close(di.closed_form_pole().0, hand.di_pole, 1e-4));
        assert!(close(se.closed_form_pole().0, hand.se_pole, 1e-3));
        assert!(close(di.conversion_loss().0, hand.loss, 1e-3));
        assert!(close(di.noise_factor().0, hand.noise, 1e-4));
    }

    #[test]
    fn closed_forms_match_hand_values_in_the_mixing_region() {
        // R = 55 ohm and C = 12 pF give RC = 660 ps, frc = 1 / (2 pi 660 ps)
        // = 241.14 MHz and Gamma = 0.25 * 5 ns / 660 ps = 1.894. The DI pole is
        // 2 * 0.25 * 241.14 = 120.57 MHz, the SE pole half of it. sinc(0.25) =
        // 0.70711 / 0.78540 = 0.90032, a loss of 0.9121 dB, and the noise
        // factor is 1.1 / 0.90032^2 = 1.3571, or 1.3260 dB.
        let hand = Hand {
            resistance: 55.0,
            rc_bandwidth: 241.14e6,
            region_ratio: 1.894,
            region: Region::Mixing,
            di_pole: 120.57e6,
            se_pole: 60.285e6,
            loss: 0.9121,
            noise: 1.3260,
        };
        check_hand(50.0, 5.0, 0.25, 12e-12, 200e6, hand);
    }

    #[test]
    fn closed_forms_match_hand_values_in_the_sampling_region() {
        // R = 60 ohm and C = 9.9 pF give RC = 594 ps, frc = 267.94 MHz and
        // Gamma = 0.125 * 10 ns / 594 ps = 2.104. The DI pole is 2 * 0.125 *
        // 267.94 = 66.98 MHz. sinc(0.125) = 0.38268 / 0.39270 = 0.97450, a
        // loss of 0.2244 dB, and the noise factor is 1.2 / 0.97450^2 = 1.2636,
        // or 1.0162 dB.
        let hand = Hand {
            resistance: 60.0,
            rc_bandwidth: 267.94e6,
            region_ratio: 2.104,
            region: Region::Sampling,
            di_pole: 66.98e6,
            se_pole: 33.49e6,
            loss: 0.2244,
            noise: 1.0162,
        };
        check_hand(50.0, 10.0, 0.125, 9.9e-12, 100e6, hand);
    }

    #[test]
    fn thesis_example_gives_its_pole_loss_and_noise() {
        let kernel = thesis_example(KernelKind::Differential);
        assert!(close(kernel.region_ratio(), 0.35, 0.01));
        assert!((kernel.exact_pole().unwrap().0 - 22e6).abs() < 0.5e6);
        assert!((kernel.exact_loss().0 - 0.91).abs() < 0.005);
        assert!((kernel.conversion_loss().0 - 0.91).abs() < 0.005);
        assert!((kernel.noise_factor().0 - 1.33).abs() < 0.005);

        // In the mixing region the two poles agree
        let ratio = kernel.exact_pole().unwrap() / kernel.closed_form_pole();
        assert!((ratio - 1.0).abs() < 0.01, "{ratio}");
    }

    #[test]
    fn exact_and_closed_form_poles_part_at_gamma_eight() {
        let kernel = kernel(KernelKind::Differential, 50.0, 5.0, 0.25, 2.84e-12, 200e6);
        assert!(close(kernel.region_ratio(), 8.0, 0.01));
        let exact = kernel.exact_pole().unwrap();
        let closed = kernel.closed_form_pole();
        assert!(
            closed / exact > 1.3,
            "closed form {closed} against exact {exact}"
        );
    }

    #[test]
    fn exact_pole_is_three_decibels_down() {
        for kernel in [
            thesis_example(KernelKind::Differential),
            thesis_example(KernelKind::Single),
            kernel(KernelKind::Differential, 50.0, 5.0, 0.25, 2.84e-12, 200e6),
        ] {
            let pole = kernel.exact_pole().unwrap();
            let reference = kernel.low_if_gain();
            let gain = |frequency: f64| kernel.transfer(-1, Hertz(frequency)).abs() / reference;
            assert!((gain(pole.0) - 0.5f64.sqrt()).abs() < 1e-9);
            assert!(gain(pole.0 * 0.999) > 0.5f64.sqrt());
        }
    }

    #[test]
    fn arguments_just_past_each_limit_are_refused() {
        let di = KernelKind::Differential;
        let se = KernelKind::Single;
        let refused = |result: Result<Kernel, KernelError>, argument: &str| match result {
            Err(KernelError::Argument {
                argument: named, ..
            }) => named == argument,
            _ => false,
        };

        // Duty: (0, 0.5] for DI, (0, 1) for SE
        assert!(make(di, 50.0, 5.0, 0.5, 65e-12, 200e6).is_ok());
        assert!(refused(
            make(di, 50.0, 5.0, 0.5 + 1e-12, 65e-12, 200e6),
            "--duty"
        ));
        assert!(make(di, 50.0, 5.0, 1e-9, 65e-12, 200e6).is_ok());
        assert!(refused(make(di, 50.0, 5.0, 0.0, 65e-12, 200e6), "--duty"));
        assert!(make(se, 50.0, 5.0, 1.0 - 1e-9, 65e-12, 200e6).is_ok());
        assert!(refused(make(se, 50.0, 5.0, 1.0, 65e-12, 200e6), "--duty"));
        assert!(refused(make(se, 50.0, 5.0, -1e-9, 65e-12, 200e6), "--duty"));
        assert!(refused(
            make(di, 50.0, 5.0, f64::NAN, 65e-12, 200e6),
            "--duty"
        ));

        // Resistances, capacitance and LO: just above zero is taken
        assert!(make(di, 1e-3, 1e-3, 0.25, 1e-15, 1.0).is_ok());
        assert!(refused(make(di, 0.0, 5.0, 0.25, 65e-12, 200e6), "--rs"));
        assert!(refused(make(di, -50.0, 5.0, 0.25, 65e-12, 200e6), "--rs"));
        assert!(refused(make(di, 50.0, 0.0, 0.25, 65e-12, 200e6), "--ron"));
        assert!(refused(make(di, 50.0, -5.0, 0.25, 65e-12, 200e6), "--ron"));
        assert!(refused(make(di, 50.0, 5.0, 0.25, 0.0, 200e6), "--c"));
        assert!(refused(make(di, 50.0, 5.0, 0.25, -65e-12, 200e6), "--c"));
        assert!(refused(make(di, 50.0, 5.0, 0.25, 65e-12, 0.0), "--flo"));
        assert!(refused(
            make(di, 50.0, 5.0, 0.25, 65e-12, f64::INFINITY),
            "--flo"
        ));

        // Pole floor: C either side of the one that puts the pole on it
        for (kind, paths) in [(di, 2.0), (se, 1.0)] {
            let edge = paths * 0.25 / (2.0 * PI * 55.0 * 200e6 * POLE_FLOOR);
            assert!(make(kind, 50.0, 5.0, 0.25, edge * (1.0 - 1e-9), 200e6).is_ok());
            assert!(refused(
                make(kind, 50.0, 5.0, 0.25, edge * (1.0 + 1e-9), 200e6),
                "--c"
            ));
        }
        assert!(refused(make(di, 50.0, 5.0, 0.25, 65e3, 200e6), "--c"));

        // The floor crossed through the resistances or the LO still names the capacitor
        assert!(refused(make(di, 50e12, 5.0, 0.25, 65e-12, 200e6), "--c"));
        assert!(refused(make(di, 50.0, 50e12, 0.25, 65e-12, 200e6), "--c"));
        assert!(refused(make(di, 50.0, 5.0, 0.25, 65e-12, 1e20), "--c"));
    }

    #[test]
    fn kernel_just_above_the_pole_floor_keeps_its_figures() {
        for (kind, paths) in [(KernelKind::Differential, 2.0), (KernelKind::Single, 1.0)] {
            let edge = paths * 0.25 / (2.0 * PI * 55.0 * 200e6 * POLE_FLOOR);
            let kernel = kernel(kind, 50.0, 5.0, 0.25, edge * (1.0 - 1e-9), 200e6);
            let loss = kernel.exact_loss().0;
            let limit = kernel.conversion_loss().0;
            let ratio = kernel.exact_pole().unwrap() / kernel.closed_form_pole();
            println!(
                "{} at Gamma = {:.4e}: loss {loss:.12} dB against {limit:.12} dB, pole {ratio:.9} of the closed form",
                kind.name(),
                kernel.region_ratio()
            );

            // Deep in the mixing region the closed forms hold to many digits
            assert!(loss <= limit + 1e-9, "{loss} dB above {limit} dB");
            assert!(limit - loss < 1e-6, "{loss} dB against {limit} dB");
            assert!((ratio - 1.0).abs() < 1e-5, "{ratio}");
        }
    }

    #[test]
    fn region_border_and_its_neighbourhood() {
        // Gamma = D / (flo R C); choose C for Gamma just either side of 2, 1 and 4
        let at = |gamma: f64| {
            kernel(
                KernelKind::Differential,
                50.0,
                5.0,
                0.25,
                0.25 / (200e6 * 55.0 * gamma),
                200e6,
            )
        };
        assert_eq!(at(1.999).region(), Region::Mixing);
        assert_eq!(at(2.001).region(), Region::Sampling);
        assert!(!at(0.999).near_border());
        assert!(at(1.001).near_border());
        assert!(at(3.999).near_border());
        assert!(!at(4.001).near_border());
        assert!(at(1.5)
            .summary()
            .unwrap()
            .contains("region = mixing, near the border"));
        assert!(at(8.0).summary().unwrap().contains("region = sampling\n"));
    }

    #[test]
    fn sinc_and_number_forms() {
        assert_eq!(sinc(0.0), 1.0);
        assert!((sinc(0.5) - 2.0 / PI).abs() < 1e-15);
        assert_eq!(decibels(Decibel(-0.001)), "0.00 dB");
        assert_eq!(decibels(Decibel(-0.01)), "-0.01 dB");
        assert_eq!(plain(0.3497), "0.3497");
        assert_eq!(plain(2.273e-11), "2.273e-11");
    }
}
