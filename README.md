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
clone of commit f9df656 (verdict `SIGNOFF OPEN`: every failing row stands in `signoff/pending`),
tabulated in `runs/signoff.md` by `bench/tabulate.py`. Each lane run simulated 176 bits (4 UI of rest,
16 of preamble, 160 of PRBS7), compared 128 at the word output and scored the margin on 157.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors at the word output, of 128 bits | 0 | 0 | 0 | 0 | 0 |
| sampling margin at the latch input (mV) | 67.71 | 53.35 | 32.09 | 66.24 | at least 25 |
| the model's margin (mV) | 76.69 | 55.58 | 30.76 | 61.84 | at least 25 |
| the model against the transistors on the lane's bits (%) | 18.55 | 27.33 | 33.93 | 3.72 | at most 20 (open at ss, ss_rlow) |
| codes the logic trained on the model's slice: CTLE, tap, threshold, trims d and e | 8, 7, 19, 1, 1 | 6, 8, 16, 1, -1 | 8, 5, 8, 2, -3 | 11, 3, 15, 2, 4 | no time-out (0 at each) |
| opening at 1e-12, estimate (UI) | 0.683 | 0.581 | 0.525 | 0.645 | at least 0.3 (stretch) |
| margin with every wire load doubled (mV) | 66.47 | 55.56 | 41.78 | 66.65 | at least 15 (stretch) |
| the model's margin with every wire load doubled (mV) | 75.63 | 58.28 | 29.83 | 61.78 | at least 25 (project row) |
| latency, last bit at the pad to the word register (UI) | 19.16 | 19.96 | 19.68 | 18.70 | at most 96 |
| energy (pJ/bit), whole slice with clocks, bias and DACs | 0.4894 (9.79 mW) | 0.3902 | 0.5267 | 0.6317 | at most 1.4, at tt |
| pad return loss 0.1-5 / 5-10 GHz (dB) | -18.2 / -12.5 | -16.2 / -11.5 | -17.7 / -12.8 | -17.6 / -12.8 | -10 / -8 |
| CTLE boost at 10 GHz, code 15 (dB) | 15.74 | 15.33 | 15.06 | 14.95 | at least 11 |
| tap's share of the master at 90 %, from the launching edge (ps) | 40.8 | 44.3 | 47.7 | 39.5 | at most 35 (open) |
| tap's share at the decision, after a toggle / after a repeat | 0.811 / 0.812 | 0.780 / 0.791 | 0.716 / 0.729 | 0.827 / 0.827 | (model input) |
| DFE flip-flop: data errors with h1 at the tap's reach, of 24 | 0 | 0 | 0 | 0 | 0 (project row) |
| threshold by readout against the latch's decisions, tap on (mV) | 3.73 | 0.77 | 7.05 | 5.88 | at most 5 (project row, open at ss_rlow, ff) |
| error-latch decisions against the sign of its input less thr, lane | 0 of 108 | 0 of 128 | 0 of 97 | 0 of 93 | 0 (project row) |
| back end: set-up / hold below 20 GHz, least of all captures (ps) | 25.6 / 14.7 | 26.6 / 13.6 | 27.2 / 15.0 | 29.4 / 15.6 | 10 each (project rows) |
| the same with every wire load doubled (ps) | 25.2 / 14.7 | 26.2 / 13.6 | 27.0 / 15.0 | 26.5 / 15.5 | 10 each (project rows) |
| err against word bit 12, words wrong of 6, loads once / doubled | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project rows) |
| latch offset after the logic's trim search, worst of 40 latches (mV) | 8.56 | 8.38 | 3.81 | 7.87 | at most 10 |
| untrimmed offset sigma, 40 latches (mV) | 12.54 | 14.59 | 16.93 | 12.49 | 9 to 13 (open at ss, ss_rlow) |
| trim reach at its smaller end, least latch (mV) | 40.92 | 43.29 | 43.43 | 40.02 | at least 40 |
| input impedance a side at 1 GHz (ohm) | 51.3 | 59.1 | 43.7 | 43.6 | 45-56 (project row, open) |

The opening is an estimate, as is every error rate the model prints: it assumes Gaussian noise at the latch input of
2.36, 2.33, 1.97 and 2.24 mV rms (tt, ss, ss_rlow, ff; the front end's `.noise` through the latch's
aperture) and 0.5 ps rms of random jitter, and no other impairment. The backplane loses 16.00 dB at
10 GHz, and its pulse agrees with the inverse FFT of its response within 0.004 % (`channel`). At ss
with 0 °C and R x0.85 the lane made no error in 128 bits, with a margin of 47.2 mV (`lane_cold_errors`).
The logic's bench passed its 12 cases (`logic`), and 103 output bits of the logic's top were known
after reset (`reset`).

The logic goes through the kit's stock OpenROAD flow at the slow and fast libraries with a 5 % derate
early and late, at 1.6 ns (`flow`, "The logic's OpenROAD flow" in `doc/`): routed with no DRC marker,
antenna, slew, capacitance or fanout violation, with worst setup slacks of 31.6 ps at the slow library
and 224.6 ps at the fast one, and worst hold slacks of 52.1 and 26.8 ps (500 s wall, 1222 s CPU in CI).

