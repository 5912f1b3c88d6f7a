// Matched rows of fingers

use std::collections::BTreeMap;

use super::contacts::cut_positions;
use super::geometry::{bounding, Cell, Rect};
use super::layers::Layer;
use super::rules::*;

/// Letter of a dummy finger in a pattern.
pub const DUMMY: char = 'd';

/// Token of a well break in a pfet pattern.
pub const WELL_BREAK: char = '|';

/// Width of a source or drain region: the licon column, its diffusion enclosure on the outer
/// side and its space to the gate.
pub const SD_WIDTH: i64 = DIFF_ENCLOSES_LICON_ONE_WAY.nm + LICON_SIZE.nm + LICON_GATE_SPACE.nm + 10;

/// Space between the diffusion islands of neighbouring fingers.
pub const ISLAND_SPACE: i64 = DIFF_SPACE.nm;

/// Width of every met1 column, the least that holds a via1 with its enclosure on both sides.
pub const COLUMN_WIDTH: i64 = VIA1_SIZE.nm + 2 * M1_ENCLOSES_VIA1.nm;

/// Distance from the diffusion edge to the nearest edge of a gate contact.
pub const HEAD_OFFSET: i64 = 300;

/// Tap strip below the islands, its top edge and its height.
pub const TAP_TOP: i64 = -800;
pub const TAP_HEIGHT: i64 = LICON_SIZE.nm + 2 * TAP_ENCLOSES_LICON_ONE_WAY.nm;

/// Length of the tap strip past the outer islands of a segment, where its met1 column drops to
/// the body track clear of the fingers' own columns, and where a tap column rises beside the
/// islands at the tap-to-diffusion space.
pub const TAP_END: i64 = TAP_HEIGHT + DIFF_SPACE.nm + 20;

/// Space between the tap strips of neighbouring wells.
pub const SEGMENT_GAP: i64 = NWELL_SPACE.nm + 2 * NWELL_ENCLOSES_NTAP.nm;

/// Tracks: width, space between them and space to the device area.
pub const TRACK_WIDTH: i64 = 400;
pub const TRACK_SPACE: i64 = 200;
pub const TRACK_GAP: i64 = 300;

/// Shortest gate that can be contacted below the diffusion, where its met1 column runs
/// between the source and drain columns at the met1 space.
pub const BOTTOM_GATE_LENGTH: i64 = 2 * (M1_SPACE.nm + COLUMN_WIDTH - SD_CONTACT_TO_GATE);

/// Poly sheet resistance and the contact of one gate head (licon and mcon), typical values of
/// the kit's Magic technology file.
pub const POLY_SHEET_OHM: f64 = 48.2;
pub const GATE_CONTACT_OHM: f64 = 161.3;

/// Gate resistance past which a finger is contacted at both ends, and which no gate of a signal
/// row may pass.
pub const GATE_LIMIT_OHM: f64 = 600.0;

/// Met1 risers at the row ends that join a strapped gate to its track.
pub const RISER_WIDTH: i64 = 400;
pub const RISER_GAP: i64 = 400;
pub const RISER_SPACE: i64 = 300;

/// Distance from the centre of a source or drain licon to the gate.
const SD_CONTACT_TO_GATE: i64 = SD_WIDTH - DIFF_ENCLOSES_LICON_ONE_WAY.nm - LICON_SIZE.nm / 2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    Nfet,
    Pfet,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::Nfet => "sky130_fd_pr__nfet_01v8",
            Polarity::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// Implants of the fingers and of the tap.
    fn implants(self) -> (Layer, Layer) {
        match self {
            Polarity::Nfet => (Layer::Nsdm, Layer::Psdm),
            Polarity::Pfet => (Layer::Psdm, Layer::Nsdm),
        }
    }
}

/// One letter of a pattern: its nets and the size of each of its fingers in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub gate: String,
    pub source: String,
    pub drain: String,
    pub width: i64,
    pub length: i64,
}

impl Finger {
    pub fn new(gate: &str, source: &str, drain: &str, width: i64, length: i64) -> Finger {
        Finger {
            gate: gate.to_string(),
            source: source.to_string(),
            drain: drain.to_string(),
            width,
            length,
        }
    }
}

/// A row drawn from a pattern such as `d A B B A d`, one letter a finger.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub polarity: Polarity,
    pub pattern: String,
    pub fingers: BTreeMap<char, Finger>,
    /// Body net of each segment between well breaks, left to right. An nfet row has one, the
    /// substrate net.
    pub bodies: Vec<String>,
    /// Gates carry signal: every finger is contacted at both ends and held to `GATE_LIMIT_OHM`.
    pub signal: bool,
}

/// Gate resistance of one finger in closed form, the poly between each head and the diffusion
/// included. A gate fed from both ends sees a twelfth of its stripe, from one end a third.
pub fn gate_resistance(width: i64, length: i64, both_ends: bool) -> f64 {
    let stripe = POLY_SHEET_OHM * width as f64 / length as f64;
    let head = GATE_CONTACT_OHM + POLY_SHEET_OHM * HEAD_OFFSET as f64 / length as f64;
    if both_ends {
        stripe / 12.0 + head / 2.0
    } else {
        stripe / 3.0 + head
    }
}

/// The drawn row. Finger centres are keyed by letter, dummies under `DUMMY`.
#[derive(Clone, Debug)]
pub struct RowLayout {
    pub cell: Cell,
    /// One met2 track a net, spanning the row.
    pub tracks: BTreeMap<String, Rect>,
    pub bounds: Rect,
    /// One n-well a segment of a pfet row, none in an nfet row.
    pub wells: Vec<Rect>,
    pub taps: Vec<Rect>,
    pub centres: BTreeMap<char, Vec<(i64, i64)>>,
    /// Met2 strap of each gate net contacted at both ends, on the side away from its track.
    pub straps: BTreeMap<String, Rect>,
    /// Met1 risers from the straps to the tracks, one a strapped net.
    pub risers: BTreeMap<String, Rect>,
    /// Horizontal line through the centre of every island.
    pub centre_y: i64,
}

pub use super::DrawError as RowError;

/// A placed finger: its letter and size, whether its gate is contacted below the diffusion, and
/// whether also at the opposite end.
struct Slot {
    letter: char,
    finger: Finger,
    bottom_gate: bool,
    both_ends: bool,
}

/// Side of the row a column leaves from.
#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Side {
    Below,
    Above,
}

impl Row {
    /// The segments of the pattern, each a list of letters.
    pub fn segments(&self) -> Result<Vec<Vec<char>>, RowError> {
        let refuse = |message: String| Err(RowError(format!("{}: {message}", self.pattern)));
        let mut segments = vec![Vec::new()];
        for token in self.pattern.split_whitespace() {
            let mut chars = token.chars();
            let (Some(letter), None) = (chars.next(), chars.next()) else {
                return refuse(format!("{token:?} is not one letter"));
            };
            if letter == WELL_BREAK {
                if self.polarity == Polarity::Nfet {
                    return refuse("an nfet row has no well to break".to_string());
                }
                segments.push(Vec::new());
            } else if letter == DUMMY || self.fingers.contains_key(&letter) {
                segments.last_mut().unwrap().push(letter);
            } else {
                return refuse(format!("letter {letter} has no finger"));
            }
        }
        if segments.iter().any(Vec::is_empty) {
            return refuse("a well holds no finger".to_string());
        }
        Ok(segments)
    }

