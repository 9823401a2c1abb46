* rx_deser8: TSPC 1:8 tree, q0 the earliest bit, all q change on the rising edge of ck1g25
.subckt rx_deser8 d ck ck5 ck2p5 ck1g25 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss params: sigvt=34m

* 10 Gb/s capture
* We capture on the falling edge of ck delayed by two inverters, which centres the window on d changing
* about 10 ps after ck rises (the CML clock-to-q ahead of the converter) and leaves ck 2 fins of load.
Nckbuf1p ck_b ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ 1 fin: the load on ck
Nckbuf1n ck_b ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                 $ as the PMOS: P and N fins are about as strong
Nckbuf2p ckd ck_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ 2 fins: 5 fins of clock gates and the delay
Nckbuf2n ckd ck_b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ as the PMOS: P and N fins are about as strong
Ncap1 cap_m d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                    $ master input, 1 fin: 10 GHz with 0.3 fF a node
Ncap2 cap_x ckd cap_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ master clock, 1 fin: 10 GHz with 0.3 fF a node
Ncap3 cap_x d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                    $ master input, 1 fin: 10 GHz with 0.3 fF a node
Ncap4 cap_y ckd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                  $ precharge, 1 fin: 10 GHz with 0.3 fF a node
Ncap5 cap_y cap_x cap_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}              $ evaluate, 2 fins: y settles before the output stage glitches
Ncap6 cap_j ckd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                  $ evaluate clock, 2 fins as above
Ncap7 cap_qb cap_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ output stage, 1 fin: drives the output inverter
Ncap8 cap_qb ckd cap_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ output stage clock, 1 fin: drives the output inverter
Ncap9 cap_k cap_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}                $ output stage, 1 fin: drives the output inverter
Ncapop bit cap_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ q, 2 fins: drives three 5 GHz flops
Ncapon bit cap_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ as the PMOS: P and N fins are about as strong

* 1:2 on ck5
Ns5late1 s5late_m bit vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ master input, 1 fin: 5 GHz
Ns5late2 s5late_x ck5 s5late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ master clock, 1 fin: 5 GHz
Ns5late3 s5late_x bit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ master input, 1 fin: 5 GHz
Ns5late4 s5late_y ck5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ precharge, 1 fin: 5 GHz
Ns5late5 s5late_y s5late_x s5late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate, 2 fins: y settles before the output stage glitches
Ns5late6 s5late_j ck5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ evaluate clock, 2 fins as above
Ns5late7 s5late_qb s5late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ output stage, 1 fin: drives the output inverter
Ns5late8 s5late_qb ck5 s5late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ output stage clock, 1 fin: drives the output inverter
Ns5late9 s5late_k s5late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ output stage, 1 fin: drives the output inverter
Ns5lateop w5_1 s5late_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ q, 1 fin: two flops' data inputs
Ns5lateon w5_1 s5late_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ as the PMOS: P and N fins are about as strong
Ns5half1 s5half_m bit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ master input, 1 fin: 5 GHz
Ns5half2 s5half_x ck5 s5half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ master clock, 1 fin: 5 GHz
Ns5half3 s5half_x bit vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ master input, 1 fin: 5 GHz
Ns5half4 s5half_y ck5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ precharge, 1 fin: 5 GHz
Ns5half5 s5half_y s5half_x s5half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate, 2 fins: y settles before the output stage glitches
Ns5half6 s5half_j ck5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ evaluate clock, 2 fins as above
Ns5half7 s5half_qb s5half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ output stage, 1 fin: drives the output inverter
Ns5half8 s5half_qb ck5 s5half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ output stage clock, 1 fin: drives the output inverter
Ns5half9 s5half_k s5half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ output stage, 1 fin: drives the output inverter
Ns5halfop s5halfq s5half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ q, 1 fin: one flop's data input
Ns5halfon s5halfq s5half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ as the PMOS: P and N fins are about as strong
Ns5early1 s5early_m s5halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: 5 GHz
Ns5early2 s5early_x ck5 s5early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}    $ master clock, 1 fin: 5 GHz
Ns5early3 s5early_x s5halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: 5 GHz
Ns5early4 s5early_y ck5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ precharge, 1 fin: 5 GHz
Ns5early5 s5early_y s5early_x s5early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns5early6 s5early_j ck5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}          $ evaluate clock, 2 fins as above
Ns5early7 s5early_qb s5early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ output stage, 1 fin: drives the output inverter
Ns5early8 s5early_qb ck5 s5early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ output stage clock, 1 fin: drives the output inverter
Ns5early9 s5early_k s5early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}    $ output stage, 1 fin: drives the output inverter
Ns5earlyop w5_0 s5early_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ q, 1 fin: two flops' data inputs
Ns5earlyon w5_0 s5early_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ as the PMOS: P and N fins are about as strong

