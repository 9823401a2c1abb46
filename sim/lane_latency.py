"""The path of one bit from the pad to the word register, stage by stage, read from the lane's waveforms."""
from dataclasses import dataclass

import numpy as np

# least sign agreement
LEAST_AGREEMENT = 0.9
STAGES = ("front_end", "sampling_wait", "flip_flop", "demux", "converter", "deser_capture", "deser_ck5",
          "deser_ck2p5", "deser_ck1g25", "word_register")


class LatencyError(RuntimeError):
    pass


@dataclass
class Wave:
    """A waveform and the level at which it is read: 0 for a differential pair, half the supply for CMOS."""
    name: str
    time: np.ndarray
    value: np.ndarray
    level: float = 0.0

    def crossings(self, rising=None):
        above = self.value > self.level
        if rising is None:
            index = np.nonzero(above[:-1] != above[1:])[0]
        elif rising:
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        v0, v1 = self.value[index], self.value[index + 1]
        return self.time[index] + (self.level - v0) / (v1 - v0) * (self.time[index + 1] - self.time[index])

    def bit(self, at):
        if not self.time[0] <= at <= self.time[-1]:
            raise LatencyError(f"{self.name} is read at {at * 1e12:.1f} ps, outside its waveform")
        return int(np.interp(at, self.time, self.value) > self.level)


@dataclass
class Clock:
    """The edges of one direction of a clock that a stage captures on."""
    name: str
    edges: np.ndarray

    def period(self):
        if len(self.edges) < 2:
            raise LatencyError(f"{self.name} has {len(self.edges)} edges, too few for a period")
        return float(np.median(np.diff(self.edges)))

    def last_before(self, at):
        """The last edge before an instant, within one period of it."""
        before = self.edges[self.edges < at]
        if not len(before) or at - before[-1] > 1.5 * self.period():
            raise LatencyError(f"no edge of {self.name} within a period before {at * 1e12:.1f} ps")
        return float(before[-1])

    def next_after(self, at):
        after = self.edges[self.edges > at]
        if not len(after):
            raise LatencyError(f"no edge of {self.name} after {at * 1e12:.1f} ps")
        return float(after[0])


def eye_centre(wave, bits, centres, shifts):
    """The shift from the bits' centres to the middle of the first run of shifts at which the wave's sign
    agrees with the bits most often: the centre of its eye, read on signs alone."""
    if centres[0] + shifts[0] < wave.time[0] or centres[-1] + shifts[-1] > wave.time[-1]:
        raise LatencyError(f"the shifts of {wave.name} reach outside the run")
    want = np.asarray(bits) == 1
    scores = np.array([np.mean((np.interp(centres + shift, wave.time, wave.value) > wave.level) == want)
                       for shift in shifts])
    best = int(np.argmax(scores))
    if scores[best] < LEAST_AGREEMENT:
        raise LatencyError(f"{wave.name} agrees in sign with {scores[best]:.2f} of the bits at best")
    last = best
    while last + 1 < len(scores) and scores[last + 1] == scores[best]:
        last += 1
    if best == 0 or last == len(scores) - 1:
        raise LatencyError(f"the eye of {wave.name} reaches the end of the shifts tried")
    return float((shifts[best] + shifts[last]) / 2)


def delay_after(wave, clock, since):
    """The node's median delay from the clock edge before each of its crossings after since."""
    crossings = wave.crossings()
    crossings = crossings[(crossings > since) & (crossings > clock.edges[0])]
    if not len(crossings):
        raise LatencyError(f"{wave.name} never changes after {clock.name} starts")
    edges = clock.edges[np.searchsorted(clock.edges, crossings) - 1]
    return float(np.median(crossings - edges))


def settled(wave, clock, edge, since):
    """When the node takes the value that a clock edge gives it: its last crossing before the clock's next
    edge, or, where that edge leaves the node unchanged, the edge plus the node's median delay after its
    clock. The second flag says which."""
    following = clock.next_after(edge)
    own = wave.crossings()
    own = own[(own > edge) & (own < following)]
    if len(own):
        return float(own[-1]), True
    return edge + delay_after(wave, clock, since), False


def trace(waves, clocks, value, pad_centre, sample_edge, load, since, pattern):
    """Each stage's time for one bit of the odd deserialiser's q7, the last bit of a word.

    waves: latch, q, demux, converter, capture, ck5_stage, ck2p5_stage, rxd (Wave); clocks: sample,
    demux, capture, ck5, ck2p5, ck1g25 (Clock). value is the bit as the flip-flop decided it, pad_centre the
    bit's centre at the pad, sample_edge the flip-flop's crossing that decided it, load the word register's
    load; pattern holds the bits sent, their centres at the pad and the shifts tried from there to the
    latch input. Returns the stage times in seconds, by name, and how many nodes changed for this bit."""
    # front end to eye centre
    at_latch = pad_centre + eye_centre(waves["latch"], *pattern)

    # capture edges, back from load
    ck1g25 = clocks["ck1g25"].last_before(load)
    ck2p5 = clocks["ck2p5"].last_before(ck1g25)
    ck5 = clocks["ck5"].last_before(ck2p5)
    capture = clocks["capture"].last_before(ck5)
    demux = clocks["demux"].last_before(capture)

    # stages forward from sampling
    times, own = [pad_centre, at_latch, sample_edge], []
    path = [("q", clocks["sample"], sample_edge, demux), ("demux", clocks["demux"], demux, capture),
            ("converter", None, None, capture), ("capture", clocks["capture"], capture, ck5),
            ("ck5_stage", clocks["ck5"], ck5, ck2p5), ("ck2p5_stage", clocks["ck2p5"], ck2p5, ck1g25),
            ("rxd", clocks["ck1g25"], ck1g25, load)]
    for name, clock, edge, taken in path:
        wave = waves[name]
        # The converter has no clock, so we read its delay from the demux output's crossings.
        if clock is None:
            clock, edge = Clock(waves["demux"].name, waves["demux"].crossings()), times[-1]
        at, changed = settled(wave, clock, edge, since)
        if not times[-1] <= at < taken:
            raise LatencyError(f"{wave.name} takes the bit at {at * 1e12:.1f} ps, outside "
                               f"{times[-1] * 1e12:.1f}-{taken * 1e12:.1f} ps")
        if wave.bit(taken) != value:
            raise LatencyError(f"{wave.name} holds {1 - value} where the next stage takes the bit")
        times.append(at)
        own.append(changed)
    times.append(load)
    return dict(zip(STAGES, np.diff(times))), sum(own)


def check_sum(stages, latency, ui, tolerance_ui=0.05):
    """The stages add up to the latency within the tolerance."""
    added = sum(stages.values()) / ui
    if abs(added - latency / ui) > tolerance_ui:
        raise LatencyError(f"the stages add up to {added:.3f} UI, the latency is {latency / ui:.3f} UI")
    return added
