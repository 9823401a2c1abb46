# anolat receiver slice: datasheet

anolat is a 20 Gb/s NRZ receiver slice for a backplane lane, on ASAP7 low-threshold FinFETs at
0.7 V ±5 % and 0 to 105 °C. It takes a differential pad pair through a 16 dB backplane to a 32-bit
word at 625 MHz, and trains itself: the logic sets the termination's code on a replica of the front
end, trims both latches' offsets, then adapts the DFE tap and the error latch's threshold by sign-sign
LMS, and steps the front end's gain down by 6 dB when the threshold runs out of reach on a short line. The DFE is a merged-summer flip-flop at full rate,
after "A 21-Gb/s 87-mW Transceiver with FFE/DFE/Linear Equalizer in 65-nm CMOS Technology" (section III).

The design is pre-layout. Every analog figure here is from the transistor schematic in ngspice on the
kit's predictive models, with 0.15 fF on every net standing for its wiring, or from the project's
peak-distortion model on block runs of that schematic, and says which. Nothing is extracted. A short
transient proves no low error rate: each figure from a transient names the bits it simulated, and
every rate from the model is an estimate, with the noise and jitter it assumes.

## Operating conditions

| condition | value |
|---|---|
| supply | 0.70 V ± 5 % (0.665 to 0.735 V), one supply for the slice |
| temperature | 0 to 105 °C |
| data rate | 20 Gb/s NRZ, UI 50 ps |
| sampling clock | 20 GHz differential at `ckp`/`ckn`, from 50 Ω with real edges, its phase set by the model |
| reference currents | 50 µA into `iref`; 50 µA into `ircal` while the termination search runs (the pin sits 0.1-0.2 V below vdd, so its source must comply up to there) |
| channel (the project's own model) | stripline RLGC ladder, 16.0 dB loss at 10 GHz, 150 fF of pad at each end; driver 0.8 Vppd from 50 Ω with 15 ps edges; AC-coupled. The model also trains on the same ladder at 0.5 and 0.75 of its length (7.9 and 11.9 dB) |
| corners | tt: 0.70 V, 25 °C, R and C nominal; ss: 0.665 V, 105 °C, R and C ×1.15; ss_rlow: ss with R ×0.85; ff: 0.735 V, 0 °C, R and C ×0.85 |
| further conditions in CI | every corner with every wire load doubled; the slow process at 0.665 V, 0 °C, R ×0.85 (the lane) |
| mismatch | a threshold offset on every transistor from a fixed seed, σ set so that an untrimmed latch has about 11 mV |

## Ports

### Slice (`rx_slice`, transistors)

| port | width | direction | meaning |
|---|---|---|---|
| `inp`, `inn` | 1 each | in | the pad pair, AC-coupled on the board; terminated at about 50 Ω a side, mostly by a trimmed differential resistor across the pair (see Front end) |
| `ckp`, `ckn` | 1 each | in | 20 GHz sampling clock, CML, terminated at `rx_clkbuf` |
| `iref` | 1 | in | 50 µA reference current into the bias replica |
| `ircal` | 1 | in | 50 µA calibration current through the termination's replica, needed only while `rcal_en` is high |
| `rstn` | 1 | in | active-low reset of the TSPC dividers, so that every divider starts in one phase |
| `cal` | 1 | in | high: the CTLE's inputs disconnected and tied to their common mode, for the offset trims |
| `ctle3`…`ctle0` | 4 | in | CTLE boost code, 0 to 15 |
| `tap5`…`tap0` | 6 | in | DFE tap code, sign-magnitude (bit 5 the sign), shared by both latches |
| `thr5`…`thr0` | 6 | in | error latch's threshold code, sign-magnitude |
| `trimd5`…`trimd0`, `trime5`…`trime0` | 6 each | in | offset trims of the data and error latches, sign-magnitude |
| `rterm3`…`rterm0` | 4 | in | termination code: the shunt's conductance is 0.76 + 0.03 × code of its code-8 value, in the TIA and its replica alike |
| `gain` | 1 | in | high: the front end's gain 6 dB lower (5.3 to 6.4 dB over the corners) |
| `chop` | 1 | in | swaps the replica comparator's inputs and reverses the current through the replica |
| `rcal_en` | 1 | in | clocks the replica's comparator and runs its common-mode loop; low, the replica rests with no clock power |
| `rxd15`…`rxd0` | 16 | out | half a word at 1.25 GHz, CMOS, bit 0 first in time |
| `err` | 1 | out | the error latch's decision on one fixed bit of the even channel, retimed to 1.25 GHz |
| `ck625` | 1 | out | 625 MHz word clock for the logic |
| `rcal_hi` | 1 | out | the replica comparator's decision, CMOS, asynchronous to the logic; with `chop` low it is high when the termination lies above its target |
| `vdd`, `vss` | 1 each | supply | 0.70 V and ground |

### Logic (`rx_logic`, SystemVerilog at 625 MHz)

| port | width | direction | meaning |
|---|---|---|---|
| `ck625`, `rst_n` | 1 each | in | word clock from the slice, active-low reset (synchronised inside) |
| `rxd`, `err` | 16, 1 | in | from the slice |
| `rcal_hi` | 1 | in | from the slice's replica comparator (two-flop synchroniser inside) |
| `reg_address`, `reg_write_data`, `reg_write`, `reg_read_data` | 4, 32, 1, 32 | in, in, in, out | register port; a read returns one clock after its address |
| `ctle`, `tap`, `thr`, `trim_d`, `trim_e`, `cal` | 4, 6 ×4, 1 | out | the slice's code inputs, each from a flop |
| `rterm`, `gain`, `chop`, `rcal_en` | 4, 1, 1, 1 | out | the termination code, the gain step and the replica's controls, each from a flop |
| `rterm_flag` | 1 | out | the termination search found its comparator stuck |
| `word`, `word_err` | 32, 1 | out | the word register and the `err` bit paired with it |
| `lock`, `flags`, `state` | 1, 4, 4 | out | the checker's lock, the four time-out flags, the bring-up state |

## Registers

The register map, bit by bit, is in "The slice's logic", section Registers; in short:

| address | name | holds | access |
|---|---|---|---|
| 0 | `CONTROL` | start bring-up; the checked pattern (PRBS7 or PRBS31); clear the counters | write (the pattern bit reads back) |
| 1 | `CTLE` | CTLE code; a write after bring-up has started restarts it, so the trims run again | read/write |
| 2 | `CODES` | tap, threshold and both trims, sign-magnitude; loaded by a write, updated by the loops | read/write |
| 3 | `STATUS` | bring-up state, the checker's lock, the four time-out flags, `cal` | read |
| 4 | `BITS` | bits checked while locked, saturating | read |
| 5 | `ERRORS` | bit errors while locked, saturating | read |
| 6 | `TERM` | `rterm` and `gain` as the pins carry them, each with an override bit that puts the written value on the pin; the search's flag | read/write |

## Modes

| mode | how it is entered | what runs |
|---|---|---|
| idle | reset | nothing; the codes are those last written |
| bring-up | write 1 to `CONTROL[0]` | termination search (`rcal_en` = 1), load (codes settle, `cal` = 1), trim of the data latch, trim of the error latch, settle (`cal` = 0), sign-sign LMS on tap and threshold; if the threshold ends at +31 with the gain step off, the gain step goes on and the trims and LMS run once more; freeze |
| mission | the end of bring-up | codes held; the checker locks to PRBS7 or PRBS31 and counts bits and errors |
| codes by hand | write `CODES` | each code loop takes the value written; in idle and in mission, where no loop runs, the codes hold |

The termination search is a successive approximation on `rterm`, a majority of 7 of the replica
comparator's decisions a step after 16 words of settling, run once with `chop` low and once high; it
ends on the rounded mean of the two codes, which cancels the comparator's offset of about 8 %. A
comparator whose raw output never changed over both passes sets `rterm_flag`, and the search keeps its
first pass's end code. Each trim search sets its latch's state with the trim at a far end before every
probe (twice a probe, each after its own set step), finds the codes
where the latch leaves a zero and where it leaves a one, and ends midway between them, so the latch's
memory of its last decision does not move the code it reaches. A latch that does not flip with its
trim at a far end raises its trim's time-out flag, and its code stays at that end. An LMS loop that has
not settled within 127 updates raises its flag; its updates count every 136 words whether or not a word
passed its data filter, so a silent input also ends in the flags. At freeze each LMS code takes the
rounded mean of its last 16 codes, so a loop dithering between two codes ends on the nearer one. After
a flag bring-up goes on with the code the loop has. The logic's bench has a case for each of these.

## Front end

The pad pair is terminated by a differential resistor across it in parallel with the input of a
shunt-shunt feedback amplifier (600 Ω from each output back to its input, gain near 0.33). The
resistor carries 88 to 92 % of the termination's conductance at 100 MHz and the feedback the rest, so
the termination is mostly passive and follows the resistors' spread. It is held at about 50 Ω a side by
`rterm`: the resistor is a fixed 0.76 of its code-8 conductance and four binary branches of 0.03, 0.06,
0.12 and 0.24, each split about a PMOS switch at the pads' common mode. Code 8 gives 50.0 Ω at tt.

The code comes from a search at bring-up on `rx_rcal`, a copy of the TIA at 1/20 of its widths and 20
times its resistors with the same bank. The bench's calibration current crosses the replica from one
input to the other and leaves through a sink that a common-mode loop sets, so the replica's differential
voltage is 2 × 20 × `ircal` × Zin. A switched-capacitor comparator holds it against a fraction of vdd,
0.1 V at 50 Ω and 0.70 V, so the target follows the supply (47.5 Ω at 0.665 V, 52.5 Ω at 0.735 V). The
search ends on the largest code whose impedance lies above the target, averaged over two passes with
`chop` swapping the comparator's inputs and the replica's current; the comparator's raw offset of 7.8 to
8.4 % of its reference is then 0.0 to 0.5 %.

`gain` switches part of the TIA's degeneration out, which lowers the pad-to-TIA gain by 5.3 to 6.4 dB
and raises Zin by 0.5 to 1.0 Ω. The logic takes it when the threshold's loop ends at its end stop, as it
does on short lines, where h0 at full gain lies beyond the threshold DAC's reach.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| code the search finds | 8 | 15 | 5 | 1 | |
| Zin a side at 1 GHz, gain 0 / gain 1 (Ω) | 50.0 / 50.7 | 49.2 / 49.7 | 46.9 / 47.5 | 52.2 / 53.1 | 45 to 56 |
| return loss to 5 / to 10 GHz, the worse gain (dB) | -18.3 / -12.5 | -18.5 / -12.7 | -18.3 / -12.7 | -17.7 / -12.1 | -10 / -8 |
| gain step (dB) | 6.28 | 5.90 | 5.30 | 6.42 | 5 to 7 |
| comparator offset after chopping (% of its reference) | 0.10 | 0.11 | 0.00 | 0.52 | within ±1 |
| shunt's share of the termination, the larger gain (%) | 90.2 | 91.7 | 89.2 | 87.9 | 20 (out of reach) |

From `signoff sim signoff/anolat.toml pad` at each corner, the transistor schematic with seed 1. At ss
the search ends at code 15, the top of the range, because the target there (47.5 Ω) lies below what
code 15 reaches with R at 1.15. A termination formed by the feedback alone, as the specification
describes it, would have to sink about 2.5 mA a side at 0.25 V on the pad and leaves its saturation
region near 0.1 V a side at this supply; the four attempts and that analysis are in the design
failures, "Front end".

## Figures at every corner

Each locked row of the specification, as the whole sign-off run measured it. "schematic" is the
transistor schematic in ngspice; "model" the peak-distortion model on block runs of that schematic.
Each lane run simulated 176 bits (4 UI of rest, 16 of preamble, 160 of PRBS7), compared 128 at the word
output and scored the margin on 157. A row that misses stands in `signoff/pending` with its reason.

<!-- generated: source -->
From the run folder of `signoff run signoff/anolat.toml` on commit f9df656, written by `python3 bench/datasheet.py`.
<!-- end -->

<!-- generated: locked -->
| row | limit | unit | tt | ss | ss_rlow | ff | from | status |
|---|---|---|---|---|---|---|---|---|
| prbs7_errors | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic | met |
| prbs7_bits | ≥ 127 | bits | 128 | 128 | 128 | 128 | schematic | met |
| sampling_margin | ≥ 25 | mV | 67.71 | 53.35 | 32.09 | 66.24 | schematic | met |
| model_agreement | ≤ 20 | % | 18.55 | 27.33 | 33.93 | 3.72 | model and schematic | missed |
| latency | ≤ 96 | UI | 19.16 | 19.96 | 19.68 | 18.7 | schematic | met |
| energy | ≤ 1.4 | pJ/bit | 0.4894 | — | — | — | schematic | met |
| model_margin | ≥ 25 | mV | 76.69 | 55.58 | 30.76 | 61.84 | model | met |
| training_timeouts | ≤ 0 | flags | 0 | 0 | 0 | 0 | model | met |
| return_loss_5g | ≤ -10 | dB | -18.244 | -16.247 | -17.703 | -17.639 | schematic | met |
| return_loss_10g | ≤ -8 | dB | -12.476 | -11.535 | -12.797 | -12.765 | schematic | met |
| ctle_boost | ≥ 11 | dB | 15.742 | 15.329 | 15.058 | 14.947 | schematic | met |
| tap_settling | ≤ 35 | ps | 40.767 | 44.278 | 47.665 | 39.527 | schematic | missed |
| offset_trimmed | ≤ 10 | mV | 8.556 | 8.378 | 3.811 | 7.869 | schematic | met |
| offset_untrimmed_sigma | ≥ 9 and ≤ 13 | mV | 12.54 | 14.59 | 16.93 | 12.49 | schematic | missed |
| mismatch_samples | ≥ 20 | samples | 20 | 20 | 20 | 20 | schematic | met |
| trim_span | ≥ 40 | mV | 40.92 | 43.29 | 43.43 | 40.02 | schematic | met |
| channel_loss | ≥ 15.75 and ≤ 16.25 | dB | 16.004 | 16.004 | 16.004 | 16.004 | channel model | met |
| channel_pulse | ≤ 5 | % | 0.0043991 | 0.0043991 | 0.0043991 | 0.0043991 | channel model | met |
| logic_failures | ≤ 0 | failures | 0 | — | — | — | RTL | met |
| logic_cases | ≥ 4 | cases | 12 | — | — | — | RTL | met |
| reset_unknowns | ≤ 0 | bits | 0 | — | — | — | RTL | met |
| reset_coverage | ≥ 64 | bits | 103 | — | — | — | RTL | met |
| flow_violations | ≤ 0 | markers | 0 | — | — | — | flow | met |
| flow_period | ≤ 1.6 | ns | 1.6 | — | — | — | flow | met |
| flow_derate | ≥ 5 | % | 5 | — | — | — | flow | met |
| setup_slow | ≥ 0 | ns | 0.0316 | — | — | — | flow | met |
| hold_slow | ≥ 0 | ns | 0.0521 | — | — | — | flow | met |
| setup_fast | ≥ 0 | ns | 0.2246 | — | — | — | flow | met |
| hold_fast | ≥ 0 | ns | 0.0268 | — | — | — | flow | met |
| eye_width | ≥ 0.3 | UI | 0.683 | 0.581 | 0.525 | 0.645 | model | met (stretch) |
| margin_wire_doubled | ≥ 15 | mV | 66.47 | 55.56 | 41.78 | 66.65 | schematic | met (stretch) |
<!-- end -->

The opening is an estimate: Gaussian noise at the latch input from the front end's `.noise` through the
latch's aperture (the model's `noise_mv` at each corner) and 0.5 ps rms of random jitter, and no other
impairment.

