// ALBIS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module albis_va(in, inref, vblp, vbln, outp, outn);
    inout in, inref, vblp, vbln, outp, outn;
    electrical in, inref, vblp, vbln, outp, outn;
    electrical drive, rate, step;

    // fitted at each corner from the block testbenches
    parameter real gain = 2.5 from (0:inf);        // OUTP - OUTN over IN - INREF, at low frequency
    parameter real rin = 4e3 from (0:inf);         // IN to INREF, on chip
    parameter real f0 = 20e6 from (0:inf);         // natural frequency of the pole pair (Hz)
    parameter real q = 0.7 from (0:inf);           // quality factor of the pole pair
    parameter real slew_rate = 100e6 from (0:inf); // differential output slew limit (V/s)
    parameter real c3 = 0;                         // cubic term of the differential output (1/V^2)
    parameter real density = 50e-9 from [0:inf);   // differential output density below the poles (V/rtHz)
    parameter real rout = 1 from (0:inf);          // each output

    real tau, reach, linear, compressed;

    analog begin
        tau = 1 / (`M_TWO_PI * f0);

        // The rate node's tanh limits the slope of the step node to slew_rate.
        reach = slew_rate * tau;

        // input network
        I(in, inref) <+ V(in, inref) / rin;

        // gain and output noise
        V(drive) <+ gain * V(in, inref) + white_noise(density * density, "output");

        // pole pair: tau d(step)/dt = rate, tau d(rate)/dt = drive - step - rate / q
        I(step) <+ tau * ddt(V(step)) - reach * tanh(V(rate) / reach);
        I(rate) <+ tau * ddt(V(rate)) - V(drive) + V(step) + V(rate) / q;
        linear = V(step);

        // cubic compression
        compressed = linear + c3 * linear * linear * linear;

        // split output around the baseline pins
        I(outp) <+ (V(outp) - V(vblp) - compressed / 2) / rout;
        I(outn) <+ (V(outn) - V(vbln) + compressed / 2) / rout;
    end
endmodule
