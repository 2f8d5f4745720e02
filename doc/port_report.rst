Port report
===========

The design
----------

Kulla-taper is a third-order Butterworth low-pass filter with its -3 dB corner at 8 kHz, so wc = 2 pi 8 kHz, a0 = wc^3, a1 = 2 wc^2 and a2 = 2 wc. It is one class-4 (Sallen-Key) third-order section around a PMOS-input two-stage Miller amplifier, designed with the step-by-step procedure of Table 6 in "Low-Noise Active-RC Allpole Filters Using Optimized Biquads" (D. Jurisic, G. S. Moschytz, N. Mijat, Automatika), Section 4. The ladder is tapered by capacitance with rho = 2 (rho2 = 2, rho3 = 4). The design frequency w0 = 0.7342 wc is the one at which r2 = r3, which is the procedure's choice for the lowest sensitivity, and it gives r2 = r3 = 1.779 and beta = 1.4831. C1 and C3 return to VSS, and C2 runs from OUT to N2.

.. list-table:: Design values
   :header-rows: 1

   * - Part
     - Value
     - Drawn as
   * - R1
     - 86.75 kOhm on chip, 87.75 kOhm with the 1 kOhm source
     - 10 rppd units of 8.592 kOhm, 1 % under the design value, which re-centres the trim on the drawn core
   * - R2, R3
     - 156.1 kOhm each
     - 18 units each
   * - C1, C2, C3
     - 308.8, 154.4 and 77.2 pF at the nominal code, 540.4 pF in all
     - 96, 48 and 24 MIM units of 2.507 pF, and 4, 2 and 1 units a code step from the trim bank
   * - RG, RF
     - 20.0 kOhm and 9.66 kOhm
     - 29 and 14 units of 690 Ohm, so beta = 1.4828

Moving from the discrete design
-------------------------------

Supply and swing
~~~~~~~~~~~~~~~~

The reference's examples are discrete circuits on split supplies with a TL081 FET amplifier (17 nV/rtHz), and its dynamic range (Section 2) is taken against a 10 Vpp output. The IP runs from one supply of 3.0 V to 3.6 V, and OUT swings VMID plus or minus 0.6 V, which is the full scale of the ADC. That swing is 18.4 dB below the reference's, so the noise must be 18.4 dB lower for the same dynamic range.

The reference's ground is split in two. C1 and C3 return to VSS, which is an AC ground and keeps VDD ripple off the ladder. RG returns to VMB, the buffered VMID, which sets the DC level of OUT. The buffer is therefore in the signal path with a gain of beta - 1 to OUT, and you must count its noise, which the reference's ideal ground does not have.

Impedance level, area and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference holds the total capacitance fixed (300 pF in its third-order examples) and lets the resistors follow from R1 = 1/(w0 C1). On a board that capacitance costs little. On chip the MIM capacitor gives 1.5 fF/um2, so the ladder's 540.4 pF takes 360,000 um2 by itself (373,428 um2 drawn with its dummy ring), and the trim bank adds 181,450 um2 with its dummy strips.

At a fixed corner and response the resistors scale as 1/C, and the ladder's noise power as kT/C. The 400 kOhm of the ladder has a thermal noise of 81 nV/rtHz (4kTR at 27 C), and its share of the input-referred noise from 20 Hz to 20 kHz is 13.5 uVrms at tt. Half the capacitance would raise that share to about 19 uVrms, nearly the whole 20 uVrms of the specification. This is why the core holds 3.3 times the kit's recommended MIM total per chip (rule MIM.gR), and why the stretch bound of 14 uVrms would need about 1.5 times the capacitance.

Trim against tolerances
~~~~~~~~~~~~~~~~~~~~~~~

The reference optimises the sensitivity to random tolerances of discrete parts, with 1 % on every part in its sensitivity analysis (Section 3.1). On chip, like units match closely, so C1 : C2 : C3 = 4 : 2 : 1 and R2 = R3 hold well, but all absolute values move together. The kit's RC product spans 0.81 to 1.21 of nominal over its corners, which would put the corner anywhere from 6.6 kHz to 9.9 kHz. The 4-bit trim scales C1 to C3 together over 0.779 to 1.266 of nominal. That keeps the ratios, and so the shape, and brings the corner back within the 4 % window of the specification. The taper still pays on chip, because it lowers the noise for the same area, as the comparison below shows.

