# The release run

`signoff run signoff/anolat.toml --release`, run once from the root of a clean clone of commit ae069e7
after its `.ci/run` (the same build), with an empty HOME, on this machine's eight cores: 1961 s of wall
time, 12547 s of user and 231 s of system CPU. Verdict `SIGNOFF FAIL`, exit 1: a release holds no open
item, and the seven rows of `signoff/pending` failed as listed there, with the figures of CI's run on
the same commit. Every other row passed, and each of the four planted faults was caught by its row, at
every corner the row is judged at (from the run's `report.json`):

| fault | caught by |
|---|---|
| `ctle_branches_on_code_bits` | `ctle_boost`: 3.65 to 4.12 dB at the four corners (at least 11) |
| `tia_degeneration_fourfold` | `model_margin`: -12.78 to 4.09 mV at the four corners (at least 25) |
| `lms_tap_on_current_bit` | `logic_failures`: 3 failures (at most 0) |
| `sdc_without_derate` | `flow_derate`: 0 % (at least 5) |

signoff's own output follows as it printed it (the lock check is not applicable in a clone outside the
workplace, which has no `../shared/lock`).

```
signoff 1.6c: anolat (models, asap7); logs in build/signoff/anolat
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   rebuilt      no [[rebuilt]] view is listed
FAIL  spec         46 of 53 items passed, 1533 s
        fail model_agreement: 33.93 % (at most 20) at ss_rlow; 4 values from 3.72 to 33.93, 2 outside [open: the model's margin on the lane's bits, each bit with the tap's share after a toggle or after a repeat and the latch input taken through the flip-flop bench's readout table, is 18.5 % off the transistors' at tt, 29.5 % at ss, 33.9 % at ss_rlow and 3.7 % at ff (CI on commit e75894a, 157 bits scored a corner; CI on commit 14e1f3e: 18.9, 40.3, 26.4 and 9.7 %): the two shares differ by 2 % at most, the latch input follows the model's cursors with a slope of 0.90-0.96, and the master reads the lane's input 4-10 mV below the table at the slow corners (doc/failures.md, Model, four attempts)]
        fail tap_settling: 47.6654 ps (at most 35) at ss_rlow; 4 values from 39.527 to 47.665, 4 outside [open: the tap's share of the master, traced on two probes whose fb is the data flip-flop's q, reaches 90 % of its value at the next sampling crossing 40.8 ps after the launching edge at tt, 44.3 at ss, 47.7 at ss_rlow, 39.5 at ff (dfe_ff, CI on commit e75894a); three attempts in doc/failures.md (tap switched in ahead of the track phase, earlier track phase from the clock buffer's duty cycle, lighter summing nodes) did not bring it under 37 ps at tt; the fourth attempt follows the review's split of the time (design review, tap settling measured apart)]
        fail offset_untrimmed_sigma: 16.93 mV (at least 9, at most 13) at ss_rlow; 4 values from 12.49 to 16.93, 2 outside [open: 12.54 mV at tt, 14.59 at ss, 16.93 at ss_rlow, 12.49 at ff over 40 latches a corner (offset bench, CI on commit e75894a; data latches 12.29/14.82/17.53/11.98, error latches 13.10/14.74/16.76/13.26): sigvt 34 mV a fin was set at tt alone, and the cross pair's mismatch carries the offset and its growth at the slow corners; three attempts in doc/failures.md, section Offset (cross pair at 96 fins; the same with the input pair at 72 fins; the same with it at 128 fins): the best, the cross pair at 96 fins, gave 10.42-12.31 mV over the four corners (12.31 at ss_rlow) but slowed tap settling at tt by 0.73 ps, so none was kept; the flip-flop's fourth attempt at tap settling, which changes its load and cross pair, comes next]
        fail tap_settling_wire: 47.6489 ps (at most 35) at ss_rlow wire_load=2.0; 4 values from 39.546 to 47.649, 4 outside [open: with every wire load doubled the tap's share reaches 90 % 40.9 ps after the launching edge at tt, 44.7 at ss, 47.6 at ss_rlow, 39.5 at ff (CI on commit e75894a), within 0.4 ps of the figures with the loads once: the same miss as tap_settling, which the wire loads hardly move; its attempts are tap_settling's three (doc/failures.md, DFE flip-flop and DACs), run with the loads once only]
        fail input_impedance: 59.08243 ohm (at least 45, at most 56) at ss; 4 values from 43.609 to 59.082, 3 outside [open: Zin a side at 1 GHz is 51.3 ohm at tt but 59.1 at ss, 43.7 at ss_rlow and 43.6 at ff (CI on commit e75894a): it follows the resistors' +-15 %, and no front end without a trim holds 45-56 ohm at both ss and ss_rlow (doc/failures.md, Front end, four attempts)]
        fail termination_share: 88.7833 % (at most 20) at ss_rlow; 4 values from 88.549 to 88.783, 4 outside [open: the specification's shunt-shunt feedback TIA is not met as written: a 116 ohm differential shunt carries 88.5-88.8 % of the termination and the feedback the rest (CI on commit e75894a); the four shunt-free TIAs tried within 6 mA moved Zin over 33-65 ohm and the gain over 0.14-1.09 (doc/failures.md, Front end)]
        fail threshold_readout: 7.04517 mV (at most 5) at ss_rlow; 4 values from 0.76909 to 7.0452, 2 outside [open: with the tap at full code, the readout at the crossing and the latch's decisions place the threshold 3.7 mV apart at tt and 0.8 at ss, but 7.0 at ss_rlow and 5.9 at ff (dfe_ff, CI on commit e75894a): the tap leaves the summing nodes later than the input at ss_rlow and earlier at ff (its own part +9.3 and -4.6 mV); of three attempts (doc/failures.md, DFE flip-flop and DACs, threshold readout) the best, a 16-fin track pair with dumps 1.25 times larger, held 4.12 mV at its worst corner (ff), but each that met 5 mV slowed the tap's settling to 47 ps or cut its reach by 14-19 mV, and was reverted; at the crossings outside CI (make crossed, runs/crossed.md, before the deck was cut to half its run time) 7.3 at ss and 0 C, 7.3 at ss with R and C x0.85 and 12.1 at ff with R and C x1.15, the last two by hand runs of the deck]
        note: rx_bias, rx_tia, rx_ctle, rx_idac, rx_dfe_ff and 7 more: simulated from the SPICE netlist, with no layout extracted
        note: energy: the specification states energy at the typical corner
        note: rx_bias, rx_tia, rx_ctle: simulated from the SPICE netlist, with no layout extracted
        note: rx_bias, rx_clkbuf, rx_idac, rx_dfe_ff: simulated from the SPICE netlist, with no layout extracted
        note: logic_failures: RTL simulation around the model's slice parameters, which no transistor corner changes
        note: logic_cases: RTL simulation around the model's slice parameters, which no transistor corner changes
        note: reset_unknowns: RTL simulation in Icarus, which no transistor corner changes
        note: reset_coverage: RTL simulation in Icarus, which no transistor corner changes
        note: flow_violations: the flow times the logic at the kit's slow and fast libraries itself
        note: flow_period: the flow times the logic at the kit's slow and fast libraries itself
        note: flow_derate: the flow times the logic at the kit's slow and fast libraries itself
        note: setup_slow: the flow times the logic at the kit's slow and fast libraries itself
        note: hold_slow: the flow times the logic at the kit's slow and fast libraries itself
        note: setup_fast: the flow times the logic at the kit's slow and fast libraries itself
        note: hold_fast: the flow times the logic at the kit's slow and fast libraries itself
        note: stretch row eye_width, met on the schematic: 0.525 UI (at least 0.3) at ss_rlow; 4 values from 0.525 to 0.683
        note: stretch row margin_wire_doubled, met on the schematic: 41.78 mV (at least 15) at ss_rlow wire_load=2.0; 4 values from 41.78 to 66.65
        note: lane_cold_errors: slow process at 0 C with R x0.85, the worst headroom inside the specified range, which no locked corner takes
        note: commands that simulate no corner: channel (the backplane is a bench model, which no corner of the slice changes), logic (RTL simulation of the logic around a slice model whose parameters are read from a file, which no transistor corner changes), reset (RTL simulation in Icarus, which no transistor corner changes), flow (the stock OpenROAD flow times the logic at the kit's slow and fast libraries in one run, which no transistor corner changes)
        note: the project's own commands, whose figures are taken as printed: lane, model, offset, channel, logic, reset, flow, backend
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 426 s
SIGNOFF FAIL anolat (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```
