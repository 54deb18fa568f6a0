==========================================================
kantri equations: stage, switch, delay, noise and offset
==========================================================

1 Description
=============

The equations of ``kantri.stage``, ``kantri.loop``, ``kantri.switch``, ``kantri.delay``,
``kantri.sampling``, ``kantri.noise`` and ``kantri.offset`` predict the bias, the small-signal
figures, the switch currents, the delay, the sampled noise and charge, the input noise and the input
offset of the echo comparator's path
from the gm/ID tables, the load table, the kit's model card and the sizes file, with no simulator.
Each is a plain function of a corner of the specification (process, temperature, supply and res
corner) and returns SI units. They take each cell's groups from ``sizes.toml``: stage 1
(``ec_preamp``), the replica loop (``ec_bias``) and the first cut of the rest of the path at the
probe point W8 (``ec_path``).

The stage and replica equations are given below. The others have sections of their own.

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

The junction and overlap come from the tables (capbd and cgdo), not from cdd, which falls to a few
aF in saturation (tables datasheet, section 5). A load strip is an RC line grounded at its far end,
and one third of its capacitance is counted at the output.

The runs named in this report (E1, E2, L1, W1, K1, N1, D1 and O1) were made on the tables of run
G3, whose width axis was read straight across the kit's width pieces. The tables of run G6 hold
every width of the sizes file, and on them the predictions move by at most 1.4 % in gain and delay,
2 % in noise, 3 mV in tail margin and 0.2 degrees in loop margin, while the offset design figure
moves by -2.5 % to +3.8 % (1.019 mV to 1.058 mV at ff_hot). The study runs were not repeated, so
each figure below is that of its run on the old tables (tables datasheet, section 7, run G7). The
proof tests run on the tables that CI builds, and they hold their bands on the new ones.

2 Stage and replica
===================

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
``benches/study/stage_proof.py``, on the tables of run G3). Each cell reads prediction / ngspice.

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
FET corner files also move the poly width of the resistor (finding Q4 of the design review). The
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

3 Replica loop
==============

``kantri.loop`` builds the loop gain of ``ec_bias`` from its parts at the operating point: the
replica path from vbp to the replica top, the input pair with its common source on ibias, the up and
down nodes with their mirror loads and resistive arms, the push-pull output with the pull-up
mirror's pole, and the vbp node, which carries the 25 tail gates of the block and the decap behind
its two strips (the zero). The unity-gain frequency is found on the magnitude, and the phase margin
is the phase there. The gate overlaps come from the tables (cgdo, cgso), the MiM per cap corner from
the kit's capacitor parameters, and the drain's 40 % share of the channel charge from the cards'
``xpart``.

The proof breaks the loop at the replica tail gate of the schematic, as the bench ``bias_loop``
does on the extracted cell (tests ``tests/test_loop.py``). The bands are 20 % on the DC gain and on
the unity-gain frequency and 10 degrees on the margin. The figures are given below (run L1,
``benches/study/loop_proof.py``), prediction / ngspice.

.. list-table::
   :header-rows: 1
   :widths: 14 24 24 24

   * - corner
     - DC gain (dB)
     - unity gain (MHz)
     - phase margin (deg)
   * - tt
     - 54.35 / 54.35
     - 1.126 / 1.157
     - 85.7 / 85.2
   * - ss_cold
     - 54.50 / 54.41
     - 1.437 / 1.457
     - 88.6 / 88.2
   * - ss_hot
     - 53.12 / 53.18
     - 0.841 / 0.856
     - 87.2 / 86.8
   * - ff_cold
     - 54.77 / 54.74
     - 1.392 / 1.435
     - 84.2 / 83.8
   * - ff_hot
     - 49.65 / 49.87
     - 0.662 / 0.677
     - 86.0 / 85.6

