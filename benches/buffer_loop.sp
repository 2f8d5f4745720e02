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
Xbuf VMID VMB VBP VDD 0 aaf_buffer
RLOAD VMB SINK 29.66k
VSINK SINK 0 {vdd/2}
CLOAD VMB 0 1p

* Add a test current for the output impedance, off during the loop run
IPROBE 0 VMB dc 0 ac 0

* Skip the direct Newton solve and start OUT at mid-rail. From all nodes at
* zero, Newton can settle on a false solution with the internal nodes far
* above VDD held by junction breakdown, while gmin stepping finds the real one.
.options noopiter
.nodeset v(VMB)={vdd/2}

.control
* Compute the loop gain, the feedback being unity inside the block
ac dec 40 1 100meg
let loop = v(vmb)/(v(vmid)-v(vmb))
let loop_mag = mag(loop)
let loop_lag = -cph(loop)*180/pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac lag_ugf_deg find loop_lag at=$&ugf_hz
let pm_deg = 180 - lag_ugf_deg
print pm_deg

* Drive OUT with 1 A AC and the input quiet to read the closed-loop impedance
alter @vdrive[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 100 100k
let zout_mag = mag(v(vmb))
meas ac zout_1k_ohm find zout_mag at=1k
meas ac zout_10k_ohm find zout_mag at=10k
.endc

.end
