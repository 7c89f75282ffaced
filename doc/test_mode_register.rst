Test-mode register
==================

The test-mode register connects the analog test bus of enkbuffer. The production tester loads it serially. It
is not built yet; this page gives the behaviour that the register and its testbench must have.

Everything runs on one clock, ``sclk``, at up to 10 MHz, driven by the tester. At a rising edge of ``sclk`` with
``sle`` low, the shift register takes ``sdi``, most significant bit first. At a rising edge with ``sle`` high, the
shift register holds and the shadow register that drives the gates loads it, so the bus does not toggle while
bits shift. ``sdo`` is the last shift stage, for read-back and chaining.

=====  =========  ============================================================
Bits   Name       Values
=====  =========  ============================================================
1:0    atb_sel    00 off, 01 VOUT to ATB, 10 bias current to ATB, 11 off
7:2    spare      held and read back; reserved for the offset trim
=====  =========  ============================================================

At most one transmission gate is on in any state, reset included.

Reset
-----

``rst_n`` is asynchronous and active low, and clears both registers. Its release is synchronised to ``sclk`` by two
flip-flops, so the register leaves reset only at the second rising edge of ``sclk`` after ``rst_n`` rises.

After you release ``rst_n``, give two rising edges of ``sclk`` with ``sle`` low before the first data bit. The
register ignores ``sdi`` on those two edges. A tester that sends data on the first edge loses the first two bits
it shifts in (the trim bits 7:6 of a full word, or both ``atb_sel`` bits of a short one). The register's testbench
must use exactly this sequence, and must also show that data sent without the two edges is lost.
