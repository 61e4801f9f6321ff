.. ==============================================================================
.. ota.rst  Datasheet of the stage-1 folded-cascode OTA
.. ==============================================================================

===========================
ota Folded-Cascode OTA
===========================

1. Key Figures
==============

``ota`` is the fully differential folded-cascode OTA of the stage-1 MDAC, on
sg13_hv_nmos and sg13_hv_pmos at 3.3 V, with a switched-capacitor CMFB. Its
key figures after extraction are listed below. The loop, clocked and supply
figures come from ``signoff run signoff/mdac.toml`` in ``.ci/run`` on commit
abf6fd5 (merged netlist), the saturation margin from ``signoff sim
signoff/mdac.toml ota_op --schematic --corner C`` on the same commit, and the
area from the bounding box of the same commit's built GDS (section 7).

=================================================== ======== ======== ======== =============
Figure                                              tt       ss_hot   ff_cold  Limit
=================================================== ======== ======== ======== =============
OTA gain, lowest of six cases (dB)                  92.21    91.37    92.16    66, plan 81
Differential unity-gain frequency (MHz)             86.8     72.8     104.4
Differential phase margin (deg)                     68.7     69.9     67.4     60, stretch
Common-mode unity-gain frequency (MHz)              28.9     25.3     32.8
Common-mode phase margin (deg)                      83.6     83.8     83.5     plan 60
Output common mode at the end of PHI2 (mV)          7.06     1.04     13.90    20
Common-mode spread over four residues (mV)          0.21     0.33     0.11     5
Settling preview, 0.05 % band (ns)                  11.69    12.99    10.17
Supply current from VDDA, IBIAS apart (mA)          1.369    1.361    1.378
Smallest saturation margin at 0.5 V per side (V)    0.209    0.236    0.183
Area (um2)                                          164455
Pins                                                11
=================================================== ======== ======== ======== =============

The 66 dB of OTA gain and the 60 degrees of phase margin (a stretch row) are
the specification's, and 81 dB is the target of Alrune Architecture, section
7.2. The 20 mV and 5 mV are the own rows ota_cm_end and ota_cm_spread of
``signoff/mdac.toml``. The figures are defined in sections 8 and 10.

2. Description
==============

The input pair is NMOS, with PMOS current sources and cascodes at the folding
nodes and NMOS cascodes and sinks at the outputs. Each input device drives
its folding node through an NMOS cascode (MQP, MQN), so that the input
gate-drain charge does not follow the folding node. The block joins
``ota_amp`` (amplifier and bias generator) and ``ota_cmfb`` (CMFB and the PHI1
output short). All three are placed block descriptions in ``cells/``, whose
netlists and layouts are written from the same instances, routes and rings.

The output common mode is held by a switched-capacitor CMFB on the tail gate
CMC. Sense capacitors CS of 100 fF couple each output to CMC. In PHI2 a
refresh capacitor CR of 100 fF per side is charged to VCM minus VBT, where
VBT is the bias of a replica of the tail, and in PHI1 it is put across its
sense capacitor. With CR equal to CS the refresh closes half of the
common-mode error in a cycle, and in steady state CMC equals VBT plus the
output common mode minus VCM. In PHI1 the outputs are also shorted, so that
an input offset cannot rail them while the summing nodes sit at VCM (design
review R3).

S1 parts CR from CMC on PHI1 itself. The switches on the output side (S2, S3)
and the output short (S7, S8) open on PHI1D and PHI1DB, PHI1 delayed by two
inverters. Their channel charge kicks both outputs when they open, and a CMC
still joined to CR would take part of that kick into the refresh charge,
which sets the output common mode of the next PHI2 (section 11).

Every bias voltage is made inside ``ota_amp`` from IBIAS, 20 uA that flows
into the cell. PMOS bias lines are made from VDDA and decoupled to VDDA, and
NMOS bias lines from VSSA and decoupled to VSSA (design review S1).

3. Ports
========

The ports of ``ota`` are listed below, in the order of the subcircuit.

