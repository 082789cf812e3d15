// Class-E PA behavioural model

`include "disciplines.vams"
`include "constants.vams"

// smooth max(x, 0) with a rounding width
`define softplus(x, width) ((width) * ln(1.0 + exp((x) / (width))))

// switch channel and junction output capacitance
module pa_switch_model(d, g, s);
    inout d, g, s;
    electrical d, g, s, channel_gate, junction;

    parameter real tgate = 10e-12 from (0:inf);    // lag of the channel behind the gate terminal, s
    parameter real vth = 0.5 from (-1:2);          // threshold, V
    parameter real vround = 0.03 from (0:inf);     // rounding of the threshold, V
    parameter real beta = 1.0 from (0:inf);        // linear-region conductance per volt of overdrive, S/V
    parameter real ksat = 0.2 from (0:inf);        // saturation current at 1 V overdrive and 0 V drain, A
    parameter real alpha = 1.3 from [1:2];         // saturation current exponent
    parameter real lambda = 0.05 from [0:inf);     // relative rise of the saturation current, 1/V
    parameter real knee = 2.0 from [1:inf);        // sharpness of the knee into saturation
    parameter real cj0 = 2e-12 from (0:inf);       // output capacitance at 0 V, F
    parameter real phi = 0.7 from (0:inf);         // junction potential, V
    parameter real mj = 0.4 from [0:0.95];         // grading coefficient
    parameter real rj = 0.5 from (0:inf);          // series resistance of the output capacitance, ohm
    parameter real fc = 0.5 from (0:0.95);         // share of phi where the charge law turns linear

    real vgs, vds, vj, overdrive, gon, isat, vlimit, cj, qj;

    analog begin
        // gate resistance against gate capacitance, as a lag that draws no current from g
        I(channel_gate, s) <+ V(channel_gate, s) - V(g, s);
        I(channel_gate, s) <+ ddt(tgate * V(channel_gate, s));

        vgs = V(channel_gate, s);
        vds = V(d, s);

        // channel
        overdrive = `softplus(vgs - vth, vround);
        gon = beta * overdrive + 1e-9;
        isat = ksat * pow(overdrive + 1e-6, alpha) * (1 + lambda * abs(vds));
        I(d, s) <+ gon * vds / pow(1 + pow(abs(gon * vds / isat), knee), 1 / knee);

        // junction charge behind its series resistance, linear below -fc * phi
        I(d, junction) <+ V(d, junction) / rj;
        vj = V(junction, s);
        vlimit = -fc * phi;
        if (vj > vlimit) begin
            qj = cj0 * phi / (1 - mj) * (pow(1 + vj / phi, 1 - mj) - 1);
        end else begin
            cj = cj0 * pow(1 - fc, -mj);
            qj = cj0 * phi / (1 - mj) * (pow(1 - fc, 1 - mj) - 1) + cj * (vj - vlimit);
        end
        I(junction, s) <+ ddt(qj);
    end
endmodule

// gate drive: limited sine through a first-order lag
module pa_gate_drive(g, en, vdd, s);
    inout g, en, vdd, s;
    electrical g, en, vdd, s, lag;

    parameter real freq = 1.95e9 from (0:inf);
    parameter real vlow = 0.4;                     // gate low plateau, V
    parameter real vhigh = 1.5;                    // gate high plateau, V
    parameter real offset = 0.0 from (-1:1);       // sine level of the mid crossing, sets the duty cycle
    parameter real limit = 8.0 from (0:inf);       // limiter gain on the sine
    parameter real tau = 30e-12 from (0:inf);      // lag time constant, s
    parameter real rdrive = 1.0 from (0:inf);      // output resistance, ohm
    parameter real isupply = 0.0 from [0:inf);     // mean current drawn from vdd while enabled, A

    real shape, target, enable;

    analog begin
        // enable above half of vdd
        enable = 0.5 * (1 + tanh((V(en, s) - 0.5 * V(vdd, s)) / 0.05));

        shape = 0.5 * (1 + tanh(limit * (sin(`M_TWO_PI * freq * $abstime) - offset)) / tanh(limit));
        target = enable * (vlow + (vhigh - vlow) * shape);

        // unit resistor and a capacitor of tau farad
        I(lag, s) <+ V(lag, s) - target;
        I(lag, s) <+ ddt(tau * V(lag, s));

        I(g, s) <+ (V(g, s) - V(lag, s)) / rdrive;

        // the supply current of every lv block, carried by the drive
        I(vdd, s) <+ enable * isupply;
    end
endmodule

// detector: amplitude law with a first-order hold
module pa_detector(p, n, rf, en, vdd, s);
    inout p, n, rf, en, vdd, s;
    electrical p, n, rf, en, vdd, s, hold;

    parameter real gain = 0.47 from (0:inf);       // reading per volt of carrier amplitude
    parameter real offset = 0.06;                  // amplitude where the reading starts, V
    parameter real vcm = 0.3;                      // level of det_n, V
    parameter real tau = 2e-9 from (0:inf);        // hold time constant, s
    parameter real rout = 100 from (0:inf);        // output resistance, ohm

    real enable, reading;

    analog begin
        enable = 0.5 * (1 + tanh((V(en, s) - 0.5 * V(vdd, s)) / 0.05));

        // hold the rectified mean, scaled to the amplitude
        I(hold, s) <+ V(hold, s) - `M_PI / 2 * abs(V(rf, s));
        I(hold, s) <+ ddt(tau * V(hold, s));

        reading = enable * gain * `softplus(V(hold, s) - offset, 0.01);
        I(p, s) <+ (V(p, s) - enable * (vcm + reading)) / rout;
        I(n, s) <+ (V(n, s) - enable * vcm) / rout;
    end
endmodule
