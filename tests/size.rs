// algorn size from the command line

mod common;

use std::path::Path;

use algorn::sizer::{self, Kit};
use algorn::sizing::Sizing;
use algorn::spec::Spec;
use common::{algorn, root, Scratch};

fn stderr(output: &std::process::Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn slice_spec_is_sized_and_written() {
    let scratch = Scratch::new("size");
    let dir = scratch.join("out");
    let started = std::time::Instant::now();
    let output = algorn(&[
        "size",
        "--spec",
        "specs/if_slice.toml",
        "--out",
        dir.to_str().unwrap(),
    ]);
    let elapsed = started.elapsed();
    assert!(output.status.success(), "{}", stderr(&output));
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{printed}");
    println!("sized in {:.3} s", elapsed.as_secs_f64());

    // Print what it read, every row and the slice's count
    assert!(printed.contains("reading specs/if_slice.toml"));
    assert!(printed.contains("signoff/iq_slice.limits.toml"));
    for row in [
        "gain",
        "bandwidth",
        "iip3",
        "phase_margin",
        "cm_error",
        "ota_current",
    ] {
        assert!(printed.contains(&format!("\n  {row} ")), "no row {row}");
    }
    assert!(printed.contains("Slice: "));
    let sizing = Sizing::load(&dir.join("sizing.toml")).unwrap();
    assert_eq!(sizing.prediction.len(), 3);
}

/// The committed sizing is the one the sizer writes from the slice's spec,
/// so the golden views are emitted from the current sizing.
#[test]
fn committed_sizing_is_current() {
    let spec_path = Path::new("specs/if_slice.toml");
    let spec = Spec::load(&root().join(spec_path)).unwrap();
    let kit = Kit::load(
        &root().join("signoff/iq_slice.limits.toml"),
        &root().join("tables"),
    )
    .unwrap();
    let sized = sizer::size(&spec, spec_path, &kit).unwrap();
    let written = sizer::sizing(&sized).to_text();
    let committed = std::fs::read_to_string(root().join("tests/cases/sizing.toml")).unwrap();
    if written != committed {
        let first = written
            .lines()
            .zip(committed.lines())
            .position(|(ours, theirs)| ours != theirs)
            .unwrap_or(0);
        panic!(
            "tests/cases/sizing.toml is stale from line {}: regenerate it with \
             algorn size --spec specs/if_slice.toml --out tests/cases\n  now: {}\n  committed: {}",
            first + 1,
            written.lines().nth(first).unwrap_or(""),
            committed.lines().nth(first).unwrap_or("")
        );
    }
}

#[test]
fn refused_spec_exits_with_two_and_writes_nothing() {
    let scratch = Scratch::new("size_refused");
    let dir = scratch.join("out");
    let spec = scratch.join("spec.toml");
    let text = std::fs::read_to_string(root().join("specs/if_slice.toml")).unwrap();
    std::fs::write(&spec, text.replace("duty = 0.25", "duty = 0.3")).unwrap();
    let output = algorn(&[
        "size",
        "--spec",
        spec.to_str().unwrap(),
        "--out",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2), "{}", stderr(&output));
    assert!(stderr(&output).contains("slice.duty"));
    assert!(!dir.exists());
}

#[test]
fn missing_tables_fail_and_write_nothing() {
    let scratch = Scratch::new("size_tables");
    let dir = scratch.join("out");
    let output = algorn(&[
        "size",
        "--spec",
        "specs/if_slice.toml",
        "--tables",
        scratch.join("no_tables").to_str().unwrap(),
        "--out",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    assert!(stderr(&output).contains("no_tables"), "{}", stderr(&output));
    assert!(!dir.exists());
}

// Size a changed copy of the slice's spec
fn size_with(change: impl Fn(&mut Spec)) -> Result<sizer::Sized, sizer::SizeError> {
    let spec_path = Path::new("specs/if_slice.toml");
    let mut spec = Spec::load(&root().join(spec_path)).unwrap();
    change(&mut spec);
    let kit = Kit::load(
        &root().join("signoff/iq_slice.limits.toml"),
        &root().join("tables"),
    )
    .unwrap();
    sizer::size(&spec, spec_path, &kit)
}

// The refused row of a result, or a panic naming what was accepted
fn refused_row(result: Result<sizer::Sized, sizer::SizeError>) -> &'static str {
    match result {
        Err(sizer::SizeError::Row { row, message }) => {
            println!("refused: {row}: {message}");
            row
        }
        Err(other) => panic!("not a refusal: {other}"),
        Ok(_) => panic!("accepted"),
    }
}

#[test]
fn switch_target_is_taken_at_the_largest_finger_count() {
    // The least on-resistance 64 fingers reach, then just under and over it
    let sized = size_with(|_| {}).unwrap();
    let finger = sized.switch.size.finger_width_nm;
    let most = algorn::sizing::SwitchSize {
        finger_width_nm: finger,
        length_nm: sized.switch.size.length_nm,
        fingers: algorn::sizing::MAX_FINGERS,
    };
    let scale = sized.switch.size.total_width_nm() as f64 / most.total_width_nm() as f64;
    let overhead = sizer::switch::overhead_ohms(&most);
    let worst = sized
        .switch
        .ron
        .iter()
        .map(|(_, ohms)| (ohms - sized.switch.overhead) * scale + overhead)
        .fold(0.0, f64::max);
    println!("64 fingers of {finger} nm reach {worst:.4} ohm at the worst corner");
    let row = refused_row(size_with(|spec| spec.targets.switch_ron.0 = worst - 1e-3));
    assert_eq!(row, "targets.switch_ron");
    let accepted = size_with(|spec| spec.targets.switch_ron.0 = worst + 1e-3);
    match accepted {
        Ok(sized) => assert_eq!(sized.switch.size.fingers, algorn::sizing::MAX_FINGERS),
        // A switch this wide may still miss another row, but not the switch's
        Err(sizer::SizeError::Row { row, .. }) => assert_ne!(row, "targets.switch_ron"),
        Err(other) => panic!("{other}"),
    }
}

#[test]
fn mixer_pole_target_is_taken_at_one_capacitor_unit() {
    // A target just above the pole of the sized capacitor takes a unit off
    let sized = size_with(|_| {}).unwrap();
    let units = sized.capacitors.units;
    let corner = &sized.capacitors.corner;
    let pole = sized
        .capacitors
        .at
        .iter()
        .find(|kernel| &kernel.corner == corner)
        .unwrap()
        .pole;
    let fewer = size_with(|spec| spec.targets.mixer_pole.0 = pole * 1.0001).unwrap();
    println!(
        "{units} units at {:.2} MHz; {} units for a target just above",
        pole / 1e6,
        fewer.capacitors.units
    );
    assert_eq!(fewer.capacitors.units, units - 1);
    let row = refused_row(size_with(|spec| spec.targets.mixer_pole.0 = 1e12));
    assert_eq!(row, "targets.mixer_pole");
}

#[test]
fn loop_gain_target_is_taken_at_the_least_corner() {
    let sized = size_with(|_| {}).unwrap();
    let least = sizer::amplifier::least(&sized.amplifier.predictions, "gain_1mhz_db").unwrap();
    println!("least loop gain at 1 MHz {least:.3} dB");
    assert!(size_with(|spec| spec.targets.loop_gain_1mhz.0 = least - 0.01).is_ok());
    let row = refused_row(size_with(|spec| {
        spec.targets.loop_gain_1mhz.0 = least + 0.01
    }));
    assert_eq!(row, "targets.loop_gain_1mhz");
}

#[test]
fn amplifier_finger_budget_is_taken_at_the_plan_count() {
    let sized = size_with(|_| {}).unwrap();
    let fingers = sized.amplifier.fingers();
    println!("one amplifier holds {fingers} fingers");
    assert!(size_with(|spec| spec.budget.amplifier_fingers = fingers).is_ok());
    let smaller = size_with(|spec| spec.budget.amplifier_fingers = fingers - 1);
    match smaller {
        Ok(sized) => assert!(sized.amplifier.fingers() < fingers),
        Err(error) => assert_eq!(refused_row(Err(error)), "budget.amplifier_fingers"),
    }
    let row = refused_row(size_with(|spec| spec.budget.amplifier_fingers = 20));
    assert_eq!(row, "budget.amplifier_fingers");
}

#[test]
fn slice_finger_budget_is_taken_at_the_slice_count() {
    let sized = size_with(|_| {}).unwrap();
    let slice = sized.slice_fingers;
    println!("the slice holds {slice} fingers");
    assert!(size_with(|spec| spec.budget.slice_fingers = slice).is_ok());
    let row = refused_row(size_with(|spec| spec.budget.slice_fingers = slice - 1));
    assert_eq!(row, "budget.slice_fingers");
}

#[test]
fn matched_pairs_take_even_fingers() {
    let sized = size_with(|_| {}).unwrap();
    let devices = &sized.amplifier.devices;
    let fingers = |name: &str| {
        devices
            .iter()
            .find(|device| device.name == name)
            .map(|device| (device.fingers, device.finger))
            .unwrap()
    };

    // Check each OTA pair for equal, even sides
    for (first, second) in [
        ("xip", "xin"),
        ("xtp", "xtn"),
        ("xop", "xon"),
        ("xdp", "xdn"),
        ("xlp", "xln"),
        ("xsp", "xsn"),
    ] {
        let (count, width) = fingers(first);
        println!("{first}/{second}: {count} fingers of {width} um a side");
        assert_eq!(fingers(second), (count, width), "{first}/{second}");
        assert!(count >= 2 && count % 2 == 0, "{first} has {count} fingers");
    }

    // Check the error pair, which stays at one finger
    assert_eq!(fingers("xes").0, 1);
    assert_eq!(fingers("xer").0, 1);
}

#[test]
fn no_finger_is_wider_than_the_plan() {
    let sized = size_with(|_| {}).unwrap();
    let design = &sized.amplifier;
    let (unit, widest) = design.plan;
    println!(
        "plan ({unit}, {widest}), widest drawn {:?}",
        design.widest_finger()
    );
    for device in &design.devices {
        println!(
            "{}: {} fingers of {} um against {widest} um",
            device.name, device.fingers, device.finger
        );
        assert!(
            device.finger <= widest,
            "{} has {} um fingers in the plan ({unit}, {widest})",
            device.name,
            device.finger
        );
    }
    assert!(design.widest_finger().0 <= widest);
}

#[test]
fn dummies_follow_the_drawn_rows() {
    let sized = size_with(|_| {}).unwrap();
    let design = &sized.amplifier;
    let fingers = design
        .devices
        .iter()
        .map(|device| (device.name.clone(), device.fingers))
        .collect();
    let rows = algorn::cells::rows::amplifier_rows(&fingers).unwrap();
    let drawn = algorn::cells::rows::dummies(&rows);
    let devices: u32 = design.devices.iter().map(|device| device.fingers).sum();
    println!(
        "{} rows with {drawn} dummies, {devices} device fingers, {} in all",
        rows.len(),
        design.fingers()
    );
    assert_eq!(design.dummies, drawn);
    assert_eq!(design.fingers(), devices + drawn);
    assert_eq!(
        sized.slice_fingers,
        8 * sized.switch.size.fingers + 2 * design.fingers()
    );
}

#[test]
fn binding_row_past_its_prediction_is_refused_by_name() {
    // The predicted current of both amplifiers against a limit just under it
    let sized = size_with(|_| {}).unwrap();
    let current = sized
        .rows
        .iter()
        .find(|row| row.name == "ota_current")
        .unwrap()
        .values
        .iter()
        .map(|(_, value)| *value)
        .fold(0.0, f64::max);
    let set = |limit: f64| {
        move |spec: &mut Spec| {
            let row = spec
                .rows
                .iter_mut()
                .find(|row| row.name() == "ota_current")
                .unwrap();
            row.max = Some(limit);
        }
    };
    assert!(size_with(set(current + 1e-3)).is_ok());
    assert_eq!(refused_row(size_with(set(current - 1e-3))), "ota_current");
}

#[test]
fn stretch_row_past_its_prediction_is_printed_not_refused() {
    let sized = size_with(|_| {}).unwrap();
    let noise = sized
        .rows
        .iter()
        .find(|row| row.name == "noise_figure")
        .unwrap();
    println!("noise figure {:?} against {}", noise.values, noise.limit);
    assert!(!noise.holds && noise.stretch);
}
