rimless-cdr-rx datasheet
========================

rimless-cdr-rx is the receive lane of an 8 Gb/s NRZ port in ASAP7 at 0.7 V. It needs no reference clock. An eight-stage pseudo-differential ring at 2 GHz gives 16 phases 31.25 ps apart, 16 StrongARM samplers take four samples of every bit, and a deserialiser built from the project's own flip-flops hands 64 samples per 500 MHz word clock to the logic. The logic finds the data edges among the samples, picks the sample opposite the edge for each bit and steers the ring code with the quantised edge error.

Every figure below is from a schematic simulation in ngspice 45 on the kit's predictive models, or from the real-number model, as its row says. Nothing is extracted from a layout.

Lane ports
----------

=================  ======  ======  =====================================================
Port               Dir     Width   Meaning
=================  ======  ======  =====================================================
rxp, rxn           in      1       line pads, 150 fF of pad and ESD capacitance each
ctle_en            in      1       CTLE bias enable
samp_en            in      1       sampler clock enable
cal_short          in      1       shorts the CTLE inputs for offset calibration
ring_start         in      1       high with reset, holds ph7 and ph8 low so the ring starts
band               in      3       ring band, a higher band is faster
fine               in      7       ring fine code, a set bit adds capacitance
trim               in      16 x 6  per sampler, bit 5 the sign and bits 4 to 0 the magnitude
samples            out     64      sample i from phase i mod 16 in ring cycle i div 16
wclk               out     1       word clock, 500 MHz
vdd_a, vdd_d, vss  supply          analog and clock buffers, deserialiser and divider, ground
=================  ======  ======  =====================================================

The logic's ports and status registers are in registers.rst.

Blocks
------

================  ========  ===========================================================================
Block             Devices   Design
================  ========  ===========================================================================
rx_term           3         2 x 50 ohm to a centre tap at 0.75 vdd_a, held by a 1.2k/3.6k divider with 2 pF
rx_ctle           9         NMOS pair with split tails, 200 ohm parallel 500 fF degeneration, 200 ohm loads
ring_stage        40        main inverters with 300 ohm supply resistors, 4-fin keepers, three band bits
                            of pull-down and pull-up legs with their own resistors, 7-bit fine bank
rx_ring           22        eight ring_stages, band complements, 64-fin start pull-downs on ph7 and ph8
                            and the same device held off on the other 14 phases
phase_buffer      12        20 nm input inverter and 20 nm gate load, ungated tap, gated clock driver
sampler           19        StrongARM and NAND SR latch, input pair with its own threshold mismatch
trim_dac          16        sign switches and five capacitors on the StrongARM outputs, with a dummy bank
retime_flop       12        transmission-gate master-slave flip-flop, clocked keeper on the slave only
clock_gate        18        enable latch open while the clock is low, NAND and output inverter
deser             28        16 retime and 64 bank retime_flops, 4 clock_gates, retime clocks delayed by
                            four rvt inverters
word_divider      28        Johnson counter on phase 12, one-hot bank selects, word clock retimed on phase 4
================  ========  ===========================================================================

Devices counts the transistors written in the block itself. Every transistor is drawn at the kit's 20 nm gate, and every net inside a block, capacitor plates included, carries its wire estimate (tests/test_blocks_are_transistors.py).

The fine bank of each stage side is built from identical cells: 268 aF from the output to a plate, 650 aF from the plate to ground, the plate's 0.15 fF wire estimate, a one-fin rvt switch and a 500 kohm resistor that holds an open plate near ground. Bit k is 2^k cells, so the steps are binary at every corner, and an open plate swings only about 0.09 V around ground.

The word clock is retimed on phase 4, half a ring cycle from every bank load, so that the banks are stable around its rising edge. The 64-bit word register of the architecture is the first register of the logic, which samples the banks on that edge.

Block figures
-------------

Each block has its own bench, a plain ngspice deck under benches/ driven by a script under scripts/ (`make ring`, `make sampler`, `make eye`, `make deser`). Every figure is a schematic figure.

