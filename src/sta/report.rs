// Calculator reports

use std::fmt::Write;

use super::timer::{Check, CheckKind, PathPoint, Timed};
use super::Timing;
use crate::edge::Edge;

/// A figure in ps or fF with four decimals, or "-" where there is none.
fn figure(value: Option<f64>) -> String {
    value.map_or_else(|| "-".to_string(), |value| format!("{value:.4}"))
}

/// Every pin in topological order: arrival and slew per edge, the load a
/// driver sees per edge, and, where the run has required times, the required
/// time and slack per edge.
pub fn pin_table(timing: &Timing) -> String {
    let width = timing.pins.iter().map(|pin| pin.name.len()).max().unwrap_or(3).max(3);
    let checked = timing.pins.iter().any(|pin| pin.required_ps.rise.is_some() || pin.required_ps.fall.is_some());
    let mut text = String::new();
    let _ = write!(
        text,
        "{:<width$}  {:>11} {:>11} {:>11} {:>11} {:>10} {:>10}",
        "pin", "rise_arr_ps", "rise_slew", "fall_arr_ps", "fall_slew", "rise_ff", "fall_ff"
    );
    if checked {
        let _ = write!(text, " {:>11} {:>11} {:>11} {:>11}", "rise_req_ps", "rise_slack", "fall_req_ps", "fall_slack");
    }
    text.push('\n');
    for pin in &timing.pins {
        let arrival = |edge: Edge| figure(pin.edge(edge).map(|timing| timing.arrival_ps));
        let slew = |edge: Edge| figure(pin.edge(edge).map(|timing| timing.slew_ps));
        let load = |edge: Edge| figure(pin.load_ff.map(|load| load.get(edge)));
        let _ = write!(
            text,
            "{:<width$}  {:>11} {:>11} {:>11} {:>11} {:>10} {:>10}",
            pin.name,
            arrival(Edge::Rise),
            slew(Edge::Rise),
            arrival(Edge::Fall),
            slew(Edge::Fall),
            load(Edge::Rise),
            load(Edge::Fall)
        );
        if checked {
            let required = |edge: Edge| figure(pin.required_ps.get(edge));
            let slack = |edge: Edge| {
                figure(pin.required_ps.get(edge).zip(pin.edge(edge)).map(|(required, timing)| required - timing.arrival_ps))
            };
            let _ = write!(
                text,
                " {:>11} {:>11} {:>11} {:>11}",
                required(Edge::Rise),
                slack(Edge::Rise),
                required(Edge::Fall),
                slack(Edge::Fall)
            );
        }
        text.push('\n');
    }
    text
}

/// The latest path to an output port in the form of OpenSTA's
/// `report_checks -unconstrained -fields {slew cap input_pins}`.
pub fn path_report(timed: &Timed) -> String {
    let Some(points) = timed.worst_path() else {
        return "No paths found.\n".to_string();
    };
    let rule = "-".repeat(79);
    let mut text = String::new();
    let first = &points[0];
    let last = &points[points.len() - 1];
    let _ = writeln!(text, "Startpoint: {} (input port)", first.pin);
    let _ = writeln!(text, "Endpoint: {} (output port)", last.pin);
    let _ = writeln!(text, "Path Group: unconstrained");
    let _ = writeln!(text, "Path Type: max\n");
    let _ = writeln!(text, "{:>9} {:>9} {:>9} {:>9}   Description", "Cap", "Slew", "Delay", "Time");
    let _ = writeln!(text, "{rule}");
    let mark = |point: &PathPoint| if point.edge == Edge::Rise { "^" } else { "v" };
    let _ = writeln!(
        text,
        "{:>9} {:>9} {:>9.4} {:>9.4} {} input external delay",
        "",
        "",
        first.delay_ps,
        first.arrival_ps,
        mark(first)
    );
    for (index, point) in points.iter().enumerate() {
        let pin = timed.pin(point.node);
        let timing = pin.edge(point.edge);
        let load = pin.load_ff.map(|load| load.get(point.edge));
        let delay = if index == 0 { 0.0 } else { point.delay_ps };
        let _ = writeln!(
            text,
            "{:>9} {:>9} {:>9.4} {:>9.4} {} {} ({})",
            load.map_or(String::new(), |load| format!("{load:.4}")),
            timing.map_or(String::new(), |timing| format!("{:.4}", timing.slew_ps)),
            delay,
            point.arrival_ps,
            mark(point),
            point.pin,
            point.cell
        );
    }
    let _ = writeln!(text, "{:>9} {:>9} {:>9} {:>9.4}   data arrival time", "", "", "", last.arrival_ps);
    let _ = writeln!(text, "{rule}");
    text
}

/// A checked path: its points, start first, and its endpoint's check.
#[derive(Debug, Clone, PartialEq)]
pub struct CheckedPath {
    pub points: Vec<PathPoint>,
    pub check: Check,
    pub slack_ps: f64,
}

