# Kulla-taper

Kulla-taper is an anti-alias low-pass filter IP on IHP SG13G2 for the acoustic channel of a wearable digital stethoscope. It is a third-order Butterworth filter with its -3 dB corner at 8 kHz, and it drives the 4 pF sampling switch of a 64 kS/s SAR ADC that sits beside the chip's logic. The whole filter is one impedance-tapered class-4 (Sallen-Key) section around a single PMOS-input two-stage Miller amplifier. The ladder is tapered by capacitance (rho = 2, so C1 : C2 : C3 = 4 : 2 : 1), which gives the lowest ladder noise for its capacitor area and builds every capacitor from one 2.507 pF MIM unit. A 4-bit trim scales all three capacitors by the same fraction and recentres the corner against the kit's RC spread.

The circuits are hand-written ngspice netlists on sg13_hv MOS, rppd resistors and cap_cmim capacitors. The four leaves of the core (amplifier, divider, ladder and trim bank) are drawn by one KLayout script from the kit's PCells, and every row of the specification is simulated on their extracted netlists. The bias and the mid-rail buffer stay schematic.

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

Every figure below comes from `signoff run signoff/aaf.toml` and `signoff run signoff/aaf_core.toml` (signoff 1.6c, ngspice 45, Verilator 5.046), run by `.ci/run` on a clean clone of the redrawn core. The source column says which view made each figure. "Extracted" means that the amplifier, divider, ladder and trim bank were simulated from their extracted layouts (capacitance extraction), with the bias and buffer from their schematics. signoff labels the rows of the filter's configuration "met on the schematic" because two of its six cells are schematic, and the core's own rows "layout". "Model" means the real-number model, with every parameter from block runs of the extracted leaves at the same corner. The corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, res and cap wcs) and ff_hot (3.6 V, 85 C, res and cap bcs). Mismatch figures are 16 fixed-seed samples at tt.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| -3 dB frequency after trim (Hz) | 7680 to 8320 | 8116 (code 6) | 8132 (code 1) | 8018 (code 13) | extracted |
| -3 dB frequency after trim at -20 C and 85 C (Hz) | 7680 to 8320 | 8173, 8028 | 8132, 7989 | 8163, 8018 | extracted |
| -3 dB frequency after trim, 16 mismatch samples (Hz) | 7680 to 8320 | 8086 to 8122 (code 6) | | | extracted |
| -3 dB frequency at code 7 (Hz) | reported | 7849 | 6553 | 9549 | extracted |
| Largest deviation from a Butterworth of its own corner, 10 Hz to 40 kHz (dB) | goal 0.2 | 0.062 | 0.115 | 0.088 | extracted |
| Input-referred noise, 20 Hz to 20 kHz, at -20 / 27 / 85 C (uVrms) | 20 (stretch 14) | 13.7 / 15.0 / 16.4 | 14.4 / 15.7 / 17.2 | 13.0 / 14.2 / 15.6 | extracted, .noise |
| Folded noise in the 64 kS/s samples at HOLD to 100 MHz, without the ADC switch, at 27 C (uVrms) | none | 28.4 | 27.1 | 29.6 | extracted, estimate from .noise |
| THD at 1 kHz and 1.2 Vpp out, worst code (dBc) | -70 | -93.1 | -86.9 (code 15) | -93.3 | extracted |
| THD of the held samples, worst code (dBc) | reported | -79.4 | -77.6 | -87.5 | extracted |
| Rejection from VDD at 1 kHz (dB) | 55 | 81.8 | 85.2 | 78.2 | extracted |
| Rejection from VDD at 1 kHz, 16 mismatch samples (dB) | 55 | 81.72 to 81.86 | | | extracted |
| Rejection from VDD at 100 kHz (dB) | stretch 30 | 79.6 | 78.2 | 80.5 | extracted |
| Worst rejection from VDD, 20 Hz to 20 kHz (dB), and where it falls | goal 55 | 79.2 (4.6 kHz) | 81.3 (7.3 kHz) | 75.3 (4.3 kHz) | extracted |
| Amplifier loop phase margin, worst of OUT at VMID and VMID plus and minus 0.6 V, codes 0 and 15 (deg) | 50 | 73.0, 71.8 | 72.8, 71.7 | 71.8, 70.5 | extracted |
| Amplifier gain-bandwidth in the filter, OUT at VMID and at VMID + 0.6 V (MHz) | 1 to 2 (plan) | 1.24, 1.15 | 1.06, 0.97 | 1.45, 1.37 | extracted |
| Buffer loop phase margin, worst of its load idle, sourcing and sinking 20 uA (deg) | 50 | 77.8 | 74.9 | 78.1 | schematic |
| Bias current 50 us after a 2 us or 1000 us ramp (uA) | 1 | 5.01 | 3.88 | 6.64 | schematic |
| Supply current (uA) | 200 | 131.6 | | | extracted |
| Alias rejection, 40 kHz against 1 kHz in the samples, code 7 (dB) | 35 | 42.5 | 47.3 | 37.3 | extracted |
| Core loop phase margin on the core's own configuration, codes 0 and 15 (deg) | 50 | 73.0, 71.8 | 72.8, 71.7 | 71.8, 70.5 | extracted (layout) |
| Largest centroid offset of a capacitor group from its array's centre (um) | 0.5 (project) | 0.000 | | | layout |
| Model against transistors, worst -3 dB error over the 16 codes (%) | 3 | 0.063 | 0.071 | 0.064 | model and extracted |
| Model's sampled noise, 0.5 s, against the transistors' OUT folded to 10 MHz at the corner's temperature (uVrms) | goal 10 % | 26.96, 26.94 | 24.82, 24.72 | 29.70, 29.71 | model and extracted |
| Model's rejection error at 1 kHz and 100 kHz, larger of the two (dB) | goal 1 dB | 0.007 | 0.014 | 0.007 | model and extracted |

