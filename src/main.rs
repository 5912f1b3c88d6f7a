// algorn command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use algorn::emit::{self, Views, EXIT_REFUSED};
use algorn::kernel::{Kernel, KernelError, KernelKind};
use algorn::plot;
use algorn::sizer::{self, Kit, SizeError};
use algorn::spec::Spec;
use algorn::sweep::{self, Device};
use algorn::tables::{self, GmIdTable};
use algorn::units::{parse, parse_number, Quantity, UnitError, Volt};
use algorn::verify;

#[derive(Parser)]
#[command(name = "algorn", version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size the slice from a spec and write DIR/sizing.toml
    Size(SizeArgs),

    /// Write the SPICE, GDS and LEF views of the slice cells from a sizing
    Emit(EmitArgs),

    /// Compare the sizing's predictions with ngspice on the emitted schematics
    Verify(VerifyArgs),

    /// Pole, region, loss and noise factor of one switched-RC kernel
    Kernel(KernelArgs),

    /// Sweep nfet_01v8 and pfet_01v8 and write the gm/ID and on-resistance tables
    Tables(TablesArgs),
}

#[derive(Args)]
struct TablesArgs {
    /// Folder the tables are written to
    #[arg(long, default_value = "tables")]
    out: PathBuf,

    /// Write only this table (its file name without .csv); may be repeated
    #[arg(long)]
    only: Vec<String>,

    /// Compare each table written with its copy in this folder, and fail on a stale one
    #[arg(long)]
    against: Option<PathBuf>,

    /// Write the gm/ID plots of the input-pair length into this folder
    #[arg(long)]
    plot: Option<PathBuf>,

    /// ngspice runs at once
    #[arg(long)]
    jobs: Option<usize>,

    /// Limits file that holds the corners
    #[arg(long, default_value = "signoff/iq_slice.limits.toml")]
    limits: PathBuf,

    /// Folder of the ngspice runs, one folder each
    #[arg(long, default_value = "build/tables")]
    work: PathBuf,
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
struct SizeArgs {
    /// Sizing spec to read
    #[arg(long)]
    spec: PathBuf,

    /// Folder that receives sizing.toml
    #[arg(long, default_value = "out")]
    out: PathBuf,

    /// Limits file that holds the corners
    #[arg(long, default_value = "signoff/iq_slice.limits.toml")]
    limits: PathBuf,

    /// Folder of the gm/ID and on-resistance tables
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
}

#[derive(Args)]
struct VerifyArgs {
    /// Limits file that holds the corners
    #[arg(long, default_value = "signoff/iq_slice.limits.toml")]
    limits: PathBuf,

    /// ngspice program to run
    #[arg(long, default_value = "ngspice")]
    ngspice: String,

    /// Folder that holds sizing.toml and the emitted spice/ views
    dir: PathBuf,
}

#[derive(Args)]
struct EmitArgs {
    /// Sizing to read, DIR/sizing.toml where not given
    #[arg(long)]
    sizing: Option<PathBuf>,

    /// Write DIR/spice/<cell>.spice
    #[arg(long)]
    spice: bool,

    /// Write DIR/gds/<cell>.gds
    #[arg(long)]
    gds: bool,

