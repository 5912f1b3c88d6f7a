// algorn kernel from the command line, and its ngspice proof

mod common;

use std::collections::HashMap;
use std::process::Output;

use algorn::kernel::{Kernel, KernelKind};
use algorn::measure::half_power_crossing;
use algorn::ngspice::{self, SimError};
use algorn::units::{parse, Decibel, Farad, Hertz, Ohm};
use common::{algorn, root};

/// Agreement asked of the command against ngspice, on the pole and on the loss in dB.
const TOLERANCE: f64 = 0.10;

/// The command's figures by name, each as its value and unit text.
fn figures(output: &Output) -> HashMap<String, String> {
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line
                .split_once(" = ")
                .unwrap_or_else(|| panic!("not a figure line: {line:?}"));
            (name.to_string(), value.to_string())
        })
        .collect()
}

// Read "22.26 MHz" or "0.91 dB" as a quantity
fn quantity<Q: algorn::units::Quantity>(figures: &HashMap<String, String>, name: &str) -> Q {
    let text = figures
        .get(name)
        .unwrap_or_else(|| panic!("the command printed no {name}"));
    let mut words = text.split_whitespace();
    let joined = format!("{}{}", words.next().unwrap(), words.next().unwrap_or(""));
    parse(&joined).unwrap_or_else(|error| panic!("{name} = {text}: {error}"))
}

const THESIS: [&str; 9] = [
    "kernel", "--rs", "50", "--ron", "5", "--duty", "0.25", "--c", "65p",
];

#[test]
fn thesis_example_prints_pole_loss_and_noise() {
    let output = algorn(&THESIS);
    let figures = figures(&output);
    println!("{}", String::from_utf8_lossy(&output.stdout));

    let pole: Hertz = quantity(&figures, "pole_exact");
    assert!((pole.0 - 22e6).abs() < 0.5e6, "{pole}");
    let closed: Hertz = quantity(&figures, "pole_closed_form");
    assert!((closed.0 - 22e6).abs() < 0.5e6, "{closed}");
    assert_eq!(figures["loss_exact"], "0.91 dB");
    assert_eq!(figures["conversion_loss"], "0.91 dB");
    assert_eq!(figures["noise_factor"], "1.33 dB");
    assert!(figures["noise_figure_thesis"].starts_with("1.9 dB"));
    assert_eq!(figures["region"], "mixing");
    assert_eq!(figures["loop_resistance"], "55 ohm");
    assert_eq!(figures["kind"], "di");
}

#[test]
fn se_kernel_has_half_the_mixing_pole() {
    let mut arguments = THESIS.to_vec();
    arguments.extend(["--kind", "se", "--flo", "200MHz"]);
    let figures = figures(&algorn(&arguments));
    let closed: Hertz = quantity(&figures, "pole_closed_form");
    assert!((closed.0 - 11.13e6).abs() < 0.01e6, "{closed}");
    assert_eq!(figures["kind"], "se");
}

#[test]
fn bad_arguments_are_refused_by_name_and_print_nothing() {
    let cases: [(&str, &str, &str); 14] = [
        ("--c", "65x", "--c: expected a capacitance"),
        (
            "--c",
            "65k",
            "--c: 65kF puts the pole at 1.113e-16 of the LO",
        ),
        (
            "--c",
            "325.9m",
            "--c: 325.9mF puts the pole at 2.220e-11 of the LO",
        ),
        ("--c", "5kohm", "which is a resistance"),
        ("--c", "0", "--c: 0F is not a positive capacitance"),
        ("--rs", "0", "--rs: 0ohm is not a positive resistance"),
        ("--rs", "-50", "--rs: -50ohm is not a positive resistance"),
        ("--ron", "0", "--ron: 0ohm is not a positive resistance"),
        ("--ron", "5pF", "--ron: expected a resistance"),
        (
            "--duty",
            "0.5000001",
            "--duty: 0.5000001 is outside (0, 0.5]",
        ),
        ("--duty", "0", "--duty: 0 is outside (0, 0.5]"),
        (
            "--duty",
            "0.25s",
            "--duty: expected a duty cycle (such as 0.25), got \"0.25s\", which is a time",
        ),
        (
            "--flo",
            "-200M",
            "--flo: -200MHz is not a positive frequency",
        ),
        ("--kind", "sd", "--kind: expected di or se"),
    ];
    for (argument, value, expected) in cases {
        let mut arguments = THESIS.to_vec();
        match arguments.iter().position(|given| *given == argument) {
            Some(index) => arguments[index + 1] = value,
            None => arguments.extend([argument, value]),
        }
        let output = algorn(&arguments);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(
            output.status.code(),
            Some(2),
            "{argument} {value}: {stderr}"
        );
        assert!(stderr.contains(expected), "{argument} {value}: {stderr}");
        assert!(
            output.stdout.is_empty(),
            "{argument} {value} printed figures"
        );
    }

    // A missing argument is refused by name too
    let output = algorn(&THESIS[..7]);
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("--c"));
    assert!(output.stdout.is_empty());
}

