// Series-feedback network

use crate::layout::contacts::{add_cuts, VIA1};
use crate::layout::geometry::{Cell, Library, Rect, Transform};
use crate::layout::layers::Layer;
use crate::layout::mosfet::TAP_WIDTH;
use crate::layout::resistor::{DrawnRow, ResistorRow, RowUnit, Terminal};
use crate::netlist::{CellError, Device, Passive, Subckt};
use crate::sizing::Sizing;

use super::amplifier::{Kind, Sized};

pub const TOP: &str = "if_feedback";
pub const ROW: &str = "if_feedback_row";

/// Rf of each half as a chain of units from the output to the pair's
/// source, and Rg across the sources.
pub const FEEDBACK_PORTS: [&str; 5] = ["src_p", "src_n", "out_p", "out_n", "vss"];

/// Units of Rf in each half, xrfp1 to xrfpN and xrfn1 to xrfnN in the sizing.
pub fn feedback_units(sizing: &Sizing) -> u32 {
    let named = |name: &str| {
        sizing
            .amplifier
            .resistor
            .iter()
            .any(|device| device.cell == TOP && device.name == name)
    };
    (1..)
        .take_while(|index| named(&format!("xrfp{index}")))
        .count() as u32
}

pub fn if_feedback(sizing: &Sizing) -> Result<Subckt, CellError> {
    let units = feedback_units(sizing);
    if units == 0 {
        return Err(CellError::new(TOP, "the sizing has no device xrfp1"));
    }

    // Chain each half from its output to its source
    let mut sized = Sized::new(TOP, sizing);
    let mut devices = Vec::new();
    for side in ["p", "n"] {
        for index in 1..=units {
            let node = |index: u32| match index {
                0 => format!("out_{side}"),
                _ if index == units => format!("src_{side}"),
                _ => format!("rf{side}{index}"),
            };
            let (from, to) = (node(index - 1), node(index));
            devices.push(sized.device(
                &format!("xrf{side}{index}"),
                Kind::Resistor,
                &[&from, &to, "vss"],
            )?);
        }
    }
    devices.push(sized.device("xrg", Kind::Resistor, &["src_p", "src_n", "vss"])?);
    sized.finish(&FEEDBACK_PORTS, devices)
}

/// Places of the network's units in the row, as multiples of the unit pitch from its centre.
/// The units of each half lie symmetrically about the centre, so each half has its centroid
/// there, and Rg sits on it. With one unit a half no such split exists, and Rfp and Rfn lie
/// one pitch either side of Rg.
pub fn places(units: u32) -> Vec<(String, i64)> {
    let count = i64::from(units);
    let mut p_side = Vec::new();
    let mut n_side = Vec::new();
    if count == 1 {
        p_side.push(-1);
        n_side.push(1);
    } else {
        // Start an odd count from three places whose sum is zero
        let mut next = 1;
        if count % 2 == 1 {
            p_side.extend([-3, 1, 2]);
            n_side.extend([-2, -1, 3]);
            next = 4;
        }
        for place in next..=count {
            let side = if place % 2 == 0 {
                &mut p_side
            } else {
                &mut n_side
            };
            side.extend([-place, place]);
        }
    }
    p_side.sort();
    n_side.sort();

    let mut places = vec![("rg".to_string(), 0)];
    for (side, list) in [("p", &p_side), ("n", &n_side)] {
        for (index, &place) in list.iter().enumerate() {
            places.push((format!("rf{side}{}", index + 1), place));
        }
    }
    places.sort_by_key(|(_, place)| *place);
    places
}

/// The units from out_p to out_n in the order the current passes them.
fn chain(units: u32) -> Vec<String> {
    let mut order: Vec<String> = (1..=units).map(|index| format!("rfp{index}")).collect();
    order.push("rg".to_string());
    order.extend((1..=units).rev().map(|index| format!("rfn{index}")));
    order
}

// Wiring over the row
const RISER_WIDTH: i64 = 400;
const TRACK_WIDTH: i64 = 400;
const TRACK_PITCH: i64 = 800;
const TRACK_OFFSET: i64 = 300;

/// Clearance from the last track to the ring's inner edge.
const TRACK_CLEARANCE: i64 = 200;

const PORT_WIDTH: i64 = 400;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Left,
    Right,
}

/// One net's wire above or below the row: a met2 track with met1 risers to its pads, run out
/// to the cell's left or right edge when the net is a port.
#[derive(Clone, Debug)]
pub struct Run {
    pub net: String,
    pub side: Side,
    pub pads: Vec<Rect>,
    pub edge: Option<Edge>,
    pub track: usize,
}