The least margin is at ff_cold in both. The schematic has no wiring, which costs 3 to 7 degrees on
the extracted cell (77.6 to 82.2 degrees, run S2). The model keeps the replica's own tail gate on
vbp, which the bench moves to the break, so its unity-gain frequency reads 1.4 % to 3 % low.

4 Switch off-current
====================

``kantri.switch`` gives the current into one terminal of the stage 1 auto-zero switch (nfet_01v8,
W 0.42 um, L 0.5 um) with its gate at vss, as the sum of the channel and the terminal's junction to
the body. The junction comes from the card's bin for the device (saturation current densities of the
area and of the perimeter away from the gate, their temperature law and emission coefficient). It is
reverse-biased in hold and forward-biased when the terminal falls to -0.21 V in overload. The
channel is read from the table at its grid points and carried below the grid by the weak-inversion
laws whose slopes the same points give (VGS below 0 V, VDS below 10 mV, forward body bias). Where
those laws stop holding the function refuses: a terminal more than 0.3 V below the body or more than
1.0 V above it, or a gate within 0.15 V of the threshold.

The proof is a DC run of the switch alone at each corner (tests ``tests/test_switch.py``), with a
band of 20 %. The figures are given below (run W1, ``benches/study/switch_proof.py``), prediction /
ngspice. Hold is read twice: at a gmin of 1e-22 S, which shows the device, and at ngspice's default
of 1e-12 S, which is what a bench reads.

.. list-table::
   :header-rows: 1
   :widths: 12 24 24 24

   * - corner
     - hold, device (A)
     - hold, as a bench reads it (A)
     - overload, -0.21 V (A)
   * - tt
     - 6.46e-16 / 6.46e-16
     - 3.51e-13 / 3.51e-13
     - -7.94e-11 / -7.88e-11
   * - ss_cold
     - 1.6e-20 / 0
     - 3.50e-13 / 3.50e-13
     - -1.10e-12 / -1.08e-12
   * - ss_hot
     - 7.06e-12 / 7.06e-12
     - 7.41e-12 / 7.41e-12
     - -1.92e-9 / -1.91e-9
   * - ff_cold
     - 1.6e-20 / 0
     - 3.50e-13 / 3.50e-13
     - -4.89e-12 / -4.85e-12
   * - ff_hot
     - 7.06e-12 / 7.06e-12
     - 7.41e-12 / 7.41e-12
     - -3.79e-9 / -3.78e-9

At 125 C the hold current is junction leakage, 7.4 pA, as run S2 read on the extracted cell (7.5 pA
at most), and the overload current at ff_hot is 3.79 nA against 3.88 nA there. Below 125 C a bench
reads ngspice's floor, gmin times the node. Two cases are listed misses. The device's hold current
at ss_cold and ff_cold, predicted at 1.6e-20 A, reads 0 A in ngspice, below its resolution of about
2e-19 A (test ``test_hold_device``, expected to fail there). The channel part of hold lies four to
five decades below the junction and is resolved only at ss_hot and ff_hot.

5 Delay
=======

``kantri.delay`` integrates the path from the delay bench's start. The MiM capacitors take their cap
corner, as in the loop and noise equations, from one table in ``kantri.stage``. Stages 1 to 3 are single-pole
stages whose output saturates at I R (a tanh of the linear output), with the gains and time
constants of the stage equations, each loaded by the next stage's gates through its coupling
capacitor. The converter's output slews with its tail current, steered by the converter's gm. The
common-source output moves with the difference of its nfet_01v8_lvt current and its one load unit,
and each inverter node with the difference of its pfet_01v8 and nfet_01v8 currents, all read from
the tables. The input steps from 50 mV on the far side of the trip point to 10 mV past it, and the
delay ends when the output crosses vdd/2 into 0.5 pF. Wiring capacitance can be added on the output
of each stage.

