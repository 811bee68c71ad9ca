.subckt error_amp VDD VSS VREF VFB VINT VG IBIAS

* BIAS
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 uA tail for each pair
xnt1 TAIL1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2 TAIL2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIRS
* LVT, 8 um2 each for 2 mV of offset; the narrow long shape keeps the pair out of weak
* inversion, so the tail current buys slew rate rather than gm
xm7 V1 VFB TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 V1B VREF TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 V1 VHP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 V1B VREF TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIODE LOADS
* LVT so that V1 sits 0.5 V under VDD at ss_cold
xm11 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 V1B V1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GAIN STAGE ON VG
* four times the loads: 16 uA lets VG slew 1.3 V/us, so M0 reaches its ceiling within
* a window excursion
xm13 VG V1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm14 ND V1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm15 ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16 VG ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
* returned to VDD so that VG follows the supply
xcc VG VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* VINT HIGH-PASS
* 5 pF and 16 kOhm put the corner near 2 MHz. A code step, or the VINT servo's slew,
* reaches VOUT through this input as an offset of the time constant times the slope
* of VINT, so the corner sits high and that offset stays under 10 mV.
xchp VINT VHP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrhp VHP VREF VSS sky130_fd_pr__res_high_po w=0.35 l=16.5

.ends error_amp
