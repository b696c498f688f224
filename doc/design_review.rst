=============
Design review
=============

The plan for pindo was reviewed before any design work by reviewers who had
no part in it and received only the statement of work and the plan. Each row
below is a failing case worked through the plan, with the fix made in the
pindo specification (its sections are cited by number) and the test or run
that must confirm it on the real cells. Figures come from schematic ngspice
probes with devices sized by the plan's rules, unless a row says otherwise.
N1 to N3 were found while drawing and benching the first cell, N4 to N6
while adding pindo_domor2_1 and pindo_domand2_1, N7 and N8 in a review
of those three cells with decks and a place-and-route run outside the
project, N9 while drawing pindo_domao21u_1, N10 in its sign-off and N11
while benching pindo_domao22_1. C1 to C3 are the cases of a second review.
B1 and D3 come from a review of the six release 1 cells and of the repairs
filed after it, which measured run CI-13, and D4 from a probe of the held
state on the extracted cells at fh. "The thesis" is *Clock Logic Domino
Circuits for High-Speed and Energy Efficient Microprocessor Pipelines*. The
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - high
     - HR.S measured ``dyn`` diffusion to any other net. Every ``dyn`` device
       has its own source 0.13 um away across the gate, so the deck flagged
       every cell (three violations in pindo_dombuf_1 alone).
     - HR.S is measured between Activ islands with the ring excluded. The
       source across a ``dyn`` device's own gate is exempt (section 3.3).
     - Rule-deck tests with layouts just inside and just past 0.60 um, and a
       ``dyn`` device whose own source must not count
     - not built yet
   * - R2
     - high
     - Operands were allowed to change once Φ1 fell (T/2), but the partial
       sum is static and S is valid only when Φ2 falls (3T/4). Changing
       A = 0x0F, B = 0x01 to zero at T/2 + 0.1 ns gives S = 0x1E instead of
       0x10.
     - Operands and mode change only while both phases are low (3T/4 to T),
       and the benches drive them only in that window (section 6.1).
     - Icarus bench and the extracted 20-vector run, both driving inputs only
       in that window. A bench case that changes them at T/2 must fail and is
       kept as a listed check of the bench.
     - not built yet
   * - R3
     - high
     - The Φ2 fix-up level read the even bits' g and p from Φ1 PG cells,
       which precharge at T/2. At 500 MHz and ss the path through the
       multiplexer, PG, span 1, span 2 and span 4 reaches the fix-up about
       190 ps after those inputs have gone.
     - Every Φ1 signal enters a Φ2 gate at the span-2 level, and the even
       bits' g and p are carried on Φ2 dynamic buffers. A budget per window
       states what must finish by T/2 and by 3T/4 (section 6.2).
     - Extracted block at ss, 20 vectors, including carries into bits 6 and 7
       (A = 0x7F, B = 0x01)
     - not built yet
   * - R4
     - high
     - With the keeper gate cut, the floating gate settles near VDD and the
       keeper is off. With data at 0 V the precharge PMOS leaks ``dyn`` up
       faster than the stack pulls it down (``dyn`` stays at 1.03 V at ss),
       so the hold test passes and the fault is not caught.
     - Hold part 1 holds every data input at the 0.30 V input noise level.
       In probes an intact keeper keeps X below 0.1 mV, and a cut keeper lets
       X rise to VDD at tt, ss, ff and fh (sections 5.3 and 7).
     - [[fault]] keeper_gate_cut must fail the hold row at ss on the
       extracted cell
     - caught: hold_low_dombuf at 100% of VDD at tt and ss with the fault,
       0.10% (tt) and 0.21% (ss) without it (run CI-10 in *pindo library*,
       section 6.2)
   * - R5
     - high
     - After evaluation with inputs fallen and CLK high, a state that every
       skew-tolerant pipeline reaches, ``dyn`` floats low under a half
       keeper. A probe upset it with 3 to 4 fC, below the 10 fC limit.
     - The upset bench runs four windows including this one, all under the
       10 fC row. The floating-low window is a listed miss for release 1's
       half keepers, and release 2's full keepers are the fix (sections 5.3
       and 7).
     - Upset bench, floating-low window, every cell. The miss stays on the
       pending list with its reason.
     - not built yet
   * - R6
     - high
     - HR.P allowed 0.96 um, which is the gap that one missing contact leaves
       at the kit's 0.48 um pitch, so the ring-tap fault passed the deck.
     - HR.P is at most 0.60 um, with ring contacts drawn at 0.48 um
       (section 3.3).
     - [[fault]] ring_tap_removed must fail the rule deck, and a deck test
       with one contact removed
     - not built yet
   * - R7
     - medium
     - signoff's logic check drives CLK = CLK2 = 0 with B1 = 1 on
       pindo_domao21u_1. The stack fights the precharge PMOS (96 uA of
       crowbar current) and X goes high, while the model says X = 0.
     - ``legal = "CLK | CLK2 | !(B1 | A1 & A2)"``, and the same condition in
       the ``when`` of the precharge arcs (section 1.3).
     - signoff logic and arcs checks on pindo_domao21u_1 at tt and ss
     - pass in run CI-11 with the ``legal`` expression and the ``when``. The
       arcs check cannot simulate the two precharge arcs under it (N10)
   * - R8
     - medium
     - A spec row at corner fh stops ``signoff validate`` with SIGNOFF ERROR
       (no such corner), and declaring fh would make signoff judge Liberty
       there.
     - Sign-off corners are tt and ss. ff and fh are run by the project's own
       benches in ``make check``, with their own tests (section 5.1).
     - Own hold bench at fh, with a test just past its limit
     - the five built cells pass at fh, hold low at 0.46% of VDD or less
       and hold high at 99.68% or more (run CI-11). Tests just past both
       limits in tests/test_benches_hold.py and tests/test_benches_judge.py
       pass
   * - R9
     - medium
     - Guard rings in the 3.78 um row cap one finger at about 0.64 um (NMOS)
       and 1.36 um (PMOS). With those widths, precharge and evaluate take 205
       to 237 ps at tt, so the first fmax limit of 2.5 GHz failed before any
       parasitics. The template's pSD band also covered the lower side of the
       n+ ring.
     - Two or more fingers are allowed. The fmax limits are 2.0 and 1.0 GHz
       for footed cells and 1.0 and 0.5 GHz for the unfooted cell (tt and
       ss). pSD is cut back around n+ rings (sections 2.1, 3.1 and 7).

       Added note from the first layout: pSD.j and pSD.i also bind at the
       top and bottom edges of a channel inside a ring, so under the
       template's NWell edge one finger is at most 0.40 um (NMOS) and
       0.68 um (PMOS). N2 shows that 0.40 um is too weak, and the raised
       NWell edge of N2 gives 0.70 um (NMOS) and 0.38 um (PMOS).
     - fmax spec rows on the extracted cells, and the kit DRC of each cell
     - pass with two-finger devices and kit DRC on the three built cells,
       with data held high into precharge (N7): pindo_dombuf_1 2.725 and
       1.734 GHz, pindo_domor2_1 2.486 and 1.574 GHz, pindo_domand2_1 2.469
       and 1.572 GHz at tt and ss (run CI-10 in *pindo library*, section
       6.2). pindo_domao21_1 2.283 and 1.449 GHz, pindo_domao21u_1 1.415
       and 0.893 GHz (run CI-11). pindo_domao22_1 2.633 and 1.674 GHz
       (run CI-13)
   * - R10
     - medium
     - The CI budget counted each bench once, but signoff re-runs every bench
       that has a spec row. Characterisation is 2,646 transients, far more
       than the 8 minutes planned, and abutment might mean 288 junctions of
       kit DRC.
     - Benches run once inside signoff, and the project's tables read
       report.json. The block row runs at ss only, and characterisation is
       budgeted by count. A later probe of signoff on two kit cells measured
       7 s for drc and 8 s for abutment (34 junctions in one array), so
       abutment is not a cost risk (section 9).
     - CI time split recorded in *pindo library*, section 7, with its run
     - recorded for the six release 1 cells with their benches and both
       faults (run CI-14, *pindo library*, section 7). CI-14 took 891 s on
       two cores, and every measured step is inside its planned share
   * - R11
     - high
     - With the internal precharge removed, the worst droop of
       pindo_domao22_1 is only about 90 mV. A 150 mV margin over V_M (about
       0.45 V available) can never fail, so the required fault is not
       caught.
     - The binding row is droop of at most 50 mV at tt and ss. The margin
       over V_M is printed in the datasheet (section 7).
     - [[fault]] no_internal_precharge must fail the droop row
     - pass. The cell as built droops by −2.3 mV (tt) and −0.2 mV (ss)
       while CLK is high, and the fault, which removes MP3 and MP4 from the
       recipe, gives 165.6 and 165.8 mV and is caught. The margin is 0.425
       and 0.371 V over V_M (run CI-13, *pindo library*, sections 6.2 and
       6.4). The margin row is signoff/pindo.toml's margin_domao22, at
       least 0.30 V
   * - R12
     - medium
     - The sharing bench asked equations (2.5) and (2.6) of the thesis to
       agree with the simulated droop within 30%. The equations have no
       keeper term and predict 0.55 to 0.63 V against 26 mV simulated.
     - The comparison is printed with no pass limit. C_Int and C_Dyn are
       checked against a second method (small-signal capacitance) within
       25%, and the equations against a hand calculation in a unit test
       (section 5.3).
     - Sharing study output, and unit tests of the capacitance and equation
       code
     - printed by ``make sharing`` (run CI-13, *pindo library*, section
       6.4). C_Int 8.35 fF and C_Dyn 7.85 fF at tt, equation (2.6)
       predicts 619 mV against −2.3 mV as built and 126 mV with n1 and n2
       discharged. The small-signal test passes on pindo_domand2_1 and
       pindo_domao22_1 and the hand calculation test passes
   * - N1
     - high
     - Found in the layout geometry of pindo_dombuf_1. The top bar of the
       NMOS p+ ring sits 0.24 um below the NWell edge (NW.f), so its pSD
       ends 0.22 um below the template's PMOS pSD band at y = 1.76 um. The
       gap breaks pSD.b (0.31 um).
     - The ring's pSD is drawn up to y = 1.76 um, where it merges with the
       PMOS band.
     - Kit DRC of every cell (signoff drc)
     - the six release 1 cells pass (run CI-13 in *pindo library*,
       section 8)
   * - N2
     - high
     - Found with a probe deck (not part of CI) on the extracted
       pindo_dombuf_1 of commit 82223da, with a 0.40 um evaluate stack (A and
       foot in series) against the 0.30/0.13 um keeper, 10 fF load, 2 GHz
       clock. At ss the keeper fights the stack until X switches, and
       X reached only 0.14 V by the end of the 250 ps evaluate window. At tt
       it reached 90% of VDD exactly at the end of the window.
     - The NWell edge is raised from y = 1.75 to 2.05 um over the rings and
       kept at 1.75 um at both cell sides, so the p+ ring holds a 0.70 um
       finger. The same probe on the cell of commit a940b04 gave X at 50%
       about 100 ps (tt) and 170 ps (ss) after CLK. The keeper stays at 0.30/0.13 um, as sized for
       the critical charge.
     - fmax rows at tt and ss on the extracted cell, and the cell-side
       template test in tests/test_layout.py
     - fmax rows pass (runs CI-10 and CI-11); template test passes on the
       five built cells
   * - N3
     - high
     - Found by the fmax bench on the extracted pindo_dombuf_1 of commit
       5b14588 (0.30 um precharge PMOS, 0.70 um stack in one finger,
       1.12/0.28 um output inverter). It reached 1.85 GHz at tt,
       below the 2.0 GHz row, with the precharge window failing at X falling
       to 10% of VDD. Its evaluate delay of 113 ps was also slower than the
       82 ps of sg13g2_buf_1 at the same load and slew.
     - Re-sized at the cause, with the keeper unchanged: the precharge PMOS
       to 0.76 um in two fingers, the stack to 1.40 um in two fingers, the
       output inverter to 2.20/0.55 um (still 4:1). The cell grew from 5.28
       to 6.72 um (*pindo library*, section 3.4).
     - fmax rows at tt and ss, and the stretch row evaluate_lead_dombuf
     - pass: 2.933 and 1.855 GHz in run CI-7, and 2.725 and 1.734 GHz with
       data held high into precharge (N7) in run CI-10. Evaluate 3.3 ps (tt)
       and 5.9 ps (ss) ahead of sg13g2_buf_1 (run CI-10)
   * - N4
     - medium
     - Found while drawing pindo_domor2_1 and pindo_domand2_1. The precharge
       and keeper islands of every cell were 0.21 um apart inside the n+
       ring, both holding ``dyn``, with the keeper's ``dyn`` drain facing
       the precharge PMOS's VDD source. HR.S asks 0.60 um between an island
       holding ``dyn`` and any other island.
     - HR.S stands (section 3.3). The precharge PMOS and the keeper share
       one island in every cell (VDD, CLK, dyn, CLK, VDD, X, dyn on four
       columns), both centred on one line. The keeper keeps 0.30/0.13 um.
       The Activ steps down from the 0.38 um precharge fingers to the
       keeper's 0.30 um 0.12 um past the shared VDD column, which is Gat.d
       (0.07 um) from the keeper's poly. The contact on that column then
       lies 0.04 um across and 0.07 um below the step's corner, so Cnt.c
       (0.07 um, Euclidean) holds. Neither the wider keeper nor a separate
       island 0.60 um away was needed, and no cell grew.
     - tests/test_islands.py on every built cell (one ``dyn`` island per
       device type, nothing closer than 0.60 um), until the rule deck
       checks HR.S. Kit DRC and LVS of every cell.
     - fixed (run CI-10), and kept by the two carry-merge cells (run CI-11)
       and pindo_domao22_1, whose stack-node PMOS stand in an island of
       their own 1.79 um from the ``dyn`` islands (run CI-13)
   * - N5
     - low
     - Charge sharing in pindo_domand2_1: A rises while B stays low, with n1
       discharged in the cycle before. A probe deck on the extracted cell of
       commit 57177e5 (10 fF load, not part of CI) gave a ``dyn`` droop of
       104 mV at tt and 103 mV at ss, and X peaks of 3.9 mV and 4.8 mV,
       far below the 0.30 V input noise level.
     - None needed. n1 is kept to one straight Metal2 wire and B and the foot
       sit next to the ring (*pindo library*, section 3.6).
     - No spec row holds it. The droop bench of pindo_domao22_1 runs the
       same pattern on every cell with a stack node, printed with no row
       (``make droop``).
     - printed (run CI-13, *pindo library*, section 6.4): pindo_domand2_1
       93.4 and 100.4 mV, pindo_domao21_1 69.7 and 66.9 mV,
       pindo_domao21u_1 13.7 and 12.0 mV while CLK is high (tt and ss),
       every margin at least 0.39 V over V_M
   * - N6
     - medium
     - Found while writing a second-method test for pindo_domor2_1. The fmax
       bench printed the evaluate and precharge delays of the vector that
       set fmax, so a cell whose other input evaluates later would print a
       delay shorter than its slowest, and the kit table would flatter it.
     - The bench prints the longest delay of each kind over every vector,
       and fmax from the vector with the lowest rate.
     - tests/test_benches_fmax.py, both orders of two vectors whose delays
       cross; the fmax evaluate delay of pindo_domor2_1 against the
       kit_or2 deck's slower input, within 1 ps
     - fixed
   * - N7
     - medium
     - The fmax bench drove each high input with the clock's own wave, so
       it fell as CLK fell and the foot node never loaded the precharge. In
       the overlapped pipeline of section 6.2 a footed gate's inputs may
       still be high while it precharges. An independent deck found fmax 6
       to 15% lower with data held high, though still above the 2.0 GHz
       row.
     - Each least true vector runs in two cases, data falling with CLK and
       data held high through every precharge window, and fmax is the
       lowest over both (section 5.3).
     - fmax rows on every footed cell. The held case is compared with a
       ``.meas`` deck in tests/test_benches_second_method.py.
     - fixed, figures in *pindo library*, section 6.2 (runs CI-7 and CI-10)
   * - N8
     - medium
     - A place-and-route probe of a 173-instance block of pindo and kit
       cells routed clean, but 12 of 18 first-pass detailed-route markers
       sat on Metal2 jumpers written as OBS, where the CLK jumper crossed
       pin A of pindo_domor2_1 and pin B of pindo_domand2_1. With the
       pin-net Metal2 in the PORTs the crossings came back as shorts to the
       pin's net, and the router's Via1 cuts merged with the cells' unlisted
       ones into V1.a and V1.b errors.
     - Every Via1 cut and Metal2 shape is written into the LEF, under its
       pin's PORT where it is on a port's net and under OBS otherwise. No
       pin's Metal1 runs under a jumper of another net, and the generator
       refuses a cell where one does (section 3.4).
     - tests/test_lef.py (every Metal1, Via1 and Metal2 shape once, jumpers
       in PORT or OBS by net) and tests/test_layout.py (a pin under a
       foreign jumper is refused). The routed block of use case 4.
     - fixed (run CI-10). The routed block is not built yet.
   * - N9
     - high
     - Under the raised NWell edge of N2 the n+ ring holds 0.38 um PMOS
       fingers. With 0.38 and 0.76 um series precharge PMOS, X of
       pindo_domao21u_1 fell to 10% of VDD 360 ps after CLK2 at tt, against
       a precharge window of 250 ps, so each PMOS needs about 1.4 um and
       four fingers. The island order of section 3.2 (VDD, CLK2, p1, CLK,
       ``dyn``, X, VDD) also cannot be wired. CLK's gates stand between
       those of CLK2 and X, whose endcaps block its poly bar on both sides,
       and the band has no room for a poly contact above or below the
       channel.
     - The unfooted cell keeps the template NWell edge over its rings, which
       gives 0.68 um PMOS and 0.40 um NMOS fingers. The keeper stands at the
       end of the series island and the CLK2 bar runs under the island and
       under the keeper's gate, in the order p1, CLK, ``dyn``, CLK, p1, CLK2,
       VDD, CLK2, p1, CLK2, VDD, X, ``dyn``. Section 3.2 must take this order
       as its example (*pindo library*, section 3.8).
     - signoff drc, lvs, abutment, lef and original on pindo_domao21u_1,
       tests/test_rows.py (Gat.b under the keeper, Cnt.c at the step, M1.b
       between the two right pads) and tests/test_islands.py. The fmax rows
       of the cell.
     - drawn with 1.36 and 2.04 um series PMOS, and the five checks pass.
       fmax 1.415 GHz (tt) and 0.893 GHz (ss) against 1.0 and 0.5 GHz (run
       CI-11). The specification still shows the old order.
   * - N10
     - medium
     - Found in signoff's run on pindo_domao21u_1. Its arcs check passed but
       noted that no allowed input sequence shows the CLK and CLK2 precharge
       arcs or the energy of X, so those tables are not simulated. X can be
       high with data low only once the inputs have fallen in the hold state
       (CLK low, CLK2 high), which is how the cell works in the block, and
       signoff keeps the inputs monotonic whenever the precharge expression
       ``!CLK & !CLK2`` is false. Declaring ``!CLK`` instead would let the
       logic check expect a precharged X in the hold state.
     - The precharge expression stays as section 1.3 gives it. The project
       re-simulates both precharge arcs with its own deck at two grid points
       per arc and corner, with every data-low side state, and holds the
       tables to 5% or 2 ps and the energy to a factor of 1.35
       (``make precharge-arcs``, *pindo library*, section 6.3). The item
       stays on the pending list with a reason that starts with "tool:".
     - python3 -m pindo.benches.precharge_arcs in ``make check``, and
       tests/test_precharge_arcs.py (limits, slowest side state, a planted
       6% error that must fail)
     - open for signoff. The own re-check passes all 24 comparisons, the
       largest difference 1.2% (run CI-11)
   * - N11
     - low
     - Found by the droop bench on the extracted pindo_domao22_1. With the
       data falling with CLK, as in the fmax bench's falling case, CLK, A1
       and B1 fall together at the end of the worst pattern's evaluate half
       period. Their gates couple ``dyn`` down by 121 mV at tt and ss, with
       the lowest point at CLK's 50% fall, while the precharge PMOS is only
       starting to conduct. Measured over the whole half period, the cell
       as built would print 121 mV against the 50 mV row, and the fault
       without MP3 and MP4 166 mV, so the row could not tell them apart.
     - The droop row judges charge sharing, which happens while CLK is
       high: the window runs from CLK rising through VDD/2 to the start of
       its fall. The dip on the edge is printed apart as
       ``edge_droop_mv``, and the margin row takes the lower of the two
       against V_M, so the edge still counts where X could switch. No
       design change, because the dip comes as the cell enters precharge
       and leaves 0.371 V of margin at ss. The rows are unchanged.
     - tests/test_benches_droop.py: a dip 1 ps either side of the start of
       the clock's fall and of its 50% point, the margin from the lower of
       both windows in both orders, and the bench against a ``.meas`` deck
       on the same stimulus
     - printed (run CI-13): ``edge_droop_mv`` 121.1 mV at tt and ss,
       margin 0.425 and 0.371 V
   * - C1
     - high
     - No signal can cross a guard ring. From the layout geometry, ring
       contacts at 0.48 um pitch leave 0.32 um between their Metal1, and a
       Metal1 wire needs 0.16 + 2 × 0.18 = 0.52 um.
     - Signals cross a ring on short Metal2 jumpers with Via1 at both ends,
       drawn inside the cell and listed in the LEF as Metal2 obstructions.
       The ring rules are unchanged. This is an architecture change to
       section 3.4, which kept cells below Metal2.
     - signoff drc, lvs, lef and abutment on every built cell
     - fixed, all four pass on the five built cells (run CI-11 in *pindo
       library*, section 8)
   * - C2
     - high
     - The user of the adder cannot see the edge at which the sum is valid.
       S is valid when Φ2 falls, but Φ2 is made inside pindo_hc8 and is not
       a port.
     - The block's description gains the rule that the second phase is an
       output port (PHI2). S is captured and operands are launched at the
       falling edge of PHI2, with a setup time before Φ1 rises.
     - Testbench of pindo_hc8. The case stays on the pending list until the
       block and its testbench exist.
     - not built yet
   * - C3
     - high
     - The upset test accepts output pulses that can falsely trigger the next
       domino gate. A pulse on X that stays below 50% of VDD but rises above
       the next gate's input noise level is not counted as an upset.
     - The bench's description gains the rule that, in windows where X
       should be low, an upset is X rising above the input noise level of
       0.30 V. The 10 fC limit is unchanged.
     - Upset bench, every cell and window. The case stays on the pending list
       until the bench exists.
     - not built yet. A probe deck on the extracted pindo_dombuf_1 of commit
       a940b04 (``dyn`` high in evaluate, 0.30 V on A, 10 fF load, 0.05 and
       0.2 ns time constants, not part of CI) gave X peaks of 5.5 mV at
       10 fC and 34 mV at 12 fC at ss, and a latched upset at 15 fC. The
       drawn cell shows no partial pulse near the limit, and the rule is
       kept for every cell.
   * - B1
     - high
     - Run CI-13 took 3236 s on two cores, and characterisation took 2496 s
       of it (46 s an arc and corner), twice its planned share, because
       every transient ran at a 1 ps maximum step through its whole settle
       window (up to 8 ns at 300 fF). The upset bench and the block could
       not be added inside 60 minutes.
     - Each grid point runs at a maximum step of a twelfth of the fastest
       output edge that its load allows (1 ps at 1 fF, 48 ps at 300 fF),
       and ngspice's ``chgtol`` is set to 0.01 fC so that its error control
       resolves the inner nodes below that step. A run stops when an output
       edge is faster than its step assumed. The grid stays 7 × 7, and no
       check, window, tolerance or limit changed.
     - ``make step-study`` (three arcs of pindo_domao21_1 at ss against
       1 ps), tests/test_step_study.py, and the comparison of all six cells
       in run STEP-1 (*pindo library*, section 5)
     - fixed. In run STEP-1 the six cells took 303.8 s at the per-point
       steps against 1510.9 s at 1 ps, 20.1%, with every delay within
       0.25%, transition within 0.72% and energy within 0.97% of the 1 ps
       tables. Run CI-14 characterised them in 302 s and ran the study in
       85 s on two cores, against 10 and 4 planned minutes (*pindo library*,
       section 7)
   * - D3
     - medium
     - At 300 fF the load's C·VDD² is 432 fJ against 24.9 fJ of internal
       energy in a rising arc of pindo_domor2_1, so an energy taken as the
       supply's less the load's formula must be right within 0.11% to meet
       a 2% bound, which no coarse step gives.
     - The load sits behind its own 0 V source, and the internal energy is
       the supply's charge less the load's, both integrated over the same
       time points, times VDD. The load's charge never enters the step
       error.
     - tests/test_characterise.py: the energy of a rising and a falling row
       by hand, and at 1 ps on the schematic stand-in the load's charge
       against C·VDD and the energy against the formula; the step study's
       energy tables, 300 fF column included
     - fixed. The largest energy difference against 1 ps in run STEP-1 is
       0.97%, in a precharge arc. At 300 fF it is 0.82%, and 0.41% in the
       rising arcs, whose load draws its charge from VDD
   * - D4
     - low
     - Section 2 of *pindo library* set no bound on the held high output,
       which leakage into the floating ``dyn`` loses within 1 us at fh.
     - Bounded to the 20 ns of part high.
     - Hold bench, part high
     - fixed
