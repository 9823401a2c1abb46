* rx_rcal: termination calibration on a scaled replica of rx_tia, against a fraction of vdd
.subckt rx_rcal ircal rterm3 rterm2 rterm1 rterm0 ck en chop rcal_hi vbn vdd vss params: sigvt=34m

* calibration current
* The current crosses the replica from one pad to the other and leaves through the sink, so the replica
* carries it as a pure differential current and rinp - rinn is 2 I k Zin (k = 20). chop reverses it, which
* turns the replica's own offset (its 17-fin tails' mismatch, about 1.5 % of the voltage) into one that the
* search's two passes cancel.
Nci1 ircal chop padp vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}   $ 25 mV at 50 uA; a current passes it, so it sets nothing
Nci2 ircal chopb padn vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}
Nco1n sink chopb padn vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigvt/sqrt(8),1)}
Nco1p sink chop padn vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}
Nco2n sink chop padp vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigvt/sqrt(8),1)}
Nco2p sink chopb padp vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}

* sense switches
Nrs1n padp chopb rinp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}    $ no DC current; rinp stays the side the current enters, one polarity for comparator and bench
Nrs1p padp chop rinp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nrs2n padn chop rinp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrs2p padn chopb rinp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nrs3n padn chopb rinn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrs3p padn chop rinn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nrs4n padp chop rinn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrs4p padp chopb rinn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* rx_tia replica at 1/20
Nip routn padp rsp vss nmos_lvt l=20n nfin=30 delvtrand={agauss(0,sigvt/sqrt(30),1)}    $ 600 / 20
Nin routp padn rsn vss nmos_lvt l=20n nfin=30 delvtrand={agauss(0,sigvt/sqrt(30),1)}
Ntp rsp vbn vss vss nmos_lvt l=20n nfin=17 delvtrand={agauss(0,sigvt/sqrt(17),1)}       $ 340 / 20
Ntn rsn vbn vss vss nmos_lvt l=20n nfin=17 delvtrand={agauss(0,sigvt/sqrt(17),1)}
Rdega rsp rsn {10.8k*res_scale}                                                         $ 540 x 20, as every resistor here
Rdegp rsp rdgp {5k*res_scale}
Rdegn rdgn rsn {5k*res_scale}
Ndsw rdgp vdd rdgn vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}      $ 80 / 20, held on: the TIA's gain = 0
Rlp vdd routp {1764*res_scale}
Rln vdd routn {1764*res_scale}
Rfp routn padp {12k*res_scale}
Rfn routp padn {12k*res_scale}
Rshp padp cmi {1482*res_scale}                                                          $ the shunt split in halves: its middle is the input common mode
Rshn cmi padn {1482*res_scale}

* rterm bank at 1/20
Rb0p padp rbp0 {33110*res_scale}
Rb0n rbn0 padn {33110*res_scale}
Nsb0 rbp0 rtb0 rbn0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}     $ 20 / 20
Rb1p padp rbp1 {16555*res_scale}
Rb1n rbn1 padn {16555*res_scale}
Nsb1 rbp1 rtb1 rbn1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Rb2p padp rbp2 {8277.6*res_scale}
Rb2n rbn2 padn {8277.6*res_scale}
Nsb2 rbp2 rtb2 rbn2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Rb3p padp rbp3 {4138.8*res_scale}
Rb3n rbn3 padn {4138.8*res_scale}
Nsb3 rbp3 rtb3 rbn3 vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigvt/sqrt(8),1)}

* bank switch drive
Npi0 rtb0 rterm0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}    $ static control
Nni0 rtb0 rterm0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi1 rtb1 rterm1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni1 rtb1 rterm1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi2 rtb2 rterm2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni2 rtb2 rterm2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npi3 rtb3 rterm3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nni3 rtb3 rterm3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}

