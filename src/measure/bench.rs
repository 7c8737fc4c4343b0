// Pool benchmark on capacitance decks

use anyhow::{Result, bail};

use super::characterise::{Selection, prepare};
use crate::config::Config;
use crate::spice::bench::compare;

/// Times the selected capacitance points through the pool and through one
/// `ngspice -b` process per point, and prints the figures.
pub fn run(config: &Config, selection: &Selection) -> Result<()> {
    let mut jobs = Vec::new();
    let mut osdi = None;
    for corner in &selection.corners {
        for flavour in &selection.flavours {
            let prepared = prepare(config, selection, flavour, corner)?;
            osdi.get_or_insert(prepared.kit.osdi.clone());
            jobs.extend(prepared.plan.jobs.into_iter().map(|planned| planned.job));
        }
    }
    let Some(osdi) = osdi else { bail!("nothing selected to time") };
    eprintln!("bench: {} jobs on {} workers", jobs.len(), selection.workers);
    let report = compare(&jobs, selection.workers, &selection.build.join("bench"), &[osdi], None)?;
    println!("{report}");
    Ok(())
}
