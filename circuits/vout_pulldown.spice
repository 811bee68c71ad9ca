.subckt vout_pulldown VDD VSS VOUT HIGH FLOOR D1

* ENABLE
* HIGH and FLOOR at code 0 leave the shifter nothing to remove and M0 nothing to give
* up, so only the divider would pull VOUT back. With no load after power-up, M0's floor
* current would otherwise charge VOUT towards the supply.
xhbp HIGHB HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xhbn HIGHB HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xfbp FLOORB FLOOR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xfbn FLOORB FLOOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xep1 EP1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times the minimum width
xep2 EP2 HIGHB EP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times the minimum width
xep3 EN FLOORB EP2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times the minimum width
xen1 EN D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xen2 EN HIGHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
xen3 EN FLOORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static

* PULL-DOWN
* The resistor sets the current, 0.48 to 0.59 mA at 1.35 V from ss_cold to ff_hot, above
* the floor flag's 0.36 mA at ff_hot, so VOUT falls at every corner while the switch stays
* in triode.
xsw SINK EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.1 V across at 0.6 mA
xr VOUT SINK VSS sky130_fd_pr__res_high_po w=1 l=6 $ about 2.3 kOhm

.ends vout_pulldown
