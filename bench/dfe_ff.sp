dfe_ff: merged-summer DFE flip-flops at 20 GHz, waveforms for sim/flipflop.py
* Four stages share this deck (.if on stage); each writes its waveforms into the run folder.
*   1 DC: the static threshold of every tap, threshold and trim code with the clock held in the track
*     phase (dc_curves.txt).
*   2 bisection: sixteen flip-flops, each with its own input level, stepped together seven times or
*     more (bisect<step>.txt, their count in bisect_runs.txt): the aperture from short pulses around
*     the edge, the sensitivity, and the threshold of the zero code and of the DACs at full scale, all
*     on the latches' own decisions.
*   3 20 GHz (main.txt): the data flip-flop with h1 at the tap's static reach and the input held against
*     each decision for 20 ps after the edge; the error flip-flop at full-scale threshold; two probes
*     whose fb is the data flip-flop's q and its complement, for the tap's share of the master after
*     launches where that q toggles and where it repeats; and
*     (compression.txt) two flip-flops reading held levels up to 300 mV, for the input's compression.
*   4 moving inputs (moving.txt): four flip-flops as the slice's data flip-flop, the tap DAC at tapcode,
*     reading levels that move through the aperture as the lane's latch input does, after a held level
*     of either sign. The lane runs this stage alone at its trained tap code and at the slice's
*     common mode of the latch input, about 11 mV below vcm at tt, which raises the reading by 4 mV.
* Every flip-flop, DAC, buffer and the bias have sigvt = 0: this deck checks the design, the offset
* bench the mismatch. Each group of two flip-flops has its own rx_clkbuf, loaded as in the slice.
* Inputs are driven through 100 ohm a side, and levels are the source's differential.

.param stage=1
.param amargin=0.06 h1=0.19 trimpos=0.05 trimneg=0.05 apulse=0.06
.param tapcode=8 tapsize={abs(tapcode)}
.csparam tapcode={tapcode}
.param vcm={vdd-0.15}

* Every operating point here failed its first Newton attempt; gmin stepping starts from zero whether
* or not that attempt ran, so skipping it gives the same solution in a third of the iterations. A
* card, unlike the control command, holds through each stage's reset.
.options noopiter

* supplies: bench, then each slice flip-flop with its own DACs
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vdde vdde 0 {vdd}
Iref vdd iref 50u
xbias iref vbn vdd 0 rx_bias sigvt=0

* the slice's wire load (rx_slice) on each net this deck wires in its place: bias, clocks, inputs, q,
* DAC outputs
.subckt slice_wire a b
Ca a 0 {0.15f*wire_load}
Cb b 0 {0.15f*wire_load}
.ends slice_wire
xwbias iref vbn slice_wire

* bench clock: 0.6 Vppd behind 50 ohm a side, 10 ps 20-80 % edges, first rising crossing at `first`.
* The trapezoid of a pulse source, low until `first` - 8.3333 ps, as a table of the time within the
* period: a pulse source's four corners a period are breakpoints, and the restarts after them took a
* quarter of stage 3's points.
.subckt bench_clock ckp ckn params: first=50p
Bp sp 0 v=vdd-0.45 + 0.6*(time >= first-8.3333p)*pwl(time-first+8.3333p - 50p*floor((time-first+8.3333p)/50p),
+ 0,0, 16.6667p,1, 25p,1, 41.6667p,0, 50p,0)
Bn sn 0 v=vdd+0.15 - 0.6*(time >= first-8.3333p)*pwl(time-first+8.3333p - 50p*floor((time-first+8.3333p)/50p),
+ 0,0, 16.6667p,1, 25p,1, 41.6667p,0, 50p,0)
Rp sp ckp 50
Rn sn ckn 50
.ends bench_clock

* the bench clock held low, for the DC sweep
.subckt held_clock ckp ckn
Vp sp 0 {vdd-0.45}
Vn sn 0 {vdd+0.15}
Rp sp ckp 50
Rn sn ckn 50
.ends held_clock

* The clock of two flip-flops as in the slice: a clock buffer loaded by them and by the divider's
* clock gates, for which 80 fins a side stand in. At tt the pins cross within 0.1 ps of a real
* rx_div2's; with the divider itself each operating point took source stepping.
.subckt clock_group ckp ckn vbn vdd params: first=50p
xsource inp inn bench_clock first={first}
xbuffer inp inn ckp ckn vbn vdd 0 rx_clkbuf sigvt=0
Nloadp 0 ckp 0 0 nmos_lvt l=20n nfin=80
Nloadn 0 ckn 0 0 nmos_lvt l=20n nfin=80
xwire ckp ckn slice_wire
.ends clock_group

* demultiplexer input stand-in on each q
.subckt demux_input inp inn vbn vdd
Nip drn inp tail 0 nmos_lvt l=20n nfin=16
Nin drp inn tail 0 nmos_lvt l=20n nfin=16
Ntl tail vbn 0 0 nmos_lvt l=20n nfin=20
Rp vdd drp 3k
Rn vdd drn 3k
xwire inp inn slice_wire
.ends demux_input

* DAC inputs at code zero: one bleed fin a side, as in rx_idac
.subckt dac_bleed outp outn vbn
Nbp outp vbn 0 0 nmos_lvt l=20n nfin=1
Nbn outn vbn 0 0 nmos_lvt l=20n nfin=1
xwire outp outn slice_wire
.ends dac_bleed

* a differential level behind 100 ohm a side
.subckt input_drive dp dn level params: scale=1
Ep sp 0 vol='vcm + scale*v(level)/2'
En sn 0 vol='vcm - scale*v(level)/2'
Rp sp dp 100
Rn sn dn 100
xwire dp dn slice_wire
.ends input_drive

* a flip-flop as the slice's data flip-flop: fb from its own q, the tap DAC at the code given,
* threshold and trim at zero
.subckt moving_flip_flop level ckp ckn tapsign tap4 tap3 tap2 tap1 tap0 vbn vdd
xin dp dn level input_drive
xtap tapsign tap4 tap3 tap2 tap1 tap0 tapp tapn vbn vdd 0 rx_idac unit=5 lower=7 sigvt=0
xwtap tapp tapn slice_wire
xbleed blp bln vbn dac_bleed
xff dp dn ckp ckn qp qn qp qn tapp tapn blp bln blp bln vbn vdd 0 rx_dfe_ff sigvt=0
xload qp qn vbn vdd demux_input
.ends moving_flip_flop

