// ewa_array: four Van der Pol oscillators in a chain, coupled through triode channels

`include "disciplines.vams"

module ewa_array(p1, n1, p2, n2, p3, n3, p4, n4, vt1, vtin, vt4, vdd);
inout p1, n1, p2, n2, p3, n3, p4, n4;
input vt1, vtin, vt4, vdd;
electrical p1, n1, p2, n2, p3, n3, p4, n4, vt1, vtin, vt4, vdd;

// inductor halves, each from the centre tap at vdd
branch (vdd, p1) l1p;
branch (vdd, n1) l1n;
branch (vdd, p2) l2p;
branch (vdd, n2) l2n;
branch (vdd, p3) l3p;
branch (vdd, n3) l3n;
branch (vdd, p4) l4p;
branch (vdd, n4) l4n;

// tank: differential L, loss G, C(vt) = c0 + c1 x + c2 x^2 + c3 x^3 with x = vt - vc
parameter real L = 3e-9 from (0:inf);
parameter real G = 1e-3 from [0:inf);
parameter real c0 = 1.4e-12 from (0:inf);
parameter real c1 = 0;
parameter real c2 = 0;
parameter real c3 = 0;
parameter real vc = 0.9;

// pair: i = -a v + b v^3, so -a + (3/4) b A^2 at amplitude A
parameter real a = 5e-3 from [0:inf);
parameter real b = 1e-2 from [0:inf);

// coupler channel, each side: i = F(v_from) - F(v_to), F(v) = beta / 2 q(v)^2,
// q(v) = 2 s ln(1 + exp((v - v0) / (2 s))), so dF/dv = beta (v - v0) in strong inversion
parameter real beta = 1e-3 from [0:inf);
parameter real v0 = 1.0;
parameter real s = 0.04 from (0:inf);

real x1, x2, x4, C1, C2, C3, C4;
real q1p, q1n, q2p, q2n, q3p, q3n, q4p, q4n;

analog begin
    // varactor bank of each VCO
    x1 = V(vt1) - vc;
    x2 = V(vtin) - vc;
    x4 = V(vt4) - vc;
    C1 = c0 + x1 * (c1 + x1 * (c2 + x1 * c3));
    C2 = c0 + x2 * (c1 + x2 * (c2 + x2 * c3));
    C3 = C2;
    C4 = c0 + x4 * (c1 + x4 * (c2 + x4 * c3));

    // VCO 1
    V(l1p) <+ L / 2 * ddt(I(l1p));
    V(l1n) <+ L / 2 * ddt(I(l1n));
    I(p1, n1) <+ ddt(C1 * V(p1, n1));
    I(p1, n1) <+ G * V(p1, n1);
    I(p1, n1) <+ -a * V(p1, n1) + b * V(p1, n1) * V(p1, n1) * V(p1, n1);

    // VCO 2
    V(l2p) <+ L / 2 * ddt(I(l2p));
    V(l2n) <+ L / 2 * ddt(I(l2n));
    I(p2, n2) <+ ddt(C2 * V(p2, n2));
    I(p2, n2) <+ G * V(p2, n2);
    I(p2, n2) <+ -a * V(p2, n2) + b * V(p2, n2) * V(p2, n2) * V(p2, n2);

    // VCO 3
    V(l3p) <+ L / 2 * ddt(I(l3p));
    V(l3n) <+ L / 2 * ddt(I(l3n));
    I(p3, n3) <+ ddt(C3 * V(p3, n3));
    I(p3, n3) <+ G * V(p3, n3);
    I(p3, n3) <+ -a * V(p3, n3) + b * V(p3, n3) * V(p3, n3) * V(p3, n3);

    // VCO 4
    V(l4p) <+ L / 2 * ddt(I(l4p));
    V(l4n) <+ L / 2 * ddt(I(l4n));
    I(p4, n4) <+ ddt(C4 * V(p4, n4));
    I(p4, n4) <+ G * V(p4, n4);
    I(p4, n4) <+ -a * V(p4, n4) + b * V(p4, n4) * V(p4, n4) * V(p4, n4);

    // channel charge of each tank node
    q1p = 2 * s * ln(1 + limexp((V(p1) - v0) / (2 * s)));
    q1n = 2 * s * ln(1 + limexp((V(n1) - v0) / (2 * s)));
    q2p = 2 * s * ln(1 + limexp((V(p2) - v0) / (2 * s)));
    q2n = 2 * s * ln(1 + limexp((V(n2) - v0) / (2 * s)));
    q3p = 2 * s * ln(1 + limexp((V(p3) - v0) / (2 * s)));
    q3n = 2 * s * ln(1 + limexp((V(n3) - v0) / (2 * s)));
    q4p = 2 * s * ln(1 + limexp((V(p4) - v0) / (2 * s)));
    q4n = 2 * s * ln(1 + limexp((V(n4) - v0) / (2 * s)));

    // couplers between like nodes
    I(p1, p2) <+ beta / 2 * (q1p * q1p - q2p * q2p);
    I(n1, n2) <+ beta / 2 * (q1n * q1n - q2n * q2n);
    I(p2, p3) <+ beta / 2 * (q2p * q2p - q3p * q3p);
    I(n2, n3) <+ beta / 2 * (q2n * q2n - q3n * q3n);
    I(p3, p4) <+ beta / 2 * (q3p * q3p - q4p * q4p);
    I(n3, n4) <+ beta / 2 * (q3n * q3n - q4n * q4n);
end

endmodule
