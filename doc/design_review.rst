=============
Design review
=============

.. ---------------------------------------------------------------------------
.. design_review.rst -- findings against the plan and their tests
.. ---------------------------------------------------------------------------

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it. A second
review of the plan later added cases C1 and C2, and the probe rows P1 and P2
come from simulations of the kit. The table below keeps each
finding with its failing case, its severity, the fix and the test or run that
covers it. Where that test comes with a later part of the library, the row names
the part, and the part is on the pending list until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Verilog models that load the SABL function on the rising CLK edge see a
       cascaded gate's inputs still at the spacer, so both rails of the second
       gate stay low and the precharge check fails a correct block.
     - high
     - SABL models evaluate in phase: each rail is its function ANDed with CLK,
       and both rails clear when CLK falls.
     - The two-gate case (XOR2 into AND2, inputs rising 50 ps after CLK) in
       Icarus, which comes with the SABL gates.
   * - R2
     - OpenSTA times each SABL stage as a register, so it never sees that the
       whole cascade must finish inside the evaluation half.
     - high
     - The evaluation half-period comes from the cascade bench at ss plus the
       flip-flop's setup and the clock skew. Each SABL gate's data-to-output
       delay is characterised and used in the 10% comparison of the chain.
     - The cascade bench, which comes with the routed block.
   * - R3
     - With Q = 1 and the spacer at D, the latch keeps Q = 1 while a next state
       of D predicts 0, and both latch halves start equal at power-up.
     - high
     - Next state D | (IQ & !D_N), a start state with Q low, and the same
       initial value in Verilog.
     - The logic check on atr_sabl_dfxtp_1, which comes with that cell.
   * - R4
     - Static pairs show (0, 0) for the difference of rise and fall delay at
       every change, are x before the first capture, and a short but readable
       VCD passed on the cycles that it held.
     - high
     - Static pairs are judged at phase ends from the first capture, and fail on
       (0, 0) or (1, 1) longer than the driving cell's largest Liberty delay. x
       or z at a judged time fails, and so does a trace with too few cycles.
     - The precharge check's planted cases, which come with the routed block.
   * - R5
     - A DCVS gate holds its outputs through a spacer, so a spacer bench gives
       an NED of 97 to 100% that no limit can bound.
     - high
     - DCVS gates run every ordered pair of legal static vectors with
       whole-cycle energies, and their rows stay stretch rows until a limit
       bounds something.
     - The DCVS balance bench, which comes with the DCVS gates.
   * - R6
     - Extra wire on the rail that rises in the lowest-energy transitions lowers
       NED, so the planted wire fault can pass the NED row.
     - medium
     - The wire goes on the rail whose rising transitions draw the most energy
       at tt and ss, with at least 1.5 (NED + limit) E / VDD^2 of capacitance.
     - The extra-wire fault, which comes with the balance bench.
   * - R7
     - Inputs that fall with CLK, as no upstream SABL gate does, recharge the
       pull-down network partly and data-dependently in precharge.
     - medium
     - Each input pair is driven by an upstream atr_sabl_and2_1 used as a
       buffer.
     - The input-offset sweep, which comes with the balance bench.
   * - R8
     - Characterisation and sign-off were under-counted for CI: large setup and
       hold tables, three corners, and signoff's own model loading.
     - medium
     - Constraints are scalar or 2 by 2 with at most 12 bisection steps, the
       characteriser uses the trimmed model include, and the sign-off time is
       measured.
     - The stage times that `make check` prints (datasheet section 6).
   * - R9
     - The study budgets were smaller than their own sample counts.
     - medium
     - CI runs 10 samples of each SABL gate under local mismatch, the ideal
       driver comparison runs 200, and the deck is held to 6 core-seconds a
       sample.
     - Timing 20 samples of the study on one core, which comes with the study.
   * - R10
     - A trimmed model include that names only files loses the `.param` lines
       that switch mismatch and process variation on, so the study would run
       nominal models.
     - medium
     - The include writer copies the `.param` lines of the library section.
     - tests/test_models.py: tt, ss and ff agree with the whole library to
       1e-6, and 30 samples under tt_mm and mc agree within three standard
       errors.
   * - P1
     - 1 fF on one pull-down network top lowers AND2's NED, because the new
       imbalance masks the existing one, so NED cannot see it.
     - medium
     - The pair balance check compares the extracted capacitance of every
       declared net pair within 2% or 0.1 fF.
     - The inner-imbalance fault, which comes with the pair balance check.
   * - P2
     - Under the kit's mc section, ngspice 45 draws the process parameters
       again for every device instance, not once a run. Five inverter copies
       in one mc run gave five different delays, and 30 copies in one run
       spread nearly as much as 30 runs of one copy (0.57 ps against 0.72 ps
       of fall delay). A study that takes one mc run as one global process
       sample would mix global and local variation.
     - medium
     - The study states what an mc run varies and draws its global samples
       accordingly. The include comparison of tests/test_models.py keeps one
       run per seed, which holds under either behaviour.
     - Not built yet: the mismatch study carries it in its pending row.
   * - C1
     - A SABL gate drives the flip-flop's D. In the rising-edge form the next
       state is taken when CLK rises, while D is still the spacer, so Q never
       captures a 1. Neither the logic check (which sets D while CLK is low) nor
       the precharge check (which sees a complementary pair) fails.
     - high
     - Capture is defined as the first valid D pair while CLK is high, held to
       the next evaluation. The model follows that rule, setup is measured to
       the falling edge, and the block's registered outputs are compared with
       the Python model.
     - Not built yet: atr_sabl_dfxtp_1 and the block carry the rule in their
       pending rows.
   * - C2
     - Thirty samples give a standard error of 13% on a standard deviation, so
       three standard errors allow 39%. An include that drops PMOS mismatch
       narrows a figure's spread by about 29% and still passes.
     - medium
     - Under tt_mm, 1000 instances each of nfet_01v8 and pfet_01v8 in one
       operating point per include form, with the drain-current spread of each
       type compared within 10%.
     - tests/test_models.py and the planted fault
       tests/faults/models_no_pfet_mismatch.patch.
