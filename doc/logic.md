# The slice's logic

`rx_logic` (in `rtl/`) runs on `ck625` from the slice. It turns the deserialisers' two 16-bit halves
into the 32-bit word, sets the input termination from the replica's comparator, trims both latches'
offsets, adapts the DFE tap and the error latch's threshold, takes the front end's gain step when the
threshold runs out of range, and then checks a PRBS7 or PRBS31 pattern. A host talks to it through a
small synchronous register port; everything else is automatic once it writes the start bit. Reset is
asserted asynchronously and released on the second rising edge of `ck625` after `rst_n` rises. Every
output comes from a flop, so the DAC codes, `ctle`, `rterm`, `gain`, `chop` and `cal` never glitch.

Bit k of the word is the k-th bit in time, and `err` pairs with word bit 12 (`ERR_INDEX`). The
final 1:2 (`rx_word`) takes the first half on the falling edge of `ck625` and loads the word on the
rising edge, with `err` taken from the first half.

| module | file | contents |
|---|---|---|
| `rx_logic` | `rx_logic.sv` | the top: instances below, output registers of the codes and flags |
| `rx_word` | `rx_word.sv` | final 1:2 and word register |
| `reset_sync` | `reset_sync.sv` | reset synchroniser, two flops |
| `rx_registers` | `rx_registers.sv` | register block |
| `rx_sequencer` | `rx_sequencer.sv` | bring-up states, the gain step, the LMS loops' update rhythm, every loop's samples |
| `term_search` | `term_search.sv` | the termination search on `rcal_hi`, with its synchroniser |
| `trim_search` | `trim_search.sv` | the offset trim search of one latch (two instances) |
| `code_loop` | `code_loop.sv` | one bang-bang loop on a signed code, and its freeze on the mean code (the two LMS loops) |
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
| `rcal_hi` | 1 | in | the termination replica's comparator, asynchronous to `ck625` |
| `reg_read_data` | 32 | out | the register at `reg_address`, one clock later |
| `ctle` | 4 | out | CTLE code |
| `tap`, `thr`, `trim_d`, `trim_e` | 6 each | out | DAC codes, sign-magnitude (bit 5 set for negative) |
| `cal` | 1 | out | input short at the CTLE, high in load and both trims |
| `rterm` | 4 | out | termination code to rx_tia and rx_rcal (a higher code is a lower impedance), 8 out of reset |
| `gain` | 1 | out | the front end's gain step (1 is 6 dB less gain) |
| `chop` | 1 | out | swaps the replica comparator's inputs |
| `rcal_en` | 1 | out | clocks the replica's comparator, high while the termination search runs |
| `rterm_flag` | 1 | out | the termination search found its comparator stuck |
| `word`, `word_err` | 32, 1 | out | the word register and its `err` |
| `lock`, `flags`, `state` | 1, 4, 4 | out | checker lock; time-out flags as in `STATUS[11:8]`; sequencer state |

## Registers

Unused addresses and bits read 0. Codes are written and read in the DACs' sign-magnitude form.

| address | register | bits | field | reset | access |
|---|---|---|---|---|---|
| 0 | `CONTROL` | 0 | `start`: restart bring-up from the termination search with `gain` at 0, from any state | 0 | write 1, reads 0 |
| | | 1 | `prbs31`: pattern checked in mission (0 PRBS7) | 0 | read/write |
| | | 2 | `clear`: clear the bit and error counters | 0 | write 1, reads 0 |
| 1 | `CTLE` | 3:0 | CTLE code; a write in any state but idle and the search restarts from load with `gain` kept, so cal runs again | 0 | read/write |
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
| 6 | `TERM` | 3:0 | `rterm`: reads the pins, a write sets the override value | 8 | read/write |
| | | 4 | `rterm` override: the pins carry bits 3:0 | 0 | read/write |
| | | 8 | `gain`: reads the pin, a write sets the override value | 0 | read/write |
| | | 9 | `gain` override: the pin carries bit 8 | 0 | read/write |
| | | 12 | `rterm_flag` | 0 | read |

A write to `CODES` loads all four codes at once, for running with fixed codes. The loops overwrite
them while they train, and load zeroes the tap and threshold. The overrides in `TERM` act on the pins
only. The search and the sequencer run as usual behind them, so the search's answer means little while
`rterm` is overridden, and the sequencer still takes its own gain step once.

## Bring-up

The host writes the mission CTLE code to `CTLE`, then `start` (with the pattern bit) to `CONTROL`.

