// Sizing file

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::spec::{read_file, read_toml, SpecError};
use crate::units::{Ampere, Farad, Metre, Ohm, Second, Siemens, UnitError, Volt};

/// Widest finger the project draws, well inside the top width bin of the
/// kit's nfet_01v8 and pfet_01v8, which runs from 7.01 to 1010 um.
pub const MAX_FINGER_WIDTH_NM: i64 = 100_000;
pub const MIN_FINGER_WIDTH_NM: i64 = 420;
pub const MIN_LENGTH_NM: i64 = 150;
pub const MAX_FINGERS: u32 = 64;

/// One mixer switch, drawn as `fingers` parallel gates of `finger_width_nm`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct SwitchSize {
    pub finger_width_nm: i64,
    pub length_nm: i64,
    pub fingers: u32,
}

impl SwitchSize {
    pub fn total_width_nm(&self) -> i64 {
        self.finger_width_nm * i64::from(self.fingers)
    }
}

/// What `algorn size` writes and `algorn emit` reads.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// The spec the sizing came from.
    pub spec: String,
    pub mixer: Mixer,
    pub bb_cap: Capacitors,
    pub amplifier: Amplifier,
    /// Predicted figures by corner.
    pub prediction: Vec<Prediction>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mixer {
    pub finger_width: Metre,
    pub length: Metre,
    pub fingers: u32,
    /// Elmore delay of one finger's poly, contacted at both ends.
    pub gate_delay: Second,
    /// Predicted on-resistance of one switch after extraction, by corner.
    pub ron: BTreeMap<String, Ohm>,
}

/// One baseband capacitor as an array of cap_mim_m3_1 units.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub unit_width: Metre,
    pub unit_length: Metre,
    pub units: u32,
    /// Capacitance of the array at the typical corner.
    pub capacitance: Farad,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Amplifier {
    pub vcm: Volt,
    /// Dummy fingers at the ends of the matched arrays of one amplifier.
    pub dummies: u32,
    pub transistor: Vec<Transistor>,
    pub resistor: Vec<Passive>,
    pub capacitor: Vec<Passive>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Transistor {
    pub cell: String,
    pub name: String,
    pub model: String,
    pub length: Metre,
    pub finger_width: Metre,
    pub fingers: u32,
    /// Drain current and transconductance at the typical corner.
    pub current: Ampere,
    pub gm: Siemens,
}

/// A res_high_po or cap_mim_m3_1 of `units` equal parts in parallel.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Passive {
    pub cell: String,
    pub name: String,
    pub model: String,
    pub width: Metre,
    pub length: Metre,
    pub units: u32,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: String,
    pub figures: BTreeMap<String, f64>,
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing, SpecError> {
        Sizing::parse(&read_file(path)?, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Sizing, SpecError> {
        let sizing: Sizing = read_toml(text, path)?;
        sizing
            .switch()
            .map_err(|(field, message)| SpecError::Refused {
                path: path.to_path_buf(),
                field: field.to_string(),
                message,
            })?;
        Ok(sizing)
    }

    /// The file's text, with a first line that names its generator.
    pub fn to_text(&self) -> String {
        let body = toml::to_string(self).expect("a sizing always writes as TOML");
        format!(
            "# Written by algorn size from {}; regenerate it rather than edit it\n\n{body}",
            self.spec
        )
    }

    /// The mixer switch, checked against the kit.
    pub fn switch(&self) -> Result<SwitchSize, (&'static str, String)> {
        let mixer = &self.mixer;
        finger_size(mixer.finger_width, mixer.length, mixer.fingers).map_err(|(field, message)| {
            let field = match field {
                "finger_width" => "mixer.finger_width",
                "length" => "mixer.length",
                _ => "mixer.fingers",
            };
            (field, message)
        })
    }
}

/// A transistor of `fingers` equal fingers, checked against what the project
/// draws. A refusal names the field: finger_width, length or fingers.
pub fn finger_size(
    finger_width: Metre,
    length: Metre,
    fingers: u32,
) -> Result<SwitchSize, (&'static str, String)> {
    let nanometres = |field: &'static str, value: Metre| {
        value
            .to_nm()
            .map_err(|error: UnitError| (field, error.to_string()))
    };
    let finger_width_nm = nanometres("finger_width", finger_width)?;
    let length_nm = nanometres("length", length)?;

    if finger_width_nm > MAX_FINGER_WIDTH_NM {
        return Err((
            "finger_width",
            format!(
                "{} is wider than {}, the widest finger the project draws",
                finger_width,
                Metre::from_nm(MAX_FINGER_WIDTH_NM)
            ),
        ));
    }
    if finger_width_nm < MIN_FINGER_WIDTH_NM {
        return Err((
            "finger_width",
            format!(
                "{} is narrower than the {} minimum",
                finger_width,
                Metre::from_nm(MIN_FINGER_WIDTH_NM)
            ),
        ));
    }
    if length_nm < MIN_LENGTH_NM {
        return Err((
            "length",
            format!(
                "{} is shorter than the {} minimum",
                length,
                Metre::from_nm(MIN_LENGTH_NM)
            ),
        ));
    }
    if fingers == 0 || fingers > MAX_FINGERS {
        return Err((
            "fingers",
            format!("{fingers} is outside 1 to {MAX_FINGERS}"),
        ));
    }
    Ok(SwitchSize {
        finger_width_nm,
        length_nm,
        fingers,
    })
}
