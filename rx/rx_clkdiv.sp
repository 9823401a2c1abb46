* rx_clkdiv: TSPC divide-by-two chain from the 10 GHz CMOS clock, reset to one phase
.subckt rx_clkdiv ck rstn ck5 ck2p5 ck1g25 ck625 vdd vss params: sigvt=34m

* reset synchroniser
* Every flop here takes its input on the falling edge of its clock. rst asserts at once and releases on
* the second falling edge of ck after rstn rises, ck5 toggles on the rising edge of ck (the falling edge
* of ckg), and the edges of ck625 fall mid-window of rxd.
Nsync11 sync1_m rstn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ master input, 1 fin: only ck's load matters here
Nsync12 sync1_x ck sync1_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ master clock, 1 fin: only ck's load matters here
Nsync13 sync1_x rstn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}             $ master input, 1 fin: only ck's load matters here
Nsync14 sync1_y ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ precharge, 1 fin: only ck's load matters here
Nsync15 sync1_y sync1_x sync1_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}      $ evaluate, 2 fins: y settles before the output stage glitches
Nsync16 sync1_j ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ evaluate clock, 2 fins as above
Nsync17 sync1_qb sync1_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ output stage, 1 fin: drives the output inverter
Nsync18 sync1_qb ck sync1_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ output stage clock, 1 fin: drives the output inverter
Nsync19 sync1_k sync1_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ output stage, 1 fin: drives the output inverter
Nsync1op sync1q sync1_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ q, 1 fin: the next stage's data input
Nsync1on sync1q sync1_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ as the PMOS: P and N fins are about as strong
Nsync21 sync2_m sync1q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ master input, 1 fin: a full period to resolve after sync1
Nsync22 sync2_x ck sync2_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ master clock, 1 fin: a full period to resolve after sync1
Nsync23 sync2_x sync1q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ master input, 1 fin: a full period to resolve after sync1
Nsync24 sync2_y ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ precharge, 1 fin: a full period to resolve after sync1
Nsync25 sync2_y sync2_x sync2_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}      $ evaluate, 2 fins: y settles before the output stage glitches
Nsync26 sync2_j ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ evaluate clock, 2 fins as above
Nsync27 sync2_qb sync2_y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ output stage, 1 fin: drives the output inverter
Nsync28 sync2_qb ck sync2_k vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ output stage clock, 1 fin: drives the output inverter
Nsync29 sync2_k sync2_y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}          $ output stage, 1 fin: drives the output inverter
Nsync2op sync2q sync2_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ q, 1 fin: the next stage's data input
Nsync2on sync2q sync2_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ as the PMOS: P and N fins are about as strong
Nrstgpa rst rstn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                 $ 2 fins: drives the gate's inverter and four pull-downs
Nrstgpb rst sync2q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ as the PMOS above
Nrstgna rst rstn rstg_mid vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ series pair, as the PMOS
Nrstgnb rstg_mid sync2q vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}          $ series pair, as the PMOS
Nrstbp rstnint rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ 2 fins: enable of the clock gate
Nrstbn rstnint rst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ as the PMOS: P and N fins are about as strong

* clock gate
Ngatepa ckg ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                   $ 2 fins: drives 9 fins of clock gates in 5 ps; ckg is held high in reset
Ngatepb ckg rstnint vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}              $ as the PMOS above
Ngatena ckg ck gate_mid vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}              $ series pair, as the PMOS
Ngatenb gate_mid rstnint vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}         $ series pair, as the PMOS

