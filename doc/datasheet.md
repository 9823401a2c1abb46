# anolat receiver slice: datasheet

anolat is a 20 Gb/s NRZ receiver slice for a backplane lane, on ASAP7 low-threshold FinFETs at
0.7 V ±5 % and 0 to 105 °C. It takes a differential pad pair through a 16 dB backplane to a 32-bit
word at 625 MHz, and trains itself: the logic runs a search for the termination's code on a replica of
the front end, which on the transistors ends at code 0 (see Front end), trims both latches' offsets,
then adapts the DFE tap and the error latch's threshold by sign-sign LMS, and steps the front end's gain
down by 6 dB when the threshold runs out of reach on a short line. The DFE is a merged-summer flip-flop
at full rate, after "A 21-Gb/s 87-mW Transceiver with FFE/DFE/Linear Equalizer in 65-nm CMOS
Technology" (section III).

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
| `inp`, `inn` | 1 each | in | the pad pair, AC-coupled on the board; terminated at the impedance of the `rterm` code, mostly by a trimmed differential resistor across the pair (see Front end) |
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
| `gain` | 1 | in | high: the front end's gain 6 dB lower (5.1 to 6.3 dB over the corners) |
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
the termination is mostly passive and follows the resistors' spread. `rterm` sets it: the resistor is a
fixed 0.76 of its code-8 conductance and four binary branches of 0.03, 0.06, 0.12 and 0.24, each split
about a PMOS switch at the pads' common mode. Code 8 gives 50.0 Ω at tt.

The code comes from a search at bring-up on `rx_rcal`, a copy of the TIA at 1/20 of its widths and 20
times its resistors with the same bank. The bench's calibration current crosses the replica from one
input to the other and leaves through a sink that a common-mode loop sets, so the replica's differential
voltage is 2 × 20 × `ircal` × Zin. A switched-capacitor comparator holds it against a fraction of vdd,
0.1 V at 50 Ω and 0.70 V, so the target follows the supply (47.5 Ω at 0.665 V, 52.5 Ω at 0.735 V). On a
settled replica the search ends on the largest code whose impedance lies above the target, averaged
over two passes with `chop` swapping the comparator's inputs and the replica's current; the
comparator's raw offset of 2.8 to 4.2 % of its reference is then within 0.4 %.

In bring-up on the transistor replica the search ends at code 0 with no flag. The replica's common-mode
loop is off while `rcal_en` is low and settles over microseconds after `rcal_en` rises, so every trial
reads below the target. The code, Zin and return loss in the table below are those of a search decided
from the replica's operating point at each code.

`gain` switches part of the TIA's degeneration out, which lowers the pad-to-TIA gain by 5.1 to 6.3 dB
and raises Zin by 0.5 to 1.0 Ω. The logic takes it when the threshold's loop ends at its end stop, as it
does on short lines, where h0 at full gain lies beyond the threshold DAC's reach.

| figure | tt | ss | ss_rlow | ff | limit |
|---|---|---|---|---|---|
| code from the replica's operating points (the search in bring-up ends at 0) | 8 | 15 | 5 | 1 | |
| Zin a side at 1 GHz at that code, gain 0 / gain 1 (Ω) | 50.0 / 50.7 | 49.2 / 49.7 | 46.9 / 47.5 | 52.1 / 53.1 | 45 to 56 |
| return loss to 5 / to 10 GHz at that code, the worse gain (dB) | -18.3 / -12.5 | -18.5 / -12.7 | -18.3 / -12.7 | -17.8 / -12.1 | -10 / -8 |
| gain step (dB) | 6.16 | 5.74 | 5.08 | 6.31 | 5 to 7 |
| comparator offset, raw / after chopping (% of its reference) | 3.3 / 0.22 | 3.0 / 0.09 | 2.8 / -0.01 | 4.2 / 0.37 | after chopping within ±1 |
| shunt's share of the termination, the larger gain (%) | 90.1 | 91.6 | 89.1 | 87.8 | 20 (out of reach) |
| replica's supply current with its 50 µA (mA) | 0.28 | 0.25 | 0.31 | 0.33 | |

