.. ==============================================================================
.. ota.rst  Datasheet of the stage-1 folded-cascode OTA
.. ==============================================================================

===========================
ota Folded-Cascode OTA
===========================

1. Description
==============

``ota`` is the amplifier of the stage-1 MDAC. It is a fully differential
folded cascode on sg13_hv_nmos and sg13_hv_pmos at 3.3 V, with an NMOS input
pair, PMOS current sources and cascodes at the folding nodes, and NMOS
cascodes and sinks at the outputs. Each input device drives its folding node
through an NMOS cascode (MQP, MQN), so the input gate-drain charge does not
follow the folding node. The block joins two blocks, ``ota_amp`` (amplifier and
bias generator) and ``ota_cmfb`` (switched-capacitor CMFB and the PHI1 output
short). All three are placed block descriptions in ``cells/``. Their netlists
are written from their instances and their layouts by the assembler from the
same instances, routes and rings (section 6).

The output common mode is held by a switched-capacitor CMFB on the tail gate
CMC. Sense capacitors of 100 fF couple each output to CMC. In PHI2 a refresh
capacitor of 25 fF per side is charged to VCM minus VBT, where VBT is the
bias of a replica of the tail, and in PHI1 it is put across its sense
capacitor. In steady state CMC therefore equals VBT plus the output common
mode minus VCM. In PHI1 the outputs are also shorted, so that an input offset
cannot rail them while the summing nodes sit at VCM (design review R3). The
clock complements come from two inverters inside ``ota_cmfb``.

Every bias voltage is made inside ``ota_amp`` from IBIAS, 20 uA that flows
into the cell. PMOS bias lines are made from VDDA and decoupled to VDDA, and
NMOS bias lines from VSSA and decoupled to VSSA (design review S1).

2. Ports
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

3. Devices
==========

The main devices are listed below per branch. W is the total width, ng the
finger count, and every finger is at most 10 um wide. The currents are the
design currents, and gm/Id is the target at ss_hot from which the width is
taken (make sizing on ba02782, doc/sizing.rst section 4).

======================= ============ ============ ======== ===== ====== =====
Branch                  Instances    Type         W (um)   L     I (uA) gm/Id
======================= ============ ============ ======== ===== ====== =====
Input pair              MIP, MIN     sg13_hv_nmos 386.10   0.5   260    16
Input cascodes          MQP, MQN     sg13_hv_nmos 51.24    0.5   260    8
Tail                    MT           sg13_hv_nmos 262.17   1.0   520    8
PMOS sources            MSP, MSN     sg13_hv_pmos 1277.20  3.0   650    5
PMOS cascodes           MCP, MCN     sg13_hv_pmos 271.32   0.8   390    6
NMOS cascodes           MNP, MNN     sg13_hv_nmos 218.02   3.0   390    5
NMOS sinks              MKP, MKN     sg13_hv_nmos 697.32   3.0   390    8
======================= ============ ============ ======== ===== ====== =====

The finger counts are 39, 6, 27, 155, 28, 22 and 78 in the order of the
table. The PMOS sources carry 1.25 times the tail, so a full-scale step that
steers the whole tail into one input device leaves its cascode on.

The lengths and gm/Id of the input pair, sources and cascodes were chosen by
``make ota-search`` over 486 points of the full OTA at ss_hot, as the usable
point with the lowest finite-gain and settling error (doc/sizing.rst section
4). A usable point has 83 dB of OTA gain, 65 degrees of differential and
common-mode phase margin and 0.22 V of headroom.

4. Bias
=======

The bias lines are listed below. Levels are from the ota_op testbench on the
schematic at zero output swing (``signoff sim signoff/mdac.toml ota_op
--schematic`` on commit c706380).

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
1 to 1.5 V higher, and the five source fingers of MB3, MB6 and MB8 are counted for
that. The gates of MB5 and MB7 sit 0.8 V and 0.64 V beyond those of the
cascodes they bias, at no body bias, which leaves the sources and sinks about
0.2 V above saturation at every corner. Each decoupling capacitor is a 2 pF
cap_cmim, and VBT has 1 pF. The bias generator draws 84 uA from VDDA beside
the 20 uA of IBIAS. IBIAS comes from outside, so there is no start-up state.

