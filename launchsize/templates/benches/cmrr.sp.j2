{% from "common.j2" import header, supply with context %}
{{ header("common-mode rejection of miller_opamp", "common-mode rejection at DC") }}

* LFB closes the follower at DC only, so OUT sits at VCM; CFB holds INN at
* the common-mode source in AC. The first AC run drives INP alone
* (differential gain), the second drives INP and INN together
* (common-mode gain), at 1 Hz, far below the LFB CFB corner.
{{ supply() }}
VCMAC  cm     0      DC 0 AC 0
VINP   inp    cm     DC {vcm} AC 1
XDUT   vdd 0 inp inn out ibias {{ cell }}
CL     out    0      {cload}
LFB    out    inn    1e9
CFB    inn    cm     1

.control
set noaskquit
ac lin 1 1 1
let adm = mag(v(out))
alter @vinp[acmag] = 0
alter @vcmac[acmag] = 1
ac lin 1 1 1
let acm = mag(v(out))
let cmrr_db = db(ac1.adm/acm)
echo "cmrr_db = $&cmrr_db"
.endc
.end
