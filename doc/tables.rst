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
DC sweep otherwise keeps only its last point. Each instance drains through its own zero-volt source,
and the sum of those currents is the output of a ``.noise`` run, so one noise run at a bias gives
the thermal and flicker drain current of every instance as its own contribution. Instances are
drawn with one finger at the diffusion area and perimeter that the kit's xschem symbols write
(0.29 um of diffusion), and no deck uses ``mult``, which in this kit scales only the mismatch.

The quantities of each point are given below. Currents and voltages are magnitudes, so a PMOS
reads as an NMOS.

.. list-table::
   :header-rows: 1
   :widths: 14 50 14

   * - quantity
     - meaning
     - unit
   * - id, vth, vdsat
     - drain current, threshold and saturation voltage (magnitudes)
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
     - channel thermal noise of the drain current
     - A^2/Hz
   * - flicker_1meg, flicker_3meg
     - flicker noise of the drain current at 1 MHz and 3 MHz, the edges of the receive band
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

The grid is given below. Widths are tabulated and never scaled, because the kit's corner shift of
the threshold grows as 1/W.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - axis
     - values
   * - W per finger
     - 0.42, 1, 4, 10 um
   * - L, LVT devices
     - 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.4, 1.5, 1.7, 2.0, 2.5, 3.0, 3.5, 4.0 um
   * - L, nfet_01v8 and pfet_01v8
     - 0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.3 um, then the LVT lengths
   * - VGS
     - 0 to 1.2 V in 10 mV steps
   * - VDS
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 V
   * - VSB
     - 0, 0.2, 0.4, 0.6, 0.8, 1.0 V
   * - noise grid
     - the same W, L and VDS; VGS 0.2 to 1.2 V in 100 mV steps; VSB 0, 0.4, 0.8 V; the signal
       devices only
   * - process, temperature
     - tt, ss, ff at -40, 27, 85 and 125 C (``kantri tables --full``)

The lengths of the plan were 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0 and 4.0 um. At those steps the
lookup missed the 3 % proof band. At ss_cold the reverse short-channel rise of the threshold bends
log(id) against L, and a pfet_01v8_lvt in weak inversion at L 0.6 um read 12 % high between 0.5 um
and 0.7 um. The kit's length bins (edges at 0.5, 1.0, 2.0 and 4.0 um, 1.5 um for the PMOS and 0.18
and 0.25 um for nfet_01v8) also put kinks into every curve. Lengths were therefore added inside each
bin and at the PMOS bin edge.

CI and ``make tables`` build the corners of the specification (tt 27 C, ss and ff at -40 C and
125 C) for every device, and tt at -40 C and 125 C for the two LVT signal devices, so that their
corner order can be compared at one temperature. The 85 C set and ss and ff at 27 C come from
``kantri tables --full``. The noise densities are tabulated for the signal devices only. nfet_01v8
and pfet_01v8 carry none, and their tables skip the added tt corners, because with 23 lengths each
they are the longest runs of the set and the noise runs were 40 % of their time.

3 Lookup
========

``kantri.tables.load(device, process, temp)`` returns a table, and ``lookup(quantity, w, l, vgs,
vds, vsb)`` returns a stored or derived quantity at any point inside the grid, for scalars or
arrays. ``noise(quantity, ...)`` does the same on the noise grid, and ``Resistor(passive)`` gives
``resistance(length, temp)`` and ``capacitance(length, temp)`` of one strip.

Lookups are linear in log W, VSB, log VDS and VGS (``RegularGridInterpolator``), evaluated at every
length of the grid, and then follow a monotone cubic (PCHIP) along log L. A quantity that keeps one
sign over the whole table is interpolated on its logarithm, so that weak inversion and body effect
follow the exponentials they are. Grid points are returned exactly. A lookup outside the grid raises
an error that names the axis and the value, and nothing is extrapolated.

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

Run G3 is ``kantri tables`` with the noise runs and tt extras on every device: 28 device tables
and the load tables of tt, ss and ff, 31 ngspice processes on 8 cores, in 8 min 38 s of wall time
while other simulation runs shared the machine. The CI run of that set on a fresh clone took 8 min
9 s on 8 cores. On 2 cores (``taskset -c 0,1``) that build had finished 26 of its 31 processes
after 29 min, which left too little of the hour for the tests and the sign-off, so the set of
``make tables`` was cut to 24 device tables and the three load tables, as above. With that set the
tables took 22 min and the whole CI 37 min 10 s on 2 cores, and 6 min 22 s and 17 min 9 s on 6
cores (``taskset -c 2-7``), in the CI runs of the commit that made the cut. One
nfet_01v8 table took 151 s on one core, 88 s of it without its noise runs. These are benchmark
figures, not timed tests. The earlier run G1 built the three first devices and a load table at tt
only in 4 min 24 s.

