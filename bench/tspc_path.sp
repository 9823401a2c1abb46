TSPC back end: rx_clkdiv, rx_deser8 and rx_retime with PRBS7 at 10 Gb/s

* An operating point can't settle the dynamic nodes, so the supply ramps up from zero (uic).
Vdd vdd 0 pwl(0 0 100p {vdd})
Vidiv vdd vdd_div 0
Videser vdd vdd_deser 0
Viodd vdd vdd_odd 0
Viret vdd vdd_ret 0

* ck: 10 GHz, 10 ps edges into the c2c's 6-fin output inverter; d the same way, 15 ps after ck rises
Vckin ckin 0 pulse({vdd} 0 95p 10p 10p 40p 100p)
Nckp ck ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn ck ckin 0 0 nmos_lvt l=20n nfin=6
Vdin din 0 pwl(
+ 0.0p {0*vdd} 710.0p {0*vdd} 720.0p {1*vdd} 1310.0p {1*vdd} 1320.0p {0*vdd} 1410.0p {0*vdd} 1420.0p {1*vdd} 1910.0p {1*vdd}
+ 1920.0p {0*vdd} 2110.0p {0*vdd} 2120.0p {1*vdd} 2510.0p {1*vdd} 2520.0p {0*vdd} 2610.0p {0*vdd} 2620.0p {1*vdd} 2710.0p {1*vdd}
+ 2720.0p {0*vdd} 2810.0p {0*vdd} 2820.0p {1*vdd} 3110.0p {1*vdd} 3120.0p {0*vdd} 3510.0p {0*vdd} 3520.0p {1*vdd} 3710.0p {1*vdd}
+ 3720.0p {0*vdd} 3810.0p {0*vdd} 3820.0p {1*vdd} 4110.0p {1*vdd} 4120.0p {0*vdd} 4210.0p {0*vdd} 4220.0p {1*vdd} 4310.0p {1*vdd}
+ 4320.0p {0*vdd} 4510.0p {0*vdd} 4520.0p {1*vdd} 4710.0p {1*vdd} 4720.0p {0*vdd} 5010.0p {0*vdd} 5020.0p {1*vdd} 5110.0p {1*vdd}
+ 5120.0p {0*vdd} 5210.0p {0*vdd} 5220.0p {1*vdd} 5310.0p {1*vdd} 5320.0p {0*vdd} 5410.0p {0*vdd} 5420.0p {1*vdd} 5610.0p {1*vdd}
+ 5620.0p {0*vdd} 6110.0p {0*vdd} 6120.0p {1*vdd} 6210.0p {1*vdd} 6220.0p {0*vdd} 6310.0p {0*vdd} 6320.0p {1*vdd} 6710.0p {1*vdd}
+ 6720.0p {0*vdd}
+ )
Ndp d din vdd vdd pmos_lvt l=20n nfin=6
Ndn d din 0 0 nmos_lvt l=20n nfin=6
* the error path carries the same stream through its own converter stand-in
Nerp er din vdd vdd pmos_lvt l=20n nfin=6
Nern er din 0 0 nmos_lvt l=20n nfin=6
Vrst rstn 0 pwl(0 0 480p 0 500p {vdd})

xdiv ck rstn ck5 ck2p5 ck1g25 ck625 vdd_div 0 rx_clkdiv
xdes d ck ck5 ck2p5 ck1g25 q7 q6 q5 q4 q3 q2 q1 q0 vdd_deser 0 rx_deser8
xret er ck ck1g25 err vdd_ret 0 rx_retime

