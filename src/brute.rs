use crate::graph::Graph;
use crate::order::{Order, Placed, Row};
use std::collections::BTreeMap;

// Rows longer than this are refused: seven devices give 7! orders times 2^7 flips a row
pub const MOST: usize = 6;

#[derive(Clone, Debug)]
struct Best {
    regions: usize,
    placed: Vec<Placed>,
}

// The least counts over every common gate order, and the slots where either strip breaks in it,
// counted here apart from the engine's own count
#[derive(Clone, Debug)]
pub struct Least {
    pub order: Order,
    pub split_slots: usize,
}

// Every order and flip of one row, keeping the fewest output regions for each gate sequence and
// set of break positions. Rows meet only through their gate sequences and break positions, so
// pairing the two lists on those is the same as trying every pair of orders.
type Options = BTreeMap<Vec<usize>, BTreeMap<Vec<bool>, Best>>;

fn row(graph: &Graph, output: &str, gate_ids: &BTreeMap<&str, usize>) -> Result<Options, String> {
    let n = graph.edges.len();
    if n == 0 {
        return Err(format!("the {} row has no device", graph.polarity));
    }
    if n > MOST {
        return Err(format!("the {} row has {} devices; brute force enumerates rows of up to {}", graph.polarity, n, MOST));
    }
    let mut best: Options = BTreeMap::new();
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
            let mut breaks = Vec::new();
            let mut regions = usize::from(ends[0].0 == output);
            for column in 0..n {
                if column > 0 {
                    let broken = ends[column - 1].1 != ends[column].0;
                    breaks.push(broken);
                    if broken {
                        regions += usize::from(ends[column].0 == output);
                    }
                }
                regions += usize::from(ends[column].1 == output);
            }
            let for_gates = best.entry(gates.clone()).or_default();
            if for_gates.get(&breaks).is_none_or(|b| regions < b.regions) {
                let placed = permutation
                    .iter()
                    .enumerate()
                    .map(|(column, e)| Placed { edge: *e, flipped: flips >> column & 1 == 1 })
                    .collect();
                for_gates.insert(breaks, Best { regions, placed });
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

// The least breaks, then the least diffusion regions on the output, then the fewest slots where
// either strip breaks, over every common gate order
pub fn least(down: &Graph, up: &Graph, output: &str) -> Result<Least, String> {
    let mut gate_ids: BTreeMap<&str, usize> = BTreeMap::new();
    for e in down.edges.iter().chain(&up.edges) {
        let next = gate_ids.len();
        gate_ids.entry(e.gate.as_str()).or_insert(next);
    }
    let lower = row(down, output, &gate_ids)?;
    let upper = row(up, output, &gate_ids)?;
    let count = |flags: &[bool]| flags.iter().filter(|b| **b).count();
    type Pick<'a> = ((usize, usize, usize), (&'a Vec<bool>, &'a Best), (&'a Vec<bool>, &'a Best));
    let mut found: Option<Pick> = None;
    for (gates, lower_options) in &lower {
        let Some(upper_options) = upper.get(gates) else { continue };
        for (down_breaks, n) in lower_options {
            for (up_breaks, p) in upper_options {
                let split = down_breaks.iter().zip(up_breaks).filter(|(a, b)| **a || **b).count();
                let key = (count(down_breaks) + count(up_breaks), n.regions + p.regions, split);
                if found.as_ref().is_none_or(|(k, _, _)| key < *k) {
                    found = Some((key, (down_breaks, n), (up_breaks, p)));
                }
            }
        }
    }
    let ((breaks, regions, split_slots), (down_breaks, n), (up_breaks, p)) =
        found.ok_or_else(|| "no gate order is common to the nfet and pfet rows".to_string())?;
    Ok(Least {
        order: Order {
            down: Row { polarity: down.polarity, placed: n.placed.clone(), breaks: down_breaks.clone() },
            up: Row { polarity: up.polarity, placed: p.placed.clone(), breaks: up_breaks.clone() },
            breaks,
            output_regions: regions,
        },
        split_slots,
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
        let order = least(&down, &up, "Y").unwrap().order;
        assert_eq!((order.breaks, order.output_regions), (0, 2));
        checker::check(&down, &up, &order, "Y").unwrap();
    }

    // Worked out: two devices with no common net need one break, whatever the order
    #[test]
    fn disjoint_devices_need_a_break() {
        let down = graph(Polarity::N, &[("Y", "n", "A"), ("m", "VGND", "B")]);
        let up = graph(Polarity::P, &[("VPWR", "Y", "A"), ("Y", "VPWR", "B")]);
        let order = least(&down, &up, "Y").unwrap().order;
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
        let order = least(&chain(6, Polarity::N), &chain(6, Polarity::P), "Y").unwrap().order;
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
        let first = least(&graph(Polarity::N, &edges), &graph(Polarity::P, &up_edges), "Y").unwrap().order;
        let mut reversed = edges;
        reversed.reverse();
        let mut up_reversed = up_edges;
        up_reversed.reverse();
        let second = least(&graph(Polarity::N, &reversed), &graph(Polarity::P, &up_reversed), "Y").unwrap().order;
        assert_eq!((first.breaks, first.output_regions), (second.breaks, second.output_regions));
    }

    // Worked out: three devices hang from the rail in each row, so each strip breaks once, next to
    // its middle device on one side or the other. Both strips can break in the same slot.
    #[test]
    fn breaks_of_both_rows_share_a_slot() {
        let down = graph(Polarity::N, &[("X", "VGND", "A"), ("Z", "VGND", "B"), ("Y", "VGND", "C")]);
        let up = graph(Polarity::P, &[("X", "VPWR", "A"), ("Z", "VPWR", "B"), ("Y", "VPWR", "C")]);
        let least = least(&down, &up, "Y").unwrap();
        assert_eq!((least.order.breaks, least.order.output_regions, least.split_slots), (2, 2, 1));
        assert_eq!(least.order.down.breaks, least.order.up.breaks);
        checker::check(&down, &up, &least.order, "Y").unwrap();
    }

    // Worked out: A stands apart in the nfet row and C in the pfet row, so a common order has A at
    // one end and C at the other, and each strip breaks beside its own lone device
    #[test]
    fn breaks_that_cannot_share_a_slot() {
        let down = graph(Polarity::N, &[("q", "r", "A"), ("VGND", "n", "B"), ("n", "Y", "C")]);
        let up = graph(Polarity::P, &[("VPWR", "p", "A"), ("p", "Y", "B"), ("s", "t", "C")]);
        let least = least(&down, &up, "Y").unwrap();
        assert_eq!((least.order.breaks, least.split_slots), (2, 2));
        assert_ne!(least.order.down.breaks, least.order.up.breaks);
        checker::check(&down, &up, &least.order, "Y").unwrap();
    }
}
