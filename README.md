# kuscal

kuscal is a 10-bit, 100 MS/s current-steering transmit DAC for SKY130. It steers 2 mA of
full scale into 50 ohm per side, returned to VDD, from a 1.62 V to 1.98 V supply over
-40 C to 85 C. A foreground self-calibration first trims the LSB bias so that the lower
segments plus the dummy unit equal the mean MSB cell, and then stores one CALDAC word for
each MSB code in a register file. The word is looked up on every cycle, so the MSB sources
can be drawn far smaller than intrinsic matching would need.

The technique follows the foreground MSB calibration through a CALDAC and a register file
of "A 1.5V 14b 100MS/s Self-Calibrated DAC" (Y. Cong, R. L. Geiger, ISSCC, paper 7.2).

## Block diagram

```
 code[9:0], load port --> kuscal_ctrl (SystemVerilog, 100 MHz)
                            | cell bits, word, TRIM[4:0], CAL SELA SELB PRE STB EN         ^ CMP
                            v                                                              |
 CLK --> clock buffer --> kuscal_latch (39) --> kuscal_array ---------+                   |
                                          +--> kuscal_caldac ---------+ AP, AN            |
                                          +--> controls               v                   |
             IREF --> kuscal_bias --> VBM, VBL            kuscal_route --> IOUTP, IOUTN   |
                                                               | CALBUS                   |
                                                               +--> kuscal_cmp -----------+
```

| block | file | contents |
|---|---|---|
| kuscal_array | spice/kuscal_array.spice, layout/kuscal_array.tcl | 15 MSB cells of 64 I_u on VBM, 7 ULSB cells of 8 I_u, LLSB cells of 1, 2 and 4 I_u and one dummy unit on VBL, each with an NMOS switch pair to AP and AN; the drawn core |
| kuscal_latch | spice/kuscal_latch.spice | latch open while its clock pin is high, cross-coupled keeper and skewed switch drivers |
| kuscal_caldac | spice/kuscal_caldac.spice | six binary cells from I_u/4 to 8 I_u of 2 x 8 um unit fingers (in series below I_u) and the I_u/16 rounding cell, on VBL |
| kuscal_bias | spice/kuscal_bias.spice | reference diode on IREF, a 250 uA MSB diode fed five times IREF through 4 um mirrors and decoupled, LVT PMOS feed of the LSB diode with five steered trim legs |
| kuscal_route | spice/kuscal_route.spice | PMOS output switches, and the calibration path from AP to CALBUS and from AN to VDD, switched make-before-break |
| kuscal_cmp | spice/kuscal_cmp.spice | two 65 pF MIM integrators, their switches, a preamp with its own bias that EN switches, StrongARM latch and SR latch |
| kuscal | spice/kuscal.spice | the top, which wires the blocks and the clock buffer |
| kuscal_ctrl | rtl/ | code register, decoders, register file, load and read-back port, calibration sequencer |

## Drawn core

The current-source array is drawn by layout/kuscal_array.tcl, a Magic script that
`make build` runs into build/layout/kuscal_array.gds. The 64 I_u of the lower segments
(2 x 8 um unit fingers) sit in 16 rows in the centre. Each MSB source is split into two
halves of two 8 um fingers, placed point-symmetrically above and below them, so every
MSB cell has its centroid at the centre of the core. A ring of dummy devices surrounds
the array, the 26 switch pairs sit in rows along the top and bottom edges beside the AP
and AN buses, and VBM and VBL run up the two centre columns.

Every bench of signoff/kuscal.toml simulates the drawn core as Magic extracts it, with
its parallel fingers joined into one device each and its shorted dummies dropped
(layout/extract.tcl and layout/reduce_extracted.py, which `make build` runs into
build/layout/kuscal_array.spice). The sign-off matches that netlist against the schematic
before it is simulated. Finger by finger, the extraction made a clock cycle of the whole
DAC 1.3 to 2.1 times dearer, and joined it costs about 6 % more than the schematic
(doc/design_notes.md, "Extracted core in the whole-DAC benches"). The other blocks are
simulated from their schematics with estimated wire loads.