* the odd deserialiser as the gate load it puts on each clock (5 fins a flop)
Noddckp oddck ck vdd_odd vdd_odd pmos_lvt l=20n nfin=1
Noddckn oddck ck 0 0 nmos_lvt l=20n nfin=1
Noddck5p oddck5 ck5 vdd_odd vdd_odd pmos_lvt l=20n nfin=8
Noddck5n oddck5 ck5 0 0 nmos_lvt l=20n nfin=8
Noddck2p5p oddck2p5 ck2p5 vdd_odd vdd_odd pmos_lvt l=20n nfin=15
Noddck2p5n oddck2p5 ck2p5 0 0 nmos_lvt l=20n nfin=15
Noddck1g25p oddck1g25 ck1g25 vdd_odd vdd_odd pmos_lvt l=20n nfin=30
Noddck1g25n oddck1g25 ck1g25 0 0 nmos_lvt l=20n nfin=30
* the logic's inputs
Nlq0p lq0 q0 vdd vdd pmos_lvt l=20n nfin=1
Nlq0n lq0 q0 0 0 nmos_lvt l=20n nfin=1
Nlq1p lq1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nlq1n lq1 q1 0 0 nmos_lvt l=20n nfin=1
Nlq2p lq2 q2 vdd vdd pmos_lvt l=20n nfin=1
Nlq2n lq2 q2 0 0 nmos_lvt l=20n nfin=1
Nlq3p lq3 q3 vdd vdd pmos_lvt l=20n nfin=1
Nlq3n lq3 q3 0 0 nmos_lvt l=20n nfin=1
Nlq4p lq4 q4 vdd vdd pmos_lvt l=20n nfin=1
Nlq4n lq4 q4 0 0 nmos_lvt l=20n nfin=1
Nlq5p lq5 q5 vdd vdd pmos_lvt l=20n nfin=1
Nlq5n lq5 q5 0 0 nmos_lvt l=20n nfin=1
Nlq6p lq6 q6 vdd vdd pmos_lvt l=20n nfin=1
Nlq6n lq6 q6 0 0 nmos_lvt l=20n nfin=1
Nlq7p lq7 q7 vdd vdd pmos_lvt l=20n nfin=1
Nlq7n lq7 q7 0 0 nmos_lvt l=20n nfin=1
Nlerrp lerr err vdd vdd pmos_lvt l=20n nfin=1
Nlerrn lerr err 0 0 nmos_lvt l=20n nfin=1
Nlck625p lck625 ck625 vdd vdd pmos_lvt l=20n nfin=4
Nlck625n lck625 ck625 0 0 nmos_lvt l=20n nfin=4

.save v(ck) v(ck5) v(ck2p5) v(ck1g25) v(ck625) v(d) v(er) v(err) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdes.ckd) v(xdes.bit) v(xdes.s5halfq) v(xdes.w5_1) v(xdes.w5_0) v(xdes.s2p5_1halfq) v(xdes.s2p5_0halfq) v(xdes.w2p5_0) v(xdes.w2p5_1) v(xdes.w2p5_2) v(xdes.w2p5_3) v(xdes.s1g25_0halfq) v(xdes.s1g25_1halfq) v(xdes.s1g25_2halfq) v(xdes.s1g25_3halfq) v(xret.ckd) v(xret.bit) v(xret.held) v(xret.picked)
.save i(vidiv) i(videser) i(viret)
.control
tran 0.5p 6.6n 0 1p uic
linearize
let th = 0.5 * vecmax(v(vdd))
let tfrom = 1.7000e-09
let tto = 6.5000e-09

* words at the ck625 edges, both of them, as the logic takes them
compose expect values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
let errors = 0
let errq6 = 0
meas tran tw when v(ck625)=$&th cross=3 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
meas tran tw when v(ck625)=$&th cross=4 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
meas tran tw when v(ck625)=$&th cross=5 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
meas tran tw when v(ck625)=$&th cross=6 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
meas tran tw when v(ck625)=$&th cross=7 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
meas tran tw when v(ck625)=$&th cross=8 td=5.0000e-10
meas tran vq find v(q0) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q1) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q2) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q3) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q4) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q5) at=$&tw
let errors = errors + abs((vq gt th) - 1)
meas tran vq find v(q6) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran vq find v(q7) at=$&tw
let errors = errors + abs((vq gt th) - 0)
meas tran ve find v(err) at=$&tw
meas tran v6 find v(q6) at=$&tw
let errq6 = errq6 + abs((ve gt th) - (v6 gt th))
let bits = 48
echo "deser_bits = $&bits"
echo "deser_errors = $&errors"
let words = 6
echo "err_words = $&words"
echo "err_q6_mismatches = $&errq6"

* capture timing from the crossings at half supply
let su_stage0 = 1
let ho_stage0 = 1
* fall crossings of xdes.ckd
let b = v(xdes.ckd) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db lt 0) * (n - 1) + 0.5)
let e_xdes_ckd_fall = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.ckd)=$&th fall=$&k
  let e_xdes_ckd_fall[k-1] = tx
  let k = k + 1
