* rx_slice: the receiver slice, pad pair to rxd[15:0], err and ck625
.subckt rx_slice inp inn ckp ckn iref ircal rstn cal ctle3 ctle2 ctle1 ctle0 tap5 tap4 tap3 tap2 tap1 tap0 thr5 thr4 thr3 thr2 thr1 thr0 trimd5 trimd4 trimd3 trimd2 trimd1 trimd0 trime5 trime4 trime3 trime2 trime1 trime0 rterm3 rterm2 rterm1 rterm0 gain chop rcal_en rxd15 rxd14 rxd13 rxd12 rxd11 rxd10 rxd9 rxd8 rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 err ck625 rcal_hi vdd vss

* termination replica, clocked by the logic's clock while the search runs. It comes first, so its
* devices draw the mismatch they draw in the pad bench and the model's runs of the replica.
xrcal ircal rterm3 rterm2 rterm1 rterm0 ck625 rcal_en chop rcal_hi vbn vdd vss rx_rcal

* bias
xbias iref vbn vdd vss rx_bias

* front end
xtia inp inn tiap tian rterm3 rterm2 rterm1 rterm0 gain vbn vdd vss rx_tia
xctle tiap tian dp dn cal ctle3 ctle2 ctle1 ctle0 vbn vdd vss rx_ctle

* DFE flip-flops: data (fb from its own q) and error (fb from the data q)
* The data flip-flop has no threshold DAC: its threshold inputs share its trim DAC's nets. Both paths
* steer into the same summing node while the master tracks, so the trim is unchanged and no net floats.
xdfe_d dp dn ck20p ck20n qdp qdn qdp qdn taptd tapcd trimtd trimcd trimtd trimcd vbn vdd vss rx_dfe_ff
xdfe_e dp dn ck20p ck20n qep qen qdp qdn tapte tapce thrt thrc trimte trimce vbn vdd vss rx_dfe_ff

* current DACs: tap and threshold units of 5 fins, trim units of 1 fin
* The error latch's trim reaches its summing node through the trim path alone, and the data latch's
* through both, so the error latch's units carry about 10 % more current (8 fins below each, not 3).
xdac_tapd tap5 tap4 tap3 tap2 tap1 tap0 taptd tapcd vbn vdd vss rx_idac unit=5 lower=7
xdac_tape tap5 tap4 tap3 tap2 tap1 tap0 tapte tapce vbn vdd vss rx_idac unit=5 lower=7
xdac_thr thr5 thr4 thr3 thr2 thr1 thr0 thrt thrc vbn vdd vss rx_idac unit=5 lower=8
xdac_trimd trimd5 trimd4 trimd3 trimd2 trimd1 trimd0 trimtd trimcd vbn vdd vss rx_idac unit=1 lower=3
xdac_trime trime5 trime4 trime3 trime2 trime1 trime0 trimte trimce vbn vdd vss rx_idac unit=1 lower=8

* clocks at 20 and 10 GHz
xclkbuf ckp ckn ck20p ck20n vbn vdd vss rx_clkbuf
xdiv ck20p ck20n ck10p ck10n vbn vdd vss rx_div2

* 1:2 at 10 GHz and CML to CMOS
xdmx_d qdp qdn ck10p ck10n evp evn odp odn vbn vdd vss rx_demux2
xdmx_e qep qen ck10p ck10n erp ern erop eron vbn vdd vss rx_demux2
xc2c_ev evp evn ev vbn vdd vss rx_c2c
xc2c_od odp odn od vbn vdd vss rx_c2c
xc2c_ck ck10p ck10n ck10 vbn vdd vss rx_c2c
xc2c_er erp ern er vbn vdd vss rx_c2c

* TSPC dividers, deserialisers and the error retimer
xclkdiv ck10 rstn ck5 ck2p5 ck1g25 ck625 vdd vss rx_clkdiv
xdes_ev ev ck10 ck5 ck2p5 ck1g25 rxd14 rxd12 rxd10 rxd8 rxd6 rxd4 rxd2 rxd0 vdd vss rx_deser8
xdes_od od ck10 ck5 ck2p5 ck1g25 rxd15 rxd13 rxd11 rxd9 rxd7 rxd5 rxd3 rxd1 vdd vss rx_deser8
xret er ck10 ck1g25 err vdd vss rx_retime

