.subckt vg_clamp VDD VSS VOUT VG IBIAS D1 RST_N CEIL FLOOR BOTTOM

* BIAS
* 1 uA for each um of width
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COPY CASCODE BIAS
* The M0 copies below sit under cascodes biased from VOUT, so each copy sees about
* the same drop as M0. Without them the copies ran at twice the current ratio.
xpcb VCAS VCAS VOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb VCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CEILING CLAMP
* M0 copy at 1:200, so 20 uA stands for 4 mA
xmc KC VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten times the bias diode's width, so at the 20 uA trip point its Vsg matches the
* diode's at 2 uA and the copy's drain sits at VOUT
xkc XC VCAS KC VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xnc XC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the excess over 20 uA is mirrored up and pushed into VG with a gain of 5
xndc XC XC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmc YC XC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdc YC YC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuc VG YC VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FLOOR CLAMP
* 1 uA stands for 0.2 mA; the shortfall pulls VG down with a gain of 100. After a release
* the amplifier winds VG past M0's cut-off, and a gain of 20 left the load's return
* about 80 mV lower at tt and ff_hot
xmf KF VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkf CF VCAS KF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncf CF CF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmf XF CF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsrc XF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndf XF XF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdf VG XF FS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=5 ad=14.5 as=17.4 pd=105.8 ps=126.96
* RST_N opens the clamp's source during reset. With no load before the first release,
* M0's floor current could only charge the output capacitor, about 0.1 V in 0.5 us.
xfen FS RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 60 Ohm, under 10 mV at the clamp's 100 uA

* CEIL FLAG
* trips at 17 uA, 3.4 mA in M0, ahead of the clamp
xmcf KS VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xks SC VCAS KS VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncf2 SC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xi1p SCB SC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n SCB SC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p CEIL SCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n CEIL SCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FLOOR FLAG
* The remove request trips at 6 uA, 0.94 to 1.75 mA of M0 from ss_cold to ff_hot
* (schematic, remove_budget), so that no settled code leaves M0 near its floor, where
* the segments' gain collapses
xmfr KR VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the bias diode's width, so at the 6 uA trip the copy's drain sits at VOUT
xkr SR VCAS KR VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnfr SR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* At code 0 there is no segment to remove, so D1 gates the request: FLOOR = D1 & ~SR
xi4p D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1p NO SR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo2p FLOOR D1B NO VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xo1n FLOOR SR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2n FLOOR D1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BOTTOM FLAG
* trips at 1.5 uA, just above the 1 uA clamp, so it marks M0 held at its floor
xmff KT VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkt SF VCAS KT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnff SF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi3p BOTTOM SF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n BOTTOM SF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vg_clamp