From the whole sign-off run of CI on commit de60dfd (bench `pad`), the transistor schematic with seed 1;
with every wire load doubled the same codes and Zin within 0.01 Ω. At the crossings of the specified
ranges (`runs/crossed_pad.md`), each at its code from the operating points, Zin lies between 46.4 and
52.4 Ω at gain 0 and 47.0 and 53.2 Ω at gain 1. At ss the operating points give code 15, the top of the
range, because the target there (47.5 Ω) lies below what code 15 reaches with R at 1.15. A termination
formed by the feedback alone, as the specification describes it, would have to sink about 2.5 mA a side
at 0.25 V on the pad and leaves its saturation region near 0.1 V a side at this supply; the four
attempts and that analysis are in the design failures, "Front end".

## Figures at every corner

Each locked row of the specification, as the whole sign-off run measured it. "schematic" is the
transistor schematic in ngspice; "model" the peak-distortion model on block runs of that schematic.
Each lane run simulated 176 bits (4 UI of rest, 16 of preamble, 160 of PRBS7), compared 128 at the word
output and scored the margin on 157. A row that misses stands in `signoff/pending` with its reason.

<!-- generated: source -->
From the run folder of `signoff run signoff/anolat.toml` on commit 64e0f9a, written by `python3 tools/datasheet.py`.
<!-- end -->

<!-- generated: locked -->
| row | limit | unit | tt | ss | ss_rlow | ff | from | status |
|---|---|---|---|---|---|---|---|---|
| prbs7_errors | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic | met |
| prbs7_bits | ≥ 127 | bits | 128 | 128 | 128 | 160 | schematic | met |
| sampling_margin | ≥ 25 | mV | 78.21 | 62.98 | 47.91 | 87.36 | schematic | met |
| model_agreement | ≤ 20 | % | 9.64 | 7.03 | 7.18 | 14.37 | model and schematic | met |
| latency | ≤ 96 | UI | 19.02 | 19.68 | 19.48 | 18.52 | schematic | met |
| energy | ≤ 1.4 | pJ/bit | 0.5243 | — | — | — | schematic | met |
| model_margin | ≥ 25 | mV | 63.05 | 47.91 | 36.46 | 62.3 | model | met |
| training_timeouts | ≤ 0 | flags | 0 | 0 | 0 | 0 | model | met |
| return_loss_5g | ≤ -10 | dB | -18.297 | -18.481 | -18.261 | -17.753 | schematic | met |
| return_loss_10g | ≤ -8 | dB | -12.49 | -12.675 | -12.656 | -12.142 | schematic | met |
| ctle_boost | ≥ 11 | dB | 15.815 | 15.424 | 15.144 | 15.001 | schematic | met |
| tap_settling | ≤ 35 | ps | 40.767 | 44.278 | 47.665 | 39.527 | schematic | missed |
| offset_trimmed | ≤ 10 | mV | 6.423 | 12.04 | 4.623 | 7.435 | schematic | missed |
| offset_untrimmed_sigma | ≥ 9 and ≤ 13 | mV | 11.87 | 13.93 | 16.02 | 11.7 | schematic | missed |
| mismatch_samples | ≥ 20 | samples | 20 | 20 | 20 | 20 | schematic | met |
| trim_span | ≥ 40 | mV | 45.92 | 46.18 | 43.34 | 45.52 | schematic | met |
| channel_loss | ≥ 15.75 and ≤ 16.25 | dB | 16.004 | 16.004 | 16.004 | 16.004 | channel model | met |
| channel_pulse | ≤ 5 | % | 0.0043991 | 0.0043991 | 0.0043991 | 0.0043991 | channel model | met |
| logic_failures | ≤ 0 | failures | 0 | — | — | — | RTL | met |
| logic_cases | ≥ 4 | cases | 16 | — | — | — | RTL | met |
| reset_unknowns | ≤ 0 | bits | 0 | — | — | — | RTL | met |
| reset_coverage | ≥ 64 | bits | 111 | — | — | — | RTL | met |
| flow_violations | ≤ 0 | markers | 0 | — | — | — | flow | met |
| flow_period | ≤ 1.6 | ns | 1.6 | — | — | — | flow | met |
| flow_derate | ≥ 5 | % | 5 | — | — | — | flow | met |
| setup_slow | ≥ 0 | ns | 0.0126 | — | — | — | flow | met |
| hold_slow | ≥ 0 | ns | 0.0576 | — | — | — | flow | met |
| setup_fast | ≥ 0 | ns | 0.2163 | — | — | — | flow | met |
| hold_fast | ≥ 0 | ns | 0.0268 | — | — | — | flow | met |
| eye_width | ≥ 0.3 | UI | 0.645 | 0.575 | 0.55 | 0.651 | model | met (stretch) |
| margin_wire_doubled | ≥ 15 | mV | 82.38 | 62.84 | 48.22 | 89.21 | schematic | met (stretch) |
<!-- end -->

