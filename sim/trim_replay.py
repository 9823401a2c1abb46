"""The logic's trim search replayed on a latch's decisions, and the thresholds and figures bisected from them."""
import numpy as np

from sim.measure import MeasureError

# edges (V): resolution, brackets, holds
RESOLUTION = 1e-3
UNTRIMMED_REACH = 0.064
# as wide as 6 probes bisect to the resolution: bands up to 53.6 mV at tt
MEMORY_REACH = 0.064
FULL_SCALE = 0.058
FULL_SCALE_REACH = 0.032
OTHER_END_REACH = 0.012
TRIMMED_REACH = 0.008
TRIMMED_NARROWER = 0.004
MEMORY_SLACK = 0.004
OTHER_MEMORY_SLACK = 0.006
LEAST_MEMORY = 0.7
HOLD_BEYOND = 0.03
LEVEL_LIMIT = 0.2


# ---- the logic's trim search ----

class TrimSearch:
    """rtl/trim_search.sv, one step at a time.

    A step holds one code; step() takes the sum of its samples and does what the RTL does at the step's
    last word: a step that sets the state (the trim at a far end) must decide zero at +31 and one at
    -31, or the search stops there with its time-out flag; three such checks come first (+31, -31,
    +31); each bisection probe is taken twice, each trial after a set step of its own, and counts as
    leaving the state only if both trials left it; the lower edge is bisected after zeros, the upper
    after ones, and the code ends at the middle of the two. `end` is "centre" or "stop"."""

    TOP, BOTTOM = 31, -31

    def __init__(self):
        self.code = self.TOP
        self.phase = "check"
        self.check = 0
        self.probing = False
        self.second = False
        self.first_left = False
        self.low, self.high = self.BOTTOM, self.TOP
        self.lower_edge = 0
        self.steps = 0
        self.done = self.timeout = False
        self.end = None

    def step(self, total):
        if self.done:
            return
        self.steps += 1
        decision = total > 0
        wanted = self.code == self.BOTTOM
        held = self.phase == "upper"
        far_end = self.BOTTOM if held else self.TOP
        left = decision != held
        if not self.probing and decision != wanted:
            self.done = self.timeout = True
            self.end = "stop"
        elif self.phase == "check":
            if self.check == 2:
                self.phase = "lower"
            else:
                self.code = self.BOTTOM if self.check == 0 else self.TOP
            self.check += 1
        elif not self.probing:
            self.probing = True
            self.code = (self.low + self.high) >> 1
        elif not self.second:
            self.probing = False
            self.second = True
            self.first_left = left
            self.code = far_end
        else:
            self.probing = self.second = False
            if (left and self.first_left) != held:
                self.low = self.code
            else:
                self.high = self.code
            if self.high - self.low != 1:
                self.code = far_end
            elif self.phase == "lower":
                self.lower_edge = self.low
                self.phase = "upper"
                self.low, self.high = self.BOTTOM, self.TOP
                self.code = self.BOTTOM
            else:
                # each edge lies half a code above the last code that decided one
                self.code = (self.lower_edge + self.low + 2) >> 1
                self.done = True
                self.end = "centre"


def search(trim, code):
    """The logic's trim search on the latch's decisions with zero input (the slice's cal = 1), from
    `code`, the trim's code before it. A generator, as threshold below.

    The RTL holds each step's code for HOLD_WORDS words (256 decisions) and sums the next SAMPLES words;
    here a step is as many decisions as its code needs. A probe is read once the trim DAC has settled:
    the first decision at a new code sees 40-96 % of the step and is left out, the second all but 0.1 mV
    (the failure notes). A step to a far end needs only the latch to take the state wanted: the trim
    there lies far past the edge, and the part of the step that the DAC has made by the first decision
    pushes the same way, so a first decision that takes the state stands; one that does not waits for
    the settled DAC, so that a stop is read only from that. Where the code stays, as from the last check
    to the first set step, one decision is enough.

    Both trials of a probe are simulated, although the simulation has no noise. The second trial's set
    step follows the first trial's probe rather than the previous probe, so the latch reaches the code
    from another history, and near an edge the two trials can disagree."""
    while not trim.done:
        moved = trim.code != code
        code = trim.code
        decision = yield 0.0, code
        if moved and (trim.probing or decision != (code == trim.BOTTOM)):
            decision = yield 0.0, code
        trim.step(1 if decision else -1)


