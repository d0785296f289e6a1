# kuscal datasheet

kuscal is a 10-bit, 100 MS/s current-steering transmit DAC for SKY130. It steers 2 mA of
full scale between two current outputs, each loaded with 50 ohm to VDD, and runs from a
single 1.62 V to 1.98 V supply over -40 C to 85 C. The IP consists of an analog macro
(`kuscal`, spice/kuscal.spice) and its control logic (`kuscal_ctrl`, rtl/), which you
place on the same clock.

The code is split into three segments. The top four bits drive 15 thermometer-coded MSB
cells of 64 I_u, the next three bits drive 7 thermometer-coded cells of 8 I_u, and the
last three bits drive binary cells of 1, 2 and 4 I_u. I_u is 2 mA / 1024. A dummy unit
completes the lower segments, which together form the reference current L of 64 I_u.
The MSB cells run from their own bias (VBM), and every other cell runs from the LSB bias
(VBL), whose current a 5-bit trim code sets. Every cell has a cascode on VBC, a bias
referred to VSS, so its source's drain holds still when VDD and the outputs move.

The MSB cells are drawn small, and their mismatch is removed by a foreground
calibration. First the trim search sets L equal to the mean MSB cell. Then a word search
for each MSB code j stores a 6-bit word w[j]. A calibration DAC (CALDAC) of I_u/4 steps
adds the word of the current MSB code to the output on every cycle, so each MSB
transition is corrected by the difference of two neighbouring words. The comparisons
are made on chip by two 65 pF integrators and a latched comparator, which CAL switches
onto the array in place of the outputs. The method follows the foreground MSB
calibration of "A 1.5V 14b 100MS/s Self-Calibrated DAC" (Y. Cong, R. L. Geiger, ISSCC,
paper 7.2).

## Operating conditions

| parameter | condition |
|---|---|
| supply VDD | 1.62 V to 1.98 V |
| temperature | -40 C to 85 C |
| clock | 100 MHz, on CLK and the logic's clk |
| reference IREF | 50 uA into the pin, from a source of 5 Mohm or more |
| load | 50 ohm from each of IOUTP and IOUTN to VDD |
| start-up | 1 us from VDD and IREF within range to the first calibration |

Full scale follows IREF, at 40 times IREF by design. Each output swings by about 100 mV
below VDD. With exactly 50 uA the macro alone puts full scale between -2.3 % (ss, 1.62 V,
-40 C) and +1.9 % (ff, 1.98 V, 85 C) of 2 mA over the sign-off corners and their
crossings (dc bench). These are figures of the die without mismatch. A die's own
mismatch moves full scale further, and an IREF error moves it by the same share, so at
ss_cold an IREF 2.7 % low puts the full scale of some dies below 1.9 mA.

In a 1 us ramp of VDD and IREF from 0 V at tt, the clock-period means of VBM, VBL and
VBC came within 50 uV of their final values 110 ns, 180 ns and 510 ns after the ramp
ended (transient of the whole DAC with the extracted core and a static code, seeded
sample 1, run outside CI). VBC moves the cells only through their cascodes, so the 1 us
of the table leaves margin.

## Pins of the analog macro

| pin | direction | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | supply and ground of every block |
| CLK | in | CMOS, 0 to VDD | clock. The cell latches are open while CLK is low, so every output moves on its falling edge |
| IREF | in | current | 50 uA reference, sunk by an NMOS diode to VSS |
| IOUTP, IOUTN | out | current into the pin | I_P rises and I_N falls by I_u with every code step |
| CMP | out | CMOS, 0 to VDD | comparator decision, 1 when window A integrated more charge, to the logic's cmp |
| C0 to C14 | in | CMOS | MSB cells 1 to 15, 1 steers the cell to IOUTP |
| C15 to C21 | in | CMOS | cells of 8 I_u |
| C22, C23, C24 | in | CMOS | cells of 1, 2 and 4 I_u |
| C25 | in | CMOS | dummy unit, low in conversion so that it flows into IOUTN |
| K0 to K5 | in | CMOS | CALDAC bits of I_u/4 to 8 I_u |
| K6 | in | CMOS | rounding cell of I_u/16, used by the searches only |
| CAL | in | CMOS | 1 opens the output switches, connects the array's P side to the integrators and its N side to VDD |
| SELA, SELB | in | CMOS | connect integrator A or B to the calibration bus |
| PRE | in | CMOS | precharges both integrators to VDD |
| STB | in | CMOS | strobes the comparator on its rising edge |
| EN | in | CMOS | turns on the comparator's preamp bias |
| T0 to T4 | in | CMOS | trim code of the LSB bias, 16 at the centre |