* 1:2 on ck2p5, odd q
Ns2p5_1late1 s2p5_1late_m w5_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_1late2 s2p5_1late_x ck2p5 s2p5_1late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_1late3 s2p5_1late_x w5_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_1late4 s2p5_1late_y ck2p5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ precharge, 1 fin: 2.5 GHz
Ns2p5_1late5 s2p5_1late_y s2p5_1late_x s2p5_1late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_1late6 s2p5_1late_j ck2p5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate clock, 2 fins as above
Ns2p5_1late7 s2p5_1late_qb s2p5_1late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1late8 s2p5_1late_qb ck2p5 s2p5_1late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_1late9 s2p5_1late_k s2p5_1late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1lateop w2p5_3 s2p5_1late_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: two flops' data inputs
Ns2p5_1lateon w2p5_3 s2p5_1late_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns2p5_1half1 s2p5_1half_m w5_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_1half2 s2p5_1half_x ck2p5 s2p5_1half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_1half3 s2p5_1half_x w5_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_1half4 s2p5_1half_y ck2p5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ precharge, 1 fin: 2.5 GHz
Ns2p5_1half5 s2p5_1half_y s2p5_1half_x s2p5_1half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_1half6 s2p5_1half_j ck2p5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate clock, 2 fins as above
Ns2p5_1half7 s2p5_1half_qb s2p5_1half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1half8 s2p5_1half_qb ck2p5 s2p5_1half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_1half9 s2p5_1half_k s2p5_1half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1halfop s2p5_1halfq s2p5_1half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns2p5_1halfon s2p5_1halfq s2p5_1half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns2p5_1early1 s2p5_1early_m s2p5_1halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 2.5 GHz
Ns2p5_1early2 s2p5_1early_x ck2p5 s2p5_1early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_1early3 s2p5_1early_x s2p5_1halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 2.5 GHz
Ns2p5_1early4 s2p5_1early_y ck2p5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 2.5 GHz
Ns2p5_1early5 s2p5_1early_y s2p5_1early_x s2p5_1early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_1early6 s2p5_1early_j ck2p5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns2p5_1early7 s2p5_1early_qb s2p5_1early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1early8 s2p5_1early_qb ck2p5 s2p5_1early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_1early9 s2p5_1early_k s2p5_1early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_1earlyop w2p5_1 s2p5_1early_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: two flops' data inputs
Ns2p5_1earlyon w2p5_1 s2p5_1early_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong

