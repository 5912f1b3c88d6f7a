// IF amplifier model

pub mod inverting;
pub mod loops;
pub mod series;

use std::fmt;
use std::path::{Path, PathBuf};

use crate::sweep;
use crate::tables::{GmIdTable, TableError};

/// Why a prediction could not be made.
#[derive(Debug)]
pub enum ModelError {
    Table(TableError),
    /// A device or value the model needs is missing or garbled.
    Parts(String),
    /// A corner whose resistor or capacitor level the model does not know.
    Corner(String),
}

impl From<TableError> for ModelError {
    fn from(error: TableError) -> ModelError {
        ModelError::Table(error)
    }
}

impl fmt::Display for ModelError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ModelError::Table(error) => write!(formatter, "{error}"),
            ModelError::Parts(reason) | ModelError::Corner(reason) => formatter.write_str(reason),
        }
    }
}

impl std::error::Error for ModelError {}

/// One corner of the specification, with what the kit's models do to the
/// passive parts there.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
    /// res_high_po body sheet resistance at 30 C, ohm/sq.
    pub sheet_ohms: f64,
    /// Scale of the res_high_po head resistance.
    pub head_factor: f64,
    /// cap_mim_m3_1 area capacitance, F/um2.
    pub mim_f_per_um2: f64,
    /// cap_mim_m3_1 growth of each side, um.
    pub mim_dw_um: f64,
}

/// Body and head of res_high_po 1.41 um wide at 30 C, from the kit's model.
const HEAD_OHM_UM: f64 = 345.8312;
const HEAD_WIDTH_UM: f64 = 0.1558;
const BODY_LENGTH_UM: f64 = 0.247;
const BODY_NARROWING_UM: f64 = 0.001;

impl Corner {
    /// The passive parts at a corner of the limits file, by its res and cap
    /// levels (nominal where the corner names none).
    pub fn new(corner: &sweep::Corner) -> Result<Corner, ModelError> {
        let (sheet_ohms, head_factor) = match corner.res.as_deref() {
            None => (325.0, 1.0),
            Some("high") => (370.0, 1.125),
            Some("low") => (277.0, 0.875),
            Some(other) => {
                return Err(ModelError::Corner(format!(
                    "corner {}: resistor level \"{other}\" is not high or low",
                    corner.name
                )))
            }
        };
        let (mim_f_per_um2, mim_dw_um) = match corner.cap.as_deref() {
            None => (2.0e-15, 0.15),
            Some("high") => (2.23e-15, 0.245),
            Some("low") => (1.78e-15, 0.055),
            Some(other) => {
                return Err(ModelError::Corner(format!(
                    "corner {}: capacitor level \"{other}\" is not high or low",
                    corner.name
                )))
            }
        };
        Ok(Corner {
            name: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            sheet_ohms,
            head_factor,
            mim_f_per_um2,
            mim_dw_um,
        })
    }

    /// A res_high_po of the given drawn size: the body with its temperature
    /// coefficients and the one head of the kit's model.
    pub fn resistor(&self, length_um: f64, width_um: f64) -> f64 {
        let width = width_um - BODY_NARROWING_UM;
        let warm = self.temp - 30.0;
        let body = self.sheet_ohms * (length_um + BODY_LENGTH_UM) / width
            * (1.0 + 0.514e-3 * warm + 0.122e-5 * warm * warm);
        body + HEAD_OHM_UM * self.head_factor / (width + HEAD_WIDTH_UM)
    }

    /// Drawn length of a res_high_po of `width_um` that reads `ohms` here.
    pub fn resistor_length(&self, ohms: f64, width_um: f64) -> f64 {
        let per_um = self.resistor(1.0, width_um) - self.resistor(0.0, width_um);
        (ohms - self.resistor(0.0, width_um)) / per_um
    }

    pub fn mim(&self, width_um: f64, length_um: f64) -> f64 {
        self.mim_f_per_um2 * (width_um + self.mim_dw_um) * (length_um + self.mim_dw_um)
    }
}

/// Operating conditions of the amplifier at one corner, from the slice.
#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    /// Current into `ibias`.
    pub bias_current: f64,
    /// Common mode of the source and the capacitor nodes.
    pub source_level: f64,
    /// Swing of each output.
    pub swing: f64,
    /// Source resistance on each side.
    pub source_ohms: f64,
    pub duty: f64,
    pub kernel_loss_db: f64,
    pub load_farads: f64,
    /// Mixer pole of the kernel with the switch at this corner.
    pub kernel_pole: f64,
    pub switch_ohms: f64,
    /// Scale of the compensation capacitor, 1 but for a faulted copy.
    pub compensation_scale: f64,
}

