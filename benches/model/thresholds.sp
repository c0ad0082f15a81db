* Model block run: quantizer thresholds in place, seven comparators on the ladder fed by the bias block

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/summer.spice

* Decisions near a threshold need node voltages well under a millivolt, which the default reltol of 1e-3 does not give.
.option reltol=1e-4
.options klu

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd_source 0 0
rpd pd_source pd 100

* ONE DIE
* The bias block, the DAC array, INT1, INT2, the summer, then the ladder and the comparators in the
* quantizer's order, ahead of every other device, as in the other model decks (see loop_filter.sp).

* BIAS BLOCK
* The DAC array at a fixed code with held virtual grounds is the gate-line load of the bias amplifier.
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
xdac vdd 0 iop ion vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

* LOOP FILTER, POWERED DOWN
* INT1, INT2 and the summer only hold their places on the die: PD high and both integrators in reset,
* every input at VREF. The summer's CMFB reference is the centre tap, as in the circuit.
vfilter_pd filter_pd 0 {vdd}
vfilter_input filter_input 0 {vref}
xint1 vdd 0 filter_input filter_input off_x1p off_x1n vref ib1 filter_pd filter_pd off_vgp off_vgn int1
xint2 vdd 0 off_x1p off_x1n off_x2p off_x2n vref ib2 filter_pd filter_pd int2
xsummer vdd 0 filter_input filter_input off_x1p off_x1n off_x2p off_x2n off_yp off_yn t3 ibs filter_pd summer

* LADDER
xladder 0 ilad t0 t1 t2 t3 t4 t5 t6 ladder
cwire_t3 t3 0 20f $ centre tap route to the summer CMFB

* COMPARATORS
* Each comparator gets its own differential ramp around its threshold, centred on the summer's output
* common mode, which the blocks run gives as cm_offset from the centre tap.
vcm_ramp cm_ramp 0 {vref}
.include ramps.spice
vclock clock_in 0 pulse({vdd} 0 {tfirst} 1n 1n {tclk/2 - 1n} {tclk})
xcomparator0 vdd 0 clk ramp_p0 ramp_n0 t0 t6 q0 qb0 comparator
xcomparator1 vdd 0 clk ramp_p1 ramp_n1 t1 t5 q1 qb1 comparator
xcomparator2 vdd 0 clk ramp_p2 ramp_n2 t2 t4 q2 qb2 comparator
xcomparator3 vdd 0 clk ramp_p3 ramp_n3 t3 t3 q3 qb3 comparator
xcomparator4 vdd 0 clk ramp_p4 ramp_n4 t4 t2 q4 qb4 comparator
xcomparator5 vdd 0 clk ramp_p5 ramp_n5 t5 t1 q5 qb5 comparator
xcomparator6 vdd 0 clk ramp_p6 ramp_n6 t6 t0 q6 qb6 comparator
cwire_ramp_p ramp_p3 0 40f $ summer output route, one comparator's share
cwire_ramp_n ramp_n3 0 40f $ summer output route, one comparator's share
xclock_buffer clock_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_2
cwire_clk clk 0 60f $ clock spine along seven comparators

* BIAS LOADS
* The OTAs' bias inputs, which are off here.
xload_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ ota1 bias input
xload_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ ota2 bias input
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ ota_sum bias input

* OUTPUT LOADS
xload_q0 q0 0 0 vdd_bench vdd_bench load_q0 sky130_fd_sc_hd__inv_1
xload_q1 q1 0 0 vdd_bench vdd_bench load_q1 sky130_fd_sc_hd__inv_1
xload_q2 q2 0 0 vdd_bench vdd_bench load_q2 sky130_fd_sc_hd__inv_1
xload_q3 q3 0 0 vdd_bench vdd_bench load_q3 sky130_fd_sc_hd__inv_1
xload_q4 q4 0 0 vdd_bench vdd_bench load_q4 sky130_fd_sc_hd__inv_1
xload_q5 q5 0 0 vdd_bench vdd_bench load_q5 sky130_fd_sc_hd__inv_1
xload_q6 q6 0 0 vdd_bench vdd_bench load_q6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* CENTRE TAP, THEN THE RAMP COMMON MODE
op
let cm_level = v(t3) + cm_offset
print cm_level
alter vcm_ramp dc = $&cm_level

* RAMPS
save vdd clk q0 q1 q2 q3 q4 q5 q6 xcomparator3.dl xcomparator3.dr xcomparator3.clock_late
tran 1n $&tstop 0 $&tmax
wrdata decisions.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

* INTEGRATION TIME
* From the tail turning on to the first drain of comparator 3 falling 0.4 V, at the middle edge.
let middle = tfirst + tclk*floor(cycles/2)
let half = v(vdd)[0]/2
meas tran tail_on when v(xcomparator3.clock_late)=$&half rise=1 from=$&middle
let drain_level = v(vdd)[0] - 0.4
let drain_low = min(v(xcomparator3.dl), v(xcomparator3.dr))
meas tran drain_fall when drain_low=$&drain_level fall=1 from=$&middle
let integration_s = drain_fall - tail_on
print integration_s
.endc
