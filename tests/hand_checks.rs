// Hand checks of the amplifier figures

mod common;

use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use algorn::amplifier::{
    self,
    loops::{self, Loop, TwoStage},
};
use algorn::emit;
use algorn::kernel::Complex;
use algorn::ngspice::{self, Figures};
use algorn::sizing::{Passive, Prediction, Sizing};
use algorn::spec::Spec;
use algorn::sweep;
use algorn::verify::{self, Stimulus};
use common::{algorn, models, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

/// Largest gap between a hand figure and the one it checks.
const TOLERANCE: f64 = 0.15;

/// Largest gap of a gain in dB and of a phase margin. A factor of 2 in a
/// loop gain is 6 dB, and a loop of the wrong sense is 180 degrees out.
const GAIN_TOLERANCE_DB: f64 = 1.0;
const MARGIN_TOLERANCE_DEG: f64 = 3.0;

/// The committed sizing, its emitted cells in a scratch folder, and the
/// lines that the hand decks expect after their title.
struct Emitted {
    sizing: Sizing,
    spec: Spec,
    corner: sweep::Corner,
    preamble: String,
    views: PathBuf,
    scratch: Scratch,
}

fn emit(name: &str) -> Emitted {
    let scratch = Scratch::new(name);
    let views = scratch.join("views");
    let output = algorn(&[
        "emit",
        "--sizing",
        SIZING,
        "--spice",
        views.to_str().unwrap(),
    ]);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );

    // Take the stimulus and corner as algorn verify does at tt
    let sizing = Sizing::load(&root().join(SIZING)).unwrap();
    let spec = Spec::load(&root().join(&sizing.spec)).unwrap();
    let corners = sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap();
    let corner = corners
        .into_iter()
        .find(|corner| corner.name == verify::TYPICAL)
        .expect("the limits file has no tt corner");
    let stimulus = Stimulus {
        vcm: sizing.amplifier.vcm.0,
        bias_current: spec.slice.bias_current.0,
        source_level: spec.slice.source_level.0,
        load: spec.slice.load.0,
    };
    let kernel_pole = typical(&sizing).figures["kernel_pole_mhz"] * 1e6;
    let library: PathBuf = models().parent().map(Path::to_path_buf).unwrap();
    let header = verify::corner_header(&library, &corner).unwrap();
    let views = std::path::absolute(&views).unwrap();
    let preamble = verify::preamble(&header, &corner, &stimulus, kernel_pole, &views);
    Emitted {
        sizing,
        spec,
        corner,
        preamble,
        views,
        scratch,
    }
}

fn typical(sizing: &Sizing) -> &Prediction {
    sizing
        .prediction
        .iter()
        .find(|prediction| prediction.corner == verify::TYPICAL)
        .expect("the sizing has no prediction at tt")
}

/// Run a deck of tests/cases with the preamble after its title, print every
/// figure of the run, and fail the test on any error of the run.
fn run_case(emitted: &Emitted, case: &str) -> Figures {
    let text = std::fs::read_to_string(root().join("tests/cases").join(case)).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let deck = format!("{title}\n{}{body}", emitted.preamble);
    run(emitted, case, &deck)
}

/// Run a deck of benches/ as sign-off runs it at tt: the preamble, the
/// baseband capacitor and the sizer's predictions after its title.
fn run_bench(emitted: &Emitted, bench: &str) -> Figures {
    let text = std::fs::read_to_string(root().join("benches").join(bench)).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let spice = emitted.views.join("spice");
    let deck = format!(
        "{title}\n{}.include {}\n.include {}\n{body}",
        emitted.preamble,
        spice.join("bb_cap.spice").display(),
        spice.join(format!("{}.spice", emit::PREDICTED)).display()
    );
    run(emitted, bench, &deck)
}

fn run(emitted: &Emitted, name: &str, deck: &str) -> Figures {
    println!("running {name} on the cells emitted from {SIZING}");
    let folder = emitted.scratch.join(name.trim_end_matches(".sp"));
    let output = ngspice::run_text("ngspice", deck, &folder)
        .unwrap_or_else(|error| panic!("{name}: {error}"));
    let figures = Figures::parse(&output).unwrap_or_else(|error| panic!("{name}: {error}"));
    for line in output.lines().filter(|line| line.contains(" = ")) {
        if line.starts_with(|first: char| first.is_ascii_lowercase()) {
            println!("  {line}");
        }
    }
    figures
}