The folded noise is an estimate from .noise read at HOLD, the ADC's 4 pF with its switch closed, up to 100 MHz, with every frequency folded onto its alias at 64 kS/s and the ADC switch's own devices left out. ngspice has no periodic noise analysis and its devices are silent in transient. The figure has no limit in the specification, and you should budget for it at the chip level beside the ADC's own kT/C noise (datasheet, section Noise in the samples). The model is held against the transistors' OUT folded to 10 MHz, the band that its step carries. The trim search took four AC runs at every corner. The placement figure is geometry, so its bench reads the same layout at every corner.

The trim bank runs from its own quiet supply VDDQ, filtered from VDD by RQ and CQ with its pole near 1 kHz, and the TRIM pins drive only input inverters on VDDQ. On the bank before this one the worst rejection fell to 48.0 dB at 8 kHz at ff_hot, through the pins and the switches' n-wells. It now reads 75.3 dB there at its worst (4.3 kHz), and the pins no longer reach the ladder nodes (datasheet, section Curves). The series switches shrank to 0.25 um a C3 unit, which moved THD at ss_cold and code 15 from -76.0 dBc to -86.9 dBc (failure notes, THD at code 15 from the series gates).

The first drawing of the core spent the trim's headroom in its wiring: code 7 read 7428 Hz at tt, the search chose code 0 at ss_cold, and the response left the Butterworth shape by up to 0.76 dB. In the present drawing every stripe runs over its own node's units only, the switched C2 trim plates are the top plates, and the trim array has a ring of dummies (section Layout). The ladder's rppd unit was then shortened from 33.5 um to 33.17 um, which puts code 7 2.0 % under 8 kHz at tt, so the search chooses codes 1 to 13 at every corner and keeps a code spare at each end. At 85 C the trimmed corner falls to 7989 Hz at ss_cold, against 7742 Hz in the first drawing. The noise at ss_cold and 85 C rose from 16.75 uVrms to 17.22 uVrms in the second drawing, which was not traced to its cause by a separate run. The first drawing's response fell early between 12 kHz and 20 kHz, which passed less noise. The amplifier's gain-bandwidth lies under the plan's 1 MHz only with OUT at the high end at ss_cold (0.97 MHz), which moves f3db by about 0.2 %. The crossings of the supply, temperature and process ranges were run on the schematic before the core was drawn and again on the redrawn, extracted core before the trim bank moved to VDDQ, with 16 mismatch samples at ss_hot_low and ff_slow_passives (`make crossings`, results in `doc/crossings.rst`). Every block met its rows there. They were not rerun with the present trim bank.

