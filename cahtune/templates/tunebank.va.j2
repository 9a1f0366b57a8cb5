// {{ first_line }}
`include "constants.vams"
`include "disciplines.vams"

// tunebank for system simulation: a latch on LD and EN, and each bank as a series R(k) and C(k) from its
// RF port to VSS, k its held code; the pairs match the bank's own-port admittance at 2 GHz at tt
module tunebank(RFP, RFV, D0, D1, D2, D3, D4, D5, LD, EN, VDD, VSS);
    inout RFP, RFV, VDD, VSS;
    input D0, D1, D2, D3, D4, D5, LD, EN;
    electrical RFP, RFV, D0, D1, D2, D3, D4, D5, LD, EN, VDD, VSS;

    // held bits, and the node between R and C of each bank
    electrical {% for bit in bits %}q{{ bit }}{{ ", " if not loop.last }}{% endfor %};
    electrical xvar, xpar;

    parameter real vlogic = 0.01 from (0:inf);
    parameter real gload = 1e-3 from (0:inf);
    parameter real ghold = 1e-6 from (0:inf);
    parameter real cstate = 1e-15 from (0:inf);

    real vdd, half, ld, en;
    real {% for bit in bits %}b{{ bit }}{{ ", " if not loop.last }}{% endfor %};
    real rvar, cvar, rpar, cpar;

    // 0 to 1 as x passes 0, over a few times width; the argument is clipped to keep exp finite
    analog function real level;
        input x, width;
        real x, width;
        level = 1 / (1 + exp(min(max(-x / width, -200), 200)));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        half = vdd / 2;
        ld = level(V(LD, VSS) - half, vlogic);
        en = level(V(EN, VSS) - half, vlogic);

        // each bit follows D through gload while LD is high, and is held at a rail by the regenerative
        // ghold term while LD is low, so an operating point with LD low keeps its starting state
{% for bit in bits %}        I(q{{ bit }}, VSS) <+ gload * ld * (V(q{{ bit }}, VSS) - V(D{{ bit }}, VSS))
            + ghold * (V(q{{ bit }}, VSS) - vdd * level(V(q{{ bit }}, VSS) - half, vlogic)) + ddt(cstate * V(q{{ bit }}, VSS));
{% endfor %}
        // EN low gives every code the values of code 0
{% for bit in bits %}        b{{ bit }} = en * level(V(q{{ bit }}, VSS) - half, vlogic);
{% endfor %}
{%- for bank in banks %}
        // {{ bank.name }} bank, D{{ bank.bits[0] }} the LSB: code k weighted by its bits, exactly one weight is 1 at the rails
        r{{ bank.name }} ={% for term in bank.terms %}{{ "\n            +" if not loop.first }} {{ term.weight }} * {{ term.r }}{% endfor %};
        c{{ bank.name }} ={% for term in bank.terms %}{{ "\n            +" if not loop.first }} {{ term.weight }} * {{ term.c }}{% endfor %};
{% endfor %}
        I(RFV, xvar) <+ V(RFV, xvar) / rvar;
        I(xvar, VSS) <+ ddt(cvar * V(xvar, VSS));
        I(RFP, xpar) <+ V(RFP, xpar) / rpar;
        I(xpar, VSS) <+ ddt(cpar * V(xpar, VSS));
    end
endmodule
