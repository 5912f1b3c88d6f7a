// Amplifier bench tables

use std::collections::BTreeMap;
use std::path::Path;
use std::process::ExitCode;

use algorn::sizing::Sizing;

const CORNERS: [&str; 3] = ["tt", "ss_hot", "ff_cold"];

/// A table row: the bench, its figure, the sizer's figure or none, the
/// words, the limit and the digits shown.
struct Row {
    bench: &'static str,
    figure: &'static str,
    predicted: Option<&'static str>,
    label: &'static str,
    limit: &'static str,
    digits: usize,
}

const fn row(
    bench: &'static str,
    figure: &'static str,
    predicted: Option<&'static str>,
    label: &'static str,
    limit: &'static str,
    digits: usize,
) -> Row {
    Row {
        bench,
        figure,
        predicted,
        label,
        limit,
        digits,
    }
}

const ROWS: [Row; 13] = [
    row(
        "loop_gain",
        "pm_deg",
        Some("pm_deg"),
        "phase margin (deg)",
        "at least 55",
        1,
    ),
    row(
        "loop_gain",
        "crossover_mhz",
        Some("crossover_mhz"),
        "crossover (MHz)",
        "",
        1,
    ),
    row(
        "loop_gain",
        "gain_1mhz_db",
        Some("gain_1mhz_db"),
        "loop gain at 1 MHz (dB)",
        "",
        1,
    ),
    row(
        "loop_gain",
        "gain_5mhz_db",
        Some("gain_5mhz_db"),
        "loop gain at 5 MHz (dB)",
        "at least 15, stretch",
        1,
    ),
    row(
        "loop_gain",
        "cm_pm_deg",
        Some("cm_pm_deg"),
        "common-mode margin (deg)",
        "at least 45",
        1,
    ),
    row(
        "loop_gain",
        "cm_pm_net_deg",
        Some("cm_pm_net_deg"),
        "network's common-mode margin (deg)",
        "",
        1,
    ),
    row(
        "loop_gain",
        "cm_pm_cmc_deg",
        Some("cm_pm_cmc_deg"),
        "margin at cmc (deg)",
        "",
        1,
    ),
    row(
        "loop_gain",
        "input_cm_v",
        Some("input_cm_v"),
        "OTA input common mode (V)",
        "within 20 mV of predicted",
        3,
    ),
    row(
        "loop_gain",
        "tail_ua",
        Some("tail_ua"),
        "tail current (uA)",
        "",
        0,
    ),
    row(
        "common_mode",
        "cm_zero_mv",
        Some("cm_zero_mv"),
        "common mode at zero input, no mismatch (mV)",
        "",
        2,
    ),
    row(
        "cm_step",
        "overshoot_pct",
        Some("overshoot_pct"),
        "overshoot after a 50 mV vcm step (%)",
        "at most 20",
        1,
    ),
    row("cm_step", "settle_ns", None, "settling to 2 % (ns)", "", 0),
    row(
        "startup",
        "out_cm_error_mv",
        Some("out_cm_error_mv"),
        "output common mode at 1.3 us (mV)",
        "at most 30",
        2,
    ),
];

/// Runs of each bench in sign-off, simulated time of one run in us, and the
/// plan's budget row for it.
const BENCHES: [(&str, u32, f64, &str); 4] = [
    ("loop_gain", 3, 0.0, "loop_gain, cm_step: 6 runs, 2 CPU-min"),
    ("common_mode", 90, 0.0, "common_mode: 90 runs, 2 CPU-min"),
    ("cm_step", 3, 0.6, "loop_gain, cm_step: 6 runs, 2 CPU-min"),
    ("startup", 3, 1.3, "startup, supply: 6 runs, 2 CPU-min"),
];

type Figures = BTreeMap<(String, String, String), f64>;

/// A finite number; nan and inf parse as f64 but are no figure.
fn finite(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// Read lines of BENCH CORNER FIGURE VALUE.
fn parse_figures(text: &str) -> Result<Figures, String> {
    let mut figures = Figures::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [bench, corner, figure, value] = fields[..] else {
            return Err(format!(
                "line {}: {line:?} is not BENCH CORNER FIGURE VALUE",
                number + 1
            ));
        };
        let value = finite(value)
            .ok_or_else(|| format!("line {}: {value:?} is not a number", number + 1))?;
        figures.insert((bench.into(), corner.into(), figure.into()), value);
    }
    Ok(figures)
}