* ck5 divider
Ndiv51 div5_m div5_qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ feedback from qb makes the toggle, 2 fins: 10 GHz
Ndiv52 div5_x ckg div5_m vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}             $ master clock, 2 fins: toggles at 10 GHz
Ndiv53 div5_x div5_qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ master input, 2 fins: toggles at 10 GHz
Ndiv54 div5_y ckg vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ precharge, 2 fins: toggles at 10 GHz
Ndiv55 div5_y div5_x div5_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}          $ evaluate, 2 fins: y settles before the output stage glitches
Ndiv56 div5_j ckg vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                $ evaluate clock, 2 fins as above
Ndiv57 div5_qb div5_y vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)}            $ output stage, 3 fins: drives the 6-fin buffer and the feedback
Ndiv58 div5_qb ckg div5_k vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)}            $ output stage clock, 3 fins: drives the 6-fin buffer and the feedback
Ndiv59 div5_k div5_y vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)}             $ output stage, 3 fins: drives the 6-fin buffer and the feedback
Ndiv5r div5_qb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}               $ holds ck5 high in reset (ckg high), 1 fin: fights no clocked device
Ndiv5op ck5 div5_qb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}              $ q, 6 fins: 36 fins of clock gates and wires in 6 ps
Ndiv5on ck5 div5_qb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}              $ as the PMOS: P and N fins are about as strong

* ck2p5 divider
Ndiv2p51 div2p5_m div2p5_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: toggles at 5 GHz
Ndiv2p52 div2p5_x ck5 div2p5_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ master clock, 1 fin: toggles at 5 GHz
Ndiv2p53 div2p5_x div2p5_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: toggles at 5 GHz
Ndiv2p54 div2p5_y ck5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ precharge, 1 fin: toggles at 5 GHz
Ndiv2p55 div2p5_y div2p5_x div2p5_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate, 2 fins: y settles before the output stage glitches
Ndiv2p56 div2p5_j ck5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}            $ evaluate clock, 2 fins as above
Ndiv2p57 div2p5_qb div2p5_y vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}      $ output stage, 2 fins: drives the 6-fin buffer
Ndiv2p58 div2p5_qb ck5 div2p5_k vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}      $ output stage clock, 2 fins: drives the 6-fin buffer
Ndiv2p59 div2p5_k div2p5_y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}       $ output stage, 2 fins: drives the 6-fin buffer
Ndiv2p5r div2p5_qb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ holds ck2p5 high in reset, 1 fin: fights no clocked device
Ndiv2p5op ck2p5 div2p5_qb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}        $ q, 6 fins: 67 fins of clock gates and wires in 9 ps
Ndiv2p5on ck2p5 div2p5_qb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}        $ as the PMOS: P and N fins are about as strong

* ck1g25 divider
Ndiv1g251 div1g25_m div1g25_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: toggles at 2.5 GHz
Ndiv1g252 div1g25_x ck2p5 div1g25_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ master clock, 1 fin: toggles at 2.5 GHz
Ndiv1g253 div1g25_x div1g25_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ master input, 1 fin: toggles at 2.5 GHz
Ndiv1g254 div1g25_y ck2p5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}        $ precharge, 1 fin: toggles at 2.5 GHz
Ndiv1g255 div1g25_y div1g25_x div1g25_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)} $ evaluate, 2 fins: y settles before the output stage glitches
Ndiv1g256 div1g25_j ck2p5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}        $ evaluate clock, 2 fins as above
Ndiv1g257 div1g25_qb div1g25_y vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)}   $ output stage, 3 fins: drives the 8-fin buffer
Ndiv1g258 div1g25_qb ck2p5 div1g25_k vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)} $ output stage clock, 3 fins: drives the 8-fin buffer
Ndiv1g259 div1g25_k div1g25_y vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigvt/sqrt(3),1)}    $ output stage, 3 fins: drives the 8-fin buffer
Ndiv1g25r div1g25_qb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ holds ck1g25 high in reset, 1 fin: fights no clocked device
Ndiv1g25op ck1g25 div1g25_qb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigvt/sqrt(8),1)}     $ q, 8 fins: 136 fins of clock gates and wires in 12 ps
Ndiv1g25on ck1g25 div1g25_qb vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigvt/sqrt(8),1)}     $ as the PMOS: P and N fins are about as strong

