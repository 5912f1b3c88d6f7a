// Hand checks of the amplifier figures

mod common;

use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use algorn::ngspice::{self, Figures};
use algorn::sizing::{Prediction, Sizing};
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
        .iter()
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
    let header = verify::corner_header(&library, corner).unwrap();
    let views = std::path::absolute(&views).unwrap();
    let preamble = verify::preamble(&header, corner, &stimulus, kernel_pole, &views);
    Emitted {
        sizing,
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

/// Unity-gain frequency of the two-stage OTA above its first pole, with
/// both nodes' resistances left open and the driver's gate-drain
/// capacitance left out.
fn unity_by_hand(gm1: f64, gm2: f64, c1: f64, c2: f64, cc: f64, rz: f64) -> f64 {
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
    println!(
        "  GBW {:.1} MHz, zero {:.1} MHz, output pole {:.1} MHz, natural frequency {:.1} MHz",
        gbw / 1e6,
        zero / 1e6,
        output_pole / 1e6,
        natural / 1e6
    );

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
    high
}

#[test]
fn unity_gain_by_hand_lands_near_the_sizer() {
    let emitted = emit("unity-hand");
    let figures = run_case(&emitted, "unity_hand.sp");

    let gm1 = figure(&figures, "gm1_ms") * 1e-3;
    let gm2 = figure(&figures, "gm2_ms") * 1e-3;
    let c1 = figure(&figures, "c1_ff") * 1e-15;
    let c2 = figure(&figures, "c2_ff") * 1e-15;
    let cc = figure(&figures, "cc_ff") * 1e-15;
    let rz = figure(&figures, "rz_ohm");
    for (name, value) in [
        ("gm1", gm1),
        ("gm2", gm2),
        ("C1", c1),
        ("C2", c2),
        ("Cc", cc),
        ("Rz", rz),
    ] {
        assert!(value > 0.0, "{name} is {value}");
    }

    let hand = unity_by_hand(gm1, gm2, c1, c2, cc, rz) / 1e6;
    let sizer = typical(&emitted.sizing).figures["unity_mhz"];
    let error = hand / sizer - 1.0;
    println!(
        "unity gain by hand {hand:.1} MHz against {sizer:.1} MHz from the sizer, {:+.1} %",
        100.0 * error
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
        "tails by hand {hand:.0} ohm against {simulated:.0} ohm simulated, {:+.1} %",
        100.0 * error
    );
    assert!(
        error.abs() <= TOLERANCE,
        "hand {hand:.0}, simulated {simulated:.0}"
    );
}
