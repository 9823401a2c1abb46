# The slice's logic

`rx_logic` (in `rtl/`) runs on `ck625` from the slice. It turns the deserialisers' two 16-bit halves
into the 32-bit word, trims both latches' offsets, adapts the DFE tap and the error latch's threshold,
and then checks a PRBS7 or PRBS31 pattern. A host talks to it through a small synchronous register port;
everything else is automatic once it writes the start bit. Reset is asserted asynchronously and
released on the second rising edge of `ck625` after `rst_n` rises. Every output comes from a flop, so
the DAC codes, `ctle` and `cal` never glitch.

Bit k of the word is the k-th bit in time, and `err` pairs with word bit 12 (`ERR_INDEX`). The
final 1:2 (`rx_word`) takes the first half on the falling edge of `ck625` and loads the word on the
rising edge, with `err` taken from the first half.

| module | file | contents |
|---|---|---|
| `rx_logic` | `rx_logic.sv` | the top: instances below, output registers of the codes and flags |
| `rx_word` | `rx_word.sv` | final 1:2 and word register |
| `reset_sync` | `reset_sync.sv` | reset synchroniser, two flops |
| `rx_registers` | `rx_registers.sv` | register block |
| `rx_sequencer` | `rx_sequencer.sv` | bring-up states, the LMS loops' update rhythm, every loop's samples |
| `trim_search` | `trim_search.sv` | the offset trim search of one latch (two instances) |
| `code_loop` | `code_loop.sv` | one bang-bang loop on a signed code (the two LMS loops) |
| `prbs_check` | `prbs_check.sv` | self-synchronising checker with lock and counters |
| `prbs_gen` | `prbs_gen.sv` | PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a clock |
| `rx_logic_pkg` | `rx_logic_pkg.sv` | state and register numbers, pattern step, popcount, sign-magnitude |

`rtl/rx_logic.f` lists the files in compile order (package first) for Verilator, Icarus and Yosys.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| `ck625`, `rst_n` | 1 | in | clock from the slice; active-low reset |
| `rxd`, `err` | 16, 1 | in | halves of a word from the deserialisers, the error latch's bit |
| `reg_address`, `reg_write_data`, `reg_write` | 4, 32, 1 | in | register port, written on the rising edge with `reg_write` high |
| `reg_read_data` | 32 | out | the register at `reg_address`, one clock later |
| `ctle` | 4 | out | CTLE code |
| `tap`, `thr`, `trim_d`, `trim_e` | 6 each | out | DAC codes, sign-magnitude (bit 5 set for negative) |
| `cal` | 1 | out | input short at the CTLE, high in load and both trims |
| `word`, `word_err` | 32, 1 | out | the word register and its `err` |
| `lock`, `flags`, `state` | 1, 4, 4 | out | checker lock; time-out flags as in `STATUS[11:8]`; sequencer state |

## Registers

Unused addresses and bits read 0. Codes are written and read in the DACs' sign-magnitude form.

| address | register | bits | field | reset | access |
|---|---|---|---|---|---|
| 0 | `CONTROL` | 0 | `start`: restart bring-up from load, from any state | 0 | write 1, reads 0 |
| | | 1 | `prbs31`: pattern checked in mission (0 PRBS7) | 0 | read/write |
| | | 2 | `clear`: clear the bit and error counters | 0 | write 1, reads 0 |
| 1 | `CTLE` | 3:0 | CTLE code; a write in any state but idle restarts from load, so cal runs again | 0 | read/write |
| 2 | `CODES` | 5:0 | `tap` | 0 | read/write |
| | | 13:8 | `thr` | 0 | read/write |
| | | 21:16 | `trim_d` | 0 | read/write |
| | | 29:24 | `trim_e` | 0 | read/write |
| 3 | `STATUS` | 3:0 | sequencer state (table below) | 0 | read |
| | | 4 | checker lock | 0 | read |
| | | 8 | time-out flag of trim_d | 0 | read |
| | | 9 | time-out flag of trim_e | 0 | read |
| | | 10 | time-out flag of the tap | 0 | read |
| | | 11 | time-out flag of the threshold | 0 | read |
| | | 12 | `cal` | 0 | read |
| 4 | `BITS` | 31:0 | bits checked while locked, saturating | 0 | read |
| 5 | `ERRORS` | 31:0 | bit errors while locked, saturating | 0 | read |

