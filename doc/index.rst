delaydroop reference manual
===========================

delaydroop measures the power supply induced jitter (PSIJ) of the sg13g2_io output and bidirectional pads at the slow, typical and fast corners of the IHP SG13G2 kit and writes an IBIS model of each pad at each corner, which it plays back in ngspice against the transistor-level pad on the study's loads and on two loads that no model was built from. It follows the study "Output Buffer PSIJ Analysis: Can we put a BIRD on it?" (IBIS ATM task group, 26 October 2021), whose loads, sweeps and measurement choices are repeated here on the kit's own netlists.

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

Corners
-------

Every part runs at three corners, the operating points for which the kit ships an sg13g2_io Liberty file with the 1.2 V core. The supplies and the temperature of a corner are read from its file's ``voltage_map (iovdd, …)``, ``voltage_map (vdd, …)`` and ``nom_temperature`` lines, and a file that lacks one or holds a garbled number is an error naming the file.

======  ==============================  ==========================================  ======  ======  =====
corner  Liberty file                    models (MOS lv and hv, RES, CAP, HBT, DIO)  temp    vdd     iovdd
======  ==============================  ==========================================  ======  ======  =====
tt      sg13g2_io_typ_1p2V_3p3V_25C     mos_tt, res_typ, cap_typ, hbt_typ, dio_tt   25 °C   1.2 V   3.3 V
ss      sg13g2_io_slow_1p08V_3p0V_125C  mos_ss, res_wcs, cap_wcs, hbt_wcs, dio_ss   125 °C  1.08 V  3.0 V
ff      sg13g2_io_fast_1p32V_3p6V_m40C  mos_ff, res_bcs, cap_bcs, hbt_bcs, dio_ff   −40 °C  1.32 V  3.6 V
======  ==============================  ==========================================  ======  ======  =====

The header of a corner holds the six ``.lib`` lines, the bondpad include, ``.option seed=1``, ``.temp`` and the ``vdd`` and ``iovdd`` parameters. Outside signoff the tool writes exactly the text that signoff writes into ``$SIGNOFF_HEADER`` for that corner, so both share the run cache. This holds only while the configuration writes each number as the tool prints it: ``params = {iovdd = 3.0}`` makes signoff write ``.param iovdd=3.0`` where the tool writes ``3``, and every slow deck would be simulated twice. The locked ``signoff/psij.limits.toml``, which holds the three corners, therefore writes ``iovdd = 3``, and a test compares the tool's header of each corner with a ``header.spice`` that signoff wrote, byte for byte. Under signoff the corner is the one ``SIGNOFF_CORNER`` names, and a ``SIGNOFF_VDD``, ``SIGNOFF_IOVDD`` or ``SIGNOFF_TEMP`` more than 1e-6 from the corner's Liberty file is an error that names both values.

``delaydroop run --corners tt,ss,ff`` runs the chosen corners at once on one queue, and each job's name begins with its corner (``ss:sg13g2_IOPadOut4mA.vddq.vss``), so the progress lines, cost records and failed runs name it. The VDDQ sweep spans the study's relative span of each corner's nominal, so the slow sweep runs from 2.318 V to 3.682 V and the fast one from 2.782 V to 4.418 V. The drive rows hold at tt alone, because the kit rates the drive at its typical corner. The other corners' currents are printed and reported. Out4mA sinks 2.366 mA at ss and 6.066 mA at ff against its rated 4 mA in run 20261220T190748Z.

Sweeps
------

One deck is written for each pad, sweep and load from ``decks/sweep.sp``, with one block of ``decks/sweep_point.sp`` for each point and, inside it, one block of ``decks/sweep_delay.sp`` for each pad threshold and of ``decks/sweep_gate.sp`` for each gate. The deck runs the points in ``.control`` with ``reset`` and ``alter``, nominal point first.

=========  ==============================================  =======================  ==========
load       connection                                      deck                     sweeps
=========  ==============================================  =======================  ==========
``vss``    50 Ω from pad to board ground                   ``decks/load_vss.sp``    VDDQ, VSS
``fixed``  50 Ω from pad to a source held at nominal VDDQ  ``decks/load_fixed.sp``  VDDQ, VSS
``var``    50 Ω from pad to the swept ``iovdd``            ``decks/load_var.sp``    VDDQ
=========  ==============================================  =======================  ==========

=====  ==============================  ===========================================================================  ======
sweep  what moves                      points                                                                       count
=====  ==============================  ===========================================================================  ======
VDDQ   ``iovdd``                       2.55 V to 4.05 V in steps of 150 mV, plus 3.20 V, 3.25 V, 3.35 V and 3.40 V  15
VSS    ``vss`` and ``iovss`` together  −0.25 V to +0.25 V in steps of 50 mV                                         11
=====  ==============================  ===========================================================================  ======

In the VSS sweep ``vdd`` stays 1.2 V above the moved ``vss``, ``c2p`` and ``c2p_en`` are driven from ``vss``, and ``iovdd``, the fixed rail and the loads stay on board ground, so ``var`` would equal ``fixed`` and is not run. Points above 3.6 V exceed the thick-oxide rating and are simulated as the study did. ``c2p`` rises at 1 ns and falls at 16 ns with 100 ps ramps, the run stops at 32 ns, and the maximum time step is 10 ps. For each point the deck measures the settled levels of ``pad``, ``ngate`` and ``pgate`` at 1 ns, 16 ns and 32 ns, then the delays, and writes the four nodes with ``wrdata``.

Measurements
------------

A delay runs from ``c2p`` crossing ``vss + 0.5 (vdd − vss)`` at that point to the measured node crossing the threshold of its method. The trigger follows ``vss`` because ``c2p`` does in the VSS sweep.

======  ====================  =======================================================================================================================================
method  node                  threshold
======  ====================  =======================================================================================================================================
(a)     ``pad``               the mid-swing level of that pad, load and edge at the nominal point, held for the whole sweep
(b)     ``pad``               ``iovss + p (iovdd − iovss)`` at each point, with ``p`` the fraction that puts the threshold at mid-swing at the nominal point
(c)     ``ngate``, ``pgate``  50 % of each gate's own swing at that point, in the direction the gate moves; the edge's delay is the mean of the two gate delays
======  ====================  =======================================================================================================================================

A pad threshold may be used only where it lies within 20 % to 80 % of the swing at that point. The deck issues a delay ``.measure`` only for such points and searches for the target only after the trigger, and it prints ``excluded <method>_<edge>_<point>`` for the others (``ng`` and ``pg`` for a gate that does not move). The tool then measures every point again from the waveform with its own crossing code, which interpolates linearly between the two samples that bracket the threshold and takes the first crossing in the edge's direction after the trigger. The deck's choice of points and the tool's must agree, and the levels printed by ``.measure`` must equal the waveform's to the printed precision. A disagreement is a tool failure. The pad, and for method (c) each gate, must also have settled to within 1 mV or 0.5 % of the swing, whichever is larger, over the last nanosecond before each level is taken, or the point gets no delay.

