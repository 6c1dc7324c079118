* segment_lock bench, written by benches/gen_fine_bank.py: one segment under the 800 MHz clock, code wires of one waveform merged

.include $ROOT/spice/fine_bank.spice
.include $ROOT/spice/segment.spice

.option method=trap trtol=1 reltol=1e-4 klu

Vdd vpwr 0 {vdd}

* reference, 50 ohm source with 50 ps edges into the receiver
Vref ref_src 0 pwl(
+ 0.000000e+00 0 2.000000e-10 0 2.500000e-10 {vdd} 8.250000e-10 {vdd}
+ 8.750000e-10 0 1.450000e-09 0 1.500000e-09 {vdd} 2.075000e-09 {vdd}
+ 2.125000e-09 0 2.700000e-09 0 2.750000e-09 {vdd} 3.325000e-09 {vdd}
+ 3.375000e-09 0 3.950000e-09 0 4.000000e-09 {vdd} 4.575000e-09 {vdd}
+ 4.625000e-09 0 5.200000e-09 0 5.250000e-09 {vdd} 5.825000e-09 {vdd}
+ 5.875000e-09 0 6.450000e-09 0 6.500000e-09 {vdd} 7.075000e-09 {vdd}
+ 7.125000e-09 0 7.700000e-09 0 7.750000e-09 {vdd} 8.325000e-09 {vdd}
+ 8.375000e-09 0 8.950000e-09 0 9.000000e-09 {vdd} 9.575000e-09 {vdd}
+ 9.625000e-09 0 1.020000e-08 0 1.025000e-08 {vdd} 1.082500e-08 {vdd}
+ 1.087500e-08 0 1.145000e-08 0 1.150000e-08 {vdd} 1.207500e-08 {vdd}
+ 1.212500e-08 0 1.270000e-08 0 1.275000e-08 {vdd} 1.332500e-08 {vdd}
+ 1.337500e-08 0 1.395000e-08 0 1.400000e-08 {vdd} 1.457500e-08 {vdd}
+ 1.462500e-08 0 1.520000e-08 0 1.525000e-08 {vdd} 1.582500e-08 {vdd}
+ 1.587500e-08 0 1.645000e-08 0 1.650000e-08 {vdd} 1.707500e-08 {vdd}
+ 1.712500e-08 0 1.770000e-08 0 1.775000e-08 {vdd} 1.832500e-08 {vdd}
+ 1.837500e-08 0 1.895000e-08 0 1.900000e-08 {vdd} 1.957500e-08 {vdd}
+ 1.962500e-08 0 2.020000e-08 0 2.025000e-08 {vdd} 2.082500e-08 {vdd}
+ 2.087500e-08 0 2.145000e-08 0 2.150000e-08 {vdd} 2.207500e-08 {vdd}
+ 2.212500e-08 0 2.270000e-08 0 2.275000e-08 {vdd} 2.332500e-08 {vdd}
+ 2.337500e-08 0 2.395000e-08 0 2.400000e-08 {vdd} 2.457500e-08 {vdd}
+ 2.462500e-08 0 2.520000e-08 0 2.525000e-08 {vdd} 2.582500e-08 {vdd}
+ 2.587500e-08 0 2.645000e-08 0 2.650000e-08 {vdd} 2.707500e-08 {vdd}
+ 2.712500e-08 0 2.770000e-08 0 2.775000e-08 {vdd} 2.832500e-08 {vdd}
+ 2.837500e-08 0 2.895000e-08 0 2.900000e-08 {vdd} 2.957500e-08 {vdd}
+ 2.962500e-08 0 3.020000e-08 0 3.025000e-08 {vdd} 3.082500e-08 {vdd}
+ 3.087500e-08 0 3.145000e-08 0 3.150000e-08 {vdd} 3.207500e-08 {vdd}
+ 3.212500e-08 0 3.270000e-08 0 3.275000e-08 {vdd} 3.332500e-08 {vdd}
+ 3.337500e-08 0 3.395000e-08 0 3.400000e-08 {vdd} 3.457500e-08 {vdd}
+ 3.462500e-08 0 3.520000e-08 0 3.525000e-08 {vdd} 3.582500e-08 {vdd}
+ 3.587500e-08 0 3.645000e-08 0 3.650000e-08 {vdd} 3.707500e-08 {vdd}
+ 3.712500e-08 0 3.770000e-08 0 3.775000e-08 {vdd} 3.832500e-08 {vdd}
+ 3.837500e-08 0 3.895000e-08 0 3.900000e-08 {vdd} 3.957500e-08 {vdd}
+ 3.962500e-08 0 4.020000e-08 0 4.025000e-08 {vdd} 4.082500e-08 {vdd}
+ 4.087500e-08 0 4.145000e-08 0 4.150000e-08 {vdd} 4.207500e-08 {vdd}
+ 4.212500e-08 0 4.270000e-08 0 4.275000e-08 {vdd} 4.332500e-08 {vdd}
+ 4.337500e-08 0 4.395000e-08 0 4.400000e-08 {vdd} 4.457500e-08 {vdd}
+ 4.462500e-08 0 4.520000e-08 0 4.525000e-08 {vdd} 4.582500e-08 {vdd}
+ 4.587500e-08 0 4.645000e-08 0 4.650000e-08 {vdd} 4.707500e-08 {vdd}
+ 4.712500e-08 0 4.770000e-08 0 4.775000e-08 {vdd} 4.832500e-08 {vdd}
+ 4.837500e-08 0 4.895000e-08 0 4.900000e-08 {vdd} 4.957500e-08 {vdd}
+ 4.962500e-08 0 5.020000e-08 0 5.025000e-08 {vdd} 5.082500e-08 {vdd}
+ 5.087500e-08 0 5.145000e-08 0 5.150000e-08 {vdd} 5.207500e-08 {vdd}
+ 5.212500e-08 0 5.270000e-08 0 5.275000e-08 {vdd} 5.332500e-08 {vdd}
+ 5.337500e-08 0 5.395000e-08 0 5.400000e-08 {vdd} 5.457500e-08 {vdd}
+ 5.462500e-08 0 5.520000e-08 0 5.525000e-08 {vdd} 5.582500e-08 {vdd}
+ 5.587500e-08 0 5.645000e-08 0 5.650000e-08 {vdd} 5.707500e-08 {vdd}
+ 5.712500e-08 0 5.770000e-08 0 5.775000e-08 {vdd} 5.832500e-08 {vdd}
+ 5.837500e-08 0 5.895000e-08 0 5.900000e-08 {vdd} 5.957500e-08 {vdd}
+ 5.962500e-08 0 6.020000e-08 0 6.025000e-08 {vdd} 6.082500e-08 {vdd}
+ 6.087500e-08 0 6.145000e-08 0 6.150000e-08 {vdd} 6.207500e-08 {vdd}
+ 6.212500e-08 0 6.270000e-08 0 6.275000e-08 {vdd} 6.332500e-08 {vdd}
+ 6.337500e-08 0 6.395000e-08 0 6.400000e-08 {vdd} 6.457500e-08 {vdd}
+ 6.462500e-08 0 6.520000e-08 0 6.525000e-08 {vdd} 6.582500e-08 {vdd}
+ 6.587500e-08 0 6.645000e-08 0 6.650000e-08 {vdd} 6.707500e-08 {vdd}
+ 6.712500e-08 0 6.770000e-08 0 6.775000e-08 {vdd} 6.832500e-08 {vdd}
+ 6.837500e-08 0 6.895000e-08 0 6.900000e-08 {vdd} 6.957500e-08 {vdd}
+ 6.962500e-08 0 7.020000e-08 0 7.025000e-08 {vdd} 7.082500e-08 {vdd}
+ 7.087500e-08 0 7.145000e-08 0 7.150000e-08 {vdd} 7.207500e-08 {vdd}
+ 7.212500e-08 0 7.270000e-08 0 7.275000e-08 {vdd} 7.332500e-08 {vdd}
+ 7.337500e-08 0 7.395000e-08 0 7.400000e-08 {vdd} 7.457500e-08 {vdd}
+ 7.462500e-08 0 7.520000e-08 0 7.525000e-08 {vdd} 7.582500e-08 {vdd}
+ 7.587500e-08 0 7.645000e-08 0 7.650000e-08 {vdd} 7.707500e-08 {vdd}
+ 7.712500e-08 0 7.770000e-08 0 7.775000e-08 {vdd} 7.832500e-08 {vdd}
+ 7.837500e-08 0 7.895000e-08 0 7.900000e-08 {vdd} 7.957500e-08 {vdd}
+ 7.962500e-08 0 8.020000e-08 0 8.025000e-08 {vdd} 8.082500e-08 {vdd}
+ 8.087500e-08 0 8.145000e-08 0 8.150000e-08 {vdd} 8.207500e-08 {vdd}
+ 8.212500e-08 0 8.270000e-08 0 8.275000e-08 {vdd} 8.332500e-08 {vdd}
+ 8.337500e-08 0 8.395000e-08 0 8.400000e-08 {vdd} 8.457500e-08 {vdd}
+ 8.462500e-08 0 8.520000e-08 0 8.525000e-08 {vdd} 8.582500e-08 {vdd}
+ 8.587500e-08 0 8.645000e-08 0 8.650000e-08 {vdd} 8.707500e-08 {vdd}
+ 8.712500e-08 0 8.770000e-08 0 8.775000e-08 {vdd} 8.832500e-08 {vdd}
+ 8.837500e-08 0 8.895000e-08 0 8.900000e-08 {vdd} 8.957500e-08 {vdd}
+ 8.962500e-08 0 9.020000e-08 0 9.025000e-08 {vdd} 9.082500e-08 {vdd}
+ 9.087500e-08 0 9.145000e-08 0 9.150000e-08 {vdd} 9.207500e-08 {vdd}
+ 9.212500e-08 0 9.270000e-08 0 9.275000e-08 {vdd} 9.332500e-08 {vdd}
+ 9.337500e-08 0 9.395000e-08 0 9.400000e-08 {vdd} 9.457500e-08 {vdd}
+ 9.462500e-08 0 9.520000e-08 0 9.525000e-08 {vdd} 9.582500e-08 {vdd}
+ 9.587500e-08 0 9.645000e-08 0 9.650000e-08 {vdd} 9.707500e-08 {vdd}
+ 9.712500e-08 0 9.770000e-08 0 9.775000e-08 {vdd} 9.832500e-08 {vdd}
+ 9.837500e-08 0 9.895000e-08 0 9.900000e-08 {vdd} 9.957500e-08 {vdd}
+ 9.962500e-08 0 1.002000e-07 0 1.002500e-07 {vdd} 1.008250e-07 {vdd}
+ 1.008750e-07 0 1.014500e-07 0 1.015000e-07 {vdd} 1.020750e-07 {vdd}
+ 1.021250e-07 0 1.027000e-07 0 1.027500e-07 {vdd} 1.033250e-07 {vdd}
+ 1.033750e-07 0 1.039500e-07 0 1.040000e-07 {vdd} 1.045750e-07 {vdd}
+ 1.046250e-07 0 1.052000e-07 0 1.052500e-07 {vdd} 1.058250e-07 {vdd}
+ 1.058750e-07 0 1.064500e-07 0 1.065000e-07 {vdd} 1.070750e-07 {vdd}
+ 1.071250e-07 0 1.077000e-07 0 1.077500e-07 {vdd} 1.083250e-07 {vdd}
+ 1.083750e-07 0 1.089500e-07 0 1.090000e-07 {vdd} 1.095750e-07 {vdd}
+ 1.096250e-07 0 1.102000e-07 0 1.102500e-07 {vdd} 1.108250e-07 {vdd}
+ 1.108750e-07 0 1.114500e-07 0 1.115000e-07 {vdd} 1.120750e-07 {vdd}
+ 1.121250e-07 0 1.127000e-07 0 1.127500e-07 {vdd} 1.133250e-07 {vdd}
+ 1.133750e-07 0 1.139500e-07 0 1.140000e-07 {vdd} 1.145750e-07 {vdd}
+ 1.146250e-07 0 1.152000e-07 0 1.152500e-07 {vdd} 1.158250e-07 {vdd}
+ 1.158750e-07 0 1.164500e-07 0 1.165000e-07 {vdd} 1.170750e-07 {vdd}
+ 1.171250e-07 0 1.177000e-07 0 1.177500e-07 {vdd} 1.183250e-07 {vdd}
+ 1.183750e-07 0 1.189500e-07 0 1.190000e-07 {vdd} 1.195750e-07 {vdd}
+ 1.196250e-07 0 1.202000e-07 0 1.202500e-07 {vdd} 1.208250e-07 {vdd}
+ 1.208750e-07 0 1.214500e-07 0 1.215000e-07 {vdd} 1.220750e-07 {vdd}
+ 1.221250e-07 0 1.227000e-07 0 1.227500e-07 {vdd} 1.233250e-07 {vdd}
+ 1.233750e-07 0 1.239500e-07 0 1.240000e-07 {vdd} 1.245750e-07 {vdd}
+ 1.246250e-07 0 1.252000e-07 0 1.252500e-07 {vdd} 1.258250e-07 {vdd}
+ 1.258750e-07 0 1.264500e-07 0 1.265000e-07 {vdd} 1.270750e-07 {vdd}
+ 1.271250e-07 0 1.277000e-07 0 1.277500e-07 {vdd} 1.283250e-07 {vdd}
+ 1.283750e-07 0 1.289500e-07 0 1.290000e-07 {vdd} 1.295750e-07 {vdd}
+ 1.296250e-07 0 1.302000e-07 0 1.302500e-07 {vdd} 1.308250e-07 {vdd}
+ 1.308750e-07 0 1.314500e-07 0 1.315000e-07 {vdd} 1.320750e-07 {vdd}
+ 1.321250e-07 0 1.327000e-07 0 1.327500e-07 {vdd} 1.333250e-07 {vdd}
+ 1.333750e-07 0 1.339500e-07 0 1.340000e-07 {vdd} 1.345750e-07 {vdd}
+ 1.346250e-07 0 1.352000e-07 0 1.352500e-07 {vdd} 1.358250e-07 {vdd}
+ 1.358750e-07 0 1.364500e-07 0 1.365000e-07 {vdd} 1.370750e-07 {vdd}
+ 1.371250e-07 0 1.377000e-07 0 1.377500e-07 {vdd} 1.383250e-07 {vdd}
+ 1.383750e-07 0 1.389500e-07 0 1.390000e-07 {vdd} 1.395750e-07 {vdd}
+ 1.396250e-07 0 1.402000e-07 0 1.402500e-07 {vdd} 1.408250e-07 {vdd}
+ 1.408750e-07 0 1.414500e-07 0 1.415000e-07 {vdd} 1.420750e-07 {vdd}
+ 1.421250e-07 0 1.427000e-07 0 1.427500e-07 {vdd} 1.433250e-07 {vdd}
+ 1.433750e-07 0 1.439500e-07 0 1.440000e-07 {vdd} 1.445750e-07 {vdd}
+ 1.446250e-07 0 1.452000e-07 0 1.452500e-07 {vdd} 1.458250e-07 {vdd}
+ 1.458750e-07 0 1.464500e-07 0 1.465000e-07 {vdd} 1.470750e-07 {vdd}
+ 1.471250e-07 0 1.477000e-07 0 1.477500e-07 {vdd} 1.483250e-07 {vdd}
+ 1.483750e-07 0 1.489500e-07 0 1.490000e-07 {vdd} 1.495750e-07 {vdd}
+ 1.496250e-07 0 1.502000e-07 0 1.502500e-07 {vdd} 1.508250e-07 {vdd}
+ 1.508750e-07 0 1.514500e-07 0 1.515000e-07 {vdd} 1.520750e-07 {vdd}
+ 1.521250e-07 0 1.527000e-07 0 1.527500e-07 {vdd} 1.533250e-07 {vdd}
+ 1.533750e-07 0 1.539500e-07 0 1.540000e-07 {vdd} 1.545750e-07 {vdd}
+ 1.546250e-07 0 1.552000e-07 0 1.552500e-07 {vdd} 1.558250e-07 {vdd}
+ 1.558750e-07 0 1.564500e-07 0 1.565000e-07 {vdd} 1.570750e-07 {vdd}
+ 1.571250e-07 0 1.577000e-07 0 1.577500e-07 {vdd} 1.583250e-07 {vdd}
+ 1.583750e-07 0 1.589500e-07 0 1.590000e-07 {vdd} 1.595750e-07 {vdd}
+ 1.596250e-07 0 1.602000e-07 0 1.602500e-07 {vdd} 1.608250e-07 {vdd}
+ 1.608750e-07 0 1.614500e-07 0 1.615000e-07 {vdd} 1.620750e-07 {vdd}
+ 1.621250e-07 0 1.627000e-07 0 1.627500e-07 {vdd} 1.633250e-07 {vdd}
+ 1.633750e-07 0 1.639500e-07 0 1.640000e-07 {vdd} 1.645750e-07 {vdd}
+ 1.646250e-07 0 1.652000e-07 0 1.652500e-07 {vdd} 1.658250e-07 {vdd}
+ 1.658750e-07 0 1.664500e-07 0 1.665000e-07 {vdd} 1.670750e-07 {vdd}
+ 1.671250e-07 0 1.677000e-07 0 1.677500e-07 {vdd} 1.683250e-07 {vdd}
+ 1.683750e-07 0 1.689500e-07 0 1.690000e-07 {vdd} 1.695750e-07 {vdd}
+ 1.696250e-07 0 1.702000e-07 0 1.702500e-07 {vdd} 1.708250e-07 {vdd}
+ 1.708750e-07 0 1.714500e-07 0 1.715000e-07 {vdd} 1.720750e-07 {vdd}
+ 1.721250e-07 0 1.727000e-07 0 1.727500e-07 {vdd} 1.733250e-07 {vdd}
+ 1.733750e-07 0 1.739500e-07 0 1.740000e-07 {vdd}
+ )
Rsource ref_src ref_in 50
Xrx ref_in ref vpwr 0 rx
Cref ref 0 10f

