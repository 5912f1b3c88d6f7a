// Amplifier study predictions

use std::path::Path;
use std::process::ExitCode;

use algorn::amplifier::{self, Conditions, Corner, ModelError, Parts, Prediction, Tables};
use algorn::sizer::report::figure_text;
use algorn::sweep;

/// Mixer pole of `algorn kernel` and on-resistance of the extracted switch
/// at each corner, as the study's benches take them.
const MIXER: [(&str, f64, f64); 3] = [
    ("tt", 41.2e6, 8.59),
    ("ss_hot", 38.0e6, 13.52),
    ("ff_cold", 43.84e6, 5.08),
];

const CORNER_NAMES: [&str; 3] = ["tt", "ss_hot", "ff_cold"];

/// The study's benches: 20 uA into ibias, capacitor nodes at 0.25 V, 0.4 V
/// of swing on each output, a 50 ohm source, 25 % duty, the kernel loss of
/// `algorn kernel` and 1 pF on each output.
fn conditions(kernel_pole: f64, switch_ohms: f64) -> Conditions {
    Conditions {
        bias_current: 20e-6,
        source_level: 0.25,
        swing: 0.4,
        source_ohms: 50.0,
        duty: 0.25,
        kernel_loss_db: 0.91,
        load_farads: 1e-12,
        kernel_pole,
        switch_ohms,
        compensation_scale: 1.0,
    }
}

/// The device instances of one candidate's cells and its vcm, read from the
/// study's own netlists and from its op deck or parameter file, so that the
/// predictions follow the sizing drawn there.
fn load_cells(loop_name: &str) -> Result<Parts, ModelError> {
    let folder = Path::new("study/amplifier").join(loop_name);
    let read = |name: &str| {
        let path = folder.join(name);
        std::fs::read_to_string(&path)
            .map_err(|error| ModelError::Parts(format!("{}: {error}", path.display())))
    };
    let mut texts = Vec::new();
    for cell in ["if_ota", "if_cmfb", "if_feedback"] {
        texts.push((cell, read(&format!("{cell}.spice"))?));
    }
    let deck = match loop_name {
        "series" => read("parameters.spice")?,
        _ => read("op.sp")?,
    };
    Parts::parse(&texts, &deck)
}

/// The figures of one loop at one corner.
type Predictor = fn(&Corner, &Tables, &Parts, &Conditions) -> Result<Prediction, ModelError>;

/// One predicted figure of one loop at one corner.
struct Figure {
    loop_name: &'static str,
    corner: &'static str,
    name: &'static str,
    value: f64,
}

/// Simulated figures from `make study`, by loop, corner and bench.
#[derive(Debug)]
struct Simulated {
    lines: Vec<(String, String, String, String, f64)>,
}

impl Simulated {
    /// Read lines of "LOOP BENCH CORNER NAME VALUE"; a line of any other
    /// shape is refused with its number.
    fn parse(text: &str) -> Result<Simulated, String> {
        let mut lines = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let value = match words.as_slice() {
                [_, _, _, _, value] => value.parse::<f64>().ok(),
                _ => None,
            };
            match value {
                Some(value) if value.is_finite() => lines.push((
                    words[0].to_string(),
                    words[1].to_string(),
                    words[2].to_string(),
                    words[3].to_string(),
                    value,
                )),
                _ => {
                    return Err(format!(
                        "line {}: not LOOP BENCH CORNER NAME VALUE: {line}",
                        index + 1
                    ))
                }
            }
        }
        if lines.is_empty() {
            return Err("no figures".to_string());
        }
        Ok(Simulated { lines })
    }

    fn get(&self, loop_name: &str, bench: &str, corner: &str, name: &str) -> Option<f64> {
        self.lines
            .iter()
            .find(|line| {
                line.0 == loop_name && line.1 == bench && line.2 == corner && line.3 == name
            })
            .map(|line| line.4)
    }
}

/// One row of the comparison: its label, limit, predicted figure and the
/// simulated figures that make it (several are combined as the row says).
struct Row {
    label: &'static str,
    limit: &'static str,
    bound: Bound,
    predicted: &'static str,
    simulated: &'static [(&'static str, &'static str)],
    combine: Combine,
    tt_only: bool,
}

