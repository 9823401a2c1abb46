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
```

## Results

Every figure below is from the transistor schematic in ngspice, seed 1 of the mismatch draw, unless it
says otherwise; the model's figures come from the model on block runs of that schematic. Nothing is
extracted: ASAP7 analog is not drawn here, and the 0.15 fF wire loads stand for layout. A short
transient proves no low error rate; the bit counts are those simulated.

Unless a row names another run, the figures are from the whole `signoff run` of `.ci/run` on a clean
clone of commit 14e1f3e (verdict `SIGNOFF OPEN`: every failing row stands in `signoff/pending`),
tabulated in `runs/signoff.md` by `bench/tabulate.py`. Each lane run simulated 176 bits (4 UI of rest,
16 of preamble, 160 of PRBS7), compared 128 at the word output and scored the margin on 157.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors at the word output, of 128 bits | 0 | 0 | 0 | 0 | 0 |
| sampling margin at the latch input (mV) | 67.56 | 54.36 | 39.97 | 63.62 | at least 25 |
| the model's margin (mV) | 76.81 | 60.87 | 37.89 | 60.97 | at least 25 |
| the model against the transistors on the lane's bits (%) | 18.85 | 40.27 | 26.40 | 9.72 | at most 20 (open at ss, ss_rlow) |
| codes the logic trained on the model's slice: CTLE, tap, threshold, trims d and e | 8, 7, 18, 1, 3 | 6, 7, 16, 2, -1 | 8, 4, 8, 2, -3 | 11, 3, 16, 3, 5 | no time-out (0 at each) |
| opening at 1e-12, estimate (UI) | 0.679 | 0.591 | 0.532 | 0.653 | at least 0.3 (stretch) |
| margin with every wire load doubled (mV) | 66.42 | 54.90 | 38.92 | 66.03 | at least 15 (stretch) |
| the model's margin with every wire load doubled (mV) | 75.93 | 59.72 | 28.42 | 61.89 | at least 25 (project row) |
| latency, last bit at the pad to the word register (UI) | 19.16 | 19.96 | 19.68 | 18.70 | at most 96 |
| energy (pJ/bit), whole slice with clocks, bias and DACs | 0.4882 (9.76 mW) | 0.3894 | 0.5260 | 0.6302 | at most 1.4, at tt |
| pad return loss 0.1-5 / 5-10 GHz (dB) | -18.2 / -12.5 | -16.2 / -11.5 | -17.7 / -12.8 | -17.6 / -12.8 | -10 / -8 |
| CTLE boost at 10 GHz, code 15 (dB) | 15.74 | 15.33 | 15.06 | 14.95 | at least 11 |
| tap's share of the master at 90 %, from the launching edge (ps) | 40.8 | 45.0 | 47.7 | 39.5 | at most 35 (open) |
| DFE flip-flop: data errors with h1 at the tap's reach, of 24 | 0 | 0 | 0 | 0 | 0 (project row) |
| threshold by readout against the latch's decisions, tap on (mV) | 4.40 | 0.41 | 7.36 | 6.00 | at most 5 (project row, open at ss_rlow, ff) |
| error-latch decisions against the sign of its input less thr, lane | 0 of 98 | 0 of 132 | 0 of 89 | 0 of 103 | 0 (project row) |
| back end: set-up / hold below 20 GHz, least of all captures (ps) | 26.0 / 14.7 | 21.8 / 13.6 | 21.9 / 15.0 | 30.2 / 15.6 | 10 each (project rows) |
| the same with every wire load doubled (ps) | 21.3 / 14.7 | 11.1 / 13.6 | 11.1 / 15.0 | 27.7 / 15.5 | 10 each (project rows) |
| input impedance a side at 1 GHz (ohm) | 51.3 | 59.1 | 43.7 | 43.6 | 45-56 (project row, open) |

The opening is an estimate, as is every error rate the model prints: it assumes Gaussian noise at the latch input of
2.36, 2.33, 1.98 and 2.23 mV rms (tt, ss, ss_rlow, ff; the front end's `.noise` through the latch's
aperture) and 0.5 ps rms of random jitter, and no other impairment. The backplane loses 16.00 dB at
10 GHz, and its pulse agrees with the inverse FFT of its response within 0.004 % (`channel`). At ss
with 0 °C and R x0.85 the lane made no error in 128 bits, with a margin of 40.7 mV (`lane_cold_errors`).
The logic's bench passed its 10 cases (`logic`), and 103 output bits of the logic's top were known
after reset (`reset`).

Outside CI, `make crossed` on commit 3094f09 ran the pad, CTLE, flip-flop and back-end benches at the
five crossings of the specified ranges that no locked corner takes (slow and cold, fast and hot at low
supply, R and C against the process; `runs/crossed.md`). The back end held every row there. The rows
open at the locked corners miss there too: tap settling up to 47.7 ps, threshold readout up to 12.1 mV
(fast process with R and C x1.15), Zin 43.6-59.0 ohm, and the shunt's share of the termination. signoff
does not run the decks at the R and C crossings (`signoff/pending`, crossed-rc-decks), so those six
runs are hand runs of the decks.

The codes in the table are those the logic's loops reached on the model's slice at each corner, and the
lane ran its transistor deck on them at the model's phase. The training trace below is of the tt slice
that the model wrote at commit ae92b75 (`make slice`, then `make training-trace`): the trims, then
sign-sign LMS on the tap and the threshold, then the mission check (65 696 bits of PRBS7, no error).

![Backplane loss](doc/channel_loss.png)
![Eye at the latch input and the margin of each bit: make lane at tt on commit 46bea86, on the trained codes, 176 bits simulated, 157 scored](doc/eye_tt.png)
![Training from reset on the tt slice](doc/training_tt.png)

What is not met yet, and every part of the specification not built yet, is listed in `signoff/pending`.

## Running it

Two commands do all the set-up and checking on a fresh machine of this kind (ngspice 45, Verilator 5,
Icarus Verilog, Yosys, Python 3 with numpy, scipy and matplotlib, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

    make lane        # the lane at the typical corner: the model's block runs and training, then the transistors on
                     # the codes found; prints errors, margin and the model's agreement, writes build/lane/tt/eye.png
    .ci/run          # installs what is missing, builds, prints signoff/pending, then `make test`

`make test` runs the project's own unit tests and then `signoff run signoff/anolat.toml`, the project's
sign-off. `signoff` is a tool the project needs; it is installed on these machines and is not part of
this repository. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
every failing row stands in `signoff/pending`; `SIGNOFF FAIL` means something failed that is not listed.

Other targets: `make lane CORNER=ss`; `make model CORNER=ss` (the model bench by hand: block runs, the
budget, the slice file, the logic trained on it); `make logic` and `make reset` (the logic's benches);
`make slice` and `make training-trace` (the tt slice for the logic's bench, and its training plot);
`make channel` (the backplane's loss plot); `make headroom` (the operating-point table at the slow
corners); `make corners` (the lane at every corner, recorded in `runs/`); `make crossed` (each block's
shortest bench at the crossings of the specified ranges, recorded in `runs/crossed.md`); `make tabulate`
(the figures of the last whole `signoff run`, into `runs/signoff.md`); `make datasheet` (the datasheet's tables
from the last whole `signoff run`); `make bathtub` (the model's estimated bathtub at tt); `make offset CORNER=tt`
(the mismatch run by hand: 20 data and 20 error latches, untrimmed and after the logic's trim search).

A whole `.ci/run` took 2518 s (42.0 minutes) on a clean clone of commit 14e1f3e on this machine's eight
cores, with two runs of another job sharing them, against CI's aim of 30 minutes (1822 s on commit
3e640b5, before every block bench and the model also ran with every wire load doubled). Its jobs took
211 minutes of CPU. The lane's nine runs take 14 to 16 minutes each with the cores shared, the back
end's eight 11 to 14, and the model's eight 3 to 4; signoff starts the jobs in the order of the rows
that read them, the locked rows first, so the back end's and the model's runs with doubled wire loads,
project rows, start last and end the run. The offset bench now runs at every corner, each slice a deck
of its own, five at once: 291-396 s of ngspice CPU time a corner (69-90 s wall), one corner at a time
with `signoff sim` on commit d203f2c, within the plan's 8 minutes (the failure notes, Offset).

The datasheet, `doc/datasheet.md`, holds every locked row at each corner, each margin with every wire
load doubled, the energy by block and the latency stage by stage at tt, and the offsets of both
latches; its tables are written by `make datasheet` from the same run. Mismatch is drawn with sigvt
34 mV a fin, set on the offset bench so that an untrimmed latch has 11.03 mV of sigma at tt.

## Repository

| folder | contents |
|---|---|
| `rx/` | one subcircuit a block, transistors and ideal R and C only; `rx_slice.sp` wires them |
| `bench/` | decks and scripts: channel, pad, ctle, dfe_ff, model, lane, backend, logic, reset; the backplane, driver and clock; the block runs the model and the lane share |
| `model/` | the peak-distortion model: cursors through the latch's aperture, the budget, the estimates, the slice file |
| `rtl/`, `tb/` | the logic (final 1:2, PRBS generators and checker, code loops, sequencer, registers) and its benches: the Verilator harness around the slice model, the reset test, the replay of the lane's rxd |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurements and the model, and the logic's test inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review table, design failures, the model and the logic, headroom tables, plots |
| `runs/` | results of the longer sweeps and the last whole signoff run's figures |