The opening is an estimate: Gaussian noise at the latch input from the front end's `.noise` through the
latch's aperture (the model's `noise_mv` at each corner) and 0.5 ps rms of random jitter, and no other
impairment.

## Every wire load doubled

On ASAP7 nothing analog is drawn, so each net carries a wire load of 0.15 fF a piece in place of its
wiring. Every block puts one piece on each of its pins and internal nets, and `rx_slice` puts one more
on each net between blocks and on each of its own ports. The pieces on a net add up, so a net that runs
from one block's pin to n other pins carries 0.15·(n + 2) fF:

| net | pins | wire load (fF) |
|---|---|---|
| `tiap`, `tian` (TIA to CTLE) | 2 | 0.45 |
| `dp`, `dn` (CTLE to both flip-flops) | 3 | 0.60 |
| `ck20p`, `ck20n` (clock buffer to both flip-flops and the divider) | 4 | 0.75 |
| `qdp`, `qdn` (data q to its own fb, the error flip-flop and the demux) | 4 | 0.75 |
| `ck10` (to the deserialisers, retiming and clock divider) | 5 | 0.90 |
| `vbn` (every CML tail) | 19 | 3.00 |

The layout step is to double every piece, inside each block and on the slice's nets, and see what
each margin does. Each cell reads "once → doubled (change)". Every figure is from the schematic except
the model's margin.

<!-- generated: wire -->
| margin | limit | unit | tt | ss | ss_rlow | ff |
|---|---|---|---|---|---|---|
| return_loss_5g | ≤ -10 | dB | -18.297 → -18.259 (+0.0385) | -18.481 → -18.465 (+0.016) | -18.261 → -18.232 (+0.0293) | -17.753 → -17.716 (+0.0376) |
| return_loss_10g | ≤ -8 | dB | -12.49 → -12.453 (+0.0367) | -12.675 → -12.659 (+0.0156) | -12.656 → -12.627 (+0.0296) | -12.142 → -12.105 (+0.0373) |
| ctle_boost | ≥ 11 | dB | 15.815 → 15.822 (+0.0072) | 15.424 → 15.418 (-0.0063) | 15.144 → 15.149 (+0.0043) | 15.001 → 15.024 (+0.0226) |
| tap_settling | ≤ 35 | ps | 40.767 → 40.852 (+0.0856) | 44.278 → 44.684 (+0.406) | 47.665 → 47.649 (-0.0165) | 39.527 → 39.546 (+0.0183) |
| data_errors | ≤ 0 | errors | 0 → 0 (+0) | 0 → 0 (+0) | 0 → 0 (+0) | 0 → 0 (+0) |
| capture_setup | ≥ 10 | ps | 23.77 → 22.38 (-1.39) | 26.26 → 25.35 (-0.91) | 26.53 → 25.77 (-0.76) | 25.5 → 22.32 (-3.18) |
| capture_hold | ≥ 10 | ps | 14.92 → 14.86 (-0.06) | 13.84 → 13.8 (-0.04) | 15.31 → 15.27 (-0.04) | 15.68 → 15.62 (-0.06) |
| model_margin | ≥ 25 | mV | 63.05 → 65.96 (+2.91) | 47.91 → 47.5 (-0.41) | 36.46 → 34.99 (-1.47) | 62.3 → 61.09 (-1.21) |
| sampling_margin | ≥ 25 | mV | 78.21 → 82.38 (+4.17) | 62.98 → 62.84 (-0.14) | 47.91 → 48.22 (+0.31) | 87.36 → 89.21 (+1.85) |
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
| bias | 0.183 | 0.0091 |
| tia | 2.235 | 0.1118 |
| termination replica | 0.141 | 0.0071 |
| ctle | 1.308 | 0.0654 |
| flip flops | 1.503 | 0.0752 |
| dacs | 0.703 | 0.0351 |
| clock buffer | 1.598 | 0.0799 |
| cml divider | 0.854 | 0.0427 |
| demux | 1.177 | 0.0588 |
| converters | 0.683 | 0.0342 |
| tspc divider | 0.037 | 0.0019 |
| deserialisers | 0.047 | 0.0023 |
| retimer | 0.016 | 0.0008 |
| whole slice | 10.486 | 0.5243 |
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
| front end | 0.19 | 9.5 |
| sampling wait | -0.07 | -3.5 |
| flip flop | 0.14 | 7.0 |
| demux | 0.81 | 40.5 |
| converter | 0.34 | 17.0 |
| deser capture | 1.43 | 71.5 |
| deser ck5 | 1.31 | 65.5 |
| deser ck2p5 | 2.40 | 120.0 |
| deser ck1g25 | 4.53 | 226.5 |
| word register | 7.94 | 397.0 |
| pad to word register | 19.02 | 951.0 |
<!-- end -->

