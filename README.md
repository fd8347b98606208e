# LUTRA

LUTRA characterises the sequential cells of the IHP SG13G2 standard-cell library in ngspice and writes a Liberty subset (setup, hold, recovery and removal checks, minimum pulse widths, clock-to-output and clear arcs, input capacitance) for a registered I/O macro. Every table comes from the project's own transistor-level runs on the kit's SPICE netlists. The kit's Liberty files are read for their header and for comparison only.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository root with `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`:

```
make          # characterise the default cell at the default corner, merge, print where the files went
make test     # unit tests, CI sample, merge, accuracy gates, signoff run, reports, pending list
```

After set-up every verb runs as `bin/lutra VERB`, the form this page uses. The script runs the package of the clone that holds it from any folder, also through a link. The committed files that a verb writes (lib/, grids/, reports/) go into that clone. The build folder (`--build`), the inputs that `check` and `report` read by default, and every path given in an option are taken relative to the current folder, so the commands below are given from the repository root.

Two corners are built, typ_1p20V_25C and slow_1p08V_125C. `make CELLS="sg13g2_dfrbp_1 sg13g2_dfrbpq_2" CORNER=slow_1p08V_125C` characterises other cells or another corner and merges that corner. Per-cell Liberty files are written to `lib/CORNER/CELL.lib` and merged into `build/lib/CORNER/lutra_CORNER.lib`. `make lib` merges every built corner and refuses a file whose header differs from the kit's header of its corner, whose kit digest differs from the kit on the machine, or whose transient settings, named in the library `comment`, are not the corner's. `.ci/run` installs the Debian packages it needs and calls `make test`.

`make rewrite` (`bin/lutra rewrite --corner CORNER`) writes each per-cell file of every built corner again from its own values. The CI sample of each built corner in `lib/sample/CORNER/` is cut from the committed file of its cell by `bin/lutra extract-sample --corner CORNER`, and `bin/lutra sample --corner CORNER` characterises it again into `build/sample/`. Every gate, report and timed-path target of the Makefile runs at each built corner.

A new corner starts from the refined grids of another: `bin/lutra seed-grids --corner slow_1p08V_125C --from typ_1p20V_25C` writes `grids/slow_1p08V_125C.toml`, in which each point keeps the run that added it, named with that run's corner. The corner's own study and `bin/lutra refine` then add points to it.

On a terminal a characterisation shows one progress bar for its jobs. When its output goes to a log or a pipe, it prints one line for each table as its last job finishes, with the cell, the group, the table, and the jobs, simulations and CPU seconds it took. The grid study and the unseen-points gate print the same lines for their searches.

## Searches

Constraint values come from the interpolating search of the method datasheet, section 4 (Search). `--search bisection` on `bin/lutra characterise`, `bin/lutra sample` and `bin/lutra study` selects the earlier bisection instead, with the same criteria, widths, checks and limits. Two searches are compared on the same tables with an empty cache as below; a run of some pins (`--pins`) or of the constraints alone (`--constraints-only`) writes its result record and no Liberty file, and `bin/lutra side-by-side` writes the two searches' cost per point and per table and the largest difference between their entries.

```
bin/lutra characterise sg13g2_dfrbp_1 --pins D --constraints-only --search bisection \
    --build build/sbs-bisection
bin/lutra characterise sg13g2_dfrbp_1 --pins D --constraints-only --build build/sbs-interpolation
bin/lutra side-by-side build/sbs-bisection/results/typ_1p20V_25C/sg13g2_dfrbp_1.json \
    build/sbs-interpolation/results/typ_1p20V_25C/sg13g2_dfrbp_1.json --names B I
```

Minimum pulse widths (CLK high and low, RESET_B low) come from the same search on the width between the pin's threshold crossings (method datasheet, section 3.1). `bin/lutra characterise CELL... --pulses-only` runs them alone and writes each cell's committed file again with them, every other group read back from the file as it stands.

`bin/lutra startup` runs one constraint deck whole and cut to a 1 ps transient, and a batch of margins against as many lone runs, and prints ngspice's start-up share of a run.

