use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, ExitStatus, Stdio};
use std::thread::JoinHandle;

pub struct Model {
    pub values: BTreeMap<String, String>,
    pub file: PathBuf,
}

impl Model {
    pub fn int(&self, name: &str) -> Result<i64, String> {
        let text = self.values.get(name).ok_or_else(|| format!("{}: no value for {}", self.file.display(), name))?;
        text.parse().map_err(|_| format!("{}: {} = {} is not an integer", self.file.display(), name, text))
    }

    // z3 leaves out constants that no assertion constrains; those read as false
    pub fn bool(&self, name: &str) -> Result<bool, String> {
        match self.values.get(name).map(|s| s.as_str()) {
            Some("true") => Ok(true),
            Some("false") | None => Ok(false),
            Some(other) => Err(format!("{}: {} = {} is not a Boolean", self.file.display(), name, other)),
        }
    }
}

pub fn parse_model(file: &Path, text: &str) -> Result<Model, String> {
    let mut values = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let mut words = line.split_whitespace();
        match (words.next(), words.next(), words.next()) {
            (Some(name), Some(value), None) => {
                values.insert(name.to_string(), value.to_string());
            }
            _ => return Err(format!("{}:{}: cannot read '{}'", file.display(), index + 1, line)),
        }
    }
    Ok(Model { values, file: file.to_path_buf() })
}

pub fn python() -> String {
    std::env::var("RESTICK_PYTHON").unwrap_or_else(|_| "build/venv/bin/python".to_string())
}

pub fn runner() -> String {
    std::env::var("RESTICK_SMT").unwrap_or_else(|_| "python/restick_smt.py".to_string())
}

// How a solve ended, as the runner's status line tells it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Failure {
    Unsat,
    Unknown,
    Rlimit,
    Other,
}

#[derive(Clone, Debug)]
pub struct SolveError {
    pub failure: Failure,
    pub message: String,
}

impl SolveError {
    pub fn other(message: String) -> SolveError {
        SolveError { failure: Failure::Other, message }
    }
}

impl From<SolveError> for String {
    fn from(error: SolveError) -> String {
        error.message
    }
}

// Exit codes of python/restick_smt.py, by status
fn exit_code(status: &str) -> Option<i32> {
    ["sat", "unsat", "unknown", "input", "rlimit"].iter().position(|s| *s == status).map(|code| code as i32)
}

// One z3 runner process, which solves the problems it is sent in turn, so z3 is imported once a build
pub struct Runner {
    child: Option<Child>,
    stdin: Option<ChildStdin>,
    stdout: BufReader<ChildStdout>,
    stderr: Option<JoinHandle<String>>,
    answered: usize,
    first_failure: i32,
    broken: Option<String>,
}

impl Runner {
    pub fn start() -> Result<Runner, String> {
        Runner::start_with(&runner())
    }

    fn start_with(script: &str) -> Result<Runner, String> {
        let mut child = Command::new(python())
            .arg(script)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .map_err(|e| format!("cannot start the z3 runner {} {}: {}", python(), script, e))?;
        let (Some(stdin), Some(stdout), Some(mut stderr)) = (child.stdin.take(), child.stdout.take(), child.stderr.take()) else {
            let _ = child.kill();
            let _ = child.wait();
            return Err(format!("the z3 runner {} {} has no pipes", python(), script));
        };

        // stderr is read all along by a thread of its own, so the runner never stalls on a full pipe
        let stderr = std::thread::spawn(move || {
            let mut text = Vec::new();
            let _ = stderr.read_to_end(&mut text);
            String::from_utf8_lossy(&text).into_owned()
        });
        Ok(Runner {
            child: Some(child),
            stdin: Some(stdin),
            stdout: BufReader::new(stdout),
            stderr: Some(stderr),
            answered: 0,
            first_failure: 0,
            broken: None,
        })
    }

