# termination_share, attempt 2: AC-coupled NMOS gates with self-biased PMOS

NMOS gates AC-coupled from vbn, PMOS self-biased, 80 ohm across the outputs, no shunt: Zin 40.2 to
65.0 ohm and a gain of 0.33 to 0.74 over the corners, at 2.4 to 3.5 mA. Dropped. Written up in the design
failures, Front end, "A termination formed by feedback alone moves with gm".
