* Trim tap selector, binary tree of transmission gates
.subckt trim_mux VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ S0 S1 S2 S3 SB0 SB1 SB2 SB3 VIN

* LEVEL 0
XA0 T0 A0 SB0 S0 VDD VSS trim_mux_tgate
XA1 T1 A0 S0 SB0 VDD VSS trim_mux_tgate
XA2 T2 A1 SB0 S0 VDD VSS trim_mux_tgate
XA3 T3 A1 S0 SB0 VDD VSS trim_mux_tgate
XA4 T4 A2 SB0 S0 VDD VSS trim_mux_tgate
XA5 T5 A2 S0 SB0 VDD VSS trim_mux_tgate
XA6 T6 A3 SB0 S0 VDD VSS trim_mux_tgate
XA7 T7 A3 S0 SB0 VDD VSS trim_mux_tgate
XA8 T8 A4 SB0 S0 VDD VSS trim_mux_tgate
XA9 T9 A4 S0 SB0 VDD VSS trim_mux_tgate
XA10 T10 A5 SB0 S0 VDD VSS trim_mux_tgate
XA11 T11 A5 S0 SB0 VDD VSS trim_mux_tgate
XA12 T12 A6 SB0 S0 VDD VSS trim_mux_tgate
XA13 T13 A6 S0 SB0 VDD VSS trim_mux_tgate
XA14 T14 A7 SB0 S0 VDD VSS trim_mux_tgate
XA15 T15 A7 S0 SB0 VDD VSS trim_mux_tgate

* LEVEL 1
XB0 A0 B0 SB1 S1 VDD VSS trim_mux_tgate
XB1 A1 B0 S1 SB1 VDD VSS trim_mux_tgate
XB2 A2 B1 SB1 S1 VDD VSS trim_mux_tgate
XB3 A3 B1 S1 SB1 VDD VSS trim_mux_tgate
XB4 A4 B2 SB1 S1 VDD VSS trim_mux_tgate
XB5 A5 B2 S1 SB1 VDD VSS trim_mux_tgate
XB6 A6 B3 SB1 S1 VDD VSS trim_mux_tgate
XB7 A7 B3 S1 SB1 VDD VSS trim_mux_tgate

* LEVEL 2
XC0 B0 C0 SB2 S2 VDD VSS trim_mux_tgate
XC1 B1 C0 S2 SB2 VDD VSS trim_mux_tgate
XC2 B2 C1 SB2 S2 VDD VSS trim_mux_tgate
XC3 B3 C1 S2 SB2 VDD VSS trim_mux_tgate

* LEVEL 3
XD0 C0 VIN SB3 S3 VDD VSS trim_mux_tgate
XD1 C1 VIN S3 SB3 VDD VSS trim_mux_tgate
.ends trim_mux

* Gate on when N is high and P low; the taps sit near 1.2 V, where the pfet carries
.subckt trim_mux_tgate A B N P VDD VSS
XMN A N B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP A P B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends trim_mux_tgate
