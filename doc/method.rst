=============================
LUTRA characterisation method
=============================

1 Design
========

Every table of the LUTRA library comes from ngspice runs on the kit's own standard-cell netlist with the corner's cornerMOSlv section. A constraint value is found by a search on the skew between the constrained and the related edge (section 4), a delay by one simulation per table point, and a capacitance from the charge that a pin's source delivers over one transition. Thresholds, slew derate and units are read from the kit's Liberty header of the same corner, so the stimulus and the measurement use the figures that the library states.

The sign-off of the written library is ``signoff run signoff/lutra.toml``. Only a last line of SIGNOFF PASS is signed off. The datasheet names the verbs of the ``lutra`` command, which runs as ``bin/lutra VERB`` from the repository root.

2 Stimulus and measurement
==========================

Inputs are straight rail-to-rail ramps. A table transition T is the time between the slew thresholds, so a ramp lasts T times the derate over the threshold span (T / 0.6 at 20 % and 80 % with a derate of 1). Edge times are the input threshold crossings. Crossings are taken on the simulator's own time points, with the bracketing pair found in NumPy and the time solved on a PCHIP interpolant over three points each side. The method constants are listed below.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - pushout fraction p
     - 10 % of the reference clock-to-output delay
   * - excursion bound g
     - 10 % of VDD
   * - settled level
     - within 10 % of VDD of the rail at the end of the window and over its last quarter
   * - output load during constraint runs
     - 5 fF on every output
   * - initialising edges
     - 18.6 ps transition
   * - reference margin
     - 2 ns plus both full ramps
   * - clock return
     - 1 ns after the end of each measured clock ramp
   * - transient
     - ``method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-16``, 1 ps print step, 20 ps largest step, one thread, at both built corners (section 4.1)

Each deck first loads the required state with a fast clock pulse and then applies the two measured edges. The first measured ramp always starts 2 ns into the run, and the second follows at the margin under test. The clock returns to its idle level after every measured edge, as a real clock does, so a deck built against the wrong clock edge still yields a value.

3 Checks
========

The search variable S is the margin that the Liberty value describes, so a larger S is always safer. Setup and recovery use S = t(related) - t(constrained), hold and removal use S = t(constrained) - t(related). The old and new stored values come from the storage group's next state with the side state applied, and the clear or preset function for an asynchronous pin.

.. list-table::
   :header-rows: 1

   * - Check
     - Initial state
     - Measured edges
     - Pass-fail criterion
     - Pushout criterion
   * - setup
     - Q = old
     - data to new, then clock
     - Q settles to new
     - clock-to-output at most (1 + p) times the reference
   * - hold
     - Q = new, data = old
     - clock, then data to new
     - Q settles to old
     - clock-to-output at most (1 + p) times the reference
   * - recovery
     - reset asserted, D = 1
     - reset released, then clock
     - Q settles to D
     - clock-to-output at most (1 + p) times the reference
   * - removal
     - reset asserted, D = 1
     - clock, then reset released
     - Q stays at the reset level
     - output excursion under g

Every output is judged, and the worse of Q and Q_N decides. The deck asserts that the reference crossing has the related edge's direction and lies within 1 ps of its planned time. Where a ``when`` leaves a side pin free, every allowed side state is searched and the largest margin is written.

3.1 Pulse width
---------------

Every clock and asynchronous pin that the kit's cell constrains with ``min_pulse_width`` gets the same group, so the subset can stand in for the kit's cell in STA without losing a check: CLK high and low and RESET_B low on both flops, as the ``[[pulse]]`` tables of the cell descriptions name them. The group is written on the pin itself as ``timing_type : min_pulse_width`` with ``related_pin`` the pin, ``rise_constraint`` for the high pulse and ``fall_constraint`` for the low pulse, as the kit's groups use them. The table is one-dimensional on the pin's own transition (template ``lutra_pulse``, ``variable_1 : constrained_pin_transition``, ``index_1`` the 8 input transitions of the delay grid), and both edges of a pulse have that transition.

The search variable S is the width between the pin's two input threshold crossings, so a larger S is safer. The search of section 4 runs on it with its limits, lattices and checks, and four more margins that must pass, S + 10, 20, 30 and 40 ps. The reference width is 2 ns plus one full ramp, a flat top of 2 ns at the rail. The written value is the pushout value, the largest over the side states.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Initial state
     - Measured edges
     - Pass-fail criterion
     - Pushout criterion
   * - CLK high
     - Q = old, then D = new at 1.2 ns, 0.8 ns before the pulse starts
     - CLK rises, then falls S later
     - Q settles to new, and still holds it after the falling edge
     - clock-to-output from the rising edge at most (1 + p) times the reference
   * - CLK low
     - CLK high after loading Q = old, then D = new at 1.2 ns
     - CLK falls, then rises S later
     - Q settles to new
     - clock-to-output from the rising edge that ends the pulse at most (1 + p) times the reference
   * - RESET_B low
     - Q = 1, then the clock at 1.2 ns and D 0.3 ns after it, each at its side level
     - RESET_B falls, then rises S later
     - Q settles to 0 and stays there after the release
     - RESET_B-to-output from the falling edge at most (1 + p) times the reference

The criteria are those of setup and recovery, for the same reason: the flop must take its new state through the pulse, and a narrow pulse may slow that by no more than the pushout, so a path timed at its latest with the table's clock-to-output still holds. A high pulse that ends too soon lets the slave latch lose the value it has just taken, which the settled level after the falling edge catches. A low pulse that ends too soon leaves the master no time to take D, and a clear that ends too soon lets the latches fall back to the stored 1. A clock pulse captures a 1 over a stored 0 and a 0 over a stored 1, from the first data vector that stores each. A RESET_B pulse runs under all four levels of CLK and D.

Where a pulse is narrower than its ramps, the two ramps meet in a triangle short of the rail, and the PWL source draws it with its apex where the two lines cross. The width is measured on the pin's own waveform: the crossings are found by straight lines between time points, which are the PWL source's exact waveform, and they must lie within 0.01 ps of their plan. A pulse whose apex does not pass the threshold has no width and fails, whatever the outputs do. A pulse measured where none was planned, no pulse where one was, or a crossing off its plan ends the search with an error.

The delay trend of section 4 is measured for every pulse search and kept in the result records, but it does not judge a pulse. The edge that ends a pulse acts on the output while the output still moves, so the delay falls as the width shrinks without any fault of the search. In run P0, 18 of the 128 searches found such a fall. At 18.6 ps the CLK high clock-to-Q_N of sg13g2_dfrbp_1 fell from 161.1 ps at 158 ps width to 158.9 ps at 120 ps, where the falling clock edge comes 40 ps before Q_N crosses. The capture after a CLK low triangle at 2.5074 ns fell by 22 ps as the triangle narrowed, since the clock's inner nodes no longer reach the rail. The Q fall after a RESET_B pulse fell by 0.14 ps. Judged, the trend would leave out every CLK group. The other checks of section 4 judge every pulse search. These are the margins above the value that must pass and those below the pass-fail value that must fail, the convergence and count limits, and in the interpolating search every lattice sample below either fail end. Since the trend no longer looks at the 50 ps above the value, the four margins between S + 5 ps and S + 50 ps must pass as well, so that a band of too slow widths there is found (design review, row X-2). They cost 4 simulations a point (run P3). ``plan:search:pulse-delay-trend`` in ``signoff/pending`` keeps the unjudged trend open until a trend criterion for stimuli of two edges on one pin is built.

The pushout bounds the delay from above only, as for setup, so a pulse may also make the output faster than its reference, which the table's clock-to-output does not show to a hold check downstream. At 2.5074 ns, a CLK low pulse of sg13g2_dfrbp_1 as wide as the written 442.3 ps gives a clock-to-Q of 403.1 ps when it captures a 0, against 478.7 ps at the reference width, 16 % faster (run P4). A pushout holding the delay within p either way was tried in run P2. Below the too-fast band the delay swings back inside p before the pass-fail edge, so a passing width lay below a failing one, and the search left both CLK groups out. The one-sided pushout stays, and ``plan:method:pulse-min-delay`` keeps the limit open.

Run P3 wrote the tables below, in ps at the fastest transition (18.6 ps) beside the kit's. Run P1, before the four margins were added, gave the same values. ``signoff`` re-simulates the first entry of each table (section 8), and a separately written deck checks the CLK high width of sg13g2_dfrbp_1 (``test_second_opinion_pulse.py``).

.. list-table::
   :header-rows: 1

   * - Cell
     - CLK high
     - CLK low
     - RESET_B low
   * - sg13g2_dfrbp_1, LUTRA
     - 108.0
     - 149.8
     - 113.8
   * - sg13g2_dfrbp_1, kit
     - 111.8
     - 131.1
     - 111.8
   * - sg13g2_dfrbpq_2, LUTRA
     - 85.0
     - 146.3
     - 110.0
   * - sg13g2_dfrbpq_2, kit
     - 89.4
     - 131.1
     - 108.6

At slow transitions the two definitions part. The kit's widths from 0.516 ns up are 1.65 times the transition, the width at which a pulse just reaches the rail (4138 ps at 2.5074 ns), so the kit asks for a full-swing pulse. LUTRA judges a triangle on its measured crossings and writes 609.5 ps (CLK high), 442.3 ps (CLK low) and 869.3 ps (RESET_B low) for sg13g2_dfrbp_1 at 2.5074 ns. These rows enter ``signoff``'s kit median of constraints. The class gate bounds only the five arc classes of the specification, so ``lutra report`` shows the pulse widths as a group of their own with no bound. The pulse width tables have their own grids from the interpolation study, and the unseen-points gate holds a point inside each pulse kind's table and one in its last interval (section 11).

4 Search
========

Two searches are built, and ``--search`` chooses one. The interpolating search is the default; the bisection is the earlier search, kept so that both can run on the same tables. Both work on brackets whose two ends have been simulated, both find the pushout value to 0.25 ps and the pass-fail value to 1 ps, and both run the checks of the limits table at the same offsets.

The interpolating search keeps every bracket end on a lattice: multiples of 0.25 ps for the pushout value and of 1 ps for the pass-fail value. The pushout value is then the lowest lattice margin that passes, whatever the prediction and the path, so a run seeded from the committed values returns the committed value on a monotonic cell. Samples are placed along the pushout metric, the log of the worst output's clock-to-output growth over p times its reference (the log of the worst excursion over g times VDD for removal). Near the value the growth falls close to exponentially as the margin widens, so the metric is close to a straight line there. The search first simulates the two lattice margins around the prediction. A secant through the two samples next to either bracket end places the next two margins, an Illinois step on the bracket ends follows where no secant falls inside the bracket, and a bisection step follows where the bracket has not halved in two steps. A side that does not bracket is widened along the secant, never further than a doubling step of 20 ps, 40 ps and so on. Without a prediction the first margin is 0.

The pass-fail criterion has no continuous measure below its value. Its search starts from an estimate, the pushout value less a gap predicted from finished points of the table, or without one the boundary at which the delay growth near the value, taken as inversely proportional to the distance, would diverge. The two lattice margins around the estimate come first. Where they do not bracket, steps of 1, 2, 4 ps and so on gallop away from the end nearer the estimate, and bisection takes over once a step would pass the middle of the bracket. The margins above the value that the checks need are simulated with the pass-fail ladder, and the two below the pass-fail value last.

Margins that the search needs at the same time go to ngspice in one run. Each margin's PWL sources are set with ``alter`` and its transient is written to a raw file of its own, and each raw file is cached under the key that a lone run of its deck would have. A batch gives the same waveforms point for point as lone runs of its decks (``test_batch_of_flop_decks_equals_lone_runs``). A batch that ngspice refuses is run again one deck at a time.

Each search simulates its own reference, at the point's reference margin, in the same ngspice run as its first two margins. A reference shared by the points of a table row, at the grid's first constrained transition, was tried and dropped: it differed from the point's own by up to 0.145 ps (D setup rise at 18.6 ps related), since the clock edge moves in the deck with the constrained ramp and the time steps fall differently, and at (2.5074, 2.5074) ns the value moved by two lattice steps (design review, row I-2).

The bisection starts from the prediction plus and minus 20 ps, or from minus and plus the reference margin where there is none, widens a side that does not bracket by doubling, and halves each bracket to its width. Its samples are one ngspice run each.

A prediction is the committed value (for the CI sample), the written table interpolated as OpenSTA does (for the study and the unseen points), or it comes from finished points of the same table. Where the points before it in both axes are finished, the change from the previous row at the previous column is carried over, v(i-1, j) + v(i, j-1) - v(i-1, j-1). In the first row and the first column the two nearest finished points are extrapolated. A point waits for the point before it in each axis. The pass-fail gap is predicted from the same points by the same rule. The limits are listed below.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - simulations per search
     - 40, the reference counted
   * - doublings per side
     - 16, never past the reference margin
   * - pushout bracket
     - 0.25 ps
   * - pass-fail bracket
     - 1 ps
   * - margins that must pass
     - S + 0.25 ps, S + 5 ps, S + 50 ps and the first passing margin
   * - margins that must fail (pass-fail)
     - 0.25 ps and 5 ps below the pass-fail fail end
   * - delay trend
     - no fall of more than 0.1 ps (1 mV of excursion for removal) as the margin shrinks, over the samples up to 50 ps above S

The interpolating search also reports any lattice sample below the fail end that passes the pushout criterion and any sample below the pass-fail fail end that passes the pass-fail criterion. A search that cannot proceed (no new margin to simulate, a garbled sample, a batch that returns fewer samples than margins) ends in an error.

A search whose result misses a check of the table above, or reports a lattice sample out of order, is run again whole with a largest transient step of 2 ps in place of 20 ps. The margins that missed a check in the first run are simulated again on the 2 ps step with the rerun's own, and the same checks judge them all, so a rerun whose bracket has moved cannot step past a real fault. The result record lists each such search with its first problems, its first value and its final value. A search that ends in an error is not run again, since an error names no margin to judge. Where clock-to-output hardly changes with the margin, the step control of the 20 ps transient moves the delay by about 0.03 ps between neighbouring margins, which is more than the change over one 0.25 ps lattice step. At D hold rise of sg13g2_dfrbp_1 at slow_1p08V_125C, (0.4, 2.5074) ns, a scan of margins 0.25 ps apart on the 20 ps step passes and fails the pushout in turn between -421.5 and -419.5 ps, and on the 2 ps step the metric falls smoothly, by 0.0011 a step, and the value is -416.0 ps (run T8). The 2 ps step took 3.2 CPU s a simulation there against about 0.75 CPU s on the 20 ps step (run T7), so it is kept for the searches that need it. Every search of the committed typ files passed on the 20 ps step.

The trend is confined to the region where the search decides. Further out, a slow data ramp that still moves during the clock edge shortens clock-to-output by a few ps (3.6 ps at 1295 ps margin with 2.5 ns transitions on both pins), which says nothing about the boundary. A result that misses any check, or a run that ends in an ngspice error, a convergence failure or a missing crossing where a pass is required, leaves the whole timing group out of the written file, and the group is reported by name.

The Liberty tables hold the pushout value. The pass-fail value is kept in the result records. Over the 240 searches of run T3 the pushout value lies a median of 21.1 ps (largest 195 ps) above the pass-fail value.

4.1 Transient settings and the simulation error
-----------------------------------------------

Each corner's transient settings are chosen from a convergence run (``lutra converge``). The run searches a fixed list of points by the method above under several settings: each constraint and pulse width table of both cells at the fastest and slowest transition of each axis, that is the four corners of a constraint table and the two ends of a pulse width table. That gives 18 tables and 60 points a corner, and every side state of each point is searched. The settings compared are the largest step and ``reltol`` of the previous transient row (20 ps, 1e-4), 20 ps with 1e-5, the fine settings (2 ps, 1e-5) and a reference (1 ps, 1e-6), which shows the fine settings converged. The other options stay as in section 2. The fine-step rerun of section 4 keeps the corner's ``reltol``.

The table gives, for each corner's run, the largest difference over the 60 points of each settings from the fine settings and from the reference, and the CPU time of the 80 searches (60 points and their side states; the runs shared 8 cores with other runs, so the times compare settings within a run). Values lie on the search's 0.25 ps lattice.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings (largest step, reltol)
     - Largest difference from the fine settings (ps)
     - Largest difference from the reference (ps)
     - Points more than 0.25 ps from the reference
     - CPU (min)
   * - CV1, typ_1p20V_25C
     - 20 ps, 1e-4
     - -1.50
     - -1.50
     - 17 of 60
     - 17.9
   * -
     - 20 ps, 1e-5 (chosen)
     - -0.50
     - -0.50
     - 4 of 60
     - 18.7
   * -
     - 2 ps, 1e-5 (fine)
     - 0
     - -0.25
     - 0 of 60
     - 53.6
   * -
     - 1 ps, 1e-6 (reference)
     - +0.25
     - 0
     - 0 of 60
     - 113.6
   * - CV2, slow_1p08V_125C
     - 20 ps, 1e-4
     - -2.00
     - -2.00
     - 27 of 60
     - 18.4
   * -
     - 20 ps, 1e-5 (chosen)
     - -0.50
     - -0.50
     - 5 of 60
     - 19.4
   * -
     - 2 ps, 1e-5 (fine)
     - 0
     - -0.25
     - 0 of 60
     - 56.5
   * -
     - 1 ps, 1e-6 (reference)
     - +0.25
     - 0
     - 0 of 60
     - 123.3

