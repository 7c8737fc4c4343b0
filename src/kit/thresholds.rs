// Kit thresholds of the edge figures

use std::collections::BTreeMap;

use anyhow::{Result, anyhow, bail};

use crate::edge::{Edge, PerEdge};
use crate::liberty::header::Header;
use crate::spice::edges::{EdgeFigures, Probe};

/// Threshold pairs reported besides the kit's own, in percent of the supply.
pub const EXTRA_PAIRS: [(f64, f64); 2] = [(20.0, 80.0), (10.0, 90.0)];

/// Thresholds of the edge figures, in percent of the supply, from the kit's Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_pct: PerEdge<f64>,
    pub output_pct: PerEdge<f64>,
    pub slew_lower_pct: PerEdge<f64>,
    pub slew_upper_pct: PerEdge<f64>,
    pub slew_derate: f64,
}

impl Thresholds {
    /// Takes the thresholds of a kit header; a percentage outside 0 to 100, a
    /// lower slew threshold not under the upper one or a derate that is not
    /// positive fails, naming the file.
    pub fn from_header(header: &Header) -> Result<Thresholds> {
        let thresholds = Thresholds {
            input_pct: PerEdge { rise: header.input_threshold_pct_rise, fall: header.input_threshold_pct_fall },
            output_pct: PerEdge { rise: header.output_threshold_pct_rise, fall: header.output_threshold_pct_fall },
            slew_lower_pct: PerEdge {
                rise: header.slew_lower_threshold_pct_rise,
                fall: header.slew_lower_threshold_pct_fall,
            },
            slew_upper_pct: PerEdge {
                rise: header.slew_upper_threshold_pct_rise,
                fall: header.slew_upper_threshold_pct_fall,
            },
            slew_derate: header.slew_derate_from_library,
        };
        thresholds.check().map_err(|error| anyhow!("{}: {error}", header.source))?;
        Ok(thresholds)
    }

    /// Checks that every figure can be measured.
    pub fn check(&self) -> Result<()> {
        for edge in Edge::BOTH {
            for (name, value) in [
                ("input_threshold_pct", self.input_pct.get(edge)),
                ("output_threshold_pct", self.output_pct.get(edge)),
                ("slew_lower_threshold_pct", self.slew_lower_pct.get(edge)),
                ("slew_upper_threshold_pct", self.slew_upper_pct.get(edge)),
            ] {
                if !(value > 0.0 && value < 100.0) {
                    bail!("{name}_{edge} is {value}, not between 0 and 100");
                }
            }
            let (lower, upper) = (self.slew_lower_pct.get(edge), self.slew_upper_pct.get(edge));
            if lower >= upper {
                bail!("slew thresholds of the {edge} edge are {lower} and {upper}, not lower then upper");
            }
        }
        if !(self.slew_derate > 0.0 && self.slew_derate.is_finite()) {
            bail!("slew_derate_from_library is {}, not positive", self.slew_derate);
        }
        Ok(())
    }

    /// Rail-to-rail time of an ideal linear ramp whose slew, in the library's
    /// sense, is `slew`: the time between the slew thresholds is the slew times
    /// the derate, and the thresholds span part of the rail.
    pub fn ramp_time(&self, edge: Edge, slew: f64) -> f64 {
        let span = (self.slew_upper_pct.get(edge) - self.slew_lower_pct.get(edge)) / 100.0;
        slew * self.slew_derate / span
    }
}

/// Edge measures and figures at the kit's thresholds.
impl Probe {
    /// Percentages that an output edge is measured at, each once.
    fn output_percents(&self, thresholds: &Thresholds) -> Vec<f64> {
        let mut percents = vec![
            thresholds.output_pct.get(self.edge),
            thresholds.slew_lower_pct.get(self.edge),
            thresholds.slew_upper_pct.get(self.edge),
        ];
        for (lower, upper) in EXTRA_PAIRS {
            percents.extend([lower, upper]);
        }
        let mut unique: Vec<f64> = Vec::new();
        for percent in percents {
            if !unique.contains(&percent) {
                unique.push(percent);
            }
        }
        unique
    }

