enkbuffer reference buffer
==========================

enkbuffer is a unity-gain buffer macro on SKY130 1.8 V devices. It copies a 1.1 to 1.3 V bandgap voltage onto a
2 to 20 pF reference line, so the bandgap itself never sees the load. It is specified to settle to 0.1% of a
100 mV step within 250 ns and to draw at most 500 uA at the typical corner, from 1.6 to 1.95 V and from -40 to
125 C.

The amplifier has two stages. A folded-cascode first stage with a low-threshold NMOS input pair drives an NMOS
common-source second stage. A Miller capacitor (CC) compensates the loop through a triode NMOS nulling device (MZ),
whose gate comes from a replica of the second stage. The resistance of MZ therefore tracks 1/gm of the second
stage, and the compensation zero stays near twice the unity-gain frequency over process, supply and temperature.
A constant-gm bias with its own start-up circuit feeds both stages, so you do not supply a bias current. Two
transmission gates outside the feedback loop put either the output or a copy of the bias current on the chip's
analog test bus (ATB), under the control of a serial test-mode register. The same register holds a six-bit code
for a current DAC at the folding nodes of the first stage, which trims the offset in steps of about 0.36 mV.

Block diagram
-------------

::

                   VBP VBPF VBPC VBN VBNC
     +-------------+=====================+----------------------------------+
     | refbuf_bias |                     | refbuf_core                      |
     | constant-gm |                     |  stage 1  folded cascode   -> X1 |
     | + start-up  |                     |   refbuf_trim  DAC into FA / FB  |
     | EN switches |                     |  stage 2  NMOS CS (X1)    -> OUT |
     +-------------+                     |  MZ X1 to Z, CC Z to OUT         |
            | VBP                        |  replica M11 M12 M13      -> VZ  |
            |                            |  EN: OUT, X1 pulls, soft start   |
            |              VIN --------->| INP                              |
            |                      +---->| INN                          OUT |---+-----> VOUT
            |                      |     +-------------------^--------------+   |
            |                      +--------------------------------------------+
            |                                                                   |
            |     +-----------------------------+                               |
            +---->| refbuf_atb                  |<------------------------------+
                  | TG_OUT (VOUT to ATB)        |
                  | TG_IB + bias-current tap    |----------------------------------> ATB
                  | EN gate on TG_OUT           |
                  +-----------------------------+
                        ^ ATB_VOUT   ^ ATB_IBIAS      | TRIM5..TRIM0
                        |            |                |
                  +-----------------------------+-----+
     rst_n sclk   | refbuf_tmr                  |
     sdi sle ---->| test-mode register          |----> sdo
                  +-----------------------------+

     EN ----> refbuf_bias, refbuf_core and refbuf_atb, each with its own inverter

The feedback runs from OUT straight to INN. Neither transmission gate is in the loop, so the test bus cannot
change the loop's gain or offset while it is off.

Ports
-----

=========  =========  ===============================================================================
Pin        Direction  Description
=========  =========  ===============================================================================
VDD        supply     1.6 to 1.95 V
VSS        supply     ground
VIN        input      bandgap voltage, 1.1 to 1.3 V, high impedance (gate of the input pair)
VOUT       output     buffered reference, 2 to 20 pF of line
EN         input      enable, active high (CMOS level at VDD); low turns every branch off and holds VOUT at VSS
ATB        inout      the chip's analog test bus
ATB_VOUT   input      high connects VOUT to ATB (CMOS level at VDD, from the test-mode register)
ATB_IBIAS  input      high sources one bias unit current into ATB (CMOS level at VDD, from the register)
TRIM5      input      trim sign: high raises VOUT, low lowers it (CMOS level at VDD, from the register)
TRIM4..0   input      trim magnitude, 0 to 31 steps, TRIM4 the most significant (from the register)
=========  =========  ===============================================================================

The register's own pins (rst_n, sclk, sdi, sle, sdo) are described under `Test-mode register`_.

