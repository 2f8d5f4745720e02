* Filter THD at 1 kHz and 1.2 Vpp out
.include ../circuits/aaf.sp

* input amplitude 0.6 V over the passband gain beta
.param code=7 ramp=20u period=15.625u amplitude={0.6/1.4831}

* supplies and power-up ramp
Vsupply VDD 0 PWL(0 0 {ramp} {vdd})
Vclock_supply VDDCLK 0 {vdd}

* 1 kHz tone from 1 kOhm
Vbase base 0 {vdd/2}
Vtone source base SIN(0 {amplitude} 1k)
Rsource source IN 1k

* filter, quiet mid-rail, trim pins
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* ADC switch, tracking while CLK is high
* The switch tracks without a break while the filter settles and starts to sample at 56 periods
* (0.875 ms), eight periods before the record. Each clock edge costs the simulator many small steps,
* so this halves the run, and the record's samples come out as with the clock running from zero.
Vclock CLK 0 PULSE({vdd} 0 {56*period+period/2} 2n 2n {period/2-2n} {period})
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.ic v(VMID)={vdd/2}
.save v(OUT) v(HOLD)
* Keep the largest step at 0.4 us. At 0.5 us the run at ss_cold and code 14 stopped on a timestep too
* small during power-up, where the clock no longer forces short steps.
.tran 0.1u 2.01m 0 0.4u uic
.control
run
wrdata thd.dat v(OUT) v(HOLD)
.endc
.end
