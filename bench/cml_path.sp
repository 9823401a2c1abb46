CML clock path and back end: rx_clkbuf, rx_div2, two rx_demux2, four rx_c2c
.param tshift=0

Vdd vdd 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias

* 20 GHz clock, 50 ohm per side at vdd - 0.15 V: 1.2 V open circuit is 0.6 Vppd at the termination, 10 ps 20-80 %
Vckp ckgp 0 pulse({vdd-0.45} {vdd+0.15} 0 16.67p 16.67p 8.33p 50p)
Vckn ckgn 0 pulse({vdd+0.15} {vdd-0.45} 0 16.67p 16.67p 8.33p 50p)
Rckp ckgp ckinp 50
Rckn ckgn ckinn 50
Vickb vdd vdd_clkbuf 0
xclkbuf ckinp ckinn ckp ckn vbn vdd_clkbuf 0 rx_clkbuf

* clock pairs of the two DFE flip-flops
Rf1p vdd f1p {600*res_scale}
Rf1n vdd f1n {600*res_scale}
Nf1p f1p ckp f1t 0 nmos_lvt l=20n nfin=40
Nf1n f1n ckn f1t 0 nmos_lvt l=20n nfin=40
Nf1t f1t vbn 0 0 nmos_lvt l=20n nfin=100
Rf2p vdd f2p {600*res_scale}
Rf2n vdd f2n {600*res_scale}
Nf2p f2p ckp f2t 0 nmos_lvt l=20n nfin=40
Nf2n f2n ckn f2t 0 nmos_lvt l=20n nfin=40
Nf2t f2t vbn 0 0 nmos_lvt l=20n nfin=100

Vidiv vdd vdd_div2 0
xdiv2 ckp ckn c10p c10n vbn vdd_div2 0 rx_div2

