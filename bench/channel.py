#!/usr/bin/env python3
"""channel bench: the backplane alone, 50 ohm per side, in ngspice.

Prints (name = number):
  il_10g_db        differential insertion loss at 10 GHz, positive dB (also at 2.5, 5 and 20 GHz, and at
                   10 GHz for the same ladder at 0.5 and 0.75 of its length: il_10g_half_db, ..._three_quarter_db)
  fit_error_db     worst |loss - target loss| from 10 MHz to 40 GHz (the target formula below)
  sdd11_max_db     worst differential return loss of the line to 20 GHz
  pulse_error_pct  a one-UI pulse (50 ps, 15 ps 20-80 % edges) through the line in a transient run,
                   against the same pulse from an inverse FFT of the AC run's Sdd21: worst |difference|
                   over the inverse-FFT pulse's peak, in %, on one absolute time axis (the 1 ns of the
                   T line is in both, so no realignment is done)
  pulse_peak_mv    peak of the transient pulse for a 1 V open-circuit differential pulse
Exits non-zero if ngspice fails or a figure can't be computed.

  python3 bench/channel.py            run the bench (in $SIGNOFF_DIR, else a new temp folder)
  python3 bench/channel.py --plot     also write doc/channel_loss.png
  python3 bench/channel.py --fit      refit the ladder and rewrite bench/backplane.sp (no simulation)

The line (bench/backplane.sp, written by --fit): each side is a ladder of N_SECTIONS T sections that
models the loss only, then a lossless T line (z0 = 50, td = 1 ns, rel = 10) that carries the delay.
Target loss, a stripline's: loss_dB(f) = SKIN_DB * sqrt(f / 1 GHz) + DIEL_DB * f / 1 GHz (skin effect
~ sqrt(f), dielectric ~ f), 16.0 dB at 10 GHz.  Each series element of the ladder is a chain of R-L
branches (R_k parallel L_k: a resistance that rises with frequency, as the skin effect's); each shunt
element is a set of G-C branches (G_k in series with C_k: a conductance that rises with frequency, as a
lossy dielectric's).  The G-C branches are the duals of the R-L ones (G_k = R_k / Z0^2, C_k = L_k / Z0^2),
so Z / Y = Z0^2 at every frequency (Heaviside's distortionless condition): the ladder is matched to
50 ohm and has no line delay of its own, only the minimum-phase dispersion that goes with its loss.  The
fit: branch corners log-spaced, resistances first by non-negative least squares on Re Z, then all
values by least squares on the exact cascade's |S21| in dB against the target.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.dont_write_bytecode = True   # no __pycache__ in bench/
sys.path.insert(0, HERE)
import stimulus  # noqa: E402  (same folder; the pulse uses the driver's edges)

Z0 = 50.0
TD = 1e-9
SKIN_DB = 1.0          # dB at 1 GHz from the skin effect (sqrt(f))
DIEL_DB = 1.284        # dB per GHz from the dielectric (f); 1.0*sqrt(10) + 12.84 = 16.0 dB at 10 GHz
N_SECTIONS = 8
N_BRANCHES = 8
CORNER_LO, CORNER_HI = 2e7, 1.2e11   # corner frequencies of the R-L branches
FIT_F = (1e7, 40e9, 400)             # fit band, log-spaced points

AC_N, AC_F0, AC_F1 = 4096, 10e6, 40.96e9   # linear AC grid, 10 MHz step (the FFT's grid)
T_PULSE = 200e-12                          # start of the one-UI pulse at the source
T_STOP = 3e-9
T_MAXSTEP = 0.25e-12
DT_FFT = 1e-12                             # time step of the inverse FFT (spectrum zero-padded)

BACKPLANE = os.path.join(HERE, "backplane.sp")
# the short lines the model also trains on, as fractions of the project's line
SHORT_LINES = {"half": 0.5, "three_quarter": 0.75}
PLOT = os.path.join(ROOT, "doc", "channel_loss.png")


class BenchError(Exception):
    """A simulation failed or a figure can't be computed."""