    /// Measure of the crossing of the input threshold, for a signal that drives.
    pub fn input_measures(&self, thresholds: &Thresholds, vdd: f64) -> Vec<String> {
        vec![self.crossing_measure(thresholds.input_pct.get(self.edge), vdd)]
    }

    /// Measures of an output edge: the output threshold and every slew threshold.
    pub fn output_measures(&self, thresholds: &Thresholds, vdd: f64) -> Vec<String> {
        self.output_percents(thresholds).into_iter().map(|percent| self.crossing_measure(percent, vdd)).collect()
    }

    /// Crossing of the input threshold.
    pub fn input_crossing(&self, values: &BTreeMap<String, f64>, thresholds: &Thresholds) -> Result<f64> {
        self.crossing(values, thresholds.input_pct.get(self.edge))
    }

    /// Output crossing and slews of the edge.
    pub fn output_figures(&self, values: &BTreeMap<String, f64>, thresholds: &Thresholds) -> Result<EdgeFigures> {
        let lower = thresholds.slew_lower_pct.get(self.edge);
        let upper = thresholds.slew_upper_pct.get(self.edge);
        let [(lower_20, upper_80), (lower_10, upper_90)] = EXTRA_PAIRS;
        Ok(EdgeFigures {
            crossing: self.crossing(values, thresholds.output_pct.get(self.edge))?,
            slew: self.between(values, lower, upper)? / thresholds.slew_derate,
            slew_20_80: self.between(values, lower_20, upper_80)?,
            slew_10_90: self.between(values, lower_10, upper_90)?,
        })
    }
}

