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
| kuscal_array | spice/kuscal_array.spice, layout/kuscal_array.tcl | 15 MSB cells of 64 I_u on VBM, 7 ULSB cells of 8 I_u, LLSB cells of 1, 2 and 4 I_u and one dummy unit on VBL, each with an LVT cascode on VBC and an NMOS switch pair to AP and AN (LVT for the MSB cells); the drawn core |
| kuscal_latch | spice/kuscal_latch.spice | latch open while its clock pin is high, cross-coupled keeper and skewed switch drivers |
| kuscal_caldac | spice/kuscal_caldac.spice | six binary cells from I_u/4 to 8 I_u of 2 x 8 um unit fingers (in series below I_u) and the I_u/16 rounding cell, on VBL, cascoded on VBC like the array |
| kuscal_bias | spice/kuscal_bias.spice | reference diode on IREF, one sink into a cascoded LVT PMOS bank that feeds the 250 uA MSB diode (VBM, decoupled) and the LSB diode (VBL) with its fixed leg and five steered trim legs; both diodes cascoded like their cells; VBC from a diode near its zero-temperature-coefficient point |
| kuscal_route | spice/kuscal_route.spice | PMOS output switches, and the calibration path from AP to CALBUS and from AN to VDD, switched make-before-break |
| kuscal_cmp | spice/kuscal_cmp.spice | two 65 pF MIM integrators, their switches, a preamp with its own bias that EN switches, StrongARM latch and SR latch |
| kuscal | spice/kuscal.spice | the top, which wires the blocks and the clock buffer |
| kuscal_ctrl | rtl/ | code register, decoders, register file, load and read-back port, calibration sequencer |

## Drawn core

The current-source array is drawn by layout/kuscal_array.tcl, a Magic script that
`make build` runs into build/layout/kuscal_array.gds. The 64 I_u of the lower segments
(2 x 8 um unit fingers) sit in 16 rows in the centre. Each MSB source is split into two
halves of two 8 um fingers, placed point-symmetrically above and below them, so every
MSB cell has its centroid at the centre of the core. Each MSB half's cascode sits in a
row of its own directly on the inner side of its source half, and each lower cell's
cascode is in series with its unit finger on the same diffusion. A ring of dummy
devices surrounds the array, the 26 switch pairs sit in rows along the top and bottom
edges beside the AP and AN buses, and VBM, VBC and VBL run up the three centre columns.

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
in Magic's full rules, an LVS match of its 104 devices and 58 ports, and the row
core_rout on the DC output resistance of one MSB cell through its switch, with its drain
moved from VDD - 0.19 V to VDD - 0.05 V (1.3 Mohm or more). The core is 57.6 x 109.2 um
(6,333 um^2 in the sign-off's area figure, which counts the implant just outside the
ring) with 1,307 fF of extracted wiring capacitance (`signoff run signoff/core.toml`). The picture is made by `make doc/kuscal_array_layout.png` from
layout/render_png.py.

## Results

The figures below come from the clean-clone CI run of commit 825f416 (`.ci/run` with an
empty HOME, which runs `signoff run` on signoff/core.toml and signoff/kuscal.toml), unless
a row says otherwise. In that run the current-source array is its extracted layout
(fingers joined, see Drawn core) in every bench, and every other block is its schematic
with estimated wire loads. The sign-off labels such figures "schematic", because not
every block is drawn. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Samples 1 and 2 are the
seeded mismatch draws.

That run did not pass. The model bench ran into its 30-minute limit at every corner,
because its 24-copy mismatch deck of the cascoded bias took 29 minutes of a loaded core
at tt, so inl_yield, sfdr_41mhz and snr gave no figure and the run ended SIGNOFF FAIL.
The limit is now 75 minutes and that deck solves with KLU, which took 40 % off it; the
model figures below come from `signoff sim signoff/kuscal.toml model` runs outside CI
where the table says so. The clean-clone CI runs of commits 4ad0601, a624407 and bbaaca4
(see CI time) passed every row but dnl_drift and gave the same figures, the model's
included (inl_yield 100.0 % at every corner, msb_area_ratio 17.84, 24.38 and 14.71),
but for the step and hold rows, whose words bbaaca4 changed.