A write to `CODES` loads all four codes at once, for running with fixed codes. The loops overwrite
them while they train, and load zeroes the tap and threshold.

## Bring-up

The host writes the mission CTLE code to `CTLE`, then `start` (with the pattern bit) to `CONTROL`.

| state | code | `cal` | what happens | leaves when |
|---|---|---|---|---|
| idle | 0 | 0 | nothing | `start` is written |
| load | 1 | 1 | the CTLE code settles, tap and threshold go to 0 | 16 words |
| cal d | 2 | 1 | trim_d search on the data latch | trim_d done |
| cal e | 3 | 1 | trim_e search on the error latch | trim_e done |
| settle | 4 | 0 | the input short opens | 64 words |
| adapt | 5 | 0 | sign-sign LMS on threshold and tap | both done |
| freeze | 6 | 0 | codes held, counters cleared | one word |
| mission | 7 | 0 | PRBS check | `start`, or a write to `CTLE` |

A time-out sets its loop's flag, and the sequencer goes on with the code the loop has. A flag is
cleared when its loop starts again. Codes saturate at ±31 and never wrap.

### Trim searches

With the input shorted a latch does not simply decide by the sign of its offset: it holds its last
decision over a band about its threshold (15 to 39 mV wide on the transistors), so a bang-bang loop
on its decisions wanders across the band and ends on one of its edges. The trim search therefore
measures both edges and ends between them.

Every step of the search puts one code on the trim, leaves 8 words alone for the code to reach the
slice and its decisions to come back, and then sums 16 samples (the data word's ones less 16, or ±1
from `err`): the step's decision is 1 when the sum is positive. A probe is two steps. The first puts
the trim at a far end, which sets the latch's state (at +31 the threshold is far above the shorted
input, so the latch goes to zero; at −31 it goes to one), and the second steps to the code probed.
Coming from the far end, the latch flips at that code only if the code lies past the edge for its state.

| steps | trim | the decision must be | what it gives |
|---|---|---|---|
| check | +31, then −31, then +31 | 0, 1, 0 | the latch flips at both far ends, so both edges lie within the trim's reach |
| lower edge, 6 probes | +31, then the middle of [low, high] | | a one moves low up to the code, a zero moves high down, until high = low + 1: the last code at which the latch leaves a zero |
| upper edge, 6 probes | −31, then the middle of [low, high] | | the same from a one: the last code at which the latch stays at one |
| end | (lower + upper + 2) / 2, rounded down | | the code midway between the two edges, each half a code above its last one |

The far-end step of every probe checks its decision too. A latch that does not flip with its trim at a
far end has an offset beyond the trim's reach less half its band: its search stops at that end, which
is the code nearest its threshold, and sets the flag. A search takes 27 steps, 648 words (1.04 µs).
The data latch is trimmed first; the error latch's search follows with the data latch at its code.

### LMS loops

Each LMS loop sums signed samples and, at each update, moves its code one step toward the sign of the
sum (no step on a zero or empty sum). An update comes every 136 words: 8 words left alone after the
last one, so that the new code reaches the slice and its decisions come back, and then 128 words, of
which only those with d[12] = 1 add a sample (about 64). With no such word the update is empty but it
counts, so a loop whose input gives nothing still reaches its limit and raises its flag.

| loop | sample, on words with d[12] = 1 |
|---|---|
| thr | +1 for `err` = 1, −1 for 0 |
| tap | (2e − 1)·dp with dp = 2·d[11] − 1 |

A loop is done when its steps have changed direction 8 times (it dithers), and times out after 127
updates without that. The sign conventions follow the DACs: a positive code raises its latch's
threshold (the tap's after a previous 1). In adapt the threshold follows the median of the filtered
samples (h0), and the tap moves up when the error latch sees more than the tap removes after a 1, or
less after a 0 (h1).

Both LMS loops start from zero and run until both are done. The tap counts its direction changes only
once the threshold is done: while the threshold is still far below h0, every `err` is 1, the tap's
steps follow dp at random and would look like dithering. With 16 samples an update the LMS stopped
one to two codes short of h1 on most seeds, because near the answer the tap's drift (about 0.1 a
sample) was lost in the sum's noise, so the LMS takes about 64.