| state | code | `cal` | what happens | leaves when |
|---|---|---|---|---|
| idle | 0 | 0 | nothing | `start` is written |
| rterm | 8 | 0 | termination search, `gain` at 0 | the search is done |
| load | 1 | 1 | the CTLE code and gain settle, tap and threshold go to 0 | 16 words |
| cal d | 2 | 1 | trim_d search on the data latch | trim_d done |
| cal e | 3 | 1 | trim_e search on the error latch | trim_e done |
| settle | 4 | 0 | the input short opens | 64 words |
| adapt | 5 | 0 | sign-sign LMS on threshold and tap | both done, or the threshold held at +31 (gain 0 only) |
| freeze | 6 | 0 | tap and threshold take their mean codes, counters cleared | one word |
| mission | 7 | 0 | PRBS check | `start`, or a write to `CTLE` |

A time-out sets its loop's flag, and the sequencer goes on with the code the loop has. A flag is
cleared when its loop starts again. Codes saturate at ±31 and never wrap. The rterm state is numbered 8
so that the other states keep their codes.

### Termination search

The replica (`rx_rcal`) copies the TIA at a scaled size with the same `rterm` bank, and its clocked
comparator gives `rcal_hi`, once a word. With `chop` at 0 the raw output is high when the replica's
impedance lies above the target, so the code must go up. `chop` swaps the comparator's inputs, so with
`chop` at 1 the raw output is high when the impedance is below the target. The search un-chops every
sample (`rcal_hi` XOR `chop`) after a two-flop synchroniser.

The search is a successive approximation on the four bits, MSB first. Each step puts the trial code (the
code so far with the next bit set) on `rterm`, waits 16 words, then takes 7 samples and keeps the bit
when at least 4 of them are high. After a code step the wait covers the output flop, the replica's
settling of a few ns, the comparator's clock and the synchroniser. One pass takes 4 steps of 23 words
and, on a settled replica, finds the largest code whose impedance lies above the target. We run it
twice, with `chop` at 0 and at 1, and end on (c0 + c1 + 1) / 2 rounded down, the mean of the two rounded
half up. The comparator's offset moves the two answers by the same amount in opposite directions, so it
cancels in the mean. For example, an offset worth one code gives 9 and 7 where the true answer is 8, and
the search ends on 8. The whole search takes 185 words (0.30 µs).

A working comparator's raw output changes between the two passes even when the answer is an end code,
because the passes see opposite signs. A stuck one never changes. Its two passes end at 15 and 0, and
their mean would look like a good answer, so the search takes the first pass's code (15 when stuck
high, 0 when stuck low) and sets `rterm_flag` when the raw samples never took both values. The
sequencer goes on to load either way. `rterm` rests at 8, the nominal code, from reset until the
first search.

On the transistors the search ends at code 0 with no flag. The wait does not cover the start of the
replica's common-mode loop, which is off while `rcal_en` is low and settles over microseconds after
`rcal_en` rises, so every trial of both passes reads below the target (datasheet, Front end).

### Trim searches

With the input shorted a latch does not simply decide by the sign of its offset: it holds its last
decision over a band about its threshold (15 to 39 mV wide on the transistors), so a bang-bang loop
on its decisions wanders across the band and ends on one of its edges. The trim search therefore
measures both edges and ends between them.

Every step of the search puts one code on the trim, leaves 8 words alone for the code to reach the
slice and its decisions to come back, and then sums 16 samples (the data word's ones less 16, or ±1
from `err`): the step's decision is 1 when the sum is positive. A trial is two steps. The first puts
the trim at a far end, which sets the latch's state (at +31 the threshold is far above the shorted
input, so the latch goes to zero; at −31 it goes to one), and the second steps to the code probed.
Coming from the far end, the latch flips at that code only if the code lies past the edge for its state.

Each probe is two trials at the same code, and the latch counts as having left its state only when
it left in both. Leaving is robust against noise, because a latch past its edge flips early in the
step's hold words and its memory then keeps it there. Staying is fragile, because a single noise event
on any of the step's 768 decisions flips a latch that should stay, and the memory then holds the new
state for the rest of the step. For example, at a code whose threshold lies 4.5 σ of noise from the
shorted input, one trial leaves wrongly about once in 400 probes and both trials about once in 150,000.

| steps | trim | the decision must be | what it gives |
|---|---|---|---|
| check | +31, then −31, then +31 | 0, 1, 0 | the latch flips at both far ends, so both edges lie within the trim's reach |
| lower edge, up to 6 probes | +31, the middle of [low, high], +31, the same code | | ones in both trials move low up to the code, otherwise high comes down to it, until high = low + 1: the last code at which the latch leaves a zero |
| upper edge, up to 6 probes | −31, the middle of [low, high], −31, the same code | | zeros in both trials move high down, otherwise low goes up: the last code at which the latch stays at one |
| end | (lower + upper + 2) / 2, rounded down | | the code midway between the two edges, each half a code above its last one |

