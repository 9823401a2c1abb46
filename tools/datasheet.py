#!/usr/bin/env python3
"""Usage: python3 tools/datasheet.py RUN_FOLDER doc/datasheet.md, to fill the datasheet's generated tables."""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import tabulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "anolat.toml"
CORNERS = ("tt", "ss", "ss_rlow", "ff")
DOUBLED = "wire_load=2.0"

# margins with wire load doubled
WIRE_PAIRS = (
    ("return_loss_5g", "return_loss_5g_wire"), ("return_loss_10g", "return_loss_10g_wire"),
    ("ctle_boost", "ctle_boost_wire"), ("tap_settling", "tap_settling_wire"), ("data_errors", "data_errors_wire"),
    ("capture_setup", "capture_setup_wire"), ("capture_hold", "capture_hold_wire"),
    ("model_margin", "model_margin_wire"), ("sampling_margin", "margin_wire_doubled"),
)

# source of each row
SOURCES = {"model": "model", "channel": "channel model", "logic": "RTL", "reset": "RTL", "flow": "flow"}
SOURCE_OF_ROW = {"model_agreement": "model and schematic"}


class DatasheetError(Exception):
    pass


def specs(config=CONFIG):
    """Every row of the configuration, the locked file's first, each with `locked` set for those."""
    project = tomllib.loads(config.read_text())
    limits = tomllib.loads((config.parent.parent / project["include"]).read_text())
    found = [dict(row, locked=True) for row in limits["spec"]]
    found += [dict(row, locked=False) for row in project.get("spec", [])]
    return {row["name"]: row for row in found}


def measured(run):
    """The run's values.csv: {(row, where): value}."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"no values.csv in {path.parent}")
    with path.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise DatasheetError(f"{path} has no row, where and value columns")
    try:
        return {(line["row"], line["where"]): float(line["value"]) for line in table}
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def number(value):
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def where(corner, row):
    """The `where` that values.csv gives a row's figure at a corner."""
    extra = " ".join(f"{name}={value}" for name, value in sorted(row.get("at", {}).items()))
    return f"{corner} {extra}".strip()


def locked_table(rows, values):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | from | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, row in rows.items():
        if not row["locked"]:
            continue
        corners = row.get("corners", CORNERS)
        cells, seen = [], []
        for corner in CORNERS:
            value = values.get((name, where(corner, row))) if corner in corners else None
            cells.append("—" if value is None else number(value))
            if value is not None:
                seen.append(value)
        status = "not measured" if not seen else "met" if all(holds(row, v) for v in seen) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        source = SOURCE_OF_ROW.get(name, SOURCES.get(row["figure"].split(".")[0], "schematic"))
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} | {status} |")
    return lines


def wire_table(rows, values):
    lines = ["| margin | limit | unit | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for base, doubled in WIRE_PAIRS:
        if base not in rows or doubled not in rows:
            raise DatasheetError(f"no row {base if base not in rows else doubled} in the configuration")
        cells = []
        for corner in CORNERS:
            once = values.get((base, where(corner, rows[base])))
            twice = values.get((doubled, where(corner, rows[doubled])))
            if once is None or twice is None:
                cells.append("not measured")
            else:
                cells.append(f"{number(once)} → {number(twice)} ({twice - once:+.3g})")
        lines.append(f"| {base} | {limit_text(rows[base])} | {rows[base].get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def by_pattern(figures, pattern, sums=()):
    """(group, value) of every figure the pattern matches, less the lane's sums of them."""
    found = [(match.group(1), float(value)) for name, value in figures.items()
             for match in [re.fullmatch(pattern, name)] if match and match.group(1) not in sums]
    if not found:
        raise DatasheetError(f"the lane printed no figure like {pattern}")
    return found


def energy_table(run):
    figures = tabulate.figures(Path(run) / "spec" / "lane" / "tt")
    power = dict(by_pattern(figures, r"power_(\w+)_mw", ("blocks",)))
    energy = dict(by_pattern(figures, r"energy_(\w+)_pj_per_bit"))
    if set(power) != set(energy):
        raise DatasheetError("the lane's power and energy groups differ")
    lines = ["| block | power, mW | energy, pJ/bit |", "|---|---|---|"]
    lines += [f"| {group.replace('_', ' ')} | {power[group]:.3f} | {energy[group]:.4f} |" for group in power]
    lines.append(f"| whole slice | {float(figures['power_mw']):.3f} | {float(figures['energy_pj_per_bit']):.4f} |")
    return lines


def latency_table(run):
    figures = tabulate.figures(Path(run) / "spec" / "lane" / "tt")
    stages = by_pattern(figures, r"latency_(\w+)_ui", ("stages",))
    lines = ["| stage | UI | ps |", "|---|---|---|"]
    lines += [f"| {stage.replace('_', ' ')} | {value:.2f} | {value * 50:.1f} |" for stage, value in stages]
    total = float(figures["latency_ui"])
    lines.append(f"| pad to word register | {total:.2f} | {total * 50:.1f} |")
    return lines


def offset_table(run):
    if not (Path(run) / "spec" / "offset").is_dir():
        raise DatasheetError(f"the offset bench did not run in {run}")
    columns = {corner: tabulate.figures(Path(run) / "spec" / "offset" / corner) for corner in CORNERS}
    names = [name for name in columns["tt"]]
    if not names:
        raise DatasheetError("the offset bench printed no figures at tt")
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines += [f"| {name} | " + " | ".join(columns[corner].get(name, "—") for corner in CORNERS) + " |" for name in names]
    return lines


def fill(text, tables):
    """The text with each table between `<!-- generated: NAME -->` and the next `<!-- end -->` replaced."""
    for name, lines in tables.items():
        pattern = re.compile(rf"(<!-- generated: {name} -->\n).*?(<!-- end -->)", re.S)
        if not pattern.search(text):
            raise DatasheetError(f"the datasheet has no mark for {name}")
        text = pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    return text


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, sheet = Path(argv[0]), Path(argv[1])
    rows, values = specs(), measured(run)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    source = [f"From the run folder of `signoff run signoff/anolat.toml` on commit {commit.stdout.strip() or 'unknown'}, "
              "written by `python3 tools/datasheet.py`."]
    tables = {"source": source, "locked": locked_table(rows, values), "wire": wire_table(rows, values),
              "energy": energy_table(run), "latency": latency_table(run), "offset": offset_table(run)}
    sheet.write_text(fill(sheet.read_text(), tables))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