The figures are from the CI run of commit 0b564a2 (a clean clone, `bash .ci/run` with an empty HOME on 8 cores), with the corner where each is worst. Its verdict was SIGNOFF OPEN: every row was met but the five rows of the logic flow, which stand in signoff/pending. The figures are the same, row by row, as in the CI run of commit 26dc0d8, which ended SIGNOFF FAIL because its fault check failed (Design failures, Planted circuit slip not seen by the model bench), and as in the CI runs of commits a26f8a2 and 6ef60d5, since no circuit changed between those commits.

=======================================  ===================================  ===============================
Figure                                   Value                                Bench and corner
=======================================  ===================================  ===============================
CTLE eye, PRBS7 through the channel      334 mV, 0.964 UI (0.901 UI at        eye, ss 105 C, 127 bits
with all 16 samplers clocked             +-20 mV)
                                         398 mV, 0.957 UI (0.908 UI at        eye, ss -40 C, 127 bits
                                         +-20 mV)
ring range without a gap from 2 GHz      1.852 to 4.171 GHz (ff 105 C),       ring, every corner end
                                         0.902 to 2.138 GHz (ss 105 C)
largest fine step between 1.9 and        0.185% (ss -40 C), 0.154% at best    ring, every corner end
2.1 GHz                                  (ff 105 C)
smallest fine step there                 0.120% (ff 105 C)                    ring, every corner end
smallest band overlap                    31.0% (ff -40 C)                     ring, every corner end
phase spacing error at the sampler       0.27 ps (ss 105 C)                   ring, every corner end
clock pins
ring start from both latched states      starts at every corner end           ring, every corner end
ring power at 2 GHz                      0.62 to 0.73 mW                      ring, every corner end
sampler offset sigma, untrimmed          16.69 to 16.73 mV (64 offsets,       sampler, tt, ss, ff
                                         seeds 1 to 4)
worst residual offset after trim         7.17 mV (ss), 5.99 mV (tt),          sampler, tt, ss, ff
                                         3.64 mV (ff)
trim range from code 0, first seed       -85.8 to +81.8 mV (ff), -124.8 to    sampler, tt, ss, ff
                                         +120.9 mV (tt), -166.7 to +165.6 mV
                                         (ss)
deser at 2.0 GHz                         0 errors, 217.7 ps of setup and      deser, tt, ss, ff
                                         266.7 ps of hold at wclk at worst
deser at 2.75 GHz                        0 errors, 150.1 ps of setup and      deser_fast, every corner end
                                         198.2 ps of hold at wclk at worst
=======================================  ===================================  ===============================

The sampler bench measures the raw offsets of 16 samplers over four fixed seeds of delvtrand on the input pair, with 15 mV sigma across the pair. The trims are the ones that the logic's offset calibration finds on the model with the measured trim table, and the residual is then measured on transistors. The ring and pulse parameters of that model run are synthetic, because offset calibration runs with the CTLE inputs shorted and takes only the sampler table. The sampler outputs in that bench carry a 0.3 fF load in place of the retime flip-flop's input, to save time.

The sampler decides a 10 mV input within 49 to 57 ps at ss 105 C and 26 to 31 ps at ff -40 C at 2.1 GHz, and at 2.75 GHz its outputs and trim bank are precharged to the rail at the evaluation edge at both corners (sampler development bench, benches/sampler_dev.sp). Its kickback on a 10 mV input is under 0.2 mV.

Earlier block figures that no bench of this release repeats: termination 100.0 ohm, CTLE DC gain +0.5 dB and +4.6 dB at 4 GHz, CTLE power 1.35 mW, pulse peak 367 mV at the CTLE output (frontend development bench and pulse characterisation, tt 25 C).


Crossed corners
---------------

Each block bench was also run once outside CI at the crossings that the specification's ranges allow (`make crossed`): slow and cold (ss, -40 C, 0.665 V), fast and hot at the low supply (ff, 105 C, 0.665 V, passives 0.85), and passives against transistors (ss with res_scale and cap_scale 0.85 at 105 C, ff with 1.15 at -40 C). Slow and cold is the corner ss at -40 C of the locked rows.

The eye, sampler and deser figures of this table are from runs of `scripts/eye_bench.py`, `scripts/sampler_bench.py --seeds 1` and `scripts/deser_bench.py` with `--corner` set to each crossing, made on 2026-12-20 on the circuits of this release, with the decks as they were before they set minbreak. The ring figures are from `scripts/ring_bench.py` runs of the same day; slow and cold is the ring bench's ss -40 C run.

