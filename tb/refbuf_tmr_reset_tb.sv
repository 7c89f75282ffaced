// refbuf_tmr reset with unknown inputs

`timescale 1ns/1ps

module refbuf_tmr_reset_tb;

    localparam real PERIOD = 100.0;

    logic rst_n;
    logic sclk;
    logic sdi;
    logic sle;
    logic sdo;
    logic atb_vout;
    logic atb_ibias;
    logic [5:0] trim;

    refbuf_tmr dut (
        .rst_n(rst_n), .sclk(sclk), .sdi(sdi), .sle(sle),
        .sdo(sdo), .atb_vout(atb_vout), .atb_ibias(atb_ibias), .trim(trim)
    );

    function automatic int unknown(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    // run sclk at 10 MHz for 20 periods
    initial begin
        sclk = 1'b0;
        repeat (40) #(PERIOD / 2) sclk = ~sclk;
    end

    initial begin
        int count;

        sdi = 1'bx;
        sle = 1'bx;
        rst_n = 1'b1;

        // hold reset while sclk runs
        $display("reset test: rst_n low, sdi and sle unknown");
        #10 rst_n = 1'b0;
        repeat (4) @(negedge sclk);

        // release and give the two edges, inputs still unknown
        #10 rst_n = 1'b1;
        $display("reset test: rst_n released");
        repeat (2) @(posedge sclk);
        @(negedge sclk);

        count = unknown(sdo) + unknown(atb_vout) + unknown(atb_ibias);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            count += unknown(trim[bit_index]);
        $display("reset test: sdo %b, atb_vout %b, atb_ibias %b, trim %b", sdo, atb_vout, atb_ibias, trim);
        $display("unknown_after_reset = %0d", count);
        $finish;
    end

endmodule
