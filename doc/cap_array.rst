.. ==============================================================================
.. cap_array.rst  Datasheet of the C1/C2 common-centroid MIM array
.. ==============================================================================

=========================
cap_array C1/C2 MIM Array
=========================

1. Description
==============

``cap_array`` holds the sampling and feedback capacitors of the stage-1 MDAC,
C1 and C2 of both sides, in one 6 by 6 grid of cap_cmim units. Each capacitor
is four units of 12.91 um by 12.91 um, placed in two halves of two so that the
four capacitors share one centroid at the array centre. A ring of 20 dummy
units, with both plates on VSSA, surrounds the 16 active units. The cell is
drawn and netlisted from ``cells/cap_array.toml``.

The top plate of every unit joins its summing node (XP or XN) through a
TopMetal1 lead. Summing wires run between grounded TopMetal1 shields and only
over grounded Metal5. Each bottom plate leaves its unit on Metal4 under the
grounded Metal5 and reaches its port on Metal3 tracks and Metal4 buses. A
grounded shield line over a grounded Metal5 strip separates every two rows, so
no top plate faces the bottom plate of another capacitor. XP is collected above
the array and XN below it, so the two summing nets never cross.

2. Ports
========

The ports are listed below, in the order of the subcircuit.

======== ============ =====================================================
Port     Layer        Function
======== ============ =====================================================
XP       TopMetal1    summing node of the P side, top plates of C1P and C2P
XN       TopMetal1    summing node of the N side, top plates of C1N and C2N
C1P      Metal4       bottom plate of C1P
C2P      Metal4       bottom plate of C2P
C1N      Metal4       bottom plate of C1N
C2N      Metal4       bottom plate of C2N
VSSA     Metal5       shields, grounded Metal5 and both plates of the dummies
======== ============ =====================================================

3. Figures
==========

The figures below were taken from the runs named in the last column, on the
layout built from commit 0d2f6c6. Capacitances are from Magic's extraction at
the typical corner. Device capacitance is the area term at the kit's
1.5 fF/um2. The model's sidewall term adds about 2.07 fF to every unit (a
hand calculation, 51.64 um of perimeter at 0.04 fF/um) and so leaves the
ratio unchanged.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - Cell size
     - 200.58 um by 121.06 um
     - layout bounding box
   * - Area (cap_array.area_um2)
     - 24282 um2
     - ``signoff run``
   * - DRC, LVS and extraction
     - pass, 16 devices and 7 ports
     - ``signoff run``
   * - Centroid offset of every group
     - 0.00 dbu
     - ``make check-centroid``
   * - Device capacitance per capacitor
     - 1000.0 fF
     - ``make check-coupling``
   * - Own lead share per unit, P and N side
     - 1.068 fF, 1.066 fF
     - ``make check-coupling``
   * - Wiring to the summing node, C1P and C2P
     - 4.278 fF, 4.278 fF
     - ``make check-coupling``
   * - Wiring to the summing node, C1N and C2N
     - 4.270 fF, 4.268 fF
     - ``make check-coupling``
   * - C1/C2 ratio, P and N side
     - 1.000000, 1.000002
     - ``make check-coupling``
   * - Worst summing-node coupling beyond own share
     - 0.0071 fF (XN to C1P)
     - ``make check-coupling``

The worst coupling is held under 0.1 fF by the coupling check. Without the
shields between rows (the planted fault ``row_shields_removed``) the same
check reads 0.58 fF from XP to C1N and fails, in the fault run of
``signoff run`` on commit 34aeeeb.

4. Mismatch
===========

The C1/C2 ratio was simulated on the extracted netlist with the kit's
cap_cmim mismatch model, which gives every unit a relative sigma of
1 % / sqrt(area in um2), with each sample a fixed ngspice seed. The hand
calculation takes four independent units per capacitor. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Hand calculation
     - 40 samples
     - 300 samples
     - Budget
   * - Sigma of C1P/C2P
     - 0.0548 %
     - 0.0474 %
     - 0.0529 %
     -
   * - Sigma of C1N/C2N
     - 0.0548 %
     - 0.0520 %
     - 0.0578 %
     -
   * - Sigma of the differential gain
     - 0.0194 %
     - 0.0164 %
     - 0.0199 %
     -
   * - 3 sigma of the differential gain
     - 0.0581 %
     - 0.0493 %
     - 0.0596 %
     - 0.069 %
   * - Mean of C1P with wiring and sidewall
     -
     - 1012.54 fF
     - 1012.55 fF
     -

