// ucslew spice: command-line runs

use std::path::Path;

use anyhow::Result;

use super::{SpiceDesign, ring_period, time_transistor_level};
use crate::config::Config;
use crate::kit::header::kit_liberty_files;
use crate::sta::{Design, LoadModel, RingTiming, report, time_ring};

/// The calculator's ring under the kit's Liberty of the design's flavour and
/// corner; it refuses an even count of inverting stages, for both commands.
pub fn calculator_ring(config: &Config, design: &SpiceDesign) -> Result<RingTiming> {
    let flavour = config.flavour(&design.flavour)?;
    let corner = config.corner(&design.corner)?;
    let cells: Vec<String> = config.cells.iter().map(|cell| crate::kit::cell_name(&cell.name, flavour)).collect();
    time_ring(&Design {
        netlist: design.netlist.clone(),
        libraries: kit_liberty_files(config, flavour, corner, &cells)?,
        sdc: design.sdc.clone(),
        load_model: LoadModel::Liberty,
        caps: None,
    })
}

/// `ucslew spice`: the pin table of a chain, or with `ring` the ring's period.
pub fn spice_cli(config: &Config, design: &SpiceDesign, build: &Path, workers: usize, ring: bool) -> Result<()> {
    if ring {
        let estimate = calculator_ring(config, design)?;
        eprintln!("spice: the calculator's period under the kit's Liberty is {:.4} ps", estimate.period_ps);
        let period = ring_period(config, design, build, workers, estimate.period_ps)?;
        println!("Deck: {}\n", period.deck.display());
        println!("stage            rise_ps   fall_ps");
        for stage in &period.stages {
            println!("{:<16} {:>8.4} {:>9.4}", stage.instance, stage.rise_ps, stage.fall_ps);
        }
        println!(
            "period {:.4} ps ({}), stage delays sum to {:.4} ps",
            period.period_ps,
            super::ring::mean_label(),
            period.stage_delay_sum_ps
        );
        return Ok(());
    }
    let timing = time_transistor_level(config, design, build, workers)?;
    println!("Deck: {}", timing.deck.display());
    println!("Loads: the deck's capacitors on each driver's net; cell receivers load it through their transistors\n");
    print!("{}", report::pin_table(&timing.timing));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn six_inversions_are_refused_by_both_commands() {
        let config = Config::load(None).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let six = SpiceDesign::r_tt(root.join("tests/cases/ring_closed/ring_six.v"));
        let build = tempfile::tempdir().unwrap();

        eprintln!("calculator on the six-inversion ring");
        let error = calculator_ring(&config, &six).unwrap_err().to_string();
        assert!(error.contains("6 inverting stages of 6") && error.contains("latches"), "{error}");

        eprintln!("ngspice run of the six-inversion ring");
        let error = spice_cli(&config, &six, build.path(), 1, true).unwrap_err().to_string();
        assert!(error.contains("6 inverting stages of 6"), "{error}");
        assert!(!build.path().join("spice").exists(), "no deck is written for a latch");

        eprintln!("calculator on the five-inversion ring");
        let five = SpiceDesign::r_tt(root.join("tests/cases/ring_closed/ring.v"));
        let ring = calculator_ring(&config, &five).unwrap();
        assert_eq!(ring.stages.iter().filter(|stage| stage.inverting).count(), 5);
        eprintln!("period {:.4} ps", ring.period_ps);
    }
}
