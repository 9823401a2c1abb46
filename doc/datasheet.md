# anolat receiver slice: datasheet

anolat is a 20 Gb/s NRZ receiver slice for a backplane lane, on ASAP7 low-threshold FinFETs at
0.7 V ±5 % and 0 to 105 °C. It takes a differential pad pair through a 16 dB backplane to a 32-bit
word at 625 MHz, and trains itself: the logic trims both latches' offsets, then adapts the DFE tap
and the error latch's threshold by sign-sign LMS. The DFE is a merged-summer flip-flop at full rate,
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
| reference current | 50 µA into `iref` |
| channel (the project's own model) | stripline RLGC ladder, 16.0 dB loss at 10 GHz, 150 fF of pad at each end; driver 0.8 Vppd from 50 Ω with 15 ps edges; AC-coupled |
| corners | tt: 0.70 V, 25 °C, R and C nominal; ss: 0.665 V, 105 °C, R and C ×1.15; ss_rlow: ss with R ×0.85; ff: 0.735 V, 0 °C, R and C ×0.85 |
| further conditions in CI | every corner with every wire load doubled; the slow process at 0.665 V, 0 °C, R ×0.85 (the lane) |
| mismatch | a threshold offset on every transistor from a fixed seed, σ set so that an untrimmed latch has about 11 mV |

## Ports

### Slice (`rx_slice`, transistors)

| port | width | direction | meaning |
|---|---|---|---|
| `inp`, `inn` | 1 each | in | the pad pair, AC-coupled on the board; the TIA's feedback forms the 50 Ω termination a side |
| `ckp`, `ckn` | 1 each | in | 20 GHz sampling clock, CML, terminated at `rx_clkbuf` |
| `iref` | 1 | in | 50 µA reference current into the bias replica |
| `rstn` | 1 | in | active-low reset of the TSPC dividers, so that every divider starts in one phase |
| `cal` | 1 | in | high: the CTLE's inputs disconnected and tied to their common mode, for the offset trims |
| `ctle3`…`ctle0` | 4 | in | CTLE boost code, 0 to 15 |
| `tap5`…`tap0` | 6 | in | DFE tap code, sign-magnitude (bit 5 the sign), shared by both latches |
| `thr5`…`thr0` | 6 | in | error latch's threshold code, sign-magnitude |
| `trimd5`…`trimd0`, `trime5`…`trime0` | 6 each | in | offset trims of the data and error latches, sign-magnitude |
| `rxd15`…`rxd0` | 16 | out | half a word at 1.25 GHz, CMOS, bit 0 first in time |
| `err` | 1 | out | the error latch's decision on one fixed bit of the even channel, retimed to 1.25 GHz |
| `ck625` | 1 | out | 625 MHz word clock for the logic |
| `vdd`, `vss` | 1 each | supply | 0.70 V and ground |

### Logic (`rx_logic`, SystemVerilog at 625 MHz)

| port | width | direction | meaning |
|---|---|---|---|
| `ck625`, `rst_n` | 1 each | in | word clock from the slice, active-low reset (synchronised inside) |
| `rxd`, `err` | 16, 1 | in | from the slice |
| `reg_address`, `reg_write_data`, `reg_write`, `reg_read_data` | 4, 32, 1, 32 | in, in, in, out | register port; a read returns one clock after its address |
| `ctle`, `tap`, `thr`, `trim_d`, `trim_e`, `cal` | 4, 6 ×4, 1 | out | the slice's code inputs, each from a flop |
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

## Modes

| mode | how it is entered | what runs |
|---|---|---|
| idle | reset | nothing; the codes are those last written |
| bring-up | write 1 to `CONTROL[0]` | load (codes settle, `cal` = 1), trim of the data latch, trim of the error latch, settle (`cal` = 0), sign-sign LMS on tap and threshold, freeze |
| mission | the end of bring-up | codes held; the checker locks to PRBS7 or PRBS31 and counts bits and errors |
| codes by hand | write `CODES` | the loops start from the codes written |

A trim or LMS loop that has not settled within its limit of updates raises its time-out flag in
`STATUS` and bring-up goes on; the logic's bench has a case whose offset lies beyond the trim's reach,
which ends in that flag.

## Figures at every corner

Each locked row of the specification, as the whole sign-off run measured it. "schematic" is the
transistor schematic in ngspice; "model" the peak-distortion model on block runs of that schematic.
Each lane run simulated 176 bits (4 UI of rest, 16 of preamble, 160 of PRBS7), compared 128 at the word
output and scored the margin on 157. A row that misses stands in `signoff/pending` with its reason.

<!-- generated: source -->
<!-- end -->

<!-- generated: locked -->
<!-- end -->

The opening is an estimate: Gaussian noise at the latch input from the front end's `.noise` through the
latch's aperture (the model's `noise_mv` at each corner) and 0.5 ps rms of random jitter, and no other
impairment.

## Every wire load doubled

On ASAP7 nothing analog is drawn, so the layout step is to double the 0.15 fF on every net, inside
each block and on the slice's nets between blocks, and see what each margin does. Each cell reads
"once → doubled (change)"; every figure is from the schematic but the model's margin.

<!-- generated: wire -->
<!-- end -->

## Energy by block at tt

From the lane's transient at tt over its 160 bits of PRBS7, each block's current read at its own
supply pin through a 0 V source in a metered copy of the slice that the lane writes. The DAC units
that are switched on draw their current through the flip-flops' loads, so that current counts under
the flip-flops; the DACs' row is what their idle units dump to vdd. The clock buffer, the CML divider
and the bias are included.

<!-- generated: energy -->
<!-- end -->

## Latency, stage by stage, at tt

From a word's last bit at the pad (the flight time through the backplane excluded) to the 625 MHz word
register, for the bit with the worst latency in the lane's run at tt. The front end runs from the bit's
centre at the pad to the centre of the latch input's eye; the sampling crossing falls a little before
that centre, so its wait can be negative. The last bit of a word leaves on `rxd15`, through the demux's
odd output. Each deserialiser stage runs to the clock edge that captures the bit; where a node does not
change for this bit, its time is that edge plus the node's median delay after it.

<!-- generated: latency -->
<!-- end -->

## Latch offsets

The offset bench draws the mismatch of many latches of each kind (data and error) in one deck, each
with its own draw, clocked at 20 GHz, and reads each one's threshold on its own decisions; the logic's
trim search then runs on the same latches.

<!-- generated: offset -->
<!-- end -->

## Plots

![Backplane loss: make channel, the line alone in ngspice .ac against its target, 16.00 dB at 10 GHz](channel_loss.png)

![Eye at the latch input and the margin of each bit: make lane at tt on commit 46bea86, on the trained codes, 176 bits simulated, 157 scored](eye_tt.png)

![Estimated bathtub at tt on the trained codes: make bathtub on commit 6430e03, the model's estimate with 2.36 mV rms of Gaussian noise at the latch input and 0.5 ps rms of random jitter; 0.679 UI open at 1e-12](bathtub_tt.png)

![Training from reset on the tt slice that the model wrote at commit ae92b75 (make slice, then make training-trace)](training_tt.png)
