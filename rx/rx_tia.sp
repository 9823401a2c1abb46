* rx_tia: resistive termination with shunt feedback and a degenerated first gain stage
.subckt rx_tia inp inn outp outn rterm3 rterm2 rterm1 rterm0 gain vbn vdd vss params: sigvt=34m

* input pair, degenerated between split tails, self-biased through the feedback resistors
Nip outn inp sp vss nmos_lvt l=20n nfin=600 delvtrand={agauss(0,sigvt/sqrt(600),1)}    $ 2.6 uA/fin, gm near 30 mS; 28 fF of gate, 14 fF seen at the pad
Nin outp inn sn vss nmos_lvt l=20n nfin=600 delvtrand={agauss(0,sigvt/sqrt(600),1)}
Ntp sp vbn vss vss nmos_lvt l=20n nfin=340 delvtrand={agauss(0,sigvt/sqrt(340),1)}     $ 1.7 mA a side; at 0.28 V on the pad the pair swings 1.4 mA a side, the 1 dB point
Ntn sn vbn vss vss nmos_lvt l=20n nfin=340 delvtrand={agauss(0,sigvt/sqrt(340),1)}

* degeneration with the gain step
Rdega sp sn {540*res_scale}                                                             $ alone at gain = 1: 5.3-6.6 dB down over the corners
Rdegp sp dgp {250*res_scale}                                                            $ in parallel at gain = 0 with the switch: gain near 0.33
Rdegn dgn sn {250*res_scale}
Ndsw dgp gainb dgn vss nmos_lvt l=20n nfin=80 delvtrand={agauss(0,sigvt/sqrt(80),1)}  $ about 0.1 kohm at the tails' common mode, part of the branch
Npgi gainb gain vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}   $ static control
Nngi gainb gain vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}

* loads and feedback
Rlp vdd outp {88.2*res_scale}                                                           $ 30k/340: 0.15 V drop, the CML common mode
Rln vdd outn {88.2*res_scale}
Rfp outn inp {600*res_scale}                                                            $ 2.7 mS of (1 + gain)/Rf: 11 % of the termination
Rfn outp inn {600*res_scale}

* The shunt takes most of the termination current: an active termination would have to sink
* 2.5 mA a side at 0.25 V on the pad, more than the tails carry, and would clip on every bit.
Rsh inp inn {148.2*res_scale}                                                           $ 0.76 of the shunt's conductance at code 8

* rterm bank: the shunt's conductance is 0.76 + 0.03 x code of its value at code 8, 112.6 ohm across
* the pads, so code 8 gives 50 ohm a side at tt. Each branch is split about a PMOS switch, which sits at
* the pads' common mode where the differential signal has none; its fins follow the branch's weight, so
* the switch is the same 12 % of every branch at every corner.
Rb0p inp bp0 {1655.5*res_scale}                                                         $ weight 1: 3753 ohm across with the switch, 3 % of the shunt
Rb0n bn0 inn {1655.5*res_scale}
Nsb0 bp0 rtb0 bn0 vdd pmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}    $ 0.44 kohm at 0.57 V common mode
Rb1p inp bp1 {827.75*res_scale}
Rb1n bn1 inn {827.75*res_scale}
Nsb1 bp1 rtb1 bn1 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}
Rb2p inp bp2 {413.88*res_scale}
Rb2n bn2 inn {413.88*res_scale}
Nsb2 bp2 rtb2 bn2 vdd pmos_lvt l=20n nfin=80 delvtrand={agauss(0,sigvt/sqrt(80),1)}
Rb3p inp bp3 {206.94*res_scale}
Rb3n bn3 inn {206.94*res_scale}
Nsb3 bp3 rtb3 bn3 vdd pmos_lvt l=20n nfin=160 delvtrand={agauss(0,sigvt/sqrt(160),1)}

* bank switch drive
Npi0 rtb0 rterm0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ static control
Nni0 rtb0 rterm0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi1 rtb1 rterm1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni1 rtb1 rterm1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi2 rtb2 rterm2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni2 rtb2 rterm2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi3 rtb3 rterm3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni3 rtb3 rterm3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}

* wire loads
Cw1 inp vss {0.15f*wire_load}
Cw2 inn vss {0.15f*wire_load}
Cw3 outp vss {0.15f*wire_load}
Cw4 outn vss {0.15f*wire_load}
Cw5 sp vss {0.15f*wire_load}
Cw6 sn vss {0.15f*wire_load}
Cw7 vbn vss {0.15f*wire_load}
Cw8 dgp vss {0.15f*wire_load}
Cw9 dgn vss {0.15f*wire_load}
Cw10 gain vss {0.15f*wire_load}
Cw11 gainb vss {0.15f*wire_load}
Cw12 bp0 vss {0.15f*wire_load}
Cw13 bn0 vss {0.15f*wire_load}
Cw14 bp1 vss {0.15f*wire_load}
Cw15 bn1 vss {0.15f*wire_load}
Cw16 bp2 vss {0.15f*wire_load}
Cw17 bn2 vss {0.15f*wire_load}
Cw18 bp3 vss {0.15f*wire_load}
Cw19 bn3 vss {0.15f*wire_load}
Cw20 rterm0 vss {0.15f*wire_load}
Cw21 rterm1 vss {0.15f*wire_load}
Cw22 rterm2 vss {0.15f*wire_load}
Cw23 rterm3 vss {0.15f*wire_load}
Cw24 rtb0 vss {0.15f*wire_load}
Cw25 rtb1 vss {0.15f*wire_load}
Cw26 rtb2 vss {0.15f*wire_load}
Cw27 rtb3 vss {0.15f*wire_load}
.ends rx_tia
