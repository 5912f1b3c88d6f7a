// Sizing specification

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::units::{
    parse, Ampere, Decibel, DecibelMilliwatt, Degree, Farad, Hertz, Ohm, Percent, Second,
    UnitError, Volt,
};

/// How a row's values read and print.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    Decibel,
    DecibelMilliwatt,
    Megahertz,
    Degree,
    Millivolt,
    Milliampere,
    Ohm,
    Percent,
}

impl Unit {
    /// The value of `text` in this unit's printed scale (MHz, mV, mA, ...).
    fn read(self, text: &str) -> Result<f64, UnitError> {
        Ok(match self {
            Unit::Decibel => parse::<Decibel>(text)?.0,
            Unit::DecibelMilliwatt => parse::<DecibelMilliwatt>(text)?.0,
            Unit::Megahertz => parse::<Hertz>(text)?.0 / 1e6,
            Unit::Degree => parse::<Degree>(text)?.0,
            Unit::Millivolt => parse::<Volt>(text)?.0 * 1e3,
            Unit::Milliampere => parse::<Ampere>(text)?.0 * 1e3,
            Unit::Ohm => parse::<Ohm>(text)?.0,
            Unit::Percent => parse::<Percent>(text)?.0,
        })
    }

    pub fn symbol(self) -> &'static str {
        match self {
            Unit::Decibel => "dB",
            Unit::DecibelMilliwatt => "dBm",
            Unit::Megahertz => "MHz",
            Unit::Degree => "deg",
            Unit::Millivolt => "mV",
            Unit::Milliampere => "mA",
            Unit::Ohm => "ohm",
            Unit::Percent => "%",
        }
    }
}

/// Whether a row gates sign-off.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Class {
    /// A binding row of the locked specification, which every spec holds.
    Binding,
    /// A row the project added.
    Project,
    /// A stretch row, printed and never gating.
    Stretch,
}

/// A row the sizer predicts: its name in the limits files, its unit and class.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RowKind {
    pub name: &'static str,
    pub unit: Unit,
    pub class: Class,
}

const fn kind(name: &'static str, unit: Unit, class: Class) -> RowKind {
    RowKind { name, unit, class }
}

/// Every row the sizer can judge, in the order it prints them.
pub const ROWS: [RowKind; 13] = [
    kind("gain", Unit::Decibel, Class::Binding),
    kind("bandwidth", Unit::Megahertz, Class::Binding),
    kind("iip3", Unit::DecibelMilliwatt, Class::Binding),
    kind("phase_margin", Unit::Degree, Class::Binding),
    kind("cm_error", Unit::Millivolt, Class::Binding),
    kind("ota_current", Unit::Milliampere, Class::Binding),
    kind("switch_ron", Unit::Ohm, Class::Project),
    kind("mixer_loss", Unit::Decibel, Class::Project),
    kind("cm_loop_margin", Unit::Degree, Class::Project),
    kind("cm_step_overshoot", Unit::Percent, Class::Project),
    kind("startup", Unit::Millivolt, Class::Project),
    kind("loop_gain_5mhz", Unit::Decibel, Class::Stretch),
    kind("noise_figure", Unit::Decibel, Class::Stretch),
];

/// Rows of the limits files that no closed form of the sizer predicts.
pub const UNJUDGED_ROWS: [(&str, &str); 4] = [
    ("iq_mismatch", "I/Q mismatch comes from the slice's layout"),
    ("area", "the slice's area comes from its layout"),
    (
        "switch_ron_spread",
        "the spread of the switches comes from the mixer's layout",
    ),
    (
        "switch_ron_sizing",
        "it compares the sizer's own prediction with extraction",
    ),
];

/// One row of the spec with its bounds, in the unit of its kind.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub kind: RowKind,
    pub min: Option<f64>,
    pub max: Option<f64>,
    /// Stretch rows are printed and never refused.
    pub stretch: bool,
}

impl Row {
    pub fn name(&self) -> &'static str {
        self.kind.name
    }

    /// Whether `value` lies within the row's bounds.
    pub fn holds(&self, value: f64) -> bool {
        value.is_finite()
            && self.min.is_none_or(|min| value >= min)
            && self.max.is_none_or(|max| value <= max)
    }

    /// The bounds as the limits file gives them ("at least 10 MHz").
    pub fn limit(&self) -> String {
        let unit = self.kind.unit.symbol();
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max} {unit}"),
            (Some(min), None) => format!("at least {min} {unit}"),
            (None, Some(max)) => format!("at most {max} {unit}"),
            (None, None) => String::new(),
        }
    }
}

