* loop preset: L0 to L4 delay of dll_core at fixed codes, one reference pulse a slot
.include ${header}
.include ${netlist}
${includes}

Vsup vpwr 0 {vdd}
Vcapture vcapture 0 {vdd}

* reference pulses, 50 ohm source with 50 ps edges
Vref source 0 pwl(${ref_points})
Rsource source clk_in 50

* gate in run mode, step flops held in reset
Vrun gate_run 0 {vdd}
Vtrial gate_trial 0 0
Vstep step_rst_n 0 0

Xcore clk_in clk_ref_out clk_q_out clk_div early gate_run gate_trial step_rst_n
+ ${core_codes} vpwr 0 dll_core

* capture flops and wire on both taps
${capture}
Cwire_ref clk_ref_out 0 40f
Cwire_q clk_q_out 0 40f

* codes, one code a slot
${code_sources}

.option method=trap bypass=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(xcore.l0) v(xcore.l4)
tran ${step} ${stop} 0 ${step}
wrdata loop_preset_waves.txt v(xcore.l0) v(xcore.l4)
.endc
.end