On the tt slice (`tests/cases/logic/slice_tt.txt`) the logic reaches mission in about 6100 to 6700
words (about 10 µs). When the threshold cannot reach h0, or the input gives no word with d[12] = 1,
both LMS loops time out after 127 updates (about 19,000 words to mission).

## PRBS checker

While seeking, the checker loads its own generator from one received word (31 bits of history; an
all-zero word is skipped, since neither pattern holds 32 zeros in a row). From then on it predicts
every word from its own generator, so an error in the received bits counts once and never enters the
prediction. Three matching words in a row give lock. While locked, each word adds 32 to `BITS` and its
mismatches to `ERRORS`. More than 16 bit errors inside one window of 256 words drop lock, and the
search starts again, as it does when the pattern bit changes. The checker runs only in mission.

## The logic bench

`bench/logic.py` (bench `logic`) builds `build/logic/Vlogic_bench` through `make -s` and runs the
cases below with seed 1. The harness (`tb/logic_harness.cpp`, `tb/slice_model.h`, wrapper
`tb/logic_bench.sv`) holds `rx_logic` and a second `prbs_gen` as the transmitter, decides every bit
with the slice file's equations and drives the logic through its register port like a host. It prints
`failures` and `cases`; a case that misbehaves is counted, while a harness that cannot run or a bad tt
file ends the bench with an error.

| case | passes when |
|---|---|
| `tt_trains_and_checks` | no flag; every code within one (trims) or two (LMS) codes of the one the file asks for; 10^6 bits of PRBS7 and 10^7 of PRBS31 with no error |
| `offset_beyond_trim` | offset_d 20 mV past the trim's reach, bands of 52 mV: trim_d's flag, trim_d at 31, mission reached |
| `band_near_reach` | bands of 52 mV (the widest measured, 51.5 mV, rounded up), each latch's far edge between codes 28 and 29 from zero: both trims within two codes of the centre, no flag |
| `silent_after_cal` | the far end silent from the end of cal, the TIA's offset (ten times the noise) holding the data latch at zero: both LMS flags, mission reached |
| `h0_beyond_threshold` | every cursor scaled so h0 is 1.25 × the threshold's full scale: the threshold's flag, mission reached |
| `ctle_rewrite_retrains` | a CTLE code (mission + 3) written in mission raises `cal` again, and the codes retrain to that code's cursors with no flag and no PRBS7 error |
| `injected_errors_counted` | 100 errors at known places in 2·10^6 bits of PRBS31 (one a word, every tenth word two) count exactly 100 |
| `missing_slice_file` | the harness refuses a file that is not there |
| `garbled_slice_file` | nine broken copies of the tt file (version, non-number, count, unknown key, key twice, cursor count, missing key, cut short, no header) are each refused, with the right line named |
| `generator_reference` | the transmitter matches a bit-serial form of each recurrence over 200,064 bits; PRBS7 has period 127 |
| `lock_lost_and_regained` | eight inverted words drop lock, lock returns and no error is counted after it |
| `twenty_seeds` | seeds 2 to 21: the tt slice as in the first case (PRBS7 only), and both flags of the two failing slices |

The whole bench takes about 12 s of one core. For the tt case it writes `trace_tt.csv` (codes and
state against the word) in its run folder; `make training-trace` writes the same trace for
`tests/cases/logic/slice_tt.txt` and plots it.

![Training from reset on the tt slice](training_tt.png)

The model's bench calls `python3 bench/logic.py --slice FILE [--seed N] [--trace CSV]`, which writes
the file's mission CTLE code, trains from reset, checks 65,536 bits of PRBS7 and prints `ctle_code`,
the four codes, `flag_trim_d`, `flag_trim_e`, `flag_tap`, `flag_thr`, `timeouts`, `mission_errors`,
`mission_bits` and `words_to_mission`. It exits non-zero when the file is bad, the harness cannot run,
or the sequencer does not reach mission.

### Slice model