* gate in run mode, its selects through the drivers of the core
Vgate_run gate_run 0 {vdd}
Vgate_trial gate_trial 0 0
Vstep_level step_level 0 0
Xdrive_run gate_run run run_b vpwr 0 code_driver
Xdrive_trial gate_trial trial trial_b vpwr 0 code_driver
Xdrive_step step_level step step_b vpwr 0 code_driver
Cwire_run run 0 5f
Cwire_trial trial 0 5f
Cwire_step step 0 5f
Xgate ref step run trial l0 l0_inner vpwr 0 line_gate

* first segment, its own bank on L1
Xseg_0 l0 c0 seg_ret1 seg_fwd1 seg_ret0 vpwr 0 entry_cell
Xseg_1 seg_fwd1 c1 seg_ret2 seg_fwd2 seg_ret1 vpwr 0 coarse_cell turn_w=1.6 turn_pw=1.55 ret_w=2.0
Xseg_2 seg_fwd2 c2 seg_ret3 seg_fwd3 seg_ret2 vpwr 0 coarse_cell turn_pw=1.07 ret_w=1.3
Xseg_3 seg_fwd3 c3 seg_ret4 seg_fwd4 seg_ret3 vpwr 0 coarse_cell
Xseg_4 seg_fwd4 c4 vpwr seg_fwd5 seg_ret4 vpwr 0 coarse_cell
Xseg_stage seg_ret0 l1 seg_inner vpwr 0 tap_stage
Xseg_bank_unit0 l1 f0 fb0 vpwr 0 fine_unit
Xseg_bank_unit1 l1 f1 fb1 vpwr 0 fine_unit
Xseg_bank_unit2 seg_inner f2 fb2 vpwr 0 fine_unit
Xseg_bank_unit3 l1 f3 fb3 vpwr 0 fine_unit
Xseg_bank_unit19 l1 f19 fb19 vpwr 0 fine_unit
Xseg_bank_unit20 l1 f20 fb20 vpwr 0 fine_unit
Xseg_bank_unit21 l1 f21 fb21 vpwr 0 fine_unit
Xseg_bank_unit22 seg_inner f22 fb22 vpwr 0 fine_unit
Xseg_bank_unit62 seg_inner f62 fb62 vpwr 0 fine_unit
Xseg_bank_unit63 l1 f63 fb63 vpwr 0 fine_unit
Xseg_bank_unit64 l1 f64 fb64 vpwr 0 fine_unit
Xseg_bank_unit65 l1 f65 fb65 vpwr 0 fine_unit
Xseg_bank_unit105 l1 f105 fb105 vpwr 0 fine_unit
Xseg_bank_unit106 l1 f106 fb106 vpwr 0 fine_unit
Xseg_bank_unit107 seg_inner f107 fb107 vpwr 0 fine_unit
Xseg_bank_unit108 l1 f108 fb108 vpwr 0 fine_unit
Xseg_bank_unit123 l1 f123 fb123 vpwr 0 fine_unit
Xseg_bank_unit124 l1 f124 fb124 vpwr 0 fine_unit
Xseg_bank_unit125 l1 f125 fb125 vpwr 0 fine_unit
Xseg_bank_unit126 l1 f126 fb126 vpwr 0 fine_unit
Xseg_bank_g109_node_SN l1 f_g109 seg_bank_g109_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=11 mult=11
Xseg_bank_g109_node_SP l1 fb_g109 seg_bank_g109_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=11 mult=11
Xseg_bank_g109_node_C vpwr seg_bank_g109_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=11 mult=11
Xseg_bank_g112_inner_SN seg_inner f_g112 seg_bank_g112_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g112_inner_SP seg_inner fb_g112 seg_bank_g112_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g112_inner_C vpwr seg_bank_g112_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Xseg_bank_g23_node_SN l1 f_g23 seg_bank_g23_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=32 mult=32
Xseg_bank_g23_node_SP l1 fb_g23 seg_bank_g23_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=32 mult=32
Xseg_bank_g23_node_C vpwr seg_bank_g23_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=32 mult=32
Xseg_bank_g27_inner_SN seg_inner f_g27 seg_bank_g27_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=7 mult=7
Xseg_bank_g27_inner_SP seg_inner fb_g27 seg_bank_g27_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=7 mult=7
Xseg_bank_g27_inner_C vpwr seg_bank_g27_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=7 mult=7
Xseg_bank_g4_node_SN l1 f_g4 seg_bank_g4_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=12 mult=12
Xseg_bank_g4_node_SP l1 fb_g4 seg_bank_g4_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=12 mult=12
Xseg_bank_g4_node_C vpwr seg_bank_g4_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=12 mult=12
Xseg_bank_g66_node_SN l1 f_g66 seg_bank_g66_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=31 mult=31
Xseg_bank_g66_node_SP l1 fb_g66 seg_bank_g66_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=31 mult=31
Xseg_bank_g66_node_C vpwr seg_bank_g66_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=31 mult=31
Xseg_bank_g67_inner_SN seg_inner f_g67 seg_bank_g67_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=8 mult=8
Xseg_bank_g67_inner_SP seg_inner fb_g67 seg_bank_g67_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=8 mult=8
Xseg_bank_g67_inner_C vpwr seg_bank_g67_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8 mult=8
Xseg_bank_g7_inner_SN seg_inner f_g7 seg_bank_g7_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g7_inner_SP seg_inner fb_g7 seg_bank_g7_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g7_inner_C vpwr seg_bank_g7_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Cseg_bank_wire l1 0 20f
Cseg_bank_wire_inner seg_inner 0 5f
Cseg_f1 seg_fwd1 0 0.5f
Cseg_f2 seg_fwd2 0 0.5f
Cseg_f3 seg_fwd3 0 0.5f
Cseg_f4 seg_fwd4 0 0.5f
Cseg_f5 seg_fwd5 0 0.5f
Cseg_r0 seg_ret0 0 0.5f
Cseg_r1 seg_ret1 0 0.5f
Cseg_r2 seg_ret2 0 0.5f
Cseg_r3 seg_ret3 0 0.5f
Cseg_r4 seg_ret4 0 0.5f

