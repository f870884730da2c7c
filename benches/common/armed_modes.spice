* ------------------------------------------------------------------
* armed_modes.spice  --  four heads armed in mixed modes
* ------------------------------------------------------------------
* 0 rail under 1.65 V, 1 rail over 1.90 V, 2 ground over 0.10 V,
* 3 ground under -0.10 V. Every rail idles at 1.80 V and every ground
* at 0 V, on the untripped side of its threshold.
.param en0=1     en1=1     en2=1    en3=1
.param sel0=0    sel1=0    sel2=1   sel3=1
.param pol0=1    pol1=0    pol2=0   pol3=1
.param vrh0=1.65 vrh1=1.90 vrh2=1.55 vrh3=1.55
.param vrl0=-0.15 vrl1=-0.15 vrl2=0.10 vrl3=-0.10
