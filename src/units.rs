// Unit quantities

use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};
use std::str::FromStr;

use serde::de::{self, Deserializer, Visitor};
use serde::{Deserialize, Serialize, Serializer};

/// Layout grid of the kit, in nanometres.
pub const GRID_NM: i64 = 5;

/// A quantity that reads and writes with an SI prefix and a unit symbol.
pub trait Quantity: Copy + Sized {
    /// What the quantity is, for messages ("capacitance").
    const KIND: &'static str;
    /// Symbol written after the prefix ("F").
    const SYMBOL: &'static str;
    /// What a reader must give, for messages.
    const EXPECTED: &'static str;

    fn new(value: f64) -> Self;
    fn value(self) -> f64;
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum UnitError {
    /// Not a number with an optional prefix and unit symbol.
    Garbled {
        expected: &'static str,
        given: String,
    },
    /// A well-formed value of another kind.
    WrongUnit {
        expected: &'static str,
        given: String,
        found: &'static str,
    },
    /// A length that is not a whole number of grid steps.
    OffGrid { given: String, grid_nm: i64 },
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            UnitError::Garbled { expected, given } => {
                write!(f, "expected {expected}, got \"{given}\"")
            }
            UnitError::WrongUnit {
                expected,
                given,
                found,
            } => write!(
                f,
                "expected {expected}, got \"{given}\", which is a {found}"
            ),
            UnitError::OffGrid { given, grid_nm } => {
                write!(f, "{given} is off the {grid_nm} nm layout grid")
            }
        }
    }
}

impl std::error::Error for UnitError {}

// SI prefixes
const PREFIXES: [(&str, i32); 9] = [
    ("f", -15),
    ("p", -12),
    ("n", -9),
    ("u", -6),
    ("m", -3),
    ("k", 3),
    ("M", 6),
    ("G", 9),
    ("T", 12),
];

// Unit symbols of every kind, for naming the kind of a wrong value
const SYMBOLS: [(&str, &str); 14] = [
    ("ohm", Ohm::KIND),
    ("Ohm", Ohm::KIND),
    ("Ω", Ohm::KIND),
    ("F", Farad::KIND),
    ("Hz", Hertz::KIND),
    ("V", Volt::KIND),
    ("A", Ampere::KIND),
    ("S", Siemens::KIND),
    ("s", Second::KIND),
    ("dB", Decibel::KIND),
    ("dBm", DecibelMilliwatt::KIND),
    ("deg", Degree::KIND),
    ("%", Percent::KIND),
    ("m", Metre::KIND),
];

fn prefix_exponent(prefix: &str) -> Option<i32> {
    if prefix.is_empty() {
        return Some(0);
    }
    if prefix.eq_ignore_ascii_case("meg") {
        return Some(6);
    }
    PREFIXES
        .iter()
        .find(|(symbol, _)| *symbol == prefix)
        .map(|(_, exponent)| *exponent)
}

// Split a suffix into prefix exponent and unit symbol
fn split_suffix<'a>(suffix: &str, symbols: &[&'a str]) -> Option<(i32, Option<&'a str>)> {
    // Read a lone prefix first, so "1m" is milli as in SPICE, even for metres.
    if let Some(exponent) = prefix_exponent(suffix) {
        return Some((exponent, None));
    }

    for symbol in symbols {
        if let Some(prefix) = suffix.strip_suffix(symbol) {
            if let Some(exponent) = prefix_exponent(prefix) {
                return Some((exponent, Some(symbol)));
            }
        }
    }
    None
}

