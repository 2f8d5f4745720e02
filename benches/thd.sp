* Filter THD at 1 kHz and 1.2 Vpp out
.include ../circuits/aaf.sp

* input amplitude 0.6 V over the passband gain beta
.param code=7 period=15.625u amplitude={0.6/1.4831}

* supplies
Vsupply VDD 0 {vdd}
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
* The switch tracks without a break while the filter settles and starts to sample at 38.5 periods,
* two periods before the record at 40 periods (0.625 ms). Each clock edge costs the simulator many
* small steps, and the tracked samples came out as with the clock starting six periods earlier.
Vclock CLK 0 PULSE({vdd} 0 {38*period+period/2} 2n 2n {period/2-2n} {period})
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

* start from the operating point
* Hold the mid-rail feed, the ladder and the trim bank's quiet supply VDDQ while Newton solves the
* operating point; the transient releases them. Without the holds the resistor models warned during
* the iterations, and without VDDQ no operating point was found at tt and codes 11 and 13. The drawn
* trim bank must keep VDDQ as a labelled net, because an .ic on a missing node stops the run.
.ic v(VMID)={vdd/2} v(IN)={vdd/2}
.ic v(Xfilter.Xcore.N1)={vdd/2} v(Xfilter.Xcore.N2)={vdd/2} v(Xfilter.Xcore.N3)={vdd/2} v(Xfilter.Xcore.Xtrim.VDDQ)={vdd}
.nodeset v(OUT)={vdd/2} v(Xfilter.VMB)={vdd/2} v(Xfilter.VBP)={vdd-1.1}

* run to just past the last held sample
* Keep the largest step at 1 us. At 2 us the tracked samples moved by up to 8 uV from those at
* 0.4 us, at 1 us by 2 uV.
.save v(OUT) v(HOLD)
.tran 0.1u 1.626m 0 1u
.control
run
wrdata thd.dat v(OUT) v(HOLD)
.endc
.end
