OTA operating point in the amplification phase at three output swings
* ==============================================================================
* ota_op.sp  Saturation margins and supply current of the OTA
* ==============================================================================
* The OTA sits in the network of loopgain.sp with PHI2 held. Every device of
* ota_amp is meant to be saturated, so each prints its Vds and Vdsat at every
* swing, and benches/ota_op.py picks the smallest margin. The CMFB switches
* work in triode and are left out. Each device is probed inside its grid cell
* instance of ota_amp. MSP, MSN, MKP and MKN are probed in their first rows
* (SRC1, SK1) alone, because every other row has its terminals on the same nets.

.param swing = 0

vdd   vdd  0 {vdd}
vcm   vcm  0 1.65
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vib   vib  0 {vdd}
ib    vib  ib 20u

xdut sp sn xp xn vcm ib phi1 phi2 vdd 0 0 ota

xc1p sp  vcm cap_cmim w=25.82u l=25.82u
xc2p sp  xn  cap_cmim w=25.82u l=25.82u
xc1n sn  vcm cap_cmim w=25.82u l=25.82u
xc2n sn  xp  cap_cmim w=25.82u l=25.82u
xlp  vcm xp  cap_cmim w=29.44u l=29.44u
xln  vcm xn  cap_cmim w=29.44u l=29.44u

* charge-held nodes at their steady state, as in loopgain.sp
bds  ds  0 v = {2 * swing} - (v(xp) - v(xn))
bdp  dhp 0 v = 1.65 + v(ds)
bdn  dhn 0 v = 1.65 - v(ds)
ldp  dhp sp 1g
ldn  dhn sn 1g
bdc  dc  0 v = v(xdut.vbt) + (v(xp) + v(xn)) / 2 - 1.65
ldc  dc  xdut.cmc 1g

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Only operating points are solved, so TSTEP does not apply.

.control
let index = 0
foreach level -0.5 0 0.5
  let index = index + 1
  alterparam swing = $level
  reset
  op
  let vod = v(xp) - v(xn)
  let supply = -i(vdd) * 1000
  echo swing_$&index = $level
  echo vod_$&index = $&vod
  echo supply_ma_$&index = $&supply
  foreach line xamp.vbp1 xamp.vbp2 xamp.vbn2 xamp.vbq vbt cmc
    let level = v(xdut.{$line})
    echo line $&index $line $&level
  end
  let level = v(ib)
  echo line $&index ibias $&level

  * device margins, by grid cell
  foreach device xmip xmin
    let vds = abs(@n.xdut.xamp.xin.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xin.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmqp xmqn
    let vds = abs(@n.xdut.xamp.xqc.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xqc.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmt xmb9
    let vds = abs(@n.xdut.xamp.xtl.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xtl.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmnp xmnn
    let vds = abs(@n.xdut.xamp.xnc.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xnc.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmkp xmkn
    let vds = abs(@n.xdut.xamp.xsk1.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xsk1.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmb1 xmb2 xmb4
    let vds = abs(@n.xdut.xamp.xnb.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xnb.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmb7
    let vds = abs(@n.xdut.xamp.xb7.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xb7.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmb10
    let vds = abs(@n.xdut.xamp.xb10.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.xdut.xamp.xb10.{$device}.nsg13_hv_nmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmsp xmsn
    let vds = abs(@n.xdut.xamp.xsrc1.{$device}.nsg13_hv_pmos[vds])
    let vdsat = abs(@n.xdut.xamp.xsrc1.{$device}.nsg13_hv_pmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmcp xmcn
    let vds = abs(@n.xdut.xamp.xpc.{$device}.nsg13_hv_pmos[vds])
    let vdsat = abs(@n.xdut.xamp.xpc.{$device}.nsg13_hv_pmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmb3 xmb6 xmb8
    let vds = abs(@n.xdut.xamp.xpb.{$device}.nsg13_hv_pmos[vds])
    let vdsat = abs(@n.xdut.xamp.xpb.{$device}.nsg13_hv_pmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
  foreach device xmb5
    let vds = abs(@n.xdut.xamp.xb5.{$device}.nsg13_hv_pmos[vds])
    let vdsat = abs(@n.xdut.xamp.xb5.{$device}.nsg13_hv_pmos[vdss])
    echo op $&index $device vds $&vds vdsat $&vdsat
  end
end
.endc
.end
