"""Model bench: block simulations at one corner, the model built from them, and its f0 against the core's.

Run by signoff as a command bench, in $SIGNOFF_DIR, with the corner's header and netlist.
"""

import bisect
import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from duitune_model import Q_SETTINGS, SLICES, Slicer, from_record, load, slices  # noqa: E402
from search import TONE_AMPLITUDE, lock_range, reference_grid  # noqa: E402
from tuning_post import peak_frequency, read_grid  # noqa: E402

# seven-bit codes: 8, 16 and 31 slices, then every unit on
COMPARED_CODES = (32, 64, 124, 127)
NOISE_SETTINGS = (1, 2, 5, 10)
BIAS_CODE = 64
# the array's two-port at code 0, 31 slices, the half slice alone and the quarter slice alone
ARRAY_CODES = {"code0": 0, "code31": 4 * SLICES, "half": 2, "quarter": 1}
MEASURE_HZ = 5e6
OP_NODES = {
    "vbn": "xcore.vbn", "vbn_q": "xcore.vbn_q", "vbp_q": "xcore.vbp_q",
    "vbp_cm1": "xcore.vbp_cm1", "vbp_cm2": "xcore.vbp_cm2", "vbn_cmfb": "xcore.vbn_cmfb",
    "vdum": "xcore.vdum", "vcm": "vcm", "bpp": "bpp", "bpn": "bpn",
    "n2p": "xcore.n2p", "n2n": "xcore.n2n", "inp": "inp", "inn": "inn",
}
SLICE_PINS = " ".join(f"t{n}" for n in range(1, SLICES + 1)) + " th tq"
# sampling instant: a sine of node 1's tone that slides one turn against a 10 MHz REF
SAMPLE_REF_HZ = 10e6
SAMPLE_CYCLES = 120
SAMPLE_WARMUP = 8
SAMPLE_FIRST_EDGE = 100.5e-9
SAMPLE_READ_S = 45e-9
LOCK_LOW_HZ, LOCK_HIGH_HZ = 2e6, 10e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def set_code(code):
    whole, half, quarter = slices(code)
    return f"alterparam slices={whole}\nalterparam half={half}\nalterparam quarter={quarter}"


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def core_deck():
    nodeset = " ".join(f"v({node})=0.6" for node in ("bpp", "bpn", "xcore.n2p", "xcore.n2n", "vcm", "xcore.vdum"))
    op_echo = " ".join(f"{name}=$&v({node})" for name, node in OP_NODES.items())
    ops = "\n".join(f"""{set_code(BIAS_CODE)}
alterparam q={q}
reset
op
echo "op q={q} {op_echo}"
""" for q in Q_SETTINGS)
    noise = "\n".join(f"""{set_code(BIAS_CODE)}
alterparam q={q}
reset
noise v(bpp,bpn) vinp dec 40 1e6 20e6
echo "noise q={q} v=$&onoise_total"
""" for q in NOISE_SETTINGS)
    peaks = "\n".join(f"""{set_code(code)}
alterparam q=5
reset
op
ac dec 100 0.2e6 40e6
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
let peak = h eq vecmax(h)
let fc = vecmax(peak*real(frequency))
let fa = fc*0.94
let fb = fc*1.06
set fas = "$&fa"
set fbs = "$&fb"
ac lin 49 $fas $fbs
let h = mag((v(bpp)-v(bpn))/(v(inp)-v(inn)))
wrdata model_core_code{code}.txt h
""" for code in COMPARED_CODES)
    return noise, f"""* model bench: operating point and the ac peak of the core
{header()}.include {ROOT}/analog/duitune_biquad.spice
.include {ROOT}/analog/duitune_core.spice
.include {ROOT}/benches/next_stage.spice
.include {ROOT}/benches/code_lines.spice
.include {ROOT}/benches/control_drivers.spice
.option rshunt=1e12 klu noopiter
.nodeset {nodeset}
+ v(xcore.vbn)=0.26 v(xcore.vbn_q)=0.18 v(xcore.vbp_q)=0.86 v(xcore.vbn_cmfb)=0.26
+ v(xcore.vbp_cm1)=0.75 v(xcore.vbp_cm2)=0.75
.param slices={BIAS_CODE >> 2} half=0 quarter=0 q=5

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ecm cm 0 vdda 0 0.5
vinp inpx cm dc 0 ac 0.5
vinn innx cm dc 0 ac -0.5
rinp inpx inp 5k
rinn innx inn 5k
xcontrol vddd en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall trim4 trim3 trim2 trim1 trim0
+ vddd 0 control_drivers q={{q}} level={{vddd}}
xcode {SLICE_PINS} vddd 0 code_drivers slices={{slices}} half={{half}} quarter={{quarter}} level={{vddd}}
xcore vdda vddd 0 inp inn bpp bpn ref en {SLICE_PINS}
+ qsel1 qsel2 qsel3 qsel5 qsel10 sen sfall trim4 trim3 trim2 trim1 trim0 dec vcm duitune_core
xnext bpp bpn vdda 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ops}
{peaks}
.endc
.end
"""


