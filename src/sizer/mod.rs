// Slice sizer

pub mod amplifier;
pub mod report;
pub mod switch;

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use crate::amplifier::{Conditions, Corner, ModelError, Tables};
use crate::kernel::{Kernel, KernelKind};
use crate::sizing::{self, Sizing};
use crate::spec::Spec;
use crate::sweep::{self, Device};
use crate::tables::{GmIdTable, RonTable, TableError};
use crate::units::{Ampere, Farad, Hertz, Metre, Ohm, Second, Siemens, Volt};

use amplifier::{Design, MixerAt};
use switch::Switch;

/// Side of one cap_mim_m3_1 unit of a baseband capacitor, um.
pub const CAPACITOR_UNIT_UM: f64 = 30.0;

/// Why the sizer refused or could not run.
#[derive(Debug)]
pub enum SizeError {
    /// A row or target the sizing cannot meet.
    Row { row: &'static str, message: String },
    /// A field of the spec that the limits file contradicts.
    Field {
        field: &'static str,
        message: String,
    },
    /// A table, limits file or model that could not be read or evaluated.
    Input(String),
}

impl SizeError {
    pub fn row(row: &'static str, message: String) -> SizeError {
        SizeError::Row { row, message }
    }

    pub fn table(error: TableError) -> SizeError {
        SizeError::Input(error.to_string())
    }

