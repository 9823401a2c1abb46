#!/usr/bin/env python3
"""Known-answer tests of the channel bench's measurements and of the driver stimulus.

python3 tests/cases/channel/test_channel.py   (plain asserts; ngspice is run once, on a broken deck)
"""
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.dont_write_bytecode = True
sys.path[:0] = [ROOT, os.path.join(ROOT, "bench")]
import channel  # noqa: E402
from sim import stimulus  # noqa: E402


def raises(fn, *args, exc=Exception):
    try:
        fn(*args)
    except exc:
        return True
    return False


def test_pulse_error():
    t = np.arange(40)
    tri = np.clip(1 - np.abs(t - 20) / 10.0, 0, None)          # peak 1, slope 0.1 a sample
    assert channel.pulse_error_pct(tri, tri) == 0.0
    assert abs(channel.pulse_error_pct(tri, 2 * tri) - 100.0) < 1e-9
    assert abs(channel.pulse_error_pct(2 * tri, tri) - 50.0) < 1e-9   # over the reference's peak
    assert abs(channel.pulse_error_pct(tri, -tri) - 200.0) < 1e-9     # a sign slip
    assert abs(channel.pulse_error_pct(tri, np.roll(tri, 1)) - 10.0) < 1e-9   # one-sample shift
    # the worst sample is found wherever it is, in both orders
    a = tri.copy(); a[2] += 0.3; a[30] += 0.1
    b = tri.copy(); b[2] += 0.1; b[30] += 0.3
    assert abs(channel.pulse_error_pct(tri, a) - 30.0) < 1e-9
    assert abs(channel.pulse_error_pct(tri, b) - 30.0) < 1e-9
    assert raises(channel.pulse_error_pct, tri, tri[:-1], exc=ValueError)
    assert raises(channel.pulse_error_pct, np.zeros(5), np.zeros(5), exc=ValueError)
    bad = tri.copy(); bad[3] = np.nan
    assert raises(channel.pulse_error_pct, tri, bad, exc=ValueError)


def test_spectrum_and_ifft():
    ui, tr, t0 = 50e-12, 25e-12, 200e-12
    pts = stimulus.pwl_points([1, 0], ui, 15e-12, t_start=t0)
    f = np.linspace(0, 60e9, 601)
    exact = ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (t0 + ui / 2))
    assert np.max(np.abs(channel.pwl_spectrum(pts, f) - exact)) < 1e-6 * ui
    # a 1 ns delay with a Gaussian low-pass exp(-(f/10 GHz)^2): the answer by direct convolution in time
    fg = np.arange(1, channel.AC_N + 1) * 10e6
    H = np.exp(-(fg / 10e9) ** 2) * np.exp(-2j * np.pi * fg * 1e-9)
    t, y = channel.pulse_by_ifft(fg, H, pts)
    dt = 0.05e-12
    tt = np.arange(0, 3e-9, dt)
    p = np.interp(tt, [q[0] for q in pts], [q[1] for q in pts])
    th = np.arange(-100e-12, 100e-12 + dt / 2, dt)
    h = np.sqrt(np.pi) * 10e9 * np.exp(-(np.pi * 10e9 * th) ** 2) * dt
    conv = 0.5 * np.convolve(p, h, mode="same")                 # Sdd21 P / 2
    ref = np.interp(t, tt + 1e-9, conv, left=0, right=0)
    win = (t > 1e-9) & (t < 2.5e-9)
    assert channel.pulse_error_pct(ref[win], y[win]) < 0.5
    assert abs(t[np.argmax(y)] - 1.225e-9) < 2e-12                # centre of the pulse, 1 ns later
    # the same with half the gain is 50 % off: the scale is checked too
    t, y2 = channel.pulse_by_ifft(fg, H / 2, pts)
    assert abs(channel.pulse_error_pct(ref[win], y2[win]) - 50) < 0.5


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)
    return path


def test_garbled_output():
    d = tempfile.mkdtemp(prefix="test_channel_")
    names = ["vin", "vout"]
    good = write(os.path.join(d, "good.txt"),
                 " time vin vout\n 0 0 0\n 1e-12 0.5 0\n 2e-12 1 0.1\n")
    assert channel.read_wrdata(good, names).shape == (3, 3)
    cases = {
        "missing": None,
        "empty": "",
        "header": " time vin vx\n 0 0 0\n 1e-12 0.5 0\n 2e-12 1 0.1\n",
        "word": " time vin vout\n 0 0 0\n 1e-12 0.5 oops\n 2e-12 1 0.1\n",
        "short": " time vin vout\n 0 0 0\n 1e-12 0.5\n 2e-12 1 0.1\n",
        "nan": " time vin vout\n 0 0 0\n 1e-12 nan 0\n 2e-12 1 0.1\n",
        "order": " time vin vout\n 0 0 0\n 2e-12 0.5 0\n 1e-12 1 0.1\n",
    }
    for k, text in cases.items():
        p = os.path.join(d, k + ".txt")
        if text is not None:
            write(p, text)
        assert raises(channel.read_wrdata, p, names, exc=channel.BenchError), k
    # an AC table on the wrong grid, or with no 10 GHz point, fails
    f = np.arange(1, 101) * 10e6
    a = np.column_stack([f, np.ones(100), np.zeros(100), np.zeros(100), np.zeros(100)])
    assert raises(channel.s21_table, a, exc=channel.BenchError)
    assert raises(channel.loss_at, f, np.ones(100), 10e9, exc=channel.BenchError)
    assert abs(channel.loss_at(f, np.full(100, 0.1), 0.5e9) - 20.0) < 1e-9
    assert raises(channel.loss_at, f, np.zeros(100), 0.5e9, exc=channel.BenchError)
    # ngspice on a broken deck fails
    write(os.path.join(d, "broken.sp"), "broken deck\nR1 a 0 1k\nV1 a 0 dc 1 xyz(\n.control\ntran 1p 1n\n"
          "wrdata out.txt v(a)\n.endc\n.end\n")
    assert raises(channel.run_ngspice, "broken.sp", d, exc=channel.BenchError)


def test_stimulus():
    b = stimulus.prbs7(254)
    assert b[:127] == b[127:] and sum(b[:127]) == 64           # period 127, 64 ones
    assert all(b[n] == b[n - 7] ^ b[n - 6] for n in range(7, 254))   # x^7 + x^6 + 1
    assert raises(stimulus.prbs7, 5, 0, exc=ValueError)
    d = tempfile.mkdtemp(prefix="test_stimulus_")
    r = stimulus.write_stimulus(os.path.join(d, "s.sp"), 20)
    assert r["bits"] == b[:20] and abs(r["t_first"] - 1e-9) < 1e-18
    assert sum(r["preamble"]) * 2 == len(r["preamble"]) == 16
    pts = stimulus.pwl_points([0, 0, 0, 0, 1, -1], 50e-12, 15e-12)
    assert pts[0] == (0.0, 0.0) and pts[1] == (200e-12 - 12.5e-12, 0.0)   # zero through 4 UI
    assert abs(pts[2][0] - 212.5e-12) < 1e-18 and pts[2][1] == 1.0
    with open(r["bits_path"]) as fh:
        assert fh.read().split("\n")[1] == "".join(map(str, b[:20]))


if __name__ == "__main__":
    for name, fn in sorted(globals().items()):
        if name.startswith("test_") and callable(fn):
            fn()
            print("ok", name)
    print("all channel tests passed")
