use crate::graph::Graph;
use crate::order::{Order, Placed, Row};
use std::collections::BTreeMap;

// Rows longer than this are refused: seven devices give 7! orders times 2^7 flips a row
pub const MOST: usize = 6;

#[derive(Clone, Debug)]
struct Best {
    breaks: usize,
    regions: usize,
    placed: Vec<Placed>,
}

// Every order and flip of one row, keeping the best of each gate sequence. Rows meet only
// through their gate sequences, so pairing the two lists sequence by sequence is the same as
// trying every pair of orders.
fn row(graph: &Graph, output: &str, gate_ids: &BTreeMap<&str, usize>) -> Result<BTreeMap<Vec<usize>, Best>, String> {
    let n = graph.edges.len();
    if n == 0 {
        return Err(format!("the {} row has no device", graph.polarity));
    }
    if n > MOST {
        return Err(format!("the {} row has {} devices; brute force enumerates rows of up to {}", graph.polarity, n, MOST));
    }
    let mut best: BTreeMap<Vec<usize>, Best> = BTreeMap::new();
    let mut order: Vec<usize> = (0..n).collect();
    let mut permutations = Vec::new();
    permute(&mut order, 0, &mut permutations);
    for permutation in &permutations {
        let gates: Vec<usize> = permutation.iter().map(|e| gate_ids[graph.edges[*e].gate.as_str()]).collect();
        for flips in 0u32..1 << n {
            let ends: Vec<(&str, &str)> = permutation
                .iter()
                .enumerate()
                .map(|(column, e)| {
                    let edge = &graph.edges[*e];
                    if flips >> column & 1 == 1 { (edge.b.as_str(), edge.a.as_str()) } else { (edge.a.as_str(), edge.b.as_str()) }
                })
                .collect();
            let mut breaks = 0;
            let mut regions = usize::from(ends[0].0 == output);
            for column in 0..n {
                if column > 0 && ends[column - 1].1 != ends[column].0 {
                    breaks += 1;
                    regions += usize::from(ends[column].0 == output);
                }
                regions += usize::from(ends[column].1 == output);
            }
            let better = match best.get(&gates) {
                None => true,
                Some(b) => (breaks, regions) < (b.breaks, b.regions),
            };
            if better {
                let placed = permutation
                    .iter()
                    .enumerate()
                    .map(|(column, e)| Placed { edge: *e, flipped: flips >> column & 1 == 1 })
                    .collect();
                best.insert(gates.clone(), Best { breaks, regions, placed });
            }
        }
    }
    Ok(best)
}

fn permute(order: &mut Vec<usize>, from: usize, out: &mut Vec<Vec<usize>>) {
    if from == order.len() {
        out.push(order.clone());
        return;
    }
    for k in from..order.len() {
        order.swap(from, k);
        permute(order, from + 1, out);
        order.swap(from, k);
    }
}

fn breaks_of(graph: &Graph, placed: &[Placed]) -> Vec<bool> {
    let ends = |p: &Placed| {
        let e = &graph.edges[p.edge];
        if p.flipped { (e.b.as_str(), e.a.as_str()) } else { (e.a.as_str(), e.b.as_str()) }
    };
    placed.windows(2).map(|pair| ends(&pair[0]).1 != ends(&pair[1]).0).collect()
}