* 1:2 on ck2p5, even q
Ns2p5_0late1 s2p5_0late_m w5_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_0late2 s2p5_0late_x ck2p5 s2p5_0late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_0late3 s2p5_0late_x w5_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_0late4 s2p5_0late_y ck2p5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ precharge, 1 fin: 2.5 GHz
Ns2p5_0late5 s2p5_0late_y s2p5_0late_x s2p5_0late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_0late6 s2p5_0late_j ck2p5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate clock, 2 fins as above
Ns2p5_0late7 s2p5_0late_qb s2p5_0late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0late8 s2p5_0late_qb ck2p5 s2p5_0late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_0late9 s2p5_0late_k s2p5_0late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0lateop w2p5_2 s2p5_0late_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: two flops' data inputs
Ns2p5_0lateon w2p5_2 s2p5_0late_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns2p5_0half1 s2p5_0half_m w5_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_0half2 s2p5_0half_x ck2p5 s2p5_0half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_0half3 s2p5_0half_x w5_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: 2.5 GHz
Ns2p5_0half4 s2p5_0half_y ck2p5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ precharge, 1 fin: 2.5 GHz
Ns2p5_0half5 s2p5_0half_y s2p5_0half_x s2p5_0half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_0half6 s2p5_0half_j ck2p5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate clock, 2 fins as above
Ns2p5_0half7 s2p5_0half_qb s2p5_0half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0half8 s2p5_0half_qb ck2p5 s2p5_0half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_0half9 s2p5_0half_k s2p5_0half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0halfop s2p5_0halfq s2p5_0half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns2p5_0halfon s2p5_0halfq s2p5_0half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns2p5_0early1 s2p5_0early_m s2p5_0halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 2.5 GHz
Ns2p5_0early2 s2p5_0early_x ck2p5 s2p5_0early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 2.5 GHz
Ns2p5_0early3 s2p5_0early_x s2p5_0halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 2.5 GHz
Ns2p5_0early4 s2p5_0early_y ck2p5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 2.5 GHz
Ns2p5_0early5 s2p5_0early_y s2p5_0early_x s2p5_0early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns2p5_0early6 s2p5_0early_j ck2p5 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns2p5_0early7 s2p5_0early_qb s2p5_0early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0early8 s2p5_0early_qb ck2p5 s2p5_0early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns2p5_0early9 s2p5_0early_k s2p5_0early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns2p5_0earlyop w2p5_0 s2p5_0early_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: two flops' data inputs
Ns2p5_0earlyon w2p5_0 s2p5_0early_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong

* q3 and q7 on ck1g25
Ns1g25_3late1 s1g25_3late_m w2p5_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3late2 s1g25_3late_x ck1g25 s1g25_3late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_3late3 s1g25_3late_x w2p5_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3late4 s1g25_3late_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_3late5 s1g25_3late_y s1g25_3late_x s1g25_3late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_3late6 s1g25_3late_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_3late7 s1g25_3late_qb s1g25_3late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3late8 s1g25_3late_qb ck1g25 s1g25_3late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_3late9 s1g25_3late_k s1g25_3late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3lateop q7 s1g25_3late_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_3lateon q7 s1g25_3late_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_3half1 s1g25_3half_m w2p5_3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3half2 s1g25_3half_x ck1g25 s1g25_3half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_3half3 s1g25_3half_x w2p5_3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3half4 s1g25_3half_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_3half5 s1g25_3half_y s1g25_3half_x s1g25_3half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_3half6 s1g25_3half_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_3half7 s1g25_3half_qb s1g25_3half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3half8 s1g25_3half_qb ck1g25 s1g25_3half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_3half9 s1g25_3half_k s1g25_3half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3halfop s1g25_3halfq s1g25_3half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns1g25_3halfon s1g25_3halfq s1g25_3half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_3early1 s1g25_3early_m s1g25_3halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3early2 s1g25_3early_x ck1g25 s1g25_3early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_3early3 s1g25_3early_x s1g25_3halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_3early4 s1g25_3early_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_3early5 s1g25_3early_y s1g25_3early_x s1g25_3early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_3early6 s1g25_3early_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_3early7 s1g25_3early_qb s1g25_3early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3early8 s1g25_3early_qb ck1g25 s1g25_3early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_3early9 s1g25_3early_k s1g25_3early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_3earlyop q3 s1g25_3early_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_3earlyon q3 s1g25_3early_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong

* q2 and q6 on ck1g25
Ns1g25_2late1 s1g25_2late_m w2p5_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2late2 s1g25_2late_x ck1g25 s1g25_2late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_2late3 s1g25_2late_x w2p5_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2late4 s1g25_2late_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_2late5 s1g25_2late_y s1g25_2late_x s1g25_2late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_2late6 s1g25_2late_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_2late7 s1g25_2late_qb s1g25_2late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2late8 s1g25_2late_qb ck1g25 s1g25_2late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_2late9 s1g25_2late_k s1g25_2late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2lateop q6 s1g25_2late_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_2lateon q6 s1g25_2late_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_2half1 s1g25_2half_m w2p5_2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2half2 s1g25_2half_x ck1g25 s1g25_2half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_2half3 s1g25_2half_x w2p5_2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2half4 s1g25_2half_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_2half5 s1g25_2half_y s1g25_2half_x s1g25_2half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_2half6 s1g25_2half_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_2half7 s1g25_2half_qb s1g25_2half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2half8 s1g25_2half_qb ck1g25 s1g25_2half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_2half9 s1g25_2half_k s1g25_2half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2halfop s1g25_2halfq s1g25_2half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns1g25_2halfon s1g25_2halfq s1g25_2half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_2early1 s1g25_2early_m s1g25_2halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2early2 s1g25_2early_x ck1g25 s1g25_2early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_2early3 s1g25_2early_x s1g25_2halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_2early4 s1g25_2early_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_2early5 s1g25_2early_y s1g25_2early_x s1g25_2early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_2early6 s1g25_2early_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_2early7 s1g25_2early_qb s1g25_2early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2early8 s1g25_2early_qb ck1g25 s1g25_2early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_2early9 s1g25_2early_k s1g25_2early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_2earlyop q2 s1g25_2early_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_2earlyon q2 s1g25_2early_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong

* q1 and q5 on ck1g25
Ns1g25_1late1 s1g25_1late_m w2p5_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1late2 s1g25_1late_x ck1g25 s1g25_1late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_1late3 s1g25_1late_x w2p5_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1late4 s1g25_1late_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_1late5 s1g25_1late_y s1g25_1late_x s1g25_1late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_1late6 s1g25_1late_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_1late7 s1g25_1late_qb s1g25_1late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1late8 s1g25_1late_qb ck1g25 s1g25_1late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_1late9 s1g25_1late_k s1g25_1late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1lateop q5 s1g25_1late_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_1lateon q5 s1g25_1late_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_1half1 s1g25_1half_m w2p5_1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1half2 s1g25_1half_x ck1g25 s1g25_1half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_1half3 s1g25_1half_x w2p5_1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1half4 s1g25_1half_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_1half5 s1g25_1half_y s1g25_1half_x s1g25_1half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_1half6 s1g25_1half_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_1half7 s1g25_1half_qb s1g25_1half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1half8 s1g25_1half_qb ck1g25 s1g25_1half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_1half9 s1g25_1half_k s1g25_1half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1halfop s1g25_1halfq s1g25_1half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns1g25_1halfon s1g25_1halfq s1g25_1half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_1early1 s1g25_1early_m s1g25_1halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1early2 s1g25_1early_x ck1g25 s1g25_1early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_1early3 s1g25_1early_x s1g25_1halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_1early4 s1g25_1early_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_1early5 s1g25_1early_y s1g25_1early_x s1g25_1early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_1early6 s1g25_1early_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_1early7 s1g25_1early_qb s1g25_1early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1early8 s1g25_1early_qb ck1g25 s1g25_1early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_1early9 s1g25_1early_k s1g25_1early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_1earlyop q1 s1g25_1early_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_1earlyon q1 s1g25_1early_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong

