Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), and a second reading of the plan and the
specification found two more cases (S1, S2). The landed lane was reviewed again; the rows L1 to L7
below are that review's cases. The trained slice, with the logic, the model, the corners and the doubled
wire loads in, was reviewed a third time (M1 to M6), and the built specification with the transmitter's
plan a fourth (N1 to N12; N10 and N11 are for later work; N13 was found after it). Each row gives the failing case, how severe it is, what was done, and
the test or run that covers it now. Figures over the corners (tt, ss, ss_rlow, ff) are from the whole
``signoff run`` of ``.ci/run`` on a clean clone of commit 3e640b5, tabulated in ``runs/signoff.md``,
unless the row names another run; "open" means the row is not yet met and stands in
``signoff/pending`` or in the notes below.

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
       12 on 3 of 3 words at each corner). Open: at full threshold plus full tap the error master's
       swing 2 ps before the slave holds is 266, 233, 217 and 286 mV at tt, ss, ss_rlow and ff against
       the plan's 250 mV (``swing_thr_fs_mv``), listed in ``signoff/pending``.
   * - R2
     - A fixed bias current lets I*R, swing, boost and h0 move +-15 % with R over the corners.
     - high
     - ``rx_bias`` is a replica of a CML branch with the loads' resistor spread, and an error amplifier
       holds its drop at 3/7 of vdd; every tail and DAC unit mirrors it.
     - Hand operating-point runs of the replica: swing 0.284-0.314 V over the corners without
       mismatch, 5 % lower on seed 1. Headroom tables at ss (0.665 V, R x1.15) and at ss, 0 C,
       R x0.85 in ``runs/headroom.md`` (``tools/headroom.py``).
   * - R3
     - 276 fF of shunt capacitance per pad cannot meet the return-loss budget.
     - medium
     - Shunt capacitance per pad 163-165 fF with the 150 fF pad; a resistive shunt carries most of the
       termination.
     - ``pad``: -16.3 to -18.3 dB to 5 GHz, -11.5 to -12.8 dB to 10 GHz over the corners (met). Zin is
       43.6-59.1 ohm against the plan's 45-56 ohm: row ``input_impedance``, open, and out of reach
       without a trim (L6).
   * - R4
     - A trim span designed at its locked minimum fails at ff and 0 C.
     - medium
     - Trim units sized for +-48 mV at tt.
     - ``dfe_ff``, on the latch's decisions: +43.3/-42.9 mV at ss_rlow to +49.9/-53.1 mV at ff (the
       DC figures were 48-57 mV). ``offset``, 40 latches a corner on commit 2c84ec1, after the error
       latch's trim path and DAC were sized up: least end 43.79, 44.33, 43.80 and 43.05 mV at tt, ss,
       ss_rlow and ff. Met.
   * - R5
     - Calibration meant different things in silicon, the model and the lane.
     - high
     - The lane measures both latches' offsets on the ``rx_slice`` netlist itself with ``cal = 1``,
       by a successive-approximation search of each trim code on the latch's decisions.
     - ``model`` measures both offsets on ``rx_slice`` with ``cal = 1`` at the mission code, and the
       TIA's offset as the shift from ``cal = 1`` to ``cal = 0`` (-2.0 to -4.0 mV, an untrimmed term of
       the budget); the lane runs the same code. The sequencer loads the CTLE code, then runs ``cal``;
       the ``logic`` case ``ctle_rewrite_retrains`` checks that a new CTLE code re-runs it. Met.
   * - R6
     - Fixed tap and threshold ranges let the LMS settle at a wrong point.
     - medium
     - The DAC curves are measured on the latch's decisions (threshold 212, 209, 194 and 222 mV at
       full scale), and the TIA's degeneration went from 130 to 285 ohm, which brought h0 at the latch
       down to 74-125 mV at the mission codes.
     - Rows ``threshold_reach`` (the threshold's full scale over the largest h0 of the 16 codes: 1.33,
       1.61, 2.15 and 1.40) and ``tap_reach`` (1.87-2.39), met; ``training_timeouts`` 0 at every corner;
       the ``logic`` case ``h0_beyond_threshold`` raises the LMS flag.
   * - R7
     - Nothing set launch and capture edges below 20 GHz.
     - high
     - ``rx_div2`` toggles on the samplers' opposite edge; each TSPC stage captures on the edge
       opposite its launch; ``ck625`` toggles on the falling edge of ``ck1g25``; the error retimer
       pairs with the even deserialiser's q6.
     - ``backend`` at every corner: set-up and hold over 67 captures (at least 25.2 and 13.6 ps
       over the corners, with the wire loads once and doubled, CI on commit e75894a), err against word
       bit 12 on every word of the pattern (6 of 6 at each corner; M4).
   * - R8
     - The model's phase ignored the aperture, and the lane's margin was partly the model's.
     - high
     - ``dfe_ff`` measures the aperture and the tracking gain; the lane's margin is the data master's
       differential at each sampling edge over that gain.
     - ``lane`` in CI on commit e75894a: margin 67.7, 57.3, 32.1 and 66.2 mV over 157 bits at tt, ss,
       ss_rlow and ff; the model's margin on the same bits, the latch input read through the
       flip-flop bench's readout table, is 18.5, 29.5, 33.9 and 3.7 % away (row ``model_agreement``,
       open at ss and ss_rlow, four attempts in ``doc/failures.md``).
   * - R9
     - The AC coupling stored the first bit at the operating point.
     - high
     - The driver sits at zero through the operating point and 4 UI, then sends a 0011 preamble.
     - ``lane`` prints the pad's mean differential over the preamble (-16.3 to -18.6 mV over the
       corners).
   * - R10
     - CI had no time budget.
     - medium
     - Front-end pulses for the code choice from AC and an inverse FFT; one trim search of eight
       short runs; the lane at five words after its preamble. Each operating point is searched once
       and the transients start from it (uic), where each deck had searched its own.
     - See L7.
   * - S1
     - A clock-gated tap cannot start to move the threshold before the master stops regenerating,
       25 ps after the sampling edge; a bench that times from the tracking edge would hide a late tap.
     - medium
     - Held in part. The bench times from the edge that launches fb. The suggested ungated tap was
       simulated and dropped: it settled 1 ps sooner but cut the master's swing at full tap from 91
       to 2 mV at tt and made a bit error. The gated tap was kept, because the decision depends only
       on the last 5-7 ps before the next edge (aperture centre -4 to -6 ps).
     - Replaced by L1: ``dfe_ff`` now traces the tap's share of the master against time from the
       launching crossing.
   * - S2
     - Headroom was checked only at ss, hot and high R; the slow process at 0 C with R x0.85 has
       more tail current and higher thresholds.
     - high
     - The headroom table is also made there, and the lane runs there as a project row.
     - ``runs/headroom.md`` (second table: tails at least 0.113 V, against 0.146 V at ss); row
       ``lane_cold_errors`` (``lane`` at ss, 0 C, R x0.85): 0 errors in 128 bits, margin 53.5 mV.
   * - L1
     - The bench's tap settling was clock to q plus the lead fb needs (15.4 ps at tt); traced on the
       master, the tap's share reached 90 % about 36 ps after the launching edge, and a stuck
       flip-flop read -4 ps.
     - high
     - The bench traces the share on two probes whose fb is the data flip-flop's q and its
       complement, from the launching crossing to the next sampling crossing. Four attempts to bring
       it under 35 ps are recorded in ``doc/failures.md``; none was kept. The first three were the
       tap switched in ahead of the track phase, an earlier track phase from the clock buffer, and
       lighter summing nodes. The fourth took the review's three steps: clock switches above the
       tap pair, a stacked regenerate switch, and the load halved with the cross pair scaled. Each
       change that brought the tap in sooner or started regeneration later broke the commit at the
       crossing (L2): threshold_readout went past 7 mV, or data bits came out wrong.
     - ``dfe_ff`` ``tap_settle_ps`` in CI on commit f9df656: 40.8, 44.3, 47.7 and 39.5 ps at tt, ss,
       ss_rlow and ff (7 toggling launches a corner). Open, in ``signoff/pending``. The model takes
       the share at the decision (``tap_fraction``, 0.72-0.83) from the same trace.
   * - L2
     - The master decided after the clock crossing, when tap, threshold and trim had already left the
       summing nodes: at tt the decisions saw 75 mV of a 196 mV static tap, the readout and decision
       thresholds lay 77 mV apart, and 16 of 24 data decisions were wrong with h1 at the static reach.
     - high
     - Faster hand-over of the tail to the cross pair, a clocked switch in the degeneration, tap dumps
       smaller than their switches, threshold and trim steered like the tap (``doc/failures.md``).
     - Rows ``data_errors`` (0 in 24 bits at each of the four corners, met) and ``threshold_readout``
       (4.2, 0.3, 7.3 and 6.3 mV at tt, ss, ss_rlow and ff against 5 mV, open at ss_rlow and ff). The
       aperture is measured on the decision (centre -3.1 to -3.3 ps, width 5.8-8.6 ps).
   * - L3
     - The error sampler is never checked at the threshold it works at: ``backend`` checked err only
       at thr = 0, where err equal to the data is right, so an error latch that ignores its threshold
       passes every bench.
     - high
     - Back end: after the words checked at thr = 0, ``backend`` steps the threshold code through 3 to
       31 with the driver at 0.45 of its swing, so that the latch input settles inside the DAC's reach
       and err must flip, then 20, 26 and 31 again at 0.25 of the swing for the corners at 0 C, and compares each error-latch decision with the sign of the latch input at
       the clock's crossing less the threshold from ``dfe_ff``'s curve. Lane: every error-latch
       decision, and every err of the words, is compared with the sign of the tap-corrected latch
       input less the threshold, beyond 15 mV.
     - Rows ``err_threshold`` (0 mismatches in 45-49 bits, at least 4 a side: 16, 14, 8 and 16 at tt,
       ss, ss_rlow and ff) and ``lane_err_threshold`` (0 in 88-111 decisions a corner), met. Before the
       second amplitude the back end had 4 a side at tt and ff, and none at the 0 C crossings of
       ``make crossed``, where every row of the back end now holds. In the lane the error latch decided one on none
       of the decisions clear of the guard at the four corners (3 at ss cold and at tt with doubled
       wire loads): the threshold trained on the model's slice lies above most of the transistors'
       ones, so the lane's check is mostly of the zero side, and the back end's sweep is what checks
       both.
   * - L4
     - Calibration trims one offset and the planned offset bench measures another: the lane printed
       each offset as its trim code times the DC LSB, while the trim acts only until the edge.
     - high
     - The model and the lane take each latch's offset as minus the trim curve measured on the
       latch's decisions (``dfe_ff``) at the balancing code, found on ``rx_slice`` by a search on the
       latch's own decisions. ``bench/offset.py`` clocks 20 data and 20 error latches at 20 GHz, a
       deck a slice and five decks at once, each its own mismatch draw, bisects each one's threshold on its decisions after a
       decision of either sign, reads the trim's gain at both full-scale ends the same way, and runs
       the RTL's trim search (``rtl/trim_search.sv``) step for step on the latches' decisions. sigvt
       was set to 34 mV a fin from it (11.03 mV of untrimmed sigma at tt).
     - ``offset`` at every corner in CI (commit e75894a): worst trimmed offset 8.56, 8.38, 3.81 and
       7.87 mV at tt, ss, ss_rlow and ff, trim reach at its smaller end 40.92, 43.29, 43.43 and 40.02 mV,
       about 5 CPU-minutes a corner. Met but for the untrimmed sigma, 14.59 and 16.93 mV at ss and
       ss_rlow against 9-13 (12.54 and 12.49 at tt and ff), which stands in ``signoff/pending``.
   * - L5
     - The flip-flop bench kept failed measurements as figures: no q transition gave -4 ps of tap
       settling, no clock crossing a delay of -1 ps, a failed half-width search a 45 ps aperture.
     - high
     - The deck only writes waveforms; ``sim/flipflop.py`` measures them, runs as the bench's post
       script and raises wherever it finds no crossing, transition, bracket or rise to 90 %.
     - ``tests/cases/dfe_ff/test_flipflop.py`` in ``make unit``: known answers, and the stuck
       flip-flop, missing crossing, trace without a rise to 90 % and failed bisection, each of which
       must raise. Met.
   * - L6
     - The TIA does not form the termination: a 116 ohm differential shunt carries 86 % of it, the
       feedback 14 %.
     - medium
     - Not made. Four shunt-free TIAs within the 6 mA budget (class-AB inverters biased from vbn or
       from a constant-gm cell, a class-A pair with PMOS loads) moved Zin over 33-65 ohm and the gain
       over 0.14-1.09 across the corners, against 42.4-57.7 ohm and 0.57-0.68 for the TIA of that time, because a gain near
       0.65 moves about twice as fast as the transconductance. Without a trim no front end can hold
       45-56 ohm at both ss and ss_rlow (``doc/failures.md``, Front end). The present TIA is kept.
     - ``pad`` prints ``shunt_share_pct`` (88.5-88.8 % since the degeneration went to 285 ohm for R6)
       and ``zin_ohm``; rows ``termination_share`` and ``input_impedance``, both open.
   * - L7
     - A lane run cost three times its budget, and CI would not hold its aim once the model, the
       offset bench and the flow came in.
     - high
     - The lane's preparation is the model bench's own code (``sim/model_run.py``): one flip-flop
       deck, AC at the 16 codes, one operating point at ``cal = 1`` whose DC sweep gives the TIA's
       offset, one transient for both trim searches. The lane's operating point is searched once,
       by a short ladder in the shunt, and its transient starts from it.
     - ``.ci/run`` on a clean clone of commit e75894a: 1469 s on eight cores and 164 CPU-minutes, with
       ``offset`` at four corners and the lane's nine runs in it, and the model's margin with doubled
       wire loads read from the lane's runs (M5). A lane run takes 10-11 minutes of one core against
       the plan's 8. With the flow and the four planted faults in it, ``.ci/run`` on a clean clone of
       commit ae069e7 took 2067 s and 223 CPU-minutes, 4.5 minutes over the aim: the flow's fault runs
       after every row, and the flow's eight threads slowed the lane runs to 9.2-11.1 minutes. On
       commit f9df656, with the same circuits, 1849 s and 194 CPU-minutes, 0.8 minutes over. Open.
   * - M1
     - With no signal after calibration (a silent far end, a stuck data latch) adapt counted only words
       with d[12] = 1, so it made no update and no LMS time-out could fire: the sequencer sat in adapt
       for ever with every flag clear.
     - high
     - Adapt counts words; only the sums are gated on d[12] = 1, so an update with an empty sum makes no
       step but counts toward the loop's limit of 127.
     - ``logic`` case ``silent_after_cal``: the far end silent from the end of cal, with the TIA's
       offset holding the data latch at zero, reaches mission with both LMS flags set (18,605 words on
       the tt slice). On the RTL before the fix the same case stopped at the harness's 40,000-word
       limit in adapt. Met.
   * - M2
     - Each latch holds its last decision over a band of 15 to 39 mV, so the bang-bang trim ended on
       an edge of the band: 17.25 mV left at tt against the 10 mV row, four searches at the loop's
       limit, and latches flagged at the end stop that the trim could reach.
     - high
     - ``rtl/trim_search.sv``: every probe follows a step with the trim at a far end, which sets the
       latch's state; two bisections find the codes where it leaves a zero and a one, and the code ends
       midway. Only a latch that does not flip at a far end sets the flag. The slice file carries each
       latch's band, and the logic's slice model holds each latch's last decision over it.
     - ``logic`` cases ``band_near_reach`` (bands of 52 mV, the widest measured, with each far edge two codes inside the
       reach: both trims within two codes of the centre, no flag) and ``offset_beyond_trim`` (flag,
       trim at 31, mission), both met; the first fails on the old loop (both trims flagged). The offset
       bench runs the same search on the transistors (M5).
   * - M3
     - The model applied the tap's share after a toggle (0.73-0.83) to every bit; after a repeat the
       share was expected nearer its static value, which would put the model 6-9 mV off on
       ones-after-ones at ss and ss_rlow.
     - medium
     - ``dfe_ff`` prints the share after a toggle and after a repeat (7 and 5 launches); the model, the
       slice file and the estimates take each bit's share, and the budget the worse. The shares
       differ by 2 % at most (the tap's current flows only while the master tracks, so it settles again
       every cycle), so this was not the cause of the gap.
     - ``dfe_ff`` in CI on commit e75894a: 0.811/0.812, 0.780/0.791, 0.716/0.729 and 0.827/0.827 at tt,
       ss, ss_rlow and ff. The lane prints ``model_error_toggle_pct`` and ``model_error_repeat_pct``:
       23.2/14.7, 30.0/29.5, 38.2/33.9 and 5.9/0.6 %. Row ``model_agreement`` stays open at ss and
       ss_rlow (29.5 and 33.9 %), with four attempts in ``doc/failures.md`` (Model).
   * - M4
     - With every wire load doubled ``err`` paired wrongly in 1 of 3 words at ss and ss_rlow, while the
       least capture set-up read 11.1 ps, and no row read it.
     - high
     - In ``rx_retime`` the second 10 GHz flop took the first one's output half a period after its
       edge; a zero after a one had to lift an internal node through two series one-fin PMOS and, with
       the wire loads doubled, missed the edge, so ``err`` carried the previous even bit. That flop is
       now clocked two inverters later and its series PMOS have two fins: its set-up at ss with the
       loads doubled went from 11.1 to 29.1 ps. ``backend`` compares ``err`` on every word of its
       pattern (6 a run), in the sweep against the error latch's own decision on that bit.
     - Rows ``err_pairing`` and ``err_pairing_wire``: 0 of 6 words at tt, ss, ss_rlow and ff with the
       loads once and doubled (``signoff sim signoff/anolat.toml backend`` at each corner, commit
       3b57abe). Met.
   * - M5
     - The mismatch run cost sixteen times its budget (2970 s of one core at tt) and was not in CI, and
       CI took 211 CPU-minutes and 42 minutes without it.
     - high
     - ``offset`` runs the logic's new search (M2), 27 steps, on each latch; each slice is a deck of its
       own, five at once, with the error latch's fb held as its parked data latch holds it so both
       latches run together; a far end takes one decision once the latch takes its state. The
       model's margin with every wire load doubled is read from the lane's runs there, so the model
       bench no longer runs at doubled loads.
     - ``offset`` in CI on commit e75894a: 289-309 CPU-seconds a corner (262-272 on commit de60dfd, with
       every probe of the search taken twice, 51 steps). ``.ci/run`` on a clean clone
       of that commit: 1469 s and 164 CPU-minutes. Met.
   * - M6
     - The datasheet said the TIA's feedback forms the termination, while a 116 ohm shunt carries
       88.5 % of its conductance.
     - low
     - The datasheet's port table and its section Front end describe the shunt and the feedback as
       they are; the TIA itself is unchanged (L6).
     - Rows ``input_impedance`` and ``termination_share`` stay in ``signoff/pending`` with their four
       recorded attempts (L6).
   * - N1
     - A short line drives h0 past the threshold DAC and the loops flag: a 9.7 dB channel at tt gave
       h0 211 mV at CTLE code 1, the threshold at 0.98 of its reach, two time-outs.
     - high
     - ``rx_tia`` steps its gain down by 5.1 to 6.3 dB (``gain``, part of its degeneration switched
       out), and the sequencer takes the step when the threshold ends at +31, then runs the trims and
       LMS once more. The model trains the project's line at 0.5 and 0.75 of its length (7.9 and 11.9 dB).
     - Rows ``gain_step``, ``short_line_margin`` and ``short_line_timeouts`` at every corner (``pad``,
       ``model``); ``logic`` case ``gain_step_short_line``. Met.
   * - N2
     - Zin follows the resistors: 51.3, 59.1, 43.7 and 43.6 ohm a side at tt, ss, ss_rlow and ff
       against 45-56, and no untrimmed front end holds both ss and ss_rlow.
     - high
     - A 4-bit conductance bank on the shunt (``rterm``, 0.76 + 0.03 x code, code 8 at 50 ohm at tt)
       and a search at bring-up on ``rx_rcal`` (N8), run by the logic.
     - Rows ``input_impedance`` and ``input_impedance_gain1`` at the code from the replica's operating
       points (``pad``; the search in bring-up ends at 0, N13): 50.0, 49.2, 46.9 and 52.1 ohm at tt, ss,
       ss_rlow and ff (50.7 to 53.1 with the gain stepped down), the same with the wire loads doubled,
       and 46.4 to 53.2 ohm at the crossings (``runs/crossed_pad.md``). Met; the row has left ``signoff/pending``.
   * - N3
     - Tap settling is bounded by the latch: an ideal tap gives 35.4 ps at tt, and four attempts broke
       the commit at the crossing or the readout.
     - medium
     - None in this flip-flop. ``tap_settling`` and ``offset_untrimmed_sigma`` carry
       ``out_of_reach`` in the lock, ``tap_settling_wire`` and ``threshold_readout`` in
       ``signoff/anolat.toml``, each with its records.
     - The release run prints them as unmet with their figures; each stands in ``signoff/pending`` as
       one line. Out of reach.
   * - N4
     - A sign-sign loop freezes on whichever side of its dither it stands: ss ended one tap step off,
       the lane's margin fell from 57.3 to 53.4 mV and the model's h1 residual is -6.7 mV.
     - medium
     - ``code_loop`` keeps its last 16 codes, and freeze loads their rounded mean.
     - ``logic`` case ``h1_between_tap_codes`` (h1 midway between two codes: ends on one of them,
       8 seeds); the trained codes at every corner in ``model``. Met.
   * - N5
     - The documents read as a run log.
     - low
     - Pending rows of one line each. The README opens with the design, its diagram and a short
       results table; CI's run time is in ``runs/ci.md``. Comments state the rule rather than a review
       number, and about three quarters of the comment blocks in ``rx/``, ``rtl/``, ``bench/``,
       ``sim/`` and ``tools/`` are bare labels. The datasheet says how wire loads add up on a net.
     - Reading; style is not checked in CI.
   * - N6
     - Benches import benches, and ``bench/model.py`` shadows the ``model`` package.
     - low
     - What the benches share is in ``sim/``, the report generators in ``tools/``; no module in
       ``bench/`` imports another, the model bench is ``bench/slice_model.py``, the logic bench reads
       slice files through ``model/slice_file.py``, and the mismatch bench builds its cells from
       instances and sizes read from the library.
     - Every row's figure at tt was the same before and after the move (``signoff sim`` of every
       bench at tt on the moved code against CI's run before it, 60 rows). The mismatch bench's own
       cells changed after that, and its figures moved with its draw (design failures, Offset).
   * - N7
     - The model misses the master's readout of a moving input at the slow corners
       (``model_agreement`` 27.3 and 33.9 % at ss and ss_rlow).
     - medium
     - The flip-flop deck measures the master's readout on moving inputs (stage 4), and the lane reads
       its model margin through it at the trained tap code and the slice's latch-input common mode. The
       model's margin takes the front end's pulse at the lane's swing where it differs from the
       small-signal one by more than 2 % of h0. The lane prints its worst bit's split.
     - ``model_agreement`` in ``lane`` at every corner (``doc/model.md``). Met.
   * - N8
     - A resistor replica cannot set a termination whose feedback part follows gm.
     - high
     - ``rx_rcal`` is the TIA itself at 1/20 with the same bank and bias; the bench's calibration current
       crosses it as a pure differential current (a mirrored copy would carry several per cent of
       mismatch), and a chopped comparator holds it against a fraction of vdd. The replica's voltage
       matches the TIA's 1 GHz Zin within 0.2 %.
     - ``pad`` at every corner: the code from the replica's operating points and Zin there, the
       comparator's offset after chopping (row ``termination_comparator_offset``, -0.01 to 0.37 %, from 2.8 to 4.2 % raw); the ss sweep of every code in the
       design failures (Termination replica). Met.
   * - N9
     - A termination by feedback alone cannot be linear at this supply: the input device leaves
       saturation near 0.1 V a side, where PRBS7 puts 0.19 V.
     - medium
     - The shunt stays and carries most of the termination; ``termination_share`` carries its four
       attempts and this analysis as out of reach.
     - The release run prints it with its figure (88-92 %). Out of reach.
   * - N10
     - The transmitter's three muxes get no one-UI shifts from its serialisers.
     - high
     - For later work, the transmitter's first cut (retiming latches on both clock phases).
     - Open.
   * - N11
     - The transmitter's energy budget was spent before its serialisers.
     - medium
     - For later work: a budget by block, 0.64 pJ/bit against 0.8.
     - Open.
   * - N12
     - The model could not train the gain step: its block runs covered gain 0 only.
     - high
     - The block runs take the front end's pulse at every CTLE code and the TIA's offset at both gains;
       the slice file (version 3) and the logic's slice model carry both.
     - ``logic`` case ``gain_step_short_line`` on the model's slice of the line at half its length at ff
       (``make slice-half``): mission with gain 1 and no flag. Met.
   * - N13
     - On the transistors the termination search ends at code 0: the replica's common-mode loop, off
       until ``rcal_en`` rises, settles over microseconds.
     - medium
     - None yet in the circuit.
     - No bench runs the search in time. Open.
