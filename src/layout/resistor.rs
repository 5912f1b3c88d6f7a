// res_high_po rows in a guard ring

use super::contacts::{add_cuts, cut_positions, MCON};
use super::geometry::{Cell, Rect};
use super::layers::Layer;
use super::mosfet::{draw_ring, TAP_WIDTH};
use super::rules::*;

/// Widths the kit draws res_high_po in, each with the number of slotted licons that every
/// terminal must hold (rpm.1g to rpm.1k).
pub const KIT_WIDTHS: [(Rule, usize); 5] = [
    (PRES_WIDTH_0P35, 1),
    (PRES_WIDTH_0P69, 1),
    (PRES_WIDTH_1P41, 2),
    (PRES_WIDTH_2P85, 4),
    (PRES_WIDTH_5P73, 8),
];

/// Part of the poly.res marker at each end that Magic reads as contact head. Magic builds its
/// contact from the poly outside the marker grown back by 80 nm, and extracts l as the length of
/// what is left plus 0.16 um, so l comes out as the length of the marker.
pub const MARKER_IN_HEAD: i64 = 80;

/// Poly drawn past the marker at each end.
pub const HEAD_LENGTH: i64 = PRES_HEAD.nm - MARKER_IN_HEAD;

/// Poly around each slotted licon, which starts at the marker's edge.
const SLOT_BORDER: i64 = POLY_ENCLOSES_LICON_ONE_WAY.nm;

/// Space between the poly of neighbouring units. The slots of neighbours need 350 nm (licon.2c
/// less their borders), and Magic's own res_high_po generator places units 480 nm apart.
pub const UNIT_GAP: i64 = 480;

/// Space from the poly to the ring's tap, which keeps the row's psdm (rpm.4) a psdm space away
/// from the ring's.
pub const RING_SPACE: i64 = PSDM_ENCLOSES_PRES.nm + IMPLANT_SPACE.nm + IMPLANT_ENCLOSURE.nm;

/// One resistor of a row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowUnit {
    pub name: String,
    pub plus: String,
    pub minus: String,
    /// Body length in nm, drawn as the poly.res marker.
    pub length: i64,
    pub plus_on_top: bool,
}

/// A row of res_high_po units of one width, left to right, with a dummy at each end and a p-tap
/// ring around them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ResistorRow {
    pub width: i64,
    pub units: Vec<RowUnit>,
    /// Body length of both dummies, whose terminals are joined to the ring.
    pub dummy_length: i64,
    pub ring_net: String,
    /// Free height between the heads and the ring above and below the row, for the user's
    /// wiring.
    pub room_above: i64,
    pub room_below: i64,
}

/// The met1 pad over one head and its net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub pad: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DrawnUnit {
    pub name: String,
    /// The poly.res marker.
    pub body: Rect,
    pub poly: Rect,
    pub top: Terminal,
    pub bottom: Terminal,
}

impl DrawnUnit {
    /// The terminal on `net`, the top one where both are.
    pub fn terminal(&self, net: &str) -> Option<&Terminal> {
        [&self.top, &self.bottom]
            .into_iter()
            .find(|terminal| terminal.net == net)
    }
}

/// The drawn row: the units in the order asked, the two dummies left and right, and the ring.
#[derive(Clone, Debug)]
pub struct DrawnRow {
    pub cell: Cell,
    pub units: Vec<DrawnUnit>,
    pub dummies: [DrawnUnit; 2],
    pub ring_outer: Rect,
    pub ring_inner: Rect,
    /// Licons in each terminal.
    pub slots: usize,
}

impl DrawnRow {
    /// Centre of the row between its dummies.
    pub fn centre_x(&self) -> i64 {
        (self.dummies[0].poly.x0 + self.dummies[1].poly.x1) / 2
    }
}

pub use super::DrawError as RowError;

fn microns(nm: i64) -> String {
    format!("{} um", nm as f64 / 1e3)
}

impl ResistorRow {
    /// Slotted licons in each terminal, or why the row cannot be drawn.
    pub fn check(&self) -> Result<usize, RowError> {
        let refuse = |message: String| Err(RowError(message));
        let Some(&(_, slots)) = KIT_WIDTHS.iter().find(|(rule, _)| rule.nm == self.width) else {
            return refuse(format!(
                "width {} is not one the kit draws res_high_po in",
                microns(self.width)
            ));
        };
        if self.units.is_empty() {
            return refuse("the row has no units".to_string());
        }
        let lengths = self
            .units
            .iter()
            .map(|unit| (unit.name.as_str(), unit.length))
            .chain([("the dummies", self.dummy_length)]);
        for (name, length) in lengths {
            if length < self.width {
                return refuse(format!(
                    "{name}: length {} is shorter than the width {}",
                    microns(length),
                    microns(self.width)
                ));
            }
            if length % GRID.nm != 0 {
                return refuse(format!(
                    "{name}: length {} is off the {} nm grid",
                    microns(length),
                    GRID.nm
                ));
            }
        }
        for unit in &self.units {
            if unit.plus == unit.minus {
                return refuse(format!("{} has both ends on {}", unit.name, unit.plus));
            }
        }
        for room in [self.room_above, self.room_below] {
            if room < 0 || room % GRID.nm != 0 {
                return refuse(format!("room of {room} nm is negative or off the grid"));
            }
        }
        Ok(slots)
    }

