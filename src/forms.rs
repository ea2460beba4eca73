use crate::checker;
use crate::config::CellSpec;
use crate::graph::{Graph, ReadBack, Tree};
use crate::netlist::{self, Polarity, Subckt};
use crate::order::{self, Order, Problem};
use crate::smt;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// A cell whose series groups allow more orders than this is refused rather than cut short; six
// devices in one stack give exactly this many
pub const MOST_FORMS: usize = 720;

// Both ends of every device, by its index in the cell
#[derive(Clone, Debug, PartialEq)]
pub struct Form {
    pub ends: BTreeMap<usize, (String, String)>,
}

impl Form {
    pub fn graph(&self, row: &Graph) -> Graph {
        let mut out = row.clone();
        for e in &mut out.edges {
            let (a, b) = &self.ends[&e.device];
            e.a = a.clone();
            e.b = b.clone();
        }
        out
    }
}

fn factorial(n: usize) -> usize {
    (1..=n).product()
}

fn count(tree: &Tree) -> usize {
    match tree {
        Tree::Edge(_) => 1,
        Tree::Parallel(children) => children.iter().map(count).fold(1, usize::saturating_mul),
        Tree::Series(children, _) => children.iter().map(count).fold(factorial(children.len()), usize::saturating_mul),
    }
}

// Every order of k items, the identity first
fn permutations(k: usize) -> Vec<Vec<usize>> {
    if k == 0 {
        return vec![Vec::new()];
    }
    let mut out = Vec::new();
    for first in 0..k {
        for rest in permutations(k - 1) {
            let mut p = vec![first];
            p.extend(rest.into_iter().map(|r| if r >= first { r + 1 } else { r }));
            out.push(p);
        }
    }
    out
}

// Every pick of one item from each list, the first items first
fn product<T: Clone>(lists: &[Vec<T>]) -> Vec<Vec<T>> {
    let mut out = vec![Vec::new()];
    for list in lists {
        out = out.iter().flat_map(|head| list.iter().map(move |item| [head.clone(), vec![item.clone()]].concat())).collect();
    }
    out
}

// Series groups in every order, inner nets kept by position. Reordering parallel branches leaves
// the graph as it is, so each such reordering is the same form and is counted once.
fn tree_forms(tree: &Tree) -> Vec<Tree> {
    match tree {
        Tree::Edge(_) => vec![tree.clone()],
        Tree::Parallel(children) => {
            let lists: Vec<Vec<Tree>> = children.iter().map(tree_forms).collect();
            product(&lists).into_iter().map(Tree::Parallel).collect()
        }
        Tree::Series(children, inner) => {
            let lists: Vec<Vec<Tree>> = children.iter().map(tree_forms).collect();
            let mut out = Vec::new();
            for p in permutations(children.len()) {
                let reordered: Vec<Vec<Tree>> = p.iter().map(|i| lists[*i].clone()).collect();
                out.extend(product(&reordered).into_iter().map(|c| Tree::Series(c, inner.clone())));
            }
            out
        }
    }
}

fn realize(tree: &Tree, top: &str, bottom: &str, graph: &Graph, ends: &mut BTreeMap<usize, (String, String)>) {
    match tree {
        Tree::Edge(e) => {
            ends.insert(graph.edges[*e].device, (top.to_string(), bottom.to_string()));
        }
        Tree::Parallel(children) => children.iter().for_each(|c| realize(c, top, bottom, graph, ends)),
        Tree::Series(children, inner) => {
            for (k, child) in children.iter().enumerate() {
                let from = if k == 0 { top } else { &inner[k - 1] };
                let to = if k + 1 == children.len() { bottom } else { &inner[k] };
                realize(child, from, to, graph, ends);
            }
        }
    }
}

fn within_limit(cell: &Subckt, total: usize) -> Result<(), String> {
    if total > MOST_FORMS {
        return Err(format!(
            "{}:{}: {} has {} forms, more than the {} that form choice tries",
            cell.file.display(),
            cell.line,
            cell.name,
            total,
            MOST_FORMS
        ));
    }
    Ok(())
}

// Every form of the cell, the written one first
pub fn forms(cell: &Subckt, read_back: &ReadBack) -> Result<Vec<Form>, String> {
    let networks: Vec<_> = read_back.stages.iter().flat_map(|s| [&s.down, &s.up]).collect();
    within_limit(cell, networks.iter().map(|n| count(&n.tree)).fold(1, usize::saturating_mul))?;
    let lists: Vec<Vec<Tree>> = networks.iter().map(|n| tree_forms(&n.tree)).collect();
    let mut out = Vec::new();
    for pick in product(&lists) {
        let mut ends = BTreeMap::new();
        for (tree, network) in pick.iter().zip(&networks) {
            realize(tree, &network.top, &network.bottom, &network.graph, &mut ends);
        }
        out.push(Form { ends });
    }
    Ok(out)
}

