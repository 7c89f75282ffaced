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
pull-up of the start-up circuit is now L 20 um. Its gate sits on VSS (see Device voltages through power-down), and it
draws under 1 uA into MS2 while the bias runs.

Test-bus PMOS leakage
---------------------

A low-Vt PMOS of near minimum length in TG_OUT leaked about 3 uA at ff_hot (block-level transient of the cell). It is now L 1 um, which leaves 56.5 nA
of off leakage at ff_hot (row atb_isolation).

Layout of the core
------------------

The entries below were met while drawing refbuf_core with its layout script (layout/core.py and layout/trim.py today). Each DRC and LVS figure is from
``signoff run signoff/refbuf_core.toml --only drc,lvs`` on the GDS of that moment, or, where it says so, on a small
test layout drawn with the same functions before the core.

Tap contacts at the ring corners (test layout). Magic's licon.7 asks for 0.12 um of tap beyond a contact in one
direction. The top and bottom stripes of a tap ring first had their end contacts 0.06 um from the outer corner,
which gave eight errors. The contacts now start 0.2 um from the ends of every stripe.

Strap ends. A metal 2 strap that ended at the last strip left 0.07 um of metal 2 beyond the via1 of that strip,
against 0.085 um on two adjacent edges (KLayout m2.5, Magic met2.5). Every strap now runs 0.16 um past its end
strips.

Implants of neighbouring rings. With 0.5 um between the tap rings of the pair and of the mirror, their p implants
came 0.25 um apart against 0.38 um (psdm.1). The rings are now 1 um apart.

Poly-contact implant of the diode ties. M13 and the dummy beyond it tie their gates to the VA strip between them,
and their npc boxes came 0.25 um apart against 0.27 um (npc.2). The npc of a tie now covers the strip it ties
to, so the two merge.

VDD shorted to OUT. The first supply via stacks sat at the middle of the right side of each PMOS tap ring, where
the OUT and VZ straps of the load row and the FB strap of the folding sources cross the ring in metal 2, and LVS
reported VDD and OUT shorted. Each supply stack now sits at the height of its row's own supply strap, and the
cascode ring's stack below the row.

Two via stacks in one place. Where a metal 2 ring via and a metal 3 stack were placed at the same spot with pads
of different sizes, their via1 arrays overlapped into cuts longer than 0.15 um (via.1a_b, 16 places). Only one
stack is drawn at each spot now.

RT wiring of the trim reference. Once the reference loop was compensated at G, RT became the node of the loop's
second pole. The first drawing kept the RT wire of the Miller capacitor's time: metal 3 from the amplifier's gate
across to x 19.8 um, down past the pass devices, and back along their drain strap in metal 2. Magic extracted
8.8 fF of wiring on RT, and RT overshot by 10.2% at ff_cold against the row's 10%
(``signoff sim signoff/refbuf.toml trim --corner tt,ss_hot,ff_cold``, extracted core). One-off runs of the same
bench with ``--schematic``, its probe renamed to the schematic's node, gave 1.8% as drawn in the schematic and
10.1% with 9 fF added from RT to ground, so the wire was the cause. RT now leaves the top of the pass drain strip
straight up in metal 3 and runs across to R_T, which leaves 6.7 fF and an overshoot of 8.6% at ff_cold.
Cut into its three branches in a one-off extraction, the drain side carried 3.2 fF, the R_T side 2.2 fF and the
gate side 1.4 fF, each with its device's strip, head or bar, and a trial with the long runs in metal 4 took off
only 0.07 fF. More margin therefore had to come from the loop itself. The zero resistor is now 12 um long
instead of 8 um (about 12.6 kOhm against 8.7 kOhm, worked by hand from the sheet resistances of the kit's model
card), which puts the zero lower and leaves an overshoot of 5.3% at ff_cold, from ``signoff sim
signoff/refbuf.toml trim`` at the five corners on the extracted core. The units' gate line NG, which sets the DAC
current, is then within 0.20% of its step 200 ns after a step of VIN (ss_hot). A larger MIM would have
damped the loop as well but left no room for the resistor beside it.

Rows after extraction
---------------------

With the core extracted (capacitance only, 602 fF of wiring in all, 26 fF of it on X1), every transistor row of
the whole buffer stays met (``signoff run signoff/refbuf.toml``). The figures that moved most, from the schematic
with estimated wire loads to the extracted core: start-up at ss_cold from 1.83 to 2.02 us, the slowest step from
139.8 ns (ss_hot, 2 pF, up) to 144.2 ns (ss_hot, 20 pF, down), the unity-gain frequency at ss_cold from 10.38 to
10.07 MHz, and pm_20p at ff_cold from 64.6 to 64.2 deg, which widens the stretch spread pm_spread_20p_deg from 10.9
to 11.8 deg. The worst offset of the mismatch run moved from 5.39 to 4.19 mV, because Magic extracts every finger
as a device of its own, so each finger takes its own draw; the gate areas, and with them the expected sigma, are
unchanged.

Model against the transistors
-----------------------------

The equations of the plan alone (tail-limited stage 1, one stage-1 pole, RZ = K / gm8, M8 against I9) leave out
an effect that moves the extracted core's settling into 10 pF by about 10 ns at tt. The bias line VBP is not
stiff: a step on OUT couples onto VBP through the gate-drain capacitance of the 40 fingers of M9, M9's current
dips for about 60 ns, and the loop corrects the dip slowly, so the output keeps a tail of 66 to 83 uV. With the
five bias lines held by ideal sources in a one-off transient, the core settled in 77.1 ns up and 87.6 ns down,
and with the bias cell in 66.4 and 76.9 ns. The model therefore carries the coupling (its share HBP and recovery
time TBP are measured by the model bench on an AC run), together with M8 in square law and MZ as a triode
channel, and agrees within 3.7% (``signoff sim signoff/refbuf.toml model --corner tt``). The tail sits close to
the 100 uV band of the settling rows. It stays inside the band in every row that is run, so VBP has no
decoupling capacitor. If a later change lifts the tail above 100 uV, the settling time will jump by tens of
nanoseconds.

The stage-1 pole is also lower than the plan's 100 to 300 MHz: 78 MHz on the INN path (the loop's own) and
95 MHz on the INP path, from the model bench's AC runs at tt.

Register in Icarus and in ngspice
---------------------------------

Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is known. The logic testbench
checks ``(^{...}) !== 1'bx`` instead.

The adc_bridges of the mixed-signal bench use one threshold at VDD/2. With separate low and high thresholds each
sclk edge would pass through an unknown state, and Verilog counts both 0 to X and X to 1 as rising edges. d_cosim
also needs a timescale, which the RTL does not carry, so ``make cosim`` compiles the register with a command file
that sets 1 ns / 1 ps.

Offset trim
-----------

The entries below were met while designing refbuf_trim. Unless an entry says otherwise, its figures come from
``signoff sim signoff/refbuf.toml trim --schematic --at temp=27 --at vdd=1.8`` at the corner named, with the
whole buffer from its schematics.

NMOS pass device out of headroom. A follower with its source on R_T needs its gate one VGS above VIN, and its
source sits 1.2 to 1.3 V above its body. With the gate tied to the 1.6 V supply at ss_cold (-40 C), an
nfet_01v8_lvt follower lifted R_T's top only to 0.89 V (W 8 um, L 4 um) or 0.96 V (W 40 um, L 1 um) in a one-off
operating point, against the 1.3 V it must reach. The pass device is a low-Vt PMOS in common source instead, and a
second PMOS on the same gate copies its current into the unit diode. The two differ in VSD by VIN - VGS of the
diode, which does not depend on the supply. The PMOS inverts, so the amplifier's inputs are swapped against a
follower.

