#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specified ranges that the locked corners leave out."""
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]
import tabulate  # noqa: E402
from sim import corner, spice  # noqa: E402

# name, locked corner, changes, conditions
CROSSINGS = [
    ("slow_cold", "ss", ["temp=0"], "slow process, 0.665 V, 0 C, R and C x1.15"),
    ("slow_cold_rlow", "ss_rlow", ["temp=0"], "slow process, 0.665 V, 0 C, R x0.85, C x1.15"),
    ("fast_hot_low", "ff", ["temp=105", "vdd=0.665"], "fast process, 0.665 V, 105 C, R and C x0.85"),
    ("slow_fast_rc", "ss", ["res_scale=0.85", "cap_scale=0.85"], "slow process, 0.665 V, 105 C, R and C x0.85"),
    ("fast_slow_rc", "ff", ["res_scale=1.15", "cap_scale=1.15"], "fast process, 0.735 V, 0 C, R and C x1.15"),
]
# shortest bench of each block
BENCHES = {"pad": "rx_tia", "ctle": "rx_ctle", "dfe_ff": "rx_dfe_ff, rx_idac",
           "backend": "rx_clkbuf, rx_div2, rx_demux2, rx_c2c, rx_clkdiv, rx_deser8, rx_retime"}


def run(crossing, bench, out):
    name, corner, at, _ = crossing
    folder = out / f"{name}.{bench}"
    command = ["signoff", "sim", "signoff/anolat.toml", bench, "--corner", corner, "--out", str(folder)]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{name}.{bench}.log").write_text(done.stdout + done.stderr)
    refused = done.returncode != 0 and any(line.startswith("SIGNOFF ERROR") and REFUSED in line
                                           for line in done.stdout.splitlines())
    hand = hand_rows(crossing, bench, out) if refused else []
    return command, done.returncode, folder, done.stdout + done.stderr, hand


# signoff refuses --at res_scale or cap_scale for a deck whose own text never names them, though the
# cells it includes use them (rx_ctle's and rx_bias's capacitors, every design resistor). We stand a hand
# run in for those crossings: the deck signoff wrote at the locked corner with the two parameters
# changed, run by ngspice in its own folder, then the bench's post script.
REFUSED = "never uses"


def deck_by_hand(crossing, bench, out):
    """The deck of bench at the crossing's locked corner, run by hand with its res_scale and cap_scale
    changed. Returns the figures the run and its post script printed, or raises with what failed."""
    name, base, at, _ = crossing
    command = ["signoff", "sim", "signoff/anolat.toml", bench, "--corner", base, "--out", str(out / f"{name}.{bench}.base")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    deck = out / f"{name}.{bench}.base/spec/{bench}/{base}/run.sp"
    if not deck.exists():
        raise RuntimeError(f"the run at {base} left no deck (exit {done.returncode})")
    setup = corner.Setup(base, os.path.relpath(out / f"{name}.{bench}.hand", ROOT / "build"))
    text = deck.read_text()
    for setting in at:
        key, value = setting.split("=")
        text, count = re.subn(rf"(?m)^\.param {key}=\S+$", f".param {key}={value}", text)
        if count == 0:
            raise RuntimeError(f"the deck at {base} sets no {key}")
    (setup.folder / "run.sp").write_text(text)
    with open(setup.folder / "run.log", "w") as log:
        ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=setup.folder, stdout=log, stderr=subprocess.STDOUT,
                             env=setup.environment)
    bad = spice.FAILURE.search((setup.folder / "run.log").read_text(errors="replace"))
    if ran.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed: {bad[0].strip() if bad else 'exit ' + str(ran.returncode)}")
    post = next((b.get("post") for b in tomllib.loads((ROOT / "signoff/anolat.toml").read_text())["bench"]
                 if b["name"] == bench), None)
    if post:
        measured = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                  env=dict(os.environ) | {"SIGNOFF_DIR": str(setup.folder)})
        (setup.folder / "post.log").write_text(measured.stdout + measured.stderr)
        if measured.returncode != 0:
            raise RuntimeError(f"the post script failed: {measured.stderr.strip()[-200:]}")
    return {key: float(value) for key, value in tabulate.figures(setup.folder).items()}


