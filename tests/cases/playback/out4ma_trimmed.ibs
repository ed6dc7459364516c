[IBIS Ver]       5.1
| a trimmed copy of the model delaydroop writes for sg13g2_IOPadOut4mA, with two fixtures per edge
[File Name]      out4ma_trimmed.ibs
[File Rev]       1.0
[Source]         rows picked from the model delaydroop writes for sg13g2_IOPadOut4mA
[Notes]
The I-V rows are the written ones at 1.1 V steps from -3.3 V to 6.6 V, copied unchanged.
The V-t rows are every 50th written row, up to 1.2 ns of the rising and 1.04 ns of the falling tables.
|
[Component]      sg13g2_IOPadOut4mA
[Manufacturer]   IHP sg13g2_io (ihp-sg13g2)
[Package]
| variable       typ             min             max
R_pkg            0.00000         NA              NA
L_pkg            0.00000         NA              NA
C_pkg            0.00000         NA              NA
|
[Pin]  signal_name      model_name
pad    pad              out4ma_trimmed
iovdd  iovdd            POWER
iovss  iovss            GND
|
[Model]          out4ma_trimmed
Model_type       Output
| variable       typ             min             max
C_comp           129.480f        NA              NA
|
[Voltage Range]  3.30000         NA              NA
|
[Pulldown]
| voltage        I(typ)          I(min)          I(max)
-3.30000         -4.45036m       NA              NA
-2.20000         -4.72847m       NA              NA
-1.10000         -3.97756m       NA              NA
0.00000          7.15643e-18     NA              NA
1.10000          3.22444m        NA              NA
2.20000          3.84744m        NA              NA
3.30000          4.00218m        NA              NA
4.40000          4.12691m        NA              NA
5.50000          4.66780m        NA              NA
6.60000          7.06620m        NA              NA
|
[Pullup]
| POWER - pad    I(typ)          I(min)          I(max)
-3.30000         7.74611m        NA              NA
-2.20000         6.31212m        NA              NA
-1.10000         4.07057m        NA              NA
0.00000          13.5890e-18     NA              NA
1.10000          -2.96517m       NA              NA
2.20000          -3.79841m       NA              NA
3.30000          -3.99601m       NA              NA
4.40000          -4.06936m       NA              NA
5.50000          -4.14812m       NA              NA
6.60000          -4.63916m       NA              NA
|
[GND Clamp]
| voltage        I(typ)          I(min)          I(max)
-3.30000         -9.39505m       NA              NA
-2.20000         -4.94844m       NA              NA
-1.10000         -924.421u       NA              NA
0.00000          11.2798e-27     NA              NA
1.10000          163.129p        NA              NA
2.20000          388.847p        NA              NA
3.30000          924.067p        NA              NA
4.40000          2.19673n        NA              NA
5.50000          5.24214n        NA              NA
6.60000          12.5424n        NA              NA
|
[POWER Clamp]
| POWER - pad    I(typ)          I(min)          I(max)
-3.30000         21.6912m        NA              NA
-2.20000         11.4550m        NA              NA
-1.10000         2.13426m        NA              NA
0.00000          -792.700e-21    NA              NA
1.10000          -7.17422p       NA              NA
2.20000          -13.8779p       NA              NA
3.30000          -24.8877p       NA              NA
4.40000          -72.3061p       NA              NA
5.50000          -244.096p       NA              NA
6.60000          -693.297p       NA              NA
|
[Ramp]
| variable       typ                        min             max
dV/dt_r          119.230m/152.857p          NA              NA
dV/dt_f          119.221m/168.475p          NA              NA
R_load = 50.0000
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time           V(typ)          V(min)          V(max)
0.00000          1.00805n        NA              NA
100.100p         40.2685u        NA              NA
200.200p         177.858u        NA              NA
300.300p         90.4704u        NA              NA
400.400p         -456.342u       NA              NA
500.501p         -1.51862m       NA              NA
600.601p         -3.36943m       NA              NA
700.701p         -8.15114m       NA              NA
800.801p         16.9477m        NA              NA
900.901p         98.6955m        NA              NA
1.00100n         168.471m        NA              NA
1.10110n         191.434m        NA              NA
1.20120n         196.476m        NA              NA
|
[Rising Waveform]
R_fixture = 50.0000
V_fixture = 3.30000
| time           V(typ)          V(min)          V(max)
0.00000          3.10084         NA              NA
100.100p         3.10199         NA              NA
200.200p         3.10015         NA              NA
300.300p         3.09831         NA              NA
400.400p         3.09899         NA              NA
500.501p         3.11067         NA              NA
600.601p         3.13878         NA              NA
700.701p         3.20592         NA              NA
800.801p         3.28217         NA              NA
900.901p         3.28606         NA              NA
1.00100n         3.29101         NA              NA
1.10110n         3.29698         NA              NA
1.20120n         3.29913         NA              NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 0.00000
| time           V(typ)          V(min)          V(max)
0.00000          198.733m        NA              NA
80.0800p         198.689m        NA              NA
160.160p         200.330m        NA              NA
240.240p         200.370m        NA              NA
320.320p         197.586m        NA              NA
400.400p         192.210m        NA              NA
480.480p         183.694m        NA              NA
560.561p         168.546m        NA              NA
640.641p         124.496m        NA              NA
720.721p         62.8054m        NA              NA
800.801p         18.8644m        NA              NA
880.881p         3.50037m        NA              NA
960.961p         1.32991m        NA              NA
1.04104n         643.621u        NA              NA
|
[Falling Waveform]
R_fixture = 50.0000
V_fixture = 3.30000
| time           V(typ)          V(min)          V(max)
0.00000          3.30000         NA              NA
80.0800p         3.30009         NA              NA
160.160p         3.29986         NA              NA
240.240p         3.30029         NA              NA
320.320p         3.30076         NA              NA
400.400p         3.30125         NA              NA
480.480p         3.30221         NA              NA
560.561p         3.30560         NA              NA
640.641p         3.27951         NA              NA
720.721p         3.19676         NA              NA
800.801p         3.14536         NA              NA
880.881p         3.11835         NA              NA
960.961p         3.10434         NA              NA
1.04104n         3.10221         NA              NA
|
[End]
