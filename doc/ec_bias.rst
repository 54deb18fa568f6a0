=================================
ec_bias: replica-loop tail bias
=================================

1 Description
=============

``ec_bias`` drives ``vbp``, the gate line of every tail unit of the echo comparator (pfet_01v8_lvt
W 4 um L 2 um). It holds the unit current I at the value where I times the replica resistance is
7/24 of vdd, so that every stage, whose loads are the same strips in proportion to its units,
sits at 0.35 V over process, temperature and the resistor corners.

The replica is a quarter of stage 1 in auto-zero: one tail unit feeds one stage 1 pair unit
(W 5 um L 0.5 um) whose gate is on its drain, into 12 load strips (312 kohm) to vss. The tail
unit therefore works at the VSD of the stage 1 tails. The top of the strips (``rep``) is compared
with ``vref``, the tap at 14 of 48 strips of a divider from vdd to vss, of the same strip.

The loop amplifier runs on ``ibias`` alone. The 1 uA enters the common source of a PMOS LVT pair
(``vref`` on one side, ``rep`` on the other), so the amplifier works before ``vbp`` has any value
and the loop has no state without current. Each drain of the pair (``up``, ``down``) is loaded by
an NMOS mirror of 14 units, which takes all but 1/29 of the side current, and by an arm of 16
strips to a node ``common`` that a one-unit diode holds, and the arms set the gain of this stage.
``down`` drives a pull-down on ``vbp``, and ``up`` drives a pull-up through a PMOS mirror, so the
output is push-pull. Its two branches rest at about 45 nA each, because they carry the current of
a one-unit device at the level of ``common``. A five-transistor amplifier cannot drive
``vbp`` directly, because its output stays below the pair's common source (about 0.65 V at
ff_hot) while ``vbp`` must reach 0.84 V there.

The dominant pole is at ``vbp``, where the gates of the 24 tail units of the block and the MiM
decap (0.81 pF, 20 um squares) meet the output resistance of the push-pull stage. The decap goes
to vdd, so supply steps move ``vbp`` with vdd, and it is reached through two strips in series
(52 kohm), which put a zero near 3.8 MHz. The zero recovers the phase that the wiring of ``up``,
``down`` and the pull-up mirror takes (section 5).

2 Ports
=======

The ports are given below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - supply
     - ground, the only substrate tie
   * - ibias
     - input
     - 1 uA sunk by the cell into the common source of the amplifier. The pin sits at 0.63 V to
       1.04 V (run S2), so the source that feeds it must work with 0.17 V across it at ss_cold
   * - vbp
     - output
     - gate line of every tail unit, 0.42 V to 0.84 V over the corners (run S2)

3 Devices
=========

The devices and their sizes are given below. Widths and lengths are of one unit, and every
resistor strip is the stage 1 load strip (res_high_po_0p35, W 0.35 um, L 25.2 um, 26.04 kohm
at 27 C).

.. list-table::
   :header-rows: 1
   :widths: 16 28 9 9 10 28

   * - group
     - device
     - W (um)
     - L (um)
     - units
     - note
   * - replica_tail
     - sky130_fd_pr__pfet_01v8_lvt
     - 4
     - 2
     - 1
     - tail unit on ``vbp``
   * - replica_pair
     - sky130_fd_pr__pfet_01v8_lvt
     - 5
     - 0.5
     - 1
     - pair unit, gate on drain (``rep``)
   * - replica_load
     - sky130_fd_pr__res_high_po_0p35
     - 0.35
     - 25.2
     - 12
     - strips in series, ``rep`` to vss
   * - divider
     - sky130_fd_pr__res_high_po_0p35
     - 0.35
     - 25.2
     - 48
     - strips in series, ``vref`` at 14 from vss
   * - input
     - sky130_fd_pr__pfet_01v8_lvt
     - 4
     - 1
     - 2 x 2
     - row ``D A B B A D`` in an n-tap ring
   * - load
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 1
     - 2 x 14
     - mirrors on ``up`` and ``down``, interleaved rows
   * - load_diode
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 1
     - 1
     - holds ``common``
   * - arm
     - sky130_fd_pr__res_high_po_0p35
     - 0.35
     - 25.2
     - 2 x 16
     - ``up`` and ``down`` to ``common``
   * - sink
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 1
     - 2
     - pull-down of ``vbp`` and feed of the pull-up mirror
   * - pull
     - sky130_fd_pr__pfet_01v8_lvt
     - 0.42
     - 4
     - 2
     - pull-up mirror onto ``vbp``
   * - zero
     - sky130_fd_pr__res_high_po_0p35
     - 0.35
     - 25.2
     - 2
     - in series with the decap
   * - decap
     - sky130_fd_pr__cap_mim_m3_1
     - 20
     - 20
     - 1
     - 0.81 pF to vdd