* L0: own bank, reference tap buffer with its capture flops lumped, dummy detector
Xbank_l0_unit0 l0 f0 fb0 vpwr 0 fine_unit
Xbank_l0_unit1 l0 f1 fb1 vpwr 0 fine_unit
Xbank_l0_unit2 l0_inner f2 fb2 vpwr 0 fine_unit
Xbank_l0_unit3 l0 f3 fb3 vpwr 0 fine_unit
Xbank_l0_unit19 l0 f19 fb19 vpwr 0 fine_unit
Xbank_l0_unit20 l0 f20 fb20 vpwr 0 fine_unit
Xbank_l0_unit21 l0 f21 fb21 vpwr 0 fine_unit
Xbank_l0_unit22 l0_inner f22 fb22 vpwr 0 fine_unit
Xbank_l0_unit62 l0_inner f62 fb62 vpwr 0 fine_unit
Xbank_l0_unit63 l0 f63 fb63 vpwr 0 fine_unit
Xbank_l0_unit64 l0 f64 fb64 vpwr 0 fine_unit
Xbank_l0_unit65 l0 f65 fb65 vpwr 0 fine_unit
Xbank_l0_unit105 l0 f105 fb105 vpwr 0 fine_unit
Xbank_l0_unit106 l0 f106 fb106 vpwr 0 fine_unit
Xbank_l0_unit107 l0_inner f107 fb107 vpwr 0 fine_unit
Xbank_l0_unit108 l0 f108 fb108 vpwr 0 fine_unit
Xbank_l0_unit123 l0 f123 fb123 vpwr 0 fine_unit
Xbank_l0_unit124 l0 f124 fb124 vpwr 0 fine_unit
Xbank_l0_unit125 l0 f125 fb125 vpwr 0 fine_unit
Xbank_l0_unit126 l0 f126 fb126 vpwr 0 fine_unit
Xbank_l0_g109_node_SN l0 f_g109 bank_l0_g109_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=11 mult=11
Xbank_l0_g109_node_SP l0 fb_g109 bank_l0_g109_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=11 mult=11
Xbank_l0_g109_node_C vpwr bank_l0_g109_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=11 mult=11
Xbank_l0_g112_inner_SN l0_inner f_g112 bank_l0_g112_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g112_inner_SP l0_inner fb_g112 bank_l0_g112_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g112_inner_C vpwr bank_l0_g112_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Xbank_l0_g23_node_SN l0 f_g23 bank_l0_g23_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=32 mult=32
Xbank_l0_g23_node_SP l0 fb_g23 bank_l0_g23_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=32 mult=32
Xbank_l0_g23_node_C vpwr bank_l0_g23_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=32 mult=32
Xbank_l0_g27_inner_SN l0_inner f_g27 bank_l0_g27_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=7 mult=7
Xbank_l0_g27_inner_SP l0_inner fb_g27 bank_l0_g27_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=7 mult=7
Xbank_l0_g27_inner_C vpwr bank_l0_g27_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=7 mult=7
Xbank_l0_g4_node_SN l0 f_g4 bank_l0_g4_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=12 mult=12
Xbank_l0_g4_node_SP l0 fb_g4 bank_l0_g4_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=12 mult=12
Xbank_l0_g4_node_C vpwr bank_l0_g4_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=12 mult=12
Xbank_l0_g66_node_SN l0 f_g66 bank_l0_g66_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=31 mult=31
Xbank_l0_g66_node_SP l0 fb_g66 bank_l0_g66_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=31 mult=31
Xbank_l0_g66_node_C vpwr bank_l0_g66_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=31 mult=31
Xbank_l0_g67_inner_SN l0_inner f_g67 bank_l0_g67_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=8 mult=8
Xbank_l0_g67_inner_SP l0_inner fb_g67 bank_l0_g67_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=8 mult=8
Xbank_l0_g67_inner_C vpwr bank_l0_g67_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=8 mult=8
Xbank_l0_g7_inner_SN l0_inner f_g7 bank_l0_g7_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g7_inner_SP l0_inner fb_g7 bank_l0_g7_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g7_inner_C vpwr bank_l0_g7_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Cbank_l0_wire l0 0 20f
Cbank_l0_wire_inner l0_inner 0 5f
Xbuf_ref l0 clk_ref vpwr 0 tap_buffer
Cload_ref clk_ref 0 55f
Xpd_l0 l0 l0 pd_l0 vpwr 0 pd