* ck625 divider
Ndiv6251 div625_m div625_qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: toggles at 1.25 GHz
Ndiv6252 div625_x ck1g25 div625_m vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}    $ master clock, 1 fin: toggles at 1.25 GHz
Ndiv6253 div625_x div625_qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ master input, 1 fin: toggles at 1.25 GHz
Ndiv6254 div625_y ck1g25 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ precharge, 1 fin: toggles at 1.25 GHz
Ndiv6255 div625_y div625_x div625_j vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ evaluate, 2 fins: y settles before the output stage glitches
Ndiv6256 div625_j ck1g25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}         $ evaluate clock, 2 fins as above
Ndiv6257 div625_qb div625_y vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}      $ output stage, 2 fins: drives the 4-fin buffer
Ndiv6258 div625_qb ck1g25 div625_k vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}   $ output stage clock, 2 fins: drives the 4-fin buffer
Ndiv6259 div625_k div625_y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}       $ output stage, 2 fins: drives the 4-fin buffer
Ndiv625r div625_qb rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ holds ck625 high in reset, 1 fin: fights no clocked device
Ndiv625op ck625 div625_qb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}        $ q, 4 fins: root of the logic's clock tree
Ndiv625on ck625 div625_qb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}        $ as the PMOS: P and N fins are about as strong

* wire loads
Cw1 ck vss {0.15f*wire_load}
Cw2 rstn vss {0.15f*wire_load}
Cw3 ck5 vss {0.15f*wire_load}
Cw4 ck2p5 vss {0.15f*wire_load}
Cw5 ck1g25 vss {0.15f*wire_load}
Cw6 ck625 vss {0.15f*wire_load}
Cw7 sync1_m vss {0.15f*wire_load}
Cw8 sync1_x vss {0.15f*wire_load}
Cw9 sync1_y vss {0.15f*wire_load}
Cw10 sync1_k vss {0.15f*wire_load}
Cw11 sync1_qb vss {0.15f*wire_load}
Cw12 sync1_j vss {0.15f*wire_load}
Cw13 sync1q vss {0.15f*wire_load}
Cw14 sync2_m vss {0.15f*wire_load}
Cw15 sync2_x vss {0.15f*wire_load}
Cw16 sync2_y vss {0.15f*wire_load}
Cw17 sync2_k vss {0.15f*wire_load}
Cw18 sync2_qb vss {0.15f*wire_load}
Cw19 sync2_j vss {0.15f*wire_load}
Cw20 sync2q vss {0.15f*wire_load}
Cw21 rst vss {0.15f*wire_load}
Cw22 rstg_mid vss {0.15f*wire_load}
Cw23 rstnint vss {0.15f*wire_load}
Cw24 ckg vss {0.15f*wire_load}
Cw25 gate_mid vss {0.15f*wire_load}
Cw26 div5_qb vss {0.15f*wire_load}
Cw27 div5_m vss {0.15f*wire_load}
Cw28 div5_x vss {0.15f*wire_load}
Cw29 div5_y vss {0.15f*wire_load}
Cw30 div5_k vss {0.15f*wire_load}
Cw31 div5_j vss {0.15f*wire_load}
Cw32 div2p5_qb vss {0.15f*wire_load}
Cw33 div2p5_m vss {0.15f*wire_load}
Cw34 div2p5_x vss {0.15f*wire_load}
Cw35 div2p5_y vss {0.15f*wire_load}
Cw36 div2p5_k vss {0.15f*wire_load}
Cw37 div2p5_j vss {0.15f*wire_load}
Cw38 div1g25_qb vss {0.15f*wire_load}
Cw39 div1g25_m vss {0.15f*wire_load}
Cw40 div1g25_x vss {0.15f*wire_load}
Cw41 div1g25_y vss {0.15f*wire_load}
Cw42 div1g25_k vss {0.15f*wire_load}
Cw43 div1g25_j vss {0.15f*wire_load}
Cw44 div625_qb vss {0.15f*wire_load}
Cw45 div625_m vss {0.15f*wire_load}
Cw46 div625_x vss {0.15f*wire_load}
Cw47 div625_y vss {0.15f*wire_load}
Cw48 div625_k vss {0.15f*wire_load}
Cw49 div625_j vss {0.15f*wire_load}
.ends rx_clkdiv
