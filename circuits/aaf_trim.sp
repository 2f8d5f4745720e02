* Capacitor trim bank
* Written by circuits/write_units.py; edit that script, not this file.

.subckt aaf_trim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* quiet supply: RQ, 80 units in series from VDD
XRQ_0 VDD rq_1 VSS rppd w=0.5u l=48u b=0
XRQ_1 rq_1 rq_2 VSS rppd w=0.5u l=48u b=0
XRQ_2 rq_2 rq_3 VSS rppd w=0.5u l=48u b=0
XRQ_3 rq_3 rq_4 VSS rppd w=0.5u l=48u b=0
XRQ_4 rq_4 rq_5 VSS rppd w=0.5u l=48u b=0
XRQ_5 rq_5 rq_6 VSS rppd w=0.5u l=48u b=0
XRQ_6 rq_6 rq_7 VSS rppd w=0.5u l=48u b=0
XRQ_7 rq_7 rq_8 VSS rppd w=0.5u l=48u b=0
XRQ_8 rq_8 rq_9 VSS rppd w=0.5u l=48u b=0
XRQ_9 rq_9 rq_10 VSS rppd w=0.5u l=48u b=0
XRQ_10 rq_10 rq_11 VSS rppd w=0.5u l=48u b=0
XRQ_11 rq_11 rq_12 VSS rppd w=0.5u l=48u b=0
XRQ_12 rq_12 rq_13 VSS rppd w=0.5u l=48u b=0
XRQ_13 rq_13 rq_14 VSS rppd w=0.5u l=48u b=0
XRQ_14 rq_14 rq_15 VSS rppd w=0.5u l=48u b=0
XRQ_15 rq_15 rq_16 VSS rppd w=0.5u l=48u b=0
XRQ_16 rq_16 rq_17 VSS rppd w=0.5u l=48u b=0
XRQ_17 rq_17 rq_18 VSS rppd w=0.5u l=48u b=0
XRQ_18 rq_18 rq_19 VSS rppd w=0.5u l=48u b=0
XRQ_19 rq_19 rq_20 VSS rppd w=0.5u l=48u b=0
XRQ_20 rq_20 rq_21 VSS rppd w=0.5u l=48u b=0
XRQ_21 rq_21 rq_22 VSS rppd w=0.5u l=48u b=0
XRQ_22 rq_22 rq_23 VSS rppd w=0.5u l=48u b=0
XRQ_23 rq_23 rq_24 VSS rppd w=0.5u l=48u b=0
XRQ_24 rq_24 rq_25 VSS rppd w=0.5u l=48u b=0
XRQ_25 rq_25 rq_26 VSS rppd w=0.5u l=48u b=0
XRQ_26 rq_26 rq_27 VSS rppd w=0.5u l=48u b=0
XRQ_27 rq_27 rq_28 VSS rppd w=0.5u l=48u b=0
XRQ_28 rq_28 rq_29 VSS rppd w=0.5u l=48u b=0
XRQ_29 rq_29 rq_30 VSS rppd w=0.5u l=48u b=0
XRQ_30 rq_30 rq_31 VSS rppd w=0.5u l=48u b=0
XRQ_31 rq_31 rq_32 VSS rppd w=0.5u l=48u b=0
XRQ_32 rq_32 rq_33 VSS rppd w=0.5u l=48u b=0
XRQ_33 rq_33 rq_34 VSS rppd w=0.5u l=48u b=0
XRQ_34 rq_34 rq_35 VSS rppd w=0.5u l=48u b=0
XRQ_35 rq_35 rq_36 VSS rppd w=0.5u l=48u b=0
XRQ_36 rq_36 rq_37 VSS rppd w=0.5u l=48u b=0
XRQ_37 rq_37 rq_38 VSS rppd w=0.5u l=48u b=0
XRQ_38 rq_38 rq_39 VSS rppd w=0.5u l=48u b=0
XRQ_39 rq_39 rq_40 VSS rppd w=0.5u l=48u b=0
XRQ_40 rq_40 rq_41 VSS rppd w=0.5u l=48u b=0
XRQ_41 rq_41 rq_42 VSS rppd w=0.5u l=48u b=0
XRQ_42 rq_42 rq_43 VSS rppd w=0.5u l=48u b=0
XRQ_43 rq_43 rq_44 VSS rppd w=0.5u l=48u b=0
XRQ_44 rq_44 rq_45 VSS rppd w=0.5u l=48u b=0
XRQ_45 rq_45 rq_46 VSS rppd w=0.5u l=48u b=0
XRQ_46 rq_46 rq_47 VSS rppd w=0.5u l=48u b=0
XRQ_47 rq_47 rq_48 VSS rppd w=0.5u l=48u b=0
XRQ_48 rq_48 rq_49 VSS rppd w=0.5u l=48u b=0
XRQ_49 rq_49 rq_50 VSS rppd w=0.5u l=48u b=0
XRQ_50 rq_50 rq_51 VSS rppd w=0.5u l=48u b=0
XRQ_51 rq_51 rq_52 VSS rppd w=0.5u l=48u b=0
XRQ_52 rq_52 rq_53 VSS rppd w=0.5u l=48u b=0
XRQ_53 rq_53 rq_54 VSS rppd w=0.5u l=48u b=0
XRQ_54 rq_54 rq_55 VSS rppd w=0.5u l=48u b=0
XRQ_55 rq_55 rq_56 VSS rppd w=0.5u l=48u b=0
XRQ_56 rq_56 rq_57 VSS rppd w=0.5u l=48u b=0
XRQ_57 rq_57 rq_58 VSS rppd w=0.5u l=48u b=0
XRQ_58 rq_58 rq_59 VSS rppd w=0.5u l=48u b=0
XRQ_59 rq_59 rq_60 VSS rppd w=0.5u l=48u b=0
XRQ_60 rq_60 rq_61 VSS rppd w=0.5u l=48u b=0
XRQ_61 rq_61 rq_62 VSS rppd w=0.5u l=48u b=0
XRQ_62 rq_62 rq_63 VSS rppd w=0.5u l=48u b=0
XRQ_63 rq_63 rq_64 VSS rppd w=0.5u l=48u b=0
XRQ_64 rq_64 rq_65 VSS rppd w=0.5u l=48u b=0
XRQ_65 rq_65 rq_66 VSS rppd w=0.5u l=48u b=0
XRQ_66 rq_66 rq_67 VSS rppd w=0.5u l=48u b=0
XRQ_67 rq_67 rq_68 VSS rppd w=0.5u l=48u b=0
XRQ_68 rq_68 rq_69 VSS rppd w=0.5u l=48u b=0
XRQ_69 rq_69 rq_70 VSS rppd w=0.5u l=48u b=0
XRQ_70 rq_70 rq_71 VSS rppd w=0.5u l=48u b=0
XRQ_71 rq_71 rq_72 VSS rppd w=0.5u l=48u b=0
XRQ_72 rq_72 rq_73 VSS rppd w=0.5u l=48u b=0
XRQ_73 rq_73 rq_74 VSS rppd w=0.5u l=48u b=0
XRQ_74 rq_74 rq_75 VSS rppd w=0.5u l=48u b=0
XRQ_75 rq_75 rq_76 VSS rppd w=0.5u l=48u b=0
XRQ_76 rq_76 rq_77 VSS rppd w=0.5u l=48u b=0
XRQ_77 rq_77 rq_78 VSS rppd w=0.5u l=48u b=0
XRQ_78 rq_78 rq_79 VSS rppd w=0.5u l=48u b=0
XRQ_79 rq_79 VDDQ VSS rppd w=0.5u l=48u b=0

