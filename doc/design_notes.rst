Design notes
============

Each entry records a failure met while designing enkbuffer, with its cause and the fix. Figures are from the
schematic, either from ``signoff sim`` runs of the bench named or from block-level transients and operating points
run while designing, as each entry says.

Folding cascodes could not be biased at 1.6 V
---------------------------------------------

With pfet_01v8 cascodes (M3C, M4C), VBPC had to sit at or below ground at ss_cold. The folding node is about
1.2 V there, and the standard PMOS needs a VSG of about 1.3 V with its source 0.4 V below its well. The cascodes
are now pfet_01v8_lvt (W 20 um, L 1 um), and VBPC comes from a low-Vt PMOS diode, so the two thresholds cancel.
The folding sources keep 0.119 V or more beyond saturation at every corner (bench optable, in the operating-point
table).

Core currents off by 10 to 15%
------------------------------

The first core used wider fingers than the bias units it mirrors (M9 in 10 um fingers against the 5 um unit, the
tail and the folding sources likewise), so narrow-width effects made M9 carry 137 uA instead of 160 uA at tt (operating point of a bias-cell block
testbench with the core's mirror devices as loads).
Every mirror device now repeats its unit finger: M9 and M11 in 5 um fingers, the tail in 2 um fingers and the
folding sources in 4.5 um fingers.

Zero too low at the hot corners
-------------------------------

The first sizes (MZ W 8 um, M12 W 4 um, stage 2 at 160 uA) gave wz / wu from 1.36 (ff_hot) to 1.90 (ss_cold)
(bench optable) and a phase margin of 58 deg into 20 pF at ff_cold (bench loop). Stage 2 now runs at 200 uA (40 units, K = 10 for
the replica), M12 is W 6 um and MZ W 12 um, and CC grew from 3.2 to 3.6 pF. wz / wu is now 1.63 to 2.26 and the
margin into 20 pF is 64.6 deg or more. The spread of wz / wu is wider than the 1.7 to 2.3 band of the plan,
because gm1 of the near-weak-inversion pair and RZ follow temperature differently; ff_hot stays 0.07 below it.

Mirror and replica headroom under 0.1 V
---------------------------------------

The first VBNC left M7 only 0.04 V beyond saturation, and the replica stack left M11 0.06 V at ss_hot with
VIN 1.3 V. The mirror cascodes were widened to W 20 um so their VDS,sat is small, the VBNC diode was set to
L 4 um, and M12 was widened so that its VEFF and with it VZ came down. Every headroom item now holds 0.1 V or more
at all five corners.

Slow start-up pull-up without a model
-------------------------------------

A pfet_01v8 of W 0.42 um and L 40 um has no model bin in the kit ('could not find a valid modelname'). The weak
pull-up of the start-up circuit is now L 20 um with its gate on VBN, so it nearly turns off once the bias runs.

Test-bus PMOS leakage
---------------------

A low-Vt PMOS of near minimum length in TG_OUT leaked about 3 uA at ff_hot (block-level transient of the cell). It is now L 1 um, which leaves 56.5 nA
of off leakage at ff_hot (row atb_isolation).
