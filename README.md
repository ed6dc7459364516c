# delaydroop

delaydroop measures the power supply induced jitter (PSIJ) of the output and bidirectional pads of the IHP SG13G2 I/O library (sg13g2_io) and extracts an IBIS model for each pad. It reproduces the output buffer PSIJ study "Output Buffer PSIJ Analysis: Can we put a BIRD on it?" (IBIS ATM task group, 26 October 2021) on the kit's own netlists and device models. Every number comes from the project's ngspice runs.

The pads are found by reading the kit's `sg13g2_io.spi`. For each pad the tool writes a self-contained netlist. It is the kit's schematic netlist, without the wiring and junction capacitance of the layout, so the models and PSIJ figures describe that netlist and not the laid-out pad. Played back against a netlist extracted from the kit's layout, the models miss the playback limit. On that netlist the tool runs six parts at each of three corners, the operating points of the kit's three sg13g2_io Liberty files with the 1.2 V core:

| corner | Liberty file | models | temperature | vdd | iovdd |
|---|---|---|---|---|---|
| `tt` | sg13g2_io_typ_1p2V_3p3V_25C | mos_tt, res_typ, cap_typ, hbt_typ, dio_tt | 25 °C | 1.2 V | 3.3 V |
| `ss` | sg13g2_io_slow_1p08V_3p0V_125C | mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss | 125 °C | 1.08 V | 3.0 V |
| `ff` | sg13g2_io_fast_1p32V_3p6V_m40C | mos_ff, res_bcs, cap_bcs, hbt_bcs, dio_ff | −40 °C | 1.32 V | 3.6 V |

The supplies and temperature are read from each file's `voltage_map` lines and `nom_temperature`. The parts are:

| part | what it measures |
|---|---|
| `vddq` | a VDDQ sweep deck for each of three 50 Ω loads (`vss`, `fixed`, `var`), 0.85/1.1 to 1.35/1.1 of the corner's nominal (2.55 V to 4.05 V at tt) |
| `vss` | a VSS sweep deck for the `vss` and `fixed` loads, `vss` and `iovss` moved together from −0.25 V to +0.25 V |
| `drive` | the sink and source current at DC, against the rated drive at tt and reported at ss and ff |
| `kit` | the pad in the input-slew and load grid of the corner's Liberty file, against its delay and transition tables |
| `ibis` | the IBIS model: I-V tables on one voltage column shared by the corners, C_comp, V-t tables into 50 Ω to ground and 50 Ω to 0.7 of VDDQ, [Ramp] and, for the I/O pads, the receiver's thresholds from DC sweeps in 0.1 mV steps, written to `build/models/<corner>/`, read back, its [Pulldown] and [Pullup] tables against direct DC runs and its Vth against a bisection of DC operating points |
| `playback` | the written model played back in ngspice with Ku and Kd solved from its V-t tables, against the pad itself into the three sweep loads at nominal supply and into four loads no model was built from, 50 Ω to VDDQ/2 (`half`), 5 pF (`cap`), and 1 pF and 10 pF (`cap1p`, `cap10p`), the ends of the kit's Liberty load grid, and the same playback by the tool's own transient solver against ngspice |

In both sweeps each delay is measured by three threshold methods, (a) the nominal mid-swing level, (b) a fixed percentage of the I/O rails and (c) the pre-driver gates `ngate` and `pgate`, and twice, by ngspice `.measure` and by the tool's own crossing code on the `wrdata` waveforms. The PSIJ slope, band nonlinearity and span curvature are fitted from those delays. The pull-up edge (pad rising) is called `rise` and the pull-down edge (pad falling) `fall`.

## Set-up

The machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with `sg13g2_io`) and the sign-off command `signoff`. The rest comes from Debian's packages.

Main job, all nine pads, with the report and its plots in `build/report/`:

    apt-get install -y cmake g++ make ccache python3 python3-venv libssl-dev libeigen3-dev libcli11-dev libgtest-dev googletest gnuplot-nox && make run

Tests, as CI runs them:

    apt-get install -y cmake g++ make patch ccache python3 python3-venv libssl-dev libeigen3-dev libcli11-dev libgtest-dev googletest gnuplot-nox && make venv && make test

`make venv` installs the project's Python packages into `build/venv` from `requirements.txt`, where each is pinned to a version and its hashes: liberty-parser and its dependencies, which read the kit's Liberty for the kit reference, and eda-ibis-parser, the independent IBIS reader of the tests. `make run` does the same first.

`make test` installs nothing. It builds, runs ctest, checks that the generated sign-off rows are current, prints `signoff/pending` and fails when an accuracy row stands on it, runs `signoff run signoff/psij.toml`, and then joins the corner files that the sign-off wrote for the pads of `signoff/psij.toml` and fails when a joined file misses its check. `.ci/run` installs the packages itself, fails with a clear message when ngspice, signoff or the kit is missing, installs the venv while the tool compiles, calls `make test` with an empty home folder, and prints the seconds of each stage. The tool's objects are compiled through ccache into `build/ccache`, so that the build of a planted fault in signoff's copy of the tree compiles only the file that its patch changed (`make fault-tool`).