Unit groups drawn as multi-finger devices. The first schematic wrote each binary group as one device with nf
fingers (the 16 units as W 16 um, nf 16). The kit's model treats a multi-finger device differently from single
fingers, so the 16-unit group carried only 15.8 units' current and trim_dnl read 0.21 at ss_cold and 0.27 at
ff_hot, although every unit is drawn alike. Every unit is now its own single-finger device, as Magic extracts
the layout, and trim_dnl is 0.03 at all five corners.

Step 4% high. The first R_T (ten segments of 32 um) gave a step of 0.376 mV at tt. The segments are now 33.5 um
long, and the step is 0.360 mV at tt, 0.364 mV at ss and 0.355 mV at ff.

Ringing reference loop. With a Miller capacitor of 0.5 pF (a 16 x 16 um MIM) across the pass device, a 10 mV
step on VIN made the top of R_T overshoot by 19% at ff_cold (-40 C, 1.95 V, code +31), which is a phase margin
near 50 deg. The right-half-plane zero of the Miller capacitor sits at gm of the pass device over CR and the OTA
runs a long pair (W 1 um, L 8 um) so that its gm stays well below that. With a 22 x 22 um MIM (about 1 pF) the
overshoot is 5.8% in the same transient. With the final amplifier (see the next entry) the top of R_T does not
overshoot at all and settles within 0.2 us. All three were one-off transients on a copy of the trim deck.

Reference amplifier slowed the buffer's settling. The first amplifier had a long input pair (W 1 um, L 8 um)
with its tail on VBN. The row model_settling then read 37.6% on the schematic and 50.3% on the extracted core
(``signoff sim signoff/refbuf.toml model --corner tt``), because the transistors' step into 10 pF slowed from
66 / 77 ns to 138 / 145 ns while the model stayed put. The gate of the pair on INP was the cause. While the top of
R_T catches up with an input step, which takes about 100 ns, the gate-source voltage of that device swings by up
to the step, and its 8 um2 of gate draws the charge through the 5 kOhm source of VIN. In a one-off transient of
the step deck at tt (20 pF, down step, schematic) VIN itself moved by 71 uV 100 ns after the edge, and settling
took 115.0 ns; with the amplifier's INP gate on a fixed 1.2 V it took 92.8 ns, as before the DAC. Moving the tail
onto a local bias fed from VBP did not help (115 ns), so VBN was not the path. The pair is now W 0.42 um, L 2 um
(0.84 um2 of gate) at 0.6 uA a side, with its tail a quarter of a VBN unit. VIN moves by 3 uV at the same
instant, the step settles in 93.7 ns, and model_settling reads 3.9% on the extracted core. The smaller pair
has a threshold sigma of about 6 mV, which moves I_REF by 0.5% in a sample, and the search takes that up.

Step over temperature and supply. The step follows VIN x R1 / R_T and the constant-gm relation of gm1 to 1/R1,
so over -40 to 125 C it stays within 5% of its value at 27 C at each supply at tt. The supply moves it further, by
+4.2% from 1.8 to 1.6 V and by -2.3% from 1.8 to 1.95 V at 27 C, because the bias unit current, and with it gm1,
rises with the supply (there is no room for a cascode in the bias mirror at 1.6 V). Against the step at 27 C and
1.8 V (360.1 uV) the extremes are +9.3% at -40 C and 1.6 V and -5.2% at 125 C and 1.95 V, so the plan's 5% is met
over temperature at each supply but not over temperature and supply together. These figures come from one run of
the trim bench at tt on the extracted cells (``signoff sim signoff/refbuf.toml trim --corner tt --at
temp=-40,27,125 --at vdd=1.6,1.8,1.95 --samples 0``), with the step as the full span over 62. A correction made
at 27 C and 1.8 V therefore leaves up to 9.3% of itself at the cold, low-supply end, about 1 mV of a full-code
correction, which the row trimmed_offset measures on every sample.

A trimmed part missed the settling time. Every step row ran at code 0, where the DAC sinks nothing, so nothing
looked at a trimmed part until a look at other codes (``signoff sim signoff/refbuf.toml step --at trim=...`` on
the extracted core, 20 pF, down step) gave 266 ns at code 8 and 401 ns at code 31 at tt, and 339 and 571 ns at
ss_hot, against 102 and 146 ns at code 0. The correction is I_REF / gm1 with I_REF = V(INP) / R_T, so a 100 mV
step of VIN moves it by 1/12 of itself. With the Miller capacitor CR from G to RT, the pass device MP1 carried
the compensation current of CR besides V(RT) / R_T, and its copy MP2 passed all of it to the units. The DAC
current first jumped by 2.4 to 2.9 times its final change and fell back with CR / gm of the amplifier (about
115 ns at tt and 190 ns at ss_hot), and VOUT followed it. More amplifier current or a smaller CR would have
pushed the right-half-plane zero of CR below the crossover. The loop is now compensated at G instead, by a MIM
from G in series with a res_high_po to VDD, whose zero sits near the pole at RT. MP1 then carries V(RT) / R_T and
the charge of the few tens of fF at RT, and MP2 copies only that.

The capacitor and resistor were sized by a sweep of a trial deck (one transient at code +31 with 10 mV and
100 mV steps of VIN, the whole buffer on its schematics, all five corners). A 26 x 26 um MIM (about 1.4 pF) with
the 8 um resistor below left the top of R_T 3.2% from its final value 200 ns after a step at ss_hot, because the loop then
behaves as one pole at C / (gm_a gm_p R_T). A 14 x 14 um MIM overshot by 11.6 to 16.4% at ff_cold, where the
pole of G's own gate capacitance with the resistor comes close. An 18 x 18 um MIM (about 0.65 pF) with a
res_high_po of W 0.35 um and L 8 um (about 8.7 kOhm) overshoots by 2.3% at most (ff_cold) and leaves 0.014% at
most 200 ns after a step (ss_hot). On the schematic the slowest step over codes -31, -8, 0, 8 and 31 at 2 and
20 pF is then 145.1 ns (ss_hot, 2 pF, code +31), against 140.3 ns at code 0 there, and startup_trim reads
2.68 us at ss_cold. Once drawn, the wiring on RT lowered the overshoot's margin, and the resistor went to 12 um
(see Layout of the core). The rows settle_up_trim, settle_down_trim, trim_ref_overshoot and trim_ref_settle now
hold this at every corner.

A trimmed part still settles a little more slowly at the cold corner. On the extracted core the down step into
20 pF at ss_cold takes 163.0 ns at code +31 against 135.3 ns at code 0 (``signoff run signoff/refbuf.toml``). The
DAC current is not late: in a copy of the step deck that also saved the DAC's nodes, NG was within 1.3% of its
change 100 ns after the edge and within 0.05% at 150 ns. The correction of 0.93 mV that follows VIN arrives
while the main loop is still settling its own step, and its response adds to the loop's tail. On the schematic,
with the reference's input held at a fixed 1.15 V in a one-off run, code +31 settled in 119.3 ns, as code 0
does, against 130.2 ns with the input on INP.