# ---------------------------------------------------------------- the target and the ladder fit

def target_loss_db(f):
    g = np.asarray(f, float) / 1e9
    return SKIN_DB * np.sqrt(g) + DIEL_DB * g


def series_impedance(f, R, L):
    """Z of one series element: R_k parallel L_k branches in series."""
    s = 2j * np.pi * np.asarray(f, float)[:, None]
    return np.sum(s * L * R / (R + s * L), axis=1)


def ladder_abcd(f, R, L, n=N_SECTIONS):
    """ABCD of Z/2, Y, Z, Y, ..., Y, Z/2 with Y = Z / Z0^2 (n shunt elements)."""
    Z = series_impedance(f, R, L)
    Y = Z / Z0 ** 2
    A, B, C, D = np.ones_like(Z), Z / 2, np.zeros_like(Z), np.ones_like(Z)
    for i in range(n):
        A, B, C, D = A + B * Y, B, C + D * Y, D
        z = Z if i < n - 1 else Z / 2
        A, B, C, D = A, A * z + B, C, C * z + D
    return A, B, C, D


def ladder_s(f, R, L, n=N_SECTIONS, delay=0.0):
    A, B, C, D = ladder_abcd(f, R, L, n)
    den = A + B / Z0 + C * Z0 + D
    s21 = 2 / den * np.exp(-2j * np.pi * np.asarray(f, float) * delay)
    s11 = (A + B / Z0 - C * Z0 - D) / den
    return s21, s11


def fit_ladder():
    from scipy.optimize import least_squares, nnls
    f = np.logspace(np.log10(FIT_F[0]), np.log10(FIT_F[1]), FIT_F[2])
    fk = np.logspace(np.log10(CORNER_LO), np.log10(CORNER_HI), N_BRANCHES)
    alpha_np = target_loss_db(f) / (20 / np.log(10))
    M = np.array([(f / c) ** 2 / (1 + (f / c) ** 2) for c in fk]).T   # Re Z of a branch with R = 1
    R0, _ = nnls(M, Z0 * alpha_np / N_SECTIONS)
    R0 = np.maximum(R0, 1e-3)
    L0 = R0 / (2 * np.pi * fk)
    K = N_BRANCHES

    def residual(p):
        s21, _ = ladder_s(f, np.exp(p[:K]), np.exp(p[K:]))
        return 20 * np.log10(np.abs(s21)) + target_loss_db(f)

    sol = least_squares(residual, np.concatenate([np.log(R0), np.log(L0)]), xtol=1e-12, ftol=1e-12)
    R, L = np.exp(sol.x[:K]), np.exp(sol.x[K:])
    order = np.argsort(R / L)
    return R[order], L[order], float(np.max(np.abs(sol.fun)))


