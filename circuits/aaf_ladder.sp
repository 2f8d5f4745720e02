* Tapered RC ladder
* Written by circuits/write_units.py; edit that script, not this file.

.subckt aaf_ladder IN N1 N2 N3 OUT VSS

* R1, 10 units in series
XR1_0 IN r1_1 VSS rppd w=1u l=33.17u b=0
XR1_1 r1_1 r1_2 VSS rppd w=1u l=33.17u b=0
XR1_2 r1_2 r1_3 VSS rppd w=1u l=33.17u b=0
XR1_3 r1_3 r1_4 VSS rppd w=1u l=33.17u b=0
XR1_4 r1_4 r1_5 VSS rppd w=1u l=33.17u b=0
XR1_5 r1_5 r1_6 VSS rppd w=1u l=33.17u b=0
XR1_6 r1_6 r1_7 VSS rppd w=1u l=33.17u b=0
XR1_7 r1_7 r1_8 VSS rppd w=1u l=33.17u b=0
XR1_8 r1_8 r1_9 VSS rppd w=1u l=33.17u b=0
XR1_9 r1_9 N1 VSS rppd w=1u l=33.17u b=0

* R2, 18 units in series
XR2_0 N1 r2_1 VSS rppd w=1u l=33.17u b=0
XR2_1 r2_1 r2_2 VSS rppd w=1u l=33.17u b=0
XR2_2 r2_2 r2_3 VSS rppd w=1u l=33.17u b=0
XR2_3 r2_3 r2_4 VSS rppd w=1u l=33.17u b=0
XR2_4 r2_4 r2_5 VSS rppd w=1u l=33.17u b=0
XR2_5 r2_5 r2_6 VSS rppd w=1u l=33.17u b=0
XR2_6 r2_6 r2_7 VSS rppd w=1u l=33.17u b=0
XR2_7 r2_7 r2_8 VSS rppd w=1u l=33.17u b=0
XR2_8 r2_8 r2_9 VSS rppd w=1u l=33.17u b=0
XR2_9 r2_9 r2_10 VSS rppd w=1u l=33.17u b=0
XR2_10 r2_10 r2_11 VSS rppd w=1u l=33.17u b=0
XR2_11 r2_11 r2_12 VSS rppd w=1u l=33.17u b=0
XR2_12 r2_12 r2_13 VSS rppd w=1u l=33.17u b=0
XR2_13 r2_13 r2_14 VSS rppd w=1u l=33.17u b=0
XR2_14 r2_14 r2_15 VSS rppd w=1u l=33.17u b=0
XR2_15 r2_15 r2_16 VSS rppd w=1u l=33.17u b=0
XR2_16 r2_16 r2_17 VSS rppd w=1u l=33.17u b=0
XR2_17 r2_17 N2 VSS rppd w=1u l=33.17u b=0

* R3, 18 units in series
XR3_0 N2 r3_1 VSS rppd w=1u l=33.17u b=0
XR3_1 r3_1 r3_2 VSS rppd w=1u l=33.17u b=0
XR3_2 r3_2 r3_3 VSS rppd w=1u l=33.17u b=0
XR3_3 r3_3 r3_4 VSS rppd w=1u l=33.17u b=0
XR3_4 r3_4 r3_5 VSS rppd w=1u l=33.17u b=0
XR3_5 r3_5 r3_6 VSS rppd w=1u l=33.17u b=0
XR3_6 r3_6 r3_7 VSS rppd w=1u l=33.17u b=0
XR3_7 r3_7 r3_8 VSS rppd w=1u l=33.17u b=0
XR3_8 r3_8 r3_9 VSS rppd w=1u l=33.17u b=0
XR3_9 r3_9 r3_10 VSS rppd w=1u l=33.17u b=0
XR3_10 r3_10 r3_11 VSS rppd w=1u l=33.17u b=0
XR3_11 r3_11 r3_12 VSS rppd w=1u l=33.17u b=0
XR3_12 r3_12 r3_13 VSS rppd w=1u l=33.17u b=0
XR3_13 r3_13 r3_14 VSS rppd w=1u l=33.17u b=0
XR3_14 r3_14 r3_15 VSS rppd w=1u l=33.17u b=0
XR3_15 r3_15 r3_16 VSS rppd w=1u l=33.17u b=0
XR3_16 r3_16 r3_17 VSS rppd w=1u l=33.17u b=0
XR3_17 r3_17 N3 VSS rppd w=1u l=33.17u b=0

* C1 fixed part, 96 units, bottom plate on VSS
XC1_0 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_1 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_2 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_3 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_4 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_5 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_6 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_7 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_8 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_9 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_10 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_11 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_12 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_13 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_14 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_15 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_16 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_17 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_18 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_19 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_20 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_21 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_22 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_23 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_24 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_25 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_26 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_27 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_28 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_29 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_30 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_31 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_32 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_33 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_34 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_35 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_36 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_37 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_38 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_39 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_40 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_41 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_42 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_43 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_44 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_45 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_46 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_47 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_48 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_49 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_50 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_51 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_52 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_53 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_54 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_55 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_56 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_57 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_58 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_59 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_60 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_61 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_62 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_63 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_64 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_65 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_66 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_67 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_68 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_69 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_70 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_71 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_72 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_73 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_74 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_75 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_76 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_77 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_78 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_79 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_80 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_81 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_82 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_83 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_84 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_85 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_86 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_87 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_88 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_89 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_90 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_91 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_92 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_93 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_94 N1 VSS cap_cmim w=40.83u l=40.83u
XC1_95 N1 VSS cap_cmim w=40.83u l=40.83u

* C2 fixed part, 48 units, bottom plate on OUT
XC2_0 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_1 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_2 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_3 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_4 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_5 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_6 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_7 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_8 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_9 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_10 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_11 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_12 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_13 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_14 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_15 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_16 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_17 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_18 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_19 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_20 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_21 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_22 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_23 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_24 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_25 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_26 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_27 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_28 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_29 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_30 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_31 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_32 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_33 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_34 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_35 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_36 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_37 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_38 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_39 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_40 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_41 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_42 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_43 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_44 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_45 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_46 N2 OUT cap_cmim w=40.83u l=40.83u
XC2_47 N2 OUT cap_cmim w=40.83u l=40.83u

* C3 fixed part, 24 units, bottom plate on VSS
XC3_0 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_1 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_2 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_3 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_4 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_5 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_6 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_7 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_8 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_9 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_10 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_11 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_12 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_13 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_14 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_15 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_16 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_17 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_18 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_19 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_20 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_21 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_22 N3 VSS cap_cmim w=40.83u l=40.83u
XC3_23 N3 VSS cap_cmim w=40.83u l=40.83u

.ends
