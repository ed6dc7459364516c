Design review
=============

The first plan was worked through in three reviews, with small ngspice decks run on the kit where a number settled a question. A second review of the plan, made by reading alone, added three cases, and building the antenna model file added one more. Each row gives the failing case, the fix or the reason it stays open, and the test or run that covers it. A part that is not built yet stands in ``signoff/pending`` under ``delaydroop:unbuilt:``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 1
     - Out4mA into ``fixed`` swings 17 mV at 2.55 V, so the fixed threshold lies outside the swing, ``.measure`` fails and the whole sweep deck failed; where it ran, a search counted from t = 0 crossed on an overshoot and gave −14 ns.
     - high
     - Built. Settled levels are measured first, a delay ``.measure`` is issued only where the threshold lies within 20 % to 80 % of the swing, and every target search starts at the trigger. Excluded points are listed with their swing. A failed ``.measure`` on a usable point still fails the run.
     - ``Out4mASweep.FixedLoadExcludesTheLowSupplyPoints``, ``Crossing.SkipsOvershootBeforeTrigger``, ``Crossing.SkipsEarlierEdge``, ``Out4mASweep.DeckAndOwnChoiceOfPointsMustAgree``, ``LogProblems.FailedMeasure``
   * - 2
     - Kit reference on Out4mA at 7 pF and 10 pF: the pad had not settled when the next edge began, so 14 of 42 points failed and ``kit_median_*`` was never produced.
     - high
     - Built. Each kit-reference edge is its own transient from the DC operating point of the opposite state, with a stop time of 20 ns doubled at most four times. On Out4mA the rise edge at 10 pF needs one doubling at six of the seven input transitions, and every point settles by 40 ns. A point that never settles makes its edge's figure fail.
     - ``KitOut4mA.TenPicofaradsAtSlowestInputSettlesAfterDoubling``, ``KitFigure.UnsettledPointGivesInf``, ``KitSettle.HalfPercentOfALargeSwing``, ``KitSettle.OneMillivoltFloorOfASmallSwing``
   * - 3
     - The swapped [Pullup]/[Pulldown] fault cannot fail ``playback_*``, because coefficients solved from the fixtures reproduce the fixtures for any regular pair of tables.
     - high
     - Built. The ``ibis`` bench reads the written ``[Pulldown]`` and ``[Pullup]`` tables back from the file and judges them at 25 %, 50 % and 75 % of VDDQ against direct DC runs (``ibis_pulldown_pct``, ``ibis_pullup_pct``). The fault ``pullup_pulldown_swapped``, a patch to the extraction that swaps the two tables, is planted on sg13g2_IOPadOut4mA and must fail ``ibis_pulldown_pct``. The ``playback`` bench judges the settled coefficients against their end states (``k_end_<edge>``), and the accuracy of the playback rests on the unseen loads (``unseen_<edge>``).
     - fault entry ``pullup_pulldown_swapped`` in ``signoff/psij_faults.toml``, run by ``signoff run signoff/psij.toml --only faults``; rows ``k_end_rise``, ``k_end_fall``, ``unseen_rise`` and ``unseen_fall`` of the ``playback`` part
   * - 4
     - A fault that leaves no crossing in playback made the bench exit non-zero, which signoff counts as no catch.
     - high
     - Built. The bench is split into parts (``--part vddq``, ``vss``, ``drive``, ``kit``, ``ibis``, ``playback``), and it exits non-zero only when ngspice or the tool fails. A playback delay that does not come within the edge's 15 ns run is missing with its reason, and its row takes the run's end as a lower bound, so the time-axis fault fails ``playback_rise`` as a value.
     - ``Bench.PrintsEachFigureOnce``, ``Bench.PlaybackPrintsEachFigureOnce``, ``Bench.UnbuiltPartFails``, ``PlaybackDeckPastTableEnd.CrossingAfterTheRunIsALowerBound``, ``PlaybackDeckTimeAxis.ThousandfoldSlowTablesGiveALowerBound``; fault entry ``vt_time_axis_x1000`` in ``signoff/psij_faults.toml``
   * - 5
     - Nonlinearity taken as the full-span fit's residual inside ±100 mV gave 19 ps to 62 ps, where a line fitted to the band's own points leaves 0.2 ps to 2.2 ps.
     - medium
     - Built. Band nonlinearity is the worst residual of a line fitted to the band's own points (5 for ±100 mV, 9 for ±300 mV), and the full-span residual is reported apart as span curvature.
     - ``BandFit.NarrowBandOfQuadratic``, ``BandFit.WideBandOfQuadratic``, ``BandFit.FullSpanCurvature``
   * - 6
     - In the VSS sweep the ``c2p`` reference was fixed at 0.6 V while ``c2p`` moves with ``vss``, adding an 83 ps/V artefact to every VSS-sweep slope.
     - medium
     - Built. The input reference is ``vss + 0.5 (vdd − vss)`` at each point, in the deck and in the crossing code. A VSS sweep of an ideal delay element gives 0 ± 0.5 ps/V by methods (b) and (c) and the hand-computed slope of a fixed threshold by method (a).
     - ``IdealDelay.VssSweepGivesNoSlope``, ``VssPoints.TriggerFollowsTheMovedGround``, ``Methods.VssSlopesAgainstTwoPlainRuns``
   * - 7
     - InOut30mA into 5 pF: singular matrix at ``x1.xleveldown.xsecondprot.sub!``, because the receiver's ``rppd`` has a third terminal that the kit leaves open.
     - high
     - Built. Every deck declares ``.global sub!`` and ties it to ``iovss``. A log with a singular-matrix warning is a failed run. InOut30mA runs into the 5 pF ``cap`` load at nominal supply in the ``playback`` bench.
     - ``LogProblems.SingularMatrix``; the InOut30mA VDDQ sweeps and its ``cap`` run in ``signoff run signoff/psij.toml`` run with no warning
   * - 8
     - The budget assumed several threads a run; with one thread InOut30mA takes 4.4 s to 7 s a point, and header paths inside the deck would defeat the cache in every fault copy.
     - medium
     - Built. Decks name their header, netlist and model files by fixed names in the run folder, and the tool writes the same header text as signoff, so the cache serves both. One thread a run.
     - ``Runner.KitTransientUsesOneThread``, ``Header.SameTextAsSignoffWritesForTheTypicalCorner``, ``Runner.KeyFollowsEveryInput``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 9
     - Seven of the nine pads can be released with failed accuracy rows, because CI runs two pads, ``psij_all.toml`` gates nothing and the leave-out rule names only the IBIS rows.
     - high
     - Built. ``signoff/psij_all.toml`` holds the same rows for all nine pads, and ``make release-check`` requires an empty pending list and ``SIGNOFF PASS`` from ``signoff run signoff/psij_all.toml --release``. After ``make signoff-all``, ``signoff/release_rule.py`` leaves every pad with an accuracy row that did not pass out of ``build/models/`` and lists it in ``signoff/pending`` as ``delaydroop:left_out:<pad>``.
     - ``tests/signoff/release_rule_test.py`` (one failing pad, each limit just inside and just past, failing rows in both orders, missing, garbled and truncated reports); ``delaydroop:unbuilt:release.psij_all_pass``
   * - 10
     - One median over 42 delay and 42 transition errors lets a 30 % delay error pass beside 10 % transition errors.
     - medium
     - Built. Each edge takes a delay median and a transition median, and the larger is judged against 25 %.
     - ``KitFigure.LargerMedianInBothOrders``, ``KitFigure.DelayMedianDoesNotHideBehindTransition``
   * - 11
     - I/O models without Vinl and Vinh leave board tools on their 0.8 V and 2.0 V defaults, which no run produced.
     - medium
     - Built. Vinl and Vinh are the unity-gain points of a DC sweep of ``pad`` to ``p2c`` with the driver disabled (0 V to VDDQ in 10 mV steps), and the writer refuses an I/O model without them.
     - ``IbisReceiver.UnityGainOfTanh``, ``IbisWriter.IoModelWithoutVinlRefused``, ``IbisParser.IoModelWithoutVinlOrVinh``; the figures ``vinl`` and ``vinh`` of the ``ibis`` bench of sg13g2_IOPadInOut30mA

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 12
     - The antenna model file (``tt=0`` in ``darea`` and ``dperim``) was to leave the diode's capacitance unchanged within 0.1 % at reverse biases of 0.1 V to 6.6 V. The DC current is unchanged, but the capacitance is not: ngspice adds a diffusion capacitance of the transit time times the soft-breakdown conductance, which the file removes (about 3.5 fF a small diode at 6.6 V).
     - medium
     - Open. The two diode-level cases stay in as listed misses. The effect on the pads is measured and discussed in the antenna section.
     - ``AntennaEquivalence.PadGeometry``, ``AntennaEquivalence.SecondaryProtectionGeometry``; ``delaydroop:listed_miss:antenna_capacitance_*``
   * - 13
     - The 30 mA models fell about 100 ps early into 1 pF at every corner; no unseen load was that light.
     - high
     - Built. Unseen loads add 1 pF and 10 pF; second V-t fixture is 50 Ω to 0.7 of VDDQ.
     - ``UnseenCap1p.InOut30mAAgainstPlainDecks``
   * - 14
     - The documents called the models the pad's without saying that they describe the kit's schematic netlist and not the laid-out pad.
     - medium
     - Stated in the README and manual. No extracted pad was run.
     - none; documents only

