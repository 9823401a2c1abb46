* pad: differential return loss of rx_tia with the pad capacitance, loaded by rx_ctle

* supplies and bias; the TIA has its own supply to read its current
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias

* front end: TIA into the CTLE at code 15, cal off; the probes read the current into each TIA pin
Vprobep padp tinp 0
Vproben padn tinn 0
xtia tinp tinn tiap tian vbn vddt 0 rx_tia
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

* two samplers' input pairs as the CTLE load
Ndp1 vdd outp sd1 0 nmos_lvt l=20n nfin=32
Ndn1 vdd outn sd1 0 nmos_lvt l=20n nfin=32
Ndt1 sd1 vbn 0 0 nmos_lvt l=20n nfin=40
Ndp2 vdd outp sd2 0 nmos_lvt l=20n nfin=32
Ndn2 vdd outn sd2 0 nmos_lvt l=20n nfin=32
Ndt2 sd2 vbn 0 0 nmos_lvt l=20n nfin=40

* pads and a 50 ohm differential port, AC-coupled as on the board
Cpadp padp 0 150f
Cpadn padn 0 150f
Ccp padp portp 100n
Ccn padn portn 100n
Rsp portp srcp 50
Rsn portn srcn 50
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180

* differential current into the pads for the TIA's large-signal gain
Ihard padn padp dc 0

.control
op
let tia_ma = -1000*i(Vddt)
let pad_cm = v(padp)
echo "tia_ma = $&tia_ma"
echo "pad_cm_v = $&pad_cm"

* the port's open-circuit differential is 1 V, so Sdd11 = 2*vd - 1
ac dec 50 1e8 1e10
let vd = v(padp) - v(padn)
let sdd = 2*vd - 1
let sdd_db = db(sdd)
let zdiff = 100*vd/(1 - vd)
let zside = mag(zdiff)/2
let cside = 2*imag(1/zdiff)/(2*pi*frequency)
meas ac s11_5g_db max sdd_db from=1e8 to=5e9
meas ac s11_10g_db max sdd_db from=5e9 to=1e10
meas ac zin_ohm find zside at=1e9
meas ac zin_10g_ohm find zside at=1e10
meas ac cside_1g find cside at=1e9
let cin_ff = 1e15*cside_1g
echo "cin_ff = $&cin_ff"
let tia_gain_vv = mag((v(tiap) - v(tian))/vd)
meas ac tia_gain find tia_gain_vv at=1e9

* Share of the termination not carried by the feedback resistors, at 100 MHz: each pin's current less
* its feedback resistor's current, over the pin's current (real parts, the conductances). All of it
* flows in a shunt resistor if there is one; shunt-free designs tried left about 0.1 % here.
let feedback_p = (v(tinp) - v(tian))/@r.xtia.rfp[resistance]
let feedback_n = (v(tinn) - v(tiap))/@r.xtia.rfn[resistance]
let share_p = 100*real(i(Vprobep) - feedback_p)/real(i(Vprobep))
let share_n = 100*real(i(Vproben) - feedback_n)/real(i(Vproben))
meas ac shunt_p find share_p at=1e8
meas ac shunt_n find share_n at=1e8
let shunt_share_pct = max(shunt_p, shunt_n)
echo "shunt_share_pct = $&shunt_share_pct"

* 1 dB compression of the TIA, pad differential to TIA output, each polarity from the operating point
dc Ihard 0 6m 0.05m
let up_in = v(padp) - v(padn) - (v(padp)[0] - v(padn)[0])
let up_out = v(tiap) - v(tian) - (v(tiap)[0] - v(tian)[0])
let up_slope = deriv(up_out)/deriv(up_in)
let up_ratio = up_out/(up_slope[0]*up_in + 1e-9)
meas dc up_p1db find up_in when up_ratio=0.891 fall=1
set up_text = "$&up_p1db"
dc Ihard 0 -6m -0.05m
let down_in = v(padn) - v(padp) - (v(padn)[0] - v(padp)[0])
let down_out = v(tian) - v(tiap) - (v(tian)[0] - v(tiap)[0])
let down_slope = deriv(down_out)/deriv(down_in)
let down_ratio = down_out/(down_slope[0]*down_in + 1e-9)
meas dc down_p1db find down_in when down_ratio=0.891 fall=1
let tia_p1db_mv = 500*($up_text + down_p1db - abs($up_text - down_p1db))
echo "tia_p1db_mv = $&tia_p1db_mv"
.endc
.end