* wires between blocks
Cw1 iref vss {0.15f*wire_load}
Cw2 vbn vss {0.15f*wire_load}
Cw3 inp vss {0.15f*wire_load}
Cw4 inn vss {0.15f*wire_load}
Cw5 tiap vss {0.15f*wire_load}
Cw6 tian vss {0.15f*wire_load}
Cw7 dp vss {0.15f*wire_load}
Cw8 dn vss {0.15f*wire_load}
Cw9 cal vss {0.15f*wire_load}
Cw10 ctle3 vss {0.15f*wire_load}
Cw11 ctle2 vss {0.15f*wire_load}
Cw12 ctle1 vss {0.15f*wire_load}
Cw13 ctle0 vss {0.15f*wire_load}
Cw14 ck20p vss {0.15f*wire_load}
Cw15 ck20n vss {0.15f*wire_load}
Cw16 qdp vss {0.15f*wire_load}
Cw17 qdn vss {0.15f*wire_load}
Cw18 taptd vss {0.15f*wire_load}
Cw19 tapcd vss {0.15f*wire_load}
Cw20 trimtd vss {0.15f*wire_load}
Cw21 trimcd vss {0.15f*wire_load}
Cw22 qep vss {0.15f*wire_load}
Cw23 qen vss {0.15f*wire_load}
Cw24 tapte vss {0.15f*wire_load}
Cw25 tapce vss {0.15f*wire_load}
Cw26 thrt vss {0.15f*wire_load}
Cw27 thrc vss {0.15f*wire_load}
Cw28 trimte vss {0.15f*wire_load}
Cw29 trimce vss {0.15f*wire_load}
Cw30 tap5 vss {0.15f*wire_load}
Cw31 tap4 vss {0.15f*wire_load}
Cw32 tap3 vss {0.15f*wire_load}
Cw33 tap2 vss {0.15f*wire_load}
Cw34 tap1 vss {0.15f*wire_load}
Cw35 tap0 vss {0.15f*wire_load}
Cw36 thr5 vss {0.15f*wire_load}
Cw37 thr4 vss {0.15f*wire_load}
Cw38 thr3 vss {0.15f*wire_load}
Cw39 thr2 vss {0.15f*wire_load}
Cw40 thr1 vss {0.15f*wire_load}
Cw41 thr0 vss {0.15f*wire_load}
Cw42 trimd5 vss {0.15f*wire_load}
Cw43 trimd4 vss {0.15f*wire_load}
Cw44 trimd3 vss {0.15f*wire_load}
Cw45 trimd2 vss {0.15f*wire_load}
Cw46 trimd1 vss {0.15f*wire_load}
Cw47 trimd0 vss {0.15f*wire_load}
Cw48 trime5 vss {0.15f*wire_load}
Cw49 trime4 vss {0.15f*wire_load}
Cw50 trime3 vss {0.15f*wire_load}
Cw51 trime2 vss {0.15f*wire_load}
Cw52 trime1 vss {0.15f*wire_load}
Cw53 trime0 vss {0.15f*wire_load}
Cw54 ckp vss {0.15f*wire_load}
Cw55 ckn vss {0.15f*wire_load}
Cw56 ck10p vss {0.15f*wire_load}
Cw57 ck10n vss {0.15f*wire_load}
Cw58 evp vss {0.15f*wire_load}
Cw59 evn vss {0.15f*wire_load}
Cw60 odp vss {0.15f*wire_load}
Cw61 odn vss {0.15f*wire_load}
Cw62 erp vss {0.15f*wire_load}
Cw63 ern vss {0.15f*wire_load}
Cw64 erop vss {0.15f*wire_load}
Cw65 eron vss {0.15f*wire_load}
Cw66 ev vss {0.15f*wire_load}
Cw67 od vss {0.15f*wire_load}
Cw68 ck10 vss {0.15f*wire_load}
Cw69 er vss {0.15f*wire_load}
Cw70 rstn vss {0.15f*wire_load}
Cw71 ck5 vss {0.15f*wire_load}
Cw72 ck2p5 vss {0.15f*wire_load}
Cw73 ck1g25 vss {0.15f*wire_load}
Cw74 ck625 vss {0.15f*wire_load}
Cw75 rxd14 vss {0.15f*wire_load}
Cw76 rxd12 vss {0.15f*wire_load}
Cw77 rxd10 vss {0.15f*wire_load}
Cw78 rxd8 vss {0.15f*wire_load}
Cw79 rxd6 vss {0.15f*wire_load}
Cw80 rxd4 vss {0.15f*wire_load}
Cw81 rxd2 vss {0.15f*wire_load}
Cw82 rxd0 vss {0.15f*wire_load}
Cw83 rxd15 vss {0.15f*wire_load}
Cw84 rxd13 vss {0.15f*wire_load}
Cw85 rxd11 vss {0.15f*wire_load}
Cw86 rxd9 vss {0.15f*wire_load}
Cw87 rxd7 vss {0.15f*wire_load}
Cw88 rxd5 vss {0.15f*wire_load}
Cw89 rxd3 vss {0.15f*wire_load}
Cw90 rxd1 vss {0.15f*wire_load}
Cw91 err vss {0.15f*wire_load}
Cw92 ircal vss {0.15f*wire_load}
Cw93 rterm3 vss {0.15f*wire_load}
Cw94 rterm2 vss {0.15f*wire_load}
Cw95 rterm1 vss {0.15f*wire_load}
Cw96 rterm0 vss {0.15f*wire_load}
Cw97 gain vss {0.15f*wire_load}
Cw98 chop vss {0.15f*wire_load}
Cw99 rcal_hi vss {0.15f*wire_load}
Cw100 rcal_en vss {0.15f*wire_load}
.ends rx_slice