Layout and pins
---------------

The macro is one block, 190.48 x 140.98 um (26 854 um2), with its LEF (CLASS BLOCK) written by Magic from the
drawn top cell into build/lef/refbuf.lef by ``make layout``. Its wiring reaches metal 4, and the LEF covers every
shape that is not a pin with an obstruction on its layer, so route over the macro on metal 5 only. Each pin is
one rectangle that reaches the edge of the block:

.. include:: datasheet_pins.rst

.. figure:: layout_macro.png

   Layout of the refbuf macro: the bias at the top left, the amplifier core with its trim band at the bottom, and
   the test bus above the core. Drawn by layout/top.py over the cells of layout/bias.py, layout/core.py with
   layout/trim.py, and layout/atb.py, and pictured by ``make layout-png``.

Operating conditions
--------------------

====================  ===========================================================================
Quantity              Range
====================  ===========================================================================
Supply VDD            1.6 to 1.95 V
Supply ramp from 0 V  1 us or longer, as in the start-up rows. A ramp of 10 ns drives the start-up
                      node SENSE below VSS and puts more than 1.95 V across MS1.
Temperature           -40 to 125 C
Input VIN             1.1 to 1.3 V
Load                  2 to 20 pF, through the line (10 Ohm in every testbench)
Source of VIN         the benches drive VIN through 5 kOhm with 1 ns edges
Register clock sclk   up to 10 MHz
====================  ===========================================================================

The simulations use the five corners below. The tables say where a figure comes from fewer of them.

=======  =======  ======  ===========  ========  ========================================
Corner   Process  VDD     Temperature  Passives  Role
=======  =======  ======  ===========  ========  ========================================
tt       tt       1.8 V   27 C         typical   nominal
ss_cold  ss       1.6 V   -40 C        high      headroom, and the corner of the mismatch run
ss_hot   ss       1.6 V   125 C        high      slowest
ff_cold  ff       1.95 V  -40 C        low       fastest, stability
ff_hot   ff       1.95 V  125 C        low       highest current and leakage
=======  =======  ======  ===========  ========  ========================================

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

The rows model_settling, logic_bench, logic_reset and the three flow rows are not analog figures of the buffer.
They are described under `Real-number model`_ and `Test-mode register`_.

Curves
------

Every curve below is drawn by ``make plots`` (scripts/plots.py) from the waveforms of the last
``signoff run signoff/refbuf.toml``, with the bias, core and test bus extracted from their layouts.

.. figure:: loop_2p.png

   Loop gain and phase into 2 pF at the five corners. The loop bench of ``signoff run signoff/refbuf.toml``,
   extracted cells.

.. figure:: loop_20p.png

   Loop gain and phase into 20 pF at the five corners. The loop bench of ``signoff run signoff/refbuf.toml``,
   extracted cells.

.. figure:: step_2p.png

   Response to 100 mV input steps (1.1 to 1.2 V and back) into 2 pF at the five corners. The step bench of
   ``signoff run signoff/refbuf.toml``, extracted cells.

.. figure:: step_20p.png

   Response to 100 mV input steps into 20 pF at the five corners. The step bench of
   ``signoff run signoff/refbuf.toml``, extracted cells.

.. figure:: psrr.png

   Supply rejection into 10 pF at the five corners. The psrr bench of ``signoff run signoff/refbuf.toml``,
   extracted cells.

.. figure:: startup.png

   Start-up from supply ramps of 1 us and 100 us at tt and at ss_cold, the corner of the slowest start-up.
   The startup bench of ``signoff run signoff/refbuf.toml``, extracted cells.

.. figure:: offset_histogram.png

   Output offset (VOUT - VIN at 1.2 V) of the 30 fixed-seed mismatch samples at ss_cold. The offset bench of
   ``signoff run signoff/refbuf.toml``, extracted cells.

.. figure:: layout_core.png

   Layout of refbuf_core, drawn by layout/core.py and layout/trim.py and pictured by ``make layout-png``.

