// Series-feedback loop

use std::f64::consts::PI;

use super::loops::{
    bias, clamp_vds, closed_loop, intercept_dbm, nfet_body_shift, noise_figure, overshoot, Loop,
    TwoStage,
};
use super::{Conditions, Corner, DevicePoint, ModelError, Parts, Prediction, Tables};
use crate::kernel::Complex;
use crate::units::Volt;

/// Every figure of the series-feedback loop at one corner: the capacitor
/// nodes drive the pair's gates, `Rf` returns each output to its own source
/// and `Rg` joins the sources.
pub fn predict(
    corner: &Corner,
    tables: &Tables,
    cells: &Parts,
    conditions: &Conditions,
) -> Result<Prediction, ModelError> {
    let vcm = cells.vcm;
    let pair_width = cells.width("if_ota.xip")?;
    let tail_width = cells.width("if_ota.xtp")?;
    let driver_width = cells.width("if_ota.xdp")?;
    let source_width = cells.width("if_ota.xop")?;
    let fixed_width = cells.width("if_ota.xlp")?;
    let segment_width = cells.width("if_ota.xsp")?;
    let diode_width = cells.width("if_ota.xpb")?;
    let bias_width = cells.width("if_ota.xnb")?;
    let sink_width = cells.width("if_ota.xnp")?;
    let cm_source_width = cells.width("if_ota.xpcm")?;
    let error_width = cells.width("if_cmfb.xes")?;
    let error_tail_width = cells.width("if_cmfb.xet")?;
    let error_diode_width = cells.width("if_cmfb.xeb")?;
    let mirror_width = cells.width("if_cmfb.xmd")?;

    // Network and passives
    let feedback = feedback_chain(cells, corner)?;
    let across = cells.ohms(corner, "if_feedback.xrg")?;
    let nulling = cells.ohms(corner, "if_ota.xrzp")?;
    let compensation = cells.farads(corner, "if_ota.xccp")? * conditions.compensation_scale;
    let fixed_source = cells.ohms(corner, "if_ota.xrlp")?;
    let segment_source = cells.ohms(corner, "if_ota.xrsp")?;
    let cmc_farads = cells.farads(corner, "if_cmfb.xcc")?;
    let sense_farads = cells.farads(corner, "if_cmfb.xcsp")?;
    let bias_current = conditions.bias_current;
    let swing = conditions.swing;

    // Bias line: the pfet diode carries the bias current, mirrored by xnp
    let diode_current = bias_current * sink_width / bias_width;
    let diode = bias(&tables.pfet_short, diode_current / diode_width, 1.1)?;
    let diode = bias(&tables.pfet_short, diode_current / diode_width, diode.vgs.0)?;
    let pgate = diode.vgs.0;
    let source_point = tables
        .pfet_short
        .at(Volt(pgate), Volt(clamp_vds(corner.vdd - vcm)))?;
    let source_current = source_width * source_point.id_w;

    // Pair, tail and network current, solved together
    let mut pair_current = 200e-6;
    let mut source_level = 1.3;
    let mut tail_current = 0.0;
    let mut driver = diode;
    let mut pair = diode;
    for _ in 0..50 {
        let network = (source_level - vcm) / feedback;
        driver = bias(
            &tables.nfet_short,
            (source_current + network) / driver_width,
            vcm,
        )?;
        let tail_vds = clamp_vds(corner.vdd - source_level);
        tail_current = tail_width * tables.pfet_short.at(Volt(pgate), Volt(tail_vds))?.id_w;
        pair_current = tail_current - network;
        pair = bias(
            &tables.pfet_short,
            pair_current / pair_width,
            clamp_vds(source_level - driver.vgs.0),
        )?;
        source_level = 0.5 * source_level + 0.5 * (conditions.source_level + pair.vgs.0);
    }
    let network_current = tail_current - pair_current;
    let driver_current = source_current + network_current;

    // Small-signal values from the tables
    let gm1 = pair.gm_id * pair_current;
    let gds1 = gm1 / pair.gm_gds;
    let gm2 = driver.gm_id * driver_current;
    let gds2 = gm2 / driver.gm_gds;
    let gds4 = source_point.gm_id * source_current / source_point.gm_gds;
    let fixed_current = bias_current * fixed_width / bias_width;
    let segment_current = (pair_current - fixed_current).max(1e-6);
    let first_vds = clamp_vds(driver.vgs.0 - segment_current * segment_source);
    let fixed = bias(&tables.nfet_long, fixed_current / fixed_width, first_vds)?;
    let segment = bias(
        &tables.nfet_long,
        segment_current / segment_width,
        first_vds,
    )?;
    let fixed_gm = fixed.gm_id * fixed_current;
    let segment_gm = segment.gm_id * segment_current;
    let fixed_gds = fixed_gm / fixed.gm_gds / (1.0 + fixed_gm * fixed_source);
    let segment_gds = segment_gm / segment.gm_gds / (1.0 + segment_gm * segment_source);
    let source_node = feedback * across / 2.0 / (feedback + across / 2.0);
    let first_ohms = 1.0 / (gds1 / (1.0 + gm1 * source_node) + fixed_gds + segment_gds);
    let second_ohms = 1.0 / (gds2 + gds4 + 1.0 / (feedback + across / 2.0));

    // Differential loop: factor with 1/gm at the sources, times the OTA
    // solved node by node with Rz, Cc and the driver's gate-drain capacitance
    let factor = 1.0 / (1.0 + feedback * (gm1 + 2.0 / across));
    let bridge = driver.cgd_w * driver_width;
    let first_node = (driver.cgg_w - driver.cgd_w) * driver_width
        + pair.cgd_w * pair_width
        + fixed.cgd_w * fixed_width
        + segment.cgd_w * segment_width;
    let output_node = conditions.load_farads + source_point.cgd_w * source_width + sense_farads;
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
    // The pair's sources: the feedback node, loaded by the pair's gates and
    // the tails' drains, through Rf, Rg/2 and 1/gm differentially and
    // through Rf and 1/gm in common mode
    let tail_point = tables
        .pfet_short
        .at(Volt(pgate), Volt(clamp_vds(corner.vdd - source_level)))?;
    let source_farads = pair.cgg_w * pair_width + tail_point.cgd_w * tail_width;
    let parallel = |ohms: &[f64]| 1.0 / ohms.iter().map(|ohm| 1.0 / ohm).sum::<f64>();
    let source_pole = |ohms: f64| 1.0 / (2.0 * PI * ohms * source_farads);
    let differential_source = source_pole(parallel(&[feedback, across / 2.0, 1.0 / gm1]));
    let common_source = source_pole(parallel(&[feedback, 1.0 / gm1]));
    let scaled = |gain: f64, poles: Vec<f64>| Loop {
        dc: gain,
        poles,
        zeros: Vec::new(),
        ota: Some(ota),
    };
    let differential = scaled(factor, vec![differential_source]);
    let (crossover, margin) = differential.margin().unwrap_or((f64::NAN, f64::NAN));

    // The OTA alone with its load: two-pole unity-gain frequency and GBW
    let (unity, _) = scaled(1.0, Vec::new())
        .margin()
        .unwrap_or((f64::NAN, f64::NAN));
    let gbw = gm1 / (2.0 * PI * compensation);

    // Network's own common-mode loop: 1/(1 + gm Rf), no current in Rg
    let network_factor = 1.0 / (1.0 + gm1 * feedback);
    let (network_crossover, network_margin) = scaled(network_factor, vec![common_source])
        .margin()
        .unwrap_or((f64::NAN, f64::NAN));

    // Error amplifier's loop: gain at cmc, one segment, plant Rf + 1/gm,
    // which rolls off with the network's common-mode loop
    let cm_current = diode_current * cm_source_width / diode_width;
    let error_current = cm_current * error_tail_width / error_diode_width / 2.0;
    let error_input = bias(&tables.nfet_long, error_current / error_width, 0.45)?;

    // Raise the error pair's VGS by the body effect at its tail node
    let mut error_vgs = error_input.vgs.0;
    for _ in 0..20 {
        error_vgs = error_input.vgs.0 + nfet_body_shift(vcm - error_vgs);
    }
    let error_mirror = bias(&tables.pfet_long, error_current / mirror_width, 0.9)?;
    let error_gm = error_input.gm_id * error_current;
    let error_ohms = 1.0
        / (error_gm / error_input.gm_gds
            + error_mirror.gm_id * error_current / error_mirror.gm_gds);
    let cmc_node = cmc_farads + 2.0 * segment.cgg_w * segment_width;
    let segment_transconductance = segment_gm / (1.0 + segment_gm * segment_source);
    let plant = feedback + 1.0 / gm1;
    let cmc_loop = Loop::poles(
        error_gm * error_ohms * segment_transconductance * plant,
        vec![1.0 / (2.0 * PI * error_ohms * cmc_node), network_crossover],
        vec![],
    );
    let (cmc_crossover, cmc_margin) = cmc_loop.margin().unwrap_or((f64::NAN, f64::NAN));

    // Closed loop, then the mixer pole; the driver's third order
    let ideal = 1.0 + 2.0 * feedback / across;
    let (gain_db, bw) = closed_loop(
        &differential,
        |_| Complex::new(ideal, 0.0),
        conditions.kernel_loss_db,
        conditions.kernel_pole,
    );
    let (amp_gain_db, amp_bw) = closed_loop(
        &differential,
        |_| Complex::new(ideal, 0.0),
        0.0,
        f64::INFINITY,
    );
    let forward = factor * gm2 * second_ohms;
    let iip3_dbm = intercept_dbm(
        &tables.nfet_short,
        (&driver, driver_width, vcm),
        &differential,
        forward,
        1.0,
        conditions.sinc(),
    )?;

    // Thermal noise, referred to the input through Rf/5 + 1/gm
    let referral = feedback / ideal + 1.0 / gm1;
    let tail_gm = tail_point.gm_id * tail_current;
    let fixed_noise = fixed_gm / (1.0 + fixed_gm * fixed_source).powi(2)
        + 1.0 / fixed_source * (fixed_gm * fixed_source / (1.0 + fixed_gm * fixed_source)).powi(2);
    let segment_noise = segment_gm / (1.0 + segment_gm * segment_source).powi(2)
        + 1.0 / segment_source
            * (segment_gm * segment_source / (1.0 + segment_gm * segment_source)).powi(2);
    let side =
        1.0 / gm1 + (tail_gm + fixed_noise + segment_noise) * referral * referral + source_node;
    let noise_ohms = 2.0 * side;
    let nf_db = noise_figure(
        noise_ohms,
        conditions.switch_ohms,
        conditions.source_ohms,
        conditions.sinc(),
    );

    // Saturation margins at zero and at the swing
    let tail_margin = corner.vdd - source_level - tail_point.vdsat.0;
    let pair_margin = source_level - driver.vgs.0 - pair.vdsat.0;
    let source_swing = corner.vdd - vcm - swing - source_point.vdsat.0;
    let driver_swing = vcm - swing - driver.vdsat.0;
    let load_margin = first_vds - segment.vdsat.0;
    let error_tail = bias(
        &tables.nfet_long,
        2.0 * error_current / error_tail_width,
        0.3,
    )?;
    let error_tail_margin = vcm - error_vgs - error_tail.vdsat.0;
    let headroom = tail_margin
        .min(pair_margin)
        .min(load_margin)
        .min(error_tail_margin);
    let tail_swing = tail_margin - swing / ideal;
    let swing_headroom = headroom.min(source_swing).min(driver_swing).min(tail_swing);

    // Current from the supply, the bias source included
    let cm_supply = cm_source_width
        * tables
            .pfet_short
            .at(Volt(pgate), Volt(clamp_vds(corner.vdd - 0.75)))?
            .id_w;
    let supply = bias_current
        + diode.id_w * diode_width
        + 2.0 * tail_current
        + 2.0 * source_current
        + 2.0 * cm_supply;

    // Common-mode error: the error amplifier's systematic offset, from the
    // drain voltages of its mirror and pair, and a 1 % sense mismatch at the
    // swing; the loop holds the rest
    let segment_drop = segment_current * segment_source;
    let cmc_level = segment.vgs.0 + nfet_body_shift(segment_drop) + segment_drop;
    let mirror_level = corner.vdd - error_mirror.vgs.0;
    let mirror_gds = error_mirror.gm_id * error_current / error_mirror.gm_gds;
    let input_gds = error_gm / error_input.gm_gds;
    let offset_current = (mirror_gds + input_gds) * (mirror_level - cmc_level);
    let cm_zero = offset_current / error_gm;
    let mismatch = swing * 0.01 / 2.0;
    let cm_error = cm_zero.abs() + mismatch;
    let cm_margin = network_margin.min(cmc_margin);

    // Operating points, one device of each matched pair
    let bias_point = bias(&tables.nfet_long, bias_current / bias_width, 0.9)?;
    let sink_point = bias(
        &tables.nfet_long,
        diode_current / sink_width,
        clamp_vds(corner.vdd - pgate),
    )?;
    let error_diode = bias(&tables.nfet_long, cm_current / error_diode_width, 0.7)?;
    let point = |name, current: f64, table_point: &crate::tables::Point| DevicePoint {
        name,
        current,
        gm: table_point.gm_id * current,
        vgs: table_point.vgs.0,
        vdsat: table_point.vdsat.0,
    };
    let devices = vec![
        point("if_ota.xnb", bias_current, &bias_point),
        point("if_ota.xnp", diode_current, &sink_point),
        point("if_ota.xpb", diode_current, &diode),
        point("if_ota.xpcm", cm_current, &diode),
        point("if_ota.xtp", tail_current, &tail_point),
        point("if_ota.xip", pair_current, &pair),
        point("if_ota.xlp", fixed_current, &fixed),
        point("if_ota.xsp", segment_current, &segment),
        point("if_ota.xdp", driver_current, &driver),
        point("if_ota.xop", source_current, &source_point),
        point("if_cmfb.xeb", cm_current, &error_diode),
        point("if_cmfb.xes", error_current, &error_input),
        point("if_cmfb.xet", 2.0 * error_current, &error_tail),
        point("if_cmfb.xmd", error_current, &error_mirror),
    ];

    let figures = vec![
        ("gain_db", gain_db),
        ("bw_mhz", bw / 1e6),
        ("amp_gain_db", amp_gain_db),
        ("amp_bw_mhz", amp_bw / 1e6),
        ("kernel_pole_mhz", conditions.kernel_pole / 1e6),
        ("kernel_loss_db", conditions.kernel_loss_db),
        ("cmc_v", cmc_level),
        ("error_tail_margin_mv", 1000.0 * error_tail_margin),
        ("iip3_dbm", iip3_dbm),
        ("pm_deg", margin),
        ("crossover_mhz", crossover / 1e6),
        ("gain_1mhz_db", differential.decibels(1e6)),
        ("gain_5mhz_db", differential.decibels(5e6)),
        ("unity_mhz", unity / 1e6),
        ("gbw_mhz", gbw / 1e6),
        ("cm_pm_deg", cm_margin),
        ("cm_pm_net_deg", network_margin),
        ("cm_net_crossover_mhz", network_crossover / 1e6),
        ("cm_pm_cmc_deg", cmc_margin),
        ("cm_cmc_crossover_mhz", cmc_crossover / 1e6),
        ("cm_zero_mv", 1e3 * cm_zero),
        ("sense_mismatch_mv", 1e3 * mismatch),
        ("cm_error_mv", 1e3 * cm_error),
        ("out_cm_error_mv", 1e3 * cm_zero.abs()),
        ("overshoot_pct", overshoot(cmc_margin)),
        ("current_ma", 1e3 * supply),
        ("input_cm_v", source_level),
        ("tail_ua", 1e6 * tail_current),
        ("network_ua", 1e6 * network_current),
        ("pair_ua", 1e6 * pair_current),
        ("segment_ua", 1e6 * segment_current),
        ("headroom_mv", 1e3 * headroom),
        ("swing_headroom_mv", 1e3 * swing_headroom),
        ("rn_ohm", noise_ohms),
        ("nf_db", nf_db),
        ("gm_pair_ms", 1e3 * gm1),
        ("gm_driver_ms", 1e3 * gm2),
        ("loop_factor", factor),
        ("first_node_ff", 1e15 * first_node),
        ("bridge_ff", 1e15 * bridge),
        ("source_node_ff", 1e15 * source_farads),
        ("source_pole_mhz", differential_source / 1e6),
        ("output_node_ff", 1e15 * output_node),
    ];
    Ok(Prediction { figures, devices })
}

/// Rf of one half: the units xrfp1, xrfp2 and on, in series.
fn feedback_chain(cells: &Parts, corner: &Corner) -> Result<f64, ModelError> {
    let mut ohms = 0.0;
    for index in 1.. {
        let name = format!("if_feedback.xrfp{index}");
        if cells.part(&name).is_err() {
            break;
        }
        ohms += cells.ohms(corner, &name)?;
    }
    if ohms == 0.0 {
        return Err(ModelError::Parts("no device if_feedback.xrfp1".to_string()));
    }
    Ok(ohms)
}