def noise_deck(core):
    """The core deck's circuit, without KLU, which .noise does not support."""
    noise, deck = core
    deck = deck.replace(".option rshunt=1e12 klu noopiter", ".option rshunt=1e12 noopiter")
    start, end = deck.index(".control"), deck.index(".endc")
    return deck[:start] + ".control\nset num_threads=1\n" + noise + "\n" + deck[end:]


def array_cases(op):
    """Bias and port voltages of each array as the biquad connects it, at the operating point of 16 slices."""
    out = {q: op[q] for q in Q_SETTINGS}
    typical = op[5]
    node1 = (typical["bpp"] + typical["bpn"]) / 2
    node2 = (typical["n2p"] + typical["n2n"]) / 2
    cases = {
        "gm3": dict(vbn=typical["vbn"], vbp=typical["vbp_cm2"], vin=node1, vout=node2, vdum=typical["vdum"]),
        "gm4": dict(vbn=typical["vbn"], vbp=typical["vbp_cm1"], vin=node2, vout=node1, vdum=typical["vdum"]),
    }
    for q, point in out.items():
        bp = (point["bpp"] + point["bpn"]) / 2
        cases[f"gm1_q{q}"] = dict(vbn=point["vbn_q"], vbp=point["vbp_q"], vin=(point["inp"] + point["inn"]) / 2,
                                  vout=bp, vdum=point["vdum"])
        cases[f"gm2_q{q}"] = dict(vbn=point["vbn_q"], vbp=point["vbp_q"], vin=bp, vout=bp, vdum=point["vdum"])
    return cases


def two_port_control(tag):
    """Two ac runs, one driving each port differentially, printing the four port currents."""
    lines = []
    for drive, (ain, aout) in (("in", (0.5, 0)), ("out", (0, 0.5))):
        lines.append(f"alterparam ain={ain}\nalterparam aout={aout}\nreset\nac lin 1 {MEASURE_HZ} {MEASURE_HZ}")
        for source in ("vip", "vin", "vop", "von"):
            lines.append(f"let r{source} = -real(i({source}))\nlet m{source} = -imag(i({source}))")
        values = " ".join(f"{source}={'$&'}r{source},{'$&'}m{source}" for source in ("vip", "vin", "vop", "von"))
        lines.append(f'echo "port {tag} {drive} {values}"')
    return "\n".join(lines)


