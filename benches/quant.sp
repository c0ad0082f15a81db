* quant: ladder taps, comparator thresholds, decision delay and supply current

.include $ROOT/levels/quant.spice

* Decisions near the threshold need node voltages well under a millivolt, which the default reltol of 1e-3 does not give.
.option reltol=1e-4

* SUPPLIES
vsupply vdd 0 {vdd}
vquant vdd_quant 0 {vdd}

* LADDER CURRENT
* The bias block forces VREF across R_b and scales the current to 16 uA, so the bench does the same with a copy of R_b (8 unit segments).
vreference reference 0 {vref}
vsense reference rb0 0
xrb0 rb0 rb1 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb1 rb1 rb2 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb2 rb2 rb3 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb3 rb3 rb4 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb4 rb4 rb5 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb5 rb5 rb6 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb6 rb6 rb7 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
xrb7 rb7 0 0 sky130_fd_pr__res_high_po w=1.41 l=25.93 $ R_in unit segment, 6.25 kOhm
fladder vdd feed vsense 0.888889
xladder_feed itop 0 feed vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ output device of the bias block's ladder mirror

* CLOCK
vclock clock_in 0 pulse({vdd} 0 194.8125n 1n 1n 194.3125n 390.625n)
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* INPUT RAMP
* Seven slow windows of +-16 mV around the nominal thresholds at 0.5 mV a cycle, with quick steps between them.
vramp_p ramp_p 0 pwl(0 0.7 0.78125u 0.7 1.5625u 0.720571 26.5625u 0.736571 27.34375u 0.777714 52.34375u 0.793714
+ 53.125u 0.834857 78.125u 0.850857 78.90625u 0.892 103.90625u 0.908 104.6875u 0.949143 129.6875u 0.965143
+ 130.46875u 1.006286 155.46875u 1.022286 156.25u 1.063429 181.25u 1.079429 181.640625u 1.079429)
vramp_n ramp_n 0 pwl(0 1.1 0.78125u 1.1 1.5625u 1.079429 26.5625u 1.063429 27.34375u 1.022286 52.34375u 1.006286
+ 53.125u 0.965143 78.125u 0.949143 78.90625u 0.908 103.90625u 0.892 104.6875u 0.850857 129.6875u 0.834857
+ 130.46875u 0.793714 155.46875u 0.777714 156.25u 0.736571 181.25u 0.720571 181.640625u 0.720571)
rsource_p ramp_p yp 1k
rsource_n ramp_n yn 1k

* QUANTIZER
xquant vdd_quant 0 clk yp yn itop q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 quant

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
save vdd clk yp yn q0 q1 q2 q3 q4 q5 q6 xquant.t0 xquant.t1 xquant.t2 xquant.t3 xquant.t4 xquant.t5 xquant.t6 vquant#branch
tran 0.1n 181.640625u 0 2n

let period = 390.625e-9
let half = 0.5*v(vdd)[0]
let delay_max = 0

* TAP VOLTAGES
meas tran t0_v avg v(xquant.t0) from=2u
meas tran t1_v avg v(xquant.t1) from=2u
meas tran t2_v avg v(xquant.t2) from=2u
meas tran t3_v avg v(xquant.t3) from=2u
meas tran t4_v avg v(xquant.t4) from=2u
meas tran t5_v avg v(xquant.t5) from=2u
meas tran t6_v avg v(xquant.t6) from=2u

* THRESHOLDS AND DELAY
* The threshold is taken midway between the inputs at the last low and the first high decision.
let j = 0
while j < 7
  let window_start = (4 + 66*j)*period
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
  let threshold_error = 1000*(0.5*(high_p - high_n + low_p - low_n) - (j - 3)*0.8/7)
  let delay = first_high - clock_rise
  if delay > delay_max
    let delay_max = delay
  end
  echo thr{$&j}_err_mv = $&threshold_error
  let j = j + 1
end
let delay_ns = 1e9*delay_max
echo delay_ns = $&delay_ns

* SUPPLY CURRENT
meas tran idd_avg avg i(vquant) from=2u
let idd_ua = -1e6*idd_avg
echo idd_ua = $&idd_ua
.endc

.end
