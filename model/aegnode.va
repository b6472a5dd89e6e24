// Aegnode pixel recording channel, behavioural model with the ports of aeg_pixel
`include "constants.vams"
`include "disciplines.vams"

// diode pairs of each string, as in cells/aeg_string_lna.spice and cells/aeg_string_vga.spice
`define LNA_PAIRS 10
`define VGA_PAIRS 14

module aegnode(pad, col, vref, g0, g1, g2, g3, settle_lna, settle_vga, sel, vdd, vss);
inout pad, col, vref, g0, g1, g2, g3, settle_lna, settle_vga, sel, vdd, vss;
electrical pad, col, vref, g0, g1, g2, g3, settle_lna, settle_vga, sel, vdd, vss;

// each string from its op-amp input (0) to the stage output (PAIRS), a well at every inner node
electrical [0:`LNA_PAIRS] ls;
electrical [0:`VGA_PAIRS] vs;
// op-amp poles, and the follower's output ahead of the select switch
electrical lpole, vpole, fol;

// LNA: input and feedback capacitors, op-amp input, string, settle switch, op-amp
(* type="instance" *) parameter real c1 = 8e-12 from (0:inf);
(* type="instance" *) parameter real cpad = 1e-15 from [0:inf);
(* type="instance" *) parameter real c2l = 40e-15 from (0:inf);
(* type="instance" *) parameter real cinl = 0.8e-12 from [0:inf);
(* type="instance" *) parameter real rl = 1.5e12 from (0:inf);
(* type="instance" *) parameter real cwl = 4e-15 from [0:inf);
(* type="instance" *) parameter real goffl = 0 from [0:inf);
(* type="instance" *) parameter real a0l = 1e6 from (0:inf);
(* type="instance" *) parameter real gbwl = 5e5 from (0:inf);
(* type="instance" *) parameter real offl = 0;
// the drawn core couples its output onto the op-amp's + input, this share of it
(* type="instance" *) parameter real epsl = 0;

// LNA noise: op-amp white (V2/Hz) and 1/f (V2 at 1 Hz) at its input, the string's pairs
// as a multiple of their 4kT/R, and the settle switches' junctions as a current at the input (A2/Hz)
(* type="instance" *) parameter real enl = 0 from [0:inf);
(* type="instance" *) parameter real kfl = 0 from [0:inf);
(* type="instance" *) parameter real kstrl = 0 from [0:inf);
(* type="instance" *) parameter real injl = 0 from [0:inf);

// VGA: C0 and the binary unit Cu, C2', and the same pieces as the LNA
(* type="instance" *) parameter real c0 = 30e-15 from (0:inf);
(* type="instance" *) parameter real cu = 30e-15 from (0:inf);
(* type="instance" *) parameter real c2v = 40e-15 from (0:inf);
(* type="instance" *) parameter real cinv = 0 from [0:inf);
(* type="instance" *) parameter real rv = 2e12 from (0:inf);
(* type="instance" *) parameter real cwv = 4e-15 from [0:inf);
(* type="instance" *) parameter real goffv = 0 from [0:inf);
(* type="instance" *) parameter real a0v = 1e6 from (0:inf);
(* type="instance" *) parameter real gbwv = 1e6 from (0:inf);
(* type="instance" *) parameter real offv = 0;

// follower and select switch: fol = vfol + gf*vga, then rsel onto the column
(* type="instance" *) parameter real gf = 0.96 from (0:inf);
(* type="instance" *) parameter real vfol = 0.35;
(* type="instance" *) parameter real rsel = 40e3 from (0:inf);

// settle switches closed, and the select switch open
(* type="instance" *) parameter real gon = 1e-6 from (0:inf);
(* type="instance" *) parameter real gseloff = 1e-12 from [0:inf);

real half, code, gsl, gsv, rsl, rsv, qin;
genvar j;

// a pin's logic level, smooth so that the solver sees no step
analog function real level;
    input v, threshold;
    real v, threshold;
    level = 1/(1 + exp(-(v - threshold)/0.02));
endfunction