With the new compensation drawn, the extracted netlist holds different devices, so each seed of the mismatch
runs draws a new set of values (``signoff run signoff/refbuf.toml``). The worst untrimmed offset moved from 4.93
to 4.29 mV (RMS 1.84 mV) and the worst trimmed offset from 0.47 to 0.37 mV (ss_cold). pm_20p_trim reads 63.89 deg
at ff_cold and startup_trim 2.85 us at ss_cold.

Carry step under mismatch. The trim bench reads the DAC without mismatch, where every bit weight and the major
carry lie within 0.04 LSB of their ideal. Under mismatch the step between adjacent codes is uneven, most at the
major carry, where the 16 units of bit 4 replace the 15 of bits 3 to 0. ``make trimlin`` steps every signed code
from -31 to +31 in one transient on each of 30 mismatch samples at tt, on the extracted core, and writes
doc/trimlin.rst. In that run the largest step between adjacent codes is 1.64 LSB (sample 6, -16 to -15), the
steps at the major carry span 0.31 to 1.64 LSB (0.11 to 0.63 mV), and the DNL of the carry lies between -0.69
and +0.64 LSB, beyond the 0.5 LSB of the plan in 3 of 30 samples. The step itself (the full span over 62)
spreads from 0.316 to 0.421 mV, a sigma of 7%, mostly from the pass device and its copy, whose currents set
I_REF and the units' current. The search adapts to each sample's own curve, so only the gaps matter. The
untrimmed offset at code 0 has a sigma of 1.78 mV in the same run, and weighting each sample's gaps wider than
0.5 mV with that normal density gives a share of 1.1e-5 of parts whose residual after the search can exceed
0.25 mV (gaps in 3 of the 30 samples), and 1.4e-9 whose offset lies beyond the span. Larger units would narrow
the spread but slow NG in proportion to their gate area, so the units stay as they are and this record stands
in place of a row.

Layout of the DAC. The traps below were met while drawing the DAC into the core, each found by
``signoff run signoff/refbuf_core.toml --only drc,lvs,pex`` on the GDS of that moment.

- Three bit-switch islands 0.6 um apart left their n implants 0.35 um apart against 0.38 um (nsdm.1 in KLayout's
  deck). One n implant now spans all three islands.
- R_T's p implant, drawn the size of its rpm marker, came 0.015 to 0.275 um from the implant of its own tap ring
  (psdm.1). The p implant now covers the whole ring.
- The via stack from the gate bar of the pass devices up to the metal 4 plate of CR left a metal 3 pad of
  0.198 um2 against 0.24 um2 (m3.6 and met3.6). The pad is now 0.53 um tall.
- The 63 units cannot all pair up on shared drain strips in four rows of 16, so one unit beside the LSB unit is
  drawn with its gate on VSS. LVS keeps it as a device because its drain is on D0, so the schematic carries it too
  (XMS0_F). It is off and leaks picoamperes against the 114 nA step.
- Magic extracts each 0.35 um strip of R_T as res_high_po_0p35 with the length of its resistor marker, and the
  sign-off models simulate it as res_high_po of the same width and length, 34.29 kOhm a segment at 27 C. The
  dummy strips at both ends of R_T have both heads on the ring, so each extracts as a resistor from VSS to VSS,
  which LVS drops.

