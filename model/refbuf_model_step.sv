// refbuf model step bench
`timescale 1ns/1ps

module refbuf_model_step #(
    parameter real VDD = 1.8,
    parameter real SAMPLE = 0.5,        // output sample interval (ns)
    parameter string TABLE = "step.txt"
);

    real vdd, sig, vout, atb;
    integer dump;

    refbuf_model dut (
        .vdd(vdd), .vin(sig), .vout(vout), .en(1'b1),
        .atb_vout(1'b0), .atb_ibias(1'b0), .trim(6'b000000), .atb(atb)
    );

    // supply ramp over 1 us, then 100 mV steps up at 8 us and down at 10 us with 1 ns edges
    always #(SAMPLE) begin
        vdd = ramp(0.0, VDD, 0.0, 1000.0);
        sig = 1.1 + ramp(0.0, 0.1, 8000.0, 8001.0) - ramp(0.0, 0.1, 10000.0, 10001.0);
    end

    initial begin
        vdd = 0.0;
        sig = 1.1;
        dump = $fopen(TABLE, "w");
        if (dump == 0) $fatal(1, "refbuf_model_step: cannot write %s", TABLE);
        $fdisplay(dump, " time v(vout)");
        repeat (12000.0 / SAMPLE + 1) begin
            $fdisplay(dump, " %.9e %.9e", $realtime * 1.0e-9, vout);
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