The far-end step of every trial checks its decision too. A latch that does not flip with its trim at a
far end has an offset beyond the trim's reach less half its band: its search stops at that end, which
is the code nearest its threshold, and sets the flag. A search takes at most 51 steps, 1224 words
(1.96 µs). The data latch is trimmed first; the error latch's search follows with the data latch at
its code.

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

A sign-sign loop that stops where it stands ends on either side of its dither, one code off at the
slow corners. Each loop therefore keeps its codes after the last 16 updates and a running total
of them, and in freeze its code takes their mean, rounded half up. A loop that dithers evenly between
7 and 8 ends on 8, and one that wanders over 6, 7 and 8 ends on 7.

Both LMS loops start from zero and run until both are done. The tap counts its direction changes only
once the threshold is done: while the threshold is still far below h0, every `err` is 1, the tap's
steps follow dp at random and would look like dithering. With 16 samples an update the LMS stopped
one to two codes short of h1 on most seeds, because near the answer the tap's drift (about 0.1 a
sample) was lost in the sum's noise, so the LMS takes about 64.

On the tt slice (`tests/cases/logic/slice_tt.txt`) the logic reaches mission in about 7500 to 8700
words (12 to 14 µs; seeds 2 to 201 of the slice written before the one now committed, 7614 words at
seed 1 on the committed one). When the input gives no word with d[12] = 1, both LMS loops time out
after 127 updates (about 20,000 words to mission). When the threshold cannot reach h0 even after the
gain step, mission comes after about 29,000 words (28,913 at seed 1), since the trims and the LMS run
twice.

### Gain step

A short line can put h0 beyond the threshold DAC's reach, and then the threshold ends at its end stop.
When adapt ends with the threshold's mean code (see LMS loops) at +31 and `gain` at 0, the sequencer
sets `gain` and goes back to load instead of freeze. Load, both trims, settle and adapt then run again
at the lower gain. If the threshold ends at +31 again, the sequencer goes on to freeze and mission as
usual, with the threshold's flag when its loop timed out, since the step is taken only once per
`start`.

The first adapt can also end early. Once the threshold has stood at +31 at 16 updates in a row with
`gain` at 0, the sequencer takes the step at once (about 2200 words after the threshold first reaches
+31) rather than wait for the loop's time-out at the 127th update.

## PRBS checker

While seeking, the checker loads its own generator from one received word (31 bits of history; an
all-zero word is skipped, since neither pattern holds 32 zeros in a row). From then on it predicts
every word from its own generator, so an error in the received bits counts once and never enters the
prediction. Three matching words in a row give lock. While locked, each word adds 32 to `BITS` and its
mismatches to `ERRORS`. More than 16 bit errors inside one window of 256 words drop lock, and the
search starts again, as it does when the pattern bit changes. The checker runs only in mission.

## The logic bench

`bench/logic.py` (bench `logic`) builds `build/logic/Vlogic_bench` through `make -s` and runs the
cases below with seed 1 unless the table says otherwise. The harness (`tb/logic_harness.cpp`, `tb/slice_model.h`, wrapper
`tb/logic_bench.sv`) holds `rx_logic` and a second `prbs_gen` as the transmitter, decides every bit
with the slice file's equations and drives the logic through its register port like a host. It prints
`failures` and `cases`; a case that misbehaves is counted, while a harness that cannot run or a bad tt
file ends the bench with an error.

