// IF amplifier sizing

use std::collections::BTreeMap;
use std::f64::consts::PI;

use super::{CornerKit, SizeError};
use crate::amplifier::{series, Conditions, Corner, Part, Parts, Prediction};
use crate::cells::rows;
use crate::tables::{GmIdTable, Point};
use crate::units::Volt;

/// res_high_po unit of the feedback network, um.
pub const UNIT_WIDTH_UM: f64 = 1.41;
pub const UNIT_LENGTH_UM: f64 = 5.0;

/// Inversion of each kind of device, gm/ID in 1/V at the typical corner.
pub const PAIR_GM_ID: f64 = 11.5;
pub const MIRROR_GM_ID: f64 = 9.0;
pub const DRIVER_GM_ID: f64 = 13.5;
pub const LOAD_GM_ID: f64 = 12.5;
pub const ERROR_GM_ID: f64 = 18.0;

/// Drop across the source resistors of the nfet loads and mirrors.
pub const DEGENERATION_V: f64 = 0.2;

/// Current of each second-stage source over what swings the load at full
/// swing at the kernel pole.
pub const SOURCE_MARGIN: f64 = 1.5;

/// Most of the pair's least current that the fixed load may take, so the
/// segment on `cmc` keeps its range.
pub const FIXED_SHARE: f64 = 0.5;

/// Sense resistor over Rf.
pub const SENSE_RATIO: f64 = 8.0;

/// The network's common-mode crossover over the loop's at `cmc`.
pub const CMC_SEPARATION: f64 = 8.0;

/// Load on each output while the margins are sized, over the spec's.
pub const MARGIN_LOAD_FACTOR: f64 = 2.0;

/// Largest side of one cap_mim_m3_1, and the smallest, um.
pub const MIM_MAX_UM: f64 = 30.0;
pub const MIM_MIN_UM: f64 = 2.0;

/// Finger plans tried in order of growing fingers, as (mirror unit, widest
/// finger of any matched pair) in um: multiples of the tables' 7 um finger.
/// No widest finger passes 100 um, where the kit's top width bin ends in
/// the binned models.
pub const FINGER_PLANS: [(f64, f64); 17] = [
    (7.0, 7.0),
    (14.0, 14.0),
    (14.0, 21.0),
    (21.0, 21.0),
    (14.0, 28.0),
    (21.0, 28.0),
    (28.0, 28.0),
    (21.0, 35.0),
    (28.0, 35.0),
    (21.0, 42.0),
    (28.0, 42.0),
    (21.0, 49.0),
    (28.0, 49.0),
    (21.0, 56.0),
    (28.0, 56.0),
    (21.0, 63.0),
    (28.0, 63.0),
];

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const RESISTOR: &str = "sky130_fd_pr__res_high_po";
pub const CAPACITOR: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Mixer figures that the amplifier's predictions take at one corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MixerAt {
    pub kernel_pole: f64,
    pub kernel_loss_db: f64,
    pub switch_ohms: f64,
}

/// One transistor of the sizing: cell, name, model, length, finger width
/// and fingers, all in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub cell: &'static str,
    pub name: String,
    pub model: &'static str,
    pub length: f64,
    pub finger: f64,
    pub fingers: u32,
}

/// One res_high_po or cap_mim_m3_1, um, with its parallel units.
#[derive(Debug, Clone, PartialEq)]
pub struct Passive {
    pub cell: &'static str,
    pub name: String,
    pub model: &'static str,
    pub width: f64,
    pub length: f64,
    pub units: u32,
}

/// The sized amplifier and its predictions.
#[derive(Debug, Clone)]
pub struct Design {
    pub vcm: f64,
    pub devices: Vec<Device>,
    pub passives: Vec<Passive>,
    pub dummies: u32,
    /// Mirror unit and widest other finger, um.
    pub plan: (f64, f64),
    /// Feedback units of Rf per unit of Rg.
    pub feedback_units: u32,
    /// Predictions at each corner, with the spec's load.
    pub predictions: Vec<(String, Prediction)>,
    /// Predictions with the compensation capacitor at a quarter.
    pub faulted: Vec<(String, Prediction)>,
}

impl Design {
    /// Transistor fingers of one amplifier, dummies included.
    pub fn fingers(&self) -> u32 {
        self.devices
            .iter()
            .map(|device| device.fingers)
            .sum::<u32>()
            + self.dummies
    }

    /// Widest finger drawn, um, and the device that has it.
    pub fn widest_finger(&self) -> (f64, &str) {
        self.devices.iter().fold((0.0, ""), |widest, device| {
            if device.finger > widest.0 {
                (device.finger, device.name.as_str())
            } else {
                widest
            }
        })
    }

    pub fn parts(&self) -> Parts {
        parts(self.vcm, &self.devices, &self.passives)
    }
}