    /// Every finger left to right with its size, or why the row cannot be drawn.
    fn slots(&self) -> Result<Vec<Vec<Slot>>, RowError> {
        let refuse = |message: String| Err(RowError(format!("{}: {message}", self.pattern)));
        let segments = self.segments()?;
        if self.bodies.len() != segments.len() {
            return refuse(format!(
                "{} wells and {} body nets",
                segments.len(),
                self.bodies.len()
            ));
        }
        if self.fingers.contains_key(&DUMMY) {
            return refuse(format!("{DUMMY} is the dummy and takes no finger"));
        }
        for (letter, finger) in &self.fingers {
            let nets = [&finger.gate, &finger.source, &finger.drain];
            if nets
                .iter()
                .any(|net| net.trim().is_empty() || net.contains(char::is_whitespace))
            {
                return refuse(format!("{letter} has an empty or spaced net name"));
            }
            if finger.source == finger.drain {
                return refuse(format!(
                    "{letter} has source and drain on {}",
                    finger.source
                ));
            }
            if finger.width < GATE_WIDTH.nm || finger.length < POLY_WIDTH.nm {
                return refuse(format!(
                    "{letter} of {} nm by {} nm is under difftap.2 or poly.1a",
                    finger.width, finger.length
                ));
            }
            if finger.width % GRID.nm != 0 || finger.length % GRID.nm != 0 {
                return refuse(format!("{letter} is off the {} nm grid", GRID.nm));
            }
        }
        if self.bodies.iter().any(|net| net.trim().is_empty()) {
            return refuse("a body net is empty".to_string());
        }

        // Size each dummy as the nearest finger, the left one on a tie
        let flat: Vec<char> = segments.iter().flatten().copied().collect();
        let nearest = |index: usize| {
            (0..flat.len())
                .filter(|&other| flat[other] != DUMMY)
                .min_by_key(|&other| (index.abs_diff(other), other))
                .map(|other| &self.fingers[&flat[other]])
        };

        // Contact a gate below where its net has a track there
        let below = self.nets_below(&segments);
        let mut index = 0;
        let mut rows = Vec::new();
        for (segment, body) in segments.iter().zip(&self.bodies) {
            let mut slots = Vec::new();
            for &letter in segment {
                let slot = if letter == DUMMY {
                    let Some(size) = nearest(index) else {
                        return refuse("the row holds only dummies".to_string());
                    };
                    Slot {
                        letter,
                        finger: Finger::new(body, body, body, size.width, size.length),
                        bottom_gate: true,
                        both_ends: false,
                    }
                } else {
                    let finger = self.fingers[&letter].clone();
                    let bottom_gate = below.contains(&finger.gate);
                    if bottom_gate && finger.length < BOTTOM_GATE_LENGTH {
                        return refuse(format!(
                            "{letter} has its gate on {}, which is wired below the row, and a \
                             gate under {} nm cannot be contacted there",
                            finger.gate, BOTTOM_GATE_LENGTH
                        ));
                    }

                    // Feed the gate from both ends where one end would pass the limit
                    let one_end = gate_resistance(finger.width, finger.length, false);
                    let both = gate_resistance(finger.width, finger.length, true);
                    let reachable = bottom_gate || finger.length >= BOTTOM_GATE_LENGTH;
                    if self.signal && both > GATE_LIMIT_OHM {
                        return refuse(format!(
                            "{letter} of {} nm by {} nm has {both:.0} ohm of gate fed from both \
                             ends, past the {GATE_LIMIT_OHM} ohm of a signal gate",
                            finger.width, finger.length
                        ));
                    }
                    if self.signal && !reachable {
                        return refuse(format!(
                            "{letter} carries signal and a gate under {} nm cannot be contacted \
                             below the row",
                            BOTTOM_GATE_LENGTH
                        ));
                    }
                    let both_ends = reachable && (self.signal || one_end > GATE_LIMIT_OHM);
                    Slot {
                        letter,
                        finger,
                        bottom_gate,
                        both_ends,
                    }
                };
                slots.push(slot);
                index += 1;
            }
            rows.push(slots);
        }
        Ok(rows)
    }

