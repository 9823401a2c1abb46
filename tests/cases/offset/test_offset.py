#!/usr/bin/env python3
"""Known answers for the mismatch bench's measurements."""
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]
import offset  # noqa: E402
from sim import offset_circuit, trim_replay  # noqa: E402
from sim.measure import MeasureError  # noqa: E402
from sim.trim_replay import Edge, TrimSearch  # noqa: E402


class Latch:
    """A latch whose threshold (V) is its offset plus the trim's shift, lowered by memory/2 after a one
    and raised by it after a zero. With settling, the first decision after a code change still sees
    the old code, as the trim DAC does."""

    def __init__(self, offset, memory=0.0, up=1.6e-3, down=1.6e-3, settling=False, inverted=False):
        self.offset, self.memory, self.up, self.down = offset, memory, up, down
        self.settling, self.inverted = settling, inverted
        self.previous, self.code = 0, 0
        self.decisions = 0

    def trim(self, code):
        return code * (self.up if code > 0 else self.down)

    def decide(self, level, code):
        seen = self.code if self.settling else code
        self.code = code
        self.decisions += 1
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

def bisect(latch, low, high, state=1):
    """One edge of a latch at code 0, each probe after a hold 100 mV past it."""
    edge = Edge(low, high)
    probes = 0
    while (level := edge.probe()) is not None:
        latch.decide(0.1 if state else -0.1, 0)
        edge.record(level, latch.decide(level, 0))
        probes += 1
    return edge.edge(), probes


def test_edge_inside():
    # 7 probes take 128 mV to 1 mV; the edge after a one is the offset less half the memory
    value, probes = bisect(Latch(7.3e-3, 18e-3), -0.064, 0.064)
    close(value, 7.3e-3 - 9e-3, 0.5e-3)
    assert probes == 7
    value, probes = bisect(Latch(-12.1e-3, 4e-3), -0.064, 0.064, state=0)
    close(value, -12.1e-3 + 2e-3, 0.5e-3)
    assert probes == 7


def test_edge_outside():
    # an edge past the bracket's top: the top is probed, and the bracket moves up at twice its width
    value, probes = bisect(Latch(0.0203), 0.0, 0.008)
    close(value, 0.0203, 0.5e-3)
    assert probes == 3 + 1 + 4
    value, _ = bisect(Latch(-0.0303), 0.0, 0.008)
    close(value, -0.0303, 0.5e-3)
    # an edge within the resolution of an end: that end is probed once more
    value, probes = bisect(Latch(0.0079), 0.0, 0.008)
    close(value, 0.0079, 0.5e-3)
    assert probes == 4


def test_edge_failures():
    # no decision change up to the level limit, or a bracket that cannot be bisected
    raises(bisect, Latch(0.5), 0.0, 0.008, says="lies above")
    raises(bisect, Latch(-0.5), 0.0, 0.008, says="lies below")
    raises(Edge, 0.01, -0.01)
    raises(Edge, 0.0, 0.0005)


def measure_threshold(latch, code=0):
    reach = trim_replay.MEMORY_REACH
    return drive(trim_replay.threshold(code, Edge(-0.064, 0.064), lambda low: Edge(low, low + reach), reach), latch)


def test_threshold_memory():
    # the edge after a one lies below the one after a zero, by the memory; the middle is the offset
    for true_offset, memory in ((7.3e-3, 18e-3), (-12.1e-3, 4e-3), (20e-3, 40e-3)):
        edges = measure_threshold(Latch(true_offset, memory))
        close(edges[1], true_offset - memory / 2, 0.5e-3)
        close(edges[0], true_offset + memory / 2, 0.5e-3)
        close(trim_replay.middle(edges), true_offset, 0.5e-3)
    # a trim code moves both edges by its shift
    edges = measure_threshold(Latch(-5e-3, 10e-3, up=1.5e-3), code=20)
    close(trim_replay.middle(edges), -5e-3 + 30e-3, 0.5e-3)


def test_threshold_predicted():
    # brackets about a predicted threshold and memory; where the threshold or the memory at the code is
    # off the prediction by more than its bracket, the edges are still found
    base, memory = 6e-3, 20e-3
    for gain, memory_at_code, shift in ((1.6e-3, 20e-3, 49.6e-3), (1.6e-3, 20e-3, 30e-3), (2.2e-3, 12e-3, 49.6e-3),
                                        (1.6e-3, 29e-3, 49.6e-3), (1.3e-3, 16e-3, 49.6e-3)):
        latch = Latch(base, memory_at_code, up=gain)
        edges = drive(trim_replay.threshold(31, *trim_replay.predicted(base + shift, memory, 12e-3)), latch)
        close(edges[1], base + 31 * gain - memory_at_code / 2, 0.5e-3)
        close(edges[0], base + 31 * gain + memory_at_code / 2, 0.5e-3)
        close(trim_replay.memory(edges), memory_at_code, 1e-3)
    # a good prediction takes 5 probes for the first edge and 3 for the second, each after a hold
    latch = Latch(base, memory)
    drive(trim_replay.threshold(31, *trim_replay.predicted(base + 49.6e-3, memory, 12e-3)), latch)
    assert latch.decisions == 2 * (5 + 3)
    # a memory given as a range: 14-20 mV give or take 4, 5 probes for the second edge
    for memory_at_code in (14.5e-3, 18e-3, 23e-3):
        latch = Latch(base, memory_at_code)
        predicted = trim_replay.predicted(base + 49.6e-3, memory, 12e-3, 4e-3, 14e-3)
        edges = drive(trim_replay.threshold(31, *predicted), latch)
        close(trim_replay.memory(edges), memory_at_code, 1e-3)
        assert latch.decisions == 2 * (5 + 4)


