// saclna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module saclna(vdd, vss, rfin, out, en, tm, iref, test);
    inout vdd, vss, rfin, out, en, tm, iref, test;
    electrical vdd, vss, rfin, out, en, tm, iref, test;
    electrical gate, state;
    branch (rfin, gate) loop;
    branch (gate, vss) control;
    branch (out, vdd) tank_l;
    branch (out, vdd) tank_rc;

    // input loop seen at rfin
    parameter real rin = 50 from (0:inf);
    parameter real lin = 10n from (0:inf);
    parameter real cin = 0.4p from (0:inf);

    // transconductance and its nonlinearity
    parameter real gm = 40m from (0:inf);
    parameter real cubic = 0 from (-inf:inf);
    parameter real vknee = 1 from (0:inf);
    parameter real vsat = 1 from (0:inf);

    // tank, the quad's load folded in
    parameter real ltank = 24n from (0:inf);
    parameter real ctank = 0.18p from (0:inf);
    parameter real qtank = 1 from (0:inf);

    // equivalent input noise densities at 2.44 GHz
    parameter real vnoise = 0 from [0:inf);
    parameter real inoise = 0 from [0:inf);

    // wake-up, supply and pins
    parameter real tau = 50n from (0:inf);
    parameter real iactive = 2.5m from [0:inf);
    parameter real istandby = 0.2u from [0:inf);
    parameter real riref = 11k from (0:inf);
    parameter real rpin = 1G from (0:inf);

    real w0, rtank, x, y, on;

    analog begin
        w0 = 1 / sqrt(ltank * ctank);
        rtank = qtank * w0 * ltank;

        // input: series R-L, noise voltage, then the series C that the device senses
        V(loop) <+ rin * I(loop) + lin * ddt(I(loop)) + white_noise(vnoise, "vnoise");
        I(control) <+ cin * ddt(V(control));
        I(rfin, vss) <+ white_noise(inoise, "inoise");

        // enable: the bias state relaxes towards 1 (on) or 0 with time constant tau
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.02));
        I(state, vss) <+ V(state, vss) - on;
        I(state, vss) <+ tau * ddt(V(state, vss));

        // transconductance: a cubic that fades above vknee, then limiting
        x = V(control) + cubic * pow(V(control), 3) / (1 + pow(V(control) / vknee, 2));
        y = vsat * tanh(x / vsat);
        I(out, vss) <+ V(state, vss) * gm * y;

        // tank: parallel R-L-C to the supply
        V(tank_l) <+ ltank * ddt(I(tank_l));
        I(tank_rc) <+ V(tank_rc) / rtank + ctank * ddt(V(tank_rc));

        // supply current, reference pin, idle pins
        I(vdd, vss) <+ istandby + V(state, vss) * (iactive - istandby);
        I(iref, vss) <+ V(iref, vss) / riref;
        I(tm, vss) <+ V(tm, vss) / rpin;
        I(test, vss) <+ V(test, vss) / rpin;
    end
endmodule
