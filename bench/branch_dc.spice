* Hueptat reference and PTAT branches alone, each fed the same current as from its mirror units
.param vdd=1.8

* SUPPLY AND POWER-DOWN LINE
vsupply vdd 0 {vdd}
vsleep sleep 0 0

* BRANCHES
* 1 uA is the branch current near 27 C. Both resistors see the same current, so the
* difference of the two outputs is Q1's VEB.
iref vdd vbg 1u
iptat vdd vp 1u
xrefbranch 0 vbg sleep hueptat_refbranch
xptatbranch 0 vp sleep hueptat_ptatbranch

.control
set num_threads=1
op
let r2_mohm = (v(vbg) - v(xrefbranch.emitter)) / 1u / 1e6
let r3_mohm = v(vp) / 1u / 1e6
let ratio = r2_mohm / r3_mohm
let veb = v(xrefbranch.emitter)
print r2_mohm r3_mohm
echo "r2_r3_ratio = $&ratio"
echo "veb_v = $&veb"
echo "vp_v = $&v(vp)"
.endc
.end
