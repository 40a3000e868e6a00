import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slicer_post  # noqa: E402

PERIOD = 100e-9
FIRST = 100e-9
GRID = 0.5e-9
SUPPLY = 1.2


def ramp(low, high, start_cycle, cycles, hold):
    """Difference that rises from low to high over cycles, holds, then falls back."""
    rise_start = FIRST + (start_cycle - 0.5) * PERIOD
    rise_end = rise_start + cycles * PERIOD
    fall_start = rise_end + hold * PERIOD
    fall_end = fall_start + cycles * PERIOD

    def difference(t):
        if t < rise_start:
            return low
        if t < rise_end:
            return low + (high - low) * (t - rise_start) / (rise_end - rise_start)
        if t < fall_start:
            return high
        if t < fall_end:
            return high - (high - low) * (t - fall_start) / (fall_end - fall_start)
        return low

    return difference, 2 * cycles + hold + start_cycle + 3


def comparator(offset, hysteresis=0.0):
    def decide(difference, state):
        return difference > offset + (-hysteresis if state else hysteresis)

    return decide


def clock(t):
    if t < FIRST - GRID:
        return 0.0
    phase = (t - FIRST) % PERIOD
    if phase > PERIOD - GRID:
        phase -= PERIOD
    if abs(phase) <= GRID:
        return SUPPLY * (phase + GRID) / (2 * GRID)
    if abs(phase - PERIOD / 2) <= GRID:
        return SUPPLY * (PERIOD / 2 + GRID - phase) / (2 * GRID)
    return SUPPLY if 0 < phase < PERIOD / 2 else 0.0


def table_rows(cycles, difference, decide, delay=4e-9, current=lambda t: -10e-6):
    changes = []
    state = False
    for k in range(cycles):
        edge = FIRST + k * PERIOD
        decided = decide(difference(edge), state)
        if decided != state:
            changes.append((edge + delay, decided))
            state = decided

    def dec(t):
        level = 0.0
        for when, high in changes:
            if t >= when + GRID:
                level = SUPPLY if high else 0.0
            elif t > when - GRID:
                fraction = (t - when + GRID) / (2 * GRID)
                level = SUPPLY * (fraction if high else 1 - fraction)
        return level

    count = int(round((FIRST + cycles * PERIOD) / GRID)) + 1
    rows = []
    for index in range(count):
        t = index * GRID
        half = difference(t) / 2
        rows.append([t, clock(t), dec(t), 0.6 + half, 0.6 - half, SUPPLY, current(t)])
    return rows


def write_table(path, rows, header=None):
    header = header or " ".join(slicer_post.COLUMNS)
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def load(tmp_path, rows, name="table.txt"):
    write_table(tmp_path / name, rows)
    return slicer_post.read_table(tmp_path / name)


def fine_ramp(offset, hysteresis=0.0, **keywords):
    difference, cycles = ramp(-0.45e-3 + offset, 0.45e-3 + offset, 4, 30, 4)
    return table_rows(cycles, difference, comparator(offset, hysteresis), **keywords)


def test_offset_known_answer(tmp_path):
    assert slicer_post.offset(load(tmp_path, fine_ramp(1.234e-3))) == pytest.approx(1.234e-3, abs=16e-6)
    assert slicer_post.offset(load(tmp_path, fine_ramp(-0.3e-3))) == pytest.approx(-0.3e-3, abs=16e-6)


def test_offset_averages_out_hysteresis(tmp_path):
    for offset, hysteresis in ((1.234e-3, 0.2e-3), (-0.5e-3, 0.35e-3)):
        table = load(tmp_path, fine_ramp(offset, hysteresis))
        assert slicer_post.offset(table) == pytest.approx(offset, abs=16e-6)


def test_offset_fails_when_dec_never_changes(tmp_path):
    difference, cycles = ramp(-0.45e-3, 0.45e-3, 4, 30, 4)
    table = load(tmp_path, table_rows(cycles, difference, comparator(5e-3)))
    with pytest.raises(slicer_post.MeasureError, match="never changed"):
        slicer_post.offset(table)


def test_offset_accepts_chatter_within_the_band(tmp_path):
    table = load(tmp_path, fine_ramp(1.234e-3, -0.04e-3))
    inputs, outputs = zip(*slicer_post.decisions(table))
    assert sum(outputs[k] != outputs[k - 1] for k in range(1, len(outputs))) > 2
    assert slicer_post.offset(table) == pytest.approx(1.234e-3, abs=16e-6)


