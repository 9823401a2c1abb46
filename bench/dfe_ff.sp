dfe_ff: merged-summer DFE flip-flops at 20 GHz, tap settling, aperture, gain, swing, trim and DAC reach
* Four rx_dfe_ff instances share one 20 GHz clock (sampling edges at k*50 ps at the source):
*   xdata, xerror: wired as in the slice (data fb = own q, error fb = data q, same tap code, full tap;
*     error at full-scale threshold; both trims at +full scale for bits 1-12, -full scale from bit 13,
*     with the threshold sign flipped there too, so both regenerated states are seen at full scale).
*   xgain: DC threshold searches (tap, threshold and trim reach), tracking gain and aperture; sigvt=0.
*   xtap: threshold shift against the arrival time of fb; sigvt=0, tap code 16 of 31 to stay linear.
*
* Threshold shift (tap_settle_ps). The merged summer has no node that holds input minus threshold:
* the master adds input and tap currents on its loads only while it tracks, and the decision is the
* sign of the master differential where regeneration starts. So the threshold the next bit sees is
* the tap's part of that differential at the sampling edge, over the tracking gain. xtap gets a test
* bit at zero input after a strong set bit (same previous state each time) and an fb edge s ps before
* the test bit's sampling edge; F(s) is the tap's part of the master differential at that edge, as a
* fraction of its value with fb settled a whole UI earlier (s = 48 ps, the earliest the loop can
* deliver it). s90 is the smallest s with F >= 0.9. In the loop fb crosses clk_to_q_ps after the
* edge that launches it, so a sampling edge clk_to_q_ps + s90 after the launching edge sees 90 % of
* the shift: tap_settle_ps = clk_to_q_ps + s90, timed from that launching edge. The slice samples 50 ps
* after it.

.param h1=0.2 gainoffset=0 p1tap=0 p1thr=0 p1trim=0 p1trimsign=0

* supplies: the bias and probes, then each slice instance with its own DACs
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vdde vdde 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias

* clock: CML levels behind 100 ohm a side, 10 ps 20-80 % edges, (ckp - ckn) rising at k*50 ps
Vckp ckps 0 pulse({vdd-0.3} {vdd} 41.667p 16.667p 16.667p 8.333p 50p)
Vckn ckns 0 pulse({vdd} {vdd-0.3} 41.667p 16.667p 16.667p 8.333p 50p)
Rckp ckps ckp 100
Rckn ckns ckn 100

* data into xdata and xerror: 0.12*b(k) + h1*b(k-1), h1 at the tap's reach, b = 1 1 1 0 1 0 0 1 1 0 1 1 1 0 0 1 0 1 1 0 0 0 1 0 1 (k = 0..24)
Vpata pata 0 pwl( 0.000p 1 105.000p 1 115.000p -1 155.000p -1 165.000p 1 205.000p 1 215.000p -1 305.000p -1
+ 315.000p 1 405.000p 1 415.000p -1 455.000p -1 465.000p 1 605.000p 1 615.000p -1 705.000p -1 715.000p 1
+ 755.000p 1 765.000p -1 805.000p -1 815.000p 1 905.000p 1 915.000p -1 1055.000p -1 1065.000p 1 1105.000p 1
+ 1115.000p -1 1155.000p -1 1165.000p 1)
Vpatb patb 0 pwl( 0.000p 1 155.000p 1 165.000p -1 205.000p -1 215.000p 1 255.000p 1 265.000p -1 355.000p -1
+ 365.000p 1 455.000p 1 465.000p -1 505.000p -1 515.000p 1 655.000p 1 665.000p -1 755.000p -1 765.000p 1
+ 805.000p 1 815.000p -1 855.000p -1 865.000p 1 955.000p 1 965.000p -1 1105.000p -1 1115.000p 1 1155.000p 1
+ 1165.000p -1)
Edin din 0 vol='0.12*v(pata)+h1*v(patb)'
Edp dps 0 vol='vdd-0.15+v(din)/2'
Edn dns 0 vol='vdd-0.15-v(din)/2'
Rdp dps dp 100
Rdn dns dn 100

