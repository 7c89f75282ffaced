Real-number model
=================

``model/refbuf_model.sv`` (module ``refbuf_model``) is a real-number SystemVerilog model of the whole buffer for
chip simulations. It integrates the two-stage small-signal circuit with a fixed time step and limits it where the
transistors do: the tail current while the input pair steers, M8 cut off, and MZ as a triode channel. It compiles
in Icarus Verilog with ``iverilog -g2012``, which accepts the real ports as declared.

=========  =========  ============================================================
Port       Direction  Description
=========  =========  ============================================================
vdd        input      supply (real, V)
vin        input      input from the bandgap (real, V)
vout       output     buffered output (real, V)
en         input      enable, high for the buffer as specified and low for power-down
atb_vout   input      high puts VOUT on the test bus
atb_ibias  input      high puts the bias unit current on the test bus
trim[5:0]  input      offset trim: trim[5] is the sign, trim[4:0] the magnitude
atb        output     test-bus voltage that the tester sees (real, V)
=========  =========  ============================================================

Equations
---------

Every step of ``DT`` (0.05 ns by default) the model evaluates the lines below in this order. Names are those of
the parameters in the table further down, with ``rz = K / GM8``, ``g1 = GM1 / A1`` and ``g2 = GM8 / A2``::

    ex    = max(VEFFZ - (v(X1) - VX1Q), 0)                  MZ channel at its X1 end
    ez    = max(VEFFZ - (v(Z) - VX1Q), 0)                   MZ channel at its Z end
    im    = (ez^2 - ex^2) / (2 rz VEFFZ)                    Miller current, X1 to Z
    i8    = I9 (1 + GM8 (v(X1) - VX1Q) / (2 I9))^2, >= 0    M8
    i9    = I9 - GM9 vbp                                    M9
    vout  = (vload / RLINE + i9 - i8 + g2 VOUTQ + im) / (1 / RLINE + g2)
    vtrim = (trim[5] ? +1 : -1) trim[4:0] LSB vin / 1.2 V    offset trim
    i1    = ITAIL tanh(GM1 (vin + vtrim - vout - VOS) / ITAIL)   stage 1
    d i1f / dt    = 2 pi P1F (i1 - i1f)                     folding nodes and mirror
    CX1 d v(X1) / dt = -i1f - g1 (v(X1) - VX1Q) - im
    CC d(v(Z) - vout) / dt = im
    (CL + COUT) d vload / dt = (vout - vload) / RLINE
    d vbp / dt    = HBP d vout / dt - vbp / TBP             VBP follows OUT

Stage 1 delivers at most the tail current, so the output slews at ITAIL / CC, and M8 cannot sink less than
nothing, so OUT rises no faster than I9 / (CL + CC). MZ has RZ = K / gm8 at rest, the tracking law with
K = ((W/L)8 / (W/L)Z) sqrt((W/L)12 / (W/L)13) = (50 / 12) sqrt(6 / 5) = 4.56 from the drawn sizes of M8
(25 / 0.5 um), MZ (12 / 1 um), M12 (6 / 1 um) and M13 (2.5 / 0.5 um). K is a constant of the model and is never
read from a netlist. While the tail steers, X1 moves by about 40 mV and the MZ channel opens or closes with it,
so RZ falls by about 15% in a rising step and rises in a falling one. OUT carries no state of its own, because
the 10 Ohm line to the load is a time constant of a few ps, and its own capacitance COUT is lumped with the load.

The bias line VBP is not stiff. A step on OUT couples onto VBP through the gate-drain capacitance of the 40
fingers of M9 and recovers through the bias cell in about 60 ns. M9's current dips meanwhile, and the loop
corrects that dip slowly, which leaves a tail of under 100 uV on the output. That tail moves the 0.1% settling
time by about 10 ns into 10 pF, so the model carries it (the ``vbp`` line above). Holding the five bias lines of
the extracted core with ideal sources in a one-off transient at tt (not a bench) gave 77.1 ns up and 87.6 ns
down, against 66.4 ns and 76.9 ns with the bias cell.

Below the supply's good level (1.4 V) every state rests and ``vout`` and ``atb`` are held at 0. Above it, with
``en`` high, the model wakes as described below and then runs as above.

The test bus drives ``atb`` as the voltage that a tester with input resistance RTESTER reads. With ``atb_vout``
and ``en`` high, ``atb = vout RTESTER / (RTESTER + RON)``. At the default of 100 kOhm that is about 2% below
``vout``, more than the whole trim span, so set RTESTER to your meter's input. The production trim reads the bus
with 10 MOhm or more. With ``atb_ibias`` high and the bias awake,
``atb = IBIAS RTESTER``. Otherwise the bus is open and ``atb`` is 0. At most one select may be high; if both
are, the model adds the two.

