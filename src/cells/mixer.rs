// Quadrature mixer switches

use gds21::GdsLibrary;

use crate::layout::contacts::{add_cuts, add_sparse_cuts, VIA1, VIA2, VIA3};
use crate::layout::geometry::{Cell, Library, Orientation, Rect, Transform};
use crate::layout::layers::Layer;
use crate::layout::mosfet::{Nfet, NfetLayout, RING_M1_WIDTH, TAP_WIDTH};
use crate::layout::rules::*;
use crate::netlist::{CellError, Device, Mosfet, Net, Subckt};
use crate::sizing::SwitchSize;

use super::PHASES;

pub const TOP: &str = "iq_mixer";
pub const SWITCH: &str = "iq_mixer_switch";

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";

/// The 4-phase passive mixer: during phase k, `rf_p` reaches `bb_k` and
/// `rf_n` reaches the opposite phase.
pub fn iq_mixer(size: &SwitchSize) -> Result<Subckt, CellError> {
    let net = |name: &str| Net::in_cell(TOP, name);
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
        name: TOP.to_string(),
        ports,
        devices,
    })
}

/// The eight switches as a GDS library whose top structure is `iq_mixer`.
pub fn gds(size: &SwitchSize) -> GdsLibrary {
    draw(size).library.to_gds(TOP)
}

/// Licon columns on each source and drain. Magic charges 185 ohm for each diffusion licon, the
/// largest part of the extracted on-resistance, and three columns balance that against width.
pub const CONTACT_COLUMNS: u32 = 3;

/// Half height of the channel between the rows, from the centre line to a ring's outer edge.
const CHANNEL: i64 = 850;

/// Height of the via that takes a met1 LO line's drop from met2 down to met1.
const DROP_VIA_Y: i64 = 550;

/// Reach of the channel wiring into each switch, over its ring and gate exit.
const OVERLAP: i64 = 100;

const LO_LINE_WIDTH: i64 = 400;
const DROP_WIDTH: i64 = 300;

/// Gap between the source and drain plates over the device.
const PLATE_GAP: i64 = 400;

/// Plates overhang the diffusion so that the outer via2 keep their met3 enclosure.
const PLATE_OVERHANG: i64 = 100;

// H-tree above each row
const BRANCH_HEIGHT: i64 = 5000;
const STEM_GAP: i64 = 800;
const STEM_WIDTH: i64 = 5000;
const TRUNK_HEIGHT: i64 = 8000;
const TREE_VIA_PITCH: i64 = 800;

/// One switch: the device with its source plate on top and its drain plate below, both on met3.
pub struct Switch {
    pub device: NfetLayout,
    pub source_plate: Rect,
    pub drain_plate: Rect,
    pub source_via2: usize,
    pub drain_via2: usize,
}

/// The nfet of one switch, at the sizing's finger count and size.
pub fn switch_device(size: &SwitchSize) -> Nfet {
    Nfet {
        fingers: size.fingers,
        finger_width: size.finger_width_nm,
        length: size.length_nm,
        contact_columns: CONTACT_COLUMNS,
        gate_exit: true,
        gate_both_ends: true,
    }
}

pub fn draw_switch(size: &SwitchSize) -> Switch {
    let mut device = switch_device(size).draw(SWITCH);
    let stripes = device.sources[0];
    let split = (stripes.centre_y() / GRID.nm) * GRID.nm;
    let plate_x = (
        device.diff.x0 - PLATE_OVERHANG,
        device.diff.x1 + PLATE_OVERHANG,
    );
    let drain_plate = Rect::new(
        plate_x.0,
        device.ring_outer.y0,
        plate_x.1,
        split - PLATE_GAP / 2,
    );
    let source_plate = Rect::new(
        plate_x.0,
        split + PLATE_GAP / 2,
        plate_x.1,
        device.ring_outer.y1,
    );

    // via2 rows on each stripe, under its own plate only
    let drain_via2 = add_via2_rows(
        &mut device.cell,
        &device.drains,
        stripes.y0 + M2_ENCLOSES_VIA2_ONE_WAY.nm,
        drain_plate.y1 - M3_ENCLOSES_VIA2.nm,
    );
    let source_via2 = add_via2_rows(
        &mut device.cell,
        &device.sources,
        source_plate.y0 + M3_ENCLOSES_VIA2.nm,
        stripes.y1 - M2_ENCLOSES_VIA2_ONE_WAY.nm,
    );
    device.cell.add(Layer::Met3, drain_plate);
    device.cell.add(Layer::Met3, source_plate);

    Switch {
        device,
        source_plate,
        drain_plate,
        source_via2,
        drain_via2,
    }
}

