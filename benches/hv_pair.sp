hv_pair offset and transconductance of an HV MOS pair under mismatch
* ==============================================================================
* hv_pair.sp  Offset and gm of an HV MOS pair under mismatch
* ==============================================================================
* The fields in braces are filled in by benches/hv_mismatch.py.

.option seed={seed}
.lib {models} {corner}
.include {netlist}

* ------------------------------------------------------------------------------
* Pair with an ideal tail and held drains
* ------------------------------------------------------------------------------

xpair {ports} {cell}
vssa  vssa 0 0
vdda  vdda 0 3.3
vsub  vsub 0 0
vd1   d1   0 {drain}
vd2   d2   0 {drain}
vg1   g1   0 1.65
vg2   g2   0 1.65
itail {tail}

* ------------------------------------------------------------------------------
* I1 - I2 into the drains at zero input, +1 mV and -1 mV
* ------------------------------------------------------------------------------
* Every op opens a new plot, which drops the vectors of the last one, so each
* difference is taken and echoed within its own plot.

.control
set num_threads=1
op
let i1 = -i(vd1)
let i2 = -i(vd2)
let di = i1 - i2
echo "i1_a = $&i1"
echo "i2_a = $&i2"
echo "di_a = $&di"

alter vg1 dc = 1.6505
alter vg2 dc = 1.6495
op
let dip  = i(vd2) - i(vd1)
let vidp = v(g1) - v(g2)
echo "dip_a = $&dip"
echo "vidp_v = $&vidp"

alter vg1 dc = 1.6495
alter vg2 dc = 1.6505
op
let din  = i(vd2) - i(vd1)
let vidn = v(g1) - v(g2)
echo "din_a = $&din"
echo "vidn_v = $&vidn"

* ------------------------------------------------------------------------------
* Nominal run only, L and then W of one side scaled
* ------------------------------------------------------------------------------

if {nominal}
  alter vg1 dc = 1.65
  alter vg2 dc = 1.65
  alter @{device}[l] = @{device}[l] * {scale}
  op
  let dil = i(vd2) - i(vd1)
  echo "dil_a = $&dil"

  alter @{device}[l] = @{device}[l] / {scale}
  alter @{device}[w] = @{device}[w] * {scale}
  op
  let diw = i(vd2) - i(vd1)
  echo "diw_a = $&diw"
end
.endc
.end
