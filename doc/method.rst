===========================
LUTRA characterisation method
===========================

1 Design
========

Every table of the LUTRA library comes from ngspice runs on the kit's own standard-cell netlist with the corner's cornerMOSlv section. A constraint value is found by bisection on the skew between the constrained and the related edge, a delay by one simulation per table point, and a capacitance from the charge that a pin's source delivers over one transition. Thresholds, slew derate and units are read from the kit's Liberty header of the same corner, so the stimulus and the measurement use the figures that the library states.

The sign-off of the written library is ``signoff run signoff/lutra.toml``. Only a last line of SIGNOFF PASS is signed off.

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
     - ``method=gear reltol=1e-4``, 1 ps print step, 20 ps largest step, one thread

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

4 Search
========

The bracket starts at the prediction plus and minus 20 ps, or at plus and minus the reference margin where there is none. A prediction is the committed value (for the CI sample) or a linear extrapolation from the two nearest finished points of the same row, or of the first column. A side that does not bracket is widened by doubling. The limits are listed below.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - simulations per search
     - 40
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

The trend is confined to the region where the bisection decides. Further out, a slow data ramp that still moves during the clock edge shortens clock-to-output by a few ps (3.6 ps at 1295 ps margin with 2.5 ns transitions on both pins), which says nothing about the boundary. A result that misses any check, or a run that ends in an ngspice error, a convergence failure or a missing crossing where a pass is required, leaves the whole timing group out of the written file, and the group is reported by name.

The Liberty tables hold the pushout value. The pass-fail value is kept in the result records. Over the 240 searches of run T3 the pushout value lies a median of 21.1 ps (largest 195 ps) above the pass-fail value.

5 Delay, slew and capacitance
=============================

Each delay point is one simulation per loaded output, with the other output at 1 fF. The clock arc is measured on both output edges in the same run. The clear and preset arcs are measured at every level of CLK and D while RESET_B is asserted, and the slowest delay and the largest transition of the four are written. Output transitions are the 20 % to 80 % time divided by the derate.

Input capacitance is the charge drawn from the pin's source over a 100 ps transition and the following 1 ns, divided by VDD. It is measured at every level of the other inputs, with a stored 0 and a stored 1 captured before each measured edge, and the largest value is written for rise and for fall. The stored value matters for RESET_B, whose fall draws 4.69 fF when it clears a stored 1 and 4.32 fF when Q is already 0.

6 Grids and output
==================

Constraint tables use 5 related-pin transitions (0.0186, 0.1, 0.4, 1.2, 2.5074 ns) on ``index_1`` and 4 constrained-pin transitions (0.0186, 0.3, 1.0, 2.5074 ns) on ``index_2``. Delay and slew tables use 8 input transitions (0.0186 to 2.5074 ns) by 8 loads (0.001 to 0.3 pF). Every table carries its own indices. Values are written at 0.1 ps and 0.01 fF. The library ``comment`` holds the kit digest, a hash of the whole standard-cell netlist, the ``.spiceinit``, every model file that the section loads (its includes followed, so the parameter file sg13g2_moslv_parm.lib is covered), every OSDI binary and the ngspice version line. The cache key of a run hashes the deck, the subcircuit and the same kit files.

7 Measured figures
==================

The figures below come from the runs named in the table that follows them.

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

The runs are listed below.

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
     - 9 min 11 s wall, SIGNOFF OPEN with only pending rows open, see section 9
   * - SO
     - ``signoff run signoff/lutra.toml`` on the files of T3
     - SIGNOFF OPEN with only pending rows open, see section 8
   * - B1
     - ``taskset -c 0 make bench``, one core, the six kit Liberty files parsed and every table checked, limit 10 s
     - 1.11 s to 1.54 s a file, see section 10

8 Sign-off and second opinions
==============================

Run SO gives the results below for typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - kit median error of constraints
     - 6.53 % (goal at most 25 %)
   * - kit median error of delays and slews
     - 2.23 % over 1152 entries (bound 25 %)
   * - arcs
     - 54 of 54 items pass, every delay, slew, constraint and capacitance item of both cells
   * - liberty
     - OpenSTA reads the library with no complaint and Yosys reads it
   * - rebuilt
     - the CI sample rebuilt with 0 entries differing
   * - fault, setup against the falling clock
     - caught by rebuilt: setup rise_constraint at the first grid point moves from 0.1227 ns to -0.9188 ns, fall_constraint from 0.1201 ns to -0.9149 ns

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
   * - input capacitance of D and CLK
     - gate area at 15 fF/um2 plus 0.3 fF/um overlap per side
     - committed values 0.80 and 0.79 times the estimate (factor 1.6 allowed)

9 CI stage times
================

The stage times below were measured in run CI5.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
   * - set-up (virtual environment from the package index)
     - 29 s
   * - unit tests
     - 74 s (590 tests)
   * - CI sample
     - 259 s
   * - merge, with the header and digest checks
     - 2 s
   * - ``signoff run``, with the planted fault
     - 187 s, of which the fault's rebuild and check took 147 s
   * - whole ``.ci/run``
     - 9 min 11 s, SIGNOFF OPEN with only pending rows open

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
     - ``make lib``: the files of ``lib/CORNER``, each in canonical form, holding the one cell it is named after, and matched with the kit header and the kit digest, into ``build/lib/CORNER/lutra_CORNER.lib``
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