Output noise
------------

The output noise below is an estimate from a small-signal .noise analysis, because ngspice has no noise in
transient analysis. It comes from ``signoff sim signoff/refbuf.toml noise --corner tt`` (noise bench, extracted
bias, core and test bus), at VIN 1.2 V into 10 pF. The 5 kOhm source resistance is
noiseless in that bench, so the figures are the buffer's own noise and you add your bandgap's noise to them. The
thermal noise of the bias resistor is included.

====================================  ============
Quantity                              At tt
====================================  ============
Density at 1 kHz                      209 nV/rtHz
Density at 100 kHz                    36.2 nV/rtHz
Integrated from 10 Hz to 1 MHz (RMS)  33.7 uV
====================================  ============

Flicker noise dominates at 1 kHz, and the density falls by a factor of about 6 from 1 kHz to 100 kHz.

Test-mode register
------------------

The production tester loads the test-mode register serially. Everything runs on one clock, sclk, at up to
10 MHz. At a rising edge of sclk with sle low, the shift register takes sdi, most significant bit first. At a
rising edge with sle high, the shift register holds and the shadow register that drives the gates loads it, so
the bus does not toggle while bits shift. sdo is the last shift stage, for read-back and chaining. rst_n is
asynchronous and active low, and clears both registers.

=====  =======  ======================================================
Bits   Name     Values
=====  =======  ======================================================
1:0    atb_sel  00 off, 01 VOUT to ATB, 10 bias current to ATB, 11 off
7      trim[5]  trim sign: 1 raises VOUT, 0 lowers it
6:2    trim     trim magnitude, 0 to 31 steps; 0 with either sign is the untrimmed buffer
=====  =======  ======================================================

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
rst_n  input      asynchronous reset, active low
sclk   input      serial clock, up to 10 MHz
sdi    input      serial data, taken at the rising edge of sclk
sle    input      load enable: high loads the shadow register
sdo    output     last shift stage, for read-back and chaining
=====  =========  ==================================================

To set a code, use this sequence:

1. Hold rst_n low. Both registers clear, both gates are off and the trim is at code 0.
2. Release rst_n and give two rising edges of sclk with sle low. The release passes two synchronising
   flip-flops, so the register ignores sdi on these two edges. Data sent on them is lost.
3. Shift the eight bits in with sle low, bit 7 first (00000001 puts VOUT on the bus, 00000010 the bias
   current, and 11000001 puts VOUT on the bus with the trim at sign 1, magnitude 16).
4. Give one rising edge of sclk with sle high. The gates and the trim change at this edge.
5. To read the word back, shift eight more bits in with sle low. sdo is the last shift stage, so the word comes
   out on it, bit 7 first.

The selects come from flip-flops, so they never glitch while bits shift. At most one transmission gate is on in
any state, reset included, and the bias-current tap draws no current while it is off.

The register's selects atb_vout and atb_ibias drive the cell's ATB_VOUT and ATB_IBIAS inside the macro. The
tester changes sdi and sle within 20 ns after the falling edge of sclk and strobes sdo at the falling edge, which
is what the register's constraints assume.

The register is ``rtl/refbuf_tmr.sv``, synthesisable SystemVerilog. Its self-checking testbench (logic bench, RTL
in Icarus around the real-number model) loads every atb_sel code, reads each word back through sdo, resets in
mid-shift, checks the bus of the model for each code and shows that a word sent without the two edges after reset
loses its first bits. The reset test releases rst_n with sdi and sle unknown and counts unknown outputs. The flow
bench places and routes the register with the stock OpenROAD flow on sky130_fd_sc_hd at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with sclk at 10 MHz and a 5% derate. Their figures are
the rows logic_bench, logic_reset, flow_violations, flow_slack_slow and flow_slack_fast of the electrical table.