Rows after the trim. With the DAC in the extracted core at code 0, every earlier row stays met in
``signoff run signoff/refbuf.toml``. The supply current rose from 321.3 to 329.5 uA at tt and from 468.1 to
477.4 uA at ff_hot, which is I_REF, its copy and the reference amplifier. The worst untrimmed offset of the
mismatch run moved from 4.19 to 4.93 mV (RMS from 1.67 to 1.94 mV). The amplifier's gate areas did not change,
but the extracted netlist now holds the DAC's devices, so each seed draws a new set of values, and the RMS of 30
samples itself scatters by about 13%. pm_20p at ff_cold moved from 64.21 to 64.12 deg, and 63.91 deg at code
+31 (row pm_20p_trim). FA and FB each carry about 5.5 fF more wiring from the steering pair's wires, alike on
both sides (extraction with and without the DAC's wires).

Noise of R_T. A one-off .noise run of the whole buffer at ss_cold with code +31 (input-referred, 10 Hz to 1 MHz)
lists thermal noise for each of the ten segments of R_T: 0.22 uV RMS each for the body and 0.03 uV for its
contact heads, 0.70 uV RMS for the whole resistor against 34.9 uV in all. The kit gives the resistor no flicker
noise.

Phase-margin spread into 20 pF
------------------------------

The stretch goal holds pm_20p_high - pm_20p, the spread of the phase margin into 20 pF over the five corners, to
10 deg. It is 11.8 deg on the extracted core and 10.76 deg on the schematic, from 65.39 deg at ff_cold to
76.15 deg at ss_hot. Three changes to the nuller were tried on the schematic. Each brought the spread under
10 deg, and each took some margin from another row, so none was kept and the nuller is unchanged.

Most of the spread is the MIM's corner. CC spans 1.778 to 2.231 fF/um2 between the kit's low and high capacitor
corners while the load stays at 20 pF, so p2 / wu is 25% higher at ss than at ff. A hand calculation of the
small-signal loop (X1, Z and OUT with one stage-1 pole, gm1, gm8 and RZ from the operating points below) gives
9.4 deg for the unchanged core and 3.0 deg with CC held at its typical value. No device of the core follows the
MIM's corner the other way, so that part stays. The rest comes from the nuller. One-off operating points of a
copy of the loop deck at each corner (schematic) show RZ gm8 following temperature rather than process, so the
zero sits lowest against wu at the hot corners, which have the most margin, and highest at ff_cold, which has
the least. Each attempt flattens RZ gm8 over temperature at about the same mean.

RZ gm8 in the same operating points, at VIN 1.2 V

=========  ====  =======  ======  =======  ======
Core       tt    ss_cold  ss_hot  ff_cold  ff_hot
=========  ====  =======  ======  =======  ======
Unchanged  4.52  4.21     4.82    4.36     4.90
Attempt 1  4.50  4.57     4.69    4.43     4.54
Attempt 2  4.53  4.64     4.71    4.48     4.57
Attempt 3  4.55  4.44     4.67    4.54     4.67
=========  ====  =======  ======  =======  ======

Attempt 1 made M12 longer than MZ. M12 went from W 6 um, L 1 um to W 12 um, L 2 um, and MZ from W 12 to
14.4 um to bring RZ gm8 back to 4.5 at tt. M12 in saturation at L 2 um has a threshold 21 to 27 mV below that of
MZ at L 1 um and VDS 0, which takes a nearly fixed voltage off VEFF,Z. VEFF,Z is smallest at the cold corners
(86 mV at ss_cold against 193 mV at ss_hot), so RZ rises most there.

Attempt 2 kept MZ at W 12 um and set M12 to W 9.2 um, L 2 um. Attempt 1 had lost loop gain at the hot corners
only. The wider MZ adds junction between X1 and the pocket at VA, and at 125 C that junction loads X1, so MZ was
left alone. The narrower M12 runs at a larger VEFF instead, which costs 4 mV of M11's headroom at ss_hot
(0.103 V against 0.107 V, headroom item 1 of the operating-point table).

Attempt 3 put half of RZ in poly. MZ was doubled to W 24 um in four 6 um fingers, and a res_high_po of R1's kind
(W 1.41 um, L 3.5 um, about 1.1 kOhm at tt) was placed between MZ and the MIM's top plate. gm8 follows 1/R1 in
the constant-gm bias, and R1 gm8 stays between 22.3 and 23.4 over the five corners in the same operating points,
so the poly half holds its share at every corner. M12 was left as it was.

Every figure below is from the schematic, with the bias and test bus as schematics too, from
``signoff sim signoff/refbuf.toml BENCH --schematic --samples 0``: loop, step and func at the five corners,
startup at ss_cold and idle at tt and ff_hot, each run on the unchanged files and on each attempt.

pm_20p in deg (bench loop, 20 pF)

=======  =========  =========  =========  =========
Corner   Unchanged  Attempt 1  Attempt 2  Attempt 3
=======  =========  =========  =========  =========
tt       70.47      70.31      70.50      69.66
ss_cold  72.92      74.84      75.23      73.29
ss_hot   76.15      75.40      75.54      74.49
ff_cold  65.39      65.66      66.03      65.22
ff_hot   67.84      65.88      66.09      65.54
Spread   10.76      9.74       9.50       9.27
=======  =========  =========  =========  =========

Rows whose worst figure moved towards its limit in at least one attempt

======================  ============================  =========  =========  =========  =========
Row                     Bench and corner              Unchanged  Attempt 1  Attempt 2  Attempt 3
======================  ============================  =========  =========  =========  =========
gain_dc (dB)            loop, ss_hot, VIN 1.3 V       94.672     94.619     94.673     94.552
pm_20p (deg)            loop, ff_cold                 65.385     65.660     66.033     65.223
pm_20p_trim (deg)       loop, ff_cold, code +31       65.178     65.444     65.818     65.033
pm_20p_vin (deg)        loop, ff_cold, VIN 1.3 V      64.931     65.154     65.570     64.919
pm_atb_20p (deg)        loop, ff_cold, VOUT on bus    69.654     69.935     70.266     69.646
startup (us)            startup, ss_cold, 1 us ramp   1.8176     1.8193     1.8219     1.8233
supply_current (uA)     idle, tt                      329.453    329.478    329.453    329.453
supply_current_corners  idle, ff_hot                  475.977    475.999    475.960    475.977
======================  ============================  =========  =========  =========  =========

Every other row run gained margin in all three attempts, among them settle_up at ss_hot into 2 pF (140.3 ns
unchanged, 137.1 to 138.7 ns), pm_2p at ff_cold (99.8 deg unchanged, 100.4 to 100.8 deg) and ugf_10p (10.39 MHz
at ss_cold unchanged, 10.44 to 10.51 MHz).

Start-up at ss_cold slowed in all three, by 1.7 to 5.7 ns. Each attempt raises RZ gm8 at ss_cold and so lowers
the zero there, and the step at ss_cold into 2 pF slowed as well (128.2 ns up, unchanged, against 133.6, 134.1
and 129.8 ns), while ss_hot stays the slowest corner. The start-up figure was not traced further. Attempt 1's loss
of 0.05 dB and 0.02 uA follows from the wider MZ and from M11's larger VSD at the lower VZ, since attempt 2, with
MZ unchanged and VZ higher, lost neither. In attempt 3 the doubled MZ adds gate and junction capacitance to X1 and to the node
between MZ and the resistor, which lowers the third pole. The hand calculation left that out and had expected
ff_cold to gain 0.9 deg, and it lost 0.16 deg instead.

None of the three reaches 10 deg without a loss elsewhere, so the stretch goal stays open. The best spread is
9.27 deg (attempt 3), and the smallest cost is attempt 2's, 9.50 deg for 4.3 ns of start-up at ss_cold. The
extracted core has run about 1 deg wider than the schematic (11.8 against 10.76 deg), so each of the three can be
expected above 10 deg once drawn. The mismatch rows, the crossings, the model bench and the extracted core were
not run for any attempt.

Power-down
----------

The entries below were met while adding the EN pin. Unless an entry says otherwise, its figures come from
``signoff sim signoff/refbuf.toml pd --schematic --samples 0`` at the corner named, with the trim code and load
given.

Wake overshoot into 20 pF. With every switch of the plan in place, VOUT overshot its settled value by 52 to
58 mV at tt after each wake into 20 pF, 88 mV at ff_cold and 74 mV at ff_hot, against 12 mV. At 2 pF it stayed
under 0.1 mV. VOUT slews up from 0 V at ITAIL / CC, about 8.3 V/us, and into 20 pF that needs 166 uA of M9's
200 uA plus 30 uA for CC, so M8 is left with a few microamps and X1 sinks about 0.18 V below its rest point. When
VOUT reaches VIN the first stage must lift X1 back through CC, and the output runs on meanwhile. The 100 mV steps
of the step bench never slew this far, which is why the settling rows did not show it.

Two slower bias lines were tried first. A resistor between the VBPF diode and the folding sources' gates
(200 kOhm to 1 MOhm, with the gates' 1.8 pF) still left 11 to 25 mV, because while VBPF is late the folding
sources carry less than the tail, FB collapses, and its recovery at the end of the slew kicks X1 in the same way.
An RC on the tail's gate (1 MOhm and 1 pF) cured code 0, but at code 31 the DAC's 3.4 uA outweighed the tail while
it was still small, and VOUT overshot by 94 to 102 mV and took about 5 us to settle.

The core now wakes on two of its six tail units with the DAC held off. A timer (SS, charged from VBPF by a
W 0.42 um, L 8 um PMOS into an 8 x 8 um NMOS capacitor to VSS, then two inverters) raises FULL about 1.5 us after
the bias lines are up, which switches the other four units to VBN and releases G. At 10 uA the first stage slews
at a third of the rate M9 can follow into 20 pF. With the timer driven from VBPF, the last bias line to wake, the
soft phase covers the slew at every corner, where a first version driven from VBP released the full tail 0.1 us
too early at ss_cold and left 7.1 mV. On the schematic the overshoot is now at most 2.0 mV (ff_hot, 2 pF, code 0)
and the slowest wake 3.01 us (ss_cold, 2 pF, code 31), against 2.09 us there before the change. On the extracted
core (``signoff run signoff/refbuf.toml``) they are 1.92 mV and 3.23 us at the same corners. The timer draws no
current once SS reaches VDD.

Soft start skipped at power-up. The first timer capacitor was a PMOS from SS to VDD. With EN tied high, a supply
ramp carried SS up with VDD through it, so FULL rose about 1 us into the ramp at ss_cold, while VBPF was still
at 1.5 V, and a buffer powered up with EN high woke on its full tail (a copy of the step deck that saved SS, FULL
and VBPF, extracted core, ss_cold). The capacitor is now an NMOS to VSS. It holds less charge below its threshold,
so the charging PMOS went from L 4 to L 8 um to keep the soft phase over the slew: with the NMOS capacitor and
L 4 um the wake into 20 pF overshot by 21.5 mV at ss_cold and 15.1 mV at ff_cold. The start-up now runs through
the soft start too, and startup_trim at ss_cold with a 1 us ramp went from 2.85 to 4.23 us on the schematic.

Trimmed steps slow at ss_cold. On the extracted core the settling of steps at codes -31 and +31 at ss_cold rose to
330 to 387 ns, against 119 to 163 ns before the soft start, while codes -8 and +8 and the other corners stayed
within 150 ns (``signoff run signoff/refbuf.toml``). Each step of VIN moves TAIL by about 70 mV, and through the
Cgd of the four switched tail units it kicked their gate line VBNS up by 2.7 mV. The minimum switch XTS that joins
VBNS to VBN sits near its threshold at ss_cold, so the kick died away over microseconds, and with it the tail
current and gm1 moved. At code 0 that does not show, but at full code the trim's 11 mV shift is the DAC current
over gm1 and moved with it. XTS is now W 2 um, and the steps at codes -31 and +31 settle in 125 to 136 ns at
ss_cold on the schematic (``signoff sim ... step --schematic``).

Model wake 22.7% late. The plan took the model's bias delay T_BIAS from EN's edge until the folding source M4
carries 90% of its current (0.851 us at tt), because it expected stage 1 to wait for VBPF. In this core X1 starts
at VDD, and the pair pulls it down through M4C as soon as the tail conducts, with M4 still off, so VOUT left 0 V at
0.29 us. The model held stage 1 off until 0.851 us and woke in 1.314 us against the transistors' 1.071 us (run
``signoff sim signoff/refbuf.toml model --corner tt --schematic``). T_BIAS now comes from a copy of the two tail
units that run from the wake: the moment it reaches 90% of its current, less the time its final current would take
to carry the charge it has carried by then. That gives 0.580 us and a wake of 1.124 us, 4.9% late, in the same run.

Supply sensitivity of the bias
------------------------------

The unit current IU of the constant-gm bias rises with the supply. gm1 rises with it, and the trim step, the DAC
current over gm1, moves the other way (4.2% from 1.8 to 1.6 V at 27 C in the trim run named under Offset trim). One attempt with cascodes
on MP1 and MN2 made IU flat over the supply range, but the loop bench lost its operating point at three corners and
the start-up slowed, so it was not kept and the bias is unchanged. Every figure below is from the schematics of the
bias, core and test bus, from ``signoff sim signoff/refbuf.toml BENCH --schematic --samples 0`` at the five
corners, each bench run on the unchanged files and on the attempt. The trim bench was not run, because it probes
the extracted core's net names and cannot run with ``--schematic``, so the trim step itself was not measured for
the attempt.

MN2's drain sits at VBP, one VSG of MP2 below VDD, so its VDS follows the supply one for one (0.40 V at 1.6 V and
0.74 V at 1.95 V at tt), and MP1's VSD does the same. MN2 runs in weak inversion (gm/ID about 24 at tt), where the
low-Vt device at L 2 um has a gds/ID of 0.17 to 0.34 per volt from its drain-induced threshold shift, against 0.02
per volt for MP1. The shift is gds/gm, about 11 mV per volt at tt, against the 52 mV across R1, which gives the 20%
per volt that IU shows. MN2 therefore carries about nine tenths of the slope. These device figures are one-off
operating points of the bias cell alone, from the last point of a 15 us transient.

