// Multi-finger nfet_01v8 in a substrate tap ring

use super::contacts::{cut_array, cut_positions, VIA1};
use super::geometry::{Cell, Rect};
use super::layers::Layer;
use super::rules::*;

/// A vertical-finger nfet_01v8. The diffusion spans x from 0 and y from 0 to the finger width,
/// finger 0 is at the left, and the gates are joined below the diffusion, and above it too when
/// both ends are contacted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Nfet {
    pub fingers: u32,
    pub finger_width: i64,
    pub length: i64,
    /// Columns of licon across each source or drain region.
    pub contact_columns: u32,
    /// Bring the gate out at the right end, on met2 through the bottom of the ring.
    pub gate_exit: bool,
    /// Contact every finger above the diffusion as well, which halves the poly run from a contact
    /// and quarters the finger's distributed gate delay.
    pub gate_both_ends: bool,
}

/// The drawn device and the shapes that a user of it connects to.
#[derive(Clone, Debug)]
pub struct NfetLayout {
    pub cell: Cell,
    pub diff: Rect,
    /// Poly over diffusion, one for each finger.
    pub gates: Vec<Rect>,
    /// Stacked met1 and met2 stripes over the source and drain regions, given on met2.
    pub sources: Vec<Rect>,
    pub drains: Vec<Rect>,
    /// The met1 bar that joins every gate contact below the diffusion.
    pub gate_strap: Rect,
    /// The met1 bar over the contacts above the diffusion, and the met1 column on the right
    /// that joins it to the lower one.
    pub top_gate_strap: Option<Rect>,
    pub gate_link: Option<Rect>,
    /// Met2 from the gate strap to the outer edge of the ring.
    pub gate_exit: Option<Rect>,
    pub ring_outer: Rect,
    pub ring_inner: Rect,
    /// Licons and via1 on each source or drain stripe.
    pub stripe_licons: usize,
    pub stripe_vias: usize,
}

/// Space from a gate to the licon beside it.
const GATE_CONTACT_SPACE: i64 = LICON_GATE_SPACE.nm + 10;

/// Space between the licon columns of one source or drain, each with an mcon column over it.
/// Magic merges licons 170 nm apart or closer (mcon 190 nm) into one contact whose node sits at
/// its centre, behind the diffusion's 120 ohm/sq. Columns 200 nm apart stay separate, so each
/// gate edge reaches a contact of its own, and the rows along a column stay merged.
const COLUMN_SPACE: i64 = MCON_SPACE.nm + 10;

/// Shortest met2 stripe, long enough for two rows of via2 on either side of a plate gap.
pub const MIN_STRIPE_LENGTH: i64 = 1100;

/// Width of the tap in the ring.
pub const TAP_WIDTH: i64 = LICON_SIZE.nm + 2 * TAP_ENCLOSES_LICON_ONE_WAY.nm;

/// Space from the diffusion to the ring's tap on the top and on the sides.
pub const TAP_SPACE: i64 = 400;

/// Side space on the right when the gate leaves there.
pub const TAP_SPACE_EXIT: i64 = 600;

/// Distance from the diffusion's right edge to the centre of the gate exit.
pub const EXIT_OFFSET: i64 = 300;

const EXIT_WIDTH: i64 = 300;
const RING_LI_WIDTH: i64 = LICON_SIZE.nm + 2 * LI_ENCLOSES_LICON_ONE_WAY.nm;
/// Width of the ring's met1.
pub const RING_M1_WIDTH: i64 = 290;

impl Nfet {
    /// Width of a source or drain region between two gates.
    pub fn sd_width(&self) -> i64 {
        let columns = i64::from(self.contact_columns);
        columns * LICON_SIZE.nm + (columns - 1) * COLUMN_SPACE + 2 * GATE_CONTACT_SPACE
    }

    /// Width of the met1 and met2 stripes over each source or drain region.
    pub fn stripe_width(&self) -> i64 {
        self.sd_width() - 10
    }