============= ========= ========================================================
Port          Direction Function
============= ========= ========================================================
VINP, VINN    in        summing nodes of the stage
VOUTP, VOUTN  out       differential outputs, VOUTP rises with VINP
VCM           in        common-mode reference, 1.65 V
IBIAS         in        bias reference, 20 uA into the cell
PHI1          in        sample phase: refresh sharing and output short
PHI2          in        amplify phase: refresh of the CMFB capacitors
VDDA, VSSA    supply    analog supply and ground
VSUB          supply    substrate ring, no device in the schematic
============= ========= ========================================================

``ota_amp`` and ``ota_cmfb`` share two more ports, CMC (the tail gate) and
VBT (the tail bias that the CMFB refreshes against), which are internal nets
of ``ota``. The loopgain testbench joins the two cells itself to break the
common-mode loop.

4. Devices
==========

The main devices are listed below per branch. W is the total width, ng the
finger count, and every finger is at most 10 um wide. The currents are the
design currents, and gm/Id is the target at ss_hot from which the width is
taken (doc/sizing.rst, section 4).

======================= ============ ============ ======== ===== ====== ===== ===
Branch                  Instances    Type         W (um)   L     I (uA) gm/Id ng
======================= ============ ============ ======== ===== ====== ===== ===
Input pair              MIP, MIN     sg13_hv_nmos 386.10   0.5   260    16    39
Input cascodes          MQP, MQN     sg13_hv_nmos 51.24    0.5   260    8     6
Tail                    MT           sg13_hv_nmos 262.17   1.0   520    8     27
PMOS sources            MSP, MSN     sg13_hv_pmos 1277.20  3.0   650    5     155
PMOS cascodes           MCP, MCN     sg13_hv_pmos 271.32   0.8   390    6     28
NMOS cascodes           MNP, MNN     sg13_hv_nmos 218.02   3.0   390    5     22
NMOS sinks              MKP, MKN     sg13_hv_nmos 697.32   3.0   390    8     78
======================= ============ ============ ======== ===== ====== ===== ===

The sources are five instances of ``ota_src`` at 31 fingers of 8.24 um each
side, and the sinks three instances of ``ota_sink`` at 26 fingers of 8.94 um,
the widths of doc/sizing.rst, section 1. The PMOS sources carry 1.25 times
the tail, so a full-scale step that steers the whole tail into one input
device leaves its cascode on.

The lengths and gm/Id of the input pair, sources and cascodes were chosen by
``make ota-search`` over the grid points of the full OTA at ss_hot that fit
the drawn rows, as the usable point with the lowest finite-gain and settling
error (doc/sizing.rst, section 4).

5. Bias
=======

The bias lines are listed below. Levels are from the ota_op testbench on the
schematic at zero output swing (``signoff sim signoff/mdac.toml ota_op
--schematic --corner C`` on commit abf6fd5).

======== =============================================== ========= ======= ======= =======
Line     Made by                                         Decoupled tt (V)  ss_hot  ff_cold
======== =============================================== ========= ======= ======= =======
IBIAS    MB1, sink fingers, diode on IBIAS (sink gates)  VSSA      0.765   0.775   0.754
VBP1     MB3, source fingers, fed by MB2                 VDDA      2.321   2.301   2.347
VBP2     MB5 diode, fed by MB4                           VDDA      1.754   1.638   1.873
VBN2     MB7 diode, fed by MB6                           VSSA      1.475   1.602   1.354
VBQ      MB10 diode stacked on MB7                       VSSA      2.551   2.736   2.373
VBT      MB9, tail finger, fed by MB8                    VSSA      0.818   0.838   0.795
CMC      CMFB, tail gate                                 none      0.808   0.826   0.789
======== =============================================== ========= ======= ======= =======

MB1, MB2 and MB4 are four fingers of the sink, so the sinks carry 78 / 4
times IBIAS. MB2 and MB4 run about 5 % above IBIAS because their drains sit
1 to 1.5 V higher, and the five source fingers of MB3, MB6 and MB8 are
counted for that. The gates of MB5 and MB7 sit 0.8 V and 0.64 V beyond those
of the cascodes they bias, at no body bias, which leaves the sources and
sinks about 0.2 V above saturation at every corner. Each decoupling
capacitor is a 2 pF cap_cmim, and VBT has 1 pF. The bias generator draws
84 uA from VDDA beside the 20 uA of IBIAS. IBIAS comes from outside, so there
is no start-up state.

