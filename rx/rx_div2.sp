* rx_div2: CML divide-by-two; both output edges follow the falling edge of ckp - ckn
.subckt rx_div2 ckp ckn outp outn vbn vdd vss params: sigvt=34m

* latch a
Natl atail vbn vss vss nmos_lvt l=20n nfin=50 delvtrand={agauss(0,sigvt/sqrt(50),1)}        $ 250 uA
Natk atrack ckp atail vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}     $ switches at 0.8x the tail's fins: 6 uA/fin keeps the tail above 0.12 V at ss
Nahd ahold ckn atail vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}      $ matches the track switch
Nadp an bn atrack vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}         $ bn pulls an low: ap follows bn, the loop's inversion
Nadn ap bp atrack vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}         $ matched pair
Nahp an ap ahold vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}          $ hold pair as strong as the input pair
Nahn ap an ahold vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0,sigvt/sqrt(40),1)}          $ matched pair
Rap vdd ap {1340*res_scale}                                                                 $ 67k/50: 0.3 V with the tail at its Vds in a three-high stack
Ran vdd an {1340*res_scale}                                                                 $ matched load
Nstart an vbn vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}           $ 10 uA sets a 13 mV imbalance: the start phase is set by design, not by mismatch

* latch b
Nbtl btail vbn vss vss nmos_lvt l=20n nfin=70 delvtrand={agauss(0,sigvt/sqrt(70),1)}        $ 350 uA for the buffer and latch a
Nbtk btrack ckn btail vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}     $ 0.8x the tail's fins, as in latch a
Nbhd bhold ckp btail vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}      $ matches the track switch
Nbdp bn ap btrack vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}         $ 0.8x the tail's fins, as in latch a
Nbdn bp an btrack vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}         $ matched pair
Nbhp bn bp bhold vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}          $ 0.8x the tail's fins, as in latch a
Nbhn bp bn bhold vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}          $ matched pair
Rbp vdd bp {1000*res_scale}                                                                 $ 70k/70: a full swing into the buffer at ss
Rbn vdd bn {1000*res_scale}                                                                 $ matched load

* output buffer
Notl otail vbn vss vss nmos_lvt l=20n nfin=120 delvtrand={agauss(0,sigvt/sqrt(120),1)}      $ 600 uA: 11 fF of clock gates in the demultiplexers and the converter
Nop outn bp otail vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}         $ 6 uA/fin fully steered
Non outp bn otail vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}         $ matched pair
Rop vdd outp {590*res_scale}                                                                $ 71k/120: 0.3 V from a 0.29 V input
Ron vdd outn {590*res_scale}                                                                $ matched load

* wire loads
Cw1 ckp vss {0.15f*wire_load}
Cw2 ckn vss {0.15f*wire_load}
Cw3 outp vss {0.15f*wire_load}
Cw4 outn vss {0.15f*wire_load}
Cw5 vbn vss {0.15f*wire_load}
Cw6 atail vss {0.15f*wire_load}
Cw7 atrack vss {0.15f*wire_load}
Cw8 ahold vss {0.15f*wire_load}
Cw9 ap vss {0.15f*wire_load}
Cw10 an vss {0.15f*wire_load}
Cw11 btail vss {0.15f*wire_load}
Cw12 btrack vss {0.15f*wire_load}
Cw13 bhold vss {0.15f*wire_load}
Cw14 bp vss {0.15f*wire_load}
Cw15 bn vss {0.15f*wire_load}
Cw16 otail vss {0.15f*wire_load}
.ends rx_div2