5. CMFB and Switches
====================

The CMFB elements are listed below. Every switch has L = 0.45 um.

=============== =============================================== ===================
Element         Connection                                      Size
=============== =============================================== ===================
CSP, CSN        VOUTP, VOUTN to CMC                             100 fF each
CRP, CRN        refresh, between RP1 and RP2 (RN1 and RN2)      25 fF each
S1P, S1N        RP1, RN1 to CMC in PHI1                         NMOS 1 um
S2, S3          RP2, RN2 to VOUTP, VOUTN in PHI1                NMOS 1 um, PMOS 2 um
S4P, S4N        RP1, RN1 to VBT in PHI2                         NMOS 1 um
S5, S6          RP2, RN2 to VCM in PHI2                         NMOS 1 um, PMOS 2 um
S7, S8          VOUTP to VOUTN in PHI1                          NMOS 10 um, PMOS 20 um
I1, I2          PHI1B and PHI2B                                 NMOS 1 um, PMOS 2 um
=============== =============================================== ===================

6. Layout
=========

Every transistor of the OTA sits in a grid cell of one device group, a
matched pair or a bias group, drawn by the MOS builder with its own rings
(doc/hv_devices.rst section 1). Each
cell holds one row of fingers, so that every finger stays well inside the
20 um from a tap of the kit's latch-up rules LU.a and LU.b, which drc checks.
A second row of 10 um fingers would bring the middle of the cell close to
that distance. MSP and MSN are therefore split over five instances of
``ota_src`` and MKP and MKN over three of ``ota_sink``, all rows alike. The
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
     - 1 each
     - P side mirrored onto N side in each chain
     - not matched
   * - ota_cmfb_sn, ota_cmfb_sp
     - S7, S8
     - 2 each
     - D A A D
     - single device

Odd finger counts cannot be mirrored onto themselves, so the input pair and
the sources use rows whose right half is the left half reversed with the
devices exchanged, around a centre dummy. Each half is broken once more so
that both halves hold the same number of island gaps, which puts both drain
centroids on the centre dummy. The checked cells all pass ``make
check-centroid`` at 0.00 dbu. The tail and its replica (27 to 1) and the
three PMOS bias devices (5 fingers each) cannot share one centroid with odd
counts. The bias references MB1, MB3 and MB9 also sit in other cells than
the devices they set, so the bias currents carry the gradient between those
cells. Neither affects the offset, which is set by the matched halves.

``ota_amp`` stands its cells in twelve tiers with their pins facing down
into a channel of Metal4 trunks, one a net. A net that leaves its tier runs
on a Metal5 spine right of the cells, one a net, and the six decoupling
capacitors stand right of the spines with their plates tapped down onto
trunks of their own. From the top the tiers are the five source rows, the
PMOS cascodes with MB5, the NMOS cascodes, the input pair between the tail
and the input cascodes, the three sink rows, and the PMOS and NMOS bias. Every
matched cell but the input cascodes is centred on one axis, so the P and N
halves of the amplifier mirror each other about it in every tier, and the
other cells stand beside them. The P and N wires of every pair lie side by
side between bias or supply wires, on the spines and in the channels, so
that neither half couples to a signal of the other. VINP and VINN leave the
input channel downwards to the foot of the block on spines that have a VSSA
shield spine on each side, and their trunks lie between VSSA shield trunks.
No output wire crosses or runs beside an input wire, and every shield is
traced to VSSA by ``make check-floating``.

``ota_cmfb`` stands its four switch cells in one tier, and its four
capacitors right of its spines with their plates tapped into the same
channel. The clocks keep to the top of that channel, away from the outputs. It sits above ``ota_amp`` in ``ota`` with the spines of their shared
nets on one x, so each shared net is joined by a straight Metal5 jumper. The
p+ substrate ring closes round both blocks and is tied to VSUB. The
picture below is drawn from the built GDS by ``make doc/ota.png``
(``alrune/views/png.py``).

.. image:: ota.png
   :width: 60 %

