// jacur_sar with one input vector and one output vector, for ngspice's d_cosim through Verilator.
module jacur_sar_cosim (
    input  logic [4:0]  in,  // {clk, rst_n, cal_req, cmp, act}
    output logic [10:0] out  // {cal_sat, cal_done, eq, cal, trim[5:0], act_eff}
);

  logic [5:0] trim;
  logic       cal, eq, cal_done, cal_sat, act_eff;

  jacur_sar u_sar (
      .clk     (in[4]),
      .rst_n   (in[3]),
      .cal_req (in[2]),
      .cmp     (in[1]),
      .act     (in[0]),
      .trim    (trim),
      .cal     (cal),
      .eq      (eq),
      .cal_done(cal_done),
      .cal_sat (cal_sat),
      .act_eff (act_eff)
  );

  assign out = {cal_sat, cal_done, eq, cal, trim, act_eff};

endmodule