* slice instances and their DACs: full tap (+), full threshold, full trim
Vsgn segment 0 pwl(0 0 600p 0 610p {vdd})
xtapd 0 vdd vdd vdd vdd vdd tapdp tapdn vbn vddd 0 rx_idac unit=5 lower=7
xtrimd segment vdd vdd vdd vdd vdd trimdp trimdn vbn vddd 0 rx_idac unit=1 lower=3
xdata dp dn ckp ckn qdp qdn qdp qdn tapdp tapdn thrdp thrdn trimdp trimdn vbn vddd 0 rx_dfe_ff
xtape 0 vdd vdd vdd vdd vdd tapep tapen vbn vdde 0 rx_idac unit=5 lower=7
xthr segment vdd vdd vdd vdd vdd threp thren vbn vdde 0 rx_idac unit=5 lower=8
xtrime segment vdd vdd vdd vdd vdd trimep trimen vbn vdde 0 rx_idac unit=1 lower=3
xerror dp dn ckp ckn qep qen qdp qdn tapep tapen threp thren trimep trimen vbn vdde 0 rx_dfe_ff

* demux input stand-in on each q
xloadd qdp qdn vbn vdd 0 demux_input
xloade qep qen vbn vdd 0 demux_input
.subckt demux_input inp inn vbn vdd vss
Nip drn inp tail vss nmos_lvt l=20n nfin=16
Nin drp inn tail vss nmos_lvt l=20n nfin=16
Ntl tail vbn vss vss nmos_lvt l=20n nfin=20
Rp vdd drp 3k
Rn vdd drn 3k
.ends demux_input

* gain and aperture probe: set bits +-0.1 V, test bits +-10 mV, then +20 mV with 40 mV pulses of 5 ps
Vgain gainlevel 0 pwl( 0.000p 0 5.000p 0 15.000p 0.1 255.000p 0.1 265.000p 0.01 305.000p 0.01 315.000p 0.1
+ 355.000p 0.1 365.000p -0.01 405.000p -0.01 415.000p -0.1 455.000p -0.1 465.000p 0.01 505.000p 0.01 515.000p
+ -0.1 555.000p -0.1 565.000p -0.01 605.000p -0.01 615.000p 0.02)
Vpulse gainpulse 0 pwl( 0 0 760.500p 0 762.500p 0.04 765.500p 0.04 767.500p 0 813.500p 0 815.500p 0.04 818.500p
+ 0.04 820.500p 0 866.500p 0 868.500p 0.04 871.500p 0.04 873.500p 0 919.500p 0 921.500p 0.04 924.500p 0.04
+ 926.500p 0 972.500p 0 974.500p 0.04 977.500p 0.04 979.500p 0 1025.500p 0 1027.500p 0.04 1030.500p 0.04
+ 1032.500p 0 1078.500p 0 1080.500p 0.04 1083.500p 0.04 1085.500p 0 1131.500p 0 1133.500p 0.04 1136.500p 0.04
+ 1138.500p 0 1184.500p 0 1186.500p 0.04 1189.500p 0.04 1191.500p 0 1237.500p 0 1239.500p 0.04 1242.500p 0.04
+ 1244.500p 0 1290.500p 0 1292.500p 0.04 1295.500p 0.04 1297.500p 0 1343.500p 0 1345.500p 0.04 1348.500p 0.04
+ 1350.500p 0 1396.500p 0 1398.500p 0.04 1401.500p 0.04 1403.500p 0 1449.500p 0 1451.500p 0.04 1454.500p 0.04
+ 1456.500p 0 1502.500p 0 1504.500p 0.04 1507.500p 0.04 1509.500p 0 1555.500p 0 1557.500p 0.04 1560.500p 0.04
+ 1562.500p 0)
Vsearch search 0 0
Egp gps 0 vol='vdd-0.15+(v(gainlevel)+v(gainpulse)+v(search))/2'
Egn gns 0 vol='vdd-0.15-(v(gainlevel)+v(gainpulse)+v(search))/2'
Rgp gps gp 100
Rgn gns gn 100
Vgfbp gfbp 0 {vdd}
Vgfbn gfbn 0 {vdd-0.3}
Vgtap gtap 0 {p1tap*vdd}
Vgthr gthr 0 {p1thr*vdd}
Vgtrim gtrim 0 {p1trim*vdd}
Vgtrims gtrims 0 {p1trimsign*vdd}
xgtap 0 gtap gtap gtap gtap gtap gtapp gtapn vbn vdd 0 rx_idac unit=5 lower=7
xgthr 0 gthr gthr gthr gthr gthr gthrp gthrn vbn vdd 0 rx_idac unit=5 lower=8
xgtrim gtrims gtrim gtrim gtrim gtrim gtrim gtrimp gtrimn vbn vdd 0 rx_idac unit=1 lower=3
xgain gp gn ckp ckn qgp qgn gfbp gfbn gtapp gtapn gthrp gthrn gtrimp gtrimn vbn vdd 0 rx_dfe_ff sigvt=0
xloadg qgp qgn vbn vdd 0 demux_input

