`include "constants.vams"
`include "disciplines.vams"

// Each output is a half circuit to vdd in the differential mode: the spiral in series with its loss,
// and the fixed part, the array and the bank as a conductance and a capacitance a side.
module wetcoil_model(vdd, gnd, inp, inn, outp, outn, gain0, gain1, gain2, gain3,
                     trim0, trim1, trim2, trim3, en, det, detref);
    inout vdd, gnd, inp, inn, outp, outn, gain0, gain1, gain2, gain3;
    inout trim0, trim1, trim2, trim3, en, det, detref;
    electrical vdd, gnd, inp, inn, outp, outn, gain0, gain1, gain2, gain3;
    electrical trim0, trim1, trim2, trim3, en, det, detref;
    electrical flux_p, flux_n, envelope;

    // input pins and pair
    parameter real gin = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real gm = 0.01 from (0:inf);
    parameter real isat = 0.005 from (0:inf);

    // steering array a side: at code 0, for each on unit, and the mixing term at mid codes
    parameter real garray = 0 from [0:inf);
    parameter real garray_on = 0;
    parameter real garray_mid = 0;
    parameter real carray = 0 from [0:inf);
    parameter real carray_on = 0;
    parameter real carray_mid = 0;

    // spiral a side
    parameter real ls = 3.5e-9 from (0:inf);
    parameter real rs = 0 from [0:inf);
    (*type="instance"*) parameter real lspread = 0 from (-100:100);

    // fixed tank a side
    parameter real gfixed = 0 from [0:inf);
    parameter real cfixed = 0 from [0:inf);

    // trim bank a side, code 0 and the change of each closed bit
    parameter real gbank = 0 from [0:inf);
    parameter real cbank = 0 from [0:inf);
    parameter real gbit0 = 0;
    parameter real gbit1 = 0;
    parameter real gbit2 = 0;
    parameter real gbit3 = 0;
    parameter real cbit0 = 0;
    parameter real cbit1 = 0;
    parameter real cbit2 = 0;
    parameter real cbit3 = 0;

    // detector reading against peak differential amplitude
    parameter real kdet = 0.1;
    parameter real vdet = 0;
    parameter real tdet = 0.3e-9 from (0:inf);
    parameter real vdetref = 0.5;
    parameter real rdet = 200 from (0:inf);

    // code pins switch over a few tens of millivolts about half the supply
    parameter real vswitch = 0.02 from (0:inf);

    // flux nodes carry the inductor current times rflux
    parameter real rflux = 1000 from (0:inf);

    real half, enable, code, trim_code, b0, b1, b2, b3, t0, t1, t2, t3;
    real lside, vin, ipair, iside, mixing, garray_code, carray_code, gside, cside, reading;

    analog begin
        half = 0.5 * V(vdd, gnd);

        // gain code
        b0 = 0.5 * (1 + tanh((V(gain0, gnd) - half) / vswitch));
        b1 = 0.5 * (1 + tanh((V(gain1, gnd) - half) / vswitch));
        b2 = 0.5 * (1 + tanh((V(gain2, gnd) - half) / vswitch));
        b3 = 0.5 * (1 + tanh((V(gain3, gnd) - half) / vswitch));
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3;

        // trim code
        t0 = 0.5 * (1 + tanh((V(trim0, gnd) - half) / vswitch));
        t1 = 0.5 * (1 + tanh((V(trim1, gnd) - half) / vswitch));
        t2 = 0.5 * (1 + tanh((V(trim2, gnd) - half) / vswitch));
        t3 = 0.5 * (1 + tanh((V(trim3, gnd) - half) / vswitch));
        trim_code = t0 + 2 * t1 + 4 * t2 + 8 * t3;

        // power-down cuts the pair's current and pulls det and detref to gnd
        enable = 0.5 * (1 + tanh((V(en, gnd) - half) / vswitch));

        // pair with tanh compression, steered code/15 to the outputs
        vin = V(inp, inn);
        ipair = enable * isat * tanh(gm * vin / isat);
        iside = ipair * code / 15;
        I(inp, inn) <+ gin * vin + ddt(cin * vin);
        I(outp, vdd) <+ iside;
        I(outn, vdd) <+ -iside;

        // An on unit loads the outputs through the cascode node that it shares with the dump units,
        // which adds a term in code (15 - code) / 15 to that of each unit alone.
        mixing = code * (15 - code) / 15;
        garray_code = garray + garray_on * code + garray_mid * mixing;
        carray_code = carray + carray_on * code + carray_mid * mixing;

        // shunt a side
        gside = gfixed + garray_code + gbank + gbit0 * t0 + gbit1 * t1 + gbit2 * t2 + gbit3 * t3;
        cside = cfixed + carray_code + cbank + cbit0 * t0 + cbit1 * t1 + cbit2 * t2 + cbit3 * t3;
        I(outp, vdd) <+ gside * V(outp, vdd) + ddt(cside * V(outp, vdd));
        I(outn, vdd) <+ gside * V(outn, vdd) + ddt(cside * V(outn, vdd));

        // spiral a side: ls di/dt + rs i = v(vdd, out), with i = v(flux) / rflux
        lside = ls * (1 + lspread / 100);
        I(flux_p) <+ ddt(lside * V(flux_p) / rflux) + rs * V(flux_p) / rflux - V(vdd, outp);
        I(flux_n) <+ ddt(lside * V(flux_n) / rflux) + rs * V(flux_n) / rflux - V(vdd, outn);
        I(vdd, outp) <+ V(flux_p) / rflux;
        I(vdd, outn) <+ V(flux_n) / rflux;

        // detector: the mean of the rectified output settles with tdet, and pi/2 of it is the peak
        I(envelope) <+ ddt(tdet * V(envelope)) + V(envelope) - abs(V(outp, outn));
        reading = kdet * `M_PI / 2 * V(envelope) + vdet;
        I(det, gnd) <+ (V(det, gnd) - enable * (vdetref + reading)) / rdet;
        I(detref, gnd) <+ (V(detref, gnd) - enable * vdetref) / rdet;
    end
endmodule