    // Unsat, unknown or an exhausted rlimit are errors that name the file
    pub fn solve(&mut self, problem: &Path, rlimit: u64) -> Result<Model, SolveError> {
        if let Some(why) = &self.broken {
            return Err(SolveError::other(format!("{}: not solved, because the z3 runner failed before: {}", problem.display(), why)));
        }
        let model_path = problem.with_extension("model");
        let (Some(name), Some(model_name)) = (problem.to_str(), model_path.to_str()) else {
            return Err(SolveError::other(format!("{}: the z3 runner takes UTF-8 paths only", problem.display())));
        };
        if rlimit == 0 || name.contains(char::is_whitespace) || model_name.contains(char::is_whitespace) {
            return Err(SolveError::other(format!("{}: the z3 runner takes a positive rlimit and paths without spaces", name)));
        }
        let _ = std::fs::remove_file(&model_path);

        // one request, one answer
        let request = format!("{} {} {}\n", rlimit, name, model_name);
        let sent = match self.stdin.as_mut() {
            Some(stdin) => stdin.write_all(request.as_bytes()).and_then(|_| stdin.flush()),
            None => Err(std::io::Error::other("its input is closed")),
        };
        if let Err(e) = sent {
            return Err(self.stop(name, format!("cannot take the request ({})", e), false));
        }
        let mut line = String::new();
        match self.stdout.read_line(&mut line) {
            Ok(0) => return Err(self.stop(name, "stopped without an answer".to_string(), false)),
            Err(e) => return Err(self.stop(name, format!("gave no readable answer ({})", e), true)),
            Ok(_) => {}
        }
        let answer = line.trim_end_matches('\n');
        let parsed = answer.split_once(' ').and_then(|(status, rest)| {
            let reason = match rest.strip_prefix(name)? {
                "" => None,
                more => Some(more.strip_prefix(": ")?),
            };
            Some((status, exit_code(status)?, reason))
        });
        let Some((status, code, reason)) = parsed else {
            return Err(self.stop(name, format!("answered '{}'", answer), true));
        };
        self.answered += 1;
        if self.first_failure == 0 {
            self.first_failure = code;
        }

        let failure = |failure: Failure, default: String| {
            Err(SolveError { failure, message: format!("{}: {}", name, reason.map(String::from).unwrap_or(default)) })
        };
        match status {
            "sat" => {
                let text = std::fs::read_to_string(&model_path).map_err(|e| SolveError::other(format!("{}: {}", model_path.display(), e)))?;
                parse_model(&model_path, &text).map_err(SolveError::other)
            }
            "unsat" => failure(Failure::Unsat, "unsat".to_string()),
            "unknown" => failure(Failure::Unknown, "unknown".to_string()),
            "rlimit" => failure(Failure::Rlimit, format!("the rlimit of {} steps ran out", rlimit)),
            _ => failure(Failure::Other, "the z3 runner cannot read the problem or write its model".to_string()),
        }
    }

    // The runner goes for good, and this problem and every later one fail with what it said. A
    // runner that answered out of turn is killed, because it may never read its input again.
    fn stop(&mut self, problem: &str, what: String, kill: bool) -> SolveError {
        let (_, status, said) = self.end(kill);
        let message = format!("{}: the z3 runner {} and ended with {}, with {} problems answered{}", problem, what, status, self.answered, said);
        self.broken = Some(message.clone());
        SolveError::other(message)
    }

    // Closes the input, waits for the process, and gives its exit status and stderr
    fn end(&mut self, kill: bool) -> (Option<ExitStatus>, String, String) {
        self.stdin = None;
        let (status, described) = match self.child.take() {
            Some(mut child) => {
                if kill {
                    let _ = child.kill();
                }
                match child.wait() {
                    Ok(status) => (Some(status), status.to_string()),
                    Err(e) => (None, format!("no exit status ({})", e)),
                }
            }
            None => (None, "no process".to_string()),
        };
        let said = self.stderr.take().and_then(|thread| thread.join().ok()).unwrap_or_default();
        let said = if said.trim().is_empty() { String::new() } else { format!(": {}", said.trim()) };
        (status, described, said)
    }

