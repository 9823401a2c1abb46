# The release run

`signoff run signoff/anolat.toml --release`, run once from the root of a clean clone of commit 8294e8b
after `make build`, with an empty HOME, on this machine's eight cores: 2441 s of wall time, 15642 s of
user and 190 s of system CPU. Verdict `SIGNOFF FAIL`, exit 1. A release holds no open item, and seven
rows failed, with the same figures as CI's run on commit 64e0f9a:

| row | figure | out of reach, with records |
|---|---|---|
| `tap_settling` | 47.7 ps at ss_rlow (at most 35) | in the lock, but its records are prose, which signoff reports as an error |
| `offset_untrimmed_sigma` | 16.02 mV at ss_rlow (9 to 13) | in the lock, but its records are prose, which signoff reports as an error |
| `tap_settling_wire` | 47.6 ps at ss_rlow with wire loads doubled | yes, `doc/attempts/` |
| `threshold_readout` | 7.05 mV at ss_rlow (at most 5) | yes, `doc/attempts/` |
| `termination_share` | 91.6 % at ss (at most 20) | yes, `doc/attempts/` |
| `offset_trimmed` | 12.04 mV at ss (at most 10) | no: no attempt yet (design failures, Offset) |
| `lane_err_threshold` | 2 decisions at tt (at most 0) | no: no attempt yet |

Every other row passed, and each of the four planted faults was caught by its row. signoff's own
output follows as it printed it (the lock check is not applicable in a clone outside the workplace,
which has no `../shared/lock`). The pending line of `offset_untrimmed_sigma` quoted there is the one on
that commit, before its figures were brought up to the mismatch bench's new draw.

```
signoff 1.6c: anolat (models, asap7); logs in build/signoff/anolat
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the slice is transistor-level analog with a peak-distortion model; the [[spec]] rows below judge it, and no Liberty view exists
N/A   rebuilt      no [[rebuilt]] view is listed
FAIL  spec         52 of 59 items passed, 1604 s
        error tap_settling: out_of_reach of tap_settling: there is no file attempt 1: tap current switched in ahead of the track phase; Design failures, section DFE flip-flop and DACs [open: out of reach: 39.5-47.7 ps against 35 ps; four attempts in the design failures, DFE flip-flop and DACs. tool: the lock's records are section names, where signoff wants files]
        fail offset_trimmed: 12.04 mV (at most 10) at ss; 4 values from 4.623 to 12.04, 1 outside [open: 12.04 mV at ss against 10 mV: one error latch of 40, 54 mV untrimmed, lies beyond the trim's reach less half its memory band; no attempt yet (design failures, Offset)]
        error offset_untrimmed_sigma: out_of_reach of offset_untrimmed_sigma: there is no file attempt 1: cross pair at 96 fins, 10.42-12.31 mV over the four corners, but lane_err_threshold 2 of 106 at ss (CI on commit 30d5b2d); Design failures, section Offset [open: out of reach: 12.5-16.9 mV against 9-13 mV; three attempts in the design failures, Offset. tool: the lock's records are section names, where signoff wants files]
        fail tap_settling_wire: 47.6489 ps (at most 35) at ss_rlow wire_load=2.0; 4 values from 39.546 to 47.649, 4 outside [open: out of reach: 39.5-47.6 ps with wire loads doubled, against 35 ps; records in doc/attempts]
        fail termination_share: 91.6228 % (at most 20) at ss; 4 values from 87.832 to 91.623, 4 outside [open: out of reach: the shunt carries 88-92 % against 20 %; records in doc/attempts]
        fail threshold_readout: 7.04517 mV (at most 5) at ss_rlow; 4 values from 0.76909 to 7.0452, 2 outside [open: out of reach: 5.9 mV at ff and 7.0 at ss_rlow, against 5 mV; records in doc/attempts]
        fail lane_err_threshold: 2 decisions (at most 0) at tt; 4 values from 0 to 2, 2 outside [open: 2 of 113 error-latch decisions at tt and 1 at ss beyond the 15 mV guard, against 0; no attempt yet (design failures, Termination replica)]
        note: rx_bias, rx_tia, rx_rcal, rx_ctle, rx_idac and 8 more: simulated from the SPICE netlist, with no layout extracted
        note: energy: the specification states energy at the typical corner
        note: rx_rcal, rx_bias, rx_tia, rx_ctle: simulated from the SPICE netlist, with no layout extracted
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
        note: stretch row eye_width, met on the schematic: 0.55 UI (at least 0.3) at ss_rlow; 4 values from 0.55 to 0.651
        note: stretch row margin_wire_doubled, met on the schematic: 48.22 mV (at least 15) at ss_rlow wire_load=2.0; 4 values from 48.22 to 89.21
        note: lane_cold_errors: slow process at 0 C with R x0.85, the worst headroom inside the specified range, which no locked corner takes
        note: tap_settling_wire is unmet and recorded as out of reach: doc/attempts/tap_settling_wire-1.md, doc/attempts/tap_settling_wire-2.md, doc/attempts/tap_settling_wire-3.md, doc/attempts/tap_settling_wire-4.md
        note: termination_share is unmet and recorded as out of reach: doc/attempts/termination_share-1.md, doc/attempts/termination_share-2.md, doc/attempts/termination_share-3.md, doc/attempts/termination_share-4.md
        note: threshold_readout is unmet and recorded as out of reach: doc/attempts/threshold_readout-1.md, doc/attempts/threshold_readout-2.md, doc/attempts/threshold_readout-3.md
        note: commands that simulate no corner: channel (the backplane is a bench model, which no corner of the slice changes), logic (RTL simulation of the logic around a slice model whose parameters are read from a file, which no transistor corner changes), reset (RTL simulation in Icarus, which no transistor corner changes), flow (the stock OpenROAD flow times the logic at the kit's slow and fast libraries in one run, which no transistor corner changes)
        note: the project's own commands, whose figures are taken as printed: lane, model, offset, channel, logic, reset, flow, backend
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 837 s
SIGNOFF FAIL anolat (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```