| row | limit | result | source |
|---|---|---|---|
| dnl_cal_typ, dnl_cal | calibrated MSB DNL <= 0.5 LSB | tt 0.187 and 0.242 LSB; ss_cold 0.198 and 0.163 LSB; ff_hot 0.168 and 0.205 LSB | extracted core, dnl bench |
| dnl_raw | printed | tt 0.958 and 0.636 LSB; ss_cold 1.576 and 1.184 LSB; ff_hot 0.708 and 0.743 LSB (CI run of 3a97b23) | extracted core, operating points of the dnl bench at the reset trim 16 and every word at 32 |
| dnl_trimmed_lsb (printed, no row) | none | tt 0.838 and 0.651 LSB; ss_cold 0.774 and 0.634 LSB; ff_hot 0.708 and 0.558 LSB (the same in the CI run of 3a97b23) | extracted core, operating points of the dnl bench at the stored trim and every word at 32 |
| model_gap | model against transistors <= 0.15 LSB | 0.0015 to 0.0022 LSB | model and extracted core, dnl bench |
| dnl_drift | <= 0.15 LSB | tt 0.163 and 0.119 LSB; ss_cold 0.261 and 0.203 LSB; ff_hot 0.233 and 0.174 LSB (CI runs of a624407 and bbaaca4) | extracted core, drift bench; missed after three attempts, in signoff/pending |
| sfdr_typ, sfdr | >= 56 dBc at tt, >= 50 dBc everywhere | tt 67.6 dBc; ss_cold 66.7 dBc; ff_hot 65.0 dBc | extracted core, tone bench |
| settling | <= 7 ns at ss_cold, 1.62 V, both temperature ends | 1.18 ns at -40 C, 1.20 ns at 85 C, with the whole CALDAC switching (CI run of bbaaca4; 1.13 and 1.15 ns on the reset words) | extracted core, step bench |
| fs_current | 2 mA +- 5 % | tt 2.002 mA; ss_cold 1.955 mA; ff_hot 2.037 mA | extracted core, dc bench |
| power | <= 9 mW at tt | 4.58 mW | extracted core, tone bench |
| caldac_step | 0.2 to 0.3 LSB | 0.241 to 0.256 LSB | extracted core, caldac bench |
| caldac_carry | within 0.5 step | +0.12 to +0.48 step | extracted core, caldac bench |
| trim_error | -1.1 to +1.2 step | -0.11 to +0.72 step | extracted core, dnl bench, command 3 |
| w1_error | -1.15 to +1.15 step | -0.50 to +0.49 step | extracted core, dnl bench, command 3 |
| bias_vbm_en, bias_vbl_en | <= 50 uV | VBM 0.5 to 2.8 uV; VBL 2.4 to 8.7 uV | extracted core, bias bench |
| hold_settled | <= 0.05 LSB | 0.0024 to 0.0047 LSB, with the whole CALDAC switching at every transition (CI run of bbaaca4; 0.0022 to 0.0040 LSB on the reset words) | extracted core, hold bench |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | logic bench (Icarus) |
| flow_routed, flow_setup, flow_hold | no violation, no negative slack | 0 violations; setup +0.365 ns (slow), +3.08 ns (fast); hold +0.445 ns (slow), +0.240 ns (fast) | flow bench, routed kuscal_ctrl |
| logic_power | reported | 1.72 mW converting the 10.16 MHz tone, 1.49 mW through command 3, at 100 MHz | flow bench, typical Liberty, activity simulated on the routed netlist |
| cmp_decisions, cmp_resolve, cmp_disabled_supply | 0, <= 4 ns, <= 2,000 nA | 0; 0.32 to 0.41 ns; up to 1,382 nA | schematic, cmp_decision bench |
| cmp_offset, cmp_offset_low_supply | within +-2 mV at 3 sigma | 1.39 mV at ff_hot, 1.40 mV at ff_hot and 1.62 V | schematic, cmp_offset bench, 20 samples |
| cmp_noise | <= 200 uV rms | 69 to 99 uV (an estimate from .noise) | schematic, cmp_noise bench |
| core_rout | >= 1.3 Mohm | tt 86.3, ss_cold 82.5, ff_hot 78.1 Mohm | extracted core, signoff/core.toml |
| inl_yield | >= 95 % of 500 dies with calibrated INL <= 0.6 LSB | tt 100.0 %; ss_cold 100.0 %; ff_hot 100.0 % | model, `signoff sim` runs of commit 825f416's circuit outside CI (ff_hot with KLU, at commit c5ac700) |
| sfdr_41mhz (stretch) | >= 62 dBc | tt 65.5 dBc; ss_cold 65.8 dBc; ff_hot 68.4 dBc, reached by 95 % of the 500 dies (medians 68.8, 68.7 and 68.9 dBc) | the same model runs |
| snr (stretch) | >= 58 dB | tt 60.44 dB; ss_cold 60.43 dB; ff_hot 60.43 dB, reached by 95 % of the dies | the same model runs, with an output noise estimate from .noise (289, 273 and 304 nA rms, 10 kHz to 50 MHz) |

