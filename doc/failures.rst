Design failures
===============

Each entry gives what was seen, its cause and the fix. The entries up to the Layout section were met in schematic simulation with ngspice on the kit's models, and those of the Layout section and after on the drawn core and its extraction.

Trim bank
---------

Floating switched plates
   The operating point failed (gmin and source stepping both gave up) at every code with a C1 or C3 group switched off, and the AC run then gave a gain of -38 dB. The free plate of an off unit was tied to nothing but off switches, so its voltage rested on leakage alone. A small NMOS (1/0.45) now ties each off C1 and C3 plate to VSS, driven by the bit's inverter.

Trim pins at -12.8 V in the benches
   The testbench's trim driver gave a high bit as -12.8 V. ngspice pasted the brace expression for the bit into the B-source without parentheses, so the product with v(VDD) bound to the last term only. The bit expression is now bracketed.

THD at code 15 from the series gates
   The redrawn core read -76.0 dBc at ss_cold and code 15, against -79.8 dBc on the first drawing, and its schematic read -73.57 dBc there, against -77.4 dBc before the core was drawn. The loss was split on the schematic with the thd bench at ss_cold and code 15, one change at a time in a copy of the netlist. Taking out the junctions of the C2 series gates gave -73.58 dBc, the junctions of every trim switch -73.59 dBc, an ideal channel for the C2 series gates -73.59 dBc, and no off shunt gates -73.57 dBc. Ideal ladder resistors, divider resistors, MIM units, an ideal amplifier and no ADC switch each moved it by at most 1.1 dB. Only the series switches' own width mattered: each family's series switches replaced by 1 Ohm gave -77.56 dBc (C2), -75.75 dBc (C1) and -76.98 dBc (C3), and all three -91.24 dBc. The cause is the gate-to-channel charge of the series gates, a capacitance on N1 to N3 that changes with the node's voltage, which the C2 units' turn-round had put on N2. Scaling every switch width on the bank's new supply gave -73.62 dBc at the first width (1 um NMOS, 2 um PMOS a C3 unit), -78.89 dBc at half, -81.63 dBc at a third and -85.58 dBc at 0.25 um each, and at 0.125 um each it fell back to -83.28 dBc as the channel resistance began to bend the response. The switches are now 0.25 um a C3 unit for both kinds, with a 0.5 um minimum, and Ron C stays near 0.1 us against the ladder's 20 us.

Benches
-------

THD read too early
   The thd bench read -69.35 dBc at ss_cold and code 15 against the -70 dBc limit, although the amplifier's own distortion was 20 dB lower. The record started 0.5 ms after the tone, and with the corner at 5.2 kHz the start of the tone had not died away. Replacing each group of trim switches by linear resistors changed nothing, which ruled the switches out. The bench now settles for 1 ms and reads -77.4 dBc there.

Operating point
---------------

False operating points of mismatch samples
   Four of 16 mismatch samples of the trim search stopped with "timestep too small" at the operating point, with divider resistors far above their voltage range. Newton had wandered off to a solution held up by junction breakdown. The AC benches now set nodesets at mid-rail on OUT, VMB, N1 to N3 and INN, and VDD less 1.1 V on VBP, and all 16 samples converge.

Buffer at ss_cold
   At ss_cold with the bias at 3.8 uA, Newton settled on a solution with buffer nodes at 80 V to 114 V and -2 A of supply current, held up by the junction breakdown model. The buffer loop bench skips the direct Newton step (noopiter) and sets a nodeset on VMB, so gmin stepping finds the real point.

Loop operating point at code 15
   On the redrawn core the loop bench's first operating point at code 15 (tt and ss_cold, and two crossings) failed Newton and both kinds of stepping. ngspice's transient fallback ran too briefly to charge the 100 nF mid-rail feed, so OUT sat at 13 mV and that point's margin (86.5 degrees at ss_cold) belonged to no real circuit. The row was right only because another point of the swing gave the worst margin. Nodesets on VMID and on the trim bank's bit inverters now let Newton converge at the three corners. Where it still fails (ss_fast_passives and ff_slow_passives at code 15), the fallback runs for 20 ms so that the feed charges, and the bench stops whenever OUT lies more than 50 mV from its place on the swing.

