* div8 bench: TSPC divider and strobe timing

.param fref_mhz=800
.param tref={1u/fref_mhz}
.param start_state=0
.option method=trap

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vss vss 0 0

* reference clock
Vclk csrc 0 PULSE(0 {vdd} 0.2n 50p 50p {tref/2-50p} {tref})
Rclk csrc cgen 50
XCI1 cgen cmid vdd vss inverter wp=1 wn=0.5
XCI2 cmid ref vdd vss inverter wp=4 wn=2

* The zero-volt source meters the clk pin charge for its input capacitance.
Vimc ref clk_pin 0
XDUT clk_pin clk_div launch sample vdd_div vss div8

* next stages
* clk_div goes to the controller through a bridge, launch to step flop A, and
* sample to the and2 in front of the gate copy with gate_run high.
XCOUT clk_div vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XFLOPA ref launch vdd flop_a vdd vss step_flop
XRUN sample vdd vss vss vdd vdd copy_run sky130_fd_sc_hd__and2_1
XCRUN copy_run vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCA flop_a vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.subckt inverter in out vdd vss wp=1 wn=0.5
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends inverter

* power-up state
* start_state=1 starts every stage at one with launch and sample asserted,
* start_state=0 the opposite.
.ic v(xdut.q1)={start_state*vdd} v(xdut.q2)={start_state*vdd} v(xdut.q3)={start_state*vdd}
.ic v(xdut.q1_b)={(1-start_state)*vdd} v(xdut.q2_b)={(1-start_state)*vdd} v(xdut.q3_b)={(1-start_state)*vdd}
.ic v(xdut.launch_q)={start_state*vdd} v(xdut.sample_q)={start_state*vdd}

.control
let ratio_worst = 8
let launch_index_worst = 2
let sample_index_worst = 3
let flop_index_worst = 2
let launch_setup_min = 1
let launch_hold_min = 1
let sample_setup_min = 1
let sample_hold_min = 1
let width_dev_max = 0
let clk_to_out_max = 0
let power_max = 0
let cin_max = 0
let bad = 0

let state = 0
while state <= 1
  if state > 0
    alterparam start_state=1
    reset
  end
  tran 2p 80n 0 10p
  let half = v(vdd)[0]/2

  * reference period from the clk net itself
  let tc1 = -99
  let tc2 = -99
  meas tran tc1 when v(ref)=$&half rise=4
  meas tran tc2 when v(ref)=$&half rise=12
  let period = (tc2 - tc1)/8

  * clk input capacitance, from the charge of one rising edge
  let qclk = 99
  let t1 = tc2 - 200p
  let t2 = tc2 + 300p
  meas tran qclk integ i(vimc) from=$&t1 to=$&t2
  if qclk > 9
    let bad = bad + 1
  end
  let cin = qclk/v(vdd)[0]
  if cin > cin_max
    let cin_max = cin
  end

  * two divider cycles after start-up
  let cycle = 3
  while cycle <= 4
    let next = cycle + 1
    let to1 = -99
    let to2 = -99
    meas tran to1 when v(clk_div)=$&half rise=$&cycle
    meas tran to2 when v(clk_div)=$&half rise=$&next
    let ratio = (to2 - to1)/period
    if abs(ratio - 8) > abs(ratio_worst - 8)
      let ratio_worst = ratio
    end

    * index 0 is the last rising clk edge before clk_div rises
    let n0 = floor((to1 - tc1)/period)
    let t0 = tc1 + n0*period
    let clk_to_out = to1 - t0
    if clk_to_out > clk_to_out_max
      let clk_to_out_max = clk_to_out
    end

    * launch
    let tr = -99
    let tf = -99
    meas tran tr when v(launch)=$&half rise=1 from=$&t0
    meas tran tf when v(launch)=$&half fall=1 from=$&tr
    let index = ceil((tr - t0)/period)
    let tedge = t0 + index*period
    if (tedge + period < tf) | (tedge > tf)
      let bad = bad + 1
    end
    if abs(index - 2) > abs(launch_index_worst - 2)
      let launch_index_worst = index
    end
    if tedge - tr < launch_setup_min
      let launch_setup_min = tedge - tr
    end
    if tf - tedge < launch_hold_min
      let launch_hold_min = tf - tedge
    end
    if abs(tf - tr - period) > width_dev_max
      let width_dev_max = abs(tf - tr - period)
    end
    if (tr < -9) | (tf < -9)
      let bad = bad + 1
    end

    * sample
    let tr = -99
    let tf = -99
    meas tran tr when v(sample)=$&half rise=1 from=$&t0
    meas tran tf when v(sample)=$&half fall=1 from=$&tr
    let index = ceil((tr - t0)/period)
    let tedge = t0 + index*period
    if (tedge + period < tf) | (tedge > tf)
      let bad = bad + 1
    end
    if abs(index - 3) > abs(sample_index_worst - 3)
      let sample_index_worst = index
    end
    if tedge - tr < sample_setup_min
      let sample_setup_min = tedge - tr
    end
    if tf - tedge < sample_hold_min
      let sample_hold_min = tf - tedge
    end
    if abs(tf - tr - period) > width_dev_max
      let width_dev_max = abs(tf - tr - period)
    end
    if (tr < -9) | (tf < -9)
      let bad = bad + 1
    end

    * step flop A fires on the edge that launch spans
    let tq = -99
    meas tran tq when v(flop_a)=$&half rise=1 from=$&t0
    let index = floor((tq - t0)/period)
    if abs(index - 2) > abs(flop_index_worst - 2)
      let flop_index_worst = index
    end

    * divider supply
    let ivdd = -99
    meas tran ivdd avg i(vdiv) from=$&to1 to=$&to2
    let power = -ivdd*v(vdd)[0]
    if power > power_max
      let power_max = power
    end

    if (to1 < -9) | (to2 < -9) | (tq < -9) | (ivdd < -9) | (tc1 < -9) | (tc2 < -9)
      let bad = bad + 1
    end
    if clk_to_out > period
      let bad = bad + 1
    end
    let cycle = cycle + 1
  end
  let state = state + 1
end

if bad > 0
  echo "div8 bench: $&bad measurements failed or fell outside one period"
  quit 1
end
let divide_ratio = ratio_worst
let launch_edge_index = launch_index_worst
let sample_edge_index = sample_index_worst
let step_flop_edge_index = flop_index_worst
let launch_setup_ps = launch_setup_min*1e12
let launch_hold_ps = launch_hold_min*1e12
let sample_setup_ps = sample_setup_min*1e12
let sample_hold_ps = sample_hold_min*1e12
let strobe_width_error_ps = width_dev_max*1e12
let clk_to_out_ps = clk_to_out_max*1e12
let div8_power_uw = power_max*1e6
let cin_clk_ff = cin_max*1e15
print divide_ratio launch_edge_index sample_edge_index step_flop_edge_index
print launch_setup_ps launch_hold_ps sample_setup_ps sample_hold_ps
print strobe_width_error_ps clk_to_out_ps div8_power_uw cin_clk_ff
.endc
.end
