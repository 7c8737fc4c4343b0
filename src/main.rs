// ucslew command line

use std::ffi::OsString;
use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use ucslew::config::Config;
use ucslew::measure::characterise::{Selection, characterise};
use ucslew::spice::cache::Cache;
use ucslew::spice::pool::default_workers;

#[derive(Parser)]
#[command(name = "ucslew", version, about = "Rise and fall pin capacitance of ASAP7 cells, measured in ngspice")]
struct Arguments {
    /// Run configuration (default: the embedded ucslew.toml)
    #[arg(long, global = true)]
    config: Option<PathBuf>,

    /// Worker count, at least 1 (default: the cores this process may use)
    #[arg(short = 'j', long = "jobs", global = true, value_parser = worker_count)]
    jobs: Option<usize>,

    /// Build folder for kit copies, runs, cache, reports and libraries
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,

    #[command(subcommand)]
    command: Command,
}

/// Worker count from the command line: a whole number from 1.
fn worker_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("the count must be at least 1".to_string()),
        Ok(count) => Ok(count),
        Err(error) => Err(format!("not a whole number: {error}")),
    }
}

#[derive(clap::Args, Clone)]
struct Filter {
    /// Flavours, comma separated (default: the configuration's)
    #[arg(long, value_delimiter = ',')]
    flavours: Vec<String>,

    /// Corners, comma separated (default: the configuration's)
    #[arg(long, value_delimiter = ',')]
    corners: Vec<String>,

    /// Catalogue cells, comma separated (default: all)
    #[arg(long, value_delimiter = ',')]
    cells: Vec<String>,
}

