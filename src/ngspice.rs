// ngspice runs and the figures they print

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug)]
pub enum SimError {
    /// ngspice could not be started.
    Start { program: String, message: String },
    /// The run folder or deck could not be written.
    Folder { path: PathBuf, message: String },
    /// ngspice ended in an error; the tail of its output is kept.
    Failed { reason: String, tail: String },
    /// A `name = value` line whose value is not a finite number.
    Garbled { line: usize, text: String },
    /// The same figure printed twice.
    Repeated { name: String },
    /// A figure the caller needs was not printed.
    Missing { name: String },
}

impl fmt::Display for SimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SimError::Start { program, message } => {
                write!(f, "cannot start {program}: {message}")
            }
            SimError::Folder { path, message } => {
                write!(f, "{}: cannot write: {message}", path.display())
            }
            SimError::Failed { reason, tail } => write!(f, "ngspice failed ({reason}):\n{tail}"),
            SimError::Garbled { line, text } => {
                write!(f, "output line {line} is not a figure: \"{text}\"")
            }
            SimError::Repeated { name } => write!(f, "the figure {name} was printed twice"),
            SimError::Missing { name } => write!(f, "the run printed no figure {name}"),
        }
    }
}

impl std::error::Error for SimError {}

/// Every `name = value` line of one run.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Figures(BTreeMap<String, f64>);

impl Figures {
    /// Read the figures of a run's output.
    ///
    /// A line that starts with a bare name and " = " is a figure, and its
    /// value must be one finite number. ngspice's own messages have spaces
    /// or colons before any "=", so they are passed over.
    pub fn parse(output: &str) -> Result<Figures, SimError> {
        let mut figures = BTreeMap::new();
        for (index, line) in output.lines().enumerate() {
            let trimmed = line.trim();
            let Some((name, value)) = trimmed
                .split_once(" = ")
                .or_else(|| trimmed.strip_suffix(" =").map(|name| (name, "")))
            else {
                continue;
            };
            let is_name = name
                .chars()
                .next()
                .is_some_and(|first| first.is_ascii_alphabetic())
                && name
                    .chars()
                    .all(|character| character.is_ascii_alphanumeric() || character == '_');
            if !is_name {
                continue;
            }

            let garbled = || SimError::Garbled {
                line: index + 1,
                text: line.to_string(),
            };
            let number: f64 = value.trim().parse().map_err(|_| garbled())?;
            if !number.is_finite() {
                return Err(garbled());
            }
            if figures.insert(name.to_string(), number).is_some() {
                return Err(SimError::Repeated {
                    name: name.to_string(),
                });
            }
        }
        Ok(Figures(figures))
    }

    pub fn get(&self, name: &str) -> Result<f64, SimError> {
        self.0.get(name).copied().ok_or_else(|| SimError::Missing {
            name: name.to_string(),
        })
    }

    pub fn len(&self) -> usize {
        self.0.len()
    }

    pub fn is_empty(&self) -> bool {
        self.0.is_empty()
    }
}

/// Run `deck` in batch mode with one thread, in `folder`, and read its figures.
///
/// The folder is the run's own, because ngspice reads `.spiceinit` from and
/// drops files into its working folder.
pub fn run(program: &str, deck: &str, folder: &Path) -> Result<Figures, SimError> {
    Figures::parse(&run_text(program, deck, folder)?)
}

/// Run `deck` as `run` does and return all that ngspice printed.
pub fn run_text(program: &str, deck: &str, folder: &Path) -> Result<String, SimError> {
    let write = |path: PathBuf, text: &str| {
        std::fs::write(&path, text).map_err(|error| SimError::Folder {
            path,
            message: error.to_string(),
        })
    };
    std::fs::create_dir_all(folder).map_err(|error| SimError::Folder {
        path: folder.to_path_buf(),
        message: error.to_string(),
    })?;
    write(folder.join("run.sp"), deck)?;
    write(folder.join(".spiceinit"), "set num_threads=1\n")?;

    let output = Command::new(program)
        .args(["-b", "run.sp"])
        .current_dir(folder)
        .output()
        .map_err(|error| SimError::Start {
            program: program.to_string(),
            message: error.to_string(),
        })?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned()
        + &String::from_utf8_lossy(&output.stderr);

    // Refuse a failed run before reading anything from it
    let tail = || {
        let lines: Vec<&str> = text.lines().collect();
        lines[lines.len().saturating_sub(20)..].join("\n")
    };
    if !output.status.success() {
        return Err(SimError::Failed {
            reason: format!("exit status {}", output.status),
            tail: tail(),
        });
    }
    if let Some(line) = text.lines().find(|line| line.contains("Error")) {
        return Err(SimError::Failed {
            reason: format!("it printed \"{}\"", line.trim()),
            tail: tail(),
        });
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::Scratch;

    #[test]
    fn figures_are_read_and_messages_passed_over() {
        let output = "\nCircuit: * kernel\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                      No. of Data Rows : 30770\nif_1 = 1E+06\ngain_1 = 0.89911\n  loss_db = -0.5 \n";
        let figures = Figures::parse(output).unwrap();
        assert_eq!(figures.len(), 3);
        assert_eq!(figures.get("if_1").unwrap(), 1e6);
        assert_eq!(figures.get("gain_1").unwrap(), 0.89911);
        assert_eq!(figures.get("loss_db").unwrap(), -0.5);
    }

    #[test]
    fn garbled_repeated_and_missing_figures_fail() {
        for bad in [
            "gain_1 = nan",
            "gain_1 = 0.9 dB",
            "gain_1 = ",
            "gain_1 = inf",
            "gain_1 = 1e999",
        ] {
            assert!(
                matches!(Figures::parse(bad), Err(SimError::Garbled { line: 1, .. })),
                "{bad:?} was read"
            );
        }
        assert!(matches!(
            Figures::parse("gain_1 = 0.9\ngain_1 = 0.8"),
            Err(SimError::Repeated { .. })
        ));
        let figures = Figures::parse("gain_1 = 0.9").unwrap();
        assert!(matches!(
            figures.get("gain_2"),
            Err(SimError::Missing { .. })
        ));
    }

    #[test]
    fn a_missing_program_fails() {
        let scratch = Scratch::new("ngspice-missing");
        let result = run("/nonexistent/ngspice", "* empty\n.end\n", scratch.path());
        assert!(matches!(result, Err(SimError::Start { .. })), "{result:?}");
    }
}
