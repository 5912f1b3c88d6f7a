// Mixer switch sizing

use super::{CornerKit, SizeError};
use crate::cells::mixer;
use crate::layout::geometry::Rect;
use crate::layout::layers::Layer;
use crate::sizing::SwitchSize;
use crate::spec::Spec;
use crate::units::{Volt, GRID_NM};

/// Sheet and contact resistances of Magic's sky130A extraction (typical
/// variant), in ohm per square and ohm per cut.
pub const POLY_SHEET_OHMS: f64 = 48.2;
pub const POLY_CONTACT_OHMS: f64 = 152.0;
pub const MCON_OHMS: f64 = 9.3;
pub const METAL_SHEET_OHMS: f64 = 0.125;

/// Switch channel length, the one of the on-resistance tables.
pub const LENGTH_NM: i64 = 150;

/// Lowest drain-source voltage of the gm/ID tables, where cgg is read for a
/// switch that conducts with no voltage across it.
const SWITCH_VDS: f64 = 0.1;

/// Share of the LO edge that a finger's gate may take to charge.
const EDGE_SHARE: f64 = 0.2;

/// The extracted switch from which the overhead of the source and drain
/// contacts is taken: 18 fingers of 7 um read 8.5936 ohm at tt in
/// `signoff sim signoff/iq_slice.toml switch` on commit 2144140, where the
/// on-resistance table gives 7.168 ohm for the bare device.
const REFERENCE: SwitchSize = SwitchSize {
    finger_width_nm: 7000,
    length_nm: LENGTH_NM,
    fingers: 18,
};
const REFERENCE_OVERHEAD_OHMS: f64 = 8.5936 - 7.168;

/// The sized switch and what the sizer predicts for it.
#[derive(Debug, Clone, PartialEq)]
pub struct Switch {
    pub size: SwitchSize,
    /// Elmore delay to the middle of a finger's gate.
    pub gate_delay: f64,
    /// Widest finger that keeps the gate within its share of the LO edge.
    pub widest_finger_nm: i64,
    /// Contacts and straps of one switch, the same at every corner.
    pub overhead: f64,
    /// Predicted on-resistance after extraction, by corner.
    pub ron: Vec<(String, f64)>,
}

impl Switch {
    pub fn ron_at(&self, corner: &str) -> f64 {
        self.ron
            .iter()
            .find(|(name, _)| name == corner)
            .map_or(f64::NAN, |(_, ohms)| *ohms)
    }
}

/// Poly heads at the ends of one finger: the distance from the diffusion to
/// the first contact's centre, in um, and the contacts, for each end.
pub fn gate_heads(size: &SwitchSize) -> Vec<(f64, usize)> {
    let drawn = mixer::switch_device(size).draw("head_probe");
    let gate = drawn.gates[0];
    let diff = drawn.diff;
    let cuts: Vec<Rect> = drawn
        .cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Licon)
        .map(|shape| shape.rect)
        .filter(|rect| rect.x0 < gate.x1 && rect.x1 > gate.x0)
        .collect();
    let mut heads = Vec::new();
    let below: Vec<&Rect> = cuts.iter().filter(|rect| rect.y1 <= diff.y0).collect();
    let above: Vec<&Rect> = cuts.iter().filter(|rect| rect.y0 >= diff.y1).collect();
    if let Some(nearest) = below.iter().map(|rect| diff.y0 - rect.centre_y()).min() {
        heads.push((nearest as f64 / 1e3, below.len()));
    }
    if let Some(nearest) = above.iter().map(|rect| rect.centre_y() - diff.y1).min() {
        heads.push((nearest as f64 / 1e3, above.len()));
    }
    heads
}

/// Elmore delay to the far point of a finger's gate of width `width_um`,
/// with `per_um` farads of gate per um, driven through its heads.
pub fn gate_delay(heads: &[(f64, usize)], length_um: f64, width_um: f64, per_um: f64) -> f64 {
    let line = POLY_SHEET_OHMS / length_um;
    let head = |(distance, cuts): (f64, usize)| {
        (POLY_CONTACT_OHMS + MCON_OHMS) / cuts as f64 + line * distance
    };
    match heads {
        [one] => head(*one) * per_um * width_um + line * per_um * width_um * width_um / 2.0,
        [first, second] => {
            // Take the weaker head for both halves
            let driver = head(*first).max(head(*second));
            driver * per_um * width_um / 2.0 + line * per_um * width_um * width_um / 8.0
        }
        _ => f64::NAN,
    }
}