    /// Body, source and drain nets in the order they first appear.
    fn nets_below(&self, segments: &[Vec<char>]) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        let mut add = |net: &String| {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        };
        for (segment, body) in segments.iter().zip(&self.bodies) {
            add(body);
            for letter in segment.iter().filter(|&&letter| letter != DUMMY) {
                let finger = &self.fingers[letter];
                add(&finger.source);
                add(&finger.drain);
            }
        }
        nets
    }

    pub fn draw(&self, name: &str) -> Result<RowLayout, RowError> {
        let segments = self.slots()?;
        let mut cell = Cell::new(name);
        let (finger_implant, tap_implant) = self.polarity.implants();

        // Sort the nets into tracks below and above the row
        let below = self.nets_below(&self.segments()?);
        let mut above: Vec<String> = Vec::new();
        for slot in segments.iter().flatten() {
            if !slot.bottom_gate && !above.contains(&slot.finger.gate) {
                above.push(slot.finger.gate.clone());
            }
        }

        // Strap each gate fed from both ends on the side away from its track
        let mut strapped: Vec<(String, Side)> = Vec::new();
        for slot in segments.iter().flatten().filter(|slot| slot.both_ends) {
            let side = if slot.bottom_gate {
                Side::Above
            } else {
                Side::Below
            };
            if !strapped.iter().any(|(net, _)| *net == slot.finger.gate) {
                strapped.push((slot.finger.gate.clone(), side));
            }
        }
        let straps_below: Vec<&String> = strapped
            .iter()
            .filter(|(_, side)| *side == Side::Below)
            .map(|(net, _)| net)
            .collect();
        let straps_above: Vec<&String> = strapped
            .iter()
            .filter(|(_, side)| *side == Side::Above)
            .map(|(net, _)| net)
            .collect();

        let tallest = segments
            .iter()
            .flatten()
            .map(|slot| slot.finger.width)
            .max()
            .expect("the row has fingers");
        let pitch = TRACK_WIDTH + TRACK_SPACE;
        let below_y = |index: usize| {
            let top = TAP_TOP - TAP_HEIGHT - TRACK_GAP - index as i64 * pitch;
            (top - TRACK_WIDTH, top)
        };
        let above_base =
            tallest + HEAD_OFFSET + LICON_SIZE.nm + M1_ENCLOSES_MCON_ONE_WAY.nm + TRACK_GAP;
        let above_y = |index: usize| {
            let bottom = above_base + index as i64 * pitch;
            (bottom, bottom + TRACK_WIDTH)
        };

        // Stack the tracks and straps below the row, then the tracks above
        let gates_below: Vec<String> = segments
            .iter()
            .flatten()
            .filter(|slot| slot.letter != DUMMY && slot.bottom_gate)
            .map(|slot| slot.finger.gate.clone())
            .collect();
        let stack: Vec<String> = below
            .iter()
            .chain(straps_below.iter().copied())
            .cloned()
            .collect();
        let mut track_y = BTreeMap::new();
        let mut strap_y = BTreeMap::new();
        for (index, net) in stacked(&stack, &gates_below, &self.bodies)
            .iter()
            .enumerate()
        {
            if below.contains(net) {
                track_y.insert(net.clone(), below_y(index));
            } else {
                strap_y.insert(net.clone(), below_y(index));
            }
        }
        for (index, net) in above.iter().enumerate() {
            track_y.insert(net.clone(), above_y(index));
        }
        for (index, net) in straps_above.iter().enumerate() {
            strap_y.insert((*net).clone(), above_y(above.len() + index));
        }

        // Draw the segments left to right, every island centred on one line
        let centre_y = tallest / 2;
        let mut columns = Vec::new();
        let mut centres: BTreeMap<char, Vec<(i64, i64)>> = BTreeMap::new();
        let mut wells = Vec::new();
        let mut taps: Vec<Rect> = Vec::new();
        let mut x = 0;
        for (segment, body) in segments.iter().zip(&self.bodies) {
            let tap_x0 = x;
            x += TAP_END;
            let mut islands = Vec::new();
            for slot in segment {
                let y0 = (tallest - slot.finger.width) / 2 / GRID.nm * GRID.nm;
                let island = draw_finger(&mut cell, slot, x, y0, &mut columns);
                centres
                    .entry(slot.letter)
                    .or_default()
                    .push(((island.x0 + island.x1) / 2, (island.y0 + island.y1) / 2));
                islands.push(island);
                x = island.x1 + ISLAND_SPACE;
            }
            x += TAP_END - ISLAND_SPACE;

            // Cover the islands with their implant
            let span = bounding(islands.iter().copied()).expect("a segment has fingers");
            cell.add(finger_implant, span.grow(IMPLANT_ENCLOSURE.nm));

            // Tap strip with a column to the body track at each end
            let tap = Rect::new(tap_x0, TAP_TOP - TAP_HEIGHT, x, TAP_TOP);
            draw_tap(&mut cell, &tap, tap_implant, body, &mut columns);
            taps.push(tap);

            // Raise a tap beside each end of the segment, because the strip alone leaves the top
            // of a tall finger out of latch-up reach
            let sides = [
                Rect::new(tap.x0, TAP_TOP, tap.x0 + TAP_HEIGHT, span.y1),
                Rect::new(tap.x1 - TAP_HEIGHT, TAP_TOP, tap.x1, span.y1),
            ];
            for side in &sides {
                draw_tap_column(&mut cell, side, tap_implant);
            }
            for island in &islands {
                let reach = latch_up_reach(island, &[tap, sides[0], sides[1]]);
                if reach >= LATCH_UP_DISTANCE.nm {
                    return Err(RowError(format!(
                        "{}: a finger lies {} nm from its nearest tap, past {} ({} nm)",
                        self.pattern, reach, LATCH_UP_DISTANCE.name, LATCH_UP_DISTANCE.nm
                    )));
                }
            }

            if self.polarity == Polarity::Pfet {
                let well = tap
                    .union(&span)
                    .grow(NWELL_ENCLOSES_NTAP.nm.max(NWELL_ENCLOSES_PDIFF.nm));
                cell.add(Layer::Nwell, well);
                wells.push(well);
            }
            x += SEGMENT_GAP;
        }

        // Risers beyond the taps, alternately at the left and the right end of the row
        let left_edge = taps.first().expect("the row has a segment").x0 - RISER_GAP;
        let right_edge = taps.last().expect("the row has a segment").x1 + RISER_GAP;
        let riser_pitch = RISER_WIDTH + RISER_SPACE;
        let mut risers = BTreeMap::new();
        for (index, (net, _)) in strapped.iter().enumerate() {
            let step = (index / 2) as i64 * riser_pitch;
            let (x0, x1) = if index % 2 == 0 {
                (left_edge - step - RISER_WIDTH, left_edge - step)
            } else {
                (right_edge + step, right_edge + step + RISER_WIDTH)
            };
            let (strap, track) = (strap_y[net], track_y[net]);
            let riser = Rect::new(x0, strap.0.min(track.0), x1, strap.1.max(track.1));
            cell.add(Layer::Met1, riser);
            for (y0, y1) in [strap, track] {
                let via =
                    Rect::centred(riser.centre_x(), (y0 + y1) / 2, VIA1_SIZE.nm, VIA1_SIZE.nm);
                cell.add(Layer::Via1, via);
            }
            risers.insert(net.clone(), riser);
        }

        // Tracks and straps span the device area
        let area = cell.own_bounds().expect("the row has shapes");
        let mut tracks = BTreeMap::new();
        for (net, (y0, y1)) in &track_y {
            let track = Rect::new(area.x0, *y0, area.x1, *y1);
            cell.add(Layer::Met2, track);
            tracks.insert(net.clone(), track);
        }
        let mut straps = BTreeMap::new();
        for (net, (y0, y1)) in &strap_y {
            let strap = Rect::new(area.x0, *y0, area.x1, *y1);
            cell.add(Layer::Met2, strap);
            straps.insert(net.clone(), strap);
        }

        // Run every column to its track or strap and drop a via1 there
        for column in &columns {
            let (y0, y1) = if column.strap {
                strap_y[&column.net]
            } else {
                track_y[&column.net]
            };
            let via = Rect::centred(column.x, (y0 + y1) / 2, VIA1_SIZE.nm, VIA1_SIZE.nm);
            let reach = M1_ENCLOSES_VIA1_ONE_WAY.nm;
            let metal = match column.side {
                Side::Below => Rect::new(column.x0(), via.y0 - reach, column.x1(), column.start),
                Side::Above => Rect::new(column.x0(), column.start, column.x1(), via.y1 + reach),
            };
            cell.add(Layer::Met1, metal);
            cell.add(Layer::Via1, via);
        }

        let bounds = cell.own_bounds().expect("the row has shapes");
        Ok(RowLayout {
            cell,
            tracks,
            bounds,
            wells,
            taps,
            centres,
            straps,
            risers,
            centre_y,
        })
    }
}

/// Order of the tracks and straps below a row, from the row down. Gates contacted below come
/// first, which keeps their columns off the other tracks. The p halves of the pairs and their n
/// partners then lie in mirror order about the body, which shields each half from the other
/// and gives both halves the same neighbours. A pair is two names that differ only in a last
/// letter of p and n.
pub fn stacked(nets: &[String], gates: &[String], bodies: &[String]) -> Vec<String> {
    let partner = |net: &str| {
        let stem = net.strip_suffix('p')?;
        let other = format!("{stem}n");
        nets.contains(&other).then_some(other)
    };
    let is_partner = |net: &str| {
        net.strip_suffix('n')
            .is_some_and(|stem| nets.contains(&format!("{stem}p")))
    };
    let mut first = Vec::new();
    let mut singles = Vec::new();
    let mut shields = Vec::new();
    let mut pairs = Vec::new();
    for net in nets {
        if gates.contains(net) && !is_partner(net) && partner(net).is_none() {
            first.push(net.clone());
        } else if let Some(other) = partner(net) {
            pairs.push((net.clone(), other));
        } else if is_partner(net) {
            continue;
        } else if bodies.contains(net) {
            shields.push(net.clone());
        } else {
            singles.push(net.clone());
        }
    }
    pairs.sort();
    let mut order = first;
    order.extend(singles);
    order.extend(pairs.iter().rev().map(|(p, _)| p.clone()));
    order.extend(shields);
    order.extend(pairs.iter().map(|(_, n)| n.clone()));
    order
}

/// A met1 column from a terminal at `start` to the track of `net`, or to its strap, centred on
/// `x`.
struct Column {
    net: String,
    x: i64,
    start: i64,
    side: Side,
    strap: bool,
}

impl Column {
    fn x0(&self) -> i64 {
        self.x - COLUMN_WIDTH / 2
    }

    fn x1(&self) -> i64 {
        self.x - COLUMN_WIDTH / 2 + COLUMN_WIDTH
    }
}