The layout passes drc, lvs (pins and device sizes of every cell and block)
and pex in ``signoff run signoff/mdac.toml`` on commit e8b9cfb, and so do
``make check-centroid``, ``make check-rings`` (the ring of ``ota`` and the
rings of every cell) and ``make check-floating``. The bounding box
(``ota.area_um2``) is 151590 um2 (323.2 um by 469.1 um), of which
``ota_amp`` takes 128820 um2 and ``ota_cmfb`` 10127 um2, from the same run.

7. Performance after Extraction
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

The figures below are those of ``signoff sim signoff/mdac.toml loopgain
--corner C`` on the extracted layout (ext) and with ``--schematic`` (sch),
both on commit e8b9cfb. The extracted netlists were then Magic's, with wiring
capacitance and every finger a device of its own. The merged sign-off
netlists of section 10 give the same figures to the printed digits at every
corner (``signoff sim signoff/mdac.toml loopgain --corner C`` with and
without ``-D merged=`` on commit 6285de0).

============================================= ====== ====== ====== ====== ====== ======
Figure                                        tt            ss_hot        ff_cold
--------------------------------------------- ------------- ------------- -------------
\                                             sch    ext    sch    ext    sch    ext
============================================= ====== ====== ====== ====== ====== ======
OTA gain at -0.5 V per side (dB)              92.21  92.21  91.37  91.37  92.16  92.16
OTA gain at 0 (dB)                            94.02  94.02  93.98  93.98  93.78  93.78
OTA gain at +0.5 V per side (dB)              92.21  92.21  91.37  91.37  92.16  92.16
ota_gain_db, lowest of the three (dB)         92.21  92.21  91.37  91.37  92.16  92.16
Loop gain at that swing (dB)                  82.93  82.64  82.40  82.15  82.46  82.15
Feedback factor at DC                         0.343  0.332  0.356  0.346  0.327  0.316
Differential unity-gain frequency (MHz)       117.9  101.1  97.3   84.2   144.4  122.6
Differential phase margin (deg)               69.5   65.6   71.3   67.1   67.5   63.9
Common-mode loop gain at 100 Hz (dB)          73.2   52.1   73.3   52.7   72.0   51.3
Common-mode unity-gain frequency (MHz)        35.5   30.4   31.1   26.6   40.4   34.7
Common-mode phase margin (deg)                82.7   83.8   83.0   84.0   82.5   83.7
Supply current from VDDA (mA)                 1.369  1.369  1.362  1.362  1.378  1.378
============================================= ====== ====== ====== ====== ====== ======

The testbench sets a pivot threshold of 0.1 for ngspice's sparse solver,
because the 1 F and 1 GH elements that hold the charge-held nodes scale the
AC matrix badly. With the default threshold the merged netlist at ff_cold
gave a differential loop gain that crossed unity at 25 MHz and rose above it
again, and the post script now fails any sweep that comes back above unity
after its first crossing.

The extracted OTA holds the specification's 66 dB with 25.4 dB to spare at
its lowest corner (ss_hot), and its gain is the schematic's within 0.003 dB
at every corner and swing. The wiring adds capacitance at the summing nodes,
the outputs and the folding nodes. The feedback factor falls by about 3 %,
the differential unity-gain frequency by 13 to 15 %, and the differential
phase margin by about 4 degrees, to 63.9 degrees at ff_cold. The supply
current does not include IBIAS and is the same in both.

The common-mode loop gain at 100 Hz falls from 72 to 73 dB to 51 to 53 dB
after extraction, while its unity-gain frequency and phase margin hardly
move. The loss comes from the wiring capacitance at CMC inside the extracted
``ota_amp``. The checks below were run once on ff_cold decks derived from
the extracted netlists and are not committed.

* With the schematic ``ota_amp`` and the extracted ``ota_cmfb`` the loop
  reads 73.4 dB, and with the extracted ``ota_amp`` and the schematic
  ``ota_cmfb`` 50.8 dB (layout of 3ddaedd).
* The gain from CMC to the output common mode, with CMC driven directly, is
  48.4 dB extracted and 48.2 dB on the schematic (layout of 3ddaedd).
