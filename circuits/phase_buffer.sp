* sampler clock buffer for one ring phase
.subckt phase_buffer in clk tap samp_en vdd_a vss

* input inverter
Ninp inb in vdd_a vdd_a pmos_lvt l=20n nfin=4
Ninn inb in vss vss nmos_lvt l=20n nfin=4

* gate load
* a pair of 20 nm gates takes the place of the long-channel input inverter, which the kit
* cannot draw; the gate part of the node load tracks the ring's own devices over the corners
Nloadn vss in vss vss nmos_lvt l=20n nfin=8
Nloadp vdd_a in vdd_a vdd_a pmos_lvt l=20n nfin=8

* ungated tap
Ntapp tap inb vdd_a vdd_a pmos_lvt l=20n nfin=2
Ntapn tap inb vss vss nmos_lvt l=20n nfin=2

* enable
Nenp enb samp_en vdd_a vdd_a pmos_lvt l=20n nfin=1
Nenn enb samp_en vss vss nmos_lvt l=20n nfin=1

* gated clock driver
Nclkp1 stack enb vdd_a vdd_a pmos_lvt l=20n nfin=6 ; stacked pair, 19 ps edges into 2 fF and a sampler
Nclkp2 clk inb stack vdd_a pmos_lvt l=20n nfin=6
Nclkn1 clk inb vss vss nmos_lvt l=20n nfin=3
Nclkn2 clk enb vss vss nmos_lvt l=20n nfin=1 ; holds clk low while the samplers sleep

* wire loads
Cwinb inb vss {0.15f*wire_scale}
Cwenb enb vss {0.15f*wire_scale}
Cwstack stack vss {0.15f*wire_scale}
.ends phase_buffer
