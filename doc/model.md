# Peak-distortion model

The model predicts the data latch's worst sampling margin at a corner from block runs made at that
corner, chooses the CTLE code and the sampling phase, and writes the slice file that the logic's bench
trains. It is `model/` (numpy and scipy); `bench/model.py` makes the block runs and drives it, and
signoff runs that script as the bench `model` at every corner. Every figure it prints comes from the
model on block runs of the schematic, never from the whole transistor lane.

## The model

The front end's pulse p(t) at the latch input is the response to one UI of the driver's symbol (+1
for 50 ps, 0 before and after), with the bit centred on t = 0 at the driver. The latch does not sample
at an instant: it integrates its input over an aperture a(u), which we take as a Gaussian of unit area
whose full width at half maximum is the flip-flop bench's aperture width. Unit area keeps a DC input at
its own value, so every cursor is in mV at the latch input. The pulse as the latch sees it, with its
aperture centred at time t, is

    y(t) = sum over u of p(t + u) a(u)

and the cursors at an aperture-centre time tau are h_k = y(tau + k UI), for k from -1 to 60 (3 ns,
which takes in the backplane's reflection near 2 ns).

The peak-distortion margin of the data latch is

    m = h0 - sum over k != 0, 1 of |h_k| - |h1 - f tap_mv[tap]| - |offset_d + trim_mv[trim_d]|
          - |tia_offset| - sensitivity

where f is the share of the tap's static threshold shift present at the decision (`tap_fraction`), and
tap_mv and trim_mv are the DAC curves: the threshold shift in mV for each signed code from -31 to +31,
positive raising the threshold (the tap's after a previous 1). The offsets are thresholds, as the logic's
slice model uses them. offset_d is the data latch's threshold with every code at zero and cal = 1, and
tia_offset is the shift that cal = 0 adds, which cal cannot see. A threshold rises when the input falls,
so tia_offset is minus the change of the latch input's DC differential from cal = 1 to cal = 0. Each
term is printed on its own line (`h0_mv`, `isi_mv`, `h1_residual_mv`, `offset_d_trimmed_mv`,
`offset_e_trimmed_mv`, `tia_offset_mv`, `sensitivity_mv`); the residual and the offsets are printed
with their sign, and the margin subtracts their magnitudes. The error latch's trimmed offset is
printed but not subtracted, since the error latch makes no data decision.

The CTLE code and the phase are chosen together. For each code, tau runs over one UI about the peak
of y in steps of 0.25 ps; the tap takes the code whose share comes nearest h1, and the margin is taken
without the offsets, which are trimmed and are measured only at the code chosen. A choice must leave
h0 within the threshold DAC's reach, or the sign-sign LMS runs the threshold into its end; only when no
code and phase does is one taken beyond it, and the printout says so. The bench clock's `delay` that
puts the aperture centre at tau is

    delay = tau + UI/2 - aperture_center - clock_path   (folded into -25..+25 ps)

because a bit at the driver is centred half a UI after a whole UI (`bench/stimulus.py`), the clock
source's rising crossing falls at delay + k UI (`bench/sources.sp`), the flip-flops see that crossing
clock_path later, and they sample aperture_center after it (a negative figure is before it). The lane
can use this delay as it stands.

For the comparison with the lane, `cursors.bit_margins` gives each decision's margin over a given
symbol sequence at the model's phase, s_n (x_n - T_n), with x_n = sum of h_k s_(n-k) and
T_n = threshold + f tap_mv[tap] s_(n-1), the previous decision taken as right. The lane's transistor
margin for the same bits is set against its worst bit: model_error_pct = |model - transistors| /
transistors.

## Estimates of the error rate and the opening

`ber_log10_estimate` and `eye_width_ui` are estimates, not measurements. Every pattern of h-1 to h10
(h0 aside) is counted with equal weight, and the later cursors are taken as Gaussian with their summed
power. To that the estimates add Gaussian noise at the latch input, whose sigma `noise_mv` comes from a
`.noise` run of the front end at the mission code filtered by the aperture,

    noise^2 = integral of S(f)^2 exp(-4 pi^2 sigma_a^2 f^2) df,  sigma_a = aperture width / 2.355

and 0.5 ps rms of random jitter (`rj_ps`), which enters through each pattern's slope at tau. The data
latch's tap takes its share of h1, and the sensitivity is a dead band that every decision must clear.
`eye_width_ui` is the width of the run of phases about the model's phase whose estimated rate is 1e-12
or lower.

## Block runs

Each runs once a bench run, through signoff's header and netlist at the corner, in the run folder. The
times are from `signoff sim signoff/anolat.toml model --corner tt` with other benches sharing the
machine's eight cores: 145 s of block runs in all at tt, and 167 s at ss_rlow (`--corner ss_rlow`),
against the plan's 3 CPU minutes for the model at a corner.

| run | circuit | gives | time at tt |
|---|---|---|---|
| `dfe_ff` | `bench/dfe_ff.sp` as it stands | tracking gain, aperture centre and width, the DACs' full scales, clock-to-q and the tap's share table | 67 s |
| `ctle_ac` | driver, backplane, pads, TIA, CTLE, two flip-flops as load; AC at the 16 codes | the pulse at every code, by inverse FFT of the response times one UI of the driver's symbol | 9.3 s |
| `op_cal` | `rx_slice` with its pads open, cal = 1, the mission code | the operating point (continuation from 10 kohm to 10 Mohm of shunt), then a DC sweep of cal to 0 for the TIA's offset | 12.6 s |
| `trim_session` | the same slice from that point, one transient of 1.33 ns | both latches' thresholds and their memory (12 probes, below), and the clock path's delay from the source's crossing to the flip-flops' | 55.7 s |
| `front_end_noise` | the circuit of `ctle_ac`, `.noise` at the mission code | the noise density at the latch input | 0.7 s |

The inverse FFT puts a constant over the whole record, since its DC point is only the real part of the
100 MHz response; the model removes the level the pulse has before it arrives.

Each latch remembers its last decision, so its threshold depends on the state it is in. The trim
search finds, for each latch, the code where a latch held at one starts to decide zero and the code where
a latch held at zero starts to decide one, each by a bisection of six probes. A probe sets the trim to
its far end for one clock edge, which puts the latch in the state to be held, then to the probed code,
and the next decision is the answer. The offset is minus the trim curve at the middle of the two
edges, and their distance is printed as `memory_d_mv` and `memory_e_mv`. The transient is stopped 5 ps
after each crossing at the flip-flops while the next codes are chosen, so the DAC has most of a UI to
settle before the decision that counts. Both latches are held and probed at once, so the error
latch's feedback input (the data latch's output) is in the same state as the error latch itself.

The bench then writes the slice file and runs `bench/logic.py` on it, which trains the slice from reset
and reports the codes and flags it reached; the budget is printed again with those codes.

## Budget at tt and ss_rlow

From `signoff sim signoff/anolat.toml model --corner tt` and `--corner ss_rlow`, with the model's own
codes (the logic's bench is not in the tree yet, so the run stops with an error after the slice file).
The offsets and the memory come from the trim search's transient of 1.33 ns (26 clock edges) on the
slice; everything else is the model on the block runs.

| figure | tt | ss_rlow |
|---|---|---|
| CTLE code | 8 | 8 |
| bench clock delay (ps) | -12.02 | -8.73 |
| clock path (ps) | 4.25 | 3.77 |
| aperture centre, width (ps) | -4.45, 6.78 | -5.37, 6.16 |
| h0 (mV) | 236.04 | 137.54 |
| ISI without h1 (mV) | 69.68 | 40.75 |
| h1 residual (mV) | -0.57 | 0.19 |
| data latch offset, trimmed (mV) | 0.01 | -0.78 |
| error latch offset, trimmed (mV) | 0.90 | -0.78 |
| TIA offset (mV) | -4.06 | -2.09 |
| sensitivity (mV) | 5.00 | 5.00 |
| margin (mV) | 156.71 | 88.73 |
| tap, threshold, trim codes | 14, 31, -5, -13 | 10, 22, -13, -15 |
| untrimmed offsets d, e (mV) | 8.97, 24.21 | 19.50, 22.62 |
| memory d, e (mV) | 41.24, 21.52 | 24.96, 15.60 |
| noise at the latch input (mV rms) | 2.39 | 2.14 |
| opening at 1e-12, estimate (UI) | 0.707 | 0.681 |
| threshold reach over the largest h0 | 0.796 | 1.148 |
| tap reach at the decision over the largest abs(h1) | 1.079 | 1.545 |

The reach ratios (`thr_reach_ratio`, `tap_reach_ratio`) set the threshold DAC's full scale, and the
tap's full scale times its share, against the largest h0 and the largest abs(h1) over the 16 codes at
the model's phase, the cursors that the slice file carries.

The estimated error rate at the model's phase is 10^-224 at tt and 10^-197 at ss_rlow. These, and the
openings, are estimates that assume 2.39 mV (tt) and 2.14 mV (ss_rlow) rms of Gaussian noise at the
latch input and 0.5 ps rms of random jitter, and no other impairment.

## What stands in, and what is open

The flip-flop bench as it stands prints no latch sensitivity, so the plan's budget of 5 mV stands in
for it; and it gives the tap's share only relative to a tap settled a UI ahead, so that share at the
loop's timing (fb a clock-to-q after the launching edge) stands in for `tap_fraction`. Its DAC curves
are straight lines through its full scales. One function, `blocks.flip_flop_today`, reads all of this,
and the flip-flop bench's measurement module takes its place without any other change.

The latches' memory (41 mV on the data latch at tt) acts on the data latch like an extra h1 of half
that, which neither the budget nor the slice file carries. The threshold DAC reaches only 0.80 of the
largest h0 at tt, short of the 1.25 that the plan asks, and at tt the model's choice sits at the edge
of its reach (threshold code 31).