Operating points of the trim bank's codes
   The same inverters made Newton fail at single codes elsewhere: code 9 in the model bench's admittance runs, and code 13 at ss_cold in its filter runs under the planted C2 fault, where even the transient fallback stopped and the fault went uncaught. The model bench's filter deck now carries nodesets on the bit inverters from the code, and its code sweep resets the circuit at each code, so that the nodesets follow it. The same nodesets in the trim search's own benches made Newton fail at code 11 at ff_hot instead, where the transient fallback then left the mid-rail feed uncharged, so those benches go without them. Which code fails moves with every change to the circuit, so each of these benches either checks its operating point against mid-rail (model bench, loop bench) or fails on a transient operating point (trim, noise and psrr benches).

Operating points with the quiet supply
   Once the trim bank ran from VDDQ, Newton, both kinds of stepping and ngspice's transient fallback failed far more often: four of 16 mismatch samples of the psrr bench at ff_hot (codes 11 and 13), the noise bench at tt and -20 C, and the core_loop bench on the extracted core at tt (codes 0 and 15), where NaN spread from the kit's rppd models through the whole circuit. Which points failed moved with every change tried. Nodesets on VDDQ, on the gate drives and on every node of RQ, fewer and longer RQ units, an ideal RQ and long-channel inverters each cleared some points and failed others, one or two of 48 operating points (8 mismatch samples at ff_hot, 6 codes each). Replacing RQ by 20 kOhm, or moving the gate drivers' PMOS to VDD, converged, which points at VDDQ's 2 MOhm feed. A PMOS clamp from VDDQ to VDD and 1 TOhm shunts on every node (a simulator option) cleared the 48 points and all 16 codes at tt and -20 C on the schematic, but the extracted core still failed at tt. The AC and noise benches now hold VDDQ at the supply through a 1 GH inductor, a short at DC and open in band, and every operating point of the extracted core converged with it. The THD bench holds VDDQ with .ic for its operating point instead. The trim search's benches still fail on a transient operating point, and a search step whose gain at 100 Hz lies under -6 dB now stops the run as a false operating point. A 20 ms transient fallback set by ngspice's optran command was tried there and dropped: a deck that set it with no reset after it lost gmin and source stepping, and with the hold no run of the clean-clone CI fell back at all. One step whose AC run had failed outright had passed its cut-off on from the previous code, and the benches now fail on that as well.

Transients on the extracted core with the quiet supply
   The code step and the overload burst of ``make transients`` stopped on a timestep too small on the extracted core with the trim bank on VDDQ, 30 us after the code step and while OUT clipped, and the overload's operating point failed with nodesets alone. Both benches now step at most 0.2 us instead of 0.5 us, and the overload bench holds VMID, IN, N1 to N3 and VDDQ by .ic while Newton solves its operating point, as the thd bench does.

CQ's fingers in the extraction
   CQ was first drawn as 46 gates of five fingers, and the extraction keeps every finger as a transistor of its own, so the trim bank brought 230 transistors into every simulation of the filter. A THD run at tt and code 15 took 97 s, and `make test` came to 151 CPU minutes. CQ is now 52 single-finger gates of 18 by 20 um, which keeps every point of their diffusion within 20 um of a substrate tie (LU.b). The same run takes 66 s, and three clean-clone runs of `.ci/run` took 105, 120 and 125 CPU minutes.

THD run at ss_cold and code 14
   With the bench switch held closed while the filter settles, no clock edge forces short steps during power-up. At a largest step of 0.5 us the run at ss_cold and code 14 stopped at 91 us on a timestep too small at VMID. The largest step is now 0.4 us. All 48 runs finish, and the run that stopped reads -76.61 dBc at 0.4 us, as it does at 0.2 us.

Bias
----

Supply rejection of the plain beta multiplier
   The unit current moved by 3.7 %/V of VDD, because the drain of the wide NMOS followed VDD and its DIBL changed the current. An NMOS cascode on the wide device, biased from a long diode, brought this to 0.45 %/V.

First resistor length
   A 46 um resistor gave 6.76 uA instead of 5 uA, because the current goes roughly as R to the power -1.4 here, not as 1/R. The resistor was lengthened to 55.5 um once the cascode was in.

Start-up keeper current
   A single 0.3/10 keeper carries about 3 uA at full gate drive, and four in series still 0.76 uA. Twelve in series hold the keeper near 0.25 uA.

Filter amplifier
----------------

Input noise of the first cut
   With 600 um2 of gate per input device and single 10/10 NMOS loads, the amplifier gave 2.96 uVrms from 20 Hz to 20 kHz, with the loads' flicker the largest share. The pair was enlarged to 3200 um2 a device and each load became two 20/10 devices in series.

DC gain at ff_hot with three-device load stacks
   With three 8/10 devices in each load, the DC gain fell to 59 dB at ff_hot, because node X sits at the output device's gate voltage (about 0.65 V) and pushed the mirror output into triode. Two 20/10 devices a stack give 86.6 dB.

