"""Supply power in each window of the power bench, and the power-down current."""

from pathlib import Path

from wrdata import read_rows, run

# the deck's window marker: 1 to 6 are these code and q settings, 7 is power-down with REF running
# and 8 power-down with REF stopped
SEGMENTS = {1: (1, 1), 2: (16, 1), 3: (31, 1), 4: (31, 10), 5: (16, 10), 6: (1, 10)}
POWER_DOWN = 7
POWER_DOWN_STOPPED = 8
COLUMNS = 8
TIME, IA, ID, VA, VD, MARK, TONE, CODE = range(COLUMNS)
SKEW_S = 10e-9


# the datasheet's power deck writes the first six columns only
SUPPLY_COLUMNS = 6


def read_wave(path, columns=COLUMNS):
    return read_rows(path, columns)


def search_activity(rows):
    """Code steps of the search logic while its tone request is high, and the share of time with the
    tone on, from the start of window 1 to the end of window 6. The tone and code columns are in
    volts, each code bit weighted by its value, so both are read against the digital supply. A code
    held under 10 ns is the skew between bits as they switch, and is not a step."""
    start, stop = window_rows(rows, min(SEGMENTS))[0][TIME], window_rows(rows, max(SEGMENTS))[-1][TIME]
    span = [r for r in rows if start <= r[TIME] <= stop]
    on, runs = 0.0, []
    for a, b in zip(span, span[1:]):
        if a[TONE] > 0.5 * a[VD]:
            on += b[TIME] - a[TIME]
            code = round(a[CODE] / a[VD])
            if runs and runs[-1][0] == code:
                runs[-1][2] = b[TIME]
            else:
                runs.append([code, a[TIME], b[TIME]])
    held = [code for code, first, last in runs if last - first >= SKEW_S]
    steps = sum(a != b for a, b in zip(held, held[1:]))
    return steps, on / (stop - start)


def window_rows(rows, mark):
    """The longest unbroken run of rows marked mark.

    The marker's 1 ns ramps to and from higher marks pass through mark, and a time point can land on
    one, so lone marked rows elsewhere are dropped before the time average.
    """
    best, current = [], []
    for row in rows:
        if round(row[MARK]) == mark and abs(row[MARK] - mark) < 0.01:
            current.append(row)
        else:
            best, current = max(best, current, key=len), []
    return max(best, current, key=len)


def window_average(rows, mark, value):
    """Time average of value(row) over the unbroken run of rows marked mark, by the trapezoidal rule."""
    inside = window_rows(rows, mark)
    if len(inside) < 10:
        raise ValueError(f"window {mark} has {len(inside)} samples")
    area = sum((b[0] - a[0]) * (value(a) + value(b)) / 2 for a, b in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def main(folder):
    rows = read_wave(Path(folder) / "power_wave.txt")
    for mark, (code, q) in SEGMENTS.items():
        power = window_average(rows, mark, lambda r: r[IA] * r[VA] + r[ID] * r[VD])
        analog = window_average(rows, mark, lambda r: r[IA] * r[VA])
        print(f"power_code{code}_q{q}_uw = {power * 1e6:.3f}")
        print(f"analog_code{code}_q{q}_uw = {analog * 1e6:.3f}")
        print(f"power_uw = {power * 1e6:.3f}")
    steps, tone_share = search_activity(rows)
    if steps == 0:
        raise ValueError("the search windows hold no code step with the tone on")
    print(f"search_code_steps = {steps}")
    print(f"search_tone_share = {tone_share:.3f}")

    # the analog supply settled, from the operating point; the digital one with REF at 10 MHz and stopped
    settled = read_rows(Path(folder) / "power_pd_op.txt", 3, least=1)
    if len(settled) != 1:
        raise ValueError("power_pd_op.txt: expected one operating point")
    settled_vdda, settled_vddd = settled[0][1], settled[0][2]
    running_vddd = window_average(rows, POWER_DOWN, lambda r: r[ID])
    stopped_vddd = window_average(rows, POWER_DOWN_STOPPED, lambda r: r[ID])
    print(f"pd_window_vdda_ua = {window_average(rows, POWER_DOWN_STOPPED, lambda r: r[IA]) * 1e6:.4f}")
    print(f"pd_vdda_ua = {settled_vdda * 1e6:.4f}")
    print(f"pd_ref_vddd_ua = {running_vddd * 1e6:.4f}")
    print(f"pd_stopped_vddd_ua = {stopped_vddd * 1e6:.4f}")
    print(f"pd_op_vddd_ua = {settled_vddd * 1e6:.4f}")
    running = settled_vdda + running_vddd
    stopped = settled_vdda + max(stopped_vddd, settled_vddd)
    print(f"pd_ref_ua = {running * 1e6:.4f}")
    print(f"pd_stopped_ua = {stopped * 1e6:.4f}")
    print(f"pd_ua = {max(running, stopped) * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "power_post")
