* Filter timer with an ideal RC from ok and an ideal threshold at half the supply
.subckt hueptat_filter_timer vdd vss ok charging filtering
rtimer ok timer 1e6
ctimer timer vss {tau_timer / 1e6}
bcharging charging vss v=v(vdd)*0.5*(1-tanh((v(timer)-0.5*v(vdd))/0.001))
bfiltering filtering vss v=(1-stuck)*v(vdd)*0.5*(1+tanh((v(timer)-0.5*v(vdd))/0.001))
.ends
