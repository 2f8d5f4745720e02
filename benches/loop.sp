* Filter amplifier loop gain, Tian probe at its output
* The bias and buffer are included here for the core's own configuration, which does not list them.
.include ../circuits/aaf_bias.sp
.include ../circuits/aaf_buffer.sp
.param code=7 injection=1

* operating point: side -1, 0 and +1 move IN by full_scale/beta, which puts OUT at the
* low end, mid-rail and the high end of the full scale
.param side=0 full_scale=0.6 beta=1.4831

* supplies, quiet mid-rail, trim pins
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Xfeed VMID 0 vmid_feed level={vdd/2}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}

* the filter, built from its blocks so the probe can sit at the amplifier output
Vsignal source 0 {vdd/2+side*full_scale/beta}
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

* start Newton near the expected point, away from false solutions held up by junction breakdown
.nodeset v(VMID)={vdd/2} v(OUT)={vdd/2+side*full_scale} v(VMB)={vdd/2} v(VBP)={vdd-1.1}
+ v(N1)={vdd/2+side*full_scale/beta} v(N2)={vdd/2+side*full_scale/beta}
+ v(N3)={vdd/2+side*full_scale/beta} v(INN)={vdd/2+side*full_scale/beta}

* Start the trim bank's bit inverters at their code's levels too. Without this and the mid-rail
* nodeset, Newton and both kinds of stepping failed at code 15 on the extracted trim bank, and the
* transient fallback left the 100 nF mid-rail feed uncharged, with OUT at 13 mV.
.nodeset v(Xtrim.trimb0)={vdd*(1-(code-2*floor(code/2)))} v(Xtrim.trimb1)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
+ v(Xtrim.trimb2)={vdd*(1-(floor(code/4)-2*floor(code/8)))} v(Xtrim.trimb3)={vdd*(1-(floor(code/8)-2*floor(code/16)))}

* trim bank's quiet supply held for the operating point
Xquiet Xtrim.VDDQ 0 quiet_hold level={vdd}

* ADC switch held closed
Vclock CLK 0 {vdd}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.control
* Should Newton and both kinds of stepping fail, settle the circuit in a transient of 20 ms, which
* charges the 100 nF mid-rail feed. ngspice's default transient start leaves it at zero.
optran 0 0 0 10u 20m 0

* gather every point's figures in a plot of their own
setplot new
set results = $curplot
set points = ( mid low high )
set sides = ( 0 -1 1 )

foreach n 1 2 3
  set point = $points[$n]
  alterparam side = $sides[$n]

  * read the OUT level reached
  alterparam injection=1
  reset
  op
  set op_plot = $curplot
  let out_{$point}_v = v(OUT)
  print out_{$point}_v

  * Stop on an operating point more than 50 mV off its place on the 0.6 V swing
  let swing_error = abs(v(OUT) - v(VDD)/2 - $sides[$n] * 0.6)
  if swing_error > 0.05
    echo loop operating point off its swing at $point
    quit 1
  end

  * voltage injection
  ac dec 40 10 100meg
  set voltage_plot = $curplot
  let voltage_ratio = -v(DRIVE)/v(OUT)
  let open_loop = v(DRIVE)/(v(N3)-v(INN))

  * current injection
  alterparam injection=0
  reset
  ac dec 40 10 100meg
  set current_plot = $curplot
  let current_ratio = -i(Vprobe)/(i(Vprobe)+1)

  * combine the two injections (Middlebrook, as Tian)
  let loop_gain = ({$voltage_plot}.voltage_ratio*current_ratio-1)/({$voltage_plot}.voltage_ratio+current_ratio+2)
  let loop_db = db(loop_gain)
  let loop_phase = 180*cph(loop_gain)/pi
  let amplifier_db = db({$voltage_plot}.open_loop)

  * Measure in this run's fresh plot under this point's own names, so that a measure that
  * finds nothing can't leave a value behind from an earlier point.
  meas ac ugf_{$point}_hz when loop_db=0 fall=1
  meas ac phase_{$point}_deg find loop_phase when loop_db=0 fall=1
  meas ac gbw_{$point}_hz when amplifier_db=0 fall=1
  meas ac dc_gain_{$point}_db find amplifier_db at=10
  let pm_{$point}_deg = 180 + phase_{$point}_deg
  print pm_{$point}_deg

  * Stop the run on a measure that found nothing. The count is zeroed first because a let
  * that reads a missing vector leaves its old value.
  setplot $results
  let out_{$point}_v = {$op_plot}.out_{$point}_v
  let ugf_{$point}_hz = {$current_plot}.ugf_{$point}_hz
  let phase_{$point}_deg = {$current_plot}.phase_{$point}_deg
  let gbw_{$point}_hz = {$current_plot}.gbw_{$point}_hz
  let dc_gain_{$point}_db = {$current_plot}.dc_gain_{$point}_db
  let pm_{$point}_deg = {$current_plot}.pm_{$point}_deg
  let measured = 0
  let measured = length(out_{$point}_v) + length(ugf_{$point}_hz) + length(phase_{$point}_deg) + length(gbw_{$point}_hz) + length(dc_gain_{$point}_db) + length(pm_{$point}_deg)
  if measured = 6
    echo loop measured at $point
  else
    echo loop measurement failed at $point
    quit 1
  end
end

* mid-rail amplifier under the usual names, and the worst margin
setplot $results
let ugf_hz = ugf_mid_hz
let phase_deg = phase_mid_deg
let gbw_hz = gbw_mid_hz
let dc_gain_db = dc_gain_mid_db
compose margins values $&pm_mid_deg $&pm_low_deg $&pm_high_deg
let pm_deg = vecmin(margins)
print ugf_hz
print phase_deg
print gbw_hz
print dc_gain_db
print pm_deg
.endc
.end
