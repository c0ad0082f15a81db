* quant: thresholds in place, the seven comparators driven by the summer with the ladder fed by the bias block

.include $ROOT/levels/summer.spice
.include $ROOT/levels/quant.spice

* Decisions near the threshold need node voltages well under a millivolt, which the default reltol of 1e-3 does not give.
.option reltol=1e-4

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vquant vdd_quant 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd_source 0 0
rpd pd_source pd 100

* BIAS BLOCK
* The ladder and the summer take their currents from the bias block as in the circuit. The DAC array
* at a fixed code with held virtual grounds is the gate-line load of the bias amplifier.
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ stand-in for the ota1 bias input
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ stand-in for the ota2 bias input
vladder ilad itop 0

* INPUT RAMP
* The summer halves u, so each input side moves by y. The control block replaces this level with the
* ramps once the operating point has given the ladder taps.
vinput_p usrcp 0 pwl(0 {vref-0.4} 1u {vref-0.4})
vinput_n usrcn 0 pwl(0 {vref+0.4} 1u {vref+0.4})
rinput_p usrcp inp 100
rinput_n usrcn inn 100

* INTEGRATOR OUTPUTS AT THE COMMON MODE
vx1_p x1srcp 0 {vref}
vx1_n x1srcn 0 {vref}
vx2_p x2srcp 0 {vref}
vx2_n x2srcn 0 {vref}
rx1p x1srcp x1p 100
rx1n x1srcn x1n 100
rx2p x2srcp x2p 100
rx2n x2srcn x2n 100

* SUMMER AND QUANTIZER
xsummer vdd 0 inp inn x1p x1n x2p x2n yp yn t3 ibs pd summer
xquant vdd_quant 0 clk yp yn itop t3 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 quant

* CLOCK
vclock clock_in 0 pulse({vdd} 0 194.8125n 1n 1n 194.3125n 390.625n)
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* OUTPUT LOADS
xload_q0 q0 0 0 vdd vdd load_q0 sky130_fd_sc_hd__inv_1
xload_qb0 qb0 0 0 vdd vdd load_qb0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vdd vdd load_q1 sky130_fd_sc_hd__inv_1
xload_qb1 qb1 0 0 vdd vdd load_qb1 sky130_fd_sc_hd__inv_1
xload_q2 q2 0 0 vdd vdd load_q2 sky130_fd_sc_hd__inv_1
xload_qb2 qb2 0 0 vdd vdd load_qb2 sky130_fd_sc_hd__inv_1
xload_q3 q3 0 0 vdd vdd load_q3 sky130_fd_sc_hd__inv_1
xload_qb3 qb3 0 0 vdd vdd load_qb3 sky130_fd_sc_hd__inv_1
xload_q4 q4 0 0 vdd vdd load_q4 sky130_fd_sc_hd__inv_1
xload_qb4 qb4 0 0 vdd vdd load_qb4 sky130_fd_sc_hd__inv_1
xload_q5 q5 0 0 vdd vdd load_q5 sky130_fd_sc_hd__inv_1
xload_qb5 qb5 0 0 vdd vdd load_qb5 sky130_fd_sc_hd__inv_1
xload_q6 q6 0 0 vdd vdd load_q6 sky130_fd_sc_hd__inv_1
xload_qb6 qb6 0 0 vdd vdd load_qb6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

let period = 390.625e-9
let step = 0.5e-3                $ y per cycle, the threshold resolution
let cycles = 8                   $ ramp cycles a window, +-2 mV of y
let lead = 2                     $ cycles at the first level before the first ramp
let gap = 2                      $ cycles of the step between windows
let nominal = (vector(7) - 3)*0.8/7
let reference = 0
let summer_gain = 1
let taps = vector(7)
let window_start = vector(7)
let pending = vector(7)*0 + 1
let threshold_error = vector(7)
let delay = vector(7)
let ramp_time = vector(7)
let pending_count = 7
let attempts = 0
let half = 0
let ilad_ua = 0
let ycm_err_mv = 0
let idd_ua = 0

* WINDOW CENTRES
* Each window is centred on the tap difference of its comparator over the summer gain, both from the
* operating point. Its levels stay on the grid of nominal + (n + 1/2) x 0.5 mV at the rising edges.
op
let reference = v(vref_source)
let summer_gain = (v(yp) - v(yn))/(-0.4)
let taps[0] = v(xquant.t0)
let taps[1] = v(xquant.t1)
let taps[2] = v(xquant.t2)
let taps[3] = v(t3)
let taps[4] = v(xquant.t4)
let taps[5] = v(xquant.t5)
let taps[6] = v(xquant.t6)
foreach j 0 1 2 3 4 5 6
  let centre = (taps[$j] - taps[6 - $j])/summer_gain
  let window_start[$j] = nominal[$j] + step*(floor((centre - nominal[$j])/step + 0.5) - cycles/2)
end
save vdd clk yp yn q0 q1 q2 q3 q4 q5 q6 t3 vquant#branch vladder#branch