* common-mode loop
* The sink takes the current until the input common mode equals the output's, so no common-mode current
* flows in Rfp and Rfn. A loop offset Vos leaves an error of Vos / (k Rf I), so chop also swaps the pair's
* inputs and the mirror's sides, and the offset cancels between the passes too.
Rcmp routp cmo {400k*res_scale}                                                         $ loads the replica's outputs by 0.4 %
Rcmn routn cmo {400k*res_scale}
Ccmp routp cmo {20f*cap_scale}                                                          $ cancels the sensing pole at the pair's gate
Ccmn routn cmo {20f*cap_scale}
Nga1n cmo chopb ga vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}     $ static, no DC current
Nga1p cmo chop ga vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nga2n cmi chop ga vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nga2p cmi chopb ga vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Ngb1n cmi chopb gb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Ngb1p cmi chop gb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Ngb2n cmo chop gb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Ngb2p cmo chopb gb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nla la ga ct vss nmos_lvt l=20n nfin=256 delvtrand={agauss(0,sigvt/sqrt(256),1)}       $ weak inversion; 256 fins for 3 mV of offset a device
Nlb lb gb ct vss nmos_lvt l=20n nfin=256 delvtrand={agauss(0,sigvt/sqrt(256),1)}
Rlt ct ctl {49k*res_scale}                                                              $ a resistor tail: its current has no mismatch to upset the second stage's level
Nlte ctl en vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}      $ off with en low: 0.5 kohm against the 49 kohm tail
Npla la pg pa vdd pmos_lvt l=20n nfin=128 delvtrand={agauss(0,sigvt/sqrt(128),1)}      $ 0.1 V between vdd and the pair's drain: weak inversion, degenerated so its mismatch counts half
Nplb lb pg pb vdd pmos_lvt l=20n nfin=128 delvtrand={agauss(0,sigvt/sqrt(128),1)}
Rpa vdd pa {9k*res_scale}                                                               $ 0.04 V at every corner, the tail being a resistor too
Rpb vdd pb {9k*res_scale}
Npd1n la chopb pg vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ the mirror's diode: la, or lb when chopped
Npd1p la chop pg vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npd2n lb chop pg vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npd2p lb chopb pg vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nso1n lb chopb so vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}      $ the first stage's output: the other side
Nso1p lb chop so vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nso2n la chop so vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nso2p la chopb so vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npsg sg so ps vdd pmos_lvt l=20n nfin=128 delvtrand={agauss(0,sigvt/sqrt(128),1)}      $ the mirror's device; Rps and Rsg set its Vsg to the diode's at every corner, so the output sits at the diode's level
Rps vdd ps {11.5k*res_scale}
Rsg sg vss {72k*res_scale}                                                              $ a resistor load: no mismatch to refer back through the first stage's gain of 10
Nsnk sink sgf vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,sigvt/sqrt(16),1)}     $ the loop sets its current
Rfl sg sgf {4meg*res_scale}                                                              $ the loop's dominant pole: the gate draws no current, so it costs no accuracy
Cfl sgf vss {400f*cap_scale}
Nsnd sgf enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ with en low the loop is off and the sink with it

* reference
* refp - refn is 0.141 vdd about the replica's common mode (0.81 vdd): 0.1 V at 50 ohm x vdd/0.7 less
* half a code step, so the search ends on the code nearest the target. We run the divider at 20 uA
* because the switches' charge moves its taps by the current's I*R.
Rra vdd refp {4.065k*res_scale}
Rrb refp refn {4.935k*res_scale}
Rrc refn vss {26k*res_scale}
Crp refp vss {100f*cap_scale}
Crn refn vss {100f*cap_scale}

* clock gating by en
* With en low the comparator rests in its reset phase, its SR latch held at zero and its common-mode loop
* off. It then draws no clock power and leaves no node to leakage or to a latch's balance, so an operating
* point of the slice finds it in one state at every corner.
Npe0 enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}           $ static control
Nne0 enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Np1 c1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}              $ ck nand en
Npe1 c1 en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nn1 c1 ck ce vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}               $ two in series at twice the fins
Nne1 ce en vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Np2 ckr c1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nn2 ckr c1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}