The bench bias measures IU directly. It holds the bias cell alone and one VBP unit whose drain a controlled source
holds at VBP, so the unit carries the diode's current at the diode's own VSD, and it prints iu_ua, the mean over
the last 2 us of a 15 us transient after a 1 us supply ramp. No row reads it. The tap columns are the test bus's
copy of IU (bench atb, figure ibias_ua), one VBP unit sourcing into a tester held at 0.5 V. The tap's own VSD is
VDD - 0.5 V, so its channel-length modulation adds about 1.1 to 1.4% from 1.6 to 1.95 V to what IU does.

IU and its tap copy in uA, from ``signoff sim signoff/refbuf.toml bias --schematic --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.6,1.8,1.95 --samples 0`` and the same command for bench atb

=======  =======  ============  ===========  ===========  ==========
Corner   VDD (V)  Bias, before  Bias, after  Tap, before  Tap, after
=======  =======  ============  ===========  ===========  ==========
tt       1.6      4.744         4.830        4.621        4.703
tt       1.8      4.936         4.839        4.843        4.748
tt       1.95     5.073         4.844        4.996        4.774
ss_cold  1.6      3.542         3.547        3.439        3.443
ss_cold  1.8      3.731         3.556        3.652        3.483
ss_cold  1.95     3.863         3.561        3.798        3.505
ss_hot   1.6      4.931         5.066        4.820        4.950
ss_hot   1.8      5.081         5.074        5.001        4.993
ss_hot   1.95     5.189         5.078        5.126        5.018
ff_cold  1.6      4.833         4.872        4.692        4.730
ff_cold  1.8      5.085         4.884        4.975        4.782
ff_cold  1.95     5.263         4.891        5.174        4.813
ff_hot   1.6      6.648         6.890        6.497        6.729
ff_hot   1.8      6.852         6.902        6.742        6.790
ff_hot   1.95     7.001         6.908        6.917        6.827
=======  =======  ============  ===========  ===========  ==========

From 1.6 to 1.95 V, IU rose by 5.2 to 9.1% unchanged and by 0.23 to 0.39% with the cascodes, most at the cold
corners. The tap copy rose by 6.4 to 10.5% unchanged and by 1.4 to 1.8% with the cascodes.

Longer channels in MP1, MP2, MN1 and MN2 at the same W/L were set aside by hand. MP2 is the VBP diode, which M9,
M11, MP3, MP6 and the tap repeat in 5/1 units, and MN1 is copied by MN4 and MN5 at 20/2, so a longer L there moves
the threshold away from every copy and shifts their currents. Cascodes leave every unit as drawn. Each repeats the
kind and current density of the core's cascode on the same line, so the line's own design sets the voltage left
below it.

- MN2C, nfet_01v8 W 4 um, L 1 um, from VBP to MN2's drain with its gate on VBNC, at the density of the mirror
  cascodes M7C (W 20 um at 25 uA). MN2 keeps 0.15 to 0.30 V of VDS, four times its VDS,sat or more. VBP sits
  only 0.36 V above VSS at ss_cold, and MN2C keeps 0.096 V beyond its VDS,sat there.
- MP1C, pfet_01v8_lvt W 4 um, L 1 um, from MP1's drain to GATE with its gate on VBPC, at the density of the
  folding cascodes M3C. MP1 keeps a VSD of 0.31 V or more against a VSD,sat of 0.12 to 0.22 V.
- R1 from 46 to 42.6 um. At their lower VDS and VSD, MN2 and MP1 set IU 5 to 8% lower at 1.6 V, so R1 was
  shortened until IU at ss_cold and 1.6 V, where the trimmed steps settle slowest and the unity-gain frequency is
  lowest, was back where it was.
- MS4 and MS5, nfet_01v8 W 1 um, L 1 um like MS3, with their gates on SENSE. In the zero-current state VBNC sits
  at VSS, so MN2C is off and MS3's kick no longer lets MN2 pull VBP down. In one-off transients of the bias cell
  with lumped loads for the core's gates, VBP then took 15.6 us after the end of a 1 us ramp at ss_cold to come
  within 5 mV of its final value, against 2.0 us unchanged. MS4 joins VBP to MN2's drain and MS5 lifts VBNC while
  SENSE is high, which brought that to about 2.4 us (4.2 us with MS4 alone). Power-down holds SENSE low, so both
  are off there, and the power-down switches were not changed.

The four devices add about 10 um2 of gate, and R1 loses 4.8 um2 of poly.

