.subckt vint_clamp VDD VSS VINT IBIAS RST_N

* A code move or a load ramp would hold VINT far off its settled level for longer than
* the amplifier's high-pass time constant, and M0 would hand the move back. The clamp
* holds VINT within about 40 mV of its own 1 us average and is off while VINT is
* settled. IBIAS is the gate of the replica's 10 uA bias diode (w = 2, l = 2).

* AVERAGE
* 515 um of poly and 2 pF give the 1 us average and load VINT with 0.5 MOhm
xrlp VINT VLP VSS sky130_fd_pr__res_high_po w=0.35 l=515
xclp VLP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* PAIR
* 8 uA tail, 2 um2 devices for about 3.5 mV of offset sigma
xtail TAIL IBIAS TS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* off in reset, where the core ties VINT to VOUT and the clamp would pull against it
xten TS RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xina DA VINT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinb DB VLP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlda DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK ABOVE THE BAND
* 5.25 uA against each 4 uA half puts the band's edge near 40 mV
xcpa NS DA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xths NS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdns NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 30 times the excess, up to about 80 uA, a slice's step at ff_hot
xsink VINT NS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=1.74 as=2.175 pd=17.32 ps=21.65

* SOURCE BELOW THE BAND
xcpb NQ DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthq NQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdnq NQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnq PQ NQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpq PQ PQ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 30 times the excess, as the sink
xsource VINT PQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.16 as=1.45 pd=11.16 ps=13.9

.ends vint_clamp