pub struct Scored {
    pub form: Form,
    pub order: Order,
    pub down: Graph,
    pub up: Graph,
}

pub struct Choice {
    pub scored: Vec<Scored>,
    pub best: usize,
}

// Each device in the output's stage as its polarity, its gate (an input by name, any other signal as
// "internal") and its distance in devices from the output, sorted: two forms with the same list stack
// their inputs alike. The walk never passes a rail, so another stage's devices are left out.
pub fn stack_signature(cell: &Subckt, inputs: &[String], output: &str) -> Vec<String> {
    let mut out = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        let devices = cell.devices_of(polarity);
        let mut reached: BTreeMap<&str, usize> = BTreeMap::from([(output, 0)]);
        let mut frontier = vec![output];
        while !frontier.is_empty() {
            let mut next = Vec::new();
            for net in frontier {
                for d in &devices {
                    for (here, there) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                        if here == net && !reached.contains_key(there.as_str()) && there != "VGND" && there != "VPWR" {
                            reached.insert(there, reached[net] + 1);
                            next.push(there.as_str());
                        }
                    }
                }
            }
            frontier = next;
        }
        let tag = match polarity {
            Polarity::N => "n",
            Polarity::P => "p",
        };
        for d in &devices {
            let depth = [&d.drain, &d.source].iter().filter_map(|n| reached.get(n.as_str())).min();
            if let Some(depth) = depth {
                let gate = if inputs.contains(&d.gate) { d.gate.as_str() } else { "internal" };
                out.push((tag, gate.to_string(), *depth));
            }
        }
    }
    out.sort();
    out.into_iter().map(|(tag, gate, depth)| format!("{} {} {}", tag, gate, depth)).collect()
}

// Slots where either strip breaks, each of which widens the cell
pub fn split_slots(order: &Order) -> usize {
    order.down.breaks.iter().zip(&order.up.breaks).filter(|(n, p)| **n || **p).count()
}

// Fewest breaks, then fewest diffusion regions on the output, then the narrowest cell
pub fn key(order: &Order) -> (usize, usize, usize) {
    (order.breaks, order.output_regions, split_slots(order))
}

impl Choice {
    pub fn written(&self) -> &Scored {
        &self.scored[0]
    }

    pub fn best(&self) -> &Scored {
        &self.scored[self.best]
    }

    pub fn written_is_best(&self) -> bool {
        key(&self.written().order) == key(&self.best().order)
    }
}

// Every form of the cell, the first being the netlist as written
fn written_first(cell: &Subckt, read_back: &ReadBack) -> Result<Vec<Form>, String> {
    let all = forms(cell, read_back)?;
    let written_ends: BTreeMap<usize, (String, String)> =
        cell.devices.iter().enumerate().map(|(i, d)| (i, (d.drain.clone(), d.source.clone()))).collect();
    let same = |a: &(String, String), b: &(String, String)| a == b || (a.0 == b.1 && a.1 == b.0);
    if all.is_empty() || all[0].ends.len() != written_ends.len() || all[0].ends.iter().any(|(i, e)| !same(e, &written_ends[i])) {
        return Err(format!("{}: the first form of {} is not the netlist as written", cell.file.display(), cell.name));
    }
    Ok(all)
}

fn score(cell: &Subckt, spec: &CellSpec, form: Form, rows: &(Graph, Graph), file: &Path, runner: &mut smt::Runner, rlimit: u64) -> Result<Scored, String> {
    let (down, up) = (form.graph(&rows.0), form.graph(&rows.1));
    let problem = Problem { down: &down, up: &up, output: &spec.output };
    let text = order::write(&problem, &[]).map_err(|e| format!("{}: {}", cell.name, e))?;
    std::fs::write(file, text).map_err(|e| format!("{}: {}", file.display(), e))?;
    let model = runner.solve(file, rlimit)?;
    let order = order::read(&problem, &model)?;
    checker::check(&down, &up, &order, &spec.output).map_err(|e| format!("{}: checker refuses the solver's order: {}", file.display(), e))?;
    Ok(Scored { form, order, down, up })
}

