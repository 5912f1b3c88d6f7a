// Sizing report

use std::fmt::Write;

use super::amplifier::{self, Device};
use super::{Kit, Sized};
use crate::spec::Spec;

/// The model's name for a device's operating point: one side of each pair.
pub fn point_name(device: &Device) -> String {
    let twin = match device.name.as_str() {
        "xtn" => "xtp",
        "xin" => "xip",
        "xln" => "xlp",
        "xsn" => "xsp",
        "xdn" => "xdp",
        "xon" => "xop",
        "xer" => "xes",
        "xmo" => "xmd",
        other => other,
    };
    format!("{}.{twin}", device.cell)
}

fn model_name(model: &str) -> &str {
    model.trim_start_matches("sky130_fd_pr__")
}

/// Figures printed beside the rows, as (figure, label).
const FIGURES: [(&str, &str); 12] = [
    ("gm_pair_ms", "gm of the input pair (mS)"),
    ("gm_driver_ms", "gm of the second-stage driver (mS)"),
    ("gbw_mhz", "GBW, gm1 / 2 pi Cc (MHz)"),
    (
        "unity_mhz",
        "two-pole unity-gain frequency of the OTA (MHz)",
    ),
    ("crossover_mhz", "crossover of the differential loop (MHz)"),
    ("loop_factor", "differential loop factor"),
    ("gain_1mhz_db", "loop gain at 1 MHz (dB)"),
    (
        "cm_pm_net_deg",
        "margin of the network's common-mode loop (deg)",
    ),
    ("cm_pm_cmc_deg", "margin of the loop at cmc (deg)"),
    ("input_cm_v", "OTA input common mode, at the sources (V)"),
    ("network_ua", "network current on each side (uA)"),
    (
        "swing_headroom_mv",
        "least saturation margin at the swing (mV)",
    ),
];

/// Three significant digits, as the tables of the notes give them.
pub fn figure_text(value: f64) -> String {
    if !value.is_finite() {
        return value.to_string();
    }
    if value == 0.0 {
        return "0".to_string();
    }
    let digits = (2 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.digits$}")
}

