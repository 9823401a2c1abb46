# tap_settling_wire, attempt 4: a stacked regenerate switch, run with every wire load doubled

Of the fourth attempt's three steps, the stacked regenerate switch was also run with every wire load
doubled: 37.5, 40.9, 39.9 and 36.1 ps at tt, ss, ss_rlow and ff, with the threshold readout at 7.6 to
17.7 mV against its 5 mV. Not kept. Written up in the design failures, DFE flip-flop and DACs, "Tap
settling, attempt 4".
