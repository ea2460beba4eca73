#!/usr/bin/env python3
"""Solve restick's SMT-LIB2 problems with z3, one 'RLIMIT PROBLEM MODEL' request a line on standard input."""

import sys

import z3

SEED = 7
EXIT_SAT, EXIT_UNSAT, EXIT_UNKNOWN, EXIT_INPUT, EXIT_RLIMIT = 0, 1, 2, 3, 4
STATUS = {EXIT_SAT: "sat", EXIT_UNSAT: "unsat", EXIT_UNKNOWN: "unknown", EXIT_INPUT: "input", EXIT_RLIMIT: "rlimit"}


def value_text(value):
    if z3.is_true(value):
        return "true"
    if z3.is_false(value):
        return "false"
    if z3.is_int_value(value):
        return str(value.as_long())
    if z3.is_rational_value(value) and value.denominator_as_long() == 1:
        return str(value.numerator_as_long())
    raise ValueError(f"unexpected value {value}")


def rlimit_ran_out(solver, reason, rlimit):
    # z3's optimiser reported an exhausted rlimit as "canceled", and with an rlimit of a few steps
    # as "unknown"; the step count tells that case apart from a real unknown
    if reason in ("canceled", "max. resource limit exceeded", "resource limits reached"):
        return True
    if reason != "unknown":
        return False
    statistics = solver.statistics()
    count = statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0
    return count >= rlimit


def solve(problem, model_path, rlimit):
    """The exit code of one problem, and the reason for any failure but unsat."""
    # the rlimit is read when the context is made, and a context of its own gives each problem
    # the same starting state and its own step count
    z3.set_param("rlimit", rlimit)
    solver = z3.Optimize(ctx=z3.Context())
    try:
        with open(problem, encoding="utf-8") as handle:
            text = handle.read()
        solver.from_string(text)
    except (OSError, z3.Z3Exception) as error:
        return EXIT_INPUT, f"cannot read the problem: {error}"

    result = solver.check()
    if result == z3.unsat:
        return EXIT_UNSAT, None
    if result != z3.sat:
        reason = solver.reason_unknown()
        if rlimit_ran_out(solver, reason, rlimit):
            return EXIT_RLIMIT, f"the rlimit of {rlimit} steps ran out ({reason})"
        return EXIT_UNKNOWN, f"unknown ({reason}) within rlimit {rlimit}"

    model = solver.model()
    lines = []
    for declaration in model.decls():
        lines.append(f"{declaration.name()} {value_text(model[declaration])}")
    for index, objective in enumerate(solver.objectives()):
        lines.append(f"objective{index} {value_text(model.eval(objective, model_completion=True))}")
    lines.sort()
    try:
        with open(model_path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        return EXIT_INPUT, f"cannot write the model: {error}"
    return EXIT_SAT, None


def request(line):
    """RLIMIT, PROBLEM and MODEL of one request line, or None when the line is garbled."""
    fields = line.split()
    if len(fields) != 3 or not (fields[0].isascii() and fields[0].isdecimal()) or int(fields[0]) == 0:
        return None
    return int(fields[0]), fields[1], fields[2]


def main():
    if len(sys.argv) > 1:
        print(f"usage: {sys.argv[0]} < requests, one 'RLIMIT PROBLEM MODEL' a line", file=sys.stderr)
        return EXIT_INPUT

    # fixed seeds, so the same problem gives the same model on any machine
    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)

    # one answer a request, 'STATUS PROBLEM' or 'STATUS PROBLEM: REASON', flushed at once because
    # restick waits for it; the exit code is that of the first failure
    first_failure = EXIT_SAT
    number = 0
    while line := sys.stdin.readline():
        number += 1
        asked = request(line)
        if asked is None:
            code, where = EXIT_INPUT, f"stdin:{number}"
            reason = f"cannot read the request '{line.rstrip()}', which must read RLIMIT PROBLEM MODEL with a positive RLIMIT"
        else:
            rlimit, problem, model_path = asked
            where = problem
            code, reason = solve(problem, model_path, rlimit)
        if reason is None:
            print(f"{STATUS[code]} {where}", flush=True)
        else:
            print(f"{STATUS[code]} {where}: {reason}".replace("\n", " "), flush=True)
        if first_failure == EXIT_SAT:
            first_failure = code
    return first_failure


if __name__ == "__main__":
    sys.exit(main())
