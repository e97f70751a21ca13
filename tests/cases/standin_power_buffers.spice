* Stand-in buffers, ideal followers
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep charging filtering
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep charging filtering
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_filter_timer vdd vss sleep charging filtering
rcharging charging vss 1meg
rfiltering filtering vss 1meg
.ends