## Every wire load doubled

On ASAP7 nothing analog is drawn, so the layout step is to double the 0.15 fF on every net, inside
each block and on the slice's nets between blocks, and see what each margin does. Each cell reads
"once → doubled (change)"; every figure is from the schematic but the model's margin.

<!-- generated: wire -->
| margin | limit | unit | tt | ss | ss_rlow | ff |
|---|---|---|---|---|---|---|
| return_loss_5g | ≤ -10 | dB | -18.244 → -18.229 (+0.015) | -16.247 → -16.236 (+0.0109) | -17.703 → -17.692 (+0.0112) | -17.639 → -17.628 (+0.011) |
| return_loss_10g | ≤ -8 | dB | -12.476 → -12.461 (+0.0147) | -11.535 → -11.522 (+0.0134) | -12.797 → -12.783 (+0.0135) | -12.765 → -12.751 (+0.0133) |
| ctle_boost | ≥ 11 | dB | 15.742 → 15.749 (+0.0071) | 15.329 → 15.322 (-0.0065) | 15.058 → 15.062 (+0.0042) | 14.947 → 14.969 (+0.0224) |
| tap_settling | ≤ 35 | ps | 40.767 → 40.852 (+0.0856) | 44.278 → 44.684 (+0.406) | 47.665 → 47.649 (-0.0165) | 39.527 → 39.546 (+0.0183) |
| data_errors | ≤ 0 | errors | 0 → 0 (+0) | 0 → 0 (+0) | 0 → 0 (+0) | 0 → 0 (+0) |
| capture_setup | ≥ 10 | ps | 25.56 → 25.18 (-0.38) | 26.55 → 26.24 (-0.31) | 27.17 → 27.04 (-0.13) | 29.36 → 26.53 (-2.83) |
| capture_hold | ≥ 10 | ps | 14.74 → 14.68 (-0.06) | 13.58 → 13.55 (-0.03) | 15 → 14.97 (-0.03) | 15.6 → 15.53 (-0.07) |
| model_margin | ≥ 25 | mV | 76.69 → 75.63 (-1.06) | 55.58 → 58.28 (+2.7) | 30.76 → 29.83 (-0.93) | 61.84 → 61.78 (-0.06) |
| sampling_margin | ≥ 25 | mV | 67.71 → 66.47 (-1.24) | 53.35 → 55.56 (+2.21) | 32.09 → 41.78 (+9.69) | 66.24 → 66.65 (+0.41) |
<!-- end -->

