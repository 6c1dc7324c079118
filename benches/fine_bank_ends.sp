* fine_bank_ends bench, written by benches/gen_fine_bank.py: one segment under the 800 MHz clock, code wires of one waveform merged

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
+ 1.321250e-07 0 1.327000e-07 0 1.327500e-07 {vdd}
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
Xseg_bank_unit2 seg_inner f2 fb2 vpwr 0 fine_unit
Xseg_bank_unit6 l1 f6 fb6 vpwr 0 fine_unit
Xseg_bank_unit7 seg_inner f7 fb7 vpwr 0 fine_unit
Xseg_bank_unit8 l1 f8 fb8 vpwr 0 fine_unit
Xseg_bank_unit11 l1 f11 fb11 vpwr 0 fine_unit
Xseg_bank_unit12 seg_inner f12 fb12 vpwr 0 fine_unit
Xseg_bank_unit13 l1 f13 fb13 vpwr 0 fine_unit
Xseg_bank_unit16 l1 f16 fb16 vpwr 0 fine_unit
Xseg_bank_unit17 seg_inner f17 fb17 vpwr 0 fine_unit
Xseg_bank_unit18 l1 f18 fb18 vpwr 0 fine_unit
Xseg_bank_unit21 l1 f21 fb21 vpwr 0 fine_unit
Xseg_bank_unit22 seg_inner f22 fb22 vpwr 0 fine_unit
Xseg_bank_unit111 l1 f111 fb111 vpwr 0 fine_unit
Xseg_bank_unit112 seg_inner f112 fb112 vpwr 0 fine_unit
Xseg_bank_unit113 l1 f113 fb113 vpwr 0 fine_unit
Xseg_bank_unit116 l1 f116 fb116 vpwr 0 fine_unit
Xseg_bank_unit117 seg_inner f117 fb117 vpwr 0 fine_unit
Xseg_bank_unit118 l1 f118 fb118 vpwr 0 fine_unit
Xseg_bank_unit121 l1 f121 fb121 vpwr 0 fine_unit
Xseg_bank_unit122 seg_inner f122 fb122 vpwr 0 fine_unit
Xseg_bank_unit123 l1 f123 fb123 vpwr 0 fine_unit
Xseg_bank_g0_node_SN l1 f_g0 seg_bank_g0_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=5 mult=5
Xseg_bank_g0_node_SP l1 fb_g0 seg_bank_g0_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=5 mult=5
Xseg_bank_g0_node_C vpwr seg_bank_g0_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=5 mult=5
Xseg_bank_g114_node_SN l1 f_g114 seg_bank_g114_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g114_node_SP l1 fb_g114 seg_bank_g114_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g114_node_C vpwr seg_bank_g114_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xseg_bank_g119_node_SN l1 f_g119 seg_bank_g119_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g119_node_SP l1 fb_g119 seg_bank_g119_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g119_node_C vpwr seg_bank_g119_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xseg_bank_g124_node_SN l1 f_g124 seg_bank_g124_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g124_node_SP l1 fb_g124 seg_bank_g124_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xseg_bank_g124_node_C vpwr seg_bank_g124_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Xseg_bank_g14_node_SN l1 f_g14 seg_bank_g14_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g14_node_SP l1 fb_g14 seg_bank_g14_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g14_node_C vpwr seg_bank_g14_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xseg_bank_g19_node_SN l1 f_g19 seg_bank_g19_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g19_node_SP l1 fb_g19 seg_bank_g19_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g19_node_C vpwr seg_bank_g19_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xseg_bank_g23_node_SN l1 f_g23 seg_bank_g23_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=71 mult=71
Xseg_bank_g23_node_SP l1 fb_g23 seg_bank_g23_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=71 mult=71
Xseg_bank_g23_node_C vpwr seg_bank_g23_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=71 mult=71
Xseg_bank_g27_inner_SN seg_inner f_g27 seg_bank_g27_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=17 mult=17
Xseg_bank_g27_inner_SP seg_inner fb_g27 seg_bank_g27_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=17 mult=17
Xseg_bank_g27_inner_C vpwr seg_bank_g27_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=17 mult=17
Xseg_bank_g9_node_SN l1 f_g9 seg_bank_g9_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g9_node_SP l1 fb_g9 seg_bank_g9_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xseg_bank_g9_node_C vpwr seg_bank_g9_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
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
Xbank_l0_unit2 l0_inner f2 fb2 vpwr 0 fine_unit
Xbank_l0_unit6 l0 f6 fb6 vpwr 0 fine_unit
Xbank_l0_unit7 l0_inner f7 fb7 vpwr 0 fine_unit
Xbank_l0_unit8 l0 f8 fb8 vpwr 0 fine_unit
Xbank_l0_unit11 l0 f11 fb11 vpwr 0 fine_unit
Xbank_l0_unit12 l0_inner f12 fb12 vpwr 0 fine_unit
Xbank_l0_unit13 l0 f13 fb13 vpwr 0 fine_unit
Xbank_l0_unit16 l0 f16 fb16 vpwr 0 fine_unit
Xbank_l0_unit17 l0_inner f17 fb17 vpwr 0 fine_unit
Xbank_l0_unit18 l0 f18 fb18 vpwr 0 fine_unit
Xbank_l0_unit21 l0 f21 fb21 vpwr 0 fine_unit
Xbank_l0_unit22 l0_inner f22 fb22 vpwr 0 fine_unit
Xbank_l0_unit111 l0 f111 fb111 vpwr 0 fine_unit
Xbank_l0_unit112 l0_inner f112 fb112 vpwr 0 fine_unit
Xbank_l0_unit113 l0 f113 fb113 vpwr 0 fine_unit
Xbank_l0_unit116 l0 f116 fb116 vpwr 0 fine_unit
Xbank_l0_unit117 l0_inner f117 fb117 vpwr 0 fine_unit
Xbank_l0_unit118 l0 f118 fb118 vpwr 0 fine_unit
Xbank_l0_unit121 l0 f121 fb121 vpwr 0 fine_unit
Xbank_l0_unit122 l0_inner f122 fb122 vpwr 0 fine_unit
Xbank_l0_unit123 l0 f123 fb123 vpwr 0 fine_unit
Xbank_l0_g0_node_SN l0 f_g0 bank_l0_g0_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=5 mult=5
Xbank_l0_g0_node_SP l0 fb_g0 bank_l0_g0_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=5 mult=5
Xbank_l0_g0_node_C vpwr bank_l0_g0_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=5 mult=5
Xbank_l0_g114_node_SN l0 f_g114 bank_l0_g114_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g114_node_SP l0 fb_g114 bank_l0_g114_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g114_node_C vpwr bank_l0_g114_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xbank_l0_g119_node_SN l0 f_g119 bank_l0_g119_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g119_node_SP l0 fb_g119 bank_l0_g119_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g119_node_C vpwr bank_l0_g119_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xbank_l0_g124_node_SN l0 f_g124 bank_l0_g124_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g124_node_SP l0 fb_g124 bank_l0_g124_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=3 mult=3
Xbank_l0_g124_node_C vpwr bank_l0_g124_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=3 mult=3
Xbank_l0_g14_node_SN l0 f_g14 bank_l0_g14_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g14_node_SP l0 fb_g14 bank_l0_g14_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g14_node_C vpwr bank_l0_g14_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xbank_l0_g19_node_SN l0 f_g19 bank_l0_g19_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g19_node_SP l0 fb_g19 bank_l0_g19_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g19_node_C vpwr bank_l0_g19_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
Xbank_l0_g23_node_SN l0 f_g23 bank_l0_g23_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=71 mult=71
Xbank_l0_g23_node_SP l0 fb_g23 bank_l0_g23_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=71 mult=71
Xbank_l0_g23_node_C vpwr bank_l0_g23_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=71 mult=71
Xbank_l0_g27_inner_SN l0_inner f_g27 bank_l0_g27_inner_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=17 mult=17
Xbank_l0_g27_inner_SP l0_inner fb_g27 bank_l0_g27_inner_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=17 mult=17
Xbank_l0_g27_inner_C vpwr bank_l0_g27_inner_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=17 mult=17
Xbank_l0_g9_node_SN l0 f_g9 bank_l0_g9_node_mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g9_node_SP l0 fb_g9 bank_l0_g9_node_mid vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 m=2 mult=2
Xbank_l0_g9_node_C vpwr bank_l0_g9_node_mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.061 as=0.061 pd=0.71 ps=0.71 m=2 mult=2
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
Vf2 fn2 0 pwl(
+ 0.000000e+00 {vdd}
+ )
Vf6 fn6 0 pwl(
+ 0.000000e+00 {vdd}
+ )
Vf7 fn7 0 pwl(
+ 0.000000e+00 0 3.875000e-09 0 3.925000e-09 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 4.450000e-08 0 4.455000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 8.887500e-08 0 8.892500e-08 {vdd}
+ )
Vf8 fn8 0 pwl(
+ 0.000000e+00 0 7.000000e-09 0 7.050000e-09 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 4.762500e-08 0 4.767500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.200000e-08 0 9.205000e-08 {vdd}
+ )
Vf11 fn11 0 pwl(
+ 0.000000e+00 0 7.000000e-09 0 7.050000e-09 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 4.762500e-08 0 4.767500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.200000e-08 0 9.205000e-08 {vdd}
+ )
Vf12 fn12 0 pwl(
+ 0.000000e+00 0 1.012500e-08 0 1.017500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 5.075000e-08 0 5.080000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.512500e-08 0 9.517500e-08 {vdd}
+ )
Vf13 fn13 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 5.387500e-08 0 5.392500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.825000e-08 0 9.830000e-08 {vdd}
+ )
Vf16 fn16 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 5.387500e-08 0 5.392500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.825000e-08 0 9.830000e-08 {vdd}
+ )
Vf17 fn17 0 pwl(
+ 0.000000e+00 0 1.637500e-08 0 1.642500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 5.700000e-08 0 5.705000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.013750e-07 0 1.014250e-07 {vdd}
+ )
Vf18 fn18 0 pwl(
+ 0.000000e+00 0 1.950000e-08 0 1.955000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.012500e-08 0 6.017500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.045000e-07 0 1.045500e-07 {vdd}
+ )
Vf21 fn21 0 pwl(
+ 0.000000e+00 0 1.950000e-08 0 1.955000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.012500e-08 0 6.017500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.045000e-07 0 1.045500e-07 {vdd}
+ )
Vf22 fn22 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.325000e-08 0 6.330000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.076250e-07 0 1.076750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf111 fn111 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.325000e-08 0 6.330000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.076250e-07 0 1.076750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf112 fn112 0 pwl(
+ 0.000000e+00 0 2.575000e-08 0 2.580000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.700000e-08 0 6.705000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.113750e-07 0 1.114250e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf113 fn113 0 pwl(
+ 0.000000e+00 0 2.887500e-08 0 2.892500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.075000e-08 0 7.080000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.151250e-07 0 1.151750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf116 fn116 0 pwl(
+ 0.000000e+00 0 2.887500e-08 0 2.892500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.075000e-08 0 7.080000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.151250e-07 0 1.151750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf117 fn117 0 pwl(
+ 0.000000e+00 0 3.200000e-08 0 3.205000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.450000e-08 0 7.455000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.188750e-07 0 1.189250e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf118 fn118 0 pwl(
+ 0.000000e+00 0 3.512500e-08 0 3.517500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.825000e-08 0 7.830000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.226250e-07 0 1.226750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf121 fn121 0 pwl(
+ 0.000000e+00 0 3.512500e-08 0 3.517500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.825000e-08 0 7.830000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.226250e-07 0 1.226750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf122 fn122 0 pwl(
+ 0.000000e+00 0 3.825000e-08 0 3.830000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 8.200000e-08 0 8.205000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.263750e-07 0 1.264250e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vf123 fn123 0 pwl(
+ 0.000000e+00 0
+ )
Vfine_g0 fine_g0 0 pwl(
+ 0.000000e+00 {vdd}
+ )
Vfine_g9 fine_g9 0 pwl(
+ 0.000000e+00 0 7.000000e-09 0 7.050000e-09 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 4.762500e-08 0 4.767500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.200000e-08 0 9.205000e-08 {vdd}
+ )
Vfine_g14 fine_g14 0 pwl(
+ 0.000000e+00 0 1.325000e-08 0 1.330000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 5.387500e-08 0 5.392500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 9.825000e-08 0 9.830000e-08 {vdd}
+ )
Vfine_g19 fine_g19 0 pwl(
+ 0.000000e+00 0 1.950000e-08 0 1.955000e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.012500e-08 0 6.017500e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.045000e-07 0 1.045500e-07 {vdd}
+ )
Vfine_g23 fine_g23 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.325000e-08 0 6.330000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.076250e-07 0 1.076750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vfine_g27 fine_g27 0 pwl(
+ 0.000000e+00 0 2.262500e-08 0 2.267500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 6.325000e-08 0 6.330000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.076250e-07 0 1.076750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vfine_g114 fine_g114 0 pwl(
+ 0.000000e+00 0 2.887500e-08 0 2.892500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.075000e-08 0 7.080000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.151250e-07 0 1.151750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vfine_g119 fine_g119 0 pwl(
+ 0.000000e+00 0 3.512500e-08 0 3.517500e-08 {vdd} 4.137500e-08 {vdd}
+ 4.142500e-08 0 7.825000e-08 0 7.830000e-08 {vdd} 8.575000e-08 {vdd}
+ 8.580000e-08 0 1.226250e-07 0 1.226750e-07 {vdd} 1.301250e-07 {vdd}
+ 1.301750e-07 0
+ )
Vfine_g124 fine_g124 0 pwl(
+ 0.000000e+00 0
+ )
Vc0 cn0 0 pwl(
+ 0.000000e+00 0 4.137500e-08 0 4.142500e-08 {vdd}
+ )
Vc1 cn1 0 pwl(
+ 0.000000e+00 0 8.575000e-08 0 8.580000e-08 {vdd}
+ )
Vc2 cn2 0 pwl(
+ 0.000000e+00 0 1.301250e-07 0 1.301750e-07 {vdd}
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
Xdf2 fn2 f2 fb2 vpwr 0 code_driver
Xdf6 fn6 f6 fb6 vpwr 0 code_driver
Xdf7 fn7 f7 fb7 vpwr 0 code_driver
Xdf8 fn8 f8 fb8 vpwr 0 code_driver
Xdf11 fn11 f11 fb11 vpwr 0 code_driver
Xdf12 fn12 f12 fb12 vpwr 0 code_driver
Xdf13 fn13 f13 fb13 vpwr 0 code_driver
Xdf16 fn16 f16 fb16 vpwr 0 code_driver
Xdf17 fn17 f17 fb17 vpwr 0 code_driver
Xdf18 fn18 f18 fb18 vpwr 0 code_driver
Xdf21 fn21 f21 fb21 vpwr 0 code_driver
Xdf22 fn22 f22 fb22 vpwr 0 code_driver
Xdf111 fn111 f111 fb111 vpwr 0 code_driver
Xdf112 fn112 f112 fb112 vpwr 0 code_driver
Xdf113 fn113 f113 fb113 vpwr 0 code_driver
Xdf116 fn116 f116 fb116 vpwr 0 code_driver
Xdf117 fn117 f117 fb117 vpwr 0 code_driver
Xdf118 fn118 f118 fb118 vpwr 0 code_driver
Xdf121 fn121 f121 fb121 vpwr 0 code_driver
Xdf122 fn122 f122 fb122 vpwr 0 code_driver
Xdf123 fn123 f123 fb123 vpwr 0 code_driver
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
Cf2 f2 0 10f
Cf6 f6 0 10f
Cf7 f7 0 10f
Cf8 f8 0 10f
Cf11 f11 0 10f
Cf12 f12 0 10f
Cf13 f13 0 10f
Cf16 f16 0 10f
Cf17 f17 0 10f
Cf18 f18 0 10f
Cf21 f21 0 10f
Cf22 f22 0 10f
Cf111 f111 0 10f
Cf112 f112 0 10f
Cf113 f113 0 10f
Cf116 f116 0 10f
Cf117 f117 0 10f
Cf118 f118 0 10f
Cf121 f121 0 10f
Cf122 f122 0 10f
Cf123 f123 0 10f
Cfb2 fb2 0 10f
Cfb6 fb6 0 10f
Cfb7 fb7 0 10f
Cfb8 fb8 0 10f
Cfb11 fb11 0 10f
Cfb12 fb12 0 10f
Cfb13 fb13 0 10f
Cfb16 fb16 0 10f
Cfb17 fb17 0 10f
Cfb18 fb18 0 10f
Cfb21 fb21 0 10f
Cfb22 fb22 0 10f
Cfb111 fb111 0 10f
Cfb112 fb112 0 10f
Cfb113 fb113 0 10f
Cfb116 fb116 0 10f
Cfb117 fb117 0 10f
Cfb118 fb118 0 10f
Cfb121 fb121 0 10f
Cfb122 fb122 0 10f
Cfb123 fb123 0 10f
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
* g0: units 0 1 3 4 5
* g9: units 9 10
* g14: units 14 15
* g19: units 19 20
* g23: units 23 24 25 26 28 29 30 31 33 34 35 36 38 39 40 41 43 44 45 46 48 49 50 51 53 54 55 56 58 59 60 61 63 64 65 66 68 69 70 71 73 74 75 76 78 79 80 81 83 84 85 86 88 89 90 91 93 94 95 96 98 99 100 101 103 104 105 106 108 109 110
* g27: units 27 32 37 42 47 52 57 62 67 72 77 82 87 92 97 102 107
* g114: units 114 115
* g119: units 119 120
* g124: units 124 125 126
Xdrive_g0_MPB fb_g0 fine_g0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
Xdrive_g0_MNB fb_g0 fine_g0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=5 mult=5
Xdrive_g0_MP f_g0 fb_g0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
Xdrive_g0_MN f_g0 fb_g0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=5 mult=5
Cwire_f_g0 f_g0 0 50f
Cwire_fb_g0 fb_g0 0 50f
Xdrive_g9_MPB fb_g9 fine_g9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g9_MNB fb_g9 fine_g9 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Xdrive_g9_MP f_g9 fb_g9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g9_MN f_g9 fb_g9 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Cwire_f_g9 f_g9 0 20f
Cwire_fb_g9 fb_g9 0 20f
Xdrive_g14_MPB fb_g14 fine_g14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g14_MNB fb_g14 fine_g14 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Xdrive_g14_MP f_g14 fb_g14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g14_MN f_g14 fb_g14 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Cwire_f_g14 f_g14 0 20f
Cwire_fb_g14 fb_g14 0 20f
Xdrive_g19_MPB fb_g19 fine_g19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g19_MNB fb_g19 fine_g19 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Xdrive_g19_MP f_g19 fb_g19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g19_MN f_g19 fb_g19 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Cwire_f_g19 f_g19 0 20f
Cwire_fb_g19 fb_g19 0 20f
Xdrive_g23_MPB fb_g23 fine_g23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=71 mult=71
Xdrive_g23_MNB fb_g23 fine_g23 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=71 mult=71
Xdrive_g23_MP f_g23 fb_g23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=71 mult=71
Xdrive_g23_MN f_g23 fb_g23 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=71 mult=71
Cwire_f_g23 f_g23 0 710f
Cwire_fb_g23 fb_g23 0 710f
Xdrive_g27_MPB fb_g27 fine_g27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 mult=17
Xdrive_g27_MNB fb_g27 fine_g27 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=17 mult=17
Xdrive_g27_MP f_g27 fb_g27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 mult=17
Xdrive_g27_MN f_g27 fb_g27 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=17 mult=17
Cwire_f_g27 f_g27 0 170f
Cwire_fb_g27 fb_g27 0 170f
Xdrive_g114_MPB fb_g114 fine_g114 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g114_MNB fb_g114 fine_g114 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Xdrive_g114_MP f_g114 fb_g114 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g114_MN f_g114 fb_g114 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Cwire_f_g114 f_g114 0 20f
Cwire_fb_g114 fb_g114 0 20f
Xdrive_g119_MPB fb_g119 fine_g119 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g119_MNB fb_g119 fine_g119 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Xdrive_g119_MP f_g119 fb_g119 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xdrive_g119_MN f_g119 fb_g119 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
Cwire_f_g119 f_g119 0 20f
Cwire_fb_g119 fb_g119 0 20f
Xdrive_g124_MPB fb_g124 fine_g124 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g124_MNB fb_g124 fine_g124 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Xdrive_g124_MP f_g124 fb_g124 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
Xdrive_g124_MN f_g124 fb_g124 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=3 mult=3
Cwire_f_g124 f_g124 0 30f
Cwire_fb_g124 fb_g124 0 30f

.control
save v(l0) v(l1) v(vpwr) v(c0) v(c1) v(c2) v(f6) v(f7) v(f8) v(f11) v(f12) v(f13) v(f16) v(f17)
+ v(f18) v(f21) v(f22) v(f111) v(f112) v(f113) v(f116) v(f117) v(f118) v(f121) v(f122) v(f123)
tran 5p 1.343250e-07 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata fine_bank_waves.txt v(l0) v(l1) v(vpwr) v(c0) v(c1) v(c2) v(f6) v(f7) v(f8) v(f11) v(f12)
+ v(f13) v(f16) v(f17) v(f18) v(f21) v(f22) v(f111) v(f112) v(f113) v(f116) v(f117) v(f118) v(f121)
+ v(f122) v(f123)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