The loop bench gave no value in 29 of its 55 runs (all 11 at ss_cold, 8 at tt and 10 at ff_cold), so gain_dc,
ugf_10p, pm_2p, pm_20p, pm_atb_20p, pm_20p_vin and pm_20p_trim were not measured at those corners. The bench takes
its operating point from ``op``. With the attempt, ngspice's Newton iteration, gmin stepping and source stepping
all failed, and its fallback, a transient operating point, left the core with X1 at 35 mV and VOUT at VDD while the
bias sat at its running point (tt, VIN 1.2 V, in a copy of the deck that printed the operating point). In one-off
runs of copies of the loop deck at tt, ss_cold and ff_cold, the unchanged bias converged directly or by gmin
stepping, MP1C alone converged by gmin or source stepping, MN2C alone lost the operating point at ss_cold, and MS5
lost it at tt and ff_cold as well. The transient benches start and run the buffer at every corner, so the loss lies
in the DC solution that the AC bench needs, but the rows could not be measured.

Rows whose worst figure moved towards its limit, from the runs above: startup, pd at tt, ss_cold and ff_hot, step
and loop, and ``signoff sim sweeps/crossings.toml startup --schematic --samples 0`` at the seven crossings

======================  ====================================  =======  =======
Row                     Bench and worst case                  Before   After
======================  ====================================  =======  =======
startup (us)            startup, ss_cold, 1 us ramp           1.853    2.433
startup_trim (us)       startup, ss_cold, 1 us ramp           3.108    3.587
startup (us)            crossings, ss_lowrc_cold, 1 us ramp   1.605    2.292
startup_trim (us)       crossings, ss_lowrc_cold, 1 us ramp   4.013    4.381
wake_up (us)            pd, ss_cold, 2 pF, code 31            2.956    3.293
wake_overshoot (mV)     pd, ff_hot, 2 pF, code 0              1.845    2.169
pd_entry (mV)           pd, ff_hot, 20 pF                     -209.9   -217.1
settle_up_trim (ns)     step, ss_cold, 20 pF, code -31        201.3    202.3
settle_down_trim (ns)   step, ss_cold, 20 pF, code -31        186.3    191.5
gain_dc (dB)            loop, ss_hot, VIN 1.3 V               94.669   94.493
pm_20p (deg)            loop, ff_hot (ff_cold not measured)   67.838   67.484
======================  ====================================  =======  =======

Every start-up stayed well inside its 10 us, the largest move being 1.29 to 2.19 us at ff_1v6_cold. The other rows
run held or gained. settle_up and settle_down at ss_hot into 2 pF went from 140.6 and 139.4 ns to 137.4 and 136.1
ns, psrr_100k at ss_hot from 71.9 to 78.1 dB, supply_current at tt from 329.4 to 320.6 uA, supply_current_corners
at ff_hot from 471.3 to 461.9 uA, function from 0.0298 to 0.0290 mV, atb_ibias_min from 3.439 to 3.443 uA and
atb_ibias_max from 6.917 to 6.827 uA (benches idle, psrr, func and atb at the five corners). atb_vout,
atb_isolation and pd_current at ff_hot held. pd_current_tt read 3.2 nA before and 5.6 nA after, against 0.1 uA, and
over the bench's loads and codes at tt the same figure spans 2.0 to 5.3 nA before and 0.9 to 5.9 nA after.

The attempt was not kept. It made IU flat, but the loop rows could no longer be measured at tt, ss_cold and
ff_cold, and the start-up, the wake and the settling of trimmed steps at ss_cold lost margin. A later attempt must
leave a DC solution that the loop bench's ``op`` finds at every corner. The mismatch rows, the trim, trimsearch,
offset, mixed and model benches, the crossings of the other benches and the extracted core were not run for the
attempt.

Layout of the test bus
----------------------

refbuf_atb is drawn by layout/atb.py with the parts of the core, 26.1 x 13.4 um. The first complete drawing
passed the kit's KLayout deck, Magic's full rules and LVS (``signoff run signoff/refbuf_atb.toml --only
drc,lvs``), so DRC and LVS found nothing to mend. Two points were settled before that run.

- The tap XM8 sits between two dummies on one diffusion, as the bias cell draws its VBP units, so each dummy
  shares a strip with XM8 (tap_source on the left, tap_drain on the right). LVS drops a dummy only when its gate,
  source and drain are one net, so the two are in the schematic as XD1 and XD2, off with their gates at VDD.
- XM7 has two 0.15 um fingers under one gate bar. The poly contact centred on each finger overhangs the poly by
  0.01 um, so the bar is padded by 0.1 um at both ends. The single 0.15 um fingers of the logic are widened to
  0.5 um at their bars, as in the core.

With the cell drawn, its estimated wire loads (55 fF in all: 10 fF on OUT, 30 fF on ATB, 10 fF on VBP and 5 fF
on tap_drain) left the schematic. Magic extracts 64.7 fF of wiring in the whole cell, and the capacitors that
touch OUT, ATB, VBP and tap_drain sum to 3.4, 5.3, 1.6 and 5.6 fF. With the test bus extracted, ``signoff sim
signoff/refbuf.toml atb`` at the five corners gives atb_vout 0.316 mV at ss_hot, atb_ibias from 3.439 uA
(ss_cold) to 6.917 uA (ff_hot) and atb_isolation 56.66 nA at ff_hot. The last ``signoff run
signoff/refbuf.toml``, with the test bus as a schematic with its wire loads, gave 0.316 mV, 3.439 to 6.917 uA
and 56.36 nA.

Tail on VBP
-----------

An output step kicks VBP through the gate-drain capacitance of M9's 40 fingers, and VBP recovers through the
constant-gm loop. The loop holds two nodes. VBP carries about 2 pF of core gate against the conductance of the
MP2 diode, and GATE carries the gate area of MN1, MN2, MN4, MN5 and MS2 against the MN1 diode. The loop's positive
feedback puts its slow pole below that of either node alone. The step bench prints VBP's largest distance from
its final value from 200 ns after the input's mid-edge (step.vbp_tail_uv), and the row vbp_tail holds it to
30 uV at 2 and 20 pF. Unless an entry says otherwise, the figures below are the worst over the bench's ten runs
a corner (2 and 20 pF, codes 0, -31, -8, 8 and 31) from ``signoff sim signoff/refbuf.toml step --corner C
--samples 0``, with the core extracted and the bias from its schematic.

With the bias as it was (one MP2 unit, MN1 W 20 um and MN2 W 80 um at L 2 um, R1 46 um), the tail was 88.0 uV at
tt, 133.0 uV at ss_cold, 177.9 uV at ss_hot, 43.4 uV at ff_cold and 67.7 uV at ff_hot, each at 2 pF and code 31.

Capacitors did not help. Earlier runs of the same bench gave 191 uV at tt with an ideal 2 pF from VBP to VDD and
122 to 132 uV with 2 to 6 pF on GATE, and with 10 pF on VBP, VBP was still 70 mV from its final value at 8 us, when
the first step comes. A capacitor on either node slows the recovery more than it shrinks the kick.

Scaling the MN2 side by n (n MP2 units, MN2 n x 80 um, R1 / n, the same IU) made VBP stiffer. In the same earlier
runs, n = 2 gave 23 uV at tt, 44 uV at ss_cold and 57 uV at ss_hot, and n = 3 gave 16 uV at tt and 37 uV at ss_hot.
The slow pole had moved to GATE, whose gate area grew with MN2.

