"""Writes tests/cases/model_tt.json, the typical corner's parameters for the logic bench.

The arguments are a model bench run at tt, with its sampling instant and trim step, and the
slicer bench's mismatch run for the offset sigma, as make model-search leaves them.
"""

import json
import sys
from pathlib import Path

from duitune_model import load
from search import SEED, commit, load_runs, trim_residual_rms

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests/cases/model_tt.json"


def snapshot(model_run, slicer_run):
    corners, slicers, samples, _ = load_runs(model_run, slicer_run)
    bench_run = Path(model_run) / "spec/model/tt"
    record = json.loads((bench_run / "model_params.json").read_text())
    slicer = slicers["tt"]
    record["generated_by"] = (f"model/snapshot.py at commit {commit()} from the model bench run {bench_run} "
                              f"(commit {record['commit']}) and the slicer's {samples} mismatch samples in "
                              f"{slicer_run}; do not edit")
    record["slicer"] = {"sigma_v": slicer.sigma_v, "residual_sigma_v": trim_residual_rms(corners["tt"], slicer, 200, SEED),
                        "trim_step_v": slicer.trim_step_v}
    return record


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 model/snapshot.py MODEL_RUN SLICER_RUN")
    TARGET.write_text(json.dumps(snapshot(sys.argv[1], sys.argv[2]), indent=1) + "\n")
    load(TARGET)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