* fb held at +1
Vfbp sfbp 0 {vdd}
Vfbn sfbn 0 {vdd-0.3}

.if (stage == 1)

* ---- stage 1: static thresholds ----
* One sweep of s walks the codes 0..31 in Gray order, 33 points a code. Over the first 16 the one bit
* that changes moves in steps (a jump made Newton restart the operating point); from the last of them
* x takes 18 points, -0.0625..1, up and down in turn, so that each point starts from the one before.
* Each flip-flop takes its own scale of x. The tables read s alone: chained sources also made Newton
* restart.
xsource inp inn held_clock
xbuffer inp inn ckp ckn vbn vdd 0 rx_clkbuf sigvt=0
Vwalk s 0 0
Bx x 0 v=pwl(v(s), 0,-0.0625, 15,-0.0625, 32,1, 33,1, 48,1, 65,-0.0625, 66,-0.0625, 81,-0.0625, 98,1, 99,1, 114,1,
+ 131,-0.0625, 132,-0.0625, 147,-0.0625, 164,1, 165,1, 180,1, 197,-0.0625, 198,-0.0625,
+ 213,-0.0625, 230,1, 231,1, 246,1, 263,-0.0625, 264,-0.0625, 279,-0.0625, 296,1, 297,1, 312,1,
+ 329,-0.0625, 330,-0.0625, 345,-0.0625, 362,1, 363,1, 378,1, 395,-0.0625, 396,-0.0625,
+ 411,-0.0625, 428,1, 429,1, 444,1, 461,-0.0625, 462,-0.0625, 477,-0.0625, 494,1, 495,1, 510,1,
+ 527,-0.0625, 528,-0.0625, 543,-0.0625, 560,1, 561,1, 576,1, 593,-0.0625, 594,-0.0625,
+ 609,-0.0625, 626,1, 627,1, 642,1, 659,-0.0625, 660,-0.0625, 675,-0.0625, 692,1, 693,1, 708,1,
+ 725,-0.0625, 726,-0.0625, 741,-0.0625, 758,1, 759,1, 774,1, 791,-0.0625, 792,-0.0625,
+ 807,-0.0625, 824,1, 825,1, 840,1, 857,-0.0625, 858,-0.0625, 873,-0.0625, 890,1, 891,1, 906,1,
+ 923,-0.0625, 924,-0.0625, 939,-0.0625, 956,1, 957,1, 972,1, 989,-0.0625, 990,-0.0625,
+ 1005,-0.0625, 1022,1, 1023,1, 1038,1, 1055,-0.0625, 1056,-0.0625)
Bcode code 0 v=pwl(v(s), 0,0, 32.5,0, 32.6,1, 65.5,1, 65.6,3, 98.5,3, 98.6,2, 131.5,2, 131.6,6, 164.5,6, 164.6,7, 197.5,7,
+ 197.6,5, 230.5,5, 230.6,4, 263.5,4, 263.6,12, 296.5,12, 296.6,13, 329.5,13, 329.6,15, 362.5,15,
+ 362.6,14, 395.5,14, 395.6,10, 428.5,10, 428.6,11, 461.5,11, 461.6,9, 494.5,9, 494.6,8, 527.5,8,
+ 527.6,24, 560.5,24, 560.6,25, 593.5,25, 593.6,27, 626.5,27, 626.6,26, 659.5,26, 659.6,30,
+ 692.5,30, 692.6,31, 725.5,31, 725.6,29, 758.5,29, 758.6,28, 791.5,28, 791.6,20, 824.5,20,
+ 824.6,21, 857.5,21, 857.6,23, 890.5,23, 890.6,22, 923.5,22, 923.6,18, 956.5,18, 956.6,19,
+ 989.5,19, 989.6,17, 1022.5,17, 1022.6,16, 1056,16)
Bsettled settled 0 v=pwl(v(s), 14.5,0, 14.6,1, 32.5,1, 32.6,0, 47.5,0, 47.6,1, 65.5,1, 65.6,0, 80.5,0, 80.6,1, 98.5,1, 98.6,0,
+ 113.5,0, 113.6,1, 131.5,1, 131.6,0, 146.5,0, 146.6,1, 164.5,1, 164.6,0, 179.5,0, 179.6,1,
+ 197.5,1, 197.6,0, 212.5,0, 212.6,1, 230.5,1, 230.6,0, 245.5,0, 245.6,1, 263.5,1, 263.6,0,
+ 278.5,0, 278.6,1, 296.5,1, 296.6,0, 311.5,0, 311.6,1, 329.5,1, 329.6,0, 344.5,0, 344.6,1,
+ 362.5,1, 362.6,0, 377.5,0, 377.6,1, 395.5,1, 395.6,0, 410.5,0, 410.6,1, 428.5,1, 428.6,0,
+ 443.5,0, 443.6,1, 461.5,1, 461.6,0, 476.5,0, 476.6,1, 494.5,1, 494.6,0, 509.5,0, 509.6,1,
+ 527.5,1, 527.6,0, 542.5,0, 542.6,1, 560.5,1, 560.6,0, 575.5,0, 575.6,1, 593.5,1, 593.6,0,
+ 608.5,0, 608.6,1, 626.5,1, 626.6,0, 641.5,0, 641.6,1, 659.5,1, 659.6,0, 674.5,0, 674.6,1,
+ 692.5,1, 692.6,0, 707.5,0, 707.6,1, 725.5,1, 725.6,0, 740.5,0, 740.6,1, 758.5,1, 758.6,0,
+ 773.5,0, 773.6,1, 791.5,1, 791.6,0, 806.5,0, 806.6,1, 824.5,1, 824.6,0, 839.5,0, 839.6,1,
+ 857.5,1, 857.6,0, 872.5,0, 872.6,1, 890.5,1, 890.6,0, 905.5,0, 905.6,1, 923.5,1, 923.6,0,
+ 938.5,0, 938.6,1, 956.5,1, 956.6,0, 971.5,0, 971.6,1, 989.5,1, 989.6,0, 1004.5,0, 1004.6,1,
+ 1022.5,1, 1022.6,0, 1037.5,0, 1037.6,1, 1055.5,1, 1055.6,0, 1056,0)
Bb0 b0 0 v=vdd*pwl(v(s), 0,0, 32,0, 48,1, 98,1, 114,0, 164,0, 180,1, 230,1, 246,0, 296,0, 312,1, 362,1, 378,0, 428,0,
+ 444,1, 494,1, 510,0, 560,0, 576,1, 626,1, 642,0, 692,0, 708,1, 758,1, 774,0, 824,0, 840,1, 890,1,
+ 906,0, 956,0, 972,1, 1022,1, 1038,0, 1056,0)
Bb1 b1 0 v=vdd*pwl(v(s), 0,0, 65,0, 81,1, 197,1, 213,0, 329,0, 345,1, 461,1, 477,0, 593,0, 609,1, 725,1, 741,0, 857,0,
+ 873,1, 989,1, 1005,0, 1056,0)
Bb2 b2 0 v=vdd*pwl(v(s), 0,0, 131,0, 147,1, 395,1, 411,0, 659,0, 675,1, 923,1, 939,0, 1056,0)
Bb3 b3 0 v=vdd*pwl(v(s), 0,0, 263,0, 279,1, 791,1, 807,0, 1056,0)
Bb4 b4 0 v=vdd*pwl(v(s), 0,0, 527,0, 543,1, 1056,1)
xintap dctp dctn x input_drive scale=0.3
xdactap 0 b4 b3 b2 b1 b0 dctapp dctapn vbn vdd 0 rx_idac unit=5 lower=7 sigvt=0
xwdactap dctapp dctapn slice_wire
xbltap dctblp dctbln vbn dac_bleed
xdctap dctp dctn ckp ckn dctqp dctqn sfbp sfbn dctapp dctapn dctblp dctbln dctblp dctbln vbn vdd 0 rx_dfe_ff sigvt=0
xinthr dchp dchn x input_drive scale=0.4
xdacthr 0 b4 b3 b2 b1 b0 dcthrp dcthrn vbn vdd 0 rx_idac unit=5 lower=8 sigvt=0
xwdacthr dcthrp dcthrn slice_wire
xblthr dchblp dchbln vbn dac_bleed
xdcthr dchp dchn ckp ckn dchqp dchqn sfbp sfbn dchblp dchbln dcthrp dcthrn dchblp dchbln vbn vdd 0 rx_dfe_ff sigvt=0
xintrim dcmp dcmn x input_drive scale=0.09
xdactrim 0 b4 b3 b2 b1 b0 dctrimp dctrimn vbn vdd 0 rx_idac unit=1 lower=8 sigvt=0
xwdactrim dctrimp dctrimn slice_wire
xbltrim dcmblp dcmbln vbn dac_bleed
xdctrim dcmp dcmn ckp ckn dcmqp dcmqn sfbp sfbn dcmblp dcmbln dcmblp dcmbln dctrimp dctrimn vbn vdd 0 rx_dfe_ff sigvt=0

