.. ==============================================================================
.. design_review.rst  Review cases of the stage-1 MDAC and their coverage
.. ==============================================================================

==========================
Stage-1 MDAC Design Review
==========================

1. Design Under Review
======================

Stage 1 of the SHA-less pipelined ADC is a fully differential 1.5-bit MDAC on
sg13_hv_nmos and sg13_hv_pmos at 3.3 V and 20 MS/s. It contains a
folded-cascode OTA with switched-capacitor CMFB, the common-centroid C1/C2 MIM
array, two comparators at plus and minus Vref/4 and bootstrapped input
switches, as planned in Alrune Architecture, section 7. The faults found in
that plan are listed in the Design Review of the Stage-1 MDAC Plan under the
keys R1 to R10. This document keeps them in the project's review table, each
with its failing case, its severity, the fix now in the plan and the test or
run that covers it. A second table holds four testbench cases (S1 to S4) from
a second review, and a third table the faults D1 and D2 of a third review.

2. Findings of the Plan Review
==============================

Of the stage, only the C1/C2 MIM array (cell ``cap_array``), its reference
cell ``cap_pair``, the HV MOS pairs and mirrors with their guard rings, the
centroid and ring checks, the summing-node coupling measurement, the sizing
study (doc/sizing.rst, made by ``make sizing``) and the OTA circuit with its
schematic testbenches (doc/ota.rst) are built, so most rows are still open.
Figures quoted from the sizing study come from its run of ``make sizing`` on
commit ba02782, recorded in doc/sizing.rst, and OTA figures from ``signoff
sim ... --schematic`` on commit c706380. They are estimates from budgets and
schematics, and a row they concern stays open until its testbench runs on the
extracted stage. The findings R1 to R10
and their coverage today are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Key
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - In PHI2 the sampling-switch well stays tied to the input terminal while
       the far terminal holds VREFN or VOUT. A full-scale input near 10 MHz at
       ss_hot forward biases the junction by 0.91 V (about 165 uA), which moves
       a reference plate by 3.3 mV against a 0.5 mV settling band.
     - High
     - The well is joined to the input in PHI1 and to VSSA in PHI2, break
       before make (Alrune Architecture, section 7.5).
     - Open, issue to come. The well_forward_bias row of the sampling
       testbench will cover it.
   * - R2
     - The settling sum at ss_hot came to 20.7 ns with tau nearer 2.25 ns than
       2.0 ns, and PMOS sources of 280 uA under a 360 uA tail let a full-scale
       step collapse a folding node for 5.7 ns or more.
     - High
     - Input devices run at 220 uA and PMOS sources at 550 uA (1.25 times the
       tail). Tau is budgeted at 1.9 ns with wcs capacitors, for a settling
       total of 19.4 ns (Alrune Architecture, sections 7.2 and 7.6).
     - Open until the settling testbench runs. The sizing study's budget
       table (doc/sizing.rst, section 6) now sets the sizes of the resized
       plan: 260 uA per input device, PMOS sources at 650 uA (1.25 times the
       520 uA tail, checked by the study's budget check). With the next
       stage's replicas and wells in the load (F2 of the fourth review) and
       tau taken from the full OTA's loop (1.65 ns at ss_hot), the
       single-pole budget comes to 20.43 ns at ss_hot, 0.43 ns over the row,
       and 17.88 ns at tt. The settling testbench decides the row, and
       tests/test_study.py lists the budget as a miss.
   * - R3
     - Both summing nodes are held at VCM in PHI1, which leaves the OTA open
       loop. An offset of 0.34 mV times a gain of 7000 rails the outputs in
       most mismatch samples, and PHI2 then opens with a 2.45 V slew of about
       15 ns.
     - High
     - VOUTP is shorted to VOUTN in PHI1 while the CMFB holds the common mode
       (Alrune Architecture, section 7.2). The short is the transmission gate
       S7 and S8 of ``ota_cmfb`` (doc/ota.rst, section 5).
     - Open until the settling testbench runs. The short is in the OTA's
       netlist, and the settling testbench with a 3-sigma input offset source
       and the residue_gain_mc row will cover it.
   * - R4
     - The MDAC samples through the input switch and the top-plate switch into
       2 pF with a time constant near 200 ps, while a comparator that tracks
       through a floating capacitor in series with its preamplifier input
       reaches 20 to 100 ps, a mismatch of 80 to 90 % against the 10 % limit.
     - High
     - The comparator input network is a replica of the MDAC network (switch,
       capacitor and top-plate switch) scaled by one factor. It is frozen at
       the same PHI1E edge and compared at the start of PHI2 (Alrune
       Architecture, section 7.4).
     - Open until the sampling testbench runs. The sizing study (section 11)
       scales the replica by k = 1/8 and gives 150.5 ps for the MDAC network
       and 152.0 ps for the replica at ss_hot, both with the top-plate switch,
       a mismatch of 1.0 % from the wiring allowance on the bottom plates.
   * - R5
     - The residue_gain_mc row takes the sigma of 40 samples, whose 95th
       percentile is 1.18 times the true sigma, while the old allocation
       spent the whole 0.1 % and finite gain alone (76.6 dB with 0.27 pF of
       Cin) took 0.033 %.
     - High
     - Mismatch is budgeted at 0.069 %, and the OTA must reach 81 dB at a
       0.5 V swing at all corners. The gain-boosted OTA is brought forward if
       the sizing study shows that the folded cascode falls short (Alrune
       Architecture, section 7.1).
     - Open until the residue testbench runs. The OTA is resized on the full
       circuit (E2 below). The loopgain testbench gives 91.37 dB at ss_hot,
       92.16 dB at ff_cold and 92.21 dB at tt at a 0.5 V swing per side, 10.4
       dB above the 81 dB target. It also shows that the finite-gain error is
       one over the loop gain, whose feedback factor at DC falls well below
       C2 / (C1 + C2 + Cin) when the input gate-drain charge follows the
       folding node. Input cascodes were added for that, and the loop gain is
       now 82.4 to 82.9 dB (doc/ota.rst, section 7). The new R5 margin, from
       the sizing study's region budget (section 9), puts the outer-region
       slope at 1.99817 at ss_hot, 0.092 % from 2 against 0.1 %, with the
       capacitor term at its 0.069 % allocation. The capacitor term alone is
       simulated on the extracted ``cap_array`` by ``make cap-mismatch``
       (tests/test_cap_mismatch.py), at 0.049 % for 3 sigma of the gain over
       40 samples.
   * - R6
     - A TopMetal1 summing wire that crosses a Metal5 bottom-plate wire adds
       0.2 to 0.36 fF per crossing by the kit's Magic coefficients (0.011 to
       0.018 % of gain each). Shields on the same layer do not screen it.
     - Medium
     - Bottom plates leave on Metal4 under grounded Metal5, and summing wires
       run only over grounded Metal5. The extracted coupling from a summing
       node to any bottom-plate net must stay under 0.1 fF (Alrune
       Architecture, section 6).
     - Covered by ``make check-coupling`` (alrune/checks/coupling.py) and
       tests/test_coupling.py. The check prints every summing-node coupling
       and the C1/C2 ratio per side of the extracted ``cap_array``, and fails
       when any coupling beyond a unit's lead share reaches 0.1 fF. The lead
       share of one unit is taken from the extracted two-unit reference cell
       ``cap_pair``. The planted fault ``row_shields_removed`` of the sign-off
       configuration takes the shields out from between the rows, and the
       check then reads 0.58 fF and fails (fault run of ``signoff run`` on
       commit 34aeeeb).
   * - R7
     - A ring check on the merged Activ, pSD and Metal1 layers passes a ring
       whose diffusion and contacts are removed on one side under intact
       metal, and DRC and LVS pass it too. A wrong layer number finds no rings
       or groups and passes.
     - Medium
     - Each ring layer is tested alone, with contacts on every side and
       nBuLay under the hole and under the NWell band. The expected rings
       and groups, with their counts, come from the placement description
       (Alrune Architecture, section 9).
     - Covered by ``make check-rings`` (alrune/checks/rings.py) and
       tests/test_rings.py. Each ring layer is tested on its own, the
       expected rings and guarded gate counts come from the description, and
       the test cases of a cut diffusion under intact Metal1, a cut NWell
       bridged by Metal1 and a wrong layer number all fail, as do a missing
       or garbled GDS. An n-well ring also needs nBuLay under the NWell band
       for nmosi.d (0.62 um) next to the hole (E3 below). The centroid check
       (``make check-centroid``) takes its groups from the description for
       MIM units and, by drain net, for MOS gates, compares the matched
       groups only (E5 below), and fails on zero units or a wrong layer
       (tests/test_centroid.py).
       The planted fault ``ring_segment_removed`` leaves the east side out of
       the p+ substrate ring of ``hv_pair_nmos`` and is caught by the ring
       check in the fault run of ``signoff run``.
   * - R8
     - In a static PHI2 deck the summing nodes and the CMFB node have no DC
       path, and one probe on one output mixes the differential and
       common-mode loops. A 77 dB OTA with a CMFB loop gain of 300 then
       prints 61.6 dB.
     - High
     - Charge-held nodes are set through bench-only 1 GH inductors from
       steady-state sources, and an antiphase differential probe pair drives
       the differential loop alone. Beta is measured in the same run (Alrune
       Architecture, section 8).
     - Covered on the schematic by the loopgain testbench
       (benches/loopgain.sp, benches/loopgain.py). It sets the summing nodes
       and CMC through 1 GH inductors from their steady state, breaks the
       differential loop with a probe pair in antiphase and the common-mode
       loop with a pair in phase, runs each probe as a voltage and a current
       injection, and measures beta in the same run. The second simulation,
       tests/test_loop_reference.py, holds the probe's OTA gain at tt within
       0.5 dB of the ota_openloop testbench, which drives the same netlist
       with feedback at DC only. The two agreed within 0.002 dB on c706380.
   * - R9
     - A slow threshold ramp that resolves 1 mV needs about 400 conversions
       per sample, or 16,000 cycles over 40 samples at 0.8 s or more per
       cycle, far beyond the CI limit.
     - High
     - Thresholds are found by successive approximation in about 10
       conversions, the residue levels share one transient and the THD record
       has 64 points. Each testbench has a minutes limit, and the simulation
       budget is about 2,000 cycles (Alrune Architecture, sections 8 and 11).
     - Open, and at risk. CI timed on 2 cores (taskset) and the seconds per
       cycle printed by each testbench will cover it. The sizing study
       (section 12) timed small transients of the kit's HV devices and
       estimates the 2,000-cycle budget at more than ten times the 60-minute
       limit when the extracted stage holds one device per finger (about 680
       devices), and at about the limit (69 minutes in the run on ba02782)
       even with parallel fingers merged into about 60 devices. The stage
       testbenches must therefore run on merged devices and fewer cycles
       than the plan's 2,000.
   * - R10
     - A plain 40 um NMOS measures 881 ohm at 2.15 V at ss_hot. The C1 and C2
       bottom plates must go to different nodes in PHI2, and one shared
       switch cannot serve them.
     - Medium
     - Each capacitor (C1P, C2P, C1N, C2N) has a bootstrapped switch of its
       own, and each comparator replica has a scaled one (Alrune
       Architecture, section 7.5).
     - Open until the switch cell and the sampling testbench exist. The
       sizing study (section 11) sizes one bootstrapped switch per capacitor
       at 35.9/0.45 um for 50 ohm at 2.15 V at ss_hot, with a 0.81 pF boost
       capacitor, and LVS of the stage and the sampling testbench will cover
       it. The MOS rows that the switches will be drawn from exist, and
       LVS of ``signoff run`` matches their devices by total W and L in the
       cells ``hv_pair_nmos``, ``hv_pair_pmos``, ``hv_mirror_nmos`` and
       ``hv_mirror_pmos``.