* RAMPS
* The windows still to be found are ramped one after the other. A window whose first decision is high, or
* whose last is low, moves by all but two of its cycles and is ramped again in a shorter transient.
while pending_count > 0
  if attempts ge 6
    echo quant: a threshold lies outside every window tried
    let thresholds_not_found = missing_vector
    quit
  end

  let ramp_p = vector(4*pending_count + 4)
  let ramp_n = vector(4*pending_count + 4)
  let point = 2
  let slot = 0
  foreach j 0 1 2 3 4 5 6
    if pending[$j] > 0
      let ramp_time[$j] = (lead + slot*(cycles + gap))*period
      if slot = 0
        let ramp_p[1] = reference + window_start[$j]
        let ramp_n[1] = reference - window_start[$j]
      end
      let ramp_p[point] = ramp_time[$j]
      let ramp_p[point + 1] = reference + window_start[$j]
      let ramp_p[point + 2] = ramp_time[$j] + cycles*period
      let ramp_p[point + 3] = reference + window_start[$j] + cycles*step
      let ramp_n[point] = ramp_time[$j]
      let ramp_n[point + 1] = reference - window_start[$j]
      let ramp_n[point + 2] = ramp_time[$j] + cycles*period
      let ramp_n[point + 3] = reference - window_start[$j] - cycles*step
      let point = point + 4
      let slot = slot + 1
    end
  end
  let tstop = (lead + slot*(cycles + gap))*period
  let ramp_p[point] = tstop
  let ramp_p[point + 1] = ramp_p[point - 1]
  let ramp_n[point] = tstop
  let ramp_n[point + 1] = ramp_n[point - 1]
  alter @vinput_p[pwl] = ramp_p
  alter @vinput_n[pwl] = ramp_n

  * A longer step limit (40 ns) moved thr5 by a whole 0.5 mV step and the delay by 70 ps.
  tran 0.1n $&tstop 0 2n
  let half = 0.5*v(vdd)[0]

  * LADDER, COMMON MODE AND SUPPLY CURRENT
  * Over the first transient, which ramps every window.
  if attempts = 0
    let settled = lead*period
    meas tran ladder_current avg i(vladder) from=$&settled
    let ycm_err = (v(yp) + v(yn))/2 - v(t3)
    meas tran ycm_err_avg avg ycm_err from=$&settled
    meas tran idd_avg avg i(vquant) from=$&settled
    let ilad_ua = 1e6*ladder_current
    let ycm_err_mv = 1000*ycm_err_avg
    let idd_ua = -1e6*idd_avg
  end

  * THRESHOLDS AND DELAY
  * The threshold is taken midway between the values of y at the last low and the first high decision.
  foreach j 0 1 2 3 4 5 6
    if pending[$j] > 0
      let first_time = ramp_time[$j] + period
      let last_time = ramp_time[$j] + cycles*period
      meas tran first_level find v(q$j) at=$&first_time
      meas tran last_level find v(q$j) at=$&last_time
      if first_level gt half
        let window_start[$j] = window_start[$j] - (cycles - 2)*step
      end
      if last_level lt half
        let window_start[$j] = window_start[$j] + (cycles - 2)*step
      end
      if (first_level lt half) and (last_level gt half)
        let window_time = ramp_time[$j]
        meas tran first_high when v(q$j)=$&half rise=1 from=$&window_time
        let edge = floor((first_high - 0.5*period)/period)
        let edge_time = (edge + 0.5)*period
        let previous_time = edge_time - period
        let clock_from = edge_time - 5e-9
        meas tran high_p find v(yp) at=$&edge_time
        meas tran high_n find v(yn) at=$&edge_time
        meas tran low_p find v(yp) at=$&previous_time
        meas tran low_n find v(yn) at=$&previous_time
        meas tran clock_rise when v(clk)=$&half rise=1 from=$&clock_from
        let threshold_error[$j] = 1000*(0.5*(high_p - high_n + low_p - low_n) - nominal[$j])
        let delay[$j] = first_high - clock_rise
        let pending[$j] = 0
      end
    end
  end
  let pending_count = 0
  foreach j 0 1 2 3 4 5 6
    let pending_count = pending_count + pending[$j]
  end
  let attempts = attempts + 1
end

* FIGURES
echo ilad_ua = $&ilad_ua
echo ycm_err_mv = $&ycm_err_mv
foreach j 0 1 2 3 4 5 6
  let error_now = threshold_error[$j]
  echo thr{$j}_err_mv = $&error_now
end
let delay_ns = 1e9*vecmax(delay)
echo delay_ns = $&delay_ns
echo window_runs = $&attempts

* QUANTIZER GAIN
* The mean step is the span from the lowest to the highest threshold over six steps.
let step_mv = (6*800/7 + threshold_error[6] - threshold_error[0])/6
let gain = (800/7)/step_mv
echo step_mv = $&step_mv
echo gain = $&gain
echo idd_ua = $&idd_ua
.endc

.end