Every digital input of the macro but T0 to T4 goes through a latch of its own, so all of
them take effect at the same falling edge of CLK. T0 to T4 reach the bias directly and
take effect as soon as the logic's trim output changes, after a rising edge. Only the
searches and the load port change the trim, and VBL then needs 16 cycles to settle in
either case.

## Ports of the control logic

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | the same clock as CLK. Every flop moves on its rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| code | in | 10 | DAC code |
| cmd, cmd_code, cmd_start | in | 2, 4, 1 | calibration command (see Commands and status) |
| load_en, load_addr, load_data | in | 1, 5, 6 | write port of the register file |
| rd_addr, rd_data | in, out | 5, 6 | read port of the register file |
| busy | out | 1 | a calibration command is running |
| cal_clip | out | 1 | a search of the last command ended at a range end |
| cells | out | 26 | to C0 to C25 |
| caldac | out | 7 | to K0 to K6 |
| cal, sela, selb, pre, stb, en | out | 1 each | to the pins of the same name |
| trim | out | 5 | to T0 to T4 |
| cmp | in | 1 | from CMP |

The logic's outputs change after the rising edge of clk, while the macro's latches are
closed, and must settle before the falling edge, when the latches open. After reset the
outputs select code 0, CALDAC word 32, trim 16, PRE high and the comparator off.

## Conversion

The code is sampled on a rising edge of clk. Its cells leave the logic's output flops at
the next rising edge and reach IOUTP and IOUTN at the falling edge after that. In the same
cycle the CALDAC carries the word w[m] of the code's top four bits m, with w[m] x I_u/4
flowing into IOUTP and the rest of the CALDAC and the rounding cell into IOUTN. With every
word at its reset value of 32 the CALDAC adds the same current at every code and the DAC
runs uncalibrated. One LSB is I_u in each output and 2 I_u in I_P - I_N.

While busy is high the code input is ignored, the output switches are open, and IOUTP
and IOUTN carry no cell current.

## Registers

The register file holds the 15 words and the trim code. You write it through the load
port and read it through the read port.

| address | register | bits | reset | note |
|---|---|---|---|---|
| 0 | w[0] | 6 | 32 | fixed at 32. It has no register, so a write is ignored and a read returns 32 |
| 1 to 15 | w[1] to w[15] | 6 | 32 | word of MSB code j |
| 16 | trim | 5 | 16 | written from load_data[4:0], read back with bit 5 at 0 |
| 17 to 31 | none | | | writes are ignored, reads return 0 |

A write is taken on the rising edge of clk while load_en is high, and the new value is in
use for the output at the next falling edge. The load port is closed while busy is high,
so a write during a calibration is lost. rd_data follows rd_addr without a clock.

You can store the words and trim of a calibration elsewhere and write them back later
through the load port, which restores the calibrated state without a new calibration at
the supply and temperature of that calibration. Every cell is cascoded, so a supply
change moves the transitions by a few hundredths of an LSB. Temperature moves them more,
because an MSB cell's mismatch error grows by about 16 % from 27 C to -40 C and shrinks by
about 9 % at 85 C, and the word holds the error of the calibration's own temperature. The
drift bench measures the largest change of any transition when the words stored at a
corner's own condition are used at the four ends of 1.62 to 1.98 V and -40 to 85 C.

| calibrated at | sample 1 | sample 2 | calibrated DNL at the worst end, worse of the two samples |
|---|---|---|---|
| tt (1.8 V, 27 C) | 0.163 LSB | 0.119 LSB | 0.32 LSB (sample 2) |
| ff_hot (1.98 V, 85 C) | 0.233 LSB | 0.174 LSB | 0.30 LSB (sample 2) |
| ss_cold (1.62 V, -40 C) | 0.261 LSB | 0.203 LSB | 0.42 LSB (sample 2) |

The figures are from the drift bench on the extracted core in the CI run of commit
a624407. The limit of 0.15 LSB that the design aims at is not met (signoff/pending):
across the whole temperature range a stored word leaves about a third of the mismatch
error that it cancelled, and three attempts at the cells and the bias did not bring the
change under 0.15 LSB (doc/design_notes.md, "Bias bank at four times the area").

The last column comes from two seeded dies at each corner, so it does not bound the
calibrated DNL of every die. With the words held across the whole temperature range, the
calibrated DNL of some dies fails the specification's 0.5 LSB. Calibrate again once the
temperature has moved by about 40 C from the last calibration.

## Commands and status