The proof is the transient of the W8 path netlist (section 8) at the five corners, both edges,
stepped about 0 V (tests ``tests/test_delay.py``), with a band of 30 %. The figures are given below
(run E2, ``benches/study/delay_proof.py``), prediction / ngspice.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26

   * - corner
     - rising edge (ns)
     - falling edge (ns)
   * - tt
     - 10.00 / 10.79
     - 12.00 / 13.88
   * - ss_cold
     - 11.61 / 12.06
     - 13.63 / 15.06
   * - ss_hot
     - 13.04 / 14.31
     - 15.80 / 18.11
   * - ff_cold
     - 7.74 / 8.20
     - 9.06 / 10.56
   * - ff_hot
     - 9.46 / 10.59
     - 10.64 / 12.22

The model is 3 % to 15 % fast, more so on the falling edge. At tt it crosses each stage within
0.35 ns of the run on the rising edge, but on the falling edge stage 3 crosses 1.4 ns later in the
run than in the model. There one side of the converter's input pair is in triode with its output at
the top, and its gate charge, which the model does not carry, holds back the stage 3 output. The
falling edge is the slower one in both, and ss_hot is the slowest corner in both.

For the stage 1 tail length doubled, the test runs the path with the tail's L set to 4 um at ss_hot
and holds the prediction to the same band. The delay grows by less than half, as review finding S3
says, because tau1 = R C does not change.

6 kT/C and charge injection
===========================

``kantri.sampling`` gives the kT/C noise sampled on a storage node, sqrt(kT/C), and the step that an
NMOS auto-zero switch leaves on its node when it opens. The step is half the channel charge, the
intrinsic gate-source and gate-drain capacitance integrated over VGS from 0 V to the closed gate's
level (vdd less the node), plus the overlap times the gate's whole swing, over the node's
capacitance. The gate is taken to fall faster than the node can follow, so the channel splits evenly
between its ends. The sign is that of the electrons left behind: the node steps down.

The proofs are a ``.noise`` run of the closed switch on 0.3 pF, integrated to 100 times its corner,
and a transient of the switch opening with a 0.1 ns gate edge on 2.77 pF, 0.3 pF (stage 1 switch)
and 0.2 pF (converter switch, L 0.15 um), with both ends at 0.35 V (tests
``tests/test_sampling.py``). The bands are 20 % and 30 %. The figures are given below (run K1,
``benches/study/sampling_proof.py``), prediction / ngspice, in uV.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 20 20

   * - corner
     - kT/C, 0.3 pF
     - stage 1 switch, 2.77 pF
     - stage 1 switch, 0.3 pF
     - converter switch, 0.2 pF
   * - tt
     - 117.5 / 109.3
     - -120.1 / -126.8
     - -1108.8 / -1169.7
     - -766.5 / -804.4
   * - ss_cold
     - 103.6 / 94.2
     - -97.0 / -103.5
     - -895.3 / -954.2
     - -665.0 / -684.6
   * - ss_hot
     - 135.4 / 126.9
     - -134.5 / -143.5
     - -1241.8 / -1323.4
     - -753.5 / -795.0
   * - ff_cold
     - 103.6 / 95.6
     - -114.3 / -119.8
     - -1055.0 / -1104.7
     - -778.4 / -816.7
   * - ff_hot
     - 135.4 / 127.2
     - -148.4 / -155.5
     - -1370.2 / -1434.3
     - -878.9 / -942.5

The switch's noise integrates to 0.91 to 0.94 of sqrt(kT/C), as review finding R9 expects. The
injection is 4 % to 7 % under the transient at every corner. An earlier form that counted the
channel only above the threshold and the overlap only below it read 0.55 to 0.77 of the runs; the
charge of moderate inversion and the overlap over the whole swing make up the difference. At
ss_cold the converter switch (W 0.42 um, L 0.15 um) has a threshold of 0.95 V with 0.35 V of body
bias, above its 0.85 V of gate drive, so it closes only in weak inversion there.

7 Input noise
=============