    pub fn pitch(&self) -> i64 {
        self.width + UNIT_GAP
    }

    pub fn draw(&self, name: &str) -> Result<DrawnRow, RowError> {
        let slots = self.check()?;
        let mut cell = Cell::new(name);

        // Place the columns about x = 0, dummies outermost
        let count = self.units.len() as i64 + 2;
        let span = count * self.width + (count - 1) * UNIT_GAP;
        let left = -(span / 2).div_euclid(GRID.nm) * GRID.nm;
        let column = |index: i64| left + index * self.pitch();

        // Draw the units
        let ring = &self.ring_net;
        let first = self.draw_unit(
            &mut cell,
            "dummy_left",
            column(0),
            self.dummy_length,
            (ring, ring),
        );
        let mut units = Vec::new();
        for (index, unit) in self.units.iter().enumerate() {
            let ends = if unit.plus_on_top {
                (&unit.plus, &unit.minus)
            } else {
                (&unit.minus, &unit.plus)
            };
            let x = column(index as i64 + 1);
            units.push(self.draw_unit(&mut cell, &unit.name, x, unit.length, ends));
        }
        let last = self.draw_unit(
            &mut cell,
            "dummy_right",
            column(count - 1),
            self.dummy_length,
            (ring, ring),
        );

        // Cover the row with implant and the resistor mask
        let poly = units
            .iter()
            .chain([&first, &last])
            .map(|unit| unit.poly)
            .reduce(|a, b| a.union(&b))
            .expect("the row has units");
        cell.add(Layer::Psdm, poly.grow(PSDM_ENCLOSES_PRES.nm));
        cell.add(Layer::Rpm, poly.grow(RPM_ENCLOSES_PRES.nm));

        // Draw the ring with room for wiring above and below
        let ring_inner = Rect::new(
            poly.x0 - RING_SPACE,
            poly.y0 - RING_SPACE.max(self.room_below),
            poly.x1 + RING_SPACE,
            poly.y1 + RING_SPACE.max(self.room_above),
        );
        let ring_outer = ring_inner.grow(TAP_WIDTH);
        draw_ring(&mut cell, &ring_outer);

        // Strap the dummies' pads to the ring's sides
        let ring_centre = TAP_WIDTH / 2;
        for (dummy, wall) in [
            (&first, ring_inner.x0 - ring_centre),
            (&last, ring_inner.x1 + ring_centre),
        ] {
            for pad in [dummy.top.pad, dummy.bottom.pad] {
                let strap = Rect::new(wall, pad.y0, pad.centre_x(), pad.y1);
                cell.add(Layer::Met1, strap);
            }
        }

        Ok(DrawnRow {
            cell,
            units,
            dummies: [first, last],
            ring_outer,
            ring_inner,
            slots,
        })
    }