The 40-sample column is from ``make cap-mismatch`` (seeds 1 to 40), which
the test suite runs in CI, and the 300-sample column from
``make cap-mismatch SAMPLES=300`` (seeds 1 to 300), both on commit 510d60e.
The budget is the mismatch share of the residue-gain error in Alrune
Architecture, section 7.1. The mean of C1P agrees with the sum of its area
term (1000.01 fF), the model's sidewall term (4 units of 51.64 um at
0.04 fF/um, 8.26 fF) and its extracted wiring (4.28 fF).

5. Rules Used
=============

Every dimension of the array comes from the rule table in ``alrune/pdk``
under the rule names of the SG13G2 Layout Rules. The values below are not
rules but spacings chosen for the array.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Spacing
     - Value
     - Reason
   * - Shield to plate edge
     - 0.90 um
     - TM1.b from the top plate, which is inset 0.155 um in the MIM
   * - Grounded Metal5 to plate
     - 1.00 um
     - above Mn.f, with room for the bottom-plate tab
   * - Via4 to MIM
     - 0.85 um
     - Magic's deck keeps Via4 0.81 um off a MIM bottom plate
   * - Vmim space
     - 0.84 um
     - as in the kit's cmim cells

6. Compile Time
===============

The tiler draws a fixed set of shapes for every site, and the shield-tie vias
are tested against the grounded TopMetal1 and Metal5 and the MIM keep-out as
whole regions, so compile time grows in proportion to the site count. A
candidate via lies inside a ground when it overlaps no part of the ground's
complement, which is cut into pieces of at most 8 vertices so that each via
meets only the pieces near it. Vias are still accepted in drawing order, each
blocking the others within one via width, with a binned touch test in place
of a region query per via.

``make bench-tiler`` compiles square grids that repeat the core of
``cap_array`` (its grid without the dummy ring) inside a dummy ring, after
one untimed compile that reads the kit's layer tables. The times below are
from one run of ``make bench-tiler`` on commit 9ec6241, on one core
(``taskset -c 3``), and the pre-change column from the same script on the
tiler of commit 845875b, on one core.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 16 22 22

   * - Side
     - Sites
     - Seconds
     - Sites per second
     - Time per site over 6 by 6
     - Seconds at 845875b
   * - 6
     - 36
     - 0.16
     - 231.0
     - 1.00
     - 4.05
   * - 10
     - 100
     - 0.33
     - 306.9
     - 0.75
     - 18.24
   * - 16
     - 256
     - 1.26
     - 203.5
     - 1.14
     - 98.82
   * - 24
     - 576
     - 2.24
     - 256.8
     - 0.90
     - 503.43

The time per site of the 24 by 24 grid over that of the 6 by 6 grid was 0.90
in this run and 0.87 in a second run on the same commit. At 845875b it was
3.43 for the 16 by 16 grid, and the 24 by 24 grid took 503 s in the first
version of the bench, which had no untimed compile. Under cProfile, on the same
commit, 55 % of a 24 by 24 compile is spent drawing shapes (``Canvas.box``)
and 8 % in the two whole-region via tests, so no step is left that grows
faster than the site count.

The geometry is that of commit 845875b. ``tests/test_tiler.py`` builds
``cap_array``, ``cap_pair`` and the 10 by 10 case
``tests/cases/tiler/cap_array_10.toml`` and compares each layer's shape count
and the hash of its merged polygons and labels with
``tests/cases/tiler/references.json``, which
``tests/make_tiler_references.py`` wrote from the tiler of 845875b. Equal
hashes of merged polygons mean an empty XOR. On commit 9ec6241,
``python3 -m alrune.compiler.fingerprint xor`` gave an empty XOR on all
12 layers between the layouts of both tilers for ``cap_array``, ``cap_pair``
and the 6, 10, 16 and 24 grids of the bench.
