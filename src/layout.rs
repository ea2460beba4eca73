use crate::checker;
use crate::config::CellSpec;
use crate::forms;
use crate::geometry::{self, CellLayout, Strips};
use crate::graph::{self, Graph, VGND, VPWR};
use crate::netlist::{Device, Polarity, Subckt};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;
use crate::order::{self, Order, Problem};
use crate::route::{self, Grid, Request, Routing, Slot};
use crate::smt::{self, Failure, SolveError};
use std::fmt::Write;
use std::path::Path;

pub const ORDER_RLIMIT: u64 = 20_000_000;
pub const ROUTE_RLIMIT: u64 = 400_000_000;
// Orders of equal breaks and output regions that are routed before the narrowest is kept, and
// orders of one break count that may fail to route before the search moves to more breaks
pub const ORDER_TRIES: usize = 6;
// Orders tried in all, over every break count
pub const ORDER_LIMIT: usize = 4 * ORDER_TRIES;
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

// The nets of each slot of a row, both of them where the row breaks
fn strip_slots(graph: &Graph, row: &order::Row) -> Vec<Slot> {
    let columns = row.placed.len();
    if columns == 0 {
        return Vec::new();
    }
    let slot = |k: usize| {
        if k == 0 {
            return Slot::Through(row.ends(graph, 0).0.to_string());
        }
        let left = row.ends(graph, k - 1).1.to_string();
        if k < columns && row.breaks[k - 1] {
            Slot::Broken(left, row.ends(graph, k).0.to_string())
        } else {
            Slot::Through(left)
        }
    };
    (0..=columns).map(slot).collect()
}

// The best order not yet tried that has at least the given number of breaks
fn next_order(problem: &Problem, tried: &[Order], least_breaks: usize, file: &Path) -> Result<Order, SolveError> {
    if least_breaks == 0 {
        return order::solve(problem, tried, file, ORDER_RLIMIT);
    }
    let mut text = order::write(problem, tried).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    writeln!(text, "(assert (>= breaks {}))", least_breaks).unwrap();
    std::fs::write(file, text).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    let model = smt::solve(file, ORDER_RLIMIT)?;
    order::read(problem, &model).map_err(SolveError::other)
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
    let mut least_breaks = 0;
    let (mut breaks_now, mut orders_now) = (0, 0);
    for attempt in 0..ORDER_LIMIT {
        if best.is_some() && orders_now == ORDER_TRIES {
            break;
        }
        let file = work.join(format!("order{}.smt2", attempt));
        let found = match next_order(&problem, &tried, least_breaks, &file) {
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

        // orders of one break count, counted so that a count whose orders all fail gives way to the next
        if found.breaks != breaks_now {
            (breaks_now, orders_now) = (found.breaks, 0);
        }
        orders_now += 1;
        if orders_now == ORDER_TRIES {
            least_breaks = found.breaks + 1;
        }

        let gates: Vec<String> = found.down.placed.iter().map(|p| down.edges[p.edge].gate.clone()).collect();
        let request = Request {
            gates: gates.clone(),
            down: strip_slots(&down, &found.down),
            up: strip_slots(&up, &found.up),
            down_rows: geometry::nfet_rows(nfet_width),
            up_rows: geometry::pfet_rows(pfet_width),
            pins: pins.clone(),
            ground: VGND.to_string(),
            power: VPWR.to_string(),
        };
        let splits = request.splits();
        progress(&format!(
            "{}: order {} gates {} breaks {} output regions {}",
            cell.name,
            attempt,
            gates.join(" "),
            found.breaks,
            found.output_regions
        ));
        let mut routed = None;
        for (option, wide) in Grid::wide_options(gates.len(), &splits).iter().enumerate().take(WIDE_TRIES) {
            let route_file = work.join(format!("route{}_{}.smt2", attempt, option));
            match route::solve(&Grid::new(gates.len(), wide, &splits), &request, &route_file, ROUTE_RLIMIT) {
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
                failures.push(format!(
                    "{}: gates {} with {} breaks: no routing with up to {} sets of widened slots",
                    file.display(),
                    gates.join(" "),
                    found.breaks,
                    WIDE_TRIES
                ));
                continue;
            }
        };
        let (nfet_breaks, pfet_breaks) = (route::broken(&request.down), route::broken(&request.up));
        let strips = Strips { gates: &gates, nfet_width, pfet_width, nfet_breaks: &nfet_breaks, pfet_breaks: &pfet_breaks };
        let layout = geometry::draw(&cell.name, &strips, &routing, &pins)?;
        progress(&format!(
            "{}: route {} width {} nm, {} widened slots, {} split slots, {} li1 squares",
            cell.name,
            attempt,
            layout.width,
            routing.wide.len(),
            routing.grid.splits.len(),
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