impl Conditions {
    /// sinc(D), the kernel's gain from the source EMF to the capacitor nodes.
    pub fn sinc(&self) -> f64 {
        let angle = std::f64::consts::PI * self.duty;
        angle.sin() / angle
    }
}

/// Drawn size of one device instance: width and length in um, and its
/// count of fingers (m) or units (mult).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Part {
    pub width: f64,
    pub length: f64,
    pub count: f64,
}

/// The device instances of one amplifier's cells, by CELL.INSTANCE, and its
/// vcm.
#[derive(Clone, Debug, PartialEq)]
pub struct Parts {
    pub parts: Vec<(String, Part)>,
    pub vcm: f64,
}

impl Parts {
    /// Read the instances of SPICE cells, given as (cell, text), and vcm from
    /// a deck's line `vref vcm 0 VALUE` or a parameter file's line
    /// `.param vcm_level=VALUE`.
    pub fn parse(cells: &[(&str, String)], deck: &str) -> Result<Parts, ModelError> {
        let mut parts = Vec::new();
        for (cell, text) in cells {
            for line in text.lines().filter(|line| line.starts_with('x')) {
                let mut width = None;
                let mut length = None;
                let mut count = 1.0;
                for word in line.split_whitespace() {
                    let value = |text: &str| {
                        text.parse::<f64>().map_err(|_| {
                            ModelError::Parts(format!("{cell}: garbled {word} in: {line}"))
                        })
                    };
                    if let Some(text) = word.strip_prefix("w=") {
                        width = Some(value(text)?);
                    } else if let Some(text) = word.strip_prefix("l=") {
                        length = Some(value(text)?);
                    } else if let Some(text) = word
                        .strip_prefix("m=")
                        .or_else(|| word.strip_prefix("mult="))
                    {
                        count = value(text)?;
                    }
                }
                let name = line.split_whitespace().next().unwrap_or_default();
                match (width, length) {
                    (Some(width), Some(length)) => parts.push((
                        format!("{cell}.{name}"),
                        Part {
                            width,
                            length,
                            count,
                        },
                    )),
                    _ => {
                        return Err(ModelError::Parts(format!(
                            "{cell}: no width or length in: {line}"
                        )))
                    }
                }
            }
        }
        let vcm = deck
            .lines()
            .find_map(|line| {
                line.strip_prefix("vref vcm 0 ")
                    .or_else(|| line.strip_prefix(".param vcm_level="))
            })
            .and_then(|value| value.trim().parse::<f64>().ok())
            .ok_or_else(|| {
                ModelError::Parts(
                    "no line 'vref vcm 0 VALUE' or '.param vcm_level=VALUE'".to_string(),
                )
            })?;
        Ok(Parts { parts, vcm })
    }

    pub fn part(&self, name: &str) -> Result<Part, ModelError> {
        self.parts
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, part)| *part)
            .ok_or_else(|| ModelError::Parts(format!("no device {name}")))
    }

    /// Total gate width of a transistor, every finger counted.
    pub fn width(&self, name: &str) -> Result<f64, ModelError> {
        let part = self.part(name)?;
        Ok(part.width * part.count)
    }

    pub fn ohms(&self, corner: &Corner, name: &str) -> Result<f64, ModelError> {
        let part = self.part(name)?;
        Ok(corner.resistor(part.length, part.width) / part.count)
    }

    pub fn farads(&self, corner: &Corner, name: &str) -> Result<f64, ModelError> {
        let part = self.part(name)?;
        Ok(corner.mim(part.width, part.length) * part.count)
    }
}

/// The gm/ID tables that the amplifier's devices are read from, at one corner.
pub struct Tables {
    pub nfet_short: GmIdTable,
    pub nfet_long: GmIdTable,
    pub nfet_longest: GmIdTable,
    pub pfet_short: GmIdTable,
    pub pfet_long: GmIdTable,
}

/// Lengths of the tables, in um: short, long and longest.
pub const SHORT_UM: f64 = 0.5;
pub const LONG_UM: f64 = 1.0;
pub const LONGEST_UM: f64 = 2.0;