impl Run {
    fn span(&self) -> (i64, i64) {
        let x0 = self
            .pads
            .iter()
            .map(|pad| pad.centre_x())
            .min()
            .unwrap_or(0)
            - RISER_WIDTH / 2;
        let x1 = self
            .pads
            .iter()
            .map(|pad| pad.centre_x())
            .max()
            .unwrap_or(0)
            + RISER_WIDTH / 2;
        match self.edge {
            Some(Edge::Left) => (i64::MIN / 2, x1),
            Some(Edge::Right) => (x0, i64::MAX / 2),
            None => (x0, x1),
        }
    }
}

/// The runs of one side, with tracks given so that runs on one track keep a track's width apart.
fn plan_side(row: &DrawnRow, side: Side) -> Vec<Run> {
    let mut runs: Vec<Run> = Vec::new();
    for unit in &row.units {
        let terminal: &Terminal = match side {
            Side::Top => &unit.top,
            Side::Bottom => &unit.bottom,
        };
        match runs.iter_mut().find(|run| run.net == terminal.net) {
            Some(run) => run.pads.push(terminal.pad),
            None => runs.push(Run {
                net: terminal.net.clone(),
                side,
                pads: vec![terminal.pad],
                edge: None,
                track: 0,
            }),
        }
    }

    // Ports leave by the nearer side edge
    let centre = row.centre_x();
    for run in &mut runs {
        if FEEDBACK_PORTS.contains(&run.net.as_str()) {
            let sum: i64 = run.pads.iter().map(|pad| pad.centre_x() - centre).sum();
            run.edge = Some(if sum < 0 { Edge::Left } else { Edge::Right });
        }
    }

    // Give tracks from the row outward, first fit by left end
    runs.sort_by_key(|run| run.span().0);
    let mut ends: Vec<i64> = Vec::new();
    for run in &mut runs {
        let (x0, x1) = run.span();
        match ends.iter().position(|&end| end + TRACK_WIDTH <= x0) {
            Some(track) => {
                run.track = track;
                ends[track] = x1;
            }
            None => {
                run.track = ends.len();
                ends.push(x1);
            }
        }
    }
    runs
}

fn room(runs: &[Run]) -> i64 {
    let tracks = runs.iter().map(|run| run.track + 1).max().unwrap_or(0) as i64;
    if tracks == 0 {
        0
    } else {
        TRACK_OFFSET + (tracks - 1) * TRACK_PITCH + TRACK_WIDTH + TRACK_CLEARANCE
    }
}

/// The drawn cell and what its tests and notes need.
pub struct Feedback {
    pub library: Library,
    pub row: DrawnRow,
    pub runs: Vec<Run>,
    pub bounds: Rect,
    pub schematic: Subckt,
}

fn resistors(schematic: &Subckt) -> Vec<&Passive> {
    schematic
        .devices
        .iter()
        .filter_map(|device| match device {
            Device::Passive(passive) => Some(passive),
            _ => None,
        })
        .collect()
}

/// The row that the schematic asks for, without room for wiring yet.
pub fn resistor_row(schematic: &Subckt, units: u32) -> Result<ResistorRow, CellError> {
    let refuse = |message: String| Err(CellError::new(TOP, message));
    let devices = resistors(schematic);
    let width = devices.first().map(|device| device.width_nm).unwrap_or(0);
    super::check_row_resistors(TOP, &devices)?;

    // Alternate the ends along the chain, so each inner node joins two pads on one side
    let chain = chain(units);
    let mut row_units = Vec::new();
    for (name, _) in places(units) {
        let Some(device) = devices.iter().find(|device| device.name == name) else {
            return refuse(format!("the schematic has no {name}"));
        };
        let step = chain
            .iter()
            .position(|other| *other == name)
            .expect("every placed unit is on the chain");
        let enters_by_plus = !name.starts_with("rfn");
        row_units.push(RowUnit {
            name: name.clone(),
            plus: device.plus.name().to_string(),
            minus: device.minus.name().to_string(),
            length: device.length_nm,
            plus_on_top: (step % 2 == 0) == enters_by_plus,
        });
    }
    let longest = row_units.iter().map(|unit| unit.length).max().unwrap_or(0);
    Ok(ResistorRow {
        width,
        units: row_units,
        dummy_length: longest,
        ring_net: "vss".to_string(),
        room_above: 0,
        room_below: 0,
    })
}