In the mixed-signal bench the register runs in Icarus through ngspice's d_cosim beside the transistor-level
buffer, with the bridges at the supply's levels. It loads 01 and then 10 through its serial port at every
corner, and the buffer puts VOUT and then the bias current on ATB (rows mixed_vout, mixed_ibias_min and
mixed_ibias_max). It then selects VOUT again, pulls EN low while the tester holds the bus at 0.5 V, and reads the
current into the bus (row mixed_pd_bus) before EN wakes the buffer.

Offset trim
-----------

The untrimmed offset is the buffer's largest error. A current DAC inside the first stage sinks a current from one
folding node, and the loop answers with an input offset of that current over gm1. The DAC's reference current is
VIN / R_T, forced across a res_high_po resistor by a local amplifier, and the bias sets gm1 through a resistor of
the same kind, so the step follows VIN x R1 / R_T and stays nearly flat over process and temperature, like the
offset it cancels. One step is about 0.36 mV at VIN 1.2 V, and 31 steps of either sign give a span of about
+-11 mV.

=============  ====================  ============================
Bits 7:2       Code                  VOUT - VIN
=============  ====================  ============================
0 00000        sign 0, magnitude 0   untrimmed
1 00000        sign 1, magnitude 0   untrimmed
0 mmmmm        sign 0, magnitude m   lowered by m steps
1 mmmmm        sign 1, magnitude m   raised by m steps
=============  ====================  ============================

The trim rows of the electrical table give the span (trim_span, the smaller of the two full-code shifts), the
step (trim_lsb, the full span over 62) and the worst error of a bit weight or of the carry from 15 to 16
(trim_dnl), each at 27 C and 1.8 V at the process and passives of every corner. Copies of one unit transistor
make the binary weights, so the DAC is monotonic by design. Against its value at 27 C and 1.8 V (360.1 uV), the
step is 9.3% larger at -40 C and 1.6 V (393.8 uV) and 5.2% smaller at 125 C and 1.95 V (341.3 uV). Temperature
alone moves it by +3.8% (-40 C, 1.8 V) and the supply alone by +4.2% (27 C, 1.6 V), because gm1 follows the
supply through the bias unit current. These figures come from one run of the trim bench at tt on the extracted
cells, ``signoff sim signoff/refbuf.toml trim --corner tt --at temp=-40,27,125 --at vdd=1.6,1.8,1.95 --samples
0``, with the step taken as the full span over 62. A correction made at 27 C and 1.8 V therefore leaves up to
about 9% of itself at the cold, low-supply end of the range, about 1 mV of a full-code correction. The row
trimmed_offset shows what remains on every sample.

Under mismatch the steps are less even, most at the major carry from 15 to 16. Over 30 mismatch samples at tt
(``make trimlin``, extracted core, doc/trimlin.rst), the DNL of that carry lies between -0.69 and +0.64 LSB at
worst, and the largest step between adjacent codes is 1.64 LSB. The search uses each part's own steps, so only a
part whose offset falls in the middle of a wide step keeps more than 0.25 mV, about 1 part in 90,000 for the
offset spread of that run.

The correction follows VIN, while the offset it cancels does not. The DAC's reference current is VIN / R_T, so a
step grows by 8.3% for each 100 mV that VIN rises. Trim the part at the VIN it will run at. A part trimmed at
1.2 V and run at 1.3 V keeps 8.3% of its correction, about 0.9 mV at full code.

A trimmed part settles within the same 250 ns as an untrimmed one. The reference current follows each step of
VIN, and its loop is compensated at the gate of its pass devices, so the DAC current follows the step without
first jumping past its new value. In ``signoff run signoff/refbuf.toml`` (extracted core) the reference loop
overshoots a 10 mV step by at most 5.4% (ff_cold, row trim_ref_overshoot), and the units' gate line is within
0.21% of its change 200 ns after a step (ss_hot, row trim_ref_settle). The rows settle_up_trim and
settle_down_trim of the electrical table hold the 0.1% settling time at codes -31, -8, +8 and +31 into 2 pF and
20 pF at every corner. The slowest is 150.6 ns (ss_hot, 2 pF, code +31, down step), against 140.9 ns at code 0
there.

