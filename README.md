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
says otherwise. Nothing is extracted: ASAP7 analog is not drawn here, and the 0.15 fF wire loads stand
for layout. A short transient proves no low error rate; the bit counts are those simulated.

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors at the word output | 0 of 128 bits | 0, at least 127 bits | `make lane` (tt, 176 bits sent after 4 UI of rest: 16 preamble, 160 PRBS7) |
| sampling margin at the latch input | 84.5 mV (157 bits) | at least 25 mV | same run |
| latency, last bit at the pad to the word register | 19.3 UI | at most 96 UI | same run |
| energy, whole slice with clocks, bias and DACs | 0.504 pJ/bit (10.1 mW) | at most 1.4 pJ/bit | same run |
| pad return loss, 0.1-5 GHz / 5-10 GHz | -18.3 / -12.5 dB | -10 / -8 dB | `signoff run` in CI, tt (AC) |
| CTLE boost at 10 GHz, code 15 | 15.8 dB | at least 11 dB | `signoff run` in CI, tt (AC) |
| DFE threshold shift, 90 % from the launching edge | 40.5 ps (open) | at most 35 ps | `signoff sim signoff/anolat.toml dfe_ff --corner tt` on commit 4d13314 (the tap's share of the master traced over 12 launching edges) |
| backplane loss at 10 GHz; pulse against inverse FFT | 16.00 dB; 0.004 % | 15.75-16.25 dB; 5 % | `signoff run` in CI (`channel`) |
| capture set-up / hold below 20 GHz, least of 67 | 33.1 / 15.0 ps | 10 ps each (project row) | `signoff run` in CI, tt (`backend`, 96 bits) |

Over the locked corners (tt, ss, ss_rlow, ff), with every wire load doubled, and at ss with 0 °C and
R x0.85, the lane made no error in 128 bits at each, with a margin of 47.4 to 88.8 mV, a latency of
18.7 to 20.7 UI and 0.40 to 0.66 pJ/bit; the back end met set-up and hold by at least 27.1 and 13.4 ps.
These are from the whole `signoff run` of CI on a clean clone of commit 30f7587 (176 bits simulated a
lane run), tabulated in `runs/signoff.md` by `bench/tabulate.py`; its verdict was `SIGNOFF OPEN`, every
failing row standing in `signoff/pending`. The codes the lane used at tt were CTLE 7, tap 12, threshold 28, trims -4 and -13
(offsets -7.2 and -23.3 mV measured on the slice with `cal = 1`), from a first-cut calculation on
block runs; the model and the logic's loops that will choose them are not built yet.

![Backplane loss](doc/channel_loss.png)
![Eye at the latch input and the margin of each bit: make lane at tt, 176 bits simulated, 157 scored](doc/eye_tt.png)

What is not met yet, and every part of the specification not built yet, is listed in `signoff/pending`.

## Running it

Two commands do all the set-up and checking on a fresh machine of this kind (ngspice 45, Verilator 5,
Python 3 with numpy, scipy and matplotlib, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

    make lane        # the whole lane at the typical corner: prints errors and margin, writes build/lane/tt/eye.png
    .ci/run          # installs what is missing, builds, prints signoff/pending, then `make test`

`make test` runs the project's own unit tests and then `signoff run signoff/anolat.toml`, the project's
sign-off. `signoff` is a tool the project needs; it is installed on these machines and is not part of
this repository. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
every failing row stands in `signoff/pending`; `SIGNOFF FAIL` means something failed that is not listed.

Other targets: `make lane CORNER=ss`, `make channel` (the backplane's loss plot), `make headroom`
(the operating-point table at the slow corners), `make corners` (the lane at every corner, recorded in
`runs/`), `make tabulate` (the figures of the last whole `signoff run`, into `runs/signoff.md`).

A lane run takes 17 to 19 minutes of one core while other runs share the machine's eight, and a whole
`.ci/run` took 34 minutes on commit 286506d and 29 on 30f7587, at CI's aim of 30 minutes: the lane runs
nine times (four corners, doubled wire loads at each, the cold slow corner).

## Repository

| folder | contents |
|---|---|
| `rx/` | one subcircuit a block, transistors and ideal R and C only; `rx_slice.sp` wires them |
| `bench/` | decks and scripts: channel, pad, ctle, dfe_ff, backend, lane; the backplane, driver and clock |
| `rtl/`, `tb/` | the final 1:2 (`rx_word`) and the replay bench that runs it on the lane's captured rxd |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests of the measurements (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/` | design review table, design failures, headroom tables, plots |
| `runs/` | results of the longer sweeps |
