#!/usr/bin/env python3
"""The model bench: the peak-distortion model of the slice at one corner, and the logic trained on it."""
import argparse
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np  # noqa: E402

from model import budget, cursors, slice_file  # noqa: E402
from sim import measure, model_run  # noqa: E402
from sim.corner import Setup  # noqa: E402
from sim.model_run import RJ, report  # noqa: E402
from sim.spice import SimulationError  # noqa: E402


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--slice", help="write the slice file here too")
    parser.add_argument("--slice-only", action="store_true", help="stop once the slice file is written")
    parser.add_argument("--comment", action="append", default=[], help="a comment line for the slice file's header")
    parser.add_argument("--bathtub", help="write the estimated bathtub at the trained codes as a PNG here")
    parser.add_argument("--half-slice", help="write the slice file of the line at half its length here too")
    args = parser.parse_args(argv)
    setup = Setup(args.corner, "model")
    print(f"# model at {setup.corner}, vdd {setup.vdd} V, in {setup.folder}")

    # model and its own codes
    half = model_run.run(setup, args.slice, args.comment, trained=not args.slice_only,
                          short_lines=not args.slice_only)
    report(half.choice_figures())
    print(f"# ber_log10_estimate and eye_width_ui are estimates: Gaussian noise of noise_mv rms at the latch input "
          f"(.noise of the front end through the aperture) and {RJ * 1e12:g} ps rms random jitter")
    print("# the budget with the model's own codes, before the logic trains the slice:")
    report(half.figures(half.model_codes), "# ")
    if args.slice_only:
        return 0

    # trained codes
    report(half.figures(half.codes))
    report([(name, value, "d") for name, value in sorted(half.flags.items())]
           + [("timeouts", int(half.logic["timeouts"]), "d"), ("gain_code", half.codes["gain"], "d")]
           + mission(half.logic))

    # short lines from reset
    margins, timeouts = [], 0
    for name, short in half.short.items():
        figures = {figure: value for figure, value, _ in short.figures(short.codes)}
        margins.append(figures["margin_mv"])
        timeouts += int(short.logic["timeouts"])
        report([(f"{name}_ctle_code", short.choice.code, "d"), (f"{name}_gain_code", short.codes["gain"], "d"),
                (f"{name}_tap_code", short.codes["tap"], "d"), (f"{name}_thr_code", short.codes["thr"], "d"),
                (f"{name}_h0_mv", figures["h0_mv"], ".2f"), (f"{name}_margin_mv", figures["margin_mv"], ".2f"),
                (f"{name}_timeouts", int(short.logic["timeouts"]), "d"),
                *[(f"{name}_{figure}", value, form) for figure, value, form in mission(short.logic)],
                (f"{name}_eye_width_ui", figures["eye_width_ui"], ".3f")])
    report([("short_line_margin_mv", min(margins), ".2f"), ("short_line_timeouts", timeouts, "d")])

    # half-line slice file and bathtub
    if args.half_slice:
        comments = args.comment or [f"copied by bench/slice_model.py --half-slice from its run at {setup.corner}"]
        slice_file.write(args.half_slice, slice_file.read(half.short["half"].slice_path), comments)
    if args.bathtub:
        plot_bathtub(half, setup, args.bathtub)
    return 0


def mission(logic):
    """The PRBS7 check after training, as figures: the errors and bits where the checker locked."""
    lines = [("mission_lock", int(logic["mission_lock"]), "d")]
    if logic["mission_lock"]:
        lines += [("mission_errors", int(logic["mission_errors"]), "d"), ("mission_bits", int(logic["mission_bits"]), "d")]
    return lines


def plot_bathtub(half, setup, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    taus, rates, tau = half.bathtub(half.codes)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot((taus - tau) / model_run.UI, rates, color="tab:blue")
    axes.axhline(model_run.BER_LEVEL, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("sampling phase from the model's, UI")
    axes.set_ylabel("log10 error rate (estimate)")
    axes.set_ylim(max(-40.0, float(np.min(rates)) - 1), 0)
    axes.set_title(f"model at {setup.corner}: noise {half.noise:.2f} mV rms, RJ {RJ * 1e12:g} ps rms", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, cursors.CursorError, budget.BudgetError,
            slice_file.SliceFileError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
