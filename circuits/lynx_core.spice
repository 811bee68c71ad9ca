.subckt lynx_core VDD VSS VOUT VG VG_AMP VINT VFB VREF IB_AMP IB_REPLICA IB_CLAMP RST_N CEIL FLOOR BOTTOM
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

* The core holds what is drawn: the power stage with M0, the replica with Rint, the
* error amplifier with its load copy and the VG clamps. The bias and the divider sit
* in lynx_rail.
* The amplifier drives VG_AMP, which the level above joins to VG. Keeping the two apart
* at this level lets the stability bench break the loop between them.
xpower VDD VSS VOUT VG D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 power_stage
xreplica VDD VSS VOUT VG VINT IB_REPLICA D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 replica
xamp VDD VSS VREF VFB VINT VG_AMP IB_AMP VLN error_amp
xcopy VDD VSS VOUT VG VLN D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 load_copy
xclamp VDD VSS VOUT VG IB_CLAMP D1 RST_N CEIL FLOOR BOTTOM vg_clamp

* RESET TIE
* While RST_N is low VINT is held at VOUT, so the amplifier's high-pass input follows
* the slope of VOUT. Left free, VINT collapsed after the start-up surge and held VG
* back for about 0.5 us, which carried VOUT 0.2 V past the window.
xtie VINT RST_N VOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kOhm, under 50 mV with Rint's 35 uA

* ESTIMATED WIRE LOADS
* VOUT runs across the 16 segments, VG across M0, M1 and the replica
cw_vout VOUT VSS 1p
cw_vg VG VSS 0.2p
cw_vint VINT VSS 0.1p

.ends lynx_core