# ---- thresholds on the decisions ----

class Edge:
    """Bisection of one edge: the input level above which a latch, after a decision of a given sign,
    decides one.

    The bracket is a guess: where all its probes decide alike, its untried end is probed too, and where
    that decides alike as well, the bracket moves past it at twice its width, up to LEVEL_LIMIT. The
    edge counts as found once the bracket is within the resolution and a decision of each sign has been
    seen at its ends."""

    def __init__(self, low, high, resolution=RESOLUTION):
        if not high - low > resolution > 0:
            raise MeasureError(f"a bracket of {low * 1e3:.2f} to {high * 1e3:.2f} mV cannot be bisected "
                               f"to {resolution * 1e3:.2f} mV")
        self.low, self.high, self.resolution = low, high, resolution
        self.width = high - low
        self.low_seen = self.high_seen = False

    def probe(self):
        """The next level to probe, or None once the edge is found."""
        # a bracket that halves to the resolution exactly is done, whatever the rounding
        if self.high - self.low > self.resolution * (1 + 1e-9):
            return (self.low + self.high) / 2
        if not self.low_seen:
            return self.low
        if not self.high_seen:
            return self.high
        return None

    def record(self, level, decision):
        if decision and level <= self.low:
            self._move(level, -1)
        elif not decision and level >= self.high:
            self._move(level, 1)
        elif decision:
            self.high, self.high_seen = level, True
        else:
            self.low, self.low_seen = level, True

    def _move(self, level, way):
        """The end probed at `level` decided as the far side of the edge would: the edge lies beyond it."""
        if abs(level) >= LEVEL_LIMIT:
            raise MeasureError(f"no decision change up to {level * 1e3:.0f} mV: the edge lies "
                               f"{'below' if way < 0 else 'above'} the levels probed")
        self.width *= 2
        far = float(np.clip(level + way * self.width, -LEVEL_LIMIT, LEVEL_LIMIT))
        if way < 0:
            self.low, self.high, self.low_seen, self.high_seen = far, level, False, True
        else:
            self.low, self.high, self.low_seen, self.high_seen = level, far, True, False

    def edge(self):
        return (self.low + self.high) / 2


def threshold(code, after_one, after_zero, memory):
    """Both edges of a latch at one trim code, bisected on its own decisions.

    A generator: it yields the input level and trim code for the latch's next decision and is sent
    that decision. The latch remembers its last decisions, so every probe follows one decision at a
    hold level HOLD_BEYOND past the other edge, on the side of the state wanted: above the edge after
    a zero (at most `memory` above the edge after a one) before a probe of the edge after a one, and
    below the edge after a one before a probe of the edge after a zero. The edge after a one comes
    first; after_zero(edge) gives the bracket of the other. Returns the edges (V) by the sign of the
    decision before them."""
    while (level := after_one.probe()) is not None:
        hold = after_one.high + memory + HOLD_BEYOND
        decision = yield hold, code
        if decision != 1:
            raise MeasureError(f"a hold at {hold * 1e3:.1f} mV did not put the latch in state 1")
        decision = yield level, code
        after_one.record(level, decision)
    low_edge = after_one.edge()
    other = after_zero(low_edge)
    while (level := other.probe()) is not None:
        hold = min(low_edge, other.low) - HOLD_BEYOND
        decision = yield hold, code
        if decision != 0:
            raise MeasureError(f"a hold at {hold * 1e3:.1f} mV did not put the latch in state 0")
        decision = yield level, code
        other.record(level, decision)
    return {1: low_edge, 0: other.edge()}


