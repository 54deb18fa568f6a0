===========================================
kantri pelgrom: mismatch coefficients
===========================================

1 Description
=============

``kantri pelgrom`` fits the mismatch coefficients of ``sky130_fd_pr__nfet_01v8_lvt`` and
``sky130_fd_pr__pfet_01v8_lvt`` from the kit's own Monte Carlo, so that the offset equations read
figures that the simulator will reproduce. It runs at tt, 27 C, on the kit's mismatch section
(``tt_mm`` of ``libs.tech/combined/sky130.lib.spice``, written out file by file).

One ngspice deck holds 200 identical pairs of one geometry. Every device is wired as a diode and fed
by a current-controlled source from one reference, and each instance draws its own threshold shift
as the netlist is read, with the seed set by ``.option seed`` in the deck. Three operating points
(weak inversion, the pair's own current density and strong inversion) are then one ``alter`` each.
The devices, geometries and current levels are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - setting
     - value
   * - geometries (W x L, um)
     - 1 x 0.5, 2 x 1, 4 x 2, 10 x 5 (W/L 2) and 0.5 x 1, 1 x 2, 2 x 4, 5 x 10 (W/L 1/2)
   * - pairs a geometry
     - 200, one seed a geometry (1000 to 1107)
   * - current per square, nfet_01v8_lvt
     - weak 2 nA, pair 110 nA, strong 20 uA
   * - current per square, pfet_01v8_lvt
     - weak 1 nA, pair 110 nA, strong 5 uA

The pair level is the stage 1 pair of W8 (2.2 uA in W 10 um, L 0.5 um). Each device's current is
the current per square times W/L, so every geometry sits at the same inversion level.

For each pair the run gives the difference of the gate-source voltages at each level, the
difference of the devices' own ``vth`` at the pair level, and a split of the weak and strong
differences into a threshold part and a current-factor part. The split uses the lever I/gm of each
level, since at fixed current VGS moves by -I/gm for each unit of d(beta)/beta. Each kind of
difference is fitted to sigma = A / sqrt(W L) by least squares weighted by the standard error of
each sigma, which gives A and its 95 % interval. A geometry whose pairs are all the same is an error,
because it means that the mismatch is not acting.

2 Coefficients
==============

The fitted coefficients are given below (run M1, ``kantri pelgrom`` with 200 pairs a geometry, as
``make pelgrom`` runs it). They are written to ``build/pelgrom/coefficients.json``, where the offset
equations read them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 18

   * - coefficient
     - nfet_01v8_lvt
     - pfet_01v8_lvt
     - unit
   * - AVT, from the devices' own vth
     - 7.47 +- 0.26
     - 15.64 +- 0.54
     - mV um
   * - kit (sw_mm_vth0 times sqrt 2)
     - 7.7
     - 15.4
     - mV um
   * - offset, VGS at the pair density
     - 7.36 +- 0.26
     - 13.86 +- 0.48
     - mV um
   * - VGS in weak inversion
     - 7.36 +- 0.26
     - 14.03 +- 0.49
     - mV um
   * - VGS in strong inversion
     - 7.67 +- 0.27
     - 11.04 +- 0.38
     - mV um
   * - threshold part of the split
     - 7.30 +- 0.25
     - 14.79 +- 0.52
     - mV um
   * - Abeta, current-factor part of the split
     - 0.09 +- 0.003
     - 1.69 +- 0.06
     - % um

AVT agrees with the kit's figure within 3.0 % for nfet_01v8_lvt and 1.6 % for pfet_01v8_lvt. The
offset equations use the offset coefficient, because the input offset of a pair is the difference
of its gate-source voltages at its own current. For the NMOS that is the threshold difference. For
the PMOS it is 0.89 of it at the pair density and 0.71 in strong inversion, so the offset
coefficient of a PMOS pair is 13.86 mV um, not 15.64 mV um.

The kit varies only the threshold. The NMOS current-factor coefficient is therefore near zero. The
PMOS one is not, because its strong-inversion difference moves less than its weak one, and the
split reads that as a current-factor difference. It is reported as the split gives it.

3 Build
=======

Run M1 ran 16 ngspice processes (two devices, eight geometries) on 8 cores in 5 s of wall time. The
run folder of each geometry is ``build/pelgrom/runs``. A failed or empty run, a garbled raw file and
a fit with fewer than three geometries or fewer than 30 pairs in one of them each stop the command
with a message, and no coefficients file is written. This is a benchmark figure, not a timed test.

4 Proofs
========

The proofs are tests in ``tests/test_pelgrom.py``. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - test
     - what it holds
   * - kit
     - AVT of each device within 10 % of the kit's figure. A missing sqrt(2) would be 41 % off, and
       a swapped device 100 %.
   * - synthetic
     - Samples drawn with a known coefficient of 10 mV um over six geometries, 4000 pairs each, are
       fitted within 2 %. The interval narrows with the sample count.
   * - split
     - Synthetic operating points with known threshold and current-factor differences are split
       back within 20 uV and 0.1 %.
   * - order
     - Geometries given in either order give the same fit.
   * - seed
     - A geometry run twice with one seed gives the same pairs, and with another seed different ones.
   * - transfer
     - At the stage 1 pair device (W 10 um, L 0.5 um), which is not among the fitted geometries, the
       slope of the gate-source difference on the threshold difference is within 10 % of the ratio
       of the offset coefficient to AVT, for each device.
   * - bad input
     - Too few geometries or pairs, identical pairs, values that are not numbers, an empty or
       garbled output, a run that writes nothing, the devices ``nokit`` and nfet_01v8 (no levels)
       and a garbled coefficients file each fail with a clear message.

One case is a listed miss (test ``test_offset_coefficient_predicts_a_geometry_outside_the_fit``,
expected to fail). A run of 600 pairs of the stage 1 pair device with its own seed gives a
gate-source sigma of 5.50 mV against 6.20 mV from the offset coefficient, 11 % under the prediction
against a band of 10 %. Its threshold sigma is 6.6 % under the kit's, 2.3 standard errors of that
sample, and the transfer at this short, wide device is 0.855 against 0.89 for the fitted
geometries. The single coefficient therefore overstates the offset of the stage 1 pair by about
4 %, which errs on the safe side for sizing.
