* clock gate for one bank, enable latched while clk is low
.subckt clock_gate en clk gclk gclkb vdd vss

* clock inverter for the latch
Nclockn clockb clk vss vss nmos_lvt l=20n nfin=1 ; drives the two latch clock gates only
Nclockp clockb clk vdd vdd pmos_lvt l=20n nfin=1 ; matches the nmos

* enable latch, open while clk is low
Ninputp1 inputp en vdd vdd pmos_lvt l=20n nfin=1 ; minimum, en has a whole half cycle to settle
Ninputp2 enableb clk inputp vdd pmos_lvt l=20n nfin=1 ; minimum
Ninputn2 enableb clockb inputn vss nmos_lvt l=20n nfin=1 ; minimum
Ninputn1 inputn en vss vss nmos_lvt l=20n nfin=1 ; minimum
Nlatchn enable enableb vss vss nmos_lvt l=20n nfin=1 ; minimum, drives the nand and the keeper
Nlatchp enable enableb vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Nkeepp1 keepp enable vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Nkeepp2 enableb clockb keepp vdd pmos_lvt l=20n nfin=1 ; minimum
Nkeepn2 enableb clk keepn vss nmos_lvt l=20n nfin=1 ; minimum
Nkeepn1 keepn enable vss vss nmos_lvt l=20n nfin=1 ; minimum

* gate
* enable only changes while clk is low, when the nand output is held high, so gclk
* cannot glitch. clk sits next to the output so that it alone sets the edge.
Nnandpclk gclkb clk vdd vdd pmos_lvt l=20n nfin=3 ; 64 flop clock gates and the output inverter load gclkb
Nnandpen gclkb enable vdd vdd pmos_lvt l=20n nfin=3 ; matches the clock pmos
Nnandnclk gclkb clk nandn vss nmos_lvt l=20n nfin=4 ; two in series pull gclkb down for the rising gclk edge
Nnandnen nandn enable vss vss nmos_lvt l=20n nfin=4 ; as the clock nmos
Noutn gclk gclkb vss vss nmos_lvt l=20n nfin=4 ; 64 flop clock gates of one fin
Noutp gclk gclkb vdd vdd pmos_lvt l=20n nfin=4 ; matches the nmos

* wire loads
Cwclockb clockb vss {0.15f*wire_scale}
Cwinputp inputp vss {0.15f*wire_scale}
Cwinputn inputn vss {0.15f*wire_scale}
Cwenableb enableb vss {0.15f*wire_scale}
Cwenable enable vss {0.15f*wire_scale}
Cwkeepp keepp vss {0.15f*wire_scale}
Cwkeepn keepn vss {0.15f*wire_scale}
Cwnandn nandn vss {0.15f*wire_scale}
.ends clock_gate
