import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "results"


@pytest.fixture
def demo(monkeypatch):
    monkeypatch.chdir(CASE)
    return results_table.collect([Path("signoff/demo.toml")], Path("reports"))


def test_rows_from_a_report(demo):
    rows, verdicts = demo
    assert verdicts == [("demo", "SIGNOFF OPEN", "spec 1 of 2, faults 1 of 1")]
    by_row = {row[1]: row for row in rows}
    assert by_row["gain"][2:] == ("≥ 20 dB", "23.1 dB at slow; 3 values from 23.1 to 26.4",
                                  "extracted (amp), schematic (ref)", "gain", "met")
    assert by_row["band"][2] == "1 to 2 MHz"
    assert by_row["band"][3] == "2.31 MHz at fast; 3 values from 1.5 to 2.31, 1 outside"
    assert by_row["band"][4:] == ("model", "model", "missed, pending")
    assert by_row["hot (stretch)"][2:] == ("≥ 25 dB", "23.1 dB at slow; 3 values from 23.1 to 26.4, 2 outside",
                                           "extracted (amp), schematic (ref)", "gain", "missed")
    assert len(rows) == 3


def test_tables_carry_the_commit_and_every_row(demo):
    rows, verdicts = demo
    rst = results_table.rst_table(rows, verdicts, "abc1234")
    markdown = results_table.markdown_table(rows, verdicts, "abc1234")
    for table in (rst, markdown):
        assert "commit abc1234" in table
        assert "SIGNOFF OPEN" in table
        for row in rows:
            assert row[3] in table
    assert markdown.startswith(results_table.BEGIN) and markdown.endswith(results_table.END)


def test_readme_block_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\nafter\n")
    results_table.write_readme(f"{results_table.BEGIN}\nnew\n{results_table.END}", readme)
    assert readme.read_text() == f"# x\n\n{results_table.BEGIN}\nnew\n{results_table.END}\n\nafter\n"


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    with pytest.raises(ValueError, match="markers"):
        results_table.write_readme("table", readme)


def demo_project(folder, report=None):
    """The demo configuration in folder, with report written as its run's report.json."""
    (folder / "signoff").mkdir()
    for name in ("demo.toml", "demo.limits.toml"):
        (folder / "signoff" / name).write_text((CASE / "signoff" / name).read_text())
    if report is not None:
        (folder / "reports/demo").mkdir(parents=True)
        (folder / "reports/demo/report.json").write_text(json.dumps(report))


def test_partial_run_fails(tmp_path, monkeypatch):
    report = json.loads((CASE / "reports/demo/report.json").read_text())
    report["verdict"], report["not_run"] = "PARTIAL", ["faults"]
    demo_project(tmp_path, report)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="partial run"):
        results_table.collect([Path("signoff/demo.toml")], Path("reports"))


def test_changed_input_fails(tmp_path, monkeypatch):
    (tmp_path / "amp.spice").write_text("changed\n")
    report = json.loads((CASE / "reports/demo/report.json").read_text())
    report["inputs"] = {"amp.spice": "0" * 64}
    demo_project(tmp_path, report)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="differs"):
        results_table.collect([Path("signoff/demo.toml")], Path("reports"))


def test_missing_report_fails(tmp_path, monkeypatch):
    demo_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(OSError):
        results_table.collect([Path("signoff/demo.toml")], Path("reports"))


@pytest.mark.parametrize("text", ["no value", "2.1 dB at slow", "2.1 dB (about 3) at slow"])
def test_unparsed_item_fails(text):
    with pytest.raises((ValueError, KeyError)):
        results_table.split_item(text)


def test_block_included_by_the_deck_is_a_schematic(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "bias.py").write_text("")
    (tmp_path / "benches" / "gain.sp").write_text("* deck\n.include analog/bias.spice\n.end\n")
    monkeypatch.chdir(tmp_path)
    config = {"cell": [{"name": "amp", "layout": "amp.gds"}], "bench": [{"name": "gain", "deck": "benches/gain.sp"}]}
    assert results_table.source("gain", config) == "extracted (amp), schematic (bias)"
