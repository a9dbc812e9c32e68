triode resistance of M8 at tt, 27 C, from its current
*******************************************************************************
* rz_check.sp   Rz of M8 by a small drain step, against 1/gds
*******************************************************************************
* M8 alone at the bias that loop_follower.sp reports at tt, 27 C (VA 0.638 V,
* VC 0.097 V), with drain and source at VA and a 1 mV step on the drain.
* It runs in the folder that run.sh made for that point, which holds the
* corner.spice of tt, 27 C.
.include corner.spice

VZ  vz  0  0.638
VD  vd  0  0.638
VC  vc  0  0.097
XM8 vd vc vz vz sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=4

.control
set num_threads = 1
dc VD 0.637 0.639 0.001
let rz_kohm = (0.002/(i(vd)[0] - i(vd)[2]))/1e3
echo "RESULT rz_step_kohm = $&rz_kohm"
op
let gds_kohm = 1e-3/@m.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "RESULT rz_gds_kohm = $&gds_kohm"
quit
.endc
.end