    pub fn model(corner: &str, error: ModelError) -> SizeError {
        SizeError::Input(format!("at {corner}: {error}"))
    }
}

impl fmt::Display for SizeError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizeError::Row { row, message } => write!(f, "cannot meet {row}: {message}"),
            SizeError::Field { field, message } => write!(f, "{field}: {message}"),
            SizeError::Input(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for SizeError {}

/// One corner of the limits file with its tables.
pub struct CornerKit {
    pub process: String,
    pub corner: Corner,
    pub tables: Tables,
    /// nfet_01v8 at the switch length.
    pub switch_table: GmIdTable,
    pub ron_table: RonTable,
}

/// The corners and tables the sizer reads.
pub struct Kit {
    pub corners: Vec<CornerKit>,
    /// What was read, for the report.
    pub read: Vec<PathBuf>,
}

impl Kit {
    pub fn load(limits: &Path, tables: &Path) -> Result<Kit, SizeError> {
        let corners =
            sweep::read_corners(limits).map_err(|error| SizeError::Input(error.to_string()))?;
        let mut read = vec![limits.to_path_buf()];
        let mut kits = Vec::new();
        for spec_corner in &corners {
            let corner = Corner::new(spec_corner)
                .map_err(|error| SizeError::model(&spec_corner.name, error))?;
            let amplifier_tables = Tables::load(tables, &corner.name).map_err(SizeError::table)?;
            let switch_path = tables.join(format!(
                "{}.csv",
                sweep::gm_id_name(Device::Nfet, &corner.name, sweep::SWITCH_LENGTH_UM)
            ));
            let ron_path = tables.join(format!("{}.csv", sweep::ron_name(&corner.name)));
            let switch_table = GmIdTable::load(&switch_path).map_err(SizeError::table)?;
            let ron_table = RonTable::load(&ron_path).map_err(SizeError::table)?;
            for table in [
                &amplifier_tables.nfet_short,
                &amplifier_tables.nfet_long,
                &amplifier_tables.nfet_longest,
                &amplifier_tables.pfet_short,
                &amplifier_tables.pfet_long,
                &switch_table,
            ] {
                read.push(table.path.clone());
            }
            read.push(ron_table.path.clone());
            kits.push(CornerKit {
                process: spec_corner.process.clone(),
                corner,
                tables: amplifier_tables,
                switch_table,
                ron_table,
            });
        }
        Ok(Kit {
            corners: kits,
            read,
        })
    }

    /// The typical corner, and the corners of the lowest and highest supply.
    pub fn roles(&self) -> Result<amplifier::Roles<'_>, SizeError> {
        let typical = self
            .corners
            .iter()
            .find(|corner| corner.process == "tt")
            .ok_or_else(|| SizeError::Input("the limits hold no tt corner".to_string()))?;
        let by_supply = |pick: fn(f64, f64) -> bool| {
            self.corners
                .iter()
                .reduce(|best, corner| {
                    if pick(corner.corner.vdd, best.corner.vdd) {
                        corner
                    } else {
                        best
                    }
                })
                .expect("the limits hold a corner")
        };
        Ok(amplifier::Roles {
            typical,
            slow: by_supply(|vdd, best| vdd < best),
            fast: by_supply(|vdd, best| vdd > best),
        })
    }
}

/// Refuse a supply other than the typical corner's, because every corner of
/// the limits file sets its own and the sizing follows those.
pub fn check_supply(spec: &Spec, typical: &Corner) -> Result<(), SizeError> {
    let supply = spec.slice.supply.0;
    if (supply - typical.vdd).abs() > 1e-6 * typical.vdd {
        return Err(SizeError::Field {
            field: "slice.supply",
            message: format!(
                "{} is not the {} of the typical corner {} in the limits file, whose corners the sizing follows",
                spec.slice.supply,
                Volt(typical.vdd),
                typical.name
            ),
        });
    }
    Ok(())
}

/// The baseband capacitors and the kernel they make at each corner.
#[derive(Debug, Clone)]
pub struct Capacitors {
    pub units: u32,
    /// Corner whose capacitance is the largest.
    pub corner: String,
    /// Capacitance, lowest kernel pole, highest kernel loss and the region
    /// ratios at the LO range's ends, by corner.
    pub at: Vec<KernelAt>,
}

#[derive(Debug, Clone)]
pub struct KernelAt {
    pub corner: String,
    pub farads: f64,
    pub pole: f64,
    pub loss_db: f64,
    pub region: (f64, f64),
}

/// LO points of the gain row: the range's ends and its middle.
pub fn lo_points(spec: &Spec) -> [f64; 3] {
    let (low, high) = (spec.slice.lo_min.0, spec.slice.lo_max.0);
    [low, (low + high) / 2.0, high]
}

/// Duty cycle of the LO pulses at half swing, less one edge.
pub fn pulse_duty(spec: &Spec, lo: f64) -> f64 {
    spec.slice.pulse_duty(Hertz(lo))
}

/// Lowest pole and highest loss of the DI kernel over the LO points.
fn kernel_at(
    spec: &Spec,
    switch_ohms: f64,
    farads: f64,
) -> Result<(f64, f64, (f64, f64)), SizeError> {
    let mut pole = f64::INFINITY;
    let mut loss: f64 = 0.0;
    let mut region = (f64::INFINITY, 0.0f64);
    for lo in lo_points(spec) {
        let kernel = Kernel::new(
            KernelKind::Differential,
            spec.slice.source_resistance,
            Ohm(switch_ohms),
            pulse_duty(spec, lo),
            Farad(farads),
            Hertz(lo),
        )
        .map_err(|error| SizeError::Input(format!("kernel: {error}")))?;
        let exact = kernel
            .exact_pole()
            .map_err(|error| SizeError::Input(format!("kernel: {error}")))?;
        pole = pole.min(exact.0);
        loss = loss.max(kernel.exact_loss().0);
        region = (
            region.0.min(kernel.region_ratio()),
            region.1.max(kernel.region_ratio()),
        );
    }
    Ok((pole, loss, region))
}

/// The largest capacitor, in whole units, whose kernel keeps the pole
/// target at the corner of the largest capacitance.
fn size_capacitors(spec: &Spec, kit: &Kit, switch: &Switch) -> Result<Capacitors, SizeError> {
    let unit = |corner: &Corner| corner.mim(CAPACITOR_UNIT_UM, CAPACITOR_UNIT_UM);
    let largest = kit
        .corners
        .iter()
        .reduce(|best, corner| {
            if unit(&corner.corner) > unit(&best.corner) {
                corner
            } else {
                best
            }
        })
        .expect("the limits hold a corner");
    let name = &largest.corner.name;
    let ron = switch.ron_at(name);
    let target = spec.targets.mixer_pole.0;
    let mut units = 0;
    for count in 1..=1000 {
        let (pole, _, _) = kernel_at(spec, ron, f64::from(count) * unit(&largest.corner))?;
        if pole < target {
            break;
        }
        units = count;
    }
    if units == 0 {
        return Err(SizeError::row(
            "targets.mixer_pole",
            format!(
                "one {CAPACITOR_UNIT_UM} um capacitor unit already puts the kernel pole under {} MHz at {name}",
                target / 1e6
            ),
        ));
    }
    let mut at = Vec::new();
    for corner in &kit.corners {
        let farads = f64::from(units) * unit(&corner.corner);
        let (pole, loss_db, region) = kernel_at(spec, switch.ron_at(&corner.corner.name), farads)?;
        at.push(KernelAt {
            corner: corner.corner.name.clone(),
            farads,
            pole,
            loss_db,
            region,
        });
    }
    Ok(Capacitors {
        units,
        corner: name.clone(),
        at,
    })
}

/// Everything `algorn size` worked out.
pub struct Sized {
    pub spec_path: PathBuf,
    pub switch: Switch,
    pub capacitors: Capacitors,
    pub amplifier: Design,
    /// Each row's prediction by corner, with whether it holds.
    pub rows: Vec<RowPrediction>,
    pub slice_fingers: u32,
}

#[derive(Debug, Clone)]
pub struct RowPrediction {
    pub name: &'static str,
    pub limit: String,
    pub stretch: bool,
    /// Value by corner; None where the row has no prediction at a corner.
    pub values: Vec<(String, f64)>,
    pub holds: bool,
}

/// Size the slice from the spec.
pub fn size(spec: &Spec, spec_path: &Path, kit: &Kit) -> Result<Sized, SizeError> {
    let roles = kit.roles()?;
    check_supply(spec, &roles.typical.corner)?;
    let switch = switch::size(spec, &kit.corners)?;
    let capacitors = size_capacitors(spec, kit, &switch)?;

    // Amplifier at each corner's kernel and switch
    let mixer: Vec<MixerAt> = kit
        .corners
        .iter()
        .zip(&capacitors.at)
        .map(|(corner, kernel)| MixerAt {
            kernel_pole: kernel.pole,
            kernel_loss_db: kernel.loss_db,
            switch_ohms: switch.ron_at(&corner.corner.name),
        })
        .collect();
    let inputs = amplifier::Inputs {
        corners: &kit.corners,
        roles,
        mixer: &mixer,
        conditions: Conditions {
            bias_current: spec.slice.bias_current.0,
            source_level: spec.slice.source_level.0,
            swing: spec.targets.swing.0,
            source_ohms: spec.slice.source_resistance.0,
            duty: spec.slice.duty,
            kernel_loss_db: 0.0,
            load_farads: spec.slice.load.0,
            kernel_pole: 0.0,
            switch_ohms: 0.0,
            compensation_scale: 1.0,
        },
        gain_db: spec.targets.gain.0,
        band_edge: spec.targets.mixer_pole.0,
        swing_margin: spec.targets.swing_margin.0,
        current_budget: spec.targets.amplifier_current.0,
        margin_target: spec.targets.phase_margin.0,
        loop_gain_target_db: spec.targets.loop_gain_1mhz.0,
        finger_budget: spec.budget.amplifier_fingers,
        slice_budget: spec.budget.slice_fingers,
        switch_fingers: switch.size.fingers,
    };
    let amplifier = amplifier::size(&inputs)?;
    let slice_fingers = 8 * switch.size.fingers + 2 * amplifier.fingers();

    // Judge every row of the spec at every corner
    let rows = judge(spec, &switch, &capacitors, &amplifier)?;
    if let Some(row) = rows.iter().find(|row| !row.holds && !row.stretch) {
        let worst = row
            .values
            .iter()
            .map(|(corner, value)| format!("{value:.3} at {corner}"))
            .collect::<Vec<_>>()
            .join(", ");
        return Err(SizeError::row(
            row.name,
            format!("predicted {worst}, against {}", row.limit),
        ));
    }

    Ok(Sized {
        spec_path: spec_path.to_path_buf(),
        switch,
        capacitors,
        amplifier,
        rows,
        slice_fingers,
    })
}

/// Which predicted figure makes each row, and how the corners combine.
fn judge(
    spec: &Spec,
    switch: &Switch,
    capacitors: &Capacitors,
    amplifier: &Design,
) -> Result<Vec<RowPrediction>, SizeError> {
    let mut rows = Vec::new();
    for row in &spec.rows {
        let mut values = Vec::new();
        for (corner, prediction) in &amplifier.predictions {
            let figure = |name: &str| {
                prediction
                    .get(name)
                    .map_err(|error| SizeError::model(corner, error))
            };
            let value = match row.name() {
                "gain" => figure("gain_db")?,
                "bandwidth" => figure("bw_mhz")?,
                "iip3" => figure("iip3_dbm")?,
                "phase_margin" => figure("pm_deg")?,
                "cm_error" => figure("cm_error_mv")?,
                "ota_current" => 2.0 * figure("current_ma")?,
                "switch_ron" => switch.ron_at(corner),
                "mixer_loss" => capacitors
                    .at
                    .iter()
                    .find(|kernel| &kernel.corner == corner)
                    .map_or(f64::NAN, |kernel| kernel.loss_db),
                "cm_loop_margin" => figure("cm_pm_deg")?,
                "cm_step_overshoot" => figure("overshoot_pct")?,
                "startup" => figure("out_cm_error_mv")?,
                "loop_gain_5mhz" => figure("gain_5mhz_db")?,
                "noise_figure" => figure("nf_db")?,
                other => {
                    return Err(SizeError::Input(format!("no prediction for row {other}")));
                }
            };
            values.push((corner.clone(), value));
        }
        let holds = values.iter().all(|(_, value)| row.holds(*value));
        rows.push(RowPrediction {
            name: row.name(),
            limit: row.limit(),
            stretch: row.stretch,
            values,
            holds,
        });
    }
    Ok(rows)
}

/// `value` to six significant digits, as the sizing file keeps it.
pub fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(5 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// The sizing file of a sized slice.
pub fn sizing(sized: &Sized) -> Sizing {
    let typical = |name: &str| -> Option<&crate::amplifier::DevicePoint> {
        let (_, prediction) = sized
            .amplifier
            .predictions
            .iter()
            .find(|(corner, _)| corner == "tt")?;
        prediction.devices.iter().find(|device| device.name == name)
    };
    let microns = |value: f64| Metre::from_nm((value * 1e3).round() as i64);
    let transistor = sized
        .amplifier
        .devices
        .iter()
        .map(|device| {
            let point = typical(&report::point_name(device));
            sizing::Transistor {
                cell: device.cell.to_string(),
                name: device.name.clone(),
                model: device.model.to_string(),
                length: microns(device.length),
                finger_width: microns(device.finger),
                fingers: device.fingers,
                current: Ampere(significant(point.map_or(f64::NAN, |point| point.current))),
                gm: Siemens(significant(point.map_or(f64::NAN, |point| point.gm))),
            }
        })
        .collect();
    let passive = |passive: &amplifier::Passive| sizing::Passive {
        cell: passive.cell.to_string(),
        name: passive.name.clone(),
        model: passive.model.to_string(),
        width: microns(passive.width),
        length: microns(passive.length),
        units: passive.units,
    };
    let (resistor, capacitor): (Vec<_>, Vec<_>) = sized
        .amplifier
        .passives
        .iter()
        .partition(|passive| passive.model == amplifier::RESISTOR);
    let mut prediction = Vec::new();
    for (corner, figures) in &sized.amplifier.predictions {
        let mut map: BTreeMap<String, f64> = figures
            .figures
            .iter()
            .map(|(name, value)| (name.to_string(), significant(*value)))
            .collect();
        map.insert(
            "switch_ron_ohm".to_string(),
            significant(sized.switch.ron_at(corner)),
        );
        if let Some((_, faulted)) = sized
            .amplifier
            .faulted
            .iter()
            .find(|(name, _)| name == corner)
        {
            for name in ["pm_deg", "cm_pm_deg"] {
                if let Ok(value) = faulted.get(name) {
                    map.insert(format!("quarter_cc_{name}"), significant(value));
                }
            }
        }
        prediction.push(sizing::Prediction {
            corner: corner.clone(),
            figures: map,
        });
    }
    let size = sized.switch.size;
    let tt_farads = sized
        .capacitors
        .at
        .iter()
        .find(|kernel| kernel.corner == "tt")
        .map_or(f64::NAN, |kernel| kernel.farads);
    Sizing {
        spec: sized.spec_path.display().to_string(),
        mixer: sizing::Mixer {
            finger_width: Metre::from_nm(size.finger_width_nm),
            length: Metre::from_nm(size.length_nm),
            fingers: size.fingers,
            gate_delay: Second(significant(sized.switch.gate_delay)),
            ron: sized
                .switch
                .ron
                .iter()
                .map(|(corner, ohms)| (corner.clone(), Ohm(significant(*ohms))))
                .collect(),
        },
        bb_cap: sizing::Capacitors {
            unit_width: microns(CAPACITOR_UNIT_UM),
            unit_length: microns(CAPACITOR_UNIT_UM),
            units: sized.capacitors.units,
            capacitance: Farad(significant(tt_farads)),
        },
        amplifier: sizing::Amplifier {
            vcm: Volt(sized.amplifier.vcm),
            dummies: sized.amplifier.dummies,
            transistor,
            resistor: resistor.into_iter().map(passive).collect(),
            capacitor: capacitor.into_iter().map(passive).collect(),
        },
        prediction,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn supply_must_be_the_typical_corners() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut spec = Spec::load(&root.join("specs/if_slice.toml")).unwrap();
        let corners = sweep::read_corners(&root.join("signoff/iq_slice.limits.toml")).unwrap();
        let typical = corners
            .iter()
            .find(|corner| corner.process == "tt")
            .unwrap();
        let typical = Corner::new(typical).unwrap();
        assert_eq!(typical.vdd, 1.8);

        // Check the supply at the corner's and 10 mV to either side
        for (supply, holds) in [(1.8, true), (1.79, false), (1.81, false), (1.2, false)] {
            println!("supply {supply} V against the typical corner's 1.8 V");
            spec.slice.supply = Volt(supply);
            match check_supply(&spec, &typical) {
                Ok(()) => assert!(holds, "{supply} V is accepted"),
                Err(error) => {
                    assert!(!holds, "{supply} V is refused: {error}");
                    assert!(error.to_string().starts_with("slice.supply: "), "{error}");
                }
            }
        }
    }
}
