* Test ladders for the taper comparison

* Capacitively tapered, rho = 2
* The IP's resistor strings, and its capacitors at code 7 without the trim bank. The unit is
* 2.490 pF rather than 2.507 pF, so C1 to C3 add up to the design's 540.4 pF.
.subckt ladder_tapered IN N1 N2 N3 OUT VSS factor=1

* R1, 10 units of 8.675 kOhm
XR1_0 IN r1_1 VSS rppd w=1u l=33.5u b=0
XR1_1 r1_1 r1_2 VSS rppd w=1u l=33.5u b=0
XR1_2 r1_2 r1_3 VSS rppd w=1u l=33.5u b=0
XR1_3 r1_3 r1_4 VSS rppd w=1u l=33.5u b=0
XR1_4 r1_4 r1_5 VSS rppd w=1u l=33.5u b=0
XR1_5 r1_5 r1_6 VSS rppd w=1u l=33.5u b=0
XR1_6 r1_6 r1_7 VSS rppd w=1u l=33.5u b=0
XR1_7 r1_7 r1_8 VSS rppd w=1u l=33.5u b=0
XR1_8 r1_8 r1_9 VSS rppd w=1u l=33.5u b=0
XR1_9 r1_9 N1 VSS rppd w=1u l=33.5u b=0

* R2, 18 units of 8.675 kOhm
XR2_0 N1 r2_1 VSS rppd w=1u l=33.5u b=0
XR2_1 r2_1 r2_2 VSS rppd w=1u l=33.5u b=0
XR2_2 r2_2 r2_3 VSS rppd w=1u l=33.5u b=0
XR2_3 r2_3 r2_4 VSS rppd w=1u l=33.5u b=0
XR2_4 r2_4 r2_5 VSS rppd w=1u l=33.5u b=0
XR2_5 r2_5 r2_6 VSS rppd w=1u l=33.5u b=0
XR2_6 r2_6 r2_7 VSS rppd w=1u l=33.5u b=0
XR2_7 r2_7 r2_8 VSS rppd w=1u l=33.5u b=0
XR2_8 r2_8 r2_9 VSS rppd w=1u l=33.5u b=0
XR2_9 r2_9 r2_10 VSS rppd w=1u l=33.5u b=0
XR2_10 r2_10 r2_11 VSS rppd w=1u l=33.5u b=0
XR2_11 r2_11 r2_12 VSS rppd w=1u l=33.5u b=0
XR2_12 r2_12 r2_13 VSS rppd w=1u l=33.5u b=0
XR2_13 r2_13 r2_14 VSS rppd w=1u l=33.5u b=0
XR2_14 r2_14 r2_15 VSS rppd w=1u l=33.5u b=0
XR2_15 r2_15 r2_16 VSS rppd w=1u l=33.5u b=0
XR2_16 r2_16 r2_17 VSS rppd w=1u l=33.5u b=0
XR2_17 r2_17 N2 VSS rppd w=1u l=33.5u b=0

* R3, 18 units of 8.675 kOhm
XR3_0 N2 r3_1 VSS rppd w=1u l=33.5u b=0
XR3_1 r3_1 r3_2 VSS rppd w=1u l=33.5u b=0
XR3_2 r3_2 r3_3 VSS rppd w=1u l=33.5u b=0
XR3_3 r3_3 r3_4 VSS rppd w=1u l=33.5u b=0
XR3_4 r3_4 r3_5 VSS rppd w=1u l=33.5u b=0
XR3_5 r3_5 r3_6 VSS rppd w=1u l=33.5u b=0
XR3_6 r3_6 r3_7 VSS rppd w=1u l=33.5u b=0
XR3_7 r3_7 r3_8 VSS rppd w=1u l=33.5u b=0
XR3_8 r3_8 r3_9 VSS rppd w=1u l=33.5u b=0
XR3_9 r3_9 r3_10 VSS rppd w=1u l=33.5u b=0
XR3_10 r3_10 r3_11 VSS rppd w=1u l=33.5u b=0
XR3_11 r3_11 r3_12 VSS rppd w=1u l=33.5u b=0
XR3_12 r3_12 r3_13 VSS rppd w=1u l=33.5u b=0
XR3_13 r3_13 r3_14 VSS rppd w=1u l=33.5u b=0
XR3_14 r3_14 r3_15 VSS rppd w=1u l=33.5u b=0
XR3_15 r3_15 r3_16 VSS rppd w=1u l=33.5u b=0
XR3_16 r3_16 r3_17 VSS rppd w=1u l=33.5u b=0
XR3_17 r3_17 N3 VSS rppd w=1u l=33.5u b=0