#[cfg(test)]
impl Thresholds {
    /// ASAP7's thresholds, for tests: 50 % delays, 10/90 slews, no derate.
    pub(crate) fn kit_like() -> Thresholds {
        Thresholds {
            input_pct: PerEdge { rise: 50.0, fall: 50.0 },
            output_pct: PerEdge { rise: 50.0, fall: 50.0 },
            slew_lower_pct: PerEdge { rise: 10.0, fall: 10.0 },
            slew_upper_pct: PerEdge { rise: 90.0, fall: 90.0 },
            slew_derate: 1.0,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::edges::push_unique;
    use crate::spice::pool::{Pool, PoolOptions};
    use crate::spice::{DeckJob, Point, PointError, PointResult};


    fn run(name: &str, deck: &str, measures: Vec<String>) -> Result<PointResult, PointError> {
        let root = tempfile::tempdir().unwrap();
        let pool = Pool::new(PoolOptions {
            workers: 1,
            run_root: root.path().to_path_buf(),
            osdi: Vec::new(),
            library: None,
            cache: None,
        })
        .unwrap();
        let job = DeckJob {
            name: name.to_string(),
            text: deck.to_string(),
            parameters: Vec::new(),
            points: vec![Point { label: "only".to_string(), values: Vec::new() }],
            measures,
            includes: Vec::new(),
            point_budget: 100_000,
            point_cost: 1,
        };
        job.check().unwrap();
        pool.run(&[job]).remove(0).remove(0)
    }

    #[test]
    fn rc_step_gives_ln9_and_ln4_time_constants() {
        // 1 kOhm and 1 pF: tau 1 ns, stepped up at 100 ps and down at 15 ns, 1 ps largest step
        let deck = "rc step\n{point}\nv1 in 0 pwl(0 0 100p 0 100.001p 1 15n 1 15.001n 0)\nr1 in out 1k\nc1 out 0 1p\n\
                    .tran 1p 30n 0 1p\n.save v(out)\n.end\n";
        let tau = 1e-9;
        let thresholds = Thresholds::kit_like();
        let rise = Probe { name: "out_r".to_string(), node: "out".to_string(), edge: Edge::Rise, after: 100e-12 };
        let fall = Probe { name: "out_f".to_string(), node: "out".to_string(), edge: Edge::Fall, after: 15e-9 };
        let mut measures = rise.output_measures(&thresholds, 1.0);
        measures.extend(fall.output_measures(&thresholds, 1.0));
        eprintln!("rc step: {} measures", measures.len());
        let values = run("rc", deck, measures).unwrap().values;
        for probe in [&rise, &fall] {
            let figures = probe.output_figures(&values, &thresholds).unwrap();
            eprintln!(
                "{}: 50% at {:.4} ps, 10/90 {:.4} ps, 20/80 {:.4} ps",
                probe.edge,
                figures.crossing * 1e12,
                figures.slew_10_90 * 1e12,
                figures.slew_20_80 * 1e12
            );
            assert!((figures.slew_10_90 / (9f64.ln() * tau) - 1.0).abs() < 1e-5, "{figures:?}");
            assert!((figures.slew_20_80 / (4f64.ln() * tau) - 1.0).abs() < 1e-5, "{figures:?}");
            assert_eq!(figures.slew, figures.slew_10_90);
            assert!((figures.crossing - probe.after - 2f64.ln() * tau).abs() < 1e-12, "{figures:?}");
        }
    }

    #[test]
    fn ramp_against_a_delayed_copy() {
        // 0.7 V ramps of 80 ps rail to rail, the copy 37 ps later
        let deck = "ramps\n{point}\nva a 0 pwl(0 0 50p 0 130p 0.7 400p 0.7 480p 0)\n\
                    vb b 0 pwl(0 0 87p 0 167p 0.7 437p 0.7 517p 0)\nra a 0 1k\nrb b 0 1k\n\
                    .tran 0.5p 700p 0 0.5p\n.end\n";
        let thresholds = Thresholds::kit_like();
        let mut measures = Vec::new();
        let mut pairs = Vec::new();
        for (edge, after) in [(Edge::Rise, 20e-12), (Edge::Fall, 300e-12)] {
            let input = Probe { name: format!("a_{edge}"), node: "a".to_string(), edge, after };
            let output = Probe { name: format!("b_{edge}"), node: "b".to_string(), edge, after };
            push_unique(&mut measures, input.input_measures(&thresholds, 0.7));
            push_unique(&mut measures, output.output_measures(&thresholds, 0.7));
            pairs.push((input, output));
        }
        let values = run("ramps", deck, measures).unwrap().values;
        for (input, output) in &pairs {
            let figures = output.output_figures(&values, &thresholds).unwrap();
            let delay = figures.crossing - input.input_crossing(&values, &thresholds).unwrap();
            eprintln!("{}: delay {:.6} ps, slew {:.6} ps", output.edge, delay * 1e12, figures.slew * 1e12);
            assert!((delay - 37e-12).abs() < 1e-16, "{delay:e}");
            assert!((figures.slew_10_90 - 64e-12).abs() < 1e-16);
            assert!((figures.slew_20_80 - 48e-12).abs() < 1e-16);
        }
    }

    #[test]
    fn missing_crossing_fails_the_point() {
        // The node only reaches 0.5 V, so its 90 % crossing never happens
        let deck = "short ramp\n{point}\nva a 0 pwl(0 0 50p 0 130p 0.5)\nra a 0 1k\n.tran 0.5p 300p 0 0.5p\n.end\n";
        let probe = Probe { name: "a_r".to_string(), node: "a".to_string(), edge: Edge::Rise, after: 20e-12 };
        let error = run("short", deck, probe.output_measures(&Thresholds::kit_like(), 1.0)).unwrap_err();
        eprintln!("{error}");
        assert!(error.reason.contains("measure a_r_90 failed"), "{error}");
    }

    fn values(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn rise_and_fall_thresholds_apart_with_derate() {
        // Rise slews between 20 and 80 %, fall slews between 30 and 70 %, derate 0.5
        let thresholds = Thresholds {
            input_pct: PerEdge { rise: 40.0, fall: 60.0 },
            output_pct: PerEdge { rise: 45.0, fall: 55.0 },
            slew_lower_pct: PerEdge { rise: 20.0, fall: 30.0 },
            slew_upper_pct: PerEdge { rise: 80.0, fall: 70.0 },
            slew_derate: 0.5,
        };
        thresholds.check().unwrap();
        let rise = Probe { name: "n_r".to_string(), node: "n".to_string(), edge: Edge::Rise, after: 0.0 };
        let names: Vec<String> = rise
            .output_measures(&thresholds, 1.0)
            .iter()
            .map(|measure| measure.split_whitespace().nth(1).unwrap().to_string())
            .collect();
        assert_eq!(names, ["n_r_45", "n_r_20", "n_r_80", "n_r_10", "n_r_90"]);
        assert!(rise.input_measures(&thresholds, 0.7)[0].contains("v(n)=2.8e-1 rise=1"));
        let measured = values(&[("n_r_45", 5.0), ("n_r_20", 4.0), ("n_r_80", 7.0), ("n_r_10", 3.0), ("n_r_90", 9.0)]);
        let figures = rise.output_figures(&measured, &thresholds).unwrap();
        assert_eq!(figures, EdgeFigures { crossing: 5.0, slew: 6.0, slew_20_80: 3.0, slew_10_90: 6.0 });

        // A falling edge crosses the upper threshold first
        let fall = Probe { name: "n_f".to_string(), node: "n".to_string(), edge: Edge::Fall, after: 0.0 };
        let measured = values(&[
            ("n_f_55", 5.0),
            ("n_f_30", 6.0),
            ("n_f_70", 4.5),
            ("n_f_20", 7.0),
            ("n_f_80", 4.0),
            ("n_f_10", 8.0),
            ("n_f_90", 3.0),
        ]);
        let figures = fall.output_figures(&measured, &thresholds).unwrap();
        assert_eq!(figures, EdgeFigures { crossing: 5.0, slew: 3.0, slew_20_80: 3.0, slew_10_90: 5.0 });

        // Ramp time for a 10 ps slew: 10 x 0.5 over a 60 % span
        assert!((thresholds.ramp_time(Edge::Rise, 10.0) - 10.0 * 0.5 / 0.6).abs() < 1e-12);
        assert!((Thresholds::kit_like().ramp_time(Edge::Fall, 10.0) - 12.5).abs() < 1e-12);
    }

    #[test]
    fn missing_garbled_or_reversed_values_fail() {
        let thresholds = Thresholds::kit_like();
        let probe = Probe { name: "n_r".to_string(), node: "n".to_string(), edge: Edge::Rise, after: 1.0 };
        let good = [("n_r_50", 5.0), ("n_r_10", 3.0), ("n_r_90", 9.0), ("n_r_20", 4.0), ("n_r_80", 7.0)];
        assert!(probe.output_figures(&values(&good), &thresholds).is_ok());

        // Missing
        let mut measured = values(&good);
        measured.remove("n_r_80");
        let error = probe.output_figures(&measured, &thresholds).unwrap_err().to_string();
        assert!(error.contains("n_r_80") && error.contains("missing"), "{error}");

        // Not finite, and before the probe's start
        for garbled in [f64::NAN, 0.5] {
            let mut measured = values(&good);
            measured.insert("n_r_50".to_string(), garbled);
            let error = probe.output_figures(&measured, &thresholds).unwrap_err().to_string();
            eprintln!("{error}");
            assert!(error.contains("n_r_50"), "{error}");
        }

        // Thresholds crossed in the wrong order
        let mut measured = values(&good);
        measured.insert("n_r_90".to_string(), 2.0);
        let error = probe.output_figures(&measured, &thresholds).unwrap_err().to_string();
        assert!(error.contains("not later"), "{error}");
    }

    #[test]
    fn threshold_limits() {
        let mut thresholds = Thresholds::kit_like();
        thresholds.slew_lower_pct.fall = 90.0;
        assert!(thresholds.check().unwrap_err().to_string().contains("fall"));
        let mut thresholds = Thresholds::kit_like();
        thresholds.output_pct.rise = 100.0;
        assert!(thresholds.check().is_err());
        thresholds.output_pct.rise = 99.9;
        thresholds.check().unwrap();
        thresholds.slew_derate = 0.0;
        assert!(thresholds.check().unwrap_err().to_string().contains("slew_derate"));
    }
}