.elseif (stage == 2)

* ---- stage 2: bisection on the latches' decisions ----
* Rising crossings at the sources at 10 ps (a set bit) and 60 ps (the test bit). Each input is its
* level plus a set offset of +-0.1 V until 30 ps, so each latch regenerates to a known state before
* the test bit. Aperture flip-flops add a 2 ps pulse at one time around the test edge.
* The stimuli are tables of time in B sources, which set no breakpoints: after each corner of a PWL
* source the solver restarts at a tenth of its step, and the pulses' corners, one a picosecond, took
* 40 % of each run's points. A B source's table carries on along its last slope, so each table ends
* on a flat pair at 1 s.
Bsetp setp 0 v=pwl(time, 0,0.1, 30p,0.1, 40p,0, 1,0)
Bsetm setm 0 v=pwl(time, 0,-0.1, 30p,-0.1, 40p,0, 1,0)
Bpulse0 pulse0 0 v=pwl(time, 0,0, 50.5p,0, 51.5p,apulse, 52.5p,apulse, 53.5p,0, 1,0)
Bpulse1 pulse1 0 v=pwl(time, 0,0, 53.5p,0, 54.5p,apulse, 55.5p,apulse, 56.5p,0, 1,0)
Bpulse2 pulse2 0 v=pwl(time, 0,0, 55.5p,0, 56.5p,apulse, 57.5p,apulse, 58.5p,0, 1,0)
Bpulse3 pulse3 0 v=pwl(time, 0,0, 57.5p,0, 58.5p,apulse, 59.5p,apulse, 60.5p,0, 1,0)
Bpulse4 pulse4 0 v=pwl(time, 0,0, 59.5p,0, 60.5p,apulse, 61.5p,apulse, 62.5p,0, 1,0)
Bpulse5 pulse5 0 v=pwl(time, 0,0, 61.5p,0, 62.5p,apulse, 63.5p,apulse, 64.5p,0, 1,0)
Bpulse6 pulse6 0 v=pwl(time, 0,0, 64.5p,0, 65.5p,apulse, 66.5p,apulse, 67.5p,0, 1,0)
Bpulse7 pulse7 0 v=pwl(time, 0,0, 68.5p,0, 69.5p,apulse, 70.5p,apulse, 71.5p,0, 1,0)

* levels, one a flip-flop, altered by the bisection
Vlevel0 level0 0 0
Vlevel1 level1 0 0
Vlevel2 level2 0 0
Vlevel3 level3 0 0
Vlevel4 level4 0 0
Vlevel5 level5 0 0
Vlevel6 level6 0 0
Vlevel7 level7 0 0
Vlevel8 level8 0 0
Vlevel9 level9 0 0
Vlevel10 level10 0 0
Vlevel11 level11 0 0
Vlevel12 level12 0 0
Vlevel13 level13 0 0
Vlevel14 level14 0 0
Vlevel15 level15 0 0

