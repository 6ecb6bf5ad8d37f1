v {xschem version=3.4.7 file_version=1.2 * Written by siksize draw encoder-5v from designs/encoder-5v/sizing.toml, edits are overwritten
}
G {}
K {}
V {}
S {}
E {}
T {sense_latch} -320 -260 0 0 0.6 0.6 {}
T {ports} -320 -130 0 0 0.4 0.4 {}
T {pair_nfet} -40 -130 0 0 0.4 0.4 {}
T {pair_pfet} 320 -130 0 0 0.4 0.4 {}
T {precharge} 680 -130 0 0 0.4 0.4 {}
T {foot} 1040 -130 0 0 0.4 0.4 {}
T {clock_nfet} 1400 -130 0 0 0.4 0.4 {}
T {clock_pfet} 1760 -130 0 0 0.4 0.4 {}
T {output_nfet} 2120 -130 0 0 0.4 0.4 {}
T {output_pfet} 2480 -130 0 0 0.4 0.4 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=CLK sim_pinnumber=1}
C {iopin.sym} -260 40 0 0 {name=p2 lab=LEFT sim_pinnumber=2}
C {iopin.sym} -260 80 0 0 {name=p3 lab=RIGHT sim_pinnumber=3}
C {opin.sym} -260 120 0 0 {name=p4 lab=Q sim_pinnumber=4}
C {opin.sym} -260 160 0 0 {name=p5 lab=QB sim_pinnumber=5}
C {iopin.sym} -260 200 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {iopin.sym} -260 240 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNL
W=1
L=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -60 {lab=LEFT}
C {lab_pin.sym} 20 -60 0 1 {name=MNL_D sig_type=std_logic lab=LEFT}
N 20 30 20 60 {lab=FOOT}
C {lab_pin.sym} 20 60 0 1 {name=MNL_S sig_type=std_logic lab=FOOT}
N -20 0 -40 0 {lab=RIGHT}
C {lab_pin.sym} -40 0 0 0 {name=MNL_G sig_type=std_logic lab=RIGHT}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=MNL_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNR
W=1
L=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 20 190 20 160 {lab=RIGHT}
C {lab_pin.sym} 20 160 0 1 {name=MNR_D sig_type=std_logic lab=RIGHT}
N 20 250 20 280 {lab=FOOT}
C {lab_pin.sym} 20 280 0 1 {name=MNR_S sig_type=std_logic lab=FOOT}
N -20 220 -40 220 {lab=LEFT}
C {lab_pin.sym} -40 220 0 0 {name=MNR_G sig_type=std_logic lab=LEFT}
N 20 220 140 220 {lab=VSS}
C {lab_pin.sym} 140 220 0 1 {name=MNR_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPL
W=1
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
N 380 -30 380 -60 {lab=VDD}
C {lab_pin.sym} 380 -60 0 1 {name=MPL_S sig_type=std_logic lab=VDD}
N 380 30 380 60 {lab=LEFT}
C {lab_pin.sym} 380 60 0 1 {name=MPL_D sig_type=std_logic lab=LEFT}
N 340 0 320 0 {lab=RIGHT}
C {lab_pin.sym} 320 0 0 0 {name=MPL_G sig_type=std_logic lab=RIGHT}
N 380 0 500 0 {lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=MPL_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MPR
W=1
L=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
N 380 190 380 160 {lab=VDD}
C {lab_pin.sym} 380 160 0 1 {name=MPR_S sig_type=std_logic lab=VDD}
N 380 250 380 280 {lab=RIGHT}
C {lab_pin.sym} 380 280 0 1 {name=MPR_D sig_type=std_logic lab=RIGHT}
N 340 220 320 220 {lab=LEFT}
C {lab_pin.sym} 320 220 0 0 {name=MPR_G sig_type=std_logic lab=LEFT}
N 380 220 500 220 {lab=VDD}
C {lab_pin.sym} 500 220 0 1 {name=MPR_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPCL
W=0.42
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
N 740 -30 740 -60 {lab=VDD}
C {lab_pin.sym} 740 -60 0 1 {name=MPCL_S sig_type=std_logic lab=VDD}
N 740 30 740 60 {lab=LEFT}
C {lab_pin.sym} 740 60 0 1 {name=MPCL_D sig_type=std_logic lab=LEFT}
N 700 0 680 0 {lab=CLKB}
C {lab_pin.sym} 680 0 0 0 {name=MPCL_G sig_type=std_logic lab=CLKB}
N 740 0 860 0 {lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=MPCL_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MPCR
W=0.42
L=0.15
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
N 740 190 740 160 {lab=VDD}
C {lab_pin.sym} 740 160 0 1 {name=MPCR_S sig_type=std_logic lab=VDD}
N 740 250 740 280 {lab=RIGHT}
C {lab_pin.sym} 740 280 0 1 {name=MPCR_D sig_type=std_logic lab=RIGHT}
N 700 220 680 220 {lab=CLKB}
C {lab_pin.sym} 680 220 0 0 {name=MPCR_G sig_type=std_logic lab=CLKB}
N 740 220 860 220 {lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=MPCR_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MF
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 -30 1100 -60 {lab=FOOT}
C {lab_pin.sym} 1100 -60 0 1 {name=MF_D sig_type=std_logic lab=FOOT}
N 1100 30 1100 60 {lab=VSS}
C {lab_pin.sym} 1100 60 0 1 {name=MF_S sig_type=std_logic lab=VSS}
N 1060 0 1040 0 {lab=CLKB}
C {lab_pin.sym} 1040 0 0 0 {name=MF_G sig_type=std_logic lab=CLKB}
N 1100 0 1220 0 {lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=MF_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MCN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1460 -30 1460 -60 {lab=CLKN}
C {lab_pin.sym} 1460 -60 0 1 {name=MCN1_D sig_type=std_logic lab=CLKN}
N 1460 30 1460 60 {lab=VSS}
C {lab_pin.sym} 1460 60 0 1 {name=MCN1_S sig_type=std_logic lab=VSS}
N 1420 0 1400 0 {lab=CLK}
C {lab_pin.sym} 1400 0 0 0 {name=MCN1_G sig_type=std_logic lab=CLK}
N 1460 0 1580 0 {lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=MCN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MCP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -30 1820 -60 {lab=VDD}
C {lab_pin.sym} 1820 -60 0 1 {name=MCP1_S sig_type=std_logic lab=VDD}
N 1820 30 1820 60 {lab=CLKN}
C {lab_pin.sym} 1820 60 0 1 {name=MCP1_D sig_type=std_logic lab=CLKN}
N 1780 0 1760 0 {lab=CLK}
C {lab_pin.sym} 1760 0 0 0 {name=MCP1_G sig_type=std_logic lab=CLK}
N 1820 0 1940 0 {lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=MCP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MCN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1460 190 1460 160 {lab=CLKB}
C {lab_pin.sym} 1460 160 0 1 {name=MCN2_D sig_type=std_logic lab=CLKB}
N 1460 250 1460 280 {lab=VSS}
C {lab_pin.sym} 1460 280 0 1 {name=MCN2_S sig_type=std_logic lab=VSS}
N 1420 220 1400 220 {lab=CLKN}
C {lab_pin.sym} 1400 220 0 0 {name=MCN2_G sig_type=std_logic lab=CLKN}
N 1460 220 1580 220 {lab=VSS}
C {lab_pin.sym} 1580 220 0 1 {name=MCN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MCP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 190 1820 160 {lab=VDD}
C {lab_pin.sym} 1820 160 0 1 {name=MCP2_S sig_type=std_logic lab=VDD}
N 1820 250 1820 280 {lab=CLKB}
C {lab_pin.sym} 1820 280 0 1 {name=MCP2_D sig_type=std_logic lab=CLKB}
N 1780 220 1760 220 {lab=CLKN}
C {lab_pin.sym} 1760 220 0 0 {name=MCP2_G sig_type=std_logic lab=CLKN}
N 1820 220 1940 220 {lab=VDD}
C {lab_pin.sym} 1940 220 0 1 {name=MCP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MONQ
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2180 -30 2180 -60 {lab=Q}
C {lab_pin.sym} 2180 -60 0 1 {name=MONQ_D sig_type=std_logic lab=Q}
N 2180 30 2180 60 {lab=VSS}
C {lab_pin.sym} 2180 60 0 1 {name=MONQ_S sig_type=std_logic lab=VSS}
N 2140 0 2120 0 {lab=LEFT}
C {lab_pin.sym} 2120 0 0 0 {name=MONQ_G sig_type=std_logic lab=LEFT}
N 2180 0 2300 0 {lab=VSS}
C {lab_pin.sym} 2300 0 0 1 {name=MONQ_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MOPQ
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2540 -30 2540 -60 {lab=VDD}
C {lab_pin.sym} 2540 -60 0 1 {name=MOPQ_S sig_type=std_logic lab=VDD}
N 2540 30 2540 60 {lab=Q}
C {lab_pin.sym} 2540 60 0 1 {name=MOPQ_D sig_type=std_logic lab=Q}
N 2500 0 2480 0 {lab=LEFT}
C {lab_pin.sym} 2480 0 0 0 {name=MOPQ_G sig_type=std_logic lab=LEFT}
N 2540 0 2660 0 {lab=VDD}
C {lab_pin.sym} 2660 0 0 1 {name=MOPQ_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=MONQB
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2180 190 2180 160 {lab=QB}
C {lab_pin.sym} 2180 160 0 1 {name=MONQB_D sig_type=std_logic lab=QB}
N 2180 250 2180 280 {lab=VSS}
C {lab_pin.sym} 2180 280 0 1 {name=MONQB_S sig_type=std_logic lab=VSS}
N 2140 220 2120 220 {lab=RIGHT}
C {lab_pin.sym} 2120 220 0 0 {name=MONQB_G sig_type=std_logic lab=RIGHT}
N 2180 220 2300 220 {lab=VSS}
C {lab_pin.sym} 2300 220 0 1 {name=MONQB_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=MOPQB
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2540 190 2540 160 {lab=VDD}
C {lab_pin.sym} 2540 160 0 1 {name=MOPQB_S sig_type=std_logic lab=VDD}
N 2540 250 2540 280 {lab=QB}
C {lab_pin.sym} 2540 280 0 1 {name=MOPQB_D sig_type=std_logic lab=QB}
N 2500 220 2480 220 {lab=RIGHT}
C {lab_pin.sym} 2480 220 0 0 {name=MOPQB_G sig_type=std_logic lab=RIGHT}
N 2540 220 2660 220 {lab=VDD}
C {lab_pin.sym} 2660 220 0 1 {name=MOPQB_B sig_type=std_logic lab=VDD}
