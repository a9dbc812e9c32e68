{% from "common.j2" import header, supply, double_injection with context %}
{{ header("loop gain of miller_opamp in the unity follower", "follower loop gain by double injection") }}

* OUT drives INN through the probe (Vprobe, Iprobe). Two AC runs, the
* first injecting a voltage and the second a current, are combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian and others, Striving for Small-Signal
* Stability; Middlebrook, Measurement of Loop Gain in Feedback Systems).
{{ supply() }}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp inn out ibias {{ cell }}
CL     out    0      {cload}
Vprobe inn    out    DC 0 AC 1
Iprobe 0      out    DC 0 AC 0

.control
set noaskquit
{{ double_injection(points) }}
let ugf_mhz = ugf_hz/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
