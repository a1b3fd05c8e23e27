// calroot behavioural model: the square-root-domain biquad from VIN to VOUT

`include "disciplines.vams"

// Path currents ride on internal nodes as volts, one volt for one microampere, to keep
// them well above the node tolerance.
`define UA 1.0e-6

module calroot(vin, vout, vss);
  inout vin, vout, vss;
  electrical vin, vout, vss;
  electrical u, v1, c1, v2, c2, iu, i2a, i1b, i2b, out;

  // level shifter: U = u0 + gain (VIN - vcm0) + quad (VIN - vcm0)^2, clipped, one pole
  parameter real vcm0 = 1.65;
  parameter real u0 = 0.86;
  parameter real lshift_gain = 1.0;
  parameter real lshift_quad = 0.0;
  parameter real u_low = 0.0;
  parameter real u_high = 2.5;
  parameter real lshift_tau = 0.0 from [0:inf);

  // geometric-mean cells: Ix = beta (Vx - VT)^2 (1 + theta (Vx - VT))^2, zero below VT
  parameter real i0 = 4.0e-6 from (0:inf);
  parameter real beta = 42.0e-6 from (0:inf);
  parameter real vt = 0.55;
  parameter real theta = 0.0;
  parameter real knee = 5.0e-3 from (0:inf);

  // mirror gains of each path and their residual currents at the operating point
  parameter real a_u = 0.706;
  parameter real a_2 = 0.706;
  parameter real b_1 = 1.417;
  parameter real b_2 = 1.417;
  parameter real offset1 = 0.0;
  parameter real offset2 = 0.0;

  // one pole for each cell and mirror path
  parameter real tau_u = 0.0 from [0:inf);
  parameter real tau_2a = 0.0 from [0:inf);
  parameter real tau_1b = 0.0 from [0:inf);
  parameter real tau_2b = 0.0 from [0:inf);

  // state nodes: capacitor behind its lead resistor, plus the node's own capacitance
  parameter real c_1 = 10.0e-12 from (0:inf);
  parameter real r_1 = 15.5e3 from (0:inf);
  parameter real cp_1 = 0.0 from [0:inf);
  parameter real c_2 = 10.0e-12 from (0:inf);
  parameter real r_2 = 15.5e3 from (0:inf);
  parameter real cp_2 = 0.0 from [0:inf);

  // output follower: VOUT = out0 + gain (V2 - v2_0) + quad (V2 - v2_0)^2, clipped, one pole
  parameter real v2_0 = 0.86;
  parameter real out0 = 1.65;
  parameter real outbuf_gain = 1.0;
  parameter real outbuf_quad = 0.0;
  parameter real out_low = 0.0;
  parameter real out_high = 3.3;
  parameter real outbuf_tau = 0.0 from [0:inf);
  parameter real outbuf_cin = 0.0 from [0:inf);

  real g, x, y, u_static, out_static;

  // smooth limits, so the Jacobian stays continuous at a clip
  analog function real at_least;
    input value, lower, width;
    real value, lower, width;
    at_least = lower + 0.5 * ((value - lower) + sqrt((value - lower) * (value - lower) + width * width));
  endfunction

  analog function real at_most;
    input value, upper, width;
    real value, upper, width;
    at_most = upper - 0.5 * ((upper - value) + sqrt((upper - value) * (upper - value) + width * width));
  endfunction

  // sqrt(I0 Ix) = g (Vx - VT)(1 + theta (Vx - VT)), with g = sqrt(I0 beta)
  analog function real root_current;
    input vx, g, vt, theta, knee;
    real vx, g, vt, theta, knee, overdrive;
    begin
      overdrive = at_least(vx - vt, 0.0, knee);
      root_current = g * overdrive * (1.0 + theta * overdrive);
    end
  endfunction

  analog begin
    g = sqrt(i0 * beta);

    // level shifter
    x = V(vin, vss) - vcm0;
    u_static = at_most(at_least(u0 + lshift_gain * x + lshift_quad * x * x, u_low, 0.02), u_high, 0.02);
    I(u, vss) <+ V(u, vss) - u_static + lshift_tau * ddt(V(u, vss));

    // cell and mirror paths, each with its pole
    I(iu, vss) <+ V(iu, vss) - root_current(V(u, vss), g, vt, theta, knee) / `UA
                 + tau_u * ddt(V(iu, vss));
    I(i2a, vss) <+ V(i2a, vss) - root_current(V(v2, vss), g, vt, theta, knee) / `UA
                  + tau_2a * ddt(V(i2a, vss));
    I(i1b, vss) <+ V(i1b, vss) - root_current(V(v1, vss), g, vt, theta, knee) / `UA
                  + tau_1b * ddt(V(i1b, vss));
    I(i2b, vss) <+ V(i2b, vss) - root_current(V(v2, vss), g, vt, theta, knee) / `UA
                  + tau_2b * ddt(V(i2b, vss));

    // C dV1/dt = a g (U - V2)
    I(v1, vss) <+ -(a_u * V(iu, vss) - a_2 * V(i2a, vss)) * `UA - offset1;
    I(v1, vss) <+ cp_1 * ddt(V(v1, vss));
    I(v1, c1) <+ V(v1, c1) / r_1;
    I(c1, vss) <+ c_1 * ddt(V(c1, vss));

    // C dV2/dt = b g (V1 - V2)
    I(v2, vss) <+ -(b_1 * V(i1b, vss) - b_2 * V(i2b, vss)) * `UA - offset2;
    I(v2, vss) <+ (cp_2 + outbuf_cin) * ddt(V(v2, vss));
    I(v2, c2) <+ V(v2, c2) / r_2;
    I(c2, vss) <+ c_2 * ddt(V(c2, vss));

    // output follower
    y = V(v2, vss) - v2_0;
    out_static = at_most(at_least(out0 + outbuf_gain * y + outbuf_quad * y * y, out_low, 0.02), out_high, 0.02);
    I(out, vss) <+ V(out, vss) - out_static + outbuf_tau * ddt(V(out, vss));
    V(vout, vss) <+ V(out, vss);
  end
endmodule