def backplane_text(R, L, fit_err):
    def v(x):
        return "%.6g" % x
    il = -20 * np.log10(np.abs(ladder_s(np.array([2.5e9, 5e9, 10e9, 20e9]), R, L)[0]))
    out = []
    out.append("* backplane: differential stripline, odd mode, 50 ohm per side, 16 dB at 10 GHz "
               "(generated by bench/channel.py --fit; edit that, then regenerate)")
    out.append("* each side: a loss-only ladder of %d T sections (series R-L skin branches, shunt G-C "
               "dielectric branches, G = R/2500, C = L/2500: matched, no delay), then a lossless T line "
               "of %g ns" % (N_SECTIONS, TD * 1e9))
    out.append("* target loss %g*sqrt(f/GHz) + %g*f/GHz dB; ladder fit within %.3f dB from 10 MHz to 40 GHz; "
               "fitted loss %.2f / %.2f / %.2f / %.2f dB at 2.5 / 5 / 10 / 20 GHz"
               % (SKIN_DB, DIEL_DB, fit_err, *il))
    out.append("* ports: ap an (one end), bp bn (other end), gnd; ap->bp and an->bn, uncoupled")
    out.append("* vp, vn: each side's DC voltage, the T line's state when a transient starts from .ic with uic "
               "(ignored otherwise); the line carries no DC current behind AC coupling")
    out.append("* length: the line's length as a fraction of the project's line: every series element and the "
               "delay times it, every shunt conductance and capacitance times it, so the loss in dB scales with it")
    out.append("")
    out.append(".subckt backplane_z a b params: length=1")
    for k in range(len(R)):
        na = "a" if k == 0 else "z%d" % k
        nb = "b" if k == len(R) - 1 else "z%d" % (k + 1)
        out.append("R%d %s %s {%s*length}" % (k + 1, na, nb, v(R[k])))
        out.append("L%d %s %s {%s*length}" % (k + 1, na, nb, v(L[k])))
    out.append(".ends backplane_z")
    out.append(".subckt backplane_zhalf a b params: length=1")
    for k in range(len(R)):
        na = "a" if k == 0 else "z%d" % k
        nb = "b" if k == len(R) - 1 else "z%d" % (k + 1)
        out.append("R%d %s %s {%s*length}" % (k + 1, na, nb, v(R[k] / 2)))
        out.append("L%d %s %s {%s*length}" % (k + 1, na, nb, v(L[k] / 2)))
    out.append(".ends backplane_zhalf")
    out.append(".subckt backplane_y a gnd params: length=1")
    for k in range(len(R)):
        out.append("R%d a y%d {%s/length}" % (k + 1, k + 1, v(Z0 ** 2 / R[k])))
        out.append("C%d y%d gnd {%s*length}" % (k + 1, k + 1, v(L[k] / Z0 ** 2)))
    out.append(".ends backplane_y")
    out.append(".subckt backplane_side in out gnd params: vdc=0 length=1")
    out.append("Xz0 in s1 backplane_zhalf length={length}")
    for i in range(1, N_SECTIONS + 1):
        out.append("Xy%d s%d gnd backplane_y length={length}" % (i, i))
        nxt = "s%d" % (i + 1) if i < N_SECTIONS else "lossout"
        out.append("Xz%d s%d %s %s length={length}" % (i, i, nxt, "backplane_z" if i < N_SECTIONS else "backplane_zhalf"))
    out.append("T1 lossout gnd out gnd z0=50 td={%g*length} rel=10 ic={vdc},0,{vdc},0" % TD)
    out.append(".ends backplane_side")
    out.append(".subckt backplane ap an bp bn gnd params: vp=0 vn=0 length=1")
    out.append("Xp ap bp gnd backplane_side vdc={vp} length={length}")
    out.append("Xn an bn gnd backplane_side vdc={vn} length={length}")
    out.append(".ends backplane")
    return "\n".join(out) + "\n"


def write_backplane(path=BACKPLANE):
    R, L, err = fit_ladder()
    with open(path, "w") as fh:
        fh.write(backplane_text(R, L, err))
    return err


# ---------------------------------------------------------------- ngspice runs and their output

FAIL_PATTERNS = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|no simulations run|"
                           r"timestep too small|singular matrix|aborted", re.IGNORECASE)


def run_ngspice(deck, cwd):
    """Run `ngspice -b deck` in cwd; raise BenchError on a non-zero exit or an error in the log."""
    log = os.path.splitext(deck)[0] + ".log"
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=cwd, capture_output=True, text=True,
                           timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError("ngspice did not run: %s" % e)
    text = p.stdout + p.stderr
    with open(os.path.join(cwd, log), "w") as fh:
        fh.write(text)
    if p.returncode != 0:
        raise BenchError("ngspice exit %d on %s (see %s)" % (p.returncode, deck, log))
    for line in text.splitlines():
        if FAIL_PATTERNS.search(line):
            raise BenchError("ngspice reported on %s: %s" % (deck, line.strip()))
    return text