end
* cross crossings of d
let b = v(d) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_d = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(d)=$&th cross=$&k
  let c_d[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_xdes_ckd_fall)
  let tc = e_xdes_ckd_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_d
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage0
        let su_stage0 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage0
        let ho_stage0 = cand
      end
    end
  end
  let k = k + 1
end
let su_stage0 = su_stage0 * 1e12
let ho_stage0 = ho_stage0 * 1e12
echo "setup_stage0_ps = $&su_stage0"
echo "hold_stage0_ps = $&ho_stage0"

let su_stage1 = 1
let ho_stage1 = 1
* rise crossings of ck5
let b = v(ck5) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db gt 0) * (n - 1) + 0.5)
let e_ck5_rise = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck5)=$&th rise=$&k
  let e_ck5_rise[k-1] = tx
  let k = k + 1
end
* cross crossings of xdes.bit
let b = v(xdes.bit) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_bit = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.bit)=$&th cross=$&k
  let c_xdes_bit[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck5_rise)
  let tc = e_ck5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_bit
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage1
        let su_stage1 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage1
        let ho_stage1 = cand
      end
    end
  end
  let k = k + 1
end
* fall crossings of ck5
let b = v(ck5) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db lt 0) * (n - 1) + 0.5)
let e_ck5_fall = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck5)=$&th fall=$&k
  let e_ck5_fall[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck5_fall)
  let tc = e_ck5_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_bit
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage1
        let su_stage1 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage1
        let ho_stage1 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s5halfq
let b = v(xdes.s5halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s5halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s5halfq)=$&th cross=$&k
  let c_xdes_s5halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck5_rise)
  let tc = e_ck5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s5halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage1
        let su_stage1 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage1
        let ho_stage1 = cand
      end
    end
  end
  let k = k + 1
end
let su_stage1 = su_stage1 * 1e12
let ho_stage1 = ho_stage1 * 1e12
echo "setup_stage1_ps = $&su_stage1"
echo "hold_stage1_ps = $&ho_stage1"

let su_stage2 = 1
let ho_stage2 = 1
* rise crossings of ck2p5
let b = v(ck2p5) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db gt 0) * (n - 1) + 0.5)
let e_ck2p5_rise = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck2p5)=$&th rise=$&k
  let e_ck2p5_rise[k-1] = tx
  let k = k + 1
end
* cross crossings of xdes.w5_1
let b = v(xdes.w5_1) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w5_1 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w5_1)=$&th cross=$&k
  let c_xdes_w5_1[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_rise)
  let tc = e_ck2p5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w5_1
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
* fall crossings of ck2p5
let b = v(ck2p5) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db lt 0) * (n - 1) + 0.5)
let e_ck2p5_fall = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck2p5)=$&th fall=$&k
  let e_ck2p5_fall[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_fall)
  let tc = e_ck2p5_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w5_1
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s2p5_1halfq
let b = v(xdes.s2p5_1halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s2p5_1halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s2p5_1halfq)=$&th cross=$&k
  let c_xdes_s2p5_1halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_rise)
  let tc = e_ck2p5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s2p5_1halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.w5_0
let b = v(xdes.w5_0) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w5_0 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w5_0)=$&th cross=$&k
  let c_xdes_w5_0[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_rise)
  let tc = e_ck2p5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w5_0
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_fall)
  let tc = e_ck2p5_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w5_0
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s2p5_0halfq
let b = v(xdes.s2p5_0halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s2p5_0halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s2p5_0halfq)=$&th cross=$&k
  let c_xdes_s2p5_0halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck2p5_rise)
  let tc = e_ck2p5_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s2p5_0halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage2
        let su_stage2 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage2
        let ho_stage2 = cand
      end
    end
  end
  let k = k + 1
end
let su_stage2 = su_stage2 * 1e12
let ho_stage2 = ho_stage2 * 1e12
echo "setup_stage2_ps = $&su_stage2"
echo "hold_stage2_ps = $&ho_stage2"

