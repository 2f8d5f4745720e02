* Filter supply current, ADC clocked
.include ../circuits/aaf.sp

.param code=7 ramp=20u period=15.625u

* supplies and power-up ramp; the clock drivers have their own supply
Vsupply VDD 0 PWL(0 0 {ramp} {vdd})
Vclock_supply VDDCLK 0 {vdd}

* input at mid-rail from 1 kOhm
Vsignal source 0 {vdd/2}
Rsource source IN 1k

* filter, quiet mid-rail, trim pins
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch, tracking while CLK is high
Vclock CLK 0 PULSE(0 {vdd} 0 2n 2n {period/2-2n} {period})
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.ic v(VMID)={vdd/2}
.save i(Vsupply)
.tran 0.1u 0.5m 0 0.5u uic
.control
run
meas tran idd_average avg i(Vsupply) from=0.25m to=0.5m
let idd_ua = -idd_average*1e6
print idd_ua
.endc
.end