    pub fn pitch(&self) -> i64 {
        self.length + self.sd_width()
    }

    pub fn diff_width(&self) -> i64 {
        i64::from(self.fingers) * self.length + (i64::from(self.fingers) + 1) * self.sd_width()
    }

    /// Centre x of source or drain region `index`, counted from the left from 0 to `fingers`.
    pub fn stripe_x(&self, index: u32) -> i64 {
        i64::from(index) * self.pitch() + self.sd_width() / 2
    }

    fn check(&self) {
        assert!(self.fingers >= 1, "an nfet needs a finger");
        assert!(
            self.contact_columns >= 1,
            "each source and drain needs a contact column"
        );
        assert!(
            self.finger_width >= GATE_WIDTH.nm,
            "finger width {} nm is under difftap.2",
            self.finger_width
        );
        assert!(
            self.length >= POLY_WIDTH.nm,
            "length {} nm is under poly.1a",
            self.length
        );
        for value in [self.finger_width, self.length] {
            assert_eq!(value % GRID.nm, 0, "{value} nm is off the grid");
        }
    }

    pub fn draw(&self, name: &str) -> NfetLayout {
        self.check();
        let mut cell = Cell::new(name);
        let width = self.finger_width;
        let diff = Rect::new(0, 0, self.diff_width(), width);

        // diffusion and implant
        cell.add(Layer::Diff, diff);
        cell.add(Layer::Nsdm, diff.grow(IMPLANT_ENCLOSURE.nm));

        // licon rows along each stripe
        let rows = cut_positions(
            DIFF_ENCLOSES_LICON_ONE_WAY.nm,
            width - DIFF_ENCLOSES_LICON_ONE_WAY.nm,
            LICON_SIZE.nm,
            LICON_SPACE.nm,
        );
        let contact_low = rows[0];
        let contact_high = rows[rows.len() - 1] + LICON_SIZE.nm;
        let li_span = (
            contact_low - LI_ENCLOSES_LICON_ONE_WAY.nm,
            contact_high + LI_ENCLOSES_LICON_ONE_WAY.nm,
        );
        let licon_span = self.sd_width() - 2 * GATE_CONTACT_SPACE;
        let li_width = licon_span + 60;
        let stripe_width = self.stripe_width();

        // met2 stripes reach far enough for the plates above
        let stripe_centre = (li_span.0 + li_span.1) / 2;
        let half =
            ((li_span.1 - li_span.0).max(MIN_STRIPE_LENGTH) / 2 + GRID.nm - 1) / GRID.nm * GRID.nm;
        let m2_span = (
            li_span.0.min(stripe_centre - half),
            li_span.1.max(stripe_centre + half),
        );

        // source and drain stripes
        let mut sources = Vec::new();
        let mut drains = Vec::new();
        let mut stripe_vias = 0;
        let mut stripe_licons = 0;
        for index in 0..=self.fingers {
            let x = self.stripe_x(index);
            let columns = cut_positions(
                x - licon_span / 2,
                x - licon_span / 2 + licon_span,
                LICON_SIZE.nm,
                COLUMN_SPACE,
            );
            stripe_licons = columns.len() * rows.len();
            for &column in &columns {
                for &row in &rows {
                    cell.add(
                        Layer::Licon,
                        Rect::new(column, row, column + LICON_SIZE.nm, row + LICON_SIZE.nm),
                    );
                }
            }

            let li = Rect::new(
                x - li_width / 2,
                li_span.0,
                x - li_width / 2 + li_width,
                li_span.1,
            );
            let m1 = li.with_x(x - stripe_width / 2, x - stripe_width / 2 + stripe_width);
            let m2 = m1.with_y(m2_span.0, m2_span.1);
            cell.add(Layer::Li, li);
            cell.add(Layer::Met1, m1);
            cell.add(Layer::Met2, m2);
            let mcon_rows = cut_positions(
                li.y0 + M1_ENCLOSES_MCON_ONE_WAY.nm,
                li.y1 - M1_ENCLOSES_MCON_ONE_WAY.nm,
                MCON_SIZE.nm,
                MCON_SPACE.nm,
            );
            for &column in &columns {
                for &row in &mcon_rows {
                    cell.add(
                        Layer::Mcon,
                        Rect::new(column, row, column + MCON_SIZE.nm, row + MCON_SIZE.nm),
                    );
                }
            }
            let via_area = m1.grow_xy(-M1_ENCLOSES_VIA1.nm, -M1_ENCLOSES_VIA1_ONE_WAY.nm);
            let vias = cut_array(&via_area, VIA1.size.nm, VIA1.space.nm);
            stripe_vias = vias.len();
            cell.add_all(Layer::Via1, vias);
            if index % 2 == 0 {
                sources.push(m2);
            } else {
                drains.push(m2);
            }
        }

        // gate contact row below the diffusion
        let sd_li_low = DIFF_ENCLOSES_LICON_ONE_WAY.nm - LI_ENCLOSES_LICON_ONE_WAY.nm;
        let licon_top = (sd_li_low - LI_SPACE.nm - LI_ENCLOSES_LICON_ONE_WAY.nm)
            .min(-POLY_LICON_DIFF_SPACE.nm)
            .min(-(NPC_GATE_SPACE.nm + NPC_ENCLOSES_POLY_LICON.nm))
            - 30;
        let licon_bottom = licon_top - LICON_SIZE.nm;
        let first_gate = self.sd_width();
        let last_gate = self.stripe_x(self.fingers) - self.sd_width() / 2;
        let min_bar = LICON_SIZE.nm + 2 * POLY_ENCLOSES_LICON_ONE_WAY.nm;
        let bar_x = if last_gate - first_gate >= min_bar {
            (first_gate, last_gate)
        } else {
            let centre = (first_gate + last_gate) / 2;
            (
                centre - min_bar / 2 - GRID.nm,
                centre + min_bar / 2 + GRID.nm,
            )
        };
        let bar = Rect::new(
            bar_x.0,
            licon_bottom - POLY_ENCLOSES_LICON.nm,
            bar_x.1,
            licon_top + POLY_ENCLOSES_LICON.nm,
        );

        // gates
        let mirror = |rect: &Rect| Rect::new(rect.x0, width - rect.y0, rect.x1, width - rect.y1);
        let poly_top = if self.gate_both_ends {
            mirror(&bar).y1
        } else {
            width + POLY_ENDCAP.nm
        };
        let mut gates = Vec::new();
        for finger in 0..self.fingers {
            let x = first_gate + i64::from(finger) * self.pitch();
            let poly = Rect::new(x, bar.y0, x + self.length, poly_top);
            cell.add(Layer::Poly, poly);
            gates.push(Rect::new(x, 0, x + self.length, width));
        }

        // Give each finger its own contacted poly head where the heads clear each other, to keep
        // the RC extraction of the gate net short. A bar contacted along its length puts poly, li
        // and met1 side by side, and Magic extracts that ladder as a dense mesh of resistors.
        let head_width = LICON_SIZE.nm
            + 2 * POLY_ENCLOSES_LICON_ONE_WAY
                .nm
                .max(LI_ENCLOSES_LICON_ONE_WAY.nm);
        let separate_heads = self.pitch() - head_width >= POLY_SPACE.nm.max(LI_SPACE.nm);
        let gate_cuts = if separate_heads {
            gates
                .iter()
                .map(|gate| {
                    let x0 = (gate.centre_x() - LICON_SIZE.nm / 2).div_euclid(GRID.nm) * GRID.nm;
                    Rect::new(x0, licon_bottom, x0 + LICON_SIZE.nm, licon_top)
                })
                .collect()
        } else {
            let area = Rect::new(
                bar.x0 + POLY_ENCLOSES_LICON_ONE_WAY.nm,
                licon_bottom,
                bar.x1 - POLY_ENCLOSES_LICON_ONE_WAY.nm,
                licon_top,
            );
            cut_array(&area, LICON_SIZE.nm, MCON_SPACE.nm)
        };
        let cut_span = gate_cuts
            .iter()
            .copied()
            .reduce(|a, b| a.union(&b))
            .expect("the gate holds a contact");
        let mut heads = Vec::new();
        if separate_heads {
            for cut in &gate_cuts {
                heads.push((
                    Layer::Poly,
                    cut.grow_xy(POLY_ENCLOSES_LICON_ONE_WAY.nm, POLY_ENCLOSES_LICON.nm),
                ));
                heads.push((Layer::Li, cut.grow(LI_ENCLOSES_LICON_ONE_WAY.nm)));
            }
        } else {
            heads.push((Layer::Poly, bar));
            heads.push((Layer::Li, cut_span.grow(LI_ENCLOSES_LICON_ONE_WAY.nm)));
        }
        for cut in &gate_cuts {
            heads.push((Layer::Licon, *cut));
            heads.push((Layer::Mcon, *cut));
        }
        heads.push((Layer::Npc, cut_span.grow(NPC_ENCLOSES_POLY_LICON.nm)));

        // draw the heads, and their mirror images above the diffusion
        for (layer, rect) in &heads {
            cell.add(*layer, *rect);
            if self.gate_both_ends {
                cell.add(*layer, mirror(rect));
            }
        }
        let mut gate_strap = cut_span.grow_xy(M1_ENCLOSES_MCON.nm, M1_ENCLOSES_MCON_ONE_WAY.nm);

        // gate exit through the ring
        let diff_right = diff.x1;
        let right_space = if self.gate_exit || self.gate_both_ends {
            TAP_SPACE_EXIT
        } else {
            TAP_SPACE
        };
        let tap_top_low = (gate_strap.y0 - M1_SPACE.nm - (TAP_WIDTH - RING_M1_WIDTH) / 2 - 20)
            .min(bar.y0 - IMPLANT_ENCLOSURE.nm - POLY_TAP_SPACE.nm);
        let tap_top_low = tap_top_low.div_euclid(50) * 50;
        let tap_bottom_high = if self.gate_both_ends {
            width - tap_top_low
        } else {
            width + TAP_SPACE
        };
        let ring_inner = Rect::new(
            -TAP_SPACE,
            tap_top_low,
            diff_right + right_space,
            tap_bottom_high,
        );
        let ring_outer = ring_inner.grow(TAP_WIDTH);
        let exit_x = diff_right + EXIT_OFFSET;
        let gate_exit = if self.gate_exit {
            let y = gate_strap.centre_y();
            let via = Rect::centred(exit_x, y, VIA1.size.nm, VIA1.size.nm);
            gate_strap =
                gate_strap.union(&via.grow_xy(M1_ENCLOSES_VIA1_ONE_WAY.nm, M1_ENCLOSES_VIA1.nm));
            cell.add(Layer::Via1, via);
            let exit = Rect::new(
                exit_x - EXIT_WIDTH / 2,
                ring_outer.y0,
                exit_x + EXIT_WIDTH / 2,
                via.y1 + M2_ENCLOSES_VIA1_ONE_WAY.nm,
            );
            cell.add(Layer::Met2, exit);
            Some(exit)
        } else {
            None
        };

        // Join the straps with a met1 column up the right side. A met2 column from the exit to a
        // via1 on the top strap also passes DRC but extracts to about 1% more resistors.
        let (top_gate_strap, gate_link) = if self.gate_both_ends {
            let column = |strap: &Rect| {
                Rect::new(
                    exit_x - EXIT_WIDTH / 2,
                    strap.y0,
                    exit_x + EXIT_WIDTH / 2,
                    strap.y1,
                )
            };
            gate_strap = gate_strap.union(&column(&gate_strap));
            let top = mirror(&gate_strap);
            let link = column(&gate_strap).union(&column(&top));
            cell.add(Layer::Met1, top);
            cell.add(Layer::Met1, link);
            (Some(top), Some(link))
        } else {
            (None, None)
        };
        cell.add(Layer::Met1, gate_strap);

        // tap ring
        draw_ring(&mut cell, &ring_outer);

        NfetLayout {
            cell,
            diff,
            gates,
            sources,
            drains,
            gate_strap,
            top_gate_strap,
            gate_link,
            gate_exit,
            ring_outer,
            ring_inner,
            stripe_licons,
            stripe_vias,
        }
    }
}

