use crate::graph::{Edge, Graph, VGND, VPWR};
use crate::netlist::Polarity;
use crate::smt::{self, SolveError};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub edge: usize,
    pub flipped: bool,
}

// One row: the edges left to right, each with its left and right nets
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub polarity: Polarity,
    pub placed: Vec<Placed>,
    pub breaks: Vec<bool>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Order {
    pub down: Row,
    pub up: Row,
    pub breaks: usize,
    pub output_regions: usize,
}

impl Row {
    pub fn ends<'a>(&self, graph: &'a Graph, column: usize) -> (&'a str, &'a str) {
        let p = &self.placed[column];
        let e: &Edge = &graph.edges[p.edge];
        if p.flipped { (&e.b, &e.a) } else { (&e.a, &e.b) }
    }

    // The strip as drawn, nets and gates left to right with | at a break: "na A2 VGND A1 na B1 Y"
    pub fn strip(&self, graph: &Graph) -> String {
        let mut words = Vec::new();
        for column in 0..self.placed.len() {
            let (left, right) = self.ends(graph, column);
            if column > 0 && self.breaks[column - 1] {
                words.push("|");
            }
            if column == 0 || self.breaks[column - 1] {
                words.push(left);
            }
            words.push(&graph.edges[self.placed[column].edge].gate);
            words.push(right);
        }
        words.join(" ")
    }

    // Diffusion regions in order; a break splits one slot into two regions
    pub fn regions<'a>(&self, graph: &'a Graph) -> Vec<&'a str> {
        let mut out = Vec::new();
        for column in 0..self.placed.len() {
            let (left, right) = self.ends(graph, column);
            if column == 0 || self.breaks[column - 1] {
                out.push(left);
            }
            out.push(right);
        }
        out
    }
}

pub struct Problem<'a> {
    pub down: &'a Graph,
    pub up: &'a Graph,
    pub output: &'a str,
}

fn ids(problem: &Problem) -> (BTreeMap<String, usize>, BTreeMap<String, usize>) {
    let mut nets = BTreeMap::new();
    let mut gates = BTreeMap::new();
    for graph in [problem.down, problem.up] {
        for e in &graph.edges {
            for n in [&e.a, &e.b] {
                let next = nets.len() + 1;
                nets.entry(n.clone()).or_insert(next);
            }
            let next = gates.len() + 1;
            gates.entry(e.gate.clone()).or_insert(next);
        }
    }
    (nets, gates)
}

fn tag(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "n",
        Polarity::P => "p",
    }
}

