* Bench parts of the lane: pad and ESD load, far-end driver, 20 GHz clock; ideal sources (bench only)
*
* The 50 uA reference is not a subcircuit: a lane deck writes `Iref vdd iref 50u` (an ideal 50 uA
* from vdd into rx_bias's iref pin).

* pad_esd: pad and ESD capacitance of one differential pin pair, placed at each end of the backplane
.subckt pad_esd p n gnd
Cp p gnd 150f $ pad + ESD per pin, specification's 150 fF (bench part, not scaled)
Cn n gnd 150f $ pad + ESD per pin
.ends pad_esd

* tx_driver: the far-end transmitter.  Convention: vppd is the peak-to-peak differential swing into
* a matched 100 ohm differential load (2 x 50 ohm), so each side's open-circuit source swings
* +-vppd/2 (1.6 Vppd open circuit for vppd = 0.8).  Source rs per side, then the board's AC coupling
* cac per side toward the line.  The waveform is the normalised symbol sym (+1, -1, 0 at rest) from
* `.subckt tx_pattern sym gnd`, which bench/stimulus.py writes (write_stimulus); a deck includes that
* file too.  Edges are the pattern's: linear, 15 ps 20-80 % (25 ps 0-100 %).  The pattern is 0 through
* the operating point and 4 UI, so the coupling capacitors start uncharged (design review R9).
.subckt tx_driver outp outn gnd params: vppd=0.8 rs=50 cac=100n
Xpattern sym gnd tx_pattern
Ep sp gnd sym gnd {vppd/2} $ open-circuit +vppd/2 per side: vppd into the matched load
En sn gnd sym gnd {-vppd/2} $ complementary side
Rp sp cp {rs} $ 50 ohm source per side
Rn sn cn {rs}
Cp cp outp {cac} $ board AC coupling, 100 nF (10 us with 100 ohm)
Cn cn outn {cac}
.ends tx_driver

* clock_source: 20 GHz differential clock into the clock buffer.  As for the driver, vppd is the
* differential peak-to-peak swing into a matched load (the buffer's 50 ohm per side termination), so each
* side's open-circuit trapezoid is vcm +- vppd/2.  Linear edges of 10 ps 20-80 % (16.667 ps 0-100 %),
* 50 % duty, behind 50 ohm per side, DC-coupled at vcm (the buffer's input CM).  (ckp - ckn) crosses zero
* rising at delay + k*50 ps for k = 1, 2, ... (the sampling phase); before the first edge ckp sits low.
* delay may be negative down to -41.6 ps.
.subckt clock_source ckp ckn gnd params: delay=0 vcm=0.55 vppd=0.6
Vp sp gnd pulse({vcm-vppd/2} {vcm+vppd/2} {delay+50p-8.3333p} 16.6667p 16.6667p 8.3333p 50p) $ ckp
Vn sn gnd pulse({vcm+vppd/2} {vcm-vppd/2} {delay+50p-8.3333p} 16.6667p 16.6667p 8.3333p 50p) $ ckn
Rp sp ckp 50 $ 50 ohm source per side
Rn sn ckn 50
.ends clock_source
