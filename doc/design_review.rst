Design review
=============

The plan of dtf5 was reviewed by reading before any circuit existed, and again later by a
second reading of the plan and the specification. The first cut and the landed design were
reviewed in the same way, by reading their netlists, testbenches, layout script and model and
by computing from the kit's figures. Each line below is a failing case that a review showed,
its severity, the fix in force and the run or test that covers it now. A case that no run
covers yet says so and why. Unless a line names another run, its figures come from the
sign-off run named in the README's results, in which tap 1 is the extracted drawn core and
every other block a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Constant-k dispersion. At 1.25 nH and 0.5 pF the pulse peak crosses a section in about
       27 ps, so adjacent spacing would reach 56.5 to 57 ps at slow_cold.
     - high
     - Sections of 1.2 nH against 0.478 pF (0.96 of the nominal delay at 50 ohm), centred
       between slow_cold and fast_hot by the delay bench. The node capacitors were retuned
       once the taps' own capacitance was simulated.
     - delay bench at every corner. The spacings span 47.7 ps (fast_hot) to 52.8 ps
       (slow_cold), within the plan's 50 +/- 3.5 ps budget and the specification's limits.
   * - 2
     - Far-end echoes from every tap add in phase, 5 x (gamma_g + gamma_d), and fill the FIR
       null when the terminations spread with the resistor corner.
     - high
     - dtf_term with three binary legs, about 4 % per step, one code for all four far ends,
       set from the DC pin reading.
     - fir bench (null depth), reflect bench (\|gamma_g + gamma_d\| against the loaded lines'
       Bloch impedance). The reflect row is met since the fix of case 10.
   * - 3
     - Position-dependent gain from the same echoes uses up the tap trim before mismatch, and
       a line loss taken from the inductor Q alone mispredicts it by about 1 dB.
     - high
     - The model takes each position's 2 GHz transfer T_k from an AC solution of both lines,
       loaded by the tap's simulated port admittances, with the corner's termination code.
       Tap trim range widened to at least +/-2 dB.
     - predict and trim benches. Only tt has been run in development; CI runs all corners.
   * - 4
     - The DC reading is not the RF gain: the DC current splits between the output load and
       the far termination, and gain follows Id to a power of about 0.6.
     - high
     - R_k and T_k per position from the line netlists, n from a tap block simulation, all
       at the same corner. Prediction T_k (D_k/R_k)^n, target R_k I (T/T_k)^(1/n).
     - predict bench; tests/test_equations.py checks the split, prediction and target with
       known answers.
   * - 5
     - The start-up bench could pass a dead bias (band taken from the run's own final value)
       and fail a sound one (timed from the ramp's start).
     - medium
     - Settling is timed from the ramp's end, the band is centred on a separately solved
       running copy, and a third case starts at full supply with zero current.
     - startup bench, and the planted fault tests/faults/startup_disconnected.patch, which
       the bench catches at tt and slow_cold. At fast_hot leakage restarts the dead bias in
       about 1.1 us, so that corner alone does not catch it.
   * - 6
     - A code change collapses vcas through the charge that the steering gates swap.
     - medium
     - 230 ohm steering drivers, a replica stack at four times the plan's current (160 uA),
       and a vcas reservoir that holds a code load of all five taps on its own: 38 pF of
       cap_cmim and about 300 pF of pMOS capacitors (case 17 below).
     - codestep bench: all five taps loaded through the decoder, gates and vcas within 2 % of
       vcas 2 ns after each load, rows code_settling and code_settling_double.
   * - 7
     - The drawn tap is never checked for DRC or LVS under a configuration of kind models.
     - medium
     - dtf_tapcore gets its own configuration of kind analog when it is drawn.
     - signoff run signoff/dtf_tapcore.toml: DRC, LVS by Magic and netgen, capacitance
       extraction and the core bench at every corner, and the planted layout fault
       tests/faults/core_drain_crossed.patch, which LVS catches.
   * - 8
     - The predict bench runs five taps at equal current, so (D_k/R_k)^n cancels in the
       five-tap mean and any exponent passes. With n wrongly 1, a tap with 30 % more current
       is mispredicted by about 0.7 dB.
     - high
     - predict sets trims over about +/-1 dB of gain in two different orders across the
       positions and reports the worst error.
     - predict bench, and the row predict_unequal_taps, which requires the tap currents D_k/R_k to
       spread by at least 1 dB in each trim pattern. At tt the error is 0.03 dB with the model's n and
       0.8 dB had n been 1 (computed from the same run's readings).
   * - 9
     - The termination trim has no stated target, and the pin reading includes the four
       inductors' 4 ohm, so a tester and a designer could trim 8 % apart.
     - medium
     - One stated target, read where the tester can reach a DC path. Since the gate
       termination returns through a series capacitor (case 10), the tester reads the drain
       termination from out_p to vdd, with the load lifted and every tap at code 0, against
       55.6 ohm: 51.21 ohm of termination plus the drain line's 4.39 ohm of inductor loss.
       The benches, the trim search and the model use that same number.
     - every bench trims the termination first (benches/term_trim.inc);
       tests/test_equations.py checks that the decks and the model hold the same target.
   * - 10
     - Far-end reflection. The first analysis blamed the loss of a Q of 15 alone: the lossy
       line's Bloch impedance is capacitive by about Z0/(2Q) at 1 GHz, so each resistive far end
       reflects about j/(4Q) and the pair about 0.067. That is only part of it. A series
       cap_cmim of about 24 pF in the gate termination, with a 10 kohm rppd keeper to vss,
       removes most of the loss term (0.032 at tt, first-cut review, case 10), and the code
       that the DC pin reading picks is not the best one at the extreme corners. At fast_hot
       the reading picks code 1 (0.074) while code 0 gives 0.059 and meets the row. At
       slow_cold it picks code 5 (0.098) while the best is code 7 (0.072), at the end of the
       range. The DC reading cannot see the cap_cmim corner, which moves the line impedance
       by about 5 %. With half-section far ends fast_hot meets the row (0.055), tt reads
       0.064 where code 4 gives 0.058, and slow_cold 0.098 where code 7 gives 0.062.
     - medium
     - Fixed by a fourth attempt. The gate termination returns through a 30 pF cap_cmim,
       which cancels the capacitive Bloch impedance that the inductor loss gives at 1 GHz,
       and the tester reads the drain termination from out_p to vdd. Run on the trim bench's
       eight mismatch samples, the first target (55.19 ohm) let three fast_hot samples read
       a code one step off (0.061 to 0.062), so the target moved to 55.6 ohm, the middle of
       the window between the reading at which fast_hot changes from code 1 to 2 and the one
       at which slow_cold changes from code 6 to 5.
     - reflect bench and the row far_end_reflection on eight mismatch samples at every
       corner (case 18 below).
   * - 11
     - Nothing checked that the code sets the tap weight. With b0 and b2 swapped on the unit
       row, corr still read 0.99999, because correlation after normalisation cannot see
       amplitude (first-cut review, case 8).
     - high
     - corr prints each code's amplitude a_k, the projection of its pulse on the code-7 pulse,
       and the row code_weights holds the worst \|7 a_k - k\| over codes 1 to 7 to 0.25 LSB.
       The weights bench prints the same figure from the 1 to 5 GHz transfer with eight
       mismatch samples.
     - corr bench and the row code_weights at every corner, the weights bench (printed), and
       tests/test_measure.py, which reads swapped bit weights in both orders as 3 and 2 LSB.
   * - 12
     - Headroom had no row. All taps at code 7 with every trim at 0.8 V or 1.0 V put the CS
       drain under 0.3 V at slow_cold and the drain line under 0.8 V at fast_hot (first-cut
       review, case 9).
     - medium
     - The headroom bench settles the trims as the trim bench does, sets every tap to code 7
       and prints the least CS drain and the least drain-line level in the pulse, with rows
       at 0.3 V and 0.8 V. It also prints both at the top of the trim range and the highest
       common trim at which both still hold, which the README states. The vcas replica was
       not reworked, because the drain line sets the limit: at 1.0 V of trim every tap
       steers about 16 mA per half into 25 ohm, which no vcas can recover.
     - headroom bench, rows headroom_cs and headroom_line at every corner, and the printed
       rows headroom_cs_top and headroom_line_top.
   * - 13
     - Adjacent spacing was uneven within each corner. Taps 1 and 2 were always the widest
       pair (51.6 against 48.4 ps at tt, 53.9 ps at slow_cold), which left 1.1 ps to the 55 ps
       limit (first-cut review, case 11).
     - medium
     - Two causes at the line ends, found with a linear ladder and confirmed on the delay
       bench. The bare resistive far ends faced a pi end whose image impedance rises with
       frequency, and the echo, which reaches the output eight sections after the input for
       every tap, pulled taps 4 and 5 early. The constant-k dispersion moves a fresh pulse's
       peak most over the first sections. Each far end is now a shunt-derived half-section
       ahead of the termination, and sections 1 and 2 are shortened. The row
       tap_delay_spread holds the greatest less the least of the four spacings to 1.5 ps.
     - delay bench at every corner, rows tap_delay_min, tap_delay_max and tap_delay_spread.
   * - 14
     - The 0.8 dB figure of case 8 (a prediction with n = 1) was printed by no bench, and the
       start-up bench loaded vcas with an ideal 1.12 pF capacitor in place of the steering
       drivers (first-cut review, case 12).
     - low
     - predict prints error_n1_db from the same readings. The start-up bench loads every bias
       copy with five dtf_tap blocks at code 0, so the master currents feed real tail
       references and vcas charges real drivers. No cell comment refers to the plan.
     - predict bench (printed), startup bench and the row bias_startup at every corner, and
       the planted start-up fault.
   * - 15
     - The drain line missed its 0.8 V budget with fast devices at the low supply (0.734 V
       at fast_hot with 1.14 V), because the trim kept each corner's mean tap current and
       the constant-gm master draws about 35 % more there.
     - medium
     - The trim target caps the mean tap current at the specification's 0.25 mA per unit
       half. At fast corners the trimmed gain then ends close to that at tt.
     - headroom bench, rows headroom_line_low_supply and headroom_cs_low_supply at fast_hot
       with the supply at 1.14 V, and tests/test_equations.py, which checks that the cap
       scales the targets only where it binds.
   * - 16
     - The drawn core's supply return was not drawn for its current. All fourteen
       transconductor sources (3.5 mA) returned through 0.6 um Metal1 rails and single-cut
       via stacks, which puts the CS sources about 60 to 190 mV above the vss pin in a
       customer's chip, against 35 mV of CS-drain margin at slow_cold, and milliamperes on
       single cuts. Capacitance-only extraction cannot see it (landed-design review,
       case 13).
     - high
     - A Metal1 to Metal5 vss bus under the row, fed from both ends through a TopMetal1
       loop, with a 36-cut via array a level at every transconductor half. A Metal4 and
       Metal5 vdd rail carries the dummy cascodes' current, each dummy drain on its own via
       columns. Two cuts a level on every line drain, drain rails that widen toward their
       ports, and XMREF returned to the bus 2 um from the row's centre. At 0.3 mA a unit
       half and the high-resistance metal corner the worst drop is 2.58 mV from a CS source
       to the vss pin and 5.39 mV from the dummy node to the vdd pin, against 10 mV, and
       every wire and cut is within the DC limits of the kit's process specification at
       0.6 mA a unit half.
     - the drop table in doc/dtf_tapcore.rst, computed by layout/drops.py from the drawing's
       path data, which ``make layout`` checks against the budget (tests/test_drops.py);
       the resistance-extracted run ``make tapcore-rc`` (outside CI, recorded in
       doc/dtf_tapcore.rst), which reads 6.5 and 13.2 mV/mA against 6.2 and 12.3 computed;
       the headroom bench, which reads all fourteen CS drains of the extracted tap 1 and of
       every schematic tap (row headroom_cs, 0.335 V worst at slow_cold); DRC, LVS and the
       layout fault in signoff/dtf_tapcore.toml.
   * - 17
     - Code settling was shown for one tap, but the decoder loads all five taps on one
       clock edge. One tap's load up and back moved vcas 13.6 to 16.1 mV against a 21 mV
       band, five taps about 35 to 40 mV, and the 50 ns recovery kept vcas out of the band
       for about 30 ns (landed-design review, case 14).
     - high
     - The codestep bench loads code 7 on all five taps through the decoder in d_cosim
       (real bridge edges, 500 MHz clock) and code 0 on the edge 4 ns later. The reservoir
       on vcas holds that pair of loads on its own: about 300 pF of pMOS capacitors beside
       the 38 pF of cap_cmim (340 pF on vcas). The loads draw 1.0 pC and 1.9 pC, vcas moves
       8.4 to 8.6 mV, and the slowest steering gate settles in 0.41 to 0.43 ns. A second
       run puts a copy of every tap on vcas, which swaps 1.95 to 1.97 times the charge, and
       vcas moves 16.4 to 16.9 mV. vcas now returns with a time constant of 0.27 to 0.40 us,
       so the datasheet asks for 1 us between such pairs of loads and 3 us after power-up.
     - codestep bench, rows code_settling and code_settling_double at every corner
       (tests/test_codestep.py for its arithmetic); testmode bench, which now reads 15 ns
       after each load.
   * - 18
     - Verification gaps. The figure picks of the testbenches' post-processing and
       equations.spread_db had no tests, headroom_cs read one of the seven units of the
       extracted tap, the trim search recomputed R_k, T_k and n with each sample's own
       mismatch, which a tester cannot know, and far_end_reflection was judged without
       mismatch (landed-design review, case 18).
     - medium
     - Each pick is a plain function in benches/measure.py with tests of known answers,
       unequal values in both orders and garbled inputs. The headroom bench reads every
       unit. In a mismatch sample the trim search takes its factors from the corner's
       nominal models at the termination code that the die's own reading chose (trimmed
       spread 0.091 to 0.170 dB over the three corners, against 0.076 to 0.337 dB with each
       sample's own factors and the earlier target). far_end_reflection runs on eight
       mismatch samples at every corner with the trim bench's seeds, which showed three
       fast_hot samples a code off and moved the termination target to 55.6 ohm (case 10).
       The row reads 0.008 to 0.054, worst at slow_cold. The reflect deck holds two lone
       terminations and probes beside the filter, and each of its samples reads the same
       termination resistance and code as the trim bench's sample of the same seed (tt
       samples 3 and 4 code 4, every other sample the corner's nominal code, in runs of commit
       a837cbc).
     - tests/test_picks.py, tests/test_spice.py (the nominal header), headroom bench, trim
       bench (trimmed_spread), reflect bench on eight samples (far_end_reflection).
   * - 19
     - Stale records. doc/model_records.txt predated the termination change, this table's
       last column described replaced fixes, run attributions disagreed between the README,
       the datasheet and the drawn core's notes, and the README's generated block held text
       that its generator did not write (landed-design review, case 19).
     - low
     - The records say on their first line, and wherever they are cited, that they were made
       at commit 8c81ed7 and describe that older design until ``make model-records`` is run
       again. Cases 1, 6, 9 and 10 above describe the fixes in force. doc/tables.py writes
       the README's whole results block, the run's verdict included, from the run's report,
       and the README, the datasheet and doc/dtf_tapcore.rst name the same sign-off run.
     - tests/test_tables.py; the run named in the README's results.
   * - 20
     - Trim factors were tabled at one termination code per corner, and factors one code off
       tilt the trimmed gains by about 0.6 dB (factors table).
     - medium
     - Factors at each corner's code and both neighbours.
     - doc/tables.py fails on untabled sample codes.