## Blocks

Each block is one file in `circuits/`. The divider, ladder and trim bank are regular arrays of units, so `circuits/write_units.py` writes them, and a test checks that the committed netlists equal its output.

| Cell | Ports | Contents |
|---|---|---|
| aaf_bias | VDD VSS VBP | beta-multiplier reference with an rppd resistor and a cascode, and a start-up whose injector turns off (a keeper of about 0.25 uA stays on) |
| aaf_opamp | INP INN OUT VBP VDD VSS | PMOS-input two-stage Miller amplifier, 3200 um2 input devices, 23 pF Miller capacitor in four MIM devices |
| aaf_buffer | IN OUT VBP VDD VSS | two-stage unity-gain buffer of VMID |
| aaf_divider | OUT INN VMB VSS | RF 14 and RG 29 units of 690 Ohm |
| aaf_ladder | IN N1 N2 N3 OUT VSS | R1 10, R2 and R3 18 units of 8.592 kOhm, fixed 96, 48 and 24 units of C1, C2, C3 |
| aaf_trim | N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS | binary groups of switched units (the C2 units switched on their top plates, bottom plates on OUT), transmission gates, an input inverter and a gate driver a bit, all on its quiet supply VDDQ (RQ, CQ and a clamp to VDD) |
| aaf_core | IN OUT VMB VBP TRIM0..3 VDD VSS | amplifier, divider, ladder and trim, with estimated wires between them |
| aaf | IN OUT VMID TRIM0..3 VDD VSS | core, bias and buffer |

The amplifier, divider, ladder and trim bank are drawn. Their areas from signoff's LVS check are 31,283 um2, 2,074 um2, 461,293 um2 and 340,460 um2. The bias and the buffer are not drawn.

Every current in the amplifier and the buffer is a copy of the bias unit, which the startup bench measured at 5.01 uA at tt, 3.88 uA at ss_cold and 6.64 uA at ff_hot. The output stages therefore run at 50 uA (amplifier) and 40 uA (buffer) at tt, and about 23 % less at ss_cold. The divider has a VSS port that the plan did not give it, because each rppd has a substrate terminal that must be tied.

## Using the IP

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| IN | input | signal around VMID, from a source of 1 kOhm or less |
| VMID | input | mid-rail reference at VDD/2, quiet and high-impedance (the testbenches feed it through 10 kOhm with 100 nF) |
| OUT | output | VMID plus or minus 0.6 V full scale, to the ADC switch |
| TRIM0..TRIM3 | input | static code at VDD levels, TRIM0 the LSB; code 0 gives the smallest capacitors and the highest corner |

C3 holds (24 + code) units, C2 twice and C1 four times that. Choose the code at 27 C and 3.3 V for the die's process, as the trim bench does by bisection. On the extracted core the nearest code to 8 kHz was 6 at tt, 1 at ss_cold and 13 at ff_hot. A code change is a mode change, and the filter settles from it.

The core uses 273 MIM units (684 pF), and the dummies around the two arrays bring the drawn MIM to 570,503 um2: 373,428 um2 in the ladder, 181,450 um2 in the trim bank and 15,625 um2 in the amplifier. That is 3.3 times the kit's recommended MIM total per chip (rule MIM.gR, 174,800 um2), because the noise row cannot be met with less capacitance. The integrator of the chip must allow for it.

## Layout

`layout/aaf_core.py` draws the four leaves from the kit's PCells into `build/gds/` and places them side by side in `aaf_core.gds` for the plot below. The amplifier's input pair is eight 200/2 units a side in common centroid, in one n-well on TAIL, and the divider interleaves RF and RG in one row.