fn figure(figures: &Figures, name: &str) -> f64 {
    figures
        .get(name)
        .unwrap_or_else(|error| panic!("{error}: {figures:?}"))
}

/// Node values of the two-stage OTA, in siemens, farads and ohms.
struct Nodes {
    gm1: f64,
    gm2: f64,
    c1: f64,
    c2: f64,
    cc: f64,
    rz: f64,
}

impl Nodes {
    /// Unity-gain frequency above the first pole, with both nodes'
    /// resistances left open and the driver's gate-drain capacitance left
    /// out, and the GBW, zero, output pole and natural frequency it uses.
    fn unity_by_hand(&self) -> (f64, [f64; 4]) {
        let Nodes {
            gm1,
            gm2,
            c1,
            c2,
            cc,
            rz,
        } = *self;
        let gbw = gm1 / (2.0 * PI * cc);
        let zero = 1.0 / (2.0 * PI * cc * (rz - 1.0 / gm2));
        let output_pole = gm2 * cc / (2.0 * PI * (c1 * c2 + cc * (c1 + c2)));
        let natural = 1.0 / (2.0 * PI * (rz * c1 * c2 / gm2).sqrt());
        let magnitude = |frequency: f64| {
            let ratio = frequency / natural;
            let numerator = (1.0 + (frequency / zero).powi(2)).sqrt();
            let denominator =
                ((1.0 - ratio * ratio).powi(2) + (frequency / output_pole).powi(2)).sqrt();
            gbw / frequency * numerator / denominator
        };

        (
            crossing(magnitude, gbw / 100.0),
            [gbw, zero, output_pole, natural],
        )
    }

    /// The crate's node-by-node solve of the same values with a bridge
    /// capacitance, the node resistances again left open.
    fn unity_with_bridge(&self, bridge: f64) -> f64 {
        let open = 1e12;
        let ota = TwoStage {
            gm1: self.gm1,
            r1: open,
            c1: self.c1,
            gm2: self.gm2,
            r2: open,
            c2: self.c2,
            bridge,
            compensation: self.cc,
            nulling: self.rz,
        };
        let alone = Loop {
            ota: Some(ota),
            ..Loop::poles(1.0, Vec::new(), Vec::new())
        };
        alone.margin().expect("the OTA never falls through unity").0
    }
}

