* ctle: rx_ctle boost per code, gain, calibration leak and swing, driven by rx_tia

* supplies and bias; the CTLE has its own supply to read its current
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias

* rx_tia drives the CTLE, so the input sees the real common mode and source impedance; termination code 8, full gain
xtia padp padn inp inn rt3 rt2 rt1 rt0 gain vbn vdd 0 rx_tia
Vrt3 rt3 0 {vdd}
Vrt2 rt2 0 0
Vrt1 rt1 0 0
Vrt0 rt0 0 0
Vgain gain 0 0
xctle inp inn outp outn cal c3 c2 c1 c0 vbn vddc 0 rx_ctle
Vcal cal 0 0
V3 c3 0 {vdd}
V2 c2 0 {vdd}
V1 c1 0 {vdd}
V0 c0 0 {vdd}

* the slice's wire load (rx_slice) on each net that this deck wires in its place
Cwpadp padp 0 {0.15f*wire_load}
Cwpadn padn 0 {0.15f*wire_load}
Cwinp inp 0 {0.15f*wire_load}
Cwinn inn 0 {0.15f*wire_load}
Cwoutp outp 0 {0.15f*wire_load}
Cwoutn outn 0 {0.15f*wire_load}
Cwvbn vbn 0 {0.15f*wire_load}
Cwiref iref 0 {0.15f*wire_load}

* two samplers' input pairs as the load
Ndp1 vdd outp sd1 0 nmos_lvt l=20n nfin=32
Ndn1 vdd outn sd1 0 nmos_lvt l=20n nfin=32
Ndt1 sd1 vbn 0 0 nmos_lvt l=20n nfin=40
Ndp2 vdd outp sd2 0 nmos_lvt l=20n nfin=32
Ndn2 vdd outn sd2 0 nmos_lvt l=20n nfin=32
Ndt2 sd2 vbn 0 0 nmos_lvt l=20n nfin=40

* pads, 50 ohm differential port, AC-coupled
Cpadp padp 0 150f
Cpadn padn 0 150f
Ccp padp portp 100n
Ccn padn portn 100n
Rsp portp srcp 50
Rsn portn srcn 50
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
* Ihard overdrives the CTLE input against the TIA's output impedance for the swing check.
Ihard inn inp dc 0

.control
op
let vsupply = v(vdd)
set vdd_text = "$&vsupply"
let ctle_ma = -1000*i(Vddc)
let in_cm = (v(inp) + v(inn))/2
let out_cm = (v(outp) + v(outn))/2
echo "ctle_ma = $&ctle_ma"
echo "in_cm_v = $&in_cm"
set in_cm_text = "$&in_cm"
echo "out_cm_v = $&out_cm"

* every code; the CTLE's own response is taken from its input pins
set suffix = "_db"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level3 = bit3*$vdd_text
  let level2 = bit2*$vdd_text
  let level1 = bit1*$vdd_text
  let level0 = bit0*$vdd_text
  alter V3 dc = $&level3
  alter V2 dc = $&level2
  alter V1 dc = $&level1
  alter V0 dc = $&level0
  ac dec 20 1e7 2e10
  let ctle_gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  let front_gain = mag((v(outp) - v(outn))/(v(padp) - v(padn)))
  meas ac gain_lf find ctle_gain at=1e7
  meas ac gain_10g find ctle_gain at=1e10
  meas ac front_lf find front_gain at=1e7
  meas ac front_10g find front_gain at=1e10
  let boost = db(gain_10g/gain_lf)
  echo "boost_code$code$suffix = $&boost"
  echo "front_dc_gain_code$code = $&front_lf"
  echo "front_10g_gain_code$code = $&front_10g"
end

* code 15 is the row; the last pass of the loop left it set
let boost_db = db(gain_10g/gain_lf)
let dc_gain_db = db(gain_lf)
echo "boost_db = $&boost_db"
echo "dc_gain_db = $&dc_gain_db"
set gain_lf_text = "$&gain_lf"
set gain_10g_text = "$&gain_10g"

* calibration: input opened; leak referred to the input, for 0.6 V differential there
alter Vcal dc = $vdd_text
ac dec 10 1e7 1e10
let leak = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac leak_lf find leak at=1e7
meas ac leak_10g find leak at=1e10
let cal_leak_mv = 600*leak_lf/$gain_lf_text
let cal_leak_10g_mv = 600*leak_10g/$gain_10g_text
echo "cal_leak_mv = $&cal_leak_mv"
echo "cal_leak_10g_mv = $&cal_leak_10g_mv"
op
let cal_cm = (v(xctle.g1p) + v(xctle.g1n))/2
let cal_cm_error_mv = 1000*(cal_cm - $in_cm_text)
echo "cal_cm_error_mv = $&cal_cm_error_mv"

* swing: code 0, the CTLE input overdriven to 0.6 V differential
alter Vcal dc = 0
alter V3 dc = 0
alter V2 dc = 0
alter V1 dc = 0
alter V0 dc = 0
dc Ihard 0 10m 0.25m
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)
meas dc swing_v find out_diff when in_diff=0.6
.endc
.end