// The order problem: one column per device pair, a flip per device and a break flag per neighbour pair
pub fn write(problem: &Problem, excluded: &[Order]) -> Result<String, String> {
    let columns = problem.down.edges.len();
    if problem.up.edges.len() != columns {
        return Err(format!(
            "{} nfets against {} pfets; rows with a device opposite a gap are not drawn yet",
            columns,
            problem.up.edges.len()
        ));
    }
    let mut gate_count: BTreeMap<&str, i64> = BTreeMap::new();
    for e in &problem.down.edges {
        *gate_count.entry(&e.gate).or_default() += 1;
    }
    for e in &problem.up.edges {
        *gate_count.entry(&e.gate).or_default() -= 1;
    }
    if let Some((gate, _)) = gate_count.iter().find(|(_, c)| **c != 0) {
        return Err(format!("gate {} has unequal device counts in the two rows, so no column pairs them", gate));
    }
    let (nets, gates) = ids(problem);
    let output = *nets.get(problem.output).ok_or_else(|| format!("output {} is on no device", problem.output))?;
    let mut s = String::new();
    writeln!(s, "; restick order problem").unwrap();
    for graph in [problem.down, problem.up] {
        let r = tag(graph.polarity);
        for (d, e) in graph.edges.iter().enumerate() {
            writeln!(s, "(declare-const f{}_{} Bool)", r, d).unwrap();
            for k in 0..columns {
                writeln!(s, "(declare-const x{}_{}_{} Bool)", r, d, k).unwrap();
            }
            let any: Vec<String> = (0..columns).map(|k| format!("x{}_{}_{}", r, d, k)).collect();
            writeln!(s, "(assert ((_ pbeq 1 {}) {}))", vec!["1"; columns].join(" "), any.join(" ")).unwrap();
            let _ = e;
        }
        for k in 0..columns {
            writeln!(s, "(declare-const l{}_{} Int)", r, k).unwrap();
            writeln!(s, "(declare-const r{}_{} Int)", r, k).unwrap();
            writeln!(s, "(declare-const g{}_{} Int)", r, k).unwrap();
            let here: Vec<String> = (0..graph.edges.len()).map(|d| format!("x{}_{}_{}", r, d, k)).collect();
            writeln!(s, "(assert ((_ pbeq 1 {}) {}))", vec!["1"; columns].join(" "), here.join(" ")).unwrap();
            for (d, e) in graph.edges.iter().enumerate() {
                let (a, b) = (nets[&e.a], nets[&e.b]);
                writeln!(
                    s,
                    "(assert (=> x{r}_{d}_{k} (and (= l{r}_{k} (ite f{r}_{d} {b} {a})) (= r{r}_{k} (ite f{r}_{d} {a} {b})) (= g{r}_{k} {g}))))",
                    r = r,
                    d = d,
                    k = k,
                    a = a,
                    b = b,
                    g = gates[&e.gate]
                )
                .unwrap();
            }
        }
        for k in 0..columns.saturating_sub(1) {
            writeln!(s, "(declare-const b{}_{} Bool)", r, k).unwrap();
            writeln!(s, "(assert (= b{r}_{k} (not (= r{r}_{k} l{r}_{j}))))", r = r, k = k, j = k + 1).unwrap();
        }
    }
    for k in 0..columns {
        writeln!(s, "(assert (= gn_{k} gp_{k}))", k = k).unwrap();
    }

    // breaks first, then diffusion regions on the output, then slots split by a break in either row
    let mut splits = vec!["0".to_string()];
    for k in 0..columns.saturating_sub(1) {
        splits.push(format!("(ite (or bn_{k} bp_{k}) 1 0)", k = k));
    }
    let mut breaks = vec!["0".to_string()];
    let mut regions = vec!["0".to_string()];
    for r in ["n", "p"] {
        for k in 0..columns.saturating_sub(1) {
            breaks.push(format!("(ite b{}_{} 1 0)", r, k));
            regions.push(format!(
                "(ite (= r{r}_{k} {o}) 1 0) (ite (and b{r}_{k} (= l{r}_{j} {o})) 1 0)",
                r = r,
                k = k,
                j = k + 1,
                o = output
            ));
        }
        regions.push(format!("(ite (= l{}_0 {}) 1 0)", r, output));
        regions.push(format!("(ite (= r{}_{} {}) 1 0)", r, columns - 1, output));
    }
    writeln!(s, "(declare-const breaks Int)\n(assert (= breaks (+ {})))", breaks.join(" ")).unwrap();
    writeln!(s, "(declare-const regions Int)\n(assert (= regions (+ {})))", regions.join(" ")).unwrap();
    writeln!(s, "(declare-const splits Int)\n(assert (= splits (+ {})))", splits.join(" ")).unwrap();

    // then fingers of one input side by side, which share one pad on a strap and leave the channel clear
    let mut straps = vec!["0".to_string()];
    for k in 0..columns.saturating_sub(1) {
        straps.push(format!("(ite (= gn_{k} gn_{j}) 1 0)", k = k, j = k + 1));
    }
    writeln!(s, "(declare-const straps Int)\n(assert (= straps (+ {})))", straps.join(" ")).unwrap();

    // last, the span of every net but the supplies from its leftmost to its rightmost region over both
    // strips, which li1 must cover: an inner node that an order splits to both ends of a strip costs most
    let mut spans = vec!["0".to_string()];
    for id in nets.iter().filter(|(net, _)| net.as_str() != VGND && net.as_str() != VPWR).map(|(_, id)| id) {
        writeln!(s, "(declare-const lo_{id} Int)\n(declare-const hi_{id} Int)\n(assert (<= lo_{id} hi_{id}))", id = id).unwrap();
        for r in ["n", "p"] {
            for k in 0..columns {
                writeln!(s, "(assert (=> (= l{r}_{k} {id}) (and (<= lo_{id} {k}) (>= hi_{id} {k}))))", r = r, k = k, id = id).unwrap();
                writeln!(s, "(assert (=> (= r{r}_{k} {id}) (and (<= lo_{id} {j}) (>= hi_{id} {j}))))", r = r, k = k, j = k + 1, id = id).unwrap();
            }
        }
        spans.push(format!("(- hi_{id} lo_{id})", id = id));
    }
    writeln!(s, "(declare-const span Int)\n(assert (= span (+ {})))", spans.join(" ")).unwrap();

    // orders already tried, with their mirror images
    for order in excluded {
        for mirror in [false, true] {
            let mut terms = Vec::new();
            for (graph, row) in [(problem.down, &order.down), (problem.up, &order.up)] {
                let r = tag(graph.polarity);
                for (k, p) in row.placed.iter().enumerate() {
                    let column = if mirror { columns - 1 - k } else { k };
                    let flip = p.flipped != mirror;
                    terms.push(format!("x{}_{}_{}", r, p.edge, column));
                    terms.push(if flip { format!("f{}_{}", r, p.edge) } else { format!("(not f{}_{})", r, p.edge) });
                }
            }
            writeln!(s, "(assert (not (and {})))", terms.join(" ")).unwrap();
        }
    }
    writeln!(s, "(minimize breaks)\n(minimize regions)\n(minimize splits)\n(maximize straps)\n(minimize span)").unwrap();
    Ok(s)
}