#[test]
fn duty_limits_are_taken_at_the_edge() {
    let mut arguments = THESIS.to_vec();
    arguments[6] = "0.5";
    assert!(algorn(&arguments).status.success());

    arguments[6] = "0.9999";
    arguments.extend(["--kind", "se"]);
    assert!(algorn(&arguments).status.success());

    arguments[6] = "1";
    assert_eq!(algorn(&arguments).status.code(), Some(2));
}

#[test]
fn capacitor_just_inside_the_pole_floor_is_taken() {
    let mut arguments = THESIS.to_vec();
    arguments[8] = "325.8m";
    let output = algorn(&arguments);
    println!("{}", String::from_utf8_lossy(&output.stdout));
    let figures = figures(&output);

    // The loss stays within sinc(D) and the two poles agree
    let loss: Decibel = quantity(&figures, "loss_exact");
    let limit: Decibel = quantity(&figures, "conversion_loss");
    assert!(loss.0 <= limit.0, "{loss} against {limit}");
    assert_eq!(figures["pole_exact"], figures["pole_closed_form"]);
}

/// One point of the proof: the kernel, and the tone grid of its sweep.
struct Point {
    name: &'static str,
    kind: KernelKind,
    capacitance: &'static str,
    tone_step: f64,
}

const SOURCE: &str = "50";
const SWITCH: &str = "5";
const DUTY: &str = "0.25";
const LO: &str = "200M";
const LO_HZ: f64 = 200e6;
const TONES: usize = 24;
const LOW_IF_STEP: f64 = 2e6;

/// Write a deck of tests/cases with the point's values after its title, and run it.
fn run_deck(
    point: &Point,
    deck: &str,
    tone_step: f64,
    tones: usize,
    run: &str,
) -> Result<ngspice::Figures, SimError> {
    // Whole LO periods in each window, and no tone on a multiple of the LO
    let steps = LO_HZ / 2.0 / tone_step;
    assert!(
        (steps - steps.round()).abs() < 1e-9,
        "{tone_step} does not divide flo/2"
    );

    let body = std::fs::read_to_string(root().join("tests/cases").join(deck)).unwrap();
    let (title, rest) = body.split_once('\n').unwrap();
    let text = format!(
        "{title}\n.param rs={SOURCE} ron={SWITCH} duty={DUTY} c={} flo={LO_HZ:e} fstep={tone_step:e} ntones={tones}\n{rest}",
        point.capacitance
    );
    println!("running {deck} for {} ({run})", point.name);
    common::run_deck(&format!("kernel-{}-{run}", point.name), &text)
}