fn add_via2_rows(cell: &mut Cell, stripes: &[Rect], low: i64, high: i64) -> usize {
    let mut total = 0;
    for stripe in stripes {
        let area = Rect::new(stripe.x0, low, stripe.x1, high).grow_xy(-M2_ENCLOSES_VIA2.nm, 0);
        total += add_cuts(cell, &VIA2, &area);
    }
    total
}

/// Where one switch sits and what it joins.
struct Placement {
    transform: Transform,
    bb: &'static str,
    /// Whether the LO net runs on met1 in the channel (otherwise on met2).
    lo_on_met1: bool,
    top_row: bool,
}

/// The drawn cell and the figures its tests and reports need.
pub struct Mixer {
    pub library: Library,
    pub switch: Switch,
    pub bounds: Rect,
}

pub fn draw(size: &SwitchSize) -> Mixer {
    let switch = draw_switch(size);
    let device = &switch.device;
    let mut top = Cell::new(TOP);

    // column walls and the pitch
    let wall_left = device.ring_outer.x0 + TAP_WIDTH / 2;
    let wall_right = device.ring_outer.x1 - TAP_WIDTH / 2;
    let pitch = wall_right - wall_left;
    let row_shift = CHANNEL - device.ring_outer.y0;
    let exit = device.gate_exit.expect("the switch brings its gate out");
    let exit_offset = wall_right - exit.centre_x();

    // place the switches, each half mirrored about its own centre
    let columns = [
        (
            Orientation::R0,
            -pitch - wall_right,
            "bb_180",
            ("lo_180", "lo_0"),
        ),
        (
            Orientation::MirrorY,
            -pitch + wall_right,
            "bb_0",
            ("lo_0", "lo_180"),
        ),
        (Orientation::R0, -wall_left, "bb_90", ("lo_90", "lo_270")),
        (
            Orientation::MirrorY,
            pitch + wall_right,
            "bb_270",
            ("lo_270", "lo_90"),
        ),
    ];
    let mut placements = Vec::new();
    for (orientation, dx, bb, (lo_top, lo_bottom)) in columns {
        let flipped = match orientation {
            Orientation::R0 => Orientation::MirrorX,
            _ => Orientation::R180,
        };
        for (top_row, orientation, dy, lo) in [
            (true, orientation, row_shift, lo_top),
            (false, flipped, -row_shift, lo_bottom),
        ] {
            placements.push(Placement {
                transform: Transform::new(orientation, dx, dy),
                bb,
                lo_on_met1: matches!(lo, "lo_180" | "lo_270"),
                top_row,
            });
        }
    }
    for placement in &placements {
        top.place(&device.cell, placement.transform);
    }

    // LO lines on the centre line, one pair for each half
    for (centre, met2_net, met1_net) in [(-pitch, "lo_0", "lo_180"), (pitch, "lo_90", "lo_270")] {
        let reach = exit_offset + DROP_WIDTH / 2;
        let line = Rect::new(
            centre - reach,
            -LO_LINE_WIDTH / 2,
            centre + reach,
            LO_LINE_WIDTH / 2,
        );
        let pin = Rect::centred(centre, 0, DROP_WIDTH, DROP_WIDTH);
        top.add_port(Layer::Met2, met2_net, line, pin);
        top.add_port(Layer::Met1, met1_net, line, pin);
    }

    // gate drops from each switch to its line
    for placement in &placements {
        let x = placement.transform.rect(&exit).centre_x();
        let sign = if placement.top_row { 1 } else { -1 };
        let outside = sign * (CHANNEL + OVERLAP);
        let column = |y0: i64, y1: i64| Rect::new(x - DROP_WIDTH / 2, y0, x + DROP_WIDTH / 2, y1);
        if placement.lo_on_met1 {
            let via_y = sign * DROP_VIA_Y;
            let reach = VIA1.size.nm / 2 + M1_ENCLOSES_VIA1_ONE_WAY.nm;
            top.add(Layer::Met2, column(via_y - sign * reach, outside));
            top.add(
                Layer::Via1,
                Rect::centred(x, via_y, VIA1.size.nm, VIA1.size.nm),
            );
            top.add(Layer::Met1, column(0, via_y + sign * reach));
        } else {
            top.add(Layer::Met2, column(0, outside));
        }
    }

    // baseband lines down each column, pinned on the centre line
    for placement in placements.iter().filter(|placement| placement.top_row) {
        let plate = placement.transform.rect(&switch.drain_plate);
        let line = Rect::new(plate.x0, -CHANNEL - OVERLAP, plate.x1, CHANNEL + OVERLAP);
        let side = line.width().min(1000);
        let pin = Rect::centred(line.centre_x(), 0, side, side);
        top.add_port(Layer::Met3, placement.bb, line, pin);
    }

    // substrate rings joined across the channel
    for wall in [-2 * pitch, 0, 2 * pitch] {
        let join = Rect::new(
            wall - RING_M1_WIDTH / 2,
            -CHANNEL - OVERLAP,
            wall + RING_M1_WIDTH / 2,
            CHANNEL + OVERLAP,
        );
        if wall == 0 {
            top.add_port(
                Layer::Met1,
                "vss",
                join,
                Rect::centred(0, 0, RING_M1_WIDTH, RING_M1_WIDTH),
            );
        } else {
            top.add(Layer::Met1, join);
        }
    }

    // H-trees for rf_p above and rf_n below
    let row_top = row_shift + device.ring_outer.y1;
    let branch_reach = wall_right - switch.source_plate.x0;
    for (net, sign) in [("rf_p", 1), ("rf_n", -1)] {
        let band = |low: i64, high: i64| (sign * low, sign * high);
        let mut pieces = Vec::new();
        for centre in [-pitch, pitch] {
            let (y0, y1) = band(row_top, row_top + BRANCH_HEIGHT);
            pieces.push(Rect::new(
                centre - branch_reach,
                y0,
                centre + branch_reach,
                y1,
            ));
            let (y0, y1) = band(row_top + BRANCH_HEIGHT, row_top + BRANCH_HEIGHT + STEM_GAP);
            pieces.push(Rect::new(
                centre - STEM_WIDTH / 2,
                y0,
                centre + STEM_WIDTH / 2,
                y1,
            ));
        }
        let trunk_low = row_top + BRANCH_HEIGHT + STEM_GAP;
        let (y0, y1) = band(trunk_low, trunk_low + TRUNK_HEIGHT);
        let trunk = Rect::new(-pitch - STEM_WIDTH / 2, y0, pitch + STEM_WIDTH / 2, y1);

        // keep via3 of touching pieces a via3 space apart
        let inset = VIA3.margin().max(VIA3.space.nm / 2);
        for piece in &pieces {
            top.add(Layer::Met3, *piece);
            top.add(Layer::Met4, *piece);
            add_sparse_cuts(&mut top, &VIA3, &piece.grow(-inset), TREE_VIA_PITCH);
        }
        top.add(Layer::Met3, trunk);
        add_sparse_cuts(&mut top, &VIA3, &trunk.grow(-inset), TREE_VIA_PITCH);
        let pin = Rect::centred(0, trunk.centre_y(), 1000, 1000);
        top.add_port(Layer::Met4, net, trunk, pin);
    }

    let mut library = Library::default();
    library.cells.push(switch.device.cell.clone());
    library.cells.push(top);
    let bounds = library.bounds(TOP).expect("the mixer has shapes");
    Mixer {
        library,
        switch,
        bounds,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The switch drawn before the sizer chose wider fingers
    pub(crate) const NOMINAL: SwitchSize = SwitchSize {
        finger_width_nm: 7000,
        length_nm: 150,
        fingers: 18,
    };

    fn bytes(library: &GdsLibrary) -> Vec<u8> {
        let mut out = Vec::new();
        library.write(&mut out).expect("GDS writes to memory");
        out
    }

    #[test]
    fn same_size_gives_same_bytes() {
        println!("drawing the mixer twice");
        assert_eq!(bytes(&gds(&NOMINAL)), bytes(&gds(&NOMINAL)));
    }

    #[test]
    fn library_has_units_and_top() {
        let library = gds(&NOMINAL);
        // A database unit of 1 nm, which is 1e-3 of the 1 um user unit
        assert_eq!((library.units.0, library.units.1), (1e-3, 1e-9));
        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names.last(), Some(&"iq_mixer"));
        let reread = GdsLibrary::from_bytes(&bytes(&library)).expect("the GDS reads back");
        assert_eq!(reread.structs.len(), library.structs.len());
    }

    #[test]
    fn plates_hold_via2_on_every_stripe() {
        for size in [
            NOMINAL,
            SwitchSize {
                finger_width_nm: 420,
                length_nm: 150,
                fingers: 1,
            },
            SwitchSize {
                finger_width_nm: 425,
                length_nm: 150,
                fingers: 64,
            },
        ] {
            let switch = draw_switch(&size);
            let source = switch.source_via2 / switch.device.sources.len();
            let drain = switch.drain_via2 / switch.device.drains.len();
            println!("{size:?}: {source} source and {drain} drain via2 on each stripe");
            assert!(source >= 1 && drain >= 1);
            assert_eq!(source, drain, "both plates are fed alike");
        }
    }

    #[test]
    fn every_port_is_labelled_once_at_every_size() {
        for fingers in [1, 2, 17, 64] {
            for finger_width_nm in [420, 1005, 7000] {
                let size = SwitchSize {
                    finger_width_nm,
                    length_nm: 150,
                    fingers,
                };
                let mixer = draw(&size);
                let top = mixer.library.cell(TOP).expect("top cell");
                let schematic = iq_mixer(&size).unwrap();
                assert_eq!(TOP, schematic.name);
                let ports = schematic.ports;
                for port in &ports {
                    let count = top
                        .labels
                        .iter()
                        .filter(|label| label.text == port.name())
                        .count();
                    assert_eq!(count, 1, "{port} at {size:?}");
                }
                assert_eq!(top.labels.len(), ports.len());
                assert!(mixer
                    .library
                    .flatten(TOP)
                    .iter()
                    .all(|shape| !shape.rect.is_empty()));
            }
        }
        println!("every port labelled at 12 sizes");
    }

    #[test]
    fn eight_switches_with_the_drawn_gate_area() {
        let mixer = draw(&NOMINAL);
        let top = mixer.library.cell(TOP).expect("top cell");
        assert_eq!(top.instances.len(), 8);
        let gate_area: i64 = mixer.switch.device.gates.iter().map(Rect::area).sum();
        assert_eq!(gate_area, NOMINAL.total_width_nm() * NOMINAL.length_nm);
        println!(
            "cell {:.2} x {:.2} um",
            mixer.bounds.width() as f64 / 1e3,
            mixer.bounds.height() as f64 / 1e3
        );
    }

    #[test]
    fn halves_and_rows_mirror() {
        // Each rf and bb path must be the mirror image of every other one
        let mixer = draw(&NOMINAL);
        let shapes = mixer.library.flatten(TOP);
        let key = |layer: Layer, rect: Rect| (layer, rect.x0, rect.y0, rect.x1, rect.y1);
        let drawn: std::collections::HashSet<_> =
            shapes.iter().map(|s| key(s.layer, s.rect)).collect();
        for shape in shapes.iter().filter(|s| {
            matches!(
                s.layer,
                Layer::Met3 | Layer::Met4 | Layer::Via2 | Layer::Diff
            )
        }) {
            let r = shape.rect;
            let mirrored_x = Rect::new(-r.x1, r.y0, -r.x0, r.y1);
            let mirrored_y = Rect::new(r.x0, -r.y1, r.x1, -r.y0);
            assert!(
                drawn.contains(&key(shape.layer, mirrored_x)),
                "{shape:?} has no mirror in x"
            );
            assert!(
                drawn.contains(&key(shape.layer, mirrored_y)),
                "{shape:?} has no mirror in y"
            );
        }
    }
}