The fine settings lie within one lattice step of the reference at every point of both corners, so they are converged. The previous settings differ by up to 1.50 ps at typ and 2.00 ps at slow, and every difference of 1 ps or more (8 points at slow, 7 at typ) lies at a 2.5074 ns transition of one of the two pins, where a slow ramp keeps the flop's inner nodes near their threshold for long: D hold fall of sg13g2_dfrbp_1 at slow reads -297.50 ps against -295.50 ps, and RESET_B low of sg13g2_dfrbpq_2 at 2.5074 ns 1239.50 ps against 1241.50 ps. With a 20 ps largest step, ``reltol`` 1e-5 brings every point within 0.50 ps of both the fine settings and the reference, for 4.6 % (typ) and 5.4 % (slow) more CPU than 1e-4. The 2 ps step costs 2.9 times as much and the reference 6.3 times. A 20 ps largest step with ``reltol`` 1e-5 is therefore chosen at both corners. The tighter tolerance moves values by up to 2 ps, so the committed files of both corners were characterised again on the same grids (runs T10 and T11). The comment that a tighter ``reltol`` moves constraint values by well under 0.25 ps, which had no run behind it, is gone. At each of those 15 points the previous settings read below the converged value, the optimistic side; of all the points more than 0.25 ps away, 10 of 27 (slow) and 5 of 17 (typ) read above.

The grid corners are not where the settings move values most. Between the earlier files and those of runs T10 and T11, searched on the same grids with ``reltol`` the only change, written values moved by up to 3.3 ps at slow and 2.0 ps at typ, every one of the largest in D hold_rising rise_constraint at a related transition of 0.25 to 0.8 ns and a constrained one of 1.0 to 2.5074 ns, inside the grid. Runs CV3 (typ) and CV4 (slow) therefore searched, under the same four settings, the three grid points of each cell's file that moved most (``lutra converge --at``). Their searches at the chosen settings were read from the simulation cache, so the runs give no CPU time for them.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings (largest step, reltol)
     - Largest difference from the fine settings (ps)
     - Largest difference from the reference (ps)
   * - CV3, typ_1p20V_25C, 6 points
     - 20 ps, 1e-4
     - -2.25
     - -2.50
   * -
     - 20 ps, 1e-5 (chosen)
     - -0.25
     - -0.50
   * -
     - 2 ps, 1e-5 (fine)
     - 0
     - -0.25
   * - CV4, slow_1p08V_125C, 6 points
     - 20 ps, 1e-4
     - -4.00
     - -4.00
   * -
     - 20 ps, 1e-5 (chosen)
     - -0.75
     - -0.75
   * -
     - 2 ps, 1e-5 (fine)
     - 0
     - -0.25

At slow the chosen settings lie 0.75 ps from the fine settings at D hold rise of sg13g2_dfrbpq_2 at (0.4, 2.5074) ns, -469.75 ps against -469.00 ps, and from the reference at sg13g2_dfrbp_1 at (0.4, 1.7537) ns, one lattice step more than anywhere on the grid corners. The corner's simulation error is the largest difference of its chosen settings from the fine settings or from the reference over the points of both of its runs: 0.50 ps at typ (CV1 and CV3) and 0.75 ps at slow (CV2 and CV4), a quarter and three eighths of the 2 ps floor of the bound. Only the points of these two runs were compared, so a larger difference elsewhere in a table is not excluded; the inner points were chosen where the change of ``reltol`` moved values most. Each error is given once here and held in ``lutra/characterise/settings.py``. The interpolation study and the unseen-points gate judge each point against its bound less that error (sections 11.1 and 11.2), so a point that the settings alone could push over the bound misses. ``test_convergence.py`` searches one point of each corner at the chosen settings and holds it within the error of the value that the convergence run found there at the fine settings.

4.2 The files on the chosen settings
------------------------------------

The runs below characterised both corners again on the chosen settings and ran every gate of section 11 and the timed paths of section 12 on the new files. Runs T12 (typ) and T13 and T14 (slow) later characterised the corners again on the grids that the study under the simulation error refined, and the gates ran again on their files (section 11.8). Each of these characterisations seeded every search from the committed file's value at its point (``--seed-committed``); T10 and T11 ran at the same time with 4 workers each on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - T10
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --seed-committed --jobs 4``, no cache at the chosen settings
     - 516 and 518 searches, 17.8 simulations a search, 371 CPU min, 95 min wall; no group left out; values moved by up to 2.0 ps
   * - T11
     - the same at slow_1p08V_125C
     - 610 and 623 searches, 20.8 and 21.0 simulations a search, 488 CPU min, 124 min wall; no group left out; values moved by up to 3.3 ps
   * - U7
     - ``lutra check unseen`` at each corner on the merged files of T10 and T11, bound less 0.50 ps (typ) and 0.50 ps (slow, before CV4)
     - 14 of 14 within the bound at each corner; errors from -4.24 to +3.55 ps at typ and from -2.93 to +3.15 ps at slow; nearest its bound at slow +1.39 ps against 10.00 ps, 7.86 ps inside the bound less 0.75 ps
   * - SO9
     - ``signoff run signoff/lutra.toml`` on the files of T10 and T11
     - arcs 120 of 120, faults 2 of 2, kit median of constraints 7.28 % (typ) and 7.59 % (slow) against 25 %
   * - TP6, TP7
     - ``lutra paths --corner CORNER --out reports`` on the files of T10 and T11
     - 26 of 26 figures within their bounds at each corner (section 12)
   * - SP1, SP2
     - ``lutra setup-split --corner CORNER`` on the reports of TP6 and TP7
     - section 12.1
   * - S17 to S20
     - ``lutra study`` of D setup_rising rise_constraint (S17, S18) and of the RESET_B tables (S19, S20) of both cells, on the files of T10 (typ) and T11 (slow)
     - section 11.2; one midpoint misses at typ (S19)

The class gate on the reference CSV of SO9 gives median errors of 8.62 ps (data) and 10.11 ps (async) at typ against bounds of 40.60 and 12.20 ps, and 13.55 ps and 9.87 ps at slow against 79.10 and 29.30 ps. The records of T10 and T11 give the two medians of each bound's reason (section 11.3) as 22.00 and 18.35 ps (data) and 3.75 and 7.88 ps (async) at typ, and 40.75 and 38.56 ps and 13.00 and 16.25 ps at slow. Their sums lie within 0.6 ps of the bounds, which stay those measured from T5 and T9. The seeded searches of T10 and T11 took more simulations than those of T7 (15.5 a seeded search), on grids that the study had refined since; what made the difference was not measured.

5 Delay, slew and capacitance
=============================

Each delay point is one simulation per loaded output, with the other output at 1 fF. The clock arc is measured on both output edges in the same run. The clear and preset arcs are measured at every level of CLK and D while RESET_B is asserted, and the slowest delay and the largest transition of the four are written. Output transitions are the 20 % to 80 % time divided by the derate.

Input capacitance is the charge drawn from the pin's source over a 100 ps transition and the following 1 ns, divided by VDD. It is measured at every level of the other inputs, with a stored 0 and a stored 1 captured before each measured edge, and the largest value is written for rise and for fall. The stored value matters for RESET_B, whose fall draws 4.69 fF when it clears a stored 1 and 4.32 fF when Q is already 0.

6 Grids and output
==================

Constraint tables start from 5 related-pin transitions (0.0186, 0.1, 0.4, 1.2, 2.5074 ns) on ``index_1`` and 4 constrained-pin transitions (0.0186, 0.3, 1.0, 2.5074 ns) on ``index_2``, the grid of the shared template. Delay and slew tables start from 8 input transitions (0.0186 to 2.5074 ns) by 8 loads (0.001 to 0.3 pF), and pulse width tables from the same 8 transitions on their one index. The interpolation study of section 11 adds points to a table's own indices, and ``grids/CORNER.toml`` gives the grid of every table that has gained points, keyed by cell, pin, timing type and table, and for a delay or slew table by cell, output, related pin, timing type and table. At typ_1p20V_25C every constraint table of both cells is refined, to between 8 by 7 and 16 by 10 points (runs S1, S2 and S21), and every pulse width table, to 12 transitions (CLK) and 16 (RESET_B) (runs S4, S6 and S22). The delay and slew tables keep their 8 by 8 starting grid, since every midpoint meets the bound there (run S5). One delay simulation gives every table of its output, so an output is simulated on the union of its tables' grids and each table takes its own points. Every table carries its own indices. Constraint values are rounded up to 0.1 ps, the safe side, and the other values rounded to 0.1 ps and 0.01 fF. The library ``comment`` holds the kit digest, a hash of the whole standard-cell netlist, the ``.spiceinit``, every model file that the section loads (its includes followed, so the parameter file sg13g2_moslv_parm.lib is covered), every OSDI binary and the ngspice version line. It also names the transient settings that made the values, as largest step and ``reltol`` (``transient 20e-12/1e-5``). The checked merge refuses a file whose settings are not the corner's chosen ones, a merge of two files of different settings fails on that header line, and a run of pulse widths or delays alone refuses a file of other settings than its own. The files of both corners were written before the comment named the settings; ``lutra rewrite --settings 20e-12/1e-5`` gave them theirs, since both are whole runs under those settings (T10, T11). The cache key of a run hashes the deck, the subcircuit and the same kit files.

7 Measured figures
==================

The figures below come from the runs named in the runs table at the end of this section. Section 7.1 gives the search cost of the interpolating search (build order step 4); the table after it keeps the figures of the bisection runs before it.

7.1 Search cost
---------------

Run T6 characterised both cells with the interpolating search and an empty cache. Simulations are ngspice transients, and an ngspice run may hold several margins. Medians are per point.

.. list-table::
   :header-rows: 1

   * - Figure
     - sg13g2_dfrbp_1
     - sg13g2_dfrbpq_2
     - Run
   * - constraint searches
     - 404
     - 410
     - T6
   * - simulations per point, first point of a table (6 points each)
     - 20
     - 19
     - T6
   * - simulations per point, seeded (mean)
     - 13 (14.1)
     - 13 (14.0)
     - T6
   * - ngspice runs per point, first and seeded
     - 13 and 6
     - 13 and 6
     - T6
   * - CPU seconds per constraint simulation
     - 0.74
     - 0.70
     - T6
   * - CPU seconds per constraint point
     - 10.4
     - 9.8
     - T6
   * - CPU per constraint table
     - 468 s to 995 s
     - 409 s to 1047 s
     - T6
   * - CPU seconds per delay simulation
     - 1.56
     - 1.25
     - T6
   * - CPU per cell (constraints, delays, capacitance)
     - 5030 s
     - 4345 s
     - T6
   * - pushout value above the pass-fail value, median (largest)
     - 20.2 ps (195.0 ps)
     - 20.5 ps (193.8 ps)
     - T6
   * - entries against the bisection files of run T5
     - -0.2 ps to +0.3 ps over 404 entries
     - -0.2 ps to +0.3 ps over 410 entries
     - T6
   * - ngspice start-up share of a constraint run
     - 35 %: 0.19 of 0.54 CPU s for the deck cut to a 1 ps transient
     -
     - ST2
   * - the same start-up from the whole runs, less the transient analysis time that ngspice reports
     - 0.18 CPU s
     -
     - ST2
   * - CPU that a batch saves per added margin
     - 0.31 s, 9 margins in one run against 9 lone runs
     -
     - ST2

CPU seconds of the same deck vary between runs on this machine: the whole deck took a median 0.95 CPU s in run ST1 and 0.54 CPU s in run ST2, half an hour apart, with no other run on the machine either time. Shares and ratios are therefore compared, and CPU seconds only within one run. ``lutra startup`` now sets lone runs against batches in 4 rounds of alternating order and sums them, so that a change of load during the measure falls on both sums; run ST2 measured one round.

The goals of the plan are 8 simulations per seeded point and 12 at the first point of a table. Neither is met, and both stand on the pending list with these figures. The checks of section 4 alone take 10 simulations a point: the reference, the two ends of each bracket and five check margins. A seeded search reached that floor at 29 of the 310 seeded points of run SI1, and at most 24 simulations at any. A first point has no prediction, so its search starts at margin 0 and widens by 20 ps, 40 ps and so on before its brackets close.

The side-by-side runs SB1 and SI1 searched the four D setup and hold tables of sg13g2_dfrbp_1 at typ_1p20V_25C, 314 points, each with an empty cache and 4 workers. Their report, ``reports/typ_1p20V_25C/side_by_side.md``, is written by ``lutra side-by-side`` from the two result records. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - bisection (SB1)
     - interpolation (SI1)
   * - simulations per point, first point of a table (4 points)
     - 28
     - 20
   * - simulations per point, seeded (mean)
     - 23 (22.4)
     - 13 (13.8)
   * - ngspice runs per point, first and seeded
     - 28 and 23
     - 13 and 6
   * - CPU seconds per simulation
     - 0.85
     - 0.77
   * - CPU seconds per point
     - 19.0
     - 10.7
   * - CPU per table: setup rise, setup fall, hold rise, hold fall
     - 867 s, 1605 s, 1340 s, 2160 s
     - 487 s, 832 s, 823 s, 1212 s
   * - CPU of all 314 points
     - 5972 s
     - 3353 s
   * - wall time on 4 workers
     - 27.8 min
     - 14.8 min

Every entry of the two agrees within its bound. The largest pushout difference, interpolation minus bisection, is +0.23 ps (hold fall at 1.0 ns related, 0.65 ns constrained; bound 0.5 ps), and the largest pass-fail difference is +0.96 ps (hold fall at 1.8537 ns and 0.65 ns; bound 1 ps). The pass-fail difference comes close to its bound because the bisection's pass end lies anywhere within 1 ps above the boundary and the interpolating search's on the next whole ps.

7.2 Bisection runs
------------------

The figures below come from the bisection runs before build order step 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - sg13g2_dfrbp_1
     - sg13g2_dfrbpq_2
     - Run
   * - constraint searches
     - 120
     - 120
     - T3
   * - simulations per point, first point of a table
     - 27.3
     - 27.5
     - T3
   * - simulations per point, seeded
     - 24.9
     - 24.7
     - T3
   * - CPU seconds per constraint simulation
     - 0.93
     - 0.86
     - T3
   * - CPU seconds per delay simulation
     - 1.44
     - 1.26
     - T3
   * - CPU per constraint table (20 points)
     - 468 s
     - 427 s
     - T3
   * - CPU per cell (constraints, delays, capacitance)
     - 3563 s
     - 2900 s
     - T3
   * - CI sample, 16 seeded searches, 4 delay points, 48 capacitance runs
     - 22.7 simulations per search, 201 s wall on 2 cores
     -
     - CI3
   * - constraint searches on the refined grids
     - 320
     - 326
     - T4
   * - simulations per point, first point of a table, refined grids
     - 27.3
     - 27.5
     - T4
   * - simulations per point, seeded, refined grids
     - 22.3
     - 22.2
     - T4
   * - CPU of the constraint searches, refined grids
     - 9878 s
     - 9038 s
     - T4
   * - constraint searches on the grids of S2, points of unchanged tables and row beginnings read from the cache
     - 404
     - 410
     - T5
   * - CPU of those searches
     - 4686 s
     - 4732 s
     - T5

7.3 Runs
--------