The ladder's 168 fixed units stand in a 12 by 14 array with one node a column, in the mirrored order C1 C2 C1 C1 C2 C1 C3 C3 C1 C2 C1 C1 C2 C1, which puts every node's centroid on the array's centre. A ring of 56 dummy units tied to VSS surrounds the array. The dummies of its top and bottom rows are bridged along the ring to the two dummy columns, which carry the only VSS stripes.

The trim bank's 105 units stand in 5 rows of 21 columns with one family a column (12 C1, 6 C2 and 3 C3 columns, mirrored, the C3 columns in the middle). Each bit's C1, C2 and C3 groups are point-symmetric about bit 0's C3 unit at the centre, dealt by radius in proportion to their sizes. A ring of 3 um MIM strips tied to VSS gives every unit the same neighbours. The C2 trim units keep their bottom plates on OUT at every code, and in the switch row N3's rail runs between two VSS rails.

The bank's quiet supply lies under the switch row. RQ is one row of 80 rppd units (0.5 by 48 um) in the lower left corner, with VDD entering at its first unit only, and CQ is 52 single-finger NMOS gates (18 by 20 um) in rows beside it, each row on its own substrate tie strip. VDDQ's clamp PMOS sits under RQ's supply end in an n-well of its own on VDDQ. Each bit's input inverter and gate driver stand together in the switch row, every n-well of the row is tapped to VDDQ, and each TRIM pin runs on Metal2 from its input inverter straight down to the lower edge. The rails run, from the array down, plate, OUT, N2, N1, shield (VSS), N3, VSS, VDDQ, trimq and trimb, so VSS stands between the ladder nodes and the bank's own supply and gate drives. RQ takes 111.5 by 49.2 um and CQ 778.1 by 41.6 um, and the leaf is 912.4 by 373.2 um (`make layout`).

Every unit drops a via onto a stripe of its own net, and a stripe rises from its bus under the array only to the highest unit of that net in its column. Each bus is only as long as its stripes and its riser need, so the N3 bus of the ladder runs from the end of R3 to the middle columns and stays clear of R1 and IN. Metal fill is blocked over both arrays with their buses and over the amplifier's input pair by the kit's NoMetFiller layer (160/0), which the kit's fillers honour, and Activ and GatPoly fill over the arrays by Activ.nofill and GatPoly.nofill. The per-metal no-fill layers (8/23 to 134/23) are not drawn, because Magic reads them as obstructions and its extraction then loses most of the coupling between the wires that they surround.

The table gives the wiring capacitance of the ladder nodes from the extracted ladder and trim bank, with each switched plate on the node or the rail that its switches give it at the code. `make capacitance` extracts the two leaves and prints it (`layout/node_capacitance.py`). The units' own MIM capacitance and the switches' junctions are device capacitance and are not in it, nor are the estimated wires between the leaves. "First" is the first drawing, in which every column held all three nodes and the C2 trim units switched their bottom plates, and "now" is the present one, with the trim bank on VDDQ. No wire of IN, VDD or a TRIM pin couples to N1, N2 or N3 in either drawing. VDDQ couples 1 to 3 fF into each node and the gate drives trimq and trimb 7 to 20 fF, and both are quiet in band.

| Wiring capacitance (fF) | code 0, first | code 0, now | code 7, first | code 7, now | code 15, first | code 15, now |
|---|---|---|---|---|---|---|
| N1 to N2 | 1181 | 300 | 1452 | 345 | 1736 | 527 |
| N1 to N3 | 532 | 64 | 594 | 73 | 1062 | 94 |
| N2 to N3 | 215 | 1 | 377 | 7 | 621 | 24 |
| N1 to OUT | 49 | 31 | 68 | 140 | 99 | 51 |
| N2 to OUT | 204 | 193 | 593 | 443 | 278 | 298 |
| N3 to OUT | 19 | 2 | 27 | 5 | 34 | 7 |
| N1 to VSS | 1058 | 803 | 1963 | 1503 | 1470 | 1421 |
| N2 to VSS | 4067 | 250 | 2559 | 474 | 1025 | 511 |
| N3 to VSS | 1061 | 257 | 1435 | 457 | 1193 | 426 |