======================  ==============================================  ==============================================
Crossing                Ring (low, high, largest and smallest step,     Eye at the CTLE output (height, width, width
                        phase error, start)                             at +-20 mV)
======================  ==============================================  ==============================================
slow and cold           0.887, 2.171 GHz, 0.185%, 0.156%, 0.23 ps,      398 mV, 0.957 UI, 0.908 UI
                        starts
fast, hot, low supply   1.663, 3.766 GHz, 0.165%, 0.122%, 0.04 ps,      261 mV, 0.952 UI, 0.883 UI
                        starts
ss, fast passives       1.253, 2.860 GHz, 0.164%, 0.127%, 0.04 ps,      214 mV, 0.947 UI, 0.858 UI
                        starts
ff, slow passives       1.273, 3.088 GHz, 0.187%, 0.142%, 0.34 ps,      422 mV, 0.956 UI, 0.918 UI
                        starts
======================  ==============================================  ==============================================

======================  ==============================================  ==============================================
Crossing                Sampler, first seed (worst residual, trim       Deser at 2.0 and 2.75 GHz
                        range from code 0)
======================  ==============================================  ==============================================
slow and cold           4.71 mV, -143.0 to +144.5 mV                    0 errors at both rates
fast, hot, low supply   3.86 mV, -117.8 to +115.5 mV                    0 errors at both rates
ss, fast passives       3.29 mV, -120.5 to +120.9 mV                    0 errors at both rates
ff, slow passives       4.71 mV, -120.5 to +118.1 mV                    0 errors at both rates
======================  ==============================================  ==============================================

No block stopped working and no row of the specification was missed at a crossing. The eye at ss with fast passives is 0.858 UI wide at +-20 mV, just under the 0.86 UI that the timing budget of the architecture asks of the slow-corner eye; that target is not a limit of the specification, and the CTLE was left as it is.


Lane figures
------------

The lane bench (scripts/rxbench.py, `make lane`) measures the blocks at the corner, trains the logic on the real-number model and then runs the whole transistor lane in the plain deck benches/lane.sp, from the transmitter through the channel, pads, termination, CTLE, ring, phase buffers, samplers and deserialiser. The script writes only the files that the deck includes: the transmitter's PWL sources, the band and trim levels with the fine bank's sigma-delta sequence of the model's final average code, the sampler mismatch and the start state of the line. The lane starts from rest with the supplies up and ring_start high for 200 ps, because its operating point does not converge. The sample words are read at the rising edges of wclk and passed through the picker RTL in Icarus, which acquires the edge slot on a 1010 preamble. The run uses a 2 ps maximum step and 16 fixed threshold offsets of 15 mV sigma across each sampler pair (seed 1).

The figures are from the CI run of commit 0b564a2 and are the same, row by row, as in the CI run of commit 26dc0d8. Every figure is schematic, and the codes come from the model with the logic. The row with every wire load doubled is from the CI run of commit 26dc0d8, in which that lane stopped in the comparison with the model after its transient (Design failures, Lane). Its figures were recomputed by hand from that run's saved sample words and supply charge with the bench's own functions.

====================  ======================  ============================================
Corner                Codes on the model      PRBS7 errors, energy on vdd_a
====================  ======================  ============================================
tt 25 C               band 3, fine 56.5625    0 in 127 bits, 0.2781 pJ/bit
tt -40 C              band 3, fine 63.1250    0 in 127 bits, 0.2802 pJ/bit
tt 105 C              band 3, fine 63.4375    0 in 127 bits, 0.2815 pJ/bit
ss -40 C              band 7, fine 47.8750    0 in 127 bits, 0.2190 pJ/bit
ss 105 C              band 7, fine 40.5625    0 in 127 bits, 0.2187 pJ/bit
ff -40 C              band 0, fine 63.4375    0 in 127 bits, 0.3618 pJ/bit
ff 105 C              band 0, fine 70.1250    0 in 127 bits, 0.3631 pJ/bit
ss 105 C, wires x2    band 7, fine 25.1875    0 in 127 bits, 0.2245 pJ/bit
====================  ======================  ============================================

