# anolat

anolat is a 20 Gb/s NRZ backplane receiver slice on ASAP7 low-threshold FinFETs at 0.7 V ±5 %, 0 to
105 °C, designed pre-layout on the kit's predictive models. It takes a differential pad pair through a
16 dB backplane to a 32-bit word at 625 MHz, and trains itself. The slice is built around a
merged-summer DFE flip-flop, after "A 21-Gb/s 87-mW Transceiver with FFE/DFE/Linear Equalizer in 65-nm
CMOS Technology" (section III): a current-mode feedback pair moves the master latch's threshold with
the last decision while the latch's tail current stays constant. Every block is a hand-written SPICE
subcircuit of transistors, and the logic is SystemVerilog.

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

The pads are terminated mostly by a trimmed resistor across them, in parallel with the input of a
shunt-feedback TIA. At bring-up the logic runs a search for the resistor's 4-bit code on `rx_rcal`, a
copy of the TIA at 1/20 that a calibration current crosses. On the transistors that search ends at code
0 (datasheet, Front end). The logic then trims each latch's offset with the input shorted, adapts the
tap and the error latch's threshold by sign-sign LMS, and steps the front end's gain down by 6 dB when
the threshold runs out of reach, as it does on short lines.

## Results

From the whole `signoff run` of `.ci/run` on a clean clone of commit 64e0f9a, on the transistor
schematic with seed 1 of the mismatch draw. Each lane run simulated 176 bits and compared 128 at the
word output (160 at ff). The datasheet (`doc/datasheet.md`) holds every row.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors at the word output | 0 | 0 | 0 | 0 | 0 |
| sampling margin at the latch input (mV) | 78.21 | 62.98 | 47.91 | 87.36 | at least 25 |
| the model's margin (mV) | 63.05 | 47.91 | 36.46 | 62.30 | at least 25 |
| the model against the transistors (%) | 9.64 | 7.03 | 7.18 | 14.37 | at most 20 |
| Zin a side at 1 GHz (Ω), at the code from the replica's operating points (the search in bring-up ends at 0) | 50.0 | 49.2 | 46.9 | 52.1 | 45 to 56 |
| latch offset after the trim search, worst of 40 (mV) | 6.42 | 12.04 | 4.62 | 7.44 | at most 10 |
| energy (pJ/bit) | 0.524 | 0.415 | 0.555 | 0.679 | at most 1.4 at tt |

The rows still open are listed in `signoff/pending`. Four of them are out of reach, each with its
records of attempts in `doc/attempts/`: the tap's settling (40-48 ps against 35), the threshold's
readout at ss_rlow and ff, the shunt's share of the termination, and the untrimmed offset's sigma at the
slow corners. Two have no attempt yet: two error-latch decisions at tt and one at ss lie just past the
lane check's guard, and at ss one error latch of the mismatch bench's 40 lies beyond its trim's reach
less half its memory band.

![Eye at the latch input and the margin of each bit at tt](doc/eye_tt.png)
![Training from reset on the tt slice](doc/training_tt.png)

## Running it

Two commands set up and check everything on a fresh machine of this kind (ngspice 45, Verilator 5,
Icarus Verilog, Yosys with slang, OpenROAD and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, scipy and matplotlib, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

    make lane        # the lane at tt: the model's block runs and training, then the transistors on the codes found
    .ci/run          # installs what is missing, builds, prints signoff/pending, then make test

`make test` runs the unit tests and then `signoff run signoff/anolat.toml`, the project's sign-off.
`signoff` is a tool the project needs; it is installed on these machines and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing row stands in `signoff/pending`. `signoff run signoff/anolat.toml --release` holds
the release bars; on commit 8294e8b it failed on the seven open rows (`runs/release.md`). CI's last whole run, on a clean clone of commit
6c7e834, took 32.4 minutes and 206 CPU-minutes on eight cores (`runs/ci.md`).

| target | what it does |
|---|---|
| `make lane CORNER=ss` | the lane at another corner |
| `make model CORNER=ss` | the model bench by hand: block runs, the budget, the slice file, the logic trained on it |
| `make logic`, `make reset` | the logic's benches |
| `make flow`, `make flow-png` | the logic through the stock OpenROAD flow, and its layout's plot |
| `make slice`, `make slice-half`, `make training-trace` | the model's slices for the logic bench, and the training plot |
| `make offset CORNER=tt` | the mismatch bench by hand |
| `make corners`, `make crossed`, `make headroom` | longer runs, recorded in `runs/` |
| `make tabulate`, `make datasheet` | the figures of the last whole signoff run, into `runs/signoff.md` and the datasheet |
| `make channel`, `make bathtub` | the backplane's loss plot, the model's bathtub at tt |

## Repository

| folder | contents |
|---|---|
| `rx/` | one subcircuit a block; `rx_slice.sp` wires them |
| `bench/` | the decks and the benches that signoff runs |
| `sim/` | what the benches share: the ngspice runner, corners, deck assembly, stimulus, measurements, operating points, block runs, the model's runs, the lane's replay, the mismatch bench's circuit |
| `model/` | the peak-distortion model, its estimates and the slice file |
| `rtl/`, `tb/` | the logic and its testbenches |
| `flow/` | the logic's OpenROAD flow set-up |
| `tools/` | report generators: tables, datasheet, crossings, headroom |
| `signoff/` | the configuration, the locked limits, the pending list |
| `tests/` | unit tests and test inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, records of attempts, the model, the logic and its flow, verification |
| `runs/` | results of the longer runs, CI's run time, the release run |
