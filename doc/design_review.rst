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
switches (Alrune Architecture, section 7). The MIM array, the HV MOS pairs and
mirrors with their rings, the layout checks, the sizing study and the OTA with
its layout exist. The switches, comparators and MDAC block follow at steps 6
to 10 of the plan (Alrune Architecture, section 12).

The keys are those of the Design Review of the Stage-1 MDAC Plan. R1 to R10
come from its section 1, S1 to S4 from section 3, D1 and D2 from section 4, E1
to E5 from section 5, F1 to F5 from section 6, G1 to G4 from section 7 and H1
to H5 from section 8. Sizing figures come from ``make sizing`` on 0c42a30
(doc/sizing.rst) and extracted OTA figures from ``signoff run
signoff/mdac.toml`` in ``.ci/run`` on abf6fd5 (doc/ota.rst, sections 8 and
10).
A row is covered only when the test or run that it names exists and passes in
CI, and a fix written into the plan does not close it.

2. Review Cases
===============

The cases are listed below in the order of the plan review, each with its
severity, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 27 33

   * - Key
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - A sampling-switch well tied to the input terminal is forward biased by
       0.91 V (about 165 uA) in PHI2 for a full-scale input near 10 MHz at
       ss_hot. A reference plate then moves by 3.3 mV against a 0.5 mV band.
     - High
     - The well is joined to the input in PHI1 and to VSSA in PHI2, break
       before make (Alrune Architecture, section 7.5).
     - Open until the sampling testbench of step 8, whose well_forward_bias
       row binds after extraction at step 9.
   * - R2
     - The settling sum came to 20.7 ns at ss_hot with tau nearer 2.25 ns.
       PMOS sources of 280 uA under a 360 uA tail let a full-scale step
       collapse a folding node for 5.7 ns or more.
     - High
     - Each PMOS source carries at least 1.25 times the tail, now 650 uA
       against 520 uA, and the settling budget is 18.2 ns (Alrune
       Architecture, sections 7.2 and 7.6).
     - Open until the settling testbench of step 8 and the settling row at
       step 9. The sizing study's single-pole budget is 20.36 ns at ss_hot
       (doc/sizing.rst, section 6), held as an expected failure in
       tests/test_study.py.
   * - R3
     - With both summing nodes at VCM in PHI1 the OTA runs open loop, so an
       offset of 0.34 mV times a gain of 7000 rails the outputs in most
       mismatch samples. PHI2 then opens with a 2.45 V slew of about 15 ns.
     - High
     - VOUTP is shorted to VOUTN in PHI1 by S7 and S8 of ``ota_cmfb`` while
       the CMFB holds the common mode (Alrune Architecture, section 7.2, and
       doc/ota.rst, section 6).
     - Open until the settling testbench with a 3-sigma input offset at step
       8 and the residue_gain_mc row with Monte Carlo in CI at step 9.
   * - R4
     - The MDAC samples with a time constant near 200 ps that includes its
       top-plate switch, while a comparator tracking through a floating
       capacitor reaches 20 to 100 ps. The mismatch of 80 to 90 % is far
       over the 10 % row.
     - High
     - The comparator input network is a replica of the MDAC network scaled
       by one factor, frozen at the same PHI1E edge and compared at the
       start of PHI2 (Alrune Architecture, section 7.4).
     - Open until the comparators of step 7 and the rc_match row of the
       sampling testbench at steps 8 and 9. The sizing study estimates
       150.5 ps against 152.0 ps at ss_hot with k = 1/8 (doc/sizing.rst,
       section 11).
   * - R5
     - The residue_gain_mc row takes the sigma of 40 samples, whose 95th
       percentile is 1.18 times the true sigma, while the old allocation
       spent the whole 0.1 %. Finite gain alone (76.6 dB with 0.27 pF of
       Cin) took 0.033 %.
     - High
     - Mismatch is budgeted at 0.069 %, and the OTA must reach 81 dB at a
       0.5 V swing per side at every corner, with the gain-boosted OTA held
       in reserve (Alrune Architecture, section 7.1).
     - The ota_dc_gain row of ``signoff run`` covers the gain, 91.37 dB at
       ss_hot after extraction (doc/ota.rst, section 8), and ``make cap-mismatch`` with
       tests/test_cap_mismatch.py gives 0.049 % for the capacitor term
       (doc/cap_array.rst, section 4). The residue rows are open until the
       residue testbench of step 8 and Monte Carlo at step 9.
   * - R6
     - A TopMetal1 summing wire crossing a Metal5 bottom-plate wire adds 0.2
       to 0.36 fF (0.011 to 0.018 % of gain) per crossing, and shields on
       the same layer do not screen it.
     - Medium
     - Bottom plates leave on Metal4 under grounded Metal5, summing wires run
       only over grounded Metal5, and other summing-node couplings stay
       under 0.1 fF (Alrune Architecture, section 6).
     - ``make check-coupling`` with tests/test_coupling.py prints every
       summing-node coupling of the extracted ``cap_array``. The fault
       row_shields_removed reads 0.58 fF and fails in the fault run of
       ``signoff run`` (34aeeeb).
   * - R7
     - A ring check on merged Activ, pSD and Metal1 passes a ring whose
       diffusion and contacts are cut on one side under intact metal, and so
       do DRC and LVS. A wrong layer number finds nothing and passes.
     - Medium
     - Each ring layer is tested alone with contacts on every side, and the
       expected rings and groups with their counts come from the placement
       description (Alrune Architecture, section 9).
     - ``make check-rings`` with tests/test_rings.py and ``make
       check-centroid`` with tests/test_centroid.py fail the cut ring, the
       bridged NWell gap and the wrong layer. The fault ring_segment_removed
       is caught by the ring check in the fault run of ``signoff run``.
   * - R8
     - In a static PHI2 deck the summing nodes and CMC have no DC path, and
       one probe on one output mixes the two loops. A 77 dB OTA with a CMFB
       loop gain of 300 then prints 61.6 dB.
     - High
     - Charge-held nodes are set through bench-only 1 GH inductors, an
       antiphase probe pair drives the differential loop alone, and beta is
       measured in the same run (Alrune Architecture, section 8).
     - Covered by the loopgain testbench (benches/loopgain.sp). Its gain is
       held within 0.5 dB of the ota_openloop testbench at tt by
       tests/test_loop_reference.py, and the two agreed within 0.002 dB on
       c706380.
   * - R9
     - A slow threshold ramp resolving 1 mV needs about 400 conversions a
       sample, 16,000 cycles over 40 samples at 0.8 s or more each, far
       beyond the 60-minute CI limit.
     - High
     - Thresholds are found by successive approximation in about 10
       conversions, and the budget is counted in cycles, about 760 on the
       merged netlist (Alrune Architecture, sections 8 and 11).
     - Open until the stage testbenches of steps 8 and 9 run in CI on 2
       cores, each printing its seconds per cycle. The estimate of
       doc/sizing.rst, section 12, used the forced 20 ps step of E1.
   * - R10
     - A plain 40 um NMOS measures 881 ohm at 2.15 V at ss_hot, and the C1
       and C2 bottom plates go to different nodes in PHI2, so one shared
       switch cannot serve them.
     - Medium
     - Each capacitor (C1P, C2P, C1N, C2N) has a bootstrapped switch of its
       own (Alrune Architecture, section 7.5).
     - Open until the switch cell of step 6, the sampling testbench of step
       8 and LVS of the stage at step 9. The sizing study sizes each switch
       at 35.9/0.45 um with a 0.81 pF boost capacitor (doc/sizing.rst,
       section 11).
   * - S1
     - Without mismatch a VDDA tone moves both outputs equally, so the psrr
       row passes whatever the real rejection is. With PMOS source gates
       decoupled to VSSA, a 1 % source mismatch leaves a PSRR near 33 dB.
     - High
     - The psrr testbench runs with fixed 3-sigma mismatch in both signs and
       reports the lowest figure, and every PMOS bias line is decoupled to
       VDDA (Alrune Architecture, sections 7.2 and 8).
     - Open until the psrr testbench of step 8. The bias rule is drawn in
       ``ota_amp`` (doc/ota.rst, section 5), and the sizing study estimates
       71.7 dB at ss_hot (doc/sizing.rst, section 8).
   * - S2
     - No testbench looked at the output common mode or the CMFB loop. An
       underdamped CMFB at ff_cold can ring both outputs by 200 mV or end
       PHI2 away from 1.65 V while every differential figure passes.
     - Medium
     - The OTA testbench measures the common-mode loop, which needs 60
       degrees of phase margin, and the settling testbench fails when the
       output common mode rings or leaves a stated band (Alrune
       Architecture, sections 7.3 and 8).
     - The loopgain testbench prints the common-mode loop figures, 25.3 to
       32.8 MHz and 83.5 to 83.8 degrees after extraction on abf6fd5, and its
       loop gain at 100 Hz (51 to 53 dB extracted, 72 to 73 dB on the
       schematic) decides nothing. The extracted figure reads low because of
       the probe (doc/ota.rst, section 8). The band of the settling
       testbench is open until step 8.
   * - S3
     - A load reset in PHI1 misses the charge of a real next stage, which
       joins VOUTP 0.5 V below the common mode after a -1 V residue. The
       extra 0.5 pC per side raised the ss_hot budget to 21.7 ns.
     - High
     - The settling testbench joins the next-stage load only in PHI2,
       precharged to the opposite full-scale residue, and the OTA is resized
       for the charge (Alrune Architecture, sections 7.2 and 7.6).
     - Open until the settling testbench of step 8. The sizing study budgets
       the precharged load at 2.75 ns of the 20.36 ns at ss_hot
       (doc/sizing.rst, section 6).
   * - S4
     - Averaging a centre slope of 1.9995 with outer slopes of 1.9975 gives
       1.9982, which passes, while every input beyond the thresholds sees a
       gain 0.125 % low.
     - High
     - ``residue.gain`` is the region slope furthest from 2, the input levels
       reach both ends of each region, and all three slopes are printed
       (Alrune Architecture, section 8).
     - Open until the residue testbench of step 8. The sizing study's slope
       picker ``stage1.furthest_from_two`` is tested with unequal slopes in
       both orders in tests/test_stage1.py.
   * - D1
     - A ring without its Metal1 tie belongs to no device terminal and passes
       LVS and a closure-only ring check. A floating Metal5 strip between a
       100 um summing wire and a bottom-plate wire couples them by about 7 fF
       (+0.35 % gain).
     - Medium
     - Each ring's Metal1 is traced to the port label of its supply with
       klayout.db connectivity, and every shield and grounded strip to VSSA
       (Alrune Architecture, sections 6, 9 and 10).
     - ``make check-rings`` with tests/test_rings.py and the fault
       ring_tie_cut cover the rings, and ``make check-floating`` with
       tests/test_floating.py and the fault shield_tie_cut the shields. A
       shield cut from VSSA but joined to a signal net still passes, as a
       listed expected failure.
   * - D2
     - Each unit's top-plate lead crosses its own bottom plate (MIM.c, about
       0.18 fF a unit), so a flat 0.1 fF limit fails a correct array. The
       summing route to the OTA and the summing-to-VOUT coupling were never
       measured.
     - Medium
     - The ratio per side, with summing-to-VOUT counted as C2, is held within
       0.01 % on the array and on the extracted MDAC, and 0.1 fF applies to
       every other summing-node coupling (Alrune Architecture, section 6).
     - The array is covered by ``make check-coupling``, which prints ratios
       of 1.000000 and 1.000002 (doc/cap_array.rst, section 3). The whole
       MDAC is open until the coupling check on the stage at step 9.
   * - E1
     - The sizing study timed its decks with a forced 20 ps step, which costs
       8.2 times as much, and found that 2,000 cycles cannot fit 60 minutes. Without
       it a synthetic stage took 4.2 s a cycle per finger and 0.27 s merged.
     - High
     - Transient testbenches run at reltol = 1e-4 without a forced step,
       each compared once with its reference run, and MOS cells are signed
       off with parallel fingers merged into m, since ng moved settling by
       0.25 ns (Alrune Architecture, sections 8 and 11).
     - Partly covered by tests/test_merged.py (the merged netlist of
       alrune/compiler/merged.py) and tests/test_merged_equality.py (merged
       against per-finger). The reference comparison of each testbench comes
       with it at steps 6 to 8.
   * - E2
     - The full OTA with a real tail and the common-mode loop closed gave
       80.93 dB at ss_hot, where the study's half circuit gave 81.07 dB,
       under the 81 dB that the budget needs.
     - Medium
     - The OTA is resized on the full circuit until every corner holds 81 dB
       (Alrune Architecture, section 7.2).
     - ``make ota-search`` chose the sizes on the full OTA (doc/sizing.rst,
       section 4), and tests/test_fullota.py holds the drawn sizes to them.
       The loopgain testbench reads 91.37 dB or more at every corner after
       extraction (doc/ota.rst, section 8).
   * - E3
     - The ring check passed an n-well ring with a 1 um slot in nBuLay under
       the NWell band, and one with nBuLay drawn to the hole only. The
       isolated p-well then meets the substrate, and the kit's DRC deck
       misses the second.
     - Medium
     - NWell AND nBuLay must be at least nmosi.d (0.62 um) wide next to the
       hole all round (Alrune Architecture, section 9).
     - tests/test_rings.py cuts both layouts into compiled cells
       (tests/cases/rings/nbulay_cases.py), and both fail, as does nBuLay one
       grid step short of nmosi.d. The built cells carry 1.50 um of NWell
       over nBuLay (doc/hv_devices.rst, section 6).
   * - E4
     - Patterns symmetric letter by letter compiled off centroid because
       strip sharing was chosen from left to right, for example
       D A B C C B A A B C C B A D in hv_mirror_nmos at 255 nm.
     - Medium
     - Finger orientation and strip sharing keep the pattern's mirror or
       half-turn symmetry (Alrune Architecture, section 9).
     - tests/test_centroid.py compiles the six patterns in three cells, and
       each passes at 0 dbu. tests/test_mos.py holds a row and its reverse
       as mirror images.
   * - E5
     - A valid order of hv_pair_pmos with D1 and D2 coincident failed the
       centroid check because the dummies' well-net group sat 191 nm off.
     - Low
     - Dummies are never a matched group, and a net that groups dummies with
       matched devices is refused (Alrune Architecture, section 9).
     - tests/test_centroid.py passes that order with the dummy group
       reported and not compared, and fails matched groups off centroid and
       a dummy on a matched drain.
   * - F1
     - At reltol = 1e-4 settling read 0.13 to 0.19 ns short, outside the
       0.1 ns allowed. A 0.005 % final-value tolerance moves the last band
       exit by 0.15 ns and a region slope by 0.02 %.
     - High
     - The settling and sampling testbenches run at the reference setting
       (reltol = 1e-5, 5 ps step), and every other transient figure is
       compared with its reference run in its own unit (Alrune
       Architecture, section 8).
     - tests/test_clocked_reference.py holds the ota_clocked common mode at
       the end of PHI2 against the same deck at the reference setting. The
       comparisons of the switch, threshold and stage testbenches come with
       them at steps 6 to 8.
   * - F2
     - The settling load leaves out the next stage's replica networks and
       switch wells, 0.2 to 0.4 pF more on VOUT. At 2.7 pF the plan's own
       budget comes to 20.6 ns, over the settling row.
     - Medium
     - The testbenches load VOUT with a precharged half-scale copy of the
       stage's own input network (Alrune Architecture, section 7.2).
     - Open until the settling, residue and noise testbenches of step 8.
       Until the switch and comparator cells exist, each side is loaded with
       a bare 1.3 pF (doc/ota.rst, section 13).
   * - F3
     - Clock buffers, comparator latches and decision logic with a VSSA body
       tap in the open substrate short VSSA to VSUB, because Magic extracts
       the open substrate as one net.
     - Medium
     - Every NMOS outside an nBuLay hole takes its body from VSUB (Alrune
       Architecture, section 6).
     - Open until LVS with pins of the comparator at step 7 and of the stage
       at step 9.
   * - F4
     - The replica's 5/8 and 3/8 parts go to VREFP and VREFN in PHI2, so one
       shared switch would tie the references together. The preamplifier's
       input adds R_top x Cp, about 14 ps of 150 ps.
     - Medium
     - Each replica part has its own scaled bootstrapped switch, eight in
       all, and k and the preamplifier input are sized to keep R_top x Cp
       under 3 % (Alrune Architecture, sections 7.4 and 7.5).
     - Open until LVS of the comparator at step 7 and the rc_match row at
       steps 8 and 9. The sizing study still has one switch per replica and
       leaves out Cp (doc/sizing.rst, section 11).
   * - F5
     - The order of work named neither row_shields_removed nor ring_tie_cut
       and brought the merged netlist only with the stage, after the OTA was
       signed off.
     - Low
     - Steps 1 and 2 name the faults, and the merged netlist comes with the
       clocked OTA testbench in the repair of step 5 (Alrune Architecture,
       sections 11 and 12).
     - Both faults are entries of signoff/mdac.toml and fail their checks in
       the fault run of ``signoff run``. The merged netlist is covered by
       tests/test_merged.py.
   * - G1
     - In clocked operation the output common mode ended PHI2 17 to 40 mV
       above VCM on the schematic and 57 to 108 mV above it extracted, and
       moved by 15 to 23 mV with the residue.
     - High
     - The common mode must end PHI2 within 20 mV of VCM and move by at most
       5 mV between residues, and the OTA is repaired to meet it (Alrune
       Architecture, sections 7.3 and 8).
     - The own rows ota_cm_end and ota_cm_spread of the ota_clocked
       testbench hold at every corner after extraction, 1.0 to 13.9 mV above
       VCM and at most 0.33 mV apart over the residues (doc/ota.rst, sections
       10 and 11). The repair kept clocks off the CMFB nodes, made
       the two halves' wiring alike, took the refresh capacitors to 100 fF
       and opened the output-side switches after S1. A layout that passed the
       symmetry check but had IBIAS beside VOUTP only (14.0 fF against
       0.3 fF) still moved the common mode by 4.6 to 5.1 mV with the residue
       in one-off runs of an uncommitted layout, so the check alone does not
       hold the spread.
   * - G2
     - PHI1 couples 3.21 fF to VOUTP and 0.60 fF to VOUTN, so a 50 mV input
       common-mode step moved the extracted differential output by 270 uV
       (0.5 uV on the schematic). drc, lvs and pex all pass such a layout.
     - Medium
     - A symmetry check on the extracted netlist holds the couplings of
       every swinging net to the two nets of a pair within 10 % or 0.1 fF
       (Alrune Architecture, section 9).
     - ``make check-symmetry`` (``alrune/checks/symmetry.py``) passes on the
       merged netlist of ``ota`` in CI (tests/test_symmetry.py, with cases
       past and inside each tolerance in both orders, crosswise pairs, an
       ABBA row with end dummies, and missing or garbled inputs). A 50 mV
       input common-mode step now moves the differential output by 1.6 to 1.8 uV.
       The check runs on the stage at step 9.
   * - G3
     - A Metal4 route of VBT across the CMC trunks of ``ota_cmfb`` and a
       Metal5 route of VSSA across the output spines were built without
       error, because only route ends are checked.
     - Medium
     - The assembler refuses a route that touches or crosses another net's
       shape on its own layer or through a via landing (Alrune
       Architecture, section 9).
     - The assembler refuses such a route with both nets and the point
       (tests/test_assembler.py: the VBT route across the CMC trunk and the
       VSSA route across the output spines refused, the same routes on
       another layer and a route over its own net built).
   * - G4
     - The extracted OTA settled in 11.2 ns at ss_hot against 14.3 ns of the
       budget, and with a quarter-width input pair the schematic settled in
       11.9 ns. A stage with this margin may pass with ota_input_shrunk
       planted.
     - Low
     - None to the design. The fault stands as a listed miss with its figure
       if the stage's settling testbench passes with it (Alrune
       Architecture, section 7.6).
     - Open until the settling row and the fault run of step 9. The repaired
       OTA settles in 13.0 ns at ss_hot after extraction (doc/ota.rst,
       section 10), a little slower than before because of its shields.
   * - H1
     - The refresh closes 20 % of the error a cycle and the testbench starts
       below VCM, so a layout 30 mV above VCM reads 19.0 mV after 6 cycles
       and passes.
     - High
     - Each residue is held until the common mode changes by less than
       0.1 mV in one cycle within a fixed count, and the testbench fails
       otherwise (Alrune Architecture, section 8).
     - tests/test_clocked.py runs the post script of the ota_clocked
       testbench on synthetic records, and an unconverged record, among
       them a climb to 30 mV at 20 % a cycle, fails.
   * - H2
     - On the per-finger netlist the clocked testbench takes about 52 cycles
       per corner at 8 s a cycle, 21 CPU minutes, and its reference run
       several times more.
     - High
     - The merged netlist and its equality test come with the clocked OTA
       testbench, and its cycles are counted in the budget (Alrune
       Architecture, section 11).
     - tests/test_merged_equality.py holds loopgain and a two-cycle
       ota_clocked record at tt on both netlists within 0.01 dB, 0.5 mV and
       0.05 ns at the reference setting. The cycles of a CI run are counted
       in doc/ota.rst, section 12.
   * - H3
     - The settling preview is 22 % faster than the budget for the same
       terms, so a quarter-width pair estimated at 23.1 ns by the budget
       comes near 19 ns. A schematic run gave 11.9 ns at ss_hot.
     - High
     - None to the design, which is not slowed. The fault stands as a listed
       miss if the stage passes with it (Alrune Architecture, section 7.6).
     - Open until the fault run of step 9.
   * - H4
     - The common mode follows the total clock charge on CMC, about 80 mV
       per fF. Matching PHI2 to RP1 by adding 1.52 fF would pass a symmetry
       check and raise that total by 79 %.
     - Medium
     - Clock couplings are removed or shielded and never matched by adding
       more, and the symmetry check guards the differential output only
       (Alrune Architecture, sections 7.3 and 9).
     - The repair removed the clock couplings from the CMFB nodes instead of
       matching them: the clocks and their complements now couple 1.47 fF to
       RP1, RN1, RP2, RN2 and CMC in all, against 5.67 fF on 478cbb5, and
       each to both halves alike. The own rows hold the common mode, and ``make
       check-symmetry`` the differential output.
   * - H5
     - The 20 mV limit was not derived, and the 81 dB and the 0.18 V of
       headroom were measured with the common mode below VCM, while in
       clocked operation it sits above.
     - Medium
     - The limit is derived from the output headroom at ss_hot, and the
       loopgain testbench also runs with the output common mode 20 mV above
       VCM (Alrune Architecture, section 7.3).
     - The loopgain testbench runs each swing also with the output common
       mode held at VCM + 20 mV, and ota_gain_db is the lowest of the six
       cases. The held cases read more gain than the refresh cases at every
       corner, so the refresh cases 7 to 12 mV below VCM are the weaker side
       (doc/ota.rst, section 8).
