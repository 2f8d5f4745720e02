* Bias start-up from a supply ramp
.param ramp_us=2

* Ramp the supply from zero
VDD VDD 0 pwl(0 0 {ramp_us*1u} {vdd})

* Place the reference
Xbias VDD 0 VBP aaf_bias

* Load VBP with the gates of 25 copies
XMload VDD VBP VDD VDD sg13_hv_pmos w=125u l=2u ng=25 as=39p ad=39p ps=145.6u pd=145.6u

* Feed a unit copy into mid-rail
XMcopy COPY VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=3p ad=3p ps=11.2u pd=11.2u
Vcopy COPY MID 0
Emid MID 0 VDD 0 0.5

* Start from zero with no operating point
.save i(Vcopy)
.tran {50n+ramp_us*1n} {ramp_us*1u+60u} uic

* Read the copy current after the ramp
.meas tran ibias_ua find par('i(Vcopy)*1e6') at={ramp_us*1u+50u}

.end