/// The largest value of each corner's samples in sign-off's values.csv.
fn parse_samples(text: &str, row_name: &str) -> Result<BTreeMap<String, (f64, usize)>, String> {
    let mut worst: BTreeMap<String, (f64, usize)> = BTreeMap::new();
    let mut lines = text.lines();
    if lines.next() != Some("row,where,value,unit,netlist") {
        return Err("the first line is not row,where,value,unit,netlist".into());
    }
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [row, place, value, _, _] = fields[..] else {
            return Err(format!("{line:?} has not five fields"));
        };
        if row != row_name {
            continue;
        }
        let corner = place
            .split_once(" sample ")
            .map(|(corner, _)| corner)
            .ok_or_else(|| format!("{line:?} names no sample"))?;
        let value = finite(value).ok_or_else(|| format!("{line:?}: {value:?} is not a number"))?;
        let entry = worst.entry(corner.to_string()).or_insert((f64::MIN, 0));
        entry.0 = entry.0.max(value);
        entry.1 += 1;
    }
    Ok(worst)
}

/// Lines of BENCH USER_S SYSTEM_S TRANSIENT_S.
fn parse_timings(text: &str) -> Result<BTreeMap<String, (f64, f64)>, String> {
    let mut timings = BTreeMap::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let numbers: Option<Vec<f64>> = fields
            .iter()
            .skip(1)
            .map(|field| finite(field).filter(|seconds| *seconds >= 0.0))
            .collect();
        match (fields.first(), numbers) {
            (Some(bench), Some(numbers)) if numbers.len() == 3 => {
                timings.insert(bench.to_string(), (numbers[0] + numbers[1], numbers[2]));
            }
            _ => return Err(format!("{line:?} is not BENCH USER SYSTEM TRANSIENT")),
        }
    }
    Ok(timings)
}

fn cell(text: &str) -> String {
    format!("     - {text}\n")
}

fn tables(
    sizing: &Sizing,
    figures: &Figures,
    samples: &BTreeMap<String, (f64, usize)>,
    timings: &BTreeMap<String, (f64, f64)>,
) -> Result<String, String> {
    let predicted = |corner: &str, name: &str| -> Result<f64, String> {
        sizing
            .prediction
            .iter()
            .find(|prediction| prediction.corner == corner)
            .and_then(|prediction| prediction.figures.get(name).copied())
            .ok_or_else(|| format!("the sizing predicts no {name} at {corner}"))
    };
    let simulated = |bench: &str, corner: &str, name: &str| -> Result<f64, String> {
        figures
            .get(&(bench.into(), corner.into(), name.into()))
            .copied()
            .ok_or_else(|| format!("{bench} printed no {name} at {corner}"))
    };

    // Figures beside the predictions
    let mut text = String::from(
        ".. Generated by make bench-figures (tools/bench_figures.sh, then cargo run\n   \
         --release --example bench_table) from the sizing in build/views; do not edit.\n\n\
         .. list-table:: Amplifier benches on the schematics, simulated / predicted\n   \
         :header-rows: 1\n\n   * - Figure\n     - Bench\n     - Limit\n",
    );
    for corner in CORNERS {
        text.push_str(&cell(corner));
    }
    for row in &ROWS {
        text.push_str(&format!("   * - {}\n", row.label));
        text.push_str(&cell(row.bench));
        text.push_str(&cell(row.limit));
        for corner in CORNERS {
            let value = simulated(row.bench, corner, row.figure)?;
            let shown = match row.predicted {
                Some(name) => format!(
                    "{value:.digits$} / {:.digits$}",
                    predicted(corner, name)?,
                    digits = row.digits
                ),
                None => format!("{value:.digits$}", digits = row.digits),
            };
            text.push_str(&cell(&shown));
        }
    }

    // Worst of the samples
    text.push_str(&format!(
        "   * - common-mode error, worst of 30 samples (mV)\n{}{}",
        cell("common_mode"),
        cell("at most 30")
    ));
    for corner in CORNERS {
        let (worst, count) = samples
            .get(corner)
            .ok_or_else(|| format!("no cm_error sample at {corner}"))?;
        if *count != 30 {
            return Err(format!("{count} cm_error samples at {corner}, not 30"));
        }
        text.push_str(&cell(&format!(
            "{worst:.2} / {:.2}",
            predicted(corner, "cm_error_mv")?
        )));
    }

    // CPU time of one run
    text.push_str(
        "\n.. list-table:: CPU time of one run at tt on the schematics\n   :header-rows: 1\n\n   \
         * - Bench\n     - CPU-s a run\n     - CPU-s per simulated us\n     - Runs in sign-off\n     \
         - CPU-min in sign-off\n     - Plan's budget row\n",
    );
    for (bench, runs, simulated_us, budget) in BENCHES {
        let (cpu, transient) = timings
            .get(bench)
            .ok_or_else(|| format!("no CPU time of {bench}"))?;
        let rate = if simulated_us > 0.0 {
            if *transient <= 0.0 {
                return Err(format!("{bench} ran no transient"));
            }
            format!("{:.2}", transient / simulated_us)
        } else {
            "no transient".to_string()
        };
        text.push_str(&format!("   * - {bench}\n"));
        text.push_str(&cell(&format!("{cpu:.2}")));
        text.push_str(&cell(&rate));
        text.push_str(&cell(&runs.to_string()));
        text.push_str(&cell(&format!("{:.2}", cpu * f64::from(runs) / 60.0)));
        text.push_str(&cell(budget));
    }
    Ok(text)
}

