// Inverting loop

use std::f64::consts::PI;

use super::loops::{
    self, bias, clamp_vds, closed_loop, intercept_dbm, noise_figure, overshoot, Loop, TwoStage,
};
use super::{Conditions, Corner, ModelError, Parts, Prediction, Tables};
use crate::kernel::Complex;
use crate::units::Volt;

/// Resistance of the mixer's equivalent source at each capacitor node in
/// the study's benches.
const BENCH_SOURCE_OHMS: f64 = 110.0;

/// Every figure of the inverting loop at one corner: `Rin` from each
/// capacitor node to the summing node, `Rf = 4 Rin` from the opposite
/// output, with a lead capacitor across each `Rf`.
pub fn predict(
    corner: &Corner,
    tables: &Tables,
    cells: &Parts,
    conditions: &Conditions,
) -> Result<Prediction, ModelError> {
    let vcm = cells.vcm;
    let pair_width = cells.width("if_ota.xip")?;
    let tail_width = cells.width("if_ota.xpt")?;
    let driver_width = cells.width("if_ota.xdp")?;
    let source_width = cells.width("if_ota.xop")?;
    let bias_width = cells.width("if_ota.xnb")?;
    let sink_width = cells.width("if_ota.xnp")?;
    let pdiode_width = cells.width("if_ota.xpb")?;
    let load_width = cells.width("if_ota.xfp")?;
    let cm_source_width = cells.width("if_ota.xpc")?;
    let cm_diode_width = cells.width("if_cmfb.xcb")?;
    let error_tail_width = cells.width("if_cmfb.xts")?;
    let error_width = cells.width("if_cmfb.xes")?;
    let cmc_diode_width = cells.width("if_cmfb.xcd")?;

    // Network and passives
    let input_ohms = cells.ohms(corner, "if_feedback.xrip")?;
    let feedback = cells.ohms(corner, "if_feedback.xrfp")?;
    let lead = cells.farads(corner, "if_feedback.xcfp")?;
    let nulling = cells.ohms(corner, "if_ota.xrzp")?;
    let compensation = cells.farads(corner, "if_ota.xccp")? * conditions.compensation_scale;
    let degeneration = cells.ohms(corner, "if_cmfb.xrd")?;
    let sense_ohms = cells.ohms(corner, "if_cmfb.xrsp")?;
    let sense_farads = cells.farads(corner, "if_cmfb.xcsp")?;
    let source_ohms = BENCH_SOURCE_OHMS;

    // Bias chain: ibias diode, the sink into the pfet diode, the pfet line
    let ndiode = bias(
        &tables.nfet_longest,
        conditions.bias_current / bias_width,
        0.6,
    )?;
    let ndiode = bias(
        &tables.nfet_longest,
        conditions.bias_current / bias_width,
        ndiode.vgs.0,
    )?;
    let ngate = ndiode.vgs.0;
    let mut sink_current = conditions.bias_current * sink_width / bias_width;
    let mut pdiode = ndiode;
    for _ in 0..20 {
        pdiode = bias(&tables.pfet_long, sink_current / pdiode_width, 1.0)?;
        pdiode = bias(&tables.pfet_long, sink_current / pdiode_width, pdiode.vgs.0)?;
        let sink_vds = clamp_vds(corner.vdd - pdiode.vgs.0);
        sink_current = sink_width * tables.nfet_longest.at(Volt(ngate), Volt(sink_vds))?.id_w;
    }
    let pgate = pdiode.vgs.0;

    // Network current, input level, tail, pair and second stage
    let network_current = (vcm - conditions.source_level) / (input_ohms + feedback + source_ohms);
    let input_level = conditions.source_level + network_current * (input_ohms + source_ohms);
    let source_point = tables
        .pfet_long
        .at(Volt(pgate), Volt(clamp_vds(corner.vdd - vcm)))?;
    let source_current = source_width * source_point.id_w;
    let driver_current = source_current - network_current;
    let driver = bias(&tables.nfet_short, driver_current / driver_width, vcm)?;
    let mut tail_level = input_level + 1.1;
    let mut tail_current = 0.0;
    let mut pair = pdiode;
    for _ in 0..50 {
        tail_current = tail_width
            * tables
                .pfet_long
                .at(Volt(pgate), Volt(clamp_vds(corner.vdd - tail_level)))?
                .id_w;
        pair = bias(
            &tables.pfet_short,
            tail_current / 2.0 / pair_width,
            clamp_vds(tail_level - driver.vgs.0),
        )?;
        tail_level = 0.5 * tail_level + 0.5 * (input_level + pair.vgs.0);
    }
    let pair_current = tail_current / 2.0;
    let tail_point = tables
        .pfet_long
        .at(Volt(pgate), Volt(clamp_vds(corner.vdd - tail_level)))?;

    // First-stage loads at the driver's gate level
    let first_level = driver.vgs.0;
    let fixed_current = load_width
        * tables
            .nfet_longest
            .at(Volt(ngate), Volt(clamp_vds(first_level)))?
            .id_w;
    let segment_current = (pair_current - fixed_current).max(1e-7);
    let fixed = bias(
        &tables.nfet_longest,
        fixed_current / load_width,
        first_level,
    )?;
    let segment = bias(
        &tables.nfet_longest,
        segment_current / load_width,
        first_level,
    )?;

    // Small-signal values
    let gm1 = pair.gm_id * pair_current;
    let gds1 = gm1 / pair.gm_gds;
    let gm2 = driver.gm_id * driver_current;
    let gds2 = gm2 / driver.gm_gds;
    let gds4 = source_point.gm_id * source_current / source_point.gm_gds;
    let fixed_gm = fixed.gm_id * fixed_current;
    let segment_gm = segment.gm_id * segment_current;
    let load_gds = fixed_gm / fixed.gm_gds + segment_gm / segment.gm_gds;
    let first_ohms = 1.0 / (gds1 + load_gds);
    let second_ohms = 1.0 / (gds2 + gds4 + 1.0 / feedback + 1.0 / sense_ohms);

    // Differential loop: 0.2 with the lead capacitor's zero against the
    // pole of the summing node, then the OTA's Miller, output and Rz poles
    let input_farads = pair.cgg_w * pair_width;
    let summing_pole = (1.0 / feedback + 1.0 / input_ohms) / (2.0 * PI * (lead + input_farads));
    let lead_zero = 1.0 / (2.0 * PI * feedback * lead);
    let factor = input_ohms / (input_ohms + feedback);
    let bridge = driver.cgd_w * driver_width;
    let first_node = (driver.cgg_w - driver.cgd_w) * driver_width
        + pair.cgd_w * pair_width
        + fixed.cgd_w * load_width
        + segment.cgd_w * load_width;
    let output_node =
        conditions.load_farads + source_point.cgd_w * source_width + sense_farads + lead;
    let ota = TwoStage {
        gm1,
        r1: first_ohms,
        c1: first_node,
        gm2,
        r2: second_ohms,
        c2: output_node,
        bridge,
        compensation,
        nulling,
    };
    let differential = Loop {
        dc: factor,
        poles: vec![summing_pole],
        zeros: vec![lead_zero],
        ota: Some(ota),
    };
    let (crossover, margin) = differential.margin().unwrap_or((f64::NAN, f64::NAN));

    // Common-mode loop: the error pair's current steers one segment of each
    // load, and the plant is the whole two-stage OTA
    let cm_current = cm_source_width
        * tables
            .pfet_long
            .at(Volt(pgate), Volt(clamp_vds(corner.vdd - 0.7)))?
            .id_w;
    let cm_diode = bias(&tables.nfet_longest, cm_current / cm_diode_width, 0.7)?;
    let cm_diode = bias(
        &tables.nfet_longest,
        cm_current / cm_diode_width,
        cm_diode.vgs.0,
    )?;
    let error_tail_current = error_tail_width
        * tables
            .nfet_longest
            .at(cm_diode.vgs, Volt(clamp_vds(vcm - 0.75)))?
            .id_w;
    let error_input = bias(&tables.nfet_short, error_tail_current / error_width, 0.45)?;
    let error_gm = error_input.gm_id * error_tail_current;
    let steering = 2.0 * load_width / cmc_diode_width;
    let cm_transconductance = steering / (2.0 / error_gm + degeneration);
    let balanced_segment = 2.0 * error_tail_current * load_width / cmc_diode_width;
    let cmc_diode = bias(
        &tables.nfet_longest,
        2.0 * error_tail_current / cmc_diode_width,
        0.6,
    )?;
    let cmc_pole = cmc_diode.gm_id * 2.0 * error_tail_current
        / (2.0 * PI * (2.0 * segment.cgg_w * load_width + cmc_diode.cgg_w * cmc_diode_width));
    let cm_loop = Loop {
        dc: cm_transconductance / gm1,
        poles: vec![cmc_pole],
        zeros: vec![],
        ota: Some(ota),
    };
    let (cm_crossover, cm_margin) = cm_loop.margin().unwrap_or((f64::NAN, f64::NAN));

    // Common-mode error: the segment current the loop must find, against the
    // one the error amplifier gives at balance
    let cm_zero = (balanced_segment - segment_current) / cm_transconductance;
    let mismatch = conditions.swing * 0.01 / 2.0;

    // Closed loop with the loading of Rin and the lead pole, then the mixer
    // pole; the driver's third order reaches the capacitor nodes through the
    // share of their voltage that the network feeds in
    let loading = input_ohms / (input_ohms + source_ohms);
    let (gain_db, bw) = closed_loop(
        &differential,
        |frequency| {
            Complex::new(feedback / input_ohms * loading, 0.0) / loops::factor(frequency, lead_zero)
        },
        conditions.kernel_loss_db,
        conditions.kernel_pole,
    );
    let forward = factor * gm2 * second_ohms;
    let feed_in = feedback / (input_ohms + feedback);
    let iip3_dbm = intercept_dbm(
        &tables.nfet_short,
        (&driver, driver_width, vcm),
        &differential,
        forward,
        feed_in,
        conditions.sinc(),
    )?;

    // Thermal noise: Rin one to one, the OTA's through (1 + Rin/Rf)
    let ota = 1.0 / gm1 + (fixed_gm + segment_gm) / (gm1 * gm1);
    let side = input_ohms
        + input_ohms * input_ohms / feedback
        + (1.0 + input_ohms / feedback).powi(2) * ota;
    let noise_ohms = 2.0 * side;
    let nf_db = noise_figure(
        noise_ohms,
        conditions.switch_ohms,
        conditions.source_ohms,
        conditions.sinc(),
    );

    // Saturation margins at zero and at the swing
    let tail_margin = corner.vdd - tail_level - tail_point.vdsat.0;
    let pair_margin = tail_level - first_level - pair.vdsat.0;
    let load_margin = first_level - segment.vdsat.0.max(fixed.vdsat.0);
    let error_tail = bias(
        &tables.nfet_longest,
        error_tail_current / error_tail_width,
        0.3,
    )?;
    let error_tail_margin = vcm - error_input.vgs.0 - error_tail.vdsat.0;
    let source_swing = corner.vdd - vcm - conditions.swing - source_point.vdsat.0;
    let driver_swing = vcm - conditions.swing - driver.vdsat.0;
    let headroom = tail_margin
        .min(pair_margin)
        .min(load_margin)
        .min(error_tail_margin);
    let swing_headroom = headroom.min(source_swing).min(driver_swing);

    // Start-up: outputs at VDD with the capacitor nodes still at 0.25 V put
    // the summing nodes at 0.25 + (VDD - 0.25) / 5; the starved tail must
    // still supply more than the fixed loads sink
    let starved_level = conditions.source_level + (corner.vdd - conditions.source_level) * factor;
    let pair_gate = bias(&tables.pfet_short, 0.2e-6, 0.45)?.vgs.0;
    let starved_tail = tail_width
        * tables
            .pfet_long
            .at(
                Volt(pgate),
                Volt(clamp_vds(corner.vdd - starved_level - pair_gate)),
            )?
            .id_w;

    // Current from the supply, the bias source included
    let supply = conditions.bias_current
        + sink_current
        + tail_current
        + 2.0 * source_current
        + cm_current
        + 4.0 * error_tail_current;

    let figures = vec![
        ("gain_db", gain_db),
        ("bw_mhz", bw / 1e6),
        ("iip3_dbm", iip3_dbm),
        ("pm_deg", margin),
        ("crossover_mhz", crossover / 1e6),
        ("gain_1mhz_db", differential.decibels(1e6)),
        ("gain_5mhz_db", differential.decibels(5e6)),
        ("cm_pm_deg", cm_margin),
        ("cm_crossover_mhz", cm_crossover / 1e6),
        ("cm_zero_mv", 1e3 * cm_zero),
        ("sense_mismatch_mv", 1e3 * mismatch),
        ("cm_error_mv", 1e3 * (cm_zero.abs() + mismatch)),
        ("out_cm_error_mv", 1e3 * cm_zero.abs()),
        ("overshoot_pct", overshoot(cm_margin)),
        ("current_ma", 1e3 * supply),
        ("input_cm_v", input_level),
        ("tail_ua", 1e6 * tail_current),
        ("network_ua", 1e6 * network_current),
        ("pair_ua", 1e6 * pair_current),
        ("headroom_mv", 1e3 * headroom),
        ("swing_headroom_mv", 1e3 * swing_headroom),
        ("startup_tail_ua", 1e6 * starved_tail),
        ("fixed_loads_ua", 2e6 * fixed_current),
        ("rn_ohm", noise_ohms),
        ("nf_db", nf_db),
        ("gm_pair_ms", 1e3 * gm1),
        ("gm_driver_ms", 1e3 * gm2),
        ("loop_factor", factor),
    ];
    Ok(Prediction {
        figures,
        devices: Vec::new(),
    })
}
