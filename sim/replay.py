"""RTL replay of the word register on a transient's ck625, rxd and err, and latch readings from waveforms."""
import re
import subprocess

import numpy as np

from model import cursors
from sim import measure
from sim.corner import ROOT
from sim.decks import ERR_INDEX, RESET_RELEASE, UI
from sim.spice import SimulationError

# q read delay
Q_READ = 0.6 * UI


def events(setup, digital):
    """Edges of ck625, rxd and err at half supply, as the RTL replay reads them."""
    t = digital["time"]
    level = setup.vdd / 2
    changes = []
    for name in ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)]:
        for rising in (True, False):
            for at in measure.crossings(t, digital[name], level, rising):
                changes.append((int(round(at * 1e12)), name, int(rising)))
    changes.sort()
    state = {name: int(digital[name][0] > level) for name in ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)]}
    release = int(round((RESET_RELEASE + 2e-9) * 1e12))
    lines = []
    for at, name, value in changes:
        state[name] = value
        word = sum(state[f"rxd{bit}"] << bit for bit in range(16))
        lines.append(f"{at} {state['ck625']} {word:04x} {state['err']} {int(at >= release)}")
    path = setup.folder / "events.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replay(setup, path):
    """The final 1:2 and word register in RTL (Verilator) on the captured ck625, rxd and err."""
    build = setup.folder / "verilator"
    binary = build / "Vlane_word_tb"
    if not binary.exists():
        command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-UNUSEDSIGNAL", "-Wno-ZERODLY", "-j", "1",
                   f"-DERR_INDEX={ERR_INDEX}", "--top-module", "lane_word_tb", "-Mdir", str(build),
                   str(ROOT / "rtl/rx_word.sv"), str(ROOT / "tb/lane_word_tb.sv")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not binary.exists():
            raise SimulationError("verilator failed: " + done.stdout[-400:] + done.stderr[-400:])
    done = subprocess.run([str(binary), f"+events={path}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError("the RTL replay failed: " + done.stdout[-400:] + done.stderr[-400:])
    words = [(int(at) * 1e-12, int(value, 16), int(flag))
             for at, value, flag in re.findall(r"(?m)^word (\d+) ([0-9a-f]{8}) ([01])$", done.stdout)]
    if not words:
        raise SimulationError("the RTL replay loaded no word")
    return words


def read_decisions(time, q, edges):
    """Each clock crossing's decision, read from q in the slave's hold phase."""
    return (measure.sample(time, q, edges + Q_READ) > 0).astype(int)


def through_aperture(time, value, instants, width):
    """The waveform as a latch with the model's aperture (centred on each instant) sees it."""
    u, window = cursors.aperture(0.25e-12, width)
    return np.array([np.dot(measure.sample(time, value, instant + u), window) for instant in instants])
