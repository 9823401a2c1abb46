#!/usr/bin/env python3
"""Known answers for the lane's latency stage by stage, on a made-up pipeline with known delays."""
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from sim import lane_latency  # noqa: E402
from sim.lane_latency import Clock, Wave  # noqa: E402

UI = 50e-12
PS = 1e-12
SHIFTS = np.arange(-50e-12, 150e-12, 1e-12)
DT = 0.25e-12
TIME = np.arange(0.0, 15.5e-9, DT)
VDD = 0.7
# the pipeline's delays (ps): front end, the sampling crossing after the bit's centre at the latch, then
# each node after its clock edge, and the clock edges after the one before
FRONT, WAIT, Q, DEMUX_EDGE, DEMUX, CONVERTER = 37, 6, 17, 30, 22, 12
CAPTURE_EDGE, CAPTURE, CK5_EDGE, CK5, CK2P5_EDGE, CK2P5, CK1G25_EDGE, RXD, LOAD = 60, 25, 40, 20, 50, 20, 60, 30, 400


def levels(switches, values, low, high, ramp=10e-12):
    """A waveform that moves to each value at its switch time with linear edges, crossing mid-way there."""
    value = np.full_like(TIME, high if values[0] else low)
    settled = np.zeros_like(TIME)
    for k in range(1, len(values)):
        step = (high if values[k] else low) - (high if values[k - 1] else low)
        if step:
            begin, end = np.searchsorted(TIME, [switches[k] - ramp, switches[k] + ramp])
            value[begin:end] += step * np.clip((TIME[begin:end] - switches[k]) / ramp + 0.5, 0, 1)
            settled[end] += step
    return value + np.cumsum(settled)


def held(wave, edges):
    """The values a stage clocked on these edges takes from the wave."""
    return [wave.bit(edge) for edge in edges]


def pipeline(bits, q_delays=None):
    """Waves and clocks of a made-up lane whose stage times are known; the traced bit goes to rxd."""
    pad_switch = 1e-9 + np.arange(len(bits)) * UI
    waves = {"pad": Wave("pad", TIME, levels(pad_switch, bits, -0.2, 0.2, 20e-12)),
             "latch": Wave("latch", TIME, levels(pad_switch + FRONT * PS, bits, -0.15, 0.15))}
    sample = pad_switch + UI / 2 + (FRONT + WAIT) * PS
    delays = np.full(len(bits), Q * PS) if q_delays is None else q_delays
    waves["q"] = Wave("q", TIME, levels(sample + delays, held(waves["latch"], sample), -0.3, 0.3))
    demux = sample[1::2] + DEMUX_EDGE * PS
    demux_bits = held(waves["q"], demux)
    waves["demux"] = Wave("demux", TIME, levels(demux + DEMUX * PS, demux_bits, -0.3, 0.3))
    waves["converter"] = Wave("od", TIME, levels(demux + (DEMUX + CONVERTER) * PS, demux_bits, 0, VDD), VDD / 2)
    capture = demux + CAPTURE_EDGE * PS
    waves["capture"] = Wave("bit", TIME, levels(capture + CAPTURE * PS, held(waves["converter"], capture), 0, VDD), VDD / 2)
    ck5 = capture[1::2] + CK5_EDGE * PS
    waves["ck5_stage"] = Wave("w5_1", TIME, levels(ck5 + CK5 * PS, held(waves["capture"], ck5), 0, VDD), VDD / 2)
    ck2p5 = ck5[1::2] + CK2P5_EDGE * PS
    waves["ck2p5_stage"] = Wave("w2p5_3", TIME, levels(ck2p5 + CK2P5 * PS, held(waves["ck5_stage"], ck2p5), 0, VDD), VDD / 2)
    ck1g25 = ck2p5[1::2] + CK1G25_EDGE * PS
    waves["rxd"] = Wave("rxd15", TIME, levels(ck1g25 + RXD * PS, held(waves["ck2p5_stage"], ck1g25), 0, VDD), VDD / 2)
    clocks = {"sample": Clock("sample", sample), "demux": Clock("demux", demux), "capture": Clock("capture", capture),
              "ck5": Clock("ck5", ck5), "ck2p5": Clock("ck2p5", ck2p5), "ck1g25": Clock("ck1g25", ck1g25)}
    return waves, clocks, pad_switch


def traced(bits, load_index, q_delays=None, **change):
    """Trace the bit that rxd15 carries to the word register's load after ck1g25's edge load_index."""
    waves, clocks, pad_switch = pipeline(bits, q_delays)
    load = clocks["ck1g25"].edges[load_index] + LOAD * PS + change.get("load", 0.0)
    waves |= change.get("waves", {})
    clocks |= change.get("clocks", {})
    # four 1:2 stages, each passing on its odd input: bit 2 (2 (2 (2h + 1) + 1) + 1) + 1 = 16 h + 15
    index = 15 + 16 * load_index
    pattern = (bits, pad_switch + UI / 2, SHIFTS)
    stages, changed = lane_latency.trace(waves, clocks, bits[index], pad_switch[index] + UI / 2,
                                         clocks["sample"].edges[index], load, 0.0, pattern)
    return {name: seconds / PS for name, seconds in stages.items()}, changed, load - (pad_switch[index] + UI / 2)


