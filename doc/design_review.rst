=====================
kantri design review
=====================

1 Scope
=======

The plan of kantri (*kantri architecture*, first version) was examined against the specification of
the echo comparator and the customer's request. None of the reviewers had a part in the plan, and
each finding is a concrete failing case with its numbers. The first round looked for three kinds of
failure: ordinary operation (O), limits, errors and mode changes (L), and the budgets (B). A
representative comparator of the first plan was then built in ngspice, and the faults it showed
beyond those findings are the R rows. The changed plan, with PMOS stages on resistor loads and a
window comparator, went through a second round (S rows), and a second review added four cases (C1 to
C4). Two later rounds reviewed the three-stage path (T rows) and the fully auto-zeroed path with
high_po loads (F rows). A fifth round reviewed the steps that repair the tables and CI's time and
build the path and the top cell (G rows, section 7). After each round the plan was fixed and each
finding was tied to the test or run that must cover it. The findings are recorded in *Design review of the kantri plan*. The runs
named below (S2, S3, X1, T2) are described in the ``ec_preamp`` datasheet, section 4 onward.

2 Findings
==========

Two of the echo comparator's cells exist now, drawn and laid out. The stage 1 preamp ``ec_preamp``
has the sizes of the probe point W8: a PMOS LVT pair (2 x W 5 um L 0.5 um a side) with a PMOS tail of
four units, high_po loads of 156 kohm, nfet_01v8 gate-drain auto-zero switches (W 0.42 um, L 0.5 um)
and a 2.77 pF MiM Cin. The replica-loop bias ``ec_bias`` holds the tail units at 7/24 of vdd over
12 load strips. The bench ``stage1`` runs both from power-up through receive at the five
specification corners on the extracted netlists, and the project's own rows hold its figures. Each
row of the specification still stands in the sign-off's pending list.

The gm/ID tables, the mismatch coefficients and the stage, switch, delay, sampling, noise and
offset equations of the sizing engine are built and proved (section 6). Where a cover does not
exist yet, the status names the part of the work that brings it. The parts are:

- the optimiser
- block benches and faults, a later part that is not yet an issue

O1/L1/B1 and R7/R10 are merged into single rows, as in the findings. The severity of C1 to C4 is set
here on the scale of the other rows.

