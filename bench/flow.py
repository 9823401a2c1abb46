#!/usr/bin/env python3
"""Flow bench: rx_logic through the stock ORFS flow on asap7 (flow/run.sh), figures from its final reports."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CLOCK = "ck625"
REPORTS = Path("reports/asap7/rx_logic/base")
LOGS = Path("logs/asap7/rx_logic/base")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FINAL_COUNTS = {
    "slew_violations": "max slew violation count",
    "cap_violations": "max cap violation count",
    "fanout_violations": "max fanout violation count",
    "setup_violations": "setup violation count",
    "hold_violations": "hold violation count",
}

# figures the flow's rows read
ROW_FIGURES = ("violations", "period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
               "setup_slack_fast_ns", "hold_slack_fast_ns")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def drc_markers(text):
    """Markers in the detailed router's DRC report: a 'violation type' line, then its indented details."""
    markers = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not (line[0].isspace() and markers):
            raise FlowError(f"DRC report line {number} is not a marker: {line.strip()[:80]}")
    return markers


def route_log(text):
    """The detailed router's last marker count and check_antennas' last count of nets, from the route's log."""
    markers = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text)
    antennas = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text)
    if not markers:
        raise FlowError("the route's log gives no count of DRC markers")
    if not antennas:
        raise FlowError("the route's log gives no count of antenna violations")
    return int(markers[-1]), int(antennas[-1])


def once(pattern, text, what):
    """The one match of pattern's group in text; what names the figure in the error when there is not one."""
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise FlowError(f"{what} {len(found)} times, not once")
    return found[0]


def final_counts(text):
    """The violation counts that the flow's final report prints, each exactly once."""
    return {name: int(once(rf"(?m)^{label} (-?\d+)\s*$", text, f"the final report gives '{label}'"))
            for name, label in FINAL_COUNTS.items()}


def final_worst_slack(text):
    """The final report's worst setup slack and its worst hold path's slack over every corner, in its own unit."""
    setup = once(r"(?m)^worst slack max (-?\d+(?:\.\d+)?)\s*$", text, "the final report gives 'worst slack max'")
    section = re.search(r"(?ms)^finish report_checks -path_delay min\s*$(.*?)^finish report_checks", text)
    hold = re.findall(r"(?m)^\s+(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", section.group(1)) if section else []
    if not hold:
        raise FlowError("the final report gives no hold path")
    return {"max": float(setup), "min": min(float(value) for value in hold)}


def corner_report(text):
    """The time unit (s), the clock's period and each corner's worst slack (s), from flow/corners.tcl's report."""
    unit = re.findall(r"(?m)^time unit (\w?)s\s*$", text)
    if len(unit) != 1 or unit[0] not in PREFIX:
        raise FlowError("the corner report names no time unit")
    scale = PREFIX[unit[0]]
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    period = once(rf"(?m)^clock {CLOCK} period {number}\s*$", text, f"the corner report gives the period of {CLOCK}")
    report = {"scale": scale, "period": float(period) * scale}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = once(rf"(?m)^corner {corner} {check} worst slack {number}\s*$", text,
                         f"the corner report gives the {check} slack at {corner}")
            slack = float(found) * scale

            # An untimed design reports an infinite slack, so we refuse any slack beyond a period.
            if abs(slack) >= report["period"]:
                raise FlowError(f"the {check} slack at {corner}, {found}, is no slack of a path in one period")
            report[f"{check}_{corner}"] = slack
    return report


def derate_pct(sdc):
    """The smaller of the early and late derates (%) that the final timing holds, from its written SDC.

    A global factor of cell or net delays, data or clock, rise or fall, early or late that the SDC does not
    set is OpenSTA's default, 1.0: no derate there, and 0 % is the figure. A factor on a cell or an instance
    counts in the minimum too."""
    if not re.search(r"(?m)^# Created by write_sdc\s*$", sdc) or not re.search(r"(?m)^create_clock ", sdc):
        raise FlowError("the final timing's SDC is not one that write_sdc wrote with a clock")

    # factors the SDC sets
    factors = {}
    local = []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        rest = [word for word in words[1:] if not word.startswith("-")]
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise FlowError(f"can't read a derate: {line.strip()}") from None
        if not 0.5 < value < 1.5:
            raise FlowError(f"a derate of {value} is no factor: {line.strip()}")
        for early_late in [name for name in ("early", "late") if f"-{name}" in flags] or ["early", "late"]:
            if len(rest) > 1:
                local.append((early_late, value))
                continue
            kinds = [name for name in ("cell_delay", "net_delay", "cell_check") if f"-{name}" in flags]
            paths = [name for name in ("data", "clock") if f"-{name}" in flags] or ["data", "clock"]
            edges = [name for name in ("rise", "fall") if f"-{name}" in flags] or ["rise", "fall"]
            for kind in kinds or ["cell_delay", "net_delay"]:
                for path in paths:
                    for edge in edges:
                        factors[(kind, path, edge, early_late)] = value

    # defaults for the rest
    for key in ((kind, path, edge, early_late) for kind in ("cell_delay", "net_delay") for path in ("data", "clock")
                for edge in ("rise", "fall") for early_late in ("early", "late")):
        factors.setdefault(key, 1.0)
    applied = [(key[3], value) for key, value in factors.items() if key[0] != "cell_check"] + local
    return min((1 - value) * 100 if early_late == "early" else (value - 1) * 100 for early_late, value in applied)


def figures(folder):
    # router and final reports
    reports = Path(folder) / REPORTS
    markers = drc_markers(read(reports / "5_route_drc.rpt"))
    logged, antennas = route_log(read(Path(folder) / LOGS / "5_2_route.log"))
    if logged != markers:
        raise FlowError(f"the route's log counts {logged} DRC markers and its report {markers}")
    final = read(reports / "6_finish.rpt")
    counts = final_counts(final)
    corners = corner_report(read(reports / "6_corners.rpt"))
    derate = derate_pct(read(reports / "6_corners.sdc"))

    # stock report against our corners
    worst = final_worst_slack(final)
    for kind, check in (("max", "setup"), ("min", "hold")):
        ours = min(corners[f"{check}_{corner}"] for corner in CORNERS) / corners["scale"]
        if abs(ours - worst[kind]) > 0.01:
            raise FlowError(f"the corners' worst {check} slack, {ours:.2f}, is not the final report's "
                            f"{worst[kind]:.2f}")

    found = {"violations": markers + antennas + sum(counts.values()), "drc_markers": markers,
             "antenna_violations": antennas, **counts,
             "period_ns": corners["period"] * 1e9, "derate_pct": derate}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found[f"{check}_slack_{corner}_ns"] = corners[f"{check}_{corner}"] * 1e9
    return found


def run_flow(folder):
    """flow/run.sh into folder; the wall and CPU seconds of the whole make."""
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(folder)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow failed (exit {done.returncode}):\n" + "\n".join(tail))
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    cores = re.findall(r"(?m)^NUM_CORES=(\d+)$", (folder / "flow.log").read_text(errors="replace"))
    return time.monotonic() - start, cpu, cores[-1] if cores else "?"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", action="store_true", help="read the reports of the last run, run nothing")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    try:
        if not args.read:
            wall, cpu, cores = run_flow(folder)
            print(f"# flow: {wall:.0f} s wall, {cpu:.0f} s CPU, NUM_CORES={cores}")
        found = figures(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# violations: {found['drc_markers']} DRC markers, {found['antenna_violations']} antenna nets; final report: "
          + ", ".join(f"{found[name]} {name.split('_')[0]}" for name in FINAL_COUNTS))
    for name in ROW_FIGURES:
        value = found[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