Power-down and wake
-------------------

The model counts ``awake``, the time since the supply was last good with ``en`` high. While the core wakes,
these lines take the place of the equations above::

    awake < T_BIAS:   vout = vload RPD / (RPD + RLINE)                 core at rest, OUT pulled down
                      (CL + COUT) d vload / dt = -vout / RPD
    awake < T_SOFT:   i1 = (ITAIL / 3) tanh(GM1 (vin - vout - VOS) / ITAIL)   soft start, no trim

With ``en`` low the bias lines sit at their off rails, so stage 1 and M9 are off, the switch pulls OUT to VSS and
the pull-up holds X1 at VDD, which turns M8 on as a second pull-down. The model lumps the two into ``RPD`` and
discharges the load through it, while X1, Z and VBP rest at their operating points. The test bus is open.

When ``en`` rises, the bias starts as after a supply ramp, and the model holds the core off for ``T_BIAS``.
Since X1 stays at VDD until stage 1 pulls it down, M8 keeps OUT low meanwhile, and the model keeps the pull-down.
Stage 1 then slews from where ``vout`` stands on two of its six tail units, so it delivers a third of ITAIL
and, as in weak inversion, a third of GM1. The trim term is held at 0 because the trim DAC is off too. At
``T_SOFT`` the soft-start timer of the core switches in the other four units and releases the trim, and the model
runs as above. A supply that comes up with ``en`` already high goes through the same wake, so after power-up the
output slews from 0 V to the input once ``T_BIAS`` has passed.

Offset trim
-----------

The input ``trim`` moves VOUT - VIN by ``vtrim``, which the model adds to the input of stage 1, so a new code
settles with the loop's own dynamics. Sign 1 raises VOUT and sign 0 lowers it, as on the transistors, and a
magnitude of 0 moves nothing with either sign. The step is the parameter ``LSB`` (0.36 mV by default) at a VIN of
1.2 V, scaled by vin / 1.2 V, because the DAC's reference current is VIN / R_T: the correction of a part trimmed at
1.2 V grows by 8.3% at 1.3 V. The model has no DNL, no drift of the LSB over supply or temperature, and no
settling of the trim reference after power-up or after a step of VIN.

Parameters
----------

The defaults are the model's own, measured at tt on the core as extracted before the trim DAC was added, and
LSB is the design target. RPD, T_BIAS and T_SOFT come from the extracted bias, core and test bus at tt, in the
model bench of ``signoff sim signoff/refbuf.toml model --corner tt`` on the macro as it stands, with the folding
pull-ups and the start-up switch MS4. The command bench ``model`` measures every parameter
again at the corner it runs, from the extracted bias, core and test bus, and passes them to the model as defparams.
Operating points come from the last 5 us of a 15 us transient after a 1 us supply ramp, never from a bare
operating point. The AC runs use ngspice's own operating point, which the bench checks against that transient
(X1 and OUT within 2 mV).

=========  ==========  ===================================================================================
Parameter  tt          Source
=========  ==========  ===================================================================================
GM1        308.9 uS    current into X1 held at AC ground, per volt at INN, at 1 Hz (loop broken at INN)
P1F        78.4 MHz    the same response: least-squares fit of its phase from 1 to 30 MHz to one pole
ITAIL      29.27 uA    drain current of M5 and its four soft-start units (``show`` table of the transient,
                       summed over their fingers)
A1         3009        GM1 over the conductance at X1 at 1 Hz, X1 driven with OUT at AC ground
CX1        148.7 fF    capacitance at X1 from 1 to 30 MHz, X1 driven with OUT and Z at AC ground
VX1Q       0.6764 V    V(X1) in the transient
VEFFZ      123 mV      curvature of the extracted MZ fingers (DC sweep of X1 by 40 mV about its rest point,
                       Z, VZ and VA held at their transient values), i = g0 (d - d^2 / (2 VEFFZ))
CC         3.670 pF    the extracted MIM alone (AC) plus the extracted wiring between its plates
GM8        2.114 mS    M8, ``show`` table
A2         69.56       GM8 over gds of M8 and M9, ``show`` table
I9         194.3 uA    drain current of M9, ``show`` table
GM9        2.071 mS    M9, ``show`` table
HBP, TBP   0.0171,     V(VBP) / V(OUT) with OUT driven and X1 at AC ground, least-squares fit to
           61.3 ns     HBP s TBP / (1 + s TBP) from 100 kHz to 3 MHz
