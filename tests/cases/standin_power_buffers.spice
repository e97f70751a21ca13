* Stand-in buffers, ideal followers
.subckt hueptat_buf_ptat vdd vss pgate in fb out sleep
eout out vss in vss 1
rfb fb vss 1g
.ends
.subckt hueptat_buf_ref vdd vss pgate in fb out awake sleep
eout out vss in vss 1
rfb fb vss 1g
.ends
