// View emitter

use std::fmt;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;

use crate::cells;
use crate::lef::{self, LefError};
use crate::netlist::CellError;
use crate::sizing::Sizing;
use crate::spec::SpecError;
use crate::spice;

/// Exit code for an input that is refused.
pub const EXIT_REFUSED: i32 = 2;
/// Exit code for a failure to read or write a file.
pub const EXIT_IO: i32 = 1;

/// Views asked for on the command line.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Views {
    pub spice: bool,
    pub gds: bool,
    pub lef: bool,
}

/// One view of one cell, built and held in memory until every view is ready.
#[derive(Debug)]
pub enum View {
    Spice { name: String, text: String },
    Gds { cell: String, bytes: Vec<u8> },
    Lef { cell: String, text: String },
}

impl View {
    /// Where the view goes, relative to the output folder.
    pub fn relative_path(&self) -> PathBuf {
        match self {
            View::Spice { name, .. } => PathBuf::from("spice").join(format!("{name}.spice")),
            View::Gds { cell, .. } => PathBuf::from("gds").join(format!("{cell}.gds")),
            View::Lef { cell, .. } => PathBuf::from("lef").join(format!("{cell}.lef")),
        }
    }
}

#[derive(Debug)]
pub enum EmitError {
    /// A command-line choice that cannot be carried out.
    Refused(String),
    /// A sizing that cannot be read or is refused.
    Spec(SpecError),
    /// A cell whose netlist cannot be built.
    Cell(CellError),
    /// A drawn cell whose layout cannot be abstracted.
    Lef(LefError),
    /// A view that cannot be written.
    Write { path: PathBuf, message: String },
}

impl EmitError {
    pub fn exit_code(&self) -> i32 {
        match self {
            EmitError::Refused(_) => EXIT_REFUSED,
            EmitError::Spec(SpecError::Refused { .. }) => EXIT_REFUSED,
            EmitError::Spec(SpecError::Read { .. }) => EXIT_IO,
            EmitError::Cell(_) => EXIT_REFUSED,
            EmitError::Lef(_) => EXIT_REFUSED,
            EmitError::Write { .. } => EXIT_IO,
        }
    }
}

impl fmt::Display for EmitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            EmitError::Refused(message) => f.write_str(message),
            EmitError::Spec(error) => write!(f, "{error}"),
            EmitError::Cell(error) => write!(f, "{error}"),
            EmitError::Lef(error) => write!(f, "{error}"),
            EmitError::Write { path, message } => {
                write!(f, "{}: cannot write: {message}", path.display())
            }
        }
    }
}

impl std::error::Error for EmitError {}

impl From<SpecError> for EmitError {
    fn from(error: SpecError) -> EmitError {
        EmitError::Spec(error)
    }
}

impl From<CellError> for EmitError {
    fn from(error: CellError) -> EmitError {
        EmitError::Cell(error)
    }
}

impl From<LefError> for EmitError {
    fn from(error: LefError) -> EmitError {
        EmitError::Lef(error)
    }
}

/// Refuse view choices that cannot be met, before any input is read.
pub fn check_views(views: Views) -> Result<(), EmitError> {
    if !views.spice && !views.gds && !views.lef {
        return Err(EmitError::Refused(
            "no view asked for: give --spice, --gds, --lef or several".to_string(),
        ));
    }
    Ok(())
}

/// Name of the SPICE include that carries the sizer's predictions to the benches.
pub const PREDICTED: &str = "predicted";

