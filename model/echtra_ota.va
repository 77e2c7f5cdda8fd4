// ==================================================================================================
// echtra_ota.va  Behavioural model of one triode-cascode OTA
// ==================================================================================================

`include "disciplines.vams"

module echtra_ota(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical casp, casn, mir;

    // operating point of the pins
    parameter real vinp0 = 1.0;
    parameter real vinn0 = 1.0;
    parameter real vout0 = 1.0;

    // transconductance of each input, the inp path through the mirror
    parameter real gp   = 35e-6   from (0:inf);
    parameter real gn   = 35e-6   from (0:inf);

    // element current per unit g: x + k2 x^2 + ... + k9 x^9 within +-xlim of the
    // operating point, and straight on beyond it with the slope at its end
    parameter real xlim = 0.45    from (0:inf);
    parameter real kp2 = 0.0;
    parameter real kp3 = 0.0;
    parameter real kp4 = 0.0;
    parameter real kp5 = 0.0;
    parameter real kp6 = 0.0;
    parameter real kp7 = 0.0;
    parameter real kp8 = 0.0;
    parameter real kp9 = 0.0;
    parameter real kn2 = 0.0;
    parameter real kn3 = 0.0;
    parameter real kn4 = 0.0;
    parameter real kn5 = 0.0;
    parameter real kn6 = 0.0;
    parameter real kn7 = 0.0;
    parameter real kn8 = 0.0;
    parameter real kn9 = 0.0;

    // output conductance, its curvature, and the share by which the output's level scales
    // each input's current
    parameter real go   = 0.0     from [0:inf);
    parameter real ko2  = 0.0;
    parameter real ko3  = 0.0;
    parameter real lamp = 0.0;
    parameter real lamn = 0.0;

    // pin capacitances
    parameter real cinp = 0.0     from [0:inf);
    parameter real cinn = 0.0     from [0:inf);
    parameter real cout = 0.0     from [0:inf);

    // each element's cascode node and the mirror's diode node, scaled so that their voltages
    // follow the gate swing
    parameter real gcas = 35e-6   from (0:inf);
    parameter real ccas = 0.0     from [0:inf);
    parameter real gmir = 35e-6   from (0:inf);
    parameter real cmir = 0.0     from [0:inf);

    real xp, xn, y, ip, in;

    analog function real polynomial;
        input x, k2, k3, k4, k5, k6, k7, k8, k9;
        real x, k2, k3, k4, k5, k6, k7, k8, k9;
        begin
            polynomial = x * (1.0 + x * (k2 + x * (k3 + x * (k4 + x * (k5 + x * (k6
                       + x * (k7 + x * (k8 + x * k9))))))));
        end
    endfunction

    analog function real slope;
        input x, k2, k3, k4, k5, k6, k7, k8, k9;
        real x, k2, k3, k4, k5, k6, k7, k8, k9;
        begin
            slope = 1.0 + x * (2.0 * k2 + x * (3.0 * k3 + x * (4.0 * k4 + x * (5.0 * k5 + x * (6.0 * k6
                  + x * (7.0 * k7 + x * (8.0 * k8 + x * 9.0 * k9)))))));
        end
    endfunction

    // Past the fitted span a polynomial turns over and gives the filter false operating
    // points, so the element continues in a straight line there.
    analog function real element;
        input x, k2, k3, k4, k5, k6, k7, k8, k9, xlim;
        real x, k2, k3, k4, k5, k6, k7, k8, k9, xlim, bound;
        begin
            if (x > xlim || x < -xlim) begin
                bound = (x > 0.0) ? xlim : -xlim;
                element = polynomial(bound, k2, k3, k4, k5, k6, k7, k8, k9)
                        + slope(bound, k2, k3, k4, k5, k6, k7, k8, k9) * (x - bound);
            end else
                element = polynomial(x, k2, k3, k4, k5, k6, k7, k8, k9);
        end
    endfunction

    analog begin
        xp = V(inp) - vinp0;
        xn = V(inn) - vinn0;
        y  = V(out) - vout0;
        ip = gp * element(xp, kp2, kp3, kp4, kp5, kp6, kp7, kp8, kp9, xlim);
        in = gn * element(xn, kn2, kn3, kn4, kn5, kn6, kn7, kn8, kn9, xlim);

        // element currents through their cascodes
        I(casp) <+ -ip + gcas * V(casp) + ddt(ccas * V(casp));
        I(casn) <+ -in + gcas * V(casn) + ddt(ccas * V(casn));

        // inp element into the mirror's diode node
        I(mir) <+ -gcas * V(casp) + gmir * V(mir) + ddt(cmir * V(mir));

        // mirror output less the inn element, into out
        I(out) <+ -gmir * V(mir) * (1.0 + lamp * y) + gcas * V(casn) * (1.0 + lamn * y);
        I(out) <+ go * y * (1.0 + y * (ko2 + y * ko3)) + ddt(cout * V(out));

        // gate capacitance of the inputs
        I(inp) <+ ddt(cinp * V(inp));
        I(inn) <+ ddt(cinn * V(inn));
    end

endmodule