5 Proofs
========

The proofs are tests in ``tests/test_tables.py``. The independent runs place each point on its own
instance and nodes and read the operating point with ``.op``, at points off the grid in every axis
(weak, moderate and strong inversion, a switch in triode with 0.7 V of body bias, and a long device).
The worst error of each quantity over the five corners is given below (run G4,
``benches/study/table_proof.py``, on the tables of run G3).

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10

   * - device
     - id
     - gm
     - cgg
     - cgs
     - cgdo
     - capbd
     - capbs
     - gds
   * - nfet_01v8_lvt
     - +1.9 %
     - +1.8 %
     - +0.3 %
     - +0.5 %
     - -0.1 %
     - -0.1 %
     - +0.4 %
     - +2.7 %
   * - pfet_01v8_lvt
     - +1.5 %
     - -1.4 %
     - -0.7 %
     - +2.1 %
     - 0.0 %
     - -0.2 %
     - +0.3 %
     - +8.1 %
   * - nfet_01v8
     - +1.9 %
     - +1.8 %
     - +0.4 %
     - +3.7 %
     - 0.0 %
     - -0.2 %
     - +0.4 %
     - +2.6 %
   * - pfet_01v8
     - -2.9 %
     - -2.7 %
     - -0.7 %
     - +2.4 %
     - -0.1 %
     - -0.2 %
     - +0.4 %
     - -8.6 %

The bands are 3 % for id and gm and 5 % for the capacitances. gds has no band and is reported only.
The other proofs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - test
     - what it holds
   * - width
     - A pfet_01v8_lvt of W 0.42 um at ss_cold and ff_hot agrees with its own operating point within
       3 %, while the 4 um table scaled to 0.42 um misses by more than 15 %.
   * - corner order
     - At fixed bias id(ff) > id(tt) > id(ss) for each device at -40 C and 125 C.
   * - temperature slope
     - The NMOS devices gain current with temperature below their zero-coefficient point and lose it
       above. The point lies near 0.8 V for nfet_01v8_lvt and 0.9 V for nfet_01v8 (W 4 um, L 1 um,
       VDS 0.6 V). pfet_01v8_lvt gains current with temperature up to 1.2 V at every corner, so it
       has no such point in the grid.
   * - noise
     - The three densities agree within 2 % with a ``.noise`` run of one device at ss_cold (PMOS)
       and tt (NMOS), and flicker at 1 MHz is more than twice that at 3 MHz.
   * - load
     - Resistance within 0.1 % at grid temperatures and 0.5 % between them, and capacitance within
       1 %, against a direct run at tt, ss_cold and ff_hot with their res corners and at tt 60 C;
       high > nom > low, and ss 1 % to 5 % under tt.
   * - repeat
     - A second build of nfet_01v8_lvt at tt 27 C is identical to the first.
   * - bad input
     - The device ``nokit``, a missing PDK_ROOT, a garbled or cut table, a table whose data do not
       match its axes, a cut raw file, a failed and a short sweep and an interrupted write each fail
       with a clear message and write no table. Each grid edge is looked up just inside and just past.

The drain capacitances cgd and cdd of nfet_01v8_lvt, nfet_01v8 and pfet_01v8 are a listed miss. They
are intrinsic only, change sign in weak inversion and fall to a few aF in saturation, where lookups
miss 5 % by 30 % and more (test ``test_drain_capacitances_in_saturation``, expected to fail). In
triode they agree within 5 %, and those of pfet_01v8_lvt keep one sign and agree within 1.5 %
everywhere. The equations take a
drain's capacitance from capbd and the overlap, so they do not read cdd.

The channel thermal noise of the kit's NMOS devices is well above the long-channel figure. At tt
27 C and VDS 0.9 V, S / (4 kT gm) reads 1.2 to 1.8 for nfet_01v8_lvt at L 0.5 um and reaches 6 at
L 2 um and VGS 1.2 V, while pfet_01v8_lvt reads 0.5 to 0.85 (run G3). The noise equations read the
table rather than assume a fixed gamma.

6 Plots
=======

The plots below show gm/ID against ID/W, fT and intrinsic gain against gm/ID at the five corners
of the specification, at W 4 um, VDS 0.6 V and no body bias, for L 0.5 um and 2 um. They are made
by ``make plot`` (``kantri plot``) from the tables of run G3, and each says so in its footer.

.. image:: tables/nfet_01v8_lvt.png
.. image:: tables/pfet_01v8_lvt.png
.. image:: tables/nfet_01v8.png
.. image:: tables/pfet_01v8.png
.. image:: tables/res_high_po_0p35.png