3. Testbench Cases of the Second Review
=======================================

The second review found four cases in the testbench plan by reading it, and
none of them has been simulated. None of the testbenches they concern (psrr,
settling, residue) exists yet, so the fix column states the rule that each
testbench must follow when it is built. The cases are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Key
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - S1
     - The psrr testbench has no mismatch, so a VDDA tone moves VOUTP and
       VOUTN equally and the row passes whatever the real rejection is. With
       the PMOS source gates decoupled to VSSA, a 1 % mismatch between the
       550 uA sources (gm about 5 mS) leaves 50 uA differential per volt of
       ripple, which is 19 mV at the OTA input over 2.6 mS and about 45 mV
       at the output over beta 0.43, for a PSRR of 33 dB referred to the gain
       of 2.
     - High
     - The psrr testbench runs with fixed 3-sigma mismatch in the OTA input
       pair, sources, sinks and capacitors, in both signs, and reports the
       lowest PSRR.
     - Not built yet (psrr testbench). The bias rule is built: in
       ``ota_amp`` the PMOS lines VBP1 and VBP2 are made from VDDA and
       decoupled to VDDA by 2 pF, and every NMOS line is made from VSSA and
       decoupled to VSSA (doc/ota.rst, section 4). The sizing study (section
       8) estimates the lowest PSRR over every sign of the 3-sigma terms at
       71.7 dB at ss_hot, set by the tail's answer to the common current
       split by the mismatched input pair. The same source term with the
       gates decoupled to VSSA gives 56.6 dB.
   * - S2
     - No testbench measures the output common mode or the stability of the
       CMFB loop, and mismatch runs only at tt. An underdamped CMFB loop at
       ff_cold can ring both outputs together by 200 mV or end PHI2 away from
       1.65 V while every differential figure passes.
     - Medium
     - The settling testbench applies a common-mode disturbance at all
       corners and fails when the output common mode rings, or ends PHI2
       outside a band around 1.65 V that the testbench states.
     - Loop part covered on the schematic, settling part not built yet. The
       loopgain testbench breaks the common-mode loop between ``ota_amp`` and
       ``ota_cmfb`` with a probe pair in phase and gives 72.0 to 73.3 dB of
       loop gain, 31.0 to 40.2 MHz and 82.4 to 82.8 degrees of phase margin
       at the three corners (doc/ota.rst, section 6). The settling testbench
       with a common-mode disturbance and band is still to come.
   * - S3
     - The settling load is reset in PHI1, whereas a real next stage arrives
       charged for the previous residue. For a step from a -1 V to a +1 V
       residue the next stage's P-side bottom plates sit at 1.15 V when they
       join VOUTP, and the extra 0.5 pC per side takes 2.3 ns at 220 uA, which
       raises the ss_hot budget to 21.7 ns against the 20 ns limit while the
       testbench reads 19.4 ns.
     - High
     - The settling testbench connects the 1 pF next-stage load only in PHI2,
       precharged to the opposite full-scale residue, and the slewing budget
       includes the extra charge per side.
     - Not built yet (settling testbench). The sizing study (section 6)
       budgets the precharged next stage, 1.3 pF per side with its replicas
       and wells, at 2.75 ns at ss_hot within the 20.43 ns total. With the
       input pair width divided by 4 the budget reaches 21.85 ns at ss_hot,
       18.31 ns at tt and 14.99 ns at ff_cold.
   * - S4
     - The residue testbench turns three region slopes into one gain by no
       stated rule. A centre slope of 1.9995 with outer slopes of 1.9975
       averages to 1.9982 and passes the 1.998 limit, while every input beyond
       the thresholds sees a gain 0.125 % low.
     - High
     - ``residue.gain`` is the region slope furthest from 2, the input levels
       reach both ends of each region, and all three slopes are printed.
     - Not built yet (residue testbench). The sizing study picks the region
       slope furthest from 2 with the same rule (``stage1.furthest_from_two``,
       tested with unequal slopes in both orders in tests/test_stage1.py).