4 Characteristics
=================

The figures below are from the extracted netlists at the five corners of the specification,
with their res and cap corners, in run S2 (``signoff run signoff/echo_comparator.toml``, signoff
1.6c). The loop figures come from the bench ``bias_loop`` (``benches/bias_loop.py``), which breaks
the loop at the gate of the replica tail. That gate is moved to a new port, which follows ``vbp``
at DC through a large inductor and takes the test signal through a large capacitor, and 24 tail
units load ``vbp``. The loop gain is -v(vbp) / v(gate), and the margin is read where its
magnitude crosses 1 (``kantri.measure.phase_margin``). The settling, the current (from vdd and
``ibias``) and the tail unit current come from the bench ``stage1`` of the ``ec_preamp``
datasheet, where the supply and ``ibias`` ramp up together in 1 us. The settling holds only with
the bench's extra tail drains held as section 6 describes. The tail unit column is a quarter of
the stage 1 tail.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 14 14 14 14

   * - corner
     - phase margin (deg)
     - unity gain (MHz)
     - loop gain (dB)
     - settled (us)
     - current (uA)
     - tail unit (uA)
   * - tt
     - 79.4
     - 1.11
     - 54.4
     - 0.44
     - 3.17
     - 1.120
   * - ss_cold
     - 81.2
     - 1.38
     - 54.4
     - 0.38
     - 3.03
     - 1.044
   * - ss_hot
     - 81.7
     - 0.82
     - 53.2
     - 0.66
     - 2.87
     - 0.960
   * - ff_cold
     - 77.6
     - 1.37
     - 54.7
     - 0.32
     - 3.51
     - 1.304
   * - ff_hot
     - 82.2
     - 0.65
     - 49.9
     - 0.70
     - 3.32
     - 1.197

Stage 1 sits at 0.3494 V to 0.3526 V at these corners, so the loop holds 7/24 of vdd within
2.6 mV. The current is 2.88 uA to 3.51 uA. At tt it is 1 uA of ``ibias``, 1.12 uA in the replica,
0.96 uA in the divider and about 0.09 uA in the push-pull output. The divider and the replica
follow the resistors, so the current is highest at ff_cold with res low.

5 Loop stability
================

On the schematic (run S3, ``signoff sim signoff/echo_comparator.toml bias_loop --schematic`` and
the same for ``stage1``) the loop has 84 to 88 degrees, as given below. The settling is measured
as in section 4.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - phase margin (deg)
     - unity gain (MHz)
     - settled (us)
   * - tt
     - 85.2
     - 1.16
     - 0.48
   * - ss_cold
     - 88.2
     - 1.45
     - 0.38
   * - ss_hot
     - 86.7
     - 0.86
     - 0.69
   * - ff_cold
     - 83.8
     - 1.44
     - 0.37
   * - ff_hot
     - 85.7
     - 0.68
     - 0.71

The extraction takes 3 to 7 degrees. A first layout, with a 0.47 pF decap straight on ``vbp``
and no series strips, kept 72 degrees at ss_cold on the schematic but 57 degrees after extraction
in the same bench, and 44 degrees at the crossing of ff, -40 C with res high. That layout is not
kept. The wiring of ``up`` and ``down``
(35 fF and 32 fF, 12 fF of it between the two) and of the pull-up mirror gate (9 fF) lowered the
poles of the amplifier's first stage. The layout now runs a vss track between ``up`` and
``down`` (2 fF between them) and shortens the pull-up route, and the decap is larger and reached
through the two strips, whose zero near 3.8 MHz lies above the unity-gain frequency of 0.65 MHz
to 1.38 MHz.

6 Start-up
==========

The loop starts from power-up without help. With the supply and ``ibias`` ramping together in
1 us, a tail unit at a fixed drain is within 1 % of its final current 0.32 us to 0.70 us after
the supply reaches 1.2 V (run S2, row ``bias_settle``, at most 1 us).

These figures hold only under the bench's condition. The bench ``stage1`` holds the drains of its
eight extra tail units at 0.95 V from the start of the ramp, so until the supply passes 0.95 V
they sit above it, with their drain-to-well junctions forward-biased, and their charge sets where
``vbp`` starts when the supply reaches 1.2 V. No stage holds a tail that way: in the block a
tail's drain is its pair's common source, which rises with the supply. With tail drains that rise
with the supply the bias settles more slowly, and with the bench's ideal ``ibias`` source it fails
the 1 us of row ``bias_settle`` at ff_hot, so a first auto-zero of the minimum 1 us can end before
the tails have settled. The project has no bench for that condition, and row ``bias_settle``
passes in run S2 only under the held drains.

