=====================================
kantri tables: gm/ID and load tables
=====================================

1 Description
=============

``kantri tables`` characterises the devices that kantri sizes, from the kit's own models, so that
the equations of the sizing engine can read any operating point without a simulator. The signal
devices are ``sky130_fd_pr__nfet_01v8_lvt`` and ``sky130_fd_pr__pfet_01v8_lvt``, the switch
device is ``sky130_fd_pr__nfet_01v8``, and ``sky130_fd_pr__pfet_01v8`` is the pull-up of the
output inverters, which the delay equation needs. The load resistor
``sky130_fd_pr__res_high_po_0p35`` has a table of its own.

One ngspice process builds one device at one process corner and temperature. It loads the corner's
files of ``libs.tech/combined/sky130.lib.spice`` and places one instance for every width, length and
drain voltage of the grid on shared gate and bulk lines. A DC sweep of the gate for each body bias
then gives every point, and the BSIM4 operating point of each instance is saved explicitly, since a
DC sweep otherwise keeps only its last point. The currents of the ten drain sources are summed into
the output of a ``.noise`` run, so one noise run at a bias gives the thermal and flicker drain
current of every instance as its own contribution. Instances are drawn with one finger at the
diffusion area and perimeter that the kit's xschem symbols write (0.29 um of diffusion), and no
deck uses ``mult``, which in this kit scales only the mismatch.

The quantities of each point are given below. Currents and voltages are magnitudes, so a PMOS
reads as an NMOS.

.. list-table::
   :header-rows: 1
   :widths: 14 50 14

   * - quantity
     - meaning
     - unit
   * - id, vth
     - drain current and threshold (magnitudes)
     - A, V
   * - gm, gds, gmbs
     - small-signal conductances
     - S
   * - cgg, cgs, cgd, cdd
     - BSIM4 intrinsic capacitances as ngspice reports them; cgs and cgd are the transcapacitances
       dQg/dVs and dQg/dVd, which are negative, and no overlap capacitance is in them
     - F
   * - cgdo, cgso
     - gate-drain and gate-source overlap capacitance
     - F
   * - capbd, capbs
     - drain and source junction capacitance
     - F
   * - thermal
     - channel thermal noise of the drain current (pfet_01v8_lvt only)
     - A^2/Hz
   * - flicker_1meg, flicker_3meg
     - flicker noise of the drain current at 1 MHz and 3 MHz, the edges of the receive band
       (pfet_01v8_lvt only)
     - A^2/Hz
   * - gm_id, id_w, ft, gain
     - derived on lookup: gm/ID, ID per um of width, gm / (2 pi cgg), gm/gds
     - 1/V, A/um, Hz, V/V

The drain capacitance of a device is therefore capbd plus cgdo, not cdd, which falls to a few aF in
saturation. The overlap is small on the LVT devices (cgdo 2e-11 F/m) and about 0.25 fF/um on
nfet_01v8, where it is as large as the intrinsic gate capacitance of a short device.

The load table holds, for each process and for the nom, low and high res and cap corners against
temperature, the ohms per drawn square (0.35 um) of the body, the ohms of both heads, and the
capacitance to the substrate per um of length and of both ends. It is built from strips of 10 um and
100 um, so a strip of any length is exact. The process is an axis because the FET corner files also
set the poly width of the resistor (``sw_polycd``, 5.5 nm at ss and ff), which puts ss about 3 %
under tt at the same res corner. ngspice applies this resistor's temperature coefficient, and the table reads
97.6 kohm, 100.5 kohm and 106.6 kohm at -40 C, 27 C and 125 C for 100 um at tt and nom (run G3).

2 Grid
======

The grid of each device is given below. Widths are per finger, and a device of several fingers is
several units of one tabulated width.

