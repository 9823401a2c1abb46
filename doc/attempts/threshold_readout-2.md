# threshold_readout, attempt 2: lighter tap switches and a narrower track pair

Tap switches of 24 fins and a 20-fin track pair met the row at every corner: 3.40, 0.87, 4.15 and
4.71 mV at tt, ss, ss_rlow and ff. But the tap's full-scale shift fell by 14 to 19 mV, where its reach is
already short. Dropped. Written up in the design failures, DFE flip-flop and DACs, "Threshold readout,
attempt 2".
