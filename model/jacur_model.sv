// Real-number model of jacur: both cores, the a:b sum, the trim array, the comparator and the output range,
// around the SAR RTL.
`timescale 1ns / 1ps

// ANALOG PATH
// Currents in amperes, temperature in degrees C. The parameters are written by benches/model_bench.py
// from simulations of the transistors at one corner, and read by load().
module jacur_analog (
    input  real        temp_c,
    input  real        iref,     // reference source's current
    input  logic [5:0] trim,
    input  logic       cal,
    input  logic       act,      // active range, from act_eff
    output real        isum,     // a.Iref1 + b.Iref2 into the output diode
    output real        icmp,     // trim output into the comparator, cal high
    output real        iout,     // range cell's output to the load, cal low
    output logic       cmp
);

  // settling of the comparator and the trim after a code change, well inside the 10 us trial
  localparam real TSETTLE = 2000.0;

  // CORNER PARAMETERS
  // The trim's weights at t0 are w0, in the order base, legs 0 to 5, half unit, output path. Each drifts
  // as (1 + d1 dT + d2 dT^2 + d3 dT^3), with drifts in the order base, every binary leg, half unit, path.
  // The active range multiplies the sleep range's output by the range ratio, which drifts likewise.
  localparam int WEIGHTS = 9;
  localparam int DRIFTS = 4;
  real t0_c;                      // temperature of the expansions
  real ia0, ia1, ia2, ia3;        // a.Iref1 = ia0 (1 + ia1 dT + ia2 dT^2 + ia3 dT^3)
  real ib0, ib1, ib2, ib3;        // b.Iref2, likewise
  real w0[0:WEIGHTS-1];           // weights at t0, in output-diode currents
  real d1[0:DRIFTS-1], d2[0:DRIFTS-1], d3[0:DRIFTS-1];
  real ref_loss;                  // share of iref lost in the source's own impedance at the trip
  real cmp_offset;                // comparator input offset of a timed decision, A
  real r0, r1, r2, r3;            // active against sleep output = r0 (1 + r1 dT + r2 dT^2 + r3 dT^3)

  // EQUATIONS
  real  dt, ia, ib, units, trip;
  real  g_base;                   // base leg at temp_c
  real  g_leg[0:5];               // binary legs
  real  g_half;                   // half unit, on with cal low
  real  path;                     // output path against the comparator path
  real  ratio;                    // range ratio at temp_c
  logic decision;

  function automatic real drift(input real c1, input real c2, input real c3, input real d);
    return 1.0 + c1 * d + c2 * d * d + c3 * d * d * d;
  endfunction

  always @* begin
    dt = temp_c - t0_c;
    ia = ia0 * drift(ia1, ia2, ia3, dt);
    ib = ib0 * drift(ib1, ib2, ib3, dt);
    isum = ia + ib;

    g_base = w0[0] * drift(d1[0], d2[0], d3[0], dt);
    for (int k = 0; k < 6; k++) g_leg[k] = w0[k+1] * drift(d1[1], d2[1], d3[1], dt);
    g_half = w0[7] * drift(d1[2], d2[2], d3[2], dt);
    path = w0[8] * drift(d1[3], d2[3], d3[3], dt);
    ratio = r0 * drift(r1, r2, r3, dt);

    units = g_base;
    for (int k = 0; k < 6; k++) if (trim[k]) units = units + g_leg[k];
    icmp = cal ? isum * units : 0.0;
    iout = cal ? 0.0 : isum * path * (units + g_half) * (act ? ratio : 1.0);

    trip = iref * (1.0 - ref_loss) + cmp_offset;
    decision = cal && icmp > trip;
  end

  // cmp high: the output exceeds the reference
  initial cmp = 1'b0;
  always @(decision) cmp <= #(TSETTLE) decision;

  // PARAMETER FILE
  // One "name value" pair a line, in the order below. A set may follow another in the same file.
  function automatic real field(input integer fd, input string expected);
    string name;
    real   value;
    integer count;
    count = $fscanf(fd, "%s %f\n", name, value);
    if (count != 2 || name != expected)
      $fatal(1, "model parameters: expected %s, read '%s' (%0d fields)", expected, name, count);
    return value;
  endfunction

  task automatic load(input integer fd);
    string names[0:WEIGHTS-1] = '{"g_base", "g_leg0", "g_leg1", "g_leg2", "g_leg3", "g_leg4", "g_leg5",
                                   "g_half", "path"};
    string drifts[0:DRIFTS-1] = '{"g_base", "g_legs", "g_half", "path"};
    t0_c = field(fd, "t0_c");
    ia0 = field(fd, "ia0");
    ia1 = field(fd, "ia1");
    ia2 = field(fd, "ia2");
    ia3 = field(fd, "ia3");
    ib0 = field(fd, "ib0");
    ib1 = field(fd, "ib1");
    ib2 = field(fd, "ib2");
    ib3 = field(fd, "ib3");
    for (int k = 0; k < WEIGHTS; k++) w0[k] = field(fd, names[k]);
    ref_loss = field(fd, "ref_loss");
    cmp_offset = field(fd, "cmp_offset");
    for (int k = 0; k < DRIFTS; k++) begin
      d1[k] = field(fd, {drifts[k], "_t1"});
      d2[k] = field(fd, {drifts[k], "_t2"});
      d3[k] = field(fd, {drifts[k], "_t3"});
    end
    r0 = field(fd, "ratio");
    r1 = field(fd, "ratio_t1");
    r2 = field(fd, "ratio_t2");
    r3 = field(fd, "ratio_t3");
  endtask

endmodule

// WHOLE REFERENCE
// The pins of the transistor-level jacur, with the currents as reals.
module jacur_model (
    input  real        temp_c,
    input  real        iref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       act,
    output real        iout,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat
);

  logic cal, eq, cmp, act_eff;
  real  isum, icmp;

  jacur_analog analog (
      .temp_c(temp_c),
      .iref  (iref),
      .trim  (trim),
      .cal   (cal),
      .act   (act_eff),
      .isum  (isum),
      .icmp  (icmp),
      .iout  (iout),
      .cmp   (cmp)
  );

  jacur_sar sar (
      .clk     (clk),
      .rst_n   (rst_n),
      .cal_req (cal_req),
      .cmp     (cmp),
      .act     (act),
      .trim    (trim),
      .cal     (cal),
      .eq      (eq),
      .cal_done(cal_done),
      .cal_sat (cal_sat),
      .act_eff (act_eff)
  );

endmodule
