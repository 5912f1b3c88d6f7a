// Common-mode feedback cell

use crate::layout::contacts::{add_cuts, via_stack, VIA1, VIA2};
use crate::layout::geometry::{Cell, Library, Orientation, Rect, Transform};
use crate::layout::layers::Layer;
use crate::layout::mim::{MimArray, MimLayout, UNIT_GAP as MIM_GAP};
use crate::layout::resistor::{DrawnRow, ResistorRow, RowUnit};
use crate::layout::rules::*;
use crate::netlist::{CellError, Device, Mosfet, Passive, Subckt};
use crate::sizing::Sizing;

use super::amplifier::{if_cmfb, CMFB_PORTS};

pub const TOP: &str = "if_cmfb";
pub const RESISTOR_ROW: &str = "if_cmfb_sense_row";

// Output lines down the sides of the sense network
const OUT_WIDTH: i64 = 800;
const OUT_CLEARANCE: i64 = 800;
const STUB_HEIGHT: i64 = 2000;

// Sense wiring
const SENSE_WIDTH: i64 = 800;
const CAP_CLEARANCE: i64 = 600;

/// Gap between the output line on the right and the transistor column, which keeps the met3
/// of its via stack clear of the capm of `xcc` in Magic's rules (capm.11).
const COLUMN_GAP: i64 = 1600;

const PORT_WIDTH: i64 = 400;

fn refuse<T>(message: String) -> Result<T, CellError> {
    Err(CellError::new(TOP, message))
}

/// The schematic's passive `name`.
fn passive<'a>(schematic: &'a Subckt, name: &str) -> Result<&'a Passive, CellError> {
    schematic
        .devices
        .iter()
        .find_map(|device| match device {
            Device::Passive(passive) if passive.name == name => Some(passive),
            _ => None,
        })
        .map_or_else(|| refuse(format!("the schematic has no {name}")), Ok)
}

/// The schematic's transistor `name`.
pub fn mosfet<'a>(schematic: &'a Subckt, name: &str) -> Result<&'a Mosfet, CellError> {
    schematic
        .devices
        .iter()
        .find_map(|device| match device {
            Device::Mosfet(mosfet) if mosfet.name == name => Some(mosfet),
            _ => None,
        })
        .map_or_else(|| refuse(format!("the schematic has no {name}")), Ok)
}

/// The two sense resistors in one row, their `out` ends on top and `sense` below.
pub fn sense_row(schematic: &Subckt) -> Result<ResistorRow, CellError> {
    let p = passive(schematic, "rsp")?;
    let n = passive(schematic, "rsn")?;
    if p.width_nm != n.width_nm {
        return refuse(format!(
            "rsp is {} nm wide and rsn {} nm, but one row takes one width",
            p.width_nm, n.width_nm
        ));
    }
    let mut units = Vec::new();
    for device in [p, n] {
        if device.units != 1 {
            return refuse(format!(
                "{} has {} units, but the row draws each sense resistor as one unit",
                device.name, device.units
            ));
        }
        units.push(RowUnit {
            name: device.name.clone(),
            plus: device.plus.name().to_string(),
            minus: device.minus.name().to_string(),
            length: device.length_nm,
            plus_on_top: true,
        });
    }
    Ok(ResistorRow {
        width: p.width_nm,
        dummy_length: p.length_nm.max(n.length_nm),
        units,
        ring_net: "vss".to_string(),
        room_above: 0,
        room_below: 0,
    })
}

/// One MiM unit of the schematic's capacitor `name`, which must have exactly one.
fn single_unit(schematic: &Subckt, name: &str) -> Result<MimLayout, CellError> {
    let device = passive(schematic, name)?;
    if device.units != 1 {
        return refuse(format!(
            "{name} has {} units, but the sense network draws one",
            device.units
        ));
    }
    array(device, &format!("{TOP}_{name}"))
}

fn array(device: &Passive, name: &str) -> Result<MimLayout, CellError> {
    MimArray {
        unit_width: device.width_nm,
        unit_length: device.length_nm,
        units: device.units,
    }
    .draw(name)
    .map_err(|error| CellError::new(TOP, format!("{}: {error}", device.name)))
}

/// The sense network: the resistor row, the two capacitors below it on one bottom plate, and
/// the output lines from the resistors' top ends down to the capacitors' top plates.
pub struct SenseNetwork {
    pub row: DrawnRow,
    /// Capm of `csp` and `csn`.
    pub capm: [Rect; 2],
    /// Met3 bottom plate that both capacitors share.
    pub plate: Rect,
    /// Met4 output lines of `out_p` and `out_n`.
    pub lines: [Rect; 2],
    /// Met2 tracks of `out_p` and `out_n` over the row, from the top heads to the lines.
    pub tops: [Rect; 2],
    /// Met2 of `sense` below the plate, where the error amplifier's gate is reached.
    pub sense: Rect,
}

