# anolat

anolat is a 20 Gb/s NRZ backplane receiver slice on ASAP7 low-threshold FinFETs at 0.7 V ±5 %,
0 to 105 °C, designed pre-layout on the kit's predictive models. It takes a differential pad pair to a
32-bit word at 625 MHz. The slice is built around a merged-summer DFE flip-flop, after "A 21-Gb/s 87-mW
Transceiver with FFE/DFE/Linear Equalizer in 65-nm CMOS Technology" (section III): a current-mode feedback
pair moves the master latch's threshold with the last decision while the latch's tail current stays
constant. Every block is a hand-written SPICE subcircuit of transistors run in ngspice; the final 1:2 is
SystemVerilog.

```
 driver ─ backplane ─┬ 150 fF                    rx_slice (transistors)                               logic (RTL)
 0.8 Vppd   16 dB at  │ pad                                                                                        
 15 ps      10 GHz    └─► rx_tia ─► rx_ctle ─┬─► rx_dfe_ff data ──► rx_demux2 ─► rx_c2c x2 ─► rx_deser8 x2 ─► rxd[15:0] ─► rx_word ─► word[31:0]
                           termination  4-bit │      ▲ tap  ▲ trim      ▲ 10 GHz                    ▲                   
                           and gain     boost └─► rx_dfe_ff error ─► rx_demux2 ─► rx_c2c ─► rx_retime ─► err ──────► word_err
 clock 20 GHz ─ 50 Ω ─► rx_clkbuf ─┬──────────────┘ (both samplers)                               │
                                   └─► rx_div2 (10 GHz, opposite phase) ─► rx_c2c ─► rx_clkdiv ─► ck5, ck2p5, ck1g25, ck625
 iref 50 µA ─► rx_bias (replica, holds I·R) ─► every tail and the five rx_idac (tap x2, threshold, trim x2)
 ircal 50 µA ─► rx_rcal (the TIA at 1/20 with the same rterm bank, chopped comparator) ─► rcal_hi ─► search ─► rterm[3:0]
```

The pad pair is terminated mostly by a resistor across it, which carries 88 to 92 % of the
termination's conductance, in parallel with the input of the shunt-shunt feedback TIA, which carries
the rest; the specification's termination formed by the feedback alone is out of reach at this supply
(`termination_share` in `signoff/pending`). A 4-bit code (`rterm`) trims the resistor, and the logic
sets it at bring-up by a search on `rx_rcal`, a copy of the TIA at 1/20 that the bench's calibration
current crosses, against a fraction of vdd. The logic then trims each latch's offset with the input
shorted, adapts the tap and the error latch's threshold by sign-sign LMS, and steps the front end's gain
down by 6 dB (`gain`) when the threshold ends at its end stop, as it does on short lines.

## Results

Every figure below is from the transistor schematic in ngspice, seed 1 of the mismatch draw, unless it
says otherwise; the model's figures come from the model on block runs of that schematic. Nothing is
extracted: ASAP7 analog is not drawn here, and the 0.15 fF wire loads stand for layout. A short
transient proves no low error rate; the bit counts are those simulated.

