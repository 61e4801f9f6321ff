OTA in the flip-around network at 20 MS/s, output common mode per residue
* ==============================================================================
* ota_clocked.sp  Clocked OTA in the flip-around network
* ==============================================================================
* Each side samples its input on C1 and C2 (1 pF cap_cmim each) in PHI1, with
* the summing node held at VCM until PHI1E falls. In PHI2 C1 goes to VCM and
* C2 across the OTA, so each residue r is made by sampling VCM - r/4 on the
* side of VINP and VCM + r/4 on the side of VINN, which gives VOUTP - VOUTN =
* r. The next stage is 1.3 pF per side, reset to VCM in PHI1 and joined to
* the output in PHI2. benches/ota_clocked.py reads clocked.txt and the
* schedule echoed here.
*
* The residues +1, -1, +0.48 and -0.48 V are held for first, hold, hold and
* hold cycles, and a last segment holds -0.48 V with the input common mode
* 50 mV up. The post script reads each segment in its last cycle and fails
* unless the end-of-PHI2 common mode moved by less than 0.1 mV in it. With
* refresh and sense capacitors equal the refresh closes half of the
* common-mode error a cycle, and on commit b6c3cf3 the first residue settled
* to that within 6 cycles of the DC start and every later one within its
* first cycle, at every corner, so 15 and 8 cycles leave room for a slower
* refresh.
*
* The switches are ideal bench elements: 50 ohm from the inputs, 20 ohm
* everywhere else, 1 Tohm open. Clock edges take 0.1 ns. The run uses
* reltol = 1e-5 with TSTEP = 0.1 ns, which ngspice also takes as the largest
* step. At reltol = 1e-4 the end-of-PHI2 common mode of the schematic at
* ff_cold alternated by 0.08 mV from cycle to cycle, too close to the 0.1 mV
* of the convergence test. reference = 1 adds a 5 ps maximum step, the
* reference setting. segments = 1 with a small first holds the first residue
* alone, for comparing netlists and settings on a short record.

.param first     = 15
.param hold      = 8
.param reference = 0
.param period    = 50n
.param segments  = 5
.param cycles    = {first + (segments - 1) * hold}
.param edge      = 0.1n
.csparam first     = {first}
.csparam hold      = {hold}
.csparam reference = {reference}
.csparam segments  = {segments}
.csparam cycles    = {cycles}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vcm   vcm   0 1.65
ibias vdd   ibias 20u

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* A cycle starts in PHI1. PHI1E falls at 24.5 ns, PHI1 at 25 ns, and PHI2 is
* high from 26 ns until it falls at 49 ns. PHI1 and PHI2 reach the OTA
* through 50 ohm, as from a clock buffer.

vphi1  phi1s  0 pulse({vdd} 0 25n   {edge} {edge} {period - 25n - edge} {period})
vphi1e phi1e  0 pulse({vdd} 0 24.5n {edge} {edge} {period - 24.5n - edge} {period})
vphi2  phi2s  0 pulse(0 {vdd} 26n   {edge} {edge} {23n - edge} {period})
rphi1  phi1s  phi1 50
rphi2  phi2s  phi2 50

.model swbench sw vt = {vdd / 2} vh = 0 ron = 20 roff = 1e12
.model swinput sw vt = {vdd / 2} vh = 0 ron = 50 roff = 1e12

* ------------------------------------------------------------------------------
* Residue and input common mode
* ------------------------------------------------------------------------------
* Levels change in the non-overlap gap at the end of a segment, while every
* input switch is open.

.param t1 = {first * period - 0.5n}
.param t2 = {t1 + hold * period}
.param t3 = {t2 + hold * period}
.param t4 = {t3 + hold * period}
vres  res   0 pwl(0 1 {t1} 1 {t1 + edge} -1 {t2} -1 {t2 + edge} 0.48 {t3} 0.48 {t3 + edge} -0.48)
vshft shift 0 pwl(0 0 {t4} 0 {t4 + edge} 0.05)
bip   inp   0 v = 1.65 + v(shift) - v(res) / 4
bin   inn   0 v = 1.65 + v(shift) + v(res) / 4

* ------------------------------------------------------------------------------
* OTA and network
* ------------------------------------------------------------------------------

xdut sp sn outp outn vcm ibias phi1 phi2 vdd 0 0 ota

xc1p sp  bp1 cap_cmim w=25.82u l=25.82u
xc2p sp  bp2 cap_cmim w=25.82u l=25.82u
xc1n sn  bn1 cap_cmim w=25.82u l=25.82u
xc2n sn  bn2 cap_cmim w=25.82u l=25.82u

* sampling
sip1 bp1 inp  phi1  0 swinput
sip2 bp2 inp  phi1  0 swinput
sin1 bn1 inn  phi1  0 swinput
sin2 bn2 inn  phi1  0 swinput
stp  sp  vcm  phi1e 0 swbench
stn  sn  vcm  phi1e 0 swbench

* amplification, C2 across the OTA with the outputs crossed
sdp1 bp1 vcm  phi2  0 swbench
sdn1 bn1 vcm  phi2  0 swbench
sfp  bp2 outn phi2  0 swbench
sfn  bn2 outp phi2  0 swbench

* next stage
xlp  lp  vcm cap_cmim w=29.44u l=29.44u
xln  ln  vcm cap_cmim w=29.44u l=29.44u
slrp lp  vcm  phi1  0 swbench
slrn ln  vcm  phi1  0 swbench
sljp lp  outp phi2  0 swbench
sljn ln  outn phi2  0 swbench

* CMC starts at its DC level: the operating point is solved with CMC tied to
* its steady state, CMC - VBT = VOCM - VCM, through a switch that opens 1 ps
* into the run. The sum is made of linear sources, since a behavioural source
* or an inductor here stalled the time step at ss_hot and ff_cold.
ecm1 dc1  0   xdut.vbt 0   1
ecm2 dc2  dc1 outp     vcm 0.5
ecm3 dc   dc2 outn     vcm 0.5
vtie tie  0   pwl(0 {vdd} 1p 0)
stie dc   xdut.cmc tie 0 swbench

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
option numdgt = 9
let stop = cycles * 50n
option reltol = 1e-5
if reference = 1
  tran 0.1n $&stop 0 5p
else
  tran 0.1n $&stop
end
rusage time
echo clocked_period_ns = 50
echo clocked_first = $&first
echo clocked_hold = $&hold
echo clocked_segments = $&segments
echo clocked_cycles = $&cycles
echo clocked_reference = $&reference
let vop = v(outp)
let von = v(outn)
wrdata clocked.txt vop von
.endc
.end
