* Trim code step from 0 to 15
.include ../circuits/aaf.sp

.param step_time=100u edge=20n

* supplies, input at mid-rail from 1 kOhm, quiet mid-rail
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Vsignal source 0 {vdd/2}
Rsource source IN 1k
Xfeed VMID 0 vmid_feed level={vdd/2}

* all four pins rise together with a 20 ns edge
Bbit0 TRIM0 0 V=v(VDD)*min(max((time-{step_time})/{edge},0),1)
Bbit1 TRIM1 0 V=v(VDD)*min(max((time-{step_time})/{edge},0),1)
Bbit2 TRIM2 0 V=v(VDD)*min(max((time-{step_time})/{edge},0),1)
Bbit3 TRIM3 0 V=v(VDD)*min(max((time-{step_time})/{edge},0),1)
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch held closed, so the settling is not masked by its kickback
Vclock CLK 0 {vdd}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.nodeset v(OUT)={vdd/2} v(Xfilter.VMB)={vdd/2} v(Xfilter.VBP)={vdd-1.1}
.save v(OUT)
* Keep the largest step at 0.2 us. At 0.5 us the run on the extracted core with the trim bank on VDDQ
* stopped on a timestep too small 30 us after the step.
.tran 0.1u 600u 0 0.2u
.control
* the step is at 100 us; .control sees no .param
run
meas tran before find v(OUT) at=99u
meas tran lowest min v(OUT) from=100u to=400u
meas tran highest max v(OUT) from=100u to=400u
meas tran final find v(OUT) at=595u
let error = abs(v(OUT)-final)
meas tran settled when error=1m cross=last
meas tran settled_coarse when error=10m cross=last
let dip_mv = (before-lowest)*1e3
let overshoot_mv = (highest-final)*1e3
let settle_us = (settled-100u)*1e6
let settle_10mv_us = (settled_coarse-100u)*1e6
let offset_mv = (final-before)*1e3
print dip_mv overshoot_mv settle_us settle_10mv_us offset_mv
.endc
.end