def array_deck(cases):
    control = []
    for name, case in cases.items():
        for setting, code in ARRAY_CODES.items():
            control.append("\n".join(f"alterparam {key}={value:.6g}" for key, value in case.items()))
            control.append(set_code(code))
            control.append(two_port_control(f"{name}_{setting}"))
    control = "\n".join(control)
    return f"""* model bench: the extracted array as a differential two-port
{header()}.include {ROOT}/benches/code_lines.spice
.option rshunt=1e12 klu noopiter
.param slices=0 half=0 quarter=0 vbn=0.26 vbp=0.75 vin=0.6 vout=0.6 vdum=0.6 ain=0 aout=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vbn vbn 0 {{vbn}}
vbp vbp 0 {{vbp}}
vdum vdum 0 {{vdum}}
vip ip 0 dc {{vin}} ac {{ain}}
vin in 0 dc {{vin}} ac {{-ain}}
vop op 0 dc {{vout}} ac {{aout}}
von on 0 dc {{vout}} ac {{-aout}}
xcode {SLICE_PINS} vddd 0 code_drivers slices={{slices}} half={{half}} quarter={{quarter}} level={{vddd}}
xa ip in op on {SLICE_PINS} vbn vbp vdum vdda 0 gm_array

.control
set num_threads=1
{control}
.endc
.end
"""


