# tap_settling_wire, attempt 2: an earlier track phase from the clock buffer

45 ohm in the source of the clock buffer's input device ends ckp - ckn's high phase 3.1 ps sooner. The
share then creeps over its last 10 %, and the 90 % point moved later: 43.8, 47.2, 47.8 and 42.1 ps at tt,
ss, ss_rlow and ff, with the wire loads once. Dropped. Written up in the design failures, DFE flip-flop
and DACs, "Tap settling, attempt 2".