/// One row of the path table: cap, slew, delay and time columns, then the text.
fn row(cap: Option<f64>, slew: Option<f64>, delay: Option<f64>, time: f64, mark: &str, text: &str) -> String {
    let column = |value: Option<f64>| value.map_or(String::new(), |value| format!("{value:.4}"));
    format!("{:>9} {:>9} {:>9} {:>9.4} {mark} {text}\n", column(cap), column(slew), column(delay), time)
}

/// A setup path in the form of OpenSTA's `report_checks -path_delay max
/// -fields {slew cap input_pins}`, ideal clocks.
pub fn checked_report(timed: &Timed, path: &CheckedPath) -> String {
    let clock = timed.clock().expect("a checked path has a clock");
    let rule = "-".repeat(79);
    let mark = |edge: Edge| if edge == Edge::Rise { "^" } else { "v" };
    let first = &path.points[0];
    let last = &path.points[path.points.len() - 1];
    let start_register = timed.instance_of(first.node);
    let end_register = timed.instance_of(last.node);
    let flop = format!("(rising edge-triggered flip-flop clocked by {})", clock.name);
    let mut text = String::new();

    // Name the ends
    match start_register {
        Some(instance) => {
            let _ = writeln!(text, "Startpoint: {instance}\n            {flop}");
        }
        None => {
            let _ = writeln!(text, "Startpoint: {} (input port clocked by {})", first.pin, clock.name);
        }
    }
    match (path.check.kind, end_register) {
        (CheckKind::Setup, Some(instance)) => {
            let _ = writeln!(text, "Endpoint: {instance}\n          {flop}");
        }
        _ => {
            let _ = writeln!(text, "Endpoint: {} (output port clocked by {})", last.pin, clock.name);
        }
    }
    let _ = writeln!(text, "Path Group: {}\nPath Type: max\n", clock.name);
    let _ = writeln!(text, "{:>9} {:>9} {:>9} {:>9}   Description", "Cap", "Slew", "Delay", "Time");
    let _ = writeln!(text, "{rule}");

    // Launch: the clock edge, then the input delay of a port
    let launch = clock.waveform_ps.0;
    text += &row(None, Some(0.0), Some(launch), launch, " ", &format!("clock {} (rise edge)", clock.name));
    text += &row(None, None, Some(0.0), launch, " ", "clock network delay (ideal)");
    if start_register.is_none() {
        text += &row(None, None, Some(first.arrival_ps - launch), first.arrival_ps, mark(first.edge), "input external delay");
    }

    // Data path
    for (index, point) in path.points.iter().enumerate() {
        let pin = timed.pin(point.node);
        let slew = pin.edge(point.edge).map(|timing| timing.slew_ps);
        let cap = pin.load_ff.map(|load| load.get(point.edge));
        let delay = if index == 0 { 0.0 } else { point.delay_ps };
        let label = format!("{} ({})", point.pin, point.cell);
        text += &row(cap, slew, Some(delay), point.arrival_ps, mark(point.edge), &label);
    }
    text += &row(None, None, None, last.arrival_ps, " ", "data arrival time");
    let _ = writeln!(text);

    // Capture: the next rising edge, less the external delay or the setup time
    let capture = path.check.capture_ps;
    let required = capture - path.check.margin_ps;
    text += &row(None, Some(0.0), Some(capture), capture, " ", &format!("clock {} (rise edge)", clock.name));
    text += &row(None, None, Some(0.0), capture, " ", "clock network delay (ideal)");
    text += &row(None, None, Some(0.0), capture, " ", "clock reconvergence pessimism");
    match path.check.kind {
        CheckKind::OutputDelay => {
            text += &row(None, None, Some(-path.check.margin_ps), required, " ", "output external delay");
        }
        CheckKind::Setup => {
            let clock_pin = end_register
                .and_then(|instance| timed.resolve(instance, true).first().copied())
                .map(|node| timed.name(node).to_string())
                .unwrap_or_default();
            let cell = &last.cell;
            text += &row(None, None, None, capture, "^", &format!("{clock_pin} ({cell})"));
            text += &row(None, None, Some(-path.check.margin_ps), required, " ", "library setup time");
        }
    }
    text += &row(None, None, None, required, " ", "data required time");
    let _ = writeln!(text, "{rule}");
    text += &row(None, None, None, required, " ", "data required time");
    text += &row(None, None, None, -last.arrival_ps, " ", "data arrival time");
    let _ = writeln!(text, "{rule}");
    let verdict = if path.slack_ps < 0.0 { "VIOLATED" } else { "MET" };
    text += &row(None, None, None, path.slack_ps, " ", &format!("slack ({verdict})"));
    let _ = writeln!(text, "\nMin and hold analysis are not timed.");
    text
}
