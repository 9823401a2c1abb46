"""Peak-distortion budget at the latch input, in mV, and the CTLE code and phase that maximise it.

    m = h0 - sum over k != 0, 1 of |h_k| - max over f of |h1 - f tap_mv[tap]|
        - |trimmed offset| - |TIA offset| - sensitivity

f is the tap's share after a toggle of the previous decision and after a repeat of it (the worse of
the two counts). The DAC curves hold the threshold shift in mV for the signed codes -31..+31, positive
raising the threshold (the tap's after a previous 1).
The trimmed offset is the data latch's: offset_d + trim_mv[trim_d].
"""
from dataclasses import dataclass

import numpy as np

CODES = np.arange(-31, 32)


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    h0_mv: float
    isi_mv: float
    h1_residual_toggle_mv: float
    h1_residual_repeat_mv: float
    offset_d_trimmed_mv: float
    offset_e_trimmed_mv: float
    tia_offset_mv: float
    sensitivity_mv: float

    @property
    def h1_residual_mv(self):
        """The worse of the residuals after a toggle and after a repeat, with its sign."""
        return max(self.h1_residual_toggle_mv, self.h1_residual_repeat_mv, key=abs)

    @property
    def margin_mv(self):
        return (self.h0_mv - self.isi_mv - abs(self.h1_residual_mv) - abs(self.offset_d_trimmed_mv)
                - abs(self.tia_offset_mv) - self.sensitivity_mv)


def curve(values):
    """A DAC curve as an array of 63 finite values."""
    values = np.asarray(values, dtype=float)
    if values.shape != (63,) or not np.all(np.isfinite(values)):
        raise BudgetError("a DAC curve needs 63 finite values, for the codes -31..+31")
    return values


def shift(values, code):
    """The threshold shift of a signed code."""
    if not -31 <= code <= 31:
        raise BudgetError(f"code {code} lies outside -31..+31")
    return float(curve(values)[code + 31])


def nearest_code(values, target_mv, scale=1.0):
    """The signed code whose shift, times scale, comes nearest target_mv; of two equally near, the smaller."""
    distance = np.abs(target_mv - scale * curve(values))
    return int(CODES[np.argmin(distance)])


def fractions(values):
    """The tap's shares (after a toggle, after a repeat), each a positive finite number."""
    values = tuple(float(value) for value in values)
    if len(values) != 2 or not all(np.isfinite(value) and value > 0 for value in values):
        raise BudgetError("the tap needs a positive share after a toggle and after a repeat")
    return values


def budget(h_mv, tap_fractions, tap_mv, tap_code, offset_d_trimmed_mv, offset_e_trimmed_mv, tia_offset_mv,
           sensitivity_mv):
    """The budget at the given cursors ({k: mV}) and codes; tap_fractions = (after a toggle, after a repeat)."""
    if 0 not in h_mv or 1 not in h_mv:
        raise BudgetError("the budget needs h0 and h1")
    toggle, repeat = fractions(tap_fractions)
    terms = [offset_d_trimmed_mv, offset_e_trimmed_mv, tia_offset_mv, sensitivity_mv, *h_mv.values()]
    if not np.all(np.isfinite(np.asarray(terms, dtype=float))):
        raise BudgetError("a budget term is not a finite number")
    if h_mv[0] <= 0:
        raise BudgetError(f"h0 = {h_mv[0]:.2f} mV: the pulse at the sampling instant is not positive")
    tap = shift(tap_mv, tap_code)
    return Budget(h0_mv=h_mv[0], isi_mv=sum(abs(value) for k, value in h_mv.items() if k not in (0, 1)),
                  h1_residual_toggle_mv=h_mv[1] - toggle * tap,
                  h1_residual_repeat_mv=h_mv[1] - repeat * tap,
                  offset_d_trimmed_mv=offset_d_trimmed_mv, offset_e_trimmed_mv=offset_e_trimmed_mv,
                  tia_offset_mv=tia_offset_mv, sensitivity_mv=sensitivity_mv)


@dataclass(frozen=True)
class Choice:
    code: int
    tau: float
    tap_code: int
    thr_code: int
    margin_mv: float
    threshold_reached: bool


def choose(sampled, ui, first, last, tap_fractions, tap_mv, thr_mv, sensitivity_mv, step=0.25e-12, reach=True):
    """The CTLE code and aperture-centre time tau that maximise the margin, offsets aside (they are
    measured on the slice only at the code chosen).

    sampled: {code: (time, y)}, the pulse through the aperture at each code (mV). For each code, tau
    runs over one UI about the peak of y. The tap takes the code whose worse residual, after a toggle or
    after a repeat, is least; a choice whose h0 lies beyond the threshold DAC's reach is taken only when
    no other is left, and says so. With reach False the threshold's reach is left out of the choice (it
    still says whether h0 lies within it)."""
    if not sampled:
        raise BudgetError("no pulse to choose from")
    shares = np.array(fractions(tap_fractions))[:, None] * curve(tap_mv)[None, :]
    thr_reach = curve(thr_mv).max()
    k = np.arange(first, last + 1)
    if not (first <= 0 and last >= 1):
        raise BudgetError("the cursors must run from at most 0 to at least 1")
    best = None
    for code, (time, y) in sorted(sampled.items()):
        peak = time[int(np.argmax(y))]
        taus = peak + np.arange(-ui / 2, ui / 2 + step / 2, step)
        instants = taus[:, None] + k[None, :] * ui
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise BudgetError(f"the cursors of code {code} fall outside its pulse's record")
        h = np.interp(instants, time, y)
        h0, h1 = h[:, k == 0][:, 0], h[:, k == 1][:, 0]
        isi = np.abs(h[:, (k != 0) & (k != 1)]).sum(axis=1)
        residual = np.abs(h1[:, None, None] - shares[None, :, :]).max(axis=1)
        tap = np.argmin(residual, axis=1)
        margin = h0 - isi - residual[np.arange(len(taus)), tap] - sensitivity_mv
        reached = h0 <= thr_reach
        order = np.argsort(-margin, kind="stable")
        reachable = order[reached[order]] if reach else order
        index = reachable[0] if len(reachable) else order[0]
        candidate = (bool(reached[index]), float(margin[index]), code, float(taus[index]), int(CODES[tap[index]]),
                     nearest_code(thr_mv, h0[index]))
        if best is None or rank(candidate, reach) > rank(best, reach):
            best = candidate
    reached, margin, code, tau, tap_code, thr_code = best
    return Choice(code=code, tau=tau, tap_code=tap_code, thr_code=thr_code, margin_mv=margin, threshold_reached=reached)


def rank(candidate, reach=True):
    """Reachable first (with reach), then the larger margin, then the smaller code."""
    reached, margin, code = candidate[:3]
    return (reached if reach else True, margin, -code)