analog begin
    half = V(vdd, vss)/2;
    code = level(V(g0, vss), half) + 2*level(V(g1, vss), half) + 4*level(V(g2, vss), half) + 8*level(V(g3, vss), half);
    gsl = goffl + gon*level(V(settle_lna, vss), half);
    gsv = goffv + gon*level(V(settle_vga, vss), half);

    // The string nodes carry teraohms, far below ngspice's pivot tolerance when cold, so every
    // row of a string is written as its current times one pair's resistance (rsl, rsv), and C1
    // is written once for the pad's row and once for the op-amp input's.
    rsl = rl/`LNA_PAIRS;
    rsv = rv/`VGA_PAIRS;

    // LNA input: the pad sees C1 into the op-amp input and its own capacitance
    I(pad, vss) <+ ddt(cpad*V(pad, vss));
    I(pad) <+ ddt(c1*V(pad, ls[0]));
    I(ls[0]) <+ rsl*ddt(c1*V(ls[0], pad));

    // LNA feedback: C2, the settle switch, the op-amp's input capacitance and the wells' leakage
    I(ls[0]) <+ rsl*ddt(c2l*V(ls[0], ls[`LNA_PAIRS]));
    I(ls[0]) <+ rsl*gsl*V(ls[0], ls[`LNA_PAIRS]);
    I(ls[0]) <+ rsl*ddt(cinl*V(ls[0], vss));
    I(ls[0]) <+ rsl*offl*(1/rl + goffl);
    I(ls[0]) <+ white_noise(rsl*rsl*injl, "lna_junctions");

    // LNA string: pairs in series, a well on each inner node
    for (j = 1; j <= `LNA_PAIRS; j = j + 1) begin
        I(ls[j-1], ls[j]) <+ V(ls[j-1], ls[j]);
        I(ls[j-1], ls[j]) <+ white_noise(4*`P_K*$temperature*kstrl*rsl, "lna_string");
    end
    for (j = 1; j < `LNA_PAIRS; j = j + 1)
        I(ls[j]) <+ rsl*ddt(cwl*V(ls[j], vss));

    // LNA op-amp: one pole, lpole holding the output's distance from vref
    I(lpole) <+ V(lpole) + a0l*(V(ls[0], vref) - epsl*V(lpole)) + ddt(a0l/(`M_TWO_PI*gbwl)*V(lpole));
    I(lpole) <+ white_noise(a0l*a0l*enl, "lna_white") + flicker_noise(a0l*a0l*kfl, 1, "lna_flicker");
    V(ls[`LNA_PAIRS]) <+ V(vref) + V(lpole);

    // VGA input: C0 and the switched units on the LNA output, the other units on vref
    qin = (c0 + code*cu)*V(vs[0], ls[`LNA_PAIRS]) + (15 - code)*cu*V(vs[0], vref);
    I(vs[0]) <+ rsv*ddt(qin);

    // VGA feedback and string, as in the LNA
    I(vs[0]) <+ rsv*ddt(c2v*V(vs[0], vs[`VGA_PAIRS]));
    I(vs[0]) <+ rsv*gsv*V(vs[0], vs[`VGA_PAIRS]);
    I(vs[0]) <+ rsv*ddt(cinv*V(vs[0], vss));
    I(vs[0]) <+ rsv*offv*(1/rv + goffv);
    for (j = 1; j <= `VGA_PAIRS; j = j + 1)
        I(vs[j-1], vs[j]) <+ V(vs[j-1], vs[j]);
    for (j = 1; j < `VGA_PAIRS; j = j + 1)
        I(vs[j]) <+ rsv*ddt(cwv*V(vs[j], vss));

    // VGA op-amp
    I(vpole) <+ V(vpole) + a0v*V(vs[0], vref) + ddt(a0v/(`M_TWO_PI*gbwv)*V(vpole));
    V(vs[`VGA_PAIRS]) <+ V(vref) + V(vpole);

    // follower and select switch onto the column
    V(fol) <+ vfol + gf*V(vs[`VGA_PAIRS]);
    I(fol, col) <+ (gseloff + level(V(sel, vss), half)/rsel)*V(fol, col);
end
endmodule
