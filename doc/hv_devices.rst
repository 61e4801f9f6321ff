.. ==============================================================================
.. hv_devices.rst  Datasheet of the HV MOS pairs, mirrors and rings
.. ==============================================================================

================================================
HV MOS Pairs, Mirrors and Guard Rings
================================================

1. Description
==============

The four cells below are the transistor primitives of the stage-1 MDAC. Each
is drawn and netlisted from one placement description in ``cells/``, with one
grid letter per gate finger. The library draws sg13_hv_nmos and sg13_hv_pmos
fingers itself from the rule table in ``alrune/pdk`` (Activ, GatPoly, Cont,
Metal1, pSD, ThickGateOx), and the kit's PCells are not used.

Adjacent fingers share a diffusion strip when they have a net in common
there, and a row splits into diffusion islands where they do not. The
orientation of each finger is chosen for the fewest island breaks, and the
breaks keep the symmetry of the letters. A row that reads the same both ways
is planned on its left half and mirrored, and a centre finger with two
different nets stands on its own island, because sharing it on one side only
would move its gate off centre. Any other row is planned in the direction
whose device names sort first, so a row and its reverse come out as mirror
images, and a second row that is the first reversed completes a half turn.
Fingers are at most 10 um wide, the width range of the kit's HV model. Every row
ends in a dummy finger on its own island, with all four terminals on the well
net, so LVS drops it and the netlister leaves it out. Each strip carries a
Metal1 column over one line of contacts, and each gate one poly contact below
the diffusion. Gate nets run on Metal2 tracks below the row and strip nets on
Metal2 tracks above it, one track a net. Every second row is flipped in y, so
two rows meet strip band to strip band, and a two-row common-centroid pattern
then maps onto itself under a half turn with the two sides exchanged. Each net
has a Metal3 bus right of the rows, in the order given by ``buses`` where the
description names one, and every bus runs down across the south side of each
ring to its pin at the foot of the cell. Where two different devices face
each other across an island break, the planner turns them so that drain faces
drain or source faces source, because a drain facing its partner's source
couples the two halves of a pair along the whole finger.

The OTA cells of a differential pair also name their track order. ``strips``
and ``gates`` list the tracks of each band, and a net named again is drawn as
a shield track of that net over the same span. ``buses`` may name a net again
for a shield bus, which its tracks join. Each pair of a cell lies on two
neighbouring tracks and buses with a supply on each side, for example VSSA
VOUTP VOUTN VSSA XP XN VSSA in ``ota_ncas``. With ``columns = "full"`` every
strip column runs up through the whole strip band and every gate stub down
through the whole gate band, so both halves of a pair cross the same tracks
whatever their own track is.

The NMOS cells sit in an isolated p-well over nBuLay. From the inside out,
the isolated p-well is tapped by a p+ ring to VSSA, closed by an NWell ring
with an n+ tap to VDDA, and surrounded by the p+ substrate ring to VSUB. The
PMOS cells sit in one NWell, tapped by an n+ ring to VDDA, inside the p+
substrate ring to VSUB. A ring is tied where the bus of its net crosses its
south side, by two Via1 and two Via2 on a Metal2 pad.

2. Cells
========

The cells are listed below. W is the total width of one device and ng its
finger count.

.. list-table::
   :header-rows: 1
   :widths: 18 16 20 22 24

   * - Cell
     - Device
     - W / L / ng
     - Pattern
     - Rings
   * - ``hv_pair_nmos``
     - sg13_hv_nmos
     - 250 um / 0.5 um / 40
     - four rows, ABBA x5, BAAB x5, BAAB x5, ABBA x5
     - p+ tap, n-well with nBuLay, p+ substrate
   * - ``hv_pair_pmos``
     - sg13_hv_pmos
     - 80 um / 0.5 um / 8
     - two rows, ABBA x2 over BAAB x2
     - n+ tap, p+ substrate
   * - ``hv_mirror_nmos``
     - sg13_hv_nmos
     - 20 um / 2 um / 4 each
     - one row, AABBCCCCBBAA
     - p+ tap, n-well with nBuLay, p+ substrate
   * - ``hv_mirror_pmos``
     - sg13_hv_pmos
     - 20 um / 2 um / 4 each
     - one row, AABBCCCCBBAA
     - n+ tap, p+ substrate

In the mirrors MA is the diode-connected reference and MB and MC are the 1:1
outputs. Every device of a pair or mirror has its drain group on the common
centroid of the cell.

3. Ports
========

The ports are listed below. A cell has only the ports its devices and rings
use.

======== ========== ===========================================================
Port     Layer      Function
======== ========== ===========================================================
D1, D2   Metal3     pair drains of MA and MB
G1, G2   Metal3     pair gates of MA and MB
S        Metal3     common source of the pair
G        Metal3     mirror gate and drain of the reference MA
D2, D3   Metal3     mirror outputs of MB and MC
VSSA     Metal3     isolated p-well tap, NMOS body and NMOS dummies
VDDA     Metal3     n-well ring or n+ tap, PMOS body and PMOS dummies
VSUB     Metal3     p+ substrate ring
======== ========== ===========================================================

