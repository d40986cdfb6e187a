* sampler development testbench
.include header.spice
.include cells.spice

* vfull is the offset at code +31, set for each corner in dev.spice
.include dev.spice
* vcm is the ctle output common mode, 0.51 to 0.53 V over the corners (benches/common_mode.sp)
.param vcm=0.52 vin=10m rsrc=200 rclk=100
.param period=476.19p fast=363.64p ring=500p step=31.25p

Vdda vdd_a 0 {vdd}
Vddd vdd_d 0 {vdd}
Vzero zero 0 0
Vone one 0 {vdd}

* 10 mV at 2.1 GHz
Vclknominal clksnominal 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclknominal clksnominal clknominal {rclk}
Cclknominal clknominal 0 {2f*wire_scale}
Vpnominal spnominal 0 pulse({vcm+vin/2} {vcm-vin/2} {period} 20p 20p {period-20p} {2*period})
Vnnominal snnominal 0 pulse({vcm-vin/2} {vcm+vin/2} {period} 20p 20p {period-20p} {2*period})
Rpnominal spnominal inpnominal {rsrc}
Rnnominal snnominal innnominal {rsrc}
Cpnominal inpnominal 0 {2f*wire_scale}
Cnnominal innnominal 0 {2f*wire_scale}
Xnominal inpnominal innnominal clknominal qnominal qbnominal vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
* retime flop input on q with its pass gate open, the lane's closed copy on qb
Npassqnnominal masterqnominal vdd_d qnominal 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqpnominal masterqnominal zero qnominal vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqnnominal masterqnominalb masterqnominal 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqpnominal masterqnominalb masterqnominal vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbnnominal qbnominal zero zero 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbpnominal qbnominal vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cwqnominal qnominal 0 {0.15f*wire_scale}
Cwqbnominal qbnominal 0 {0.15f*wire_scale}
Cwmasterqnominal masterqnominal 0 {0.15f*wire_scale}
Cwmasterbqnominal masterqnominalb 0 {0.15f*wire_scale}

* 10 mV at 2.75 GHz
Vclkfast clksfast 0 pulse(0 {vdd} {fast/2-10p} 20p 20p {fast/2-20p} {fast})
Rclkfast clksfast clkfast {rclk}
Cclkfast clkfast 0 {2f*wire_scale}
Vpfast spfast 0 pulse({vcm+vin/2} {vcm-vin/2} {fast} 20p 20p {fast-20p} {2*fast})
Vnfast snfast 0 pulse({vcm-vin/2} {vcm+vin/2} {fast} 20p 20p {fast-20p} {2*fast})
Rpfast spfast inpfast {rsrc}
Rnfast snfast innfast {rsrc}
Cpfast inpfast 0 {2f*wire_scale}
Cnfast innfast 0 {2f*wire_scale}
Xfast inpfast innfast clkfast qfast qbfast vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
* retime flop input on q with its pass gate open, the lane's closed copy on qb
Npassqnfast masterqfast vdd_d qfast 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqpfast masterqfast zero qfast vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqnfast masterqfastb masterqfast 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqpfast masterqfastb masterqfast vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbnfast qbfast zero zero 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbpfast qbfast vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cwqfast qfast 0 {0.15f*wire_scale}
Cwqbfast qbfast 0 {0.15f*wire_scale}
Cwmasterqfast masterqfast 0 {0.15f*wire_scale}
Cwmasterbqfast masterqfastb 0 {0.15f*wire_scale}

