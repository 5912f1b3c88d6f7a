// Slice cells, each with its topology and its drawing

pub mod amplifier;
pub mod bb_cap;
pub mod cmfb;
pub mod feedback;
pub mod mixer;
pub mod ota;
pub mod rows;
pub mod slice;

pub use mixer::{iq_mixer, NFET_MODEL};

use crate::layout::geometry::Library;
use crate::netlist::{CellError, Passive, Subckt};
use crate::sizing::Sizing;

/// LO phases of the 4-phase 25 % mixer, in degrees.
pub const PHASES: [u32; 4] = [0, 90, 180, 270];

/// A drawn cell: its layout, whose last cell is the cell itself, and the
/// schematic that the layout must match.
pub struct Drawn {
    pub layout: Library,
    pub schematic: Subckt,
}

impl Drawn {
    pub fn name(&self) -> &str {
        &self.schematic.name
    }
}

/// Refuse resistors that one row cannot hold: every unit of one width, one
/// unit a resistor.
pub(crate) fn check_row_resistors(
    cell: &'static str,
    devices: &[&Passive],
) -> Result<(), CellError> {
    let Some(first) = devices.first() else {
        return Ok(());
    };
    for device in devices {
        if device.width_nm != first.width_nm {
            return Err(CellError::new(
                cell,
                format!(
                    "{} is {} nm wide and the row {} nm, but one row takes one width",
                    device.name, device.width_nm, first.width_nm
                ),
            ));
        }
        if device.units != 1 {
            return Err(CellError::new(
                cell,
                format!(
                    "{} has {} units, but the row draws each resistor as one unit",
                    device.name, device.units
                ),
            ));
        }
    }
    Ok(())
}

/// Every cell that has a drawing, from the sizing.
pub fn drawn(sizing: &Sizing) -> Result<Vec<Drawn>, CellError> {
    let switch = sizing
        .switch()
        .map_err(|(field, message)| CellError::new("iq_mixer", format!("{field}: {message}")))?;
    let feedback = feedback::draw(sizing)?;
    let ota = ota::draw(sizing)?;
    let cmfb = cmfb::draw(sizing)?;
    Ok(vec![
        Drawn {
            layout: mixer::draw(&switch).library,
            schematic: iq_mixer(&switch)?,
        },
        Drawn {
            layout: bb_cap::library(sizing)?,
            schematic: bb_cap::bb_cap(sizing)?,
        },
        Drawn {
            layout: ota.library,
            schematic: ota.schematic,
        },
        Drawn {
            layout: feedback.library,
            schematic: feedback.schematic,
        },
        Drawn {
            layout: cmfb.library,
            schematic: cmfb.schematic,
        },
    ])
}

/// The committed sizing of the tests.
#[cfg(test)]
pub(crate) fn committed() -> Sizing {
    Sizing::load(std::path::Path::new(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/sizing.toml"
    )))
    .unwrap()
}
