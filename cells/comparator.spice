* StrongARM comparator with NMOS pair and NOR hold latch
.subckt comparator VDD VSS ENB INP INN CLK OUT

* INPUT FILTER
* 2 pF on each input against kickback: the reference tap is up to 350 kohm
XCP INP VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCN INN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* TAIL
* 0.5/0.6 um limits the current, so the pair keeps a low overdrive at 1.25 V common mode and
* the latch's mismatch refers less to the input (offset sigma there 2.1 to 1.5 mV against a
* 2/0.5 um switch); it decides in 9 ns at ss, 1.62 V, 0 C, and the trips move by 0.05 C at most
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT PAIR
* four 3/2.5 um fingers a side, 30 um2 a side for about 0.9 mV of offset sigma; the lower
* row is ABBA and the upper row BAAB, so both sides share one centroid and X1 and X2 the
* same drain area
XMI1_1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1_2 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1_3 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1_4 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2_1 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2_2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2_3 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2_4 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummy fingers off at each row end, on the drain beside them (X1 below, X2 above)
XMID1 X1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMID2 X1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMID3 X2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMID4 X2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* REGENERATION
* latch devices at 0.5 um; with the reset switches their mismatch adds about 0.6 mV rms at 1.25 V
* common mode, where the pair has least time to build its signal before regeneration (1.4 mV
* behind a 2/0.5 um tail switch); variance at 1.25 less 0.85 V, 30 samples, typical, schematic
XMN1 OUTN OUTP X1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUTP OUTN X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
XMR1 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 X1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 X2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD LATCH
* equal inverters buffer both outputs so that the held state never loads one side more; they
* and the output inverter are 0.5 um long, because at 0.15 um they leaked about 300 nA at ff, 110 C
XMPS SET OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNS SET OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR RST OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR RST OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ENB clears the latch, so it never rests on its metastable point while the analog is off
XQ Q RST QB ENB VDD VSS comparator_nor3
XQB QB SET Q VDD VSS comparator_nor2
XMOP OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator

* Minimum NOR for the hold latch
.subckt comparator_nor2 Y A B VDD VSS
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator_nor2

* NOR with the clear input
.subckt comparator_nor3 Y A B C VDD VSS
XMPA MIDA A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMPB MIDB B MIDA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMPC Y C MIDB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator_nor3
