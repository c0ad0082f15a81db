.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBIAS PD

* BIAS AND POWER DOWN
xmbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA reference, moderate inversion for headroom
xmoff IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the mirror gate to VSS in power-down
xmpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
xmpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter
xmoffl cmfb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the first-stage loads off
xmoffp stagen pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the second stage off
xmoffn stagep pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the second stage off

* INPUT STAGE
xmtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 50 uA tail
xminp stagen INP tail VSS sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.58 pd=200.58 $ 100 um2 for offset and 1/f
xminn stagep INN tail VSS sky130_fd_pr__nfet_01v8 w=100 l=1 as=29 ad=29 ps=200.58 pd=200.58 $ matched to xminp
xmloadn stagen cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=2 as=20.88 ad=20.88 ps=144.58 pd=144.58 $ 144 um2 for offset, weak inversion for headroom
xmloadp stagep cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=2 as=20.88 ad=20.88 ps=144.58 pd=144.58 $ matched to xmloadn

* START-UP SINKS
* The sinks pull the first-stage outputs low whenever the CM amplifier has turned the loads off,
* so outputs stuck low with the input pair cut off are driven back up.
xmstartn stagen IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA, a small share of the load current
xmstartp stagep IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xmstartn

* OUTPUT STAGE
xmoutp OUTP stagen VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 as=29 ad=29 ps=200.58 pd=200.58 $ 70 uA, wide and short to keep Vsg near 1 V at ss_cold
xmoutn OUTN stagep VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 as=29 ad=29 ps=200.58 pd=200.58 $ matched to xmoutp
xmsinkp OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ 70 uA output bias
xmsinkn OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 as=16.24 ad=16.24 ps=112.58 pd=112.58 $ matched to xmsinkp

* MILLER COMPENSATION
xrzeron stagen zeron VSS sky130_fd_pr__res_high_po w=1.41 l=7.48 $ nulling resistor, zero above the crossover
xrzerop stagep zerop VSS sky130_fd_pr__res_high_po w=1.41 l=7.48 $ matched to xrzeron
xccompn zeron OUTP sky130_fd_pr__cap_mim_m3_1 w=44.59 l=44.59 $ 4 pF for 22 MHz
xccompp zerop OUTN sky130_fd_pr__cap_mim_m3_1 w=44.59 l=44.59 $ matched to xccompn

* COMMON-MODE SENSE
xrsensep OUTP cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=200.05 $ 200 kOhm, narrow for little substrate capacitance
xrsensen OUTN cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=200.05 $ matched to xrsensep
xcsensep OUTP cmsense sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97 $ lead across the sense resistor
xcsensen OUTN cmsense sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97 $ matched to xcsensep

* COMMON-MODE AMPLIFIER
* The pair has a tail on each side and a resistor between the sources. No current flows in it at
* balance, so it lowers the CM loop gain without costing headroom at ss_cold.
xmcmtails cmsrcs IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA a side
xmcmtailr cmsrcr IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xmcmtails
xrcmdegen cmsrcs cmsrcr VSS sky130_fd_pr__res_high_po w=1.41 l=42.21 $ degeneration, CM crossover well below the DM one
xmcmsense cmfb cmsense cmsrcs VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ low Vgs for headroom under the load diode
xmcmref cmref VCM cmsrcr VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matched to xmcmsense
xmcmdiode cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 1/3 of a load
xmcmdump cmref cmref VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ matched to xmcmdiode

.ends ota1