def test_offset_fails_when_dec_chatters(tmp_path):
    difference, cycles = ramp(-0.45e-3, 0.45e-3, 4, 30, 4)
    table = load(tmp_path, table_rows(cycles, difference, comparator(0.0, -0.3e-3)))
    with pytest.raises(slicer_post.MeasureError, match="changed .* times over"):
        slicer_post.offset(table)


def test_offset_fails_when_ramp_runs_down_first(tmp_path):
    difference, cycles = ramp(0.45e-3, -0.45e-3, 4, 30, 4)

    def decide(value, state):
        return value < 0.0

    table = load(tmp_path, table_rows(cycles, difference, decide))
    with pytest.raises(slicer_post.MeasureError):
        slicer_post.offset(table)


def test_energy_known_answer(tmp_path):
    steady = load(tmp_path, fine_ramp(0.0, current=lambda t: -10e-6))
    assert slicer_post.energy_per_decision(steady) == pytest.approx(SUPPLY * 10e-6 * PERIOD, rel=1e-3)

    def pulse(t):
        phase = (t - FIRST) % PERIOD
        return -20e-6 if 2e-9 <= phase < 7e-9 else 0.0

    pulsed = load(tmp_path, fine_ramp(0.0, current=pulse))
    assert slicer_post.energy_per_decision(pulsed) == pytest.approx(SUPPLY * 20e-6 * 5e-9, rel=0.05)


def steps(rise_delay, fall_delay, cycles=11):
    def difference(t):
        return 5e-3 if FIRST + 3.5 * PERIOD <= t < FIRST + 7.5 * PERIOD else -5e-3

    rows = table_rows(cycles, difference, comparator(0.0), delay=rise_delay)
    if fall_delay != rise_delay:
        late = table_rows(cycles, difference, comparator(0.0), delay=fall_delay)
        fall_start = FIRST + 7.5 * PERIOD
        rows = [late_row if row[0] > fall_start else row for row, late_row in zip(rows, late)]
    return rows


def test_delay_picks_the_slower_edge_in_either_order(tmp_path):
    assert slicer_post.worst_delay(load(tmp_path, steps(3e-9, 6e-9))) == pytest.approx(6e-9, abs=0.1e-9)
    assert slicer_post.worst_delay(load(tmp_path, steps(6e-9, 3e-9))) == pytest.approx(6e-9, abs=0.1e-9)


def test_delay_fails_for_a_change_long_after_the_edge(tmp_path):
    with pytest.raises(slicer_post.MeasureError, match="half a period"):
        slicer_post.worst_delay(load(tmp_path, steps(70e-9, 70e-9)))


def test_delay_fails_without_both_directions(tmp_path):
    difference, cycles = ramp(-5e-3, 5e-3, 4, 2, 20)
    rows = table_rows(10, difference, comparator(0.0))
    with pytest.raises(slicer_post.MeasureError, match="both ways"):
        slicer_post.worst_delay(load(tmp_path, rows))


def test_read_table_rejects_garbled_input(tmp_path):
    rows = fine_ramp(0.0)[:50]
    write_table(tmp_path / "header.txt", rows, header="time v(clk) v(dec) v(srcp) v(srcn) i(vdda) v(vdda)")
    with pytest.raises(slicer_post.MeasureError, match="columns"):
        slicer_post.read_table(tmp_path / "header.txt")

    write_table(tmp_path / "short.txt", rows)
    text = (tmp_path / "short.txt").read_text().splitlines()
    text[10] = " ".join(text[10].split()[:-1])
    (tmp_path / "short.txt").write_text("\n".join(text))
    with pytest.raises(slicer_post.MeasureError, match="fields"):
        slicer_post.read_table(tmp_path / "short.txt")

    text[10] = text[11].replace("e", "x", 1)
    (tmp_path / "word.txt").write_text("\n".join(text))
    with pytest.raises(slicer_post.MeasureError):
        slicer_post.read_table(tmp_path / "word.txt")

    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(slicer_post.MeasureError, match="empty"):
        slicer_post.read_table(tmp_path / "empty.txt")


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path / slicer_post.RAMP_TABLE, fine_ramp(-0.7e-3))
    write_table(tmp_path / slicer_post.STEP_TABLE, steps(4e-9, 5e-9))
    assert slicer_post.main(["slicer_post.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(-0.7, abs=0.015)
    assert float(printed["slicer_energy_fj"]) == pytest.approx(1200, rel=1e-3)
    assert float(printed["slicer_delay_ns"]) == pytest.approx(5.0, abs=0.1)


def test_main_fails_without_tables(tmp_path, capsys):
    write_table(tmp_path / slicer_post.RAMP_TABLE, fine_ramp(0.0))
    assert slicer_post.main(["slicer_post.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert slicer_post.STEP_TABLE in captured.err