def test_threshold_failures():
    # a latch far outside: its hold fails, or its edge runs past the level limit
    raises(measure_threshold, Latch(0.3), says="did not put the latch in state 1")
    raises(measure_threshold, Latch(-0.3), says="lies below")
    # a latch that decides one below its threshold never takes the state that a hold asks for
    raises(measure_threshold, Latch(2e-3, inverted=True), says="did not put the latch")


# ---- the logic's search ----

def searched(latch):
    trim = TrimSearch()
    drive(trim_replay.search(trim, 0), latch)
    return trim


def test_search_known():
    # 10 mV with 1.6 mV a code: zero input decides one below code -6.25 whatever the state, so both
    # edges are taken at -6.5 and the code ends at floor((-7 - 7 + 2) / 2) = -6; -10 mV ends at
    # floor((6 + 6 + 2) / 2) = 7, zero at 0
    for true_offset, code in ((10e-3, -6), (-10e-3, 7), (0.0, 0)):
        trim = searched(Latch(true_offset))
        assert (trim.code, trim.end, trim.timeout) == (code, "centre", False), true_offset
        assert 3 + 4 * 10 <= trim.steps <= 3 + 4 * 12


def test_search_memory():
    # with memory the two edges lie a band apart, and the search ends within a code of the centre
    for true_offset, memory in ((3e-3, 8e-3), (-9e-3, 30e-3), (17e-3, 36e-3), (-25e-3, 20e-3)):
        centre = -true_offset / 1.6e-3
        trim = searched(Latch(true_offset, memory))
        assert trim.end == "centre" and not trim.timeout
        assert abs(trim.code - centre) <= 1, (true_offset, memory, trim.code)
    # the lower edge of 3 mV with 8 mV of memory: ones below code -4.4 after zeros, below 0.6 after ones
    trim = searched(Latch(3e-3, 8e-3))
    assert (trim.lower_edge, trim.low, trim.code) == (-5, 0, -2)
    # a DAC that settles a decision late changes nothing: its first decision at a code is left out
    for true_offset, memory in ((10e-3, 0.0), (-9e-3, 30e-3)):
        assert searched(Latch(true_offset, memory, settling=True)).code == searched(Latch(true_offset, memory)).code


def test_search_stops():
    # 60 mV is beyond the trim's reach of 49.6 mV: -31 leaves the latch at zero, so the second check
    # stops there with the flag; -60 mV stops at the first, at +31
    trim = searched(Latch(60e-3))
    assert (trim.code, trim.end, trim.timeout, trim.steps) == (-31, "stop", True, 2)
    trim = searched(Latch(-60e-3))
    assert (trim.code, trim.end, trim.timeout, trim.steps) == (31, "stop", True, 1)
    # within reach, but a band so wide that -31 does not turn a zero into a one
    trim = searched(Latch(40e-3, 30e-3))
    assert (trim.code, trim.end, trim.timeout) == (-31, "stop", True)
    # the decisions simulated: two for a probe's trial (the first, before the DAC settles, left out), one
    # for a far end that the latch takes at once or a step whose code stays: 3 checks, the set step after
    # them at the same code, 12 probes of two trials and the 23 set steps between the trials
    latch = Latch(0.0)
    trim = searched(latch)
    assert latch.decisions == 3 + 1 + 2 * 24 + 23
    assert trim.steps == 3 + 4 * 12


