// The committed tables against their plan, hand estimates and a second simulation

mod common;

use algorn::sweep::{self, Device, Table};
use algorn::tables::{GmIdTable, Point, RonTable};
use algorn::units::Volt;
use common::{models, root, run_deck, Scratch};

fn corners() -> Vec<sweep::Corner> {
    sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap()
}

fn table(device: Device, corner: &str, length_um: f64) -> GmIdTable {
    let name = sweep::gm_id_name(device, corner, length_um);
    GmIdTable::load(&root().join("tables").join(format!("{name}.csv"))).unwrap()
}

#[test]
fn every_planned_table_is_committed_and_reads() {
    let plan = sweep::plan(&corners());
    for entry in &plan {
        let path = root().join("tables").join(entry.file_name());
        match entry {
            Table::GmId { .. } => {
                let table = GmIdTable::load(&path).unwrap();
                assert_eq!(table.vds, sweep::VDS_POINTS);
                assert_eq!(table.vgs.len(), sweep::VGS_STEPS + 1);
            }
            Table::Ron { .. } => {
                let table = RonTable::load(&path).unwrap();
                assert_eq!(table.vs.len(), sweep::VS_STEPS + 1);
            }
        }
    }

    // Nothing in tables/ that the plan does not write
    let names: Vec<String> = plan.iter().map(Table::file_name).collect();
    for file in std::fs::read_dir(root().join("tables")).unwrap() {
        let name = file.unwrap().file_name().to_string_lossy().into_owned();
        assert!(names.contains(&name), "tables/{name} is not in the plan");
    }
    println!("{} tables read", plan.len());
}

// Weak inversion: gm/ID is the slope of ln(ID) against VGS, read from the
// two neighbouring rows of the same sweep
fn slope_check(device: Device) {
    let table = table(device, "tt", sweep::INPUT_PAIR_LENGTH_UM);
    let vds = Volt(0.9);
    let index = table
        .vgs
        .iter()
        .position(|&vgs| table.at(Volt(vgs), vds).unwrap().id_w > 1e-9)
        .unwrap();
    let below = table.at(Volt(table.vgs[index - 1]), vds).unwrap();
    let point = table.at(Volt(table.vgs[index]), vds).unwrap();
    let above = table.at(Volt(table.vgs[index + 1]), vds).unwrap();
    let slope = (above.id_w / below.id_w).ln() / (above.vgs.0 - below.vgs.0);
    println!(
        "{} tt weak inversion: VGS {} V, ID/W {:.3e} A/um, gm/ID {:.2} 1/V, slope {:.2} 1/V",
        device.name(),
        point.vgs.0,
        point.id_w,
        point.gm_id,
        slope
    );
    assert!((point.gm_id / slope - 1.0).abs() < 0.03);
}

#[test]
fn gm_id_in_weak_inversion_is_the_slope_of_the_current() {
    slope_check(Device::Nfet);
    slope_check(Device::Pfet);
}

// Strong inversion: the square law gives 2 / (VGS - VTH); velocity
// saturation and mobility fall-off bring the model below it
fn square_law_check(device: Device) {
    let table = table(device, "tt", sweep::INPUT_PAIR_LENGTH_UM);
    let vth = table.at(Volt(1.0), Volt(0.9)).unwrap().vth.0;
    let vgs = Volt(((vth + 0.3) / sweep::VGS_STEP).round() * sweep::VGS_STEP);
    let point = table.at(vgs, Volt(0.9)).unwrap();
    let square_law = 2.0 / (point.vgs.0 - point.vth.0);
    println!(
        "{} tt strong inversion: VGS {:.2} V, VTH {:.3} V, gm/ID {:.2} 1/V, square law {:.2} 1/V",
        device.name(),
        point.vgs.0,
        point.vth.0,
        point.gm_id,
        square_law
    );
    let ratio = point.gm_id / square_law;
    assert!((0.7..1.05).contains(&ratio), "ratio {ratio}");
}