``kantri.noise`` integrates the input-referred noise of stages 1 to 3 over the receive band, 1 MHz
to 3 MHz. Each stage contributes the thermal and flicker drain noise of its two pair sides (from the
tables' noise grid, with the flicker density carried between its 1 MHz and 3 MHz points on its own
slope) and the thermal noise of its two loads (4 kT/R), over its gm squared. Each is referred to the
input through Cin's divider onto stage 1's gates and the gains and coupling dividers ahead of it.
The tails are common to both sides and cancel. The converter comes after A1 A2 A3 and is left out.

The proof is ``.noise`` of the W8 path in receive, from the input to the converter's gates
(tests ``tests/test_noise.py``), with a band of 25 %. A shunt across each open auto-zero switch
gives the floating gates their auto-zero level. The 1e15 ohm of the plan does not hold them, because
the switch junctions leak up to 7 pA at 125 C and pull the gates to vss, so the shunt is 1e9 ohm,
which holds them within 10 mV and puts its corner with each coupling capacitor below 1 kHz. The
figures are given below (run N1, ``benches/study/noise_proof.py``), in uV rms.

.. list-table::
   :header-rows: 1
   :widths: 12 20 26 22

   * - corner
     - prediction / ngspice
     - stages 1, 2, 3 (prediction)
     - thermal, flicker (prediction)
   * - tt
     - 42.7 / 42.9
     - 40.0, 14.2, 5.0
     - 41.2, 11.4
   * - ss_cold
     - 33.6 / 33.6
     - 32.0, 9.8, 2.9
     - 31.8, 10.7
   * - ss_hot
     - 58.9 / 58.7
     - 54.6, 20.6, 8.0
     - 57.6, 12.4
   * - ff_cold
     - 31.6 / 32.1
     - 29.8, 9.8, 3.1
     - 29.8, 10.3
   * - ff_hot
     - 56.6 / 57.5
     - 50.3, 23.4, 11.2
     - 55.4, 11.7

Stage 1 dominates, and thermal noise dominates flicker in the band. The hot corners are noisiest
because A1 is lowest there and thermal noise grows with temperature.

8 Path at W8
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
stage 1 output and this run carries none. The delay equation with 17 fF added there at ss_hot gives
17.67 ns and 20.35 ns, 0.27 ns a fF on both edges, as the architecture's estimate has it (run E2). The trip
point of 0.52 mV at ff_hot is the systematic term of the converter's auto-zero level. In receive
the converter's tail is starved while the output is high, so the path's receive current depends on
the output state (10.6 uA to 14.5 uA).

9 Input offset
==============

