// SPICE emitter

use std::fmt::Write;

use crate::netlist::{Device, Net, Subckt};

/// A `.subckt` deck for `subckt`, with a title line naming the spec it came from.
pub fn deck(subckt: &Subckt, spec_path: &str) -> String {
    let mut text = String::new();

    // Write title and header
    writeln!(
        text,
        "* {}, written by algorn emit from {spec_path}",
        subckt.name
    )
    .unwrap();
    text.push('\n');
    let ports: Vec<&str> = subckt.ports.iter().map(|port| port.name()).collect();
    writeln!(text, ".subckt {} {}", subckt.name, ports.join(" ")).unwrap();

    // Write devices
    for device in &subckt.devices {
        match device {
            // Prefix every instance with x, because the kit wraps its models in
            // subcircuits. The kit scales mismatch by mult alone, so mult
            // repeats m and the fingers average as the extracted ones do.
            Device::Mosfet(mosfet) => writeln!(
                text,
                "x{} {} {} {} {} {} w={} l={} mult={} m={}",
                mosfet.name,
                mosfet.drain,
                mosfet.gate,
                mosfet.source,
                mosfet.body,
                mosfet.model,
                microns(mosfet.width_nm),
                microns(mosfet.length_nm),
                mosfet.multiplier,
                mosfet.multiplier
            )
            .unwrap(),
            Device::Passive(passive) => {
                let body = passive
                    .body
                    .as_ref()
                    .map(|net| format!(" {net}"))
                    .unwrap_or_default();
                writeln!(
                    text,
                    "x{} {} {}{body} {} w={} l={} mult={} m={}",
                    passive.name,
                    passive.plus,
                    passive.minus,
                    passive.model,
                    microns(passive.width_nm),
                    microns(passive.length_nm),
                    passive.units,
                    passive.units
                )
                .unwrap()
            }
            Device::Instance(instance) => {
                let nets: Vec<&str> = instance.nets.iter().map(Net::name).collect();
                writeln!(
                    text,
                    "x{} {} {}",
                    instance.name,
                    nets.join(" "),
                    instance.cell
                )
                .unwrap()
            }
        }
    }

    text.push_str(".ends\n");
    text
}

/// Nanometres as the shortest exact decimal in microns (7000 as "7", 150 as "0.15").
pub fn microns(nanometres: i64) -> String {
    let sign = if nanometres < 0 { "-" } else { "" };
    let whole = nanometres.unsigned_abs() / 1000;
    let fraction = nanometres.unsigned_abs() % 1000;
    if fraction == 0 {
        return format!("{sign}{whole}");
    }
    let fraction = format!("{fraction:03}");
    format!("{sign}{whole}.{}", fraction.trim_end_matches('0'))
}

#[cfg(test)]
mod tests {
    use super::microns;

    #[test]
    fn microns_are_exact_and_short() {
        let cases = [
            (7000, "7"),
            (150, "0.15"),
            (420, "0.42"),
            (7005, "7.005"),
            (5, "0.005"),
            (0, "0"),
            (-150, "-0.15"),
            (12_340, "12.34"),
        ];
        for (nanometres, text) in cases {
            assert_eq!(microns(nanometres), text);
        }
    }
}
