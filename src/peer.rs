// Peer bench decks: a cell beside its kit peer through every arc at every side state
use crate::config::CellSpec;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// timeline of every copy, in seconds
const EDGE_AT: f64 = 1e-9;
const WINDOW: f64 = 3e-9;
const QUIET: f64 = 0.5e-9;

pub const KIT_NETLIST: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

#[derive(Debug, PartialEq)]
pub struct Pair {
    pub input: String,
    pub side: Vec<(String, bool)>,
    // the output's level while the input is low and while it is high
    pub low: bool,
    pub high: bool,
}

// Every input with every level of the others at which that input moves the output
pub fn pairs(spec: &CellSpec, ports: &[String]) -> Result<Vec<Pair>, String> {
    let inputs: Vec<String> = ports.iter().filter(|p| spec.function.vars().contains(*p)).cloned().collect();
    if inputs.len() > 12 {
        return Err(format!("{}: {} inputs are too many to walk every side state", spec.name, inputs.len()));
    }
    let mut out = Vec::new();
    for input in &inputs {
        let others: Vec<&String> = inputs.iter().filter(|i| *i != input).collect();
        for row in 0..(1u32 << others.len()) {
            let mut values: BTreeMap<String, bool> =
                others.iter().enumerate().map(|(i, n)| (n.to_string(), row >> (others.len() - 1 - i) & 1 == 1)).collect();
            values.insert(input.clone(), false);
            let low = spec.function.eval(&values)?;
            values.insert(input.clone(), true);
            let high = spec.function.eval(&values)?;
            if low != high {
                let side = others.iter().map(|o| (o.to_string(), values[o.as_str()])).collect();
                out.push(Pair { input: input.clone(), side, low, high });
            }
        }
    }
    if out.is_empty() {
        return Err(format!("{}: no input moves the output of {}", spec.name, spec.function_text));
    }
    Ok(out)
}

// Port list of a kit cell, from the kit's SPICE netlist
pub fn kit_ports(netlist: &Path, text: &str, cell: &str) -> Result<Vec<String>, String> {
    for (number, line) in text.lines().enumerate() {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell) {
            let ports: Vec<String> = words.map(|w| w.to_string()).collect();
            if ports.is_empty() {
                return Err(format!("{}:{}: {} has no ports", netlist.display(), number + 1, cell));
            }
            return Ok(ports);
        }
    }
    Err(format!("{}: no .subckt {}", netlist.display(), cell))
}

fn edge(level: bool) -> &'static str {
    if level { "rise" } else { "fall" }
}

fn spice_time(seconds: f64) -> String {
    let picoseconds = (seconds * 1e12).round() as i64;
    if picoseconds % 1000 == 0 { format!("{}n", picoseconds / 1000) } else { format!("{}p", picoseconds) }
}

fn instance(name: &str, cell: &str, ports: &[String], nets: &BTreeMap<&str, String>) -> Result<String, String> {
    let mut line = name.to_string();
    for port in ports {
        let net = nets.get(port.as_str()).ok_or_else(|| format!("{} has port {}, which the bench does not drive", cell, port))?;
        line.push(' ');
        line.push_str(net);
    }
    line.push(' ');
    line.push_str(cell);
    Ok(line)
}

fn levels_text(levels: &[(String, bool)]) -> String {
    levels.iter().map(|(n, v)| format!("{}={}", n, *v as u8)).collect::<Vec<_>>().join(" ")
}

fn level_net(level: bool) -> &'static str {
    if level { "high" } else { "0" }
}

// One copy of a cell on its own supply and load, tied by port name
fn place(s: &mut String, tag: &str, cell: &str, ports: &[String], output: &str, inputs: &BTreeMap<&str, &str>) -> Result<(), String> {
    let mut nets: BTreeMap<&str, String> = inputs.iter().map(|(k, v)| (*k, v.to_string())).collect();
    nets.insert("VGND", "0".to_string());
    nets.insert("VNB", "0".to_string());
    nets.insert("VPB", format!("pwr_{}", tag));
    nets.insert("VPWR", format!("pwr_{}", tag));
    nets.insert(output, format!("y_{}", tag));
    writeln!(s, "v{} pwr_{} 0 {{vdd}}", tag, tag).unwrap();
    writeln!(s, "{}", instance(&format!("x{}", tag), cell, ports, &nets)?).unwrap();
    writeln!(s, "c{} y_{} 0 {{cload}}", tag, tag).unwrap();
    Ok(())
}

