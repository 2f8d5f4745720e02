* Filter amplifier
.subckt aaf_opamp INP INN OUT VBP VDD VSS

* tail, four unit copies for 20 uA
XMTAIL TAIL VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=4 as=9p ad=6p ps=33.6u pd=22.4u

* input pair, 3200 um2 each against flicker, W/L 800 for weak inversion
* The pair's n-well is tied to TAIL rather than VDD. Without body effect the pair fits
* at 3.0 V with the inputs at 1.905 V and still leaves the tail 0.4 V.
* Drawn as eight 200/2 units a side with 20 um fingers, in common centroid.
XM1 X INP TAIL TAIL sg13_hv_pmos w=1600u l=2u ng=80 as=492p ad=480p ps=1689u pd=1648u
XM2 D INN TAIL TAIL sg13_hv_pmos w=1600u l=2u ng=80 as=492p ad=480p ps=1689u pd=1648u

* mirror load, two 20/10 in series for gm near 0.2 of the pair's
* A third device in each stack lowers the noise a little more but drops XM4 into
* triode at ff_hot, where X sits only 0.65 V above VSS.
XM3A D D S3 VSS sg13_hv_nmos w=20u l=10u ng=2 as=12p ad=6p ps=42.4u pd=21.2u
XM3B S3 D VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=12p ad=6p ps=42.4u pd=21.2u
XM4A X D S4 VSS sg13_hv_nmos w=20u l=10u ng=2 as=12p ad=6p ps=42.4u pd=21.2u
XM4B S4 D VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=12p ad=6p ps=42.4u pd=21.2u

* output stage, 50 uA from ten unit copies, short XM5 for gm near 0.6 mS
XM5 OUT X VSS VSS sg13_hv_nmos w=60u l=1u ng=6 as=24p ad=18p ps=84.8u pd=63.6u
XM6 OUT VBP VDD VDD sg13_hv_pmos w=50u l=2u ng=10 as=18p ad=15p ps=67.2u pd=56u

* Miller compensation, 2.9 kOhm nulling resistor and 23 pF in four units for 1.5 MHz
XRZ X Z VSS rppd w=1u l=11u b=0
XCC1 Z OUT cap_cmim w=62.5u l=62.5u
XCC2 Z OUT cap_cmim w=62.5u l=62.5u
XCC3 Z OUT cap_cmim w=62.5u l=62.5u
XCC4 Z OUT cap_cmim w=62.5u l=62.5u

.ends
