#!/usr/bin/env python3
"""Known answers for the peak-distortion model, its estimates, its slice file and the bench's readings."""
import math
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[3]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import budget, cursors, estimate, slice_file  # noqa: E402
from sim import blocks  # noqa: E402
from sim.spice import SimulationError  # noqa: E402

UI = 50e-12
STEP = 0.25e-12


def raises(error, call, *args, **keywords):
    try:
        call(*args, **keywords)
    except error:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def staircase(levels, first=-2):
    """A pulse that sits flat at levels[j] for 40 ps around (first + j) UI, with 10 ps ramps between."""
    time = np.arange(-12 * UI, 40 * UI, STEP)
    knots_t, knots_v = [time[0]], [0.0]
    for j, level in enumerate(levels):
        centre = (first + j) * UI
        knots_t += [centre - 20e-12, centre + 20e-12]
        knots_v += [level, level]
    knots_t.append(time[-1])
    knots_v.append(0.0)
    return time, np.interp(time, knots_t, knots_v)


# ---- cursors ----

def test_cursors_of_a_known_pulse():
    # plateaus wider than the aperture: the cursors are the plateaus' levels
    levels = [0.0, 12.0, 200.0, 70.0, -9.0, 4.0, 0.0]
    time, pulse = staircase(levels)
    y = cursors.sampled(time, pulse, 4e-12)
    h = cursors.at(time, y, 0.0, UI, -2, 4)
    assert np.allclose([h[k] for k in range(-2, 5)], levels, atol=1e-9), h


def test_aperture_width():
    # a Gaussian pulse of 5 ps sigma through an aperture of 5 ps sigma peaks at 1/sqrt(2)
    time = np.arange(-2e-9, 2e-9, STEP)
    pulse = np.exp(-0.5 * (time / 5e-12) ** 2)
    y = cursors.sampled(time, pulse, 5e-12 * cursors.FWHM_PER_SIGMA)
    assert abs(y.max() - 1 / math.sqrt(2)) < 1e-3, y.max()
    assert abs(time[np.argmax(y)]) <= STEP
    raises(cursors.CursorError, cursors.sampled, time, pulse, 0.0)
    raises(cursors.CursorError, cursors.sampled, time, pulse[:-1], 5e-12)


def test_settled_baseline():
    time, pulse = staircase([0.0, 10.0, 100.0, 30.0])
    lifted = cursors.settled(time, pulse - 0.7, UI)
    assert np.allclose(lifted, pulse, atol=1e-12)


def test_bit_margins():
    h = {-1: 10.0, 0: 100.0, 1: 40.0, 2: -5.0}
    symbols = np.array([0, 0, 1, 1, -1, 1, -1, -1, 1, 0])
    s = symbols.astype(float)
    # the tap's share after a toggle and after a repeat, in both orders
    for shares in ((30.0, 36.0), (36.0, 30.0)):
        margins, index = cursors.bit_margins(symbols, h, 3.0, shares)
        expected = {}
        for n in range(len(s)):
            if s[n] == 0 or n + 1 >= len(s):
                continue
            x = 10 * s[n + 1] + 100 * s[n] + 40 * (s[n - 1] if n >= 1 else 0) - 5 * (s[n - 2] if n >= 2 else 0)
            previous = s[n - 1] if n >= 1 else 0
            before = s[n - 2] if n >= 2 else 0
            tap = shares[0] if previous != before else shares[1]
            expected[n] = s[n] * (x - 3.0 - tap * previous)
        assert list(index) == sorted(expected), index
        assert np.allclose(margins, [expected[n] for n in index]), (shares, margins)
    # bit 3 (a one after a one after rest) takes the toggle's share, bits 4 and 8 (after 1, 1 and after
    # -1, -1) the repeat's
    margins, index = cursors.bit_margins(symbols, h, 3.0, (30.0, 36.0))
    by_bit = dict(zip(index.tolist(), margins.tolist()))
    assert abs(by_bit[3] - (-10 + 100 + 40 - 3 - 30)) < 1e-9, by_bit[3]
    assert abs(by_bit[4] - -(10 - 100 + 40 - 5 - 3 - 36)) < 1e-9, by_bit[4]
    assert abs(by_bit[8] - (100 - 40 + 5 - 3 + 36)) < 1e-9, by_bit[8]
    # a tap of the wrong sign must lower the worst margin
    wrong, _ = cursors.bit_margins(symbols, h, 3.0, (-36.0, -36.0))
    assert wrong.min() < margins.min() - 50
    raises(cursors.CursorError, cursors.bit_margins, symbols, {0: 100.0}, 0.0, (0.0, 0.0))
    raises(cursors.CursorError, cursors.bit_margins, np.array([1, 2, -1]), h, 0.0, (0.0, 0.0))
    raises(cursors.CursorError, cursors.bit_margins, symbols, h, 0.0, (36.0,))
    raises(cursors.CursorError, cursors.bit_margins, symbols, h, 0.0, (36.0, math.nan))