The runs at typ_1p20V_25C are listed below, and those at slow_1p08V_125C in section 13.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - T3
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C`` with a cache that no earlier run could serve (the kit digest had changed), 8 workers
     - 13 min 41 s wall, 105 min CPU, no group left out; the committed files
   * - CI3
     - ``bash .ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``
     - 6 min 51 s wall, the sample equal to the committed one (``signoff`` rebuilt: 0 entries differ)
   * - CI5
     - ``bash .ci/run`` on a clean clone of the Liberty editor's last commit with an empty HOME under ``taskset -c 0,1``
     - 9 min 11 s wall, SIGNOFF OPEN with only pending rows open
   * - CI7
     - ``bash .ci/run`` on a clean clone of commit c99c9fe (the files of T4) with an empty HOME under ``taskset -c 0,1``
     - 12 min 33 s wall, every gate passed, SIGNOFF OPEN with only pending rows open
   * - CI8
     - ``bash .ci/run`` on a clean clone of commit c0361bc (the files of T5) with an empty HOME under ``taskset -c 0,1``
     - 13 min 34 s wall, every gate passed, SIGNOFF OPEN with only pending rows open, see section 9
   * - SO
     - ``signoff run signoff/lutra.toml`` on the files of T3
     - SIGNOFF OPEN with only pending rows open, see section 8
   * - B1
     - ``taskset -c 0 make bench``, one core, the six kit Liberty files parsed and every table checked, limit 10 s
     - 1.11 s to 1.54 s a file, see section 10
   * - S1
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --name S1`` on the files of T3, 8 workers
     - 516 searches, 10,912 simulations, 244 CPU min, 37 min wall; 140 of 516 points outside the bound, see section 11
   * - T4
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2`` on the grids that S1 refined, 8 workers shared with run S2 at the lowest priority
     - 646 searches, 14,448 simulations, 50 min wall, no group left out; the committed files
   * - SO2
     - ``signoff run signoff/lutra.toml`` on the files of T4 under ``taskset -c 0,1``, without the CI sample, so ``rebuilt`` could not run
     - kit median 6 % for constraints, arcs 54 of 54, the index-exchange fault caught; the reference CSV of sections 11.3 and 11.4
   * - U1
     - ``taskset -c 0,1 lutra check unseen`` on the merged files of T4
     - all 8 points within the bound, worst -3.12 ps against 11.29 ps
   * - S2
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --name S2 --reuse S1 --grids`` on the grids of S1, judged on the files of T4
     - 1486 searches, 31,670 simulations, 595 CPU min, 127 min wall; 34 of 1596 points outside the bound, see section 11.2
   * - T5
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2`` on the grids of S2, with the cache of T4, 8 workers shared with run S3 at the lowest priority
     - 814 searches, 24 min wall, no group left out; the committed files
   * - SO3
     - ``signoff run signoff/lutra.toml --only reference`` on the files of T5
     - kit median 6 % for constraints; the reference CSV of sections 11.3 and 11.4
   * - U2
     - ``taskset -c 0,1 lutra check unseen`` on the merged files of T5
     - all 8 points within the bound, worst -3.12 ps against 11.29 ps, see section 11.5
   * - S3
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --name S3 --reuse S1 --reuse S2 --grids`` on the grids of S2, judged on the files of T5
     - 632 searches, 13,817 simulations, 252 CPU min, 57 min wall; all 2060 points within the bound, see section 11.2
   * - SB1
     - ``lutra characterise sg13g2_dfrbp_1 --pins D --constraints-only --search bisection --jobs 4 --build build/sbs-bisection`` with an empty cache, beside SI1 and then T6
     - 314 searches, 7,042 simulations, 5972 CPU s, 27.8 min wall, no group left out; a result record and no Liberty file
   * - SI1
     - ``lutra characterise sg13g2_dfrbp_1 --pins D --constraints-only --jobs 4 --build build/sbs-interpolation`` with an empty cache, beside SB1
     - 314 searches, 4,348 simulations in 2,271 ngspice runs, 3353 CPU s, 14.8 min wall, no group left out
   * - T6
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --jobs 6 --build build/t6`` on the grids of S2 with an empty cache, 6 workers, the first 14 min beside SB1
     - 814 searches, 27.6 min wall, no group left out; the committed files
   * - ST1
     - ``taskset -c 7 lutra startup --repeats 9`` on a machine with no other run, before the rusage measure was added
     - whole deck 0.95 CPU s, cut deck 0.31 CPU s (33 %, medians of 9); 9 margins in one run 6.26 CPU s against 8.61 CPU s alone
   * - ST2
     - ``taskset -c 7 lutra startup --repeats 9`` on a machine with no other run
     - whole deck 0.54 CPU s, cut deck 0.19 CPU s, whole deck less ngspice's transient time 0.18 CPU s (medians of 9); 9 margins in one run 3.98 CPU s against 6.42 CPU s alone
   * - SO4
     - ``make sample lib unseen signoff classes report`` on the files of T6, 8 workers, an empty cache
     - the CI sample equal to the committed one (0 entries differ), SIGNOFF OPEN with only pending rows open, kit median 6.34 % for constraints, arcs 54 of 54, both planted faults caught; the reference CSV of the committed reports
   * - U3
     - ``lutra check unseen`` on the merged files of T6, within SO4
     - all 8 points within the bound, worst -3.19 ps against 11.29 ps
   * - CI12
     - ``bash .ci/run`` on a clean clone of commit b43a23e (the files of T6) with an empty HOME under ``taskset -c 0,1``
     - 6 min 10 s wall, every gate passed, the CI sample equal to the committed one, SIGNOFF OPEN with only pending rows open, see section 9
   * - CI21
     - ``bash .ci/run`` on a clean clone of commit ffaff3c (the timed paths after review) with an empty HOME under ``taskset -c 0,1``
     - 14 min 1 s wall, every gate passed, 26 of 26 timed-path figures within their bounds and the report equal to the committed one, SIGNOFF OPEN with only pending rows open, see section 9
   * - CI23
     - ``bash .ci/run`` on a clean clone of commit b30ce1e (the pulse width and delay tables through the study) with an empty HOME under ``taskset -c 0,1``
     - 14 min 23 s wall, every gate passed, all 14 unseen points within the bound, 26 of 26 timed-path figures within their bounds, SIGNOFF OPEN with only pending rows open, see section 9
   * - P0
     - every pulse width point of both cells searched alone with no prediction, by ``run_searches`` called from a script outside the repository, 6 workers, before the trend stopped judging pulse widths
     - 128 searches, the same values as P1; 18 searches found a falling delay, in every CLK group of both cells and at one point of RESET_B of sg13g2_dfrbp_1 (section 3.1)
   * - P1
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --pulses-only --jobs 6 --build build/p1`` with an empty cache, 6 workers
     - 128 searches, 4.7 min wall, 1,529 CPU s, a median of 19 simulations a point (first points 19.9 and 21.1, seeded 18.9 and 19.0), no group left out, 20 searches with an unjudged trend finding; the values that P3 wrote again
   * - P2
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --pulses-only --jobs 6 --build build/p2`` with a pushout holding the delay within p either way, 6 workers
     - 121 searches; both CLK groups left out, sg13g2_dfrbp_1 at 0.8 ns (a pass at 276.00 ps below a failure at 307.25 ps) and sg13g2_dfrbpq_2 at 1.5 ns (341.00 ps below 401.25 ps); not committed
   * - P3
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --pulses-only --jobs 6 --build build/p3`` with an empty cache, 6 workers, with the four margins above the value
     - 128 searches, 4.3 min wall, 1,382 CPU s, a median of 23 simulations a point (first points 23.9 and 25.0, seeded 22.9 and 23.0), no group left out, the values of P1, 25 searches with an unjudged trend finding; the pulse widths of the committed files
   * - P4
     - the CLK low pulse of sg13g2_dfrbp_1 at 2.5074 ns capturing a 0, at widths of 398, 410, 442.3, 500 and 6179 ps, by ``pulse.plan`` and ``pulse.evaluate`` from a script outside the repository
     - clock-to-Q 473.6, 376.9, 403.1, 435.2 and 478.7 ps, every width passing the pass-fail criterion
   * - SO5
     - ``make sample`` and ``signoff run signoff/lutra.toml`` on the files of P1, the same as those of P3, under ``taskset -c 0-5``, then ``make classes report``
     - the CI sample equal to the committed one, SIGNOFF OPEN with only pending rows open, kit median 6.69 % for constraints, arcs 60 of 60, both planted faults caught, both classes within their bounds; the reference CSV of the committed reports
   * - TP0
     - ``bin/lutra paths --corner typ_1p20V_25C`` under ``taskset -c 0,1``, with the stored level at the next edge as the only criterion of a capture, 8 clock edges a run and bisections from fixed wide limits
     - arrivals as in TP1, smallest period 0.4778 ns in ngspice (+4.49 %), hold skews 0.1978 ns and 0.2089 ns against hold slacks of 0.1666 ns and 0.1725 ns (-15.79 % and -17.42 %, both missed); not committed
   * - TP1
     - ``bin/lutra paths --corner typ_1p20V_25C --build build/tp1`` under ``taskset -c 2,3`` with an empty cache, while a review ran ngspice on two other cores
     - 25 ngspice runs, 195 s wall on 2 workers, 23 of 23 figures within 10 %, with p of the clock-to-output at the design's own load allowed; hold skew at tap_reg 0.1833 ns against a slack of 0.1725 ns (-5.88 %); not committed
   * - TP2
     - ``bin/lutra paths --corner typ_1p20V_25C`` under ``taskset -c 2-5``, no run of its decks cached, with the allowance taken at 5 fF and the times in place
     - 26 ngspice runs, 110 s wall on 4 workers, 26 of 26 figures within their bounds (section 12); the committed ``reports/timed_paths.typ_1p20V_25C.txt``
   * - TP3
     - the design at the passing period of TP2, 0.5109 ns, read back from the cache of TP2 by ``transistor.captures`` from a script outside the repository
     - clock-to-Q of tap_reg 302.33 ps rising against 302.20 ps at the SDC's period (+0.04 %) and 266.76 ps falling against 272.72 ps; latest arrival at bank0/D 0.3023 ns
   * - SO6
     - ``make sample`` and ``signoff run signoff/lutra.toml`` on the files of P6, with the cache of the runs before, then ``make classes report``
     - the CI sample equal to the committed one, SIGNOFF OPEN with only pending rows open, kit median 7.10 % for constraints and 2.23 % over 1152 delay and slew entries, arcs 60 of 60, both planted faults caught, both classes within their bounds; the reference CSV of the committed reports
   * - S4
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --group pulse --name S4 --jobs 5`` on the files of P3, beside S5
     - 112 searches, 2,526 simulations, 1,491 CPU s, 310 s wall; 42 midpoints, none outside the bound, 26 more than 2 ps low (section 11.6)
   * - S5
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --group delay --name S5 --jobs 3`` on the files of P3, beside S4, P5 and S6
     - 1,932 delay simulations, 2,808 CPU s, 949 s wall; 2898 off-grid points, every one within the bound (section 11.7)
   * - P5
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --pulses-only --jobs 5`` on the grids of S4, with the cache of P3 and S4, beside S5
     - 100 searches a cell, 994 and 1,054 CPU s, 534 and 538 samples from the cache, no group left out
   * - S6
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --group pulse --name S6 --reuse S4 --jobs 5`` on the files of P5
     - 144 searches, 3,613 simulations, 2,282 CPU s, 467 s wall; 68 midpoints, none outside the bound, 5 more than 2 ps low
   * - P6
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --pulses-only --jobs 7`` on the grids of S6, with the cache of the runs before
     - 112 and 108 searches, 84 and 56 CPU s, 2,075 and 2,066 samples from the cache, no group left out; the pulse widths of the committed files
   * - S7
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --group pulse --name S7 --reuse S4 --reuse S6 --jobs 6`` on the files of P6
     - 40 searches, 1,071 simulations, 740 CPU s, 132 s wall; 73 midpoints, none outside the bound and none more than 2 ps low
   * - U4
     - ``lutra check unseen --jobs 6`` on the merged files of P6, with the cache of the runs before
     - all 14 points within the bound, 551 simulations; the six pulse width points, three of them inside at 0.6271 ns, read 0.24 to 0.85 ps low
   * - U5
     - ``lutra check unseen --jobs 6`` on the merged files of P6, the inside pulse width points moved to 0.7113 ns, with the cache of U4
     - all 14 points within the bound, 203 simulations; the six pulse width points read 0.53 to 1.50 ps low (section 11.5)

8 Sign-off and second opinions
==============================

Run SO4, on the files of T6 and the CI sample rebuilt by the interpolating search, gives the results below for typ_1p20V_25C. The index-exchange fault row is from run SO2. Run SO5 repeated it on the files of P1, which add the pulse widths, and run SO6 on the files of P6, whose pulse width tables are refined; where a figure differs, it is given in the row.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - kit median error of constraints
     - 6.34 % (goal at most 25 %); 6.69 % in SO5, whose 48 pulse width entries lie furthest from the kit at slow transitions (section 3.1); 7.10 % in SO6, on the refined pulse width tables of P6 with 79 entries
   * - kit median error of delays and slews
     - 2.23 % over 1152 entries (bound 25 %)
   * - arcs
     - 54 of 54 items pass, every delay, slew, constraint and capacitance item of both cells; 60 of 60 in SO5, with the six pulse width items below
   * - liberty
     - OpenSTA reads the library with no complaint and Yosys reads it
   * - rebuilt
     - the CI sample rebuilt with 0 entries differing
   * - fault, setup against the falling clock
     - caught by rebuilt: setup rise_constraint at the first grid point moves from 0.1228 ns to -0.9187 ns, fall_constraint from 0.1203 ns to -0.9147 ns
   * - fault, ``index_1`` and ``index_2`` exchanged (run SO2)
     - caught by the unseen-points gate: D setup rise of sg13g2_dfrbp_1 at (0.2713, 0.6271) ns moves from 244.7 ps to 127.0 ps against a bisection of 245.0 ps, and 5 of the 8 points miss

``signoff`` judges each pulse width table at its first entry, 18.6 ps: the cell must work at a width a little above the table's value and be disturbed at about 0.7 times it. Run SO5 printed the items below, every one a pass.

.. list-table::
   :header-rows: 1

   * - Cell and table
     - Table (ps)
     - Works at (ps)
     - Disturbed at (ps)
   * - sg13g2_dfrbp_1 CLK high
     - 108
     - 115.1
     - 75.6
   * - sg13g2_dfrbp_1 CLK low
     - 149.8
     - 157.3
     - 104.9
   * - sg13g2_dfrbp_1 RESET_B low
     - 113.8
     - 120.9
     - 79.66
   * - sg13g2_dfrbpq_2 CLK high
     - 85
     - 91.48
     - 59.5
   * - sg13g2_dfrbpq_2 CLK low
     - 146.3
     - 153.6
     - 102.4
   * - sg13g2_dfrbpq_2 RESET_B low
     - 110
     - 116.5
     - 77

The second opinions are unit tests and run in CI. The table below gives the figures of their last run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second opinion
     - Result
   * - crossings and transitions
     - ngspice ``meas`` on the same inverter run
     - within 1.3 fs (delay) and 5.6 fs (transition)
   * - raw reader
     - ngspice ASCII raw of the same run
     - equal to 1e-12 relative
   * - setup, D rise, 18.6 ps on both pins (122.7 ps)
     - a separately written deck with ngspice ``meas``
     - Q_N within 1.1 times its reference at +1 ps (176.3 ps against 177.0 ps), above it at -1 ps (177.7 ps)
   * - hold, D fall, 18.6 ps on both pins (-19.4 ps)
     - the same deck
     - Q_N 175.8 ps at +1 ps, 177.9 ps at -1 ps, limit 177.0 ps
   * - recovery, RESET_B release, 18.6 ps on both pins (132.3 ps), sg13g2_dfrbp_1
     - a separately written deck with ngspice ``meas``, D at 1, 5 fF on both outputs, 1 ps largest step
     - captures with Q_N at 176.0 ps against a limit of 177.0 ps (1.1 times 160.9 ps) at +1 ps; Q_N at 177.5 ps at -1 ps
   * - removal, RESET_B release, 18.6 ps on both pins (-103.0 ps), sg13g2_dfrbp_1
     - the same deck
     - Q holds the reset level within 0.0013 V and Q_N within 0.025 V (g = 0.12 V) at +1 ps; Q captures the 1 at -1 ps
   * - the release edge of both checks reversed, or the margin's sign
     - the same deck
     - neither check passes at +1 ps and fails at -1 ps: a reversed edge asserts the clear, and a reversed sign puts the release on the other side of the clock
   * - input capacitance of D and CLK
     - gate area at 15 fF/um2 plus 0.3 fF/um overlap per side
     - committed values 0.80 and 0.79 times the estimate (factor 1.6 allowed)

The recovery and removal deck (``test_second_opinion_async.py``) first ran with a 20 ps largest step and ngspice's default ``abstol``, ``vntol`` and ``chgtol``, and then both samples 1 ps below the committed values passed: recovery passed down to 2.3 ps below its value. With the tolerances of the transient row of section 2, or with a largest step of 1 ps, both boundaries lie between the two samples again. The deck keeps the 1 ps step. At -1 ps recovery fails on Q_N alone, since Q still lies within its own limit, so both outputs are judged, as the method does.

9 CI stage times
================

The stage times below were measured in runs CI26 and CI25, on 2 cores with both typ_1p20V_25C and slow_1p08V_125C built (each corner stage gives typ first). CI26 ran on an otherwise idle machine, and CI25 while short unit test runs took one other core at times, which may account for its longer gate stages. The earlier columns come from run CI23, on 2 cores of an otherwise idle machine with the pulse width points in the unseen-points gate, in run CI21, on 2 cores of an otherwise idle machine with the timed paths, and in run CI12, on 2 cores with the interpolating search, while unit tests of single-line mutants ran on 4 other cores for its first two minutes. The column for run CI8, the last one with the bisection, was measured while run S3 held the other 6 cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - CI26
     - CI25
     - CI23
     - CI21
     - CI12
     - CI8
   * - set-up (virtual environment from the package index) and the pending list
     - 22 s
     - 29 s
     - 21 s
     - 27 s
     - 18 s
     - 34 s
   * - unit tests
     - 226 s (1744 tests)
     - 274 s (1743 tests)
     - 168 s (1663 tests)
     - 236 s (1535 tests)
     - 104 s (954 tests)
     - 107 s (728 tests)
   * - CI sample (16 searches, 4 delay points, 48 capacitance runs)
     - 112 s and 128 s
     - 132 s and 120 s, 16.9 and 19.1 simulations in 11.0 and 13.1 ngspice runs a search
     - 91 s, 16.9 simulations in 11.0 ngspice runs a search
     - 107 s, 16.9 simulations in 11.0 ngspice runs a search
     - 91 s, 16.9 simulations in 11.0 ngspice runs a search
     - 247 s
   * - merge, with the header and digest checks
     - 2 s
     - 2 s
     - 1 s
     - 2 s
     - 1 s
     - 2 s
   * - timed paths (Yosys, OpenSTA and 26 ngspice runs)
     - 194 s and 163 s
     - 249 s and 248 s, the hold runs at twice the SDC's period
     - 192 s
     - 194 s
     - not built
     - not built
   * - unseen-points gate (8 constraint points, 1 side state each, and from CI23 6 pulse width points)
     - 132 s and 165 s
     - 226 s and 202 s, 14 points a corner
     - 181 s, 14 points and 24 searches (the 6 pulse width points at 2 or 4 side states)
     - 68 s
     - 35 s
     - 106 s
   * - ``signoff run``, with the two planted faults
     - 237 s, of which 192 s
     - 273 s, of which the faults took 232 s
     - 201 s, of which 172 s
     - 199 s, of which the faults' rebuilds and checks took 166 s
     - 116 s, of which 100 s
     - 309 s, of which 271 s
   * - class bounds
     - 1 s and 1 s
     - 1 s and 2 s
     - 2 s
     - 2 s
     - 1 s
     - 1 s
   * - reports written again and compared
     - 4 s and 4 s
     - 4 s and 6 s
     - 6 s
     - 6 s
     - 4 s
     - 8 s
   * - whole ``.ci/run``
     - 23 min 11 s, SIGNOFF OPEN with only pending rows open
     - 29 min 28 s, SIGNOFF OPEN with only pending rows open
     - 14 min 23 s, SIGNOFF OPEN with only pending rows open
     - 14 min 1 s, SIGNOFF OPEN with only pending rows open
     - 6 min 10 s, SIGNOFF OPEN with only pending rows open
     - 13 min 34 s

