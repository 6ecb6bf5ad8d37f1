Level shifter pull-down and load at the contention bias

* pull-down at VGS = VDD and the load at VSG = VDDIO, both drains at VDDIO/2
VG G 0 {vdd}
VIO IO 0 {vddio}
VPULL PD 0 {vddio / 2}
VLOAD LD 0 {vddio / 2}
XMDX PD G 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={pull_l} W={pull_w} nf=1 m=1
XMLX LD 0 IO IO sky130_fd_pr__pfet_g5v0d10v5 L={load_l} W={load_w} nf=1 m=1

.control
op
let pull_ua = abs(i(vpull)) * 1e6
let load_ua = abs(i(vload)) * 1e6
echo "pull_ua = $&pull_ua"
echo "load_ua = $&load_ua"
.endc

.end