At DC, with CMC held at the refresh level, the output common mode sits 7 to
12 mV below VCM (voc of the loopgain testbench, section 8).

6. CMFB and Switches
====================

The CMFB elements are listed below. Every switch has L = 0.45 um.

=============== =============================================== ===================
Element         Connection                                      Size
=============== =============================================== ===================
CSP, CSN        VOUTP, VOUTN to CMC                             100 fF each
CRP, CRN        refresh, between RP1 and RP2 (RN1 and RN2)      100 fF each
S1P, S1N        RP1, RN1 to CMC on PHI1                         NMOS 1 um
S2, S3          RP2, RN2 to VOUTP, VOUTN on PHI1D, PHI1DB       NMOS 1 um, PMOS 2 um
S4P, S4N        RP1, RN1 to VBT on PHI2                         NMOS 1 um
S5, S6          RP2, RN2 to VCM on PHI2, PHI2B                  NMOS 1 um, PMOS 2 um
S7, S8          VOUTP to VOUTN on PHI1D, PHI1DB                 NMOS 10 um, PMOS 20 um
I1, I2          PHI1B and PHI2B from PHI1 and PHI2              NMOS 1 um, PMOS 2 um
I3, I4          PHI1D from PHI1B, PHI1DB from PHI1D             NMOS 2 um, PMOS 4 um
=============== =============================================== ===================

7. Layout
=========

Every transistor of the OTA sits in a grid cell of one device group, a
matched pair or a bias group, drawn by the MOS builder with its own rings
(doc/hv_devices.rst, section 1). Each cell holds one row of fingers, so that
every finger stays well inside the 20 um from a tap of the kit's latch-up
rules LU.a and LU.b, which drc checks. MSP and MSN are therefore split over
five instances of ``ota_src`` and MKP and MKN over three of ``ota_sink``. The
cells are listed below with their rows. D is a dummy finger and R is the left
part L reversed with the devices exchanged.

.. list-table::
   :header-rows: 1
   :widths: 16 24 16 30 14

   * - Cell
     - Devices
     - Fingers (x placed)
     - Row
     - Centroid
   * - ota_in
     - MIP, MIN
     - 39 each
     - D L D R D, one island break a half
     - checked
   * - ota_incas
     - MQP, MQN
     - 6 each
     - D L D L reversed D
     - checked
   * - ota_tail
     - MT, MB9
     - 27 and 1
     - MB9 in the middle of MT
     - not matched
   * - ota_src
     - MSP, MSN
     - 31 each (x5)
     - D L D R D, one island break a half
     - checked
   * - ota_pbias
     - MB3, MB6, MB8
     - 5 each
     - interleaved pairs
     - not matched
   * - ota_pcas
     - MCP, MCN
     - 28 each
     - D L D R D, L = ABBA x 7
     - checked
   * - ota_ncas
     - MNP, MNN
     - 22 each
     - D L D L reversed D
     - checked
   * - ota_sink
     - MKP, MKN
     - 26 each (x3)
     - D L D L reversed D
     - checked
   * - ota_nbias
     - MB1, MB2, MB4
     - 4 each
     - D A A B B C C C C B B A A D
     - checked
   * - ota_mb5, ota_mb7, ota_mb10
     - MB5, MB7, MB10
     - 1, 1, 2
     - D A D, D A A D
     - single device
   * - ota_cmfb_n, ota_cmfb_p
     - CMFB switches and inverters
     - 1 each, I3 and I4 2 each
     - P side mirrored onto N side in each chain, dummies between chains
     - not matched
   * - ota_cmfb_sn, ota_cmfb_sp
     - S7, S8
     - 2 each
     - D A D A D, each finger on its own island
     - single device

Odd finger counts cannot be mirrored onto themselves, so the input pair and
the sources use rows whose right half is the left half reversed with the
devices exchanged, around a centre dummy. Each half is broken once more, so
that both halves hold the same number of island gaps, which puts both drain
centroids on the centre dummy. The checked cells all pass ``make
check-centroid`` at 0.00 dbu. The tail and its replica (27 to 1) and the
three PMOS bias devices (5 fingers each) cannot share one centroid with odd
counts. The bias references MB1, MB3 and MB9 also sit in other cells than
the devices they set, so the bias currents carry the gradient between those
cells. Neither affects the offset, which is set by the matched halves.

