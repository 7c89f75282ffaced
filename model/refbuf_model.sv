// refbuf real-number model
`timescale 1ns/1ps

module refbuf_model #(
    parameter real DT = 0.05,           // integration step (ns)
    parameter real GM1 = 308.9e-6,      // stage 1 transconductance into X1 (S)
    parameter real P1F = 78.4e6,        // folding nodes and mirror as one pole (Hz)
    parameter real ITAIL = 29.27e-6,    // tail current (A)
    parameter real A1 = 3009.0,         // stage 1 gain, gm1 / g1
    parameter real CX1 = 0.1487e-12,    // X1 to ground (F)
    parameter real VX1Q = 0.6764,       // rest point of X1 (V)
    parameter real VEFFZ = 0.123,       // MZ overdrive over its slope factor (V)
    parameter real CC = 3.670e-12,      // Miller capacitor with its plate-to-plate wiring (F)
    parameter real GM8 = 2.114e-3,      // stage 2 transconductance (S)
    parameter real A2 = 69.56,          // stage 2 gain, gm8 / g2
    parameter real I9 = 194.3e-6,       // M9 load current (A)
    parameter real GM9 = 2.071e-3,      // M9 transconductance (S)
    parameter real HBP = 0.01709,       // share of an OUT step that couples onto VBP
    parameter real TBP = 61.3e-9,       // recovery time constant of VBP (s)
    parameter real COUT = 0.319e-12,    // OUT to ground (F)
    parameter real VOUTQ = 1.2,         // rest point of OUT (V)
    parameter real VOS = 4.1e-6,        // systematic input offset (V)
    parameter real IDD = 321.3e-6,      // supply current, test bus off (A)
    parameter real CL = 10.0e-12,       // load (F)
    parameter real RLINE = 10.0,        // reference line (Ohm)
    parameter real RON = 2.267e3,       // TG_OUT on-resistance (Ohm)
    parameter real IBIAS = 4.844e-6,    // bias unit current on the tap (A)
    parameter real RTESTER = 100.0e3,   // tester input resistance on ATB (Ohm)
    parameter real VDD_GOOD = 1.4,      // lowest supply at which the buffer works (V)
    parameter real LSB = 0.36e-3,       // one trim step at VOUT with vin at 1.2 V (V)
    parameter real RPD = 962.7,         // OUT to VSS in power-down, M8 included (Ohm)
    parameter real T_BIAS = 0.208e-6,   // wake of the bias, from EN or a good supply (s)
    parameter real T_SOFT = 1.010e-6    // end of the soft start, from the same moment (s)
) (
    input  real  vdd,
    input  real  vin,
    output real  vout,
    input  logic en,
    input  logic atb_vout,
    input  logic atb_ibias,
    input  logic [5:0] trim,
    output real  atb
);

    // RZ gm8 of the tracking law, from the drawn W/L of M8, MZ, M12 and M13
    localparam real K = ((25.0 / 0.5) / (12.0 / 1.0)) * $sqrt((6.0 / 1.0) / (2.5 / 0.5));
    localparam real PI = 3.141592653589793;
    localparam real H = DT * 1.0e-9;

    real rz, g1, g2;
    real i1, i1f, im, i8, i9, iline;
    real vx1, vz, vcc, vload, vbp, vout_last;
    real ex, ez, u8;
    real vtrim, tail;
    real off, awake;

    initial begin
        rz = K / GM8;
        g1 = GM1 / A1;
        g2 = GM8 / A2;
        vout = 0.0;
        atb = 0.0;
        vload = 0.0;
        off = 0.0;
        rest();
    end

    // hold the core at rest
    task rest;
        begin
            i1f = 0.0;
            vx1 = VX1Q;
            vcc = VX1Q;
            vbp = 0.0;
            vout_last = vout;
        end
    endtask

    always #(DT) begin
        // time since the supply came up with EN high (s)
        if (vdd < VDD_GOOD || en !== 1'b1) off = $realtime;
        awake = 1.0e-9 * ($realtime - off);

        if (vdd < VDD_GOOD) begin
            vout = 0.0;
            vload = 0.0;
            rest();
        end else if (awake < T_BIAS) begin
            // EN low, or the bias still waking: stage 1 is off and X1 sits at VDD, so M8 and the
            // pull-down hold OUT low; the model lumps both into RPD
            vout = vload * RPD / (RPD + RLINE);
            vload = vload - H * vout / (RPD * (CL + COUT));
            rest();
        end else begin
            // MZ in triode between X1 and Z: RZ = K / gm8 at rest, lower as the channel opens
            vz = vout + vcc;
            ex = VEFFZ - (vx1 - VX1Q);
            ez = VEFFZ - (vz - VX1Q);
            if (ex < 0.0) ex = 0.0;
            if (ez < 0.0) ez = 0.0;
            im = (ez * ez - ex * ex) / (2.0 * rz * VEFFZ);

            // M8 in square law through its rest point, never below 0
            u8 = 1.0 + GM8 * (vx1 - VX1Q) / (2.0 * I9);
            i8 = (u8 > 0.0) ? I9 * u8 * u8 : 0.0;

            // M9 sources I9 less the dip of VBP, which follows OUT through M9's gate-drain capacitance
            i9 = I9 - GM9 * vbp;

            // OUT is solved from its currents, since 10 Ohm of line to the load is a ps time constant
            vout = (vload / RLINE + i9 - i8 + g2 * VOUTQ + im) / (1.0 / RLINE + g2);
            iline = (vout - vload) / RLINE;

            // trim as a shift of the input: sign 1 raises VOUT, magnitude 0 moves nothing
            // The DAC's reference is VIN / R_T, so its step follows vin.
            vtrim = (trim[5] === 1'b1 ? 1.0 : -1.0) * trim[4:0] * LSB * vin / 1.2;

            // soft start: two of the six tail units and no trim
            // gm1 falls with the tail, as in weak inversion.
            tail = ITAIL;
            if (awake < T_SOFT) begin
                tail = ITAIL / 3.0;
                vtrim = 0.0;
            end

            // stage 1 pulls X1 down as vin rises above vout
            i1 = tail * $tanh(GM1 * (vin + vtrim - vout - VOS) / ITAIL);
            i1f = i1f + H * 2.0 * PI * P1F * (i1 - i1f);
            vx1 = vx1 + H * (-i1f - g1 * (vx1 - VX1Q) - im) / CX1;
            vcc = vcc + H * im / CC;
            vload = vload + H * iline / (CL + COUT);
            vbp = vbp + HBP * (vout - vout_last) - H * vbp / TBP;
            vout_last = vout;

            // X1 cannot leave the rails
            if (vx1 < 0.0) vx1 = 0.0;
            if (vx1 > vdd) vx1 = vdd;
        end

        // test bus into the tester's input resistance
        // EN gates the output switch, and the bias tap carries nothing until the bias is up.
        atb = 0.0;
        if (vdd >= VDD_GOOD) begin
            if (atb_vout === 1'b1 && en === 1'b1) atb = atb + vout * RTESTER / (RTESTER + RON);
            if (atb_ibias === 1'b1 && awake >= T_BIAS) atb = atb + IBIAS * RTESTER;
        end
    end

endmodule
