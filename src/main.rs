// algorn command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use algorn::emit::{self, Views};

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