## Energy by block at tt

From the lane's transient at tt over its 160 bits of PRBS7, each block's current read at its own
supply pin through a 0 V source in a metered copy of the slice that the lane writes. The DAC units
that are switched on draw their current through the flip-flops' loads, so that current counts under
the flip-flops; the DACs' row is what their idle units dump to vdd. The clock buffer, the CML divider
and the bias are included.

<!-- generated: energy -->
| block | power, mW | energy, pJ/bit |
|---|---|---|
| bias | 0.173 | 0.0087 |
| tia | 2.094 | 0.1047 |
| ctle | 1.259 | 0.0629 |
| flip flops | 1.411 | 0.0705 |
| dacs | 0.733 | 0.0367 |
| clock buffer | 1.594 | 0.0797 |
| cml divider | 0.770 | 0.0385 |
| demux | 1.099 | 0.0549 |
| converters | 0.557 | 0.0279 |
| tspc divider | 0.037 | 0.0019 |
| deserialisers | 0.047 | 0.0023 |
| retimer | 0.014 | 0.0007 |
| whole slice | 9.788 | 0.4894 |
<!-- end -->

## Latency, stage by stage, at tt

From a word's last bit at the pad (the flight time through the backplane excluded) to the 625 MHz word
register, for the bit with the worst latency in the lane's run at tt. The front end runs from the bit's
centre at the pad to the centre of the latch input's eye; the sampling crossing falls a little before
that centre, so its wait can be negative. The last bit of a word leaves on `rxd15`, through the demux's
odd output. Each deserialiser stage runs to the clock edge that captures the bit; where a node does not
change for this bit, its time is that edge plus the node's median delay after it.

