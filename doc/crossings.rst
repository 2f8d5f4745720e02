Crossings
=========

The three corners of the specification pair slow transistors with slow passives, low supply and cold, and fast transistors with fast passives, high supply and hot. The crossings below mix those ends, as the supply and temperature ranges and the kit's independent MOS, resistor and capacitor corners allow. Each block's shortest bench was run once at each crossing on the schematic as it stood before the core was drawn, with its estimated wire loads: `make crossings`, which is `signoff run crossings/crossings.toml` (signoff 1.6c, ngspice 45). Its rows repeat the specification's limits. The trim bench chose its code at 27 C and 3.3 V with the crossing's process and passives, then measured at the crossing's supply and temperature.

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

Results
-------

Every figure met its limit, so no block was changed and no crossing was added to the open items.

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

The run ended SIGNOFF PASS. Its configuration is kept under its own file name, because the open-items list is keyed by file name and the filter's own rows must not apply to it.
