* rx_bias: replica bias holding every CML stage's I*R at 3/7 of vdd
.subckt rx_bias iref vbn vdd vss params: sigvt=34m

* reference current in
Nref iref iref vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0,sigvt/sqrt(10),1)}      $ 50 uA at 5 uA/fin, the density of every tail

* replica CML branch
Rrep vdd rep {3k*res_scale}                                                                $ 3k at 100 uA is the 0.3 V swing, with the spread of every load
Nrsw rep vdd rept vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}       $ the fully-on input device of a stage
Nrtl rept vbn vss vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}       $ the tail at 5 uA/fin; 20 fins keep its mismatch near 4 % of current

* swing target
Rdv1 vdd vref {30k*res_scale}                                                              $ 30k over 40k puts vref 0.3 V below a 0.7 V vdd; the ratio holds over R spread
Rdv2 vref vss {40k*res_scale}                                                              $ 10 uA

* error amplifier
Nota ota_a vref tail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}    $ 25 uA a side near weak inversion; a 0.1 V tail is enough for a loop this slow
Notb ota_x rep tail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ 32 fins keep the offset near 2 % of the swing
Npota ota_a ota_a vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}     $ mirror diode
Npotb ota_x ota_a vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}
Ntl tail iref vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0,sigvt/sqrt(10),1)}       $ 50 uA from the reference mirror
* We run the second stage into the tails' diode at the mirror diode's density, so the first stage sits
* balanced at every corner and the loop's error is its own offset, not its finite gain.
Npcs vbn ota_x vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}      $ four times the mirror diode for 100 uA at its density
Ndio vbn vbn vss vss nmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}        $ the tails' diode, 5 uA/fin

* compensation
Cx ota_x vss {1p*cap_scale}                                                                $ dominant pole at the high-impedance node
Cvbn vbn vss {1p*cap_scale}                                                                $ holds vbn against the tails' clock kick-back

* wire loads
Cw1 iref vss {0.15f*wire_load}
Cw2 vbn vss {0.15f*wire_load}
Cw4 rep vss {0.15f*wire_load}
Cw5 rept vss {0.15f*wire_load}
Cw6 vref vss {0.15f*wire_load}
Cw7 ota_a vss {0.15f*wire_load}
Cw8 ota_x vss {0.15f*wire_load}
Cw9 tail vss {0.15f*wire_load}
.ends rx_bias
