======================================
ec_preamp: stage 1 preamp with storage
======================================

1 Description
=============

``ec_preamp`` is stage 1 of one decision path of the echo comparator. A PMOS LVT input pair with
a PMOS tail drives two high-value poly loads to vss, so the stage outputs sit about 0.38 V above
vss. The inputs reach the gates through the storage capacitors Cin (MiM, top plate on the gate).
While ``az`` is high, a standard-threshold NMOS switch joins each gate to its own drain, and the
gate settles at the drain level with the stage's offset and the input's common mode held across
Cin. When ``az`` falls, the gates are held and the stage amplifies the change of ``inp - inn``.

The tail gate ``vbp`` is a port. The replica-loop bias of the block will drive it, so that the
tail current follows (vdd / 3) / R and the node holds near 0.4 V over process, temperature and
the resistor corners. Until that cell exists, every bench drives ``vbp`` from an ideal stand-in
for the loop: a copy of the tail into two parallel loads, servoed to vdd / 3.

The sizes are a first cut by hand arithmetic, kept in ``design/echo_comparator/sizes.toml`` with
that arithmetic. The sizing engine will size the cell again.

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
   * - inp, inn
     - input
     - bottom plates of Cin. ``inp - inn`` must stay within 0.2 mV of its settled value at the
       moment stage 2 of the path opens (section 8)
   * - az
     - input
     - high to auto-zero (switches closed), low to hold and amplify
   * - vbp
     - input
     - tail gate, from the replica-loop bias
   * - gp, gn
     - inout
     - gate nodes (top plates of Cin), for the threshold DAC of the path
   * - outp, outn
     - output
     - stage outputs; ``outp - outn`` rises with ``inp - inn``

3 Devices
=========

The devices and their sizes are given below. Widths and lengths are of one unit.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 10 10 26

   * - group
     - device
     - W (um)
     - L (um)
     - units
     - note
   * - pair
     - sky130_fd_pr__pfet_01v8_lvt
     - 5
     - 1
     - 2 x 4
     - common centroid, rows ``D D A B B A D D`` and ``D D B A A B D D``
   * - tail
     - sky130_fd_pr__pfet_01v8_lvt
     - 4
     - 2
     - 4
     - one end dummy each side
   * - load
     - sky130_fd_pr__res_xhigh_po_0p35
     - 0.35
     - 27.15
     - 2
     - 200 kohm each, a dummy strip on each side
   * - switch
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.5
     - 2
     - inside a p-tap ring
   * - Cin
     - sky130_fd_pr__cap_mim_m3_1
     - 18.45
     - 18.45
     - 2 x 4
     - 2.77 pF on each input, squares interleaved

4 Characteristics
=================

The figures below are from the bench ``preamp`` (``benches/preamp_op.sp``) on the extracted
netlist at the five corners of the specification, run P1:
``signoff sim signoff/echo_comparator.toml preamp`` (signoff 1.6c). The bench auto-zeroes for 2 us,
reads the operating point at 1.95 us, releases ``az`` and steps ``inp - inn`` by 1 mV at 2.5 us.
The gain is the change of ``outp - outn`` 1 us after the step. The tail margin is the tail's VSD
less 4 kT/q + 50 mV.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 14

   * - corner
     - node (V)
     - tail VSD (V)
     - tail margin (V)
     - pair VSD (V)
     - tail (uA)
     - gain
   * - tt
     - 0.378
     - 0.298
     - 0.145
     - 0.523
     - 3.78
     - 5.32
   * - ss_cold
     - 0.347
     - 0.159
     - 0.029
     - 0.694
     - 3.02
     - 5.76
   * - ss_hot
     - 0.386
     - 0.374
     - 0.187
     - 0.440
     - 3.36
     - 4.91
   * - ff_cold
     - 0.373
     - 0.260
     - 0.130
     - 0.566
     - 4.39
     - 5.90
   * - ff_hot
     - 0.393
     - 0.490
     - 0.302
     - 0.317
     - 4.63
     - 4.50

The same bench on the schematic netlist (run P2, the same command with ``--schematic``) gives the
same operating points within 0.4 mV and a gain 1.5 % to 2 % higher at every corner. The
extraction adds 509 fF of wiring capacitance in all.

The tail margin is smallest at ss_cold (29 mV), where the pair needs a VSG of 0.69 V. The node
there is 0.347 V rather than 0.4 V, because the stand-in's replica runs at a VSD of 0.8 V and the
tail at 0.16 V, and channel-length modulation gives the tail 13 % less current than the replica
(5 % at tt). The gain is lowest at ff_hot (4.50).

5 Switches
==========