Unless a row names another run, the figures are from the whole `signoff run` of `.ci/run` on a clean
clone of commit de60dfd (verdict `SIGNOFF OPEN`: every failing row stands in `signoff/pending`),
tabulated in `runs/signoff.md` by `bench/tabulate.py`. Each lane run simulated 176 bits (4 UI of rest,
16 of preamble, 160 of PRBS7), compared 128 at the word output (160 at ff) and scored the margin on 157.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors at the word output | 0 | 0 | 0 | 0 | 0 |
| sampling margin at the latch input (mV) | 78.21 | 62.98 | 47.91 | 87.36 | at least 25 |
| the model's margin (mV) | 71.25 | 53.65 | 38.79 | 68.77 | at least 25 |
| the model against the transistors on the lane's bits (%) | 4.09 | 10.98 | 7.25 | 12.02 | at most 20 |
| codes the logic trained on the model's slice: CTLE, tap, threshold, trims d and e | 7, 8, 20, -1, -8 | 6, 7, 14, 1, -8 | 8, 4, 8, 2, -6 | 11, 4, 17, -2, -8 | no time-out (0 at each) |
| termination code the search finds, and Zin a side at 1 GHz at gain 0 / 1 (ohm) | 8: 50.0 / 50.7 | 15: 49.2 / 49.7 | 5: 46.9 / 47.5 | 1: 52.1 / 53.1 | 45-56 (project rows) |
| the front end's gain step (dB) | 6.16 | 5.74 | 5.08 | 6.31 | 5 to 7 (project row) |
| the termination comparator's offset after chopping (% of its reference) | 0.22 | 0.09 | -0.01 | 0.37 | within 1 (project row) |
| the model on the line at 0.5 / 0.75 of its length: margin (mV), gain step taken | 97.7 yes / 131.0 no | 145.4 no / 95.9 no | 118.7 no / 68.4 no | 97.8 yes / 49.7 yes | at least 25, no flag (project rows) |
| opening at 1e-12, estimate (UI) | 0.645 | 0.575 | 0.550 | 0.651 | at least 0.3 (stretch) |
| margin with every wire load doubled (mV) | 82.38 | 62.84 | 48.22 | 89.21 | at least 15 (stretch) |
| the model's margin with every wire load doubled (mV) | 75.17 | 52.84 | 37.28 | 67.54 | at least 25 (project row) |
| latency, last bit at the pad to the word register (UI) | 19.02 | 19.68 | 19.48 | 18.52 | at most 96 |
| energy (pJ/bit), whole slice with clocks, bias, DACs and the termination replica | 0.5243 (10.49 mW) | 0.4148 | 0.5552 | 0.6794 | at most 1.4, at tt |
| pad return loss 0.1-5 / 5-10 GHz, the worse gain (dB) | -18.3 / -12.5 | -18.5 / -12.7 | -18.3 / -12.7 | -17.8 / -12.1 | -10 / -8 |
| CTLE boost at 10 GHz, code 15 (dB) | 15.82 | 15.42 | 15.14 | 15.00 | at least 11 |
| tap's share of the master at 90 %, from the launching edge (ps) | 40.8 | 44.3 | 47.7 | 39.5 | at most 35 (out of reach) |
| tap's share at the decision, after a toggle / after a repeat | 0.811 / 0.812 | 0.780 / 0.791 | 0.716 / 0.729 | 0.827 / 0.827 | (model input) |
| DFE flip-flop: data errors with h1 at the tap's reach, of 24 | 0 | 0 | 0 | 0 | 0 (project row) |
| threshold by readout against the latch's decisions, tap on (mV) | 3.73 | 0.77 | 7.05 | 5.88 | at most 5 (project row, out of reach at ss_rlow, ff) |
| error-latch decisions against the sign of its input less thr, lane | 2 of 113 | 1 of 104 | 0 of 84 | 0 of 99 | 0 (project row, open at tt, ss) |
| back end: set-up / hold below 20 GHz, least of all captures (ps) | 23.8 / 14.9 | 26.3 / 13.8 | 26.5 / 15.3 | 25.5 / 15.7 | 10 each (project rows) |
| the same with every wire load doubled (ps) | 22.4 / 14.9 | 25.4 / 13.8 | 25.8 / 15.3 | 22.3 / 15.6 | 10 each (project rows) |
| err against word bit 12, words wrong of 6, loads once / doubled | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project rows) |
| latch offset after the logic's trim search, worst of 40 latches (mV) | 8.53 | 8.38 | 4.44 | 7.36 | at most 10 |
| untrimmed offset sigma, 40 latches (mV) | 12.48 | 14.59 | 16.92 | 12.50 | 9 to 13 (out of reach at ss, ss_rlow) |
| trim reach at its smaller end, least latch (mV) | 40.92 | 43.29 | 43.92 | 40.02 | at least 40 |

