* segment bench: one segment behind the line gate, rise and fall
.include $ROOT/spice/fine_bank.spice
.include $ROOT/spice/segment.spice

* Three pulses: codes at 0, then fine 127, then coarse 1. Every fine line and
* c0 come from a code driver, so the logic levels below are complemented.
.option method=trap

Vdd vpwr 0 {vdd}

* reference, 50 ohm source with 50 ps edges
Vref ref_a 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 3n)
Rsource ref_a ref 50
Cref ref 0 10f

* gate and L0 loads
Xgate ref 0 vpwr 0 l0 vpwr 0 line_gate
Xbank0 l0 fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all vpwr 0 fine_bank
Xpd0 l0 l0 early0 vpwr 0 pd
Xbuf0 l0 buf0 vpwr 0 tap_buffer

* segment and L1 loads
Xseg l0 l1 c0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all fine_all
+ vpwr 0 segment
Xcell1 l1 c0 vpwr cell1_fwd cell1_ret vpwr 0 coarse_cell
Xpd1 l1 l1 early1 vpwr 0 pd
Xbuf1 l1 buf1 vpwr 0 tap_buffer

* codes
Vfine fine_b 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd})
Vcoarse c0_b 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
Xdf fine_b fine_all vpwr 0 code_driver
Xdc c0_b c0 vpwr 0 code_driver

.control
save v(l0) v(l1) v(vpwr)
tran 2p 9.5n 0 10p
let h = v(vpwr)[0]/2
meas tran r0a when v(l0)=$&h rise=1
meas tran r1a when v(l1)=$&h rise=1
meas tran f0a when v(l0)=$&h fall=1
meas tran f1a when v(l1)=$&h fall=1
meas tran r0b when v(l0)=$&h rise=2
meas tran r1b when v(l1)=$&h rise=2
meas tran f0b when v(l0)=$&h fall=2
meas tran f1b when v(l1)=$&h fall=2
meas tran r0c when v(l0)=$&h rise=3
meas tran r1c when v(l1)=$&h rise=3
let rise_ps = (r1a - r0a)*1e12
let fall_ps = (f1a - f0a)*1e12
let rise_fine127_ps = (r1b - r0b)*1e12
let fall_fine127_ps = (f1b - f0b)*1e12
let rise_coarse1_ps = (r1c - r0c)*1e12
let unit_ps = (rise_fine127_ps - rise_ps)/127
let fine_range_coarse_steps = (rise_fine127_ps - rise_ps)/(rise_coarse1_ps - rise_ps)
print rise_ps
print fall_ps
print rise_fine127_ps
print fall_fine127_ps
print rise_coarse1_ps
print unit_ps
print fine_range_coarse_steps
.endc
.end