=================  ===================================================================================================================================================================================
figure             definition
=================  ===================================================================================================================================================================================
PSIJ               least-squares slope of delay against the swept voltage, ps/V, over at least five usable points covering at least half of the span; otherwise not applicable, with the reason
band nonlinearity  largest residual of a line fitted to the points within nominal ±100 mV (five points) and, in the VDDQ sweep, ±300 mV × VDDQ/3.3 V (nine points, two grid steps on each side, with 0.05 mV more for the grid's 0.1 mV rounding); reported against the study's 2 ps and not gated
span curvature     largest residual of the full-span fit
=================  ===================================================================================================================================================================================

Method (b) often has no fit where the swing is small. The 4 mA pad into ``fixed`` swings 17 mV at 2.55 V. Into ``vss`` in the VSS sweep it swings about 0.2 V near board ground, while the threshold of method (b) moves with ``iovss`` by almost the whole step (``1 − p`` of it), so it leaves the swing within a few steps. Such a load is reported as not applicable with its reason, and the slope figure takes the worst of the loads that have a fit.

An ideal delay element (a transmission line of 500 ps into a source that follows it between the pad's rails, ``tests/cases/study/ideal_delay.sp``) gives a VSS-sweep slope of 0 by methods (b) and (c), and by method (a) the slope of a fixed threshold on a 100 ps ramp between the moved ``iovss`` and ``iovdd``, −15.21 ps/V on the rise and +15.21 ps/V on the fall, which the test computes by hand.

Drive
-----

``decks/drive.sp`` holds the pad's ``pad`` node with a voltage source and takes two DC operating points: the driver low with the pad at VDDQ (sink current, into the pad) and the driver high with the pad at 0 V (source current, out of the pad). This is the bias of the kit's drive strength notebook, whose nominal column gives the rated current of each pad. The deck is DC only, so it uses the kit's antenna diode model as shipped. One value is compared with the settled current of a transient at the same bias (``tests/cases/crosscheck/drive_tran.sp``).

Kit reference
-------------

The kit reference runs the pad into the input-slew and load grid of the ``c2p`` to ``pad`` combinational arc of the corner's Liberty file, 7 input transitions (0.02 ns to 2.5 ns) by 6 loads (1 pF to 10 pF), and compares its delay and transition with the Liberty's ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``. The Liberty is read by ``src/bench/liberty_tables.py`` with the PyPI package liberty-parser, pinned in ``requirements.txt`` and installed by ``make venv``. Its output for each cell is kept in ``build/kit/cache/`` under the SHA-256 of the Liberty text, the reader, the pinned packages and the cell, because parsing the file takes the reader about a second a cell; a kept file that does not read back is read again. The library's own thresholds are used: delays from 50 % of ``c2p`` to 50 % of ``pad``, transitions between 10 % and 90 %, each against the rails of its pin (``vss`` to ``vdd`` at ``c2p``, ``iovss`` to ``iovdd`` at ``pad``). The input is a straight ramp whose time between the slew thresholds equals the grid's input transition times ``slew_derate_from_library``.

Each edge of each grid point is its own transient into a capacitor from ``pad`` to ground (``decks/kit_edge.sp`` with a block of ``decks/kit_point.sp`` for each point), started from the DC operating point of the opposite state. The pad has settled when it lies within 1 mV or 0.5 % of the swing, whichever is larger, of the DC level that the opposite edge's run starts from. The first stop time is 20 ns with a maximum step of the stop time over 2000. A point that has not settled goes into a second deck with the stop time doubled, at most four times (up to 320 ns). A point that never settles leaves its edge's figure at ``inf``, which fails the row. The delay and transition are measured by ``.measure`` and by the own crossing code, which must agree to 1e-6 of the value.

For each edge the median of the absolute percentage errors is taken over the 42 points separately for the delay table and the transition table, and the edge's figure is the larger of the two, so that a failed delay median cannot hide behind small transition errors. The 25 % limit allows for netlists that are not extracted.

IBIS models
-----------

One IBIS model is extracted for each pad at each corner and written to ``build/models/<corner>/<pad>.ibs`` with the pad's name in lower case, which is also its ``[File Name]``. It is extracted from the pad's netlist of section "Pads", which is the kit's schematic netlist. That netlist has none of the layout's wiring, and its transistors give no source and drain areas, which the device models then estimate from each width and gate count; so the models, like the PSIJ figures, describe the schematic netlist and not the laid-out pad. Played back against a netlist extracted from the kit's layout, the models miss the playback limit. The project has run no such playback, so this manual gives no figure of it. The file is IBIS version 5.1 with one ``[Component]`` (the ``pad`` pin and one POWER and one GND pin) and one ``[Model]`` whose ``typ`` columns are filled and whose ``min`` and ``max`` columns are ``NA``. The three corner files of a pad are then joined in one file (see "Joined models" below). ``Model_type`` is Output, 3-state or I/O from the pad's role, ``[Voltage Range]`` is the corner's nominal VDDQ, ``[Temperature Range]`` its temperature, and ``[Package]`` is zero because the benches have no package. The format code (model, number syntax, writer and parser) is in ``src/ibis/``. The extraction is in ``src/bench/ibis_extraction.cpp`` beside the other benches, whose corner and deck files it shares.

=============================================  ================================================================================================================================================
keyword                                        how it is obtained
=============================================  ================================================================================================================================================
``[Pulldown]``                                 pad current with the driver low less the current with the driver off, at the pad voltage
``[Pullup]``                                   pad current with the driver high less the current with the driver off, at VDDQ minus the pad voltage
``[GND Clamp]``                                the part of the driver-off current that leaves by ``iovss``, at the pad voltage
``[POWER Clamp]``                              the rest of the driver-off current, at VDDQ minus the pad voltage
``C_comp``                                     mean of the pad's capacitance with the driver low (pad at 0 V), high (pad at VDDQ) and off (pad at VDDQ/2)
``Vinl``, ``Vinh`` (I/O only)                  the two unity-gain points of ``p2c`` against the pad voltage, driver off, from the receiver's fine sweep
``[Receiver Thresholds]`` (I/O only)           Vth, Vth_min, Vth_max, Vinh_dc, Vinl_dc, Threshold_sensitivity and ``Reference_supply Ext_ref``
``[External Reference]`` (I/O only)            the core supply ``vdd`` of the corner, the reference of Threshold_sensitivity
``[Ramp]``                                     20 % to 80 % of the swing of the ``vss`` waveform tables, ``R_load`` 50 Ω
``[Rising Waveform]``, ``[Falling Waveform]``  the pad into the ``vss`` and ``upper`` loads at nominal supply, from the stimulus edge
=============================================  ================================================================================================================================================

Every I-V table of every corner has the same voltage column, −3.6 V to 7.2 V in 99 equal steps (100 rows of 109.1 mV), which is −VDDQ to 2·VDDQ of the highest corner supply. That supply is read from the three Liberty files (the fast one's 3.6 V), never typed in. ``[Pullup]`` and ``[POWER Clamp]`` are tabulated against VDDQ minus the pad voltage, so a corner whose VDDQ is below 3.6 V takes their rows at other pad voltages than those of ``[Pulldown]`` and ``[GND Clamp]`` (6.9 V down to −3.9 V at tt, 6.6 V down to −4.2 V at ss). ``decks/ibis_dc.sp`` runs once for each driver state and sweeps the pad over the rows that state gives: the driver low over the ground-referenced rows, the driver high over the POWER-referenced ones, and the driver off over both. It writes the currents of the pad's source and of the ``iovss`` source and takes the pad's admittance at 1 MHz at the bias of that state. Currents are positive into the pad, as the IBIS specification defines them (IBIS Version 5.1, section 6, the ``[Pulldown]``, ``[Pullup]``, ``[GND Clamp]`` and ``[POWER Clamp]`` keywords). A three-state or I/O pad is turned off with ``c2p_en`` at ``vss``. An output pad is turned off by voltage sources that hold ``ngate`` at 0 V and ``pgate`` at VDDQ, reached by their flattened names (``x1.ngate``), so the kit text stays as it is. Splitting the driver-off current by the ``iovss`` source makes the two clamp tables add up to it at every voltage, and the pre-driver's own supply current does not flow through ``iovss``. The DC and AC runs use the kit's antenna diode model as shipped. The capacitance of a state is the imaginary part of the admittance over 2πf, and a 1 pF capacitor in place of the pad gives 1 pF through the same deck and code.

Receiver thresholds
~~~~~~~~~~~~~~~~~~~

The receiver of the bidirectional pads (LevelDown) is a thick-oxide inverter on the core supply ``vdd`` behind the secondary protection, so its thresholds follow ``vdd`` and not VDDQ. Its thresholds are measured with the driver disabled (``c2p_en`` at ``vss``) by DC runs alone (``src/bench/receiver.*``, ``decks/receiver_sweep.sp`` and ``decks/receiver_op.sp``). A coarse sweep takes the pad from 0 V to VDDQ in 10 mV steps. A fine sweep in 0.1 mV steps then spans the coarse step over which ``p2c`` crosses half of ``vdd`` and one coarse step on either side (301 points). Vinl and Vinh are the two points at which the gain of ``p2c`` against the pad voltage is one, with the gain of each interval placed at its midpoint and the crossing of one interpolated linearly. They are the usual definition of an input's low and high levels, typical values without margin. Vth is the pad voltage at which ``p2c`` crosses half of ``vdd`` in the fine sweep. The two unity-gain points lie 8 mV to 11 mV apart at a peak gain of about 1100, so the coarse sweep alone gives points of its grid (0.575 V and 0.603 V at tt) and not the receiver's (0.585 V and 0.593 V). The fine sweep covers three coarse steps, because a unity-gain point can lie in the coarse step beside the one that holds Vth, and a fine sweep whose gain is still one or more at either end fails. Halving the fine step moves Vinl, Vinh and Vth of InOut30mA at tt by less than 3 µV.

Threshold_sensitivity is the change of Vth per volt of ``vdd``, from two more coarse and fine sweeps at ``vdd`` − 50 mV and ``vdd`` + 50 mV. Vth is confirmed by DC operating points alone. The pad voltage is bisected between the two fine-sweep points that bracket half of ``vdd`` until the bracket is 0.01 mV wide, one ``op`` run a step, and ``receiver_vth_mv`` is the distance of the bracket's middle from the swept Vth, limit 1 mV. A transient ramp cannot confirm it, because the inverter is barely on near its threshold and lags about 12.6 ns, so a 1 µs ramp crosses 40 mV to 50 mV away from the DC threshold on a correct model. A model whose ``receiver_vth_mv`` misses its limit at a corner is left out at that corner, as for the other figures of the IBIS part.

At tt two more fine sweeps take Vth with the ss and with the ff models at the typical supplies and temperature, and the smaller and larger of the two are Vth_min and Vth_max. The headers of these runs are written by the tool, under signoff too, because signoff's header holds the tt models. The corner files hold the corner's Vinl and Vinh in ``[Model]``, and ``[Receiver Thresholds]`` with the corner's Vth, Vinh_dc and Vinl_dc (Vinh and Vinl less Vth), Threshold_sensitivity and ``Reference_supply Ext_ref``, and at tt Vth_min and Vth_max. ``[External Reference]`` gives the corner's ``vdd``. The writer refuses an I/O model without Vinl and Vinh, because board tools would otherwise fall back on 0.8 V and 2.0 V, which no run produced.

The text of IBIS Version 5.1, section 6, on ``[Receiver Thresholds]``, ``[External Reference]`` and ``[Model Spec]`` could not be read here. The keywords rest on BIRD 62.6 ("Enhanced Specification of Receiver Thresholds"), which introduced ``[Receiver Thresholds]`` with its sub-parameters, defines the ac and dc thresholds as referenced to Vth and names the supply that Vth follows with Reference_supply, and on the sub-parameter lists of public IBIS parsers. Vth_min and Vth_max are written as the spread of process at typical supply and temperature, because Threshold_sensitivity carries the supply's part: written as the ss and ff thresholds, a simulator at the ss supply would subtract 0.427 V/V × 0.12 V a second time and get 0.509 V where the pad gives 0.561 V. The core supply is none of the model's own rails, so it is given as the external reference (``Ext_ref``). BIRD 96 ("[Model Spec] and [Receiver Thresholds] Ordering") lists Vinh_ac, Vinl_ac and Tslew_ac among the sub-parameters of a single-ended receiver, which no run here measures, so they are not written. This stands in ``signoff/pending`` as ``delaydroop:unbuilt:ibis.receiver_keywords_specification_text`` until the section is read.

``decks/ibis_vt.sp`` runs the pad into its two V-t fixtures, ``vss`` (50 Ω to ground) and ``upper`` (50 Ω to 0.7 of VDDQ, ``decks/load_upper.sp``), with the stimulus of the sweeps and the antenna diode file, as every transient does. Each waveform table starts at the start of the ``c2p`` ramp (1 ns for the rise and, at the first spacing, 16 ns for the fall), so it holds the pad's delay. Its window is 1.5 times the later of the two loads' settle times, rounded up to 0.1 ns, where the pad has settled once it stays within 1 mV or 0.5 % of the swing of its final level. The window holds 1000 equally spaced rows, interpolated linearly between the simulator's samples, the most that the IBIS specification allows.

The second fixture is not the usual 50 Ω to VDDQ. Ku and Kd carry the gate timing of their fixtures, and they are fitted over the pad voltages that the fixtures pass through. On the falling edge the pull-down's gate rises more slowly into a light load, because the pad falls faster and pulls the gate back through the driver's gate-drain capacitance. Into a fixture at VDDQ the falling pad passes through the upper part of the range alone, and the 30 mA models then fell early into 1 pF by more than the limit at every corner. Into 0.7 of VDDQ it passes through the middle of the range, where the loads' thresholds lie. The voltage was chosen by playing back candidate fixtures against the transistor runs into the sweep loads, ``half`` and 1 pF to 10 pF, so these loads are unseen by the tables and the coefficients but not by that choice. The fixture follows VDDQ (2.31 V at tt, 2.1 V at ss and 2.52 V at ff).

Numbers are written with six significant digits and an IBIS scaling factor (``12.3456m``). The parser reads the IBIS number syntax and turns each number into one decimal before converting it, so each parsed value equals the written decimal, and writing a parsed file gives the same bytes. ``run`` and the ``ibis`` bench read each model back after writing it and fail when the bytes differ. ``delaydroop ibis check FILE`` reports the first error of a file, and ``delaydroop ibis tables FILE`` prints every value, one a line. A test reads each written model of the two CI pads with the PyPI package eda-ibis-parser, pinned in ``requirements.txt``, and compares its values with the tool's within 1e-12, because the package applies a scaling factor by multiplication. The package takes ``k`` and ``T`` for units and drops them, so a value of 1000 or more would show as a difference. No written model holds one.

The ``ibis`` bench judges the written tables, read back from the file, against direct DC runs of the pad at 25 %, 50 % and 75 % of VDDQ (``decks/ibis_direct.sp``, one operating point a voltage in each driver state). ``[Pulldown]`` is read at the pad voltage and ``[Pullup]`` at VDDQ minus it, linearly between rows, and each is compared with the driver-on current less the driver-off current at that voltage.

The format rules are cited in ``src/ibis/`` by the specification's title and section only. The text of IBIS Version 5.1 itself could not be read while the format code was written, so no rule was checked against it. The 120-character line, the 40- and 5-character names and the 1000 rows of a V-t table were read in the BIRDs that set them (78.1, 93.1 and 67.1). The case rule, that the content of a file is case sensitive except for keywords, sub-parameters and reserved words, was read in BIRD 22, which quotes the first general syntax rule of an earlier version. The limit of 100 ``[Rising Waveform]`` and 100 ``[Falling Waveform]`` tables in one ``[Model]`` was not read in any text. It matters little here, because each written model holds two of each.

Joined models
-------------

``delaydroop join`` and, after its last corner, ``delaydroop run`` write ``build/models/<pad>.ibs`` from the pad's three corner files (``src/ibis/join.*``). The joined file holds tt in ``typ``, ss in ``min`` and ff in ``max`` in ``[Voltage Range]`` (3.3, 3.0 and 3.6 V), ``[Temperature Range]`` (25, 125 and −40 °C), ``[External Reference]``, every I-V table, ``[Ramp]`` and every V-t table. The I-V tables are copied row by row, because the corner files share their voltage column, and a join of files that do not fails. Each V-t table gets one time column of 1000 rows over the longest window of the three corners' tables of that edge, and each corner's column is interpolated linearly from its own file and held at its last value past its end. C_comp is written sorted, smallest in ``min`` and largest in ``max``, because the min column of C_comp holds the smallest value whatever the corner (read in the IBIS 3.2 text of section 9 as quoted on the IBIS Open Forum's list, the 5.1 text was not read). Out4mA has 137.5 fF at ss with ``cap_wcs``, 129.5 fF at tt and 123.6 fF at ff, so ``min`` holds the ff value and ``max`` the ss one. Each corner's coefficients and playback used its own value, and ``[Notes]`` says so. A waveform whose fixture follows VDDQ (the ``upper`` fixture) gets V_fixture_min and V_fixture_max (2.1 V and 2.52 V), because Out4mA falling into ``upper`` ends at 1.99 V at ss, which against a fixture at the typical 2.31 V would take 2.9 times the pad's sink current, so a simulator would solve Kd near 2.9. Vinl and Vinh of ``[Model]`` and ``[Receiver Thresholds]`` are the tt values. ``[Model Spec]`` holds Vinl and Vinh of the three corners in its columns, and the three corners' Vth in a comment row ``| Vth`` of the same form, because Vth is not a sub-parameter of ``[Model Spec]`` in the IBIS parsers read (gnucap's reader, and the parsers of two other projects, list Vinh, Vinl, their + and − variants, the overshoot and pulse rows, Vmeas, Vref, Cref and Rref). The project's parser reads that row back, and every other reader skips it. A corner at which the pad was left out is ``NA`` in its column, and ``[Notes]`` names the reason. A pad without a typical model has no joined file.

The join check compares each column with its corner's file at that file's rows. A table value may differ by 0.2 % of the corner table's range (largest less smallest value), and the scalars (C_comp, as sorted, the ranges, ``[External Reference]``, ``[Ramp]``, the fixtures and the receiver's values) by 0.2 % of their own value. Ku and Kd are solved from each column, with that column's C_comp, ``[Voltage Range]`` and fixtures, and must end within 0.05 of their end states (``src/playback/join_check.*``). A column whose time column ends before its corner's table fails. ``delaydroop run`` checks the joined file of every pad. ``make test`` runs ``delaydroop join`` on the pads of ``signoff/psij.toml`` after the sign-off run, which wrote their corner files, and fails when a file is missing or garbled or a check fails. A pad whose check fails keeps no joined file and is named ``delaydroop:left_out:<pad>:joined`` with its failing figures. The tests check that a joined file whose fixture that follows VDDQ holds its typical voltage in every column fails both the fixture value and ``k_end`` of the min and max columns, as do a column of the wrong corner, a time column that ends before the slowest corner's table, a share of 0.21 % against 0.19 % and a ``k_end`` of 0.051 against 0.049. Two cross-checks compare the joined files of the CI pads with plain decks outside the tool at ss: Vth of InOut30mA, 0.5605553 V by the plain deck against 0.560555 V in the ``min`` column of ``[Model Spec]``, and the ``[Pulldown]`` row at 1.52727 V, 16.0563 mA against 16.0564 mA in the ``min`` column, where tt and ff lie far outside the bounds of 0.5 mV and 0.1 %.