The transistors' trims were 18 and 17 at tt, 20 and 19 at ss_cold and 16 and 15 at
ff_hot, each stored by command 3 and read back while the code-2 search ran, with
cal_clip 0 in every run. The integrator drop of one window read 0.993 to 0.998 of
15 cycles x I / C in all six dnl runs. The model's words 2 to 15 came from the cells with
IOUTP held 0.17 V below VDD, which differ from the conversion cells by less than 0.01 %,
and from a comparator offset drawn from each sample's seed.

The model runs gave sigma(I)/I of 0.70 % (tt) and 0.81 % (ss_cold) for an MSB cell, no
clipped word or trim in 500 dies, and a 95th percentile of calibrated INL of 0.41 and
0.44 LSB. A design without trim and CALDAC would need 0.16 % for the same INL and DNL
yield, so the calibration saves 15 to 24 times the MSB sources' gate area
(msb_area_ratio 17.8 at tt, 24.4 at ss_cold and 14.7 at ff_hot). The ff_hot model run took
428 s for its 24-copy deck with KLU on an idle machine, against 1,715 s at tt without it
on a loaded one.

## CI time

The clean-clone CI run of commit bbaaca4 (`.ci/run` with an empty HOME, nothing else
running on the 8-core machine) took 2,350 s (39 minutes) and ended SIGNOFF OPEN, with
dnl_drift as its only missed row, all three planted faults caught (258 s) and
signoff/core.toml passing. The spec rows took 2,056 s. Its figures are those of the
Results table to the printed digits. The run of a624407, before the step and hold
benches loaded their words and with up to three other simulations beside it, took
2,299 s, and the run of cd775c7, whose changes after bbaaca4 are to the docs and to
signoff/pending alone, took 2,709 s (45 minutes; spec rows 2,362 s, faults 304 s) with
the same figures. All three are within the budget of 75 minutes and over the aim of 30
minutes (signoff/pending).