![Core layout](doc/kuscal_array_layout.png)

signoff/core.toml holds the array alone: zero DRC errors in the kit's KLayout deck and
in Magic's full rules, an LVS match of its 78 devices and 57 ports, and the row
core_rout on the DC output resistance of one MSB cell through its switch, with its drain
moved from VDD - 0.19 V to VDD - 0.05 V (1.3 Mohm or more). The core is 56.4 x 96.8 um
(5,498 um^2) with 698 fF of extracted wiring capacitance (`signoff run
signoff/core.toml`). The picture is made by `make doc/kuscal_array_layout.png` from
layout/render_png.py.

## Results

The figures below come from the clean-clone CI run of commit b9e057b (`.ci/run` with an
empty HOME, which runs `signoff run` on signoff/core.toml and signoff/kuscal.toml). In
that run the array is simulated from its schematic with the wiring capacitance of its
extraction on the top level, and every other block from its schematic with estimated
wire loads, so the whole-DAC figures are from the schematic. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives
low). Samples 1 and 2 are the seeded mismatch draws.

That run ended SIGNOFF FAIL. At tt, sample 1, the DC run found L lower at trim code 16
than at 15, so the trim law was not monotonic there, and the dnl command stopped with an
error. The trim legs are now built of unit fingers (commit ce1b758,
doc/design_notes.md, "Trim law falling at its carry"), which an operating-point sweep of
the bias shows monotonic with steps of 0.36 to 0.37 % of L. The clean-clone CI run of
commit 2c451e6, which carries that fix, ended SIGNOFF OPEN (only the model and flow rows
open) in 3,623 s, with calibrated DNL of 0.148 and 0.170 LSB at tt, 0.199 and 0.246 LSB
at ss_cold and 0.239 and 0.106 LSB at ff_hot, trim errors of -0.42 to +0.17 step, word
errors of -0.89 to -0.03 step and cal_clip 0 in every run (schematic).

| row | limit | result | source |
|---|---|---|---|
| dnl_cal_typ, dnl_cal | calibrated MSB DNL <= 0.5 LSB | tt sample 2 0.241 LSB; ss_cold 0.222 and 0.250 LSB; ff_hot 0.226 and 0.160 LSB | schematic, dnl bench |
| dnl_raw | printed | tt sample 2 1.118 LSB; ss_cold 1.080 and 1.234 LSB; ff_hot 0.847 and 0.876 LSB | schematic, DC run of the dnl bench |
| model_gap | model against transistors <= 0.15 LSB | 0.006 to 0.008 LSB in the five runs | model and schematic, dnl bench |
| trim_error | -1.1 to +1.2 step | -0.51 to +0.21 step in the five runs | schematic, dnl bench |
| w1_error | -1.15 to +1.15 step | -0.73 to +0.37 step in the five runs | schematic, dnl bench |
| sfdr_typ, sfdr | >= 56 dBc at tt, >= 50 dBc everywhere | tt 67.4 dBc; ss_cold 68.4 dBc; ff_hot 68.6 dBc | schematic, tone bench |
| power | <= 9 mW at tt | 4.98 mW | schematic, tone bench |
| fs_current | 2 mA +- 5 % | tt 2.012 mA; ss_cold 1.937 mA; ff_hot 2.071 mA | schematic, dc bench |
| settling | <= 7 ns on the extracted core | 1.06 ns at ss_cold -40 C, 0.88 ns at 85 C; on the extracted core, outside CI, 1.82 and 0.86 ns | schematic, step bench; extracted core, `signoff sim` with the layout key (signoff/pending) |
| bias_vbm_en, bias_vbl_en | <= 50 uV | VBM 2.6 to 8.9 uV; VBL 2.2 to 10.9 uV | schematic, bias bench |
| hold_settled | <= 0.05 LSB | tt 0.0047 and 0.0045 LSB (the row ran at tt alone in that run; it now runs at every corner) | schematic, hold bench |
| cmp_offset, cmp_offset_low_supply | within +-2 mV at 3 sigma | 1.36 to 1.40 mV | schematic, cmp_offset bench, 20 samples |
| cmp_noise | <= 200 uV rms | 69 to 99 uV (an estimate from .noise) | schematic, cmp_noise bench |
| cmp_decisions, cmp_resolve, cmp_disabled_supply | 0, <= 4 ns, <= 2,000 nA | 0; 0.32 to 0.72 ns; 4 to 1,382 nA | schematic, cmp_decision bench |
| core_rout | >= 1.3 Mohm | tt 2.18, ss_cold 2.31, ff_hot 1.77 Mohm | extracted core, signoff/core.toml |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | logic bench (Icarus) |
| inl_yield, sfdr_41mhz, snr | model rows | not built | listed in signoff/pending |
| flow_routed, flow_setup, flow_hold, logic_power | flow rows | not built | listed in signoff/pending |

