* Gain divider
* Written by circuits/write_units.py; edit that script, not this file.

.subckt aaf_divider OUT INN VMB VSS

* RF, 14 units from OUT to INN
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
XRF_13 rf_13 INN VSS rppd w=2u l=5.07u b=0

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
