======================================
ec_preamp: stage 1 preamp with storage
======================================

1 Description
=============

``ec_preamp`` is stage 1 of one decision path of the echo comparator. A PMOS LVT input pair with
a PMOS tail drives two poly resistor loads to vss, so the stage outputs sit about 0.35 V above
vss. The inputs reach the gates through the storage capacitors Cin (MiM, top plate on the gate).
While ``az`` is high, a standard-threshold NMOS switch joins each gate to its own drain, and the
gate settles at the drain level with the stage's offset and the input's common mode held across
Cin. When ``az`` falls, the gates are held and the stage amplifies the change of ``inp - inn``.

The tail gate ``vbp`` is driven by the replica-loop bias ``ec_bias``, which sets the tail unit
current so that the unit current times the replica resistance is 7/24 of vdd. The stage carries
four units into loads of half the replica resistance, so its node holds 7/24 of vdd (0.35 V)
over process, temperature and the resistor corners. The loads are ``res_high_po_0p35``, whose
temperature coefficient ngspice applies, so the sign-off corners show how the tails follow the
resistor. The sizes are those of the probe point W8 of *kantri architecture*, section 3.6, kept
in ``design/echo_comparator/sizes.toml`` with their arithmetic. The sizing engine will size the
cell again.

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
       moment stage 2 of the path opens (section 10)
   * - az
     - input
     - high to auto-zero (switches closed), low to hold and amplify
   * - vbp
     - input
     - tail gate, from ``ec_bias``
   * - gp, gn
     - inout
     - gate nodes (top plates of Cin), for the threshold DAC of the path
   * - outp, outn
     - output
     - stage outputs, pinned at the inner end of each load; ``outp - outn`` rises with
       ``inp - inn``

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
     - 0.5
     - 2 x 2
     - common centroid, rows ``D D A B D D`` and ``D D B A D D``
   * - tail
     - sky130_fd_pr__pfet_01v8_lvt
     - 4
     - 2
     - 4
     - one end dummy each side
   * - load
     - sky130_fd_pr__res_high_po_0p35
     - 0.35
     - 25.2
     - 2 x 6
     - six strips in series, 156.2 kohm a side at 27 C, a dummy strip at each side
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

The figures below are from the bench ``stage1`` (``benches/stage1.sp``) on the extracted netlists
of ``ec_preamp`` and ``ec_bias`` at the five corners of the specification, with their res and cap
corners, in run S2 (``signoff run signoff/echo_comparator.toml``, signoff 1.6c). The bench
ramps vdd, the 1 uA of ``ibias`` and the inputs' common mode from 0 in 1 us with ``az`` high,
auto-zeroes until 3.5 us, then releases. The gain is the change of ``outp - outn`` 1 us after a
1 mV step of ``inp - inn`` at 5.1 us, with each output loaded by Cc (0.3 pF MiM) into a stage 2
pair gate (2 x W 1.25 L 0.5 um) that is released 50 ns after stage 1. The time constant is the
time to 63 % of that step, measured from the middle of its 1 ns edge, and the bandwidth is
1 / (2 pi tau). The tail load of ``vbp`` is that of both paths (24 units).

.. list-table::
   :header-rows: 1
   :widths: 12 12 13 13 11 10 11 18

   * - corner
     - node (V)
     - tail VSD (V)
     - pair VSD (V)
     - tail (uA)
     - gain
     - tau (ns)
     - bandwidth (MHz)
   * - tt
     - 0.3503
     - 0.365
     - 0.485
     - 4.48
     - 4.17
     - 3.44
     - 46.3
   * - ss_cold
     - 0.3516
     - 0.183
     - 0.668
     - 4.18
     - 4.87
     - 3.48
     - 45.8
   * - ss_hot
     - 0.3526
     - 0.443
     - 0.407
     - 3.84
     - 3.82
     - 4.33
     - 36.8
   * - ff_cold
     - 0.3495
     - 0.328
     - 0.523
     - 5.22
     - 4.64
     - 2.73
     - 58.2
   * - ff_hot
     - 0.3494
     - 0.585
     - 0.265
     - 4.79
     - 3.31
     - 3.17
     - 50.2