/// The limit of a row as a number, for judging a figure against it.
#[derive(Clone, Copy)]
enum Bound {
    Min(f64),
    Max(f64),
    Range(f64, f64),
    Unbounded,
}

impl Bound {
    /// How far a figure lies inside the limit, negative outside it.
    fn room(self, value: f64) -> Option<f64> {
        match self {
            Bound::Min(min) => Some(value - min),
            Bound::Max(max) => Some(max - value),
            Bound::Range(min, max) => Some((value - min).min(max - value)),
            Bound::Unbounded => None,
        }
    }

    /// Whether the second figure loses against the first: it fails a limit
    /// that the first meets, or gives up more than a tenth of the first
    /// one's room.
    fn lost(self, first: f64, second: f64) -> bool {
        match (self.room(first), self.room(second)) {
            (Some(before), Some(after)) => {
                (before >= 0.0 && after < 0.0) || before - after > 0.1 * before.abs()
            }
            _ => false,
        }
    }
}

#[derive(Clone, Copy)]
enum Combine {
    One,
    Sum,
    Least,
}

const ROWS: [Row; 14] = [
    Row {
        label: "gain, EMF to IF at 1 MHz (dB)",
        limit: "10 to 16",
        bound: Bound::Range(10.0, 16.0),
        predicted: "gain_db",
        simulated: &[("closed_loop", "gain_db")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "bandwidth (MHz)",
        limit: "at least 10",
        bound: Bound::Min(10.0),
        predicted: "bw_mhz",
        simulated: &[("closed_loop", "bw_mhz")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "IIP3 (dBm)",
        limit: "at least 3",
        bound: Bound::Min(3.0),
        predicted: "iip3_dbm",
        simulated: &[("tones", "iip3_dbm")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "phase margin (deg)",
        limit: "at least 55",
        bound: Bound::Min(55.0),
        predicted: "pm_deg",
        simulated: &[("loop_gain", "pm_deg")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "common-mode margin (deg)",
        limit: "at least 45",
        bound: Bound::Min(45.0),
        predicted: "cm_pm_deg",
        simulated: &[("loop_gain", "cm_pm_deg")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "common-mode error with 1 % sense mismatch (mV)",
        limit: "at most 30",
        bound: Bound::Max(30.0),
        predicted: "cm_error_mv",
        simulated: &[("op", "cm_error_mv"), ("op", "sense_mismatch_mv")],
        combine: Combine::Sum,
        tt_only: false,
    },
    Row {
        label: "current of one OTA with bias and network (mA)",
        limit: "at most 1.2",
        bound: Bound::Max(1.2),
        predicted: "current_ma",
        simulated: &[("op", "current_ma")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "common-mode step overshoot (%)",
        limit: "at most 20",
        bound: Bound::Max(20.0),
        predicted: "overshoot_pct",
        simulated: &[("cm_step", "overshoot_pct")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "start-up common-mode error (mV)",
        limit: "at most 30",
        bound: Bound::Max(30.0),
        predicted: "out_cm_error_mv",
        simulated: &[("start_from_vdd", "out_cm_error_mv")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "least saturation margin, zero and 0.8 V out (mV)",
        limit: "above 0",
        bound: Bound::Min(0.0),
        predicted: "swing_headroom_mv",
        simulated: &[("op", "headroom_mv"), ("op", "swing_headroom_mv")],
        combine: Combine::Least,
        tt_only: false,
    },
    Row {
        label: "loop gain at 1 MHz (dB)",
        limit: "28 (budget)",
        bound: Bound::Min(28.0),
        predicted: "gain_1mhz_db",
        simulated: &[("loop_gain", "gain_1mhz_db")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "loop gain at 5 MHz (dB)",
        limit: "at least 15 (stretch)",
        bound: Bound::Min(15.0),
        predicted: "gain_5mhz_db",
        simulated: &[("loop_gain", "gain_5mhz_db")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "OTA input common mode (V)",
        limit: "",
        bound: Bound::Unbounded,
        predicted: "input_cm_v",
        simulated: &[("op", "input_cm_v")],
        combine: Combine::One,
        tt_only: false,
    },
    Row {
        label: "DSB noise figure (dB)",
        limit: "at most 6.5 (stretch)",
        bound: Bound::Max(6.5),
        predicted: "nf_db",
        simulated: &[("static_noise", "nf_db")],
        combine: Combine::One,
        tt_only: true,
    },
];

/// The simulated value of a row; a figure that some bench did not print is
/// skipped only where the row takes the least of several.
fn simulated_value(
    simulated: &Simulated,
    loop_name: &str,
    corner: &str,
    row: &Row,
) -> Result<f64, String> {
    let mut values = Vec::new();
    for (bench, name) in row.simulated {
        match simulated.get(loop_name, bench, corner, name) {
            Some(value) => values.push(value),
            None if matches!(row.combine, Combine::Least) => {}
            None => return Err(format!("{loop_name} {bench} {corner}: no figure {name}")),
        }
    }
    match row.combine {
        Combine::One => Ok(values[0]),
        Combine::Sum => Ok(values.iter().sum()),
        Combine::Least => values
            .into_iter()
            .reduce(f64::min)
            .ok_or_else(|| format!("{loop_name} op {corner}: no saturation margin")),
    }
}

/// The comparison as reStructuredText, one table for each loop.
fn comparison(figures: &[Figure], simulated: &Simulated) -> Result<String, String> {
    let mut text = String::from(
        ".. Generated by make study (cargo run --release --example amplifier_study --\n   build/study/figures.txt); do not edit.\n",
    );
    for loop_name in ["series", "inverting"] {
        text.push_str(&format!(
            "\n.. list-table:: {loop_name} loop, predicted / simulated\n   :header-rows: 1\n\n   * - Row\n     - Limit\n     - tt\n     - ss_hot\n     - ff_cold\n"
        ));
        for row in &ROWS {
            text.push_str(&format!("   * - {}\n     - {}\n", row.label, row.limit));
            for corner in CORNER_NAMES {
                if row.tt_only && corner != "tt" {
                    text.push_str("     - \n");
                    continue;
                }
                let predicted = figures
                    .iter()
                    .find(|figure| {
                        figure.loop_name == loop_name
                            && figure.corner == corner
                            && figure.name == row.predicted
                    })
                    .map(|figure| figure.value)
                    .ok_or_else(|| {
                        format!("{loop_name} {corner}: no predicted {}", row.predicted)
                    })?;
                let value = simulated_value(simulated, loop_name, corner, row)?;
                text.push_str(&format!(
                    "     - {} / {}\n",
                    figure_text(predicted),
                    figure_text(value)
                ));
            }
        }
    }
    text.push_str(&saturation(simulated, "series")?);
    Ok(text)
}

/// CPU and wall time of one `signoff sim` run of each bench.
#[derive(Debug)]
struct Timing {
    bench: String,
    user: f64,
    system: f64,
    wall: f64,
}

/// Read lines of "BENCH USER SYSTEM WALL" in seconds; a line of any other
/// shape is refused with its number.
fn parse_timings(text: &str) -> Result<Vec<Timing>, String> {
    let mut timings = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let seconds: Option<Vec<f64>> = match words.as_slice() {
            [_, rest @ ..] if rest.len() == 3 => rest
                .iter()
                .map(|word| word.parse::<f64>().ok().filter(|value| *value >= 0.0))
                .collect(),
            _ => None,
        };
        match seconds.as_deref() {
            Some(&[user, system, wall]) => timings.push(Timing {
                bench: words[0].to_string(),
                user,
                system,
                wall,
            }),
            _ => {
                return Err(format!(
                    "line {}: not BENCH USER SYSTEM WALL: {line}",
                    index + 1
                ))
            }
        }
    }
    if timings.is_empty() {
        return Err("no timings".to_string());
    }
    Ok(timings)
}

/// The study's series loop beside the same decks on the emitted cells, and
/// the CPU time of each bench on the emitted cells.
fn emitted_comparison(
    study: &Simulated,
    emitted: &Simulated,
    timings: &[Timing],
) -> Result<String, String> {
    let mut text = String::from(
        ".. Generated by make study-emitted (cargo run --release --example amplifier_study --\n   --emitted build/study/figures.txt build/study_emitted/figures.txt\n   build/study_emitted/cpu.txt); do not edit.\n",
    );
    text.push_str(
        "\n.. list-table:: series loop, study's cells / emitted cells\n   :header-rows: 1\n\n   * - Row\n     - Limit\n     - tt\n     - ss_hot\n     - ff_cold\n     - Lost at\n",
    );
    for row in &ROWS {
        text.push_str(&format!("   * - {}\n     - {}\n", row.label, row.limit));
        let mut lost = Vec::new();
        for corner in CORNER_NAMES {
            if row.tt_only && corner != "tt" {
                text.push_str("     - \n");
                continue;
            }
            let before = simulated_value(study, "series", corner, row)?;
            let after = simulated_value(emitted, "emitted", corner, row)?;
            if row.bound.lost(before, after) {
                lost.push(corner);
            }
            text.push_str(&format!(
                "     - {} / {}\n",
                figure_text(before),
                figure_text(after)
            ));
        }
        text.push_str(&format!("     - {}\n", lost.join(", ")));
    }

    text.push_str(
        "\n.. list-table:: One ``signoff sim`` run of each bench on the emitted cells\n   :header-rows: 1\n\n   * - Bench\n     - Corners\n     - CPU time (s)\n     - Wall time (s)\n",
    );
    for timing in timings {
        let mut corners: Vec<&str> = CORNER_NAMES
            .into_iter()
            .filter(|corner| {
                emitted
                    .lines
                    .iter()
                    .any(|line| line.1 == timing.bench && line.2 == *corner)
            })
            .collect();
        if corners.is_empty() {
            return Err(format!("{}: timed, but no figure of it", timing.bench));
        }
        if corners.len() == CORNER_NAMES.len() {
            corners = vec!["all three"];
        }
        text.push_str(&format!(
            "   * - ``{}``\n     - {}\n     - {:.1}\n     - {:.1}\n",
            timing.bench,
            corners.join(", "),
            timing.user + timing.system,
            timing.wall
        ));
    }
    Ok(text)
}

/// VDS and VDSAT of every transistor of one loop at zero output, as the
/// ``op`` deck prints them.
fn saturation(simulated: &Simulated, loop_name: &str) -> Result<String, String> {
    let mut devices: Vec<String> = Vec::new();
    for line in &simulated.lines {
        if line.0 == loop_name && line.1 == "op" && line.2 == "tt" {
            if let Some(device) = line
                .3
                .strip_prefix("vds_")
                .and_then(|rest| rest.strip_suffix("_v"))
            {
                devices.push(device.to_string());
            }
        }
    }
    if devices.is_empty() {
        return Err(format!("{loop_name} op tt: no VDS printed"));
    }
    let mut text = format!(
        "\n.. list-table:: {loop_name} loop at zero output, VDS / VDSAT in V (magnitudes)\n   :header-rows: 1\n\n   * - Device\n     - tt\n     - ss_hot\n     - ff_cold\n"
    );
    for device in &devices {
        text.push_str(&format!("   * - ``{device}``\n"));
        for corner in CORNER_NAMES {
            let vds = simulated.get(loop_name, "op", corner, &format!("vds_{device}_v"));
            let vdsat = simulated.get(loop_name, "op", corner, &format!("vdsat_{device}_v"));
            match (vds, vdsat) {
                (Some(vds), Some(vdsat)) => {
                    text.push_str(&format!("     - {vds:.3} / {vdsat:.3}\n"))
                }
                _ => {
                    return Err(format!(
                        "{loop_name} op {corner}: no VDS or VDSAT of {device}"
                    ))
                }
            }
        }
    }
    Ok(text)
}

fn read_simulated(path: &str) -> Result<Simulated, String> {
    std::fs::read_to_string(path)
        .map_err(|error| format!("{path}: {error}"))
        .and_then(|text| Simulated::parse(&text).map_err(|error| format!("{path}: {error}")))
}

fn main() -> ExitCode {
    match predict_all() {
        Ok(figures) => report(&figures),
        Err(error) => {
            eprintln!("amplifier_study: {error}");
            ExitCode::FAILURE
        }
    }
}

// Predict both loops at every corner of the limits file
fn predict_all() -> Result<Vec<Figure>, String> {
    let limits = Path::new("signoff/iq_slice.limits.toml");
    let corners = sweep::read_corners(limits).map_err(|error| error.to_string())?;
    let mut figures = Vec::new();
    for (name, kernel_pole, switch_ohms) in MIXER {
        let corner = corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| format!("{}: no corner {name}", limits.display()))?;
        let corner = Corner::new(corner).map_err(|error| error.to_string())?;
        let tables = Tables::load(Path::new("tables"), name).map_err(|error| error.to_string())?;
        let candidates: [(&'static str, Predictor); 2] = [
            ("inverting", amplifier::inverting::predict),
            ("series", amplifier::series::predict),
        ];
        for (loop_name, predict) in candidates {
            let prediction = load_cells(loop_name)
                .and_then(|cells| {
                    predict(
                        &corner,
                        &tables,
                        &cells,
                        &conditions(kernel_pole, switch_ohms),
                    )
                })
                .map_err(|error| format!("{loop_name} at {name}: {error}"))?;
            figures.extend(
                prediction
                    .figures
                    .into_iter()
                    .map(|(figure, value)| Figure {
                        loop_name,
                        corner: name,
                        name: figure,
                        value,
                    }),
            );
        }
    }
    Ok(figures)
}

// Put the emitted cells' figures beside the study's, compare predictions
// with the simulated figures when a file of them is given, or print every
// figure and refuse one that could not be worked out
fn report(figures: &[Figure]) -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) == Some("--emitted") {
        let table = match &arguments[1..] {
            [study, emitted, cpu] => read_simulated(study).and_then(|study| {
                let emitted = read_simulated(emitted)?;
                let timings = std::fs::read_to_string(cpu)
                    .map_err(|error| format!("{cpu}: {error}"))
                    .and_then(|text| {
                        parse_timings(&text).map_err(|error| format!("{cpu}: {error}"))
                    })?;
                emitted_comparison(&study, &emitted, &timings)
            }),
            _ => Err("--emitted takes STUDY_FIGURES EMITTED_FIGURES CPU_TIMES".to_string()),
        };
        return match table {
            Ok(table) => {
                print!("{table}");
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("amplifier_study: {error}");
                ExitCode::FAILURE
            }
        };
    }

    if let Some(path) = arguments.first() {
        let table = read_simulated(path).and_then(|simulated| comparison(figures, &simulated));
        return match table {
            Ok(table) => {
                print!("{table}");
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("amplifier_study: {error}");
                ExitCode::FAILURE
            }
        };
    }

    let mut unworked = 0;
    for figure in figures {
        println!(
            "{} {} {} {:.4}",
            figure.loop_name, figure.corner, figure.name, figure.value
        );
        if !figure.value.is_finite() {
            unworked += 1;
        }
    }
    if unworked > 0 {
        eprintln!("amplifier_study: {unworked} figures could not be worked out");
        return ExitCode::FAILURE;
    }
    ExitCode::SUCCESS
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_and_empty_figure_files_are_refused() {
        assert!(Simulated::parse("series op tt current_ma 1.04\n").is_ok());
        let garbled =
            Simulated::parse("series op tt current_ma 1.04\nseries op tt gain_db twelve\n");
        assert!(garbled.unwrap_err().starts_with("line 2"));
        assert!(Simulated::parse("series op tt current_ma\n").is_err());
        assert!(Simulated::parse("series op tt current_ma nan\n").is_err());
        assert!(Simulated::parse("").is_err());
    }

    #[test]
    fn least_of_two_margins_in_both_orders() {
        let row = &ROWS[9];
        for (zero, swing) in [(111.0, 48.5), (48.5, 111.0)] {
            let simulated = Simulated::parse(&format!(
                "series op tt headroom_mv {zero}\nseries op tt swing_headroom_mv {swing}\n"
            ))
            .unwrap();
            assert_eq!(
                simulated_value(&simulated, "series", "tt", row).unwrap(),
                48.5
            );
        }
    }

    #[test]
    fn saturation_table_needs_both_voltages_at_every_corner() {
        let mut lines = String::new();
        for corner in ["tt", "ss_hot", "ff_cold"] {
            lines.push_str(&format!(
                "series op {corner} vds_xtp_v 0.44\nseries op {corner} vdsat_xtp_v 0.19\n"
            ));
        }
        let complete = Simulated::parse(&lines).unwrap();
        assert!(saturation(&complete, "series")
            .unwrap()
            .contains("0.440 / 0.190"));
        let short =
            Simulated::parse(&lines.replace("series op ff_cold vdsat_xtp_v 0.19\n", "")).unwrap();
        assert!(saturation(&short, "series")
            .unwrap_err()
            .contains("ff_cold"));
        assert!(saturation(&complete, "inverting").is_err());
    }

    #[test]
    fn loss_is_a_failed_limit_or_a_tenth_of_the_room() {
        let margin = Bound::Min(0.0);
        assert!(margin.lost(118.9, 95.6));
        assert!(!margin.lost(75.6, 74.5));
        assert!(margin.lost(10.0, -1.0));
        assert!(!margin.lost(75.6, 120.0));
        let current = Bound::Max(1.2);
        assert!(current.lost(1.04, 1.18));
        assert!(!current.lost(1.04, 1.03));
        let gain = Bound::Range(10.0, 16.0);
        assert!(!gain.lost(13.16, 13.19));
        assert!(gain.lost(13.0, 15.0));
        assert!(gain.lost(13.0, 9.5));
        let noise = Bound::Max(6.5);
        assert!(!noise.lost(18.0, 17.7));
        assert!(noise.lost(18.0, 20.0));
        assert!(!Bound::Unbounded.lost(1.36, 2.0));
    }

    #[test]
    fn timings_are_read_and_garbled_lines_refused() {
        let timings = parse_timings("op 2.148 0.129 1.527\ntones 3.375 0.177 1.599\n").unwrap();
        assert_eq!(timings.len(), 2);
        assert_eq!(timings[1].bench, "tones");
        assert!((timings[0].user + timings[0].system - 2.277).abs() < 1e-12);
        assert!(parse_timings("op 2.148 0.129\n")
            .unwrap_err()
            .starts_with("line 1"));
        assert!(parse_timings("op 2.1 0.1 1.5\nop two 0.1 1.5\n")
            .unwrap_err()
            .starts_with("line 2"));
        assert!(parse_timings("op -2.1 0.1 1.5\n").is_err());
        assert!(parse_timings("").is_err());
    }

    #[test]
    fn emitted_table_marks_lost_corners_and_times_each_bench() {
        let mut study = String::new();
        let mut emitted = String::new();
        for corner in ["tt", "ss_hot", "ff_cold"] {
            for row in &ROWS {
                if row.tt_only && corner != "tt" {
                    continue;
                }
                for (bench, name) in row.simulated {
                    study.push_str(&format!("series {bench} {corner} {name} 1.0\n"));
                    let value = if *name == "current_ma" && corner == "ss_hot" {
                        1.19
                    } else {
                        1.0
                    };
                    emitted.push_str(&format!("emitted {bench} {corner} {name} {value}\n"));
                }
            }
        }
        let study = Simulated::parse(&study).unwrap();
        let emitted = Simulated::parse(&emitted).unwrap();
        let timings = parse_timings("op 2.0 0.5 1.5\nstatic_noise 1.0 0.1 1.0\n").unwrap();
        let text = emitted_comparison(&study, &emitted, &timings).unwrap();
        assert!(text.starts_with(".. Generated by make study-emitted"));
        assert!(text.contains("     - 1.00 / 1.19\n     - 1.00 / 1.00\n     - ss_hot\n"));
        assert!(text.contains("   * - ``op``\n     - all three\n     - 2.5\n     - 1.5\n"));
        assert!(text.contains("   * - ``static_noise``\n     - tt\n"));
        let untimed = parse_timings("two_tone 1.0 0.1 1.0\n").unwrap();
        assert!(emitted_comparison(&study, &emitted, &untimed).is_err());
        let short = Simulated::parse("emitted op tt current_ma 1.0\n").unwrap();
        assert!(emitted_comparison(&study, &short, &timings).is_err());
    }

    #[test]
    fn missing_simulated_figure_is_refused() {
        let simulated = Simulated::parse("series op tt current_ma 1.04\n").unwrap();
        let error = simulated_value(&simulated, "series", "tt", &ROWS[0]).unwrap_err();
        assert!(error.contains("gain_db"));
        let none = Simulated::parse("series op tt current_ma 1.04\n").unwrap();
        assert!(simulated_value(&none, "series", "tt", &ROWS[9]).is_err());
    }
}
