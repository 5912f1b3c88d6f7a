// Matched rows of the amplifier cells

use std::collections::BTreeMap;

use super::amplifier::Kind;

/// Letter of a dummy finger in a pattern.
pub const DUMMY: char = 'd';

/// Letter of a well break in a pattern.
pub const BREAK: char = '|';

/// One row of fingers: its pattern, one letter a finger, and the device
/// each letter stands for.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowPlan {
    pub cell: &'static str,
    pub name: &'static str,
    pub kind: Kind,
    pub pattern: String,
    pub letters: Vec<(char, &'static str)>,
}

impl RowPlan {
    pub fn dummies(&self) -> u32 {
        self.slots().filter(|&letter| letter == DUMMY).count() as u32
    }

    /// Letters of the pattern in order, breaks left out.
    pub fn slots(&self) -> impl Iterator<Item = char> + '_ {
        self.pattern
            .split_whitespace()
            .filter_map(|token| token.chars().next())
            .filter(|&letter| letter != BREAK)
    }

    pub fn device(&self, letter: char) -> Option<&'static str> {
        self.letters
            .iter()
            .find(|(candidate, _)| *candidate == letter)
            .map(|(_, device)| *device)
    }
}

/// How a row is made up: pairs to be matched about its centre, and single
/// devices in its middle.
struct Layout {
    cell: &'static str,
    name: &'static str,
    kind: Kind,
    pairs: &'static [(&'static str, &'static str)],
    singles: &'static [&'static str],
}

const SPREAD: &[Layout] = &[
    Layout {
        cell: "if_ota",
        name: "mirror",
        kind: Kind::Pfet,
        pairs: &[("xtp", "xtn"), ("xop", "xon")],
        singles: &["xpb", "xpcm"],
    },
    Layout {
        cell: "if_ota",
        name: "loads",
        kind: Kind::Nfet,
        pairs: &[("xlp", "xln"), ("xsp", "xsn")],
        singles: &["xnb", "xnp"],
    },
    Layout {
        cell: "if_ota",
        name: "drivers",
        kind: Kind::Nfet,
        pairs: &[("xdp", "xdn")],
        singles: &[],
    },
    Layout {
        cell: "if_cmfb",
        name: "error",
        kind: Kind::Nfet,
        pairs: &[("xes", "xer")],
        singles: &["xeb", "xet"],
    },
    Layout {
        cell: "if_cmfb",
        name: "mirror",
        kind: Kind::Pfet,
        pairs: &[("xmd", "xmo")],
        singles: &[],
    },
];

/// Sides of the input pair, drawn in two rows of two wells each.
pub const PAIR: (&str, &str) = ("xip", "xin");

