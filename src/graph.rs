use crate::config::CellSpec;
use crate::expr::{self, Expr};
use crate::netlist::{Polarity, Subckt};
use std::collections::{BTreeMap, BTreeSet};

pub const VPWR: &str = "VPWR";
pub const VGND: &str = "VGND";

// One transistor as an edge between its two source/drain nets
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub device: usize,
    pub a: String,
    pub b: String,
    pub gate: String,
}

#[derive(Clone, Debug)]
pub struct Graph {
    pub polarity: Polarity,
    pub edges: Vec<Edge>,
}

impl Graph {
    // One row: every device of one polarity, in the netlist's order; each edge keeps its device's index in the cell
    pub fn of(cell: &Subckt, polarity: Polarity) -> Graph {
        Graph::of_devices(cell, polarity, |_| true)
    }

    fn of_devices(cell: &Subckt, polarity: Polarity, keep: impl Fn(usize) -> bool) -> Graph {
        let edges = cell
            .devices
            .iter()
            .enumerate()
            .filter(|(index, d)| d.polarity == polarity && keep(*index))
            .map(|(index, d)| Edge { device: index, a: d.drain.clone(), b: d.source.clone(), gate: d.gate.clone() })
            .collect();
        Graph { polarity, edges }
    }
}

// A network as series and parallel groups of its edges. Series children run from the top
// terminal to the bottom one, with the inner nets between them in that order.
#[derive(Clone, Debug, PartialEq)]
pub enum Tree {
    Edge(usize),
    Series(Vec<Tree>, Vec<String>),
    Parallel(Vec<Tree>),
}

impl Tree {
    pub fn reversed(&self) -> Tree {
        match self {
            Tree::Edge(e) => Tree::Edge(*e),
            Tree::Series(children, inner) => {
                Tree::Series(children.iter().rev().map(|c| c.reversed()).collect(), inner.iter().rev().cloned().collect())
            }
            Tree::Parallel(children) => Tree::Parallel(children.iter().map(|c| c.reversed()).collect()),
        }
    }

    // Conduction of the network: parallel edges OR their labels, series edges AND them
    pub fn expr(&self, graph: &Graph) -> Expr {
        match self {
            Tree::Edge(e) => Expr::Var(graph.edges[*e].gate.clone()),
            Tree::Series(children, _) => children.iter().map(|c| c.expr(graph)).reduce(|a, b| join(a, b, true)).unwrap(),
            Tree::Parallel(children) => children.iter().map(|c| c.expr(graph)).reduce(|a, b| join(a, b, false)).unwrap(),
        }
    }

    fn series(first: Tree, node: String, second: Tree) -> Tree {
        let (mut children, mut inner) = match first {
            Tree::Series(c, i) => (c, i),
            other => (vec![other], vec![]),
        };
        inner.push(node);
        match second {
            Tree::Series(c, i) => {
                children.extend(c);
                inner.extend(i);
            }
            other => children.push(other),
        }
        Tree::Series(children, inner)
    }

    fn parallel(first: Tree, second: Tree) -> Tree {
        let mut children = Vec::new();
        for t in [first, second] {
            match t {
                Tree::Parallel(c) => children.extend(c),
                other => children.push(other),
            }
        }
        Tree::Parallel(children)
    }
}

