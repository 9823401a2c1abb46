* rx_demux2: CML 1:2 at 10 GHz; even (the earlier bit) and odd change together after ckp rises
.subckt rx_demux2 dp dn ckp ckn evp evn odp odn vbn vdd vss params: sigvt=34m

* even master
Ne1tl e1tail vbn vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,sigvt/sqrt(36),1)}      $ 180 uA
Ne1tk e1track ckp e1tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}  $ switches at 0.8x the tail's fins for headroom at ss
Ne1hd e1hold ckn e1tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ matches the track switch
Ne1dp e1n dp e1track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ 5.6 uA/fin: full steering and headroom
Ne1dn e1p dn e1track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Ne1hp e1n e1p e1hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ hold pair as strong as the input pair
Ne1hn e1p e1n e1hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Re1p vdd e1p {1944*res_scale}                                                               $ 70k/36: 0.3 V with the tail at its Vds in a three-high stack
Re1n vdd e1n {1944*res_scale}                                                               $ matched load

* even slave
Ne2tl e2tail vbn vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,sigvt/sqrt(36),1)}      $ as the even master
Ne2tk e2track ckn e2tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}  $ as the even master
Ne2hd e2hold ckp e2tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ matches the track switch
Ne2dp e2n e1p e2track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ as the even master
Ne2dn e2p e1n e2track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ matched pair
Ne2hp e2n e2p e2hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ as the even master
Ne2hn e2p e2n e2hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Re2p vdd e2p {1944*res_scale}                                                               $ as the even master
Re2n vdd e2n {1944*res_scale}                                                               $ matched load

* even retiming latch
Ne3tl e3tail vbn vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,sigvt/sqrt(36),1)}      $ as the even master
Ne3tk e3track ckp e3tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}  $ as the even master
Ne3hd e3hold ckn e3tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ matches the track switch
Ne3dp evn e2p e3track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ as the even master
Ne3dn evp e2n e3track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ matched pair
Ne3hp evn evp e3hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ as the even master
Ne3hn evp evn e3hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Re3p vdd evp {1944*res_scale}                                                               $ as the even master
Re3n vdd evn {1944*res_scale}                                                               $ matched load

* odd master
No1tl o1tail vbn vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,sigvt/sqrt(36),1)}      $ as the even master
No1tk o1track ckn o1tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}  $ as the even master
No1hd o1hold ckp o1tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ matches the track switch
No1dp o1n dp o1track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ as the even master
No1dn o1p dn o1track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
No1hp o1n o1p o1hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ as the even master
No1hn o1p o1n o1hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Ro1p vdd o1p {1944*res_scale}                                                               $ as the even master
Ro1n vdd o1n {1944*res_scale}                                                               $ matched load

* odd slave
No2tl o2tail vbn vss vss nmos_lvt l=20n nfin=36 delvtrand={agauss(0,sigvt/sqrt(36),1)}      $ as the even master
No2tk o2track ckp o2tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}  $ as the even master
No2hd o2hold ckn o2tail vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}   $ matches the track switch
No2dp odn o1p o2track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ as the even master
No2dn odp o1n o2track vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}     $ matched pair
No2hp odn odp o2hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ as the even master
No2hn odp odn o2hold vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}      $ matched pair
Ro2p vdd odp {1944*res_scale}                                                               $ as the even master
Ro2n vdd odn {1944*res_scale}                                                               $ matched load

* wire loads
Cw1 dp vss {0.15f*wire_load}
Cw2 dn vss {0.15f*wire_load}
Cw3 ckp vss {0.15f*wire_load}
Cw4 ckn vss {0.15f*wire_load}
Cw5 evp vss {0.15f*wire_load}
Cw6 evn vss {0.15f*wire_load}
Cw7 odp vss {0.15f*wire_load}
Cw8 odn vss {0.15f*wire_load}
Cw9 vbn vss {0.15f*wire_load}
Cw10 e1tail vss {0.15f*wire_load}
Cw11 e1track vss {0.15f*wire_load}
Cw12 e1hold vss {0.15f*wire_load}
Cw13 e1p vss {0.15f*wire_load}
Cw14 e1n vss {0.15f*wire_load}
Cw15 e2tail vss {0.15f*wire_load}
Cw16 e2track vss {0.15f*wire_load}
Cw17 e2hold vss {0.15f*wire_load}
Cw18 e2p vss {0.15f*wire_load}
Cw19 e2n vss {0.15f*wire_load}
Cw20 e3tail vss {0.15f*wire_load}
Cw21 e3track vss {0.15f*wire_load}
Cw22 e3hold vss {0.15f*wire_load}
Cw23 o1tail vss {0.15f*wire_load}
Cw24 o1track vss {0.15f*wire_load}
Cw25 o1hold vss {0.15f*wire_load}
Cw26 o1p vss {0.15f*wire_load}
Cw27 o1n vss {0.15f*wire_load}
Cw28 o2tail vss {0.15f*wire_load}
Cw29 o2track vss {0.15f*wire_load}
Cw30 o2hold vss {0.15f*wire_load}
.ends rx_demux2
