* loop bench case: a cell netlist without div8 and the kit cells
.subckt rx in out vdd vss
.ends
.subckt line_gate ref step run trial out vdd vss
.ends
.subckt step_flop clk d reset_n q vdd vss
.ends
.subckt coarse_cell fwd_in ctl ret_in fwd_out ret_out vdd vss
.ends
.subckt fine_unit node ctl vdd vss
.ends
.subckt pd clk d early vdd vss
.ends
.subckt tap_buffer in out vdd vss
.ends
.subckt code_driver in out vdd vss
.ends
