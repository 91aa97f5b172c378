Design notes
============

Each note is a design failure met while building dtf5, with its cause and the fix taken.
Figures are from schematic simulations at tt unless a corner is named.

Lines and terminations
----------------------

Termination range too narrow
   The first dtf_term had 56 ohm at code 0 and 3 % steps. At slow_cold and fast_hot the best
   code sat at the end of the range, because the cap_cmim corner moves the line impedance
   against the rppd corner (the line falls to about 49 ohm when rppd rises at slow_cold and
   rises to about 55 ohm when rppd falls at fast_hot). The fixed leg was raised to 59.6 ohm
   and the step to 0.8 mS, about 4 % of 20 mS, so code 4 gives 50 ohm at tt.

Off termination legs loaded the end node
   Switches of 4 um (nMOS) and 12 um (pMOS) added 30 to 50 fF at node 4, changing with the
   code, because an off leg shows its switch's capacitance through its resistor. The switch
   widths were halved.

Drain line sized for the wrong tap load
   The drain-line capacitors were first sized for a tap output of 0.13 pF per half. The
   simulated tap presents 0.065 to 0.075 pF, so the drain line ran light: adjacent spacing
   came out at 45.4 to 48.7 ps at tt and the drain line's far-end reflection at 0.10. The node
   capacitors were resized for 0.07 pF.

Spacing off centre over the corners
   With sections at 0.94 of the nominal delay, the least spacing at fast_hot was 45.03 ps
   against the 45 ps limit while the greatest at slow_cold was 52.9 ps. The sections were
   scaled to 0.96 (1.2 nH against 0.478 pF), which gives 46.2 ps at fast_hot and 53.9 ps at
   slow_cold.

Uneven tap spacing
   With equal sections the spacings at tt were 51.61, 51.16, 48.76 and 48.36 ps, and taps 1
   and 2 were the widest pair at every corner. A linear ladder in numpy with ideal taps gave
   the same pattern (51.94, 51.26, 49.07, 48.85 ps), so the cause lies in the lines. The bare
   resistive far ends face a pi end whose image impedance rises from 50.4 ohm at 1 GHz to
   63 ohm at 8 GHz. Their echo reaches the output eight sections after the input for every
   tap, on top of tap 5 and 50 ps after tap 4, and pulled those taps early by 2.2 and 1.0 ps.
   Without any ends the ladder still gave 51.74, 50.89, 50.41 and 50.10 ps, because the
   constant-k dispersion moves a fresh pulse's peak by the spectrum-weighted group delay over
   the first sections and by less later. Each far end became a shunt-derived half-section
   (m about 0.8, 0.477 nH bridged by 112 fF) ahead of the termination, and sections 1 and 2
   were shortened at the same 50 ohm. On the schematic tap 1 the spacings at tt came to
   50.00, 50.09, 50.06 and 50.04 ps. Attempts that were dropped, with the reflect figure at
   tt, slow_cold and fast_hot:

   1. The half-section alone left 1.7 ps of spread in the ladder, from the dispersion.
   2. A free far end (0.511 nH, 325 fF bridge) with section 1 at 0.979 gave 50.42, 50.59,
      50.63 and 50.17 ps, but reflect rose to 0.067, 0.100 and 0.058.
   3. A half-section with m of 0.82 and a lengthened section 3 made the reflect bench read
      the Bloch impedance 0.2 ohm high, because node 2 was no longer a plain cell.
   4. End inductors of 0.30 nH and 0.62 nH traded the corners against reflect (0.067, 0.088,
      0.082 and 0.075, 0.120, 0.063).

