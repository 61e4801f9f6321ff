hv_mirror output ratios of an HV MOS mirror under mismatch
* ==============================================================================
* hv_mirror.sp  Output ratios of an HV MOS mirror under mismatch
* ==============================================================================
* The fields in braces are filled in by benches/hv_mismatch.py.

.option seed={seed}
.lib {models} {corner}
.include {netlist}

* ------------------------------------------------------------------------------
* Mirror with an ideal reference and held outputs
* ------------------------------------------------------------------------------

xmirror {ports} {cell}
vssa   vssa 0 0
vdda   vdda 0 3.3
vsub   vsub 0 0
vd2    d2   0 1.65
vd3    d3   0 1.65
vsense gate g 0
iref   {reference} 100u

* ------------------------------------------------------------------------------
* Currents into G, D2 and D3
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let ig  = i(vsense)
let id2 = -i(vd2)
let id3 = -i(vd3)
echo "ig_a = $&ig"
echo "id2_a = $&id2"
echo "id3_a = $&id3"

* ------------------------------------------------------------------------------
* Nominal run only, gm of the D2 device, then its L and W scaled
* ------------------------------------------------------------------------------

if {nominal}
  let gm = @{device}[gm]
  echo "gm_s = $&gm"

  alter @{device}[l] = @{device}[l] * {scale}
  op
  let id2l = -i(vd2)
  echo "id2l_a = $&id2l"

  alter @{device}[l] = @{device}[l] / {scale}
  alter @{device}[w] = @{device}[w] * {scale}
  op
  let id2w = -i(vd2)
  echo "id2w_a = $&id2w"
end
.endc
.end
