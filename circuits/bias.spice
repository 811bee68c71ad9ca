.subckt bias VDD VSS IB_AMP IB_REPLICA IB_CLAMP

* CORE
XMN1 VNG VNG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of w 2, long for matching and low gds
XMN2 VPG VNG NS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight units, K = 4 against MN1
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1 l=43 $ about 14 kohm, 5 uA a branch at tt
XMP1 VNG VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, the standard PMOS needs 1.1 V here at ss_cold
XMP2 VPG VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as MP1

* CASCODE BIAS
XMN3 VPC VNG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 2.5 uA
XMP3 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 of a cascode's W/L, leaves the mirrors 0.3 V or more

* START-UP
* MS1 pulls SX up while the core is off, and MS3 then drags VPG down. Once VNG
* rises, MS2 holds SX near ground and MS1 is almost off, so start-up costs
* 0.65 uA at ff_hot.
XMS1 SX VNG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ weak pull-up, longest L of the kit; lvt kicks the core near 1 V of supply, the standard PMOS waited for 1.55 V
XMS2 SX VNG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, far stronger than MS1
XMS3 VPG SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current, off once SX is low

* OUTPUTS
XMP10 C10 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice MP1, 10 uA
XMP11 IB_AMP VPC C10 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, short L for a low Vdsat
XMP20 C20 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice MP1, 10 uA
XMP21 IB_REPLICA VPC C20 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, short L for a low Vdsat
XMP30 C30 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice MP1, 10 uA
XMP31 IB_CLAMP VPC C30 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, short L for a low Vdsat

.ends bias
