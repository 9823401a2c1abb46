* rx_dfe_ff: merged-summer DFE flip-flop, samples on the rising edge of ckp - ckn
.subckt rx_dfe_ff dp dn ckp ckn qp qn fbp fbn tapp tapn thrp thrn trimp trimn vbn vdd vss params: sigvt=34m
* sigvt is one fin's threshold sigma in every block. We set 34 mV because it gives the untrimmed latch
* the specified sigma of about 11 mV (11.03 mV over 40 latches at tt in the offset bench; 25 mV gave 8.14).

* master loads, summing nodes
Rmp vdd sump {600*res_scale}   $ 60k/100: 0.3 V with the 500 uA tail
Rmn vdd sumn {600*res_scale}

* degenerated input pair
Nip sumn dp srcp vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}   $ 4 uA/fin at balance: source above 0.16 V at ss and 0 C
Nin sump dn srcn vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}
* We cut the degeneration with a switch on the track clock, so the input stops steering the master as
* the clock crosses, together with the DAC currents, rather than while the tail fades.
Rdgp srcp degp {250*res_scale}   $ with the switch's 100 ohm, linear to about 0.25 V; no DC drop at balance
Ndeg degp ckn degn vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}   $ about 100 ohm while tracking
Rdgn degn srcn {250*res_scale}
Ntrp srcp ckn tailp vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}   $ 10 uA/fin: the tail sits low, so the regenerate switch takes it at the crossing
Ntrn srcn ckn tailn vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}

* cross pair
Nxp sumn sump cross vss nmos_lvt l=20n nfin=64 delvtrand={agauss(0,sigvt/sqrt(64),1)}   $ low Vgs holds its source above the tail, so it conducts as the clock crosses
Nxn sump sumn cross vss nmos_lvt l=20n nfin=64 delvtrand={agauss(0,sigvt/sqrt(64),1)}
Nrgp cross ckp tailp vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Nrgn cross ckp tailn vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}

* tails
Ntlp tailp vbn vss vss nmos_lvt l=20n nfin=50 delvtrand={agauss(0,sigvt/sqrt(50),1)}   $ 250 uA at 5 uA/fin
Ntln tailn vbn vss vss nmos_lvt l=20n nfin=50 delvtrand={agauss(0,sigvt/sqrt(50),1)}

* tap pairs
* tapp raises the threshold after a 1 and tapn lowers it. We steer each DAC current to its pair while the
* master tracks and to vdd while it regenerates, so the DAC's node stays put and the cross pair holds the
* whole swing.
Ntpp sump fbp tapsrcp vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}   $ full-scale tap at 16 uA/fin; the DAC needs its node above 0.2 V
Ntpn sumn fbn tapsrcp vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}
Ntps tapsrcp ckn tapp vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Ntpd vdd ckp tapp vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}   $ 18 uA/fin at full scale: a dump smaller than the switch holds the tap in as long as the input
Ntmp sumn fbp tapsrcn vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}
Ntmn sump fbn tapsrcn vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}
Ntms tapsrcn ckn tapn vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Ntmd vdd ckp tapn vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}

* threshold and trim paths
* Each current passes a device like the tap pair's with its gate at vdd and is steered as the tap is, at
* the tap's current densities, so all three leave the summing nodes alike over the corners.
Nhpt sump vdd thrsrcp vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ 15 uA/fin at full-scale threshold, as the tap pair
Nhps thrsrcp ckn thrp vss nmos_lvt l=20n nfin=38 delvtrand={agauss(0,sigvt/sqrt(38),1)}   $ 11 uA/fin, as the tap's switch
Nhpd vdd ckp thrp vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}   $ 18 uA/fin, as the tap's dump
Nhnt sumn vdd thrsrcn vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}
Nhns thrsrcn ckn thrn vss nmos_lvt l=20n nfin=38 delvtrand={agauss(0,sigvt/sqrt(38),1)}
Nhnd vdd ckp thrn vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}
Nmpt sump vdd trimsrcp vss nmos_lvt l=20n nfin=7 delvtrand={agauss(0,sigvt/sqrt(7),1)}   $ trim full scale near 100 uA
Nmps trimsrcp ckn trimp vss nmos_lvt l=20n nfin=18 delvtrand={agauss(0,sigvt/sqrt(18),1)}   $ 5.5 uA/fin: at 9 fins the error latch's trim DAC, on this path alone, sat at 0.2 V and lost its current
Nmpd vdd ckp trimp vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigvt/sqrt(12),1)}   $ 8 uA/fin, for the same DAC node while regenerating
Nmnt sumn vdd trimsrcn vss nmos_lvt l=20n nfin=7 delvtrand={agauss(0,sigvt/sqrt(7),1)}
Nmns trimsrcn ckn trimn vss nmos_lvt l=20n nfin=18 delvtrand={agauss(0,sigvt/sqrt(18),1)}
Nmnd vdd ckp trimn vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigvt/sqrt(12),1)}

* slave latch
Rsp vdd qp {750*res_scale}   $ 60k/80 for the 0.3 V swing
Rsn vdd qn {750*res_scale}
Nsip qn sump slvin vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}   $ 6 uA/fin at balance; the master's load
Nsin qp sumn slvin vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Nshp qn qp slvhold vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}   $ gm*R near 2 holds the full swing
Nshn qp qn slvhold vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}
Nsck slvin ckp slvtail vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}
Nshk slvhold ckn slvtail vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}
Nstl slvtail vbn vss vss nmos_lvt l=20n nfin=80 delvtrand={agauss(0,sigvt/sqrt(80),1)}   $ 400 uA for the fb pairs and the demux

* wire loads
Cw1 dp vss {0.15f*wire_load}
Cw2 dn vss {0.15f*wire_load}
Cw3 ckp vss {0.15f*wire_load}
Cw4 ckn vss {0.15f*wire_load}
Cw5 qp vss {0.15f*wire_load}
Cw6 qn vss {0.15f*wire_load}
Cw7 fbp vss {0.15f*wire_load}
Cw8 fbn vss {0.15f*wire_load}
Cw9 tapp vss {0.15f*wire_load}
Cw10 tapn vss {0.15f*wire_load}
Cw11 thrp vss {0.15f*wire_load}
Cw12 thrn vss {0.15f*wire_load}
Cw13 trimp vss {0.15f*wire_load}
Cw14 trimn vss {0.15f*wire_load}
Cw15 vbn vss {0.15f*wire_load}
Cw16 sump vss {0.15f*wire_load}
Cw17 sumn vss {0.15f*wire_load}
Cw18 srcp vss {0.15f*wire_load}
Cw19 srcn vss {0.15f*wire_load}
Cw20 tailp vss {0.15f*wire_load}
Cw21 tailn vss {0.15f*wire_load}
Cw22 cross vss {0.15f*wire_load}
Cw23 tapsrcp vss {0.15f*wire_load}
Cw24 tapsrcn vss {0.15f*wire_load}
Cw25 slvin vss {0.15f*wire_load}
Cw26 slvhold vss {0.15f*wire_load}
Cw27 slvtail vss {0.15f*wire_load}
Cw28 thrsrcp vss {0.15f*wire_load}
Cw29 thrsrcn vss {0.15f*wire_load}
Cw30 trimsrcp vss {0.15f*wire_load}
Cw31 trimsrcn vss {0.15f*wire_load}
Cw32 degp vss {0.15f*wire_load}
Cw33 degn vss {0.15f*wire_load}
.ends rx_dfe_ff
