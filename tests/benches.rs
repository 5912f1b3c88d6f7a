// Bench decks on schematic fixtures

mod common;

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul};
use std::sync::OnceLock;

use algorn::amplifier;
use algorn::emit::{self, BENCH_PREDICTIONS};
use algorn::ngspice::Figures;
use algorn::sizing::{Passive, Sizing};
use algorn::sweep;
use algorn::tables::RonTable;
use algorn::units::{Ohm, Volt};
use common::{models, root, run_deck};

/// Corners of the limits file, each told apart in the benches by its supply.
const CORNERS: [(&str, f64); 3] = [("tt", 1.8), ("ss_hot", 1.62), ("ff_cold", 1.98)];

/// A bench deck with what sign-off puts ahead of it: the kit, the supply,
/// the temperature, the include of vcm and the predictions, and the cells.
#[derive(Clone)]
struct Bench {
    name: String,
    deck: String,
    cells: Vec<String>,
    kit: bool,
    vdd: f64,
    include: String,
    values: Vec<(String, f64)>,
}

impl Bench {
    /// A bench at tt on cells that need the kit, with the golden sizing's include.
    fn new(bench: &str, cells: &[&str]) -> Bench {
        let deck = std::fs::read_to_string(root().join("benches").join(bench))
            .unwrap_or_else(|error| panic!("{bench}: {error}"));
        Bench {
            name: bench.trim_end_matches(".sp").to_string(),
            deck,
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
            kit: true,
            vdd: 1.8,
            include: predicted(|_| {}),
            values: Vec::new(),
        }
    }

    /// A bench on ideal fixtures, which need no kit, with the values they read.
    fn fixture(bench: &str, cells: &[&str], values: &[(&str, f64)]) -> Bench {
        Bench {
            kit: false,
            values: values
                .iter()
                .map(|(name, value)| (name.to_string(), *value))
                .collect(),
            ..Bench::new(bench, cells)
        }
    }

    /// Replace a whole line of the deck, which must appear exactly once.
    fn edit(mut self, line: &str, replacement: &str) -> Bench {
        let count = self.deck.lines().filter(|text| *text == line).count();
        assert_eq!(count, 1, "{}: {count} lines read \"{line}\"", self.name);
        let lines: Vec<&str> = self
            .deck
            .lines()
            .map(|text| if text == line { replacement } else { text })
            .collect();
        self.deck = lines.join("\n") + "\n";
        self
    }

    fn at(self, vdd: f64) -> Bench {
        Bench { vdd, ..self }
    }

    fn with_include(self, include: String) -> Bench {
        Bench { include, ..self }
    }

    fn without_cell(mut self, cell: &str) -> Bench {
        self.cells.retain(|name| name != cell);
        self
    }

    fn run(&self) -> Result<Figures, String> {
        let (title, rest) = self
            .deck
            .split_once('\n')
            .ok_or("bench has no title line")?;

        // Assemble the deck as sign-off does
        let mut deck = format!("{title}\n");
        if self.kit {
            deck.push_str(&format!(".lib {} tt\n", models().display()));
        }
        deck.push_str(&format!(".temp 27\n.param vdd={}\n", self.vdd));
        deck.push_str(&self.include);
        for (name, value) in &self.values {
            deck.push_str(&format!(".param {name}={value:e}\n"));
        }
        for cell in &self.cells {
            let path = root().join("tests/cases").join(cell);
            deck.push_str(&format!(".include {}\n", path.display()));
        }
        deck.push_str(rest);

        let cells = self.cells.join(", ");
        println!("running {} at {} V on {cells}", self.name, self.vdd);
        let first = self.cells.first().map_or("none", |cell| cell.as_str());
        let scratch = format!("bench-{}-{}", self.name, first.trim_end_matches(".spice"));
        run_deck(&scratch, &deck).map_err(|error| format!("{} on {cells}: {error}", self.name))
    }
}

/// The include that algorn emit writes for the golden sizing, after `change`.
fn predicted(change: impl FnOnce(&mut Sizing)) -> String {
    let label = "tests/cases/sizing.toml";
    let mut sizing = Sizing::load(&root().join(label)).unwrap();
    change(&mut sizing);
    emit::predicted(&sizing, label).unwrap_or_else(|error| panic!("{error}"))
}

fn figure(figures: &Figures, name: &str) -> f64 {
    figures
        .get(name)
        .unwrap_or_else(|error| panic!("{error}: {figures:?}"))
}

/// Read a figure, print it beside its expected value and hold it to that.
fn check(figures: &Figures, name: &str, expected: f64, tolerance: f64) -> f64 {
    let read = figure(figures, name);
    println!("{name}: read {read:.4}, expected {expected:.4}");
    assert!(
        (read - expected).abs() <= tolerance,
        "{name} read {read}, expected {expected} within {tolerance}"
    );
    read
}

/// A run that must not yield `name` either fails or prints other figures only.
fn assert_no_figure(result: Result<Figures, String>, name: &str) {
    match result {
        Err(message) => println!(
            "refused as expected: {}",
            message.lines().next().unwrap_or("")
        ),
        Ok(figures) => {
            assert!(figures.get(name).is_err(), "{name} was read: {figures:?}");
            println!("no {name}, as expected");
        }
    }
}

