v {xschem version=3.4.7 file_version=1.2 * Written by siksize draw mcu-3v3 from designs/mcu-3v3/sizing.toml, edits are overwritten
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 100 -30 100 30 {}
L 4 100 30 -100 30 {}
L 4 -100 30 -100 -30 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=A dir=in}
T {A} -95 -10 0 0 0.2 0.2 {vcenter=true}
L 7 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=Y dir=out}
T {Y} 95 -10 0 1 0.2 0.2 {vcenter=true}
L 7 -20 -50 -20 -30 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
T {VDD} -20 -25 0 0 0.2 0.2 {hcenter=true}
L 7 20 -50 20 -30 {}
B 5 17.5 -52.5 22.5 -47.5 {name=VDDIO dir=inout}
T {VDDIO} 20 -25 0 0 0.2 0.2 {hcenter=true}
L 7 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VSS} 0 17 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 -50 0 1 0.2 0.2 {}
