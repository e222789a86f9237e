// Behavioural model of the virga_bias current reference.

`include "constants.vams"
`include "disciplines.vams"

module virga_bias(VDD, VSS, IOUTA, IOUTB, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN);
    inout VDD, VSS, IOUTA, IOUTB;
    input TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN;
    electrical VDD, VSS, IOUTA, IOUTB, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN;

    // PARAMETERS
    parameter real iu = 2.381e-9 from (0:inf);   // unit current, A
    parameter real av = 0.0;                      // supply coefficient, 1/V
    parameter real at = 0.0;                      // linear temperature coefficient, 1/K
    parameter real bt = 0.0;                      // quadratic temperature coefficient, 1/K^2
    parameter real vfit = 1.8 from (0:inf);       // supply of the fit, V
    parameter real tfit = 27.0;                   // temperature of the fit, C
    parameter real vref = 0.9 from (0:inf);       // output voltage where f = 1, V
    parameter real vknee = 0.05 from (0:inf);     // compliance knee, V
    parameter real gout = 0.0;                    // relative output conductance, 1/V
    parameter real vtrim = 0.02 from (0:inf);     // width of the trim threshold, V
    parameter real gtrim = 1e-15 from [0:inf);    // trim and enable input conductance, S

    real supply, delta, weight, common, knee;
    real bit0, bit1, bit2, bit3, bit4, on;

    analog begin
        // TRIM BITS
        // The threshold is written as 1/(1 + exp(-x)) because OpenVAF compiled
        // 2 * (0.5 + 0.5 * tanh(x)) as tanh(x), which put every code one unit low.
        supply = V(VDD, VSS);
        bit0 = 1 / (1 + limexp((supply / 2 - V(TRIM0, VSS)) / vtrim));
        bit1 = 1 / (1 + limexp((supply / 2 - V(TRIM1, VSS)) / vtrim));
        bit2 = 1 / (1 + limexp((supply / 2 - V(TRIM2, VSS)) / vtrim));
        bit3 = 1 / (1 + limexp((supply / 2 - V(TRIM3, VSS)) / vtrim));
        bit4 = 1 / (1 + limexp((supply / 2 - V(TRIM4, VSS)) / vtrim));
        weight = 29 + bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4;

        // ENABLE
        // Both sinks are off while EN is low, with the same threshold as a bit.
        on = 1 / (1 + limexp((supply / 2 - V(EN, VSS)) / vtrim));

        // SUPPLY AND TEMPERATURE
        delta = $temperature - (tfit + `P_CELSIUS0);
        common = on * iu * weight * (1 + av * (supply - vfit)) * (1 + at * delta + bt * delta * delta);

        // OUTPUT SINKS
        knee = tanh(vref / vknee);
        I(IOUTA, VSS) <+ common * tanh(V(IOUTA, VSS) / vknee) / knee * (1 + gout * (V(IOUTA, VSS) - vref));
        I(IOUTB, VSS) <+ common * tanh(V(IOUTB, VSS) / vknee) / knee * (1 + gout * (V(IOUTB, VSS) - vref));

        // TRIM INPUTS
        I(TRIM4, VSS) <+ gtrim * V(TRIM4, VSS);
        I(TRIM3, VSS) <+ gtrim * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ gtrim * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ gtrim * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ gtrim * V(TRIM0, VSS);
        I(EN, VSS) <+ gtrim * V(EN, VSS);
    end
endmodule
