// OTA layout

use std::collections::{BTreeMap, BTreeSet};

use crate::layout::contacts::{add_cuts, VIA1, VIA2, VIA3};
use crate::layout::geometry::{bounding, Cell, Library, Rect, Transform};
use crate::layout::layers::Layer;
use crate::layout::mim::MimArray;
use crate::layout::mosfet::TAP_WIDTH;
use crate::layout::resistor::{ResistorRow, RowUnit};
use crate::layout::row::{Finger, Polarity, Row, RowLayout, DUMMY, WELL_BREAK};
use crate::layout::rules::GRID;
use crate::netlist::{CellError, Device, Mosfet, Passive, Subckt};
use crate::sizing::Sizing;

use super::amplifier::{if_cmfb, if_ota, Kind, CAPACITOR, OTA_PORTS, RESISTOR};
use super::rows::{amplifier_rows, RowPlan};

pub const TOP: &str = "if_ota";

/// Rows of the left column, top down: the pfets.
const LEFT_ROWS: [&str; 3] = ["mirror", "pair_top", "pair_bottom"];

/// Rows of the right column, top down, above the resistors and the capacitors.
const RIGHT_ROWS: [&str; 2] = ["drivers", "loads"];

/// Rows whose gates carry the signal, each finger contacted at both ends.
const SIGNAL_ROWS: [&str; 3] = ["pair_top", "pair_bottom", "drivers"];

// Met3 spines in the channels
const SPINE_WIDTH: i64 = 400;
const SPINE_PITCH: i64 = 800;
const CHANNEL_MARGIN: i64 = 1000;

/// Vertical space between blocks, more than the n-well space of wells on different nets.
const BLOCK_GAP: i64 = 2000;

// Tracks over the resistor row
const RISER_WIDTH: i64 = 400;
const TRACK_WIDTH: i64 = 400;
const TRACK_PITCH: i64 = 800;
const TRACK_OFFSET: i64 = 300;
const TRACK_CLEARANCE: i64 = 200;

/// Met4 past each capacitor's top terminal to its via stack, which keeps the met3 landing clear
/// of the capm by more than Magic's capm.11.
const TOP_PLATE_EXTENSION: i64 = 1600;
const LANDING: i64 = 800;

/// Port pins at the cell edge.
const PIN_LENGTH: i64 = 400;

/// Met2 spacing that the routing keeps between nets, over the m2.2 minimum.
const ROUTE_SPACE: i64 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Channel {
    Left,
    Middle,
    Right,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Column {
    Left,
    Right,
}

/// A placed part of the cell with its met2 tracks by net, in the top cell's coordinates.
#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub bounds: Rect,
    pub tracks: Vec<(String, Rect)>,
}

/// One net's met3 spine in a channel.
#[derive(Clone, Debug)]
pub struct Spine {
    pub net: String,
    pub channel: Channel,
    pub rect: Rect,
}

/// The drawn cell and what its tests and notes need.
pub struct Ota {
    pub library: Library,
    pub schematic: Subckt,
    pub plans: Vec<RowPlan>,
    pub blocks: Vec<Block>,
    pub spines: Vec<Spine>,
    /// Met2 and met3 of the routing by net, tracks included.
    pub wiring: Vec<(String, Layer, Rect)>,
    /// Finger centres of each row by letter, in the top cell's coordinates.
    pub centres: BTreeMap<String, BTreeMap<char, Vec<(i64, i64)>>>,
    pub bounds: Rect,
}

impl Ota {
    /// Drawn gates (poly over diffusion) of one device, found under the finger centres of its
    /// letter in every row that holds it.
    pub fn gates(&self, device: &str) -> Vec<Rect> {
        let shapes = self.library.flatten(TOP);
        let poly: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Poly)
            .map(|shape| shape.rect)
            .collect();
        let diff: Vec<Rect> = shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Diff)
            .map(|shape| shape.rect)
            .collect();
        let mut gates = Vec::new();
        for plan in &self.plans {
            let Some(letter) = plan
                .letters
                .iter()
                .find(|(_, name)| *name == device)
                .map(|(letter, _)| *letter)
            else {
                continue;
            };
            let centres = self
                .centres
                .get(plan.name)
                .and_then(|row| row.get(&letter))
                .cloned()
                .unwrap_or_default();
            for (x, y) in centres {
                let island = diff.iter().find(|rect| rect.contains_point(x, y));
                let gate = island.and_then(|island| {
                    poly.iter()
                        .filter_map(|rect| rect.intersection(island))
                        .find(|gate| gate.contains_point(x, y))
                });
                if let Some(gate) = gate {
                    gates.push(gate);
                }
            }
        }
        gates
    }
}