.. list-table::
   :header-rows: 1
   :widths: 18 24 30 14 14

   * - device
     - W per finger (um)
     - L (um)
     - VSB (V)
     - noise
   * - nfet_01v8_lvt
     - 0.42, 1, 2, 4
     - 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.4, 1.5, 1.7, 2.0, 2.5, 3.0, 3.5, 4.0
     - 0, 0.2, 0.4
     - no
   * - pfet_01v8_lvt
     - 0.42, 0.84, 1.25, 2, 4, 5
     - as nfet_01v8_lvt
     - 0 to 1.0 in 0.2 steps
     - yes
   * - nfet_01v8
     - 0.42, 1, 2, 5
     - 0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.3, then as nfet_01v8_lvt
     - 0 to 1.0 in 0.2 steps
     - no
   * - pfet_01v8
     - 0.42, 0.84, 2, 10
     - 0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5
     - 0, 0.2, 0.4
     - no

Every device shares the other axes: VGS from 0 to 1.2 V in 10 mV steps, and VDS at 0.01, 0.025,
0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9 and 1.2 V. The noise grid of pfet_01v8_lvt has the same W, L
and VDS, VGS from 0.2 to 1.2 V in 100 mV steps, and VSB at 0, 0.4 and 0.8 V.

Widths are never interpolated. The kit fits each device piece by piece in W, with edges at 0.42,
0.55 (not for nfet_01v8_lvt), 1, 3, 5 and 7 um, and inside a piece id per um bends while at an edge
it jumps. Run G5 (``benches/study/width_study.py``) swept 9 widths in each piece and one just below
each upper edge, at L 0.5 um and 2 um (0.15 um and 0.5 um for nfet_01v8 and pfet_01v8), VDS 0.05 V
and 0.6 V and VGS from 0.25 V, at tt, ss_cold and ff_hot. Its worst errors on id are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 20 22 22

   * - device
     - jump at a piece edge
     - straight between a piece's ends
     - through its ends and middle
   * - nfet_01v8_lvt
     - 4.7 %
     - 18.9 %
     - 6.3 %
   * - pfet_01v8_lvt
     - 36.5 %
     - 11.4 %
     - 0.6 %
   * - nfet_01v8
     - 42.0 %
     - 30.9 %
     - 3.1 %
   * - pfet_01v8
     - 9.2 %
     - 35.7 %
     - 1.0 %

The jumps appear at ss and ff only, because the corner files shift each piece on its own, and gds
jumps by up to 48 %. Reading a width between grid points would therefore need three widths in
every piece that the engine uses, which is 15 widths a device and more than three times the build
time, and nfet_01v8_lvt would still miss the 3 % band in its first piece. The engine instead chooses each
group's per-finger width from the grid of its device and sizes the group by its number of units.
Each grid holds one or two widths in each piece that the block uses, among them every width of the
drawn cells and of the probe point W8. A lookup at any other width is refused with an error that
names the width and the grid.

The lengths of the plan were 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0 and 4.0 um. At those steps the
lookup missed the 3 % proof band. At ss_cold the reverse short-channel rise of the threshold bends
log(id) against L, and a pfet_01v8_lvt in weak inversion at L 0.6 um read 12 % high between 0.5 um
and 0.7 um. The kit's length bins (edges at 0.5, 1.0, 2.0 and 4.0 um, 1.5 um for the PMOS and 0.18
and 0.25 um for nfet_01v8 and pfet_01v8) also put kinks into every curve. Lengths were therefore
added inside each bin and at the PMOS bin edge.

Each axis holds what the block and the proofs read. Every nfet_01v8_lvt (mirror, common-source
device, bias loads) and every pfet_01v8 (inverter pull-up) has its source on a rail, so their body
bias stops at 0.4 V, and the pull-up is tabulated up to L 0.5 um. Only the input-noise equation
reads noise, and only of the PMOS pairs, so the other devices carry no noise densities. CI and
``make tables`` build the five corners of the specification (tt 27 C, ss and ff at -40 C and
125 C). The 85 C set and ss and ff at 27 C come from ``kantri tables --full``.

3 Lookup
========

``kantri.tables.load(device, process, temp)`` returns a table, and ``lookup(quantity, w, l, vgs,
vds, vsb)`` returns a stored or derived quantity at a tabulated width and any point inside the
other axes, for scalars or arrays. ``noise(quantity, ...)`` does the same on the noise grid, and
``Resistor(passive)`` gives ``resistance(length, temp)`` and ``capacitance(length, temp)`` of one
strip.

