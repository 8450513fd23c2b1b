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
covers it. The rows M1 to M8 come from a review of the first landed release, in
which each finding was shown by a concrete case on the landed cells and
characteriser. Where that test comes with a later part of the library, the row names
the part, and the part is on the pending list until it lands. Row S1 comes from
signoff's arcs check on the first SABL cells, row B1 from the pair balance
check, and row F1 from the first routed block, which the plan's reviewers
named as a risk they had not checked.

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
     - The two-gate case tests/cases/cascade (XOR2 into AND2, inputs rising
       50 ps after CLK) in Icarus, run by tests/test_sabl_verilog.py, which
       also shows that models in the ff form fail it. ``make precharge``
       runs the routed block through all 256 vectors with these models
       (datasheet section 8.3).
   * - R2
     - OpenSTA times each SABL stage as a register, so it never sees that the
       whole cascade must finish inside the evaluation half.
     - high
     - The evaluation half-period comes from the cascade bench at ss plus the
       flip-flop's setup and the clock skew. Each SABL gate's data-to-output
       delay is characterised and used in the 10% comparison of the chain.
     - The data-to-output delay is characterised (datasheet section 4.2) and
       compared once with a second simulation in tests/test_clocked.py. The
       cascade bench (datasheet section 8.4) simulates the longest chain of
       the routed block at tt and ss, and its spec rows hold the needed
       evaluation half within the 4 ns half and the estimate within 10%. The
       setup of an atr_sabl_and2_1 input stands in for the flip-flop's until
       it is built.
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
     - tests/test_precharge.py, on written traces. Against a 50 ps limit, a
       50 ps (0, 0) window on a static pair passes and a 51 ps window fails.
       A held (1, 1) fails, x and z at a judged time fail, and 255 of 256
       vectors fail. ``make precharge`` runs the routed block (datasheet
       section 8.3).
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
     - The fault extra_wire (tests/faults/extra_wire.patch, 0.25 fF on Y_N,
       against 0.21 fF needed at tt and 0.20 fF at ss), caught by the spec
       row and2_evaluation_ned in signoff's faults group, and
       tests/test_balance.py, which holds the energy it adds within 10% of
       C VDD^2 (datasheet section 5.6.3).
   * - R7
     - Inputs that fall with CLK, as no upstream SABL gate does, recharge the
       pull-down network partly and data-dependently in precharge.
     - medium
     - Each input pair is driven by an upstream atr_sabl_and2_1 used as a
       buffer.
     - The balance bench (benches/balance.sp, datasheet section 5.6) drives
       every input pair from an atr_sabl_and2_1 buffer. ``make offset``
       sweeps the offset on the extracted AND2 at tt and ss from 0 to twice
       the precharge delay (datasheet section 7.9): precharge NED 2.23% and
       2.45% at zero offset against 2.06% and 2.08% at one delay. Its tests
       are tests/test_offset.py and the offset cases of tests/test_ned.py.
   * - R8
     - Characterisation and sign-off were under-counted for CI: large setup and
       hold tables, three corners, and signoff's own model loading.
     - medium
     - Constraints are scalar or 2 by 2 with at most 12 bisection steps, the
       characteriser uses the trimmed model include, and the sign-off time is
       measured.
     - The SABL constraints are scalars from a bisection of 12 steps, and the
       stage times that `make check` prints (datasheet section 6).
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
     - ``make pairs`` (atrail/pairs.py, tests/test_pairs.py) and the fault
       inner_imbalance (1.04 fF on T), caught in signoff's faults group
       (datasheet section 5.7).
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
   * - M1
     - The fan-out-of-four bench drove its three side copies from the ideal
       source, so the shaping stage drove the inverter under test alone. Its
       input edges were 30 and 16 ps against output edges of 89 and 47 ps,
       and the mean delays read 62 ps (atr_inv_1) and 73 ps (the kit's
       inv_1) at tt.
     - medium
     - Two shaping stages, each driving four copies that each drive four
       more. The input edge now matches the output edge within 1% at tt, and
       the mean delays are 83.5 and 97.5 ps (datasheet section 5.3).
     - tests/test_fo4.py (input edge within 25% of output edge, both edges)
       and `make compare` of 2026-12-20.
   * - M2
     - The tap's stated bench read the current between the rails, which is
       0 nA both for a tap with no ties and for one whose ntap is strapped
       to VGND, because the extracted tap is one capacitor either way.
     - medium
     - The bench now extracts the drawn tap in Magic and holds each well on
       the rail that the tap's description declares and the two supplies
       apart, as read from the labels that share a net.
     - tests/test_ties.py, and the faults tap_no_ties and tap_ntap_to_vgnd,
       caught by the rows tap_wells_tied and tap_supplies_apart.
   * - M3
     - `make check` rewrote the committed tech/template.tcl before the test
       that compares it with atrail/template.py, so that test could not fail
       in CI.
     - low
     - `make check` writes build/tech/template.tcl, and a `[[rebuilt]]` entry
       holds the committed copy equal to it. `make` alone still refreshes the
       committed copy.
     - signoff's rebuilt check and tests/test_template.py in `make check`.
   * - M4
     - The datasheet credited tests/test_fo4.py with agreement within 1% and
       5% while the test held 10% and 20%, and called the kit's rise about
       24% slower where its own table gave 32%.
     - low
     - The test now holds the bench within 5% of the Liberty's delays and 1%
       of its energy at tt, and the datasheet quotes those bounds and the
       measured 30%.
     - tests/test_fo4.py; datasheet section 5.3.
   * - M5
     - The characteriser took the slew and energy of a multi-state arc from
       the state with the slowest delay. On sky130_fd_sc_hd__xor2_1, A to X
       at 1.5 ns and 50 fF, the fall transition read 242 ps where the other
       state gives 539 ps.
     - high
     - One timing and internal_power group per side state, with `when` and
       `sdf_cond`, and an unconditional timing group whose delay and
       transition tables are each the worst over the states, point by point.
     - tests/test_characterise.py: the kit's XOR through ngspice at 1.5 ns
       and 50 fF, and made-up tables in which the later state has the
       sharper edge, in both orders.
   * - M6
     - On the five by five grid, delays and transitions read between grid
       points (input transitions near 260 and 950 ps) differed from ngspice
       by up to 10.7%.
     - medium
     - Seven input transitions and seven loads over the same ranges, and
       `make between`, which reads every table at four points between grid
       points and holds delay and transition within 5% or 2 ps.
     - `make between` in `make check`; tests/test_between.py, which also
       reads grid points back within 0.5% as a second simulation; datasheet
       section 4.1.
   * - M7
     - OpenSTA's report_power stopped with STA-0226 because the power
       template used input_net_transition, and OpenROAD's global-route slew
       report failed with no max_transition in the library.
     - medium
     - Power templates take input_transition_time, and the library writes
       default_max_transition and each output's max_transition from the
       largest slew index.
     - tests/test_sta.py: report_power and report_check_types -max_slew on a
       small netlist of the committed libraries, and the old axis, which
       fails.
   * - M8
     - A place-and-route probe placed the mcon on atr_inv_1's A and on
       atr_conb_1's LO at zero margin from the pin's edge, and one on HI's
       narrow leg (li1 x 1.15 to 1.355) hanging 0.035 um past the pin at the
       x = 1.2 track.
     - low
     - The template holds a 0.04 um li1 margin around the mcon at each
       pin's crossing, and no pin meets a li1 track without room for a
       centred mcon with that margin. A and Y of atr_inv_1 and LO and HI of
       atr_conb_1 were redrawn, and HI's leg now starts at y = 1.91.
     - tests/test_pins.py on every cell's LEF, with cases 5 nm past each
       limit and garbled or missing LEFs. The router probe was not run again.
   * - S1
     - signoff's hold check of the ff form stores 0 on Y_N of
       atr_sabl_and2_1 from the spacer and raises A_N (or B_N) after CLK. A
       SABL gate evaluates such a rail, as R1 requires, so Y_N rises at any
       hold up to the end of evaluation (at tt it still failed at 206 ps,
       5% past the 197 ps hold).
     - low
     - None in the cell, which works as intended. The Liberty keeps the hold
       from a valid pair, which the gate does meet. The two items stand in the
       pending list with a reason that starts with 'tool:'.
     - tests/test_clocked.py flips a valid pair 2 ps either side of the
       Liberty hold of B rising and of A_N falling, in a simulation of its
       own.
   * - B1
     - The A input pair of both SABL gates was 0.22 fF apart in the
       extraction (AND2 7.7%, XOR2 9.0%). The rail whose gates lie beside B's
       and B_N's coupled 0.135 fF to each B rail through its riser, pad and
       gate poly. The gate's own NED does not show it, but the gate that
       drives the pair does: the bench's A buffer, probed on a supply of its
       own, drew an evaluation NED of 1.6 to 1.85%.
     - high
     - The B pads and pins moved to row H, and the first A rail's run beside
       the clock line reaches 0.26 um further and is 0.09 um wider. The pair
       is now 0.054 fF (AND2) and 0.064 fF (XOR2) apart, the A driver's load
       spreads by no more than 0.042 fF over T1 to T4, and the probed A
       buffer drew 0.33% and 0.68%. The B buffer in the same probe still drew
       3.56% and 1.81%, which stays open.
     - ``make pairs`` and tests/test_pairs.py. The B-driver case stands in
       the pending list as atrail:bench:upstream_balance, because the balance
       bench has no case in which a measured SABL gate drives another.
   * - F1
     - The flow's repair steps may buffer, resize or swap one rail of a pair,
       and CTS hung an atr_inv_1 on a leaf clock net as a dummy load when it
       was allowed to.
     - high
     - Every signal net of the block is marked dont_touch, the tie-fanout,
       timing, port-buffer and post-route repair steps are switched off, and
       CTS runs without dummy loads (datasheet section 8.2).
     - ``make block`` runs ``python3 -m atrail.kept`` (the routed netlist
       equals the written one but for taps, fillers and the clock tree) and
       ``python3 -m atrail.routed`` (every rail pair has one driver instance
       and partner loads), with tests/test_kept.py and tests/test_routed.py.
   * - V1
     - The AND2 model raised Y_N once A_N rose with the B pair at the spacer,
       where the cell waits for B.
     - medium
     - Y_N is B_N | (A_N & B) in the Liberty and the model.
     - tests/test_late_pair.py at tt and ss.
