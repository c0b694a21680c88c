* Trip reference ladder, five taps on the typical sensor curve
.subckt ref_ladder VLT VSS R0 R1 R2 R3 R4

* SECTIONS
* lengths put each tap on the typical sensor output at its trip, with the part trimmed to code
* 1100 so that the slow and fast corners keep three codes to either end; shares of VLT by
* length 0.8798, 0.8087, 0.6755, 0.6508, 0.6264, about 1 uA in all
XRTOP VLT R0 VSS sky130_fd_pr__res_high_po w=0.35 l=168.66
XR01 R0 R1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.62
XR12 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=186.87
XR23 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=34.65
XR34 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=34.17
XRBOT R4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=878.65
.ends ref_ladder