/// Source, LO and load of the slice.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Slice {
    pub supply: Volt,
    pub source_resistance: Ohm,
    pub source_level: Volt,
    pub duty: f64,
    pub lo_min: Hertz,
    pub lo_max: Hertz,
    pub lo_edge: Second,
    pub load: Farad,
    pub bias_current: Ampere,
}

impl Slice {
    /// Duty of the LO pulses at half swing, one edge less than the nominal.
    pub fn pulse_duty(&self, lo: Hertz) -> f64 {
        self.duty - self.lo_edge.0 * lo.0
    }
}

/// Design targets of the plan, inside the rows.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    /// Largest switch on-resistance at the slow corner after extraction.
    pub switch_ron: Ohm,
    /// Lowest kernel pole, at the corner of the largest capacitor.
    pub mixer_pole: Hertz,
    /// Gain from the source EMF to the IF output at 1 MHz.
    pub gain: Decibel,
    /// Swing of each output at the slow corner.
    pub swing: Volt,
    /// Saturation margin kept at the swing for offset.
    pub swing_margin: Volt,
    /// Current of one amplifier with its bias and network.
    pub amplifier_current: Ampere,
    pub loop_gain_1mhz: Decibel,
    /// Least margin of every loop at every corner.
    pub phase_margin: Degree,
}

/// Transistor fingers, dummies included.
#[derive(Debug, Clone, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub amplifier_fingers: u32,
    pub slice_fingers: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    /// The spec's rows in the order of [`ROWS`].
    pub rows: Vec<Row>,
    pub slice: Slice,
    pub targets: Targets,
    pub budget: Budget,
}

#[derive(Debug)]
pub enum SpecError {
    /// The file could not be read.
    Read {
        path: PathBuf,
        source: std::io::Error,
    },
    /// The file was read and its content is refused.
    Refused {
        path: PathBuf,
        field: String,
        message: String,
    },
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpecError::Read { path, source } => {
                write!(f, "{}: cannot read: {source}", path.display())
            }
            SpecError::Refused {
                path,
                field,
                message,
            } if field.is_empty() => write!(f, "{}: {message}", path.display()),
            SpecError::Refused {
                path,
                field,
                message,
            } => write!(f, "{}: {field}: {message}", path.display()),
        }
    }
}

impl std::error::Error for SpecError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            SpecError::Read { source, .. } => Some(source),
            SpecError::Refused { .. } => None,
        }
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    rows: BTreeMap<String, RowText>,
    slice: Slice,
    targets: Targets,
    budget: Budget,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RowText {
    min: Option<String>,
    max: Option<String>,
    #[serde(default)]
    stretch: bool,
}

/// The text of a spec or sizing file.
pub fn read_file(path: &Path) -> Result<String, SpecError> {
    std::fs::read_to_string(path).map_err(|source| SpecError::Read {
        path: path.to_path_buf(),
        source,
    })
}

/// Read a TOML file into `T`, naming the key path and line of a failure.
pub fn read_toml<T: serde::de::DeserializeOwned>(text: &str, path: &Path) -> Result<T, SpecError> {
    serde_path_to_error::deserialize(toml::Deserializer::new(text)).map_err(|error| {
        let field = error.path().to_string();
        let inner = error.into_inner();
        let line = inner
            .span()
            .map(|span| text[..span.start].matches('\n').count() + 1);

        // A file that does not parse has no path, so name the key of the line
        let field = match field.as_str() {
            "." => line
                .and_then(|line| key_on_line(text, line))
                .unwrap_or_default(),
            _ => field,
        };
        let message = match line {
            Some(line) => format!("{} (line {line})", inner.message().trim_end()),
            None => inner.message().trim_end().to_string(),
        };
        SpecError::Refused {
            path: path.to_path_buf(),
            field,
            message,
        }
    })
}

