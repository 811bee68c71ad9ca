.subckt error_amp VDD VSS VREF VFB VINT VG IBIAS VLN

* BASE BIAS
* Every copy of IBIAS is a 2.5 um, l = 1 unit at the density of XNB. The density is low
* so that the sinks under VPS and VPC stay saturated down to 0.06 V at ss_cold.
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ eight units

* LOAD BIAS
* VLN sits at a density that leaves the tails no headroom at 10 mA, so a fifth of its
* current is mirrored into NL, eight 2 um units. One NL unit carries 0.25 uA per mA of load.
xlv VLP VLN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA per mA
xlp VLP VLP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlq NL VLP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight units

* TAILS
* 18 base units and 70 load units give 0.3 mS + 0.12 mS per mA into VG within 20 % at
* every corner. The pairs' gm per unit of current falls with the load, hence the large
* load share.
xtb1 TAIL1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=1 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8
xtl1 TAIL1 NL VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.88
xtb2 TAIL2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=1 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8
xtl2 TAIL2 NL VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.88

* SOURCE REFERENCE
* XSD is two fingers of the ten in XSA and XSB and sinks a fifth of a tail plus 17 base
* units, so the cascode branches carry 17 base units whatever the load. XCR copies the
* output cascode so that XSD sees the sources' own drain voltage. The branch current is
* the difference of two mirrors, and without XCR and equal fingers it fell to a few uA
* at ss_cold.
xsrb VPS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 nf=7 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ (18 + 17) / 5 units
xsrl VPS NL VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ 70 / 5 units
xsd FR VPS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcr FR VPC VPS VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ near the density of XCA at tt

* CASCODE BIASES
* VPC falls with the load so that the sources keep at least 0.1 V over saturation at 10 mA. The
* standard PMOS cascodes bring VPC down to 0.06 V at ss_cold and 10 mA, where its sinks
* reach their knee.
xpcb VPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcl1 VPC NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcl2 VPC NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the sources' drop near 0.3 V at tt
* VNC takes base current only, because a load share lifted the mirror's drains at 10 mA
* and cost VG's swing.
xvb VPB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xvp VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncp VNC VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror drains near 0.28 V at ss_cold

* INPUT PAIRS
* 12 um2 a device for 1.4 mV of pair sigma. The short l keeps the pairs fast and puts
* 50 fF on VFB.
xfb DA VFB TAIL1 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.35 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74
xrf1 DB VREF TAIL1 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.35 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74
xhp DA VHP TAIL2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.35 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74
xrf2 DB VREF TAIL2 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.35 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74

* INPUT CASCODES
* Gates at VDD hold the pairs' drains 0.6 to 0.8 V under VDD. They hide the pairs' drain
* capacitance from the folding nodes FA and FB and raise the DC gain.
xka FA VDD DA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xkb FB VDD DB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* FOLDED CASCODE
xsa FA VPS VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ W/L = 50 stays saturated at 10 mA, and wider sources slow FA and FB
xsb FB VPS VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ same as XSA
xca FA VPC NA VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ over three times the gm/gds of an lvt at the same speed
xcb FB VPC VG VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XCA
xmca NA VNC XA VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmcb VG VNC XB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xma XA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NA pole near 1 GHz, a larger pair cost 1.2 deg at 80 MHz
xmb XB NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMA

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
