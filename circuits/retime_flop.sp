* transmission-gate master-slave flip-flop, rising edge
* clk and clkb come from the group clock buffer, with clkb one inverter ahead of clk
.subckt retime_flop d clk clkb q vdd vss

* master, open while clk is low
* the master has no keeper and holds by charge while clk is high, half a ring cycle at most.
* The slave keeps a bank word static over its four ring cycles.
Nmasterpassn master clkb d vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, the sampler latch drives it through about 2k
Nmasterpassp master clk d vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, pairs with the nmos pass device
Nmasterinvn masterb master vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives only the slave pass gate
Nmasterinvp masterb master vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos

* slave, open while clk is high
Nslavepassn slave clk masterb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, loads only the slave inverter
Nslavepassp slave clkb masterb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nslaveinvn q slave vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; a retime output feeds four bank flops and its wire
Nslaveinvp q slave vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the nmos for equal edges
Nslavekeepp1 slavekeepp q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum, holds a bank word for four ring cycles
Nslavekeepp2 slave clk slavekeepp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Nslavekeepn2 slave clkb slavekeepn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum
Nslavekeepn1 slavekeepn q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum

* wire loads
Cwmaster master vss {0.15f*wire_scale}
Cwmasterb masterb vss {0.15f*wire_scale}
Cwslave slave vss {0.15f*wire_scale}
Cwslavekeepp slavekeepp vss {0.15f*wire_scale}
Cwslavekeepn slavekeepn vss {0.15f*wire_scale}
.ends retime_flop
