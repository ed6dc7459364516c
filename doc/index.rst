delaydroop reference manual
===========================

delaydroop measures the power supply induced jitter (PSIJ) of the sg13g2_io output and bidirectional pads at the typical corner of the IHP SG13G2 kit, and will publish an IBIS model of each pad with per-edge PSIJ figures beside it. It follows the study "Output Buffer PSIJ Analysis: Can we put a BIRD on it?" (IBIS ATM task group, 26 October 2021), whose loads, sweeps and measurement choices are repeated here on the kit's own netlists.

.. toctree::

   antenna
   design_review

Pads
----

A pad is a subcircuit of the kit's ``sg13g2_io.spi`` with the ports ``c2p`` and ``pad``. It is bidirectional (I/O) with ``p2c``, three-state with ``c2p_en`` and an output otherwise, and its rated drive is the number before ``mA`` in its name. The final driver is the set of thick-oxide transistors (``sg13_hv_nmos`` and ``sg13_hv_pmos``) with one terminal on ``pad`` and the other on ``iovss`` (pull-down) or ``iovdd`` (pull-up), found by flattening the hierarchy. Their gates are the pre-driver outputs ``ngate`` and ``pgate``.

======================  =======  =====  =====================  =========  =======
pad                     role     drive  pre-driver             pull-down  pull-up
======================  =======  =====  =====================  =========  =======
sg13g2_IOPadOut4mA      Output   4 mA   sg13g2_GateLevelUpInv  2          4
sg13g2_IOPadOut16mA     Output   16 mA  sg13g2_GateLevelUpInv  8          16
sg13g2_IOPadOut30mA     Output   30 mA  sg13g2_GateLevelUpInv  15         30
sg13g2_IOPadTriOut4mA   3-state  4 mA   sg13g2_GateDecode      2          4
sg13g2_IOPadTriOut16mA  3-state  16 mA  sg13g2_GateDecode      8          16
sg13g2_IOPadTriOut30mA  3-state  30 mA  sg13g2_GateDecode      15         30
sg13g2_IOPadInOut4mA    I/O      4 mA   sg13g2_GateDecode      2          4
sg13g2_IOPadInOut16mA   I/O      16 mA  sg13g2_GateDecode      8          16
sg13g2_IOPadInOut30mA   I/O      30 mA  sg13g2_GateDecode      15         30
======================  =======  =====  =====================  =========  =======

The table is the output of ``delaydroop pads`` on the kit installed here. ``build/netlists/<pad>.sp`` holds the pad's subcircuit and every subcircuit below it, copied from the kit text unchanged. Every bench and the sign-off configuration simulate that file.

Operating point
---------------

The nominal supplies are read from the ``voltage_map`` lines of the kit's typical Liberty (sg13g2_io typical, 1.2 V core, 3.3 V I/O, 25 °C): 1.2 V for ``vdd`` and 3.3 V for ``iovdd``. The corner is ``mos_tt`` for the low- and high-voltage devices, ``res_typ``, ``cap_typ``, ``hbt_typ`` and ``dio_tt`` at 25 °C. Outside signoff the tool writes the same header text that signoff writes for its ``tt`` corner, so both share the run cache.

VDDQ sweep
----------

One deck is written for each pad and load from ``decks/vddq_sweep.sp``, with one block of ``decks/vddq_point.sp`` for each point. The deck runs the points in ``.control`` with ``reset`` and ``alter``, nominal point first.

=========  ==============================================  =======================
load       connection                                      deck
=========  ==============================================  =======================
``vss``    50 Ω from pad to board ground                   ``decks/load_vss.sp``
``fixed``  50 Ω from pad to a source held at nominal VDDQ  ``decks/load_fixed.sp``
``var``    50 Ω from pad to the swept ``iovdd``            ``decks/load_var.sp``
=========  ==============================================  =======================

The 15 points are 2.55 V to 4.05 V in steps of 150 mV, plus 3.20 V, 3.25 V, 3.35 V and 3.40 V. Points above 3.6 V exceed the thick-oxide rating and are simulated as the study did. ``c2p`` rises at 1 ns and falls at 16 ns with 100 ps ramps, the run stops at 32 ns, and the maximum time step is 10 ps. For each point the deck measures the settled levels of ``pad`` at 1 ns, 16 ns and 32 ns, then the delays, and writes ``pad``, ``c2p``, ``ngate`` and ``pgate`` with ``wrdata``.

Measurements
------------

A delay runs from ``c2p`` crossing half the core supply (measured from ``vss``) to ``pad`` crossing the method (a) threshold, the mid-swing level of that pad, load and edge at the nominal point, held for the whole sweep. The threshold may be used only where it lies within 20 % to 80 % of the swing at that point. The deck issues a delay ``.measure`` only for such points and searches for the target only after the trigger, and it prints ``excluded a_<edge>_<point>`` for the others. The tool then measures every point again from the waveform with its own crossing code, which interpolates linearly between the two samples that bracket the threshold and takes the first crossing in the edge's direction after the trigger. The deck's choice of points and the tool's must agree, and the levels printed by ``.measure`` must equal the waveform's to the printed precision. A disagreement is a tool failure. The pad must also have settled to within 1 mV or 0.5 % of the swing, whichever is larger, over the last nanosecond before each level is taken, or the point gets no delay.