Most of what is left between N1 and N2 and between N1 and N3 is the sideways coupling between top plates in neighbouring columns. N2's capacitance to VSS now grows with the code, as the switched C2 plates' own wiring does, instead of falling from 4.1 pF to 1.0 pF.

![Drawn core: amplifier, divider, ladder and trim bank from left to right](doc/layout.png)

The plot is generated by `layout/plot.py` (`make plot`) from the GDS that `make layout` builds.

LVS merges parallel units into one capacitor per pair of nets, so it can't see a unit drawn in the wrong place. `layout/rules.py` therefore also measures the placement of every MIM array. It traces the net of each unit's top plate (TopMetal1 and up) and bottom plate (Metal5 and down to Metal1) and groups the units by their pair of nets. A unit whose plates share one net, or whose plate is left open, is a dummy. A group is named by the port labels on its nets, and an unlabelled net by an index (net1, net2 and so on). For each group the script prints the distance of its centroid from the centre of the array, which is the centre of the bounding box of every MIM shape in the cell, dummies included. It also counts the group's units on the array's edge, which have no other MIM shape within 5 um on some side. The worst distance over every group of every cell is printed as `centroid_offset_um`.

The bench placement of `signoff/aaf_core.toml` runs this measurement on the ladder and the trim bank, and fails unless the groups have the unit counts of the extracted netlist. The row centroid_offset holds the figure at 0.5 um or less. A swap of two neighbouring ladder units of different groups moves the smaller group's centroid by 0.9 um (C2) or 1.8 um (C3). On the drawing above every group's centroid lies on its array's centre (0.000 um). No unit of either array is on the edge, because the ladder's 56 dummy units and the trim bank's 56 dummy strips form it. In the first drawing, which had no dummies in the trim bank, 40 of its 105 units lay on the edge, among them both C2 units of bit 0.

