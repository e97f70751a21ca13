* Hueptat mirror array alone, each output held at its operating voltage
.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* DIODE SIDE AND CASCODE BIAS
* pgate is joined to pdiode as at the top level, and 0.34 uA, one unit's current at 27 C, is
* drawn from it. pcasc comes from a kit device of MPB's size on 0.17 uA, MNB's share of I0.
ipdiode pgate 0 0.34u
xmpb pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
ipcasc pcasc 0 0.17u

* OUTPUTS
* c, vbg and vp sit near their values in the running circuit at 27 C.
vc c 0 0.65
vvbg vbg 0 1.2
vvp vp 0 0.55

xmirror vdd pgate pcasc c pgate vbg vp hueptat_mirror

* From all nodes at 0 V, Newton drives pgate far below vss, where the units' mobility collapses
* and a false operating point holds, so pgate starts near its real level.
.nodeset v(pgate)={vdd - 0.7}

.control
set num_threads=1
op
let unit = 0.34u
let c_ratio = i(vc) / (3 * unit)
let vbg_ratio = i(vvbg) / (3 * unit)
let vp_ratio = i(vvp) / (3 * unit)
let pgate_vsg = v(vdd) - v(pgate)
let errors = vector(3)
let errors[0] = abs(c_ratio - 1)
let errors[1] = abs(vbg_ratio - 1)
let errors[2] = abs(vp_ratio - 1)
let copy_error = 100 * vecmax(errors)
echo "c_ratio = $&c_ratio"
echo "vbg_ratio = $&vbg_ratio"
echo "vp_ratio = $&vp_ratio"
echo "pgate_vsg_v = $&pgate_vsg"
echo "copy_error_pct = $&copy_error"
.endc
.end
