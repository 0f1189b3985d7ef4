Trimmed offset over a population
================================

This page is written by ``benches/population.py`` (``make population``) from its last run at each corner. Do not edit it by hand.

The trim bench finds each sample's code at tt, 2.5 V and 27 C and holds it at the corner's process, supply and temperature at input common modes of 1.7, 1.8 and 1.9 V. The trimmed offset of a sample is the largest of those three magnitudes, and its drift is the larger slope from 27 C to -40 C or 125 C at the corner's process. The samples use their own seed, not the sign-off's seeds 1 to 30. The core and the DAC units are the extracted netlists of the drawn cells, and every other block is a schematic.

The design target is a worst trimmed offset under 1.2 mV over 300 samples at slow_cold and fast_hot, against the specification's limit of 1.5 mV.

Results
-------

========  =======  =============  ===========  ===========  ===========  ===============  =================  ======
corner    samples  worst trimmed  over 1.0 mV  over 0.5 mV  worst drift  untrimmed sigma  untrimmed largest  failed
========  =======  =============  ===========  ===========  ===========  ===============  =================  ======
fast_hot  30       0.571 mV       0            2            5.52 uV/C    7.21 mV          20.78 mV           0
========  =======  =============  ===========  ===========  ===========  ===============  =================  ======

fast_hot
~~~~~~~~

The worst sample is 170015, at sign 1, magnitude 3, with +3.05 mV untrimmed. It leaves 0.517, 0.545 and 0.571 mV at common modes of 1.7, 1.8 and 1.9 V. The largest drift is in sample 170019. The untrimmed offset has a mean of -1.60 mV.

The run took 9 minutes on 2 cores, about 0.58 core-minutes a sample. signoff sim exited with 1. Note that away from tt it always ends non-zero, because the row on the crossings of the box (offset_trimmed_cross) is read only at the search corner and so has no value here, and the drift row is missed by any sample over 5 uV/C.

::

   signoff sim signoff/boostif.toml trim --corner fast_hot --samples 30 --seed 17 -j 2 --out build/population/fast_hot
