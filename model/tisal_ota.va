// One stage of the tisal OTA for the IM3 model.
//
// The stage works on half-differential and common-mode deviations from its
// operating point: xd and xc at the input, yd and yc at the output. Its
// output currents are a transconductance with second- and third-order
// terms (and fifth-order terms that keep the cubic fit unbiased), into its
// own output admittance:
//
//   id = Y21(s) xd - Y22(s) yd + sum k_ij xd^i yd^j       (i + j = 3, 5)
//        + xc (mxx xd + mxy yd) + yc (myx xd + myy yd)
//   ic = Y21c(s) xc - Y22c(s) yc + n20 xd^2 + n11 xd yd + n02 yd^2
//        + d/dt (qoxx xd^2 + qoxy xd yd + qoyy yd^2)
//
// id enters outp and leaves outn, ic enters both. The input draws
// Y11(s) xd + Y11c(s) xc + d/dt (qixx xd^2 + qixy xd yd + qiyy yd^2) on
// each side, with the sign of its side for the differential part. Each
// admittance, fitted to block simulations of the stage at the TIA's
// operating point, is
//
//   Y(s) = d + s e + sum over three sections of c (s I - m)^-1 (1, b)
//
// where a section holds a conjugate pair of poles or two real poles.

`include "disciplines.vams"

// states x' = m x + k (u, b u), scaled by the pole size k to stay near u
`define SECTION(x1, x2, u, m11, m12, m21, m22, b, k) \
    I(x1) <+ ddt(V(x1)) / (k) - ((m11) * V(x1) + (m12) * V(x2)) / (k) - (u); \
    I(x2) <+ ddt(V(x2)) / (k) - ((m21) * V(x1) + (m22) * V(x2)) / (k) - (b) * (u)

