# The logic's OpenROAD flow

`rx_logic` goes from its RTL to a routed block through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`, platform asap7) in one make run: Yosys with the slang frontend, floorplan, placement,
clock tree, global and detailed routing, fill, and the final report on parasitics extracted by OpenRCX.
The flow times and repairs the block at the slow and the fast library in every step, with a 5 % derate
early and late. `flow/` holds all we add to the stock flow: the design's `config.mk`, its
`constraint.sdc`, the script `run.sh`, a short Tcl hook for the final report (`corners.tcl`) and the
layout plot's script. Nothing of `$FLOW_HOME` is copied.

![The routed logic: M1 grey, M2 blue, M3 red, M4 green, M5 orange, M6 purple](logic_layout.png)

The plot is written by `make flow-png` (`flow/layout_png.py`, KLayout through `$PYTHON_EXE`) from the
final GDS of CI's flow run on commit de60dfd. The die is 49.0 µm square. Synthesis gives 4289 cells, and the
final report puts the placed cells, tap and tie cells included, at 701 µm², 35 % of the core. The M5 and M6 stripes are the stock power grid, and the pins sit on M4 and M5 at the
edges.

## Running it

| command | what it does |
|---|---|
| `make flow` | `bench/flow.py`: runs `flow/run.sh` into `build/flow`, then prints the figures of its reports |
| `signoff sim signoff/anolat.toml flow --corner tt` | the same as bench `flow`, in signoff's run folder, with the rows checked |
| `flow/run.sh [FOLDER]` | the flow alone, into `FOLDER` (default `build/flow`), whose run folders it clears first |
| `python3 bench/flow.py --read` | the figures of the last run in `build/flow` (or `$SIGNOFF_DIR`), without running it |
| `make flow-png` | `doc/logic_layout.png` from `build/flow` |

`run.sh` gives the flow `NUM_CORES` from the environment, or else every core that `nproc` counts.
signoff sets `OMP_NUM_THREADS=1` for its benches, and GNU `nproc` obeys that variable, so the script
asks `nproc` without it. Our first bench run under signoff did not, and ran the whole flow on one
thread (timing below).

## Settings

| setting | value | why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog with a package; files in the order of `rtl/rx_logic.f` |
| `CORNER` | WC | synthesis maps on the slow library; the platform's default is the fast one |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)` | every repair, the clock tree and the final report see both libraries, so a hold fix at fast is timed at slow too |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.40 | the cheapest detailed routing of the four floorplans tried (below) |
| `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 1, 2 µm | a square core with room for the pins' wires |
| `HOLD_SLACK_MARGIN` | 20 ps | hold is repaired past zero, so the fast corner keeps a margin after routing and extraction |
| `POST_FINAL_REPORT_TCL` | `flow/corners.tcl` | the stock final report gives the worst slack over both corners only |

The cells are the platform's default RVT set. The kit's slow library is characterised at 0.63 V and
100 °C and its fast one at 0.77 V and 25 °C, against the specification's 0.665 to 0.735 V and 0 to
105 °C. The kit has no library at those ends, so we use these two as they are.

`corners.tcl` runs at the end of the final report, in the same OpenROAD session and on the same
extracted parasitics. It writes `6_corners.rpt` (the time unit, each clock's period, each corner's worst
setup and hold slack and its worst paths) and `6_corners.sdc`, the constraints as the final timing
holds them (`write_sdc`), derates included.

## Constraints

`flow/constraint.sdc` is in ps and fF, as the asap7 libraries are.

| ports | constraint | reason |
|---|---|---|
| `ck625` | 1600 ps | the word clock from the slice's divider |
| `rxd`, `err` | 200 to 600 ps after each edge of `ck625`, rising and falling | they change on the rising edge of `ck1g25` and `ck625` toggles on its falling edge, so a new half arrives about 400 ps after an edge of `ck625` and is taken at the next one; 200 ps either way covers the divider's and the deserialisers' delays and the wires |
| `reg_address`, `reg_write_data`, `reg_write` | 0 to 400 ps after the rising edge | the host's flops and wires, a quarter of the period |
| every output | 0 to 400 ps before the rising edge, 4 fF | the host's flops and wires; the codes and `cal` change at most once a word and are timed the same way |
| `rst_n` | false path | asynchronous; it reaches only the two flops of `reset_sync`, whose release is timed (recovery and removal) |
| `rcal_hi` | false path | the replica comparator's decision, with no known phase to `ck625`; it reaches only the termination search's two-flop synchroniser |
| every input | driven by `BUFx2_ASAP7_75t_R` | |
| every cell and net | derate 0.95 early, 1.05 late | on-chip variation, data and clock |

Because `rxd` has a window on each edge, the tightest input checks are half a period wide: setup
from a rising-edge launch to the falling-edge flops of `rx_word`, and hold against the same edge.
Clocks are propagated from the built tree, so the input budgets count from `ck625` at its pin.

## What the bench reads

Bench `flow` (`bench/flow.py`) prints every figure from the run's own reports and ends with an
error, and no figure, when a report is missing, a line cannot be read or a corner is absent.

| figure | read from |
|---|---|
| `violations` | the sum of the DRC markers of the detailed router's report `5_route_drc.rpt` (which must equal the last count in the route's log), the antenna nets of the route's last `check_antennas` (from its log, since its report file stays empty when nothing breaks the rule), and the final report's counts of max slew, max capacitance, max fanout, setup and hold violations (`6_finish.rpt`); each part is printed on a comment line (`# violations:`), as are the run's wall and CPU time (`# flow:`) |
| `period_ns` | the period of `ck625` in the final timing (`6_corners.rpt`), with its time unit |
| `derate_pct` | the smaller of the early and late derates in `6_corners.sdc`, a file `write_sdc` wrote with a clock; a factor of cell or net delays, data or clock, rise or fall that it leaves unset is 1.0 (0 %), as in OpenSTA, and a derate on a cell or an instance counts in the minimum too |
| `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns` | each corner's worst slack in `6_corners.rpt`; recovery and removal count as setup and hold. The worse corner must equal the stock report's worst setup slack and its worst hold path's slack |