/// Every matched row of `if_ota` and `if_cmfb` from the fingers of each
/// transistor.
pub fn amplifier_rows(fingers: &BTreeMap<String, u32>) -> Result<Vec<RowPlan>, String> {
    let count = |name: &str| {
        fingers
            .get(name)
            .copied()
            .filter(|&count| count > 0)
            .ok_or_else(|| format!("{name} has no fingers"))
    };
    let mut rows = Vec::new();
    for layout in SPREAD {
        let mut names = Vec::new();
        for (first, second) in layout.pairs {
            names.push(*first);
            names.push(*second);
        }
        names.extend(layout.singles);
        let letters: Vec<(char, &'static str)> = names
            .iter()
            .zip('A'..='Z')
            .map(|(name, letter)| (letter, *name))
            .collect();
        let letter = |name: &str| {
            letters
                .iter()
                .find(|(_, device)| *device == name)
                .map(|(letter, _)| *letter)
                .expect("every device has a letter")
        };

        // Half of each pair on either side, odd leftovers in the middle
        let mut half = Vec::new();
        let mut middle = Vec::new();
        for (first, second) in layout.pairs {
            let (a, b) = (count(first)?, count(second)?);
            if a != b {
                return Err(format!("{first} has {a} fingers and {second} has {b}"));
            }
            for index in 0..a / 2 {
                let order = if index % 2 == 0 {
                    [first, second]
                } else {
                    [second, first]
                };
                half.extend(order.map(|name| letter(name)));
            }
            if a % 2 == 1 {
                middle.push(letter(first));
                middle.push(letter(second));
            }
        }
        let mut singles = Vec::new();
        for name in layout.singles {
            let fingers = count(name)?;
            for _ in 0..fingers / 2 {
                half.push(letter(name));
            }
            if fingers % 2 == 1 {
                singles.push(letter(name));
            }
        }

        // Singles around the odd pairs, so those sit nearest the centre
        let split = singles.len() / 2;
        let centre: Vec<char> = singles[..split]
            .iter()
            .chain(&middle)
            .chain(&singles[split..])
            .copied()
            .collect();
        let mut slots = vec![DUMMY];
        slots.extend(&half);
        slots.extend(&centre);
        slots.extend(half.iter().rev());
        slots.push(DUMMY);
        rows.push(RowPlan {
            cell: layout.cell,
            name: layout.name,
            kind: layout.kind,
            pattern: join(&slots),
            letters,
        });
    }

    // Input pair: a side's fingers split evenly over its two wells
    let (first, second) = PAIR;
    let (a, b) = (count(first)?, count(second)?);
    if a != b || a % 2 == 1 {
        return Err(format!(
            "the input pair needs an even count a side, not {a} and {b}"
        ));
    }
    let well = |letter: char| vec![letter; a as usize / 2];
    for (name, left, right) in [("pair_top", 'A', 'B'), ("pair_bottom", 'B', 'A')] {
        let mut pattern = String::from("d ");
        pattern += &join(&well(left));
        pattern += " | ";
        pattern += &join(&well(right));
        pattern += " d";
        rows.push(RowPlan {
            cell: "if_ota",
            name,
            kind: Kind::Pfet,
            pattern,
            letters: vec![('A', first), ('B', second)],
        });
    }
    Ok(rows)
}

/// Dummy fingers of every row of one amplifier.
pub fn dummies(rows: &[RowPlan]) -> u32 {
    rows.iter().map(RowPlan::dummies).sum()
}

fn join(letters: &[char]) -> String {
    letters
        .iter()
        .map(char::to_string)
        .collect::<Vec<_>>()
        .join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fingers(changes: &[(&str, u32)]) -> BTreeMap<String, u32> {
        let mut fingers: BTreeMap<String, u32> = [
            ("xnb", 1),
            ("xnp", 1),
            ("xpb", 1),
            ("xpcm", 1),
            ("xtp", 4),
            ("xtn", 4),
            ("xip", 4),
            ("xin", 4),
            ("xlp", 2),
            ("xln", 2),
            ("xsp", 2),
            ("xsn", 2),
            ("xdp", 2),
            ("xdn", 2),
            ("xop", 2),
            ("xon", 2),
            ("xeb", 1),
            ("xet", 1),
            ("xes", 1),
            ("xer", 1),
            ("xmd", 1),
            ("xmo", 1),
        ]
        .iter()
        .map(|(name, count)| (name.to_string(), *count))
        .collect();
        for (name, count) in changes {
            fingers.insert(name.to_string(), *count);
        }
        fingers
    }

    fn row<'a>(rows: &'a [RowPlan], cell: &str, name: &str) -> &'a RowPlan {
        rows.iter()
            .find(|row| row.cell == cell && row.name == name)
            .expect("row")
    }

    /// Mean slot of a letter, in pitches from the row's first slot.
    fn centroid(row: &RowPlan, letter: char) -> f64 {
        let places: Vec<f64> = row
            .slots()
            .enumerate()
            .filter(|(_, slot)| *slot == letter)
            .map(|(index, _)| index as f64)
            .collect();
        places.iter().sum::<f64>() / places.len() as f64
    }

    #[test]
    fn patterns_of_todays_sizing() {
        let rows = amplifier_rows(&fingers(&[])).unwrap();
        for row in &rows {
            println!("{} {}: {}", row.cell, row.name, row.pattern);
        }
        assert_eq!(
            row(&rows, "if_ota", "mirror").pattern,
            "d A B B A C D E F D C A B B A d"
        );
        assert_eq!(row(&rows, "if_ota", "pair_top").pattern, "d A A | B B d");
        assert_eq!(row(&rows, "if_ota", "pair_bottom").pattern, "d B B | A A d");
        assert_eq!(row(&rows, "if_ota", "drivers").pattern, "d A B B A d");
        assert_eq!(row(&rows, "if_cmfb", "error").pattern, "d C A B D d");
        assert_eq!(dummies(&rows), 14);
    }

    #[test]
    fn matched_devices_centre_on_the_row() {
        let rows =
            amplifier_rows(&fingers(&[("xtp", 6), ("xtn", 6), ("xdp", 4), ("xdn", 4)])).unwrap();
        for row in rows.iter().filter(|row| !row.name.starts_with("pair")) {
            let centre = (row.slots().count() - 1) as f64 / 2.0;
            for (letter, device) in &row.letters {
                let fingers = row.slots().filter(|slot| slot == letter).count();
                let at = centroid(row, *letter);
                println!("{} {device}: {fingers} fingers about {at}", row.name);
                if fingers % 2 == 0 {
                    assert_eq!(at, centre, "{} {device}", row.name);
                }
            }
        }
    }

    #[test]
    fn every_finger_is_placed_once() {
        let sizes = fingers(&[("xsp", 3), ("xsn", 3), ("xpcm", 2)]);
        let rows = amplifier_rows(&sizes).unwrap();
        for (name, count) in &sizes {
            let placed: usize = rows
                .iter()
                .map(|row| {
                    row.letters
                        .iter()
                        .filter(|(_, device)| device == name)
                        .map(|(letter, _)| row.slots().filter(|slot| slot == letter).count())
                        .sum::<usize>()
                })
                .sum();
            assert_eq!(placed, *count as usize, "{name}");
        }
    }

    #[test]
    fn odd_pair_sits_beside_the_centre() {
        let rows = amplifier_rows(&fingers(&[])).unwrap();
        let error = row(&rows, "if_cmfb", "error");
        let centre = (error.slots().count() - 1) as f64 / 2.0;
        let sense = centroid(error, 'A');
        let reference = centroid(error, 'B');
        println!("error pair at {sense} and {reference} about {centre}");
        assert_eq!((sense - centre).abs(), 0.5);
        assert_eq!(sense + reference, 2.0 * centre);
    }

    #[test]
    fn uneven_or_missing_fingers_are_refused() {
        for (changes, expected) in [
            (vec![("xip", 5), ("xin", 5)], "even count"),
            (vec![("xip", 4), ("xin", 6)], "even count"),
            (vec![("xtp", 4), ("xtn", 5)], "xtp has 4"),
            (vec![("xtn", 4), ("xtp", 5)], "xtp has 5"),
            (vec![("xdn", 0)], "xdn has no fingers"),
        ] {
            let error = amplifier_rows(&fingers(&changes)).unwrap_err();
            println!("{changes:?}: {error}");
            assert!(error.contains(expected), "{error}");
        }
        let mut missing = fingers(&[]);
        missing.remove("xmo");
        assert!(amplifier_rows(&missing).unwrap_err().contains("xmo"));
    }
}
