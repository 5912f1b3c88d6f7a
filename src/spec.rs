// Sizing specification

use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::units::{Metre, UnitError};

/// Widest finger, because the kit's nfet_01v8 models have no bin above 7 um.
pub const MAX_FINGER_WIDTH_NM: i64 = 7000;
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

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Spec {
    pub mixer: SwitchSize,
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
    mixer: MixerTable,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MixerTable {
    finger_width: Metre,
    length: Metre,
    fingers: u32,
}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        let text = std::fs::read_to_string(path).map_err(|source| SpecError::Read {
            path: path.to_path_buf(),
            source,
        })?;
        Spec::parse(&text, path)
    }

    /// Read a spec from `text`, naming `path` in any refusal.
    pub fn parse(text: &str, path: &Path) -> Result<Spec, SpecError> {
        let refuse = |field: &str, message: String| SpecError::Refused {
            path: path.to_path_buf(),
            field: field.to_string(),
            message,
        };

        // Read the tables, keeping the key path of a failure
        let file: SpecFile = serde_path_to_error::deserialize(toml::Deserializer::new(text))
            .map_err(|error| {
                let field = error.path().to_string();
                let field = if field == "." { String::new() } else { field };
                let inner = error.into_inner();
                let line = inner
                    .span()
                    .map(|span| text[..span.start].matches('\n').count() + 1);
                let message = match line {
                    Some(line) => format!("{} (line {line})", inner.message().trim_end()),
                    None => inner.message().trim_end().to_string(),
                };
                refuse(&field, message)
            })?;

        // Check the switch against the kit
        let mixer = &file.mixer;
        let nanometres = |field: &str, value: Metre| {
            value
                .to_nm()
                .map_err(|error: UnitError| refuse(field, error.to_string()))
        };
        let finger_width_nm = nanometres("mixer.finger_width", mixer.finger_width)?;
        let length_nm = nanometres("mixer.length", mixer.length)?;

        if finger_width_nm > MAX_FINGER_WIDTH_NM {
            return Err(refuse(
                "mixer.finger_width",
                format!(
                    "{} is wider than {}, the widest nfet_01v8 bin",
                    mixer.finger_width,
                    Metre::from_nm(MAX_FINGER_WIDTH_NM)
                ),
            ));
        }
        if finger_width_nm < MIN_FINGER_WIDTH_NM {
            return Err(refuse(
                "mixer.finger_width",
                format!(
                    "{} is narrower than the {} minimum",
                    mixer.finger_width,
                    Metre::from_nm(MIN_FINGER_WIDTH_NM)
                ),
            ));
        }
        if length_nm < MIN_LENGTH_NM {
            return Err(refuse(
                "mixer.length",
                format!(
                    "{} is shorter than the {} minimum",
                    mixer.length,
                    Metre::from_nm(MIN_LENGTH_NM)
                ),
            ));
        }
        if mixer.fingers == 0 || mixer.fingers > MAX_FINGERS {
            return Err(refuse(
                "mixer.fingers",
                format!("{} is outside 1 to {MAX_FINGERS}", mixer.fingers),
            ));
        }

        Ok(Spec {
            mixer: SwitchSize {
                finger_width_nm,
                length_nm,
                fingers: mixer.fingers,
            },
        })
    }
}
