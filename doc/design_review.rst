Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
and recomputing its budgets against the specification. Each row below gives the failing
case, its severity, the fix that the design now carries and the test or run that covers
it. Rows R14 and R15 come from the model of the searches, which was written after the
review, R16 from the first transistor runs of the whole DAC, and R17 to R28 from a
review of those runs. R29 comes from a second reading of the plan, and R30 and R31 from
writing the datasheet, and R32 from the logic's first run through the stock flow. R33 to
R46 come from the review of the first release, which read the netlists, benches, logic
and datasheet again and ran the bias, array, CALDAC and route at five supply and
temperature points.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A SAR floors its result. Code 1 with an ideal word of 32.96 stores 32 for any offset
       near a whole step, 0.24 LSB short, and near the CALDAC's major carry with one step of
       CALDAC DNL the transition reaches 0.5 LSB.
     - serious
     - Each search runs in both orientations and stores floor((a + b + 1)/2). A rounding
       cell of I_u/16 joins the side the search does not move. The CALDAC's 8 I_u and
       4 I_u cells are sized for 0.2 % and 0.3 % (budget 0.5 % and 0.7 %).
     - model test ``test_word_within_three_quarter_step`` (ideal word and offset swept);
       the dnl bench's ``dnl_cal_lsb``
   * - R2
     - Mismatch is drawn in the order ngspice expands instances, so a DC deck without the
       transient deck's extra instances describes another die, and the stepped DNL shows
       the raw error.
     - serious
     - Every deck of a command bench is written by one function (``Runs.deck`` in
       ``benches/kuscal_bench.py``) and differs only in its command file and stop time.
     - the dnl and tone commands exit non-zero unless MSB cell 1 and L agree within 0.1 %
       between their decks
   * - R3
     - SELA and SELB switched on the logic's edge while the cells switched one edge later,
       so the windows held 14 and 1 cycles of X.
     - serious
     - Every control goes through a kuscal_latch, the array idles on AN for two cycles on
       each side of a window, and SELA and SELB change only while it idles.
     - the logic bench checks every calibration cycle against the window table; the dnl
       bench prints one window's integrator drop beside 15 cycles x I / C, with C read
       from the kit's MIM at the corner (integrator_ratio)
   * - R4
     - A 4 mV comparator offset is 5 to 6 trim codes, so a trim search pins at 0 or 31
       near a range end and nothing flags it.
     - serious
     - Comparator offset budget of 2 mV at 3 sigma, trim range of +-5 %, and cal_clip set
       when either trim search ends at 0 or 31.
     - logic bench cases "trim clip high" and "trim clip low"; the model bench's clip
       rate over 500 dies at every corner, with the comparator offset and noise of its own
       seeded comparator runs
   * - R5
     - At ss_cold the MSB sigma(I)/I grows to 1.35 % and the 3 sigma walk clips the CALDAC
       range.
     - serious
     - MSB source of 32 x 1 um, 0.8 % at ss -40 C in a 60-device Monte Carlo of the kit's
       mismatch model.
     - the model bench's clip rate at every corner (500 dies, with sigma(I)/I from its own
       24 seeded copies of the array)
   * - R6
     - The model built words 2 to 15 from its own trim and code-1 word, which moves every
       transition by up to 0.25 LSB, beyond model_gap.
     - serious
     - The DC run is loaded with the transistors' trim and w[1], the model chain starts
       from the transistors' w[1], and the load port takes the trim code.
     - the model_gap row; the dnl bench prints both trims and both code-1 words
   * - R7
     - The diode's drain sits near 0.8 V and the cells' drains near 1.1 V, so with short
       sources the full scale runs several percent off.
     - serious
     - Sources of 1 um length. The full-scale budget is held by the fs_current row at
       every corner.
     - the fs_current row at tt, ss_cold and ff_hot
   * - R8
     - The INL budget added 1 sigma terms, so the yield fell to 85 to 93 %.
     - serious
     - ULSB cells of 16 x 8 um and LLSB and dummy units of 2 x 8 um, INL budgeted as a
       model percentile.
     - the inl_yield row at every corner (model bench, 500 dies)
   * - R9
     - The sign-off run did not fit 30 minutes.
     - serious
     - One dnl run per corner and seed prints every dnl figure, bridges drive the latches
       through 1 kohm, and the planted circuit fault aims at the dc bench.
     - the timed dnl run in the design notes; CI's total time in the README
   * - R10
     - The claim of 250 times less gate area used the textbook 3 sigma bound.
     - minor
     - The claim is about 15 times, as measured by the model: the bench finds the MSB
       sigma(I)/I at which a design without trim or CALDAC reaches the same INL and DNL
       yield.
     - the model bench's msb_area_ratio at every corner (printed)
   * - R11
     - At ff_hot with the MIM low a window drops an integrator by 0.41 V, past the 0.35 V
       that the switches were budgeted for.
     - minor
     - Switches held saturated to VDD - 0.45 V; resolution stated as 1.0 mV a step.
     - the dnl bench at ff_hot and ss_cold
   * - R12
     - The trim step was written as 0.27 % of L and as 1/6 LSB.
     - minor
     - One value, 0.32 % of L (0.21 I_u).
     - none needed
   * - R13
     - A PMOS diode in the LSB bias leaves its trim legs 0.3 V at ss -40 C and 1.62 V.
     - minor
     - The LSB feed uses pfet_01v8_lvt for its diode and legs.
     - the bias bench's rows and the fs_current row at ss_cold; the model bench's trim
       law at ss_cold (monotonic, which it checks)
   * - R14
     - With a fixed comparator offset the swapped pair and rounding cell leave a mean word
       error of -0.25 to +0.25 step, not zero. With nominal cells and no offset every
       word lands 0.59 step low, a systematic -0.15 LSB at every MSB transition.
     - minor
     - None. The error stays inside the +-0.75 step bound and inside the 0.19 LSB rounding
       term of the DNL budget.
     - model test ``test_word_bias_depends_on_offset``
   * - R15
     - The rounding cell is 0.30 of a trim step (I_u/16 against 0.21 I_u), so the stored
       trim reaches +0.80 step above the ideal one, past +-0.75.
     - minor
     - The rounding cell stays in the trim's X for 12 of the 15 window cycles, so it adds
       0.24 of a trim step (``rtl/kuscal_pattern.sv`` and the model's ``search_trim``).
     - model test ``test_trim_within_three_quarter_step``; logic bench window check
   * - R16
     - The comparator preamp's tail devices sat on VBM with their enable switch at the
       source, so EN rising or falling moved VBM by about 9 mV for about 1 us. At tt,
       sample 1, the transistors' trim ended 4 codes below the model's and the words
       clamped at 0 from code 7 (calibrated DNL 1.16 LSB).
     - serious
     - The preamp takes its tail from its own diode, fed through a poly resistor and a
       switch that EN closes, and no node of kuscal_cmp touches VBM or VBL.
     - the dnl_cal_typ and dnl_cal rows; the bias bench's rows bias_vbm_en and
       bias_vbl_en
   * - R17
     - VBM sat behind a triode filter of tens of kilohm with a 0.4 us time constant, so
       every charge put on it recovered over microseconds and the first trim comparisons
       ran 3.5 mV low.
     - serious
     - The filter device is gone. VBM comes from a 250 uA diode, five times IREF through
       4 um mirrors, with about 3 pF of decoupling (time constant near 2.5 ns), and it
       feeds the MSB cells alone.
     - the bias bench's rows bias_vbm_en and bias_vbl_en (50 uV or less at EN's edges);
       the dnl_cal_typ and dnl_cal rows
   * - R18
     - Every code change kicked VBM by 20 to 50 uV and VBL by about 30 uV, which recovered
       over hundreds of nanoseconds, so the output moved by 5 uA between the first and
       second cycle after an MSB transition.
     - serious
     - The stiff VBM of R17.
     - the hold bench's row hold_settled (second cycle within 0.05 LSB of the value 20
       cycles later, both seeded samples, every corner)
   * - R19
     - The model built its cells from I_P alone while the DNL is on I_P - I_N, so it
       missed the differential steps by up to 0.29 LSB.
     - serious
     - Each model cell is half the step it makes in I_P - I_N in the DC run
       (``cells_from_dc`` in ``benches/kuscal_bench.py``).
     - the model_gap row at every corner
   * - R20
     - A mis-trim of 2 to 4 codes on transistors was only printed, and the model's words
       absorbed it.
     - serious
     - The DC run measures the rounding cell, L at the trim codes either side of the
       stored one and each CALDAC bit against a baseline next to it. The dnl bench prints
       the stored trim and code-1 word less the ideal values of the same currents, in the
       measured local step, and holds them to the search's own span plus 0.4 step
       (doc/design_notes.md, "Trim and word tolerance").
     - the rows trim_error (-1.1 to +1.2 step) and w1_error (+-1.15 step) at every
       corner with both samples
   * - R21
     - One dnl run costs about 75 minutes with the cores shared, so CI cannot meet its
       30-minute aim.
     - serious
     - CI's budget is 100 minutes on 8 cores. The aim is stated as missed in the README.
     - the CI time in the README
   * - R22
     - The CALDAC's two smallest cells use 0.5 um and 1 um wide devices, which run 20 %
       and 11 % weak.
     - minor
     - The I_u/4 and I_u/2 cells are four and two 2 x 8 um unit fingers in series. They
       still run 9 % and 6 % weak at tt, from the raised sources of the upper devices,
       and the excess step at the major carry falls from about 0.6 to 0.3 step.
     - the CALDAC bits that the dnl bench prints at every corner; the dnl rows
   * - R23
     - The comparator's decks carry their own runner and corner table, and the 2 mV offset
       budget is held by no row.
     - minor
     - The runner is gone. The decks are benches of the sign-off (cmp_decision, cmp_noise
       and cmp_offset).
     - the rows cmp_offset (20 seeded samples, 3 sigma) and cmp_noise at every corner,
       cmp_offset_low_supply at ff_hot and 1.62 V, cmp_decisions and cmp_resolve
   * - R24
     - A 50 uA diode cannot hold VBM at 10 ns with any decoupling, and the step bench
       compares each point with the same phase three periods later, which cannot see a
       slow tail.
     - serious
     - VBM from the 250 uA diode of R17. The step bench holds code 1023 for 1 us and
       compares each point with the same clock phase 100 periods later.
     - the settling row at ss_cold, -40 C and 85 C, in CI on the extracted core
   * - R25
     - The comparator matches cells with their drains 0.1 to 0.15 V lower than in
       conversion, and a cell output resistance near 180 kohm puts the chip's own words
       0.24 to 0.37 LSB off.
     - serious
     - The MSB cell's DC output resistance through its switch is 1.77 Mohm or more on
       the extracted core (lowest at ff_hot), so the lower drain voltage moves a cell by
       0.08 uA at most, which the tolerance of the trim and word rows covers.
     - the core_rout row of signoff/core.toml (1.3 Mohm or more, extracted core, every
       corner); the w1_error row; the model bench calibrates its dies on the cells as the
       comparator sees them (drain 0.17 V below VDD) and converts with the conversion
       drain
   * - R26
     - Long holds and extra DC codes in the dnl chain push CI past its budget.
     - serious
     - dnl_raw and the DNL at the stored trim come from operating points, the step deck
       steps only the calibrated words, and the long holds run in the hold bench beside the
       dnl chain.
     - the CI time in the README
   * - R27
     - VBL carries about 9 pF of gates, so a 10 ns time constant would need a diode of
       0.3 to 0.5 mA.
     - serious
     - VBL keeps its 62.5 uA diode and its 35 ns budget, which the trim's 16 settling
       cycles need.
     - the bias_vbl_en row; the trim_error row
   * - R28
     - The trim's stored result spans -0.70 to +0.80 step, so a fixed +-0.75 bound would
       reject a correct trim, and IREF leakage into a real source moves full scale.
     - minor
     - The trim and word rows use the step measured next to the stored result and a
       stated tolerance. The bench's IREF has 10 Mohm of source resistance.
     - the trim_error and w1_error rows; the fs_current row
   * - R29
     - A transistor trim two steps off (for example from switching charge on the bias)
       was compared with the model only in print. The model started from that trim and
       found words that absorbed the error, so dnl_cal and model_gap passed on two seeds
       while on chips a word at code 11 would clip.
     - serious
     - The same fix as R20: the trim and code-1 word are rows of their own against the
       ideal values of the same DC currents. A two-step mis-trim reads at least 1.3 steps.
     - the trim_error and w1_error rows
   * - R30
     - A trim search alone (command 1) moves TRIM from its last trial to the stored code on
       the edge where CAL falls, so VBL is still settling in the first conversion cycles.
       No bench converts straight after a calibration in the same run.
     - minor
     - None in the circuit. The datasheet tells you to discard 16 cycles after busy falls
       and after every trim written through the load port, the time that every trim
       trial and every bench allows VBL.
     - the trim search's own 16-cycle wait, which the trim_error row judges; the dnl and
       tone benches, which wait 16 cycles after loading the trim
   * - R31
     - cmd_start is taken on every edge at which busy is low, so a command still held high
       when busy falls starts again.
     - minor
     - None in the logic. The datasheet asks for cmd_start high for one cycle.
     - the logic bench's command cases, which hold cmd_start for one cycle
   * - R32
     - STB reaches the comparator at the falling edge in its cycle, and the SAR decided on
       CMP at the next rising edge, so CMP had half a period for a decision path of 6 to
       7 ns at the slow corner. The flow missed setup by 3.32 ns.
     - serious
     - CMP is registered at the end of the strobe cycle and the decision is taken in one
       more cycle (37 cycles a comparison).
     - the flow_setup row (slow and fast Liberty, 5 % derate); the logic bench's cycle
       checks of every comparison; the dnl bench's search cycle counts (530 and 444)
   * - R33
     - Stored words held only at the supply and temperature of their calibration. Every
       source's drain sat one switch V_GS below VDD and the MSB sources are short, so on
       the nominal die the MSB transitions moved by up to 1.45 LSB between the ends of
       1.62 to 1.98 V and -40 to 85 C.
     - serious
     - Every cell of the array and the CALDAC is cascoded on VBC, referred to VSS, and the
       MSB and LSB diodes carry the same cascodes. The datasheet states the conditions
       within which stored words hold.
     - the drift bench's row dnl_drift (both samples at three corners)
   * - R34
     - The two 65 pF integrators are 64,800 um^2 of MIM, 12 times the drawn core, while the
       calibration saves about 6,700 um^2 of MSB gate, and the datasheet gave no area.
     - serious
     - The datasheet has an area table of every block and states the saving as MSB gate
       area alone. The smaller integrators are not built yet.
     - not yet covered: the integrators are the next work (signoff/pending)
   * - R35
     - The stepped DNL used words 2 to 15 that the model found with an ideal comparator on
       the cells at the conversion drain, which flatters the chip by 0.05 to 0.1 LSB.
     - serious
     - The dnl, tone and drift benches search on the cells as the comparator sees them
       (IOUTP held 0.17 V below VDD and IOUTN at VDD, from operating points), with a
       comparator offset drawn from the run's seed at 2 mV at 3 sigma and 200 uV rms of
       noise, the limits of the comparator rows.
     - the dnl rows; the drift bench
   * - R36
     - Command 3 went from the trim search straight into the first word comparison while
       TRIM moved to the stored code, and the dnl bench ran commands 1 and 2 apart.
     - serious
     - The sequencer holds the stored trim for 16 cycles before word 1 (command 3 takes
       7,206 cycles). The dnl bench issues command 3 and reads the trim and w[1] back a
       fixed 992 cycles later.
     - logic bench case "stored trim held before word 1"; the trim_error and w1_error rows
   * - R37
     - IREF's tolerance was nowhere stated, and the macro alone spans several percent of
       full scale over the corners.
     - minor
     - The datasheet gives the macro's own full-scale spread at exactly 50 uA, and states
       that a die's mismatch and any IREF error move full scale further.
     - the fs_current row at three corners and the corner crossings' dc figures
   * - R38
     - Power-up was never simulated.
     - minor
     - The datasheet states the wait after VDD and IREF are valid, from the review's ramp.
     - none needed
   * - R39
     - T0 to T4 reach the bias without a latch, against the datasheet; logic power used an
       invented activity; the clock feedthrough was not printed; the step and hold benches
       run on reset words; the tone bench searched with the nominal trim law.
     - minor
     - The datasheet says that T0 to T4 are not latched. Logic power comes from simulated
       activity of a tone and of command 3. The step bench prints the feedthrough. The
       tone and drift benches search with the trim law their own operating points
       measure. The step and hold benches load words alternating 0 and 63, so the whole
       CALDAC switches at every transition they measure.
     - the flow bench's logic_power_tone_mw and logic_power_cal_mw; the step bench's
       feedthrough_uv; the tone bench; the settling and hold_settled rows
   * - R40
     - CI took 91 to 107 of its 120 minutes, and the clocked DC decks (255 cycles, 600 to
       740 s each) did work that operating points do in seconds.
     - serious
     - The DC benches are operating points of the same netlist with the logic replaced by
       static sources, and the CALDAC fault aims at the caldac bench's carry row.
     - CI's time in the README
   * - R41
     - A fixed current into CALBUS has no headroom while CALBUS idles at VDD, and the
       residual of a word window spans about 40 uA.
     - serious
     - Belongs to the smaller integrators, not built yet.
     - not yet covered
   * - R42
     - Operating points of the transient harness see code 0, word 0 and trim 0 only,
       because d_cosim holds its outputs at zero until the first step.
     - serious
     - The operating-point decks replace only the logic and its bridges with static
       sources into the same 44 resistors and change state by alter in one process.
       Their agreement codes sit at the reset trim and words.
     - the agreement check of the dnl, tone and drift benches
   * - R43
     - A cascode on the MSB cells alone leaves L following VDD, because the lower cells'
       drains also sit one switch V_GS below VDD.
     - serious
     - Every current cell is cascoded, and both diodes are fed from one cascoded PMOS
       bank, so their feeds keep their ratio over temperature.
     - the dnl_drift row; the schematic operating points in doc/design_notes.md
   * - R44
     - A drift bench that moves supply or temperature alone reads less than the user sees,
       and an agreement check across conditions fails a die that drifts inside budget.
     - serious
     - dnl_drift is the largest change of a transition between the corner's own condition
       and each of the four ends of the range; the agreement check runs only between
       decks at the corner's own condition.
     - the dnl_drift row
   * - R45
     - A fixed current taken from the bias's PMOS mirror kicks VBM at every window end.
     - serious
     - Belongs to the smaller integrators, not built yet.
     - not yet covered
   * - R46
     - The model's 41 MHz figure is optimistic at ss_cold and ff_hot against a transistor
       tone at bin 53 on the nominal die, and the third harmonic at 10.16 MHz is not
       traced.
     - minor
     - None yet. The sfdr_41mhz row is a stretch row and gates nothing.
     - not yet covered
   * - R47
     - On a seeded die the stored words and trim drift by the threshold mismatch of each
       MSB source and of the bias's mirrors (XDM, XPF, XPO, XDL), each times the change
       of gm/Id from -40 to 85 C: about 0.06 and 0.11 LSB sigma at ss.
     - serious
     - None that meets the row. MSB sources at L = 3 um took sample 1 at ss_cold from
       0.261 to 0.183 LSB at 86 % more core and a third of the mismatch that calibration
       is there to correct; a PMOS bank of four times the gate area on top left about
       0.13 and 0.17 LSB once its nominal shift is taken out. Neither was landed. A
       stored word leaves about a third of the error it cancelled across 125 C, so the
       row needs an array whose DNL needs no calibration (doc/design_notes.md, "Bias
       bank at four times the area").
     - the dnl_drift row, in signoff/pending after three attempts
   * - R48
     - The same CI work took 38 minutes on one 8-core machine (the run of a624407, and
       39 minutes for bbaaca4) and 128 minutes on another (the run of 4ad0601), past the
       120-minute limit, so a landing's time depends on the machine by a factor of about
       3.6.
     - serious
     - None yet. The six dnl runs are the longest chain. Of the simulator options, bypass
       took 19 % off a piece of the calibration deck but moved the integrators by up to
       0.4 of a trim step, and the others change the cost by less than 10 % (R21).
     - the CI time in the README; the ci-time row of signoff/pending
   * - R49
     - The datasheet gave IREF a tolerance without mismatch, the DNL at the stored trim
       as before calibration, and held words as calibrated over temperature.
     - minor
     - Corrected. dnl_raw is taken at the reset trim and words.
     - the dnl_raw row
