* rx_ctle: two-stage source-degenerated CML equaliser with a 4-bit boost code
.subckt rx_ctle inp inn outp outn cal ctle3 ctle2 ctle1 ctle0 vbn vdd vss params: sigvt=34m

* calibration switches
Ncbp calb cal vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                    $ static inverter
Ncbn calb cal vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nsp g1p cal inp vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}                    $ opens the input in cal; about 150 ohm on at 0.55 V, a PMOS since an NMOS has 0.15 V of drive there
Nsn g1n cal inn vdd pmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}
Nhp g1p calb cm vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}                      $ on only in cal, with the gates on the replica common mode; carries no current
Nhn g1n calb cm vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Rcm vdd cm {8.3k*res_scale}                                                                          $ matches the TIA output common mode: 0.135 V at 16 uA
Ncm cm vbn vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}                       $ 16 uA replica current from vbn

* code inverters: a set bit opens its branch, so boost rises with the code
Ni3p nb3 ctle3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}                   $ static
Ni3n nb3 ctle3 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni2p nb2 ctle2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni2n nb2 ctle2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni1p nb1 ctle1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni1n nb1 ctle1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni0p nb0 ctle0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Ni0n nb0 ctle0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}

* stage 1
N1p o1n g1p s1p vss nmos_lvt l=20n nfin=300 delvtrand={agauss(0,sigvt/sqrt(300),1)}                  $ 1.5 uA/fin: gm*R near 3.5, so the degeneration, not gm, sets most of the gain
N1n o1p g1n s1n vss nmos_lvt l=20n nfin=300 delvtrand={agauss(0,sigvt/sqrt(300),1)}
Nt1p s1p vbn vss vss nmos_lvt l=20n nfin=100 delvtrand={agauss(0,sigvt/sqrt(100),1)}                 $ 0.5 mA a side; split tails keep DC out of the degeneration
Nt1n s1n vbn vss vss nmos_lvt l=20n nfin=100 delvtrand={agauss(0,sigvt/sqrt(100),1)}
R1p vdd o1p {342*res_scale}                                                                          $ 60k/200 plus 14 %: the tails run up to 8 % short at a lower Vds than the replica's; 0.28-0.32 V swing
R1n vdd o1n {342*res_scale}
* peaking zero
Rz1p s1p z1p {72.5*res_scale}                                                                        $ 145 ohm with the capacitor: holds the high-frequency gain near 2.1, with half its spread in gm
Cs1 z1p z1n {100f*cap_scale}                                                                         $ zero near 1.8 GHz at code 15
Rz1n z1n s1n {72.5*res_scale}

* degeneration at code 15: the series device's resistance rises where gm falls (slow, hot)
Rd1a s1p d1a {310*res_scale}                                                                         $ 620 ohm of resistor with about 115 ohm of device at tt
Nd1 d1a vdd d1b vss nmos_lvt l=20n nfin=60 delvtrand={agauss(0,sigvt/sqrt(60),1)}
Rd1b d1b s1n {310*res_scale}
* binary-weighted branches, each about a ninth switch resistance; all on, 200 ohm and 4 dB of boost
Ra13 s1p x13p {255.6*res_scale}                                                                      $ weight 8
Nw13 x13p nb3 x13n vss nmos_lvt l=20n nfin=112 delvtrand={agauss(0,sigvt/sqrt(112),1)}
Rb13 x13n s1n {255.6*res_scale}
Ra12 s1p x12p {511.2*res_scale}                                                                      $ weight 4
Nw12 x12p nb2 x12n vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}
Rb12 x12n s1n {511.2*res_scale}
Ra11 s1p x11p {1022*res_scale}                                                                       $ weight 2
Nw11 x11p nb1 x11n vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}
Rb11 x11n s1n {1022*res_scale}
Ra10 s1p x10p {2045*res_scale}                                                                       $ weight 1
Nw10 x10p nb0 x10n vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0,sigvt/sqrt(14),1)}
Rb10 x10n s1n {2045*res_scale}