// Length of the leading number: sign, digits with one point, exponent
fn number_length(text: &str) -> usize {
    let bytes = text.as_bytes();
    let mut end = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        end += 1;
    }

    let mut digits = 0;
    while end < bytes.len() && bytes[end].is_ascii_digit() {
        end += 1;
        digits += 1;
    }
    if end < bytes.len() && bytes[end] == b'.' {
        end += 1;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
            digits += 1;
        }
    }
    if digits == 0 {
        return 0;
    }

    // Take an exponent only when digits follow, so "1e" is left garbled
    if end < bytes.len() && matches!(bytes[end], b'e' | b'E') {
        let mut exponent_end = end + 1;
        if matches!(bytes.get(exponent_end), Some(b'+' | b'-')) {
            exponent_end += 1;
        }
        let start = exponent_end;
        while exponent_end < bytes.len() && bytes[exponent_end].is_ascii_digit() {
            exponent_end += 1;
        }
        if exponent_end > start {
            end = exponent_end;
        }
    }
    end
}

/// Parse a value such as "65p", "65pF", "3meg" or "1.5e3" as quantity `Q`.
pub fn parse<Q: Quantity>(text: &str) -> Result<Q, UnitError> {
    let trimmed = text.trim();
    let garbled = || UnitError::Garbled {
        expected: Q::EXPECTED,
        given: text.to_string(),
    };

    let length = number_length(trimmed);
    if length == 0 {
        return Err(garbled());
    }
    let (number, suffix) = trimmed.split_at(length);

    let Some((prefix, _)) = split_suffix(suffix, &own_symbols::<Q>()) else {
        return Err(foreign_suffix(text, suffix, Q::EXPECTED));
    };

    // Shift the decimal exponent in text, so "65p" rounds once like "65e-12"
    let (mantissa, exponent) = match number.find(['e', 'E']) {
        Some(split) => (&number[..split], number[split + 1..].parse::<i64>()),
        None => (number, Ok(0)),
    };
    let exponent = exponent.map_err(|_| garbled())?;
    let value: f64 = format!("{mantissa}e{}", exponent.saturating_add(i64::from(prefix)))
        .parse()
        .map_err(|_| garbled())?;
    if !value.is_finite() {
        return Err(garbled());
    }
    Ok(Q::new(value))
}

/// Parse a plain number such as "0.25" or "2.5e-1", with no prefix or unit.
///
/// `expected` names the number in messages ("a duty cycle (such as 0.25)").
pub fn parse_number(text: &str, expected: &'static str) -> Result<f64, UnitError> {
    let trimmed = text.trim();
    let garbled = || UnitError::Garbled {
        expected,
        given: text.to_string(),
    };

    let length = number_length(trimmed);
    if length == 0 {
        return Err(garbled());
    }

    let (number, suffix) = trimmed.split_at(length);
    if !suffix.is_empty() {
        return Err(foreign_suffix(text, suffix, expected));
    }

    let value: f64 = number.parse().map_err(|_| garbled())?;
    if !value.is_finite() {
        return Err(garbled());
    }
    Ok(value)
}

// Name the kind of a well-formed value in another unit, or call it garbled
fn foreign_suffix(text: &str, suffix: &str, expected: &'static str) -> UnitError {
    let symbols: Vec<&str> = SYMBOLS.iter().map(|(symbol, _)| *symbol).collect();
    match split_suffix(suffix, &symbols) {
        Some((_, Some(symbol))) => UnitError::WrongUnit {
            expected,
            given: text.to_string(),
            found: SYMBOLS
                .iter()
                .find(|(known, _)| *known == symbol)
                .map_or("different unit", |(_, kind)| kind),
        },
        _ => UnitError::Garbled {
            expected,
            given: text.to_string(),
        },
    }
}

fn own_symbols<Q: Quantity>() -> Vec<&'static str> {
    SYMBOLS
        .iter()
        .filter(|(_, kind)| *kind == Q::KIND)
        .map(|(symbol, _)| *symbol)
        .collect()
}