COUT       319 fF      capacitance at OUT at 1 GHz, OUT driven without its load, X1 at AC ground
VOUTQ      1.2000 V    V(OUT) in the transient
VOS        4.1 uV      V(VIN) - V(OUT) in the transient
IDD        321.3 uA    mean supply current in the transient, test bus off
RON        2.267 kOhm  VOUT through TG_OUT into a 100 kOhm tester (a bias and test-bus copy in the transient)
IBIAS      4.844 uA    the bias tap into a 100 kOhm tester (another copy in the transient)
LSB        0.36 mV     a sixteenth of the shift of VOUT - VIN from code 0 to sign 1, magnitude 16, on the whole
                       buffer (two settled transients at VIN 1.2 V)
RPD        0.963 kOhm  the resistance from OUT to VSS that gives the transistors' fall of VOUT to 1/e of its
                       value into 20 pF and COUT, through the 10 Ohm line, from EN's falling mid-edge
T_BIAS     0.208 us    from EN's rising mid-edge, the dead time after which the tail's final soft-start
                       current would have carried the same charge as a copy of the two tail units by the time
                       the copy reaches 90% of that current, in the transistors' wake of the whole macro into
                       20 pF
T_SOFT     1.010 us    from the same edge until FULL, the soft-start timer's output in the core, rises
RTESTER    100 kOhm    tester input resistance
CL, RLINE  10 pF,      load and line of the benches
           10 Ohm
DT         0.05 ns     integration step; 0.01 ns moves the settling times below by 0.6 ns at most
=========  ==========  ===================================================================================

Comparison with the transistors
-------------------------------

Run the comparison with::

    make layout
    signoff sim signoff/refbuf.toml model --corner tt

Add ``--schematic`` to compare against the schematic of the core instead of its extraction.

The command ``benches/model.py`` runs plain ngspice decks under ``benches/``: ``model_op.sp``, ``model_ac.sp`` and
``model_mz.sp`` for the block simulations above, ``model_trim.sp`` for the trim, ``model_wake.sp`` for the wake and
``model_step.sp`` for the step. It copies each deck into the run folder with the corner's header, the cells'
netlist and any file that it wrote after the title line, and the values of this run as ``.param`` lines ahead of
the control block. The files that it writes are the core as one flat subcircuit with X1, Z, VZ and VA as ports
(``refbuf_core_probe``), and the MZ fingers for the curvature deck. A schematic core is flattened with its nets
named as the extraction names its labelled nets (``xnuller_vz``), so both are read alike. The Miller capacitor is
the one MIM between Z and OUT, and the trim reference's own MIM and the trim DAC's transistors are left out of the
device sums.

The trim is compared first. ``model_trim.sp`` runs the whole buffer at VIN 1.2 V at codes 0, sign 1 magnitude 16,
and sign 0 magnitude 31, each as a 15 us transient after a 1 us supply ramp. Each reading is the mean of
VOUT - VIN over the last 5 us, and it is refused if it differs by more than 10 uV from the mean over the 5 us
before. The bench sets ``LSB`` to a sixteenth of the shift at code +16, which must be positive. The model then
runs in Icarus (``model/refbuf_model_trim.sv``) at code 0 for 15 us after its supply ramp and at code -31 for the
next 15 us, read in the same way. ``trim_err_mv`` is abs(model shift - transistor shift) at code -31, and the row
model_trim holds it to 0.3 mV. A model whose sign is reversed reads twice the full shift (about 22 mV), and the
bench stops if code +16 lowers VOUT on the transistors.

The step runs at code 0. ``model_step.sp`` is the step of the bench ``step`` into 10 pF (VIN from 1.1 to
1.2 V at 8 us and back at 10 us through 5 kOhm with 1 ns edges, test bus off, 10 Ohm of line), and
``model/refbuf_model_step.sv`` applies the same steps to the model. Both are measured by the settling measure of
the bench ``step``: from the input's mid-edge until VOUT last enters 100 uV of its final value.
``settle_err_pct`` is the worse of up and down of 100 abs(t_model - t_transistors) / t_transistors, and the row
model_settling holds it to the specification's 15%. The whole command takes about 45 s at tt on the extracted
core.

The figures below come from the model bench of ``signoff run signoff/refbuf.toml`` at tt, with the bias, the core
with its trim DAC and the test bus as extracted from their layouts (capacitance only). The last column comes from
the same command with ``--schematic``, run before the bias and test bus were drawn.

==============================  ===========  ==========  ========  ==========
Figure                          Transistors  Model       Error     Schematic
==============================  ===========  ==========  ========  ==========
LSB                             359.4 uV     (the same)            359.0 uV
Shift at code -31               -11.168 mV   -11.143 mV  0.026 mV  0.026 mV
0.1% settling up, 10 pF         65.5 ns      67.3 ns     2.8%      3.7%
0.1% settling down, 10 pF       77.7 ns      78.6 ns     1.2%      2.2%
==============================  ===========  ==========  ========  ==========

