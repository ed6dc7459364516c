| The model of pad_small.ibs in other spellings that IBIS 5.1 allows: keywords in any case
| and with "_" between their words, sub-parameters and NA in any case, numbers without the
| writer's six digits, with E exponents and with units, comments after the text of a line,
| tabs, "=" without spaces and V_fixture_min and V_fixture_max given as NA.
|
[IBIS ver] 5.1
[file name] variants.ibs
[File_Rev]   1.0 | a comment after the text
[Date] 2026-12-20
[Source]	hand-made for the tests of delaydroop
[Notes] A small Output model: four rows in each I-V table, six in each V-t table.
[COMPONENT] small_pad
[Manufacturer] none
[Package]
r_pkg 0 na NA
L_PKG 0m NA NA
C_pkg 0pF NA NA
[Pin] Signal_Name Model_Name
1 pad small_out
iovdd iovdd power
iovss iovss gnd
[Model] small_out
model_type output
c_comp 1.5pF NA NA
[Voltage_Range] 3.3V NA NA
[pulldown]
-3.3 -40mA NA NA
0 0 NA NA
3.3	12.3456m	NA	NA   | a comment after a row
6.6 0.05 NA NA
[Pullup]
| voltage I(typ) I(min) I(max)
-3.3V 30m NA NA
0 0 NA NA
3.3 -0.0123456 NA NA
6.6 -45e-3 NA NA
[GND_Clamp]
-3.3 -500m NA NA
-0.5 -1uA NA NA
0 0 NA NA
3.3 0 NA NA
[power clamp]
-3.3 0.5 NA NA
-500m 1e-6 NA NA
+0 -0 NA NA
3.3 0.0 NA NA
[Ramp]
dv/dt_r 1.98/0.4n NA NA
dV/dt_f 1.87V/390ps NA NA
R_load=50ohms
[Rising Waveform]
r_fixture = 50
V_fixture=0
V_fixture_min = NA
V_fixture_max = na
0 0 NA NA
1n 0.1 NA NA
1.5n 1.2 NA NA
2n 2.5 NA NA
3n 2.9 NA NA
5ns 2.95V NA NA
[Falling_Waveform]
R_fixture = 50
V_fixture = 0
0 2.95 NA NA
1e-9 2.9 NA NA
1.5e-9 1.8 NA NA
2E-9 0.6 NA NA
3e-9 0.1 NA NA
5e-9 0.05 NA NA
[end]