## Sign-off

The project needs the sign-off command `signoff` (version 1.6c was used), which judges the figures that the bench prints against the specification rows of `signoff/psij.toml` and plants the faults listed there. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| configuration | pads | where it runs |
|---|---|---|
| `signoff/psij.toml` | sg13g2_IOPadOut4mA, sg13g2_IOPadInOut30mA | CI (`make test`), at tt, ss and ff |
| `signoff/psij_all.toml` | all nine | `make signoff-all`, and before a release, at tt, ss and ff |

The specification's part is locked. `signoff/psij.limits.toml` (kind, kit, corner, planted faults and the rows of the two CI pads) and `signoff/psij_all.limits.toml` (the rows of the other seven pads) are equal copies of the locked files and are never edited here. When `signoff run` fails its `lock` check, the lock has moved and the copies are taken again. `signoff/psij.toml` includes `signoff/psij.limits.toml`, and `signoff/psij_all.toml` includes both. The benches of each pad, and its rows that the lock does not hold yet, are in `signoff/pads/`, written by `signoff/make_pad_rows.py`. The lock holds every row of the six parts built so far, the four (d) slope rows of the `playback` part included (62 rows of the CI pads and 217 of the other seven), so these files hold the benches alone; the rows of a part built later stay in them until the lock takes them. The lock also holds the three corners `tt`, `ss` and `ff` in `signoff/psij.limits.toml`, with their numbers written as the tool prints them, so that signoff's header equals the tool's and both share the run cache. The lock's drive rows hold at `tt` alone. `signoff/psij_common.toml` holds `[models] no_liberty`, and `signoff/psij_faults.toml` the planted faults whose rows are not locked yet (today `pulldown_length_doubled` on `sg13g2_IOPadOut4mA.sink_ma`, `pullup_pulldown_swapped` on `sg13g2_IOPadOut4mA.ibis_pulldown_pct` and `vt_time_axis_x1000` on `sg13g2_IOPadOut4mA.playback_rise`). `signoff/pending` holds the rows of the design that are not built yet under the key `delaydroop:unbuilt:…`, cases that fail and stay in the tests under `delaydroop:listed_miss:…`, pads left out of the models at a corner under `delaydroop:left_out:<pad>:<corner>`, and failing built items under signoff's own keys. An accuracy row (`solver`, `playback`, `unseen`, `slope`, `kit_median`, `ibis_pull*`, `k_end`) never stands there, and `delaydroop pending` fails CI when one does.

`make signoff-all` runs `signoff/psij_all.toml` and then `signoff/release_rule.py`, which reads the sign-off's `report.json`, removes the model files of every pad with an accuracy row that did not pass, at the corner that the row's worst value names, and lists that pad in `signoff/pending` as `delaydroop:left_out:<pad>:<corner>` with the failing rows. signoff reports each row's worst corner alone, so a row that misses at two corners leaves the model out at the worse one only. That falls short of the design, which leaves a pad out at every corner where it misses, and stands in `signoff/pending` as `delaydroop:unbuilt:release.left_out_at_each_missed_corner` with a reason that begins `tool:`; `delaydroop run` leaves a pad out at every corner where its own playback, unseen, `k_end` or `ibis_pull` figures miss. A release needs an empty `signoff/pending` and `SIGNOFF PASS` from `signoff run signoff/psij_all.toml --release` on the release commit. `make release-check` runs both.

## Commands

| command | effect |
|---|---|
| `delaydroop pads` | lists the pads found in the kit with role, rated drive, gate nets, pre-driver and driver device counts |
| `delaydroop netlist [--pads …]` | writes `build/netlists/<pad>.sp` |
| `delaydroop run [--pads …] [--corners tt,ss,ff] [-j N]` | the main job at the chosen corners (all three by default): sweeps, drive, kit reference, IBIS models and their playback, PSIJ tables, report and plots |
| `delaydroop bench --part PART --pad P` | one part (`vddq`, `vss`, `drive`, `kit`, `ibis`, `playback`) of the sign-off bench of one pad at the corner that `SIGNOFF_CORNER` names (tt when unset), `name = value` figures on standard output; a `SIGNOFF_VDD`, `SIGNOFF_IOVDD` or `SIGNOFF_TEMP` that differs from the corner's Liberty file is an error |
| `delaydroop benchmark --pad P` | times ngspice (cache passed by) and the own solver on every playback point of one pad, on one thread each, and writes `reports/benchmark.md` |
| `delaydroop join [--pads …]` | writes `build/models/<pad>.ibs` from the pad's three files in `build/models/<corner>/` and checks it; fails on a missing or garbled corner file or a failed check |
| `delaydroop ibis check FILE` | reads an IBIS file, writes it again and reports the first error or difference |
| `delaydroop ibis tables FILE` | prints every value of an IBIS file's model, one a line |
| `delaydroop pending signoff/pending` | prints the pending list and fails when an accuracy row stands on it |

