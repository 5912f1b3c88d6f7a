// Gate resistors in extracted netlists

use std::process::ExitCode;

use algorn::layout::row::gate_resistance;

/// Subcircuits whose transistors are drawn by the row generator.
const CELLS: [&str; 2] = ["if_ota", "if_cmfb"];

/// Width or length of a transistor line in nm, from its value in um.
fn size(words: &[&str], name: &str) -> Result<i64, String> {
    let text = words
        .iter()
        .find_map(|word| word.strip_prefix(&format!("{name}=")))
        .ok_or_else(|| format!("no {name} in {:?}", words.join(" ")))?;
    let microns: f64 = text
        .parse()
        .map_err(|_| format!("unreadable {name} in {:?}", words.join(" ")))?;
    Ok((microns * 1e3).round() as i64)
}

/// The netlist with a resistor in series with every gate on one of `nets`, sized for a gate
/// contacted at one end or at both, and the count of resistors added.
fn add_resistors(
    netlist: &str,
    nets: &[String],
    both_ends: bool,
) -> Result<(String, usize), String> {
    let mut out = String::new();
    let mut cell: Option<String> = None;
    let mut count = 0;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&".subckt") => cell = words.get(1).map(|name| name.to_string()),
            Some(&".ends") => cell = None,
            _ => {}
        }
        let drawn = cell.as_deref().is_some_and(|name| CELLS.contains(&name));
        let transistor = words
            .first()
            .is_some_and(|word| word.starts_with(['X', 'x']))
            && line.contains("fet_01v8");
        if drawn && transistor {
            if words.len() < 8 {
                return Err(format!("unreadable transistor line {line:?}"));
            }
            let (gate, source) = (words[2], words[3]);
            if nets.iter().any(|net| net == gate) && gate != source {
                count += 1;
                let resistance = gate_resistance(size(&words, "w")?, size(&words, "l")?, both_ends);
                let inner = format!("{gate}_gate{count}");
                let mut moved: Vec<&str> = words.clone();
                moved[2] = &inner;
                out.push_str(&moved.join(" "));
                out.push('\n');
                out.push_str(&format!("Rgate{count} {gate} {inner} {resistance:.1}\n"));
                continue;
            }
        }
        out.push_str(line);
        out.push('\n');
    }
    if count == 0 {
        return Err(format!(
            "no gate on {} in {}",
            nets.join(" "),
            CELLS.join(" or ")
        ));
    }
    Ok((out, count))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let usage = "usage: gate_resistors one|both IN OUT NET...";
    let (ends, input, output, nets) = match args.as_slice() {
        [ends, input, output, nets @ ..] if !nets.is_empty() => (ends, input, output, nets),
        _ => {
            eprintln!("{usage}");
            return ExitCode::from(2);
        }
    };
    let both_ends = match ends.as_str() {
        "one" => false,
        "both" => true,
        _ => {
            eprintln!("{usage}");
            return ExitCode::from(2);
        }
    };
    let result = std::fs::read_to_string(input)
        .map_err(|error| format!("{input}: {error}"))
        .and_then(|text| add_resistors(&text, nets, both_ends))
        .and_then(|(text, count)| {
            std::fs::write(output, text).map_err(|error| format!("{output}: {error}"))?;
            Ok(count)
        });
    match result {
        Ok(count) => {
            println!("{output}: {count} gate resistors on {}", nets.join(" "));
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("gate_resistors: {error}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = ".subckt if_ota in_p d1_p vss\n\
        X0 d1_p in_p src_p src_p sky130_fd_pr__pfet_01v8 ad=1 w=59.02 l=0.5\n\
        X1 d1_p d1_p vss vss sky130_fd_pr__nfet_01v8 w=37.75 l=0.5\n\
        .ends\n\
        .subckt other in_p\n\
        X0 a in_p b b sky130_fd_pr__pfet_01v8 w=59.02 l=0.5\n\
        .ends\n";

    #[test]
    fn resistor_goes_in_series_with_the_named_gates() {
        println!("adding gate resistors to a written netlist");
        let nets = vec!["in_p".to_string(), "d1_p".to_string()];
        let (text, count) = add_resistors(NETLIST, &nets, true).unwrap();
        println!("{text}");
        assert_eq!(count, 2);
        assert!(text.contains("X0 d1_p in_p_gate1 src_p src_p"));
        assert!(text.contains("Rgate1 in_p in_p_gate1 569.2"));
        assert!(text.contains("Rgate2 d1_p d1_p_gate2 398.4"));
        assert!(
            text.contains("X0 a in_p b b"),
            "a cell the rows do not draw is left alone"
        );
    }

    #[test]
    fn garbled_or_absent_gates_fail() {
        println!("a garbled width, a short line and no named gate");
        let nets = vec!["in_p".to_string()];
        let garbled = NETLIST.replace("w=59.02", "w=wide");
        assert!(add_resistors(&garbled, &nets, true).is_err());
        let short = ".subckt if_ota a\nX0 a in_p sky130_fd_pr__pfet_01v8\n.ends\n";
        assert!(add_resistors(short, &nets, true).is_err());
        assert!(add_resistors(NETLIST, &["nothing".to_string()], true).is_err());
    }
}
