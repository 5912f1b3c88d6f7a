// Common-mode feedback cell

use std::collections::BTreeMap;

use crate::layout::contacts::{add_cuts, via_stack, Cut, VIA1, VIA2};
use crate::layout::geometry::{Cell, Library, Orientation, Rect, Transform};
use crate::layout::layers::Layer;
use crate::layout::mim::{MimArray, MimLayout, TOP_PLATE_INSET, UNIT_GAP as MIM_GAP};
use crate::layout::mosfet::{RING_M1_WIDTH, TAP_WIDTH};
use crate::layout::resistor::{DrawnRow, ResistorRow, RowUnit};
use crate::layout::row::{Finger, Polarity, Row, RowLayout};
use crate::layout::rules::*;
use crate::netlist::{CellError, Device, Mosfet, Passive, Subckt};
use crate::sizing::Sizing;

use super::amplifier::{if_cmfb, if_ota, Kind};
use super::rows::{amplifier_rows, RowPlan};

pub const TOP: &str = "if_cmfb";
pub const RESISTOR_ROW: &str = "if_cmfb_sense_row";

// Output lines down the sides of the sense network
const OUT_WIDTH: i64 = 800;
const OUT_CLEARANCE: i64 = 800;
const STUB_HEIGHT: i64 = 2000;

// Sense wiring
const SENSE_WIDTH: i64 = 800;
const CAP_CLEARANCE: i64 = 600;

/// Gap between the output line on the right and the transistor column. The ring's vss tie runs
/// down this gap on met2, partly under the line.
const COLUMN_GAP: i64 = 800;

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
    /// Met2 risers of `out_p` and `out_n` from the top heads to the cell's top edge.
    pub risers: [Rect; 2],
    /// Met2 riser of `sense` from the bottom heads through the plate.
    pub sense: Rect,
}

fn draw_sense(
    top: &mut Cell,
    library: &mut Library,
    schematic: &Subckt,
) -> Result<SenseNetwork, CellError> {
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
    let landing = heads
        .intersection(&riser)
        .expect("the riser starts on the heads");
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
    let mut risers = Vec::new();
    for (unit, capm, line_x) in [
        (rsp, capm[0], reach_left - OUT_WIDTH),
        (rsn, capm[1], reach_right),
    ] {
        let stub_y = capm.centre_y() - STUB_HEIGHT / 2;
        let line = Rect::new(line_x, stub_y, line_x + OUT_WIDTH, line_top);
        top.add(Layer::Met4, line);
        let plate = capm.grow(-TOP_PLATE_INSET);
        let stub = Rect::new(
            line.centre_x(),
            stub_y,
            plate.centre_x(),
            stub_y + STUB_HEIGHT,
        );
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
        let landing = pad
            .intersection(&riser)
            .expect("the riser starts on its head");
        add_cuts(top, &VIA1, &landing.grow(-VIA1.margin()));
        let track = Rect::new(riser.x0, line_top - OUT_WIDTH, line.x0, line_top).union(&Rect::new(
            riser.x1,
            line_top - OUT_WIDTH,
            line.x1,
            line_top,
        ));
        top.add(Layer::Met2, track);
        via_stack(
            top,
            &Rect::new(line.x0, line_top - OUT_WIDTH, line.x1, line_top),
            Layer::Met2,
            Layer::Met4,
        );
        risers.push(riser);
    }

    Ok(SenseNetwork {
        row,
        capm,
        plate,
        lines: [lines[0], lines[1]],
        risers: [risers[0], risers[1]],
        sense: riser,
    })
}