ngspice runs with one thread a run, in a folder of its own, with the kit's `.spiceinit` beside the deck. Results are cached under `build/cache/<hash>/`, keyed by OpenSSL's SHA-256 of the deck, every file it includes, the kit's `.spiceinit` and the ngspice version line. A run with an ngspice error, a singular-matrix warning, a failed `.measure` or a missing waveform file is failed, kept in `build/failed/` and never cached. The own solver's results are cached in `build/solver_cache/`, keyed by the deck's table numbers, the load, the point, the thresholds, the step and the SHA-256 of the `delaydroop` executable, so a rebuilt tool solves every point again. The Liberty reader's tables are kept in `build/kit/cache/`, keyed by the Liberty text, the reader and its pinned packages. `delaydroop run` ends with its wall and CPU time.

## Antenna diode model

The kit's `dantenna` diode (models `darea` and `dperim`) has a transit time of 700 ns and a soft breakdown. With these, ngspice 45 cuts the time step to about 1e-23 s when the diode's reverse bias falls toward zero, so no transient of the kit's pads finishes with the models as shipped. This is the kit issue "SG13G2_IOPad ngspice transient trouble with diode instance". Every transient deck therefore includes `models/dantenna_tt0.lib` ahead of the corner models. The file repeats the kit's two model lines with `tt=0` and nothing else changed, and ngspice keeps the first definition of a model.

The change leaves the DC current unchanged at every bias. It is not free in reverse bias: the soft-breakdown conductance times the transit time is a diffusion capacitance, which the change removes. The measured size and its effect at the pad are in `doc/antenna.rst`, and the failing diode-level equivalence cases stand in `signoff/pending` as listed misses.

Every deck also declares `.global sub!` and ties `sub!` to `iovss`, because the receiver's `rppd` resistor has a third terminal that the kit netlist leaves open.

## Outputs

| file | content |
|---|---|
| `build/netlists/<pad>.sp` | the pad's subcircuit and every subcircuit below it, as the kit wrote them |
| `build/models/<corner>/<pad>.ibs` | the IBIS 5.1 model of the pad at one corner, with the pad's name in lower case, its `typ` column filled and its own [Voltage Range] and [Temperature Range], written only when its playback, unseen, `k_end` and table figures meet their limits at that corner |
| `build/models/<pad>.ibs` | the joined model: tt in `typ`, ss in `min` and ff in `max` of every table and range, C_comp sorted, V_fixture_min and V_fixture_max of the fixture that follows VDDQ, and for the I/O pads the receiver's Vinl, Vinh and Vth of each corner in [Model Spec]; written by `delaydroop run` after its three corners and by `delaydroop join` when it passes its check |
| `build/models/<corner>/<pad>.psij.csv` | beside each written `.ibs`: PSIJ slope, intercept, worst residual of the span fit, band nonlinearity within ±100 mV and ±300 mV, points used and the run, for each sweep, edge, load and method (a), (b), (c), (d-a) and (d-b), by `.measure` |
| `build/report/<corner>_<pad>.residuals.csv` | each point's delay and its residual from the span fit, for the same sweeps, edges, loads and methods |
| `build/report/psij.md` | the full report: PSIJ per pad, edge and method across the corners, the tracking of (a), (b) and (d) against (c) with every figure and its histograms, the linearity counts against the study's 2 ps, the drive, kit reference, IBIS and playback figures per pad and corner, the models left out, then one section a corner with tables per pad and sweep with methods (a) to (d), the points without a delay and why, the plots, the drive currents, every kit reference grid point, the playback errors of every pad, edge and load and the own solver's worst error of every pad and edge, and the parts not built yet as `signoff/pending` lists them |
| `reports/benchmark.md` | the own solver's speed against ngspice on one pad, written by `delaydroop benchmark` |
| `build/report/*.png`, `*.svg` | named and titled with their corner: delay against the swept voltage per pad and sweep, both edges and methods (a), (b) and (c); per pad, sweep and edge, transistor-level against IBIS playback and their difference (d) beside the pre-driver delay (c); the tracking histograms, with the corners as bar series |
| `reports/psij.md`, `reports/plots/*.svg` | the summary of the last full run (all nine pads at tt, ss and ff), committed and naming the run that made it: PSIJ across the corners, tracking with its histograms, linearity, drive and kit reference, IBIS and playback figures per pad and corner, the models left out, the sweep plots of the two CI pads, the receiver thresholds of each I/O pad and corner, and the join check of each pad. The full report stays in `build/report/psij.md` |

Waveforms and run folders stay in `build/` and are never committed. The design is described in `doc/`.
