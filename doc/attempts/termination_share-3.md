# termination_share, attempt 3: the same with a constant-gm bias

Attempt 2 with the NMOS gates biased from a constant-gm cell: Zin 40.4 to 62.8 ohm and a gain of 0.36 to
0.73 over the corners, at 3.3 to 4.3 mA. Dropped. Written up in the design failures, Front end, "A
termination formed by feedback alone moves with gm".