// The engine on every form, one order problem a form
pub fn choose(cell: &Subckt, spec: &CellSpec, read_back: &ReadBack, work: &Path, runner: &mut smt::Runner, rlimit: u64) -> Result<Choice, String> {
    let all = written_first(cell, read_back)?;
    std::fs::create_dir_all(work).map_err(|e| format!("{}: {}", work.display(), e))?;
    let rows = (Graph::of(cell, Polarity::N), Graph::of(cell, Polarity::P));
    let mut scored = Vec::new();
    for (index, form) in all.into_iter().enumerate() {
        scored.push(score(cell, spec, form, &rows, &work.join(format!("form{}.smt2", index)), runner, rlimit)?);
    }
    let best = (0..scored.len()).min_by_key(|i| (key(&scored[*i].order), *i)).unwrap();
    Ok(Choice { scored, best })
}

pub struct Written {
    pub scored: Scored,
    pub count: usize,
    // every form scored, where some form beats the one as written
    pub beaten: Option<Choice>,
}

// The form as written, scored. Each other form is asked only whether it beats the written score, which z3
// answers far faster than it finds a form's best order. Where one does, every form is scored, so that a
// refusal can give the best.
pub fn check_written(cell: &Subckt, spec: &CellSpec, read_back: &ReadBack, work: &Path, runner: &mut smt::Runner, rlimit: u64) -> Result<Written, String> {
    let all = written_first(cell, read_back)?;
    let count = all.len();
    std::fs::create_dir_all(work).map_err(|e| format!("{}: {}", work.display(), e))?;
    let rows = (Graph::of(cell, Polarity::N), Graph::of(cell, Polarity::P));
    let mut others = all.into_iter();
    let scored = score(cell, spec, others.next().unwrap(), &rows, &work.join("form0.smt2"), runner, rlimit)?;
    let than = key(&scored.order);
    for (index, form) in others.enumerate().map(|(k, f)| (k + 1, f)) {
        let (down, up) = (form.graph(&rows.0), form.graph(&rows.1));
        let text = order::write_better(&Problem { down: &down, up: &up, output: &spec.output }, than).map_err(|e| format!("{}: {}", cell.name, e))?;
        let file = work.join(format!("better{}.smt2", index));
        std::fs::write(&file, text).map_err(|e| format!("{}: {}", file.display(), e))?;
        match runner.solve(&file, rlimit) {
            Err(e) if e.failure == smt::Failure::Unsat => continue,
            Err(e) => return Err(e.message),
            Ok(_) => {
                let choice = choose(cell, spec, read_back, work, runner, rlimit)?;
                return Ok(Written { scored, count, beaten: Some(choice) });
            }
        }
    }
    Ok(Written { scored, count, beaten: None })
}

const ARC_LINE: &str = "Arc that needs this form:";

// A form that is not the best is laid out only for the sizing loop: with --any-form while it screens
// forms, or with the cell's form entry in cells.toml, whose read-back names the form and whose report
// names the arc that needs it. Gives the line to print, or None where the written form is the best.
pub fn permit(cell: &Subckt, spec: &CellSpec, read_back: &ReadBack, choice: &Choice, any_form: bool) -> Result<Option<String>, String> {
    if choice.written_is_best() {
        return Ok(None);
    }
    let (w, b) = (key(&choice.written().order), key(&choice.best().order));
    let counts = |k: (usize, usize, usize)| format!("{} breaks, {} output regions, {} split slots", k.0, k.1, k.2);
    if any_form {
        return Ok(Some(format!(
            "{}: form laid out as written for the sizing loop, with {}, where the best form has {}",
            cell.name,
            counts(w),
            counts(b)
        )));
    }
    let Some(chosen) = &spec.form else {
        return Err(format!(
            "{}\nA form that is not the best is laid out only with the sizing loop's [{}.form] entry in cells.toml and its report.",
            refusal(cell, choice).trim_end(),
            cell.name
        ));
    };
    let table = format!("{}: [{}.form]", cell.name, cell.name);
    for (field, given, read) in [("pull_down", &chosen.pull_down, &read_back.pull_down), ("pull_up", &chosen.pull_up, &read_back.pull_up)] {
        if *given != read.to_string() {
            return Err(format!("{} {} is \"{}\", but the CDL as written reads back \"{}\"", table, field, given, read));
        }
    }
    let arc = Some(chosen.arc.as_str()).filter(|a| !a.trim().is_empty()).ok_or_else(|| format!("{} names no arc that needs this form", table))?;
    let report = &chosen.report;
    let text = std::fs::read_to_string(report).map_err(|e| format!("{} report {}: {}", table, report.display(), e))?;
    let wanted = format!("{} {}", ARC_LINE, arc);
    if !text.lines().any(|l| l.trim() == wanted) {
        return Err(format!("{} report {} has no line '{}'", table, report.display(), wanted));
    }
    Ok(Some(format!(
        "{}: lays out the sizing loop's form for arc {} ({}), with {}, where the best form has {}",
        cell.name,
        arc,
        report.display(),
        counts(w),
        counts(b)
    )))
}