    /// Write DIR/lef/<cell>.lef for every drawn cell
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
        Command::Tables(args) => match tables(&args) {
            Ok(()) => ExitCode::SUCCESS,
            Err(message) => {
                eprintln!("algorn tables: {message}");
                ExitCode::FAILURE
            }
        },
        Command::Size(args) => size(&args),
        Command::Verify(args) => verify(&args),
        Command::Emit(args) => {
            let views = Views {
                spice: args.spice,
                gds: args.gds,
                lef: args.lef,
            };
            let sizing = args
                .sizing
                .clone()
                .unwrap_or_else(|| args.dir.join("sizing.toml"));
            match emit::run(&sizing, views, &args.dir) {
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

// Run the proof and print every pair, failing on any that cannot be read
fn verify(args: &VerifyArgs) -> ExitCode {
    let models = match sweep::models_library(std::env::var("PDK_ROOT").ok().as_deref()) {
        Ok(library) => library.parent().map(PathBuf::from).unwrap_or_default(),
        Err(error) => {
            eprintln!("algorn verify: {error}");
            return ExitCode::FAILURE;
        }
    };
    let setup = verify::Setup {
        dir: args.dir.clone(),
        limits: args.limits.clone(),
        models,
        program: args.ngspice.clone(),
    };
    match verify::run(&setup) {
        Ok(pairs) => {
            print!("{}", verify::report(&pairs));
            if verify::passes(&pairs) {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
        Err(error) => {
            eprintln!("algorn verify: {error}");
            ExitCode::FAILURE
        }
    }
}

// Read, size, report and write, refusing a spec the sizing cannot meet
fn size(args: &SizeArgs) -> ExitCode {
    println!("algorn size: reading {}", args.spec.display());
    let spec = match Spec::load(&args.spec) {
        Ok(spec) => spec,
        Err(error) => {
            eprintln!("algorn size: {error}");
            return ExitCode::from(error_code(&error));
        }
    };
    let kit = match Kit::load(&args.limits, &args.tables) {
        Ok(kit) => kit,
        Err(error) => {
            eprintln!("algorn size: {error}");
            return ExitCode::FAILURE;
        }
    };
    println!(
        "algorn size: read {} and {} tables under {}",
        args.limits.display(),
        kit.read.len() - 1,
        args.tables.display()
    );
    let sized = match sizer::size(&spec, &args.spec, &kit) {
        Ok(sized) => sized,
        Err(error) => {
            eprintln!("algorn size: {}: {error}", args.spec.display());
            return match error {
                SizeError::Row { .. } | SizeError::Field { .. } => {
                    ExitCode::from(EXIT_REFUSED as u8)
                }
                SizeError::Input(_) => ExitCode::FAILURE,
            };
        }
    };
    print!("{}", sizer::report::text(&sized, &spec, &kit));

    // Write the sizing
    let path = args.out.join("sizing.toml");
    let written = std::fs::create_dir_all(&args.out)
        .and_then(|()| std::fs::write(&path, sizer::sizing(&sized).to_text()));
    match written {
        Ok(()) => {
            println!("wrote {}", path.display());
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("algorn size: {}: cannot write: {error}", path.display());
            ExitCode::FAILURE
        }
    }
}

fn error_code(error: &algorn::spec::SpecError) -> u8 {
    match error {
        algorn::spec::SpecError::Refused { .. } => EXIT_REFUSED as u8,
        algorn::spec::SpecError::Read { .. } => 1,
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

// Sweep, write, compare and plot, reporting each step as it ends
fn tables(args: &TablesArgs) -> Result<(), String> {
    let corners = sweep::read_corners(&args.limits).map_err(|error| error.to_string())?;
    let chosen =
        sweep::select(sweep::plan(&corners), &args.only).map_err(|error| error.to_string())?;
    let models = sweep::models_library(std::env::var("PDK_ROOT").ok().as_deref())
        .map_err(|error| error.to_string())?;
    let jobs = args
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |cores| cores.get()));
    println!(
        "tables: {} on {jobs} workers, one ngspice thread each",
        plural(chosen.len(), "sweep")
    );

    let progress = |line: &str| println!("tables: {line}");
    let written = sweep::generate(&chosen, &models, &args.out, &args.work, jobs, &progress)
        .map_err(|errors| {
            errors
                .iter()
                .map(|error| error.to_string())
                .collect::<Vec<_>>()
                .join("\n")
        })?;

    // Compare with the committed copies
    if let Some(against) = &args.against {
        let mut stale = Vec::new();
        for table in &chosen {
            let fresh = args.out.join(table.file_name());
            let committed = against.join(table.file_name());
            match tables::compare(&committed, &fresh, table.header(), tables::STALE_TOLERANCE) {
                Ok(worst) => println!(
                    "tables: {} matches the fresh sweep (largest difference {:.1e} relative)",
                    committed.display(),
                    worst.map_or(0.0, |worst| worst.relative)
                ),
                Err(error) => stale.push(error.to_string()),
            }
        }
        if !stale.is_empty() {
            return Err(stale.join("\n"));
        }
    }

    // Plot the input-pair length at every corner
    if let Some(folder) = &args.plot {
        plot::load_font().map_err(|error| error.to_string())?;
        std::fs::create_dir_all(folder)
            .map_err(|error| format!("{}: {error}", folder.display()))?;
        for device in [Device::Nfet, Device::Pfet] {
            let loaded: Vec<(String, GmIdTable)> = corners
                .iter()
                .map(|corner| {
                    let name = sweep::gm_id_name(device, &corner.name, sweep::INPUT_PAIR_LENGTH_UM);
                    GmIdTable::load(&args.out.join(format!("{name}.csv")))
                        .map(|table| (corner.name.clone(), table))
                })
                .collect::<Result<_, _>>()
                .map_err(|error| error.to_string())?;
            let curves: Vec<plot::Curve> = loaded
                .iter()
                .map(|(corner, table)| plot::Curve { corner, table })
                .collect();
            let path = folder.join(format!("gm_id_{}.png", device.name()));
            let title = format!(
                "{}, W/L = {}/{} um, |VDS| = {} V",
                device.name(),
                sweep::FINGER_WIDTH_UM,
                sweep::INPUT_PAIR_LENGTH_UM,
                PLOT_VDS
            );
            let caption = format!(
                "made by make tables (algorn tables --out {} --plot {})",
                args.out.display(),
                folder.display()
            );
            plot::gm_id_plot(&path, &title, &caption, &curves, Volt(PLOT_VDS))
                .map_err(|error| error.to_string())?;
            println!("tables: plotted {}", path.display());
        }
    }

    println!(
        "tables: {} written to {}",
        plural(written.len(), "table"),
        args.out.display()
    );
    Ok(())
}

/// Drain-source voltage of the plots, about that of the input pair.
const PLOT_VDS: f64 = 0.9;

fn plural(count: usize, noun: &str) -> String {
    if count == 1 {
        format!("1 {noun}")
    } else {
        format!("{count} {noun}s")
    }
}