The two halves of every pair are also wired alike, down to the couplings
that extraction finds. In each matched cell the strip and gate tracks, the
buses and the finger orientation follow the rules of doc/hv_devices.rst,
section 1: the two nets of a pair lie on neighbouring tracks and buses with a
supply track or bus on each side, strip columns and gate stubs cross their
whole band, and facing strips of different devices are drain to drain. In
both blocks the two wires of a pair run side by side in every channel and on
every spine, with a supply on the other side of each. A bias line beside one
half only picks up the differential swing and moves the bias of both halves,
which shifts the output common mode with the residue. Where the taps of a
pair leave a cell, a VSSA strap runs down between them at the cell's shield
bus. In ``ota_cmfb`` the clock trunks span only the pins between P at the
left end and N at the right end, whose clock pins stand ahead of their CMFB
nodes, so no clock wire crosses RP1, RN1, RP2, RN2 or CMC. PHI1 and PHI2
leave on spines in the gap right of P. The capacitors stand as a mirrored
row CRP CSP CSN CRN, the N side drawn MY, and the P trunk of each pair runs
on past its own capacitor to a stub next to the N pin, so both trunks have
the same length between the same shields.

``make check-symmetry`` holds these couplings on the merged netlist of
``ota``. The pairs and quiet nets are named in ``cells/ota.toml``. Every
other net must couple to the two nets of a pair within 10 % or 0.1 fF, pairs
are compared with each other straight and crosswise, and the quiet nets are
compared as one total per pair net within 2 % (Alrune Architecture, section
9). On commit abf6fd5 it passes all 105 comparisons, the closest being
VOUTP to XN against VOUTN to XP, 1.070 and 1.185 fF, which are
0.115 fF apart where 0.118 fF is allowed.

``ota_amp`` stands its cells in tiers with their pins facing down into a
channel of Metal4 trunks, and a net that leaves its tier runs on a Metal5
spine right of the cells. The six decoupling capacitors stand right of the
spines. From the top the tiers are the five source rows, the PMOS cascodes
with MB5, the NMOS cascodes, the input pair between the tail and the input
cascodes, the three sink rows, and the PMOS and NMOS bias. VINP and VINN
leave the input channel downwards to the foot of the block on spines with a
VSSA shield spine on each side. ``ota_cmfb`` sits above ``ota_amp`` in
``ota`` with the spines of their shared nets on one x, so each shared net is
joined by a straight Metal5 jumper. The p+ substrate ring closes round both
blocks and is tied to VSUB. The picture below is drawn from the built GDS by
``make doc/ota.png`` (``alrune/views/png.py``).

.. image:: ota.png
   :width: 60 %

The layout passes drc, lvs (pins and device sizes of every cell and block)
and pex in ``signoff run signoff/mdac.toml`` on commit abf6fd5, and so do
``make check-centroid``, ``make check-rings`` (the ring of ``ota`` and the
rings of every cell), ``make check-floating`` and ``make check-symmetry``.
The bounding boxes of the built blocks are listed below. The drc run of the
same ``signoff run`` prints their areas (``area_um2``) to five digits.

=========== ================ ==========
Block       Size (um)        Area (um2)
=========== ================ ==========
ota         339.18 x 484.86  164455
ota_amp     323.11 x 411.60  132992
ota_cmfb    250.80 x 65.83   16510
=========== ================ ==========

8. Performance after Extraction
===============================

The loopgain testbench puts the OTA in the amplification-phase network (C1 =
C2 = 1 pF per side as cap_cmim and 1.3 pF of next stage per side) with PHI2
held. It breaks the differential loop at the outputs of ``ota`` with a probe
pair in antiphase, and the common-mode loop between ``ota_amp`` and
``ota_cmfb`` with the pair in phase. Each probe is run as a voltage and as a
current injection, and the loop gain follows from both (Middlebrook's double
injection). The OTA gain is the loop gain at 100 Hz divided by the feedback
factor of the same run. Charge-held nodes (summing nodes and CMC) are set
through 1 GH inductors from sources at their steady state.

