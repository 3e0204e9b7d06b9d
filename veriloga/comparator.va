`include "disciplines.vams"
`include "constants.vams"

module comparator(vdd, vss, inp, inn, ibias, az, clk, outp, outn);
    inout vdd, vss, inp, inn, ibias, az, clk, outp, outn;
    electrical vdd, vss, inp, inn, ibias, az, clk, outp, outn;
    electrical sample, state, held, late;

    (* type="instance" *) parameter real offset = 0.0 from (-1.0:1.0);
    parameter real t0 = 1.322e-9 from (0.0:inf);
    parameter real tau = 55.5e-12 from (0.0:inf);
    parameter real supply_current = 55.0e-6 from [0.0:inf);
    parameter real vref = 1.0 from (0.0:inf);
    parameter real bias_resistance = 180e3 from (0.0:inf);

    real supply, clock, track, grow, decided, sign, node_cap, held_time, lag;

    analog begin
        node_cap = 1e-15;
        held_time = 20e-12;
        supply = V(vdd, vss);
        clock = 0.5 * (1.0 + tanh((V(clk, vss) - 0.5 * supply) / 0.05));

        // sample: tracks the input less the offset while clk is low, holds it while high
        track = node_cap / 1e-9;
        I(sample, vss) <+ node_cap * ddt(V(sample, vss));
        I(sample, vss) <+ track * (1.0 - clock) * (V(sample, vss) - (V(inp, inn) - offset));
        I(sample, vss) <+ 1e-12 * V(sample, vss);

        // state: follows the sample while clk is low and regenerates from it with tau while high
        grow = node_cap / tau;
        I(state, vss) <+ node_cap * ddt(V(state, vss));
        I(state, vss) <+ track * (1.0 - clock) * (V(state, vss) - V(sample, vss));
        I(state, vss) <+ grow * clock * (V(state, vss) - 2.0 * vref * tanh(V(state, vss) / vref));
        // Lean the state by 1 nV, so that an input exactly at the trip point still decides.
        I(state, vss) <+ -grow * clock * 1e-9;

        // Bound the step while the state grows, since trapezoidal steps much longer than
        // tau turn its sign at every step.
        if (clock > 1e-6 && abs(V(state, vss)) < vref)
            $bound_step(0.25 * tau);

        // held: the decision, set once the state passes vref and kept until the next one
        decided = clock * 0.5 * (1.0 + tanh((abs(V(state, vss)) - vref) / (0.05 * vref)));
        sign = tanh(V(state, vss) / (0.1 * vref));
        I(held, vss) <+ node_cap * ddt(V(held, vss));
        I(held, vss) <+ node_cap / held_time * decided * (V(held, vss) - sign);
        I(held, vss) <+ 1e-12 * V(held, vss);

        // late: the decision after the output stages. The state's approach to vref takes
        // about 0.39 tau more than tau ln(vref / |vin|), and the held node about twice its
        // time constant, so the lag reaches half way in what remains of t0.
        lag = max(t0 - 0.39 * tau - 2.0 * held_time, 1e-12) / ln(2.0);
        I(late, vss) <+ node_cap * ddt(V(late, vss));
        I(late, vss) <+ node_cap / lag * (V(late, vss) - V(held, vss));

        // outputs, bias input and supply
        I(outp, vss) <+ (V(outp, vss) - 0.5 * supply * (1.0 + V(late, vss))) / 1e3;
        I(outn, vss) <+ (V(outn, vss) - 0.5 * supply * (1.0 - V(late, vss))) / 1e3;
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
        I(vdd, vss) <+ supply_current - V(ibias, vss) / bias_resistance;
    end
endmodule

// Keep the input noise in a module of its own, in series with inp. A white_noise
// source inside the comparator module gave no noise in ngspice's .noise in every form
// tried, while this one gives its density.
module comparator_noise(p, n);
    inout p, n;
    electrical p, n;

    parameter real noise_density = 27.25e-9 from [0.0:inf);

    analog begin
        V(p, n) <+ white_noise(noise_density * noise_density, "input");
    end
endmodule