The transistors' trims were 15 and 10 at tt, 10 and 5 at ss_cold, and 18 and 14 at
ff_hot, with cal_clip 0 in every run, and the model's own search on the same DC currents
agreed within one code.

The logic synthesises to 986 sky130_fd_sc_hd cells (`make synth`, Yosys at the tt
Liberty), against a budget of 1,500.

## CI time

The CI run named above took 64 minutes (3,827 s) on the 8-core machine, and `signoff run
signoff/kuscal.toml` took 3,696 s of it. The aim of 30 minutes is missed. Each dnl run
is about 1,390 clock cycles of the whole DAC on transistors in one ngspice thread (1,010
for the calibration deck, 255 for the DC deck, 125 for the step deck), and the six of
them set the time. The times of each bench, from the run folders of that report:

| bench | runs | longest run | all runs together |
|---|---|---|---|
| dnl | 6 | 3,696 s (tt, sample 2: 2,542 s calibration, 630 s DC, 307 s steps) | 20,998 s |
| tone | 3 | 1,219 s | 3,502 s |
| step | 2 | 470 s | 934 s |
| hold | 2 | 400 s | 750 s |
| cmp_offset | 80 | 15 s | 849 s |
| bias | 3 | 175 s | 513 s |
| dc | 3 | 79 s | 214 s |
| cmp_decision | 3 | 44 s | 127 s |
| cmp_noise, logic | 3 and 1 | 4 s | 10 s |

signoff/core.toml took under a minute, and the planted fault's dc runs 63 s. With the
hold row at every corner, four more hold runs of about 7 minutes each join the benches
that share the two cores the dnl runs leave free.

## Rows of the project's own

Beside the specification's rows, the sign-off holds these, each at tt, ss_cold and
ff_hot unless the table says otherwise.

| row | bench | limit | reason |
|---|---|---|---|
| trim_error | dnl | -1.1 to +1.2 step, both samples | the transistors' stored trim against the ideal trim of the same DC currents, in the step measured beside it |
| w1_error | dnl | -1.15 to +1.15 step, both samples | the stored code-1 word against the ideal word of the same currents |
| bias_vbm_en, bias_vbl_en | bias | 50 uV or less | VBM and VBL at the edges of EN and CAL, as a calibration starts and ends |
| hold_settled | hold | 0.05 LSB or less, both samples | the output in the second cycle after an MSB transition against its value 20 cycles later |
| cmp_offset | cmp_offset | within +-2 mV at 3 sigma, 20 samples | the comparator's offset, which the trim's range budget allows |
| cmp_offset_low_supply | cmp_offset | the same, ff_hot at 1.62 V | the comparator's worst crossing |
| cmp_noise | cmp_noise | 200 uV rms or less | input noise, an estimate from .noise |
| cmp_decisions, cmp_resolve, cmp_disabled_supply | cmp_decision | 0 wrong, 4 ns, 2,000 nA | decisions at 0.2 uA and 1 uA, resolve time, leakage with EN low |
| core_rout | core (signoff/core.toml) | 1.3 Mohm or more | an MSB cell's output resistance, because the comparator sees the cells 0.1 to 0.19 V lower than conversion does |

doc/design_notes.md ("Trim and word tolerance") gives the reason for the trim and word
bounds.