Each corner runs six cases, the swings -0.5, 0 and +0.5 V per side with CMC
at its refresh level, and the same swings with the output common mode held
at VCM + 20 mV (design review H5). The held cases shift the CMC source by a
constant, so their AC loop is that of the refresh cases. ``ota_gain_db`` and
every other figure is the lowest over the six. The refresh term of the CMC
source is clamped at 0.3 V either way, far from every solution sought,
because without the clamp the operating point twice landed on a second
solution with both outputs near VDDA. The post script fails a refresh case
whose output common mode lies more than 0.1 V from VCM, and a held case more
than 1 mV from VCM + 20 mV.

The figures below are those of ``signoff run signoff/mdac.toml`` in
``.ci/run`` on commit abf6fd5 on the merged netlist (ext) and of ``signoff
sim signoff/mdac.toml loopgain --schematic --corner C`` on the same commit
(sch).

============================================= ====== ====== ====== ====== ====== ======
Figure                                        tt            ss_hot        ff_cold
--------------------------------------------- ------------- ------------- -------------
\                                             sch    ext    sch    ext    sch    ext
============================================= ====== ====== ====== ====== ====== ======
OTA gain at -0.5 V per side (dB)               92.21  92.21  91.37  91.37  92.16  92.16
OTA gain at 0 (dB)                             94.02  94.02  93.98  93.98  93.78  93.78
OTA gain at +0.5 V per side (dB)               92.21  92.21  91.37  91.37  92.16  92.16
Same, common mode at VCM + 20 mV, -0.5 V (dB)  92.28  92.28  91.56  91.56  92.16  92.16
Same, 0 (dB)                                   94.11  94.11  94.08  94.08  93.86  93.86
Same, +0.5 V (dB)                              92.28  92.28  91.56  91.56  92.16  92.16
ota_gain_db, lowest of the six (dB)            92.21  92.21  91.37  91.37  92.16  92.16
Loop gain at that case (dB)                    82.93  82.73  82.40  82.21  82.46  82.25
Feedback factor at DC                          0.343  0.336  0.356  0.348  0.327  0.320
Differential unity-gain frequency (MHz)        117.9   86.8   97.3   72.8  144.4  104.4
Differential phase margin (deg)                 69.5   68.7   71.3   69.9   67.5   67.4
Common-mode loop gain at 100 Hz (dB)            73.2   52.1   73.3   52.7   72.0   51.3
Common-mode unity-gain frequency (MHz)          35.5   28.9   31.1   25.3   40.4   32.8
Common-mode phase margin (deg)                  82.7   83.6   83.0   83.8   82.5   83.5
Output common mode at refresh, from VCM (mV)    -9.4   -9.4  -12.1  -12.2   -6.9   -6.9
Supply current from VDDA (mA)                  1.369  1.369  1.361  1.361  1.378  1.378
============================================= ====== ====== ====== ====== ====== ======

The held cases read 0.003 to 0.19 dB more OTA gain than the refresh cases of
the same swing at every corner, so the lowest case is a refresh case at
-0.5 or +0.5 V. The refresh cases put the output common mode 7 to 12 mV below
VCM, so the weaker side of the common mode is the lower one.

The common-mode loop gain at 100 Hz reads about 21 dB low after extraction,
and the loss belongs to the probe, not to the loop. The extracted
``ota_amp`` couples CMC 0.26 fF to each output inside the cell, on the
amplifier side of the break, which closes a second common-mode path around
the probe with a gain of about 10 against roughly 230 fF of sense
capacitance, so the probe reads T / (1 + 10). In the OTA itself those
couplings sit in parallel with the sense capacitors. With only those two
capacitors removed from the extracted ``ota_amp`` the loop reads 73.3 dB at
tt and swing 0, against 75.0 dB with both schematic cells, and with 0.26 fF
added to the schematic it reads 52.3 dB (one-off runs of ``signoff sim
signoff/mdac.toml loopgain --corner tt`` on edited copies of the extracted
and schematic netlists, not committed). The testbench is left as it is, so
``cm_gain_db`` is printed but decides nothing (Alrune Architecture, section
7.3).

