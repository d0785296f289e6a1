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
| kuscal_array | spice/kuscal_array.spice | 15 MSB cells of 64 I_u on VBM, 7 ULSB cells of 8 I_u, LLSB cells of 1, 2 and 4 I_u and one dummy unit on VBL, each with an NMOS switch pair to AP and AN |
| kuscal_latch | spice/kuscal_latch.spice | latch open while its clock pin is high, cross-coupled keeper and skewed switch drivers |
| kuscal_caldac | spice/kuscal_caldac.spice | six binary cells from I_u/4 to 8 I_u and the I_u/16 rounding cell, on VBL |
| kuscal_bias | spice/kuscal_bias.spice | MSB diode from IREF, VBM filter, LVT PMOS feed of the LSB diode with five steered trim legs |
| kuscal_route | spice/kuscal_route.spice | PMOS output switches, and the calibration path from AP to CALBUS and from AN to VDD |
| kuscal_cmp | spice/kuscal_cmp.spice | two 65 pF MIM integrators, their switches, preamp, StrongARM latch and SR latch |
| kuscal | spice/kuscal.spice | the top, which wires the blocks and the clock buffer |
| kuscal_ctrl | rtl/ | code register, decoders, register file, load and read-back port, calibration sequencer |

## Results

No block is drawn yet, so every figure below comes from the schematic, with every MOS
carrying its junction areas and the estimated wire loads. Each comes from the CI run of
`signoff run signoff/kuscal.toml` on commit c39c7db, with the bench named in the last
column. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives
low). Samples 1 and 2 are the seeded mismatch draws.

| row | specification | result | source |
|---|---|---|---|
| dnl_cal_typ, dnl_cal | calibrated MSB DNL <= 0.5 LSB | tt 1.163 and 0.303 LSB; ss_cold 0.430 and 0.460 LSB; ff_hot 0.367 and 0.295 LSB | schematic, dnl bench; missed at tt sample 1, listed in signoff/pending |
| dnl_raw | printed | tt 1.288 and 1.429 LSB; ss_cold 1.277 and 1.241 LSB; ff_hot 0.747 and 0.893 LSB | schematic, dnl bench |
| model_gap | model against transistors <= 0.15 LSB | tt 0.195 and 0.313 LSB; ss_cold 0.227 and 0.368 LSB; ff_hot 0.235 and 0.299 LSB | model and schematic, dnl bench; missed, listed in signoff/pending |
| sfdr_typ, sfdr | >= 56 dBc at tt, >= 50 dBc everywhere | tt 68.7 dBc; ss_cold 64.1 dBc; ff_hot 62.4 dBc | schematic, tone bench |
| power | <= 9 mW at tt | 4.05 mW at tt | schematic, tone bench |
| fs_current | 2 mA +- 5 % | tt 2.008 mA; ss_cold 1.971 mA; ff_hot 2.036 mA | schematic, dc bench |
| settling | <= 7 ns on the extracted core | 1.02 ns at ss_cold -40 C, 0.92 ns at 85 C | schematic, step bench; met on the schematic only, listed in signoff/pending until the core is extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | logic bench (Icarus) |
| inl_yield, sfdr_41mhz, snr | model rows | not built | listed in signoff/pending |
| flow_routed, flow_setup, flow_hold, logic_power | flow rows | not built | listed in signoff/pending |

The logic synthesises to 986 sky130_fd_sc_hd cells (`make synth`, Yosys at the tt
Liberty), against a budget of 1,500.

A whole CI run (`.ci/run` on a clean clone of commit c39c7db, with an empty HOME) took
82 minutes on the 8-core machine, against an aim of 30 minutes. The six dnl runs
dominate it. Each is about 1,370
clock cycles of the whole DAC on transistors, single-threaded, and took 75 minutes at tt
sample 1 (3,218 s, 698 s and 602 s for its three decks) with the other runs sharing the cores (doc/design_notes.md, "dnl run time").

## Linearity before and after calibration

The table gives the DNL of each MSB transition (codes 64j - 1 to 64j) at tt, sample 1, from
the dnl bench in the CI run named above, with every word at its centre (raw), with the
transistors' trim and code-1 word and the model's words 2 to 15 (calibrated), and the
model's own figure for the calibrated words. The figures are from the schematic.

| transition j | raw DNL (LSB) | calibrated DNL (LSB) | model, calibrated (LSB) |
|---|---|---|---|
| 1 | +0.741 | -0.076 | -0.194 |
| 2 | +1.064 | -0.468 | -0.273 |
| 3 | +1.276 | -0.147 | -0.008 |
| 4 | +0.797 | -0.203 | -0.145 |
| 5 | +0.933 | -0.043 | +0.013 |
| 6 | +0.632 | -0.343 | -0.167 |
| 7 | +1.201 | +0.011 | +0.123 |
| 8 | +0.604 | +0.621 | +0.554 |
| 9 | -0.283 | -0.053 | -0.014 |
| 10 | +1.288 | +1.093 | +1.039 |
| 11 | +0.327 | +0.345 | +0.490 |
| 12 | +1.138 | +1.162 | +1.191 |
| 13 | +0.532 | +0.552 | +0.534 |
| 14 | +0.645 | +0.666 | +0.697 |
| 15 | +0.582 | +0.610 | +0.444 |

In this sample the transistors' trim search ended at 18 against the model's 22, so the
words walked down about 4 steps a code and clamped at 0 from code 7 (words 32 29 23 17 13
9 5 0 0 1 0 0 0 0 0 0). Transitions 8 to 15 are therefore left uncalibrated, and the row
stands in signoff/pending with this cause.

## Set-up

kuscal needs ngspice 45 with d_cosim and Icarus Verilog 13, Yosys, Python 3 with numpy
and pytest, and `signoff`, the project's sign-off command, all on PATH, with the SKY130
kit under `$PDK_ROOT`. On a fresh machine these two commands do all the set-up and
checking:

```
make typical      # builds the co-simulation images and runs the dnl bench at tt
.ci/run           # installs what the project uses, then runs make test
```

`make test` runs the measurement and model tests, the co-simulation smoke test and
`signoff run` on every configuration in signoff/. Only the last line of `signoff run`,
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
configuration Y on the other for 15 cycles, and strobes the comparator, 36 cycles in all.
Every search runs twice with the integrators swapped and stores floor((a + b + 1)/2), so
comparator offset and the order of the windows cancel. The trim search compares the mean
of the 15 MSB cells, one per cycle, with L, and takes 520 cycles. Each word search compares
MSB cell j and the CALDAC at the trial word with L and the CALDAC at w[j-1], and takes 432
cycles. A full calibration takes 7,000 cycles (70 us).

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