class Recorder(Latch):
    """A latch that keeps every decision it was asked for, with its code."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.log = []

    def decide(self, level, code):
        decision = super().decide(level, code)
        self.log.append((code, decision))
        return decision


def test_search_far_ends():
    # a DAC a decision late: a far end whose first decision still sees the probe before it, and so misses
    # the state wanted, is decided again; a far end taken at once is not
    settled, late = Recorder(-9e-3, 30e-3), Recorder(-9e-3, 30e-3, settling=True)
    assert searched(settled).code == searched(late).code
    wanted = lambda code: int(code == -31)
    missed = lambda log: [(a, b) for a, b in zip(log, log[1:]) if a[0] == b[0] in (31, -31) and a[1] != wanted(a[0])]
    assert missed(settled.log) == [] and len(missed(late.log)) == len(late.log) - len(settled.log) > 0
    # and the decision after each miss takes the state (a stop otherwise)
    assert all(second[1] == wanted(second[0]) for _, second in missed(late.log))
    # a stop is read only from the second decision at that end: 60 mV leaves the latch at zero at -31
    late = Recorder(60e-3, settling=True)
    trim = searched(late)
    assert (trim.code, trim.end) == (-31, "stop") and late.log[-2:] == [(-31, 0), (-31, 0)]


def run_rtl(totals):
    """code, done and timeout after each step, from rtl/trim_search.sv in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        stimulus = Path(folder) / "totals.txt"
        stimulus.write_text("".join(f"{total}\n" for total in totals))
        binary = Path(folder) / "trim_search_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "trim_search_tb", str(ROOT / "rtl/trim_search.sv"),
                        str(Path(__file__).parent / "trim_search_tb.sv")], check=True, capture_output=True)
        done = subprocess.run(["vvp", "-n", str(binary), f"+totals={stimulus}"], check=True, capture_output=True,
                              text=True)
    return [tuple(int(word) for word in row) for row in re.findall(r"(?m)^(-?\d+) ([01]) ([01])$", done.stdout)]


def run_model(totals):
    trim = TrimSearch()
    rows = []
    for total in totals:
        trim.step(total)
        rows.append((trim.code, int(trim.done), int(trim.timeout)))
    return rows


def latch_totals(latch, flips=()):
    """The totals a latch gives the search, one a step, its decision as +-16 words' worth. At the steps
    numbered in `flips` a noise event flips the latch, and its memory keeps the new state."""
    trim, totals = TrimSearch(), []
    while not trim.done:
        decision = latch.decide(0.0, trim.code)
        if len(totals) in flips:
            decision = latch.previous = 1 - decision
        total = 256 if decision else -256
        totals.append(total)
        trim.step(total)
    return totals


def replayed(totals):
    trim = TrimSearch()
    for total in totals:
        trim.step(total)
    return trim


def staying_probes(totals):
    """The steps at which a probe's trial kept the latch in the state its set step gave it, with the
    search's phase."""
    trim, found = TrimSearch(), []
    for index, total in enumerate(totals):
        if trim.probing and (total > 0) == (trim.phase == "upper"):
            found.append((index, trim.phase))
        trim.step(total)
    return found


def test_search_noise_event():
    # one noise event that flips a latch in either trial of a probe moves no edge and leaves the code
    # where the search ends without it; the same event in both trials of the probe does move the edge
    for true_offset, memory in ((3e-3, 8e-3), (-9e-3, 30e-3), (17e-3, 36e-3), (0.0, 0.0)):
        clean = latch_totals(Latch(true_offset, memory))
        outcome = lambda trim: (trim.lower_edge, trim.low, trim.code, trim.end)
        expected = outcome(replayed(clean))
        staying = staying_probes(clean)
        assert {phase for _, phase in staying} == {"lower", "upper"}
        for index, _ in staying:
            noisy = latch_totals(Latch(true_offset, memory), flips={index})
            assert noisy != clean and outcome(replayed(noisy)) == expected, (true_offset, memory, index)
        # the last staying probe of the lower edge in both its trials: that edge moves up
        last = max(index for index, phase in staying if phase == "lower")
        assert (last - 2, "lower") in staying
        trim = replayed(latch_totals(Latch(true_offset, memory), flips={last - 2, last}))
        assert trim.lower_edge > expected[0], (true_offset, memory)