The same work has taken far longer on another machine of the same size: the clean-clone
CI run of commit 4ad0601, whose benches and circuit are those of a624407, took 7,685 s
(128 minutes, with up to three other simulations beside it in its first 25 minutes),
with 55,600 core seconds in its run folders against 15,530 in the run of a624407. There
each dnl calibration transient took 4,369 to 4,960 s, in the run of a624407 983 to
1,060 s, with every core busy in both. The time of a landing therefore depends on the
machine by a factor of about 3.6, and a machine as slow as that one would take the run
past its 120-minute limit. The clean-clone CI run of commit 3a97b23, which adds 35
operating points at the reset trim to each dnl run, took 6,258 s (104 minutes; spec rows
5,720 s, faults 443 s) with nothing else running on another 8-core machine, on which
each dnl calibration transient took 3,526 to 3,774 s and each new operating-point run
35 to 165 s. That run is over the budget of 75 minutes and inside the limit of 120. The six dnl runs are the longest chain: each runs
command 3 as about 1,045 clock cycles of the whole DAC on transistors in one ngspice
thread, then operating points and 125 stepped cycles. The times of each bench in the run of bbaaca4, from the
run folders of that report (first file written to last), 15,684 core seconds in all:

| bench | runs | longest run | all runs together |
|---|---|---|---|
| dnl | 6 | 1,395 s (ss_cold_sample_2) | 7,575 s |
| drift | 6 | 552 s (ss_cold_sample_1) | 2,634 s |
| model | 3 | 437 s (ss_cold) | 1,270 s |
| tone | 3 | 450 s (ss_cold) | 1,237 s |
| hold | 6 | 202 s (ss_cold_sample_2) | 1,097 s |
| caldac | 6 | 134 s (ss_cold_sample_2) | 484 s |
| step | 2 | 226 s (ss_cold_temp_-40) | 437 s |
| cmp_offset | 80 | 7 s (ff_hot_vdd_1.62_sample_20) | 391 s |
| bias | 3 | 78 s (ff_hot) | 218 s |
| flow | 1 | 209 s (tt) | 209 s |
| dc | 3 | 30 s (ss_cold) | 84 s |
| cmp_decision | 3 | 14 s (ss_cold) | 43 s |
| cmp_noise | 3 | 1 s (ff_hot) | 3 s |
| logic | 1 | 2 s (tt) | 2 s |

## Rows of the project's own

Beside the specification's rows, the sign-off holds these, each at tt, ss_cold and
ff_hot unless the table says otherwise.

| row | bench | limit | reason |
|---|---|---|---|
| trim_error | dnl | -1.1 to +1.2 step, both samples | the transistors' stored trim against the ideal trim of the same DC currents, in the step measured beside it |
| w1_error | dnl | -1.15 to +1.15 step, both samples | the stored code-1 word against the ideal word of the same currents |
| bias_vbm_en, bias_vbl_en | bias | 50 uV or less | VBM and VBL at the edges of EN and CAL, as a calibration starts and ends |
| hold_settled | hold | 0.05 LSB or less, both samples | the output in the second cycle after an MSB transition against its value 20 cycles later, with words alternating 0 and 63 so that the whole CALDAC switches |
| cmp_offset | cmp_offset | within +-2 mV at 3 sigma, 20 samples | the comparator's offset, which the trim's range budget allows |
| cmp_offset_low_supply | cmp_offset | the same, ff_hot at 1.62 V | the comparator's worst crossing |
| cmp_noise | cmp_noise | 200 uV rms or less | input noise, an estimate from .noise |
| cmp_decisions, cmp_resolve, cmp_disabled_supply | cmp_decision | 0 wrong, 4 ns, 2,000 nA | decisions at 0.2 uA and 1 uA, resolve time, leakage with EN low |
| core_rout | core (signoff/core.toml) | 1.3 Mohm or more | an MSB cell's output resistance, because the comparator sees the cells 0.1 to 0.19 V lower than conversion does |
| dnl_drift | drift | 0.15 LSB or less, both samples | the largest change of an MSB transition when words stored at the corner's own supply and temperature are used at 1.62 and 1.98 V, -40 and 85 C |
| caldac_step | caldac | 0.2 to 0.3 LSB, both samples | the CALDAC's mean step over words 0 to 63 |
| caldac_carry | caldac | within 0.5 step, both samples | the CALDAC's step from word 31 to 32 against its mean step |