// The devices as they must be written for the chosen form, in the netlist's order. A device whose two
// nets stay as written keeps its drain and source as written, because the order problem reads them as
// its two ends, and a swap alone can lead z3 to another order of equal score.
pub fn netlist_text(cell: &Subckt, form: &Form) -> String {
    let mut s = String::new();
    for (index, d) in cell.devices.iter().enumerate() {
        let (mut a, mut b) = (&form.ends[&index].0, &form.ends[&index].1);
        if (b, a) == (&d.drain, &d.source) {
            (a, b) = (b, a);
        }
        let model = netlist::model(d.polarity, d.width);
        writeln!(s, "{} {} {} {} {} {} w={} l={}", d.name, a, d.gate, b, d.body, model, d.width, d.length).unwrap();
    }
    s
}

// A whole CDL of the cell in one form, widths as written
pub fn cdl(cell: &Subckt, form: &Form, title: &str) -> String {
    format!("* {}\n.SUBCKT {} {}\n{}.ENDS {}\n", title, cell.name, cell.ports.join(" "), netlist_text(cell, form), cell.name)
}

pub fn refusal(cell: &Subckt, choice: &Choice) -> String {
    let (w, b) = (key(&choice.written().order), key(&choice.best().order));
    format!(
        "{}:{}: {} is not in its best form. As written it needs {} breaks, {} diffusion regions on the output and {} split slots; \
         the form below needs {}, {} and {}. Write the devices as:\n{}",
        cell.file.display(),
        cell.line,
        cell.name,
        w.0,
        w.1,
        w.2,
        b.0,
        b.1,
        b.2,
        netlist_text(cell, &choice.best().form)
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::FormChoice;
    use crate::graph;
    use std::path::PathBuf;

    #[test]
    fn permutations_start_with_the_identity() {
        let p = permutations(3);
        assert_eq!(p.len(), 6);
        assert_eq!(p[0], vec![0, 1, 2]);
        let mut sorted = p.clone();
        sorted.sort();
        sorted.dedup();
        assert_eq!(sorted.len(), 6);
    }

    #[test]
    fn counts_follow_the_series_groups() {
        let e = |i| Tree::Edge(i);
        let series = |c: Vec<Tree>| {
            let inner = (1..c.len()).map(|k| format!("n{}", k)).collect();
            Tree::Series(c, inner)
        };
        // (A || B) then C then (D || E): 3! orders of the stack, the parallel pairs once each
        let tree = series(vec![Tree::Parallel(vec![e(0), e(1)]), e(2), Tree::Parallel(vec![e(3), e(4)])]);
        assert_eq!(count(&tree), 6);
        assert_eq!(tree_forms(&tree).len(), 6);
        assert_eq!(tree_forms(&tree)[0], tree);

        // two stacks of two in parallel: 2 times 2
        let tree = Tree::Parallel(vec![series(vec![e(0), e(1)]), series(vec![e(2), e(3)])]);
        assert_eq!(count(&tree), 4);
        assert_eq!(tree_forms(&tree).len(), 4);
    }

    fn cell(test: &str, text: &str) -> Subckt {
        let path = crate::test_folder(&format!("forms/{}", test)).join("case.cdl");
        std::fs::write(&path, text).unwrap();
        crate::netlist::read_cell(&path, "case").unwrap()
    }

    fn spec(function: &str) -> CellSpec {
        CellSpec {
            name: "case".into(),
            function: crate::expr::parse(function).unwrap(),
            function_text: function.into(),
            peer: None,
            drive: 1,
            output: "Y".into(),
            internal: BTreeMap::new(),
            sized: None,
            form: None,
        }
    }

    const NAND3: &str = ".SUBCKT case A B C VGND VNB VPB VPWR Y
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS case
";

    #[test]
    fn forms_keep_inner_nets_by_position() {
        let c = cell("inner_nets", NAND3);
        let rb = graph::read_back(&c, &spec("!(A & B & C)")).unwrap();
        let all = forms(&c, &rb).unwrap();
        assert_eq!(all.len(), 6);
        assert_eq!(all[0].ends[&0], ("Y".to_string(), "n1".to_string()));

        // C, B, A from the output down
        let pair = |a: &str, b: &str| (a.to_string(), b.to_string());
        let reversed = all.iter().find(|f| f.ends[&2] == pair("Y", "n1") && f.ends[&1] == pair("n1", "n2")).unwrap();
        assert_eq!(reversed.ends[&0], pair("n2", "VGND"));
        assert_eq!(all.iter().filter(|f| f.ends[&2] == pair("Y", "n1")).count(), 2);
        let text = netlist_text(&c, reversed);
        assert!(text.starts_with("MN0 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"), "{}", text);
    }

    fn stack(count: usize) -> String {
        let mut text = format!(".SUBCKT case {} VGND VNB VPB VPWR Y\n", (0..count).map(|k| format!("G{}", k)).collect::<Vec<_>>().join(" "));
        for k in 0..count {
            let from = if k == 0 { "Y".to_string() } else { format!("n{}", k) };
            let to = if k + 1 == count { "VGND".to_string() } else { format!("n{}", k + 1) };
            text.push_str(&format!("MN{} {} G{} {} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", k, from, k, to));
            text.push_str(&format!("MP{} Y G{} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n", k, k));
        }
        text + ".ENDS case\n"
    }

    #[test]
    fn forms_past_the_limit_are_refused() {
        let c = cell("limit", NAND3);
        within_limit(&c, MOST_FORMS).unwrap();
        let error = within_limit(&c, MOST_FORMS + 1).unwrap_err();
        assert!(error.contains("721 forms") && error.contains("case.cdl:1:"), "{}", error);

        // six devices in one stack give 720 forms, seven give 5040
        for (count, fine) in [(6, true), (7, false)] {
            let c = cell(&format!("stack{}", count), &stack(count));
            let function = format!("!({})", (0..count).map(|k| format!("G{}", k)).collect::<Vec<_>>().join(" & "));
            let rb = graph::read_back(&c, &spec(&function)).unwrap();
            assert_eq!(forms(&c, &rb).is_ok(), fine, "{} devices", count);
        }
    }

    // case_a_bc_d as written needs one break and its best form none
    #[test]
    fn a_form_that_is_not_best_needs_the_loops_entry() {
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let mut spec = crate::config::cell_spec(&cases.join("cells.toml"), "case_a_bc_d").unwrap();
        let c = crate::netlist::read_cell(&cases.join("case_a_bc_d.cdl"), "case_a_bc_d").unwrap();
        let rb = graph::read_back(&c, &spec).unwrap();
        let folder = crate::test_folder("forms/permit");
        let mut runner = smt::Runner::start().unwrap();
        let choice = choose(&c, &spec, &rb, &folder.join("work"), &mut runner, 20_000_000).unwrap();
        runner.finish().unwrap();
        assert!(!choice.written_is_best());

        let error = permit(&c, &spec, &rb, &choice, false).unwrap_err();
        assert!(error.contains("not in its best form") && error.contains("[case_a_bc_d.form] entry"), "{}", error);
        let line = permit(&c, &spec, &rb, &choice, true).unwrap().unwrap();
        assert!(line.contains("as written for the sizing loop, with 1 breaks") && line.contains("best form has 0 breaks"), "{}", line);

        let report = folder.join("report.md");
        std::fs::write(&report, "# Sizing\n\n  Arc that needs this form: a_fall_yrise \n").unwrap();
        let entry = |pull_down: String, arc: Option<&str>, report: &Path| FormChoice {
            pull_down,
            pull_up: rb.pull_up.to_string(),
            arc: arc.unwrap_or("").to_string(),
            report: report.to_path_buf(),
        };
        let cases = [
            ("other form", entry("A".into(), Some("a_fall_yrise"), &report), "pull_down is \"A\""),
            ("empty arc", entry(rb.pull_down.to_string(), Some(""), &report), "names no arc"),
            ("other arc", entry(rb.pull_down.to_string(), Some("d_rise_yfall"), &report), "has no line 'Arc that needs this form: d_rise_yfall'"),
            ("no report", entry(rb.pull_down.to_string(), Some("a_fall_yrise"), &PathBuf::from("build/test/forms/permit/none.md")), "none.md"),
        ];
        for (test, sized, expected) in cases {
            spec.form = Some(sized);
            let error = permit(&c, &spec, &rb, &choice, false).unwrap_err();
            assert!(error.contains("[case_a_bc_d.form]") && error.contains(expected), "{}: {}", test, error);
        }

        spec.form = Some(entry(rb.pull_down.to_string(), Some("a_fall_yrise"), &report));
        let line = permit(&c, &spec, &rb, &choice, false).unwrap().unwrap();
        assert!(line.contains("sizing loop's form for arc a_fall_yrise"), "{}", line);
    }
}
