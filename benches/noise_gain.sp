* Noise gain from the amplifier input to OUT
.param code=7

* supplies, quiet mid-rail, trim pins, input held at mid-rail through 1 kOhm
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}
Vsignal source 0 {vdd/2}
Rsource source IN 1k

* the filter from its blocks, with a source in series with the non-inverting input
Xbias VDD 0 VBP aaf_bias
Xbuffer VMID VMB VBP VDD 0 aaf_buffer
Vinject PLUS N3 dc 0 ac 1
Xamp PLUS INN OUT VBP VDD 0 aaf_opamp
Xdivider OUT INN VMB 0 aaf_divider
Xladder IN N1 N2 N3 OUT 0 aaf_ladder
Xtrim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf_trim

* start Newton near mid-rail, away from false solutions held up by junction breakdown
.nodeset v(OUT)={vdd/2} v(VMB)={vdd/2} v(VBP)={vdd-1.1} v(N1)={vdd/2} v(N2)={vdd/2} v(N3)={vdd/2} v(INN)={vdd/2}

* trim bank's quiet supply held for the operating point
Xquiet Xtrim.VDDQ 0 quiet_hold level={vdd}

* ADC switch held closed
Vclock CLK 0 {vdd}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.control
ac dec 100 10 1meg
let noise_gain = mag(v(OUT))
meas ac dc_noise_gain find noise_gain at=10
meas ac peak_noise_gain max noise_gain
let slope = deriv(noise_gain)
meas ac peak_hz when slope=0 fall=1
.endc
.end
