.subckt test_mux VDD VSS IN0 IN1 IN2 S0 S1 S2 SB0 SB1 SB2 OUT

* VTEMP, TM 01
XMN0 IN0 S0 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the low end of VTEMP
XMP0 IN0 SB0 OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the top of the range where the nfet is off

* V_LTCSR, TM 10
XMN1 IN1 S1 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the VTEMP gate
XMP1 IN1 SB1 OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4 V passes through the pfet alone at 1.62 V

* VREFSEL, TM 11
XMN2 IN2 S2 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the 350 kohm tap sees little charge
XMP2 IN2 SB2 OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the 350 kohm tap sees little charge

.ends test_mux