* quiet supply: CQ, 52 NMOS gates on VDDQ
XCQ_0 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_1 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_2 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_3 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_4 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_5 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_6 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_7 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_8 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_9 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_10 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_11 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_12 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_13 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_14 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_15 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_16 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_17 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_18 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_19 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_20 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_21 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_22 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_23 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_24 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_25 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_26 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_27 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_28 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_29 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_30 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_31 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_32 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_33 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_34 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_35 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_36 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_37 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_38 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_39 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_40 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_41 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_42 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_43 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_44 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_45 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_46 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_47 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_48 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_49 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_50 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u
XCQ_51 VSS VDDQ VSS VSS sg13_hv_nmos w=18u l=20u ng=1 as=10.8p ad=10.8p ps=37.2u pd=37.2u

* quiet supply: clamp to VDD
XDQ VDD VDD VDDQ VDDQ sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* bit 0: input inverter and gate driver on VDDQ
Xinv0n trimb0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv0p trimb0 TRIM0 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xdrv0n trimq0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xdrv0p trimq0 trimb0 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 0: C1 group, 4 units, gate on the N1 side, plate tied to VSS while off
Xs1_0n N1 trimq0 c1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xs1_0p N1 trimb0 c1_0 VDDQ sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xt1_0 c1_0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC1_0_0 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_1 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_2 c1_0 VSS cap_cmim w=40.83u l=40.83u
XC1_0_3 c1_0 VSS cap_cmim w=40.83u l=40.83u

