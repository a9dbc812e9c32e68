{% from "common.j2" import header, supply with context %}
{{ header("supply rejection of miller_opamp in the unity follower", "supply rejection at DC, measured only") }}

* In the follower, OUT moves by the supply gain over the loop gain, so the
* supply rejection is the inverse of OUT over VDD at 1 Hz.
VDD    vdd    0      DC {vdd} AC 1
IREF   vdd    ibias  {iref}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp out out ibias {{ cell }}
CL     out    0      {cload}

.control
set noaskquit
ac lin 1 1 1
let psrr_db = -db(v(out))
echo "psrr_db = $&psrr_db"
.endc
.end