The RZ gm8 of the core, from the conductance at X1 with Z at AC ground, is 4.52 against the model's 4.56.
With the bias drawn, IU at tt is 4.84 uA on the bench's tap and the supply current 333.8 uA.

The transistors settle as fast as the core did before the DAC was added (66.4 ns and 76.9 ns). A first trim
reference with a large input pair left a tail of about 165 uV on VOUT after each step, because its gate on INP drew
charge through the 5 kOhm source of VIN, and model_settling then read 50% (the design notes give the case).

The wake is compared last, but the transistors' wake runs before the step, because RPD, T_BIAS and T_SOFT go to
every run of the model. ``model_wake.sp`` instantiates the bias, core and test-bus cells at the top of the deck, so
the bias lines are its nets, and loads VOUT with 20 pF through 10 Ohm. The supply ramps over 1 us with EN low, EN
rises at 11 us and falls at 21 us, with 1 ns edges through 100 Ohm. The extraction renumbers the core's devices, so
their currents are read from copies outside the macro, each with its gate on the bias line through an ideal
voltage follower, so the line carries no extra load, and its drain held through a 0 V source: the two tail units
that run from the wake (nfet_01v8, W 4, L 2, 2 fingers) on VBN with the drain at 0.6 V, about where TAIL rests,
and the folding source M4 (pfet_01v8, W 36, L 3, 8 fingers) on VBPF with the drain 0.43 V below VDD, where FB
rests at tt. In saturation neither current depends much on its hold.

The pair pulls X1 down from VDD through M4C as soon as the tail conducts, while M4 is still off, so the tail sets
when stage 1 starts. Its current rises over a few hundred nanoseconds, and the model's single delay stands for
that rise by charge: T_BIAS is the moment the tail copy reaches 90% of its final current, less the time its final
current would take to carry the charge the copy has carried by then (the middle of a linear rise). The bench also
prints t_folding_us, when the copy of M4 reaches 90% of its current, for comparison.
``model/refbuf_model_wake.sv`` applies the same supply and EN to the model with the measured RPD, T_BIAS and T_SOFT
and a 20 pF load. Each wake time runs from EN's rising mid-edge until VOUT last enters 1.2 mV (0.1%) of its value
100 ns before EN falls. ``wake_err_pct`` is 100 abs(t_model - t_transistors) / t_transistors, and the row
model_wake holds it to 20%.

The figures below come from the model bench at tt, once with every cell as a schematic (``signoff sim
signoff/refbuf.toml model --corner tt --schematic``) and once in ``signoff run signoff/refbuf.toml``, with the bias,
core and test bus extracted. The schematic run is older: it had the first soft-start timer, whose capacitor went to
VDD, the bias before its tail on VBP was mended, and the start-up circuit before MS4 replaced the switches on
SENSE.

==============================  ===========  ==========  ========  ===========  ==========  ========
Figure                          Schematic    Model       Error     Extracted    Model       Error
==============================  ===========  ==========  ========  ===========  ==========  ========
Pull-down RPD                   0.355 kOhm   (the same)            0.963 kOhm   (the same)
Bias wake T_BIAS                0.580 us     (the same)            0.208 us     (the same)
Folding source at 90%           0.851 us                           0.436 us
End of the soft start T_SOFT    1.227 us     (the same)            1.010 us     (the same)
Wake into 20 pF                 1.071 us     1.124 us    4.9%      0.751 us     0.757 us    0.7%
==============================  ===========  ==========  ========  ===========  ==========  ========

A first T_BIAS, taken when the copy of M4 reached 90% of its current (0.851 us), held stage 1 off for 0.27 us too
long, and the model woke 0.24 us late, a 22.7% error (the design notes give the case).

Fault
-----

The patch ``tests/faults/model_mz_one_finger.patch`` draws MZ as one 6 um finger instead of two, in
``src/refbuf_nuller.spice`` and in the core's layout script alike, so the faulted core still passes LVS and DRC
(``signoff run signoff/refbuf_core.toml --only lvs`` and ``--only drc`` in a patched copy). RZ gm8 of the
extracted core becomes 9.04, the zero falls below the unity-gain frequency, and the transistors settle into
10 pF in 126.8 ns up and 128.8 ns down. The model keeps K and gives 69.1 ns and 79.2 ns, so settle_err_pct is
45.5%, and the row model_settling fails. These figures come from ``make layout`` and
``signoff sim signoff/refbuf.toml model --corner tt`` in a copy of the project with the patch applied, with the
extracted core before the trim DAC was added. With the DAC, the fault run of ``signoff run signoff/refbuf.toml``
reads 45.4%.
