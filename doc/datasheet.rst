Kulla-taper anti-alias filter
=============================

Kulla-taper is a third-order Butterworth low-pass filter with its -3 dB corner at 8 kHz, built on IHP SG13G2 for the acoustic channel of a wearable digital stethoscope. It drives the 4 pF sampling switch of a 64 kS/s SAR ADC and sits beside the chip's logic. The whole filter is one impedance-tapered class-4 (Sallen-Key) section around a single PMOS-input two-stage Miller amplifier. The ladder is tapered by capacitance (C1 : C2 : C3 = 4 : 2 : 1), which gives the lowest ladder noise for its capacitor area. A resistor divider sets the passband gain beta = 1 + RF/RG = 1.483 (+3.42 dB). A 4-bit static trim scales all three ladder capacitors by the same fraction and recentres the corner against the process spread. A constant-gm bias with a start-up circuit and a unity-gain buffer of the mid-rail reference complete the IP.

The IP has no clocked logic. Its TRIM pins are static levels, and the sampling clock belongs to the ADC. There is therefore no logic testbench, no digital flow and no logic fault.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
   * - IN
     - input
     - signal around VMID, from a source of 1 kOhm or less
   * - VMID
     - input
     - mid-rail reference at VDD/2, quiet, high impedance (the testbenches feed it through 10 kOhm with 100 nF to VSS)
   * - OUT
     - output
     - VMID plus or minus 0.6 V full scale (1.2 Vpp), to the ADC's sampling switch
   * - TRIM0 to TRIM3
     - input
     - static trim code at VDD levels, TRIM0 the LSB; code 0 gives the smallest capacitors and the highest corner

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 3.0 V to 3.6 V
   * - Junction temperature
     - -20 C to 85 C
   * - Signal at OUT
     - 1.2 Vpp around VMID
   * - Source impedance at IN
     - 1 kOhm or less
   * - Load at OUT
     - the ADC's sampling switch and 4 pF, clocked at 64 kHz
   * - Trim code
     - chosen once at 27 C and 3.3 V, see Trim procedure

Every figure below was simulated at three corners: tt (typical devices, 3.3 V, 27 C), ss_cold (slow devices, 3.0 V, -20 C, resistors and capacitors at their high corner) and ff_hot (fast devices, 3.6 V, 85 C, resistors and capacitors at their low corner).

Performance
-----------

