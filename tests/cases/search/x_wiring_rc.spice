* Wiring capacitances in the form of signoff extract's Cw lines with wire resistance, written for the wiring test
.subckt level_shifter A Y VDD VDDIO VSS
Rw0 x x__a_66_2310n0 12.5
Cw0 VDDIO__label3xn11 x__a_66_2310n0 1.3957e-16
Cw1 VDDIO__label3xn19 xb__a_124_2213n0 9.196e-17
Cw2 VSS x 2.0e-16
Cw3 x__a_66_2310n0 x__a_66_2310t2 5.0e-17
Cw4 xb__a_124_2213t1 X__a_66_2310t2 3.0e-17
.ends
