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
* Seven windows of +-12 mV of y around the nominal thresholds at 0.5 mV a cycle, with quick steps
* between them. The summer halves u, so each input side moves by y.
vinput_p usrcp 0 pwl(0u {vref-0.400000} 0.78125u {vref-0.400000} 1.5625u {vref-0.354857} 20.3125u {vref-0.330857} 
+ 21.09375u {vref-0.240571} 39.84375u {vref-0.216571} 40.625u {vref-0.126286} 
+ 59.375u {vref-0.102286} 60.15625u {vref-0.012000} 78.90625u {vref+0.012000} 
+ 79.6875u {vref+0.102286} 98.4375u {vref+0.126286} 99.21875u {vref+0.216571} 
+ 117.96875u {vref+0.240571} 118.75u {vref+0.330857} 137.5u {vref+0.354857} 
+ 137.890625u {vref+0.354857})
vinput_n usrcn 0 pwl(0u {vref+0.400000} 0.78125u {vref+0.400000} 1.5625u {vref+0.354857} 20.3125u {vref+0.330857} 
+ 21.09375u {vref+0.240571} 39.84375u {vref+0.216571} 40.625u {vref+0.126286} 
+ 59.375u {vref+0.102286} 60.15625u {vref+0.012000} 78.90625u {vref-0.012000} 
+ 79.6875u {vref-0.102286} 98.4375u {vref-0.126286} 99.21875u {vref-0.216571} 
+ 117.96875u {vref-0.240571} 118.75u {vref-0.330857} 137.5u {vref-0.354857} 
+ 137.890625u {vref-0.354857})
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
save vdd clk yp yn q0 q1 q2 q3 q4 q5 q6 t3 xquant.t0 xquant.t1 xquant.t2 xquant.t4 xquant.t5 xquant.t6 vquant#branch vladder#branch
tran 0.1n 137.890625u 0 2n

let period = 390.625e-9
let half = 0.5*v(vdd)[0]
let delay_max = 0

* LADDER AND COMMON MODE
meas tran t0_v avg v(xquant.t0) from=2u
meas tran t1_v avg v(xquant.t1) from=2u
meas tran t2_v avg v(xquant.t2) from=2u
meas tran t3_v avg v(t3) from=2u
meas tran t4_v avg v(xquant.t4) from=2u
meas tran t5_v avg v(xquant.t5) from=2u
meas tran t6_v avg v(xquant.t6) from=2u
meas tran ladder_current avg i(vladder) from=2u
let ycm_err = (v(yp) + v(yn))/2 - v(t3)
meas tran ycm_err_avg avg ycm_err from=2u
let ilad_ua = 1e6*ladder_current
let ycm_err_mv = 1000*ycm_err_avg
echo ilad_ua = $&ilad_ua
echo ycm_err_mv = $&ycm_err_mv

* THRESHOLDS AND DELAY
* The threshold is taken midway between the values of y at the last low and the first high decision.
let threshold_error = vector(7)
let j = 0
while j < 7
  let window_start = (4 + 50*j)*period
  if j = 0
    meas tran first_high when v(q0)=$&half rise=1 from=$&window_start
  end
  if j = 1
    meas tran first_high when v(q1)=$&half rise=1 from=$&window_start
  end
  if j = 2
    meas tran first_high when v(q2)=$&half rise=1 from=$&window_start
  end
  if j = 3
    meas tran first_high when v(q3)=$&half rise=1 from=$&window_start
  end
  if j = 4
    meas tran first_high when v(q4)=$&half rise=1 from=$&window_start
  end
  if j = 5
    meas tran first_high when v(q5)=$&half rise=1 from=$&window_start
  end
  if j = 6
    meas tran first_high when v(q6)=$&half rise=1 from=$&window_start
  end
  let edge = floor((first_high - 0.5*period)/period)
  let edge_time = (edge + 0.5)*period
  let previous_time = edge_time - period
  let clock_from = edge_time - 5e-9
  meas tran high_p find v(yp) at=$&edge_time
  meas tran high_n find v(yn) at=$&edge_time
  meas tran low_p find v(yp) at=$&previous_time
  meas tran low_n find v(yn) at=$&previous_time
  meas tran clock_rise when v(clk)=$&half rise=1 from=$&clock_from
  let error_now = 1000*(0.5*(high_p - high_n + low_p - low_n) - (j - 3)*0.8/7)
  let threshold_error[j] = error_now
  let delay = first_high - clock_rise
  if delay > delay_max
    let delay_max = delay
  end
  echo thr{$&j}_err_mv = $&error_now
  let j = j + 1
end
let delay_ns = 1e9*delay_max
echo delay_ns = $&delay_ns

* QUANTIZER GAIN
* The mean step is the span from the lowest to the highest threshold over six steps.
let step_mv = (6*800/7 + threshold_error[6] - threshold_error[0])/6
let gain = (800/7)/step_mv
echo step_mv = $&step_mv
echo gain = $&gain

* SUPPLY CURRENT
meas tran idd_avg avg i(vquant) from=2u
let idd_ua = -1e6*idd_avg
echo idd_ua = $&idd_ua
.endc

.end
