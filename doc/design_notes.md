# Design notes

Each note gives a failure met while the design was built, its cause and its fix. Every
figure here is from the schematic, unless the note says it is from the model or from the
extracted core, in the run that the note names.

## IREF reached no device

The first conversion run gave 0.1 nA at both outputs. The IREF port of kuscal_bias was
connected to nothing inside the block, so VBM sat at 0 V. The MSB diode was put on IREF,
with a triode NMOS of a few kilohm from IREF to VBM as a filter. That filter later turned
out to hold every kick on VBM for microseconds, and it is gone (see "VBM kicked by the
comparator enable").

## Transient run too slow

A 300 ns run of the whole DAC took 2.1 s a clock cycle (about 85 time points a cycle,
6 ms an iteration for about 800 MOS devices), which made a 1,300-cycle dnl run about
45 minutes on one core. The clock inverter was moved out of the 39 latches into one
shared stage, so each latch has 13 devices, and the command benches run with
`reltol=1e-3 abstol=1e-10 vntol=1e-5`. The same 300 ns run then took 0.8 to 0.9 s a
cycle with reltol 3e-3. A stop time alone does not set the step limit in ngspice: without
a maximum step the run used 10 ps steps throughout.

## d_cosim port limits

ngspice's Icarus shim moves one 32-bit VPI word for each port, so the 44 outputs of the
logic are split into two vectors (26 cell bits and 18 others), and the d_cosim instance
lists all 44 nodes in one output list, most significant bit of each port first. ngspice
also lowers the case of every sim_args string and reads `name=value` inside it as a
parameter, so a plusarg such as `+seq=PATH` broke the deck. Each plain deck therefore has
its own image with its command file set by a parameter at build time, and the command
benches write `kuscal.seq` into their own run folder.

## Clock feedthrough against the settling band

The first settling figure was 15 ns although the step had settled in about 1.2 ns: every
clock edge puts a 110 to 150 uV spike on the differential output, and the 0.5 LSB band is
99 uV. The step bench then compared each point with the same clock phase three periods
later (100 periods since R24 of doc/design_review.rst), so the
periodic feedthrough is not counted as settling. The spikes themselves stay
and show in the tone bench's spectrum.

## Trim rounding past three quarters of a step

The model of the searches showed the stored trim up to 0.80 trim step above the ideal,
because the I_u/16 rounding cell is 0.30 of a trim step (0.21 I_u). The rounding cell now
joins the trim's X for 12 of the 15 window cycles, 0.24 of a trim step, and the model's
sweep holds the trim within +-0.75 step.

## numpy 2 has no trapz

The first bench scripts called `np.trapz`, which numpy 2.4 removed. They use
`np.trapezoid`.

## LSB side 5 % above the MSB mean

The first tone run at tt put L at 1.058 of 64 I_u against an MSB mean of 1.005 at trim
16, so the model's trim search ended at code 0 with cal_clip set. The sink that feeds the
PMOS diode sits with its drain near 1.1 V, 0.35 V above the MSB diode's, and with the
PMOS legs' own drain difference the LSB feed ran 5 % high. The sink was narrowed from
8 um to 7.6 um, which put L at the MSB mean near the middle of the trim range. With the
stiff VBM the sink moved to the 4 um reference diode, where the drain difference costs
less, and it is 15.7 um wide.

## Output droop in the DC cell currents

The first DC run took each MSB cell as the difference of the outputs at codes 64(j-1)
and 64j. IOUTP falls by about 6 mV over those 64 codes, the short switches let every cell
that is already on lose some current (the nominal cells read from 1.0075 down to 1.0007
of 64 I_u along the array), and a model built on them would have set each word against
a droop that the real transition never sees, about 0.08 uA more at every code. Each MSB
cell is now taken across its own transition (codes 64j - 1 and 64j with every word at 0)
plus the 63 I_u below, and the dummy, which only ever flows into IOUTN, is taken as its
copy in the LLSB.

## VBM kicked by the comparator enable

The first full run failed its agreement check at every corner: MSB cell 1 and L read 4 to
6 % higher just after the calibration than in the DC run. The preamp's tail devices sat
on VBM with their enable switch at the source, and when EN rose or fell the tail's
gate-source charge moved VBM by about 9 mV. VBM sat behind a triode filter device of tens
of kilohm, so the kick recovered with a time constant of about 0.4 us. The agreement codes
were moved to the start of every deck, before any calibration, and they stay there.

The cause is now removed in two places. The preamp makes its own bias from a diode fed
through a poly resistor and a switch that EN closes, so no node of kuscal_cmp touches VBM.
VBM comes from a 250 uA diode (five times IREF through an NMOS and a PMOS mirror of 4 um
length) with about 3 pF of decoupling and no series device, so its time constant is about
2.5 ns. A schematic probe run of the whole DAC at tt with seeded mismatch (seed 1, a short deck
outside the committed benches that ran the calibration's first 55 cycles) shows the
result. VBM still dips by 9.9 mV for about 1 ns at the clock edge where CAL and EN rise,
but its mean over the next clock period is 8 uV off and over the period after that
0.1 uV. VBL moves by 44 uV in the second period and
decays with a time constant of about 20 ns, so it is within 0.1 uV when the trim's first
comparison opens 16 cycles later.

## Words clamped at tt, sample 1

In the CI run of commit c39c7db the transistors' trim search at tt, sample 1, ended at
code 18 where the model, given the DC currents of the same die, chose 22. L was then
about 0.8 I_u below the MSB mean, every word fell about 4 steps below the one before,
and from code 7 on the words clamped at 0, which left calibrated DNL of 1.16 LSB. VBM
was still 3.5 mV low from the EN kick when the first trim comparisons ran, 160 ns after
EN rose. The quiet bias of the note above is the fix. In the CI run of commit 3637fee at
tt, sample 1, the transistors' trim ended at 14 where the model's own search on the DC
currents also chose 14, every word stayed between 31 and 39, and calibrated DNL was
0.18 LSB.

## Model cells from one output

The model built every cell from I_P alone, while the DNL is taken on I_P - I_N. The
total current changes across an MSB transition, with the bias kicks and by 4 to 5 uA
between mid-scale and the ends because the output voltages move, so the P-only cells
missed the differential steps by up to 0.29 LSB at tt, sample 2, and model_gap read 0.19
to 0.37 LSB. Each cell is now half the step that it makes in I_P - I_N in the DC run.

## Full-scale spread from the VBM feed

The first stiff VBM used mirrors of 2 um length and put the full scale at 1.903 mA at
ss_cold and 2.085 mA at ff_hot (schematic, `signoff sim signoff/kuscal.toml dc` on an
uncommitted working tree), against 1.971 and 2.036 mA with the single 50 uA diode in the
CI run of commit c39c7db. The NMOS mirror's output drain follows VDD less a PMOS gate-source voltage
and the PMOS mirror's output drain follows VDD less VBM, so both errors grow with VDD and
add to the diode-to-cell drain error. The reference diode, the NMOS mirror and the PMOS
mirror are now 4 um long, and the MSB diode is drawn 0.6 % wider to centre the spread.
The dc bench in the CI run of commit 3637fee then gives 2.010 mA at tt, 1.934 mA at
ss_cold and 2.070 mA at ff_hot. A cascode would remove most of the rest but leaves too
little headroom at 1.62 V.

## dnl run time

The aim of 12 minutes on one core for one dnl run is missed by a factor of about three.
Each ngspice run is single-threaded. In the CI run of commit c39c7db, with the six dnl
runs and three tone runs sharing the 8 cores, the dnl run at tt, sample 1, took 75
minutes (3,218 s for the calibration deck of 1,010 cycles, 698 s for the DC deck and
602 s for the step deck), and the whole CI run took 82 minutes.
Run alone, a 60-cycle piece of the calibration deck took 103 s (1.7 s a cycle, about 100
time points a cycle and 5 ms an iteration for about 700 MOS devices), which puts a whole
dnl run (about 1,370 cycles over three decks) near 40 minutes on an idle core. Half of
the time points of a cycle sit in the 250 ps after each clock edge, where ngspice restarts
its step after the clock source's breakpoints and the 39 latches switch. A clock from a
sine through kit inverters, without breakpoints, took more time points, not fewer, and
reltol 3e-3 moved held-code currents by up to 0.46 uA, so neither was kept.

With the stiff VBM, in the CI run of commit 3637fee with the six dnl runs and three tone
runs sharing the 8 cores, the dnl run at tt, sample 1, took 62 minutes: 2,724 s for the
calibration deck of 1,010 cycles (2.7 s a cycle), 518 s for the DC deck of 176 cycles
and 505 s for the step deck of 190 cycles. The whole CI run took 67 minutes. No dnl run
was timed alone on an idle core in this round.

## Measurement window on the next load

The first DC run gave CALDAC bits about twice their weight. A load reaches the CALDAC one
cycle sooner than a code reaches the cells, so a code held 2 cycles and followed by a
load lost its last period, and the window read the next word. A code that a load follows
is now held 3 cycles, the window ends one period earlier there, and the bench stops if a
window would open less than a period after its code settles.

## Trim and word tolerance

The dnl bench holds the transistors' stored trim and code-1 word to the ideal results of
the same die (rows trim_error and w1_error). The DC run measures L at the stored trim and
at the codes either side of it, every CALDAC bit against word 0 measured just before it,
and the rounding cell, which the bench steers to IOUTP for this alone. The ideal trim is
where L meets the MSB mean, and the ideal word is where MSB cell 1 and the CALDAC at that
word meet L and the CALDAC at word 32, each interpolated in the step measured next to it.

The search's own rounding leaves the trim between -0.70 and +0.80 step of the ideal and
a word within +-0.75 step. The bounds add 0.4 step to these, the root-sum-square of two
terms:

| term | size | source |
|---|---|---|
| comparator noise at 3 sigma | 0.3 step | 117 uV rms at worst, at ff, 85 C and 1.62 V (benches/cmp/README.md, schematic), against at least 0.9 mV a trim step or 1.0 mV a CALDAC step, averaged over the two swapped searches |
| lower drain voltage during a comparison | 0.2 step | 0.14 V across the MSB cell's output resistance of at least 1.77 Mohm (core_rout row, extracted core) is 0.08 uA, against 0.41 uA a trim step and 0.45 uA a CALDAC step |

A transistor trim that ends two steps off, as a kick on the bias once made it do, reads
at least 1.3 steps and fails. The rounding cell measured 0.049 I_u at tt on the first
run, 22 % below I_u/16, which moves the trim's span down by about 0.08 step and stays
inside the tolerance.

## Series CALDAC cells

The 0.5 um and 1 um wide devices of the I_u/4 and I_u/2 cells ran 14 % and 11 % weak at
tt. These cells are now four and two unit fingers (2 x 8 um) in series. An operating
point of the nominal devices at tt, with the drain at 1.3 V and the gate from a 62.5 uA
LSB diode, gives 0.227 I_u and 0.472 I_u, so the stacks still run 9 % and 6 % weak,
because the upper devices lose gate drive to their raised sources. The excess at the
major carry falls from 0.6 to about 0.3 step. The DC run at tt in this round measured
0.225, 0.478, 1.021, 2.044, 4.042 and 8.089 I_u for the six bits (schematic, seed 1).

## Plain ngspice runs without the compatibility mode

A DC run started outside `signoff`, with ngspice's default behaviour, gave the 1 I_u and
2 I_u cells 9 % and 13 % below the 8 I_u cells. Without `ngbehavior=hsa` ngspice picks
the kit's model bin by the total width instead of the finger width, so a W=2 and a W=4
device fall into other bins than the wider ones. `signoff` sets the mode in its own
.spiceinit (SPICE_USERINIT_DIR), and every figure here comes from runs with it. Point
SPICE_USERINIT_DIR at a signoff run's spice folder when you run a deck by hand.

## Calibration entry kicked the bias through AN

The first run of the bias bench moved VBL by 192 uV at tt and 2.4 mV at ss_cold, and VBM
by 217 uV at ss_cold, against 50 uV. EN alone moved neither. The kick came from CAL:
kuscal_route drove its conversion switches from CAL and its calibration switches from
an inverted copy, so for about 1.5 ns on CAL's rising edge neither switch of AN
conducted. At code 0 AN carries every cell, so it fell from 1.42 V to 0.04 V at ss_cold
and pulled the cells' drains down with it, and the drain capacitance of the sources
kicked VBM by 21 mV and VBL by 51 mV for an instant. The route now makes before it
breaks: the conversion switches open only when CAL and a copy delayed by four
inverters are both high, and the calibration switches close as soon as CAL rises and
open only when both inverted copies are high. The bias bench then reads 3.7, 12.6 and
5.0 uV on VBM and 6.7, 19.8 and 2.2 uV on VBL at tt, ss_cold and ff_hot
(`signoff sim signoff/kuscal.toml bias`, schematic with the extracted core).

## Comparator offset at the low supply

At ff, 85 C and 1.62 V the comparator's offset reached 2.41 mV at 3 sigma over 20
seeded samples, against 2 mV. The preamp's bias is fed from VDD through a poly resistor,
so at the low supply it fell to 47.5 uA and the preamp gain fell from 39 to 24, and the
StrongARM latch's own offset, divided by that gain, took over. The second-stage loads
are now 1.7 times the bias resistor (about 33.7 kohm), which raises the gain there to
40, and the latch's input pair is 12/0.3 um in place of 4/0.15 um. The offset is then
1.31 to 1.40 mV at 3 sigma at every corner and crossing (benches/cmp/README.md), and the
case is kept as the row cmp_offset_low_supply at ff_hot and 1.62 V. The preamp's
bandwidth fell from 130 to 200 MHz to 72 to 117 MHz, which leaves up to 60 uV of the last
window still settling 2 ns before STB. That error follows the window order, which the
swapped searches cancel.

## Corner crossings

The sign-off corners pair slow with cold and fast with hot. Each block's shortest bench
was also run once, outside CI, at the crossings that the specification's ranges allow.
These corners are in benches/crossings.toml, which `make crossings` runs. Outside the
comparator the DAC holds no resistor or capacitor of the kit, so the passive crossings
move the comparator alone, and dc and step read the same at ss_cold with passives low
as at ss_cold.

| crossing | process | VDD | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |

| figure | limit | ss_cold | ff_hot_low_supply | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|
| full-scale current (mA) | 1.9 to 2.1 | 1.925 | 2.011 | 1.925 | 2.081 |
| settling (ns) | 7 or less | 1.82 | 0.79 | 1.82 | 0.73 |
| comparator offset, mean and 3 sigma (mV) | 2 or less | 1.31 | 1.40 | 1.34 | 1.27 |
| comparator input noise (uV rms) | 200 or less | 70 | 117 | 79 | 89 |
| comparator wrong decisions | 0 | 0 | 0 | 0 | 0 |

The full-scale and settling figures come from `signoff sim benches/crossings.toml dc
step` on the working tree with the extracted core and the make-before-break route
(ss_cold from `signoff sim signoff/kuscal.toml dc step --corner ss_cold`). The
comparator figures come from `signoff sim benches/crossings.toml cmp_offset cmp_noise
cmp_decision` with the comparator as now drawn. All are from the schematic blocks with
the extracted core. An earlier pass, with the old comparator and with the MSB diode's
fingers not yet matched to the cells', missed twice: the comparator's offset at
ff_hot_low_supply (2.41 mV, note above) and full scale at ss_cold (1.895 mA), which
came back to 1.925 mA once the cells and the diode had the same 8 um fingers.

## Extracted core in the whole-DAC benches

With the array's layout key in signoff/kuscal.toml, every bench simulated the extracted
core: 288 devices, because Magic extracts each finger and each dummy as its own device,
and 696 capacitors, against 78 devices in the schematic. In the first CI run of that
tree the calibration decks ran at 5.7 s a clock cycle with eight runs sharing the cores,
against 2.7 s with the schematic array, so each dnl run would have taken over 100
minutes and CI over its 120-minute limit. That run was stopped after 53 minutes. A
50-cycle piece of the same calibration deck, three runs at once, took 163 s with the
extracted core, 148 s without its shorted dummies, 146 s without its capacitors and 101 s
with the schematic array; the matrix load time grew by 27 % and the factor time by 35 %.

The benches of signoff/kuscal.toml therefore simulate the array's schematic, with the
wiring capacitance of the extraction (60 fF on AP and AN, 105 fF on VBM, 170 fF on VBL)
on the top level. signoff/core.toml judges the extracted core on its own, and settling
on the extracted core was met in a run outside CI: 1.82 ns at ss_cold, -40 C, and 0.86 ns
at 85 C (`signoff sim signoff/kuscal.toml step --corner ss_cold` with the layout key).
Both stand in signoff/pending. The crossings of the note above were run with the
extracted core, before the top level carried the array's wire load.

## Trim law falling at its carry

In the CI run of commit b9e057b the dnl command stopped at tt, sample 1: the transistors'
trim ended at 15, and the DC run found L 0.13 % lower at code 16 than at 15. The five trim
legs were single fingers 0.42 to 6.72 um wide, and a 0.42 um finger carries 9 to 16 %
more current per um than a wide one, so the four small legs together outweighed the
16-unit leg. An operating-point sweep of the nominal bias at tt gave steps of 0.37 % of
L for the small legs, 0.13 % at the carry from 7 to 8 and -0.13 % at the carry from 15
to 16. Every leg is now built of 0.42 um fingers (one to sixteen), and the fixed leg is
0.9 % narrower to keep L at code 16 where it was. The same sweep then gives steps of 0.36
to 0.37 % at every code and a range of -5.9 % to +5.6 % about code 16 (a plain ngspice
operating point of kuscal_bias with the kit's compatibility mode, not a committed bench).
The dnl command's own check, which stops when L does not move with the trim code, found
the fault; the trim_error row would otherwise have judged a trim against a wrong step.

## Comparator copies in the model bench

The model bench draws each die's comparator offset from seeded copies of kuscal_cmp, all
in one deck, because the kit's mismatch is drawn once per deck from the header's fixed
seed and separate decks of the same circuit would repeat one draw. With 16 copies and
the offset bench's walk of 45 strobes the deck took 354 s at tt, two thirds of the whole
bench. The walk now starts 2.8 mV below the flip (window currents 1.2 uA apart) and ends
after 32 strobes, which still brackets an offset within +-3.6 mV, and the deck holds 12
copies, so it takes 252 to 261 s at ss_cold and ff_hot with six other runs sharing the
cores (`signoff sim signoff/kuscal.toml model --corner ss_cold,ff_hot`).

## Output noise deck without the comparator

The first .noise run of the model bench stopped in its operating point ("Too many
iterations without convergence"). Its deck carried kuscal_cmp with its controls held
idle, and the comparator's StrongARM and SR latches have two stable states, so the
operating point had no unique answer. The comparator's idle switch only holds CALBUS at
VDD during conversion, so a 10 kohm resistor stands in for it in that deck, and the run
converges at every corner. The comparator's own noise comes from a separate .noise run of
its preamp.

## Integrator drop against the kit's MIM

The dnl bench compared one window's integrator drop with 15 cycles x I / 65 pF, and the
two differed by 3 % at tt, 10 % at ff_hot and 13 % at ss_cold. The capacitance at INTA,
read from an AC run of kuscal_cmp at each corner with INTA 0.17 V below VDD, is 66.6 pF
at tt, 74.8 pF at ss_cold and 58.8 pF at ff_hot (the kit's MIM corners, schematic, in the
dnl runs of the CI run of commit ad09a85), which accounts for the three differences. The
dnl bench now runs that AC deck and prints the drop against its own corner's capacitance
as integrator_ratio, which was 0.992 to 0.998 in the six dnl runs of that CI run.

## Comparator decision with half a period

The first run of the stock flow on kuscal_ctrl (`signoff sim signoff/kuscal.toml flow` on
the working tree after commit ee0621a, with flow/ added) missed setup by 3.32 ns at the slow corner
(sky130_fd_sc_hd ss, -40 C, 1.60 V, with the 5 % derate). STB reaches the comparator
through its latch at the falling edge in the middle of the strobe cycle, so CMP arrived
about 6.5 ns after the rising edge that ends it, and the SAR's decision, the rounding
adder and the register-file write behind CMP need 6 to 7 ns at that corner. Selecting
between both precomputed outcomes with CMP last still missed by 2.5 ns. CMP is now
registered at the end of the strobe cycle, and the decision is taken in one more idle
cycle, so a comparison takes 37 cycles, the trim search 530 and each word search 444. The
flow then met setup by 0.42 ns and hold by 0.24 ns (CI run of commit ad09a85).

The same run showed three smaller faults. Adders mapped to the kit's full-adder cells
rippled for over 4 ns at the slow corner, so adders are mapped to plain gates. The
read-back port, which runs from rd_addr to rd_data without a register, failed with half a
period on its output, and it and the status outputs are now budgeted like inputs of
registers on the next rising edge (2 ns). Repair after global routing spent over 200 s on
the CMP paths and once left the incremental router stopped at GRT-0232, so it is skipped
and setup is repaired to a 0.5 ns margin once the clock tree is built.

## Extracted core with its fingers joined

Magic's extraction lists each finger of a multi-finger device as its own device, and
that, more than the capacitors, made the extracted core dear in the whole-DAC benches
(note "Extracted core in the whole-DAC benches"). layout/reduce_extracted.py now joins the
parallel fingers of Magic's netlist into one device of nf fingers with their junction
areas on their own nets, drops the 112 shorted dummies and joins capacitors between the
same two nets, which gives 78 devices (the schematic's own sizes) and 696 capacitors
holding all of the 698 fF. The models configuration names it with the array's extracted
key, and the sign-off matches it against the schematic. Two full-scale step runs at tt
(-40 C and 85 C, four runs sharing the cores) took 507 s and 473 s with it and 481 s and
443 s with the schematic array and its top-level wire load, 6 % more, and settled in 0.867
and 0.821 ns against 0.848 and 0.825 ns. The top-level wire load that stood in for the
layout is gone. In the CI run of commit ad09a85 the six calibration decks (1,032 cycles
now that a comparison takes 37) took 2,707 to 2,983 s, against 2,542 s at most for 1,010
cycles with the schematic array in the run of b9e057b, and the whole CI run took 5,446 s.

## Clocked DC decks replaced by operating points

The dnl and tone benches took every cell current from a clocked DC deck of 255 cycles,
600 to 740 s of one core each and nine of them in a CI run. The same netlist now gives
the currents as operating points. benches/kuscal_bench.py reads benches/harness.spice,
drops the d_cosim instance and its two bridges, and drives the same 44 resistors into
the latch inputs from static sources. CLK is low at an operating point, so every latch is
open and follows its input, and no MOS instance is added or moved, so the seed draws the
same die. Each state is set by `alter` within one ngspice process.

Run once at tt, sample 1, trim 14, on the extracted core and the first release's cells,
the clocked deck of commit ad980ec and the operating points of the new dnl bench gave
these differences (operating point less clocked). The clocked deck took 501 s and the 62
operating points 68 s.

| cells | largest difference | note |
|---|---|---|
| MSB, 15 cells of 125 uA | 0.020 uA (0.010 LSB) | every cell lower by 0.011 to 0.020 uA |
| ULSB, 7 cells | 0.005 uA | |
| LLSB, 3 cells | 0.015 uA | |
| CALDAC, 6 bits | 0.019 uA | bit 0 of 0.43 uA, the others within 0.002 uA |
| rounding cell | 0.001 uA | |

The agreement check between the clocked calibration run and the operating points,
which both measure MSB cell 1 and L at the reset trim and words, read 0.002 % and
0.033 % in that run. model_gap fell from 0.011 to 0.015 LSB to 0.004 LSB.

Two faults were met on the way. ngspice writes its gmin-stepping notes to standard error
in the middle of a printed line, so the currents are written by `print ... >> points.txt`
and never read from the log. Every point spent about 40 % of its time in a direct Newton
attempt from zero that always failed, so the decks set `option noopiter` and go straight
to gmin stepping, which gave the same currents to 12 digits.

## Operating points by continuation

Each operating point started from scratch and stepped gmin, which cost 3 to 5 s of a
core for every state of the whole DAC. The states of one supply and temperature are now
one DC sweep of a state index: every static source is a B-source whose value is a table
of that index, and VLOADP and VLOADN keep their plain sources with a swept source in
series. Each point then starts Newton from the one before. On the caldac bench at tt a
run fell from 4.0 to 4.5 minutes to 1.5 to 1.7 minutes, and on the drift bench at tt
from 16.5 minutes to 10.5 to 11.4 minutes (runs outside CI). Every current of the
caldac bench lies within 25 pA of a separate op of the same state, and of the drift bench
within 1.1 nA (0.0006 LSB, at 1.98 V and 85 C). A reltol of 1e-5 brings the drift bench
within 52 pA for about a third more time a point, and was not taken.

| failure | cause | fix |
|---|---|---|
| a sweep that stepped gmin at every point | in ngspice-45 a sweep whose first point needs gmin stepping fails Newton at every later point, and `option noopiter` makes every point step gmin | the first state of each sweep is solved by op in a run of its own, and the sweep starts from nodesets at that solution without noopiter |
| points up to 1.3 nA from the op of the same state | a point reached from its neighbour stops within reltol 1e-3 of a different iterate | the sweeps converge at reltol 1e-4, which cost no time |
| a KLU sweep that stopped with "out of memory" | nodesets on nodes that a top-level source drives | those nodes take no nodeset |

A point in mid-sweep that needs gmin stepping leaves most later points of its sweep
stepping gmin too, which the drift bench meets at -40 C (24 of 32 points at 1.62 V and
-40 C on sample 1 at tt), and nodesets make every matrix load about five times slower on
the whole DAC. The 24-copy mismatch deck of the model bench took 1,507 s as a sweep
against 678 s as separate ops, so it still solves each state by op. The dnl bench's
points at the reset trim are a sweep of their own for the same reason: appended to the
DC sweep at the stored trim, they stepped gmin at 66 of its 94 points at ss_cold, sample
1, and took 351 s on an idle machine, about what the two sweeps took in the CI run of
3a97b23 with every core busy (367 s). dnl_raw and the cells were the same to the printed
digits (a trial outside CI on the extracted core of a75d14d).

Two other speed-ups were tried and dropped. KLU in the cosim transient stopped at its
first step with "timestep too small" at a latch input, so the clocked decks keep the
default solver. On the trial netlist with MSB sources at L = 3 um, KLU's gmin stepping
failed at ss_cold on some states and fell back to a transient operating point, while the
default solver's dynamic gmin stepping converged at every state, so a future change of
the array may need KLU taken out of the sweeps' first states.

## Words that held only where they were stored

With words stored at one supply and temperature, every MSB transition of the first
release moved by up to 1.45 LSB at the other ends of 1.62 to 1.98 V and -40 to 85 C
(operating points of the nominal die, trim 16, every word 32). Every source's drain sat
one switch V_GS below VDD, and the MSB sources (L = 1 um) have far more gds/Id than the
lower segments' (L = 8 um). A cascode on VBC now holds the drain of every cell of the
array and the CALDAC, and the MSB and LSB diodes carry the same cascodes, so each sits at
its cells' drain voltage. The alternative, switch drivers whose high level does not follow
VDD, needs a regulated rail for 39 latches, which is a feedback loop with its own
stability case, while a cascode is open loop and costs 0.5 um of length a cell.

Cascodes alone left about 0.4 LSB over temperature, because the two diodes were fed
through different mirrors whose drain voltages moved apart. Both feeds now come from one
LVT PMOS bank of 4 um length, each leg cascoded from VBP, and one IREF sink feeds the bank,
so an error of the sink cancels between the feeds. The worst change of any transition
on the nominal die is now 0.019 LSB at tt, 0.023 LSB at ss and 0.028 LSB at ff
(schematic operating points of the whole top, run outside CI). The drift bench holds the
row dnl_drift on seeded dies with the model's own words.

Five sizing failures were met on the way, each on schematic operating points.

| failure | cause | fix |
|---|---|---|
| MSB diode cascode 0.07 V beyond Vdsat at 85 C | the first VBC diode (W 1, L 4) sat far from its zero-temperature-coefficient point, so VBC rose 0.1 V from -40 to 85 C | LVT cascodes and a VBC diode of W 0.84, L 2.2, which holds VBC at 1.04 to 1.11 V and every source's drain at 0.33 to 0.43 V |
| 16-unit trim leg's cascode 0.07 V inside triode at ss, -40 C | the standard 0.42 um PMOS steering switches barely turned on | LVT steering switches of graded width at L = 0.35 um, the shortest LVT PMOS the kit's models bin |
| an LVT switch out of saturation at 1 I_u and below, ff, 85 C | the low threshold leaves too little V_GS at small currents with the drain at VDD - 0.45 V | only the MSB switches are LVT; the lower cells and the CALDAC keep standard switches |
| trim code 16 at -1.05, -0.61 and -1.41 LSB at tt, ss and ff | the shared bank moved the ratio of the two feeds | MSB diode source narrowed to W = 63.4 um, and the sink to W = 31.7 um to centre full scale again |
| VBP near 0 V | the first VBP diode (LVT, W 0.42, L 8) could not carry 12.5 uA | W = 1, L = 1, which puts every bank leg's drain 0.43 to 0.60 V below VDD |

The headroom at ss, 1.62 V and -40 C with the outputs at VDD - 0.45 V is 0.21 V beyond
Vdsat for the MSB source, 0.26 V for its cascode and 0.34 V for its switch. The
rounding cell's switch has the least saturation margin, 0.05 V at ff, 1.62 V and 85 C.

## Cascoded core

The core was redrawn with each MSB half's LVT cascode in a row of its own directly above
its source half, and every lower cell's cascode in series with its unit finger on the
same diffusion. Magic's and netgen's LVS merges parallel devices but not series ones, so
every node between a source and its cascode is contacted and joined per cell. Four
faults were met.

| failure | cause | fix |
|---|---|---|
| 30 metal1 width errors and 30 open cascode sources in the top half | the jumper procedure's arguments were reordered and the top-half call kept the old order | the call was corrected |
| 40 licon.8a and 450 licon.9 and psdm.5a errors | a tie contact left 0.05 um of poly above it, and a substrate tap 0.15 um from a gate bar put its implant too near the bar's contacts | the contact moved 0.08 um into its tab, and the tap gap is 0.2 um |
| a build that seemed to pass on an old layout | a Tcl error in the script leaves Magic exiting with status 0 and the previous GDS in place | the drawing runs inside `catch` and exits 1 on any error |
| about half the cascodes reversed in the benches' netlist | layout/reduce_extracted.py oriented drain and source by sorting Magic's internal net names | the source is now the terminal nearer the bulk, counted through transistor channels |

The core is 57.6 x 109.2 um (6,291 um^2 drawn, against 56.4 x 96.8 um before) with
1,307 fF of extracted wiring capacitance, and signoff/core.toml passes on it.

## Logic power from simulated activity

The flow bench reported logic power under an invented activity, every input toggling on
a tenth of the cycles. It now simulates the routed netlist in Icarus with the kit's
functional cell models, once converting the 10.16 MHz tone of the tone bench and once
through the whole of command 3, and OpenSTA reads each VCD before it reports power. Two
faults were met. The testbench used a variable in a task before declaring it, which
stopped the compile, and the tone's first code change fell into the VCD's initial values,
so every code bit showed 511 transitions in 512 cycles until one more sample was applied
on the closing edge.

## Drift of a mismatched die

With the cascoded cells the nominal die drifts by 0.03 LSB at most, but the first drift
runs on seeded dies gave 0.119 and 0.163 LSB at tt (drift bench, both samples, extracted
core, run outside CI at commit f565919). Fitting each transition's change against its
MSB cell's own error (the cell less the MSB mean, from the same bench's operating points)
explains all of it to within 0.015 LSB.

| sample | 1.62 V, -40 C | 1.62 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C | cell errors (LSB) |
|---|---|---|---|---|---|
| 1 | +0.161 x error + 0.038 | -0.090 x error - 0.048 | +0.156 x error + 0.060 | -0.093 x error - 0.029 | -0.67 to +0.66 |
| 2 | +0.157 x error + 0.010 | -0.086 x error - 0.032 | +0.151 x error + 0.034 | -0.089 x error - 0.012 | -0.54 to +0.52 |

Every MSB cell's mismatch error is 16 % larger at -40 C and 9 % smaller at 85 C than at
27 C, and supply does not enter. The error is mostly a threshold mismatch times gm/Id,
and gm/Id at a fixed current falls as mobility falls with temperature. A word stored at
one temperature therefore holds the cell's error at that temperature only. Calibrating
at -40 C and converting at 85 C, as ss_cold asks, scales the change by about a quarter of
the cell's error. The cure is a lower gm/Id in the MSB sources at the same gate area: a
longer L at the same W x L keeps sigma(V_T) and halves gm/Id at twice the length, which
halves both the error and its drift but costs about 0.2 V of headroom. That is the next
attempt, and dnl_drift stays in signoff/pending until it is made.

## MSB sources three times longer

The second attempt at dnl_drift drew every MSB source and the MSB diode at W = 32 um,
L = 3 um, four times 8 um fingers as before. The kit models mismatch as a threshold
shift alone (A_VT of 3.36 mV um for nfet_01v8, 10.9 mV um for pfet_01v8_lvt), so a
cell's error is its threshold shift times gm/Id, and the stored word drifts by that shift
times the change of gm/Id over temperature. In strong inversion that product falls as
1/L at any width. A seeded trial of 45 single MSB cells gave these figures (the bias
block and cells alone, each longer source's cascode gate raised by a bench source to keep
its headroom, ss, seeds 1 to 3, run outside CI):

| MSB source | sigma of a cell's error | sigma of its change, -40 to 85 C | extra Vdsat at ss, -40 C |
|---|---|---|---|
| W 32, L 1 (as built) | 0.38 LSB | 0.058 LSB | |
| W 32, L 2 | 0.20 LSB | 0.038 LSB | 0.06 V |
| W 32, L 3 | 0.13 LSB | 0.027 LSB | 0.10 V |
| W 24, L 4 | 0.10 LSB | 0.023 LSB | 0.20 V |

At L = 3 um the VBC diode was lengthened to L = 2.6 um, which leaves the MSB source
0.16 V and its cascode 0.22 V beyond Vdsat at ss, 1.62 V and -40 C with the outputs at
VDD - 0.45 V, and every cascode 0.10 V at ss and 85 C. The VBM decoupling was dropped,
because the MSB gates alone hold 9.5 pF and the time constant grew to 5.4 to 7.1 ns.
The core was redrawn with the MSB pitch following the gate length: 107.4 x 109.2 um
(11,775 um^2 in the sign-off's area figure, against 6,333), DRC and LVS clean.

The drift bench on the schematic array at ss_cold gave 0.183 and 0.169 LSB on samples 1
and 2, against 0.261 and 0.203 LSB at L = 1 um, and settling was 0.90 and 0.83 ns
(step bench on the schematic, ss_cold, both temperature ends). Both ran outside CI on a trial netlist that was
not landed. The row is still missed, because most of what is left moves every
transition together: at 1.62 V and 85 C the 15 transitions of sample 1 moved by
-0.105 LSB on average, each within 0.08 LSB of that. The nominal die accounts for
-0.034 LSB of it. The rest is the mismatch of the bias's own mirrors, which sets the
ratio of the MSB mean to the lower segments and drifts the same way. A 1 mV threshold
shift in each bias device, on the nominal die at ss, moves every transition as follows:

| device | change per mV, -40 to 85 C | sigma(V_T) | drift sigma, L = 1 um | drift sigma, L = 3 um |
|---|---|---|---|---|
| XDM, MSB diode | 0.180 LSB (L = 1), 0.140 LSB (L = 3) | 0.42 mV, 0.24 mV | 0.076 LSB | 0.034 LSB |
| XPF, fixed LSB feed | 0.130 LSB | 0.49 mV | 0.064 LSB | 0.064 LSB |
| XPO, MSB feed | 0.135 LSB | 0.24 mV | 0.032 LSB | 0.032 LSB |
| XDL, LSB diode | 0.152 LSB | 0.15 mV | 0.022 LSB | 0.022 LSB |
| all four | | | 0.107 LSB | 0.082 LSB |

The change was not landed. At L = 3 um the MSB cells match to 0.17 to 0.21 % without
calibration, a third of the first release, so the array is no longer far smaller than
intrinsic matching would need, and the core grows by 86 % while the row is still missed.
Holding 0.15 LSB on two samples at each corner needs a drift sigma near 0.06 LSB for a
transition, which mirrors reach only at several times their present length in the bias
and the array alike. The third attempt therefore aims at a correction that follows the
drift instead: a CALDAC step and an LSB bias whose temperature law tracks gm/Id of the
MSB sources, so that a stored word and trim keep cancelling their errors.

## Bias bank at four times the area

The second attempt's note planned a correction whose temperature law follows gm/Id of
the MSB sources. It was not built, because such a law follows the MSB sources' errors
alone (see below), while at L = 3 um most of what was left moved every transition
together and came from the bias. The third attempt went after the bias's share instead.
On the trial netlist of the second attempt (MSB sources and diode at L = 3 um, VBC diode
at L = 2.6 um, no VBM decoupling), every device of the PMOS bank (the diode, the MSB and
fixed LSB feeds, the five trim legs, the VBC feed and the cascodes under them) was drawn
at twice its width, and the mirror devices at L = 8 um against 4, so each has four times
its gate area, half its threshold sigma and the same W/L, Vdsat and headroom. Fingers
stayed at 7.6 um and the trim legs' at 0.42 um. The bank's mirror devices grow from
about 3,200 to 12,800 um^2 of gate.

The drift bench on the schematic array at ss_cold (`signoff sim signoff/kuscal.toml drift
--corner ss_cold --schematic`, run outside CI on a trial netlist that was not landed) gave
0.252 LSB on sample 1 and 0.216 LSB on sample 2, against 0.183 and 0.169 LSB for the
second attempt and 0.261 and 0.203 LSB for the landed design. The same bench on the
nominal die explains why (benches/drift.py run by hand at ss_cold on the same schematic
netlist, with the sign-off's header but its mismatch switch off, outside CI): every
transition moved by +0.19 LSB at 1.62 V and 85 C and by +0.22 LSB at 1.98 V and 85 C,
against -0.034 LSB at 1.62 V and 85 C for the second attempt. The bank (with the VBC feed) is the only change from the second
attempt's netlist, so its longer devices moved the nominal ratio of the MSB current to
the lower segments' over temperature; which leg moved was not traced. Less that nominal
shift, the common move of the 15 transitions was -0.036 LSB on sample 1 (about half the
second attempt's -0.07) and -0.089 LSB on sample 2, and each transition lay within 0.08
to 0.095 LSB of that mean. With the nominal shift brought back to zero, the two samples
would therefore sit near 0.13 and 0.17 LSB: still over 0.15 on one sample, with 86 %
more core and four times the bank.

| failure | cause | fix |
|---|---|---|
| sample 1 gave no figure: "an operating point of steps start fell back to a transient" | with the longer MSB sources, KLU's gmin and source stepping failed on the first state at 85 C and at 1.98 V | the trial ran its operating points without KLU; the landed benches keep KLU, because their netlist converges with it |
| a nominal shift of +0.2 LSB at 85 C | the bank at L = 8 um, its only change; which leg moved over temperature was not traced | not pursued, because the mismatch part alone misses the row on sample 2 |

### Why stored words cannot hold 0.15 LSB here

The kit models mismatch as a threshold shift, so every cell's error at the calibration
temperature is its shift times gm/Id. gm/Id at a fixed current falls with temperature
in weak and strong inversion alike: the MSB cells' errors were 16 % larger at -40 C and
9 % smaller at 85 C than at 27 C ("Drift of a mismatched die"). A stored word cancels
the error at one temperature and leaves that change of it at the other end, and the
bias mirrors and lower segments add theirs to every transition. The CI run of a624407
shows this on every die (dnl bench and drift bench, same seed, extracted core):

| die | DNL at the stored trim, every word at 32 | dnl_drift | ratio |
|---|---|---|---|
| tt sample 1 | 0.838 LSB | 0.163 LSB | 0.19 |
| tt sample 2 | 0.651 LSB | 0.119 LSB | 0.18 |
| ss_cold sample 1 | 0.774 LSB | 0.261 LSB | 0.34 |
| ss_cold sample 2 | 0.634 LSB | 0.203 LSB | 0.32 |
| ff_hot sample 1 | 0.708 LSB | 0.233 LSB | 0.33 |
| ff_hot sample 2 | 0.558 LSB | 0.174 LSB | 0.31 |

Words stored at tt see at most 67 C of change, and at ss_cold and ff_hot the full
125 C, so the ratio is about 0.19 and 0.33. Holding 0.15 LSB at ss_cold and ff_hot
therefore needs a DNL at the stored trim of about 0.45 LSB or less, better than the 0.5 LSB
that the specification asks of the calibrated DAC: an array whose DNL needs no
calibration at all. All three attempts follow that line. Cascodes (the first) removed the
supply and drain-voltage terms, and longer sources (the second) and a larger bank (the
third) cut the threshold errors that are left, each at a large cost in area and each
still over 0.15 LSB on a seeded die. A correction whose own temperature law follows
gm/Id could hold the MSB sources' errors, but the transitions also carry the lower
segments' and the PMOS bank's errors, whose devices sit at other inversion levels and
types, so no single law follows their sum. The row stays in signoff/pending with its
best figure, 0.119 to 0.261 LSB on the landed design.

## Bench faults met with the new benches

| failure | cause | fix |
|---|---|---|
| the model bench gave no figure in the CI run of 825f416 | its 24-copy mismatch deck of the cascoded bias took 29 minutes of a loaded core at tt and met the bench's 30-minute limit, and four drift runs met theirs | the deck solves with KLU (428 s at ff_hot on an idle machine, `signoff sim` run at commit c5ac700), and the model and drift benches have 75 and 60 minutes |
| the model bench stopped with "i(vap1) was printed 26 times, not 27" | a gmin-stepping note on standard error landed in the middle of a printed line | ngspice's standard error goes to ngspice.err, apart from the printed values |
| the tone bench stopped on a code held one cycle | the agreement check measured every labelled code of the tone run, not only the agreement codes | only the agreement codes are measured |
| the tone bench stopped without SIGNOFF_SEED | a run without mismatch samples has no seed for the modelled comparator's offset | such a run draws from a fixed seed of its own |
| the hold row could not be judged at tt | both samples printed 0.0009 LSB to four places, and the sign-off refuses identical samples | the figure is printed to six places |
