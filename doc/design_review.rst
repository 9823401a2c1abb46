Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), and a second reading of the plan and the
specification found two more cases (S1, S2). Each row gives the failing case, how severe it is, what
was done, and the test or run that covers it now. Figures name their run; "open" means the row is not
yet met and stands in ``signoff/pending`` or in the notes below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and status
   * - R1
     - A static threshold or trim current unbalances the error latch's regenerated state at full scale.
     - high
     - Tap, threshold and trim currents are steered by the clock: into the summing nodes while the
       master tracks, to vdd while it regenerates.
     - ``dfe_ff`` (both instances, full-scale threshold, +-trim), ``backend`` (err pairs with word bit
       12). Open: at full threshold plus full tap the regenerated swing is 88-215 mV over the corners
       against 250 mV, and the summing nodes fall into the input pair's triode region.
   * - R2
     - A fixed bias current lets I*R, swing, boost and h0 move +-15 % with R over the corners.
     - high
     - ``rx_bias`` is a replica of a CML branch with the loads' resistor spread, and an error amplifier
       holds its drop at 3/7 of vdd; every tail and DAC unit mirrors it.
     - Hand operating-point runs of the replica: swing 0.284-0.314 V over the corners without
       mismatch, 5 % lower on seed 1. Headroom tables at ss (0.665 V, R x1.15) and at ss, 0 C,
       R x0.85 in ``docs/headroom.md`` (``bench/headroom.py``).
   * - R3
     - 276 fF of shunt capacitance per pad cannot meet the return-loss budget.
     - medium
     - Shunt capacitance per pad 163-165 fF with the 150 fF pad; a resistive shunt carries most of the
       termination.
     - ``pad``: -16.6 to -18.3 dB to 5 GHz, -11.6 to -12.6 dB to 10 GHz over the corners (met). Zin is
       42.4-57.7 ohm against the plan's 45-56 ohm (open, no row).
   * - R4
     - A trim span designed at its locked minimum fails at ff and 0 C.
     - medium
     - Trim units sized for +-48 mV at tt.
     - ``dfe_ff``: +46.7/-46.7 to +49.7/-49.6 mV over the corners. The locked row waits for the
       ``offset`` bench (pending).
   * - R5
     - Calibration meant different things in silicon, the model and the lane.
     - high
     - The lane measures both latches' offsets on the ``rx_slice`` netlist itself with ``cal = 1``,
       by a successive-approximation search of each trim code on the latch's decisions.
     - ``lane`` prints the trim codes and offsets (tt: -12 and -11 codes, -18.8 and -17.2 mV). The
       model and the sequencer's CTLE-then-cal order are not built yet (pending).
   * - R6
     - Fixed tap and threshold ranges let the LMS settle at a wrong point.
     - medium
     - Not yet: the threshold DAC reaches 196-242 mV against h0 up to about 220 mV at the chosen
       codes, short of 1.25 x h0.
     - ``dfe_ff`` prints the full scales; ``training_timeouts`` waits for the logic (pending).
   * - R7
     - Nothing set launch and capture edges below 20 GHz.
     - high
     - ``rx_div2`` toggles on the samplers' opposite edge; each TSPC stage captures on the edge
       opposite its launch; ``ck625`` toggles on the falling edge of ``ck1g25``; the error retimer
       pairs with the even deserialiser's q6.
     - ``backend`` at every corner: set-up and hold over 67 captures (tt: 32.7 and 14.6 ps at
       least), err against word bit 12 on every word (tt: 5 of 5).
   * - R8
     - The model's phase ignored the aperture, and the lane's margin was partly the model's.
     - high
     - ``dfe_ff`` measures the aperture and the tracking gain; the lane's margin is the data master's
       differential at each sampling edge over that gain.
     - ``lane``: margin 78.5 mV at tt over 197 bits. The model half waits for the model (pending).
   * - R9
     - The AC coupling stored the first bit at the operating point.
     - high
     - The driver sits at zero through the operating point and 4 UI, then sends a 0011 preamble.
     - ``lane`` prints the pad's mean differential over the preamble (tt: -18 mV).
   * - R10
     - CI had no time budget.
     - medium
     - Front-end pulses for the code choice from AC and an inverse FFT; one trim search of eight
       short runs; the lane at five words after its preamble.
     - Measured at tt on this machine: flip-flop run 75 s, AC code sweep 5 s, pulse 52 s, trim
       search 160 s, lane transient 10 min.
   * - S1
     - A clock-gated tap cannot start to move the threshold before the master stops regenerating,
       25 ps after the sampling edge; a bench that times from the tracking edge would hide a late tap.
     - medium
     - Held in part. The bench times from the edge that launches fb. The suggested ungated tap was
       simulated and dropped: it settled 1 ps sooner but cut the master's swing at full tap from 91
       to 2 mV at tt and made a bit error. The gated tap was kept, because the decision depends only
       on the last 5-7 ps before the next edge (aperture centre -4 to -6 ps).
     - ``dfe_ff``: ``tap_settle_ps`` 13.3-17.7 over the corners, defined as clock-to-q plus the lead
       fb needs before the next decision. A direct trace of the tap's share of the master against
       time is not printed yet (pending).
   * - S2
     - Headroom was checked only at ss, hot and high R; the slow process at 0 C with R x0.85 has
       more tail current and higher thresholds.
     - high
     - The headroom table is also made there, and the lane runs there as a project row.
     - ``docs/headroom.md`` (second table); row ``lane_cold_errors`` (``lane`` at ss, 0 C,
       R x0.85).
