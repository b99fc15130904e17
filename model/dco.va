`include "disciplines.vams"
`include "constants.vams"

module dco(tune, enable, out, phase);
    input tune, enable;
    output out, phase;
    electrical tune, enable, out, phase, running;

    // tune in GHz, enable 0 to 1, phase in cycles
    parameter real start_phase = 0.75;
    parameter real start_time = 1e-9 from (0:inf);
    parameter real hold_rate = 1e9 from (0:inf);
    parameter real high = 1.8;
    parameter real sharpness = 4 from (0:inf);
    parameter real edge_margin = 0.2e-12 from (0:inf);

    real frequency, enabled, run, cycle, remaining;

    analog begin
        frequency = 1e9 * V(tune);
        enabled = 1 / (1 + exp(-(V(enable) - 0.5) / 0.05));

        // ring start
        I(running) <+ 1e-12 * (start_time * ddt(V(running)) + V(running) - enabled);
        run = V(running);

        // phase integrator; a stopped ring relaxes to start_phase modulo one cycle
        I(phase) <+ 1e-12 * ddt(V(phase));
        I(phase) <+ -1e-12 * (frequency * run - (1 - run) * hold_rate * sin(2 * `M_PI * (V(phase) - start_phase)) / (2 * `M_PI));

        V(out) <+ 0.5 * high * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));

        // a time point just after each rising mid-swing crossing, because the digital bridge sees the
        // crossing only at the next time point
        cycle = V(phase) - floor(V(phase));
        remaining = (1 - cycle) / max(abs(frequency * run), 1e6);
        $bound_step(remaining + edge_margin);
    end
endmodule