fn parts(vcm: f64, devices: &[Device], passives: &[Passive]) -> Parts {
    let mut parts = Vec::new();
    for device in devices {
        parts.push((
            format!("{}.{}", device.cell, device.name),
            Part {
                width: device.finger,
                length: device.length,
                count: f64::from(device.fingers),
            },
        ));
    }
    for passive in passives {
        parts.push((
            format!("{}.{}", passive.cell, passive.name),
            Part {
                width: passive.width,
                length: passive.length,
                count: f64::from(passive.units),
            },
        ));
    }
    Parts { parts, vcm }
}

/// A width in um rounded to 10 nm, on the layout grid.
fn round_width(width: f64) -> f64 {
    (width * 100.0).round() / 100.0
}

/// A length in um rounded up to 10 nm.
fn ceil_length(length: f64) -> f64 {
    (length * 100.0 - 1e-6).ceil() / 100.0
}

/// Fingers a side of a matched pair that make `width` um: the fewest even
/// count, at least 2, whose finger is no wider than `widest`.
fn even_fingers_of(width: f64, widest: f64) -> (u32, f64) {
    let halves = (width / widest / 2.0 - 1e-9).ceil().max(1.0) as u32;
    let count = 2 * halves;
    (count, round_width(width / f64::from(count)))
}

/// Dummy fingers of one amplifier, as the row plans of its cells place them.
pub fn drawn_dummies(devices: &[Device]) -> Result<u32, SizeError> {
    let fingers: BTreeMap<String, u32> = devices
        .iter()
        .map(|device| (device.name.clone(), device.fingers))
        .collect();
    let plans = rows::amplifier_rows(&fingers).map_err(|error| {
        SizeError::row(
            "budget.amplifier_fingers",
            format!("the rows of if_ota and if_cmfb cannot be planned, so their dummies cannot be counted: {error}"),
        )
    })?;
    Ok(rows::dummies(&plans))
}

/// Gate voltage and figures of a diode-connected device at `gm_id`.
fn diode_at(table: &GmIdTable, gm_id: f64) -> Result<Point, SizeError> {
    let mut vds = 0.9;
    let mut point = table.at_gm_id(gm_id, Volt(vds)).map_err(SizeError::table)?;
    for _ in 0..20 {
        vds = point.vgs.0.clamp(0.1, 1.35);
        point = table.at_gm_id(gm_id, Volt(vds)).map_err(SizeError::table)?;
    }
    Ok(point)
}

/// Gate voltage and figures of a diode-connected device at `density` A/um.
fn diode_density(table: &GmIdTable, density: f64) -> Result<Point, SizeError> {
    let mut point = crate::amplifier::loops::bias(table, density, 0.9).map_err(SizeError::table)?;
    for _ in 0..20 {
        point = crate::amplifier::loops::bias(table, density, point.vgs.0.clamp(0.1, 1.35))
            .map_err(SizeError::table)?;
    }
    Ok(point)
}

fn resistor(cell: &'static str, name: &str, length: f64) -> Passive {
    Passive {
        cell,
        name: name.to_string(),
        model: RESISTOR,
        width: UNIT_WIDTH_UM,
        length,
        units: 1,
    }
}

fn capacitor(cell: &'static str, name: &str, side: f64, units: u32) -> Passive {
    Passive {
        cell,
        name: name.to_string(),
        model: CAPACITOR,
        width: side,
        length: side,
        units,
    }
}

fn device(
    cell: &'static str,
    name: &str,
    model: &'static str,
    length: f64,
    (fingers, finger): (u32, f64),
) -> Device {
    Device {
        cell,
        name: name.to_string(),
        model,
        length,
        finger,
        fingers,
    }
}

/// The corners the sizer reads by role.
pub struct Roles<'a> {
    pub typical: &'a CornerKit,
    pub slow: &'a CornerKit,
    pub fast: &'a CornerKit,
}

/// Everything the amplifier is sized from.
pub struct Inputs<'a> {
    pub corners: &'a [CornerKit],
    pub roles: Roles<'a>,
    pub mixer: &'a [MixerAt],
    pub conditions: Conditions,
    /// Closed-loop gain target from the EMF, dB.
    pub gain_db: f64,
    /// Highest IF the outputs must swing at, the kernel pole's target.
    pub band_edge: f64,
    pub swing_margin: f64,
    pub current_budget: f64,
    pub margin_target: f64,
    pub loop_gain_target_db: f64,
    /// Fingers of one amplifier, and left for both in the slice.
    pub finger_budget: u32,
    pub slice_budget: u32,
    pub switch_fingers: u32,
}