The opening is an estimate, as is every error rate the model prints: it assumes Gaussian noise at the latch input of
2.40, 2.34, 1.98 and 2.25 mV rms (tt, ss, ss_rlow, ff; the front end's `.noise` through the latch's
aperture) and 0.5 ps rms of random jitter, and no other impairment. The backplane loses 16.00 dB at
10 GHz, and its pulse agrees with the inverse FFT of its response within 0.004 % (`channel`). At ss
with 0 °C and R x0.85 the lane made no error in 128 bits, with a margin of 55.4 mV (`lane_cold_errors`).
The logic's bench passed its 16 cases (`logic`), and 111 output bits of the logic's top were known
after reset (`reset`). The front end's new devices and the replica ahead of them changed the mismatch
drawn for every block of the lane's slice, so its figures are those of another chip than before
(design failures, Termination replica); the error latch's memory band on it (33.4 mV at tt) puts two
decisions at tt and one at ss just past the lane check's 15 mV guard.

The logic goes through the kit's stock OpenROAD flow at the slow and fast libraries with a 5 % derate
early and late, at 1.6 ns (`flow`, "The logic's OpenROAD flow" in `doc/`): routed with no DRC marker,
antenna, slew, capacitance or fanout violation, with worst setup slacks of 12.6 ps at the slow library
and 216.3 ps at the fast one, and worst hold slacks of 57.6 and 26.8 ps (455 s wall, 1195 s CPU in CI).

Four planted faults, each a slip a designer could make, are patches in `tests/faults/` that signoff
applies to a copy of the project; each must turn a passing row into a failing one. CI's run on commit
de60dfd passed its fault check (4 of 4, 842 s), with these figures:

| fault | slip | row that must catch it | signoff's fault check on commit de60dfd |
|---|---|---|---|
| `ctle_branches_on_code_bits` | the CTLE's boost branches switched by the code bits instead of their complements, so code 15 gives the least boost | `ctle_boost` | caught: 3.66-4.14 dB at the four corners |
| `tia_degeneration_fourfold` | the TIA's degeneration resistors at four times their values (2160 and 1000 ohm) | `model_margin` | caught: -8.59 to 4.28 mV at the four corners |
| `lms_tap_on_current_bit` | the tap's LMS sample taken on the current bit instead of the one before | `logic_failures` | caught: 5 failures |
| `sdc_without_derate` | the logic's constraints without their on-chip variation derate | `flow_derate` | caught: 0 % |

Outside CI, `make crossed` on commit 3094f09 ran the pad, CTLE, flip-flop and back-end benches at the
five crossings of the specified ranges that no locked corner takes (slow and cold, fast and hot at low
supply, R and C against the process; `runs/crossed.md`). The back end held every row there. The rows
open at the locked corners miss there too: tap settling up to 47.7 ps, threshold readout up to 12.1 mV
(fast process with R and C x1.15), and the shunt's share of the termination. The pad bench with the
termination search ran there again on commit ae7b80d (`runs/crossed_pad.md`): Zin 46.4-52.4 ohm at
gain 0 and 47.0-53.2 at gain 1, the gain step 5.08-6.52 dB and the comparator's offset after chopping
at most 0.30 %, every row met but the shunt's share. signoff
does not run the decks at the R and C crossings (`signoff/pending`, crossed-rc-decks), so those six
runs are hand runs of the decks.

The codes in the table are those the logic's loops reached on the model's slice at each corner, and the
lane ran its transistor deck on them at the model's phase. The training trace below is of the tt slice
that the model wrote at commit 09ff90d (`make slice`, then `make training-trace`): the termination
search, each trim's search stepping between its far ends and the codes it probes, then sign-sign LMS on
the tap and the threshold, then the mission check (65 696 bits of PRBS7 in the logic's slice model, no
error).

![Backplane loss](doc/channel_loss.png)
![Eye at the latch input and the margin of each bit: make lane at tt on commit e75894a, on the trained codes, 176 bits simulated, 157 scored (margin 67.7 mV, no error)](doc/eye_tt.png)
![Training from reset on the tt slice](doc/training_tt.png)

What is not met yet, and every part of the specification not built yet, is listed in `signoff/pending`.

## Running it