* flip-flops 0-7: aperture, a pulse each, previous decision 0
* flip-flop 8: aperture reference, no pulse, previous decision 0
* flip-flop 9: sensitivity, previous decision 0
* flip-flop 10: zero code, previous decision 1
* flip-flops 11-15: tap +31, threshold +31, threshold -31, trim +31, trim -31, previous decision 1
Ein0 in0 0 vol='v(level0)+v(setm)+v(pulse0)'
Ein1 in1 0 vol='v(level1)+v(setm)+v(pulse1)'
Ein2 in2 0 vol='v(level2)+v(setm)+v(pulse2)'
Ein3 in3 0 vol='v(level3)+v(setm)+v(pulse3)'
Ein4 in4 0 vol='v(level4)+v(setm)+v(pulse4)'
Ein5 in5 0 vol='v(level5)+v(setm)+v(pulse5)'
Ein6 in6 0 vol='v(level6)+v(setm)+v(pulse6)'
Ein7 in7 0 vol='v(level7)+v(setm)+v(pulse7)'
Ein8 in8 0 vol='v(level8)+v(setm)'
Ein9 in9 0 vol='v(level9)+v(setm)'
Ein10 in10 0 vol='v(level10)+v(setp)'
Ein11 in11 0 vol='v(level11)+v(setp)'
Ein12 in12 0 vol='v(level12)+v(setp)'
Ein13 in13 0 vol='v(level13)+v(setp)'
Ein14 in14 0 vol='v(level14)+v(setp)'
Ein15 in15 0 vol='v(level15)+v(setp)'

xclock0 ck0p ck0n vbn vdd clock_group first=10p
xclock1 ck1p ck1n vbn vdd clock_group first=10p
xclock2 ck2p ck2n vbn vdd clock_group first=10p
xclock3 ck3p ck3n vbn vdd clock_group first=10p
xclock4 ck4p ck4n vbn vdd clock_group first=10p
xclock5 ck5p ck5n vbn vdd clock_group first=10p
xclock6 ck6p ck6n vbn vdd clock_group first=10p
xclock7 ck7p ck7n vbn vdd clock_group first=10p

xd0 d0p d0n in0 input_drive
xb0 b0p b0n vbn dac_bleed
xf0 d0p d0n ck0p ck0n q0p q0n sfbp sfbn b0p b0n b0p b0n b0p b0n vbn vdd 0 rx_dfe_ff sigvt=0
xd1 d1p d1n in1 input_drive
xb1 b1p b1n vbn dac_bleed
xf1 d1p d1n ck0p ck0n q1p q1n sfbp sfbn b1p b1n b1p b1n b1p b1n vbn vdd 0 rx_dfe_ff sigvt=0
xd2 d2p d2n in2 input_drive
xb2 b2p b2n vbn dac_bleed
xf2 d2p d2n ck1p ck1n q2p q2n sfbp sfbn b2p b2n b2p b2n b2p b2n vbn vdd 0 rx_dfe_ff sigvt=0
xd3 d3p d3n in3 input_drive
xb3 b3p b3n vbn dac_bleed
xf3 d3p d3n ck1p ck1n q3p q3n sfbp sfbn b3p b3n b3p b3n b3p b3n vbn vdd 0 rx_dfe_ff sigvt=0
xd4 d4p d4n in4 input_drive
xb4 b4p b4n vbn dac_bleed
xf4 d4p d4n ck2p ck2n q4p q4n sfbp sfbn b4p b4n b4p b4n b4p b4n vbn vdd 0 rx_dfe_ff sigvt=0
xd5 d5p d5n in5 input_drive
xb5 b5p b5n vbn dac_bleed
xf5 d5p d5n ck2p ck2n q5p q5n sfbp sfbn b5p b5n b5p b5n b5p b5n vbn vdd 0 rx_dfe_ff sigvt=0
xd6 d6p d6n in6 input_drive
xb6 b6p b6n vbn dac_bleed
xf6 d6p d6n ck3p ck3n q6p q6n sfbp sfbn b6p b6n b6p b6n b6p b6n vbn vdd 0 rx_dfe_ff sigvt=0
xd7 d7p d7n in7 input_drive
xb7 b7p b7n vbn dac_bleed
xf7 d7p d7n ck3p ck3n q7p q7n sfbp sfbn b7p b7n b7p b7n b7p b7n vbn vdd 0 rx_dfe_ff sigvt=0
xd8 d8p d8n in8 input_drive
xb8 b8p b8n vbn dac_bleed
xf8 d8p d8n ck4p ck4n q8p q8n sfbp sfbn b8p b8n b8p b8n b8p b8n vbn vdd 0 rx_dfe_ff sigvt=0
xd9 d9p d9n in9 input_drive
xb9 b9p b9n vbn dac_bleed
xf9 d9p d9n ck4p ck4n q9p q9n sfbp sfbn b9p b9n b9p b9n b9p b9n vbn vdd 0 rx_dfe_ff sigvt=0
xl9 q9p q9n vbn vdd demux_input
xd10 d10p d10n in10 input_drive
xb10 b10p b10n vbn dac_bleed
xf10 d10p d10n ck5p ck5n q10p q10n sfbp sfbn b10p b10n b10p b10n b10p b10n vbn vdd 0 rx_dfe_ff sigvt=0
* tap +31
xd11 d11p d11n in11 input_drive
xdac11 0 vdd vdd vdd vdd vdd t11p t11n vbn vdd 0 rx_idac unit=5 lower=7 sigvt=0
xwdac11 t11p t11n slice_wire
xb11 b11p b11n vbn dac_bleed
xf11 d11p d11n ck5p ck5n q11p q11n sfbp sfbn t11p t11n b11p b11n b11p b11n vbn vdd 0 rx_dfe_ff sigvt=0
* threshold +31
xd12 d12p d12n in12 input_drive
xdac12 0 vdd vdd vdd vdd vdd t12p t12n vbn vdd 0 rx_idac unit=5 lower=8 sigvt=0
xwdac12 t12p t12n slice_wire
xb12 b12p b12n vbn dac_bleed
xf12 d12p d12n ck6p ck6n q12p q12n sfbp sfbn b12p b12n t12p t12n b12p b12n vbn vdd 0 rx_dfe_ff sigvt=0
* threshold -31
xd13 d13p d13n in13 input_drive
xdac13 vdd vdd vdd vdd vdd vdd t13p t13n vbn vdd 0 rx_idac unit=5 lower=8 sigvt=0
xwdac13 t13p t13n slice_wire
xb13 b13p b13n vbn dac_bleed
xf13 d13p d13n ck6p ck6n q13p q13n sfbp sfbn b13p b13n t13p t13n b13p b13n vbn vdd 0 rx_dfe_ff sigvt=0
* trim +31
xd14 d14p d14n in14 input_drive
xdac14 0 vdd vdd vdd vdd vdd t14p t14n vbn vdd 0 rx_idac unit=1 lower=8 sigvt=0
xwdac14 t14p t14n slice_wire
xb14 b14p b14n vbn dac_bleed
xf14 d14p d14n ck7p ck7n q14p q14n sfbp sfbn b14p b14n b14p b14n t14p t14n vbn vdd 0 rx_dfe_ff sigvt=0
* trim -31
xd15 d15p d15n in15 input_drive
xdac15 vdd vdd vdd vdd vdd vdd t15p t15n vbn vdd 0 rx_idac unit=1 lower=8 sigvt=0
xwdac15 t15p t15n slice_wire
xb15 b15p b15n vbn dac_bleed
xf15 d15p d15n ck7p ck7n q15p q15n sfbp sfbn b15p b15n b15p b15n t15p t15n vbn vdd 0 rx_dfe_ff sigvt=0