impl Inputs<'_> {
    fn conditions_at(&self, index: usize, load_factor: f64, compensation_scale: f64) -> Conditions {
        let mixer = self.mixer[index];
        Conditions {
            kernel_pole: mixer.kernel_pole,
            kernel_loss_db: mixer.kernel_loss_db,
            switch_ohms: mixer.switch_ohms,
            load_farads: self.conditions.load_farads * load_factor,
            compensation_scale,
            ..self.conditions.clone()
        }
    }

    /// Predictions at every corner.
    fn predict(
        &self,
        parts: &Parts,
        load_factor: f64,
        compensation_scale: f64,
    ) -> Result<Vec<(String, Prediction)>, SizeError> {
        let mut predictions = Vec::new();
        for (index, corner) in self.corners.iter().enumerate() {
            let conditions = self.conditions_at(index, load_factor, compensation_scale);
            let prediction = series::predict(&corner.corner, &corner.tables, parts, &conditions)
                .map_err(|error| SizeError::model(&corner.corner.name, error))?;
            predictions.push((corner.corner.name.clone(), prediction));
        }
        Ok(predictions)
    }
}

/// The least of a figure over the corners; NaN where any corner has none.
pub fn least(predictions: &[(String, Prediction)], figure: &str) -> Result<f64, SizeError> {
    extreme(predictions, figure, f64::min)
}

/// The greatest of a figure over the corners; NaN where any corner has none.
pub fn greatest(predictions: &[(String, Prediction)], figure: &str) -> Result<f64, SizeError> {
    extreme(predictions, figure, f64::max)
}

fn extreme(
    predictions: &[(String, Prediction)],
    figure: &str,
    pick: fn(f64, f64) -> f64,
) -> Result<f64, SizeError> {
    let mut chosen: Option<f64> = None;
    for (corner, prediction) in predictions {
        let value = prediction
            .get(figure)
            .map_err(|error| SizeError::model(corner, error))?;
        if !value.is_finite() {
            return Ok(f64::NAN);
        }
        chosen = Some(chosen.map_or(value, |best| pick(best, value)));
    }
    chosen.ok_or_else(|| SizeError::Input(format!("no corner predicts {figure}")))
}

/// Size the series-feedback amplifier.
pub fn size(inputs: &Inputs) -> Result<Design, SizeError> {
    let typical = inputs.roles.typical;
    let slow = inputs.roles.slow;
    let conditions = &inputs.conditions;
    let bias_current = conditions.bias_current;

    // Feedback units from the gain target at the typical corner
    let typical_index = index_of(inputs.corners, typical);
    let loss = inputs.mixer[typical_index].kernel_loss_db;
    let ratio = 10f64.powf((inputs.gain_db + loss) / 20.0);
    let feedback_units = (((ratio - 1.0) / 2.0).round() as u32).max(1);

    // nfet bias diode and its source resistor
    let nfet_bias = diode_at(&typical.tables.nfet_long, LOAD_GM_ID)?;
    let bias_width = round_width(bias_current / nfet_bias.id_w);
    let bias_ohms = DEGENERATION_V / bias_current;

    // pfet bias line: density of the diode at its gm/ID
    let pfet_bias = diode_at(&typical.tables.pfet_short, MIRROR_GM_ID)?;
    let line_density = pfet_bias.id_w;

    // vcm: the slow corner's swing above it, with the sources' saturation
    let slow_diode = diode_density(&slow.tables.pfet_short, line_density)?;
    let mut vcm = slow.corner.vdd / 2.0;
    for _ in 0..2 {
        let vds = (slow.corner.vdd - vcm).clamp(0.1, 1.35);
        let source = slow
            .tables
            .pfet_short
            .at(slow_diode.vgs, Volt(vds))
            .map_err(SizeError::table)?;
        vcm = slow.corner.vdd - conditions.swing - source.vdsat.0 - inputs.swing_margin;
    }
    let vcm = (vcm * 100.0).floor() / 100.0;

    // Pair density and source level at the typical corner
    let pair_point = typical
        .tables
        .pfet_short
        .at_gm_id(PAIR_GM_ID, Volt(0.7))
        .map_err(SizeError::table)?;
    let source_level = conditions.source_level + pair_point.vgs.0;

    // Smallest fingers that keep one amplifier and the slice in budget
    let common = Common {
        vcm,
        feedback_units,
        bias_width,
        bias_ohms,
        line_density,
        pair_point,
        source_level,
    };
    let mut least_slice = None;
    let mut first_refusal = None;
    for plan in FINGER_PLANS {
        let design = match size_plan(inputs, plan, &common) {
            Ok(design) => design,
            Err(error) => {
                first_refusal.get_or_insert(error);
                continue;
            }
        };
        if design.fingers() > inputs.finger_budget {
            continue;
        }
        let slice = inputs.switch_fingers * 8 + 2 * design.fingers();
        if slice <= inputs.slice_budget {
            return finish(inputs, design);
        }
        least_slice = Some(least_slice.map_or(slice, |least: u32| least.min(slice)));
    }
    match (least_slice, first_refusal) {
        (Some(slice), _) => Err(SizeError::row(
            "budget.slice_fingers",
            format!(
                "no finger plan keeps the slice within {} fingers: the switches take {} and the \
                 fewest amplifier fingers bring the slice to {slice}",
                inputs.slice_budget,
                inputs.switch_fingers * 8
            ),
        )),
        (None, Some(refusal)) => Err(refusal),
        (None, None) => Err(SizeError::row(
            "budget.amplifier_fingers",
            format!(
                "no finger plan keeps one amplifier within {} fingers",
                inputs.finger_budget
            ),
        )),
    }
}