#[test]
fn gm_id_in_strong_inversion_is_near_the_square_law() {
    square_law_check(Device::Nfet);
    square_law_check(Device::Pfet);
}

#[test]
fn cgd_is_half_of_cgg_in_triode_and_a_small_part_in_saturation() {
    for device in [Device::Nfet, Device::Pfet] {
        let table = table(device, "tt", sweep::INPUT_PAIR_LENGTH_UM);
        let triode = table.at(Volt(1.8), Volt(0.1)).unwrap();
        let saturated = table.at(Volt(1.2), Volt(1.35)).unwrap();
        println!(
            "{}: cgd/cgg {:.3} at VGS 1.8 V VDS 0.1 V, {:.3} at VGS 1.2 V VDS 1.35 V",
            device.name(),
            triode.cgd_w / triode.cgg_w,
            saturated.cgd_w / saturated.cgg_w
        );
        assert!((0.35..0.55).contains(&(triode.cgd_w / triode.cgg_w)));
        assert!(saturated.cgd_w / saturated.cgg_w < 0.15);
    }
}

/// A second simulation of one bias point: two fingers of 7 um, ID from the
/// operating point, gm and gds from .ac at 1 kHz, and fT where the current
/// gain |id/ig| with the drain held falls to one.
fn second_simulation(device: Device, vgs: f64, vds: f64) -> (f64, f64, f64) {
    let sign = if device == Device::Nfet { 1.0 } else { -1.0 };
    let name = device.name();
    let deck = format!(
        "* one bias point of {name}\n\
         .lib \"{models}\" tt\n\
         .temp 27\n\
         xdut d g 0 0 sky130_fd_pr__{name} w=14 l={length} nf=2\n\
         vg g 0 dc {vg} ac 1\n\
         vd d 0 dc {vd} ac 0\n\
         .control\n\
         op\n\
         let id_w = abs(@m.xdut.msky130_fd_pr__{name}[id]) / 14\n\
         echo \"id_w = $&id_w\"\n\
         ac lin 1 1e3 1e3\n\
         let gm = abs(real(i(vd)))\n\
         echo \"gm_s = $&gm\"\n\
         ac dec 100 1e7 1e11\n\
         let gain = abs(i(vd) / i(vg))\n\
         meas ac ft when gain = 1 cross = 1\n\
         echo \"ft_hz = $&ft\"\n\
         alter @vg[acmag] = 0\n\
         alter @vd[acmag] = 1\n\
         ac lin 1 1e3 1e3\n\
         let gds = abs(real(i(vd)))\n\
         echo \"gds_s = $&gds\"\n\
         .endc\n\
         .end\n",
        models = models().display(),
        length = sweep::INPUT_PAIR_LENGTH_UM,
        vg = sign * vgs,
        vd = sign * vds,
    );
    let figures = run_deck(&format!("point-{name}"), &deck).unwrap();
    (
        figures.get("id_w").unwrap(),
        figures.get("gm_s").unwrap() / figures.get("gds_s").unwrap(),
        figures.get("ft_hz").unwrap(),
    )
}

fn compare_point(device: Device, point: &Point) {
    let (id_w, gm_gds, ft) = second_simulation(device, point.vgs.0, point.vds.0);
    println!(
        "{} tt at VGS {} V VDS {} V: ID/W {:.4e} against {:.4e} A/um, gm/gds {:.2} against {:.2}, \
         fT {:.4e} against {:.4e} Hz (table against second simulation)",
        device.name(),
        point.vgs.0,
        point.vds.0,
        point.id_w,
        id_w,
        point.gm_gds,
        gm_gds,
        point.ft.0,
        ft
    );
    assert!((point.id_w / id_w - 1.0).abs() < 0.05);
    assert!((point.gm_gds / gm_gds - 1.0).abs() < 0.05);
    assert!((point.ft.0 / ft - 1.0).abs() < 0.1);
}

