// Slice cells

use crate::netlist::{Device, Mosfet, Net, Subckt};
use crate::spec::SwitchSize;

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";

/// LO phases of the 4-phase 25 % mixer, in degrees.
pub const PHASES: [u32; 4] = [0, 90, 180, 270];

/// The 4-phase passive mixer: during phase k, `rf_p` reaches `bb_k` and
/// `rf_n` reaches the opposite phase.
pub fn iq_mixer(size: &SwitchSize) -> Subckt {
    let phase_net = |prefix: &str, phase: u32| Net::new(format!("{prefix}_{phase}"));

    // List ports in cell order
    let mut ports = vec![Net::new("rf_p"), Net::new("rf_n")];
    ports.extend(PHASES.iter().map(|&phase| phase_net("lo", phase)));
    ports.extend(PHASES.iter().map(|&phase| phase_net("bb", phase)));
    ports.push(Net::new("vss"));

    // Place one switch per side and phase
    let mut devices = Vec::new();
    for (side, rf, offset) in [("p", "rf_p", 0), ("n", "rf_n", 180)] {
        for &phase in &PHASES {
            devices.push(Device::Mosfet(Mosfet {
                name: format!("{side}{phase}"),
                drain: phase_net("bb", (phase + offset) % 360),
                gate: phase_net("lo", phase),
                source: Net::new(rf),
                body: Net::new("vss"),
                model: NFET_MODEL.to_string(),
                width_nm: size.finger_width_nm,
                length_nm: size.length_nm,
                multiplier: size.fingers,
            }));
        }
    }

    Subckt {
        name: "iq_mixer".to_string(),
        ports,
        devices,
    }
}