``kantri.offset`` gives the input offset of one path after the staggered auto-zero of the
architecture (*kantri architecture*, sections 3.3 and 3.4): stage 1 releases first, then stage 2,
stage 3 with the park switch, and the converter, each one t1 after the one before. Every term is
referred to the path's input through the gain G ahead of the converter's gates, the product of the
Cin divider (Cin against stage 1's gate), the three stage gains and the Cc, Cc3 and Cc4 dividers
against the next gates (section 2). The terms are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - term
     - form
   * - converter
     - a small-signal model of the pair, mirror and tail about balance gives the output's slope on
       each gate (An on the output-side gate, Ap on the diode-side gate) and per ampere into the
       common source, the diode and the output. The two gate slopes differ (8.0 V/V and 8.5 V/V at
       the rest level at ff_hot), because the diode-side pair device works at a lower drain voltage
   * - rest level
     - in unity-feedback auto-zero the output-side gate follows the output, so the converter rests at
       (diode + An x stage 3 level) / (1 + An)
   * - systematic trip
     - the gate difference that takes the output from the rest level to the common-source stage's
       switching level (the gate voltage at which it carries its load unit with its drain at
       vdd/2), integrated by Simpson's rule over the mean slope (Ap + An) / 2, over G
   * - stages 1 and 2
     - none: each is stored by the next stage's auto-zero (review finding T4)
   * - stage 3
     - one output level of the auto-zeroed stage moves by R / (2 (R + 1/gm)) of each pair threshold,
       R/2 of its tail's current error and its own load's error; the trip moves with that level
       (taken as a difference of the whole trip, since the level also moves the converter's common
       source and so its slopes), over G
   * - converter, PMOS side
     - each pair threshold acts as its gate moved, the tail's as current into the common source, the
       common-source load's as a shift of the switching level, over G
   * - converter, NMOS side
     - each mirror threshold acts as current into its drain node, the common-source device's as a
       shift of the switching level, over G
   * - bias
     - every unit current moves together with the mismatch inside ec_bias (the loop amplifier's
       offset over the 0.35 V tap, the divider's and replica's strips, the replica tail through
       vbp: 3.2 % sigma at ff_hot); the stage 3 level, the converter's current and the switching
       level move with it, over G
   * - kT/C of the releases
     - sqrt(2 kT / C) on each stage's gates, less what the later stages absorb (below), over the
       gain ahead of the stage
   * - settling
     - a residue x = D exp(-T / tau1) on stage 1's gates (referred to the input) when it
       releases, D the input's disturbance at the start of an auto-zero of length T, makes its
       output jump by (1 + A1) x;
       each later stage absorbs the step ahead but for exp(-t1 / tau), and what the converter has
       not absorbed stays: (1 + A1) / A1 x exp(-t1 (1/tau2 + 1/tau3 + 1/tauc)) at the input
   * - time constants
     - tau = C (Ron + Ro) / (1 + A) for a gate-drain auto-zero, Ro = A / gm, and from stage 2 on
       plus Cc Ro of the released stage ahead, through which the coupling capacitor charges
   * - design figure
     - \|systematic\| + 3 sqrt(sigma^2 + kT/C^2) + settling, with t1 at its 20 ns minimum, T at the
       1 us minimum and D = 0.56 V (a rail-to-rail TGC overload, section 3.7)

Each device's threshold sigma is the offset coefficient of the mismatch fit, read at the device's
current density between the fit's three densities, over sqrt(2 W L). The poly strips take the kit's
body and head coefficients from its global card. Charge injection is not in the offset, because the
kit's Monte Carlo varies only the threshold; its step is predicted by ``kantri.sampling``
(section 6).

The proof is ``benches/study/offset_proof.py`` (run O1). ``kantri.montecarlo`` writes the path
netlist with ``ec_bias``, takes the operating point with every switch closed, releases the stages
at 100 ns, 150 ns, 200 ns and 250 ns (t1 = 50 ns), then ramps the input from -4 mV to +4 mV and
back at 8 mV/us. The trip is the mean of the two crossings, so the path's lag cancels.
Each sample draws its mismatch under its own seed (``setseed`` before ``reset``), and the samples of
a run loop in one ngspice process. The same seeds serve every corner and group, so the corners'
samples share their draws and their sigmas are not independent estimates. A group's mismatch is switched off by ``mult=1e12``: the kit divides every draw
by its square root, while ``m`` keeps the current. Run O1 took 485 s on 8 cores with 120 samples at each
Monte Carlo corner and each fault run, and 40 in each one-group run, 13 processes sharing the cores;
the offset predictions of the five corners and two faults took 173 s of it.

The systematic term against the trip of the path without mismatch, and the sigma against the Monte
Carlo, are given below (run O1, in mV, band 35 %).

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 13 13

   * - corner
     - systematic
     - trip, no mismatch
     - sigma
     - Monte Carlo sigma
     - Monte Carlo mean
     - design figure
   * - tt
     - 0.240
     - 0.238
     - 0.0411
     - 0.0477 (0.86)
     - 0.241
     - 0.392
   * - ss_cold
     - 0.181
     - 0.182
     - 0.0226
     - 0.0273 (0.83)
     - 0.185
     - 0.301
   * - ss_hot
     - 0.260
     - 0.249
     - 0.0531
     - not run
     - not run
     - 0.578
   * - ff_cold
     - 0.200
     - 0.196
     - 0.0317
     - not run
     - not run
     - 0.309
   * - ff_hot
     - 0.509
     - 0.528
     - 0.1657
     - 0.1692 (0.98)
     - 0.541
     - 1.019

The systematic term is within 4 % of the trip at every corner and the sigma within 17 % of the
Monte Carlo, and both move with the corner as the runs do. The worst corner is ff_hot, where the
gain ahead of the converter is lowest (G = 21.1 against 84.9 at ss_cold). Its design figure,
1.02 mV, is inside the architecture's 1.4 mV target; the Monte Carlo's \|mean\| + 3 sigma there is
1.05 mV. The ss_hot figure carries 0.12 mV of settling from the 0.56 V disturbance, where tau1 is
longest.

The one-group runs at ff_hot are given below (40 samples each, in mV).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19

   * - group left on
     - predicted sigma
     - Monte Carlo sigma
     - ratio
   * - stage 1
     - 0
     - 0.0044
     -
   * - stage 2
     - 0
     - 0.0072
     -
   * - stage 3
     - 0.0647
     - 0.0625
     - 1.04
   * - converter, PMOS side
     - 0.0786
     - 0.0874
     - 0.90
   * - converter, NMOS side
     - 0.1113
     - 0.0888
     - 1.25
   * - output (park and inverters)
     - 0
     - 0.0100
     -
   * - bias (ec_bias)
     - 0.0685
     - 0.0866
     - 0.79

Stages 1 and 2 leave under 0.01 mV, as review finding T4 says. The inverters' thresholds, divided by
the common-source gain, leave 0.010 mV, which the equation does not carry: the kit's
standard-threshold devices of the inverters have no coefficient in the mismatch fit. The bias term
is the third largest and was not in the architecture's budget (finding Q9).

The charge that each stage's switches leave on its gates as they open (``kantri.sampling``,
section 6, with each gate's storage and gate capacitance) is given below (run O1, in mV). It is the
same on both gates of a stage, so the pair rejects it; only its mismatch would reach the trip, and
the kit's Monte Carlo does not draw that. Each stage's step is absorbed by the next stage's
auto-zero but for exp(-t1 / tau) of it, as the release kT/C is.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - corner
     - stage 1, on Cin
     - stage 2, on Cc
     - stage 3, on Cc3
     - converter, on Cc4
   * - tt
     - -0.120
     - -1.099
     - -1.649
     - -0.747
   * - ss_cold
     - -0.086
     - -0.803
     - -1.201
     - -0.575
   * - ss_hot
     - -0.119
     - -1.089
     - -1.629
     - -0.649
   * - ff_cold
     - -0.129
     - -1.190
     - -1.789
     - -0.865
   * - ff_hot
     - -0.168
     - -1.541
     - -2.319
     - -0.978

The settling proof runs the path without mismatch from a disturbed start: the input sits 0.3 V off
while the operating point is taken, so Cin stores it, and steps back as auto-zero begins (review
finding R6). The trip's move against an undisturbed start is given below (run O1, t1 = 50 ns, in
mV).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - corner
     - auto-zero
     - predicted
     - run
     - ratio
   * - tt
     - 0.25 us
     - 1.18
     - 2.05
     - 0.58
   * - tt
     - 0.40 us
     - 0.201
     - 0.309
     - 0.65
   * - ss_cold
     - 0.25 us
     - 3.27
     - 5.38
     - 0.61
   * - ss_cold
     - 0.40 us
     - 0.779
     - 0.819
     - 0.95
   * - ff_hot
     - 0.25 us
     - 0.416
     - 0.769
     - 0.54
   * - ff_hot
     - 0.40 us
     - 0.058
     - 0.105
     - 0.55

