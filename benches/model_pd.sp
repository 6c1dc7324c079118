* model bench: detector decision against skew

.include @HEADER@
.include @NETLIST@
.option method=trap trtol=1 reltol=1e-4

Vdd vpwr 0 @VDD@

* line output and detector clock, both through a copy of the tap-node stage
Vdsrc dsrc 0 @DATA_PWL@
Vcsrc csrc 0 @CLOCK_PWL@
Rds dsrc dgen 50
Rcs csrc cgen 50
XDI dgen l4 l4_inner vpwr 0 tap_stage
XCI cgen p0 p0_inner vpwr 0 tap_stage

* fine bank at a middle code, segment or dummy input and tap buffer input
XCL4 l4 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCP0 p0 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* inner units of the bank at a middle code
XCL4_inner l4_inner 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCP0_inner p0_inner 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* detector, its cross dummy and the controller input
XDUT p0 l4 early vpwr 0 pd
XDUMMY l4 p0 early_dummy vpwr 0 pd
XCE early 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.control
set num_threads=1
save v(p0) v(l4) v(early)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(p0) v(l4) v(early)
.endc
.end
