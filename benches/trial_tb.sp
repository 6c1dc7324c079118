* trial bench: dll_core on transistors with the controller outputs as PWL sources
.include ${header}
.include ${netlist}
${includes}

* supplies, capture flops on their own
Vsup vpwr 0 {vdd}
Vcapture vcapture 0 {vdd}

* reference, 50 ohm source with 50 ps edges
Vref source 0 pulse(0 {vdd} ${ref_delay} 50p 50p ${ref_width} ${period})
Rsource source clk_in 50

Xcore clk_in clk_ref_out clk_q_out clk_div early gate_run gate_trial step_rst_n
+ ${core_codes} vpwr 0 dll_core

* capture flops and wire on both taps
${capture}
Cwire_ref clk_ref_out 0 40f
Cwire_q clk_q_out 0 40f

* controller inputs: clk_div into a bridge, early into a flop
Cbridge clk_div 0 5f
Xearly_flop clk_div early 0 0 vcapture vcapture early_q sky130_fd_sc_hd__dfxtp_1

* controller outputs
${sources}

* divider start state
* The divider starts at count 0 so that the PWL schedule knows which reference
* edge raises clk_div. The bench checks every clk_div rise against it.
.ic v(xcore.xdiv.q1)=0 v(xcore.xdiv.q2)=0 v(xcore.xdiv.q3)=0
.ic v(xcore.xdiv.q1_b)={vdd} v(xcore.xdiv.q2_b)={vdd} v(xcore.xdiv.q3_b)={vdd}
.ic v(xcore.xdiv.launch_q)=0 v(xcore.xdiv.sample_q)=0

.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(clk_div) v(early) v(xcore.l0) v(xcore.l4) v(xcore.p0)
tran ${step} ${stop} 0 ${step}
wrdata trial_waves.txt v(clk_div) v(early) v(xcore.l0) v(xcore.l4) v(xcore.p0)
.endc
.end
