// ============================================================================
// ring_model.va  Ring and divider at f_out/N for the logic bench
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module ring_model(fdiv, hold, angle, i_out, q_out, armed, div);
    input fdiv, hold, angle;
    output i_out, q_out, armed, div;
    electrical fdiv, hold, angle, i_out, q_out, armed, div;
    electrical turns;

    // fdiv is f_out/N in GHz, hold runs from 0 (running) to 1 (stopped), and
    // angle is the divider phase to restart from, in radians
    parameter integer harmonic = 8      from [1:16];
    parameter real    pull     = 1e11   from (0:inf);
    parameter real    width    = 0.01   from (0:inf);
    parameter real    tau      = 1e-12  from (0:inf);

    real stopped, running, phase, low_left, high;

    analog begin
        stopped = min(max(V(hold), 0.0), 1.0);
        running = 1.0 - stopped;

        // Divider phase in cycles, integrated directly. A rotating state
        // under the trapezoidal rule runs slow by (omega h)^2 / 12, which
        // is over 100 ppm at the 200 ps step even at f_out/N/8, while the
        // integral of a frequency is exact wherever it changes linearly.
        // The pull to the restart angle goes to the nearest whole cycle.
        I(turns) <+ tau * (ddt(V(turns)) - running * 1e9 * V(fdiv)
                   + stopped * pull * sin(`M_TWO_PI * V(turns) - V(angle)) / `M_TWO_PI);
        phase = `M_TWO_PI * V(turns);

        // state for the bench's edge placement, turning at f_out/N/harmonic
        V(i_out) <+ cos(phase / harmonic);
        V(q_out) <+ sin(phase / harmonic);

        // The divider leaves reset low and gives its first rising edge after
        // a full count. Its output is armed only in the third quadrant of the
        // divider phase, where the output is low, so a restart just after an
        // edge waits for the next one and arming never makes an edge itself.
        low_left = 0.25 * (1 + tanh(-cos(phase) / width)) * (1 + tanh(-sin(phase) / width));
        I(armed) <+ tau * (ddt(V(armed))
                   - pull * running * low_left * (1 - V(armed))
                   + pull * stopped * V(armed));

        // The output drops with hold, so the pull to the restart angle
        // cannot make a pulse.
        high = 0.5 * (1 + tanh(sin(phase) / width));
        V(div) <+ running * min(max(V(armed), 0.0), 1.0) * high;
    end
endmodule