* delay chain
Np3 k1 ckr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nn3 k1 ckr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Np4 k2 k1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nn4 k2 k1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt1 t1 ckr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}         $ about 40 ps a stage at tt, 60 at ss and 25 at ff: 120 ps for the plates to settle at ff
Nnt1 t1 ckr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt2 t2 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt2 t2 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt3 t3 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt3 t3 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt4 t4 t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt4 t4 t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt5 t5 t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt5 t5 t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt6 t6 t5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt6 t6 t5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt7 t7 t6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt7 t7 t6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt8 t8 t7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt8 t8 t7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt9 t9 t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt9 t9 t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npt10 t10 t9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nnt10 t10 t9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Ct1 t1 vss {2f*cap_scale}
Ct2 t2 vss {2f*cap_scale}
Ct3 t3 vss {2f*cap_scale}
Ct4 t4 vss {2f*cap_scale}
Ct5 t5 vss {2f*cap_scale}
Ct6 t6 vss {2f*cap_scale}
Ct7 t7 vss {2f*cap_scale}
Ct8 t8 vss {2f*cap_scale}
Ct9 t9 vss {2f*cap_scale}
Ct10 t10 vss {2f*cap_scale}

* nested windows
* As ck rises the gates let go of refn (ckw = ckr or t10), the plates move from the reference to the
* replica (refwin = k2 or t8), the latch's inputs hold (t6) and the latch fires (fire = ckr and t8). As
* ck falls they undo in reverse order, so the charge each switch kicks through the plates goes back to
* its own node before the plates move on. With the gates reset while the plates were still on the
* replica, about 1 uA flowed from the replica into the divider.
Nrwa ckwb ckr ckwbm vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrwb ckwbm t10 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrwc ckwb ckr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nrwd ckwb t10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npw ckw ckwb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nnw ckw ckwb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrfa refwinb k2 refwinbm vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrfb refwinbm t8 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nrfc refwinb k2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nrfd refwinb t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npf refwin refwinb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nnf refwin refwinb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nasa fsb ckr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nasb fsb t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nasc fsb ckr fsbm vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nasd fsbm t8 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nps fire fsb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nns fire fsb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* comparator input chop
Npc chopb chop vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ static control
Nnc chopb chop vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm1n rinp chopb ainp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}  $ no DC current; sized so the plates settle in 100 ps
Nm1p rinp chop ainp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm2n rinn chop ainp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm2p rinn chopb ainp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm3n rinn chopb ainn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm3p rinn chop ainn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm4n rinp chop ainn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm4p rinp chopb ainn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm5n refp chopb afp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm5p refp chop afp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm6n refn chop afp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm6p refn chopb afp vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm7n refn chopb afn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm7p refn chop afn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nm8n refp chop afn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nm8p refp chopb afn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* plates
Nsprn afp refwinb platep vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nsprp afp refwin platep vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nspin ainp refwin platep vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nspip ainp refwinb platep vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nsnrn afn refwinb platen vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nsnrp afn refwin platen vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nsnin ainn refwin platen vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nsnip ainn refwinb platen vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Crin rinp rinn {200f*cap_scale}                                                        $ stiffens the replica against the switches' kicks
Crip rinp vss {100f*cap_scale}
Crinn rinn vss {100f*cap_scale}
Csp platep gp {40f*cap_scale}                                                           $ eight times the preamplifier's gate
Csn platen gn {40f*cap_scale}

* gate reset, ck low
Nrgp gp ckw refn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}        $ to refn, not refp: 0.1 V more headroom for the preamplifier's pair
Nrgn gn ckw refn vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* preamplifier
* The latch's kick lands on the preamplifier's resistive outputs, never on the floating gates, the plates
* or the replica. With the latch on them, the kick pumped charge from the replica into the divider.
Npa1 pa1 gp pt vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}        $ 5 mV of offset, which the chop removes
Npa2 pa2 gn pt vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}
Npt pt vbn vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}          $ 15-20 uA from the bias
Rpa1 vdd pa1 {11k*res_scale}                                                            $ 0.1 V at every corner, as the bias holds I*R; a gain of 2.5 and 70 ps
Rpa2 vdd pa2 {11k*res_scale}

