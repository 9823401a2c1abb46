# Design failures

Each entry is a failure met while designing the slice: what was seen, why, and what changed.

## Bias

**Swing 10 % low at the slow corners.** The first replica bias sensed the replica at half swing
with a single-stage error amplifier, and the swing came out 0.269 V at ss_rlow and 0.312 V at ff
against 0.30 V. The amplifier's gain of about 5 left the loop error in the swing. Stacking two
devices in the amplifier for gain starved its pair of headroom and made it worse. Fix: a second
stage, a PMOS at the mirror diode's density driving the tails' diode, so the first stage sits
balanced at every corner, and sensing the replica at full swing. The swing then tracks 3/7 of vdd
within 1 % without mismatch.

**Mismatch moves the swing by 5 %.** With 25 mV per fin, a 10-fin replica and diode gave a swing
10 % low on seed 1. Fix: 20-fin replica and diode, 32-fin amplifier pair. A 5 % shift on seed 1
remains; every tail's own mismatch adds to it.

## Channel

**PWL from a file.** `pwl file="..."` gave "parameter value out of range" and no run: ngspice 45
has no `file=` on PWL. Fix: stimulus.py writes an inline PWL inside `.subckt tx_pattern`.

**Run length after the preamble.** A `1100` preamble followed by PRBS7 from seed 0x7F gave a run of
eight zeros, longer than any in PRBS7, because the preamble ends in 00 and the sequence opens with
six zeros. Fix: a `0011` preamble.

**Inverse FFT of a lossless line.** A lossless 1 ns delay through the inverse FFT was 4.2 % off the
input pulse: Gibbs ringing from the spectrum's cut at 40.96 GHz. Fix: the test uses a Gaussian
low-pass; in the bench the line's 57 dB at 40 GHz makes the cut negligible.

**Ladder impedance.** A loss-only ladder with skin R-L in series and dielectric G-C in shunt, and
no L or C of the line, had an image impedance near 25 ohm at 10 GHz (Z/Y is not 50 squared). Fix:
each G-C branch is the dual of an R-L branch (G = R/2500, C = L/2500), Heaviside's condition.

## Front end

**Input impedance drifts with R.** Pure shunt-shunt feedback gave Zin of 42-71 ohm over corners,
because every current scales as 1/R and gm/Id falls when hot. A 250 ohm resistor across the inputs
narrowed it to 41.7-63.6 ohm; the present TIA (below) gives 42.4-57.7 ohm, still outside the plan's
45-56 ohm at ss, ss_rlow and ff. Return loss meets both rows at every corner.

**The front end compressed long runs, and h0 outgrew the threshold DAC.** The model, taken from the
small-signal pulse, put the lane's worst bit at 188 mV at tt where the latch input itself gave about
130 mV, and h0 at the mission code (236 mV) lay beyond the threshold DAC's reach (0.80 of the largest
h0 over the CTLE codes), so the LMS ran thr to its end stop and timed out. A transient of the front end
alone (driver, backplane, TIA, CTLE, two flip-flop loads) on the lane's pattern gave a latch input of
0.80 times the inverse-FFT prediction, and 1.00 times it with the driver at 0.1 Vppd: the TIA's 1 dB
point was 262-280 mV at the pad, where runs of PRBS7 put 0.38 V. Fix: the TIA's degeneration from 130
to 270 ohm, a gain of 0.35 and a 1 dB point of 422 mV (`signoff sim signoff/anolat.toml pad --corner tt`);
the same transient then gives 0.94 times the prediction, h0 at the mission code falls to 139 mV and the
threshold DAC reaches 1.38 times the largest h0 (`signoff sim signoff/anolat.toml model --corner tt`).

**A termination formed by feedback alone moves with gm (open).** With no shunt, Zin is Rf/(1 + A),
and at a gain A near 0.65 the amplifier's transconductance G sets A through A(1 + Rf/Rload) = G Rf - 1,
so A moves about twice as fast as G and Zin follows 1/G. G times R at the bias's current falls to
0.65-0.81 of its tt value at ss and ss_rlow and rises to 1.10-1.14 at ff (one fin of each type,
3 uA/fin at tt, hand runs at the four corners). Four shunt-free front ends, each in `bench/pad.sp` at
the four corners with rx_tia replaced, all missed (Zin a side at 1 GHz; pad-to-output gain; TIA current):

| attempt | Zin (ohm) | gain | current (mA) |
|---|---|---|---|
| class-AB inverter pair, PMOS gates AC-coupled and mirrored from vbn, 82.5 ohm feedback | 33.4-65.3 | 0.14-1.09 | 2.2-3.4 |
| NMOS gates AC-coupled from vbn, PMOS self-biased, 80 ohm across the outputs | 40.2-65.0 | 0.33-0.74 | 2.4-3.5 |
| the same with the NMOS gates biased from a constant-gm cell | 40.4-62.8 | 0.36-0.73 | 3.3-4.3 |
| class A: degenerated NMOS pair on 600-fin split tails, PMOS loads with common-mode sensing | 39.5-63.3 | 0.31-0.78 | 3.3-5.4 |

Each has its lowest gain at ss_rlow, where h0 is already the smallest in the lane. The class-A pair
also starves its tails (about 0.07 V) and compresses by 1 dB at 94-129 mV at the pad, because an
output stage of class A must carry the 2.5 mA a side of the termination current on both sides. Holding
G against the corners by degeneration needs gm several times 1/Rf (12 mS), which costs more than the
6 mA budget. Beyond that, no front end without a trim can hold 45-56 ohm: ss and ss_rlow have the same
devices and differ only in R (x1.15 against x0.85), so their Zin ratio is 1.353^s, where s is the share
of the termination that follows R. 56/45 needs s at most 0.72, that is at least 28 % of the termination
from an element that does not follow R and is no weaker at ss than at tt, while each device type's
transconductance at the bias's current is 19-35 % weaker at ss and ss_rlow (0.93 and 0.81 of tt in
the constant-gm cell's own device). Kept: the present TIA, whose Zin follows R alone (42.4-57.7 ohm,
`signoff sim signoff/anolat.toml pad` at each corner); `pad` prints `shunt_share_pct` (86.1-86.9 %),
and the rows `input_impedance` and `termination_share` stand in `signoff/pending`.

Why feedback alone cannot terminate linearly at this supply. Self-biased through Rf, the input
device's gate and drain sit at one DC level (0.287 V at ss in the class-A attempt). A differential
input v a side moves the gate up by v and the drain down by A v, so the device leaves saturation once
(1 + A) v passes about Vt, near 0.1 V a side for A = 1. PRBS7 puts 0.38 V differential on the pads
(0.19 V a side), and at 0.2 V a side the drain falls to Vds 0.087 V at Vgs 0.49 V, deep in the triode
region. The class-A attempt's 1 dB point of 94-129 mV is that onset. A lower gain moves the onset up
but takes the feedback's share of the termination down with it, so the shunt stays and carries most
of the termination; `termination_share` carries these four attempts as out of reach.

**Zin follows R: a trimmed shunt and a search on a replica.** With the shunt fixed, Zin a side at
1 GHz was 51.3, 59.1, 43.7 and 43.6 ohm at tt, ss, ss_rlow and ff (CI on commit f9df656) against
45-56. ss and ss_rlow differ only in R, so no untrimmed front end holds both. Fix: the shunt became
a fixed 148.2 ohm (0.76 of its code-8 conductance) and four binary branches of 0.03, 0.06, 0.12 and
0.24, each split about a PMOS switch at the pads' common mode, where the differential signal has
none. The switches' fins follow the weights, so each switch is the same 12 % of its branch at every
corner, and the branches' capacitance sits on a node that is a virtual ground to the signal. Code 8
gives 50.0 ohm at tt (hand sweep of `bench/pad.sp`, every code at the four corners). The code comes
from a search at bring-up on `rx_rcal` (Termination replica, below).

**The bank's range against a target that follows vdd.** The replica's reference is a fraction of vdd,
so the search aims at 50 ohm x vdd / 0.7 V: 47.5 ohm at ss and ss_rlow, 52.5 at ff. At ss that needs
1.27 times the shunt's code-8 conductance, past code 15's 1.21, and at ff 0.81, against code 0's 0.76.
The hand sweep gives Zin at code 15 at ss of 49.2 ohm (49.7 with the gain stepped down) and at code 0
at ff of 53.9 ohm (55.0), both inside the row. So the search may end at an end code at ss. Its flag
therefore does not fire on an end code alone: it fires only when the comparator's raw output never
changed over both passes, which a working comparator always does, because its two passes see its
inputs swapped.

**The gain step came out 4.7 to 6.8 dB.** The step switches part of the TIA's degeneration out with
an NMOS at the tails' common mode. The first sizing (636 ohm alone, 316 ohm with a 40-fin switch in
parallel) gave a pad-to-output gain of 0.258 at gain 0 against 0.331, since the switch's resistance
was about twice the hand estimate; a second (520 and 200 ohm) stepped 4.7 dB at ss_rlow and 6.1 dB at
ff. At ss_rlow R is low against 1/gm, and the hot switch is weaker. Fix: an 80-fin switch, 540 ohm
alone and 250 ohm in the switched branch: gain 0.330 at tt and steps of 6.3, 6.1, 5.3 and 6.6 dB at
tt, ss, ss_rlow and ff (hand runs of `bench/pad.sp` at code 8).

**The first front end was a limiting amplifier.** The first lane run at tt showed the isolated pulse
at the latch input clipped flat and 2.6 UI wide (h0 293 mV, h1 267 mV, h3 -132 mV), far past the tap's
reach. The TIA's feedback resistors loaded its outputs, so it clipped near +-0.14 V, which the pad's
+-0.2 V transitions reach on every bit; an active termination would have to sink about 2.5 mA a side
at 0.25 V on the pad to stay linear. Fix: a 116 ohm differential shunt carries about 86 % of the
termination, the TIA's pair is degenerated (gain 0.57-0.68, 1 dB point 262-280 mV at the pad), and the
CTLE's gain was cut so the pulse is about one UI wide. The termination is then mostly a resistor with
shunt feedback around it, which departs from the plan's wording.

**CTLE pulse spread over corners.** The CTLE's high-frequency gain followed gm/Id, which falls when
hot and at R x0.85, so h0 spread 1.87x between tt and ss_rlow. Fix: 145 ohm in series with the source
capacitor and a 300-fin pair, which makes the gain half a resistor ratio; the spread is 1.6x.

**CTLE boost spread.** With resistor-only degeneration, code 15 gave 11.3 dB at ss_rlow against
13.9 dB at tt, since gm*Rs follows gm/Id. Fix: an always-on NMOS in series with the code-15 resistor,
whose resistance rises where gm falls.

**Code 0 boost too low.** Too much switched conductance pushed the degeneration zero above 10 GHz
(0.1 dB, later 2.3 dB). Fix: a weight-1 branch of 4090 ohm; code 0 gives 3.7-4.3 dB.

**CTLE swing short at the slow corners.** The tails sit at a lower Vds than the bias replica's and
run a few percent short. Fix: 342 ohm loads, 0.284-0.317 V.

**Calibration common mode off by 38 mV** after the TIA change. Fix: the calibration replica resistor
to 8.3k; the error is -7.1 to +3.4 mV.

## Termination replica

Each note below comes from scratch runs of `rx_rcal` alone at the corner named, or from `signoff sim
signoff/anolat.toml pad --corner C` where it says so.

**A mirrored copy of the reference current.** The replica needs a current whose value does not follow
R. A mirror of `iref` off the bias's 10-fin diode carries that diode's mismatch, several per cent of
current at 34 mV a fin, and a PMOS copy into the replica's input, 0.08 V below vdd, sits in its triode
region. Fix: the bench's second 50 uA (`ircal`) flows through the replica itself and leaves through an
NMOS sink whose gate a common-mode loop sets, so the replica's input common mode equals its output's and
no common-mode current flows in its feedback resistors.

**The common-mode loop's own error.** With no mismatch the loop left 1.4 to 9 mV between the two common
modes at tt and ss: the weak-inversion PMOS mirror of its first stage ran in its triode region, and the
stage's gain was about 10. The mirror was degenerated and a second stage added whose operating point
matches the diode's (72 kohm load). Across seeds its offset then reached 21 mV from the 1-fin current
sources of that stage; a resistor tail and a resistor load replaced them. With a Miller capacitor the
loop oscillated by +-300 mV, from its right-half-plane zero; an RC pole at the sink's gate (4 Mohm,
400 fF) is the dominant pole now: loop gain 39 to 47 dB, phase margin 63 to 82 degrees.

