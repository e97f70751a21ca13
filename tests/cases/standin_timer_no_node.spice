* Filter timer with no timer node
.subckt hueptat_filter_timer vdd vss ok charging filtering
rcharging charging vss 1meg
rfiltering filtering ok 1meg
.ends
