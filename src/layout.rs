use crate::checker;
use crate::config::CellSpec;
use crate::forms;
use crate::geometry::{self, CellLayout, Strips};
use crate::graph::{self, Graph, VGND, VPWR};
use crate::netlist::{Device, Polarity, Subckt};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;
use crate::order::{self, Order, Problem};
use crate::route::{self, Grid, Request, Routing};
use crate::smt::Failure;
use std::path::Path;

pub const ORDER_RLIMIT: u64 = 20_000_000;
pub const ROUTE_RLIMIT: u64 = 400_000_000;
// Orders of equal breaks and output regions that are routed before the narrowest is kept
pub const ORDER_TRIES: usize = 6;
// Sets of widened slots tried for one order, fewest first
pub const WIDE_TRIES: usize = 16;

pub const NFET_MIN: i64 = 360;
pub const PFET_MIN: i64 = 420;
pub const NFET_STRIP: i64 = 650;
pub const PFET_STRIP: i64 = 1000;

pub struct Built {
    pub order: Order,
    pub routing: Routing,
    pub layout: CellLayout,
    pub down: Graph,
    pub up: Graph,
    pub tried: usize,
    pub forms: usize,
    pub read_back: graph::ReadBack,
}

fn nm(value: Decimal) -> Option<i64> {
    let scaled = value * Decimal::from(1000);
    if scaled.fract().is_zero() { scaled.to_i64() } else { None }
}

// One width for the whole row, on the 0.005 um grid and inside the strip; every refusal names the device's line
fn row_width(cell: &Subckt, polarity: Polarity, least: i64, most: i64) -> Result<i64, String> {
    let at = |line: usize| format!("{}:{}", cell.file.display(), line);
    let mut first: Option<(i64, &Device)> = None;
    for d in cell.devices_of(polarity) {
        let width = nm(d.width).filter(|w| w % 5 == 0).ok_or_else(|| format!("{}: {} w={} is off the 0.005 um grid", at(d.line), d.name, d.width))?;
        if nm(d.length) != Some(geometry::GATE_LENGTH) {
            return Err(format!("{}: {} l={} but every device is drawn at L = 0.15 um exactly", at(d.line), d.name, d.length));
        }
        if width < least || width > most {
            return Err(format!(
                "{}: {} {} w={} is outside {} to {} um",
                at(d.line),
                polarity,
                d.name,
                d.width,
                Decimal::new(least, 3),
                Decimal::new(most, 3)
            ));
        }
        match first {
            None => first = Some((width, d)),
            Some((w0, d0)) if w0 != width => {
                return Err(format!(
                    "{}: {} {} is {} um wide but {} on line {} is {} um; rows of unequal width are not drawn yet",
                    at(d.line),
                    polarity,
                    d.name,
                    d.width,
                    d0.name,
                    d0.line,
                    d0.width
                ))
            }
            Some(_) => {}
        }
    }
    first.map(|(w, _)| w).ok_or_else(|| format!("{}: {} has no {}", at(cell.line), cell.name, polarity))
}

pub fn strip_nets(graph: &Graph, row: &order::Row) -> Vec<String> {
    row.regions(graph).into_iter().map(|s| s.to_string()).collect()
}