* C1, C2, C3 = 124, 62 and 31 units, all scaled by factor
XC1 N1 VSS cap_cmim w={40.69u*sqrt(factor)} l={40.69u*sqrt(factor)} m=124
XC2 N2 OUT cap_cmim w={40.69u*sqrt(factor)} l={40.69u*sqrt(factor)} m=62
XC3 N3 VSS cap_cmim w={40.69u*sqrt(factor)} l={40.69u*sqrt(factor)} m=31
.ends

* Untapered, rho = 1, beta = 2
* Each string is 1.12 % under its value from the design procedure. The real amplifier put the
* corner of the exact values at 7910 Hz, outside the comparison's 1 % window.
.subckt ladder_untapered IN N1 N2 N3 OUT VSS factor=1

* R1, 20 units, 169.9 kOhm (170.9 kOhm with the source)
XR1_0 IN r1_1 VSS rppd w=1u l=32.8u b=0
XR1_1 r1_1 r1_2 VSS rppd w=1u l=32.8u b=0
XR1_2 r1_2 r1_3 VSS rppd w=1u l=32.8u b=0
XR1_3 r1_3 r1_4 VSS rppd w=1u l=32.8u b=0
XR1_4 r1_4 r1_5 VSS rppd w=1u l=32.8u b=0
XR1_5 r1_5 r1_6 VSS rppd w=1u l=32.8u b=0
XR1_6 r1_6 r1_7 VSS rppd w=1u l=32.8u b=0
XR1_7 r1_7 r1_8 VSS rppd w=1u l=32.8u b=0
XR1_8 r1_8 r1_9 VSS rppd w=1u l=32.8u b=0
XR1_9 r1_9 r1_10 VSS rppd w=1u l=32.8u b=0
XR1_10 r1_10 r1_11 VSS rppd w=1u l=32.8u b=0
XR1_11 r1_11 r1_12 VSS rppd w=1u l=32.8u b=0
XR1_12 r1_12 r1_13 VSS rppd w=1u l=32.8u b=0
XR1_13 r1_13 r1_14 VSS rppd w=1u l=32.8u b=0
XR1_14 r1_14 r1_15 VSS rppd w=1u l=32.8u b=0
XR1_15 r1_15 r1_16 VSS rppd w=1u l=32.8u b=0
XR1_16 r1_16 r1_17 VSS rppd w=1u l=32.8u b=0
XR1_17 r1_17 r1_18 VSS rppd w=1u l=32.8u b=0
XR1_18 r1_18 r1_19 VSS rppd w=1u l=32.8u b=0
XR1_19 r1_19 N1 VSS rppd w=1u l=32.8u b=0

