* STAND-IN PART
* An ideal amplifier with a -12 mV input offset drives the divider, so the part reads
* about 1.3376 V at code 16 and trims to code 14.
.subckt trim_dc_standin VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Vref vref VSS 1.2
Voffset vtarget vref -12m
Eamp vdrive VSS vtarget vfb 1e5
Rsource vdrive VOUT 1
Xdivider VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vfb vhi vlo divider
.ends trim_dc_standin
