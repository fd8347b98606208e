=============================
LUTRA design review findings
=============================

The table below holds every failing case found in the plan and in the builds, with its severity, the fix (or the reason for none) and the test or run that covers it. DR rows come from the review of the plan, R rows from the second review of the plan, B rows from the first build, and F rows from a review of the first build's changes to the plan by one reviewer who had no part in the work. L rows come from the build of the Liberty editor (build order step 2), and E rows from a review of that build by one reviewer who had no part in it, each with a failing case that was run. G rows come from the build of the accuracy gates and the grid study (build order step 3), and V rows from a review of that build by one reviewer who had no part in it, again each with a failing case that was run. M rows are mutants of seeded draws of 40 single-line mutants over ``lutra/`` that the unit tests let through, M-1 to M-9 at a review of the first build, M-10 to M-14 at a review of the landing of the Liberty editor, the accuracy gates and the first repair, M-15 to M-19 at a review of the landings of the search-cost step, the second repair and the pulse widths (seed 20261221), M-20 to M-23 at a review of the landings of the timed paths, the third repair and the slow corner (seed 20261222), and M-24 to M-29 at a review of the accuracy repair (seed 20261223). P rows are the other findings of the first of those reviews. Each M row names the test that now fails on the mutant, found by applying the mutant once to a copy of the project and running the unit tests there, or says why no output can change. S rows come from the build of the search-cost step (build order step 4), and I rows from a review of that build by one reviewer who had no part in it, each with a failing case that was run or worked through the code. C rows come from a review, by one reviewer who had no part in the work, of the split of the characterisation driver into one module for each stage and of the ``bin/lutra`` command, each with a failing case that was run. W rows come from the build of the minimum pulse widths, and X rows from a review of that build by one reviewer who had no part in it. T rows come from the build of the timed paths (build order step 5), and Y rows from a review of that build by one reviewer who had no part in it. Z rows come from the repair that put the pulse width tables under the unseen-points gate and the interpolation study, studied the delay and slew tables and added the recovery and removal second opinion, and K rows from a review of that repair by one reviewer who had no part in it. N rows come from the build of the slow corner (build order step 6), and Q rows from a review of that build by one reviewer who had no part in it. H rows come from the repair of the simulation settings, the study's judgement and the setup time in place, after a review of the landings of the timed paths, the third repair and the slow corner. J rows come from the repair that judges every measured error over the interval or cell it stands for (the interval rule), after a review of the accuracy repair, and O rows from a review of that rule's code by one reviewer who had no part in it, each with a failing case that was run or worked through the code. A row whose part is not built yet names the build step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - CI on 2 cores re-characterising the whole sample, cold-started bisections and a whole-cell fault rebuild add to 77 min, and ``os.cpu_count()`` gives 8 workers under a 2-core mask.
     - high
     - The CI sample is the D setup and hold groups and the CLK to Q arc at the grid corners (see R-1), seeded from the committed values. The pool size comes from ``os.sched_getaffinity``.
     - ``test_spice.py`` pool size under ``taskset -c 0,1``; the CI stage times in ``doc/method.rst``
   * - DR-2
     - A search needs 22 to 30 simulations per point against a goal of 8.
     - high
     - The pass-fail bracket stops at 1 ps, samples are shared through the search's own table and the run cache, seeds come from predictions. The goal stays with the search-cost step.
     - simulations per point in ``doc/method.rst`` (first and seeded points)
   * - DR-3
     - 1,600 searches with side states take 1.7 to 3.6 h per corner on 8 cores.
     - high
     - Budget restated, search cost is worked on before the cell set grows.
     - build order step 4
   * - DR-4
     - Two scan flops or two corners in one issue exceed a session.
     - high
     - One cell or one corner an issue.
     - build order steps 6 and 7
   * - DR-5
     - A shared template that grows with refinement pushes sg13g2_sdfbbp_1 past 50 KB.
     - medium
     - Every table carries its own ``index_1`` and ``index_2``. Values at 0.1 ps and 0.01 fF. The writer refuses 50 KB.
     - ``test_liberty.py`` size limit; ``test_project.py`` size of every committed file
   * - DR-6
     - Latch recovery measured as a flop settles near 2.25 ns or is dropped.
     - high
     - A latch-recovery row with pushout on RESET_B to Q.
     - build order step 7 (sg13g2_dlhrq_1)
   * - DR-7
     - SCE checks taken on the pin's own levels cannot load "Q = not new".
     - medium
     - Old and new values come from the storage group's next state with the side state applied.
     - ``test_cells.py`` old and new values for every SCE side state and edge of the mux-flop case
   * - DR-8
     - A dropped ``when`` on the SCD group changes no lookup, so the fault is not caught.
     - high
     - The patch drops the SCE group that is larger at the probe point, and the probe takes the other side state.
     - build order step 7 (fault pending)
   * - DR-9
     - ``dfflibmap`` maps every reset flop to sg13g2_dfrbpq_2.
     - medium
     - The design instantiates every other cell by name and STA checks coverage.
     - build order step 5
   * - DR-10
     - A locked goal on an uncharacterised corner fails with no figure.
     - high
     - Goals only for characterised corners, added with the corner.
     - the lock; ``test_project.py`` goal for every corner with a ``lib``
   * - DR-11
     - A falling-clock fault planted in the deck trips its guard, the group is left out and no value check fails.
     - high
     - The patch changes the ``timing_type`` to edge map in ``lutra/arcs.py``, upstream of deck and guard. The deck also returns the clock after every measured edge (see B-2), so the wrong edge still gives a value.
     - the ``[[fault]]`` entry, tried on a copy (``doc/method.rst`` gives the moved value)
   * - DR-12
     - A kit update that only rebuilds the OSDI models leaves every cache key unchanged.
     - medium
     - OSDI binaries and every model file of the section are hashed. The kit digest goes into every Liberty file and ``make lib`` refuses a file whose digest differs.
     - ``test_spice.py`` one changed OSDI byte; ``test_liberty.py`` merge with a foreign digest
   * - R-1
     - The sample as whole tables grows to about 320 searches after refinement, 59 to 117 min on 2 cores.
     - high
     - The sample is a fixed list of grid points (the four corners of each D table and of the CLK to Q table), compared with the same entries of the full file. The falling-clock fault rebuilds the same sample.
     - ``test_project.py`` sample equals the full file's entries; the CI stage times
   * - R-2
     - A slow or fast corner could be signed off without its 25 % kit-median goal, because the goal cannot be added to the locked file.
     - high
     - The project's own ``signoff/lutra.toml`` carries the goal of each corner it builds, and a unit test fails when a corner has a ``lib`` but no goal of at most 25 %.
     - ``test_project.py`` goal tests
   * - R-3
     - A digest over the one simulated subcircuit differs between cells, so the merge refuses every pair.
     - high
     - The Liberty digest hashes the whole standard-cell netlist. The subcircuit text stays in the cache key only.
     - ``make lib`` on the two committed cells; ``test_project.py`` digest of every committed file
   * - B-1
     - The rule that clock-to-output never falls by more than 0.1 ps as the margin shrinks fails far from the boundary. A slow data ramp that still moves during the clock edge shortens the delay by 3.6 ps at 1295 ps margin (2.5 ns slews), and a data edge 30 ps after the clock shortens it by 0.6 ps.
     - high
     - The trend is checked over the samples from the pass-fail fail end up to 50 ps above the value, which is where the bisection decides.
     - ``test_search.py`` trend cases
   * - B-2
     - With a clock that stays at its active level, a setup search against the wrong clock edge never passes, so the group is dropped instead of moving.
     - medium
     - The clock returns to its idle level 1 ns after each measured edge, as a real clock does.
     - the falling-clock fault, tried on a copy
   * - B-3
     - OpenSTA warns about ``default_wire_load`` and ``wire_load_selection`` naming wire-load groups that the header no longer carries.
     - low
     - Those attributes and groups are dropped with the kit's wire loads.
     - ``signoff`` liberty item ``opensta``
   * - B-4
     - The first passing margin was recorded before the pass side was widened, so a prediction more than 20 ps low made the monotonicity check test a margin known to fail, and 8 of 24 groups were left out on a monotonic cell.
     - high
     - The first passing margin is taken after widening.
     - ``test_search.py`` low prediction on a monotonic model
   * - B-5
     - At 0.3 pF the clear arc started from an output still 10 % short of its rail, 93 ps early.
     - high
     - The capture before each asynchronous arc waits for the load's settling time.
     - ``test_delays.py`` output settled before the measured edge at 1 fF and 300 fF
   * - B-6
     - ngspice drops an invalid instance line with a warning and exits 0, so a template that loses a load would give wrong results silently.
     - medium
     - The runner treats "not a valid ... ignored" as an error.
     - ``test_spice.py`` runner error cases
   * - B-7
     - The pushout rule takes the worse of Q and Q_N, and Q_N reaches its 10 % first on sg13g2_dfrbp_1, so a second opinion that watches Q alone fails at value - 1 ps.
     - low
     - None in the method. The second opinion judges both outputs as the library does.
     - ``test_second_opinion.py`` setup and hold
   * - F-1
     - The model parameter file (sg13g2_moslv_parm.lib) is included by the model file, not by the section, so neither the kit digest nor the cache key covered it. A parameter change replayed old runs and kept old tables.
     - high
     - Includes are followed from the section to every file it loads.
     - ``test_kit.py`` one changed byte in each model file
   * - F-2
     - The clock return reopens a latch gate inside the observation window, so latch hold and removal would fail at the reference margin.
     - medium
     - Only a flop's clock returns. A latch gate stays closed to the end of the deck.
     - ``test_method.py`` flop and latch return edges
   * - F-3
     - The sample was cut by starting-grid position and seeded by grid index, so a point added inside a table took the wrong corner and stopped ``make sample``.
     - medium
     - The sample takes the first and last point of each table's own indices, and seeds are looked up by index value.
     - ``test_characterise.py`` refined table
   * - F-4
     - The pending-list test let rows on rebuilt, arcs or faults stand, which would keep a failing value check open with CI green.
     - medium
     - Only rows on parts not built (``liberty .../present``), rows against the tool (reason starting with ``tool:``) and ``plan`` rows are allowed.
     - ``test_project.py`` refused rows
   * - F-5
     - Capacitance never loaded the stored value, so RESET_B falling on a stored 1 (4.59 fF) was missed and 4.33 fF was written.
     - low
     - Each measured edge follows a capture of 0 and of 1. RESET_B fall is now 4.69 fF (run T3).
     - the capacitance item of ``signoff`` arcs
   * - F-6
     - The digest over the whole netlist moves when an unrelated cell changes, and it leaves out the kit's Liberty header.
     - low
     - None for the netlist, because a refusal that asks for a new run is the safe failure (R-3). The kit header is compared after writing and by ``make lib`` (L-3).
     - ``test_kit.py`` netlist byte; ``test_editor.py`` header refusals
   * - F-7
     - Debian's ngspice is an older release, so installing it when ngspice is missing can never match the committed digest.
     - low
     - ``.ci/run`` fails with a message when ngspice 45 is missing.
     - ``.ci/run``
   * - L-1
     - A values row of the wrong length parsed, merged and was written back without complaint. Only the seed reader and the record reader checked shapes, each with its own code.
     - medium
     - Every table is checked against its indices at parse time, and seeds and records are read through the one table reader.
     - ``test_editor.py`` garbled tables; ``test_characterise.py`` garbled seeds
   * - L-2
     - Scaling by 1.25 and then by 0.8 cannot restore every text when the places are taken from the text. 0.1230 becomes 0.15375 and 0.1789 becomes 0.223625, and no rule on the middle text alone brings both back with four places while keeping a short number such as 0.3 short.
     - medium
     - Places come from the project's resolution in the library's unit for numbers written at it, and the shortest form serves coarser numbers and, with ``--minimal``, the kit's files. The remaining case (0.001 ns comes back as 0.0010) is stated in the method datasheet.
     - ``test_editor.py`` values by hand, round trips on every committed file and on the kit's typical file
   * - L-3
     - The thresholds of the stimulus and the written header came from two separate parses of the kit file, and ``make lib`` checked the digest but not the header.
     - medium
     - One cached kit header object serves both. The header is matched with the kit's after writing and again by ``make lib``.
     - ``test_editor.py`` header refusals and the checked merge of the committed files
   * - L-4
     - An unexpected end of file named neither line nor column.
     - low
     - The message gives the position just past the last character.
     - ``test_editor.py`` unclosed group
   * - L-5
     - Converting pF to fF leaves internal power tables 1000 times off unless they follow the capacitance unit, because internal energy is in capacitance times voltage squared.
     - medium
     - Energy tables follow the capacitance unit. A table kind or template variable of unknown unit is refused.
     - ``test_editor.py`` internal energy and unknown units
   * - L-6
     - A number list laid out with a line continuation inside its string comes back from a conversion in the writer's one-line layout, so the text differs though every number returns.
     - low
     - None. The one-line layout is the writer's canonical form. A test names the only committed file with such a list (the lexer case).
     - ``test_editor.py`` lists out of layout
   * - E-1
     - Templates were looked up by name alone. With an ``lu_table_template`` and a ``power_lut_template`` of one name, a delay table was checked and converted against the power template, so a conversion to ps left a transition index unconverted and multiplied a load index by 1000.
     - medium
     - Templates are kept by kind and name. Power tables look in ``power_lut_template`` and the others in ``lu_table_template``, and a name given twice within one kind is refused.
     - ``test_editor.py`` templates of one name and two kinds
   * - E-2
     - A conversion to 3ps, 7ps or 0.3ns divided by a factor with no exact decimal form and wrote values of about 200 digits, rounded where the module said nothing was.
     - medium
     - A new unit must be 1, 10 or 100 of a time unit, or 1 of a capacitance unit, and a quotient that would need rounding is refused.
     - ``test_editor.py`` units that Liberty does not allow, and 10ps
   * - E-3
     - ``constraint_high``, ``constraint_low``, ``constraint`` and ``max_time_borrow`` stayed in ns after a conversion to ps, with no message.
     - medium
     - These are converted, and a number under any other attribute name that suggests a unit is refused.
     - ``test_editor.py`` pulse width, period and borrow; unknown unit-like name
   * - E-4
     - ``make lib`` merged a per-cell file holding no cell, and a file named after a cell it does not hold, and said "merged 3 cells" for 2. Taking a cell back out of the merged file then failed.
     - medium
     - Each per-cell file must be in canonical form and hold exactly the cell it is named after.
     - ``test_editor.py`` checked merge refusals
   * - E-5
     - A short values row was reported at the line of its table group, with no column.
     - low
     - The parser records the position of every attribute and value, and a table error names the row or index itself.
     - ``test_editor.py`` row errors
   * - E-6
     - A syntax error listed tokens that the parser could not take at that point, because the basic lexer and lark's expected set were used.
     - low
     - The contextual lexer, and the tokens that the parser state accepts.
     - ``test_editor.py`` and ``test_liberty.py`` messages
   * - E-7
     - Inputs that OpenSTA reads were refused (a missing semicolon, ``};``, blank-separated complex values, ``bus (D[3:0])``), and a string with a bare line break that OpenSTA refuses was read.
     - low
     - The grammar follows OpenSTA for these. Unquoted expressions with blanks and variable statements are still refused, and none of the kit's files holds one.
     - ``test_liberty.py`` forms that OpenSTA reads, garbled input
   * - E-8
     - ``lutra lib convert`` on a file with a table of unknown unit named the line but not the file.
     - low
     - Scale and convert take the file name for their messages.
     - ``test_editor.py`` errors name the file
   * - E-9
     - ``lutra lib merge --corner`` with a corner that is not in corners.toml ended in a traceback.
     - low
     - The corner is looked up first and an unknown one is named in a one-line error.
     - ``test_editor.py`` errors name the corner
   * - E-10
     - Nothing failed when a kit file took more than 10 s to parse once the timed test was removed.
     - low
     - ``make bench`` runs ``lutra lib parse --limit 10`` and fails above it. It is a benchmark outside CI, because a time limit in a unit test would depend on the machine's load.
     - ``test_editor.py`` parse limit; run B1
   * - E-11
     - A number with an exponent did not return from a power of ten in its own form (1.0e-03 came back as 1e-03, 1e5 as 1e+5, 12.5e-03 as 1.25e-02).
     - low
     - A power of ten moves only the exponent, and the sign style and digit count of the exponent are kept.
     - ``test_editor.py`` exponent forms
   * - G-1
     - An exchange of ``index_1`` and ``index_2`` moved the lookup at (0.31, 0.47) of a 3 by 2 test table by only 1.5 ps, so an unseen point near the diagonal cannot see the exchange.
     - medium
     - The gate's inside points lie at (0.2713, 0.6271) ns, where the exchange moves every table's lookup by about 100 ps. The last-interval points lie near the diagonal and move by 13 to 16 ps against bounds of 15 to 18 ps, so they do not catch it.
     - ``test_proof.py`` exchanged axes; the index-exchange fault entry
   * - G-2
     - A group left out with its measured error could not be listed, because the pending test refused every row but unbuilt parts, tool rows and plan rows.
     - medium
     - Rows keyed ``arc:left-out:CELL/CORNER/PIN/TIMING_TYPE`` may stand, and the report takes each left-out group's reason from its row.
     - ``test_project.py`` left-out row; ``test_report.py`` left-out groups
   * - G-3
     - A report test kept a partial library under tests/cases, which the editor's tests parse as a whole library and refused for its missing units.
     - low
     - The test builds its library from the committed file in a temporary folder.
     - ``test_report.py`` left-out groups; ``test_editor.py`` every case file
   * - G-4
     - Hold rise of sg13g2_dfrbp_1 at 0.0593 ns and 2.5074 ns failed its monotonicity check in run S1: clock-to-Q changes by 0.06 ps per ps of margin there, and simulator noise of 0.02 ps put the margin 0.25 ps above the value 0.015 ps past the pushout limit. The same point, a grid point of run T4, passed there from another starting prediction, so the outcome depends on which margins a search samples.
     - medium
     - None in this build. The check is kept as it is, since easing it would pass noise as a boundary, and a failed midpoint adds no grid point. The search-cost step, which chooses the margins a search samples, takes up the flat region.
     - run S1 (study report); ``test_proof.py`` failed search adds no point
   * - G-5
     - The study report of run S2 gave 515 points as read from S1, every point of that run, while S2 used 110 of them.
     - low
     - The report counts the judged points that the run did not simulate.
     - the study report of run S2
   * - V-1
     - ``lutra refine`` for one cell dropped the other cell's refined grid, and a refine against a file not yet re-characterised dropped the points of the earlier run while keeping its record.
     - medium
     - Refinement starts from the earlier grid file, keeps every table it did not judge, and takes each index as the union of the earlier, the written and the new points. A run is recorded once per table.
     - ``test_proof.py`` refine keeps earlier points
   * - V-2
     - A midpoint whose search failed was counted as an interpolation miss and added a row and a column through a point that fails.
     - medium
     - Refinement adds only measured misses. Failed searches stay in the study report as points without an error.
     - ``test_proof.py`` failed search adds no point
   * - V-3
     - Two ``when`` groups of one pin shared one table key, so the study mixed their bisections and the grid file could not refine them apart.
     - medium
     - The table key, the seed key, the record's groups and the study's table match carry the ``when``. No committed cell has a ``when`` group yet.
     - ``test_proof.py`` each ``when`` group takes its own grid
   * - V-4
     - The gate took the first constraint of a pin only, so one of two ``when`` groups could never be probed, and a group without ``when`` over a free side pin was judged against the bisection of each side state, missing where the table rightly holds the worst side.
     - medium
     - A point may name its ``when``. Side states under which STA applies the same arcs are one row, judged against the largest of their bisections.
     - ``test_proof.py`` side states under the same and other arcs
   * - V-5
     - With every search failing, the gate printed the text that the fault entry expects, so broken simulations would count as a caught fault.
     - medium
     - Points outside the bound and points not measured are counted on separate lines, and the fault entry expects only the first.
     - ``test_proof.py`` failed searches are not counted as outside the bound; the index-exchange fault entry
   * - V-6
     - With every RESET_B row taken out of the reference CSV, the class gate judged only the data class and passed, and the report left the async class out.
     - medium
     - The classes and tables present come from the per-cell files. A table with no rows or the wrong number of rows, a row naming a table that the library lacks, and a duplicate row fail.
     - ``test_classes.py`` and ``test_report.py`` coverage cases
   * - V-7
     - A delay arc missing from the per-cell file was not listed as left out.
     - low
     - The report checks every delay arc of the description as well, with its pending reason.
     - ``test_report.py`` left-out delay arc
   * - V-8
     - A point list without the async class passed against a library that holds async groups.
     - low
     - The gate needs a setup-like and a hold-like point of every class in the library, inside and in the last interval.
     - ``test_proof.py`` coverage
   * - V-9
     - A point with ``where = "last-interval"`` or ``related = true`` was read.
     - low
     - ``where`` must be inside or last interval and must agree with the grid, and booleans are refused.
     - ``test_proof.py`` point list checks
   * - V-10
     - The grid file took a key that names no table and a point beyond 2.5074 ns, which moved the CI sample's corners.
     - low
     - Keys are checked against the cell descriptions, and points must lie within the starting grid's ends.
     - ``test_proof.py`` garbled grid files
   * - V-11
     - A quarter point 0.03895 ns was simulated but written as 0.0389 ns.
     - low
     - Midpoints are rounded to 0.1 ps, and the grid file refuses a finer point.
     - ``test_proof.py`` midpoints on the written resolution
   * - M-1
     - Every parse error said "expected nothing" (``or`` made ``and`` in the expected-token text).
     - low
     - None needed in the product. The full-message tests of the editor build already fail on it.
     - ``test_editor.py`` unclosed group names line, column and what was expected
   * - M-2
     - A record's statistics summed the delay simulations of the other cells, and no test read them.
     - low
     - Test of every statistic on a two-cell outcome.
     - ``test_characterise.py`` statistics count only their own cell
   * - M-3
     - The settling time after the initialising capture was subtracted, so the first measured edge came 6.3 ns early at 300 fF.
     - medium
     - The settling test counts the initialising capture as a change of the stored value.
     - ``test_delays.py`` output settled before the measured edge, 300 fF
   * - M-4
     - A doubled end-time slack of the raw reader passed, since the tests accepted at 0.5e-15 and refused at 3e-15 of the end time.
     - low
     - Cases at 0.6e-15 (accepted) and 1.4e-15 (refused), either side of the 1e-15 limit.
     - ``test_rawfile.py`` end time slack
   * - M-5
     - ``setup_falling`` mapped to the rising edge went unnoticed, and the latch needs it.
     - medium
     - Related edge and check kind tested for all eight constraint timing types.
     - ``test_method.py`` related edge and kind
   * - M-6
     - The pushout criterion returned None for a missing measurement. The bracket widening compares with ``== want``, so a passing sample with no crossing was stepped over.
     - medium
     - The criterion must return False itself, and a widening test stops at such a sample.
     - ``test_search.py`` missing measurement never pushes; passing sample without crossing ends the failing bracket
   * - M-7
     - The lower end of the final-level window was taken from the second time point.
     - low
     - Cases at the first point and just before it.
     - ``test_measure.py`` final level at and before the first point
   * - M-8
     - The job list of ``run_all`` had no test: a wrong related transition index, a wrong delay grid axis, a runner result replaced by None, a capacitance result replaced by None and an atomic write without its staging file all passed.
     - medium
     - Tests with a thread pool and a recording dispatch check the job list (grids, side states, seeds, delay and capacitance jobs) without ngspice, the capacitance job runs on a fake runner, and a save interrupted half way keeps the earlier file. A failed write now also removes its staging file.
     - ``test_characterise.py`` work list, capacitance job and saved records
   * - M-9
     - The capacitance plan had no test: its tail subtracted and the measured pin starting high (a rise pass without an edge, a rise capacitance near 0) both passed.
     - medium
     - Every pin, side state and stored value: each window holds one full ramp of the measured pin in its direction and no edge of another pin, and the stop lies after the last window.
     - ``test_delays.py`` capacitance windows hold one edge
   * - M-10
     - A record built from the results of two cells kept the other cell's capacitance and dropped its own (``result["cell"] != cell_name`` made ``==`` in the capacitance loop), and no test mixed cells there.
     - medium
     - Tests with two cells' capacitance, search, delay and failed results in both orders, and a capacitance result without its value, which must fail.
     - ``test_characterise.py`` capacitance counts only its own cell in both orders; failures of another cell leave nothing out
   * - M-11
     - ``corner_name not in table`` made ``in`` in the corner context, so every known corner was refused and an unknown one ended in a bare KeyError. No test built a context.
     - medium
     - Tests build the typical corner's context, refuse the made-up corner nokit_1p20V_25C by name, and refuse a supply or temperature 2e-9 away from the kit header while accepting 0.5e-9.
     - ``test_characterise.py`` corner context tests
   * - M-12
     - ``NEIGHBOURS = 3`` made 6 in the crossing measurement.
     - none
     - None needed. PCHIP takes the slope at a sample from that sample's two neighbours alone, so the cubic on the bracketing pair is the same for any window holding one sample either side of the pair, and near the waveform's ends both windows clip to the same samples. A test holds the crossings of 100 seeded random waveforms, both directions, identical to the bit with 1, 3 and 6 neighbours.
     - equivalent mutant, so no test can fail on it; ``test_measure.py`` crossing needs one neighbour either side of the pair
   * - M-13
     - A delay deck's input in neither the next-state function nor the asynchronous pins started at a default level of 0, and 1 passed as well.
     - low
     - Such an input now ends the plan with a MethodError that names it. Every input of the committed cells is the clock, a pin of the next-state function or an asynchronous pin, so no deck changes.
     - ``test_delays.py`` input without a starting level fails
   * - M-14
     - ``RETURN_GAP`` 1 ns made 2 ns, so the clock returned 1 ns later than the method datasheet's table gives, and no test looked at the return's time.
     - low
     - The return's crossing is worked from the PWL corners of a setup deck, with symmetric and skewed thresholds, against the measured ramp's end plus 1 ns.
     - ``test_method.py`` flop clock returns 1 ns after its measured ramp ends
   * - M-15
     - ``FAST_SLEW = 18.6e-12`` made ``3.72e-11`` in ``lutra/method.py``: the initialising edges ran at twice the datasheet's transition, and no test read a deck's edges.
     - low
     - A test reads the PWL corners of a rendered constraint deck and holds every edge other than the two measured ones, the two clock-loading edges among them, to 18.6 ps.
     - ``test_method.py`` deck initialising edges have the datasheet transition
   * - M-16
     - ``max(1, ...)`` made ``max(2, ...)`` in ``cpu_per_simulation`` of ``lutra/proof/sidebyside.py``. A record with no simulation also gave a CPU time per simulation, its total divided by 1.
     - low
     - No simulation now gives none, printed as such, and tests hold one and two simulations to their CPU time.
     - ``test_sidebyside.py`` CPU per simulation of a lone point, and without simulations
   * - M-17
     - ``limit is None or limit <= 0`` made ``and`` in the pass-fail growth estimate of ``lutra/search.py``, and no test fed it a reference without a usable delay.
     - low
     - Tests feed a missing, zero, -1 fs and -80 ps reference delay on each output, which must give no estimate, and 80 ps and 1 fs, which must give one.
     - ``test_search.py`` pass-fail estimate refuses a missing or non-positive reference delay
   * - M-18
     - ``count += 1`` made ``+= 2`` in ``check_tables`` of ``lutra/liberty/tables.py``. The count went unread: ``lib parse`` counted the tables apart.
     - low
     - ``lib parse`` prints the count of ``check_tables``, and a Liberty case whose comment states its 7 tables holds both to it, with a file one table short and a garbled table.
     - ``test_liberty.py`` table count held against the hand count
   * - M-19
     - ``edge="rise" if level == "high"`` made ``!=`` in the pulse jobs of ``lutra/characterise/grid.py``: the field was never read, since the level sets a pulse's edges.
     - none
     - The field is removed from pulse jobs, and a test holds that a pulse job carries its level and no edge.
     - ``test_table_study.py`` pulse and delay jobs run on the refined grids
   * - M-20
     - ``(table.axis(1), table.axis(2))`` made ``(table.axis(2), table.axis(2))`` where the class gate reads a constraint table's axes in ``lutra/proof/classes.py``. The test built its record points from the gate's own reading of the axes, so both moved together.
     - medium
     - The test reads the axes through the interpolation study's reader and holds that the two axes differ at the index it uses.
     - ``test_classes.py`` criteria reasons worked by hand
   * - M-21
     - The default ``places_2 = 4`` of ``oversampled`` in ``lutra/proof/study.py`` made ``8``. Every caller of the product passed its own, and only tests used the default.
     - none
     - The default is removed, so every caller names the resolution of the second axis.
     - ``test_proof.py`` oversampled points of a three by two grid
   * - M-22
     - ``pf_fail <= margin < fail`` made ``pf_fail < margin < fail`` in the bisection's checks of ``lutra/search.py``.
     - none
     - No fix: no output can change. ``pf_fail`` is always a margin whose sample fails the pass-fail criterion, and ``pushout_passes`` in ``lutra/method.py`` returns False for any sample that fails it, so the pushout never passes at ``pf_fail`` and the inclusive end never flags.
     - ``test_search.py`` bisection judges the margins of an earlier search (the margins either side)
   * - M-23
     - ``@dataclass(frozen=True)`` made ``frozen=False`` on ``Entry`` in ``lutra/proof/classes.py``.
     - low
     - A test holds that an entry read from the reference cannot be changed and hashes by value, since one entry feeds the class medians, the report pages and the measured reasons.
     - ``test_classes.py`` an entry read from the reference cannot be changed
   * - M-24
     - ``period_bracket[0]`` made ``period_bracket[1]`` in the period figure of ``lutra/paths/run.py``, so the failing end of the period's ngspice bracket is reported.
     - medium
     - A test runs the corner's path run on the committed report and netlist with fixed brackets and holds the passing end in the period row.
     - ``test_paths.py`` period figure is the passing end of the ngspice bracket
   * - M-25
     - ``meets=False`` made ``meets=True`` in the row of an unseen point that was not simulated, in ``lutra/proof/unseen.py``. The miss is still counted, but the row says the point meets its bound.
     - low
     - A test holds the row of a point without a result as a miss that does not meet its bound.
     - ``test_unseen_report.py`` point that was not simulated is a miss that does not meet its bound
   * - M-26
     - ``name.startswith("$") or entry.get("hide_name")`` made ``and`` in the net names of ``lutra/paths/design.py``, so a generated ``$`` net that is not hidden becomes a candidate name.
     - low
     - A test adds a generated net that is not hidden beside a public one on the same bits and holds the public name at both pins.
     - ``test_paths.py`` generated net name gives way to the public one
   * - M-27
     - ``elif i > 0:`` made ``elif i > 1:`` in the prediction along the first column in ``lutra/characterise/grid.py``, so the second row gets no prediction from the first.
     - low
     - A test holds the second row's prediction as the first row's value.
     - ``test_characterise.py`` second row of the first column takes the first row's value
   * - M-28
     - ``if marker < 0:`` made ``if marker <= 0:`` in the raw-file reader of ``lutra/rawfile.py``, so a file that begins with its ``Binary:`` line is refused with the message for a missing header.
     - low
     - A test cuts everything above the ``Binary:`` line and holds the message that names the first missing header field.
     - ``test_rawfile.py`` binary line with nothing above it names the first missing field
   * - M-29
     - The default ``job.get("asynchronous", True)`` made ``False`` in the delay job of ``lutra/characterise/worker.py``. Every delay job that the project builds sets the key, so a run cannot change; a job without it would lose the RESET_B arcs.
     - low
     - A test runs a delay job without the key and holds that the plan measures the clock and RESET_B arcs.
     - ``test_characterise.py`` a delay job without the asynchronous key measures the asynchronous arcs
   * - P-1
     - The pending list lacked parts of the specification that were not built, so an empty list would not have meant a finished library.
     - medium
     - Rows for every unbuilt part, among them the kit's ``min_pulse_width`` groups, the search-cost goals, the delay-table study, the async second opinion and the later corners. A test fails when a cell and corner of the locked specification has neither a committed file nor a row, or when a timing group of the kit's cell is neither written nor on the list.
     - ``test_project.py`` every cell and corner built or pending; every timing group of the kit built or pending
   * - P-2
     - Hold tables of both flops were pessimistic by up to 14 ps between grid points at the starting grid.
     - high
     - The grid study refined the hold grids (runs S1 and S2). Study S3 found every midpoint of the files of run T5 within the unseen-points bound, so no hold group is left out.
     - study S3 in ``doc/method.rst`` section 11.2; the unseen-points gate in CI
   * - P-3
     - A characterisation printed nothing for 41 minutes when its output was not a terminal, because the progress bar switches itself off there.
     - low
     - Away from a terminal one line is printed per finished table, with its jobs, simulations and CPU seconds. The bar stays on a terminal.
     - ``test_characterise.py`` progress tests; the CI log of ``make sample``
   * - S-1
     - Predictions along a row alone missed the second column of every setup row by 50 ps and later columns by 5 to 100 ps, so a search spent 4 to 6 simulations before its ladder bracketed.
     - medium
     - A point waits for the point before it in each axis and carries the row change over from the previous column; the median error on the setup rise table of sg13g2_dfrbp_1 fell to 2 ps.
     - ``test_characterise.py`` prediction from both neighbours and the scheduler's waiting
   * - S-2
     - After a pass-fail ladder that missed by 1 ps, a 20 ps step and a bisection of the 20 ps bracket cost 6 simulations more.
     - medium
     - The pass-fail search gallops by 1, 2, 4 ps from the end nearer its estimate and bisects once a step would pass the middle.
     - ``test_interpolation.py`` pass-fail doublings limit
   * - S-3
     - ``alterparam`` with ``reset`` re-parses the model section for each margin, so a batch of three margins cost as much CPU as three runs.
     - low
     - Batches set each PWL source with ``alter @v[pwl]``, which keeps the parsed models; nine margins then cost 3.98 CPU s against 6.42 s alone (run ST2, method datasheet, section 7.1).
     - ``test_spice.py`` and ``test_search_decks.py`` batches equal lone runs; ``lutra startup``
   * - S-4
     - The goal of 8 simulations per seeded point is below what the checks of section 4 need: the reference, the two ends of each bracket and the five check margins are 10 simulations before any search step.
     - high
     - None while the checks keep their offsets: no check is dropped to meet a cost goal. The measured figure stands on the pending list.
     - ``plan:budget:simulations-seeded`` in ``signoff/pending``
   * - S-5
     - Of 20 single-line mutants of the new search, batch runner, scheduler and side-by-side report, each applied to a copy of the project, five passed the unit tests: the pass-fail gallop starting from the far end, no bisection step when the bracket stalls, no Illinois weights, and the two checks of samples below the fail ends narrowed.
     - medium
     - A case for each: a gap 1 or 2 ps off on the metastable curve, a metric whose size tells nothing of the distance, a pushing margin two steps below the bracket, and a capturing window 10 ps below the pass-fail value. A sixth mutant, the smaller of the two secant estimates taken instead of the larger, changes one simulation in about 1,160 over 100 model searches, and no test tells the two apart.
     - ``test_interpolation.py`` gallop, metric that tells nothing, pass below the bracket, pass far below the pass-fail value
   * - I-1
     - ``lutra characterise --pins D --constraints-only`` stopped at the Liberty writer (no capacitance for CLK) after all its searches, and its record named the delay arcs that were never run as left out, so the side-by-side report refused it.
     - high
     - A run of some pins or of the constraints alone writes its record and no Liberty file, and names only groups that were run as left out.
     - ``test_characterise.py`` partial run writes records and no Liberty
   * - I-2
     - A reference shared by the points of a row, at the grid's first constrained transition, differed from the point's own by up to 0.145 ps (D setup rise at 18.6 ps related), because the clock edge moves in the deck with the constrained ramp; at (2.5074, 2.5074) ns the value moved from 570.25 ps to 569.75 ps.
     - medium
     - Each point simulates its own reference, in the same ngspice run as the first two margins, so it costs a transient and no run.
     - ``test_interpolation.py`` own reference goes with the first ladder
   * - I-3
     - ``lutra characterise --pins D`` without ``--out`` overwrote the committed file of the cell with one lacking the RESET_B groups, and reported no group left out.
     - medium
     - As I-1: a partial run never writes a Liberty file.
     - ``test_characterise.py`` partial run writes records and no Liberty
   * - I-4
     - Counts left out cache hits, so a rerun on a warm cache reported 0 simulations a point, which the side-by-side report would print as an empty-cache figure.
     - low
     - Each search records its cache hits, and the side-by-side report refuses a point with any.
     - ``test_sidebyside.py`` cost with cache hits is refused
   * - I-5
     - The pass-fail estimate from the delay growth always gave none, since the reference's metric against itself has no growth, so every search without a gap started its ladder 20 ps below the value.
     - low
     - The growth is taken from the delays and the reference delays directly, between the lowest passing sample and one at least 4 ps above it.
     - ``test_interpolation.py`` pass-fail estimate from the delay growth
   * - I-6
     - A pass-fail failure 50 ps above the value ended the search in a bare ValueError, and one 0.25 ps or 5 ps above it in a misleading message.
     - low
     - The pass-fail bracket is taken over the samples at or below the value, and failures above it are reported by the checks above the value.
     - ``test_interpolation.py`` pass-fail failure above the value
   * - I-7
     - Lattice values ending in .25 or .75 ps sit on the 0.1 ps rounding midpoint, so float noise rounded about half of them down, below the simulated pass end (569.75 ps written as 0.5697 ns).
     - low
     - Constraint values are written rounded up to 0.1 ps, the safe side.
     - ``test_characterise.py`` constraint values round up to the resolution
   * - C-1
     - The command test cloned the last commit, so a fault in an uncommitted ``bin/lutra`` (``-P`` removed) passed it, and in a copy of the project without ``.venv`` the test failed whatever the fault.
     - medium
     - The test copies the files that a clone of the working tree would hold, committed or not, and links the running environment as the copy's ``.venv``.
     - ``test_command.py`` script is the working tree one; each fault of C-2, C-3 and C-5 applied once to a copy without ``.venv``
   * - C-2
     - No test ran ``bin/lutra`` with PYTHONPATH already set. A script that put the clone after it passed every test, and a run with PYTHONPATH naming another copy then imported that copy's sources.
     - medium
     - Test with PYTHONPATH naming another copy.
     - ``test_command.py`` clone goes before a module path already set
   * - C-3
     - A link to ``bin/lutra`` took the link's folder as the clone and reported a missing ``.venv``.
     - medium
     - The script follows links to itself before it takes its folder.
     - ``test_command.py`` a link to the script runs the clone
   * - C-4
     - The stage-order test missed a relative import of a later stage (``from .progress import progress_key`` in ``worker.py``).
     - low
     - Relative imports are resolved against ``lutra.characterise``.
     - ``test_project.py`` a stage importing a later one is found
   * - C-5
     - A ``.venv`` left half made by a failed install gave a ModuleNotFoundError traceback instead of the remedy.
     - low
     - The script also needs ``.venv/.done``, which ``make venv`` writes after every install succeeded.
     - ``test_command.py`` missing environment fails with the remedy, half made
   * - C-6
     - The README said that every path and default was taken from the current folder, while ``characterise``, ``study``, ``refine``, ``rewrite`` and ``extract-sample`` write their committed files into the clone.
     - low
     - README sentence corrected.
     - none, a document
   * - C-7
     - The method datasheet and the headers of generated files write bare ``lutra VERB``, which does not run after set-up, and the command test reads only the README.
     - low
     - None in the generated headers, which name the verb as it ran. The datasheet says that it names verbs of the ``lutra`` command, which runs as ``bin/lutra VERB``.
     - none, a document
   * - W-1
     - The delay trend of the search fails pulse widths on the cell's own behaviour. The edge that ends a pulse speeds the output while it still moves, and a narrow triangle leaves the clock's inner nodes short of the rail: 18 of 128 searches of run P0 found a fall, up to 22 ps, and every CLK group would be left out.
     - high
     - The trend is measured and kept in the records for every pulse search but does not judge it; every other check of the search does. ``plan:search:pulse-delay-trend`` stays in ``signoff/pending`` until a trend criterion for two edges on one pin is built.
     - ``test_search.py`` and ``test_interpolation.py`` unjudged trend cases; runs P0 and P1
   * - W-2
     - A planned width of 0 drew an apex 3e-15 V past the threshold by rounding, so the pulse was measured at width 0 and could pass on the outputs; the search then gave a pass-fail value of 0 ps.
     - medium
     - A width at or below 0 caps the apex at the threshold, and a measured width at or below 0.01 ps is no pulse.
     - ``test_pulse.py`` width at or below 0, touching apex and search cases
   * - W-3
     - A width equal to the full ramp wrote two PWL corners at one time.
     - low
     - The flat top needs the second ramp to start after the first ends; at equality the apex is at the rail.
     - ``test_pulse.py`` triangle and flat-top cases either side of the ramp
   * - W-4
     - From 0.516 ns up the kit's widths are those of a pulse that just reaches the rail (1.65 times the transition), while LUTRA judges a triangle on its measured crossings: 609.5 ps against 4138 ps for CLK high of sg13g2_dfrbp_1 at 2.5074 ns.
     - medium
     - None to the method, which judges the crossings that STA measures. The datasheet gives the difference (section 3.1), the report shows the pulse widths as a group of their own, and ``signoff``'s kit median takes them in (6.69 % in run SO5).
     - run SO5; the pulse group of ``reports/typ_1p20V_25C``
   * - W-5
     - OpenSTA 3.1.0 links an instance to the first library read that holds its cell and takes the cell's timing from the last one; the plan said that the last library wins the link.
     - low
     - The README says it as OpenSTA does. The OpenSTA test compares every required width with the subset's and the kit's tables at the 18.6 ps transition.
     - ``test_opensta.py`` width checks take the subset's values
   * - W-6
     - OpenSTA checks a pulse width only at a pin that a clock reaches, so a RESET_B left unclocked gave no width check and no sign of it.
     - low
     - The test clocks the reset port too and fails unless CLK and RESET_B of both flops are checked.
     - ``test_opensta.py`` width checked on clock and reset
   * - W-7
     - The class gate raised on the min_pulse_width rows of ``signoff``'s reference CSV, and the report listed the new groups as left out.
     - medium
     - A pulse width row is of its own group, which the report shows and no class bound judges, and the report looks for every ``[[pulse]]`` table of the description.
     - ``test_classes.py`` pulse width cases; ``test_report.py`` pulse group and left-out pulse width
   * - X-1
     - With the pushout one-sided, a CLK low pulse of sg13g2_dfrbp_1 at 2.5074 ns as wide as the written 442.3 ps gave a clock-to-Q of 403.1 ps against a reference of 478.7 ps, 16 % faster than the delay table, which a hold check downstream takes as the earliest arrival.
     - medium
     - None yet. A pushout holding the delay within p either way was tried in run P2: below the too-fast band the delay swings back inside p before the pass-fail edge, so a passing width lay below a failing one and the search left both CLK groups out. The pushout stays one-sided as the issue states it, section 3.1 gives the limit, and ``plan:method:pulse-min-delay`` keeps it open.
     - ``test_pulse.py`` fast-band flop, a listed miss; run P2
   * - X-2
     - With the trend not judged, a band of too slow widths between S + 5 ps and S + 50 ps went unseen: a made-up flop 30 % slow from 63 to 83 ps gave a value of 41.25 ps and no problem, and the bisection likewise with a band from 52 to 72 ps.
     - medium
     - A pulse search also needs S + 10, 20, 30 and 40 ps to pass.
     - ``test_pulse.py`` slow band above the value, both searches
   * - X-3
     - ``--pulses-only`` wrote every other group back under the current kit digest, so a file of an older kit passed the digest check afterwards; a missing file failed only after all 64 searches.
     - medium
     - The run checks each file's digest against the kit, and that the file is there, before it starts.
     - ``test_characterise.py`` a pulse run needs a file of this kit, stale and missing
   * - X-4
     - No test said which searches the delay trend judges: turning it off for every constraint search, or on for pulses, left every test passing.
     - medium
     - A test records the arguments each search is built with.
     - ``test_characterise.py`` each search takes its own criteria
   * - X-5
     - 124 lattice steps of 0.25 ps exceed the full ramp of an 18.6 ps transition by 4e-25 s, so W-3's strict comparison still wrote two PWL corners at one time.
     - low
     - A flat top shorter than 1 fs is drawn as an apex.
     - ``test_pulse.py`` a width equal to its ramp has one apex
   * - X-6
     - Reading a file whose two pulse tables of one pin had different ``index_1`` put the second table's values on the first's index.
     - low
     - Reading refuses pulse tables of one pin on two indices, as the builder writes one.
     - ``test_liberty.py`` pulse tables on two indices
   * - X-7
     - A ``[[pulse]]`` on a latch's enable was accepted, and its low pulse would pass at any width, since the latch is open before the pulse.
     - low
     - A clock pulse needs a flip-flop until latch sequences are built (build order step 7).
     - ``test_cells.py`` a pulse on a latch enable is refused
   * - X-8
     - No case sat just past the 0.01 ps no-pulse width or checked the side-edge gap against the datasheet, the OpenSTA test read only the first index, and the datasheet said that every lattice sample below the fail ends is checked, which holds for the interpolating search only.
     - low
     - Cases at 0.9 and 1.1 times the tolerance, the side edges at 1.2 ns and 1.5 ns, OpenSTA at 0.3 ns and 2.0 ns against the table, and the datasheet sentence corrected.
     - ``test_pulse.py`` tolerance and side-edge cases; ``test_opensta.py`` off the grid
   * - T-1
     - The timed-path check judged a capture by the level stored at the next edge alone. The hold skews it found lay 15.8 % and 17.4 % above OpenSTA's hold slacks (run TP0), because the library's hold is the skew at which clock-to-output has grown by 10 %, well before a wrong value is stored.
     - high
     - A capture is judged by the method's criteria: an output that changes crosses within 10 % of its clock-to-output at the SDC's period, and an output that holds stays within 10 % of VDD.
     - runs TP1 and TP2 (hold +0.79 % at bank1 in both); ``test_paths.py`` pushout and excursion cases just past their limits
   * - T-2
     - With only the receiving pins as loads the setup-limited period is near 0.3 ns, where a 50 % duty cycle leaves each clock phase under the CLK low width of about 150 ps. The ngspice period would then be set by the pulse width, which OpenSTA's setup paths do not hold.
     - medium
     - The tap port carries 0.1 pF, which puts the critical path near 0.5 ns and each phase near 250 ps.
     - run TP2, critical path tap_reg/Q to bank0/D
   * - T-3
     - ``dfflibmap`` maps every inferred flop to sg13g2_dfrbpq_2 (DR-9), so sg13g2_dfrbp_1 and its Q_N arc would go untimed.
     - medium
     - Two sg13g2_dfrbp_1 are instantiated by name, one launching from Q_N. The OpenSTA script fails unless every cell of the subset starts or ends a reported path.
     - ``test_timed_paths.py`` every subset cell is on a reported path; ``test_paths.py`` coverage cases (Y-3)
   * - T-4
     - A run of the design with 8 registers took 23 s, 93 % of it in the device model evaluation, so bisections from fixed wide limits at every endpoint would take about 40 CPU minutes a corner.
     - medium
     - 6 registers, each bisection started from OpenSTA's figure plus and minus 25 % with both ends simulated, and the hold checked at the endpoint of least hold slack of each capturing cell. A figure outside the starting interval fails the run, since it is more than 10 % off.
     - run TP2 (26 ngspice runs); ``test_paths.py`` bisection ends
   * - T-5
     - ngspice moves the inputs half a period after the clock at every period it tries, while OpenSTA takes the SDC's input delay, so a changed SDC could time other input paths than the ones simulated.
     - low
     - Reading the SDC refuses an input delay other than half the period, and any line it does not read.
     - ``test_paths.py`` SDC cases
   * - Y-1
     - The gate passed libraries with badly wrong constraint tables. With every setup, hold, recovery and removal table scaled by 1.3, or the rise and fall tables of setup_rising and hold_rising exchanged, a full run kept 23 of 23 figures within 10 %, because clock-to-output makes up most of each slack.
     - high
     - The setup time on the critical path and the hold time at each hold endpoint are compared in place, within 10 % or 5 ps, whichever is larger.
     - ``test_timed_paths.py`` a wrong constraint table misses a time in place (both faults); run TP2
   * - Y-2
     - The allowed growth of clock-to-output was p of its value at the design's load. tap_reg/Q drives 0.1 pF, so its allowance was about twice the characterisation's at 5 fF, and the hold skew at tap_reg lay 5.88 % above its slack. With the tap port at 5 fF it equalled the slack.
     - medium
     - A second relaxed run with every port at 5 fF gives each output's allowance, added to its relaxed clock-to-output at the design's load.
     - ``test_paths.py`` limits cases; run TP2 (hold +0.00 % at tap_reg)
   * - Y-3
     - The coverage step counted paths from the ports and to the reset pins. A design whose sg13g2_dfrbp_1 took D from the din port passed 14 of 14 figures with that cell's clock-to-Q tables scaled by 1.5.
     - medium
     - ``bin/lutra paths`` fails unless every subset cell launches and captures a compared register path and has a hold figure.
     - ``test_paths.py`` coverage cases
   * - Y-4
     - The datasheet put the period error down to a pushout carried to the next register, but at the passing period tap_reg/Q was not delayed.
     - low
     - The datasheet gives the setup time in place as the difference.
     - run TP3
   * - Y-5
     - The datasheet said that a changing output must settle, while the check reads its level at the next edge against half VDD.
     - low
     - The datasheet and README say what the check judges.
     - ``doc/method.rst`` section 12
   * - Y-6
     - A bisection whose end did not pass or fail as expected named one end only, while the datasheet said both.
     - low
     - The message names both ends.
     - ``test_paths.py`` a bisection with a wrong end fails
   * - Y-7
     - The printed run count added cache hits, and the plan's latch stage and gated clock were neither built nor listed.
     - low
     - Runs and cache hits are printed apart. The datasheet says that the latch stage and the gated clock come with their cells, whose rows stand on the pending list; the timed-path gate itself may not stand there.
     - ``doc/method.rst`` section 12; the pending rows of sg13g2_dlhrq_1 and sg13g2_slgcp_1
   * - Z-1
     - The ``min_pulse_width`` tables were neither in the interpolation study nor under the unseen-points gate, and the gate stood on the pending list. Run S4 found 26 of 42 midpoints more than 2 ps below the direct width, down to -8.85 ps (RESET_B low of sg13g2_dfrbp_1 at 0.6 ns), all within the bound.
     - medium
     - The study takes pulse width tables, and a midpoint more than 2 ps low gains a point as well as a miss. Two rounds (S4, S6) added 4 to 8 points a table, and S7 found every midpoint within -1.95 ps and +1.80 ps. Six pulse width points joined the gate.
     - ``test_table_study.py`` pulse study and refinement cases; runs S4, S6, S7 and U4
   * - Z-2
     - The unseen-points gate could run with no pulse width point, or with points of one cell only.
     - medium
     - Coverage needs a point inside and one in the last interval of each pulse kind of the library, and a point on each cell with pulse width tables.
     - ``test_table_study.py`` pulse coverage needs both places of each kind and both cells
   * - Z-3
     - The delay and slew tables kept the 8 by 8 starting grid with no check between points.
     - medium
     - The study simulates each output once at every off-grid point and side state, and judges each table. Run S5 found all 2898 points within the bound, so no table gained a point. Each delay and slew table may carry its own grid, and an output is simulated on the union of its tables' grids.
     - ``test_table_study.py`` delay study cases; run S5
   * - Z-4
     - Two pulse width tables of one pin could not hold different indices: the reader refused them.
     - medium
     - Each pulse width table is read, written and characterised on its own index.
     - ``test_liberty.py`` pulse tables on two indices keep their own; ``test_project.py`` committed tables sit on their own grids
   * - Z-5
     - No recovery or removal value had been compared with a separately written deck. Run first with the transient of the datasheet's row, which omitted the ``abstol``, ``vntol`` and ``chgtol`` that ``lutra/spice.py`` sets, the deck passed recovery 2.3 ps below its value.
     - medium
     - A separate deck checks recovery and removal of sg13g2_dfrbp_1 at the first entry at +1 ps and -1 ps, and fails with the release edge or the margin's sign reversed. The datasheet row gives all the options.
     - ``test_second_opinion_async.py``

   * - K-1
     - Two tests of ``test_characterise.py`` read the pulse widths of the committed file by position in the delay grid, so they failed once the pulse tables had their own grids.
     - high
     - Both read each table's own grid.
     - ``test_characterise.py`` seeds hold the pulse widths; a pulse run writes the file again
   * - K-2
     - Removing the pulse width rule from the gate's coverage, or keying it on the pin alone, passed every test, so CLK high points could stand in for CLK low.
     - medium
     - Tests of the gate's coverage on the merged committed files: the list without its pulse width points, and without its CLK low points, must fail.
     - ``test_table_study.py`` the gate refuses a list without its pulse points; CLK high points do not stand in for CLK low
   * - K-3
     - The study's checks of a pulse width or delay table's variables had no test, so a table on exchanged axes would be studied on the wrong variables.
     - low
     - Tests on copies of the committed file with the variables exchanged; the study also refuses an arc that lacks one of its tables.
     - ``test_table_study.py`` a table on other variables is refused by the study; a delay table missing from its arc
   * - K-4
     - ``characterise --delays-only`` had no test.
     - low
     - A test runs it with a recording pool: delay jobs alone, and every other group of the file kept.
     - ``test_characterise.py`` a delay run writes the file again with its tables
   * - K-5
     - The grid file took a grid for a table its arc never writes (the rise tables of a clear arc, 32 more delay simulations a run), stray keys, a NaN, and a misspelt section that dropped every grid.
     - low
     - Each arc's own tables (a clear falls, a preset rises), and the reader refuses other keys and sections and a number that is not finite.
     - ``test_table_study.py`` a grid file with stray or garbled entries fails
   * - K-6
     - An interval of one resolution step gave a midpoint on one of its ends, which refinement then added again.
     - low
     - An interval too narrow for a point of the written resolution has no midpoint.
     - ``test_table_study.py`` an interval at the resolution has no midpoint
   * - K-7
     - The unseen-points gate grows from 8 searches to 24, and the datasheet's CI times still gave 8 points.
     - low
     - The stage times of the CI run on the final commit are in the datasheet.
     - ``doc/method.rst`` section 9
   * - K-8
     - 526 of 1449 delay midpoints read more than 2 ps low, down to -6.75 ps, within the bound; the report showed only each table's worst share of its bound.
     - low
     - The delay report gives each table's signed range and low count, and the datasheet says why the one-sided rule of the pulse widths is not applied to delays.
     - ``test_table_study.py`` delay report counts the midpoints that read low; ``doc/method.rst`` section 11.7
   * - K-9
     - The inside pulse width points at 0.6271 ns lay 14 % into their interval, where reading low between points shows about half as much as at the middle.
     - low
     - The inside points moved to 0.7113 ns, 56 % of the way (run U5).
     - ``signoff/unseen_points.toml``; run U5
   * - N-1
     - At slow_1p08V_125C the 20 ps largest transient step moved clock-to-output by about 0.03 ps between neighbouring margins where the delay hardly changes with the margin, so D hold rise of sg13g2_dfrbp_1 at (0.4, 2.5074) ns passed the pushout at -420.00 ps below a failure at -419.75 ps, and the whole hold group was left out (run T7). Row G-4 had seen the same at typ in a study run.
     - high
     - A search that misses a check runs again whole on a 2 ps largest step, judged by the same checks. The point passed there at -416.0 ps, the value a scan on the 2 ps step gives (run T8).
     - ``test_characterise.py`` a search that fails a check runs again whole on the fine step, one that passes is not run again, one that fails again keeps its own problems and leaves the group out, one that raises is an error
   * - N-2
     - A corner's grid file copied from another corner by hand would carry that corner's study runs as if they were its own, and nothing would tell the two apart.
     - low
     - ``lutra seed-grids`` writes the file, naming each earlier run with its corner, and refuses a corner seeded from itself, an existing file and a missing or garbled source.
     - ``test_corner_grids.py`` seeding tests; slow grid runs name typ runs or own study reports
   * - N-3
     - With a second corner, a Makefile target that still named one corner would leave the other corner's gate unrun while CI stayed green.
     - high
     - Every gate, report, sample and timed-path target loops over ``BUILT``, and a test holds ``BUILT`` equal to the corners with a lib in ``signoff/lutra.toml``, each with its grid file, unseen points and class bounds.
     - ``test_corner_grids.py`` every built corner of make has a signed lib and back; each built corner has its grids, points and bounds
   * - N-4
     - A slow deck that loaded mos_tt, 1.2 V or 25 degC would move every value by a similar ratio, which the kit median may not catch.
     - high
     - The constraint deck that the characterisation writes is checked line by line against a corner table typed in the test, and the typ deck is refused by the slow checker and the other way round. D setup and hold of sg13g2_dfrbp_1 at slow are compared with the separately written deck at +1 ps and -1 ps.
     - ``test_corner_deck.py``; ``test_second_opinion.py`` at both corners
   * - N-5
     - At slow the hold bisection of the timed paths failed at its passing end (0.2027 ns at sr0_reg/Q to tap_reg/D): the delayed clock also launched tap_reg late, and at the SDC's 1.0 ns period the path from tap_reg/Q to bank0/D had only 0.19 ns of setup slack.
     - high
     - The hold runs take twice the SDC's period. At typ the report is unchanged (run TP4), and at slow all 26 figures lie within their bounds (run TP5).
     - ``test_paths.py`` hold runs take twice the SDC period; a hold skew bracket reaching half the hold period fails; the paths stage at both corners
   * - N-6
     - ``lutra refine --run S8`` refused to judge the slow files, since they held the D hold tables of sg13g2_dfrbp_1 that T8 wrote after S8 had started.
     - low
     - Refine judges the tables that its run studied, and fails when the run studied none of the named cells.
     - ``test_corner_grids.py`` refine judges only the tables its run studied
   * - Q-1
     - With the slow files committed, ten tests of ``test_editor.py`` took the first file of a sorted list of every corner's files, now a slow one, and compared it with the typ header; the slow corner had no class bounds, timed-path report or report pages yet.
     - high
     - The editor tests read the files of their own corner, and the merge against the kit runs at every built corner. The built-corner test also needs each corner's timed-path report and report pages.
     - ``test_editor.py`` committed files merge against the kit, per corner; ``test_corner_grids.py`` each built corner has its grids, points, bounds and reports
   * - Q-2
     - The fine-step rerun judged only the margins it visited itself. A pass-fail island at +94 ps that the first run reported was never reached by a rerun whose boundary had moved by 0.6 ps, and the rerun passed.
     - medium
     - A search returns the margins that missed a check, and the rerun simulates them on the 2 ps step and judges them with its own samples, in both searches.
     - ``test_interpolation.py`` a rerun that moved its bracket judges the flagged margin again; ``test_search.py`` bisection judges the margins of an earlier search; ``test_characterise.py`` the margin that missed a check is judged again on the fine step
   * - Q-3
     - The record did not say which values came from the fine step, nor the first run's values.
     - low
     - Each point of the record carries a fine-step flag, and the list of fine-step searches gives the group, side, first problems, first and final values.
     - ``test_characterise.py`` statistics count only their own cell; a search that fails a check runs again whole on the fine step
   * - Q-4
     - The checks that every kit timing group is built or pending read typ alone, so a group missing at slow passed every test.
     - low
     - Both checks run over every committed per-cell file, each against its own corner's kit Liberty file.
     - ``test_project.py`` every timing group of the kit is built or pending, one case per corner and cell
   * - Q-5
     - The longer hold period had not been run at typ, and the datasheet did not give it.
     - low
     - Run TP4 wrote the typ report again with the same figures, and section 12 gives the hold period and why.
     - the paths stage of CI at both corners; run TP4
   * - Q-6
     - A search that ends in an error out of order (a failing margin above a passing one) is not run again on the fine step, and the group is left out.
     - low
     - None. An error names no margin for the rerun to judge again, so such a rerun could pass a real fault. The datasheet says so. No search of runs T7 and T8 ended so.
     - ``doc/method.rst`` section 4
   * - Q-7
     - ``lutra seed-grids`` wrote a grid file for a misspelt corner.
     - low
     - Both corners must be in corners.toml.
     - ``test_corner_grids.py`` seeding an unknown corner fails and writes nothing
   * - H-1
     - The study's verdicts sat inside a simulation error that no run had measured. At slow_1p08V_125C the worst midpoints of run S14 were +1.90 ps and +1.95 ps against a 2 ps bound, and the same search moved by 2.06 ps between 20 ps with ``reltol`` 1e-4 and 2 ps with 1e-5 at D setup fall (0.8, 0.0186) ns, and by 4.6 ps between 10 ps with 1e-4 and the fine settings at D hold rise (0.35, 1.5) ns. A comment in ``lutra/spice.py`` claimed that a tighter ``reltol`` moves constraint values by well under 0.25 ps.
     - high
     - Convergence runs CV1 and CV2 search 60 points a corner under four settings. The settings of the earlier files lay up to 1.50 ps (typ) and 2.00 ps (slow) from the converged values. ``reltol`` 1e-5 with the 20 ps step lies within 0.50 ps at both corners, for about 5 % more CPU. It is chosen for both, and the files were characterised again on it (T10, T11). With the inner points of H-10 the simulation error is 0.50 ps at typ and 0.75 ps at slow. The study and the unseen-points gate take it off every bound. The comment is gone.
     - ``test_convergence.py`` held point of each corner within the error of its fine value; ``test_proof.py`` simulation error comes off the bound; method datasheet, section 4.1
   * - H-2
     - Constraint tables read low between grid points, on the optimistic side, with no rule to refine them. D setup rise at slow read 13.75 ps and 13.85 ps low at (2.5074, 1.7537) ns (run S14), and one table at typ read 10.6 ps low. Only the pulse width tables had a one-sided rule.
     - high
     - A constraint, delay or slew midpoint that reads low by more than half its bound gains a grid point, as a pulse width midpoint does at 2 ps. Every study page gives the signed error range of each table kind and counts the midpoints that read low.
     - ``test_table_study.py`` constraint or delay midpoint just past half its bound low gains a point, and signed ranges in both orders. Runs S17 and S18 found 34 (typ) and 26 (slow) of the 234 midpoints of D setup rise reading low by more than half their bound, down to -13.10 and -18.25 ps. Every table of both corners was then studied under the new judgement and refined until every midpoint meets it (runs S21 to S26 at typ, S27 to S35 at slow; rows H-15 and H-18).
   * - H-3
     - The timed paths read the library's setup time at bank0/D rise 13.0 ps (typ, TP2) and 27.1 ps (slow, TP5) below ngspice's figure in place, the optimistic side, and nothing split that difference between the table and the waveform.
     - medium
     - ``bin/lutra setup-split`` searches the capturing flop alone, on linear ramps of the D and CLK transitions that OpenSTA applies to the check, by the characterisation's method, and splits the difference into a table part and a waveform part that add up to it within OpenSTA's rounding.
     - ``test_setup_split.py``; runs SP1 and SP2 (``reports/setup_split.CORNER.txt``): table part -0.62 and -0.93 ps, waveform part -12.40 and -26.20 ps at typ and slow; method datasheet, section 12.1
   * - H-4
     - The library comment and the records hold the kit digest but not the transient settings, so ``characterise --pulses-only`` under other settings would pass the digest check and write a file that mixes two settings; the merge could not tell them apart either.
     - medium
     - Not fixed yet: both corners' files are whole runs under the chosen settings (T10, T11). Stamping the settings into the comment and checking them with the digest is open on ``signoff/pending`` (``plan:method:settings-stamp``).
     - ``signoff/pending``
   * - H-5
     - Study run records held no settings, so a run made under 1e-4 could be reused or refined under 1e-5 and judged with the new error without a word.
     - medium
     - Each run records its settings, and a run read back, reused or refined under other settings is refused.
     - ``test_table_study.py`` a run of other settings is refused
   * - H-6
     - The timed-path decks ran at the old ``.options`` and step whatever the corner's settings, so the waveform part of the setup split held a settings difference.
     - medium
     - The paths decks take the corner's settings, and the timed paths of both corners ran again on them (TP6, TP7).
     - ``test_paths.py`` paths deck carries the corner settings
   * - H-7
     - The fine-step rerun forced 2 ps even where a corner's own step is finer, and ``converge`` and ``characterise`` refused a corner without chosen settings, which a new corner needs before its convergence run.
     - low
     - The rerun takes the finer of 2 ps and the corner's step. ``converge`` runs under the settings it is given, and ``characterise --settings`` runs a corner before its settings are chosen.
     - ``test_characterise.py`` every deck of a search carries the corner settings
   * - H-8
     - No test failed if ``judge`` dropped the simulation error, or if the deck went back to the old settings; ``within`` and the context took silent defaults.
     - low
     - A judge test puts a point 1.6 ps off at the 2 ps floor on either side with and without the error, a worker test reads the settings from every deck, and both defaults are gone.
     - ``test_table_study.py`` judge takes the simulation error off the bound; ``test_characterise.py`` every deck of a search carries the corner settings
   * - H-9
     - The committed convergence pages were written before their second difference column, and the simulation error was typed in with no test against them. The split's verdict read as a check of the parts, though its residual is the table value less its print by construction.
     - low
     - ``converge`` reads a finished run back and writes its page again; a test holds each corner's error to its pages. The verdict says that it checks the table lookup against the timed-path report.
     - ``test_convergence.py`` each simulation error is the one its page gives
   * - H-10
     - The convergence list held only the grid corners of each table, where the chosen settings lay within 0.50 ps of the fine settings. Re-characterising with the tighter ``reltol`` moved written values by up to 3.3 ps at inner grid points of D hold rise (slow, sg13g2_dfrbpq_2 at (0.4, 2.5074) ns), more than the 2.00 ps seen on the list, and there the chosen settings lay 0.75 ps from the fine settings.
     - medium
     - ``converge --at`` searches named points; runs CV3 and CV4 searched the three grid points of each cell's file that moved most, and each corner's simulation error is the largest over both of its runs: 0.50 ps at typ, 0.75 ps at slow. Points of neither run were not compared, as the method datasheet says.
     - ``test_convergence.py`` the simulation error is the largest that the corner's pages give, and a named point outside its grid or garbled fails; method datasheet, section 4.1
   * - H-11
     - With ``reltol`` 1e-5 the transient takes a larger share of a constraint run, so the CPU that a batch saves is a smaller part of the sums it is read from. In the unit run before this landing, on a machine with every core busy, 5 margins in one batch took 7.23 CPU s against 6.92 s for the 5 lone runs, and the start-up test failed; three further runs of it passed.
     - low
     - ``startup_share`` sets lone runs against batches in 4 rounds, alternating which goes first, and sums both, so that a change of load during the measure falls on both sums. The test's check that the batch costs less is unchanged.
     - ``test_search_decks.py`` start-up share agrees with the batch saving, and a start-up share of no round fails
   * - H-12
     - Judged less the 0.50 ps simulation error, one midpoint of the files of T10 misses: removal of sg13g2_dfrbp_1 at typ at (0.25, 0.0186) ns, -3.10 ps against 3.13 ps (run S19). Run S3 had passed it by 0.01 ps without the error.
     - medium
     - Refinement from run S21 added 0.25 ns to that table's related axis, run T12 characterised it there, and on the files of T12 every midpoint of the table meets the bound (run S24, row H-15).
     - runs S19, S21 and S24 (``reports/typ_1p20V_25C/study_S19.md``, ``study_S21.md``, ``study_S24.md``)
   * - H-13
     - The library comment and the records held no transient settings, so a run of pulse widths or delays alone under other settings passed the digest check and wrote one file of two settings, and ``rewrite`` or a merge could not tell.
     - medium
     - The comment names the settings, each record holds them, one file takes the values of one set, ``characterise --pulses-only`` or ``--delays-only`` refuses a file of other settings, and the checked merge refuses a file whose settings are not the corner's. ``rewrite --settings`` names them only in a file that names none.
     - ``test_characterise.py`` a run of one kind needs a file of this kit and settings; ``test_editor.py`` checked merge refuses a file of other transient settings; ``test_proof.py`` rewrite names the settings of a file written before the stamp
   * - H-14
     - A study search ran the characterisation's whole search at each midpoint, 17.3 simulations and 20.2 CPU s a search in run S17, though only its pushout value is compared; the whole study of a corner under the simulation error cost about 690 (typ) and 870 (slow) CPU minutes before any refinement.
     - low
     - The study's searches stop at the pushout value, which the whole search fixes before its pass-fail bracket and checks. A midpoint whose whole search would miss a check and rerun on the fine step keeps its 20 ps value; ``--whole-search`` runs the whole search.
     - ``test_interpolation.py`` the value alone is the whole search value for fewer simulations; ``test_search_decks.py`` the value alone is the whole search value on the deck; ``test_table_study.py`` study searches stop at the value unless the whole search is asked
   * - H-15
     - Judged less the 0.50 ps simulation error, 27 of the 2060 constraint midpoints of the files of T10 miss (run S21): 22 reading high by +1.52 to +2.75 ps at the 2 ps floor, and 5 low, down to -3.10 ps (the removal midpoint of H-12) and -2.00 ps (D hold fall of sg13g2_dfrbp_1 at (0.175, 0.0186) ns). 64 midpoints read low by more than half their bound, down to -13.10 ps (D setup rise), and one pulse width midpoint 2.20 ps low (run S22).
     - medium
     - Refinement from S21 and S22 and run T12 on the new grids; on its files every one of 3365 constraint midpoints meets the bound and none reads low by more than half of it (run S24), nor any pulse width midpoint by 2 ps (S25). H-12 is closed with it. The slow corner is refined in row H-18.
     - runs S21 to S26 and T12 (``reports/typ_1p20V_25C/study_S21.md`` to ``study_S26.md``); method datasheet, section 11.8
   * - H-16
     - Run S21 added 2.344 ns to the related axis of D hold fall of sg13g2_dfrbpq_2 at typ, so the unseen point at (2.3311, 2.2419) ns no longer lay in the table's last interval and the gate refused its list. Moved to (2.4113, 2.2419) ns, the point left the last interval of the constrained axis once the planted index exchange swapped the axes, and the gate stopped on its list with exit 2 before judging a value, so ``signoff`` failed the fault (run SO10, first start).
     - medium
     - The point moved to (2.4113, 2.4419) ns, in the last interval of both axes of the refined table, off the halving points, and in the last interval of both when the axes are exchanged, so the fault is caught on values again.
     - runs U8 and SO10; ``signoff/unseen_points.toml``
   * - H-17
     - A test held that the slow grids hold every typ grid point, which stood only while typ had not been refined after it seeded slow; the points that S21 and S22 added at typ are not in the slow grids, whose own study decides them.
     - low
     - The test holds that the slow grids keep every typ point they were seeded with, each named there with its typ run, and still fails if one is lost. Whether slow needs the typ points of S21 and S22 is for the slow corner's own study.
     - ``test_corner_grids.py`` slow grids hold every typ point they were seeded with
   * - H-18
     - Judged less the 0.75 ps simulation error, 22 of the 2487 constraint midpoints of the files of T11 miss (run S27): 20 reading high by +1.30 to +2.05 ps in the D hold fall and setup fall tables, and 2 low, the D hold rise tables of both cells at (0.175, 0.0186) ns, -2.00 and -1.85 ps. 43 midpoints read low by more than half their bound, down to -18.25 ps (D setup rise), and one pulse width midpoint 2.11 ps low (run S28).
     - medium
     - Refinement from S27 and S28 (965 to 1343 constraint points) and run T13 on the new grids; on its files no midpoint misses and one reads low by half its bound (run S30, row H-19), whose related transition a second refinement added. On the files of run T14 every one of 3570 constraint midpoints meets the bound less 0.75 ps and none reads low by more than half of it (run S33), nor any pulse width midpoint by 2 ps (S34); the pending rows of the six tables are gone.
     - runs S27 to S35, T13 and T14 (``reports/slow_1p08V_125C/study_S27.md`` to ``study_S35.md``); method datasheet, section 11.8
   * - H-19
     - The low-reading rule compares in floating point. D hold rise of sg13g2_dfrbp_1 at slow at (0.1375, 0.0186) ns reads -35.25 ps, interpolated, against a direct search of -34.25 ps, 1.00 ps low, exactly half of its 2.00 ps bound. The difference, taken in ns and converted to ps, is -1.0000000000000009 ps, so the midpoint counted as reading low by more than half its bound (run S30).
     - low
     - None in the rule: a point at exactly half the bound gains a grid point, the safe side, and costs only a characterisation. The second refinement at slow added 0.1375 ns to that table's related axis, and run T14 characterised it (48 CPU min, nearly all from the cache).
     - run S30 (``reports/slow_1p08V_125C/study_S30.md``); method datasheet, section 11.8
   * - J-1
     - A midpoint within its own bound does not hold its interval. D hold fall of sg13g2_dfrbpq_2 at typ at (2.3, 1.2) ns: a direct search of -76.02 ps against the table's -72.11 ps, +3.91 ps against a bound of 3.80 ps, while every midpoint of the files of T12 met its own bound (run S24). The constrained interval from 1.0 to 1.7537 ns runs from -41.2 to -149.2 ps, so the bound falls from 7.5 to 2.1 ps along it. On the same files the rule's quarter points put 7 pieces outside the bound in the D hold fall tables (run S37), and the gate's new quarter points at (2.4665, 1.1884) ns miss by +3.24 ps against 3.53 ps and +3.11 ps against 3.26 ps (run U10).
     - medium
     - The interval rule (method datasheet, section 11.9): each error judged along its interval or cell against the bound taken from the direct values, quarter points where the bound differs by more than a quarter, is at its floor or the side state changes, and refinement from S37 to S39 (105 constraint and 8 delay points). On the refined files no piece misses or reads low (runs S41 to S43) and all 18 unseen points meet the bound (run U11).
     - ``test_interval_rule.py`` a midpoint within its bound speaks for its interval until a quarter point misses, the smaller bound at either end gives the same verdict mirrored; runs S36 to S43, U10 and U11
   * - J-2
     - One midpoint cannot show a kink or an S-shape. Worked by hand on the committed end values of D hold fall of sg13g2_dfrbpq_2 at typ, related 2.344 ns, constrained 0.65 to 0.825 ns (+23.0 and -10.7 ps), with shapes assumed between them: a kink with the midpoint 1.4 ps high gives 2.38 ps at the kink, and an S-shape no error at the midpoint and -2.17 ps at 0.687 ns. A model fitted to the midpoint passes both.
     - medium
     - Both ends of that interval lie at the 2 ps floor, so the rule searches its quarter points, and the quadratic on each half through them finds the kink. Three errors that no set within the simulation error of them fits with one sign of curvature gain the midpoint. At typ no interval bends (runs S37 to S39).
     - ``test_interval_rule.py`` a kink and an S-shape bend and a smooth interval does not, bending just inside and just past the simulation error
   * - J-3
     - A cell's centre is not a one-dimensional midpoint: its line runs between the edge midpoints, not between zeros. Worked by hand on an assumed curvature, with edge errors of +1.45 and +1.1 ps and +2.55 ps at the centre, a midpoint model expects 1.07 ps where the value falls to -40 ps, while the error there is 1.91 ps against 1.5 ps.
     - medium
     - A cell is judged by the biquadratic through its four edge midpoints and its centre, zero at its corners, and gains both midpoints where it misses and none of its edges gains a point.
     - ``test_interval_rule.py`` a cell whose centre passes as a midpoint fails with its edge errors, the cell model passes through every measured point
   * - J-4
     - Refinement had no stop: where the grid value and the study's value differ by a fixed offset, every new midpoint reads low by it and halving never ends, and eight halvings of one interval of a 17-row table take its file past 50 KB.
     - medium
     - A midpoint is never added within 1 ps of a grid point (0.1 fF on a load axis); an interval whose own halving did not shrink its largest error is not halved again, the stop is recorded in the grid file, ``lutra refine`` exits 1, and the table is left out and stands on the pending list. A low reading must exceed the simulation error as well as half its bound; the 50 KB limit of the writer stays. No stop occurred at typ.
     - ``test_interval_rule.py`` an interval whose error did not shrink stops from either end, no point is added within one ps of another, a low reading needs more than the simulation error too (``test_table_study.py``)
   * - J-5
     - The unseen-points gate held 14 points a corner, none where the bound is least against the error, so it passed the files of T12 that the rule fails.
     - medium
     - Each cell gains at typ a D setup and a D hold point a quarter of the way into the cell of largest spread against its bound, from its corner of smallest magnitude, placed by ``unseen.quarter_point`` on the committed tables. On the files of T12 both hold points miss (run U10); on the refined files all 18 points meet the bound (run U11). The slow corner's points follow with the rule at slow.
     - ``test_interval_rule.py`` each cell at typ has its setup and hold quarter points where the rule puts them; runs U10 and U11
   * - J-6
     - The search does not record which output, Q or Q_N, decides the pushout, so a change of the deciding output along an interval selects no quarter points.
     - low
     - None yet: ``plan:study:deciding-output`` in ``signoff/pending``. The criterion itself is that of the table's check, the same at every point.
     - method datasheet, section 11.9
   * - O-1
     - A study run searched with ``--grids``, ahead of the files, stored no quarter points, and judging it later read it back and judged every interval on its midpoint alone, without a word on the page.
     - high
     - Such a run records that it chose no quarter points, and judging it is refused with the advice to judge the files with a run that reuses it, which searches the quarter points. A run from before the rule is judged on its midpoints, and its page says so.
     - ``test_interval_rule.py`` a run ahead of the files is refused when judged
   * - O-2
     - A table whose refinement stopped was only printed by ``lutra refine``; the next characterisation wrote it as before.
     - high
     - ``lutra refine`` exits with 1 on a stop and records it in the table's entry of ``grids/CORNER.toml`` (``stopped``), and a test holds that a table with a recorded stop is absent from the committed file and named by an ``arc:left-out`` row in ``signoff/pending``.
     - ``test_interval_rule.py`` a stop is written to the grid file and reads back; no committed grid holds a stop for a table still written
   * - O-3
     - Seeded grids keep the source corner's errors, so the first own halving at slow next to a typ point, 16.0 ps against typ's 2.0 ps, stopped.
     - medium
     - Only the corner's own halvings stop an interval. A seeded point carries its corner's name in its run and is skipped.
     - ``test_interval_rule.py`` a halving seeded from another corner never stops the corner's own
   * - O-4
     - The stop compares the largest error over every line and cell that a point split with the largest error of its child intervals over every line, which can include a line added later, so a line that shrank can still stop.
     - low
     - None. Both figures are the largest over the same kind of set, and a false stop is never silent: ``lutra refine`` exits 1, the table is left out and stands on the pending list by name with its error, where it is looked at.
     - ``test_interval_rule.py`` an interval whose error did not shrink stops from either end
   * - O-5
     - The rule check missed a change of sign: a midpoint of +2.0 ps, an expected +1.5 ps and a measured -2.0 ps did not miss.
     - medium
     - A place misses where the measured error exceeds the expected one in size by more than the simulation error, or has the other sign beyond it.
     - ``test_interval_rule.py`` a quarter point just past the expected error misses the rule
   * - O-6
     - ``ctx.time_unit / 1e-12`` is 1000.0000000000001, so 40 ps in ns came out 40.00000000000001 ps and lost the 2 ps floor as a reason for quarter points.
     - medium
     - Grid values are taken in ps at 6 places before the bound is read.
     - ``test_interval_rule.py`` the floor holds at 40 ps through the unit conversion
   * - O-7
     - A cell gained both midpoints only where its single worst place lay inside it: with an edge midpoint at +3.0 ps and 68 inner places past the bound, it gained none.
     - medium
     - A cell outside its bound or reading low gains both midpoints unless one of its four edges gains a point, whose halving splits the cell, and the next study judges the halves.
     - ``test_interval_rule.py`` a cell whose edge gains a point leaves the split to the edge, a cell whose centre passes as a midpoint fails with its edge errors
   * - O-8
     - Errors of +0.3, -0.3 and +0.3 ps, each within a 0.5 ps simulation error, have second differences of both signs beyond it, so noise made an interval bend.
     - medium
     - An interval bends only where no set of errors, each within the simulation error of its measured one, has second differences of one sign, found by a linear program.
     - ``test_interval_rule.py`` errors within the simulation error of zero never bend, bending just inside and just past the simulation error
   * - O-9
     - A piece left unjudged by a failed search added nothing, and ``lutra refine`` still exited 0.
     - low
     - ``lutra refine`` lists each unjudged piece and exits 1.
     - ``test_interval_rule.py`` refine fails where a failed search leaves a piece unjudged
   * - O-10
     - The rule check sorted on the width in floating point, so 0.4 to 1.2 ns (0.7999999999999999) came after 1.2 to 2.0 ns, against the written tie-break by table key.
     - low
     - Widths are compared at the written resolution.
     - ``test_interval_rule.py`` the rule check ties on the width at the written resolution
   * - O-11
     - A quarter point taken a quarter of the way along the interval, 1.1884 ns in 1.0 to 1.7537 ns, lies 0.1 ps from 1.1885 ns, where a second halving puts a grid point.
     - low
     - The study's quarter points are the midpoints of the rounded halves, so a later halving reuses them as midpoints. The unseen points stay where they are, off the halving points, as the point list says.
     - ``test_interval_rule.py`` quarter points lie on the written resolution or are left out
