#!/usr/bin/env python3
"""Known answers for the mismatch bench's measurements."""
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "bench"))
import offset  # noqa: E402
from measure import MeasureError  # noqa: E402
from offset import Bracket, TrimLoop  # noqa: E402

PARAMETERS = {"DITHER": 8, "LIMIT": 127, "END_STOP": 1}


class Latch:
    """A latch whose threshold (V) is its offset plus the trim's shift, lowered by memory/2 after a one
    and raised by it after a zero. With settling, the first decision after a code change still sees
    the old code, as the trim DAC does."""

    def __init__(self, offset, memory=0.0, up=1.6e-3, down=1.6e-3, settling=False, inverted=False):
        self.offset, self.memory, self.up, self.down = offset, memory, up, down
        self.settling, self.inverted = settling, inverted
        self.previous, self.code = 0, 0

    def trim(self, code):
        return code * (self.up if code > 0 else self.down)

    def decide(self, level, code):
        seen = self.code if self.settling else code
        self.code = code
        threshold = self.offset + self.trim(seen) + (-self.memory / 2 if self.previous else self.memory / 2)
        self.previous = int((level > threshold) != self.inverted)
        return self.previous


def drive(generator, latch):
    """Run a measurement generator against a latch; its return value."""
    action = next(generator)
    while True:
        try:
            action = generator.send(latch.decide(*action))
        except StopIteration as stop:
            return stop.value


def raises(call, *args, says=""):
    try:
        call(*args)
    except MeasureError as error:
        assert says in str(error), error
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def close(value, expected, within):
    assert abs(value - expected) <= within, f"{value} against {expected}"


# ---- bisection ----

def measure_threshold(latch, code=0, reach=0.064):
    return drive(offset.threshold(code, {1: Bracket(-reach, reach), 0: Bracket(-reach, reach)}), latch)


def test_threshold_memory():
    # the edge after a one lies below the one after a zero, by the memory; the middle is the offset
    for true_offset, memory in ((7.3e-3, 18e-3), (-12.1e-3, 4e-3)):
        edges = measure_threshold(Latch(true_offset, memory))
        close(edges[1], true_offset - memory / 2, 0.5e-3)
        close(edges[0], true_offset + memory / 2, 0.5e-3)
        close(offset.middle(edges), true_offset, 0.5e-3)
    # a trim code moves both edges by its shift
    edges = measure_threshold(Latch(-5e-3, 10e-3, up=1.5e-3), code=20)
    close(offset.middle(edges), -5e-3 + 30e-3, 0.5e-3)


def test_threshold_failures():
    # an edge outside the bracket: no decision change where one must be
    raises(measure_threshold, Latch(0.075), says="lies above")
    raises(measure_threshold, Latch(-0.075), says="lies below")
    # a latch that decides one below its threshold never takes the state that a hold asks for
    raises(measure_threshold, Latch(2e-3, inverted=True), says="did not put the latch")
    raises(Bracket, 0.01, -0.01)


# ---- the logic's search ----

def searched(latch, window=None):
    loop = TrimLoop(PARAMETERS["DITHER"], PARAMETERS["LIMIT"], PARAMETERS["END_STOP"])
    loop.replayed = drive(offset.search(loop, window), latch)
    return loop


def test_search_known():
    # threshold 10 mV + 1.6 mV a code: ones below code -6.25, so the search walks down seven codes and
    # dithers between -7 and -6 until the eighth reversal, at update 15, which lands on -7
    loop = searched(Latch(10e-3))
    assert (loop.code, loop.updates, loop.end, loop.timeout) == (-7, 15, "dither", False)
    loop = searched(Latch(-10e-3))
    assert (loop.code, loop.updates, loop.end, loop.timeout) == (7, 15, "dither", False)
    # the first decision after each step is left out, so a DAC that settles late changes nothing
    loop = searched(Latch(10e-3, settling=True))
    assert (loop.code, loop.updates, loop.end) == (-7, 15, "dither")


def test_search_end_stop():
    # 60 mV is beyond the trim's reach: 31 steps down, and the 32nd pushes against the stop
    loop = searched(Latch(60e-3))
    assert (loop.code, loop.updates, loop.end, loop.timeout) == (-31, 32, "stop", True)
    loop = searched(Latch(-60e-3))
    assert (loop.code, loop.updates, loop.end, loop.timeout) == (31, 32, "stop", True)


