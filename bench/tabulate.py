#!/usr/bin/env python3
"""Tables of the figures a signoff run printed, one table a bench, one column a corner."""
import re
import sys
from pathlib import Path

FIGURES = {
    "lane": ["prbs7_errors", "prbs7_bits", "margin_mv", "latency_ui", "energy_pj_per_bit", "power_mw", "ctle_code",
             "tap_code", "thr_code", "trim_d_code", "trim_e_code", "offset_d_mv", "offset_e_mv", "h0_mv", "h1_mv",
             "clock_delay_ps", "pad_mean_preamble_mv", "bits_simulated", "margin_bits", "op_shunt_mohm"],
    "backend": ["backend_errors", "backend_bits", "err_mismatches", "err_words", "captures", "setup_min_ps", "hold_min_ps"],
    "dfe_ff": ["tap_settle_ps", "clk_to_q_ps", "track_gain", "aperture_center_ps", "aperture_width_ps", "tap_fs_mv",
               "thr_fs_mv", "trim_pos_mv", "trim_neg_mv", "swing_thr_fs_mv", "q_swing_mv", "idd_ma"],
    "pad": ["s11_5g_db", "s11_10g_db", "zin_ohm", "cin_ff", "tia_ma", "tia_gain"],
    "ctle": ["boost_db", "boost_code0_db", "dc_gain_db", "swing_v", "ctle_ma", "cal_leak_mv"],
    "channel": ["il_10g_db", "pulse_error_pct"],
}


def values(log):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log.read_text(errors="replace")):
        found.setdefault(name, value)
    return found


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"no signoff run in {folder}", file=sys.stderr)
        return 1
    for bench, names in FIGURES.items():
        points = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        if not points:
            continue
        columns = {}
        for point in points:
            log = point / "command.log" if (point / "command.log").exists() else point / "run.log"
            columns[point.name] = values(log) if log.exists() else {}
        print(f"### {bench}\n\n| figure | " + " | ".join(columns) + " |\n|---|" + "---|" * len(columns))
        for name in names:
            print(f"| {name} | " + " | ".join(columns[point].get(name, "-") for point in columns) + " |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/anolat"))