def test_trim_search_against_rtl():
    generator = random.Random(7)
    checks = [-1, 1, -1]
    cases = {
        "random": checks + [generator.choice((-256, -3, -1, 0, 1, 2, 256)) for _ in range(40)],
        "ones after the checks": checks + [1] * 30,
        "zeros after the checks": checks + [-1] * 30,
        "a zero sum decides zero": checks + [0] * 30,
        "alternating": checks + [-1, 1] * 15,
        "stop at +31": [5] * 4,
        "stop at -31": [-5, -5, -5],
        "stop at the third check": [-1, 1, 1, 1],
        "stop in the lower bisection": checks + [-1, 1, 1],
        "stop at the second trial's set step": checks + [-1, 1, -1, 1, 1],
        "stop in the upper bisection": checks + [-1, 1, -1, 1] * 6 + [-1] + [1, 1],
        "lower: only the first trial leaves": checks + [-1, 1, -1, -1] * 6 + [1, -1, 1, -1] * 6,
        "lower: only the second trial leaves": checks + [-1, -1, -1, 1] * 6 + [1, 1, 1, -1] * 6,
        "upper: only one trial leaves": checks + [-1, 1, -1, 1] * 6 + [1, -1, 1, 1, 1, 1, 1, -1] * 3,
        "latch with memory": latch_totals(Latch(-9e-3, 30e-3)),
        "latch near the top": latch_totals(Latch(-38e-3, 20e-3)),
        "a noise event in one trial": latch_totals(Latch(-9e-3, 30e-3), flips={6}),
        "a noise event in both trials": latch_totals(Latch(-9e-3, 30e-3), flips={4, 6}),
    }
    for name, totals in cases.items():
        rtl, model = run_rtl(totals), run_model(totals)
        assert len(rtl) == len(totals), f"{name}: the RTL printed {len(rtl)} steps of {len(totals)}"
        mismatch = next((k for k, (a, b) in enumerate(zip(rtl, model)) if a != b), None)
        assert mismatch is None, f"{name}, step {mismatch + 1}: RTL {rtl[mismatch]}, bench {model[mismatch]}"
    # each ending is exercised: a one at the set step after the checks stops at +31, a latch ends at its
    # centre on its last step
    assert run_model(cases["stop at +31"])[0] == (31, 1, 1)
    assert run_model(cases["stop at -31"])[1] == (-31, 1, 1)
    assert run_model(cases["ones after the checks"])[3] == (31, 1, 1)
    assert run_model(cases["stop in the upper bisection"])[-1] == (-31, 1, 1)
    rows = run_model(cases["latch with memory"])
    assert rows[-1] == (6, 1, 0) and rows[-2][1] == 0 and len(rows) == len(cases["latch with memory"])
    assert len(rows) == 3 + 4 * 12
    # trials that disagree count as staying: the first probe at code 0 moves high down to 0 and the next
    # probe goes to -16, where two leaving trials would move low up and send it to 15
    assert run_model(cases["lower: only the first trial leaves"])[7][0] == -16
    assert run_model(cases["lower: only the second trial leaves"])[7][0] == -16
    assert run_model(checks + [-1, 1, -1, 1] * 2)[7][0] == 15
    assert run_model(cases["stop at the second trial's set step"])[-1] == (31, 1, 1)
    assert run_model(cases["a noise event in one trial"])[-1] == (6, 1, 0)
    assert run_model(cases["a noise event in both trials"])[-1] != (6, 1, 0)


def test_rtl_bench_missing_input():
    # the testbench refuses to run without its input
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "trim_search_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "trim_search_tb", str(ROOT / "rtl/trim_search.sv"),
                        str(Path(__file__).parent / "trim_search_tb.sv")], check=True, capture_output=True)
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        assert done.returncode != 0 or "no +totals file" in done.stdout + done.stderr


# ---- a latch's whole programme and the figures ----

def parked_q(state):
    """A q parked in a state, as q_wave gives it: means 0.68 and 0.44 V, one harmonic each."""
    high, low = (0.68, [0.005j]), (0.44, [0.01 + 0j])
    return {"p": high, "n": low} if state else {"p": low, "n": high}


def run_unit(data, error, fb_shift=0.0):
    """Both latches of a unit through their programmes, a cycle at a time, as run_deck runs them: the
    data latch's parked masters go to the unit until they have settled, then its q; the error latch's
    threshold moves by fb_shift once its fb is held at a q parked at zero."""
    records = {"d": {"kind": "d"}, "e": {"kind": "e"}}
    unit = {}
    latches = {"d": data, "e": error}
    programmes = {kind: trim_replay.programme(records[kind], unit) for kind in "de"}
    actions = {kind: next(steps) for kind, steps in programmes.items()}
    cycles, marks, held = 0, {}, None
    while programmes:
        cycles += 1
        decisions = {kind: latches[kind].decide(*actions[kind]) for kind in programmes}
        if "parked" in unit and "q" not in unit:
            unit["parked"].append(0.2 if decisions["d"] else -0.2)
            if offset.settled(unit["parked"]):
                unit["q"] = parked_q(decisions["d"])
                marks["parked"] = cycles
        for kind in list(programmes):
            try:
                actions[kind] = programmes[kind].send(decisions[kind])
            except StopIteration:
                del programmes[kind]
            for key in ("code", "trimmed", 0):
                if key in records[kind] and (kind, key) not in marks:
                    marks[kind, key] = cycles
        if "hold" in unit and held is None:
            held = int(unit["hold"]["p"][0] > unit["hold"]["n"][0])
            error.offset += 0.0 if held else fb_shift
            marks["held"] = cycles
    return records, marks, held