Review of the corners plan
--------------------------

Two reviews of the plan for the slow and fast corners worked cases through the corners and the playback that they touch. Finding C1 holds at the typical corner and changed the playback design. The others belong to the corners, which are built, and C3 and C6 belong to the joined IBIS file, which is built too. The figures are those of run 20261220T190748Z of the nine pads at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - C1
     - Out4mA into the unseen 5 pF ``cap`` load crosses mid-swing about 3.1 ns after the edge at the typical corner, while its V-t tables end at 2.0 ns (rise) and 1.6 ns (fall) in run 20261219T225858Z. A playback window that ends with the table never sees the crossing, so ``unseen_*`` would fail whatever the model's accuracy.
     - high
     - Built. After a V-t table ends, Ku and Kd hold their last values, and every playback runs for the transistor bench's half period (15 ns). The table length stays 1.5 times the settle time.
     - ``unseen_rise`` and ``unseen_fall`` of sg13g2_IOPadOut4mA at tt, ss and ff, ``Out4mAPlayback.CapLoadCrossesPastTheTableEnd``, ``PlaybackDeckPastTableEnd.CrossingAfterTheTableEnds``
   * - C2
     - At ss the 4 mA pad into 5 pF is 23.5 mV short of the 3.0 V rail when the 16 ns falling edge starts, where 15 mV is allowed. The old settle test, the change over the last nanosecond, did not see it.
     - medium
     - Built. Every transient of the ``ibis`` and ``playback`` parts is timed by the kit reference's doubling rule against the DC level of the state its edge ends in, and an edge that never settles prints its row as ``inf``. At ss the three 4 mA pads into ``cap`` settle at a spacing of 30 ns (0.02 mV short). Into ``cap10p``, an unseen load added later, they settle at 30 ns at tt and ss (run 20261221T172141Z); every other edge settles at 15 ns.
     - ``RunDoubling.*``, ``RunSettle.*``, ``EdgeTiming.*``, ``Out4mADoubling.*``, ``UnsettledEdges.*``, ``SolverDoubledSpacing.CapLoadAtThirtyNanoseconds``; the ss ``ibis`` and ``playback`` benches of sg13g2_IOPadOut4mA (``settle_doublings_cap = 1``)
   * - C3
     - C_comp of Out4mA is larger at ss than at tt and smaller at ff (137 fF, 129 fF and 124 fF in the run), so a joined file with ss in ``min`` and ff in ``max`` would put min above typ above max.
     - medium
     - Built. Each corner's model holds its own C_comp in ``typ``, and its coefficients and playback use it. The joined file writes C_comp sorted over its columns, smallest in ``min``, and its notes give each corner's own value (Out4mA 137.5 fF at ss, 129.5 fF at tt and 123.6 fF at ff in run 20261221T072155Z).
     - the IBIS table of each corner section of the report; ``LinearJoin.CcompSortedSmallestInMin``, ``JoinLeftOut.CornerWithoutModelIsNaWithItsReason``, and the join check of every pad in the report
   * - C4
     - The budget tripled only the main sign-off run, where faults at three corners, their builds and ctest add up to 65 to 77 core minutes.
     - medium
     - Measured. The CI time on two cores is stated in the closing note of the corners issue.
     - CI on a clean clone with the three corners
   * - C5
     - A project file cannot narrow a locked row, and the drive rows held at every corner, where Out4mA sinks 2.37 mA at ss and 6.07 mA at ff against 3.6 mA to 4.4 mA.
     - high
     - Built in the lock: ``sink_ma`` and ``source_ma`` hold at tt alone, with the reason, and the other corners' currents are printed and reported.
     - ``report.json`` of ``signoff run signoff/psij.toml``; fault ``pulldown_length_doubled`` caught with three corners
   * - C6
     - The joined IBIS file would write one V_fixture, the typical one, for the fixture that follows VDDQ in every column, and its ``min`` and ``max`` columns would be published without being judged.
     - high
     - Built. The joined file writes V_fixture_min and V_fixture_max (2.1 V and 2.52 V for the ``upper`` fixture, 0.7 of VDDQ) wherever a corner's fixture voltage differs from the typical one, and the join check compares each column with its corner's file (0.2 % of the range) and solves Ku and Kd from each column with its own C_comp and fixtures (0.05). ``make test`` joins and checks the CI pads after the sign-off run, and ``delaydroop run`` every pad. Out4mA's ``upper`` fixture falling ends at 1.99 V in the ``min`` column.
     - ``LinearJoin.FixedFixtureAtTypicalVddqInEveryColumnFails``, ``LinearJoin.ColumnOfTheWrongCornerFails``, ``LinearJoin.TimeColumnEndingBeforeTheSlowestCornerFails``, ``CornerFiles.MissingOrGarbledFails``, ``JoinedCiPads.UpperFixtureFollowsVddq``, ``JoinedCiPads.PassTheJoinCheck``; the ``delaydroop join`` step of ``make test``
   * - C7
     - The antenna diode file removes more capacitance at 125 °C than at 25 °C, so listed misses taken at tt understate the slow corner's deviation threefold.
     - medium
     - Built. The antenna tests run at every corner's header and temperature, and each listed miss gives each corner's worst case (pad node of Out4mA driven low: 0.387 % at tt, 1.25 % at ss, 0.107 % at ff).
     - ``AntennaEquivalence.*/tt``, ``/ss``, ``/ff``, ``AntennaPad.PadNodeCapacitance/ss``, ``AntennaModelCorner.DiodeSectionKeepsTheKitModels``
   * - C8
     - signoff writes ``.param iovdd=3.0`` for ``params = {iovdd = 3.0}`` while the tool prints ``3``, so every ss deck would be simulated twice.
     - medium
     - Built. The locked ``signoff/psij.limits.toml`` writes each number as the tool prints it, and the tool's header is compared with the ``header.spice`` that signoff wrote at each corner.
     - ``Corners.HeaderIsTheTextSignoffWritesAtEveryCorner``, ``Corners.SlowHeaderWritesTheWholeVolt``, ``Corners.ConfigurationMatchesTheLibertyFiles``
   * - C9
     - The ff grid step is 163.6 mV, so nominal ±300 mV held seven points and the wider band was not applicable at ff.
     - medium
     - Built. The wider band is ±300 mV × VDDQ/3.3 V with 0.05 mV for the grid's rounding, nine points at every corner.
     - ``FitEdge.WiderBandScalesWithTheNominal``; the linearity section of the report at each corner

