* pad: termination search on rx_rcal, then the return loss and linearity of rx_tia at the code found

* supplies and bias; the TIA and the replica have their own supplies to read their currents
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vddr vddr 0 {vdd}

* termination replica and 625 MHz clock
* We place the replica first, as in rx_slice, so that every device here draws the mismatch it draws
* in the slice.
Ircal vdd ircal 50u
xrcal ircal rterm3 rterm2 rterm1 rterm0 ck ren chop rcal_hi vbn vddr 0 rx_rcal
Vren ren 0 {vdd}
Vcksrc cksrc 0 pulse(0 {vdd} 0.03n 20p 20p 780p 1.6n)
Rck cksrc ck 100
Chi rcal_hi 0 0.5f
Vchop chop 0 0

Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias

* termination code and gain step
Vrterm3 rterm3 0 0
Vrterm2 rterm2 0 0
Vrterm1 rterm1 0 0
Vrterm0 rterm0 0 0
Vgain gain 0 0

* front end, CTLE code 15
Vprobep padp tinp 0 $ current into each TIA pin
Vproben padn tinn 0
xtia tinp tinn tiap tian rterm3 rterm2 rterm1 rterm0 gain vbn vddt 0 rx_tia
xctle tiap tian outp outn cal c3 c2 c1 c0 vbn vdd 0 rx_ctle
Vcal cal 0 0
V3 c3 0 {vdd}
V2 c2 0 {vdd}
V1 c1 0 {vdd}
V0 c0 0 {vdd}

* the slice's wire load (rx_slice) on each net that this deck wires in its place
Cwpadp padp 0 {0.15f*wire_load}
Cwpadn padn 0 {0.15f*wire_load}
Cwtiap tiap 0 {0.15f*wire_load}
Cwtian tian 0 {0.15f*wire_load}
Cwoutp outp 0 {0.15f*wire_load}
Cwoutn outn 0 {0.15f*wire_load}
Cwvbn vbn 0 {0.15f*wire_load}
Cwiref iref 0 {0.15f*wire_load}
Cwircal ircal 0 {0.15f*wire_load}
Cwck ck 0 {0.15f*wire_load}
Cwchop chop 0 {0.15f*wire_load}
Cwren ren 0 {0.15f*wire_load}
Cwhi rcal_hi 0 {0.15f*wire_load}
Cwrterm3 rterm3 0 {0.15f*wire_load}
Cwrterm2 rterm2 0 {0.15f*wire_load}
Cwrterm1 rterm1 0 {0.15f*wire_load}
Cwrterm0 rterm0 0 {0.15f*wire_load}
Cwgain gain 0 {0.15f*wire_load}

* sampler input pairs as load
Ndp1 vdd outp sd1 0 nmos_lvt l=20n nfin=32
Ndn1 vdd outn sd1 0 nmos_lvt l=20n nfin=32
Ndt1 sd1 vbn 0 0 nmos_lvt l=20n nfin=40
Ndp2 vdd outp sd2 0 nmos_lvt l=20n nfin=32
Ndn2 vdd outn sd2 0 nmos_lvt l=20n nfin=32
Ndt2 sd2 vbn 0 0 nmos_lvt l=20n nfin=40

* pads and AC-coupled port
Cpadp padp 0 150f
Cpadn padn 0 150f
Ccp padp portp 100n
Ccn padn portn 100n
Rsp portp srcp 50
Rsn portn srcn 50
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180

* drive for TIA compression
Ihard padn padp dc 0

* We use Gear because the comparator's transients ring under the trapezoidal rule, where from some
* operating points the solver crawled at 0.1 ps and 20 iterations a step (40 s a trial instead of 1.5 s).
* Steps stay at 3 ps at most, since at 5 ps the solver gave up at some corners (timestep too small). KLU
* would be a quarter faster, but its operating point failed at about one current in 80 where Sparse's did not.
.option method=gear

.control
set noaskquit
op
let full = v(vdd)
set full = "$&full"
let low = 0.2*v(vdd)
set low = "$&low"
let high = 0.8*v(vdd)
set high = "$&high"
let half = 0.5*v(vdd)
set half = "$&half"

