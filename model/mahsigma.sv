// Finite gain, slew and settling of the integrators follow Rosa, Sigma-Delta
// Converters, Ch. 3, and "Modelling the non-ideal behaviour of sigma-delta
// modulators", Sec. 4.

// phi2 settling of integrator k from state[k] towards target[k] in one
// half-phase, then its swing limit. The kick throws the output the wrong way
// first, so the output has to cover (1 + kick) times the step.
`define mahsigma_settle(k) \
    distance[k] = (1.0 + kick[k]) * (target[k] >= state[k] ? target[k] - state[k] : state[k] - target[k]); \
    if (tau[k] <= 0.0) \
        residual[k] = 0.0; \
    else if (slew[k] <= 0.0 || distance[k] <= slew[k] * tau[k]) \
        residual[k] = distance[k] * decay[k]; \
    else if (distance[k] / slew[k] - tau[k] >= half_phase_value) \
        residual[k] = distance[k] - slew[k] * half_phase_value; \
    else \
        residual[k] = slew[k] * tau[k] * $exp((distance[k] / slew[k] - tau[k] - half_phase_value) / tau[k]); \
    state[k] = target[k] >= state[k] ? target[k] - residual[k] : target[k] + residual[k]; \
    if (swing[k] > 0.0 && state[k] > swing[k]) \
        state[k] = swing[k]; \
    if (swing[k] > 0.0 && state[k] < -swing[k]) \
        state[k] = -swing[k];

// States, input and DAC levels are differential volts (full scale 1 V). A
// gain, slew or swing of 0 or less means no limit, and a tau of 0 or less
// full settling. slew1 and slew2 are differential, so the caller passes twice
// the slew of the slower output side. noise1 is referred to u and noise2 to
// the x1 input of the second integrator, both in V rms per sample. The
// comparator decides 1 where x2 >= offset - v * hysteresis / 2, with v the
// last decision (+1 after reset).
module mahsigma_model (
    input  logic clk,
    input  logic reset,
    input  real  u,
    output logic dout,
    output real  x1,
    output real  x2
);

    // One compiled model serves every run, so its parameters are variables, set by
    // set_parameter before reset is released, with the ideal loop as defaults. The
    // values used every clock are held in arrays because vvp loads an array word much
    // faster than a real variable.
    real a1_value = 0.25;
    real a2_value = 0.25;
    real a2c2_value = 0.125;
    real half_phase_value = 480e-9;
    real offset_value = 0.0;
    real hysteresis_value = 0.0;
    integer seed_value = 1;
    real gain [1:2] = '{0.0, 0.0};
    real tau [1:2] = '{0.0, 0.0};
    real slew [1:2] = '{0.0, 0.0};
    real kick [1:2] = '{0.0, 0.0};
    real swing [1:2] = '{0.0, 0.0};
    real noise [1:2] = '{0.0, 0.0};

    task automatic set_parameter(input string name, input real value, output bit known);
        known = 1'b1;
        if (name == "a1") a1_value = value;
        else if (name == "a2") a2_value = value;
        else if (name == "a2c2") a2c2_value = value;
        else if (name == "gain1") gain[1] = value;
        else if (name == "gain2") gain[2] = value;
        else if (name == "tau1") tau[1] = value;
        else if (name == "tau2") tau[2] = value;
        else if (name == "slew1") slew[1] = value;
        else if (name == "slew2") slew[2] = value;
        else if (name == "kick1") kick[1] = value;
        else if (name == "kick2") kick[2] = value;
        else if (name == "half_phase") half_phase_value = value;
        else if (name == "swing1") swing[1] = value;
        else if (name == "swing2") swing[2] = value;
        else if (name == "noise1") noise[1] = value;
        else if (name == "noise2") noise[2] = value;
        else if (name == "offset") offset_value = value;
        else if (name == "hysteresis") hysteresis_value = value;
        else if (name == "seed") seed_value = $rtoi(value);
        else known = 1'b0;
    endtask

    real state [1:2];
    real target [1:2];
    real sample [1:2];
    real pole [1:2];
    real decay [1:2];
    real distance [1:2];
    real residual [1:2];
    real a1_effective;
    real a2_effective;
    real a2c2_effective;
    real v;
    real radius;
    real angle;
    real draw [1:2];

    always @(posedge clk) begin
        if (reset) begin
            state[1] = 0.0;
            state[2] = 0.0;
            sample[1] = 0.0;
            sample[2] = 0.0;
            v = 1.0;

            // a small seed gives a small first draw, which is spent here
            draw[2] = seed_value - 2147483646.0 * $floor(seed_value / 2147483646.0) + 1.0;
            draw[2] = 48271.0 * draw[2];
            draw[2] = draw[2] - 2147483647.0 * $floor(draw[2] / 2147483647.0);

            // finite gain A with g = Cs / Cf keeps the state with the pole
            // (1 + 1/A) / (1 + (1 + g)/A) and scales the step by 1 / (1 + (1 + g)/A).
            // Both Cs2a and Cs2b load the second summing node in phi2.
            pole[1] = gain[1] > 0.0 ? (1.0 + 1.0 / gain[1]) / (1.0 + (1.0 + a1_value) / gain[1]) : 1.0;
            pole[2] = gain[2] > 0.0 ? (1.0 + 1.0 / gain[2]) / (1.0 + (1.0 + a2_value + a2c2_value) / gain[2]) : 1.0;
            a1_effective = gain[1] > 0.0 ? a1_value / (1.0 + (1.0 + a1_value) / gain[1]) : a1_value;
            a2_effective = gain[2] > 0.0 ? a2_value / (1.0 + (1.0 + a2_value + a2c2_value) / gain[2]) : a2_value;
            a2c2_effective = gain[2] > 0.0 ? a2c2_value / (1.0 + (1.0 + a2_value + a2c2_value) / gain[2]) : a2c2_value;

            decay[1] = tau[1] > 0.0 ? $exp(-half_phase_value / tau[1]) : 0.0;
            decay[2] = tau[2] > 0.0 ? $exp(-half_phase_value / tau[2]) : 0.0;
        end else begin
            // comparator
            v = state[2] >= offset_value - v * hysteresis_value / 2.0 ? 1.0 : -1.0;

            // Lehmer generator (multiplier 48271, modulus 2^31 - 1) into Box-Muller
            if (noise[1] > 0.0 || noise[2] > 0.0) begin
                draw[1] = 48271.0 * draw[2];
                draw[1] = draw[1] - 2147483647.0 * $floor(draw[1] / 2147483647.0);
                draw[2] = 48271.0 * draw[1];
                draw[2] = draw[2] - 2147483647.0 * $floor(draw[2] / 2147483647.0);
                radius = $sqrt(-2.0 * $ln(draw[1] / 2147483647.0));
                angle = 6.283185307179586 * draw[2] / 2147483647.0;
                sample[1] = noise[1] * radius * $cos(angle);
                sample[2] = noise[2] * radius * $sin(angle);
            end

            target[1] = pole[1] * state[1] + a1_effective * (u + sample[1] - v);
            target[2] = pole[2] * state[2] + a2_effective * (state[1] + sample[2]) - a2c2_effective * v;

            `mahsigma_settle(1)
            `mahsigma_settle(2)
        end

        x1 = state[1];
        x2 = state[2];
        dout = v > 0.0;
    end

endmodule

`undef mahsigma_settle