* L1: next segment's cell 0, quarter tap buffer, dummy detector
Xcell_next l1 c0 vpwr next_fwd next_ret vpwr 0 entry_cell
Xbuf_quarter l1 clk_q vpwr 0 tap_buffer
Cload_quarter clk_q 0 55f
Xpd_l1 l1 l1 pd_l1 vpwr 0 pd

* code drivers from the controller's logic levels, 1 turns a unit on or a control high
Vf0 fn0 0 pwl(
+ 0.000000e+00 0 3.875000e-09 0 3.925000e-09 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 5.700000e-08 0 5.705000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.151250e-07 0 1.151750e-07 {vdd}
+ )
Vf1 fn1 0 pwl(
+ 0.000000e+00 0 7.000000e-09 0 7.050000e-09 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.012500e-08 0 6.017500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.182500e-07 0 1.183000e-07 {vdd}
+ )
Vf2 fn2 0 pwl(
+ 0.000000e+00 0 1.012500e-08 0 1.017500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.325000e-08 0 6.330000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.213750e-07 0 1.214250e-07 {vdd}
+ )
Vf3 fn3 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.637500e-08 0 6.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.245000e-07 0 1.245500e-07 {vdd}
+ )
Vf19 fn19 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.637500e-08 0 6.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.245000e-07 0 1.245500e-07 {vdd}
+ )
Vf20 fn20 0 pwl(
+ 0.000000e+00 0 1.637500e-08 0 1.642500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.950000e-08 0 6.955000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.276250e-07 0 1.276750e-07 {vdd}
+ )
Vf21 fn21 0 pwl(
+ 0.000000e+00 0 1.950000e-08 0 1.955000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.262500e-08 0 7.267500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.307500e-07 0 1.308000e-07 {vdd}
+ )
Vf22 fn22 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.575000e-08 0 7.580000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.338750e-07 0 1.339250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf62 fn62 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.575000e-08 0 7.580000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.338750e-07 0 1.339250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf63 fn63 0 pwl(
+ 0.000000e+00 0 2.575000e-08 0 2.580000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.887500e-08 0 7.892500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.376250e-07 0 1.376750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf64 fn64 0 pwl(
+ 0.000000e+00 0 2.887500e-08 0 2.892500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.200000e-08 0 8.205000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.413750e-07 0 1.414250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf65 fn65 0 pwl(
+ 0.000000e+00 0 3.200000e-08 0 3.205000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.512500e-08 0 8.517500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.451250e-07 0 1.451750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf105 fn105 0 pwl(
+ 0.000000e+00 0 3.200000e-08 0 3.205000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.512500e-08 0 8.517500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.451250e-07 0 1.451750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf106 fn106 0 pwl(
+ 0.000000e+00 0 3.512500e-08 0 3.517500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.887500e-08 0 8.892500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.488750e-07 0 1.489250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf107 fn107 0 pwl(
+ 0.000000e+00 0 3.825000e-08 0 3.830000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 9.262500e-08 0 9.267500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.526250e-07 0 1.526750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf108 fn108 0 pwl(
+ 0.000000e+00 0 4.137500e-08 0 4.142500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 9.637500e-08 0 9.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.563750e-07 0 1.564250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf123 fn123 0 pwl(
+ 0.000000e+00 0 4.137500e-08 0 4.142500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 9.637500e-08 0 9.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.563750e-07 0 1.564250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf124 fn124 0 pwl(
+ 0.000000e+00 0 4.450000e-08 0 4.455000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 1.001250e-07 0 1.001750e-07 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.601250e-07 0 1.601750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf125 fn125 0 pwl(
+ 0.000000e+00 0 4.762500e-08 0 4.767500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 1.038750e-07 0 1.039250e-07 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.638750e-07 0 1.639250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vf126 fn126 0 pwl(
+ 0.000000e+00 0 5.075000e-08 0 5.080000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 1.076250e-07 0 1.076750e-07 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.676250e-07 0 1.676750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g4 fine_g4 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.637500e-08 0 6.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.245000e-07 0 1.245500e-07 {vdd}
+ )
Vfine_g7 fine_g7 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 6.637500e-08 0 6.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.245000e-07 0 1.245500e-07 {vdd}
+ )
Vfine_g23 fine_g23 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.575000e-08 0 7.580000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.338750e-07 0 1.339250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g27 fine_g27 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 7.575000e-08 0 7.580000e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.338750e-07 0 1.339250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g66 fine_g66 0 pwl(
+ 0.000000e+00 0 3.200000e-08 0 3.205000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.512500e-08 0 8.517500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.451250e-07 0 1.451750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g67 fine_g67 0 pwl(
+ 0.000000e+00 0 3.200000e-08 0 3.205000e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 8.512500e-08 0 8.517500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.451250e-07 0 1.451750e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g109 fine_g109 0 pwl(
+ 0.000000e+00 0 4.137500e-08 0 4.142500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 9.637500e-08 0 9.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.563750e-07 0 1.564250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vfine_g112 fine_g112 0 pwl(
+ 0.000000e+00 0 4.137500e-08 0 4.142500e-08 {vdd} 5.387500e-08 {vdd}
+ 5.392500e-08 0 9.637500e-08 0 9.642500e-08 {vdd} 1.120000e-07 {vdd}
+ 1.120500e-07 0 1.563750e-07 0 1.564250e-07 {vdd} 1.713750e-07 {vdd}
+ 1.714250e-07 0
+ )
Vc0 cn0 0 pwl(
+ 0.000000e+00 0 5.387500e-08 0 5.392500e-08 {vdd}
+ )
Vc1 cn1 0 pwl(
+ 0.000000e+00 0 1.120000e-07 0 1.120500e-07 {vdd}
+ )
Vc2 cn2 0 pwl(
+ 0.000000e+00 0 1.713750e-07 0 1.714250e-07 {vdd}
+ )
Vc3 cn3 0 pwl(
+ 0.000000e+00 0
+ )
Vc4 cn4 0 pwl(
+ 0.000000e+00 0
+ )
Vc5 cn5 0 pwl(
+ 0.000000e+00 0
+ )
Vc6 cn6 0 pwl(
+ 0.000000e+00 0
+ )
Vc7 cn7 0 pwl(
+ 0.000000e+00 0
+ )
Vc8 cn8 0 pwl(
+ 0.000000e+00 0
+ )
Vc9 cn9 0 pwl(
+ 0.000000e+00 0
+ )
Vc10 cn10 0 pwl(
+ 0.000000e+00 0
+ )
Vc11 cn11 0 pwl(
+ 0.000000e+00 0
+ )
Vc12 cn12 0 pwl(
+ 0.000000e+00 0
+ )
Vc13 cn13 0 pwl(
+ 0.000000e+00 0
+ )
Vc14 cn14 0 pwl(
+ 0.000000e+00 0
+ )
Xdf0 fn0 f0 fb0 vpwr 0 code_driver
Xdf1 fn1 f1 fb1 vpwr 0 code_driver
Xdf2 fn2 f2 fb2 vpwr 0 code_driver
Xdf3 fn3 f3 fb3 vpwr 0 code_driver
Xdf19 fn19 f19 fb19 vpwr 0 code_driver
Xdf20 fn20 f20 fb20 vpwr 0 code_driver
Xdf21 fn21 f21 fb21 vpwr 0 code_driver
Xdf22 fn22 f22 fb22 vpwr 0 code_driver
Xdf62 fn62 f62 fb62 vpwr 0 code_driver
Xdf63 fn63 f63 fb63 vpwr 0 code_driver
Xdf64 fn64 f64 fb64 vpwr 0 code_driver
Xdf65 fn65 f65 fb65 vpwr 0 code_driver
Xdf105 fn105 f105 fb105 vpwr 0 code_driver
Xdf106 fn106 f106 fb106 vpwr 0 code_driver
Xdf107 fn107 f107 fb107 vpwr 0 code_driver
Xdf108 fn108 f108 fb108 vpwr 0 code_driver
Xdf123 fn123 f123 fb123 vpwr 0 code_driver
Xdf124 fn124 f124 fb124 vpwr 0 code_driver
Xdf125 fn125 f125 fb125 vpwr 0 code_driver
Xdf126 fn126 f126 fb126 vpwr 0 code_driver
Xdc0 cn0 c0 c0_b vpwr 0 code_driver
Xdc1 cn1 c1 c1_b vpwr 0 code_driver
Xdc2 cn2 c2 c2_b vpwr 0 code_driver
Xdc3 cn3 c3 c3_b vpwr 0 code_driver
Xdc4 cn4 c4 c4_b vpwr 0 code_driver
Xdc5 cn5 c5 c5_b vpwr 0 code_driver
Xdc6 cn6 c6 c6_b vpwr 0 code_driver
Xdc7 cn7 c7 c7_b vpwr 0 code_driver
Xdc8 cn8 c8 c8_b vpwr 0 code_driver
Xdc9 cn9 c9 c9_b vpwr 0 code_driver
Xdc10 cn10 c10 c10_b vpwr 0 code_driver
Xdc11 cn11 c11 c11_b vpwr 0 code_driver
Xdc12 cn12 c12 c12_b vpwr 0 code_driver
Xdc13 cn13 c13 c13_b vpwr 0 code_driver
Xdc14 cn14 c14 c14_b vpwr 0 code_driver

* code wires, estimated
Cf0 f0 0 10f
Cf1 f1 0 10f
Cf2 f2 0 10f
Cf3 f3 0 10f
Cf19 f19 0 10f
Cf20 f20 0 10f
Cf21 f21 0 10f
Cf22 f22 0 10f
Cf62 f62 0 10f
Cf63 f63 0 10f
Cf64 f64 0 10f
Cf65 f65 0 10f
Cf105 f105 0 10f
Cf106 f106 0 10f
Cf107 f107 0 10f
Cf108 f108 0 10f
Cf123 f123 0 10f
Cf124 f124 0 10f
Cf125 f125 0 10f
Cf126 f126 0 10f
Cfb0 fb0 0 10f
Cfb1 fb1 0 10f
Cfb2 fb2 0 10f
Cfb3 fb3 0 10f
Cfb19 fb19 0 10f
Cfb20 fb20 0 10f
Cfb21 fb21 0 10f
Cfb22 fb22 0 10f
Cfb62 fb62 0 10f
Cfb63 fb63 0 10f
Cfb64 fb64 0 10f
Cfb65 fb65 0 10f
Cfb105 fb105 0 10f
Cfb106 fb106 0 10f
Cfb107 fb107 0 10f
Cfb108 fb108 0 10f
Cfb123 fb123 0 10f
Cfb124 fb124 0 10f
Cfb125 fb125 0 10f
Cfb126 fb126 0 10f
Cc0 c0 0 10f
Cc1 c1 0 10f
Cc2 c2 0 10f
Cc3 c3 0 10f
Cc4 c4 0 10f
Cc5 c5 0 10f
Cc6 c6 0 10f
Cc7 c7 0 10f
Cc8 c8 0 10f
Cc9 c9 0 10f
Cc10 c10 0 10f
Cc11 c11 0 10f
Cc12 c12 0 10f
Cc13 c13 0 10f
Cc14 c14 0 10f

* merged code wires, one driver copy at the count of wires each stands for
* g4: units 4 5 6 8 9 10 11 13 14 15 16 18
* g7: units 7 12 17
* g23: units 23 24 25 26 28 29 30 31 33 34 35 36 38 39 40 41 43 44 45 46 48 49 50 51 53 54 55 56 58 59 60 61
* g27: units 27 32 37 42 47 52 57
* g66: units 66 68 69 70 71 73 74 75 76 78 79 80 81 83 84 85 86 88 89 90 91 93 94 95 96 98 99 100 101 103 104
* g67: units 67 72 77 82 87 92 97 102
* g109: units 109 110 111 113 114 115 116 118 119 120 121
* g112: units 112 117 122
Xdrive_g4_MPB fb_g4 fine_g4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
Xdrive_g4_MNB fb_g4 fine_g4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12 mult=12
Xdrive_g4_MP f_g4 fb_g4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
Xdrive_g4_MN f_g4 fb_g4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=12 mult=12
Cwire_f_g4 f_g4 0 120f
Cwire_fb_g4 fb_g4 0 120f
Xdrive_g7_MPB fb_g7 fine_g7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g7_MNB fb_g7 fine_g7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Xdrive_g7_MP f_g7 fb_g7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g7_MN f_g7 fb_g7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Cwire_f_g7 f_g7 0 30f
Cwire_fb_g7 fb_g7 0 30f
Xdrive_g23_MPB fb_g23 fine_g23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
Xdrive_g23_MNB fb_g23 fine_g23 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
Xdrive_g23_MP f_g23 fb_g23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
Xdrive_g23_MN f_g23 fb_g23 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=32 mult=32
Cwire_f_g23 f_g23 0 320f
Cwire_fb_g23 fb_g23 0 320f
Xdrive_g27_MPB fb_g27 fine_g27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7
Xdrive_g27_MNB fb_g27 fine_g27 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=7 mult=7
Xdrive_g27_MP f_g27 fb_g27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7
Xdrive_g27_MN f_g27 fb_g27 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=7 mult=7
Cwire_f_g27 f_g27 0 70f
Cwire_fb_g27 fb_g27 0 70f
Xdrive_g66_MPB fb_g66 fine_g66 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31
Xdrive_g66_MNB fb_g66 fine_g66 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=31 mult=31
Xdrive_g66_MP f_g66 fb_g66 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31 mult=31
Xdrive_g66_MN f_g66 fb_g66 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=31 mult=31
Cwire_f_g66 f_g66 0 310f
Cwire_fb_g66 fb_g66 0 310f
Xdrive_g67_MPB fb_g67 fine_g67 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
Xdrive_g67_MNB fb_g67 fine_g67 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
Xdrive_g67_MP f_g67 fb_g67 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
Xdrive_g67_MN f_g67 fb_g67 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8 mult=8
Cwire_f_g67 f_g67 0 80f
Cwire_fb_g67 fb_g67 0 80f
Xdrive_g109_MPB fb_g109 fine_g109 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11
Xdrive_g109_MNB fb_g109 fine_g109 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=11 mult=11
Xdrive_g109_MP f_g109 fb_g109 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11
Xdrive_g109_MN f_g109 fb_g109 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=11 mult=11
Cwire_f_g109 f_g109 0 110f
Cwire_fb_g109 fb_g109 0 110f
Xdrive_g112_MPB fb_g112 fine_g112 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g112_MNB fb_g112 fine_g112 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Xdrive_g112_MP f_g112 fb_g112 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g112_MN f_g112 fb_g112 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Cwire_f_g112 f_g112 0 30f
Cwire_fb_g112 fb_g112 0 30f

.control
save v(l0) v(l1) v(vpwr) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(f19) v(f20) v(f21) v(f22)
+ v(f62) v(f63) v(f64) v(f65) v(f105) v(f106) v(f107) v(f108) v(f123) v(f124) v(f125) v(f126)
tran 5p 1.755750e-07 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata fine_bank_waves.txt v(l0) v(l1) v(vpwr) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(f19)
+ v(f20) v(f21) v(f22) v(f62) v(f63) v(f64) v(f65) v(f105) v(f106) v(f107) v(f108) v(f123) v(f124)
+ v(f125) v(f126)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