/// Engineering form of a value: mantissa in [1, 1000) and an SI prefix.
///
/// The mantissa keeps the shortest digits that read back to the same f64.
pub fn engineering(value: f64) -> (String, &'static str) {
    if !value.is_finite() {
        return (value.to_string(), "");
    }

    // Split the shortest scientific form into digits and exponent
    let scientific = format!("{:e}", value.abs());
    let (mantissa, exponent) = scientific
        .split_once('e')
        .expect("scientific form has an exponent");
    let exponent: i32 = exponent.parse().expect("exponent is an integer");
    let digits = mantissa.replace('.', "");
    let sign = if value.is_sign_negative() { "-" } else { "" };

    // Fall back to plain scientific form outside f to T
    let engineering_exponent = exponent.div_euclid(3) * 3;
    let prefix = if engineering_exponent == 0 {
        Some("")
    } else {
        PREFIXES
            .iter()
            .find(|(_, shift)| *shift == engineering_exponent)
            .map(|(symbol, _)| *symbol)
    };
    let Some(prefix) = prefix else {
        return (format!("{sign}{scientific}"), "");
    };

    // Place the point after one to three integer digits
    let integer_digits = (exponent - engineering_exponent + 1) as usize;
    let text = if digits.len() <= integer_digits {
        format!("{sign}{digits:0<integer_digits$}")
    } else {
        let (integer, fraction) = digits.split_at(integer_digits);
        format!("{sign}{integer}.{fraction}")
    };
    (text, prefix)
}

macro_rules! quantity {
    ($(#[$doc:meta])* $name:ident, $kind:literal, $symbol:literal, $expected:literal) => {
        $(#[$doc])*
        #[derive(Debug, Clone, Copy, PartialEq, PartialOrd, Default)]
        pub struct $name(pub f64);

        impl Quantity for $name {
            const KIND: &'static str = $kind;
            const SYMBOL: &'static str = $symbol;
            const EXPECTED: &'static str = $expected;

            fn new(value: f64) -> Self {
                $name(value)
            }

            fn value(self) -> f64 {
                self.0
            }
        }

        impl FromStr for $name {
            type Err = UnitError;

            fn from_str(text: &str) -> Result<Self, UnitError> {
                parse(text)
            }
        }

        impl Add for $name {
            type Output = $name;

            fn add(self, other: $name) -> $name {
                $name(self.0 + other.0)
            }
        }

        impl Sub for $name {
            type Output = $name;

            fn sub(self, other: $name) -> $name {
                $name(self.0 - other.0)
            }
        }

        impl Neg for $name {
            type Output = $name;

            fn neg(self) -> $name {
                $name(-self.0)
            }
        }

        impl Serialize for $name {
            fn serialize<S: Serializer>(&self, serializer: S) -> Result<S::Ok, S::Error> {
                serializer.collect_str(self)
            }
        }

        impl<'de> Deserialize<'de> for $name {
            fn deserialize<D: Deserializer<'de>>(deserializer: D) -> Result<Self, D::Error> {
                deserializer.deserialize_str(QuantityVisitor::<$name>(std::marker::PhantomData))
            }
        }
    };
}

// Scaling and ratios, for every kind but decibels
macro_rules! linear {
    ($($name:ident),*) => {$(
        impl Mul<f64> for $name {
            type Output = $name;

            fn mul(self, factor: f64) -> $name {
                $name(self.0 * factor)
            }
        }

        impl Mul<$name> for f64 {
            type Output = $name;

            fn mul(self, quantity: $name) -> $name {
                $name(self * quantity.0)
            }
        }

        impl Div<f64> for $name {
            type Output = $name;

            fn div(self, divisor: f64) -> $name {
                $name(self.0 / divisor)
            }
        }

        impl Div for $name {
            type Output = f64;

            fn div(self, other: $name) -> f64 {
                self.0 / other.0
            }
        }

        impl std::iter::Sum for $name {
            fn sum<I: Iterator<Item = $name>>(items: I) -> $name {
                $name(items.map(|item| item.0).sum())
            }
        }
    )*};
}

// Display with prefix and symbol
macro_rules! display {
    ($($name:ident),*) => {$(
        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                let (mantissa, prefix) = engineering(self.0);
                write!(f, "{mantissa}{prefix}{}", <$name as Quantity>::SYMBOL)
            }
        }
    )*};
}

