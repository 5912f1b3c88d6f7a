// SPICE view of iq_mixer

use std::path::Path;

use algorn::cells::{self, NFET_MODEL};
use algorn::netlist::Device;
use algorn::sizing::{Sizing, SwitchSize};
use algorn::spice;

#[test]
fn mixer_deck_matches_golden() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let sizing = Sizing::load(&root.join("tests/cases/sizing.toml")).unwrap();
    let deck = spice::deck(
        &cells::iq_mixer(&sizing.switch().unwrap()).unwrap(),
        "tests/cases/sizing.toml",
    );
    let golden = std::fs::read(root.join("tests/cases/iq_mixer.spice")).unwrap();
    assert_eq!(deck.as_bytes(), golden.as_slice(), "written deck:\n{deck}");
}

#[test]
fn mixer_switches_follow_the_phases() {
    let size = SwitchSize {
        finger_width_nm: 5005,
        length_nm: 180,
        fingers: 3,
    };
    let mixer = cells::iq_mixer(&size).unwrap();

    let ports: Vec<&str> = mixer.ports.iter().map(|port| port.name()).collect();
    assert_eq!(
        ports.join(" "),
        "rf_p rf_n lo_0 lo_90 lo_180 lo_270 bb_0 bb_90 bb_180 bb_270 vss"
    );
    assert_eq!(mixer.devices.len(), 8);

    // Find the switch from each RF side during each phase
    for phase in [0, 90, 180, 270] {
        for (rf, target) in [("rf_p", phase), ("rf_n", (phase + 180) % 360)] {
            let lo = format!("lo_{phase}");
            let bb = format!("bb_{target}");
            let switches: Vec<_> = mixer
                .devices
                .iter()
                .filter_map(|device| match device {
                    Device::Mosfet(mosfet) => Some(mosfet),
                    _ => None,
                })
                .filter(|mosfet| mosfet.gate.name() == lo && mosfet.source.name() == rf)
                .collect();
            assert_eq!(switches.len(), 1, "{lo} on {rf}");
            let switch = switches[0];
            assert_eq!(switch.drain.name(), bb, "{lo} on {rf}");
            assert_eq!(switch.body.name(), "vss");
            assert_eq!(switch.model, NFET_MODEL);
            assert_eq!(
                (switch.width_nm, switch.length_nm, switch.multiplier),
                (5005, 180, 3)
            );
        }
    }

    let deck = spice::deck(&mixer, "sizes.toml");
    assert!(deck.contains(" w=5.005 l=0.18 mult=3 m=3\n"), "{deck}");
}