Line nodes retuned for the drawn tap
   With the extracted core as tap 1, and taps 2 to 5 carrying the extracted wire loads, the
   taps present 144 fF (tap 1) and 158 fF (taps 2 to 5) at each input and 80 fF at each
   output, against the 150 fF and 70 fF that the lines were sized for. The spacings rose by
   0.5 to 0.9 ps and spread 0.86 ps at tt. The node capacitors were resized for the new tap
   figures. The extracted tap 1 also peaks about 0.8 ps later than the schematic taps, so
   spacing 1 fell to 49.2 ps at tt, and section 1 was lengthened to give it back. Node 4
   moves spacing 4 by about 0.1 ps per fF, and the echo of the trimmed termination's
   mismatch moves it in opposite directions at slow_cold and fast_hot, so node 4 and
   section 1 were set on the delay bench for the best balance of the two corners. The
   spreads came to 0.16, 0.87 and 0.95 ps at tt, slow_cold and fast_hot (delay bench,
   commit 55f9272, extracted tap 1).

Far-end reflection floor
   The reflect row (\|gamma_g + gamma_d\| at most 0.06 from 1 to 4.4 GHz) was missed by
   three attempts and met by the fourth:

   1. 56 ohm at code 0 and 3 % steps: the best code sat at the end of the range at both
      extreme corners, and fast_hot reached 0.093 (development run with capacitors standing
      in for the taps).
   2. 59.6 ohm at code 0 and 4 % steps, trimmed to a 50 ohm termination: 0.071 at tt, worst
      at 4.4 GHz, because the loaded lines' Bloch impedance rises from 50.4 to 53.2 ohm over
      the band (reflect bench).
   3. The same termination trimmed to 52 ohm (pin reading 56.02 ohm): 0.065 at tt, 0.098 at
      slow_cold and 0.074 at fast_hot (reflect bench). With the shunt-derived far-end
      half-sections that came later, fast_hot met the row (0.055), tt read 0.064 where code
      4 gave 0.058, and slow_cold 0.098 where code 7, at the end of the range, gave 0.062.
   4. The gate termination returns to vss through a 30 pF cap_cmim, with a 10 kohm rppd
      keeper on the switch sources, and the tester reads the drain termination instead.

   The worst point always fell at 1 GHz, in the imaginary part. The inductors' loss makes
   the loaded lines' Bloch impedance capacitive there (50.4 - j2.6 ohm on the gate line and
   50.7 - j3.4 ohm on the drain line at tt), by a reactance that falls as 1/f like a series
   capacitor's. The 30 pF in series with the gate end gives the sum of both lines' reactance
   where no DC flows, so the imaginary part of gamma_g + gamma_d cancels over the band. The
   gate end then has no DC path, so the termination code is read from out_p to vdd with
   the load lifted and every tap at code 0, against 55.19 ohm (50.8 ohm plus the drain
   line's 4.39 ohm of inductor loss). That target lies between the best codes of the two
   cap_cmim corners, which a DC reading cannot see. The reflect bench gives 0.014 at tt
   (code 4), 0.045 at slow_cold (code 6, where code 7 would give 0.018) and 0.026 at
   fast_hot (code 1).

   The fix costs margin elsewhere. With matched ends the line-loss tilt is no longer partly
   offset, so fir_null falls to about 23 dB at fast_hot, S11 to about -20 dB (worst at
   0.5 GHz, where the capacitor overshoots) and the trimmed spread rises. The first target
   (55.19 ohm) left a narrow window, and fast_hot mismatch samples read code 2, which gives
   about 0.062. The note "Termination code one step off with mismatch" below measures the
   window and gives the target that replaced it (55.6 ohm). The gate end's low-frequency echo also pulled tap 5
   late at fast_hot (spacing spread 1.47 ps), which 9 fF less at node 4 of both lines gave
   back (0.54 ps, with 1.12 ps at slow_cold the worst). A capacitance reading at in_p would
   see the capacitor corner, but the model's tap stand-ins hold only near 2 GHz, so it was
   not taken.

Whole-line image impedance was not usable
   sqrt(Zopen Zshort) of the whole four-section line jumps near 2.7 GHz, because the end
   nodes are not exactly half an interior node. The reflect bench takes the Bloch impedance
   from an interior node's series and shunt branches instead, and counts the end node's
   surplus capacitance with the termination.

Termination code one step off with mismatch
   With the reflect bench run on the trim bench's eight mismatch samples at each corner,
   three fast_hot samples read code 2 and gave 0.0606 to 0.0615, where code 1 gives 0.023.
   The cause is the reading's quantisation against the cap_cmim corner, which the DC reading
   cannot see. Each code moves \|gamma_g + gamma_d\| by about 0.04, and the best code at
   fast_hot lies about half a step above the code that the reading picks, so the target at
   55.19 ohm sat only 0.18 ohm above the reading at which nominal devices change from code 1
   to code 2, and the samples move that point by up to 0.39 ohm. The unread gate termination
   and the legs' own mismatch were not the cause, because a sample's gate and drain
   terminations differ by at most 0.7 ohm (1.3 %) at its code, against about 2.2 ohm per
   code. slow_cold took code 6 in every sample (0.045 to 0.049) and tt code 4 (0.010 to
   0.015).

   The target was moved to 55.6 ohm, the middle of the window between the fast_hot change
   from code 1 to 2 (55.0 ohm nominal, 54.9 to 55.4 ohm in the samples) and the slow_cold
   change from code 6 to 5 (56.0 ohm nominal, 55.8 to 56.3 ohm). fast_hot and slow_cold keep
   their nominal codes, and fast_hot at 1.14 V keeps code 1. tt now sits between codes 3
   and 4. With eight samples the row reads 0.0095 to 0.038 at tt (codes 3 and 4), 0.045 to
   0.049 at slow_cold and 0.023 to 0.027 at fast_hot (reflect bench, tap 1 extracted).

   The move costs tt some margin on other rows, because its nominal code went from 4 to 3:
   tap_gain -9.07 to -9.35 dB, input_s11 -20.61 to -20.05 dB and headroom_line 0.888 to
   0.882 V, while fir_null rose from 27.5 to 28.9 dB and tap_delay_spread fell from 0.71 to
   0.36 ps (one run of each tt testbench). The rows of slow_cold and fast_hot without
   samples run at their old codes and do not move.

Unit cell and tail reference
----------------------------

Trim range topped out at +2 dB
   The first trim circuit reached only 1.53 times its nominal current, because the trim-side
   pair device went into triode behind a small pMOS diode. Only the trim-side current is now
   mirrored (nine units), and the pMOS diodes were widened, which reaches 1.75 to 1.88 times.

Upward gain range limited by the transconductor
   The gain rises only about 2.4 dB for 1.83 times the current, because gm of the 10 um
   device grows slower than its current and the CS drain falls to 0.27 V at a fixed vcas.
   This still meets the +/-2 dB range. A wider CS would raise it but needs a new vcas
   replica.

Bias resistors 1 % low
   The 10 kohm rppd bias resistors came out about 1 % low from the head resistance of the
   kit's model, and were lengthened by that amount.

Drawn tap core
--------------

Drain rails coupled to each other
   dp, dn and the vdd rail first ran on adjacent Metal4 rails 0.3 um apart. dn carried 49 fF
   of wiring against 35 fF on dp, with 18 fF between them, which a differential signal sees
   twice. dp and dn now run on 0.3 um Metal5 rails 1.6 um apart with vdd between them on
   Metal3, which gives 21.1 and 21.0 fF with 4.1 fF between them.

Gate rails too close
   gp and gn 0.25 um apart on Metal2 coupled 22 fF. At 0.85 um they couple 6.3 fF.

Buried-layer spacing (NBL.b)
   One ntap1 per unit left 0.32 um between the buried-layer shapes that the PCell draws,
   where 1.5 um is needed. One ntap1 along the whole row fixed it.

Small via pads (M2.d, M3.d)
   The kit's single-cut via_stack draws 0.058 um2 pads on the metals between its ends. Pads
   of 0.15 um2 were added.

Notch under the gate bar (M1.b)
   The gn via pad sat 0.035 um under the transconductor's gate bar. The gn rail was moved
   down by 0.15 um.

Extracted transconductors read less gate capacitance
   The extraction writes each two-finger transconductor as two single-finger devices, and
   at the operating point the kit's model gives the pair 2.6 fF of intrinsic gate
   capacitance against 4.0 fF for the two-finger device. With every wire load removed the
   extracted core presents 109.5 fF at each input against 122.2 fF for the schematic, so the
   schematic taps 2 to 5 present about 14 fF more than tap 1 (157.7 against 143.8 fF, tap
   deck of the predict bench at tt). The line's end nodes are sized for the extracted tap 1.

Supply return drawn for no current
   The first drawing returned all 14 transconductor sources through the substrate ties'
   0.6 um Metal1 rail and single-cut via stacks, which the review of the landed design
   computed at about 60 to 190 mV above the vss pin, with milliamperes on single cuts.
   The dummy cascodes returned up to 14 unit currents through one 0.4 um Metal3 rail and a
   single Via3, and each line cascode reached its Metal5 rail through one cut a level. The
   core now has a Metal1 to Metal5 vss bus under the row with a via array at every
   transconductor and a TopMetal1 loop that feeds its far end, a Metal4 and Metal5 vdd rail over the steering drivers fed by each dummy
   drain's own via columns, two cuts a level on every line drain, and XMREF returned to the
   bus beside the row's centre. ``layout/drops.py`` computes the drops from the drawn
   geometry.

Drain rails over their current limit
   At the most current the core can draw (about 0.6 mA a unit half) a 0.3 um Metal5 drain
   rail carries 4.2 mA near its port against 0.6 mA. The rails now widen by 0.3 um for each
   line cascode toward the port, dp downward and dn upward, which added about 6 fF to each
   line net. The dummy drains' Metal4 straps cross under the widened dn rail, so each also
   has a stub under dp to keep the halves within 0.2 fF of each other.

Dummy drain columns too resistive
   Five cuts a level on the dummy drain strip gave 7.0 mV from the dummy node to the vdd pin
   at the high metal corner, and the resistance extraction read about 7 % more than the
   computed figure. Only the Via1 column must sit on the drain strip, so Via2 and Via3 now
   spread over three columns, which brought the computed drop to 5.4 mV.

Via pads too close in the dummy columns
   Three 0.26 um via columns 0.45 um apart left 0.19 um notches on Metal2 to Metal4 (M2.b to
   M4.b). One pad now covers all three columns.

XMREF returned through a thin wire
   XMREF's first return to the centroid, a single Via1, a 0.3 um Metal2 rail and a 0.3 um
   Metal3 riser, dropped 3.3 mV at its current at the high corner, which put its source
   2 mV above the mean transconductor source and would raise every copied current by about
   2 %. Two Via1 cuts, a 1 um rail outside the tail, four Via2 cuts and a 0.8 um riser bring
   it to 1.65 mV, within 0.5 mV of the mean source.

Overlapping via arrays at the bus's right end
   The array that stitches the bus beside the pin and the array under the loop's Via4 landing
   overlapped, which put cuts closer than 0.22 um (V3.b, V4.b). One array now covers the
   right end.

Bus gap under the gate resistors' risers
   The gate resistors reach gp and gn on Metal3 across the vss bus, so the bus's Metal3 has a
   gap there. At 0.2 um from the risers it failed M3.b and M3.e (0.24 um beside a wide line).
   The gap is now 0.3 um clear of each riser.

Master bias and vcas
--------------------

A copy of the transconductor cannot set its own drain
   A saturated CS copy under the cascode replica moved its drain by about 60 mV for a 5 %
   current error. It was replaced by a 32/4 um diode whose voltage stays at 0.352 to
   0.363 V over the three corners.

vcas source out of headroom at slow_cold
   vcas must sit near 1.08 V on a 1.14 V supply, so its pMOS source runs in triode at
   slow_cold. The pMOS width per mirror unit was doubled and the diode was sized with the
   compression in place.

vcas drooped on a code step and recovered slowly
   With a 12.7 pF reservoir and a 40 uA replica, one full code step on tap 1 pulled vcas down
   by 12 mV and a step back down by another 22 mV, and vcas recovered over about 100 ns. A
   code step swaps more charge than the gate capacitance alone (about 150 to 250 fC, with
   the drivers' through-current). The replica now runs at four times the current (160 uA)
   and the reservoir is 25 pF, so the worst step moves vcas by 12.6 mV and the two steps
   together by 18.3 mV, within 2 % of vcas.

vcas reservoir too small for the drawn core
   With the extracted core as tap 1, a full code step up and back down moved vcas by 21 mV
   against a 2 % band of 21.4 mV at tt, and by 22.6 mV at fast_hot, where vcas took 2.72 ns
   to return and the code_settling row failed. The drawn steering wires add charge to every
   step. The reservoir was raised from 8 to 12 cap_cmim squares of 46 um (38 pF), which
   holds the same steps to 13.6 to 16.1 mV at every locked and crossed corner and settles in
   0.14 to 0.17 ns (codestep bench).

Headroom limits the trim range
   With every tap at code 7, the drain line steers about 16 mA per half into 25 ohm when
   every trim is at the top of its range (1.0 V), and its least level in the pulse falls to
   0.64 V at fast_hot. The transconductor drain falls to 0.27 V. No vcas change recovers the
   ohmic drop of the line, so the budgets of 0.3 V and 0.8 V hold only up to a common trim
   that the headroom bench prints with its sweep (a datasheet run, outside CI, because the
   sweep took three quarters of the bench's 8 minutes), and the datasheet states that
   range. At fast_hot with the
   supply at 1.14 V (the crossed corner ff_low_bcs) the settled trims already leave the line
   at 0.734 V, because fast devices and low resistors raise the master current. That case is
   the row headroom_line_low_supply, and the next note gives its fix.

Drain line under its budget at the low supply
   The trim first held each corner's own mean tap current, and the constant-gm master gives
   fast devices with low resistors about 35 % more current than tt (1.37 mA per half at
   the reading code against 1.02 mA, headroom bench at fast_hot with the supply at 1.14 V).
   With every tap at code 7 the drain line fell to 0.734 V in the pulse. The trim target
   now holds the mean tap current at or below the specification's 0.25 mA per unit half
   (1.0 mA at code 4), so at fast corners the trim search brings the currents down to
   that level, and elsewhere it still keeps the corner's own mean. The line then reads
   0.829 V and the CS drain 0.347 V at fast_hot with 1.14 V, and 0.948 V and 0.391 V at
   fast_hot (headroom bench). The taps keep their ratios, so no row moves the wrong way.
   At fast_hot the cap takes about 1.4 dB off the gain that the trim would otherwise keep,
   and the untrimmed gain there is about 1.1 dB above tt (fir bench), so a trimmed tap ends
   close to its gain at tt. This was the first attempt on the row, and it met it.

Five taps loading on one edge left the band
   The decoder loads every tap on one clock edge. With all five taps taking code 7 on one
   edge and code 0 on the edge 4 ns later, the 38 pF reservoir let vcas fall by 24.5 mV and
   then 66 mV against a band of 21.4 mV, and vcas was still outside it 12 ns later, because
   the replica returns it with a time constant of about 50 ns (codestep bench through the
   decoder, tt, extracted tap 1). A step up draws about 200 fC per tap and a step down about
   370 fC. One dtf_unit alone at tt draws 25 and 52 fC, against 19 fF on its line gate and
   35 fF on its dummy gate (which also carries the second inverter's input) at 1.06 V, so
   about 80 % and 70 % is gate charge and the rest the drivers' through-current. A replica
   that recovers within 2 ns needs several mA, and a feedback amplifier needs its own
   stability proof, so the reservoir now holds twice the pair's charge on its own: 120 pMOS
   capacitors of 200/1 um (about 300 pF) beside the cap_cmim plates, 339 to 340 pF on vcas.
   The same loads now move vcas by 8.35 to 8.54 mV over the three corners, and every gate
   settles in 0.41 to 0.43 ns. The codestep bench repeats the loads with a copy of every tap
   on vcas, which swaps 1.95 to 1.97 times the charge, and vcas then moves by 16.3 to
   16.8 mV, still inside its band. vcas now returns in 0.27 to 0.40 us, so the datasheet
   asks for 1 us between pairs of loads. The reservoir also sets vcas's power-up, which the
   startup bench does not time: vcas is within its band 2.5 us after a 10 ns supply ramp at
   tt, against 0.45 us with the cap_cmim reservoir alone, and the codestep bench prints it.

Test-mode readings drift while vcas returns
   The testmode bench now reads each tap 15 ns after its step, because one tap's step moves
   vcas by under 1 mV. The steps still add up while vcas returns, and the readings fall
   from 0.015 % low for tap 1 to 0.155 % low for tap 5 at tt, against 0.08 % with the old
   rail and a 100 ns wait. This is well inside the testmode_reading row. The datasheet gives
   the drift, and a 1 us wait after which each step's share has fallen to about 5 %.

nMOS reservoir leaked
   The first reservoir used nMOS capacitors with the gate on vcas. Their gate current is
   about 0.2 nA/um2 at tt and 1.3 nA/um2 at fast_hot, 30 uA for 300 pF there, which is 15 %
   of the replica current, and vcas at rest fell by 5.7 mV at tt. pMOS capacitors with the
   gate on vss and the channel and n-well on vcas leak about a sixth of that, and vcas rests
   1.3 mV below its level with the cap_cmim reservoir alone.

Model and testbenches
---------------------

Noise spectra not found
   wrdata does not take a plot-qualified name such as noise1.onoise_spectrum, and plot
   numbers count every analysis of a deck, so after 18 operating points the first noise plot
   is noise19. Each noise run is now followed by setplot previous and a plain wrdata of
   onoise_spectrum.

Model pulse low in the unit tests
   The model's frequency grid holds nothing at DC, so a waveform sat 0.45 % low by the
   pulse's area times the DC gain over the 20 ns period. In the filter this term is zero,
   because the coupling capacitors block DC. The tests add it back.

No mismatch draw for the model row
   The sign-off header names the kit's mismatch libraries only for a row with samples, and
   model_peak has none. The model instead steps every device that sets a tap's current by
   one sigma of the kit's own coefficients and sums the steps. A 40-sample Monte Carlo of
   two taps at tt, a scratch run, gave a tap-to-tap current spread of 6.8 % against the
   model's 7.6 %.

Tap blocks on one master copy
   The first model ran both tap blocks on tap 1's master copy, so a slip in that copy would
   have moved all five taps of the model. The drawn tap's block now runs on ibias1 and the
   schematic tap's block on ibias2, and the planted fault on tap 1's copy moves tap 1 alone.

The model bench shadowed the model package
   The model bench was first called benches/model.py. The test-mode bench puts benches/ on
   its path, so its import of the model package found the bench instead and every test-mode
   run failed in CI. The bench is now benches/filter_model.py.

Trim targets from the sample's own devices
   In a mismatch sample the trim bench characterised the tap block and the loaded lines
   through the sign-off header, which then names the kit's mismatch sections, so R_k, T_k
   and n carried the sample's own mismatch, which a tester cannot know. The factors now come
   from a copy of the header in the run folder with each mismatch section swapped for its
   nominal one and every other line of the corner kept. A run without samples includes the
   sign-off header itself and is unchanged. At tt, with the termination target then at
   55.19 ohm, the eight samples' trimmed spread went from 0.078 to 0.124 dB to 0.074 to
   0.132 dB, and the untrimmed spread stayed at 0.459 to 2.141 dB (trim bench, tap 1
   extracted).

Nominal factors at another termination code
   The nominal line netlists first trimmed their own termination, and with nominal devices
   they can take a code that the die did not. After the termination target moved to
   55.6 ohm, tt took code 3 while samples 3 and 4 read code 4, and those two samples trimmed
   to 0.53 and 0.57 dB against the 0.5 dB row. The line netlists now hold the code that the
   die's own reading chose, as a tester looks up its table at that code, and the two
   samples trim to 0.13 and 0.12 dB. A sample's factors therefore need its code, and
   chip.factors() refuses a sample without one. With the target at 55.6 ohm and nominal
   factors at the die's code, the trimmed spread is 0.086 to 0.132 dB at tt, 0.125 to
   0.172 dB at slow_cold and 0.121 to 0.169 dB at fast_hot, against 0.078 to 0.124, 0.090
   to 0.139 and 0.076 to 0.337 dB with each sample's own factors and the old target (trim
   bench, eight samples, tap 1 extracted).

Decoder
-------

Port pattern caught the outputs
   The constraint pattern term* also matched the term_set outputs, and OpenSTA refused the
   input delays on them (STA-0440). The constraints now take the data inputs from
   all_inputs -no_clocks.

Slow setup slack spent on a hold buffer
   The flow repairs hold at the fast corner with a 0.1 ns margin, and for that it put a
   delay cell on term[0] that costs 0.62 ns at the slow corner. That path sets the slow
   corner's worst setup slack.

The decoder did nothing in d_cosim
   Without a timescale Icarus ran at a precision of 1 s, so d_cosim never advanced the
   decoder and its outputs stayed low without a message. A missing compiled decoder gives
   only warnings, and ngspice still exits 0. The wrapper sets 1 ps and the testmode bench
   fails on those warnings. A 4-bit test deck showed that d_cosim puts the first node of
   each list on the most significant bit, and the wrapper packs the ports in that order.

DC reading low after a code step
   A code step draws charge from the vcas reservoir, which then recovered with a time
   constant of about 50 ns, longer than the gate coupling's. The tap current read up to
   0.5 % low meanwhile, and the drop added up over successive steps, so a first run that
   read each tap 24 ns after its step drifted from 0.03 % (tap 1) to 0.44 % (tap 5). The
   testmode bench then read each tap 100 ns after its step. The larger reservoir that came
   later (note "Five taps loading on one edge left the band") holds one tap's step to under
   1 mV but returns in 0.27 to 0.40 us, and the note "Test-mode readings drift while vcas
   returns" gives the wait that replaced this one.

Test-mode run time
   A 250 MHz clock with a 50 ps step limit and the input pulse on took 6.3 min for 190 ns
   of the test sequence. A 100 MHz clock, a 1 ns step limit and a quiet input bring the
   whole sequence to about 4 min per corner.

Tap stand-ins drew DC in the line model
   The model first loaded the lines with each tap's 2 GHz admittance as a parallel R and C
   to ground, which put DC paths on the gate line and moved the termination reading by one
   code. The stand-ins are now the series R and C of the same admittance.

Control-block values lost between analyses
   In ngspice a vector made with let belongs to the current plot and is gone after the next
   analysis, so the trim search first failed on its second step. Values that must survive an
   analysis are now kept in set variables.

Crossed corners
---------------

Each block's shortest testbench was run once, outside CI, at the crossings of the
specification's ranges that the three locked corners do not cover: ss at 1.14 V and -20 C
with fast passives (ss_cold_bcs), ff at 1.14 V and 85 C with fast and with slow passives
(ff_low_bcs, ff_low_wcs), and sf and fs at 1.2 V and 27 C. `make crossed` runs them from
``benches/crossed.toml`` and writes the table below (schematic lines, bias and taps 2 to 5,
extracted tap 1, commit 10815bb). The rows marked vdd=1.14 are the low-supply rows, which
the crossed run takes at every crossing.

Every locked row holds at every crossing. Two of the project's rows miss. The far-end
reflection misses at ff_low_wcs, sf and fs, for the reason of the pending row. The drain
line misses its 0.8 V budget at ff_low_bcs (0.734 V), because fast devices and low
resistors raise the master current by about 35 % against the lowest supply. That case is
now the row headroom_line_low_supply at fast_hot with the supply at 1.14 V, and it is
pending. A first round on the design before these repairs (commit fb05f97) also showed the
code step at ff_low_bcs taking 1.9 ns against its 2 ns row, which led to the larger vcas
reservoir.

The table predates the capped trim target, the series-capacitor gate termination and the
lighter far-end nodes. The crossed corners have not been run again since, so it does not show
the current design.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_bcs
     - ff_low_bcs
     - ff_low_wcs
     - sf
     - fs
   * - startup: bias_startup
     - ≤ 5 us
     - 0.2567
     - 0.1484
     - 0.1518
     - 0.1888
     - 0.1819
   * - codestep: code_settling
     - ≤ 2 ns
     - 0.1661
     - 0.1481
     - 0.1572
     - 0.1433
     - 0.1664
   * - reflect: far_end_reflection
     - ≤ 0.06
     - 0.05668
     - 0.05442
     - **0.07583** missed
     - **0.06333** missed
     - **0.06487** missed
   * - gd: group_delay_shift
     - ≤ 3 ps
     - 0.2219
     - 0.2818
     - 0.2966
     - 0.242
     - 0.2586
   * - fir: tap_gain
     - ≥ -12 dB
     - -8.597
     - -7.937
     - -9.921
     - -9.301
     - -9.238
   * - fir: fir_null
     - ≥ 20 dB
     - 25.16
     - 24.75
     - 37.12
     - 29.88
     - 30.15
   * - s11: input_s11
     - ≤ -10 dB
     - -26.71
     - -25.92
     - -26.19
     - -25.88
     - -25.96
   * - delay: tap_delay_min
     - ≥ 45 ps
     - 47.29
     - 47.17
     - 51.59
     - 49.87
     - 49.91
   * - delay: tap_delay_max
     - ≤ 55 ps
     - 48.34
     - 48.04
     - 52.44
     - 50.06
     - 50.18
   * - delay: tap_delay_spread
     - ≤ 1.5 ps
     - 1.056
     - 0.8737
     - 0.8454
     - 0.1893
     - 0.279
   * - headroom: headroom_cs
     - ≥ 0.3 V
     - 0.3106
     - 0.3024
     - 0.3076
     - 0.3568
     - 0.346
   * - headroom: headroom_line
     - ≥ 0.8 V
     - 0.8308
     - **0.7342** missed
     - 0.8107
     - 0.8829
     - 0.8761
   * - headroom: headroom_cs_low_supply vdd=1.14
     - ≥ 0.3 V
     - 0.3106
     - 0.3024
     - 0.3076
     - 0.323
     - 0.3239
   * - headroom: headroom_line_low_supply vdd=1.14
     - ≥ 0.8 V
     - 0.8308
     - **0.7342** missed
     - 0.8107
     - 0.8228
     - 0.8136
   * - headroom: headroom_cs_top
     - printed, V
     - 0.2513
     - 0.246
     - 0.2446
     - 0.2772
     - 0.2709
   * - headroom: headroom_line_top
     - printed, V
     - 0.6568
     - 0.5729
     - 0.6623
     - 0.6749
     - 0.6761
   * - term_code (printed)
     - 
     - 1
     - 1
     - 6
     - 3
     - 3

Run time of each bench in seconds, one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_bcs
     - ff_low_bcs
     - ff_low_wcs
     - sf
     - fs
   * - startup
     - 219
     - 121
     - 120
     - 128
     - 124
   * - codestep
     - 58
     - 34
     - 40
     - 38
     - 35
   * - reflect
     - 64
     - 24
     - 22
     - 34
     - 22
   * - gd
     - 18
     - 8
     - 9
     - 11
     - 7
   * - fir
     - 19
     - 8
     - 7
     - 11
     - 7
   * - s11
     - 25
     - 8
     - 9
     - 13
     - 9
   * - delay
     - 126
     - 103
     - 115
     - 121
     - 109
   * - headroom
     - 674
     - 438
     - 434
     - 584
     - 464
