* Filter testbench fixture

* ADC sampling switch and 4 pF hold capacitor
.subckt adc_sampler OUT HOLD CLK VDDCLK VSS
* two inverters give the switch its real gate edges
Xbuffer1n clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xbuffer1p clkb CLK VDDCLK VDDCLK sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
Xbuffer2n clk clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xbuffer2p clk clkb VDDCLK VDDCLK sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
* kept small because its charge injection lands on the held sample; Ron x 4 pF stays far under 0.5 us
Xswitchn OUT clk HOLD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
Xswitchp OUT clkb HOLD VDDCLK sg13_hv_pmos w=3u l=0.45u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u
Xhold HOLD VSS cap_cmim w=51.58u l=51.58u
.ends

* Static trim code at VDD levels
* The high pins follow v(VDD), ripple included, as a CMOS pin driver on the same supply would.
.subckt trim_drive TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS code=7
Bbit0 TRIM0 VSS V=v(VDD,VSS)*({code-2*floor(code/2)})
Bbit1 TRIM1 VSS V=v(VDD,VSS)*({floor(code/2)-2*floor(code/4)})
Bbit2 TRIM2 VSS V=v(VDD,VSS)*({floor(code/4)-2*floor(code/8)})
Bbit3 TRIM3 VSS V=v(VDD,VSS)*({floor(code/8)-2*floor(code/16)})
.ends

* Quiet mid-rail reference through 10 kOhm and 100 nF
.subckt vmid_feed VMID VSS level=1.65
Vreference reference VSS {level}
Rfeed reference VMID 10k
Cquiet VMID VSS 100n
.ends

* Operating point of the trim bank's quiet supply
* Newton and its fallbacks failed at single codes, corners and mismatch samples with VDDQ fed through
* 2 MOhm, so the AC and noise benches hold VDDQ at the supply through 1 GH. The hold is a short at DC,
* which leaves out the few mV that leakage drops across RQ, and above 20 Hz it loads VDDQ a thousand
* times less than CQ does.
.subckt quiet_hold VDDQ VSS level=3.3
Vhold hold VSS {level}
Lhold hold VDDQ 1e9
.ends
