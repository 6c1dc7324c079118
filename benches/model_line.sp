* model bench: rise and fall delay of one segment at the fitting codes

.include @HEADER@
.include @NETLIST@
.option method=trap trtol=1 reltol=1e-4 klu

Vdd vpwr 0 @VDD@

* reference bursts, 50 ohm source with 50 ps edges
Vref ref_src 0 @REF_PWL@
Rsource ref_src ref 50
Cref ref 0 10f

* gate in run mode
Vrun run 0 @VDD@
Vtrial trial 0 0
Vstep step 0 0
Xgate ref step run trial l0 l0_inner vpwr 0 line_gate

* The first segment between L0 and L1, flattened, and the fine bank on L0. Every fine wire
* but f0 is joined with the wires that take the same levels in every slot and reach the same
* side of the bank, and each joined wire drives one unit at m = count in each bank.
@CELLS@

* L0: reference tap buffer with its capture flops lumped, detector dummy
Xbuf_ref l0 clk_ref vpwr 0 tap_buffer
Cload_ref clk_ref 0 55f
Xpd_l0 l0 l0 pd_l0 vpwr 0 pd

* L1: next segment input, quarter tap buffer with its capture flops lumped, detector dummy
Xcell_next l1 c0 vpwr next_fwd next_ret vpwr 0 entry_cell
Xbuf_quarter l1 clk_q vpwr 0 tap_buffer
Cload_quarter clk_q 0 55f
Xpd_l1 l1 l1 pd_l1 vpwr 0 pd

* controller clock
Vclk_div clk_div_src 0 @CLK_PWL@
Rclk_div clk_div_src clk_div 50
Cclk_div clk_div 0 5f

* code levels and drivers
* f0 and c0 come from kit flops on clk_div, so their wires time the whole path from
* the controller clock edge to the line. The other wires come from sources, and each joined
* fine wire has its driver and wire estimate at m = count.
@CODES@

.control
set num_threads=1
save v(ref) v(l0) v(l1) v(clk_div) v(f0) v(c0)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @OUTPUT@ v(ref) v(l0) v(l1) v(clk_div) v(f0) v(c0)
.endc
.end
