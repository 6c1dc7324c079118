* pd bench: skew sweep of the bang-bang detector

.param skew_start=-40p skew_step=1p
.option method=trap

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
* Both nets copy the segment output stage and carry an estimate of the fine
* bank at a middle code, the segment or dummy input and the tap buffer input.
XDI dgen l4 vdd vss tap_stage
XCI cgen p0 vdd vss tap_stage
XCL4 l4 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCP0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* detector and its cross dummy
* The zero-volt sources meter the pin charge for the input capacitances. The
* dummy fires on every reference cycle and has its own supply for that reason.
Vimd l4 dpin 0
Vimc p0 cpin 0
XDUT cpin dpin early vdd_pd vss pd
XDUMMY l4 p0 early_dummy vdd_dummy vss pd

* controller input
XCE early vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.subckt tap_stage in out vdd vss
XP1 drive in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XN2 out drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends tap_stage

.control
let npulse = 81
let tstop = 10n*(npulse+1) + 2n
tran 1p $&tstop 0 5p

let vsup = v(vdd)[0]
let half = vsup/2
let sep = abs(v(xdut.outp)-v(xdut.outn))

* input capacitance, from the charge of one rising edge
let tclk0 = -99
let td0 = -99
let e10 = -99
let e90 = -99
let qclk = 99
let qd = 99
let ipd = 99
let idummy = 99
meas tran tclk0 when v(p0)=$&half rise=1
let t1 = tclk0 - 200p
let t2 = tclk0 + 300p
meas tran qclk integ i(vimc) from=$&t1 to=$&t2
let tdin = tclk0 + 5*1.25n
meas tran td0 when v(l4)=$&half rise=1 from=$&tdin
let t1 = td0 - 200p
let t2 = td0 + 300p
meas tran qd integ i(vimd) from=$&t1 to=$&t2

* tap edge and supply
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran e10 when v(l4)=$&v10 rise=2
meas tran e90 when v(l4)=$&v90 rise=2
let t1 = tclk0 + 10n
let t2 = tclk0 + 50n
meas tran ipd avg i(vpd) from=$&t1 to=$&t2
meas tran idummy avg i(vdummy) from=$&t1 to=$&t2

* one decision per controller cycle
let skew = 0*vector(npulse)
let decision = 0*vector(npulse)
let late = 0*vector(npulse)
let resolve_max = 0
let hold_errors = 0
let hold_droop = 0
let bad = 0
if (tclk0 < -9) | (td0 < -9) | (e10 < -9) | (e90 < -9)
  let bad = bad + 1
end
if (qclk > 9) | (qd > 9) | (ipd > 9) | (idummy > 9)
  let bad = bad + 1
end
let k = 0
while k < npulse
  let kr = k + 1
  let tc = -99
  let tf = -99
  let td = -99
  let ehi = -99
  let elo = -99
  let tres = -99
  meas tran tc when v(p0)=$&half rise=$&kr
  meas tran tf when v(p0)=$&half fall=1 from=$&tc
  let t1 = tc - 600p
  meas tran td when v(l4)=$&half rise=1 from=$&t1
  let t1 = tc + 1n
  let t2 = tc + 9n
  meas tran ehi max v(early) from=$&t1 to=$&t2
  meas tran elo min v(early) from=$&t1 to=$&t2
  meas tran tres when sep=$&half rise=1 from=$&tc
  if (tc < -9) | (tf < -9) | (td < -9) | (ehi < -9) | (elo < -9) | (tres < -9)
    let bad = bad + 1
  end
  let skew[k] = tc - td
  if tres - tc > resolve_max
    let resolve_max = tres - tc
  end
  if tres > tf
    let late[k] = 1
  end
  if (ehi > half) & (elo > half)
    let decision[k] = 1
    let droop = vsup - elo
  else
    let droop = ehi
  end
  if (ehi > half) & (elo < half)
    let hold_errors = hold_errors + 1
  end
  if droop > hold_droop
    let hold_droop = droop
  end
  let k = k + 1
end

* offset and window
* The offset is the mid-point between the last late and the first early
* decision. An SA still unresolved when clk falls is precharged and leaves the
* latch with its old value, so the window spans every decision that resolves
* after the clk pulse or lies out of order, plus one step.
let first_high = npulse
let last_low = -1
let k = 0
while k < npulse
  if (decision[k] > 0.5) & (first_high eq npulse)
    let first_high = k
  end
  if decision[k] < 0.5
    let last_low = k
  end
  let k = k + 1
end
let step = (skew[npulse-1]-skew[0])/(npulse-1)
let wlo = 1
let whi = -1
let k = 0
while k < npulse
  if ((k >= first_high) & (k <= last_low)) | (late[k] > 0.5)
    if skew[k] < wlo
      let wlo = skew[k]
    end
    if skew[k] > whi
      let whi = skew[k]
    end
  end
  let k = k + 1
end
if whi < wlo
  let window = step
else
  let window = whi - wlo + step
end
if (first_high < 1) | (first_high > npulse - 1) | (last_low < 0)
  let bad = bad + 1
end

if bad > 0
  echo "pd bench: $&bad measurements of the sweep failed"
  quit 1
end
let lo = first_high - 1
let offset_ps = (skew[first_high] + skew[lo])/2*1e12
let window_ps = window*1e12
let skew_min_ps = skew[0]*1e12
let skew_max_ps = skew[npulse-1]*1e12
let resolve_max_ps = resolve_max*1e12
let hold_droop_mv = hold_droop*1e3
let cin_clk_ff = qclk/vsup*1e15
let cin_d_ff = qd/vsup*1e15
let tap_rise_ps = (e90 - e10)*1e12
let pd_power_uw = -ipd*vsup*1e6
let pd_power_every_cycle_uw = -idummy*vsup*1e6
print offset_ps window_ps skew_min_ps skew_max_ps resolve_max_ps
print hold_errors hold_droop_mv cin_clk_ff cin_d_ff tap_rise_ps
print pd_power_uw pd_power_every_cycle_uw

* clk-to-early
* The clock moves to 150 ps after the rising and then after the falling edge
* of d in turn, so early toggles on every decision.
alter @vcsrc[pulse] = [ 0 $&vsup 10.15e-9 50e-12 50e-12 575e-12 10.625e-9 ]
tran 1p 75n 0 5p
let half = v(vdd)[0]/2
let rise_max = 0
let fall_max = 0
let bad = 0
let k = 2
while k <= 7
  let tc = -99
  let te = -99
  let eafter = -99
  meas tran tc when v(p0)=$&half rise=$&k
  meas tran te when v(early)=$&half cross=1 from=$&tc
  let t3 = te + 200p
  meas tran eafter find v(early) at=$&t3
  if (tc < -9) | (te < -9) | (eafter < -9)
    let bad = bad + 1
  end
  let delay = te - tc
  if eafter > half
    if delay > rise_max
      let rise_max = delay
    end
  else
    if delay > fall_max
      let fall_max = delay
    end
  end
  let k = k + 1
end
if (bad > 0) | (rise_max eq 0) | (fall_max eq 0)
  echo "pd bench: clk-to-early measurements failed"
  quit 1
end
let clk_to_early_rise_ps = rise_max*1e12
let clk_to_early_fall_ps = fall_max*1e12
print clk_to_early_rise_ps clk_to_early_fall_ps
.endc
.end