Phase margin seen through an ideal break
   An inductor break at INN drives the input from an ideal source and hid the large pair's gate capacitance against the 6.5 kOhm divider. It read 85 degrees where the double-injection probe reads 76 degrees. Every loop figure now comes from the double-injection probe.

Loop probe sign
   The first current-injection term had the wrong sign. A loop of known gain, broken at a point with finite impedance on both sides, showed it.

Mid-rail buffer
---------------

Input pair in strong inversion
   A 50/10 PMOS at 5 uA gave 22 nV/rtHz of white noise a device. The pair is now 1000/2 (gm 118 uS).

Buffer flicker noise
   With 10/10 NMOS loads the buffer gave 3.35 uVrms, because the loads' flicker matched the pair's. Three 30/10 devices in series a side bring it to 2.73 uVrms.

Buffer phase margin
   The larger mirror gates cost about 7 degrees. Raising the nulling resistor from 11 to 19 squares gained 10 degrees back.

Flicker coefficient
   A 500 um2 sg13_hv PMOS at 5 uA measured about 9.7e-10 V2 um2 at 1 Hz, against the 3.7e-10 the budget assumed. Both input pairs are therefore several times larger in area than the budget planned.

Layout
------

Thick-oxide spacing in the trim switch row
   The first drawing of the switch row failed TGO.e in four places. The PMOS PCell draws ThickGateOx 0.62 um beyond its active area, so neighbours 2.0 um apart left a 0.76 um gap against the 0.86 um rule. The devices now stand 2.5 um apart.

Large via arrays
   Via stacks 1.6 um and 2 um wide put four columns of cuts on Via2 to Via4, which brings in the wider spacing of V2.b1 to V4.b1 for large arrays (several hundred errors in the trim bank and the ladder). The stacks are now 1.3 um to 1.4 um wide, three columns of cuts, which still holds one TopVia1.

Ground on both plates of the ladder's dummies
   The capacitor array first kept one bus a net, so the dummies' VSS, which sits on both plates, lost its Metal3 bottom-plate bus and left every column's Metal4 ground stripe without a bus. It was found by reading the script, before any check ran. The array now keeps one bus map for each plate.

Substrate ties of the amplifier's mirror
   The kit's LU.b check passes an N+ area that touches the 20 um reach of a tie anywhere, so it passed the amplifier. The project's own measurement, which takes every part of the area, found the upper row of the NMOS mirror 24 um from the tie strip below it. A tie now stands between every two mirror columns and at both ends, and the farthest N+ area lies 11.1 um from a tie. The first such ties overlapped the contacts of the strip below (ContBar errors) and stood just outside the loads' thick oxide (TGO.b). They now start 0.4 um above the strip, joined to it by Metal1, inside one ThickGateOx box over the mirror.

Wide-line spacing measurement
   The project's spacing measurement first reported no neighbour at all beside the ladder's Metal4 stripes. KLayout's separation check shields edges by default, and the wide lines, which are in both inputs of the check, hid each other. Shielding is now off in the measurement, and a test with two wide lines covers the case.

MIM total over the listed cells
   The kit's MIM.gR rule adds up the MIM of every cell that the core's configuration lists, because signoff checks them in one run. The amplifier's four Miller units (15,625 um2) are flagged with the ladder and the trim bank, though alone they are far under the total.

Coupling between the ladder nodes
   The first extraction of the ladder gave 0.71 pF from N2 to N3 and 0.46 pF from N1 to N3, mostly between the neighbouring TopMetal2 stripes that run the whole height of every column. N3 is the amplifier's input and the highest-impedance node. The stripes and buses are now ordered N1, N2, VSS, N3, so the ground stripe stands between N3 and the other nodes, and the coupling into N3 fell from 1.17 pF to 0.73 pF (N2 to N3 0.20 pF, N1 to N3 0.53 pF). The function row at ff_hot read 38.7 dB before and 38.9 dB after, against 35 dB.

Trim headroom spent by the first drawing
   On the first extracted core code 7 read 7428 Hz at tt, 7.1 % under 8 kHz, the search chose code 0 (the end of the range) at ss_cold, and ss at 85 C with slow passives read 7742 Hz against 7680 Hz. Every column of the ladder held all three nodes, so N3's TopMetal2 stripe ran over N1's and N2's top plates (N1 to N3 0.53 pF, N1 to N2 1.16 pF), and the switched C2 trim plate was the bottom plate, whose Metal4 stripes ran under grounded plates (N2 to VSS 4.1 pF at code 0). Neither coupling scales with the code. The ladder now holds one node a column and every stripe runs over its own units only, the C2 trim units keep their bottom plates on OUT, and the trim was re-centred by shortening the ladder's rppd unit from 33.5 um to 33.17 um. Code 7 reads 7839 Hz at tt, and the search chooses codes 1 to 13 at every corner and crossing.