* DFE flip-flop outputs: PRBS7 at CML levels, 100 ohm per side, 10 ps 20-80 %,
* each edge 15 ps after a rising edge of the buffered clock (tshift moves them)
Vdp sdp 0 pwl(
+ 0 {vdd-0.3} {317.00p+tshift} {vdd-0.3} {333.67p+tshift} {vdd} {367.00p+tshift} {vdd}
+ {383.67p+tshift} {vdd-0.3} {617.00p+tshift} {vdd-0.3} {633.67p+tshift} {vdd} {717.00p+tshift} {vdd}
+ {733.67p+tshift} {vdd-0.3} {917.00p+tshift} {vdd-0.3} {933.67p+tshift} {vdd} {967.00p+tshift} {vdd}
+ {983.67p+tshift} {vdd-0.3} {1017.00p+tshift} {vdd-0.3} {1033.67p+tshift} {vdd} {1067.00p+tshift} {vdd}
+ {1083.67p+tshift} {vdd-0.3} {1217.00p+tshift} {vdd-0.3} {1233.67p+tshift} {vdd} {1417.00p+tshift} {vdd}
+ {1433.67p+tshift} {vdd-0.3} {1517.00p+tshift} {vdd-0.3} {1533.67p+tshift} {vdd} {1567.00p+tshift} {vdd}
+ {1583.67p+tshift} {vdd-0.3} {1717.00p+tshift} {vdd-0.3} {1733.67p+tshift} {vdd} {1767.00p+tshift} {vdd}
+ {1783.67p+tshift} {vdd-0.3} {1817.00p+tshift} {vdd-0.3} {1833.67p+tshift} {vdd} {1917.00p+tshift} {vdd}
+ {1933.67p+tshift} {vdd-0.3} {2017.00p+tshift} {vdd-0.3} {2033.67p+tshift} {vdd} {2167.00p+tshift} {vdd}
+ {2183.67p+tshift} {vdd-0.3} {2217.00p+tshift} {vdd-0.3} {2233.67p+tshift} {vdd} {2267.00p+tshift} {vdd}
+ {2283.67p+tshift} {vdd-0.3} {2317.00p+tshift} {vdd-0.3} {2333.67p+tshift} {vdd} {2367.00p+tshift} {vdd}
+ {2383.67p+tshift} {vdd-0.3} {2467.00p+tshift} {vdd-0.3} {2483.67p+tshift} {vdd} {2717.00p+tshift} {vdd}
+ {2733.67p+tshift} {vdd-0.3} {2767.00p+tshift} {vdd-0.3} {2783.67p+tshift} {vdd} {2817.00p+tshift} {vdd}
+ {2833.67p+tshift} {vdd-0.3} {3017.00p+tshift} {vdd-0.3} {3033.67p+tshift} {vdd} {3167.00p+tshift} {vdd}
+ {3183.67p+tshift} {vdd-0.3} {3317.00p+tshift} {vdd-0.3} {3333.67p+tshift} {vdd} {3367.00p+tshift} {vdd}
+ {3383.67p+tshift} {vdd-0.3} {3467.00p+tshift} {vdd-0.3} {3483.67p+tshift} {vdd} {3517.00p+tshift} {vdd}
+ {3533.67p+tshift} {vdd-0.3} )
Vdn sdn 0 pwl(
+ 0 {vdd} {317.00p+tshift} {vdd} {333.67p+tshift} {vdd-0.3} {367.00p+tshift} {vdd-0.3} {383.67p+tshift} {vdd}
+ {617.00p+tshift} {vdd} {633.67p+tshift} {vdd-0.3} {717.00p+tshift} {vdd-0.3} {733.67p+tshift} {vdd}
+ {917.00p+tshift} {vdd} {933.67p+tshift} {vdd-0.3} {967.00p+tshift} {vdd-0.3} {983.67p+tshift} {vdd}
+ {1017.00p+tshift} {vdd} {1033.67p+tshift} {vdd-0.3} {1067.00p+tshift} {vdd-0.3} {1083.67p+tshift} {vdd}
+ {1217.00p+tshift} {vdd} {1233.67p+tshift} {vdd-0.3} {1417.00p+tshift} {vdd-0.3} {1433.67p+tshift} {vdd}
+ {1517.00p+tshift} {vdd} {1533.67p+tshift} {vdd-0.3} {1567.00p+tshift} {vdd-0.3} {1583.67p+tshift} {vdd}
+ {1717.00p+tshift} {vdd} {1733.67p+tshift} {vdd-0.3} {1767.00p+tshift} {vdd-0.3} {1783.67p+tshift} {vdd}
+ {1817.00p+tshift} {vdd} {1833.67p+tshift} {vdd-0.3} {1917.00p+tshift} {vdd-0.3} {1933.67p+tshift} {vdd}
+ {2017.00p+tshift} {vdd} {2033.67p+tshift} {vdd-0.3} {2167.00p+tshift} {vdd-0.3} {2183.67p+tshift} {vdd}
+ {2217.00p+tshift} {vdd} {2233.67p+tshift} {vdd-0.3} {2267.00p+tshift} {vdd-0.3} {2283.67p+tshift} {vdd}
+ {2317.00p+tshift} {vdd} {2333.67p+tshift} {vdd-0.3} {2367.00p+tshift} {vdd-0.3} {2383.67p+tshift} {vdd}
+ {2467.00p+tshift} {vdd} {2483.67p+tshift} {vdd-0.3} {2717.00p+tshift} {vdd-0.3} {2733.67p+tshift} {vdd}
+ {2767.00p+tshift} {vdd} {2783.67p+tshift} {vdd-0.3} {2817.00p+tshift} {vdd-0.3} {2833.67p+tshift} {vdd}
+ {3017.00p+tshift} {vdd} {3033.67p+tshift} {vdd-0.3} {3167.00p+tshift} {vdd-0.3} {3183.67p+tshift} {vdd}
+ {3317.00p+tshift} {vdd} {3333.67p+tshift} {vdd-0.3} {3367.00p+tshift} {vdd-0.3} {3383.67p+tshift} {vdd}
+ {3467.00p+tshift} {vdd} {3483.67p+tshift} {vdd-0.3} {3517.00p+tshift} {vdd-0.3} {3533.67p+tshift} {vdd} )
Vep sep 0 pwl(
+ 0 {vdd} {67.00p+tshift} {vdd} {83.67p+tshift} {vdd-0.3} {117.00p+tshift} {vdd-0.3} {133.67p+tshift} {vdd}
+ {317.00p+tshift} {vdd} {333.67p+tshift} {vdd-0.3} {367.00p+tshift} {vdd-0.3} {383.67p+tshift} {vdd}
+ {467.00p+tshift} {vdd} {483.67p+tshift} {vdd-0.3} {617.00p+tshift} {vdd-0.3} {633.67p+tshift} {vdd}
+ {717.00p+tshift} {vdd} {733.67p+tshift} {vdd-0.3} {767.00p+tshift} {vdd-0.3} {783.67p+tshift} {vdd}
+ {817.00p+tshift} {vdd} {833.67p+tshift} {vdd-0.3} {917.00p+tshift} {vdd-0.3} {933.67p+tshift} {vdd}
+ {967.00p+tshift} {vdd} {983.67p+tshift} {vdd-0.3} {1017.00p+tshift} {vdd-0.3} {1033.67p+tshift} {vdd}
+ {1167.00p+tshift} {vdd} {1183.67p+tshift} {vdd-0.3} {1217.00p+tshift} {vdd-0.3} {1233.67p+tshift} {vdd}
+ {1367.00p+tshift} {vdd} {1383.67p+tshift} {vdd-0.3} {1467.00p+tshift} {vdd-0.3} {1483.67p+tshift} {vdd}
+ {1567.00p+tshift} {vdd} {1583.67p+tshift} {vdd-0.3} {1667.00p+tshift} {vdd-0.3} {1683.67p+tshift} {vdd}
+ {1717.00p+tshift} {vdd} {1733.67p+tshift} {vdd-0.3} {1767.00p+tshift} {vdd-0.3} {1783.67p+tshift} {vdd}
+ {1817.00p+tshift} {vdd} {1833.67p+tshift} {vdd-0.3} {1867.00p+tshift} {vdd-0.3} {1883.67p+tshift} {vdd}
+ {1917.00p+tshift} {vdd} {1933.67p+tshift} {vdd-0.3} {1967.00p+tshift} {vdd-0.3} {1983.67p+tshift} {vdd}
+ {2317.00p+tshift} {vdd} {2333.67p+tshift} {vdd-0.3} {2617.00p+tshift} {vdd-0.3} {2633.67p+tshift} {vdd}
+ {2667.00p+tshift} {vdd} {2683.67p+tshift} {vdd-0.3} {2917.00p+tshift} {vdd-0.3} {2933.67p+tshift} {vdd}
+ {3017.00p+tshift} {vdd} {3033.67p+tshift} {vdd-0.3} {3217.00p+tshift} {vdd-0.3} {3233.67p+tshift} {vdd}
+ {3267.00p+tshift} {vdd} {3283.67p+tshift} {vdd-0.3} {3317.00p+tshift} {vdd-0.3} {3333.67p+tshift} {vdd}
+ {3367.00p+tshift} {vdd} {3383.67p+tshift} {vdd-0.3} {3517.00p+tshift} {vdd-0.3} {3533.67p+tshift} {vdd} )
Ven sen 0 pwl(
+ 0 {vdd-0.3} {67.00p+tshift} {vdd-0.3} {83.67p+tshift} {vdd} {117.00p+tshift} {vdd}
+ {133.67p+tshift} {vdd-0.3} {317.00p+tshift} {vdd-0.3} {333.67p+tshift} {vdd} {367.00p+tshift} {vdd}
+ {383.67p+tshift} {vdd-0.3} {467.00p+tshift} {vdd-0.3} {483.67p+tshift} {vdd} {617.00p+tshift} {vdd}
+ {633.67p+tshift} {vdd-0.3} {717.00p+tshift} {vdd-0.3} {733.67p+tshift} {vdd} {767.00p+tshift} {vdd}
+ {783.67p+tshift} {vdd-0.3} {817.00p+tshift} {vdd-0.3} {833.67p+tshift} {vdd} {917.00p+tshift} {vdd}
+ {933.67p+tshift} {vdd-0.3} {967.00p+tshift} {vdd-0.3} {983.67p+tshift} {vdd} {1017.00p+tshift} {vdd}
+ {1033.67p+tshift} {vdd-0.3} {1167.00p+tshift} {vdd-0.3} {1183.67p+tshift} {vdd} {1217.00p+tshift} {vdd}
+ {1233.67p+tshift} {vdd-0.3} {1367.00p+tshift} {vdd-0.3} {1383.67p+tshift} {vdd} {1467.00p+tshift} {vdd}
+ {1483.67p+tshift} {vdd-0.3} {1567.00p+tshift} {vdd-0.3} {1583.67p+tshift} {vdd} {1667.00p+tshift} {vdd}
+ {1683.67p+tshift} {vdd-0.3} {1717.00p+tshift} {vdd-0.3} {1733.67p+tshift} {vdd} {1767.00p+tshift} {vdd}
+ {1783.67p+tshift} {vdd-0.3} {1817.00p+tshift} {vdd-0.3} {1833.67p+tshift} {vdd} {1867.00p+tshift} {vdd}
+ {1883.67p+tshift} {vdd-0.3} {1917.00p+tshift} {vdd-0.3} {1933.67p+tshift} {vdd} {1967.00p+tshift} {vdd}
+ {1983.67p+tshift} {vdd-0.3} {2317.00p+tshift} {vdd-0.3} {2333.67p+tshift} {vdd} {2617.00p+tshift} {vdd}
+ {2633.67p+tshift} {vdd-0.3} {2667.00p+tshift} {vdd-0.3} {2683.67p+tshift} {vdd} {2917.00p+tshift} {vdd}
+ {2933.67p+tshift} {vdd-0.3} {3017.00p+tshift} {vdd-0.3} {3033.67p+tshift} {vdd} {3217.00p+tshift} {vdd}
+ {3233.67p+tshift} {vdd-0.3} {3267.00p+tshift} {vdd-0.3} {3283.67p+tshift} {vdd} {3317.00p+tshift} {vdd}
+ {3333.67p+tshift} {vdd-0.3} {3367.00p+tshift} {vdd-0.3} {3383.67p+tshift} {vdd} {3517.00p+tshift} {vdd}
+ {3533.67p+tshift} {vdd-0.3} )
Rdp sdp dp 100
Rdn sdn dn 100
Rep sep ep 100
Ren sen en 100
Vidm vdd vdd_demux_data 0
xdemux_data dp dn c10p c10n evp evn odp odn vbn vdd_demux_data 0 rx_demux2
Vide vdd vdd_demux_error 0
xdemux_error ep en c10p c10n erp ern eodp eodn vbn vdd_demux_error 0 rx_demux2

