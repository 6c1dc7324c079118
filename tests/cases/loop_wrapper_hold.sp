* loop wrapper in its hold mode under d_cosim, with sources in place of clk_div and early
Vdiv clk_div 0 pulse(0 1.8 5.7n 50p 50p 4.95n 10n)
Vearly early 0 pwl(0 1.8 38n 1.8 38.1n 0)
aclock [clk_div early] [clk_div_logic early_logic] to_logic
acontroller [clk_div_logic early_logic] [${outputs}] controller
afinish [fin] [finished] to_driver
Rload finished 0 1meg
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_driver dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=60p t_fall=60p
.model controller d_cosim simulation="ivlng" sim_args=["loop_ctrl.vvp"] delay=300p
.control
set wr_singlescale
set wr_vecnames
save v(finished)
stop when v(finished) > 0.9
tran 10p 100n 0 10p
wrdata waves.txt v(finished)
.endc
.end