The node is held within 2.6 mV of 0.35 V at every corner. The gain is lowest at ff_hot (3.31),
where the pair is nearest to strong inversion, and the project's row holds it at 3.14 or more,
the gain at which the offset budget of *kantri architecture*, section 3.4, reaches its 1.4 mV
target. The bandwidth is 37 MHz to 58 MHz. The same bench on the schematic netlists (run S3,
``signoff sim signoff/echo_comparator.toml stage1 --schematic --samples 0``) gives the figures
below. The extraction adds 14.2 fF of wiring to each output (section 11), which doubles the time
constant.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - corner
     - gain
     - tau (ns)
     - az tau (ns)
     - tail margin (mV)
   * - tt
     - 4.23
     - 1.47
     - 85.0
     - 212.1
   * - ss_cold
     - 4.93
     - 1.36
     - 108.9
     - 52.4
   * - ss_hot
     - 3.87
     - 2.02
     - 128.8
     - 255.8
   * - ff_cold
     - 4.72
     - 1.09
     - 55.3
     - 197.2
   * - ff_hot
     - 3.36
     - 1.50
     - 75.9
     - 398.3

5 Headroom
==========

The tail margin is the tail's VSD less 4 kT/q + 50 mV, and the pair margin the pair's VSD less
the same. The bench reads them after release, again 0.45 us after the input common mode has
risen by 50 mV (the port allowance), and again after a further 30 mV, half the full-scale DAC
step that the path will add to one gate. The figures below are from run S2.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 22 22

   * - corner
     - tail margin (mV)
     - common mode +50 mV
     - and DAC step +30 mV
     - pair margin (mV)
   * - tt
     - 212.0
     - 172.7
     - 149.2
     - 331.2
   * - ss_cold
     - 52.2
     - 15.5
     - -5.5
     - 537.7
   * - ss_hot
     - 255.3
     - 216.1
     - 192.6
     - 220.1
   * - ff_cold
     - 197.3
     - 157.8
     - 134.3
     - 392.3
   * - ff_hot
     - 398.2
     - 359.2
     - 335.7
     - 77.7

The margins are smallest at ss_cold, where the pair needs a VSG of 0.67 V. The common source
follows the gates by gm / (gm + gmbs + gds), about 0.8, because the pair's body stays on vdd, so
the 80 mV common-mode rise costs 57 mV of margin rather than 80 mV. With the DAC step the margin
is -5.5 mV at ss_cold, which misses the row ``stage1_tail_margin_dac`` (review finding F3). That
row stands in ``signoff/pending``. In the path, DAC units driven in antiphase would keep the gates'
common mode. Otherwise the sizing engine must widen the pair.

6 Auto-zero and start-up
========================

The auto-zero time constant is read from a 10 mV differential step at 2.5 us, inside ``az``, as
the time for the stored difference ``gp - gn`` to fall to 1/e of its jump. The bias is settled
when a tail unit at a fixed drain stays within 1 % of its current at 2.5 us, and the outputs are
settled when their common mode stays within 1 % of its level at the end of ``az``, each measured
from vdd reaching 1.2 V. The last column is the common mode 1 us after the supply, against its
level at the end of ``az``. The figures below are from run S2, with the inputs' common mode rising
from 0 V with the supply. The bias figures hold only with the bench's extra tail drains held as
the ``ec_bias`` datasheet, section 6, describes; in the block the bias settles more slowly.

.. list-table::
   :header-rows: 1
   :widths: 14 18 20 22 26

   * - corner
     - az tau (ns)
     - bias settled (us)
     - outputs settled (us)
     - common mode at 1 us (mV)
   * - tt
     - 89.8
     - 0.44
     - 1.26
     - 5.7
   * - ss_cold
     - 114.5
     - 0.38
     - 1.73
     - 13.1
   * - ss_hot
     - 135.4
     - 0.66
     - 1.76
     - 12.8
   * - ff_cold
     - 58.7
     - 0.32
     - 0.76
     - -1.9
   * - ff_hot
     - 80.7
     - 0.70
     - 0.91
     - 2.7

The differential time constant is 59 ns to 135 ns, so the minimum 1 us auto-zero is at least 7
of them. The common mode of the gates settles more slowly, with Cin (Ron + R), about 0.6 us,
because the tail holds the sum of the side currents and the common-mode loop has almost no gain.
After power-up the outputs' common mode therefore reaches 1 % of its level 0.76 us to 1.76 us
after the supply, later than the bias in the table. With the inputs' common mode rising from 0 V
with the supply, a first auto-zero of the minimum 1 us leaves it up to 13 mV from its level
(ss_cold). When the TGC's outputs already sit at their common mode while the comparator's supply
ramps, as when the TGC is powered first, Cin settles from a larger error: the outputs settle
later, the first minimum auto-zero leaves a common-mode error larger than 13 mV, and the
auto-zero time constant read at 2.5 us moves, because its step lands in the unsettled common
mode. The project has no bench for that condition. Either error shifts the headroom of the first
receive phase by as much. Later auto-zeros start from the settled level.

