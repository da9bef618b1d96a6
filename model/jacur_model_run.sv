// Wakes the model once for each parameter set of a file and prints the locked code and the output in both ranges.
`timescale 1ns / 1ps

module jacur_model_run;

  localparam real THALF = 5000.0;  // 100 kHz clock
  localparam int MAX_CLOCKS = 40;  // a wake that has not locked by then fails

  real temp_c, iref, cal_temp, lock_start;
  logic clk = 1'b0, rst_n = 1'b0, cal_req = 1'b0, act = 1'b0;
  real iout;
  logic [5:0] trim;
  logic cal_done, cal_sat;

  jacur_model dut (
      .temp_c  (temp_c),
      .iref    (iref),
      .clk     (clk),
      .rst_n   (rst_n),
      .cal_req (cal_req),
      .act     (act),
      .iout    (iout),
      .trim    (trim),
      .cal_done(cal_done),
      .cal_sat (cal_sat)
  );

  always #(THALF) clk = ~clk;

  string  params;
  integer fd, sets, clocks, sweep_code;
  bit     sweep, hold_code;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model run: no +params=FILE");
    if (!$value$plusargs("temp=%f", cal_temp)) $fatal(1, "model run: no +temp=CELSIUS");
    iref = 2.0e-6;
    void'($value$plusargs("iref=%f", iref));
    sweep = $test$plusargs("sweep");
    hold_code = $value$plusargs("sweep_code=%d", sweep_code);
    if (hold_code && (sweep_code < 0 || sweep_code > 63))
      $fatal(1, "model run: sweep_code %0d outside 0 to 63", sweep_code);
    fd = $fopen(params, "r");
    if (fd == 0) $fatal(1, "model run: cannot open %s", params);

    sets = 0;
    while (!$feof(fd)) begin
      dut.analog.load(fd);
      temp_c = cal_temp;

      // RESET, THEN ONE WAKE
      rst_n = 1'b0;
      cal_req = 1'b0;
      #(4 * THALF);
      rst_n = 1'b1;
      @(negedge clk);
      cal_req = 1'b1;
      lock_start = $realtime;
      clocks = 0;
      while (cal_done !== 1'b1 && clocks < MAX_CLOCKS) begin
        @(posedge clk);
        clocks++;
      end
      if (cal_done !== 1'b1) $fatal(1, "model run: set %0d did not lock in %0d clocks", sets, MAX_CLOCKS);
      $display("result set=%0d code=%0d sat=%0d lock_us=%.3f", sets, trim, cal_sat,
               ($realtime - lock_start) / 1000.0);

      // OUTPUT AT THE LOCKED CODE
      // cal falls with cal_done, so iout carries the locked code and the half unit here.
      #(THALF);
      $display("calibrated set=%0d iout=%.9e", sets, iout);
      act = 1'b1;
      #(THALF);
      $display("active set=%0d iout=%.9e", sets, iout);
      act = 1'b0;
      #(THALF);
      // +sweep_code=N sweeps at code N in place of the locked one, for a comparison at the transistors' code.
      if (sweep) begin
        if (hold_code) force dut.trim = sweep_code[5:0];
        for (int t = -40; t <= 125; t += 5) begin
          temp_c = t;
          #(1);
          $display("sweep set=%0d temp=%0d iout=%.9e", sets, t, iout);
        end
        act = 1'b1;
        for (int t = -40; t <= 125; t += 5) begin
          temp_c = t;
          #(1);
          $display("active_sweep set=%0d temp=%0d iout=%.9e", sets, t, iout);
        end
        act = 1'b0;
        release dut.trim;
      end
      cal_req = 1'b0;
      sets++;
    end
    $fclose(fd);
    $display("sets = %0d", sets);
    $finish;
  end

endmodule
