.subckt int1 VDD VSS INP INN X1P X1N VCM IBIAS PD RST VGP VGN

* Loop polarity: C1 runs from VGP to X1N, so X1P - X1N = +(1/(R_in C1)) times the integral of
* (INP - INN) and of the DAC current difference. The summer gives YP - YN = +0.5 (INP - INN)
* + 0.5 (X1P - X1N) + 0.357 (X2P - X2N). A comparator above its threshold sets D_i = 1, which
* sinks a unit from VGP, raises X1N and lowers X1P - X1N, so the loop is negative feedback.

* INPUT RESISTORS
xrinp0 INP rinp1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 8 x 6.25 kOhm = R_in, same unit as R_b
xrinp1 rinp1 rinp2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp2 rinp2 rinp3 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp3 rinp3 rinp4 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp4 rinp4 rinp5 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp5 rinp5 rinp6 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp6 rinp6 rinp7 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinp7 rinp7 VGP VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn0 INN rinn1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ matched to the INP side
xrinn1 rinn1 rinn2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn2 rinn2 rinn3 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn3 rinn3 rinn4 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn4 rinn4 rinn5 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn5 rinn5 rinn6 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn6 rinn6 rinn7 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in
xrinn7 rinn7 VGN VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ unit segment of R_in

* INTEGRATING CAPACITORS
xc1p0 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ two 5 pF plates make C1 = 10 pF
xc1p1 VGP X1N sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ two 5 pF plates make C1 = 10 pF
xc1n0 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ matched to the VGP side
xc1n1 VGN X1P sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ matched to the VGP side

* RESET SWITCHES
xrstp X1N RST VGP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm clears C1 well inside the reset time
xrstn X1P RST VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xrstp

* AMPLIFIER
xota VDD VSS VGP VGN X1P X1N VCM IBIAS PD ota1

* WIRE LOADS
cwire_x1p X1P VSS 0.1p $ route to INT2 and the summer
cwire_x1n X1N VSS 0.1p $ route to INT2 and the summer

.ends int1
