"""Figures of the DFE flip-flop from the waveforms that bench/dfe_ff.sp writes into its run folder."""
from pathlib import Path

import numpy as np

from sim.measure import MeasureError, crossings, read_wrdata
from sim.replay import through_aperture

UI = 50e-12
FULL_CODE = 31
# the probes' tap code in the deck's stage 3
PROBE_CODE = 16
# The deck halves every bracket at least this often, and more often where a threshold lay outside
# its first bracket.
LEAST_STEPS = 7

# stage 2 flip-flops, as numbered in the deck; flip-flop i is clocked by group i // 2
APERTURE = range(8)
APERTURE_REFERENCE = 8
SENSITIVITY = 9
ZERO = 10
TAP_UP = 11
THRESHOLD_UP = 12
THRESHOLD_DOWN = 13
TRIM_UP = 14
TRIM_DOWN = 15
FLIP_FLOPS = 16
GROUPS = FLIP_FLOPS // 2

# The slave holds from the clock's falling crossing; a decision is read in that phase.
HOLD_READ = 5e-12
# A regenerated swing is read this long before the falling crossing, where the slave stops following.
SWING_READ = 2e-12
# A decision is the sign of q at the end of a bisection run, as the deck's own loop reads it; a latch
# a fraction of a mV from its threshold may still be resolving then, and its sign is taken as it stands.
UNDECIDED = 1e-6
# A bisection is only trusted when its last bracket is this narrow.
BRACKET_MAX = 2e-3
# Levels this close to a threshold keep the master linear for the tracking gain.
GAIN_SPAN = 20e-3


class FlipFlopError(MeasureError):
    pass


# ---- pieces, each on plain arrays ----

def crossing_after(time, value, after, rising=True, within=None):
    """The first crossing of zero in the given direction after `after` (and before `after + within`)."""
    found = crossings(time, value, 0.0, rising)
    found = found[found > after]
    if within is not None:
        found = found[found <= after + within]
    if len(found) == 0:
        raise FlipFlopError(f"no {'rising' if rising else 'falling'} crossing after {after * 1e12:.1f} ps")
    return float(found[0])


def clock_edges(time, clock):
    """Rising crossings of the clock at the pins that have a falling crossing after them in the run."""
    rising = crossings(time, clock, 0.0, True)
    falling = crossings(time, clock, 0.0, False)
    edges = [(float(r), float(falling[falling > r][0])) for r in rising if np.any(falling > r)]
    if not edges:
        raise FlipFlopError("the clock has no rising crossing followed by a falling one")
    return edges


def dc_threshold(level, master):
    """The input level where the master's differential crosses zero in a DC sweep.

    Exactly one sign change is allowed; the level is found by inverse cubic interpolation over the four
    sweep points around it (fewer at an end of the sweep)."""
    level, master = np.asarray(level, dtype=float), np.asarray(master, dtype=float)
    if len(level) < 2 or len(level) != len(master) or not np.all(np.isfinite(master)):
        raise FlipFlopError("a DC sweep is empty or garbled")
    sign = np.sign(master)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    changes = changes[sign[changes] != sign[changes + 1]]
    if len(changes) != 1:
        raise FlipFlopError(f"the master crosses zero {len(changes)} times in a DC sweep, not once")
    i = int(changes[0])
    low, high = max(0, i - 1), min(len(level), i + 3)
    if np.any(np.diff(master[low:high]) == 0):
        low, high = i, i + 2
    fit = np.polyfit(master[low:high], level[low:high], high - low - 1)
    found = float(np.polyval(fit, 0.0))
    if not min(level[i], level[i + 1]) <= found <= max(level[i], level[i + 1]):
        raise FlipFlopError("the DC threshold falls outside its sweep interval")
    return found


def bisected(levels, decisions, bracket_max=BRACKET_MAX):
    """Threshold from a bisection's levels and decisions (True = 1, False = 0, None = unresolved).

    Returns the middle of the narrowest bracket, the highest level that decided 0 and the lowest that
    decided 1, and that bracket's width. Decisions must be monotonic in the level."""
    pairs = [(float(level), decision) for level, decision in zip(levels, decisions) if decision is not None]
    ones = [level for level, decision in pairs if decision]
    zeros = [level for level, decision in pairs if not decision]
    if not ones or not zeros:
        raise FlipFlopError(f"the bisection never flipped: {len(ones)} decisions of 1 and {len(zeros)} of 0")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise FlipFlopError(f"the decisions are not monotonic in the level (0 at {low * 1e3:.2f} mV, "
                            f"1 at {high * 1e3:.2f} mV)")
    if high - low > bracket_max:
        raise FlipFlopError(f"the bisection ended {(high - low) * 1e3:.2f} mV wide")
    return (low + high) / 2, high - low


