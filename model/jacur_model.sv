// Real-number model of jacur: both cores, the a:b sum, the trim array and the comparator, around the SAR RTL.
`timescale 1ns / 1ps

// ANALOG PATH
// Currents in amperes, temperature in degrees C. The parameters are written by benches/model_bench.py
// from simulations of the transistors at one corner, and read by load().
module jacur_analog (
    input  real        temp_c,
    input  real        iref,     // reference source's current
    input  logic [5:0] trim,
    input  logic       cal,
    output real        isum,     // a.Iref1 + b.Iref2 into the output diode
    output real        icmp,     // trim output into the comparator, cal high
    output real        iout,     // trim output to the load, cal low
    output logic       cmp
);

  // settling of the comparator and the trim after a code change, well inside the 10 us trial
  localparam real TSETTLE = 2000.0;

  // CORNER PARAMETERS
  real t0_c;                      // temperature of the expansion
  real ia0, ia1, ia2, ia3;        // a.Iref1 = ia0 (1 + ia1 dT + ia2 dT^2 + ia3 dT^3)
  real ib0, ib1, ib2, ib3;        // b.Iref2, likewise
  real g_base;                    // base leg, in output-diode currents
  real g_leg[0:5];                // binary legs
  real g_half;                    // half unit, on with cal low
  real path;                      // output path against the comparator path
  real ref_loss;                  // share of iref lost in the source's own impedance at the trip
  real cmp_offset;                // comparator input offset, A

  // EQUATIONS
  real  dt, ia, ib, units, trip;
  logic decision;

  always @* begin
    dt = temp_c - t0_c;
    ia = ia0 * (1.0 + ia1 * dt + ia2 * dt * dt + ia3 * dt * dt * dt);
    ib = ib0 * (1.0 + ib1 * dt + ib2 * dt * dt + ib3 * dt * dt * dt);
    isum = ia + ib;

    units = g_base;
    for (int k = 0; k < 6; k++) if (trim[k]) units = units + g_leg[k];
    icmp = cal ? isum * units : 0.0;
    iout = cal ? 0.0 : isum * path * (units + g_half);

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
    t0_c = field(fd, "t0_c");
    ia0 = field(fd, "ia0");
    ia1 = field(fd, "ia1");
    ia2 = field(fd, "ia2");
    ia3 = field(fd, "ia3");
    ib0 = field(fd, "ib0");
    ib1 = field(fd, "ib1");
    ib2 = field(fd, "ib2");
    ib3 = field(fd, "ib3");
    g_base = field(fd, "g_base");
    g_leg[0] = field(fd, "g_leg0");
    g_leg[1] = field(fd, "g_leg1");
    g_leg[2] = field(fd, "g_leg2");
    g_leg[3] = field(fd, "g_leg3");
    g_leg[4] = field(fd, "g_leg4");
    g_leg[5] = field(fd, "g_leg5");
    g_half = field(fd, "g_half");
    path = field(fd, "path");
    ref_loss = field(fd, "ref_loss");
    cmp_offset = field(fd, "cmp_offset");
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
    output real        iout,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat
);

  logic cal, eq, cmp;
  real  isum, icmp;

  jacur_analog analog (
      .temp_c(temp_c),
      .iref  (iref),
      .trim  (trim),
      .cal   (cal),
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
      .trim    (trim),
      .cal     (cal),
      .eq      (eq),
      .cal_done(cal_done),
      .cal_sat (cal_sat)
  );

endmodule
