* Power-up of the whole filter
.include ../circuits/aaf.sp

.param ramp=20u

* supply ramp from zero; the source and the mid-rail reference are taken as ready
Vsupply VDD 0 PWL(0 0 {ramp} {vdd})
Vclock_supply VDDCLK 0 PWL(0 0 {ramp} {vdd})
Vsignal source 0 {vdd/2}
Rsource source IN 1k
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code=7
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch held closed
Vclock CLK 0 PWL(0 0 {ramp} {vdd})
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.ic v(VMID)={vdd/2}
.save v(OUT) v(VDD) v(Xfilter.VBP) v(Xfilter.VMB)
.tran 0.1u 1.5m 0 0.5u uic
.control
* the ramp ends at 20 us; .control sees no .param
run
meas tran final find v(OUT) at=1.49m
meas tran bias_final find v(Xfilter.VBP) at=1.49m
let bias_error = abs(v(Xfilter.VBP)-bias_final)
meas tran bias_settled when bias_error=10m cross=last
let error = abs(v(OUT)-final)
meas tran settled when error=1m cross=last
meas tran settled_coarse when error=10m cross=last
let bias_us = (bias_settled-20u)*1e6
let settle_us = (settled-20u)*1e6
let settle_10mv_us = (settled_coarse-20u)*1e6
print bias_us settle_us settle_10mv_us
.endc
.end