def test_toggled():
    assert list(cursors.toggled([1, 1, -1, -1, 1, -1])) == [False, True, False, True, False, True]
    assert list(cursors.tap_shift_each([1, 1, -1, -1, 1], (3.0, 5.0))) == [5.0, 3.0, 5.0, 3.0, 5.0]


def test_read_through():
    # a reading that halves every level after a decision of the other sign and keeps it after the same
    readout = {"level": [-200.0, -100.0, 100.0, 200.0], "same": [-200.0, -100.0, 100.0, 200.0],
               "other": [-100.0, -50.0, 50.0, 100.0]}
    x = np.array([150.0, 150.0, -150.0, -150.0, 300.0])
    previous = np.array([1.0, -1.0, 1.0, -1.0, 1.0])
    assert np.allclose(cursors.read_through(x, previous, readout), [150.0, 75.0, -75.0, -150.0, 200.0])
    # through the table, a one after a zero (or after nothing) loses half of its input, and its margin with it
    h = {0: 100.0, 1: 0.0}
    symbols = np.array([-1, 1, 1])
    plain, _ = cursors.bit_margins(symbols, h, 0.0, (0.0, 0.0))
    read, _ = cursors.bit_margins(symbols, h, 0.0, (0.0, 0.0), readout)
    assert np.allclose(plain, [100.0, 100.0, 100.0]) and np.allclose(read, [50.0, 50.0, 100.0]), (plain, read)
    raises(cursors.CursorError, cursors.read_through, x, previous, readout | {"level": [200.0, 100.0, -100.0, -200.0]})
    raises(cursors.CursorError, cursors.read_through, x, previous, readout | {"other": [1.0, 2.0]})


def test_read_moving():
    # after a decision of the level's sign, 0.9 of the level plus a tenth of the previous level above 100 mV;
    # after one of the other sign, 0.9 of the level less 20 mV whatever the previous level
    table = {"same": {"previous": [100.0, 200.0], "level": [[0.0, 200.0], [0.0, 200.0]],
                      "reading": [[0.0, 180.0], [10.0, 190.0]]},
             "other": {"previous": [100.0], "level": [[0.0, 200.0]], "reading": [[-20.0, 160.0]]}}
    x = [100.0, 100.0, 100.0, 300.0, 100.0, -100.0, -100.0]
    previous_level = [150.0, 50.0, 300.0, 100.0, -150.0, -150.0, 120.0]
    previous_decision = [1.0, 1.0, 1.0, 1.0, -1.0, -1.0, 1.0]
    assert np.allclose(cursors.read_moving(x, previous_level, previous_decision, table),
                       [95.0, 90.0, 100.0, 180.0, 70.0, -95.0, -70.0])
    # h0 100 and h1 50 mV at a threshold of 5 mV: x = 150, -50, -150 after 100, 150, -50
    margins, index = cursors.moving_margins(np.array([1, 1, -1, -1]), {0: 100.0, 1: 50.0}, 5.0, table)
    assert list(index) == [1, 2, 3] and np.allclose(margins, [130.0, 30.0, 140.0]), (margins, index)
    bad = table | {"same": table["same"] | {"previous": [200.0, 100.0]}}
    raises(cursors.CursorError, cursors.read_moving, x, previous_level, previous_decision, bad)
    bad = table | {"other": {"previous": [100.0], "level": [[200.0, 0.0]], "reading": [[-20.0, 160.0]]}}
    raises(cursors.CursorError, cursors.read_moving, x, previous_level, previous_decision, bad)


