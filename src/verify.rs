// Prediction proof

use std::fmt;
use std::path::{Path, PathBuf};

use crate::ngspice::{self, Figures, SimError};
use crate::sizing::Sizing;
use crate::spec::{Spec, SpecError};
use crate::sweep::{self, Corner};

/// Largest error of a judged prediction, over the simulated figure.
pub const TOLERANCE: f64 = 0.2;

/// The bench, written into every corner's run after its header.
pub const DECK: &str = include_str!("../verify/amplifier.sp");

/// Cells the bench instantiates, subcells first.
pub const CELLS: [&str; 4] = ["if_ota", "if_cmfb", "if_feedback", "if_amp"];

/// Devices whose gm is compared: the input pair and the second stage.
pub const DEVICES: [&str; 6] = ["xip", "xin", "xdp", "xdn", "xop", "xon"];

/// Corner of the gm and unity-gain proof, and of the bandwidth proof.
pub const TYPICAL: &str = "tt";
pub const SLOW: &str = "ss_hot";

#[derive(Debug)]
pub enum VerifyError {
    /// A sizing, spec, limits file, view or model library that cannot be read.
    Input(String),
    /// A run that failed or printed no figure that the proof needs.
    Run { corner: String, error: SimError },
}

impl fmt::Display for VerifyError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            VerifyError::Input(message) => f.write_str(message),
            VerifyError::Run { corner, error } => write!(f, "corner {corner}: {error}"),
        }
    }
}

impl std::error::Error for VerifyError {}

impl From<SpecError> for VerifyError {
    fn from(error: SpecError) -> VerifyError {
        VerifyError::Input(error.to_string())
    }
}

/// One predicted figure beside its simulated value.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub corner: String,
    pub figure: String,
    pub predicted: f64,
    pub simulated: f64,
    /// Whether the pair gates the proof or is only printed.
    pub judged: bool,
}

impl Pair {
    /// Prediction less simulation, over the simulation.
    pub fn error(&self) -> f64 {
        (self.predicted - self.simulated) / self.simulated
    }

    pub fn holds(&self) -> bool {
        self.error().abs() <= TOLERANCE
    }
}

/// What the bench is fed apart from the corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub vcm: f64,
    pub bias_current: f64,
    pub source_level: f64,
    pub load: f64,
}

/// The kit's model files for one corner, as signoff reads them.
pub fn corner_header(models: &Path, corner: &Corner) -> Result<String, VerifyError> {
    let level = |value: &Option<String>, what: &str| match value.as_deref() {
        None => Ok(("nom", "typical")),
        Some("high") => Ok(("high", "high")),
        Some("low") => Ok(("low", "low")),
        Some(other) => Err(VerifyError::Input(format!(
            "corner {}: {what} level \"{other}\" is not high or low",
            corner.name
        ))),
    };
    let (res, res_file) = level(&corner.res, "resistor")?;
    let (cap, cap_file) = level(&corner.cap, "capacitor")?;
    let process = &corner.process;

    let mut text = format!(
        "* verify at {}: {process}, {} V, {} C, res {res}, cap {cap}\n",
        corner.name, corner.vdd, corner.temp
    );
    for switch in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0"] {
        text.push_str(&format!(".param {switch}\n"));
    }
    for factor in ["corner_factor", "process_mc_factor", "mismatch_factor"] {
        text.push_str(&format!(".param {factor}=1\n"));
    }
    let files = [
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{res}.spice"),
        format!("continuous/parameters_cap_{cap}.spice"),
        "continuous/models_global.spice".to_string(),
        "continuous/models_fet.spice".to_string(),
        "continuous/models_bjt.spice".to_string(),
        "continuous/models_diodes.spice".to_string(),
        "continuous/models_resistors.spice".to_string(),
        "continuous/models_capacitors.spice".to_string(),
        format!("corners/{process}.spice"),
        format!("corners/{process}/specialized_cells.spice"),
        format!("rescap/res_{res_file}__cap_{cap_file}.spice"),
        format!("rescap/res_{res_file}__cap_{cap_file}__lin.spice"),
    ];
    for file in files {
        let path = models.join(&file);
        if !path.is_file() {
            return Err(VerifyError::Input(format!(
                "corner {}: the kit has no {}",
                corner.name,
                path.display()
            )));
        }
        text.push_str(&format!(".include {}\n", path.display()));
    }
    text.push_str(&format!(".temp {}\n", corner.temp));
    Ok(text)
}