In run 20261221T172141Z every pad's joined file passed. The largest table difference was 0.155 % of the range in Out4mA's ``max`` column (its ff rising waveform into ``vss``, interpolated onto the ss window), and no ``k_end`` of a column exceeded 0.0016. The ``max`` column differs most because the ff tables are the shortest, so the joined time column samples them most coarsely.

The PyPI package eda-ibis-parser 0.1.1 reads every table and sub-parameter of the written files except three keywords. It refuses ``[Model Spec]``, ``[Receiver Thresholds]`` and ``[External Reference]`` as unsupported blocks and stops reading the file. The comparison script therefore replaces each line of these three blocks with a comment line in a copy of the file, so that the package reads the copy with its line numbers unchanged. The script reads the three blocks from the original file with a few lines of its own, including the Vth row that ``[Model Spec]`` holds as a comment line. It prints these values after a line stating that the script read them and the package did not, and a difference in them is reported against the script. The values of these three keywords are therefore compared with a second reading of the file, not with an independent parser. The min and max columns of the tables, ``[Ramp]``, C_comp, ``[Voltage Range]``, ``[Temperature Range]`` and the fixture voltages are read by the package itself.

IBIS playback
-------------

Each written model is read back from its file and played back in ngspice (``src/playback/``). The switching coefficients Ku(t) and Kd(t) of an edge are solved at each row of its two V-t tables, which share one time grid, from the current balance at the die node in both fixtures:

