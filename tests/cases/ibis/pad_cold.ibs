[IBIS Ver]       5.1
| the IBIS model of one I/O pad, written by delaydroop; "|" starts a comment
[File Name]      pad_cold.ibs
[File Rev]       1.0
[Date]           2026-12-20
[Source]         hand-made for the tests of delaydroop
[Notes]
A small Output model: four rows in each I-V table, six in each V-t table.
|
[Component]      small_pad
[Manufacturer]   none
[Package]
| variable       typ             min             max
R_pkg            0.00000         NA              NA
L_pkg            0.00000         NA              NA
C_pkg            0.00000         NA              NA
|
[Pin]  signal_name      model_name
1      pad              small_out
iovdd  iovdd            POWER
iovss  iovss            GND
|
[Model]          small_out
Model_type       Output
| variable       typ             min             max
C_comp           1.50000p        NA              NA
|
[Voltage Range]  3.30000         NA              NA
[Temperature Range] -40.0000        NA              NA
|
[Pulldown]
| voltage        I(typ)          I(min)          I(max)
-3.30000         -40.0000m       NA              NA
0.00000          0.00000         NA              NA
3.30000          12.3456m        NA              NA
6.60000          50.0000m        NA              NA
|
[Pullup]
| POWER - pad    I(typ)          I(min)          I(max)
-3.30000         30.0000m        NA              NA
0.00000          0.00000         NA              NA
3.30000          -12.3456m       NA              NA
6.60000          -45.0000m       NA              NA
|
[GND Clamp]
| voltage        I(typ)          I(min)          I(max)
-3.30000         -500.000m       NA              NA
-500.000m        -1.00000u       NA              NA
0.00000          0.00000         NA              NA
3.30000          0.00000         NA              NA
|
[POWER Clamp]
| POWER - pad    I(typ)          I(min)          I(max)
-3.30000         500.000m        NA              NA
-500.000m        1.00000u        NA              NA
0.00000          0.00000         NA              NA
3.30000          0.00000         NA              NA
|
[Ramp]
| variable       typ                        min             max
dV/dt_r          1.98000/400.000p           NA              NA
dV/dt_f          1.87000/390.000p           NA              NA
R_load = 50.0000
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time           V(typ)          V(min)          V(max)
0.00000          0.00000         NA              NA
1.00000n         100.000m        NA              NA
1.50000n         1.20000         NA              NA
2.00000n         2.50000         NA              NA
3.00000n         2.90000         NA              NA
5.00000n         2.95000         NA              NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time           V(typ)          V(min)          V(max)
0.00000          2.95000         NA              NA
1.00000n         2.90000         NA              NA
1.50000n         1.80000         NA              NA
2.00000n         600.000m        NA              NA
3.00000n         100.000m        NA              NA
5.00000n         50.0000m        NA              NA
|
[End]
