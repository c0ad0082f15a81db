.subckt dac_driver VDD VSS CLK IN INB D DB Q

* CLOCK BUFFERS
XM1 clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ light load on the shared clock
XM2 clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ light load on the shared clock
XM3 clock_buffered clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ four transmission gates of load
XM4 clock_buffered clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four transmission gates of load

* RETIMING LATCHES
* Transparent while CLK is low. The comparator's SR latch holds from a few ns after the rising edge
* to the next one, so the DAC takes the new code at the falling edge, half a period after the decision.
* Each latch closes within two inverters of the rising edge, before any comparator output moves.
* Each latch inverts, so the true output comes from INB.
xlatch_true VDD VSS clock_buffered clock_bar INB data dac_driver_latch
xlatch_complement VDD VSS clock_buffered clock_bar IN data_bar dac_driver_latch

* CROSS-COUPLED DRIVERS
* Each output rises through one PMOS at once but falls only after the other output is high, so one switch of the pair is always on.
XM5 D data_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ strong pull-up puts the crossing high
XM6 D DB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ strong pull-up puts the crossing high
XM7 D data_bar stack_d VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ weak pull-down puts the crossing high
XM8 stack_d DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ weak pull-down puts the crossing high
XM9 DB data VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ matched to XM5
XM10 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ matched to XM6
XM11 DB data stack_db VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ matched to XM7
XM12 stack_db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ matched to XM8

* LOGIC COPY
XM13 d_bar D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, light load on D, L 0.3 for leakage
XM14 d_bar D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, light load on D, L 0.3 for leakage
XM15 Q d_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives one logic gate input
XM16 Q d_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ drives one logic gate input
XM17 db_bar DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ dummy, loads DB like XM13 loads D
XM18 db_bar DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ dummy, loads DB like XM14 loads D

* WIRE LOADS
cwire_d D VSS 20f $ route to the steering switch in the array
cwire_db DB VSS 20f $ route to the steering switch in the array
.ends dac_driver

.subckt dac_driver_latch VDD VSS CLOCK CLOCK_BAR DATA OUT

* INPUT GATE
XM1 stored CLOCK_BAR DATA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, 195 ns to settle
XM2 stored CLOCK DATA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, 195 ns to settle

* OUTPUT INVERTER
XM3 OUT stored VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives two driver gates
XM4 OUT stored VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ drives two driver gates

* KEEPER
XM5 feedback OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM6 feedback OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM7 stored CLOCK feedback VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM8 stored CLOCK_BAR feedback VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
.ends dac_driver_latch
