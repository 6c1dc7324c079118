* loop bench: dll_core on transistors with bhitti_ctrl under d_cosim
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

* controller inputs: clk_div into its bridge, early into a flop, as in the trial bench
Cbridge clk_div 0 5f
Xearly_flop clk_div early 0 0 vcapture vcapture early_q sky130_fd_sc_hd__dfxtp_1
${initial}
* controller
aclock [clk_div early] [clk_div_logic early_logic] to_logic
acontroller [clk_div_logic early_logic]
+ [${controller_outputs}] controller
adrive [${drive_inputs}]
+ [${drive_outputs}] to_driver
afinish [logic_finished] [finished] to_driver

.model to_logic adc_bridge in_low=${half_vdd} in_high=${half_vdd} rise_delay=1p fall_delay=1p
.model to_driver dac_bridge out_low=0 out_high=${vdd} out_undef=${half_vdd} input_load=1f
+ t_rise=60p t_fall=60p
* The controller outputs come 300 ps after clk_div, about the kit flop's clock-to-output.
.model controller d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=300p

.option ${options}
.control
set wr_singlescale
set wr_vecnames
save ${saved} v(finished)
tran ${step} ${stop} 0 ${step}
wrdata loop_waves.txt ${saved}
.endc
.end