def middle(edges):
    """A latch's threshold: the middle of its edges after a one and after a zero."""
    return (edges[1] + edges[0]) / 2


def memory(edges):
    """How far a latch holds its last decision: the edge after a zero less the edge after a one."""
    return edges[0] - edges[1]


def predicted(level, memory, reach, slack=MEMORY_SLACK, least=None, most=None):
    """threshold's brackets for a latch whose threshold is expected at `level` (V) with a memory of
    `memory`: the edge after a one within `reach` of level - memory / 2, and the edge after a zero
    within `slack` of the measured edge after a one plus the memory. With `least` (and `most`), the
    memory is taken to lie between least and memory (or most) instead, give or take the slack."""
    lower = memory if least is None else least
    upper = memory if most is None else most
    return (Edge(level - memory / 2 - reach, level - memory / 2 + reach),
            lambda low_edge: Edge(low_edge + lower - slack, low_edge + upper + slack),
            upper + slack)


def from_search(code, lower, upper, lsb):
    """Where the threshold at `code` lies (V) by the edges that a search found, `lower` and `upper`, the
    last codes that decided one after zeros and after ones: each edge meets zero input half a code above
    its code, and the threshold lies midway. (The band between them is narrower than a threshold's:
    the search's probes follow a decision at a code on the way, not a hold.)"""
    if not (upper >= lower and lsb > 0):
        raise MeasureError(f"a search with edges at codes {lower} and {upper} and {lsb * 1e3:.2f} mV a code")
    return (code - (lower + upper + 1) / 2) * lsb


def programme(record, unit):
    """Every measurement of one latch: its threshold at code 0 (untrimmed) and at +31 and -31 (the
    trim's full scale), the logic's search, and its threshold at the code that the search reached
    (trimmed). A threshold is the middle of the edges after a one and after a zero, each kept in V.
    A generator, as threshold; `unit` is what the slice's two latches share with the deck.

    Both latches of a slice run theirs at once (offset_circuit.unit_lines says why), with the error
    latch's fb held: at its data latch's q held at one (Latches.park) for its untrimmed and full-scale
    thresholds, and for its search and trimmed threshold at its data latch's q parked as the sequencer
    leaves it, at the code its search reached with zero input, in the state its last probe left; an
    error latch's threshold moved by 6 mV between the two states (failure notes). So the data latch
    searches first and parks (unit["parked"], its masters) until the deck has read its q (unit["q"]),
    and before its search the error latch asks the deck to drive its fb with that (unit["hold"])."""
    data = record["kind"] == "d"
    if data:
        trim = yield from searched(record, 0)
        unit["parked"] = []
        while "q" not in unit:
            yield 0.0, trim.code
    untrimmed = yield from threshold(0, Edge(-UNTRIMMED_REACH, UNTRIMMED_REACH),
                                     lambda low_edge: Edge(low_edge, low_edge + MEMORY_REACH), MEMORY_REACH)
    record[0] = untrimmed
    # At any code but 0 a data latch keeps a fifth to a quarter less of its last decision, an error latch
    # about as much, so the first full-scale end takes a memory between those, and the other end from
    # the first end.
    band = memory(untrimmed)
    up = yield from threshold(31, *predicted(middle(untrimmed) + FULL_SCALE, band, FULL_SCALE_REACH, MEMORY_SLACK,
                                             LEAST_MEMORY * band))
    record[31] = up
    record[-31] = yield from threshold(-31, *predicted(2 * middle(untrimmed) - middle(up), memory(up),
                                                       OTHER_END_REACH, OTHER_MEMORY_SLACK))
    if not data:
        while "q" not in unit:
            yield 0.0, -31
        unit["hold"] = unit["q"]
        trim = yield from searched(record, -31)

    # The trimmed threshold where the search's edges put it, or where it stopped at a far end, that end's;
    # its band between those at code 0 and at the nearest far end, less TRIMMED_NARROWER: an error latch's
    # at its parked data latch's q was 1.3-5.8 mV narrower than at code 0 (20 error latches at tt).
    code = trim.code
    end = record[31] if code > 0 else record[-31] if code < 0 else untrimmed
    bands = sorted((memory(untrimmed), memory(end)))
    if record["end"] == "centre":
        lsb = (middle(record[31]) - middle(record[-31])) / 62
        level = from_search(code, trim.lower_edge, trim.low, lsb)
    else:
        level = middle(end)
    record["trimmed"] = yield from threshold(code, *predicted(level, sum(bands) / 2, TRIMMED_REACH, MEMORY_SLACK / 2,
                                                              bands[0] - TRIMMED_NARROWER, bands[1]))