* Without the extracted capacitances from CMC to the other signal and bias
  nets of ``ota_amp`` the loop reads 73.0 dB. Without those to VSSA, VSUB
  and VDDA it stays at 50.9 dB. Without the largest single couplings it
  also stays near 51 dB: CMC to FP, 15.8 fF on the layout of 3ddaedd, and
  CMC to VBT, 38.6 fF, and CMC to TAIL, 9.4 fF, on the layout of e8b9cfb.

Rewiring CMC between quiet wires in e8b9cfb brought its couplings to FP and
FN down to 0.91 fF each, equal on both halves, but left the loop gain where
it was. Which combination of couplings costs the 21 dB is not known yet, nor
whether the double-injection probe reads a loop gain of this size reliably
at 100 Hz where both sides of the break are capacitive. 51 dB still holds
the output common mode within a few millivolts of its target.

The smallest saturation margin is read by the ota_op testbench on the
schematic only, because it probes devices by their names. It is 0.209 V at
tt, 0.236 V at ss_hot and 0.183 V at ff_cold (MSN at -0.5 V), from
``signoff sim signoff/mdac.toml ota_op --schematic --corner C`` on commit
e8b9cfb.

The probe figure is compared once with a second simulation at tt: the
ota_openloop testbench drives the inputs of the same netlist directly and
holds the output difference with feedback that acts at DC only.
tests/test_loop_reference.py runs both testbenches on the schematic and
holds each swing's gain within 0.5 dB. The ota_openloop figures on the
schematic of c706380 were 92.21, 94.02 and 92.21 dB at tt, equal to the
probe's within 0.002 dB.

8. Feedback Factor at DC
========================

The finite-gain error of the residue is one over the loop gain, and the loop
gain is the OTA gain times the feedback factor at DC. That factor is lower
than C2 / (C1 + C2 + Cin) at the unity-gain frequency. Without input
cascodes, the folding node moves against the summing node by the input
device's own gain, and the input capacitance at DC then came to about 1.5
times C2. A first full-OTA search without input cascodes, whose results are
not committed, gave 0.27 to 0.30 at DC, so 83 to 85 dB of OTA gain left only
72 to 74 dB of loop gain (about 0.022 % of error at ss_hot). The
input cascodes keep the folding node off the input drains, and the factor at
DC is now 0.33 to 0.36 on the schematic and 0.32 to 0.35 after extraction
(section 7). At tt it is 0.343 at 100 Hz and 0.366 from 1 MHz up
(read from loop_2.txt of ``signoff sim signoff/mdac.toml loopgain --schematic
--corner tt`` on ea2a7b4), so the pair's own gate capacitance sets most of
it, and what still follows the folding node at low frequency costs 6 %. The
sizing study's beta from the half circuit's Cin is 0.389 at tt, and that
half circuit has no input cascode. With the extracted loop gain of 82.15 dB
at ss_hot (section 7) the finite-gain share is 0.008 %, as it was with the
schematic's 82.4 dB, and the sizing study's region budget closes at
0.0916 % against 0.1 % (doc/sizing.rst section 9).

9. Clocked Operation
====================

The ota_clocked testbench runs the OTA in the flip-around network of the
stage at 20 MS/s. Each side samples its input on C1 and C2 (1 pF cap_cmim
each) in PHI1, with its summing node held at VCM until PHI1E falls 0.5 ns
before PHI1. In PHI2 C1 goes to VCM and C2 across the OTA, and 1.3 pF of next
stage per side, reset to VCM in PHI1, joins the output. The switches of the
network are ideal bench elements of 50 ohm from the inputs and 20 ohm
elsewhere, so every charge injection in the run comes from the OTA's own
CMFB switches. Clock edges take 0.1 ns and the non-overlap is 1 ns. CMC
starts at its DC level, CMC - VBT = VOCM - VCM.

The residues +1, -1, +0.48 and -0.48 V are held in turn for 40, 25, 25 and
25 cycles, and a fifth segment holds -0.48 V with the input common mode
50 mV up. The refresh closes only about a fifth of the common-mode error in a
cycle, so each segment is read in its last cycle, and the post script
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