A search of the CI sample takes more simulations than a seeded point of a whole run (13), because the committed file gives no pass-fail gap, so its pass-fail ladder starts from the estimate of section 4.

10 Liberty editor
=================

Every Liberty file that LUTRA reads or writes goes through one parser and one writer in ``lutra/liberty``. The per-cell files, the merged library, the CI sample, the seeds read back from a committed file and the kit's header all take this path. The parser is a LALR grammar in lark. It keeps groups, simple and complex attributes in their order, keeps every number as its decimal text and drops comments. As OpenSTA's reader does, it takes semicolons after attributes and groups as optional, complex values separated by blanks, and bus ranges in names (``D[3:0]``), and it refuses a line break inside a string that no backslash continues. Unquoted expressions with blanks and variable statements are refused, and none of the kit's files holds one. The writer prints two-space indentation, a semicolon after every attribute and one table row per line, and a second write of its own output is byte-identical.

A parsed library has every table checked against its indices. A table is any group of a table kind (``cell_rise``, ``rise_constraint``, ``rise_power`` and the like) or any group with ``values``. It must name ``scalar`` or a template of the library, a ``power_lut_template`` for power tables and an ``lu_table_template`` for the others, since OpenSTA keeps the two kinds apart and a name may stand in both. A template name given twice within one kind is refused. Every index must be strictly increasing, and the values must hold one row for a one-dimensional table and one row per ``index_1`` point for a two-dimensional one, each as long as the last index. A syntax error names the file, line, column and the tokens that the parser could have taken there. A table that does not fit names the file, line and column of the offending row or index.

The operations below are library functions and ``lutra lib`` verbs.

.. list-table::
   :header-rows: 1

   * - Verb
     - Function
     - Action
   * - ``parse FILE... [--time] [--limit S]``
     - ``parse_file``
     - parses and checks every table, prints cells and tables, the parse time with ``--time``, and fails a file that takes longer than ``--limit``
   * - ``write FILE [-o OUT]``
     - ``write``
     - canonical text
   * - ``merge FILE... [-o OUT]``
     - ``merge``
     - one library from per-cell files whose headers are identical, refusing a cell named twice
   * - ``merge --corner CORNER``
     - ``merge_checked``
     - ``make lib``: the files of ``lib/CORNER``, each in canonical form, holding the one cell it is named after, and matched with the kit header, the kit digest and the corner's transient settings, into ``build/lib/CORNER/lutra_CORNER.lib``
   * - ``subset FILE CELL... [-o OUT]``
     - ``subset``
     - the named cells in the library's order, refusing a cell that is absent or named twice
   * - ``scale FILE --table KIND --factor K``
     - ``scale``
     - multiplies the values of every table of the named kinds by a positive, finite factor, refusing a kind that the file lacks
   * - ``convert FILE [--time ps] [--capacitance ff]``
     - ``convert``
     - rewrites every time and capacitance value in the new units (1, 10 or 100 of a time unit, 1 of a capacitance unit, as Liberty allows) and sets ``time_unit`` and ``capacitive_load_unit``
   * - ``match FILE... --corner CORNER``
     - ``match_header``
     - compares the header with the kit's of the corner

Scaling and conversion use exact decimal arithmetic, so no value is rounded. A plain number written at the project's resolution or finer (0.1 ps and 0.01 fF in the library's units) keeps at least that resolution and gains places where the exact product needs them. A coarser number, such as the header defaults copied from the kit, is written in its shortest form. A number with an exponent keeps its style, and a power of ten moves only its exponent. ``--minimal`` writes every plain number in its shortest form, which suits the kit's own files. Text cannot show how many trailing zeros a number had before an exact product, so a number coarser than the resolution whose product reaches it comes back padded (0.001 ns times 1.25 and then 0.8 gives 0.0010).

Conversion rewrites table values by table kind, indices by the template's variable, and the attributes listed below wherever they stand. Internal power is an energy in capacitance times voltage squared, so its tables follow the capacitance unit and not the time unit. A table kind or a template variable of unknown unit is refused rather than left unconverted, and so is a number under an attribute name that suggests a unit (transition, capacitance, pulse width, period, borrow, constraint, slew, delay or time) but stands in neither list. A factor whose quotient has no exact decimal form is refused.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Attributes
   * - time
     - ``default_max_transition``, ``max_transition``, ``min_transition``, ``min_period``, ``min_pulse_width_high``, ``min_pulse_width_low``, ``constraint_high`` and ``constraint_low`` (``min_pulse_width``), ``constraint`` (``minimum_period``), ``max_time_borrow``
   * - capacitance
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``min_capacitance``, ``max_capacitance``, ``rise_capacitance_range``, ``fall_capacitance_range``, ``default_max_capacitance``, ``default_input_pin_cap``, ``default_output_pin_cap``, ``default_inout_pin_cap``, ``default_wire_load_capacitance``

The header of every written file is compared with the kit's header of its corner before the file is written, and again by ``make lib``. The compared attributes are the units (``time_unit``, ``voltage_unit``, ``current_unit``, ``capacitive_load_unit``, ``leakage_power_unit``, ``pulling_resistance_unit``), the input, output and slew thresholds, ``slew_derate_from_library``, ``nom_process``, ``nom_voltage``, ``nom_temperature``, ``default_operating_conditions`` and the ``operating_conditions`` groups. They are compared as text, so a value written in another form (1.20 for 1.2) is refused as well. The kit header is parsed once a process, up to the first cell of the kit file, and the same object gives the thresholds of the stimulus and the measurements.

The invariants below are unit tests and run in CI on every committed Liberty file, and the first on all six kit files.

.. list-table::
   :header-rows: 1

   * - Invariant
     - Test
   * - parse, write and parse give the same tree, and a second write is byte-identical
     - ``test_round_trip_committed_file``, ``test_round_trip_kit_file``
   * - the kit header read up to the first cell equals the whole file less its cells
     - ``test_round_trip_kit_file``
   * - merging the per-cell files of a corner and taking each cell back returns each file byte for byte
     - ``test_merge_then_subset_returns_each_file``
   * - scaling by k and then 1/k returns the same text for k of 10, 0.1, 1000, 0.001, 1.25 and 0.8
     - ``test_scale_by_k_then_one_over_k``
   * - ns to ps and back, pF to fF and back, and both at once return the same text
     - ``test_convert_and_back``
   * - the same on the kit's typical file with ``--minimal``
     - ``test_convert_and_scale_round_trip_on_a_kit_file_in_shortest_form``

The parse times of run B1 are given below. No construct of the six kit files is refused by the grammar or by the table check.

.. list-table::
   :header-rows: 1

   * - Kit file
     - Size
     - Cells
     - Tables
     - Parse time (B1)
   * - sg13g2_stdcell_fast_1p32V_m40C.lib
     - 1,721,355 bytes
     - 84
     - 2197
     - 1.11 s
   * - sg13g2_stdcell_fast_1p65V_m40C.lib
     - 1,715,385 bytes
     - 84
     - 2197
     - 1.24 s
   * - sg13g2_stdcell_slow_1p08V_125C.lib
     - 1,715,979 bytes
     - 84
     - 2197
     - 1.27 s
   * - sg13g2_stdcell_slow_1p35V_125C.lib
     - 1,713,881 bytes
     - 84
     - 2197
     - 1.54 s
   * - sg13g2_stdcell_typ_1p20V_25C.lib
     - 1,720,231 bytes
     - 84
     - 2197
     - 1.47 s
   * - sg13g2_stdcell_typ_1p50V_25C.lib
     - 1,717,445 bytes
     - 84
     - 2197
     - 1.18 s

11 Accuracy gates and the grid study
====================================

Three gates judge the written library, and CI fails when one misses. They are judged for what is built, and none of them may stand on the pending list.

.. list-table::
   :header-rows: 1

   * - Gate
     - Figure
     - Bound
     - Command
   * - kit median
     - median error of constraint entries against the kit's tables, per corner
     - 25 %
     - ``signoff run`` (a goal of the locked limits)
   * - class bound
     - median absolute error against the kit per arc class, per corner
     - ``signoff/class_bounds.toml``, at most 2 x 25 % of the class's median absolute kit value
     - ``lutra check classes``, reading the reference CSV of the last ``signoff`` run
   * - unseen points
     - error of the written table, as OpenSTA interpolates it, against a direct search at fixed off-grid points
     - 2 ps or 5 % of the searched value, whichever is larger
     - ``lutra check unseen``

11.1 Unseen points
------------------

The gate reads the merged library of the corner and, for each point of ``signoff/unseen_points.toml``, looks the table up as OpenSTA does: bilinear inside the table, linear beyond its ends, the axes taken by the template's variable names. At each side state of the simulation it takes every arc of the pin, related pin and timing type whose ``when`` holds or that has none, and the largest of their values. The interpolating search of section 4 starts from that value and runs with its checks (runs U1 and U2 used the bisection, from the value plus and minus 20 ps). Side states under which the same arcs apply are judged together against the largest of their searched values, since the table holds the worst of them. A point that is on a grid point, outside the table or not where its ``where`` says, a class of the library without a setup-like and a hold-like point inside and in the last interval, a failed search and an unparsed list all fail the gate.

A point meets the gate when its error lies within its bound less the corner's simulation error of section 4.1, 0.50 ps at typ and 0.75 ps at slow, so within 1.50 ps and 1.25 ps where the 2 ps floor binds.

The points lie inside the table at 0.2713 ns related and 0.6271 ns constrained transition, and in the last interval of both axes at 2.3311 ns and 2.2419 ns. Neither is a midpoint that refinement by halving can reach. At typ the point in the last interval of D hold fall of sg13g2_dfrbpq_2 lies at 2.4113 and 2.4419 ns, since run S21 added 2.344 ns to that table's related axis; there it stays in the last interval of both axes when the planted index exchange swaps them, so that the fault is judged on values (design review H-16). The list holds D setup rise of sg13g2_dfrbp_1, D hold fall of sg13g2_dfrbpq_2, RESET_B recovery of sg13g2_dfrbpq_2 and RESET_B removal of sg13g2_dfrbp_1.

A pulse width point has one transition, the pin's own. The gate reads the one-dimensional table linearly, as OpenSTA does, searches the width at every side state of the pulse with the search of section 3.1, and judges the largest width against the table, since the table holds the widest. Each pulse kind of the library (a pin and level: CLK high, CLK low and RESET_B low) needs a point inside its table and one in its last interval, and each cell with a pulse width table needs a point of its own. The list holds CLK high of sg13g2_dfrbp_1 at 0.7113 ns and of sg13g2_dfrbpq_2 at 2.3311 ns, CLK low of sg13g2_dfrbpq_2 at 0.7113 ns and of sg13g2_dfrbp_1 at 2.3311 ns, and RESET_B low of sg13g2_dfrbp_1 at 0.7113 ns and of sg13g2_dfrbpq_2 at 2.3311 ns. Neither transition is a point that halving the refined grids has reached. 0.7113 ns lies 56 % of the way from 0.6 ns to 0.8 ns, near the middle of its interval, where a table that reads low between points reads lowest; a point at 0.6271 ns, 14 % of the way (run U4), would see about half of that.

11.2 Interpolation study and grid refinement
--------------------------------------------

The study follows the article comparing NLDM with the scalable polynomial delay model, which checks a 7 by 7 table against a 13 by 13 oversampled one. Every interval of both axes of every constraint table is halved, the last interval included (the pulse width and delay tables follow in sections 11.6 and 11.7), and every resulting point that is off the grid is searched and compared with bilinear interpolation of the written table. Points are searched once per side state and the largest is taken, as for a grid point. A miss off the grid in one axis adds that interval's midpoint to the table's own index of that axis, and a miss at a centre adds both. Points go into the table's own ``index_1`` and ``index_2``, never into the shared template, and ``grids/CORNER.toml`` records each table's grid with the study run that added each point. A point whose search fails adds nothing, since a grid point there would fail in the same way. Midpoints are rounded to 0.1 ps, the resolution of the written index. With ``--grids`` the study searches on the grids of ``grids/CORNER.toml`` before the files are written on them, each search starting from the written table interpolated there, and the run is judged once the files are written. Runs S2 and S3 ran so, beside the characterisations T4 and T5. A later run reads the points of earlier runs at the same transitions (``--reuse``) instead of bisecting them again. Runs S1 to S3 used the bisection; ``lutra study`` now runs the interpolating search unless ``--search bisection`` is given, and its report names the search. From run S21 on, each interpolating search of the study stops at the pushout value (``value_only`` in the run record, and the report says so). The pass-fail bracket and the checks above and below the value decide whether a written value stands, which a midpoint is not, and the value is fixed before either runs, so the search returns the value of the whole search from the same margins. ``test_search_decks.py`` holds this on one midpoint of the typ study in ngspice: the value alone took the whole search's first 7 margins of 19, all from the cache, and returned its 85.75 ps. One difference remains: a whole search that misses a check runs again on the fine step, and a grid point takes that value, while the value alone never reruns. ``--whole-search`` runs the whole search at every midpoint.

A point meets its bound less the corner's simulation error of section 4.1 (from run S36 on, every interval and cell meets it along its whole length, section 11.9), and the run record holds the transient settings that its searches ran under: a run read back, reused or refined under other settings is refused. A constraint, delay or slew midpoint that reads low, the table below the direct value, by more than half its bound gains its grid point even within the bound, as a pulse width midpoint does at 2 ps (section 11.6): a lower setup, hold, recovery or removal time or a lower delay lets STA pass what fails in the cell. Every study page gives the signed error range of each table kind and counts the midpoints that read low. Runs S1 to S14 were judged before both rules. Runs S17 (typ, on the files of T10) and S18 (slow, on the files of T11) studied the D setup_rising rise_constraint tables of both cells under both rules (``reports/CORNER/study_S17.md`` and ``study_S18.md``). None of the 234 midpoints of either run lies outside its bound less the corner's simulation error. At typ 34 read low by more than half their bound, down to -13.10 ps, and at slow 26, down to -18.25 ps; the point of largest share at slow is still (2.5074, 1.7537) ns, -13.85 ps (sg13g2_dfrbp_1) and -13.75 ps (sg13g2_dfrbpq_2) against 20.24 ps. So the rule adds points to all four tables. S17 took 4059 simulations and 78.7 CPU minutes (20.2 CPU s a search) on 4 workers, and S18 4378 simulations and 76.9 CPU minutes on 5. Runs S19 (typ) and S20 (slow) studied the recovery and removal tables of both cells the same way. At typ one midpoint misses: removal of sg13g2_dfrbp_1 at (0.25, 0.0186) ns, table -65.60 ps against a direct search of -62.50 ps, -3.10 ps against 3.13 ps less 0.50 ps. Run S3 had found the same point 0.01 ps inside the bound without the simulation error, so it is the case that the error was taken off the bound for. Recovery reads from -9.85 to +3.30 ps and removal from -4.85 to +9.75 ps at typ, with 5 and 6 midpoints reading low by more than half their bound, and from -14.60 to +3.55 ps and -6.35 to +14.65 ps at slow, with 2 and 3. S19 took 140.3 CPU minutes and S20 138.8 on 3 workers each. Runs S21 to S26 then studied every table at typ under both rules, refined the grids and studied the files of T12 on them, where every midpoint meets its bound and none reads low by more than half of it, and runs S27 to S35 did the same at slow in two rounds of refinement, on the files of T13 and then T14 (section 11.8).

Run S1 bisected the 516 off-grid points of the twelve 5 by 4 tables of run T3 (43 a table). 140 points missed the bound: 80 of 171 in the hold tables, 36 of 172 in setup, 12 of 86 in recovery and 11 of 86 in removal. The largest error is +18.8 ps (hold rise of sg13g2_dfrbp_1 at 0.25 ns and 1.7537 ns, bound 12.8 ps), and 99 of the 140 misses are positive, so the starting grid mostly overstates hold. 71 misses lie off the grid in ``index_2`` only, 35 in ``index_1`` only and 34 at centres. One search failed its checks (hold rise of sg13g2_dfrbp_1 at 0.0593 ns and 2.5074 ns, where clock-to-Q changes by 0.06 ps per ps of margin and the pushout at 0.25 ps above the value missed by 0.015 ps), and it added no point. The run took 10,912 simulations (21.1 a search), 244 CPU minutes and 37 minutes on 8 workers. The table below gives each table's result and the points that S1 added. Errors are the table minus the bisection, and the worst point is the one whose error takes the largest share of its bound.