**The replica's offset.** The replica's 17-fin tails and the loop's offset gave 1.2 to 1.5 % and 0.6 to
0.8 % sigma of the replica's voltage (8 seeds at tt), each over the 1 % allowed to the replica. Fix:
chop also reverses the current through the replica and swaps the loop amplifier's inputs and mirror, so
both offsets cancel between the search's two passes as the comparator's does: 0.13 % sigma.

**The comparator's kicks moved the reference.** The reference drifted 4 to 12 mV within a few cycles at
tt: the latch's and the switches' kicks pumped charge from the replica into the divider, about 1 uA
while the gates reset with the plates still on the replica. Fix: nested clock windows (the gates let
go, then the plates move, then the latch inputs hold, then the latch fires, and all undo in reverse), a
preamplifier ahead of the latch, hold switches on the latch's inputs, a divider at 20 uA and 100-200 fF
on the replica's sense nodes. A static SR latch at its balance point stopped an operating point with
"timestep too small"; its feedback now runs only while the clock is high, and 10 Mohm resistors set the
levels of the nodes that only leakage holds. Loaded by the SR latch, the regenerative latch kept its
last decision over 3 mV of input, so buffers sit between them.

**The search at ss ended on code 8.** Read 0.65 to 0.7 ns after the clock's edge, `rcal_hi` still held
its level from before the operating point: at ss it settles 0.69 ns after the edge. Fix: the decision
is read at 0.8 ns together with the latch's outputs, which must have split, and read again before the
next edge where they have not. With the headroom of the preamplifier's pair at about 0.08 V the raw
offset reached 16-20 % at ss_rlow with the wire loads doubled, and the search ended at codes 0 and 15;
the gates now reset to `refn` and the latch devices have 32 fins: 7.8, 8.4, 8.1 and 8.1 % raw and 0.31,
0.13, 0.12 and 0.50 % after chopping at tt, ss, ss_rlow and ff (`pad`, with the replica placed after the
front end; with it first, as now, CI on commit de60dfd gave 3.3, 3.0, 2.8 and 4.2 % raw and 0.22, 0.09,
-0.01 and 0.37 % after chopping).

**Three copies of the replica, three draws of mismatch.** The pad deck's search ended on code 8 at tt
(passes 7 and 9) where the model's runs of the replica put it at 9 (passes 12 and 5), and their
comparator offsets differed by 6 mV. Every transistor draws its mismatch from one sequence in the
order the deck lists it, and the replica came after the front end in the pad deck, right after the
bias in the model's runs and after every block in the slice, so each was another chip. Fix: the replica
comes first in all three: the model's runs now predict the code of the pad deck's search at every corner
(8, 15, 5 and 1 at tt, ss, ss_rlow and ff). The front end's 15 new devices (bank, gain switch and their
drivers) and the replica ahead of them move the draw of every block of the slice, so the lane's slice is
another chip than before: its latches' offsets at cal = 1 are 2.5 and 17.9 mV at tt against -0.8 and
-3.0, and its error latch's memory band 33.4 mV against 27.1 (CI on commit de60dfd).

**The slice's operating point took minutes with the replica in it.** With the replica's common-mode
loop running, the slice's search of its operating point by continuation in the shunt (10 kohm to
10 Mohm on every node, `bench/operating_point.py`) failed over to source stepping or to ngspice's
transient operating point at tt and ff: 15-21 s, and later more than 5 minutes. The loop's 4 Mohm pole
and the comparator's 10 Mohm level resistors sit at the shunt's own values, so each step of the ladder
moves them far. Resting the comparator as if its clock were high left its latches to regenerate at the
operating point, which failed at tt once the mismatch draw moved. Fix: with `rcal_en` low the loop's
tail and sink are off, the comparator rests in its reset phase and its SR latch is held at zero: 4.5 to
5.6 s at the four corners (`slice_point` at cal = 1, hand runs).

**The comparator ran in every slice transient.** Clocked by `ck625` the comparator fired every word in
the lane's and the model's slice runs, and the error latch's offset at cal = 1 read 11.5 mV at tt against
-3.0 (`python3 bench/model.py --corner tt`, the trim searches on the slice). Fix: `rcal_en` from the
logic gates its clock (ck nand en), so it runs only during the search and rests in its reset phase
otherwise.

**The error latch's memory at the edge of the lane's guard.** On the new mismatch draw (above) the lane
at tt compared 113 error-latch decisions and found 2 that differ from the sign of the latch input less
the threshold beyond the 15 mV guard: both at -15.0 and -15.4 mV from the threshold, both deciding one
just after a one (`python3 bench/lane.py --corner tt`, 176 bits, with each decision printed). The error
latch's memory band on this draw is 33.4 mV, so a latch that decided one holds one down to 16.7 mV below
its threshold, past the guard. The same fragility was seen at ss with the 96-fin cross pair (Offset). The
check and its guard are unchanged.

**The search in time ends at code 0.** In a co-simulation of `rx_logic` in Icarus with `rx_rcal` and
`rx_bias` in ngspice through d_cosim (schematic, seed 1, `ck625` at 625 MHz, 50 uA into `ircal`; the
setup is not in the repository), both passes dropped every bit and the search ended at code 0 with no
flag at tt, ss and ss_rlow. At ff the transient did not converge at the enable edge. While `rcal_en` was
high the replica's voltage sat at 0.41, 0.20 and 0.35 of the comparator's reference at tt, ss and
ss_rlow. Cause: with `rcal_en` low the common-mode loop's tail and sink are off (see the operating-point
note above), and when it rises the sink's gate charges through the loop's 4 Mohm into 400 fF, 1.6 us,
so for microseconds `ircal` flows common mode through the feedback resistors instead of across the
replica. The search decides its first bit 16 words (26 ns) after `rcal_en` rises and ends about 0.3 us
after it. The `pad` deck holds `rcal_en` high from the operating point, and the logic's bench and the
model take the settled replica's voltage, so no bench saw it. Fix: none yet in the circuit or the
logic. The documents give the code from the replica's operating points and say that the search in
bring-up ends at 0.

## DFE flip-flop and DACs

**Master did not regenerate.** A 24-fin cross pair had gm*R near 1 at 0.3 V of swing. Fix: 48 fins.

**Tap reach short (111 mV).** A 16-fin tap pair pulled the DAC's node below its compliance. Fix:
24-fin pairs and 32-fin gating switches. Still short at ss (172 mV) and ss_rlow (141 mV) against the
plan's 1.25 x the largest h1; open.

**Full-scale threshold collapses the summing nodes (open).** At full threshold plus full tap about
0.8 mA of DAC current flows into the master's loads while it tracks, so the summing nodes fall near
0.3 V, the input pair drops into triode, and regeneration starts from a collapsed common mode: the
regenerated swing at full-scale threshold is 88-215 mV over corners against 250 mV. The gating
switches, with their drains that low, hand the DAC current to the dump switches a few ps before the
track switch opens, so the error latch sees its input without the threshold at the end of tracking.
Resizing the gating switches and raising the DACs made it worse and was reverted. With the switches of
the L2 fix below, and the swing read 2 ps before the slave holds on the present bench, the error
master at full threshold plus full tap regenerates to 266, 233, 217 and 286 mV (tt, ss, ss_rlow, ff),
still short of 250 mV at the slow corners.

**Ungated tap tried and dropped.** A tap pair that keeps its current through regeneration settles
1 ps sooner (15.3 against 16.2 ps at tt) but unbalances the regenerated state: the master's swing
with full tap fell from 91 to 2 mV and one bit in 21 failed.

**The error latch ignores its threshold (open).** `backend` steps the threshold code through 3, 8,
14, 20, 26 and 31 with the latch input settled at 71-137 mV, and at every corner the error latch called
every positive input a one whatever the code. Every decision with a positive input below the threshold
by more than the guard band was wrong (10 of 10 at tt, 12 of 12 at ss, 16 of 16 at ss_rlow, 10 of 10
at ff; `signoff sim signoff/anolat.toml backend` at each corner, 209 UI simulated), and every one above
it was right. In a hand run at ss_rlow an input of 108-114 mV read err = 1 at code 31 (195 mV). Cause: the master decides after the clock's crossing, when the threshold current is already
dumped (design review L2), so with the input held the decision is the input's sign; `dfe_ff` finds the
threshold by a DC search and the lane discards err, so neither saw it. Fix: the flip-flop must commit
at the crossing; the row `err_threshold` stands in `signoff/pending` until it does.

**The master decided after the clock crossing (design review L2).** On the flip-flop bench of commit
606b744 at tt, with the tap held at full code, the latch's own decisions moved its threshold by 75 mV
where the static sweep moved it by 196 mV; the master read at the crossing put the threshold 77 mV
away from the bisected one, and with h1 at the static reach and the input held 20 ps against each
decision the data flip-flop got 16 of 24 bits wrong. The dumps take tap, threshold and trim away as
the clock crosses, but the input kept steering the master for about 5 ps more: the regenerate switch
cannot take the tail until the cross pair's source rises above the tail node, which the DAC currents'
drop on the summing nodes holds back (the track current was still half its value 3.5 ps after the
crossing), and the degenerated pair keeps its differential current while its tail fades. Fix: 24-fin
track switches and a 64-fin cross pair, so the regenerate switch takes the tail near the crossing; a
switch on ckn between two 250 ohm halves of the degeneration, so the input's differential current
stops with the clock; tap dumps of 20 fins against 32-fin switches, so the tap stays in as long as
the input does; threshold and trim through a device like the tap pair's, gate at vdd, at the tap's
current densities. On the bench (24 data bits a corner) the data flip-flop then makes no error at the
four corners, and the full tap's readout and decision thresholds lie 4.2, 0.3, 7.3 and 6.3 mV apart
at tt, ss, ss_rlow and ff, so threshold_readout stays open at ss_rlow and ff.

**Matching the DACs' exit to the input's over the corners.** The exit has to match within a few
percent at every corner. A master with two tails (the input's steered to vdd while regenerating, and
a tail of its own for the cross pair) gave the tap 1.04 to 1.41 times its static shift from ff to
ss_rlow; dumps gated by the summing nodes rather than ckp gave 0.74 at tt; the degeneration switch
alone, with the old dumps, 0.80 to 0.97. Each was dropped for the design above, which gives the tap
0.92 to 1.10 (experiment decks at the four corners, not kept).

**Tap settling, attempt 1: the tap switched in ahead of the track phase.** Dumps of 6 (tap), 7
(threshold) and 2 (trim) fins hand the current back a few ps before the track phase starts. The
tap's share reached 90 % in 37.1, 44.0, 48.1 and 33.9 ps (tt, ss, ss_rlow, ff), against 40.5, 44.8,
47.7 and 39.1 ps with the dumps kept, but the DAC currents that stay in while the master regenerates
fight the state just decided: the error master's swing at full threshold fell to 45 mV at tt and the
data flip-flop got 11 of 24 bits wrong at every corner. Dropped.

**Tap settling, attempt 2: an earlier track phase from the clock buffer.** 45 ohm in the source of
the buffer's inp device moves its switching point by about 54 mV, so ckp - ckn stays high for 21.7 ps
instead of 24.8 ps at tt. The tap's share then rises sooner, but it creeps over its last 10 % and its
value at the next crossing grows with the longer track phase, so the 90 % point moved later: 43.8 ps
at tt, 47.2 at ss, 47.8 at ss_rlow and 42.1 at ff. Dropped, and the buffer is as it was.

**Tap settling, attempt 3: lighter summing nodes.** A 64-fin input pair and a 48-fin cross pair take
about a fifth of the summing nodes' capacitance away. The master regenerates more slowly with the
smaller cross pair (clock to q 16 to 28 ps), and the share reached 90 % in 46.1, 48.4, 48.4 and
44.6 ps (tt, ss, ss_rlow, ff), with 13 and 4 data errors at ss and ss_rlow. Dropped. What is left is
the creep: at tt the share is 0.86 of its final value 13 ps into the track phase and 0.96 at 23 ps,
and its value at the crossing already holds the first ps of regeneration. The row stays open.

**Tap settling with every wire load doubled (open).** With 0.3 fF on every net the tap's share of the
master reaches 90 % 40.9 ps after the launching edge at tt, 45.7 at ss, 47.7 at ss_rlow and 39.5 at ff
(CI on commit 6430e03), against 35 ps. Cause: the same as with the loads once, 0.0-0.7 ps earlier: the
tap's current reaches the summing nodes only as the track phase starts, and the nodes take most of a
UI to settle; the doubled wire adds little to nodes loaded by the devices themselves. Not fixed; the row
`tap_settling_wire` stands in `signoff/pending` beside `tap_settling`. Its attempts are the three above:
they were run with the loads once only, and none came within 35 ps there (best 37.1 ps at tt, with 11
of 24 data bits wrong), where this row's figures lie within 0.4 ps of the loads-once ones.

