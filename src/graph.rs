use crate::config::CellSpec;
use crate::expr::{self, Expr};
use crate::netlist::{Device, Polarity, Subckt};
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
    pub fn of(devices: &[&Device], polarity: Polarity) -> Graph {
        let edges = devices
            .iter()
            .enumerate()
            .map(|(index, d)| Edge { device: index, a: d.drain.clone(), b: d.source.clone(), gate: d.gate.clone() })
            .collect();
        Graph { polarity, edges }
    }

}

// Series-parallel reduction between two terminals; a bridge leaves nodes that name the fault
pub fn reduce(graph: &Graph, top: &str, bottom: &str) -> Result<Expr, String> {
    let mut edges: Vec<(String, String, Expr)> = Vec::new();
    for e in &graph.edges {
        if e.a == e.b {
            return Err(format!("{} device on gate {} has both ends on {}", graph.polarity, e.gate, e.a));
        }
        edges.push((e.a.clone(), e.b.clone(), Expr::Var(e.gate.clone())));
    }
    let terminal = |n: &str| n == top || n == bottom;
    loop {
        let mut changed = false;

        // parallel edges merge into an OR
        'parallel: for i in 0..edges.len() {
            for j in i + 1..edges.len() {
                let same = (edges[i].0 == edges[j].0 && edges[i].1 == edges[j].1)
                    || (edges[i].0 == edges[j].1 && edges[i].1 == edges[j].0);
                if same {
                    let (_, _, second) = edges.remove(j);
                    let first = std::mem::replace(&mut edges[i].2, Expr::Or(vec![]));
                    edges[i].2 = join(first, second, false);
                    changed = true;
                    break 'parallel;
                }
            }
        }
        if changed {
            continue;
        }

        // an inner node of degree two merges its edges into an AND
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
                let left = if a0 == *node { a1 } else { a0 };
                let right = if b0 == *node { b1 } else { b0 };
                edges.push((left, right, join(first, second, true)));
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
        if (a == top && b == bottom) || (a == bottom && b == top) {
            return Ok(edges.pop().unwrap().2);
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

pub struct ReadBack {
    pub pull_down: Expr,
    pub pull_up: Expr,
}

// Reads the function back from both networks and compares it with the declared one by truth table
pub fn read_back(cell: &Subckt, spec: &CellSpec) -> Result<ReadBack, String> {
    let at = |line: usize| format!("{}:{}: {}", cell.file.display(), line, cell.name);
    for d in &cell.devices {
        let body = if d.polarity == Polarity::N { "VNB" } else { "VPB" };
        if d.body != body {
            return Err(format!("{}: {} {} has body {}, not {}", at(d.line), d.polarity, d.name, d.body, body));
        }
    }
    let output = spec.output.as_str();
    let down = Graph::of(&cell.devices_of(Polarity::N), Polarity::N);
    let up = Graph::of(&cell.devices_of(Polarity::P), Polarity::P);
    let pull_down = reduce(&down, output, VGND).map_err(|e| format!("{}: {}", at(cell.line), e))?;
    let pull_up = reduce(&up, VPWR, output).map_err(|e| format!("{}: {}", at(cell.line), e))?;
    let from_down = pull_down.clone().not();
    let from_up = pull_up.invert_labels();
    for (what, got) in [("pull-down", &from_down), ("pull-up", &from_up)] {
        if let Some(values) = expr::differ(got, &spec.function).map_err(|e| format!("{}: {}", at(cell.line), e))? {
            let values: Vec<String> = values.iter().map(|(k, v)| format!("{}={}", k, *v as u8)).collect();
            return Err(format!(
                "{}: {} reads back as {} = {}, which differs from the function {} at {}",
                at(cell.line),
                what,
                output,
                got,
                spec.function_text,
                values.join(" ")
            ));
        }
    }
    Ok(ReadBack { pull_down, pull_up })
}

#[cfg(test)]
mod tests {
    use super::*;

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
}
