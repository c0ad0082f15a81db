.subckt bias VDD VSS VREF PD VG VCASN VBP VCASP IB1 IB2 IBS ILAD
xamp VDD VSS VREF sense vg_amp ngate bias_amp
xcore VDD VSS VREF PD VG vg_amp sense ngate VCASN VBP VCASP IB1 IB2 IBS ILAD bias_core
.ends bias

.subckt bias_amp VDD VSS VREF SENSE VGA NGATE

* INPUT PAIR
xinput_ref amp_mirror VREF amp_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 20 um2 for 1 mV offset
xinput_sense VGA SENSE amp_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matched to xinput_ref

* MIRROR LOAD
xload_diode amp_mirror amp_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ weak inversion, keeps the mirror node above 0.45 V at ss_cold
xload_out VGA amp_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matched to xload_diode

* TAIL
xtail0 amp_tail NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half an Iu each, 2.5 Iu sets the loop bandwidth and the slew after the kick
xtail1 amp_tail NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half an Iu each, 2.5 Iu sets the loop bandwidth and the slew after the kick
xtail2 amp_tail NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half an Iu each, 2.5 Iu sets the loop bandwidth and the slew after the kick
xtail3 amp_tail NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half an Iu each, 2.5 Iu sets the loop bandwidth and the slew after the kick
xtail4 amp_tail NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half an Iu each, 2.5 Iu sets the loop bandwidth and the slew after the kick
.ends bias_amp

.subckt bias_core VDD VSS VREF PD VG VGA SENSE NGATE VCASN VBP VCASP IB1 IB2 IBS ILAD

* POWER-DOWN INVERTER
xpd_p pd_bar PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long against leakage at ff_hot
xpd_n pd_bar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic

* REPLICA UNITS
xreplica0 VDD VSS VGA VCASN replica bias_unit
xreplica1 VDD VSS VGA VCASN replica bias_unit
xreplica2 VDD VSS VGA VCASN replica bias_unit

* GATE LINE ZERO
* The replicas sit on the amplifier side of xzero and the DAC units beyond it, so the DAC gate capacitance
* puts a zero near the loop crossover that offsets the lag of the long replica stacks. No DC flows in xzero.
xzero VGA VG VSS sky130_fd_pr__res_high_po w=2.82 l=25.93 $ 3.1 kOhm, zero near 0.5 MHz with the DAC gate line
xcap_replica replica VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, phase margin of the level-shifted diode

* LEVEL-SHIFTED PMOS DIODE
xfollower VDD replica pgate VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low Vt, holds the replica drain near 0.9 V
xfollower_bias pgate pd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 5 uA, needs no start-up
xmirror_in0 replica pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ three of 64 um2 for 0.25% ratio at gm/Id 5
xmirror_in1 replica pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ three of 64 um2 for 0.25% ratio at gm/Id 5
xmirror_in2 replica pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ three of 64 um2 for 0.25% ratio at gm/Id 5

* DIODE ASSIST
xassist_inv_p assist replica VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, trips near 0.5 V
xassist_inv_n assist replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ strong, trips near 0.5 V
xassist pgate assist VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the PMOS gate down after power-down

* REFERENCE RESISTOR
xmirror_out0 SENSE pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xmirror_in
xmirror_out1 SENSE pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xmirror_in
xmirror_out2 SENSE pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xmirror_in
xrb0 SENSE rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb3 rb3 rb4 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb4 rb4 rb5 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb5 rb5 rb6 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb6 rb6 rb7 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb7 rb7 rb8 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb8 rb8 rb9 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb9 rb9 rb10 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb10 rb10 rb11 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb11 rb11 rb12 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb12 rb12 rb13 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb13 rb13 rb14 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb14 rb14 rb15 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb15 rb15 rb16 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb16 rb16 rb17 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb17 rb17 rb18 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb18 rb18 rb19 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb19 rb19 rb20 VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu
xrb20 rb20 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.93 $ 21 segments of the R_in unit, VREF/R_b = 3 Iu

* NMOS BIAS LINE
xmirror_n0 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two units, 2 Iu into the NMOS line
xmirror_n1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two units, 2 Iu into the NMOS line
xngate_diode0 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the NMOS ratios, 8 um2 for the VBP ratio at low Vdsat
xngate_diode1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the NMOS ratios, 8 um2 for the VBP ratio at low Vdsat
xngate_diode2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the NMOS ratios, 8 um2 for the VBP ratio at low Vdsat
xngate_diode3 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the NMOS ratios, 8 um2 for the VBP ratio at low Vdsat