* termination search as in the logic
foreach chop 0 1
  alter vchop = $chop*$full
  set b3 = 0
  set b2 = 0
  set b1 = 0
  set b0 = 0
  set kept_$chop = 0
  set dropped_$chop = 0
* successive approximation, MSB first
  foreach bit 3 2 1 0
    set b$bit = 1
    alter vrterm3 = $b3*$full
    alter vrterm2 = $b2*$full
    alter vrterm1 = $b1*$full
    alter vrterm0 = $b0*$full
* The first trial runs a whole clock period, over which we average the replica's supply current.
    if $chop = 0
      if $bit = 3
        tran 2p 1.63n 0 3p
        let replica_supply = -i(Vddr)
        meas tran replica_supply_a avg replica_supply from=0.03n to=1.63n
        let rcal_ma = 1000*(replica_supply_a + 50e-6)
        set rcal_ma = "$&rcal_ma"
      else
        tran 2p 0.82n 0 3p
      end
    else
      tran 2p 0.82n 0 3p
    end
* Each trial decides from the operating point at its code, and ck first rises at 0.03 ns. By 0.8 ns the
* latch has decided and rcal_hi holds it at every corner, unless the replica sits within a fraction of
* a millivolt of the reference. Such a trial runs again to 1.6 ns, where the logic would sample it. We
* read the latch's op and on too, because rcal_hi starts at a valid level.
    meas tran decision find v(rcal_hi) at=0.8n
    let gap = abs(v(xrcal.op) - v(xrcal.on))
    meas tran spread find gap at=0.8n
    let late = (spread lt $half) + (decision gt $low)*(decision lt $high)
    if late gt 0
      tran 2p 1.62n 0 3p
      let gap = abs(v(xrcal.op) - v(xrcal.on))
      meas tran spread max gap from=0.03n to=0.83n
      meas tran decision find v(rcal_hi) at=1.6n
      if spread lt $half
        echo "Error: the comparator made no decision in a search trial"
        quit 1
      end
      if decision gt $low
        if decision lt $high
          echo "Error: rcal_hi is no logic level in a search trial"
          quit 1
        end
      end
    end
    let trial_volts = v(xrcal.rinp)[0] - v(xrcal.rinn)[0]
    if $bit = 3
      set msb_$chop = "$&trial_volts"
    end
* kept while rcal_hi xor chop
    let above = (decision gt $low) + $chop - 2*(decision gt $low)*$chop
    if above = 0
      set b$bit = 0
      set dropped_$chop = "$&trial_volts"
    else
      set kept_$chop = "$&trial_volts"
    end
  end
  let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
  set code$chop = "$&code"
end
* rounded mean of passes
let rterm_code = floor(($code0 + $code1 + 1)/2)
set rterm = "$&rterm_code"
echo "rterm_code = $rterm"
echo "# passes: chop 0 code $code0, chop 1 code $code1"
let bit3 = floor($rterm/8)
let bit2 = floor($rterm/4) - 2*floor($rterm/8)
let bit1 = floor($rterm/2) - 2*floor($rterm/4)
let bit0 = $rterm - 2*floor($rterm/2)
alter vrterm3 = bit3*$full
alter vrterm2 = bit2*$full
alter vrterm1 = bit1*$full
alter vrterm0 = bit0*$full
alter vchop = 0

* operating point at that code
op
let tia_ma = -1000*i(Vddt)
let pad_cm = v(padp)
echo "tia_ma = $&tia_ma"
echo "pad_cm_v = $&pad_cm"
let found_volts = v(xrcal.rinp) - v(xrcal.rinn)
set found_volts = "$&found_volts"

* return loss, impedance, gain
foreach step 0 1
  alter vgain = $step*$full
  ac dec 50 1e8 1e10
