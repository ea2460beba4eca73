use crate::graph::Graph;
use crate::order::{Order, Row};

// Confirms an order apart from the search that produced it
pub fn check(down: &Graph, up: &Graph, order: &Order, output: &str) -> Result<(), String> {
    let mut breaks = 0;
    let mut regions = 0;
    for (graph, row) in [(down, &order.down), (up, &order.up)] {
        check_row(graph, row)?;
        breaks += row.breaks.iter().filter(|b| **b).count();
        regions += row.regions(graph).iter().filter(|n| **n == output).count();
    }
    if order.down.placed.len() != order.up.placed.len() {
        return Err(format!("rows have {} and {} columns", order.down.placed.len(), order.up.placed.len()));
    }
    for (column, (n, p)) in order.down.placed.iter().zip(&order.up.placed).enumerate() {
        let (gn, gp) = (&down.edges[n.edge].gate, &up.edges[p.edge].gate);
        if gn != gp {
            return Err(format!("column {} has gate {} in the nfet row and {} in the pfet row", column, gn, gp));
        }
    }
    if breaks != order.breaks {
        return Err(format!("order claims {} breaks but has {}", order.breaks, breaks));
    }
    if regions != order.output_regions {
        return Err(format!("order claims {} output regions but has {}", order.output_regions, regions));
    }
    Ok(())
}

fn check_row(graph: &Graph, row: &Row) -> Result<(), String> {
    let mut seen = vec![0usize; graph.edges.len()];
    for p in &row.placed {
        let count = seen
            .get_mut(p.edge)
            .ok_or_else(|| format!("{} row places edge {}, which the graph lacks", row.polarity, p.edge))?;
        *count += 1;
    }
    for (edge, count) in seen.iter().enumerate() {
        let e = &graph.edges[edge];
        if *count == 0 {
            return Err(format!("{} row leaves out the device on gate {} ({} to {})", row.polarity, e.gate, e.a, e.b));
        }
        if *count > 1 {
            return Err(format!("{} row walks the device on gate {} ({} to {}) {} times", row.polarity, e.gate, e.a, e.b, count));
        }
    }
    if row.breaks.len() + 1 != row.placed.len().max(1) {
        return Err(format!("{} row has {} break flags for {} columns", row.polarity, row.breaks.len(), row.placed.len()));
    }
    for column in 1..row.placed.len() {
        let (_, right) = row.ends(graph, column - 1);
        let (left, _) = row.ends(graph, column);
        let joined = right == left;
        if joined == row.breaks[column - 1] {
            return Err(format!(
                "{} row between columns {} and {}: nets {} and {} but the break flag is {}",
                row.polarity,
                column - 1,
                column,
                right,
                left,
                row.breaks[column - 1]
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::graph::Edge;
    use crate::netlist::Polarity;
    use crate::order::Placed;

    fn oai21() -> (Graph, Graph) {
        let e = |device, a: &str, b: &str, gate: &str| Edge { device, a: a.into(), b: b.into(), gate: gate.into() };
        let down = Graph {
            polarity: Polarity::N,
            edges: vec![e(0, "na", "VGND", "A1"), e(1, "na", "VGND", "A2"), e(2, "Y", "na", "B1")],
        };
        let up = Graph {
            polarity: Polarity::P,
            edges: vec![e(0, "VPWR", "pa", "A1"), e(1, "pa", "Y", "A2"), e(2, "VPWR", "Y", "B1")],
        };
        (down, up)
    }

    fn row(polarity: Polarity, placed: &[(usize, bool)], breaks: &[bool]) -> Row {
        Row {
            polarity,
            placed: placed.iter().map(|(edge, flipped)| Placed { edge: *edge, flipped: *flipped }).collect(),
            breaks: breaks.to_vec(),
        }
    }

    // A1 A2 B1: nfet row na|VGND|na|Y, pfet row VPWR|pa|Y|VPWR
    fn good() -> Order {
        Order {
            down: row(Polarity::N, &[(0, false), (1, true), (2, true)], &[false, false]),
            up: row(Polarity::P, &[(0, false), (1, false), (2, true)], &[false, false]),
            breaks: 0,
            output_regions: 2,
        }
    }

    #[test]
    fn accepts_a_common_path() {
        let (down, up) = oai21();
        check(&down, &up, &good(), "Y").unwrap();
    }

    // A1 walked a second time at a fourth column of both rows. The nfet row breaks before it
    // (Y against na) and the pfet row runs on through VPWR, so the break flags, the columns, the
    // break count of 1 and the 2 output regions are all true, and only the repeated edge is wrong.
    fn a1_walked_twice() -> Order {
        Order {
            down: row(Polarity::N, &[(0, false), (1, true), (2, true), (0, false)], &[false, false, true]),
            up: row(Polarity::P, &[(0, false), (1, false), (2, true), (0, false)], &[false, false, false]),
            breaks: 1,
            output_regions: 2,
        }
    }

    #[test]
    fn refuses_an_edge_walked_twice() {
        let (down, up) = oai21();
        match check(&down, &up, &a1_walked_twice(), "Y") {
            Ok(()) => panic!("an order that walks A1 twice in both rows was accepted"),
            Err(error) => assert!(error.contains("nfet row walks the device on gate A1 (na to VGND) 2 times"), "{}", error),
        }
    }

    #[test]
    fn refuses_an_edge_left_out() {
        let (down, up) = oai21();
        let mut order = good();
        order.up.placed.pop();
        order.up.breaks.pop();
        let error = check(&down, &up, &order, "Y").unwrap_err();
        assert!(error.contains("leaves out"), "{}", error);
    }

    #[test]
    fn refuses_a_hidden_break_and_a_wrong_count() {
        let (down, up) = oai21();
        let mut order = good();
        order.up.placed[2].flipped = false;
        assert!(check(&down, &up, &order, "Y").unwrap_err().contains("break flag"));
        let mut order = good();
        order.breaks = 1;
        assert!(check(&down, &up, &order, "Y").unwrap_err().contains("claims 1 breaks"));
    }

    // A2 A1 B1 in the pfet row, the reverse path Y|pa|VPWR|Y: each row is an unbroken path on its
    // own and the counts (0 breaks, 1 + 2 output regions) are true, but columns 0 and 1 differ
    fn unaligned() -> Order {
        Order {
            down: good().down,
            up: row(Polarity::P, &[(1, true), (0, true), (2, false)], &[false, false]),
            breaks: 0,
            output_regions: 3,
        }
    }

    #[test]
    fn refuses_unaligned_gates() {
        let (down, up) = oai21();
        let error = check(&down, &up, &unaligned(), "Y").unwrap_err();
        assert_eq!(error, "column 0 has gate A1 in the nfet row and A2 in the pfet row");
    }

    #[test]
    fn refuses_a_wrong_output_region_count() {
        let (down, up) = oai21();
        for claimed in [1, 3] {
            let mut order = good();
            order.output_regions = claimed;
            let error = check(&down, &up, &order, "Y").unwrap_err();
            assert_eq!(error, format!("order claims {} output regions but has 2", claimed));
        }
    }
}