/// One finger in its own diffusion island with its lower left corner at (`x`, `y0`). Returns the
/// island.
fn draw_finger(cell: &mut Cell, slot: &Slot, x: i64, y0: i64, columns: &mut Vec<Column>) -> Rect {
    let finger = &slot.finger;
    let width = finger.width;
    let island = Rect::new(x, y0, x + 2 * SD_WIDTH + finger.length, y0 + width);
    cell.add(Layer::Diff, island);

    // Contact the source on the left and the drain on the right
    let rows = cut_positions(
        island.y0 + DIFF_ENCLOSES_LICON_ONE_WAY.nm,
        island.y1 - DIFF_ENCLOSES_LICON_ONE_WAY.nm,
        LICON_SIZE.nm,
        LICON_SPACE.nm,
    );
    let licon_xs = [
        island.x0 + DIFF_ENCLOSES_LICON_ONE_WAY.nm,
        island.x1 - DIFF_ENCLOSES_LICON_ONE_WAY.nm - LICON_SIZE.nm,
    ];
    let mut sd_columns = Vec::new();
    for (licon_x, net) in licon_xs.iter().zip([&finger.source, &finger.drain]) {
        for &row in &rows {
            cell.add(
                Layer::Licon,
                Rect::new(*licon_x, row, licon_x + LICON_SIZE.nm, row + LICON_SIZE.nm),
            );
        }
        let li = Rect::new(
            *licon_x,
            rows[0] - LI_ENCLOSES_LICON_ONE_WAY.nm,
            licon_x + LICON_SIZE.nm,
            rows[rows.len() - 1] + LICON_SIZE.nm + LI_ENCLOSES_LICON_ONE_WAY.nm,
        );
        cell.add(Layer::Li, li);
        for row in cut_positions(
            li.y0,
            li.y1 - M1_ENCLOSES_MCON_ONE_WAY.nm,
            MCON_SIZE.nm,
            MCON_SPACE.nm,
        ) {
            cell.add(
                Layer::Mcon,
                Rect::new(*licon_x, row, licon_x + MCON_SIZE.nm, row + MCON_SIZE.nm),
            );
        }
        sd_columns.push(Column {
            net: net.clone(),
            x: licon_x + LICON_SIZE.nm / 2,
            start: li.y1,
            side: Side::Below,
            strap: false,
        });
    }

    // Gate head on the side of the gate's track, and a second one opposite when fed from both
    // ends
    let gate_x0 = island.x0 + SD_WIDTH;
    let gate_x1 = gate_x0 + finger.length;
    let licon_x0 = (gate_x0 + (finger.length - LICON_SIZE.nm) / 2).div_euclid(GRID.nm) * GRID.nm;
    let licon_centre = licon_x0 + LICON_SIZE.nm / 2;
    let mut stripe = Rect::new(
        gate_x0,
        island.y0 - POLY_ENDCAP.nm,
        gate_x1,
        island.y1 + POLY_ENDCAP.nm,
    );
    let mut gate_columns = Vec::new();
    for side in [Side::Below, Side::Above] {
        let main = (side == Side::Below) == slot.bottom_gate;
        if !main && !slot.both_ends {
            continue;
        }
        let licon = match side {
            Side::Below => Rect::new(
                licon_x0,
                island.y0 - HEAD_OFFSET - LICON_SIZE.nm,
                licon_x0 + LICON_SIZE.nm,
                island.y0 - HEAD_OFFSET,
            ),
            Side::Above => Rect::new(
                licon_x0,
                island.y1 + HEAD_OFFSET,
                licon_x0 + LICON_SIZE.nm,
                island.y1 + HEAD_OFFSET + LICON_SIZE.nm,
            ),
        };
        let head = licon.grow_xy(POLY_ENCLOSES_LICON_ONE_WAY.nm, POLY_ENCLOSES_LICON.nm);
        match side {
            Side::Below => stripe.y0 = head.y1,
            Side::Above => stripe.y1 = head.y0,
        }
        cell.add(Layer::Poly, head.union(&head.with_x(gate_x0, gate_x1)));
        cell.add(Layer::Licon, licon);
        cell.add(Layer::Li, licon.grow_xy(LI_ENCLOSES_LICON_ONE_WAY.nm, 0));
        cell.add(Layer::Mcon, licon);
        cell.add(Layer::Npc, licon.grow(NPC_ENCLOSES_POLY_LICON.nm));
        let start = match side {
            Side::Below => licon.y1 + M1_ENCLOSES_MCON_ONE_WAY.nm,
            Side::Above => licon.y0 - M1_ENCLOSES_MCON_ONE_WAY.nm,
        };
        gate_columns.push(Column {
            net: finger.gate.clone(),
            x: licon_centre,
            start,
            side,
            strap: !main,
        });
    }
    cell.add(Layer::Poly, stripe);

    // Join a dummy's terminals in one met1 block with one column to the track, which leaves no
    // narrow met1 gap at any gate length
    if slot.letter == DUMMY {
        let (source, drain) = (&sd_columns[0], &sd_columns[1]);
        let gate_column = gate_columns.pop().expect("a dummy has one gate head");
        let block = Rect::new(
            source.x0(),
            gate_column.start - COLUMN_WIDTH,
            drain.x1(),
            gate_column.start,
        );
        cell.add(Layer::Met1, block);
        for column in &sd_columns {
            cell.add(
                Layer::Met1,
                Rect::new(column.x0(), block.y1, column.x1(), column.start),
            );
        }
        columns.push(Column {
            start: block.y0,
            ..gate_column
        });
    } else {
        columns.extend(sd_columns);
        columns.extend(gate_columns);
    }

    island
}

/// A tap column joined to the strip below it, contacted up its length to an li column.
fn draw_tap_column(cell: &mut Cell, side: &Rect, implant: Layer) {
    cell.add(Layer::Tap, *side);
    cell.add(implant, side.grow(IMPLANT_ENCLOSURE.nm));
    let x0 = side.x0 + TAP_ENCLOSES_LICON_ONE_WAY.nm;
    let ys = cut_positions(
        side.y0 + LICON_SPACE.nm,
        side.y1 - TAP_ENCLOSES_LICON_ONE_WAY.nm,
        LICON_SIZE.nm,
        LICON_SPACE.nm,
    );
    for &y in &ys {
        cell.add(
            Layer::Licon,
            Rect::new(x0, y, x0 + LICON_SIZE.nm, y + LICON_SIZE.nm),
        );
    }
    if let Some(&top) = ys.last() {
        let strip_li = side.y0 - TAP_ENCLOSES_LICON_ONE_WAY.nm - LICON_SIZE.nm;
        cell.add(
            Layer::Li,
            Rect::new(
                x0,
                strip_li,
                x0 + LICON_SIZE.nm,
                top + LICON_SIZE.nm + LI_ENCLOSES_LICON_ONE_WAY.nm,
            ),
        );
    }
}

/// Farthest distance from a point of `island` to the nearest of `taps`, sampled on a 100 nm
/// grid and at the corners.
fn latch_up_reach(island: &Rect, taps: &[Rect]) -> i64 {
    let distance = |x: i64, y: i64| {
        taps.iter()
            .map(|tap| {
                let dx = (tap.x0 - x).max(x - tap.x1).max(0) as f64;
                let dy = (tap.y0 - y).max(y - tap.y1).max(0) as f64;
                dx.hypot(dy).ceil() as i64
            })
            .min()
            .unwrap_or(i64::MAX)
    };
    let step = 100;
    let mut farthest = 0;
    let mut y = island.y0;
    loop {
        let mut x = island.x0;
        loop {
            farthest = farthest.max(distance(x, y));
            if x == island.x1 {
                break;
            }
            x = (x + step).min(island.x1);
        }
        if y == island.y1 {
            break;
        }
        y = (y + step).min(island.y1);
    }
    farthest
}

