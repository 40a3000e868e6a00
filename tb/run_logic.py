"""Runs the cocotb logic bench and the reset test, and prints the failed tests of both as failures.

usage: python3 tb/run_logic.py PARAMS

PARAMS is a corner's parameter file from the model bench, with the slicer record under "slicer".
"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
TEST_MODULE = ROOT / "tb" / "test_logic.py"
SLICER_KEYS = ("sigma_v", "residual_sigma_v", "trim_step_v")


def read_params(params):
    """The corner's record, which must hold a whole slicer record."""
    record = json.loads(Path(params).read_text())
    if "slicer" not in record:
        raise ValueError(f"{params}: no slicer record")
    missing = [key for key in SLICER_KEYS if key not in record["slicer"]]
    if missing:
        raise ValueError(f"slicer record lacks {', '.join(missing)}")
    return record


def count_results(text, expected):
    """Each test's failure message, or None where it passed, from cocotb's JUnit results.

    A count other than the module's number of tests raises.
    """
    results = {}
    for case in ElementTree.fromstring(text).iter("testcase"):
        name = case.get("name")
        if not name or name in results:
            raise ValueError(f"test case without a name or twice: {name}")
        broken = case.find("failure")
        if broken is None:
            broken = case.find("error")
        results[name] = None if broken is None else (broken.get("message") or "failed")
    if len(results) != expected:
        raise ValueError(f"{len(results)} test results, {expected} tests in the module")
    return results


def expected_tests(source):
    count = len(re.findall(r"^@cocotb\.test\(", source, re.MULTILINE))
    if count == 0:
        raise ValueError("no test in the module")
    return count


def reset_verdict(text):
    """True if the reset test passed; a log without its verdict raises."""
    verdicts = re.findall(r"^(PASS|FAIL) reset_test$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise ValueError(f"{len(verdicts)} verdict lines in the reset test's log")
    return verdicts[0] == "PASS"


def cocotb_environment(params, cases, results):
    import cocotb_tools.config
    import find_libpython

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise RuntimeError("libpython not found")
    path = [str(ROOT / "tb"), str(ROOT / "model"), *sys.path]
    return dict(
        os.environ,
        COCOTB_TEST_MODULES=TEST_MODULE.stem,
        COCOTB_TOPLEVEL="logic_top",
        TOPLEVEL_LANG="verilog",
        COCOTB_RESULTS_FILE=str(results),
        PYGPI_PYTHON_BIN=sys.executable,
        GPI_USERS=f"{libpython};{cocotb_tools.config.pygpi_entry_point()}",
        PYTHONPATH=os.pathsep.join(path),
        LOGIC_PARAMS=str(params),
        LOGIC_CASES=str(cases),
    ), cocotb_tools.config.lib_entry("vpi", "icarus")


def run_cocotb():
    params = BUILD / "params.json"
    cases = BUILD / "cases.txt"
    results = BUILD / "results.xml"
    log = BUILD / "cocotb.log"
    for stale in (cases, results):
        stale.unlink(missing_ok=True)
    cases.touch()

    environment, vpi = cocotb_environment(params, cases, results)
    with open(log, "w") as output:
        subprocess.run(["vvp", "-m", vpi, str(BUILD / "logic_top.vvp")], cwd=BUILD, env=environment,
                       stdout=output, stderr=subprocess.STDOUT, check=False)
    if not results.exists():
        raise RuntimeError(f"no results from the cocotb bench, see {log}")
    outcomes = count_results(results.read_text(), expected_tests(TEST_MODULE.read_text()))
    return outcomes, cases.read_text().splitlines()


def run_reset_test():
    log = BUILD / "reset_test.log"
    run = subprocess.run(["vvp", "-n", str(BUILD / "reset_test.vvp")], capture_output=True, text=True,
                         check=False)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"the reset test stopped with exit code {run.returncode}, see {log}")
    problems = [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]
    return reset_verdict(run.stdout), problems


def main(arguments):
    if len(arguments) != 1:
        sys.exit(__doc__)
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        record = read_params(arguments[0])
        (BUILD / "params.json").write_text(json.dumps(record, indent=1))
        outcomes, cases = run_cocotb()
        reset_passed, reset_problems = run_reset_test()
    except (OSError, ValueError, RuntimeError, ElementTree.ParseError) as error:
        print(f"logic bench did not run: {error}")
        sys.exit(1)

    for name, message in outcomes.items():
        print(f"{'FAIL' if message else 'PASS'} {name}")
    print(f"{'PASS' if reset_passed else 'FAIL'} reset_test")

    # a test that stopped on an exception has no failed case of its own
    listed = [line for line in cases if not line.startswith("pass ")]
    for name, message in outcomes.items():
        if message and not any(line.startswith(f"FAIL {name}:") for line in listed):
            listed.append(f"FAIL {name}: {message.splitlines()[0]}")
    (BUILD / "misses.txt").write_text("".join(line + "\n" for line in listed + reset_problems))
    for line in listed + reset_problems:
        print(line)
    print(f"{len(cases)} cases, {sum(line.startswith('MISS ') for line in cases)} listed misses, "
          f"{sum(line.startswith('FAIL ') for line in cases)} failed")
    failed = sum(message is not None for message in outcomes.values())
    print(f"failures = {failed + (0 if reset_passed else 1)}")


if __name__ == "__main__":
    main(sys.argv[1:])
