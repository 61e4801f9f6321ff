OTA open-loop gain under ideal DC feedback, reference for loopgain.sp
* ==============================================================================
* ota_openloop.sp  Open-loop gain of the OTA under ideal DC feedback
* ==============================================================================
* The inputs are driven with the AC signal directly. The feedback that holds
* the output difference at its swing passes a 1 GOhm and 1 F low-pass, so it
* acts at DC only. The gain at 100 Hz is the reference for the probe figure
* of loopgain.sp.

.param swing = 0

vdd   vdd  0 {vdd}
vcm   vcm  0 1.65
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
ib    vdd  ib 20u

xdut inp inn outp outn vcm ib phi1 phi2 vdd 0 0 ota
xlp  vcm outp cap_cmim w=29.44u l=29.44u
xln  vcm outn cap_cmim w=29.44u l=29.44u

* DC feedback of the output difference and the refresh law of CMC
bfb  fb  0 v = {2 * swing} - (v(outp) - v(outn))
rfb  fb  fbf 1g
cfb  fbf 0   1
vac  ac  0 dc 0 ac 1
binp inp 0 v = 1.65 + v(fbf) + v(ac) / 2
binn inn 0 v = 1.65 - v(fbf) - v(ac) / 2
bcm  cm  0 v = v(xdut.vbt) + (v(outp) + v(outn)) / 2 - 1.65
lcm  cm  xdut.cmc 1g

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Only .op and .ac are run, so TSTEP does not apply.

.control
let index = 0
foreach level -0.5 0 0.5
  let index = index + 1
  alterparam swing = $level
  reset
  op
  let vod = v(outp) - v(outn)
  echo swing_$&index = $level
  echo vod_$&index = $&vod
  ac dec 10 100 1k
  let gain = db(v(outp) - v(outn))
  let gain_100 = gain[0]
  echo openloop_gain_db_$&index = $&gain_100
end
.endc
.end
