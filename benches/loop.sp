* Filter amplifier loop gain, Tian probe at its output
* The bias and buffer are included here for the core's own configuration, which does not list them.
.include ../circuits/aaf_bias.sp
.include ../circuits/aaf_buffer.sp
.param code=7 injection=1

* supplies, quiet mid-rail, trim pins
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}

* the filter, built from its blocks so the probe can sit at the amplifier output
Vsignal source 0 {vdd/2}
Rsource source IN 1k
Xbias VDD 0 VBP aaf_bias
Xbuffer VMID VMB VBP VDD 0 aaf_buffer
Xamp N3 INN DRIVE VBP VDD 0 aaf_opamp
Xdivider OUT INN VMB 0 aaf_divider
Xladder IN N1 N2 N3 OUT 0 aaf_ladder
Xtrim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf_trim

* probe: voltage injection first, then current injection into OUT
Vprobe DRIVE OUT dc 0 ac {injection}
Iprobe 0 OUT dc 0 ac {1-injection}

* start Newton near mid-rail, away from false solutions held up by junction breakdown
.nodeset v(OUT)={vdd/2} v(VMB)={vdd/2} v(VBP)={vdd-1.1} v(N1)={vdd/2} v(N2)={vdd/2} v(N3)={vdd/2} v(INN)={vdd/2}

* ADC switch held closed
Vclock CLK 0 {vdd}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.control
ac dec 40 10 100meg
let voltage_ratio = -v(DRIVE)/v(OUT)
let open_loop = v(DRIVE)/(v(N3)-v(INN))
alterparam injection=0
reset
ac dec 40 10 100meg
let current_ratio = -i(Vprobe)/(i(Vprobe)+1)

* combine the two injections (Middlebrook, as Tian)
let loop_gain = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
let loop_db = db(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
let amplifier_db = db(ac1.open_loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase when loop_db=0 fall=1
meas ac gbw_hz when amplifier_db=0 fall=1
meas ac dc_gain_db find amplifier_db at=10
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