The findings, their fixes and the state of their cover are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - O1/L1/B1
     - At ss_cold the NMOS pair and diode load thresholds add to 1.25 V, leaving -0.07 V for the tail.
       A load sized there runs at 22 mV VSD at ff_hot (A1 of 0.4), and switches at a 0.62 V node
       cannot close at ss_cold.
     - high
     - PMOS LVT pairs with poly loads to vss, nodes at 0.35 V to 0.45 V, nfet_01v8 switches. Headroom
       and switch limits at ss_cold and ff_hot are optimiser constraints.
     - Operating point of each stage at the five corners and the res corners. Optimiser constraint
       tests.
     - Built for stage 1. The bench ``stage1`` gives the tail and pair margins at the five corners
       with ``ec_bias`` (52 mV and 78 mV at their worst, run S2), held by own rows. Stages 2 and 3
       come with the path.
   * - O2
     - The front echo arrives inverted. A one-sided detector marks its second lobe at 236 ns instead
       of 41 ns, a gap error of about 200 ns against 100 ns.
     - high
     - Window comparator of two identical paths (P, and N with inputs swapped) with out as their OR.
       The binding echo bench inverts the front echo, and path N has an offset row.
     - Echo bench with the front echo inverted. Echo study over polarity, amplitude ratio and code.
     - Block benches and faults (window comparator paths).
   * - O3/L5
     - At ff_hot the pair sources reach VSB 0.5 V to 0.8 V and the switches more, beyond a VSB axis
       that ended at 0.4 V. The interpolator then raises or extrapolates body effect to a negative
       current.
     - high
     - VSB to 1.0 V, VDS from 0.01 V, switch device tabulated. A lookup off the grid raises and is
       reported.
     - Lookup tests just inside and just past each edge. No off-grid point in the sizing report.
     - Built. VSB reaches 1.0 V for pfet_01v8_lvt and nfet_01v8, whose sources leave the rails,
       and 0.4 V for nfet_01v8_lvt and pfet_01v8, whose sources sit on a rail in every cell. VDS
       starts at 0.01 V, nfet_01v8 is tabulated from L 0.15 um, and every edge is looked up just
       inside and just past (tables datasheet, section 5). The
       sizing report comes with the optimiser.
   * - O4
     - The ss shift of pfet_01v8_lvt is 0.103 V at W 4 um and 0.138 V at 0.42 um, a factor of 3.5 in
       weak-inversion current at ss_cold. A width test at tt cannot see it.
     - medium
     - W per finger tabulated, never scaled; since Q12 only tabulated widths are read.
     - Width proof at ss and ff against an independent operating point.
     - Built. At W 0.42 um the table agrees with the device's own operating point within 3 % at
       ss_cold and ff_hot, where the 4 um table scaled down misses by more than 15 % (test
       ``test_width_is_tabulated_not_scaled``).
   * - O5
     - The MiM fringe gives an LSB of 4.30 mV at ss and 3.68 mV at ff, and code 15 trips at 64.5 mV or
       55.2 mV. Steps placed around 60 mV keep only 5.5 mV of overdrive.
     - medium
     - The delay bench first finds the trip point at its corner and steps around it.
     - Delay bench at ss_cold and ff_hot, code 15, with the found trip point printed.
     - Block benches and faults (delay bench at the found trip point).
   * - L2
     - At ff_hot a pfet_01v8_lvt switch near vdd is 0.14 V to 0.26 V past its 0.10 V threshold and
       leaks 0.2 nA to 3 nA. This closes a slow auto-zero loop (tau 0.15 us to 2.3 us on stage 2)
       that removes the threshold before the front wall.
     - high
     - nfet_01v8 switches at the low node, 0.4 V below threshold in hold (0.4 pA). Off-current at
       ff_hot is an optimiser constraint.
     - Drift bench at ss_hot and ff_hot. Threshold bench at ff_hot with the staircase held for its
       full length.
     - The bench ``stage1`` gives the hold current at the five corners (row ``stage1_hold``). At
       125 C it is 7.5 pA of junction leakage, not 0.4 pA, or 1.0 mV of common droop in 400 us
       (run S2). The off-current equation, channel and junction, predicts 7.4 pA there (run W1).
       Drift and threshold benches with block benches and faults.
   * - L3
     - With the node near vdd, a 0.28 V upward excursion forward-biases the PMOS switch. The gate
       loses 0.4 V to 0.6 V and the block is blind until the next az.
     - high
     - The low node keeps upward overload inside the rails. Downward, the gate reaches about -0.16 V,
       where the off switch passes 1 nA at ff_hot (0.3 mV/us). Switch length is a sizing variable.
     - Recovery bench at ff_hot with overload on each input in turn.
     - The switch current at the overload level is a row (``stage1_overload``) and misses it: 3.9 nA
       at ff_hot, with the gate at -0.21 V (finding F4, run S2). Listed in ``signoff/pending``. The
       off-current equation predicts 3.79 nA there (run W1), so the optimiser can hold it. Recovery
       bench with block benches and faults.
   * - L4
     - A unit without its top-plate via leaves a node of capacitors alone. The DC matrix is singular
       and the run is void, and a crash does not count as a catch.
     - medium
     - Sign-off runs set rshunt = 1e15 in the spice options, clean and fault runs alike. The entry
       notes that LVS fails as well.
     - The fault entry, with the DNL printed (1.0 LSB expected).
     - rshunt = 1e15 is set in the sign-off options now. DAC and fault entry with block benches and
       faults.
   * - B1, second part
     - About 20 um2 of stage 2 gate puts 60 fF to 80 fF on each stage 2 output. At ss_hot that is a
       tau2 of 12 ns to 16 ns and 24 ns to 28 ns of delay at the planned currents.
     - high
     - The delay equation takes its capacitance from the offset sizing. Resistor loads remove the
       PMOS load area, and the optimiser closes delay and current together.
     - Delay proof (equation against transient). Delay row at ss_hot.
     - The delay equation takes each stage's load from the next stage's gates through its coupling
       capacitor, and agrees with the W8 path within 15 % (run E2). The optimiser that closes delay
       and current together is not written yet.
   * - B2
     - 288 core-minutes of ngspice and 6 serial minutes take 150 minutes on 2 cores. Pytest and the
       fault rebuilds were undercounted.
     - medium
     - Budget in core-minutes (about 150). Monte Carlo proofs loop inside one process per corner, with
       20 offset samples a corner.
     - Closing line of the CI log. An open row when a run passes 60 minutes.
     - CI prints its run time and core count now. The budget print comes with block benches and
       faults.
   * - B3
     - At the generator's pitch one path's Cin takes 3317 um2 and its DAC with dummy ring 1120 um2,
       against 3300 um2 planned for all MiM.
     - low
     - Area budget from the drawn pitch, about 10000 um2 for two paths against 15000 um2. A unit may
       be two squares in series.
     - Area row. Predicted area in the sizing report against the measured bounding box.
     - Block benches and faults (area row).
   * - B4
     - In receive the floating gates settle where switch leakage meets gmin (0.05 V to 0.2 V). Stage 1
       is cut off and the noise proof refers through a gain that the block does not have.
     - low
     - Noise decks place 1e15 ohm across each auto-zero switch.
     - Noise proof, which also prints the stage 1 operating point.
     - Built with 1e9 ohm, since 1e15 ohm lets the junction leakage pull the gates down (finding Q6).
       The noise proof checks that the gates sit within 10 mV of their drains (run N1).
   * - B5
     - The kit varies only the threshold, and the Monte Carlo sees 3 uV of injection mismatch at the
       input, not 80 uV. Cin and Cc cut to a tenth grow the later terms about 2.5 times, to 1.8 mV to
       2.2 mV.
     - low
     - Injection is predicted and proved by transient alone. The sizing report predicts the
       fault-case figure, and a second fault entry names the threshold row.
     - Fault entries on spec:offset and spec:threshold_dnl.
     - Injection is predicted and proved by transient within 7 % (run K1). The fault-case figure
       comes with the offset equation. Both fault entries are in the sign-off and stand open until
       the offset and threshold benches exist.
   * - R4
     - Stage 3 rests at its balance point while az is high. At ss_cold out stood at 1.2 V through the
       whole auto-zero, a false echo mark at each transmit.
     - medium
     - Outputs gated low until the DAC has stepped (*kantri architecture*, section 3.3).
     - Current bench, which prints out during az at each corner.
     - Block benches and faults (out gated during az).
   * - R6
     - A 1 us az starting with the storage 0.3 V off (stage 1 saturated at a high code in the last
       receive) left 0.57 mV at tt and 0.81 mV at ss_cold, with no mismatch.
     - medium
     - The offset bench starts disturbed and uses the minimum 1 us az. The budget carries a settling
       term.
     - Offset bench.
     - Block benches and faults (disturbed-start offset bench).
   * - R7/R10
     - At equal gm/ID the current per width departs from a 4 um reference by -33 % to +25 %. Linear
       interpolation in L from 2 um to 4 um is 12 % off, and ``mult`` changes only mismatch in this kit.
     - medium
     - Width axis, L = 3 um added, decks use ``m``.
     - Width and off-grid proofs of the tables, at points off the grid.
     - Built, with more lengths than L = 3 um (finding Q1). Off-grid lookups agree within 1.9 % in
       id and gm at the five corners (run G4), and the decks use ``m`` only.
   * - R8
     - The BSIM4 operating point carries no thermal or flicker density, and the tables alone give no
       noise.
     - medium
     - Noise densities from ``.noise`` runs on a coarser grid.
     - Noise proof.
     - Built: thermal and flicker drain noise from ``.noise`` contributions on a grid of 100 mV in
       VGS, within 2 % of a one-device run. The input noise equation agrees with ``.noise`` of the W8
       path within 2 % at the five corners (run N1, equations report).
   * - R9
     - ``.noise`` of a switch on 0.5 pF integrates to 0.865 to 0.928 of sqrt(kT/C), outside a tight
       band.
     - low
     - A band of 20 %, which still exposes a factor of 2 in C.
     - kT/C proof.
     - Built: the switch's noise on 0.3 pF integrates to 0.91 to 0.94 of sqrt(kT/C) at the five
       corners, inside the 20 % band (run K1, equations report).
   * - S1
     - At ss_cold with res high, tc1 (-2.6e-3 per K) and the 15 % corner put R1 at 1.37 times typical,
       the node at 0.55 V and 0 mV to 30 mV on the tail. At ff_hot the node falls to 0.27 V and A1 to
       about 3. ngspice 45 keeps the body resistor at 221 kohm from -40 C to 125 C.
     - high
     - Replica-loop bias, I = (vdd / 3) / R, holds I R near 0.4 V. Body effect enters the switch
       on-resistance constraint, and the crossing study scales R by the card's coefficient.
     - Stage operating point at ss_cold res high and ff_hot res low. Crossing run with scaled R.
     - Built. ``ec_bias`` holds stage 1 at 0.349 V to 0.353 V at the five corners with their res
       corners (row ``stage1_node``, run S2). The resistor is now high_po, whose coefficient
       ngspice applies, so no hand scaling is needed (T1). The replica and node equations and the
       switch on-resistance with its body effect agree with the schematic at the five corners (run
       E1, equations report).
   * - S2
     - With tau1 = R C of 16 ns to 22 ns, stage 1 needs about 1.8 tau1 to unwind from -5 to +1 units.
       A hand model gives 55 ns to 65 ns at ss_cold, and 21.7 ns needs about 9.5 uA per stage 1 tail.
     - high
     - Delay equation and proof include the 50 mV start and the res-high corners. A1 of 7 or more at
       27 C eases the stage 2 area. Fallbacks are a third auto-zeroed stage or a clamped stage 1
       swing.
     - Delay proof at ss_cold and ss_hot. Delay row.
     - The delay equation includes the 50 mV start and agrees with the W8 path at the five corners
       within 15 % on both edges (run E2). The path gives 12.0 ns and 15.1 ns at ss_cold and 14.2 ns
       and 18.2 ns at ss_hot for the rising and falling edges, with no wiring (run D1).
   * - S3
     - tau1 = R C does not depend on current. Halving the tail moves a 21.7 ns design only to 23.4 ns
       to 24.7 ns.
     - medium
     - The entry stays as the specification names it, with its fault-case delay predicted. A second
       entry names spec:offset, which a halved A1 breaks. A miss is listed and the design keeps its
       sizes.
     - The two fault entries.
     - The stage part is predicted and proved: half the tail current, A1 at 0.58 of its value and
       tau1 within 8 % (run E1). The fault-case delay is predicted and held against the path with
       the tail's L doubled (test ``test_tail_length_fault_delay``). The fault-case offset waits for
       the offset equations. Both fault entries are in the sign-off and stand open until the delay
       and offset benches exist.
   * - S4
     - Six fault entries with their rebuilds bring CI to about 187 core-minutes, 95 minutes on 2
       cores.
     - medium
     - CI builds only the tables of the five specification corners, and rows share bench runs. Each
       short form is timed once on the extracted netlist and the budget rewritten from that. A run
       over 60 minutes is an open row.
     - Closing line of the CI log.
     - CI prints its run time and core count now. The budget print comes with block benches and
       faults.
   * - S5
     - With a 0.27 V node and gm/ID of 11 to 13, A1 = A2 of about 3.3 gives \|mean\| + 3 sigma of
       1.8 mV to 2.0 mV at ff_hot.
     - medium
     - The replica loop holds I R at 0.4 V (A of about 4.8 at ff_hot). The budget is set at that
       lowest gain.
     - Offset row at ff_hot.
     - Offset equation (budget at the lowest gain).
   * - C1
     - At code 1 with a quiet input, the offset of stage 3 decides each path's output during az. Out
       turns valid on the edge that steps the DAC and can stay high for a full comparator delay,
       marking a false echo each cycle.
     - high
     - A third delay holds all outputs low after the DAC step, for longer than the worst settling at
       code 1.
     - Mismatch-sampled bench that checks for no output pulse after az.
     - Not built (release timing and stage 3 do not exist yet). Open row ``no_false_mark``.
   * - C2
     - A 30 mV, 2.25 MHz ring-down at release is partly stored on Cin, since stage 1 tracks with
       Cin / (gm + 1/R), about 80 ns. Up to about 20 mV of false offset results, and at code 3 one
       path trips near 32 mV and the other near -8 mV.
     - high
     - The port table limits the differential input from several time constants before az falls
       until stage 2 opens.
     - Bench case with a decaying tail at that limit.
     - Held for stage 1 (section 3). Limit written in the port table of ``ec_preamp``. Open row
       ``live_release`` until stage 2 and the release timing exist.
   * - C3
     - thr is static in use. If the DAC drivers lacked az gating, auto-zero would store the step and
       the threshold would read about 0 mV, yet a bench that auto-zeroes once at code 0 and steps the
       code during receive passes.
     - medium
     - The threshold bench sets each code before az rises, runs a full auto-zero and release, and
       then finds the trip point with thr static.
     - Threshold bench.
     - Not built. The rule is written into the threshold rows' open entries. Open rows
       ``threshold_*``.
   * - C4
     - The replica loop holds I R and the tails follow 1/R. ngspice does not apply the card's tc1
       (about -2.5e-3 per K). From 27 C to 125 C the real tails rise by about 1.32, and a design at
       34 uA in simulation draws about 44 uA in silicon while the row passes.
     - high
     - The optimiser's resistor table applies the card's coefficient.
     - Current and delay benches with R scaled at -40 C and 125 C, held to 40 uA and 25 ns.
     - Superseded by T1: the loads, replica and divider are high_po, whose coefficient ngspice
       applies, so the sign-off corners carry it (section 4). The block's current and delay rows
       wait for the block (``study:resistor_tc``).
   * - T1
     - The replica loop makes every tail follow 1/R. With xhigh loads ngspice ignores the card's
       coefficient, so a block at 2 x 12.7 uA in simulation draws about 44 uA at 125 C in silicon.
     - high
     - Loads, replica and divider in res_high_po_0p35, whose coefficient ngspice applies.
     - The sign-off corners; the test ``test_ngspice_applies_the_load_coefficient``.
     - Built for stage 1 and the bias. One strip reads 0.972 and 1.060 of its 27 C value at -40 C
       and 125 C, as the card gives, and the stage 1 tail follows (3.84 uA to 5.22 uA, run S2).
   * - T2
     - Stage 3 keeps 0.13 V across its tail at ss_cold, and a 50 mV rise of the input common mode
       after auto-zero takes the margin negative.
     - high
     - The headroom constraint includes the 50 mV rise; stage 3 is re-sized.
     - Headroom constraint tests; stage operating point at ss_cold with the common mode raised.
     - Stage 1 part built (row ``stage1_tail_margin_cm``, 15 mV at ss_cold, run S2). The stage
       equation gives every stage's margins with the gates raised after auto-zero (within 5 mV of
       the operating point at ss_cold, run E1); the constraint comes with the optimiser and the
       stage 3 bench with the path.
   * - T3
     - The outputs turn valid on the edge that steps the DAC, so every transmit gives a false mark
       until the step has passed through the path.
     - high
     - A third delay t3 after the DAC step before the outputs are valid.
     - Row ``no_false_mark`` with mismatch samples.
     - Not built. The out gate after the DAC step comes with the path's schematic and benches
       (release timing); row ``no_false_mark`` stands in ``signoff/pending``.
   * - T4
     - The offset rule charged stage 2 with a term that stage 3's auto-zero removes, so the offset
       proof would miss its band and the optimiser would enlarge stage 2 for nothing.
     - medium
     - Only the last auto-zeroed stage leaves Vos / (1 + A); a staggered release.
     - Offset proof with mismatch on in one group at a time.
     - Built. The offset equation charges stages 1 and 2 nothing, and the one-group runs leave
       0.0044 mV and 0.0072 mV of sigma at ff_hot against 0.169 mV for the whole path (run O1).
   * - T5
     - The capacitor-cut fault left Cc3 at full size, which a 20-sample run catches only at times.
     - medium
     - The patch cuts every auto-zero capacitor.
     - The capacitor-cut fault entry.
     - The patch cuts Cin, the only storage capacitor drawn so far; its pending row says that Cc,
       Cc3 and Cc4 join it with the path. The offset equation predicts the cut of all four at
       1.64 mV at ff_hot, below the 2 mV limit, not the 4 mV of this finding (finding Q10).
   * - F1
     - The delay row was held on the rising edge only; the falling edge had 0.58 ns of margin.
     - high
     - The row holds the slower edge of both paths; the common-source load current is a sizing
       variable.
     - Delay bench, both edges of both paths.
     - The delay equation gives both edges (within 15 % of the path, run E2), and the W8 path's
       falling edge is the slower one at every corner (run D1). The delay bench of both paths
       comes with the path's benches, and the load current as a sizing variable with the
       optimiser.
   * - F2
     - A switch whose outer terminal idles at vss leaks at VGS = 0 and moves its stored gate toward
       a mark.
     - high
     - T-switches in stages 2 and 3 and the converter, held at the replica node in receive.
     - Drift bench at ff_hot at codes 1 and 15; row ``no_false_mark``.
     - The T-switches and the idle-hold cases come with the path's schematic and benches; the W8
       netlist still has plain switches. The off-current equation takes the outer terminal at any
       level (run W1). Stage 1's outputs stay near 0.35 V, so its switches hold at VGS of about
       -0.35 V (row ``stage1_hold``).
   * - F3
     - The code 15 step raises the gates' common mode by 30 mV and takes stage 1's tail margin
       below the rule at ss_cold.
     - medium
     - The headroom constraint adds half the full-scale DAC step; a wider pair, or DAC units
       driven in antiphase.
     - Stage operating point at ss_cold at code 15 with the common mode raised.
     - Confirmed: -5.5 mV at ss_cold (row ``stage1_tail_margin_dac``, run S2), listed in
       ``signoff/pending``. The fix is open for the path and the sizing engine.
   * - F4
     - At the 0.35 V node the low gate falls to -0.21 V in an overload, where the off switch
       conducts about 3 nA at ff_hot.
     - low
     - The switch-length constraint uses -0.21 V; the recovery bench prints the trip shift.
     - Recovery bench at ff_hot; row ``stage1_overload``.
     - Confirmed: 3.9 nA at ff_hot (run S2), listed in ``signoff/pending``. Recovery bench not
       built.
   * - F5
     - Area and bias figures were not updated with the change of path.
     - low
     - Budgets corrected; the area constraint counts Cc4 and the divider.
     - Area row; predicted area in the sizing report.
     - ``ec_preamp`` takes 3898 um2 and ``ec_bias`` 3263 um2 (run S2). Area row waits for the
       block.