**Tap settling, attempt 4 (issue 15): three steps in order, none kept.** The landed flip-flop, then
with a 64-fin cross pair, gives 40.77, 44.28, 47.67 and 39.53 ps at tt, ss, ss_rlow and ff
(`signoff sim signoff/anolat.toml dfe_ff --corner C --at wire_load=1.0`, 24 data bits and 7 toggling
launches a corner). Each step below was
run on variants of `rx/rx_dfe_ff.sp`, either through that command on a scratch copy of the tree or,
for a first look, through stage 3 of the bench deck alone (the same 24 data bits and probes, h1 and
the trim's shift set to the static reach the bench found for the landed cell; a scratch harness, not
kept), which gives the landed cell's tap settling within 0.03 ps. Figures from the scratch harness say
so.
- *Step 1, the tap's current in within 2-3 ps: clock switches above the tap pair.* The tap pairs'
  sources sit on the DACs' outputs and their drains on two steering nodes, one a side, each with a
  switch (ckn) to its summing node and a dump (ckp) to vdd; threshold and trim share the steering
  nodes, so all three leave alike. The DAC node then stays put through the clock (0.20-0.25 V at tt)
  and the current arrives fast: 163 µA of 240 one picosecond into the track phase, 233 µA 5 ps in.
  Harness, tt, 48-fin switches, dumps of 16 to 48 fins: the share reaches 90 % in 30.25-30.54 ps, but
  16 of 24 data bits are wrong and the bench's own run stops on a bisection that never closes (2.10 mV
  wide). Cause: the tap leaves 2-4 ps before the input. At the crossing it carries 43-57 % of its
  tracking current, since the steering nodes (about 230 fins of drains and sources) fall with ckn and
  feed the DAC instead of the switch. Dumps of 2 to 8 fins under 96- and 128-fin switches keep it in
  longer and make no data error, but then the steering node sinks to 0.19-0.28 V while regenerating:
  - the switch passes up to 73-123 µA of tap current in the last picosecond of the regeneration with
    dumps of 2 and 4 fins (R1 lost);
  - clock to q grows to 18.7-24.2 ps, and the least q swing falls to 1-132 mV;
  - the share settles in 40.0-43.7 ps.

  Two more placements, harness first:
  - The dumps on the DAC nodes instead of the steering nodes: 34.9-37.7 ps at tt, but 9-16 of 24
    data bits wrong. Checked with `signoff sim ... dfe_ff` for 32-fin switches: 34.88 ps and 16
    errors at tt, 45.98 ps and 13 errors at ss_rlow.
  - The switches' gates fed from ckn through 0.5 to 2 kohm, to hold the tap in later: 36.2-42.5 ps at
    tt, with 15-16 errors up to 1 kohm and none at 2 kohm (42.5 ps), and 13 errors at ss_rlow for
    each.

  In the landed topology, a wider tap pair (48 or 96 fins) with 48- or 64-fin switches lifts the DAC
  node from 0.22 to 0.24-0.26 V at tt. It loads the summing nodes instead: 42.5-47.4 ps at tt
  (harness), and with the stacked regenerate switch of step 2, 4-11 data errors at ss_rlow. A 48-fin
  pair on the landed 32-fin switch gave 39.7 ps at tt with no lift of the DAC node.
- *Step 2, regeneration that starts at the crossing.* A single 32-fin regenerate switch passes 7-13 µA
  on one side and 32-36 µA on the other late in the track phase at ss_rlow (harness), and 50-100 µA 3
  ps before the crossing. As an ideal check (harness, tt), the switch's gate was held 0.05-0.2 V below the
  clock's low level: 37.7-36.9 ps. The buildable form is a stack of two 48-fin switches, with the
  on-resistance of 24 fins: 10-55 µA 3 ps before the crossing. Late in the track phase it still passes
  up to 26-32 µA on one side at ss_rlow, so it does not meet 5 µA. `signoff sim ... dfe_ff`, loads
  once:
  - tap settling 36.95, 39.89, 38.91 and 35.67 ps (tt, ss, ss_rlow, ff), and with loads doubled
    37.50, 40.87, 39.85 and 36.14 ps;
  - no data errors;
  - threshold_readout 9.42, 13.35, 18.94 and 8.28 mV (against 5);
  - sensitivity 26.5 mV at ss and 20.0 at ss_rlow.

  Stacks of 32 and 40 fins gave 36.9 ps at tt and 39.2-40.5 at ss_rlow. Cause: the 3-5 ps of
  regeneration before the crossing is what commits the master there (L2). Started later, the master
  goes on integrating after the crossing, and the readout at the crossing is no longer the decision.
- *Between the steps, a clock kick on the tap's source nodes.* 2 fF from ckp to each tap source node,
  and in proportion to the threshold's and trim's, take the source swing at switch-in from the clock
  rather than the DAC. `signoff sim ... dfe_ff`:
  - tap settling 37.32, 41.41, 46.15 and 35.42 ps;
  - threshold_readout 8.57, 14.55, 19.42 and 7.27 mV;
  - the share at the decision 0.64-0.70 of the static shift, against 0.72-0.83.

  The kick's other edge, at the end of tracking, cuts the tap before the crossing.
- *Step 3, the load halved with the cross pair scaled.* Harness, with the DACs' units doubled in the
  deck. The change: 300 ohm loads, a 1 mA tail, 125 ohm degeneration, and the track, regenerate
  (stacked), tap, threshold and trim devices doubled. With a 96-fin cross pair: 38.44 ps at tt and
  47.03 at ss_rlow, clock to q 14.7 and 19.6 ps, 2.25 and 3.04 mA for the data and error flip-flops
  at tt. With 128 fins: 39.45 and 46.04 ps. A 420 ohm load with an 80-fin cross pair: 45.44 and 46.00
  ps. The load alone at 0.75 and 0.5 times leaves the cross pair too little gm·R: q swings of 43 mV and
  7 data errors at ss_rlow. As in the review's two hand-scaled trials, the faster summing node comes
  with slower regeneration, which raises the value the 90 % point is read against.

  Scaled again with the 96-fin cross pair, currents 1.6 and 2 times with loads and degeneration in
  the inverse ratio, and the DACs' units to match. Only the devices that carry the master's current
  were widened, the cross pair at 80 to 128 fins and a single regenerate switch: 48.1-48.3 ps at tt
  and 47.9-48.4 at ss_rlow (harness). The share, read against its value at the crossing, rises no
  sooner than the landed cell's, since the tap's path still sets it. It then levels at 0.76-0.83,
  because the stronger master regenerates 17-24 % before the crossing.

The steps above ran on the 64-fin cross pair. The runs below ran on the 96-fin one, which was taken
meanwhile and dropped after CI (Offset, untrimmed sigma: attempt 1 taken, then dropped). On it the
row reads 41.50, 44.40, 47.54 and 40.17 ps.

*Where the time goes, with ideal parts (harness, 96-fin cross pair).*
- An ideal DAC (a current source at the probes' DAC nodes, no compliance) gives 41.59 ps at tt and
  46.78 at ss_rlow: the DAC's node is not what holds the tap back.
- An ideal tap gives 35.36 ps at tt. Here the DAC's current is switched straight into the summing
  nodes by fb and the clock, with no devices. So the summing node and the regeneration before the
  crossing take the row's whole budget at tt even with the tap path taken away.
- On the summing node, the cross pair conducts while the master tracks. The regenerate switches leak
  7-36 µA from ckp's low level, and this works as a negative conductance beside the 600 ohm loads. It
  gives the master its gain at the crossing, and so its sensitivity, and it slows the tap's share.
- Every change that cut that conduction sped the share and cost gain or the commit at the crossing.
  Each was run through `signoff sim ... dfe_ff`, 24 data bits a corner; only the first made data
  errors:
  - A 48-fin track pair raises the tail node under the regenerate switch. Tap settling 38.37, 41.89,
    43.10 and 36.31 ps (tt, ss, ss_rlow, ff); threshold_readout 11.50, 6.54, 0.90 and 13.46 mV; 10
    data errors at ff; the tap's reach 181 mV against 201 at tt.
  - The same with the tap, threshold and trim dumps 0.5-0.7 times as wide, so that the tap leaves as
    late as the input: 36.66-38.64 ps at tt with readout 0.14-4.77 mV, and 43.53-46.82 ps at ss_rlow
    with readout 6.80-16.12 mV.
  - A larger clock swing, which lowers ckp's low level:
    - `rx_clkbuf` loads of 170 ohm in place of 136 (0.41 V of swing): 37.76, 40.45, 40.43 and 36.31
      ps; readout +3.71, +5.81, +9.26 and +2.74 mV; sensitivity 2.4, 23.3, 12.5 and 0.29 mV.
    - The same with a 36-fin track pair and dumps 0.85 times as wide: 36.90, 39.42, 37.99 and 35.40
      ps; readout +3.33, +5.93, +10.53 and +2.33 mV; sensitivity 25.1 mV at ss.
    - A 600-fin clock tail (3.0 mA), a 48-fin track pair and dumps 0.6 times as wide: 35.93, 38.58
      and 37.02 ps at tt, ss and ss_rlow; readout 4.16, 7.22 and 14.02 mV; sensitivity 26.3 mV at ss.
  - Faster clock edges at the same swing (600 fins and 110 ohm) changed nothing: 41.34, 44.41 and
    47.62 ps.

On the 64-fin cross pair, the 600-fin clock tail alone gave 36.41, 39.48, 43.56 and 34.88 ps, with
threshold_readout 0.90, 3.36, 10.49 and 0.05 mV and sensitivity 3.4, 31.9, 23.2 and 0.24 mV.

What the four attempts show. The tap has to leave the summing nodes as the input does, and the
master has to start regenerating before the crossing to commit at it (L2). Each change that brought
the tap in sooner (switches above the pair, a kick) or started regeneration later (a stacked switch)
moved `threshold_readout` past 7 mV at some corner or cost data errors. Within those bounds, the
summing node's gain and bandwidth trade against each other through the cross pair's conduction while
tracking. The best settling seen with no data error was 35.9, 38.6 and 37.0 ps at tt, ss and
ss_rlow. It came with about 2.7 times the sensitivity at the slow corners and readouts of 7-14 mV
there. The row needs more transconductance per unit of summing-node capacitance, not a faster node
at the same gm/C. Not tried: a load switched
with the clock (low at the start of tracking, an option the architecture names), and a separate exit
clock for the tap. The flip-flop is as it landed (64-fin cross pair, tap path, regenerate switch
and load), and the clock buffer is unchanged. tap_settling and tap_settling_wire stay in
`signoff/pending` with these figures.

**Threshold readout: where the readout and the decisions part.** Signed, the full tap's readout at its
bisected threshold is -3.7 mV at tt, +0.8 at ss, +7.0 at ss_rlow and -5.9 at ff (`signoff sim
signoff/anolat.toml dfe_ff --corner C --at wire_load=1.0`, seven bisection steps, 24 data bits); a
positive figure is a threshold decided above the one read, so something after the crossing still
raises it. In an experiment deck (not kept; tt, ss_rlow and ff, 11 bisection steps a case) with 0 V
sources in the master's drains, the flip-flop at that threshold and the crossing at its pins, the
input's differential current is 0.79-0.83 of its tracking value at the crossing and falls to half 2.1
ps after it at tt, 2.4 at ss_rlow and 2.0 at ff; the tap pair's is 0.76-0.80 and falls to half at 1.8,
2.6 and 1.7 ps. The tap's hand-off from its ckn switch to its ckp dump moves 0.9 ps from ff to ss_rlow
and the degeneration switch's turn-off 0.7 ps, and the tap pair's current trails its switch by 0.5 ps
while the source node drains. So the tap stays later than the input at ss_rlow and leaves earlier at
ff and tt. Bisected again after a 0 as well as after a 1, the tap's own part is -2.4 mV at tt, +9.3 at
ss_rlow and -4.6 at ff, and the previous decision adds only 0.7-1.9 mV at the tap's level; the 10 mV
of the zero code (`thr_agreement_zero_mv`) is the previous decision, about 4 mV of it from the slave's
input pair coupling into the summing nodes as the slave opens. The row needs the ss_rlow-to-ff spread
(12.9 mV on the bench) brought under about 9 mV with its middle near zero. In the same deck a dump as
large as its switch narrowed the spread to 8.9 mV but moved all three corners down 7-11 mV, and a
96-fin degeneration switch moved the three down 11 mV together.

**Threshold readout, attempt 1: narrower track pair, larger dumps.** Track pair 16 fins (from 24), so
the regenerate switch takes the input's tail sooner, and dumps 1.25 times larger (tap 25, threshold
30, trim 15 fins) to bring the tap out sooner as well. The row is met at every corner: 3.57, 0.82,
3.83 and 4.12 mV (tt, ss, ss_rlow, ff; `signoff sim signoff/anolat.toml dfe_ff --corner C --at
wire_load=1.0`, 24 data bits, data_errors 0). But the tap settles in 46.9, 46.9, 47.7 and 47.3 ps
against 40.8, 44.3, 47.7 and 39.5; its fraction after a toggle falls to 0.72, 0.72, 0.65 and 0.71
(after a repeat 0.72, 0.73, 0.67, 0.71) from 0.81, 0.78, 0.72 and 0.83; the readout at 150 mV falls
from 86 to 73 % at tt; the error master's swing at full threshold is 266, 233, 217 and 285 mV (265,
232, 214 and 285 before) but the data master's with full tap falls to 117 and 91 mV at ss and ss_rlow
(154 and 127 before), and clock to q rises to 18.6 and 16.7 ps there. Dropped.