At the specification's 1 us the runs move by under 0.002 mV at all three corners, and the equation
gives under 0.003 mV. The predicted fall from 0.25 us to 0.40 us matches the runs' (a tau1 of 80 ns
at tt against 85 ns predicted), but the level is 0.54 to 0.95 of the runs: the equation leaves out
the slewing of a saturated stage 1 at the start, so it is not conservative by up to a factor of 1.9.
The test ``test_settling_against_disturbed_start`` holds it within a factor of 2 at tt, 0.4 us.

The two offset faults are predicted below (the greatest figure over the five corners, in mV). The
fault entries that run them come with the path's benches; the Monte Carlo beside each runs the same
change on copies of the sizes file and the stage 1 netlist, at the corner named, and is compared
with the mismatch part of the prediction (\|systematic\| + 3 sigma, no kT/C or settling, which
no transient draws).

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 19 19

   * - case
     - worst corner
     - design figure
     - at ff_hot
     - \|mean\| + 3 sigma at ff_hot, predicted / run
     - \|mean\| + 3 sigma at ss_hot, predicted / run
   * - path at W8
     - ff_hot
     - 1.02
     - 1.02
     - 1.01 / 1.05
     - not run
   * - Cin, Cc, Cc3 and Cc4 cut to a tenth
     - ff_hot
     - 1.64
     - 1.64
     - 1.63 / 1.85
     - not run
   * - stage 1 tail length doubled
     - ss_hot
     - 2.04
     - 1.71
     - 1.67 / 1.72
     - 0.73 / 0.74