7 Switches
==========

The bench holds three more copies of the stage. In the first, 10 nA is fed into each gate in
auto-zero and returns through the closed switch. In the other two the stage is released and the
gate is forced to 7/24 of vdd (hold) or to -0.21 V, where a rail-to-rail overload takes it at
the 0.35 V node, and the forcing source reads the current. The figures below are from run S2.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - corner
     - Ron (kohm)
     - hold (pA)
     - overload at -0.21 V (nA)
   * - tt
     - 38.1
     - 0.35
     - 0.0851
   * - ss_cold
     - 64.8
     - 0.35
     - 0.00117
   * - ss_hot
     - 56.9
     - 7.43
     - 1.98
   * - ff_cold
     - 26.9
     - 0.35
     - 0.00528
   * - ff_hot
     - 30.6
     - 7.46
     - 3.88

Below 125 C the hold figure is ngspice's gmin (1e-12 S) times 0.35 V, a floor of the simulator
rather than a leakage. At 125 C the junctions leak 7.4 pA from each gate, which moves both gates
by 1.0 mV in a 400 us hold. That drift is common to both gates, and only its mismatch reaches the
trip point. At ff_hot an overload that holds a gate at -0.21 V draws 3.9 nA, which moves that gate
by 1.3 mV for each microsecond. This misses the row ``stage1_overload`` (1.74 nA, the 0.6 mV
between the offset target and its limit in a 1 us overload), which stands in ``signoff/pending``
(review finding F4). A longer switch or a T-switch is the fix, for the sizing engine.

8 Mismatch
==========

Run S2 also samples device mismatch, 20 samples at each of tt, ss_cold and ff_hot. Each stage
takes its tail from its own units, so the node moves with their mismatch against the replica in
``ec_bias``. The node has a sigma of 12 mV to 13 mV (mean 0.347 V to 0.348 V), which the stretch
row ``stage1_node_mismatch`` prints as missed against the 5 % window of the nominal row. The tail
margin at ss_cold has a mean of 54 mV and a sigma of 13 mV, so its mean less 3 sigma is 14 mV and
stays positive (stretch row ``stage1_tail_margin_mismatch``). The stage offset itself is cancelled
by stage 2, and the block's offset rows sample it.

9 Temperature and crossings
===========================

ngspice applies the temperature coefficient of ``res_high_po_0p35`` (tc1 0.514e-3 and tc2
0.122e-5 per K on the body, from 30 C). One load strip reads 0.972 and 1.060 of its 27 C value at
-40 C and 125 C, as the card gives. The loop makes every tail follow 1 / R, so the tail current is
4.18 uA at ss_cold and 3.84 uA at ss_hot, and 5.22 uA at ff_cold and 4.79 uA at ff_hot (run S2),
while the node stays at 0.349 V to 0.353 V.

The bench was also run at eight crossings outside CI, on the extracted netlists (run X1,
``python3 benches/study/crossings.py --preamp build/extracted/ec_preamp.spice --bias
build/extracted/ec_bias.spice`` after ``signoff extract signoff/echo_comparator.toml ec_preamp
ec_bias``). At ss, -40 C and 1.14 V the tail margin is 17.6 mV after release, -16.9 mV with the
common mode 50 mV up and -36.1 mV with the DAC step as well (-24.4 mV and -42.5 mV with res
low). Every other figure of the stage rows holds at the crossings, with the gain lowest at ff,
125 C and 1.14 V (3.17). These misses stand under ``study:crossings`` in ``signoff/pending``.

10 Live input at release
========================

The bench ``live_release`` (``benches/preamp_live_release.sp``) releases eight copies of the stage
at eight phases of a 30 mV, 2.25 MHz differential tone and reads the voltage held between the
gates after the tone has stopped. At tt on the schematic netlists it holds up to 19.1 mV, and an
AC run of the stage in auto-zero predicts 19.3 mV from the tracking error \|H - 1\| at 2.25 MHz
(test ``test_live_release_matches_tracking_error``, run T2 below). On the extracted netlists it
holds 13.4 mV (ss_hot) to 22.5 mV (ff_cold) in run S2, against 40 mV in the row
``stage1_live_release``, which keeps stage 1 linear. In the block, stage 2 is still
in auto-zero when stage 1 opens, so stage 2 stores and cancels this error. What remains is the
input at the moment stage 2 opens, which adds to the offset one for one. The port limit of
section 2 keeps that under 0.2 mV.