`tests/cases/flow/test_flow.py` (in `make unit`) checks the readers on excerpts of a real run's
reports in `tests/cases/flow/run/` and on a DRC report with three markers from a detailed route cut
short after its first iteration, with garbled and missing copies that must fail.

## Results

From `signoff sim signoff/anolat.toml flow --corner tt` on commit 69e0b67 (NUM_CORES = 8):

| figure | value | limit |
|---|---|---|
| violations (DRC markers, antenna nets, slew, capacitance, fanout, setup, hold) | 0 (0, 0, 0, 0, 0, 0, 0) | at most 0 |
| period | 1.6 ns | at most 1.6 ns |
| derate, early and late | 5 % | at least 5 % |
| setup slack, slow | 60.4 ps | at least 0 |
| hold slack, slow | 54.2 ps | at least 0 |
| setup slack, fast | 214.9 ps | at least 0 |
| hold slack, fast | 23.9 ps | at least 0 |

`make flow` on the same commit with NUM_CORES=2 gave exactly these figures, as did the one-thread run.
In CI's whole run on a clean clone of commit ae069e7, whose sequencer registers its samples together
(commit 65f9ec1), the bench found no violation, a 1.6 ns period, 5 % derates, setup slacks of 31.6 ps at
slow and 224.6 ps at fast and hold slacks of 52.1 and 26.8 ps, in 556 s of wall time and 1370 s of CPU
on eight threads beside the lane's runs. CI's run on commit f9df656 gave the same figures in 500 s and
1222 s of CPU. With the termination search, the gain step and the LMS codes' histories (CI on commit
de60dfd, `runs/signoff.md`) the bench found no violation and setup slacks of 12.6 ps at slow and
216.3 ps at fast, hold slacks of 57.6 and 26.8 ps, in 455 s of wall time and 1195 s of CPU. The planted fault `sdc_without_derate`
(the constraints without their derate) is caught by `flow_derate`: its run reads `derate_pct = 0`.
The worst setup path at slow runs from the PRBS checker's generator (`history[27]`) through the word's
compare and the adders of the mismatch count into `pattern_check.wrong[4]`, 1500 ps of logic. The
worst hold path at fast is `thr_loop.timeout` into the output flop `flags[3]`. The stock report puts
the clock's minimum period at 1539.6 ps (fmax 649.5 MHz).

Run times of the whole make, wall and CPU (user and system of every process):

| NUM_CORES | run | wall | CPU |
|---|---|---|---|
| 8 | the signoff run above | 343 s | 1059 s (17.7 min) |
| 2 | `NUM_CORES=2 make flow`, commit 69e0b67 | 685 s | 1122 s (18.7 min) |
| 1 | `signoff sim signoff/anolat.toml flow --corner tt` on the sources of 69e0b67 before `run.sh` asked `nproc` without `OMP_NUM_THREADS` | 1060 s | 1059 s |

Detailed routing took 355 s of the CPU time at 8 cores, 618 s at 2 and 701 s on one thread. The
machine's other jobs shared its cores during all of these runs.

### Floorplans tried

Each row is one ORFS make with the configuration and constraints of commit 69e0b67, except
`CORE_UTILIZATION` and `PLACE_DENSITY`, given on the command line, at NUM_CORES=4. Every one routed
with no DRC marker and met every slack.

| utilisation | density | detailed routing, CPU | whole make, CPU | wall | setup slack, slow | hold slack, fast |
|---|---|---|---|---|---|---|
| 40 % | 0.60 | 674 s | 1203 s | 530 s | 57.8 ps | 23.1 ps |
| 30 % | 0.50 | 627 s | 1094 s | 470 s | 56.2 ps | 22.6 ps |
| 30 % | 0.40 | 485 s | 1002 s | 456 s | 60.4 ps | 23.9 ps |
| 25 % | 0.35 | 566 s | 1047 s | 473 s | 75.1 ps | 24.7 ps |

The first detailed routing pass costs about four CPU-minutes on each floorplan and leaves 590 to 700
markers, the largest share of them end-of-line rules on M2 at the cells' pins, which spreading the
cells hardly changes. These are single runs on a shared machine (the same floorplan's routing took
355 to 618 CPU-seconds at other core counts), so only the first row stands clearly apart. We kept 30 %
and 0.40, the cheapest of the four.