pub fn draw(sizing: &Sizing) -> Result<Feedback, CellError> {
    let schematic = if_feedback(sizing)?;
    let units = feedback_units(sizing);
    let mut asked = resistor_row(&schematic, units)?;
    let refuse = |error: crate::layout::resistor::RowError| CellError::new(TOP, error.0);

    // Plan the wiring on a first drawing, then leave room for it
    let first = asked.draw(ROW).map_err(refuse)?;
    let mut runs = plan_side(&first, Side::Top);
    runs.extend(plan_side(&first, Side::Bottom));
    let (above, below): (Vec<Run>, Vec<Run>) =
        runs.iter().cloned().partition(|run| run.side == Side::Top);
    asked.room_above = room(&above);
    asked.room_below = room(&below);
    let row = asked.draw(ROW).map_err(refuse)?;
    let mut runs = plan_side(&row, Side::Top);
    runs.extend(plan_side(&row, Side::Bottom));

    let mut top = Cell::new(TOP);
    top.place(&row.cell, Transform::IDENTITY);
    let bounds = row.cell.own_bounds().expect("the row has shapes");
    let all = row.units.iter().chain(&row.dummies);
    let pads_top = all.clone().map(|unit| unit.top.pad.y1).max().unwrap_or(0);
    let pads_bottom = all.map(|unit| unit.bottom.pad.y0).min().unwrap_or(0);

    // Tracks, risers and vias
    for run in &runs {
        let offset = TRACK_OFFSET + run.track as i64 * TRACK_PITCH;
        let (y0, y1) = match run.side {
            Side::Top => (pads_top + offset, pads_top + offset + TRACK_WIDTH),
            Side::Bottom => (pads_bottom - offset - TRACK_WIDTH, pads_bottom - offset),
        };
        let (x0, x1) = run.span();
        let track = Rect::new(x0.max(bounds.x0), y0, x1.min(bounds.x1), y1);
        for pad in &run.pads {
            let x = pad.centre_x();
            let half = RISER_WIDTH.min(pad.width()) / 2;
            let riser = match run.side {
                Side::Top => Rect::new(x - half, pad.centre_y(), x + half, y1),
                Side::Bottom => Rect::new(x - half, y0, x + half, pad.centre_y()),
            };
            top.add(Layer::Met1, riser);
            let landing = riser
                .intersection(&track)
                .expect("each riser reaches its track");
            let vias = add_cuts(&mut top, &VIA1, &landing.grow(-VIA1.margin()));
            assert!(vias > 0, "{} has no via1 at {landing:?}", run.net);
        }
        match run.edge {
            Some(edge) => {
                let x = match edge {
                    Edge::Left => track.x0,
                    Edge::Right => track.x1 - PORT_WIDTH,
                };
                let pin = Rect::new(x, y0, x + PORT_WIDTH, y1);
                top.add_port(Layer::Met2, &run.net, track, pin);
            }
            None => top.add(Layer::Met2, track),
        }
    }

    // vss from the ring's bottom side to the cell's bottom edge
    let centre = row.centre_x();
    let tab = Rect::new(
        centre - PORT_WIDTH / 2,
        bounds.y0,
        centre + PORT_WIDTH / 2,
        row.ring_inner.y0 - TAP_WIDTH / 2,
    );
    let pin = tab.with_y(bounds.y0, bounds.y0 + PORT_WIDTH.min(tab.height()));
    top.add_port(Layer::Met1, "vss", tab, pin);

    let mut library = Library::default();
    library.cells.push(row.cell.clone());
    library.cells.push(top);
    let bounds = library.bounds(TOP).expect("the network has shapes");
    Ok(Feedback {
        library,
        row,
        runs,
        bounds,
        schematic,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::committed;

    #[test]
    fn each_half_has_its_centroid_at_the_centre() {
        for units in 2..=6 {
            let places = places(units);
            let names: Vec<&str> = places.iter().map(|(name, _)| name.as_str()).collect();
            println!("{units} units a half: {}", names.join(" "));
            assert_eq!(places.len() as u32, 2 * units + 1);
            for prefix in ["rfp", "rfn", "rg"] {
                let mine: Vec<i64> = places
                    .iter()
                    .filter(|(name, _)| name.starts_with(prefix))
                    .map(|(_, place)| *place)
                    .collect();
                assert_eq!(mine.iter().sum::<i64>(), 0, "{prefix} at {mine:?}");
            }
            let mut seen: Vec<i64> = places.iter().map(|(_, place)| *place).collect();
            seen.dedup();
            assert_eq!(seen.len(), places.len(), "two units share a place");
        }
    }

    #[test]
    fn one_unit_a_half_mirrors_about_rg() {
        let places = places(1);
        assert_eq!(
            places,
            vec![
                ("rfp1".to_string(), -1),
                ("rg".to_string(), 0),
                ("rfn1".to_string(), 1)
            ]
        );
    }

    #[test]
    fn drawn_centroids_sit_on_the_row_centre() {
        let drawn = draw(&committed()).unwrap();
        let centre = drawn.row.centre_x();
        let order: Vec<&str> = drawn
            .row
            .units
            .iter()
            .map(|unit| unit.name.as_str())
            .collect();
        println!("row: d {} d", order.join(" "));
        assert_eq!(order, ["rfp1", "rfn1", "rg", "rfn2", "rfp2"]);
        for prefix in ["rfp", "rfn", "rg"] {
            let xs: Vec<i64> = drawn
                .row
                .units
                .iter()
                .filter(|unit| unit.name.starts_with(prefix))
                .map(|unit| 2 * unit.body.centre_x())
                .collect();
            let sum: i64 = xs.iter().map(|x| x - 2 * centre).sum();
            println!(
                "{prefix}: centroid {} nm from the centre",
                sum as f64 / 2.0 / xs.len() as f64
            );
            assert!(
                sum.abs() <= 10 * xs.len() as i64,
                "{prefix} off centre by {sum}"
            );
        }
    }

    #[test]
    fn units_follow_the_schematic() {
        let sizing = committed();
        let drawn = draw(&sizing).unwrap();
        let devices = resistors(&drawn.schematic);
        assert_eq!(devices.len(), drawn.row.units.len());
        for device in devices {
            let unit = drawn
                .row
                .units
                .iter()
                .find(|unit| unit.name == device.name)
                .unwrap_or_else(|| panic!("{} is not drawn", device.name));
            assert_eq!(unit.body.height(), device.length_nm, "{}", device.name);
            assert_eq!(unit.body.width(), device.width_nm, "{}", device.name);
            let mut nets = [unit.top.net.as_str(), unit.bottom.net.as_str()];
            let mut asked = [device.plus.name(), device.minus.name()];
            nets.sort();
            asked.sort();
            assert_eq!(nets, asked, "{}", device.name);
        }
    }

    #[test]
    fn a_longer_unit_is_drawn_longer() {
        let mut sizing = committed();
        for resistor in &mut sizing.amplifier.resistor {
            if resistor.cell == TOP && resistor.name == "xrfn1" {
                resistor.length = crate::units::Metre::from_nm(10_000);
            }
        }
        let drawn = draw(&sizing).unwrap();
        for unit in &drawn.row.units {
            let expected = if unit.name == "rfn1" { 10_000 } else { 5_000 };
            println!("{}: {} nm", unit.name, unit.body.height());
            assert_eq!(unit.body.height(), expected);
        }
        assert_eq!(drawn.row.dummies[0].body.height(), 10_000);
    }

    #[test]
    fn every_port_is_labelled_once_at_the_edge() {
        let drawn = draw(&committed()).unwrap();
        let top = drawn.library.cell(TOP).unwrap();
        for port in FEEDBACK_PORTS {
            let pin = top.port_pin(port).unwrap();
            let bounds = drawn.bounds;
            println!("{port} on {} at {:?}", pin.layer.name(), pin.rect);
            assert!(
                pin.rect.reaches_edge_of(&bounds),
                "{port} is not at the cell edge"
            );
        }
        assert_eq!(top.labels.len(), FEEDBACK_PORTS.len());
    }

    #[test]
    fn runs_on_one_track_keep_apart() {
        let drawn = draw(&committed()).unwrap();
        for (index, run) in drawn.runs.iter().enumerate() {
            for other in &drawn.runs[index + 1..] {
                if run.side == other.side && run.track == other.track {
                    let (a0, a1) = run.span();
                    let (b0, b1) = other.span();
                    assert!(
                        a1 + TRACK_WIDTH <= b0 || b1 + TRACK_WIDTH <= a0,
                        "{} and {}",
                        run.net,
                        other.net
                    );
                }
            }
            println!(
                "{} on {:?} track {} with {} pads",
                run.net,
                run.side,
                run.track,
                run.pads.len()
            );
        }
    }

    #[test]
    fn two_widths_are_refused() {
        let mut sizing = committed();
        for resistor in &mut sizing.amplifier.resistor {
            if resistor.cell == TOP && resistor.name == "xrg" {
                resistor.width = crate::units::Metre::from_nm(2_850);
            }
        }
        let error = draw(&sizing).err().expect("two widths are refused");
        println!("refused: {error}");
        assert!(error.message.contains("one row takes one width"));
    }
}