**Threshold readout, attempt 2: lighter tap switches, a narrower track pair.** Tap switches of 24 fins
(from 32) with the dumps kept at 20, so the hand-off comes nearer the crossing and the tap's source
node is lighter, and a track pair of 20 fins. The row is met at every corner: 3.40, 0.87, 4.15 and
4.71 mV (tt, ss, ss_rlow, ff; the same command, 24 data bits, data_errors 0); settling 41.1, 44.3,
47.5 and 40.0 ps; fraction after a toggle 0.76, 0.75, 0.70 and 0.77 (after a repeat 0.76, 0.76, 0.71,
0.77); the error master's swing at full threshold 268, 237, 221 and 287 mV. But the tap's full-scale
shift on the decisions falls to 184, 176, 162 and 197 mV from 201, 195, 180 and 211, where its reach
is already short, and the readout at 150 mV falls from 86 to 81 % at tt. Dropped.

**Threshold readout, attempt 3: dumps as large as their switches.** Tap dumps of 32 fins, threshold 38
and trim 18, so each hands off at the crossing whatever the clock's edge rate. The tap now leaves
before the input at ff: 3.36 mV at ss_rlow but 12.24 at ff (the same command), where the data master's
swing with full tap falls from 270 to 119 mV and clock to q rises from 11.5 to 19.0 ps. Dropped
without tt and ss.

The best of the three is attempt 1, 4.12 mV at its worst corner, but each attempt that meets the row
costs the tap its settling or its reach (each within 2.2 mA a flip-flop), so the flip-flop stays as it
was and `threshold_readout` stays open.

## Clock path and CML back end

**Weak swings, latches never holding.** The divider and demux outputs reached 0.2-0.25 V and the demux
latches stayed transparent: the data and hold pairs ran at 17-19 uA a fin and could not steer fully on
a partial swing. Fix: pairs at 5-6 uA a fin.

**Tails starved at ss and 0 C.** Tail Vds fell to about 0.10 V with switches stacked at 15-17 uA a
fin. Fix: clock, data and hold devices at 0.8 x the tail's fins; tails at 0.14 V or more.

**Swing short of the load rule.** R = 60k/N gave 0.26-0.27 V in three-high stacks, whose tail runs at
a lower Vds than the replica's. Fix: 67-70k/N for the latches.

**Divider start phase varied with the mismatch seed**, and could start near its metastable point.
Fix: a 10 uA built-in imbalance on one latch node.

**Operating point failed with two seeds.** A weak cross-coupled inverter pair in rx_c2c made a second
bistable after a high-gain converter. Fix: removed; the duty cycle stays within 50-51.4 %.

## TSPC back end

**Retimer paired with the wrong word.** A 10 GHz flop followed by one ck1g25 flop held a bit of the
next word, and sampling the 10 GHz flop on ck1g25, which lags ck by three divider delays, left no hold
at ff. Fix: a flop on ck's rising edge, then one on ck1g25's falling edge and one on its rising edge;
err pairs with q6 of the even deserialiser, word bit 12.

**err one even bit early with every wire load doubled.** Symptom: `backend` at ss and ss_rlow with
`wire_load = 2.0` gave `err_mismatches = 1` of 3 words, the threshold sweep clean and the least set-up
11.07 ps (CI on commit 14e1f3e); again by hand on commit 13767d1 (`signoff sim signoff/anolat.toml
backend --corner ss --at wire_load=2.0`, 234 bits: preamble, 128 of PRBS7, a 90-bit threshold sweep): 1
of 3, least set-up 11.06 ps at the retimer's move flop. Cause, from that run's TSPC waveforms: the move
flop (rising edge of ckd) takes the capture flop's bit half a period after the capture's edge, and the
capture's clock-to-q was 24.6 ps for a zero and 34.4 ps for a one, so a zero came 21 ps before the
move's edge and a one 11 ps. A one pulls the move's master node down through one NMOS; a zero lifts it
through two series one-fin PMOS, which with 0.3 fF of wire a node left it part way at the edge (a hand
run of the retimer alone showed the evaluate device half on and move_y sliding down through the high
phase). Of the 22 zeros after a one, 12 had not reached `held` 90 ps after the edge and the rest came
30-53 ps after it, against 21.8 ps with the loads once (`--corner ss`, same bits); ck1g25's falling
edge, 90 ps after the move's, then picked the stale one, so err carried the previous even bit where a
zero followed a one. The set-up figure read the one's 11 ps and stayed above its 10 ps limit. The
bench's new check (below), applied to that run's waveforms, finds 2 of 6 words wrong. Fix: the move flop
is clocked by two more inverters after ckd (ckm), and its master's series PMOS pair has 2 fins each;
only the retimer's own mismatch draws move, the latches' do not (the slice's netlist expanded before and
after). The bench now compares err on every word of its pattern: while thr = 0 against word bit 12 as
before, in the sweep against the error latch's own decision on that bit, since at ss both sweep words'
bits lay inside the threshold check's guard band or too soon after a code change for the check to know
the answer. `signoff sim signoff/anolat.toml backend --corner C` on commit 3b57abe, each with the loads
once and doubled (same 234 bits): err 0 of 6 words at tt, ss, ss_rlow and ff both ways; least set-up
25.98/25.59 ps (tt, once/doubled), 26.73/26.37 (ss), 27.23/27.09 (ss_rlow), 29.36/26.53 (ff); the move
flop's set-up at ss 35.1/29.1 ps; least hold unchanged, 13.55 ps or more (the error demux); threshold
sweep 0 mismatches. At ff the pick flop's set-up is now the least, 29.4/26.5 ps, since held comes later.

**Capture window off-centre.** With ck straight into the capture flop the passing range of d's change
was -41 to +34 ps, too little set-up for a 25 ps CML clock-to-q at ss. Fix: the capture clock delayed
by two inverters; the range is -25 to +47 ps.

**TSPC output glitches** up to half supply right after a clock edge, the usual race of the output
stage against the middle node. Fix: 2-fin middle-stage devices; glitches below 90 mV.

**No operating point with TSPC stages.** Dynamic nodes float at DC, and the whole slice's operating
point failed at every corner. The lane's decks set ngspice's rshunt, a resistor to ground on every node
(a simulator option, not a circuit element): 1 Gohm converged at tt only, 100 Mohm at four corners but
not with the slow process at 0 C, and 10 Mohm at more, though with gmin stepping switched off it failed
at ff and ss_rlow. A bisection showed the analog blocks and the divider converge without a shunt, and
the deserialisers and the retimer do not. Fix: the lane's operating-point runs keep 10 Mohm and search
with several continuation settings in turn, once for each circuit and set of codes (see the next note
for how the transients start from it).

**The lane timed out in CI.** The first CI run on record stopped the lane with the wire load doubled at
tt after 40 minutes (exit 2 after 4538 s). Cause: each transient deck searched its own operating point
from the .nodeset of an earlier one; from there Newton failed, gmin stepping failed and source stepping
took about three minutes a deck, where the transient itself took seconds (a 0.3 ns pulse deck at tt,
0 C, R x0.85: 184 s with the search, 8.3 s started from the operating point with uic). ngspice's KLU
solver cut the search to about a minute but failed it in this deck, and did not speed the transient.
Fix: the transients start from an operating point found before (.ic on every node, uic), with no shunt,
so dynamic nodes keep their charge as the kit's devices let them. A lane run at tt now takes 13 minutes
on one core (`signoff sim signoff/anolat.toml lane --corner tt`, 176 bits simulated: 0 errors, margin
80.95 mV, against 78.2 mV from the earlier method with its 10 Mohm shunt in the transient).

**No operating point with the backplane at ff.** Searched with the driver and the backplane on the pads,
the operating point failed at ff with every continuation setting (CI, second run: the lane at ff exited
with "Transient op failed"); with the pads open and every code at zero (the back-end bench) it failed
at ff too, and ngspice's last resort, a transient of 10 us in 100 ns steps, ran on for minutes. Seeded
from a slice's operating point the search went no faster when the seed was a transient's state or the
point at other codes (the cal = 1 point from the cal = 0 one took 530 s at ff). A settling transient
from zero in place of the operating point was tried and dropped: after 1 ns the bias's error amplifier,
whose 1 pF pole sits at a high-impedance node, still held vbn at 0.45-0.48 V against 0.333 V at DC.
Cause: at 10 Mohm the dynamic nodes barely load the matrix, and a search from zero wanders. Fix: the
search follows the shunt from 10 kohm, where it converges in 3-6 s, through 20 k, 50 k, 100 k and 1 M
to 10 Mohm, each step seeded with the last (about 45 s in all at tt and at ff with every code at zero;
the 100 kohm step passes a bistable node's fold by source stepping). At tt, CTLE code 7, its analog
nodes (bias, TIA, CTLE, DACs, pads) match the plain search's within 3 uV; the odd half's latches and
deserialiser rest in the other of their states, both DC solutions with the clock still. The circuit with driver and backplane is then solved from every node of the
slice's point, with both ends of the line at their pad's voltage, since the coupling capacitors and the
line's shunt branches carry no DC current: 0.8 s at ff. Starting from .ic with uic, a T line takes its
own initial state, zero unless given, which held a pad at half its voltage for the line's 1 ns; the
backplane now takes each side's DC voltage for it (Xline's vp and vn).

