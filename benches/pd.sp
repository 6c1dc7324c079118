* pd bench: skew sweep of the bang-bang detector

.param skew_start=-40p skew_step=1p
.option method=trap trtol=1 reltol=1e-4

Vdd vdd 0 {vdd}
Vpd vdd_pd 0 {vdd}
Vdummy vdd_dummy 0 {vdd}
Vss vss 0 0

* sources
* Line output at 800 MHz, and a detector clock that slips by skew_step on every
* controller cycle, so one transient steps the skew across the whole sweep.
Vdsrc dsrc 0 PULSE(0 {vdd} 0 50p 50p 575p 1.25n)
Vcsrc csrc 0 PULSE(0 {vdd} {10n+skew_start} 50p 50p 575p {10n+skew_step})
Rds dsrc dgen 50
Rcs csrc cgen 50

* tap-node drivers
* Both nets are driven by the tap stage and carry an estimate of the fine
* bank at a middle code, the segment or dummy input and the tap buffer input.
* The stage's inner node carries the bank's inner units at a middle code.
XDI dgen l4 l4_inner vdd vss tap_stage
XCI cgen p0 p0_inner vdd vss tap_stage
XCL4 l4 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCP0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCL4_inner l4_inner vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCP0_inner p0_inner vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* detector and its cross dummy
* The zero-volt sources meter the pin charge for the input capacitances. The
* dummy fires on every reference cycle and has its own supply for that reason.
Vimd l4 dpin 0
Vimc p0 cpin 0
XDUT cpin dpin early vdd_pd vss pd
XDUMMY l4 p0 early_dummy vdd_dummy vss pd

* controller input
XCE early vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.control
set wr_singlescale
set wr_vecnames
let npulse = 81
let tstop = 10n*(npulse+1) + 2n
tran 1p $&tstop 0 5p
wrdata pd_sweep.txt v(p0) v(l4) v(early) v(xdut.outp) v(xdut.outn) i(vimc) i(vimd) i(vpd) i(vdummy)

* clk-to-early
* The clock moves to 150 ps after the rising and then after the falling edge
* of d in turn, so early toggles on every decision.
let vsup = v(vdd)[0]
alter @vcsrc[pulse] = [ 0 $&vsup 10.15e-9 50e-12 50e-12 575e-12 10.625e-9 ]
tran 1p 75n 0 5p
wrdata pd_toggle.txt v(p0) v(early)
shell python3 $ROOT/benches/run_cost.py --probe
.endc
.end