* R2, 19 units, 160.5 kOhm
XR2_0 N1 r2_1 VSS rppd w=1u l=32.6u b=0
XR2_1 r2_1 r2_2 VSS rppd w=1u l=32.6u b=0
XR2_2 r2_2 r2_3 VSS rppd w=1u l=32.6u b=0
XR2_3 r2_3 r2_4 VSS rppd w=1u l=32.6u b=0
XR2_4 r2_4 r2_5 VSS rppd w=1u l=32.6u b=0
XR2_5 r2_5 r2_6 VSS rppd w=1u l=32.6u b=0
XR2_6 r2_6 r2_7 VSS rppd w=1u l=32.6u b=0
XR2_7 r2_7 r2_8 VSS rppd w=1u l=32.6u b=0
XR2_8 r2_8 r2_9 VSS rppd w=1u l=32.6u b=0
XR2_9 r2_9 r2_10 VSS rppd w=1u l=32.6u b=0
XR2_10 r2_10 r2_11 VSS rppd w=1u l=32.6u b=0
XR2_11 r2_11 r2_12 VSS rppd w=1u l=32.6u b=0
XR2_12 r2_12 r2_13 VSS rppd w=1u l=32.6u b=0
XR2_13 r2_13 r2_14 VSS rppd w=1u l=32.6u b=0
XR2_14 r2_14 r2_15 VSS rppd w=1u l=32.6u b=0
XR2_15 r2_15 r2_16 VSS rppd w=1u l=32.6u b=0
XR2_16 r2_16 r2_17 VSS rppd w=1u l=32.6u b=0
XR2_17 r2_17 r2_18 VSS rppd w=1u l=32.6u b=0
XR2_18 r2_18 N2 VSS rppd w=1u l=32.6u b=0

* R3, 6 units, 47.48 kOhm
XR3_0 N2 r3_1 VSS rppd w=1u l=30.53u b=0
XR3_1 r3_1 r3_2 VSS rppd w=1u l=30.53u b=0
XR3_2 r3_2 r3_3 VSS rppd w=1u l=30.53u b=0
XR3_3 r3_3 r3_4 VSS rppd w=1u l=30.53u b=0
XR3_4 r3_4 r3_5 VSS rppd w=1u l=30.53u b=0
XR3_5 r3_5 N3 VSS rppd w=1u l=30.53u b=0

* C1 = C2 = C3 = 72 units of 2.502 pF, all scaled by factor
XC1 N1 VSS cap_cmim w={40.785u*sqrt(factor)} l={40.785u*sqrt(factor)} m=72
XC2 N2 OUT cap_cmim w={40.785u*sqrt(factor)} l={40.785u*sqrt(factor)} m=72
XC3 N3 VSS cap_cmim w={40.785u*sqrt(factor)} l={40.785u*sqrt(factor)} m=72
.ends

* Divider for beta = 2
* RF = RG, 29 units each of the IP divider's 690 Ohm unit
.subckt divider_equal OUT INN VMB VSS

* RF, 29 units from OUT to INN
XRF_0 OUT rf_1 VSS rppd w=2u l=5.07u b=0
XRF_1 rf_1 rf_2 VSS rppd w=2u l=5.07u b=0
XRF_2 rf_2 rf_3 VSS rppd w=2u l=5.07u b=0
XRF_3 rf_3 rf_4 VSS rppd w=2u l=5.07u b=0
XRF_4 rf_4 rf_5 VSS rppd w=2u l=5.07u b=0
XRF_5 rf_5 rf_6 VSS rppd w=2u l=5.07u b=0
XRF_6 rf_6 rf_7 VSS rppd w=2u l=5.07u b=0
XRF_7 rf_7 rf_8 VSS rppd w=2u l=5.07u b=0
XRF_8 rf_8 rf_9 VSS rppd w=2u l=5.07u b=0
XRF_9 rf_9 rf_10 VSS rppd w=2u l=5.07u b=0
XRF_10 rf_10 rf_11 VSS rppd w=2u l=5.07u b=0
XRF_11 rf_11 rf_12 VSS rppd w=2u l=5.07u b=0
XRF_12 rf_12 rf_13 VSS rppd w=2u l=5.07u b=0
XRF_13 rf_13 rf_14 VSS rppd w=2u l=5.07u b=0
XRF_14 rf_14 rf_15 VSS rppd w=2u l=5.07u b=0
XRF_15 rf_15 rf_16 VSS rppd w=2u l=5.07u b=0
XRF_16 rf_16 rf_17 VSS rppd w=2u l=5.07u b=0
XRF_17 rf_17 rf_18 VSS rppd w=2u l=5.07u b=0
XRF_18 rf_18 rf_19 VSS rppd w=2u l=5.07u b=0
XRF_19 rf_19 rf_20 VSS rppd w=2u l=5.07u b=0
XRF_20 rf_20 rf_21 VSS rppd w=2u l=5.07u b=0
XRF_21 rf_21 rf_22 VSS rppd w=2u l=5.07u b=0
XRF_22 rf_22 rf_23 VSS rppd w=2u l=5.07u b=0
XRF_23 rf_23 rf_24 VSS rppd w=2u l=5.07u b=0
XRF_24 rf_24 rf_25 VSS rppd w=2u l=5.07u b=0
XRF_25 rf_25 rf_26 VSS rppd w=2u l=5.07u b=0
XRF_26 rf_26 rf_27 VSS rppd w=2u l=5.07u b=0
XRF_27 rf_27 rf_28 VSS rppd w=2u l=5.07u b=0
XRF_28 rf_28 INN VSS rppd w=2u l=5.07u b=0

