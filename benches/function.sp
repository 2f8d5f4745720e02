* Whole filter from power-up, alias rejection
.include ../circuits/aaf.sp

.param code=7 ramp=20u period=15.625u amplitude=0.25

* supplies and power-up ramp
Vsupply VDD 0 PWL(0 0 {ramp} {vdd})
Vclock_supply VDDCLK 0 {vdd}

* 1 kHz and 40 kHz tones from 1 kOhm
Vbase base 0 {vdd/2}
Vtone1 tone base SIN(0 {amplitude} 1k)
Vtone40 source tone SIN(0 {amplitude} 40k)
Rsource source IN 1k

* filter, quiet mid-rail, trim pins
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch, tracking while CLK is high
Vclock CLK 0 PULSE(0 {vdd} 0 2n 2n {period/2-2n} {period})
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.ic v(VMID)={vdd/2}
.save v(OUT) v(HOLD)
.tran 0.1u 2.01m 0 0.2u uic
.control
run
wrdata function.dat v(OUT) v(HOLD)
.endc
.end
