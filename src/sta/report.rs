// Calculator reports

use std::fmt::Write;

use super::timer::{PathPoint, Timed};
use super::Timing;
use crate::edge::Edge;

/// A figure in ps or fF with four decimals, or "-" where there is none.
fn figure(value: Option<f64>) -> String {
    value.map_or_else(|| "-".to_string(), |value| format!("{value:.4}"))
}

/// Every pin in topological order: arrival and slew per edge, and the load a
/// driver sees per edge.
pub fn pin_table(timing: &Timing) -> String {
    let width = timing.pins.iter().map(|pin| pin.name.len()).max().unwrap_or(3).max(3);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{:<width$}  {:>11} {:>11} {:>11} {:>11} {:>10} {:>10}",
        "pin", "rise_arr_ps", "rise_slew", "fall_arr_ps", "fall_slew", "rise_ff", "fall_ff"
    );
    for pin in &timing.pins {
        let arrival = |edge: Edge| figure(pin.edge(edge).map(|timing| timing.arrival_ps));
        let slew = |edge: Edge| figure(pin.edge(edge).map(|timing| timing.slew_ps));
        let load = |edge: Edge| figure(pin.load_ff.map(|load| load.get(edge)));
        let _ = writeln!(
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
        let timing = timed.timing.pin(&point.pin).and_then(|pin| pin.edge(point.edge));
        let load = timed.timing.pin(&point.pin).and_then(|pin| pin.load_ff.map(|load| load.get(point.edge)));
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