#[derive(Subcommand)]
enum Command {
    /// Measure every selected cell and write Liberty pin files and reports
    Characterise {
        #[command(flatten)]
        filter: Filter,

        /// Simulate every point, ignoring and not filling the cache
        #[arg(long)]
        no_cache: bool,
    },
    /// Run one of the project's own checks, or all of them
    Check {
        /// caps-rerun, miller-rerun, kit-caps, default-groups, yosys-map, opensta, spice-paths, written-paths, design-paths, sensitivity, time-step, unseen, pending or all; kit-tables after signoff
        name: String,

        #[command(flatten)]
        filter: Filter,
    },
    /// Print the deck behind a deck hash
    Deck { hash: String },
    /// Time a gate-level netlist: rise and fall arrival and slew at every pin
    Sta {
        /// Structural Verilog netlist
        netlist: PathBuf,

        /// Liberty files with the cells' tables (plain or gzip), instead of the kit's
        #[arg(long = "lib", num_args = 1.., required_unless_present = "flavour", conflicts_with = "flavour")]
        libraries: Vec<PathBuf>,

        /// Flavour (R, L or SL): the kit's Liberty files that hold every cell the netlist uses
        #[arg(long)]
        flavour: Option<String>,

        /// Corner of the kit's Liberty (default: tt)
        #[arg(long, conflicts_with = "libraries")]
        corner: Option<String>,

        /// Constraints, read as OpenSTA reads SDC (doc/sta.md lists the commands)
        #[arg(long)]
        sdc: PathBuf,

        /// Receiver capacitance: liberty, gate, switch or miller
        #[arg(long, default_value = "liberty")]
        load_model: String,

        /// ucslew's pins report (for the gate, switch and miller models)
        #[arg(long)]
        caps: Option<PathBuf>,

        /// Print only the path, not the pin table
        #[arg(long)]
        path_only: bool,

        /// Start of the reported setup path: an input port, a register or its clock pin
        #[arg(long)]
        from: Option<String>,

        /// A pin the reported setup path must pass
        #[arg(long)]
        through: Option<String>,

        /// End of the reported setup path: an output port, a register or its data pin
        #[arg(long)]
        to: Option<String>,
    },
    /// Period of a ring oscillator netlist: the sum of its stages' rise and fall delays
    Ring {
        /// Structural Verilog netlist holding one loop
        netlist: PathBuf,

        /// Liberty files with the cells' tables (plain or gzip)
        #[arg(long = "lib", required = true, num_args = 1..)]
        libraries: Vec<PathBuf>,

        /// Constraints: set_load on any output port
        #[arg(long)]
        sdc: PathBuf,

        /// Receiver capacitance: liberty, gate, switch or miller
        #[arg(long, default_value = "liberty")]
        load_model: String,

        /// ucslew's pins report (for the gate, switch and miller models)
        #[arg(long)]
        caps: Option<PathBuf>,
    },
    /// Cut one path of a design out of its netlist, run it in ngspice and compare the load models
    Path {
        /// Structural Verilog netlist
        netlist: PathBuf,

        /// Constraints, read as OpenSTA reads SDC (doc/sta.md lists the commands)
        #[arg(long)]
        sdc: PathBuf,

        /// Flavour of the cells (R, L or SL)
        #[arg(long)]
        flavour: String,

        /// Corner (default: tt)
        #[arg(long, default_value = "tt")]
        corner: String,

        /// Liberty files for the timing (plain or gzip), instead of the kit's
        #[arg(long = "lib", num_args = 1..)]
        libraries: Vec<PathBuf>,

        /// Path start: an input port, a pin, or a register
        #[arg(long)]
        from: Option<String>,

        /// A pin the path passes through
        #[arg(long)]
        through: Option<String>,

        /// Path end: an output port, a pin, or a register
        #[arg(long)]
        to: Option<String>,
    },
    /// Run a gate netlist at transistor level in ngspice: the same table as sta, or a ring's period
    Spice {
        /// Structural Verilog netlist of kit cells
        netlist: PathBuf,

        /// Constraints, read as OpenSTA reads SDC (doc/sta.md lists the commands)
        #[arg(long)]
        sdc: PathBuf,

        /// Flavour of the cells (R, L or SL)
        #[arg(long)]
        flavour: String,

        /// Corner (default: tt)
        #[arg(long, default_value = "tt")]
        corner: String,

        /// The input port that switches, where the netlist has several
        #[arg(long)]
        input: Option<String>,

        /// Run the netlist as a ring oscillator and give its period
        #[arg(long)]
        ring: bool,
    },
    /// PMOS threshold sensitivity: every arc with the nominal card and one with dvtshift raised by 0.01 V
    Sense {
        #[command(flatten)]
        filter: Filter,

        /// full (every load of every flavour) or ci (the check's fixed sample)
        #[arg(long, default_value = "full")]
        sample: String,
    },
    /// Compare the simulator pool with one ngspice process per point
    Bench {
        #[command(flatten)]
        filter: Filter,

        /// capacitance (the selected capacitance decks) or tables (a fixed set of table points, R at tt)
        #[arg(long, default_value = "capacitance")]
        sample: String,
    },
    /// Run a program under the hang guard, its output appended to a log, and exit with its code
    Guard {
        /// File that takes the program's standard output and error
        #[arg(long)]
        log: PathBuf,

        /// Program to run (by path or from PATH) and its arguments; every word after the program is passed on
        #[arg(required = true, num_args = 1.., trailing_var_arg = true, allow_hyphen_values = true, value_names = ["PROGRAM", "ARGUMENTS"])]
        command: Vec<OsString>,
    },
}

/// Corner of the kit's files when a command names none.
const DEFAULT_CORNER: &str = "tt";

fn selection(config: &Config, arguments: &Arguments, filter: &Filter, use_cache: bool) -> Result<Selection> {
    let pick = |given: &Vec<String>, default: &Vec<String>| {
        if given.is_empty() { default.clone() } else { given.clone() }
    };
    Ok(Selection {
        flavours: pick(&filter.flavours, &config.run.flavours),
        corners: pick(&filter.corners, &config.run.corners),
        cells: filter.cells.clone(),
        // Decks include prepared netlists by path, and direct runs start in their own folders
        build: std::path::absolute(&arguments.build)?,
        workers: arguments.jobs.unwrap_or_else(default_workers),
        use_cache,
    })
}