fn prove(point: &Point) {
    let kind = match point.kind {
        KernelKind::Differential => "di",
        KernelKind::Single => "se",
    };
    let deck = format!("kernel_{kind}.sp");

    // What the command says
    let command = figures(&algorn(&[
        "kernel",
        "--rs",
        SOURCE,
        "--ron",
        SWITCH,
        "--duty",
        DUTY,
        "--c",
        point.capacitance,
        "--flo",
        LO,
        "--kind",
        kind,
    ]));
    let pole: Hertz = quantity(&command, "pole_exact");
    let closed: Hertz = quantity(&command, "pole_closed_form");
    let loss: Decibel = quantity(&command, "loss_exact");
    let model = Kernel::new(
        point.kind,
        parse::<Ohm>(SOURCE).unwrap(),
        parse::<Ohm>(SWITCH).unwrap(),
        DUTY.parse().unwrap(),
        parse::<Farad>(point.capacitance).unwrap(),
        parse::<Hertz>(LO).unwrap(),
    )
    .unwrap();

    // Loss at 1 MHz IF, then the sweep
    let low = run_deck(point, &deck, LOW_IF_STEP, 1, "low").unwrap();
    let low_gain = low.get("gain_1").unwrap();
    let measured_loss = -20.0 * low_gain.log10();
    let sweep = run_deck(point, &deck, point.tone_step, TONES, "sweep").unwrap();
    let mut tones = Vec::new();
    for index in 1..=TONES {
        let frequency = Hertz(sweep.get(&format!("if_{index}")).unwrap());
        tones.push((frequency, sweep.get(&format!("gain_{index}")).unwrap()));
    }
    let measured_pole = half_power_crossing(&tones, low_gain).unwrap();

    // Side by side, tone by tone
    println!(
        "\n{} ({kind}, C = {}, Gamma = {:.3})",
        point.name,
        point.capacitance,
        model.region_ratio()
    );
    println!(
        "{:>12} {:>10} {:>10} {:>8}",
        "IF (MHz)", "ngspice", "exact", "error %"
    );
    let mut worst_tone: f64 = 0.0;
    for &(frequency, gain) in &tones {
        let exact = model.transfer(-1, frequency).abs();
        let error = 100.0 * (gain / exact - 1.0);
        worst_tone = worst_tone.max(error.abs());
        println!(
            "{:>12.1} {:>10.5} {:>10.5} {:>8.3}",
            frequency.0 / 1e6,
            gain,
            exact,
            error
        );
    }
    let pole_error = measured_pole / pole - 1.0;
    let loss_error = measured_loss / loss.0 - 1.0;
    let closed_error = measured_pole / closed - 1.0;
    println!(
        "pole: ngspice {:.2} MHz, command exact {:.2} MHz ({:+.1} %), closed form {:.2} MHz ({:+.1} %)",
        measured_pole.0 / 1e6,
        pole.0 / 1e6,
        100.0 * pole_error,
        closed.0 / 1e6,
        100.0 * closed_error
    );
    println!(
        "loss at 1 MHz: ngspice {measured_loss:.3} dB, command exact {:.2} dB ({:+.1} %)",
        loss.0,
        100.0 * loss_error
    );
    println!("largest tone error {worst_tone:.3} %");

    assert!(
        pole_error.abs() <= TOLERANCE,
        "{}: pole off by {:.1} %",
        point.name,
        100.0 * pole_error
    );
    assert!(
        loss_error.abs() <= TOLERANCE,
        "{}: loss off by {:.1} %",
        point.name,
        100.0 * loss_error
    );
    assert!(
        worst_tone <= 100.0 * TOLERANCE,
        "{}: a tone is off by {worst_tone:.1} %",
        point.name
    );
}

#[test]
fn proof_di_mixing_region() {
    prove(&Point {
        name: "di_gamma_0.35",
        kind: KernelKind::Differential,
        capacitance: "65p",
        tone_step: 2e6,
    });
}

#[test]
fn proof_di_sampling_region() {
    prove(&Point {
        name: "di_gamma_8",
        kind: KernelKind::Differential,
        capacitance: "2.84p",
        tone_step: 20e6,
    });
}

#[test]
fn proof_se_mixing_region() {
    prove(&Point {
        name: "se_gamma_0.35",
        kind: KernelKind::Single,
        capacitance: "65p",
        tone_step: 2e6,
    });
}

#[test]
fn proof_se_sampling_region() {
    prove(&Point {
        name: "se_gamma_8",
        kind: KernelKind::Single,
        capacitance: "2.84p",
        tone_step: 10e6,
    });
}

#[test]
fn a_deck_error_fails_the_run() {
    let result = common::run_deck(
        "kernel-broken",
        "* broken\nr1 a 0 {undefined_value}\nv1 a 0 1\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n",
    );
    assert!(matches!(result, Err(SimError::Failed { .. })), "{result:?}");
}