def test_search_memory_limit():
    # a memory of 60 mV: the latch holds its state across +-18.75 codes, so each reversal takes 38
    # updates and the search times out at the 127th
    loop = searched(Latch(0.0, memory=60e-3))
    assert (loop.updates, loop.end, loop.timeout) == (127, "limit", True)
    assert loop.reversals < 7
    # a memory of 8 mV about 3 mV: a latch at one gives it up at code 1, at zero at code -5; each
    # reversal steps off that code, six updates apart, and the eighth, at update 48, leaves code 0
    loop = searched(Latch(3e-3, memory=8e-3))
    assert (loop.code, loop.updates, loop.end) == (0, 48, "dither")


def test_search_replay():
    # a deterministic latch's search ends alike whether every update is simulated or its period is
    # replayed, and the long searches are mostly replayed
    for latch in ((10e-3, 0.0), (-10e-3, 0.0), (3e-3, 8e-3), (-4e-3, 20e-3), (0.0, 60e-3), (60e-3, 0.0)):
        literal, replayed = searched(Latch(*latch)), searched(Latch(*latch), window=3)
        assert (literal.code, literal.updates, literal.end) == (replayed.code, replayed.updates, replayed.end), latch
        assert literal.replayed == 0
    assert searched(Latch(3e-3, 8e-3), window=3).replayed > 30
    assert searched(Latch(0.0, 60e-3), window=3).replayed > 20
    # no period before the window has been seen twice
    assert searched(Latch(60e-3), window=3).replayed == 0


def test_period():
    entry = lambda code, decision: ((code, decision == 0, True), 1 - decision, decision)
    steps = ((0, 1), (1, 1), (2, 0), (1, 0), (0, 1), (1, 1), (2, 0), (1, 0))
    history = [entry(code, decision) for code, decision in steps]
    assert offset.period(history, (0, False, True), 3) == 4
    assert offset.period(history, (0, False, True), 4) == 4
    # the state now must match too, and the window must fit twice
    assert offset.period(history, (2, False, True), 3) is None
    assert offset.period(history, (0, False, True), 5) is None
    history[5] = entry(1, 0)
    assert offset.period(history, (0, False, True), 3) is None


