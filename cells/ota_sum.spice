.subckt ota_sum VDD VSS INP INN OUTP OUTN VCM IBIAS PD

* BIAS AND POWER DOWN
xmbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA reference, moderate inversion for headroom
xmoff IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the mirror gate to VSS in power-down
xmpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
xmpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter
xmoffl cmfb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the first-stage loads off
xmoffp stagen pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the second stage off
xmoffn stagep pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns the second stage off

* INPUT STAGE
xmtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 30 uA tail
xminp stagen INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ small gate, light virtual-ground load
xminn stagep INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matched to xminp
xmloadn stagen cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=2 as=12.18 ad=12.18 ps=84.58 pd=84.58 $ weak inversion for headroom
xmloadp stagep cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=2 as=12.18 ad=12.18 ps=84.58 pd=84.58 $ matched to xmloadn

* START-UP SINKS
* The sinks pull the first-stage outputs low whenever the CM amplifier has turned the loads off,
* so outputs stuck low with the input pair cut off are driven back up.
xmstartn stagen IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.5 uA, a small share of the load current
xmstartp stagep IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xmstartn

* OUTPUT STAGE
xmoutp OUTP stagen VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ 45 uA, wide and short to keep Vsg near 1 V at ss_cold
xmoutn OUTN stagep VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ matched to xmoutp
xmsinkp OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=1 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ 45 uA output bias
xmsinkn OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=1 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ matched to xmsinkp

* MILLER COMPENSATION
xrzeron stagen zeron VSS sky130_fd_pr__res_high_po w=1.41 l=11.82 $ nulling resistor, zero above the crossover
xrzerop stagep zerop VSS sky130_fd_pr__res_high_po w=1.41 l=11.82 $ matched to xrzeron
xccompn zeron OUTP sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF for 25 MHz
xccompp zerop OUTN sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ matched to xccompn

* COMMON-MODE SENSE
xrsensep OUTP cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=200.05 $ 200 kOhm, narrow for little substrate capacitance
xrsensen OUTN cmsense VSS sky130_fd_pr__res_high_po w=0.35 l=200.05 $ matched to xrsensep
xcsensep OUTP cmsense sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ lead across the sense resistor, large beside the servo gate on cmsense
xcsensen OUTN cmsense sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matched to xcsensep

* COMMON-MODE AMPLIFIER
* The pair has a tail on each side and a resistor between the sources. No current flows in it at
* balance, so it lowers the CM loop gain without costing headroom at ss_cold.
xmcmtails cmsrcs IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 5 uA a side
xmcmtailr cmsrcr IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xmcmtails
xrcmdegen cmsrcs cmsrcr VSS sky130_fd_pr__res_high_po w=1.41 l=172.48 $ degeneration, CM crossover well below the DM one
xmcmsense cmfb cmsense cmsrcs VSS sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ low Vgs for headroom under the load diode
xmcmref cmref VCM cmsrcr VSS sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ matched to xmcmsense
xmcmdiode cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 1/3.5 of a load
xmcmdump cmref cmref VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ matched to xmcmdiode

* COMMON-MODE SERVO
* A slow integrating path sinks the extra diode current that the loads need beyond the CM pair's
* balanced share, which otherwise holds the outputs 30 to 40 mV above VCM. The driver matches the
* mirror PMOS, so the servo sits at the mirror voltage and the pair works without systematic offset.
xmservotail servo_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1.25 uA
xmservosense servo cmsense servo_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 16 um2 for 1.2 mV pair offset, small gate on cmsense
xmservoref servo_mirror VCM servo_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xmservosense
xmservodiode servo_mirror servo_mirror servo_supply VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, its mismatch divided by the pair gain
xmservoload servo servo_mirror servo_supply VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xmservodiode
xcservo servo VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, integral corner well below the CM crossover, settles within 10 us of PD falling
xmservodrive servo_drain servo servo_supply VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xmservoload
xmservodiode_n servo_drain servo_drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, low gm keeps the integral corner low
xmservosink cmfb servo_drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xmservodiode_n
xmservosupply servo_supply PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ opens the servo in power-down
xmservooff servo pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the driver off in power-down and at wake-up

.ends ota_sum
