* Anti-alias filter
.include aaf_core.sp

.subckt aaf IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
Xcore IN OUT VMB VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS aaf_core
Xbias VDD VSS VBP aaf_bias
Xbuffer VMID VMB VBP VDD VSS aaf_buffer
.ends
