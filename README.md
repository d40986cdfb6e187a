# rimless-cdr-rx

rimless-cdr-rx is the receive lane of an 8 Gb/s NRZ port for a network retimer, in ASAP7 FinFETs at 0.7 V, with no reference clock. A digitally controlled ring at 2 GHz recovers frequency and phase from the data by multiphase quantisation of the phase error, 16 StrongARM samplers take four samples of every bit, and the logic delivers 16-bit words at 500 MHz.

```
rxp/rxn -- pad -- rx_term -- rx_ctle --+--> sampler[15:0] --> deser --> samples[63:0] ---------+
                                       |        ^ clk[15:0]                                    |
                 rx_ring (8 stages) --> phase_buffer[15:0] --> taps 4, 12 --> word_divider --> wclk
                      ^ band[2:0] fine[6:0]                                                    |
                      +------------- codes, trims, enables <------------ rx_logic <------------+
```

## Results

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| channel loss at 4 GHz, pads excluded | 6.249 dB | 6.0 to 6.5 dB | channel ladder in ngspice | channel bench in the CI run below |
| channel pulse against the inverse FFT of S21 | 0.033% | at most 5% | channel ladder in ngspice | channel bench in the CI run below |
| PRBS7 bit errors at tt 25 C, pad to word | 0 in 127 bits | 0, at least 127 bits | schematic lane, picker RTL | lane bench at tt in the CI run below |
| energy per bit on vdd_a at tt | 0.2225 pJ/bit | at most 1.2 pJ/bit | schematic lane | lane bench at tt in the CI run below |
| codes found by the logic at tt | band 2, fine 47.625, trims within 3.1 mV on the model | | model with logic, blocks measured at tt | lane bench at tt in the CI run below |
| PRBS7 bit errors at the other corner ends | 0 in 127 bits at tt -40 C, tt 105 C, ss -40 C and ss 105 C; the ff runs at -40 C and 105 C stopped at 22.275 ns with a time step too small | 0, at least 127 bits | schematic lane, picker RTL | lane bench in the CI run below (row pending) |
| CTLE eye at ss 105 C | 334 mV, 0.97 UI | at least 60 mV, 0.5 UI | schematic, channel to CTLE | `python3 scripts/char_ctle.py --corner ss --temp 105 --bench eye` |
| ring range at tt 25 C | 1.67 to 2.48 GHz | 1.9 to 2.1 GHz covered | schematic ring with its loads | ring characterisation of the lane bench at tt in the CI run below |
| pad-to-word latency at tt | 38.7 UI | at most 64 UI | model with logic, measured from the transmitter | lane bench at tt (not yet the specification's row) |

"The CI run below" is a run of .ci/run on a clean clone of commit 82242e1 on 2026-12-20, with an empty HOME, on 8 cores: 187 tests passed and signoff ended SIGNOFF OPEN; it took 1 h 18 min and 34,773 s of CPU, of which the typical-corner lane transient alone took 3,314 s. The lane figures of the table rows without that name come from earlier runs of the same bench. The same lane bench runs at ss, ff and both temperature ends in every sign-off run; the ff runs stop at the edge after PRBS7's longest run (doc/failures.rst), so those rows stand in signoff/pending, and so does every other row of the limits file that is not listed above.

The eye at the CTLE output in the lane run at tt of the CI run is in doc/img/lane_eye_tt.png and the channel loss in doc/img/channel_loss.png. The datasheet (doc/datasheet.rst) gives the block figures, doc/design_review.rst the review findings and doc/failures.rst the design failures met.

Figures from the model are estimates on the model's own assumptions. A transistor run of a few hundred bits shows that the lane carries data, not that its error rate is low.

## Sign-off

The project is judged by `signoff`, a tool that it needs on the machine but does not contain. `signoff run signoff/rx.toml` runs every check of the configuration, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and fault that is not built or not met yet, with its reason. The limits in signoff/rx.limits.toml are an equal copy of the locked limits.

## Use

The tools are ngspice 45, Verilator 5, Icarus Verilog 12 or newer, Python 3.11, the ASAP7 kit under `$PDK_ROOT/asap7` and `signoff`. The Python packages are in requirements.txt and are installed by both commands below.

| command | what it does |
|---|---|
| `make lane` | the main job: characterises the blocks at the typical corner, trains the logic on the model and runs the transistor lane with PRBS7, printing `errors` and `bits` (about an hour of CPU) |
| `make check` | the tests and `signoff run signoff/rx.toml`, whole, then the pending list (the command that .ci/run calls) |
| `make lane-eye RUN=build/lane_tt LABEL="..."` | redraws the eye of a lane run, with a label that names the run |

`make lane CORNER=ss` runs another corner of the limits file.

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the ASAP7 kit |
| benches/ | ngspice decks and bench models (channel, deser, development benches) |
| rtl/ | the logic in SystemVerilog |
| model/ | the real-number model around the logic |
| tb/ | logic testbenches |
| scripts/ | block measurements, the lane bench and plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failures, registers and plots |
| tests/ | pytest tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
