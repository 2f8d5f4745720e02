* Capacitor trim bank
* Written by circuits/write_units.py; edit that script, not this file.

.subckt aaf_trim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* bit 0: inverter for the complementary gates
Xinv0n trimb0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv0p trimb0 TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 0: C1 group, 4 units, gate on the N1 side, plate tied to VSS while off
Xs1_0n N1 TRIM0 c1_0 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xs1_0p N1 trimb0 c1_0 VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xt1_0 c1_0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC1_0_0 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_1 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_2 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_3 c1_0 VSS cap_cmim w=40.83u l=40.83u

* bit 0: C2 group, 2 units on OUT, series gate to N2, shunt to OUT while off
Xs2_0n N2 TRIM0 c2_0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xs2_0p N2 trimb0 c2_0 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xh2_0n c2_0 trimb0 OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xh2_0p c2_0 TRIM0 OUT VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
XC2_0_0 c2_0 OUT cap_cmim w=40.83u l=40.83u
XC2_0_1 c2_0 OUT cap_cmim w=40.83u l=40.83u

* bit 0: C3 group, 1 unit, gate on the N3 side, plate tied to VSS while off
Xs3_0n N3 TRIM0 c3_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xs3_0p N3 trimb0 c3_0 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xt3_0 c3_0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_0_0 c3_0 VSS cap_cmim w=40.83u l=40.83u

* bit 1: inverter for the complementary gates
Xinv1n trimb1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv1p trimb1 TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 1: C1 group, 8 units, gate on the N1 side, plate tied to VSS while off
Xs1_1n N1 TRIM1 c1_1 VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xs1_1p N1 trimb1 c1_1 VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
Xt1_1 c1_1 trimb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC1_1_0 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_1 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_2 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_3 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_4 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_5 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_6 c1_1 VSS cap_cmim w=40.83u l=40.83u
XC1_1_7 c1_1 VSS cap_cmim w=40.83u l=40.83u

* bit 1: C2 group, 4 units on OUT, series gate to N2, shunt to OUT while off
Xs2_1n N2 TRIM1 c2_1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xs2_1p N2 trimb1 c2_1 VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xh2_1n c2_1 trimb1 OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xh2_1p c2_1 TRIM1 OUT VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
XC2_1_0 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_1 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_2 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_3 c2_1 OUT cap_cmim w=40.83u l=40.83u

* bit 1: C3 group, 2 units, gate on the N3 side, plate tied to VSS while off
Xs3_1n N3 TRIM1 c3_1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xs3_1p N3 trimb1 c3_1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xt3_1 c3_1 trimb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_1_0 c3_1 VSS cap_cmim w=40.83u l=40.83u
XC3_1_1 c3_1 VSS cap_cmim w=40.83u l=40.83u

* bit 2: inverter for the complementary gates
Xinv2n trimb2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv2p trimb2 TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 2: C1 group, 16 units, gate on the N1 side, plate tied to VSS while off
Xs1_2n N1 TRIM2 c1_2 VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
Xs1_2p N1 trimb2 c1_2 VDD sg13_hv_pmos w=32u l=0.45u ng=8 as=10.8p ad=10.8p ps=41.4u pd=41.4u
Xt1_2 c1_2 trimb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC1_2_0 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_1 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_2 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_3 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_4 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_5 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_6 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_7 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_8 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_9 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_10 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_11 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_12 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_13 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_14 c1_2 VSS cap_cmim w=40.83u l=40.83u
XC1_2_15 c1_2 VSS cap_cmim w=40.83u l=40.83u

* bit 2: C2 group, 8 units on OUT, series gate to N2, shunt to OUT while off
Xs2_2n N2 TRIM2 c2_2 VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xs2_2p N2 trimb2 c2_2 VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
Xh2_2n c2_2 trimb2 OUT VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xh2_2p c2_2 TRIM2 OUT VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
XC2_2_0 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_1 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_2 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_3 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_4 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_5 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_6 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_7 c2_2 OUT cap_cmim w=40.83u l=40.83u

* bit 2: C3 group, 4 units, gate on the N3 side, plate tied to VSS while off
Xs3_2n N3 TRIM2 c3_2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xs3_2p N3 trimb2 c3_2 VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xt3_2 c3_2 trimb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_2_0 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_1 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_2 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_3 c3_2 VSS cap_cmim w=40.83u l=40.83u

* bit 3: inverter for the complementary gates
Xinv3n trimb3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv3p trimb3 TRIM3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 3: C1 group, 32 units, gate on the N1 side, plate tied to VSS while off
Xs1_3n N1 TRIM3 c1_3 VSS sg13_hv_nmos w=32u l=0.45u ng=8 as=10.8p ad=10.8p ps=41.4u pd=41.4u
Xs1_3p N1 trimb3 c1_3 VDD sg13_hv_pmos w=64u l=0.45u ng=16 as=20.4p ad=20.4p ps=78.2u pd=78.2u
Xt1_3 c1_3 trimb3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC1_3_0 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_1 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_2 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_3 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_4 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_5 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_6 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_7 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_8 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_9 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_10 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_11 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_12 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_13 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_14 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_15 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_16 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_17 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_18 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_19 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_20 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_21 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_22 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_23 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_24 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_25 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_26 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_27 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_28 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_29 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_30 c1_3 VSS cap_cmim w=40.83u l=40.83u
XC1_3_31 c1_3 VSS cap_cmim w=40.83u l=40.83u

* bit 3: C2 group, 16 units on OUT, series gate to N2, shunt to OUT while off
Xs2_3n N2 TRIM3 c2_3 VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
Xs2_3p N2 trimb3 c2_3 VDD sg13_hv_pmos w=32u l=0.45u ng=8 as=10.8p ad=10.8p ps=41.4u pd=41.4u
Xh2_3n c2_3 trimb3 OUT VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xh2_3p c2_3 TRIM3 OUT VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
XC2_3_0 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_1 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_2 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_3 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_4 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_5 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_6 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_7 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_8 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_9 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_10 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_11 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_12 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_13 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_14 c2_3 OUT cap_cmim w=40.83u l=40.83u
XC2_3_15 c2_3 OUT cap_cmim w=40.83u l=40.83u

* bit 3: C3 group, 8 units, gate on the N3 side, plate tied to VSS while off
Xs3_3n N3 TRIM3 c3_3 VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xs3_3p N3 trimb3 c3_3 VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=6p ad=6p ps=23u pd=23u
Xt3_3 c3_3 trimb3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_3_0 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_1 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_2 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_3 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_4 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_5 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_6 c3_3 VSS cap_cmim w=40.83u l=40.83u
XC3_3_7 c3_3 VSS cap_cmim w=40.83u l=40.83u

.ends