.. math::

   K_u I_{pu}(V_{DDQ} - V) + K_d I_{pd}(V) = \frac{V_{fixture} - V}{R_{fixture}} - I_{gc}(V) - I_{pc}(V_{DDQ} - V) - C_{comp} \frac{dV}{dt}

Every table current is positive into the pad and is read linearly between rows and on the end segments past either end. dV/dt is a central difference inside the table and a one-sided one at its ends. The 2×2 system is solved with Eigen. A point whose system is singular, or whose condition number exceeds 1000, is an error naming the pad, the edge and the time. The written numbers carry six significant digits, so a condition number of 1000 can move Ku or Kd by about 0.01, a fifth of the ``k_end`` limit. The nine pads' worst condition numbers lie between 2.29 and 5.11 at the three corners in run 20261221T172141Z.

``decks/playback.sp`` is the playback circuit: ``ccomp`` and the four I-V tables as B sources of ``pwl()`` on node ``pad``, ``[Pulldown]`` and ``[GND Clamp]`` referenced to ``iovss`` and ``[Pullup]`` and ``[POWER Clamp]`` to ``iovdd``, with the pull-up and pull-down currents multiplied by ``v(ku)`` and ``v(kd)``. Ku and Kd are PWL voltage sources in time. The rising edge's coefficients start at the rising stimulus edge (1 ns), their last values are held until 1 ps before the falling edge, and the falling edge's coefficients start at 16 ns. A rising table that runs up to the falling edge is cut there at its interpolated value. ``pwl()`` extends its end segments linearly, as the IBIS tables are read in the solve. A 1 pS resistor from ``pad`` to ``iovss`` keeps the die node regular at the operating point, because a model whose clamp tables carry no current leaves ``pad`` with no conductance while Ku and Kd are still zero in the first Newton iteration. It draws 3.3 pA at 3.3 V. The ``c2p`` stimulus of the transistor bench is kept as the delay's trigger only.

One deck is written for each pad, sweep and load and loops over the points in ``.control`` as the sweep decks do, nominal first: the 15 VDDQ points for the ``vss``, ``fixed`` and ``var`` loads, the 11 VSS points for the ``vss`` and ``fixed`` loads, and the nominal point alone for the unseen loads. The VSS decks move ``vss`` and ``iovss`` together with ``alter`` and leave ``iovdd``, the loads and the fixed rail on board ground, as the transistor bench does. The tables stay on their own rails, so ``[Pulldown]``, ``[GND Clamp]`` and C_comp move with ``iovss``.

==========  ===================================  =============================
load        connection                           deck
==========  ===================================  =============================
``half``    50 Ω from pad to a source at VDDQ/2  ``decks/load_half.sp``
``cap``     5 pF from pad to board ground        ``decks/load_cap.sp``
``cap1p``   1 pF from pad to board ground        ``decks/load_cap1p.sp``
``cap10p``  10 pF from pad to board ground       ``decks/load_cap10p.sp``
==========  ===================================  =============================

The pad itself runs into the unseen loads at nominal supply from the sweep templates (``nominal_job``), with the same cache as the sweeps. Each edge plays back for the transistor run's half period, so that a slow load still crosses after its V-t table has ended: Out4mA into ``cap`` crosses mid-swing about 3.1 ns after the edge at tt, beyond its 2.0 ns and 1.6 ns tables.

Settling of the edges
---------------------

Every transient of the ``ibis`` and ``playback`` parts, the V-t fixtures and the pad into the unseen loads, is timed by the kit reference's rule. Its ``c2p`` edges start 15 ns apart, and an edge has settled when the pad, at the start of the next edge (or at the stop, after the fall), lies within 1 mV or 0.5 % of the swing, whichever is larger, of the DC level of the state the edge ends in. The low level is the run's first point, which is the DC operating point with ``c2p`` low, and the high level comes from an operating point with ``c2p`` held high that the deck takes after the transient (``decks/dc_high.sp``). While an edge has not settled, the run is repeated with the spacing doubled, at most four times (30, 60, 120 and 240 ns), and the two V-t fixtures of a pad are repeated together, so that their tables share one window. An edge still short after the fourth doubling prints its ``unseen_<edge>`` or ``playback_<edge>`` row as ``inf``, and the report names the edge and its distance from the DC level. The playback of an unseen load, in ngspice and in the own solver, takes the spacing of its transistor run, so both fall edges start from the same settled state. The sweeps and their playbacks keep the first spacing and their deck text. The ``ibis`` bench prints ``vt_settle_doublings`` and ``vt_settle_<load>_<edge>_mv``, and the ``playback`` bench ``settle_doublings_<load>`` and ``settle_<load>_<edge>_mv``.