The smallest saturation margin is read by the ota_op testbench on the
schematic only, because it probes devices by their names (section 1).

The probe figure is compared once with a second simulation at tt: the
ota_openloop testbench drives the inputs of the same netlist directly and
holds the output difference with feedback that acts at DC only.
tests/test_loop_reference.py runs both testbenches on the schematic and
holds each swing's gain within 0.5 dB.

9. Feedback Factor at DC
========================

The finite-gain error of the residue is one over the loop gain, and the loop
gain is the OTA gain times the feedback factor at DC. That factor is lower
than C2 / (C1 + C2 + Cin) at the unity-gain frequency, because what follows
the folding node at low frequency adds to Cin. The input cascodes keep the
folding node off the input drains, so the factor at DC is 0.327 to 0.356 on the
schematic and 0.320 to 0.348 after extraction (section 8), and the pair's own
gate capacitance sets most of it. With the lowest extracted loop gain of
82.21 dB at ss_hot the finite-gain share of the residue error is
0.008 %, within the sizing study's region budget (doc/sizing.rst,
section 9).

10. Clocked Operation
=====================

The ota_clocked testbench runs the OTA in the flip-around network of the
stage at 20 MS/s. Each side samples its input on C1 and C2 (1 pF cap_cmim
each) in PHI1, with its summing node held at VCM until PHI1E falls 0.5 ns
before PHI1. In PHI2 C1 goes to VCM and C2 across the OTA, and 1.3 pF of next
stage per side, reset to VCM in PHI1, joins the output. The switches of the
network are ideal bench elements of 50 ohm from the inputs and 20 ohm
elsewhere, so every charge injection in the run comes from the OTA's own
CMFB switches. Clock edges take 0.1 ns and the non-overlap is 1 ns. CMC
starts at its DC level, CMC - VBT = VOCM - VCM.

The residues +1, -1, +0.48 and -0.48 V are held in turn for 15, 8, 8 and 8
cycles, and a fifth segment holds -0.48 V with the input common mode 50 mV
up. Each segment is read in its last cycle, and the post script
(``benches/ota_clocked.py``, ``alrune/clocked.py``) fails unless the
end-of-PHI2 common mode moved by less than 0.1 mV in that cycle (design
review H1). The figures it prints are listed below.

================== ===================================================================
Figure             Definition
================== ===================================================================
cm_end_mv          largest distance of the output common mode from VCM at the end of PHI2 (0.1 ns before PHI2 falls), over the four residues, each also printed
cm_spread_mv       largest minus smallest of those four common modes
cm_20ns_mv         largest distance from VCM 20 ns into PHI2
kick_mv            largest differential move in the 1 ns gap between PHI1 and PHI2
cm_to_dm_uv        differential shift at the end of PHI2 for the 50 mV input common-mode step
settle_ns          time from the start of PHI2 until the differential output stays within 0.05 % of its end value, largest of the four
last_change_mv     largest end-of-PHI2 common-mode change in the last cycle of a segment
seconds_per_cycle  ngspice's analysis time over the cycle count
================== ===================================================================

The figures below are those of ``signoff run signoff/mdac.toml`` in
``.ci/run`` on commit abf6fd5 on the merged netlist (ext) and of ``signoff
sim signoff/mdac.toml ota_clocked --corner C --schematic`` on the same commit
(sch). The own rows ota_cm_end (20 mV) and ota_cm_spread (5 mV) hold at every
corner after extraction, as do the datasheet's own bounds of 5 mV on kick_mv
and 20 uV on cm_to_dm_uv.

