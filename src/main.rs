// algorn command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use algorn::emit::{self, Views, EXIT_REFUSED};
use algorn::kernel::{Kernel, KernelError, KernelKind};
use algorn::units::{parse, parse_number, Quantity, UnitError};

#[derive(Parser)]
#[command(name = "algorn", version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE and GDS views of the slice cells
    Emit(EmitArgs),

    /// Pole, region, loss and noise factor of one switched-RC kernel
    Kernel(KernelArgs),
}

#[derive(Args)]
struct KernelArgs {
    /// Source resistance on each side (50 or 50ohm)
    #[arg(long, allow_hyphen_values = true)]
    rs: String,

    /// Switch on-resistance
    #[arg(long, allow_hyphen_values = true)]
    ron: String,

    /// Duty cycle of each switch, a fraction of the LO period
    #[arg(long, allow_hyphen_values = true)]
    duty: String,

    /// Baseband capacitor (65p or 65pF)
    #[arg(long, allow_hyphen_values = true)]
    c: String,

    /// LO frequency
    #[arg(long, default_value = "200M", allow_hyphen_values = true)]
    flo: String,

    /// Kernel: di (two switches half a period apart) or se (one switch)
    #[arg(long, default_value = "di")]
    kind: String,
}

#[derive(Args)]
struct EmitArgs {
    /// Sizing spec to read
    #[arg(long, default_value = "specs/if_slice.toml")]
    spec: PathBuf,

    /// Write DIR/spice/<cell>.spice
    #[arg(long)]
    spice: bool,

    /// Write DIR/gds/<cell>.gds
    #[arg(long)]
    gds: bool,

    /// Write DIR/lef/<cell>.lef (not built yet, refused)
    #[arg(long)]
    lef: bool,

    /// Output folder
    dir: PathBuf,
}

fn main() -> ExitCode {
    let cli = Cli::parse();

    match cli.command {
        Command::Kernel(args) => match kernel(&args) {
            Ok(summary) => {
                print!("{summary}");
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("algorn kernel: {error}");
                ExitCode::from(EXIT_REFUSED as u8)
            }
        },
        Command::Emit(args) => {
            let views = Views {
                spice: args.spice,
                gds: args.gds,
                lef: args.lef,
            };
            match emit::run(&args.spec, views, &args.dir) {
                Ok(written) => {
                    for path in written {
                        println!("wrote {}", path.display());
                    }
                    ExitCode::SUCCESS
                }
                Err(error) => {
                    eprintln!("algorn emit: {error}");
                    ExitCode::from(error.exit_code() as u8)
                }
            }
        }
    }
}

// Read the kernel's arguments and compute every figure before printing any
fn kernel(args: &KernelArgs) -> Result<String, KernelError> {
    fn read<Q: Quantity>(argument: &'static str, text: &str) -> Result<Q, KernelError> {
        parse(text).map_err(|error: UnitError| KernelError::Argument {
            argument,
            message: error.to_string(),
        })
    }

    let kind = match args.kind.as_str() {
        "di" => KernelKind::Differential,
        "se" => KernelKind::Single,
        other => {
            return Err(KernelError::Argument {
                argument: "--kind",
                message: format!("expected di or se, got \"{other}\""),
            })
        }
    };
    let duty = parse_number(&args.duty, "a duty cycle (such as 0.25)").map_err(|error| {
        KernelError::Argument {
            argument: "--duty",
            message: error.to_string(),
        }
    })?;

    let kernel = Kernel::new(
        kind,
        read("--rs", &args.rs)?,
        read("--ron", &args.ron)?,
        duty,
        read("--c", &args.c)?,
        read("--flo", &args.flo)?,
    )?;
    kernel.summary()
}
