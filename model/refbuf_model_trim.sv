// refbuf model trim bench
`timescale 1ns/1ps

module refbuf_model_trim #(
    parameter real VDD = 1.8,
    parameter real VIN = 1.2,
    parameter integer CODE = -31,       // signed code from 15 us on; a positive code raises VOUT
    parameter real SAMPLE = 10.0,       // output sample interval (ns)
    parameter string TABLE = "trim.txt"
);

    real vdd, vin, vout, atb;
    logic [5:0] trim;
    integer dump;

    refbuf_model dut (
        .vdd(vdd), .vin(vin), .vout(vout), .en(1'b1),
        .atb_vout(1'b0), .atb_ibias(1'b0), .trim(trim), .atb(atb)
    );

    // supply ramp over 1 us at code 0, then the code at 15 us, each settling for 15 us
    always #(SAMPLE) vdd = ramp(0.0, VDD, 0.0, 1000.0);

    initial begin
        vdd = 0.0;
        vin = VIN;
        trim = 6'b000000;
        #(15000.0) trim = {CODE > 0 ? 1'b1 : 1'b0, CODE < 0 ? 5'(-CODE) : 5'(CODE)};
    end

    initial begin
        if (CODE < -31 || CODE > 31) $fatal(1, "refbuf_model_trim: code %0d beyond 31", CODE);
        dump = $fopen(TABLE, "w");
        if (dump == 0) $fatal(1, "refbuf_model_trim: cannot write %s", TABLE);
        $fdisplay(dump, " time v(vout) v(vin)");
        repeat (30000.0 / SAMPLE + 1) begin
            $fdisplay(dump, " %.9e %.9e %.9e", $realtime * 1.0e-9, vout, vin);
            #(SAMPLE);
        end
        $fclose(dump);
        $finish;
    end

    function real ramp(input real low, input real high, input real start, input real stop);
        if ($realtime <= start) ramp = low;
        else if ($realtime >= stop) ramp = high;
        else ramp = low + (high - low) * ($realtime - start) / (stop - start);
    endfunction

endmodule