* latch input hold
* The latch's inputs hold the preamplifier's outputs from t6 on, so the kick stays off the preamplifier,
* whose gate-drain capacitance passed it to the gates (90 mV) and on to the plates and the replica.
Nh1n pa1 t5 sa1 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nh1p pa1 t6 sa1 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nh2n pa2 t5 sa2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nh2p pa2 t6 sa2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* StrongARM latch
Nst st fire vss vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,sigvt/sqrt(48),1)}
Nip1 xa sa2 st vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}      $ 5 mV of offset, 2 mV at the input; sa2 above sa1 (gp above gn) pulls on low
Nin1 xb sa1 st vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,sigvt/sqrt(96),1)}
Nxa on op xa vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Nxb op on xb vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Npxa on op vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Npxb op on vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,sigvt/sqrt(32),1)}
Npr1 on fire vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Npr2 op fire vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Npr3 xa fire vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Npr4 xb fire vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}

* output buffers
* We buffer the latch's outputs so they see one load whatever the SR latch holds. Loaded by the SR latch
* itself, the latch kept its last decision over 3 mV of input.
Npb1 onb on vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nnb1 onb on vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Npb2 opb op vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nnb2 opb op vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Npb3 ond onb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nnb3 ond onb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Npb4 opd opb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}
Nnb4 opd opb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigvt/sqrt(4),1)}

* SR latch
* It holds the decision through the reset phase. Its feedback runs only while ck is high and its nodes
* hold by charge while ck is low (they droop 10 % in a reset phase), so an operating point taken with ck
* low has one solution. A static latch sat at its balance point there, and the transient stalled.
Nq1 q ond vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nq2 q qb qu vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nq2c qu c1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nq3 q ond qm vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nq4 qm qb qd vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nq4c qd ckr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nqb1 qb opd vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nqb2 qb q qbu vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nqb2c qbu c1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Nqb3 qb opd qbm vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nqb4 qbm q qbd vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nqb4c qbd ckr vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nqf q enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}            $ held at zero with en low
Nqbf qb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigvt/sqrt(1),1)}
Npo rcal_hi qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}
Nno rcal_hi qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigvt/sqrt(2),1)}

* leakage levels
* The 10 Mohm resistors set the nodes that only leakage sets while ck is low (the latch's tail, the
* stacks, the SR latch), so the operating point has one solution.
Rdst st vss {10meg*res_scale}
Rdfs fsbm vss {10meg*res_scale}
Rdq q vss {10meg*res_scale}
Rdqb qb vdd {10meg*res_scale}
Rdqu qu vdd {10meg*res_scale}
Rdqbd qbd vss {10meg*res_scale}

