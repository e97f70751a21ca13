* en as the MCU's logic drives it: through 1 kOhm into two kit inverters on that
* domain's own rail
.subckt enable_drive in out rail vss
rin in in_r 1k
xfirst in_r vss vss rail rail mid sky130_fd_sc_hd__inv_1
xsecond mid vss vss rail rail out sky130_fd_sc_hd__inv_1
.ends