* stage 2
N2p outn o1p s2p vss nmos_lvt l=20n nfin=300 delvtrand={agauss(0,sigvt/sqrt(300),1)}                 $ as stage 1; 14 fF of gate keeps the o1 pole near 20 GHz
N2n outp o1n s2n vss nmos_lvt l=20n nfin=300 delvtrand={agauss(0,sigvt/sqrt(300),1)}
Nt2p s2p vbn vss vss nmos_lvt l=20n nfin=100 delvtrand={agauss(0,sigvt/sqrt(100),1)}                 $ as stage 1
Nt2n s2n vbn vss vss nmos_lvt l=20n nfin=100 delvtrand={agauss(0,sigvt/sqrt(100),1)}
R2p vdd outp {342*res_scale}                                                                         $ as stage 1
R2n vdd outn {342*res_scale}
* peaking zero
Rz2p s2p z2p {72.5*res_scale}                                                                        $ as stage 1
Cs2 z2p z2n {100f*cap_scale}                                                                         $ as stage 1
Rz2n z2n s2n {72.5*res_scale}

* degeneration and code branches
Rd2a s2p d2a {310*res_scale}
Nd2 d2a vdd d2b vss nmos_lvt l=20n nfin=60 delvtrand={agauss(0,sigvt/sqrt(60),1)}
Rd2b d2b s2n {310*res_scale}
Ra23 s2p x23p {255.6*res_scale}
Nw23 x23p nb3 x23n vss nmos_lvt l=20n nfin=112 delvtrand={agauss(0,sigvt/sqrt(112),1)}
Rb23 x23n s2n {255.6*res_scale}
Ra22 s2p x22p {511.2*res_scale}
Nw22 x22p nb2 x22n vss nmos_lvt l=20n nfin=56 delvtrand={agauss(0,sigvt/sqrt(56),1)}
Rb22 x22n s2n {511.2*res_scale}
Ra21 s2p x21p {1022*res_scale}
Nw21 x21p nb1 x21n vss nmos_lvt l=20n nfin=28 delvtrand={agauss(0,sigvt/sqrt(28),1)}
Rb21 x21n s2n {1022*res_scale}
Ra20 s2p x20p {2045*res_scale}
Nw20 x20p nb0 x20n vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0,sigvt/sqrt(14),1)}
Rb20 x20n s2n {2045*res_scale}

* wire loads
Cw1 inp vss {0.15f*wire_load}
Cw2 inn vss {0.15f*wire_load}
Cw3 outp vss {0.15f*wire_load}
Cw4 outn vss {0.15f*wire_load}
Cw5 cal vss {0.15f*wire_load}
Cw6 ctle3 vss {0.15f*wire_load}
Cw7 ctle2 vss {0.15f*wire_load}
Cw8 ctle1 vss {0.15f*wire_load}
Cw9 ctle0 vss {0.15f*wire_load}
Cw10 vbn vss {0.15f*wire_load}
Cw11 calb vss {0.15f*wire_load}
Cw12 g1p vss {0.15f*wire_load}
Cw13 g1n vss {0.15f*wire_load}
Cw14 cm vss {0.15f*wire_load}
Cw15 nb3 vss {0.15f*wire_load}
Cw16 nb2 vss {0.15f*wire_load}
Cw17 nb1 vss {0.15f*wire_load}
Cw18 nb0 vss {0.15f*wire_load}
Cw19 s1p vss {0.15f*wire_load}
Cw20 s1n vss {0.15f*wire_load}
Cw21 z1p vss {0.15f*wire_load}
Cw22 z1n vss {0.15f*wire_load}
Cw23 d1a vss {0.15f*wire_load}
Cw24 d1b vss {0.15f*wire_load}
Cw25 x13p vss {0.15f*wire_load}
Cw26 x13n vss {0.15f*wire_load}
Cw27 x12p vss {0.15f*wire_load}
Cw28 x12n vss {0.15f*wire_load}
Cw29 x11p vss {0.15f*wire_load}
Cw30 x11n vss {0.15f*wire_load}
Cw31 x10p vss {0.15f*wire_load}
Cw32 x10n vss {0.15f*wire_load}
Cw33 s2p vss {0.15f*wire_load}
Cw34 s2n vss {0.15f*wire_load}
Cw35 z2p vss {0.15f*wire_load}
Cw36 z2n vss {0.15f*wire_load}
Cw37 d2a vss {0.15f*wire_load}
Cw38 d2b vss {0.15f*wire_load}
Cw39 x23p vss {0.15f*wire_load}
Cw40 x23n vss {0.15f*wire_load}
Cw41 x22p vss {0.15f*wire_load}
Cw42 x22n vss {0.15f*wire_load}
Cw43 x21p vss {0.15f*wire_load}
Cw44 x21n vss {0.15f*wire_load}
Cw45 x20p vss {0.15f*wire_load}
Cw46 x20n vss {0.15f*wire_load}
Cw47 o1p vss {0.15f*wire_load}
Cw48 o1n vss {0.15f*wire_load}
.ends rx_ctle