/// Widest finger, on the grid, whose gate delay stays within `limit`.
pub fn widest_finger_nm(heads: &[(f64, usize)], length_um: f64, per_um: f64, limit: f64) -> i64 {
    let (mut low, mut high) = (0.0, 1000.0);
    for _ in 0..80 {
        let middle = (low + high) / 2.0;
        if gate_delay(heads, length_um, middle, per_um) <= limit {
            low = middle;
        } else {
            high = middle;
        }
    }
    ((low * 1e3) as i64).div_euclid(GRID_NM) * GRID_NM
}

/// Share of one stripe's resistance that the whole switch sees: the inner
/// stripes carry the current of two fingers and the outer ones of one.
pub fn stripe_share(fingers: u32) -> f64 {
    let squares: u32 = (0..=fingers)
        .map(|stripe| {
            if stripe == 0 || stripe == fingers {
                1
            } else {
                4
            }
        })
        .sum();
    f64::from(squares) / f64::from(fingers * fingers)
}

/// Resistance of one met1 and met2 stripe, fed along its length by the
/// diffusion and tapped by via2 along one half, in ohm.
pub fn strap_ohms(size: &SwitchSize) -> f64 {
    let device = mixer::switch_device(size);
    let width_um = device.stripe_width() as f64 / 1e3;
    let per_um = METAL_SHEET_OHMS / 2.0 / width_um;
    per_um * size.finger_width_nm as f64 / 1e3 / 12.0
}

/// Licons on each source and drain stripe as the mixer draws them.
pub fn stripe_licons(size: &SwitchSize) -> usize {
    mixer::switch_device(size)
        .draw("stripe_probe")
        .stripe_licons
}

/// Contacts and straps of one switch, from the reference extraction's
/// resistance per licon and the straps' sheet resistance.
pub fn overhead_ohms(size: &SwitchSize) -> f64 {
    let per_licon = (REFERENCE_OVERHEAD_OHMS / stripe_share(REFERENCE.fingers)
        - strap_ohms(&REFERENCE))
        * stripe_licons(&REFERENCE) as f64;
    (per_licon / stripe_licons(size) as f64 + strap_ohms(size)) * stripe_share(size.fingers)
}