## Latch offsets

The offset bench (`bench/offset.py`, bench `offset` at every corner) simulates 20 slices' pairs of
latches, each slice in a deck of its own with its own mismatch draw, bias, clock buffer and trim DACs,
clocked at 20 GHz with the tap at zero. Each latch's threshold is bisected on its own decisions after a
decision of either sign, and is the middle of the two edges; their distance is the band over which the
latch holds its last decision. The trim's reach is read the same way at codes +31 and -31. Each latch
then runs the logic's trim search (`rtl/trim_search.sv`, modelled step for step and checked against the
RTL in the bench's tests): every probe is taken twice, each time after the latch's state is set with
the trim at a far end, two bisections find the codes where it leaves a zero and a one (51 steps at
most), and the code ends midway. The trimmed threshold is read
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
| trimmed_mv | 6.423 | 12.04 | 4.623 | 7.435 |
| sigma_mv | 11.87 | 13.93 | 16.02 | 11.7 |
| samples | 20 | 20 | 20 | 20 |
| trim_span_mv | 45.92 | 46.18 | 43.34 | 45.52 |
| mean_mv | 3.7 | 3.4 | 3.337 | 3.938 |
| sigma_data_mv | 7.755 | 8.74 | 9.921 | 8.094 |
| sigma_error_mv | 14.16 | 17.2 | 20.05 | 13.48 |
| trim_span_data_mv | 47.08 | 54.49 | 59.22 | 45.52 |
| trim_span_error_mv | 45.92 | 46.18 | 43.34 | 45.99 |
| trim_lsb_up_mv | 1.929 | 1.984 | 1.945 | 1.964 |
| trim_lsb_down_mv | 1.945 | 1.991 | 1.947 | 1.985 |
| memory_mean_mv | 30.4 | 36.2 | 25.32 | 29.12 |
| memory_max_mv | 56.5 | 52.5 | 38.5 | 54.5 |
| trimmed_sigma_mv | 2.259 | 3.181 | 1.824 | 2.484 |
| end_stops | 0 | 1 | 1 | 0 |
| steps_max | 51 | 51 | 51 | 51 |
| cpu_s | 309.5 | 304.9 | 298.4 | 309.6 |
<!-- end -->

## Plots

![Backplane loss: make channel, the line alone in ngspice .ac against its target, 16.00 dB at 10 GHz](channel_loss.png)

![Eye at the latch input and the margin of each bit: make lane at tt on commit e75894a, on the trained codes, 176 bits simulated, 157 scored (margin 67.7 mV, no error)](eye_tt.png)

![Estimated bathtub at tt on the trained codes: make bathtub on commit 6430e03, the model's estimate with 2.36 mV rms of Gaussian noise at the latch input and 0.5 ps rms of random jitter; 0.679 UI open at 1e-12](bathtub_tt.png)

![Training from reset on the tt slice that the model wrote at commit 09ff90d (make slice, then make training-trace)](training_tt.png)

![The logic routed by the kit's stock OpenROAD flow at the slow and fast libraries with a 5 % derate: CI's flow run on commit de60dfd, drawn by flow/layout_png.py; M1 grey, M2 blue, M3 red, M4 green, M5 orange, M6 purple](logic_layout.png)