**Trim search on the new start.** The trim search at tt now ends at codes -4 and -13 where it ended at
-10 to -12 and -11 with the shunt in every transient. Runs of 1.2 ns at both trims -16, -12, -8 and -4,
started from the slice's operating point at cal = 0 and again at cal = 1, and runs at -12 and -4 from
their own operating points, decide alike in 0.25-0.45 ns (the search's window) and in 0.6-1.2 ns, so
the search's short runs, which start from the point at cal = 1 and trim 0, are settled; the earlier
codes carried the shunt's leakage.

**DAC outputs float at a zero code.** With every unit dumped to vdd, a DAC's outputs and the
flip-flop's steering nets behind them had no DC path. Fix: a one-fin bleed on each output, equal on
both sides; the data flip-flop's unused threshold inputs share its trim nets instead of being left
open. This did not cure the operating point above.

**Time-step failures above 1-2 ps.** A 2 ps maximum step aborted the TSPC bench at ff ("timestep too
small"); the lane runs at 2 ps and its decks are checked for that message.

## Benches

**A short line's operating point seeded from the main line's took longer.** With the planted TIA fault
at ff the short lines' operating points at cal = 1 (CTLE code 0) fell to source stepping, about 200 s
each. Seeding each from the main line's point at the last shunt failed into ngspice's transient
operating point and then the ladder, 666 s in all (`python3 bench/slice_model.py --corner ff` on a
patched copy of the tree). Fix: none kept; the ladder from 3 kohm stands.

**The sweep of cal restarts from no solution.** The slow part of that case is not the operating point but
the DC sweep of cal after it: its first point is found afresh, source stepping fails there with gmin
stepping off, and ngspice falls back to its transient operating point (about 220 s) before the deck is
run again with gmin stepping on (40 s). Replacing each sweep with two operating points (`alter vcal`,
then `op`) took the faulted deck to 26 s and gave the latch input within 1e-8 V of the sweep at ss, but
at tt on the good slice the operating point at cal = 0 fell into the same fallback (ngspice by hand on
CI's decks of commit e6db793). Fix: none kept; the sweep stands, and CI's time is in `runs/ci.md`.

**The lane's error check matched node names.** The first log check flagged any line containing
"error", and the operating-point listing of the error flip-flop (`xerror.sump`) failed a good run.
Fix: only lines that start with "Error", or name a time-step failure or an abort, fail a run.

**Hand-run seeds ignored.** A second `.option seed` after the corner's include does not take effect
in ngspice 45. Fix: write the seed into the header itself.

**`compose ... 0 -2 -4` reads as a subtraction** in an ngspice control script. Fix: compose positive
values and offset them.

**Lost vectors and quoted names.** In ngspice control scripts `echo "boost_code$code""_db"` prints
the quotes, and vectors of an earlier analysis are gone after the next one. Fix: `$code$suffix` with
`set suffix = "_db"`, and values kept as strings with `set x = "$&vec"`.

**Two runs of one bench clobber each other.** `signoff sim` empties a bench's run folder at start,
so two runs of the same bench at once overwrite each other. Fix: run them one after another.

**The flip-flop bench kept failed measurements as figures (design review L5).** A data flip-flop
stuck at one level gave no q transition, so clock to q read 0 and tap settling about -4 ps, which
passed its row; a missing clock crossing left its initial -1, and a failed half-width search gave a
45 ps aperture. Fix: the deck only writes waveforms, and bench/flipflop.py measures them and raises
where it finds no crossing, transition, bracket or rise to 90 %, with known-answer tests in make unit.

**The code sweep restarted the operating point at every code.** A DC sweep of the input nested in a
sweep of the code, and then one sweep walking the codes, each rebuilt the operating point at every
code (about 300 iterations, 20 to 100 s a corner): Newton failed where a DAC bit jumped, and where
controlled sources read other controlled sources that jumped. Fix: the codes in Gray order, the one
bit that changes moved over 16 points, and every controlled source a table of the sweep variable
alone: two rebuilds and 12 s at tt.

**A divider on every bisection clock made each operating point slow.** With an rx_div2 on each of
nine clock buffers, every bisection run's operating point failed gmin stepping and took source
stepping, 55 s a run. Fix: 80 fins of gate a side stand in for the divider's clock load; the pins
cross within 0.1 ps of a real divider's at tt.

**Bisection runs started from a .nodeset state.** Starting each run regenerating, from an operating
point held by .nodeset, would have saved the set bit, but three latches of 18 came up in the other
state. Dropped.

**Near-threshold decisions read differently by the deck and the module.** The module first counted a
decision only where q exceeded half its swing, and read the full-swing test at the interpolated
crossings; at ss a latch 0.2 mV from its threshold was still resolving at the end of the run and its
bracket ended 5 to 10 mV wide. Fix: both take the sign of q at the end of the run, and both read the
full-swing test on the last sample before each crossing.

**A pending row with nothing under it.** Once the lane ran at every corner, CI on commit 286506d
failed only on `anolat:spec:eye_width`: a stretch row that is not measured does not fail, so its row in
`signoff/pending` had nothing under it, which signoff counts as a failure. Fix: the row went; the
`model` key says the stretch row waits for the model.

**The front end's delay read from the pad's sign.** Lining the latch input's sign up with the pad's put
the front end's delay at 2 ps on a dense time grid and at 31 ps when sampled at the bit centres (lane
at tt, on commit 48c9136). After 16 dB of loss 4.5 % of bits have the wrong sign at the pad's centres,
and the CTLE's peaking moves the latch input's crossings earlier, so one waveform's sign marks nothing
of the other's bit centres. Fix: the delay runs to the centre of the latch input's eye against the bits
sent, 8 ps at tt.

**Cutting the flip-flop deck's run time: what failed.** Measured on `signoff sim signoff/anolat.toml
dfe_ff` at tt and ss_rlow against the deck of commit 48c9136, holding each figure to one bisection step,
0.5 ps or 1 %; the deck went from 157 to 74-82 s a run.
- Stage 3 at 2 ps steps moved tap settling by 0.69 ps and the readout by 1 %: with the default charge
  tolerance the step size alone sets the accuracy. Kept at 1.5 ps. Error-controlled steps (charge
  tolerance 1e-16 or 1e-17, longer maximum step) took more points for the same accuracy and moved the
  aperture width by 1.1 ps; dropped. 1.5 ps steps in the bisection moved aperture thresholds by up to
  2.5 mV, since its 2 ps pulses need 1 ps steps; kept at 1 ps.
- A B source's table carries on along its last slope, so the set offsets ran away and stage 3 stopped
  at 879 ps. Fix: each table ends on a flat pair at 1 s.
- The clock as a B-source table first took 1771 iterations at its operating point and changed the
  count of tap launches, since the table was periodic before the first edge (mid-edge at t = 0); in the
  DC sweep a clock gated to its first edge took 46 000 iterations and garbled the thresholds. Fix: the
  clock starts at its first edge, and the DC sweep holds it with DC sources behind the same 50 ohm.
- `option noopiter` given as a control command lapsed at each stage's reset (about 35 iterations more
  a bisection run). Fix: a netlist card.
- Sharing the set phase of the bisection runs through `snsave`/`snload` left thresholds one step off at
  tt and flipped decisions at ss_rlow, for no cause found. Dropped.
- Fewer DC ramp points (8, 9 or 11 of 16) took up to 6000 iterations instead of 3684, and reltol 5e-3
  moved DC thresholds by 2.3 mV. Both dropped.

## Model

**Every precursor at -0.6 mV.** The first model run at tt put h-4 to h-2 at -0.6 mV at CTLE code 7 and
-1.0 mV at code 0, and the peak-distortion sum over 60 cursors took about 36 mV of it. The inverse FFT's
DC point is the real part of the 100 MHz response, and the backplane's 1 ns delay turns that response by
36 degrees there, so the DC point is low and a constant lies over the whole record. Fix: the model
subtracts the pulse's level before it arrives (12 to 4 UI ahead of the peak); the lane's first cut,
which only compares codes, keeps its pulse as it was.

**Two trim searches, two answers.** At tt the lane's search put the data latch's balance between trim
-5 and -4, and a bisection inside one stopped transient put it between -1 and 0. Probing with the latch
held first at one and then at zero showed why: each latch remembers its last decision. With the data
latch held at one it kept deciding one up to trim +6 (at CTLE code 8), held at zero it kept zero down to
-16, a band of 41 mV at the latch input; the error latch's band was 18-22 mV. A search's answer then
depends on the state it arrives in. Fix: the model finds both edges, each probe holding the latch at its
state with the trim at its far end for one clock edge, and takes the middle as the offset; the band is
printed as `memory_d_mv` and `memory_e_mv`. The memory itself stays open: it acts on the data latch like
an extra 20 mV of h1, which the slice file cannot carry.

**Gmin stepping at the fold.** The slice's operating point by continuation took 125 s at tt, 55 s of it
in the 100 kohm step, where gmin stepping fails before source stepping passes the back end's fold.
Fix: the model's search tries source stepping first and takes the shunt from 10 kohm to 1 Mohm and
10 Mohm in two steps: 16-19 s at tt and ff, with the same latch input differential to 0.1 uV.

**A second operating point for cal = 0.** Seeded with the cal = 1 point, the slice's operating point at
cal = 0 took 13 s at one corner and 55 s at another, and a transient that switched cal drifted 0.3 mV
over 1 ns after its first 150 ps. Fix: a DC sweep of cal from vdd to 0 from the cal = 1 point, in the
same run: 2 s, and its last point equals the searched cal = 0 point within 0.1 uV.

**`.noise` without an AC source.** With the calibration source as the noise input, ngspice warned
"Noise input source vcal has no AC value" and the noise run stopped with "Too many iterations without
convergence". Fix: the driver's pattern source, which carries the AC value, is the noise input.

**The threshold sweep could not cross h0 at full swing.** With the driver at full swing straight on the
pads and CTLE code 0, the latch input in `backend` settles at 226-302 mV over the corners, past the
threshold DAC's 195-241 mV, so no code could make err flip on a settled one. Fix: the sweep drives a
fifth of the swing, where the input settles at 71-137 mV, about the lane's h0.

**Latch input read on its slopes.** At a clock delay of zero the sampling edges fell 7-12 ps before the
latch input's zero crossings (tt), so the input at the crossing moved by up to 10 mV/ps and read up to
40 mV away from its value 5 ps earlier, where the aperture is centred. Fix: the back end's clock comes
10 ps earlier, which puts the aperture mid-eye, and each bit's guard band adds the input's move across
the aperture that `dfe_ff` measures.

**Few decisions where the threshold matters.** With PRBS7 in the sweep, of about 30 decisions compared
only 2 had a positive input below the threshold at tt and 3 an input above it at ss_rlow; zeros decide
nothing about the threshold. Fix: a
sweep pattern of mostly ones (1101110111 at each code), which gives 8-16 a side.

**No bit below the threshold at 0 C.** At the crossings with 0 C (`make crossed` on commit d1381c9:
slow_cold, slow_cold_rlow, fast_slow_rc) the back end's sweep at 0.45 of the swing put the latch input
at 127-208 mV, against the threshold DAC's 170-208 mV at full scale, so no compared bit fell below the
threshold beyond the guard band (0 a side against 4), and slow_cold_rlow compared only 22 bits. The
front end has more gain at 0 C. Fix: the sweep runs its three highest codes again at 0.25 of the swing:
8 a side at slow_cold and 16 at tt (`signoff sim signoff/anolat.toml backend`, `--corner ss --at temp=0`
and `--corner tt`).

**The model's margin on the lane's bits (open at ss and ss_rlow).** Four attempts, each a lane run
(176 bits simulated, 157 decisions compared):
1. The linear model on the small-signal pulse put the worst bit at 188 mV at tt against the transistors'
   69.5 mV (170 %): the front end compressed long runs, and the master's readout compressed large
   inputs as well. The TIA's gain came down (Front end, above).
2. After that, and with the flip-flop's repair, the linear model read 109.5 mV against 75.9 mV at tt
   (44 %). The latch input itself followed the model within 13 mV rms (slope 0.92), but the master read
   a held 150 mV as 130 mV after a decision of the same sign and 119 mV after one of the other sign, and
   the worst bits by the readout were runs with a large input. Fix: the flip-flop bench reads the master
   against held levels of 25-250 mV after either sign, and the lane's model margin takes the latch input
   through that table.
3. With the table: 15.5 % at tt and 1.4 % at ff, but 24.6 % at ss and 22.1 % at ss_rlow (`make lane
   CORNER=...`). At ss_rlow the worst bits are ones after ones at 86-94 mV: the transistors read
   43-47 mV, the table and the tap's share give 50-53 mV on the latch's own waveform, and the model's
   cursors add 4-5 % more. The table is taken with the tap at zero and the level held for two bits, so
   it leaves out how the tap's current and a moving input share the compressed pair at the slow
   corners. The row stands in `signoff/pending` with these figures. In CI's run on commit 6cb3dda the
   same code gave 12.2 % at tt, 24.6 % at ss, 22.1 % at ss_rlow and 1.4 % at ff.
4. The tap's share after a repeat (design review M3). The review took the gap at the slow corners
   for the tap's share after a toggle (0.73-0.83), applied to ones after ones, whose tap pair's gates do
   not move. The flip-flop bench now reads the share at the next crossing after the launches where the
   data's q toggles (7) and where it repeats its previous decision (5, after both signs): 0.815 and 0.816
   at tt, 0.782 and 0.796 at ss, 0.715 and 0.731 at ss_rlow, 0.831 and 0.830 at ff (`signoff sim
   signoff/anolat.toml dfe_ff --corner C`). The tap's current flows only while the master tracks, so it
   settles again in every track phase whether its gates moved or not: the two shares differ by 2 % at
   most, about 1 mV at the trained tap, not the 6-9 mV of (1 - f) tap. The model now takes each bit's
   share and the budget the worse (the data latch's band entered the budget as h1 of memory_d/2 in
   these runs, and was taken out again: "The band in mission", below); the lane's model margin leaves
   that band out, because the readout table carries the latch's memory as
   the readout sees it (half the gap between its two readings is 5-9 mV over the corners against
   memory_d/2 of 7-15 mV). `signoff sim signoff/anolat.toml lane --corner C -j 2` on the slice file of
   version 2, where the LMS trains the tap on the error latch's memory too (tap codes 10, 11, 6 and 5 at
   tt, ss, ss_rlow and ff, against 7, 7, 4 and 3 in CI's run on commit 14e1f3e): model_error_pct 14.2 %
   at tt, 43.4 % at ss, 41.0 % at ss_rlow and 21.4 % at ff; on the bits after a toggle 20.1, 36.7, 44.0
   and 24.2 %, after a repeat 13.7, 43.4, 41.0 and 16.0 %. At ss the model's worst bit is 48.7 mV
   against the transistors' 33.9 mV; the transistors' worst bit, a one after ones at 138 mV by the
   cursors, reads 33.9 mV against the model's 56.0 mV. Split on that bit: the latch input through the
   model's aperture is 123.6 mV (over the lane's bits it follows the cursors with a slope of 0.90 at ss,
   0.93 at tt, 0.96 at ss_rlow and ff), which takes 14 mV of the 22; the lane's own latch input through
   the table, less the trimmed offset and the tap's share, reads 41.8 mV, 8 mV above the transistors.
   Over the bits, that reading less the transistors' is 7.1 mV on average after a decision of the same
   sign and 9.6 after one of the other sign at ss (8.4 and 5.7 at tt, 4.1 and 3.1 at ss_rlow): a master
   that reads the lane's input below the table whatever the previous decision. At ff it is +5.7 and
   -6.3 mV: there the lane acts as if the tap and the memory together fed back 6 mV more than the probes
   and the table give. Open: the front end's compression of large inputs, which the cursors from the
   small-signal pulse leave out, the master's readout at the slow corners, and the feedback at ff.
   The larger tap also takes the transistors' margin from 67.6 to 53.8 mV at tt, 54.4 to 33.9 at ss,
   40.0 to 25.7 at ss_rlow and 63.6 to 50.7 at ff (CI on commit 14e1f3e against these runs); where the
   LMS stayed at code 7 (ss at 0 C with R x0.85) the margin is as before, 40.7 mV.

**The band in mission.** The slice file of version 2 first had each latch hold its last decision over
its band (measured with the input shorted) on every bit, in mission too. The LMS adapts the tap on the
error latch, whose own last decision follows the data on the bits it is filtered to, so it trained the
tap to cover h1 and half the error latch's band: codes 10, 11, 6 and 5 at tt, ss, ss_rlow and ff against
7, 7, 4 and 3, and the transistors on those codes lost 13.8, 20.5, 14.3 and 12.9 mV of margin (25.7 mV
left at ss_rlow against the row's 25; the lane runs of the attempt above). In mission the master's
input swings far past the band every bit, and the flip-flop bench's readout after a decision of either
sign shows half the band or less. Fix: in the logic's slice model the bands act only while cal = 1,
where they were measured and where the trim search needs them, and the budget and the estimates carry
no band; the readout table carries what the latch keeps of its last decision for the comparison with
the lane. What the real error latch's memory does to a sign-sign LMS on silicon is not simulated here.

**The short line's choice sat on the threshold's reach.** On the line at half its length the model
chose CTLE code 5 at tt with h0 212.1 mV against the threshold DAC's 212.4 (code 6 at ff, 223.0 against
223.0): the choice ranks codes within reach first and the largest margin next, and a phase a little off
the pulse's peak lowers h0 to just within reach. The logic's threshold then ends at +31 or one below, and
the gain step is taken or not by chance. Fix: the code and phase are chosen on the largest margin at full
gain, and where that leaves h0 beyond reach they are chosen on the stepped-down gain, which the logic
will then take (hand runs of the model's line choice at the four corners).

**The bench read the slice's latch input low.** At tt the flip-flop deck's moving-input stage, at the
bench's input common mode, read the lane's own latch input 8-11 mV below the lane's master. Replaying
the lane's latch input into a bench flip-flop read it 9.0 mV low at 550 mV of common mode and 4.6 mV low
at the slice's 539 mV. The slice's latch input sits below the bench's common mode (509 against 515 mV
at ss, 567 against 620 at ff), and the master reads about 4 mV more there at tt. Fix: the lane runs
the moving-input stage at the slice's latch-input common mode from the model's operating point at cal
= 1; on the replayed input the table then agrees with the bench flip-flop within -1.0 and +0.7 mV on
average (`python3 bench/lane.py --corner tt`).

**The moving readout was keyed on the source.** Behind 100 ohm the flip-flop's input lags its source
and takes the master's kickback, about 2.7 mV against the bit after a decision of the other sign at
tt. Fix: the stage writes the flip-flop's own input, and the table is read there, as the lane reads
its latch input.

**The large-signal pulse was compared at the wrong gain.** The first lane run at tt compared the
front end's transient pulse at gain 1 (h0 62.6 mV) while the mission gain was 0: the loop over both
gains reused the variable that held the choice's gain. Fix: the mission gain has a name of its own.

## Offset

**Thresholds that moved with the probe before.** Bisecting each edge with every probe following the
latch's own last probe, the edge after a one of one error latch read 0.2, -6.1 and -10.4 mV in three
repeats at tt, and edges of other latches moved by up to 3 mV between time steps of 1, 2 and 4 ps.
Cause: the memory of the last decision depends on how far that decision regenerated. Held at one by
+40 mV and then stepped to a level, that latch's first decision went to zero at -11 mV; at -7 mV it
went on deciding one for six cycles while its master, read 20 ps after each crossing, fell from 214 to
98 mV; at -6 mV it held at 212 mV. A probe after a marginal probe inherits a weaker memory. Fix: every
probe follows one decision at a hold level 30 mV beyond both brackets. Repeated bisections then gave
the same edges, and with time steps of 1, 2, 3 and 4 ps the four thresholds agreed within 0.3 mV
(hand runs of two units at tt with sigvt 25 mV on commit 48c9136, decks not kept).

**The trim DAC takes two decisions to settle.** With a latch held at one and its code stepped by
eight, the master at the next crossing moved by 40-96 % of its final change and at the second by all
but 0.1 mV (the same hand runs), and a search with one decision an update overshot each edge by a
code or two. Cause: the DAC's output node slews on the DAC's own few µA. Fix: each update of the
search leaves out the first decision after a step, as the RTL leaves out HOLD_WORDS words.

**Error latches whose searches never repeated.** With both latches of every unit searching at once,
10 of the 20 error latches' searches did not fall into a period, while all 20 data latches' did from
their first turn (the bench's first run at tt, sigvt 25 mV, every update simulated). Cause: the
error flip-flop's fb is the data flip-flop's q, and even at tap code 0 the tap pair steers its
bleed currents: the error latch's edges moved by 0.3-0.9 mV between fb = 1 and fb = 0 (two latches
at tt). Fix: an error latch starts its search only once its data latch has finished and holds still
at its code, as in the slice, where the sequencer trims the data latch first. Its untrimmed and
full-scale thresholds are still taken while the data latch works.

**Untrimmed sigma 8.1 mV with the first guess of sigvt.** With sigvt = 25 mV the untrimmed
thresholds of the 40 latches had 8.14 mV of sigma at tt (`python3 bench/offset.py --corner tt` with
the code of commit 9b4377a), against the specification's 11 mV. Fix: sigvt = 34 mV in every block
(commit ada2b50); the same draws then gave 11.03 mV.

**The logic's search ends on an edge of the latch's memory, not at its threshold.** Each latch
holds either decision over a band about its threshold, 14.8-35.8 mV wide and 25.4 mV on average
(`signoff sim signoff/anolat.toml offset --corner tt` with sigvt 34 mV, 40 latches). With zero input
the bang-bang search carries the code across the band and back: its eight reversals took 39-127
updates, and four error latches reached LIMIT (127 updates) and would raise their time-out flag.
The eighth reversal leaves the code one step inside the edge it turned at, so the threshold at the
reached code is about half the band: 2.5 to 17.3 mV from zero, 9.4 mV of sigma, worst 17.25 mV
against the row's 10 mV. Which edge it is depends on the state the latch begins in: with sigvt 25 mV
two data latches ended at codes -1 and 5, and 3 and -3, in two runs whose searches began after
different probes. Fix: the logic's new search (rtl/trim_search.sv) sets the latch's state with the
trim at a far end before every probe, bisects both edges of the band and ends midway between them.
Outcome, with the bench running that search step for step on the transistors (40 latches a corner,
`signoff sim signoff/anolat.toml offset --corner C` on commit 2c84ec1): the worst trimmed threshold
is 6.89, 7.59, 5.19 and 6.68 mV at tt, ss, ss_rlow and ff, its sigma 2.0-2.6 mV, and no search
stops at a far end. What is left comes from latches with wide bands, such as d3 at ss (48.4 mV of
band, 7.59 mV at code 2): the two edges the search finds lie about 25 codes apart, and their middle
in codes need not be where the threshold crosses zero: a data latch's band is narrower at other
codes than at 0, and the trim's steps are not all alike across that span.

**Trim reach short on the error latches.** In the same first run the full-scale shift at +31 and
-31 was 44.8-77.3 mV on the data latches but 36.8-60.5 mV on the error latches, least 36.75 mV
against the 40 mV row (39.88 mV with sigvt 25 mV). Cause: the data latch's threshold inputs share
its trim nets, so its trim current reaches the summing node through both steering paths, and the
error latch's through the trim path alone, whose 9-fin switch and 6-fin dump left the trim DAC's
output at 0.19-0.24 V at full scale (0.29-0.39 V on the data latch's). At +31 and -31 one error
latch's DAC delivered 85.9 and 88.6 µA against its data latch's 100.7 and 101.5 µA (one slice at
tt, the bench's deck with the current read in series with each DAC output), and a DAC without
mismatch gives 76.1 µA at 0.2 V against 81.3 µA at 0.35 V at tt (59.5 against 65.3 µA at ss). The
DAC's 1-fin units add a spread of their own: fifteen DACs drawn at tt (3 to 8 lower fins, output at
0.2-0.35 V) gave 45-87 µA at full scale.
Three attempts, each on the same 4 slices at tt (their untrimmed and full-scale thresholds, a hand
run of the bench under development, decks not kept):
1. The trim path's switch and dump at twice their fins (Nmps/Nmns 18, Nmpd/Nmnd 12): the error
   latches' full-scale shifts rose by 5-18 % (10 % on average) and the data latches' by 2-7 %; the
   error latch's DAC output sat at 0.24 V while tracking, 0.30 V while regenerating.
2. As 1, with the trim's pass device at twice its fins as well (Nmpt/Nmnt 14): the DAC output rose
   to 0.27 V while tracking, but the shifts were no larger than with 1, so the pass device was left
   as it was (it also loads the summing node).
3. As 1, with the error latch's trim DAC at 8 lower fins a unit instead of 3 (xdac_trime in rx_slice,
   about 10 % more current at the same output): the error latches rose by 15-29 % (22 % on average),
   the data latches by 2-6 %. Kept (commit 8b5febd). With the bench at every corner the least
   full-scale end is 43.79, 44.33, 43.80 and 43.05 mV at tt, ss, ss_rlow and ff on the error latches
   and 47.97, 55.57, 60.54 and 45.13 mV on the data latches. Each flip-flop puts 18 more gate fins on ckn and 12 on
   ckp (about 6 % more), so the flip-flop, model and lane benches need running again.

**The bench cost sixteen times its budget.** The run at tt took 2970 s of one core against the
plan's 3 minutes: 271 clock cycles of the 40 latches at 11 s a cycle. Each latch needed about 100
decisions for its four thresholds and two for each update of its search it simulated; the error
latches waited 54-82 cycles for their data latches. Fix: the new search has 27 steps of two
decisions (one where the code stays); the latches run as 20 slices in five decks of four, one
ngspice each, started together; the tap and threshold DACs at code 0 are their bleeds and off
switches only; the full-scale and trimmed thresholds are bracketed about a prediction (the
untrimmed edges moved by the trim's nominal gain, then by the measured shift) with the edge after a
zero a memory's width above the edge after a one; the first decision after each new code is left
out. A deck now takes 202-222 cycles at tt: 68 for the untrimmed and full-scale thresholds of both
latches, 53 for the data latch's search, 14 for its trimmed threshold, 53 for the error latch's
search and 14 for its trimmed threshold, the rest where a bracket missed. Outcome: 1059, 999, 898
and 1030 s of ngspice CPU time at tt, ss, ss_rlow and ff (227, 228, 193 and 222 s wall on five
cores, with other sessions on the machine), against 8 minutes. Not met, and no further cut leaves
the rows' figures as they are: a slice-cycle costs 0.25 s at the time step that agrees with 1 ps
(next note), the two searches must run one after the other (the one after next), and the data
latch's own four thresholds and search fill the rest; a 3 ps step would save a fifth of the time
and moved full-scale shifts by up to 2.6 mV, a 4 ps step a third and moved the band by up to 6 mV.

**The 4 ps step did not agree with 1 ps.** Before the bench's first run at every corner, the untrimmed
and full-scale thresholds of 8 latches at tt (a hand run of 4 slices, the same draws each time, the
lane's trapezoid clock) were taken at 4 and at 1 ps. The untrimmed thresholds agreed within 0.9 mV,
but the full-scale shifts differed by up to 2.75 mV (0.5 mV on average) and the band by up to 3.7 mV;
at 2 ps they agreed within 1.5 mV. The same latch measured twice in one run, after different probes,
moves by up to 1 mV. Cause: the trapezoid's four corners a cycle are breakpoints, where ngspice starts
its step again from a tenth of the distance to the next, so the 4 ps trapezoid already cost 27 time
points a cycle, and 4 ps between them was too coarse. Fix: the clock is the trapezoid's
fundamental alone, a 20 GHz sine of 1.053 times its 0.3 V a side (10.2 ps 20-80 % edges), behind the
same 50 ohm, at a 2 ps step. Against the trapezoid at 1 ps it agrees within 1.12 mV (untrimmed),
0.75 mV (+31) and 1.12 mV (-31); against the sine at 1 ps within 1 mV (-31) and 0.5 mV (+31), with
the untrimmed edges the same; and it costs as much as the trapezoid at 4 ps (96 against 92 s of CPU
for 92 and 94 cycles of the 4 slices, run side by side). The sine at 4 ps (60 s) set
the full-scale shifts 1.3 mV low on average and the band up to 6 mV off.

**Five decks that would have drawn the same latches.** ngspice keeps the first `.option seed` it
reads, and the corner's header sets one, so decks with equal circuits would all have drawn the same
mismatch (a check on a two-resistor deck before the first parallel run). Fix: each deck gives its own
seed, 1000 times the header's plus the deck's number, ahead of the header.

**A hold that did not hold at the first cycle.** With the sine clock the first decision after the
operating point came out zero with 142 mV at the input, and the bench stopped there. Fix: two cycles
at zero input and code 0 before the first hold.

**An error latch's edges moved with its data latch.** With the data latch bisecting its own trimmed
threshold alongside, the error latches' bands were up to 4.5 mV narrower and their thresholds up to
1.3 mV off from those with the data latch holding still (4 slices at tt, e13 at its code 9: 6.96 mV
against 5.71 mV, band 31.9 against 36.4 mV). Cause: the error flip-flop's fb is the data flip-flop's
q, and both share a clock buffer. Fix: the data latch measures its trimmed threshold before the error
latch searches, and the error latch searches and measures its trimmed threshold with the data latch
parked at its code with zero input, as the sequencer has it. The untrimmed and full-scale thresholds
of both latches are still taken side by side.

**Brackets that missed the edge after a zero.** At +31 the data latches' bands were a fifth to a
quarter narrower than at code 0 (11.6 mV on d3 at tt), the error latches' within 5 mV, so a bracket
of 6 mV either side of the untrimmed band missed on 5 of the 20 data latches, each miss costing five
more probes (78-94 cycles for the thresholds instead of 68 at tt). Fix: at +31 the band is taken to lie between 0.7 and
1 times the untrimmed one, give or take 4 mV; at -31 and at the trimmed code it comes from +31.

**Untrimmed sigma above 13 mV at the slow corners (open).** The untrimmed thresholds' sigma over the
40 latches is 11.83, 13.86, 16.04 and 11.73 mV at tt, ss, ss_rlow and ff (the bench at every corner
on commit 2c84ec1), the data latches' 13.27, 15.89, 18.41 and 13.11 mV and the error latches'
9.79, 11.44, 13.47 and 9.62 mV, against the row's 9-13 mV. sigvt was set on the tt run alone. With
each slice a deck of its own, whose draws differ, it is 12.54, 14.59, 16.93 and 12.49 mV (the data
latches' 12.29, 14.82, 17.53 and 11.98, the error latches' 13.10, 14.74, 16.76 and 13.26;
`signoff sim signoff/anolat.toml offset --corner C` on commit d203f2c, 40 latches): the slow corners
still spread the latches more, but the difference between the kinds seen on 2c84ec1 is not there
with these draws. The row stands in `signoff/pending`.

**The bench cost twice its budget.** On commit 2c84ec1 a corner took 898-1059 s of ngspice CPU
against 480, in five decks of four slices of 202-222 cycles: the error latches waited from cycle 68
until their data latches had searched and taken their trimmed thresholds, about 67 cycles, a deck of
four cost more a slice than one (20 cycles at tt, hand runs: about 0.2 s a slice-cycle alone, 0.29
in a deck of four), and each step of the search to a far end took two decisions. Fixes, each a hand
run at tt unless named: each slice a deck of its own, five run at once (the programme of 2c84ec1 in
such decks, with the next two changes, took 666 s at tt for 4182 slice-cycles); the trim DACs
without their bit inverters, the bench setting each complement with its bit (24 of a slice's 203
devices, a sixth to a fifth of its CPU time: one slice for 30 cycles, run side by side with and
without); the five off steering switches of each DAC at code 0 as one device of their fins; both
latches of a slice at once, with the error latch's fb driven by its parked data latch's q (the next
three notes); a step to a far end one decision once the latch takes its state there, a second only
where it does not, so that a stop is read from the settled DAC (39 decisions a search instead of 53;
the data latches' codes were the same on 19 of 20 latches as with the bench of 2c84ec1 on the same
draws); the bracket of the untrimmed edge after a zero 64 mV wide instead of 48, which bisects in
the same six probes (bands reached 53.6 mV at tt, and 6 of 40 latches missed the 48 mV bracket at 16
cycles each); the trimmed threshold's bracket from the search's edges (the last note). Outcome on
commit d203f2c (`signoff sim signoff/anolat.toml offset --corner C`, 40 latches): 122-143 cycles a
deck; 291, 396, 338 and 334 s of ngspice CPU at tt, ss, ss_rlow and ff, 69, 90, 79 and 81 s wall,
with other workers' jobs keeping the load average near 15 on the 8 cores; at tt the bench took 380
and 367 s on commits dcfa4a6 and b124a50 with the load near 29 and 20. Worst trimmed threshold
8.56, 8.38, 3.81 and 7.87 mV, no search at an end stop.

**An error latch's threshold moves with its data latch's state.** With the error latch's fb held at
the levels of its data latch's q at one and then at zero (the means, mirrored), e16's untrimmed
threshold was 5.81 and -0.19 mV, e1's -6.19 and -4.19 mV (tt, tap at code 0); the note above on
searches that never repeated saw 0.3-0.9 mV on two latches. The sequential bench of 2c84ec1 took the
error latch's untrimmed and full-scale thresholds while its fb followed the data latch's bisection,
and its search with the data latch parked in the state its own trimmed threshold's last probe left,
where the sequencer leaves it in the state its search's last probe left. Fix: the data latch searches
first, then stays at its code with zero input until its master stops moving; the deck reads its q
over the last cycle, and the error latch's search and trimmed threshold are taken with its fb driven
by that q. Its untrimmed and full-scale thresholds are taken with its fb driven by its data latch's q
held at one (158 mV of input), and the data latch goes on with its own thresholds meanwhile.

**A parked q as a level moved the error latches' searches.** With the fb held at the means of the
parked q behind the slave's 750 ohm, the error latches' edges agreed within 1 mV with those of a
reference whose fb was wired to its parked data latch, but the search ended a code or two away on 4
of 18 latches (e15 at code 4 against 2, its upper edge at code 11 against 6, trimmed 10.25 against
2.38 mV). Cause: a q parked with zero input ripples at the clock, 51-123 mV peak to peak on two
latches at tt, and the search's decisions at zero input are more sensitive than bisected edges. Its
data latch's activity and the error latch's wait before its search were ruled out: with the data
latch parked throughout, and with 40 cycles at -31 before the search, the same four codes came out.
Fix: the fb is driven with the mean and the first four harmonics of the clock, sine sources in
series with no breakpoints, which leave 1-1.5 mV rms of the ripple; with 750 ohm or none behind
them three of the four ended as the reference did (e15 at 2.39 mV against 2.38) and e12 a code away,
its lower edge one code off.

**The check at tt.** The bench of commit d203f2c against a reference in which the error latch's fb is
wired to its data latch's q and the data latch, held at one while the error latch takes its
untrimmed and full-scale thresholds, then searches and stays parked (a patched copy run by hand, the
same 40 draws, not kept): 18 of the 20 data latches parked in the same state (the reference's
searched later), and of those 18 error latches 17 reached the same code (e12: -3 against -4); the
untrimmed thresholds agreed within 0.5 mV, the full-scale within 1.02 mV, the trimmed at the same
code within 0.6 mV, and 151 of the 154 edges within 1 mV (the largest 1.8 mV). Against the
sequential bench of 2c84ec1 run on the same draws, the data latches agreed within 1.35 mV, with 19 of
20 codes the same, but the error latches' untrimmed thresholds moved by up to 3.6 mV, their
full-scale by 4.9 mV and their bands by 6.6 mV, and 10 of their 20 codes changed: that bench took
them with the fb moving or in another state (the note before last).

**A parked q read before it had settled.** The data latch's last probe lies near an edge, and parked
at its code with zero input its master, read 20 ps after each crossing, went 0.107, 0.185, 0.199,
0.202 V on one latch at tt, its q's means 0.669 and 0.479 V a cycle in and 0.679 and 0.470 V ten
cycles in. At ss and ss_rlow parked masters held steady at -51 to -122 mV, under the 150 mV that
counts as regenerated, so a test for two masters past 150 mV failed one or two decks a corner, and
at ss_rlow one latch left near its balance drifted to the other state over 12 cycles (-10, 3, 34, then
125 mV) and failed a limit of 12. Fix: the q is read once the last two masters are of one sign and
within 5 mV of each other, after at least 3 cycles and within 40, and its state is the master's;
parked 3-16 cycles over the four corners.

**Trimmed brackets from the search's edges missed.** With both edges of the trimmed threshold placed
by the codes where the search found them, half the trimmed thresholds took 24 cycles instead of 14
at tt. Cause: the band between the search's edges is narrower than a bisected band (4.6 against 18.1
mV on e14): the search's probes follow a decision at a code on the way, not a hold. Fix: the middle
from the search's edges, within 8 mV; the band between the untrimmed one and that of the nearest far
end, less 4 mV, give or take 2 mV, since an error latch's band at its parked data latch's q was
1.3-5.8 mV narrower than at code 0 (20 error latches at tt).

**Untrimmed sigma, where it comes from.** The untrimmed thresholds of 20 latches (10 slices, seeds
1000-1009) with mismatch on one group of devices at a time, every other delvtrand scaled to zero: a
scratch copy of the offset bench that takes the untrimmed thresholds alone, run by hand at tt and
ss_rlow, not kept. Sigma with every group on 11.82 and 17.37 mV; the cross pair alone 11.28 and 17.05;
the input pair 4.83 and 4.90; the tails 3.75 and 2.39; the track switches 2.93 and 4.22; the DACs 1.31
and 1.31; the regenerate switches 1.04 and 0.99; degeneration switch, tap, threshold and trim paths
and slave 0.52-0.71 each; none 0.51. Summed latch by latch, the groups' shifts came within 2.9 mV rms
(5.0 worst) of the run with all on at tt. So the cross pair carries the offset and all of its growth:
its Vt difference (6.0 mV of sigma at 64 fins) reaches the input 1.9 times larger at tt and 2.8 times
at ss_rlow, while the input pair's own refers one to one at both. Why that gain rises at the slow
corners was not isolated. Screens with the same scratch runs (tt / ss_rlow): cross pair at 80 fins
10.32 / 13.91 mV, 96 fins 9.40 / 12.10, 128 fins 8.41 / 10.14; regenerate switches at 20 fins 18.96 at
ss_rlow, at 48 fins 11.36 / 16.42; input pair at 144 fins 17.91 at ss_rlow.

**Untrimmed sigma, attempt 1: a wider cross pair.** Symptom: 16.93 mV at ss_rlow and 14.59 at ss
(the note on untrimmed sigma above 13 mV). Change: Nxp/Nxn 64 to 96 fins. Offset bench (`signoff sim
signoff/anolat.toml offset --corner C`, 40 latches): sigma 10.42, 11.60, 12.31 and 10.67 mV at tt, ss,
ss_rlow and ff (data latches 10.24, 11.54, 12.68, 10.11; error latches 10.86, 11.96, 12.23, 11.44);
worst trimmed 7.29, 6.00, 4.70, 6.51 mV; trim span 41.60, 44.15, 44.28, 40.80 mV. Flip-flop bench
(`signoff sim signoff/anolat.toml dfe_ff --corner C`, 24 data bits): at tt no data errors,
tap_settle_ps 41.50 against 40.77, thr_agreement_mv 2.17 against 3.73, tap_fraction_toggle 0.850
against 0.811; at ss_rlow no data errors, 47.54 against 47.67 ps, 5.65 against 7.05 mV, 0.727 against
0.716 (against CI on commit e75894a). Dropped: the row is met at every corner, but tap settling at tt,
a row already missed, is 0.73 ps slower with the cross pair's extra capacitance on the summing nodes.

**Untrimmed sigma, attempt 2: a wider cross pair and a narrower input pair.** Change: as attempt 1,
with Nip/Nin 96 to 72 fins, to take drain capacitance off the summing nodes again. Flip-flop bench at
tt: no data errors, tap_settle_ps 42.67, thr_agreement_mv 5.67 (over the row's 5),
tap_fraction_toggle 0.801. Offset bench at ss_rlow: 12.48 mV (trim span 45.60 mV). Dropped: both
flip-flop rows worse at tt; not run at the other corners.

**Untrimmed sigma, attempt 3: a wider cross pair and a wider input pair.** Change: as attempt 1, with
Nip/Nin 96 to 128 fins, since the narrower pair had slowed the tap. Flip-flop bench: at tt no data
errors, tap_settle_ps 41.01, thr_agreement_mv 0.44, tap_fraction_toggle 0.888; at ss_rlow no data
errors, 47.19 ps, 8.95 mV, 0.760. Offset bench at ss_rlow: 12.29 mV (trim span 43.26, worst trimmed
6.94 mV). Dropped: tap settling at tt still 0.24 ps slower than today and the threshold readout at
ss_rlow 8.95 mV against 7.05; the offset bench was not run at ss, tt and ff. The design stays as it
was. Best of the three: attempt 1, 10.42-12.31 mV over the four corners. The row stays open because
each cross pair wide enough to meet it slowed tap settling at tt, and the fourth attempt at tap
settling changes the cross pair and the load, so the split above wants running again on its design.

**Untrimmed sigma: attempt 1 taken after the fourth tap-settling attempt (issue 15), then dropped
after CI.** The fourth attempt found no flip-flop that meets tap settling (DFE flip-flop and DACs,
attempt 4), so the 96-fin cross pair was weighed on its own. `signoff sim signoff/anolat.toml dfe_ff
--corner C --at wire_load=1.0`, 24 data bits a corner, 64-fin figures in brackets:
- tap settling 41.50 (40.77), 44.40 (44.28), 47.54 (47.67) and 40.17 (39.53) ps at tt, ss, ss_rlow
  and ff: 0.1-0.7 ps slower at three corners and 0.13 ps sooner at ss_rlow, the row's worst corner;
- threshold_readout 2.17 (3.73), 1.41 (0.77), 5.65 (7.05) and 4.10 (5.88) mV: met at ff now, still
  over 5 at ss_rlow;
- sensitivity 1.0 (1.3), 9.6 (14.0), 4.6 (10.7) and 0.29 (0.29) mV;
- the error master's swing at full threshold and tap 270 (265), 242 (232), 234 (214) and 287 (285)
  mV;
- no data errors.

Model (`signoff sim ... model --corner tt,ss,ss_rlow`): margin 77.6, 65.4 and 35.9 mV, against 76.7,
55.6 and 30.8. Lane at ss_rlow (`signoff sim ... lane --corner ss_rlow`, 128 PRBS7 bits a run):
- no errors, margin 41.3 mV against 32.1;
- the model's margin off the transistors' by 5.4 % against 33.9 %;
- margin 45.2 mV with every wire load doubled;
- no errors at 0 C with R x0.85.

The untrimmed sigma is attempt 1's, 10.42-12.31 mV over the four corners. Taken on these runs, in
commit d87c8f6: it met the row at every corner, and it carried the slow corners' sensitivity and
readout down.

Then `.ci/run` on a clean clone of commit 30d5b2d, empty HOME: SIGNOFF FAIL, 1894 s, 209 CPU-minutes.
- As expected: offset_untrimmed_sigma met at every corner (its pending row then had nothing under it),
  threshold_readout met at ff, and model_agreement met at ss_rlow.
- But lane_err_threshold missed at ss: 2 of 106 error-latch decisions, with the loads once and again
  with them doubled. A hand run of the lane at ss, with the check's mismatches printed (not kept),
  shows both: the latch input 15.3 and 16.3 mV above the threshold, just past the check's 15 mV
  guard, and err 0 after an err of 0. That is the latch's memory of its last decision.
- Its memory band at ss is 39.5 mV in the lane, half of it 19.8 mV, and 42.2 mV mean and 58.5 mV
  worst over the offset bench's 40 latches, against 36.7 and 51.5 with 64 fins.
- The 64-fin latch has the same 39.4 mV band in its lane at ss, and no mismatch in 103 decisions (CI
  on commit ae069e7). Where those decisions fell against the guard was not examined.

Two trims of the leak that holds the last decision, on the 96-fin pair (`signoff sim ... dfe_ff`,
four corners), each moved threshold_readout past 5 mV at tt or ff:
- a 24-fin regenerate switch: 4.95, 0.38, 4.51 and 6.19 mV;
- a 32-fin track pair: 5.92, 1.07, 3.77 and 7.37 mV.

Dropped: the change does not hold every row the flip-flop feeds. The cross pair is 64 fins again, and
offset_untrimmed_sigma stays in `signoff/pending` with attempt 1 as its best figure. The memory band
at ss is over twice the lane check's guard with either pair, so a change that halves the memory is
what would let a wider cross pair stand.

**One noise flip moved a trim by two codes.** After the termination search was added ahead of cal,
the logic bench's case `twenty_seeds` ended `trim_d` on code 2 at seed 14, where the tt slice asks for
0 +-1. While the search bisected the lower edge, the latch held at zero was probed at a code 10.6 mV
from its threshold, against 2.36 mV rms of noise: one 4.5-sigma event among the probe's 768 decisions
flipped it, and its memory held the one for the rest of the probe, so the probe read "left zero". On
200 seeds (2 to 201) the search ended two codes off on 1 seed, and on 2 before the termination search
(its draws of noise moved). Fix: every bisection probe is taken twice, each after its own set step,
and the latch has left its state only when it left in both, so a flip needs a second one on the same
code: 0 of 200 seeds off. A search now takes at most 51 steps (27 before), 2448 words for both trims.

**The second trial of a probe is not a repeat on the transistors.** The offset bench was to feed a
probe's second trial the first one's decision, since its transient has no noise. A hand run at tt with
both trials simulated (20 slices) found 4 of 450 probe pairs that disagreed, and two of the 40 latches
ended one code apart from the shortcut's answer (e12 at -4 against -3, e14 at 2 against 1). The second
trial's set step follows the first trial's probe at the same code, so the latch reaches the probe from
another history, and within the bench's 1 mV or so of an edge the decision can change. Fix: both trials
are simulated, as the RTL takes them: 435.7 CPU-seconds at tt against 331.7 (`signoff sim
signoff/anolat.toml offset --corner tt` on a copy of the tree, trimmed 8.527 mV against 8.556).

**The whole DAC at code 0 cost two thirds more time.** When the bench's cells came to be built from the
library's netlists instead of edited copies, every DAC was first placed as `rx_idac` itself. A hand run at
tt (`python3 bench/offset.py --corner tt`, 20 slices) took 491.5 CPU-seconds against 291.7, since a slice
grew from 173 to 290 transistors and the kit's models are evaluated for every device at every iteration.
The three code-0 DACs made about 50 % of it and the trim DACs' inverters about 18 %. Fix: the trim DACs
stay `rx_idac` with their inverters, and the tap and threshold DACs at code 0 are `dac_off`, a load of the
bench's own whose fins are read from `rx_idac` at the slice's instance parameters: 277.9 CPU-seconds at
tt (the same command, 3 decks at once). The mismatch draw of every latch changed with the devices ahead
of it, so the figures are those of another sample: untrimmed sigma 11.87 mV against 12.48, worst trimmed
offset 6.42 against 8.53, least trim reach 45.9 against 40.9.

**On the new draw one error latch lies beyond its trim.** With the bench's DACs built from the library's
cells, CI on commit e6db793 drew another sample of the 40 latches, and at ss the error latch e16 sits at
+54.3 mV untrimmed with a memory band of 47.5 mV. A latch held at one leaves its state only below
54.3 + 23.8 = 78 mV, past the trim's -63.9 mV at code -31, so the search stops at its far end with the
time-out flag and leaves the latch 12.04 mV off (`offset_trimmed`, at most 10). The design did not
change: the landed sample's worst latch at ss was within reach. With the untrimmed sigma at 13.9 mV
at ss, a latch beyond 2.9 sigma meets this, about one sample of 40 latches in seven. Fix: not yet. The
error latch's trim must reach past its offset and half its memory band at the slow corners, for
example `xdac_trime` at twice its unit, which needs the model and the flip-flop bench to carry a trim
curve for each latch. The row stands in `signoff/pending`.

## Planted faults

**A fault that stops its bench is no catch.** The first fault meant for a row of the model swapped the
gates of the current DAC's sign switches (every DAC curve changes sign). The model bench at tt ended
with "the master crosses zero 0 times in a DC sweep": the flip-flop deck's threshold sweep, whose
brackets assume the DAC's sign, found no crossing and, as it must, stopped the bench rather than give
a figure. A TIA degeneration ten times its value (2850 ohm) took h0 at the latch to 1-2 mV; at ss_rlow
the logic then found no PRBS lock after training, and the model bench stopped there too (hand runs of
`python3 bench/model.py` on patched copies of commit 88dfb71). Fix: the fault takes the degeneration to
four times its value (1140 ohm), which leaves h0 at 14-18 mV and the model's margin at 4.1, -12.3,
-12.8 and -5.2 mV at tt, ss, ss_rlow and ff, each run ending normally.

**The planted TIA fault left the ff slice without lock.** With the front end's new degeneration at four
times its values, the model's slice at ff trained to codes and flags, but its PRBS7 checker found no lock
after training, and the model bench stopped there with an error: no figure, so signoff's fault check
counted no catch at ff (CI on commit dcd0bcf; tt, ss and ss_rlow gave 4.28, -7.60 and -3.54 mV). Fix:
the bench gives the codes, flags and margin of a slice that finds no lock, with `mission_lock = 0` and no
mission errors counted. The fault is unchanged.

## Logic flow

**Slow setup missed through a popcount.** A hand run of the stock flow, not kept, on the RTL before
commit 49df2ac (slow and fast corners, 5 % derates and a hold margin of 20 ps as in `flow/config.mk`,
40 % utilisation, density 0.6, NUM_CORES=2) routed with no DRC marker and met the fast corner (setup
47 ps, hold 27 ps), but missed setup at the slow corner by 747 ps. Cause: the critical path ran from
the word register through a 32-bit popcount, a ripple of full adders, into the trim sum and its
compare in one cycle. Fix: the popcounts end in flops, a word after their word (the trim samples in
`rx_sequencer`, the checker's mismatch count in `prbs_check`, commit 49df2ac). The worst slow path
is now the checker's compare and count into its flop, 60.4 ps inside the period (commit 69e0b67).

**The flow on one thread under signoff.** The first `signoff sim signoff/anolat.toml flow --corner tt`
took 1060 s of wall time for 1059 s of CPU, and the router ran with `-threads 1`. Cause: signoff
exports `OMP_NUM_THREADS=1` to its benches, GNU `nproc` obeys it, and `flow/run.sh` took NUM_CORES
from `nproc`. Fix: `run.sh` asks `nproc` without the OpenMP variables; the same bench took 343 s on
8 cores (commit 69e0b67).

**No hold figure in the stock report.** The bench's first check of its corner figures against the
stock final report found no worst hold slack there: `report_worst_slack` prints the setup slack only.
Fix: the hold side is checked against the slack of the worst hold path that the same report prints.

**A timing with no derate read as an error.** The bench first required the written SDC to set every
derate factor, and ended with an error, no figure, where one was unset. A constraint file without its
derate, the slip that the row `flow_derate` guards, would then have stopped the bench: a crash, which
is no catch. Cause: an unset factor was taken for an unread one, where OpenSTA applies 1.0. Fix: an
unset factor counts as 1.0 (0 %), and the file must be one that `write_sdc` wrote with a clock. The
planted fault `sdc_without_derate` on a copy of commit f551151 (`NUM_CORES=2 python3 bench/flow.py`,
683 s wall, 1061 s CPU) then routed clean and met every slack (setup 79.1 ps at slow, hold 30.8 ps at
fast) with `derate_pct = 0`, against the row's 5 %.

**Setup missed through the LMS freeze's running total.** The first flow run with the freeze that takes
the mean of a loop's last 16 codes missed setup at the slow corner by 122 ps, with 5 violations (`python3
bench/flow.py`). The path ran from the word register through the tap's sample, the LMS sum and its sign
into the loop's running total of codes: a second 10-bit adder behind the sum. Fix: the three totals a
step can give (no step, up, down) are formed from flops, and the step only selects one: setup slack
48 ps at slow and 221 ps at fast, hold 47 and 29 ps, no violation (the same command).
