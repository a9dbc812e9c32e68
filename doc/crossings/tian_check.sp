check double injection against the return ratio
*******************************************************************************
* tian_check.sp   Double injection against the return ratio, linear circuit
*******************************************************************************
* The loop of the first copy is broken by the probe; the second copy has its
* controlled source driven from a test source, which gives the return ratio.

G1 b 0 a 0 2m
Rb b 0 20k
Cb b 0 1p
Vprobe bp b DC 0 AC 1
Iprobe 0 b DC 0 AC 0
Rf bp a 50k
Cf bp a 0.5p
Ra a 0 30k
Ca a 0 2p
* return ratio copy
G2 b2 0 ctl 0 2m
Vt ctl 0 DC 0 AC 0
Rb2 b2 0 20k
Cb2 b2 0 1p
Rf2 b2 a2 50k
Cf2 b2 a2 0.5p
Ra2 a2 0 30k
Ca2 a2 0 2p
.control
ac dec 10 1k 1g
let tv = -v(b)/v(bp)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
alter @vt[acmag]=1
ac dec 10 1k 1g
let ifb = -i(vprobe)
let ti = (1-ifb)/ifb
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let trr = -v(a2)
let err = mag(t-trr)/mag(trr)
let errv = mag(tv-trr)/mag(trr)
print maximum(err) maximum(errv)
print mag(t)[0] mag(trr)[0] mag(t)[50] mag(trr)[50] mag(tv)[50]
.endc
.end