// Series-parallel reduction between two terminals; a bridge leaves nodes that name the fault
pub fn reduce_tree(graph: &Graph, top: &str, bottom: &str) -> Result<Tree, String> {
    if graph.edges.is_empty() {
        return Err(format!("{} network between {} and {} has no device", graph.polarity, top, bottom));
    }
    let mut edges: Vec<(String, String, Tree)> = Vec::new();
    for (index, e) in graph.edges.iter().enumerate() {
        if e.a == e.b {
            return Err(format!("{} device on gate {} has both ends on {}", graph.polarity, e.gate, e.a));
        }
        edges.push((e.a.clone(), e.b.clone(), Tree::Edge(index)));
    }
    let terminal = |n: &str| n == top || n == bottom;
    loop {
        let mut changed = false;

        // parallel edges merge
        'parallel: for i in 0..edges.len() {
            for j in i + 1..edges.len() {
                let same = edges[i].0 == edges[j].0 && edges[i].1 == edges[j].1;
                let crossed = edges[i].0 == edges[j].1 && edges[i].1 == edges[j].0;
                if same || crossed {
                    let (_, _, second) = edges.remove(j);
                    let second = if crossed { second.reversed() } else { second };
                    let first = std::mem::replace(&mut edges[i].2, Tree::Parallel(vec![]));
                    edges[i].2 = Tree::parallel(first, second);
                    changed = true;
                    break 'parallel;
                }
            }
        }
        if changed {
            continue;
        }

        // an inner node of degree two merges its edges in series
        let mut nodes: BTreeMap<String, Vec<usize>> = BTreeMap::new();
        for (index, (a, b, _)) in edges.iter().enumerate() {
            nodes.entry(a.clone()).or_default().push(index);
            nodes.entry(b.clone()).or_default().push(index);
        }
        for (node, incident) in &nodes {
            if terminal(node) {
                continue;
            }
            if incident.len() == 1 {
                return Err(format!("{} network: node {} leads nowhere", graph.polarity, node));
            }
            if incident.len() == 2 {
                let (i, j) = (incident[0].min(incident[1]), incident[0].max(incident[1]));
                let (b0, b1, second) = edges.remove(j);
                let (a0, a1, first) = edges.remove(i);
                let (left, first) = if a1 == *node { (a0, first) } else { (a1, first.reversed()) };
                let (right, second) = if b0 == *node { (b1, second) } else { (b0, second.reversed()) };
                edges.push((left, right, Tree::series(first, node.clone(), second)));
                changed = true;
                break;
            }
        }
        if !changed {
            break;
        }
    }
    if edges.len() == 1 {
        let (a, b, _) = &edges[0];
        if a == top && b == bottom {
            return Ok(edges.pop().unwrap().2);
        }
        if a == bottom && b == top {
            return Ok(edges.pop().unwrap().2.reversed());
        }
    }
    let left: BTreeSet<String> = edges.iter().flat_map(|(a, b, _)| [a.clone(), b.clone()]).collect();
    Err(format!(
        "{} network between {} and {} does not reduce; nodes left: {}",
        graph.polarity,
        top,
        bottom,
        left.into_iter().collect::<Vec<_>>().join(" ")
    ))
}

fn join(first: Expr, second: Expr, and: bool) -> Expr {
    let mut terms = Vec::new();
    for e in [first, second] {
        match (e, and) {
            (Expr::And(inner), true) => terms.extend(inner),
            (Expr::Or(inner), false) => terms.extend(inner),
            (other, _) => terms.push(other),
        }
    }
    if and { Expr::And(terms) } else { Expr::Or(terms) }
}

// One network of a stage, between its two terminals (top is VPWR or the stage's output)
#[derive(Clone, Debug)]
pub struct Network {
    pub graph: Graph,
    pub tree: Tree,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Debug)]
pub struct Stage {
    pub output: String,
    pub down: Network,
    pub up: Network,
}

pub struct ReadBack {
    pub pull_down: Expr,
    pub pull_up: Expr,
    pub stages: Vec<Stage>,
}

pub fn find(parent: &mut [usize], i: usize) -> usize {
    let mut root = i;
    while parent[root] != root {
        root = parent[root];
    }
    parent[i] = root;
    root
}

// Devices joined through their channels, rails apart, make a stage; each drives the output or one internal signal
fn stages(cell: &Subckt, spec: &CellSpec) -> Result<Vec<(String, Vec<usize>)>, String> {
    let at = |line: usize| format!("{}:{}: {}", cell.file.display(), line, cell.name);
    let mut parent: Vec<usize> = (0..cell.devices.len()).collect();
    let mut first_on: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, d) in cell.devices.iter().enumerate() {
        for net in [d.drain.as_str(), d.source.as_str()] {
            if net == VPWR || net == VGND {
                continue;
            }
            match first_on.get(net) {
                Some(other) => {
                    let (a, b) = (find(&mut parent, index), find(&mut parent, *other));
                    parent[a] = b;
                }
                None => {
                    first_on.insert(net, index);
                }
            }
        }
    }
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for index in 0..cell.devices.len() {
        let root = find(&mut parent, index);
        groups.entry(root).or_default().push(index);
    }
    let outputs: Vec<&str> = std::iter::once(spec.output.as_str()).chain(spec.internal.keys().map(|k| k.as_str())).collect();
    let mut out: Vec<(String, Vec<usize>)> = Vec::new();
    for devices in groups.values() {
        let nets: BTreeSet<&str> = devices.iter().flat_map(|i| [cell.devices[*i].drain.as_str(), cell.devices[*i].source.as_str()]).collect();
        let driven: Vec<&str> = outputs.iter().copied().filter(|o| nets.contains(o)).collect();
        let names: Vec<&str> = devices.iter().map(|i| cell.devices[*i].name.as_str()).collect();
        match driven.as_slice() {
            [one] => out.push((one.to_string(), devices.clone())),
            [] => {
                return Err(format!(
                    "{}: {} drive neither {} nor an internal signal",
                    at(cell.devices[devices[0]].line),
                    names.join(" "),
                    spec.output
                ))
            }
            many => return Err(format!("{}: {} join {} through their channels", at(cell.devices[devices[0]].line), names.join(" "), many.join(" and "))),
        }
    }
    for o in &outputs {
        if !out.iter().any(|(driven, _)| driven == o) {
            return Err(format!("{}: no device drives {}", at(cell.line), o));
        }
    }
    Ok(out)
}