def raises(call, *args, **keywords):
    try:
        call(*args, **keywords)
    except lane_latency.LatencyError:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


BITS = [int(b) for b in np.random.default_rng(5).integers(0, 2, 260)]
EXPECTED = {"front_end": FRONT, "sampling_wait": WAIT, "flip_flop": Q, "demux": DEMUX_EDGE + DEMUX - Q,
            "converter": CONVERTER, "deser_capture": CAPTURE_EDGE + CAPTURE - DEMUX - CONVERTER,
            "deser_ck5": CK5_EDGE + CK5 - CAPTURE, "deser_ck2p5": CK2P5_EDGE + CK2P5 - CK5,
            "deser_ck1g25": CK1G25_EDGE + RXD - CK2P5, "word_register": LOAD - RXD}


def test_known_stages():
    for load_index in (2, 3, 4):
        stages, changed, latency = traced(BITS, load_index)
        for name, want in EXPECTED.items():
            assert abs(stages[name] - want) < 0.5, (load_index, name, stages[name], want)
        assert abs(sum(stages.values()) - latency / PS) < 1e-6
        assert 0 <= changed <= 7
        lane_latency.check_sum({name: value * PS for name, value in stages.items()}, latency, UI)


def test_own_crossing_or_median():
    # the traced bit's q is 4 ps late: read where q changes for it, the median 17 ps where it does not
    for load_index in range(1, 9):
        index = 15 + 16 * load_index
        delays = np.full(len(BITS), Q * PS)
        delays[index] += 4 * PS
        stages, _, _ = traced(BITS, load_index, delays)
        late = 4 if BITS[index] != BITS[index - 1] else 0
        assert abs(stages["flip_flop"] - (Q + late)) < 0.5, (load_index, stages["flip_flop"])
        assert abs(stages["demux"] - (DEMUX_EDGE + DEMUX - Q - late)) < 0.5
    assert any(BITS[15 + 16 * h] != BITS[14 + 16 * h] for h in range(1, 9))
    assert any(BITS[15 + 16 * h] == BITS[14 + 16 * h] for h in range(1, 9))


def test_eye_centre():
    waves, _, pad_switch = pipeline(BITS)
    centres = pad_switch + UI / 2
    # the latch input 37 ps behind the pad; 20 ps ahead; its eye half cut by noise on one side
    assert abs(lane_latency.eye_centre(waves["latch"], BITS, centres, SHIFTS) - FRONT * PS) < 0.51e-12
    early = Wave("latch", TIME, np.interp(TIME + (FRONT + 20) * PS, TIME, waves["latch"].value))
    assert abs(lane_latency.eye_centre(early, BITS, centres, SHIFTS) + 20e-12) < 0.51e-12
    # the centre is the middle of the eye, not its first shift
    late = Wave("latch", TIME, np.interp(TIME - 60e-12, TIME, waves["latch"].value))
    assert abs(lane_latency.eye_centre(late, BITS, centres, SHIFTS) - (FRONT + 60) * PS) < 0.51e-12
    # a latch input of the other sign, one that never moves, an eye beyond the shifts tried, shifts
    # that reach outside the run
    raises(lane_latency.eye_centre, Wave("latch", TIME, -waves["latch"].value), BITS, centres, SHIFTS)
    raises(lane_latency.eye_centre, Wave("latch", TIME, np.full_like(TIME, 0.1)), BITS, centres, SHIFTS)
    raises(lane_latency.eye_centre, late, BITS, centres, np.arange(0.0, 100e-12, 1e-12))
    raises(lane_latency.eye_centre, waves["latch"], BITS, centres, SHIFTS + 2e-9)


def test_missing_or_wrong_fails():
    stopped = Clock("ck1g25", pipeline(BITS)[1]["ck1g25"].edges[:2])
    flat = Wave("bit", TIME, np.full_like(TIME, VDD if BITS[15 + 32] else 0.0), VDD / 2)
    inverted = pipeline(BITS)[0]["rxd"]
    inverted = Wave("rxd15", TIME, VDD - inverted.value, VDD / 2)
    # no ck1g25 edge before the load; a node that never changes; rxd of the other sign; a load before
    # rxd has taken the bit; a deserialiser that captures on the other edge of ck10
    raises(traced, BITS, 2, clocks={"ck1g25": stopped})
    raises(traced, BITS, 2, waves={"capture": flat})
    raises(traced, BITS, 2, waves={"rxd": inverted})
    raises(traced, BITS, 2, load=-(LOAD - RXD + 5) * PS)
    _, clocks, _ = pipeline(BITS)
    raises(traced, BITS, 2, clocks={"capture": Clock("capture", clocks["capture"].edges - 50e-12)})
    raises(Wave("q", TIME, np.zeros_like(TIME)).bit, TIME[-1] + 1e-12)


def test_sum():
    stages = {"front_end": 1.0 * UI, "word_register": 18.0 * UI}
    lane_latency.check_sum(stages, 19.04 * UI, UI)
    lane_latency.check_sum(stages, 18.96 * UI, UI)
    for latency in (19.06, 18.94, 38.0, 9.5):
        raises(lane_latency.check_sum, stages, latency * UI, UI)


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("test_latency: all passed")
