# Kulla-taper

Kulla-taper is an anti-alias low-pass filter IP on IHP SG13G2 for the acoustic channel of a wearable digital stethoscope. It is a third-order Butterworth filter with its -3 dB corner at 8 kHz, and it drives the 4 pF sampling switch of a 64 kS/s SAR ADC that sits beside the chip's logic. The whole filter is one impedance-tapered class-4 (Sallen-Key) section around a single PMOS-input two-stage Miller amplifier. The ladder is tapered by capacitance (rho = 2, so C1 : C2 : C3 = 4 : 2 : 1), which gives the lowest ladder noise for its capacitor area and builds every capacitor from one 2.507 pF MIM unit. A 4-bit trim scales all three capacitors by the same fraction and recentres the corner against the kit's RC spread.

The circuits are hand-written ngspice netlists on sg13_hv MOS, rppd resistors and cap_cmim capacitors. The core is not drawn yet, so every figure below is from the schematic.

## Block diagram

```
                         TRIM[3:0] (static, VDD levels)
                                 |
          R1          R2         |      R3
 IN ----/\/\--- N1 ---/\/\--- N2 +---/\/\--- N3 ----(+)\
                |             |              |         amp >----+---- OUT --> ADC switch, 4 pF
              C1 (trim)     C2 (trim)      C3 (trim) (-)/       |
                |             |              |          |       |
               VSS           OUT            VSS         +- RF --+
                                                        RG
 VMID --> buffer ------------- VMB -----------------------+
 bias (constant-gm, start-up) --> VBP to amplifier and buffer
```

C2 returns from OUT to N2, which is the positive feedback of the class-4 section. RF and RG set the gain beta = 1 + RF/RG = 1.483 (+3.42 dB). C1 and C3 return to VSS, which keeps VDD ripple off the ladder and leaves the buffer a resistive load.

## Results

Every figure is from the schematic with estimated wire loads, simulated by `signoff run signoff/aaf.toml` (signoff 1.6c, ngspice 45) at the three corners of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, res and cap wcs) and ff_hot (3.6 V, 85 C, res and cap bcs). The run ended SIGNOFF OPEN, with only the model row open. Mismatch figures are 16 fixed-seed samples at tt.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -3 dB frequency after trim (Hz) | 7680 to 8320 | 8084 (code 6) | 8075 (code 1) | 8002 (code 13) |
| -3 dB frequency after trim, 16 mismatch samples (Hz) | 7680 to 8320 | 8061 to 8092 | | |
| -3 dB frequency at code 7 (Hz) | reported | 7827 | 6531 | 9527 |
| Input-referred noise, 20 Hz to 20 kHz, at -20 / 27 / 85 C (uVrms) | 20 (stretch 14) | 13.8 / 15.0 / 16.5 | 14.4 / 15.7 / 17.3 | 13.1 / 14.3 / 15.7 |
| Folded noise estimate in the 64 kS/s samples, at 27 C (uVrms) | none | 27.1 | 27.1 | 27.3 |
| THD at 1 kHz and 1.2 Vpp out, worst code (dBc) | -70 | -85.4 | -77.4 | -90.5 |
| THD of the held samples, worst code (dBc) | reported | -79.4 | -75.8 | -86.5 |
| Rejection from VDD at 1 kHz (dB) | 55 | 68.3 | 69.0 | 67.3 |
| Rejection from VDD at 1 kHz, 16 mismatch samples (dB) | 55 | 68.26 to 68.32 | | |
| Rejection from VDD at 100 kHz (dB) | stretch 30 | 63.0 | 68.5 | 59.4 |
| Amplifier loop phase margin, codes 0 and 15 (deg) | 50 | 78.8, 77.7 | 80.5, 79.5 | 76.1, 74.9 |
| Amplifier gain-bandwidth in the filter (MHz) | 1 to 2 | 1.26 | 1.08 | 1.48 |
| Buffer loop phase margin (deg) | 50 | 83.5 | 84.8 | 81.6 |
| Bias current 50 us after a 2 us or 1000 us ramp (uA) | 1 | 5.01 | 3.88 | 6.64 |
| Supply current (uA) | 200 | 131.6 | | |
| Alias rejection, 40 kHz against 1 kHz in the samples, code 7 (dB) | 35 | 42.5 | 47.2 | 37.3 |