/// A p+ tap ring whose outer edge is `outer`, contacted up to met1 at its corners and along its
/// left and right sides. The corner contacts are centred on the ring's centre lines, so that two
/// rings drawn on a shared wall put their contacts in the same places.
pub fn draw_ring(cell: &mut Cell, outer: &Rect) {
    let inner = outer.grow(-TAP_WIDTH);
    let sides = [
        Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
        Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let corners = [
        Rect::new(outer.x0, outer.y0, inner.x0, inner.y0),
        Rect::new(inner.x1, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, inner.x0, outer.y1),
        Rect::new(inner.x1, inner.y1, outer.x1, outer.y1),
    ];
    cell.add_all(Layer::Tap, sides.iter().chain(&corners).copied());

    // Contact the left and right sides only, clear of the corner contacts. Magic ties the body
    // terminals to the tap along the top and bottom, and contacts there up to the li and met1
    // alongside turn the RC extraction of vss into a dense mesh. The ring carries no current.
    let across = TAP_ENCLOSES_LICON_ONE_WAY.nm;
    let along = MCON_SPACE.nm - across;
    for side in &sides[2..] {
        let cuts = cut_array(&side.grow_xy(-across, -along), LICON_SIZE.nm, MCON_SPACE.nm);
        cell.add_all(Layer::Licon, cuts.iter().copied());
        cell.add_all(Layer::Mcon, cuts);
    }
    for corner in &corners {
        let cut = Rect::centred(
            corner.centre_x(),
            corner.centre_y(),
            LICON_SIZE.nm,
            LICON_SIZE.nm,
        );
        cell.add(Layer::Licon, cut);
        cell.add(Layer::Mcon, cut);
    }

    // li, met1 and implant bands
    let li_inset = (TAP_WIDTH - RING_LI_WIDTH) / 2;
    let m1_inset = (TAP_WIDTH - RING_M1_WIDTH) / 2;
    for (layer, inset) in [(Layer::Li, li_inset), (Layer::Met1, m1_inset)] {
        add_frame(cell, layer, &outer.grow(-inset), &inner.grow(inset));
    }
    add_frame(
        cell,
        Layer::Psdm,
        &outer.grow(IMPLANT_ENCLOSURE.nm),
        &inner.grow(-IMPLANT_ENCLOSURE.nm),
    );
}

/// Four rectangles covering the area between two nested rectangles.
fn add_frame(cell: &mut Cell, layer: Layer, outer: &Rect, inner: &Rect) {
    cell.add(layer, outer.with_y(outer.y0, inner.y0));
    cell.add(layer, outer.with_y(inner.y1, outer.y1));
    cell.add(layer, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1));
    cell.add(layer, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(fingers: u32, finger_width: i64, length: i64) -> Nfet {
        Nfet {
            fingers,
            finger_width,
            length,
            contact_columns: 2,
            gate_exit: true,
            gate_both_ends: false,
        }
    }

    #[test]
    fn gates_match_the_size() {
        for (fingers, width, length) in [
            (17, 7000, 150),
            (1, 420, 150),
            (64, 420, 150),
            (4, 2005, 500),
        ] {
            println!("drawing {fingers} x {width} nm / {length} nm");
            let nfet = device(fingers, width, length);
            let drawn = nfet.draw("nfet");
            assert_eq!(drawn.gates.len(), fingers as usize);
            let area: i64 = drawn.gates.iter().map(Rect::area).sum();
            assert_eq!(area, i64::from(fingers) * width * length);
            for gate in &drawn.gates {
                assert_eq!((gate.width(), gate.height()), (length, width));
                assert!(drawn.diff.contains(gate));
            }
            assert_eq!(
                drawn.sources.len() + drawn.drains.len(),
                fingers as usize + 1
            );
        }
    }

    #[test]
    fn shapes_are_proper_and_on_grid() {
        for fingers in [1, 2, 17, 64] {
            for width in [420, 425, 1000, 3335, 7000, 12750] {
                let one_end = device(fingers, width, 150).draw("nfet");
                let two_ends = both_ends(fingers, width).draw("nfet");
                for shape in one_end.cell.shapes.iter().chain(&two_ends.cell.shapes) {
                    assert!(!shape.rect.is_empty(), "{shape:?}");
                    assert!(
                        shape.rect.is_on_grid(GRID.nm),
                        "{} {:?} off grid",
                        shape.layer.name(),
                        shape.rect
                    );
                }
            }
        }
    }

    #[test]
    fn cuts_have_their_sizes() {
        let drawn = device(5, 3000, 150).draw("nfet");
        for shape in &drawn.cell.shapes {
            let size = match shape.layer {
                Layer::Licon => LICON_SIZE.nm,
                Layer::Mcon => MCON_SIZE.nm,
                Layer::Via1 => VIA1_SIZE.nm,
                _ => continue,
            };
            assert_eq!(
                (shape.rect.width(), shape.rect.height()),
                (size, size),
                "{shape:?}"
            );
        }
    }

    #[test]
    fn every_stripe_is_contacted_along_its_length() {
        let drawn = device(17, 7000, 150).draw("nfet");
        println!(
            "{} licons and {} via1 on each stripe",
            drawn.stripe_licons, drawn.stripe_vias
        );
        assert!(drawn.stripe_licons >= 19);
        assert!(drawn.stripe_vias >= 20);
    }

    #[test]
    fn every_finger_has_its_own_gate_contact() {
        let drawn = device(18, 7000, 150).draw("nfet");
        let contacts: Vec<Rect> = drawn
            .cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Licon)
            .map(|shape| shape.rect)
            .filter(|rect| rect.y1 <= 0 && drawn.diff.x0 <= rect.x0 && rect.x1 <= drawn.diff.x1)
            .collect();
        println!(
            "{} gate contacts for {} fingers",
            contacts.len(),
            drawn.gates.len()
        );
        assert_eq!(contacts.len(), drawn.gates.len());
        for gate in &drawn.gates {
            let x = gate.centre_x();
            assert!(
                contacts.iter().any(|rect| rect.x0 <= x && x <= rect.x1),
                "no contact under {gate:?}"
            );
        }
    }

    fn both_ends(fingers: u32, finger_width: i64) -> Nfet {
        Nfet {
            gate_both_ends: true,
            ..device(fingers, finger_width, 150)
        }
    }

    fn gate_licons(drawn: &NfetLayout) -> (Vec<Rect>, Vec<Rect>) {
        let inside = |rect: &Rect| drawn.diff.x0 <= rect.x0 && rect.x1 <= drawn.diff.x1;
        let licons = drawn
            .cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Licon && inside(&shape.rect))
            .map(|shape| shape.rect);
        let below = licons.clone().filter(|rect| rect.y1 <= 0).collect();
        let above = licons.filter(|rect| rect.y0 >= drawn.diff.y1).collect();
        (below, above)
    }

    #[test]
    fn every_finger_is_contacted_at_both_ends() {
        for (fingers, width) in [(18, 7000), (10, 12750), (9, 14000), (1, 420)] {
            let drawn = both_ends(fingers, width).draw("nfet");
            let (below, above) = gate_licons(&drawn);
            println!(
                "{fingers} x {width} nm: {} gate contacts below and {} above",
                below.len(),
                above.len()
            );
            assert_eq!(below.len(), above.len());
            for gate in &drawn.gates {
                let x = gate.centre_x();
                for (end, contacts) in [("below", &below), ("above", &above)] {
                    assert!(
                        contacts.iter().any(|rect| rect.x0 <= x && x <= rect.x1),
                        "no contact {end} {gate:?}"
                    );
                }
            }
        }
    }

    #[test]
    fn one_end_leaves_the_top_bare() {
        let drawn = device(18, 7000, 150).draw("nfet");
        let (below, above) = gate_licons(&drawn);
        assert_eq!((below.len(), above.len()), (18, 0));
        assert!(drawn.top_gate_strap.is_none() && drawn.gate_link.is_none());
    }

    #[test]
    fn top_strap_is_joined_to_the_exit() {
        for (fingers, width) in [(18, 7000), (10, 12750), (1, 420)] {
            println!("joining the straps of {fingers} x {width} nm");
            let drawn = both_ends(fingers, width).draw("nfet");
            let top = drawn.top_gate_strap.expect("top strap");
            let link = drawn.gate_link.expect("link between the straps");
            let exit = drawn.gate_exit.expect("gate exit asked for");
            assert!(top.y0 > drawn.diff.y1 && drawn.gate_strap.y1 < drawn.diff.y0);
            assert!(link.intersection(&top).is_some());
            assert!(link.intersection(&drawn.gate_strap).is_some());

            // the exit's via1 sits on the lower strap under the exit
            let via = drawn
                .cell
                .shapes
                .iter()
                .find(|shape| shape.layer == Layer::Via1 && exit.contains(&shape.rect))
                .expect("a via1 under the exit");
            assert!(drawn.gate_strap.contains(&via.rect));

            // each finger's poly runs up into its upper contact under the top strap
            let (_, above) = gate_licons(&drawn);
            assert!(above.iter().all(|cut| top.contains(cut)));
            for gate in &drawn.gates {
                assert!(drawn.cell.shapes.iter().any(|shape| {
                    shape.layer == Layer::Poly
                        && shape.rect.contains(gate)
                        && above
                            .iter()
                            .any(|cut| shape.rect.y1 >= cut.y1 && shape.rect.x0 < cut.x1)
                }));
            }

            // clear of the source and drain stripes and inside the ring
            let last_stripe = drawn
                .sources
                .iter()
                .chain(&drawn.drains)
                .map(|m2| m2.x1)
                .max();
            assert!(link.x0 - last_stripe.unwrap() >= M1_SPACE.nm);
            let ring_m1_inner = drawn.ring_inner.grow((TAP_WIDTH - RING_M1_WIDTH) / 2);
            assert!(ring_m1_inner.grow(-M1_SPACE.nm).contains(&top.union(&link)));
        }
    }

    #[test]
    fn ring_is_contacted_on_its_sides_only() {
        let drawn = device(18, 7000, 150).draw("nfet");
        let inner = drawn.ring_inner;
        let ring_licons: Vec<Rect> = drawn
            .cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Licon && !inner.contains(&shape.rect))
            .map(|shape| shape.rect)
            .collect();
        let along_top_or_bottom = ring_licons
            .iter()
            .filter(|rect| inner.x0 <= rect.x0 && rect.x1 <= inner.x1)
            .count();
        println!(
            "{} ring contacts, {along_top_or_bottom} on the top and bottom",
            ring_licons.len()
        );
        assert_eq!(along_top_or_bottom, 0);
        assert!(ring_licons.len() > 4, "the sides hold contacts");
    }

    #[test]
    fn ring_encloses_the_device() {
        let drawn = device(3, 1000, 150).draw("nfet");
        let exit = drawn.gate_exit.expect("gate exit asked for");
        assert_eq!(exit.y0, drawn.ring_outer.y0);
        assert!(drawn.ring_inner.contains(&drawn.diff.grow(TAP_SPACE)));
        assert!(drawn.ring_inner.contains(&drawn.gate_strap));
        let ring_m1_inner = drawn.ring_inner.x1 + (TAP_WIDTH - RING_M1_WIDTH) / 2;
        assert!(drawn.gate_strap.x1 + M1_SPACE.nm <= ring_m1_inner);
    }
}
