* rx_c2c: current-steering CML-to-CMOS converter; out is high while inp is above inn
.subckt rx_c2c inp inn out vbn vdd vss params: sigvt=34m

* input pair into PMOS diodes
Ntl tail vbn vss vss nmos_lvt l=20n nfin=30 delvtrand={agauss(0,sigvt/sqrt(30),1)}       $ 150 uA
Nip xa inp tail vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}        $ 6 uA/fin: full steering, tail above 0.12 V at ss
Nin xb inn tail vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,sigvt/sqrt(24),1)}       $ matched pair
Npa xa xa vdd vdd pmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}          $ 7.5 uA/fin: a small diode drop keeps the input pair's drains near 0.3 V
Npb xb xb vdd vdd pmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}         $ matched diode

* output mirrors
Npup y xa vdd vdd pmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}          $ 1:1 pull-up from side a
Npdn nb xb vdd vdd pmos_lvt l=20n nfin=20 delvtrand={agauss(0,sigvt/sqrt(20),1)}        $ 1:1 into the NMOS mirror
Nnbd nb nb vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigvt/sqrt(12),1)}         $ NMOS mirror, 1:1
Nndn y nb vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigvt/sqrt(12),1)}         $ 1:1: pull-down equals the pull-up

* output inverters
Npy1 y1 y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}           $ minimum inverter: restores the edge, little load on y
Nny1 y1 y vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}           $ as its PMOS: the threshold sits near vdd/2
Npo out y1 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}          $ drives 20 fins of TSPC clock gates
Nno out y1 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigvt/sqrt(6),1)}          $ as its PMOS: equal rise and fall

* wire loads
Cw1 inp vss {0.15f*wire_load}
Cw2 inn vss {0.15f*wire_load}
Cw3 out vss {0.15f*wire_load}
Cw4 vbn vss {0.15f*wire_load}
Cw5 tail vss {0.15f*wire_load}
Cw6 xa vss {0.15f*wire_load}
Cw7 xb vss {0.15f*wire_load}
Cw8 y vss {0.15f*wire_load}
Cw9 nb vss {0.15f*wire_load}
Cw10 y1 vss {0.15f*wire_load}
.ends rx_c2c