The folded noise is an estimate from .noise of OUT up to 10 MHz, with every frequency folded onto its alias at 64 kS/s. ngspice has no periodic noise analysis and its devices are silent in transient. The figure has no limit in the specification, and you should budget for it at the chip level. The trim search took four AC runs at every corner.

## Blocks

Each block is one file in `circuits/`. The divider, ladder and trim bank are regular arrays of units, so `circuits/write_units.py` writes them, and a test checks that the committed netlists equal its output.

| Cell | Ports | Contents |
|---|---|---|
| aaf_bias | VDD VSS VBP | beta-multiplier reference with an rppd resistor and a cascode, and a start-up whose injector turns off (a keeper of about 0.25 uA stays on) |
| aaf_opamp | INP INN OUT VBP VDD VSS | PMOS-input two-stage Miller amplifier, 3200 um2 input devices, 23 pF Miller capacitor in four MIM devices |
| aaf_buffer | IN OUT VBP VDD VSS | two-stage unity-gain buffer of VMID |
| aaf_divider | OUT INN VMB VSS | RF 14 and RG 29 units of 690 Ohm |
| aaf_ladder | IN N1 N2 N3 OUT VSS | R1 10, R2 and R3 18 units of 8.675 kOhm, fixed 96, 48 and 24 units of C1, C2, C3 |
| aaf_trim | N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS | binary groups of switched units, transmission gates, one inverter a bit |
| aaf_core | IN OUT VMB VBP TRIM0..3 VDD VSS | amplifier, divider, ladder and trim |
| aaf | IN OUT VMID TRIM0..3 VDD VSS | core, bias and buffer |

Every current in the amplifier and the buffer is a copy of the bias unit, which the startup bench measured at 5.01 uA at tt, 3.88 uA at ss_cold and 6.64 uA at ff_hot. The output stages therefore run at 50 uA (amplifier) and 40 uA (buffer) at tt, and about 23 % less at ss_cold. The divider has a VSS port that the plan did not give it, because each rppd has a substrate terminal that must be tied.

## Using the IP

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| IN | input | signal around VMID, from a source of 1 kOhm or less |
| VMID | input | mid-rail reference at VDD/2, quiet and high-impedance (the testbenches feed it through 10 kOhm with 100 nF) |
| OUT | output | VMID plus or minus 0.6 V full scale, to the ADC switch |
| TRIM0..TRIM3 | input | static code at VDD levels, TRIM0 the LSB; code 0 gives the smallest capacitors and the highest corner |

C3 holds (24 + code) units, C2 twice and C1 four times that. Choose the code at 27 C and 3.3 V for the die's process, as the trim bench does by bisection: the nearest code to 8 kHz was 6 at tt, 1 at ss_cold and 13 at ff_hot. A code change is a mode change, and the filter settles from it.

The core uses 273 MIM units, 684 pF and 0.456 mm2 of MIM before spacing. That is 2.6 times the kit's recommended MIM total per chip (rule MIM.gR), because the noise row cannot be met with less capacitance.

## Building and testing

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | runs the whole filter from power-up at the typical corner and prints its figures |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints the open items |
| `make netlists` | rewrites the divider, ladder and trim netlists from their generator |

`.ci/run` installs what the checks use and calls `make test`. Its last run on a clean clone took 4 min 38 s on 8 cores (33 CPU minutes), most of it the 48 THD transients.

Whatever is not met or not built yet stands in `signoff/pending`, which CI prints. The design review's findings and their results are kept in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.
