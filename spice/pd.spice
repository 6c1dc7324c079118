* pd: StrongARM bang-bang detector with NAND SR latch
.subckt pd clk d early vdd vss

* input buffer and reference side
* The SA compares buffered d with its complement rather than with a fixed
* mid-rail reference. With a fixed reference the SA was slow whenever d was low,
* and d still won when it arrived 150 ps after clk.
* The buffer delay also centres the decision on the clk edge, because the SA
* itself samples some 20 ps after clk crosses mid-rail.
XBIP d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the tap node
XBIN d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBTP d_t d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel sets the d delay that cancels the SA sampling delay
XBTN d_t d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail and input pair
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail twice the input pair for a fast start
XM1 x1 d_t tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the buffer, offset here is timing rather than mismatch
XM2 x2 d_b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative latch
XM3 outp outn x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet pair stronger than the pfet pair for fast regeneration
XM4 outn outp x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch source bridge
* d moves during evaluation by design, and when it turns off the input that
* had been winning, that side of the latch loses its ground path and the SA can
* sit half-resolved for the whole clk pulse. Shorting x1 to x2 once the outputs
* have split gives the latch a common source, so it always completes.
XCD1P clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD1N clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD2P clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel delays the bridge until the outputs split
XCD2N clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX x1 clk_d x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XMP1 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, precharge has at least half a cycle
XMP2 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch, set by outp low
XLA1 early outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal loads on outp and outn
XLA2 early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds early high, as wide as XLA1
XLA3 early outp sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair at the pfet width, for about equal rise and fall
XLA4 sa early_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB1 early_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB2 early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3 early_b outn sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB4 sb early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pd