// Products of two kinds, both ways round
macro_rules! product {
    ($left:ident * $right:ident = $output:ident) => {
        impl Mul<$right> for $left {
            type Output = $output;

            fn mul(self, other: $right) -> $output {
                $output(self.0 * other.0)
            }
        }

        impl Mul<$left> for $right {
            type Output = $output;

            fn mul(self, other: $left) -> $output {
                $output(self.0 * other.0)
            }
        }

        impl Div<$left> for $output {
            type Output = $right;

            fn div(self, other: $left) -> $right {
                $right(self.0 / other.0)
            }
        }

        impl Div<$right> for $output {
            type Output = $left;

            fn div(self, other: $right) -> $left {
                $left(self.0 / other.0)
            }
        }
    };
}

// Reciprocal pairs, such as 1 / Second = Hertz
macro_rules! reciprocal {
    ($left:ident, $right:ident) => {
        impl Div<$left> for f64 {
            type Output = $right;

            fn div(self, other: $left) -> $right {
                $right(self / other.0)
            }
        }

        impl Div<$right> for f64 {
            type Output = $left;

            fn div(self, other: $right) -> $left {
                $left(self / other.0)
            }
        }

        impl Mul<$right> for $left {
            type Output = f64;

            fn mul(self, other: $right) -> f64 {
                self.0 * other.0
            }
        }

        impl Mul<$left> for $right {
            type Output = f64;

            fn mul(self, other: $left) -> f64 {
                self.0 * other.0
            }
        }
    };
}

quantity!(
    Ohm,
    "resistance",
    "ohm",
    "a resistance (such as 5k or 5kohm)"
);
quantity!(
    /// A capacitance. Like every quantity here, it is its own type, so a
    /// resistance cannot be given where a capacitance is asked for:
    ///
    /// ```compile_fail,E0308
    /// use algorn::units::{Farad, Ohm};
    ///
    /// fn pole_capacitor(capacitance: Farad) -> Farad {
    ///     capacitance
    /// }
    ///
    /// pole_capacitor(Ohm(50.0));
    /// ```
    ///
    /// The same call with a capacitance compiles:
    ///
    /// ```
    /// use algorn::units::{Farad, Ohm, Second};
    ///
    /// fn pole_capacitor(capacitance: Farad) -> Farad {
    ///     capacitance
    /// }
    ///
    /// let tau: Second = Ohm(50.0) * pole_capacitor("65p".parse().unwrap());
    /// assert!((tau.0 - 3.25e-9).abs() < 1e-21);
    /// ```
    Farad,
    "capacitance",
    "F",
    "a capacitance (such as 65p or 65pF)"
);
quantity!(
    Hertz,
    "frequency",
    "Hz",
    "a frequency (such as 200M or 200MHz)"
);
quantity!(Volt, "voltage", "V", "a voltage (such as 250m or 0.25V)");
quantity!(Ampere, "current", "A", "a current (such as 20u or 20uA)");
quantity!(
    Siemens,
    "conductance",
    "S",
    "a conductance (such as 2m or 2mS)"
);
quantity!(Second, "time", "s", "a time (such as 5n or 5ns)");
quantity!(
    Decibel,
    "level in decibels",
    "dB",
    "a level in decibels (such as 10 or 10dB)"
);
quantity!(
    DecibelMilliwatt,
    "power level",
    "dBm",
    "a power level (such as 3 or 3dBm)"
);
quantity!(Degree, "angle", "deg", "an angle (such as 55 or 55deg)");
quantity!(
    Percent,
    "ratio in percent",
    "%",
    "a ratio in percent (such as 20 or 20%)"
);
quantity!(
    /// A device size or layout distance.
    Metre,
    "length",
    "m",
    "a length (such as 7u or 150n)"
);

