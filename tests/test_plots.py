import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402


@pytest.mark.parametrize("text", ["edd705e\n", "b57f965-dirty", "0123456789abcdef0123456789abcdef01234567"])
def test_commit_read(tmp_path, text):
    (tmp_path / "commit").write_text(text)
    assert plots.run_commit(tmp_path) == text.strip()


def test_missing_commit_fails(tmp_path):
    with pytest.raises(OSError):
        plots.run_commit(tmp_path)


@pytest.mark.parametrize("text", ["", "fatal: not a git repository", "edd705"])
def test_garbled_commit_fails(tmp_path, text):
    (tmp_path / "commit").write_text(text)
    with pytest.raises(ValueError):
        plots.run_commit(tmp_path)


def test_code_from_bits():
    high, low = 1.2, 0.0
    wave = {"time": [0, 1, 2], "c4": [low, high, low], "c3": [low, high, high], "c2": [low, low, high],
            "c1": [low, high, high], "c0": [low, low, high]}
    assert plots.code_values(wave) == [0, 26, 15]