* q0 and q4 on ck1g25
Ns1g25_0late1 s1g25_0late_m w2p5_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0late2 s1g25_0late_x ck1g25 s1g25_0late_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_0late3 s1g25_0late_x w2p5_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0late4 s1g25_0late_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_0late5 s1g25_0late_y s1g25_0late_x s1g25_0late_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_0late6 s1g25_0late_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_0late7 s1g25_0late_qb s1g25_0late_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0late8 s1g25_0late_qb ck1g25 s1g25_0late_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_0late9 s1g25_0late_k s1g25_0late_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0lateop q4 s1g25_0late_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_0lateon q4 s1g25_0late_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_0half1 s1g25_0half_m w2p5_0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0half2 s1g25_0half_x ck1g25 s1g25_0half_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_0half3 s1g25_0half_x w2p5_0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0half4 s1g25_0half_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_0half5 s1g25_0half_y s1g25_0half_x s1g25_0half_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_0half6 s1g25_0half_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_0half7 s1g25_0half_qb s1g25_0half_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0half8 s1g25_0half_qb ck1g25 s1g25_0half_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_0half9 s1g25_0half_k s1g25_0half_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0halfop s1g25_0halfq s1g25_0half_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ q, 1 fin: one flop's data input
Ns1g25_0halfon s1g25_0halfq s1g25_0half_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ as the PMOS: P and N fins are about as strong
Ns1g25_0early1 s1g25_0early_m s1g25_0halfq vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0early2 s1g25_0early_x ck1g25 s1g25_0early_m vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master clock, 1 fin: 1.25 GHz
Ns1g25_0early3 s1g25_0early_x s1g25_0halfq vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ master input, 1 fin: 1.25 GHz
Ns1g25_0early4 s1g25_0early_y ck1g25 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ precharge, 1 fin: 1.25 GHz
Ns1g25_0early5 s1g25_0early_y s1g25_0early_x s1g25_0early_j vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ns1g25_0early6 s1g25_0early_j ck1g25 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate clock, 2 fins as above
Ns1g25_0early7 s1g25_0early_qb s1g25_0early_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0early8 s1g25_0early_qb ck1g25 s1g25_0early_k vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage clock, 1 fin: drives the output inverter
Ns1g25_0early9 s1g25_0early_k s1g25_0early_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)} $ output stage, 1 fin: drives the output inverter
Ns1g25_0earlyop q0 s1g25_0early_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ q, 2 fins: the logic's input and its wire
Ns1g25_0earlyon q0 s1g25_0early_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ as the PMOS: P and N fins are about as strong


