"""Writes the results table of the README and the datasheet from the sign-off reports of one whole
run (build/signoff/*/report.json), stamped with the commit that the run was made on.

Run from the project's root after `.ci/run`, in the same tree: `make results`. It refuses reports
from a partial run, a tree with uncommitted changes, and reports whose input files differ from the
tree's.
"""

import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

README = Path("README.md")
TABLE = Path("doc/results.rst")
BEGIN = "<!-- results table: written by doc/results_table.py, do not edit -->"
END = "<!-- end of results table -->"

# benches that run the project's own commands, and what they simulate
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "rtl": "RTL", "flow": "routed logic"}

ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^)]*)\) at (?P<corner>[^;]+)(?:; (?P<rest>.*))?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed) on [^:]*: (?P<text>.*)$")
BOUND = {"at least": "≥", "at most": "≤"}


def load_config(path):
    """A configuration with its included limits, as one dictionary of lists."""
    config = tomllib.loads(path.read_text())
    merged = {"spec": [], "bench": [], "cell": [], "fault": []}
    included = config.get("include")
    for part in ([tomllib.loads(Path(included).read_text())] if included else []) + [config]:
        for key in merged:
            merged[key] += part.get(key, [])
    return merged


def limit_text(limit, unit):
    """'at least 1.5, at most 2.5' and a unit as '1.5 to 2.5 unit', one bound as '≥ 7.5 unit'."""
    bounds = dict(part.strip().rsplit(" ", 1) for part in limit.split(","))
    unit = f" {unit}" if unit else ""
    if len(bounds) == 2:
        return f"{bounds['at least']} to {bounds['at most']}{unit}"
    (kind, value), = bounds.items()
    return f"{BOUND[kind]} {value}{unit}"


def split_item(text):
    """(figure, limit, open reason) from a spec item's text."""
    reason = None
    if text.endswith("]") and " [open: " in text:
        text, reason = text[:-1].split(" [open: ", 1)
    match = ITEM.match(text)
    if not match:
        raise ValueError(f"unparsed spec item: {text!r}")
    unit = match["unit"] or ""
    figure = f"{match['value']} {unit}".strip() + f" at {match['corner']}"
    if match["rest"]:
        figure += f"; {match['rest']}"
    return figure, limit_text(match["limit"], unit), reason


INCLUDED_BLOCK = re.compile(r"^\.include\s+analog/(\w+)\.spice\s*$", re.MULTILINE)


def source(bench, config):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    schematic = [cell["name"] for cell in config["cell"] if not cell.get("layout")]
    # a block that the deck includes itself, and the configuration does not list, is a schematic
    decks = [entry["deck"] for entry in config["bench"] if entry["name"] == bench and "deck" in entry]
    for deck in decks:
        for name in INCLUDED_BLOCK.findall(Path(deck).read_text()):
            if name not in drawn + schematic and Path(f"layout/{name}.py").exists():
                schematic.append(name)
    if not schematic:
        return "extracted"
    return f"extracted ({', '.join(drawn)}), schematic ({', '.join(schematic)})"


def rows_of(name, report, config):
    specs = {spec["name"]: spec for spec in config["spec"]}
    check = report["checks"].get("spec")
    if check is None:
        raise ValueError(f"{name}: the report has no spec check")
    rows = []
    for item in check["items"]:
        if item["name"] == "corners":
            continue
        if item["name"] not in specs:
            raise ValueError(f"{name}: spec item {item['name']} is in no row of the configuration")
        figure, limit, reason = split_item(item["text"])
        status = "met" if item["status"] == "pass" else "missed, pending" if reason else "missed"
        rows.append((name, item["name"], limit, figure, specs[item["name"]]["figure"], status))
    for note in check["notes"]:
        match = STRETCH.match(note)
        if match:
            figure, limit, _ = split_item(match["text"])
            rows.append((name, f"{match['name']} (stretch)", limit, figure,
                         specs[match["name"]]["figure"], match["status"]))
    return [(config_name, row, limit, figure, source(key.split(".")[0], config), key.split(".")[0], status)
            for config_name, row, limit, figure, key, status in rows]


def check_counts(report):
    """'spec 24 of 25, faults 3 of 4' from the checks' first item counts."""
    parts = []
    for check_name, check in report["checks"].items():
        items = [item for item in check["items"] if item["name"] != "corners"]
        if not items:
            continue
        passed = sum(item["status"] == "pass" for item in items)
        parts.append(f"{check_name} {passed} of {len(items)}")
    return ", ".join(parts)


def commit_of_tree():
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    if dirty:
        raise ValueError(f"the tree has uncommitted changes, so the run has no commit:\n{dirty}")
    return subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def check_inputs(name, report):
    for path, digest in report.get("inputs", {}).items():
        if hashlib.sha256(Path(path).read_bytes()).hexdigest() != digest:
            raise ValueError(f"{name}: {path} differs from the file that the run read")


def collect(configs, reports_dir=Path("build/signoff")):
    if not configs:
        raise ValueError("no configuration in signoff/")
    rows, verdicts = [], []
    for path in configs:
        config = load_config(path)
        name = path.stem
        report_path = reports_dir / name / "report.json"
        report = json.loads(report_path.read_text())
        if report.get("not_run") or report.get("verdict") == "PARTIAL":
            raise ValueError(f"{report_path}: a partial run ({', '.join(report.get('not_run', []))} not run)")
        check_inputs(name, report)
        verdicts.append((name, f"SIGNOFF {report['verdict']}", check_counts(report)))
        rows += rows_of(name, report, config)
    return rows, verdicts


def rst_table(rows, verdicts, commit):
    lines = [
        ".. Written by doc/results_table.py from the sign-off reports of one whole run; do not edit.",
        "",
        f"From the sign-off reports of ``.ci/run`` on commit {commit}. "
        + " ".join(f"``signoff/{name}.toml``: {verdict} ({counts})." for name, verdict, counts in verdicts),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 18 14 30 14 12",
        "",
        "   * - Configuration",
        "     - Row",
        "     - Limit",
        "     - Figure",
        "     - Source",
        "     - Status",
    ]
    for config_name, row, limit, figure, src, bench, status in rows:
        lines += [f"   * - {config_name}", f"     - {row} (``{bench}``)", f"     - {limit}",
                  f"     - {figure}", f"     - {src}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def markdown_table(rows, verdicts, commit):
    lines = [
        BEGIN,
        "",
        f"From the sign-off reports of `.ci/run` on commit {commit}. "
        + " ".join(f"`signoff/{name}.toml`: {verdict} ({counts})." for name, verdict, counts in verdicts),
        "",
        "| Configuration | Row | Limit | Figure | Source | Status |",
        "|---|---|---|---|---|---|",
    ]
    for config_name, row, limit, figure, src, bench, status in rows:
        lines.append(f"| {config_name} | {row} (`{bench}`) | {limit} | {figure} | {src} | {status} |")
    return "\n".join(lines + ["", END])


def write_readme(table, readme=README):
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{readme}: expected one results table between its markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + table + tail)


def main():
    commit = commit_of_tree()
    configs = sorted(p for p in Path("signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    rows, verdicts = collect(configs)
    TABLE.write_text(rst_table(rows, verdicts, commit))
    write_readme(markdown_table(rows, verdicts, commit))
    print(f"wrote {TABLE} and the table in {README}: {len(rows)} rows, commit {commit}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"Error: results_table: {error}")
        sys.exit(1)