Lookups are linear in VSB, log VDS and VGS (``RegularGridInterpolator``), evaluated at every length
of the grid, and then follow a monotone cubic (PCHIP) along log L. A quantity that keeps one sign
over the whole table is interpolated on its logarithm, so that weak inversion and body effect
follow the exponentials they are. Grid points are returned exactly. A lookup outside the grid or at
an untabulated width raises an error that names the axis and the value, and nothing is
extrapolated.

4 Build
=======

Each table is one file, ``build/tables/<device>/<corner>.npz``. It is written to a temporary name
and renamed when complete, so an ngspice failure, a sweep that stops short of its 121 gate points
(as a run that fails to converge does) or an interrupted build leaves no table that looks complete.
The archive is written with fixed dates, so a second build of the same inputs is identical byte for
byte. The binary raw files of each run are read by ``kantri.spice.read_raw``. spicelib's
``RawRead`` was tried first and took about 20 ms a vector with 1 GB held for 200 vectors of a
3841-vector sweep (spicelib 1.6.4), so it is not used. The runs are started by ``kantri.spice``
rather than spicelib's runner, because each run writes the corner files into its deck and sets one
thread in its own folder.

The processes run one a core that the build may use, which under ``taskset`` is fewer than the
machine holds, and the longest start first. A sweep's time goes as its instances times its body
biases. In run G9 the DC part of the nfet_01v8_lvt deck of the earlier grid (640 instances, six body
biases, tt 27 C) was run with ``ngspice -b`` on one idle core as written and with parts removed. It
took 40 s as written and 21 s with only id saved, so each saved operating-point quantity costs about
1.5 s, and without the zero-volt sense source on each instance and their 640-term sum a later run
fell from 32 s to 25 s. The sense sources are gone, and ``vdsat``, which no equation reads, is no
longer saved.

Run G6 is ``kantri tables`` after these changes: 20 device tables and the load tables of tt, ss and
ff, 23 ngspice processes, in 2 min 6 s on 6 cores (11.2 CPU-minutes). The set before it, 24 device
tables on the earlier grid built from commit 90a9a57 for run G7, took 22.7 CPU-minutes on the same
machine. CI's time for this part is given in the README's CI budget.

5 Proofs
========

The proofs are tests in ``tests/test_tables.py``. The independent runs place each point on its own
instance and nodes and read the operating point with ``.op``. Each device has five points at
tabulated widths, off the grid in every other axis (weak, moderate and strong inversion, triode,
and a long or a short device), run at the five corners, and two points at every tabulated width
(moderate inversion in saturation, and weak inversion near triode), run at ss_cold and ff_hot. The
worst error of each quantity over the points that the tests hold is given below (run G6,
``benches/study/table_proof.py``, on the tables of run G6).

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 10 10 10 10 10

   * - device
     - points
     - id
     - gm
     - gds
     - cgg
     - cgs
     - cgdo
     - capbd
     - capbs
   * - nfet_01v8_lvt
     - off-grid
     - +1.9 %
     - +1.8 %
     - +3.1 %
     - +0.3 %
     - +0.5 %
     - -0.1 %
     - +0.2 %
     - +0.4 %
   * -
     - widths
     - +1.0 %
     - +0.8 %
     - +12.2 %
     - +0.4 %
     - -1.2 %
     - -0.1 %
     - 0.0 %
     - +0.4 %
   * - pfet_01v8_lvt
     - off-grid
     - +1.7 %
     - +1.4 %
     - +8.0 %
     - +0.7 %
     - +2.3 %
     - 0.0 %
     - -0.2 %
     - +0.3 %
   * -
     - widths
     - -2.3 %
     - -1.4 %
     - -4.3 %
     - -0.9 %
     - -1.8 %
     - 0.0 %
     - 0.0 %
     - +0.3 %
   * - nfet_01v8
     - off-grid
     - +1.9 %
     - +1.8 %
     - +2.6 %
     - +0.4 %
     - +3.2 %
     - 0.0 %
     - -0.2 %
     - +0.4 %
   * -
     - widths
     - +2.1 %
     - +1.9 %
     - +11.0 %
     - +0.7 %
     - +2.8 %
     - 0.0 %
     - 0.0 %
     - +0.4 %
   * - pfet_01v8
     - off-grid
     - +2.7 %
     - +2.6 %
     - -3.9 %
     - +0.7 %
     - +3.1 %
     - -0.1 %
     - +0.1 %
     - +0.4 %
   * -
     - widths
     - +2.9 %
     - +2.8 %
     - +12.8 %
     - +1.0 %
     - +1.0 %
     - -0.2 %
     - 0.0 %
     - +0.4 %