/// A tap strip under li, with an mcon and a met1 column to the body track at each end.
fn draw_tap(cell: &mut Cell, tap: &Rect, implant: Layer, body: &str, columns: &mut Vec<Column>) {
    cell.add(Layer::Tap, *tap);
    cell.add(implant, tap.grow(IMPLANT_ENCLOSURE.nm));

    // Licons along the strip, the two at the ends placed exactly
    let margin = TAP_ENCLOSES_LICON_ONE_WAY.nm;
    let y0 = tap.y0 + margin;
    let first = tap.x0 + margin;
    let last = tap.x1 - margin - LICON_SIZE.nm;
    let pitch = LICON_SIZE.nm + LICON_SPACE.nm;
    let mut xs = vec![first, last];
    xs.extend(cut_positions(
        first + pitch,
        last - LICON_SPACE.nm,
        LICON_SIZE.nm,
        LICON_SPACE.nm,
    ));
    for licon_x in xs {
        cell.add(
            Layer::Licon,
            Rect::new(licon_x, y0, licon_x + LICON_SIZE.nm, y0 + LICON_SIZE.nm),
        );
    }
    cell.add(
        Layer::Li,
        Rect::new(
            first - LI_ENCLOSES_LICON_ONE_WAY.nm,
            y0,
            last + LICON_SIZE.nm + LI_ENCLOSES_LICON_ONE_WAY.nm,
            y0 + LICON_SIZE.nm,
        ),
    );
    for licon_x in [first, last] {
        let mcon = Rect::new(licon_x, y0, licon_x + MCON_SIZE.nm, y0 + MCON_SIZE.nm);
        cell.add(Layer::Mcon, mcon);
        columns.push(Column {
            net: body.to_string(),
            x: licon_x + MCON_SIZE.nm / 2,
            start: mcon.y1 + M1_ENCLOSES_MCON_ONE_WAY.nm,
            side: Side::Below,
            strap: false,
        });
    }
}

impl RowLayout {
    /// Mean centre of the fingers of `letter`.
    pub fn centroid(&self, letter: char) -> Option<(f64, f64)> {
        centroid(self.centres.get(&letter)?)
    }

    /// Middle of the row between its outermost finger centres.
    pub fn centre_x(&self) -> f64 {
        let xs = self.centres.values().flatten().map(|&(x, _)| x);
        let low = xs.clone().min().expect("the row has fingers");
        let high = xs.max().expect("the row has fingers");
        (low + high) as f64 / 2.0
    }

    /// Holds every letter with fingers on both halves, or at the middle, to the row's centre.
    pub fn check_centroids(&self, tolerance: f64) -> Result<(), String> {
        check_centroids(&self.centres, self.centre_x(), tolerance)
    }

    /// Holds the y-centroid of every letter, dummies included, to the row's centre line.
    pub fn check_centre_line(&self, tolerance: f64) -> Result<(), String> {
        check_centre_line(&self.centres, self.centre_y as f64, tolerance)
    }
}

/// Every letter must have its y-centroid within `tolerance` nm of `centre_y`.
pub fn check_centre_line(
    centres: &BTreeMap<char, Vec<(i64, i64)>>,
    centre_y: f64,
    tolerance: f64,
) -> Result<(), String> {
    let misses: Vec<String> = centres
        .iter()
        .filter_map(|(letter, points)| {
            let (_, y) = centroid(points)?;
            ((y - centre_y).abs() > tolerance)
                .then(|| format!("{letter} is {:.1} nm off the centre line", y - centre_y))
        })
        .collect();
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join(", "))
    }
}

pub fn centroid(points: &[(i64, i64)]) -> Option<(f64, f64)> {
    if points.is_empty() {
        return None;
    }
    let count = points.len() as f64;
    let x = points.iter().map(|&(x, _)| x as f64).sum::<f64>() / count;
    let y = points.iter().map(|&(_, y)| y as f64).sum::<f64>() / count;
    Some((x, y))
}

/// The letters other than the dummy whose fingers are not all on one side of `centre_x` must
/// have their centroid within `tolerance` nm of it.
pub fn check_centroids(
    centres: &BTreeMap<char, Vec<(i64, i64)>>,
    centre_x: f64,
    tolerance: f64,
) -> Result<(), String> {
    let mut misses = Vec::new();
    for (letter, points) in centres {
        if *letter == DUMMY {
            continue;
        }
        let left = points.iter().all(|&(x, _)| (x as f64) < centre_x);
        let right = points.iter().all(|&(x, _)| (x as f64) > centre_x);
        if left || right {
            continue;
        }
        let (x, _) = centroid(points).expect("a letter has fingers");
        if (x - centre_x).abs() > tolerance {
            misses.push(format!("{letter} is {:.1} nm off the centre", x - centre_x));
        }
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join(", "))
    }
}

