* Trip reference selector, one-hot transmission gates
.subckt ref_mux VDD VSS R0 R1 R2 R3 R4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 VREFSEL

* GATES
* both devices 4/0.15 um. The taps span 0.85 to 1.25 V, so either may carry, and at slow, 0 C
* the hot taps leave both near threshold. At 1 um the 95 C tap took 4.7 us to settle within
* 0.5 mV and at 4 um 3.5 us. Wider gains little, because the ladder sets the rest.
XMN0 R0 S0 VREFSEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 R0 SB0 VREFSEL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 R1 S1 VREFSEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 R1 SB1 VREFSEL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 R2 S2 VREFSEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 R2 SB2 VREFSEL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 R3 S3 VREFSEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 R3 SB3 VREFSEL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 R4 S4 VREFSEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 R4 SB4 VREFSEL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ref_mux