/// The whole deck of one corner.
pub fn deck(
    header: &str,
    corner: &Corner,
    stimulus: &Stimulus,
    kernel_pole: f64,
    views: &Path,
) -> String {
    let mut text = preamble(header, corner, stimulus, kernel_pole, views);

    // Drop the bench's own title line, the header holds one
    let body = DECK.split_once('\n').map(|(_, rest)| rest).unwrap_or(DECK);
    text.push_str(body);
    text
}

/// The header, the bench's parameters and the emitted cells, ahead of a
/// bench's body.
pub fn preamble(
    header: &str,
    corner: &Corner,
    stimulus: &Stimulus,
    kernel_pole: f64,
    views: &Path,
) -> String {
    let mut text = header.to_string();
    text.push_str(&format!(
        ".param vdd={} vcm={} ibias={} source_level={} load={}\n.csparam fkernel={}\n",
        corner.vdd,
        stimulus.vcm,
        stimulus.bias_current,
        stimulus.source_level,
        stimulus.load,
        kernel_pole
    ));
    for cell in CELLS {
        text.push_str(&format!(
            ".include {}\n",
            views.join("spice").join(format!("{cell}.spice")).display()
        ));
    }
    text
}

/// Every pair of predicted and simulated figures at one corner.
pub fn pairs(corner: &str, sizing: &Sizing, figures: &Figures) -> Result<Vec<Pair>, VerifyError> {
    let prediction = sizing
        .prediction
        .iter()
        .find(|prediction| prediction.corner == corner)
        .ok_or_else(|| {
            VerifyError::Input(format!("the sizing has no prediction at corner {corner}"))
        })?;
    let predicted = |name: &str| {
        prediction.figures.get(name).copied().ok_or_else(|| {
            VerifyError::Input(format!(
                "the sizing's prediction at {corner} has no figure {name}"
            ))
        })
    };
    let simulated = |name: &str| {
        figures.get(name).map_err(|error| VerifyError::Run {
            corner: corner.to_string(),
            error,
        })
    };
    let pair = |figure: &str, predicted: f64, simulated: f64, judged: bool| Pair {
        corner: corner.to_string(),
        figure: figure.to_string(),
        predicted,
        simulated,
        judged,
    };

    // Transconductance: every device from the sizing's table at tt, the
    // pair and driver from the corner's prediction elsewhere
    let mut pairs = Vec::new();
    for device in DEVICES {
        let figure = format!("gm_{device}_ms");
        let value = if corner == TYPICAL {
            let transistor = sizing
                .amplifier
                .transistor
                .iter()
                .find(|transistor| transistor.cell == "if_ota" && transistor.name == device)
                .ok_or_else(|| {
                    VerifyError::Input(format!("the sizing has no transistor if_ota.{device}"))
                })?;
            Some(transistor.gm.0 * 1e3)
        } else {
            match device {
                "xip" | "xin" => Some(predicted("gm_pair_ms")?),
                "xdp" | "xdn" => Some(predicted("gm_driver_ms")?),
                _ => None,
            }
        };
        if let Some(value) = value {
            pairs.push(pair(&figure, value, simulated(&figure)?, corner == TYPICAL));
        }
    }

    // Unity gain, bandwidths and levels
    for (figure, judged) in [
        ("unity_mhz", corner == TYPICAL),
        ("amp_bw_mhz", false),
        ("bw_mhz", corner == SLOW),
        ("amp_gain_db", false),
        ("current_ma", false),
        ("input_cm_v", false),
        ("tail_ua", false),
        ("cmc_v", false),
        ("error_tail_margin_mv", false),
    ] {
        pairs.push(pair(figure, predicted(figure)?, simulated(figure)?, judged));
    }

    // Current that if_ota sources into if_cmfb, from the table at tt
    if corner == TYPICAL {
        let source = sizing
            .amplifier
            .transistor
            .iter()
            .find(|transistor| transistor.cell == "if_ota" && transistor.name == "xpcm")
            .ok_or_else(|| {
                VerifyError::Input("the sizing has no transistor if_ota.xpcm".to_string())
            })?;
        let figure = "ibias_cm_ua";
        pairs.push(pair(
            figure,
            source.current.0 * 1e6,
            simulated(figure)?,
            false,
        ));
    }
    Ok(pairs)
}