=================  ===============================================================================================================================================================
figure             definition
=================  ===============================================================================================================================================================
PSIJ               least-squares slope of delay against VDDQ, ps/V, over at least five usable points covering at least half of the span; otherwise not applicable, with the reason
band nonlinearity  largest residual of a line fitted to the points within nominal ±100 mV (five points) and ±300 mV (nine points); reported against the study's 2 ps and not gated
span curvature     largest residual of the full-span fit
=================  ===============================================================================================================================================================

Sign-off bench
--------------

``delaydroop bench --part vddq --pad P`` runs the three sweep decks of one pad and prints its figures as ``name = value`` lines. It uses ``$SIGNOFF_HEADER`` and the netlist that ``$SIGNOFF_NETLIST`` includes when signoff sets them, and exits non-zero only when ngspice or the tool fails.

==========================================  =============================================================================================================================================  =====
figure                                      definition                                                                                                                                     limit
==========================================  =============================================================================================================================================  =====
``slope_a_<edge>``                          \|PSIJ by ``.measure`` − PSIJ by own crossings\| over the larger of 5 % of the ``.measure`` slope and 2 ps/V, worst over the loads with a fit  1
``slope_a_<edge>_error``                    the raw difference of that load, ps/V                                                                                                          none
``psij_a_<edge>_<load>_measure``, ``_own``  the two slopes of each load, ps/V                                                                                                              none
``var_level_mv``                            worst \|settled high level into ``var`` − swept VDDQ\|, mV                                                                                     5
==========================================  =============================================================================================================================================  =====

The limits, the corner and the planted faults are the specification's and are locked. ``signoff/psij.limits.toml`` holds those of the two CI pads and ``signoff/psij_all.limits.toml`` the rows of the other seven. Both are equal copies of the locked files, which ``signoff run`` compares in its ``lock`` check. ``signoff/make_pad_rows.py`` writes the benches of each pad to ``signoff/pads/``, with a row only for a figure that the lock does not hold yet, and fails when a locked row names a figure that none of its benches prints.

The faults planted by signoff are patches in ``tests/faults/`` whose first lines say that they are deliberate test bugs.

===========================  ============================================  ===================================
fault                        planted by                                    must fail
===========================  ============================================  ===================================
variable_load_on_fixed_rail  ``decks/load_var.sp`` tied to the fixed rail  ``sg13g2_IOPadOut4mA.var_level_mv``
===========================  ============================================  ===================================

Runner
------

Each ngspice run has its own folder, with the deck, the header, the pad netlist and the antenna model file under fixed names and the kit's ``.spiceinit`` beside them. ngspice runs as ``ngspice -b`` with ``PDK=ihp-sg13g2``, ``OMP_NUM_THREADS=1`` and ``set num_threads=1``. A pool runs one process a core, or as many as ``-j`` gives. Results are cached in ``build/cache/<hash>/``, keyed by the SHA-256 (OpenSSL's EVP interface) of the deck, its input files, the files they name by absolute path, the kit's ``.spiceinit`` and the ngspice version line. A run whose log holds an ngspice error, a singular-matrix warning, a failed measure, a time step too small or an aborted analysis, or that lacks a waveform file, is failed, kept in ``build/failed/<job>/`` and never cached.

Pending list
------------

``signoff/pending`` holds one row a line, a key and its reason. Rows under ``delaydroop:unbuilt:`` name the parts, rows, tests and faults of the design that are not built yet, rows under ``delaydroop:listed_miss:`` name test cases that fail and stay in (reported by ctest as skipped with the reason), and rows under signoff's keys name built items that fail. ``delaydroop pending`` prints the list and fails when an accuracy row (``solver``, ``playback``, ``unseen``, ``slope``, ``kit_median``, ``ibis_pull``, ``k_end``) stands under a signoff key, directly, through a wildcard or through a whole check. With ``--release`` it fails on any row.

Report and plots
----------------

``delaydroop run`` writes ``build/report/psij.md`` and, for each pad and edge, a plot of the ``.measure`` delay against VDDQ with one curve a load and the span fit as a dotted line. The plot data and the report's per-point tables are written in rising VDDQ, although the decks run the nominal point first. The tool reads its plot data back before gnuplot draws it and fails on a block whose VDDQ does not rise, which gnuplot would draw as a false segment. Each plot's title names the run that made it. A run of all nine pads also writes ``reports/psij.md`` and copies its plots to ``reports/plots/``, replacing those of the previous full run, so the committed report links only files that the repository holds.
