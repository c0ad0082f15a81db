.subckt quant VDD VSS CLK YP YN ITOP T3 Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6

* REFERENCE LADDER
xladder VSS ITOP T0 T1 T2 T3 T4 T5 T6 ladder

* COMPARATORS
xcomparator0 VDD VSS CLK YP YN T0 T6 Q0 QB0 comparator
xcomparator1 VDD VSS CLK YP YN T1 T5 Q1 QB1 comparator
xcomparator2 VDD VSS CLK YP YN T2 T4 Q2 QB2 comparator
xcomparator3 VDD VSS CLK YP YN T3 T3 Q3 QB3 comparator
xcomparator4 VDD VSS CLK YP YN T4 T2 Q4 QB4 comparator
xcomparator5 VDD VSS CLK YP YN T5 T1 Q5 QB5 comparator
xcomparator6 VDD VSS CLK YP YN T6 T0 Q6 QB6 comparator

* WIRE LOADS
cwire_clk CLK VSS 60f $ clock spine along seven comparators
cwire_yp YP VSS 40f $ summer output route to seven comparators
cwire_yn YN VSS 40f $ summer output route to seven comparators
cwire_t3 T3 VSS 20f $ centre tap route to the summer CMFB
.ends quant