/// Size the switch: fingers as wide as the gate allows, as many as keep the
/// predicted on-resistance within the target at every corner.
pub fn size(spec: &Spec, corners: &[CornerKit]) -> Result<Switch, SizeError> {
    let length_um = LENGTH_NM as f64 / 1e3;
    let level = spec.slice.source_level.0;

    // Gate capacitance, the largest over the corners
    let mut per_um: f64 = 0.0;
    for corner in corners {
        let point = corner
            .switch_table
            .at(Volt(corner.corner.vdd - level), Volt(SWITCH_VDS))
            .map_err(SizeError::table)?;
        per_um = per_um.max(point.cgg_w);
    }

    // Widest finger for the gate
    let probe = SwitchSize {
        finger_width_nm: REFERENCE.finger_width_nm,
        length_nm: LENGTH_NM,
        fingers: 2,
    };
    let heads = gate_heads(&probe);
    let limit = EDGE_SHARE * spec.slice.lo_edge.0;
    let widest = widest_finger_nm(&heads, length_um, per_um, limit);
    if widest < crate::sizing::MIN_FINGER_WIDTH_NM {
        return Err(SizeError::row(
            "targets.switch_ron",
            format!(
                "no finger of at least 0.42 um charges its gate within {:.1} ps",
                limit * 1e12
            ),
        ));
    }

    // Fewest fingers that meet the target everywhere
    let target = spec.targets.switch_ron.0;
    for fingers in 1..=crate::sizing::MAX_FINGERS {
        let size = SwitchSize {
            finger_width_nm: widest,
            length_nm: LENGTH_NM,
            fingers,
        };
        let overhead = overhead_ohms(&size);
        let width_um = size.total_width_nm() as f64 / 1e3;
        let mut ron = Vec::new();
        for corner in corners {
            let finger = corner
                .ron_table
                .at(Volt(level))
                .map_err(SizeError::table)?
                .0;
            let bare = finger * crate::sweep::FINGER_WIDTH_UM / width_um;
            ron.push((corner.corner.name.clone(), bare + overhead));
        }
        if ron.iter().all(|(_, ohms)| *ohms <= target) {
            return Ok(Switch {
                size,
                gate_delay: gate_delay(&heads, length_um, widest as f64 / 1e3, per_um),
                widest_finger_nm: widest,
                overhead,
                ron,
            });
        }
    }
    Err(SizeError::row(
        "targets.switch_ron",
        format!(
            "{} fingers of {} um stay above the {target} ohm target",
            crate::sizing::MAX_FINGERS,
            widest as f64 / 1e3
        ),
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stripe_share_counts_inner_stripes_twice() {
        // Two fingers: stripes 1, 2 and 1 in current, 6 / 4
        assert!((stripe_share(2) - 1.5).abs() < 1e-12);
        // One finger: two outer stripes of the whole current
        assert!((stripe_share(1) - 2.0).abs() < 1e-12);
        // Many fingers tend to 4 / n
        let share = stripe_share(100);
        assert!((share * 100.0 - 4.0).abs() < 0.05, "{share}");
    }

    #[test]
    fn gate_delay_matches_the_distributed_line() {
        // With heads of no resistance the line alone: r c W^2 / 8 and / 2
        let line = POLY_SHEET_OHMS / 0.15;
        let per_um = 1.5e-15;
        let both = gate_delay(&[(0.0, 1_000_000), (0.0, 1_000_000)], 0.15, 12.0, per_um);
        let one = gate_delay(&[(0.0, 1_000_000)], 0.15, 12.0, per_um);
        let expected = line * per_um * 144.0 / 8.0;
        println!(
            "12 um finger: {:.2} ps from both ends, {:.2} ps from one",
            both * 1e12,
            one * 1e12
        );
        assert!((both / expected - 1.0).abs() < 1e-3);
        assert!((one / both - 4.0).abs() < 1e-2);
        assert!(gate_delay(&[], 0.15, 12.0, per_um).is_nan());
    }

    #[test]
    fn widest_finger_keeps_its_delay() {
        let heads = [(0.3, 1), (0.3, 1)];
        let widest = widest_finger_nm(&heads, 0.15, 1.5e-15, 10e-12);
        let delay = |nm: i64| gate_delay(&heads, 0.15, nm as f64 / 1e3, 1.5e-15);
        println!("widest finger {widest} nm, {:.3} ps", delay(widest) * 1e12);
        assert!(delay(widest) <= 10e-12);
        assert!(delay(widest + GRID_NM) > 10e-12);
        assert_eq!(widest % GRID_NM, 0);
    }

    #[test]
    fn reference_overhead_is_reproduced() {
        let overhead = overhead_ohms(&REFERENCE);
        println!("overhead of the reference switch {overhead:.4} ohm");
        assert!((overhead - REFERENCE_OVERHEAD_OHMS).abs() < 1e-9);
    }

    #[test]
    fn straps_grow_with_the_square_of_the_finger_at_a_fixed_total() {
        // 18 x 7 um against 9 x 14 um: the strap's share of the switch
        let narrow = strap_ohms(&REFERENCE) * stripe_share(18);
        let wide_size = SwitchSize {
            finger_width_nm: 14_000,
            length_nm: LENGTH_NM,
            fingers: 9,
        };
        let wide = strap_ohms(&wide_size) * stripe_share(9);
        println!(
            "straps: {:.4} ohm at 18 x 7 um, {:.4} ohm at 9 x 14 um",
            narrow, wide
        );
        let ratio = wide / narrow;
        assert!(ratio > 3.5 && ratio < 4.5, "{ratio}");
    }
}