linear!(Ohm, Farad, Hertz, Volt, Ampere, Siemens, Second, Metre);
display!(Ohm, Farad, Hertz, Volt, Ampere, Siemens, Second);

product!(Ohm * Farad = Second);
product!(Ohm * Ampere = Volt);
product!(Siemens * Volt = Ampere);
reciprocal!(Second, Hertz);
reciprocal!(Ohm, Siemens);

// Display of the logarithmic and angular kinds, without a prefix
macro_rules! plain_display {
    ($($name:ident),*) => {$(
        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                write!(f, "{}{}", self.0, <$name as Quantity>::SYMBOL)
            }
        }
    )*};
}

plain_display!(Decibel, DecibelMilliwatt, Degree, Percent);

impl fmt::Display for Metre {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        // Write whole metres bare, because a lone "m" reads back as milli.
        let (mantissa, prefix) = engineering(self.0);
        if prefix.is_empty() {
            write!(f, "{mantissa}")
        } else {
            write!(f, "{mantissa}{prefix}m")
        }
    }
}

impl Decibel {
    pub fn from_power_ratio(ratio: f64) -> Decibel {
        Decibel(10.0 * ratio.log10())
    }

    pub fn from_voltage_ratio(ratio: f64) -> Decibel {
        Decibel(20.0 * ratio.log10())
    }

    pub fn power_ratio(self) -> f64 {
        10f64.powf(self.0 / 10.0)
    }

    pub fn voltage_ratio(self) -> f64 {
        10f64.powf(self.0 / 20.0)
    }
}

impl Metre {
    pub fn from_nm(nanometres: i64) -> Metre {
        // Round once from the decimal, as a parse of "150n" does
        Metre(
            format!("{nanometres}e-9")
                .parse()
                .expect("an integer in exponent form is a float"),
        )
    }

    /// Whole nanometres, refused off the layout grid.
    pub fn to_nm(self) -> Result<i64, UnitError> {
        let off_grid = || UnitError::OffGrid {
            given: self.to_string(),
            grid_nm: GRID_NM,
        };

        // Allow for the rounding of the decimal read, far below a nanometre
        let nanometres = self.0 * 1e9;
        let whole = nanometres.round();
        if !whole.is_finite() || whole.abs() > 1e15 || (nanometres - whole).abs() > 1e-6 {
            return Err(off_grid());
        }
        let whole = whole as i64;
        if whole % GRID_NM != 0 {
            return Err(off_grid());
        }
        Ok(whole)
    }
}

struct QuantityVisitor<Q>(std::marker::PhantomData<Q>);

