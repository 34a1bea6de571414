// Behavioural model of the preamplifier and both shapers of the readout channel.

`include "constants.vams"
`include "disciplines.vams"

// PREAMPLIFIER
module preamp_va(IN, IF, IS, VSSA);
    inout IN, IF, IS, VSSA;
    electrical IN, IF, IS, VSSA;
    electrical mirror, mirror_rate;

    parameter integer code = 0 from [0:15];             // gain code G
    parameter real v_in = 2.5;                          // IN at rest
    parameter real r_in = 200 from (0:inf);             // input loop, resistive part
    parameter real l_in = 0 from [0:inf);               // input loop, inductive part
    parameter real gain = 1.0 from (0:inf);             // PMOS mirror at code 0
    parameter real f_mirror = 100e6 from (0:inf);       // mirror pole pair
    parameter real q_mirror = 0.7 from (0:inf);
    parameter real copy_fast = 1.0 from [0:inf);        // fast copy of the N1 current
    parameter real copy_slow = 0.5 from [0:inf);        // slow copy of the N1 current
    parameter real v_if = 2.0;                          // IF at rest
    parameter real v_is = 2.0;                          // IS at rest
    parameter real g_fast = 0 from [0:inf);             // output conductance of each copy
    parameter real g_slow = 0 from [0:inf);

    // The mirror current is carried as a voltage across this resistance, so that the internal
    // nodes swing by volts and ngspice's voltage tolerance does not swamp microamperes.
    localparam real r_scale = 1e4;

    branch (IN, VSSA) input_loop;
    real i_in, omega;

    analog begin
        // Input loop: IN held at its rest level behind r_in and l_in
        V(input_loop) <+ v_in + r_in * I(input_loop) + l_in * ddt(I(input_loop));
        i_in = -I(input_loop);

        // Mirror: 1 + G/8, second order
        omega = `M_TWO_PI * f_mirror;
        I(mirror) <+ ddt(V(mirror)) / omega - V(mirror_rate);
        I(mirror_rate) <+ ddt(V(mirror_rate)) / omega + V(mirror_rate) / q_mirror + V(mirror)
            - gain * (1 + code / 8.0) * r_scale * i_in;

        // NMOS copies sink the N1 current. The standing current is left out, because the model
        // cells carry the signal only.
        I(IF, VSSA) <+ copy_fast * V(mirror) / r_scale + g_fast * (V(IF, VSSA) - v_if);
        I(IS, VSSA) <+ copy_slow * V(mirror) / r_scale + g_slow * (V(IS, VSSA) - v_is);
    end
endmodule

// SLOW SHAPER
// The RC cell at IS integrates the copy current and sets the CR's long time constant. The coupling
// capacitor differentiates the cell voltage into four RC sections, and a pole-zero pair after the
// first one shapes the undershoot.
module shaper_slow_va(IS, VHALF, SLOW, VSSA);
    inout IS, VHALF, SLOW, VSSA;
    electrical IS, VHALF, SLOW, VSSA;
    electrical coupled, tail, rc2, rc3, rc4;

    parameter real v_return = 2.0;                      // IS at rest, held by the cell's servo
    parameter real r_cell = 200e3 from (0:inf);
    parameter real tau_cell = 600e-9 from (0:inf);      // CR
    parameter real gain = 0.3;                          // SLOW per volt of the cell, in the passband
    parameter real tau_zero = 100e-9 from (0:inf);
    parameter real tau_pole = 100e-9 from (0:inf);
    parameter real tau = 30e-9 from (0:inf);            // each RC section
    parameter real v_offset = 0;                        // SLOW at rest above VHALF

    analog begin
        // RC cell
        I(IS, VSSA) <+ (V(IS, VSSA) - v_return) / r_cell + tau_cell / r_cell * ddt(V(IS, VSSA));

        // CR-RC
        I(coupled) <+ V(coupled) + tau * ddt(V(coupled)) + gain * tau_cell * ddt(V(IS, VSSA));

        // Pole-zero
        I(tail) <+ V(tail) + tau_pole * ddt(V(tail)) - V(coupled) - tau_zero * ddt(V(coupled));

        // RC sections
        I(rc2) <+ V(rc2) + tau * ddt(V(rc2)) - V(tail);
        I(rc3) <+ V(rc3) + tau * ddt(V(rc3)) - V(rc2);
        I(rc4) <+ V(rc4) + tau * ddt(V(rc4)) - V(rc3);

        // Output above VHALF, which is sensed only
        V(SLOW, VSSA) <+ V(VHALF, VSSA) + v_offset + V(rc4);
    end
endmodule

// FAST SHAPER
// The same cell and coupling as the slow shaper, into two RC sections. With tau_zero equal to
// tau_pole the pole-zero drops out, as the bench sets it.
module shaper_fast_va(IF, VREFF, FAST, VSSA);
    inout IF, VREFF, FAST, VSSA;
    electrical IF, VREFF, FAST, VSSA;
    electrical coupled, tail, rc2;

    parameter real v_return = 2.0;                      // IF at rest
    parameter real r_cell = 150e3 from (0:inf);
    parameter real tau_cell = 200e-9 from (0:inf);
    parameter real gain = 1.0;
    parameter real tau_zero = 10e-9 from (0:inf);
    parameter real tau_pole = 10e-9 from (0:inf);
    parameter real tau = 10e-9 from (0:inf);
    parameter real v_offset = 0;                        // FAST at rest above VREFF

    analog begin
        I(IF, VSSA) <+ (V(IF, VSSA) - v_return) / r_cell + tau_cell / r_cell * ddt(V(IF, VSSA));
        I(coupled) <+ V(coupled) + tau * ddt(V(coupled)) + gain * tau_cell * ddt(V(IF, VSSA));
        I(tail) <+ V(tail) + tau_pole * ddt(V(tail)) - V(coupled) - tau_zero * ddt(V(coupled));
        I(rc2) <+ V(rc2) + tau * ddt(V(rc2)) - V(tail);
        V(FAST, VSSA) <+ V(VREFF, VSSA) + v_offset + V(rc2);
    end
endmodule
