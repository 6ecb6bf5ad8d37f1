Common fall of the sense latch with no input

.param ibranch=5u
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 40n 1n 1n 200n 400n)
Xdut CLK LEFT RIGHT Q QB VDD VSS sense_latch
CQ Q VSS 10f
CQB QB VSS 10f
.include ../../benches/sensor_model.sp
IAC VSS LEFT dc 0 ac 1

.control
* measure the node capacitance during precharge
ac lin 1 100meg 100meg
let node_ff = 1e15 * imag(1 / v(left)) / (2 * pi * 100e6)
echo "node_ff = $&node_ff"

* record the pair device on LEFT through the clock edge
save all @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[qg] @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[gm]
tran 0.01n 55n 0 0.02n
let drain = @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[id]
let gm_n = @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[gm]
let gate_charge = @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[qg]
let gate_cap = @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[cgg]
let gds_n = @m.xdut.xmnr.msky130_fd_pr__nfet_01v8[gds]
let gm_p = @m.xdut.xmpr.msky130_fd_pr__pfet_01v8[gm]
wrdata fall.txt drain gm_n gate_charge gate_cap gds_n gm_p
let foot_peak = vecmax(v(xdut.foot))
echo "foot_peak = $&foot_peak"
.endc
.end
