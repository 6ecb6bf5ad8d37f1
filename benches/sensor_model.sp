* Sensor model of the specification
* two nfet halves with a shared gate, biased by a diode-connected nfet of the same size
XSL DL SG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20
XSR DR SG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20
XSB SG SG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20
VBIAS BIAS VSS {vdd}
IBIAS BIAS SG 5u

* drain current probes and wiring
VML LEFT DL 0
VMR RIGHT DR 0
CWL LEFT VSS 10f
CWR RIGHT VSS 10f