# ---- budget ----

LINEAR = 2.0 * np.arange(-31, 32)


def test_budget_terms():
    h = {-1: 10.0, 0: 200.0, 1: 60.0, 2: -5.0, 3: 3.0}
    # after a toggle 0.9 of the tap's 62 mV, after a repeat 0.95: the toggle is worse
    terms = budget.budget(h, (0.9, 0.95), LINEAR, 31, offset_d_trimmed_mv=-1.5, offset_e_trimmed_mv=0.5,
                          tia_offset_mv=-2.0, sensitivity_mv=5.0)
    assert terms.isi_mv == 18.0
    assert abs(terms.h1_residual_toggle_mv - (60.0 - 0.9 * 62.0)) < 1e-12
    assert abs(terms.h1_residual_repeat_mv - (60.0 - 0.95 * 62.0)) < 1e-12
    assert abs(terms.h1_residual_mv - 4.2) < 1e-9
    assert abs(terms.margin_mv - (200 - 18 - 4.2 - 1.5 - 2.0 - 5.0)) < 1e-9
    # in the other order the repeat is worse, by the same amount
    swapped = budget.budget(h, (0.95, 0.9), LINEAR, 31, -1.5, 0.5, -2.0, 5.0)
    assert abs(swapped.h1_residual_repeat_mv - 4.2) < 1e-9 and abs(swapped.margin_mv - terms.margin_mv) < 1e-9
    # the worse keeps its sign: a repeat share past h1 leaves -8.2 mV against the toggle's +1.1
    over = budget.budget(h, (0.95, 1.1), LINEAR, 31, -1.5, 0.5, -2.0, 5.0)
    assert abs(over.h1_residual_mv + 8.2) < 1e-9, over
    # a swapped sign of h1 wants a negative tap and leaves the same residual, of the other sign
    flipped = budget.budget(h | {1: -60.0}, (0.9, 0.95), LINEAR, -31, -1.5, 0.5, -2.0, 5.0)
    assert abs(flipped.h1_residual_mv + terms.h1_residual_mv) < 1e-12 and flipped.margin_mv == terms.margin_mv
    assert budget.nearest_code(LINEAR, 60.0, 0.9) == 31 and budget.nearest_code(LINEAR, -60.0, 0.9) == -31
    assert budget.nearest_code(LINEAR, 21.0) == 10 and budget.nearest_code(LINEAR, 23.0) == 11
    raises(budget.BudgetError, budget.budget, {0: 200.0}, (0.9, 0.9), LINEAR, 0, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (0.9, 0.9), LINEAR[:-1], 0, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (0.9, 0.9), LINEAR, 32, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (math.nan, 0.9), LINEAR, 0, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (0.9,), LINEAR, 0, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (0.9, -0.9), LINEAR, 0, 0, 0, 0, 5)
    raises(budget.BudgetError, budget.budget, h, (0.9, 0.9), LINEAR, 0, 0, 0, math.nan, 5)