3 Stage 1 with a live input at release
======================================

Case C2 holds for stage 1. Eight copies of the redrawn stage released at eight phases of a 30 mV,
2.25 MHz tone held up to 19.1 mV between their gates at tt (run T2), and an AC run of the stage in
auto-zero predicts 19.3 mV from the tracking error at that frequency.

In the block, stage 2 is still in auto-zero when stage 1 opens, so it stores and cancels this
error. The input at the moment stage 2 opens is stored one for one, which is where the limit of
the port table applies (0.2 mV of change). The row ``live_release`` holds the offset of path P
with a decaying tail at that limit to the offset limit of the specification.

4 Resistor temperature coefficient
==================================

Case C4 was first run on the xhigh stage with an ideal stand-in for the loop, with the card's
coefficient applied by hand. The tails rose by 1.255 at ff_hot and fell to 0.853 at ss_cold
against what ngspice showed, which confirmed the case and, with T1, moved the loads, the replica
and the divider to res_high_po_0p35. ngspice applies that resistor's coefficient, so the hand
scaling and its study script are gone. One load strip reads 0.972 and 1.060 of its 27 C value at
-40 C and 125 C, as the card's tc1 and tc2 give (test ``test_ngspice_applies_the_load_coefficient``),
and at the sign-off corners the stage 1 tail follows 1 / R from 3.84 uA at ss_hot to 5.22 uA at
ff_cold while the node stays within 2.6 mV of 0.35 V (run S2). What stays open is the block's
current and delay rows at -40 C and 125 C, which wait for the block (``study:resistor_tc``).

