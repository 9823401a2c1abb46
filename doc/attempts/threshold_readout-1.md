# threshold_readout, attempt 1: a narrower track pair and larger dumps

A 16-fin track pair and dumps 1.25 times larger met the row at every corner: 3.57, 0.82, 3.83 and
4.12 mV at tt, ss, ss_rlow and ff. But the tap then settled in 46.9 to 47.7 ps, its share after a toggle
fell to 0.65 to 0.72, and the data master's swing with the full tap fell to 91 mV at ss_rlow. Dropped.
Written up in the design failures, DFE flip-flop and DACs, "Threshold readout, attempt 1".