A run of 127 bits shows that the lane carries data at that corner, not that its error rate is low. The energy is the charge drawn from vdd_a over the 127 compared bits, so it covers the analog blocks and the clock buffers and leaves out the deserialiser and divider on vdd_d. The lane bench also prints the energy per bit drawn from vdd_d over the same bits (energy_vddd_pj), which has no limit. No CI run has printed it yet.

Logic and model
---------------

rx_logic (rtl/) trains the lane from reset with no reference clock. After a 16-word power-up wait it calibrates the sampler offsets with the CTLE inputs shorted, searches the band and the fine code on the far end's 1010 preamble, calibrates the loop gain from the edge counts at fine 64 and fine 0, measures the matching codes of two neighbouring bands each way, acquires the edge slot and tracks. data_valid rises only after the 16-bit delimiter is found at one of the 16 bit offsets. Every step has a time-out in words and the fail cause tells a time-out, a trim at the end of its range, no band, R_max <= R_mid and no signal apart. Half rate (4 Gb/s) keeps the ring at 2 GHz with eight samples a bit. In idle the CTLE and the sampler clocks are off and the ring holds its code. At wake the logic ignores the measured settling time, re-trims the frequency on a 24-word preamble from transition-to-transition phase steps, moves the band if the new code leaves the bank, acquires the edge slot again and finds the delimiter. registers.rst gives the register map, the training order and the loop.

The model bench (scripts/rxbench.py model, `make model`) measures the blocks at the corner and runs rx_logic inside the real-number model (model/rx_model.sv) in Verilator. The ring table covers every band and fine code: every band is run at fine 0 and 127, and at the band nearest 2 GHz codes 1, 3, 7, 15, 31, 63 and 64 give each bit's capacitance and the bank's curvature. The ring's drift is measured at the corner's temperature and 20 C away, and the CTLE's settling after ctle_en rises in benches/settle.sp. The reader of these parameters refuses any that is missing. The far end sends a fixed cold preamble of 6,656 words, the delimiter and PRBS7 or PRBS31, with a ppm offset and seeded edge jitter, and the ring carries seeded period jitter. The runs are a cold lock, 10^6 bits at +300 ppm (PRBS7) and at -300 ppm (PRBS31) with 2 ps rms data jitter and 1 ps rms ring jitter, 10^5 bits at half rate, and 16 wake cases (both rates, 20 C of drift either way in idle, four starting phases of the far end). The wake time runs from the idle release to the word clock after which no bit is wrong. The offset and jitter figures are measured from the generated edges and periods.

The figures below are from the model bench in the CI run of commit 0b564a2 and are the same, row by row, as in the CI run of commit 26dc0d8 (runs by hand of the same code gave the same figures, but 39.30 UI of latency at ff). The error counts are estimates from the model with the jitter stated above, and about 10^6 bits prove no error rate below about 10^-6.

==========================================  ====================  ====================  ====================  ===============
Figure (model with logic)                   tt 25 C               ss 105 C              ff -40 C              Limit
==========================================  ====================  ====================  ====================  ===============
pad-to-word latency, worst bit              39.39 UI              39.35 UI              39.30 UI              64 UI (48)
wake to error-free data, worst of 16        61.05 ns              61.14 ns              61.19 ns              100 ns
bit errors at +300 and -300 ppm             0 in 1,020,784        0 in 1,026,928        0 in 1,013,872        0 in 10^6
offset and data jitter measured             300.51 ppm, 2.018 ps  300.50 ppm, 2.018 ps  300.49 ppm, 2.019 ps  300 ppm, 2 ps
ring period jitter measured                 1.010 ps              1.010 ps              1.010 ps              1 ps
bit errors at half rate                     0 in 110,384          0 in 113,456          0 in 107,024          0 in 10^5
cold lock: band, average code, words        3, 56.56, 4,588       7, 40.56, 2,860       0, 63.44, 2,704
block runs, model runs (CPU s)              440, 49               453, 55               395, 55               300, 300
==========================================  ====================  ====================  ====================  ===============