* PMOS DISTRIBUTION
xsink_dist0 pdist ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units, one Iu
xsink_dist1 pdist ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units, one Iu
xdist_diode pdist pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit of the output currents
xout_ib1_0 IB1 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib1_1 IB1 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib1_2 IB1 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib1_3 IB1 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib1_4 IB1 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ four units and a 3/8 unit, 10 uA
xout_ib2_0 IB2 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib2_1 IB2 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib2_2 IB2 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib2_3 IB2 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ib2_4 IB2 pdist VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ four units and a 3/8 unit, 10 uA
xout_ibs_0 IBS pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ibs_1 IBS pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ibs_2 IBS pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ibs_3 IBS pdist VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units and a 3/8 unit, 10 uA
xout_ibs_4 IBS pdist VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ four units and a 3/8 unit, 10 uA

* LADDER CURRENT
xout_ilad0 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad1 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad2 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad3 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad4 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad5 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%
xout_ilad6 ILAD pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ seven units matched to xmirror_in, 16 uA to within 0.5%

* CASCODE BIASES
xcasn_source VCASN pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one Iu, fed as soon as the replicas conduct
xcasn_diode1 VCASN VCASN casn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=11 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Vgs 1.3 V at Iu
xcasn_diode2 casn_mid VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=11 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Vgs 1.3 V at Iu
xcap_vcasn VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, holds the cascode line through start-up
xcasp_sink0 VCASP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units, one Iu
xcasp_sink1 VCASP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two units, one Iu
xcasp_diode VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Vsg 1.5 V at Iu
xvbp_sink0 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink1 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink2 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink3 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink4 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink5 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_sink6 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ seven units, 3.5 Iu
xvbp_source vbp_mid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=16 as=29 ad=29 ps=200.6 pd=200.6 $ copy of the DAC source
xvbp_cascode VBP VCASP vbp_mid VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ copy of the DAC cascode

* START-UP KICK
xcomp_tail comp_tail pd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ about 1.5 uA, needs no start-up, and w = 0.42 at l = 20 gives NaN at ss
xcomp_line comp_mirror VG comp_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter width, trips 50 mV above VREF
xcomp_ref line_high VREF comp_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four times xcomp_line
xcomp_diode comp_mirror comp_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small and fast
xcomp_out line_high comp_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xcomp_diode
xline_inv_p line_low line_high VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long against leakage at ff_hot
xline_inv_n line_low line_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xdetect_pull detect PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, about 0.2 uA
xdetect detect SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ends start-up once the reference current flows
xkick_nand_p1 kick_n detect VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long against leakage at ff_hot
xkick_nand_p2 kick_n line_low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long against leakage at ff_hot
xkick_nand_n1 kick_n detect kick_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for the series stack
xkick_nand_n2 kick_stack line_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for the series stack
xkick_inv_p kick_p kick_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long against leakage at ff_hot
xkick_inv_n kick_p kick_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
xkick VG kick_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ about 100 uA into the gate line
xkick_casn VCASN kick_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lifts the cascode line while the kick is on
xkick_vbp VBP kick_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the source line from VDD while the kick is on

* POWER-DOWN SWITCHES
xpd_vg VG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ discharges 100 pF within 1 us
xpd_ngate ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpd_vcasn VCASN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpd_line line_high pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps the comparator output defined
xpd_detect detect PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the kick off
xpd_replica replica pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long against leakage into the line
xpd_pgate pgate pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long against leakage into the line
xpd_pdist pdist pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long against leakage into the line
xpd_vbp VBP pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long against leakage into the line
xpd_vcasp VCASP pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long against leakage into the line

* WIRE LOADS
cwire_ib1 IB1 VSS 0.1p $ route to ota1
cwire_ib2 IB2 VSS 0.1p $ route to ota2
cwire_ibs IBS VSS 0.1p $ route to ota_sum
cwire_ilad ILAD VSS 0.1p $ route to the ladder
cwire_vbp VBP VSS 0.2p $ route to the DAC sources
cwire_vcasp VCASP VSS 0.2p $ route to the DAC cascodes
.ends bias_core

.subckt bias_unit VDD VSS VG VCASN DRAIN
xsink0 drain VG s1 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink1 s1 VG s2 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink2 s2 VG s3 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink3 s3 VG s4 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink4 s4 VG s5 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink5 s5 VG s6 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink6 s6 VG s7 VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xsink7 s7 VG VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=19 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ copy of the DAC unit sink
xcascode tail VCASN drain VSS sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ copy of the DAC unit cascode
xswitch_on DRAIN VDD tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the DAC switch, on
xswitch_off DRAIN VSS tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the DAC switch, off
.ends bias_unit