/// Build every asked-for view in memory.
///
/// `label` is the sizing's path as the user gave it, for the SPICE title lines.
pub fn build(sizing: &Sizing, label: &str, views: Views) -> Result<Vec<View>, EmitError> {
    check_views(views)?;

    let size = sizing
        .switch()
        .map_err(|(field, message)| EmitError::Refused(format!("{label}: {field}: {message}")))?;
    let mixer = cells::iq_mixer(&size)?;
    let mut built = Vec::new();
    if views.spice {
        built.push(View::Spice {
            name: mixer.name.clone(),
            text: spice::deck(&mixer, label),
        });
        let mut slice = cells::amplifier::amplifier_cells(sizing)?;
        slice.push(cells::bb_cap::bb_cap(sizing)?);
        slice.push(cells::slice::iq_slice()?);
        for cell in slice {
            built.push(View::Spice {
                name: cell.name.clone(),
                text: spice::deck(&cell, label),
            });
        }
        built.push(View::Spice {
            name: PREDICTED.to_string(),
            text: predicted(sizing, label)?,
        });
    }
    if views.gds || views.lef {
        // Encode here, so a failing encoder leaves no half-written folder
        for cell in cells::drawn(sizing)? {
            let name = cell.name().to_string();
            if views.gds {
                let library: GdsLibrary = cell.layout.to_gds(&name);
                let mut bytes = Vec::new();
                library
                    .write(&mut bytes)
                    .map_err(|error| EmitError::Refused(format!("{name} GDS: {error}")))?;
                built.push(View::Gds {
                    cell: name.clone(),
                    bytes,
                });
            }
            if views.lef {
                built.push(View::Lef {
                    cell: name,
                    text: lef::text(&cell)?,
                });
            }
        }
    }
    Ok(built)
}

/// Figures of the sizer's predictions that the amplifier benches print
/// beside their own, as FIGURE_predicted_CORNER.
pub const BENCH_PREDICTIONS: [&str; 9] = [
    "pm_deg",
    "cm_pm_deg",
    "gain_5mhz_db",
    "input_cm_v",
    "tail_ua",
    "cm_error_mv",
    "overshoot_pct",
    "out_cm_error_mv",
    "amp_gain_db",
];

/// The sizing's output common-mode level and its predictions at each corner
/// as SPICE parameters: the switch on-resistance as ron_predicted_CORNER and
/// the amplifier figures of [`BENCH_PREDICTIONS`].
pub fn predicted(sizing: &Sizing, label: &str) -> Result<String, EmitError> {
    let mut text = format!(
        "* Output common-mode level and predictions of algorn size, written by
* algorn emit from {label}

.param vcm_level = {}

",
        sizing.amplifier.vcm.0
    );
    for (corner, ohms) in &sizing.mixer.ron {
        text.push_str(&format!(".param ron_predicted_{corner} = {}\n", ohms.0));
    }
    for prediction in &sizing.prediction {
        let corner = &prediction.corner;
        for figure in BENCH_PREDICTIONS {
            let value = prediction.figures.get(figure).ok_or_else(|| {
                EmitError::Refused(format!(
                    "{label}: the prediction at {corner} has no {figure}, which the benches print"
                ))
            })?;
            text.push_str(&format!(".param {figure}_predicted_{corner} = {value}\n"));
        }
    }
    Ok(text)
}

/// Write built views under `dir`, returning the paths written.
pub fn write(dir: &Path, views: &[View]) -> Result<Vec<PathBuf>, EmitError> {
    let mut written = Vec::new();
    for view in views {
        let path = dir.join(view.relative_path());
        let failed = |message: String| EmitError::Write {
            path: path.clone(),
            message,
        };

        // Make the view folder
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|error| EmitError::Write {
                path: folder.to_path_buf(),
                message: error.to_string(),
            })?;
        }

        // Write the file
        let contents = match view {
            View::Spice { text, .. } | View::Lef { text, .. } => text.as_bytes(),
            View::Gds { bytes, .. } => bytes.as_slice(),
        };
        std::fs::write(&path, contents).map_err(|error| failed(error.to_string()))?;
        written.push(path);
    }
    Ok(written)
}

/// Read the sizing, build the views and only then write them under `dir`.
pub fn run(sizing_path: &Path, views: Views, dir: &Path) -> Result<Vec<PathBuf>, EmitError> {
    check_views(views)?;
    let sizing = Sizing::load(sizing_path)?;
    let built = build(&sizing, &sizing_path.display().to_string(), views)?;
    write(dir, &built)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Net;

    #[test]
    fn bad_net_name_exits_with_the_refused_code() {
        let error = EmitError::from(Net::in_cell("iq_mixer", "").unwrap_err());
        assert_eq!(error.exit_code(), EXIT_REFUSED);
        assert_eq!(error.to_string(), "iq_mixer: net name \"\" is empty");
    }
}
