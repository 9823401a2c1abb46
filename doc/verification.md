# Verification

The slice is verified in simulation only, on the transistor schematic in ngspice and on the logic's
RTL. `signoff run signoff/anolat.toml` runs every bench at the four locked corners (tt, ss, ss_rlow,
ff), with every wire load doubled where a row asks for it, and judges each figure against its row. A
row that fails and is not listed in `signoff/pending` fails the run. CI (`.ci/run`) runs the unit
tests first and then that whole run.

## What a figure means

Every analog figure comes from the schematic with seed 1 of the mismatch draw, or from the model on
block runs of that schematic, and says which. Nothing is extracted, since ASAP7 has no analog layout
here, and 0.15 fF on every net stands for its wiring (the datasheet's wire-load section). A transient of
a few hundred bits proves no low error rate, so each such figure names the bits it simulated. Every
error rate and opening the model prints is an estimate. It assumes Gaussian noise at the latch input
from the front end's `.noise` through the latch's aperture (about 2 to 2.4 mV rms over the corners) and
0.5 ps rms of random jitter, and no other impairment.

Mismatch is drawn in netlist order, so a device added ahead of a block changes that block's draw. The
slice's figures after such a change are those of another sample, and the design failures say where this
happened.

## Benches

| bench | what it runs | rows |
|---|---|---|
| `channel` | the backplane's S-parameters and pulse | loss at 10 GHz, pulse agreement |
| `pad` | the front end and the termination search on its replica | Zin, return loss, gain step, comparator offset |
| `ctle` | the CTLE alone | boost, DC gain, swing |
| `dfe_ff` | the DFE flip-flops at 20 GHz with their DACs | tap settling, readout, reach, data errors |
| `model` | block runs, the peak-distortion model, the slice file, the logic trained on it | model margin, opening, short lines |
| `lane` | the model's half, then the whole slice on PRBS7 at the trained codes | errors, margin, model agreement, latency, energy |
| `backend` | the flip-flops to the word register | capture set-up and hold, err pairing |
| `offset` | 20 data and 20 error latches with mismatch, the logic's trim search replayed | trimmed offset, sigma, trim reach |
| `logic`, `reset` | the logic in Verilator around the slice model, and its reset in Icarus | failures, unknowns after reset |
| `flow` | the logic through the stock OpenROAD flow | violations, slack |

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and a
row must turn from passing to failing on it.

| fault | slip | row that must catch it | CI on commit 64e0f9a |
|---|---|---|---|
| `ctle_branches_on_code_bits` | the CTLE's boost branches switched by the code bits instead of their complements | `ctle_boost` | caught: 3.66-4.14 dB (at least 11) |
| `tia_degeneration_fourfold` | the TIA's degeneration resistors at four times their values | `model_margin` | caught: -8.59 to 4.98 mV (at least 25) |
| `lms_tap_on_current_bit` | the tap's LMS sample taken on the current bit instead of the one before | `logic_failures` | caught: 5 failures |
| `sdc_without_derate` | the logic's constraints without their on-chip variation derate | `flow_derate` | caught: 0 % (at least 5) |

## Outside CI

`make crossed` runs the pad, CTLE, flip-flop and back-end benches at the five crossings of the
specified ranges that no locked corner takes (`runs/crossed.md`, `runs/crossed_pad.md`). signoff does
not run the decks at the R and C crossings, so those are hand runs of the decks (`signoff/pending`,
crossed-rc-decks). `make corners` runs the lane at every corner and `make headroom` tabulates the
operating point at the slow corners (`runs/headroom.md`).