* tap probe: set bits +0.3 V, test bits 0 V; fb from a CML source, 10 ps 20-80 % edges
Vset setlevel 0 pwl( 0.000p 1 205.000p 1 215.000p 0 255.000p 0 265.000p 1 305.000p 1 315.000p 0 355.000p 0
+ 365.000p 1 405.000p 1 415.000p 0 455.000p 0 465.000p 1 505.000p 1 515.000p 0 555.000p 0 565.000p 1 605.000p 1
+ 615.000p 0 655.000p 0 665.000p 1 705.000p 1 715.000p 0 755.000p 0 765.000p 1 805.000p 1 815.000p 0 855.000p 0
+ 865.000p 1 905.000p 1 915.000p 0 955.000p 0 965.000p 1 1005.000p 1 1015.000p 0 1055.000p 0 1065.000p 1
+ 1105.000p 1 1115.000p 0 1155.000p 0 1165.000p 1 1205.000p 1 1215.000p 0 1255.000p 0 1265.000p 1 1305.000p 1
+ 1315.000p 0 1355.000p 0 1365.000p 1 1405.000p 1 1415.000p 0 1455.000p 0 1465.000p 1)
Vfbpat fbpattern 0 pwl( 0.000p -1 196.000p -1 208.000p 1 264.000p 1 276.000p -1 324.000p -1 336.000p 1 364.000p
+ 1 376.000p -1 428.000p -1 440.000p 1 464.000p 1 476.000p -1 532.000p -1 544.000p 1 564.000p 1 576.000p -1
+ 634.000p -1 646.000p 1 664.000p 1 676.000p -1 736.000p -1 748.000p 1 764.000p 1 776.000p -1 838.000p -1
+ 850.000p 1 864.000p 1 876.000p -1 940.000p -1 952.000p 1 964.000p 1 976.000p -1 1042.000p -1 1054.000p 1
+ 1064.000p 1 1076.000p -1 1144.000p -1 1156.000p 1 1164.000p 1 1176.000p -1 1246.000p -1 1258.000p 1 1264.000p
+ 1 1276.000p -1 1348.000p -1 1360.000p 1 1364.000p 1 1376.000p -1)
Etp tps 0 vol='vdd-0.15+0.15*v(setlevel)'
Etn tns 0 vol='vdd-0.15-0.15*v(setlevel)'
Rtp tps tp 100
Rtn tns tn 100
Efp tfbps 0 vol='vdd-0.15+0.15*v(fbpattern)'
Efn tfbns 0 vol='vdd-0.15-0.15*v(fbpattern)'
Rfp tfbps tfbp 100
Rfn tfbns tfbn 100
xttap 0 vdd 0 0 0 0 ttapp ttapn vbn vdd 0 rx_idac unit=5 lower=7
xtap tp tn ckp ckn qtp qtn tfbp tfbn ttapp ttapn tidle1 tidle2 tidle3 tidle4 vbn vdd 0 rx_dfe_ff sigvt=0
xloadt qtp qtn vbn vdd 0 demux_input

.control
set noaskquit

