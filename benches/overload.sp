* Overload recovery
.include ../circuits/aaf.sp

.param start=100u periods=2 amplitude=1.5

* supplies, quiet mid-rail
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code=7

* 1 kHz burst of whole periods from 1 kOhm
Vbase base 0 {vdd/2}
Bburst source base V=((time>{start})&&(time<{start+periods*1m}))?{amplitude}*sin(2*pi*1k*(time-{start})):0
Rsource source IN 1k
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch held closed
Vclock CLK 0 {vdd}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

* Hold the mid-rail feed, the ladder and VDDQ while Newton solves the operating point, as the thd
* bench does. With nodesets alone the operating point failed on the extracted core at tt.
.ic v(VMID)={vdd/2} v(IN)={vdd/2}
.ic v(Xfilter.Xcore.N1)={vdd/2} v(Xfilter.Xcore.N2)={vdd/2} v(Xfilter.Xcore.N3)={vdd/2} v(Xfilter.Xcore.Xtrim.VDDQ)={vdd}
.nodeset v(OUT)={vdd/2} v(Xfilter.VMB)={vdd/2} v(Xfilter.VBP)={vdd-1.1}
.save v(OUT) v(Xfilter.VMB)
* Keep the largest step at 0.2 us. At 0.5 us the run on the extracted core stopped on a timestep too
* small while OUT clipped.
.tran 0.1u {start+periods*1m+800u} 0 0.2u
.control
* the burst runs from 100 us to 2.1 ms; .control sees no .param
run
meas tran rest find v(Xfilter.VMB) at=99u
meas tran vmb_low min v(Xfilter.VMB) from=100u to=2.1m
meas tran vmb_high max v(Xfilter.VMB) from=100u to=2.1m
meas tran out_low min v(OUT) from=100u to=2.1m
meas tran out_high max v(OUT) from=100u to=2.1m
meas tran final find v(OUT) at=2.89m
let error = abs(v(OUT)-final)
meas tran settled when error=1m cross=last
meas tran settled_coarse when error=10m cross=last
let vmb_sag_mv = (rest-vmb_low)*1e3
let vmb_rise_mv = (vmb_high-rest)*1e3
let recovery_us = (settled-2.1m)*1e6
let recovery_10mv_us = (settled_coarse-2.1m)*1e6
print vmb_sag_mv vmb_rise_mv out_low out_high recovery_us recovery_10mv_us
.endc
.end
