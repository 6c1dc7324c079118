* line_gate: run/trial NAND-NAND mux with the tap-node output stage
.subckt line_gate ref step run trial out inner vdd vss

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

* merge, 2.5 um like the return NAND of a segment's cell 0, which drives the same stage
XMP1 merged sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP2 merged sel_step vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN1 merged sel_ref merge_x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN2 merge_x sel_step vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* tap node driver, shared with the segments
Xstage merged out inner vdd vss tap_stage
.ends