Attempt 1, not kept, was n = 3 with MN1, MN2, MN4 and MN5 at L 1 um and the same W/L (MN1 W 10 um, MN2 W 120 um in
24 fingers of 5 um, R1 14.82 um). GATE then carries about a quarter of the gate area. The tail was 1.15 uV at tt,
4.76 uV at ss_cold, 8.18 uV at ss_hot, 0.23 uV at ff_cold and 0.55 uV at ff_hot, with IU 4.951 uA at tt
(``signoff sim signoff/refbuf.toml bias``). It draws two more unit currents than the bias before it, and the
supply current at ff_hot was 499.4 uA (bench idle, same netlists), 0.6 uA inside its 500 uA, which left no margin
for the drawn cell.

Attempt 2, kept, is n = 2 at L 1 um. MP2 is two diode units, MN1 is W 10 um in two 5 um fingers, MN2 W 80 um in
sixteen, MN4 and MN5 repeat MN1, and R1 is three segments of W 1.41 um, L 6.84 um in series, which sets IU to
4.929 uA at tt. The gate area on GATE went from 296 to 126 um2. On the schematic with R1 as one 22.84 um resistor
and the wire loads, the tail was 4.49 uV at tt, 13.6 uV at ss_cold, 19.8 uV at ss_hot, 1.13 uV at ff_cold and
2.36 uV at ff_hot. With the bias drawn and extracted (``signoff sim signoff/refbuf.toml step --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``) it is 4.69, 14.9, 20.0, 1.16 and 2.36 uV, and the row vbp_tail
reads 18.9 uV at ss_hot, 2 pF.

Rows whose figure moved, before (``signoff run signoff/refbuf.toml`` with the bias from its schematic, as in the
README's results) and after (``signoff sim signoff/refbuf.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` with the bias extracted)

======================  ============================  ======  ======
Row                     Worst case after              Before  After
======================  ============================  ======  ======
settle_up (ns)          ss_hot, 2 pF                  137.4   142.0
settle_down (ns)        ss_hot, 2 pF                  144.6   141.0
settle_up_trim (ns)     ss_hot, 2 pF, code 31         140.5   149.2
settle_down_trim (ns)   ss_hot, 2 pF, code 31         165.8   150.7
startup (us)            ss_cold, 1 us ramp            3.255   4.583
startup_trim (us)       ss_cold, 1 us ramp, code -31  4.464   5.837
supply_current (uA)     tt                            329.4   333.3
supply_current_corners  ff_hot                        472.7   492.3
wake_up (us)            ss_cold, 2 pF, code 31        3.227   3.164
ugf_10p (MHz)           ss_cold                       10.07   9.79
pm_20p (deg)            ff_cold                       64.10   63.96
psrr_100k (dB)          ss_hot                        71.84   70.68
atb_ibias_min (uA)      ss_cold                       3.439   3.325
atb_ibias_max (uA)      ff_hot                        6.917   7.084
model_wake (%)          tt                            2.59    4.27
======================  ============================  ======  ======

Every row that was run stays met. The settling rows gained at 20 pF and lost at 2 pF. That fits the entry Model
against the transistors, where the core settled more slowly with ideal bias lines than with the bias cell, and
whose 66 to 83 uV tail this replaces. The supply current at ff_hot rose by 19.6 uA, 7.2 uA of it for the second
MP2 unit and the rest because IU at ff_hot rose from 7.00 to 7.17 uA, while it fell at ss_cold from 3.54 to
3.42 uA (bench bias at the corners' own supplies), which costs ugf_10p and atb_ibias_min a little. The devices at
L 1 um also raise IU's supply slope, from 6.9% to 9.2% between 1.6 and 1.95 V at tt (bench bias with ``--at
vdd=1.6,1.95``, on the schematic with R1 in two segments).

The start-up at ss_cold after a 1 us ramp slowed by 1.3 us. A copy of the start-up deck that saved the bias
nodes (ss_cold, code 0, bias extracted) showed SENSE at 1 V 2 us after the ramp began, and VBP falling from 1.42
to 0.5 V over the next 2.5 us while SENSE dipped and recovered once, so the bias ran only about 5 us after the ramp
began. MS3 at W 2 and 4 um instead of 1 um gave 4.65 and 4.80 us in the same copy, so the start-up switch is not
the limit, and the cause was not traced further. Both start-up rows still meet their 10 us. The mismatch rows,
trimsearch, the mixed, offset, noise and glitch benches and the crossings were not run for the change.

The first ``signoff run signoff/refbuf.toml`` with the bias drawn then ran them, and the slower start-up showed in
the trim search. trimmed_offset rose from 0.355 mV (ss_cold, sample 6) to 1.008 mV (ss_cold, sample 30), against
1.5 mV. The search read each code as the mean of VOUT - VIN over the last microsecond of an 8 us transient from a
1 us supply ramp, and at ss_cold a trimmed part now settles about 6.9 us after the ramp begins (startup_trim
5.85 us). In sample 30 VOUT was still 2.2 mV low at 6.8 us, so the reading at the corner's own supply and
temperature caught the end of the start-up. The readings of that run, read again over their last two
microseconds, moved by more than 0.02 mV in 31 of the 295 corner readings and in 10 of the 14 codes of the trim
bench at ss_cold (up to 10.2 mV), and in none of the readings at 27 C and 1.8 V. Both decks now run for 11 us,
and every reading fails unless its last two microseconds agree within 0.02 mV (measure.py, settled_offset_mv).
With them, trimmed_offset reads 0.476 mV at most (ss_cold, sample 2) in the next ``signoff run
signoff/refbuf.toml``, and trim_residual 0.192 mV (ff_cold, sample 15).

Layout of the bias
------------------

refbuf_bias is drawn by layout/bias.py. The entries below were met while drawing it, each found by ``signoff run``
with ``--only drc,lvs`` on a configuration that listed the bias alone.

- The GATE wire from the core row down to the power-down switch XND1 first came straight down the switch column
  and crossed XND1's own gate branch to ENB in metal 2, so LVS found GATE and ENB as one net. The wire now runs
  down beside the power-down block and enters XND1's drain from the side of its source strip.
- A VBP unit alone on its drain strip sits at the end of its diffusion, and the dummy beyond it had its outer
  strip on no net, so LVS counted three PMOS more than the schematic. The outer strip is now joined to its
  neighbour in metal 1, so the dummy is shorted and dropped.
- Via stacks of 0.4 um on the 0.15 um power-down switches came 0.11 um from the next strip's metal 1 (m1.2).
  The drains now take a via1 on the strip and a metal 2 jog to a via2 clear of the row.
- The via stacks up to metal 4 for MS1's gate left metal 3 pads of 0.13 um2 against 0.24 um2 (m3.6), and came
  0.05 um from the VDD spine and too close to the SU wire (m3.2). Those stacks are 0.6 um square now, the one at
  MS1 sits 1 um in from the gate bar's end, and the spine sits 0.9 um right of the last track.
- Metal 2 risers that ended at a via1's centre left it enclosed on one side only (m2.4_a, met2.5). Every riser now
  runs 0.16 um past its end vias.

Layout of the macro
-------------------

The core's INN and INP ports moved from its left edge to its right edge beside OUT before the top cell was
drawn. Each runs from its gate bar of the input pair through a via stack up to metal 4 and along a band below
the Z and FULL wires that holds no other metal 4. The first drawing left the stacks' metal 3 pads at 0.13 um2
against 0.24 um2 (m3.6 in both decks, ``signoff run signoff/refbuf_core.toml --only drc,lvs``), so each pad is
now 0.6 x 0.6 um. With the inputs on the right, pm_core into 20 pF at ff_cold moved from 64.10 to 64.04 deg
(``signoff sim signoff/refbuf_core.toml loop --corner ff_cold``, extracted core).

The top cell refbuf is drawn by layout/top.py. Two slips were found by ``signoff run signoff/refbuf_top.toml
--only drc,lvs`` on the first drawings, and neither shows in DRC, because each is a short within one layer.

- The EN strap rose to the bias's EN port in metal 3 and ran into the bias's VSS rail, which is metal 3 along
  the cell's bottom edge, so LVS found EN and VSS shorted. It rises in metal 2 now, under the rail.
- The five bias lines cross the gap between the bias and the core on metal 3 columns, with metal 2 runs from the
  bias's ports and into the core's. With VBP on the column nearest the bias, the 0.3 um runs of VBNC from the
  bias (at y 121.19) and of VBP into the core (at y 121.03) overlapped over two columns, and LVS found VBP and
  VBNC as one net. The columns are now taken in reverse order, VBP nearest the core, so no run from the
  bias reaches a column that carries a run into the core.

Device voltages through power-down
----------------------------------

The stress bench (``benches/stress.py`` with ``benches/stress.sp``) takes every transistor of the netlist that
sign-off supplies and prints the largest voltage between any two of its terminals, from 1 us before EN falls
while the buffer runs, through 10 us of power-down, to 8 us after EN rises again. It runs with EN edges of 1 ns
and 1 us, at trim codes 0 and +31, into 20 pF, with the bus on 10 MOhm and 30 pF. The 1.8 V devices are rated
for 1.95 V between any two terminals, which is also the top of the supply range. On the macro as it stood before
this entry (``signoff sim signoff/refbuf.toml stress`` at each corner, extracted cells), the worst device of the
four runs was 2.172 V at tt, 2.002 V at ss_cold, 1.921 V at ss_hot, 2.377 V at ff_cold and 2.292 V at ff_hot.
Five nodes were left floating at a rail and pushed beyond it.

- FA and FB had no DC path once M3, M3C and M1 were off, and M3's gate charge lifted them up to 0.43 V above
  VDD as VBPF rose at the entry (ff_cold). Leakage took tens of microseconds to bring them back. An NMOS pull-down
  on each, gated by ENB, was tried first on the schematic: it cured the entry, but FA then floated at VSS at the
  wake until M3 turned on, and the fall of VBPC and VBPF pulled it to -0.15 V (ff_cold). The folding nodes now
  go to VDD in power-down through a W 2 um PMOS each (XPFA, XPFB), on the side where they run. At a 1 ns entry FA
  still rises up to 45 mV above VDD for a few nanoseconds (ff_cold), while M3 gives up its charge.
- SENSE was pulled 0.37 V below VSS at the wake (ff_cold, schematic). When XPS1 closed, MS1's source stepped
  from about 1 V to VDD, and the channel of MS1, 8 um2 of gate, drew its charge from SENSE just as XND4
  released it. A 34 fF capacitor on SENSE left -0.35 V. Moving XPS1 to MS1's drain, and next a series switch in
  MS3's path with SENSE held high in power-down, each moved the kick to VBN through MS1's gate, to -0.18 V at the
  wake. MS1's gate now sits on VSS, XPS1 and XND4 are gone, and MS4 (gated by EN) opens MS3's path to GATE, so
  SENSE stays high through power-down and nothing releases it at the wake. At the entry, a fast fall of GATE left
  MS2's channel charge on SENSE and drove it 0.18 V below VSS at tt, so XND1 is now L 6 um and GATE falls over
  about 0.1 us.
- The inner node of TG_OUT's NAND sat at VSS below EN's device when EN fell, and was left 87 mV under VSS
  (ff_cold) for the whole power-down. EN's device is now the upper one of the stack.
- The drain of the test bus's bias tap floats whenever the tap is off, and XM8 couples it to VBP's rise at the
  entry. In this deck it stayed at 1.71 to 1.76 V, but its level depends on what the bus did before. XM11 holds it
  at VDD while ATB_IBIAS is low, and XM8 then holds its source there too.
- VZ sits near VSS in power-down, and M11's gate, falling 1 V at the wake, pulled it to -0.15 V (ff_hot,
  schematic, once the nodes above were mended). A 4 x 4 um PMOS capacitor from VZ to VDD (XCZ) holds it.