Vicev vdd vdd_c2c_even 0
Vicod vdd vdd_c2c_odd 0
Vicck vdd vdd_c2c_clock 0
Vicer vdd vdd_c2c_error 0
xc2c_even evp evn ev vbn vdd_c2c_even 0 rx_c2c
xc2c_odd odp odn od vbn vdd_c2c_odd 0 rx_c2c
xc2c_clock c10p c10n ck10 vbn vdd_c2c_clock 0 rx_c2c
xc2c_error erp ern er vbn vdd_c2c_error 0 rx_c2c

* TSPC inputs: an inverter of 2 fins each, and ten TSPC clock inputs (20 fins of gate) on the clock
Nlpe le ev vdd vdd pmos_lvt l=20n nfin=2
Nlne le ev 0 0 nmos_lvt l=20n nfin=2
Nlpo lo od vdd vdd pmos_lvt l=20n nfin=2
Nlno lo od 0 0 nmos_lvt l=20n nfin=2
Nlpr lr er vdd vdd pmos_lvt l=20n nfin=2
Nlnr lr er 0 0 nmos_lvt l=20n nfin=2
Nlpc lc ck10 vdd vdd pmos_lvt l=20n nfin=2
Nlnc lc ck10 0 0 nmos_lvt l=20n nfin=2
Nlpt lt ck10 vdd vdd pmos_lvt l=20n nfin=10
Nlnt lt ck10 0 0 nmos_lvt l=20n nfin=10

