// saclna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module saclna(vdd, vss, rfin, out, en, tm, gs, iref, test);
    inout vdd, vss, rfin, out, en, tm, gs, iref, test;
    electrical vdd, vss, rfin, out, en, tm, gs, iref, test;
    electrical gate, state, couple;
    branch (rfin, gate) loop;
    branch (gate, vss) control;
    branch (out, vdd) tank_l;
    branch (out, vdd) tank_rc;
    branch (out, vdd) tank_low;
    branch (rfin, couple) series;
    branch (couple, out) coupling;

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

    // low gain: the gate node shunted, the input pad, the series switch and coupling cap,
    // the tank's change, its cubic conductance, and its noise current
    parameter real rshunt = 30 from (0:inf);
    parameter real cshunt = 0 from (-inf:inf);
    parameter real rpad = 200 from (0:inf);
    parameter real cpad = 0 from (-inf:inf);
    parameter real rswitch = 20 from (0:inf);
    parameter real ccouple = 1.4p from (0:inf);
    parameter real dgtank = 0 from (-inf:inf);
    parameter real dctank = 0 from (-inf:inf);
    parameter real g3tank = 0 from [0:inf);
    parameter real inoiselow = 0 from [0:inf);

    // wake-up, supply and pins
    parameter real tau = 50n from (0:inf);
    parameter real iactive = 2.5m from [0:inf);
    parameter real istandby = 0.2u from [0:inf);
    parameter real riref = 11k from (0:inf);
    parameter real rpin = 1G from (0:inf);

    real w0, rtank, x, y, on, low;

    analog begin
        w0 = 1 / sqrt(ltank * ctank);
        rtank = qtank * w0 * ltank;

        // enable, and low gain as gs and en
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.02));
        low = on * 0.5 * (1 + tanh((V(gs, vss) - 0.5 * V(vdd, vss)) / 0.02));

        // input: series R-L, noise voltage, then the series C that the device senses;
        // the input noise holds in high gain
        V(loop) <+ rin * I(loop) + lin * ddt(I(loop)) + white_noise((1 - low) * vnoise, "vnoise");
        I(control) <+ cin * ddt(V(control));
        I(rfin, vss) <+ white_noise((1 - low) * inoise, "inoise");

        // low gain: the gate node shunted to vss, and the pad at rfin
        I(control) <+ low * (V(control) / rshunt + cshunt * ddt(V(control)));
        I(rfin, vss) <+ low * (V(rfin, vss) / rpad + cpad * ddt(V(rfin, vss)));

        // low gain: series switch and coupling cap from rfin into the tank; the node rests at vss
        I(series) <+ low * V(series) / rswitch;
        I(coupling) <+ ccouple * ddt(V(coupling));
        I(couple, vss) <+ V(couple, vss) / rpin;

        // bias state: relaxes towards 1 (on) or 0 with time constant tau
        I(state, vss) <+ V(state, vss) - on;
        I(state, vss) <+ tau * ddt(V(state, vss));

        // transconductance: a cubic that fades above vknee, then limiting
        x = V(control) + cubic * pow(V(control), 3) / (1 + pow(V(control) / vknee, 2));
        y = vsat * tanh(x / vsat);
        I(out, vss) <+ V(state, vss) * gm * y;

        // tank: parallel R-L-C to the supply
        V(tank_l) <+ ltank * ddt(I(tank_l));
        I(tank_rc) <+ V(tank_rc) / rtank + ctank * ddt(V(tank_rc));

        // low gain: the tank without the open switch's load and M1's feedback, the quad's cubic
        // conductance, and the noise of the passive path, the tank and M1 as one current
        I(tank_low) <+ low * (dgtank * V(tank_low) + dctank * ddt(V(tank_low)));
        I(tank_low) <+ low * g3tank * pow(V(tank_low), 3);
        I(tank_low) <+ white_noise(low * inoiselow, "inoiselow");

        // supply current, reference pin, idle pins
        I(vdd, vss) <+ istandby + V(state, vss) * (iactive - istandby);
        I(iref, vss) <+ V(iref, vss) / riref;
        I(tm, vss) <+ V(tm, vss) / rpin;
        I(gs, vss) <+ V(gs, vss) / rpin;
        I(test, vss) <+ V(test, vss) / rpin;
    end
endmodule