Four planted faults, each a slip a designer could make, are patches in `tests/faults/` that signoff
applies to a copy of the project; each must turn a passing row into a failing one. CI's run on commit
f9df656 passed its fault check (4 of 4, 422 s). The figures below are from the release run on commit
ae069e7 (`runs/release.md`), whose report gives each fault's figures. Since then the circuits, the
faults and every bench but the flow's are unchanged, and the flow bench changed only in which figures
it prints:

| fault | slip | row that must catch it | hand run on a patched copy | signoff's fault check on commit ae069e7 |
|---|---|---|---|---|
| `ctle_branches_on_code_bits` | the CTLE's boost branches switched by the code bits instead of their complements, so code 15 gives the least boost | `ctle_boost` | boost at code 15 of 4.1 dB at tt (the ctle bench) | caught: 3.65-4.12 dB at the four corners |
| `tia_degeneration_fourfold` | the TIA's degeneration at four times its value (1140 ohm) | `model_margin` | the model's margin 4.1, -12.3, -12.8 and -5.2 mV (tt, ss, ss_rlow, ff; `python3 bench/model.py`) | caught: -12.78 to 4.09 mV at the four corners |
| `lms_tap_on_current_bit` | the tap's LMS sample taken on the current bit instead of the one before | `logic_failures` | 3 failures (the logic bench) | caught: 3 failures |
| `sdc_without_derate` | the logic's constraints without their on-chip variation derate | `flow_derate` | `derate_pct` 0, every slack met (`python3 bench/flow.py`) | caught: 0 % |

Outside CI, `make crossed` on commit 3094f09 ran the pad, CTLE, flip-flop and back-end benches at the
five crossings of the specified ranges that no locked corner takes (slow and cold, fast and hot at low
supply, R and C against the process; `runs/crossed.md`). The back end held every row there. The rows
open at the locked corners miss there too: tap settling up to 47.7 ps, threshold readout up to 12.1 mV
(fast process with R and C x1.15), Zin 43.6-59.0 ohm, and the shunt's share of the termination. signoff
does not run the decks at the R and C crossings (`signoff/pending`, crossed-rc-decks), so those six
runs are hand runs of the decks.

The codes in the table are those the logic's loops reached on the model's slice at each corner, and the
lane ran its transistor deck on them at the model's phase. The training trace below is of the tt slice
that the model wrote at commit 4815824 (`make slice`, then `make training-trace`): each trim's search
stepping between its far ends and the codes it probes, then sign-sign LMS on the tap and the threshold,
then the mission check (65 696 bits of PRBS7 in the logic's slice model, no error).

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
`signoff run signoff/anolat.toml --release` holds the release bars, under which nothing may be open: on
commit ae069e7 it failed on the seven rows of `signoff/pending` and passed everything else
(`runs/release.md`).

Other targets: `make lane CORNER=ss`; `make model CORNER=ss` (the model bench by hand: block runs, the
budget, the slice file, the logic trained on it); `make logic` and `make reset` (the logic's benches);
`make flow` and `make flow-png` (the logic through the stock OpenROAD flow in `build/flow`, and its
routed layout's plot);
`make slice` and `make training-trace` (the tt slice for the logic's bench, and its training plot);
`make channel` (the backplane's loss plot); `make headroom` (the operating-point table at the slow
corners); `make corners` (the lane at every corner, recorded in `runs/`); `make crossed` (each block's
shortest bench at the crossings of the specified ranges, recorded in `runs/crossed.md`); `make tabulate`
(the figures of the last whole `signoff run`, into `runs/signoff.md`); `make datasheet` (the datasheet's tables
from the last whole `signoff run`); `make bathtub` (the model's estimated bathtub at tt); `make offset CORNER=tt`
(the mismatch run by hand: 20 data and 20 error latches, untrimmed and after the logic's trim search).

A whole `.ci/run` took 1849 s (30.8 minutes) on a clean clone of commit f9df656 on this machine's eight
cores, against CI's aim of 30 minutes, and 194 minutes of CPU (user 11416 s and system 224 s of the
whole run), against the 240 that a machine with fewer cores allows. Of that, signoff's rows took 1393 s
and its four faults 422 s after them. From the first to the last file each job wrote in its run folder,
the lane's nine runs took 7.8 to 10.0 minutes, the flow 8.3 (500 s wall and 1222 s CPU on eight
threads beside the lane runs), the back end's eight 5.4 to 7.4, the offset bench's four about 3.0 each,
in which its ngspice runs took 311-332 s of CPU a corner (`cpu_s`; each slice is a deck of its own, five
at once), the model's four 1.6 to 1.9, and the flip-flop deck's eight 0.6 to 1.2. Among the faults, the
flow's took 7.0 minutes and the model's 1.5 to 1.9. The run is 0.8 minutes over the aim: the flow's run
in the faults comes after every row's run, and its eight threads slowed the lane runs beside it
(6.7-10.2 minutes on commit e75894a, before the flow was in CI). The run before it, on commit ae069e7
with the same circuits and the same figures, took 2067 s and 223 CPU-minutes on the same machine.
The model's margin with every wire load doubled is read from the lane's own runs there, so the model
bench runs only at the four corners.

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
| `doc/` | the datasheet, design review table, design failures, the model, the logic and its flow, headroom tables, plots |
| `runs/` | results of the longer sweeps and the last whole signoff run's figures |
