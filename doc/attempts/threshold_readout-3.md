# threshold_readout, attempt 3: dumps as large as their switches

Tap dumps of 32 fins, threshold 38 and trim 18. The tap then leaves before the input at ff: 3.36 mV at
ss_rlow but 12.24 mV at ff, where the data master's swing with the full tap fell from 270 to 119 mV.
Dropped. Written up in the design failures, DFE flip-flop and DACs, "Threshold readout, attempt 3".
