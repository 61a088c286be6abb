// ==========================================================================
// vco.va  fitted oscillator for the behavioural loop
// ==========================================================================

`include "disciplines.vams"
`include "constants.vams"

module flucap_vco(ctrl, band0, band1, band2, band3, band4, out, vss);
    inout ctrl, band0, band1, band2, band3, band4, out, vss;
    electrical ctrl, band0, band1, band2, band3, band4, out, vss;
    electrical phase, lag;

    // ----------------------------------------------------------------------
    // Fitted tuning law, 1/f^2 in ns^2
    // ----------------------------------------------------------------------

    parameter real y0      = 0.0625;
    parameter real yb0     = 0.0;
    parameter real yb1     = 0.0;
    parameter real yb2     = 0.0;
    parameter real yb3     = 0.0;
    parameter real yb4     = 0.0;
    parameter real yv1     = 0.0;
    parameter real yv2     = 0.0;
    parameter real yv3     = 0.0;
    parameter real vmid    = 0.9;
    parameter real reach   = 0.4;
    parameter real cport   = 1.2e-12;
    parameter real f_nom   = 4.0e9;
    parameter real swing   = 1.8;
    parameter real sharp   = 4.0;
    parameter real vth     = 0.9;
    parameter real phase0  = 0.25;
    parameter real alpha   = 1.0;
    parameter real tau     = 1.0e-9;

    real dv, y, slope, f, theta;
    real b0, b1, b2, b3, b4;

    analog begin
        b0 = V(band0, vss) > vth ? 1.0 : 0.0;
        b1 = V(band1, vss) > vth ? 1.0 : 0.0;
        b2 = V(band2, vss) > vth ? 1.0 : 0.0;
        b3 = V(band3, vss) > vth ? 1.0 : 0.0;
        b4 = V(band4, vss) > vth ? 1.0 : 0.0;

        // The cubic is kept inside the fitted range and continued along its
        // end slope beyond it, so a railed control line gives no turning point.
        // The varactor gates follow ctrl through their bias resistors, so a
        // share alpha of a step tunes at once and the rest after tau.
        I(lag) <+ 1.0e-3 * (V(lag) - V(ctrl, vss) + tau * ddt(V(lag)));
        dv = alpha * V(ctrl, vss) + (1.0 - alpha) * V(lag) - vmid;
        if (dv > reach) begin
            slope = yv1 + 2.0 * yv2 * reach + 3.0 * yv3 * reach * reach;
            y = yv1 * reach + yv2 * reach * reach + yv3 * reach * reach * reach + slope * (dv - reach);
        end else if (dv < -reach) begin
            slope = yv1 - 2.0 * yv2 * reach + 3.0 * yv3 * reach * reach;
            y = -yv1 * reach + yv2 * reach * reach - yv3 * reach * reach * reach + slope * (dv + reach);
        end else begin
            y = yv1 * dv + yv2 * dv * dv + yv3 * dv * dv * dv;
        end
        y = y + y0 + yb0 * b0 + yb1 * b1 + yb2 * b2 + yb3 * b3 + yb4 * b4;
        f = 1.0e9 / sqrt(max(y, 1.0e-3));

        // Phase deviation from f_nom, in cycles, as a state. The leak gives
        // the node a DC path and takes 30 years to act. The deviation is left
        // out of the operating point, where the node would have no solution.
        I(phase) <+ 1.0e-3 * ddt(V(phase)) + 1.0e-12 * V(phase);
        if ($abstime > 0.0)
            I(phase) <+ -1.0e-3 * (f - f_nom);
        theta = 2.0 * `M_PI * (f_nom * $abstime + V(phase) + phase0);

        // Control port
        I(ctrl, vss) <+ cport * ddt(V(ctrl, vss));

        V(out, vss) <+ 0.5 * swing * (1.0 + tanh(sharp * sin(theta)));
    end
endmodule