fn refuse<T>(message: impl Into<String>) -> Result<T, CellError> {
    Err(CellError::new(TOP, message))
}

fn mosfets(schematic: &Subckt) -> BTreeMap<String, &Mosfet> {
    schematic
        .devices
        .iter()
        .filter_map(|device| match device {
            Device::Mosfet(mosfet) => Some((format!("x{}", mosfet.name), mosfet)),
            _ => None,
        })
        .collect()
}

fn passives<'a>(schematic: &'a Subckt, model: &str) -> Vec<&'a Passive> {
    schematic
        .devices
        .iter()
        .filter_map(|device| match device {
            Device::Passive(passive) if passive.model.ends_with(model) => Some(passive),
            _ => None,
        })
        .collect()
}

/// The matched row of a plan, each letter drawn as its schematic device.
fn row(plan: &RowPlan, devices: &BTreeMap<String, &Mosfet>) -> Result<Row, CellError> {
    let polarity = match plan.kind {
        Kind::Nfet => Polarity::Nfet,
        Kind::Pfet => Polarity::Pfet,
        _ => return refuse(format!("row {} holds no transistors", plan.name)),
    };
    let mut fingers = BTreeMap::new();
    for (letter, name) in &plan.letters {
        let Some(device) = devices.get(*name) else {
            return refuse(format!("the schematic has no {name} for row {}", plan.name));
        };
        if device.model != polarity.model() {
            return refuse(format!(
                "{name} is a {}, not a {}",
                device.model,
                polarity.model()
            ));
        }
        fingers.insert(
            *letter,
            Finger::new(
                device.gate.name(),
                device.source.name(),
                device.drain.name(),
                device.width_nm,
                device.length_nm,
            ),
        );
    }

    // Take each well's body from the devices in it
    let mut bodies = Vec::new();
    for segment in plan.pattern.split(WELL_BREAK) {
        let nets: BTreeSet<&str> = segment
            .split_whitespace()
            .filter_map(|token| token.chars().next())
            .filter(|&letter| letter != DUMMY)
            .filter_map(|letter| plan.device(letter))
            .filter_map(|name| devices.get(name))
            .map(|device| device.body.name())
            .collect();
        match nets.len() {
            1 => bodies.push(nets.into_iter().next().unwrap().to_string()),
            0 => return refuse(format!("a well of row {} holds only dummies", plan.name)),
            _ => {
                return refuse(format!(
                    "a well of row {} holds bodies on {}",
                    plan.name,
                    nets.into_iter().collect::<Vec<_>>().join(" and ")
                ))
            }
        }
    }
    Ok(Row {
        polarity,
        pattern: plan.pattern.clone(),
        fingers,
        bodies,
        signal: SIGNAL_ROWS.contains(&plan.name),
    })
}

/// Resistors in one row, each matched pair placed symmetrically about the singles in the
/// middle. A pair is two names that differ only in a last letter of p and n.
fn resistor_row(schematic: &Subckt) -> Result<ResistorRow, CellError> {
    let devices = passives(schematic, RESISTOR);
    let Some(first) = devices.first() else {
        return refuse("the schematic has no resistors");
    };
    let width = first.width_nm;
    super::check_row_resistors(TOP, &devices)?;

    // Sort into pairs and singles
    let partner = |name: &str| name.strip_suffix('p').map(|stem| format!("{stem}n"));
    let mut left = Vec::new();
    let mut right = Vec::new();
    let mut singles = Vec::new();
    for device in &devices {
        let paired = partner(&device.name)
            .and_then(|other| devices.iter().find(|candidate| candidate.name == other));
        let is_partner = device
            .name
            .strip_suffix('n')
            .is_some_and(|stem| devices.iter().any(|other| other.name == format!("{stem}p")));
        match paired {
            Some(other) => {
                left.push(*device);
                right.push(*other);
            }
            None if !is_partner => singles.push(*device),
            None => {}
        }
    }
    let order: Vec<&Passive> = left
        .iter()
        .chain(&singles)
        .chain(right.iter().rev())
        .copied()
        .collect();

    // Signal ends on top, so every vss end is wired below
    let units: Vec<RowUnit> = order
        .iter()
        .map(|device| RowUnit {
            name: device.name.clone(),
            plus: device.plus.name().to_string(),
            minus: device.minus.name().to_string(),
            length: device.length_nm,
            plus_on_top: device.plus.name() != "vss",
        })
        .collect();
    Ok(ResistorRow {
        width,
        dummy_length: units[0].length,
        units,
        ring_net: "vss".to_string(),
        room_above: 0,
        room_below: 0,
    })
}