A command is taken on the rising edge of clk at which cmd_start is high and busy is low.
cmd and cmd_code need to be valid on that edge only. busy rises on the same edge and
falls on the edge that stores the last result, so the result is readable as soon as busy
is low. Drop cmd_start after one cycle, because a command still present when busy falls
starts again.

| cmd | cmd_code | action | cycles |
|---|---|---|---|
| 0 | any | none, but cal_clip is cleared | 0 |
| 1 | any | trim search, stores the trim at address 16 | 530 |
| 2 | 1 to 15 | word search for MSB code cmd_code, stores w[cmd_code] (cmd_code 0 acts as cmd 0) | 444 |
| 3 | any | trim search, then word searches for codes 1 to 15 in order | 7,206 |

cal_clip is cleared when a command is taken. It is set when any search of that command
ends at 0 or at full scale (31 for the trim, 63 for a word) in either orientation, and it
then stays set until the next command. A set cal_clip means that at least one stored
value sits at a range end and may not be the right one.

## Calibrating

Each comparison takes 37 cycles. PRE clears both integrators in the first cycle,
configuration X is integrated for 15 cycles in window A and configuration Y for 15 cycles
in window B, STB strobes the comparator in the next to last cycle, and the logic
registers CMP at its end and decides in the last cycle. A search decides one bit
per comparison, most significant bit first, and then runs again with the windows swapped.
It stores floor((a + b + 1)/2) of the two results a and b, so the comparator's offset and
the order of the windows cancel.

The trim search compares the 15 MSB cells, one per cycle, with L in five comparisons.
Each trial trim is held 16 cycles before its comparison so that VBL settles, which gives
2 x 5 x (16 + 37) = 530 cycles. The word search for code j compares MSB cell j with the
CALDAC at the trial word against L with the CALDAC at w[j-1], in 2 x 6 x 37 = 444 cycles.
Because each word refers to the one below it, the words must be searched in code order
after the trim. Command 3 holds the stored trim for 16 more cycles before the first word
search, so that VBL settles from the last trial, which gives 530 + 16 + 15 x 444 = 7,206
cycles.

To calibrate:

1. Supply VDD, IREF and the clock, and reset the logic with rst_n. The benches start
   a calibration no sooner than 20 cycles after reset, from a settled bias.
2. Set cmd to 3 and hold cmd_start high for one cycle.
3. Wait until busy falls, 7,206 cycles (72.06 us at 100 MHz) later. Do not use the output
   in the meantime.
4. Read cal_clip. If it is set, the stored trim or a word sits at a range end.
5. If you need the values, read addresses 1 to 16 through the read port.

Commands 1 and 2 repeat part of this. After a new trim (command 1) every word is stale,
so run the word searches again for codes 1 to 15 in order.

## Conversion after a calibration

When busy falls, CAL and EN fall with it and the macro returns to conversion at the next
falling edge of CLK. The first code converted is the one sampled on the rising edge
before busy fell. A full calibration ends with the stored trim already in place, while a
trim search alone (command 1) changes the trim from its last trial to the stored code as
it ends.

The benches show the following about this change.

| bench | row | what it holds |
|---|---|---|
| bias | bias_vbm_en, bias_vbl_en | VBM and VBL, averaged over each of the 8 clock periods after CAL and EN rise or fall, stay within 50 uV of their mean over the 4 periods before |
| hold | hold_settled | after an MSB transition, with words alternating 0 and 63 so that the whole CALDAC switches with it, the output in its second cycle is within 0.05 LSB of its value 20 cycles later |
| step | settling | a full-scale step settles within 0.5 LSB in 7 ns |

The dnl and tone benches load the stored trim and words into a new run and wait 16
cycles before they measure, which is the time they allow VBL after every trim change.
No bench converts directly after a calibration in the same run. To work in the
conditions that the benches measured, discard 16 cycles after busy falls and after
every trim that you write through the load port.

## Stability and start-up

No block contains a feedback amplifier or a self-biased loop, so no stability or
start-up condition applies. Every bias is set by a diode-connected device fed from IREF
or through a resistor, so no bias has a second operating point without current.