At ss the three 4 mA pads into ``cap`` are 23.4 mV short of the 3.0 V rail when the falling edge starts at 16 ns, where 15 mV is allowed, and settle to within 0.02 mV at a spacing of 30 ns. Into ``cap10p`` they need 30 ns at tt and at ss, where the rising edge ends 14.5 mV to 15.0 mV short of the rail against the 15 mV allowed. Every other transient of the two parts settles at the first spacing at every corner in run 20261221T172141Z.

The playback delays are taken at the transistor run's own thresholds of the same load, method (a)'s level and method (b)'s fraction of the point's rails, by ``.measure`` and by the own crossing code. A delay is measured only when the pad starts on the near side of its threshold at the edge and reaches it within the edge's 15 ns (``decks/playback_delay.sp``). The own code applies the same rule and must agree with the deck on which delays exist. A delay that does not come within the run is reported as missing with its reason, which says how the pad moved: in the wrong direction ("the pad moved up by 0.150 V within the run; a fall was expected"), short of the threshold, or from a start already past it. Its row takes the run's end as a lower bound of the playback delay, so a planted fault that stops the pad fails a row and does not crash the bench. Method (d) is taken from these delays (see "Method (d)" below).

At nominal supply the ``vss`` load is a V-t fixture itself, so its comparisons check that the coefficients and the deck reproduce the tables. The ``fixed`` and ``var`` loads (50 Ω to VDDQ) are no fixture, so the playback rows judge the model on them as the unseen rows do on ``half``, ``cap``, ``cap1p`` and ``cap10p``. A V-t fixture that never settled fails every comparison of its edge, because both fixtures give that edge's Ku and Kd. Two cross-checks tie the part to hand calculations. A hand solution of the 2×2 system at one row of a trimmed Out4mA model is compared with the solve. A playback of linear pull-up and pull-down tables into the ``cap`` load is compared with the closed-form RC charge and discharge (R (C_load + C_comp) ln 2), within 1 %, which tells twice the resistance, a missing C_comp and the other edge's resistance apart. The same circuit with tables that end 0.5 ns after the edge crosses about 2 ns after it, in agreement with the closed form.

In run 20261221T172141Z of the nine pads at the three corners, the worst unseen-load ratio was that of Out30mA's falling edge into ``cap1p`` at every corner: 0.680 at tt, 0.732 at ss and 0.594 at ff. The worst playback ratio was 0.576 (Out16mA falling into ``fixed`` at tt). No ``k_end`` figure exceeded 0.0016, and no pad was left out at any corner. The report of that run gives every pad, edge, load and corner.

Own solver
----------

The same circuit is solved a second time by the tool's own transient solver (``src/playback/solver.*``), on every point of every load that ngspice plays back: the 15 VDDQ points of ``vss``, ``fixed`` and ``var``, the 11 VSS points of ``vss`` and ``fixed``, and the nominal point of the four unseen loads. Both get the very same numbers, because the deck's tables, C_comp and the Ku and Kd sources are taken as the deck prints them (twelve significant digits) and the solver reads those values, and the load element is read from the same ``decks/load_<load>.sp``. The supplies, the ``c2p`` stimulus and the 1 pS shunt are those of ``decks/playback.sp``.

The solver is modified nodal analysis with Eigen. A node that a voltage source ties to ground, or to a node already known, is known at every time and leaves the matrix with its source, so the playback circuit is solved for ``pad`` alone. The I-V tables are read as ngspice's ``pwl()`` reads them, linearly between rows and on the end segments beyond either end, and a source or scale in time holds its end values, as a PWL source does. The run starts at the operating point with every capacitor open and takes one backward Euler step, then trapezoidal steps. At each time point Newton iterates until the last update of every node voltage is at most 1 nV and every node's current balance is at most 1 pA or 1e-12 of the largest current at that node, whichever is larger. The second bound covers the rounding of large companion currents. A point that has not converged after 50 solves is an error that names the pad, the load, the point, the edge and the time, and a matrix whose condition estimate is below 1e-15 is an error too.

The step is fixed at half the smallest row spacing of the model's V-t tables (1.0 ps for a 1000-row table of 2.0 ns). Every breakpoint of Ku, Kd and ``c2p`` is placed on a step, and a stretch between two breakpoints is cut into equal steps of at most that size. Breakpoints closer than 5e-5 of a step are merged, as ngspice merges its own, because ``c2p``'s 1.1 ns and a Ku row at the same time differ by rounding and a step of that size would give C_comp a conductance that swamps the node. Two steps to a row were chosen by measurement on the two CI pads (playback benches, three step sizes). With one step to a row the worst error against ngspice was 0.369 ps (Out4mA, falling, ``var`` at point 09). With two and with four steps to a row, no worst figure differed from ngspice by more than 0.016 ps.

Each delay of methods (a) and (b) is taken by the own crossing code at the thresholds of the ngspice playback, with the same rule for a crossing that does not come within the run. It is compared with the ngspice delay by ``.measure`` and by the own crossing code. The error is a ratio of the larger of 1 % of the ngspice delay and 1 ps, worst over every point, load, method and both measurements. A delay that only one of the two finds takes the run's end as a lower bound of the other's. The ``playback`` bench prints ``solver_<edge>`` with the raw error ``solver_<edge>_ps``.

In run 20261221T172141Z of the nine pads at the three corners the worst ratio was 0.0010 at tt, InOut30mA's rising edge into ``cap1p`` (1591.82 ps against 1591.84 ps), 0.0011 at ss and 0.0015 at ff, and no worst case of a pad and edge differed from ngspice by more than 0.028 ps. Newton took at most six solves at any time point. The report of that run gives the worst case of every pad and edge.

``delaydroop benchmark --pad P`` times both simulators on every playback point of one pad: ngspice runs the pad's seven decks of the VDDQ sweep and the unseen loads one after another with its cache passed by, and the solver runs the same 49 points on one thread. It prints the times as ``name = value`` lines and writes them to ``reports/benchmark.md`` with its run and processor. In run 20261221T172715Z the own solver took 1.38 s of CPU time for Out4mA against 7.20 s of ngspice, 5.2 times less. ngspice's time includes its start, reading the deck, its ``.measure`` lines and writing the waveforms. It is a benchmark, not a test, and gates nothing, and ``delaydroop run`` does not run it.

The solver's results are cached in ``build/solver_cache/``, one file a point, keyed by the SHA-256 of the deck's table numbers, the load element, the point, the thresholds, the supplies, the step, the Newton limits and the ``delaydroop`` executable itself, so a rebuilt solver runs afresh. A cached entry holds every field of the point's result with numbers to 17 significant digits, and an entry that does not read back whole is solved again and replaced.

The solver's tests compare an RC ramp response with its closed form (twice the resistance falls outside the bound), the operating point of a two-segment table resistor with a Newton iteration worked by hand, and a step into a capacitor with a step a hundred times its time constant, where the trapezoidal rule alone overshoots to 1.96 V and rings while the backward Euler start keeps every sample within 1 % of the final value. A run of the hand-made RC model of the playback tests by ngspice and by the solver agrees within the specification's limit.