.options method=gear noinit
.control
tran 0.25p 3600p 0 0.5p
let vh = v(vdd)[0]/2
let ck20 = v(ckp) - v(ckn)
let ck10d = v(c10p) - v(c10n)

* supply currents, mA, over the last 1.2 ns
let ta = 2400p
let tb = 3600p
meas tran iclkbuf avg i(vickb) from=$&ta to=$&tb
meas tran idiv avg i(vidiv) from=$&ta to=$&tb
meas tran idm avg i(vidm) from=$&ta to=$&tb
meas tran ide avg i(vide) from=$&ta to=$&tb
meas tran icev avg i(vicev) from=$&ta to=$&tb
meas tran icod avg i(vicod) from=$&ta to=$&tb
meas tran icck avg i(vicck) from=$&ta to=$&tb
meas tran icer avg i(vicer) from=$&ta to=$&tb

* clock buffer: levels 12 ps before a crossing, 20-80 % edges
meas tran tc1 when ck20=0 rise=20
meas tran tc2 when ck20=0 fall=20
let tc1h = tc1 - 12p
let tc2h = tc2 - 12p
meas tran ckhi find v(ckp) at=$&tc2h
meas tran cklo find v(ckp) at=$&tc1h
let v20 = cklo + 0.2*(ckhi - cklo)
let v80 = cklo + 0.8*(ckhi - cklo)
meas tran r20 when v(ckp)=$&v20 rise=20
meas tran r80 when v(ckp)=$&v80 rise=20
meas tran f80 when v(ckp)=$&v80 fall=20
meas tran f20 when v(ckp)=$&v20 fall=20
meas tran tin when v(ckinp)=v(ckinn) rise=20
meas tran tbuf when ck20=0 rise=20