.. figure:: trim_histogram.png

   Offset (VOUT - VIN at 1.2 V) of the fixed-seed mismatch samples at code 0 and with the code found by the trim
   search, both at each corner's own supply and temperature. The trimsearch bench of
   ``signoff run signoff/refbuf.toml``, extracted cells.

The trimsearch bench follows the production sequence on each mismatch sample. At 27 C and 1.8 V it reads
VOUT - VIN at code 0 and takes the sign that corrects it, then decides the magnitude bits from the most
significant down by successive approximation and keeps the best of the last code and its two neighbours. The
remaining offset is the row trim_residual. With the same sample and code it then reads the offset at the
corner's own supply and temperature (row trimmed_offset). Every reading is the mean of the last microsecond of a
settled transient.

In production, trim each part as follows:

1. At 27 C and 1.8 V, with VIN at the voltage the part will run at (1.2 V in the runs here), put VOUT on the test
   bus (atb_sel 01) and read VOUT - VIN. Read the bus with a meter of 10 MOhm or more, as the row atb_vout does.
   TG_OUT's on-resistance divides with the meter, so a 100 kOhm input reads VOUT about 2% low, more than the whole
   trim span.
2. Search the code with the bus on VOUT, as above, loading each trial word through the serial port. Each word
   takes effect at its load edge, and VOUT settles within a few microseconds.
3. Write the code into the chip's one-time memory. The chip's controller must load it into the register after
   every reset, because reset clears the trim to code 0 and with it to the untrimmed buffer.

A sample whose offset lies beyond the span ends at full code and keeps the rest. The specification allows an
untrimmed offset of up to 10 mV, inside the span at every corner.

Power-down
----------

EN is a 1.8 V CMOS input, active high, with its own inverter in each cell. With EN low the bias lines sit at their
off rails, so every branch of the bias, the core and the test bus is off, VOUT is pulled to VSS through an NMOS
and through M8, whose gate X1 is pulled to VDD, and the trim DAC's gate line is pulled up. The trim code and the
test-mode register keep their state, since they are held outside the buffer. A test bus selected onto VOUT opens
while EN is low, so the bus is not tied to VSS and other macros on it are not loaded.

When EN rises, the bias starts as after a supply ramp. The core then runs on two of its six tail units, with the
trim DAC held off, until a soft-start timer in the core switches in the other four units and releases the DAC,
about 1.5 us after the bias lines are up. At a third of its tail the first stage slews slowly enough for the
output stage to follow into 20 pF, so VOUT rises from 0 V to VIN without overshoot. A buffer that powers up with
EN tied high goes through the same soft start.

The figures below come from the pd bench of ``signoff run signoff/refbuf.toml`` (extracted bias, core and test bus)
at the five corners, at 2 and 20 pF and at trim codes 0 and +31. The deck ramps the supply
with EN low and wakes the buffer three times: from that cold power-down, from a power-down of 6 us entered while
running, and after a 200 ns low pulse. Each wake figure is the worst of the three.

=======================================  =====  =========  =========  =========  ======  ==========================
Figure                                   Load   Minimum    tt         Maximum    Unit    Worst at
=======================================  =====  =========  =========  =========  ======  ==========================
Supply current, EN low (pd_current)      2 pF   0.0018     0.0130     0.750      uA      ff_hot, code +31
VOUT 1 us after EN falls (pd_vout)       20 pF  0.00002    0.0003     0.0005     mV      ss_hot, code +31
Lowest X1 or Z at the entry (pd_entry)   2 pF   -135.0     126.7      170.7      mV      ss_cold, code +31
Wake-up to 0.1% (wake_up)                2 pF   0.83       1.67       2.58       us      ss_cold, code +31
Wake-up to 0.1% (wake_up)                20 pF  0.62       1.66       2.57       us      ss_cold, code +31
Overshoot after a wake (wake_overshoot)  2 pF   0.001      1.58       2.26       mV      ss_hot, code 0
Overshoot after a wake (wake_overshoot)  20 pF  0.018      0.82       1.21       mV      ss_hot, code 0
=======================================  =====  =========  =========  =========  ======  ==========================