The extracted figures (ext) below are those of ``signoff run
signoff/mdac.toml`` in ``.ci/run`` on commit ce7772f, on the merged
netlist, and the schematic ones (sch) those of ``signoff sim
signoff/mdac.toml ota_clocked --corner C --schematic`` on the same commit. The own rows ota_cm_end (20 mV) and
ota_cm_spread (5 mV) of ``signoff/mdac.toml`` hold these figures at every
corner after extraction.

============================================= ====== ====== ====== ====== ====== ======
Figure                                        tt            ss_hot        ff_cold
--------------------------------------------- ------------- ------------- -------------
\                                             sch    ext    sch    ext    sch    ext
============================================= ====== ====== ====== ====== ====== ======
Common mode at end of PHI2, +1 V (mV)         26.05  93.64  15.93  79.27  39.47  109.80
Common mode at end of PHI2, -1 V (mV)         26.07  61.08  15.91  49.23  39.48  74.27
Common mode at end of PHI2, +0.48 V (mV)      26.11  85.22  16.05  71.58  39.53  100.51
Common mode at end of PHI2, -0.48 V (mV)      26.08  69.66  16.04  57.27  39.50  83.53
cm_end_mv (row limit 20)                      26.11  93.64  16.05  79.27  39.53  109.80
cm_spread_mv (row limit 5)                    0.07   32.55  0.14   30.04  0.06   35.54
cm_20ns_mv                                    26.02  92.96  15.95  78.45  39.45  109.27
kick_mv                                       0.68   70.32  0.56   62.96  0.83   74.64
cm_to_dm_uv                                   0.05   269.9  0.06   252.2  0.15   289.8
settle_ns                                     7.20   10.70  9.28   12.33  7.32   9.15
last_change_mv                                0.004  0.037  0.000  0.035  0.005  0.039
seconds_per_cycle                             0.73   1.30   0.74   1.21   0.75   1.00
============================================= ====== ====== ====== ====== ====== ======

Both rows fail after extraction, so they stand open in ``signoff/pending``
until the OTA repair that follows this testbench meets them. The schematic
also sits 16 to 40 mV above VCM, over 20 mV at tt and ff_cold, while its
common mode moves by 0.15 mV or less from one residue to another. After
extraction the common mode sits 2.8 to 5.0 times further above VCM and moves
with the residue by 30 to 36 mV. The differential output moves by 63 to 75 mV
in the gap before PHI2 (0.6 to 0.8 mV on the schematic), and a 50 mV step of
the input common mode shifts it by 250 to 290 uV (0.2 uV or less). The
merged netlist of ``ota`` (``make merged`` on commit ce7772f) couples PHI1
3.21 fF to VOUTP and 0.60 fF to VOUTN, and PHI2 1.72 fF to RN1 and 0.20 fF
to RP1. How much of each figure those couplings cause is the subject of the
repair.

The end-of-PHI2 common mode converged (moved by less than 0.1 mV in one
cycle) after 24 or 25 cycles of the first residue from the DC start, and after
17 to 21 cycles of each further residue, so each count leaves at least 4
cycles spare at every corner. The input common-mode step moves the output
common mode up by 11 to 14 mV on both netlists, and that segment converges in
2 to 5 cycles.

The testbench runs at reltol = 1e-5 with TSTEP = 0.1 ns and no forced step.
At reltol = 1e-4 the end-of-PHI2 common mode of the schematic at ff_cold
alternated by 0.08 mV from one cycle to the next, which is too close to the
0.1 mV convergence test, and reltol = 1e-5 cost about 10 % more time on the
merged netlist. tests/test_clocked_reference.py holds the first residue for
30 cycles at tt on the merged netlist, as the testbench runs and at the
reference setting (5 ps maximum step), and compares them cycle by cycle. The
end-of-PHI2 common mode agreed within 0.006 mV in every cycle against the
0.5 mV allowed, and settling within 0.002 ns (``.ci/run`` on commit ce7772f). A
reference run of the whole schedule at tt stopped at 3.85 us, in cycle 78,
with ngspice's "timestep too small", in two tries on two versions of the
deck. Up to there it agreed with the testbench within 0.011 mV over the
first two residues (``signoff sim signoff/mdac.toml ota_clocked --corner tt
--at reference=1`` on the deck of commit ce7772f, run once and not committed).

