"""Runs a bench deck of bench/ in ngspice with stand-in cells in place of the real ones, and runs
the tests of such decks."""

import os
import re
import subprocess
import sys
import tempfile


def simulate(body, params, cells):
    """Run the deck text body with .param lines from params and the subcircuits in cells
    (text each) inserted after its title line; return every "name = number" that ngspice printed."""
    lines = body.splitlines()
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    deck = [lines[0], f".param {settings}"] + list(cells) + lines[1:]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, check=False)
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[name] = float(value)
    return values


def expect_error(kind, call, words):
    """Call must raise kind with words in its message."""
    try:
        call()
    except kind as error:
        assert words in str(error), f"error {error!r} lacks {words!r}"
        return
    raise AssertionError(f"no error; expected one with {words!r}")


def run_tests(tests):
    """Run each test function, print one line for each and a count, and exit non-zero if any failed."""
    failed = 0
    for test in tests:
        try:
            test()
            print(f"ok   {test.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
        except Exception as error:
            failed += 1
            print(f"FAIL {test.__name__}: {type(error).__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