The runs agree with the mismatch part within 12 %: the capacitor cut's mean is 0.89 mV against
0.82 mV and its sigma 0.32 mV against 0.27 mV, and the doubled tail's 0.87 mV and 0.28 mV against
0.84 mV and 0.28 mV at ff_hot (120 samples each, run O1). Neither fault passes the 2 mV limit on
mismatch alone. The doubled tail passes it only at ss_hot from the 0.56 V disturbed start, where
its stage 1 tau1 grows to 176 ns and the settling term reaches 1.26 mV; cutting every capacitor to
a tenth shortens every tau, so its settling falls away. Review finding T5 expected about 4 mV for
the capacitor cut; the dividers lose less than that estimate assumed (G falls from 21.1 to 13.1 at
ff_hot), which is finding Q10 of the design review.

10 Inputs and limits
====================

Each function refuses what it cannot answer. A current that no source voltage inside the table's
grid can carry, a tail current that is not positive, an unknown corner, a garbled limits or sizes
file, a replica whose strip differs from its divider's and missing tables each raise an error with
the value that failed. ``worst`` picks the least or greatest figure over the corners and gives the
same corner whatever order they come in.

``kantri.loop``, ``kantri.switch`` and ``kantri.delay`` refuse in the same way: missing tables or
sizes groups, a garbled sizes file or model card, a switch voltage outside the range its laws hold,
and a path whose output never crosses vdd/2 within 200 ns each raise an error.

``kantri.offset`` refuses a missing mismatch fit or a device that it has no coefficient for, a
current density that is not positive, a kit card without the resistor mismatch parameters, a
capacitor scale, release delay or auto-zero time that is not positive, and a negative disturbance.
``kantri.montecarlo`` refuses a log with a sample missing, extra, unparsed or not finite, a trip at
the edge of the ramp, seeds that ngspice would print inexactly (it prints six digits, so a seed past
999999 would repeat), a missing bias netlist and fewer than two samples for a sigma; a failed
``meas`` fails the run.

11 Not built yet
================

The offset equation has no term for the inverters' threshold mismatch (0.010 mV at ff_hot, run O1)
and none for charge injection mismatch, which the kit's Monte Carlo cannot show. The Monte Carlo
runs only at tt, ss_cold and ff_hot; ss_hot and ff_cold have the no-mismatch trip only. The offset
bench of the block, with the DAC, the T-switches and a disturbed start, comes with the path's
benches.