4. Figures
==========

The figures below were taken on the layout of commit 0709c81, from
``signoff run signoff/mdac.toml`` (drc, lvs and pex), ``make check-centroid``
and ``make check-rings``. That commit redrew hv_pair_nmos in 6.25 um fingers.
The figures of the other three cells are the same as on the earlier commits
67f4e6b and 3148ee7. Capacitances are from Magic's extraction at the
typical corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - hv_pair_nmos
     - hv_pair_pmos
     - hv_mirror_nmos
     - hv_mirror_pmos
   * - Cell size (um)
     - 41.22 x 62.73
     - 25.46 x 39.73
     - 52.78 x 21.03
     - 47.58 x 17.03
   * - Area (area_um2)
     - 2585.7
     - 1011.5
     - 1110.0
     - 810.3
   * - DRC
     - no violation
     - no violation
     - no violation
     - no violation
   * - LVS
     - 2 devices, 8 ports
     - 2 devices, 7 ports
     - 3 devices, 6 ports
     - 3 devices, 5 ports
   * - Wiring capacitance (wiring_fF)
     - 249.4 fF
     - 81.5 fF
     - 62.4 fF
     - 52.6 fF
   * - Worst centroid pair
     - 0.00 dbu
     - 0.00 dbu
     - 0.00 dbu
     - 0.00 dbu
   * - Rings closed and tied
     - 3 of 3
     - 2 of 2
     - 3 of 3
     - 2 of 2

The extracted couplings of the matched nets of the two pairs are listed
below. They are read from the pex netlists of the same run
(``build/signoff/mdac/netlists``).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Coupling
     - hv_pair_nmos
     - hv_pair_pmos
   * - D1 to G1, D2 to G2
     - 10.34 fF, 10.19 fF
     - 4.00 fF, 4.11 fF
   * - D1 to G2, D2 to G1
     - 0.30 fF, 0.29 fF
     - 0.09 fF, 0.16 fF
   * - D1 to S, D2 to S
     - 36.55 fF, 37.33 fF
     - 11.06 fF, 11.54 fF
   * - D1 to well net, D2 to well net
     - 16.19 fF, 16.60 fF
     - 6.47 fF, 6.71 fF
   * - G1 to well net, G2 to well net
     - 34.22 fF, 30.75 fF
     - 11.96 fF, 9.23 fF

The well net is VSSA for the NMOS pair and VDDA for the PMOS pair. The
drains differ by at most 0.8 fF in every coupling. The gates differ by up to
3.5 fF to the well net, because the G1 bus runs beside the well-net bus over
the full height of the cell while G2 is the outermost device bus.

5. Matching
===========

The offset of each pair and the current ratio of each mirror were simulated
under the kit's mismatch model (``mos_tt_mismatch``), with each sample a fixed
ngspice seed, on the extracted netlist and on the schematic. A pair is biased
by an ideal tail (520 uA for hv_pair_nmos, 400 uA for hv_pair_pmos) with its
gates at 1.65 V and its drains held at 2.5 V (NMOS) or 0.8 V (PMOS), and its
offset is the drain current difference over gm. A mirror takes 100 uA into
its diode with both outputs held at 1.65 V. The figures are listed below,
from ``make hv-mismatch SAMPLES=40`` (seeds 1 to 40) on commit 0709c81. The
figures of hv_pair_pmos and both mirrors are the same as on commit 16a4013.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Figure
     - View
     - Mean
     - Sigma
     - Hand sigma
     - Sigma over hand
   * - hv_pair_nmos offset (mV)
     - extracted
     - -0.001
     - 0.979
     - 0.956
     - 1.02
   * -
     - schematic
     - 0.413
     - 1.820
     - 2.434
     - 0.75
   * - hv_pair_pmos offset (mV)
     - extracted
     - 0.070
     - 1.494
     - 1.327
     - 1.13
   * -
     - schematic
     - -0.427
     - 1.932
     - 2.619
     - 0.74
   * - hv_mirror_nmos D2, D3 ratio error (%)
     - extracted
     - 1.365, 1.526
     - 0.697, 0.704
     - 0.717
     - 0.97, 0.98
   * -
     - schematic
     - 1.350, 1.394
     - 0.559, 0.747
     - 0.739
     - 0.76, 1.01
   * - hv_mirror_pmos D2, D3 ratio error (%)
     - extracted
     - 0.095, 0.044
     - 0.272, 0.269
     - 0.277
     - 0.98, 0.97
   * -
     - schematic
     - 0.085, 0.056
     - 0.260, 0.316
     - 0.339
     - 0.77, 0.93

