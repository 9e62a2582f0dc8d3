`include "disciplines.vams"

module daunt_lna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // gain mode, the level of the lg pin: 0 the specified mode, 1 low gain
    (*type="instance"*) parameter integer low_gain = 0 from [0:1];

    // voltage gain from the pins, unloaded
    (*type="instance"*) parameter real gain = 8.0 from (0:inf);
    (*type="instance"*) parameter real gain_low = 2.5 from (0:inf);

    // differential input admittance at the pins
    (*type="instance"*) parameter real rin = 100.0 from (0:inf);
    (*type="instance"*) parameter real rin_low = 100.0 from (0:inf);
    (*type="instance"*) parameter real cin = 0.0;
    (*type="instance"*) parameter real cin_low = 0.0;

    // differential output resistance
    (*type="instance"*) parameter real rout = 100.0 from (0:inf);
    (*type="instance"*) parameter real rout_low = 100.0 from (0:inf);

    // input intercept, differential peak volts at the pins; polarity -1 for an expanding cubic
    (*type="instance"*) parameter real vip3 = 1.0 from (0:inf);
    (*type="instance"*) parameter real vip3_low = 1.0 from (0:inf);
    (*type="instance"*) parameter integer polarity = 1 from [-1:1] exclude 0;
    (*type="instance"*) parameter integer polarity_low = 1 from [-1:1] exclude 0;

    real a, r, c, ro, v3, s;
    real vin;
    real vcore;

    analog begin
        if (low_gain) begin
            a = gain_low; r = rin_low; c = cin_low; ro = rout_low; v3 = vip3_low; s = polarity_low;
        end else begin
            a = gain; r = rin; c = cin; ro = rout; v3 = vip3; s = polarity;
        end

        vin = V(inp, inn);
        I(inp, inn) <+ vin / r + c * ddt(vin);

        vcore = a * (vin - s * 4.0 / 3.0 * vin * vin * vin / (v3 * v3));
        I(outp, outn) <+ (V(outp, outn) - vcore) / ro;
    end
endmodule