Review of the receiver, join and annotation plan
------------------------------------------------

One review of the plan for the receiver thresholds at each corner, the joined IBIS file and the PSIJ annotation worked cases through those parts and the CI budget, with small ngspice decks of InOut30mA with the driver disabled at tt, ss and ff. R1 to R3 belong to the receiver and are built, R4 belongs to the CI budget and is built, and R5 belongs to the PSIJ annotation and stays open with it. The receiver figures are those of run 20261221T072155Z.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - A receiver check that ramps the pad from 0 V to VDDQ in 1 µs and asks for the ``p2c`` crossing within 5 mV of the DC threshold fails on a correct model. The thick-oxide inverter is barely on near its threshold and lags about 12.6 ns, so the crossings lie 48.8 mV (tt), 58.4 mV (ss) and 23.5 mV (ff) from Vth.
     - high
     - Built. Vth is confirmed by DC operating points alone, bisected between the two fine-sweep points that bracket half of ``vdd`` to 0.01 mV, within 1 mV of the swept Vth (``receiver_vth_mv``). The three I/O pads give 0.0018 mV at tt, 0.0022 mV at ss and 0.0027 mV at ff, in six operating points each.
     - ``receiver_vth_mv`` of sg13g2_IOPadInOut30mA at tt, ss and ff in ``report.json``; ``ReceiverMiss.*`` (0.999, 1 and 1.001 mV), the bisection tests of ``tests/bench_test_receiver.cpp`` (bracket in both orders, a bracket that does not straddle half of ``vdd``, the step limit), ``Corners/ReceiverBisection.WithinOneMillivoltOfTheSweep``
   * - R2
     - The two unity-gain points lie 8 mV to 11 mV apart, less than the 10 mV step of the receiver sweep, so the committed Vinl and Vinh (0.575 V and 0.603 V at tt) are points of the grid. With 0.5 mV steps they are 0.585 V and 0.593 V.
     - medium
     - Built. A second sweep in 0.1 mV steps across the 10 mV step that brackets half of ``vdd`` and one coarse step on either side, because a unity-gain point can lie in the step beside it; a fine sweep whose gain is one or more at an end fails. At tt Vinl and Vinh are 0.58476 V and 0.59283 V at a peak gain of 1151.
     - ``Receiver30mA.HalvedFineStepMovesThresholdsLessThanHalfMillivolt`` (less than 3 µV), the fine-sweep tests of ``tests/bench_test_receiver.cpp``
   * - R3
     - Writing the ss and ff thresholds as Vth_min and Vth_max counts the supply twice, because Threshold_sensitivity carries it already (0.509 V where the transistor level gives 0.561 V at ss), and puts them in the wrong order.
     - medium
     - Built, with the specification's text unread. Vth_min and Vth_max are the spread of process at typical supply and temperature (0.57420 V with the ff models and 0.59961 V with the ss models), and the corner values of Vinl and Vinh go in [Model Spec], with the corner values of Vth in a comment row there, because no IBIS parser read lists Vth as a sub-parameter of [Model Spec]. The text of IBIS 5.1 on these keywords could not be read here, so the reading rests on BIRD 62.6 and stays on the pending list.
     - ``JoinedCiPads.SlowVthAgainstPlainDeck`` (0.5605553 V by a plain deck at ss against 0.560555 V in the min column), ``Receiver30mA.PlainDeckAtSlowCorner``, the receiver table of the report; ``delaydroop:unbuilt:ibis.receiver_keywords_specification_text``
   * - R4
     - CI took 39 to 49 minutes on two cores, and the ``half`` sweeps and the receiver ramps would have taken it past the 60-minute limit.
     - high
     - Built. CI is held to 45 minutes on two cores. The receiver ramp is gone (R1), and the annotated playback with its ``half`` sweeps stays out of the sign-off benches until it gates. Where the time went was measured stage by stage, and what was repeated was cut: test code is compiled unoptimised with shared precompiled headers, a planted fault's tool compiles only what its patch changed, and a run lock for each cache key lets the sweep tests run side by side without simulating a run twice.
     - the section "CI time" of the reference manual, with both stage tables
   * - R5
     - The annotation lines were to equal ``psij.csv``, which holds the full span's slope alone, no recovered share and no figure of ``d-b``. A band fit that needs five points covering half of the span is never applicable, because each band is narrower than half of its span.
     - medium
     - Open, for the issue of the PSIJ annotation. ``psij.csv`` gains the band's slope, intercept, largest residual and the recovered share, and a band fit needs five points covering half of its band.
     - the test that compares the annotation lines with ``psij.csv`` number by number, when built; ``delaydroop:unbuilt:ibis.predriver_psij_annotation``