def searched(record, code):
    """The logic's search from `code`, its outcome kept in the record; returns the search."""
    trim = TrimSearch()
    yield from search(trim, code)
    record.update(code=trim.code, steps=trim.steps, end=trim.end)
    if trim.end == "centre":
        record["search_edges"] = (trim.lower_edge, trim.low)
    return trim


# ---- figures ----

def summary(records):
    """The run's figures from every latch's record, in mV.

    trimmed_mv is the worst |threshold| at the code the search reached over every latch; sigma_mv the
    standard deviation (n - 1) of the untrimmed thresholds over the latches of both kinds; trim_span_mv
    the smaller of the full-scale shifts at +31 and -31 of the latch whose smaller one is least;
    samples the latches of the kind with fewer; end_stops the searches that stopped at a far end."""
    if not records:
        raise MeasureError("no latch records")
    rows = []
    for (kind, unit), record in sorted(records.items()):
        missing = [key for key in ("code", "end", 0, 31, -31, "trimmed") if key not in record]
        if missing:
            raise MeasureError(f"latch {kind}{unit} has no {missing[0]}")
        if record["end"] not in ("centre", "stop"):
            raise MeasureError(f"latch {kind}{unit}: a search that ended with {record['end']!r}")
        untrimmed = middle(record[0])
        rows.append({"kind": kind, "unit": unit, "untrimmed": untrimmed * 1e3,
                     "memory": memory(record[0]) * 1e3,
                     "up": (middle(record[31]) - untrimmed) * 1e3, "down": (untrimmed - middle(record[-31])) * 1e3,
                     "code": record["code"], "steps": record["steps"], "end": record["end"],
                     "trimmed": middle(record["trimmed"]) * 1e3})
    counts = {kind: sum(row["kind"] == kind for row in rows) for kind in "de"}
    if min(counts.values()) < 2:
        raise MeasureError(f"too few latches of a kind for a standard deviation: {counts}")
    column = lambda name, kind=None: np.array([row[name] for row in rows if kind in (None, row["kind"])], dtype=float)
    spans = np.minimum(column("up"), column("down"))
    figures = {
        "trimmed_mv": float(np.max(np.abs(column("trimmed")))),
        "sigma_mv": float(np.std(column("untrimmed"), ddof=1)),
        "samples": min(counts.values()),
        "trim_span_mv": float(np.min(spans)),
        "mean_mv": float(np.mean(column("untrimmed"))),
        "sigma_data_mv": float(np.std(column("untrimmed", "d"), ddof=1)),
        "sigma_error_mv": float(np.std(column("untrimmed", "e"), ddof=1)),
        "trim_span_data_mv": float(np.min(np.minimum(column("up", "d"), column("down", "d")))),
        "trim_span_error_mv": float(np.min(np.minimum(column("up", "e"), column("down", "e")))),
        "trim_lsb_up_mv": float(np.mean(column("up")) / 31),
        "trim_lsb_down_mv": float(np.mean(column("down")) / 31),
        "memory_mean_mv": float(np.mean(column("memory"))),
        "memory_max_mv": float(np.max(column("memory"))),
        "trimmed_sigma_mv": float(np.std(column("trimmed"), ddof=1)),
        "end_stops": sum(row["end"] == "stop" for row in rows),
        "steps_max": int(np.max(column("steps"))),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return figures, rows