fn draw_sense(top: &mut Cell, library: &mut Library, schematic: &Subckt) -> Result<SenseNetwork, CellError> {
    let row = sense_row(schematic)?
        .draw(RESISTOR_ROW)
        .map_err(|error| CellError::new(TOP, error.0))?;
    top.place(&row.cell, Transform::IDENTITY);
    library.cells.push(row.cell.clone());
    let ring = row.ring_outer;
    let centre = row.centre_x();
    let [rsp, rsn] = [&row.units[0], &row.units[1]];

    // Place both capacitors under the row, mirrored about its centre
    let csp = single_unit(schematic, "csp")?;
    let csn = single_unit(schematic, "csn")?;
    let (p_capm, n_capm) = (csp.capm[0], csn.capm[0]);
    let plate_top = ring.y0 - CAP_CLEARANCE;
    let capm_top = plate_top - MIM_GAP / 2;
    let mut capm = Vec::new();
    for (layout, unit, x0) in [
        (&csp, p_capm, centre - MIM_GAP / 2 - p_capm.width()),
        (&csn, n_capm, centre + MIM_GAP / 2),
    ] {
        let unit_cell = &layout.library.cells[0];
        let dx = x0 - unit.x0;
        let dy = capm_top - unit.height() - unit.y0;
        top.place(unit_cell, Transform::new(Orientation::R0, dx, dy));
        library.cells.push(unit_cell.clone());
        capm.push(unit.shift(dx, dy));
    }
    let capm = [capm[0], capm[1]];
    let plate = capm[0].union(&capm[1]).grow(MIM_GAP / 2);

    // Join the sense heads and take them down to the plate between the capm
    let heads = rsp.bottom.pad.union(&rsn.bottom.pad);
    top.add(Layer::Met1, heads);
    let riser_x = (centre - SENSE_WIDTH / 2, centre + SENSE_WIDTH / 2);
    let sense_low = plate.y0 - SENSE_WIDTH;
    let riser = Rect::new(riser_x.0, sense_low, riser_x.1, heads.y1);
    top.add(Layer::Met2, riser);
    let landing = heads.intersection(&riser).expect("the riser starts on the heads");
    add_cuts(top, &VIA1, &landing.grow(-VIA1.margin()));
    let gap = Rect::new(capm[0].x1, plate.y0, capm[1].x0, plate.y1);
    let via_area = gap
        .grow_xy(-(CAPM_VIA2_SPACE.nm + M2_ENCLOSES_VIA2.nm), -VIA2.margin())
        .intersection(&riser.grow(-VIA2.margin()))
        .expect("the riser passes between the capacitors");
    add_cuts(top, &VIA2, &via_area);

    // Output lines down the outer sides to the top plates
    let reach_left = ring.x0.min(plate.x0) - OUT_CLEARANCE;
    let reach_right = ring.x1.max(plate.x1) + OUT_CLEARANCE;
    let line_top = ring.y1 + OUT_CLEARANCE + OUT_WIDTH;
    let mut lines = Vec::new();
    let mut tops = Vec::new();
    for (unit, capm, line_x) in [
        (rsp, capm[0], reach_left - OUT_WIDTH),
        (rsn, capm[1], reach_right),
    ] {
        let stub_y = capm.centre_y() - STUB_HEIGHT / 2;
        let line = Rect::new(line_x, stub_y, line_x + OUT_WIDTH, line_top);
        top.add(Layer::Met4, line);
        let plate = capm.grow(-crate::layout::mim::TOP_PLATE_INSET);
        let stub = Rect::new(line.centre_x(), stub_y, plate.centre_x(), stub_y + STUB_HEIGHT);
        top.add(Layer::Met4, stub);
        lines.push(line);

        // Riser from the top head, then a track over the ring to the line
        let pad = unit.top.pad;
        let riser = Rect::new(
            pad.centre_x() - OUT_WIDTH / 2,
            pad.y0,
            pad.centre_x() + OUT_WIDTH / 2,
            line_top,
        );
        top.add(Layer::Met2, riser);
        let landing = pad.intersection(&riser).expect("the riser starts on its head");
        add_cuts(top, &VIA1, &landing.grow(-VIA1.margin()));
        let track = Rect::new(riser.x0, line_top - OUT_WIDTH, line.x0, line_top)
            .union(&Rect::new(riser.x1, line_top - OUT_WIDTH, line.x1, line_top));
        top.add(Layer::Met2, track);
        via_stack(
            top,
            &Rect::new(line.x0, line_top - OUT_WIDTH, line.x1, line_top),
            Layer::Met2,
            Layer::Met4,
        );
        tops.push(track.union(&riser));
    }

    let sense = Rect::new(riser_x.0, sense_low, riser_x.1, plate.y0);
    Ok(SenseNetwork {
        row,
        capm,
        plate,
        lines: [lines[0], lines[1]],
        tops: [tops[0], tops[1]],
        sense,
    })
}

/// The drawn cell and what its tests and notes need.
pub struct Cmfb {
    pub library: Library,
    pub schematic: Subckt,
    pub sense: SenseNetwork,
    pub bounds: Rect,
}

pub fn draw(sizing: &Sizing) -> Result<Cmfb, CellError> {
    let schematic = if_cmfb(sizing)?;
    let mut library = Library::default();
    let mut top = Cell::new(TOP);
    let sense = draw_sense(&mut top, &mut library, &schematic)?;

    library.cells.push(top);
    let bounds = library.bounds(TOP).expect("the cell has shapes");
    let _ = (COLUMN_GAP, PORT_WIDTH, CMFB_PORTS);
    Ok(Cmfb {
        library,
        schematic,
        sense,
        bounds,
    })
}
