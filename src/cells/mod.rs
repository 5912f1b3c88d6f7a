// Slice cells

pub mod amplifier;
pub mod slice;

use crate::netlist::{CellError, Device, Mosfet, Net, Subckt};
use crate::sizing::SwitchSize;

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";

/// LO phases of the 4-phase 25 % mixer, in degrees.
pub const PHASES: [u32; 4] = [0, 90, 180, 270];

/// The 4-phase passive mixer: during phase k, `rf_p` reaches `bb_k` and
/// `rf_n` reaches the opposite phase.
pub fn iq_mixer(size: &SwitchSize) -> Result<Subckt, CellError> {
    let net = |name: &str| Net::in_cell("iq_mixer", name);
    let phase_net = |prefix: &str, phase: u32| net(&format!("{prefix}_{phase}"));

    // List ports in cell order
    let mut ports = vec![net("rf_p")?, net("rf_n")?];
    for prefix in ["lo", "bb"] {
        for &phase in &PHASES {
            ports.push(phase_net(prefix, phase)?);
        }
    }
    ports.push(net("vss")?);

    // Place one switch per side and phase
    let mut devices = Vec::new();
    for (side, rf, offset) in [("p", "rf_p", 0), ("n", "rf_n", 180)] {
        for &phase in &PHASES {
            devices.push(Device::Mosfet(Mosfet {
                name: format!("{side}{phase}"),
                drain: phase_net("bb", (phase + offset) % 360)?,
                gate: phase_net("lo", phase)?,
                source: net(rf)?,
                body: net("vss")?,
                model: NFET_MODEL.to_string(),
                width_nm: size.finger_width_nm,
                length_nm: size.length_nm,
                multiplier: size.fingers,
            }));
        }
    }

    Ok(Subckt {
        name: "iq_mixer".to_string(),
        ports,
        devices,
    })
}
