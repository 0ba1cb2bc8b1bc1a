// power-up and 10 MHz transimpedance of the habrix model
// params.svh is written by scripts/model.tcl beside the run

`timescale 1ps/1ps
`include "params.svh"

module rx_frontend_tb;

    localparam real PI = 3.141592653589793;
    localparam real RAMP = 1e-6;
    localparam real LIGHT = 20e-6;
    localparam real SINE = 1e-6;
    localparam real FREQUENCY = 10e6;

    real iin = 0.0, ibias = 0.0, vdd = 0.0, vss = 0.0;
    real outp, outn;
    logic g1 = `RX_G1;
    logic g0 = `RX_G0;
    integer powerup, sine;

    // at tt and ff_hot, code 3, a 250 ps step reads the same power-up times as 100 ps, the late mean within
    // 0.1 uV and the transimpedance within 0.0002 dB, in under half the time
    rx_frontend #(`RX_PARAMETERS, .STEP(250e-12)) dut (
        .iin(iin), .ibias(ibias), .g1(g1), .g0(g0),
        .outp(outp), .outn(outn), .vdd(vdd), .vss(vss));

    // supply and reference ramp together, as in the transistor power-up
    always #250 begin : stimulus
        real now;
        now = $realtime * 1e-12;
        vdd = `RX_VDD * (now < RAMP ? now / RAMP : 1.0);
        ibias = 20e-6 * (now < RAMP ? now / RAMP : 1.0);
        iin = LIGHT;
        if (now >= `RX_STOP)
            iin = LIGHT + SINE * $sin(2.0 * PI * FREQUENCY * (now - `RX_STOP));
    end

    initial begin
        powerup = $fopen("model_powerup.dat", "w");
        sine = $fopen("model_sine.dat", "w");
        if (powerup == 0 || sine == 0)
            $fatal(1, "rx_frontend_tb: cannot write the records");
    end

    // power-up every 10 ns with both integrators, then the output under the sine every 0.5 ns
    always #10000 begin
        if ($realtime * 1e-12 <= `RX_STOP)
            $fdisplay(powerup, "%.6e %.9e %.6e %.6e", $realtime * 1e-12, outp - outn,
                      dut.return_out, vdd - dut.offset_across);
    end
    always #500 begin
        if ($realtime * 1e-12 >= `RX_STOP + 1e-6)
            $fdisplay(sine, "%.6e %.9e", $realtime * 1e-12, outp - outn);
    end

    initial begin
        #((`RX_STOP + 2e-6) * 1e12);
        $fclose(powerup);
        $fclose(sine);
        $finish;
    end

endmodule