// Switch and mixer

fn switch_bench(mixer: &str) -> Bench {
    Bench::new("switch.sp", &[mixer])
}

fn check_weak_switch(mixer: &str, weak: &str) {
    let figures = switch_bench(mixer).run().unwrap();
    let largest = figure(&figures, "ron_ohm");
    let least = figure(&figures, "ron_least_ohm");

    // The half-width switch has twice the resistance of the others
    assert_eq!(largest, figure(&figures, &format!("ron_{weak}_ohm")));
    assert!(
        (largest / least - 2.0).abs() < 0.02,
        "largest {largest}, least {least}"
    );

    // Spread from one switch at 2R among seven at R
    let mean = (7.0 * least + largest) / 8.0;
    let spread = 100.0 * (largest - least) / mean;
    assert!((figure(&figures, "ron_spread_pct") - spread).abs() < 0.5);
}

#[test]
fn switch_bench_finds_a_weak_first_switch() {
    check_weak_switch("iq_mixer_weak_p0.spice", "p0");
}

#[test]
fn switch_bench_finds_a_weak_last_switch() {
    check_weak_switch("iq_mixer_weak_n270.spice", "n270");
}

#[test]
fn switch_bench_matches_the_plan_figure_and_the_table() {
    // 9.1 ohm for 100 um at tt with the source at 0.25 V, scaled to the
    // golden mixer's switch
    let sizing = Sizing::load(&root().join("tests/cases/sizing.toml")).unwrap();
    let width_um = sizing.switch().unwrap().total_width_nm() as f64 / 1e3;
    let plan = 9.1 * 100.0 / width_um;
    let table = RonTable::load(&root().join("tables/ron_nfet_01v8_w7_tt.csv")).unwrap();
    let from_table = table.at(Volt(0.25)).unwrap().0 * 7.0 / width_um;

    let figures = switch_bench("iq_mixer.spice").run().unwrap();
    let measured = figure(&figures, "ron_ohm");
    println!(
        "on-resistance {measured:.3} ohm against {plan:.3} ohm in the plan \
         and {from_table:.3} ohm from the table"
    );
    assert!(
        (measured / plan - 1.0).abs() < 0.05,
        "measured {measured} ohm, plan {plan} ohm"
    );
    assert!(
        (measured / from_table - 1.0).abs() < 0.02,
        "measured {measured} ohm, table {from_table} ohm"
    );
    assert!(figure(&figures, "ron_spread_pct") < 0.01);
}

#[test]
fn switch_bench_compares_the_largest_switch_with_the_prediction() {
    // The weak switch reads 2R; a prediction 10 % under it and one 10 %
    // over it give errors of +11.1 % and -9.1 %, and the row takes the size
    let weak = figure(
        &switch_bench("iq_mixer_weak_p0.spice").run().unwrap(),
        "ron_ohm",
    );
    for (scale, signed) in [(0.9, 100.0 / 9.0), (1.1, -100.0 / 11.0)] {
        let include = predicted(|sizing| {
            sizing.mixer.ron.insert("tt".to_string(), Ohm(weak * scale));
        });
        let figures = switch_bench("iq_mixer_weak_p0.spice")
            .with_include(include)
            .run()
            .unwrap();
        let error = figure(&figures, "ron_sizing_signed_pct");
        println!("prediction {scale} of {weak:.3} ohm: error {error:.3} %");
        assert!((error - signed).abs() < 0.01, "{error} against {signed}");
        assert_eq!(figure(&figures, "ron_sizing_error_pct"), error.abs());
        assert!((figure(&figures, "ron_predicted_ohm") - weak * scale).abs() < 1e-9);
    }
}

#[test]
fn switch_bench_refuses_an_open_switch() {
    // A missing switch must never read as a small resistance
    match switch_bench("iq_mixer_open_p90.spice").run() {
        Err(message) => println!(
            "refused as expected: {}",
            message.lines().next().unwrap_or("")
        ),
        Ok(figures) => {
            let largest = figures.get("ron_ohm").unwrap_or(f64::INFINITY);
            assert!(largest > 1e3, "open switch read as {largest} ohm");
        }
    }
}

/// The mixer bench as it stands, run once for the tests that compare with it.
fn plain_mixer() -> &'static Figures {
    static PLAIN: OnceLock<Figures> = OnceLock::new();
    PLAIN.get_or_init(|| Bench::new("mixer.sp", &["iq_mixer.spice"]).run().unwrap())
}

#[test]
fn mixer_bench_loss_matches_sinc_of_the_duty() {
    // Each LO pulse is T/4 - 50 ps wide at half swing, so the duty is 0.24
    let duty: f64 = 0.24;
    let angle = PI * duty;
    let expected = -20.0 * (angle.sin() / angle).log10();
    check(plain_mixer(), "loss_db", expected, 0.1);
}

#[test]
fn mixer_bench_takes_the_emf_and_the_if_from_its_parameters() {
    // Twice the EMF at twice the IF gives the same loss and twice the amplitude
    let plain = plain_mixer();
    let figures = Bench::new("mixer.sp", &["iq_mixer.spice"])
        .edit(".param erf=20m", ".param erf=40m")
        .edit(".param fif=1e6", ".param fif=2e6")
        .run()
        .unwrap();
    check(&figures, "loss_db", figure(plain, "loss_db"), 0.1);
    let amplitude = 2.0 * figure(plain, "i_amplitude_mv");
    check(&figures, "i_amplitude_mv", amplitude, 0.01 * amplitude);
}

// Loop gain

#[derive(Clone, Copy, Debug)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    /// 1 / (1 + j f / pole)
    fn pole(frequency: f64, pole: f64) -> Complex {
        let ratio = frequency / pole;
        let denominator = 1.0 + ratio * ratio;
        Complex {
            re: 1.0 / denominator,
            im: -ratio / denominator,
        }
    }

    fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    fn degrees(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }
}

impl Add for Complex {
    type Output = Complex;

    fn add(self, other: Complex) -> Complex {
        Complex {
            re: self.re + other.re,
            im: self.im + other.im,
        }
    }
}

impl Mul for Complex {
    type Output = Complex;

    fn mul(self, other: Complex) -> Complex {
        Complex {
            re: self.re * other.re - self.im * other.im,
            im: self.re * other.im + self.im * other.re,
        }
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;

    fn mul(self, scale: f64) -> Complex {
        Complex {
            re: self.re * scale,
            im: self.im * scale,
        }
    }
}

impl Div for Complex {
    type Output = Complex;

    fn div(self, other: Complex) -> Complex {
        let size = other.re * other.re + other.im * other.im;
        Complex {
            re: (self.re * other.re + self.im * other.im) / size,
            im: (self.im * other.re - self.re * other.im) / size,
        }
    }
}

/// A loop gain K / ((1 + j f / first)(1 + j f / second)).
struct TwoPole {
    gain: f64,
    first: f64,
    second: f64,
}

impl TwoPole {
    fn at(&self, frequency: f64) -> Complex {
        Complex::pole(frequency, self.first) * Complex::pole(frequency, self.second) * self.gain
    }

    fn degrees(&self, frequency: f64) -> f64 {
        -(frequency / self.first).atan().to_degrees()
            - (frequency / self.second).atan().to_degrees()
    }

    fn db(&self, frequency: f64) -> f64 {
        20.0 * self.at(frequency).abs().log10()
    }

    /// The root in f^2 of (1 + f^2 / first^2)(1 + f^2 / second^2) = K^2.
    fn crossover(&self) -> f64 {
        let a = 1.0 / (self.first * self.second).powi(2);
        let b = 1.0 / self.first.powi(2) + 1.0 / self.second.powi(2);
        let c = 1.0 - self.gain.powi(2);
        ((-b + (b * b - 4.0 * a * c).sqrt()) / (2.0 * a)).sqrt()
    }