/// The table of every pair, and a last line with the verdict.
pub fn report(pairs: &[Pair]) -> String {
    let mut text = format!(
        "{:<8} {:<20} {:>11} {:>11} {:>8}  {}\n",
        "corner", "figure", "predicted", "simulated", "error", "judged"
    );
    for pair in pairs {
        let verdict = match (pair.judged, pair.holds()) {
            (false, _) => "shown",
            (true, true) => "holds",
            (true, false) => "FAILS",
        };
        text.push_str(&format!(
            "{:<8} {:<20} {:>11.4} {:>11.4} {:>+7.1}%  {verdict}\n",
            pair.corner,
            pair.figure,
            pair.predicted,
            pair.simulated,
            100.0 * pair.error()
        ));
    }
    let judged = pairs.iter().filter(|pair| pair.judged).count();
    let failing: Vec<String> = pairs
        .iter()
        .filter(|pair| pair.judged && !pair.holds())
        .map(|pair| format!("{}.{}", pair.corner, pair.figure))
        .collect();
    if judged == 0 {
        text.push_str("VERIFY FAIL: no pair was judged\n");
    } else if failing.is_empty() {
        text.push_str(&format!(
            "VERIFY PASS: {judged} judged pairs within {:.0} %\n",
            100.0 * TOLERANCE
        ));
    } else {
        text.push_str(&format!(
            "VERIFY FAIL: {} of {judged} judged pairs outside {:.0} %: {}\n",
            failing.len(),
            100.0 * TOLERANCE,
            failing.join(", ")
        ));
    }
    text
}

/// Whether every judged pair holds, and at least one was judged.
pub fn passes(pairs: &[Pair]) -> bool {
    pairs.iter().any(|pair| pair.judged) && pairs.iter().all(|pair| !pair.judged || pair.holds())
}

/// Where the proof runs and what it reads.
pub struct Setup {
    pub dir: PathBuf,
    pub limits: PathBuf,
    pub models: PathBuf,
    pub program: String,
}