#[test]
fn a_point_of_each_device_agrees_with_a_second_simulation() {
    let pfet = table(Device::Pfet, "tt", sweep::INPUT_PAIR_LENGTH_UM);
    compare_point(Device::Pfet, &pfet.at(Volt(1.2), Volt(0.9)).unwrap());
    let nfet = table(Device::Nfet, "tt", sweep::INPUT_PAIR_LENGTH_UM);
    compare_point(Device::Nfet, &nfet.at(Volt(0.8), Volt(0.45)).unwrap());
}

#[test]
fn a_stale_copy_fails_the_comparison() {
    // CI compares the untouched pfet table; this compares a tampered copy of another
    let scratch = Scratch::new("stale");
    let committed = scratch.join("committed");
    std::fs::create_dir_all(&committed).unwrap();
    let name = "ron_nfet_01v8_w7_tt";
    let text = std::fs::read_to_string(root().join(format!("tables/{name}.csv"))).unwrap();

    // The on-resistance at 0.25 V raised by a tenth in the copy
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let (vs, ron) = lines[28].split_once(',').unwrap();
    assert_eq!(vs, "0.250");
    lines[28] = format!("{vs},{:.5e}", ron.parse::<f64>().unwrap() * 1.1);
    std::fs::write(
        committed.join(format!("{name}.csv")),
        lines.join("\n") + "\n",
    )
    .unwrap();

    let (fresh, work) = (scratch.join("fresh"), scratch.join("work"));
    let output = common::algorn(&[
        "tables",
        "--only",
        name,
        "--out",
        fresh.to_str().unwrap(),
        "--work",
        work.to_str().unwrap(),
        "--against",
        committed.to_str().unwrap(),
    ]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(
        message.contains("stale") && message.contains(":29:") && message.contains("ron_ohm"),
        "{message}"
    );
}

#[test]
fn unknown_tables_and_missing_models_are_refused() {
    let output = common::algorn(&[
        "tables",
        "--only",
        "pfet_01v8_tt_l0.55",
        "--out",
        "build/none",
    ]);
    assert_eq!(output.status.code(), Some(1));
    assert!(
        String::from_utf8_lossy(&output.stderr).contains("no table is called pfet_01v8_tt_l0.55")
    );

    let output = std::process::Command::new(env!("CARGO_BIN_EXE_algorn"))
        .args([
            "tables",
            "--only",
            "pfet_01v8_tt_l0.50",
            "--out",
            "build/none",
        ])
        .current_dir(root())
        .env("PDK_ROOT", "/nonexistent/nokit")
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1));
    assert!(message.contains("/nonexistent/nokit/sky130A"), "{message}");
    assert!(!root().join("build/none").exists());
}

#[test]
fn the_on_resistance_agrees_with_the_triode_current_of_the_gm_id_table() {
    // VDS / ID at 0.1 V overstates the small-signal resistance by
    // Vov / (Vov - VDS / 2) in the triode region
    let ron = RonTable::load(&root().join("tables/ron_nfet_01v8_w7_tt.csv"))
        .unwrap()
        .at(Volt(0.0))
        .unwrap()
        .0;
    let point = table(Device::Nfet, "tt", sweep::SWITCH_LENGTH_UM)
        .at(Volt(1.8), Volt(0.1))
        .unwrap();
    let large_signal = point.vds.0 / (point.id_w * sweep::FINGER_WIDTH_UM);
    let overdrive = point.vgs.0 - point.vth.0;
    let estimate = large_signal * (overdrive - point.vds.0 / 2.0) / overdrive;
    println!(
        "ron at 0 V source {ron:.2} ohm; VDS/ID {large_signal:.2} ohm, corrected {estimate:.2} ohm"
    );
    assert!((ron / estimate - 1.0).abs() < 0.05);
}