.. list-table::
   :header-rows: 1

   * - Table
     - Points outside
     - Worst error (ps)
     - Bound there (ps)
     - Points added to index_1 (ns)
     - Points added to index_2 (ns)
     - Grid after
   * - sg13g2_dfrbp_1 D hold_rising rise_constraint
     - 18 of 43
     - +5.3
     - 2.0
     - 0.0593, 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 9 by 7
   * - sg13g2_dfrbp_1 D hold_rising fall_constraint
     - 22 of 43
     - +10.3
     - 2.0
     - 0.0593, 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 9 by 7
   * - sg13g2_dfrbp_1 D setup_rising rise_constraint
     - 7 of 43
     - -4.5
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65
     - 8 by 6
   * - sg13g2_dfrbp_1 D setup_rising fall_constraint
     - 11 of 43
     - -12.0
     - 2.1
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 8 by 7
   * - sg13g2_dfrbp_1 RESET_B recovery_rising rise_constraint
     - 6 of 43
     - -3.6
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65
     - 8 by 6
   * - sg13g2_dfrbp_1 RESET_B removal_rising rise_constraint
     - 5 of 43
     - +3.8
     - 2.0
     - 0.8, 1.8537
     - 0.1593, 0.65
     - 7 by 6
   * - sg13g2_dfrbpq_2 D hold_rising rise_constraint
     - 19 of 43
     - +5.2
     - 2.0
     - 0.0593, 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 9 by 7
   * - sg13g2_dfrbpq_2 D hold_rising fall_constraint
     - 22 of 43
     - +9.8
     - 2.0
     - 0.0593, 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 9 by 7
   * - sg13g2_dfrbpq_2 D setup_rising rise_constraint
     - 7 of 43
     - -4.4
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65
     - 8 by 6
   * - sg13g2_dfrbpq_2 D setup_rising fall_constraint
     - 11 of 43
     - -11.9
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65, 1.7537
     - 8 by 7
   * - sg13g2_dfrbpq_2 RESET_B recovery_rising rise_constraint
     - 6 of 43
     - -3.6
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65
     - 8 by 6
   * - sg13g2_dfrbpq_2 RESET_B removal_rising rise_constraint
     - 6 of 43
     - +3.6
     - 2.0
     - 0.25, 0.8, 1.8537
     - 0.1593, 0.65
     - 8 by 6

Run T4 characterised both cells on these grids. Run S2 bisected every off-grid point of the refined grids, 1596 points of which 110 were read from S1 at the same transitions, and judged the files of T4. 34 points missed the bound, all in the D tables: 18 in hold fall, 14 in setup fall and 2 in hold rise. The largest share of a bound is -4.5 ps against 2.0 ps (setup fall of sg13g2_dfrbp_1 at 1.8537 ns and 0.475 ns), and the largest error is 13.0 ps, within its 5 % bound. 24 of the 34 misses lie at the constrained transition 0.475 ns, between 0.3 ns and 0.65 ns. No search failed. The run took 31,670 simulations (21.3 a search), 595 CPU minutes and 127 minutes on 8 workers, which it shared with runs T4 and CI7 for part of the time.

The refinement of S2 adds the points below, and the recovery and removal tables and the D setup rise tables keep the grids of S1.

.. list-table::
   :header-rows: 1

   * - Table (both cells)
     - Added to index_1 (ns)
     - Added to index_2 (ns)
     - Grid after
   * - D hold_rising rise_constraint
     -
     - 0.475
     - 9 by 8
   * - D hold_rising fall_constraint
     - 0.6, 1.0, 1.5269, 2.1806
     - 0.475
     - 13 by 8
   * - D setup_rising fall_constraint
     - 0.6, 2.1806
     - 0.089, 0.475
     - 10 by 9

Run T5 characterised both cells on the grids of S2, and run S3 bisected the 632 off-grid points of those grids that S1 and S2 had not measured and judged all 2060 off-grid points of the files of T5. Every point meets the bound. The point nearest its bound is removal of sg13g2_dfrbp_1 at 0.25 ns and 0.0186 ns, -3.12 ps against 3.13 ps, and the largest share in the D tables is +2.87 ps against 2.98 ps (setup fall of sg13g2_dfrbp_1 at 0.175 ns and 0.0186 ns). S3 took 13,817 simulations (21.9 a search), 252 CPU minutes and 57 minutes on 8 workers, shared with T5 and CI8 for part of the time. The three study runs together took 56,399 simulations and 1091 CPU minutes, and they grew each table from 5 by 4 to between 7 by 6 and 13 by 8 points, 22 to 84 more entries a table (``grids/typ_1p20V_25C.toml``).

11.3 Class bounds
-----------------

The kit does not state its constraint criterion. A class bound is therefore the sum of two medians measured over the class's entries: the gap between the pushout and the pass-fail value of the same search, and the distance of the kit's value from the pass-fail value. At each entry the distance of the kit's value from the pushout value is at most their sum. ``lutra check classes --reasons`` prints both medians from the characterisation records and the reference CSV. Every bound must stay within twice the plain 25 % bound taken in ps, which the gate checks. The bounds come from the records of run T5 and the reference CSV of run SO3, and the median errors from the reference CSV of run SO4 on the files of T6.

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
     - Pushout minus pass-fail (median)
     - Kit from pass-fail (median)
     - Bound
     - Cap
     - Median error against the kit
   * - data
     - 628
     - 22.03 ps
     - 18.55 ps
     - 40.6 ps
     - 70.63 ps
     - 8.59 ps
   * - async
     - 186
     - 3.95 ps
     - 8.21 ps
     - 12.2 ps
     - 83.74 ps
     - 10.13 ps

The async gap is small because removal's two criteria coincide (a median gap of 0 ps), while recovery's is 20.6 ps. The kit's async values lie outside the range of the two criteria more often than its data values, which the second median records.

11.4 Reports
------------

``lutra report`` writes ``reports/CORNER/CELL.md`` for each built cell from the reference CSV of the last ``signoff`` run. A page gives the median and median absolute error of each arc class, histograms of the error in ps and in percent of the kit value for the constraint classes and for the delay and transition tables, the entries outside their class bound, and every constraint group and delay arc of the cell description that the file lacks, with its reason from ``signoff/pending``. The classes and tables present come from the per-cell files, and a CSV that lacks a table's entries, repeats one or names a table that the files lack is refused. PNG histograms go to ``build/reports/CORNER/``. ``make test`` writes the pages again and fails when they differ from the committed ones. On the files of T6 the misses are hold entries at fast clock and slow data transitions, where the kit's hold is up to 117 ps more negative than LUTRA's, and recovery entries at the slowest RESET_B transition, up to 46 ps above the kit's.

11.5 Results
------------

Run U3 (``lutra check unseen`` on the merged files of T6, within run SO4) gave the errors below, against the bound of 2 ps or 5 %. Its searches ran with an empty cache, 8 workers and the interpolating search, and took 17 s. Run U2, on the files of T5 with the bisection, had a worst error of -3.12 ps against 11.29 ps.

.. list-table::
   :header-rows: 1

   * - Table
     - Point (ns)
     - Table (ps)
     - Direct search (ps)
     - Error (ps)
     - Bound (ps)
   * - sg13g2_dfrbp_1 D setup rise
     - 0.2713, 0.6271
     - 244.80
     - 245.00
     - -0.20
     - 12.25
   * - sg13g2_dfrbp_1 D setup rise
     - 2.3311, 2.2419
     - 303.31
     - 307.50
     - -4.19
     - 15.38
   * - sg13g2_dfrbpq_2 D hold fall
     - 0.2713, 0.6271
     - -133.36
     - -133.50
     - +0.14
     - 6.68
   * - sg13g2_dfrbpq_2 D hold fall
     - 2.3311, 2.2419
     - -206.02
     - -207.75
     - +1.73
     - 10.39
   * - sg13g2_dfrbpq_2 RESET_B recovery rise
     - 0.2713, 0.6271
     - 247.65
     - 247.75
     - -0.10
     - 12.39
   * - sg13g2_dfrbpq_2 RESET_B recovery rise
     - 2.3311, 2.2419
     - 365.67
     - 368.75
     - -3.08
     - 18.44
   * - sg13g2_dfrbp_1 RESET_B removal rise
     - 0.2713, 0.6271
     - -228.94
     - -225.75
     - -3.19
     - 11.29
   * - sg13g2_dfrbp_1 RESET_B removal rise
     - 2.3311, 2.2419
     - -354.37
     - -357.75
     - +3.38
     - 17.89


Run U5, on the merged files of P6, gave the same errors at the eight constraint points and the errors below at the six pulse width points. Each pulse width is judged at the largest of its side states' searched widths. Run U4, with the inside points at 0.6271 ns, read 0.24 to 0.82 ps low there.

.. list-table::
   :header-rows: 1

   * - Table
     - Transition (ns)
     - Table (ps)
     - Direct search (ps)
     - Error (ps)
     - Bound (ps)
   * - sg13g2_dfrbp_1 CLK high
     - 0.7113
     - 345.96
     - 347.00
     - -1.04
     - 17.35
   * - sg13g2_dfrbpq_2 CLK high
     - 2.3311
     - 564.47
     - 565.25
     - -0.78
     - 28.26
   * - sg13g2_dfrbpq_2 CLK low
     - 0.7113
     - 289.05
     - 289.75
     - -0.70
     - 14.49
   * - sg13g2_dfrbp_1 CLK low
     - 2.3311
     - 431.97
     - 432.50
     - -0.53
     - 21.63
   * - sg13g2_dfrbp_1 RESET_B low
     - 0.7113
     - 510.25
     - 511.75
     - -1.50
     - 25.59
   * - sg13g2_dfrbpq_2 RESET_B low
     - 2.3311
     - 828.65
     - 829.50
     - -0.85
     - 41.48

11.6 Pulse width tables between points
--------------------------------------

``lutra study --group pulse`` halves every interval of the one index of each ``min_pulse_width`` table, the last interval included, searches the width at every side state of each midpoint with the search of section 3.1, and compares the largest with linear interpolation of the written table. The bound is that of the unseen points. The width grows as a concave curve of the transition, so a straight line between two points reads below it, on the side that lets STA accept a pulse narrower than the cell needs. An interval whose midpoint reads more than 2 ps below the direct width therefore gains its midpoint as well as one that misses the bound, and refinement goes on until no midpoint does either. A pulse point costs one search a side state, so the grid can afford it.

.. list-table::
   :header-rows: 1

   * - Run
     - Files judged
     - Midpoints
     - Searches
     - Outside the bound
     - More than 2 ps low
     - Signed errors (ps)
     - Points added
   * - S4
     - P3, the 8 transitions of the delay grid
     - 42
     - 112
     - 0
     - 26
     - -8.85 to +1.80
     - 0.3, 0.6, 1.15, 2.0037 ns to every table, and 0.15 ns to both RESET_B tables
   * - S6
     - P5, 12 transitions (CLK) and 13 (RESET_B)
     - 68
     - 144
     - 0
     - 5, all RESET_B
     - -2.85 to +1.80
     - 0.25, 0.5, 0.975 ns to RESET_B of sg13g2_dfrbp_1, and 0.5, 0.975 ns to RESET_B of sg13g2_dfrbpq_2
   * - S7
     - P6, 12 transitions (CLK), 16 (RESET_B of sg13g2_dfrbp_1) and 15 (RESET_B of sg13g2_dfrbpq_2)
     - 73
     - 40, the other 33 midpoints read from S4 and S6
     - 0
     - 0
     - -1.95 to +1.80
     - none

Before refinement, every midpoint from 0.3 ns up read low, by 2.85 to 8.85 ps, and the largest were RESET_B low at 0.6 ns and 1.15 ns (-8.85 ps for sg13g2_dfrbp_1). On the written grids no midpoint reads more than 1.95 ps low (RESET_B low of sg13g2_dfrbpq_2 at 0.25 ns, run S7), and where the width is close to a parabola of the transition over one interval the midpoint holds the interval's largest error. The six unseen points of the pulse tables, which lie off every midpoint, read 0.53 to 1.50 ps low (run U5). Every grid point that S4 and S6 added was characterised again by P5 and P6, and each equals the midpoint's searched width rounded up to 0.1 ps; the widths at the starting transitions did not change. Each report (``reports/typ_1p20V_25C/study_S4.md``, ``study_S6.md`` and ``study_S7.md``) lists the signed error of every midpoint. The per-cell files are 21.8 KB (sg13g2_dfrbp_1) and 16.1 KB (sg13g2_dfrbpq_2) with the refined pulse tables, under the 50 KB limit.

11.7 Delay and slew tables
--------------------------

``lutra study --group delay`` halves every interval of both axes of every delay and slew table, the last interval included, simulates each output once at each off-grid point and side state of section 5, takes the slowest delay and the largest transition over the side states as the characterisation does, and compares them with bilinear interpolation of the written table. One simulation gives every table of its output, so a point is simulated once for all of them. Load midpoints keep 0.01 fF, the resolution of the written load index.

Run S5 judged the 8 by 8 tables of both cells: 18 tables, 2898 off-grid points from 1932 simulations, 46.8 CPU min and 15.8 min on 3 workers. Every point meets the bound, so no table gained a point and the files keep 64 entries a table. The point nearest its bound is the Q_N fall transition of sg13g2_dfrbp_1 at 0.3 ns and 0.003 pF, -0.87 ps against 2.08 ps. Every delay table reads lowest at the centre of 1.15 ns and 0.003 pF but one (Q_N fall of sg13g2_dfrbp_1 from CLK, at 1.15 ns and 0.0367 pF), by 3.8 to 6.8 ps; the largest is the Q_N rise of the RESET_B arc of sg13g2_dfrbp_1, -6.75 ps, within its 5 % bound. The error lies mostly along the transition axis: at 0.6 ns the Q rise of sg13g2_dfrbp_1 reads 2.9 ps low at the grid's own loads and 0.6 ps low at 0.4 ns and 0.003 pF. The delay is concave in the input transition, so a straight line between two transitions lies below it, and STA reports such a path a few ps faster than the cell. The slew tables read within -0.91 ps and +1.33 ps. In all, 526 of the 1449 delay midpoints read more than 2 ps low and none of the 1449 slew midpoints does (``reports/typ_1p20V_25C/study_S5.md``, section 4). Runs S5 and S10 judged these tables before the one-sided rule of section 11.2 applied to them; at their points STA times a setup path up to 6.75 ps (within 5 %) faster than the cells. Under that rule a delay or slew midpoint that reads low by more than half its bound gains a grid point. At typ none does (run S23, section 11.8): the lowest, -6.72 ps (Q_N rise of the RESET_B arc of sg13g2_dfrbp_1 at 1.15 ns and 0.003 pF), is a quarter of its 26.39 ps bound, and the largest share, 41 %, is the Q_N fall transition from CLK at 0.3 ns and 0.003 pF, -0.84 ps against 2.07 ps.

11.8 The study under the simulation error
-----------------------------------------

Runs S21 to S23 studied every table of both cells at typ on the files of T10 under both rules of section 11.2, each search stopping at the pushout value. Run T12 characterised the corner again on the grids that they refined, and runs S24 to S26 studied the files of T12, reading every midpoint that S21 to S23 had searched at the same transitions and searching the rest.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - S21
     - ``lutra study sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --name S21 --jobs 7``, every constraint table of the files of T10
     - 2060 midpoints, 27 outside the bound less 0.50 ps (22 reading high, by +1.52 to +2.75 ps, and 5 low, by -1.60 to -3.10 ps), 64 reading low by more than half their bound; 10084 simulations (4.9 a search), 192.6 CPU min, 27.9 min wall
   * - S22
     - the same with ``--group pulse``
     - 73 midpoints, none outside the bound, one reading more than 2 ps low (RESET_B low of sg13g2_dfrbpq_2 at 0.25 ns, -2.20 ps); 1513 simulations, 25.5 CPU min
   * - S23
     - the same with ``--group delay``
     - 2898 midpoints from 1932 simulations, none outside the bound and none reading low by more than half its bound; 65.9 CPU min
   * - T12
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --seed-committed --jobs 7`` on the grids refined from S21 to S23
     - 755 and 750 searches, 14.1 and 14.3 simulations a seeded search, 1768 margins read from the cache that the study runs had filled, 408 CPU min, 58.7 min wall; no group left out and no search run again on the fine step. The 2045 grid points that T10 also holds are unchanged, and each of the 468 new ones equals the value that S21 or S22 searched there, rounded up to 0.1 ps
   * - S24
     - ``lutra study ... --name S24 --reuse S21`` on the files of T12
     - 3365 midpoints, 1593 of them read from S21; none outside the bound less 0.50 ps and none reading low by more than half its bound; 1772 searches, 8462 simulations, 148.3 CPU min, 29.4 min wall
   * - S25, S26
     - the same with ``--group pulse --reuse S22`` and ``--group delay --reuse S23``
     - pulse widths: 74 midpoints, 8 searches, none outside the bound and none more than 2 ps low; delay and slew: the 2898 midpoints of S23, whose grids did not change, none outside
   * - U8
     - ``lutra check unseen --corner typ_1p20V_25C`` on the merged files of T12
     - 14 of 14 within the bound less 0.50 ps, errors from -3.05 to +3.55 ps; the run after the point of design review H-16 moved, with most searches read from the cache of an earlier run on the same files
   * - SO10
     - ``signoff run signoff/lutra.toml`` on the files of T12 (typ) and T11 (slow)
     - run after the CI sample of both corners, and after the point of H-16 moved, since a first run with it at (2.4113, 2.2419) ns failed the planted index exchange; arcs 120 of 120 and faults 2 of 2; the planted index exchange is caught on values, with the four inside points outside the bound; kit median of constraints 6.36 % (typ) and 7.59 % (slow) against 25 %. The class gate on its reference CSV gives medians at typ of 7.99 ps (data) and 8.46 ps (async) against 40.60 and 12.20 ps. The records of T12 give the two medians of each bound's reason (section 11.3) as 21.00 and 17.60 ps (data) and 0.00 and 7.36 ps (async); the bounds stay those measured from T5. The async median of the pushout less the pass-fail value fell from 3.75 ps (T10) to 0.00 ps because the refined grids hold more removal points (123) than recovery points (119), and on removal the two criteria meet within a pass-fail step, so the median over both falls among the removal points
   * - TP8, SP3
     - ``lutra paths --corner typ_1p20V_25C --out reports`` and ``lutra setup-split --corner typ_1p20V_25C`` on the files of T12
     - 26 of 26 figures within their bounds; the setup time in place at bank0/D rise splits into a table part of -0.13 ps and a waveform part of -12.90 ps (sections 12 and 12.1)

