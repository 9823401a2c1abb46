# termination_share, attempt 1: a class-AB inverter pair

PMOS gates AC-coupled and mirrored from vbn, 82.5 ohm of feedback, no shunt: Zin 33.4 to 65.3 ohm and a
gain of 0.14 to 1.09 over the corners, at 2.2 to 3.4 mA. Dropped. Written up in the design failures,
Front end, "A termination formed by feedback alone moves with gm", with the analysis of why feedback
alone cannot terminate linearly at this supply.
