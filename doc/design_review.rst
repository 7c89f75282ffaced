Design review
=============

The plan of enkbuffer was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported each fault with its failing case. A second review of the plan added
two cases on the test bus and the test-mode register (C1 and C2). The table keeps each finding, its severity, the
fix and the run that now covers it.

Unless a row says otherwise, the figures of the rows R1 to Q9 and P1 to P5 come from the run ``signoff run
signoff/refbuf.toml`` of commit 7c6c812, which simulated the core as extracted from its layout (capacitance only)
with the bias and test-bus cells from their schematics, and from the operating-point table of that time (``make
optable``, ``doc/operating_point.rst``). The rows Q4 to Q6 and V1 come from the runs of the whole macro drawn at
commit b0c1be1: ``signoff run`` on signoff/refbuf.toml, refbuf_core.toml, refbuf_bias.toml, refbuf_atb.toml and
refbuf_top.toml, with the bias, core and test bus extracted. The row V2 comes from the same runs of the macro as it
stands, whose results table is in the README. The layout cases L1 to L5 come
from a second review of the plan for the drawn core, the model, the register's benches and the datasheet. The
trim cases T1 to T3 come from a third review, of the plan for the offset trim. The cases Q1 to Q9 come from a fifth
review, of the trim at speed and the whole macro drawn, and Q8 of the same review with the cases P1 to P4 of the
fourth, of the power-down. The runs of the power-down also met a case that no review had found, the overshoot of
a wake into 20 pF, which is P5. The tail on VBP (V1) is a case of the plan for the drawn macro, whose
planned fix the runs showed wrong. The voltages across devices through a power-down (V2) are a case that no
review had found, met on the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and the measured figure
   * - R1
     - At 1.6 V and ss_hot the constant-gm bias gives the PMOS its largest overdrive, so an M9 sized at ss_cold
       leaves saturation at VOUT 1.3 V and stage 2 loses gain.
     - blocks gain_dc
     - M9 (and every VBP device) is sized for VSD,sat under 0.2 V at ss_hot (40 unit fingers of W 5 um, L 1 um).
       Every headroom item is checked at all five corners.
     - Operating-point table: M9 margin 0.105 V at ss_hot and VIN 1.3 V. Row gain_dc: worst 94.6 dB at ss_hot,
       VIN 1.3 V. Row function: worst 0.031 mV (ss_hot).
   * - R2
     - With the zero at 1.2 wu, a 2 pF load settles slowest (a closed-loop pole at wu / (1 + k)) and misses
       250 ns at ss_hot.
     - close to blocking settle_up and settle_down
     - The zero is placed near 2 wu (RZ gm8 of 4.5 by the replica sizes). CC is 3.6 pF, so gm1 / CC keeps the
       crossover at 10 MHz or more into 10 pF at ss_cold.
     - Operating-point table: wz / wu from 1.64 (ff_hot) to 2.24 (ss_cold), 1.91 at tt. Rows settle_up and
       settle_down at 2 and 20 pF, every corner: worst 137.5 ns (ss_hot, 2 pF) and 144.2 ns (ss_hot, 20 pF).
       Row pm_20p: 64.2 to 76.0 deg, a spread of 11.8 deg against the 10 deg stretch goal.
   * - R3
     - 40 uA folding sources at a small overdrive have a gm above gm1, so they and the mirror dominate the offset.
     - can block mc_offset
     - The folding sources have their own line VBPF at about 0.3 V of overdrive and 108 um2 each. The pair and
       the mirror devices have 40 um2 each.
     - Row mc_offset (30 samples, ss_cold): worst 3.37 mV, RMS 1.54 mV (from spec/values.csv of the run). The
       operating-point table gives the breakdown at ss_cold: 0.86 mV for the pair, 0.47 mV for the folding
       sources and 0.56 mV for the mirror, one side each, referred to the input.
   * - R4
     - The replica stack VGS13 + VGS12 + VSD,sat11 does not fit in 1.5 V at ss_cold with body effect on M12, so
       M11 leaves saturation and RZ rises.
     - loses margin, can break the zero
     - M12 and MZ sit in one isolated p-well with its body at VA, in the first netlist. M12 is W/L 6 so its VEFF
       stays small.
     - Operating-point table: M11 margin 0.125 V at ss_cold and 0.108 V at ss_hot. Rows pm_2p and pm_20p at
       ss_cold: 101.8 and 73.1 deg.
   * - R5
     - VA sits above V(X1) because M8 and M13 run at different VDS, so RZ comes out low and wz / wu moves with VIN.
     - loses margin
     - No change was needed: VA - V(X1) stays under 10 mV, so L8 and L13 keep 0.5 um.
     - Operating-point table: VA - V(X1) from 2.8 mV (ss_hot, VIN 1.1 V) to 7.9 mV (ff_hot, VIN 1.3 V); wz / wu
       moves by 0.06 at most over VIN. Row pm_20p_vin (20 pF, VIN 1.1 and 1.3 V, every corner): worst 63.8 deg
       at ff_cold, VIN 1.3 V.
   * - R6
     - MZ leaves triode when the tail current steers through CC during slewing, so X1 takes an extra excursion
       that differs for up and down steps.
     - loses margin on settling and model_settling
     - VEFF,Z is kept near 2 ITAIL RZ by the size of M12. At ss_cold it is 0.085 V against 0.091 V, 6% short of
       the target. No further change was made, because a smaller M12 costs replica-stack margin at ss_hot, and
       MZ still holds VDS at half its VEFF there.
     - Operating-point table (ratio 0.94 at ss_cold, 1.09 to 1.27 elsewhere). Rows settle_up and settle_down at
       ss_cold: 126.4 and 125.3 ns at 2 pF. The model carries MZ as a triode channel whose curvature the model
       bench measures on the extracted fingers, and model_settling is 3.82% at tt.
   * - R7
     - On a 100 us ramp the buffer holds VIN before the ramp ends, so a start-up figure taken from the end of the
       ramp goes negative.
     - blocks startup
     - t_ready_us is the last entry of VOUT into 2 mV of VIN less tramp, clamped at 0. The run lasts tramp + 20 us
       and prints nothing if VOUT ends outside the band.
     - Row startup at tramp 1 us and 100 us, every corner: 0 at 100 us, worst 3.26 us at ss_cold after a 1 us
       ramp, which includes the core's soft start. The unit tests of benches/measure.py cover the clamp and the missing figure.
   * - R8
     - The 2 mV of the function rows is used up by the gain error over the input range plus the systematic offset.
     - loses margin
     - The loop gain is kept far above 60 dB.
     - Row gain_dc: 94.6 dB or more. Rows function_tt and function: 0.010 mV at tt and 0.031 mV worst.
   * - R9
     - If the model reads RZ or the zero from the faulted core, the planted MZ gate fault moves the model and the
       transistors together and goes unseen.
     - fails the faults check
     - The model takes RZ from the tracking law, K = 4.56 typed in from the drawn sizes, and only gm1, gm8, CC,
       C(X1), the gains, the stage-1 pole, the currents and the overdrive of MZ (which does not depend on its
       width) from block simulations at the corner.
     - The fault model_mz_one_finger fails model_settling at 45.5% (L1), because the model keeps K while RZ gm8 of
       the extracted core becomes 9.04.
   * - R10
     - The function rows set no load, and the usual default of 10 pF would not test 20 pF.
     - cosmetic
     - The func bench keeps its own default of 20 pF.
     - Row function_tt (benches/func.sp, cload 20p).
   * - R11
     - With the textbook naming the loop closes positive feedback and latches.
     - blocks everything
     - M2 takes INP and folds into the X1 side; M1 takes INN and folds into the mirror's diode side.
     - Row function_tt met at tt. benches/measure.py refuses a loop gain whose low-frequency phase is not near 0,
       so a swapped pair fails every loop row.
   * - R12
     - The work exceeds three sessions as first ordered.
     - schedule
     - The pocket, the zero and the bias lines were settled in the plan. The bias and test-bus cells were
       designed in parallel with the core.
     - Every part is built. The core is drawn (L1 to L5 below), and the model, the register with its flow and the
       datasheet are in place. Nothing is left on the pending list.
   * - C1
     - No bench turned on a test-bus gate, so a swapped or dead gate passed every row. At 1.6 V, ss, -40 C with
       VOUT at 1.2 V an NMOS pass device is off and a standard PMOS barely conducts.
     - blocks the test bus
     - TG_OUT uses a low-Vt PMOS (W 10 um, L 1 um) with a low-Vt NMOS. The project adds binding rows at every
       corner: each control high in turn into a 20 pF bus, isolation with both low, and stability with the bus
       switched onto the output.
     - Rows atb_vout (worst 0.32 mV, ss_hot), atb_ibias_min and atb_ibias_max (3.44 uA at ss_cold to 6.98 uA
       at ff_hot), atb_isolation (worst 56.5 nA, ff_hot) and pm_atb_20p (worst 68.6 deg, ff_cold).
       The planted fault atb_gate_swapped (TG_OUT's gate and complement swapped) fails atb_vout
       (145 mV at ss_cold, 144.6 mV or more at every corner).
   * - C2
     - The reset release is synchronised to sclk, so the first two sclk edges after rst_n rises only release the
       reset. A tester that sends data on the first edge loses the two top bits it shifts in.
     - blocks trim read-back and the bus select
     - The register's description (the page Test-mode register, section Reset) requires two sclk edges with sle
       low after reset release before the first data bit, and the logic bench uses exactly that sequence.
     - Row logic_bench: failures = 0 in the logic bench, which uses the two edges before every word and also
       checks that a word sent without them loses its first two bits. The mixed-signal bench uses the same
       sequence at every corner (L4).
   * - L1
     - Tying MZ's gate to VDD removes the zero, and the faulted loop into 10 pF settles about as fast as the healthy
       one, so a model fault built that way passes unseen and uses most of the 15% of model_settling.
     - blocks the faults check
     - The model gets one equivalent stage-1 pole from the block simulation, and its planted fault raises RZ
       instead (MZ drawn as one 6 um finger, RZ gm8 near 9).
     - Row model_settling: 3.69% at tt (model bench, the model against the extracted core). The planted fault
       model_mz_one_finger (MZ as one 6 um finger in the schematic and the layout script, ``build = "make
       layout"``) raises RZ gm8 of the extracted core to 9.04 while the model keeps 4.56, and model_settling
       fails at 45.5% against the limit of 15%.
   * - L2
     - Once the core is extracted, a fault that patches only src/refbuf_nuller.spice changes nothing that the rows
       simulate, and a patch to the layout script alone leaves the copied GDS as it was.
     - blocks the faults check
     - A fault on the drawn core patches its layout script (and the schematic where LVS must still match) and
       has ``build = "make layout"``.
     - The fault m8_gate_via_missing in signoff/refbuf_core.toml patches the layout script, draws the GDS again
       and is caught by lvs (``signoff run signoff/refbuf_core.toml``: the gate of M8 is left on its own net).
       The model's fault model_mz_one_finger uses the same build step (L1).
   * - L3
     - A dummy that shares a diffusion strip takes that strip's net on one terminal only, so LVS keeps it as an
       extra device.
     - blocks lvs
     - The pair is drawn in two-finger units (TAIL FA TAIL FB TAIL FB TAIL FA TAIL) with TAIL dummies at both
       ends, the dummy beyond M13 is tied to VA, and every other dummy sits on a rail strip and is tied to it.
     - Row pm_core and the lvs check of ``signoff run signoff/refbuf_core.toml``: LVS matches, and the extracted
       netlist holds the 12 dummies with gate, source and drain on one net (TAIL, VA, VDD or VSS).
   * - L4
     - A mixed-signal run at tt alone leaves the weakest test-bus gate (ss_cold) untested with the register
       driving it.
     - blocks a requirement
     - The d_cosim bench runs at every corner with the bridges at {vdd}.
     - Rows mixed_vout, mixed_ibias_min and mixed_ibias_max at every corner (mixed bench: the register in Icarus
       through d_cosim loads 01 and then 10 serially): the bus within 0.32 mV of VOUT at worst (ss_hot), and
       a bias current from 3.39 uA at ss_cold to 6.93 uA at ff_hot.
   * - L5
     - The datasheet's maximum supply current would read the typical figure, because supply_current runs at tt
       alone.
     - cosmetic
     - A project row for the supply current at every corner, and rows run at one corner labelled so.
     - Row supply_current_corners (idle bench at every corner): 223.5 uA at ss_cold to 468.1 uA at ff_hot,
       321.3 uA at tt. The datasheet's electrical table names the corners of every row and marks those run at
       one corner.
   * - T1
     - The step sat on the edge of the span row. With a 0.42 / 20 um unit against the 2 / 2 um VBN unit, the step
       would be 0.324 to 0.332 mV and the span 10.06 to 10.29 mV against at least 10 mV, and a W/L ratio between
       unlike devices can be off by 10 to 20%.
     - blocks trim_span, and with it the steering-pair fault
     - The step is aimed at 0.36 mV at tt. A diode of 32 copies of one unit (W 1 um, L 4 um) takes I_REF, so each
       unit carries I_REF / 32 by count, and the 31 sinks are copies of the same unit on their own gate line.
     - Rows trim_span, trim_lsb and trim_dnl at 27 C and 1.8 V at each corner's process (trim bench):
       the span is 10.85 mV at ff, 11.14 mV at tt and 11.45 mV at ss, the step 0.350 to 0.369 mV, and the worst bit weight or carry 0.035 LSB from its ideal (ss).
   * - T2
     - A correction that follows the bias unit current drifts against the offset, which is flat under the
       constant-gm bias: about a quarter of each correction is left at the hot and cold corners, 1.3 mV for a
       4.2 mV sample.
     - loses the margin of trimmed_offset
     - The reference is VIN / R_T, with R_T a res_high_po like R1 of the bias, forced by a local five-transistor
       amplifier. Its pass device is a PMOS, because an NMOS follower does not reach 1.3 V from a 1.6 V supply
       (design notes).
     - Row trimmed_offset, 30 samples at every corner (trimsearch bench, code found at 27 C and 1.8 V, offset read
       at the corner's own supply and temperature): at most 0.37 mV (ss_cold), 0.33 mV at ff_hot, 0.23 mV at
       ff_cold, 0.22 mV at ss_hot and 0.22 mV at tt, from untrimmed offsets of up to 4.3 mV. Row trim_residual:
       at most 0.22 mV at 27 C and 1.8 V. The step drifts by +9.3% at -40 C and 1.6 V and by -5.2% at 125 C
       and 1.95 V against 27 C and 1.8 V (one run of the trim bench at tt on the extracted cells of the macro as
       it stands, design notes).
   * - T3
     - Nothing checked the model's trim sign or step, and taking the step from the trim deck would share results
       between benches.
     - misleads the chip team's simulations
     - The model moves VOUT - VIN by (trim[5] ? +1 : -1) x trim[4:0] x LSB. Its own bench measures the step on the
       transistors at code +16 and compares the model at code -31. The logic bench loads both signs.
     - Row model_trim at tt: 0.026 mV (the model shifts VOUT by -11.128 mV at code -31, the extracted core by -11.153 mV, with the step measured at +16 as 0.359 mV). Row logic_bench: 0 failures, with the model's ATB moving by +16 and -16 steps
       (5.63 mV each way) when the register loads sign 1 and sign 0 at magnitude 16.
   * - Q1
     - A trimmed part missed the 250 ns settling. The correction follows VIN / R_T, and with a Miller capacitor
       from G to RT the pass device's copy passed the capacitor's current to the units, so the DAC current first
       jumped 2.4 to 2.9 times its final change. Down steps into 20 pF on the extracted core took 266 and 401 ns
       at codes 8 and 31 at tt, and 339 and 571 ns at ss_hot.
     - blocks the specification's settling on a production part
     - The reference loop is compensated at G, by an 18 x 18 um MIM in series with a res_high_po of W 0.35 um and
       L 12 um to VDD, so the pass device carries V(RT) / R_T alone (design notes).
     - Rows settle_up_trim and settle_down_trim (step bench at codes -31, -8, +8 and +31, 2 and 20 pF, every
       corner): at most 140.5 ns up (ss_hot, 20 pF, code -31) and 165.8 ns down (ss_cold, 20 pF, code +31),
       against 137.4 and 144.6 ns at code 0.
   * - Q2
     - More amplifier current or a smaller Miller capacitor would have pushed its right-half-plane zero below the
       crossover, leaving 4 to 40 deg of margin.
     - would trade the settling for an unstable reference
     - The compensation at G has no right-half-plane zero and costs no current. Its capacitor and resistor were
       sized by a sweep on the schematic at five corners and lengthened once drawn, against the wiring on RT.
     - Row trim_ref_overshoot (trim bench, 10 mV steps of VIN at code +31, every corner): at most 5.3% at
       ff_cold. Row trim_ref_settle (the units' gate line 200 ns after 10 mV and 100 mV steps): at most 0.20% of
       its step at ss_hot, against the 3% asked of the DAC current.
   * - Q3
     - Larger units to even out the carry step would not fit the DAC's band, would slow NG in proportion to their
       gate area, and a 30-sample row on the largest step would fail by chance.
     - blocks the layout; makes Q1 worse
     - The units stay as they are. The carry step and the yield it implies are recorded, not gated.
     - ``make trimlin`` (outside CI, 30 mismatch samples at tt, extracted core, doc/trimlin.rst): carry DNL from
       -0.69 to +0.64 LSB, largest step 1.64 LSB, and a share of 1.1e-5 of parts whose residual after the search
       can exceed 0.25 mV for an offset sigma of 1.78 mV (design notes).
   * - Q7
     - The correction follows VIN at DC while the offset does not: the step moves by 8.3% per 100 mV, so a part
       trimmed at 1.2 V and run at 1.3 V keeps about 1 mV at full code.
     - misleads a user who trims at another VIN
     - The datasheet tells you to trim at the VIN the part runs at, and the model scales its trim term by
       vin / 1.2 V.
     - Row model_trim at tt (the model against the extracted core at VIN 1.2 V): 0.026 mV. The datasheet's
       trim section and production sequence.
   * - Q9
     - No row showed the reference loop's stability. The settling rows would pass a loop near 40 deg whose
       ringing dies within 250 ns.
     - the specification asks that every feedback amplifier's stability is shown
     - A row on the overshoot of RT for a 10 mV step of VIN at code +31, at most 10% (about 60 deg).
     - Row trim_ref_overshoot at every corner: 5.3% at ff_cold, 1.8% at ff_hot, 0.33% at tt and under 0.03% at
       the slow corners.
   * - P1
     - As first planned, the pd bench left no power-down after an entry from running: EN fell and rose again
       200 ns later, so VOUT 1 us after the edge was read during the next wake, and a current window at the
       entry would catch RT decaying after G's pull-up (about 0.87 uA against 0.1 uA at tt).
     - blocks pd_vout and pd_current_tt on a healthy macro; hides the fault
     - EN stays low for 6 us after the entry. VOUT is read 1 us after the edge and the current is averaged over
       the last 2 us before EN rises, ending 10 ns before its edge. The deck wakes three times, from a cold
       power-down, from a power-down entered while running and after a 200 ns pulse, and names the worst.
     - Rows pd_vout, pd_current_tt, pd_current and wake_up at every corner, at 2 and 20 pF and codes 0 and +31:
       at most 0.001 mV (tt, 20 pF), 2.5 nA at tt, at most 0.70 uA (ff_hot, code +31) and at most 3.23 us (ss_cold, 2 pF, code +31). The fault pd_startup_ungated, as planted then (MS1's series switch held
       on), drew 0.54 uA at tt and failed pd_current_tt. It now holds the start-up's series switch MS4 on. Confirmed.
   * - P2
     - The model's wake delay taken from the bias cell alone would miss the core's gate load on VBPF and VBP.
     - blocks model_wake (20% at tt)
     - The model bench runs its own wake of the whole macro. The plan's moment, the folding source M4 at 90% of
       its current, held the model's first stage off too long, because the pair pulls X1 down through M4C as
       soon as the tail conducts, while M4 is still off; the model then woke 22.7% late on the schematic. T_BIAS
       is now read on a copy of the two tail units that run from the wake (design notes, model page).
     - Row model_wake at tt: 2.6% on the extracted core. The need for the whole macro was confirmed; the plan's moment of M4
       was not.
   * - P3
     - With VBNC at VSS and VBPC at VDD, X1 has no DC path in power-down, and OUT's fall at the entry couples X1
       and Z through CC to about -0.5 V, forward-biasing MZ's junctions in the isolated p-well.
     - loses margin on the wake; a reliability hazard
     - A minimum pfet_01v8 gated by EN pulls X1 to VDD, so M8 helps hold OUT low and every wake starts from one
       state.
     - Row pd_entry at every corner, at 2 and 20 pF and codes 0 and +31: at least -141.6 mV (ss_cold, 2 pF, code +31) against -300 mV. The macro
       was not run without the pull-up, so the -0.5 V of the case was not measured.
   * - P4
     - A selected test bus in power-down would tie ATB to VSS through TG_OUT and the OUT pull-down, about 77 uA
       from a tester holding 0.5 V.
     - misleads the test program; loads a shared bus
     - TG_OUT is driven by ATB_VOUT and EN together through a NAND in the test-bus cell.
     - Row mixed_pd_bus at every corner: at most 0.24 nA (ff_hot). In a one-off copy of the mixed bench with TG_OUT left on
       ATB_VOUT alone, the same figure read 369 uA at tt on the schematic. Confirmed.
   * - P5
     - Found in the runs, not by a review, which had estimated 6 mV. A wake into 20 pF slews at ITAIL / CC,
       about as fast as M9 can drive 20 pF, so M8 starves, X1 sinks about 0.18 V below its rest point and VOUT
       overshot by 52 to 88 mV (schematic, every corner).
     - blocks wake_overshoot (12 mV)
     - A soft start in the core: two of the six tail units run from the wake, and a timer charged from VBPF
       switches in the other four and releases the trim DAC about 1.5 us later (design notes).
     - Row wake_overshoot at every corner, at 2 and 20 pF and codes 0 and +31: at most 1.92 mV (ff_hot, 2 pF, code 0).
   * - Q8
     - The pd bench as first planned ran at code 0 and measured the wake against VIN, which a part at code +31,
       11 mV from VIN, never reaches.
     - a trimmed part's wake unmeasured
     - The pd rows run at codes 0 and +31, and the wake is measured to VOUT's own settled value.
     - Rows wake_up and wake_overshoot: at most 3.23 us (ss_cold, 2 pF, code +31) and at most 1.92 mV (ff_hot, 2 pF, code 0). The code adds about 0.6 us at tt and 1.2 us at ss_cold to the wake,
       because the trim DAC is released only when the soft start ends and its reference then settles. Confirmed.
   * - Q4
     - Faults stop failing once their cells are drawn: the start-up and test-bus patches changed only the
       schematics, which the rows no longer simulate once the bias and test bus are extracted, and the core's three
       patches named a layout script that moved.
     - fails the faults check
     - Each fault of a drawn cell patches its layout script too (layout/bias.py, layout/atb.py, layout/core.py or
       layout/trim.py), with ``build = "make layout"``, so the faulted schematic and layout still match in LVS and
       the extracted netlist carries the fault.
     - The faults check of every configuration. In refbuf.toml: startup_disconnected leaves no start-up at tt,
       pd_startup_ungated draws 0.540 uA against 0.1 uA (pd_current_tt), atb_gate_swapped gives 144.8 to
       1185.7 mV against 1 mV (atb_vout), model_mz_one_finger 48.7% against 15% (model_settling) and
       trim_steering_swapped -11.5 mV (trim_span). startup_disconnected is caught by startup_bias in
       refbuf_bias.toml and atb_gate_swapped by atb_vout in refbuf_atb.toml, and m8_gate_via_missing by LVS in
       refbuf_core.toml.
   * - Q5
     - The feedback wire cannot be short while the core labels INN and INP on its left edge and OUT on its right,
       about 127 um apart.
     - loses margin at 2 pF; couples OUT's wire over X1
     - INN and INP run in metal 4 from the pair to the core's right edge, 7 and 10 um below OUT's stub. The top
       cell's feedback strap (OUT to INN) and VIN strap (to INP) are metal 4 stubs of about 8.6 and 4 um from
       that edge, drawn alike.
     - LVS of the top cell refbuf against src/refbuf.spice and its cells (refbuf_top.toml), and the fault
       top_feedback_open, which leaves out the strap's via and is caught there (VOUT's net lacks the gate of the
       pair's INN side). Row settle_macro on the whole macro extracted as one cell: at most 140.96 ns (ss_hot,
       2 pF) and 128.4 ns (20 pF), against 140.99 ns for settle_down in refbuf.toml with the three cells
       extracted apart. pm_core into 20 pF at ff_cold moved from 64.10 to 64.04 deg when the inputs moved.
   * - Q6
     - A leaf configuration that lists one drawn cell runs the others as bare schematics once their wire loads are
       gone, so a locked row would pass on netlists that are neither extracted nor loaded.
     - locked rows pass on the wrong netlists
     - refbuf_core.toml, refbuf_bias.toml and refbuf_atb.toml each list all three drawn cells with their layouts,
       and each row names the cell it is about. The loop, startup and atb decks include no schematic of their own.
     - The three configurations: pm_core 63.91 deg (ff_cold, 20 pF), startup_bias 4.60 us (ss_cold, 1 us ramp)
       and atb_vout 0.316 mV (ss_hot), each with all three cells extracted (wiring 1010 fF in the core, 179 fF in
       the bias, 64.7 fF in the test bus). With the bias and test bus as bare schematics, pm_core read
       64.04 deg.
   * - V1
     - VBP carries a tail after each output step. M9's gate-drain capacitance kicks it and it recovers through the
       constant-gm loop, whose positive feedback and the gate area on GATE make the recovery slow: 88 to 178 uV
       200 ns after the edge on the bias's schematic, against the 100 uV settling band. The plan decoupled VBP to
       VDD with a MOS capacitor, which the runs showed wrong: a capacitor on VBP slows the recovery more than it
       shrinks the kick (191 uV at tt with 2 pF).
     - no row failed; the tail ate into the settling band
     - The VBP diode is two units, with MN2's side of the loop doubled (MN2 W 80 um) and MN1, MN2, MN4 and MN5 at
       L 1 um with the same W/L, so GATE carries 126 um2 of gate instead of 296 (design notes, Tail on VBP). The
       step bench prints the tail, and the project's row vbp_tail holds it to 30 uV.
     - Row vbp_tail at every corner, at 2 and 20 pF and the step rows' trim codes: at most 20.0 uV (ss_hot, 2 pF).
       The supply current at ff_hot rose from 472.7 to 492.3 uA (supply_current_corners, limit 500 uA), and the
       start-up after a 1 us ramp at ss_cold from 3.26 to 4.60 us (startup, limit 10 us).
   * - V2
     - FA, FB, SENSE, TG_OUT's NAND node, the tap's drain and VZ floated beyond a rail at entry or wake, up to
       2.38 V across a device.
     - device stress
     - Each node held (design notes).
     - pd_device_voltage 1.897 V; pd_device_voltage_ff pending, 2.050 V.