def test_programme():
    data, error = Latch(9e-3, memory=22e-3, up=1.9e-3, down=1.7e-3), Latch(-6e-3, memory=18e-3, up=1.5e-3, down=1.6e-3)
    records, marks, held = run_unit(data, error)
    for kind, latch, true_offset in (("d", data, 9e-3), ("e", error, -6e-3)):
        record = records[kind]
        close(trim_replay.middle(record[0]), true_offset, 0.5e-3)
        close(record[0][0] - record[0][1], latch.memory, 1e-3)
        close(trim_replay.middle(record[31]) - trim_replay.middle(record[0]), 31 * latch.up, 1e-3)
        close(trim_replay.middle(record[0]) - trim_replay.middle(record[-31]), 31 * latch.down, 1e-3)
        # the trimmed threshold is the one at the code that the search reached
        assert record["code"] == searched(Latch(true_offset, latch.memory, latch.up, latch.down)).code
        close(trim_replay.middle(record["trimmed"]), true_offset + latch.trim(record["code"]), 0.5e-3)
    # the data latch searches first and parks for 3 cycles; the error latch's fb is held at its q before
    # the error latch searches, which is as soon as its full-scale thresholds are done and the data latch
    # has parked (the data latch's search outlasts them)
    assert marks["d", "code"] < marks["parked"] == marks["d", "code"] + 3 < marks["d", 0]
    assert marks["parked"] == marks["held"] and marks["e", 0] < marks["held"] < marks["e", "code"] <= marks["held"] + 75
    assert abs(marks["e", "trimmed"] - marks["d", "trimmed"]) < 15


def test_programme_parked_state():
    # an error latch whose threshold moves by 5 mV with its data latch's q parked at zero: its untrimmed
    # threshold is taken with the q held at one, its search and trimmed threshold at the parked state
    states = set()
    for data_offset in (9e-3, -7.3e-3, 0.0, 2.2e-3, 4e-3, -3e-3):
        data, error = Latch(data_offset, memory=22e-3), Latch(-6e-3, memory=18e-3)
        records, _, held = run_unit(data, error, fb_shift=5e-3)
        # the state that the data latch's search left it in, which it holds at its code with zero input
        alone = Latch(data_offset, memory=22e-3)
        searched(alone)
        assert held == alone.previous
        states.add(held)
        shifted = -6e-3 + (0.0 if held else 5e-3)
        close(trim_replay.middle(records["e"][0]), -6e-3, 0.5e-3)
        assert records["e"]["code"] == searched(Latch(shifted, 18e-3)).code
        close(trim_replay.middle(records["e"]["trimmed"]), shifted + 1.6e-3 * records["e"]["code"], 0.5e-3)
    assert states == {0, 1}