/// A planned row as the row generator takes it, each letter's nets and size from the
/// schematic's transistor of that name.
pub fn row_of(plan: &RowPlan, schematic: &Subckt) -> Result<Row, CellError> {
    let polarity = match plan.kind {
        Kind::Nfet => Polarity::Nfet,
        Kind::Pfet => Polarity::Pfet,
        other => {
            return refuse(format!(
                "row {} takes {other:?}, not transistors",
                plan.name
            ))
        }
    };
    let mut fingers = BTreeMap::new();
    let mut bodies: Vec<String> = Vec::new();
    for (letter, device) in &plan.letters {
        let name = device.strip_prefix('x').unwrap_or(device);
        let mosfet = mosfet(schematic, name)?;
        if mosfet.model != polarity.model() {
            return refuse(format!(
                "{name} is {}, but row {} takes {}",
                mosfet.model,
                plan.name,
                polarity.model()
            ));
        }
        let placed = plan.slots().filter(|slot| slot == letter).count() as u32;
        if placed != mosfet.multiplier {
            return refuse(format!(
                "{name} has {} fingers and row {} places {placed}",
                mosfet.multiplier, plan.name
            ));
        }
        fingers.insert(
            *letter,
            Finger::new(
                mosfet.gate.name(),
                mosfet.source.name(),
                mosfet.drain.name(),
                mosfet.width_nm,
                mosfet.length_nm,
            ),
        );
        let body = mosfet.body.name().to_string();
        if !bodies.is_empty() && bodies[0] != body {
            return refuse(format!(
                "row {} holds bodies on {} and {body}, but it has one well",
                plan.name, bodies[0]
            ));
        }
        bodies = vec![body];
    }
    Ok(Row {
        polarity,
        pattern: plan.pattern.clone(),
        fingers,
        bodies,
        signal: false,
    })
}

/// The two planned rows of this cell, from the finger counts of both amplifier cells.
pub fn plans(sizing: &Sizing, schematic: &Subckt) -> Result<[RowPlan; 2], CellError> {
    let mut fingers = BTreeMap::new();
    for cell in [&if_ota(sizing)?, schematic] {
        for device in &cell.devices {
            if let Device::Mosfet(mosfet) = device {
                fingers.insert(format!("x{}", mosfet.name), mosfet.multiplier);
            }
        }
    }
    let rows = amplifier_rows(&fingers).map_err(|error| CellError::new(TOP, error))?;
    let find = |name: &str| {
        rows.iter()
            .find(|row| row.cell == TOP && row.name == name)
            .cloned()
            .map_or_else(|| refuse(format!("no {name} row is planned")), Ok)
    };
    Ok([find("error")?, find("mirror")?])
}

/// A row placed in the cell, with its tracks and finger centres in the cell's coordinates.
pub struct PlacedRow {
    pub plan: RowPlan,
    pub layout: RowLayout,
    pub transform: Transform,
    pub bounds: Rect,
    pub tracks: BTreeMap<String, Rect>,
}

impl PlacedRow {
    fn new(plan: RowPlan, layout: RowLayout, transform: Transform) -> PlacedRow {
        let bounds = transform.rect(&layout.bounds);
        let tracks = layout
            .tracks
            .iter()
            .map(|(net, track)| (net.clone(), transform.rect(track)))
            .collect();
        PlacedRow {
            plan,
            layout,
            transform,
            bounds,
            tracks,
        }
    }

    pub fn track(&self, net: &str) -> Result<Rect, CellError> {
        self.tracks.get(net).copied().map_or_else(
            || refuse(format!("row {} has no track {net}", self.plan.name)),
            Ok,
        )
    }

    /// Finger centres of the device `name`, in the cell's coordinates.
    pub fn centres(&self, name: &str) -> Vec<(i64, i64)> {
        self.plan
            .letters
            .iter()
            .filter(|(_, device)| device.strip_prefix('x') == Some(name))
            .flat_map(|(letter, _)| self.layout.centres.get(letter).cloned().unwrap_or_default())
            .map(|(x, y)| self.transform.point(x, y))
            .collect()
    }
}

// Transistor column
const ROW_SPACE: i64 = 600;
const JUMPER_WIDTH: i64 = 400;
const DROP_WIDTH: i64 = 800;
const DROP_SPACE: i64 = 400;
const CC_SPACE: i64 = 1000;