A pad whose playback, unseen, ``k_end``, ``ibis_pulldown_pct`` or ``ibis_pullup_pct`` figure misses its limit at a corner in ``delaydroop run`` keeps no ``.ibs`` or ``.psij.csv`` in ``build/models/<corner>/``, and the report's section of that corner names it as ``delaydroop:left_out:<pad>:<corner>`` with the figures that miss. After ``make signoff-all``, ``signoff/release_rule.py`` applies the release rule to the sign-off's ``report.json``: a pad with any accuracy row that did not pass (``solver``, ``playback``, ``unseen``, ``slope``, ``kit_median``, ``ibis_pull``, ``k_end``) loses its model files at the corner that the row's text names and stands in ``signoff/pending`` as ``delaydroop:left_out:<pad>:<corner>`` with each failing row and its value, and the row is removed by the first run in which the pad passes. The rule fails without changing anything when the report is missing, unreadable or truncated, or lacks an accuracy row that the configuration holds. signoff reports the worst corner of a row alone, so a row that misses at two corners leaves the model out at the worse one, and a row whose text names no corner leaves it out at every corner. The first falls short of the design, which leaves a pad out at every corner where it misses, and stands in ``signoff/pending`` as ``delaydroop:unbuilt:release.left_out_at_each_missed_corner`` with a reason that begins ``tool:``. signoff's per-corner values are not judged against the limits here, because that would repeat its check.

Sign-off benches
----------------