* reach of the DACs: DC zero of the master differential of xgain while it tracks (clocks at their
* t = 0 levels), with one DAC at full scale at a time; fb of xgain is held at +1
dc vsearch -0.05 0.05 0.5m
let dz = v(xgain.sump) - v(xgain.sumn)
meas dc search_zero when dz=0
set at_zero = $&search_zero
alterparam p1tap=1
reset
dc vsearch 0 0.5 2m
let dz = v(xgain.sump) - v(xgain.sumn)
meas dc search_tap when dz=0
set at_tap = $&search_tap
alterparam p1tap=0
alterparam p1thr=1
reset
dc vsearch 0 0.5 2m
let dz = v(xgain.sump) - v(xgain.sumn)
meas dc search_thr when dz=0
set at_thr = $&search_thr
alterparam p1thr=0
alterparam p1trim=1
reset
dc vsearch -0.1 0.1 0.5m
let dz = v(xgain.sump) - v(xgain.sumn)
meas dc search_trimp when dz=0
set at_trimp = $&search_trimp
alterparam p1trimsign=1
reset
dc vsearch -0.1 0.1 0.5m
let dz = v(xgain.sump) - v(xgain.sumn)
meas dc search_trimn when dz=0
set at_trimn = $&search_trimn
let tap_fs_mv = 1000*($at_tap - $at_zero)
let thr_fs_mv = 1000*($at_thr - $at_zero)
let trim_pos_mv = 1000*($at_trimp - $at_zero)
let trim_neg_mv = 1000*($at_zero - $at_trimn)
echo "tap_fs_mv = $&tap_fs_mv"
echo "thr_fs_mv = $&thr_fs_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"

* the data pattern's h1 at the tap's reach
let h1set = $at_tap - $at_zero
alterparam p1trim=0
alterparam p1trimsign=0
alterparam h1 = $&h1set
reset
tran 1p 1.65n
let iddd = -i(vddd)
let idde = -i(vdde)
linearize v(ckp) v(ckn) v(qdp) v(qdn) v(xdata.sump) v(xdata.sumn) v(xerror.sump) v(xerror.sumn) v(xgain.sump) v(xgain.sumn) v(xtap.sump) v(xtap.sumn) iddd idde
let ck = v(ckp) - v(ckn)
let qd = v(qdp) - v(qdn)
let md = v(xdata.sump) - v(xdata.sumn)
let me = v(xerror.sump) - v(xerror.sumn)
let mg = v(xgain.sump) - v(xgain.sumn)
let mt = v(xtap.sump) - v(xtap.sumn)

* clock edge at the pins: delay of the rising crossing near 500 ps (grid of 1 ps)
let i = 490
let ckdelay = -1
while i < 540
  if ck[i] < 0 and ck[i+1] >= 0
    let ckdelay = i + ck[i]/(ck[i] - ck[i+1]) - 500
    break
  end
  let i = i + 1
end
echo "clock_delay_ps = $&ckdelay"

* data flip-flop: clock to q at every change of q, decisions, swings, supply current
let bits = vector(25)
compose bits values 1 1 1 0 1 0 0 1 1 0 1 1 1 0 0 1 0 1 1 0 0 0 1 0 1
let k = 4
let ncq = 0
let sumcq = 0
let errors = 0
let qswing = 10
let mswing = 10
let eswing = 10
while k <= 24
  let te = k*50 + ckdelay
  let ie = floor(te)
  let level = qd[ie + 45]
  if (level > 0) ne (bits[k] > 0)
    let errors = errors + 1
  end
  if abs(level) < qswing
    let qswing = abs(level)
  end
  let mlevel = abs(md[ie + 23])
  if mlevel < mswing
    let mswing = mlevel
  end
  if k < 11 or k > 14
    let elevel = abs(me[ie + 23])
    if elevel < eswing
      let eswing = elevel
    end
  end
  if bits[k] ne bits[k-1]
    let j = ie
    while j < ie + 45
      if (qd[j] < 0 and qd[j+1] >= 0) or (qd[j] > 0 and qd[j+1] <= 0)
        let ncq = ncq + 1
        let sumcq = sumcq + (j + qd[j]/(qd[j] - qd[j+1]) - te)
        break
      end
      let j = j + 1
    end
  end
  let k = k + 1