The tt column gives the worse of codes 0 and +31 at tt, and the other columns span every corner and both codes. The rows hold the power-down current to 0.1 uA at
tt and 1 uA at every corner, VOUT to 10 mV, X1 and Z to -300 mV or above, the wake to 5 us and the overshoot to
12 mV.

In power-down the folding nodes, the test bus's bias tap and the start-up circuit are held at a rail, so an entry
and a wake put no more across any transistor than the supply, apart from the short overshoot of switching nodes.
Through an entry while running, 10 us of power-down and a wake, with EN edges of 1 ns or 1 us at trim codes
0 and +31, the largest voltage between two terminals of any transistor is at most 1.897 V at tt, 1.771 V at ss_cold
and 1.670 V at ss_hot (row pd_device_voltage, stress bench of ``signoff run signoff/refbuf.toml``, extracted
cells), against the 1.95 V rating of the 1.8 V devices. At ff_cold and ff_hot the supply is itself 1.95 V, and the
inverter outputs and the bias lines that the switches release overshoot a rail by tens of millivolts, for under a
nanosecond to tens of nanoseconds, at the edges of EN. A select cleared while EN is low leaves the inner node of
TG_OUT's NAND below VSS until the next wake, so the NAND's EN device holds more than the supply for the rest of the
power-down, and more than 1.95 V at ff_cold. The stress bench's figure at these two corners is 2.050 V (ff_cold,
row pd_device_voltage_ff), which is not met and stands on the pending list.

The power-down current is the leakage of the devices that hold the supply across them. It is highest at ff_hot,
and higher there at trim code +31 than at code 0. At code +31 the pull-up holds FB at VDD, and the steering switch
and the bit switches pass that level on to the DAC's off units, which then leak across most of the supply (13 nA
at tt, against 4 nA at code 0). With VOUT selected onto a bus held at 0.5 V and EN low, the bus draws at most
0.24 nA, at ff_hot (row mixed_pd_bus, mixed-signal bench, every corner). A wake at code +31
takes 0.3 to 1.2 us longer than at code 0, because the DAC is released only when the soft start ends and its
reference then settles.

.. figure:: wake.png

   Wake from a power-down entered while running, into 2 and 20 pF at trim code 0, at the five corners. The pd
   bench of ``signoff run signoff/refbuf.toml``, extracted cells.

Real-number model
-----------------

``model/refbuf_model.sv`` (module ``refbuf_model``) stands in for the buffer in chip simulations. It has the
real ports vdd, vin, vout and atb and the logic inputs en, atb_vout, atb_ibias and trim[5:0], and it runs with a fixed time step
in Icarus (``iverilog -g2012``). It slews where the transistors do, keeps the compensation zero of the tracking
law from the drawn sizes, and drives atb as the voltage that a tester with a 100 kOhm input reads (parameter
RTESTER). A real reading of VOUT needs a meter of 10 MOhm or more, as under `Offset trim`_. Its parameters
are measured by the model bench at the corner it runs, and the defaults are those of tt. The row model_settling
compares its 0.1% settling time into 10 pF with the extracted core's at tt. Its input trim[5:0] moves VOUT - VIN
by (trim[5] ? +1 : -1) x trim[4:0] x LSB x vin / 1.2 V, with the step LSB at 1.2 V measured on the transistors by
the model bench, and the
row model_trim compares the model's shift at full code (sign 0, magnitude 31) with the transistors'. With en low
the model discharges vout to 0 V; after en rises it holds its first stage off for the bias's wake delay, runs it
on a third of its tail until the soft start ends, and then as before. The row model_wake compares its wake into
20 pF with the transistors' at tt. The page Real-number model of the project gives its equations and parameters.