Each built corner is characterised with the transient settings chosen for it in `lutra/characterise/settings.py` (method datasheet, section 4.1): a 20 ps largest step and `reltol` 1e-5 at both. `bin/lutra converge CELL... --corner CORNER --name CV1 --settings 20e-12/1e-4` searches every constraint and pulse width table at the fastest and slowest transition of each axis under each settings given and under the fine settings (2 ps, 1e-5), and writes `reports/CORNER/convergence_CV1.md`. With `--at TABLE@RELATED,CONSTRAINED` it searches the named points instead, such as the inner grid points that a change of settings moved most. The largest difference of the chosen settings from the fine settings or from the reference (1 ps, 1e-6), over both runs of the corner, is the corner's simulation error, which the study and the unseen-points gate take off every bound. `bin/lutra characterise CELL... --seed-committed` seeds each search from the committed file's value at its point, as the CI sample is seeded, and a point that a refined grid added from its neighbours.

## Accuracy gates and reports

Four gates judge the written library, and CI fails when one misses. None of them may stand on the pending list.

| Command | Gate |
|---|---|
| `signoff run signoff/lutra.toml` | kit median: the median constraint error against the kit's tables, at most 25 % per corner |
| `make unseen` (`bin/lutra check unseen`) | direct searches at the off-grid points of `signoff/unseen_points.toml`, constraint and pulse width tables, against the merged library as OpenSTA interpolates it, within 2 ps or 5 %, whichever is larger, less the corner's simulation error (0.50 ps at typ, 0.75 ps at slow) |
| `make classes` (`bin/lutra check classes`) | the median absolute error of each arc class against the kit, read from the last `signoff` run, within its bound in `signoff/class_bounds.toml` |
| `make paths` (`bin/lutra paths`) | timed paths through a mapped design: OpenSTA's arrivals, smallest clock period, hold slacks, and setup and hold times in place against ngspice's (section Timed paths) |

`make report` (`bin/lutra report`) writes `reports/CORNER/CELL.md`, the error histograms against the kit per arc class and the list of misses, from the last `signoff` run, and PNG histograms to `build/reports/`. `make test` fails when the committed pages differ from the ones it writes.

The interpolation study runs outside CI. `make study STUDY=S1 CORNER=typ_1p20V_25C` searches every midpoint of every constraint table of the committed files, and both quarter points of every interval that the interval rule selects, and writes `reports/CORNER/study_S1.md`. `make study STUDY=S4 GROUP=pulse` does the same for the `min_pulse_width` tables, and `GROUP=delay` simulates the points of the delay and slew tables. On `bin/lutra study`, `--only PATTERN` studies the tables whose key matches, for example `'sg13g2_dfrbp_1/D/hold_rising/*'`. The quarter points are chosen from the characterisation record of the files studied, which `bin/lutra characterise` leaves in `build/results/`. Each measured error is judged over the interval or cell that it stands for (method datasheet, section 11.9): the bound less the corner's simulation error must hold along the whole piece. `bin/lutra refine CELL... --run S1` adds to each table's own grid in `grids/CORNER.toml` the midpoint of every interval or cell that misses, reads low or bends, and stops, with exit 1, where a point would come within 1 ps of another or a halving did not shrink its interval's error. `bin/lutra rule-check CELL... --name S2 --reuse S1` searches the quarter points of the 20 widest intervals that the rule leaves out and compares each with the error that the rule expects there. `make characterise` then uses the grids. At typ every interval and cell of the committed files meets the rule, and none reads low or bends (runs S41 to S43, method datasheet, section 11.9). At slow every midpoint meets its bound and none reads low (runs S33 to S35, section 11.8), and the interval rule is not yet applied there (`plan:study:slow-interval-rule` in `signoff/pending`). `bin/lutra characterise CELL... --pulses-only` or `--delays-only` writes the pulse widths, or the delay and slew tables, again on their grids and keeps every other group of the file, and refuses a file made under other transient settings. Each study search stops at the pushout value, which the characterisation's whole search returns too; `--whole-search` runs the whole search, its pass-fail bracket and checks included.

## Liberty editor

`bin/lutra lib VERB` edits Liberty files with the same parser and writer that produce the library. Each verb prints to standard output unless `-o` names a file.

| Command | Action |
|---|---|
| `bin/lutra lib parse FILE... [--time]` | parse and check every table against its indices |
| `bin/lutra lib write FILE` | canonical text |
| `bin/lutra lib merge FILE...` | one library from per-cell files with identical headers |
| `bin/lutra lib merge --corner CORNER` | the checked merge of `make lib` |
| `bin/lutra lib subset FILE CELL...` | keep the named cells |
| `bin/lutra lib scale FILE --table KIND --factor K` | multiply a table kind by K, exactly |
| `bin/lutra lib convert FILE --time ps --capacitance ff` | rewrite the file in other units, exactly |
| `bin/lutra lib match FILE --corner CORNER` | compare the header with the kit's |

