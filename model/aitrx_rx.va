// aitrx_rx.va: behavioural model of the aitrx receiver, for OpenVAF and ngspice.
//
// Two modules, wired by the subcircuit aitrx_rx_model (model/aitrx_rx_model.spice)
// as the transistor top wires its blocks:
//   aitrx_fe_va   the coil's load and the two preamplifiers: coilp, coiln -> p2p, p2n
//   aitrx_cmp_va  the hysteresis comparator and the buffer:  p2p, p2n -> rxd
// The model bench (python/aitrx/model.py) fits every parameter at each corner from
// the blocks' own simulations; the defaults are a tt_27 fit, for a first run only.
// Continuous time only: states are ddt nodes, with no events (no cross, timer,
// transition, idtmod or absdelay, which OpenVAF compiles and ngspice gets wrong).

`include "constants.vams"
`include "disciplines.vams"

module aitrx_fe_va(coilp, coiln, p2p, p2n, vss);
  inout coilp, coiln, p2p, p2n, vss;
  electrical coilp, coiln, p2p, p2n, vss;
  electrical cm, b1, g1, v1, b2, g2, v2;

  // coil load: termination and PA1's gates, differential, centred on vcm
  parameter real rin = 141 from (0:inf);       // ohm
  parameter real cin = 165f from [0:inf);      // F
  parameter real vcm = 0.6;                    // V
  // each preamplifier: DC gain a (rppd ratio), boost zero fz and pole fb (cap_cmim
  // across the degeneration), output limit vl (tail current times load), poles fp
  // and fq (its loads, the next stage's gates), right-half-plane zero fr (the
  // pair's Cgd feeding forward)
  parameter real a1 = 2.16 from (0:inf);
  parameter real fz1 = 108M from (0:inf);
  parameter real fb1 = 193M from (0:inf);
  parameter real vl1 = 0.5 from (0:inf);
  parameter real fp1 = 1.98G from (0:inf);
  parameter real fq1 = 2.95G from (0:inf);
  parameter real fr1 = 8G from (0:inf);
  parameter real a2 = 1.80 from (0:inf);
  parameter real fz2 = 409M from (0:inf);
  parameter real fb2 = 640M from (0:inf);
  parameter real vl2 = 0.6 from (0:inf);
  parameter real fp2 = 3.02G from (0:inf);
  parameter real fq2 = 17.9G from (0:inf);
  parameter real fr2 = 1T from (0:inf);
  parameter real vcm2 = 0.85;                  // V, PA2's output common mode
  parameter real rout = 10 from (0:inf);       // ohm a side: stiff, the comparator's load is the fit's

  real vi, o1, o2;

  analog begin
    // coil load: rin/2 and 2 cin from each input to the centre tap
    V(cm, vss) <+ vcm;
    I(coilp, cm) <+ 2 * V(coilp, cm) / rin + ddt(2 * cin * V(coilp, cm));
    I(coiln, cm) <+ 2 * V(coiln, cm) / rin + ddt(2 * cin * V(coiln, cm));
    vi = V(coilp, coiln);

    // PA1: b1 = (1 + s/wz1)/(1 + s/wb1) vi;  g1 = vl1 tanh(a1 b1 / vl1)/(1 + s/wp1);
    //      v1 = g1/(1 + s/wq1);  o1 = (1 - s/wr1) v1, where v1' = wq1 (g1 - v1)
    I(b1) <+ V(b1) + ddt(V(b1)) / (`M_TWO_PI * fb1) - vi - ddt(vi) / (`M_TWO_PI * fz1);
    I(g1) <+ V(g1) + ddt(V(g1)) / (`M_TWO_PI * fp1) - vl1 * tanh(a1 * V(b1) / vl1);
    I(v1) <+ V(v1) + ddt(V(v1)) / (`M_TWO_PI * fq1) - V(g1);
    o1 = V(v1) - (V(g1) - V(v1)) * fq1 / fr1;

    // PA2, the same on o1
    I(b2) <+ V(b2) + ddt(V(b2)) / (`M_TWO_PI * fb2) - o1 - ddt(o1) / (`M_TWO_PI * fz2);
    I(g2) <+ V(g2) + ddt(V(g2)) / (`M_TWO_PI * fp2) - vl2 * tanh(a2 * V(b2) / vl2);
    I(v2) <+ V(v2) + ddt(V(v2)) / (`M_TWO_PI * fq2) - V(g2);
    o2 = V(v2) - (V(g2) - V(v2)) * fq2 / fr2;

    // PA2's outputs: vcm2 +- o2/2
    I(p2p, vss) <+ (V(p2p, vss) - vcm2 - o2 / 2) / rout;
    I(p2n, vss) <+ (V(p2n, vss) - vcm2 + o2 / 2) / rout;
  end
endmodule

module aitrx_cmp_va(inp, inn, rxd, cp, cn, vdd, vss);
  inout inp, inn, rxd, cp, cn, vdd, vss;
  electrical inp, inn, rxd, cp, cn, vdd, vss;
  electrical y1, y2;

  // trip points at the comparator's input (PA2's output), differential
  parameter real vhi = 0.1;                    // V, low to high
  parameter real vlo = -0.1;                   // V, high to low
  // latch: loop gain beta (cross-coupled over diode loads), time constant tl
  parameter real beta = 2.5 from (1:inf);
  parameter real tl = 50p from (0:inf);        // s
  // buffer: two equal poles tb (its two stages)
  parameter real tb = 50p from (0:inf);        // s
  // its outputs: q = v(cp, cn) / vsw about vcmo, as the transistors' swing
  parameter real vsw = 0.6 from (0:inf);       // V
  parameter real vcmo = 0.7;                   // V
  parameter real r0 = 1k from (0:inf);         // ohm: scales the state equation to a current
  parameter real rout = 100 from (0:inf);      // ohm: stiff; the poles carry the edge

  real s, ut, g, u, q;

  analog begin
    // latch state q in (-1, 1):  tl q' = tanh(beta q + u) - q.  For beta > 1 it
    // has two stable states; the low one ends where u = ut, the high one at -ut
    s = sqrt(1 - 1 / beta);
    ut = beta * s - atanh(s);
    // u puts those ends at vhi and vlo
    g = 2 * ut / (vhi - vlo);
    u = g * (V(inp, inn) - (vhi + vlo) / 2);
    q = V(cp, cn) / vsw;
    I(cp, cn) <+ vsw * (q + ddt(tl * q) - tanh(beta * q + u)) / r0;
    I(cp, vss) <+ (V(cp, vss) + V(cn, vss) - 2 * vcmo) / r0;
    I(cn, vss) <+ (V(cp, vss) + V(cn, vss) - 2 * vcmo) / r0;

    // buffer: y1 + tb y1' = (1 + tanh 8q)/2, y2 + tb y2' = y1, rxd = vdd y2
    I(y1) <+ V(y1) + ddt(tb * V(y1)) - (1 + tanh(8 * q)) / 2;
    I(y2) <+ V(y2) + ddt(tb * V(y2)) - V(y1);
    I(rxd, vss) <+ (V(rxd, vss) - V(vdd, vss) * V(y2)) / rout;
  end
endmodule
