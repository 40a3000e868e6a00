"""Writes tests/cases/model_tt.json, the typical corner's parameters for the logic bench.

From a `make model-search` run folder, the slicer record comes from that run. With --keep-slicer
the first argument is a single model bench run at tt, and the slicer record is kept from the
file as it stands.
"""

import argparse
import json
import subprocess
from pathlib import Path

from duitune_model import load
from search import SEED, load_runs, trim_residual_rms

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests/cases/model_tt.json"


def commit():
    return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def from_search_run(folder):
    corners, slicers, samples = load_runs(folder)
    record = json.loads((Path(folder) / "filter/spec/model/tt/model_params.json").read_text())
    slicer = slicers["tt"]
    record["generated_by"] = (f"model/snapshot.py at commit {commit()} from the run folder {folder} of "
                              f"`make model-search` (the model bench and trim_range at tt, {samples} slicer "
                              f"mismatch samples); do not edit")
    record["slicer"] = {"sigma_v": slicer.sigma_v, "residual_sigma_v": trim_residual_rms(corners["tt"], slicer, 200, SEED),
                        "trim_step_v": slicer.trim_step_v}
    return record


def from_bench_run(folder):
    path = Path(folder) / "model_params.json"
    record = json.loads(path.read_text())
    if record["corner"] != "tt":
        raise ValueError(f"{path} is from {record['corner']}, not tt")
    load(path)
    slicer = json.loads(TARGET.read_text())["slicer"]
    record["generated_by"] = (f"model/snapshot.py --keep-slicer at commit {commit()} from the model bench run "
                              f"{folder} at tt, with the slicer record of the previous snapshot; do not edit")
    record["slicer"] = slicer
    return record


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--keep-slicer", action="store_true")
    arguments = parser.parse_args()
    record = from_bench_run(arguments.folder) if arguments.keep_slicer else from_search_run(arguments.folder)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text(json.dumps(record, indent=1) + "\n")
    load(TARGET)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
