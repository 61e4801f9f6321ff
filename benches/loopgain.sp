OTA loop gain in the amplification phase, differential and common-mode probes
* ==============================================================================
* loopgain.sp  Differential and common-mode loop gain of the OTA
* ==============================================================================
* The differential loop is broken at the outputs of the whole ota by a probe
* pair in antiphase. The common-mode loop closes through the CMFB inside ota,
* so it is broken in a second copy made of ota_amp and ota_cmfb, with the
* probe pair in phase between the amplifier outputs and everything they
* drive. Each probe is a voltage source and a current source, and both are
* run in turn (Middlebrook's double injection), so the loading on either side
* of the break is exact. benches/loopgain.py reads the files written here.
* The whole OTA has a supply of its own (vdda), whose current at each
* operating point is printed as supply_ma. reference = 1 solves at
* reltol = 1e-5, the reference setting.

* Every swing is run twice: with CMC at its refresh steady state, and with
* the output common mode held at VCM + ocm, the largest end-of-PHI2
* common-mode error that the ota_cm_end row allows. Only the operating point
* moves between the two, because the holders are open in AC.

* The 1 F and 1 GH elements that hold the charge-held nodes make the AC
* matrix badly scaled. With the default pivot threshold the merged netlist
* at ff_cold gave a loop gain that crossed unity at 25 MHz and came back
* above it, so a larger threshold is set.
.options pivrel = 0.1

.param swing     = 0
.param ocm       = 0.02
.param dshift    = 0
.param cshift    = 0
.param reference = 0
.csparam reference = {reference}
.csparam ocm       = {ocm}

* ------------------------------------------------------------------------------
* Supplies and held phases
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vdda  vdda  0 {vdd}
vcm   vcm   0 1.65
vphi1 phi1  0 0
vphi2 phi2  0 {vdd}
ibd   vdd   ibd 20u
ibc   vdd   ibc 20u

* ------------------------------------------------------------------------------
* Differential loop: the whole OTA
* ------------------------------------------------------------------------------

xdut sp sn yp yn vcm ibd phi1 phi2 vdda 0 0 ota

* probes, x on the network side and y on the OTA side
vdp xp yp dc 0 ac 0
vdn xn yn dc 0 ac 0
idp 0  xp dc 0 ac 0
idn 0  xn dc 0 ac 0

* C1 and C2 of each summing node, next stage with its replicas and wells
xc1p sp  vcm cap_cmim w=25.82u l=25.82u
xc2p sp  xn  cap_cmim w=25.82u l=25.82u
xc1n sn  vcm cap_cmim w=25.82u l=25.82u
xc2n sn  xp  cap_cmim w=25.82u l=25.82u
xlp  vcm xp  cap_cmim w=29.44u l=29.44u
xln  vcm xn  cap_cmim w=29.44u l=29.44u

* charge-held nodes at their steady state: summing nodes hold the output
* difference at 2 swing, and CMC obeys the refresh, CMC - VBT = VOCM - VCM,
* less dshift (cshift in the copy) in the held cases. The refresh term is
* clamped at 0.3 V either way, far outside every solution sought, because
* without it the holder also admits a solution with both outputs near VDDA,
* on which the operating point landed after failed gmin stepping (+0.5 V at
* tt on commit 9ea6da1, a held case at ff_cold on 81bb93e).
bds  ds  0 v = {2 * swing} - (v(xp) - v(xn))
rds  ds  dsf 1g
cds  dsf 0   1
bdp  dhp 0 v = 1.65 + v(dsf)
bdn  dhn 0 v = 1.65 - v(dsf)
ldp  dhp sp 1g
ldn  dhn sn 1g
bdc  dc  0 v = v(xdut.vbt) + max(min((v(xp) + v(xn)) / 2 - 1.65 - {dshift}, 0.3), -0.3)
rdc  dc  dcf 1g
cdc  dcf 0   1
ldc  dcf xdut.cmc 1g

* ------------------------------------------------------------------------------
* Common-mode loop: amplifier and CMFB apart
* ------------------------------------------------------------------------------

xamp  csp csn cyp cyn cmc vbt ibc vdd 0 0 ota_amp
xcmfb cxp cxn cmc vbt vcm phi1 phi2 vdd 0 0 ota_cmfb

vcp cxp cyp dc 0 ac 0
vcn cxn cyn dc 0 ac 0
icp 0   cxp dc 0 ac 0
icn 0   cxn dc 0 ac 0

xk1p csp vcm cap_cmim w=25.82u l=25.82u
xk2p csp cxn cap_cmim w=25.82u l=25.82u
xk1n csn vcm cap_cmim w=25.82u l=25.82u
xk2n csn cxp cap_cmim w=25.82u l=25.82u
xkp  vcm cxp cap_cmim w=29.44u l=29.44u
xkn  vcm cxn cap_cmim w=29.44u l=29.44u

bcs  cs  0 v = {2 * swing} - (v(cxp) - v(cxn))
rcs  cs  csf 1g
ccs  csf 0   1
bcp  chp 0 v = 1.65 + v(csf)
bcn  chn 0 v = 1.65 - v(csf)
lcp  chp csp 1g
lcn  chn csn 1g
bcc  cc  0 v = v(vbt) + max(min((v(cxp) + v(cxn)) / 2 - 1.65 - {cshift}, 0.3), -0.3)
rcc  cc  ccf 1g
ccc  ccf 0   1
lcc  ccf cmc 1g

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each case is one operating point and two sweeps: voltage injection, then
* current injection. Cases 1 to 3 are the refresh-held swings and 4 to 6 the
* same swings at the held output common mode. TSTEP does not apply, every
* analysis here is .op or .ac.

* A held case first solves the refresh point of its swing and then shifts
* both CMC holders by ocm less the output common-mode error found there.
* A holder with a gain of 3 or more in place of the shift found no operating
* point at ff_cold, or one with both outputs near VDDA. Held cases solve at
* the reference reltol, because at the default the +0.5 V point at ss_hot
* also fell onto that solution.

.control
set wr_singlescale
set wr_vecnames
option numdgt = 9

let index = 0
foreach hold 0 1
  foreach level -0.5 0 0.5
    let index = index + 1
    alterparam swing = $level
    alterparam dshift = 0
    alterparam cshift = 0
    reset
    if reference + $hold > 0
      option reltol = 1e-5
    end
    op

    if $hold = 1
      let dshift = ocm - ((v(xp) + v(xn)) / 2 - 1.65)
      let cshift = ocm - ((v(cxp) + v(cxn)) / 2 - 1.65)
      alterparam dshift = $&dshift
      alterparam cshift = $&cshift
      reset
      option reltol = 1e-5
      op
    end

    let vod = v(xp) - v(xn)
    let voc = (v(xp) + v(xn)) / 2
    let cvod = v(cxp) - v(cxn)
    let cvoc = (v(cxp) + v(cxn)) / 2
    echo swing_$&index = $level
    echo held_$&index = $hold
    echo vod_$&index = $&vod
    echo voc_$&index = $&voc
    echo cm_vod_$&index = $&cvod
    echo cm_voc_$&index = $&cvoc
    let supply = -i(vdda) * 1000
    echo supply_ma_$&index = $&supply

    alter vdp ac = 1
    alter vdn ac = -1
    alter vcp ac = 1
    alter vcn ac = 1
    ac dec 20 100 10g
    let dm_vx = v(xp) - v(xn)
    let dm_vy = v(yp) - v(yn)
    let dm_vs = v(sp) - v(sn)
    let cm_vx = v(cxp) + v(cxn)
    let cm_vy = v(cyp) + v(cyn)
    set voltage = $curplot

    alter vdp ac = 0
    alter vdn ac = 0
    alter vcp ac = 0
    alter vcn ac = 0
    alter idp ac = 1
    alter idn ac = -1
    alter icp ac = 1
    alter icn ac = 1
    ac dec 20 100 10g
    let dm_iy = i(vdp) - i(vdn)
    let cm_iy = i(vcp) + i(vcn)
    let dm_ix = 2 - dm_iy
    let cm_ix = 2 - cm_iy

    let dm_vx_re = real({$voltage}.dm_vx)
    let dm_vx_im = imag({$voltage}.dm_vx)
    let dm_vy_re = real({$voltage}.dm_vy)
    let dm_vy_im = imag({$voltage}.dm_vy)
    let dm_vs_re = real({$voltage}.dm_vs)
    let dm_vs_im = imag({$voltage}.dm_vs)
    let cm_vx_re = real({$voltage}.cm_vx)
    let cm_vx_im = imag({$voltage}.cm_vx)
    let cm_vy_re = real({$voltage}.cm_vy)
    let cm_vy_im = imag({$voltage}.cm_vy)
    let dm_iy_re = real(dm_iy)
    let dm_iy_im = imag(dm_iy)
    let cm_iy_re = real(cm_iy)
    let cm_iy_im = imag(cm_iy)
    let dm_ix_re = real(dm_ix)
    let dm_ix_im = imag(dm_ix)
    let cm_ix_re = real(cm_ix)
    let cm_ix_im = imag(cm_ix)
    wrdata loop_{$&index}.txt dm_vx_re dm_vx_im dm_vy_re dm_vy_im dm_vs_re dm_vs_im dm_iy_re dm_iy_im dm_ix_re dm_ix_im cm_vx_re cm_vx_im cm_vy_re cm_vy_im cm_iy_re cm_iy_im cm_ix_re cm_ix_im

    alter idp ac = 0
    alter idn ac = 0
    alter icp ac = 0
    alter icn ac = 0
  end
end
.endc
.end