def read_wrdata(path, names):
    """Read a `wrdata` table (wr_singlescale, wr_vecnames): returns an array with the scale and the
    named columns; raises BenchError if the file is missing, the header differs or any value is bad."""
    if not os.path.isfile(path):
        raise BenchError("missing output %s" % path)
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise BenchError("output %s has no data" % path)
    head = lines[0].split()
    if len(head) != len(names) + 1 or [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise BenchError("output %s: header %s, expected scale + %s" % (path, head, names))
    rows = []
    for i, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(head):
            raise BenchError("output %s line %d: %d columns, expected %d" % (path, i, len(parts), len(head)))
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise BenchError("output %s line %d: not a number: %s" % (path, i, ln.strip()))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BenchError("output %s holds a non-finite value" % path)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise BenchError("output %s: scale not increasing" % path)
    return a


DECK_HEAD = """{title}
.include {backplane}
Rsp sp ap 50
Rsn sn an 50
Xline ap an bp bn 0 backplane length={length}
Rlp bp 0 50
Rln bn 0 50
"""


def ac_deck(backplane, length=1.0, out="channel_ac.txt"):
    return (DECK_HEAD.format(title="channel: Sdd21 and Sdd11 of the backplane alone, 50 ohm per side",
                             backplane=backplane, length=length)
            + "Vp sp 0 dc 0 ac 0.5 0\nVn sn 0 dc 0 ac 0.5 180\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "ac lin %d %g %g\n" % (AC_N, AC_F0, AC_F1)
            + "let s21 = 2*(v(bp)-v(bn))\nlet s11 = (v(ap)-v(an))*2-1\n"
            + "let s21re = real(s21)\nlet s21im = imag(s21)\nlet s11re = real(s11)\nlet s11im = imag(s11)\n"
            + "wrdata %s s21re s21im s11re s11im\n.endc\n.end\n" % out)


def pulse_points():
    """The one-UI pulse, 1 V open-circuit differential, with the driver's edges (bench/stimulus.py)."""
    return stimulus.pwl_points([1, 0], stimulus.UI, stimulus.EDGE_2080, t_start=T_PULSE)


def tran_deck(backplane):
    pts = pulse_points()
    pos = stimulus.pwl_text([(t, 0.5 * v) for t, v in pts])
    neg = stimulus.pwl_text([(t, -0.5 * v) for t, v in pts])
    return (DECK_HEAD.format(title="channel: one-UI pulse through the backplane alone, 50 ohm per side",
                             backplane=backplane, length=1.0)
            + "Vp sp 0 pwl(\n" + pos + "\n+ )\nVn sn 0 pwl(\n" + neg + "\n+ )\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "tran %g %g 0 %g\n" % (T_MAXSTEP, T_STOP, T_MAXSTEP)
            + "let vin = v(sp)-v(sn)\nlet vout = v(bp)-v(bn)\n"
            + "wrdata channel_tran.txt vin vout\n.endc\n.end\n")


# ---------------------------------------------------------------- measurements (product code, tested)

def pwl_spectrum(points, f):
    """Exact Fourier transform of a piecewise-linear waveform that is 0 before its first corner and
    after its last: P(f) = sum_i dslope_i exp(-j w t_i) / (j w)^2, and the area at f = 0."""
    t = np.array([p[0] for p in points], float)
    v = np.array([p[1] for p in points], float)
    if v[0] != 0 or v[-1] != 0:
        raise ValueError("pwl_spectrum: the waveform must start and end at 0")
    slope = np.concatenate([[0.0], np.diff(v) / np.diff(t), [0.0]])
    ds = np.diff(slope)
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    P = np.empty(f.shape, complex)
    nz = w != 0
    P[nz] = (np.exp(-1j * np.outer(w[nz], t)) @ ds) / (1j * w[nz]) ** 2
    P[~nz] = np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2)
    return P


