// habrix receiver front end, real-number model
// every parameter comes from the block runs of scripts/model.tcl at one corner; none has a usable default

`timescale 1ps/1ps

module rx_frontend #(
    parameter real STEP = 100e-12,
    parameter real VDD = 0.0,
    parameter real IBIAS = 20e-6,

    // every block's shape is (1 + N1 s) / (1 + D1 s + D2 s^2), fitted to its own ac run

    // tia pair, vd - vt against photocurrent less sink current
    parameter real TIA_R = 0.0,
    parameter real TIA_N1 = -1.0,
    parameter real TIA_D1 = 0.0,
    parameter real TIA_D2 = -1.0,

    // stages, one set for each level of the gain pin
    parameter real VGA1_GAIN_LO = 0.0,
    parameter real VGA1_GAIN_HI = 0.0,
    parameter real VGA1_N1_LO = -1.0,
    parameter real VGA1_N1_HI = -1.0,
    parameter real VGA1_D1_LO = 0.0,
    parameter real VGA1_D1_HI = 0.0,
    parameter real VGA1_D2_LO = -1.0,
    parameter real VGA1_D2_HI = -1.0,
    parameter real VGA1_TOP_LO = 0.0,
    parameter real VGA1_TOP_HI = 0.0,
    parameter real VGA1_BOTTOM_LO = 0.0,
    parameter real VGA1_BOTTOM_HI = 0.0,
    parameter real VGA2_GAIN_LO = 0.0,
    parameter real VGA2_GAIN_HI = 0.0,
    parameter real VGA2_N1_LO = -1.0,
    parameter real VGA2_N1_HI = -1.0,
    parameter real VGA2_D1_LO = 0.0,
    parameter real VGA2_D1_HI = 0.0,
    parameter real VGA2_D2_LO = -1.0,
    parameter real VGA2_D2_HI = -1.0,
    parameter real VGA2_TOP_LO = 0.0,
    parameter real VGA2_TOP_HI = 0.0,
    parameter real VGA2_BOTTOM_LO = 0.0,
    parameter real VGA2_BOTTOM_HI = 0.0,

    // buffer
    parameter real BUFFER_GAIN = 0.0,
    parameter real BUFFER_N1 = -1.0,
    parameter real BUFFER_D1 = 0.0,
    parameter real BUFFER_D2 = -1.0,
    parameter real BUFFER_OFFSET = 0.0,
    parameter real OUTPUT_COMMON = 0.0,

    // return loop: ota 1 with its output conductance into c1, degenerated sink
    parameter real RETURN_GM = 0.0,
    parameter real RETURN_OFFSET = 0.0,
    parameter real RETURN_UP = 0.0,
    parameter real RETURN_DOWN = 0.0,
    parameter real RETURN_C = 0.0,
    parameter real RETURN_G = -1.0,
    parameter real RETURN_REST = 0.0,
    parameter real RETURN_LOW = 0.0,
    parameter real RETURN_HIGH = 0.0,
    parameter real SINK_VTH = 0.0,
    parameter real SINK_R = 0.0,
    parameter real SINK_ROOT = 0.0,

    // offset loop: input filter, ota 2 at each level of g0 with its output conductance into c2 to vdd,
    // its tail current and the headroom its mirror needs, steering into the stage-1 loads at each level of g1
    parameter real FILTER_POLE = 0.0,
    parameter real OFFSET_GM_LO = 0.0,
    parameter real OFFSET_GM_HI = 0.0,
    parameter real OFFSET_OFFSET_LO = 0.0,
    parameter real OFFSET_OFFSET_HI = 0.0,
    parameter real OFFSET_UP = 0.0,
    parameter real OFFSET_DOWN = 0.0,
    parameter real OFFSET_C = 0.0,
    parameter real OFFSET_G = -1.0,
    parameter real OFFSET_REST = 0.0,
    parameter real OFFSET_LOW = 0.0,
    parameter real OFFSET_TAIL = 0.0,
    parameter real OFFSET_HEAD = 0.0,
    parameter real STEER_GAIN_LO = 0.0,
    parameter real STEER_GAIN_HI = 0.0,
    parameter real STEER_ZERO_LO = 0.0,
    parameter real STEER_ZERO_HI = 0.0,
    parameter real STEER_TOP_LO = 0.0,
    parameter real STEER_TOP_HI = 0.0,
    parameter real STEER_BOTTOM_LO = 0.0,
    parameter real STEER_BOTTOM_HI = 0.0
) (
    input real iin,
    input real ibias,
    input logic g1,
    input logic g0,
    output real outp,
    output real outn,
    input real vdd,
    input real vss
);

    localparam real PI = 3.141592653589793;

    // state
    real tia = 0.0;            // vd - vt
    real stage1 = 0.0;         // v1p - v1n
    real stage2 = 0.0;         // vop - von
    real buffered = 0.0;       // outp - outn
    real filtered = 0.0;       // ota 2 input
    real return_out = 0.0;     // c1 to vss, discharged at power-up
    real offset_across = 0.0;  // c2 to vdd, discharged at power-up
    real offset_out;
    real sink;

    // each shape's denominator output and its rate
    real tia_lag = 0.0, tia_rate = 0.0;
    real stage1_lag = 0.0, stage1_rate = 0.0;
    real stage2_lag = 0.0, stage2_rate = 0.0;
    real buffered_lag = 0.0, buffered_rate = 0.0;

    // share of the distance to a new value that one pole covers in one step
    function automatic real follow(input real pole);
        follow = 1.0 - $exp(-2.0 * PI * pole * STEP);
    endfunction

    // shapes of the tia, stage 1 at each level of g1, stage 2 at each level of g0 and the buffer
    localparam integer TIA = 0, VGA1_LO = 1, VGA1_HI = 2, VGA2_LO = 3, VGA2_HI = 4, BUFFER = 5;
    real n1 [0:5], d1 [0:5], d2 [0:5];

    // exp(A STEP) = alpha + beta A for each shape, from the poles of 1 + d1 s + d2 s^2
    real alpha [0:5], beta [0:5];

    initial begin : shapes
        integer k;
        real root, sigma, omega, spread, fast, slow;
        n1 = '{TIA_N1, VGA1_N1_LO, VGA1_N1_HI, VGA2_N1_LO, VGA2_N1_HI, BUFFER_N1};
        d1 = '{TIA_D1, VGA1_D1_LO, VGA1_D1_HI, VGA2_D1_LO, VGA2_D1_HI, BUFFER_D1};
        d2 = '{TIA_D2, VGA1_D2_LO, VGA1_D2_HI, VGA2_D2_LO, VGA2_D2_HI, BUFFER_D2};
        for (k = TIA; k <= BUFFER; k = k + 1) begin
            if (d2[k] == 0.0) begin
                alpha[k] = $exp(-STEP / d1[k]);
                beta[k] = 0.0;
            end else begin
                root = d1[k] * d1[k] - 4.0 * d2[k];
                sigma = -d1[k] / (2.0 * d2[k]);
                if (root > 0.0) begin
                    fast = sigma - $sqrt(root) / (2.0 * d2[k]);
                    slow = sigma + $sqrt(root) / (2.0 * d2[k]);
                    beta[k] = ($exp(slow * STEP) - $exp(fast * STEP)) / (slow - fast);
                    alpha[k] = (slow * $exp(fast * STEP) - fast * $exp(slow * STEP)) / (slow - fast);
                end else begin
                    omega = $sqrt(-root) / (2.0 * d2[k]);
                    spread = omega > 0.0 ? $sin(omega * STEP) / omega : STEP;
                    beta[k] = $exp(sigma * STEP) * spread;
                    alpha[k] = $exp(sigma * STEP) * ($cos(omega * STEP) - sigma * spread);
                end
            end
        end
    end

    // one step of a shape, exact for an input held over the step;
    // x is its denominator's output, and the zero adds n1 times that output's rate
    task automatic shape(input integer k, input real u, inout real x, inout real rate, output real y);
        real away;
        away = x - u;
        x = u + alpha[k] * away + beta[k] * rate;
        if (d2[k] == 0.0)
            rate = (u - x) / d1[k];
        else
            rate = alpha[k] * rate - beta[k] * (away + d1[k] * rate) / d2[k];
        y = x + n1[k] * rate;
    endtask

    // smooth limit with its own top and bottom, unit slope at zero, nothing while unbiased
    function automatic real limit(input real x, input real top, input real bottom);
        if (top <= 0.0 || bottom >= 0.0)
            limit = 0.0;
        else if (x >= 0.0)
            limit = top * $tanh(x / top);
        else
            limit = bottom * $tanh(x / bottom);
    endfunction

    // share of a mirror's current that is left with the given headroom, as a triode's against its saturation
    function automatic real triode(input real headroom, input real saturation);
        real u;
        u = headroom / saturation;
        if (u >= 1.0)
            triode = 1.0;
        else if (u <= 0.0)
            triode = 0.0;
        else
            triode = u * (2.0 - u);
    endfunction

    // degenerated square law, vg = vth + r i + root sqrt(i), solved for i
    function automatic real sink_current(input real gate);
        real overdrive, root;
        overdrive = gate - SINK_VTH;
        if (overdrive <= 0.0)
            sink_current = 0.0;
        else begin
            root = (-SINK_ROOT + $sqrt(SINK_ROOT * SINK_ROOT + 4.0 * SINK_R * overdrive)) / (2.0 * SINK_R);
            sink_current = root * root;
        end
    endfunction

    // every parameter must have come from a block run
    initial begin
        if (VDD <= 0.0 || TIA_R == 0.0 || TIA_N1 < 0.0 || TIA_D1 <= 0.0 || TIA_D2 < 0.0
                || VGA1_GAIN_LO == 0.0 || VGA1_GAIN_HI == 0.0 || VGA2_GAIN_LO == 0.0 || VGA2_GAIN_HI == 0.0
                || VGA1_N1_LO < 0.0 || VGA1_N1_HI < 0.0 || VGA1_D1_LO <= 0.0 || VGA1_D1_HI <= 0.0
                || VGA1_D2_LO < 0.0 || VGA1_D2_HI < 0.0
                || VGA2_N1_LO < 0.0 || VGA2_N1_HI < 0.0 || VGA2_D1_LO <= 0.0 || VGA2_D1_HI <= 0.0
                || VGA2_D2_LO < 0.0 || VGA2_D2_HI < 0.0
                || VGA1_TOP_LO <= 0.0 || VGA1_TOP_HI <= 0.0 || VGA2_TOP_LO <= 0.0 || VGA2_TOP_HI <= 0.0
                || VGA1_BOTTOM_LO >= 0.0 || VGA1_BOTTOM_HI >= 0.0 || VGA2_BOTTOM_LO >= 0.0 || VGA2_BOTTOM_HI >= 0.0
                || BUFFER_GAIN == 0.0 || BUFFER_N1 < 0.0 || BUFFER_D1 <= 0.0 || BUFFER_D2 < 0.0 || OUTPUT_COMMON <= 0.0
                || RETURN_GM == 0.0 || RETURN_UP <= 0.0 || RETURN_DOWN >= 0.0 || RETURN_C <= 0.0
                || RETURN_G < 0.0 || RETURN_REST <= 0.0 || OFFSET_G < 0.0 || OFFSET_REST <= 0.0
                || RETURN_HIGH <= RETURN_LOW || SINK_VTH <= 0.0 || SINK_R <= 0.0 || SINK_ROOT <= 0.0
                || FILTER_POLE <= 0.0 || OFFSET_GM_LO == 0.0 || OFFSET_GM_HI == 0.0 || OFFSET_UP <= 0.0 || OFFSET_DOWN >= 0.0
                || OFFSET_C <= 0.0 || OFFSET_TAIL <= 0.0 || OFFSET_HEAD <= 0.0
                || STEER_GAIN_LO == 0.0 || STEER_GAIN_HI == 0.0
                || STEER_TOP_LO <= 0.0 || STEER_TOP_HI <= 0.0 || STEER_BOTTOM_LO >= 0.0 || STEER_BOTTOM_HI >= 0.0)
            $fatal(1, "rx_frontend: a parameter is missing or has the wrong sign");
    end

    always #(STEP * 1e12) begin : step
        real bias, a1, top1, bottom1, a2, top2, bottom2;
        real steer_gain, steer_zero, steer_top, steer_bottom, ota_gm, ota_offset, drive, current;
        real difference, push, pull;

        // every block is biased from the reference current, which ramps with the supply
        bias = ibias / IBIAS;
        if (bias > 1.0) bias = 1.0;
        if (bias < 0.0) bias = 0.0;

        a1 = g1 ? VGA1_GAIN_HI : VGA1_GAIN_LO;
        top1 = bias * (g1 ? VGA1_TOP_HI : VGA1_TOP_LO);
        bottom1 = bias * (g1 ? VGA1_BOTTOM_HI : VGA1_BOTTOM_LO);
        a2 = g0 ? VGA2_GAIN_HI : VGA2_GAIN_LO;
        top2 = bias * (g0 ? VGA2_TOP_HI : VGA2_TOP_LO);
        bottom2 = bias * (g0 ? VGA2_BOTTOM_HI : VGA2_BOTTOM_LO);
        steer_gain = g1 ? STEER_GAIN_HI : STEER_GAIN_LO;
        steer_zero = g1 ? STEER_ZERO_HI : STEER_ZERO_LO;
        steer_top = bias * (g1 ? STEER_TOP_HI : STEER_TOP_LO);
        steer_bottom = bias * (g1 ? STEER_BOTTOM_HI : STEER_BOTTOM_LO);
        ota_gm = g0 ? OFFSET_GM_HI : OFFSET_GM_LO;
        ota_offset = g0 ? OFFSET_OFFSET_HI : OFFSET_OFFSET_LO;

        // tia pair and return loop
        sink = sink_current(return_out);
        shape(TIA, TIA_R * (iin - sink), tia_lag, tia_rate, tia);
        current = limit(RETURN_GM * (tia - RETURN_OFFSET), bias * RETURN_UP, bias * RETURN_DOWN)
                - bias * RETURN_G * (return_out - RETURN_REST);
        if (current > 0.0 && return_out >= vdd - (VDD - RETURN_HIGH)) current = 0.0;
        if (current < 0.0 && return_out <= RETURN_LOW) current = 0.0;
        return_out = return_out + current * STEP / RETURN_C;

        // steering pair, set by c2 against vdd
        offset_out = vdd - offset_across;
        drive = limit(steer_gain * (offset_out - vdd - steer_zero), steer_top, steer_bottom);

        // signal path
        shape(g1 ? VGA1_HI : VGA1_LO, limit(a1 * tia, top1, bottom1) + drive, stage1_lag, stage1_rate, stage1);
        shape(g0 ? VGA2_HI : VGA2_LO, limit(a2 * stage1, top2, bottom2), stage2_lag, stage2_rate, stage2);
        shape(BUFFER, BUFFER_GAIN * stage2 + BUFFER_OFFSET, buffered_lag, buffered_rate, buffered);

        // offset integrator
        filtered = filtered + follow(FILTER_POLE) * (stage2 - filtered);
        difference = limit(ota_gm * (filtered - ota_offset), bias * OFFSET_UP, bias * OFFSET_DOWN);

        // c2 powers up at vdd, where the mirror has no headroom to push and the pair still pulls
        push = 0.5 * (bias * OFFSET_TAIL + difference);
        pull = 0.5 * (bias * OFFSET_TAIL - difference);
        if (push < 0.0) push = 0.0;
        if (pull < 0.0) pull = 0.0;
        current = push * triode(vdd - offset_out, OFFSET_HEAD) - pull
                - bias * OFFSET_G * (offset_out - vdd + VDD - OFFSET_REST);
        if (current < 0.0 && offset_out <= OFFSET_LOW) current = 0.0;
        offset_across = offset_across - current * STEP / OFFSET_C;
    end

    assign outp = OUTPUT_COMMON * vdd / VDD + 0.5 * buffered;
    assign outn = OUTPUT_COMMON * vdd / VDD - 0.5 * buffered;

endmodule