4. Faults of the Third Review
=============================

A third review of the block description, the resized OTA and the testbench
rules showed two faults (D1 and D2). They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Key
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - D1
     - Ring taps are wires, so a ring whose Metal1 tie to VDDA is left out
       belongs to no device terminal, drops out of both netlists and passes
       LVS, and a ring check that asks only for closed layers passes it too.
       A floating Metal5 strip between a 100 um summing wire and a Metal4
       bottom-plate wire couples them in series by about 7 fF (+0.35 % gain
       on that side) while the direct coupling reads near zero.
     - Medium
     - The ring check traces each ring's Metal1 to the pin of its supply with
       klayout.db connectivity, every shield and grounded strip is traced to
       VSSA, and floating metal fails the coupling check (Alrune
       Architecture, sections 6, 9 and 10).
     - Ring part covered by ``make check-rings`` and tests/test_rings.py:
       a ring whose tie is cut and a ring tied to the wrong supply both fail.
       The planted fault ``ring_tie_cut`` leaves out the tie of the n-well
       ring to VDDA and is caught by the ring check in the fault run of
       ``signoff run``. The shield part is covered by ``make
       check-floating``, a check of its own rather than part of the coupling
       check. It traces every piece of metal of ``cap_array``, ``cap_pair``
       and ``ota`` to a device terminal or to the VSSA label and fails on
       anything else. tests/test_floating.py cuts the ties of a TopMetal1
       shield and of a Metal5 strip of ``cap_array`` and of the middle VSSA
       shield spine of ``ota``, and each is reported floating. The planted
       fault ``shield_tie_cut`` leaves the far shields of the array without
       their TopVia1 and is caught in the fault run. A shield cut from VSSA
       but joined to a signal net still passes, because the check traces
       nets and not pieces. That case stands as a listed expected failure.
   * - D2
     - MIM.c makes every unit's top-plate lead cross its own bottom plate,
       about 0.18 fF a unit and 0.72 fF a capacitor, so a flat 0.1 fF limit on
       every summing-node coupling cannot be met by a correct array. The
       summing route to the OTA, its via stacks and the summing-to-VOUT
       coupling (extra C2 in PHI2) are never measured.
     - Medium
     - The ratio per side (C1 with every summing-to-C1 parasitic against C2
       with every summing-to-C2 and summing-to-VOUT parasitic) is held within
       0.01 % of the drawn ratio on the array and on the extracted MDAC, and
       the 0.1 fF limit applies to every other summing-node coupling (Alrune
       Architecture, section 6).
     - Open. The array part is covered by ``make check-coupling``, which
       subtracts each unit's own lead share and prints the ratio per side
       (1.000000 and 1.000002, doc/cap_array.rst). The measurement on the
       whole MDAC waits for the stage layout and stands in the open items as
       ``alrune:check:mdac_coupling``.

