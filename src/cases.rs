// The engine against brute force on every committed cell and every graph of tests/cases
#[cfg(test)]
mod tests {
    use crate::graph::ReadBack;
    use crate::netlist::Subckt;
    use crate::{brute, config, forms, graph, layout, netlist, smt};
    use serde::Deserialize;
    use std::collections::{BTreeMap, BTreeSet};
    use std::path::{Path, PathBuf};

    #[derive(Deserialize, Debug)]
    #[serde(deny_unknown_fields)]
    struct Expected {
        written: Option<usize>,
        best: Option<usize>,
        split_slots: Option<usize>,
        refused: Option<String>,
    }

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn minima(path: &Path) -> Result<BTreeMap<String, Expected>, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))
    }

    fn choose(cell: &Subckt, spec: &config::CellSpec, read_back: &ReadBack, work: &Path) -> Result<forms::Choice, String> {
        let mut runner = smt::Runner::start()?;
        let choice = forms::choose(cell, spec, read_back, work, &mut runner, layout::ORDER_RLIMIT)?;
        runner.finish()?;
        Ok(choice)
    }

    // Breaks, output regions and split slots of the engine's order on one form, and of brute force
    // on the same graphs
    fn compare(name: &str, what: &str, scored: &forms::Scored, output: &str) -> Result<(usize, usize, usize), String> {
        let engine = forms::key(&scored.order);
        let least = brute::least(&scored.down, &scored.up, output).map_err(|e| format!("{} {}: {}", name, what, e))?;
        crate::checker::check(&scored.down, &scored.up, &least.order, output).map_err(|e| format!("{} {}: brute force: {}", name, what, e))?;
        let reference = (least.order.breaks, least.order.output_regions, least.split_slots);
        if engine != reference {
            return Err(format!(
                "{} {}: the engine gives {} breaks, {} output regions and {} split slots, brute force {}, {} and {}",
                name, what, engine.0, engine.1, engine.2, reference.0, reference.1, reference.2
            ));
        }
        Ok(engine)
    }

    fn check(cells: &Path, name: &str, expected: &Expected, work: &str) -> Result<(), String> {
        let spec = config::cell_spec(&cells.join("cells.toml"), name)?;
        let cell = netlist::read_cell(&cells.join(format!("{}.cdl", name)), name)?;
        let read_back = graph::read_back(&cell, &spec);
        if let Some(refusal) = &expected.refused {
            return match read_back {
                Err(e) if e.contains(refusal.as_str()) => Ok(()),
                Err(e) => Err(format!("{}: refused, but not with '{}': {}", name, refusal, e)),
                Ok(_) => Err(format!("{}: read back, but should be refused with '{}'", name, refusal)),
            };
        }
        let choice = choose(&cell, &spec, &read_back?, &crate::test_folder(work))?;
        let written = compare(name, "as written", choice.written(), &spec.output)?.0;
        let best = compare(name, "best form", choice.best(), &spec.output)?.0;
        for (what, stated, found) in [("as written", expected.written, written), ("over every form", expected.best, best)] {
            let stated = stated.ok_or_else(|| format!("{}: no least break count {} is stated", name, what))?;
            if stated != found {
                return Err(format!("{}: {} the least is stated as {} breaks, but the engine and brute force give {}", name, what, stated, found));
            }
        }
        if let Some(stated) = expected.split_slots {
            ranking(name, &choice, &spec.output, stated)?;
        }
        Ok(())
    }

    // Every form against brute force, and the engine's pick against the first form that brute
    // force ranks best; too slow in a debug build for the six-device cases, so only where stated
    fn ranking(name: &str, choice: &forms::Choice, output: &str, stated: usize) -> Result<(), String> {
        let mut least: Option<((usize, usize, usize), usize)> = None;
        for (index, scored) in choice.scored.iter().enumerate() {
            let key = compare(name, &format!("form {}", index), scored, output)?;
            if least.is_none_or(|(k, _)| key < k) {
                least = Some((key, index));
            }
        }
        let (key, index) = least.ok_or_else(|| format!("{}: no form", name))?;
        if choice.best != index {
            return Err(format!("{}: the engine ranks form {} best, brute force form {}", name, choice.best, index));
        }
        if key.2 != stated {
            return Err(format!("{}: the least split slots are stated as {}, but the engine and brute force give {}", name, stated, key.2));
        }
        Ok(())
    }

    fn run(name: &str) {
        let expected = minima(&root().join("tests/cases/minima.toml")).unwrap();
        let case = expected.get(name).unwrap_or_else(|| panic!("{} has no entry in tests/cases/minima.toml", name));
        let result = check(&root().join("tests/cases"), name, case, &format!("cases/{}", name));
        // cases that fail stay in and are listed in signoff/pending as open:case:NAME
        match (result, crate::listed(&format!("open:case:{}", name))) {
            (Ok(()), false) => {}
            (Err(e), true) => eprintln!("listed miss: {}", e),
            (Err(e), false) => panic!("{}", e),
            (Ok(()), true) => panic!("{} passes, so its open:case row must leave signoff/pending", name),
        }
    }

    macro_rules! cases {
        ($($name:ident),*) => {
            $( #[test] fn $name() { run(stringify!($name)) } )*
            const CASES: &[&str] = &[$(stringify!($name)),*];
        };
    }

    cases!(
        case_f_5_6,
        case_slide54,
        case_a_bc_d,
        case_mux2i_dual,
        case_mux2i_kit,
        case_four_odd,
        case_aoi21_2,
        case_oai222,
        case_bridge,
        case_two_inverters,
        case_aoi221_c1_folded
    );

    // Every CDL in tests/cases has stated minima and a test above, and every stated case has its CDL
    #[test]
    fn every_case_is_run() {
        let folder = root().join("tests/cases");
        let files: BTreeSet<String> = std::fs::read_dir(&folder)
            .unwrap()
            .filter_map(|e| e.ok().map(|e| e.path()))
            .filter(|p| p.extension().is_some_and(|x| x == "cdl"))
            .map(|p| p.file_stem().unwrap().to_string_lossy().to_string())
            .collect();
        let stated: BTreeSet<String> = minima(&folder.join("minima.toml")).unwrap().into_keys().collect();
        let tested: BTreeSet<String> = CASES.iter().map(|c| c.to_string()).collect();
        assert_eq!(files, stated, "CDL files against tests/cases/minima.toml");
        assert_eq!(files, tested, "CDL files against the tests in src/cases.rs");
    }

    // Every committed cell is in its best form, and the engine equals brute force on it
    #[test]
    // or in the form that the sizing loop chose, with its entry and report
    fn committed_cells_are_in_their_best_form() {
        let cells = root().join("cells");
        for name in config::read_cells(&cells.join("cells.toml")).unwrap().keys() {
            let spec = config::cell_spec(&cells.join("cells.toml"), name).unwrap();
            let cell = netlist::read_cell(&cells.join(format!("{}.cdl", name)), name).unwrap();
            let read_back = graph::read_back(&cell, &spec).unwrap();
            let work = crate::test_folder(&format!("cases/cells/{}", name));
            let choice = choose(&cell, &spec, &read_back, &work).unwrap();
            if let Err(e) = forms::permit(&cell, &spec, &read_back, &choice, false) {
                panic!("{}", e);
            }
            compare(name, "as written", choice.written(), &spec.output).unwrap();
            compare(name, "best form", choice.best(), &spec.output).unwrap();
        }
    }

    // The comparison itself: a stated count off by one either way, a missing statement and a wrong refusal fail
    #[test]
    fn wrong_statements_fail() {
        let cases = root().join("tests/cases");
        let stated = |written, best| Expected { written, best, split_slots: None, refused: None };
        check(&cases, "case_a_bc_d", &stated(Some(1), Some(0)), "cases/wrong/right").unwrap();
        for (index, (written, best, expected)) in [
            (Some(0), Some(0), "as written the least is stated as 0"),
            (Some(2), Some(0), "as written the least is stated as 2"),
            (Some(1), Some(1), "over every form the least is stated as 1"),
            (None, Some(0), "no least break count as written"),
        ]
        .into_iter()
        .enumerate()
        {
            let error = check(&cases, "case_a_bc_d", &stated(written, best), &format!("cases/wrong/{}", index)).unwrap_err();
            assert!(error.contains(expected), "{:?} {:?}: {}", written, best, error);
        }
        let refusal = |text: &str| Expected { written: None, best: None, split_slots: None, refused: Some(text.to_string()) };
        assert!(check(&cases, "case_bridge", &refusal("leads nowhere"), "cases/wrong/bridge").unwrap_err().contains("not with"));
        let error = check(&cases, "case_slide54", &refusal("does not reduce"), "cases/wrong/slide54").unwrap_err();
        assert!(error.contains("should be refused"), "{}", error);

        // an engine pick that is not brute force's first best form
        let spec = config::cell_spec(&cases.join("cells.toml"), "case_a_bc_d").unwrap();
        let cell = netlist::read_cell(&cases.join("case_a_bc_d.cdl"), "case_a_bc_d").unwrap();
        let read_back = graph::read_back(&cell, &spec).unwrap();
        let work = crate::test_folder("cases/wrong/ranking");
        let mut choice = choose(&cell, &spec, &read_back, &work).unwrap();
        ranking("case_a_bc_d", &choice, &spec.output, 0).unwrap();
        choice.best = 0;
        let error = ranking("case_a_bc_d", &choice, &spec.output, 0).unwrap_err();
        assert!(error.contains("ranks form 0 best, brute force form 2"), "{}", error);

        // the split-slot figure one off either way
        let split = |split_slots| Expected { written: Some(2), best: Some(2), split_slots, refused: None };
        check(&cases, "case_two_inverters", &split(Some(1)), "cases/wrong/split_right").unwrap();
        for (index, wrong) in [0, 2].into_iter().enumerate() {
            let error = check(&cases, "case_two_inverters", &split(Some(wrong)), &format!("cases/wrong/split{}", index)).unwrap_err();
            assert!(error.contains(&format!("least split slots are stated as {}", wrong)), "{}", error);
        }
    }

    #[test]
    fn garbled_or_missing_lists_fail() {
        let folder = crate::test_folder("cases/garbled");
        let path: PathBuf = folder.join("minima.toml");
        std::fs::write(&path, "[case_x]\nwritten = 1\nleast = 0\n").unwrap();
        assert!(minima(&path).unwrap_err().contains("least"));
        assert!(minima(&folder.join("none.toml")).is_err());
        assert!(crate::listed_in(&folder.join("none"), "open:case:case_x").is_err());
        std::fs::write(folder.join("pending"), "open:case:case_x  fails\nopen:cell:re_x  not built\n").unwrap();
        assert!(crate::listed_in(&folder.join("pending"), "open:case:case_x").unwrap());
        assert!(!crate::listed_in(&folder.join("pending"), "open:case:case_y").unwrap());
    }
}