fn run(arguments: &[String]) -> Result<String, String> {
    let [sizing, figures, samples, timings] = arguments else {
        return Err("takes SIZING FIGURES SAMPLES_CSV CPU_TIMES".into());
    };
    let read =
        |path: &str| std::fs::read_to_string(path).map_err(|error| format!("{path}: {error}"));
    let sizing = Sizing::load(Path::new(sizing)).map_err(|error| error.to_string())?;
    let figures = parse_figures(&read(figures)?).map_err(|error| format!("{figures}: {error}"))?;
    let samples = parse_samples(&read(samples)?, "cm_error")
        .map_err(|error| format!("{samples}: {error}"))?;
    let timings = parse_timings(&read(timings)?).map_err(|error| format!("{timings}: {error}"))?;
    tables(&sizing, &figures, &samples, &timings)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("bench_table: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_lines_are_refused() {
        assert!(parse_figures("loop_gain tt pm_deg 85.6\n").is_ok());
        assert!(parse_figures("loop_gain tt pm_deg\n").is_err());
        assert!(parse_figures("loop_gain tt pm_deg eighty\n").is_err());
        assert!(parse_timings("startup 4.1 0.05\n").is_err());
        assert!(parse_timings("startup 4.1 -0.05 1.6\n").is_err());
        assert!(parse_figures("loop_gain tt pm_deg nan\n").is_err());
        assert!(parse_figures("loop_gain tt pm_deg inf\n").is_err());
        assert!(parse_samples("row,where\n", "cm_error").is_err());
        assert!(parse_samples(
            "row,where,value,unit,netlist\ncm_error,tt sample 1,NaN,mV,schematic\n",
            "cm_error"
        )
        .is_err());
        assert!(parse_samples(
            "row,where,value,unit,netlist\ncm_error,tt,1,mV,schematic\n",
            "cm_error"
        )
        .is_err());
    }

    #[test]
    fn worst_sample_is_the_largest_in_either_order() {
        let header = "row,where,value,unit,netlist\n";
        for values in [[1.5, 9.25], [9.25, 1.5]] {
            let text = format!(
                "{header}cm_error,tt sample 1,{},mV,schematic\ncm_error,tt sample 2,{},mV,schematic\n\
                 cm_error,ss_hot sample 1,0.5,mV,schematic\nother,tt sample 3,50,mV,schematic\n",
                values[0], values[1]
            );
            let worst = parse_samples(&text, "cm_error").unwrap();
            assert_eq!(worst["tt"], (9.25, 2));
            assert_eq!(worst["ss_hot"], (0.5, 1));
        }
    }

    #[test]
    fn a_missing_figure_or_sample_fails() {
        let sizing = Sizing::load(Path::new(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/tests/cases/sizing.toml"
        )))
        .unwrap();

        // Every figure of every row at every corner
        let mut figures = Figures::new();
        for row in &ROWS {
            for corner in CORNERS {
                figures.insert((row.bench.into(), corner.into(), row.figure.into()), 1.0);
            }
        }
        let samples: BTreeMap<String, (f64, usize)> = CORNERS
            .iter()
            .map(|corner| (corner.to_string(), (2.0, 30)))
            .collect();
        let timings: BTreeMap<String, (f64, f64)> = BENCHES
            .iter()
            .map(|(bench, ..)| (bench.to_string(), (1.0, 0.5)))
            .collect();
        let text = tables(&sizing, &figures, &samples, &timings).unwrap();
        println!("{text}");
        assert!(
            text.contains("     - 1.0 / 85.8\n"),
            "ff_cold pm_deg beside its prediction"
        );

        // Take one away at a time
        let mut fewer = figures.clone();
        fewer.remove(&("startup".into(), "ss_hot".into(), "out_cm_error_mv".into()));
        assert!(tables(&sizing, &fewer, &samples, &timings)
            .unwrap_err()
            .contains("startup printed no out_cm_error_mv at ss_hot"));
        let mut short = samples.clone();
        short.insert("tt".into(), (2.0, 29));
        assert!(tables(&sizing, &figures, &short, &timings).is_err());
        let mut untimed = timings.clone();
        untimed.insert("startup".into(), (1.0, 0.0));
        assert!(tables(&sizing, &figures, &samples, &untimed)
            .unwrap_err()
            .contains("ran no transient"));
    }
}