11 Layout
=========

The cell is 88.44 um by 44.08 um (3898 um2, run S2). The eight Cin squares form a 2 x 4
checkerboard on met3 and met4 that covers the whole cell, and the transistors and loads sit under
it. The n-well holds the tail row and the two pair rows inside a closed n-tap ring. The two
switches sit in a closed p-tap ring below the well. The loads are two rings of eight strips at
the bottom edge, the outp load on the left and the outn load on the right, each folded with
metal 1 jumpers and started at the inner end of its first strip, so that each output leaves its
load next to the pair. The outputs are pinned on met2 at that point, and vdd, vss, az and vbp at
the bottom edge. inp and gp are on met3 and met4 at the right edge, inn and gn at the left.

The layout is drawn by ``layout/ec_preamp.tcl`` from the sizes file. In run S2 the kit's DRC
deck and Magic's full rules, LVS (19 devices and 10 ports after dummies are dropped), extraction
and the LEF view pass, and the project's own check (``make check-layout``) finds the n-tap ring,
the p-tap ring and the row dummies. Each output carries 14.2 fF of extracted wiring to vss and
other nets (bench ``wiring``, row ``stage1_wiring``, at most 17 fF), against 17 fF in the delay
budget. The largest parts are the coupling to src (2.5 fF to 2.9 fF) and to the Cin bottom
plates above (4.2 fF in all).

12 Checks against hand calculation
==================================

The tests in ``tests/test_stage1_bench.py`` and ``tests/test_wiring.py`` run the benches on the
schematic netlists at tt, 27 C, read the operating points of the devices at the end, and compare
each kind of figure of sections 4 to 11 with a hand calculation or a second run. The figures of
one run of those tests (run T2) are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 44 17 17

   * - figure
     - hand calculation or second run
     - hand
     - bench
   * - gain
     - gm (R || rds) x Cin / (Cin + Cgg), with gm/ID 15.7, gds/ID 0.82, R 156.2 kohm
     - 4.24
     - 4.23
   * - node
     - (tail / 2) x R
     - 0.3497 V
     - 0.3502 V
   * - tail
     - four replica units, 4 x vref / R of the 12-strip replica
     - 4.478 uA
     - 4.478 uA
   * - tail margin
     - vdd - node - VSG less 4 kT/q + 50 mV
     - 212.6 mV
     - 212.1 mV
   * - margin with common mode
     - 50 mV and 80 mV times Cin / (Cin + Cgg) times gm / (gm + gmbs + gds)
     - 40.0, 64.0 mV
     - 39.5, 63.1 mV
   * - auto-zero tau
     - (Cin + Cgg) (Ron + Rout) / (1 + A)
     - 83.7 ns
     - 85.0 ns
   * - bandwidth
     - AC run of the stage in receive with the same load
     - 116.8 MHz
     - 108.3 MHz
   * - bias settling
     - last exit from the 1 % band, from the written waveform
     - 0.477 us
     - 0.477 us
   * - switch Ron
     - 1 / gds of the closed switch at its operating point
     - 37.2 kohm
     - 38.1 kohm
   * - hold current
     - gmin x 0.35 V
     - 0.350 pA
     - 0.351 pA
   * - overload current
     - a lone nfet_01v8 of the same size, source at -0.21 V
     - 78.6 pA
     - 85.1 pA
   * - output wiring
     - difference of the outp node capacitance, extracted against schematic, from an AC run
     - 14.12 fF
     - 14.11 fF
   * - load coefficient
     - strip resistance at 125 C over 27 C from the card's tc1 and tc2
     - 1.0598
     - 1.0598

The bands of the tests are 10 % on the gain, 2 % on the node, 3 % on the tail, 5 mV on the
voltages, 15 % on the common-mode steps and the bandwidth, 25 % on the auto-zero tau, 5 ns on the
settling, 5 % on Ron, the hold current and the wiring, 10 % on the overload current and 0.3 % on
the coefficient. Each band catches a factor of 2 or a swapped sign.

13 Not characterised yet
========================

The following have not been run on this cell: noise, the supply range of 1.14 V to 1.26 V at the
sign-off corners (only at the crossings of section 9), and the offset, delay and threshold rows,
which need the rest of the path.
