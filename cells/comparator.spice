.subckt comparator VDD VSS CLK INP INN REFP REFN Q QB

* CLOCK BUFFERS
XM29 clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ light load on the shared clock
XM30 clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ light load on the shared clock
XM31 clock_late clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the tail and precharge gates
XM32 clock_late clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the tail and precharge gates

* INPUT SAMPLING
* Every decision kicks its own held gates only, never the summer output or the ladder taps, which the other six comparators share.
* The PMOS halves open on CLK itself and the NMOS halves one inverter later, and the tail turns on one inverter after that.
XS1 hold_inp clock_bar INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, low Vt for the low inputs
XS2 hold_inn clock_bar INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS1
XS3 hold_refp clock_bar REFP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS1
XS4 hold_refn clock_bar REFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS1
XS5 hold_inp CLK INP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, passes 1.1 V at 1.7 V supply and cold
XS6 hold_inn CLK INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS5
XS7 hold_refp CLK REFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS5
XS8 hold_refn CLK REFN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XS5
XC1 hold_inp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds the tail kick near 0.1 V and kT/C near 0.2 mV a node
XC2 hold_inn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to XC1
XC3 hold_refp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to XC1
XC4 hold_refn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to XC1

* CLOCKED TAIL
XMT tail clock_late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L 0.3 for leakage, the pairs set the current

* INPUT PAIRS
XM1 dl hold_inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um2 each for 3.4 mV offset of both pairs
XM2 dr hold_inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XM1
XM3 dr hold_refp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same size as XM1 so the threshold gain is one
XM4 dl hold_refn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XM3

* REGENERATIVE LATCH
XM5 ol or dl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L 0.3 keeps its offset below 1.5 mV input referred
XM6 or ol dr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XM5
XM7 ol or VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ acts late, so its offset is divided by the full preamp gain
XM8 or ol VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XM7

* PRECHARGE
XM9 ol clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, 195 ns to precharge
XM10 or clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, 195 ns to precharge
XM11 dl clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the last decision from the pair drains
XM12 dr clock_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the last decision from the pair drains

* OUTPUT BUFFERS
* Two inverters keep the SR latch state off the latch nodes, whose unequal Miller load otherwise gave 11 mV of hysteresis.
XM21 olb ol VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, equal load on ol and or
XM22 olb ol VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, equal load on ol and or
XM23 orb or VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, equal load on ol and or
XM24 orb or VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, equal load on ol and or
XM25 set_bar olb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM26 set_bar olb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM27 reset_bar orb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM28 reset_bar orb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage

* NAND SR LATCH
XM13 Q set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage, light latch output load
XM14 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, L 0.3 for leakage
XM15 Q set_bar sq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ double width for the series stack, L 0.3 for leakage
XM16 sq QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ double width for the series stack, L 0.3 for leakage
XM17 QB reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of XM13
XM18 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of XM14
XM19 QB reset_bar sqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of XM15
XM20 sqb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of XM16

.ends comparator