Tapered against untapered ladder
--------------------------------

The untapered design
~~~~~~~~~~~~~~~~~~~~

The untapered ladder has rho2 = rho3 = 1, so C1 = C2 = C3 = 180.1 pF, the same 540.4 pF in all. Table 6 of the reference then runs as follows.

#. For a Butterworth response the cubic of step ii has its real root at wc, and 4 a0 / (4 a1 - a2^2) is wc as well, so w0 must stay below wc.
#. Step v asks for the w0 at which r2 is close to r3. With rho = 1 there is none. The ratio r2/r3 never falls below 1.57, and it reaches that at w0 = 0.115 wc, where R1 would be near 1 MOhm. The reference's own equal-capacitor example (Table 8, no. 2) sets beta = 2 instead, and so does this design. Beta is 2 where alpha2 - 1 = (1 + rho2)/r2, which is at w0 = 0.6389 wc.
#. There alpha0 = 3.834, alpha1 = 4.900 and alpha2 = 3.130, so a = 1.065, b = 1.130 and c = -2, and the quadratic of step iv gives r2 = 0.9388.
#. Step v gives r3 = rho2 rho3 / (r2 alpha0) = 0.2778, and step vi gives beta = 2.000.
#. Steps vii and viii give R1 = 1/(w0 C1) = 172.9 kOhm (171.9 kOhm on chip), R2 = 162.3 kOhm and R3 = 48.0 kOhm, 383.2 kOhm in all. With RG = 20.0 kOhm, RF = RG (beta - 1) = 20.0 kOhm.

The same steps with the coefficients of the reference's equation (15) give rows 2 and 4 of its Table 8 to within 0.01 (r2 = 1.48, r3 = 0.14 and beta = 2.0, and r2 = 2.59, r3 = 2.44 and beta = 1.41), provided the table's w0 column is read at four times its printed value.

With the real amplifier the exact values put the corner at 7910 Hz, 1.1 % low. The drawn strings of the untapered ladder are therefore 1.12 % below the values above (R1 169.9 kOhm on chip, R2 160.5 kOhm, R3 47.48 kOhm). The tapered ladder keeps the IP's strings as they stood before the trim was re-centred on the drawn core (units 33.5 um long, against 33.17 um now), which land at 7938 Hz.

.. list-table:: Test ladders, rppd units 1 um wide
   :header-rows: 1

   * - Part
     - Tapered
     - Untapered
   * - R1
     - 10 units, 33.5 um long
     - 20 units, 32.8 um long
   * - R2
     - 18 units, 33.5 um long
     - 19 units, 32.6 um long
   * - R3
     - 18 units, 33.5 um long
     - 6 units, 30.53 um long
   * - C1, C2, C3
     - 124, 62 and 31 MIM units of 2.490 pF
     - 72 MIM units of 2.502 pF each
   * - Divider
     - the IP's, RF 14 and RG 29 units of 690 Ohm
     - RF and RG 29 units each of the same unit

Both ladders are fixed schematics without a trim bank or wire loads, so they are compared alike. The tapered one holds the IP's capacitors at code 7 in a unit sized to give exactly 540.4 pF.

The testbench
~~~~~~~~~~~~~

The taper bench places each ladder with the IP's amplifier, bias and buffer schematics and its divider (or the equal divider), fed from the 1 kOhm source with the quiet VMID feed and the ADC switch held closed, as in the other testbenches. One AC run checks the response and one .noise run gives the noise from 20 Hz to 20 kHz. The input-referred noise is the output noise over the passband gain at 100 Hz, and each block's share is the sum of its devices' contributions. The bench exits with an error if a simulation fails, if f3db lies more than 1 % from 8 kHz, if the passband gain lies more than 0.1 dB from 20 log beta, or if the gain at 16 kHz or 24 kHz lies more than 0.5 dB from the ideal Butterworth (-18.13 dB and -28.63 dB). Away from the typical devices it scales every capacitor of a ladder once by f3db / 8 kHz to recentre the corner, as the trim would, and prints the factor.

Run it with ``make port``, which runs ``signoff sim characterisation/characterisation.toml taper --schematic`` at the corners tt and ss_hot_low. Each run takes about 4 s, with the two ladders in two ngspice runs side by side.

Results
~~~~~~~