The bands are 3 % for id and gm and 5 % for the capacitances. gds has no band and is reported so
that a user knows what a constraint that reads it can rely on. In saturation it is within 8 %
(pfet_01v8_lvt in strong inversion at ff_hot), and in weak inversion near triode it reaches 11 % to
13 % (W 0.42 um at ss_cold). Section 7 gives how far that moves the figures of the engine.

The other proofs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - test
     - what it holds
   * - width between tabulated widths
     - For each device at ss_cold and ff_hot, a width inside each piece of the kit's fit that holds a
       tabulated width, below, between or above the tabulated ones, is refused.
   * - width pieces
     - The piece edges that kantri holds are the ``wmin`` and ``wmax`` of the kit's binned models up
       to 7 um, read from the kit's model file.
   * - width scaling
     - A pfet_01v8_lvt of W 0.42 um at ss_cold and ff_hot agrees with its own operating point within
       3 %, while the 4 um table scaled to 0.42 um misses by more than 15 %.
   * - corner order
     - At fixed bias the ss and ff tables bracket an independent tt run, id(ff) > id(tt) > id(ss),
       for each device at -40 C and 125 C.
   * - temperature slope
     - The NMOS devices gain current with temperature below their zero-coefficient point and lose it
       above, at ss and ff. The point lies near 0.8 V for nfet_01v8_lvt and 0.9 V for nfet_01v8 (W
       2 um, L 1 um, VDS 0.6 V). The PMOS devices gain current with temperature up to 1.2 V, so they
       have no such point in the grid.
   * - noise
     - The three densities of pfet_01v8_lvt agree within 2 % with a ``.noise`` run of one device at
       ss_cold and at ff_hot, and flicker at 1 MHz is more than twice that at 3 MHz. The other
       devices refuse a noise lookup.
   * - load
     - Resistance within 0.1 % at grid temperatures and 0.5 % between them, and capacitance within
       1 %, against a direct run at tt, ss_cold and ff_hot with their res corners and at tt 60 C;
       high > nom > low, and ss 1 % to 5 % under tt.
   * - repeat
     - Two builds of a pfet_01v8_lvt table of two widths and three lengths, with its noise, are
       identical.
   * - run order
     - The longest runs start first, whichever order the devices are given in.
   * - bad input
     - The device ``nokit``, a missing PDK_ROOT, a garbled or cut table, a table whose data do not
       match its axes, a cut raw file, a failed and a short sweep and an interrupted write each fail
       with a clear message and write no table. Each grid edge is looked up just inside and just past.

Five cases miss their band and are listed misses, each an expected failure of its own test
(``test_listed_lookup_misses`` and ``test_listed_width_misses``). They come from the length and
drain axes, not from the widths, and are given below (run G6).

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 30

   * - device
     - point
     - worst id
     - cause
   * - pfet_01v8
     - W 2 um, L 0.27 um, VGS 0.515 V, VDS 0.75 V, VSB 0.1 V
     - +10.5 % (ff_cold), +4.2 % to +5.3 % at tt, ss_cold and ff_hot
     - the length bin starting at 0.25 um is read with a slope taken across its edge, where the
       kit's fit jumps
   * - pfet_01v8
     - W 0.84 um, L 0.16 um, VGS 0.655 V, VDS 0.5 V, VSB 0.3 V
     - +3.2 % (ss_cold)
     - the first length bin, the same cause
   * - nfet_01v8_lvt
     - every width, L 0.46 um, VGS 0.345 V, VDS 0.075 V, VSB 0.3 V
     - -3.3 % (ff_hot)
     - within a few kT/q of triode, log(id) bends between the drain points 0.05 V and 0.1 V, and
       the length is read across the 0.5 um bin edge
   * - nfet_01v8
     - as above
     - -5.5 % (ff_hot)
     - as above
   * - pfet_01v8
     - as above
     - -3.7 % (ff_hot)
     - as above

