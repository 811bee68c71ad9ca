.subckt lynx_core VDD VSS VOUT VG VINT VFB VHI VLO CEIL FLOOR IB_AMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16

xbias VDD VSS IB_AMP IB_REPLICA IB_CLAMP bias
xdivider VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VFB VHI VLO divider
xpower VDD VSS VOUT VG D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 power_stage
xreplica VDD VSS VOUT VG VINT IB_REPLICA D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 replica
xclamp VDD VSS VOUT VG IB_CLAMP CEIL FLOOR vg_clamp

* ESTIMATED WIRE LOADS
* VOUT runs across the 16 segments and the divider, VG across M0, M1 and the replica
cw_vout VOUT VSS 1p
cw_vg VG VSS 0.2p
cw_vint VINT VSS 0.1p
cw_vfb VFB VSS 20f

.ends lynx_core