impl<Q: Quantity> Visitor<'_> for QuantityVisitor<Q> {
    type Value = Q;

    fn expecting(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} as a string", Q::EXPECTED)
    }

    fn visit_str<E: de::Error>(self, text: &str) -> Result<Q, E> {
        parse(text).map_err(E::custom)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Check one kind: a good value, a wrong suffix, garbled text, round trips
    fn check_kind<Q>(good: &str, value: f64, wrong: &str, wrong_kind: &str)
    where
        Q: Quantity + FromStr<Err = UnitError> + fmt::Display + PartialEq + fmt::Debug,
    {
        let parsed: Q = good.parse().unwrap();
        assert_eq!(parsed.value(), value, "{good} as {}", Q::KIND);

        match wrong.parse::<Q>() {
            Err(UnitError::WrongUnit { found, .. }) => assert_eq!(found, wrong_kind, "{wrong}"),
            other => panic!("{wrong} as {}: {other:?}", Q::KIND),
        }

        for garbled in [
            "6x5p", "", "p", "1e", "nan", "inf", "-", ".", "1.2.3", "5 k", "1e5e3",
        ] {
            assert!(
                matches!(garbled.parse::<Q>(), Err(UnitError::Garbled { .. })),
                "{garbled:?} as {} was not refused as garbled",
                Q::KIND
            );
        }

        // Read, write and read again
        let written = parsed.to_string();
        assert_eq!(
            written.parse::<Q>().unwrap(),
            parsed,
            "{good} written as {written}"
        );

        // Write and read a spread of values
        let mut state: u64 = 0x2545_f491_4f6c_dd1d;
        for _ in 0..2000 {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            let magnitude = 10f64.powf((state % 40_000) as f64 / 1000.0 - 20.0);
            let sample = if state & 1 == 0 {
                magnitude
            } else {
                -magnitude
            };
            let written = Q::new(sample).to_string();
            let read: Q = written.parse().unwrap();
            assert_eq!(read.value(), sample, "{sample:e} written as {written}");
        }
    }

    #[test]
    fn each_kind_reads_writes_and_refuses() {
        check_kind::<Ohm>("5kohm", 5e3, "65pF", "capacitance");
        check_kind::<Farad>("65pF", 65e-12, "5kohm", "resistance");
        check_kind::<Hertz>("200MHz", 200e6, "5ns", "time");
        check_kind::<Volt>("250mV", 0.25, "20uA", "current");
        check_kind::<Ampere>("20uA", 20e-6, "0.25V", "voltage");
        check_kind::<Siemens>("2mS", 2e-3, "2ms", "time");
        check_kind::<Second>("5ns", 5e-9, "5nS", "conductance");
        check_kind::<Decibel>("-3dB", -3.0, "5V", "voltage");
        check_kind::<DecibelMilliwatt>("3dBm", 3.0, "3dB", "level in decibels");
        check_kind::<Decibel>("10dB", 10.0, "10dBm", "power level");
        check_kind::<Degree>("55deg", 55.0, "55%", "ratio in percent");
        check_kind::<Percent>("20%", 20.0, "20deg", "angle");
        check_kind::<Metre>("150nm", 150e-9, "7uF", "capacitance");
    }

    #[test]
    fn prefixes_read_as_written() {
        let cases = [
            ("65p", 65e-12),
            ("5k", 5e3),
            ("200M", 200e6),
            ("1.5", 1.5),
            ("150n", 150e-9),
            ("7u", 7e-6),
            ("3meg", 3e6),
            ("3MEG", 3e6),
            ("3Meg", 3e6),
            ("2m", 2e-3),
            ("1f", 1e-15),
            ("4G", 4e9),
            ("1T", 1e12),
            ("1.5e3", 1.5e3),
            ("2.5E-3k", 2.5),
            (".5", 0.5),
            ("+7", 7.0),
            (" 10 ", 10.0),
        ];
        for (text, value) in cases {
            assert_eq!(text.parse::<Ohm>().unwrap(), Ohm(value), "{text}");
        }
        assert_eq!("3megohm".parse::<Ohm>().unwrap(), Ohm(3e6));
        assert_eq!("3Ω".parse::<Ohm>().unwrap(), Ohm(3.0));
        assert_eq!("5fF".parse::<Farad>().unwrap(), Farad(5e-15));
        assert_eq!("5F".parse::<Farad>().unwrap(), Farad(5.0));
        assert_eq!("7um".parse::<Metre>().unwrap(), Metre(7e-6));
        assert_eq!("1m".parse::<Metre>().unwrap(), Metre(1e-3));
        assert_eq!("1mm".parse::<Metre>().unwrap(), Metre(1e-3));
    }

    #[test]
    fn plain_numbers_take_no_suffix() {
        let expected = "a duty cycle (such as 0.25)";
        assert_eq!(parse_number("0.25", expected), Ok(0.25));
        assert_eq!(parse_number(" 2.5e-1 ", expected), Ok(0.25));
        assert_eq!(parse_number("-1", expected), Ok(-1.0));

        for (text, kind) in [("0.25s", "time"), ("25%", "ratio in percent")] {
            match parse_number(text, expected) {
                Err(UnitError::WrongUnit { found, .. }) => assert_eq!(found, kind),
                other => panic!("{text}: {other:?}"),
            }
        }
        for garbled in ["", "250m", "0.25x", "nan", "1e999", "1.2.3", "quarter"] {
            assert!(
                matches!(
                    parse_number(garbled, expected),
                    Err(UnitError::Garbled { .. })
                ),
                "{garbled:?} was not refused as garbled"
            );
        }
    }

    #[test]
    fn values_write_in_engineering_form() {
        assert_eq!(Farad(65e-12).to_string(), "65pF");
        assert_eq!(Ohm(5e3).to_string(), "5kohm");
        assert_eq!(Hertz(200e6).to_string(), "200MHz");
        assert_eq!(Ohm(8.0).to_string(), "8ohm");
        assert_eq!(Farad(0.0).to_string(), "0F");
        assert_eq!(Volt(-0.25).to_string(), "-250mV");
        assert_eq!(Farad(1e-18).to_string(), "1e-18F");
        assert_eq!(Metre(150e-9).to_string(), "150nm");
        assert_eq!(Metre(7e-6).to_string(), "7um");
        assert_eq!(Metre(1.5).to_string(), "1.5");
        assert_eq!(Decibel(0.91).to_string(), "0.91dB");
    }

    #[test]
    fn errors_name_expected_and_given() {
        let message = "5kohm".parse::<Farad>().unwrap_err().to_string();
        assert!(message.contains("capacitance"), "{message}");
        assert!(message.contains("\"5kohm\""), "{message}");
        assert!(message.contains("resistance"), "{message}");

        let message = "6x5p".parse::<Farad>().unwrap_err().to_string();
        assert!(message.contains("capacitance"), "{message}");
        assert!(message.contains("\"6x5p\""), "{message}");
    }

    #[test]
    fn arithmetic_keeps_kinds() {
        let tau: Second = Ohm(55.0) * Farad(65e-12);
        assert!((tau.0 - 3.575e-9).abs() < 1e-21);

        let pole: Hertz = 1.0 / tau;
        assert!((pole * tau - 1.0).abs() < 1e-12);

        let resistance: Ohm = Volt(0.13) / Ampere(13e-6);
        assert!((resistance.0 - 1e4).abs() < 1e-8);

        let current: Ampere = Siemens(1e-3) * Volt(0.1);
        assert!((current.0 - 1e-4).abs() < 1e-18);
        assert_eq!(1.0 / Siemens(1e-3), Ohm(1e3));

        let gain = Decibel::from_voltage_ratio(4.0) + Decibel(-0.91);
        assert!((gain.0 - 11.131).abs() < 1e-3);
        assert!((Decibel(20.0).voltage_ratio() - 10.0).abs() < 1e-12);
    }

    #[test]
    fn lengths_convert_on_the_grid() {
        let cases = [
            ("7u", 7000),
            ("150n", 150),
            ("0.42u", 420),
            ("7.005u", 7005),
            ("0", 0),
        ];
        for (text, nanometres) in cases {
            assert_eq!(
                text.parse::<Metre>().unwrap().to_nm(),
                Ok(nanometres),
                "{text}"
            );
        }
        for text in ["151n", "152.5n", "0.1n", "7.001u", "1e10"] {
            assert!(
                matches!(
                    text.parse::<Metre>().unwrap().to_nm(),
                    Err(UnitError::OffGrid { .. })
                ),
                "{text} was taken as on grid"
            );
        }
        for nanometres in (0..200_000).step_by(5) {
            let from_text: Metre = format!("{nanometres}n").parse().unwrap();
            assert_eq!(Metre::from_nm(nanometres), from_text);
            assert_eq!(Metre::from_nm(nanometres).to_nm(), Ok(nanometres));
            let written = Metre::from_nm(nanometres).to_string();
            assert_eq!(
                written.parse::<Metre>().unwrap().to_nm(),
                Ok(nanometres),
                "{written}"
            );
        }
    }
}
