Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
and recomputing its budgets against the specification. Each row below gives the failing
case, its severity, the fix that the design now carries and the test or run that covers
it. Rows R14 and R15 come from the model of the searches, which was written after the
review, and R16 from the first transistor runs of the whole DAC.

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
       bench prints one window's integrator drop beside 15 cycles x I / C
   * - R4
     - A 4 mV comparator offset is 5 to 6 trim codes, so a trim search pins at 0 or 31
       near a range end and nothing flags it.
     - serious
     - Comparator offset budget of 2 mV at 3 sigma, trim range of +-5 %, and cal_clip set
       when either trim search ends at 0 or 31.
     - logic bench cases "trim clip high" and "trim clip low"; the model's clip rate is
       not yet covered (model bench)
   * - R5
     - At ss_cold the MSB sigma(I)/I grows to 1.35 % and the 3 sigma walk clips the CALDAC
       range.
     - serious
     - MSB source of 32 x 1 um, 0.8 % at ss -40 C in a 60-device Monte Carlo of the kit's
       mismatch model.
     - not yet covered: the model bench's clip rate at each corner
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
     - not yet covered: the inl_yield row (model bench)
   * - R9
     - The sign-off run did not fit 30 minutes.
     - serious
     - One dnl run per corner and seed prints every dnl figure, bridges drive the latches
       through 1 kohm, and the planted circuit fault aims at the dc bench.
     - the timed dnl run in the design notes; CI's total time in the README
   * - R10
     - The claim of 250 times less gate area used the textbook 3 sigma bound.
     - minor
     - The claim is now about 15 times, to be measured by the model.
     - not yet covered: the model bench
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
     - not yet covered: the bias bench at ss_cold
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
     - The comparator preamp's tail devices sit on VBM with their enable switch at the
       source, so EN rising or falling moves VBM by about 9 mV for about 1 us. At tt,
       sample 1, the transistors' trim ended 4 codes below the model's and the words
       clamped at 0 from code 7 (calibrated DNL 1.16 LSB).
     - serious
     - Not fixed yet: the preamp needs a bias isolated from VBM and VBM needs a lower
       filter resistance and more decoupling. Listed in signoff/pending (bias-kick).
     - the dnl_cal_typ and dnl_cal rows; the deck agreement check now runs before any
       calibration
