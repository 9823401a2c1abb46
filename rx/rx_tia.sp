* rx_tia: resistive termination with shunt feedback and a degenerated first gain stage
.subckt rx_tia inp inn outp outn vbn vdd vss params: sigvt=34m

* input pair, degenerated between split tails, self-biased through the feedback resistors
Nip outn inp sp vss nmos_lvt l=20n nfin=600 delvtrand={agauss(0,sigvt/sqrt(600),1)}    $ 2.6 uA/fin, gm near 30 mS; 28 fF of gate, 14 fF seen at the pad
Nin outp inn sn vss nmos_lvt l=20n nfin=600 delvtrand={agauss(0,sigvt/sqrt(600),1)}
Ntp sp vbn vss vss nmos_lvt l=20n nfin=340 delvtrand={agauss(0,sigvt/sqrt(340),1)}     $ 1.7 mA a side; at 0.28 V on the pad the pair swings 1.4 mA a side, the 1 dB point
Ntn sn vbn vss vss nmos_lvt l=20n nfin=340 delvtrand={agauss(0,sigvt/sqrt(340),1)}
Rdeg sp sn {285*res_scale}                                                              $ Gm near 6 mS: gain near 0.35, so 0.4 V on the pad stays linear through TIA and CTLE

* loads and feedback
Rlp vdd outp {88.2*res_scale}                                                           $ 30k/340: 0.15 V drop, the CML common mode
Rln vdd outn {88.2*res_scale}
Rfp outn inp {600*res_scale}                                                            $ 2.7 mS of (1 + gain)/Rf: 14 % of the termination
Rfn outp inn {600*res_scale}

* The shunt takes most of the termination current: an active termination would have to sink
* 2.5 mA a side at 0.25 V on the pad, more than the tails carry, and would clip on every bit.
Rsh inp inn {116*res_scale}                                                             $ 58 ohm a side; with the feedback, 50 ohm at tt

* wire loads
Cw1 inp vss {0.15f*wire_load}
Cw2 inn vss {0.15f*wire_load}
Cw3 outp vss {0.15f*wire_load}
Cw4 outn vss {0.15f*wire_load}
Cw5 sp vss {0.15f*wire_load}
Cw6 sn vss {0.15f*wire_load}
Cw7 vbn vss {0.15f*wire_load}
.ends rx_tia
