Bomaz model blocks: transfer curves, capacitors and noise of both integrators
* ------------------------------------------------------------------------------------------
* model_blocks.sp   Integrators' curves, capacitors and noise for the model
* ------------------------------------------------------------------------------------------
* .noise fails under KLU, so this deck runs on Sparse. rshunt 10 GOhm, as in the gain deck:
* int1's x1-load plate floats with its switches open.
.option sparse rshunt=1e10
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_bias.spice

* supplies and bias
Vdda   vdda   0      {vdd}
Iib    vdda   ibias  1u
Vpd    pd     0      0
Vlow   lo     0      0
Vhigh  hi     0      {vddd}
Vcm    cm     0      {vdd/2}

* open loop: gate swept, output free
Vg1    g1     0      0.5
Vg2    g2     0      0.5

* held: summing node, output and driven plate each on a source, Ci switch closed
Vgh1   gh1    0      0.5
Vxh1   xh1    0      0.5
Vch1   ch1    0      {vdd/2}
Vgh2   gh2    0      0.5
Vxh2   xh2    0      0.5
Vch2   ch2    0      {vdd/2}
Vih2   ih2    0      0.5

* int1 in its auto-zero phase: output and summing node one node, held, x1's load switched in.
* The inverter's gate is held apart: tied in, its transconductance's lag at the cascode pole
* reads as -0.45 pF.
Vxz1   xz1    0      0.5
Vgz1   gz1    0      0.5

* phases p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
*   open loop   all off
*   held int1   p2 on (Ci1 to x1)
*   held int2   p1 on (Ci2 to x2)
*   int1 in auto-zero   p1 and p1e on
Xb     vdda   0      ibias  pd     vbn    vbp    vtrip  bomaz_bias
XA1    vdda 0 cm  cm  xa1 g1  g1  vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int1
XA2    vdda 0 cm  cm  xa2 g2  g2  vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int2
XH1    vdda 0 cm  ch1 xh1 gh1 gh1 vbn vbp lo hi lo hi hi lo lo hi lo hi  bomaz_int1
XH2    vdda 0 ih2 ch2 xh2 gh2 gh2 vbn vbp hi lo lo hi lo hi lo hi lo hi  bomaz_int2
XZ1    vdda 0 cm  cm  xz1 xz1 gz1 vbn vbp hi lo hi lo lo hi lo hi lo hi  bomaz_int1

* int1's load in its own phases: int2's C2a, to a virtual ground in p1, to x2 in p2
Cl2a   xa1    0      0.1p

.control
set num_threads=1
op
let vtrip_now = v(vtrip)
echo "vtrip_v = $&vtrip_now"

* trip point, then the whole curve about it
dc Vg1 0.1 1.1 1m
meas dc vmc1 when v(xa1)=v(g1)
let v1 = vmc1 - 0.04
let v2 = vmc1 + 0.04
dc Vg1 $&v1 $&v2 20u
meas dc vm1 when v(xa1)=v(g1)
set vm1s = "$&vm1"
wrdata curve1 v(xa1)
dc Vg2 0.1 1.1 1m
meas dc vmc2 when v(xa2)=v(g2)
let v1 = vmc2 - 0.04
let v2 = vmc2 + 0.04
dc Vg2 $&v1 $&v2 20u
meas dc vm2 when v(xa2)=v(g2)
set vm2s = "$&vm2"
wrdata curve2 v(xa2)

* gm, output held at the trip point
alter Vgh1 dc = $vm1s
alter Vxh1 dc = $vm1s
alter Vgh2 dc = $vm2s
alter Vxh2 dc = $vm2s
alter Vih2 dc = $vm1s
let v1 = $vm1s - 0.01
let v2 = $vm1s + 0.01
dc Vgh1 $&v1 $&v2 20u
let gmv = -deriv(i(Vxh1))
meas dc gm1 find gmv at=$vm1s
set gm1s = "$&gm1"
let v1 = $vm2s - 0.01
let v2 = $vm2s + 0.01
dc Vgh2 $&v1 $&v2 20u
let gmv = -deriv(i(Vxh2))
meas dc gm2 find gmv at=$vm2s
set gm2s = "$&gm2"
echo "vm1_v = $vm1s"
echo "vm2_v = $vm2s"
echo "gm1_s = $gm1s"
echo "gm2_s = $gm2s"

* input-referred noise at the trip point, open loop
alter Vg1 dc = $vm1s
alter Vg2 dc = $vm2s
alter Vg1 ac = 1
noise v(xa1) Vg1 dec 20 1k 100Meg
setplot previous
wrdata noise1 inoise_spectrum
alter Vg1 ac = 0
alter Vg2 ac = 1
noise v(xa2) Vg2 dec 20 1k 100Meg
setplot previous
wrdata noise2 inoise_spectrum
alter Vg2 ac = 0

* capacitors at 100 kHz from the currents into the held sources
* vg held: drive the plate, the output or the summing node in turn
alter Vch1 ac = 1
ac lin 1 1e5 1e5
let cval = imag(i(Vgh1))/6.2831853e5
echo "cs1_f = $&cval"
alter Vch1 ac = 0
alter Vxh1 ac = 1
ac lin 1 1e5 1e5
let cval = imag(i(Vgh1))/6.2831853e5
echo "ci1_f = $&cval"
let cval = -imag(i(Vxh1))/6.2831853e5
echo "cx1_f = $&cval"
alter Vxh1 ac = 0
alter Vgh1 ac = 1
ac lin 1 1e5 1e5
let cval = -imag(i(Vgh1))/6.2831853e5
echo "cvg1_f = $&cval"
alter Vgh1 ac = 0
alter Vxz1 ac = 1
ac lin 1 1e5 1e5
let cval = -imag(i(Vxz1))/6.2831853e5
echo "caz1_f = $&cval"
alter Vxz1 ac = 0
alter Vch2 ac = 1
ac lin 1 1e5 1e5
let cval = imag(i(Vgh2))/6.2831853e5
echo "c2b_f = $&cval"
alter Vch2 ac = 0
alter Vih2 ac = 1
ac lin 1 1e5 1e5
let cval = imag(i(Vgh2))/6.2831853e5
echo "c2a_f = $&cval"
alter Vih2 ac = 0
alter Vxh2 ac = 1
ac lin 1 1e5 1e5
let cval = imag(i(Vgh2))/6.2831853e5
echo "ci2_f = $&cval"
let cval = -imag(i(Vxh2))/6.2831853e5
echo "cx2_f = $&cval"
alter Vxh2 ac = 0
alter Vgh2 ac = 1
ac lin 1 1e5 1e5
let cval = -imag(i(Vgh2))/6.2831853e5
echo "cvg2_f = $&cval"
.endc
.end