Limits of use
-------------

One select at a time
~~~~~~~~~~~~~~~~~~~~

Never drive ATB_VOUT and ATB_IBIAS high together. With both on, the bus is joined to VOUT, so it shows VOUT and
not the bias current, and a tester that holds the bus at 0.5 V loads the reference line through TG_OUT. The
register never sets both, so this matters only if you drive the cell's selects directly.

Reading the bias current
~~~~~~~~~~~~~~~~~~~~~~~~

With ATB_IBIAS high, the tap sources one bias unit current into the bus. Hold the bus at 0.5 V with your tester
while you read it, as the atb bench does for the rows atb_ibias_min and atb_ibias_max. The tap stays in
saturation with the bus up to about VDD - 0.4 V. Above that, the current falls off quickly.

This was checked with a copy of the atb bench (not part of the project's benches), in which the tester source
steps from 0.5 V to VDD - 0.8 V and then in 0.1 V steps up to VDD - 0.1 V, 2 us at each level. It was run once at
each of the five corners with ``signoff sim``, before the bias and test bus were drawn (extracted core, bias and
test bus from their schematics). The table
gives the change of the current against its value with the bus at 0.5 V.

==============  ======  =======  ======  =======  ======
Bus voltage     tt      ss_cold  ss_hot  ff_cold  ff_hot
==============  ======  =======  ======  =======  ======
0.5 V (uA)      4.85    3.41     4.84    5.14     7.09
VDD - 0.8 V     -2.3%   -2.6%    -2.4%   -1.7%    -3.5%
VDD - 0.4 V     -3.8%   -2.9%    -4.4%   -3.1%    -6.1%
VDD - 0.3 V     -5.3%   -3.9%    -7.6%   -4.3%    -9.7%
VDD - 0.2 V     -12.2%  -8.0%    -20.3%  -8.4%    -23.5%
==============  ======  =======  ======  =======  ======

The few percent lost up to VDD - 0.4 V come from the output resistance of the tap, and the steep fall beyond it
from the tap leaving saturation. Read the current at 0.5 V to compare it with the rows atb_ibias_min and
atb_ibias_max of the electrical table.

Reading VOUT on the bus
~~~~~~~~~~~~~~~~~~~~~~~

Read the bus with a meter of 10 MOhm or more, as the row atb_vout does. TG_OUT's on-resistance divides with the
meter, so a 100 kOhm input reads VOUT about 2% low, more than the whole trim span.

Switching VOUT onto the bus
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When you set atb_sel to 01 while the bus is discharged, the bus charge is shared with the reference line through
TG_OUT, and VOUT dips. The second stage sources a fixed current into its load, so VOUT recovers only as fast as
that current can charge the bus. Any circuit that uses the reference during this time sees the dip.

The glitch bench holds the buffer settled at VIN 1.2 V into 10 pF, with a 30 pF bus held at 0 V by a 10 MOhm
tester resistance, and then drives ATB_VOUT high through 100 Ohm with a 1 ns edge. The dip is the depth of VOUT
below its value before the edge, and the recovery runs from the edge until VOUT last enters 1 mV of its final
value. The figures come from ``signoff sim signoff/refbuf.toml glitch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
(extracted bias, core and test bus).

=======  =========  ==============
Corner   Dip (mV)   Recovery (ns)
=======  =========  ==============
tt       507        283
ss_cold  571        396
ss_hot   323        366
ff_cold  616        307
ff_hot   387        221
=======  =========  ==============

VOUT reaches its lowest point 24 to 42 ns after the edge. While the loop recovers, it overshoots to 1.35 to
1.42 V before it settles (read from the waveforms of the same runs). To avoid the glitch, precharge the bus to
about VIN before you select VOUT, or switch the bus only while nothing uses the reference. Wait at least 0.5 us
after the sclk edge that loads the code before you read the bus.