end
let clk_to_q_ps = sumcq/max(ncq, 1)
let q_swing_mv = 1000*qswing
let swing_tap_fs_mv = 1000*mswing
let swing_thr_fs_mv = 1000*eswing
echo "data_errors = $&errors"
echo "clk_to_q_transitions = $&ncq"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "q_swing_mv = $&q_swing_mv"
echo "swing_tap_fs_mv = $&swing_tap_fs_mv"
echo "swing_thr_fs_mv = $&swing_thr_fs_mv"

* supply current per instance, its DACs included, over bits 4 to 24
let i0 = floor(4*50 + ckdelay)
let i1 = i0 + 20*50
let idd_data_ma = 1000*mean(iddd[i0,i1])
let idd_error_ma = 1000*mean(idde[i0,i1])
let idd_ma = max(idd_data_ma, idd_error_ma)
echo "idd_data_ma = $&idd_data_ma"
echo "idd_error_ma = $&idd_error_ma"
echo "idd_ma = $&idd_ma"

* The start of regeneration is the clock's 50 % crossing at the pins (tstart = 0). The input still
* moves the decision for about 3 ps after it, which this readout leaves out of the aperture.
let tstart = 0
* tracking gain: master differential at the start of regeneration over the input, test bits 6, 8, 10, 12
let g6 = mg[floor(300 + ckdelay + tstart)]
let g8 = mg[floor(400 + ckdelay + tstart)]
let g10 = mg[floor(500 + ckdelay + tstart)]
let g12 = mg[floor(600 + ckdelay + tstart)]
let track_gain = ((g6 - g8) + (g10 - g12))/2/0.02
let gain_one = (g6 - g8)/0.02
let gain_zero = (g10 - g12)/0.02
echo "track_gain_prev_one = $&gain_one"
echo "track_gain_prev_zero = $&gain_zero"
echo "track_gain = $&track_gain"

* aperture: pulse response at the sampling edge against the pulse centre u = -36 + 3j ps
let base = (mg[floor(14*50 + ckdelay + tstart)] + mg[floor(15*50 + ckdelay + tstart)] + mg[floor(32*50 + ckdelay + tstart)])/3
let resp = vector(16)
let u = vector(16)
let j = 0
let peak = 0
let area = 0
let moment = 0
while j < 16
  let u[j] = -36 + 3*j - ckdelay
  let resp[j] = mg[floor((16 + j)*50 + ckdelay + tstart)] - base
  if resp[j] > peak
    let peak = resp[j]
  end
  let area = area + resp[j]
  let moment = moment + resp[j]*u[j]
  let j = j + 1
end
let aperture_center_ps = moment/area
let j = 1
let lo = u[0]
let hi = u[15]
while j < 16
  if resp[j-1] < peak/2 and resp[j] >= peak/2
    let lo = u[j-1] + 3*(peak/2 - resp[j-1])/(resp[j] - resp[j-1])
  end
  if resp[j-1] >= peak/2 and resp[j] < peak/2
    let hi = u[j-1] + 3*(resp[j-1] - peak/2)/(resp[j-1] - resp[j])
  end
  let j = j + 1
end
let aperture_width_ps = hi - lo
print u resp
echo "aperture_center_ps = $&aperture_center_ps"
echo "aperture_width_ps = $&aperture_width_ps"

* tap settling: F(s) at test bits 5 + 2j; j = 12 has no fb edge
let never = mt[floor((5 + 24)*50 + ckdelay + tstart)]
let final = mt[floor(5*50 + ckdelay + tstart)] - never
let frac = vector(12)

let j = 0
compose sraw values 52 24 20 16 14 12 10 8 6 4 2 0
let sval = sraw - 4
while j < 12
  let frac[j] = (mt[floor((5 + 2*j)*50 + ckdelay + tstart)] - never)/final
  let j = j + 1
end
print sval frac
let s90 = sval[11]
let j = 1
while j < 12
  if frac[j] < 0.9
    let s90 = sval[j] + (sval[j-1] - sval[j])*(0.9 - frac[j])/(frac[j-1] - frac[j])
    break
  end
  let j = j + 1
end
let tap_settle_ps = clk_to_q_ps + s90
echo "tap_s90_ps = $&s90"
echo "tap_settle_ps = $&tap_settle_ps"
.endc
.end
