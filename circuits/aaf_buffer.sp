* Mid-rail buffer
.subckt aaf_buffer IN OUT VBP VDD VSS

* Copy the bias
* tail of two units, 10 uA
XM5 TAIL VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=6p ad=3p ps=22.4u pd=11.2u
* output source of eight units, 40 uA, so that OUT still sources 20 uA at ss_cold
XM7 OUT VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=8 as=15p ad=12p ps=56u pd=44.8u

* Compare IN with OUT
* The hv PMOS flicker sets the noise, so each device has 2000 um2 of gate.
* W/L of 500 keeps it near weak inversion at 5 uA. The n-well sits on the tail
* for headroom at ss_cold.
XM1 DIODE OUT TAIL TAIL sg13_hv_pmos w=1000u l=2u ng=100 as=306p ad=300p ps=1081.2u pd=1060u
XM2 STAGE1 IN TAIL TAIL sg13_hv_pmos w=1000u l=2u ng=100 as=306p ad=300p ps=1081.2u pd=1060u

* Mirror the pair
* Three 30/10 devices in series act as one 30/30. Flicker current at a given
* W/L falls with L squared, and a single 10 um device put as much noise on the
* input as the pair did.
XM3A DIODE DIODE MID3A VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u
XM3B MID3A DIODE MID3B VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u
XM3C MID3B DIODE VSS VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u
XM4A STAGE1 DIODE MID4A VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u
XM4B MID4A DIODE MID4B VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u
XM4C MID4B DIODE VSS VSS sg13_hv_nmos w=30u l=10u ng=3 as=12p ad=12p ps=42.4u pd=42.4u

* Drive the output
* wide for gm at low current, which sets Zout while OUT sources 20 uA
XM6 OUT STAGE1 VSS VSS sg13_hv_nmos w=80u l=1u ng=8 as=30p ad=24p ps=106u pd=84.8u

* Compensate
* Rz of 5 kOhm is about three times 1/gm6. The zero then sits in the left half
* plane near 3 MHz and buys 10 degrees at ss_cold while OUT sources 20 uA.
XRZ STAGE1 ZC VSS rppd w=1u l=19u b=0
* Cc of 18 pF puts the unity-gain frequency near 1 MHz, as three 4000 um2 devices
XCC1 ZC OUT cap_cmim w=63.25u l=63.25u
XCC2 ZC OUT cap_cmim w=63.25u l=63.25u
XCC3 ZC OUT cap_cmim w=63.25u l=63.25u

* Estimated wire loads, removed when the block is drawn
Cwire_tail TAIL VSS 30f
Cwire_diode DIODE VSS 20f
Cwire_stage1 STAGE1 VSS 20f
Cwire_out OUT VSS 30f
.ends aaf_buffer