let su_stage3 = 1
let ho_stage3 = 1
* rise crossings of ck1g25
let b = v(ck1g25) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db gt 0) * (n - 1) + 0.5)
let e_ck1g25_rise = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck1g25)=$&th rise=$&k
  let e_ck1g25_rise[k-1] = tx
  let k = k + 1
end
* cross crossings of xdes.w2p5_3
let b = v(xdes.w2p5_3) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w2p5_3 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w2p5_3)=$&th cross=$&k
  let c_xdes_w2p5_3[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_3
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* fall crossings of ck1g25
let b = v(ck1g25) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db lt 0) * (n - 1) + 0.5)
let e_ck1g25_fall = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck1g25)=$&th fall=$&k
  let e_ck1g25_fall[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_fall)
  let tc = e_ck1g25_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_3
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s1g25_3halfq
let b = v(xdes.s1g25_3halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s1g25_3halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s1g25_3halfq)=$&th cross=$&k
  let c_xdes_s1g25_3halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s1g25_3halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.w2p5_2
let b = v(xdes.w2p5_2) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w2p5_2 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w2p5_2)=$&th cross=$&k
  let c_xdes_w2p5_2[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_2
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_fall)
  let tc = e_ck1g25_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_2
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s1g25_2halfq
let b = v(xdes.s1g25_2halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s1g25_2halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s1g25_2halfq)=$&th cross=$&k
  let c_xdes_s1g25_2halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s1g25_2halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.w2p5_1
let b = v(xdes.w2p5_1) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w2p5_1 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w2p5_1)=$&th cross=$&k
  let c_xdes_w2p5_1[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_1
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_fall)
  let tc = e_ck1g25_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_1
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s1g25_1halfq
let b = v(xdes.s1g25_1halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s1g25_1halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s1g25_1halfq)=$&th cross=$&k
  let c_xdes_s1g25_1halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s1g25_1halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.w2p5_0
let b = v(xdes.w2p5_0) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_w2p5_0 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.w2p5_0)=$&th cross=$&k
  let c_xdes_w2p5_0[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_0
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_fall)
  let tc = e_ck1g25_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_w2p5_0
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xdes.s1g25_0halfq
let b = v(xdes.s1g25_0halfq) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xdes_s1g25_0halfq = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xdes.s1g25_0halfq)=$&th cross=$&k
  let c_xdes_s1g25_0halfq[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xdes_s1g25_0halfq
      let cand = vecmin(dd + (dd le 0))
      if cand < su_stage3
        let su_stage3 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_stage3
        let ho_stage3 = cand
      end
    end
  end
  let k = k + 1
end
let su_stage3 = su_stage3 * 1e12
let ho_stage3 = ho_stage3 * 1e12
echo "setup_stage3_ps = $&su_stage3"
echo "hold_stage3_ps = $&ho_stage3"

let su_retime10g = 1
let ho_retime10g = 1
* fall crossings of xret.ckd
let b = v(xret.ckd) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db lt 0) * (n - 1) + 0.5)
let e_xret_ckd_fall = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xret.ckd)=$&th fall=$&k
  let e_xret_ckd_fall[k-1] = tx
  let k = k + 1
end
* cross crossings of er
let b = v(er) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_er = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(er)=$&th cross=$&k
  let c_er[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_xret_ckd_fall)
  let tc = e_xret_ckd_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_er
      let cand = vecmin(dd + (dd le 0))
      if cand < su_retime10g
        let su_retime10g = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_retime10g
        let ho_retime10g = cand
      end
    end
  end
  let k = k + 1
end
* rise crossings of xret.ckd
let b = v(xret.ckd) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(db gt 0) * (n - 1) + 0.5)
let e_xret_ckd_rise = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xret.ckd)=$&th rise=$&k
  let e_xret_ckd_rise[k-1] = tx
  let k = k + 1
end
* cross crossings of xret.bit
let b = v(xret.bit) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xret_bit = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xret.bit)=$&th cross=$&k
  let c_xret_bit[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_xret_ckd_rise)
  let tc = e_xret_ckd_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xret_bit
      let cand = vecmin(dd + (dd le 0))
      if cand < su_retime10g
        let su_retime10g = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_retime10g
        let ho_retime10g = cand
      end
    end
  end
  let k = k + 1