def test_choice_in_both_orders():
    # code 3 is worse (larger h1 than the tap reaches), code 8 better; either order picks code 8
    better = staircase([0.0, 5.0, 180.0, 40.0, 3.0, 0.0])
    worse = staircase([0.0, 5.0, 190.0, 150.0, 3.0, 0.0])
    for order in ({3: worse, 8: better}, {8: better, 3: worse}):
        sampled = {code: (t, cursors.sampled(t, p, 4e-12)) for code, (t, p) in order.items()}
        choice = budget.choose(sampled, UI, -1, 4, (1.0, 1.0), LINEAR, 8.0 * np.arange(-31, 32), 5.0)
        assert choice.code == 8 and choice.tap_code == 20 and choice.threshold_reached, choice
        assert abs(choice.margin_mv - (180 - 8 - 0 - 5)) < 1e-6, choice
        assert abs(choice.tau) < 20e-12
        # shares of 0.8 and 1.0 (either order): code 22 leaves 4.8 and 4 mV, code 23 3.2 and 6 mV
        for shares in ((0.8, 1.0), (1.0, 0.8)):
            choice = budget.choose(sampled, UI, -1, 4, shares, LINEAR, 8.0 * np.arange(-31, 32), 5.0)
            assert choice.code == 8 and choice.tap_code == 22, choice
            assert abs(choice.margin_mv - (180 - 8 - 4.8 - 5)) < 1e-6, choice
    # h0 beyond the threshold DAC's reach is taken only when nothing else is left
    sampled = {3: (worse[0], cursors.sampled(*worse, 4e-12)), 8: (better[0], cursors.sampled(*better, 4e-12))}
    choice = budget.choose(sampled, UI, -1, 4, (1.0, 1.0), LINEAR, 1.0 * np.arange(-31, 32) * 6.0, 5.0)
    assert choice.code == 8 and choice.threshold_reached
    wide = staircase([0.0, 150.0, 190.0, 150.0, 3.0, 0.0])
    choice = budget.choose({5: (wide[0], cursors.sampled(*wide, 4e-12))}, UI, -1, 4, (1.0, 1.0), LINEAR,
                           1.0 * np.arange(-31, 32), 5.0)
    assert choice.code == 5 and not choice.threshold_reached
    raises(budget.BudgetError, budget.choose, {}, UI, -1, 4, (1.0, 1.0), LINEAR, LINEAR, 5.0)
    raises(budget.BudgetError, budget.choose, sampled, UI, -1, 4, (1.0, 0.0), LINEAR, LINEAR, 5.0)


# ---- estimates ----

def test_noise_through_the_aperture():
    # white noise S through a Gaussian aperture: sigma^2 = S^2 / (4 sqrt(pi) sigma_a)
    frequency = np.arange(1, 4001) * 50e6
    density = np.full(len(frequency), 10e-9)
    sigma_a = 4e-12
    found = estimate.noise_rms(frequency, density, sigma_a * cursors.FWHM_PER_SIGMA)
    assert abs(found / math.sqrt(10e-9 ** 2 / (4 * math.sqrt(math.pi) * sigma_a)) - 1) < 0.01, found
    raises(cursors.CursorError, estimate.noise_rms, frequency[:-1], density, 1e-11)
    raises(cursors.CursorError, estimate.noise_rms, frequency, density * np.nan, 1e-11)


