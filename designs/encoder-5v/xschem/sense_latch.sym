v {xschem version=3.4.7 file_version=1.2 * Written by siksize draw encoder-5v from designs/encoder-5v/sizing.toml, edits are overwritten
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CLK dir=in}
T {CLK} -95 -30 0 0 0.2 0.2 {vcenter=true}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=LEFT dir=inout}
T {LEFT} -95 -10 0 0 0.2 0.2 {vcenter=true}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=RIGHT dir=inout}
T {RIGHT} -95 10 0 0 0.2 0.2 {vcenter=true}
L 7 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=Q dir=out}
T {Q} 95 -30 0 1 0.2 0.2 {vcenter=true}
L 7 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=QB dir=out}
T {QB} 95 -10 0 1 0.2 0.2 {vcenter=true}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} 0 -45 0 0 0.2 0.2 {hcenter=true}
L 7 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 0 37 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 -70 0 1 0.2 0.2 {}