| case | passes when |
|---|---|
| `tt_trains_and_checks` | no flag; `gain` at 0; every code within one (trims) or two (LMS) codes of the one the file asks for; `rterm` on a code the search can give (below); 10^6 bits of PRBS7 and 10^7 of PRBS31 with no error |
| `offset_beyond_trim` | offset_d 20 mV past the trim's reach, bands of 52 mV: trim_d's flag, trim_d at 31, mission reached |
| `band_near_reach` | bands of 52 mV (the widest measured, 51.5 mV, rounded up), each latch's far edge between codes 28 and 29 from zero: both trims within two codes of the centre, no flag |
| `silent_after_cal` | the far end silent from the end of cal, the TIA's offset (ten times the noise) holding the data latch at zero: both LMS flags, mission reached |
| `h0_beyond_threshold` | every cursor scaled so h0 is 1.25 × the threshold's full scale, at both gain steps: the gain step taken, the threshold's flag, mission reached |
| `ctle_rewrite_retrains` | a CTLE code (mission + 3) written in mission raises `cal` again, and the codes retrain to that code's cursors with no flag and no PRBS7 error |
| `injected_errors_counted` | 100 errors at known places in 2·10^6 bits of PRBS31 (one a word, every tenth word two) count exactly 100 |
| `missing_slice_file` | the harness refuses a file that is not there |
| `garbled_slice_file` | thirteen broken copies of the tt file (version 2, non-number, count, unknown key, key twice, cursor count, missing key, cut short, no header, 15 `rcal_mv` values, a gain-1 cursor count, a missing gain-1 line, negative `rcal_noise_mv`) are each refused, with the right line named |
| `generator_reference` | the transmitter matches a bit-serial form of each recurrence over 200,064 bits; PRBS7 has period 127 |
| `lock_lost_and_regained` | eight inverted words drop lock, lock returns and no error is counted after it |
| `twenty_seeds` | seeds 2 to 21: the tt slice as in the first case (PRBS7 only), trim_d's flag on the offset past its reach, and the threshold's flag with `gain` at 1 on h0 past the threshold |
| `term_search` | the replica's voltage scaled with R × 0.85, 1 and 1.15 about a 100 mV reference: no flag, and `rterm` on a code the search can give and within one code of the largest code above the target |
| `rcal_stuck` | the comparator stuck high, then low: `rterm` at 15, then 0, with `rterm_flag`, mission reached |
| `gain_step_short_line` | `tests/cases/logic/slice_ff_half.txt`: mission with `gain` at 1, no flag, the codes of the gain-1 cursors as in the first case, no PRBS7 error; then `TERM` overrides put rterm 5 and gain 0 on the pins and read back, and clearing them restores the trained values |
| `h1_between_tap_codes` | seeds 1 to 8, h1 at the mission code midway between the tap's shifts at the tt tap code k and k + 1 (shares averaged): the tap ends on k or k + 1, each of which leaves half a step, with no flag |

A code "the search can give" comes from running the search on the file's `rcal_mv` and
`rcal_offset_mv`, where any step whose margin lies within 3 σ of `rcal_noise_mv` may go either way.
The one-code tolerance of `term_search` against the largest code above the target is there because
the offset can move each pass by a code and the mean of the two is rounded half up. At R × 1 on the tt
file, for example, code 8 sits exactly at the target, and the search can end on 7 or 8.

Until the model writes it, `slice_ff_half.txt` is an interim file made from the tt file, with every
cursor scaled so that h0 at the mission code is 1.5 × the threshold's full scale at gain 0 and the
gain-1 cursors at half of those. Its header says so.

The whole bench takes about 15 s of one core. For the tt case it writes `trace_tt.csv` (codes and
state against the word) in its run folder; `make training-trace` writes the same trace for
`tests/cases/logic/slice_tt.txt` and plots it.

![Training from reset on the tt slice](training_tt.png)

The model's bench calls `python3 bench/logic.py --slice FILE [--seed N] [--trace CSV]`, which writes
the file's mission CTLE code, trains from reset, checks 65,536 bits of PRBS7 and prints `ctle_code`,
the four codes, `rterm_code`, `gain_code`, `flag_trim_d`, `flag_trim_e`, `flag_tap`, `flag_thr`,
`flag_rterm`, `timeouts` (the count of the four time-out flags), `mission_errors`, `mission_bits` and
`words_to_mission`. It exits non-zero when the file is bad, the harness cannot run,
or the sequencer does not reach mission.

### Slice model

For bit n, with s = ±1 the bits sent, p(n) = 2·d(n−1) − 1 the previous data decision and
q(n) = 2·e(n−1) − 1 the error latch's own previous decision:

    x(n)  = Σk hk(ctle, gain)·s(n−k)                (0 while cal = 1, or with the far end silent)
    f(n)  = tap_fraction_toggle if p(n) ≠ p(n−1), else tap_fraction_repeat
    Td(n) = offset_d + tia + trim_d_mv[trim_d] + f(n)·tap_mv[tap]·p(n) − cal·memory_d_mv/2·p(n)
    Te(n) = offset_e + tia + trim_e_mv[trim_e] + thr_mv[thr] + f(n)·tap_mv[tap]·p(n) − cal·memory_e_mv/2·q(n)
    d(n)  = x(n) + νd > Td(n),   e(n) = x(n) + νe > Te(n)

