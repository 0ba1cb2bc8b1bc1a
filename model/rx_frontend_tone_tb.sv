// tones of photocurrent through the habrix model from rest, for its -3 dB bandwidth
// params.svh is written by scripts/model.tcl beside the run, and tones.txt holds one period a line, in steps

`timescale 1ps/1ps
`include "params.svh"

module rx_frontend_tone_tb;

    localparam real PI = 3.141592653589793;
    localparam real STEP = 10e-12;
    localparam real LIGHT = 20e-6;
    localparam real SINE = 1e-6;
    localparam real SETTLE = 4e-9;
    localparam real RECORD = 2e-9;

    real iin = LIGHT, ibias = 20e-6, vdd = `RX_VDD, vss = 0.0;
    real outp, outn;
    logic g1 = `RX_G1;
    logic g0 = `RX_G0;
    integer tones, record, period;

    // at tt, code 3, the -3 dB frequency read at this step lies 0.2 % above the one at 2 ps
    // and 0.25 % above the one at 1 ps
    rx_frontend #(`RX_PARAMETERS, .STEP(STEP)) dut (
        .iin(iin), .ibias(ibias), .g1(g1), .g0(g0),
        .outp(outp), .outn(outn), .vdd(vdd), .vss(vss));

    // one tone, kept for whole periods once the poles have settled,
    // driven and sampled half a step away from the model's updates
    task automatic tone(input integer steps);
        integer i, settle, kept;
        real frequency;
        frequency = 1.0 / (steps * STEP);
        settle = $rtoi($ceil(SETTLE / STEP));
        kept = steps * $rtoi($ceil(RECORD / (steps * STEP)));
        for (i = 0; i < settle + kept; i = i + 1) begin
            iin = LIGHT + SINE * $sin(2.0 * PI * i / steps);
            #(STEP * 1e12);
            if (i >= settle)
                $fdisplay(record, "%.9e %.12e %.9e", frequency, $realtime * 1e-12, outp - outn);
        end
        iin = LIGHT;
    endtask

    initial begin
        tones = $fopen("tones.txt", "r");
        record = $fopen("model_tones.dat", "w");
        if (tones == 0 || record == 0)
            $fatal(1, "rx_frontend_tone_tb: cannot open tones.txt or the record");

        // both integrators start where the model's own power-up left them, before its first step
        #(STEP * 0.5e12);
        dut.return_out = `RX_RETURN_OUT;
        dut.offset_across = `RX_VDD - `RX_OFFSET_OUT;

        while ($fscanf(tones, "%d", period) == 1)
            tone(period);
        $fclose(tones);
        $fclose(record);
        $finish;
    end

endmodule