`make bench` prints the parse time of each of the kit's Liberty files and fails one that takes more than 10 s. Scaling and conversion never round. The method datasheet, section 10 (Liberty editor), gives the rule for the places they write.

## Timed paths

`make paths` checks the merged subset of every built corner on a small registered design, `synth/lutra_paths.v`. Its reset shift register and tail flop are inferred, and Yosys (`synth/lutra_paths.tcl`) maps them with `dfflibmap`, which picks sg13g2_dfrbpq_2, the reset flop with the fewest pins. Two sg13g2_dfrbp_1 are instantiated by name, one launching from Q_N, so that every cell of the subset starts and ends a register-to-register path. No combinational cell lies on a path, so every figure comes from the subset's own tables.

OpenSTA (`sta/lutra_paths.tcl`) reads the merged subset alone with `sta/lutra_paths.sdc` and reports the latest and earliest path to every endpoint for each edge. It fails unless every cell of the subset starts or ends a reported path, and `bin/lutra paths` fails on any warning or error from Yosys or OpenSTA, and unless every cell launches and captures a compared register path and has a hold figure. The same netlist then runs in ngspice with the kit's subcircuits, the corner's model section, the SDC's clock and input transitions and its port loads. Every register must capture by the method's own criteria: a changing output crosses its threshold within its clock-to-output at the SDC's period plus 10 % of its clock-to-output at 5 fF, and reads beyond half VDD at the next edge, and a held output stays within 10 % of VDD. The figures below are compared.

| Figure | OpenSTA | ngspice | Bound |
|---|---|---|---|
| arrival at each register-driven D pin, each edge | data arrival time | clock crossing to the pin's 50 % crossing, at the SDC's period | 10 % |
| smallest clock period | latest arrival plus setup time over the register paths | bisection on the period | 10 % |
| hold, at the endpoint of least hold slack of each capturing cell | hold slack | bisection on a delay of the capturing register's clock | 10 % |
| setup and hold times in place | library setup and hold times on those paths | period less arrival, arrival less skew | 10 % or 5 ps |

Each bisection starts from OpenSTA's figure plus and minus 25 %, simulates both ends, and halves the interval 6 times. A figure outside its bound fails the target. The short result goes to `build/paths/timed_paths.CORNER.txt`, and the target fails when it differs from the committed `reports/timed_paths.CORNER.txt`. `bin/lutra paths --corner CORNER --out reports` writes the committed one. The method datasheet, section 12 (Timed paths), gives the figures and why the times in place are needed.

`bin/lutra setup-split --corner CORNER` splits the setup time in place at bank0/D rise into a table part and a waveform part. It reads from OpenSTA the D and CLK transitions of that check, interpolates the setup table there as OpenSTA does, and searches the capturing flop alone on linear ramps of those transitions by the characterisation's method. The table part is the table less that direct value, and the waveform part is the direct value less ngspice's figure in place, which holds the real shape of D, the design's loads and capture judged at a period. It writes `reports/setup_split.CORNER.txt`; after the tables change, run `bin/lutra paths` first and pass its report with `--paths`.

## OpenSTA beside the kit's library

A design that uses the subset reads it into OpenSTA together with the kit's library of the same corner. OpenSTA 3.1.0 links each instance to the first library read that holds its cell, as the instance's `liberty_cell` property shows, but it times the cell with the delays and checks of the last library read that holds it. The merged subset must therefore be read after the kit's library.

When the second library is read, OpenSTA matches the ports and timing groups of the two cells of each name. The subset's cells declare pg_pin VDD and VSS and the kit's cells declare no pg_pin, which gives the warnings below with `tests/cases/opensta_pair.v` (one sg13g2_dfrbp_1 and one sg13g2_dfrbpq_2). The lines are the same in both orders and name the subset's cell first. Each line is printed twice, once for each of the min and max analysis points (with `read_liberty -max` each is printed once). No Warning 1111 (timing group not found) is printed in either order.

| Order of reading | Warning | Text, for each cell and for VDD and VSS | Cause |
|---|---|---|---|
| kit's library, then subset | 1110 | `cell lutra_typ_1p20V_25C/sg13g2_dfrbp_1 port VDD not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_dfrbp_1.` | pg_pin VDD and VSS of the subset's cell |
| subset, then kit's library | 1110 | the same lines as above | pg_pin VDD and VSS of the subset's cell |

