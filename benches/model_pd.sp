* model bench: detector decision against skew

.include @HEADER@
.include @NETLIST@
.option method=trap

Vdd vpwr 0 @VDD@

* line output and detector clock, both through a copy of the tap-node stage
Vdsrc dsrc 0 @DATA_PWL@
Vcsrc csrc 0 @CLOCK_PWL@
Rds dsrc dgen 50
Rcs csrc cgen 50
XDI dgen l4 vpwr 0 tap_stage
XCI cgen p0 vpwr 0 tap_stage

* fine bank at a middle code, segment or dummy input and tap buffer input
XCL4 l4 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCP0 p0 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* detector, its cross dummy and the controller input
XDUT p0 l4 early vpwr 0 pd
XDUMMY l4 p0 early_dummy vpwr 0 pd
XCE early 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.subckt tap_stage in out vdd vss
XP1 drive in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XN2 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends tap_stage

.control
set num_threads=1
save v(p0) v(l4) v(early)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(p0) v(l4) v(early)
.endc
.end
