* two switched plates, their gate drive and their wiring, in the form of an extraction
.subckt aaf_trim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
X0 N1 trimq0 c1_0 VSS sg13_hv_nmos w=4u l=0.45u
X1 c1_0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 c1_0 VSS cap_cmim l=40.83u w=40.83u
X3 N2 trimq1 c2_1 VSS sg13_hv_nmos w=4u l=0.45u
X4 c2_1 trimb1 OUT VSS sg13_hv_nmos w=2u l=0.45u
X5 c2_1 OUT cap_cmim l=40.83u w=40.83u
X6 trimb0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
X7 trimq0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u
X8 VSS vddq VSS VSS sg13_hv_nmos w=4u l=20u
Cw0 c1_0 N3 1e-15
Cw1 c2_1 VSS 2e-15
Cw2 N1 N2 4e-15
Cw3 N3 VSS 8e-15
Cw4 c1_0 c2_1 16e-15
Cw5 N3 trimb1 32e-15
Cw6 N3 TRIM1 64e-15
Cw7 N2 vddq 128e-15
Cw8 N1 trimq0 256e-15
.ends
