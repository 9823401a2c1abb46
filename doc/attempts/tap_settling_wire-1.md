# tap_settling_wire, attempt 1: the tap switched in ahead of the track phase

Dumps of 6, 7 and 2 fins hand the tap's, threshold's and trim's currents back a few ps before the track
phase starts. Run with the wire loads once: 37.1, 44.0, 48.1 and 33.9 ps at tt, ss, ss_rlow and ff, but
the DAC currents that stay in while the master regenerates fight the decision, and the data flip-flop
got 11 of 24 bits wrong at every corner. Dropped. Written up in the design failures, DFE flip-flop and
DACs, "Tap settling, attempt 1".