The hand calculation adds four terms per device in quadrature and doubles
the variance for two devices. The threshold and mobility terms follow the
kit's coefficients over the square root of the device area (7 mV um and
0.5 % um for sg13_hv_nmos, 4.5 mV um and 0.4 % um for sg13_hv_pmos). The
kit also draws W and L of every instance with a 3 nm sigma, and these two
terms are scaled by the current sensitivity to L and W, taken from a nominal
run with one device's L or W scaled by 0.5 %. At L = 0.5 um that
sensitivity is -4.49 for hv_pair_nmos and -1.89 for hv_pair_pmos, far above
the -1 of a square law, because the threshold moves with L there. The
extracted netlist has one instance per finger, so the length term averages
over the fingers, while the schematic draws it once per device. This is why
the schematic pair offsets are about twice the extracted ones, and the
extracted netlist is the one to use for the offset budget of the OTA.

The mean ratio error of about 1.4 % of hv_mirror_nmos is systematic. Its
diode sits at 1.05 V while the outputs are held at 1.65 V, and the output
conductance of a 2 um device carries the difference. A second run of the same
bench with 300 seeds, on commit 43d4a6e with the bench files of 16a4013 not
yet committed, gave every sigma within 0.91 to 1.07 times its hand value.

6. Rings
========

Every ring is drawn around the bounding box of the rows, their tracks and the
bus field. The dimensions below are spacings chosen for the rings, and the
rule each one meets is named where one applies.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Dimension
     - Value
     - Reason
   * - Tap width (Activ and Metal1)
     - 0.50 um
     - one line of contacts with Cnt.c to spare
   * - Core or well edge to the next ring
     - 0.60 um
     - above TGO.b, NW.f and M1.b
   * - Ring to the well edge around it
     - 0.60 um
     - above NW.e and NBL.f
   * - NWell ring width
     - 2.00 um
     - n+ tap centred, NW.e on both sides
   * - nBuLay edge inside the outer NWell edge
     - 0.50 um
     - covers the hole and the n+ tap, 1.50 um of NWell over nBuLay,
       above nmosi.d
   * - pSD over a p+ tap
     - 0.03 um
     - pSD.c1

7. Rows
=======

The dimensions of a row come from the rule table under the rule names of the
SG13G2 Layout Rules. The values below are not rules but spacings chosen for
the rows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Spacing
     - Value
     - Reason
   * - Inner strip width
     - 0.38 um
     - Cnt.f on both sides of a contact
   * - End strip width
     - 0.34 um
     - Cnt.f and Cnt.c
   * - Island gap
     - 0.21 um
     - Act.b
   * - Strip column width
     - 0.26 um
     - a Via1 lands with V1.c to spare
   * - Metal2 track width and pitch
     - 0.40 um, 0.70 um
     - above Mn.e
   * - Metal3 bus width and pitch
     - 0.80 um, 1.20 um
     - two vias of a tie side by side

8. Checks
=========

``make check-centroid`` groups the gates of every pair and mirror by the net
of their drain, read from the GDS with klayout.db, and fails when two
matched group centroids lie more than one database unit apart or a count
differs from the description. The dummies are counted but their group is
never compared, and a net that groups dummies with matched devices is
refused. ``make check-rings`` tests each ring layer on its own (Activ AND
pSD or Activ NOT pSD, Metal1 and NWell closed with exactly one hole,
contacts on every side, nBuLay over the whole NWell hole), counts the guarded
gates in each hole and traces each ring's Metal1 to the pin of its supply.
Under an n-well ring, NWell AND nBuLay must form an unbroken ring at least
nmosi.d (0.62 um) wide next to the hole, the figure that the SG13G2 Layout
Rules give for the isolated nmos. A buried layer that stops at the hole
edge leaves the isolated p-well open to the substrate under the well wall,
and the kit's DRC deck does not catch it.
Both checks take the expected groups and rings from the description and fail
on a missing or unreadable GDS.

The planted faults and what the ring check printed in the fault run of
``signoff run signoff/mdac.toml`` in ``.ci/run`` on commit abf6fd5 are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Patch
     - Ring check
   * - ``ring_segment_removed``
     - east side of the p+ substrate ring of ``hv_pair_nmos`` left out of its
       description
     - Activ AND pSD and Metal1 open, gap 60.200 um, no Cont on the east side
   * - ``ring_tie_cut``
     - Via1, Via2 and pad of the n-well ring's tie to VDDA left out
     - "ring 1 nwell VDDA Metal1 is untied, no label on its net" for each of
       the 12 cells with an n-well ring: ``hv_pair_nmos``,
       ``hv_mirror_nmos``, ``ota_in``, ``ota_incas``, ``ota_tail``,
       ``ota_ncas``, ``ota_sink``, ``ota_nbias``, ``ota_mb7``, ``ota_mb10``,
       ``ota_cmfb_n`` and ``ota_cmfb_sn``

The gap agrees with a hand calculation from the drawn ring. The outer edge of
the p+ substrate ring spans 61.20 um in y, and the missing east side is that
span less the 0.50 um north and south sides, 60.20 um.
