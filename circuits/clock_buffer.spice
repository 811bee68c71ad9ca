.subckt clock_buffer VDD VSS CLK CLK_INT

* INPUT STAGE
XMP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 fF on the pin
XMN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XMP2 CLK_INT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ fan-out 4, rise under 100 ps into about 60 fF at ss_cold
XMN2 CLK_INT CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

.ends clock_buffer