* RG, 29 units from INN to VMB
XRG_0 INN rg_1 VSS rppd w=2u l=5.07u b=0
XRG_1 rg_1 rg_2 VSS rppd w=2u l=5.07u b=0
XRG_2 rg_2 rg_3 VSS rppd w=2u l=5.07u b=0
XRG_3 rg_3 rg_4 VSS rppd w=2u l=5.07u b=0
XRG_4 rg_4 rg_5 VSS rppd w=2u l=5.07u b=0
XRG_5 rg_5 rg_6 VSS rppd w=2u l=5.07u b=0
XRG_6 rg_6 rg_7 VSS rppd w=2u l=5.07u b=0
XRG_7 rg_7 rg_8 VSS rppd w=2u l=5.07u b=0
XRG_8 rg_8 rg_9 VSS rppd w=2u l=5.07u b=0
XRG_9 rg_9 rg_10 VSS rppd w=2u l=5.07u b=0
XRG_10 rg_10 rg_11 VSS rppd w=2u l=5.07u b=0
XRG_11 rg_11 rg_12 VSS rppd w=2u l=5.07u b=0
XRG_12 rg_12 rg_13 VSS rppd w=2u l=5.07u b=0
XRG_13 rg_13 rg_14 VSS rppd w=2u l=5.07u b=0
XRG_14 rg_14 rg_15 VSS rppd w=2u l=5.07u b=0
XRG_15 rg_15 rg_16 VSS rppd w=2u l=5.07u b=0
XRG_16 rg_16 rg_17 VSS rppd w=2u l=5.07u b=0
XRG_17 rg_17 rg_18 VSS rppd w=2u l=5.07u b=0
XRG_18 rg_18 rg_19 VSS rppd w=2u l=5.07u b=0
XRG_19 rg_19 rg_20 VSS rppd w=2u l=5.07u b=0
XRG_20 rg_20 rg_21 VSS rppd w=2u l=5.07u b=0
XRG_21 rg_21 rg_22 VSS rppd w=2u l=5.07u b=0
XRG_22 rg_22 rg_23 VSS rppd w=2u l=5.07u b=0
XRG_23 rg_23 rg_24 VSS rppd w=2u l=5.07u b=0
XRG_24 rg_24 rg_25 VSS rppd w=2u l=5.07u b=0
XRG_25 rg_25 rg_26 VSS rppd w=2u l=5.07u b=0
XRG_26 rg_26 rg_27 VSS rppd w=2u l=5.07u b=0
XRG_27 rg_27 rg_28 VSS rppd w=2u l=5.07u b=0
XRG_28 rg_28 VMB VSS rppd w=2u l=5.07u b=0
.ends
