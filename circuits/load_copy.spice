.subckt load_copy VDD VSS VOUT VG VLN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

* OUTPUT DIODE
xln VLN VLN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* M0 COPY
* M0 over 66.7 in M0's own 2 um fingers, so 12 shares of M0/800 each. One share is a
* segment's M1 at 1:100, which a 0.5 um copy of M1 itself does not track.
xm0 SAT_SUM VG VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.45 as=1.45 pd=7.16 ps=7.16

* SATURATED SPLIT
* Eight fingers go to the diode as M0's own share and four set the split's gate
xsb1 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb2 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb3 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb4 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb5 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb6 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb7 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb8 VLN SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsr1 SAT_FEED SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsr2 SAT_FEED SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsr3 SAT_FEED SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsr4 SAT_FEED SAT_CAS SAT_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SPLIT GATE
* Four fingers hung from VOUT at four fingers' current put SAT_SUM at VOUT at any M0
* current. The short copy's current moves by about 2 % for 10 mV on its drain.
xnsf1 SAT_FEED SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsf2 SAT_FEED SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsf3 SAT_FEED SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsf4 SAT_FEED SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsm1 SAT_CAS SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsm2 SAT_CAS SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsm3 SAT_CAS SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsm4 SAT_CAS SAT_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsr1 SAT_CAS SAT_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsr2 SAT_CAS SAT_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsr3 SAT_CAS SAT_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsr4 SAT_CAS SAT_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRIODE CASCODE
* Five equal fingers take the M2 copies' sum: four go to the diode, and the fifth's
* current, doubled, holds two fingers hung from VOUT
xtc1 VLN TRI_CAS TRI_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtc2 VLN TRI_CAS TRI_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtc3 VLN TRI_CAS TRI_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtc4 VLN TRI_CAS TRI_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtc5 TRI_FEED TRI_CAS TRI_SUM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntf TRI_FEED TRI_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntm1 TRI_CAS TRI_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntm2 TRI_CAS TRI_FEED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptr1 TRI_CAS TRI_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptr2 TRI_CAS TRI_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* At code 0 the cascode carries nothing and its gate drifts far from where a first
* segment needs it. A trickle of about 2 % of a share keeps TRI_FEED near threshold.
xptk TRI_FEED SAT_CAS VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SEGMENT SHARES
* Eight shares for each half of the segments, from their own M0 copies. While a half's
* lowest segment is off its copy runs into VOUT, so light loads pay for no shares and the
* copy's drain already sits at VOUT when the half is called. D1 and D9 call the halves,
* which is right for the shifter's thermometer code only.
xm0low BLOCK_LOW VG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xbylow VOUT D1 BLOCK_LOW VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0high BLOCK_HIGH VG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xbyhigh VOUT D9 BLOCK_HIGH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEGMENT COPIES
xsl1 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D1 D1 load_copy_slice
xsl2 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D2 D1 load_copy_slice
xsl3 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D3 D1 load_copy_slice
xsl4 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D4 D1 load_copy_slice
xsl5 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D5 D1 load_copy_slice
xsl6 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D6 D1 load_copy_slice
xsl7 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D7 D1 load_copy_slice
xsl8 VDD VSS BLOCK_LOW SAT_CAS TRI_SUM VLN D8 D1 load_copy_slice
xsl9 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D9 D9 load_copy_slice
xsl10 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D10 D9 load_copy_slice
xsl11 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D11 D9 load_copy_slice
xsl12 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D12 D9 load_copy_slice
xsl13 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D13 D9 load_copy_slice
xsl14 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D14 D9 load_copy_slice
xsl15 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D15 D9 load_copy_slice
xsl16 VDD VSS BLOCK_HIGH SAT_CAS TRI_SUM VLN D16 D9 load_copy_slice

.ends load_copy


.subckt load_copy_slice VDD VSS BLOCK SAT_CAS TRI_SUM VLN D ENABLE

* M1 share
xsf SHARE SAT_CAS BLOCK VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xson VLN GATE SHARE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* While the segment is off in a called half its share is sunk at about VLN's level,
* because a finger's share moves with its drain and the other fingers' drains sit at VLN
xslevel AWAY VSS SHARE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff AWAY GATE SINK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsen SINK ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* M2 copy
* M2 over 80, because one fifth of the triode sum sets the cascode's gate. One long
* channel held the ratio to M2 a little closer over the corners than four short in series.
xm2 TRI_SUM GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.64 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate driver
xdp GATE D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn GATE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends load_copy_slice
