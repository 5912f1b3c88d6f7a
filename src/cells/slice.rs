// I/Q slice

use crate::netlist::{CellError, Net, Subckt};

use super::amplifier::{instance, AMP_PORTS};
use super::PHASES;

pub const SLICE_PORTS: [&str; 15] = [
    "rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270", "i_p", "i_n", "q_p", "q_n", "vcm",
    "ibias_i", "ibias_q", "vdd", "vss",
];

/// The mixer, a baseband capacitor from each of its four outputs to `vss`,
/// and an amplifier for I (phases 0 and 180) and for Q (90 and 270), each
/// with its own bias input.
pub fn iq_slice() -> Result<Subckt, CellError> {
    let cell = "iq_slice";
    let mut mixer = vec!["rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270"];
    mixer.extend(["bb_0", "bb_90", "bb_180", "bb_270", "vss"]);
    let mut devices = vec![instance(cell, "mix", "iq_mixer", &mixer)?];
    for phase in PHASES {
        let node = format!("bb_{phase}");
        devices.push(instance(
            cell,
            &format!("c{phase}"),
            "bb_cap",
            &[&node, "vss"],
        )?);
    }
    for (name, plus, minus, bias) in [
        ("i", "bb_0", "bb_180", "ibias_i"),
        ("q", "bb_90", "bb_270", "ibias_q"),
    ] {
        let (out_p, out_n) = (format!("{name}_p"), format!("{name}_n"));
        let nets = [plus, minus, &out_p, &out_n, "vcm", bias, "vdd", "vss"];
        debug_assert_eq!(nets.len(), AMP_PORTS.len());
        devices.push(instance(cell, &format!("amp_{name}"), "if_amp", &nets)?);
    }
    Ok(Subckt {
        name: cell.to_string(),
        ports: nets(cell, &SLICE_PORTS)?,
        devices,
    })
}

fn nets(cell: &'static str, names: &[&str]) -> Result<Vec<Net>, CellError> {
    names.iter().map(|name| Net::in_cell(cell, *name)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    #[test]
    fn slice_joins_each_amplifier_to_its_phases() {
        let slice = iq_slice().unwrap();
        let nets = |name: &str| -> Vec<String> {
            let device = slice.devices.iter().find(|d| d.name() == name).unwrap();
            match device {
                Device::Instance(instance) => {
                    instance.nets.iter().map(|n| n.name().to_string()).collect()
                }
                _ => panic!("{name} is not an instance"),
            }
        };
        assert_eq!(nets("amp_i")[..4], ["bb_0", "bb_180", "i_p", "i_n"]);
        assert_eq!(nets("amp_q")[..4], ["bb_90", "bb_270", "q_p", "q_n"]);
        assert_eq!(nets("amp_i")[5], "ibias_i");
        assert_eq!(nets("amp_q")[5], "ibias_q");
        for phase in PHASES {
            assert_eq!(
                nets(&format!("c{phase}")),
                [format!("bb_{phase}"), "vss".into()]
            );
        }
    }
}
