// jacur_sar with one input vector and one output vector, for ngspice's d_cosim through Verilator.
module jacur_sar_cosim (
    input  logic [3:0] in,  // {clk, rst_n, cal_req, cmp}
    output logic [9:0] out  // {cal_sat, cal_done, eq, cal, trim[5:0]}
);

  logic [5:0] trim;
  logic       cal, eq, cal_done, cal_sat;

  jacur_sar u_sar (
      .clk     (in[3]),
      .rst_n   (in[2]),
      .cal_req (in[1]),
      .cmp     (in[0]),
      .trim    (trim),
      .cal     (cal),
      .eq      (eq),
      .cal_done(cal_done),
      .cal_sat (cal_sat)
  );

  assign out = {cal_sat, cal_done, eq, cal, trim};

endmodule