* divider: first output edge, levels 25 ps before a crossing
meas tran tdiv1 when ck10d=0 cross=1
meas tran td1 when ck10d=0 rise=10
meas tran td2 when ck10d=0 fall=10
let td1h = td1 - 25p
let td2h = td2 - 25p
meas tran c10hi find v(c10p) at=$&td2h
meas tran c10lo find v(c10p) at=$&td1h

* converter on the clock: duty and delay
meas tran tr1 when v(ck10)=$&vh rise=1 from=$&ta
meas tran tf1 when v(ck10)=$&vh fall=1 from=tr1
meas tran tr2 when v(ck10)=$&vh rise=2 from=$&ta
meas tran tcr when ck10d=0 rise=1 from=$&ta
meas tran tcf when ck10d=0 fall=1 from=$&ta
meas tran tor when v(ck10)=$&vh rise=1 from=tcr
meas tran tof when v(ck10)=$&vh fall=1 from=tcf

* divider delay: from the 20 GHz falling edge before an output edge
let tcf40 = tcf - 40p
meas tran tdivin when ck20=0 fall=1 from=$&tcf40

* demultiplexer: even output levels 25 ps before a crossing of its own
let evd = v(evp) - v(evn)
meas tran te1 when evd=0 rise=3
meas tran te2 when evd=0 fall=3
let te1h = te1 - 25p
let te2h = te2 - 25p
meas tran evhi find v(evp) at=$&te2h
meas tran evlo find v(evp) at=$&te1h

* data: sample even, odd and error at the converted clock's falling edges from 1 ns on
compose ev_ref values 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1
compose od_ref values 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1
compose er_ref values 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0
meas tran ts0 when v(ck10)=$&vh fall=1 from=1n
let nerr = 0
let nbit = 0
let k = 0
while k < 22
  let ts = ts0 + k*100p
  meas tran sev find v(ev) at=$&ts
  meas tran sod find v(od) at=$&ts
  meas tran ser find v(er) at=$&ts
  if (sev gt vh) ne ev_ref[k]
    let nerr = nerr + 1
  end
  if (sod gt vh) ne od_ref[k]
    let nerr = nerr + 1
  end
  if (ser gt vh) ne er_ref[k]
    let nerr = nerr + 1
  end
  let nbit = nbit + 3
  let k = k + 1
end

let i_clkbuf_ma = iclkbuf*1e3
let i_div2_ma = idiv*1e3
let i_demux_data_ma = idm*1e3
let i_demux_error_ma = ide*1e3
let i_c2c_even_ma = icev*1e3
let i_c2c_odd_ma = icod*1e3
let i_c2c_clock_ma = icck*1e3
let i_c2c_error_ma = icer*1e3
let clkbuf_swing_v = ckhi - cklo
let clkbuf_rise_ps = (r80 - r20)*1e12
let clkbuf_fall_ps = (f20 - f80)*1e12
let clkbuf_delay_ps = (tbuf - tin)*1e12
let div2_swing_v = c10hi - c10lo
let demux_swing_v = evhi - evlo
let div2_first_edge_ps = tdiv1*1e12
let div2_delay_ps = (tcf - tdivin)*1e12
let c2c_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
let c2c_delay_rise_ps = (tor - tcr)*1e12
let c2c_delay_fall_ps = (tof - tcf)*1e12
let first_sample_ps = ts0*1e12
let cml_errors = nerr
let cml_bits = nbit
echo "i_clkbuf_ma = $&i_clkbuf_ma"
echo "i_div2_ma = $&i_div2_ma"
echo "i_demux_data_ma = $&i_demux_data_ma"
echo "i_demux_error_ma = $&i_demux_error_ma"
echo "i_c2c_even_ma = $&i_c2c_even_ma"
echo "i_c2c_odd_ma = $&i_c2c_odd_ma"
echo "i_c2c_clock_ma = $&i_c2c_clock_ma"
echo "i_c2c_error_ma = $&i_c2c_error_ma"
echo "clkbuf_swing_v = $&clkbuf_swing_v"
echo "clkbuf_rise_ps = $&clkbuf_rise_ps"
echo "clkbuf_fall_ps = $&clkbuf_fall_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "div2_swing_v = $&div2_swing_v"
echo "demux_swing_v = $&demux_swing_v"
echo "div2_first_edge_ps = $&div2_first_edge_ps"
echo "div2_delay_ps = $&div2_delay_ps"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "c2c_delay_rise_ps = $&c2c_delay_rise_ps"
echo "c2c_delay_fall_ps = $&c2c_delay_fall_ps"
echo "first_sample_ps = $&first_sample_ps"
echo "cml_errors = $&cml_errors"
echo "cml_bits = $&cml_bits"
.endc
.end
