* line_gate: run/trial NAND-NAND mux with the tap-node output stage
.subckt line_gate ref step run trial out vdd vss

* ref and run, sized as the coarse cell NANDs
XAP1 sel_ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAP2 sel_ref run vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN1 sel_ref ref ref_x vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 ref_x run vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step and trial
XBP1 sel_step step vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 sel_step trial vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 sel_step step step_x vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 step_x trial vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* merge
XMP1 merged sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 merged sel_step vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 merged sel_ref merge_x vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 merge_x sel_step vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, matched to the segment's
XOP1 drive merged vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XON1 drive merged vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XOP2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XON2 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends
