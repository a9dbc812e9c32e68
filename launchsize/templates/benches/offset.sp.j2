{% from "common.j2" import header, supply with context %}
{{ header("input offset of miller_opamp in the unity follower", "input offset, one mismatch sample a run") }}

* signoff sets the mismatch seed of each sample; the deck has none of its
* own. The systematic offset is included.
{{ supply() }}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp out out ibias {{ cell }}
CL     out    0      {cload}

.control
set noaskquit
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