| block | how its operating point is set |
|---|---|
| kuscal_bias | a reference diode on IREF and one NMOS sink into an LVT PMOS bank, whose cascoded legs feed the 250 uA MSB diode (VBM) and the LSB diode (VBL) with its fixed and trim legs. VBP, the bank's cascode gate, is a PMOS diode fed by an NMOS mirror of IREF, and VBC, the cells' cascode gate, an NMOS diode fed by a bank leg |
| kuscal_array, kuscal_caldac | sources on VBM or VBL with cascodes on VBC and switch pairs, open loop |
| kuscal_cmp | the preamp's own diode, fed from VDD through a poly resistor and a switch that EN closes. Two resistively loaded stages in open loop, then a StrongARM latch and a set-reset latch |
| kuscal_latch | a cross-coupled keeper, written on every cycle while the latch is open |
| kuscal_route | inverter delay chain and switches |
| kuscal | one clock inverter |

The only positive feedback is in the latches, which regenerate by design and are
written on every clock cycle or reset before every strobe. The comparator's bus-switch
control feeds each switch's gate back into the enables of the others, so that one opens
before the next closes, but SELA, SELB and their idle state always force one gate of that
path, so it holds no state of its own. The calibration is a loop through the logic, but
it is a successive approximation with a fixed number of comparisons and has no analog
dynamics.

## Performance

The figures come from the clean-clone CI run of commit 825f416 unless a row says
otherwise. In it the current-source array is its extracted layout in every bench and
every other block is its schematic with estimated wire loads (marked "extracted core"
below), and the comparator's own benches use its schematic. That run did not reach the
model's figures, because the model bench met its time limit, so they come from
`signoff sim` runs of the model bench outside CI, named in the table. tt is 1.8 V and
27 C, ss_cold the slow corner at 1.62 V and -40 C, and ff_hot the fast corner at 1.98 V
and 85 C. Two seeded mismatch samples are run where the table gives two figures.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| MSB-transition DNL after calibration (LSB) | 0.5 or less | 0.187, 0.242 | 0.198, 0.163 | 0.168, 0.205 | extracted core, dnl bench |
| MSB-transition DNL before calibration, trim 16 and every word at 32 (LSB) | printed | 0.958, 0.636 | 1.576, 1.184 | 0.708, 0.743 | extracted core, dnl bench (CI run of 3a97b23) |
| MSB-transition DNL at the stored trim, every word at 32 (LSB) | printed | 0.838, 0.651 | 0.774, 0.634 | 0.708, 0.558 | extracted core, dnl bench |
| model against transistors, calibrated DNL (LSB) | 0.15 or less | 0.0018, 0.0017 | 0.0015, 0.0015 | 0.0022, 0.0022 | model and extracted core, dnl bench |
| change of any MSB transition over supply and temperature, stored words (LSB) | 0.15 or less | 0.163, 0.119 | 0.261, 0.203 | 0.233, 0.174 | extracted core, drift bench (missed) |
| SFDR, 10.16 MHz tone (dBc) | 56 at tt, 50 elsewhere | 67.6 | 66.7 | 65.0 | extracted core, tone bench |
| full-scale current (mA) | 1.9 to 2.1 | 2.002 | 1.955 | 2.037 | extracted core, dc bench |
| full-scale settling to 0.5 LSB, CALDAC switching from word 0 to 63 (ns) | 7 or less | | 1.18 at -40 C, 1.20 at 85 C | | extracted core, step bench (CI run of bbaaca4) |
| clock feedthrough, peak to peak in a held period (uV) | printed | | 1,775 at -40 C, 1,761 at 85 C | | extracted core, step bench (CI run of bbaaca4) |
| analog power with the tone (mW) | 9 or less | 4.58 | | | extracted core, tone bench |
| CALDAC step (LSB) | 0.2 to 0.3 | 0.249, 0.249 | 0.241, 0.242 | 0.255, 0.256 | extracted core, caldac bench |
| CALDAC step from word 31 to 32 against the mean (step) | within 0.5 | +0.33, +0.21 | +0.48, +0.35 | +0.22, +0.12 | extracted core, caldac bench |
| logic power at 100 MHz (mW) | reported | 1.72 converting the tone, 1.49 calibrating | | | flow bench, typical Liberty, simulated activity |
| comparator offset, mean and 3 sigma (mV) | within 2 | | | 1.39 (1.40 at 1.62 V) | schematic, 20 samples, worst corner |
| comparator input noise (uV rms) | 200 or less | 83 to 85 | 69 to 70 | 96 to 99 | schematic, .noise estimate |
| dies with calibrated INL of 0.6 LSB or less (%) | 95 or more | 100.0 | 100.0 | 100.0 | model, 500 dies, run outside CI |
| calibrated INL, 95th percentile of the dies (LSB) | | 0.41 | 0.44 | 0.41 | model, 500 dies, run outside CI |
| SFDR near 41 MHz, reached by 95 % of dies (dBc) | 62 (stretch) | 65.5 | 65.8 | 68.4 | model with the measured step, run outside CI |
| SNR, reached by 95 % of dies (dB) | 58 (stretch) | 60.4 | 60.4 | 60.4 | model, with output noise from .noise, run outside CI |