The figures come from ``signoff run signoff/aaf.toml`` and ``signoff run signoff/aaf_core.toml`` run by CI on a clean clone (signoff 1.6c, ngspice 45). The source column says which view made each figure. "Extracted" means the amplifier, divider, ladder and trim bank were simulated from their extracted layouts (capacitance extraction), with the bias and the buffer from their schematics. "Model" means the real-number model, with its parameters from block simulations of the extracted leaves at the same corner. Mismatch figures are 16 fixed-seed samples at tt. The run is the clean-clone run that the README reports, on the redrawn core with the trim bank on VDDQ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - -3 dB frequency after trim (Hz)
     - 7680 to 8320
     - 8116 (code 6)
     - 8132 (code 1)
     - 8018 (code 13)
     - extracted, trim bench
   * - -3 dB frequency after trim at -20 C and 85 C (Hz)
     - 7680 to 8320
     - 8173, 8028
     - 8132, 7989
     - 8163, 8018
     - extracted, trim bench
   * - -3 dB frequency after trim, mismatch (Hz)
     - 7680 to 8320
     - 8086 to 8122 (code 6)
     -
     -
     - extracted, trim bench
   * - -3 dB frequency at code 7, untrimmed (Hz)
     - reported
     - 7849
     - 6553
     - 9549
     - extracted, trim bench
   * - Largest deviation from a Butterworth of its own corner, 10 Hz to 40 kHz (dB)
     - goal 0.2
     - 0.062
     - 0.115
     - 0.088
     - extracted, trim bench
   * - Input-referred noise, 20 Hz to 20 kHz, at -20 / 27 / 85 C (uVrms)
     - 20 (stretch 14)
     - 13.7 / 15.0 / 16.4
     - 14.4 / 15.7 / 17.2
     - 13.0 / 14.2 / 15.6
     - extracted, noise bench (.noise)
   * - Folded noise in the 64 kS/s samples at HOLD to 100 MHz, without the ADC switch, 27 C (uVrms)
     - none
     - 28.4
     - 27.1
     - 29.6
     - extracted, noise bench (estimate from .noise)
   * - THD at 1 kHz, 1.2 Vpp out, worst of 16 codes (dBc)
     - -70
     - -93.1
     - -86.9
     - -93.3
     - extracted, thd bench
   * - THD of the held samples, worst code (dBc)
     - reported
     - -79.4
     - -77.6
     - -87.5
     - extracted, thd bench
   * - Rejection from VDD at 1 kHz (dB)
     - 55
     - 81.8
     - 85.2
     - 78.2
     - extracted, psrr bench
   * - Rejection from VDD at 1 kHz, mismatch (dB)
     - 55
     - 81.72 to 81.86
     -
     -
     - extracted, psrr bench
   * - Rejection from VDD at 100 kHz (dB)
     - stretch 30
     - 79.6
     - 78.2
     - 80.5
     - extracted, psrr bench
   * - Worst rejection from VDD, 20 Hz to 20 kHz, and where it falls (dB)
     - goal 55
     - 79.2 (4.6 kHz)
     - 81.3 (7.3 kHz)
     - 75.3 (4.3 kHz)
     - extracted, psrr bench
   * - Amplifier loop phase margin at codes 0 and 15, worst of OUT at VMID and VMID plus and minus 0.6 V (deg)
     - 50
     - 73.0, 71.8
     - 72.8, 71.7
     - 71.8, 70.5
     - extracted, loop bench
   * - Amplifier unity-gain frequency in the filter, OUT at VMID and at VMID + 0.6 V (MHz)
     - none
     - 1.24, 1.15
     - 1.06, 0.97
     - 1.45, 1.37
     - extracted, loop bench
   * - Buffer loop phase margin, worst of its load idle, sourcing and sinking 20 uA (deg)
     - 50
     - 77.8
     - 74.9
     - 78.1
     - schematic, buffer_loop bench
   * - Bias current 50 us after a 2 us or 1000 us supply ramp (uA)
     - 1
     - 5.01
     - 3.88
     - 6.64
     - schematic, startup bench
   * - Supply current (uA)
     - 200
     - 131.6
     -
     -
     - extracted, supply bench
   * - Alias rejection, 40 kHz against 1 kHz in the samples, code 7 (dB)
     - 35
     - 42.5
     - 47.3
     - 37.3
     - extracted, function bench
   * - Model against transistors, worst -3 dB error over 16 codes (%)
     - 3
     - 0.063
     - 0.071
     - 0.064
     - model and extracted, model bench
   * - Model and transistors at the searched code (Hz)
     - none
     - 8118 and 8116
     - 8130 and 8133
     - 8023 and 8018
     - model and extracted, model bench
   * - Model's sampled noise against the transistors' OUT folded to 10 MHz, at the corner's temperature (uVrms)
     - goal 10 %
     - 26.96 and 26.94
     - 24.82 and 24.72
     - 29.70 and 29.71
     - model and extracted, model bench
   * - Model's supply rejection error at 1 kHz and 100 kHz, larger of the two (dB)
     - goal 1 dB
     - 0.007
     - 0.014
     - 0.007
     - model and extracted, model bench

The unity-gain frequency is read from the amplifier's own gain inside the filter loop. The model's one-pole amplifier is fitted at 0.1 Hz and 10 kHz instead (A0 89.6 dB and 1.47 MHz at tt), which sets the corner where it matters. The buffer and the bias have no layout, so their rows come from their schematics.

Curves
------

.. figure:: response.png

   Response after trim at the three corners, extracted, trim bench.

.. figure:: trim_codes.png

   -3 dB frequency against the trim code at each corner's own supply and temperature, which is the spread that trim removes. Solid lines are the transistors (extracted), dashed lines the real-number model, both from the model bench.