// Reads the function back from every stage and compares it with the declared one by truth table. Internal
// signals are replaced by their own functions first, so a pull-up that is correct but no structural dual passes.
pub fn read_back(cell: &Subckt, spec: &CellSpec) -> Result<ReadBack, String> {
    let at = |line: usize| format!("{}:{}: {}", cell.file.display(), line, cell.name);
    let inputs = spec.function.vars();
    for d in &cell.devices {
        let body = if d.polarity == Polarity::N { "VNB" } else { "VPB" };
        if d.body != body {
            return Err(format!("{}: {} {} has body {}, not {}", at(d.line), d.polarity, d.name, d.body, body));
        }
        if !inputs.contains(&d.gate) && !spec.internal.contains_key(&d.gate) {
            return Err(format!("{}: {} has gate {}, which is no input and no internal signal", at(d.line), d.name, d.gate));
        }
    }
    for name in spec.internal.keys() {
        if !cell.devices.iter().any(|d| &d.gate == name) {
            return Err(format!("{}: internal signal {} drives no gate", at(cell.line), name));
        }
    }

    let mut found = Vec::new();
    let mut output_stage = None;
    for (output, devices) in stages(cell, spec)? {
        let keep = |i: usize| devices.contains(&i);
        let network = |polarity: Polarity, top: &str, bottom: &str| -> Result<Network, String> {
            let graph = Graph::of_devices(cell, polarity, keep);
            let tree = reduce_tree(&graph, top, bottom).map_err(|e| format!("{}: {}", at(cell.line), e))?;
            Ok(Network { graph, tree, top: top.to_string(), bottom: bottom.to_string() })
        };
        let down = network(Polarity::N, &output, VGND)?;
        let up = network(Polarity::P, VPWR, &output)?;
        let pull_down = down.tree.expr(&down.graph);
        let pull_up = up.tree.expr(&up.graph);
        let (wanted, wanted_text) = if output == spec.output {
            (spec.function.clone(), spec.function_text.clone())
        } else {
            let e = spec.internal[&output].clone();
            let text = e.to_string();
            (e, text)
        };
        let from_down = pull_down.clone().not().substitute(&spec.internal);
        let from_up = pull_up.invert_labels().substitute(&spec.internal);
        for (what, got) in [("pull-down", &from_down), ("pull-up", &from_up)] {
            if let Some(values) = expr::differ(got, &wanted).map_err(|e| format!("{}: {}", at(cell.line), e))? {
                let values: Vec<String> = values.iter().map(|(k, v)| format!("{}={}", k, *v as u8)).collect();
                return Err(format!(
                    "{}: {} reads back as {} = {}, which differs from the function {} at {}",
                    at(cell.line),
                    what,
                    output,
                    got,
                    wanted_text,
                    values.join(" ")
                ));
            }
        }
        if output == spec.output {
            output_stage = Some((pull_down, pull_up));
        }
        found.push(Stage { output, down, up });
    }
    let (pull_down, pull_up) = output_stage.ok_or_else(|| format!("{}: no device drives {}", at(cell.line), spec.output))?;
    Ok(ReadBack { pull_down, pull_up, stages: found })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reduce(graph: &Graph, top: &str, bottom: &str) -> Result<Expr, String> {
        Ok(reduce_tree(graph, top, bottom)?.expr(graph))
    }

    fn edge(device: usize, a: &str, b: &str, gate: &str) -> Edge {
        Edge { device, a: a.into(), b: b.into(), gate: gate.into() }
    }

    #[test]
    fn bridge_is_refused_with_nodes_left() {
        // Wheatstone bridge: E spans the two inner nodes
        let g = Graph {
            polarity: Polarity::N,
            edges: vec![
                edge(0, "Y", "n1", "A"),
                edge(1, "Y", "n2", "B"),
                edge(2, "n1", "n2", "E"),
                edge(3, "n1", "VGND", "C"),
                edge(4, "n2", "VGND", "D"),
            ],
        };
        let error = reduce(&g, "Y", "VGND").unwrap_err();
        assert!(error.contains("n1") && error.contains("n2") && error.contains("does not reduce"), "{}", error);
    }

    #[test]
    fn series_and_parallel_read_back() {
        let g = Graph {
            polarity: Polarity::N,
            edges: vec![edge(0, "Y", "n1", "B1"), edge(1, "n1", "VGND", "A1"), edge(2, "n1", "VGND", "A2")],
        };
        let e = reduce(&g, "Y", "VGND").unwrap();
        let expected = expr::parse("B1 & (A1 | A2)").unwrap();
        assert_eq!(expr::differ(&e, &expected).unwrap(), None);
    }

    #[test]
    fn dangling_device_fails() {
        let g = Graph { polarity: Polarity::N, edges: vec![edge(0, "Y", "VGND", "A"), edge(1, "Y", "n9", "B")] };
        assert!(reduce(&g, "Y", "VGND").unwrap_err().contains("n9"));
    }
}