doc/design_notes.md ("Trim and word tolerance") gives the reason for the trim and word
bounds.

## Linearity before and after calibration

The table gives the DNL of each MSB transition (codes 64j - 1 to 64j) at tt, sample 2,
from the dnl bench in the CI run of commit 3a97b23, on the extracted core. The first
column is before calibration, at the reset trim 16 with every word at 32, and the second
at the stored trim with every word at 32, both from operating points. The third has the
transistors' trim and code-1 word and the model's words 2 to 15 (calibrated, stepped on
transistors), and the last is the model's own figure for the calibrated words. Command 3
stored trim 17 and w[1] = 33, and the words were 32 33 31 33 32 31 30 32 34 35 37 35 35
35 37 36. The CI run of commit 825f416 gave the same last three columns. doc/datasheet.md
plots the first and third columns for every corner and sample of the run of 3a97b23, and
the INL of the model's 500 dies of the CI run of commit ad09a85.

| transition j | before calibration (LSB) | stored trim, every word at 32 (LSB) | calibrated DNL (LSB) | model, calibrated (LSB) |
|---|---|---|---|---|
| 1 | +0.068 | -0.167 | +0.060 | +0.062 |
| 2 | +0.527 | +0.292 | -0.242 | -0.241 |
| 3 | -0.389 | -0.624 | -0.094 | -0.093 |
| 4 | +0.520 | +0.285 | +0.054 | +0.054 |
| 5 | +0.590 | +0.354 | +0.051 | +0.051 |
| 6 | +0.286 | +0.051 | -0.180 | -0.180 |
| 7 | -0.363 | -0.598 | -0.066 | -0.067 |
| 8 | -0.146 | -0.381 | +0.092 | +0.091 |
| 9 | -0.147 | -0.382 | -0.153 | -0.153 |
| 10 | -0.282 | -0.517 | +0.001 | +0.001 |
| 11 | +0.636 | +0.401 | -0.120 | -0.120 |
| 12 | +0.335 | +0.099 | +0.099 | +0.098 |
| 13 | +0.192 | -0.044 | -0.044 | -0.045 |
| 14 | -0.415 | -0.651 | -0.133 | -0.132 |
| 15 | +0.385 | +0.150 | -0.081 | -0.081 |

## Set-up