.. figure:: noise_density.png

   Input-referred noise density at 27 C, extracted, noise bench (.noise of OUT over the passband gain).

.. figure:: thd_spectrum.png

   Spectrum of the track-phase samples in the worst THD case, extracted, thd bench.

.. figure:: rejection.png

   Rejection from VDD to OUT with the mid-rail reference held quiet, extracted, psrr bench. Its worst from 20 Hz to 20 kHz is 79.2 dB at tt (4.6 kHz), 81.3 dB at ss_cold (7.3 kHz) and 75.3 dB at ff_hot (4.3 kHz). A split by source on the extracted core, each part's VDD rippled alone in a copy of the psrr bench's deck at the searched code, puts what is left on the trim bank's own supply. Below and near RQ and CQ's 1 kHz pole VDDQ still carries part of the ripple into the switches' n-wells and gates: alone it gives 75.0 dB at its worst and 76.5 dB at 8 kHz at ff_hot (code 13), and 78.9 dB and 80.2 dB at tt (code 6). The amplifier, bias and buffer together give 79.8 dB at 8 kHz at ff_hot and 81.3 dB at tt, and the TRIM pins 126.7 dB and 147.4 dB, because they now drive only input inverters on VDDQ. On the bank before this one, whose pins drove the series switch gates and whose n-wells sat on VDD, the rejection fell to 48.0 dB at 8 kHz at ff_hot. The bank draws only leakage from VDDQ: 1.4 nA at ff_hot, which drops about 2.5 mV across RQ (1.8 MOhm with bcs resistors), from an operating point of the extracted core with VDDQ held at VDD and the simulator's 1 TOhm shunts included.

The plots are drawn by ``doc/plots.py`` (``make figures``) from the run folders that ``signoff run signoff/aaf.toml`` leaves in ``build/signoff/aaf/spec``.

Trim procedure
--------------

C3 holds (24 + code) MIM units of 2.507 pF, C2 twice and C1 four times as many, so every code scales the three capacitors by the same fraction. The corner falls as the code rises. A code step moves the corner by 4.3 % at code 0 and 2.6 % at code 15, so the trimmed corner lies within about 2 % of 8 kHz at the temperature and supply of the trim.

Choose the code once for each die, at 27 C and 3.3 V:

#. Hold VMID at VDD/2 and drive IN from 1 kOhm or less with a sine of about 0.4 Vpp, well inside the full scale.
#. For a trial code, measure the gain from IN to OUT at 8 kHz against the gain at 100 Hz, through the ADC or a tester channel. Near the corner this ratio moves by 0.13 dB for each 1 % of corner frequency, so the measurement must resolve about 0.05 dB.
#. Bisect over the codes for the last code whose 8 kHz gain lies at or above -3 dB against 100 Hz, measure its neighbour, and keep the one nearer -3 dB. This takes four or five measurements, as in the trim bench.
#. Write the code into the chip's static trim register. The filter settles from a code change within about 0.4 ms (below).

The corner then moves with temperature and supply as the table in the Performance section shows. rppd's +170 ppm/K moves it by about -1.0 % at 85 C and +0.8 % at -20 C.

The worst trimmed error follows from the code table below and that drift. At 27 C and 3.3 V the search leaves the corner within half a step of 8 kHz, which is at most 2.1 % (between codes 0 and 1, a step of 4.3 %) and 1.3 % at the high codes. The resistors' drift then adds -1.0 % at 85 C and +0.8 % at -20 C, so the worst trimmed error is about -3.1 % at 85 C and +2.9 % at -20 C, inside the 4 % of the specification. The ladder's rppd unit is cut so that code 7 lies 2 % under 8 kHz at tt, which makes the search choose between codes 1 and 14 over the kit's whole RC spread and keeps a code spare at each end. The f3db_temperature row measures the trimmed corner at both ends of the temperature range at every corner (Performance section).