<!-- generated: latency -->
| stage | UI | ps |
|---|---|---|
| front end | 0.16 | 8.0 |
| sampling wait | -0.09 | -4.5 |
| flip flop | 0.13 | 6.5 |
| demux | 0.82 | 41.0 |
| converter | 0.40 | 20.0 |
| deser capture | 1.41 | 70.5 |
| deser ck5 | 1.33 | 66.5 |
| deser ck2p5 | 2.42 | 121.0 |
| deser ck1g25 | 4.61 | 230.5 |
| word register | 7.95 | 397.5 |
| pad to word register | 19.16 | 958.0 |
<!-- end -->

## Latch offsets

The offset bench (`bench/offset.py`, bench `offset` at every corner) simulates 20 slices' pairs of
latches, each slice in a deck of its own with its own mismatch draw, bias, clock buffer and trim DACs,
clocked at 20 GHz with the tap at zero. Each latch's threshold is bisected on its own decisions after a
decision of either sign, and is the middle of the two edges; their distance is the band over which the
latch holds its last decision. The trim's reach is read the same way at codes +31 and -31. Each latch
then runs the logic's trim search (`rtl/trim_search.sv`, modelled step for step and checked against the
RTL in the bench's tests): every probe sets the latch's state with the trim at a far end, two bisections
find the codes where it leaves a zero and a one, and the code ends midway. The trimmed threshold is read
at that code. The error latch runs alongside its data latch, with its fb driven by the parked data
latch's q, as it is while the slice trims it. A search that ends at a stop is counted (`end_stops`).

