* rx_idac: 6-bit sign-magnitude current DAC of stacked unit mirrors
.subckt rx_idac b5 b4 b3 b2 b1 b0 ioutp ioutn vbn vdd vss params: sigvt=34m unit=1 lower=1

* bit complements
Npi0 b0b b0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}  $ static control: minimum inverter
Nni0 b0b b0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi1 b1b b1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni1 b1b b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi2 b2b b2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni2 b2b b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi3 b3b b3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni3 b3b b3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi4 b4b b4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni4 b4b b4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi5 b5b b5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni5 b5b b5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}

* binary units
Nub0 m0 vbn vss vss nmos_lvt l=20n nfin={lower} delvtrand={agauss(0,sigvt/sqrt(lower),1)}  $ stacked pair: 2.3 uA a fin of unit with lower = unit, 3.0 uA with lower = 2*unit
Nut0 u0 vbn m0 vss nmos_lvt l=20n nfin={unit} delvtrand={agauss(0,sigvt/sqrt(unit),1)}
Nub1 m1 vbn vss vss nmos_lvt l=20n nfin={2*lower} delvtrand={agauss(0,sigvt/sqrt(2*lower),1)}
Nut1 u1 vbn m1 vss nmos_lvt l=20n nfin={2*unit} delvtrand={agauss(0,sigvt/sqrt(2*unit),1)}
Nub2 m2 vbn vss vss nmos_lvt l=20n nfin={4*lower} delvtrand={agauss(0,sigvt/sqrt(4*lower),1)}
Nut2 u2 vbn m2 vss nmos_lvt l=20n nfin={4*unit} delvtrand={agauss(0,sigvt/sqrt(4*unit),1)}
Nub3 m3 vbn vss vss nmos_lvt l=20n nfin={8*lower} delvtrand={agauss(0,sigvt/sqrt(8*lower),1)}
Nut3 u3 vbn m3 vss nmos_lvt l=20n nfin={8*unit} delvtrand={agauss(0,sigvt/sqrt(8*unit),1)}
Nub4 m4 vbn vss vss nmos_lvt l=20n nfin={16*lower} delvtrand={agauss(0,sigvt/sqrt(16*lower),1)}
Nut4 u4 vbn m4 vss nmos_lvt l=20n nfin={16*unit} delvtrand={agauss(0,sigvt/sqrt(16*unit),1)}

* steering, off units to vdd
Nso0 bus b0 u0 vss nmos_lvt l=20n nfin={unit} delvtrand={agauss(0,sigvt/sqrt(unit),1)}
Nsd0 vdd b0b u0 vss nmos_lvt l=20n nfin={unit} delvtrand={agauss(0,sigvt/sqrt(unit),1)}
Nso1 bus b1 u1 vss nmos_lvt l=20n nfin={unit} delvtrand={agauss(0,sigvt/sqrt(unit),1)}
Nsd1 vdd b1b u1 vss nmos_lvt l=20n nfin={unit} delvtrand={agauss(0,sigvt/sqrt(unit),1)}
Nso2 bus b2 u2 vss nmos_lvt l=20n nfin={2*unit} delvtrand={agauss(0,sigvt/sqrt(2*unit),1)}  $ half the unit's fins, in triode at a few mV
Nsd2 vdd b2b u2 vss nmos_lvt l=20n nfin={2*unit} delvtrand={agauss(0,sigvt/sqrt(2*unit),1)}
Nso3 bus b3 u3 vss nmos_lvt l=20n nfin={4*unit} delvtrand={agauss(0,sigvt/sqrt(4*unit),1)}
Nsd3 vdd b3b u3 vss nmos_lvt l=20n nfin={4*unit} delvtrand={agauss(0,sigvt/sqrt(4*unit),1)}
Nso4 bus b4 u4 vss nmos_lvt l=20n nfin={8*unit} delvtrand={agauss(0,sigvt/sqrt(8*unit),1)}
Nsd4 vdd b4b u4 vss nmos_lvt l=20n nfin={8*unit} delvtrand={agauss(0,sigvt/sqrt(8*unit),1)}

* sign switches
Nsp ioutp b5b bus vss nmos_lvt l=20n nfin={16*unit} delvtrand={agauss(0,sigvt/sqrt(16*unit),1)}  $ half the full-scale fins
Nsn ioutn b5 bus vss nmos_lvt l=20n nfin={16*unit} delvtrand={agauss(0,sigvt/sqrt(16*unit),1)}

* bleeds
Nbpl bleedp vbn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ 1 fin, about 2.5 uA, under one trim LSB: a zero code leaves no output or steering net floating
Nbpu ioutp vbn bleedp vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nbnl bleedn vbn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}       $ matched to the ioutp bleed, so no differential current
Nbnu ioutn vbn bleedn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}

* wire loads
Cw1 b5 vss {0.15f*wire_load}
Cw2 b4 vss {0.15f*wire_load}
Cw3 b3 vss {0.15f*wire_load}
Cw4 b2 vss {0.15f*wire_load}
Cw5 b1 vss {0.15f*wire_load}
Cw6 b0 vss {0.15f*wire_load}
Cw7 ioutp vss {0.15f*wire_load}
Cw8 ioutn vss {0.15f*wire_load}
Cw9 vbn vss {0.15f*wire_load}
Cw10 bus vss {0.15f*wire_load}
Cw11 b0b vss {0.15f*wire_load}
Cw12 b1b vss {0.15f*wire_load}
Cw13 b2b vss {0.15f*wire_load}
Cw14 b3b vss {0.15f*wire_load}
Cw15 b4b vss {0.15f*wire_load}
Cw16 b5b vss {0.15f*wire_load}
Cw17 m0 vss {0.15f*wire_load}
Cw18 m1 vss {0.15f*wire_load}
Cw19 m2 vss {0.15f*wire_load}
Cw20 m3 vss {0.15f*wire_load}
Cw21 m4 vss {0.15f*wire_load}
Cw22 u0 vss {0.15f*wire_load}
Cw23 u1 vss {0.15f*wire_load}
Cw24 u2 vss {0.15f*wire_load}
Cw25 u3 vss {0.15f*wire_load}
Cw26 u4 vss {0.15f*wire_load}
Cw27 bleedp vss {0.15f*wire_load}
Cw28 bleedn vss {0.15f*wire_load}
.ends rx_idac
