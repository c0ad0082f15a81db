.subckt ladder VSS ITOP T0 T1 T2 T3 T4 T5 T6

* FEED SEGMENT
xfeed ITOP T6 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ edge segment of the string, so every tap step is an inner one

* TAP STEPS
xstep6 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment
xstep5 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment
xstep4 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment
xstep3 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment
xstep2 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment
xstep1 T1 T0 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ 57.14 mV at 16 uA, one unit segment

* BOTTOM STRING
* T0 sits 12.75 units above VSS, built as 12 units in series with one unit across three more.
xbottom0 T0 b1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom1 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom2 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom3 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom4 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom5 b5 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom6 b6 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom7 b7 b8 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom8 b8 b9 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom9 b9 b10 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom10 b10 b11 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xbottom11 b11 bq VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, matched to the steps
xquarter0 bq VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, one unit parallel to three
xquarter1 bq q1 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, one unit parallel to three
xquarter2 q1 q2 VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, one unit parallel to three
xquarter3 q2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.3 $ unit segment, one unit parallel to three

* TAP DECOUPLING
xdecouple0 T0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect
xdecouple6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF takes the charge of the held gates when the comparators reconnect

* WIRE LOADS
cwire0 T0 VSS 20f $ tap route to two comparator inputs
cwire1 T1 VSS 20f $ tap route to two comparator inputs
cwire2 T2 VSS 20f $ tap route to two comparator inputs
cwire3 T3 VSS 20f $ tap route to two comparator inputs
cwire4 T4 VSS 20f $ tap route to two comparator inputs
cwire5 T5 VSS 20f $ tap route to two comparator inputs
cwire6 T6 VSS 20f $ tap route to two comparator inputs
.ends ladder