## Linearity before and after calibration

The table gives the DNL of each MSB transition (codes 64j - 1 to 64j) at tt, sample 2,
from the dnl bench in the CI run of commit b9e057b: with every word at its centre (raw,
from the DC run's differential steps), with the transistors' trim and code-1 word and the
model's words 2 to 15 (calibrated, stepped on transistors), and the model's own figure
for the calibrated words. The figures are from the schematic. The stored trim was 10 and
the words were 32 33 33 35 33 34 31 31 31 27 27 27 24 26 27 22.

| transition j | raw DNL (LSB) | calibrated DNL (LSB) | model, calibrated (LSB) |
|---|---|---|---|
| 1 | -0.145 | +0.082 | +0.079 |
| 2 | +0.036 | +0.037 | +0.038 |
| 3 | -0.530 | -0.059 | -0.058 |
| 4 | +0.299 | -0.170 | -0.169 |
| 5 | -0.216 | +0.029 | +0.034 |
| 6 | +0.524 | -0.232 | -0.237 |
| 7 | -0.127 | -0.125 | -0.124 |
| 8 | +0.040 | +0.042 | +0.042 |
| 9 | +0.972 | -0.037 | -0.037 |
| 10 | -0.243 | -0.241 | -0.241 |
| 11 | -0.013 | -0.010 | -0.011 |
| 12 | +0.619 | -0.076 | -0.071 |
| 13 | -0.432 | +0.041 | +0.040 |
| 14 | -0.209 | +0.021 | +0.015 |
| 15 | +1.118 | -0.097 | -0.094 |

## Set-up

kuscal needs ngspice 45 with d_cosim and Icarus Verilog 13, Yosys, Magic, Python 3 with
numpy and pytest, and `signoff`, the project's sign-off command, all on PATH, with the SKY130
kit under `$PDK_ROOT`. On a fresh machine these two commands do all the set-up and
checking:

```
make typical      # builds the co-simulation images and the core, and runs the dnl bench at tt
.ci/run           # installs what the project uses, then runs make test
```

`make test` runs the measurement and model tests, the co-simulation smoke test and
`signoff run` on every configuration in signoff/. `make crossings` runs the shortest
benches at the corner crossings once, outside CI (doc/design_notes.md, "Corner
crossings"). Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. While rows or parts stand in signoff/pending the last line is
SIGNOFF OPEN, and CI prints that list.

## Interfaces

| port | direction | meaning |
|---|---|---|
| CLK | in | 100 MHz clock; every cell and control moves on its falling edge |
| IREF | in | 50 uA reference current into the chip |
| IOUTP, IOUTN | out | current outputs, 50 ohm to VDD each |
| code[9:0] | in | DAC code, two cycles of latency to the latches |
| cmd, cmd_code, cmd_start | in | 1 trims the LSB bias, 2 searches the word of one MSB code, 3 does both for every code |
| load_en, load_addr, load_data | in | writes word 1 to 15 (address 1 to 15) or the trim code (address 16) |
| rd_addr, rd_data | in, out | reads back the words and the trim code |
| busy, cal_clip | out | calibration running; a word or trim search ended at a range end |

## Calibration

A comparison integrates configuration X on one MIM integrator for 15 clock cycles,
configuration Y on the other for 15 cycles, strobes the comparator and decides in one more
cycle, 37 cycles in all.
Every search runs twice with the integrators swapped and stores floor((a + b + 1)/2), so
comparator offset and the order of the windows cancel. The trim search compares the mean
of the 15 MSB cells, one per cycle, with L, and takes 530 cycles. Each word search compares
MSB cell j and the CALDAC at the trial word with L and the CALDAC at w[j-1], and takes 444
cycles. A full calibration takes 7,190 cycles (71.9 us).

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the top |
| rtl/ | kuscal_ctrl and its submodules |
| benches/ | decks, command benches, the co-simulation wrapper and the logic testbench |
| model/ | the Python model of the searches and the DNL, INL and SFDR measurements |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | command files (cases/) and planted faults (faults/) |
| doc/ | design review table and design notes |