/// Run the bench at every corner of the limits file and pair its figures
/// with the sizing's predictions.
pub fn run(setup: &Setup) -> Result<Vec<Pair>, VerifyError> {
    let sizing = Sizing::load(&setup.dir.join("sizing.toml"))?;
    let spec = Spec::load(Path::new(&sizing.spec))?;
    let corners = sweep::read_corners(&setup.limits)
        .map_err(|error| VerifyError::Input(error.to_string()))?;
    for name in [TYPICAL, SLOW] {
        if !corners.iter().any(|corner| corner.name == name) {
            return Err(VerifyError::Input(format!(
                "{}: no corner {name}, which the proof needs",
                setup.limits.display()
            )));
        }
    }
    for cell in CELLS {
        let path = setup.dir.join("spice").join(format!("{cell}.spice"));
        if !path.is_file() {
            return Err(VerifyError::Input(format!(
                "{} does not exist; run algorn emit --spice first",
                path.display()
            )));
        }
    }
    let views = std::path::absolute(&setup.dir)
        .map_err(|error| VerifyError::Input(format!("{}: {error}", setup.dir.display())))?;
    let stimulus = Stimulus {
        vcm: sizing.amplifier.vcm.0,
        bias_current: spec.slice.bias_current.0,
        source_level: spec.slice.source_level.0,
        load: spec.slice.load.0,
    };

    let mut pairs = Vec::new();
    for corner in &corners {
        let prediction = sizing
            .prediction
            .iter()
            .find(|prediction| prediction.corner == corner.name)
            .ok_or_else(|| {
                VerifyError::Input(format!("the sizing has no prediction at {}", corner.name))
            })?;
        let kernel_pole = prediction
            .figures
            .get("kernel_pole_mhz")
            .copied()
            .ok_or_else(|| {
                VerifyError::Input(format!(
                    "the sizing's prediction at {} has no kernel_pole_mhz",
                    corner.name
                ))
            })?
            * 1e6;
        let header = corner_header(&setup.models, corner)?;
        let text = deck(&header, corner, &stimulus, kernel_pole, &views);
        let folder = setup.dir.join("verify").join(&corner.name);
        println!("verify: {} at {}", folder.display(), corner.name);
        let figures =
            ngspice::run(&setup.program, &text, &folder).map_err(|error| VerifyError::Run {
                corner: corner.name.clone(),
                error,
            })?;
        pairs.extend(self::pairs(&corner.name, &sizing, &figures)?);
    }
    Ok(pairs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    fn pair(predicted: f64, simulated: f64, judged: bool) -> Pair {
        Pair {
            corner: "tt".to_string(),
            figure: "gm_xip_ms".to_string(),
            predicted,
            simulated,
            judged,
        }
    }

    #[test]
    fn the_tolerance_holds_on_both_sides() {
        for (predicted, holds) in [(1.199, true), (1.201, false), (0.801, true), (0.799, false)] {
            assert_eq!(pair(predicted, 1.0, true).holds(), holds, "{predicted}");
        }

        // The error is taken over the simulated figure, in either order
        assert!((pair(2.0, 1.0, true).error() - 1.0).abs() < 1e-12);
        assert!((pair(1.0, 2.0, true).error() + 0.5).abs() < 1e-12);
        assert!(!pair(2.0, 1.0, true).holds());
        assert!(!pair(1.0, 2.0, true).holds());
    }

    #[test]
    fn only_judged_pairs_gate_and_one_must_be_judged() {
        assert!(!passes(&[]));
        assert!(!passes(&[pair(2.0, 1.0, false)]));
        assert!(passes(&[pair(1.1, 1.0, true), pair(2.0, 1.0, false)]));
        assert!(!passes(&[pair(1.1, 1.0, true), pair(2.0, 1.0, true)]));
        assert!(!passes(&[pair(2.0, 1.0, true), pair(1.1, 1.0, true)]));

        let text = report(&[pair(1.1, 1.0, true), pair(1.0, 2.0, true)]);
        assert!(text.contains(" -50.0%  FAILS\n"), "{text}");
        assert!(text.ends_with("VERIFY FAIL: 1 of 2 judged pairs outside 20 %: tt.gm_xip_ms\n"));
        let text = report(&[pair(1.1, 1.0, true), pair(2.0, 1.0, false)]);
        assert!(text.contains(" +100.0%  shown\n"), "{text}");
        assert!(
            text.ends_with("VERIFY PASS: 1 judged pairs within 20 %\n"),
            "{text}"
        );
        assert!(report(&[]).ends_with("VERIFY FAIL: no pair was judged\n"));
    }

    fn sizing() -> Sizing {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml");
        Sizing::load(&path).unwrap()
    }

    // Every figure the bench prints, at the predicted values
    fn printed(sizing: &Sizing, corner: &str) -> String {
        let prediction = sizing
            .prediction
            .iter()
            .find(|p| p.corner == corner)
            .unwrap();
        let mut text = String::new();
        for device in DEVICES {
            text.push_str(&format!("gm_{device}_ms = 1.5\n"));
        }
        text.push_str("ibias_cm_ua = 10\n");
        for figure in [
            "unity_mhz",
            "amp_bw_mhz",
            "bw_mhz",
            "amp_gain_db",
            "current_ma",
            "input_cm_v",
            "tail_ua",
            "cmc_v",
            "error_tail_margin_mv",
        ] {
            text.push_str(&format!("{figure} = {}\n", prediction.figures[figure]));
        }
        text
    }

    // Pairs of a corner at the printed figures, and the names of the judged ones
    fn judged_at(sizing: &Sizing, corner: &str) -> (Vec<Pair>, Vec<String>) {
        let figures = Figures::parse(&printed(sizing, corner)).unwrap();
        let pairs = pairs(corner, sizing, &figures).unwrap();
        let judged = pairs
            .iter()
            .filter(|pair| pair.judged)
            .map(|pair| pair.figure.clone())
            .collect();
        (pairs, judged)
    }

    #[test]
    fn pairs_are_judged_at_their_own_corner() {
        let sizing = sizing();
        let (typical, judged) = judged_at(&sizing, TYPICAL);
        assert_eq!(
            judged,
            [
                "gm_xip_ms",
                "gm_xin_ms",
                "gm_xdp_ms",
                "gm_xdn_ms",
                "gm_xop_ms",
                "gm_xon_ms",
                "unity_mhz"
            ]
        );
        let xip = typical.iter().find(|p| p.figure == "gm_xip_ms").unwrap();
        assert!((xip.predicted - 2.06002).abs() < 1e-9);
        assert_eq!(xip.simulated, 1.5);

        let (slow, judged) = judged_at(&sizing, SLOW);
        assert_eq!(judged, ["bw_mhz"]);
        let xip = slow.iter().find(|p| p.figure == "gm_xip_ms").unwrap();
        assert!((xip.predicted - 2.04831).abs() < 1e-9);
        assert!(!slow.iter().any(|p| p.figure == "gm_xop_ms"));
    }

    #[test]
    fn a_figure_not_printed_or_not_predicted_fails() {
        let sizing = sizing();
        let text = printed(&sizing, TYPICAL).replace("unity_mhz = ", "unity = ");
        let error = pairs(TYPICAL, &sizing, &Figures::parse(&text).unwrap()).unwrap_err();
        assert!(error.to_string().contains("no figure unity_mhz"), "{error}");

        let garbled = printed(&sizing, TYPICAL).replace("gm_xip_ms = 1.5", "gm_xip_ms = 1.5 mS");
        assert!(Figures::parse(&garbled).is_err());

        let figures = Figures::parse(&printed(&sizing, TYPICAL)).unwrap();
        let error = pairs("nocorner", &sizing, &figures).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("no prediction at corner nocorner"),
            "{error}"
        );

        let mut lacking = sizing.clone();
        lacking.prediction[0].figures.remove("amp_bw_mhz");
        let error = pairs(TYPICAL, &lacking, &figures).unwrap_err();
        assert!(
            error.to_string().contains("has no figure amp_bw_mhz"),
            "{error}"
        );

        let mut lacking = sizing.clone();
        lacking
            .amplifier
            .transistor
            .retain(|device| device.name != "xdn");
        let error = pairs(TYPICAL, &lacking, &figures).unwrap_err();
        assert!(error.to_string().contains("if_ota.xdn"), "{error}");
    }

    fn corner(res: Option<&str>) -> Corner {
        Corner {
            name: "ss_hot".to_string(),
            process: "ss".to_string(),
            vdd: 1.62,
            temp: 125.0,
            res: res.map(str::to_string),
            cap: res.map(str::to_string),
        }
    }

    #[test]
    fn the_header_names_the_corner_files_and_refuses_what_is_missing() {
        let scratch = Scratch::new("verify-header");
        let error = corner_header(scratch.path(), &corner(Some("high"))).unwrap_err();
        assert!(
            error.to_string().contains("parameters_fet_ss.spice"),
            "{error}"
        );
        let error = corner_header(scratch.path(), &corner(Some("medium"))).unwrap_err();
        assert!(
            error.to_string().contains("\"medium\" is not high or low"),
            "{error}"
        );

        // A kit folder with every file the header names
        let models = scratch.join("combined");
        for file in [
            "continuous/parameters_fet_ss.spice",
            "continuous/parameters_res_high.spice",
            "continuous/parameters_cap_high.spice",
            "continuous/models_global.spice",
            "continuous/models_fet.spice",
            "continuous/models_bjt.spice",
            "continuous/models_diodes.spice",
            "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice",
            "corners/ss.spice",
            "corners/ss/specialized_cells.spice",
            "rescap/res_high__cap_high.spice",
            "rescap/res_high__cap_high__lin.spice",
        ] {
            let path = models.join(file);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, "").unwrap();
        }
        let header = corner_header(&models, &corner(Some("high"))).unwrap();
        assert!(
            header.contains("rescap/res_high__cap_high__lin.spice\n.temp 125\n"),
            "{header}"
        );
        assert!(corner_header(&models, &corner(None)).is_err());

        let stimulus = Stimulus {
            vcm: 0.91,
            bias_current: 20e-6,
            source_level: 0.25,
            load: 1e-12,
        };
        let text = deck(
            &header,
            &corner(Some("high")),
            &stimulus,
            36.5e6,
            Path::new("/views"),
        );
        assert!(
            text.contains(
                ".param vdd=1.62 vcm=0.91 ibias=0.00002 source_level=0.25 load=0.000000000001\n"
            ),
            "{text}"
        );
        assert!(text.contains(".csparam fkernel=36500000\n"));
        assert!(text.contains(".include /views/spice/if_amp.spice\n"));
        assert!(!text.contains("* amplifier: operating point"));
    }
}