impl Tables {
    pub fn load(folder: &Path, corner: &str) -> Result<Tables, TableError> {
        let path = |device: sweep::Device, length: f64| -> PathBuf {
            folder.join(format!("{}.csv", sweep::gm_id_name(device, corner, length)))
        };
        use sweep::Device::{Nfet, Pfet};
        Ok(Tables {
            nfet_short: GmIdTable::load(&path(Nfet, SHORT_UM))?,
            nfet_long: GmIdTable::load(&path(Nfet, LONG_UM))?,
            nfet_longest: GmIdTable::load(&path(Nfet, LONGEST_UM))?,
            pfet_short: GmIdTable::load(&path(Pfet, SHORT_UM))?,
            pfet_long: GmIdTable::load(&path(Pfet, LONG_UM))?,
        })
    }
}

/// Operating point of one transistor.
#[derive(Clone, Debug, PartialEq)]
pub struct DevicePoint {
    /// CELL.INSTANCE
    pub name: &'static str,
    pub current: f64,
    pub gm: f64,
    pub vgs: f64,
    pub vdsat: f64,
}

/// Every predicted figure of one loop at one corner, by name, and the
/// operating points of its transistors.
#[derive(Clone, Debug, Default)]
pub struct Prediction {
    pub figures: Vec<(&'static str, f64)>,
    pub devices: Vec<DevicePoint>,
}

impl Prediction {
    pub fn get(&self, name: &str) -> Result<f64, ModelError> {
        self.figures
            .iter()
            .find(|(key, _)| *key == name)
            .map(|(_, value)| *value)
            .ok_or_else(|| ModelError::Parts(format!("no predicted figure {name}")))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn typical() -> Corner {
        Corner::new(&sweep::Corner {
            name: "tt".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temp: 27.0,
            res: None,
            cap: None,
        })
        .unwrap()
    }

    #[test]
    fn unit_resistor_matches_the_hand_figure() {
        // 325 ohm/sq over 5.247 / 1.409 squares is 1210.3 ohm, 0.15 % less
        // at 27 C than at the models' 30 C, plus one head of 221.0 ohm
        let unit = typical().resistor(5.0, 1.41);
        println!("res_high_po 1.41 x 5 um at tt: {unit:.1} ohm");
        assert!((unit - 1429.4).abs() < 1.0);
    }

    #[test]
    fn resistor_length_inverts_the_resistor() {
        let corner = typical();
        let length = corner.resistor_length(2860.0, 1.41);
        println!("2.86 kohm at tt: {length:.3} um");
        assert!((corner.resistor(length, 1.41) - 2860.0).abs() < 1e-6);
    }

    #[test]
    fn unknown_levels_are_refused() {
        for (res, cap) in [(Some("hot"), None), (None, Some("typical"))] {
            let corner = sweep::Corner {
                name: "odd".to_string(),
                process: "tt".to_string(),
                vdd: 1.8,
                temp: 27.0,
                res: res.map(str::to_string),
                cap: cap.map(str::to_string),
            };
            let error = Corner::new(&corner).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("odd"));
        }
    }

    #[test]
    fn netlist_sizes_are_read_and_bad_lines_refused() {
        let deck = "vref vcm 0 0.92\n".to_string();
        let cell = |text: &str| vec![("if_ota", text.to_string())];
        let parts = Parts::parse(
            &cell("xtp src_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=18\nxrz a b vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=2\n"),
            &deck,
        )
        .unwrap();
        assert_eq!(parts.vcm, 0.92);
        assert_eq!(parts.width("if_ota.xtp").unwrap(), 126.0);
        let half = parts.ohms(&typical(), "if_ota.xrz").unwrap();
        assert!((half - typical().resistor(5.0, 1.41) / 2.0).abs() < 1e-9);
        assert!(parts.width("if_ota.xip").is_err());
        let garbled = Parts::parse(
            &cell("xtp a b c d sky130_fd_pr__pfet_01v8 w=seven l=0.5\n"),
            &deck,
        );
        assert!(garbled.err().unwrap().to_string().contains("w=seven"));
        assert!(Parts::parse(&cell("xtp a b c d sky130_fd_pr__pfet_01v8 l=0.5\n"), &deck).is_err());
        assert!(Parts::parse(&cell(""), "vref vcm 0 high\n").is_err());
        let parameters = Parts::parse(&cell(""), "* bench\n.param vcm_level=0.91\n").unwrap();
        assert_eq!(parameters.vcm, 0.91);
        assert!(Parts::parse(&cell(""), "vref vcm 0 {vcm_level}\n").is_err());
        assert!(Parts::parse(&cell(""), "").is_err());
    }
}