def s21_table(a):
    """Check the AC grid and return f, Sdd21, Sdd11 from the channel_ac table."""
    f = a[:, 0]
    if len(f) != AC_N or abs(f[0] - AC_F0) > 1 or abs(f[-1] - AC_F1) > 1e3:
        raise BenchError("AC grid: %d points %g..%g Hz, expected %d points %g..%g"
                         % (len(f), f[0], f[-1], AC_N, AC_F0, AC_F1))
    if np.max(np.abs(np.diff(f) - (f[1] - f[0]))) > 1e-3 * (f[1] - f[0]):
        raise BenchError("AC grid not uniform")
    return f, a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4]


def loss_at(f, s21, f0):
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > 1.0:
        raise BenchError("no AC point at %g Hz" % f0)
    m = abs(s21[i])
    if not (0 < m < 1.5):
        raise BenchError("|Sdd21| = %g at %g Hz" % (m, f0))
    return -20 * np.log10(m)


def pulse_by_ifft(f, s21, points, dt=DT_FFT):
    """Output pulse from Sdd21 on the uniform grid f (step df, starting at df) for the open-circuit
    differential input given by PWL points: y = IFFT(Sdd21 P / 2), zero-padded to time step dt.
    Sdd21(0) is taken as |Sdd21(df)|.  Returns t, y over one period 1/df."""
    df = f[1] - f[0]
    if abs(f[0] - df) > 1e-6 * df:
        raise BenchError("the AC grid must start at its step")
    n = int(round(1 / (df * dt)))
    nf = n // 2 + 1
    if nf < len(f) + 1:
        raise BenchError("time step too coarse for the AC band")
    H = np.zeros(nf, complex)
    H[0] = abs(s21[0])
    H[1:len(f) + 1] = s21
    fg = np.arange(nf) * df
    Y = H * pwl_spectrum(points, fg) / 2
    y = np.fft.irfft(Y, n) / dt
    return np.arange(n) * dt, y


def pulse_error_pct(reference, test):
    """Worst |test - reference| over the peak |reference|, in %.  Both on the same time samples."""
    r = np.asarray(reference, float)
    x = np.asarray(test, float)
    if r.ndim != 1 or r.shape != x.shape or r.size < 2:
        raise ValueError("pulse_error_pct: need two equal 1-D arrays")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(x))):
        raise ValueError("pulse_error_pct: non-finite sample")
    peak = np.max(np.abs(r))
    if peak <= 0:
        raise ValueError("pulse_error_pct: reference pulse is zero")
    return 100.0 * np.max(np.abs(x - r)) / peak


# ---------------------------------------------------------------- the bench

