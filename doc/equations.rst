=============================================
kantri equations: stage, replica and switch
=============================================

1 Description
=============

The equations of ``kantri.stage`` predict the bias and the small-signal figures of a resistor-loaded
PMOS stage from the gm/ID tables, the load table and the sizes file, with no simulator. Each is a
plain function of a corner of the specification (process, temperature, supply and res corner) and
returns SI units. They are written for stage 1 (``ec_preamp``) and the replica loop (``ec_bias``)
and take the cell's groups from ``sizes.toml``, so the later stages use them once their cells are
drawn.

The equations are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 58

   * - equation
     - form
   * - replica unit current
     - I = (7/24) vdd / (12 strips), since the loop holds the replica top at the divider tap of the
       same strip
   * - tail current
     - the tail units copy vbp, the VSG at which the replica tail carries I at the replica's VSD, at
       their own VSD, solved with the stage's source voltage
   * - node
     - I R, with R the strips of one load at the corner and temperature
   * - pair bias
     - source voltage at which each pair finger carries its share, with VSB = vdd - Vs
   * - gain
     - A = gm / (gds + 1/R)
   * - bandwidth
     - tau = C / (gds + 1/R), with C the pair's drain junction and overlap, one third of the load
       strips' own capacitance, the switch junction and the next stage's load
   * - headroom
     - tail VSD and pair VSD less 4 kT/q + 50 mV, with the gates stored at the node in auto-zero and
       raised after it by a given shift
   * - switch on-resistance
     - 10 mV over the table's current at VGS = vdd - node, VSB = node, which holds the body effect
   * - tail length fault
     - the same tail equation with the tail length doubled (half the current, a lower A1, the same
       R C)

The junction and overlap come from the tables, not from cdd, which falls to a few aF in saturation
(tables datasheet, section 5). The kit's LVT overlap is small (cgdo 2e-11 F/m, no fringe). A load
strip is an RC line grounded at its far end, and one third of its capacitance is counted at the
output.

2 Proofs
========

Each equation is compared with an independent ngspice run of the schematic netlists of
``ec_preamp`` and ``ec_bias`` (tests ``tests/test_stage.py``). One deck a corner holds the bias and
three copies of the stage: one in auto-zero (tail current, node, source voltage and the switch's
resistance, from 10 nA pushed through it), one in receive with its gates driven at the predicted
node and an AC source between them (gain at 1 kHz and the -3 dB frequency), and one with its gates
50 mV higher (headroom with the common mode raised). The receive copy carries the stage 2 pair of
W8 (2 x W 1.25 um, L 0.5 um) on each output, and the equation takes that load's cgg from the
tables. The bands are 5 % on the tail current, 10 mV on the node, 20 mV on headroom and 20 % on
gain, bandwidth and on-resistance.

The predictions beside the ngspice figures are given below (run E1,
``benches/study/stage_proof.py``, on the tables of run G1). Each cell reads prediction / ngspice.

.. list-table::
   :header-rows: 1
   :widths: 10 13 13 13 13 11 13 11

   * - corner
     - tail (uA)
     - node (V)
     - tail margin (mV)
     - +50 mV (mV)
     - gain
     - bandwidth (MHz)
     - Ron (kohm)
   * - tt
     - 4.48 / 4.48
     - 0.350 / 0.351
     - 214.6 / 211.5
     - 175.0 / 172.5
     - 4.24 / 4.25
     - 119.6 / 117.9
     - 38.4 / 37.8
   * - ss_cold
     - 4.18 / 4.18
     - 0.350 / 0.351
     - 57.0 / 53.1
     - 20.8 / 16.8
     - 4.89 / 4.95
     - 130.9 / 126.7
     - 66.0 / 62.8
   * - ss_hot
     - 3.84 / 3.84
     - 0.350 / 0.351
     - 258.8 / 256.8
     - 219.2 / 218.2
     - 3.87 / 3.89
     - 87.2 / 86.2
     - 54.2 / 53.5
   * - ff_cold
     - 5.22 / 5.22
     - 0.350 / 0.350
     - 199.5 / 196.4
     - 159.7 / 156.9
     - 4.67 / 4.74
     - 161.1 / 159.1
     - 27.6 / 27.0
   * - ff_hot
     - 4.79 / 4.78
     - 0.350 / 0.350
     - 398.9 / 397.5
     - 359.6 / 358.2
     - 3.33 / 3.38
     - 119.5 / 117.5
     - 30.6 / 30.4

