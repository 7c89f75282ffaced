// refbuf test-mode register

module refbuf_tmr (
    input  logic rst_n,
    input  logic sclk,
    input  logic sdi,
    input  logic sle,
    output logic sdo,
    output logic atb_vout,
    output logic atb_ibias,
    output logic [5:0] trim
);

    localparam logic [1:0] SEL_VOUT  = 2'b01;
    localparam logic [1:0] SEL_IBIAS = 2'b10;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [7:0] shift;

    // synchronise the release of reset
    // Assertion stays asynchronous, release reaches the registers two sclk edges later.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // shift in MSB first, hold while loading
    always_ff @(posedge sclk or negedge run_n) begin
        if (!run_n)
            shift <= 8'h00;
        else if (!sle)
            shift <= {shift[6:0], sdi};
    end

    assign sdo = shift[7];

    // shadow register, decoded on load
    // The selects and the trim code are flip-flops, so neither the gates nor the DAC see
    // the word while it shifts.
    always_ff @(posedge sclk or negedge run_n) begin
        if (!run_n) begin
            atb_vout  <= 1'b0;
            atb_ibias <= 1'b0;
            trim      <= 6'b000000;
        end else if (sle) begin
            atb_vout  <= shift[1:0] == SEL_VOUT;
            atb_ibias <= shift[1:0] == SEL_IBIAS;
            trim      <= shift[7:2];
        end
    end

endmodule
