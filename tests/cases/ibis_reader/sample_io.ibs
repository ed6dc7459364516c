[IBIS Ver]      5.1
[File Name]     sample_io.ibs
[File Rev]      1.0
[Date]          2026-12-19
[Source]        Hand-written sample in the layout of the delaydroop IBIS writer.
[Notes]         Only the typ column is filled. The tables are short and do not
                describe a real pad.
[Component]     sample_io
[Manufacturer]  IHP
[Package]
| variable      typ             min             max
R_pkg           0.00000         NA              NA
L_pkg           0.00000         NA              NA
C_pkg           0.00000         NA              NA
[Pin]  signal_name  model_name
1      pad          sample_io
2      vddio        POWER
3      vssio        GND
[Model]         sample_io
Model_type      I/O
C_comp          2.34567p        NA              NA
Vinl = 800.000m
Vinh = 2.00000
[Voltage Range] 3.30000         NA              NA
[Pulldown]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -98.7654m       NA              NA
0.00000         0.00000         NA              NA
1.65000         45.6789m        NA              NA
3.30000         61.2345m        NA              NA
6.60000         70.1234m        NA              NA
[Pullup]
| voltage       I(typ)          I(min)          I(max)
-3.30000        81.2345m        NA              NA
0.00000         0.00000         NA              NA
1.65000         -38.7654m       NA              NA
3.30000         -52.3456m       NA              NA
6.60000         -60.9876m       NA              NA
[GND Clamp]
| voltage       I(typ)          I(min)          I(max)
-3.30000        -1.23456        NA              NA
-1.00000        -234.567m       NA              NA
-500.000m       -12.3456u       NA              NA
0.00000         0.00000         NA              NA
3.30000         0.00000         NA              NA
[POWER Clamp]
| voltage       I(typ)          I(min)          I(max)
-3.30000        987.654m        NA              NA
-1.00000        123.456m        NA              NA
-500.000m       4.56789u        NA              NA
0.00000         0.00000         NA              NA
[Ramp]
| variable      typ             min             max
dV/dt_r         1.98000/321.456p  NA            NA
dV/dt_f         1.98000/298.765p  NA            NA
R_load = 50.0000
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time          V(typ)          V(min)          V(max)
0.00000         0.00000         NA              NA
500.000p        10.2345m        NA              NA
1.00000n        1.23456         NA              NA
1.50000n        1.64321         NA              NA
2.00000n        1.65000         NA              NA
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 3.30000
| time          V(typ)          V(min)          V(max)
0.00000         1.67890         NA              NA
500.000p        1.70123         NA              NA
1.00000n        2.98765         NA              NA
1.50000n        3.28901         NA              NA
2.00000n        3.30000         NA              NA
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time          V(typ)          V(min)          V(max)
0.00000         1.65000         NA              NA
500.000p        1.63456         NA              NA
1.00000n        412.345m        NA              NA
1.50000n        12.3456m        NA              NA
2.00000n        0.00000         NA              NA
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 3.30000
| time          V(typ)          V(min)          V(max)
0.00000         3.30000         NA              NA
500.000p        3.28765         NA              NA
1.00000n        2.34567         NA              NA
1.50000n        1.71234         NA              NA
2.00000n        1.67890         NA              NA
[End]
