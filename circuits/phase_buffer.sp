* sampler clock buffer for one ring phase
.subckt phase_buffer in clk tap samp_en vdd_a vss

* input inverter
Ninp inb in vdd_a vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ninn inb in vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* gate load
* a pair of 20 nm gates takes the place of the long-channel input inverter, which the kit
* cannot draw; the gate part of the node load tracks the ring's own devices over the corners
Nloadn vss in vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nloadp vdd_a in vdd_a vdd_a pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* ungated tap
Ntapp tap inb vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ntapn tap inb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* enable
Nenp enb samp_en vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenn enb samp_en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* gated clock driver
Nclkp1 stack enb vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07 ; stacked pair, 19 ps edges into 2 fF and a sampler
Nclkp2 clk inb stack vdd_a pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Nclkn1 clk inb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nclkn2 clk enb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds clk low while the samplers sleep

* wire loads
Cwinb inb vss {0.15f*wire_scale}
Cwenb enb vss {0.15f*wire_scale}
Cwstack stack vss {0.15f*wire_scale}
.ends phase_buffer