After these changes the worst device is 1.897 V at tt, 1.771 V at ss_cold, 1.670 V at ss_hot, 2.050 V at ff_cold
and 2.035 V at ff_hot (same runs, cells extracted from the new layouts). The row pd_device_voltage holds
tt, ss_cold and ss_hot, whose supply leaves 150 to 350 mV of margin. The same measurement at ff_cold and ff_hot
is the row pd_device_voltage_ff, which stands pending.

At the fast corners the supply is itself 1.95 V, so any node that overshoots a rail by any amount puts more than
1.95 V across some device, and the figure cannot be met by mending floating nodes alone. A copy of the stress deck
that saved every net (ff_cold, 1 ns, code +31, extracted cells) showed what remains. The inverters' outputs ENB
(bias and core) and FULL overshoot their rails by up to 0.1 V for under a nanosecond at EN's 1 ns edges. VBNC and
SS sit 30 mV and 19 mV below VSS for tens of nanoseconds at the wake, after the switches that held them at VSS let
go. FA rises 17 mV above VDD for about 5 ns at the entry. A select cleared while EN is low leaves the inner node of
TG_OUT's NAND below VSS until the next wake, so the NAND's EN device holds more than the supply for the rest of the
power-down, and more than 1.95 V at ff_cold. The stress bench holds the select low throughout. Three attempts are
recorded above: the holds and pull-ups (worst of ff_cold 2.43 V down to 2.13 V on the schematic), the slow release
of GATE (2.00 V), and the capacitor on VZ with the drawn layouts (2.050 V extracted). Each attempt only moved the
residue to another node, and a release or a logic edge that never passes its rail is not possible with finite
drive, so the row is held as pending with its best figure, 2.050 V at ff_cold.

The changes also moved other rows (``signoff run signoff/refbuf.toml`` on a clean clone of commit 05a6352, against
the run of commit b0c1be1, extracted cells in both). With SENSE high in power-down and MS1 always on, the start-up
after a 1 us ramp at ss_cold fell from 4.60 to 1.26 us (startup) and from 5.85 to 2.51 us at code -31
(startup_trim). MS1's current adds 0.7 uA at ff_hot (supply_current_corners, 492.3 to 493.0 uA). The power-down
current at ff_hot rose from 0.709 to 0.750 uA (pd_current, limit 1 uA), and at tt at code +31 from 2.4 to 13 nA,
because the pull-up on FB now holds the DAC's off units across most of the supply. The slowest wake at ss_cold fell
from 3.16 to 2.58 us, and the largest wake overshoot rose from 1.74 to 2.26 mV (ss_hot, 2 pF, code 0). The tail
on VBP fell from 20.0 to 15.4 uV (vbp_tail, ss_hot, 2 pF), pm_20p at ff_cold moved from 63.91 to 63.88 deg and
atb_isolation at ff_hot from 56.66 to 56.62 nA. The mismatch rows moved more than the nominal circuit explains.
mc_offset reads 3.42 mV at worst (ss_cold) against 2.62 mV, and trimmed_offset 0.550 mV against 0.476 mV, both well
inside their limits of 10 and 1.5 mV. The new devices take mismatch draws of their own from each fixed seed, which
most likely gives every sample other draws, but this was not traced device by device.