/// The dotted key set on line `line` (counted from 1), with its table.
fn key_on_line(text: &str, line: usize) -> Option<String> {
    let lines: Vec<&str> = text.lines().collect();
    let (key, _) = lines.get(line.checked_sub(1)?)?.split_once('=')?;
    let key = key.trim();
    let bare = |word: &str| {
        !word.is_empty()
            && word
                .chars()
                .all(|character| character.is_ascii_alphanumeric() || "_-.".contains(character))
    };
    if !bare(key) {
        return None;
    }
    let table = lines[..line - 1]
        .iter()
        .rev()
        .map(|text| text.trim())
        .find(|text| text.starts_with('['))
        .map(|header| {
            header
                .trim_matches(|character| character == '[' || character == ']')
                .trim()
        });
    Some(match table {
        Some(table) if bare(table) => format!("{table}.{key}"),
        _ => key.to_string(),
    })
}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        Spec::parse(&read_file(path)?, path)
    }

    /// Read a spec from `text`, naming `path` in any refusal.
    pub fn parse(text: &str, path: &Path) -> Result<Spec, SpecError> {
        let refuse = |field: &str, message: String| SpecError::Refused {
            path: path.to_path_buf(),
            field: field.to_string(),
            message,
        };
        let file: SpecFile = read_toml(text, path)?;

        // Name every row the sizer cannot judge or does not know
        for name in file.rows.keys() {
            if ROWS.iter().any(|row| row.name == name) {
                continue;
            }
            let field = format!("rows.{name}");
            return Err(match UNJUDGED_ROWS.iter().find(|(row, _)| row == name) {
                Some((_, reason)) => refuse(&field, format!("cannot judge {name}: {reason}")),
                None => refuse(
                    &field,
                    format!(
                        "no such row; the sizer knows {}",
                        ROWS.iter()
                            .map(|row| row.name)
                            .collect::<Vec<_>>()
                            .join(", ")
                    ),
                ),
            });
        }

        // Read each row's bounds in its own unit
        let mut rows = Vec::new();
        for kind in ROWS {
            let field = format!("rows.{}", kind.name);
            let Some(text) = file.rows.get(kind.name) else {
                if kind.class == Class::Binding {
                    return Err(refuse(
                        &field,
                        "missing; every binding row is required".into(),
                    ));
                }
                continue;
            };
            let bound = |side: &str, value: &Option<String>| -> Result<Option<f64>, SpecError> {
                value
                    .as_deref()
                    .map(|value| {
                        kind.unit
                            .read(value)
                            .map_err(|error| refuse(&format!("{field}.{side}"), error.to_string()))
                    })
                    .transpose()
            };
            let row = Row {
                kind,
                min: bound("min", &text.min)?,
                max: bound("max", &text.max)?,
                stretch: text.stretch,
            };
            match (row.min, row.max) {
                (None, None) => return Err(refuse(&field, "no min or max".into())),
                (Some(min), Some(max)) if min > max => {
                    return Err(refuse(&field, format!("min {min} is above max {max}")))
                }
                _ => {}
            }
            if row.stretch != (kind.class == Class::Stretch) && kind.class != Class::Project {
                return Err(refuse(
                    &format!("{field}.stretch"),
                    format!(
                        "{} is {} in the limits",
                        kind.name,
                        if kind.class == Class::Stretch {
                            "a stretch row"
                        } else {
                            "a binding row"
                        }
                    ),
                ));
            }
            rows.push(row);
        }

        // Check the slice and targets against what the sizer can size
        let slice = file.slice;
        let targets = file.targets;
        let positive: [(&str, f64); 13] = [
            ("slice.supply", slice.supply.0),
            ("slice.source_resistance", slice.source_resistance.0),
            ("slice.lo_min", slice.lo_min.0),
            ("slice.lo_edge", slice.lo_edge.0),
            ("slice.load", slice.load.0),
            ("slice.bias_current", slice.bias_current.0),
            ("slice.source_level", slice.source_level.0),
            ("targets.switch_ron", targets.switch_ron.0),
            ("targets.mixer_pole", targets.mixer_pole.0),
            ("targets.swing", targets.swing.0),
            ("targets.swing_margin", targets.swing_margin.0),
            ("targets.amplifier_current", targets.amplifier_current.0),
            ("targets.phase_margin", targets.phase_margin.0),
        ];
        for (field, value) in positive {
            if value <= 0.0 {
                return Err(refuse(field, format!("{value} is not above zero")));
            }
        }
        if !(slice.duty > 0.0 && slice.duty <= 0.25) {
            return Err(refuse(
                "slice.duty",
                format!(
                    "{} is outside (0, 0.25], the range of a 4-phase mixer",
                    slice.duty
                ),
            ));
        }
        if slice.lo_max.0 < slice.lo_min.0 {
            return Err(refuse(
                "slice.lo_max",
                format!("{} is below lo_min {}", slice.lo_max, slice.lo_min),
            ));
        }

        // Keep a pulse at the fastest LO once one edge is taken off
        let pulse = Second(slice.pulse_duty(slice.lo_max) / slice.lo_max.0);
        if pulse.0 <= 0.0 {
            return Err(refuse(
                "slice.lo_edge",
                format!(
                    "{} at slice.lo_max {} leaves a pulse of {} ({} of the {} period less one edge), which must be above zero",
                    slice.lo_edge,
                    slice.lo_max,
                    Second(crate::sizer::significant(pulse.0)),
                    slice.duty,
                    Second(crate::sizer::significant(1.0 / slice.lo_max.0)),
                ),
            ));
        }
        if targets.phase_margin.0 >= 90.0 {
            return Err(refuse(
                "targets.phase_margin",
                format!("{} is not below 90 deg", targets.phase_margin),
            ));
        }
        let budget = file.budget;
        if budget.amplifier_fingers == 0 || budget.slice_fingers == 0 {
            return Err(refuse("budget", "a budget of no fingers".into()));
        }

        Ok(Spec {
            rows,
            slice,
            targets,
            budget,
        })
    }

    /// The spec's row of this name, where it holds one.
    pub fn row(&self, name: &str) -> Option<&Row> {
        self.rows.iter().find(|row| row.name() == name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(min: Option<f64>, max: Option<f64>) -> Row {
        Row {
            kind: ROWS[0],
            min,
            max,
            stretch: false,
        }
    }

    #[test]
    fn a_file_that_does_not_parse_names_the_key_of_its_line() {
        let text = "# spec\n[rows]\ngain = { min = \"10dB\"\nbandwidth = 3\n";
        assert_eq!(key_on_line(text, 3).as_deref(), Some("rows.gain"));
        assert_eq!(key_on_line(text, 4).as_deref(), Some("rows.bandwidth"));
        assert_eq!(key_on_line(text, 1), None);
        assert_eq!(key_on_line(text, 2), None);
        assert_eq!(key_on_line(text, 9), None);
        assert_eq!(key_on_line(text, 0), None);
        assert_eq!(key_on_line("a = 1\n", 1).as_deref(), Some("a"));
        assert_eq!(
            key_on_line("[[cell]]\nname = 1\n", 2).as_deref(),
            Some("cell.name")
        );

        let error = read_toml::<toml::Value>(text, Path::new("spec.toml")).unwrap_err();
        assert!(
            error.to_string().starts_with("spec.toml: rows.gain: "),
            "{error}"
        );
    }

    #[test]
    fn lo_edge_must_leave_a_pulse_at_the_fastest_lo() {
        let base = read_file(Path::new(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/specs/if_slice.toml"
        )))
        .unwrap();
        let with_edge =
            |edge: &str| base.replace("lo_edge = \"50ps\"", &format!("lo_edge = \"{edge}\""));
        assert_ne!(with_edge("833ps"), base, "the spec sets lo_edge to 50ps");

        // Check a quarter of 3.333 ns less 833 ps, and less 834 ps
        println!("lo_edge of 833 ps and 834 ps at 300 MHz");
        assert!(Spec::parse(&with_edge("833ps"), Path::new("spec.toml")).is_ok());
        let error = Spec::parse(&with_edge("834ps"), Path::new("spec.toml")).unwrap_err();
        let text = error.to_string();
        assert!(
            text.starts_with("spec.toml: slice.lo_edge: 834ps"),
            "{text}"
        );
        assert!(text.contains("slice.lo_max 300MHz"), "{text}");
        assert!(text.contains("pulse of -666.667fs"), "{text}");
    }

    #[test]
    fn rows_hold_at_their_bounds_only() {
        let both = row(Some(10.0), Some(16.0));
        for (value, holds) in [
            (10.0, true),
            (16.0, true),
            (9.999, false),
            (16.001, false),
            (f64::NAN, false),
        ] {
            assert_eq!(both.holds(value), holds, "{value}");
        }
        assert!(row(None, Some(3.0)).holds(-100.0));
        assert!(!row(Some(3.0), None).holds(f64::INFINITY));
        assert_eq!(both.limit(), "10 to 16 dB");
    }

    #[test]
    fn every_row_reads_its_own_unit() {
        let cases = [
            (Unit::Megahertz, "10MHz", 10.0),
            (Unit::Millivolt, "30mV", 30.0),
            (Unit::Milliampere, "3mA", 3.0),
            (Unit::DecibelMilliwatt, "3dBm", 3.0),
            (Unit::Degree, "55deg", 55.0),
            (Unit::Percent, "20%", 20.0),
            (Unit::Ohm, "14", 14.0),
        ];
        for (unit, text, value) in cases {
            let read = unit.read(text).unwrap();
            assert!((read - value).abs() < 1e-12, "{text}: {read}");
        }
        assert!(Unit::Megahertz.read("10mV").is_err());
        assert!(Unit::Degree.read("55 degrees").is_err());
    }
}