Both latches decide on every bit. The bands act only while cal = 1, where they were measured (input
shorted, trims stepping); in mission the tap's shares stand for what a latch keeps of its last decision
(design failures, Model, "The band in mission"). The TIA's offset (`tia`) counts only while cal = 0. ν is Gaussian noise of `noise_mv` rms, drawn
independently for each latch and decision from a Mersenne twister (mt19937_64) seeded with the seed the
harness prints. With `gain` at 1 the gain-1 cursors, `tia_offset_gain1_mv` and `noise_gain1_mv` take
the place of the others. Each word's first half carries `err` = e of bit 12, the second half e of bit
28, as the retimer holds it. The decisions are two words behind the transmitter (h−1 needs the next
bit), and the slice decides with the codes the logic drove three words earlier.

The replica's comparator decides once a word, with the same three words' lag:

    rcal_hi = (chop ? −rcal_mv[rterm] : rcal_mv[rterm]) + rcal_offset_mv + ω > 0

with ω Gaussian of `rcal_noise_mv` rms from a generator of its own, so the latches' noise does not
depend on it. The harness can hold `rcal_hi` stuck high or low (`--rcal-stuck high|low`). It reads
`TERM` along with the other registers after training and checks it against the pins.

### Slice file

The model writes it; the harness and `bench/logic.py` read it and refuse anything else, naming the
line. Comment lines start with `#`, blank lines are ignored, and every other line is a key and its
values. The first of them is `anolat_slice 3`; after it every key comes exactly once, in any order.

| key | values |
|---|---|
| `corner` | a word |
| `ui_ps` | UI in ps |
| `err_index` | 12, the word bit `err` pairs with |
| `mission_ctle` | the CTLE code the model chose, 0 to 15 |
| `phase_ps` | the bench clock delay the model chose (information only) |
| `cursor_first` | k of the first value on each `cursors_mv` line (0 or less) |
| `cursors_mv` | one line for each CTLE code 0 to 15: the code, then hk in mV from `cursor_first` on, the same count on every line and at least up to h8 |
| `cursors_gain1_mv` | the same with `gain` at 1, with the same count as `cursors_mv` |
| `tap_fraction_toggle`, `tap_fraction_repeat` | share of the tap's static threshold shift present at the decision, after a toggle and after a repeat of the previous decision |
| `noise_mv`, `noise_gain1_mv` | rms noise at the latch input, at each gain step |
| `offset_d_mv`, `offset_e_mv` | each latch's threshold with every code at zero and cal = 1 |
| `tia_offset_mv`, `tia_offset_gain1_mv` | threshold shift added only while cal = 0, at each gain step |
| `memory_d_mv`, `memory_e_mv` | each latch's band: the distance between its edges after a zero and after a one |
| `tap_mv` | 63 values: threshold shift for tap codes −31 to +31, after a previous 1 |
| `thr_mv`, `trim_d_mv`, `trim_e_mv` | 63 values each, for codes −31 to +31 |
| `rcal_mv` | 16 values, for `rterm` codes 0 to 15: the replica's differential voltage less the comparator's reference, positive when the impedance lies above the target |
| `rcal_offset_mv`, `rcal_noise_mv` | the comparator's input-referred offset and rms noise |

`ui_ps` and the tap fractions must be positive, and the noise values and bands must not be negative.

`tests/cases/logic/slice_tt.txt` is written by `make slice`. The committed copy is a version 2 file from
the model converted by hand to version 3 until the model writes the new keys: the gain-1 cursors and
TIA offset are half of gain 0's, the gain-1 noise is the same, `rcal_mv` is 2·(Zin − 50) with the tt
Zin of rx_tia at each code, and the comparator's offset (2 mV) and noise (0.3 mV) are placeholders.

## Reset test

`bench/reset.py` (bench `reset`) compiles `rx_logic` with `tb/reset_tb.sv` in Icarus 13 (`-g2012`)
and checks all 110 output bits five times: reset asserted before any clock with every input unknown,
four clocks later, four more with the inputs known, then after a release, a start and 200 clocks of
random input (`rcal_hi` among it), with reset asserted between two clock edges and again two clocks
later. It prints `x_outputs` (bits unknown at any check), `bits_checked`, and `wrong_reset_values`
(bits off their reset values, which are 8 for `rterm` and 0 for every other bit). It also prints
`active_bits_before_reset`, the outputs off their reset values before the second reset; with none,
that check would prove nothing and the bench ends with an error.

## Synthesis

`make logic-synth` runs Yosys's generic `synth` on `rx_logic` (`read_slang`, built in): 676 flops
(17 on the falling edge, in the final 1:2) and 4017 cells in all. The two LMS loops' code histories
account for 192 of the flops. `make lint` runs Verilator's `-Wall` on the logic and on the harness
wrapper. The logic's place and route, on the kit's stock OpenROAD flow, is described in "The logic's
OpenROAD flow".
