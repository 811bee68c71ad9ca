.subckt power_stage VDD VSS VOUT VG D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

* ALWAYS-ON SATURATED DEVICE
* 400 um in 2 um fingers: 4 mA stays saturated with 0.27 V dropout at ss_cold
xm0 VOUT VG VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=200 ad=58.58 as=58.58 pd=401.16 ps=401.16

* SEGMENTS
xseg1 VDD VSS VOUT VG D1 power_segment
xseg2 VDD VSS VOUT VG D2 power_segment
xseg3 VDD VSS VOUT VG D3 power_segment
xseg4 VDD VSS VOUT VG D4 power_segment
xseg5 VDD VSS VOUT VG D5 power_segment
xseg6 VDD VSS VOUT VG D6 power_segment
xseg7 VDD VSS VOUT VG D7 power_segment
xseg8 VDD VSS VOUT VG D8 power_segment
xseg9 VDD VSS VOUT VG D9 power_segment
xseg10 VDD VSS VOUT VG D10 power_segment
xseg11 VDD VSS VOUT VG D11 power_segment
xseg12 VDD VSS VOUT VG D12 power_segment
xseg13 VDD VSS VOUT VG D13 power_segment
xseg14 VDD VSS VOUT VG D14 power_segment
xseg15 VDD VSS VOUT VG D15 power_segment
xseg16 VDD VSS VOUT VG D16 power_segment

.ends power_stage


.subckt power_segment VDD VSS VOUT VG D

* saturated share, gated by M3
* 50 um, one eighth of M0 in the same 2 um fingers, so M1 tracks M0 on the shared gate
xm1 S1 VG VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=25 ad=7.83 as=7.83 pd=51.16 ps=51.16
* 25 um: under 15 mV across it at the largest M1 current
xm3 VOUT GATE S1 VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=25 ad=3.915 as=3.915 pd=26.16 ps=26.16

* triode switch
* 12.5 um in 0.5 um fingers: 0.69 mA at ss_cold with 0.29 V across, 2.1 mA at ff_hot
xm2 VOUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=25 ad=1.957 as=1.957 pd=13.66 ps=13.66

* gate driver, D high turns the segment on
xdp GATE D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.87 as=0.87 pd=3.16 ps=3.16
xdn GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.435 as=0.435 pd=2.16 ps=2.16

.ends power_segment
