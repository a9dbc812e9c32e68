{% from "common.j2" import header, supply with context %}
{{ header("input noise of miller_opamp in the unity follower", "input-referred noise density at 100 kHz") }}

* The output noise of the follower divided by its gain from INP, which is
* one within 0.01 dB at 100 kHz, is the amplifier's input-referred noise.
{{ supply() }}
VINP   inp    0      DC {vcm} AC 1
XDUT   vdd 0 inp out out ibias {{ cell }}
CL     out    0      {cload}

.control
set noaskquit
noise v(out) vinp lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum*1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