The logic bench (scripts/logic_bench.py, `make logic`) runs 21 self-checking cases of rx_logic in the model with the block parameters measured at tt 25 C (model/params/tt_blocks.json): cold lock at both rates, PRBS31 checked by the logic's own checker, an offset calibration that cannot succeed, a dead far end, each of the seven time-outs, a target in the middle of a band overlap, locks at both ends of the bank, wake at +2% and -2% ring error from four starting phases at both rates, a wake whose re-trim moves the band, a wake with the measured settling, tracking over -40 to 105 C at the measured drift and at 2% per 20 C (two band moves), and a reset in the middle of training. The CI run of commit 0b564a2 gave 0 failures in 21 cases, as did that of commit 26dc0d8 (38 CPU s). The reset test (scripts/reset_bench.py, `make reset`) drives rst_n high to low at a set time, once with wclk running and once with it stopped, at start-up and again during training, and checks all 144 output bits of rx_logic for unknown values from the falling edge on: 0 unknown bits in both CI runs (5 CPU s in that of commit 26dc0d8).

model/budget.py (`make budget`) computes the architecture's budgets from a bench's blocks.json. It iterates the tracking law word by word at the latency as built, 3.3 words (53 UI from the start of the judged word to the first sample at the new code), with both jitters and 300 ppm over 10^5 words. On the blocks of the runs above:

==========================================  ====================  ====================  ====================
Budget (model/budget.py)                    tt 25 C               ss 105 C              ff -40 C
==========================================  ====================  ====================  ====================
loop wander, rms and peak                   11.2 ps, 44.7 ps      11.4 ps, 39.5 ps      10.8 ps, 37.1 ps
band-move phase hit                         0.07 ps               0.71 ps               1.53 ps
timing sum at Q 5.6                         56.0 ps               51.6 ps               49.9 ps
eye width at +-20 mV from the pulse         113.0 ps              111.8 ps              112.8 ps
timing margin (half eye less the sum)       0.5 ps                4.3 ps                6.5 ps
voltage margin                              163.5 mV              155.7 mV              154.5 mV
ring drift over 20 C                        0.06%                 0.33%                 0.37%
==========================================  ====================  ====================  ====================

The timing margin is thin at every corner: the wander peak over 10^5 words is above the 34 ps that the architecture first interpolated. budget.py puts the peak at alpha 1/64 near 36 ps, but in a model bench run at tt by hand with alpha 1/64 the worst wake took 88.9 ns against 61 ns, so alpha stays at 1/32.

The lane bench compares the model with the transistors at every corner end. The eye width is taken at the CTLE output over the 127 compared bits, from the lane's own waveform and from the model's pulse response with the same bits. The sampling margin is the smallest differential CTLE output at the instants the picked samples were taken, read at the vdd/2 crossings of the lane's 16 sampler clocks, and on the model from its own ring and picker started at the lane ring's first whole cycle. The CI run of commit 0b564a2 gave the figures below, the same as that of commit 26dc0d8:

================  ==========================  ==========================  ==============
Corner            Eye width, model against    Sampling margin,            Limit
                  transistors                 transistors and model
================  ==========================  ==========================  ==============
tt 25 C           0.85%                       161.9, 162.6 mV (0.41%)     20%
tt -40 C          0.60%                       183.8, 182.0 mV (0.98%)     20%
tt 105 C          1.22%                       142.1, 146.1 mV (2.82%)     20%
ss -40 C          0.13%                       180.7, 183.9 mV (1.74%)     20%
ss 105 C          0.61%                       144.1, 147.2 mV (2.11%)     20%
ff -40 C          0.61%                       157.4, 155.0 mV (1.55%)     20%
ff 105 C          0.69%                       125.5, 124.5 mV (0.76%)     20%
================  ==========================  ==========================  ==============

The margin is sensitive to the trained code: runs by hand at ss 105 C on the logic of commit ce7f20d (band 7, fine 40.625) gave 66.4 mV on transistors against 76.1 mV on the model (14.7%). With every wire load doubled (ss 105 C, recomputed by hand from the saved waveforms of the CI run of commit 26dc0d8) the eye widths agree within 0.63%, but the margins are 101.0 mV on transistors against 158.2 mV on the model (57%); that case is not a row of the specification, and the model does not yet carry the later sampling that slow clock edges give.

CPU time
--------