The setup time at second/D shows which library times the cell. The clock transition is set to 0.3 ns (`set_clock_transition`), between grid points of both libraries' setup_rising tables, and report_checks prints a rising data edge at second/D, to which the rise_constraint table applies. The table below gives the library setup time that report_checks prints (4 digits) beside each library's table interpolated at the printed data transition.

| Order of reading | Data transition at second/D (ns) | Library setup time (ns) | Subset's table (ns) | Kit's table (ns) |
|---|---|---|---|---|
| kit's library, then subset | 0.0217 | 0.0661 | 0.06609 | 0.07255 |
| subset, then kit's library | 0.0223 | 0.0727 | 0.06631 | 0.07273 |

The data transition at second/D differs between the orders, and each table is interpolated at the transition printed in its own run. Note that the setup_rising tables of sg13g2_dfrbpq_2 pin D hold constrained_pin_transition in index_1 in the kit's library and related_pin_transition in the subset, so each table is read by the variables of its own template.

`tests/test_opensta.py` merges the committed files of typ_1p20V_25C, reads them with `tests/cases/opensta_pair.v` and fails when:

- a warning outside the table above is printed in either order (`test_only_supply_pin_warnings`, `test_each_order_prints_only_supply_pin_warnings`), or a line of the table is not printed exactly twice in the setup runs
- no pulse-width check is reported for CLK or RESET_B of either flop
- a required width differs from the subset's table at the ports' 18.6 ps transition, the tables' first index, or at 0.3 ns and 2.0 ns between its grid points (the kit's values differ at 18.6 ps, so the test tells which library gave the width)
- the setup time at second/D differs from the subset's table when the kit's library is read first (`test_kit_first_takes_the_subsets_setup_time`), or from the kit's table when the subset is read first (`test_subset_first_takes_the_kits_setup_time`), by more than half the last printed digit over the rounding of the printed data transition
- in either order the other library's table comes within 1 ps of the printed setup time, so that the value would not tell the libraries apart (`test_setup_times_tell_the_libraries_apart`)
- `sta` is missing, exits with an error or runs longer than 60 s

The setup check at a D pin driven by a slow, heavily loaded net reads optimistic in place. In the timed-path design bank0/D is driven by tap_reg/Q under 0.1 pF, at a transition of 0.215 ns (typ) and 0.332 ns (slow), and OpenSTA's setup time there is 13.0 ps and 27.1 ps, 6.2 % and 7.5 %, below ngspice's figure in place (runs TP8 and TP9). Less than 1 ps of that is the table: a direct search on linear ramps of the same transitions finds the table's value. The rest, 12.9 ps and 26.8 ps, less up to the period bisection interval of 3.9 ps and 6.3 ps, is the waveform: the real edge under load, the design's loads and capture at a period need more setup than the linear ramp of the library (method datasheet, section 12.1; runs SP3 and SP4). An integrator whose registers capture from such nets keeps a setup margin of that size.

## Tools

The tools below must be on the machine. The Python packages are pinned in `pyproject.toml` and installed into `.venv` by make.

| Tool | Use |
|---|---|
| ngspice (45, with OSDI) | every simulation |
| Python 3.11 | the `lutra` package |
| signoff | the project's sign-off (`signoff run signoff/lutra.toml`) |
| OpenSTA (`sta`, 3.1.0) | timed paths, and the subset read beside the kit's library (`tests/test_opensta.py`) |
| Yosys (0.69) | the timed-path design mapped to the subset |
| make, patch, taskset | jobs, planted faults, CI timing |

`signoff` is the project's sign-off. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints at the end.

## Layout

| Path | Holds |
|---|---|
| bin/ | the `lutra` command |
| lutra/ | the Python package |
| decks/ | SPICE deck templates |
| cells/ | cell descriptions |
| corners/ | corners.toml, generated by `bin/lutra corners` |
| lib/ | committed per-cell Liberty files and the CI sample |
| grids/ | each refined table's own grid per corner, generated by `bin/lutra seed-grids` and `bin/lutra refine` |
| reports/ | per-cell accuracy pages and study results, generated |
| signoff/ | sign-off configuration, locked limits, class bounds, the unseen points and the pending list |
| synth/ | the timed-path design and its Yosys script |
| sta/ | the OpenSTA script and SDC of the timed paths |
| tests/ | unit tests, cases, fixtures and planted faults |
| doc/ | method datasheet and design review |