The bench ``switch`` (``benches/switch_op.sp``) holds three copies of the stage at DC. In the
first, 10 nA is fed into each gate in auto-zero and returns through the closed switch. In the
other two the stage is released and the gate is forced to the node level (hold) or to -0.16 V,
where a rail-to-rail overload takes it, and the forcing source reads the current. The figures
below are from the extracted netlist, run W1 (``signoff sim signoff/echo_comparator.toml switch``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - Ron (kohm)
     - hold (pA)
     - overload (nA)
     - node (V)
   * - tt
     - 48.4
     - 0.38
     - 0.018
     - 0.380
   * - ss_cold
     - 60.8
     - 0.38
     - 0.0003
     - 0.348
   * - ss_hot
     - 70.1
     - 7.44
     - 0.63
     - 0.388
   * - ff_cold
     - 33.7
     - 0.38
     - 0.0008
     - 0.375
   * - ff_hot
     - 38.5
     - 7.44
     - 1.23
     - 0.395

The on-resistance is highest at ss_hot, not at ss_cold, because mobility falls with temperature
faster than the threshold. With the feedback of the stage the auto-zero time constant is
Cin (Ron + R) / (1 + A1), about 95 ns at tt and 130 ns at ss_hot, so a 1 us az is 7 to 10 time
constants. Below 125 C the hold figure is ngspice's gmin (1e-12 S) times 0.38 V, so it is a floor
of the simulator rather than a leakage. At 125 C the junctions leak 7.4 pA from each gate, which
moves both gates by 1.1 mV in a 400 us hold. That drift is common to both gates, and only its
mismatch reaches the trip point, which the drift row of the block measures. At ff_hot an overload
that holds a gate at -0.16 V draws 1.2 nA, which moves that gate by 0.45 mV for each microsecond.

6 Checks against hand calculation
=================================

The tests in ``tests/test_preamp_bench.py`` run the benches ``preamp`` and ``switch`` on the
schematic netlist at tt, 27 C, with the operating points of the devices read at the end, and
compare each kind of figure of sections 4 and 5 with a hand calculation or a second run. The
figures of one run of the tests are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - figure
     - hand calculation
     - hand
     - bench
   * - gain
     - gm (R || rds) x Cin / (Cin + Cgg), with gm/ID 16.5, gds/ID 0.35, R 200.0 kohm
     - 5.42
     - 5.41
   * - node
     - (tail / 2) x R
     - 0.378 V
     - 0.378 V
   * - tail VSD
     - vdd - gate - VSG (0.523 V)
     - 0.299 V
     - 0.299 V
   * - tail margin
     - tail VSD less 4 kT/q + 50 mV (0.153 V at 27 C)
     - 0.146 V
     - 0.145 V
   * - tail
     - replica current 2 x 0.4 V / R = 4.00 uA, less a few percent
     - 4.00 uA
     - 3.78 uA
   * - switch Ron
     - 1 / gds of the closed switch at its operating point
     - 47.9 kohm
     - 48.7 kohm
   * - hold current
     - gmin x 0.38 V
     - 0.38 pA
     - 0.38 pA
   * - overload current
     - a lone nfet_01v8 of the same size, source at -0.16 V
     - 16.3 pA
     - 17.6 pA

The bands of the test are 10 % on the gain, 2 % on the node, 5 mV on the voltages, 0.85 to 1.0
of the replica current on the tail, 5 % on Ron and the hold current, and 10 % on the overload
current. Each band catches a factor of 2 or a swapped sign.

7 Layout
========

The cell is 88.44 um by 44.08 um (3898 um2, run S1 below). The eight Cin squares form a 2 x 4
checkerboard on met3 and met4 that covers the whole cell. The transistors and loads sit under it.
The n-well holds the tail row and the two pair rows inside a closed n-tap ring. The two switches
sit in a closed p-tap ring below the well, and the loads with their dummy strips in their own
p-tap ring at the bottom edge. Pins are on met2 at the bottom edge (vdd, vss, az, vbp, outp,
outn), and on met3 and met4 at the side edges (inp and gp on the right, inn and gn on the left).

The layout is drawn by ``layout/ec_preamp.tcl`` from the sizes file. In run S1
(``signoff run signoff/echo_comparator.toml``, signoff 1.6c) DRC (the kit's KLayout deck and
Magic's full rules), LVS (9 devices and 10 ports, dummies dropped), extraction and the LEF view
pass on this cell.

Note that the gp route runs round the outside of the array and carries 13.6 fF to vss against
6.8 fF on gn, in the extraction of run S1. That is 0.2 % of Cin. The auto-zero cancels it as an
offset, but the threshold DAC of the path will see a 0.2 % difference of LSB between the gates.

8 Live input at release
=======================

The bench ``live_release`` (``benches/preamp_live_release.sp``) releases eight copies of the stage
at eight phases of a 30 mV, 2.25 MHz differential tone and reads the voltage held between the
gates after the tone has stopped. Run L1 (``signoff sim signoff/echo_comparator.toml live_release
--schematic --corner tt``) gives up to 17.2 mV. While ``az`` is high the gates follow the input
through a high-pass (tau about 100 ns), so the held voltage is (H - 1) times the input at release.
An AC run of the same stage in auto-zero gives \|H - 1\| = 0.590 at 2.25 MHz, or 17.7 mV, and the
test ``test_live_release_matches_tracking_error`` holds the two within a few percent.

In the block, stage 2 is still in auto-zero when stage 1 opens, so stage 2 stores and cancels this
error. What remains is the input at the moment stage 2 opens, which adds to the offset one for
one. The port limit of section 2 keeps that under 0.2 mV.

9 Not characterised yet
=======================

The following have not been run on this cell: mismatch (the offset of this stage is cancelled by
stage 2, and the block's offset rows sample it), noise, the res corners against the opposite
transistor corners, the supply range of 1.14 V to 1.26 V, and any bench with the real replica-loop
bias. The xhigh poly's temperature
coefficient is not applied by ngspice. A study run with it applied is reported in the design
review record, section 4.
