#!/usr/bin/env python3
"""Figures of the dfe_ff deck, measured on the waveforms it wrote into its run folder."""
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import flipflop  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    figures, dc, shifts = flipflop.measure_all(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    curves = flipflop.curves(dc, shifts)
    for name in ("tap_mv", "thr_mv", "trim_mv"):
        print(f"# {name} at codes -31, -16, 0, 16, 31: "
              + " ".join(f"{curves[name][code + 31]:.2f}" for code in (-31, -16, 0, 16, 31)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flipflop.MeasureError as error:
        print(f"dfe_ff failed: {error}", file=sys.stderr)
        sys.exit(1)