Every leaf passes the kit's DRC with no error but MIM.gR, and LVS matches. `layout/rules.py` measures two of the kit's rules on the drawn leaves itself, as a check for these notes and not as a replacement for the DRC. On the present drawing the farthest N+ area outside an n-well lies 19.0 um from a substrate tie (a CQ gate's diffusion in the trim bank) against 20 um (LU.b), and the smallest space beside a wide line is 0.97 um on Metal5 against 0.6 um.

## Model

`model/aaf_model.sv` is a real-number model of the section in SystemVerilog, run in Verilator. It steps the node equations (R1 to R3 with the source, the capacitances of N1, N2 and N3 to VSS, to OUT and to each other at the code, RF and RG, and a one-pole amplifier) by the trapezoidal rule at 0.244 us, 64 steps a sample, and samples OUT at 64 kS/s. Every resistor's 4kT/R, the amplifier's and the buffer's input noise (white and 1/f), and the amplifier's output noise inside its loop are drawn from seeded generators. A supply term is fitted to the transistors' rejection at 1 kHz and 100 kHz. `model/aaf_model.py` builds and runs it and reads its records.

The model bench (`benches/model_bench.py`, bench model of `signoff/aaf.toml`) takes every parameter from block runs of the extracted leaves at the corner, runs the transistors' AC at every code, and prints the worst -3 dB error for the row model_f3db. It fails when half the step moves the corner by more than 0.1 %. It also prints the error of the model's sampled noise against the transistors' .noise of OUT folded to 10 MHz, the band that the model's step carries, and of its supply rejection, held by the goals of 10 % and 1 dB.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and the named check must fail on it.

| Fault | Configuration | Caught by |
|---|---|---|
| the ladder instance returns C2's fixed part to VSS instead of OUT | aaf | model_f3db, because the model is built from the leaves |
| the bias's start-up injector is left on a net of its own | aaf | startup |
| the far end of R3 lands on the N2 bus in the layout script | aaf_core | LVS |
| one C3 unit of the ladder trades places with the C1 unit beside it in the layout script | aaf_core | centroid_offset (1.792 um) |

## Building and testing

You need ngspice 45, Verilator 5, KLayout with its Python module (`$PYTHON_EXE` on the design machines), Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | draws the core, then runs the whole filter from power-up at the typical corner and prints its figures |
| `make layout` | draws the four leaves into `build/gds/` and prints the rule measurements |
| `make test` | runs the measurement tests, draws the core, then `signoff run` on each configuration in `signoff/`, then prints the open items |
| `make capacitance` | extracts the ladder and the trim bank and prints the wiring capacitance of N1, N2 and N3 at codes 0, 7 and 15, outside CI |
| `make netlists` | rewrites the divider, ladder and trim netlists from their generator |
| `make crossings` | runs the block benches at the crossings of the ranges, outside CI |
| `make transients` | runs the power-up, the trim code step and the overload burst at the typical corner on the extracted core, outside CI |
| `make sampled` | reads the folded noise where the ADC samples, to 1 GHz and by source, on the extracted core at the typical corner, outside CI |
| `make records` | runs the model bench at every corner, then the long records on the real-number model into `build/records`, outside CI |
| `make port` | compares the tapered ladder with an untapered one on schematic .noise, outside CI |
| `make figures` | redraws the datasheet's plots from the last `signoff run signoff/aaf.toml` |
| `make plot` | redraws `doc/layout.png` |

`.ci/run` installs what the checks use and calls `make test`. Its last run on a clean clone, with `../shared` beside it and an empty HOME, took 22 min 35 s on 8 cores, with 125 CPU minutes of user time (GNU time on `.ci/run`). The filter's rows took 967 s and its two planted faults 328 s, with the core's configuration running beside them (rows 72 s, faults 17 s). Summed over their run folders, the 48 THD transients took 58.5 minutes (91 s the longest), the 25 trim runs 14.3, the three model benches 13.2 (306 s the longest), the three function runs 9.2, the 19 rejection runs 5.9 and the nine noise runs 4.5. The filter's configuration ended SIGNOFF PASS and the core's SIGNOFF OPEN, on the MIM.gR rule that `signoff/pending` lists, so the drawn core is not signed off. Two earlier clean-clone runs of the same circuit and benches, one with a transient fallback in the trim search that no run used and one before the extracted-names test built its own netlist, gave the same figures in 18 min 53 s (105 CPU minutes) and 20 min 45 s (120 CPU minutes), so the time varies by about 20 % from run to run on this machine. The figures in this README and the datasheet are those of all three runs. The present tree, which since adds only tests and comments, ran green again on a clean clone in 20 min 21 s and 118 CPU minutes.

The THD bench now starts from the operating point, with VMID, IN, N1 to N3 and VDDQ held by .ic while Newton solves it, records from 0.625 ms instead of 1 ms, starts the ADC clock two periods before the record instead of eight, and steps at most 1 us instead of 0.4 us. On the schematic these cut the nine runs at codes 0, 7 and 15 of the three corners from 352 s to 244 s of CPU (30 s, 23 s, 29 s and 35 s in that order, single-bench runs), and every figure stayed within 0.19 dB (worst -85.63 dBc at ss_cold and code 15 against -85.58 dBc). `tests/test_floor.py` still holds with its bars unchanged: the bench's floor around an ideal filter reads -144.0 dBc (-150.2 dBc before) and the held samples -79.1 dBc (-79.0 dBc). On the extracted core the saving was first eaten by the trim bank's new CQ, whose five-finger gates the extraction kept as 230 transistors. With single-finger gates (52 transistors) a THD run at tt and code 15 fell from 97 s to 66 s (single-bench runs, extracted), and the 48 transients from 63 CPU minutes in the run before this bank to 49.6 to 59.8 minutes in the three runs above. The run before this bank took 26 min 6 s and 140 CPU minutes. These were not run on two cores.

Whatever is not met or not built yet stands in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`, and the port report from the discrete design of the reference is `doc/port_report.rst`. The design review's findings and their results are kept in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, and the design failures met on the way in `doc/failures.rst`.
