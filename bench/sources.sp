* Bench parts of the lane: pad and ESD load, far-end driver, 20 GHz clock; ideal sources (bench only)

* pad and ESD load
.subckt pad_esd p n gnd
Cp p gnd 150f $ per pin, not scaled
Cn n gnd 150f
.ends pad_esd

* far-end transmitter
* vppd is the swing into a matched 100 ohm load, so each side's open-circuit source swings +-vppd/2
* (1.6 Vppd open circuit for vppd = 0.8). sym is the normalised symbol (+1, -1, 0 at rest) of the
* tx_pattern that sim/stimulus.py writes, which a deck with a driver includes too. It rests at zero
* through the operating point and 4 UI, because the coupling capacitors must start uncharged.
.subckt tx_driver outp outn gnd params: vppd=0.8 rs=50 cac=100n
Xpattern sym gnd tx_pattern
Ep sp gnd sym gnd {vppd/2} $ +-vppd/2 a side, open circuit
En sn gnd sym gnd {-vppd/2} $ complementary side
Rp sp cp {rs} $ 50 ohm source per side
Rn sn cn {rs}
Cp cp outp {cac} $ board AC coupling, 10 us
Cn cn outn {cac}
.ends tx_driver

* 20 GHz clock into the clock buffer
* vppd as for the driver, into the buffer's 50 ohm termination, DC-coupled at its input common mode
* vcm. Edges are 10 ps 20-80 %, at 50 % duty. ckp - ckn crosses zero rising at delay + k*50 ps for
* k = 1, 2, ... (the sampling phase), with ckp low before the first edge. delay may go down to -41.6 ps,
* where the first edge starts at t = 0.
.subckt clock_source ckp ckn gnd params: delay=0 vcm=0.55 vppd=0.6
Vp sp gnd pulse({vcm-vppd/2} {vcm+vppd/2} {delay+50p-8.3333p} 16.6667p 16.6667p 8.3333p 50p) $ ckp
Vn sn gnd pulse({vcm+vppd/2} {vcm-vppd/2} {delay+50p-8.3333p} 16.6667p 16.6667p 8.3333p 50p) $ ckn
Rp sp ckp 50 $ 50 ohm source per side
Rn sn ckn 50
.ends clock_source
