.subckt int2 VDD VSS X1P X1N X2P X2N VCM IBIAS PD RST

* Loop polarity: X1P feeds vgp and C2 runs from vgp to X2N, so X2P - X2N = +(1/(R2 C2)) times the
* integral of (X1P - X1N). The summer adds x2 to y with a positive sign, as it does x1, and
* D_i = 1 lowers x1 (see int1), so the loop stays negative feedback.

* INPUT RESISTORS
xr2p0 X1P r2p1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 10 x 20 kOhm = R2
xr2p1 r2p1 r2p2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p2 r2p2 r2p3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p3 r2p3 r2p4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p4 r2p4 r2p5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p5 r2p5 r2p6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p6 r2p6 r2p7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p7 r2p7 r2p8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p8 r2p8 r2p9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2p9 r2p9 vgp VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n0 X1N r2n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ matched to the X1P side
xr2n1 r2n1 r2n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n2 r2n2 r2n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n3 r2n3 r2n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n4 r2n4 r2n5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n5 r2n5 r2n6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n6 r2n6 r2n7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n7 r2n7 r2n8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n8 r2n8 r2n9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2
xr2n9 r2n9 vgn VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R2

* INTEGRATING CAPACITORS
xc2p vgp X2N sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ C2 = 5 pF
xc2n vgn X2P sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ matched to xc2p

* RESET SWITCHES
xrstp X2N RST vgp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm clears C2 well inside the reset time
xrstn X2P RST vgn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xrstp

* AMPLIFIER
xota VDD VSS vgp vgn X2P X2N VCM IBIAS PD ota2

* WIRE LOADS
cwire_x2p X2P VSS 0.05p $ route to the summer
cwire_x2n X2N VSS 0.05p $ route to the summer

.ends int2