Two commands do all the set-up and checking on a fresh machine of this kind (ngspice 45, Verilator 5,
Icarus Verilog, Yosys with slang, OpenROAD and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3
with numpy, scipy and matplotlib, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

    make lane        # the lane at the typical corner: the model's block runs and training, then the transistors on
                     # the codes found; prints errors, margin and the model's agreement, writes build/lane/tt/eye.png
    .ci/run          # installs what is missing, builds, prints signoff/pending, then `make test`

`make test` runs the project's own unit tests and then `signoff run signoff/anolat.toml`, the project's
sign-off. `signoff` is a tool the project needs; it is installed on these machines and is not part of
this repository. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
every failing row stands in `signoff/pending`; `SIGNOFF FAIL` means something failed that is not listed.
`signoff run signoff/anolat.toml --release` holds the release bars, under which nothing may be open but
a row carrying its out-of-reach records: on commit ae069e7 it failed on the seven rows of
`signoff/pending` then and passed everything else (`runs/release.md`); it has not been run since.

Other targets: `make lane CORNER=ss`; `make model CORNER=ss` (the model bench by hand: block runs, the
budget, the slice file, the logic trained on it); `make logic` and `make reset` (the logic's benches);
`make flow` and `make flow-png` (the logic through the stock OpenROAD flow in `build/flow`, and its
routed layout's plot);
`make slice` and `make training-trace` (the tt slice for the logic's bench, and its training plot);
`make slice-half` (the model's slice of the line at half its length at ff, for the logic bench's gain-step case);
`make channel` (the backplane's loss plot); `make headroom` (the operating-point table at the slow
corners); `make corners` (the lane at every corner, recorded in `runs/`); `make crossed` (each block's
shortest bench at the crossings of the specified ranges, recorded in `runs/crossed.md`); `make tabulate`
(the figures of the last whole `signoff run`, into `runs/signoff.md`); `make datasheet` (the datasheet's tables
from the last whole `signoff run`); `make bathtub` (the model's estimated bathtub at tt); `make offset CORNER=tt`
(the mismatch run by hand: 20 data and 20 error latches, untrimmed and after the logic's trim search).

A whole `.ci/run` took 2047 s (34.1 minutes) on a clean clone of commit de60dfd on this machine's eight
cores, against CI's aim of 30 minutes, and 186 minutes of CPU (user 11050 s and system 123 s), against
the 240 that a machine with fewer cores allows. Of that, signoff's rows took 1185 s and its four faults
842 s after them. The faults took twice as long as before because the model bench with the planted TIA
fault at ff finds the slice's operating points only after ngspice's fallbacks (about 200 s each in a
hand run), where the good slice takes 5 s. The model's margin with every wire load doubled is read from the
lane's own runs there, so the model bench runs only at the four corners.

The datasheet, `doc/datasheet.md`, holds every locked row at each corner, each margin with every wire
load doubled, the energy by block and the latency stage by stage at tt, and the offsets of both
latches; its tables are written by `make datasheet` from the same run. Mismatch is drawn with sigvt
34 mV a fin, set on the offset bench so that an untrimmed latch has 11.03 mV of sigma at tt.

## Repository

| folder | contents |
|---|---|
| `rx/` | one subcircuit a block, transistors and ideal R and C only; `rx_slice.sp` wires them |
| `bench/` | decks and scripts: channel, pad, ctle, dfe_ff, model, lane, backend, logic, reset, flow; the backplane, driver and clock; the block runs the model and the lane share |
| `model/` | the peak-distortion model: cursors through the latch's aperture, the budget, the estimates, the slice file |
| `flow/` | the logic's OpenROAD flow: ORFS configuration, constraints, run script, final-report hook, layout plot |
| `rtl/`, `tb/` | the logic (final 1:2, PRBS generators and checker, code loops, sequencer, registers) and its benches: the Verilator harness around the slice model, the reset test, the replay of the lane's rxd |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurements and the model, and the logic's test inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review table, design failures, the records of each out-of-reach row's attempts (`doc/attempts/`), the model, the logic and its flow, headroom tables, plots |
| `runs/` | results of the longer sweeps and the last whole signoff run's figures |