5. Measurements Against the Plan
================================

The plan was held against simulations of the built parts after the sizing
study, and the layout checks against a random draw of variants of the four
MOS cells (seed 20261220, on commit eca4435). The findings that this project
has acted on so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Key
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - E2
     - The sizing study's half circuit gave 81.07 dB at ss_hot and a 0.5 V
       swing per side. The full differential OTA at the same sizes, with a
       real tail and the common-mode loop closed, gave 80.93 dB, under the
       81 dB that the residue-gain budget needs. The study's replica bias ran
       the sources and sinks about 1 % below their currents.
     - Medium
     - The OTA is resized on the full circuit until every corner holds 81 dB
       (Alrune Architecture, section 7.2).
     - Covered on the schematic. ``make ota-search`` runs the full OTA of
       cells/ota.toml, with its bias generator, tail and CMFB, through the
       loopgain and ota_op testbenches at ss_hot over 486 points of the input
       gm/Id and the source and cascode sizes. Three sizings were tried on
       the way, the first two in runs that are not committed: the study's
       sizes with the bias generator (81.26 dB at ss_hot), longer cascodes
       without input cascodes from a first full-OTA search (84.51 dB, but
       73.8 dB of loop gain), and the chosen one with input cascodes (91.37
       dB, from the committed search). The loopgain
       testbench holds the chosen sizes at every corner (doc/ota.rst, section
       6), and tests/test_fullota.py holds the drawn sizes equal to the
       study's.

   * - E3
     - The ring check passed an n-well ring with a 1 um slot in nBuLay under
       the west NWell band of hv_pair_nmos, and one with nBuLay drawn to the
       NWell hole only in hv_mirror_nmos, because it asked only that nBuLay
       cover the hole. The isolated p-well then meets the substrate under the
       well wall, and the kit's DRC deck has no rule for the second layout.
     - Medium
     - An n-well ring passes only when NWell AND nBuLay is at least nmosi.d
       (0.62 um, SG13G2 Layout Rules, section on the isolated nmos) wide
       next to the hole all round (Alrune Architecture, section 9).
     - Covered by tests/test_rings.py. tests/cases/rings/nbulay_cases.py
       cuts both layouts into cells built by the compiler, and both fail, as
       does nBuLay reaching 5 nm less than nmosi.d under the band. nBuLay at
       exactly nmosi.d passes. The compiled cells have 1.50 um of NWell over
       nBuLay and pass ``make check-rings`` on 0709c81.
   * - E4
     - Rows that read the same mirrored, or whose second row is the first
       reversed, compiled off centroid, because the MOS builder chose strip
       sharing from left to right. D A B C C B A A B C C B A D in
       hv_mirror_nmos gave the islands [A B][C C B][A A B][C C B][A] and
       matched centroids 255 nm apart. The centroid check caught it.
     - Medium
     - Finger orientation is chosen for the fewest island breaks, a row that
       reads the same both ways is planned on its left half and mirrored,
       with a two-net centre finger on its own island, and any other row is
       planned in the direction whose device names sort first (Alrune
       Architecture, section 9).
     - Covered by tests/test_centroid.py, which compiles six such patterns
       in hv_pair_nmos, hv_pair_pmos and hv_mirror_nmos, and all six pass at
       0 dbu. With the left-to-right planner the same six fail at 85 and 255
       dbu (run on the tests of 0709c81 with the planner of ae2d6b9).
       tests/test_mos.py holds a row and its reverse as mirror images. The
       committed cells kept their geometry, since an XOR of their GDS before
       and after the change is empty. hv_pair_nmos was then redrawn in
       6.25 um fingers for the model's width range.
   * - E5
     - A valid order of hv_pair_pmos, D B A A A B B B A D over D A B B B A A
       A B D, failed the centroid check although D1 and D2 coincide, because
       the dummies' well-net group sat 191 nm off.
     - Low
     - Dummies are never a matched group. A net that groups dummies and
       matched devices together is refused (Alrune Architecture, section 9).
     - Covered by tests/test_centroid.py. The order above passes, with the
       dummy group reported and not compared. Rows with the matched groups
       off still fail, and so does a dummy on a matched drain.

6. Closing a Row
================

A row moves from open to covered only when the test or run named in it exists
and passes in CI. A fix written into the plan does not close a row by itself.
