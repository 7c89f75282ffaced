Test-mode register
==================

The test-mode register connects the analog test bus of enkbuffer and holds the offset-trim code. The production
tester loads it serially. It is written in synthesisable SystemVerilog in ``rtl/refbuf_tmr.sv`` (module
``refbuf_tmr``) and is placed and routed with the sky130_fd_sc_hd cells.

Everything runs on one clock, ``sclk``, at up to 10 MHz, driven by the tester. At a rising edge of ``sclk`` with
``sle`` low, the shift register takes ``sdi``, most significant bit first. At a rising edge with ``sle`` high, the
shift register holds and the shadow register that drives the gates and the trim DAC loads it, so neither the bus
nor the trim changes while bits shift. ``sdo`` is the last shift stage, for read-back and chaining.

=========  =========  ============================================================
Port       Direction  Description
=========  =========  ============================================================
rst_n      input      asynchronous reset, active low
sclk       input      serial clock, up to 10 MHz
sdi        input      serial data, taken at the rising edge of ``sclk``
sle        input      load enable: high at a rising edge loads the shadow register
sdo        output     last shift stage, for read-back and chaining
atb_vout   output     high puts VOUT on ATB (to ATB_VOUT of the test bus)
atb_ibias  output     high puts the bias current on ATB (to ATB_IBIAS)
trim[5:0]  output     trim code to TRIM5..TRIM0 of the buffer, sign in trim[5]
=========  =========  ============================================================

=====  =========  ============================================================
Bits   Name       Values
=====  =========  ============================================================
1:0    atb_sel    00 off, 01 VOUT to ATB, 10 bias current to ATB, 11 off
6:2    magnitude  trim magnitude, 0 to 31 steps
7      sign       0 lowers VOUT, 1 raises it
=====  =========  ============================================================

At most one transmission gate is on in any state, reset included. The shadow register holds ``atb_sel`` already
decoded, so ``atb_vout`` and ``atb_ibias`` come straight from flip-flops and never glitch. It takes bits 7:2 as
``trim[5:0]`` at the same edge as the test-bus selects, so the DAC never sees a word in flight. Magnitude 0 with
either sign leaves the buffer untrimmed.

The trim code is usually written as a signed number from -31 to +31, where a positive code raises VOUT. Its sign
bit is 1 for a positive code and 0 otherwise, and its magnitude is the absolute value:

======  ==============  ==========================
Code    atb_sel         Word (bit 7 first)
======  ==============  ==========================
0       00 (bus off)    0 00000 00
+16     01 (VOUT)       1 10000 01
-5      00 (bus off)    0 00101 00
+31     10 (bias)       1 11111 10
======  ==============  ==========================

Every word sets both fields. To change the test bus without losing the trim, shift the trim code in again with
the new ``atb_sel``.

Loading a word
--------------

Each bit takes one period of ``sclk`` that starts at a falling edge. The tester strobes ``sdo`` at that falling
edge, changes ``sdi`` and ``sle`` within 20 ns after it, and the register acts at the rising edge in the middle
of the period. At 10 MHz this gives ``sdi`` and ``sle`` at least 30 ns of setup and 50 ns of hold. To set a code:

1. Pull ``rst_n`` low. Both registers clear, both gates are off and the trim is at code 0.
2. Release ``rst_n`` and give two rising edges of ``sclk`` with ``sle`` low.
3. Shift the eight bits in with ``sle`` low, bit 7 first (00000001 puts VOUT on the bus untrimmed, 00000010
   the bias current).
4. Give one rising edge of ``sclk`` with ``sle`` high. The gates and the trim change at this edge.

Steps 1 and 2 are needed once after power-up. Later words repeat steps 3 and 4 only.

Reading a word back
-------------------

Bit 7 of a word is on ``sdo`` as soon as the word is shifted in, and each further rising edge with ``sle``
low moves the next bit there. Strobe ``sdo`` at the falling edge that starts each of eight periods with ``sle``
low, and the word comes out bit 7 first while the next word goes in. To read a word without changing it, shift
the same word back in and give no edge with ``sle`` high: the shadow register keeps its value and the shift
register ends as it started.

Reset
-----

``rst_n`` is asynchronous and active low, and clears both registers. Its release is synchronised to ``sclk`` by two
flip-flops, so the register leaves reset only at the second rising edge of ``sclk`` after ``rst_n`` rises, and
takes the first data bit at the third.

Reset sets the trim to code 0, the untrimmed buffer. Load the trimmed code again after every reset.

After you release ``rst_n``, give two rising edges of ``sclk`` with ``sle`` low before the first data bit. The
register ignores ``sdi`` on those two edges. A tester that sends data on the first edge loses the first two bits
it shifts in (the trim bits 7:6 of a full word, or both ``atb_sel`` bits of a short one). The register's testbench
uses exactly this sequence, and also shows that data sent without the two edges is lost.

Verification
------------

``signoff sim signoff/refbuf.toml logic`` runs two testbenches of the RTL in Icarus. The first drives the
register with the sequence above around the real-number model of the buffer. It loads every ``atb_sel`` code
with four patterns in bits 7:2, reads each word back, checks the selects and the trim code after each load,
resets in mid-shift with ``sclk`` low and high, checks the voltage on the model's ATB for each code, and checks at
every edge of ``sclk`` that the two selects are never high together. With VOUT on the bus it loads codes +16 and
-16 and checks that ATB moves by 16 steps up and down from the untrimmed level, within a tenth of a step, and that
sign 1 with magnitude 0 moves nothing. The second testbench holds ``rst_n`` low with ``sdi`` and ``sle``
unknown, releases it and counts the outputs (``sdo``, both selects and the six trim bits) still unknown after the
two edges. That run printed failures = 0 and unknown_after_reset = 0.

``signoff sim signoff/refbuf.toml mixed`` runs the RTL in Icarus through d_cosim beside the transistor-level
buffer. The register loads 00000001, then 11000001 (code +16, VOUT still on the bus), then 00000010. On the
schematic, ATB rose by 5.75 mV at tt and 6.17 mV at ss_cold at the trim load (figure trim_shift_mv).
The register then selects VOUT again, EN falls, and the tester holds the bus at 0.5 V from 0.5 us after the
edge. The current into the macro's ATB pin, averaged from 3 to 4.5 us after the edge, must stay within 0.1 uA
(figure pd_bus_ua, row mixed_pd_bus), because EN opens the output gate. The tester's own meter is left out of
that figure. After EN rises again with the bus released, the bus follows the woken VOUT (figure
vout_wake_err_mv, 4 us after the edge). ``signoff sim signoff/refbuf.toml mixed --corner tt,ss_cold,ff_hot
--schematic`` gave pd_bus_ua of 0.33 pA at tt, 1.2 pA at ss_cold and 0.24 nA at ff_hot, and vout_wake_err_mv of
0.27, 0.29 and 0.22 mV, with every cell as a schematic.

``signoff sim signoff/refbuf.toml flow`` takes the register through the stock OpenROAD flow on sky130hd, timed
at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate and ``sclk`` at
10 MHz. On the routed layout with the flow's own extraction it printed no routing, antenna, setup or hold
violation, a worst slack of 1.472 ns at the slow corner and 0.149 ns at the fast one, both on hold checks.