def run_rtl(totals):
    """code, done and timeout after each update, from rtl/code_loop.sv in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        stimulus = Path(folder) / "totals.txt"
        stimulus.write_text("".join(f"{total}\n" for total in totals))
        binary = Path(folder) / "code_loop_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "code_loop_tb", str(ROOT / "rtl/code_loop.sv"),
                        str(Path(__file__).parent / "code_loop_tb.sv")], check=True, capture_output=True)
        done = subprocess.run(["vvp", "-n", str(binary), f"+totals={stimulus}"], check=True, capture_output=True,
                              text=True)
    return [tuple(int(word) for word in row) for row in re.findall(r"(?m)^(-?\d+) ([01]) ([01])$", done.stdout)]


def run_model(totals):
    loop = TrimLoop(**{"dither": 8, "limit": 127, "end_stop": 1})
    rows = []
    for total in totals:
        loop.update(total)
        rows.append((loop.code, int(loop.done), int(loop.timeout)))
    return rows


def test_trim_loop_against_rtl():
    generator = random.Random(7)
    cases = {
        "random": [generator.choice((-3, -1, 0, 0, 1, 2)) for _ in range(300)],
        "up to the stop": [1] * 40,
        "down to the stop": [-1] * 40,
        "no step": [0] * 130,
        "dither": [1, -1] * 12,
        "long bounces": ([1] * 20 + [-1] * 20) * 5,
    }
    assert offset.rtl_parameters() == {"DITHER": 8, "LIMIT": 127, "END_STOP": 1, "HOLD_WORDS": 8, "TRIM_SAMPLES": 16}
    for name, totals in cases.items():
        rtl, model = run_rtl(totals), run_model(totals)
        assert len(rtl) == len(totals), f"{name}: the RTL printed {len(rtl)} updates of {len(totals)}"
        mismatch = next((k for k, (a, b) in enumerate(zip(rtl, model)) if a != b), None)
        assert mismatch is None, f"{name}, update {mismatch + 1}: RTL {rtl[mismatch]}, bench {model[mismatch]}"
    # each ending is exercised
    assert run_model([1] * 40)[-1] == (31, 1, 1) and run_model([0] * 130)[126] == (0, 1, 1)
    assert run_model([1, -1] * 12)[8] == (1, 1, 0)


def test_rtl_parameters_missing():
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        (root / "rtl").mkdir()
        for name in ("code_loop.sv", "rx_logic.sv", "rx_sequencer.sv"):
            (root / "rtl" / name).write_text((ROOT / "rtl" / name).read_text())
        loop = (root / "rtl/code_loop.sv").read_text()
        (root / "rtl/code_loop.sv").write_text(loop.replace("parameter int DITHER       = 8,", ""))
        raises(offset.rtl_parameters, root, says="DITHER")
        (root / "rtl/code_loop.sv").write_text(loop)
        top = (root / "rtl/rx_logic.sv").read_text()
        (root / "rtl/rx_logic.sv").write_text(top.replace("code_loop #(.SUM_WIDTH(6)) trim_e_loop",
                                                          "code_loop #(.SUM_WIDTH(6), .DITHER(4)) trim_e_loop"))
        raises(offset.rtl_parameters, root, says="trim_e_loop overrides DITHER")


# ---- a latch's whole programme and the figures ----

def test_programme():
    latch = Latch(9e-3, memory=12e-3, up=1.7e-3, down=1.5e-3)
    record, unit = {"kind": "d"}, {}
    drive(offset.programme(record, PARAMETERS, unit), latch)
    assert unit == {"data_parked": True}
    close(offset.middle(record[0]), 9e-3, 0.5e-3)
    close(offset.middle(record[31]) - offset.middle(record[0]), 31 * 1.7e-3, 1e-3)
    close(offset.middle(record[0]) - offset.middle(record[-31]), 31 * 1.5e-3, 1e-3)
    # the trimmed threshold is the one at the code that the search reached
    assert record["code"] == searched(Latch(9e-3, memory=12e-3, up=1.7e-3, down=1.5e-3)).code
    close(offset.middle(record["trimmed"]), 9e-3 + latch.trim(record["code"]), 0.5e-3)


def test_error_latch_waits():
    # the error latch measures its untrimmed and full-scale thresholds, then waits at code 0 until its
    # data latch has finished, and only then searches
    latch, unit, record = Latch(-6e-3, memory=10e-3), {}, {"kind": "e"}
    steps = offset.programme(record, PARAMETERS, unit)
    action = next(steps)
    for _ in range(300):
        action = steps.send(latch.decide(*action))
    assert action == (0.0, 0) and 0 in record and -31 in record and "code" not in record
    unit["data_parked"] = True
    while True:
        try:
            action = steps.send(latch.decide(*action))
        except StopIteration:
            break
    assert record["code"] == searched(Latch(-6e-3, memory=10e-3)).code and "trimmed" in record
    assert unit == {"data_parked": True}


def record(untrimmed, trimmed=0.0, up=48.0, down=48.0, memory=10.0, end="dither"):
    """A latch's record from thresholds in mV."""
    edges = lambda middle_mv: {1: (middle_mv - memory / 2) * 1e-3, 0: (middle_mv + memory / 2) * 1e-3}
    return {"code": 3, "updates": 40, "end": end, 0: edges(untrimmed), 31: edges(untrimmed + up),
            -31: edges(untrimmed - down), "trimmed": edges(trimmed)}