.elseif (stage == 3)

* ---- stage 3: 20 GHz ----
* Rising crossings at the sources at 50 + 50k ps, k = 0..27. Bit k's level holds until 20 ps after
* its edge, then ramps in 10 ps. Data bits b = 1 1 0 0 1 0 1 1 0 1 0 0 1 1 1 0 1 1 0 0 1 0 1 1 0 1 0 0:
* pattern is b(k) and previous b(k-1), both +-1; score marks the bits counted (not the first two, nor
* the two after the DACs' signs change at 720 ps). The stimuli are B-source tables, as in stage 2.
Bpattern pattern 0 v=pwl(time, 0p,1, 120p,1, 130p,-1, 220p,-1, 230p,1, 270p,1, 280p,-1, 320p,-1, 330p,1,
+ 420p,1, 430p,-1, 470p,-1, 480p,1, 520p,1, 530p,-1, 620p,-1, 630p,1, 770p,1, 780p,-1, 820p,-1, 830p,1,
+ 920p,1, 930p,-1, 1020p,-1, 1030p,1, 1070p,1, 1080p,-1, 1120p,-1, 1130p,1, 1220p,1, 1230p,-1, 1270p,-1,
+ 1280p,1, 1320p,1, 1330p,-1, 1,-1)
Bprevious previous 0 v=pwl(time, 0p,1, 170p,1, 180p,-1, 270p,-1, 280p,1, 320p,1, 330p,-1, 370p,-1, 380p,1,
+ 470p,1, 480p,-1, 520p,-1, 530p,1, 570p,1, 580p,-1, 670p,-1, 680p,1, 820p,1, 830p,-1, 870p,-1, 880p,1,
+ 970p,1, 980p,-1, 1070p,-1, 1080p,1, 1120p,1, 1130p,-1, 1170p,-1, 1180p,1, 1270p,1, 1280p,-1, 1320p,-1,
+ 1330p,1, 1370p,1, 1380p,-1, 1,-1)
Bscore score 0 v=pwl(time, 0p,0, 120p,0, 130p,1, 720p,1, 730p,0, 820p,0, 830p,1, 1,1)

* DAC signs: trim and threshold positive, then negative from 720 ps
Bsegment segment 0 v=pwl(time, 0,0, 720p,0, 730p,1, 1,1)
Esign sign 0 vol='vdd*v(segment)'

* data input: amargin*b(k) + h1*b(k-1), plus the data trim's static shift
Edata din 0 vol='amargin*v(pattern) + h1*v(previous) + trimpos*(1-v(segment)) - trimneg*v(segment)'

* data and error flip-flops as in the slice: full tap, full threshold, full trim
xclocka cap can vbn vdd clock_group first=50p
xdin dp dn din input_drive
xtapd 0 vdd vdd vdd vdd vdd tapdp tapdn vbn vddd 0 rx_idac unit=5 lower=7 sigvt=0
xwtapd tapdp tapdn slice_wire
xtrimd sign vdd vdd vdd vdd vdd trimdp trimdn vbn vddd 0 rx_idac unit=1 lower=3 sigvt=0
xwtrimd trimdp trimdn slice_wire
xdata dp dn cap can qdp qdn qdp qdn tapdp tapdn trimdp trimdn trimdp trimdn vbn vddd 0 rx_dfe_ff sigvt=0
xloadd qdp qdn vbn vdd demux_input
xtape 0 vdd vdd vdd vdd vdd tapep tapen vbn vdde 0 rx_idac unit=5 lower=7 sigvt=0
xwtape tapep tapen slice_wire
xthre sign vdd vdd vdd vdd vdd threp thren vbn vdde 0 rx_idac unit=5 lower=8 sigvt=0
xwthre threp thren slice_wire
xtrime sign vdd vdd vdd vdd vdd trimep trimen vbn vdde 0 rx_idac unit=1 lower=8 sigvt=0
xwtrime trimep trimen slice_wire
xerror dp dn cap can qep qen qdp qdn tapep tapen threp thren trimep trimen vbn vdde 0 rx_dfe_ff sigvt=0
xloade qep qen vbn vdd demux_input

* tap probes: a set bit of +0.3 V at each launching edge and a test bit of 0 V at the next, fb from
* the data flip-flop's q (probeup) and its complement (probedown); tap code 16. Launches at
* k = 0 2 4 6 8 11 13 15 17 19 21 23 25, where the data's q toggles at 2 4 6 8 15 21 25 and repeats
* at 11 13 17 19 23 (after a 0 at 11 and 19); k = 0 follows the operating point and is not read.
Bprobe probe 0 v=pwl(time, 0p,0.3, 70p,0.3, 80p,0, 120p,0, 130p,0.3, 170p,0.3, 180p,0, 220p,0, 230p,0.3,
+ 270p,0.3, 280p,0, 320p,0, 330p,0.3, 370p,0.3, 380p,0, 420p,0, 430p,0.3, 470p,0.3, 480p,0, 570p,0,
+ 580p,0.3, 620p,0.3, 630p,0, 670p,0, 680p,0.3, 720p,0.3, 730p,0, 770p,0, 780p,0.3, 820p,0.3, 830p,0,
+ 870p,0, 880p,0.3, 920p,0.3, 930p,0, 970p,0, 980p,0.3, 1020p,0.3, 1030p,0, 1070p,0, 1080p,0.3,
+ 1120p,0.3, 1130p,0, 1170p,0, 1180p,0.3, 1220p,0.3, 1230p,0, 1270p,0, 1280p,0.3, 1320p,0.3, 1330p,0, 1,0)
xclockb cbp cbn vbn vdd clock_group first=50p
xpin pp pn probe input_drive
xtapu 0 vdd 0 0 0 0 tapup tapun vbn vdd 0 rx_idac unit=5 lower=7 sigvt=0
xwtapu tapup tapun slice_wire
xblu blup blun vbn dac_bleed
xprobeup pp pn cbp cbn qup qun qdp qdn tapup tapun blup blun blup blun vbn vdd 0 rx_dfe_ff sigvt=0
xloadu qup qun vbn vdd demux_input
xtapw 0 vdd 0 0 0 0 tapwp tapwn vbn vdd 0 rx_idac unit=5 lower=7 sigvt=0
xwtapw tapwp tapwn slice_wire
xblw blwp blwn vbn dac_bleed
xprobedown pp pn cbp cbn qwp qwn qdn qdp tapwp tapwn blwp blwn blwp blwn vbn vdd 0 rx_dfe_ff sigvt=0
xloadw qwp qwn vbn vdd demux_input

* input compression: the master at the crossing against held levels of +-25 to 300 mV, tap at zero,
* each level after a decision of its own sign and after one of the other; stair(k) for bit k is
* +L, +L, -L, -L for L = 300, 25, 50, 100, 150, 200, 250 mV; the second flip-flop takes -stair
Bstair stair 0 v=pwl(time, 0p,0.3, 70p,0.3, 80p,0.3, 120p,0.3, 130p,-0.3, 170p,-0.3, 180p,-0.3, 220p,-0.3,
+ 230p,0.025, 270p,0.025, 280p,0.025, 320p,0.025, 330p,-0.025, 370p,-0.025, 380p,-0.025, 420p,-0.025,
+ 430p,0.05, 470p,0.05, 480p,0.05, 520p,0.05, 530p,-0.05, 570p,-0.05, 580p,-0.05, 620p,-0.05, 630p,0.1,
+ 670p,0.1, 680p,0.1, 720p,0.1, 730p,-0.1, 770p,-0.1, 780p,-0.1, 820p,-0.1, 830p,0.15, 870p,0.15,
+ 880p,0.15, 920p,0.15, 930p,-0.15, 970p,-0.15, 980p,-0.15, 1020p,-0.15, 1030p,0.2, 1070p,0.2, 1080p,0.2,
+ 1120p,0.2, 1130p,-0.2, 1170p,-0.2, 1180p,-0.2, 1220p,-0.2, 1230p,0.25, 1270p,0.25, 1280p,0.25,
+ 1320p,0.25, 1330p,-0.25, 1370p,-0.25, 1380p,-0.25, 1,-0.25)
xclockc ccp ccn vbn vdd clock_group first=50p
xcin clp cln stair input_drive
xcfl clp cln ccp ccn qcp qcn sfbp sfbn bclp bcln bclp bcln bclp bcln vbn vdd 0 rx_dfe_ff sigvt=0
xcbl bclp bcln vbn dac_bleed
xloadc qcp qcn vbn vdd demux_input
xcmin cmp cmn stair input_drive scale=-1
xcfm cmp cmn ccp ccn qmp qmn sfbp sfbn bcmp bcmn bcmp bcmn bcmp bcmn vbn vdd 0 rx_dfe_ff sigvt=0
xcbm bcmp bcmn vbn dac_bleed
xloadm qmp qmn vbn vdd demux_input

.else

* ---- stage 4: moving inputs ----
* Flip-flop i holds the previous level p = +200, +100, -100, -200 mV (i = 0..3) for a lead bit, then
* reads six slots of p, p and a present level of 25, 50, 100, 150, 200 and 250 mV (bits 3, 6 .. 18).
* Every edge is linear from 40 ps before the source's rising crossing to 5 ps after it (27 ps 20-80 %),
* so it is still moving through the aperture, about 1 ps after that crossing, as the lane's latch input
* is: at tt the lane's mean edge, from one bit's level to the next, is 41 % of the way at 25 ps before
* the aperture's centre and 91 % at 5 ps before, against 39 and 88 % here.
Bmove0 move0 0 v=pwl(time, 0p,0.2, 160p,0.2, 205p,0.025, 210p,0.025, 255p,0.2, 310p,0.2, 355p,0.05,
+ 360p,0.05, 405p,0.2, 460p,0.2, 505p,0.1, 510p,0.1, 555p,0.2, 610p,0.2, 655p,0.15, 660p,0.15, 705p,0.2,
+ 910p,0.2, 955p,0.25, 1,0.25)
Bmove1 move1 0 v=pwl(time, 0p,0.1, 160p,0.1, 205p,0.025, 210p,0.025, 255p,0.1, 310p,0.1, 355p,0.05,
+ 360p,0.05, 405p,0.1, 610p,0.1, 655p,0.15, 660p,0.15, 705p,0.1, 760p,0.1, 805p,0.2, 810p,0.2, 855p,0.1,
+ 910p,0.1, 955p,0.25, 1,0.25)
Bmove2 move2 0 v=pwl(time, 0p,-0.1, 160p,-0.1, 205p,0.025, 210p,0.025, 255p,-0.1, 310p,-0.1, 355p,0.05,
+ 360p,0.05, 405p,-0.1, 460p,-0.1, 505p,0.1, 510p,0.1, 555p,-0.1, 610p,-0.1, 655p,0.15, 660p,0.15,
+ 705p,-0.1, 760p,-0.1, 805p,0.2, 810p,0.2, 855p,-0.1, 910p,-0.1, 955p,0.25, 1,0.25)
Bmove3 move3 0 v=pwl(time, 0p,-0.2, 160p,-0.2, 205p,0.025, 210p,0.025, 255p,-0.2, 310p,-0.2, 355p,0.05,
+ 360p,0.05, 405p,-0.2, 460p,-0.2, 505p,0.1, 510p,0.1, 555p,-0.2, 610p,-0.2, 655p,0.15, 660p,0.15,
+ 705p,-0.2, 760p,-0.2, 805p,0.2, 810p,0.2, 855p,-0.2, 910p,-0.2, 955p,0.25, 1,0.25)

* tap code, sign and magnitude
Vtapsign tapsign 0 {tapcode < 0 ? vdd : 0}
Vtap4 tap4 0 {vdd*(floor(tapsize/16) - 2*floor(tapsize/32))}
Vtap3 tap3 0 {vdd*(floor(tapsize/8) - 2*floor(tapsize/16))}
Vtap2 tap2 0 {vdd*(floor(tapsize/4) - 2*floor(tapsize/8))}
Vtap1 tap1 0 {vdd*(floor(tapsize/2) - 2*floor(tapsize/4))}
Vtap0 tap0 0 {vdd*(tapsize - 2*floor(tapsize/2))}

* flip-flops 0 and 1 on one clock group, 2 and 3 on the other
xclockm0 cm0p cm0n vbn vdd clock_group first=50p
xclockm1 cm1p cm1n vbn vdd clock_group first=50p
xmove0 move0 cm0p cm0n tapsign tap4 tap3 tap2 tap1 tap0 vbn vdd moving_flip_flop
xmove1 move1 cm0p cm0n tapsign tap4 tap3 tap2 tap1 tap0 vbn vdd moving_flip_flop
xmove2 move2 cm1p cm1n tapsign tap4 tap3 tap2 tap1 tap0 vbn vdd moving_flip_flop
xmove3 move3 cm1p cm1n tapsign tap4 tap3 tap2 tap1 tap0 vbn vdd moving_flip_flop

.endif

.control
set noaskquit

* ---- stage 1 ----
dc vwalk 0 1055 1
wrdata dc_curves.txt v(code) v(settled) v(dctp,dctn) v(xdctap.sump,xdctap.sumn) v(dchp,dchn) v(xdcthr.sump,xdcthr.sumn) v(dcmp,dcmn) v(xdctrim.sump,xdctrim.sumn)

* full-scale static shifts (code 31 less code 0), for the brackets and the data input below
let codes = v(code)
let settled = v(settled)
let kind = 0
repeat 3
  if kind eq 0
    let inputs = v(dctp,dctn)
    let masters = v(xdctap.sump,xdctap.sumn)
  end
  if kind eq 1
    let inputs = v(dchp,dchn)
    let masters = v(xdcthr.sump,xdcthr.sumn)
  end
  if kind eq 2
    let inputs = v(dcmp,dcmn)
    let masters = v(xdctrim.sump,xdctrim.sumn)
  end
  * crossings between neighbouring settled rows of one code; a code without one keeps 0, and the
  * measurement module then finds no DC threshold and raises
  let last = length(codes) - 1
  let before = masters[0,last-1]
  let after = masters[1,last]
  let crossed = (codes[0,last-1] eq codes[1,last]) * (settled[0,last-1] gt 0.5) * (before*after le 0) * (before ne after)
  let slope = (after - before)*crossed + 1 - crossed
  let cross = inputs[0,last-1] - before*(inputs[1,last] - inputs[0,last-1])/slope
  let found = crossed * (codes[0,last-1] eq 0)
  let count = mean(found)
  let zero = mean(cross*found)/(count + (count eq 0))
  let found = crossed * (codes[0,last-1] eq 31)
  let count = mean(found)
  let full = mean(cross*found)/(count + (count eq 0))
  let reach = full - zero
  if kind eq 0
    set reachtap = "$&reach"
  end
  if kind eq 1
    set reachthr = "$&reach"
  end
  if kind eq 2
    set reachtrim = "$&reach"
  end
  let kind = kind + 1
end
echo "static reach: tap $reachtap thr $reachthr trim $reachtrim"

* ---- stage 2 ----
alterparam stage=2
reset
* the bisection's state, one entry a flip-flop, kept in a plot of its own
setplot new
set bisection = $curplot
* Brackets of 128 times the resolution that the seven halvings below reach, around the thresholds
* seen at the four corners: aperture and reference -9.5 to 25.5 mV (seen -2 to 20), sensitivity
* 3 to 43 mV (16 to 34), zero code -35 to 0 mV (-20 to -15); the DACs at full scale a zero-code
* threshold of -35 to 0 mV plus 0.75 to 1.2 times their static reach, the trim -30 to 0 mV plus 0.8
* to 1.15 times (seen 0.84 to 1.10).
let low = vector(16)*0 - 0.0095
let high = vector(16)*0 + 0.0255
let low[9] = 0.003
let high[9] = 0.043
let low[10] = -0.035
let high[10] = 0
let low[11] = 0.75*$reachtap - 0.035
let high[11] = 1.2*$reachtap
let low[12] = 0.75*$reachthr - 0.035
let high[12] = 1.2*$reachthr
let low[13] = -1.2*$reachthr - 0.035
let high[13] = -0.75*$reachthr
let low[14] = 0.8*$reachtrim - 0.03
let high[14] = 1.15*$reachtrim
let low[15] = -1.15*$reachtrim - 0.03
let high[15] = -0.8*$reachtrim
let span = high - low
let resolution = span/128
let ones = vector(16)*0
let zeros = vector(16)*0
let steps = 0
set suffix = ".txt"
* Seven halvings, and more while a bracket has not come down to its resolution: a threshold that
* lies outside its bracket never flips the decisions, and its bracket moves one span past that end.
while steps lt 7 or vecmax(span gt 1.001*resolution) gt 0
  let level = (low + high)/2
  alter vlevel0 dc = level[0]
  alter vlevel1 dc = level[1]
  alter vlevel2 dc = level[2]
  alter vlevel3 dc = level[3]
  alter vlevel4 dc = level[4]
  alter vlevel5 dc = level[5]
  alter vlevel6 dc = level[6]
  alter vlevel7 dc = level[7]
  alter vlevel8 dc = level[8]
  alter vlevel9 dc = level[9]
  alter vlevel10 dc = level[10]
  alter vlevel11 dc = level[11]
  alter vlevel12 dc = level[12]
  alter vlevel13 dc = level[13]
  alter vlevel14 dc = level[14]
  alter vlevel15 dc = level[15]
  set step = "$&steps"
  tran 0.25p 94p 0 1p
  set simulated = $curplot
  linearize
  set run = $curplot
  wrdata bisect$step$suffix v(in0) v(q0p,q0n) v(xf0.sump,xf0.sumn) v(in1) v(q1p,q1n) v(xf1.sump,xf1.sumn) v(in2) v(q2p,q2n) v(xf2.sump,xf2.sumn) v(in3) v(q3p,q3n) v(xf3.sump,xf3.sumn) v(in4) v(q4p,q4n) v(xf4.sump,xf4.sumn) v(in5) v(q5p,q5n) v(xf5.sump,xf5.sumn) v(in6) v(q6p,q6n) v(xf6.sump,xf6.sumn) v(in7) v(q7p,q7n) v(xf7.sump,xf7.sumn) v(in8) v(q8p,q8n) v(xf8.sump,xf8.sumn) v(in9) v(q9p,q9n) v(xf9.sump,xf9.sumn) v(in10) v(q10p,q10n) v(xf10.sump,xf10.sumn) v(in11) v(q11p,q11n) v(xf11.sump,xf11.sumn) v(in12) v(q12p,q12n) v(xf12.sump,xf12.sumn) v(in13) v(q13p,q13n) v(xf13.sump,xf13.sumn) v(in14) v(q14p,q14n) v(xf14.sump,xf14.sumn) v(in15) v(q15p,q15n) v(xf15.sump,xf15.sumn) v(ck0p,ck0n) v(ck1p,ck1n) v(ck2p,ck2n) v(ck3p,ck3n) v(ck4p,ck4n) v(ck5p,ck5n) v(ck6p,ck6n) v(ck7p,ck7n)
  * decisions: q at the end of the run, in the slave's hold phase
  let last = length(time) - 1
  let decision = vector(16)
  let decision[0] = v(q0p,q0n)[last] gt 0
  let decision[1] = v(q1p,q1n)[last] gt 0
  let decision[2] = v(q2p,q2n)[last] gt 0
  let decision[3] = v(q3p,q3n)[last] gt 0
  let decision[4] = v(q4p,q4n)[last] gt 0
  let decision[5] = v(q5p,q5n)[last] gt 0
  let decision[6] = v(q6p,q6n)[last] gt 0
  let decision[7] = v(q7p,q7n)[last] gt 0
  let decision[8] = v(q8p,q8n)[last] gt 0
  let decision[10] = v(q10p,q10n)[last] gt 0
  let decision[11] = v(q11p,q11n)[last] gt 0
  let decision[12] = v(q12p,q12n)[last] gt 0
  let decision[13] = v(q13p,q13n)[last] gt 0
  let decision[14] = v(q14p,q14n)[last] gt 0
  let decision[15] = v(q15p,q15n)[last] gt 0
  * sensitivity: q at the clock's falling crossing against 0.9 of the swing held at the test edge,
  * each read on the last sample before its crossing (rows 200-300 and 300-370 of the 0.25 ps grid)
  let clock = v(ck4p,ck4n)
  let rises = (clock[200,299] le 0) * (clock[201,300] gt 0)
  let rise = 200 + vecmax(rises*vector(100))
  let falls = (clock[300,369] gt 0) * (clock[301,370] le 0)
  let fall = 300 + vecmax(falls*vector(70))
  let held = abs(v(q9p,q9n)[rise])
  let decision[9] = v(q9p,q9n)[fall] ge 0.9*held
  setplot $bisection
  let up = {$run}.decision
  let high = up*level + (1 - up)*high
  let low = (1 - up)*level + up*low
  let ones = ones + up
  let zeros = zeros + 1 - up
  let steps = steps + 1
  let span = high - low
  if steps ge 7
    let above = ones eq 0
    let below = zeros eq 0
    let moved = (span le 1.001*resolution) * (above + below)
    let past = above*high + below*(low - 128*resolution)
    let high = moved*(above*(high + 128*resolution) + below*low) + (1 - moved)*high
    let low = moved*past + (1 - moved)*low
    let span = high - low
  end
  * each run's plots slow every later command down; its waveforms are on disk
  destroy $simulated $run
  if steps ge 16
    break
  end
end
echo "$&steps" > bisect_runs.txt

* ---- stage 3 ----
* h1 at the tap's static reach, and the data trim's static shift added to its input
echo "$reachtap $reachtrim $reachtrim" > main_levels.txt
alterparam stage=3
alterparam h1 = $reachtap
alterparam trimpos = $reachtrim
alterparam trimneg = $reachtrim
reset
* steps of at most 1.5 ps; at 2 ps tap settling reads 0.7 ps later and the readout 1 % higher
tran 0.5p 1440p 0 1.5p
linearize
wrdata main.txt v(pattern) v(score) v(segment) v(din) v(probe) v(cap,can) v(cbp,cbn) v(qdp,qdn) v(xdata.sump,xdata.sumn) v(xerror.sump,xerror.sumn) v(qep,qen) v(xprobeup.sump,xprobeup.sumn) v(xprobedown.sump,xprobedown.sumn) i(vddd) i(vdde)
wrdata compression.txt v(stair) v(ccp,ccn) v(xcfl.sump,xcfl.sumn) v(xcfm.sump,xcfm.sumn)

* ---- stage 4 ----
alterparam stage=4
reset
tran 0.5p 970p 0 1.5p
linearize
wrdata moving.txt v(xmove0.dp,xmove0.dn) v(xmove0.xff.sump,xmove0.xff.sumn) v(xmove1.dp,xmove1.dn) v(xmove1.xff.sump,xmove1.xff.sumn) v(xmove2.dp,xmove2.dn) v(xmove2.xff.sump,xmove2.xff.sumn) v(xmove3.dp,xmove3.dn) v(xmove3.xff.sump,xmove3.xff.sumn) v(cm0p,cm0n) v(cm1p,cm1n)
echo "$&tapcode" > moving_tap.txt
.endc
.end