For bit n, with s = ±1 the bits sent, p(n) = 2·d(n−1) − 1 the previous data decision and
q(n) = 2·e(n−1) − 1 the error latch's own previous decision:

    x(n)  = Σk hk(ctle)·s(n−k)                      (0 while cal = 1, or with the far end silent)
    f(n)  = tap_fraction_toggle if p(n) ≠ p(n−1), else tap_fraction_repeat
    Td(n) = offset_d + tia + trim_d_mv[trim_d] + f(n)·tap_mv[tap]·p(n) − cal·memory_d_mv/2·p(n)
    Te(n) = offset_e + tia + trim_e_mv[trim_e] + thr_mv[thr] + f(n)·tap_mv[tap]·p(n) − cal·memory_e_mv/2·q(n)
    d(n)  = x(n) + νd > Td(n),   e(n) = x(n) + νe > Te(n)

Both latches decide on every bit. The bands act only while cal = 1, where they were measured (input
shorted, trims stepping); in mission the tap's shares stand for what a latch keeps of its last decision
(design failures, Model, "The band in mission"). The TIA's offset (`tia`) counts only while cal = 0. ν is Gaussian noise of `noise_mv` rms, drawn
independently for each latch and decision from a Mersenne twister (mt19937_64) seeded with the seed the
harness prints. Each word's first half carries `err` = e of bit 12, the second half e of bit 28, as the
retimer holds it. The decisions are two words behind the transmitter (h−1 needs the next bit), and the
slice decides with the codes the logic drove three words earlier.

### Slice file

The model writes it; the harness and `bench/logic.py` read it and refuse anything else, naming the
line. Comment lines start with `#`, blank lines are ignored, and every other line is a key and its
values. The first of them is `anolat_slice 2`; after it every key comes exactly once, in any order.

| key | values |
|---|---|
| `corner` | a word |
| `ui_ps` | UI in ps |
| `err_index` | 12, the word bit `err` pairs with |
| `mission_ctle` | the CTLE code the model chose, 0 to 15 |
| `phase_ps` | the bench clock delay the model chose (information only) |
| `cursor_first` | k of the first value on each `cursors_mv` line (0 or less) |
| `cursors_mv` | one line for each CTLE code 0 to 15: the code, then hk in mV from `cursor_first` on, the same count on every line and at least up to h8 |
| `tap_fraction_toggle`, `tap_fraction_repeat` | share of the tap's static threshold shift present at the decision, after a toggle and after a repeat of the previous decision |
| `noise_mv` | rms noise at the latch input |
| `offset_d_mv`, `offset_e_mv` | each latch's threshold with every code at zero and cal = 1 |
| `tia_offset_mv` | threshold shift added only while cal = 0 |
| `memory_d_mv`, `memory_e_mv` | each latch's band: the distance between its edges after a zero and after a one |
| `tap_mv` | 63 values: threshold shift for tap codes −31 to +31, after a previous 1 |
| `thr_mv`, `trim_d_mv`, `trim_e_mv` | 63 values each, for codes −31 to +31 |

`tests/cases/logic/slice_tt.txt` was written by hand from the transistor runs at tt (h0 212 mV and
h1 76 mV at CTLE code 7, offsets −7.2 and −23.3 mV, DAC full scales 193, 239 and 55.6 mV, all linear).
The other codes' cursors are scaled from code 7's, and the TIA offset (0.8 mV) and noise (1.5 mV) are
placeholders. The model will write this file in its place.

## Reset test

`bench/reset.py` (bench `reset`) compiles `rx_logic` with `tb/reset_tb.sv` in Icarus 13 (`-g2012`)
and checks all 103 output bits five times: reset asserted before any clock with every input unknown,
four clocks later, four more with the inputs known, then after a release, a start and 200 clocks of
random input, with reset asserted between two clock edges and again two clocks later. It prints
`x_outputs` (bits unknown at any check), `bits_checked`, and `wrong_reset_values` (bits off their
reset value of 0). It also prints `active_bits_before_reset`, the outputs that were 1 before the second
reset; with none, that check would prove nothing and the bench ends with an error.

## Synthesis

`make logic-synth` runs Yosys's generic `synth` on `rx_logic` (`read_slang`, built in): 357 flops
(17 on the falling edge, in the final 1:2) and 2256 cells in all. `make lint` runs Verilator's
`-Wall` on the logic and on the harness wrapper. The logic's place and route, on the kit's stock
OpenROAD flow, is described in "The logic's OpenROAD flow".