* 10 mV around the offset of code +31 at 2.1 GHz
Vclktrimmed clkstrimmed 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclktrimmed clkstrimmed clktrimmed {rclk}
Cclktrimmed clktrimmed 0 {2f*wire_scale}
Vptrimmed sptrimmed 0 pulse({vcm+(vfull+vin)/2} {vcm+(vfull-vin)/2} {period} 20p 20p {period-20p} {2*period})
Vntrimmed sntrimmed 0 pulse({vcm-(vfull+vin)/2} {vcm-(vfull-vin)/2} {period} 20p 20p {period-20p} {2*period})
Rptrimmed sptrimmed inptrimmed {rsrc}
Rntrimmed sntrimmed inntrimmed {rsrc}
Cptrimmed inptrimmed 0 {2f*wire_scale}
Cntrimmed inntrimmed 0 {2f*wire_scale}
Xtrimmed inptrimmed inntrimmed clktrimmed qtrimmed qbtrimmed zero zero zero zero zero one one one one one vdd_a 0 sampler
* retime flop input on q with its pass gate open, the lane's closed copy on qb
Npassqntrimmed masterqtrimmed vdd_d qtrimmed 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqptrimmed masterqtrimmed zero qtrimmed vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqntrimmed masterqtrimmedb masterqtrimmed 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqptrimmed masterqtrimmedb masterqtrimmed vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbntrimmed qbtrimmed zero zero 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbptrimmed qbtrimmed vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cwqtrimmed qtrimmed 0 {0.15f*wire_scale}
Cwqbtrimmed qbtrimmed 0 {0.15f*wire_scale}
Cwmasterqtrimmed masterqtrimmed 0 {0.15f*wire_scale}
Cwmasterbqtrimmed masterqtrimmedb 0 {0.15f*wire_scale}

* 10 mV around the offset of code +31 at 2.75 GHz
Vclktrimmedfast clkstrimmedfast 0 pulse(0 {vdd} {fast/2-10p} 20p 20p {fast/2-20p} {fast})
Rclktrimmedfast clkstrimmedfast clktrimmedfast {rclk}
Cclktrimmedfast clktrimmedfast 0 {2f*wire_scale}
Vptrimmedfast sptrimmedfast 0 pulse({vcm+(vfull+vin)/2} {vcm+(vfull-vin)/2} {fast} 20p 20p {fast-20p} {2*fast})
Vntrimmedfast sntrimmedfast 0 pulse({vcm-(vfull+vin)/2} {vcm-(vfull-vin)/2} {fast} 20p 20p {fast-20p} {2*fast})
Rptrimmedfast sptrimmedfast inptrimmedfast {rsrc}
Rntrimmedfast sntrimmedfast inntrimmedfast {rsrc}
Cptrimmedfast inptrimmedfast 0 {2f*wire_scale}
Cntrimmedfast inntrimmedfast 0 {2f*wire_scale}
Xtrimmedfast inptrimmedfast inntrimmedfast clktrimmedfast qtrimmedfast qbtrimmedfast zero zero zero zero zero one one one one one vdd_a 0 sampler
* retime flop input on q with its pass gate open, the lane's closed copy on qb
Npassqntrimmedfast masterqtrimmedfast vdd_d qtrimmedfast 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqptrimmedfast masterqtrimmedfast zero qtrimmedfast vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqntrimmedfast masterqtrimmedfastb masterqtrimmedfast 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqptrimmedfast masterqtrimmedfastb masterqtrimmedfast vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbntrimmedfast qbtrimmedfast zero zero 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbptrimmedfast qbtrimmedfast vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cwqtrimmedfast qtrimmedfast 0 {0.15f*wire_scale}
Cwqbtrimmedfast qbtrimmedfast 0 {0.15f*wire_scale}
Cwmasterqtrimmedfast masterqtrimmedfast 0 {0.15f*wire_scale}
Cwmasterbqtrimmedfast masterqtrimmedfastb 0 {0.15f*wire_scale}

