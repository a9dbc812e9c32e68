{% from "common.j2" import header, supply with context %}
{{ header("supply current of miller_opamp in the unity follower", "current from VDD, the bias reference included") }}

{{ supply() }}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp out out ibias {{ cell }}
CL     out    0      {cload}

.control
set noaskquit
op
* IREF is fed from VDD, so the reference current is counted
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
