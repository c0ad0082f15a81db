.subckt summer VDD VSS INP INN X1P X1N X2P X2N YP YN VCM IBIAS PD

* Loop polarity: each P input feeds sump, whose feedback comes from YN, so YP - YN = +0.5 (INP - INN)
* + 0.625 (X1P - X1N) + 0.5 (X2P - X2N). A larger y sets more D_i = 1, which sink units from the
* INT1 virtual ground VGP and lower x1, so the loop is negative feedback.

* INPUT FEED-IN
xrup0 INP rup1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 10 x 20 kOhm = R_u
xrup1 rup1 rup2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup2 rup2 rup3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup3 rup3 rup4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup4 rup4 rup5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup5 rup5 rup6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup6 rup6 rup7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup7 rup7 rup8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup8 rup8 rup9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrup9 rup9 sump VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun0 INN run1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ matched to the INP side
xrun1 run1 run2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun2 run2 run3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun3 run3 run4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun4 run4 run5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun5 run5 run6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun6 run6 run7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun7 run7 run8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun8 run8 run9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u
xrun9 run9 sumn VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_u

* FIRST INTEGRATOR TERM
xrc1p0 X1P rc1p1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 8 x 20 kOhm = R_c1, gain 0.625: with C1 of 13 pF, k1 stays within 4 % of the first set
xrc1p1 rc1p1 rc1p2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p2 rc1p2 rc1p3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p3 rc1p3 rc1p4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p4 rc1p4 rc1p5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p5 rc1p5 rc1p6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p6 rc1p6 rc1p7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1p7 rc1p7 sump VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n0 X1N rc1n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ matched to the X1P side
xrc1n1 rc1n1 rc1n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n2 rc1n2 rc1n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n3 rc1n3 rc1n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n4 rc1n4 rc1n5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n5 rc1n5 rc1n6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n6 rc1n6 rc1n7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1
xrc1n7 rc1n7 sumn VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c1

* SECOND INTEGRATOR TERM
xrc2p0 X2P rc2p1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 10 x 20 kOhm = R_c2, gain 0.5: k2 1.08 times the first set, so the SNDR still rises at 0.7 times the loop gain
xrc2p1 rc2p1 rc2p2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p2 rc2p2 rc2p3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p3 rc2p3 rc2p4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p4 rc2p4 rc2p5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p5 rc2p5 rc2p6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p6 rc2p6 rc2p7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p7 rc2p7 rc2p8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p8 rc2p8 rc2p9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2p9 rc2p9 sump VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n0 X2N rc2n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ matched to the X2P side
xrc2n1 rc2n1 rc2n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n2 rc2n2 rc2n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n3 rc2n3 rc2n4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n4 rc2n4 rc2n5 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n5 rc2n5 rc2n6 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n6 rc2n6 rc2n7 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n7 rc2n7 rc2n8 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n8 rc2n8 rc2n9 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2
xrc2n9 rc2n9 sumn VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_c2

* FEEDBACK
xrfp0 YN rfp1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 5 x 20 kOhm = R_f
xrfp1 rfp1 rfp2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfp2 rfp2 rfp3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfp3 rfp3 rfp4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfp4 rfp4 sump VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfn0 YP rfn1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ matched to the YN side
xrfn1 rfn1 rfn2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfn2 rfn2 rfn3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfn3 rfn3 rfn4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f
xrfn4 rfn4 sumn VSS sky130_fd_pr__res_high_po w=1.41 l=85.63 $ unit segment of R_f

* AMPLIFIER
xota VDD VSS sump sumn YP YN VCM IBIAS PD ota_sum

* WIRE LOADS
cwire_sump sump VSS 0.02p $ five resistor ends at the input pair
cwire_sumn sumn VSS 0.02p $ five resistor ends at the input pair
cwire_yp YP VSS 0.2p $ route along the seven comparators
cwire_yn YN VSS 0.2p $ route along the seven comparators

.ends summer