// The same problem as a question with no objective: is there an order that scores better than the given
// breaks, output regions and split slots, taken in that order?
pub fn write_better(problem: &Problem, than: (usize, usize, usize)) -> Result<String, String> {
    let text = write(problem, &[])?;
    let mut s: String = text.lines().filter(|l| !l.starts_with("(minimize ")).map(|l| format!("{}\n", l)).collect();
    let (b, r, k) = than;
    writeln!(s, "(assert (or (< breaks {b}) (and (= breaks {b}) (or (< regions {r}) (and (= regions {r}) (< splits {k}))))))", b = b, r = r, k = k)
        .unwrap();
    Ok(s)
}

// A gate list fits the problem when it names each gate as many times as the gate has columns
pub fn check_gates(problem: &Problem, gates: &[String]) -> Result<(), String> {
    let columns = problem.down.edges.len();
    let mut wanted: BTreeMap<&str, usize> = BTreeMap::new();
    for e in &problem.down.edges {
        *wanted.entry(&e.gate).or_default() += 1;
    }
    let cell_gates = wanted.keys().copied().collect::<Vec<_>>().join(" ");
    if gates.len() != columns {
        return Err(format!("{} gates are listed for {} columns (gates {})", gates.len(), columns, cell_gates));
    }
    if let Some(foreign) = gates.iter().find(|g| !wanted.contains_key(g.as_str())) {
        return Err(format!("{} is no gate of the cell (gates {})", foreign, cell_gates));
    }
    let mut given: BTreeMap<&str, usize> = BTreeMap::new();
    for g in gates {
        *given.entry(g).or_default() += 1;
    }
    for (gate, count) in &wanted {
        let listed = given.get(gate).copied().unwrap_or(0);
        if listed != *count {
            return Err(format!("{} is listed {} times but has {} columns", gate, listed, count));
        }
    }
    Ok(())
}

// Left net, gate and right net of every column of a strip as Row::strip writes it
pub fn read_strip(text: &str, columns: usize) -> Result<Vec<(String, String, String)>, String> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let mut out = Vec::new();
    let mut at = 0;
    let mut left = words.first().ok_or("the strip is empty")?.to_string();
    at += 1;
    while at < words.len() {
        if words[at] == "|" {
            left = words.get(at + 1).ok_or("the strip ends at a break")?.to_string();
            at += 2;
            continue;
        }
        let right = words.get(at + 1).ok_or_else(|| format!("gate {} has no net on its right", words[at]))?.to_string();
        if right == "|" {
            return Err(format!("gate {} has a break on its right", words[at]));
        }
        out.push((left, words[at].to_string(), right.clone()));
        left = right;
        at += 2;
    }
    if out.len() != columns {
        return Err(format!("the strip holds {} gates for {} columns", out.len(), columns));
    }
    Ok(out)
}

