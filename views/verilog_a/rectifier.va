// Written by studies/rectifier_va_fit.py from studies/rectifier_va_fit.csv (tt, 27 C); run it again to change.
// Behavioural model of the rectifier. The RF port is a conductance and a capacitance in parallel, and VOUT
// is a Thevenin source, all set by the absorbed power, which is followed through a 20 ns low-pass. The input
// moves between its 50 kOhm and 1 MOhm fits with the output current. VMID, ripple and harmonics are not
// modelled.

`include "disciplines.vams"

module rectifier(RFP, RFN, VOUT, VSS);
    inout RFP, RFN, VOUT, VSS;
    electrical RFP, RFN, VOUT, VSS;
    electrical pwr;

    parameter real cl = 4e-12 from (0:inf);
    parameter real tau = 20e-9 from (0:inf);

    real x, fade, vdiff, voc, rs, iout, i_heavy, i_light, share, g, cin;

    analog begin
        // absorbed power in dBm, from the power node in uW
        x = 10*log(max(V(pwr), 1e-6)*1e-3);
        x = min(max(x, -20), -5);

        // Below the fitted range the open-circuit voltage falls in proportion to the power, as a rectifier
        // does in its square-law region, so that VOUT goes to zero without RF. Above it the edge values hold.
        fade = min(max(V(pwr), 0)/10, 1);

        // output, which never sinks current
        voc = fade*exp(((((3.65525955e-06)*x + 8.15026327e-05)*x + 2.08586727e-03)*x + 6.71448464e-02)*x + 1.60039977e+00);
        rs = exp(((((5.10990277e-06)*x + 9.64507387e-04)*x + 3.72966339e-02)*x + 2.53625010e-01)*x + 9.86598499e+00);
        iout = max((voc - V(VOUT, VSS))/rs, 0);
        I(VSS, VOUT) <+ iout;
        I(VOUT, VSS) <+ ddt(cl*V(VOUT, VSS));

        // input, from the output current between the fits at the two loads
        i_heavy = exp(((((4.46618797e-05)*x + 2.06440751e-03)*x + 2.67591137e-02)*x + 2.05913427e-01)*x + -9.13586173e+00);
        i_light = exp(((((-3.02132460e-07)*x + 2.36242854e-05)*x + 1.76630803e-03)*x + 6.76865051e-02)*x + -1.22209527e+01);
        share = min(max((iout - i_light)/(i_heavy - i_light), 0), 1.5);
        g = exp(((((8.11807930e-07)*x + -7.34606266e-05)*x + -5.98140968e-03)*x + 3.03883543e-02)*x + -8.90832289e+00);
        g = g + share*(exp(((((6.56029139e-05)*x + 3.46861647e-03)*x + 5.90104004e-02)*x + 4.57008844e-01)*x + -7.70133214e+00) - g);
        cin = ((((-5.23164622e-20)*x + -1.08790168e-19)*x + 1.28639147e-16)*x + 4.03697962e-15)*x + 5.18032287e-14;
        cin = cin + share*(((((-4.69482690e-20)*x + 3.41489957e-18)*x + 2.72434167e-16)*x + 5.54291857e-15)*x + 5.03890779e-14 - cin);
        vdiff = V(RFP, RFN);
        I(RFP, RFN) <+ g*vdiff + ddt(cin*vdiff);

        // power node, mean of g vdiff^2 in uW
        I(pwr) <+ V(pwr) - 1e6*g*vdiff*vdiff;
        I(pwr) <+ ddt(tau*V(pwr));
    end
endmodule