The table gives the -3 dB frequency at each code, from the model bench's AC run of the extracted leaves at each corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (Hz)
     - ss_cold (Hz)
     - ff_hot (Hz)
   * - 0
     - 10156
     - 8478
     - 12359
   * - 1
     - 9741
     - 8133
     - 11852
   * - 2
     - 9365
     - 7818
     - 11392
   * - 3
     - 9010
     - 7522
     - 10961
   * - 4
     - 8698
     - 7262
     - 10582
   * - 5
     - 8392
     - 7006
     - 10210
   * - 6
     - 8116
     - 6776
     - 9874
   * - 7
     - 7849
     - 6553
     - 9549
   * - 8
     - 7615
     - 6356
     - 9264
   * - 9
     - 7383
     - 6163
     - 8983
   * - 10
     - 7164
     - 5980
     - 8717
   * - 11
     - 6960
     - 5809
     - 8467
   * - 12
     - 6773
     - 5653
     - 8241
   * - 13
     - 6590
     - 5501
     - 8018
   * - 14
     - 6418
     - 5357
     - 7810
   * - 15
     - 6253
     - 5220
     - 7610

Power-up, code change and overload
----------------------------------

These transients were run once at tt on the extracted core, with the trim bank on VDDQ, the bias and buffer from their schematics, the ADC switch held closed and the input at mid-rail from 1 kOhm, by ``make transients`` (benches power_up, code_step and overload of ``characterisation/characterisation.toml``). They are not part of CI.

.. list-table::
   :header-rows: 1

   * - Event
     - Result
   * - Supply ramp from 0 V to 3.3 V in 20 us, code 7, VMID ready
     - VBP within 10 mV of its final value when the ramp ends; OUT within 10 mV after 214 us and within 1 mV after 293 us
   * - Bias start-up from a 2 us or a 1000 us ramp, every corner
     - bias current at least 3.88 uA 50 us after the ramp (startup bench, schematic)
   * - Trim code step from 0 to 15, all pins within 20 ns
     - OUT dips by 1265 mV and overshoots by 138 mV, then settles to 10 mV in 255 us and to 1 mV in 354 us
   * - Burst of two 1 kHz periods at 1.5 V peak into IN, code 7
     - OUT clips from 0.026 V to 3.101 V, VMB sags by 432 mV and rises by 196 mV, and OUT recovers to 10 mV in 145 us and to 1 mV in 236 us after the burst
   * - The same burst at 0.3 V peak
     - recovery to 10 mV in 45 us and to 1 mV in 168 us

On a code step the off units' plates, which rest near VSS (C1 and C3) or OUT (C2), share their charge with N1, N2 and N3 when their switches close, so change the code only while the ADC's samples are discarded. During an overload VMB sags because the buffer's 40 uA class-A source is outrun by the divider's current, which adds about 80 us to the recovery.

Noise in the samples
--------------------

The noise row of the specification integrates .noise of OUT from 20 Hz to 20 kHz and divides it by the passband gain (14.9 uVrms on the schematic at tt and 27 C, noise bench). The ADC samples at 64 kS/s, so broadband noise above 32 kHz also folds into the band. ngspice has no periodic noise analysis and its devices are silent in transient, so the folded noise is estimated from .noise. Every frequency of the spectrum is moved onto its alias at 64 kS/s, and what lands between 20 Hz and 20 kHz is kept and referred to the input by the passband gain.

The estimate is read at HOLD, the ADC's 4 pF with its switch closed, because that is where the ADC samples. The density at OUT levels off near 6 nV/rtHz on the schematic (6.2 at 30 MHz and 6.0 at 100 MHz, sampled bench; 5.1 and 2.5 on the extracted core), and only the switch and the 4 pF bring it down, so a fold of OUT grows with its upper limit while a fold of HOLD converges. The noise bench folds HOLD up to 100 MHz and leaves out the ADC switch's own devices. Its folded figure is therefore the filter's noise in the samples without the ADC's kT/C noise, 29.3 uVrms on the schematic at tt and 27 C. The 100 MHz limit misses 1.8 % of the filter's folded power up to 1 GHz. A limit of 10 MHz would miss 16.9 % of it up to 100 MHz, and the former estimate, OUT folded to 10 MHz, falls 14.6 % short in power.

