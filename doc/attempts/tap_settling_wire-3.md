# tap_settling_wire, attempt 3: lighter summing nodes

A 64-fin input pair and a 48-fin cross pair take about a fifth of the summing nodes' capacitance away.
The master regenerates more slowly, and the share reached 90 % in 46.1, 48.4, 48.4 and 44.6 ps at tt, ss,
ss_rlow and ff, with the wire loads once, with 13 and 4 data errors at ss and ss_rlow. Dropped. Written
up in the design failures, DFE flip-flop and DACs, "Tap settling, attempt 3".