fn room(tracks: usize) -> i64 {
    if tracks == 0 {
        0
    } else {
        TRACK_OFFSET + (tracks as i64 - 1) * TRACK_PITCH + TRACK_WIDTH + TRACK_CLEARANCE
    }
}

/// The resistor row with one met2 track a net above and below it, each joined to its pads by
/// met1 risers, and the vss track tied to both sides of the ring. Shapes are in the row's own
/// coordinates.
fn draw_resistors(schematic: &Subckt) -> Result<(Cell, Vec<(String, Rect)>), CellError> {
    let mut asked = resistor_row(schematic)?;
    let fail = |error: crate::layout::resistor::RowError| CellError::new(TOP, error.0);

    // Count the nets of each side on a first drawing
    let nets_of = |units: &[RowUnit], top: bool| {
        let mut nets: Vec<String> = Vec::new();
        for unit in units {
            let net = if unit.plus_on_top == top {
                &unit.plus
            } else {
                &unit.minus
            };
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
        nets
    };
    let above = nets_of(&asked.units, true);
    let below = nets_of(&asked.units, false);
    asked.room_above = room(above.len());
    asked.room_below = room(below.len());
    let drawn = asked.draw(&format!("{TOP}_resistors")).map_err(fail)?;
    let mut cell = drawn.cell.clone();
    let pads_top = drawn
        .units
        .iter()
        .map(|unit| unit.top.pad.y1)
        .max()
        .unwrap();
    let pads_bottom = drawn
        .units
        .iter()
        .map(|unit| unit.bottom.pad.y0)
        .min()
        .unwrap();

    let mut tracks = Vec::new();
    for (nets, top) in [(&above, true), (&below, false)] {
        for (index, net) in nets.iter().enumerate() {
            let offset = TRACK_OFFSET + index as i64 * TRACK_PITCH;
            let (y0, y1) = if top {
                (pads_top + offset, pads_top + offset + TRACK_WIDTH)
            } else {
                (pads_bottom - offset - TRACK_WIDTH, pads_bottom - offset)
            };
            let pads: Vec<Rect> = drawn
                .units
                .iter()
                .map(|unit| {
                    if top {
                        unit.top.clone()
                    } else {
                        unit.bottom.clone()
                    }
                })
                .filter(|terminal| &terminal.net == net)
                .map(|terminal| terminal.pad)
                .collect();
            let xs: Vec<i64> = pads.iter().map(Rect::centre_x).collect();
            let mut track = Rect::new(
                xs.iter().min().unwrap() - RISER_WIDTH / 2,
                y0,
                xs.iter().max().unwrap() + RISER_WIDTH / 2,
                y1,
            );

            // Tie the ring to vss on both of its sides
            if net == &asked.ring_net {
                let centre = TAP_WIDTH / 2;
                let walls = [drawn.ring_inner.x0 - centre, drawn.ring_inner.x1 + centre];
                track = track.with_x(walls[0] - RISER_WIDTH / 2, walls[1] + RISER_WIDTH / 2);
                for wall in walls {
                    let via = Rect::centred(wall, track.centre_y(), 150, 150);
                    cell.add(Layer::Via1, via);
                }
            }
            for pad in &pads {
                let x = pad.centre_x();
                let riser = if top {
                    Rect::new(x - RISER_WIDTH / 2, pad.centre_y(), x + RISER_WIDTH / 2, y1)
                } else {
                    Rect::new(x - RISER_WIDTH / 2, y0, x + RISER_WIDTH / 2, pad.centre_y())
                };
                cell.add(Layer::Met1, riser);
                let landing = riser
                    .intersection(&track)
                    .expect("each riser reaches its track");
                let count = add_cuts(&mut cell, &VIA1, &landing.grow(-VIA1.margin()));
                assert!(count > 0, "{net} has no via1 at {landing:?}");
            }
            cell.add(Layer::Met2, track);
            tracks.push((net.clone(), track));
        }
    }
    Ok((cell, tracks))
}

/// A capacitor as a MiM array with a met2 landing at each terminal: the bottom plate's on the
/// left, the top plate's on the right past a met4 extension. Shapes are in the array's own
/// coordinates; the landings are returned as tracks.
fn draw_capacitor(
    device: &Passive,
    library: &mut Library,
) -> Result<(Cell, Rect, Vec<(String, Rect)>), CellError> {
    let name = format!("{TOP}_{}", device.name);
    let layout = MimArray {
        unit_width: device.width_nm,
        unit_length: device.length_nm,
        units: device.units,
    }
    .draw(&name)
    .map_err(|error| CellError::new(TOP, format!("{}: {error}", device.name)))?;
    let mut cell = layout
        .library
        .cells
        .last()
        .expect("the array cell comes last")
        .clone();
    for unit in &layout.library.cells[..layout.library.cells.len() - 1] {
        library.cells.push(unit.clone());
    }

    // Bottom plate: via2 under the met3 terminal
    let bottom = Rect::new(
        layout.bottom.x0,
        layout.bottom.centre_y() - LANDING / 2,
        layout.bottom.x0 + LANDING,
        layout.bottom.centre_y() - LANDING / 2 + LANDING,
    );
    cell.add(Layer::Met2, bottom);
    let count = add_cuts(&mut cell, &VIA2, &bottom.grow(-VIA2.margin()));
    assert!(count > 0);

    // Top plate: met4 on to a via3 and via2 stack
    let reach = layout
        .top
        .with_x(layout.top.x1 - GRID.nm, layout.top.x1 + TOP_PLATE_EXTENSION);
    cell.add(Layer::Met4, reach);
    let top = Rect::new(
        reach.x1 - LANDING,
        reach.centre_y() - LANDING / 2,
        reach.x1,
        reach.centre_y() - LANDING / 2 + LANDING,
    );
    cell.add(Layer::Met3, top);
    cell.add(Layer::Met2, top);
    add_cuts(&mut cell, &VIA3, &top.grow(-VIA3.margin()));
    add_cuts(&mut cell, &VIA2, &top.grow(-VIA2.margin()));

    let bounds = layout.bounds.union(&reach);
    let tracks = vec![
        (device.minus.name().to_string(), bottom),
        (device.plus.name().to_string(), top),
    ];
    Ok((cell, bounds, tracks))
}

/// A part drawn in its own cell, before placement.
struct Part {
    cell: Cell,
    bounds: Rect,
    tracks: Vec<(String, Rect)>,
    centres: BTreeMap<char, Vec<(i64, i64)>>,
}

impl Part {
    fn from_row(layout: RowLayout) -> Part {
        Part {
            bounds: layout.bounds,
            tracks: layout
                .tracks
                .iter()
                .map(|(net, rect)| (net.clone(), *rect))
                .collect(),
            centres: layout.centres,
            cell: layout.cell,
        }
    }
}

pub fn draw(sizing: &Sizing) -> Result<Ota, CellError> {
    let schematic = if_ota(sizing)?;
    let devices = mosfets(&schematic);

    // Row plans from the fingers of both amplifier cells
    let cmfb = if_cmfb(sizing)?;
    let mut fingers: BTreeMap<String, u32> = BTreeMap::new();
    for (name, device) in devices.iter().chain(mosfets(&cmfb).iter()) {
        fingers.insert(name.clone(), device.multiplier);
    }
    let plans: Vec<RowPlan> = amplifier_rows(&fingers)
        .map_err(|message| CellError::new(TOP, message))?
        .into_iter()
        .filter(|plan| plan.cell == TOP)
        .collect();

    // Draw every part
    let mut library = Library::default();
    let mut parts: BTreeMap<String, Part> = BTreeMap::new();
    for plan in &plans {
        let name = format!("{TOP}_{}", plan.name);
        let layout = row(plan, &devices)?
            .draw(&name)
            .map_err(|error| CellError::new(TOP, error.0))?;
        parts.insert(plan.name.to_string(), Part::from_row(layout));
    }
    for name in LEFT_ROWS.iter().chain(&RIGHT_ROWS) {
        if !parts.contains_key(*name) {
            return refuse(format!("the row plans hold no row {name}"));
        }
    }
    let (cell, tracks) = draw_resistors(&schematic)?;
    parts.insert(
        "resistors".to_string(),
        Part {
            bounds: cell.own_bounds().expect("the resistor row has shapes"),
            cell,
            tracks,
            centres: BTreeMap::new(),
        },
    );
    let capacitors = passives(&schematic, CAPACITOR);
    let mut capacitor_names = Vec::new();
    for device in &capacitors {
        let (cell, bounds, tracks) = draw_capacitor(device, &mut library)?;
        capacitor_names.push(device.name.clone());
        parts.insert(
            device.name.clone(),
            Part {
                cell,
                bounds,
                tracks,
                centres: BTreeMap::new(),
            },
        );
    }

    // Columns top down
    let left: Vec<String> = LEFT_ROWS.iter().map(|name| name.to_string()).collect();
    let mut right: Vec<String> = RIGHT_ROWS.iter().map(|name| name.to_string()).collect();
    right.push("resistors".to_string());
    right.extend(capacitor_names.iter().cloned());

    // Nets and their channels
    let mut columns_of: BTreeMap<String, BTreeSet<(bool, String)>> = BTreeMap::new();
    for (names, is_left) in [(&left, true), (&right, false)] {
        for name in names {
            for (net, _) in &parts[name].tracks {
                columns_of
                    .entry(net.clone())
                    .or_default()
                    .insert((is_left, name.clone()));
            }
        }
    }
    let mut channels: BTreeMap<String, Channel> = BTreeMap::new();
    let mut spined: Vec<String> = Vec::new();
    for (net, places) in &columns_of {
        let on_left = places.iter().any(|(is_left, _)| *is_left);
        let on_right = places.iter().any(|(is_left, _)| !*is_left);
        let channel = match (on_left, on_right) {
            (true, true) => Channel::Middle,
            (true, false) => Channel::Left,
            _ => Channel::Right,
        };
        channels.insert(net.clone(), channel);
        let track_count: usize = places
            .iter()
            .map(|(_, name)| parts[name].tracks.iter().filter(|(n, _)| n == net).count())
            .sum();
        if track_count > 1 || channel == Channel::Middle {
            spined.push(net.clone());
        }
    }
    for port in OTA_PORTS {
        if !channels.contains_key(port) {
            return refuse(format!("port {port} reaches no track"));
        }
    }

    // Spines of each channel, the p and n halves mirrored about the channel's middle
    let order = |channel: Channel| -> Vec<String> {
        let nets: Vec<String> = spined
            .iter()
            .filter(|net| channels[*net] == channel)
            .cloned()
            .collect();
        mirrored(&nets)
    };
    let left_spines = order(Channel::Left);
    let middle_spines = order(Channel::Middle);
    let right_spines = order(Channel::Right);
    let channel_width = |count: usize| {
        2 * CHANNEL_MARGIN + count as i64 * SPINE_PITCH - (SPINE_PITCH - SPINE_WIDTH)
    };

    // Place the columns and channels left to right
    let width_of = |names: &[String]| {
        names
            .iter()
            .map(|name| parts[name].bounds.width())
            .max()
            .unwrap()
    };
    let edge_left = 0;
    let left_column_x = edge_left + channel_width(left_spines.len());
    let left_width = width_of(&left);
    let middle_x = left_column_x + left_width;
    let right_column_x = middle_x + channel_width(middle_spines.len());
    let right_width = width_of(&right);
    let right_channel_x = right_column_x + right_width;
    let edge_right = right_channel_x + channel_width(right_spines.len());
    let spine_x = |start: i64, index: usize| start + CHANNEL_MARGIN + index as i64 * SPINE_PITCH;

    // Try the right column lower in small steps until the middle channel's reaches keep apart
    let mut shift = 0;
    let placed = loop {
        let mut blocks = Vec::new();
        let mut transforms = BTreeMap::new();
        for (names, column) in [(&left, Column::Left), (&right, Column::Right)] {
            let mut top_y = if column == Column::Left { 0 } else { -shift };
            for name in names {
                let part = &parts[name];
                // Pfets flush with the middle channel, the right column flush with it too
                let dx = match column {
                    Column::Left => middle_x - part.bounds.x1,
                    Column::Right => right_column_x - part.bounds.x0,
                };
                let dy = top_y - part.bounds.y1;
                let transform = Transform::new(crate::layout::geometry::Orientation::R0, dx, dy);
                let bounds = transform.rect(&part.bounds);
                blocks.push(Block {
                    name: name.clone(),
                    bounds,
                    tracks: part
                        .tracks
                        .iter()
                        .map(|(net, rect)| (net.clone(), transform.rect(rect)))
                        .collect(),
                });
                transforms.insert(name.clone(), transform);
                top_y = bounds.y0 - BLOCK_GAP;
            }
        }
        let spines = spine_rects(
            &blocks,
            &channels,
            [
                (Channel::Left, &left_spines, edge_left),
                (Channel::Middle, &middle_spines, middle_x),
                (Channel::Right, &right_spines, right_channel_x),
            ],
            spine_x,
        );
        let reaches = reaches(&blocks, &channels, &spines);
        if clashes(&reaches).is_none() {
            break (blocks, transforms, spines, reaches);
        }
        shift += 500;
        if shift > 20_000 {
            let (a, b) = clashes(&reaches).unwrap();
            return refuse(format!("no placement keeps the met2 of {a} and {b} apart"));
        }
    };
    let (blocks, transforms, mut spines, reaches) = placed;

    // Place the parts
    let mut top = Cell::new(TOP);
    for name in left.iter().chain(&right) {
        let part = &parts[name];
        library.cells.push(part.cell.clone());
        top.place(&part.cell, transforms[name]);
    }
    let floor = blocks.iter().map(|block| block.bounds.y0).min().unwrap();

    // Run the middle channel's ports down to the bottom edge
    for spine in &mut spines {
        if spine.channel == Channel::Middle && OTA_PORTS.contains(&spine.net.as_str()) {
            spine.rect.y0 = floor;
        }
    }

    // Reaches along met2, with each port on the track nearest its edge
    let mut wiring: Vec<(String, Layer, Rect)> = Vec::new();
    let mut ported: BTreeSet<String> = BTreeSet::new();
    for (_, net, rect) in &reaches {
        let channel = channels[net];
        let mut reach = *rect;
        let is_port = OTA_PORTS.contains(&net.as_str()) && channel != Channel::Middle;
        if is_port && !ported.contains(net) {
            ported.insert(net.clone());
            let (x0, x1) = match channel {
                Channel::Left => (edge_left, reach.x1),
                _ => (reach.x0, edge_right),
            };
            reach = reach.with_x(x0, x1);
            let pin = match channel {
                Channel::Left => reach.with_x(x0, x0 + PIN_LENGTH),
                _ => reach.with_x(x1 - PIN_LENGTH, x1),
            };
            top.add_port(Layer::Met2, net, reach, pin);
        } else {
            top.add(Layer::Met2, reach);
        }
        wiring.push((net.clone(), Layer::Met2, reach));

        // Via2 where the reach crosses its spine
        if let Some(spine) = spines.iter().find(|spine| &spine.net == net) {
            if let Some(landing) = reach.intersection(&spine.rect) {
                let count = add_cuts(&mut top, &VIA2, &landing.grow(-VIA2.margin()));
                assert!(count > 0, "{net}: no via2 at {landing:?}");
            }
        }
    }
    for spine in &spines {
        if spine.channel == Channel::Middle && OTA_PORTS.contains(&spine.net.as_str()) {
            let pin = spine.rect.with_y(floor, floor + PIN_LENGTH);
            top.add_port(Layer::Met3, &spine.net, spine.rect, pin);
        } else {
            top.add(Layer::Met3, spine.rect);
        }
        wiring.push((spine.net.clone(), Layer::Met3, spine.rect));
    }
    for port in OTA_PORTS {
        let labelled = top.labels.iter().filter(|label| label.text == port).count();
        if labelled != 1 {
            return refuse(format!("port {port} has {labelled} labels"));
        }
    }
    library.cells.push(top);
    let bounds = library.bounds(TOP).expect("the OTA has shapes");
    let mut centres = BTreeMap::new();
    for plan in &plans {
        let transform = transforms[plan.name];
        let moved = parts[plan.name]
            .centres
            .iter()
            .map(|(letter, points)| {
                let points = points
                    .iter()
                    .map(|&(x, y)| transform.point(x, y))
                    .collect::<Vec<_>>();
                (*letter, points)
            })
            .collect();
        centres.insert(plan.name.to_string(), moved);
    }
    Ok(Ota {
        library,
        schematic,
        plans,
        blocks,
        spines,
        wiring,
        centres,
        bounds,
    })
}

/// Nets in mirror order: the p halves of the pairs, the unpaired nets and the n halves in
/// reverse, so every pair lies symmetrically about the middle and the unpaired nets keep the
/// halves apart. A pair is two names that differ only in a last letter of p and n.
pub fn mirrored(nets: &[String]) -> Vec<String> {
    let partner = |net: &str| {
        let stem = net.strip_suffix('p')?;
        let other = format!("{stem}n");
        nets.contains(&other).then_some(other)
    };
    let mut singles: Vec<String> = Vec::new();
    let mut pairs: Vec<(String, String)> = Vec::new();
    for net in nets {
        if let Some(other) = partner(net) {
            pairs.push((net.clone(), other));
        } else if !net
            .strip_suffix('n')
            .is_some_and(|stem| nets.contains(&format!("{stem}p")))
        {
            singles.push(net.clone());
        }
    }
    singles.sort();
    pairs.sort();
    let mut order: Vec<String> = pairs.iter().rev().map(|(p, _)| p.clone()).collect();
    order.extend(singles);
    order.extend(pairs.iter().map(|(_, n)| n.clone()));
    order
}

/// One spine a spined net, from its lowest to its highest track.
fn spine_rects(
    blocks: &[Block],
    channels: &BTreeMap<String, Channel>,
    order: [(Channel, &Vec<String>, i64); 3],
    spine_x: impl Fn(i64, usize) -> i64,
) -> Vec<Spine> {
    let mut spines = Vec::new();
    for (channel, nets, start) in order {
        for (index, net) in nets.iter().enumerate() {
            debug_assert_eq!(channels[net], channel);
            let ys: Vec<Rect> = blocks
                .iter()
                .flat_map(|block| &block.tracks)
                .filter(|(name, _)| name == net)
                .map(|(_, rect)| *rect)
                .collect();
            let span = bounding(ys).expect("a spined net has tracks");
            let x = spine_x(start, index);
            spines.push(Spine {
                net: net.clone(),
                channel,
                rect: Rect::new(x, span.y0, x + SPINE_WIDTH, span.y1),
            });
        }
    }
    spines
}

/// Every track run on along met2 to its spine, or to the column's outer side for a port
/// without one.
fn reaches(
    blocks: &[Block],
    channels: &BTreeMap<String, Channel>,
    spines: &[Spine],
) -> Vec<(usize, String, Rect)> {
    let mut reaches = Vec::new();
    for (index, block) in blocks.iter().enumerate() {
        for (net, track) in &block.tracks {
            let spine = spines.iter().find(|spine| &spine.net == net);
            let reach = match (spine, channels[net]) {
                (Some(spine), _) => track.union(&spine.rect.with_y(track.y0, track.y1)),
                (None, Channel::Left) => track.with_x(track.x0 - CHANNEL_MARGIN, track.x1),
                (None, _) => track.with_x(track.x0, track.x1 + CHANNEL_MARGIN),
            };
            reaches.push((index, net.clone(), reach));
        }
    }
    reaches
}

/// The first two nets of different blocks whose met2 reaches come closer than the routing space.
fn clashes(reaches: &[(usize, String, Rect)]) -> Option<(String, String)> {
    for (index, (block, net, rect)) in reaches.iter().enumerate() {
        for (other_block, other, other_rect) in &reaches[index + 1..] {
            if block != other_block
                && net != other
                && rect.grow(ROUTE_SPACE).intersection(other_rect).is_some()
            {
                return Some((net.clone(), other.clone()));
            }
        }
    }
    None
}