def test_error_rate_known_answers():
    time, pulse = staircase([0.0, 0.0, 10.0, 0.0, 0.0, 0.0])
    h1 = staircase([0.0, 0.0, 10.0, 4.0, 0.0, 0.0])
    sigma = 1.5
    none = (0.0, 0.0)
    alone = estimate.log10_ber(time, pulse, [0.0], UI, -1, 3, none, 0.0, 0.0, sigma, 0.0)[0]
    assert abs(alone - math.log10(norm.cdf(-10 / sigma))) < 1e-6, alone
    with_h1 = estimate.log10_ber(*h1, [0.0], UI, -1, 3, none, 0.0, 0.0, sigma, 0.0)[0]
    expected = math.log10(0.5 * (norm.cdf(-14 / sigma) + norm.cdf(-6 / sigma)))
    assert abs(with_h1 - expected) < 1e-6, with_h1
    tapped = estimate.log10_ber(*h1, [0.0], UI, -1, 3, (4.0, 4.0), 0.0, 0.0, sigma, 0.0)[0]
    assert abs(tapped - alone) < 1e-6
    wrong = estimate.log10_ber(*h1, [0.0], UI, -1, 3, (-4.0, -4.0), 0.0, 0.0, sigma, 0.0)[0]
    assert wrong > with_h1 + 1
    # h1 of 4 and h2 of 3 mV, the tap at 2 mV after a toggle and 4 after a repeat: after a toggle
    # (s2 = -s1) the level is 10 + (4 - 2 - 3) s1, after a repeat 10 + (4 - 4 + 3) s1; swapped,
    # 10 + (4 - 4 - 3) s1 and 10 + (4 - 2 + 3) s1
    both = staircase([0.0, 0.0, 10.0, 4.0, 3.0, 0.0])
    found = estimate.log10_ber(*both, [0.0], UI, -1, 3, (2.0, 4.0), 0.0, 0.0, sigma, 0.0)[0]
    expected = math.log10(np.mean(norm.cdf(-np.array([9.0, 11.0, 13.0, 7.0]) / sigma)))
    assert abs(found - expected) < 1e-6, (found, expected)
    swapped = estimate.log10_ber(*both, [0.0], UI, -1, 3, (4.0, 2.0), 0.0, 0.0, sigma, 0.0)[0]
    expected = math.log10(np.mean(norm.cdf(-np.array([7.0, 13.0, 15.0, 5.0]) / sigma)))
    assert abs(swapped - expected) < 1e-6, (swapped, expected)
    # a threshold of 2 mV: ones lose 2 mV, zeros gain 2 mV
    shifted = estimate.log10_ber(time, pulse, [0.0], UI, -1, 3, none, 2.0, 0.0, sigma, 0.0)[0]
    expected = math.log10(0.5 * (norm.cdf(-8 / sigma) + norm.cdf(-12 / sigma)))
    assert abs(shifted - expected) < 1e-6, shifted
    raises(cursors.CursorError, estimate.log10_ber, time, pulse, [0.0], UI, -1, 3, none, 0.0, 0.0, 0.0, 0.0)
    raises(cursors.CursorError, estimate.log10_ber, time, pulse, [0.0], UI, -1, 3, (1.0,), 0.0, 0.0, sigma, 0.0)
    raises(cursors.CursorError, estimate.log10_ber, time, pulse, [0.0], UI, -1, 3, none, math.nan, 0.0, sigma, 0.0)
    raises(cursors.CursorError, estimate.log10_ber, time, pulse, [0.0], UI, -1, 1, none, 0.0, 0.0, sigma, 0.0)


def test_eye_width():
    taus = np.arange(-30e-12, 30.01e-12, 1e-12)
    # log10 rate 0 at +-20 ps, -30 at the centre: -12 at +-20 sqrt(0.6) ps
    values = -30 + 30 * (taus / 20e-12) ** 2
    expected = 2 * 20e-12 * math.sqrt(18 / 30)
    assert abs(estimate.eye_width(taus, values, 0.0) - expected) < 0.2e-12
    assert abs(estimate.eye_width(taus, values[::-1], 0.0) - expected) < 0.2e-12
    assert estimate.eye_width(taus, values + 20, 0.0) == 0.0
    raises(cursors.CursorError, estimate.eye_width, taus, np.full(len(taus), -20.0), 0.0)
    raises(cursors.CursorError, estimate.eye_width, taus[::-1], values, 0.0)


# ---- slice file ----

def a_slice():
    return {"corner": "tt", "ui_ps": 50.0, "err_index": 12, "mission_ctle": 7, "phase_ps": -5.0, "cursor_first": -1,
            "cursors_mv": {code: [1.0 + code, 200.0 - code, 50.0, -3.0, 2.0, 1.0, 0.5, 0.25, 0.125, 0.0625]
                           for code in range(16)},
            "cursors_gain1_mv": {code: [0.5 + code, 100.0 - code, 25.0, -1.5, 1.0, 0.5, 0.25, 0.125, 0.0625, 0.03125]
                                 for code in range(16)},
            "tap_fraction_toggle": 0.83, "tap_fraction_repeat": 0.93, "noise_mv": 1.6, "noise_gain1_mv": 1.4,
            "offset_d_mv": -7.2, "offset_e_mv": -23.3, "tia_offset_mv": 0.8, "tia_offset_gain1_mv": 0.45,
            "memory_d_mv": 18.7, "memory_e_mv": 25.7, "rcal_offset_mv": 1.9, "rcal_noise_mv": 0.35,
            "tap_mv": list(6.0 * np.arange(-31, 32)), "thr_mv": list(7.5 * np.arange(-31, 32)),
            "trim_d_mv": list(1.8 * np.arange(-31, 32)), "trim_e_mv": list(1.7 * np.arange(-31, 32)),
            "rcal_mv": list(2.6 * (8 - np.arange(16)))}


