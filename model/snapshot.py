"""Writes tests/cases/model_tt.json, the typical corner's parameters for the logic bench.

The argument is a `make model-search` folder: the model bench's record at tt, with its sampling
instant and trim step, and the slicer's offset sigma from the mismatch run beside it.
"""

import json
import subprocess
import sys
from pathlib import Path

from duitune_model import load
from search import SEED, load_runs, trim_residual_rms

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests/cases/model_tt.json"


def commit():
    return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def snapshot(folder):
    corners, slicers, samples = load_runs(folder)
    bench_run = Path(folder) / "filter/spec/model/tt"
    record = json.loads((bench_run / "model_params.json").read_text())
    slicer = slicers["tt"]
    record["generated_by"] = (f"model/snapshot.py at commit {commit()} from the model bench run {bench_run} "
                              f"(commit {record['commit']}) and the slicer's {samples} mismatch samples in "
                              f"{Path(folder) / 'slicer'}; do not edit")
    record["slicer"] = {"sigma_v": slicer.sigma_v, "residual_sigma_v": trim_residual_rms(corners["tt"], slicer, 200, SEED),
                        "trim_step_v": slicer.trim_step_v}
    return record


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/snapshot.py MODEL_SEARCH_FOLDER")
    TARGET.write_text(json.dumps(snapshot(sys.argv[1]), indent=1) + "\n")
    load(TARGET)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
