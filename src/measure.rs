// Measurements on simulated figures

use std::fmt;

use crate::units::Hertz;

#[derive(Debug, Clone, PartialEq)]
pub enum MeasureError {
    /// Fewer than two tones, or none above zero gain.
    TooFewTones,
    /// Frequencies not strictly rising, or a gain that is not positive and finite.
    BadTone {
        index: usize,
        frequency: Hertz,
        gain: f64,
    },
    /// The first tone is already 3 dB down, so no tone brackets the crossing.
    BelowAtFirstTone { frequency: Hertz },
    /// No tone falls 3 dB below the reference.
    NoCrossing { highest: Hertz },
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MeasureError::TooFewTones => write!(f, "a crossing needs at least two tones"),
            MeasureError::BadTone {
                index,
                frequency,
                gain,
            } => write!(
                f,
                "tone {index} at {frequency} with gain {gain} is out of order or not a positive gain"
            ),
            MeasureError::BelowAtFirstTone { frequency } => write!(
                f,
                "the first tone at {frequency} is already 3 dB down, so no tone brackets the crossing"
            ),
            MeasureError::NoCrossing { highest } => {
                write!(f, "no tone up to {highest} falls 3 dB below the reference")
            }
        }
    }
}

impl std::error::Error for MeasureError {}

/// The lowest frequency at which `gain` falls 3 dB (half power) below `reference`.
///
/// The crossing is interpolated linearly in decibels between the two tones
/// that bracket it. Tones must rise strictly in frequency.
pub fn half_power_crossing(tones: &[(Hertz, f64)], reference: f64) -> Result<Hertz, MeasureError> {
    if tones.len() < 2 || !(reference > 0.0 && reference.is_finite()) {
        return Err(MeasureError::TooFewTones);
    }
    for (index, &(frequency, gain)) in tones.iter().enumerate() {
        let rising = index == 0 || frequency.0 > tones[index - 1].0 .0;
        let usable = rising && gain > 0.0 && gain.is_finite() && frequency.0.is_finite();
        if !usable {
            return Err(MeasureError::BadTone {
                index,
                frequency,
                gain,
            });
        }
    }

    // Work in decibels below the reference
    let target = -10.0 * 2f64.log10();
    let level = |gain: f64| 20.0 * (gain / reference).log10();
    if level(tones[0].1) < target {
        return Err(MeasureError::BelowAtFirstTone {
            frequency: tones[0].0,
        });
    }

    let Some(index) = tones.iter().position(|&(_, gain)| level(gain) < target) else {
        return Err(MeasureError::NoCrossing {
            highest: tones[tones.len() - 1].0,
        });
    };
    let (low_frequency, low_gain) = tones[index - 1];
    let (high_frequency, high_gain) = tones[index];
    let fraction = (level(low_gain) - target) / (level(low_gain) - level(high_gain));
    Ok(low_frequency + (high_frequency - low_frequency) * fraction)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tones(points: &[(f64, f64)]) -> Vec<(Hertz, f64)> {
        points
            .iter()
            .map(|&(frequency, gain)| (Hertz(frequency), gain))
            .collect()
    }

    #[test]
    fn crossing_is_interpolated_in_decibels() {
        // 0 dB at 10 MHz, -2 dB at 20 MHz, -4 dB at 30 MHz: -3.0103 dB lies
        // 0.50515 of the way from 20 to 30 MHz, at 25.0515 MHz.
        let gain = |decibels: f64| 10f64.powf(decibels / 20.0);
        let list = tones(&[(10e6, gain(0.0)), (20e6, gain(-2.0)), (30e6, gain(-4.0))]);
        let crossing = half_power_crossing(&list, 1.0).unwrap();
        assert!((crossing.0 - 25.0515e6).abs() < 1e3, "{crossing}");

        // Against a reference of 2, every tone is 6 dB lower and the first is already down
        assert!(matches!(
            half_power_crossing(&list, 2.0),
            Err(MeasureError::BelowAtFirstTone { .. })
        ));
    }

    #[test]
    fn the_lowest_crossing_is_taken_not_the_deepest() {
        // A shallow dip that crosses, then a deeper one
        let shallow_first = tones(&[(1e6, 1.0), (2e6, 0.6), (3e6, 1.0), (4e6, 0.3)]);
        let crossing = half_power_crossing(&shallow_first, 1.0).unwrap();
        assert!(crossing.0 > 1e6 && crossing.0 < 2e6, "{crossing}");

        // A dip that stays above 3 dB down, then one that crosses
        let crossing_last = tones(&[(1e6, 1.0), (2e6, 0.8), (3e6, 1.0), (4e6, 0.3)]);
        let crossing = half_power_crossing(&crossing_last, 1.0).unwrap();
        assert!(crossing.0 > 3e6 && crossing.0 < 4e6, "{crossing}");
    }

    #[test]
    fn a_gain_just_above_the_limit_is_no_crossing() {
        let above = tones(&[(1e6, 1.0), (2e6, 0.7072)]);
        let below = tones(&[(1e6, 1.0), (2e6, 0.7070)]);
        assert!(matches!(
            half_power_crossing(&above, 1.0),
            Err(MeasureError::NoCrossing { .. })
        ));
        let crossing = half_power_crossing(&below, 1.0).unwrap();
        assert!(crossing.0 > 1.99e6 && crossing.0 < 2e6, "{crossing}");
    }

    #[test]
    fn bad_lists_are_refused() {
        assert_eq!(
            half_power_crossing(&tones(&[(1e6, 1.0)]), 1.0),
            Err(MeasureError::TooFewTones)
        );
        assert_eq!(
            half_power_crossing(&tones(&[(1e6, 1.0), (2e6, 0.5)]), f64::NAN),
            Err(MeasureError::TooFewTones)
        );
        for bad in [
            [(2e6, 1.0), (1e6, 0.5)],
            [(1e6, 1.0), (1e6, 0.5)],
            [(1e6, 1.0), (2e6, f64::NAN)],
            [(1e6, 1.0), (2e6, -0.5)],
            [(1e6, 0.0), (2e6, 0.5)],
        ] {
            assert!(
                matches!(
                    half_power_crossing(&tones(&bad), 1.0),
                    Err(MeasureError::BadTone { .. })
                ),
                "{bad:?} was taken"
            );
        }
    }
}
