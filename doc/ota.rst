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
follow the folding node. The block joins two cells, ``ota_amp`` (amplifier and
bias generator) and ``ota_cmfb`` (switched-capacitor CMFB and the PHI1 output
short). All three are block descriptions in ``cells/`` whose netlists are
written from their instances, and their layout is not drawn yet.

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

=========== ========= ========================================================
Port        Direction Function
=========== ========= ========================================================
VINP, VINN  in        summing nodes of the stage
VOUTP, VOUTN out      differential outputs, VOUTP rises with VINP
VCM         in        common-mode reference, 1.65 V
IBIAS       in        bias reference, 20 uA into the cell
PHI1        in        sample phase: refresh sharing and output short
PHI2        in        amplify phase: refresh of the CMFB capacitors
VDDA, VSSA  supply    analog supply and ground
VSUB        supply    substrate ring, no device in the schematic
=========== ========= ========================================================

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
schematic at zero output swing (run named in section 6).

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

6. Performance on the Schematic
===============================

The figures below are those of ``signoff sim signoff/mdac.toml BENCH
--schematic`` on commit c706380, with BENCH loopgain and ota_op. The loopgain
testbench puts the OTA in the amplification-phase network (C1 = C2 = 1 pF per
side as cap_cmim and 1.3 pF of next stage per side) with PHI2 held. It breaks
the differential loop at the outputs of ``ota`` with a probe pair in
antiphase, and the common-mode loop between ``ota_amp`` and ``ota_cmfb`` with
the pair in phase. Each probe is run as a voltage and as a current injection,
and the loop gain follows from both (Middlebrook's double injection). The
OTA gain is the loop gain at 100 Hz divided by the feedback factor of the
same run. Charge-held nodes (summing nodes and CMC) are set through 1 GH
inductors from sources at their steady state.

============================================= ======== ======== ========
Figure                                        tt       ss_hot   ff_cold
============================================= ======== ======== ========
OTA gain at -0.5 V per side (dB)              92.21    91.37    92.16
OTA gain at 0 (dB)                            94.02    93.98    93.78
OTA gain at +0.5 V per side (dB)              92.21    91.37    92.16
ota_gain_db, lowest of the three (dB)         92.21    91.37    92.16
Loop gain at that swing (dB)                  82.93    82.40    82.46
Feedback factor at DC                         0.343    0.356    0.327
Differential unity-gain frequency (MHz)       117.2    96.7     143.4
Differential phase margin (deg)               69.8     71.5     67.8
Common-mode loop gain (dB)                    73.2     73.3     72.0
Common-mode unity-gain frequency (MHz)        35.3     31.0     40.2
Common-mode phase margin (deg)                82.6     82.8     82.4
Smallest Vds - Vdsat (V), MSN at -0.5 V       0.209    0.236    0.183
Supply current from VDDA (mA)                 1.369    1.362    1.378
============================================= ======== ======== ========

The OTA gain holds the plan's 81 dB target with 10.4 dB to spare at the
lowest corner (ss_hot), and the specification's 66 dB with 25.4 dB. Both
loops keep more than 60 degrees of phase margin at every corner. The
supply current does not include IBIAS.

The probe figure is compared once with a second simulation at tt: the
ota_openloop testbench drives the inputs of the same netlist directly and
holds the output difference with feedback that acts at DC only.
tests/test_loop_reference.py runs both testbenches and holds each swing's
gain within 0.5 dB. The ota_openloop figures are 92.21, 94.02 and 92.21 dB at
tt on the same commit, equal to the probe's within 0.002 dB.

7. Feedback Factor at DC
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
DC is now 0.33 to 0.36. At tt it is 0.343 at 100 Hz and 0.366 from 1 MHz up
(read from loop_2.txt of ``signoff sim signoff/mdac.toml loopgain --schematic
--corner tt`` on ea2a7b4), so the pair's own gate capacitance sets most of
it, and what still follows the folding node at low frequency costs 6 %. The
sizing study's beta from the half circuit's Cin is 0.389 at tt, and that
half circuit has no input cascode. With 82.4 dB of loop gain the finite-gain share is 0.008 % at ss_hot, and the
sizing study's region budget closes at 0.0916 % against 0.1 % (doc/sizing.rst
section 9).

8. Open Items
=============

The layout of the three cells is not drawn, so the ota_dc_gain row is met on
the schematic only and stays pending. The next-stage load is a bare 1.3 pF
cap_cmim per side until the switch and comparator cells exist, when the
half-scale input network replaces it. The sizing study's single-pole settling
budget at ss_hot comes to 20.43 ns with this load, over the 20 ns row, and
the stage's settling testbench decides it.
