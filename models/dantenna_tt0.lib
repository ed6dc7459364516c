* dantenna models darea and dperim, copied from the kit's diodes.lib with tt=7.009E-007 set to 0 and nothing else changed, because with that transit time and the soft breakdown ngspice 45 stops with "Timestep too small" when the reverse bias falls toward zero (kit issue "SG13G2_IOPad ngspice transient trouble with diode instance")
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 ik=1.434E-007 rs=2.193E+005 cj0=9.371E-016 m=0.3036 vj=0.696 fc=0.5 bv=11.64 ibv=3.458E-007 tcv=0.001 nbv = 48.9 isr=7.413E-019 xti=5.039 trs=0 trs2=0 tt=0)
.MODEL dperim D (tnom=27 is=3.851E-021 n=1.022 rs=1.688E+006 ik=7.838E-008 isr=1.011E-017 xti=3 bv=31.86 ibv=6.115E-014 nbv=112.1 cj=1.821E-017 m=0.01923 vj=0.598 tt=0)
