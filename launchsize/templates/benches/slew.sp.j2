{% from "common.j2" import header, supply with context %}
{{ header("slew rate of miller_opamp in the unity follower", "slew rate, lesser of rising and falling") }}

* A step of {{ step }} V about VCM at INP; each edge is read from 10% to
* 90% of the step at OUT.
.param vlow  = {vcm - {{ step / 2 }}}
.param vhigh = {vcm + {{ step / 2 }}}
{{ supply() }}
VINP   inp    0      PULSE({vlow} {vhigh} 1u 1n 1n 1.5u 4u)
XDUT   vdd 0 inp out out ibias {{ cell }}
CL     out    0      {cload}

.control
set noaskquit
tran 0.1n 4u 0 0.1n
let low  = {{ "%g" | format(vcm_v - 0.4 * step) }}
let high = {{ "%g" | format(vcm_v + 0.4 * step) }}
meas tran t_rise_10 when v(out)=$&low  rise=1
meas tran t_rise_90 when v(out)=$&high rise=1
meas tran t_fall_90 when v(out)=$&high fall=1
meas tran t_fall_10 when v(out)=$&low  fall=1
let rise_vus = 0.8*{{ step }}/(t_rise_90 - t_rise_10)/1e6
let fall_vus = 0.8*{{ step }}/(t_fall_10 - t_fall_90)/1e6
if rise_vus < fall_vus
  let slew_vus = rise_vus
else
  let slew_vus = fall_vus
end
echo "rise_vus = $&rise_vus"
echo "fall_vus = $&fall_vus"
echo "slew_vus = $&slew_vus"
.endc
.end
