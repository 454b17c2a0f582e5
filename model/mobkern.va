// Mobkern behavioural model: the pre-stage's kernels A1 to A3 in cascade with
// the gm pair's B1 to B3, after the Volterra cascade of Asghari and Yavari,
// "Using interaction between two nonlinear systems to improve IIP3 in active
// mixers" (Electronics Letters 50(2), equations 2 and 3).
//
// A kernel whose measured phase no pole of the model explains is written
// k = c + j*q at its band's centre w and built as c*x + (q/w)*dx/dt, which
// holds within the 1% span of a two-tone band. Each derivative is a state
// node of its own, because OpenVAF's implicit equation for a ddt() inside a
// product stalls the transient at its first step. Second-order products are
// split into a band at 2w and a band at dw by fourth-order filters at fband,
// so that neither band's gain leaks into the other.
//
// Continuous time only: OpenVAF mis-compiles cross, timer, transition,
// idtmod and absdelay.

`include "disciplines.vams"
`include "constants.vams"

`define TWO_PI (2.0*`M_PI)

// pre-stage: pins to the gm pair gates
module mobkern_prestage(vdd, vss, rfp, rfn, gp, gn, en, linen);
  inout vdd, vss, rfp, rfn, gp, gn, en, linen;
  electrical vdd, vss, rfp, rfn, gp, gn, en, linen;

  // states, each a voltage across 1 S
  electrical pole, cube;
  electrical low1, low2, low3, low4, high1, high2, high3, high4;
  electrical tank_x, tank_y;
  electrical cube_rate, high_rate, low_rate, tank_rate;

  // termination
  parameter real rin = 100 from (0:inf);
  parameter real cin = 0 from [0:inf);
  parameter real rcm = 10k from (0:inf);

  // A1 with its pole, A3 as c + jq at frf, and the even-order pair's share of A3
  parameter real a1 = -1.0;
  parameter real fp = 2e9 from (0:inf);
  parameter real frf = 2.45e9 from (0:inf);
  parameter real a3c = 0;
  parameter real a3q = 0;
  parameter real a3ec = 0;
  parameter real a3eq = 0;

  // A2 at 2w (main pair flat, even-order pair through the tank) and at dw
  parameter real fband = 200e6 from (0:inf);
  parameter real f2 = 4.9e9 from (0:inf);
  parameter real fdw = 10e6 from (0:inf);
  parameter real a2mc = 0;
  parameter real a2mq = 0;
  parameter real a2ec = 0;
  parameter real a2eq = 0;
  parameter real ftank = 5e9 from (0:inf);
  parameter real qtank = 3 from (0:inf);
  parameter real a2mlc = 0;
  parameter real a2mlq = 0;
  parameter real a2elc = 0;
  parameter real a2elq = 0;

  // gates and enables; vdmax is the stage's largest differential swing
  parameter real vdmax = 1k from (0:inf);
  parameter real vgate = 0.9;
  parameter real rout = 1 from (0:inf);
  parameter real vswing = 0.05 from (0:inf);

  real u, square, vd, vc, on, linear_on;

  analog begin
    on = 0.5*(1 + tanh((V(en, vss) - V(vdd, vss)/2)/vswing));
    linear_on = 0.5*(1 + tanh((V(linen, vss) - V(vdd, vss)/2)/vswing));

    // termination
    u = V(rfp, rfn);
    I(rfp, rfn) <+ u/rin + cin*ddt(u);
    I(rfp, vss) <+ V(rfp, vss)/rcm;
    I(rfn, vss) <+ V(rfn, vss)/rcm;

    // odd kernels
    I(pole) <+ V(pole) - u + ddt(V(pole))/(`TWO_PI*fp);
    I(cube) <+ V(cube) - V(pole)*V(pole)*V(pole);
    I(cube_rate) <+ V(cube_rate) - ddt(V(cube))/(`TWO_PI*frf);
    vd = a1*V(pole) + a3c*V(cube) + a3q*V(cube_rate)
       + linear_on*(a3ec*V(cube) + a3eq*V(cube_rate));
    vd = vdmax*tanh(vd/vdmax);

    // square into its two bands
    square = u*u;
    I(low1) <+ V(low1) - square + ddt(V(low1))/(`TWO_PI*fband);
    I(low2) <+ V(low2) - V(low1) + ddt(V(low2))/(`TWO_PI*fband);
    I(low3) <+ V(low3) - V(low2) + ddt(V(low3))/(`TWO_PI*fband);
    I(low4) <+ V(low4) - V(low3) + ddt(V(low4))/(`TWO_PI*fband);
    I(high1) <+ V(high1) - ddt(square - V(high1))/(`TWO_PI*fband);
    I(high2) <+ V(high2) - ddt(V(high1) - V(high2))/(`TWO_PI*fband);
    I(high3) <+ V(high3) - ddt(V(high2) - V(high3))/(`TWO_PI*fband);
    I(high4) <+ V(high4) - ddt(V(high3) - V(high4))/(`TWO_PI*fband);

    // tank, a band-pass of unit peak at ftank
    I(tank_x) <+ ddt(V(tank_x))/(`TWO_PI*ftank) - (V(high4) - V(tank_x))/qtank + V(tank_y);
    I(tank_y) <+ ddt(V(tank_y))/(`TWO_PI*ftank) - V(tank_x);

    // common mode at the gates
    I(high_rate) <+ V(high_rate) - ddt(V(high4))/(`TWO_PI*f2);
    I(low_rate) <+ V(low_rate) - ddt(V(low4))/(`TWO_PI*fdw);
    I(tank_rate) <+ V(tank_rate) - ddt(V(tank_x))/(`TWO_PI*f2);
    vc = a2mc*V(high4) + a2mq*V(high_rate) + a2mlc*V(low4) + a2mlq*V(low_rate)
       + linear_on*(a2ec*V(tank_x) + a2eq*V(tank_rate) + a2elc*V(low4) + a2elq*V(low_rate));

    // gates
    I(gp, vss) <+ (V(gp, vss) - vgate - on*(vc + vd/2))/rout;
    I(gn, vss) <+ (V(gn, vss) - vgate - on*(vc - vd/2))/rout;
  end
endmodule

// gm pair with its tail interaction, and the quad
module mobkern_gilbert(vdd, vss, gp, gn, lop, lon, ifp, ifn, en);
  inout vdd, vss, gp, gn, lop, lon, ifp, ifn, en;
  electrical vdd, vss, gp, gn, lop, lon, ifp, ifn, en;

  electrical cube, cube_rate, high_rate, low_rate;
  electrical low1, low2, low3, low4, high1, high2, high3, high4;

  parameter real rgate = 2k from (0:inf);
  parameter real vgate = 0.9;

  // B1, and B3 as c + jq at frf
  parameter real b1 = 1e-3;
  parameter real frf = 2.45e9 from (0:inf);
  parameter real b3c = 0;
  parameter real b3q = 0;

  // B2 in the band at 2w and in the band at dw
  parameter real fband = 200e6 from (0:inf);
  parameter real f2 = 4.9e9 from (0:inf);
  parameter real fdw = 10e6 from (0:inf);
  parameter real b2hc = 0;
  parameter real b2hq = 0;
  parameter real b2lc = 0;
  parameter real b2lq = 0;

  // the current that the tail can steer, and the quad
  parameter real imax = 1 from (0:inf);
  parameter real vlo = 0.1 from (0:inf);
  parameter real rlo = 10k from (0:inf);
  parameter real clo = 100f from [0:inf);
  parameter real vswing = 0.05 from (0:inf);

  real vd, vc, tail, current, on;

  analog begin
    on = 0.5*(1 + tanh((V(en, vss) - V(vdd, vss)/2)/vswing));

    // gates
    I(gp, vss) <+ (V(gp, vss) - vgate)/rgate;
    I(gn, vss) <+ (V(gn, vss) - vgate)/rgate;
    vd = V(gp, gn);
    vc = (V(gp, vss) + V(gn, vss))/2 - vgate;

    // tail interaction in its two bands
    I(low1) <+ V(low1) - vc + ddt(V(low1))/(`TWO_PI*fband);
    I(low2) <+ V(low2) - V(low1) + ddt(V(low2))/(`TWO_PI*fband);
    I(low3) <+ V(low3) - V(low2) + ddt(V(low3))/(`TWO_PI*fband);
    I(low4) <+ V(low4) - V(low3) + ddt(V(low4))/(`TWO_PI*fband);
    I(high1) <+ V(high1) - ddt(vc - V(high1))/(`TWO_PI*fband);
    I(high2) <+ V(high2) - ddt(V(high1) - V(high2))/(`TWO_PI*fband);
    I(high3) <+ V(high3) - ddt(V(high2) - V(high3))/(`TWO_PI*fband);
    I(high4) <+ V(high4) - ddt(V(high3) - V(high4))/(`TWO_PI*fband);
    I(high_rate) <+ V(high_rate) - ddt(V(high4))/(`TWO_PI*f2);
    I(low_rate) <+ V(low_rate) - ddt(V(low4))/(`TWO_PI*fdw);
    tail = b2hc*V(high4) + b2hq*V(high_rate) + b2lc*V(low4) + b2lq*V(low_rate);

    // transconductance
    I(cube) <+ V(cube) - vd*vd*vd;
    I(cube_rate) <+ V(cube_rate) - ddt(V(cube))/(`TWO_PI*frf);
    current = b1*vd + b3c*V(cube) + b3q*V(cube_rate) + tail*vd;

    // quad
    I(lop, lon) <+ V(lop, lon)/rlo + clo*ddt(V(lop, lon));
    I(lop, vss) <+ V(lop, vss)/rlo;
    I(lon, vss) <+ V(lon, vss)/rlo;
    I(ifp, ifn) <+ on*imax*tanh(current/imax)*tanh(V(lop, lon)/vlo);
  end
endmodule

// IF load, one pole, and the macro's supply current
module mobkern_ifload(vdd, vss, ifp, ifn, en);
  inout vdd, vss, ifp, ifn, en;
  electrical vdd, vss, ifp, ifn, en;

  // rl and cl are differential; each side carries rl/2 and 2*cl to vcm
  parameter real rl = 1k from (0:inf);
  parameter real cl = 0 from [0:inf);
  parameter real vcm = 0.9;
  parameter real idd = 10e-3 from [0:inf);
  parameter real vswing = 0.05 from (0:inf);

  real on;

  analog begin
    on = 0.5*(1 + tanh((V(en, vss) - V(vdd, vss)/2)/vswing));
    I(ifp, vss) <+ (V(ifp, vss) - vcm)*2/rl + 2*cl*ddt(V(ifp, vss));
    I(ifn, vss) <+ (V(ifn, vss) - vcm)*2/rl + 2*cl*ddt(V(ifn, vss));
    I(vdd, vss) <+ on*idd;
  end
endmodule
