* Filter core
.subckt aaf_core IN OUT VMB VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
Xamp N3 INN OUT VBP VDD VSS aaf_opamp
Xdivider OUT INN VMB VSS aaf_divider
Xladder IN N1 N2 N3 OUT VSS aaf_ladder
Xtrim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS aaf_trim

* estimated wires between the drawn leaves, about 300 um of Metal3 each
Cwire_n1 N1 VSS 30f
Cwire_n2 N2 VSS 30f
Cwire_n3 N3 VSS 30f
Cwire_out OUT VSS 40f
Cwire_inn INN VSS 20f
.ends