def biquad_capacitors():
    """The biquad's own capacitors on nodes 1 and 2 (the integrating capacitors and wire loads), as drawn."""
    nodes = {"BPP": "n1p", "BPN": "n1n", "N2P": "n2p", "N2N": "n2n", "VSS": "0"}
    lines = []
    for line in (ROOT / "analog/duitune_biquad.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].lower() not in "xc":
            continue
        is_cap = fields[0][0].lower() == "c" or (len(fields) > 3 and fields[3] == "cap_cmim")
        if is_cap and fields[1] in nodes and fields[2] in nodes:
            lines.append(" ".join([f"{fields[0]}_model", nodes[fields[1]], nodes[fields[2]], *fields[3:]]))
    if len(lines) != 8:
        raise ValueError(f"expected four integrating capacitors and four wire loads, found {len(lines)}")
    return "\n".join(lines)


def loads_deck(op):
    point = op[5]
    node1 = (point["bpp"] + point["bpn"]) / 2
    node2 = (point["n2p"] + point["n2n"]) / 2
    control = []
    for drive, (a1, a2) in (("node1", (0.5, 0)), ("node2", (0, 0.5))):
        control.append(f"alterparam a1={a1}\nalterparam a2={a2}\nreset\nac lin 1 {MEASURE_HZ} {MEASURE_HZ}")
        for source in ("v1p", "v1n", "v2p", "v2n"):
            control.append(f"let r{source} = -real(i({source}))\nlet m{source} = -imag(i({source}))")
        values = " ".join(f"{source}=$&r{source},$&m{source}" for source in ("v1p", "v1n", "v2p", "v2n"))
        control.append(f'echo "load {drive} {values}"')
    control = "\n".join(control)
    held_low = "\n".join(f"xb{pin} {pin} lo vddd 0 sg13g2_buf_1" for pin in
                         ("clk", "trim4", "trim3", "trim2", "trim1", "trim0"))
    return f"""* model bench: what else loads nodes 1 and 2, each cell at the core's operating point
{header()}.include {ROOT}/benches/next_stage.spice
.option rshunt=1e12 klu noopiter
.param a1=0 a2=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
v1p n1p 0 dc {node1:.6g} ac {{a1}}
v1n n1n 0 dc {node1:.6g} ac {{-a1}}
v2p n2p 0 dc {node2:.6g} ac {{a2}}
v2n n2n 0 dc {node2:.6g} ac {{-a2}}
vcm vcm 0 {point['vcm']:.6g}
vcm1 vbp_cm1 0 {point['vbp_cm1']:.6g}
vcm2 vbp_cm2 0 {point['vbp_cm2']:.6g}
vbc vbn_cmfb 0 {point['vbn_cmfb']:.6g}
xben en on vddd 0 sg13g2_buf_1
von on 0 {{vddd}}
{held_low}
vlo lo 0 0
{biquad_capacitors()}
xcm1 n1p n1n vcm vbp_cm1 vbn_cmfb en vdda 0 cmfb
xcm2 n2p n2n vcm vbp_cm2 vbn_cmfb en vdda 0 cmfb
xsl n1p n1n clk trim4 trim3 trim2 trim1 trim0 dec vdda 0 slicer
xnext n1p n1n vdda 0 next_stage

.control
set num_threads=1
{control}
.endc
.end
"""


def node1_source(corner, f_ref=SAMPLE_REF_HZ):
    """Node 1 as the slicer sees it at the code nearest f_ref, Q 5: a resistance and capacitance a side.

    The resistance is the node's at f_ref, where the tank's susceptance nearly cancels. The
    capacitance is the node's own, which is what the slicer's kickback meets within its edges.
    """
    code = corner.code_nearest(f_ref)
    (y11, y12, y21, y22), _ = corner.node_matrix(code, 5)
    s = 2j * math.pi * f_ref
    impedance = y22.at(s) / (y11.at(s) * y22.at(s) - y12.at(s) * y21.at(s))
    resistance = 1 / (2 * (1 / impedance).real)
    amplitude = TONE_AMPLITUDE * abs(corner.tone_response(code, 5, f_ref))
    return code, resistance, 2 * y11.c, amplitude


def sampling_deck(resistance, capacitance, amplitude, trims):
    """The slicer, clocked as in the core, on a sine that slides a whole turn against REF at each trim."""
    period = 1 / SAMPLE_REF_HZ
    tone_hz = SAMPLE_REF_HZ * (1 + 1 / SAMPLE_CYCLES)
    stop = (SAMPLE_WARMUP + SAMPLE_CYCLES + 1) * period + SAMPLE_FIRST_EDGE
    # the source leads by the rc of the node, so node 1 starts the turn at about a quarter
    lead = math.degrees(math.atan(2 * math.pi * tone_hz * resistance * capacitance))
    source = amplitude * abs(1 + 2j * math.pi * tone_hz * resistance * capacitance)
    start = (90 + lead - 360 * tone_hz * (SAMPLE_FIRST_EDGE + SAMPLE_WARMUP * period)) % 360
    runs = []
    for trim in trims:
        bits = "\n".join(f"alterparam t{bit}={trim >> bit & 1}" for bit in range(5))
        runs.append(f"""{bits}
reset
tran 0.2n {stop:.6g} 0 1n
wrdata model_sampling_trim{trim}.txt v(ref) v(dec) v(inp) v(inn)
destroy all""")
    runs = "\n".join(runs)
    return f"""* model bench: the slicer's sampling instant against a sine that slides against REF
{header()}.option rshunt=1e12
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* reference as in the loop deck, gated into the slicer clock as in the core
vrefs refsource 0 pulse(0 {{vddd}} {SAMPLE_FIRST_EDGE - 0.5e-9:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})
rref refsource ref 200
cref ref 0 50f
vhigh high 0 {{vddd}}
xbsen sen high vddd 0 sg13g2_buf_1
xbsfall sfall 0 vddd 0 sg13g2_buf_1
xclk sclk sfall sen ref vddd 0 sg13g2_mux2_1

* node 1 from its source impedance
vcm cm 0 {{vdd/2}}
vsp srcp cm sin(0 {source / 2:.6g} {tone_hz:.9g} 0 0 {start:.6f})
esn srcn cm srcp cm -1
rp srcp inp {resistance:.6g}
rn srcn inn {resistance:.6g}
cp inp 0 {capacitance:.6g}
cn inn 0 {capacitance:.6g}

* trim through kit buffers, dec into a logic input
.param t4=0 t3=0 t2=0 t1=0 t0=0
vtr4 tr4 0 {{vddd*t4}}
vtr3 tr3 0 {{vddd*t3}}
vtr2 tr2 0 {{vddd*t2}}
vtr1 tr1 0 {{vddd*t1}}
vtr0 tr0 0 {{vddd*t0}}
xbtr4 trim4 tr4 vddd 0 sg13g2_buf_1
xbtr3 trim3 tr3 vddd 0 sg13g2_buf_1
xbtr2 trim2 tr2 vddd 0 sg13g2_buf_1
xbtr1 trim1 tr1 vddd 0 sg13g2_buf_1
xbtr0 trim0 tr0 vddd 0 sg13g2_buf_1
xsl inp inn sclk trim4 trim3 trim2 trim1 trim0 dec vdda 0 slicer
xload decout dec vddd 0 sg13g2_buf_1
.ic v(dec)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def read_table(path, columns):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise ValueError(f"{path}: columns {lines[0].split() if lines else None}, expected {columns}")
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if any(len(row) != len(columns) for row in rows):
        raise ValueError(f"{path}: a short row")
    return list(zip(*rows))


def level_at(times, values, t):
    index = bisect.bisect_left(times, t)
    if index == 0 or index >= len(times):
        raise ValueError(f"no point around {t:.4g} s")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (t1 - t0) * (threshold - values[index - 1]) / (values[index] - values[index - 1]))
    return edges


def tone_fit(times, values, frequency, start, stop):
    """Amplitude and phase of the component a*sin(w t + phase) over [start, stop], by the trapezoid rule."""
    w = 2 * math.pi * frequency
    total = 0j
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        va, vb = level_at(times, values, a), level_at(times, values, b)
        total += (b - a) / 2 * (va * cmath.exp(-1j * w * a) + vb * cmath.exp(-1j * w * b))
    phasor = 2 * total / (stop - start)
    # v = Re(phasor e^{jwt}) = |phasor| sin(w t + angle + pi/2)
    return abs(phasor), cmath.phase(phasor) + math.pi / 2


def sampling_instant(path, vddd, vdd):
    """Delay of the effective sampling instant after REF's rising edge, the tone at the slicer and
    the slicer's offset, from the decisions' flips in both directions over one turn."""
    times, ref, dec, inp, inn = read_table(path, ["time", "v(ref)", "v(dec)", "v(inp)", "v(inn)"])
    node = [p - n for p, n in zip(inp, inn)]
    edges = rising_edges(times, ref, vddd / 2)
    if len(edges) < SAMPLE_WARMUP + SAMPLE_CYCLES + 1:
        raise ValueError(f"{path}: {len(edges)} REF edges, expected {SAMPLE_WARMUP + SAMPLE_CYCLES + 1}")
    edges = edges[SAMPLE_WARMUP:SAMPLE_WARMUP + SAMPLE_CYCLES + 1]
    tone_hz = SAMPLE_REF_HZ * (1 + 1 / SAMPLE_CYCLES)
    amplitude, phase = tone_fit(times, node, tone_hz, edges[0], edges[0] + SAMPLE_CYCLES / SAMPLE_REF_HZ)
    angles = [2 * math.pi * tone_hz * t + phase for t in edges]
    # dec is read just before REF falls, while the latch holds the evaluation of that edge
    highs = [level_at(times, dec, t + SAMPLE_READ_S) > vdd / 2 for t in edges]

    # the polarity of dec comes from the edges where the sampled tone is clearly positive
    positive = [high for high, angle in zip(highs, angles) if math.sin(angle) > 0.7]
    if not positive or 0 < sum(positive) < len(positive):
        raise ValueError(f"{path}: dec does not follow the tone where it is clearly positive")
    reads_positive = [high == positive[0] for high in highs]

    ups, downs = [], []
    for k in range(1, len(edges)):
        if reads_positive[k] != reads_positive[k - 1]:
            middle = cmath.exp(1j * angles[k - 1]) + cmath.exp(1j * angles[k])
            (ups if reads_positive[k] else downs).append(middle / abs(middle))
    if len(ups) != 1 or len(downs) != 1:
        raise ValueError(f"{path}: {len(ups)} upward and {len(downs)} downward flips in one turn, expected one each")

    # an up flip is where the sampled phase passes 0 and a down flip where it passes pi; an offset
    # moves them apart by the same angle, so their mean cancels it
    late = -cmath.phase(ups[0] - downs[0])
    spread = cmath.phase(downs[0] / ups[0] * -1) / 2
    return late / (2 * math.pi * tone_hz), amplitude, amplitude * math.sin(spread)


def simulate(folder, name, deck):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "no convergence" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice failed: {errors[:3] or result.returncode}")
    return result.stdout


def tagged(text, tag, count):
    """Lines 'tag key1 key2 name=value ...' as {(key1, key2): {name: value}}; a short or bad line fails."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        keys = tuple(field for field in fields[1:] if "=" not in field or field.startswith("q="))
        values = {}
        for field in fields[1:]:
            if "=" in field and not field.startswith("q="):
                name, value = field.split("=", 1)
                parts = value.split(",")
                if not all(re.fullmatch(NUMBER, part) for part in parts):
                    raise ValueError(f"unparsed value in {line!r}")
                values[name] = [float(part) for part in parts]
        found[keys] = values
    if len(found) != count:
        raise ValueError(f"expected {count} '{tag}' lines, found {len(found)}")
    return found


def differential(currents, positive, negative):
    """Differential current (iP - iN)/2 over a 1 V differential drive, as conductance and capacitance."""
    g = (currents[positive][0] - currents[negative][0]) / 2
    b = (currents[positive][1] - currents[negative][1]) / 2
    return [g, b / (2 * 3.141592653589793 * MEASURE_HZ)]


def two_ports(text, cases):
    found = tagged(text, "port", 2 * len(ARRAY_CODES) * len(cases))
    arrays = {}
    for name in cases:
        record = {}
        for setting in ARRAY_CODES:
            by_in = found[(f"{name}_{setting}", "in")]
            by_out = found[(f"{name}_{setting}", "out")]
            record[setting] = {
                "y11": differential(by_in, "vip", "vin"), "y21": differential(by_in, "vop", "von"),
                "y12": differential(by_out, "vip", "vin"), "y22": differential(by_out, "vop", "von"),
            }
        arrays[name] = record
    return arrays


def main(folder):
    core_decks = core_deck()
    core = simulate(folder, "model_core", core_decks[1])
    op = {int(keys[0][2:]): {name: value[0] for name, value in values.items()}
          for keys, values in tagged(core, "op", len(Q_SETTINGS)).items()}
    noise_text = simulate(folder, "model_noise", noise_deck(core_decks))
    noise = {int(keys[0][2:]): values["v"][0]
             for keys, values in tagged(noise_text, "noise", len(NOISE_SETTINGS)).items()}
    transistors = {code: peak_frequency(*read_grid(Path(folder) / f"model_core_code{code}.txt"))
                   for code in COMPARED_CODES}

    cases = array_cases(op)
    arrays = two_ports(simulate(folder, "model_array", array_deck(cases)), cases)
    loads = tagged(simulate(folder, "model_loads", loads_deck(op)), "load", 2)
    node1 = differential(loads[("node1",)], "v1p", "v1n")
    node2 = differential(loads[("node2",)], "v2p", "v2n")

    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                               capture_output=True, text=True)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "source": "model/bench.py: extracted gm_array, schematic cmfb, slicer and bias, at this corner",
        "commit": described.stdout.strip() or "unknown",
        "gm1": {f"q{q}": arrays[f"gm1_q{q}"] for q in Q_SETTINGS},
        "gm2": {f"q{q}": arrays[f"gm2_q{q}"] for q in Q_SETTINGS},
        "gm3": arrays["gm3"], "gm4": arrays["gm4"],
        "node1": node1, "node2": node2,
        "noise_v": {str(q): v for q, v in noise.items()},
        "operating_point": {str(q): values for q, values in op.items()},
        "transistor_f0_hz": {str(code): f for code, f in transistors.items()},
    }

    # sampling instant, and the trim step from the offset that full-scale trim adds
    code10, resistance, capacitance, amplitude = node1_source(from_record({**record, "sample_delay_s": 0.0}))
    simulate(folder, "model_sampling", sampling_deck(resistance, capacitance, amplitude, (0, 15)))
    vddd, vdd = float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"])
    delay, seen, offset = sampling_instant(Path(folder) / "model_sampling_trim0.txt", vddd, vdd)
    _, _, trimmed = sampling_instant(Path(folder) / "model_sampling_trim15.txt", vddd, vdd)
    trim_step = (trimmed - offset) / 15
    if not 0 < trim_step < amplitude / 15:
        raise ValueError(f"trim step {trim_step * 1e3:.3f} mV from full-scale trim is not plausible")
    record["sample_delay_s"] = delay
    record["sampling"] = {"code": code10, "resistance_ohm": resistance, "capacitance_f": capacitance,
                          "amplitude_v": amplitude, "tone_at_slicer_v": seen, "offset_v": offset,
                          "trim_step_v": trim_step}

    path = Path(folder) / "model_params.json"
    path.write_text(json.dumps(record, indent=1))
    corner = load(path)

    errors = {}
    for code in COMPARED_CODES:
        model = corner.f0(code)
        errors[code] = (model / transistors[code] - 1) * 100
        print(f"f0_code{code}_mhz = {model / 1e6:.5f}")
        print(f"core_f0_code{code}_mhz = {transistors[code] / 1e6:.5f}")
        print(f"err_code{code}_pct = {errors[code]:.3f}")
    print(f"f0_err_pct = {max(abs(e) for e in errors.values()):.3f}")

    code5 = corner.code_nearest(5e6)
    print(f"code_5mhz = {code5}")
    for q in Q_SETTINGS:
        print(f"q_set{q} = {corner.quality(code5, q):.3f}")
    print(f"q10 = {corner.quality(code5, 10):.3f}")
    print(f"gu_us = {-corner.gm3.gu * 1e6:.4f}")
    print(f"c1_side_pf = {2 * corner.node_matrix(BIAS_CODE, 5)[0][0].c * 1e12:.4f}")
    print(f"c2_side_pf = {2 * corner.node_matrix(BIAS_CODE, 5)[0][3].c * 1e12:.4f}")

    print(f"sample_code = {code10}")
    print(f"sample_source_kohm = {resistance / 1e3:.3f}")
    print(f"sample_source_pf = {capacitance * 1e12:.4f}")
    print(f"sample_tone_mv = {seen * 1e3:.3f}")
    print(f"slicer_offset_mv = {offset * 1e3:.4f}")
    print(f"trim_step_mv = {trim_step * 1e3:.4f}")
    print(f"sample_delay_ns = {delay * 1e9:.3f}")

    # a part without mismatch over a grid that holds every code boundary from 2 to 10 MHz
    slicer = Slicer(sigma_v=0.0, residual_sigma_v=0.0, trim_step_v=trim_step)
    found = lock_range(corner, slicer, reference_grid(corner, LOCK_LOW_HZ, LOCK_HIGH_HZ))
    worst = max(found, key=lambda item: abs(item[2]))
    (Path(folder) / "model_lock_range.txt").write_text(
        "ref_mhz code f0_mhz error_pct\n"
        + "".join(f"{f / 1e6:.5f} {code} {corner.f0(code) / 1e6:.5f} {error:.3f}\n" for f, code, error in found))
    print(f"lock_points = {len(found)}")
    for f_ref, code, error in found:
        if f_ref in (2e6, 5e6, 10e6):
            print(f"lock_err_{f_ref / 1e6:.0f}mhz_pct = {error:.3f}")
            print(f"lock_code_{f_ref / 1e6:.0f}mhz = {code}")
    print(f"lock_worst_ref_mhz = {worst[0] / 1e6:.5f}")
    print(f"lock_worst_code = {worst[1]}")
    print(f"lock_worst_err_pct = {worst[2]:.3f}")
    print(f"lock_range_pct = {abs(worst[2]):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"Error: model bench: {error}")
        sys.exit(1)
