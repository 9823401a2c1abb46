#!/usr/bin/env python3
"""Reset test: rx_logic in Icarus held in reset; output bits that are X or Z count as failures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("checks", "x_outputs", "wrong_reset_values", "bits_checked", "active_bits_before_reset")


class ResetError(RuntimeError):
    pass


def sources():
    listed = (ROOT / "rtl/rx_logic.f").read_text().split()
    return [str(ROOT / name) for name in listed] + [str(ROOT / "tb/reset_tb.sv")]


def figures(text):
    """The testbench's 'name = integer' lines; each figure exactly once."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text):
        if name in found:
            raise ResetError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetError("the testbench printed no " + ", ".join(missing))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"
    try:
        # build and run
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", *sources()],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ResetError("iverilog failed:\n" + done.stderr[-2000:])
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ResetError("vvp failed:\n" + done.stderr[-2000:])

        # figures
        found = figures(done.stdout)
        if found["active_bits_before_reset"] == 0:
            raise ResetError("every output was 0 before the second reset, so that check tests nothing")
    except (OSError, ResetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in done.stdout.splitlines():
        if line.startswith(("check ", "before ")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