* the port's open circuit is 1 V differential, so Sdd11 = 2*vd - 1
  let vd = v(padp) - v(padn)
  let sdd_db = db(2*vd - 1)
  let zdiff = 100*vd/(1 - vd)
  let zside = mag(zdiff)/2
  let cside = 2*imag(1/zdiff)/(2*pi*frequency)
  meas ac s11_5g max sdd_db from=1e8 to=5e9
  meas ac s11_10g max sdd_db from=5e9 to=1e10
  meas ac zin find zside at=1e9
  meas ac cin find cside at=1e9
  let gain_vv = mag((v(tiap) - v(tian))/vd)
  meas ac gain_1g find gain_vv at=1e9
* Shunt share at 100 MHz, the termination not carried by the feedback resistors: each pin's current
* less its feedback resistor's, over the pin's current (real parts, the conductances).
  let feedback_p = (v(tinp) - v(tian))/@r.xtia.rfp[resistance]
  let feedback_n = (v(tinn) - v(tiap))/@r.xtia.rfn[resistance]
  let share_p = 100*real(i(Vprobep) - feedback_p)/real(i(Vprobep))
  let share_n = 100*real(i(Vproben) - feedback_n)/real(i(Vproben))
  meas ac shunt_p find share_p at=1e8
  meas ac shunt_n find share_n at=1e8
  let share = (shunt_p + shunt_n + abs(shunt_p - shunt_n))/2
  set s11_5g_$step = "$&s11_5g"
  set s11_10g_$step = "$&s11_10g"
  set zin_$step = "$&zin"
  set cin_$step = "$&cin"
  set gain_$step = "$&gain_1g"
  set share_$step = "$&share"
end
let s11_5g_db = ($s11_5g_0 + $s11_5g_1 + abs($s11_5g_0 - $s11_5g_1))/2
let s11_10g_db = ($s11_10g_0 + $s11_10g_1 + abs($s11_10g_0 - $s11_10g_1))/2
let shunt_share_pct = ($share_0 + $share_1 + abs($share_0 - $share_1))/2
let cin_ff = 1e15*$cin_0
let gain_step_db = 20*log10($gain_0/$gain_1)
echo "zin_ohm = $zin_0"
echo "zin_gain1_ohm = $zin_1"
echo "s11_5g_db = $&s11_5g_db"
echo "s11_10g_db = $&s11_10g_db"
echo "shunt_share_pct = $&shunt_share_pct"
echo "cin_ff = $&cin_ff"
echo "tia_gain = $gain_0"
echo "gain_step_db = $&gain_step_db"

* TIA 1 dB compression, each polarity
foreach step 0 1
  alter vgain = $step*$full
  set count = 0
  set least = 1
  foreach sign 1 -1
    let stop = $sign*(6e-3 + 4e-3*$step)
    set stop = "$&stop"
    let increment = $sign*0.05e-3*(1 + $step)
    set increment = "$&increment"
    dc Ihard 0 $stop $increment
    let in = $sign*(v(padp) - v(padn) - (v(padp)[0] - v(padn)[0]))
    let out = $sign*(v(tiap) - v(tian) - (v(tiap)[0] - v(tian)[0]))
    let slope = deriv(out)/deriv(in)
    let ratio = out/(slope[0]*in + 1e-9)
* With gain = 1 the sweep (to 10 mA, in steps twice as long) may end before the point, so we look for
* each crossing by hand and print the figure only where both polarities have one.
    let index = 1
    let point = 0
    while index lt length(ratio)
      if point = 0
        if ratio[index] lt 0.891
          let fraction = (ratio[index-1] - 0.891)/(ratio[index-1] - ratio[index])
          let point = in[index-1] + fraction*(in[index] - in[index-1])
        end
      end
      let index = index + 1
    end
    if point gt 0
      let count = $count + 1
      set count = "$&count"
      let least = (point + $least - abs(point - $least))/2
      set least = "$&least"
    end
  end
  if $count = 2
    let p1db = 1000*$least
    set p1db_$step = "$&p1db"
  else
    set p1db_$step = -1
  end
end
if $p1db_0 lt 0
  echo "Error: no 1 dB point within the sweep at gain = 0"
  quit 1
