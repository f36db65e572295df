// ring_vco, phase_buffers and divider as one phase integrator in divided cycles

`include "constants.vams"
`include "disciplines.vams"

// logic levels through a logistic, since openvaf folds 2 * (0.5 + 0.5 * tanh(x)) to tanh(x)
`define level(value) (1 / (1 + exp((vdd / 2 - (value)) / (0.01 * vdd))))
`define blend(bit, low, high) ((low) + (bit) * ((high) - (low)))
`define follow(c, c_u, c_uu) ((c) + (c_u) * u + (c_uu) * u * u)

module ring_divider(vtune, band3, band2, band1, band0, ratio4, ratio3, ratio2, ratio1, ratio0, en, temp, detune, fb);
  input vtune, band3, band2, band1, band0, ratio4, ratio3, ratio2, ratio1, ratio0, en, temp, detune;
  output fb;
  electrical vtune, band3, band2, band1, band0, ratio4, ratio3, ratio2, ratio1, ratio0, en, temp, detune, fb;
  electrical phase;

  // supply and reference
  parameter real vdd = 1.8 from (0:inf);
  parameter real fref = 50e6 from (0:inf);
  parameter real phase0 = 0;

  // ring frequency at vcenter and tnom, for each band code
  parameter real fband0 = 400e6 from (0:inf);
  parameter real fband1 = 420e6 from (0:inf);
  parameter real fband2 = 440e6 from (0:inf);
  parameter real fband3 = 460e6 from (0:inf);
  parameter real fband4 = 480e6 from (0:inf);
  parameter real fband5 = 500e6 from (0:inf);
  parameter real fband6 = 520e6 from (0:inf);
  parameter real fband7 = 540e6 from (0:inf);
  parameter real fband8 = 560e6 from (0:inf);
  parameter real fband9 = 580e6 from (0:inf);
  parameter real fband10 = 600e6 from (0:inf);
  parameter real fband11 = 620e6 from (0:inf);
  parameter real fband12 = 640e6 from (0:inf);
  parameter real fband13 = 660e6 from (0:inf);
  parameter real fband14 = 680e6 from (0:inf);
  parameter real fband15 = 700e6 from (0:inf);

  // fractional polynomial in vtune, fitted between vlow and vhigh; each coefficient c is
  // c + c_u u + c_uu u^2 with u = ln(fmid / fscale), so it follows the band
  parameter real vcenter = 0.875;
  parameter real vlow = 0.45;
  parameter real vhigh = 1.30;
  parameter real fscale = 560e6 from (0:inf);
  parameter real k1 = 0.47;
  parameter real k1_u = 0;
  parameter real k1_uu = 0;
  parameter real k2 = 0;
  parameter real k2_u = 0;
  parameter real k2_uu = 0;
  parameter real k3 = 0;
  parameter real k3_u = 0;
  parameter real k3_uu = 0;
  parameter real k4 = 0;
  parameter real k4_u = 0;
  parameter real k4_uu = 0;

  // temperature term, linear and quadratic in temp - tnom, each quadratic in vtune
  parameter real tnom = 27;
  parameter real t1 = 0;
  parameter real t1_u = 0;
  parameter real t1_uu = 0;
  parameter real t1v = 0;
  parameter real t1v_u = 0;
  parameter real t1v_uu = 0;
  parameter real t1vv = 0;
  parameter real t1vv_u = 0;
  parameter real t1vv_uu = 0;
  parameter real t2 = 0;
  parameter real t2_u = 0;
  parameter real t2_uu = 0;
  parameter real t2v = 0;
  parameter real t2v_u = 0;
  parameter real t2v_uu = 0;
  parameter real t2vv = 0;
  parameter real t2vv_u = 0;
  parameter real t2vv_uu = 0;

  // floor of the ring's frequency, as a fraction of the band's frequency at vcenter
  parameter real fraction_floor = 0.2 from (0:1);

  // edge sharpness of fb, and the shortest step held at an edge
  parameter real sharpness = 100 from (0:inf);
  parameter real edge_step = 1e-12 from (0:inf);

  real b3, b2, b1, b0, ratio, enable;
  real f0, f1, f2, f3, f4, f5, f6, f7, fmid;
  real u, a1, a2, a3, a4, linear, quadratic, x, xin, poly, slope, fraction, warm, dt, frequency, rate, theta, left, hold;

  analog begin
    // logic inputs
    b3 = `level(V(band3));
    b2 = `level(V(band2));
    b1 = `level(V(band1));
    b0 = `level(V(band0));
    ratio = 16 * `level(V(ratio4)) + 8 * `level(V(ratio3)) + 4 * `level(V(ratio2))
            + 2 * `level(V(ratio1)) + `level(V(ratio0));
    ratio = max(ratio, 1);
    enable = `level(V(en));

    // band frequency, multilinear in the four bits
    f0 = `blend(b0, fband0, fband1);
    f1 = `blend(b0, fband2, fband3);
    f2 = `blend(b0, fband4, fband5);
    f3 = `blend(b0, fband6, fband7);
    f4 = `blend(b0, fband8, fband9);
    f5 = `blend(b0, fband10, fband11);
    f6 = `blend(b0, fband12, fband13);
    f7 = `blend(b0, fband14, fband15);
    f0 = `blend(b1, f0, f1);
    f1 = `blend(b1, f2, f3);
    f2 = `blend(b1, f4, f5);
    f3 = `blend(b1, f6, f7);
    f0 = `blend(b2, f0, f1);
    f1 = `blend(b2, f2, f3);
    fmid = `blend(b3, f0, f1);

    // vtune polynomial, continued along its end slope outside the fitted range
    u = ln(fmid / fscale);
    a1 = `follow(k1, k1_u, k1_uu);
    a2 = `follow(k2, k2_u, k2_uu);
    a3 = `follow(k3, k3_u, k3_uu);
    a4 = `follow(k4, k4_u, k4_uu);
    x = V(vtune) - vcenter;
    xin = min(max(x, vlow - vcenter), vhigh - vcenter);
    poly = 1 + xin * (a1 + xin * (a2 + xin * (a3 + xin * a4)));
    slope = a1 + xin * (2 * a2 + xin * (3 * a3 + xin * 4 * a4));
    fraction = poly + slope * (x - xin);
    fraction = 0.5 * (fraction + fraction_floor
                      + sqrt((fraction - fraction_floor) * (fraction - fraction_floor) + 1e-8));

    // temperature
    dt = V(temp) - tnom;
    linear = `follow(t1, t1_u, t1_uu)
             + x * (`follow(t1v, t1v_u, t1v_uu) + x * `follow(t1vv, t1vv_u, t1vv_uu));
    quadratic = `follow(t2, t2_u, t2_uu)
                + x * (`follow(t2v, t2v_u, t2v_uu) + x * `follow(t2vv, t2vv_u, t2vv_uu));
    warm = 1 + linear * dt + quadratic * dt * dt;

    frequency = fmid * fraction * warm * (1 + V(detune));

    // excess phase over the nominal reference, in divided cycles, zero at the operating point
    rate = enable * frequency / ratio - fref;
    hold = ($abstime > 0) ? 0 : 1;
    I(phase) <+ ddt(1e-9 * V(phase));
    I(phase) <+ hold * V(phase) - (1 - hold) * 1e-9 * rate;

    // divider output, rising where theta passes a whole cycle
    theta = fref * $abstime + phase0 + V(phase);
    V(fb) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(`M_TWO_PI * theta)));

    // the steps close in on the next rising edge, so the bridge behind fb reads it to edge_step
    if (rate + fref > 1) begin
      left = (1 - theta + floor(theta)) / (rate + fref);
      $bound_step(max(0.9 * left, edge_step));
    end
  end
endmodule
