"""Model bench: block simulations at one corner, the model built from them, and its f0 against the core's.

Run by signoff as a command bench, in $SIGNOFF_DIR, with the corner's header and netlist.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from duitune_model import Q_SETTINGS, SLICES, load  # noqa: E402
from tuning_post import peak_frequency, read_grid  # noqa: E402

COMPARED_CODES = (8, 16, 31)
NOISE_SETTINGS = (1, 2, 5, 10)
BIAS_CODE = 16
MEASURE_HZ = 5e6
OP_NODES = {
    "vbn": "xcore.vbn", "vbn_q": "xcore.vbn_q", "vbp_q": "xcore.vbp_q",
    "vbp_cm1": "xcore.vbp_cm1", "vbp_cm2": "xcore.vbp_cm2", "vbn_cmfb": "xcore.vbn_cmfb",
    "vdum": "xcore.vdum", "vcm": "vcm", "bpp": "bpp", "bpn": "bpn",
    "n2p": "xcore.n2p", "n2n": "xcore.n2n", "inp": "inp", "inn": "inn",
}
SLICE_PINS = " ".join(f"t{n}" for n in range(1, SLICES + 1)) + " th tq"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def core_deck():
    nodeset = " ".join(f"v({node})=0.6" for node in ("bpp", "bpn", "xcore.n2p", "xcore.n2n", "vcm", "xcore.vdum"))
    op_echo = " ".join(f"{name}=$&v({node})" for name, node in OP_NODES.items())
    ops = "\n".join(f"""alterparam code={BIAS_CODE}
alterparam q={q}
reset
op
echo "op q={q} {op_echo}"
""" for q in Q_SETTINGS)
    noise = "\n".join(f"""alterparam code={BIAS_CODE}
alterparam q={q}
reset
noise v(bpp,bpn) vinp dec 40 1e6 20e6
echo "noise q={q} v=$&onoise_total"
""" for q in NOISE_SETTINGS)
    peaks = "\n".join(f"""alterparam code={code}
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
.param code={BIAS_CODE} q=5

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ecm cm 0 vdda 0 0.5
vinp inpx cm dc 0 ac 0.5
vinn innx cm dc 0 ac -0.5
rinp inpx inp 5k
rinn innx inn 5k
xcontrol vddd en qsel1 qsel2 qsel3 qsel5 qsel10 ref sen sfall trim4 trim3 trim2 trim1 trim0
+ vddd 0 control_drivers q={{q}} level={{vddd}}
xcode {SLICE_PINS} vddd 0 code_drivers slices={{code}} level={{vddd}}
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
    """Bias and port voltages of each array as the biquad connects it, at the code-16 operating point."""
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
        for code in (0, SLICES):
            control.append("\n".join(f"alterparam {key}={value:.6g}" for key, value in case.items()))
            control.append(f"alterparam code={code}")
            control.append(two_port_control(f"{name}_c{code}"))
    control = "\n".join(control)
    return f"""* model bench: the extracted array as a differential two-port
{header()}.include {ROOT}/benches/code_lines.spice
.option rshunt=1e12 klu noopiter
.param code=0 vbn=0.26 vbp=0.75 vin=0.6 vout=0.6 vdum=0.6 ain=0 aout=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vbn vbn 0 {{vbn}}
vbp vbp 0 {{vbp}}
vdum vdum 0 {{vdum}}
vip ip 0 dc {{vin}} ac {{ain}}
vin in 0 dc {{vin}} ac {{-ain}}
vop op 0 dc {{vout}} ac {{aout}}
von on 0 dc {{vout}} ac {{-aout}}
xcode {SLICE_PINS} vddd 0 code_drivers slices={{code}} level={{vddd}}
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
    found = tagged(text, "port", 4 * len(cases))
    arrays = {}
    for name in cases:
        record = {}
        for code in (0, SLICES):
            by_in = found[(f"{name}_c{code}", "in")]
            by_out = found[(f"{name}_c{code}", "out")]
            record[f"code{code}"] = {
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

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "source": "model/bench.py: extracted gm_array, schematic cmfb, slicer and bias, at this corner",
        "gm1": {f"q{q}": arrays[f"gm1_q{q}"] for q in Q_SETTINGS},
        "gm2": {f"q{q}": arrays[f"gm2_q{q}"] for q in Q_SETTINGS},
        "gm3": arrays["gm3"], "gm4": arrays["gm4"],
        "node1": node1, "node2": node2,
        "noise_v": {str(q): v for q, v in noise.items()},
        "operating_point": {str(q): values for q, values in op.items()},
        "transistor_f0_hz": {str(code): f for code, f in transistors.items()},
    }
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
    print(f"c1_side_pf = {2 * corner.node_matrix(16, 5)[0][0].c * 1e12:.4f}")
    print(f"c2_side_pf = {2 * corner.node_matrix(16, 5)[0][3].c * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"Error: model bench: {error}")
        sys.exit(1)
