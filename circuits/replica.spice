.subckt replica VDD VSS VOUT VG VINT IBIAS D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

* M0 COPY
* 16 um, M0 over 25 in the same 2 um fingers
xm4_0 VINT VG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=17.16 ps=17.16

* SLICES
xsl1 VDD VSS VINT VG D1 replica_slice
xsl2 VDD VSS VINT VG D2 replica_slice
xsl3 VDD VSS VINT VG D3 replica_slice
xsl4 VDD VSS VINT VG D4 replica_slice
xsl5 VDD VSS VINT VG D5 replica_slice
xsl6 VDD VSS VINT VG D6 replica_slice
xsl7 VDD VSS VINT VG D7 replica_slice
xsl8 VDD VSS VINT VG D8 replica_slice
xsl9 VDD VSS VINT VG D9 replica_slice
xsl10 VDD VSS VINT VG D10 replica_slice
xsl11 VDD VSS VINT VG D11 replica_slice
xsl12 VDD VSS VINT VG D12 replica_slice
xsl13 VDD VSS VINT VG D13 replica_slice
xsl14 VDD VSS VINT VG D14 replica_slice
xsl15 VDD VSS VINT VG D15 replica_slice
xsl16 VDD VSS VINT VG D16 replica_slice

* RINT
* 39 kOhm: the replica carries at least 35 uA once a slice is on, enough to lift VINT to VOUT
xrint VINT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=82

* VINT SERVO
* Holds VINT at VOUT so that M4 to M6 see the same drop as M0 to M3. The integrator
* is made slow against the high-pass corner of the amplifier's VINT input.
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA tail from the 10 uA input. The integrator slews at 0.1 V/us because a faster
* VINT ramp, seen through the amplifier's high-pass input, offsets VOUT; LVT for
* headroom at 1.62 V
xntail TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnin1 DIODE VINT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnin2 SG VOUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl1 DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 SG DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 pF integrator
xcs SG VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* sink; the integrator's lowest output, near 0.35 V, turns it off
* 60 um carries the 0.5 mA of all slices at ff_hot, and l = 1 keeps its gm near 1 mS
xsink VINT SG VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16

.ends replica


.subckt replica_slice VDD VSS VINT VG D

* M1 copy, one 2 um finger
xm4 S4 VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M3 copy, one 1 um finger
xm6 VINT GATE S4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M2 copy, one 0.5 um finger
xm5 VINT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate driver
xdp GATE D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends replica_slice
