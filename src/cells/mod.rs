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
use crate::netlist::{CellError, Subckt};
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
