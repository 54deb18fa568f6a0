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
C4). After each round the plan was fixed and each finding was tied to the test or run that must cover
it. The findings are recorded in *Design review of the kantri plan*.

2 Findings
==========

Of the echo comparator's cells, only the stage 1 preamp ``ec_preamp`` exists now. It has a PMOS LVT
pair (W 5 um x 4 units, L 1 um) with a PMOS tail, xhigh-poly loads of about 200 kohm, nfet_01v8
gate-drain auto-zero switches (W 0.42 um, L 0.5 um) and a 2.77 pF MiM Cin. Its schematic and layout
are drawn. Its operating-point bench (``preamp``) runs at the five specification corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot) and gives the node voltage, the tail and pair headroom against 4 kT/q + 50 mV,
and the gain. Each row of the specification still stands in the sign-off's pending list.

Where a cover does not exist yet, the status names the part of the work that brings it. The parts are:

- bias cell and layout check, the next issue (replica-loop bias ``ec_bias``, ``make check-layout``,
  stage 1 over each corner and res corner with switch on-resistance and off-current, and the crossing
  run with R scaled by the model card's temperature coefficient)
- gm/ID tables
- Pelgrom fit, which brings the mismatch coefficients
- stage, speed and switch equations
- offset, kT/C, injection and noise equations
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
     - Partly built. The ``preamp`` bench gives the stage 1 headroom at the five corners. The rest
       comes with bias cell and layout check.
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
     - gm/ID tables (grid edges).
   * - O4
     - The ss shift of pfet_01v8_lvt is 0.103 V at W 4 um and 0.138 V at 0.42 um, a factor of 3.5 in
       weak-inversion current at ss_cold. A width test at tt cannot see it.
     - medium
     - W per finger tabulated at 0.42, 1, 4 and 10 um.
     - Width proof at ss and ff against an independent operating point.
     - gm/ID tables (width axis).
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
     - The ``switch`` bench gives the hold current at the five corners now. At 125 C it is 7.4 pA
       of junction leakage, not 0.4 pA, or 1.1 mV of common droop in 400 us (datasheet of
       ``ec_preamp``, section 5). Drift and threshold benches with block benches and faults.
   * - L3
     - With the node near vdd, a 0.28 V upward excursion forward-biases the PMOS switch. The gate
       loses 0.4 V to 0.6 V and the block is blind until the next az.
     - high
     - The low node keeps upward overload inside the rails. Downward, the gate reaches about -0.16 V,
       where the off switch passes 1 nA at ff_hot (0.3 mV/us). Switch length is a sizing variable.
     - Recovery bench at ff_hot with overload on each input in turn.
     - Switch part with bias cell and layout check. Recovery bench with block benches and faults.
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
     - Stage, speed and switch equations.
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
     - Offset, kT/C, injection and noise equations.
   * - B5
     - The kit varies only the threshold, and the Monte Carlo sees 3 uV of injection mismatch at the
       input, not 80 uV. Cin and Cc cut to a tenth grow the later terms about 2.5 times, to 1.8 mV to
       2.2 mV.
     - low
     - Injection is predicted and proved by transient alone. The sizing report predicts the
       fault-case figure, and a second fault entry names the threshold row.
     - Fault entries on spec:offset and spec:threshold_dnl.
     - Prediction with offset, kT/C, injection and noise equations. Both fault entries are in the
       sign-off and stand open until the offset and threshold benches exist.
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
     - gm/ID tables (width, L = 3 um, ``m``).
   * - R8
     - The BSIM4 operating point carries no thermal or flicker density, and the tables alone give no
       noise.
     - medium
     - Noise densities from ``.noise`` runs on a coarser grid.
     - Noise proof.
     - gm/ID tables (densities from ``.noise``).
   * - R9
     - ``.noise`` of a switch on 0.5 pF integrates to 0.865 to 0.928 of sqrt(kT/C), outside a tight
       band.
     - low
     - A band of 20 %, which still exposes a factor of 2 in C.
     - kT/C proof.
     - Offset, kT/C, injection and noise equations.
   * - S1
     - At ss_cold with res high, tc1 (-2.6e-3 per K) and the 15 % corner put R1 at 1.37 times typical,
       the node at 0.55 V and 0 mV to 30 mV on the tail. At ff_hot the node falls to 0.27 V and A1 to
       about 3. ngspice 45 keeps the body resistor at 221 kohm from -40 C to 125 C.
     - high
     - Replica-loop bias, I = (vdd / 3) / R, holds I R near 0.4 V. Body effect enters the switch
       on-resistance constraint, and the crossing study scales R by the card's coefficient.
     - Stage operating point at ss_cold res high and ff_hot res low. Crossing run with scaled R.
     - Bias cell and layout check (next issue).
   * - S2
     - With tau1 = R C of 16 ns to 22 ns, stage 1 needs about 1.8 tau1 to unwind from -5 to +1 units.
       A hand model gives 55 ns to 65 ns at ss_cold, and 21.7 ns needs about 9.5 uA per stage 1 tail.
     - high
     - Delay equation and proof include the 50 mV start and the res-high corners. A1 of 7 or more at
       27 C eases the stage 2 area. Fallbacks are a third auto-zeroed stage or a clamped stage 1
       swing.
     - Delay proof at ss_cold and ss_hot. Delay row.
     - Stage, speed and switch equations (50 mV unwind, offset-forced capacitance).
   * - S3
     - tau1 = R C does not depend on current. Halving the tail moves a 21.7 ns design only to 23.4 ns
       to 24.7 ns.
     - medium
     - The entry stays as the specification names it, with its fault-case delay predicted. A second
       entry names spec:offset, which a halved A1 breaks. A miss is listed and the design keeps its
       sizes.
     - The two fault entries.
     - Prediction with stage, speed and switch equations. Both fault entries are in the sign-off
       and stand open until the delay and offset benches exist.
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
     - Offset, kT/C, injection and noise equations (budget at the lowest gain).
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
     - Held (section 4). Not built (replica loop and current bench). Open study row.

3 Stage 1 with a live input at release
======================================

Case C2 was run on ``ec_preamp`` alone at tt (run L1, ``signoff sim
signoff/echo_comparator.toml live_release --schematic --corner tt``). Eight copies of the stage
released at eight phases of a 30 mV, 2.25 MHz tone held up to 17.2 mV between their gates, which
confirms the case for stage 1. An AC run of the stage in auto-zero predicts 17.7 mV from the
tracking error at that frequency.

In the block, stage 2 is still in auto-zero when stage 1 opens, so it stores and cancels this
error. The input at the moment stage 2 opens is stored one for one, which is where the limit of
the port table applies (0.2 mV of change). The row ``live_release`` holds the offset of path P
with a decaying tail at that limit to the offset limit of the specification.

4 Resistor temperature coefficient
==================================

Case C4 was run on ``ec_preamp`` with the ideal stand-in for the replica loop (run T1,
``python3 benches/study/resistor_tc.py``). Every xhigh poly body of the stage and the stand-in was
scaled by the card's coefficient (tc1 = -1.47e-3 - 5e-7 rs per K, tc2 = 2.7e-6 per K2, tnom =
25 C). The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - corner
     - R factor
     - tail, ngspice (uA)
     - tail, R scaled (uA)
     - ratio (hand 1 / factor)
   * - ff_hot
     - 0.795
     - 4.63
     - 5.81
     - 1.255 (1.258)
   * - ss_cold
     - 1.182
     - 3.01
     - 2.57
     - 0.853 (0.846)

The case holds. With the loop holding I R, each tail follows 1 / R, so at 125 C the tails draw
about a quarter more than the simulated rows show, and at -40 C about 15 % less, which slows
every stage. The current and delay rows therefore need the same scaling before they count as met
(open row ``study:resistor_tc``).