module tisal_stage(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical f1x, f1y, f2x, f2y, f3x, f3y, o1x, o1y, o2x, o2y, o3x, o3y;
  electrical i1x, i1y, i2x, i2y, i3x, i3y, g1x, g1y, g2x, g2y, g3x, g3y;
  electrical p1x, p1y, p2x, p2y, p3x, p3y, j1x, j1y, j2x, j2y, j3x, j3y;

  // operating point of the input and the output
  parameter real xcm = 0.6, ycm = 0.6;
  // differential forward admittance
  parameter real fd = 0, fe = 0;
  parameter real f1m11 = -1e9, f1m12 = 0, f1m21 = 0, f1m22 = -1e9, f1b = 0, f1c1 = 0, f1c2 = 0, f1k = 1e9;
  parameter real f2m11 = -1e9, f2m12 = 0, f2m21 = 0, f2m22 = -1e9, f2b = 0, f2c1 = 0, f2c2 = 0, f2k = 1e9;
  parameter real f3m11 = -1e9, f3m12 = 0, f3m21 = 0, f3m22 = -1e9, f3b = 0, f3c1 = 0, f3c2 = 0, f3k = 1e9;
  // differential output admittance
  parameter real od = 0, oe = 0;
  parameter real o1m11 = -1e9, o1m12 = 0, o1m21 = 0, o1m22 = -1e9, o1b = 0, o1c1 = 0, o1c2 = 0, o1k = 1e9;
  parameter real o2m11 = -1e9, o2m12 = 0, o2m21 = 0, o2m22 = -1e9, o2b = 0, o2c1 = 0, o2c2 = 0, o2k = 1e9;
  parameter real o3m11 = -1e9, o3m12 = 0, o3m21 = 0, o3m22 = -1e9, o3b = 0, o3c1 = 0, o3c2 = 0, o3k = 1e9;
  // differential input admittance
  parameter real id = 0, ie = 0;
  parameter real i1m11 = -1e9, i1m12 = 0, i1m21 = 0, i1m22 = -1e9, i1b = 0, i1c1 = 0, i1c2 = 0, i1k = 1e9;
  parameter real i2m11 = -1e9, i2m12 = 0, i2m21 = 0, i2m22 = -1e9, i2b = 0, i2c1 = 0, i2c2 = 0, i2k = 1e9;
  parameter real i3m11 = -1e9, i3m12 = 0, i3m21 = 0, i3m22 = -1e9, i3b = 0, i3c1 = 0, i3c2 = 0, i3k = 1e9;
  // common-mode forward admittance
  parameter real gd = 0, ge = 0;
  parameter real g1m11 = -1e9, g1m12 = 0, g1m21 = 0, g1m22 = -1e9, g1b = 0, g1c1 = 0, g1c2 = 0, g1k = 1e9;
  parameter real g2m11 = -1e9, g2m12 = 0, g2m21 = 0, g2m22 = -1e9, g2b = 0, g2c1 = 0, g2c2 = 0, g2k = 1e9;
  parameter real g3m11 = -1e9, g3m12 = 0, g3m21 = 0, g3m22 = -1e9, g3b = 0, g3c1 = 0, g3c2 = 0, g3k = 1e9;
  // common-mode output admittance
  parameter real pd = 0, pe = 0;
  parameter real p1m11 = -1e9, p1m12 = 0, p1m21 = 0, p1m22 = -1e9, p1b = 0, p1c1 = 0, p1c2 = 0, p1k = 1e9;
  parameter real p2m11 = -1e9, p2m12 = 0, p2m21 = 0, p2m22 = -1e9, p2b = 0, p2c1 = 0, p2c2 = 0, p2k = 1e9;
  parameter real p3m11 = -1e9, p3m12 = 0, p3m21 = 0, p3m22 = -1e9, p3b = 0, p3c1 = 0, p3c2 = 0, p3k = 1e9;
  // common-mode input admittance
  parameter real jd = 0, je = 0;
  parameter real j1m11 = -1e9, j1m12 = 0, j1m21 = 0, j1m22 = -1e9, j1b = 0, j1c1 = 0, j1c2 = 0, j1k = 1e9;
  parameter real j2m11 = -1e9, j2m12 = 0, j2m21 = 0, j2m22 = -1e9, j2b = 0, j2c1 = 0, j2c2 = 0, j2k = 1e9;
  parameter real j3m11 = -1e9, j3m12 = 0, j3m21 = 0, j3m22 = -1e9, j3b = 0, j3c1 = 0, j3c2 = 0, j3k = 1e9;
  // odd terms of the differential current, k<i><j> for xd^i yd^j
  parameter real k30 = 0, k21 = 0, k12 = 0, k03 = 0;
  parameter real k50 = 0, k41 = 0, k32 = 0, k23 = 0, k14 = 0, k05 = 0;
  // common mode times differential mode, and the even terms of the common-mode current
  parameter real mxx = 0, mxy = 0, myx = 0, myy = 0;
  parameter real n20 = 0, n11 = 0, n02 = 0;
  // even terms of the common-mode charge at the output and at the input
  parameter real qoxx = 0, qoxy = 0, qoyy = 0, qixx = 0, qixy = 0, qiyy = 0;

  real xd, xc, yd, yc, dxd, dxc, dyd, dyc;
  real forward, load, entry, forwardc, loadc, entryc;
  real odd, mixed, even, charge, charged, differential, common;

  analog begin
    xd = (V(inp) - V(inn)) / 2;
    xc = (V(inp) + V(inn)) / 2 - xcm;
    yd = (V(outp) - V(outn)) / 2;
    yc = (V(outp) + V(outn)) / 2 - ycm;

    // slopes taken on the node voltages themselves: ddt of these expressions
    // came out of the compiler lagged by one of the section states
    dxd = (ddt(V(inp)) - ddt(V(inn))) / 2;
    dxc = (ddt(V(inp)) + ddt(V(inn))) / 2;
    dyd = (ddt(V(outp)) - ddt(V(outn))) / 2;
    dyc = (ddt(V(outp)) + ddt(V(outn))) / 2;

    `SECTION(f1x, f1y, xd, f1m11, f1m12, f1m21, f1m22, f1b, f1k);
    `SECTION(f2x, f2y, xd, f2m11, f2m12, f2m21, f2m22, f2b, f2k);
    `SECTION(f3x, f3y, xd, f3m11, f3m12, f3m21, f3m22, f3b, f3k);
    `SECTION(o1x, o1y, yd, o1m11, o1m12, o1m21, o1m22, o1b, o1k);
    `SECTION(o2x, o2y, yd, o2m11, o2m12, o2m21, o2m22, o2b, o2k);
    `SECTION(o3x, o3y, yd, o3m11, o3m12, o3m21, o3m22, o3b, o3k);
    `SECTION(i1x, i1y, xd, i1m11, i1m12, i1m21, i1m22, i1b, i1k);
    `SECTION(i2x, i2y, xd, i2m11, i2m12, i2m21, i2m22, i2b, i2k);
    `SECTION(i3x, i3y, xd, i3m11, i3m12, i3m21, i3m22, i3b, i3k);
    `SECTION(g1x, g1y, xc, g1m11, g1m12, g1m21, g1m22, g1b, g1k);
    `SECTION(g2x, g2y, xc, g2m11, g2m12, g2m21, g2m22, g2b, g2k);
    `SECTION(g3x, g3y, xc, g3m11, g3m12, g3m21, g3m22, g3b, g3k);
    `SECTION(p1x, p1y, yc, p1m11, p1m12, p1m21, p1m22, p1b, p1k);
    `SECTION(p2x, p2y, yc, p2m11, p2m12, p2m21, p2m22, p2b, p2k);
    `SECTION(p3x, p3y, yc, p3m11, p3m12, p3m21, p3m22, p3b, p3k);
    `SECTION(j1x, j1y, xc, j1m11, j1m12, j1m21, j1m22, j1b, j1k);
    `SECTION(j2x, j2y, xc, j2m11, j2m12, j2m21, j2m22, j2b, j2k);
    `SECTION(j3x, j3y, xc, j3m11, j3m12, j3m21, j3m22, j3b, j3k);

    forward = fd * xd + fe * dxd
             + (f1c1 * V(f1x) + f1c2 * V(f1y)) / f1k
             + (f2c1 * V(f2x) + f2c2 * V(f2y)) / f2k
             + (f3c1 * V(f3x) + f3c2 * V(f3y)) / f3k;
    load = od * yd + oe * dyd
             + (o1c1 * V(o1x) + o1c2 * V(o1y)) / o1k
             + (o2c1 * V(o2x) + o2c2 * V(o2y)) / o2k
             + (o3c1 * V(o3x) + o3c2 * V(o3y)) / o3k;
    entry = id * xd + ie * dxd
             + (i1c1 * V(i1x) + i1c2 * V(i1y)) / i1k
             + (i2c1 * V(i2x) + i2c2 * V(i2y)) / i2k
             + (i3c1 * V(i3x) + i3c2 * V(i3y)) / i3k;
    forwardc = gd * xc + ge * dxc
             + (g1c1 * V(g1x) + g1c2 * V(g1y)) / g1k
             + (g2c1 * V(g2x) + g2c2 * V(g2y)) / g2k
             + (g3c1 * V(g3x) + g3c2 * V(g3y)) / g3k;
    loadc = pd * yc + pe * dyc
             + (p1c1 * V(p1x) + p1c2 * V(p1y)) / p1k
             + (p2c1 * V(p2x) + p2c2 * V(p2y)) / p2k
             + (p3c1 * V(p3x) + p3c2 * V(p3y)) / p3k;
    entryc = jd * xc + je * dxc
             + (j1c1 * V(j1x) + j1c2 * V(j1y)) / j1k
             + (j2c1 * V(j2x) + j2c2 * V(j2y)) / j2k
             + (j3c1 * V(j3x) + j3c2 * V(j3y)) / j3k;

    odd = k30 * pow(xd, 3) + k21 * xd * xd * yd + k12 * xd * yd * yd + k03 * pow(yd, 3)
          + k50 * pow(xd, 5) + k41 * pow(xd, 4) * yd + k32 * pow(xd, 3) * yd * yd
          + k23 * xd * xd * pow(yd, 3) + k14 * xd * pow(yd, 4) + k05 * pow(yd, 5);
    mixed = xc * (mxx * xd + mxy * yd) + yc * (myx * xd + myy * yd);
    even = n20 * xd * xd + n11 * xd * yd + n02 * yd * yd;
    charge = 2 * qoxx * xd * dxd + qoxy * (xd * dyd + yd * dxd) + 2 * qoyy * yd * dyd;
    charged = 2 * qixx * xd * dxd + qixy * (xd * dyd + yd * dxd) + 2 * qiyy * yd * dyd;

    differential = forward - load + odd + mixed;
    common = forwardc - loadc + even + charge;

    // a branch current leaves its node, so the stage's own current enters with a minus sign
    I(outp) <+ -(common + differential);
    I(outn) <+ -(common - differential);
    I(inp) <+ entryc + charged + entry;
    I(inn) <+ entryc + charged - entry;
  end
endmodule