def test_summary():
    records = {("d", 0): record(1.0, trimmed=2.0, up=50.0, down=44.0), ("d", 1): record(3.0, trimmed=-9.0),
               ("e", 0): record(5.0, trimmed=4.0, up=41.0, down=47.0, end="stop"), ("e", 1): record(7.0, trimmed=1.0),
               ("e", 2): record(4.0, end="limit")}
    figures, rows = offset.summary(records)
    close(figures["sigma_mv"], np.std([1, 3, 5, 7, 4], ddof=1), 1e-9)
    close(figures["sigma_data_mv"], np.sqrt(2), 1e-9)
    close(figures["sigma_error_mv"], np.std([5, 7, 4], ddof=1), 1e-9)
    close(figures["mean_mv"], 4.0, 1e-9)
    close(figures["trimmed_mv"], 9.0, 1e-9)
    close(figures["trim_span_mv"], 41.0, 1e-9)
    close(figures["memory_mean_mv"], 10.0, 1e-9)
    assert (figures["samples"], figures["end_stops"], figures["limit_timeouts"]) == (2, 1, 1)
    # the worst of unequal values in the other order
    records[("d", 1)], records[("e", 1)] = record(3.0, trimmed=1.0), record(7.0, trimmed=-9.5)
    records[("d", 0)], records[("e", 0)] = record(1.0, up=41.0, down=47.0), record(5.0, up=50.0, down=44.0)
    figures, _ = offset.summary(records)
    close(figures["trimmed_mv"], 9.5, 1e-9)
    close(figures["trim_span_mv"], 41.0, 1e-9)
    # a latch without its trimmed threshold, or a kind with one latch
    broken = dict(records)
    del broken[("d", 1)]["trimmed"]
    raises(offset.summary, broken, says="trimmed")
    raises(offset.summary, {("d", 0): record(1.0), ("e", 0): record(2.0), ("e", 1): record(3.0)}, says="too few")
    raises(offset.summary, {})


def test_histogram():
    assert offset.histogram([-50, -12, 0, 3, 41]) == "1 0 0 0 0 1 0 0 2 0 0 0 0 0 0 1"


# ---- the deck ----

READOUT = """v(xffd0.sump,xffd0.sumn)[last] = 2.6e-01
v(qd0p,qd0n)[last] = 2.4e-01
v(xffe0.sump,xffe0.sumn)[last] = -3.0e-02
v(qe0p,qe0n)[last] = 2.0e-01
v(xffd1.sump,xffd1.sumn)[last] = -2.5e-01
v(qd1p,qd1n)[last] = 1.9e-01
"""


def test_read_decisions():
    names = [("d", 0), ("e", 0), ("d", 1)]
    decisions, unresolved, lagging = offset.read_decisions(READOUT, names)
    assert decisions == {("d", 0): 1, ("e", 0): 0, ("d", 1): 0}
    assert (unresolved, lagging) == (1, 1)
    raises(offset.read_decisions, READOUT, names + [("e", 1)], says="no readout")
    raises(offset.read_decisions, READOUT.replace("= -2.5e-01", "= nan"), names, says="no readout")
    raises(offset.read_decisions, "", names)


def test_unit_wiring():
    lines = {line.split()[0]: line.split() for line in offset.unit_lines(3)}
    data, error = lines["xffd3"], lines["xffe3"]
    pins = "dp dn ckp ckn qp qn fbp fbn tapp tapn thrp thrn trimp trimn vbn vdd vss".split()
    data, error = dict(zip(pins, data[1:])), dict(zip(pins, error[1:]))
    # data: fb its own q, threshold on its trim nets; error: fb the data q, a threshold DAC of its own
    assert (data["fbp"], data["fbn"], data["thrp"], data["thrn"]) == ("qd3p", "qd3n", "trimd3p", "trimd3n")
    assert (error["fbp"], error["fbn"], error["thrp"], error["thrn"]) == ("qd3p", "qd3n", "thr3p", "thr3n")
    assert (data["ckp"], error["ckp"]) == ("ck3p", "ck3p") and data["dp"] != error["dp"]
    assert lines["xthr3"][1:9] == ["0"] * 6 + ["thr3p", "thr3n"]
    assert lines["xthr3"][-3:] == ["rx_idac", "unit=5", "lower=8"]
    # each trim DAC takes its bits b5 (the sign) first, as rx_idac's pins, each from a source of its own
    assert lines["xtrimd3"][1:7] == [f"bd3_{bit}" for bit in range(5, -1, -1)]
    assert lines["xtrimd3"][7:9] == ["trimd3p", "trimd3n"] and lines["xtrime3"][7:9] == ["trime3p", "trime3n"]
    assert all(f"Vbe3_{bit}" in lines for bit in range(6))


if __name__ == "__main__":
    tests = [(name, test) for name, test in sorted(globals().items()) if name.startswith("test_")]
    for name, test in tests:
        test()
    print(f"tests/cases/offset: {len(tests)} passed")
