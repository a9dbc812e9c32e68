loop gain of miller_opamp in the unity follower
*******************************************************************************
* loop_follower.sp   Follower loop gain by double injection
*******************************************************************************

* corner.spice is written by run.sh into the run folder and holds the model
* library, .temp and .param vdd of the point.
.include corner.spice
* amplifier.spice is the amplifier under test, copied in by run.sh, which also
* sets vcm below to the VCM of the run
.include amplifier.spice

.param vcm   = 0.85
.param iref  = 10u
.param cload = 2p

*------------------------------------------------------------------------------
* bench
*------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VCM    inp    0      {vcm}
IREF   vdd    ibias  {iref}
XAMP   vdd 0 inp inn out ibias miller_opamp
CL     out    0      {cload}

* loop probe, OUT drives INN through Vprobe
Vprobe inn    out    DC 0 AC 1
Iprobe 0      out    DC 0 AC 0

.control
set num_threads = 1
set noaskquit

*------------------------------------------------------------------------------
* operating point
*------------------------------------------------------------------------------
op

let idd_ua     = -i(vdd)*1e6
let vout_v     = v(out)
let va_v       = v(xamp.va)
let vb_v       = v(xamp.vb)
let vc_v       = v(xamp.vc)
let vsg6_v     = v(vdd) - v(xamp.va)
let vsg8_v     = v(xamp.vz) - v(xamp.vc)
let vth8_v     = abs(@m.xamp.xm8.msky130_fd_pr__pfet_01v8_lvt[vth])
let gds8       = @m.xamp.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds13      = 0
*m13 let gds13      = @m.xamp.xm13.msky130_fd_pr__nfet_01v8_lvt[gds]
* the series form's poly under M13: its two parts, each taken to the run's
* temperature by its model's tc1 and tc2, since ngspice gives them at tnom
*rp let rpoly      = 0
*rp let rpoly_dt   = @r.xamp.xrp.x0.rhead[temp] + @r.xamp.xrp.x0.rhead[dtemp] - @xamp.xrp.x0:rhead_model[tnom]
*rp let rpoly      = rpoly + @r.xamp.xrp.x0.rhead[resistance]*(1 + @xamp.xrp.x0:rhead_model[tc1]*rpoly_dt + @xamp.xrp.x0:rhead_model[tc2]*rpoly_dt^2)
*rp let rpoly_dt   = @r.xamp.xrp.x0.rbody[temp] + @r.xamp.xrp.x0.rbody[dtemp] - @xamp.xrp.x0:rbody_model[tnom]
*rp let rpoly      = rpoly + @r.xamp.xrp.x0.rbody[resistance]*(1 + @xamp.xrp.x0:rbody_model[tc1]*rpoly_dt + @xamp.xrp.x0:rbody_model[tc2]*rpoly_dt^2)
*rp let gds13      = 1/(1/gds13 + rpoly)
let gm6        = @m.xamp.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
let rz_kohm    = 1e-3/(gds8 + gds13)
let rz_gm6     = gm6/(gds8 + gds13)
let vds9_v     = @m.xamp.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat9_v   = @m.xamp.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin9_mv = (vds9_v - vdsat9_v)*1e3
let id10_ua    = abs(@m.xamp.xm10.msky130_fd_pr__pfet_01v8_lvt[id])*1e6

*------------------------------------------------------------------------------
* voltage injection, then current injection
*------------------------------------------------------------------------------
ac dec 100 1 10g
let tv = -v(out)/v(inn)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 10g

* i(vprobe) flows from inn to out inside the probe
let ifb = -i(vprobe)
let ti  = (1 - ifb)/ifb
let tv  = ac1.tv
let t   = (tv*ti - 1)/(tv + ti + 2)

*------------------------------------------------------------------------------
* figures
*------------------------------------------------------------------------------
let tmag    = mag(t)
let tdb     = db(t)
let tph     = 180 + cph(t)*180/pi
let tvmag   = mag(tv)
let tvph    = 180 + cph(tv)*180/pi
let gain_db = tdb[0]

meas ac ugf_hz   when tmag=1 fall=1
meas ac pm_deg   find tph at=ugf_hz
meas ac ugfv_hz  when tvmag=1 fall=1
meas ac pmv_deg  find tvph at=ugfv_hz
let ugf_mhz  = ugf_hz/1e6
let ugfv_mhz = ugfv_hz/1e6

* more than one crossing means the magnitude peaks back above unity
let above     = tmag gt 1
let points    = length(above)
let steps     = above[1,points-1] - above[0,points-2]
let crossings = mean(abs(steps))*(points-1)

echo "RESULT gain_db = $&gain_db"
echo "RESULT ugf_mhz = $&ugf_mhz"
echo "RESULT pm_deg = $&pm_deg"
echo "RESULT crossings = $&crossings"
echo "RESULT ugf_vinj_mhz = $&ugfv_mhz"
echo "RESULT pm_vinj_deg = $&pmv_deg"
echo "RESULT idd_ua = $&op1.idd_ua"
echo "RESULT vout_v = $&op1.vout_v"
echo "RESULT va_v = $&op1.va_v"
echo "RESULT vb_v = $&op1.vb_v"
echo "RESULT vc_v = $&op1.vc_v"
echo "RESULT vsg6_v = $&op1.vsg6_v"
echo "RESULT vsg8_v = $&op1.vsg8_v"
echo "RESULT vth8_v = $&op1.vth8_v"
echo "RESULT rz_kohm = $&op1.rz_kohm"
echo "RESULT rz_gm6 = $&op1.rz_gm6"
echo "RESULT margin9_mv = $&op1.margin9_mv"
echo "RESULT id10_ua = $&op1.id10_ua"
quit
.endc

.end
