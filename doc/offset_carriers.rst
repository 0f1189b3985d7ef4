Offset carriers
===============

This page is written by ``benches/offset_diagnosis.py`` from its last run. It is a diagnosis. Each group is simulated in a copy of the cells in which every kit device outside the group has its mismatch switched off by the kit's own instance parameter (mm_ok=0), so that only that group draws. The cells are schematics, the core included. The product cells keep their mismatch.

Each run holds code 0 (the offset DAC's group holds sign 1, magnitude 16, because its units carry no current at code 0) and nulls the output with a DC source at the input at tt (2.5 V, 27 C, 1.8 V), at each corner's process and supply at 27 C, at the corner itself, and at the corner with the input common mode at 1.9 V. The correction is the nominal DAC's step at sign 1, magnitude 16. A sample whose code nulls it at tt keeps, at another condition, the group's offset there less the group's offset at tt times the correction's ratio. The table gives the spread (rms over the samples) of that remainder, which is what the trimmed offset of a population sees from each group.

8 samples a group, seeds 7100 to 7107.

Correction
----------

================  ===========  ===========
condition         step a code  ratio to tt
================  ===========  ===========
tt                0.8383 mV    1
ss, 2.25 V, 27 C  0.9677 mV    1.1544
slow_cold         0.9037 mV    1.0780
slow_cold, 1.9 V  0.9113 mV    1.0871
ff, 2.75 V, 27 C  0.7076 mV    0.8441
fast_hot          0.8234 mV    0.9822
fast_hot, 1.9 V   0.8270 mV    0.9865
================  ===========  ===========

Remainder after the correction
------------------------------

Offsets in mV (rms over the samples). The first column is the group's own offset at tt.

=====================================  =====  ================  =========  ================  ================  ========  ===============
group                                  tt     ss, 2.25 V, 27 C  slow_cold  slow_cold, 1.9 V  ff, 2.75 V, 27 C  fast_hot  fast_hot, 1.9 V
=====================================  =====  ================  =========  ================  ================  ========  ===============
input pair HBTs                        7.127  0.019             0.038      0.051             0.070             0.113     0.151
input pair degeneration                0.000  0.000             0.000      0.000             0.000             0.000     0.000
stage-1 loads and collector resistors  0.179  0.049             0.041      0.057             0.042             0.041     0.026
make-up sources                        0.205  0.055             0.045      0.062             0.057             0.054     0.032
input pair tails                       0.064  0.010             0.003      0.003             0.009             0.010     0.009
stage-1 clamp and loop                 0.001  0.001             0.001      0.001             0.001             0.001     0.000
offset DAC                             0.045  0.002             0.006      0.006             0.001             0.008     0.008
gain pair HBTs                         1.736  0.170             0.326      0.371             0.136             0.134     0.111
gain pair resistors, tails, clamp      0.121  0.007             0.021      0.023             0.005             0.015     0.014
output pair                            0.497  0.063             0.083      0.090             0.044             0.013     0.010
ladder, bias, level shifters           0.006  0.005             0.001      0.001             0.002             0.000     0.001
all                                    7.125  0.195             0.340      0.398             0.191             0.182     0.159
=====================================  =====  ================  =========  ================  ================  ========  ===============

Ratio of each group's offset to its offset at tt
-------------------------------------------------

A group that the correction follows has the correction's ratio.

=====================================  ================  =========  ================  ================  ========  ===============
group                                  ss, 2.25 V, 27 C  slow_cold  slow_cold, 1.9 V  ff, 2.75 V, 27 C  fast_hot  fast_hot, 1.9 V
=====================================  ================  =========  ================  ================  ========  ===============
input pair HBTs                        1.154             1.079      1.092             0.835             0.997     1.007
stage-1 loads and collector resistors  0.881             0.855      0.775             1.076             1.204     1.124
make-up sources                        1.412             1.272      1.378             0.572             0.719     0.855
input pair tails                       1.004             1.116      1.127             0.988             0.845     0.852
offset DAC                             1.130             1.193      1.204             0.858             0.857     0.861
gain pair HBTs                         1.252             1.266      1.300             0.766             0.905     0.923
gain pair resistors, tails, clamp      1.182             1.249      1.279             0.833             0.866     0.880
output pair                            1.281             1.244      1.268             0.755             0.955     0.967
all                                    1.165             1.102      1.117             0.825             0.980     0.991
correction                             1.154             1.078      1.087             0.844             0.982     0.987
=====================================  ================  =========  ================  ================  ========  ===============

Command
-------

::

   python3 benches/offset_diagnosis.py --samples 8 -j 2
