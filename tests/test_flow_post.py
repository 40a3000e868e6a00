import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow_post  # noqa: E402

BANNER = "OpenROAD 26Q2 \n[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 28 layers\n"

DRC = """violation type: Short
\tsrcs: net:_108_ net:net173
\tbbox = (101.8500, 51.1350) - (101.9050, 51.3450) on Layer Metal1
violation type: Min Area
\tsrcs: net:_104_
\tbbox = (73.8150, 49.8350) - (74.0250, 50.1250) on Layer Metal1
"""


def sta(setup, hold):
    return f"{BANNER}worst slack max {setup}\nworst slack min {hold}\n"


def checks(nets):
    return (f"[INFO DRT-0150] Reading design.\n[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {2 * nets} pin violations.\n")


def write(folder, slow=(25.1307, 0.2727), fast=(25.0735, 0.1157), drc=DRC, nets=3):
    (folder / "6_sta_slow.rpt").write_text(sta(*slow))
    (folder / "6_sta_fast.rpt").write_text(sta(*fast))
    (folder / "6_final_drc.rpt").write_text(drc)
    (folder / "6_final_checks.log").write_text(checks(nets))


def figures(folder, capsys):
    flow_post.main(folder)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_answer(tmp_path, capsys):
    write(tmp_path)
    assert figures(tmp_path, capsys) == {
        "setup_slack_ns": "25.0735", "hold_slack_ns": "0.1157", "violations": "5"}


def test_clean_layout(tmp_path, capsys):
    write(tmp_path, drc="", nets=0)
    assert figures(tmp_path, capsys)["violations"] == "0"


@pytest.mark.parametrize("slow,fast", [((3.0, -0.05), (-1.5, 0.2)), ((-1.5, 0.2), (3.0, -0.05))])
def test_worst_of_both_corners_in_either_order(tmp_path, capsys, slow, fast):
    write(tmp_path, slow=slow, fast=fast)
    result = figures(tmp_path, capsys)
    assert float(result["setup_slack_ns"]) == -1.5
    assert float(result["hold_slack_ns"]) == -0.05


def test_missing_corner_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "6_sta_fast.rpt").unlink()
    with pytest.raises(OSError):
        flow_post.main(tmp_path)


def test_missing_drc_report_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "6_final_drc.rpt").unlink()
    with pytest.raises(OSError):
        flow_post.main(tmp_path)


@pytest.mark.parametrize("text", [
    f"{BANNER}worst slack max 25.07\n",
    f"{BANNER}worst slack max 25.07\nworst slack min 0.1.2\n",
    f"{BANNER}worst slack max INF\nworst slack min 0.11\n",
    f"{BANNER}worst slack max 25.07\nworst slack min 0.11\nworst slack min 0.12\n",
])
def test_garbled_timing_fails(tmp_path, text):
    write(tmp_path)
    (tmp_path / "6_sta_slow.rpt").write_text(text)
    with pytest.raises(ValueError):
        flow_post.main(tmp_path)


@pytest.mark.parametrize("text", ["Short at Metal1\n", "\tsrcs: net:_108_\n" + DRC])
def test_garbled_drc_fails(tmp_path, text):
    write(tmp_path, drc=text)
    with pytest.raises(ValueError):
        flow_post.main(tmp_path)


def test_missing_antenna_count_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "6_final_checks.log").write_text("[INFO DRT-0150] Reading design.\n")
    with pytest.raises(ValueError):
        flow_post.main(tmp_path)