pub fn build(cell: &Subckt, spec: &CellSpec, work: &Path, progress: &mut dyn FnMut(&str)) -> Result<Built, String> {
    let read_back = graph::read_back(cell, spec)?;
    let choice = forms::choose(cell, spec, &read_back, &work.join("forms"), ORDER_RLIMIT)?;
    if !choice.written_is_best() {
        return Err(forms::refusal(cell, &choice));
    }
    let written = forms::key(&choice.written().order);
    progress(&format!(
        "{}: best of {} forms as written, {} breaks, {} output regions, {} split slots",
        cell.name,
        choice.scored.len(),
        written.0,
        written.1,
        written.2
    ));
    let nfet_width = row_width(cell, Polarity::N, NFET_MIN, NFET_STRIP)?;
    let pfet_width = row_width(cell, Polarity::P, PFET_MIN, PFET_STRIP)?;
    let down = Graph::of(cell, Polarity::N);
    let up = Graph::of(cell, Polarity::P);
    let problem = Problem { down: &down, up: &up, output: &spec.output };
    let mut pins: Vec<String> = spec.inputs();
    pins.push(spec.output.clone());

    let mut tried: Vec<Order> = Vec::new();
    let mut best: Option<(Order, Routing, CellLayout)> = None;
    let mut failures = Vec::new();
    for attempt in 0..ORDER_TRIES {
        let file = work.join(format!("order{}.smt2", attempt));
        let found = match order::solve(&problem, &tried, &file, ORDER_RLIMIT) {
            Ok(o) => o,
            Err(e) if attempt > 0 && e.failure == Failure::Unsat => break,
            Err(e) => return Err(e.message),
        };
        checker::check(&down, &up, &found, &spec.output)
            .map_err(|e| format!("{}: checker refuses the solver's order: {}", file.display(), e))?;
        if let Some((best_order, _, _)) = &best {
            if (found.breaks, found.output_regions) > (best_order.breaks, best_order.output_regions) {
                break;
            }
        }
        tried.push(found.clone());
        if found.breaks > 0 {
            failures.push(format!("{}: {} breaks; a broken strip is not drawn yet", file.display(), found.breaks));
            continue;
        }
        let gates: Vec<String> = found.down.placed.iter().map(|p| down.edges[p.edge].gate.clone()).collect();
        let request = Request {
            gates: gates.clone(),
            down: strip_nets(&down, &found.down),
            up: strip_nets(&up, &found.up),
            down_rows: geometry::nfet_rows(nfet_width),
            up_rows: geometry::pfet_rows(pfet_width),
            pins: pins.clone(),
            ground: VGND.to_string(),
            power: VPWR.to_string(),
        };
        progress(&format!(
            "{}: order {} gates {} breaks {} output regions {}",
            cell.name,
            attempt,
            gates.join(" "),
            found.breaks,
            found.output_regions
        ));
        let mut routed = None;
        for (option, wide) in Grid::wide_options(gates.len()).iter().enumerate().take(WIDE_TRIES) {
            let route_file = work.join(format!("route{}_{}.smt2", attempt, option));
            match route::solve(&Grid::new(gates.len(), wide), &request, &route_file, ROUTE_RLIMIT) {
                Ok(r) => {
                    routed = Some(r);
                    break;
                }
                Err(e) if e.failure == Failure::Unsat => continue,
                Err(e) => return Err(e.message),
            }
        }
        let routing = match routed {
            Some(r) => r,
            None => {
                failures.push(format!("order {}: no routing with up to {} widenings tried", attempt, WIDE_TRIES));
                continue;
            }
        };
        let strips = Strips { gates: &gates, nfet_width, pfet_width };
        let layout = geometry::draw(&cell.name, &strips, &routing, &pins)?;
        progress(&format!(
            "{}: route {} width {} nm, {} widened slots, {} li1 squares",
            cell.name,
            attempt,
            layout.width,
            routing.wide.len(),
            routing.li_squares
        ));
        let better = match &best {
            None => true,
            Some((o, r, l)) => {
                (found.breaks, found.output_regions, layout.width, routing.li_squares)
                    < (o.breaks, o.output_regions, l.width, r.li_squares)
            }
        };
        if better {
            best = Some((found, routing, layout));
        }
    }
    let count = tried.len();
    match best {
        Some((order, routing, layout)) => Ok(Built { order, routing, layout, down, up, tried: count, forms: choice.scored.len(), read_back }),
        None => Err(format!("{}: no order could be laid out:\n  {}", cell.name, failures.join("\n  "))),
    }
}