Every bench prints the CPU time of its ngspice runs, taken from the kernel's accounting of each simulator process. The figures below are from the CI run of commit 26dc0d8, which ran every bench of the configuration although it ended SIGNOFF FAIL on its fault check. They were taken on 8 cores with every bench running side by side, so they include the slowdown of a loaded machine. The totals of the CI run of commit 0b564a2 follow the table.

============================  =============================================================  ============
Bench and corner              Block runs before the lane or the model runs (CPU s)           CPU s
============================  =============================================================  ============
lane, tt 25 C                 ring 247, pulse 16, sampler 130, settle 21                     931
lane, tt -40 C                ring 235, pulse 16, sampler 120, settle 22                     976
lane, tt 105 C                ring 233, pulse 17, sampler 113, settle 23                     906
lane, ss -40 C                ring 258, pulse 21, sampler 120, settle 26                     932
lane, ss 105 C                ring 297, pulse 16, sampler 139, settle 21                     860
lane, ff -40 C                ring 254, pulse 16, sampler 148, settle 20                     935
lane, ff 105 C                ring 253, pulse 15, sampler 148, settle 21                     897
lane, ss 105 C, wires x2      ring 256, pulse 18, sampler 125, settle 21                     stopped
model, tt                     ring 268, pulse 13, sampler 141, settle 18                     49
model, ss                     ring 281, pulse 15, sampler 133, settle 23                     55
model, ff                     ring 236, pulse 15, sampler 128, settle 16                     55
ring, ff -40                                                                                 635
ring, ff 105                                                                                 571
ring, ss -40                                                                                 697
ring, ss 105                                                                                 685
ring, tt -40                                                                                 929
ring, tt 105                                                                                 929
sampler, ff                                                                                  463
sampler, ss                                                                                  406
sampler, tt                                                                                  409
eye, ss -40                                                                                  176
eye, ss 105                                                                                  163
deser, ff                                                                                    61
deser, ss                                                                                    63
deser, tt                                                                                    59
deser_fast, ff -40                                                                           58
deser_fast, ff 105                                                                           50
deser_fast, ss -40                                                                           51
deser_fast, ss 105                                                                           52
deser_fast, tt -40                                                                           57
deser_fast, tt 105                                                                           61
logic                                                                                        38
reset                                                                                        5
============================  =============================================================  ============

The last column gives the lane transient alone, the model runs of the model bench with their Verilator build, and the whole run of the other benches. The lane with every wire load doubled stopped after its transient in that run, so its transient time was not printed. The budgets of the architecture are met by the lane transient (at most 1,500 CPU s, 860 to 976 s here), by the model runs (at most 300 CPU s, 49 to 55 s) and by pytest (132 s of 5 minutes). They are missed by the block runs that the lane and model benches repeat at every corner (at most 300 CPU s; 395 to 470 s here), by the ring bench (571 to 929 s for each corner end, whose sweep of every code between 1.9 and 2.1 GHz takes about three quarters) and by the sampler bench (406 to 463 s for four seeds). The block runs now measure every band at fine 0 and 127 and seven codes at one band, where they measured three codes at every band, and add the ring at 20 C away and the CTLE settling; by hand on a quiet machine they took 292 CPU s at tt and 332 s at ss. Nothing was shortened to meet a budget: the lane keeps its 127 compared bits, the ring bench every code between 1.9 and 2.1 GHz, and the sampler bench its four seeds.

The whole CI run of commit 0b564a2 took 58 min 22 s of wall time and 22,615 CPU s of user time on 8 cores (54 min 32 s and 21,383 CPU s for commit 26dc0d8). That is within the architecture's budget of 60 minutes, but the specification aims at 30 minutes, and CI misses that aim by nearly a factor of two. Thirty minutes on 8 cores allow at most 14,400 CPU s with every core busy, about 8,200 s less than the last run used. The lane is the largest part. Each corner's lane waits for its own block runs and its training on the model before its transient, so at the architecture's budgets (300 CPU s of block runs, 300 s on the model and 1,500 s of transient) the eight corner lanes alone take about 16,800 CPU s, 35 minutes of 8 cores, before the flow and the other benches, and those budgets cannot meet the aim. Reaching 30 minutes needs the block runs of each lane cut to what its training uses, because benches share no results, and the ring and sampler benches brought within their own budgets. The specification's aim is recorded here as missed.