* wire loads
Cw1 ircal vss {0.15f*wire_load}
Cw2 rterm3 vss {0.15f*wire_load}
Cw3 rterm2 vss {0.15f*wire_load}
Cw4 rterm1 vss {0.15f*wire_load}
Cw5 rterm0 vss {0.15f*wire_load}
Cw6 ck vss {0.15f*wire_load}
Cw7 chop vss {0.15f*wire_load}
Cw8 rcal_hi vss {0.15f*wire_load}
Cw9 vbn vss {0.15f*wire_load}
Cw10 padp vss {0.15f*wire_load}
Cw11 chopb vss {0.15f*wire_load}
Cw12 padn vss {0.15f*wire_load}
Cw13 sink vss {0.15f*wire_load}
Cw14 rinp vss {0.15f*wire_load}
Cw15 rinn vss {0.15f*wire_load}
Cw16 routn vss {0.15f*wire_load}
Cw17 rsp vss {0.15f*wire_load}
Cw18 routp vss {0.15f*wire_load}
Cw19 rsn vss {0.15f*wire_load}
Cw20 rdgp vss {0.15f*wire_load}
Cw21 rdgn vss {0.15f*wire_load}
Cw22 cmi vss {0.15f*wire_load}
Cw23 rbp0 vss {0.15f*wire_load}
Cw24 rbn0 vss {0.15f*wire_load}
Cw25 rtb0 vss {0.15f*wire_load}
Cw26 rbp1 vss {0.15f*wire_load}
Cw27 rbn1 vss {0.15f*wire_load}
Cw28 rtb1 vss {0.15f*wire_load}
Cw29 rbp2 vss {0.15f*wire_load}
Cw30 rbn2 vss {0.15f*wire_load}
Cw31 rtb2 vss {0.15f*wire_load}
Cw32 rbp3 vss {0.15f*wire_load}
Cw33 rbn3 vss {0.15f*wire_load}
Cw34 rtb3 vss {0.15f*wire_load}
Cw35 cmo vss {0.15f*wire_load}
Cw36 ga vss {0.15f*wire_load}
Cw37 gb vss {0.15f*wire_load}
Cw38 la vss {0.15f*wire_load}
Cw39 ct vss {0.15f*wire_load}
Cw40 lb vss {0.15f*wire_load}
Cw41 pg vss {0.15f*wire_load}
Cw42 pa vss {0.15f*wire_load}
Cw43 pb vss {0.15f*wire_load}
Cw44 so vss {0.15f*wire_load}
Cw45 sg vss {0.15f*wire_load}
Cw46 ps vss {0.15f*wire_load}
Cw47 sgf vss {0.15f*wire_load}
Cw48 refp vss {0.15f*wire_load}
Cw49 refn vss {0.15f*wire_load}
Cw50 c1 vss {0.15f*wire_load}
Cw51 ckr vss {0.15f*wire_load}
Cw52 k1 vss {0.15f*wire_load}
Cw53 k2 vss {0.15f*wire_load}
Cw54 t1 vss {0.15f*wire_load}
Cw55 t2 vss {0.15f*wire_load}
Cw56 t3 vss {0.15f*wire_load}
Cw57 t4 vss {0.15f*wire_load}
Cw58 t5 vss {0.15f*wire_load}
Cw59 t6 vss {0.15f*wire_load}
Cw60 t7 vss {0.15f*wire_load}
Cw61 t8 vss {0.15f*wire_load}
Cw62 t9 vss {0.15f*wire_load}
Cw63 t10 vss {0.15f*wire_load}
Cw64 ckwb vss {0.15f*wire_load}
Cw65 ckwbm vss {0.15f*wire_load}
Cw66 ckw vss {0.15f*wire_load}
Cw67 refwinb vss {0.15f*wire_load}
Cw68 refwinbm vss {0.15f*wire_load}
Cw69 refwin vss {0.15f*wire_load}
Cw70 fsb vss {0.15f*wire_load}
Cw71 fsbm vss {0.15f*wire_load}
Cw72 fire vss {0.15f*wire_load}
Cw73 ainp vss {0.15f*wire_load}
Cw74 ainn vss {0.15f*wire_load}
Cw75 afp vss {0.15f*wire_load}
Cw76 afn vss {0.15f*wire_load}
Cw77 platep vss {0.15f*wire_load}
Cw78 platen vss {0.15f*wire_load}
Cw79 gp vss {0.15f*wire_load}
Cw80 gn vss {0.15f*wire_load}
Cw81 pa1 vss {0.15f*wire_load}
Cw82 pt vss {0.15f*wire_load}
Cw83 pa2 vss {0.15f*wire_load}
Cw84 sa1 vss {0.15f*wire_load}
Cw85 sa2 vss {0.15f*wire_load}
Cw86 st vss {0.15f*wire_load}
Cw87 xa vss {0.15f*wire_load}
Cw88 xb vss {0.15f*wire_load}
Cw89 on vss {0.15f*wire_load}
Cw90 op vss {0.15f*wire_load}
Cw91 onb vss {0.15f*wire_load}
Cw92 opb vss {0.15f*wire_load}
Cw93 ond vss {0.15f*wire_load}
Cw94 opd vss {0.15f*wire_load}
Cw95 q vss {0.15f*wire_load}
Cw96 qb vss {0.15f*wire_load}
Cw97 qu vss {0.15f*wire_load}
Cw98 qm vss {0.15f*wire_load}
Cw99 qd vss {0.15f*wire_load}
Cw100 qbu vss {0.15f*wire_load}
Cw101 qbm vss {0.15f*wire_load}
Cw102 qbd vss {0.15f*wire_load}
Cw103 en vss {0.15f*wire_load}
Cw104 ce vss {0.15f*wire_load}
Cw105 enb vss {0.15f*wire_load}
Cw106 ctl vss {0.15f*wire_load}
.ends rx_rcal
