.subckt int1 VDD VSS INP INN X1P X1N VCM IBIAS PD RST VGP VGN

* Loop polarity: C1 runs from VGP to X1N, so X1P - X1N = +(1/(R_in C1)) times the integral of
* (INP - INN) and of the DAC current difference. The summer gives YP - YN = +0.5 (INP - INN)
* + 0.625 (X1P - X1N) + 0.5 (X2P - X2N). A comparator above its threshold sets D_i = 1, which
* sinks a unit from VGP, raises X1N and lowers X1P - X1N, so the loop is negative feedback.

* INPUT RESISTORS
xrinp INP VGP VSS int1_resistor
xrinn INN VGN VSS int1_resistor

* INTEGRATING CAPACITORS
xc1p VGP X1N int1_capacitor
xc1n VGN X1P int1_capacitor

* RESET SWITCHES
xrstp X1N RST VGP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm clears C1 well inside the reset time
xrstn X1P RST VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xrstp

* AMPLIFIER
xota VDD VSS VGP VGN X1P X1N VCM IBIAS PD ota1

* WIRE LOADS
cwire_x1p X1P VSS 0.1p $ route to INT2 and the summer
cwire_x1n X1N VSS 0.1p $ route to INT2 and the summer

.ends int1

.subckt int1_resistor A B VSS
xsegment0 A r1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 8 x 6.25 kOhm = R_in, same unit as R_b
xsegment1 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment2 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment3 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment4 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment5 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment6 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xsegment7 r7 B VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
.ends int1_resistor

.subckt int1_capacitor TOP BOTTOM
xplate0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ two 6.5 pF plates make C1 = 13 pF, the top of its range, so x1 stays further inside the swing at 1.6 times the loop gain
xplate1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ matched to xplate0
.ends int1_capacitor