* bit 0: C2 group, 2 units on OUT, series gate to N2, shunt to OUT while off
Xs2_0n N2 trimq0 c2_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xs2_0p N2 trimb0 c2_0 VDDQ sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xh2_0n c2_0 trimb0 OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xh2_0p c2_0 trimq0 OUT VDDQ sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
XC2_0_0 c2_0 OUT cap_cmim w=40.83u l=40.83u
XC2_0_1 c2_0 OUT cap_cmim w=40.83u l=40.83u

* bit 0: C3 group, 1 unit, gate on the N3 side, plate tied to VSS while off
Xs3_0n N3 trimq0 c3_0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xs3_0p N3 trimb0 c3_0 VDDQ sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xt3_0 c3_0 trimb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_0_0 c3_0 VSS cap_cmim w=40.83u l=40.83u

* bit 1: input inverter and gate driver on VDDQ
Xinv1n trimb1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv1p trimb1 TRIM1 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xdrv1n trimq1 trimb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xdrv1p trimq1 trimb1 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 1: C1 group, 8 units, gate on the N1 side, plate tied to VSS while off
Xs1_1n N1 trimq1 c1_1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xs1_1p N1 trimb1 c1_1 VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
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
Xs2_1n N2 trimq1 c2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xs2_1p N2 trimb1 c2_1 VDDQ sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xh2_1n c2_1 trimb1 OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xh2_1p c2_1 trimq1 OUT VDDQ sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
XC2_1_0 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_1 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_2 c2_1 OUT cap_cmim w=40.83u l=40.83u
XC2_1_3 c2_1 OUT cap_cmim w=40.83u l=40.83u

* bit 1: C3 group, 2 units, gate on the N3 side, plate tied to VSS while off
Xs3_1n N3 trimq1 c3_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xs3_1p N3 trimb1 c3_1 VDDQ sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
Xt3_1 c3_1 trimb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_1_0 c3_1 VSS cap_cmim w=40.83u l=40.83u
XC3_1_1 c3_1 VSS cap_cmim w=40.83u l=40.83u

* bit 2: input inverter and gate driver on VDDQ
Xinv2n trimb2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv2p trimb2 TRIM2 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xdrv2n trimq2 trimb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xdrv2p trimq2 trimb2 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 2: C1 group, 16 units, gate on the N1 side, plate tied to VSS while off
Xs1_2n N1 trimq2 c1_2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xs1_2p N1 trimb2 c1_2 VDDQ sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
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
Xs2_2n N2 trimq2 c2_2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xs2_2p N2 trimb2 c2_2 VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xh2_2n c2_2 trimb2 OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xh2_2p c2_2 trimq2 OUT VDDQ sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC2_2_0 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_1 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_2 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_3 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_4 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_5 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_6 c2_2 OUT cap_cmim w=40.83u l=40.83u
XC2_2_7 c2_2 OUT cap_cmim w=40.83u l=40.83u

* bit 2: C3 group, 4 units, gate on the N3 side, plate tied to VSS while off
Xs3_2n N3 trimq2 c3_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xs3_2p N3 trimb2 c3_2 VDDQ sg13_hv_pmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xt3_2 c3_2 trimb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XC3_2_0 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_1 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_2 c3_2 VSS cap_cmim w=40.83u l=40.83u
XC3_2_3 c3_2 VSS cap_cmim w=40.83u l=40.83u

* bit 3: input inverter and gate driver on VDDQ
Xinv3n trimb3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xinv3p trimb3 TRIM3 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xdrv3n trimq3 trimb3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xdrv3p trimq3 trimb3 VDDQ VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* bit 3: C1 group, 32 units, gate on the N1 side, plate tied to VSS while off
Xs1_3n N1 trimq3 c1_3 VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
Xs1_3p N1 trimb3 c1_3 VDDQ sg13_hv_pmos w=8u l=0.45u ng=2 as=3.6p ad=3.6p ps=13.8u pd=13.8u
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
Xs2_3n N2 trimq3 c2_3 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xs2_3p N2 trimb3 c2_3 VDDQ sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
Xh2_3n c2_3 trimb3 OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xh2_3p c2_3 trimq3 OUT VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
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
Xs3_3n N3 trimq3 c3_3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xs3_3p N3 trimb3 c3_3 VDDQ sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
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
