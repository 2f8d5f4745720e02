Crossings
=========

The three corners of the specification pair slow transistors with slow passives, low supply and cold, and fast transistors with fast passives, high supply and hot. The crossings below mix those ends, as the supply and temperature ranges and the kit's independent MOS, resistor and capacitor corners allow. Each block's shortest bench runs once at each crossing: `make crossings`, which draws the core and then runs `signoff run crossings/crossings.toml` (signoff 1.6c, ngspice 45). Its rows repeat the specification's limits. The trim bench chooses its code at 27 C and 3.3 V with the crossing's process and passives, then measures at the crossing's supply and temperature. It also takes 16 fixed-seed mismatch samples at ss_hot_low and ff_slow_passives, where the slowest passives meet 85 C, each sample trimmed on its own. The loop bench reports the worst phase margin of three operating points, with OUT at VMID and at VMID plus and minus 0.6 V, and the buffer_loop bench the worst of its load sinking nothing, the buffer sourcing and it sinking the divider's full-scale current (20 uA).

The crossings were first run on the schematic before the core was drawn, with its estimated wire loads and with the loop benches at mid-rail only. They were then run on the redrawn core, with the amplifier, divider, ladder and trim bank extracted from their layouts and the bias and buffer from their schematics, after the trim was re-centred. The figures on the extracted core come from the last of those runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Res, cap
   * - ss_hot_low
     - ss
     - 3.0
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 3.0
     - 85
     - bcs
   * - ff_cold_high
     - ff
     - 3.6
     - -20
     - bcs
   * - ss_fast_passives
     - ss
     - 3.0
     - -20
     - bcs
   * - ff_slow_passives
     - ff
     - 3.6
     - 85
     - wcs
   * - ss_cold_high
     - ss
     - 3.6
     - -20
     - wcs

On the extracted core
---------------------

Every row was met and the run ended SIGNOFF PASS, so no crossing was added to the open items. The search chose codes 1 and 13, which leaves a code spare at each end of the range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - f3db after trim (Hz)
     - 16 mismatch samples (Hz)
     - f3db at code 7 (Hz)
     - Loop phase margin, codes 0 and 15 (deg)
     - Gain-bandwidth at mid-rail and with OUT at the high end (MHz)
     - Buffer phase margin (deg)
     - Bias current after 2 us and 1000 us ramps (uA)
   * - limit
     -
     - 7680 to 8320
     - 7680 to 8320
     - reported
     - 50
     - 1 to 2 (plan)
     - 50
     - 1
   * - ss_hot_low
     - 1
     - 7985
     - 7955 to 7990
     - 6431
     - 76.5, 75.4
     - 0.99, 0.93
     - 79.7
     - 5.24, 5.24
   * - ff_hot_low
     - 13
     - 8002
     -
     - 9535
     - 71.7, 70.4
     - 1.44, 1.36
     - 77.9
     - 6.62, 6.62
   * - ff_cold_high
     - 13
     - 8144
     -
     - 9703
     - 68.1, 66.9
     - 1.55, 1.43
     - 75.9
     - 4.94, 4.94
   * - ss_fast_passives
     - 13
     - 8145
     -
     - 9704
     - 68.0, 66.8
     - 1.52, 1.40
     - 75.6
     - 5.00, 5.00
   * - ff_slow_passives
     - 1
     - 7984
     - 7955 to 7990
     - 6430
     - 76.7, 75.6
     - 1.01, 0.95
     - 79.9
     - 5.19, 5.19
   * - ss_cold_high
     - 1
     - 8127
     - 
     - 6546
     - 72.8, 71.7
     - 1.06, 0.97
     - 75.1
     - 3.89, 3.89

The worst margin of the filter loop is at the high end of the swing at every crossing, and the lowest, 66.8 degrees, lies at ss_fast_passives and code 15. The buffer's worst margin is where it sources the divider's current. The amplifier's gain-bandwidth falls by about 6 % with OUT at 2.1 V to 2.4 V, and with the slow passives at 85 C it lies under the plan's 1 MHz (0.93 MHz at ss_hot_low with OUT high, 0.99 MHz at mid-rail). The plan's figure is no row of the specification, and at 0.93 MHz the amplifier's finite gain-bandwidth moves the corner by about 0.2 %, which the f3db column above already contains. The trimmed response stayed within 0.18 dB of an ideal Butterworth of its own corner up to 40 kHz at every crossing and mismatch sample (shape_db of the trim bench, worst 0.176 dB in sample 14 at ss_hot_low).

At ss_fast_passives and ff_slow_passives, code 15, the loop bench's first operating point converges only through ngspice's transient fallback, which signoff notes. The bench runs that fallback for 20 ms, so that the 100 nF mid-rail feed charges, and stops unless OUT lies within 50 mV of its point of the swing. OUT read 1.500 V and 1.800 V at mid-rail there. The table above comes from the second run on the extracted core. In the first one the fallback was ngspice's default, and at ss_fast_passives it left OUT at 14 mV at mid-rail. That point's margin was not the worst of the three, so every figure of the table came out the same.

Before the core was drawn
-------------------------

This run was made on the schematic, before the core was drawn, with the loop benches at mid-rail only. Every figure met its limit, so no block was changed and no crossing was added to the open items.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - f3db after trim (Hz)
     - f3db at code 7 (Hz)
     - Loop phase margin, codes 0 and 15 (deg)
     - Gain-bandwidth (MHz)
     - Buffer phase margin (deg)
     - Bias current after 2 us and 1000 us ramps (uA)
   * - limit
     -
     - 7680 to 8320
     - reported
     - 50
     - 1 to 2 (plan)
     - 50
     - 1
   * - ss_hot_low
     - 1
     - 7934
     - 6416
     - 81.1, 80.1
     - 1.01
     - 84.9
     - 5.24, 5.24
   * - ff_hot_low
     - 13
     - 8002
     - 9527
     - 76.1, 74.9
     - 1.47
     - 81.5
     - 6.62, 6.62
   * - ff_cold_high
     - 13
     - 8144
     - 9696
     - 75.4, 74.2
     - 1.59
     - 81.7
     - 4.94, 4.94
   * - ss_fast_passives
     - 13
     - 8146
     - 9699
     - 75.2, 74.1
     - 1.56
     - 81.4
     - 5.00, 5.00
   * - ff_slow_passives
     - 1
     - 7931
     - 6415
     - 81.3, 80.3
     - 1.03
     - 85.2
     - 5.19, 5.19
   * - ss_cold_high
     - 1
     - 8075
     - 6531
     - 80.6, 79.6
     - 1.08
     - 85.0
     - 3.89, 3.89

The lowest margins sit where the transistors are fast and the passives fast or cold (74.1 degrees in the filter loop at ss_fast_passives and code 15), because the gain-bandwidth tracks the bias current and the bias resistor, not the ladder. The lowest gain-bandwidth, 1.01 MHz at ss_hot_low, still keeps the corner shift under 0.2 %. The bias current settles to the same value after both ramps at every crossing. The DC gain of the amplifier in the filter lies between 100.0 and 104.2 dB.

The run ended SIGNOFF PASS.

The configuration is kept under its own file name, because the open-items list is keyed by file name and the filter's own rows must not apply to it.
