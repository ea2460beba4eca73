use crate::checker;
use crate::config::CellSpec;
use crate::forms;
use crate::geometry::{self, CellLayout};
use crate::place::{self, Placement, RowSpec};
use crate::graph::{self, Graph, VGND, VPWR};
use crate::netlist::{Polarity, Subckt};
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
// Routing problems solved for one order, over every site count and pitch vector
pub const ROUTE_TRIES: usize = 16;
// Pitch vectors tried at one site count, and site counts tried past the least
pub const VECTOR_TRIES: usize = 4;
pub const SITE_TRIES: i64 = 2;
// Tighter shapes solved at the site count that routed
pub const TIGHTEN_TRIES: usize = 3;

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

// Each device's width, on the 0.005 um grid and inside its strip; every refusal names the device's line
fn device_widths(cell: &Subckt) -> Result<Vec<Option<i64>>, String> {
    let at = |line: usize| format!("{}:{}", cell.file.display(), line);
    let mut out = Vec::new();
    for d in &cell.devices {
        let (least, most) = match d.polarity {
            Polarity::N => (NFET_MIN, NFET_STRIP),
            Polarity::P => (PFET_MIN, PFET_STRIP),
        };
        let width = nm(d.width).filter(|w| w % 5 == 0).ok_or_else(|| format!("{}: {} w={} is off the 0.005 um grid", at(d.line), d.name, d.width))?;
        if nm(d.length) != Some(geometry::GATE_LENGTH) {
            return Err(format!("{}: {} l={} but every device is drawn at L = 0.15 um exactly", at(d.line), d.name, d.length));
        }
        if width < least || width > most {
            return Err(format!(
                "{}: {} {} w={} is outside {} to {} um",
                at(d.line),
                d.polarity,
                d.name,
                d.width,
                Decimal::new(least, 3),
                Decimal::new(most, 3)
            ));
        }
        out.push(Some(width));
    }
    for polarity in [Polarity::N, Polarity::P] {
        if cell.devices_of(polarity).is_empty() {
            return Err(format!("{}: {} has no {}", at(cell.line), cell.name, polarity));
        }
    }
    Ok(out)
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
    let widths = device_widths(cell)?;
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
            pins: pins.clone(),
            ground: VGND.to_string(),
            power: VPWR.to_string(),
        };
        let row_widths = |graph: &Graph, row: &order::Row| -> Vec<i64> {
            row.placed.iter().map(|p| widths[graph.edges[p.edge].device].unwrap_or(0)).collect()
        };
        let down_spec = RowSpec { slots: request.down.clone(), widths: row_widths(&down, &found.down) };
        let up_spec = RowSpec { slots: request.up.clone(), widths: row_widths(&up, &found.up) };
        let routed = request.routed();
        let place_spec = place::CellSpec { name: &cell.name, gates: &gates, down: &down_spec, up: &up_spec, routed: &routed };
        let least_sites = place::least_sites(&place_spec);
        progress(&format!(
            "{}: order {} gates {} breaks {} output regions {}, least pitches {} um, {} sites at least",
            cell.name,
            attempt,
            gates.join(" "),
            found.breaks,
            found.output_regions,
            place::least_pitches(&place_spec, true).iter().map(|p| format!("{:.3}", *p as f64 / 1000.0)).collect::<Vec<_>>().join(" "),
            least_sites
        ));

        // site counts upward from the least, each with the few pitch vectors that fit it, each its own problem
        let most_sites = match &best {
            Some((_, _, l)) => (l.width / geometry::SITE - 1).min(least_sites + SITE_TRIES),
            None => least_sites + SITE_TRIES,
        };
        let mut routed_here = None;
        let mut problems = 0;
        let mut skipped = Vec::new();
        'sites: for sites in least_sites..=most_sites {
            let mut at_count = 0;
            for (v, shape) in place::vectors(&place_spec, sites, usize::MAX).iter().enumerate() {
                if problems == ROUTE_TRIES {
                    break 'sites;
                }
                if at_count == VECTOR_TRIES {
                    break;
                }
                let placement = Placement::new(&place_spec, shape, sites)?;
                let grid = Grid::of(&placement);
                if let Some(why) = route::unroutable(&grid, &request) {
                    skipped.push(format!("{} sites, pitches {}: {}", sites, placement.summary(), why));
                    continue;
                }
                problems += 1;
                at_count += 1;
                let route_file = work.join(format!("route{}_{}_{}.smt2", attempt, sites, v));
                match route::solve(&grid, &request, &route_file, ROUTE_RLIMIT) {
                    Ok(r) => {
                        routed_here = Some(r);
                        break 'sites;
                    }
                    Err(e) if e.failure == Failure::Unsat => continue,
                    Err(e) => return Err(e.message),
                }
            }
        }
        // At the site count that routed, tighter shapes are tried too, fewest widened slots first: a widened
        // slot adds diffusion, and with it capacitance, to the nets on either side
        if let Some(found_routing) = &routed_here {
            let sites = found_routing.grid.place.width / geometry::SITE;
            let found_span = found_routing.grid.place.span;
            let mut tighter = Vec::new();
            for shape in place::vectors(&place_spec, sites, usize::MAX) {
                let placement = Placement::new(&place_spec, &shape, sites)?;
                if placement.span < found_span {
                    tighter.push(placement);
                }
            }
            tighter.sort_by_key(|p| (p.widened(), p.span));
            let mut solved = 0;
            for (v, placement) in tighter.iter().enumerate() {
                if solved == TIGHTEN_TRIES {
                    break;
                }
                let grid = Grid::of(placement);
                if route::unroutable(&grid, &request).is_some() {
                    continue;
                }
                solved += 1;
                let route_file = work.join(format!("tighter{}_{}_{}.smt2", attempt, sites, v));
                match route::solve(&grid, &request, &route_file, ROUTE_RLIMIT) {
                    Ok(r) => {
                        routed_here = Some(r);
                        break;
                    }
                    Err(e) if e.failure == Failure::Unsat => continue,
                    Err(e) => return Err(e.message),
                }
            }
        }
        let routing = match routed_here {
            Some(r) => r,
            None => {
                skipped.sort();
                skipped.dedup();
                failures.push(format!(
                    "{}: gates {} with {} breaks: no routing in {} to {} sites ({} problems solved, {} shapes refused before solving{}{})",
                    file.display(),
                    gates.join(" "),
                    found.breaks,
                    least_sites,
                    most_sites,
                    problems,
                    skipped.len(),
                    if skipped.is_empty() { "" } else { ", the first: " },
                    skipped.first().cloned().unwrap_or_default()
                ));
                continue;
            }
        };
        let layout = geometry::draw(&cell.name, &gates, &routing, &pins)?;
        progress(&format!(
            "{}: route {} width {} nm, slot pitches {} um, {} split slots, {} li1 squares",
            cell.name,
            attempt,
            layout.width,
            routing.grid.place.summary(),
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