pub fn deck(spec: &CellSpec, ports: &[String], peer_ports: &[String]) -> Result<String, String> {
    let peer = spec.peer.as_deref().ok_or_else(|| format!("{} names no peer in cells.toml", spec.name))?;
    let mut ours: Vec<&String> = ports.iter().collect();
    let mut theirs: Vec<&String> = peer_ports.iter().collect();
    ours.sort();
    theirs.sort();
    if ours != theirs {
        return Err(format!(
            "{} has ports {} and its peer {} has {}; the bench ties them by name",
            spec.name,
            ports.join(" "),
            peer,
            peer_ports.join(" ")
        ));
    }
    let pairs = pairs(spec, ports)?;

    let mut s = String::new();
    writeln!(s, "* peer_{}: generated by restick peer-bench from cells/cells.toml, the cell's CDL and the kit's netlist; edit those, not this file", spec.name).unwrap();
    writeln!(s, "* {} beside {} through every arc at every side state", spec.name, peer).unwrap();
    writeln!(s, "* bench/peer.py reads the *@ lines and the measures below, and prints delay_ratio and energy_ratio").unwrap();
    writeln!(s, "*@ window {:e}", WINDOW).unwrap();
    for (k, pair) in pairs.iter().enumerate() {
        writeln!(s, "*@ pair {} switch {} rise:{} fall:{} side {}", k, pair.input, edge(pair.high), edge(pair.low), levels_text(&pair.side)).unwrap();
    }

    // Each edge starts from the operating point of the level before it, so floating inner nodes
    // start where a long wait leaves them, and the copy of the other edge gives the leakage of
    // the level reached
    writeln!(s).unwrap();
    writeln!(s, "* every copy's input moves at {}, a straight ramp of tin from 20% to 80%", spice_time(EDGE_AT)).unwrap();
    writeln!(s, "vhigh high 0 {{vdd}}").unwrap();
    writeln!(s, "vrise in_rise 0 pwl(0 0 {at} 0 '{at} + tin / 0.6' {{vdd}})", at = spice_time(EDGE_AT)).unwrap();
    writeln!(s, "vfall in_fall 0 pwl(0 {{vdd}} {at} {{vdd}} '{at} + tin / 0.6' 0)", at = spice_time(EDGE_AT)).unwrap();
    for (k, pair) in pairs.iter().enumerate() {
        writeln!(s).unwrap();
        writeln!(s, "* pair {}: {} at {}", k, pair.input, levels_text(&pair.side)).unwrap();
        let mut nets: BTreeMap<&str, &str> = pair.side.iter().map(|(n, v)| (n.as_str(), level_net(*v))).collect();
        for (input_edge, source) in [("rise", "in_rise"), ("fall", "in_fall")] {
            nets.insert(&pair.input, source);
            for (who, cell, cell_ports) in [("dut", spec.name.as_str(), ports), ("peer", peer, peer_ports)] {
                place(&mut s, &format!("{}{}_{}", who, k, input_edge), cell, cell_ports, &spec.output, &nets)?;
            }
        }
    }

    writeln!(s).unwrap();
    writeln!(s, ".tran 5p {}", spice_time(EDGE_AT + WINDOW)).unwrap();
    writeln!(s).unwrap();
    writeln!(s, "* delay between the midpoints, charge through the supply over the window (negative when drawn), current before the edge").unwrap();
    for (k, pair) in pairs.iter().enumerate() {
        for who in ["dut", "peer"] {
            for (input_edge, output_level) in [("rise", pair.high), ("fall", pair.low)] {
                let tag = format!("{}{}_{}", who, k, input_edge);
                writeln!(
                    s,
                    ".meas tran {tag}_tp trig v(in_{input_edge}) val='vdd / 2' {input_edge}=1 targ v(y_{tag}) val='vdd / 2' {output_edge}=1",
                    output_edge = edge(output_level)
                )
                .unwrap();
                writeln!(s, ".meas tran {tag}_q integ i(v{tag}) from={} to={}", spice_time(EDGE_AT), spice_time(EDGE_AT + WINDOW)).unwrap();
                writeln!(s, ".meas tran {tag}_i avg i(v{tag}) from={} to={}", spice_time(EDGE_AT - QUIET), spice_time(EDGE_AT)).unwrap();
            }
        }
    }
    writeln!(s, ".meas tran vdd_volts param='vdd'").unwrap();
    writeln!(s, ".meas tran cload_farads param='cload'").unwrap();
    writeln!(s, ".end").unwrap();
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::expr;

    fn spec(name: &str, function: &str, peer: Option<&str>) -> CellSpec {
        CellSpec {
            name: name.to_string(),
            function: expr::parse(function).unwrap(),
            function_text: function.to_string(),
            peer: peer.map(|p| p.to_string()),
            drive: 1,
            output: "Y".to_string(),
            internal: BTreeMap::new(),
            sized: None,
            form: None,
        }
    }

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(|w| w.to_string()).collect()
    }

    #[test]
    fn oai21_has_one_side_state_per_a_input_and_three_for_b1() {
        let cell = spec("re_oai21_1", "!((A1 | A2) & B1)", None);
        let found = pairs(&cell, &words("A1 A2 B1 VGND VNB VPB VPWR Y")).unwrap();
        let summary: Vec<(String, Vec<(String, bool)>)> = found.iter().map(|p| (p.input.clone(), p.side.clone())).collect();
        let b = |n: &str, v| (n.to_string(), v);
        assert_eq!(
            summary,
            vec![
                ("A1".to_string(), vec![b("A2", false), b("B1", true)]),
                ("A2".to_string(), vec![b("A1", false), b("B1", true)]),
                ("B1".to_string(), vec![b("A1", false), b("A2", true)]),
                ("B1".to_string(), vec![b("A1", true), b("A2", false)]),
                ("B1".to_string(), vec![b("A1", true), b("A2", true)]),
            ]
        );
        assert!(found.iter().all(|p| p.low && !p.high));
    }

    #[test]
    fn a_select_input_moves_the_output_both_ways() {
        let cell = spec("re_mux2i_1", "!(S & A1 | !S & A0)", None);
        let found = pairs(&cell, &words("A0 A1 S VGND VNB VPB VPWR Y")).unwrap();
        let select: Vec<&Pair> = found.iter().filter(|p| p.input == "S").collect();
        assert_eq!(select.len(), 2);
        // A0=0 A1=1: Y is 1 with S low and 0 with S high; A0=1 A1=0 the other way
        assert_eq!((select[0].low, select[0].high), (true, false));
        assert_eq!((select[1].low, select[1].high), (false, true));
        assert_eq!(found.len(), 6);
    }

    #[test]
    fn peer_ports_are_tied_by_name() {
        let cell = spec("re_oai21_1", "!((A1 | A2) & B1)", Some("sky130_fd_sc_hd__o21ai_1"));
        let text = deck(&cell, &words("A1 A2 B1 VGND VNB VPB VPWR Y"), &words("B1 A1 A2 VGND VNB VPB VPWR Y")).unwrap();
        for line in [
            "*@ pair 0 switch A1 rise:fall fall:rise side A2=0 B1=1",
            "xdut0_rise in_rise 0 high 0 0 pwr_dut0_rise pwr_dut0_rise y_dut0_rise re_oai21_1",
            "xpeer0_fall high in_fall 0 0 0 pwr_peer0_fall pwr_peer0_fall y_peer0_fall sky130_fd_sc_hd__o21ai_1",
            "xpeer4_rise in_rise high high 0 0 pwr_peer4_rise pwr_peer4_rise y_peer4_rise sky130_fd_sc_hd__o21ai_1",
            ".meas tran dut0_fall_tp trig v(in_fall) val='vdd / 2' fall=1 targ v(y_dut0_fall) val='vdd / 2' rise=1",
            ".meas tran peer4_rise_q integ i(vpeer4_rise) from=1n to=4n",
            ".meas tran peer4_fall_i avg i(vpeer4_fall) from=500p to=1n",
        ] {
            assert!(text.contains(&format!("\n{}\n", line)), "{}\n{}", line, text);
        }
    }

    #[test]
    fn a_peer_with_other_pins_is_refused() {
        let cell = spec("re_oai21_1", "!((A1 | A2) & B1)", Some("sky130_fd_sc_hd__o21ai_1"));
        let error = deck(&cell, &words("A1 A2 B1 VGND VNB VPB VPWR Y"), &words("A1 A2 B2 VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(error.contains("ties them by name"), "{}", error);
        let error = deck(&spec("re_oai21_1", "!((A1 | A2) & B1)", None), &words("A1 A2 B1 VGND VNB VPB VPWR Y"), &[]).unwrap_err();
        assert!(error.contains("names no peer"), "{}", error);
    }

    #[test]
    fn kit_ports_are_read_and_a_missing_cell_fails() {
        let path = Path::new("kit.spice");
        let text = "* kit\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n.subckt nokit_cell\n.ends\n";
        assert_eq!(kit_ports(path, text, "sky130_fd_sc_hd__inv_1").unwrap(), words("A VGND VNB VPB VPWR Y"));
        assert!(kit_ports(path, text, "nokit_inv_1").unwrap_err().contains("no .subckt nokit_inv_1"));
        assert!(kit_ports(path, text, "nokit_cell").unwrap_err().contains("kit.spice:4: nokit_cell has no ports"));
    }

    #[test]
    fn a_constant_function_has_no_arc() {
        let cell = spec("re_const", "A | !A", None);
        assert!(pairs(&cell, &words("A VGND VNB VPB VPWR Y")).unwrap_err().contains("no input moves the output"));
    }
}
