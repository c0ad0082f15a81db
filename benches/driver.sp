* driver: retiming and steering-switch drive of seven DAC drivers fed by real comparators

* SUPPLIES
vsupply vdd 0 {vdd}
vdrivers vdd_drivers 0 {vdd}

* CLOCK
vclock clock_in 0 pulse({vdd} 0 194.8125n 1n 1n 194.3125n 390.625n)
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cwire_clk clk 0 100f $ clock spine along the comparators and drivers

* COMPARATOR INPUTS
* The input alternates by +-50 mV every cycle, and units 4 to 6 see it inverted, so rising and falling outputs meet at every edge.
vinput_p input_p 0 pulse(0.875 0.925 100n 1n 1n 389.625n 781.25n)
vinput_n input_n 0 pulse(0.925 0.875 100n 1n 1n 389.625n 781.25n)
rsource_p input_p yp 1k
rsource_n input_n yn 1k
vreference reference 0 0.9
rreference reference ref 1k

* COMPARATORS AND DRIVERS
xcomparator0 vdd 0 clk yp yn ref ref in0 inb0 comparator
xdriver0 vdd_drivers 0 clk in0 inb0 d0 db0 q0 dac_driver
xlogic_load0 q0 0 0 vdd vdd logic_load0 sky130_fd_sc_hd__inv_1
xcomparator1 vdd 0 clk yp yn ref ref in1 inb1 comparator
xdriver1 vdd_drivers 0 clk in1 inb1 d1 db1 q1 dac_driver
xlogic_load1 q1 0 0 vdd vdd logic_load1 sky130_fd_sc_hd__inv_1
xcomparator2 vdd 0 clk yp yn ref ref in2 inb2 comparator
xdriver2 vdd_drivers 0 clk in2 inb2 d2 db2 q2 dac_driver
xlogic_load2 q2 0 0 vdd vdd logic_load2 sky130_fd_sc_hd__inv_1
xcomparator3 vdd 0 clk yp yn ref ref in3 inb3 comparator
xdriver3 vdd_drivers 0 clk in3 inb3 d3 db3 q3 dac_driver
xlogic_load3 q3 0 0 vdd vdd logic_load3 sky130_fd_sc_hd__inv_1
xcomparator4 vdd 0 clk yn yp ref ref in4 inb4 comparator
xdriver4 vdd_drivers 0 clk in4 inb4 d4 db4 q4 dac_driver
xlogic_load4 q4 0 0 vdd vdd logic_load4 sky130_fd_sc_hd__inv_1
xcomparator5 vdd 0 clk yn yp ref ref in5 inb5 comparator
xdriver5 vdd_drivers 0 clk in5 inb5 d5 db5 q5 dac_driver
xlogic_load5 q5 0 0 vdd vdd logic_load5 sky130_fd_sc_hd__inv_1
xcomparator6 vdd 0 clk yn yp ref ref in6 inb6 comparator
xdriver6 vdd_drivers 0 clk in6 inb6 d6 db6 q6 dac_driver
xlogic_load6 q6 0 0 vdd vdd logic_load6 sky130_fd_sc_hd__inv_1

* STEERING SWITCH LOADS
vvirtual_p virtual_p 0 0.9
vvirtual_n virtual_n 0 0.9
xswitch_p0 virtual_p d0 tail0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n0 virtual_n db0 tail0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit0 tail0 0 2.286u
ctail0 tail0 0 30f $ cascode drain
xswitch_p1 virtual_p d1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n1 virtual_n db1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit1 tail1 0 2.286u
ctail1 tail1 0 30f $ cascode drain
xswitch_p2 virtual_p d2 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n2 virtual_n db2 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit2 tail2 0 2.286u
ctail2 tail2 0 30f $ cascode drain
xswitch_p3 virtual_p d3 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n3 virtual_n db3 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit3 tail3 0 2.286u
ctail3 tail3 0 30f $ cascode drain
xswitch_p4 virtual_p d4 tail4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n4 virtual_n db4 tail4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit4 tail4 0 2.286u
ctail4 tail4 0 30f $ cascode drain
xswitch_p5 virtual_p d5 tail5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n5 virtual_n db5 tail5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit5 tail5 0 2.286u
ctail5 tail5 0 30f $ cascode drain
xswitch_p6 virtual_p d6 tail6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
xswitch_n6 virtual_n db6 tail6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ array switch
iunit6 tail6 0 2.286u
ctail6 tail6 0 30f $ cascode drain

.control
set num_threads=1
save clk d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vdrivers#branch
tran 0.05n 7.8125u 0 1n

let half = 0.5*vecmax(v(clk))
let crossing_min = 10
let delay_max = 0
let skew_max = 0

* CROSSINGS, DELAY AND SKEW
* Edges 8 to 15 are measured, well after start-up.
let edge = 8
while edge < 16
  let fall_time = (edge + 1)*390.625e-9 - 5e-9
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&fall_time
  let earliest = 1
  let latest = 0
  let unit = 0
  while unit < 7
    if unit = 0
      let gap = v(d0) - v(db0)
    end
    if unit = 1
      let gap = v(d1) - v(db1)
    end
    if unit = 2
      let gap = v(d2) - v(db2)
    end
    if unit = 3
      let gap = v(d3) - v(db3)
    end
    if unit = 4
      let gap = v(d4) - v(db4)
    end
    if unit = 5
      let gap = v(d5) - v(db5)
    end
    if unit = 6
      let gap = v(d6) - v(db6)
    end
    let level = v(d0)
    if unit = 1
      let level = v(d1)
    end
    if unit = 2
      let level = v(d2)
    end
    if unit = 3
      let level = v(d3)
    end
    if unit = 4
      let level = v(d4)
    end
    if unit = 5
      let level = v(d5)
    end
    if unit = 6
      let level = v(d6)
    end
    meas tran cross_time when gap=0 cross=1 from=$&clock_fall
    meas tran cross_level find level at=$&cross_time
    if cross_level < crossing_min
      let crossing_min = cross_level
    end
    if cross_time < earliest
      let earliest = cross_time
    end
    if cross_time > latest
      let latest = cross_time
    end
    let unit = unit + 1
  end
  if latest - clock_fall > delay_max
    let delay_max = latest - clock_fall
  end
  if latest - earliest > skew_max
    let skew_max = latest - earliest
  end
  let edge = edge + 1
end
let crossing_v = crossing_min
let clk_to_d_ns = 1e9*delay_max
let skew_ps = 1e12*skew_max
echo crossing_v = $&crossing_v
echo clk_to_d_ns = $&clk_to_d_ns
echo skew_ps = $&skew_ps

* SUPPLY CURRENT
* Every unit toggles at every edge, the most the drivers can draw.
meas tran idd_average avg i(vdrivers) from=1.5625u
let idd_ua = -1e6*idd_average
echo idd_ua = $&idd_ua
.endc

.end
