Trimmed offset over a population
================================

This page is written by ``benches/population.py`` (``make population``) from its last run at each corner. Do not edit it by hand.

The trim bench finds each sample's code at tt, 2.5 V and 27 C and holds it at the corner's process, supply and temperature at input common modes of 1.7, 1.8 and 1.9 V. The trimmed offset of a sample is the largest of those three magnitudes, and its drift is the larger slope from 27 C to -40 C or 125 C at the corner's process. The samples use their own seed, not the sign-off's seeds 1 to 30. Every cell with a layout in signoff/boostif.toml (the input pair core, the DAC units, the ladder, the gain pair core and the output pair core) is the netlist extracted from its drawing, and every other block is a schematic.

The design target is a worst trimmed offset under 1.2 mV over 300 samples at slow_cold and fast_hot, against the specification's limit of 1.5 mV.

Results
-------

=========  =======  =============  ===========  ===========  ===========  ===============  =================  ======
corner     samples  worst trimmed  over 1.0 mV  over 0.5 mV  worst drift  untrimmed sigma  untrimmed largest  failed
=========  =======  =============  ===========  ===========  ===========  ===============  =================  ======
slow_cold  300      1.328 mV       9            84           8.08 uV/C    7.04 mV          21.98 mV           0
fast_hot   300      0.850 mV       0            36           5.43 uV/C    6.37 mV          19.83 mV           0
=========  =======  =============  ===========  ===========  ===========  ===============  =================  ======

slow_cold
~~~~~~~~~

The worst sample is 170145, at sign 1, magnitude 5, with +5.64 mV untrimmed. It leaves 1.029, 1.173 and 1.328 mV at common modes of 1.7, 1.8 and 1.9 V. The largest drift is in sample 170150. The untrimmed offset has a mean of +0.15 mV.

The run took 80 minutes on 8 cores, about 2.13 core-minutes a sample. signoff sim exited with 1. Note that away from tt it always ends non-zero, because the row on the crossings of the box (offset_trimmed_cross) is read only at the search corner and so has no value here, and the drift row is missed by any sample over 5 uV/C.

::

   signoff sim signoff/boostif.toml trim --corner slow_cold --samples 300 --seed 17 -j 8 --out build/population/slow_cold


fast_hot
~~~~~~~~

The worst sample is 170078, at sign 0, magnitude 2, with -2.50 mV untrimmed. It leaves 0.850, 0.805 and 0.754 mV at common modes of 1.7, 1.8 and 1.9 V. The largest drift is in sample 170019. The untrimmed offset has a mean of +0.11 mV.

The run took 51 minutes on 8 cores, about 1.37 core-minutes a sample. signoff sim exited with 1. Note that away from tt it always ends non-zero, because the row on the crossings of the box (offset_trimmed_cross) is read only at the search corner and so has no value here, and the drift row is missed by any sample over 5 uV/C.

::

   signoff sim signoff/boostif.toml trim --corner fast_hot --samples 300 --seed 17 -j 8 --out build/population/fast_hot
