// Hand checks of the amplifier figures

mod common;

use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use algorn::amplifier::{
    self,
    loops::{self, Loop, TwoStage},
};
use algorn::ngspice::{self, Figures};
use algorn::sizing::{Passive, Prediction, Sizing};
use algorn::spec::Spec;
use algorn::sweep;
use algorn::verify::{self, Stimulus};
use common::{algorn, models, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

/// Largest gap between a hand figure and the one it checks.
const TOLERANCE: f64 = 0.15;

/// The committed sizing, its emitted cells in a scratch folder, and the
/// lines that the hand decks expect after their title.
struct Emitted {
    sizing: Sizing,
    spec: Spec,
    corner: sweep::Corner,
    preamble: String,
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
    println!("running {case} on the cells emitted from {SIZING}");
    let folder = emitted.scratch.join(case.trim_end_matches(".sp"));
    let output = ngspice::run_text("ngspice", &deck, &folder)
        .unwrap_or_else(|error| panic!("{case}: {error}"));
    let figures = Figures::parse(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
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

        // Step up in 1 % from a hundredth of the GBW, then bisect the crossing
        let mut below = gbw / 100.0;
        assert!(magnitude(below) > 1.0, "the gain starts below unity");
        while magnitude(below * 1.01) > 1.0 {
            below *= 1.01;
            assert!(below < 100.0 * gbw, "the gain never falls through unity");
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
        (high, [gbw, zero, output_pole, natural])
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
