# Peak-distortion model

The model predicts the data latch's worst sampling margin at a corner from block runs made at that
corner, chooses the CTLE code and the sampling phase, and writes the slice file that the logic's bench
trains. It is `model/` (numpy and scipy); `bench/slice_model.py` makes the block runs and drives it, and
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

    m = h0 - sum over k != 0, 1 of |h_k| - max over f of |h1 - f tap_mv[tap]|
          - |offset_d + trim_mv[trim_d]| - |tia_offset| - sensitivity

where f is the share of the tap's static threshold shift present at the decision, taken after a
previous decision that toggled (`tap_fraction_toggle`, f_T) and after one that repeated the decision
before it (`tap_fraction_repeat`, f_R), and the worse of the two residuals counts. The tap's current
flows only while the master tracks, so its share at the next decision depends on how far it settles
in that phase; after a repeat the tap pair's gates have not moved. The latch's band (`memory_d_mv`,
below), over which it holds its last decision with its input shorted, is not a term here: in mission
the tap's share and, for the comparison with the lane, the readout table below carry what the latch
keeps of its last decision (design failures, Model, "The band in mission"). tap_mv and trim_mv are the DAC curves: the threshold shift in mV for each signed code from -31 to
+31, positive raising the threshold (the tap's after a previous 1). The offsets are thresholds, as the
logic's slice model uses them. offset_d is the data latch's threshold with every code at zero and
cal = 1, and tia_offset is the shift that cal = 0 adds, which cal cannot see. A threshold rises when
the input falls, so tia_offset is minus the change of the latch input's DC differential from cal = 1 to
cal = 0. Each term is printed on its own line (`h0_mv`, `isi_mv`, `h1_residual_mv` with
`h1_residual_toggle_mv` and `h1_residual_repeat_mv`, `offset_d_trimmed_mv`, `offset_e_trimmed_mv`,
`tia_offset_mv`, `sensitivity_mv`); the residuals and the offsets are printed with their sign, and the
margin subtracts their magnitudes. The error latch's trimmed offset is printed but not subtracted,
since the error latch makes no data decision.

The CTLE code and the phase are chosen together. For each code, tau runs over one UI about the peak
of y in steps of 0.25 ps; the tap takes the code whose worse residual, after a toggle or after a
repeat, is least, and the margin is taken without the offsets, which are measured on the slice only at
the code chosen. A choice must leave
h0 within the threshold DAC's reach, or the sign-sign LMS runs the threshold into its end; only when no
code and phase does is one taken beyond it, and the printout says so. The bench clock's `delay` that
puts the aperture centre at tau is

    delay = tau + UI/2 - aperture_center - clock_path   (folded into -25..+25 ps)

because a bit at the driver is centred half a UI after a whole UI (`sim/stimulus.py`), the clock
source's rising crossing falls at delay + k UI (`bench/sources.sp`), the flip-flops see that crossing
clock_path later, and they sample aperture_center after it (a negative figure is before it). The lane
can use this delay as it stands.

For the comparison with the lane, `cursors.bit_margins` gives each decision's margin over a given symbol
sequence at the model's phase, s_n (x_n - T_n), with x_n = sum of h_k s_(n-k) and T_n = threshold + f_n
tap_mv[tap] s_(n-1), f_n = f_T where s_(n-1) differs from s_(n-2) and f_R where it repeats it, the
previous decisions taken as right. The lane reads its transistor margin from the master's differential
at each sampling crossing over the tracking gain, and the master does not read a level linearly: it
compresses a large one, and reads a level after a decision of its own sign higher than after one of the
other sign (the latch's memory). So the model takes x_n as the master reads it, through the flip-flop
bench's readout table (the reading of each held level from 25 to 250 mV after either sign,
`cursors.read_through`), and leaves the sensitivity out, since that readout leaves it out. The table
carries the memory as the readout at the crossing sees it, so the lane's model margin adds no memory_d
term of its own: half the gap between the two readings is 5.0 to 7.6 mV at tt, 7.1 to 9.1 at ss, 5.1 to
5.8 at ss_rlow and 5.1 to 7.4 at ff over the levels (`signoff sim signoff/anolat.toml dfe_ff --corner
C`, the deck's staircase), against half the data latch's band on its decisions, 9.3, 14.5, 8.4 and 7.3
mV (the lane runs below). The table is taken with the level of the bit before at the opposite level, so
the gap also holds whatever the summing node keeps of that level. The lane's model margin is the worst
of these over the bits the transistors decided, and model_error_pct = |model - transistors| /
transistors, each worst taken over the bits on its own. The lane prints the same on the bits whose
previous decision toggled (`model_error_toggle_pct`) and on those whose previous decision repeated the
one before it (`model_error_repeat_pct`). The same margin without the table is printed as
`model_margin_linear_same_bits_mv`.

## Estimates of the error rate and the opening

`ber_log10_estimate` and `eye_width_ui` are estimates, not measurements. Every pattern of h-1 to h10
(h0 aside) is counted with equal weight, and the later cursors are taken as Gaussian with their summed
power. In each pattern the data latch's threshold moves by f tap_mv[tap] times the previous decision, with f the share after a toggle or after a repeat as the pattern's h1 and h2 symbols
have it. To that the estimates add Gaussian noise at the latch input, whose sigma `noise_mv` comes from a
`.noise` run of the front end at the mission code filtered by the aperture,

    noise^2 = integral of S(f)^2 exp(-4 pi^2 sigma_a^2 f^2) df,  sigma_a = aperture width / 2.355

and 0.5 ps rms of random jitter (`rj_ps`), which enters through each pattern's slope at tau. The data
latch's tap takes its share of h1 as above, and the sensitivity is a dead band that every decision must
clear.
`eye_width_ui` is the width of the run of phases about the model's phase whose estimated rate is 1e-12
or lower.

## Block runs

Each runs once a bench run, through signoff's header and netlist at the corner, in the run folder. The
times are those of CI's run on a clean clone of commit 6cb3dda (`.ci/run`, eight jobs on eight cores):
3.6 to 3.8 minutes of block runs a corner, against the plan's 3 CPU minutes for the model at a corner.

| run | circuit | gives | time at tt |
|---|---|---|---|
| `dfe_ff` | `bench/dfe_ff.sp` as it stands, measured by `sim/flipflop.py` | tracking gain, aperture centre and width on the decision, sensitivity, the tap's share at the decision after a toggle and after a repeat from the L1 trace, clock-to-q, every code's DAC curve on the decisions, the readout table | 146 s |
| `ctle_ac` | driver, backplane, pads, TIA, CTLE, two flip-flops as load; AC at the 16 codes | the pulse at every code, by inverse FFT of the response times one UI of the driver's symbol | 8.1 s |
| `op_cal` | `rx_slice` with its pads open, cal = 1, the mission code | the operating point (a short ladder in the shunt from 10 kohm to 10 Mohm), then a DC sweep of cal to 0 for the TIA's offset | 14.4 s |
| `trim_session` | the same slice from that point, one transient of 1.33 ns | both latches' thresholds and their memory (12 probes, below), and the clock path's delay from the source's crossing to the flip-flops' | 51.3 s |
| `front_end_noise` | the circuit of `ctle_ac`, `.noise` at the mission code | the noise density at the latch input | 0.4 s |
| `logic` | `bench/logic.py` on the slice file | the codes and flags the logic's loops reach from reset | 0.2 s |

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
and reports the codes and flags it reached; the budget is printed again with those codes, and those are
the figures below.

## Budget at every corner

From CI's run on commit 6cb3dda (`signoff run`, bench `model`), with the codes the logic reached on the
model's slice, before the slice file carried the bands and the tap's two shares (the section after
this gives those). The offsets and the memory come from the trim search's transient of 1.33 ns (26 clock
edges) on the slice; everything else is the model on the block runs.

| figure | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| CTLE code | 8 | 6 | 8 | 11 |
| bench clock delay (ps) | -10.50 | -8.23 | -13.23 | -12.36 |
| clock path (ps) | 4.14 | 4.34 | 3.66 | 3.97 |
| aperture centre, width (ps) | -3.25, 6.44 | -3.34, 7.91 | -3.16, 8.57 | -3.08, 5.82 |
| tap's share at the decision after a toggle | 0.820 | 0.786 | 0.730 | 0.839 |
| h0 (mV) | 124.93 | 113.26 | 73.91 | 99.16 |
| ISI without h1 (mV) | 38.04 | 30.60 | 20.96 | 30.82 |
| h1 residual (mV) | 0.05 | 6.11 | 0.07 | -0.07 |
| data latch offset, trimmed (mV) | 1.20 | 0.35 | 1.42 | 1.09 |
| error latch offset, trimmed (mV) | 1.37 | -0.97 | 0.48 | 0.33 |
| TIA offset (mV) | -4.04 | -3.18 | -2.04 | -3.45 |
| sensitivity (mV) | 1.46 | 13.93 | 10.96 | 0.29 |
| margin (mV) | 80.13 | 59.10 | 38.46 | 63.43 |
| tap, threshold, trim codes | 7, 19, 1, 2 | 7, 15, 1, -1 | 4, 8, 2, -2 | 3, 16, 2, 4 |
| untrimmed offsets d, e (mV) | -0.67, -2.30 | -1.81, 1.25 | -3.52, 5.38 | -2.53, -6.89 |
| memory d, e (mV) | 18.65, 29.44 | 27.22, 37.23 | 19.30, 27.91 | 14.71, 23.43 |
| noise at the latch input (mV rms) | 2.396 | 2.362 | 1.996 | 2.261 |
| error rate at the model's phase, estimate (log10) | -170.7 | -98.3 | -81.6 | -142.6 |
| opening at 1e-12, estimate (UI) | 0.690 | 0.597 | 0.559 | 0.664 |
| threshold reach over the largest h0 | 1.329 | 1.610 | 2.146 | 1.404 |
| tap reach at the decision over the largest abs(h1) | 1.871 | 2.008 | 2.390 | 2.028 |

The reach ratios (`thr_reach_ratio`, `tap_reach_ratio`) set the threshold DAC's full scale, and the
tap's full scale times the smaller of its two shares, against the largest h0 and the largest abs(h1)
over the 16 codes at the model's phase, the cursors that the slice file carries; both meet the 1.25 of
design review R6.

The error rates and the openings are estimates that assume the Gaussian noise in the table at the latch
input and 0.5 ps rms of random jitter, and no other impairment.

## The tap's two shares

From CI's whole sign-off run on commit e75894a (`.ci/run` on a clean clone); the shares are the
flip-flop bench's, and the model's margin is the budget above with the codes the logic reached on the
model's slice.

| figure | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| tap's share after a toggle, after a repeat | 0.811, 0.812 | 0.780, 0.791 | 0.716, 0.729 | 0.827, 0.827 |
| tap, threshold, trim codes | 7, 19, 1, 2 | 7, 15, 1, 0 | 5, 8, 2, -3 | 3, 15, 2, 4 |
| h1 residual after a toggle, after a repeat (mV) | 0.12, 0.05 | 0.23, -0.44 | -6.85, -7.47 | 0.23, 0.23 |
| margin (mV) | 76.69 | 61.84 | 30.76 | 61.84 |
| tap reach at the decision over the largest abs(h1) | 1.889 | 2.205 | 2.388 | 2.037 |

The tap's current flows only while the master tracks, so it settles again in every track phase: after
a repeat, when the tap pair's gates have not moved, its share is within 2 % of the share after a toggle.
At ss_rlow the LMS froze the tap one code above the one that h1 asks for (sign-sign LMS ends on a step
of its dither), which costs 7.5 mV of residual there.

## The model against the transistors

The lane runs this same code (`sim/model_run.py`) at its corner, then its transistor deck on the codes
the logic reached at the model's phase. Its model margin on the lane's bits differs from the one above
in three ways, each taken from a transistor run at the lane's own conditions.

- The master's readout is that of a moving input. The flip-flop deck's stage 4 holds a level for two
  bits, then moves to another with an edge like the lane's latch input (27 ps 20-80 %), after either
  previous decision. The lane runs that stage alone at the trained tap code and at the slice's
  latch-input common mode, taken from the model's operating point at cal = 1, and reads each bit's cursor
  sum through the table it gives, indexed by the previous level, the present level and the previous
  decision. The table already carries the tap's share and the latch's memory.
- The common mode matters as much as the movement. The slice's latch input sits 6 to 53 mV below the
  bench's over the corners, and 11 mV of it is worth about 4 mV of reading at tt.
- Where the front end's pulse at the lane's swing falls more than 2 % of h0 from the small-signal one,
  the margin takes the large-signal cursors. They did at every corner (h0 2.9 to 6.7 % lower). The slice
  file keeps the small-signal set, so the codes the logic trains are unchanged.

Against the held staircase, a moving input after a decision of the other sign reads about 11 mV lower
at tt and 15 mV at ss, and after one of the same sign 0 to 3 mV lower. The lane prints the split of its
worst bit (`worst_bit_*`): the model's cursor sum, its readout, the tap's share and the offset, against
the transistors' latch input through the aperture, the readout of that input, and the master.

In the whole `signoff run` of `.ci/run` on commit 64e0f9a (176 bits simulated at each corner, 157
scored):

| figure | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| model's margin on the lane's bits (mV) | 70.67 | 67.40 | 51.35 | 74.80 |
| the same through the held table (mV) | 69.20 | 66.67 | 50.09 | 71.91 |
| transistors' margin (mV) | 78.21 | 62.98 | 47.91 | 87.36 |
| `model_error_pct` (at most 20) | 9.64 | 7.03 | 7.18 | 14.37 |
| after a toggle / after a repeat (%) | 9.64 / 14.23 | 3.60 / 8.31 | 7.18 / 8.26 | 11.91 / 14.93 |
| large-signal h0 against small-signal (%) | -6.71 | -5.38 | -2.87 | -4.73 |
| `readout_remainder_other_mv` | 5.38 | 4.98 | 3.58 | 9.09 |

The row is met at every corner. Before this work it read 4.09, 10.98, 7.25 and 12.02 % (CI on commit
de60dfd): at tt two errors cancelled, the front end over-reading the input by about 8 mV and the
bench flip-flop under-reading it, and the large-signal cursors removed the first.

## What is open

On the transistors' worst bit the cursors match the latch input within 1.5 mV at tt, ss_rlow and ff
(5.1 mV at ss). What is left is the slice's data flip-flop reading 4 to 9 mV more than the bench
flip-flop after a decision of the other sign, which the lane prints as `readout_remainder_other_mv`.
Replaying the lane's latch input into a bench flip-flop leaves 6.0 to 6.5 mV of it, and we have not yet
separated mismatch, common-mode movement and the trim DAC. The held table, the tracking gain and the
tap's shares are still measured at the bench's common mode, since moving them would change the flip-flop
bench's figures. The sensitivity at ss and ss_rlow (14.0 and 10.7 mV) is above the plan's 5 mV, and the
margin carries it.
