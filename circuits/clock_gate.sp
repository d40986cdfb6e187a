* clock gate for one bank, enable latched while clk is low
.subckt clock_gate en clk gclk gclkb vdd vss

* clock inverter for the latch
Nclockn clockb clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the two latch clock gates only
Nclockp clockb clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos

* enable latch, open while clk is low
Ninputp1 inputp en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum, en has a whole half cycle to settle
Ninputp2 enableb clk inputp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Ninputn2 enableb clockb inputn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Ninputn1 inputn en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum
Nlatchn enable enableb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, drives the nand and the keeper
Nlatchp enable enableb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nkeepp1 keepp enable vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum
Nkeepp2 enableb clockb keepp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Nkeepn2 enableb clk keepn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Nkeepn1 keepn enable vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum

* gate
* enable only changes while clk is low, when the nand output is held high, so gclk
* cannot glitch. clk sits next to the output so that it alone sets the edge.
Nnandpclk gclkb clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; 64 flop clock gates and the output inverter load gclkb
Nnandpen gclkb enable vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; matches the clock pmos
Nnandnclk gclkb clk nandn vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=8.8e-08 pdej=1.76e-07 ; two in series pull gclkb down for the rising gclk edge
Nnandnen nandn enable vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=8.8e-08 ; as the clock nmos
Noutn gclk gclkb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 64 flop clock gates of one fin
Noutp gclk gclkb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; matches the nmos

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
