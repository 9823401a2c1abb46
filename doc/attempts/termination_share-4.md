# termination_share, attempt 4: a class-A degenerated pair with PMOS loads

A degenerated NMOS pair on 600-fin split tails with common-mode-sensing PMOS loads, no shunt: Zin 39.5 to
63.3 ohm, a gain of 0.31 to 0.78, 3.3 to 5.4 mA, and a 1 dB point of 94 to 129 mV at the pad, where
PRBS7 puts 0.38 V. Dropped. Written up in the design failures, Front end, "A termination formed by
feedback alone moves with gm".
