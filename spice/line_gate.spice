* line_gate: run/trial NAND-NAND mux with the tap-node output stage
.subckt line_gate ref step run trial out inner vdd vss

* The controller's selects change at no fixed phase of the reference, so each one passes a
* latch that is open only while ref is low. A switch between run and trial then never cuts a
* reference pulse at L0. A select that reaches the latch within about its own delay of the
* rising ref edge still races that edge.

* latch clock
XRBP ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size on the ref net, four 0.42 um gates of load
XRBN ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet

* run latch, open while ref is low
XRIN run ref_b run_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it only fills the latch node
XRIP run ref run_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the nfet, so the latch passes the whole swing
XRMP run_mb run_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, for a mid-supply threshold
XRMN run_mb run_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XRKP run_k run_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper at least width, it only holds the node while ref is high
XRKN run_k run_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the keeper pfet
XRFN run_k ref run_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed only while ref is high
XRFP run_k ref_b run_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the nfet
XROP run_held run_mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 1 um NAND input and its wire
XRON run_held run_mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* trial latch, open while ref is low
XTIN trial ref_b trial_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it only fills the latch node
XTIP trial ref trial_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the nfet, so the latch passes the whole swing
XTMP trial_mb trial_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, for a mid-supply threshold
XTMN trial_mb trial_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XTKP trial_k trial_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper at least width, it only holds the node while ref is high
XTKN trial_k trial_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the keeper pfet
XTFN trial_k ref trial_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed only while ref is high
XTFP trial_k ref_b trial_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the nfet
XTOP trial_held trial_mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 1 um NAND input and its wire
XTON trial_held trial_mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* ref and run, sized as the coarse cell NANDs
XAP1 sel_ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a coarse cell NAND, fanout of one 2.5 um merge input
XAP2 sel_ref run_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XAP1
XAN1 sel_ref ref ref_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pfets, lvt for the delay path
XAN2 ref_x run_held vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XAN1

* step and trial
XBP1 sel_step step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref NAND, so a trial edge takes the same path time
XBP2 sel_step trial_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XBP1
XBN1 sel_step step step_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pfets
XBN2 step_x trial_held vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XBN1

* merge, 2.5 um like the entry cell's return NAND, which drives the same stage
XMP1 merged sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ into the tap stage's 7.5 um at a fanout of three
XMP2 merged sel_step vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMP1
XMN1 merged sel_ref merge_x vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the pfets, series pair
XMN2 merge_x sel_step vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMN1

* tap node driver, shared with the segments
Xstage merged out inner vdd vss tap_stage
.ends