    fn margin(&self) -> f64 {
        180.0 + self.degrees(self.crossover())
    }
}

/// The first frequency from 100 kHz up where a loop's gain falls through 1.
fn falls_through_unity(gain: impl Fn(f64) -> f64) -> f64 {
    let step = 10f64.powf(0.02);
    let mut low = 1e5;
    while gain(low * step) > 1.0 {
        low *= step;
        assert!(low < 2e9, "the loop never falls through 0 dB");
    }
    let mut high = low * step;
    for _ in 0..60 {
        let middle = (low * high).sqrt();
        if gain(middle) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    low
}

fn parallel(first: f64, second: f64) -> f64 {
    first * second / (first + second)
}

fn pole(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

/// Values of the fixtures if_ota_two_pole, if_feedback_resistors and
/// if_cmfb_transconductor.
#[derive(Clone, Copy)]
struct Loop {
    gm1: f64,
    gm_cm: f64,
    gm_cmc: f64,
    r1: f64,
    c1: f64,
    gm2: f64,
    r2: f64,
    c2: f64,
    rs: f64,
    rf: f64,
    rg: f64,
    cmfb_gm: f64,
    cmfb_r: f64,
    cmfb_c: f64,
    sense_c: f64,
}

// Output load, chold outside the network's run, if_cmfb's sense resistor
const LOAD: f64 = 1e-12;
const HOLD: f64 = 1e-15;
const SENSE_R: f64 = 1e3;

/// Margins of 63 degrees differentially, 52 degrees in the network's common
/// mode and 90 degrees in the cmc loop.
const LOOP: Loop = Loop {
    gm1: 600e-6,
    gm_cm: 300e-6,
    gm_cmc: 150e-6,
    r1: 1e6,
    c1: 1e-12,
    gm2: 1e-3,
    r2: 2e3,
    c2: 1e-12,
    rs: 10e3,
    rf: 10e3,
    rg: 5e3,
    cmfb_gm: 1e-3,
    cmfb_r: 20e3,
    cmfb_c: 80e-12,
    sense_c: 1e-15,
};

impl Loop {
    fn bench(&self) -> Bench {
        let values = [
            ("ota_gm1", self.gm1),
            ("ota_gm_cm", self.gm_cm),
            ("ota_gm_cmc", self.gm_cmc),
            ("ota_r1", self.r1),
            ("ota_c1", self.c1),
            ("ota_gm2", self.gm2),
            ("ota_r2", self.r2),
            ("ota_c2", self.c2),
            ("ota_rs", self.rs),
            ("feedback_rf", self.rf),
            ("feedback_rg", self.rg),
            ("cmfb_gm", self.cmfb_gm),
            ("cmfb_r", self.cmfb_r),
            ("cmfb_c", self.cmfb_c),
            ("cmfb_sense_c", self.sense_c),
        ];
        let cells = [
            "if_ota_two_pole.spice",
            "if_feedback_resistors.spice",
            "if_cmfb_transconductor.spice",
            "bb_cap_ideal.spice",
        ];
        Bench::fixture("loop_gain.sp", &cells, &values)
    }

    /// Half circuit of Rf into Rg/2 in parallel with the pair's source.
    fn differential(&self) -> TwoPole {
        let shunt = parallel(self.rg / 2.0, self.rs);
        let beta = shunt / (self.rf + shunt);
        let output = parallel(self.r2, self.rf + shunt);
        TwoPole {
            gain: self.gm1 * self.r1 * self.gm2 * output * beta,
            first: pole(self.r1, self.c1),
            second: pole(output, self.c2 + LOAD),
        }
    }

    /// The voltage run alone, T (1 + Zx/Zy) + Zx/Zy, with Zx the OTA's
    /// loaded output and Zy the network's half circuit.
    fn voltage_run(&self, frequency: f64) -> Complex {
        let output = Complex::pole(frequency, pole(self.r2, self.c2 + LOAD)) * self.r2;
        let network = self.rf + parallel(self.rg / 2.0, self.rs);
        let ratio = output * (1.0 / network);
        self.differential().at(frequency) * (ratio + Complex::real(1.0)) + ratio
    }

    /// Rg carries no common-mode current, so Rf works into the pair's source
    /// alone.
    fn network(&self) -> TwoPole {
        let beta = self.rs / (self.rf + self.rs);
        let output = parallel(self.r2, self.rf + self.rs);
        TwoPole {
            gain: self.gm_cm * self.r1 * self.gm2 * output * beta,
            first: pole(self.r1, self.c1),
            second: pole(output, self.c2 + LOAD),
        }
    }

    /// Gain and phase in degrees of the cmc loop, with the network's own
    /// loop closed around the OTA.
    fn cmc(&self, frequency: f64) -> (f64, f64) {
        let network = self.network();
        let open = network.at(frequency);
        let closed = open + Complex::real(1.0);
        let beta = self.rs / (self.rf + self.rs);
        let sense = Complex::pole(frequency, pole(SENSE_R, self.sense_c));
        let error = Complex::pole(frequency, pole(self.cmfb_r, self.cmfb_c + HOLD));
        let scale = self.gm_cmc / (self.gm_cm * beta) * self.cmfb_gm * self.cmfb_r;
        let gain = scale * (open * sense * error / closed).abs();
        let degrees =
            network.degrees(frequency) + sense.degrees() + error.degrees() - closed.degrees();
        (gain, degrees)
    }
}

#[test]
fn loop_gain_bench_matches_a_two_pole_loop() {
    let expected = LOOP.differential();
    let crossover = expected.crossover();
    println!(
        "two-pole loop: K = {:.2}, poles at {:.3} and {:.3} MHz",
        expected.gain,
        expected.first / 1e6,
        expected.second / 1e6
    );

    let figures = LOOP.bench().run().unwrap();
    check(&figures, "pm_deg", expected.margin(), 0.5);
    check(
        &figures,
        "crossover_mhz",
        crossover / 1e6,
        0.01 * crossover / 1e6,
    );

    // 14.7 dB at 5 MHz, just under the stretch row's 15 dB
    let gain = check(&figures, "gain_5mhz_db", expected.db(5e6), 0.05);
    assert!(gain < 15.0);
    check(&figures, "gain_1mhz_db", expected.db(1e6), 0.05);
    check(&figures, "tail_ua", 10.0, 0.01);

    // The voltage run alone crosses 10 % higher, because the network loads
    // the OTA's output
    let voltage = falls_through_unity(|frequency| LOOP.voltage_run(frequency).abs());
    let voltage_margin = 180.0 + LOOP.voltage_run(voltage).degrees();
    check(
        &figures,
        "crossover_voltage_injection_mhz",
        voltage / 1e6,
        0.01 * voltage / 1e6,
    );
    check(&figures, "pm_voltage_injection_deg", voltage_margin, 0.5);
    assert!(voltage / crossover > 1.05);
}

#[test]
fn loop_gain_bench_takes_the_lower_common_mode_margin() {
    // The cmc loop is the faster one with its 80 pF, and the slower one
    // behind a 20 ns sense pole, at 44 degrees against the row's 45
    let sensed = Loop {
        cmfb_c: 18e-12,
        sense_c: 20e-12,
        ..LOOP
    };
    for (fixture, lower) in [(LOOP, "cm_pm_net_deg"), (sensed, "cm_pm_cmc_deg")] {
        let figures = fixture.bench().run().unwrap();

        // Each loop against its closed form
        let network = fixture.network();
        let net_crossover = network.crossover() / 1e6;
        let net = check(&figures, "cm_pm_net_deg", network.margin(), 0.5);
        check(
            &figures,
            "cm_net_crossover_mhz",
            net_crossover,
            0.01 * net_crossover,
        );
        let crossover = falls_through_unity(|frequency| fixture.cmc(frequency).0);
        let cmc = check(
            &figures,
            "cm_pm_cmc_deg",
            180.0 + fixture.cmc(crossover).1,
            0.5,
        );
        check(
            &figures,
            "cm_cmc_crossover_mhz",
            crossover / 1e6,
            0.01 * crossover / 1e6,
        );

        // The row's figure is the lower of two margins well apart
        let margin = figure(&figures, "cm_pm_deg");
        println!("cm_pm_deg {margin} from {net} and {cmc}, {lower} expected");
        assert!((net - cmc).abs() > 5.0);
        assert_eq!(margin, net.min(cmc));
        assert_eq!(margin, figure(&figures, lower));
        if lower == "cm_pm_cmc_deg" {
            assert!(margin < 45.0, "{margin} degrees meets the row");
        }
    }
}

#[test]
fn loop_gain_bench_reads_a_margin_just_under_the_row() {
    // 950 uS in the first stage brings the margin to 53.5 degrees
    let fast = Loop {
        gm1: 950e-6,
        ..LOOP
    };
    let expected = fast.differential();
    let figures = fast.bench().run().unwrap();
    let read = check(&figures, "pm_deg", expected.margin(), 0.5);
    assert!(read < 55.0, "{read} degrees meets the row");
}

#[test]
fn loop_gain_bench_compares_the_input_common_mode_with_the_prediction() {
    // Predictions 21 mV over and under the read, past the row's 20 mV
    let input_cm = figure(&LOOP.bench().run().unwrap(), "input_cm_v");
    for shift in [0.021, -0.021] {
        let include = predicted(|sizing| {
            for prediction in &mut sizing.prediction {
                prediction
                    .figures
                    .insert("input_cm_v".to_string(), input_cm + shift);
            }
        });
        let figures = LOOP.bench().with_include(include).run().unwrap();
        check(&figures, "input_cm_predicted_v", input_cm + shift, 1e-9);
        check(&figures, "input_cm_error_mv", 21.0, 0.01);
    }
}

#[test]
fn loop_gain_bench_gives_no_margin_without_a_crossover() {
    // A 10 ohm Rg shunts the differential feedback to a loop gain of 0.5
    let shunted = Loop { rg: 10.0, ..LOOP };
    assert!(shunted.differential().gain < 0.6);
    assert_no_figure(shunted.bench().run(), "pm_deg");
}

#[test]
fn loop_gain_bench_gives_no_margin_without_a_cell() {
    for cell in ["if_cmfb_transconductor.spice", "if_ota_two_pole.spice"] {
        assert_no_figure(LOOP.bench().without_cell(cell).run(), "pm_deg");
    }
}

#[test]
fn loop_gain_bench_reads_the_tail_current_of_the_emitted_cells() {
    // Print the device probe that the replica replaces, which works on a
    // schematic only
    let probe = "let tail = 1e6 * i(vtail)\n\
                 let probe = 1e6 * @m.xota.xtp.msky130_fd_pr__pfet_01v8[id]\n\
                 echo \"tail_probe_ua = $&probe\"";
    let cells = [
        "if_ota.spice",
        "if_feedback.spice",
        "if_cmfb.spice",
        "bb_cap.spice",
    ];
    for (name, vdd) in CORNERS {
        let figures = Bench::new("loop_gain.sp", &cells)
            .edit("let tail = 1e6 * i(vtail)", probe)
            .at(vdd)
            .run()
            .unwrap();
        let expected = figure(&figures, "tail_probe_ua");
        println!("tail current at the supply of {name}");
        check(&figures, "tail_ua", expected, 1e-5 * expected);
        assert!(expected > 300.0, "{expected} uA is no tail of the sizing");
    }
}

// Output common mode

/// Values of if_amp_cm_curve, whose differential output is
/// offset + gain vin + square vin^2 - cube vin^3 and whose common-mode error is
/// a + b vd + c vd^2.
#[derive(Clone, Copy)]
struct Curve {
    offset: f64,
    gain: f64,
    square: f64,
    cube: f64,
    a: f64,
    b: f64,
    c: f64,
}

const LINEAR: Curve = Curve {
    offset: 0.0,
    gain: 5.0,
    square: 0.0,
    cube: 0.0,
    a: 0.0,
    b: 0.0,
    c: 0.0,
};

impl Curve {
    fn bench(&self) -> Bench {
        let values = [
            ("amp_offset", self.offset),
            ("amp_gain", self.gain),
            ("amp_square", self.square),
            ("amp_cube", self.cube),
            ("amp_cm_a", self.a),
            ("amp_cm_b", self.b),
            ("amp_cm_c", self.c),
        ];
        Bench::fixture("common_mode.sp", &["if_amp_cm_curve.spice"], &values)
    }

    fn deviation_mv(&self, differential: f64) -> f64 {
        1e3 * (self.a + self.b * differential + self.c * differential * differential)
    }
}

#[test]
fn common_mode_bench_takes_the_largest_deviation() {
    // Largest at zero, past the row's 30 mV, then at +0.8 V and at -0.8 V,
    // the others unequal
    let cases = [
        (
            0.0,
            Curve {
                a: -31e-3,
                b: 5e-3,
                c: 10e-3,
                ..LINEAR
            },
        ),
        (
            0.8,
            Curve {
                a: 1e-3,
                b: 15e-3,
                c: 10e-3,
                ..LINEAR
            },
        ),
        (
            -0.8,
            Curve {
                a: -1e-3,
                b: 15e-3,
                c: -10e-3,
                ..LINEAR
            },
        ),
    ];
    for (worst, curve) in cases {
        let figures = curve.bench().run().unwrap();
        let largest = curve.deviation_mv(worst).abs();
        for (name, differential) in [
            ("cm_zero_mv", 0.0),
            ("cm_plus_mv", 0.8),
            ("cm_minus_mv", -0.8),
        ] {
            let deviation = curve.deviation_mv(differential);
            check(&figures, name, deviation, 1e-3);
            assert!(differential == worst || deviation.abs() < largest - 1.0);
        }
        let read = check(&figures, "cm_error_mv", largest, 1e-3);
        if worst == 0.0 {
            assert!(read > 30.0, "{read} mV meets the row");
        }
    }
}

#[test]
fn common_mode_bench_reaches_the_swing_with_a_compressing_gain() {
    // A 10 mV offset and 1 % compression at 0.8 V, both within one secant step
    let curve = Curve {
        offset: 10e-3,
        gain: 5.2,
        cube: 2.0,
        ..LINEAR
    };
    let figures = curve.bench().run().unwrap();
    check(&figures, "offset_mv", 10.0, 1e-3);
    check(&figures, "out_plus_v", 0.8, 1e-3);
    check(&figures, "out_minus_v", -0.8, 1e-3);
    check(&figures, "input_cm_v", 0.25, 1e-6);
}

#[test]
fn common_mode_bench_reaches_both_swings_with_an_uneven_gain() {
    // The square term makes the gain 3.7 % larger at +0.8 V than at -0.8 V,
    // so the positive side's slope alone would leave -0.8 V 28 mV short
    let curve = Curve {
        gain: 4.6,
        square: 0.5,
        ..LINEAR
    };
    let figures = curve.bench().run().unwrap();
    check(&figures, "out_plus_v", 0.8, 1e-3);
    check(&figures, "out_minus_v", -0.8, 1e-3);
}

#[test]
fn common_mode_bench_refuses_a_missing_amplifier() {
    let bench = LINEAR.bench().without_cell("if_amp_cm_curve.spice");
    assert_no_figure(bench.run(), "cm_error_mv");
}

// Common-mode step

/// if_amp_second_order with 10 kohm resistors and C2 = 1 pF, so the damping
/// is sqrt(1 pF / c1).
fn second_order(c1: f64) -> Bench {
    let values = [("step_r", 10e3), ("step_c1", c1), ("step_c2", 1e-12)];
    let cells = ["if_amp_second_order.spice", "bb_cap_ideal.spice"];
    Bench::fixture("cm_step.sp", &cells, &values)
}

fn overshoot_pct(damping: f64) -> f64 {
    100.0 * (-PI * damping / (1.0 - damping * damping).sqrt()).exp()
}

#[test]
fn cm_step_bench_matches_a_second_order_overshoot() {
    // Damping 0.5
    let figures = second_order(4e-12).run().unwrap();
    check(&figures, "overshoot_pct", overshoot_pct(0.5), 0.05);
    check(&figures, "step_mv", 50.0, 0.01);
}

#[test]
fn cm_step_bench_reads_past_the_row_at_21_percent() {
    let c1: f64 = 5.05e-12;
    let damping = (1e-12 / c1).sqrt();
    let figures = second_order(c1).run().unwrap();
    let read = check(&figures, "overshoot_pct", overshoot_pct(damping), 0.05);
    assert!(read > 20.0, "{read} % is within the row");
}

#[test]
fn cm_step_bench_reads_no_overshoot_from_one_pole() {
    // 10 ns settles to 2 % in ln(50) time constants, half the 1 ns ramp later
    let values = [("step_r", 10e3), ("step_c1", 1e-12)];
    let cells = ["if_amp_first_order.spice", "bb_cap_ideal.spice"];
    let figures = Bench::fixture("cm_step.sp", &cells, &values).run().unwrap();
    check(&figures, "overshoot_pct", 0.0, 1e-3);
    check(&figures, "settle_ns", 10.0 * 50f64.ln() + 0.5, 0.2);
}

#[test]
fn cm_step_bench_gives_no_overshoot_from_a_short_run() {
    let bench = second_order(4e-12).edit(".tran 0.2n 600n 0 0.2n", ".tran 0.2n 400n 0 0.2n");
    assert_no_figure(bench.run(), "overshoot_pct");
}

// Start-up

/// iq_slice_cm_offsets with the I and Q output common modes settling to vcm
/// plus these offsets.
fn offsets(i_mv: f64, q_mv: f64) -> Bench {
    let values = [
        ("slice_i_offset", i_mv / 1e3),
        ("slice_q_offset", q_mv / 1e3),
    ];
    Bench::fixture("startup.sp", &["iq_slice_cm_offsets.spice"], &values)
}

#[test]
fn startup_bench_takes_the_larger_output_error() {
    // The I error larger, then the Q error larger
    for (i_mv, q_mv) in [(18.0, -7.0), (-7.0, -18.0)] {
        let figures = offsets(i_mv, q_mv).run().unwrap();
        check(&figures, "i_cm_error_mv", i_mv, 0.01);
        check(&figures, "q_cm_error_mv", q_mv, 0.01);
        check(&figures, "out_cm_error_mv", 18.0, 0.01);
        check(&figures, "out_cm_mean_error_mv", 18.0, 0.01);
    }
}

#[test]
fn startup_bench_reads_an_output_held_40_mv_off() {
    let figures = offsets(5.0, 40.0).run().unwrap();
    let read = check(&figures, "out_cm_error_mv", 40.0, 0.01);
    assert!(read > 30.0, "{read} mV is within the row");
}

#[test]
fn startup_bench_gives_no_error_from_a_run_that_stops_before_the_read() {
    let bench =
        offsets(18.0, -7.0).edit(".tran {tmax} 1.3u 0 {tmax}", ".tran {tmax} 1.2u 0 {tmax}");
    assert_no_figure(bench.run(), "out_cm_error_mv");
}

// Amplifier gain

/// if_amp_one_pole with a differential gain behind one pole.
fn one_pole(gain: f64, pole_hz: f64) -> Bench {
    let values = [
        ("closed_gain", gain),
        ("closed_r", 1e3),
        ("closed_c", 1.0 / (2.0 * PI * 1e3 * pole_hz)),
    ];
    let cells = ["if_amp_one_pole.spice", "bb_cap_ideal.spice"];
    Bench::fixture("amp_gain.sp", &cells, &values)
}

/// The prediction of amp_gain_db at tt in the golden sizing.
fn gain_predicted_tt() -> f64 {
    let sizing = Sizing::load(&root().join("tests/cases/sizing.toml")).unwrap();
    let tt = sizing
        .prediction
        .iter()
        .find(|prediction| prediction.corner == "tt")
        .unwrap();
    tt.figures["amp_gain_db"]
}

#[test]
fn amp_gain_bench_matches_a_one_pole_gain() {
    // A gain of 5 with its pole at 2 MHz reads 1 dB low and 26.6 degrees late at 1 MHz
    let figures = one_pole(5.0, 2e6).run().unwrap();
    let expected = 20.0 * 5.0f64.log10() - 10.0 * 1.25f64.log10();
    check(&figures, "amp_gain_db", expected, 1e-3);
    check(&figures, "amp_phase_deg", -0.5f64.atan().to_degrees(), 0.01);
    check(&figures, "input_cm_v", 1.25, 1e-9);
    let predicted = check(&figures, "amp_gain_predicted_db", gain_predicted_tt(), 1e-9);
    check(
        &figures,
        "gain_error_db",
        (expected - predicted).abs(),
        1e-3,
    );
}

#[test]
fn amp_gain_bench_reads_past_the_row_on_either_side() {
    // Gains 0.51 dB above and below the prediction, with the pole far off
    let predicted = gain_predicted_tt();
    for offset in [0.51, -0.51] {
        let gain = 10f64.powf((predicted + offset) / 20.0);
        let figures = one_pole(gain, 1e12).run().unwrap();
        check(&figures, "amp_gain_db", predicted + offset, 1e-3);
        let read = check(&figures, "gain_error_db", 0.51, 1e-3);
        assert!(read > 0.5, "{read} dB is within the row");
    }
}

#[test]
fn amp_gain_bench_gives_no_error_without_a_cell() {
    for cell in ["if_amp_one_pole.spice", "bb_cap_ideal.spice"] {
        let bench = one_pole(5.0, 2e6).without_cell(cell);
        assert_no_figure(bench.run(), "gain_error_db");
    }
}

#[test]
fn amp_gain_bench_matches_the_closed_form_on_the_emitted_cells() {
    // Take Rf, Rg and Cc at tt from the golden sizing's sizes
    let sizing = Sizing::load(&root().join("tests/cases/sizing.toml")).unwrap();
    let corners = sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap();
    let tt = corners.iter().find(|corner| corner.name == "tt").unwrap();
    let corner = amplifier::Corner::new(tt).unwrap();
    let amplifier = &sizing.amplifier;
    let ohms = |passive: &Passive| {
        corner.resistor(passive.length.0 * 1e6, passive.width.0 * 1e6) / f64::from(passive.units)
    };
    let feedback: f64 = amplifier
        .resistor
        .iter()
        .filter(|passive| passive.cell == "if_feedback" && passive.name.starts_with("xrfp"))
        .map(ohms)
        .sum();
    let across = amplifier
        .resistor
        .iter()
        .find(|passive| passive.cell == "if_feedback" && passive.name == "xrg")
        .map(ohms)
        .unwrap();
    let compensation = amplifier
        .capacitor
        .iter()
        .find(|passive| passive.cell == "if_ota" && passive.name == "xccp")
        .map(|passive| {
            corner.mim(passive.width.0 * 1e6, passive.length.0 * 1e6) * f64::from(passive.units)
        })
        .unwrap();
    let gm = sizing
        .prediction
        .iter()
        .find(|prediction| prediction.corner == "tt")
        .unwrap()
        .figures["gm_pair_ms"]
        * 1e-3;

    // The OTA is past its dominant pole at 1 MHz, so T = -j beta gm / (2 pi f Cc)
    let ideal = 1.0 + 2.0 * feedback / across;
    let beta = 1.0 / (1.0 + feedback * (gm + 2.0 / across));
    let loop_gain = beta * gm / (2.0 * PI * 1e6 * compensation);
    let closed = ideal * loop_gain / (1.0 + loop_gain * loop_gain).sqrt();
    let hand_db = 20.0 * closed.log10();
    println!(
        "Rf {feedback:.0} ohm, Rg {across:.0} ohm, gm {:.3} mS, Cc {:.3} pF: \
         ideal {ideal:.3}, loop gain {loop_gain:.1} at 1 MHz, {hand_db:.3} dB in closed form",
        gm * 1e3,
        compensation * 1e12
    );

    // The tail's and the pair's output conductances, left out here, move
    // the simulated gain by about 0.1 dB
    let cells = [
        "if_amp.spice",
        "if_ota.spice",
        "if_cmfb.spice",
        "if_feedback.spice",
        "bb_cap.spice",
    ];
    let figures = Bench::new("amp_gain.sp", &cells).run().unwrap();
    check(&figures, "amp_gain_db", hand_db, 0.3);
}

// Predictions and vcm from the include

/// Each amplifier bench on its fixture, with the prediction it prints
/// beside the figure its row reads.
fn amplifier_benches() -> [(Bench, &'static str); 5] {
    [
        (LOOP.bench(), "pm_deg"),
        (LINEAR.bench(), "cm_error_mv"),
        (second_order(4e-12), "overshoot_pct"),
        (offsets(18.0, -7.0), "out_cm_error_mv"),
        (one_pole(5.0, 2e6), "amp_gain_db"),
    ]
}

#[test]
fn amplifier_benches_print_the_prediction_of_their_corner() {
    // Give every prediction a value of its own, so a wrong pick shows
    let value = |figure: usize, corner: usize| (10 * figure + corner + 1) as f64;
    let include = predicted(|sizing| {
        for prediction in &mut sizing.prediction {
            let corner = CORNERS
                .iter()
                .position(|(name, _)| *name == prediction.corner)
                .unwrap();
            for (figure, name) in BENCH_PREDICTIONS.iter().enumerate() {
                prediction
                    .figures
                    .insert(name.to_string(), value(figure, corner));
            }
        }
    });

    for (bench, _) in amplifier_benches() {
        for (corner, (name, vdd)) in CORNERS.iter().enumerate() {
            let figures = bench
                .clone()
                .at(*vdd)
                .with_include(include.clone())
                .run()
                .unwrap();
            let mut printed = 0;
            for (figure, prediction) in BENCH_PREDICTIONS.iter().enumerate() {
                let (stem, unit) = prediction.rsplit_once('_').unwrap();
                if let Ok(read) = figures.get(&format!("{stem}_predicted_{unit}")) {
                    println!("{prediction} at {name}: read {read}");
                    assert_eq!(read, value(figure, corner), "{prediction} at {name}");
                    printed += 1;
                }
            }
            assert!(printed > 0, "{} printed no prediction", bench.name);
        }
    }
}

#[test]
fn amplifier_benches_fail_on_a_missing_or_garbled_include() {
    let include = predicted(|_| {});
    for (bench, prediction) in amplifier_benches() {
        let own = format!(".param {prediction}_predicted_tt = ");
        let vcm = ".param vcm_level = ";
        let changed = |change: &dyn Fn(&str) -> Option<String>| {
            let text: String = include
                .lines()
                .filter_map(|line| change(line).map(|line| line + "\n"))
                .collect();
            assert_ne!(text, include);
            text
        };
        let cases = [
            (
                "its prediction dropped",
                changed(&|line| (!line.starts_with(&own)).then(|| line.to_string())),
            ),
            (
                "its prediction garbled",
                changed(&|line| {
                    Some(if line.starts_with(&own) {
                        format!("{own}none")
                    } else {
                        line.to_string()
                    })
                }),
            ),
            (
                "vcm_level dropped",
                changed(&|line| (!line.starts_with(vcm)).then(|| line.to_string())),
            ),
        ];
        for (case, text) in cases {
            println!("{} with {case}", bench.name);
            match bench.clone().with_include(text).run() {
                Err(message) => println!("refused: {}", message.lines().next().unwrap_or("")),
                Ok(figures) => panic!("{} ran with {case}: {figures:?}", bench.name),
            }
        }
    }
}
