HOAMOD DAC charge each period: bias block, seven drivers and the array into held virtual grounds
* The bench writes codes.spice (each driver's IN and INB, moving 3 ns after the rising clock edge as the
* comparators' SR latches do) and solver.spice (nothing, or the device bypass and loose tolerances that
* the whole-circuit harness once used).

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
vpd pd 0 0

* BIAS BLOCK
* The OTA and ladder currents flow into 1 kOhm loads.
xbias vdd 0 vref pd vg vcasn vbp vcasp ib1 ib2 ibs ilad bias
rib1 ib1 0 1k
rib2 ib2 0 1k
ribs ibs 0 1k
rilad ilad 0 1k

* CLOCK
* First rising edge of CLK at 2 us, as the kit inverter that buffers it switches.
vclock clock_in 0 pulse({vdd} 0 2u 0.5n 0.5n 194.8125n 390.625n)
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cwire_clk clk 0 100f $ clock spine along the drivers

* CODES AND DRIVERS
.include codes.spice
xdriver0 vdd 0 clk in0 inb0 d0 db0 q0 dac_driver
xdriver1 vdd 0 clk in1 inb1 d1 db1 q1 dac_driver
xdriver2 vdd 0 clk in2 inb2 d2 db2 q2 dac_driver
xdriver3 vdd 0 clk in3 inb3 d3 db3 q3 dac_driver
xdriver4 vdd 0 clk in4 inb4 d4 db4 q4 dac_driver
xdriver5 vdd 0 clk in5 inb5 d5 db5 q5 dac_driver
xdriver6 vdd 0 clk in6 inb6 d6 db6 q6 dac_driver

* DAC ARRAY, VIRTUAL GROUNDS HELD AT VREF
xdac vdd 0 iop ion d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 vg vcasn vbp vcasp dac_array
vhold_p iop 0 {vref}
vhold_n ion 0 {vref}

* SOLVER
* The long records' solver, so that the charge is taken as the tone takes it.
.options klu
.include solver.spice

.control
set num_threads=1
save i(vhold_p) i(vhold_n)
tran 48.828125n 472u 0 200n
wrdata charge.txt i(vhold_p) i(vhold_n)
rusage all
.endc
.end