5 Findings of the stage 1 and bias runs
=======================================

Running stage 1 with the real bias at the sign-off corners and at the crossings found the cases
below. The first column names each one here.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - N1
     - A five-transistor loop amplifier drives vbp from the drain of its NMOS mirror, which stays
       below the pair's common source (about 0.65 V at ff_hot), while vbp must reach 0.84 V there.
     - high
     - A gain stage with resistive arms and a push-pull output onto vbp, fed by ibias at the
       pair's common source.
     - Rows ``stage1_node`` and ``bias_phase_margin``.
     - Built (``ec_bias`` datasheet, section 1).
   * - N2
     - The wiring of the amplifier's first stage (35 fF and 32 fF on up and down, 12 fF between
       them) took the loop from 72 degrees on the schematic to 57 degrees at ss_cold after
       extraction, and to 44 degrees at ff, -40 C with res high, with a 0.47 pF decap on vbp.
     - high
     - A vss track between up and down, a shorter pull-up route, and a 0.81 pF decap reached
       through 52 kohm, whose zero sits near 3.8 MHz.
     - Row ``bias_phase_margin`` on the extracted netlist; the crossing study.
     - Built: 77.6 to 82.2 degrees at the corners (run S2) and 72.8 degrees at the worst crossing
       (run X1).
   * - N3
     - With az closed, the gates' common mode settles with Cin (Ron + R), about 0.6 us, not with
       the differential time constant, so after power-up the first minimum auto-zero leaves the
       common mode up to 13 mV from its level with the inputs' common mode rising from 0 V with
       the supply, and more when the TGC's common mode is already up.
     - low
     - None in the cell. The offset is differential and settles with 59 ns to 135 ns; the
       common-mode error shifts only the headroom of the first receive phase, and each later
       auto-zero starts from the settled level.
     - Bench ``stage1``, figures ``node_settle_us`` and ``cm_error_mv``.
     - Measured (``ec_preamp`` datasheet, section 6).
   * - N4
     - At ss, -40 C and 1.14 V the stage 1 tail margin is -17 mV with the common mode 50 mV up,
       and -36 mV with the DAC step as well.
     - medium
     - Open: the same fixes as F3, held by the sizing engine at the low supply.
     - Crossing study (run X1).
     - Listed under ``study:crossings``.
   * - N5
     - At ss, 125 C with res low the bias settles in 1.02 us, past the 1 us of a first minimum
       auto-zero. The figure holds the bench's eight extra tail drains at 0.95 V from the start of
       the ramp; with tail drains rising with the supply, as in the block, ff_hot misses as well.
     - low
     - Open. A smaller decap would settle faster at the cost of phase margin at ff, -40 C with
       res high.
     - Crossing study (run X1).
     - Listed under ``study:crossings``; the ff_hot case has no bench.
   * - N6
     - The ideal stand-in's replica ran at a VSD of 0.8 V against 0.16 V in the stage tail, so
       the stage drew 13 % less than the replica and sat at 0.347 V at ss_cold.
     - low
     - The replica feeds a stage 1 pair unit wired as a diode, so its tail works at the stage
       tail's VSD.
     - Row ``stage1_node``; test ``test_tail_is_four_replica_units``.
     - Built: the stage 1 tail is four replica units within 0.1 % at tt (run T2).