def test_slice_file_round_trip():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "slice.txt"
        slice_file.write(path, a_slice(), ["made by a test"])
        text = path.read_text()
        lines = [line for line in text.splitlines() if line and not line.startswith("#")]
        assert lines[0] == "anolat_slice 3", lines[0]
        assert text.startswith("# made by a test\n")
        assert sum(line.startswith("cursors_mv ") for line in lines) == 16
        assert sum(line.startswith("cursors_gain1_mv ") for line in lines) == 16
        assert lines[lines.index("cursor_first -1") + 1].startswith("cursors_mv 0 1.0000 200.0000 50.0000")
        assert "cursors_gain1_mv 3 3.5000 97.0000 25.0000" in text
        for key in ("tap_mv", "thr_mv", "trim_d_mv", "trim_e_mv"):
            line = next(line for line in lines if line.startswith(key + " "))
            assert len(line.split()) == 64, key
        assert next(line for line in lines if line.startswith("rcal_mv ")).split()[1:3] == ["20.8000", "18.2000"]
        back = slice_file.read(path)
        original = a_slice()
        for key, value in original.items():
            if isinstance(value, str):
                assert back[key] == value
            elif isinstance(value, dict):
                assert all(np.allclose(back[key][code], value[code], atol=1e-4) for code in value)
            else:
                assert np.allclose(back[key], value, atol=1e-3), key


def test_slice_file_rejects():
    with tempfile.TemporaryDirectory() as folder:
        good = Path(folder) / "good.txt"
        slice_file.write(good, a_slice())
        text = good.read_text()
        lines = text.splitlines()
        bad_cases = {
            "no version line": text.replace("anolat_slice 3\n", ""),
            "another version": text.replace("anolat_slice 3", "anolat_slice 2"),
            "a negative memory band": text.replace("memory_e_mv 25.7", "memory_e_mv -25.7"),
            "a missing key": "\n".join(line for line in lines if not line.startswith("noise_mv")),
            "a missing code": "\n".join(line for line in lines if not line.startswith("cursors_mv 9 ")),
            "a short curve": text.replace("tap_mv -186.0000 ", "tap_mv "),
            "a second key": text + "noise_mv 2\n",
            "an unknown key": text + "gain_db 3\n",
            "a garbled number": text.replace("noise_mv 1.6", "noise_mv 1.6x"),
            "a ragged cursor line": text.replace("cursors_mv 3 4.0000", "cursors_mv 3"),
            "too few cursors": "\n".join(" ".join(line.split()[:8]) if line.startswith("cursors_mv") else line
                                         for line in lines),
            "a mission code out of range": text.replace("mission_ctle 7", "mission_ctle 16"),
            "a corner of two words": text.replace("corner tt", "corner t t"),
            "a missing gain-1 key": "\n".join(line for line in lines if not line.startswith("tia_offset_gain1_mv")),
            "a missing gain-1 code": "\n".join(line for line in lines if not line.startswith("cursors_gain1_mv 9 ")),
            "a second gain-1 code": text + "cursors_gain1_mv 9 " + " ".join(["1.0"] * 10) + "\n",
            "a gain-1 cursor count of its own": text.replace("cursors_gain1_mv 3 3.5000", "cursors_gain1_mv 3"),
            "a negative gain-1 noise": text.replace("noise_gain1_mv 1.4", "noise_gain1_mv -1.4"),
            "a negative comparator noise": text.replace("rcal_noise_mv 0.35", "rcal_noise_mv -0.35"),
            "15 rcal values": text.replace("rcal_mv 20.8000 ", "rcal_mv "),
            "17 rcal values": text.replace("rcal_mv 20.8000 ", "rcal_mv 23.4000 20.8000 "),
            "a garbled rcal value": text.replace("rcal_mv 20.8000 ", "rcal_mv 20.8O00 "),
            "a missing rcal_mv": "\n".join(line for line in lines if not line.startswith("rcal_mv")),
        }
        for name, case in bad_cases.items():
            path = Path(folder) / "bad.txt"
            path.write_text(case)
            try:
                slice_file.read(path)
            except slice_file.SliceFileError:
                continue
            raise AssertionError(f"the reader accepted a slice file with {name}")
        raises(slice_file.SliceFileError, slice_file.read, Path(folder) / "missing.txt")
        blank = Path(folder) / "blank.txt"
        blank.write_text("# only a comment\n\n" + text)
        assert slice_file.read(blank)["mission_ctle"] == 7
        broken = a_slice()
        broken["cursors_mv"][4] = broken["cursors_mv"][4][:-1]
        raises(slice_file.SliceFileError, slice_file.write, Path(folder) / "x.txt", broken)
        broken = a_slice()
        broken["rcal_mv"] = broken["rcal_mv"][:15]
        raises(slice_file.SliceFileError, slice_file.write, Path(folder) / "x.txt", broken)
        broken = a_slice()
        del broken["cursors_gain1_mv"]
        raises(slice_file.SliceFileError, slice_file.write, Path(folder) / "x.txt", broken)
        # a bad line is named by its number
        path = Path(folder) / "bad.txt"
        for key, bad in (("rcal_noise_mv", text.replace("rcal_noise_mv 0.35", "rcal_noise_mv x")),
                         ("rcal_mv", text.replace("rcal_mv 20.8000 ", "rcal_mv ")),
                         ("cursors_gain1_mv 3 ", text.replace("cursors_gain1_mv 3 3.5000", "cursors_gain1_mv 3"))):
            path.write_text(bad)
            number = next(n for n, line in enumerate(text.splitlines(), 1) if line.startswith(key))
            try:
                slice_file.read(path)
            except slice_file.SliceFileError as error:
                assert f":{number}:" in str(error), error
            else:
                raise AssertionError(f"the reader accepted a garbled {key} line")


