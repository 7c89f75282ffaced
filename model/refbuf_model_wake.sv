// refbuf model wake bench
`timescale 1ns/1ps

module refbuf_model_wake #(
    parameter real VDD = 1.8,
    parameter real VIN = 1.2,
    parameter real SAMPLE = 1.0,        // output sample interval (ns)
    parameter string TABLE = "wake.txt"
);

    real vdd, sig, vout, atb;
    logic en;
    integer dump;

    refbuf_model dut (
        .vdd(vdd), .vin(sig), .vout(vout), .en(en),
        .atb_vout(1'b0), .atb_ibias(1'b0), .trim(6'b000000), .atb(atb)
    );

    // supply ramp over 1 us with EN low, the input following it up to VIN
    always #(SAMPLE / 10.0) begin
        vdd = ramp(0.0, VDD, 0.0, 1000.0);
        sig = ramp(0.0, VIN, 0.0, 1000.0 * VIN / VDD);
    end

    // EN at the mid-edges of the transistors' 1 ns edges: high at 11 us, low at 21 us
    initial begin
        en = 1'b0;
        #(11000.5) en = 1'b1;
        #(10000.0) en = 1'b0;
    end

    initial begin
        vdd = 0.0;
        sig = 0.0;
        dump = $fopen(TABLE, "w");
        if (dump == 0) $fatal(1, "refbuf_model_wake: cannot write %s", TABLE);
        $fdisplay(dump, " time v(en) v(vout)");
        repeat (23000.0 / SAMPLE + 1) begin
            $fdisplay(dump, " %.9e %.9e %.9e", $realtime * 1.0e-9, en === 1'b1 ? vdd : 0.0, vout);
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
