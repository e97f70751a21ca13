* Hueptat top level

* FRONT END WITH OPEN LOOPS
* fbp and fbr are the buffers' inverting inputs, and pdiode is the drain of the core's
* diode side, whose loop closes through pgate. hueptat closes all three loops, and the
* stability bench breaks them here so that it measures the circuit as built.
.subckt hueptat_frontend vdd vss en vptat vref ok fbp fbr pgate pdiode
xcore vdd vss pgate pcasc pdiode c awake sleep hueptat_core
xmirror vdd pgate pcasc c pdiode vbg vp hueptat_mirror
xstartup vdd vss pgate pcasc ok en awake sleep hueptat_startup
xrefbranch vss vbg sleep hueptat_refbranch
xptatbranch vss vp sleep hueptat_ptatbranch
xbufptat vdd vss pgate vp fbp vptat sleep charging filtering hueptat_buf_ptat
xbufref vdd vss pgate vbg fbr vref awake sleep charging filtering hueptat_buf_ref
xtimer vdd vss ok charging filtering hueptat_filter_timer

* ROUTING ESTIMATES
* pgate and pcasc run to every block, about 300 um each on metal 2, c and pdiode
* join the mirror array to the core beside it, and the
* power-down lines from the start-up's en receiver and the filter timer's lines
* to both buffers as far.
cwire_pgate pgate vss 30f
cwire_c c vss 5f
cwire_pdiode pdiode vss 5f
cwire_pcasc pcasc vss 25f
cwire_vbg vbg vss 10f
cwire_vp vp vss 10f
cwire_vptat vptat vss 20f
cwire_vref vref vss 20f
cwire_awake awake vss 30f
cwire_sleep sleep vss 30f
cwire_charging charging vss 20f
cwire_filtering filtering vss 20f
cwire_en en vss 10f
.ends hueptat_frontend

* TOP LEVEL
.subckt hueptat vdd vss en vptat vref ok
xfrontend vdd vss en vptat vref ok vptat vref pgate pgate hueptat_frontend
.ends hueptat
