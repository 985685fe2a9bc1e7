// grove_bias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module grove_bias(VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5,
                  IOUT0, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7);
    inout VDD, VSS;
    input PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    inout IOUT0, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7;
    electrical VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical IOUT0, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7;

    // wake-up chain: two lags, then a second-order stage
    electrical lag1, lag2, ring, ring_rate;

    // supply through a lag, for the supply-rate term
    electrical supply_lag;

    // core current: I_core(T, VDD) = i0 (1 + tc1 dT + tc2 dT^2 + tc3 dT^3) (1 + kv (VDD - vnom))
    parameter real i0 = 4.76e-6 from (0:inf);     // A, at 27 C and vnom
    parameter real tc1 = 0.0;                      // 1/C
    parameter real tc2 = 0.0;                      // 1/C^2
    parameter real tc3 = 0.0;                      // 1/C^3
    parameter real kv = 0.0;                       // 1/V, about vnom
    parameter real vnom = 5.0 from (0:inf);        // V, trim supply of the card's corner

    // trim and sinks: I_out = I_core (nfix + code) / 63 ksink
    parameter real nfix = 94 from (0:inf);         // fixed section, in LSB
    parameter real ksink = 1.0 from (0:inf);       // sink mirror ratio
    parameter real gout = 0.0 from [0:inf);        // S, each output about vout0
    parameter real vout0 = 2.0;                    // V, the card's corner's output voltage
    parameter real vsat = 0.2 from (0:inf);        // V, output compliance knee

    // input thresholds at VDD/2
    parameter real vin_w = 0.05 from (0:inf);      // V, width of the smooth threshold

    // headroom: h = 1 / (1 + exp(-(VDD - von) / vw))
    parameter real von = 3.5 from (0:inf);         // V
    parameter real vw = 0.1 from (0:inf);          // V

    // supply rate: I_out gains ksupply (VDD - supply_lag), supply_lag following VDD through tsupply
    parameter real ksupply = 0.0;                  // 1/V
    parameter real tsupply = 1e-6 from (0:inf);    // s

    // wake-up chain
    parameter real tau1 = 0.3e-6 from (0:inf);     // s, first lag
    parameter real tau2 = 0.3e-6 from (0:inf);     // s, second lag
    parameter real w0 = 2.0e6 from (0:inf);        // rad/s, second-order stage
    parameter real zeta = 0.7 from (0:inf);        // damping of the second-order stage
    parameter real toff = 20e-9 from (0:inf);      // s, reset of every state in power-down

    // supply current
    parameter real iq = 50e-6 from [0:inf);        // A, PD low, outputs excluded
    parameter real ipd = 50e-9 from [0:inf);       // A, PD high
    parameter real qwake = 0.0 from [0:inf);       // C, drawn once at each release

    real vdd, dt, icore, code, on, head, u, rate1, rate2, rate_off, iunit, state;

    analog function real step_up;
        input v, threshold, width;
        real v, threshold, width;
        step_up = 1.0 / (1.0 + exp(-(v - threshold) / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        dt = $temperature - `P_CELSIUS0 - 27.0;

        // core current
        icore = i0 * (1.0 + tc1 * dt + tc2 * dt * dt + tc3 * dt * dt * dt) * (1.0 + kv * (vdd - vnom));

        // trim code from the pins
        code = step_up(V(TRIM0, VSS), vdd / 2, vin_w)
             + 2 * step_up(V(TRIM1, VSS), vdd / 2, vin_w)
             + 4 * step_up(V(TRIM2, VSS), vdd / 2, vin_w)
             + 8 * step_up(V(TRIM3, VSS), vdd / 2, vin_w)
             + 16 * step_up(V(TRIM4, VSS), vdd / 2, vin_w)
             + 32 * step_up(V(TRIM5, VSS), vdd / 2, vin_w);
        // supply rate: the output runs high while the supply rises
        I(supply_lag) <+ V(supply_lag) - vdd + tsupply * ddt(V(supply_lag));
        iunit = icore * (nfix + code) / 63.0 * ksink * (1.0 + ksupply * (vdd - V(supply_lag)));

        // enable: PD low and supply above the headroom
        on = 1.0 - step_up(V(PD, VSS), vdd / 2, vin_w);
        head = step_up(vdd, von, vw);
        u = on * head;

        // lags: tau while enabled, toff in power-down
        rate1 = u / tau1 + (1.0 - u) / toff;
        rate2 = u / tau2 + (1.0 - u) / toff;
        rate_off = (1.0 - u) / toff;
        I(lag1) <+ tau1 * (ddt(V(lag1)) - rate1 * (u - V(lag1)));
        I(lag2) <+ tau2 * (ddt(V(lag2)) - rate2 * (V(lag1) - V(lag2)));

        // second-order stage: d ring / dt = w0 ring_rate, d ring_rate / dt = w0 (lag2 - ring - 2 zeta ring_rate)
        I(ring) <+ (ddt(V(ring)) - w0 * V(ring_rate) + rate_off * V(ring)) / w0;
        I(ring_rate) <+ (ddt(V(ring_rate)) - w0 * (V(lag2) - V(ring) - 2.0 * zeta * V(ring_rate))
                         + rate_off * V(ring_rate)) / w0;
        state = V(ring);

        // outputs
        I(IOUT0, VSS) <+ state * (iunit + gout * (V(IOUT0, VSS) - vout0)) * tanh(V(IOUT0, VSS) / vsat);
        I(IOUT1, VSS) <+ state * (iunit + gout * (V(IOUT1, VSS) - vout0)) * tanh(V(IOUT1, VSS) / vsat);
        I(IOUT2, VSS) <+ state * (iunit + gout * (V(IOUT2, VSS) - vout0)) * tanh(V(IOUT2, VSS) / vsat);
        I(IOUT3, VSS) <+ state * (iunit + gout * (V(IOUT3, VSS) - vout0)) * tanh(V(IOUT3, VSS) / vsat);
        I(IOUT4, VSS) <+ state * (iunit + gout * (V(IOUT4, VSS) - vout0)) * tanh(V(IOUT4, VSS) / vsat);
        I(IOUT5, VSS) <+ state * (iunit + gout * (V(IOUT5, VSS) - vout0)) * tanh(V(IOUT5, VSS) / vsat);
        I(IOUT6, VSS) <+ state * (iunit + gout * (V(IOUT6, VSS) - vout0)) * tanh(V(IOUT6, VSS) / vsat);
        I(IOUT7, VSS) <+ state * (iunit + gout * (V(IOUT7, VSS) - vout0)) * tanh(V(IOUT7, VSS) / vsat);

        // supply: power-down floor, idle current with the first lag, charge at each release
        I(VDD, VSS) <+ ipd + (iq - ipd) * V(lag1) + u * qwake / tau1 * (u - V(lag1));

        // inputs draw nothing
        I(PD, VSS) <+ 0.0;
    end
endmodule
