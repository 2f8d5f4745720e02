* Mid-rail buffer loop gain
* Power the bias
VDD VDD 0 {vdd}
Xbias VDD 0 VBP aaf_bias

* Feed VMID as the filter does, AC drive in series with the decoupling capacitor
VREF REF 0 {vdd/2}
RMID REF VMID 10k
CMID VMID DRIVE 100n
VDRIVE DRIVE 0 dc 0 ac 1

* Load the buffer as the divider and its wire do
* The divider's far end is OUT, so side -1 and +1 put it at the ends of the full scale and
* the buffer sources or sinks the divider's full-scale current (about 20 uA).
.param side=0 full_scale=0.6
Xbuf VMID VMB VBP VDD 0 aaf_buffer
RLOAD VMB SINK 29.66k
VSINK SINK 0 {vdd/2+side*full_scale}
CLOAD VMB 0 1p

* Add a test current for the output impedance, off during the loop run
IPROBE 0 VMB dc 0 ac 0

* Skip the direct Newton solve and start OUT at mid-rail. From all nodes at
* zero, Newton can settle on a false solution with the internal nodes far
* above VDD held by junction breakdown, while gmin stepping finds the real one.
.options noopiter
.nodeset v(VMB)={vdd/2}

.control
* Collect the figures of every point in a plot of their own
setplot new
set results = $curplot
set points = ( idle source sink )
set sides = ( 0 -1 1 )

foreach n 1 2 3
  set point = $points[$n]
  alterparam side = $sides[$n]
  reset

  * Read the load current, positive when the buffer sources
  op
  set op_plot = $curplot
  let iload_{$point}_ua = 1e6*i(VSINK)
  print iload_{$point}_ua

  * Compute the loop gain, the feedback being unity inside the block
  ac dec 40 1 100meg
  set loop_plot = $curplot
  let loop = v(vmb)/(v(vmid)-v(vmb))
  let loop_mag = mag(loop)
  let loop_lag = -cph(loop)*180/pi

  * Measure in this run's fresh plot under this point's own names, so that a measure that
  * finds nothing can't leave a value behind from an earlier point.
  meas ac ugf_{$point}_hz when loop_mag=1 fall=1
  meas ac lag_ugf_{$point}_deg find loop_lag when loop_mag=1 fall=1
  let pm_{$point}_deg = 180 - lag_ugf_{$point}_deg
  print pm_{$point}_deg

  * Stop the run on a measure that found nothing. The count is zeroed first because a let
  * that reads a missing vector leaves its old value.
  setplot $results
  let iload_{$point}_ua = {$op_plot}.iload_{$point}_ua
  let ugf_{$point}_hz = {$loop_plot}.ugf_{$point}_hz
  let lag_ugf_{$point}_deg = {$loop_plot}.lag_ugf_{$point}_deg
  let pm_{$point}_deg = {$loop_plot}.pm_{$point}_deg
  let measured = 0
  let measured = length(iload_{$point}_ua) + length(ugf_{$point}_hz) + length(lag_ugf_{$point}_deg) + length(pm_{$point}_deg)
  if measured = 4
    echo buffer loop measured at $point
  else
    echo buffer loop measurement failed at $point
    quit 1
  end
end

* Report the idle point under the usual names, and the worst margin
setplot $results
let ugf_hz = ugf_idle_hz
let lag_ugf_deg = lag_ugf_idle_deg
compose margins values $&pm_idle_deg $&pm_source_deg $&pm_sink_deg
let pm_deg = vecmin(margins)
print ugf_hz
print lag_ugf_deg
print pm_deg

* Drive OUT with 1 A AC and the input quiet to read the closed-loop impedance at idle
alterparam side=0
reset
alter @vdrive[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 100 100k
let zout_mag = mag(v(vmb))
meas ac zout_1k_ohm find zout_mag at=1k
meas ac zout_10k_ohm find zout_mag at=10k
let measured = 0
let measured = length(zout_1k_ohm) + length(zout_10k_ohm)
if measured = 2
  echo output impedance measured
else
  echo output impedance measurement failed
  quit 1
end
.endc

.end