end
echo "tia_p1db_mv = $p1db_0"
if $p1db_1 gt 0
  echo "tia_p1db_gain1_mv = $p1db_1"
end
alter vgain = 0

* comparator flips at the code found, each way of chop
foreach chop 0 1
  alter vchop = $chop*$full
* We bisect on the calibration current, which moves the replica's voltage and nothing else. A pass that
* ended with its last kept trial at code c and its last dropped one at c + 1 flips between the currents
* that scale the found code's voltage to those two trials' voltages, each read at the start of its
* transient. Chop reverses the replica and its offset, so with chop = 1 the found code's voltage is
* scaled by the two passes' ratio at code 8. The bracket is widened 1 % at each end for the replica's
* nonlinearity and takes four steps to 0.3 %. A pass that ended at 0 or 15 has one end only, and its
* bracket runs 25 % from it in six steps.
  if $chop = 0
    set kept = $kept_0
    set dropped = $dropped_0
  else
    set kept = $kept_1
    set dropped = $dropped_1
    let found_volts = $found_volts*$msb_1/$msb_0
    set found_volts = "$&found_volts"
  end
  set steps = 4
  let lo = 50e-6*0.99*$dropped/$found_volts
  let hi = 50e-6*1.01*$kept/$found_volts
  if $kept = 0
    set steps = 6
    let hi = 1.25*lo
  end
  if $dropped = 0
    set steps = 6
    let lo = hi/1.25
  end
  set lo = "$&lo"
  set hi = "$&hi"
  set lo_moved = 0
  set hi_moved = 0
  set step = 0
  while $step lt $steps
    let middle = ($lo + $hi)/2
    set middle = "$&middle"
    alter ircal = $middle
    tran 2p 0.82n 0 3p
    meas tran decision find v(rcal_hi) at=0.8n
    let gap = abs(v(xrcal.op) - v(xrcal.on))
    meas tran spread find gap at=0.8n
    let late = (spread lt $half) + (decision gt $low)*(decision lt $high)
    if late gt 0
      tran 2p 1.62n 0 3p
      let gap = abs(v(xrcal.op) - v(xrcal.on))
      meas tran spread max gap from=0.03n to=0.83n
      meas tran decision find v(rcal_hi) at=1.6n
      if spread lt $half
        echo "Error: the comparator made no decision in a bisection step"
        quit 1
      end
      if decision gt $low
        if decision lt $high
          echo "Error: rcal_hi is no logic level in a bisection step"
          quit 1
        end
      end
    end
* replica less reference, in %
    let level = 100*(v(xrcal.rinp)[0] - v(xrcal.rinn)[0] - v(xrcal.refp)[0] + v(xrcal.refn)[0])/(v(xrcal.refp)[0] - v(xrcal.refn)[0])
    let above = (decision gt $low) + $chop - 2*(decision gt $low)*$chop
    if above = 0
      set lo = $middle
      set lo_moved = 1
      set level_lo = "$&level"
    else
      set hi = $middle
      set hi_moved = 1
      set level_hi = "$&level"
    end
    let step = $step + 1
    set step = "$&step"
  end
* A bracket that never left one of its ends holds no flip.
  if $lo_moved = 0
    echo "Error: with chop = $chop the comparator did not flip where its search placed it"
    quit 1
  end
  if $hi_moved = 0
    echo "Error: with chop = $chop the comparator did not flip where its search placed it"
    quit 1
  end
* mean of closing steps
  let flip = ($level_lo + $level_hi)/2
  set flip_$chop = "$&flip"
end
let rcal_chopped_pct = ($flip_0 + $flip_1)/2
let rcal_offset_pct = (abs($flip_0) + abs($flip_1) + abs(abs($flip_0) - abs($flip_1)))/2
echo "rcal_offset_pct = $&rcal_offset_pct"
echo "rcal_chopped_pct = $&rcal_chopped_pct"
echo "# flips: chop 0 $flip_0 %, chop 1 $flip_1 %"
echo "rcal_ma = $rcal_ma"
.endc
.end