6 Findings of the engine's proofs
=================================

Building and proving the gm/ID tables, the mismatch fit and the equations found the cases below
(runs G1 to G8 of the tables datasheet, run M1 of the mismatch datasheet, runs E1, E2, D1 and O1 of
the equations report). Q12 to Q14 were found by a second review of the landed engine, which compared
it with simulations that the project had not seen, and by the proofs written for them.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - Q1
     - On the lengths of the plan, a pfet_01v8_lvt in weak inversion at ss_cold read 12 % high at
       L 0.6 um, because the reverse short-channel rise of the threshold bends log(id) against L.
       The kit's length bins also kink at their edges (0.5, 1.0, 2.0 um and more).
     - medium
     - Lengths added inside each bin and at 1.5 um, and a monotone cubic along log L.
     - Off-grid proofs at the five corners.
     - Built: 1.9 % at worst in id and gm for the LVT and switch devices (run G4).
   * - Q2
     - The NMOS cgd and cdd change sign in weak inversion and fall to a few aF in saturation, where
       lookups miss 5 % by 30 % and more. Neither holds the overlap capacitance.
     - low
     - None in the tables. The equations take a drain's capacitance from capbd and the overlap.
     - Test ``test_drain_capacitances_in_saturation``, expected to fail.
     - Listed miss. In triode they agree within 5 %.
   * - Q3
     - The saved vectors of a PMOS DC sweep read id and vth positive, while the same device's
       ``.op`` reads them negative, so a table that flipped the PMOS sign stored negative currents.
     - medium
     - Currents and voltages are stored as magnitudes.
     - Off-grid proofs of pfet_01v8_lvt against ``.op``.
     - Built.
   * - Q4
     - The load table was built at tt only, but the FET corner files also set the resistor's poly
       width, so ss and ff read 3 % off. The stage equations then missed the tail current by 3.4 %.
     - medium
     - The load table is built at each process.
     - Test ``test_resistor_agrees_with_direct_run`` at ss_cold and ff_hot; the tail current proof
       of the stage equations (within 0.2 %, run E1).
     - Built.
   * - P1
     - The offset coefficient is one figure for every geometry, but the PMOS gate-source difference
       follows 0.855 of the threshold difference at W 10 um L 0.5 um against 0.89 for the fitted
       geometries. A 600-pair run of that device came out 11 % under the prediction.
     - low
     - None yet. The error is about 4 % on the safe side; the offset equations may take the
       transfer of the pair's own geometry.
     - Tests ``test_offset_follows_threshold_as_the_fit_says`` and
       ``test_offset_coefficient_predicts_a_geometry_outside_the_fit``, the second expected to fail.
     - Listed miss (mismatch datasheet, section 4).
   * - Q5
     - On the falling edge of the W8 path, stage 3 crosses 1.4 ns later than the delay equation
       predicts at tt, because one side of the converter's input pair is in triode and its gate
       charge, which the equation leaves out, loads the stage 3 output.
     - low
     - None yet. The equation is 10 % to 15 % fast on that edge, inside the 30 % band.
     - Test ``test_both_edges_within_band``.
     - Open in the equation; listed here.
   * - Q6
     - A shunt of 1e15 ohm across each open auto-zero switch, meant to give the floating gates
       their level in a ``.noise`` run, pulls them to vss instead, because the switch junction leaks
       up to 7 pA at 125 C (0.3 V low at tt).
     - low
     - 1e9 ohm, which holds the gates within 10 mV and corners with each coupling capacitor below
       1 kHz.
     - Test ``test_input_noise_against_path``, which checks the gates' level.
     - Built.
   * - Q7
     - At ss_cold the converter's switch (nfet_01v8 W 0.42 um L 0.15 um) has a threshold of 0.95 V
       with 0.35 V of body bias, above its 0.85 V of gate drive, so it closes only in weak
       inversion.
     - medium
     - Open for the sizing engine: a wider or longer switch, or a T-switch as for the later stages.
     - ``kantri.sampling`` refuses an injection estimate for a switch that is not on.
     - Open. The W8 path's auto-zero still leaves a trip point of 0.18 mV at ss_cold (run D1).
   * - Q8
     - The converter's output moves by 8.0 V/V on its diode-side gate and 8.5 V/V on its
       output-side gate at ff_hot, because the two pair devices work at different drain voltages.
       An offset rule with one gain, 1/(1 + A), referred the stage 3 level and the bias to the
       input 1.5 times too weakly, and its sigma read 0.58 to 0.65 of the Monte Carlo.
     - medium
     - Separate gate slopes from a small-signal model of the converter, and the stage 3 level taken
       as a difference of the whole trip, since it also moves the converter's common source.
     - Offset proof (run O1); tests ``test_systematic_against_nominal_trip``.
     - Built. Sigma within 17 % of the Monte Carlo at tt, ss_cold and ff_hot (run O1).
   * - Q9
     - The mismatch inside ec_bias moves every unit current together (3.2 % sigma at ff_hot), so
       every stage level moves, and the converter's rest level follows stage 3 while its switching
       level does not. The term is 0.087 mV sigma at ff_hot, the third largest, and is not in the
       architecture's offset budget (section 3.4).
     - medium
     - The offset equation carries a bias term: the loop amplifier's offset over the tap, the
       divider's and replica's strips, and the replica tail through vbp.
     - The one-group run with ec_bias's mismatch alone (0.069 mV predicted, 0.087 mV run, run O1).
     - Built. A larger replica tail and amplifier pair would shrink it; a sizing variable for the
       optimiser.
   * - Q10
     - Every auto-zero capacitor cut to a tenth gives 1.64 mV at ff_hot and the stage 1 tail
       doubled 1.71 mV there (equation; 1.85 mV and 1.72 mV in 120-sample runs), both below the
       2 mV offset limit. The tail fault passes the limit only at ss_hot from a disturbed start
       (2.04 mV, of which 1.26 mV is settling), so an undisturbed 20-sample offset run would catch
       neither fault.
     - high
     - None yet. The fault entries come with the path's benches; the offset bench must start
       disturbed, and the capacitor fault also stands on the threshold rows.
     - Fault predictions and their Monte Carlo runs in the equations report, section 9 (run O1).
     - Open. Stated in the pending rows of the two faults. On the tables of run G6 the equation
       gives 1.71 mV and 1.78 mV at ff_hot and 1.99 mV for the tail fault at ss_hot, so at these
       sizes neither fault is predicted to pass the limit even from a disturbed start.
   * - Q11
     - ngspice prints a vector with six significant digits, so ``setseed $&draw`` with a seed past a
       million gives neighbouring samples the same seed and the same draws; 20 samples came out
       identical.
     - medium
     - Seeds of the trip Monte Carlo stay at or below 999999, and the deck writer refuses others.
     - Tests ``test_deck_refusals`` and ``test_each_sample_draws_under_its_own_seed``.
     - Built.
   * - Q12
     - The tables' W axis (0.42, 1, 4 and 10 um) was read straight across the kit's width pieces.
       Between grid points id missed by 6 % to 9.5 % and gds by up to 26 % (per-finger W near 2, 7
       and 8 um). The kit's fit bends inside each piece and jumps at its edges, by up to 42 % on id
       at ss_cold (run G5).
     - high
     - Widths are never interpolated. Each device holds one or two per-finger widths in each piece
       that the block uses, the engine chooses among them, and a lookup at any other width is
       refused.
     - Tests ``test_every_width_agrees_with_operating_point`` and
       ``test_width_between_tabulated_widths_is_refused`` at ss_cold and ff_hot (run G6).
     - Built: id and gm within 2.9 % at every tabulated width (run G6). gds is within 8 % in
       saturation and 13 % near triode, which moves the offset design figure by up to 14 % (run G8).
   * - Q13
     - The guard that the channel is at least 30 % of the switch's hold difference was lowered to
       20 % after the ss_hot result, where the channel is 24 %.
     - medium
     - The 30 % guard is restored in a test of its own, and ss_hot is a listed miss with its figure.
       The 20 % band on the hold difference itself stands at both corners.
     - Test ``test_channel_dominates_the_hold_difference``.
     - Listed miss at ss_hot (24 %); met at ff_hot (33 %).
   * - Q14
     - The new proof points found three places where the length and drain axes miss the 3 % band:
       pfet_01v8 just above its 0.25 um length bin edge (+4.2 % to +10.5 %), pfet_01v8 at L 0.16 um
       at ss_cold (+3.2 %), and weak inversion within a few kT/q of triode at ff_hot, read across
       the 0.5 um length bin edge and between the drain points 0.05 V and 0.1 V (-3.3 % to -5.5 %).
     - low
     - None in the grid. No equation reads a device there; a point below each length bin edge and a
       drain point at 0.075 V would close them at the cost of a longer build.
     - Tests ``test_listed_lookup_misses`` and ``test_listed_width_misses``, expected to fail.
     - Listed misses (tables datasheet, section 5).

7 Fifth round
=============

The findings of the fifth round that the repair of the tables and of CI's time covers are given
below. The others (G1 and G3 to G5) are for the steps that build the path and the top cell.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 28 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G2
     - Today's CI took 39 min 19 s on 2 cores in the review's clean-clone run, and the plan adds
       about 100 core-minutes for the block's benches and faults and counts ``kantri size`` nowhere,
       so a fixed target for today's part still overruns the hour.
     - high
     - One core-minute budget for the whole plan, measured where it can be; where it does not close,
       the row ``kantri:ci_time`` stands in ``signoff/pending`` with the figures.
     - The README's CI budget (section 4) and the 2-core clean-clone runs B1 and B2.
     - Today's CI takes 15 min 24 s on 2 cores (run B1, 35 core-minutes by part in run B2). The
       whole plan's estimate is about 257 core-minutes, about 128 min on 2 cores, so
       ``kantri:ci_time`` is open.