S21 is the first run whose searches stop at the pushout value (section 11.2). A first start of it with the whole search was stopped after 15 minutes on 7 workers, and its simulations served the first 183 searches of S21 from the cache; its CPU time is not in the figure above.

The 27 misses of S21 lie at the 2 ps floor of the bound or near it, where the bound less the simulation error is 1.50 ps. 22 read high, the safe side: at a constrained transition of 0.2296 or 0.825 ns in the D hold tables, and at 0.175 or 1.5269 ns related in the setup fall tables. The 5 that read low are the hold fall tables at 0.175 ns related, down to -2.00 ps (sg13g2_dfrbp_1 at (0.175, 0.0186) ns), and the removal midpoint that S19 had found, -3.10 ps. Of the 64 midpoints reading low by more than half their bound, 34 (setup rise) and 11 (recovery and removal) are those of S17 and S19 again, 14 lie in the setup fall tables and 5 in the hold fall tables. Refinement took the constraint tables of both cells from 814 to 1281 grid points, to between 8 by 7 and 16 by 10, and one RESET_B pulse width table of sg13g2_dfrbpq_2 from 15 to 16 transitions; the delay and slew tables keep their 8 by 8 grids.

The signed error of each table kind before refinement (S21 to S23, files of T10) and after it (S24 to S26, files of T12), table minus direct value, with the count of midpoints reading low by more than half their bound (more than 2 ps for a pulse width):

.. list-table::
   :header-rows: 1

   * - Kind
     - Before: points, range (ps), low
     - After: points, range (ps), low
   * - D hold_rising fall_constraint
     - 542, -2.00 to +5.92, 5
     - 873, -1.09 to +4.52, 0
   * - D hold_rising rise_constraint
     - 366, -1.20 to +6.35, 0
     - 416, -1.20 to +6.35, 0
   * - D setup_rising fall_constraint
     - 466, -4.94 to +3.65, 14
     - 906, -4.84 to +1.40, 0
   * - D setup_rising rise_constraint
     - 234, -13.10 to +3.25, 34
     - 566, -4.69 to +3.25, 0
   * - RESET_B recovery_rising rise_constraint
     - 234, -9.85 to +3.30, 5
     - 297, -9.85 to +3.30, 0
   * - RESET_B removal_rising rise_constraint
     - 218, -4.85 to +9.75, 6
     - 307, -1.95 to +9.80, 0
   * - min_pulse_width high
     - 22, -1.85 to +1.90, 0
     - 22, -1.85 to +1.90, 0
   * - min_pulse_width low
     - 51, -2.20 to +1.80, 1
     - 52, -1.86 to +1.80, 0
   * - cell_rise, cell_fall
     - 1449, -6.72 to +3.46, 0
     - unchanged (S26)
   * - rise_transition, fall_transition
     - 1449, -0.90 to +1.22, 0
     - unchanged (S26)

One round of refinement brought every midpoint at typ within its bound less the simulation error, and none reads low by more than half its bound: the rule of section 11.2 holds at typ on the files of T12. The lowest reading is recovery of sg13g2_dfrbp_1 at (0.0186, 1.7537) ns, -9.85 ps against a 25.45 ps bound (39 %), unchanged by the refinement, since the rule adds no point below half the bound. The study at typ cost 192.6 + 25.5 + 65.9 CPU min before refinement and 148.3 + 0.8 after it, against 408 CPU min for T12.

At slow, runs S27 (constraint), S28 (pulse width) and S29 (delay and slew) studied the files of T11 in the same way, with the 0.75 ps simulation error of the corner (``reports/slow_1p08V_125C/study_S27.md`` to ``study_S29.md``). 22 of the 2487 constraint midpoints lie outside the bound less the error: 20 read high, by +1.30 to +2.05 ps, in the D hold fall tables at a constrained transition of 0.3875 ns and in the D setup fall tables at 0.5 and 1.0 ns related, and 2 read low, the D hold rise tables of both cells at (0.175, 0.0186) ns, -2.00 ps (sg13g2_dfrbp_1) and -1.85 ps (sg13g2_dfrbpq_2). 43 constraint midpoints read low by more than half their bound, 26 of them in the setup rise tables down to -18.25 ps, as S18 found. No pulse width midpoint misses, and one reads more than 2 ps low, CLK high of sg13g2_dfrbpq_2 at 1.7518 ns, -2.11 ps. No delay or slew midpoint lies outside its bound or reads low by more than half of it (S29, 1932 simulations, 56.1 CPU min). S27 took 13064 simulations (5.3 a search) and 194.5 CPU min, and S28 1903 simulations and 26.0 CPU min, on 7 workers that shared 6 cores with a CI run for most of S27.

Refinement from S27 and S28 took the slow constraint grids from 965 to 1343 points and one CLK pulse width table of sg13g2_dfrbpq_2 from 14 to 15 transitions. Run T13 characterised the corner on them, and runs S30 to S32 studied its files. One constraint midpoint of T13 then read low by half its bound: D hold rise of sg13g2_dfrbp_1 at (0.1375, 0.0186) ns, table -35.25 ps against a direct search of -34.25 ps, -1.00 ps against 2.00 ps. That is exactly half, and the rule compares in floating point, where the difference, taken in ns and converted to ps, comes out 1e-15 ps beyond half (design review H-19). The second refinement added that related transition, 0.1375 ns, to the table, 1352 constraint points in all. Run T14 characterised the corner again and runs S33 to S35 studied its files, where every midpoint meets its bound less 0.75 ps and none reads low by more than half of it: the rule of section 11.2 holds at slow on the files of T14.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - T13
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner slow_1p08V_125C --seed-committed --jobs 7`` on the grids refined from S27 and S28
     - 807 and 806 searches, 16.7 and 17.3 simulations a seeded search, 1559 margins read from the cache, 460 CPU min, 66.1 min wall; no group left out and no search run again on the fine step. Every value at a grid point that T11 also holds is unchanged, and each of the 379 new points equals the value that S27 or S28 searched there, rounded up to 0.1 ps
   * - S30
     - ``lutra study ... --name S30 --reuse S27`` on the files of T13
     - 3545 midpoints, 2109 of them read from S27; none outside the bound less 0.75 ps, one reading low by half its bound (above); 1436 searches, 6716 simulations, 100.7 CPU min, 16.9 min wall on 6 workers
   * - S31, S32
     - the same with ``--group pulse --reuse S28`` and ``--group delay --reuse S29``
     - pulse widths: 89 midpoints, 4 searches, none outside the bound and none more than 2 ps low; delay and slew: the 2898 midpoints of S29, whose grids did not change, none outside
   * - T14
     - the command of T13 on the grids refined from S30
     - 816 and 806 searches, 1.8 and 1.7 simulations a seeded search, 28324 margins read from the cache, 48.4 CPU min, 7.1 min wall; no group left out. Every value of T13 is unchanged, and each of the 9 new points equals the value that S30 searched there, rounded up to 0.1 ps
   * - S33
     - ``lutra study ... --name S33 --reuse S30`` on the files of T14
     - 3570 midpoints, 1427 of them read from S30 and the rest searched again, nearly all from the cache; none outside the bound less 0.75 ps and none reading low by more than half its bound; 504 simulations, 9.8 CPU min
   * - S34, S35
     - the same with ``--group pulse --reuse S31`` and ``--group delay --reuse S32``
     - the midpoints of S31 and S32, whose tables T14 left unchanged; none outside the bound and none reading low
   * - U9
     - ``lutra check unseen --corner slow_1p08V_125C`` on the merged files of T14
     - 14 of 14 within the bound less 0.75 ps, errors from -2.05 to +3.15 ps; the worst by share of its bound is recovery of sg13g2_dfrbp_1 at (0.5313, 0.2287) ns, +1.39 ps against 10.00 ps. The refinement left every slow point inside the interval of its kind, so none moved
   * - SO11
     - ``signoff run signoff/lutra.toml`` on the files of T12 (typ) and T14 (slow), after the CI sample of both corners
     - arcs 120 of 120 and faults 2 of 2; kit median of constraints 6.36 % (typ) and 6.53 % (slow, 7.59 % on the files of T11) against 25 %, and of delays and slews 2.32 % and 2.37 %. The class gate on its reference CSV gives medians at slow of 12.72 ps (data) and 10.16 ps (async) against 79.10 and 29.30 ps; the records of T14 give the two medians of each bound's reason as 40.50 and 38.51 ps (data) and 12.75 and 16.48 ps (async), whose sums lie within 0.1 ps below the bounds, which stay those measured from T9
   * - TP9, SP4
     - ``lutra paths --corner slow_1p08V_125C --out reports`` and ``lutra setup-split --corner slow_1p08V_125C`` on the files of T14
     - 26 of 26 figures within their bounds; the setup time in place at bank0/D rise splits into a table part of -0.29 ps and a waveform part of -26.80 ps (sections 12 and 12.1)

The signed error of each table kind at slow before refinement (S27 to S29, files of T11) and after it (S33 to S35, files of T14), table minus direct value, with the count of midpoints reading low by more than half their bound (more than 2 ps for a pulse width):

.. list-table::
   :header-rows: 1

   * - Kind
     - Before: points, range (ps), low
     - After: points, range (ps), low
   * - D hold_rising fall_constraint
     - 919, -1.10 to +4.33, 4
     - 1110, -1.10 to +4.03, 0
   * - D hold_rising rise_constraint
     - 366, -4.50 to +11.28, 5
     - 516, -2.10 to +11.28, 0
   * - D setup_rising fall_constraint
     - 516, -6.84 to +3.40, 3
     - 912, -3.76 to +3.48, 0
   * - D setup_rising rise_constraint
     - 234, -18.25 to +3.90, 26
     - 498, -6.09 to +3.90, 0
   * - RESET_B recovery_rising rise_constraint
     - 234, -14.60 to +3.55, 2
     - 278, -4.99 to +3.55, 0
   * - RESET_B removal_rising rise_constraint
     - 218, -6.35 to +14.65, 3
     - 256, -2.60 to +14.65, 0
   * - min_pulse_width high
     - 27, -2.11 to +2.65, 1
     - 28, -1.85 to +2.65, 0
   * - min_pulse_width low
     - 61, -2.00 to +8.25, 0
     - 61, -2.00 to +8.25, 0
   * - cell_rise, cell_fall
     - 1449, -9.23 to +4.37, 0
     - unchanged (S35)
   * - rise_transition, fall_transition
     - 1449, -1.44 to +1.90, 0
     - unchanged (S35)

The worst constraint midpoint at slow on the files of T14 is D hold fall of sg13g2_dfrbp_1 at (0.25, 0.2296) ns, +1.27 ps against 2.15 ps, 0.13 ps inside the bound less the error. The study at slow cost 194.5 + 26.0 + 56.1 CPU min before refinement and 100.7 + 0.5 + 9.8 after it, against 460 + 48 CPU min for T13 and T14.

11.9 The interval rule
----------------------

From run S36 on, every error that the study measures is judged over the interval or cell that it stands for, not at its own point alone. Along an axis interval the error is zero at both grid points, where the table holds the direct value, and is modelled by the quadratic through the measured midpoint, or, where both quarter points are searched, by one quadratic on each half through the quarter point of that half. In a cell the error is zero at the four corners and is modelled by the biquadratic through the four edge midpoints and the centre. The direct value along the piece is the table's line or bilinear surface less the modelled error, and the bound is taken from it: 2 ps or 5 % of the direct value, whichever is larger, less the simulation error of the corner. It must hold at 33 places along each axis of the piece and at every measured point.

The rule holds where a single midpoint does not, because the bound is not constant along an interval. D hold fall of sg13g2_dfrbpq_2 at typ runs from -41.2 ps to -149.2 ps between 1.0 and 1.7537 ns of constrained transition, so its bound falls from 7.5 ps to 2.1 ps. The interpolation error of a smooth value is largest at the midpoint and still three quarters of that a quarter of the way in, where the bound is far smaller, while the midpoint is judged against the largest bound of the half where the error is large. In a cell, a line through the centre does not run from zero to zero, since its ends are the edge midpoints, which carry the other axis's share of the error.

Both quarter points of an axis interval are searched where one midpoint cannot speak for its interval. The conditions are tried in the order below, and the first that holds is the reason given in each study page.