The .noise figures are estimates, because ngspice has no periodic noise analysis and its
devices are silent in transient. The clock feedthrough is the peak-to-peak swing of
V(IOUTP) - V(IOUTN) over one clock period at a held code, which is about 9 LSB but
repeats in every period, so a period's mean carries it as a fixed offset. The logic
routes with no violation, and its worst slack over the slow and fast Liberty corners with
a 5 % derate is +0.365 ns for setup and +0.240 ns for hold.

## Area

The table gives the area of each block of the analog macro. The drawn core's figure is
the sign-off's own, from signoff/core.toml. Every other block is not drawn yet, so its
area is estimated from its devices' sizes (each finger with its contacted diffusion and
end caps) times 1.81, the ratio of the drawn core's area to the same estimate of its own
devices, and the integrators' MIM is counted at its drawn size. doc/area.py makes the
table (`python3 doc/area.py build/signoff/core/report.json`).

| block | instances | gate area (um^2) | MIM (um^2) | area (um^2) | source |
|---|---|---|---|---|---|
| kuscal_array | 1 | 1,991 | 0 | 6,333 | drawn, sign-off extraction |
| kuscal_caldac | 1 | 387 | 0 | 1,171 | estimate from device sizes |
| kuscal_bias | 1 | 5,070 | 0 | 12,279 | estimate from device sizes |
| kuscal_route | 1 | 42 | 0 | 462 | estimate from device sizes |
| kuscal_cmp | 1 | 840 | 64,800 | 70,322 | estimate from device sizes |
| kuscal_latch | 39 | 75 | 0 | 1,704 | estimate from device sizes |
| macro | | | | 92,270 | |

The logic routes on a die of 171.5 x 171.5 um (29,400 um^2, flow bench) beside the macro.

The two 65 pF integrators take 70 % of the macro. The calibration lets the 15 MSB sources
use 480 um^2 of gate where a design without trim and CALDAC would need 18 to 24 times as
much (model bench at tt and ss_cold, run outside CI; 15 times at ff_hot), about 8,100 to
11,200 um^2 more. That saving is of MSB gate area
alone: the CALDAC, the comparator with its integrators and the logic cost more than it
saves until the integrators are made smaller.

## Linearity before and after calibration

doc/plots.py draws the plots of this datasheet, but for the layout (`make plots`): the
MSB DNL from the run folders of the CI run of commit 3a97b23, and the others from those of
the CI run of commit ad09a85. Each plot names its run, corner and source.

![MSB-transition DNL before and after calibration](dnl_msb.png)

The DNL of each MSB transition on transistors with the extracted core, first before
calibration, at the reset trim 16 with every word at 32, and then with the trim and
code-1 word that the transistors' own calibration stored and the words 2 to 15 that the
model's search gives from there, for every corner and mismatch sample of the run. Over
its six dies the largest |DNL| is 0.64 to 1.58 LSB before calibration, 0.56 to 0.84 LSB
at the stored trim with every word at 32 (the performance table's row), and 0.16 to 0.24
LSB after calibration.

![Calibrated INL over 500 model dies](inl_model.png)

The share of 500 seeded model dies at each corner whose largest calibrated INL is at or
below a given value, drawn against the 0.6 LSB limit and the 95 % line.

## Spectrum of a tone

![Spectrum of the 10.16 MHz tone](tone_spectrum.png)

The tone is 128 samples at bin 13 (10.16 MHz), converted with the trim and words that
the model's copy of the search gives for the DC currents of the same circuit. The
spectrum is taken from the clock-period means of I_P - I_N without a window, and the
largest spur is marked.

## Full-scale step

![Full-scale step](step_fullscale.png)

The code steps from 0 to 1023, and time is counted from the falling clock edge that
latches the new code. The lower panel shows the error in LSB against the final value and
against the output 100 clock periods later, which the settling row judges, because the
clock feedthrough repeats in every period and cancels in that comparison.

## Layout

![Core layout](kuscal_array_layout.png)

The current-source array is drawn in layout/kuscal_array.tcl. Each MSB cell is split into
two halves placed point-symmetrically about the centre of the core, around the lower
segments' units, and each half's cascode sits in a row beside it. Every lower cell's
cascode is in series with its unit finger on the same diffusion, and a ring of dummy
devices surrounds the array. The other blocks are not drawn yet.