Every figure below comes from the schematic with .noise (signoff 1.6c, ngspice 45), run by ``make port``. The tt column is at 3.3 V and 27 C. The ss_hot_low column is at ss, 3.0 V and 85 C with res, cap and hbt wcs, the crossing of that name. Noise figures are input-referred in uVrms from 20 Hz to 20 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, tapered
     - tt, untapered
     - ss_hot_low, tapered
     - ss_hot_low, untapered
   * - -3 dB frequency (Hz)
     - 7938
     - 8000
     - 7988
     - 7979
   * - Capacitor factor
     - 1
     - 1
     - 0.813
     - 0.819
   * - Passband gain (dB)
     - 3.421
     - 6.020
     - 3.421
     - 6.021
   * - Gain at 16 kHz against the passband, ideal -18.13 (dB)
     - -18.37
     - -18.34
     - -18.26
     - -18.49
   * - Gain at 24 kHz against the passband, ideal -28.63 (dB)
     - -28.88
     - -28.83
     - -28.76
     - -28.98
   * - Input-referred noise
     - 14.98
     - 17.24
     - 17.35
     - 20.01
   * - Ladder resistors R1 to R3
     - 13.54
     - 12.23
     - 15.61
     - 14.04
   * - R1, R2, R3 on their own
     - 3.46, 6.36, 11.45
     - 4.87, 6.93, 8.82
     - 3.99, 7.34, 13.19
     - 5.61, 7.96, 10.11
   * - Divider
     - 3.70
     - 7.68
     - 4.24
     - 8.76
   * - Amplifier
     - 4.73
     - 7.76
     - 5.68
     - 9.26
   * - Buffer
     - 2.08
     - 5.31
     - 2.50
     - 6.34
   * - Source, bias, VMID feed and ADC switch
     - 0.62
     - 0.43
     - 0.82
     - 0.56
   * - Output noise
     - 22.21
     - 34.49
     - 25.72
     - 40.01

For the same capacitance the taper lowers the input-referred noise by 13 % at both corners. The untapered ladder's own resistors are quieter (12.2 against 13.5 uVrms at tt), but beta = 2 raises the noise gain of every block around the amplifier. The divider's share doubles, the amplifier's rises by 64 % and the buffer's by 2.6 times. At the output the difference is 1.55 times, because the untapered filter has more gain for the same input. Against the full scale of 0.42 Vrms, the output noise at tt leaves 85.6 dB of dynamic range in the audio band for the tapered filter and 81.8 dB for the untapered one. The tapered ladder at ss_hot_low gives 17.35 uVrms, close to the 17.26 uVrms that the IP's schematic gave at ss_cold and 85 C with its trim bank (Design review, finding R1).

Against the reference
~~~~~~~~~~~~~~~~~~~~~

Table 8 of the reference compares the same two kinds of design for a third-order Chebyshev filter (pole Q 1.71) with 300 pF and rho = 3. Its equal-capacitor design (no. 2, beta = 2.0) gives an output noise of 158.0 uV and 79.0 uV over beta, and its capacitively tapered design (no. 4, beta = 1.41) gives 65.9 uV and 46.9 uV, which are ratios of 2.40 and 1.68. The resistors R1 to R3 give 50.47 against 46.31 uV, the amplifier 132.2 against 43.44 uV, and RG with RF 70.18 against 17.51 uV. The dynamic ranges for 10 Vpp are 87.0 dB and 94.6 dB.

Here the ratios are 1.55 at the output and 1.15 at the input, and 1.22, 2.21 and 2.80 for the ladder, the amplifier and the divider at the output. The trend is the same, and the taper wins through the smaller beta, as in the reference. The gain is smaller here for three reasons. The Butterworth poles have a Q of 1.0, and the reference finds noise and sensitivity growing with pole Q (Section 1). The taper is milder (rho = 2 against 3). The band ends at 20 kHz, whereas the reference integrates its noise over the whole band.

Limits of the comparison
~~~~~~~~~~~~~~~~~~~~~~~~

The test ladders have no trim bank and no wire loads. The drawn core adds about 1 pF from each ladder node to VSS, and its corner at code 7 lies 5 % below the schematic's. Away from the typical devices the bench recentres the corner at the corner's own supply and temperature with a continuous capacitor factor, whereas the IP's trim chooses one of 16 codes at 27 C and 3.3 V. No mismatch samples were run.
