.subckt clock_buffer VDD VSS CLK CLK_INT

* INPUT STAGE
XMP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=2.88 ps=2.88 $ light load on the pin
XMN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* OUTPUT STAGE
XMP2 CLK_INT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fan-out 3, drives about 50 fF
XMN2 CLK_INT CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends clock_buffer