============================================= ====== ====== ====== ====== ====== ======
Figure                                        tt            ss_hot        ff_cold
--------------------------------------------- ------------- ------------- -------------
\                                             sch    ext    sch    ext    sch    ext
============================================= ====== ====== ====== ====== ====== ======
Common mode at end of PHI2, +1 V (mV)          11.33   6.86   6.20   0.73  17.04  13.80
Common mode at end of PHI2, -1 V (mV)          11.32   6.85   6.19   0.71  17.04  13.79
Common mode at end of PHI2, +0.48 V (mV)       11.36   7.06   6.30   1.04  17.06  13.90
Common mode at end of PHI2, -0.48 V (mV)       11.37   7.05   6.29   1.03  17.05  13.90
cm_end_mv (row limit 20)                       11.37   7.06   6.30   1.04  17.06  13.90
cm_spread_mv (row limit 5)                      0.04   0.21   0.11   0.33   0.02   0.11
cm_20ns_mv                                     11.31   6.93   6.25   0.93  17.01  13.78
kick_mv                                         0.63   0.11   0.52   0.10   0.74   0.11
cm_to_dm_uv                                     0.06   1.76   0.19   1.71   0.18   1.56
settle_ns                                       7.05  11.69   9.18  12.99   7.24  10.17
last_change_mv                                 0.002  0.001  0.003  0.002  0.001  0.001
seconds_per_cycle                               0.79   1.46   0.81   1.33   0.95   1.26
============================================= ====== ====== ====== ====== ====== ======

After extraction the common mode ends PHI2 1.0 to 13.9 mV above VCM and
moves by at most 0.33 mV from one residue to another. The schematic ends 6.3
to 17.1 mV above VCM, because the wiring adds capacitance at the outputs
that takes up part of the kick of the output-side switches. The differential
output moves by 0.11 mV or less in the gap before PHI2, and a 50 mV step of
the input common mode shifts it by 1.6 to 1.8 uV. Settling takes 2.9 to
4.6 ns longer than on the schematic, because the shields and the full strip
columns add capacitance at the folding nodes and outputs and the
differential unity-gain frequency falls by 25 to 28 % (section 8). The first
residue converges within 6 cycles of the DC start and every later segment
within its first cycle, at every corner.

The testbench runs at reltol = 1e-5 with TSTEP = 0.1 ns and no forced step.
At reltol = 1e-4 the end-of-PHI2 common mode of the schematic at ff_cold
alternated by 0.08 mV from one cycle to the next, too close to the 0.1 mV
convergence test. tests/test_clocked_reference.py holds the first residue
for 30 cycles at tt on the merged netlist, as the testbench runs and at the
reference setting (5 ps maximum step), and compares them cycle by cycle
within 0.5 mV of common mode and 0.05 ns of settling. It also holds the
settling of the reference run against a single-pole estimate from the
loop's unity-gain frequency and the record's slew rate, within a factor of
1.5. The settling row belongs to the MDAC and its own testbench, with the
comparator delay and the precharged next stage.

11. Clocked Common Mode: Causes
===============================

The first layout of the OTA (commit 478cbb5) ended PHI2 79 to 110 mV above
VCM after extraction, moved by 30 to 36 mV with the residue, kicked the
differential output by 63 to 75 mV before PHI2, and turned a 50 mV input
common-mode step into 250 to 290 uV of differential output. The schematic
sat 16 to 40 mV above VCM. The runs below separate the causes. Each is
``signoff sim signoff/mdac.toml ota_clocked --corner tt`` in a checkout of
478cbb5, on its merged netlist or on a copy of it written by
``benches/netlist_variant.py`` (commit 9ea6da1), which removes chosen
capacitors or sets every coupling of the other nets to the two halves of a
pair to their mean.

==================================================================== ====== ====== ====== =======
Netlist at tt (478cbb5)                                              cm_end spread kick   cm_to_dm
                                                                     (mV)   (mV)   (mV)   (uV)
==================================================================== ====== ====== ====== =======
merged, as extracted                                                 93.64  32.55  70.32  269.9
PHI2 and PHI2B to RP1 and RN1 removed (4 capacitors, 2.20 fF)        18.05  32.59  71.56  269.6
PHI1, PHI1B, PHI2, PHI2B to VOUTP and VOUTN removed (8 capacitors)    93.61  32.55  0.99   269.8
couplings to VOUTP/VOUTN, RP1/RN1 and RP2/RN2 set equal              77.66  0.33   1.31   269.8
couplings to VINP/VINN set equal                                     93.63  32.55  70.16  0.32
==================================================================== ====== ====== ====== =======