    /// One unit with its left edge at `x` and its body centred on y = 0; `ends` are the nets
    /// of the top and bottom terminals.
    fn draw_unit(
        &self,
        cell: &mut Cell,
        name: &str,
        x: i64,
        length: i64,
        (top_net, bottom_net): (&String, &String),
    ) -> DrawnUnit {
        let width = self.width;
        let y0 = -(length / 2).div_euclid(GRID.nm) * GRID.nm;
        let body = Rect::new(x, y0, x + width, y0 + length);
        let poly = body.grow_xy(0, HEAD_LENGTH);
        cell.add(Layer::Poly, poly);
        cell.add(Layer::PolyRes, body);
        cell.add(Layer::Npc, poly.grow(NPC_ENCLOSES_PRES.nm));

        // Contact both heads, the slots starting at the marker's edge
        let slot_x = cut_positions(
            x + SLOT_BORDER,
            x + width - SLOT_BORDER,
            SLOT_WIDTH.nm,
            SLOT_SPACE.nm,
        );
        let mut pads = Vec::new();
        for (sign, edge) in [(1, body.y1), (-1, body.y0)] {
            let slot_y = Rect::new(0, edge, 0, edge + sign * SLOT_LENGTH.nm);
            for &slot in &slot_x {
                cell.add(Layer::Licon, slot_y.with_x(slot, slot + SLOT_WIDTH.nm));
            }
            let head = Rect::new(
                x,
                edge - sign * MARKER_IN_HEAD,
                x + width,
                edge + sign * HEAD_LENGTH,
            );
            cell.add(Layer::Li, head);
            cell.add(Layer::Met1, head);
            add_cuts(cell, &MCON, &head.grow(-MCON.margin()));
            pads.push(head);
        }

        DrawnUnit {
            name: name.to_string(),
            body,
            poly,
            top: Terminal {
                net: top_net.clone(),
                pad: pads[0],
            },
            bottom: Terminal {
                net: bottom_net.clone(),
                pad: pads[1],
            },
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(name: &str, plus: &str, minus: &str, length: i64) -> RowUnit {
        RowUnit {
            name: name.to_string(),
            plus: plus.to_string(),
            minus: minus.to_string(),
            length,
            plus_on_top: true,
        }
    }

    fn row(width: i64, lengths: &[i64]) -> ResistorRow {
        let units = lengths
            .iter()
            .enumerate()
            .map(|(index, &length)| {
                let mut unit = unit(
                    &format!("r{index}"),
                    &format!("a{index}"),
                    &format!("b{index}"),
                    length,
                );
                unit.plus_on_top = index % 2 == 0;
                unit
            })
            .collect();
        ResistorRow {
            width,
            units,
            dummy_length: lengths.iter().copied().max().unwrap_or(width),
            ring_net: "vss".to_string(),
            room_above: 1000,
            room_below: 0,
        }
    }

    #[test]
    fn bodies_have_the_asked_size() {
        for (width, _) in KIT_WIDTHS {
            let lengths = [width.nm, width.nm + 5000, 2 * width.nm + 10_005, 6_000];
            println!("drawing {} nm units of {lengths:?} nm", width.nm);
            let drawn = row(width.nm, &lengths).draw("row").unwrap();
            assert_eq!(drawn.units.len(), lengths.len());
            let markers = drawn.cell.rects(Layer::PolyRes);
            assert_eq!(markers.len(), lengths.len() + 2);
            for (unit, &length) in drawn.units.iter().zip(&lengths) {
                assert_eq!((unit.body.width(), unit.body.height()), (width.nm, length));
                assert!(markers.contains(&unit.body), "{} has no marker", unit.name);
                assert_eq!(unit.poly.height(), length + 2 * HEAD_LENGTH);
                assert_eq!(unit.poly.width(), width.nm);
            }
        }
    }

    #[test]
    fn terminals_lie_on_met1_of_their_own_unit() {
        let drawn = row(1410, &[5000, 7000, 5000]).draw("row").unwrap();
        let met1 = drawn.cell.rects(Layer::Met1);
        let mcon = drawn.cell.rects(Layer::Mcon);
        let licon = drawn.cell.rects(Layer::Licon);
        for (index, unit) in drawn.units.iter().enumerate() {
            let asked = &row(1410, &[5000, 7000, 5000]).units[index];
            let (top, bottom) = if asked.plus_on_top {
                (&asked.plus, &asked.minus)
            } else {
                (&asked.minus, &asked.plus)
            };
            assert_eq!((&unit.top.net, &unit.bottom.net), (top, bottom));
            for (terminal, above) in [(&unit.top, true), (&unit.bottom, false)] {
                let pad = terminal.pad;
                println!("{} {}: met1 {pad:?}", unit.name, terminal.net);
                assert!(met1.contains(&pad));
                assert!(unit.poly.contains(&pad), "the pad lies over its own poly");
                let beyond = if above {
                    pad.y0 >= unit.body.y1 - MARKER_IN_HEAD
                } else {
                    pad.y1 <= unit.body.y0 + MARKER_IN_HEAD
                };
                assert!(beyond, "{} pad is at the wrong end", unit.name);
                let pad_mcons = mcon.iter().filter(|cut| pad.contains(cut)).count();
                let pad_slots: Vec<_> = licon.iter().filter(|cut| pad.contains(cut)).collect();
                assert!(pad_mcons >= 2);
                assert_eq!(pad_slots.len(), drawn.slots);
                for slot in pad_slots {
                    assert_eq!(
                        (slot.width(), slot.height()),
                        (SLOT_WIDTH.nm, SLOT_LENGTH.nm)
                    );
                }
            }
        }
    }

    #[test]
    fn slots_meet_the_count_of_each_width() {
        for (width, slots) in KIT_WIDTHS {
            let drawn = row(width.nm, &[8000]).draw("row").unwrap();
            println!("{} nm: {} slots a terminal", width.nm, drawn.slots);
            assert_eq!(drawn.slots, slots, "{}", width.name);
        }
    }

    #[test]
    fn heads_reach_magics_contact_length() {
        let drawn = row(350, &[350, 5000]).draw("row").unwrap();
        for unit in &drawn.units {
            let head = unit.poly.y1 - unit.body.y1 + MARKER_IN_HEAD;
            assert_eq!(head, PRES_HEAD.nm);
        }
    }

    #[test]
    fn shapes_are_on_grid() {
        for (width, _) in KIT_WIDTHS {
            let long = width.nm + 5005;
            for lengths in [
                vec![width.nm],
                vec![long, long + 5, long + 7340],
                vec![long; 9],
            ] {
                let drawn = row(width.nm, &lengths).draw("row").unwrap();
                for shape in &drawn.cell.shapes {
                    assert!(
                        shape.rect.is_on_grid(GRID.nm),
                        "{} {:?}",
                        shape.layer.name(),
                        shape.rect
                    );
                }
            }
        }
        println!("every shape on the {} nm grid", GRID.nm);
    }

    #[test]
    fn dummies_close_both_ends_on_the_ring_net() {
        let drawn = row(1410, &[5000, 5000, 8000]).draw("row").unwrap();
        let [left, right] = &drawn.dummies;
        let xs: Vec<i64> = drawn.units.iter().map(|unit| unit.poly.x0).collect();
        assert!(left.poly.x1 < xs.iter().copied().min().unwrap());
        assert!(right.poly.x0 > xs.iter().copied().max().unwrap());
        for dummy in [left, right] {
            assert_eq!(dummy.body.height(), 8000);
            assert_eq!(
                (dummy.top.net.as_str(), dummy.bottom.net.as_str()),
                ("vss", "vss")
            );
        }

        // Each dummy pad is joined on met1 to the ring's met1
        let met1 = drawn.cell.rects(Layer::Met1);
        let ring_band = |rect: &Rect| {
            rect.x0 <= drawn.ring_inner.x0 - TAP_WIDTH / 2
                || rect.x1 >= drawn.ring_inner.x1 + TAP_WIDTH / 2
        };
        for dummy in [left, right] {
            for pad in [dummy.top.pad, dummy.bottom.pad] {
                let strapped = met1.iter().any(|strap| {
                    strap.intersection(&pad).is_some() && ring_band(strap) && *strap != pad
                });
                assert!(strapped, "{} pad {pad:?} is not strapped", dummy.name);
            }
        }
        println!("both dummies strapped to the ring");
    }

    #[test]
    fn ring_leaves_the_room_asked_for() {
        let mut asked = row(690, &[4000, 6000]);
        asked.room_above = 5000;
        asked.room_below = 3000;
        let drawn = asked.draw("row").unwrap();
        let top = drawn
            .units
            .iter()
            .chain(&drawn.dummies)
            .map(|unit| unit.poly.y1)
            .max()
            .unwrap();
        let bottom = drawn
            .units
            .iter()
            .chain(&drawn.dummies)
            .map(|unit| unit.poly.y0)
            .min()
            .unwrap();
        assert_eq!(drawn.ring_inner.y1 - top, 5000);
        assert_eq!(bottom - drawn.ring_inner.y0, 3000);
        let rpm = drawn.cell.rects(Layer::Rpm);
        assert_eq!(rpm.len(), 1);
        assert!(rpm[0].width().min(rpm[0].height()) >= RPM_WIDTH.nm);
        assert!(drawn.ring_inner.contains(&rpm[0]));
        assert!(drawn.ring_inner.x0 <= drawn.dummies[0].poly.x0 - PRES_DIFF_SPACE.nm);
    }

    #[test]
    fn refused_rows_say_why() {
        let cases = [
            (row(1400, &[5000]), "width 1.4 um is not one the kit draws"),
            (row(0, &[5000]), "width 0 um"),
            (
                row(1410, &[1405]),
                "r0: length 1.405 um is shorter than the width 1.41 um",
            ),
            (row(350, &[1002]), "off the 5 nm grid"),
            (row(1410, &[]), "no units"),
            (
                ResistorRow {
                    dummy_length: 1000,
                    ..row(1410, &[5000])
                },
                "the dummies: length 1 um is shorter",
            ),
            (
                ResistorRow {
                    room_above: -5,
                    ..row(1410, &[5000])
                },
                "negative",
            ),
        ];
        for (asked, expected) in cases {
            let error = asked.draw("row").unwrap_err();
            println!("refused: {error}");
            assert!(error.0.contains(expected), "{error} lacks {expected:?}");
        }

        // Just at the limits
        for (width, _) in KIT_WIDTHS {
            assert!(row(width.nm, &[width.nm]).draw("row").is_ok());
        }
    }

    #[test]
    fn shorted_unit_is_refused() {
        let mut asked = row(1410, &[5000]);
        asked.units[0].minus = asked.units[0].plus.clone();
        assert!(asked.draw("row").unwrap_err().0.contains("both ends"));
    }
}