def test_settled():
    # at least three cycles, the last two of one sign and within 5 mV of each other, within the limit
    assert not offset.settled([0.2, 0.2]) and offset.settled([-0.122, -0.122, -0.122])
    assert not offset.settled([0.107, 0.185, 0.199]) and offset.settled([0.107, 0.185, 0.199, 0.202])
    assert offset.settled([0.1, -0.05, -0.051]) and not offset.settled([0.1, 0.002, -0.002])
    assert not offset.settled([0.2, 0.1, 0.2]) and not offset.settled([-0.3, -0.2, -0.1])
    raises(offset.settled, [0.1, 0.2] * (offset.PARKED_LIMIT // 2) + [0.1], says="had not settled")


def test_from_search():
    # edges at codes -5 and 3 meet zero input at -4.5 and 3.5: the threshold is zero at -0.5, so at code
    # 2 it lies 2.5 codes above zero input, and at -4 3.5 below
    close(trim_replay.from_search(2, -5, 3, 2e-3), 5e-3, 1e-12)
    close(trim_replay.from_search(-4, -5, 3, 2e-3), -7e-3, 1e-12)
    close(trim_replay.from_search(0, 0, 0, 1.5e-3), -0.75e-3, 1e-12)
    raises(trim_replay.from_search, 0, 3, -5, 2e-3)
    raises(trim_replay.from_search, 0, -5, 3, -2e-3)


def test_programme_flagged():
    # a latch beyond the trim's reach stops with its flag and is still measured at the stop
    records, _, _ = run_unit(Latch(3e-3, 20e-3), Latch(62e-3, 20e-3))
    record = records["e"]
    assert (record["code"], record["end"]) == (-31, "stop")
    close(trim_replay.middle(record["trimmed"]), 62e-3 - 31 * 1.6e-3, 0.5e-3)


def record(untrimmed, trimmed=0.0, up=48.0, down=48.0, memory=10.0, end="centre"):
    """A latch's record from thresholds in mV."""
    edges = lambda middle_mv: {1: (middle_mv - memory / 2) * 1e-3, 0: (middle_mv + memory / 2) * 1e-3}
    return {"code": 3, "steps": 27, "end": end, 0: edges(untrimmed), 31: edges(untrimmed + up),
            -31: edges(untrimmed - down), "trimmed": edges(trimmed)}


def test_summary():
    records = {("d", 0): record(1.0, trimmed=2.0, up=50.0, down=44.0), ("d", 1): record(3.0, trimmed=-9.0, memory=30.0),
               ("e", 0): record(5.0, trimmed=4.0, up=41.0, down=47.0, end="stop"), ("e", 1): record(7.0, trimmed=1.0),
               ("e", 2): record(4.0)}
    figures, rows = trim_replay.summary(records)
    close(figures["sigma_mv"], np.std([1, 3, 5, 7, 4], ddof=1), 1e-9)
    close(figures["sigma_data_mv"], np.sqrt(2), 1e-9)
    close(figures["sigma_error_mv"], np.std([5, 7, 4], ddof=1), 1e-9)
    close(figures["mean_mv"], 4.0, 1e-9)
    close(figures["trimmed_mv"], 9.0, 1e-9)
    close(figures["trim_span_mv"], 41.0, 1e-9)
    close(figures["trim_span_data_mv"], 44.0, 1e-9)
    close(figures["trim_span_error_mv"], 41.0, 1e-9)
    close(figures["memory_mean_mv"], 14.0, 1e-9)
    close(figures["memory_max_mv"], 30.0, 1e-9)
    assert (figures["samples"], figures["end_stops"]) == (2, 1)
    # the worst of unequal values in the other order
    records[("d", 1)], records[("e", 1)] = record(3.0, trimmed=1.0), record(7.0, trimmed=-9.5, memory=30.0)
    records[("d", 0)], records[("e", 0)] = record(1.0, up=41.0, down=47.0), record(5.0, up=50.0, down=44.0)
    figures, _ = trim_replay.summary(records)
    close(figures["trimmed_mv"], 9.5, 1e-9)
    close(figures["trim_span_mv"], 41.0, 1e-9)
    close(figures["trim_span_data_mv"], 41.0, 1e-9)
    close(figures["memory_max_mv"], 30.0, 1e-9)
    # a latch without its trimmed threshold, a search that ended otherwise, or a kind with one latch
    broken = dict(records)
    del broken[("d", 1)]["trimmed"]
    raises(trim_replay.summary, broken, says="trimmed")
    raises(trim_replay.summary, {**records, ("d", 1): record(3.0, end="limit")}, says="ended with")
    raises(trim_replay.summary, {("d", 0): record(1.0), ("e", 0): record(2.0), ("e", 1): record(3.0)}, says="too few")
    raises(trim_replay.summary, {})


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
    decisions, masters, unresolved, lagging = offset.read_decisions(READOUT, names)
    assert decisions == {("d", 0): 1, ("e", 0): 0, ("d", 1): 0}
    assert masters == {("d", 0): 0.26, ("e", 0): -0.03, ("d", 1): -0.25}
    assert (unresolved, lagging) == (1, 1)
    raises(offset.read_decisions, READOUT, names + [("e", 1)], says="no readout")
    raises(offset.read_decisions, READOUT.replace("= -2.5e-01", "= nan"), names, says="no readout")
    raises(offset.read_decisions, "", names)


def test_unit_wiring():
    lines = {line.split()[0]: line.split() for line in offset_circuit.unit_lines(3)}
    data, error = lines["xffd3"], lines["xffe3"]
    pins = "dp dn ckp ckn qp qn fbp fbn tapp tapn thrp thrn trimp trimn vbn vdd vss".split()
    data, error = dict(zip(pins, data[1:])), dict(zip(pins, error[1:]))
    # data: fb its own q, threshold on its trim nets; error: fb held at the levels of a parked data q
    # behind the slave's load resistor, a threshold DAC of its own; the data q drives a load of its fb gates
    assert (data["fbp"], data["fbn"], data["thrp"], data["thrn"]) == ("qd3p", "qd3n", "trimd3p", "trimd3n")
    assert (error["fbp"], error["fbn"], error["thrp"], error["thrn"]) == ("fe3p", "fe3n", "thr3p", "thr3n")
    assert lines["Rfh3p"][1:] == ["fh3p", "fe3p", "{750*res_scale}"] and lines["Rfh3n"][1:3] == ["fh3n", "fe3n"]
    # each side's sources in series from fh to ground, the first at the clock's frequency and the mean
    for side, start in (("p", "{vdd}"), ("n", "{vdd-0.3}")):
        chain = [lines[f"Vh{order}_3{side}"] for order in range(1, offset_circuit.HARMONICS + 1)]
        assert chain[0][1] == f"fh3{side}" and chain[-1][2] == "0"
        assert all(a[2] == b[1] for a, b in zip(chain, chain[1:]))
        assert chain[0][3] == f"sin({start}" and [line[5] for line in chain] == [f"{20 * o}g" for o in range(1, 5)]
    assert lines["xfbload3"][1:] == ["qd3p", "qd3n", "mid", "fb_load", "fins=48", "wire={0.15f*wire_load}"]
    assert (data["ckp"], error["ckp"]) == ("ck3p", "ck3p") and data["dp"] != error["dp"]


def test_zero_dacs():
    # the tap and threshold DACs at code 0 are dac_off at the fins rx_idac gives the slice's instance
    lines = {line.split()[0]: line.split() for line in offset_circuit.unit_lines(3)}
    for name, net, instance in (("xthr3", "thr3", "xdac_thr"), ("xtapd3", "tapd3", "xdac_tapd"),
                                ("xtape3", "tape3", "xdac_tape")):
        assert lines[name][1:3] == [f"{net}p", f"{net}n"] and lines[name][3:7] == ["vbn3", "vdd", "0", "dac_off"]
        assert lines[name][7:] == offset_circuit.DAC_OFF[instance].split()
    # unit=5: a sign switch of 16 units, steering switches of 1 + 1 + 2 + 4 + 8 units, a bleed of one fin
    assert offset_circuit.DAC_OFF["xdac_thr"] == "bleed=1 sign=80 steer=80"
    text = (ROOT / "rx/rx_idac.sp").read_text()
    assert offset_circuit.dac_off_sizes(text, "unit=2 lower=3") == "bleed=1 sign=32 steer=32"
    raises(offset_circuit.dac_off_sizes, text.replace("Nso3 ", "Nsx3 "), "unit=2 lower=3", says="Nso3")
    raises(offset_circuit.dac_off_sizes, text, "lower=3", says="parameters")
    # the deck defines the bench's own parts and no other, and the trim DACs are the library's
    deck = offset_circuit.circuit([0, 1])
    assert re.findall(r"(?m)^\.subckt (\S+)", deck) == ["clock_sine", "divider_load", "demux_input", "fb_load",
                                                        "dac_off"]
    assert len(re.findall(r"(?m)^x\S+ .* rx_idac unit=", deck)) == 2 * 2
    assert len(re.findall(r"(?m)^x\S+ .* dac_off bleed=", deck)) == 2 * 3


class Sent:
    """A session that keeps the commands it was sent."""

    def __init__(self):
        self.commands = []

    def send(self, *commands):
        self.commands += commands
        return ""


def test_trim_dacs():
    lines = {line.split()[0]: line.split() for line in offset_circuit.unit_lines(3)}
    # each trim DAC is rx_idac with its inverters, as the slice places it, its bits b5 (the sign) first,
    # each from a source of its own, at code 0 to begin with
    assert lines["xtrimd3"][1:7] == [f"bd3_{bit}" for bit in range(5, -1, -1)]
    assert lines["xtrimd3"][7:9] == ["trimd3p", "trimd3n"] and lines["xtrime3"][7:9] == ["trime3p", "trime3n"]
    assert lines["xtrimd3"][12:] == ["rx_idac"] + offset_circuit.DAC["xdac_trimd"].split()
    assert lines["xtrime3"][12:] == ["rx_idac", "unit=1", "lower=8"]
    assert all(lines[f"Vbe3_{bit}"][1:] == [f"be3_{bit}", "0", "0"] for bit in range(6))
    # a new code alters only the bits that change: 0 to -5 (sign-magnitude 100101), then to 6 (000110)
    latches = offset.Latches.__new__(offset.Latches)
    latches.setup, latches.vcm, latches.session = SimpleNamespace(vdd=0.7), 0.55, Sent()
    latches.applied = {("e", 3): (0.0, 0)}
    latches.apply({("e", 3): (0.0, -5)})
    assert latches.session.commands == ["alter vbe3_0 = 0.7", "alter vbe3_2 = 0.7", "alter vbe3_5 = 0.7"]
    latches.session.commands = []
    latches.apply({("e", 3): (0.01, 6)})
    assert latches.session.commands == ["alter vpe3 = 0.555", "alter vne3 = 0.545", "alter vbe3_0 = 0",
                                        "alter vbe3_1 = 0.7", "alter vbe3_5 = 0"]


def test_fb_gates():
    text = (ROOT / "rx/rx_dfe_ff.sp").read_text()
    # two gates of 24 fins on each fb net (Ntpp and Ntmp on fbp), and the cell's wire load there
    assert offset_circuit.fb_gates(text) == (48, "{0.15f*wire_load}")
    assert offset_circuit.transistors(text)["Ntmp"][1:] == ("fbp", "tapsrcn", "vss", "nmos_lvt", "20n", "24")
    raises(offset_circuit.fb_gates, text.replace("Ntmn sump fbn", "Ntmn sump qn"), says="unequal")
    raises(offset_circuit.fb_gates, text.replace("fbn tapsrcp vss nmos_lvt", "fbn tapsrcp vss pmos_lvt"), says="Ntpn")
    raises(offset_circuit.fb_gates, text.replace("Cw7 fbp", "Cw7 fbq"), says="wire load")
    assert offset_circuit.slave_resistance(text) == "{750*res_scale}"
    raises(offset_circuit.slave_resistance, text.replace("Rsp vdd qp", "Rsp qp vdd"), says="Rsp")


def test_fourier():
    # a waveform of a mean, a 20 GHz and a 60 GHz part, on an uneven grid, at absolute time: each part's
    # amplitude and phase, and its sum again through sine_terms as ngspice's sin() reads them
    time = np.sort(np.concatenate((np.linspace(0, 150e-12, 301), [37.3e-12, 121.9e-12, 149.1e-12])))
    wave = lambda t: 0.55 + 0.03 * np.sin(2 * np.pi * 20e9 * t + 0.4) - 0.012 * np.cos(2 * np.pi * 60e9 * t)
    mean, harmonics = offset_circuit.fourier(time, wave(time))
    close(mean, 0.55, 1e-5)
    assert len(harmonics) == offset_circuit.HARMONICS
    close(abs(harmonics[0]), 0.03, 1e-4)
    close(abs(harmonics[1]), 0.0, 1e-4)
    close(abs(harmonics[2]), 0.012, 1e-4)
    t = np.linspace(100e-12, 150e-12, 17)
    rebuilt = sum(level + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase))
                  for level, amplitude, frequency, _, _, phase in offset_circuit.sine_terms(mean, harmonics))
    close(np.max(np.abs(rebuilt - wave(t))), 0.0, 2e-4)
    assert [term[2] for term in offset_circuit.sine_terms(mean, harmonics)] == [20e9, 40e9, 60e9, 80e9]
    # a ramp from 0.4 to 0.7 V over 150 ps: its last 50 ps average 0.65 V
    close(offset_circuit.fourier(time, 0.4 + 2e9 * time)[0], 0.65, 1e-6)
    # a record shorter than a cycle, or a value not a number
    raises(offset_circuit.fourier, time[time < 40e-12], 0.5 + 0 * time[time < 40e-12], says="no whole")
    raises(offset_circuit.fourier, time, np.where(time > 140e-12, np.nan, 0.5), says="no whole")


