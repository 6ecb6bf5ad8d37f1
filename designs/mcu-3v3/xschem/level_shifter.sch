v {xschem version=3.4.7 file_version=1.2 * Written by siksize draw mcu-3v3 from designs/mcu-3v3/sizing.toml, edits are overwritten
}
G {}
K {}
V {}
S {}
E {}
T {level_shifter} -320 -260 0 0 0.6 0.6 {}
T {ports} -320 -130 0 0 0.4 0.4 {}
T {complement_nfet} -40 -130 0 0 0.4 0.4 {}
T {complement_pfet} 320 -130 0 0 0.4 0.4 {}
T {true_nfet} 680 -130 0 0 0.4 0.4 {}
T {true_pfet} 1040 -130 0 0 0.4 0.4 {}
T {pulldown} 1400 -130 0 0 0.4 0.4 {}
T {load} 1760 -130 0 0 0.4 0.4 {}
T {output_nfet} 2120 -130 0 0 0.4 0.4 {}
T {output_pfet} 2480 -130 0 0 0.4 0.4 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -260 40 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -260 80 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -260 120 0 0 {name=p4 lab=VDDIO sim_pinnumber=4}
C {iopin.sym} -260 160 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC
W=0.63
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -60 {lab=AB}
C {lab_pin.sym} 20 -60 0 1 {name=MNC_D sig_type=std_logic lab=AB}
N 20 30 20 60 {lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=MNC_S sig_type=std_logic lab=VSS}
N -20 0 -40 0 {lab=A}
C {lab_pin.sym} -40 0 0 0 {name=MNC_G sig_type=std_logic lab=A}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=MNC_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPC
W=0.66
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -30 380 -60 {lab=VDD}
C {lab_pin.sym} 380 -60 0 1 {name=MPC_S sig_type=std_logic lab=VDD}
N 380 30 380 60 {lab=AB}
C {lab_pin.sym} 380 60 0 1 {name=MPC_D sig_type=std_logic lab=AB}
N 340 0 320 0 {lab=A}
C {lab_pin.sym} 320 0 0 0 {name=MPC_G sig_type=std_logic lab=A}
N 380 0 500 0 {lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=MPC_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNT
W=0.52
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 740 -30 740 -60 {lab=AT}
C {lab_pin.sym} 740 -60 0 1 {name=MNT_D sig_type=std_logic lab=AT}
N 740 30 740 60 {lab=VSS}
C {lab_pin.sym} 740 60 0 1 {name=MNT_S sig_type=std_logic lab=VSS}
N 700 0 680 0 {lab=AB}
C {lab_pin.sym} 680 0 0 0 {name=MNT_G sig_type=std_logic lab=AB}
N 740 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=MNT_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPT
W=0.98
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1100 -30 1100 -60 {lab=VDD}
C {lab_pin.sym} 1100 -60 0 1 {name=MPT_S sig_type=std_logic lab=VDD}
N 1100 30 1100 60 {lab=AT}
C {lab_pin.sym} 1100 60 0 1 {name=MPT_D sig_type=std_logic lab=AT}
N 1060 0 1040 0 {lab=AB}
C {lab_pin.sym} 1040 0 0 0 {name=MPT_G sig_type=std_logic lab=AB}
N 1100 0 1220 0 {lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=MPT_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=MDX
W=1.57
L=0.62
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1460 -30 1460 -60 {lab=X}
C {lab_pin.sym} 1460 -60 0 1 {name=MDX_D sig_type=std_logic lab=X}
N 1460 30 1460 60 {lab=VSS}
C {lab_pin.sym} 1460 60 0 1 {name=MDX_S sig_type=std_logic lab=VSS}
N 1420 0 1400 0 {lab=AT}
C {lab_pin.sym} 1400 0 0 0 {name=MDX_G sig_type=std_logic lab=AT}
N 1460 0 1580 0 {lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=MDX_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 220 0 0 {name=MDXB
W=1.57
L=0.62
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1460 190 1460 160 {lab=XB}
C {lab_pin.sym} 1460 160 0 1 {name=MDXB_D sig_type=std_logic lab=XB}
N 1460 250 1460 280 {lab=VSS}
C {lab_pin.sym} 1460 280 0 1 {name=MDXB_S sig_type=std_logic lab=VSS}
N 1420 220 1400 220 {lab=AB}
C {lab_pin.sym} 1400 220 0 0 {name=MDXB_G sig_type=std_logic lab=AB}
N 1460 220 1580 220 {lab=VSS}
C {lab_pin.sym} 1580 220 0 1 {name=MDXB_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MLX
W=0.58
L=0.85
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1820 -30 1820 -60 {lab=VDDIO}
C {lab_pin.sym} 1820 -60 0 1 {name=MLX_S sig_type=std_logic lab=VDDIO}
N 1820 30 1820 60 {lab=X}
C {lab_pin.sym} 1820 60 0 1 {name=MLX_D sig_type=std_logic lab=X}
N 1780 0 1760 0 {lab=XB}
C {lab_pin.sym} 1760 0 0 0 {name=MLX_G sig_type=std_logic lab=XB}
N 1820 0 1940 0 {lab=VDDIO}
C {lab_pin.sym} 1940 0 0 1 {name=MLX_B sig_type=std_logic lab=VDDIO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 220 0 0 {name=MLXB
W=0.58
L=0.85
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1820 190 1820 160 {lab=VDDIO}
C {lab_pin.sym} 1820 160 0 1 {name=MLXB_S sig_type=std_logic lab=VDDIO}
N 1820 250 1820 280 {lab=XB}
C {lab_pin.sym} 1820 280 0 1 {name=MLXB_D sig_type=std_logic lab=XB}
N 1780 220 1760 220 {lab=X}
C {lab_pin.sym} 1760 220 0 0 {name=MLXB_G sig_type=std_logic lab=X}
N 1820 220 1940 220 {lab=VDDIO}
C {lab_pin.sym} 1940 220 0 1 {name=MLXB_B sig_type=std_logic lab=VDDIO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 0 0 0 {name=MON
W=0.49
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2180 -30 2180 -60 {lab=Y}
C {lab_pin.sym} 2180 -60 0 1 {name=MON_D sig_type=std_logic lab=Y}
N 2180 30 2180 60 {lab=VSS}
C {lab_pin.sym} 2180 60 0 1 {name=MON_S sig_type=std_logic lab=VSS}
N 2140 0 2120 0 {lab=X}
C {lab_pin.sym} 2120 0 0 0 {name=MON_G sig_type=std_logic lab=X}
N 2180 0 2300 0 {lab=VSS}
C {lab_pin.sym} 2300 0 0 1 {name=MON_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 0 0 0 {name=MOP
W=0.86
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2540 -30 2540 -60 {lab=VDDIO}
C {lab_pin.sym} 2540 -60 0 1 {name=MOP_S sig_type=std_logic lab=VDDIO}
N 2540 30 2540 60 {lab=Y}
C {lab_pin.sym} 2540 60 0 1 {name=MOP_D sig_type=std_logic lab=Y}
N 2500 0 2480 0 {lab=X}
C {lab_pin.sym} 2480 0 0 0 {name=MOP_G sig_type=std_logic lab=X}
N 2540 0 2660 0 {lab=VDDIO}
C {lab_pin.sym} 2660 0 0 1 {name=MOP_B sig_type=std_logic lab=VDDIO}