``delaydroop bench --part PART --pad P`` runs one part of one pad and prints its figures as ``name = value`` lines. It uses ``$SIGNOFF_HEADER`` and the netlist that ``$SIGNOFF_NETLIST`` includes when signoff sets them, and exits non-zero only when ngspice or the tool fails. The parts are ``vddq`` (three sweep decks), ``vss`` (two sweep decks), ``drive``, ``kit`` ``ibis`` (the model's extraction, its written file read back, and the direct DC runs) and ``playback`` (both sweeps and the model from the cache, the pad into the unseen loads, the playback decks of both sweeps, the own solver and method (d)).

================================================================  =============================================================================================================================================  ==============
figure                                                            definition                                                                                                                                     limit
================================================================  =============================================================================================================================================  ==============
``slope_<method>_<edge>`` (parts ``vddq`` and ``vss``)            \|PSIJ by ``.measure`` − PSIJ by own crossings\| over the larger of 5 % of the ``.measure`` slope and 2 ps/V, worst over the loads with a fit  1
``slope_<method>_<edge>_error``                                   the raw difference of that load, ps/V                                                                                                          none
``psij_<method>_<edge>_<load>_measure``, ``_own``                 the two slopes of each load, ps/V                                                                                                              none
``var_level_mv`` (part ``vddq``)                                  worst \|settled high level into ``var`` − swept VDDQ\|, mV                                                                                     5
``sink_ma``, ``source_ma`` (part ``drive``)                       sink and source current, mA                                                                                                                    rated ±10 %
``sink_error_pct``, ``source_error_pct``, ``rated_ma``            the same against the rating, and the rating                                                                                                    none
``kit_median_<edge>_pct`` (part ``kit``)                          the larger of the delay and transition medians of \|error\| against the kit's Liberty, %                                                       25
``kit_median_<edge>_delay_pct``, ``_transition_pct``              the two medians, %                                                                                                                             none
``kit_unsettled_<edge>``                                          grid points that never settled                                                                                                                 none
``ibis_pulldown_pct``, ``ibis_pullup_pct`` (part ``ibis``)        worst \|table − direct\| / \|direct\| of the written table at 25 %, 50 % and 75 % of VDDQ, %                                                   1
``c_comp_pf``, ``ramp_<edge>_ps``, ``vt_window_<edge>_ns``        C_comp, the [Ramp] dt and the V-t table window                                                                                                 none
``receiver_vth_mv`` (part ``ibis``, I/O pads)                     \|Vth by bisection of DC operating points − Vth of the fine sweep\|, mV                                                                         1
``vinl``, ``vinh``, ``vth``, ``threshold_sensitivity``            the receiver's thresholds, V, and the change of Vth per volt of ``vdd``                                                                        none
``vth_bisected``, ``vth_min``, ``vth_max`` (tt)                   the bisected Vth and the spread of process at the typical supplies, V                                                                          none
``playback_<edge>`` (part ``playback``)                           \|playback − transistor delay\| at nominal over the larger of 5 % of the transistor delay and 2 ps, worst over ``vss``, ``fixed``, ``var``     1
``unseen_<edge>``                                                 the same on ``half``, ``cap``, ``cap1p`` and ``cap10p``                                                                                        1
``playback_<edge>_ps``, ``_pct``, ``unseen_<edge>_ps``, ``_pct``  the raw error of the worst case, playback less transistor, ps and % of the transistor delay                                                    none
``k_end_<edge>``                                                  the larger of \|Ku − end state\| and \|Kd − end state\| at the table's last row                                                                0.05
``solver_<edge>``                                                 \|own solver − ngspice playback delay\| over the larger of 1 % of the ngspice delay and 1 ps, worst over every point and load            1
``solver_<edge>_ps``                                              the raw error of the worst case, own solver less ngspice, ps                                                                                   none
``slope_d_<edge>``, ``vss_slope_d_<edge>``                        \|(d) PSIJ by ``.measure`` − (d) PSIJ by own crossings\| over the larger of 5 % and 2 ps/V, worst over the loads and both thresholds           1
``slope_d_<edge>_error``, ``psij_d<a|b>_<edge>_<load>_*``         the raw difference of the worst case, and each load's two (d) slopes at each threshold                                                         none
================================================================  =============================================================================================================================================  ==============

The limits, the corner and the planted faults are the specification's and are locked. ``signoff/psij.limits.toml`` holds those of the two CI pads and ``signoff/psij_all.limits.toml`` the rows of the other seven. Both are equal copies of the locked files, which ``signoff run`` compares in its ``lock`` check. ``signoff/make_pad_rows.py`` writes the benches of each pad to ``signoff/pads/``, with a row only for a figure that the lock does not hold yet, and fails when a locked row names a figure that none of its benches prints. The lock holds the three corners and every row of the six parts, the four (d) slope rows of the ``playback`` part included, so the pad files hold the benches alone. The writer's tests run on small limits files of their own in ``tests/cases/signoff/``, and one test checks that the committed pad files equal what the writer makes from the committed limits files. A row of the VSS sweep is named ``<pad>.vss_<figure>``, because the VDDQ sweep prints the same figure names. The ``receiver_vth_mv`` row of the three I/O pads stands in their pad files until the lock takes it, and their ``ibis`` bench lists the figure in ``as_printed``: its right value lies a few µV from the swept Vth (0.0027 mV at ff), which signoff would otherwise take for a figure printed without its unit's prefix and fail. Faults whose rows are not locked yet are in ``signoff/psij_faults.toml``.

The faults planted by signoff are patches or build steps in ``tests/faults/`` whose first lines say that they are deliberate test bugs.

===========================  =================================================================================================  ========================================
fault                        planted by                                                                                         must fail
===========================  =================================================================================================  ========================================
variable_load_on_fixed_rail  ``decks/load_var.sp`` tied to the fixed rail                                                       ``sg13g2_IOPadOut4mA.var_level_mv``
pulldown_length_doubled      ``tests/faults/pulldown_length_doubled.py`` doubles ``l`` of the pull-down driver devices in the   ``sg13g2_IOPadOut4mA.sink_ma``
                             pad's built netlist
pullup_pulldown_swapped      a patch to ``src/bench/ibis_extraction.cpp`` that writes the pull-up currents into ``[Pulldown]``  ``sg13g2_IOPadOut4mA.ibis_pulldown_pct``
                             and the pull-down currents into ``[Pullup]``
vt_time_axis_x1000           a patch to ``src/ibis/writer.cpp`` that multiplies every V-t table time by 1000 as the file is     ``sg13g2_IOPadOut4mA.playback_rise``
                             written
===========================  =================================================================================================  ========================================

Under the time-axis fault no playback delay comes within its run, and ``playback_rise`` of Out4mA is a lower bound of 443.6 (14.3 ns against an allowed 32 ps), measured by the patched tool on the cached runs.

The build steps of the swap and time-axis faults run ``make fault-tool``, which builds the patched tool in a fresh folder of the copy (``build-fault``) and puts it at ``build/delaydroop``, because the copied build folder's CMake cache names the original source tree. The tool's objects are compiled through ccache, whose cache lies in ``build/ccache`` and is copied with the tree. Its paths are taken relative to the tree, and ``build-fault`` lies at the same depth as ``build``, so the fault's build finds every object that its patch left alone and compiles one file. ccache keys on the locale variables, and signoff's Python sets ``LC_CTYPE`` where the caller had none, so the compiler runs with them unset. Test code is compiled without optimisation and outside ccache, because the work of a test is done in the tool's libraries.

Source layout
-------------

The source folders follow the data flow, and each is one library.

==================  ==============================================================================================
folder              content
==================  ==============================================================================================
``src/main.cpp``    the command line
``src/study/``      method (d), tracking, linearity, the ``.psij.csv`` files, the corner report and the report
``src/playback/``   switching coefficients, the behavioural deck, the own solver and the playback runs
``src/bench/``      the transistor-level parts at one corner: corners, sweeps, drive, kit reference, IBIS extraction, job costs
``src/ibis/``       the IBIS model, its writer and parser
``src/spice/``      deck rendering, the ngspice runner, its cache and the waveform reader
``src/netlist/``    the kit netlist reader, pad discovery and the per-pad netlist writer
``src/measure/``    crossings, thresholds and fits
``src/common/``     errors, files and number text
==================  ==============================================================================================

A file includes headers of its own folder and of folders lower in the table. ``ibis``, ``spice``, ``netlist`` and ``measure`` stand side by side and do not include each other. The ctest ``source_layers`` runs ``tests/layers/check_layers.py`` on ``src/`` and fails on an include that runs upwards or sideways, an include that names no known folder, a folder or file outside the table, and a line it cannot read. The tests of a folder are ``tests/<folder>_test*.cpp`` and link its library. The ``sweep`` tests (``tests/sweep_test*.cpp``) are the ones that simulate the two CI pads' benches and playback, and they link everything.

Runner
------

Each ngspice run has its own folder, with the deck, the header, the pad netlist and the antenna model file under fixed names and the kit's ``.spiceinit`` beside them. ngspice runs as ``ngspice -b`` with ``PDK=ihp-sg13g2``, ``OMP_NUM_THREADS=1`` and ``set num_threads=1``. One queue serves every part of a run, with one worker a core, or as many as ``-j`` gives. ``delaydroop run`` starts the sweeps, the drive runs, the kit reference, the IBIS extraction and the unseen-load runs at once, each on its own thread, and the playback once the sweeps, the models and the unseen-load runs are in. The kit reference moves each pad through its doubling rounds on its own, so a pad's doubled edges enter the queue as soon as its previous round is in. The queue takes the job with the largest cost first. The cost is the user time of the job's last fresh run, kept in ``build/costs/<job>``, or else an estimate from its part and pad (points times a per-point time that grows linearly with the rated drive, with an intercept for each role, fitted to a cold run of the nine pads). The IBIS and sweep jobs also carry the time of the playback that waits for them, because the models' DC runs are the cheapest jobs of a run and would otherwise run last. A job whose result is in the cache is read at once by its caller and takes no worker. A cost record that is missing or does not read falls back to the estimate, because it only orders the queue. Results are cached in ``build/cache/<hash>/``, keyed by the SHA-256 (OpenSSL's EVP interface) of the deck, its input files, the files they name by absolute path, the kit's ``.spiceinit`` and the ngspice version line. A job that is not in the cache takes an exclusive lock on ``build/locks/<hash>`` before it runs and looks in the cache again once it holds it, so that two processes or workers that need the same key at once (two sign-off benches of one pad, two tests) simulate it once, and the second reads the first one's entry. A run whose log holds an ngspice error, a singular-matrix warning, a failed measure, a time step too small or an aborted analysis, or that lacks a waveform file, is failed, kept in ``build/failed/<job>/`` and never cached. With the own solver's cache and the kept Liberty tables beside it, a rerun of an unchanged tool does no simulation: on eight cores the cold run 20261220T150943Z of the nine pads took 560.4 s and the warm rerun 20261220T151552Z took 13.6 s, 2.4 % of it, most of which goes to reading the cached waveforms and drawing the plots. ``delaydroop run`` ends with two lines: its wall and CPU time, and the wall time against the ideal, which is the user time of its fresh ngspice runs over the cores used. The cold run 20261220T150943Z gave 1.05 (4260.9 s of ngspice CPU time on eight cores). Before the parts shared one queue, a cold run on six cores took 806.6 s for 4088.7 s of CPU time in its child processes, 1.18 times the ideal.

CI time
-------

CI must end within 60 minutes on a two-core machine and is held to 45. ``.ci/run`` prints the seconds of each of its stages, ctest prints its own time and each test's, and signoff prints the time of each check. The table gives two runs of ``.ci/run`` on a clean clone with an empty home folder, pinned to two cores of an eight-core machine (``taskset -c 6,7``). The first ran on eac892b, whose build and tests equal those of the corners release. During its build and its faults stage the other six cores compiled and tested the project, which may have slowed those two stages. The second ran on f3c8928 with the other cores idle.

=====================================  ======================  ======================
stage                                  eac892b                 f3c8928
=====================================  ======================  ======================
apt                                    5 s                     4 s
venv                                   27 s                    282 s, side by side
build                                  533 s                   with the venv
ctest (788 tests)                      573 s                   491 s
pad rows and pending list              1 s                     1 s
signoff ``spec`` (62 rows)             1694 s                  1566 s
signoff ``faults`` (4 entries)         588 s                   86 s
total                                  3421 s (57.0 minutes)   2433 s (40.6 minutes)
=====================================  ======================  ======================

Nearly all of the rest is ngspice, and none of it is repeated. The fresh runs of the first run's sign-off benches took 3263 s of ngspice CPU time, those of ctest another 718 s for the benches' own runs of Out4mA (which the sign-off then reads from the cache) and about 100 s for the tests' own decks (cross-checks, antenna decks). Every sign-off bench of that run read from the cache what ctest or another bench had simulated, and no key ran twice, so the ngspice work alone takes about 34 minutes on two cores. The maximum step of 10 ps stays, because 20 ps moves the Out4mA fall delay at ss by 0.74 ps.

The cuts were made where the time was spent twice or for nothing:

* Test code is compiled with ``-O0`` and without debug information, as the work of a test is done in the tool's libraries, and every test target shares one set of precompiled headers. The tool is compiled with line tables (``-g1``) in place of full debug information. A build of the whole tree on four cores took 1014 s of CPU time before these two changes and 470 s after them.
* Each fault's build compiled the whole tool afresh in signoff's copy, 7 minutes a fault with two of them side by side. Through ccache it compiles the one changed file and links (14 s and 8 s).
* The sweep tests ran one at a time behind a ctest resource lock, because two of them could simulate the same run at once. The run lock of each cache key prevents that, so they run side by side, and ctest starts them first.
* The venv's downloads wait on the network, so it is installed while the tool compiles.

Pending list
------------

``signoff/pending`` holds one row a line, a key and its reason. Rows under ``delaydroop:unbuilt:`` name the parts, rows, tests and faults of the design that are not built yet, rows under ``delaydroop:listed_miss:`` name test cases that fail and stay in (reported by ctest as skipped with the reason), rows under ``delaydroop:left_out:`` name pads left out of the models by the release rule, and rows under signoff's keys name built items that fail. ``delaydroop pending`` prints the list and fails when an accuracy row (``solver``, ``playback``, ``unseen``, ``slope``, ``kit_median``, ``ibis_pull``, ``k_end``) stands under a signoff key, directly, through a wildcard or through a whole check. With ``--release`` it fails on any row. The report's last section, "Not built yet", is written from the ``delaydroop:unbuilt:`` rows of the list at the time of the run, each by its name and reason, so it changes when the list does; ``delaydroop run`` fails when the list is missing or does not read.

Report and plots
----------------

``delaydroop run`` writes ``build/report/psij.md``: a table of the ``vss`` load's PSIJ per pad, sweep, edge and method with one column a corner, the tracking and linearity sections per corner, the drive currents and kit reference figures of every pad and corner, the worst figure of each pad's IBIS model and playback at each corner with where it lies, the models left out, and one section a corner, headed by its Liberty file and supplies, with the tables below and the points above the 3.6 V thick-oxide rating of that corner. For each corner, pad and sweep it draws one plot of the ``.measure`` delay against the swept voltage with the rising and falling edges in two rows and methods (a), (b) and (c) in three columns, one curve a load and the span fit as a dotted line. The plot data and the report's per-point tables are written in rising voltage, although the decks run the nominal point first. The tool reads its plot data back before gnuplot draws it and fails on a block whose voltage does not rise, which gnuplot would draw as a false segment. Each plot is drawn as PNG and as SVG, its file name begins with the corner (``ss_sg13g2_IOPadOut4mA_vddq.svg``), and its title names the corner and the run that made it.

A run of all nine pads at the three corners also writes the summary ``reports/psij.md``, which is committed. It holds the sections of the full report that sum up the run: the PSIJ across the corners, the tracking summary with its histograms (without the table of every figure), the linearity counts, the drive and kit reference figures, the IBIS model and playback figures and the models left out, followed by the sweep plots of the two CI pads at the three corners and the parts not built yet. It holds no per-point table, and every table row of it is a row of the full report of the same run. The 20 plots it links (12 sweep plots and 8 histograms) are copied to ``reports/plots/`` as SVG, and every other plot there is removed, so the summary links only files that the repository holds. SVG is committed because git stores it at about a twentieth of its size, where a PNG does not compress. The committed summary is that of the cold run 20261221T172141Z, which simulated every deck afresh in a new build folder (1508.5 s on six cores, 8733.8 s of ngspice CPU time). The summary before it, of run 20261221T052242Z, was compared with the earlier full report of run 20261220T190748Z by a script outside the repository: the rows of the PSIJ, tracking and linearity tables line by line, and each drive, kit reference, IBIS table, playback, unseen-load, k_end and own solver figure with the table it is drawn from (the worst of a pad's rows, and the load or point it names). All 603 comparisons agreed. Where a playback worst lies on the own crossings' route, the load it names shows the .measure ratio, which differed by one step of the last decimal in one case (Out30mA into half at ff, 0.843 against 0.842).

For each pad, sweep and edge two more plots follow the study's slides "PSIJ Plots, VDDQ Sweep" and "PSIJ Plots, VDDQ Sweep, Subtracting IBIS Sim Jitter". The first draws the method (a) delay of every load of the sweep, transistor level and IBIS playback side by side on one delay scale. The second draws (d-a) of every load with the pre-driver delay (c) of the ``vss`` load and its span fit. (c) is drawn less its fit's value at the nominal point, as the legend states, because (d) is near zero there (the V-t tables hold the nominal delay) and the slopes are then read on one scale. The tracking histograms are drawn as SVG beside them.

``build/models/<corner>/<pad>.psij.csv`` is written beside each written ``.ibs``: a comment line, a header that names the columns, and one line for each sweep, edge, load and method ((a), (b), (c), (d-a), (d-b)) by ``.measure``, with the slope in ps/V, the intercept, the worst residual of the span fit, the band nonlinearity within ±100 mV and ±300 mV, the points used and the run. A figure that is not applicable is ``n/a`` with its reason in the last column. The tool reads each file back with its own reader after writing it, and the reader fails with the file and line on a missing or wrong header, a wrong column count, a number that is not plain decimal, an unknown method, edge, sweep or load, a repeated row or a row of another pad or run. Each point's delay and residual from the span fit are written to ``build/report/<corner>_<pad>.residuals.csv``.

The study
---------

Method (d) is the transistor-level delay less the IBIS playback delay at the same threshold, point by point, at the thresholds of (a) and of (b) (``src/study/difference.*``). A point where either delay is missing or left out gets no (d) delay, and the report lists it with the reason of the run that lacks it. The (d) slopes are fitted as the others are, by ``.measure`` and by the own crossing code, and the ``playback`` bench prints ``slope_d_<edge>`` and ``vss_slope_d_<edge>``, the two routes' difference worst over the loads and both thresholds, as a ratio of the larger of 5 % and 2 ps/V. These four rows are accuracy rows, and the lock holds them. On the two CI pads at the three corners the worst of them is 0.00044 (InOut30mA, ``slope_d_rise`` at tt), in the ``playback`` benches run on the cache of run 20261221T172141Z. A cross-check recomputes (d) of Out4mA into ``vss`` from two plain transistor runs and two single-point playbacks at 3.2 V and 3.4 V and compares it with the ±100 mV band slope of (d): −180.19 ps/V by hand against −180.36 ps/V for the rise and 243.35 ps/V against 243.32 ps/V for the fall, within the 0.2 ps/V bound, with a factor of two and the other edge far outside.

Tracking is each slope of (a), (b), (d-a) and (d-b) less the slope of (c) for the same pad, sweep, load and edge, in ps/V and as a percentage of the (c) slope (``src/study/tracking.*``). A slope that is not applicable makes its tracking figure not applicable, with the reason. The report gives, per method and edge, the median and the worst absolute error over the nine pads, their loads and both sweeps, names the method with the smallest median, and draws one histogram per method and edge in bins of 25 ps/V from −750 ps/V to +750 ps/V, the outside values counted in the end bins. A value on a bin edge is counted in the bin above it. One test counts the bins of a data file again with awk. Another recomputes, from the ``vss`` load's slopes in the committed summary, every worst tracking error of the summary that lies at the ``vss`` load (at least one of each method), and checks that no ``vss``-load error of that table exceeds the worst of its corner, method and edge.

.. figure:: ../reports/plots/tracking_b_rise.svg

   Tracking error of method (b) on the rising edge, the corners side by side, from the committed summary's run.

In run 20261221T172141Z of the nine pads at the three corners, method (b) tracks (c) most closely on both edges at every corner but the falling edge at ss, where (d-a) does (152.69 ps/V against 194.56 ps/V). The medians of (b) are 111.45 ps/V (rise) and 73.99 ps/V (fall) at tt, 238.98 ps/V and 194.56 ps/V at ss, and 55.04 ps/V and 22.52 ps/V at ff, so the slow corner doubles the spread between the methods and the fast corner narrows it. Method (d) does not take the final stage's part out as the study expected. At tt the medians of (d-a) are 185.75 ps/V for the rise and 89.58 ps/V for the fall, against 184.85 ps/V and 164.18 ps/V for (a), so (d) gains on the falling edge alone, and the same holds at ss (152.69 ps/V against 254.03 ps/V for the fall) and at ff (50.78 ps/V against 104.52 ps/V). The IBIS playback's own slopes are small (for Out4mA into ``vss`` at tt, −3.33 ps/V for the rise against −173.24 ps/V at transistor level), because the tables are taken at nominal supply and hold no gate modulation, so most of the final stage's PSIJ stays in (d). The design states this limit of an IBIS model (section "Playback"), and these figures measure it. The sign of a slope can change between corners: Out4mA's rising edge into ``vss`` in the VDDQ sweep has −173.24 ps/V at tt and −124.10 ps/V at ff, but +162.31 ps/V at ss, where its pre-driver (c) has +270.84 ps/V. The report's first table gives every pad, edge and method at the three corners side by side, and its histograms draw the corners as bar series of one image.

The study states that the delay is linear within 2 ps over ±100 mV of VDDQ (slide "Conclusions"). Counted over every pad, edge, load, sweep and method of one corner, 364 of the 414 applicable cases within ±100 mV have a band nonlinearity under 2 ps at tt (87.9 %), 167 of 414 at ss (40.3 %) and 390 of 414 at ff (94.2 %). The worst case is Out16mA's falling edge into ``fixed`` in the VDDQ sweep by method (b) at every corner: 10.736 ps at tt, 39.209 ps at ss and 3.998 ps at ff. The claim therefore holds best at the fast corner and worst at the slow one. The wider band is ±300 mV at tt, ±273 mV at ss and ±327 mV at ff, nine points at each, and it is counted in the VDDQ sweep only. The report lists every case and the counts per corner and method. Tracking and linearity gate nothing.