// The order problem's assertions with every column's gate fixed, and its objectives apart
fn gates_fixed(problem: &Problem, gates: &[String]) -> Result<(String, String), String> {
    check_gates(problem, gates)?;
    let (_, ids) = ids(problem);
    let text = write(problem, &[])?;
    let (head, objectives) = text.split_at(text.find("(minimize ").unwrap_or(text.len()));
    let mut s = head.to_string();
    for (k, gate) in gates.iter().enumerate() {
        writeln!(s, "(assert (= gn_{} {}))", k, ids[gate]).unwrap();
    }
    Ok((s, objectives.to_string()))
}

// The order problem with every column's gate fixed and the flips and breaks left to the objectives
pub fn write_gates(problem: &Problem, gates: &[String]) -> Result<String, String> {
    let (s, objectives) = gates_fixed(problem, gates)?;
    Ok(s + &objectives)
}

// The order problem with every column's gate, and every device's ends in both strips, fixed as stored
pub fn write_fixed(problem: &Problem, gates: &[String], strips: (&str, &str)) -> Result<String, String> {
    let (mut s, objectives) = gates_fixed(problem, gates)?;
    let (nets, _) = ids(problem);
    for (graph, strip) in [(problem.down, strips.0), (problem.up, strips.1)] {
        let r = tag(graph.polarity);
        let columns = read_strip(strip, gates.len()).map_err(|e| format!("{} strip \"{}\": {}", graph.polarity, strip, e))?;
        for (k, (left, gate, right)) in columns.iter().enumerate() {
            if gate != &gates[k] {
                return Err(format!("{} strip \"{}\" has {} in column {} where the gates have {}", graph.polarity, strip, gate, k, gates[k]));
            }
            let id = |net: &str| nets.get(net).copied().ok_or_else(|| format!("{} strip \"{}\": {} is on no {}", graph.polarity, strip, net, graph.polarity));
            writeln!(s, "(assert (and (= l{r}_{k} {}) (= r{r}_{k} {})))", id(left)?, id(right)?, r = r, k = k).unwrap();
        }
    }
    Ok(s + &objectives)
}

pub fn read(problem: &Problem, model: &smt::Model) -> Result<Order, String> {
    let columns = problem.down.edges.len();
    let mut rows = Vec::new();
    for graph in [problem.down, problem.up] {
        let r = tag(graph.polarity);
        let mut placed = Vec::new();
        for k in 0..columns {
            let mut found = None;
            for d in 0..graph.edges.len() {
                if model.bool(&format!("x{}_{}_{}", r, d, k))? {
                    found = Some(Placed { edge: d, flipped: model.bool(&format!("f{}_{}", r, d))? });
                }
            }
            placed.push(found.ok_or_else(|| format!("{}: column {} of the {} row is empty", model.file.display(), k, graph.polarity))?);
        }
        let mut breaks = Vec::new();
        for k in 0..columns.saturating_sub(1) {
            breaks.push(model.bool(&format!("b{}_{}", r, k))?);
        }
        rows.push(Row { polarity: graph.polarity, placed, breaks });
    }
    let up = rows.pop().unwrap();
    let down = rows.pop().unwrap();
    Ok(Order {
        down,
        up,
        breaks: model.int("breaks")? as usize,
        output_regions: model.int("regions")? as usize,
    })
}