/// What every finger plan shares.
struct Common {
    vcm: f64,
    feedback_units: u32,
    bias_width: f64,
    bias_ohms: f64,
    line_density: f64,
    pair_point: Point,
    source_level: f64,
}

fn index_of(corners: &[CornerKit], corner: &CornerKit) -> usize {
    corners
        .iter()
        .position(|candidate| std::ptr::eq(candidate, corner))
        .expect("a role is one of the corners")
}

/// The devices for one finger plan, before the compensation is sized.
fn size_plan(
    inputs: &Inputs,
    (unit, widest): (f64, f64),
    common: &Common,
) -> Result<Design, SizeError> {
    let Common {
        vcm,
        feedback_units,
        bias_width,
        bias_ohms,
        line_density,
        ref pair_point,
        source_level,
    } = *common;
    let typical = inputs.roles.typical;
    let slow = inputs.roles.slow;
    let conditions = &inputs.conditions;
    let bias_current = conditions.bias_current;
    let tt = &typical.corner;
    let unit_ohms = |corner: &Corner| corner.resistor(UNIT_LENGTH_UM, UNIT_WIDTH_UM);
    let length_for = |ohms: f64| ceil_length(tt.resistor_length(ohms, UNIT_WIDTH_UM));

    // pfet diode of one unit finger, fed from ibias by xnp
    let ratio = ((line_density * unit / bias_current).round() as u32).max(1);
    let diode_current = f64::from(ratio) * bias_current;
    let density = diode_current / unit;
    let cm_current = bias_current / 2.0;
    let cm_width = round_width(unit * cm_current / diode_current);

    // Second-stage sources: the current that swings the load at the kernel
    // pole, because the network's DC current flows into the outputs and the
    // drivers sink it
    let slow_diode = diode_density(&slow.tables.pfet_short, density)?;
    let swing_current = 2.0 * PI * inputs.band_edge * conditions.load_farads * conditions.swing;
    let slow_source = slow
        .tables
        .pfet_short
        .at(
            slow_diode.vgs,
            Volt((slow.corner.vdd - vcm).clamp(0.1, 1.35)),
        )
        .map_err(SizeError::table)?;
    let sources = ((SOURCE_MARGIN * swing_current / (slow_source.id_w * unit)) - 1e-9)
        .ceil()
        .max(1.0) as u32;

    // Tails: what the budget leaves, in whole unit fingers
    let typical_diode = diode_density(&typical.tables.pfet_short, density)?;
    let per_source = typical
        .tables
        .pfet_short
        .at(typical_diode.vgs, Volt((tt.vdd - vcm).clamp(0.1, 1.35)))
        .map_err(SizeError::table)?
        .id_w
        * unit;
    let per_tail = typical
        .tables
        .pfet_short
        .at(
            typical_diode.vgs,
            Volt((tt.vdd - source_level).clamp(0.1, 1.35)),
        )
        .map_err(SizeError::table)?
        .id_w
        * unit;
    let rest = inputs.current_budget
        - bias_current
        - diode_current
        - 2.0 * f64::from(sources) * per_source
        - 2.0 * cm_current;
    let tails = (rest / 2.0 / per_tail).floor();
    if tails < 1.0 {
        return Err(SizeError::row(
            "targets.amplifier_current",
            format!(
                "{:.2} mA leaves no tail current after the bias and the second stage",
                inputs.current_budget * 1e3
            ),
        ));
    }
    let tails = tails as u32;
    let tail_current = f64::from(tails) * per_tail;

    // Pair: what the network leaves of the tail at the typical corner
    let feedback_ohms = f64::from(feedback_units) * unit_ohms(tt);
    let network = (source_level - vcm) / feedback_ohms;
    let pair_current = tail_current - network;
    if pair_current <= 0.0 {
        return Err(SizeError::row(
            "targets.amplifier_current",
            format!(
                "the network takes {:.0} uA of a {:.0} uA tail at the typical corner",
                network * 1e6,
                tail_current * 1e6
            ),
        ));
    }
    let pair = even_fingers_of(pair_current / pair_point.id_w, widest);

    // Second-stage driver at its gm/ID
    let driver_point = typical
        .tables
        .nfet_short
        .at_gm_id(DRIVER_GM_ID, Volt(vcm))
        .map_err(SizeError::table)?;
    let driver_current = f64::from(sources) * per_source + network;
    let driver = even_fingers_of(driver_current / driver_point.id_w, widest);

    // Error amplifier: one finger each at its gm/ID
    // The error pair stays at one finger a side. Its finger is already
    // narrower than the tables' 7 um, and halving it would move each finger
    // into another model bin.
    let error_point = typical
        .tables
        .nfet_long
        .at_gm_id(ERROR_GM_ID, Volt(0.45))
        .map_err(SizeError::table)?;
    let error_width = round_width(cm_current / 2.0 / error_point.id_w);

    // Devices but the loads, which follow the pair's current over the corners
    // Tails and sources are counted in diode fingers above. Their fingers
    // keep the diode's current density at any width, so the mirror ratio
    // is the width ratio.
    let sink_width = round_width(f64::from(ratio) * bias_width);
    let tail_fingers = even_fingers_of(f64::from(tails) * unit, widest);
    let source_fingers = even_fingers_of(f64::from(sources) * unit, widest);
    let mut devices = vec![
        device("if_ota", "xnb", NFET, 1.0, (1, bias_width)),
        device("if_ota", "xnp", NFET, 1.0, (1, sink_width)),
        device("if_ota", "xpb", PFET, 0.5, (1, unit)),
        device("if_ota", "xpcm", PFET, 0.5, (1, cm_width)),
        device("if_ota", "xtp", PFET, 0.5, tail_fingers),
        device("if_ota", "xtn", PFET, 0.5, tail_fingers),
        device("if_ota", "xip", PFET, 0.5, pair),
        device("if_ota", "xin", PFET, 0.5, pair),
        device("if_ota", "xdp", NFET, 0.5, driver),
        device("if_ota", "xdn", NFET, 0.5, driver),
        device("if_ota", "xop", PFET, 0.5, source_fingers),
        device("if_ota", "xon", PFET, 0.5, source_fingers),
    ];
    for name in ["xeb", "xet", "xes", "xer"] {
        devices.push(device("if_cmfb", name, NFET, 1.0, (1, error_width)));
    }
    for name in ["xmd", "xmo"] {
        devices.push(device("if_cmfb", name, PFET, 1.0, (1, error_width)));
    }

    // Passives with first guesses for what the margins size later
    let mut passives = vec![
        resistor("if_ota", "xrnb", length_for(bias_ohms)),
        resistor("if_ota", "xrnp", length_for(bias_ohms / f64::from(ratio))),
        resistor("if_ota", "xrzp", length_for(700.0)),
        resistor("if_ota", "xrzn", length_for(700.0)),
        capacitor("if_ota", "xccp", 14.0, 1),
        capacitor("if_ota", "xccn", 14.0, 1),
    ];
    for side in ["p", "n"] {
        for index in 1..=feedback_units {
            passives.push(resistor(
                "if_feedback",
                &format!("xrf{side}{index}"),
                UNIT_LENGTH_UM,
            ));
        }
    }
    passives.push(resistor("if_feedback", "xrg", UNIT_LENGTH_UM));
    let sense_length = length_for(SENSE_RATIO * feedback_ohms);
    passives.push(resistor("if_cmfb", "xrsp", sense_length));
    passives.push(resistor("if_cmfb", "xrsn", sense_length));
    passives.push(capacitor("if_cmfb", "xcsp", 5.0, 1));
    passives.push(capacitor("if_cmfb", "xcsn", 5.0, 1));
    passives.push(capacitor("if_cmfb", "xcc", MIM_MAX_UM, 1));

    // Pair current at every corner, which the loads do not change
    let load_point = typical
        .tables
        .nfet_long
        .at_gm_id(LOAD_GM_ID, Volt(0.45))
        .map_err(SizeError::table)?;
    let trial_segment = even_fingers_of((pair_current - bias_current) / load_point.id_w, widest);
    let provisional_loads = [
        device("if_ota", "xlp", NFET, 1.0, (1, bias_width)),
        device("if_ota", "xln", NFET, 1.0, (1, bias_width)),
        device("if_ota", "xsp", NFET, 1.0, trial_segment),
        device("if_ota", "xsn", NFET, 1.0, trial_segment),
    ];
    let load_resistors = [
        resistor("if_ota", "xrlp", length_for(bias_ohms)),
        resistor("if_ota", "xrln", length_for(bias_ohms)),
        resistor("if_ota", "xrsp", length_for(DEGENERATION_V / pair_current)),
        resistor("if_ota", "xrsn", length_for(DEGENERATION_V / pair_current)),
    ];
    let mut trial_devices = devices.clone();
    trial_devices.extend(provisional_loads.iter().cloned());
    let mut trial_passives = passives.clone();
    trial_passives.extend(load_resistors.iter().cloned());
    let trial = inputs.predict(&parts(vcm, &trial_devices, &trial_passives), 1.0, 1.0)?;
    let least_pair = least(&trial, "pair_ua")? * 1e-6;
    let most_pair = greatest(&trial, "pair_ua")? * 1e-6;

    // Fixed loads from ibias, segments for the rest of the pair's current
    let fixed_ratio = ((FIXED_SHARE * least_pair / bias_current).floor() as u32).max(1);
    let fixed = even_fingers_of(f64::from(fixed_ratio) * bias_width, widest);
    let fixed_current = f64::from(fixed_ratio) * bias_current;
    let segment_current = pair_current - fixed_current;
    if segment_current <= 0.0 || least_pair <= fixed_current {
        return Err(SizeError::row(
            "cm_error",
            format!(
                "the fixed load of {:.0} uA leaves the segment no current",
                fixed_current * 1e6
            ),
        ));
    }
    let segment = even_fingers_of(segment_current / load_point.id_w, widest);
    let segment_ohms = DEGENERATION_V / (most_pair - fixed_current);
    let after_pair = devices
        .iter()
        .position(|device| device.name == "xin")
        .map_or(devices.len(), |index| index + 1);
    devices.splice(
        after_pair..after_pair,
        [
            device("if_ota", "xlp", NFET, 1.0, fixed),
            device("if_ota", "xln", NFET, 1.0, fixed),
            device("if_ota", "xsp", NFET, 1.0, segment),
            device("if_ota", "xsn", NFET, 1.0, segment),
        ],
    );
    passives.push(resistor(
        "if_ota",
        "xrlp",
        length_for(bias_ohms / f64::from(fixed_ratio)),
    ));
    passives.push(resistor(
        "if_ota",
        "xrln",
        length_for(bias_ohms / f64::from(fixed_ratio)),
    ));
    passives.push(resistor("if_ota", "xrsp", length_for(segment_ohms)));
    passives.push(resistor("if_ota", "xrsn", length_for(segment_ohms)));

    let dummies = drawn_dummies(&devices)?;
    Ok(Design {
        vcm,
        devices,
        passives,
        dummies,
        plan: (unit, widest),
        feedback_units,
        predictions: Vec::new(),
        faulted: Vec::new(),
    })
}