def test_q_wave():
    time = np.linspace(0, 100e-12, 201)
    found = offset_circuit.q_wave(time, 0.69 + 0 * time, 0.41 + 0.01 * np.sin(2 * np.pi * 20e9 * time), 1, 0.15)
    close(found["p"][0], 0.69, 1e-6)
    close(found["n"][0], 0.41, 1e-5)
    close(abs(found["n"][1][0]), 0.01, 1e-4)
    assert offset_circuit.q_wave(time, 0.41 + 0 * time, 0.69 + 0 * time, 0, 0.15)["n"][0] > 0.6
    # a swing too small for the state, or the other way round
    raises(offset_circuit.q_wave, time, 0.60 + 0 * time, 0.50 + 0 * time, 1, 0.15, says="on average")
    assert offset_circuit.q_wave(time, 0.60 + 0 * time, 0.50 + 0 * time, 1, 0.01)["p"][0] > 0.55
    raises(offset_circuit.q_wave, time, 0.69 + 0 * time, 0.41 + 0 * time, 0, 0.01, says="state 0")
    raises(offset_circuit.q_wave, time, 0.41 + 0 * time, 0.69 + 0 * time, 1, 0.01, says="state 1")


def test_dac_parameters():
    text = (ROOT / "rx/rx_slice.sp").read_text()
    found = offset_circuit.dac_parameters(text)
    assert set(found) == {"xdac_tapd", "xdac_tape", "xdac_thr", "xdac_trimd", "xdac_trime"}
    assert all(value.startswith("unit=") and "lower=" in value for value in found.values())
    fake = "xdac_tapd a b rx_idac unit=5 lower=7\nxdac_tape a b rx_idac unit=5 lower=7\nxdac_thr a b rx_idac unit=5 lower=8\n"
    fake += "xdac_trimd a b rx_idac unit=1 lower=3\nxdac_trime a b rx_idac unit=2 lower=6\n"
    assert offset_circuit.dac_parameters(fake)["xdac_trime"] == "unit=2 lower=6"
    raises(offset_circuit.dac_parameters, fake.replace("xdac_thr", "xdac_threshold"), says="xdac_thr")


def test_deck_seed_and_split():
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text("* tt\n.option seed=3 reltol=1e-3\n.temp 25\n")
        assert offset.deck_seed(header) == 3
        header.write_text("* tt\n.temp 25\n")
        raises(offset.deck_seed, header, says="no seed")
    assert offset.split(20, 6) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10], [11, 12, 13], [14, 15, 16], [17, 18, 19]]
    raises(offset.split, 3, 4)
    raises(offset.split, 3, 0)


if __name__ == "__main__":
    tests = [(name, test) for name, test in sorted(globals().items()) if name.startswith("test_")]
    for name, test in tests:
        test()
    print(f"tests/cases/offset: {len(tests)} passed")