// The least breaks, then the least diffusion regions on the output, over every common gate order
pub fn least(down: &Graph, up: &Graph, output: &str) -> Result<Order, String> {
    let mut gate_ids: BTreeMap<&str, usize> = BTreeMap::new();
    for e in down.edges.iter().chain(&up.edges) {
        let next = gate_ids.len();
        gate_ids.entry(e.gate.as_str()).or_insert(next);
    }
    let lower = row(down, output, &gate_ids)?;
    let upper = row(up, output, &gate_ids)?;
    let mut found: Option<(&Best, &Best)> = None;
    for (gates, n) in &lower {
        if let Some(p) = upper.get(gates) {
            let key = (n.breaks + p.breaks, n.regions + p.regions);
            if found.is_none_or(|(a, b)| key < (a.breaks + b.breaks, a.regions + b.regions)) {
                found = Some((n, p));
            }
        }
    }
    let (n, p) = found.ok_or_else(|| "no gate order is common to the nfet and pfet rows".to_string())?;
    Ok(Order {
        down: Row { polarity: down.polarity, placed: n.placed.clone(), breaks: breaks_of(down, &n.placed) },
        up: Row { polarity: up.polarity, placed: p.placed.clone(), breaks: breaks_of(up, &p.placed) },
        breaks: n.breaks + p.breaks,
        output_regions: n.regions + p.regions,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checker;
    use crate::graph::Edge;
    use crate::netlist::Polarity;

    fn graph(polarity: Polarity, edges: &[(&str, &str, &str)]) -> Graph {
        Graph {
            polarity,
            edges: edges
                .iter()
                .enumerate()
                .map(|(device, (a, b, gate))| Edge { device, a: a.to_string(), b: b.to_string(), gate: gate.to_string() })
                .collect(),
        }
    }

    // Worked out: the nand2 pull-down Y-A-n-B-VGND and pull-up VPWR-A-Y-B-VPWR share A, B
    // with no break; Y touches the end of the nfet strip and the middle of the pfet strip
    #[test]
    fn nand2_has_one_strip() {
        let down = graph(Polarity::N, &[("Y", "n", "A"), ("n", "VGND", "B")]);
        let up = graph(Polarity::P, &[("VPWR", "Y", "A"), ("Y", "VPWR", "B")]);
        let order = least(&down, &up, "Y").unwrap();
        assert_eq!((order.breaks, order.output_regions), (0, 2));
        checker::check(&down, &up, &order, "Y").unwrap();
    }

    // Worked out: two devices with no common net need one break, whatever the order
    #[test]
    fn disjoint_devices_need_a_break() {
        let down = graph(Polarity::N, &[("Y", "n", "A"), ("m", "VGND", "B")]);
        let up = graph(Polarity::P, &[("VPWR", "Y", "A"), ("Y", "VPWR", "B")]);
        let order = least(&down, &up, "Y").unwrap();
        assert_eq!(order.breaks, 1);
        checker::check(&down, &up, &order, "Y").unwrap();
    }

    #[test]
    fn six_devices_are_enumerated_and_seven_refused() {
        let chain = |count: usize, polarity: Polarity| {
            let nets: Vec<String> = (0..=count).map(|k| if k == 0 { "Y".to_string() } else { format!("n{}", k) }).collect();
            let gates: Vec<String> = (0..count).map(|k| format!("G{}", k)).collect();
            let edges: Vec<(&str, &str, &str)> = (0..count).map(|k| (nets[k].as_str(), nets[k + 1].as_str(), gates[k].as_str())).collect();
            graph(polarity, &edges)
        };
        let order = least(&chain(6, Polarity::N), &chain(6, Polarity::P), "Y").unwrap();
        assert_eq!((order.breaks, order.output_regions), (0, 2));
        let error = least(&chain(7, Polarity::N), &chain(6, Polarity::P), "Y").unwrap_err();
        assert!(error.contains("nfet row has 7 devices") && error.contains("up to 6"), "{}", error);
        let error = least(&chain(6, Polarity::N), &chain(7, Polarity::P), "Y").unwrap_err();
        assert!(error.contains("pfet row has 7 devices"), "{}", error);
    }

    #[test]
    fn rows_with_no_common_order_fail() {
        let down = graph(Polarity::N, &[("Y", "VGND", "A")]);
        let up = graph(Polarity::P, &[("VPWR", "Y", "B")]);
        assert!(least(&down, &up, "Y").unwrap_err().contains("no gate order"));
        let empty = graph(Polarity::P, &[]);
        assert!(least(&down, &empty, "Y").unwrap_err().contains("no device"));
    }

    // The same pair of rows given in either device order gives the same least counts
    #[test]
    fn device_order_does_not_change_the_least() {
        let edges = [("Y", "n", "A"), ("n", "VGND", "B"), ("Y", "VGND", "C")];
        let up_edges = [("VPWR", "p", "A"), ("VPWR", "p", "B"), ("p", "Y", "C")];
        let first = least(&graph(Polarity::N, &edges), &graph(Polarity::P, &up_edges), "Y").unwrap();
        let mut reversed = edges;
        reversed.reverse();
        let mut up_reversed = up_edges;
        up_reversed.reverse();
        let second = least(&graph(Polarity::N, &reversed), &graph(Polarity::P, &up_reversed), "Y").unwrap();
        assert_eq!((first.breaks, first.output_regions), (second.breaks, second.output_regions));
    }
}
