* quarter bench case: a cell netlist without pd and tap_buffer
.subckt rx in out vdd vss
.ends
.subckt line_gate ref step run trial out vdd vss
.ends
.subckt coarse_cell fwd_in ctl ret_in fwd_out ret_out vdd vss
.ends
.subckt fine_unit node ctl ctl_b vdd vss
.ends
.subckt code_driver in out out_b vdd vss
.ends