#[cfg(test)]
mod cell_tests {
    use super::*;
    use crate::netlist::Subckt;
    use crate::{config, netlist};
    use std::path::Path;

    fn load(name: &str) -> (Subckt, CellSpec) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = config::cell_spec(&root.join("cells/cells.toml"), name).unwrap();
        let cell = netlist::read_cell(&root.join(format!("cells/{}.cdl", name)), name).unwrap();
        (cell, spec)
    }

    #[test]
    fn committed_cells_read_back_to_their_functions() {
        for name in ["re_oai21_1", "re_aoi221_1"] {
            let (cell, spec) = load(name);
            read_back(&cell, &spec).unwrap();
        }
    }

    #[test]
    fn wrong_function_is_refused() {
        let (cell, mut spec) = load("re_oai21_1");
        spec.function = expr::parse("!((A1 & A2) | B1)").unwrap();
        let error = read_back(&cell, &spec).err().unwrap();
        assert!(error.contains("differs"), "{}", error);
    }

    #[test]
    fn swapped_pull_up_is_refused() {
        // the pull-up of re_aoi221_1 with B1 moved onto the A pair's node reads back wrong
        let (mut cell, spec) = load("re_aoi221_1");
        let device = cell.devices.iter_mut().find(|d| d.name == "MP3").unwrap();
        device.source = "pa".into();
        assert!(read_back(&cell, &spec).is_err());
    }

    fn mux(internal: &str) -> (Subckt, CellSpec) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut spec = config::cell_spec(&root.join("tests/cases/cells.toml"), "case_mux2i_kit").unwrap();
        spec.internal = if internal.is_empty() {
            BTreeMap::new()
        } else {
            [("S_N".to_string(), expr::parse(internal).unwrap())].into_iter().collect()
        };
        let cell = netlist::read_cell(&root.join("tests/cases/case_mux2i_kit.cdl"), "case_mux2i_kit").unwrap();
        (cell, spec)
    }

    // The kit's pull-up (S with A0, S_N with A1) is no structural dual of the pull-down, yet correct
    #[test]
    fn two_stages_read_back_with_internal_signals() {
        let (cell, spec) = mux("!S");
        let read_back = read_back(&cell, &spec).unwrap();
        let outputs: Vec<&str> = read_back.stages.iter().map(|s| s.output.as_str()).collect();
        assert_eq!(outputs.len(), 2);
        assert!(outputs.contains(&"Y") && outputs.contains(&"S_N"));
        assert!(read_back.pull_down.vars().contains("S_N"));
    }

    #[test]
    fn internal_signals_must_be_declared_right() {
        let (cell, spec) = mux("");
        assert!(read_back(&cell, &spec).err().unwrap().contains("gate S_N, which is no input and no internal signal"));
        let (cell, spec) = mux("S");
        let error = read_back(&cell, &spec).err().unwrap();
        assert!(error.contains("S_N") && error.contains("differs"), "{}", error);

        // the inverter's output tied into the data stage
        let (mut cell, spec) = mux("!S");
        cell.devices.iter_mut().find(|d| d.name == "MN3").unwrap().source = "S_N".into();
        let error = read_back(&cell, &spec).err().unwrap();
        assert!(error.contains("join") && error.contains("Y and S_N"), "{}", error);

        // no inverter at all
        let (mut cell, spec) = mux("!S");
        cell.devices.retain(|d| d.name != "MN0" && d.name != "MP0");
        assert!(read_back(&cell, &spec).err().unwrap().contains("no device drives S_N"));

        // a declared signal that no gate reads
        let (cell, mut spec) = mux("!S");
        spec.internal.insert("A0_N".to_string(), expr::parse("!A0").unwrap());
        assert!(read_back(&cell, &spec).err().unwrap().contains("A0_N drives no gate"));
    }
}
