// refbuf_tmr testbench around the buffer's model

`timescale 1ns/1ps

module refbuf_tmr_tb;

    // Tester timing at 10 MHz: sdi and sle change 10 ns after the falling edge of sclk
    // (setup 40 ns, hold 60 ns), and sdo is read at the falling edge.
    localparam real PERIOD = 100.0;
    localparam real DRIVE = 10.0;
    localparam real START_WAIT = 20000.0;
    localparam real ATB_WAIT = 2000.0;
    localparam real ATB_TOLERANCE = 1e-3;
    localparam real VOUT_TOLERANCE = 20e-3;
    localparam real TRIM_TOLERANCE = 0.1;

    logic rst_n;
    logic sclk;
    logic sdi;
    logic sle;
    logic sdo;
    logic atb_vout;
    logic atb_ibias;
    logic [5:0] trim;
    real  vdd;
    real  vin;
    real  vout;
    real  atb;

    int   failures = 0;
    bit   started = 1'b0;
    bit   shifting = 1'b0;

    refbuf_tmr dut (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .sle(sle),
        .sdo(sdo), .atb_vout(atb_vout), .atb_ibias(atb_ibias), .trim(trim)
    );

    refbuf_model model (
        .vdd(vdd), .vin(vin), .vout(vout), .en(1'b1),
        .atb_vout(atb_vout), .atb_ibias(atb_ibias), .trim(trim), .atb(atb)
    );

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // watch both selects at every edge of sclk
    always @(sclk) begin
        check(!(atb_vout === 1'b1 && atb_ibias === 1'b1), "atb_vout and atb_ibias both high");
        // Icarus gives $isunknown of a concatenation as 1, so the bits are reduced instead.
        if (started)
            check((^{sdo, atb_vout, atb_ibias, trim}) !== 1'bx, "an output is unknown");
    end

    // watch the selects and the trim code while bits shift
    always @(atb_vout, atb_ibias, trim) begin
        if (shifting)
            check(1'b0, "a select or the trim code changed while bits shift");
    end

    // run one sclk period from a falling edge
    task automatic cycle(input logic data, input logic load);
        #(DRIVE) sdi = data;
        sle = load;
        #(PERIOD / 2 - DRIVE) sclk = 1'b1;
        #(PERIOD / 2) sclk = 1'b0;
    endtask

    // assert reset for two periods
    task automatic assert_reset();
        #(DRIVE) rst_n = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        #(2 * PERIOD - DRIVE);
    endtask

    // release reset as the tester does: two edges with sle low
    task automatic release_reset();
        #(DRIVE) rst_n = 1'b1;
        #(PERIOD - DRIVE);
        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b0);
    endtask

    // shift a word in MSB first and read the old one at sdo
    task automatic shift_word(input logic [7:0] word, output logic [7:0] readback);
        shifting = 1'b1;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            readback[bit_index] = sdo;
            cycle(word[bit_index], 1'b0);
        end
        shifting = 1'b0;
    endtask

    task automatic load_word();
        cycle(1'b0, 1'b1);
    endtask

    task automatic check_selects(input logic [1:0] select);
        check(atb_vout === (select == 2'b01),
              $sformatf("atb_vout is %b with atb_sel %b", atb_vout, select));
        check(atb_ibias === (select == 2'b10),
              $sformatf("atb_ibias is %b with atb_sel %b", atb_ibias, select));
    endtask

    task automatic check_trim(input logic [5:0] code);
        check(trim === code, $sformatf("trim is %b, expected %b", trim, code));
    endtask

    // compare the bus with what the tester must see
    task automatic check_atb(input logic [1:0] select);
        real expected;
        #(ATB_WAIT);
        case (select)
            2'b01: expected = vout * model.RTESTER / (model.RTESTER + model.RON);
            2'b10: expected = model.IBIAS * model.RTESTER;
            default: expected = 0.0;
        endcase
        check(atb - expected < ATB_TOLERANCE && expected - atb < ATB_TOLERANCE,
              $sformatf("ATB at %.4f V, expected %.4f V with atb_sel %b", atb, expected, select));
    endtask

    // load a trim word with VOUT on the bus and compare the move of ATB from untrimmed
    task automatic check_trim_step(input logic [7:0] word, input logic [7:0] previous,
                                   input real baseline, input int steps);
        logic [7:0] readback;
        real expected;
        real moved;
        shift_word(word, readback);
        check(readback === previous,
              $sformatf("read back 0x%02h, loaded 0x%02h", readback, previous));
        load_word();
        check_selects(2'b01);
        check_trim(word[7:2]);
        check_atb(2'b01);
        expected = steps * model.LSB * model.RTESTER / (model.RTESTER + model.RON);
        moved = atb - baseline;
        $display("logic bench: trim %b moves ATB %.4f mV, expected %.4f mV", word[7:2], 1e3 * moved,
                 1e3 * expected);
        check(moved - expected < TRIM_TOLERANCE * model.LSB && expected - moved < TRIM_TOLERANCE * model.LSB,
              $sformatf("ATB moved %.4f mV with trim %b, expected %.4f mV", 1e3 * moved, word[7:2],
                        1e3 * expected));
    endtask

    initial begin : sequence_main
        logic [7:0] previous;
        logic [7:0] readback;
        logic [7:0] word;
        logic [5:0] patterns [4];
        real untrimmed;

        $timeformat(-9, 0, " ns", 1);
        patterns = '{6'b000000, 6'b111111, 6'b101010, 6'b010101};
        vdd = 1.8;
        vin = 1.2;
        sclk = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        rst_n = 1'b1;

        // power up in reset and let the model settle
        $display("logic bench: reset and start-up of the model");
        assert_reset();
        started = 1'b1;
        check_selects(2'b00);
        check_trim(6'b000000);
        #(START_WAIT);
        check(vout - vin < VOUT_TOLERANCE && vin - vout < VOUT_TOLERANCE,
              $sformatf("model output at %.4f V for an input of %.4f V", vout, vin));
        check_atb(2'b00);
        release_reset();
        check_selects(2'b00);
        check_trim(6'b000000);

        // load every code with each pattern in bits 7:2 and read it back
        previous = 8'h00;
        for (int code = 0; code < 4; code++) begin
            for (int pattern = 0; pattern < 4; pattern++) begin
                word = {patterns[pattern], code[1:0]};
                $display("logic bench: word 0x%02h (atb_sel %b)", word, word[1:0]);
                shift_word(word, readback);
                check(readback === previous,
                      $sformatf("read back 0x%02h, loaded 0x%02h", readback, previous));
                check_selects(previous[1:0]);
                check_trim(previous[7:2]);
                load_word();
                check_selects(word[1:0]);
                check_trim(word[7:2]);
                check_atb(word[1:0]);
                previous = word;
            end
        end

        // read the last word back without changing it
        $display("logic bench: read-back of the last word");
        shift_word(previous, readback);
        check(readback === previous,
              $sformatf("read back 0x%02h, loaded 0x%02h", readback, previous));

        // trim through the model, VOUT on the bus: untrimmed, sign 1 and sign 0 at magnitude 16,
        // then sign 1 at magnitude 0
        $display("logic bench: trim codes +16, -16 and sign 1 magnitude 0 on the model");
        shift_word(8'b0_00000_01, readback);
        load_word();
        check_trim(6'b000000);
        check_atb(2'b01);
        untrimmed = atb;
        check_trim_step(8'b1_10000_01, 8'b0_00000_01, untrimmed, 16);
        check_trim_step(8'b0_10000_01, 8'b1_10000_01, untrimmed, -16);
        check_trim_step(8'b1_00000_01, 8'b0_10000_01, untrimmed, 0);
        shift_word(8'h00, readback);
        check(readback === 8'b1_00000_01,
              $sformatf("read back 0x%02h, loaded 0x%02h", readback, 8'b1_00000_01));

        // reset in mid-shift with sclk low, VOUT on the bus
        $display("logic bench: reset in mid-shift, sclk low");
        shift_word(8'b1011_0101, readback);
        load_word();
        check_selects(2'b01);
        check_trim(6'b101101);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            cycle(bit_index[0], 1'b0);
        #(DRIVE + 15) rst_n = 1'b0;
        #1 check_selects(2'b00);
        check_trim(6'b000000);
        check(sdo === 1'b0, "sdo not cleared by reset");
        #(2 * PERIOD - DRIVE - 16);
        release_reset();
        check_selects(2'b00);
        check_trim(6'b000000);
        check_atb(2'b00);
        shift_word(8'h00, readback);
        check(readback === 8'h00, $sformatf("shift register holds 0x%02h after reset", readback));

        // reset in mid-shift with sclk high, bias current on the bus
        $display("logic bench: reset in mid-shift, sclk high");
        shift_word(8'b0100_1110, readback);
        load_word();
        check_selects(2'b10);
        check_trim(6'b010011);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            cycle(1'b1, 1'b0);
        #(DRIVE) sdi = 1'b1;
        #(PERIOD / 2 - DRIVE) sclk = 1'b1;
        #20 rst_n = 1'b0;
        #1 check_selects(2'b00);
        check_trim(6'b000000);
        check(sdo === 1'b0, "sdo not cleared by reset");
        #(PERIOD / 2 - 21) sclk = 1'b0;
        #(PERIOD);
        release_reset();
        check_selects(2'b00);
        check_trim(6'b000000);
        check_atb(2'b00);
        shift_word(8'h00, readback);
        check(readback === 8'h00, $sformatf("shift register holds 0x%02h after reset", readback));

        // a full word right after the release loses bits 7:6
        $display("logic bench: full word without the two edges after reset");
        assert_reset();
        #(DRIVE) rst_n = 1'b1;
        #(PERIOD - DRIVE);
        word = 8'b1110_1001;
        shift_word(word, readback);
        load_word();
        check_selects(2'b01);
        check_trim({2'b00, word[5:2]});
        shift_word(word, readback);
        check(readback === {2'b00, word[5:0]},
              $sformatf("read back 0x%02h, expected 0x%02h with bits 7:6 lost", readback,
                        {2'b00, word[5:0]}));

        // a short word right after the release is lost entirely
        $display("logic bench: short word without the two edges after reset");
        assert_reset();
        #(DRIVE) rst_n = 1'b1;
        #(PERIOD - DRIVE);
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        load_word();
        check_selects(2'b00);
        check_trim(6'b000000);
        check_atb(2'b00);

        $display("logic bench: done");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