def limits_of(bench):
    """The rows, locked and the project's, read from bench: (row, figure name, min, max, unit)."""
    found = []
    for path in ("signoff/anolat.limits.toml", "signoff/anolat.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row["figure"].startswith(bench + ".") and "at" not in row and "corners" not in row:
                found.append((row["name"], row["figure"].split(".", 1)[1], row.get("min"), row.get("max"), row.get("unit", "")))
    return found


def rows(folder):
    table = folder / "spec/values.csv"
    if not table.exists():
        return None
    with open(table) as file:
        return list(csv.DictReader(file))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossed", help="run folders")
    parser.add_argument("--jobs", type=int, default=4, help="benches at once, each one ngspice run")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, with commas")
    parser.add_argument("--crossings", default=",".join(c[0] for c in CROSSINGS), help="crossings to run, with commas")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    benches = [bench for bench in args.benches.split(",") if bench]
    chosen = args.crossings.split(",")
    jobs = [(crossing, bench) for crossing in CROSSINGS if crossing[0] in chosen for bench in benches]

    # every crossing and bench
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], out), jobs))

    # report
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    command = "`make crossed`" if benches == list(BENCHES) else f"`python3 tools/crossed.py --benches {','.join(benches)}`"
    lines = ["# Crossed corners", "",
             f"Generated by tools/crossed.py ({command}) on commit {commit}: each block's shortest bench once, "
             "outside CI, at the crossings of the specified ranges that the locked corners leave out. Every row the "
             "bench reads is judged against its limit as in CI; a bench that could not run is listed as such.", "",
             "| crossing | from | conditions |", "|---|---|---|"]
    lines += [f"| {name} | {corner} | {words} |" for name, corner, _, words in CROSSINGS]
    lines += ["", "| crossing | bench (blocks) | row | value | unit | status |", "|---|---|---|---|---|---|"]
    for (crossing, bench), (command, code, folder, log, hand) in zip(jobs, results):
        found = rows(folder)
        if code != 0 and not found:
            refused = [line for line in log.splitlines() if line.startswith("SIGNOFF ERROR")]
            why = f"tool: {refused[0][len('SIGNOFF ERROR: '):]}" if refused else f"the bench failed to run (exit {code})"
            lines.append(f"| {crossing[0]} | {bench} ({BENCHES[bench]}) | - | - | - | not run by signoff: {why} "
                         f"(`{' '.join(command[1:])}`) |")
            lines += hand
            continue
        statuses = status_column(folder)
        for row in found or []:
            lines.append(f"| {crossing[0]} | {bench} ({BENCHES[bench]}) | {row['row']} | {row['value']} | "
                         f"{row['unit']} | {statuses.get((row['row'], row['value']), 'not judged')} |")
    lines.append("")
    print("\n".join(lines))
    return 0


def hand_rows(crossing, bench, out):
    """The table's rows for a deck run by hand at a crossing: each row's figure beside its limits, which
    signoff did not judge."""
    try:
        figures = deck_by_hand(crossing, bench, out)
    except RuntimeError as error:
        return [f"| {crossing[0]} | {bench} ({BENCHES[bench]}) | - | - | - | hand run failed: {error} |"]
    lines = []
    for row, figure, low, high, unit in limits_of(bench):
        bounds = ", ".join(part for part in (f"at least {low}" if low is not None else "",
                                             f"at most {high}" if high is not None else "") if part)
        value = f"{figures[figure]:.6g}" if figure in figures else "not printed"
        lines.append(f"| {crossing[0]} | {bench} ({BENCHES[bench]}) | {row} | {value} | {unit} | "
                     f"hand run of the deck, not judged by signoff; the limit is {bounds} |")
    return lines


def status_column(folder):
    """signoff's status of each row, by (row, value): its table lists the rows in the order of values.csv."""
    table, values = folder / "spec/table.md", rows(folder)
    if not table.exists() or values is None:
        return {}
    lines = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    found = {}
    for line, row in zip(lines, values):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        value = float(row["value"])
        if len(cells) >= 8 and cells[3] == row["unit"] and abs(float(cells[2]) - value) <= 1e-3 * max(1.0, abs(value)):
            found[(row["row"], row["value"])] = cells[7]
    return found


if __name__ == "__main__":
    sys.exit(main())
