cap_mismatch C1/C2 ratio of the extracted cap array under mismatch
* ==============================================================================
* cap_mismatch.sp  C1/C2 ratio of the cap array under mismatch
* ==============================================================================
* {models}, {netlist} and {seed} are filled in by benches/cap_mismatch.py.

.option seed={seed}
.lib {models} cap_typ_mismatch
.include {netlist}

* ------------------------------------------------------------------------------
* Array with grounded summing nodes
* ------------------------------------------------------------------------------

xarray xp xn c1p c2p c1n c2n 0 cap_array
vxp  xp  0 0
vxn  xn  0 0
vc1p c1p 0 0 ac 1
vc2p c2p 0 0 ac 0
vc1n c1n 0 0 ac 1
vc2n c2n 0 0 ac 0

* ------------------------------------------------------------------------------
* C1 then C2 of both sides, from the summing-node current at 1 MHz
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1p = mag(i(vxp)) / (2 * pi * 1e6)
let c1n = mag(i(vxn)) / (2 * pi * 1e6)
echo "c1p_f = $&c1p"
echo "c1n_f = $&c1n"
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @vc2p[acmag] = 1
alter @vc2n[acmag] = 1
ac lin 1 1meg 1meg
let c2p = mag(i(vxp)) / (2 * pi * 1e6)
let c2n = mag(i(vxn)) / (2 * pi * 1e6)
echo "c2p_f = $&c2p"
echo "c2n_f = $&c2n"
.endc
.end
