"""Writes tests/cases/model_tt.json, the typical corner's parameters for the logic bench, from a model-search run."""

import json
import subprocess
import sys
from pathlib import Path

from search import SEED, load_runs, trim_residual_rms

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "tests/cases/model_tt.json"


def main(folder):
    corners, slicers, samples = load_runs(folder)
    record = json.loads((Path(folder) / "filter/spec/model/tt/model_params.json").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    slicer = slicers["tt"]
    record["generated_by"] = (f"model/snapshot.py at commit {commit} from the run folder {folder} of `make model-search` "
                              f"(the model bench and trim_range at tt, {samples} slicer mismatch samples); do not edit")
    record["slicer"] = {"sigma_v": slicer.sigma_v, "residual_sigma_v": trim_residual_rms(corners["tt"], slicer, 200, SEED),
                        "trim_step_v": slicer.trim_step_v}
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1])