fn run(arguments: &Arguments) -> Result<ExitCode> {
    let config = Config::load(arguments.config.as_deref())?;
    ucslew::guard::set_period(std::time::Duration::from_secs_f64(config.programs.hang_guard_s));

    // Find the project's root first, so a check started elsewhere writes nothing
    let root = match &arguments.command {
        Command::Check { .. } | Command::Sense { .. } => Some(ucslew::check::project_root()?),
        _ => None,
    };

    // Hold the build folder while a command writes libraries, reports or bench runs
    let _lock = match &arguments.command {
        Command::Characterise { .. }
        | Command::Check { .. }
        | Command::Sense { .. }
        | Command::Bench { .. }
        | Command::Path { .. } => {
            Some(ucslew::build_lock::BuildLock::take(&arguments.build)?)
        }
        Command::Deck { .. }
        | Command::Sta { .. }
        | Command::Ring { .. }
        | Command::Spice { .. }
        | Command::Guard { .. } => None,
    };
    match &arguments.command {
        Command::Characterise { filter, no_cache } => {
            let selection = selection(&config, arguments, filter, !no_cache)?;
            // Name the command without paths or worker counts, so the file is the same wherever it is made
            characterise(&config, &selection, "ucslew characterise")?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Check { name, filter } => {
            let selection = selection(&config, arguments, filter, true)?;
            ucslew::check::run_from_cli(name, &config, &selection, root.as_deref().expect("found above")).map(passed)
        }
        Command::Deck { hash } => {
            let cache = Cache::open(arguments.build.join("cache"))?;
            print!("{}", cache.deck(hash)?);
            Ok(ExitCode::SUCCESS)
        }
        Command::Sta { netlist, libraries, flavour, corner, sdc, load_model, caps, path_only, from, through, to } => {
            // Find the kit's files for the netlist's cells, or take those given
            let libraries = match flavour {
                Some(flavour) => {
                    let corner = config.corner(corner.as_deref().unwrap_or(DEFAULT_CORNER))?;
                    ucslew::sta::kit_libraries(&config, config.flavour(flavour)?, corner, netlist)?
                }
                None => libraries.clone(),
            };
            let design = ucslew::sta::Design {
                netlist: netlist.clone(),
                libraries,
                sdc: sdc.clone(),
                load_model: ucslew::sta::LoadModel::parse(load_model)?,
                caps: caps.clone(),
            };
            let selection = ucslew::sta::PathSelection { from: from.clone(), through: through.clone(), to: to.clone() };
            ucslew::sta::run_cli(&design, *path_only, &selection)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Ring { netlist, libraries, sdc, load_model, caps } => {
            let design = ucslew::sta::Design {
                netlist: netlist.clone(),
                libraries: libraries.clone(),
                sdc: sdc.clone(),
                load_model: ucslew::sta::LoadModel::parse(load_model)?,
                caps: caps.clone(),
            };
            ucslew::sta::ring_cli(&design)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Spice { netlist, sdc, flavour, corner, input, ring } => {
            let design = ucslew::transistor::SpiceDesign {
                netlist: netlist.clone(),
                sdc: sdc.clone(),
                flavour: flavour.clone(),
                corner: corner.clone(),
                input: input.clone(),
            };
            // Decks include prepared netlists by path, so the build folder must be absolute
            let build = std::path::absolute(&arguments.build)?;
            let workers = arguments.jobs.unwrap_or_else(default_workers);
            ucslew::transistor::cli::spice_cli(&config, &design, &build, workers, *ring)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Path { netlist, sdc, flavour, corner, libraries, from, through, to } => {
            let request = ucslew::path::PathRequest {
                netlist: netlist.clone(),
                sdc: sdc.clone(),
                flavour: flavour.clone(),
                corner: corner.clone(),
                libraries: libraries.clone(),
                selection: ucslew::sta::PathSelection { from: from.clone(), through: through.clone(), to: to.clone() },
            };
            // Decks include prepared netlists by path, so the build folder must be absolute
            let build = std::path::absolute(&arguments.build)?;
            let workers = arguments.jobs.unwrap_or_else(default_workers);
            print!("{}", ucslew::path::run_path(&config, &request, &build, workers)?.text());
            Ok(ExitCode::SUCCESS)
        }
        Command::Sense { filter, sample } => {
            let selection = selection(&config, arguments, filter, true)?;
            let sense = ucslew::measure::sense::SenseSelection {
                flavours: selection.flavours,
                corners: selection.corners,
                cells: if selection.cells.is_empty() { None } else { Some(selection.cells) },
                sample: ucslew::measure::sense::Sample::parse(sample)?,
                build: selection.build,
                workers: selection.workers,
            };
            let mut log = ucslew::check::Log::default();
            let root = root.as_deref().expect("found above");
            ucslew::check::sensitivity::run_and_judge(&config, &sense, root, &mut log).map(passed)
        }
        Command::Bench { filter, sample } => {
            let selection = selection(&config, arguments, filter, false)?;
            ucslew::measure::bench::run(&config, &selection, ucslew::measure::bench::Sample::parse(sample)?)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Guard { log, command } => {
            let code = ucslew::guard::run_logged(command, log, ucslew::guard::period())?;
            Ok(ExitCode::from(code))
        }
    }
}

/// Exit code of a check that passed or failed.
fn passed(pass: bool) -> ExitCode {
    if pass { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    match run(&arguments) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("ucslew: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Every command with the arguments it requires.
    const COMMANDS: [&[&str]; 9] = [
        &["characterise"],
        &["check", "all"],
        &["deck", "0123abcd"],
        &["sta", "chain.v", "--lib", "cells.lib", "--sdc", "chain.sdc"],
        &["ring", "ring.v", "--lib", "cells.lib", "--sdc", "ring.sdc"],
        &["spice", "chain.v", "--sdc", "chain.sdc", "--flavour", "R"],
        &["sense"],
        &["bench"],
        &["guard", "--log", "run.log", "sta"],
    ];

    /// Parses a command with the worker options after its name, where guard still takes them.
    fn parse(command: &[&str], jobs: &[&str]) -> Result<Arguments, clap::Error> {
        let words = ["ucslew", command[0]].into_iter().chain(jobs.iter().copied()).chain(command[1..].iter().copied());
        Arguments::try_parse_from(words)
    }

    #[test]
    fn zero_jobs_is_refused_by_every_command() {
        for command in COMMANDS {
            for jobs in [["-j", "0"], ["--jobs", "0"]] {
                eprintln!("{} {}", command.join(" "), jobs.join(" "));
                let error = parse(command, &jobs).err().expect("zero jobs must be refused");
                let text = error.to_string();
                assert_eq!(error.kind(), clap::error::ErrorKind::ValueValidation, "{text}");
                assert!(text.contains("--jobs") && text.contains("'0'") && text.contains("at least 1"), "{text}");
            }
            // One worker, and no count at all, are taken
            for jobs in [&["-j", "1"][..], &["--jobs", "1"], &[]] {
                let arguments = parse(command, jobs).unwrap_or_else(|error| panic!("{error}"));
                assert_eq!(arguments.jobs, jobs.get(1).map(|_| 1));
            }
        }
    }

    #[test]
    fn guard_passes_every_word_after_the_program_on() {
        let words = ["ucslew", "guard", "--log", "run.log", "sta", "-j", "0", "--config", "x.toml", "--", "--log"];
        let arguments = Arguments::try_parse_from(words).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!((arguments.jobs, arguments.config), (None, None));
        let Command::Guard { log, command } = arguments.command else { panic!("not the guard command") };
        assert_eq!(log, PathBuf::from("run.log"));
        assert_eq!(command, ["sta", "-j", "0", "--config", "x.toml", "--", "--log"]);
    }

    #[test]
    fn sta_takes_a_flavour_or_library_files() {
        let sta = |words: &[&str]| {
            let words = ["ucslew", "sta", "chain.v", "--sdc", "chain.sdc"].into_iter().chain(words.iter().copied());
            Arguments::try_parse_from(words)
        };
        // A flavour, with or without a corner
        for (words, corner) in [(&["--flavour", "R"][..], None), (&["--flavour", "R", "--corner", "ss"], Some("ss"))] {
            let arguments = sta(words).unwrap_or_else(|error| panic!("{error}"));
            let Command::Sta { flavour, corner: given, libraries, .. } = arguments.command else { panic!("not sta") };
            assert_eq!((flavour.as_deref(), given.as_deref(), libraries.len()), (Some("R"), corner, 0));
        }

        // Both, neither, or a corner without a flavour
        for (words, expected) in [
            (&["--flavour", "R", "--lib", "cells.lib"][..], "cannot be used with"),
            (&[], "--lib <LIBRARIES>"),
            (&["--lib", "cells.lib", "--corner", "tt"], "cannot be used with"),
        ] {
            let error = sta(words).err().expect("refused");
            eprintln!("{}: {error}", words.join(" "));
            assert!(error.to_string().contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn garbled_jobs_are_refused() {
        for word in ["--jobs=-1", "-jtwo", "--jobs="] {
            eprintln!("{word}");
            let error = parse(COMMANDS[5], &[word]).err().expect("a garbled count must be refused");
            assert!(error.to_string().contains("--jobs"), "{error}");
        }
    }
}