The common mode follows the clock charge on the refresh capacitors. PHI2
coupled 1.72 fF to RN1 and 0.20 fF to RP1, which charged RN1 down by about
0.2 V each time PHI2 fell on the 25 fF refresh capacitor, and those four
capacitors alone moved the end-of-PHI2 common mode from +61 to +94 mV over
the residues to -18 to +15 mV. The residue-dependent common mode and the
kick come from the couplings of the two outputs and of the refresh nodes,
for example VOUTP 2.68 fF to RN1 against VOUTN 0.32 fF to RP1 and PHI1B
11.8 fF to VOUTN against 2.07 fF to VOUTP. The conversion of the input
common mode comes from the summing nodes alone, whose capacitance to the
supplies differed by several femtofarads. These figures tie each fault to
its wires and to the check of section 7, which now holds all of them.

The schematic part is switch charge injection, and most of it is the kick
that the output-side switches and the output short give both outputs as
PHI1 falls while S1 still joins CMC to CR. In one-off runs on copies of the
schematic netlist of 478cbb5 (not committed), with every CMFB switch an
ideal bench switch the common mode ended PHI2 8.3, 10.8 and 5.9 mV above VCM
at tt, ss_hot and ff_cold against 26.1, 16.0 and 39.5 mV, and with S1 alone
driven by PHI1E, 0.5 ns early, it read 8.5 mV at tt. A larger refresh
capacitor alone does not help: the schematic of commit 81bb93e, with 100 fF
refresh capacitors and the switches still on PHI1 and PHI1B, ended PHI2
26.86, 17.49 and 38.52 mV above VCM (``signoff sim signoff/mdac.toml
ota_clocked --schematic --corner C``). The repair therefore opens the
output-side switches on PHI1 delayed by two inverters (section 2), which
brings the schematic within the limit (section 10), and keeps the 100 fF so
that every remaining charge on CR costs a quarter as much. The 20 mV limit
comes from the headroom at ss_hot (Alrune Architecture, section 7.3).

12. Merged Sign-off Netlist
===========================

Magic writes one device a finger, 804 MOS devices for ``ota``, and
ngspice time grows with the device count. ``make merged`` therefore writes
the netlist that sign-off simulates for every cell and block with MOS
fingers: Magic's netlist from ``signoff extract`` with every set of parallel
fingers (same model, L, W, gate, bulk and drain-source pair in either order)
as one instance with m equal to the finger count and the mean ad, as, pd and
ps (``alrune/compiler/merged.py``). ``ota`` comes to 59 MOS
instances, and its cap_cmim units and wiring capacitors stay as Magic wrote
them. The kit's model scales the threshold mismatch of an m instance by m x
W x L, as it does for the schematic's multi-finger device.

tests/test_merged_equality.py runs both netlists of the same layout at tt at
the reference setting and holds the loopgain figures within 0.01 dB and a
two-cycle clocked record within 0.5 mV of common mode and 0.05 ns of
settling.

The testbench cycles that a CI run simulates are counted below against the
budget of Alrune Architecture, section 11, which allows about 160 cycles for
the clocked OTA.

========================================== ====== =========================================
Run                                        Cycles Setting
========================================== ====== =========================================
``signoff run``, ota_clocked at 3 corners  141    bench, merged
tests/test_clocked_reference.py            60     30 bench and 30 reference, merged
tests/test_merged_equality.py              4      reference, 2 merged and 2 per finger
Total                                      205
========================================== ====== =========================================

The sign-off run alone fits the budget. The tests add 64 cycles, 4 of them
per finger at the reference setting, and the wall time of CI stays within
its limit (README, section 2).

13. Open Items
==============

The next-stage load is a bare 1.3 pF cap_cmim per side until the switch and
comparator cells exist, when the half-scale input network replaces it. The
sizing study's single-pole settling budget at ss_hot comes to 20.36 ns
with this load, over the 20 ns row, and the stage's settling testbench
decides it. The bias references are not common-centroid with the devices
they set (section 7). The quiet nets of the symmetry check are compared as
one total per pair net, so the check does not see a bias line that runs
beside one half only. The layout keeps every bias line off the pairs, and the
clocked testbench holds the spread that such a line would cause.