fn set_passive(
    passives: &mut [Passive],
    cell: &str,
    names: &[&str],
    change: impl Fn(&mut Passive),
) {
    for passive in passives.iter_mut() {
        if passive.cell == cell && names.contains(&passive.name.as_str()) {
            change(passive);
        }
    }
}

/// Side of a square cap_mim_m3_1 of `farads` at a corner, um.
fn mim_side(corner: &Corner, farads: f64) -> f64 {
    (farads / corner.mim_f_per_um2).sqrt() - corner.mim_dw_um
}

/// Size the compensation, sense capacitors and the capacitor at `cmc`,
/// then predict every corner.
fn finish(inputs: &Inputs, mut design: Design) -> Result<Design, SizeError> {
    let tt = &inputs.roles.typical.corner;
    let typical_index = index_of(inputs.corners, inputs.roles.typical);
    let sense_ohms = {
        let parts = design.parts();
        parts
            .ohms(tt, "if_cmfb.xrsp")
            .map_err(|error| SizeError::model(&tt.name, error))?
    };

    // Cc, with Rz at each step putting its zero on the output pole
    let mut side = 5.0;
    loop {
        set_passive(&mut design.passives, "if_ota", &["xccp", "xccn"], |cap| {
            cap.width = side;
            cap.length = side;
        });
        for _ in 0..3 {
            let typical = inputs.predict(&design.parts(), 1.0, 1.0)?;
            let prediction = &typical[typical_index].1;
            let value = |name| {
                prediction
                    .get(name)
                    .map_err(|error| SizeError::model(&tt.name, error))
            };
            let gm2 = value("gm_driver_ms")? * 1e-3;
            let first = value("first_node_ff")? * 1e-15;
            let output = value("output_node_ff")? * 1e-15;
            let compensation = tt.mim(side, side);
            let nulling =
                (1.0 + (first + output) / compensation + first * output / compensation.powi(2))
                    / gm2;
            let length = ceil_length(tt.resistor_length(nulling, UNIT_WIDTH_UM)).max(1.0);
            set_passive(
                &mut design.passives,
                "if_ota",
                &["xrzp", "xrzn"],
                |resistor| {
                    resistor.length = length;
                },
            );
        }
        let loaded = inputs.predict(&design.parts(), MARGIN_LOAD_FACTOR, 1.0)?;
        let worst = least(&loaded, "pm_deg")?.min(least(&loaded, "cm_pm_net_deg")?);
        if worst >= inputs.margin_target {
            break;
        }
        side += 0.5;
        if side > MIM_MAX_UM {
            return Err(SizeError::row(
                "targets.phase_margin",
                format!(
                    "no compensation capacitor up to {MIM_MAX_UM} um keeps {} deg with twice the load",
                    inputs.margin_target
                ),
            ));
        }
    }

    // Sense capacitors: their zero at the network's common-mode crossover
    let typical = inputs.predict(&design.parts(), 1.0, 1.0)?;
    let crossover = typical[typical_index]
        .1
        .get("cm_net_crossover_mhz")
        .map_err(|error| SizeError::model(&tt.name, error))?
        * 1e6;
    let sense_farads = 1.0 / (2.0 * PI * sense_ohms * crossover);
    let sense_side = ((mim_side(tt, sense_farads) * 10.0).round() / 10.0).max(MIM_MIN_UM);
    set_passive(&mut design.passives, "if_cmfb", &["xcsp", "xcsn"], |cap| {
        cap.width = sense_side;
        cap.length = sense_side;
    });

    // cmc capacitor: its loop well below the network's at every corner
    let mut cmc_side = MIM_MIN_UM;
    let mut cmc_units = 1;
    loop {
        set_passive(&mut design.passives, "if_cmfb", &["xcc"], |cap| {
            cap.width = cmc_side;
            cap.length = cmc_side;
            cap.units = cmc_units;
        });
        let predictions = inputs.predict(&design.parts(), 1.0, 1.0)?;
        let mut separated = true;
        for (corner, prediction) in &predictions {
            let value = |name| {
                prediction
                    .get(name)
                    .map_err(|error| SizeError::model(corner, error))
            };
            if value("cm_cmc_crossover_mhz")? * CMC_SEPARATION > value("cm_net_crossover_mhz")? {
                separated = false;
            }
        }
        if separated {
            break;
        }
        if cmc_side < MIM_MAX_UM {
            cmc_side += 1.0;
        } else if cmc_units < 8 {
            cmc_units += 1;
        } else {
            return Err(SizeError::row(
                "cm_loop_margin",
                "no capacitor at cmc up to eight 30 um units separates the common-mode loops"
                    .to_string(),
            ));
        }
    }

    design.predictions = inputs.predict(&design.parts(), 1.0, 1.0)?;
    design.faulted = inputs.predict(&design.parts(), 1.0, 0.25)?;
    let loop_gain = least(&design.predictions, "gain_1mhz_db")?;
    if loop_gain.is_nan() || loop_gain < inputs.loop_gain_target_db {
        return Err(SizeError::row(
            "targets.loop_gain_1mhz",
            format!(
                "the loop gain at 1 MHz falls to {loop_gain:.1} dB, under the {} dB target",
                inputs.loop_gain_target_db
            ),
        ));
    }
    Ok(design)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn predictions(values: &[(&str, f64)]) -> Vec<(String, Prediction)> {
        values
            .iter()
            .map(|(corner, value)| {
                (
                    corner.to_string(),
                    Prediction {
                        figures: vec![("pm_deg", *value)],
                        devices: Vec::new(),
                    },
                )
            })
            .collect()
    }

    #[test]
    fn extremes_are_taken_in_both_orders() {
        for values in [
            [("tt", 61.0), ("ff_cold", 57.5)],
            [("tt", 57.5), ("ff_cold", 61.0)],
        ] {
            let predictions = predictions(&values);
            assert_eq!(least(&predictions, "pm_deg").unwrap(), 57.5);
            assert_eq!(greatest(&predictions, "pm_deg").unwrap(), 61.0);
        }
    }

    #[test]
    fn an_unworked_or_missing_figure_is_no_extreme() {
        let unworked = predictions(&[("tt", 61.0), ("ss_hot", f64::NAN)]);
        assert!(least(&unworked, "pm_deg").unwrap().is_nan());
        assert!(greatest(&unworked, "pm_deg").unwrap().is_nan());
        assert!(least(&unworked, "cm_pm_deg").is_err());
        assert!(least(&[], "pm_deg").is_err());
    }

    #[test]
    fn even_fingers_take_the_fewest_within_the_widest() {
        for (width, widest, expected) in [
            (20.0, 35.0, (2, 10.0)),
            (35.0, 35.0, (2, 17.5)),
            (69.98, 35.0, (2, 34.99)),
            (70.0, 35.0, (2, 35.0)),
            (70.01, 35.0, (4, 17.5)),
            (140.0, 35.0, (4, 35.0)),
            (140.1, 35.0, (6, 23.35)),
            (142.55, 35.0, (6, 23.76)),
            (40.0098, 35.0, (2, 20.0)),
            (40.0102, 35.0, (2, 20.01)),
            (118.04, 63.0, (2, 59.02)),
            (126.0, 63.0, (2, 63.0)),
            (126.01, 63.0, (4, 31.5)),
            (125.98, 63.0, (2, 62.99)),
            (126.0, 42.0, (4, 31.5)),
        ] {
            let fingers = even_fingers_of(width, widest);
            println!(
                "{width} um over {widest} um fingers: {} of {} um",
                fingers.0, fingers.1
            );
            assert_eq!(fingers, expected, "{width} um over {widest} um");
            assert!(fingers.1 <= widest, "{width} um over {widest} um");
        }
    }

    #[test]
    fn plans_grow_and_stay_in_the_top_bin() {
        for pair in FINGER_PLANS.windows(2) {
            let ((unit, widest), (next_unit, next_widest)) = (pair[0], pair[1]);
            println!("plan ({unit}, {widest}) before ({next_unit}, {next_widest})");
            assert!(
                widest < next_widest || (widest == next_widest && unit < next_unit),
                "({unit}, {widest}) before ({next_unit}, {next_widest})"
            );
        }
        for (unit, widest) in FINGER_PLANS {
            assert!(unit <= widest, "({unit}, {widest})");
            assert!(
                (7.0..=100.0).contains(&widest),
                "({unit}, {widest}) passes the 100 um bin edge"
            );
            assert_eq!(widest % 7.0, 0.0, "({unit}, {widest})");
            assert_eq!(unit % 7.0, 0.0, "({unit}, {widest})");
        }
    }

    fn design_of(widths: &[(&str, f64)]) -> Design {
        Design {
            vcm: 0.91,
            devices: widths
                .iter()
                .map(|(name, finger)| device("if_ota", name, PFET, 0.5, (2, *finger)))
                .collect(),
            passives: Vec::new(),
            dummies: 0,
            plan: (21.0, 63.0),
            feedback_units: 2,
            predictions: Vec::new(),
            faulted: Vec::new(),
        }
    }

    #[test]
    fn widest_finger_is_taken_in_both_orders() {
        for widths in [
            [("xip", 59.02), ("xtp", 63.0), ("xop", 31.5)],
            [("xop", 31.5), ("xtp", 63.0), ("xip", 59.02)],
            [("xtp", 63.0), ("xip", 59.02), ("xop", 31.5)],
        ] {
            let design = design_of(&widths);
            println!("{widths:?}: widest {:?}", design.widest_finger());
            assert_eq!(design.widest_finger(), (63.0, "xtp"));
        }
        assert_eq!(design_of(&[]).widest_finger(), (0.0, ""));
    }

    fn devices(changes: &[(&str, u32)]) -> Vec<Device> {
        let mut devices: Vec<Device> = [
            ("if_ota", &["xnb", "xnp", "xpb", "xpcm"][..], 1),
            ("if_ota", &["xtp", "xtn", "xip", "xin"][..], 4),
            (
                "if_ota",
                &["xlp", "xln", "xsp", "xsn", "xdp", "xdn", "xop", "xon"][..],
                2,
            ),
            (
                "if_cmfb",
                &["xeb", "xet", "xes", "xer", "xmd", "xmo"][..],
                1,
            ),
        ]
        .iter()
        .flat_map(|(cell, names, fingers)| {
            names
                .iter()
                .map(|name| device(cell, name, NFET, 1.0, (*fingers, 7.0)))
        })
        .collect();
        for (name, fingers) in changes {
            let device = devices
                .iter_mut()
                .find(|device| device.name == *name)
                .unwrap();
            device.fingers = *fingers;
        }
        devices
    }

    #[test]
    fn dummies_are_counted_from_the_rows() {
        for changes in [
            vec![],
            vec![("xip", 6), ("xin", 6)],
            vec![("xtp", 5), ("xtn", 5)],
        ] {
            let devices = devices(&changes);
            let fingers = devices
                .iter()
                .map(|device| (device.name.clone(), device.fingers))
                .collect();
            let rows = rows::amplifier_rows(&fingers).unwrap();
            let counted = drawn_dummies(&devices).unwrap();
            println!("{changes:?}: {counted} dummies in {} rows", rows.len());
            assert_eq!(counted, rows::dummies(&rows));
            assert_eq!(counted, 14);
        }
    }

    #[test]
    fn rows_that_cannot_be_planned_are_refused() {
        for (changes, expected) in [
            (vec![("xip", 5), ("xin", 5)], "not 5 and 5"),
            (vec![("xip", 4), ("xin", 2)], "not 4 and 2"),
            (vec![("xip", 2), ("xin", 4)], "not 2 and 4"),
            (vec![("xdp", 2), ("xdn", 3)], "xdp has 2"),
            (vec![("xes", 0)], "xes has no fingers"),
        ] {
            match drawn_dummies(&devices(&changes)) {
                Err(SizeError::Row { row, message }) => {
                    println!("{changes:?}: refused, {message}");
                    assert_eq!(row, "budget.amplifier_fingers");
                    assert!(message.contains("cannot be planned"), "{message}");
                    assert!(message.contains(expected), "{message}");
                }
                other => panic!("{changes:?} gave {other:?}"),
            }
        }
    }
}