def plot_loss(f, s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    il = -20 * np.log10(np.abs(s21))
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f / 1e9, -il, lw=1.5, label="ngspice .ac, line alone")
    ax.plot(f / 1e9, -target_loss_db(f), "k--", lw=0.8, label="target %g*sqrt(f/GHz) + %g*f/GHz dB" % (SKIN_DB, DIEL_DB))
    i10 = int(np.argmin(np.abs(f - 1e10)))
    ax.plot([10], [-il[i10]], "ro")
    ax.annotate("%.2f dB at 10 GHz" % -il[i10], (10, -il[i10]), xytext=(13, -il[i10] + 4),
                arrowprops=dict(arrowstyle="->"))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB)")
    ax.set_title("Backplane Sdd21, channel bench (ngspice .ac, 50 ohm per side)", fontsize=10)
    ax.set_xlim(0, 40)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def bench(workdir, plot=False):
    t_start = time.time()
    backplane = BACKPLANE
    if not os.path.isfile(backplane):
        raise BenchError("missing %s (python3 bench/channel.py --fit writes it)" % backplane)
    for name in ["channel_ac.txt", "channel_tran.txt"] + ["channel_ac_%s.txt" % name for name in SHORT_LINES]:
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    with open(os.path.join(workdir, "channel_ac.sp"), "w") as fh:
        fh.write(ac_deck(backplane))
    with open(os.path.join(workdir, "channel_tran.sp"), "w") as fh:
        fh.write(tran_deck(backplane))
    run_ngspice("channel_ac.sp", workdir)
    run_ngspice("channel_tran.sp", workdir)
    for name, length in SHORT_LINES.items():
        with open(os.path.join(workdir, "channel_ac_%s.sp" % name), "w") as fh:
            fh.write(ac_deck(backplane, length, "channel_ac_%s.txt" % name))
        run_ngspice("channel_ac_%s.sp" % name, workdir)

    f, s21, s11 = s21_table(read_wrdata(os.path.join(workdir, "channel_ac.txt"),
                                        ["s21re", "s21im", "s11re", "s11im"]))
    figures = {}
    figures["il_2g5_db"] = loss_at(f, s21, 2.5e9)
    figures["il_5g_db"] = loss_at(f, s21, 5e9)
    figures["il_10g_db"] = loss_at(f, s21, 10e9)
    figures["il_20g_db"] = loss_at(f, s21, 20e9)
    for name in SHORT_LINES:
        f_short, s21_short, _ = s21_table(read_wrdata(os.path.join(workdir, "channel_ac_%s.txt" % name),
                                                      ["s21re", "s21im", "s11re", "s11im"]))
        figures["il_10g_%s_db" % name] = loss_at(f_short, s21_short, 10e9)
    band = f <= 40e9
    figures["fit_error_db"] = float(np.max(np.abs(-20 * np.log10(np.abs(s21[band]))
                                                  - target_loss_db(f[band]))))
    figures["sdd11_max_db"] = float(20 * np.log10(np.max(np.abs(s11[f <= 20e9]))))

    tr = read_wrdata(os.path.join(workdir, "channel_tran.txt"), ["vin", "vout"])
    if tr[-1, 0] < T_STOP * 0.999:
        raise BenchError("transient stopped at %g s" % tr[-1, 0])
    pts = pulse_points()
    vin_expect = np.interp(tr[:, 0], [p[0] for p in pts], [p[1] for p in pts])
    if np.max(np.abs(tr[:, 1] - vin_expect)) > 1e-3:
        raise BenchError("transient input is not the pulse")
    t, y = pulse_by_ifft(f, s21, pts)
    win = t <= T_STOP
    y_ifft = y[win]
    y_tran = np.interp(t[win], tr[:, 0], tr[:, 2])
    figures["pulse_error_pct"] = pulse_error_pct(y_ifft, y_tran)
    figures["pulse_peak_mv"] = 1e3 * float(np.max(y_tran))
    figures["pulse_peak_ps"] = 1e12 * float(t[win][np.argmax(y_tran)])
    np.savetxt(os.path.join(workdir, "channel_pulse.txt"), np.column_stack([t[win], y_ifft, y_tran]),
               header="t_s pulse_ifft_v pulse_tran_v", fmt="%.6e")
    for k, v in figures.items():
        if not np.isfinite(v):
            raise BenchError("%s is not finite" % k)
    if plot:
        plot_loss(f, s21, PLOT)
    figures["run_seconds"] = time.time() - t_start
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description="channel bench: backplane loss and pulse check")
    ap.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png")
    ap.add_argument("--fit", action="store_true", help="refit and rewrite bench/backplane.sp, then stop")
    args = ap.parse_args(argv)
    if args.fit:
        err = write_backplane()
        print("backplane = %s" % BACKPLANE)
        print("fit_error_db = %.4f" % err)
        return 0
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="channel_")
    os.makedirs(workdir, exist_ok=True)
    try:
        figures = bench(workdir, plot=args.plot)
    except (BenchError, ValueError) as e:
        print("channel: FAILED: %s (run folder %s)" % (e, workdir), file=sys.stderr)
        return 1
    print("run_folder: %s" % workdir)
    for k, v in figures.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