* sixteen phases on one ctle output
Vsixteen vdd_a vdd_k 0
Vpk spk 0 {vcm+vin/2}
Vnk snk 0 {vcm-vin/2}
Rpk spk kp {rsrc}
Rnk snk kn {rsrc}
Cpk kp 0 {2f*wire_scale}
Cnk kn 0 {2f*wire_scale}
Vclk0 clks0 0 pulse(0 {vdd} {ring/2+0*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk0 clks0 clk0 {rclk}
Cclk0 clk0 0 {2f*wire_scale}
X0 kp kn clk0 q0 qb0 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk1 clks1 0 pulse(0 {vdd} {ring/2+1*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk1 clks1 clk1 {rclk}
Cclk1 clk1 0 {2f*wire_scale}
X1 kp kn clk1 q1 qb1 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk2 clks2 0 pulse(0 {vdd} {ring/2+2*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk2 clks2 clk2 {rclk}
Cclk2 clk2 0 {2f*wire_scale}
X2 kp kn clk2 q2 qb2 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk3 clks3 0 pulse(0 {vdd} {ring/2+3*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk3 clks3 clk3 {rclk}
Cclk3 clk3 0 {2f*wire_scale}
X3 kp kn clk3 q3 qb3 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk4 clks4 0 pulse(0 {vdd} {ring/2+4*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk4 clks4 clk4 {rclk}
Cclk4 clk4 0 {2f*wire_scale}
X4 kp kn clk4 q4 qb4 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk5 clks5 0 pulse(0 {vdd} {ring/2+5*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk5 clks5 clk5 {rclk}
Cclk5 clk5 0 {2f*wire_scale}
X5 kp kn clk5 q5 qb5 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk6 clks6 0 pulse(0 {vdd} {ring/2+6*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk6 clks6 clk6 {rclk}
Cclk6 clk6 0 {2f*wire_scale}
X6 kp kn clk6 q6 qb6 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk7 clks7 0 pulse(0 {vdd} {ring/2+7*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk7 clks7 clk7 {rclk}
Cclk7 clk7 0 {2f*wire_scale}
X7 kp kn clk7 q7 qb7 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk8 clks8 0 pulse(0 {vdd} {ring/2+8*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk8 clks8 clk8 {rclk}
Cclk8 clk8 0 {2f*wire_scale}
X8 kp kn clk8 q8 qb8 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk9 clks9 0 pulse(0 {vdd} {ring/2+9*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk9 clks9 clk9 {rclk}
Cclk9 clk9 0 {2f*wire_scale}
X9 kp kn clk9 q9 qb9 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk10 clks10 0 pulse(0 {vdd} {ring/2+10*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk10 clks10 clk10 {rclk}
Cclk10 clk10 0 {2f*wire_scale}
X10 kp kn clk10 q10 qb10 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk11 clks11 0 pulse(0 {vdd} {ring/2+11*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk11 clks11 clk11 {rclk}
Cclk11 clk11 0 {2f*wire_scale}
X11 kp kn clk11 q11 qb11 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk12 clks12 0 pulse(0 {vdd} {ring/2+12*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk12 clks12 clk12 {rclk}
Cclk12 clk12 0 {2f*wire_scale}
X12 kp kn clk12 q12 qb12 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk13 clks13 0 pulse(0 {vdd} {ring/2+13*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk13 clks13 clk13 {rclk}
Cclk13 clk13 0 {2f*wire_scale}
X13 kp kn clk13 q13 qb13 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk14 clks14 0 pulse(0 {vdd} {ring/2+14*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk14 clks14 clk14 {rclk}
Cclk14 clk14 0 {2f*wire_scale}
X14 kp kn clk14 q14 qb14 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler
Vclk15 clks15 0 pulse(0 {vdd} {ring/2+15*step-10p} 20p 20p {ring/2-20p} {ring})
Rclk15 clks15 clk15 {rclk}
Cclk15 clk15 0 {2f*wire_scale}
X15 kp kn clk15 q15 qb15 vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k vdd_k 0 sampler

* latches start in a known state, because from their metastable point they regenerate at t=0
.ic v(qnominal)=0 v(qbnominal)={vdd} v(qfast)=0 v(qbfast)={vdd} v(qtrimmed)=0 v(qbtrimmed)={vdd} v(qtrimmedfast)=0 v(qbtrimmedfast)={vdd}
.options method=gear maxord=2 klu
.tran 1p 4n 0 1p uic

.control
run
let half = v(vdd_a)[0]/2

* clock to q, odd edges set q and even edges set qb
meas tran tnominal5 trig v(clknominal) val=$&half rise=5 targ v(qnominal) val=$&half rise=3
meas tran tnominal6 trig v(clknominal) val=$&half rise=6 targ v(qbnominal) val=$&half rise=3
meas tran tnominal7 trig v(clknominal) val=$&half rise=7 targ v(qnominal) val=$&half rise=4
meas tran tnominal8 trig v(clknominal) val=$&half rise=8 targ v(qbnominal) val=$&half rise=4
meas tran tfast5 trig v(clkfast) val=$&half rise=5 targ v(qfast) val=$&half rise=3
meas tran tfast6 trig v(clkfast) val=$&half rise=6 targ v(qbfast) val=$&half rise=3
meas tran tfast7 trig v(clkfast) val=$&half rise=7 targ v(qfast) val=$&half rise=4
meas tran tfast8 trig v(clkfast) val=$&half rise=8 targ v(qbfast) val=$&half rise=4
meas tran ttrimmed5 trig v(clktrimmed) val=$&half rise=5 targ v(qtrimmed) val=$&half rise=3
meas tran ttrimmed6 trig v(clktrimmed) val=$&half rise=6 targ v(qbtrimmed) val=$&half rise=3
meas tran ttrimmed7 trig v(clktrimmed) val=$&half rise=7 targ v(qtrimmed) val=$&half rise=4
meas tran ttrimmed8 trig v(clktrimmed) val=$&half rise=8 targ v(qbtrimmed) val=$&half rise=4
meas tran ttrimmedfast5 trig v(clktrimmedfast) val=$&half rise=5 targ v(qtrimmedfast) val=$&half rise=3
meas tran ttrimmedfast6 trig v(clktrimmedfast) val=$&half rise=6 targ v(qbtrimmedfast) val=$&half rise=3
meas tran ttrimmedfast7 trig v(clktrimmedfast) val=$&half rise=7 targ v(qtrimmedfast) val=$&half rise=4
meas tran ttrimmedfast8 trig v(clktrimmedfast) val=$&half rise=8 targ v(qbtrimmedfast) val=$&half rise=4

* precharge at the next evaluation edge, 2.75 GHz with the whole bank on setb
meas tran presetb6 find v(xtrimmedfast.setb) when v(clktrimmedfast)=$&half rise=6
meas tran presetb7 find v(xtrimmedfast.setb) when v(clktrimmedfast)=$&half rise=7
meas tran presetb8 find v(xtrimmedfast.setb) when v(clktrimmedfast)=$&half rise=8
meas tran preresetb6 find v(xtrimmedfast.resetb) when v(clktrimmedfast)=$&half rise=6
meas tran preresetb7 find v(xtrimmedfast.resetb) when v(clktrimmedfast)=$&half rise=7
meas tran preresetb8 find v(xtrimmedfast.resetb) when v(clktrimmedfast)=$&half rise=8
meas tran preplate6 find v(xtrimmedfast.xtrim.platep4) when v(clktrimmedfast)=$&half rise=6
meas tran preplate7 find v(xtrimmedfast.xtrim.platep4) when v(clktrimmedfast)=$&half rise=7
meas tran preplate8 find v(xtrimmedfast.xtrim.platep4) when v(clktrimmedfast)=$&half rise=8
meas tran lowsetb min v(xtrimmedfast.setb) from=2n to=4n
meas tran lowresetb min v(xtrimmedfast.resetb) from=2n to=4n

* kickback against the 10 mV source over the last two ring cycles
let kick = v(kp)-v(kn)
meas tran kickmax max kick from=3n to=4n
meas tran kickmin min kick from=3n to=4n
meas tran cmmin min v(kp) from=3n to=4n
meas tran isixteen avg i(Vsixteen) from=3n to=4n
let power_uw = isixteen*v(vdd_a)[0]*1e6
print power_uw
.endc
.end