/// The first fall of `magnitude` through unity: steps up in 1 % from
/// `start`, which must lie above it, then bisects.
fn crossing(magnitude: impl Fn(f64) -> f64, start: f64) -> f64 {
    let mut below = start;
    assert!(magnitude(below) > 1.0, "the gain starts below unity");
    while magnitude(below * 1.01) > 1.0 {
        below *= 1.01;
        assert!(below < 1e4 * start, "the gain never falls through unity");
    }
    let (mut low, mut high) = (below, below * 1.01);
    for _ in 0..40 {
        let middle = (low * high).sqrt();
        if magnitude(middle) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    high
}

/// 180 degrees plus the phase, taken in (-360, 0], as loop_gain.sp reads it.
fn margin(gain: Complex) -> f64 {
    let mut phase = gain.degrees();
    while phase > 0.0 {
        phase -= 360.0;
    }
    180.0 + phase
}

/// The sizer's node values at tt, with Cc and Rz from the sizing's sizes.
fn sizer_nodes(emitted: &Emitted) -> Nodes {
    let figures = &typical(&emitted.sizing).figures;
    let corner = amplifier::Corner::new(&emitted.corner).unwrap();
    let amplifier = &emitted.sizing.amplifier;
    let find = |list: &[Passive], name: &str| {
        list.iter()
            .find(|passive| passive.cell == "if_ota" && passive.name == name)
            .unwrap_or_else(|| panic!("the sizing has no if_ota.{name}"))
            .clone()
    };
    let resistor = find(&amplifier.resistor, "xrzp");
    let capacitor = find(&amplifier.capacitor, "xccp");
    Nodes {
        gm1: figures["gm_pair_ms"] * 1e-3,
        gm2: figures["gm_driver_ms"] * 1e-3,
        c1: figures["first_node_ff"] * 1e-15,
        c2: figures["output_node_ff"] * 1e-15,
        cc: corner.mim(capacitor.width.0 * 1e6, capacitor.length.0 * 1e6)
            * f64::from(capacitor.units),
        rz: corner.resistor(resistor.length.0 * 1e6, resistor.width.0 * 1e6)
            / f64::from(resistor.units),
    }
}

#[test]
fn unity_gain_by_hand_lands_near_the_sizer() {
    let emitted = emit("unity-hand");
    let figures = run_case(&emitted, "unity_hand.sp");

    let nodes = Nodes {
        gm1: figure(&figures, "gm1_ms") * 1e-3,
        gm2: figure(&figures, "gm2_ms") * 1e-3,
        c1: figure(&figures, "c1_ff") * 1e-15,
        c2: figure(&figures, "c2_ff") * 1e-15,
        cc: figure(&figures, "cc_ff") * 1e-15,
        rz: figure(&figures, "rz_ohm"),
    };
    let bridge = figure(&figures, "bridge_ff") * 1e-15;
    for (name, value) in [
        ("gm1", nodes.gm1),
        ("gm2", nodes.gm2),
        ("C1", nodes.c1),
        ("C2", nodes.c2),
        ("Cc", nodes.cc),
        ("Rz", nodes.rz),
        ("the bridge", bridge),
    ] {
        assert!(value > 0.0, "{name} is {value}");
    }

    // Hand formula on the .op values
    let (unity, [gbw, zero, output_pole, natural]) = nodes.unity_by_hand();
    println!(
        "GBW {:.1} MHz, zero {:.1} MHz, output pole {:.1} MHz, natural frequency {:.1} MHz",
        gbw / 1e6,
        zero / 1e6,
        output_pole / 1e6,
        natural / 1e6
    );
    let hand = unity / 1e6;
    let sizer = typical(&emitted.sizing).figures["unity_mhz"];
    let error = hand / sizer - 1.0;
    println!(
        "unity gain from the closed form {hand:.1} MHz against {sizer:.1} MHz from the sizer, {:+.1} %",
        100.0 * error
    );

    // Where the gap comes from: the sizer's node values, and the bridge
    let (on_sizer_values, _) = sizer_nodes(&emitted).unity_by_hand();
    println!(
        "the hand formula on the sizer's node values gives {:.1} MHz",
        on_sizer_values / 1e6
    );
    println!(
        "the node-by-node solve of the .op values with the bridge of {:.1} fF gives {:.1} MHz",
        bridge * 1e15,
        nodes.unity_with_bridge(bridge) / 1e6
    );
    assert!(
        error.abs() <= TOLERANCE,
        "hand {hand:.1} MHz, sizer {sizer:.1} MHz"
    );
}

#[test]
fn tail_noise_by_hand_matches_the_simulation() {
    let emitted = emit("noise-hand");
    let figures = run_case(&emitted, "noise_hand.sp");

    // Every group the deck names adds up to nearly the whole
    let whole = figure(&figures, "rn_ohm");
    let groups: f64 = [
        "rn_tails_thermal_ohm",
        "rn_tails_flicker_ohm",
        "rn_pair_thermal_ohm",
        "rn_pair_flicker_ohm",
        "rn_loads_thermal_ohm",
        "rn_loads_flicker_ohm",
        "rn_load_resistors_ohm",
        "rn_network_ohm",
    ]
    .iter()
    .map(|name| figure(&figures, name))
    .sum();
    println!("groups {groups:.0} ohm of {whole:.0} ohm");
    assert!(whole > 0.0);
    assert!((groups / whole - 1.0).abs() < 0.02, "{groups} of {whole}");

    // The loop holds the pair's current, so a tail's current noise leaves
    // through the network and reaches the input through Rf / (1 + 2 Rf/Rg)
    let tail_gm = figure(&figures, "tail_gm_ms") * 1e-3;
    let rf = figure(&figures, "rf_ohm");
    let rg = figure(&figures, "rg_ohm");
    let referral = rf / (1.0 + 2.0 * rf / rg);
    let hand = 2.0 * tail_gm * referral * referral;
    let simulated = figure(&figures, "rn_tails_thermal_ohm");
    let error = hand / simulated - 1.0;
    println!(
        "tails from the closed form {hand:.0} ohm against {simulated:.0} ohm simulated, {:+.1} %",
        100.0 * error
    );

    // Noise figure of the simulated Rn with the sizer's switch
    let prediction = &typical(&emitted.sizing).figures;
    let angle = PI * emitted.spec.slice.duty;
    let figure_db = loops::noise_figure(
        whole,
        prediction["switch_ron_ohm"],
        emitted.spec.slice.source_resistance.0,
        angle.sin() / angle,
    );
    println!(
        "noise figure {figure_db:.2} dB from the simulated Rn against {:.2} dB from the sizer",
        prediction["nf_db"]
    );
    assert!(
        error.abs() <= TOLERANCE,
        "hand {hand:.0}, simulated {simulated:.0}"
    );
}

fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

fn jomega(frequency: f64) -> Complex {
    Complex::new(0.0, 2.0 * PI * frequency)
}

/// Print a hand figure beside the simulated one and return their gap.
fn gap(name: &str, hand: f64, simulated: f64, unit: &str) -> f64 {
    let gap = hand - simulated;
    println!(
        "{name}: {hand:.3} {unit} in closed form against {simulated:.3} {unit} simulated, \
         {gap:+.3} {unit} ({:+.1} %)",
        100.0 * (hand / simulated - 1.0)
    );
    gap
}

/// One half of if_amp in the differential loop at its .op, in siemens,
/// farads and ohms.
struct HalfCircuit {
    nodes: Nodes,
    bridge: f64,
    /// The loads and the pair on the first-stage node, each with its own
    /// source resistance
    first: f64,
    /// The driver and its current source on the output node
    output: f64,
    /// One sense resistor of if_cmfb, to a node at rest in this loop
    sense: f64,
    /// The tail's gds on the pair's source
    tail: f64,
    /// The pair's whole gate, the tail's gate-drain capacitance and its
    /// drain junction
    source: f64,
    rf: f64,
    rg: f64,
}

impl HalfCircuit {
    fn read(figures: &Figures) -> HalfCircuit {
        let value = |name: &str| {
            let value = figure(figures, name);
            assert!(value > 0.0, "{name} is {value}");
            value
        };
        let milli = |name: &str| value(name) * 1e-3;
        let femto = |name: &str| value(name) * 1e-15;
        let nodes = Nodes {
            gm1: milli("gm1_ms"),
            gm2: milli("gm2_ms"),
            c1: femto("c1_ff"),
            c2: femto("c2_ff"),
            cc: femto("cc_ff"),
            rz: value("rz_ohm"),
        };
        let (rf, rg) = (value("rf_ohm"), value("rg_ohm"));
        let tail = milli("gds_xtp_ms");

        // Divide each gds by its source's feedback
        let degenerated = |gds: f64, gm: f64, ohms: f64| gds / (1.0 + (gm + gds) * ohms);
        let load = |device: &str, resistor: &str| {
            degenerated(
                milli(&format!("gds_{device}_ms")),
                milli(&format!("gm_{device}_ms")) + milli(&format!("gmbs_{device}_ms")),
                value(&format!("{resistor}_ohm")),
            )
        };
        let pair_source = 1.0 / (1.0 / rf + 2.0 / rg + tail);
        let pair = degenerated(milli("gds_xip_ms"), nodes.gm1, pair_source);

        HalfCircuit {
            nodes,
            bridge: femto("bridge_ff"),
            first: load("xlp", "xrlp") + load("xsp", "xrsp") + pair,
            output: milli("gds_xdp_ms") + milli("gds_xop_ms"),
            sense: value("sense_ohm"),
            tail,
            source: femto("pair_gate_ff") + femto("tail_drain_ff") + femto("tail_junction_ff"),
            rf,
            rg,
        }
    }

    /// Admittance of the pair's source node to the network: 1/gm, half of
    /// Rg, the tail and the node's capacitance.
    fn source_admittance(&self, frequency: f64) -> Complex {
        real(self.nodes.gm1 + 2.0 / self.rg + self.tail) + jomega(frequency) * self.source
    }

    /// Input impedance of the network at one output.
    fn network(&self, frequency: f64) -> Complex {
        real(self.rf) + Complex::ONE / self.source_admittance(frequency)
    }

    /// Pair's drain current per volt at the output.
    fn feedback(&self, frequency: f64) -> Complex {
        real(self.nodes.gm1) / (Complex::ONE + self.source_admittance(frequency) * self.rf)
    }

    /// The first-stage and output nodes' own admittances and the branch of
    /// Rz, Cc and the bridge between them.
    fn ota(&self, frequency: f64) -> (Complex, Complex, Complex) {
        let s = jomega(frequency);
        let Nodes { c1, c2, cc, rz, .. } = self.nodes;
        let branch = s * cc / (Complex::ONE + s * (cc * rz)) + s * self.bridge;
        (
            real(self.first) + s * c1,
            real(self.output) + s * c2,
            branch,
        )
    }

    /// Loop gain with `load` on the output beside the devices, positive at
    /// DC: the network's current into the first-stage node, and the
    /// voltage it makes at the output.
    fn loop_gain_with(&self, frequency: f64, load: Complex) -> Complex {
        let (first, output, branch) = self.ota(frequency);
        let output = output + load;
        let gm2 = real(self.nodes.gm2);
        let transimpedance =
            (gm2 - branch) / (first * output + branch * (first + output) + branch * gm2);
        self.feedback(frequency) * transimpedance
    }

    fn loop_gain(&self, frequency: f64) -> Complex {
        let load = real(1.0 / self.sense) + Complex::ONE / self.network(frequency);
        self.loop_gain_with(frequency, load)
    }

    /// OTA's output impedance with its input at rest, the sense resistor
    /// and the load capacitor included.
    fn ota_output(&self, frequency: f64) -> Complex {
        let (first, output, branch) = self.ota(frequency);
        let output = output + real(1.0 / self.sense);
        let gm2 = real(self.nodes.gm2);
        Complex::ONE / (output + branch * (first + gm2) / (first + branch))
    }

    /// What a voltage injection alone reads at the break, T + (1 + T) Zs/Zl.
    fn voltage_injection(&self, frequency: f64) -> Complex {
        let gain = self.loop_gain(frequency);
        gain + (Complex::ONE + gain) * self.ota_output(frequency) / self.network(frequency)
    }
}

#[test]
fn loop_gain_by_hand_matches_tian() {
    let emitted = emit("loop-hand");
    let half = HalfCircuit::read(&run_case(&emitted, "unity_hand.sp"));
    let bench = run_bench(&emitted, "loop_gain.sp");
    let sizer = &typical(&emitted.sizing).figures;

    // Print the node values and the loop factor with 1/gm
    let HalfCircuit { rf, rg, tail, .. } = half;
    let gm1 = half.nodes.gm1;
    println!(
        "first-stage node {:.1} kohm, output node {:.0} ohm without the network, \
         network {:.0} ohm",
        1e-3 / half.first,
        1.0 / (half.output + 1.0 / half.sense),
        half.network(0.0).abs()
    );
    println!(
        "loop factor {:.5} as the plan states it, {:.5} with the tail's gds, {:.5} from the sizer",
        1.0 / (gm1 * rf + 1.0 + 2.0 * rf / rg),
        1.0 / (1.0 + rf * (gm1 + 2.0 / rg + tail)),
        sizer["loop_factor"]
    );

    // Compare the hand figures with Tian's
    let decibels = |gain: Complex| 20.0 * gain.abs().log10();
    let crossover = crossing(|frequency| half.loop_gain(frequency).abs(), 1e6);
    let pm = margin(half.loop_gain(crossover));
    let gain_1mhz = gap(
        "gain at 1 MHz",
        decibels(half.loop_gain(1e6)),
        figure(&bench, "gain_1mhz_db"),
        "dB",
    );
    let gain_5mhz = gap(
        "gain at 5 MHz",
        decibels(half.loop_gain(5e6)),
        figure(&bench, "gain_5mhz_db"),
        "dB",
    );
    let simulated_crossover = figure(&bench, "crossover_mhz");
    gap("crossover", crossover / 1e6, simulated_crossover, "MHz");
    let simulated_pm = figure(&bench, "pm_deg");
    let pm_gap = gap("phase margin", pm, simulated_pm, "deg");

    // Predict what the voltage injection alone reads from Zs/Zl
    let (ota, network) = (half.ota_output(crossover), half.network(crossover));
    let ratio = ota / network;
    println!(
        "at {:.1} MHz the OTA's output is {:.0} ohm at {:.1} deg and the network's input \
         {:.0} ohm at {:.1} deg, a ratio of {:.3} at {:.1} deg",
        crossover / 1e6,
        ota.abs(),
        ota.degrees(),
        network.abs(),
        network.degrees(),
        ratio.abs(),
        ratio.degrees()
    );
    let injection_crossover = crossing(|frequency| half.voltage_injection(frequency).abs(), 1e6);
    let injection_pm = margin(half.voltage_injection(injection_crossover));
    let simulated_injection_crossover = figure(&bench, "crossover_voltage_injection_mhz");
    gap(
        "voltage injection's crossover",
        injection_crossover / 1e6,
        simulated_injection_crossover,
        "MHz",
    );
    let simulated_injection_pm = figure(&bench, "pm_voltage_injection_deg");
    let injection_pm_gap = gap(
        "voltage injection's margin",
        injection_pm,
        simulated_injection_pm,
        "deg",
    );
    let excess = injection_pm - pm;
    let simulated_excess = simulated_injection_pm - simulated_pm;
    gap(
        "voltage injection's margin over Tian's",
        excess,
        simulated_excess,
        "deg",
    );

    // Load the output as the sizer does, with Rf + Rg/2 and no sense resistors
    let sizer_load = real(1.0 / (rf + rg / 2.0));
    let sizer_crossover = crossing(
        |frequency| half.loop_gain_with(frequency, sizer_load).abs(),
        1e6,
    );
    println!(
        "with the sizer's load on the output the hand form gives {:.2} dB at 1 MHz, \
         {:.2} dB at 5 MHz and a crossover at {:.1} MHz; the sizer predicts {:.2} dB, \
         {:.2} dB and {:.1} MHz",
        decibels(half.loop_gain_with(1e6, sizer_load)),
        decibels(half.loop_gain_with(5e6, sizer_load)),
        sizer_crossover / 1e6,
        sizer["gain_1mhz_db"],
        sizer["gain_5mhz_db"],
        sizer["crossover_mhz"]
    );

    assert!(gain_1mhz.abs() <= GAIN_TOLERANCE_DB, "gain at 1 MHz");
    assert!(gain_5mhz.abs() <= GAIN_TOLERANCE_DB, "gain at 5 MHz");
    assert!(
        (crossover / 1e6 / simulated_crossover - 1.0).abs() <= TOLERANCE,
        "crossover"
    );
    assert!(pm_gap.abs() <= MARGIN_TOLERANCE_DEG, "phase margin");
    assert!(
        (injection_crossover / 1e6 / simulated_injection_crossover - 1.0).abs() <= TOLERANCE,
        "voltage injection's crossover"
    );
    assert!(
        injection_pm_gap.abs() <= MARGIN_TOLERANCE_DEG,
        "voltage injection's margin"
    );
    assert!(
        simulated_excess > 0.0 && (excess / simulated_excess - 1.0).abs() <= TOLERANCE,
        "voltage injection's margin over Tian's"
    );
}

#[test]
fn output_common_mode_by_hand_matches_the_bench() {
    let emitted = emit("cm-hand");
    let values = run_case(&emitted, "cm_hand.sp");
    let bench = run_bench(&emitted, "common_mode.sp");
    let loops = run_bench(&emitted, "loop_gain.sp");
    let sizer = &typical(&emitted.sizing).figures;
    let value = |name: &str| {
        let value = figure(&values, name);
        assert!(value > 0.0, "{name} is {value}");
        value
    };
    let micro = |name: &str| value(name) * 1e-6;
    let femto = |name: &str| value(name) * 1e-15;

    // Take the error amplifier's gain into cmc
    let error_gm = micro("gm_xes_us");
    let error_gds = micro("gds_xes_us") + micro("gds_xmo_us");
    let error_gain = error_gm / error_gds;

    // Follow cmc to the outputs through the segment's current, which the
    // network's own loop sends through Rf and the pair's 1/gm
    let (gm, gmbs, gds) = (
        micro("gm_xsp_us"),
        micro("gmbs_xsp_us"),
        micro("gds_xsp_us"),
    );
    let resistor = value("xrsp_ohm");
    let segment = gm / (1.0 + (gm + gmbs + gds) * resistor);
    let pair_gm = micro("gm_xip_us");
    let plant = segment * (1.0 / pair_gm + value("rf_ohm") * (1.0 + micro("gds_xtp_us") / pair_gm));
    let loop_dc = error_gain * plant;

    // Find the pole of cmc, each segment's gate-source capacitance
    // bootstrapped by its resistor
    let bootstrap = (1.0 + gmbs * resistor) / (1.0 + (gm + gmbs + gds) * resistor);
    let segment_gate = femto("xsp_gate_source_ff") * bootstrap
        + femto("xsp_gate_body_ff")
        + femto("xsp_gate_drain_ff");
    let cmc_farads = femto("xcc_ff") + 2.0 * segment_gate + femto("cmc_drains_ff");
    let pole = error_gds / (2.0 * PI * cmc_farads);

    // loop_gain.sp reads cm_cmc_gain_100khz_db at 100 kHz, which lies above this pole
    let at_bench = loop_dc / (1.0 + (100e3 / pole).powi(2)).sqrt();
    println!(
        "error amplifier {error_gain:.1}, plant {plant:.3}, loop gain {:.2} dB at DC; \
         cmc holds {:.0} fF, a pole at {:.1} kHz",
        20.0 * loop_dc.log10(),
        cmc_farads * 1e15,
        pole / 1e3
    );
    let whole_gates = femto("xcc_ff")
        + 2.0
            * (femto("xsp_gate_source_ff")
                + femto("xsp_gate_body_ff")
                + femto("xsp_gate_drain_ff"))
        + femto("cmc_drains_ff");
    println!(
        "with the segments' whole gates on cmc, as the sizer takes them, the pole lies at {:.1} kHz",
        error_gds / (2.0 * PI * whole_gates) / 1e3
    );
    let loop_gap = gap(
        "cmc loop gain at 100 kHz",
        20.0 * at_bench.log10(),
        figure(&loops, "cm_cmc_gain_100khz_db"),
        "dB",
    );

    // Refer the offset current to the sense node, from the gap between
    // cmc and the mirror's diode on each matched pair's drains
    let drain_gap = value("cmc_v") - value("mirror_v");
    let error_pair_gds = (micro("gds_xes_us") + micro("gds_xer_us")) / 2.0;
    let mirror_gds = (micro("gds_xmo_us") + micro("gds_xmd_us")) / 2.0;
    let error_pair_gm = (micro("gm_xes_us") + micro("gm_xer_us")) / 2.0;
    let offset_current = drain_gap * (error_pair_gds + mirror_gds);
    let offset = offset_current / error_pair_gm;
    let closed = loop_dc / (1.0 + loop_dc);
    println!(
        "cmc lies {:.1} mV above the mirror, an offset current of {:.1} nA and {:.3} mV at the sense node",
        1e3 * drain_gap,
        1e9 * offset_current,
        1e3 * offset
    );
    println!(
        "with cmc held at the mirror the outputs would sit {:.0} mV from vcm, \
         which the loop divides to {:.3} mV",
        -1e3 * plant * drain_gap,
        -1e3 * plant * drain_gap / (1.0 + loop_dc)
    );
    let hand = -1e3 * offset * closed;
    let simulated = figure(&bench, "cm_zero_mv");
    gap("common mode at zero input", hand, simulated, "mV");
    println!(
        "with the gds of xer and xmo alone, as the sizer takes them, the hand form gives \
         {:.3} mV; the sizer predicts \
         {:.3} mV with cmc at {:.4} V, against {:.4} V",
        -1e3 * drain_gap * (micro("gds_xer_us") + micro("gds_xmo_us")) / error_gm * closed,
        sizer["cm_zero_mv"],
        sizer["cmc_v"],
        value("cmc_v")
    );

    assert!(
        (hand / simulated - 1.0).abs() <= TOLERANCE,
        "hand {hand:.3} mV, simulated {simulated:.3} mV"
    );
    assert!(loop_gap.abs() <= GAIN_TOLERANCE_DB, "cmc loop gain");
}
