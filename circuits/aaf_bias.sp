* Constant-gm bias
.subckt aaf_bias VDD VSS VBP

* PMOS mirror
* Unit size, so every copy of VBP in the other blocks matches the diode
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
XMP2 VBN VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=3p ad=3p ps=11.2u pd=11.2u

* NMOS pair with K = 8
* Wide and long, so the pair sits near weak inversion and the current goes roughly as UT/R
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=40u l=2u ng=4 as=18p ad=12p ps=63.6u pd=42.4u
XMN2 DRAIN VBN SRC VSS sg13_hv_nmos w=320u l=2u ng=32 as=102p ad=96p ps=360.4u pd=339.2u
* About 14.5 kOhm, set for 5 uA in the unit copy at tt
XR1 SRC VSS VSS rppd w=1u l=55.5u b=0

* Cascode on the wide NMOS
* MN2 drain would otherwise follow VDD, and its DIBL alone moved the current by 3.7 %/V
XMC VBP CASN DRAIN VSS sg13_hv_nmos w=40u l=2u ng=4 as=18p ad=12p ps=63.6u pd=42.4u
* One fifth of the unit current into a long diode gives CASN near 1.1 V
XMP3 CASN VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMN3 CASN CASN VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* Start-up keeper
* Twelve minimum-width, 10 um devices in series hold the keeper near 0.25 uA, the only
* current the start-up draws once the reference runs.
XMK1 K1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK2 K2 VSS K1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK3 K3 VSS K2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK4 K4 VSS K3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK5 K5 VSS K4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK6 K6 VSS K5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK7 K7 VSS K6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK8 K8 VSS K7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK9 K9 VSS K8 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK10 K10 VSS K9 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK11 K11 VSS K10 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMK12 START VSS K11 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* Sense and injector
* Half of MN1, so it sinks several times the keeper current at every corner
XMS1 START VBN VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=12p ad=6p ps=42.4u pd=21.2u
* Pulls VBP down while START is high, and is off with START near 5 mV
XMS2 VBP START VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* VBP decoupling to VDD
* About 1.9 pF, above the gate load of 25 copies
XC1 VBP VDD cap_cmim w=36u l=36u

* Estimated wire load, goes when the block is drawn
Cwire_vbp VBP VSS 30f
Cwire_vbn VBN VSS 20f
Cwire_casn CASN VSS 10f
.ends