pub fn solve(problem: &Problem, excluded: &[Order], file: &Path, runner: &mut smt::Runner, rlimit: u64) -> Result<Order, SolveError> {
    let text = write(problem, excluded).map_err(SolveError::other)?;
    std::fs::write(file, text).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    let model = runner.solve(file, rlimit)?;
    read(problem, &model).map_err(SolveError::other)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strips_are_read_column_by_column() {
        let columns = read_strip("VGND A2 na A1 Y | Y C1 VGND", 3).unwrap();
        let triple = |l: &str, g: &str, r: &str| (l.to_string(), g.to_string(), r.to_string());
        assert_eq!(columns, vec![triple("VGND", "A2", "na"), triple("na", "A1", "Y"), triple("Y", "C1", "VGND")]);
        for (text, count, expected) in [
            ("VGND A2 na A1 Y", 3, "2 gates for 3 columns"),
            ("VGND A2 na A1", 2, "A1 has no net on its right"),
            ("VGND A2 | na A1 Y", 2, "A2 has a break on its right"),
            ("VGND A2 na |", 1, "ends at a break"),
            ("", 1, "empty"),
        ] {
            let error = read_strip(text, count).unwrap_err();
            assert!(error.contains(expected), "{}: {}", text, error);
        }
    }
    use crate::{checker, config, netlist};
    use std::path::{Path, PathBuf};

    fn solve_cell(name: &str, file: &str) -> Order {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = config::cell_spec(&root.join("cells/cells.toml"), name).unwrap();
        let cell = netlist::read_cell(&root.join(file), name).unwrap();
        let down = Graph::of(&cell, Polarity::N);
        let up = Graph::of(&cell, Polarity::P);
        let dir = PathBuf::from("build/test/order");
        std::fs::create_dir_all(&dir).unwrap();
        let problem = Problem { down: &down, up: &up, output: &spec.output };
        let mut runner = smt::Runner::start().unwrap();
        let order = solve(&problem, &[], &dir.join(format!("{}.smt2", name)), &mut runner, 20_000_000).unwrap();
        runner.finish().unwrap();
        checker::check(&down, &up, &order, &spec.output).unwrap();
        order
    }

    // Worked out: the pull-down VGND-A1-na-A2-VGND then na-B1-Y and the pull-up
    // VPWR-A1-pa-A2-Y-B1-VPWR walk A1, A2, B1 in both rows, so no break is needed.
    // Y touches one nfet region and one pfet region, the least possible.
    #[test]
    fn oai21_needs_no_break() {
        let order = solve_cell("re_oai21_1", "cells/re_oai21_1.cdl");
        assert_eq!((order.breaks, order.output_regions), (0, 2));
    }

    // re_aoi21_2 has 0 breaks and 3 output regions in several gate orders. Fingers side by side come next:
    // A2 A1 B1 B1 A1 A2 sets one pair, A2 A1 A1 A2 B1 B1 two. Among the orders with two pairs, A2 A2 A1 B1 B1 A1
    // puts one inner node at both ends of the nfet strip (span 12 against 9), so the span must turn it down.
    #[test]
    fn folded_fingers_go_side_by_side_and_inner_nodes_stay_short() {
        let order = solve_cell("re_aoi21_2", "cells/re_aoi21_2.cdl");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = netlist::read_cell(&root.join("cells/re_aoi21_2.cdl"), "re_aoi21_2").unwrap();
        let down = Graph::of(&cell, Polarity::N);
        let gates: Vec<&str> = order.down.placed.iter().map(|p| down.edges[p.edge].gate.as_str()).collect();
        assert_eq!((order.breaks, order.output_regions), (0, 3));
        let pairs = gates.windows(2).filter(|w| w[0] == w[1]).count();
        assert_eq!(pairs, 2, "{:?}", gates);
        let regions = order.down.regions(&down);
        let inner = |net: &&str| *net != "Y" && *net != VGND && *net != VPWR;
        let ends = [regions[0], regions[regions.len() - 1]];
        assert!(!(inner(&ends[0]) && ends[0] == ends[1]), "{}", order.down.strip(&down));
        assert!(gates == ["A2", "A1", "A1", "A2", "B1", "B1"] || gates == ["B1", "B1", "A2", "A1", "A1", "A2"], "{:?}", gates);
    }

    const C1_BETWEEN: &str = "tests/fixtures/re_aoi221_1_c1_between.cdl";

    // Worked out: with C1 between the pairs, the pull-up pa|VPWR|pa|pc|Y|pc and the pull-down
    // Y|na|VGND|Y|nb|VGND share the gate order A1 A2 C1 B1 B2, so no break is needed. Y sits on
    // one pfet region and two nfet regions; two nfet stacks and C1 end on Y, so no order does better.
    #[test]
    fn aoi221_needs_no_break() {
        let order = solve_cell("re_aoi221_1", C1_BETWEEN);
        assert_eq!((order.breaks, order.output_regions), (0, 3));
    }

    // re_aoi221_1's best is 0 breaks, 3 output regions and 0 split slots: nothing beats that, and
    // anything a step worse in any one count, or worse in breaks but better in the rest, is beaten
    #[test]
    fn better_is_asked_in_the_order_breaks_regions_splits() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = config::cell_spec(&root.join("cells/cells.toml"), "re_aoi221_1").unwrap();
        let cell = netlist::read_cell(&root.join(C1_BETWEEN), "re_aoi221_1").unwrap();
        let (down, up) = (Graph::of(&cell, Polarity::N), Graph::of(&cell, Polarity::P));
        let problem = Problem { down: &down, up: &up, output: &spec.output };
        let dir = crate::test_folder("order/better");
        let mut runner = smt::Runner::start().unwrap();
        let mut ask = |than: (usize, usize, usize)| {
            let file = dir.join(format!("better_{}_{}_{}.smt2", than.0, than.1, than.2));
            std::fs::write(&file, write_better(&problem, than).unwrap()).unwrap();
            match runner.solve(&file, 20_000_000) {
                Ok(_) => true,
                Err(e) if e.failure == smt::Failure::Unsat => false,
                Err(e) => panic!("{}", e.message),
            }
        };
        assert!(!ask((0, 3, 0)));
        assert!(ask((0, 3, 1)));
        assert!(ask((0, 4, 0)));
        assert!(ask((1, 0, 0)));
        assert!(!ask((0, 2, 9)));
        runner.finish().unwrap();
    }

    fn solve_text(test: &str, text: &str) -> Order {
        let path = crate::test_folder(&format!("order/{}", test)).join("case.cdl");
        std::fs::write(&path, text).unwrap();
        let cell = netlist::read_cell(&path, "case").unwrap();
        let (down, up) = (Graph::of(&cell, Polarity::N), Graph::of(&cell, Polarity::P));
        let problem = Problem { down: &down, up: &up, output: "Y" };
        let mut runner = smt::Runner::start().unwrap();
        let order = solve(&problem, &[], &path.with_extension("smt2"), &mut runner, 20_000_000).unwrap();
        runner.finish().unwrap();
        checker::check(&down, &up, &order, "Y").unwrap();
        order
    }

    // Y = !((A + B + C + D + E) & F & G), the parallel group first or F first from the output.
    // A diffusion region touches at most two devices, so Y needs at least half its device ends,
    // rounded up, in each strip. With the group on Y that is 3 nfet and 2 pfet regions (five and
    // three ends); with F on Y it is 1 and 2 (one and three ends). This is the drive optimisation
    // of Lesson 3, slides 86 and 87, where the transistors on the output fall from 5 to 3.
    #[test]
    fn series_device_on_the_output_cuts_its_regions() {
        let pfets = "MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 p3 C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 p4 D p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP4 Y E p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP5 Y F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP6 Y G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
";
        let nfets = |group: (&str, &str), f: (&str, &str)| {
            let mut s = String::new();
            for (k, g) in ["A", "B", "C", "D", "E"].iter().enumerate() {
                s += &format!("MN{} {} {} {} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", k, group.0, g, group.1);
            }
            s += &format!("MN5 {} F {} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", f.0, f.1);
            s + "MN6 n2 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        };
        let cell = |nfets: String| format!(".SUBCKT case A B C D E F G VGND VNB VPB VPWR Y\n{}{}.ENDS case\n", pfets, nfets);
        let group_first = solve_text("regions_group_first", &cell(nfets(("Y", "n1"), ("n1", "n2"))));
        let f_first = solve_text("regions_f_first", &cell(nfets(("n1", "n2"), ("Y", "n1"))));
        assert_eq!((group_first.breaks, group_first.output_regions), (0, 5));
        assert_eq!((f_first.breaks, f_first.output_regions), (0, 3));
    }
}