/// The sizing table and every prediction, as `algorn size` prints them.
pub fn text(sized: &Sized, spec: &Spec, kit: &Kit) -> String {
    let mut out = String::new();
    let corners: Vec<&str> = kit
        .corners
        .iter()
        .map(|corner| corner.corner.name.as_str())
        .collect();

    // Switch
    let switch = &sized.switch;
    let size = switch.size;
    writeln!(
        out,
        "\nMixer switch: nfet_01v8, L = {} um, {} fingers of {} um ({} um)",
        size.length_nm as f64 / 1e3,
        size.fingers,
        size.finger_width_nm as f64 / 1e3,
        size.total_width_nm() as f64 / 1e3
    )
    .unwrap();
    writeln!(
        out,
        "  gate delay {:.2} ps, the widest finger within {:.0} ps being {} um",
        switch.gate_delay * 1e12,
        0.2 * spec.slice.lo_edge.0 * 1e12,
        switch.widest_finger_nm as f64 / 1e3
    )
    .unwrap();
    writeln!(
        out,
        "  contacts and straps {:.3} ohm; on-resistance after extraction {} (target {} ohm at every corner)",
        switch.overhead,
        switch
            .ron
            .iter()
            .map(|(corner, ohms)| format!("{ohms:.2} ohm at {corner}"))
            .collect::<Vec<_>>()
            .join(", "),
        spec.targets.switch_ron.0
    )
    .unwrap();

    // Baseband capacitors
    let capacitors = &sized.capacitors;
    writeln!(
        out,
        "\nBaseband capacitor: {} units of cap_mim_m3_1 {} x {} um, sized at {} for a kernel pole of at least {} MHz",
        capacitors.units,
        super::CAPACITOR_UNIT_UM,
        super::CAPACITOR_UNIT_UM,
        capacitors.corner,
        spec.targets.mixer_pole.0 / 1e6
    )
    .unwrap();
    writeln!(
        out,
        "  {:<8} {:>8} {:>11} {:>10} {:>14}",
        "corner", "C (pF)", "pole (MHz)", "loss (dB)", "region ratio"
    )
    .unwrap();
    for kernel in &capacitors.at {
        writeln!(
            out,
            "  {:<8} {:>8.2} {:>11.1} {:>10.3} {:>6.2} to {:<5.2}",
            kernel.corner,
            kernel.farads * 1e12,
            kernel.pole / 1e6,
            kernel.loss_db,
            kernel.region.0,
            kernel.region.1
        )
        .unwrap();
    }

    // Amplifier devices
    let design = &sized.amplifier;
    writeln!(
        out,
        "\nIF amplifier: series feedback, vcm {} V, Rf {} units and Rg 1 unit of res_high_po {} x {} um",
        design.vcm,
        design.feedback_units,
        amplifier::UNIT_WIDTH_UM,
        amplifier::UNIT_LENGTH_UM
    )
    .unwrap();
    writeln!(
        out,
        "  finger plan of {} um mirror units and {} um widest fingers (widest drawn {} um, {}), matched pairs in even counts; {} fingers with {} dummies",
        design.plan.0,
        design.plan.1,
        design.widest_finger().0,
        design.widest_finger().1,
        design.fingers(),
        design.dummies
    )
    .unwrap();
    let typical = design
        .predictions
        .iter()
        .find(|(corner, _)| corner == "tt")
        .map(|(_, prediction)| prediction);
    writeln!(
        out,
        "  {:<8} {:<6} {:<10} {:>6} {:>11} {:>8} {:>13} {:>8}",
        "cell", "device", "type", "L (um)", "finger (um)", "fingers", "current (uA)", "gm (mS)"
    )
    .unwrap();
    for device in &design.devices {
        let point = typical.and_then(|prediction| {
            prediction
                .devices
                .iter()
                .find(|point| point.name == point_name(device))
        });
        let (current, gm) = point.map_or((f64::NAN, f64::NAN), |point| {
            (point.current * 1e6, point.gm * 1e3)
        });
        writeln!(
            out,
            "  {:<8} {:<6} {:<10} {:>6} {:>11} {:>8} {:>13} {:>8}",
            device.cell,
            device.name,
            model_name(device.model),
            device.length,
            device.finger,
            device.fingers,
            figure_text(current),
            figure_text(gm)
        )
        .unwrap();
    }
    writeln!(
        out,
        "  {:<8} {:<6} {:<14} {:>10} {:>11} {:>6} {:>11}",
        "cell", "device", "type", "width (um)", "length (um)", "units", "value at tt"
    )
    .unwrap();
    let tt_corner = &kit.corners.iter().find(|corner| corner.corner.name == "tt");
    for passive in &design.passives {
        let value = tt_corner.map_or(String::new(), |corner| {
            let corner = &corner.corner;
            if passive.model == amplifier::RESISTOR {
                format!(
                    "{:.0} ohm",
                    corner.resistor(passive.length, passive.width) / f64::from(passive.units)
                )
            } else {
                format!(
                    "{:.0} fF",
                    corner.mim(passive.width, passive.length) * f64::from(passive.units) * 1e15
                )
            }
        });
        writeln!(
            out,
            "  {:<8} {:<6} {:<14} {:>10} {:>11} {:>6} {:>11}",
            passive.cell,
            passive.name,
            model_name(passive.model),
            passive.width,
            passive.length,
            passive.units,
            value
        )
        .unwrap();
    }

    // Rows
    write!(out, "\nPredicted rows\n  {:<18} {:<20}", "row", "limit").unwrap();
    for corner in &corners {
        write!(out, " {corner:>8}").unwrap();
    }
    writeln!(out).unwrap();
    for row in &sized.rows {
        write!(out, "  {:<18} {:<20}", row.name, row.limit).unwrap();
        for (_, value) in &row.values {
            write!(out, " {:>8}", figure_text(*value)).unwrap();
        }
        let verdict = match (row.holds, row.stretch) {
            (true, _) => "met",
            (false, true) => "unmet (stretch)",
            (false, false) => "unmet",
        };
        writeln!(out, "  {verdict}").unwrap();
    }

    // Other figures
    write!(out, "\nOther predicted figures\n  {:<50}", "figure").unwrap();
    for corner in &corners {
        write!(out, " {corner:>8}").unwrap();
    }
    writeln!(out).unwrap();
    let mut line = |label: &str, values: Vec<f64>| {
        write!(out, "  {label:<50}").unwrap();
        for value in values {
            write!(out, " {:>8}", figure_text(value)).unwrap();
        }
        writeln!(out).unwrap();
    };
    let by_corner = |predictions: &[(String, crate::amplifier::Prediction)], name: &str| {
        predictions
            .iter()
            .map(|(_, prediction)| prediction.get(name).unwrap_or(f64::NAN))
            .collect::<Vec<_>>()
    };
    for (name, label) in FIGURES {
        line(label, by_corner(&design.predictions, name));
    }
    line(
        "phase margin with Cc at a quarter (deg)",
        by_corner(&design.faulted, "pm_deg"),
    );
    line(
        "common-mode margin with Cc at a quarter (deg)",
        by_corner(&design.faulted, "cm_pm_deg"),
    );
    line(
        "noise figure, DSB (dB)",
        by_corner(&design.predictions, "nf_db"),
    );
    writeln!(
        out,
        "\nSlice: {} transistor fingers, dummies included (8 switches of {}, two amplifiers of {}), against a budget of {}",
        sized.slice_fingers,
        size.fingers,
        design.fingers(),
        spec.budget.slice_fingers,
    )
    .unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_keep_three_digits() {
        for (value, text) in [
            (13.04, "13.0"),
            (0.9234, "0.923"),
            (1234.0, "1234"),
            (-2.55, "-2.55"),
            (0.0, "0"),
        ] {
            assert_eq!(figure_text(value), text);
        }
        assert_eq!(figure_text(f64::NAN), "NaN");
    }
}