The test ``test_bias_has_one_operating_point`` starts the cell with every node at 0 V and ``vbp``
held at 0 V or at vdd, at tt, ss_cold and ff_hot, and finds the same replica level each time, so
no second state exists at those corners.

7 Crossings
===========

The bias was also run at eight crossings outside CI, on the extracted netlists (run X1 of the
``ec_preamp`` datasheet, section 9). The phase margin is 72.8 degrees to 85.5 degrees, lowest at
ff, -40 C with res high. The settling, with the tail drains held as in section 6, is 0.21 us to
1.02 us, and at ss, 125 C with res low it misses the 1 us of the row by 20 ns. That case stands
under ``study:crossings`` in ``signoff/pending``.

8 Layout
========

The cell is 76.76 um by 42.68 um (3263 um2, run S2). Two arrays of strips run along x, as the
stage 1 loads do, left and right of a column of transistors, and every chain ends on the column
side. The left array holds the replica, the vdd side of the divider and the two series strips,
the right array the vss side of the divider and both arms, each with a dummy strip at both
sides. In the column, one n-well inside a closed n-tap ring holds the input row ``D A B B A D``,
the replica row with a dummy at each end and the pull-up mirror. One closed p-tap ring above it
holds all 31 NMOS units in rows ``D A B B A D`` and ``D B A A B D`` (A is the ``up`` mirror, B the
``down`` mirror), with the diode and the two sinks in the last row. The MiM decap lies over the
left array. vdd and vss are pinned at the top edge, ``ibias`` and ``vbp`` at the bottom edge, and
``rep`` and ``vref`` are labelled on their tracks for benches.

The layout is drawn by ``layout/ec_bias.tcl`` from the sizes file. In run S2 the kit's DRC deck
and Magic's full rules, LVS, extraction and the LEF view pass, and ``make check-layout`` finds
the n-tap ring around the input pair, the p-tap ring around every NMOS unit and the dummies at
both ends of the input row. Summed per net from ``signoff extract signoff/echo_comparator.toml
ec_bias``, the extracted wiring is 12.2 fF on ``vbp``, 21.9 fF on ``up``,
23.9 fF on ``down``, 27.7 fF on ``common``, 4.3 fF on the pull-up mirror gate and 6.0 fF on
``rep``.

9 Checks against hand calculation
=================================

The tests in ``tests/test_stage1_bench.py`` check each kind of figure of this datasheet on the
schematic at tt, 27 C, against a hand calculation or a second run (run T2 of the ``ec_preamp``
datasheet). The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 44 17 17

   * - figure
     - hand calculation or second run
     - hand
     - bench
   * - replica level
     - 7/24 of vdd
     - 0.3500 V
     - 0.3498 V
   * - current
     - 1 uA + vref / R of 12 strips + vdd / R of 48 strips, without the push-pull rest current
     - 3.080 uA
     - 3.170 uA
   * - phase margin
     - the loop broken at the amplifier input on ``rep`` instead
     - 87.0 deg
     - 85.2 deg
   * - unity gain
     - the same second break
     - 1.134 MHz
     - 1.157 MHz
   * - settling
     - last exit from the 1 % band, from the written waveform
     - 0.477 us
     - 0.477 us
   * - vbp
     - current of a lone tail unit with its gate at the printed vbp (0.607 V), against the
       replica current vref / R
     - 1.119 uA
     - 1.120 uA
   * - ibias pin
     - common source of a lone copy of the input pair carrying 1 uA at the replica level
     - 0.8554 V
     - 0.8555 V

The bands are 2 mV on the replica level, 5 % on the current, 3 % on the lone tail unit and 5 mV
on the pin. The phase margin band is 5 degrees, because the input break also takes the input gate off
``rep`` and reads a little higher, and the unity-gain band is 10 %. A second test doubles the
tail load and checks that the unity-gain frequency falls by at least 20 %, which a break on the
wrong side of the load would not show.

10 Not characterised yet
========================

The following have not been run on this cell: noise on ``vbp``, supply rejection, the mismatch
of the amplifier and of the divider on their own (the node spread of stage 1 under mismatch is in
the ``ec_preamp`` datasheet, section 8), and the sf and fs corners. The port of ``ibias`` leaves
no current for the release timing, which will have to take its bias from ``vbp``.
