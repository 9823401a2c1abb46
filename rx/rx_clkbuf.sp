* rx_clkbuf: 20 GHz CML clock buffer with 50 ohm input termination
.subckt rx_clkbuf inp inn outp outn vbn vdd vss params: sigvt=34m

* input termination
Rtp inp cm {50*res_scale}                                                               $ 50 ohm per side
Rtn inn cm {50*res_scale}                                                               $ matched
Rcm vdd cm {3k*res_scale}                                                               $ half the bias replica's 3k drop: cm sits at vdd - 0.15 V
Ncm cm vbn vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0,sigvt/sqrt(10),1)}        $ 50 uA, half the replica's tail
Ccm cm vss {200f*cap_scale}                                                             $ holds cm against the clock's common-mode kick

* stage
Nip outn inp tail vss nmos_lvt l=20n nfin=480 delvtrand={agauss(0,sigvt/sqrt(480),1)}   $ 5 uA/fin fully steered: switches fully on a 0.3 Vppd input too
Nin outp inn tail vss nmos_lvt l=20n nfin=480 delvtrand={agauss(0,sigvt/sqrt(480),1)}   $ matched pair
Ntl tail vbn vss vss nmos_lvt l=20n nfin=480 delvtrand={agauss(0,sigvt/sqrt(480),1)}    $ 2.4 mA at 5 uA/fin
Rlp vdd outp {136*res_scale}                                                            $ 64k/480: 0.3 V settled within the 25 ps half period
Rln vdd outn {136*res_scale}                                                            $ matched load

* wire loads
Cw1 inp vss {0.15f*wire_load}
Cw2 inn vss {0.15f*wire_load}
Cw3 outp vss {0.15f*wire_load}
Cw4 outn vss {0.15f*wire_load}
Cw5 vbn vss {0.15f*wire_load}
Cw6 cm vss {0.15f*wire_load}
Cw7 tail vss {0.15f*wire_load}
.ends rx_clkbuf