def settle_time(time, share, start, end, fraction=0.9, least=5e-3):
    """When the share reaches `fraction` of its value at `end` and stays, counted from `start`.

    The final value is the share at `end`; the share must rise through the fraction inside (start, end]."""
    time, share = np.asarray(time, dtype=float), np.asarray(share, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise FlipFlopError("the settling window lies outside the trace")
    final = float(np.interp(end, time, share))
    if not np.isfinite(final) or abs(final) < least:
        raise FlipFlopError(f"the share at the sampling crossing is {final * 1e3:.2f} mV, too small to time")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    ratio = np.interp(t, time, share) / final
    below = np.nonzero(ratio < fraction)[0]
    if len(below) == 0:
        raise FlipFlopError(f"the share never rises through {fraction:.0%} of its final value in the window")
    i = int(below[-1])
    if i == len(t) - 1:
        raise FlipFlopError(f"the share never reaches {fraction:.0%} of its final value")
    crossing = t[i] + (fraction - ratio[i]) / (ratio[i + 1] - ratio[i]) * (t[i + 1] - t[i])
    return float(crossing - start)


def aperture(times, shifts):
    """Centre (centroid) and half-height width of a window sampled at pulse times.

    shifts are the threshold shifts the pulses make; the window must fall to half its peak on both
    sides inside the sampled times."""
    order = np.argsort(times)
    u, s = np.asarray(times, dtype=float)[order], np.asarray(shifts, dtype=float)[order]
    if len(u) < 5 or not np.all(np.isfinite(s)):
        raise FlipFlopError("too few aperture points")
    peak = int(np.argmax(s))
    if s[peak] <= 0:
        raise FlipFlopError("no pulse moved the threshold")
    half = s[peak] / 2
    left = np.nonzero(s[:peak] < half)[0]
    right = np.nonzero(s[peak:] < half)[0]
    if len(left) == 0 or len(right) == 0:
        raise FlipFlopError("the aperture does not fall to half its peak inside the pulse times")
    i, j = int(left[-1]), peak + int(right[0])
    low = u[i] + (half - s[i]) / (s[i + 1] - s[i]) * (u[i + 1] - u[i])
    high = u[j - 1] + (s[j - 1] - half) / (s[j - 1] - s[j]) * (u[j] - u[j - 1])
    positive = np.clip(s, 0, None)
    centre = float(np.trapezoid(u * positive, u) / np.trapezoid(positive, u))
    return centre, float(high - low)


def gain_slope(levels, readouts, threshold, span=GAIN_SPAN):
    """Slope of the master's readout against the input level, over levels near the threshold."""
    levels, readouts = np.asarray(levels, dtype=float), np.asarray(readouts, dtype=float)
    near = np.abs(levels - threshold) <= span
    if np.count_nonzero(near) < 3 or np.ptp(levels[near]) < span / 4:
        raise FlipFlopError("too few levels near the threshold to fit the tracking gain")
    return float(np.polyfit(levels[near], readouts[near], 1)[0])


def readout_at(levels, readouts, threshold):
    """The master's readout at the threshold, interpolated between the levels on either side of it."""
    levels, readouts = np.asarray(levels, dtype=float), np.asarray(readouts, dtype=float)
    below, above = levels[levels <= threshold], levels[levels > threshold]
    if len(below) == 0 or len(above) == 0:
        raise FlipFlopError("no readout on both sides of the threshold")
    low, high = below.max(), above.min()
    return float(np.interp(threshold, [low, high], [readouts[levels == low][0], readouts[levels == high][0]]))


# ---- stage 1: DC sweeps ----

def dc_thresholds(folder):
    """Static thresholds (V) of codes 0..31 of the tap, threshold and trim DACs, from dc_curves.txt."""
    names = ["code", "settled", "tap_in", "tap_master", "thr_in", "thr_master", "trim_in", "trim_master"]
    sweep = read_wrdata(Path(folder) / "dc_curves.txt", names)
    found = {"tap": [], "thr": [], "trim": []}
    for code in range(FULL_CODE + 1):
        rows = (np.abs(sweep["code"] - code) < 0.01) & (sweep["settled"] > 0.5)
        if np.count_nonzero(rows) < 4:
            raise FlipFlopError(f"the DC sweep has no block for code {code}")
        for kind in found:
            level, master = sweep[f"{kind}_in"][rows], sweep[f"{kind}_master"][rows]
            order = np.argsort(level)
            found[kind].append(dc_threshold(level[order], master[order]))
    return {kind: np.array(values) for kind, values in found.items()}


# ---- stage 2: bisections ----

def bisection_steps(folder):
    """Each step's waveforms, as many as bisect_runs.txt counts: per flip-flop its input, q and master,
    per group its clock."""
    names = [f"{kind}{i}" for i in range(FLIP_FLOPS) for kind in ("input", "q", "master")]
    names += [f"clock{g}" for g in range(GROUPS)]
    count = Path(folder) / "bisect_runs.txt"
    try:
        steps = int(float(count.read_text().split()[0]))
    except (OSError, ValueError, IndexError):
        raise FlipFlopError(f"{count} is missing or garbled") from None
    if steps < LEAST_STEPS:
        raise FlipFlopError(f"the bisection ran {steps} steps, fewer than {LEAST_STEPS}")
    return [read_wrdata(Path(folder) / f"bisect{step}.txt", names) for step in range(steps)]


def step_readings(wave, i):
    """One flip-flop in one step: its level, test edge, pulse centre, readout and decisions."""
    t = wave["time"]
    rising, falling = clock_edges(t, wave[f"clock{i // 2}"])[-1]
    q, master, drive = wave[f"q{i}"], wave[f"master{i}"], wave[f"input{i}"]
    level = float(drive[-1])
    # the swing test reads the last sample before each crossing, as the deck's loop does
    before_rise = int(np.searchsorted(t, rising)) - 1
    before_fall = int(np.searchsorted(t, falling)) - 1
    held = abs(float(q[before_rise]))
    final = float(q[-1])
    if held < 0.05:
        raise FlipFlopError(f"flip-flop {i} holds no state before its test edge ({held * 1e3:.1f} mV)")
    pulse = drive - level
    window = t > rising - 0.4 * UI
    area = np.trapezoid(pulse[window], t[window])
    centre = float(np.trapezoid(pulse[window] * t[window], t[window]) / area) if abs(area) > 1e-15 else None
    return {
        "level": level,
        "edge": rising,
        "pulse": None if centre is None else centre - rising,
        "readout": float(np.interp(rising, t, master)),
        "decision": None if abs(final) < UNDECIDED else final > 0,
        "full": float(q[before_fall]) >= 0.9 * held,
    }


def bisections(folder):
    """Per flip-flop: the threshold (V), its bracket, and each step's readings."""
    steps = bisection_steps(folder)
    result = []
    for i in range(FLIP_FLOPS):
        readings = [step_readings(wave, i) for wave in steps]
        key = "full" if i == SENSITIVITY else "decision"
        threshold, width = bisected([r["level"] for r in readings], [r[key] for r in readings])
        result.append({"threshold": threshold, "bracket": width, "readings": readings})
    return result


def tracking_gain(found):
    """Master at the sampling crossing over the input: the zero code after a 1 and after a 0."""
    slopes = []
    for i in (ZERO, APERTURE_REFERENCE):
        readings = found[i]["readings"]
        slopes.append(gain_slope([r["level"] for r in readings], [r["readout"] for r in readings],
                                 found[i]["threshold"]))
    if min(slopes) <= 0:
        raise FlipFlopError("the master does not follow the input")
    return float(np.mean(slopes))


def decision_shifts(found):
    """Threshold shifts (V) of the DACs at full scale, on the latches' decisions, against the zero code."""
    zero = found[ZERO]["threshold"]
    shifts = {name: found[i]["threshold"] - zero for name, i in
              (("tap", TAP_UP), ("thr_up", THRESHOLD_UP), ("thr_down", THRESHOLD_DOWN),
               ("trim_up", TRIM_UP), ("trim_down", TRIM_DOWN))}
    for name in ("tap", "thr_up", "trim_up"):
        if shifts[name] <= 0:
            raise FlipFlopError(f"a positive code lowers the threshold ({name} {shifts[name] * 1e3:.1f} mV)")
    for name in ("thr_down", "trim_down"):
        if shifts[name] >= 0:
            raise FlipFlopError(f"a negative code raises the threshold ({name} {shifts[name] * 1e3:.1f} mV)")
    return shifts


# ---- stage 3: decisions at 20 GHz ----

MAIN = ["pattern", "score", "segment", "din", "probe", "clock_a", "clock_b", "q_data", "m_data", "m_error",
        "q_error", "m_up", "m_down", "i_data", "i_error"]


def data_decisions(wave):
    """The data flip-flop's scored bits: expected, decided, q and master readings, and clock-to-q."""
    t = wave["time"]
    bits = []
    for rising, falling in clock_edges(t, wave["clock_a"]):
        read = falling + HOLD_READ
        if read > t[-1]:
            continue
        bits.append({
            "edge": rising, "fall": falling,
            "expected": float(np.interp(rising, t, wave["pattern"])) > 0,
            "scored": float(np.interp(rising, t, wave["score"])) > 0.5,
            "before": float(np.interp(rising, t, wave["q_data"])),
            "q": float(np.interp(read, t, wave["q_data"])),
            "swing_data": abs(float(np.interp(falling - SWING_READ, t, wave["m_data"]))),
            "swing_error": abs(float(np.interp(falling - SWING_READ, t, wave["m_error"]))),
        })
    scored = [b for b in bits if b["scored"]]
    if not scored:
        raise FlipFlopError("no scored bit in the data pattern")
    return bits


def data_figures(wave, bits):
    """Errors, clock to q (the slowest toggle), swings and supply currents of the data and error flip-flops.

    A decision too small to read (under half the median q) counts as an error."""
    t = wave["time"]
    scored = [b for b in bits if b["scored"]]
    swing = np.median([abs(b["q"]) for b in scored])
    errors = sum(1 for b in scored if abs(b["q"]) < 0.5 * swing or (b["q"] > 0) != b["expected"])
    delays = []
    for b in scored:
        toggled = (b["before"] > 0) != (b["q"] > 0)
        if toggled and (b["q"] > 0) == b["expected"]:
            delays.append(crossing_after(t, wave["q_data"], b["edge"], rising=b["q"] > 0, within=0.8 * UI) - b["edge"])
    if not delays:
        raise FlipFlopError("the data flip-flop's q never changes")
    start, stop = scored[0]["edge"], scored[-1]["edge"]
    window = (t >= start) & (t <= stop)
    return {
        "data_errors": float(errors),
        "data_bits": float(len(scored)),
        "clk_to_q_ps": max(delays) * 1e12,
        "q_swing_mv": min(abs(b["q"]) for b in scored) * 1e3,
        "swing_tap_fs_mv": min(b["swing_data"] for b in scored) * 1e3,
        "swing_thr_fs_mv": min(b["swing_error"] for b in scored) * 1e3,
        "idd_data_ma": -float(np.mean(wave["i_data"][window])) * 1e3,
        "idd_error_ma": -float(np.mean(wave["i_error"][window])) * 1e3,
    }


def tap_traces(wave, bits):
    """The tap's share of the master at each launching edge whose next sampling crossing the probes read.

    The probes take a set bit at the launching edge and a test bit at 0 V at the next; their share
    D = master(fb = q) - master(fb = complement) is read at that next sampling crossing at the probes'
    pins. A launch where the data's q toggles is also timed, from the launching crossing; one where q
    repeats its previous decision leaves the tap pair's gates where they were. The first clock edge
    follows the operating point, not a decision, and is not read. Each kind needs launches after a 1
    and after a 0."""
    t = wave["time"]
    share = wave["m_up"] - wave["m_down"]
    probe_edges = [rising for rising, _ in clock_edges(t, wave["clock_b"])]
    events = []
    for b in bits[1:]:
        later = [e for e in probe_edges if e > b["edge"] + UI / 2]
        if not later or float(np.interp(b["edge"], t, wave["probe"])) < 0.15:
            continue
        end = later[0]
        if float(np.interp(end, t, wave["probe"])) > 0.05 or end > t[-1]:
            continue
        up = float(np.interp(b["fall"] - SWING_READ, t, wave["m_up"]))
        down = float(np.interp(b["fall"] - SWING_READ, t, wave["m_down"]))
        if (up > 0) != (down > 0):
            raise FlipFlopError("the tap probes decided their set bit differently")
        final = float(np.interp(end, t, share))
        if (final > 0) == (b["q"] > 0):
            raise FlipFlopError("after a 1 the tap lowers the threshold: its sign is reversed")
        toggled = (b["before"] > 0) != (b["q"] > 0)
        events.append({"rising": b["q"] > 0, "toggled": toggled, "final": final,
                       "settle": settle_time(t, share, b["edge"], end) if toggled else None})
    for toggled, kind in ((True, "toggle"), (False, "repeat")):
        chosen = [e for e in events if e["toggled"] == toggled]
        if not any(e["rising"] for e in chosen) or all(e["rising"] for e in chosen):
            raise FlipFlopError(f"the tap trace needs launches of each sign where q makes a {kind}")
    return events


def tap_fraction(events, toggled, gain, static):
    """The tap's shift at the next decision over its static shift, on the launches of one kind: the share
    of the master at that crossing over twice the tracking gain (D is fb = +1 less fb = -1)."""
    finals = [abs(e["final"]) for e in events if e["toggled"] == toggled]
    if not finals:
        raise FlipFlopError(f"no launch where q {'toggles' if toggled else 'repeats'}")
    if not (gain > 0 and static > 0):
        raise FlipFlopError("the tap's share needs a positive tracking gain and static shift")
    return float(np.mean(finals) / (2 * gain) / static)


# ---- stage 3: the input's compression ----

COMPRESSION = ["stair", "clock", "master_up", "master_down"]
# reading levels of the staircase, mV: each is held for two bits after a level of the other sign
STAIR_LEVELS = (25, 50, 100, 150, 200, 250)


def compression_readings(wave, gain):
    """The master at each sampling crossing over the tracking gain, with the held level and the level
    of the bit before, for both flip-flops of the staircase (the second reads its negative)."""
    t = wave["time"]
    edges = crossings(t, wave["clock"], 0.0, True)
    edges = edges[(edges > 0.4 * UI) & (edges < t[-1] - 0.1 * UI)]
    if len(edges) < 20:
        raise FlipFlopError(f"the staircase flip-flops saw {len(edges)} clock edges, too few")
    level = np.interp(edges, t, wave["stair"])
    readings = []
    for master, sign in (("master_up", 1.0), ("master_down", -1.0)):
        read = np.interp(edges, t, wave[master]) / gain
        for k in range(1, len(edges)):
            readings.append((sign * level[k] * 1e3, read[k] * 1e3, sign * level[k - 1] * 1e3))
    return readings


def readout_table(readings):
    """The reading (mV) at each level of STAIR_LEVELS, signed, after a bit of the same sign and after one
    of the other sign, averaged over both flip-flops: {"level": ..., "same": ..., "other": ...}."""
    table = {"level": [], "same": [], "other": []}
    for magnitude in STAIR_LEVELS:
        for sign in (-1, 1):
            same = [read for level, read, before in readings
                    if abs(level - sign * magnitude) < 0.5 and before * sign > 0]
            other = [read for level, read, before in readings
                     if abs(level - sign * magnitude) < 0.5 and before * sign < 0]
            if not same or not other:
                raise FlipFlopError(f"the staircase has no reading at {sign * magnitude} mV after both signs")
            table["level"].append(sign * magnitude)
            table["same"].append(float(np.mean(same)))
            table["other"].append(float(np.mean(other)))
    order = np.argsort(table["level"])
    result = {key: np.asarray(values)[order] for key, values in table.items()}
    for key in ("same", "other"):
        if np.any(np.diff(result[key]) <= 0):
            raise FlipFlopError(f"the master's reading after a bit of the {key} sign does not rise with the level")
    return result


def readout_curve(folder):
    """How the master, read at the crossing over the tracking gain, follows held input levels of +-25 to
    250 mV with the tap at zero: the level, and the reading after a bit of the same and of the other sign."""
    folder = Path(folder)
    gain = tracking_gain(bisections(folder))
    return readout_table(compression_readings(read_wrdata(folder / "compression.txt", COMPRESSION), gain))


# ---- stage 4: moving inputs ----

MOVING_FLIP_FLOPS = 4
MOVING = [f"{kind}{i}" for i in range(MOVING_FLIP_FLOPS) for kind in ("level", "master")] + ["clock0", "clock1"]
# the bits read, each after two bits at its flip-flop's previous level
MOVING_READS = range(3, 19, 3)
ROW_SPAN = 20.0


def moving_readings(wave, gain, centre, width):
    """(previous level, present level, reading) in mV at each bit read: the flip-flop's own input through the
    aperture (centre after the crossing, FWHM width) at that bit's crossing and at the one before, and the
    master at the crossing over the tracking gain. The two decisions before the bit must be the previous
    level's sign.

    The levels are read at the flip-flop's input, not at the source, because that is where the lane reads
    its latch input: behind 100 ohm the input lags the source and takes the master's kickback, 2.7 mV in
    the bit's direction after a decision of the other sign at tt."""
    t = wave["time"]
    readings = []
    for i in range(MOVING_FLIP_FLOPS):
        clock = wave[f"clock{i // 2}"]
        rising, falling = crossings(t, clock, 0.0, True), crossings(t, clock, 0.0, False)
        if len(rising) <= max(MOVING_READS) or len(falling) < max(MOVING_READS):
            raise FlipFlopError(f"moving flip-flop {i} saw {len(rising)} clock edges, too few")
        level = lambda at: float(through_aperture(t, wave[f"level{i}"], [at + centre], width)[0])
        for k in MOVING_READS:
            previous = level(rising[k - 1])
            for j in (k - 2, k - 1):
                fall = falling[falling > rising[j]][0]
                if (float(np.interp(fall - SWING_READ, t, wave[f"master{i}"])) > 0) != (previous > 0):
                    raise FlipFlopError(f"moving flip-flop {i} decided its held {previous * 1e3:.0f} mV as the "
                                        f"other sign at bit {j}")
            reading = float(np.interp(rising[k], t, wave[f"master{i}"])) / gain
            readings.append((previous * 1e3, level(rising[k]) * 1e3, reading * 1e3))
    return readings


def moving_table(readings):
    """The readings in rows: after a previous decision of the present level's sign ("same") and of the other
    sign ("other"), one row for each magnitude of the previous level, rising, with its present levels, rising,
    and their readings, mV. A negative present level is taken as its mirror, as the circuit is symmetric.

    {"same": {"previous": [...], "level": [[...], ...], "reading": [[...], ...]}, "other": {...}}"""
    mirrored = {"same": [], "other": []}
    for previous, level, reading in readings:
        if level < 0:
            previous, level, reading = -previous, -level, -reading
        mirrored["same" if previous > 0 else "other"].append((abs(previous), level, reading))
    table = {}
    for kind, found in mirrored.items():
        if not found:
            raise FlipFlopError(f"the moving readout has no row after a decision of the {kind} sign")
        # readings whose previous levels lie within ROW_SPAN of the row's first share its row
        rows = []
        for previous, level, reading in sorted(found):
            if not rows or previous - rows[-1][0][0] > ROW_SPAN:
                rows.append([])
            rows[-1].append((previous, level, reading))
        table[kind] = {"previous": [], "level": [], "reading": []}
        for row in rows:
            previous = float(np.mean([p for p, _, _ in row]))
            level, reading = np.array(sorted((x, r) for _, x, r in row)).T
            if len(level) < 3 or np.any(np.diff(level) <= 0):
                raise FlipFlopError(f"the moving readout after {previous:.0f} mV of the {kind} sign has too few "
                                    "levels")
            if np.any(np.diff(reading) <= 0):
                raise FlipFlopError(f"the moving readout after {previous:.0f} mV of the {kind} sign does not rise "
                                    "with the level")
            table[kind]["previous"].append(previous)
            table[kind]["level"].append(level)
            table[kind]["reading"].append(reading)
    return table


def moving_curve(folder, flip, name="moving.txt"):
    """The moving readout from one run of stage 4, with the tracking gain and the aperture of flip."""
    wave = read_wrdata(Path(folder) / name, MOVING)
    return moving_table(moving_readings(wave, flip["track_gain"], flip["aperture_center_ps"] * 1e-12,
                                        flip["aperture_width_ps"] * 1e-12))


def moving_shifts(readings, held, tap_share):
    """Each reading with the tap's share taken out (tap_share, mV, raises the threshold after a 1) less the
    held readout at its level after a decision of the same kind, where the held table reaches, as
    (previous level, present level, shift)."""
    levels = np.asarray(held["level"], dtype=float)
    low, high = levels[levels > 0].min(), levels.max()
    shifts = []
    for previous, level, reading in readings:
        if level < 0:
            previous, level, reading = -previous, -level, -reading
        key = "same" if previous > 0 else "other"
        if low <= level <= high:
            without = reading + np.sign(previous) * tap_share
            shifts.append((previous, level, without - float(np.interp(level, held["level"], held[key]))))
    if not any(p > 0 for p, _, _ in shifts) or not any(p < 0 for p, _, _ in shifts):
        raise FlipFlopError("the moving readout has no level inside the held table after both signs")
    return shifts


# ---- the figures ----

def measure_all(folder):
    """The figures, with the static thresholds and the full-scale decision shifts behind the DAC curves."""
    folder = Path(folder)
    dc = dc_thresholds(folder)
    found = bisections(folder)
    gain = tracking_gain(found)
    shifts = decision_shifts(found)
    wave = read_wrdata(folder / "main.txt", MAIN)
    bits = data_decisions(wave)
    figures = data_figures(wave, bits)
    events = tap_traces(wave, bits)

    times = [found[i]["readings"][-1]["pulse"] for i in APERTURE]
    if any(u is None for u in times):
        raise FlipFlopError("an aperture probe carries no pulse")
    reference = found[APERTURE_REFERENCE]["threshold"]
    centre, width = aperture(times, [reference - found[i]["threshold"] for i in APERTURE])

    # Sensitivity: the least input above the latch's threshold (after a 0) for which q reaches 0.9 of
    # the swing it held before the edge by the clock's falling crossing, where the slave stops
    # following the master. Below the two bisections' resolution the figure is that resolution.
    resolution = (found[SENSITIVITY]["bracket"] + found[APERTURE_REFERENCE]["bracket"]) / 2
    sensitivity = found[SENSITIVITY]["threshold"] - reference
    if sensitivity < -2 * resolution:
        raise FlipFlopError(f"the full-swing level lies {-sensitivity * 1e3:.2f} mV below the threshold")
    sensitivity = max(sensitivity, resolution)
    # Readout against decisions: the master at the crossing, interpolated to the bisected threshold,
    # over the tracking gain; the row takes the flip-flop with the full tap.
    agreement = {}
    for i in (ZERO, TAP_UP, THRESHOLD_UP, THRESHOLD_DOWN, TRIM_UP, TRIM_DOWN):
        readings = found[i]["readings"]
        agreement[i] = abs(readout_at([r["level"] for r in readings], [r["readout"] for r in readings],
                                      found[i]["threshold"])) / gain

    # the tap's fractions against the static shift at the probes' code
    dc_tap = dc["tap"] - dc["tap"][0]
    toggles = [e for e in events if e["toggled"]]
    readout = readout_table(compression_readings(read_wrdata(folder / "compression.txt", COMPRESSION), gain))
    at_150 = np.abs(readout["level"]) == 150
    figures |= {
        "readout_150mv_same_pct": float(np.mean(np.abs(readout["same"][at_150]))) / 150 * 100,
        "readout_150mv_other_pct": float(np.mean(np.abs(readout["other"][at_150]))) / 150 * 100,
        "tap_settle_ps": max(e["settle"] for e in toggles) * 1e12,
        "tap_fraction_toggle": tap_fraction(events, True, gain, dc_tap[PROBE_CODE]),
        "tap_fraction_repeat": tap_fraction(events, False, gain, dc_tap[PROBE_CODE]),
        "track_gain": gain,
        "aperture_center_ps": centre * 1e12,
        "aperture_width_ps": width * 1e12,
        "sensitivity_mv": sensitivity * 1e3,
        "thr_agreement_mv": agreement[TAP_UP] * 1e3,
        "thr_agreement_zero_mv": agreement[ZERO] * 1e3,
        "thr_agreement_dac_mv": max(agreement[i] for i in (THRESHOLD_UP, THRESHOLD_DOWN, TRIM_UP, TRIM_DOWN)) * 1e3,
        "tap_fs_mv": shifts["tap"] * 1e3,
        "thr_fs_mv": min(shifts["thr_up"], -shifts["thr_down"]) * 1e3,
        "trim_pos_mv": shifts["trim_up"] * 1e3,
        "trim_neg_mv": -shifts["trim_down"] * 1e3,
        "idd_ma": max(figures["idd_data_ma"], figures["idd_error_ma"]),
        "tap_launches": float(len(toggles)),
        "tap_repeats": float(len(events) - len(toggles)),
    }

    # the moving readout against the held one, the tap's share at the deck's code taken out
    code = moving_code(folder)
    wave = read_wrdata(folder / "moving.txt", MOVING)
    readings = moving_readings(wave, gain, centre, width)
    table = moving_table(readings)
    tap_share = curves(dc, shifts)["tap_mv"][code + FULL_CODE] * figures["tap_fraction_repeat"]
    found = moving_shifts(readings, readout, tap_share)
    same = [shift for previous, _, shift in found if previous > 0]
    other = [shift for previous, _, shift in found if previous < 0]
    figures |= {
        "readout_moving_tap_code": float(code),
        "readout_moving_shift_mv": float(np.mean(same + other)),
        "readout_moving_shift_same_mv": float(np.mean(same)),
        "readout_moving_shift_other_mv": float(np.mean(other)),
        "readout_moving_previous_mv": previous_effect(table),
    }
    return figures, dc, shifts


def moving_code(folder):
    path = Path(folder) / "moving_tap.txt"
    try:
        return int(float(path.read_text().split()[0]))
    except (OSError, ValueError, IndexError):
        raise FlipFlopError(f"{path} is missing or garbled") from None


def previous_effect(table):
    """The reading's rise for a previous level 100 mV higher (signed, with the present level positive): the
    mean over each pair of neighbouring rows of the moving table of their difference over their common
    levels."""
    effects = []
    for kind, sign in (("same", 1.0), ("other", -1.0)):
        rows = table[kind]
        for a in range(len(rows["previous"]) - 1):
            low, high = rows["level"][a], rows["level"][a + 1]
            common = np.linspace(max(low[0], high[0]), min(low[-1], high[-1]), 9)
            difference = np.interp(common, high, rows["reading"][a + 1]) - np.interp(common, low, rows["reading"][a])
            effects.append(sign * float(np.mean(difference)) / (rows["previous"][a + 1] - rows["previous"][a]) * 100)
    if not effects:
        raise FlipFlopError("the moving readout has one previous level of each sign, so no effect of it")
    return float(np.mean(effects))


def measure(folder):
    """Every figure of the flip-flop bench, as floats keyed by name; any figure not found raises."""
    return measure_all(folder)[0]


def curves(dc, shifts):
    """DAC curves (mV) for codes -31..31 from the static thresholds, scaled by the decisions at full scale.

    Every device is drawn without mismatch, so in DC a negative code mirrors the positive one; the
    decisions at -31 scale the negative side of the threshold and trim DACs, the tap's decision at +31
    both sides of the tap's."""
    result = {}
    for kind, up, down in (("tap", "tap", "tap"), ("thr", "thr_up", "thr_down"), ("trim", "trim_up", "trim_down")):
        static = dc[kind] - dc[kind][0]
        if static[FULL_CODE] <= 0:
            raise FlipFlopError(f"the {kind} DAC's full code does not raise the static threshold")
        scale_up = shifts[up] / static[FULL_CODE]
        scale_down = scale_up if down == up else -shifts[down] / static[FULL_CODE]
        curve = np.concatenate([-static[:0:-1] * scale_down, static * scale_up]) * 1e3
        if np.any(np.diff(curve) <= 0):
            raise FlipFlopError(f"the {kind} DAC's threshold does not rise with its signed code")
        result[f"{kind}_mv"] = curve
    return result


def dac_curves(folder):
    """The threshold shift (mV) each signed code -31..31 makes, for the tap, threshold and trim DACs."""
    folder = Path(folder)
    return curves(dc_thresholds(folder), decision_shifts(bisections(folder)))
