* Filter core
.subckt aaf_core IN OUT VMB VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
Xamp N3 INN OUT VBP VDD VSS aaf_opamp
Xdivider OUT INN VMB VSS aaf_divider
Xladder IN N1 N2 N3 OUT VSS aaf_ladder
Xtrim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS aaf_trim
.ends