The settling preview of the reference run is held against a single-pole
estimate from the loop's unity-gain frequency, within a factor of 1.5. At tt
the merged loop crosses unity at 101.07 MHz, a closed-loop time constant of
1.575 ns. The record slews at 0.187 V/ns between 20 and 60 % of its
1.07 V step, against 0.22 V/ns estimated from the tail (half the 520 uA
into about 2.4 pF a side, the next stage, the sense capacitor, the feedback
network in series and the cascode drains). The estimate is 4.14 ns of
slewing and 10.05 ns of linear settling into the band, 14.18 ns in all,
so slewing takes 29 % of it. The testbench reads 10.71 ns,
0.75 of the estimate (``.ci/run`` on commit ce7772f). The loop has 65.6 degrees of
phase margin, so the output overshoots by about 0.6 % at 8 ns and enters the
band before a single pole would. The settling row belongs to the MDAC and
its own testbench, with the comparator delay and the precharged next stage.

10. Merged Sign-off Netlist
===========================

Magic writes one device a finger, 791 MOS devices for ``ota``, and ngspice
time grows with the device count. ``make merged`` therefore writes the
netlist that sign-off simulates for every cell and block with MOS fingers:
Magic's netlist from ``signoff extract`` with every set of parallel fingers
(same model, L, W, gate, bulk and drain-source pair in either order) as one
instance with m equal to the finger count and the mean ad, as, pd and ps
(``alrune/compiler/merged.py``). ``ota`` comes to 55 MOS instances, and its
10 cap_cmim units and 273 wiring capacitors stay as Magic wrote them. The
kit's model scales the threshold mismatch of an m instance by m x W x L, as it
does for the schematic's multi-finger device.

tests/test_merged_equality.py runs both netlists of the same layout at tt at
the reference setting. The loopgain figures agreed within 0.0001 dB, and the
two-cycle clocked record within 0.002 mV of common mode and 0.0001 ns of
settling (``.ci/run`` on commit ce7772f). The per-finger netlist took 152 s a cycle at
the reference setting and the merged one 11.8 s. The clocked record of that
test is short because of the per-finger netlist, so it asks no convergence.

The testbench cycles that a CI run simulates are counted below against the
budget of Alrune Architecture, section 11, which allows about 160 cycles for
the clocked OTA. The CPU seconds are ngspice's analysis times in the
``.ci/run`` of commit ce7772f on 2 cores.

========================================== ====== ========================================= =======
Run                                        Cycles Setting                                   CPU (s)
========================================== ====== ========================================= =======
``signoff run``, ota_clocked at 3 corners  420    bench, merged                             492
tests/test_clocked_reference.py            60     30 bench and 30 reference, merged         295
tests/test_merged_equality.py              4      reference, 2 merged and 2 per finger      328
Total                                      484                                              1115
========================================== ====== ========================================= =======

The count is three times the budget, because each residue is held for its
whole count and not only until it has converged. The two per-finger cycles at
the reference setting took 304 s, 62 % of the 420 merged cycles of the
sign-off run, and the wall time of CI stays within its limit (README,
section 2).

11. Open Items
==============

The output common mode in clocked operation misses the own rows ota_cm_end
(20 mV) and ota_cm_spread (5 mV) after extraction at every corner (section
9), and the symmetry check of the extracted couplings is not written yet.
Both come with the OTA repair that follows. The next-stage load is a bare
1.3 pF cap_cmim per side until the switch and comparator cells exist, when the half-scale input network replaces it. The
sizing study's single-pole settling budget at ss_hot comes to 20.43 ns with
this load, over the 20 ns row, and the stage's settling testbench decides
it. The drop of the common-mode loop gain after extraction (section 7) is not
explained. The bias references are not common-centroid with the devices
they set (section 6).