Response shape of the first drawing
   The same couplings bent the response away from a Butterworth of its own corner by 0.63 dB at tt (0.46 dB to 0.76 dB over the corners between 12 kHz and 40 kHz), where the schematic departs by 0.04 dB. The trim bench now prints the largest deviation as shape_db. After the redraw it reads 0.05 dB at tt and at most 0.18 dB over the corners, crossings and mismatch samples.

Trim array without dummies
   The first 15 by 7 trim array had no dummies, so 40 of its 105 units lay on its edge, among them both C2 units of bit 0 and none of its C1 and C3 units. The array is now 5 by 21 inside a ring of 56 MIM strips 3 um wide tied to VSS, and no unit lies on the edge.

Placement that nothing measured
   LVS merges parallel units into one capacitor per pair of nets, so a unit drawn in the wrong place passed DRC and LVS. The rule script now traces each unit's plates and measures every group's centroid against its array's centre, and the core's configuration holds the worst offset at 0.5 um.

Metal fill over the arrays
   Nothing blocked metal fill over the capacitor arrays, whose TopMetal2 density lies under the kit's minimum, so the chip's filler would have placed floating metal over the plates, outside every extraction. The arrays and the input pair now carry the kit's NoMetFiller layer, as the next entry describes.

No-fill layers in the extraction
   With the kit's per-metal no-fill layers (8/23 to 134/23) over the arrays and the input pair, the extracted wiring capacitance of the ladder fell from 3.15 pF to 0.98 pF (N1 to N2 from 286 fF to 0.3 fF) and that of the amplifier from 1.58 pF to 1.04 pF. Magic reads these layers as obstructions that fill the space between the wires, and its extraction finds no coupling across them. Activ.nofill over the input pair also cut every gate in LVS, because Magic puts it on the plane that holds the poly. Metal fill is now blocked with the kit's NoMetFiller layer (160/0), which the kit's fillers honour and which leaves the extraction unchanged. Activ.nofill and GatPoly.nofill are drawn over the arrays only, where they change nothing in the extraction, and the pair's n-well keeps Activ and GatPoly fill out already.

Size of the GatPoly no-fill shapes
   GatPoly.nofill drawn over a whole array failed GFil.i, which allows at most 400 um on a side. It is drawn in tiles 1 um apart.

Real-number model
-----------------

Operating point at code 9
   The model bench's AC run at every code read a passband gain of -76 dB at code 9 and tt. Newton, gmin stepping and source stepping had all failed, and ngspice fell back to a transient operating point, which left the 100 nF mid-rail feed of the testbench at 20 mV. No earlier AC bench had visited code 9. A nodeset on VMID at mid-rail lets Newton converge at every code. The AC benches now fail when ngspice falls back to a transient operating point.

Sampled noise without the amplifier's output noise
   The first model carried the amplifier's noise only at its input, with white and 1/f parts fitted to its block .noise at 1 kHz and 100 kHz. Its sampled noise at tt came to 21.2 uVrms against 26.5 uVrms folded from the transistors' .noise, 20 % low against the 10 % goal. The transistors' output density stays at 22 nV/rtHz at 1 MHz and 9 nV/rtHz at 5 MHz, where the one-pole amplifier passes almost nothing, because the second stage's noise reaches OUT once the loop runs out of gain. The model now adds a white noise between the amplifier's pole and OUT, inside the loop, read from the follower's output noise from 2 MHz to 8 MHz (11.7 nV/rtHz at tt). The error at tt fell to 1.3 %.

Negative coupling across a resistor
   The model first refused a negative capacitance between two nodes. The admittance of the extracted R1, a distributed RC line, reads -8.8 fF from IN to N1 (about a sixth of its own capacitance to the substrate, with the opposite sign). Couplings may now take either sign, and each node's total must stay positive.

Operating point of the passives at code 9
   With the redrawn trim bank, the model bench's admittance runs of the ladder, trim bank and divider failed to find an operating point at code 9 and fell back to a transient one, although every ladder node is held by a source. Newton, gmin stepping and source stepping all failed there and at no other code. The deck now sets nodesets on the four bit inverters' outputs at their code's levels, and the operating point converges at every code.