/// The rows of the amplifier cells with placeholder nets, by name. Sizes are in nm.
pub fn example_rows() -> Vec<(&'static str, Row)> {
    let row = |polarity, pattern: &str, bodies: &[&str], fingers: &[(char, Finger)]| Row {
        polarity,
        pattern: pattern.to_string(),
        fingers: fingers.iter().cloned().collect(),
        bodies: bodies.iter().map(|net| net.to_string()).collect(),
        signal: fingers
            .iter()
            .any(|(_, finger)| finger.gate.starts_with("in_") || finger.gate == "sense"),
    };
    let pair_fingers = [
        ('A', Finger::new("in_p", "src_p", "out_n", 35_640, 500)),
        ('B', Finger::new("in_n", "src_n", "out_p", 35_640, 500)),
    ];
    vec![
        (
            "row_loads",
            row(
                Polarity::Pfet,
                "d A B C D B A P Q A B D C B A d",
                &["vdd"],
                &[
                    ('A', Finger::new("bias_a", "vdd", "out_p", 35_000, 500)),
                    ('B', Finger::new("bias_a", "vdd", "out_n", 35_000, 500)),
                    ('C', Finger::new("bias_c", "vdd", "fold_p", 28_000, 500)),
                    ('D', Finger::new("bias_c", "vdd", "fold_n", 28_000, 500)),
                    ('P', Finger::new("bias_q", "vdd", "mirror", 28_000, 500)),
                    ('Q', Finger::new("bias_q", "vdd", "bias_q", 3_500, 500)),
                ],
            ),
        ),
        (
            "row_pair_lower",
            row(
                Polarity::Pfet,
                "d A A | B B d",
                &["src_p", "src_n"],
                &pair_fingers,
            ),
        ),
        (
            "row_pair_upper",
            row(
                Polarity::Pfet,
                "d B B | A A d",
                &["src_n", "src_p"],
                &pair_fingers,
            ),
        ),
        (
            "row_sinks",
            row(
                Polarity::Nfet,
                "d A B C D N M D C B A d",
                &["vss"],
                &[
                    ('A', Finger::new("cmc", "vss", "fold_p", 10_730, 1000)),
                    ('B', Finger::new("cmc", "vss", "fold_n", 10_730, 1000)),
                    ('C', Finger::new("bias_n", "vss", "out_p", 28_430, 1000)),
                    ('D', Finger::new("bias_n", "vss", "out_n", 28_430, 1000)),
                    ('N', Finger::new("bias_n", "vss", "bias_n", 7_150, 1000)),
                    ('M', Finger::new("bias_n", "vss", "ibias_cm", 28_600, 1000)),
                ],
            ),
        ),
        (
            "row_error_pair",
            row(
                Polarity::Nfet,
                "d A B B A d",
                &["vss"],
                &[
                    ('A', Finger::new("vcm", "tail", "cm_p", 35_540, 500)),
                    ('B', Finger::new("sense", "tail", "cm_n", 35_540, 500)),
                ],
            ),
        ),
        (
            "row_bias_n",
            row(
                Polarity::Nfet,
                "d B S R T d",
                &["vss"],
                &[
                    ('B', Finger::new("ibias", "vss", "ibias", 6_190, 1000)),
                    ('S', Finger::new("ibias", "vss", "tail", 6_190, 1000)),
                    ('R', Finger::new("ibias", "vss", "tail_cm", 6_190, 1000)),
                    ('T', Finger::new("ibias", "vss", "bias_p", 6_190, 1000)),
                ],
            ),
        ),
        (
            "row_bias_p",
            row(
                Polarity::Pfet,
                "d M O d",
                &["vdd"],
                &[
                    ('M', Finger::new("bias_p", "vdd", "bias_p", 6_190, 1000)),
                    ('O', Finger::new("bias_p", "vdd", "bias_a", 6_190, 1000)),
                ],
            ),
        ),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Half the grid, the most that centring an island can leave.
    const CENTRE_LINE_TOLERANCE: f64 = 2.5;

    fn drawn() -> Vec<(&'static str, Row, RowLayout)> {
        example_rows()
            .into_iter()
            .map(|(name, row)| {
                let layout = row
                    .draw(name)
                    .unwrap_or_else(|error| panic!("{name}: {error}"));
                (name, row, layout)
            })
            .collect()
    }

    fn pattern_count(row: &Row, letter: char) -> usize {
        row.pattern
            .split_whitespace()
            .filter(|token| token.starts_with(letter))
            .count()
    }

    #[test]
    fn gates_match_the_fingers() {
        for (name, row, layout) in drawn() {
            let bounds = layout.bounds;
            println!(
                "{name}: {} by {} um, {:.1} um2",
                bounds.width() as f64 / 1e3,
                bounds.height() as f64 / 1e3,
                bounds.area() as f64 / 1e6
            );
            let diffs = layout.cell.rects(Layer::Diff);
            let polys = layout.cell.rects(Layer::Poly);
            let gates: Vec<Rect> = diffs
                .iter()
                .flat_map(|diff| polys.iter().filter_map(|poly| poly.intersection(diff)))
                .collect();
            assert_eq!(gates.len(), diffs.len(), "{name}: one gate an island");

            // Every letter has its own count of fingers, each of its size
            for (letter, finger) in &row.fingers {
                let centres = &layout.centres[letter];
                assert_eq!(
                    centres.len(),
                    pattern_count(&row, *letter),
                    "{name} {letter}"
                );
                for &(x, _) in centres {
                    let gate = gates
                        .iter()
                        .find(|gate| gate.x0 < x && x < gate.x1)
                        .unwrap_or_else(|| panic!("{name}: no gate under {letter} at {x}"));
                    assert_eq!(
                        (gate.width(), gate.height()),
                        (finger.length, finger.width),
                        "{name} {letter}"
                    );
                }
            }
            let dummies = pattern_count(&row, DUMMY);
            assert_eq!(layout.centres.get(&DUMMY).map_or(0, Vec::len), dummies);
        }
    }

    #[test]
    fn shapes_are_proper_and_on_grid() {
        for (name, _, layout) in drawn() {
            println!("{name}: {} shapes", layout.cell.shapes.len());
            for shape in &layout.cell.shapes {
                assert!(!shape.rect.is_empty(), "{name}: {shape:?}");
                assert!(shape.rect.is_on_grid(GRID.nm), "{name}: {shape:?} off grid");
                if shape.layer.is_cut() {
                    let size = match shape.layer {
                        Layer::Licon => LICON_SIZE.nm,
                        Layer::Mcon => MCON_SIZE.nm,
                        _ => VIA1_SIZE.nm,
                    };
                    assert_eq!((shape.rect.width(), shape.rect.height()), (size, size));
                }
            }
            assert!(
                layout.cell.labels.is_empty(),
                "{name}: the row labels nothing"
            );
        }
    }

    #[test]
    fn every_net_has_one_track_spanning_the_row() {
        for (name, row, layout) in drawn() {
            let mut nets: Vec<&String> = row.bodies.iter().collect();
            for finger in row.fingers.values() {
                nets.extend([&finger.gate, &finger.source, &finger.drain]);
            }
            nets.sort();
            nets.dedup();
            println!(
                "{name}: {} nets, {} tracks",
                nets.len(),
                layout.tracks.len()
            );
            assert_eq!(layout.tracks.keys().collect::<Vec<_>>(), nets);
            let vias = layout.cell.rects(Layer::Via1);
            let tracks: Vec<&Rect> = layout.tracks.values().collect();
            for (index, track) in tracks.iter().enumerate() {
                assert_eq!((track.x0, track.x1), (layout.bounds.x0, layout.bounds.x1));
                assert!(
                    vias.iter().any(|via| track.contains(via)),
                    "{name}: bare track"
                );
                for other in &tracks[index + 1..] {
                    let gap = (other.y0 - track.y1).max(track.y0 - other.y1);
                    assert!(gap >= M2_SPACE.nm, "{name}: tracks {gap} nm apart");
                }
            }

            // No via lands off a track or a strap
            for via in &vias {
                assert!(
                    tracks
                        .iter()
                        .copied()
                        .chain(layout.straps.values())
                        .any(|rect| rect.contains(via)),
                    "{name}: {via:?}"
                );
            }
        }
    }

    #[test]
    fn straps_rise_to_their_own_tracks() {
        for (name, row, layout) in drawn() {
            let vias = layout.cell.rects(Layer::Via1);
            let metal = layout.cell.rects(Layer::Met1);
            let gates: Vec<&String> = row.fingers.values().map(|finger| &finger.gate).collect();
            println!("{name}: {} straps", layout.straps.len());
            for (net, strap) in &layout.straps {
                assert!(gates.contains(&net), "{name}: strap of {net} is no gate");
                let riser = layout.risers[net];
                let track = layout.tracks[net];
                println!("  {net}: riser at x {} to {}", riser.x0, riser.x1);
                assert!(metal.contains(&riser));
                for rect in [strap, &track] {
                    let landing = riser.intersection(rect).expect("the riser crosses it");
                    assert!(vias.iter().any(|via| landing.contains(via)), "{name} {net}");
                }

                // The riser crosses no other strap or track with a via
                for (other, rect) in layout.tracks.iter().chain(&layout.straps) {
                    if other == net {
                        continue;
                    }
                    if let Some(crossing) = riser.intersection(rect) {
                        assert!(
                            !vias.iter().any(|via| crossing.contains(via)),
                            "{name} {other}"
                        );
                    }
                }
                let drops = vias
                    .iter()
                    .filter(|via| strap.contains(via) && !riser.contains(via))
                    .count();
                assert!(drops > 0, "{name}: no gate reaches the strap of {net}");
            }
        }
    }

    /// Poly resistance of each drawn gate in closed form from its shapes: the stripe between
    /// its contacted ends and the poly from each licon to the diffusion, with the kit's contact
    /// resistance at each end.
    fn drawn_gate_resistances(layout: &RowLayout) -> Vec<(i64, i64, usize, f64)> {
        let dummies = layout.centres.get(&DUMMY).cloned().unwrap_or_default();
        let diffs: Vec<Rect> = layout
            .cell
            .rects(Layer::Diff)
            .into_iter()
            .filter(|diff| !dummies.iter().any(|&(x, y)| diff.contains_point(x, y)))
            .collect();
        let polys = layout.cell.rects(Layer::Poly);
        let licons = layout.cell.rects(Layer::Licon);
        let mut found = Vec::new();
        for diff in &diffs {
            let Some(gate) = polys.iter().find_map(|poly| poly.intersection(diff)) else {
                continue;
            };
            let (length, width) = (gate.width(), gate.height());
            let column = gate.with_y(i64::MIN / 4, i64::MAX / 4);
            let heads: Vec<&Rect> = licons
                .iter()
                .filter(|licon| column.contains(licon) && !diff.grow(1).contains(licon))
                .filter(|licon| polys.iter().any(|poly| poly.contains(licon)))
                .collect();
            let ends: Vec<f64> = heads
                .iter()
                .map(|licon| {
                    let gap = (licon.y0 - diff.y1).max(diff.y0 - licon.y1);
                    GATE_CONTACT_OHM + POLY_SHEET_OHM * gap as f64 / length as f64
                })
                .collect();
            let stripe = POLY_SHEET_OHM * width as f64 / length as f64;
            let resistance = match ends.as_slice() {
                [end] => stripe / 3.0 + end,
                [first, second] => stripe / 12.0 + first * second / (first + second),
                _ => f64::INFINITY,
            };
            found.push((width, length, ends.len(), resistance));
        }
        found
    }

    #[test]
    fn signal_gates_stay_under_the_limit() {
        for (name, row, layout) in drawn() {
            let gates = drawn_gate_resistances(&layout);
            let fingers = layout
                .centres
                .iter()
                .filter(|(letter, _)| **letter != DUMMY);
            assert_eq!(
                gates.len(),
                fingers.map(|(_, points)| points.len()).sum::<usize>(),
                "{name}"
            );
            for &(width, length, ends, resistance) in &gates {
                let one_end = gate_resistance(width, length, false);
                println!(
                    "{name}: {width} nm by {length} nm, {ends} ends, {resistance:.0} ohm \
                     (one end {one_end:.0} ohm)"
                );
                assert!((1..=2).contains(&ends), "{name}: {ends} contacted ends");
                let expected = gate_resistance(width, length, ends == 2);
                assert!((resistance - expected).abs() < 1.0, "{name}: {resistance}");
                if row.signal {
                    assert_eq!(ends, 2, "{name}: a signal gate fed from one end");
                    assert!(resistance <= GATE_LIMIT_OHM, "{name}: {resistance:.0} ohm");
                } else if one_end > GATE_LIMIT_OHM && length >= BOTTOM_GATE_LENGTH {
                    assert_eq!(ends, 2, "{name}: {one_end:.0} ohm from one end");
                }
            }
        }

        // A signal finger just past the limit when fed from both ends is refused
        let length = 500;
        let edge = (1..200)
            .map(|step| step * 1_000)
            .take_while(|&width| gate_resistance(width, length, true) <= GATE_LIMIT_OHM)
            .last()
            .unwrap();
        for (width, refused) in [(edge, false), (edge + 1_000, true)] {
            let row = Row {
                polarity: Polarity::Nfet,
                pattern: "d A d".to_string(),
                fingers: [('A', Finger::new("g", "s", "dr", width, length))]
                    .into_iter()
                    .collect(),
                bodies: vec!["vss".to_string()],
                signal: true,
            };
            let result = row.draw("edge");
            println!(
                "signal finger of {width} nm at {:.0} ohm: {}",
                gate_resistance(width, length, true),
                if result.is_err() { "refused" } else { "drawn" }
            );
            assert_eq!(result.is_err(), refused);
        }
    }

    #[test]
    fn closed_form_matches_a_hand_figure() {
        println!("pair finger of 59.02 um at 0.5 um, fed from one end and from both");
        let stripe = 48.2 * 59_020.0 / 500.0;
        let head = 161.3 + 48.2 * 0.6;
        assert!((gate_resistance(59_020, 500, false) - (stripe / 3.0 + head)).abs() < 0.1);
        assert!((gate_resistance(59_020, 500, true) - (stripe / 12.0 + head / 2.0)).abs() < 0.1);
        assert!((gate_resistance(59_020, 500, true) - 569.2).abs() < 0.1);
    }

    #[test]
    fn dummies_and_taps_reach_the_body_track() {
        for (name, row, layout) in drawn() {
            let vias = layout.cell.rects(Layer::Via1);
            let dummies = layout.centres.get(&DUMMY).cloned().unwrap_or_default();
            for (segment, body) in row.bodies.iter().enumerate() {
                let track = layout.tracks[body];
                let tap = layout.taps[segment];
                let on_track = |x0: i64, x1: i64| {
                    vias.iter()
                        .filter(|via| track.contains(via) && x0 <= via.x0 && via.x1 <= x1)
                        .count()
                };
                println!("{name}: segment {segment} tapped to {body}");
                assert_eq!(on_track(tap.x0, tap.x0 + TAP_END), 1, "{name}: left tap");
                assert_eq!(on_track(tap.x1 - TAP_END, tap.x1), 1, "{name}: right tap");
                for &(x, _) in dummies.iter().filter(|(x, _)| tap.x0 < *x && *x < tap.x1) {
                    assert_eq!(
                        on_track(x - VIA1_SIZE.nm, x + VIA1_SIZE.nm),
                        1,
                        "{name}: dummy at {x}"
                    );
                }
            }
        }
    }

    #[test]
    fn wells_enclose_their_fingers_and_keep_apart() {
        for (name, row, layout) in drawn() {
            let diffs = layout.cell.rects(Layer::Diff);
            match row.polarity {
                Polarity::Nfet => assert!(layout.wells.is_empty()),
                Polarity::Pfet => {
                    assert_eq!(layout.wells.len(), row.bodies.len(), "{name}");
                    for diff in diffs.iter().chain(&layout.taps) {
                        let inside = diff.grow(NWELL_ENCLOSES_PDIFF.nm);
                        assert!(layout.wells.iter().any(|well| well.contains(&inside)));
                    }
                    for pair in layout.wells.windows(2) {
                        println!("{name}: wells {} nm apart", pair[1].x0 - pair[0].x1);
                        assert!(pair[1].x0 - pair[0].x1 >= NWELL_SPACE.nm);
                    }
                }
            }
        }
    }

    #[test]
    fn matched_letters_share_the_row_centre() {
        for (name, _, layout) in drawn() {
            println!("{name}: centre at {} nm", layout.centre_x());
            for letter in layout.centres.keys() {
                let (x, y) = layout.centroid(*letter).unwrap();
                println!("  {letter} at ({x:.1}, {y:.1})");
            }
            layout
                .check_centroids(1.0)
                .unwrap_or_else(|miss| panic!("{name}: {miss}"));
            layout
                .check_centre_line(CENTRE_LINE_TOLERANCE)
                .unwrap_or_else(|miss| panic!("{name}: {miss}"));
        }
    }

    #[test]
    fn mixed_widths_share_the_centre_line() {
        let (name, _, layout) = drawn().into_iter().next().unwrap();
        let diffs = layout.cell.rects(Layer::Diff);
        let mut heights: Vec<i64> = diffs.iter().map(Rect::height).collect();
        heights.sort();
        heights.dedup();
        println!(
            "{name}: island heights {heights:?}, centre line at {}",
            layout.centre_y
        );
        assert!(heights.len() >= 3, "{name} has one width");
        for diff in &diffs {
            let offset = (diff.y0 + diff.y1) as f64 / 2.0 - layout.centre_y as f64;
            assert!(offset.abs() <= CENTRE_LINE_TOLERANCE, "{name}: {diff:?}");
        }

        // A letter just past the tolerance either way is caught, one at it is not
        for shift in [-3, 3, 2, -2] {
            let mut centres = layout.centres.clone();
            let first = centres.values_mut().next().unwrap();
            for point in first.iter_mut() {
                point.1 += shift;
            }
            let result = check_centre_line(&centres, layout.centre_y as f64, 2.5);
            println!("one letter moved {shift} nm: {result:?}");
            assert_eq!(result.is_err(), shift.abs() > 2);
        }
    }

    #[test]
    fn odd_split_is_caught() {
        let fingers = [
            ('A', Finger::new("in_p", "tail", "out_n", 10_000, 500)),
            ('B', Finger::new("in_n", "tail", "out_p", 10_000, 500)),
        ];
        for (pattern, caught) in [
            ("d A A A B B d", true),
            ("d A B B A d", false),
            ("d B A A B d", false),
            ("d A B A B d", true),
        ] {
            let row = Row {
                polarity: Polarity::Nfet,
                pattern: pattern.to_string(),
                fingers: fingers.iter().cloned().collect(),
                bodies: vec!["vss".to_string()],
                signal: false,
            };
            let result = row.draw("split").unwrap().check_centroids(1.0);
            println!("{pattern}: {result:?}");
            assert_eq!(result.is_err(), caught, "{pattern}");
        }
    }

    #[test]
    fn stacked_pair_has_one_centroid() {
        let rows = example_rows();
        let lower = rows[1].1.draw("lower").unwrap();
        let upper = rows[2].1.draw("upper").unwrap();

        // Stack the upper row above the lower one, their left edges aligned
        let dy = lower.bounds.y1 - upper.bounds.y0 + NWELL_SPACE.nm;
        let dx = lower.bounds.x0 - upper.bounds.x0;
        let mut centres: BTreeMap<char, Vec<(i64, i64)>> = lower.centres.clone();
        for (letter, points) in &upper.centres {
            let moved = points.iter().map(|&(x, y)| (x + dx, y + dy));
            centres.entry(*letter).or_default().extend(moved);
        }
        let a = centroid(&centres[&'A']).unwrap();
        let b = centroid(&centres[&'B']).unwrap();
        println!("stacked pair: A at {a:?}, B at {b:?}");
        assert_eq!(centres[&'A'].len(), 4);
        assert_eq!(centres[&'B'].len(), 4);
        assert!((a.0 - b.0).abs() <= 1.0 && (a.1 - b.1).abs() <= 1.0);
        assert!((a.0 - lower.centre_x()).abs() <= 1.0);

        // Either row alone leaves each letter on one side
        for layout in [&lower, &upper] {
            let (x, _) = layout.centroid('A').unwrap();
            assert!((x - layout.centre_x()).abs() > 1000.0);
        }
    }

    #[test]
    fn refused_rows_say_why() {
        let finger = Finger::new("g", "s", "dr", 2_000, 500);
        let row = |polarity, pattern: &str, bodies: &[&str], finger: &Finger| Row {
            polarity,
            pattern: pattern.to_string(),
            fingers: [('A', finger.clone())].into_iter().collect(),
            bodies: bodies.iter().map(|net| net.to_string()).collect(),
            signal: false,
        };
        let short_diode = Finger::new("s", "s", "dr", 2_000, 150);
        let cases = [
            (
                row(Polarity::Nfet, "d A | A d", &["vss", "vss"], &finger),
                "no well to break",
            ),
            (
                row(Polarity::Nfet, "d A X d", &["vss"], &finger),
                "X has no finger",
            ),
            (
                row(Polarity::Nfet, "d AA d", &["vss"], &finger),
                "not one letter",
            ),
            (
                row(Polarity::Pfet, "d A | A d", &["vdd"], &finger),
                "2 wells and 1 body",
            ),
            (
                row(Polarity::Pfet, "d A | | A d", &["a", "b", "c"], &finger),
                "holds no finger",
            ),
            (
                row(Polarity::Nfet, "", &["vss"], &finger),
                "holds no finger",
            ),
            (
                row(Polarity::Nfet, "d d", &["vss"], &finger),
                "only dummies",
            ),
            (
                row(
                    Polarity::Nfet,
                    "d A d",
                    &["vss"],
                    &Finger::new("g", "s", "s", 2_000, 500),
                ),
                "source and drain",
            ),
            (
                row(
                    Polarity::Nfet,
                    "d A d",
                    &["vss"],
                    &Finger::new("g", "s", "dr", 415, 500),
                ),
                "difftap.2",
            ),
            (
                row(
                    Polarity::Nfet,
                    "d A d",
                    &["vss"],
                    &Finger::new("g", "s", "dr", 2_002, 500),
                ),
                "grid",
            ),
            (
                row(Polarity::Nfet, "d A d", &["vss"], &short_diode),
                "cannot be contacted",
            ),
        ];
        for (case, expected) in cases {
            let error = case.draw("refused").expect_err(&case.pattern);
            println!("{:?}: {error}", case.pattern);
            assert!(error.0.contains(expected), "{error} lacks {expected:?}");
        }

        // A bottom gate of exactly the shortest length is drawn
        let long_diode = Finger::new("s", "s", "dr", 2_000, BOTTOM_GATE_LENGTH);
        assert!(row(Polarity::Nfet, "d A d", &["vss"], &long_diode)
            .draw("edge")
            .is_ok());
    }

    #[test]
    fn every_finger_is_within_latch_up_reach() {
        for (name, _, layout) in drawn() {
            let taps: Vec<Rect> = layout.cell.rects(Layer::Tap);
            let farthest = layout
                .cell
                .rects(Layer::Diff)
                .iter()
                .map(|island| latch_up_reach(island, &taps))
                .max()
                .unwrap();
            println!("{name}: farthest diffusion {farthest} nm from a tap");
            assert!(farthest < LATCH_UP_DISTANCE.nm, "{name}");
        }

        // Widen a row finger by finger until its middle falls out of reach
        let finger = Finger::new("g", "s", "dr", 20_000, 500);
        let wide = |count: usize| Row {
            polarity: Polarity::Pfet,
            pattern: format!("d {}d", "A ".repeat(count)),
            fingers: [('A', finger.clone())].into_iter().collect(),
            bodies: vec!["vdd".to_string()],
            signal: false,
        };
        let last = (1..40)
            .take_while(|&count| wide(count).draw("wide").is_ok())
            .last();
        let last = last.expect("a short row is drawn");
        let error = wide(last + 1).draw("wide").unwrap_err();
        println!("{} fingers drawn, {} refused: {error}", last + 2, last + 3);
        assert!(error.0.contains("LU.2"), "{error}");
        assert!(last >= 14, "only {last} fingers fit");
    }

    #[test]
    fn reach_takes_the_nearest_tap() {
        let island = Rect::new(0, 0, 1_000, 20_000);
        let below = Rect::new(0, -1_000, 1_000, -500);
        let beside = Rect::new(-1_000, 0, -500, 20_000);
        println!("reach of a 20 um island from one tap and from two, in both orders");
        assert_eq!(latch_up_reach(&island, &[below]), 20_500);
        assert_eq!(latch_up_reach(&island, &[below, beside]), 1_500);
        assert_eq!(latch_up_reach(&island, &[beside, below]), 1_500);
    }

    #[test]
    fn tracks_below_are_stacked_in_mirror_order() {
        let names = |text: &str| -> Vec<String> { text.split(' ').map(String::from).collect() };
        let nets = names("vdd src_p src_n out_p out_n pbias ibias_cm");
        let order = stacked(&nets, &names("pbias"), &names("vdd"));
        println!("mirror row stack: {order:?}");
        assert_eq!(order, names("pbias ibias_cm src_p out_p vdd out_n src_n"));

        // Listed in the other order, the stack comes out the same
        let reversed: Vec<String> = nets.iter().rev().cloned().collect();
        let again = stacked(&reversed, &names("pbias"), &names("vdd"));
        println!("listed in reverse: {again:?}");
        assert_eq!(again, order);

        // A p half without its partner is an ordinary net
        let lone = stacked(&names("vss out_p"), &[], &names("vss"));
        println!("lone p half: {lone:?}");
        assert_eq!(lone, names("out_p vss"));
    }
}