    // The exit code must be that of the first failure the runner answered, 0 when all were sat
    pub fn finish(mut self) -> Result<(), String> {
        if let Some(why) = self.broken.take() {
            return Err(why);
        }
        self.stdin = None;
        let mut rest = String::new();
        let read = self.stdout.read_to_string(&mut rest);
        let (status, described, said) = self.end(false);
        if let Err(e) = read {
            return Err(format!("z3 runner failed: its output cannot be read ({}){}", e, said));
        }
        if !rest.trim().is_empty() {
            return Err(format!("z3 runner failed: it said '{}' after answering {} problems{}", rest.trim(), self.answered, said));
        }
        if status.and_then(|s| s.code()) != Some(self.first_failure) {
            return Err(format!(
                "z3 runner failed: it ended with {} after answering {} problems, but the first failure it answered gives exit code {}{}",
                described, self.answered, self.first_failure, said
            ));
        }
        Ok(())
    }
}

// A build that fails on the way drops its runner unfinished
impl Drop for Runner {
    fn drop(&mut self) {
        if self.child.is_some() {
            self.end(true);
        }
    }
}

// One problem in a runner of its own
#[cfg(test)]
pub fn solve(problem: &Path, rlimit: u64) -> Result<Model, SolveError> {
    let mut runner = Runner::start().map_err(|e| SolveError::other(format!("{}: {}", problem.display(), e)))?;
    let result = runner.solve(problem, rlimit);
    let finished = runner.finish();
    match (result, finished) {
        (Ok(_), Err(e)) => Err(SolveError::other(format!("{}: {}", problem.display(), e))),
        (result, _) => result,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn problem(folder: &str, name: &str, text: &str) -> PathBuf {
        let path = crate::test_folder(&format!("smt/{}", folder)).join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const MINIMISE: &str = "(declare-const x Int)\n(assert (> x 2))\n(minimize x)\n";
    const UNSAT: &str = "(declare-const x Int)\n(assert (> x 2))\n(assert (< x 1))\n";

    #[test]
    fn runner_solves_and_minimises() {
        let p = problem("sat", "sat.smt2", MINIMISE);
        let model = solve(&p, 100_000).unwrap();
        assert_eq!(model.int("x").unwrap(), 3);
    }

    #[test]
    fn runner_fails_on_unsat() {
        let p = problem("unsat", "unsat.smt2", UNSAT);
        let error = solve(&p, 100_000).err().unwrap();
        assert_eq!(error.failure, Failure::Unsat, "{}", error.message);
        assert!(error.message.contains("unsat.smt2"), "{}", error.message);
    }

    // The folder's name holds the word unsat, which must not make an exhausted rlimit read as unsat
    #[test]
    fn runner_fails_on_exhausted_rlimit() {
        let p = problem("unsat_in_path", "limit.smt2", MINIMISE);
        let error = solve(&p, 5).err().unwrap();
        assert_eq!(error.failure, Failure::Rlimit, "{}", error.message);
        assert!(error.message.contains("limit.smt2") && error.message.contains("rlimit of 5 steps ran out"), "{}", error.message);
    }

    #[test]
    fn runner_tells_unknown_from_rlimit() {
        let text = "(set-option :smt.mbqi false)\n(declare-fun f (Int) Int)\n(declare-const a Int)\n\
                    (assert (forall ((x Int)) (> (f x) x)))\n(assert (> (f a) 3))\n";
        let p = problem("unsat_unknown", "quantified.smt2", text);
        let error = solve(&p, 1_000_000).err().unwrap();
        assert_eq!(error.failure, Failure::Unknown, "{}", error.message);
        assert!(error.message.contains("quantified.smt2") && error.message.contains("unknown"), "{}", error.message);
    }

    #[test]
    fn runner_fails_on_garbled_problem() {
        let p = problem("garbled", "garbled.smt2", "(declare-const x Int\n");
        let error = solve(&p, 100_000).err().unwrap();
        assert_eq!(error.failure, Failure::Other, "{}", error.message);
        assert!(error.message.contains("garbled.smt2"), "{}", error.message);
    }

    // The Python runner on its own: the unsat problem is named, and the exit code is its failure's
    #[test]
    fn python_runner_names_the_unsat_problem() {
        let sat = problem("python", "first.smt2", MINIMISE);
        let unsat = sat.with_file_name("second.smt2");
        std::fs::write(&unsat, UNSAT).unwrap();
        let mut child = Command::new(python())
            .arg(runner())
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .unwrap_or_else(|e| panic!("{} {}: {}", python(), runner(), e));
        let requests = format!("100000 {} {}\n100000 {} {}\n", sat.display(), sat.with_extension("model").display(), unsat.display(), unsat.with_extension("model").display());
        child.stdin.take().unwrap().write_all(requests.as_bytes()).unwrap();
        let output = child.wait_with_output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert_eq!(output.status.code(), Some(1), "{}{}", stdout, String::from_utf8_lossy(&output.stderr));
        let lines: Vec<&str> = stdout.lines().collect();
        assert_eq!(lines, [format!("sat {}", sat.display()), format!("unsat {}", unsat.display())]);
    }

    // A garbled request is an input failure that names its line, and the rlimit is each request's own
    #[test]
    fn python_runner_reads_each_request() {
        let p = problem("requests", "p.smt2", MINIMISE);
        let model = p.with_extension("model");
        let mut child = Command::new(python()).arg(runner()).stdin(Stdio::piped()).stdout(Stdio::piped()).spawn().unwrap();
        let requests = format!("5 {p} {m}\n100000 {p} {m}\n100000 {p}\n", p = p.display(), m = model.display());
        child.stdin.take().unwrap().write_all(requests.as_bytes()).unwrap();
        let output = child.wait_with_output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        let lines: Vec<&str> = stdout.lines().collect();
        assert_eq!(output.status.code(), Some(4), "{}", stdout);
        assert_eq!(lines.len(), 3, "{}", stdout);
        assert!(lines[0].starts_with(&format!("rlimit {}: the rlimit of 5 steps ran out", p.display())), "{}", stdout);
        assert_eq!(lines[1], format!("sat {}", p.display()));
        assert!(lines[2].starts_with("input stdin:3: cannot read the request"), "{}", stdout);
    }

    // Several problems in one runner: each keeps its own result, in order
    #[test]
    fn one_runner_answers_each_problem() {
        let sat = problem("batch", "first.smt2", MINIMISE);
        let unsat = sat.with_file_name("second.smt2");
        std::fs::write(&unsat, UNSAT).unwrap();
        let garbled = sat.with_file_name("third.smt2");
        std::fs::write(&garbled, "(declare-const x Int\n").unwrap();
        let mut runner = Runner::start().unwrap();
        assert_eq!(runner.solve(&sat, 100_000).unwrap().int("x").unwrap(), 3);
        let error = runner.solve(&unsat, 100_000).err().unwrap();
        assert!(error.failure == Failure::Unsat && error.message.contains("second.smt2"), "{}", error.message);
        let error = runner.solve(&garbled, 100_000).err().unwrap();
        assert!(error.failure == Failure::Other && error.message.contains("third.smt2"), "{}", error.message);
        assert_eq!(runner.solve(&sat, 100_000).unwrap().int("x").unwrap(), 3);
        runner.finish().unwrap();
    }

    // A runner of our own beside the problem
    fn fake(problem: &Path, body: &str) -> String {
        let path = problem.with_file_name("fake_runner.py");
        std::fs::write(&path, format!("import sys\n{}", body)).unwrap();
        path.display().to_string()
    }

    // A runner that answers every problem but then exits with a code its answers do not give has failed
    #[test]
    fn runner_exit_must_match_its_answers() {
        for (code, fine) in [("0", true), ("1", false), ("139", false)] {
            let body = format!(
                "for line in sys.stdin:\n    rlimit, problem, model = line.split()\n    open(model, 'w').write('x 3\\n')\n    print('sat ' + problem, flush=True)\nsys.exit({})\n",
                code
            );
            let p = problem(&format!("exit_code/{}", code), "p.smt2", MINIMISE);
            let script = fake(&p, &body);
            let mut runner = Runner::start_with(&script).unwrap();
            for _ in 0..2 {
                assert_eq!(runner.solve(&p, 100_000).unwrap().int("x").unwrap(), 3);
            }
            match runner.finish() {
                Ok(()) => assert!(fine, "exit {} passed", code),
                Err(e) => assert!(!fine && e.contains("z3 runner failed"), "exit {}: {}", code, e),
            }
        }
    }

    // A runner that stops in the middle fails the problem it was given and every later one
    #[test]
    fn runner_that_stops_fails_the_rest() {
        let body = "line = sys.stdin.readline()\nrlimit, problem, model = line.split()\nopen(model, 'w').write('x 3\\n')\nprint('sat ' + problem, flush=True)\nprint('out of memory', file=sys.stderr)\nsys.exit(0)\n";
        let p = problem("stops", "p.smt2", MINIMISE);
        let script = fake(&p, body);
        let later = p.with_file_name("later.smt2");
        let mut runner = Runner::start_with(&script).unwrap();
        assert_eq!(runner.solve(&p, 100_000).unwrap().int("x").unwrap(), 3);
        for problem in [&p, &later] {
            let error = runner.solve(problem, 100_000).err().unwrap();
            assert_eq!(error.failure, Failure::Other);
            assert!(error.message.starts_with(&problem.display().to_string()), "{}", error.message);
            assert!(error.message.contains("out of memory"), "{}", error.message);
        }
        assert!(runner.finish().unwrap_err().contains("out of memory"));
    }

    // Another problem's path or a garbled line is not an answer, and the runner is stopped
    #[test]
    fn runner_answering_out_of_turn_fails() {
        for (folder, answer) in [("other_path", "'sat elsewhere.smt2'"), ("garbage", "'hello'"), ("no_status", "'done ' + problem")] {
            let body = format!("for line in sys.stdin:\n    rlimit, problem, model = line.split()\n    print({}, flush=True)\n", answer);
            let p = problem(&format!("answer/{}", folder), "p.smt2", MINIMISE);
            let script = fake(&p, &body);
            let mut runner = Runner::start_with(&script).unwrap();
            for _ in 0..2 {
                let error = runner.solve(&p, 100_000).err().unwrap();
                assert!(error.failure == Failure::Other && error.message.contains("p.smt2"), "{}", error.message);
            }
            assert!(runner.finish().is_err(), "{}", folder);
        }
    }

    // A runner that closes its output and then reads its input to the end must be given that end:
    // the runner records whether it saw it, and gives up after a count of polls, so that an input
    // left open shows as a failed test and not as a build that waits for ever
    #[test]
    fn runner_that_closes_its_output_sees_its_input_end() {
        let p = problem("closes_output", "p.smt2", MINIMISE);
        let record = p.with_file_name("input.txt");
        let _ = std::fs::remove_file(&record);
        let body = format!(
            "import os, select\nos.close(1)\nseen = 'input still open after 400 polls'\nfor poll in range(400):\n    \
             ready, _, _ = select.select([0], [], [], 0.05)\n    if ready and not os.read(0, 4096):\n        \
             seen = 'end seen after ' + str(poll + 1) + ' polls'\n        break\nopen({:?}, 'w').write(seen)\n",
            record.display().to_string()
        );
        let script = fake(&p, &body);
        let mut runner = Runner::start_with(&script).unwrap();
        let error = runner.solve(&p, 100_000).err().unwrap();
        assert!(error.message.contains("stopped without an answer"), "{}", error.message);
        let seen = std::fs::read_to_string(&record).unwrap_or_else(|e| panic!("{}: {}", record.display(), e));
        assert!(seen.starts_with("end seen"), "the runner: {}", seen);
        assert!(runner.finish().is_err());
    }

    #[test]
    fn missing_runner_fails_every_problem() {
        let p = problem("no_runner", "p.smt2", MINIMISE);
        let mut runner = Runner::start_with("build/test/smt/no_runner/absent.py").unwrap();
        for _ in 0..2 {
            let error = runner.solve(&p, 100_000).err().unwrap();
            assert!(error.failure == Failure::Other && error.message.contains("absent.py"), "{}", error.message);
        }
        assert!(runner.finish().is_err());
    }

    #[test]
    fn garbled_model_line_fails() {
        assert!(parse_model(Path::new("m.model"), "x 1 2\n").is_err());
        assert!(parse_model(Path::new("m.model"), "x 1\n").unwrap().bool("x").is_err());
    }
}
