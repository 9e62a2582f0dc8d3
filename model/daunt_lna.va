`include "disciplines.vams"

module daunt_lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // voltage gain from the pins, unloaded
    (*type="instance"*) parameter real gain = 8.0 from (0:inf);

    // differential input admittance at the pins
    (*type="instance"*) parameter real rin = 100.0 from (0:inf);
    (*type="instance"*) parameter real cin = 0.0;

    // differential output resistance
    (*type="instance"*) parameter real rout = 100.0 from (0:inf);

    // input intercept, differential peak volts at the pins; polarity -1 for an expanding cubic
    (*type="instance"*) parameter real vip3 = 1.0 from (0:inf);
    (*type="instance"*) parameter integer polarity = 1 from [-1:1] exclude 0;

    real vin;
    real vcore;

    analog begin
        vin = V(inp, inn);
        I(inp, inn) <+ vin / rin + cin * ddt(vin);

        vcore = gain * (vin - polarity * 4.0 / 3.0 * vin * vin * vin / (vip3 * vip3));
        I(outp, outn) <+ (V(outp, outn) - vcore) / rout;
    end
endmodule