`trimmed_mv` is the worst trimmed threshold over the 40 latches, `sigma_mv` the sigma of the untrimmed
thresholds, `trim_span_mv` the least of the smaller full-scale ends, and `memory_mean_mv` and
`memory_max_mv` the band. The untrimmed sigma is above the specification's 9 to 13 mV at ss and ss_rlow,
where the slow corners spread the latches more than at tt, where the mismatch's sigma was set; the row
stands in `signoff/pending`.

<!-- generated: offset -->
| figure | tt | ss | ss_rlow | ff |
|---|---|---|---|---|
| trimmed_mv | 8.556 | 8.378 | 3.811 | 7.869 |
| sigma_mv | 12.54 | 14.59 | 16.93 | 12.49 |
| samples | 20 | 20 | 20 | 20 |
| trim_span_mv | 40.92 | 43.29 | 43.43 | 40.02 |
| mean_mv | 0.4125 | -0.25 | -0.4125 | 0.5125 |
| sigma_data_mv | 12.29 | 14.82 | 17.53 | 11.98 |
| sigma_error_mv | 13.1 | 14.74 | 16.76 | 13.26 |
| trim_span_data_mv | 48.98 | 55.32 | 60.18 | 47.14 |
| trim_span_error_mv | 40.92 | 43.29 | 43.43 | 40.02 |
| trim_lsb_up_mv | 1.925 | 1.981 | 1.946 | 1.966 |
| trim_lsb_down_mv | 1.937 | 1.985 | 1.951 | 1.976 |
| memory_mean_mv | 30.88 | 36.7 | 25.38 | 29.23 |
| memory_max_mv | 51.5 | 51.5 | 35.5 | 49.5 |
| trimmed_sigma_mv | 2.779 | 2.311 | 1.657 | 3.207 |
| end_stops | 0 | 0 | 0 | 0 |
| steps_max | 27 | 27 | 27 | 27 |
| cpu_s | 331.7 | 310.8 | 315.9 | 331.1 |
<!-- end -->

## Plots

![Backplane loss: make channel, the line alone in ngspice .ac against its target, 16.00 dB at 10 GHz](channel_loss.png)

![Eye at the latch input and the margin of each bit: make lane at tt on commit e75894a, on the trained codes, 176 bits simulated, 157 scored (margin 67.7 mV, no error)](eye_tt.png)

![Estimated bathtub at tt on the trained codes: make bathtub on commit 6430e03, the model's estimate with 2.36 mV rms of Gaussian noise at the latch input and 0.5 ps rms of random jitter; 0.679 UI open at 1e-12](bathtub_tt.png)

![Training from reset on the tt slice that the model wrote at commit 4815824 (make slice, then make training-trace)](training_tt.png)

![The logic routed by the kit's stock OpenROAD flow at the slow and fast libraries with a 5 % derate: make flow, then make flow-png, on commit 69e0b67; M1 grey, M2 blue, M3 red, M4 green, M5 orange, M6 purple](logic_layout.png)
