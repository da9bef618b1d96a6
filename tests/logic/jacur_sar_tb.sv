// Self-checking testbench for jacur_sar, with the comparator of the real-number model.
`timescale 1ns / 1ps

module jacur_sar_tb;

  localparam real THALF = 5000.0;  // 100 kHz clock
  localparam real TLOOK = 100.0;  // outputs are checked this long after an edge
  localparam int LOCK_CLOCKS = 13;  // cal_req before e1, lock at e13
  localparam int CODES = 64;
  localparam real ROOM_C = 27.0;

  // The clock is driven edge by edge, so a stopped clock is simply no edges.
  logic clk, rst_n, cal_req, cmp, act;
  logic [5:0] trim;
  logic cal, eq, cal_done, cal_sat, act_eff;

  jacur_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_req(cal_req),
      .cmp(cmp),
      .act(act),
      .trim(trim),
      .cal(cal),
      .eq(eq),
      .cal_done(cal_done),
      .cal_sat(cal_sat),
      .act_eff(act_eff)
  );

  // ANALOG PATH
  real  temp_c = ROOM_C, iref = 0.0;  // set by the cases
  real  isum, icmp, iout;
  logic model_cmp;

  jacur_analog analog (
      .temp_c(temp_c),
      .iref  (iref),
      .trim  (trim),
      .cal   (cal),
      .act   (1'b0),
      .isum  (isum),
      .icmp  (icmp),
      .iout  (iout),
      .cmp   (model_cmp)
  );

  // BOOKKEEPING
  int failures = 0;
  int checks = 0;
  int cases = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL [%s] t=%0t: %s (trim=%0d cal=%b eq=%b cal_done=%b cal_sat=%b %0.1f C %0.3e A)",
               case_name, $time, what, trim, cal, eq, cal_done, cal_sat, temp_c, iref);
    end
  endtask

  // Deterministic pseudo-random numbers, the same in every simulator.
  int unsigned seed = 32'h1234_5678;
  function automatic int unsigned rnd();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction
  function automatic real urand();  // 0 .. 1
    return real'(rnd() % 1000001) / 1000000.0;
  endfunction

  // COMPARATOR
  // The comparator is powered down while cal is low, so cmp is unknown then. Verilator has no X, so
  // it is given a fresh random level on every change instead, from a seed of its own to keep the
  // random cases the same in both simulators.
`ifdef VERILATOR
  int unsigned junk_seed = 32'h8765_4321;
  function automatic logic junk();
    junk_seed = junk_seed * 32'd1664525 + 32'd1013904223;
    return junk_seed[31];
  endfunction
`endif

  always @(cal or trim or model_cmp) begin : comparator
    if (cal === 1'b1) cmp = model_cmp;
`ifdef VERILATOR
    else cmp = junk();