The figures below come from the sampled bench (``signoff sim characterisation/characterisation.toml sampled --corner tt``), on the schematic at tt and 27 C with the searched code 7. They are input-referred.

.. list-table::
   :header-rows: 1

   * - Folded noise in the samples
     - uVrms
   * - HOLD to 100 MHz, every source
     - 32.2
   * - HOLD to 10 MHz, every source
     - 28.4
   * - HOLD to 1 GHz, every source
     - 32.6
   * - HOLD to 100 MHz, the filter without the ADC switch (the noise bench's figure)
     - 29.3
   * - HOLD to 100 MHz, the ADC switch's own devices
     - 13.4
   * - OUT to 10 MHz (the former estimate)
     - 27.1
   * - OUT to 100 MHz
     - 41.5
   * - kT/C of 4 pF at 27 C, sampled, 20 Hz to 20 kHz
     - 17.2

Of the folded power at HOLD up to 100 MHz, 21.9 % lies above 10 MHz, and of the power up to 1 GHz, 2.5 % lies above 100 MHz. The ADC switch's own devices give 13.4 uVrms, less than a full kT/C of 4 pF (32.2 uVrms at HOLD, 25.4 uVrms of it in band, 17.2 uVrms at IN), because the amplifier's output resistance above its loop's bandwidth shares that kT/C with the switch. That kT/C belongs to the ADC, so budget for it at the chip level beside the filter's figure. With the testbench's switch, filter and switch together give 32.2 uVrms.

The sources of the folded power at HOLD up to 100 MHz are listed below, from the same run. Each device's spectrum is folded as the total is, and the parts add up to the total within 0.01 %. The amplifier's output stage, its nulling resistor and the bias give almost all of their share above 1 MHz, where the amplifier's loop has run out of gain. The ladder gives its share in band.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of the folded power (%)
     - Part of the share from above 1 MHz (%)
   * - Amplifier output stage (M5, M6)
     - 11.7
     - 97
   * - Amplifier nulling resistor
     - 14.7
     - 98
   * - Amplifier input pair
     - 13.6
     - 43
   * - Amplifier loads and tail
     - 3.6
     - 50
   * - Ladder R1, R2, R3
     - 1.1, 4.0, 13.4
     - 1
   * - Divider RF and RG
     - 6.8, 3.1
     - 35
   * - Bias
     - 8.5
     - 95
   * - Buffer
     - 2.3
     - 22
   * - Trim bank
     - 0.1
     - 32
   * - ADC switch
     - 17.3
     - 93
   * - Source resistor and VMID feed
     - under 0.1
     - 0

The real-number model samples OUT at a 0.061 us step, which carries noise up to 8 MHz and leaves out the ADC switch, so the model bench holds it against the transistors' OUT folded to 10 MHz (26.96 against 26.94 uVrms at tt, extracted, model bench in the clean-clone run). The Performance table's folded row is the noise bench's figure at HOLD from the same run (28.4 uVrms at tt, extracted). The sampled bench and the shares above were run on the schematic at tt and 27 C. Run again on the extracted core (``make sampled``, tt, 27 C, code 6), the 10 MHz limit misses 12.3 % and the 100 MHz limit 0.15 % of the filter's folded power, OUT folded to 10 MHz falls 10.0 % short, and the filter's figure is 28.4 uVrms. The ADC switch's own devices give 13.7 uVrms there (18.8 % of the power), and the largest of the filter's shares are R3 (14.1 %), the input pair (13.9 %), the nulling resistor (13.1 %), the output stage (9.7 %) and the bias (8.5 %). No other corner was run.

Layout and MIM area
-------------------

The amplifier, divider, ladder and trim bank are drawn by one KLayout script from the kit's PCells (``layout/aaf_core.py``, ``make layout``). They pass the kit's DRC with no error but MIM.gR, and LVS matches. The bias and the buffer are not drawn.

.. figure:: layout.png

   Drawn core: amplifier, divider, ladder and trim bank from left to right (``make plot``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - MIM area (um2)
   * - aaf_opamp
     - 31,283
     - 15,625
   * - aaf_divider
     - 2,074
     - 0
   * - aaf_ladder
     - 461,293
     - 373,428, with its ring of 56 dummy units
   * - aaf_trim
     - 340,460
     - 181,450, with its ring of dummy strips
   * - core
     - 835,110
     - 570,503

The core holds 3.3 times the kit's recommended MIM total per chip (rule MIM.gR, 174,800 um2), because the noise row can't be met with less capacitance. The chip's integrator must allow for 570,503 um2 of MIM in this IP alone.

The real-number model
---------------------

``model/aaf_model.sv`` is a SystemVerilog model with real numbers, run in Verilator. It steps the node equations of the section (R1 to R3 with the source, the capacitance of N1, N2 and N3 to VSS, to OUT and between each other at the code, RF and RG, and a one-pole amplifier of DC gain A0 and gain-bandwidth GBW) by the trapezoidal rule at 0.244 us (0.061 us for records with noise, so that the amplifier's output noise up to 8 MHz can fold), and samples OUT at 64 kS/s. Noise is injected where it arises: 4kT/R across each resistor, the amplifier's and the buffer's input-referred densities (white and 1/f) at their inputs, and the amplifier's output noise between its pole and OUT. A supply term with one zero and one pole is fitted to the transistors' rejection at 1 kHz and 100 kHz. The model bench (bench model of ``signoff/aaf.toml``) takes every parameter from block simulations of the extracted leaves at the corner, then compares the model with the transistors at every code. It also reruns the model at half the step, which moved the corner by at most 0.002 %.

Long records on the model are make targets outside CI (``make records``, which writes ``build/records``). Their figures are model figures, with parameters from the same corners. The figures below were made on the first drawing of the core and were not rerun on the present one:

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - -3 dB frequency at code 0 and code 15 (Hz)
     - 9378 and 6003
     - 7877 and 5025
     - 11323 and 7279
   * - Alias rejection, 32.5 kHz input against the passband (dB)
     - 36.7
     - 36.6
     - 37.3
   * - Alias rejection, 40 kHz input (dB)
     - 42.5
     - 42.4
     - 43.3
   * - Alias rejection, 56 kHz input (dB)
     - 52.5
     - 52.5
     - 53.8
   * - Alias rejection, 100 kHz to 200 kHz input, lowest (dB)
     - 75.1
     - 75.4
     - 71.8

The trim table is the model's at every code and corner (``build/records/model_trim_table.csv``), and it agrees with the transistors' table above within 0.1 %. The alias rejection is the level of a tone at the input, from 32.5 kHz to 200 kHz in 500 Hz steps at the searched code, against its alias in the 64 kS/s samples, both referred to the passband gain (``build/records/model_alias_rejection.csv``). It falls to its lowest just above the Nyquist frequency, 36.6 dB at 32.5 kHz, and flattens near 72 dB to 78 dB above 100 kHz, where the capacitance from IN to the ladder nodes feeds the input past the filter. A 4 s record at tt with every noise source on and a 1 kHz tone at 0.6 V peak at OUT (``build/records/model_spectrum.csv``) holds 26.6 uVrms of noise from 20 Hz to 20 kHz referred to the input, 80.7 dB below the tone, without the ADC's own kT/C noise.

What was not run or not met
---------------------------

- The noise stretch bound (14 uVrms) is missed: 17.2 uVrms at ss_cold and 85 C, 16.4 at tt and 85 C. It would need about 1.5 times the ladder capacitance, which is not planned.
- MIM.gR stands open, as given above.
- The bias and the buffer are not drawn, so their rows and their share of every filter row come from their schematics.
- The transients of the power-up, code change and overload were run at tt only, on the extracted core. The droop of VDDQ on a code change was not measured.
- The model's long records (``make records``) were made on the first drawing and not rerun.
- The folded noise is an estimate from .noise, read at HOLD up to 100 MHz without the ADC switch's own devices. The ADC's own kT/C noise is stated apart and is not included in the folded figure.
- The model's sampled noise is held against the transistors' OUT folded to 10 MHz, the band its step carries, not against the figure at HOLD.
- No mismatch run was made on the model, on the transients or on the supply current.