end
let su_retime10g = su_retime10g * 1e12
let ho_retime10g = ho_retime10g * 1e12
echo "setup_retime10g_ps = $&su_retime10g"
echo "hold_retime10g_ps = $&ho_retime10g"

let su_retime1g25 = 1
let ho_retime1g25 = 1
* cross crossings of xret.held
let b = v(xret.held) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xret_held = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xret.held)=$&th cross=$&k
  let c_xret_held[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_fall)
  let tc = e_ck1g25_fall[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xret_held
      let cand = vecmin(dd + (dd le 0))
      if cand < su_retime1g25
        let su_retime1g25 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_retime1g25
        let ho_retime1g25 = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of xret.picked
let b = v(xret.picked) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_xret_picked = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(xret.picked)=$&th cross=$&k
  let c_xret_picked[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck1g25_rise)
  let tc = e_ck1g25_rise[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_xret_picked
      let cand = vecmin(dd + (dd le 0))
      if cand < su_retime1g25
        let su_retime1g25 = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_retime1g25
        let ho_retime1g25 = cand
      end
    end
  end
  let k = k + 1
end
let su_retime1g25 = su_retime1g25 * 1e12
let ho_retime1g25 = ho_retime1g25 * 1e12
echo "setup_retime1g25_ps = $&su_retime1g25"
echo "hold_retime1g25_ps = $&ho_retime1g25"

let su_ck625_window = 1
let ho_ck625_window = 1
* cross crossings of ck625
let b = v(ck625) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let e_ck625_cross = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(ck625)=$&th cross=$&k
  let e_ck625_cross[k-1] = tx
  let k = k + 1
end
* cross crossings of q0
let b = v(q0) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q0 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q0)=$&th cross=$&k
  let c_q0[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q0
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q1
let b = v(q1) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q1 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q1)=$&th cross=$&k
  let c_q1[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q1
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q2
let b = v(q2) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q2 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q2)=$&th cross=$&k
  let c_q2[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q2
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q3
let b = v(q3) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q3 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q3)=$&th cross=$&k
  let c_q3[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q3
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q4
let b = v(q4) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q4 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q4)=$&th cross=$&k
  let c_q4[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q4
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q5
let b = v(q5) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q5 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q5)=$&th cross=$&k
  let c_q5[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q5
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q6
let b = v(q6) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q6 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q6)=$&th cross=$&k
  let c_q6[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q6
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of q7
let b = v(q7) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_q7 = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(q7)=$&th cross=$&k
  let c_q7[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_q7
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
* cross crossings of err
let b = v(err) gt th
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let nc = floor(mean(abs(db)) * (n - 1) + 0.5)
let c_err = vector(nc)
let k = 1
while k <= nc
  meas tran tx when v(err)=$&th cross=$&k
  let c_err[k-1] = tx
  let k = k + 1
end
let k = 0
while k < length(e_ck625_cross)
  let tc = e_ck625_cross[k]
  if tc > tfrom
    if tc < tto
      let dd = tc - c_err
      let cand = vecmin(dd + (dd le 0))
      if cand < su_ck625_window
        let su_ck625_window = cand
      end
      let cand = vecmin(-dd + (dd ge 0))
      if cand < ho_ck625_window
        let ho_ck625_window = cand
      end
    end
  end
  let k = k + 1
end
let su_ck625_window = su_ck625_window * 1e12
let ho_ck625_window = ho_ck625_window * 1e12
echo "setup_ck625_window_ps = $&su_ck625_window"
echo "hold_ck625_window_ps = $&ho_ck625_window"

* supply current, check window
meas tran i_clkdiv avg i(vidiv) from=$&tfrom to=$&tto
let i_clkdiv = i_clkdiv * 1e6
echo "current_clkdiv_ua = $&i_clkdiv"
meas tran i_deser8 avg i(videser) from=$&tfrom to=$&tto
let i_deser8 = i_deser8 * 1e6
echo "current_deser8_ua = $&i_deser8"
meas tran i_retime avg i(viret) from=$&tfrom to=$&tto
let i_retime = i_retime * 1e6
echo "current_retime_ua = $&i_retime"
let i_total = i_clkdiv + 2 * i_deser8 + i_retime
echo "current_backend_ua = $&i_total"
.endc
.end