.. list-table::
   :header-rows: 1

   * - Reason
     - Condition on the two ends of the interval
   * - floor
     - either grid value is at most 40 ps in size, so its bound is the 2 ps floor
   * - bound
     - the larger bound exceeds the smaller by more than a quarter of it
   * - side state
     - the side state that gives the largest value differs, read from the characterisation record of the files studied (``lutra study`` refuses a record whose values are not the file's)

The criterion that sets a value is that of the table's check (section 3), the same at every point of a table, so it cannot change along an interval. The output that decides, Q or Q_N, can, and the search does not record it, so it selects no quarter points (``plan:study:deciding-output`` in ``signoff/pending``). The quarter points are the midpoints of the two halves, rounded to 0.1 ps, where a halving of the interval would put its midpoints, so a later study reads them as such. A kink or an S-shape between the grid points is caught by the three errors of a quartered interval. Where no set of errors, each within the simulation error of its measured one, has second differences of one sign (a small linear program decides), the interval bends and gains its midpoint whether or not it meets the bound.

Refinement follows the pieces. An interval outside the bound, reading low or bending gains its midpoint. A piece reads low where its modelled error lies below the direct value by more than the simulation error and by more than half the bound there, or by more than 2 ps for a pulse width. A cell outside the bound or reading low gains both its midpoints unless one of its four edges gains a point. A cell's edges are the quadratics of its axis intervals, and an edge that fails spreads into the cell, whose halves the next study judges again. A piece whose search failed is not judged and adds nothing, and ``lutra refine`` lists it and exits with 1. Refinement stops in two cases. A midpoint is never added within 1 ps of a grid point (0.1 fF on a load axis). An interval whose halving by the corner's own study did not shrink its largest error below the error of the pieces that the halving split is not halved again. ``grids/CORNER.toml`` records that error with each added point (``error_1`` and ``error_2``) and each stop under the table (``stopped``). ``lutra refine`` prints each stop and exits with 1. The table is then left out of the written library and stands in ``signoff/pending`` by name with its measured error, which a unit test holds for every recorded stop. A file of 50 KB or more still fails the writer.

``lutra rule-check`` checks the rule where it searches no quarter points. It takes the 20 widest axis intervals of the constraint tables that the rule leaves without quarter points, at most 2 from a table, widest first. The choice reads the grids and the side states of the records alone, never a study's errors. Both quarter points of each are searched, and each measured error is compared with the error that the midpoint's quadratic expects there, three quarters of the midpoint's error. A place misses the rule where the measured error exceeds the expected one in size, or has the other sign, by more than the simulation error, and a miss is mended in the rule.

The rule was first applied at typ_1p20V_25C, on the files of T12. Run T15 characterised the corner again with an empty cache, to leave the records that give the side state of each grid point, and reproduced both files byte for byte. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - T15
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --seed-committed --jobs 4 --out build/T15``, empty cache
     - 755 and 750 searches, 16.0 and 16.1 simulations a seeded search, 274.5 CPU min, 69.8 min wall; no group left out; both files equal those of T12
   * - S36
     - ``lutra study ... --name S36 --jobs 3`` on the files of T12, before the rule chose quarter points
     - 3365 midpoints, 17142 simulations, 187.4 CPU min, 63.3 min wall. Judged by the rule on the midpoints alone: 6 pieces outside the bound, all in D hold fall, 4 of sg13g2_dfrbp_1 and 2 of sg13g2_dfrbpq_2, and 2 reading low, in D setup fall of sg13g2_dfrbp_1
   * - U10
     - ``lutra check unseen --corner typ_1p20V_25C`` on the merged files of T12, with the four quarter points placed on them
     - 16 of 18 within the bound less 0.50 ps. The two hold quarter points, D hold fall at (2.4665, 1.1884) ns, miss: +3.24 ps against 3.53 ps (sg13g2_dfrbp_1) and +3.11 ps against 3.26 ps (sg13g2_dfrbpq_2)
   * - S40
     - ``lutra rule-check ... --name S40 --reuse S36`` on the files of T12
     - 40 quarter points of 20 intervals, 2.6 CPU min; none misses the rule. The largest measured error beyond the expected one is +0.26 ps (D hold rise of sg13g2_dfrbpq_2 at 0.0186 ns related, 1.1885 ns constrained: +2.55 ps against +2.29 ps)
   * - S37
     - ``lutra study ... --name S37 --reuse S36 --jobs 4`` on the files of T12
     - quarter points in 1150 of 2317 constraint intervals (49.6 %; floor 448, bound 702, side state none), 2300 searches, 11797 simulations, 144.0 CPU min, 36.1 min wall; 7 pieces outside the bound, all in the D hold fall tables, and 9 reading low, in D setup fall of sg13g2_dfrbp_1 and the recovery and removal tables
   * - S38
     - the same with ``--group pulse --name S38 --jobs 1``
     - 74 midpoints and quarter points in 15 of 74 intervals (bound 6, side state 9), 308 searches, 2230 simulations, 23.8 CPU min; none outside the bound and none reading low
   * - S39
     - the same with ``--group delay --name S39 --jobs 2``
     - 2898 midpoints and quarter points in 909 of 2016 intervals (45.1 %; bound 549, floor 270, side state 90), 4148 simulations, 94.0 CPU min, 47.2 min wall; none outside the bound, one reading low (cell_rise of the RESET_B preset arc of sg13g2_dfrbp_1 Q_N)
   * - T16, T17
     - ``lutra characterise ... --seed-committed --jobs 5`` on the grids refined from S37, S38 and S39, after a run of the constraints alone; then ``--delays-only``
     - nearly every search and simulation read from the cache that the study runs filled (the constraints-only run took 15 CPU min); no group left out. Every value at a point that T12 holds is unchanged, each of the 105 new constraint points equals the value that S36 or S37 searched there, rounded up to 0.1 ps, and each of the 8 new delay points the value that S39 simulated
   * - T18
     - ``lutra characterise ... --seed-committed --jobs 2 --out build/T18`` on the files of T16 and T17
     - both files reproduced byte for byte; its records serve the next study
   * - S41
     - ``lutra study ... --name S41 --reuse S36 --reuse S37 --jobs 5`` on the files of T16 and T17
     - 6046 points of 3662 intervals and cells, 486 searches, 2407 simulations, 35.1 CPU min, 7.1 min wall; no piece outside the bound and none reading low or bending
   * - S42, S43
     - the same with ``--group pulse --reuse S38`` and ``--group delay --reuse S39``
     - pulse widths: every point read from S38, none outside the bound and none reading low; delay and slew: 4750 points, 168 simulations, 4.6 CPU min, none outside the bound and none reading low
   * - U11
     - ``lutra check unseen --corner typ_1p20V_25C`` on the merged files of T16 and T17, with the hold quarter points placed again on the refined tables
     - 18 of 18 within the bound less 0.50 ps; the worst by share is D setup fall of sg13g2_dfrbp_1 at the quarter point (0.9, 0.1945) ns, +0.53 ps against 2.00 ps
   * - SO12
     - ``signoff run signoff/lutra.toml`` on the files of T16 and T17 (typ) and T14 (slow), after the CI sample of both corners
     - arcs 120 of 120 and faults 2 of 2; kit median of constraints 6.42 % (typ) and 6.53 % (slow) against 25 %, and of delays and slews 2.33 % and 2.37 %. The class gate at typ on its reference CSV gives medians of 8.14 ps (data) and 9.24 ps (async) against 40.60 and 12.20 ps; the records of T18 give the two medians of each bound's reason as 22.03 and 18.55 ps (data) and 3.95 and 8.21 ps (async), whose sums lie within the bounds, which stay those measured from T5
   * - TP10, SP5
     - ``lutra paths --corner typ_1p20V_25C --out reports`` and ``lutra setup-split --corner typ_1p20V_25C`` on the files of T16 and T17
     - 26 of 26 figures within their bounds; the hold figure at bank0/Q_N to bank1/D moved from +1.3 ps (TP8) to +2.6 ps against 16.4 ps: OpenSTA's hold slack went from 0.1666 to 0.1670 ns on the refined tables, and ngspice's bracket from 0.1653 to 0.1666 ns to 0.1644 to 0.1657 ns. The setup time in place at bank0/D rise, whose table did not change, still splits into a table part of -0.13 ps and a waveform part of -12.90 ps

Refinement added 105 constraint points and 8 delay points, as below. The refined per-cell files are 24,941 bytes (sg13g2_dfrbp_1) and 18,727 bytes (sg13g2_dfrbpq_2).

.. list-table::
   :header-rows: 1

   * - Table
     - Grid before
     - Grid after
     - Added by
   * - sg13g2_dfrbp_1 D hold_rising fall_constraint
     - 16 by 10
     - 17 by 12
     - S37: 0.0389 ns related, 0.089 and 1.3769 ns constrained
   * - sg13g2_dfrbpq_2 D hold_rising fall_constraint
     - 15 by 11
     - 15 by 12
     - S37: 1.3769 ns constrained
   * - sg13g2_dfrbp_1 D setup_rising fall_constraint
     - 14 by 12
     - 14 by 13
     - S37: 1.3769 ns constrained
   * - sg13g2_dfrbp_1 RESET_B recovery_rising rise_constraint
     - 9 by 7
     - 9 by 8
     - S37: 1.7537 ns constrained
   * - sg13g2_dfrbpq_2 RESET_B recovery_rising rise_constraint
     - 8 by 7
     - 8 by 9
     - S37: 0.089 and 1.7537 ns constrained
   * - sg13g2_dfrbp_1 RESET_B removal_rising rise_constraint
     - 9 by 7
     - 10 by 7
     - S37: 0.6 ns related
   * - sg13g2_dfrbp_1 Q_N preset cell_rise
     - 8 by 8
     - 9 by 8
     - S39: 0.3 ns transition

The signed error of each table kind at every measured point before refinement (S37 to S39, files of T12) and after it (S41 to S43), table minus direct value, is given below.

.. list-table::
   :header-rows: 1

   * - Kind
     - Before: points, range (ps)
     - After: points, range (ps)
   * - D hold_rising fall_constraint
     - 1549, -1.09 to +4.52
     - 1762, -1.09 to +2.90
   * - D hold_rising rise_constraint
     - 676, -1.20 to +6.35
     - 676, -1.20 to +6.35
   * - D setup_rising fall_constraint
     - 1518, -4.84 to +1.40
     - 1556, -2.51 to +1.40
   * - D setup_rising rise_constraint
     - 864, -4.69 to +3.25
     - 864, -4.69 to +3.25
   * - RESET_B recovery_rising rise_constraint
     - 509, -9.85 to +3.30
     - 610, -3.34 to +3.30
   * - RESET_B removal_rising rise_constraint
     - 549, -1.95 to +9.80
     - 578, -1.95 to +9.80
   * - min_pulse_width high, low
     - 28 and 76, -1.86 to +2.85
     - unchanged
   * - cell_rise, cell_fall
     - 1915, -6.72 to +3.46
     - 1949, -6.72 to +1.61
   * - rise_transition, fall_transition
     - 2801, -0.90 to +1.22
     - unchanged

The rule holds at typ on the files of T16 and T17. The study under it cost 187.4 + 144.0 + 23.8 + 94.0 CPU min before refinement and 35.1 + 4.6 after it, against 274.5 CPU min for T15, which only the empty cache made necessary. slow_1p08V_125C is still refined under the midpoint judgement of section 11.8 (``plan:study:slow-interval-rule`` in ``signoff/pending``).

12 Timed paths
==============

The merged subset of each built corner is checked on whole register paths of a small design, ``synth/lutra_paths.v``. Yosys maps its four inferred flops with ``dfflibmap`` to sg13g2_dfrbpq_2, and two sg13g2_dfrbp_1 are instantiated by name. No combinational cell lies on a path, so every arrival is a clock-to-output arc of the subset into the input capacitance of the receiving pins and the port load, with no net delay on either side. The registers are listed below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - D from
     - Output load besides the receiving pins
   * - sr0_reg
     - sg13g2_dfrbpq_2
     - port din
     - none
   * - tap_reg
     - sg13g2_dfrbpq_2
     - sr0_reg/Q
     - port tap, 0.1 pF
   * - dout_reg
     - sg13g2_dfrbpq_2
     - tap_reg/Q
     - port dout, 5 fF
   * - bank0
     - sg13g2_dfrbp_1
     - tap_reg/Q
     - port bout on Q, 5 fF
   * - bank1
     - sg13g2_dfrbp_1
     - bank0/Q_N
     - port bout_n on Q_N, 5 fF
   * - tout_reg
     - sg13g2_dfrbpq_2
     - bank1/Q
     - port tout, 5 fF

The 0.1 pF on tap_reg/Q lengthens the critical path to about 0.5 ns. With the lighter loads alone the setup-limited period would be near 0.3 ns, where a 50 % duty cycle leaves each clock phase below the CLK low width of about 150 ps, and the period would be set by the pulse width, which OpenSTA's setup paths do not hold.

OpenSTA reads the merged subset alone with ``sta/lutra_paths.sdc``: a 1.0 ns clock with an 18.6 ps transition, inputs that move half a period after the clock with an 18.6 ps transition, and the port loads above. For every register input and output port and each edge, the latest and the earliest path are reported. ngspice runs the netlist with the kit's subcircuits and the corner's model section, the same transitions and loads, and a data input that toggles at every one of 6 clock edges, so that each register-driven D pin sees both edges.

A register captures correctly when the criteria of section 3 hold for each of its outputs at each edge. An output that changes must cross its threshold no later than its clock-to-output at the SDC's period plus p times its clock-to-output with every port at the characterisation's 5 fF, and must stand beyond half VDD at the next edge. An output that holds must stay within g times VDD of its level. The two relaxed runs, at the design's loads and at 5 fF, give these limits. The allowance is taken at the load that the library's constraints were characterised with, since the growth of a marginal capture arises inside the cell, ahead of the output stage that the load slows. Judging only the stored level put the hold skews 15.8 % and 17.4 % above OpenSTA's hold slacks (run TP0), since the library's hold is the skew at which clock-to-output has grown by p, well before a wrong value is stored. Allowing p of the clock-to-output at the design's own load put the skew at tap_reg 5.88 % above its slack (run TP1), because tap_reg/Q drives 0.1 pF and its allowance was twice the characterisation's.

The figures below are compared with ngspice's value as the reference. The first three must lie within 10 % of it. The setup and hold times in place must lie within 10 % or 5 ps, whichever is larger, where 5 ps is the period's bisection interval of about 4 ps plus 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - OpenSTA
     - ngspice
   * - arrival at each register-driven D pin and edge
     - data arrival time of the latest and the earliest path
     - the latest and the earliest clock-to-pin delay at the 50 % crossings, at the SDC's period
   * - smallest clock period
     - the largest arrival plus setup time over the register paths
     - the smallest period at which every register captures correctly
   * - hold, at the endpoint of least hold slack of each capturing cell
     - hold slack
     - the largest delay of the capturing register's clock at which every register captures correctly
   * - setup time in place, on the critical path
     - library setup time
     - the smallest period less the latest arrival
   * - hold time in place, at each hold endpoint
     - library hold time of the edge of least slack
     - the earliest arrival of that edge less the largest skew

The hold runs take twice the SDC's period. A delayed clock also launches its register's output late, which takes setup slack from the paths that the register starts. At slow_1p08V_125C the path from tap_reg/Q to bank0/D has 0.19 ns of setup slack at 1.0 ns, less than the 0.27 ns hold slack of sr0_reg/Q to tap_reg/D, so at the SDC's period bank0 failed before tap_reg's hold did and the bisection's passing end failed. At typ_1p20V_25C the longer period leaves every figure of the report unchanged (run TP4).

Clock-to-output makes up most of each slack (the hold time at tap_reg is 0.0206 ns of a 0.1725 ns slack), so the first three figures hardly move with the constraint tables. The times in place hold them. With every setup, hold, recovery and removal table scaled by 1.3, the first three figures stay within 10 %, and the setup time in place misses by 45.7 ps against 20.9 ps and both hold times by 6.1 ps and 5.1 ps against 5 ps. With the rise and fall tables of setup_rising and hold_rising exchanged, the hold time at bank1/D misses by 18.8 ps. ``tests/test_timed_paths.py`` plants both faults in a copy of the merged subset and judges OpenSTA's figures against the committed ngspice ones.

Each ngspice figure of the period and the hold comes from a bisection that starts from OpenSTA's figure plus and minus 25 %, simulates both ends, which must pass and fail as expected, and then halves the interval 6 times. The interval left is about 4 ps for the period and 1.3 ps for the skew. A figure outside the starting interval is more than 10 % off, so the run fails there, naming both ends. ``bin/lutra paths`` fails unless every cell of the subset launches and captures a compared register path and has a hold figure. Paths from and to the ports, and the recovery and removal checks from the reset port, are reported by OpenSTA but not compared. The latch stage and the gated clock of the plan's timed-path design come with sg13g2_dlhrq_1 and sg13g2_slgcp_1 (build order step 7), whose rows stand on the pending list.

Run TP8, on the refined files of T12 (section 11.8), gave the figures below for typ_1p20V_25C, from ``reports/timed_paths.typ_1p20V_25C.txt``. Against TP6, on the files of T10, the arrivals and the hold at bank1 are unchanged, and the other figures moved by 0.5 ps or less.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - OpenSTA (ns)
     - ngspice (ns)
     - Difference (ps)
     - Bound (ps)
   * - arrival, worst of 20
     - tout_reg/D rise, earliest
     - 0.1814
     - 0.1746
     - +6.8
     - 17.5
   * - arrival on the critical net
     - bank0/D rise, latest
     - 0.3034
     - 0.3021
     - +1.3
     - 30.2
   * - smallest period
     - tap_reg/Q to bank0/D
     - 0.4998
     - 0.5115
     - -11.7
     - 51.2
   * - hold
     - bank0/Q_N to bank1/D
     - 0.1666
     - 0.1653
     - +1.3
     - 16.5
   * - hold
     - sr0_reg/Q to tap_reg/D
     - 0.1723
     - 0.1723
     - +0.0
     - 17.2
   * - setup time in place
     - bank0/D rise
     - 0.1964
     - 0.2094
     - -13.0
     - 20.9
   * - hold time in place
     - bank1/D fall
     - -0.0257
     - -0.0273
     - +1.6
     - 5.0
   * - hold time in place
     - tap_reg/D fall
     - -0.0205
     - -0.0216
     - +1.1
     - 5.0

Every arrival lies above ngspice's value, by 0.36 % on the heavily loaded net to 3.91 % on the lightly loaded ones, as the clock-to-output tables do at small loads. OpenSTA's smallest period lies 2.29 % below ngspice's. At the passing period tap_reg/Q is not delayed (run TP3), so the difference lies in the setup time, 0.2094 ns in place against 0.1964 ns from the table at a data transition of 0.215 ns. That data edge is the waveform of tap_reg/Q under 0.1 pF rather than the straight ramp of the characterisation, and its transition lies between grid points of the table; section 12.1 splits the 13 ps between the two. At one endpoint the arrival, the period and the hold slack are also worked by hand from the subset's tables (``tests/test_timed_paths.py``), and the ngspice arrival there is held within 2 % of the clock-to-output table, closer than the 10 % between its rise and fall values.

Run TP9, on the refined files of T14 (section 11.8), gave the figures below for slow_1p08V_125C, from ``reports/timed_paths.slow_1p08V_125C.txt``. All 26 figures lie within their bounds. Against TP7, on the files of T11, the arrivals and the hold figures are unchanged, and the smallest period and the setup time in place at bank0/D moved by 0.6 ps in both programs, so their differences are unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - OpenSTA (ns)
     - ngspice (ns)
     - Difference (ps)
     - Bound (ps)
   * - arrival, worst of 20
     - tout_reg/D rise, earliest
     - 0.2822
     - 0.2719
     - +10.3
     - 27.2
   * - smallest period
     - tap_reg/Q to bank0/D
     - 0.8088
     - 0.8341
     - -25.3
     - 83.4
   * - hold
     - bank0/Q_N to bank1/D
     - 0.2612
     - 0.2571
     - +4.1
     - 25.7
   * - hold
     - sr0_reg/Q to tap_reg/D
     - 0.2703
     - 0.2703
     - +0.0
     - 27.0
   * - setup time in place
     - bank0/D rise
     - 0.3352
     - 0.3623
     - -27.1
     - 36.2
   * - hold time in place
     - bank1/D fall
     - -0.0427
     - -0.0429
     - +0.2
     - 5.0
   * - hold time in place
     - tap_reg/D fall
     - -0.0328
     - -0.0344
     - +1.6
     - 5.0

The worst figure at slow is the setup time in place at bank0/D rise, 7.49 % of ngspice's value against the 10 % bound (7.50 % in TP7). The period and the setup time in place differ by about twice as many ps as at typ (-25.3 and -27.1 ps against -11.7 and -13.0 ps), which is 3.03 % and 7.49 % of ngspice's value against 2.29 % and 6.20 % (runs TP9 and TP8; at typ 6.23 % in run TP2 and 6.21 % in TP6, and at slow 7.50 % in runs TP5 and TP7).

12.1 The setup time in place split
----------------------------------

``bin/lutra setup-split`` splits the setup time in place at bank0/D rise, the figure of least margin at both corners, into a table part and a waveform part. It reads from OpenSTA the CLK and D transitions that the check applies, interpolates the setup table there as OpenSTA does, and searches sg13g2_dfrbp_1 alone on linear ramps of those two transitions, at its constraint load, by the search of section 4 under the corner's settings. The table part is the interpolated table less that direct value, and the waveform part is the direct value less ngspice's figure in place. The two add up to OpenSTA's figure less ngspice's within the 0.05 ps of the report's rounding, which the command checks. Runs SP1 (typ, on the timed paths of TP6) and SP2 (slow, on TP7) gave the figures below, and SP3 and SP4 split the figure again on the timed paths of TP8 and TP9, on the refined files of T12 (typ) and T14 (slow) (section 11.8); ``reports/setup_split.CORNER.txt`` holds SP3 and SP4.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C (SP1, files of T10)
     - typ_1p20V_25C (SP3, files of T12)
     - slow_1p08V_125C (SP2, files of T11)
     - slow_1p08V_125C (SP4, files of T14)
   * - CLK and D transitions at bank0
     - 0.0186 and 0.2152 ns
     - 0.0186 and 0.2152 ns
     - 0.0186 and 0.3321 ns
     - 0.0186 and 0.3321 ns
   * - setup table, interpolated as OpenSTA does
     - 0.195875 ns
     - 0.196366 ns
     - 0.334566 ns
     - 0.335207 ns
   * - direct search on linear ramps
     - 0.196500 ns
     - 0.196500 ns
     - 0.335500 ns
     - 0.335500 ns
   * - ngspice in place
     - 0.2089 ns
     - 0.2094 ns
     - 0.3617 ns
     - 0.3623 ns
   * - table part, table less direct
     - -0.62 ps
     - -0.13 ps
     - -0.93 ps
     - -0.29 ps
   * - waveform part, direct less ngspice
     - -12.40 ps
     - -12.90 ps
     - -26.20 ps
     - -26.80 ps
   * - period bisection interval of the in-place figure
     - 3.9 ps
     - 3.9 ps
     - 6.4 ps
     - 6.3 ps

The table part is within 1 ps at both corners, before and after the refinement: at bank0's transitions the table reads what a direct search finds, and the low readings between grid points of section 11.2 do not reach this point. Almost all of the difference is the waveform part. ngspice's in-place figure comes from a period bisection that passes at its upper end, so it may lie up to the bisection interval above the true figure, and the waveform part lies between -12.9 and -9.0 ps at typ (SP3) and between -26.8 and -20.5 ps at slow (SP4). The refined grids brought the table part from -0.62 to -0.13 ps at typ (T12) and from -0.93 to -0.29 ps at slow (T14); ngspice's figure moved by 0.5 and 0.6 ps with the start of its bisection, which follows OpenSTA's period, so the waveform part grew by as much. It holds what a linear ramp at the characterisation's load leaves out: the shape of tap_reg/Q as it drives 0.1 pF, the design's loads on bank0's outputs, and capture judged for every register at a clock period. How it divides among these was not measured. A D pin that a slow, heavily loaded net drives therefore needs more setup than the library gives at its transition, by about 6 % (typ) and 7.5 % (slow) of the setup time here, inside the 10 % bound of the timed paths, and the README says so in its section on OpenSTA.

13 Slow corner
==============

slow_1p08V_125C pairs the kit's Liberty file of that name with the section mos_ss of cornerMOSlv.lib, at 1.08 V and 125 degC. Its header, thresholds, derate and operating conditions are read from the kit's file and matched as at typ, and ``make lib`` merges its files into ``build/lib/slow_1p08V_125C/``. Every gate, report, sample and timed-path target of the Makefile runs at each corner of ``BUILT``, and ``make CORNER=slow_1p08V_125C`` characterises and merges that corner alone.

13.1 Grids and characterisation
-------------------------------

Each table of the slow corner started from its refined typ grid, written to ``grids/slow_1p08V_125C.toml`` by ``lutra seed-grids``, which names every point with the typ run that added it (``typ_1p20V_25C S1``). The slow corner's own study runs then added the points named by their bare run names. The characterisation runs are listed below, each on 2 cells.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and conditions
     - Result
   * - T7
     - ``lutra characterise sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner slow_1p08V_125C --jobs 7`` on the seeded grids, no slow run in the cache
     - 510 and 518 searches, first points 26.3 and 25.9 simulations and seeded points 15.5 and 15.4 (means), 212 CPU min, 30.8 min wall; D hold of sg13g2_dfrbp_1 left out (section 4)
   * - T8
     - sg13g2_dfrbp_1 again with the fine-step rerun of section 4, the cache of T7
     - one search on the 2 ps step, D hold rise at (0.4, 2.5074) ns at -416.0 ps, no group left out
   * - P7
     - ``--pulses-only`` on the pulse grids that S9 refined, the cache of S9
     - 136 and 132 searches, 333 CPU s, no group left out
   * - T9
     - both cells on the grids that S8 and S11 refined, the cache of the runs before
     - 610 and 623 searches, 530 CPU s, nearly all from the cache, no group left out; the committed files until T11

Run T11 characterised the corner again on the chosen transient settings (section 4.2), and runs T13 and T14 on the grids that the study under the simulation error refined (section 11.8). The committed files are those of T14.

13.2 Study passes
-----------------

The study of section 11 ran at slow on every group. The first passes, on the files before the chosen transient settings, are listed below; runs S18, S20 and S27 to S35 studied the corner again under the simulation error (sections 11.2 and 11.8). A pass with ``--reuse`` reads the points of the earlier runs that are still midpoints and searches only the new ones, and S11 studied the D hold tables of sg13g2_dfrbp_1 alone (``--only``), since T7 had left them out of the files that S8 judged.

.. list-table::
   :header-rows: 1

   * - Run
     - Group and files judged
     - Midpoints
     - Searches or simulations
     - Simulations
     - CPU min
     - Wall
     - Outside the bound
     - Points added
   * - S8
     - constraint, T7 and T8, every table but D hold of sg13g2_dfrbp_1
     - 1606
     - 1606
     - 31,240
     - 407
     - 84.8 min on 6 workers
     - 10, and one failed search
     - 1.5269 ns to index_1 of both D setup fall tables; 0.175, 2.0171, 2.344 ns and 0.089, 0.825, 1.3769 ns to D hold fall of sg13g2_dfrbpq_2
   * - S9
     - pulse, T7 and T8
     - 73
     - 204
     - 5,242
     - 64.4
     - 40.3 min on 2 workers
     - 0, and 15 more than 2 ps low
     - 11 transitions over the CLK and RESET_B tables
   * - S10
     - delay, T7 and T8
     - 2898
     - 1932 simulations
     - 1,932
     - 43.0
     - 29.4 min on 2 workers
     - 0
     - none
   * - S11
     - constraint, T8, D hold of sg13g2_dfrbp_1
     - 454
     - 454
     - 8,536
     - 106.5
     - 49 min, 2 and then 6 workers
     - 8
     - 0.175, 2.344 ns and 0.089, 0.825, 1.3769 ns to D hold fall of sg13g2_dfrbp_1
   * - S12
     - pulse, P7
     - 88
     - 96
     - 2,745
     - 29.8
     - 18.5 min on 2 workers
     - 0, and none more than 2 ps low
     - none
   * - S13
     - constraint, T9, sg13g2_dfrbpq_2, reusing S8
     - 1267
     - 311
     - 6,594
     - 84.5
     - 24.5 min on 4 workers
     - 0
     - none
   * - S14
     - constraint, T9, sg13g2_dfrbp_1, reusing S8 and S11
     - 1220
     - 268
     - 5,502
     - 73.0
     - 19.3 min on 4 workers
     - 0
     - none

The constraint passes took 671 CPU minutes, against 1,091 for the three typ passes S1 to S3, because the slow grids started from the refined typ grids, and with the pulse and delay passes the study at slow took 808 CPU minutes. The worst constraint midpoints on the written grids are the D setup fall of sg13g2_dfrbpq_2 at (1.0, 0.1241) ns, +1.95 ps, and the D hold rise of sg13g2_dfrbp_1 at (0.175, 0.0186) ns, -1.95 ps, both against 2.0 ps. The failed search of S8 (D hold rise of sg13g2_dfrbpq_2 at (0.0389, 1.0) ns) ran before the fine-step rerun was built, and S13 searched it again and found it within the bound. The pulse midpoints read -1.96 to +8.15 ps on the written grids (S12), and the delay and slew tables keep their 8 by 8 grids: 532 of the 1449 delay midpoints read more than 2 ps low, down to -9.16 ps at the Q_N rise of the RESET_B arc of sg13g2_dfrbp_1 against a 36.9 ps bound, and the slews read within -1.39 and +1.93 ps (S10, section 11.7).

The grid of every table at both corners is given below as the committed files hold it, after the refinements of section 11.8 (the files of T12 at typ and of T14 at slow). The delay and slew tables are 8 by 8 at both corners.

.. list-table::
   :header-rows: 1

   * - Table
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sg13g2_dfrbp_1 D setup_rising rise_constraint
     - 12 by 9
     - 12 by 8
   * - sg13g2_dfrbp_1 D setup_rising fall_constraint
     - 14 by 12
     - 13 by 13
   * - sg13g2_dfrbp_1 D hold_rising rise_constraint
     - 9 by 9
     - 11 by 9
   * - sg13g2_dfrbp_1 D hold_rising fall_constraint
     - 16 by 10
     - 17 by 12
   * - sg13g2_dfrbp_1 RESET_B recovery_rising rise_constraint
     - 9 by 7
     - 8 by 7
   * - sg13g2_dfrbp_1 RESET_B removal_rising rise_constraint
     - 9 by 7
     - 8 by 7
   * - sg13g2_dfrbp_1 CLK min_pulse_width rise_constraint (high)
     - 12
     - 15
   * - sg13g2_dfrbp_1 CLK min_pulse_width fall_constraint (low)
     - 12
     - 13
   * - sg13g2_dfrbp_1 RESET_B min_pulse_width fall_constraint (low)
     - 16
     - 20
   * - sg13g2_dfrbpq_2 D setup_rising rise_constraint
     - 12 by 9
     - 12 by 8
   * - sg13g2_dfrbpq_2 D setup_rising fall_constraint
     - 14 by 12
     - 13 by 13
   * - sg13g2_dfrbpq_2 D hold_rising rise_constraint
     - 9 by 9
     - 11 by 9
   * - sg13g2_dfrbpq_2 D hold_rising fall_constraint
     - 15 by 11
     - 17 by 12
   * - sg13g2_dfrbpq_2 RESET_B recovery_rising rise_constraint
     - 8 by 7
     - 8 by 7
   * - sg13g2_dfrbpq_2 RESET_B removal_rising rise_constraint
     - 10 by 6
     - 8 by 6
   * - sg13g2_dfrbpq_2 CLK min_pulse_width rise_constraint (high)
     - 12
     - 15
   * - sg13g2_dfrbpq_2 CLK min_pulse_width fall_constraint (low)
     - 12
     - 12
   * - sg13g2_dfrbpq_2 RESET_B min_pulse_width fall_constraint (low)
     - 16
     - 20

The per-cell files are 24.2 KB (sg13g2_dfrbp_1) and 18.4 KB (sg13g2_dfrbpq_2) at typ and 24.7 KB and 18.9 KB at slow, under the 50 KB limit; on the first slow grids (T9) they were 22.6 KB and 17.1 KB.

13.3 Accuracy
-------------

The gates of section 11 and the timed paths of section 12 run at slow as at typ, each against its own ngspice runs. Run SO8, on the files of T9, gave the figures below. The unseen points are those of run U6, also on the files of T9. The figures on the committed files, those of T14, are given by runs U9, SO11 and TP9 in section 11.8.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - kit median error of constraints (goal at most 25 %)
     - 7.10 % over 893 entries
     - 7.42 % over 1059 entries
   * - kit median error of delays and slews (bound 25 %)
     - 2.23 % over 1152 entries
     - 2.20 % over 1152 entries
   * - arcs items of ``signoff``
     - 60 of 60
     - 60 of 60
   * - data class, median error against the kit and bound
     - 8.59 ps against 40.6 ps
     - 14.04 ps against 79.1 ps (cap 95.36 ps)
   * - async class, median error against the kit and bound
     - 10.13 ps against 12.2 ps
     - 9.64 ps against 29.3 ps (cap 128.32 ps)
   * - unseen points
     - 14 of 14 within the bound (U5)
     - 14 of 14 within the bound
   * - worst unseen point, by share of its bound
     - RESET_B low pulse of sg13g2_dfrbp_1 at 0.7113 ns, -1.50 ps against 25.59 ps
     - recovery of sg13g2_dfrbp_1 at (0.5313, 0.2287) ns, +1.62 ps against 10.00 ps
   * - worst timed path, by share of its bound
     - setup time in place at bank0/D rise, -13.0 ps against 20.9 ps
     - setup time in place at bank0/D rise, -27.1 ps against 36.2 ps

The slow class bounds are measured as at typ (section 11.3) from the records of T9 and the reference CSV of SO8. Both sums are about twice the typ figures, because the gap between the pushout and pass-fail values grows with the slower cell (a median of 40.50 ps against 22.03 ps for data) and the kit's values lie further from the pass-fail value (38.51 ps against 18.55 ps). The unseen points at slow lie elsewhere in each table than at typ and on the other cell of each pair (``signoff/unseen_points.toml``). Their errors run from -3.15 to +3.23 ps, and the six pulse width points read 0.50 to 1.49 ps low.

The separately written deck of section 8 runs at slow with the corner typed in the test, mos_ss at 1.08 V and 125 degC. At D of sg13g2_dfrbp_1 at 18.6 ps on both pins, the setup value of 211.3 ps of the files of T9 (211.5 ps in T11) passes 1 ps above it, with clock-to-Q of 317.5 ps and Q_N of 275.1 ps against limits of 322.2 and 275.8 ps, and fails 1 ps below it on Q_N (276.5 ps). The hold value of -26.5 ps passes and fails the same way (Q_N 274.4 ps at +1 ps, 276.6 ps at -1 ps). ``test_corner_deck.py`` renders the constraint deck that the characterisation writes at each corner and checks its model section, ``.temp``, supply and stimulus levels against the same typed table, and the typ deck is refused by the slow checks and the other way round.

13.4 CI time at six cells and three corners
-------------------------------------------

Run CI26 took 23 min 11 s on 2 cores with 2 cells at 2 corners (section 9). The estimate below scales each of its stage times to the 6 cells of the specification at its 3 signed corners. Each rule is stated, and none was measured on cells that are not built.

.. list-table::
   :header-rows: 1

   * - Stage
     - CI26
     - Rule
     - 6 cells, 3 corners
   * - set-up and pending list
     - 22 s
     - constant
     - 22 s
   * - unit tests
     - 226 s
     - half as many tests again for the per-cell and per-corner cases
     - 339 s
   * - CI sample
     - 120 s a corner
     - one cell a corner
     - 360 s
   * - merge
     - 2 s
     - per corner
     - 3 s
   * - timed paths
     - 179 s a corner, 26 ngspice runs
     - 2 relaxed, 8 period and 8 hold runs for each of 6 capturing cells, 58 runs, each about 10 registers instead of 6
     - 664 s a corner, 1991 s
   * - unseen points
     - 149 s a corner, 14 points
     - 4 points for each of 5 classes and about 10 pulse width points, about 2.2 times the searches
     - 327 s a corner, 980 s
   * - ``signoff run``
     - 237 s, of which 192 s faults
     - logic and arcs per cell and corner (4.5 times), the sample fault at 3 corners and the two faults not yet built (merge and dropped ``when``) about as long as the two built ones together
     - 760 s
   * - class bounds and reports
     - 10 s
     - per cell and corner
     - 45 s
   * - whole run
     - 23 min 11 s
     -
     - about 75 min

The estimate passes both 45 and 60 minutes, and by the slower stage times of CI25 it would be about 98 minutes. The timed paths grow most, since each capturing cell adds a hold bisection of 8 runs at every corner, and then the unseen points. Two changes, neither built, would bring the run to about 45 minutes by the same rules. The timed paths could confirm the committed ngspice brackets of ``reports/timed_paths.CORNER.txt``, simulating both ends of each (2 runs for each figure instead of 8, 16 runs a corner) and bisecting again only where an end no longer passes or fails as written, which cuts that stage to about 550 s. The unseen-points searches could start from a committed direct-search value of each point, as the CI sample starts from the committed table, which would bring a search near the 13 simulations of a seeded point (section 7.1) and the stage to about 640 s. The estimate stands on ``signoff/pending`` as ``plan:budget:ci-time``.