From ss_cold to ff_hot every figure moves the way the runs move, and the least tail margin is at
ss_cold in both (test ``test_corners_move_as_predicted``). The tail current agrees within 0.2 %.
It first missed by 3.4 % at ss and ff, because the load table had been built at tt only, and the
FET corner files also move the poly width of the resistor (finding G4 of the design review). The
tail margin is up to 4 mV optimistic at ss_cold, where the tail nears its saturation voltage. The bandwidth here is that of the schematic with the stage 2 gate only; run S2
on the extracted cell with Cc and the stage 2 gate gave 37 to 58 MHz.

For the stage 1 tail length doubled the equations predict the figures below, beside a run of the
schematic with the tail's L set to 4 um (run E1).

.. list-table::
   :header-rows: 1
   :widths: 14 22 18 26

   * - corner
     - tail (uA)
     - gain
     - tau (ns), clean in brackets
   * - tt
     - 2.10 / 2.09
     - 2.45 / 2.45
     - 0.85 (0.78)
   * - ss_hot
     - 1.81 / 1.81
     - 2.23 / 2.25
     - 1.12 (1.04)

The current halves and A1 falls to 0.58 of its clean value, while tau, which is R C, moves by 8 %.
Every term after stage 1 is then divided by a smaller A1, which is why the offset row, not the
delay row, is the one this fault can break (review finding S3).

3 Inputs and limits
===================

Each function refuses what it cannot answer. A current that no source voltage inside the table's
grid can carry, a tail current that is not positive, an unknown corner, a garbled limits or sizes
file, a replica whose strip differs from its divider's and missing tables each raise an error with
the value that failed. ``worst`` picks the least or greatest figure over the corners and gives the
same corner whatever order they come in.

4 Not built yet
===============

The equations below belong to the same part of the engine and are not written yet. Each stands as a
row in ``signoff/pending``.

- Delay from the delay bench's 50 mV start, both edges. Its proof run exists (section 5).
- The fault-case delay and offset of the tail length doubled; the stage 1 part is above.
- Switch off-current at ff_hot in hold and at the overload level. The switch's gate is below its
  source there (VGS of -0.35 V in hold, and forward body bias at -0.21 V of overload), outside the
  table's grid, and the hold current of run S2 is junction leakage, which the tables do not hold.
- Loop gain and phase margin of the replica loop. The bench ``bias_loop`` measures them on the
  extracted netlist (77.6 to 82.2 degrees, run S2).

5 Path at W8
============

``kantri.path`` writes a schematic-level netlist of one decision path, ``ec_path_w8``, from the
sizes file: stage 1 is the ``ec_preamp`` netlist, and the later stages, Cc, Cc3 and Cc4, the
converter, the common-source stage, the park switch and three inverters take the first-cut sizes of
the probe point W8, which ``sizes.toml`` holds under ``ec_path`` and marks as such. Every auto-zero
switch in it is a plain gate-drain nfet_01v8, so the T-switches of review finding F2 are not in it,
and it has no threshold DAC. Each auto-zero phase has its own input, so a bench releases the stages
one t1 apart (stage 1, stage 2, stage 3 with the park switch, then the converter).

The bench ``benches/study/path_delay.py`` runs it with ``ec_bias`` at the five corners, 0.5 pF on
the output, t1 = 50 ns, and the input stepped from 50 mV below the trip point to 10 mV above it
(rising edge) and from 50 mV above to 10 mV below (falling edge). The trip point is found on a slow
ramp in the same deck. The transient runs with a 0.2 ns maximum step and reltol 1e-4, because the
delay moved by up to 0.8 ns between runs 0.2 mV apart under the default step control. The figures
are given below (run D1, on the schematic, with no wiring).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - delay, rising edge (ns)
     - 10.72
     - 12.00
     - 14.21
     - 8.17
     - 10.42
   * - delay, falling edge (ns)
     - 13.95
     - 15.11
     - 18.21
     - 10.60
     - 12.36
   * - trip point (mV)
     - 0.24
     - 0.18
     - 0.25
     - 0.20
     - 0.52
   * - path current in auto-zero (uA)
     - 13.46
     - 12.54
     - 11.53
     - 15.71
     - 14.45
   * - converter tail VSD in auto-zero (V)
     - 0.330
     - 0.158
     - 0.401
     - 0.298
     - 0.541

The falling edge is the slower one at every corner, as review finding F1 expects. Both are faster
than the probe's 20.5 ns and 24.4 ns at ss_hot, because the probe carried 17 fF of wiring on each
stage 1 output and this run carries none. A trial with 17 fF added there at ss_hot gave 18.75 ns
and 22.64 ns, about 0.27 ns a fF, and that trial is not part of the committed bench. The trip
point of 0.52 mV at ff_hot is the systematic term of the converter's auto-zero level. In receive
the converter's tail is starved while the output is high, so the path's receive current depends on
the output state (10.6 uA to 14.5 uA).