/// Space from the sense plate down to the error row's sense track.
const SENSE_DROP: i64 = 400;

/// The drawn cell and what its tests and notes need.
pub struct Cmfb {
    pub library: Library,
    pub schematic: Subckt,
    pub sense: SenseNetwork,
    pub error: PlacedRow,
    pub mirror: PlacedRow,
    /// Capm of `xcc`.
    pub cc: Vec<Rect>,
    pub bounds: Rect,
}

fn via(top: &mut Cell, cut: &Cut, area: &Rect) {
    let count = add_cuts(top, cut, &area.grow(-cut.margin()));
    assert!(count > 0, "no {} fits {area:?}", cut.layer.name());
}

pub fn draw(sizing: &Sizing) -> Result<Cmfb, CellError> {
    let schematic = if_cmfb(sizing)?;
    let [error_plan, mirror_plan] = plans(sizing, &schematic)?;
    let mut library = Library::default();
    let mut top = Cell::new(TOP);
    let sense = draw_sense(&mut top, &mut library, &schematic)?;
    let refuse_row = |error: crate::layout::row::RowError| CellError::new(TOP, error.0);

    // Error row upside down right of the sense network, its sense track under the plate
    let error_layout = row_of(&error_plan, &schematic)?
        .draw(&format!("{TOP}_error"))
        .map_err(refuse_row)?;
    let Some(own_sense) = error_layout.tracks.get("sense").copied() else {
        return refuse("the error row has no sense track".to_string());
    };
    let column_x = sense.lines[1].x1 + COLUMN_GAP;
    let sense_top = sense.plate.y0 - SENSE_DROP;
    let error = PlacedRow::new(
        error_plan,
        error_layout.clone(),
        Transform::new(
            Orientation::MirrorX,
            column_x - error_layout.bounds.x0,
            sense_top + own_sense.y0,
        ),
    );
    top.place(&error.layout.cell, error.transform);
    library.cells.push(error.layout.cell.clone());

    // Mirror row above it, tracks facing down
    let mirror_layout = row_of(&mirror_plan, &schematic)?
        .draw(&format!("{TOP}_mirror"))
        .map_err(refuse_row)?;
    let mirror = PlacedRow::new(
        mirror_plan,
        mirror_layout.clone(),
        Transform::new(
            Orientation::R0,
            column_x - mirror_layout.bounds.x0,
            error.bounds.y1 + ROW_SPACE - mirror_layout.bounds.y0,
        ),
    );
    top.place(&mirror.layout.cell, mirror.transform);
    library.cells.push(mirror.layout.cell.clone());

    // Sense from the plate's riser to the error row
    let sense_track = error.track("sense")?;
    let riser = sense.sense;
    top.add(Layer::Met2, riser.with_y(sense_track.y0, riser.y1));
    top.add(
        Layer::Met2,
        Rect::new(
            riser.x0,
            sense_track.y0,
            sense_track.x0 + JUMPER_WIDTH,
            sense_track.y1,
        ),
    );

    // Jumpers between the rows near their left ends
    let mut jumper_x = column_x + JUMPER_WIDTH / 2;
    for net in ["mir", "cmc"] {
        let (low, high) = (error.track(net)?, mirror.track(net)?);
        let jumper = Rect::new(jumper_x, low.y0, jumper_x + JUMPER_WIDTH, high.y1);
        top.add(Layer::Met3, jumper);
        for track in [low, high] {
            via(&mut top, &VIA2, &jumper.with_y(track.y0, track.y1));
        }
        jumper_x += JUMPER_WIDTH + M3_SPACE.nm + 100;
    }

    // Drops to xcc right of the rows, and the right edge
    let rows_right = error.bounds.x1.max(mirror.bounds.x1);
    let cmc_x = rows_right + DROP_SPACE;
    let vss_x = cmc_x + DROP_WIDTH + DROP_SPACE;
    let right = vss_x + DROP_WIDTH + DROP_SPACE;

    // Place xcc under everything, its top terminal on the right edge
    let cc_device = passive(&schematic, "cc")?;
    let cc = array(cc_device, &format!("{TOP}_cc"))?;
    let lowest = [error.bounds.y0, sense_track.y0, sense.plate.y0]
        .into_iter()
        .min()
        .expect("three values");
    let cc_shift = Transform::new(
        Orientation::R0,
        right - cc.bounds.x1,
        lowest - CC_SPACE - cc.bounds.y1,
    );
    let array_cell = cc.library.cells.last().expect("the array cell comes last");
    top.place(array_cell, cc_shift);
    library.cells.extend(cc.library.cells.iter().cloned());
    let cc_top = cc_shift.rect(&cc.top);
    let cc_sheet = cc_shift.rect(&cc.bounds);
    let cc_plate = cc_shift.rect(&cc.capm[0]).grow(-TOP_PLATE_INSET);

    // cmc down on met4 into the top plate of xcc
    let cmc = error.track("cmc")?;
    top.add(
        Layer::Met2,
        cmc.with_x(cmc.x1 - JUMPER_WIDTH, cmc_x + DROP_WIDTH),
    );
    let stack = Rect::new(cmc_x, cmc.y0, cmc_x + DROP_WIDTH, cmc.y1);
    via_stack(&mut top, &stack, Layer::Met2, Layer::Met4);
    top.add(
        Layer::Met4,
        Rect::new(
            cmc_x,
            cc_plate.y1 - DROP_WIDTH,
            cmc_x + DROP_WIDTH,
            stack.y1,
        ),
    );

    // vss down on met3 onto the bottom plate of xcc
    let vss = error.track("vss")?;
    let drop = Rect::new(vss_x, cc_sheet.y1 - DROP_WIDTH, vss_x + DROP_WIDTH, vss.y1);
    top.add(Layer::Met3, drop);
    via(&mut top, &VIA2, &drop.with_y(vss.y0, vss.y1));

    // Tie the resistor ring to the error row's vss track, through the channel where the track
    // lies beside the ring's corner
    let ring = sense.row.ring_outer;
    let band = (TAP_WIDTH - RING_M1_WIDTH) / 2;
    let reach = TAP_WIDTH + JUMPER_WIDTH;
    let tie_y = vss
        .y0
        .clamp(ring.y0 + reach, ring.y1 - reach - vss.height());
    let wall = Rect::new(
        ring.x1 - band - RING_M1_WIDTH,
        tie_y,
        ring.x1 - band,
        tie_y + vss.height(),
    );
    let channel = column_x - M2_SPACE.nm - 2 * JUMPER_WIDTH;
    top.add(Layer::Met2, wall.with_x(wall.x0, channel + JUMPER_WIDTH));
    top.add(
        Layer::Met2,
        Rect::new(channel, tie_y, channel + JUMPER_WIDTH, vss.y1).union(&Rect::new(
            channel,
            vss.y0,
            channel + JUMPER_WIDTH,
            tie_y + vss.height(),
        )),
    );
    top.add(Layer::Met2, vss.with_x(channel, vss.x0 + JUMPER_WIDTH));
    let size = VIA1.size.nm;
    top.add(
        Layer::Via1,
        Rect::centred(wall.centre_x(), wall.centre_y(), size, size),
    );

    // Ports on the right edge
    let pin = |rect: &Rect| rect.with_x(right - PORT_WIDTH, right);
    for (row, net) in [
        (&error, "vss"),
        (&error, "ibias_cm"),
        (&error, "vcm"),
        (&mirror, "vdd"),
    ] {
        let track = row.track(net)?;
        let metal = track.with_x(track.x1 - JUMPER_WIDTH, right);
        top.add_port(Layer::Met2, net, metal, pin(&metal));
    }
    let terminal = cc_top.with_x(cc_top.x0, right);
    let cmc_pin = Rect::centred(
        right - PORT_WIDTH / 2,
        terminal.centre_y(),
        PORT_WIDTH,
        PORT_WIDTH,
    );
    top.add_port(Layer::Met4, "cmc", terminal, cmc_pin);

    // Outputs on the top edge
    for (net, riser) in ["out_p", "out_n"].into_iter().zip(sense.risers) {
        let pin = riser.with_y(riser.y1 - PORT_WIDTH, riser.y1);
        top.add_port(Layer::Met2, net, riser, pin);
    }

    library.cells.push(top);
    let bounds = library.bounds(TOP).expect("the cell has shapes");
    Ok(Cmfb {
        library,
        schematic,
        sense,
        error,
        mirror,
        cc: cc.capm.iter().map(|capm| cc_shift.rect(capm)).collect(),
        bounds,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::amplifier::CMFB_PORTS;
    use crate::cells::committed;
    use crate::units::Metre;

    fn resize(sizing: &mut Sizing, name: &str, width_nm: i64, length_nm: i64, units: u32) {
        for device in sizing
            .amplifier
            .resistor
            .iter_mut()
            .chain(&mut sizing.amplifier.capacitor)
        {
            if device.cell == TOP && device.name == name {
                device.width = Metre::from_nm(width_nm);
                device.length = Metre::from_nm(length_nm);
                device.units = units;
            }
        }
    }

    #[test]
    fn rows_hold_the_planned_fingers() {
        let drawn = draw(&committed()).unwrap();
        for row in [&drawn.error, &drawn.mirror] {
            println!("{}: {}", row.plan.name, row.plan.pattern);
            let slots = row.plan.slots().count();
            let placed: usize = row.layout.centres.values().map(Vec::len).sum();
            assert_eq!(placed, slots, "{}", row.plan.name);
            for (letter, device) in &row.plan.letters {
                let name = device.strip_prefix('x').unwrap();
                let mosfet = mosfet(&drawn.schematic, name).unwrap();
                let centres = row.centres(name);
                println!(
                    "  {letter} {name}: {} fingers at {centres:?}",
                    centres.len()
                );
                assert_eq!(centres.len() as u32, mosfet.multiplier, "{name}");
            }
        }
    }

    #[test]
    fn error_pair_straddles_the_row_centre() {
        let drawn = draw(&committed()).unwrap();
        let mean = |name: &str| {
            let centres = drawn.error.centres(name);
            centres.iter().map(|&(x, _)| x).sum::<i64>() as f64 / centres.len() as f64
        };
        let (left, right) = drawn
            .error
            .centres("eb")
            .into_iter()
            .chain(drawn.error.centres("et"))
            .fold((i64::MAX, i64::MIN), |(low, high), (x, _)| {
                (low.min(x), high.max(x))
            });
        let centre = (left + right) as f64 / 2.0;
        let (sense, reference) = (mean("es"), mean("er"));
        println!("xes at {sense} nm and xer at {reference} nm about {centre} nm");
        assert!((sense + reference - 2.0 * centre).abs() <= 1.0);
        assert!(sense != reference);
    }

    #[test]
    fn sense_network_mirrors_about_the_resistor_row() {
        let drawn = draw(&committed()).unwrap();
        let sense = &drawn.sense;
        let centre = sense.row.centre_x();
        let [p, n] = sense.capm;
        let [line_p, line_n] = sense.lines;
        println!(
            "row centre {centre}, capm {p:?} and {n:?}, lines at {} and {}",
            line_p.centre_x(),
            line_n.centre_x()
        );
        assert_eq!(centre - p.x1, n.x0 - centre);
        assert_eq!(centre - line_p.x1, line_n.x0 - centre);
        assert_eq!((line_p.y0, line_p.y1), (line_n.y0, line_n.y1));
        assert_eq!(sense.sense.centre_x(), centre);
        let [rsp, rsn] = [&sense.row.units[0], &sense.row.units[1]];
        assert_eq!(
            (rsp.top.net.as_str(), rsp.bottom.net.as_str()),
            ("out_p", "sense")
        );
        assert_eq!(
            (rsn.top.net.as_str(), rsn.bottom.net.as_str()),
            ("out_n", "sense")
        );
    }

    #[test]
    fn passives_follow_the_schematic() {
        let mut sizing = committed();
        resize(&mut sizing, "xcsn", 5_900, 5_900, 1);
        resize(&mut sizing, "xrsp", 1_410, 60_000, 1);
        let drawn = draw(&sizing).unwrap();
        let markers = drawn.library.rects(TOP, Layer::PolyRes);
        let capm = drawn.library.rects(TOP, Layer::Capm);
        println!("{} markers and {} capm", markers.len(), capm.len());
        assert_eq!(markers.len(), 4);
        assert_eq!(capm.len(), 3);
        for name in ["rsp", "rsn"] {
            let device = passive(&drawn.schematic, name).unwrap();
            let unit = drawn
                .sense
                .row
                .units
                .iter()
                .find(|unit| unit.name == name)
                .unwrap();
            println!("{name}: {} x {} nm", unit.body.width(), unit.body.height());
            assert_eq!(
                (unit.body.width(), unit.body.height()),
                (device.width_nm, device.length_nm)
            );
        }
        assert_eq!(drawn.sense.row.units[0].body.height(), 60_000);
        for (name, rect) in [
            ("csp", drawn.sense.capm[0]),
            ("csn", drawn.sense.capm[1]),
            ("cc", drawn.cc[0]),
        ] {
            let device = passive(&drawn.schematic, name).unwrap();
            println!("{name}: {} x {} nm", rect.width(), rect.height());
            assert_eq!(
                (rect.width(), rect.height()),
                (device.width_nm, device.length_nm)
            );
            assert!(capm.contains(&rect), "{name}");
        }
        assert_eq!(drawn.sense.capm[1].width(), 5_900);
    }

    #[test]
    fn every_port_is_labelled_once_at_the_edge() {
        let drawn = draw(&committed()).unwrap();
        let top = drawn.library.cell(TOP).unwrap();
        for port in CMFB_PORTS {
            let pin = top.port_pin(port).unwrap();
            let bounds = drawn.bounds;
            println!("{port} on {} at {:?}", pin.layer.name(), pin.rect);
            assert!(
                pin.rect.x1 == bounds.x1 || pin.rect.y1 == bounds.y1,
                "{port}"
            );
            assert_ne!(pin.layer, Layer::Met5);
        }
        assert_eq!(top.labels.len(), CMFB_PORTS.len());
        assert!(drawn.library.rects(TOP, Layer::Met5).is_empty());
    }

    #[test]
    fn shapes_stay_on_grid() {
        let drawn = draw(&committed()).unwrap();
        let shapes = drawn.library.flatten(TOP);
        println!("{} shapes", shapes.len());
        for shape in shapes {
            assert!(!shape.rect.is_empty(), "{shape:?}");
            assert!(shape.rect.is_on_grid(GRID.nm), "{shape:?}");
        }
    }

    #[test]
    fn unequal_or_split_sense_devices_are_refused() {
        let cases = [
            ("xrsn", 2_850, 98_100, 1, "one row takes one width"),
            ("xrsp", 1_410, 49_050, 2, "rsp has 2 units"),
            ("xcsp", 4_800, 4_800, 2, "csp has 2 units"),
        ];
        for (name, width, length, units, expected) in cases {
            let mut sizing = committed();
            resize(&mut sizing, name, width, length, units);
            let error = draw(&sizing).err().expect("the drawing is refused");
            println!("{name}: {error}");
            assert!(error.message.contains(expected), "{error}");
        }
    }
}
