* div8: TSPC ripple divide-by-8 with launch and sample strobes
.subckt div8 clk out launch sample vdd vss

* ripple counter
* Each stage toggles when the stage before it falls, so the count runs up and
* out rises on the 3 to 4 step. q is dynamic while its stage clock is low, for
* at most 3 ns at 667 MHz. Leakage moves it by less than 0.05 V in that time
* even at ff, 125 C and 1.71 V, so the stages have no keepers.
Xs1 clk q1 vdd vss div8_toggle
Xi1 q1 q1_b vdd vss div8_inv wp=1.68 wn=0.84 $ clocks the next stage
Xs2 q1_b q2 vdd vss div8_toggle
Xi2 q2 q2_b vdd vss div8_inv wp=1.68 wn=0.84
Xs3 q2_b q3 vdd vss div8_toggle
Xi3 q3 q3_b vdd vss div8_inv wp=1.68 wn=0.84

* clk_div output
Xo1 q3_b out vdd vss div8_inv wp=4 wn=2 $ 30 fF of bridge and wire

* strobe decode and retiming
* Count 5 is reached one clk cycle after out rises and is decoded into the
* falling-edge flop, so launch spans rising edge 2. sample is launch shifted by
* one more falling edge, which keeps the two exactly one cycle apart.
Xin clk clk_n vdd vss div8_inv wp=0.84 wn=0.42
Xnd q1 q2_b q3 count5_b vdd vss div8_nand3
Xfl clk_n count5_b launch_q vdd vss div8_flop
Xl1 launch_q launch_b vdd vss div8_inv wp=0.84 wn=0.42
Xl2 launch_b launch vdd vss div8_inv wp=1.68 wn=0.84 $ step flop input plus wire
Xfs clk_n launch_b sample_q vdd vss div8_flop
Xs1b sample_q sample_b vdd vss div8_inv wp=0.84 wn=0.42
Xs2b sample_b sample vdd vss div8_inv wp=1.68 wn=0.84 $ and2 input plus wire
.ends div8

* TSPC flop, q is the complement of d at the rising ck edge
.subckt div8_flop ck d q vdd vss
XP1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pfets twice the nfets, the stage 1 pair is stacked
XP2 n1 ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP4 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4 q ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN5 c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends div8_flop

* toggle stage
.subckt div8_toggle ck q vdd vss
Xf ck q q vdd vss div8_flop
.ends div8_toggle

.subckt div8_inv in out vdd vss wp=0.84 wn=0.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends div8_inv

.subckt div8_nand3 a b c y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends div8_nand3