`else
    else cmp = 1'bx;
`endif
  end

  // MODEL CURRENTS
  // The legs are summed in the model's own order, so that a trip exactly at a code's current is
  // judged here bit for bit as the model judges it.
  function automatic real icmp_at(input int code);
    real units;
    units = analog.g_base;
    for (int k = 0; k < 6; k++) if (((code >> k) & 1) == 1) units = units + analog.g_leg[k];
    return isum * units;
  endfunction

  function automatic real trip_of(input real reference);
    return reference * (1.0 - analog.ref_loss) + analog.cmp_offset;
  endfunction

  function automatic real iref_of_trip(input real trip);
    return (trip - analog.cmp_offset) / (1.0 - analog.ref_loss);
  endfunction

  // the largest code whose comparator current does not exceed the trip
  function automatic int expected_code();
    int best = 0;
    for (int c = 0; c < CODES; c++) if (icmp_at(c) <= trip_of(iref)) best = c;
    return best;
  endfunction

  // the code after the first n decisions of a search, trial bit not yet set
  function automatic logic [5:0] decided_code(input int n);
    logic [5:0] code, trial;
    code = 6'b000000;
    for (int b = 5; b > 5 - n; b--) begin
      trial = code | (6'b1 << b);
      if (icmp_at(int'(trial)) <= trip_of(iref)) code = trial;
    end
    return code;
  endfunction

  function automatic real next_real(input real x, input bit up);  // x > 0
    return up ? $bitstoreal($realtobits(x) + 64'd1) : $bitstoreal($realtobits(x) - 64'd1);
  endfunction

  // Reference whose trip lies frac of a code step above the comparator current of code. With frac 0
  // it is the lowest reference that still locks code, found to the last bit of the double.
  function automatic real iref_for(input int code, input real frac);
    real step, target, reference;
    if (code < CODES - 1) step = icmp_at(code + 1) - icmp_at(code);
    else step = icmp_at(code) - icmp_at(code - 1);
    target = icmp_at(code) + frac * step;
    reference = iref_of_trip(target);
    if (frac == 0.0) begin
      for (int n = 0; n < 64 && trip_of(reference) < target; n++)
        reference = next_real(reference, 1);
      for (int n = 0; n < 64 && trip_of(next_real(reference, 0)) >= target; n++)
        reference = next_real(reference, 0);
    end
    return reference;
  endfunction

  // The temperature is set and left to settle first, as iref_for() reads isum at that temperature.
  task automatic set_temp(input real celsius);
    temp_c = celsius;
    #1;
  endtask

  task automatic aim(input real celsius, input int code, input real frac);
    set_temp(celsius);
    iref = iref_for(code, frac);
  endtask

  // MODEL PARAMETERS
  // Leading '#' lines name the run that wrote the file, and load() reads the rest.
  task automatic load_params();
    string path, line;
    integer fd, c;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE for the model parameters");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the model parameters %s", path);
    c = $fgetc(fd);
    while (c == "#") begin
      void'($fgets(line, fd));
      c = $fgetc(fd);
    end
    void'($ungetc(c, fd));
    analog.load(fd);
    $fclose(fd);
  endtask

  // EQ MONITOR
  // eq moves only on clock edges, either edge, and rises only in a calibration; search() checks
  // the edge of every rise and fall.
  real last_edge = 0.0;
  int  eq_rises = 0;

  always @(posedge clk or negedge clk) last_edge = $realtime;

  always @(posedge eq) begin
    eq_rises++;
    check($realtime == last_edge, "eq rose off a clock edge");
    #1 check(cal === 1'b1, "eq rose outside a calibration");
  end
  always @(negedge eq) begin
    check($realtime == last_edge || rst_n === 1'b0, "eq fell off a clock edge");
  end

  // cal_done's rise time, for the lock time in clocks.
  real done_at = -1.0;
  always @(posedge cal_done) done_at = $realtime;

  // RANGE MONITOR
  // act_eff is act gated by cal with no clock in the path. It is checked a picosecond after every
  // change of act, cal or act_eff, and after every clock edge. Before the first reset cal is X in
  // Icarus, and the check then only asks for the same X.
  localparam real TGATE = 0.001;

  task automatic check_range(input string when);
    check(act_eff === (act & ~cal), $sformatf("act_eff %b with act %b and cal %b, %s", act_eff, act,
                                              cal, when));
  endtask

  always @(act) #(TGATE) check_range("after act moved");
  always @(cal) #(TGATE) check_range("after cal moved");
  always @(act_eff) #(TGATE) check_range("after act_eff moved");

  // RANGE REQUESTS
  // act moves at random times, 0.2 to 30 us apart, from a seed of its own so that the random cases
  // keep their numbers. It starts after the power-on reset, which drives act itself, and rise()
  // flips it on the edge itself where flip_act is set.
  int unsigned act_seed = 32'h2468_ace1;
  bit act_free = 1'b0;
  bit flip_act = 1'b0;
  int searches = 0;

  function automatic real act_wait();  // ns, to the picosecond
    act_seed = act_seed * 32'd1664525 + 32'd1013904223;
    return 200.0 + real'((act_seed >> 8) % 32'd29_800_000) / 1000.0;
  endfunction

  initial begin : act_random
    forever begin
      #(act_wait());
      if (act_free) act = ~act;
    end
  end

  // CLOCK
  // One rising and one falling edge per call, with edge counting.
  int  edges = 0;  // rising edges since the bench last cleared it
  real edge_at[0:15];

  task automatic rise();
    #(THALF - TLOOK);
    clk = 1'b1;
    if (flip_act) begin
      act = ~act;
      flip_act = 1'b0;
    end
    edges++;
    if (edges <= 15) edge_at[edges] = $realtime;
    #(TLOOK);
    check_range("after a rising edge");
  endtask

  task automatic fall();
    #(THALF - TLOOK);
    clk = 1'b0;
    #(TLOOK);
    check_range("after a falling edge");
  endtask

  // the next edge, whichever it is; true for a rising edge
  task automatic step(output bit rising);
    rising = (clk !== 1'b1);
    if (rising) rise();
    else fall();
  endtask

  // Checks that nothing moves: n clocks with the code, cal_done and cal_sat
  // as given, cal and eq low.
  task automatic idle_clocks(input int n, input logic [5:0] code, input logic done,
                             input logic sat, input string what);
    bit ok = 1;
    for (int i = 0; i < n; i++) begin
      rise();
      ok &= (trim === code) && (cal === 1'b0) && (eq === 1'b0) && (cal_done === done) &&
          (cal_sat === sat);
      fall();
      ok &= (trim === code) && (cal === 1'b0) && (eq === 1'b0) && (cal_done === done) &&
          (cal_sat === sat);
    end
    check(ok, what);
  endtask

  // ONE SEARCH
  // From a start already given (cal_req raised or rst_n released with cal_req
  // high, before the next rising edge, which is e1). prev_code, prev_done and
  // prev_sat are the outputs before the search. drop_req_at lowers cal_req
  // after that edge (0 leaves it). Returns the locked code.
  task automatic search(input logic [5:0] prev_code, input logic prev_done, input logic prev_sat,
                        input int drop_req_at, output logic [5:0] locked);
    int exp_code;
    logic [5:0] code, trial;
    bit ok;
    exp_code = expected_code();
    code = prev_code;
    edges = 0;
    done_at = -1.0;
    eq_rises = 0;
    // e1: nothing visible yet
    rise();
    check(trim === prev_code && cal === 1'b0 && eq === 1'b0 && cal_done === prev_done &&
          cal_sat === prev_sat, "e1: outputs moved before the synchroniser passed the request");
    fall();
    if (drop_req_at == 1) cal_req = 1'b0;
    // e2, e3: cal high, the old code kept, cal_done and cal_sat cleared
    flip_act = 1'b1;  // on e2, as cal rises
    for (int e = 2; e <= 3; e++) begin
      rise();
      check(cal === 1'b1 && cal_done === 1'b0 && cal_sat === 1'b0 && eq === 1'b0 &&
            trim === prev_code, $sformatf("e%0d: settling outputs", e));
      fall();
      check(eq === 1'b0, $sformatf("e%0d: eq low after the falling edge", e));
      if (drop_req_at == e) cal_req = 1'b0;
    end
    // e4..e13: trials from the MSB, three half periods each, so they alternate between rising
    // and falling edges: the bit is set with eq high, eq falls on the next edge, and the decision
    // is taken a whole period later, on the edge that sets the next bit
    code = 6'b000000;
    for (int b = 5; b >= 0; b--) begin
      bit rising;
      string at;
      trial = code | (6'b1 << b);
      step(rising);
      at = $sformatf("%s after e%0d", rising ? "rise" : "fall", edges);
      check(trim === trial, $sformatf("%s: trial code %0d", at, trial));
      check(eq === 1'b1 && cal === 1'b1 && cal_done === 1'b0,
            $sformatf("%s: eq and cal high in the trial", at));
      check(act_eff === 1'b0, $sformatf("%s: act_eff held low in the search", at));
      // a range request in the middle of the search is held off
      if (b == 2) act = 1'b1;
      if (rising && drop_req_at == edges) cal_req = 1'b0;
      step(rising);
      check(eq === 1'b0 && cal === 1'b1 && trim === trial, $sformatf("bit %0d: eq low on the next edge", b));
      if (rising && drop_req_at == edges) cal_req = 1'b0;
      step(rising);
      check(eq === 1'b0 && cal === 1'b1 && trim === trial,
            $sformatf("bit %0d: nothing moves in the middle of the window", b));
      if (rising && drop_req_at == edges) cal_req = 1'b0;
      // the model's decision, as the SAR must take it on the next edge
      code = (icmp_at(int'(trial)) > trip_of(iref)) ? code : trial;
    end
    // e13: lock, in every other search with act flipped on the edge itself
    searches++;
    flip_act = searches[0];
    rise();
    check(act_eff === act, "e13: act_eff follows act as cal falls");
    ok = (trim === code);
    check(ok, $sformatf("e13: locked %0d, SAR model %0d", trim, code));
    check(int'(trim) == exp_code, $sformatf("locked %0d, largest code not above the trip %0d",
                                            trim, exp_code));
    check(cal_done === 1'b1 && cal === 1'b0 && eq === 1'b0, "e13: cal_done high, cal and eq low");
    check(cal_sat === ((code == 6'd0) || (code == 6'd63)), "e13: cal_sat");
    check(done_at == edge_at[LOCK_CLOCKS], $sformatf(
          "lock time: cal_done rose %0.1f us after e1, not %0d clocks from the request",
          (done_at - edge_at[1]) / 1000.0, LOCK_CLOCKS));
    check(eq_rises == 6, $sformatf("%0d eq pulses, not 6", eq_rises));
    fall();
    check(eq === 1'b0 && cal_done === 1'b1 && trim === code, "after e13: held");
    locked = trim;
  endtask

  // Reset with the clock running, then idle with cal_req low.
  task automatic do_reset();
    cal_req = 1'b0;
    #(THALF / 3);
    rst_n = 1'b0;
    #(TLOOK);
    check(trim === 6'b100000 && cal === 1'b0 && eq === 1'b0 && cal_done === 1'b0 &&
          cal_sat === 1'b0, "reset values at once");
    check(act_eff === act, "act_eff follows act in reset");
    rise();
    act = ~act;
    fall();
    rise();
    fall();
    #(THALF / 4);
    act = ~act;
    #(THALF / 4);
    check(act_eff === act, "act_eff follows act just before the reset release");
    rst_n = 1'b1;
    idle_clocks(3, 6'b100000, 1'b0, 1'b0, "idle after reset");
  endtask

  // A new case at the temperature and reference already set: raise cal_req
  // with the clock running and run one search.
  task automatic request(input string name, input int drop_req_at, inout logic [5:0] code,
                         inout logic done, inout logic sat);
    logic [5:0] locked;
    case_name = name;
    cases++;
    #(THALF / 4);
    cal_req = 1'b1;
    search(code, done, sat, drop_req_at, locked);
    code = locked;
    done = 1'b1;
    sat = (locked == 6'd0) || (locked == 6'd63);
  endtask

  // A plain wake: search, hold some clocks with cal_req high, lower it.
  task automatic wake(input string name, inout logic [5:0] code, inout logic done,
                      inout logic sat);
    request(name, 0, code, done, sat);
    idle_clocks(2, code, done, sat, "held after lock, cal_req high");
    cal_req = 1'b0;
    idle_clocks(1, code, done, sat, "held after cal_req fell");
  endtask

  // CASES
  logic [5:0] code;
  logic done, sat;

  initial begin
    // rst_n starts high and falls: Verilator sees no falling edge on a rst_n
    // that is low from time 0 (its variables start at 0), Icarus does (X to 0).
    clk = 1'b0;
    rst_n = 1'b1;
    cal_req = 1'b0;
    act = 1'b0;
    load_params();
    #1;

    // ---- model parameters: the search assumes a trim that rises with code
    case_name = "model parameters";
    begin
      bit rising;
      rising = 1;
      for (int c = 1; c < CODES; c++) rising &= icmp_at(c) > icmp_at(c - 1);
      check(rising, "comparator current rises with every code");
    end

    // ---- power-on reset, with act moved before it
    case_name = "power-on reset";
    act = 1'b1;
    #(THALF / 7);
    act = 1'b0;
    #(THALF / 11);
    act = 1'b1;
    do_reset();
    code = 6'b100000;
    done = 1'b0;
    sat = 1'b0;
    act_free = 1'b1;

    // ---- every code, once with the trip exactly at the code's current (27 C)
    //      and once between codes (temperatures across -40 to 125 C)
    for (int k = 0; k < CODES; k++) begin
      aim(ROOM_C, k, 0.0);
      wake($sformatf("iref at code %0d", k), code, done, sat);
      check(code === 6'(k), $sformatf("iref at code %0d locks it", k));
      aim(-40.0 + 165.0 * k / (CODES - 1), k, 0.37);
      wake($sformatf("iref between %0d and %0d", k, k + 1), code, done, sat);
      check(code === 6'(k), $sformatf("iref between %0d and %0d locks %0d", k, k + 1, k));
    end

    // ---- random temperatures, references across the range and a little beyond
    for (int i = 0; i < 48; i++) begin
      real span;
      set_temp(-40.0 + 165.0 * urand());
      span = icmp_at(CODES - 1) - icmp_at(0);
      iref = iref_of_trip(icmp_at(0) + span * (-0.08 + 1.16 * urand()));
      wake($sformatf("%0.1f C, iref %0.4f uA", temp_c, iref * 1.0e6), code, done, sat);
    end

    // ---- saturation ends
    aim(-40.0, 0, -0.5);
    wake("saturation low: trip half a step below code 0, -40 C", code, done, sat);
    check(code == 0 && sat === 1'b1, "low end saturates at 0 with cal_sat");
    set_temp(ROOM_C);
    iref = -0.1e-6;
    wake("saturation low: negative reference", code, done, sat);
    aim(ROOM_C, 0, 0.0);
    wake("code 0 exactly", code, done, sat);
    check(code == 0 && sat === 1'b1, "code 0 exactly gives cal_sat");
    aim(ROOM_C, 63, 0.0);
    wake("code 63 exactly", code, done, sat);
    check(code == 63 && sat === 1'b1, "code 63 exactly gives cal_sat");
    aim(ROOM_C, 63, 37.0);
    wake("saturation high: iref above full scale", code, done, sat);
    check(code == 63 && sat === 1'b1, "high end saturates at 63 with cal_sat");
    aim(125.0, 63, 0.5);
    wake("saturation high: trip half a step above full scale, 125 C", code, done, sat);
    aim(ROOM_C, 62, 0.9);
    wake("one below full scale", code, done, sat);
    check(code == 62 && sat === 1'b0, "code 62 without cal_sat");
    aim(ROOM_C, 1, 0.0);
    wake("one above zero", code, done, sat);
    check(code == 1 && sat === 1'b0, "code 1 without cal_sat");

    // ---- cal_req held high after cal_done: no new search for 40 clocks
    aim(ROOM_C, 20, 0.5);
    request("cal_req held high after cal_done", 0, code, done, sat);
    iref = iref_for(50, 0.5);  // a search now would move the code
    eq_rises = 0;
    idle_clocks(40, code, done, sat, "no restart with cal_req held high");
    check(eq_rises == 0, "no eq with cal_req held high");
    cal_req = 1'b0;
    idle_clocks(2, code, done, sat, "held after cal_req fell");

    // ---- second wakes with the clock stopped between them
    for (int i = 0; i < 6; i++) begin
      logic [5:0] locked;
      aim(ROOM_C, 10 + 9 * i, 0.5);
      request($sformatf("second wake %0d, clock stopped between wakes", i), 0, code, done, sat);
      // stop the clock (low), hold, lower cal_req while stopped, hold
      #(100000.0);
      act = ~act;
      #(100000.0);
      check(trim === code && cal_done === 1'b1 && cal === 1'b0 && eq === 1'b0,
            "code holds with the clock stopped");
      check(act_eff === act, "act_eff follows act with the clock stopped");
      aim(-40.0 + 33.0 * i, 60 - 7 * i, 0.25);  // another temperature too
      cal_req = 1'b0;
      #(300000.0);
      if (i % 2 == 1) begin
        // raise cal_req while the clock is still stopped
        cal_req = 1'b1;
        #(50000.0);
        check(cal === 1'b0 && trim === code, "no search while the clock is stopped");
        eq_rises = 0;
        search(code, done, sat, 0, locked);
      end else begin
        // restart the clock first, raise cal_req later
        idle_clocks(3, code, done, sat, "idle after the clock restarts");
        #(THALF / 4);
        cal_req = 1'b1;
        search(code, done, sat, 0, locked);
      end
      check(int'(locked) == expected_code(), "second wake locks the new code");
      code = locked;
      sat = (locked == 6'd0) || (locked == 6'd63);
      eq_rises = 0;
      idle_clocks(12, code, done, sat, "exactly one search per wake");
      check(eq_rises == 0, "no eq after the second search");
      cal_req = 1'b0;
      idle_clocks(1, code, done, sat, "held after cal_req fell");
    end

    // ---- cal_req lowered before the search starts (before e2): ignored
    case_name = "cal_req pulse lowered before e2";
    cases++;
    aim(ROOM_C, 12, 0.5);
    #(THALF / 4);
    cal_req = 1'b1;
    rise();
    fall();
    cal_req = 1'b0;
    eq_rises = 0;
    idle_clocks(12, code, done, sat, "no search from a request lowered before e2");
    check(eq_rises == 0, "no eq from a request lowered before e2");

    // ---- cal_req dropped mid-search: the search completes
    for (int d = 2; d <= 12; d++) begin
      aim(ROOM_C, 5 * d, 0.5);
      request($sformatf("cal_req dropped after e%0d", d), d, code, done, sat);
      idle_clocks(12, code, done, sat, "no second search after a dropped cal_req");
    end

    // ---- a new cal_req edge mid-search restarts the search
    begin
      logic [5:0] locked;
      case_name = "new cal_req edge mid-search";
      cases++;
      aim(ROOM_C, 44, 0.5);
      #(THALF / 4);
      cal_req = 1'b1;
      edges = 0;
      for (int e = 1; e <= 5; e++) begin
        rise();
        fall();
      end
      cal_req = 1'b0;  // lowered and raised between two edges
      #(THALF / 4);
      cal_req = 1'b1;
      // the search restarts: the previous state was a running search
      rise();  // e1 of the new request: the old search still runs, bit 4 in its window
      check(cal === 1'b1 && eq === 1'b0 && trim === (decided_code(1) | 6'b010000),
            "old search still running at the new e1");
      fall();
      rise();  // e2: restart, back to settling with the trial code kept
      check(cal === 1'b1 && eq === 1'b0 && cal_done === 1'b0 && trim === (decided_code(1) | 6'b010000),
            "restart: settling");
      fall();
      for (int e = 3; e <= LOCK_CLOCKS; e++) begin
        rise();
        fall();
      end
      check(trim === 6'(expected_code()) && cal_done === 1'b1 && cal === 1'b0 && eq === 1'b0,
            "restarted search locks 13 clocks after the new request");
      code = trim;
      done = 1'b1;
      sat = (code == 6'd0) || (code == 6'd63);
      cal_req = 1'b0;
      idle_clocks(2, code, done, sat, "held after the restarted search");
    end

    // ---- rst_n mid-search, after each edge and in each half of the clock
    for (int k = 1; k <= LOCK_CLOCKS; k++) begin
      for (int half = 0; half < 2; half++) begin
        logic [5:0] locked;
        case_name = $sformatf("rst_n after e%0d (%s half), cal_req %s at release", k,
                              (half == 1) ? "low" : "high", (k % 2 == 1) ? "high" : "low");
        cases++;
        aim(ROOM_C, 3 * k, 0.5);
        #(THALF / 4);
        cal_req = 1'b1;
        edges = 0;
        for (int e = 1; e <= k; e++) begin
          rise();
          if (e < k || half == 1) fall();
        end
        // asynchronous reset: outputs at their reset values at once
        #(THALF / 5);
        rst_n = 1'b0;
        #(TLOOK);
        check(trim === 6'b100000 && cal === 1'b0 && eq === 1'b0 && cal_done === 1'b0 &&
              cal_sat === 1'b0, "reset values at once mid-search");
        if (half == 0) fall();
        rise();
        fall();
        check(trim === 6'b100000 && cal === 1'b0 && eq === 1'b0 && cal_done === 1'b0 &&
              cal_sat === 1'b0, "reset values with the clock running");
        if (k % 2 == 1) begin
          // cal_req still high at release: a new search, from the mid code
          aim(ROOM_C, 61 - 3 * k, 0.5);
          #(THALF / 3);
          rst_n = 1'b1;
          search(6'b100000, 1'b0, 1'b0, 0, locked);
          code = locked;
          done = 1'b1;
          sat = (locked == 6'd0) || (locked == 6'd63);
          cal_req = 1'b0;
        end else begin
          // cal_req lowered in reset: no search after release
          cal_req = 1'b0;
          #(THALF / 3);
          rst_n = 1'b1;
          code = 6'b100000;
          done = 1'b0;
          sat = 1'b0;
        end
        idle_clocks(12, code, done, sat, "idle after the reset case");
      end
    end

    // ---- reset after a lock, then a normal wake from the mid code
    case_name = "reset after lock";
    cases++;
    do_reset();
    code = 6'b100000;
    done = 1'b0;
    sat = 1'b0;
    aim(ROOM_C, 31, 0.2);
    wake("wake after reset", code, done, sat);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

  // A hung bench must not pass.
  initial begin
    #(2.0e9);
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
