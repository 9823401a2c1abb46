* rx_retime: the error bit in rxd's timing, paired with q6 of the even rx_deser8
.subckt rx_retime d ck ck1g25 q vdd vss params: sigvt=34m

* capture clock
Nckbuf1p ck_b ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ 1 fin: as in rx_deser8
Nckbuf1n ck_b ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ as the PMOS: P and N fins are about as strong
Nckbuf2p ckd ck_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ 2 fins: as in rx_deser8
Nckbuf2n ckd ck_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ as the PMOS: P and N fins are about as strong

* move clock
* The move to the rising edge of ck puts the bit's 100 ps window around the edges of ck1g25, which lag
* ck by three divider delays (about 80 ps). It has half a period after the capture's clock-to-q (25-35 ps
* at ss), so we clock it two inverters after the capture. Clocked by ckd itself, with every wire load
* doubled, a zero after a one had only partly lifted the master node by the edge and reached held late
* or not at all.
Nckm1p ckm_b ckd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ 1 fin: the move's clock, 15-20 ps after ckd at ss
Nckm1n ckm_b ckd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ as the PMOS: P and N fins are about as strong
Nckm2p ckm ckm_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                 $ 2 fins: the move's 6 fins of clock gates
Nckm2n ckm ckm_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                 $ as the PMOS: P and N fins are about as strong

* capture, as in rx_deser8
Ncap1 cap_m d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                    $ master input, 1 fin: as in rx_deser8
Ncap2 cap_x ckd cap_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ master clock, 1 fin: as in rx_deser8
Ncap3 cap_x d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                    $ master input, 1 fin: as in rx_deser8
Ncap4 cap_y ckd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                  $ precharge, 1 fin: as in rx_deser8
Ncap5 cap_y cap_x cap_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}              $ evaluate, 2 fins: y settles before the output stage glitches
Ncap6 cap_j ckd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                  $ evaluate clock, 2 fins as above
Ncap7 cap_qb cap_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ output stage, 1 fin: drives the output inverter
Ncap8 cap_qb ckd cap_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ output stage clock, 1 fin: drives the output inverter
Ncap9 cap_k cap_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ output stage, 1 fin: drives the output inverter
Ncapop bit cap_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ q, 2 fins: as in rx_deser8
Ncapon bit cap_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ as the PMOS: P and N fins are about as strong

* move to ck's rising edge
Nmove1 move_m bit vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ master input, 2 fins: the series pair lifts move_x for a zero in time with 0.6 fF of wire
Nmove2 move_x ckm move_m vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}             $ master clock, 2 fins as above
Nmove3 move_x bit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ master input, 1 fin: 10 GHz with 0.3 fF a node
Nmove4 move_y ckm vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ precharge, 1 fin: 10 GHz with 0.3 fF a node
Nmove5 move_y move_x move_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}          $ evaluate, 2 fins: y settles before the output stage glitches
Nmove6 move_j ckm vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ evaluate clock, 2 fins as above
Nmove7 move_qb move_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ output stage, 1 fin: drives the output inverter
Nmove8 move_qb ckm move_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ output stage clock, 1 fin: drives the output inverter
Nmove9 move_k move_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ output stage, 1 fin: drives the output inverter
Nmoveop held move_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ q, 1 fin: one flop's data input
Nmoveon held move_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ as the PMOS: P and N fins are about as strong

* pick on falling ck1g25
Npick1 pick_m held vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ master input, 1 fin: 1.25 GHz
Npick2 pick_x ck1g25 pick_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ master clock, 1 fin: 1.25 GHz
Npick3 pick_x held vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ master input, 1 fin: 1.25 GHz
Npick4 pick_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ precharge, 1 fin: 1.25 GHz
Npick5 pick_y pick_x pick_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}          $ evaluate, 2 fins: y settles before the output stage glitches
Npick6 pick_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}             $ evaluate clock, 2 fins as above
Npick7 pick_qb pick_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ output stage, 1 fin: drives the output inverter
Npick8 pick_qb ck1g25 pick_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ output stage clock, 1 fin: drives the output inverter
Npick9 pick_k pick_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ output stage, 1 fin: drives the output inverter
Npickop picked pick_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ q, 1 fin: one flop's data input
Npickon picked pick_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ as the PMOS: P and N fins are about as strong

* out on rising ck1g25
Nout1 out_m picked vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ master input, 1 fin: 1.25 GHz
Nout2 out_x ck1g25 out_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ master clock, 1 fin: 1.25 GHz
Nout3 out_x picked vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ master input, 1 fin: 1.25 GHz
Nout4 out_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ precharge, 1 fin: 1.25 GHz
Nout5 out_y out_x out_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}              $ evaluate, 2 fins: y settles before the output stage glitches
Nout6 out_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ evaluate clock, 2 fins as above
Nout7 out_qb out_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ output stage, 1 fin: drives the output inverter
Nout8 out_qb ck1g25 out_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ output stage clock, 1 fin: drives the output inverter
Nout9 out_k out_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ output stage, 1 fin: drives the output inverter
Noutop q out_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                  $ q, 2 fins: the logic's input, like a q of rx_deser8
Nouton q out_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                  $ as the PMOS: P and N fins are about as strong

* wire loads
Cw1 d vss {0.15f*wire_load}
Cw2 ck vss {0.15f*wire_load}
Cw3 ck1g25 vss {0.15f*wire_load}
Cw4 q vss {0.15f*wire_load}
Cw5 ck_b vss {0.15f*wire_load}
Cw6 ckd vss {0.15f*wire_load}
Cw7 cap_m vss {0.15f*wire_load}
Cw8 cap_x vss {0.15f*wire_load}
Cw9 cap_y vss {0.15f*wire_load}
Cw10 cap_k vss {0.15f*wire_load}
Cw11 cap_qb vss {0.15f*wire_load}
Cw12 cap_j vss {0.15f*wire_load}
Cw13 bit vss {0.15f*wire_load}
Cw14 move_m vss {0.15f*wire_load}
Cw15 move_x vss {0.15f*wire_load}
Cw16 move_y vss {0.15f*wire_load}
Cw17 move_k vss {0.15f*wire_load}
Cw18 move_qb vss {0.15f*wire_load}
Cw19 move_j vss {0.15f*wire_load}
Cw20 held vss {0.15f*wire_load}
Cw21 pick_m vss {0.15f*wire_load}
Cw22 pick_x vss {0.15f*wire_load}
Cw23 pick_y vss {0.15f*wire_load}
Cw24 pick_k vss {0.15f*wire_load}
Cw25 pick_qb vss {0.15f*wire_load}
Cw26 pick_j vss {0.15f*wire_load}
Cw27 picked vss {0.15f*wire_load}
Cw28 out_m vss {0.15f*wire_load}
Cw29 out_x vss {0.15f*wire_load}
Cw30 out_y vss {0.15f*wire_load}
Cw31 out_k vss {0.15f*wire_load}
Cw32 out_qb vss {0.15f*wire_load}
Cw33 out_j vss {0.15f*wire_load}
Cw34 ckm_b vss {0.15f*wire_load}
Cw35 ckm vss {0.15f*wire_load}
.ends rx_retime