kuscal needs ngspice 45 with d_cosim and Icarus Verilog 13, Yosys, Magic, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`,
the project's sign-off command, all on PATH, with the SKY130 kit under `$PDK_ROOT`. On a fresh machine these two commands do all the set-up and
checking:

```
make typical      # builds the co-simulation images and the core, and runs the dnl bench at tt
.ci/run           # installs what the project uses, then runs make test
```

`make test` runs the measurement and model tests, the co-simulation smoke test and
`signoff run` on every configuration in signoff/. `make flow` runs the logic's flow by
hand, and `make plots RUN=FOLDER LABEL="..."` draws the datasheet's plots from a sign-off
run folder (doc/plots.py, with numpy and matplotlib). `make crossings` runs the shortest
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
| code[9:0] | in | DAC code, sampled on a rising edge and at the outputs from the falling edge after the next rising edge |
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
cycles. Command 3 holds the stored trim for 16 cycles before the first word search, as
after every trial trim, and a full calibration takes 7,206 cycles (72.06 us).

## Model bench

The model bench (benches/model_dies.py, `signoff sim signoff/kuscal.toml model`) builds the
model of each corner from block runs at that corner alone. A run of one bias, array and
CALDAC with mismatch off gives the nominal cells at both drain voltages (conversion, and
the integrators' mean during a comparison) and the trim law. 24 seeded copies of bias,
array and CALDAC give sigma(I)/I of every cell kind and the spread of the MSB bias
against VBL. 12 seeded comparators give the offset and the integrators' volts per ampere,
and a .noise run of the preamp its input noise. A .noise run of the array at mid-scale
into its loads gives the output noise, an estimate, because ngspice's devices are silent
in transient. A full-scale step up and down on the whole DAC gives the share of a step
that each clock period shows. 500 dies are then drawn from these figures and run through
the model's copy of the trim and word searches, with each die's comparator offset and
noise, and measured: INL yield, clip rate, DNL after calibration, a 41.4 MHz tone (bin 53
of 128) and a 10.16 MHz tone with the output noise added for the SNR. The MSB gate-area
ratio is found by bisection on the MSB sigma that a design without trim or CALDAC needs
for the same INL and DNL yield (capped at 99 %).

## Logic flow

flow/run_flow.sh takes kuscal_ctrl through the stock OpenROAD flow of the kit
(sky130_fd_sc_hd, 10 ns clock) with slow and fast Liberty, and then times the routed
result in one OpenROAD session per corner (sky130_fd_sc_hd ss at -40 C and 1.60 V, ff at
100 C and 1.95 V) with a 5 % derate. Power is reported with the typical Liberty at
100 MHz from the switching activity of the routed netlist itself, simulated in Icarus with
the kit's functional cell models (flow/kuscal_power_tb.sv): once converting the 10.16 MHz
tone of the tone bench, once through the whole of command 3 with a fixed-seed comparator
decision in every comparison. OpenSTA reads each VCD before it reports. Gates switch
without delay in that simulation, so glitch power is not counted. `make flow` runs it by
hand into build/flow.

## Benches

Every command bench builds its decks from the same top, harness and seed, so one sample
is one die. The DC currents of the dnl, tone, drift and caldac benches are operating
points of the whole DAC with CLK low, so every latch is open, and the logic and its
bridges replaced by static sources into the same resistors (doc/design_notes.md,
"Clocked DC decks replaced by operating points"). The states of one supply and
temperature are solved as one DC sweep of a state index, each point starting from the
one before (doc/design_notes.md, "Operating points by continuation").

| bench | what it runs |
|---|---|
| dnl | command 3 on transistors through d_cosim, read back 992 cycles later once w[1] is stored; operating points at the stored trim, at the conversion drain and with IOUTP 0.17 V below VDD as an integrator holds it; words 2 to 15 from the model's copy of the comparison on the latter, with a comparator offset drawn from the sample's seed at 2 mV at 3 sigma and 200 uV rms of noise; operating points of both sides of every MSB transition at the reset trim and words, for the DNL before calibration; then the 15 transitions stepped on transistors with the calibrated words |
| tone | operating points at the reset trim and at every trim code, then the trim and words by the same modelled comparison, then 160 cycles of the 10.16 MHz tone |
| drift | the same operating points and search as the tone bench on a seeded die, then every MSB transition with those words at the corner's own condition and at 1.62 and 1.98 V, -40 and 85 C, one sweep for each |
| caldac | operating points of MSB cell 1 with the CALDAC at words 0, 31, 32 and 63, and L at every trim code |
| model | block runs at the corner, then 500 seeded dies through the same search (see Model bench) |
| dc, step, hold | clocked decks of the whole DAC, the logic driven by command files in tests/cases |
| bias | a clocked deck of the whole DAC with CAL, EN and one CALDAC bit driven as the logic drives them at a calibration's start and end |
| cmp_decision, cmp_noise, cmp_offset | the comparator alone |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the top |
| rtl/ | kuscal_ctrl and its submodules |
| benches/ | decks, command benches (dnl, tone, model), the co-simulation wrapper and the logic testbench |
| model/ | the Python model of the cells, searches and seeded dies, and the DNL, INL, SFDR and SNR measurements |
| layout/ | the Magic script of the core, its extraction for the benches and its picture |
| flow/ | the logic's stock OpenROAD flow: configuration, constraints and the bench script |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | command files (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review table, design notes, plots and the script that draws them |
