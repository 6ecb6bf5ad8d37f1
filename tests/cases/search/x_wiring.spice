* Wiring capacitances in the form of signoff extract's Cw lines, written for the wiring test
.subckt level_shifter A Y VDD VDDIO VSS
Cw0 A VDD 1.4188e-16
Cw1 VDD x 5.6e-18
Cw2 VDDIO X 8.6489e-16
Cw3 x xb 1.24888e-15
Cw4 VSS xb 6.3726e-16
Cw5 xb VDDIO 2.0e-16
XMDX x at VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