# ---- the bench's readings ----

class Latch:
    """A latch with an offset and a memory of its last decision: held at one it keeps deciding one up to
    offset + memory/2 of trim, held at zero it keeps zero down to offset - memory/2."""

    def __init__(self, offset, memory):
        self.offset, self.memory = offset, memory

    def decide(self, trim_mv, held):
        threshold = self.offset + trim_mv - (self.memory / 2 if held else -self.memory / 2)
        return int(threshold < 0)


def search(latch, trim_mv, state):
    finder = blocks.EdgeSearch(state)
    probes = 0
    while not finder.done():
        m = finder.probe()
        finder.record(m, latch.decide(trim_mv[m + 31], state))
        probes += 1
    return finder, probes


def test_edge_search():
    trim_mv = 1.8 * np.arange(-31, 32)
    for offset, memory in ((9.0, 40.0), (-20.0, 0.5), (25.0, 12.0)):
        latch = Latch(offset, memory)
        edges = []
        for state in (1, 0):
            finder, probes = search(latch, trim_mv, state)
            assert probes == 6, probes
            edges.append((trim_mv[finder.low + 31] + trim_mv[finder.high + 31]) / 2)
        assert abs(-np.mean(edges) - offset) <= 1.8, (offset, edges)
        assert abs(abs(edges[0] - edges[1]) - memory) <= 1.8, (memory, edges)
    # an offset beyond the trim's reach leaves one end unprobed
    finder, _ = search(Latch(80.0, 0.0), trim_mv, 1)
    assert finder.low == -32 and finder.high == -31


def test_clock_delay():
    from sim import model_run as bench
    # aperture centre wanted 1072.4 ps after a bit's centre; the bit is centred 25 ps after a whole UI;
    # the flip-flops sample 4.45 ps ahead of a crossing that comes 4.24 ps after the source's
    delay = bench.clock_delay(1072.4e-12, -4.45e-12, 4.24e-12)
    assert abs(delay - (1072.4 + 25 + 4.45 - 4.24 - 22 * 50) * 1e-12) < 1e-15, delay
    assert -UI / 2 <= bench.clock_delay(0.0, 30e-12, 0.0) < UI / 2


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
            print(f"ok {name}")
    print("all model tests passed")