* wire loads
Cw1 d vss {0.15f*wire_load}
Cw2 ck vss {0.15f*wire_load}
Cw3 ck5 vss {0.15f*wire_load}
Cw4 ck2p5 vss {0.15f*wire_load}
Cw5 ck1g25 vss {0.15f*wire_load}
Cw6 q7 vss {0.15f*wire_load}
Cw7 q6 vss {0.15f*wire_load}
Cw8 q5 vss {0.15f*wire_load}
Cw9 q4 vss {0.15f*wire_load}
Cw10 q3 vss {0.15f*wire_load}
Cw11 q2 vss {0.15f*wire_load}
Cw12 q1 vss {0.15f*wire_load}
Cw13 q0 vss {0.15f*wire_load}
Cw14 ck_b vss {0.15f*wire_load}
Cw15 ckd vss {0.15f*wire_load}
Cw16 cap_m vss {0.15f*wire_load}
Cw17 cap_x vss {0.15f*wire_load}
Cw18 cap_y vss {0.15f*wire_load}
Cw19 cap_k vss {0.15f*wire_load}
Cw20 cap_qb vss {0.15f*wire_load}
Cw21 cap_j vss {0.15f*wire_load}
Cw22 bit vss {0.15f*wire_load}
Cw23 s5late_m vss {0.15f*wire_load}
Cw24 s5late_x vss {0.15f*wire_load}
Cw25 s5late_y vss {0.15f*wire_load}
Cw26 s5late_k vss {0.15f*wire_load}
Cw27 s5late_qb vss {0.15f*wire_load}
Cw28 s5late_j vss {0.15f*wire_load}
Cw29 w5_1 vss {0.15f*wire_load}
Cw30 s5half_m vss {0.15f*wire_load}
Cw31 s5half_x vss {0.15f*wire_load}
Cw32 s5half_y vss {0.15f*wire_load}
Cw33 s5half_k vss {0.15f*wire_load}
Cw34 s5half_qb vss {0.15f*wire_load}
Cw35 s5half_j vss {0.15f*wire_load}
Cw36 s5halfq vss {0.15f*wire_load}
Cw37 s5early_m vss {0.15f*wire_load}
Cw38 s5early_x vss {0.15f*wire_load}
Cw39 s5early_y vss {0.15f*wire_load}
Cw40 s5early_k vss {0.15f*wire_load}
Cw41 s5early_qb vss {0.15f*wire_load}
Cw42 s5early_j vss {0.15f*wire_load}
Cw43 w5_0 vss {0.15f*wire_load}
Cw44 s2p5_1late_m vss {0.15f*wire_load}
Cw45 s2p5_1late_x vss {0.15f*wire_load}
Cw46 s2p5_1late_y vss {0.15f*wire_load}
Cw47 s2p5_1late_k vss {0.15f*wire_load}
Cw48 s2p5_1late_qb vss {0.15f*wire_load}
Cw49 s2p5_1late_j vss {0.15f*wire_load}
Cw50 w2p5_3 vss {0.15f*wire_load}
Cw51 s2p5_1half_m vss {0.15f*wire_load}
Cw52 s2p5_1half_x vss {0.15f*wire_load}
Cw53 s2p5_1half_y vss {0.15f*wire_load}
Cw54 s2p5_1half_k vss {0.15f*wire_load}
Cw55 s2p5_1half_qb vss {0.15f*wire_load}
Cw56 s2p5_1half_j vss {0.15f*wire_load}
Cw57 s2p5_1halfq vss {0.15f*wire_load}
Cw58 s2p5_1early_m vss {0.15f*wire_load}
Cw59 s2p5_1early_x vss {0.15f*wire_load}
Cw60 s2p5_1early_y vss {0.15f*wire_load}
Cw61 s2p5_1early_k vss {0.15f*wire_load}
Cw62 s2p5_1early_qb vss {0.15f*wire_load}
Cw63 s2p5_1early_j vss {0.15f*wire_load}
Cw64 w2p5_1 vss {0.15f*wire_load}
Cw65 s2p5_0late_m vss {0.15f*wire_load}
Cw66 s2p5_0late_x vss {0.15f*wire_load}
Cw67 s2p5_0late_y vss {0.15f*wire_load}
Cw68 s2p5_0late_k vss {0.15f*wire_load}
Cw69 s2p5_0late_qb vss {0.15f*wire_load}
Cw70 s2p5_0late_j vss {0.15f*wire_load}
Cw71 w2p5_2 vss {0.15f*wire_load}
Cw72 s2p5_0half_m vss {0.15f*wire_load}
Cw73 s2p5_0half_x vss {0.15f*wire_load}
Cw74 s2p5_0half_y vss {0.15f*wire_load}
Cw75 s2p5_0half_k vss {0.15f*wire_load}
Cw76 s2p5_0half_qb vss {0.15f*wire_load}
Cw77 s2p5_0half_j vss {0.15f*wire_load}
Cw78 s2p5_0halfq vss {0.15f*wire_load}
Cw79 s2p5_0early_m vss {0.15f*wire_load}
Cw80 s2p5_0early_x vss {0.15f*wire_load}
Cw81 s2p5_0early_y vss {0.15f*wire_load}
Cw82 s2p5_0early_k vss {0.15f*wire_load}
Cw83 s2p5_0early_qb vss {0.15f*wire_load}
Cw84 s2p5_0early_j vss {0.15f*wire_load}
Cw85 w2p5_0 vss {0.15f*wire_load}
Cw86 s1g25_3late_m vss {0.15f*wire_load}
Cw87 s1g25_3late_x vss {0.15f*wire_load}
Cw88 s1g25_3late_y vss {0.15f*wire_load}
Cw89 s1g25_3late_k vss {0.15f*wire_load}
Cw90 s1g25_3late_qb vss {0.15f*wire_load}
Cw91 s1g25_3late_j vss {0.15f*wire_load}
Cw92 s1g25_3half_m vss {0.15f*wire_load}
Cw93 s1g25_3half_x vss {0.15f*wire_load}
Cw94 s1g25_3half_y vss {0.15f*wire_load}
Cw95 s1g25_3half_k vss {0.15f*wire_load}
Cw96 s1g25_3half_qb vss {0.15f*wire_load}
Cw97 s1g25_3half_j vss {0.15f*wire_load}
Cw98 s1g25_3halfq vss {0.15f*wire_load}
Cw99 s1g25_3early_m vss {0.15f*wire_load}
Cw100 s1g25_3early_x vss {0.15f*wire_load}
Cw101 s1g25_3early_y vss {0.15f*wire_load}
Cw102 s1g25_3early_k vss {0.15f*wire_load}
Cw103 s1g25_3early_qb vss {0.15f*wire_load}
Cw104 s1g25_3early_j vss {0.15f*wire_load}
Cw105 s1g25_2late_m vss {0.15f*wire_load}
Cw106 s1g25_2late_x vss {0.15f*wire_load}
Cw107 s1g25_2late_y vss {0.15f*wire_load}
Cw108 s1g25_2late_k vss {0.15f*wire_load}
Cw109 s1g25_2late_qb vss {0.15f*wire_load}
Cw110 s1g25_2late_j vss {0.15f*wire_load}
Cw111 s1g25_2half_m vss {0.15f*wire_load}
Cw112 s1g25_2half_x vss {0.15f*wire_load}
Cw113 s1g25_2half_y vss {0.15f*wire_load}
Cw114 s1g25_2half_k vss {0.15f*wire_load}
Cw115 s1g25_2half_qb vss {0.15f*wire_load}
Cw116 s1g25_2half_j vss {0.15f*wire_load}
Cw117 s1g25_2halfq vss {0.15f*wire_load}
Cw118 s1g25_2early_m vss {0.15f*wire_load}
Cw119 s1g25_2early_x vss {0.15f*wire_load}
Cw120 s1g25_2early_y vss {0.15f*wire_load}
Cw121 s1g25_2early_k vss {0.15f*wire_load}
Cw122 s1g25_2early_qb vss {0.15f*wire_load}
Cw123 s1g25_2early_j vss {0.15f*wire_load}
Cw124 s1g25_1late_m vss {0.15f*wire_load}
Cw125 s1g25_1late_x vss {0.15f*wire_load}
Cw126 s1g25_1late_y vss {0.15f*wire_load}
Cw127 s1g25_1late_k vss {0.15f*wire_load}
Cw128 s1g25_1late_qb vss {0.15f*wire_load}
Cw129 s1g25_1late_j vss {0.15f*wire_load}
Cw130 s1g25_1half_m vss {0.15f*wire_load}
Cw131 s1g25_1half_x vss {0.15f*wire_load}
Cw132 s1g25_1half_y vss {0.15f*wire_load}
Cw133 s1g25_1half_k vss {0.15f*wire_load}
Cw134 s1g25_1half_qb vss {0.15f*wire_load}
Cw135 s1g25_1half_j vss {0.15f*wire_load}
Cw136 s1g25_1halfq vss {0.15f*wire_load}
Cw137 s1g25_1early_m vss {0.15f*wire_load}
Cw138 s1g25_1early_x vss {0.15f*wire_load}
Cw139 s1g25_1early_y vss {0.15f*wire_load}
Cw140 s1g25_1early_k vss {0.15f*wire_load}
Cw141 s1g25_1early_qb vss {0.15f*wire_load}
Cw142 s1g25_1early_j vss {0.15f*wire_load}
Cw143 s1g25_0late_m vss {0.15f*wire_load}
Cw144 s1g25_0late_x vss {0.15f*wire_load}
Cw145 s1g25_0late_y vss {0.15f*wire_load}
Cw146 s1g25_0late_k vss {0.15f*wire_load}
Cw147 s1g25_0late_qb vss {0.15f*wire_load}
Cw148 s1g25_0late_j vss {0.15f*wire_load}
Cw149 s1g25_0half_m vss {0.15f*wire_load}
Cw150 s1g25_0half_x vss {0.15f*wire_load}
Cw151 s1g25_0half_y vss {0.15f*wire_load}
Cw152 s1g25_0half_k vss {0.15f*wire_load}
Cw153 s1g25_0half_qb vss {0.15f*wire_load}
Cw154 s1g25_0half_j vss {0.15f*wire_load}
Cw155 s1g25_0halfq vss {0.15f*wire_load}
Cw156 s1g25_0early_m vss {0.15f*wire_load}
Cw157 s1g25_0early_x vss {0.15f*wire_load}
Cw158 s1g25_0early_y vss {0.15f*wire_load}
Cw159 s1g25_0early_k vss {0.15f*wire_load}
Cw160 s1g25_0early_qb vss {0.15f*wire_load}
Cw161 s1g25_0early_j vss {0.15f*wire_load}
.ends rx_deser8