No equation reads a device there. The inverter pull-up is read at L 0.15 um, and the switches'
weak-inversion currents are taken from the kit's card below the grid. A point just below each
length bin edge, and a drain point at 0.075 V, would close them at the cost of a longer build.

The drain capacitances cgd and cdd of nfet_01v8_lvt, nfet_01v8 and pfet_01v8 are a listed miss. They
are intrinsic only, change sign in weak inversion and fall to a few aF in saturation, where lookups
miss 5 % by 30 % and more (test ``test_drain_capacitances_in_saturation``, expected to fail). In
triode they agree within 5 %, and those of pfet_01v8_lvt keep one sign and agree within 1.5 %
everywhere. The equations take a drain's capacitance from capbd and the overlap, so they do not
read cdd.

The channel thermal noise of the kit's NMOS devices is well above the long-channel figure. At tt
27 C and VDS 0.9 V, S / (4 kT gm) reads 1.2 to 1.8 for nfet_01v8_lvt at L 0.5 um and reaches 6 at
L 2 um and VGS 1.2 V, while pfet_01v8_lvt reads 0.5 to 0.85 (run G3). The noise equations read the
table rather than assume a fixed gamma.

6 Plots
=======

The plots below show gm/ID against ID/W, fT and intrinsic gain against gm/ID at the five corners
of the specification, at W 2 um, VDS 0.6 V and no body bias, for L 0.5 um and 2 um (0.15 um and
0.5 um for pfet_01v8). They are made by ``make plot`` (``kantri plot``) from the tables of run G6,
and each says so in its footer.

.. image:: tables/nfet_01v8_lvt.png
.. image:: tables/pfet_01v8_lvt.png
.. image:: tables/nfet_01v8.png
.. image:: tables/pfet_01v8.png
.. image:: tables/res_high_po_0p35.png

7 Effect of the grid on the engine
==================================

The engine's figures at the five corners, on the tables before this grid (commit 90a9a57) and on
those of run G6, are compared below (run G7, ``benches/study/predictions.py`` run on each). The old
grid interpolated every W8 width of pfet_01v8_lvt except 4 um and both of nfet_01v8_lvt.

.. list-table::
   :header-rows: 1
   :widths: 30 35

   * - figure
     - change, G6 against the old grid
   * - stage 1 gain
     - +0.1 % to +1.3 %
   * - stage 1 tail margin
     - -1 mV to -3 mV
   * - path delay, both edges
     - -0.1 % to -1.4 %
   * - offset, systematic term
     - -2.6 % to +6.3 % (0.509 to 0.541 mV at ff_hot)
   * - offset, design figure
     - -2.5 % to +3.8 % (1.019 to 1.058 mV at ff_hot)
   * - input noise
     - -0.8 % to -1.9 %
   * - replica loop phase margin
     - within 0.2 degrees

The gds band of section 5 was applied to every gds that the equations read, -8 % and +8 % on
pfet_01v8_lvt and -12 % and +12 % on nfet_01v8_lvt together (run G8, ``benches/study/gds_band.py``).
The figures move as given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35

   * - figure
     - range over the band
   * - stage 1 gain
     - -2.2 % to +2.4 % (3.28 to 3.43 at ff_hot)
   * - path delay, both edges
     - within 0.6 %
   * - converter gain
     - -9 % to +10 % (7.71 to 9.30 at ff_hot)
   * - offset, design figure
     - -13 % to +14 % (0.92 to 1.21 mV at ff_hot)
   * - input noise, loop phase margin
     - within 0.6 % and 0.4 degrees

The stage gains read gds only beside the load conductance, so the band moves them little. The
converter's gain is set by the output conductances of its pair and mirror, and the offset's
systematic term and the converter's own terms are divided by it, so the offset constraint carries
the whole band. The Monte Carlo of run O1 (equations report, section 9) agreed with the systematic
term within 4 %, so at the converter's own operating points gds is read far better than the band.
