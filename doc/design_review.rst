Design review
=============

The plan was reviewed before any circuit was designed by readers who had only the requirements and the plan. They worked concrete cases through it by hand and recomputed its budgets. A second review read the plan and the specification again and added case S1. A third review read the sections Layout and Model of the plan before the core was drawn and added cases L1 to L3, of which L3 belongs to the drawn core and L1 and L2 to the model. A fourth review read the first drawn core, its extraction and the first model once they had landed, and added cases D1 to D8 and M1 to M5. A fifth review read the revised plan and added P1 to P4. Cases D1 to D6, P2 and P3 belong to the second drawing of the core. A sixth review read the redrawn core and added cases E1 to E9, and a seventh read the plan for power-down and the finished tile and added G1 to G5. Cases E1, E2, E9, D7, D8 and P1 belong to the trim bank on its quiet supply. The table below holds these, and the others belong to later work. The table keeps each finding with the run or test that covers it and its result. The results of R1 to S2 are from the schematic before the core was drawn, from `signoff run signoff/aaf.toml` or `signoff sim signoff/aaf.toml BENCH --corner CORNER` unless the row names another run. The results of D1 to D6, P2 and P3 are from the redrawn core, from single-bench runs of `signoff sim signoff/aaf.toml BENCH --corner CORNER` at each corner, `make crossings` and `make capacitance`. The results of R3 and L3 are from the drawn core, in the clean-clone run of `.ci/run` that the README reports, which also gives every row again on the extracted leaves. The results of E1, E2, E9, D7, D8 and P1 name their runs, and the clean-clone run among them is the one that the README reports, on the trim bank on VDDQ.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R1
     - Noise in series with the amplifier input reaches OUT through the noise gain G = beta D0/D, 1.48 at DC and 5.39 at 7.8 kHz, so 1 nV/rtHz counts as 0.36 uV, not 0.14 uV. With RG of 50 kOhm the total was 20.2 uVrms at tt.
     - high
     - Budget through G. RG 20.0 kOhm and RF 9.66 kOhm, amplifier and buffer sized for their shares after G, VMID feed decoupled.
     - noise bench at ss_cold and 85 C with the largest contributions; noise_gain bench; test of the 0.36 uV integral
     - Noise gain 1.48 at DC, peak 5.31 at 7.65 kHz at tt (code 7, corner at 7.83 kHz). Noise 17.26 uVrms at ss_cold and 85 C against 20. Largest shares there: R3 13.1, R2 7.3, R1 4.0, input pair 3.6 and 3.4, RF 3.5, RG 2.4 uVrms. The 0.36 uV test passes.
   * - R2
     - The sg13_hv PMOS flicker fills the amplifier's share with the planned 40/2 pair, and 20/2 NMOS loads add 11 to 21 uV.
     - high
     - Input pair of at least 600 um2 a device in weak inversion, long NMOS loads with gm at most 0.3 of the pair's. The flicker coefficient measured here was 9.7e-10 V2 um2 at 1 Hz, so the pair grew to 3200 um2 a device and each load to two 20/10 devices in series (gm 0.19 of the pair's).
     - the same noise runs at tt and at ss_cold, 85 C
     - Input pair 3.0 and 2.9 uVrms at tt, 3.6 and 3.4 uVrms at ss_cold and 85 C. No NMOS load is among the eight largest shares. The amplifier alone gives 2.07 uVrms at its input from 20 Hz to 20 kHz at tt, against the block target of 1.7 uVrms, but its share after G stays under the 5 uV budget.
   * - R3
     - 273 MIM units make 456,000 um2, over the 174,800 um2 that MIM.gR recommends per chip. Less capacitance gives about 22 uV of ladder noise.
     - high
     - None that keeps the noise limit. The core is sized for noise, and MIM.gR stays open.
     - the layout script's MIM total and the drawn core's DRC run
     - The drawn leaves hold 570,503 um2 of MIM (ladder 373,428 with its 56 dummies, trim bank 181,450 with its ring of dummy strips, amplifier 15,625). The core's DRC run reports MIM.gR on the ladder, the trim bank and the amplifier, because the deck adds up the MIM of every listed cell, and no other error. On the pending list.
   * - R4
     - Broadband noise at OUT above 32 kHz folds into the 64 kS/s samples, so the samples carry more noise than .noise reports.
     - medium
     - Gain-bandwidth kept to 1 to 2 MHz, lower RF and RG, and the noise bench prints a folded estimate beside the .noise figure.
     - folded_uvrms of the noise bench at every corner; test of the folding with white noise and with narrow bands
     - Folded estimate 25.0 to 29.9 uVrms over the three corners and temperatures, against 13.1 to 17.3 uVrms from .noise. The specification sets no limit on it. The folding tests pass.
   * - R5
     - The bench switch's charge injection varies with the signal, so THD read from the held samples counts the switch.
     - medium
     - THD is read from v(OUT) at the end of each track phase, with the switch still loading OUT, and the held samples' THD is printed beside it. The bench switch is small (1/0.45 and 3/0.45). A DC run of it at ss_cold gave at most 3.7 kOhm from 0.9 V to 2.1 V, so Ron times 4 pF is 15 ns.
     - thd bench, both figures; test that drives the bench switch from an ideal filter
     - Worst THD -77.4 dBc at ss_cold and code 15, held samples -75.8 dBc there. The bench switch alone gives -79.0 dBc on the held samples at tt.
   * - R6
     - An exhaustive trim search at 28 places makes about 450 AC runs, and 48 THD transients take 16 to 48 CPU minutes.
     - medium
     - Bisection inside one ngspice session with alterparam. THD step and tolerance set once against an ideal sine, with a floor of -100 dBc or lower. The THD bench tracks without clock edges while the filter settles and clocks from 0.875 ms, eight periods before its record.
     - ac_runs of the trim, noise and psrr benches; the THD floor test; the CI time
     - Four AC runs a search at every corner and sample. Step floor -150 dBc at the largest step of 0.4 us. A THD run took 155 s before the clock change (tt, code 15) and at most 91 s in the CI run. The CI run on a clean clone of the redrawn core took 26 min 6 s on 8 cores with 140 CPU minutes of user time. The run before the redraw took 27 min 28 s (160 CPU minutes), and 86 min 34 s with .ci/run pinned to 2 cores by taskset. The present one was not run on 2 cores.
   * - R7
     - Holding beta's error under 0.3 % at 8 kHz needs 3.95 MHz, not the 2 MHz of the plan.
     - low
     - The error is in quadrature, so the plan asks for 1 to 2 MHz with a corner shift under 0.2 %.
     - gbw_hz of the loop bench at every corner; untrimmed_hz against the model's ideal-amplifier figure
     - Gain-bandwidth 1.26 MHz at tt, 1.08 MHz at ss_cold and 1.48 MHz at ff_hot on the schematic. On the extracted leaves, the model at code 7 with its fitted amplifier reads -0.029 % (tt), -0.037 % (ss_cold) and -0.023 % (ff_hot) against the same model with an ideal amplifier (`make records`), and the transistors' untrimmed corners lie within 0.04 % of the fitted model.
   * - S1
     - The TRIM pins drive switch gates at VDD levels, so a high pin carries VDD ripple into N1 and N3 through gate capacitance, which a psrr bench with quiet trim sources at code 7 cannot see.
     - medium
     - The psrr bench now searches the code for the corner's process, and its trim driver puts each high pin on the rippled VDD. The switches are 1/0.45 NMOS and 2/0.45 PMOS a C3 unit, so the path is small.
     - psrr bench at every corner; a single AC run at ff_hot, code 14, with the high pins rippled and quiet
     - First bank, schematic: rejection at 1 kHz 67.3 to 69.0 dB over the corners, and at ff_hot and code 14 the rippled pins gave 76.4 dB and quiet pins 75.6 dB. That conclusion held for the first bank only. On the redrawn core the pins alone gave 53.7 dB at 8 kHz at ff_hot, and quiet pins raised the figure by 6.5 dB (E1, E2).
   * - L3
     - The core's own configuration lists only the four drawn leaves, so a copy of the loop bench stops on the bias and buffer, which it uses without including them. An ideal VBP or VMB source would break the rule against ideal sources between blocks.
     - low
     - benches/loop.sp includes the bias and buffer schematics itself. signoff drops those includes where a configuration lists the cells and keeps them where it does not, so one deck serves both configurations. The core's configuration includes benches/fixture.sp.
     - core_loop_pm of `signoff run signoff/aaf_core.toml` at codes 0 and 15 at every corner, on the extracted leaves
     - 75.9 and 75.0 degrees at tt, 77.8 and 76.9 at ss_cold, 73.1 and 72.0 at ff_hot, against 50.
   * - L1
     - The model's fixed step can use up the 3 % agreement. Forward Euler diverges above 0.3 us to 0.43 us, backward Euler moves f3db by about 4 % at 0.98 us, and leaving out the capacitance of N2 and N3 to VSS reads 0.5 % to 1.8 % high.
     - medium
     - Trapezoidal rule at 0.244 us (64 steps a sample), the capacitance of every ladder node to VSS, to OUT and to the other nodes measured at each code from the extracted leaves, and the agreement taken as the worst over every code.
     - model bench at every corner: f3db_error_pct over the 16 codes, and the rerun at half the step, which fails the bench above 0.1 %
     - Worst error 0.049 % (tt), 0.035 % (ss_cold) and 0.056 % (ff_hot) against 3 %. Half the step moved the corner by at most 0.002 %.
   * - L2
     - The model's noise and supply terms could not be checked, and one white density can't give both the band noise and the folded noise. Rejection falls by 5 dB to 8 dB from 1 kHz to 100 kHz.
     - medium
     - Noise injected where it arises, each source drawn with variance S/(2h): 4kT/R across each resistor, the amplifier's and the buffer's input densities (white and 1/f) from their block .noise, and the amplifier's output noise inside its loop. The supply term has one zero and one pole, fitted at 1 kHz and 100 kHz.
     - model bench at every corner: noise_error_pct and psrr_error_db, held by the goals of 10 % and 1 dB; known-answer tests of the generators' level, the supply term's gain and sign, and the readings
     - Sampled noise against the folded estimate 1.3 % (tt), 1.8 % (ss_cold) and 0.8 % (ff_hot); without the amplifier's output noise the first model read 20 % low. Rejection error at most 0.014 dB.
   * - S2
     - The plan's 0.5 ms of settling before the THD record is too short at ss_cold and code 15, where the corner falls to 5.2 kHz and the start of the tone still showed at -69 dBc.
     - medium
     - The thd bench settles for 1 ms. Precharging the ladder did not help, because the start of the tone dominates.
     - thd bench at ss_cold, code 15, read after 0.5, 1.0 and 1.5 ms
     - -69.35 dBc after 0.5 ms, -77.42 after 1.0 ms and -77.44 after 1.5 ms.
   * - D1
     - The first drawing's wiring spent the trim's headroom. Code 7 read 7428 Hz at tt (-7.1 %), the search chose code 0 at ss_cold, and ss at 85 C read 7742 Hz against 7680 Hz. N3's stripe ran over N1's and N2's plates (N1 to N3 0.53 pF, N1 to N2 1.16 pF), and N2 saw 4.1 pF to VSS at code 0 and 1.0 pF at code 15 from the switched C2 bottom plates.
     - high
     - Each ladder column holds one node, every stripe runs over its own units only, the C2 trim units are turned round (P2), and the trim is re-centred by the rppd unit's length (P3). The f3db row is also held at -20 C and 85 C (f3db_temperature).
     - f3db, f3db_mismatch and f3db_temperature at every corner; the crossings on the extraction with 16 mismatch samples at ss_hot_low and ff_slow_passives; `make capacitance` before and after
     - Code 7 now reads 7839 Hz at tt (-2.0 %), and the search chooses code 6 at tt, 1 at ss_cold and 13 at ff_hot. The trimmed corner lies between 7985 Hz (ss_cold at 85 C) and 8163 Hz (tt at -20 C) at both ends of the temperature range, and the crossings chose codes 1 and 13, with 7955 Hz to 7990 Hz over the mismatch samples at ss_hot_low and ff_slow_passives. N1 to N3 fell from 532 fF to 65 fF and N2 to VSS at code 0 from 4067 fF to 253 fF (layout notes of the README).
   * - D2
     - Against an ideal third-order Butterworth of its own corner, the first drawing's response departed by 0.46 dB to 0.76 dB between 12 kHz and 40 kHz, against 0.04 dB on the schematic.
     - medium
     - The wiring of D1, which was the cause.
     - shape_db of the trim bench at every corner, sample and temperature, held by a goal of 0.2 dB through the stretch row response_shape; known-answer tests of the measurement
     - shape_db 0.052 dB at tt, 0.111 dB at ss_cold and 0.116 dB at ff_hot, at most 0.166 dB over the mismatch samples and 0.176 dB over the crossings, against 0.625 dB at tt on the first drawing. The tests pass.
   * - D3
     - The 15 by 7 trim array had no dummies, so bit 0's C2 units all lay on its edge and its C1 and C3 units none.
     - medium
     - The trim array is now 5 by 21 with one family a column, and a ring of 56 MIM strips 3 um wide, tied to VSS, gives every unit a neighbour on every side.
     - the edge count of the placement measurement
     - No unit of any group lies on the edge of either array, against 40 of the trim bank's 105 units in the first drawing.
   * - D4
     - LVS merges parallel units into one capacitor per pair of nets, so a unit drawn in the wrong place passes DRC and LVS, and nothing measured placement.
     - medium
     - layout/rules.py traces the net of each unit's plates, groups the units by their nets and measures each group's centroid against its array's centre. The bench placement of the core's configuration holds the worst offset at 0.5 um (row centroid_offset of the project).
     - centroid_offset; the layout fault ladder_unit_column_slip, which trades a C3 unit with the C1 unit beside it; known-answer tests on small drawn arrays
     - 0.000 um on both arrays. With the fault planted the row reads 1.792 um (C3) and fails, while LVS still matches. The tests pass.
   * - D5
     - Nothing blocked metal fill over the arrays, whose TopMetal2 density (15.5 % in the ladder) lies under the kit's 25 % minimum, so the chip's filler would put floating metal over the plates, outside every extraction.
     - medium-low
     - The kit's NoMetFiller layer (160/0) over both arrays with their buses and over the amplifier's input pair, and Activ.nofill and GatPoly.nofill over the arrays. The per-metal no-fill layers were tried first and dropped, because Magic's extraction then lost the coupling around them.
     - the layout notes and the plot; density stays a chip-level check
     - Drawn, DRC clean but MIM.gR, and the extracted wiring capacitance is the same with and without the NoMetFiller shapes.
   * - D6
     - The loop benches ran with OUT at mid-rail only. At ss_cold with OUT at 2.1 V the filter loop's margin falls from 77.8 and 76.9 to 69.4 and 68.4 degrees, and the buffer's from 84.8 to 74.9 degrees while it sources 20 uA.
     - low
     - The loop bench also runs with OUT at VMID - 0.6 V and VMID + 0.6 V through a DC offset at IN, and the buffer_loop bench with the buffer sourcing and sinking the divider's full-scale current. Each prints the worst of its three points as pm_deg.
     - loop_pm, core_loop_pm and buffer_pm at every corner; the crossings
     - On the first drawing at ss_cold, the bench read 69.4 and 68.4 degrees with OUT at 2.1 V (codes 0 and 15) and the buffer 74.9 degrees while it sources 20.2 uA. On the redrawn core the worst point lies with OUT at VMID + 0.6 V at every corner: 72.9 and 71.8 degrees at tt, 72.7 and 71.6 at ss_cold and 71.7 and 70.5 at ff_hot, and the buffer's worst is 74.9 degrees at ss_cold (clean-clone CI run). Over the crossings the lowest margins are 66.8 degrees (filter loop, ss_fast_passives, code 15) and 75.1 degrees (buffer, ss_cold_high). The bench also stops when OUT lies more than 50 mV off its point of the swing.
   * - P2
     - With the switched C2 plate on top, the bottom plate would sit on N2 at every code and leave 1.5 pF to 3.1 pF there that does not scale with the code.
     - high
     - Each C2 trim unit keeps its bottom plate on OUT at every code. Its top plate goes to N2 through the series gate and is shorted to OUT by the shunt gate while the bit is off. The netlist generator and the layout changed together.
     - N2's wiring capacitance at codes 0, 7 and 15 (`make capacitance`); shape_db at every corner
     - N2 to VSS 253, 478 and 523 fF at codes 0, 7 and 15, against 4067, 2559 and 1025 fF in the first drawing.
   * - P3
     - Re-centred so that code 7 reads within 1 % of 8 kHz at tt, the nearest-code search would take code 15 at the bcs end and leave no code spare.
     - medium
     - The ladder's rppd unit is 33.17 um long instead of 33.5 um (8.592 kOhm), with the 24 fixed units kept, which puts code 7 2.0 % below 8 kHz at tt.
     - the trim search at every corner and crossing; f3db and f3db_temperature
     - The search chose codes 1 to 13 at every corner, crossing and mismatch sample, so codes 0 and 15 stay spare. Code 7 reads 7839 Hz at tt.
   * - E1
     - VDD reached N1 to N3 through the TRIM pins on the series NMOS gate channels and through the series PMOS n-wells. On the redrawn core at ff_hot and code 13 the rejection read 64.9 dB at 1 kHz and 48.0 dB at 8 kHz.
     - high
     - The bank runs from its own quiet supply VDDQ inside aaf_trim: RQ (80 rppd units, 2.0 MOhm at tt) from VDD, CQ (52 NMOS gates, about 82 pF) to VSS, pole near 1 kHz, and a PMOS clamp to VDD. Each TRIM pin drives only an input inverter on VDDQ, a second inverter drives the series NMOS gates, and every n-well of the bank is on VDDQ. The series switches shrank to 0.25 um a C3 unit (E9).
     - psrr_band_db at every corner, held by a goal of 55 dB; the split by source on the new bank
     - Worst rejection from 20 Hz to 20 kHz 79.2, 81.3 and 75.3 dB at tt, ss_cold and ff_hot (4.6, 7.3 and 4.3 kHz), and 78.2 dB at 1 kHz at ff_hot (clean-clone CI run, extracted). At ff_hot the bank draws 1.4 nA from VDDQ (operating point with VDDQ held, extracted, the simulator's 1 TOhm shunts included), which drops about 2.5 mV across RQ.
   * - E2
     - The datasheet put the in-band dip on the inverters and the PMOS gates, and S1 concluded that the pins move the figure by under 1 dB. Both were wrong on the redrawn core.
     - medium
     - Both passages rewritten from a split run on the new bank, and S1's result labelled as the first bank's.
     - a copy of the psrr bench's deck with the VDD of the trim bank, of the TRIM pins and of the amplifier, bias and buffer taken apart, each rippled alone at the searched code, on the extracted core of the clean-clone run
     - ff_hot, code 13: all together 78.2 dB at 1 kHz and 77.3 dB at 8 kHz; the bank's VDD alone 78.6 and 76.5 dB (75.0 dB at its worst, 5.5 kHz); amplifier, bias and buffer 100.1 and 79.8 dB; TRIM pins 129.0 and 126.7 dB. tt, code 6: all 81.8 and 80.6 dB, bank 82.3 and 80.2 dB, amplifier, bias and buffer 101.8 and 81.3 dB, pins 167.4 and 147.4 dB. On the schematic at ff_hot (code 14) the bank alone gave 79.7 and 77.9 dB.
   * - E9
     - THD at ss_cold and code 15 fell from -79.8 dBc (first drawing) to -76.0 dBc on the redrawn core, and to -73.57 dBc on its schematic.
     - medium
     - The loss was split on the schematic, one change at a time in a copy of the thd bench's netlist (failure notes, THD at code 15 from the series gates). The junctions of the C2 series gates, their channel resistance and the off shunt gates each moved it by 0.02 dB or less, while the series switches' own gate-to-channel charge set it. The switches are now 0.25 um a C3 unit for both kinds, from 1 um NMOS and 2 um PMOS.
     - the THD row at every code and corner
     - Worst -93.1, -86.9 and -93.3 dBc at tt, ss_cold and ff_hot, the worst at ss_cold and code 15 (clean-clone CI run, extracted); -85.6 dBc there on the schematic.
   * - D7
     - Rejection at 8 kHz was 52.7 dB at tt (code 5) and 51.5 to 53.3 dB at the other corners on the first drawing, and the datasheet put the dip on the noise gain.
     - medium
     - The trim bank's supply and pins are filtered on chip (E1). The psrr bench prints the worst rejection from 20 Hz to 20 kHz and where it falls, held by a goal of the project's own.
     - psrr_band_db at every corner, its stretch row psrr_band and its goal of 55 dB
     - 79.2, 81.3 and 75.3 dB (clean-clone CI run, extracted), against 52.0, 58.2 and 48.0 dB at 8 kHz on the redrawn core before.
   * - D8
     - About 22 uV of the filter's own noise folds into the samples, against 14.6 uV in band, and the estimate stopped at 10 MHz of OUT.
     - medium
     - No remedy (P1). The folded estimate is checked once to 1 GHz where the ADC samples, and the noise bench folds HOLD up to 100 MHz without the ADC switch's own devices, because OUT's density levels off near 6 nV/rtHz and a fold of OUT grows with its limit. The datasheet names the sources and states the switch's kT/C apart.
     - folded_uvrms of the noise bench at every corner; the sampled bench of the characterisation configuration (`make sampled`)
     - Schematic, tt, 27 C (sampled bench): a 10 MHz limit missed 16.9 % of the filter's folded power, 100 MHz misses 1.8 %, and OUT folded to 10 MHz fell 14.6 % short. The ADC switch's own devices give 13.4 uVrms. Largest shares: ADC switch 17.3 %, amplifier nulling resistor 14.7 %, input pair 13.6 %, R3 13.4 %, output stage 11.7 %, bias 8.5 %. Extracted, tt (`make sampled`): 12.3 % and 0.15 % missed at 10 MHz and 100 MHz, ADC switch 13.7 uVrms. Folded at HOLD 28.4, 27.1 and 29.6 uVrms at tt, ss_cold and ff_hot (clean-clone CI run, extracted).
   * - P1
     - A capacitor across RF large enough for the folded noise bends the shape past the 0.2 dB goal and costs up to 1.9 times MIM.gR, and a lower gain-bandwidth alone would need about 0.3 MHz.
     - high
     - None. The gain-bandwidth stays at 1 to 2 MHz, and the datasheet gives the folded figure with its sources (D8).
     - folded_uvrms; the check of D8
     - Gain-bandwidth in the filter 1.24, 1.06 and 1.45 MHz at tt, ss_cold and ff_hot (0.97 MHz at ss_cold with OUT at VMID + 0.6 V), and the shape within 0.115 dB (clean-clone CI run, extracted). The folded figure stands with no limit.

The review also checked the design values, the ladder noise, the trim range, the input headroom, the THD settling time, the supply path through the trim bank, overload recovery and the function row at ff_hot with code 7. The simulations agree on the ladder noise (13.6 uVrms from R1 to R3 at tt against 13.7 planned) and on the trim range (codes 1 and 13 at the extreme corners). The settling time did not hold (S2). The function row at ff_hot gave 37.3 dB against 35 dB, a thin margin as the review expected. Overload recovery is given below.

Mode changes and overload
-------------------------

Two transients were run once on the schematic at tt with `make transients` (benches code_step and overload, ADC switch held closed, input at mid-rail from 1 kOhm). The schematic had the estimated wires between the core's leaves and no wire loads inside them.

.. list-table::
   :header-rows: 1

   * - Event
     - Figure
     - Result
   * - Trim code step from 0 to 15, all pins rising together in 20 ns
     - dip of OUT, overshoot, settling to 10 mV and 1 mV
     - 1269 mV, 142 mV, 256 us, 355 us
   * - Burst of two 1 kHz periods at 1.5 V peak into IN, code 7
     - swing of OUT, sag and rise of VMB, recovery to 10 mV and 1 mV after the burst
     - 0.026 V to 3.100 V, 432 mV and 196 mV, 148 us and 238 us
   * - The same burst at 0.3 V peak, for comparison
     - recovery to 10 mV and 1 mV after the burst
     - 45 us and 169 us

The dip on a code step comes from the off units' plates, which rest near VSS and share their charge with N1, N2 and N3 when the switches close. The filter then settles with its own time constants. During the overload OUT clips at both rails, and VMB sags while the buffer's 40 uA class-A source is outrun by the divider's current. The overload adds about 80 us to the recovery of a signal within the full scale.
