`timescale 1ns / 1fs

module tb_ctdsm_cal;

  localparam real PERIOD = 39.0625;
  localparam real COUNT_DELAY = 0.4;    // clkgen flop and buffer
  localparam real RESOLVE = 2.0;        // comparator, latch to decision
  localparam real LATCH_HOLD = 0.3;     // decision kept after the latch falls
  localparam real MAX_CYCLES = 48.0;
  localparam real MIN_SETTLE = 2.25 * PERIOD;  // code steady before its store opens
  localparam int  TRIALS = 20;          // two settle trials and 2 x 9 search trials
  localparam int  DONE_EDGE = 4 * 2 * (TRIALS + 1);  // clk4x edges from the first trial

  logic       clk4x = 1'b0;
  logic       rst_n;
  logic       cnt0 = 1'b0, cnt1 = 1'b0;
  logic       dec = 1'b0;

  logic [7:0] code1, code2;
  logic       half1, half2, off, rst1, cal1, park1, rst2, cal2, park2, aux, refen, refsel;
  logic       cal, pulse, store_en, integ_en, cal_done, cal_err;

  ctdsm_cal dut (.*);

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, message);
    end
  endtask

  // CLOCK AND PHASE COUNT
  always #(PERIOD / 8.0) clk4x = ~clk4x;

  logic [1:0] count = 2'd0;
  logic [1:0] seen = 2'd0;          // count shown at the last clk4x edge
  real        last_edge = -1.0;

  always @(posedge clk4x or negedge rst_n)
    if (!rst_n) count <= 2'd0;
    else        count <= count + 2'd1;

  always @(count) {cnt1, cnt0} <= #(COUNT_DELAY) count;

  always @(posedge clk4x) begin
    last_edge = $realtime;
    seen = {cnt1, cnt0};
  end

  // OUTPUT VECTOR
  localparam int WIDTH = 34;
  string names [WIDTH] = '{
      "code1[7]", "code1[6]", "code1[5]", "code1[4]", "code1[3]", "code1[2]", "code1[1]", "code1[0]",
      "half1",
      "code2[7]", "code2[6]", "code2[5]", "code2[4]", "code2[3]", "code2[2]", "code2[1]", "code2[0]",
      "half2", "off", "rst1", "cal1", "park1", "rst2", "cal2", "park2", "aux", "refen", "refsel",
      "cal", "pulse", "store_en", "integ_en", "cal_done", "cal_err"};

  logic [WIDTH-1:0] outputs;

  assign outputs = {code1, half1, code2, half2, off, rst1, cal1, park1, rst2, cal2, park2, aux,
                    refen, refsel, cal, pulse, store_en, integ_en, cal_done, cal_err};

  function automatic logic [WIDTH-1:0] pack(
      input logic [7:0] c1, input logic h1, input logic [7:0] c2, input logic h2,
      input logic o, input logic r1, input logic r2, input int mode,
      input logic p, input logic s, input logic i, input logic done, input logic err);
    logic [7:0] steering;  // cal1 park1 cal2 park2 aux refen refsel cal
    case (mode)
      1:       steering = 8'b1001_0111;
      2:       steering = 8'b0110_1101;
      default: steering = 8'b0000_0000;
    endcase
    return {c1, h1, c2, h2, o, r1, steering[7:6], r2, steering[5:1], steering[0],
            p, s, i, done, err};
  endfunction

  localparam logic [WIDTH-1:0] RESET_OUTPUTS =
      {8'd128, 1'b0, 8'd128, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0,
       1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

  task automatic compare(input logic [WIDTH-1:0] expected, input string where);
    bit equal = (outputs === expected);
    check(equal, $sformatf("%s: outputs %b, expected %b", where, outputs, expected));
    if (!equal)
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if (outputs[WIDTH-1-bit_index] !== expected[WIDTH-1-bit_index])
          $display("     %s is %b, expected %b", names[bit_index],
                   outputs[WIDTH-1-bit_index], expected[WIDTH-1-bit_index]);
  endtask

  // EXPECTED SEARCH
  // gm/C goes as 0.276 + 0.00876 code + 0.00438 half, and the target puts
  // nominal gm/C at a real code, so a trial decides high when code + half/2
  // lies above it. The trials alternate INT1, INT2 from the two settle
  // trials on, and an integrator's code moves only after its own decision.
  real ideal [1:2];
  logic [7:0] trial_code [TRIALS];
  logic       trial_half [TRIALS];
  int         trial_target [TRIALS];
  logic [7:0] applied_code1 [TRIALS];
  logic       applied_half1 [TRIALS];
  logic [7:0] applied_code2 [TRIALS];
  logic       applied_half2 [TRIALS];
  logic [7:0] final_code [1:2];
  logic       expected_err;

  function automatic real gm_over_c(input logic [7:0] code, input logic half);
    return 0.276 + 0.00876 * code + 0.00438 * half;
  endfunction

  function automatic bit above(input int target, input logic [7:0] code, input logic half);
    return gm_over_c(code, half) > 0.276 + 0.00876 * ideal[target];
  endfunction

  // Nearest code to the target, saturated at both ends
  function automatic int nearest(input real target_code);
    int rounded = $rtoi($floor(target_code + 0.5));
    return rounded < 0 ? 0 : (rounded > 255 ? 255 : rounded);
  endfunction

  task automatic plan_search();
    logic [7:0] code [1:2];
    logic       half [1:2];
    int         index = 0;

    code[1] = 8'd128;
    code[2] = 8'd128;
    half[1] = 1'b0;
    half[2] = 1'b0;

    // step -1 settles, steps 0 to 7 decide bits 7 to 0, step 8 rounds
    for (int step = -1; step <= 8; step++)
      for (int target = 1; target <= 2; target++) begin
        trial_code[index] = code[target];
        trial_half[index] = half[target];
        trial_target[index] = target;
        applied_code1[index] = code[1];
        applied_half1[index] = half[1];
        applied_code2[index] = code[2];
        applied_half2[index] = half[2];
        index++;

        if (step >= 0 && step < 8) begin
          if (above(target, code[target], 1'b0)) code[target][7 - step] = 1'b0;
          if (step < 7) code[target][6 - step] = 1'b1;
          else          half[target] = 1'b1;
        end else if (step == 8) begin
          if (!above(target, code[target], 1'b1) && code[target] != 8'd255)
            code[target] = code[target] + 8'd1;
          half[target] = 1'b0;
        end
      end

    final_code[1] = code[1];
    final_code[2] = code[2];
    expected_err = final_code[1] == 8'd0 || final_code[1] == 8'd255
                || final_code[2] == 8'd0 || final_code[2] == 8'd255;
  endtask

  // Outputs expected e clk4x edges after the first trial's count-2 edge
  function automatic logic [WIDTH-1:0] expected_after(input int e);
    int  edge2 = e / 4;           // count-2 edges since the first trial
    int  trial = edge2 / 2;
    bit  hold = edge2 % 2;        // second period of the trial: hold window ahead
    bit  released = hold || (e % 4 >= 2);

    if (e >= DONE_EDGE)
      return pack(final_code[1], 1'b0, final_code[2], 1'b0, 1'b1, 1'b0, 1'b0, 0,
                  1'b0, 1'b0, 1'b0, 1'b1, expected_err);

    if (trial == TRIALS)
      return pack(final_code[1], 1'b0, final_code[2], 1'b0, 1'b1, 1'b1, 1'b1, 2,
                  1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

    return pack(applied_code1[trial], applied_half1[trial], applied_code2[trial], applied_half2[trial],
                1'b0,
                trial_target[trial] == 1 ? !released : 1'b1,
                trial_target[trial] == 2 ? !released : 1'b1,
                trial_target[trial], !hold, !hold, hold, 1'b0, 1'b0);
  endfunction

  // TRACE CHECK
  // Every output is compared after every clk4x edge against the expected
  // trace, counted from the first trial, so each edge carries exactly its job.
  bit  running = 1'b0;
  int  first_trial_edge = -1;
  int  edges = 0;
  real first_trial_time;
  logic [WIDTH-1:0] previous;

  // EDGE RULES
  // Each output may move only at the edges named for it, checked apart from
  // the trace so that a slip is reported by the rule it breaks.
  localparam logic [15:0] COUNT2_ONLY = 16'b1011_0111_0111_1111;  // all but rst1, rst2, refen
  localparam logic [15:0] RST1 = 16'h4000, RST2 = 16'h0800, REFEN = 16'h0080;

  task automatic edge_rules(input int e);
    logic [15:0] moved, rose, fell;
    int  ending = e / 8 - 1;  // trial whose decision period ends at this edge
    bit  count2 = (seen == 2'd1);
    bit  count0 = (seen == 2'd3);
    bit  decision_end = count2 && e % 8 == 0 && ending >= 0 && ending < TRIALS;
    bit  done_edge = count2 && e == DONE_EDGE;
    bit  pulse_release = count0 && e % 8 == 2 && e / 8 < TRIALS;

    moved = outputs[15:0] ^ previous[15:0];
    rose = moved & outputs[15:0];
    fell = moved & previous[15:0];

    check(outputs[33:25] === previous[33:25] || (decision_end && trial_target[ending] == 1),
          "INT1's code moved off the end of its own decision period");
    check(outputs[24:16] === previous[24:16] || (decision_end && trial_target[ending] == 2),
          "INT2's code moved off the end of its own decision period");
    check((moved & COUNT2_ONLY) == 16'd0 || count2,
          $sformatf("controls %b moved off a count-2 edge", moved & COUNT2_ONLY));
    check((rose & (RST1 | RST2)) == 16'd0 || count2, "a reset rose off a count-2 edge");
    check((fell & RST1) == 16'd0 || done_edge || (pulse_release && trial_target[e / 8] == 1),
          "rst1 fell off the count-0 edge of INT1's pulse period");
    check((fell & RST2) == 16'd0 || done_edge || (pulse_release && trial_target[e / 8] == 2),
          "rst2 fell off the count-0 edge of INT2's pulse period");
    check((moved & REFEN) == 16'd0 || done_edge, "refen moved before the hand-over ended");
  endtask

  always @(outputs)
    if (running)
      check($realtime == last_edge, "an output moved between clk4x edges");

  always @(posedge clk4x) begin
    #(0.1);
    if (running) begin
      if (first_trial_edge < 0 && store_en === 1'b1) begin
        first_trial_edge = edges;
        first_trial_time = last_edge;
        check(seen == 2'd1, "first trial started off a count-2 edge");
      end
      if (first_trial_edge < 0)
        compare(RESET_OUTPUTS, "before the first trial");
      else begin
        compare(expected_after(edges - first_trial_edge),
                $sformatf("edge %0d of the search", edges - first_trial_edge));
        edge_rules(edges - first_trial_edge);
      end
    end
    previous = outputs;
    edges++;
  end

  // CLKGEN AND COMPARATOR STAND-IN
  // Strobes follow the kit-cell clkgen: each enable is sampled at the edge
  // before its window. The decision is valid from the latch plus the resolve
  // time until just after the latch falls. Outside that window dec shows the
  // opposite decision, so a capture at any other edge changes the code.
  typedef enum {IDLE, STORED, PULSED, INTEGRATED} measure_t;
  measure_t   measure = IDLE;
  int         target = 0;
  logic [8:0] measured;
  bit         truth = 1'b0;
  int         decisions = 0;
  int         stores = 0;
  logic [7:0] stored_code [TRIALS];
  logic       stored_half [TRIALS];
  int         stored_target [TRIALS];

  function automatic logic [8:0] trim_of(input int which);
    return (which == 1) ? {code1, half1} : {code2, half2};
  endfunction

  function automatic logic reset_of(input int which);
    return (which == 1) ? rst1 : rst2;
  endfunction

  function automatic logic park_of(input int which);
    return (which == 1) ? park1 : park2;
  endfunction

  // last move of each trim code, for the settling time before a store
  real trim_moved [1:2];

  always @(code1 or half1) trim_moved[1] = $realtime;
  always @(code2 or half2) trim_moved[2] = $realtime;

  always @(posedge clk4x) begin
    logic [1:0] shown;
    shown = {cnt1, cnt0};
    #(COUNT_DELAY + 0.2);

    if (running) begin
      // store in count 3
      if (shown == 2'd2 && cal && store_en) begin
        target = cal1 ? 1 : (cal2 ? 2 : 0);
        check(target != 0 && !(cal1 && cal2), "store with no integrator on trial");
        if (target != 0) begin
          check(reset_of(target) === 1'b1, "store while the integrator runs");
          check(reset_of(3 - target) === 1'b1 && park_of(3 - target) === 1'b1
                && park_of(target) === 1'b0, "store with the other integrator not parked in reset");
          check($realtime - trim_moved[target] >= MIN_SETTLE,
                $sformatf("INT%0d's code moved only %0.1f ns before its store", target,
                          $realtime - trim_moved[target]));
          measured = trim_of(target);
          truth = above(target, measured[8:1], measured[0]);
          dec <= ~truth;
          if (stores < TRIALS) begin
            stored_code[stores] = measured[8:1];
            stored_half[stores] = measured[0];
            stored_target[stores] = target;
          end
          stores++;
          measure = STORED;
        end
      end

      // DAC1 pulse in counts 1 to 3
      if (shown == 2'd0 && cal && pulse) begin
        check(measure == STORED, "pulse without a stored reset current");
        check(target != 0 && reset_of(target) === 1'b0, "pulse into an integrator in reset");
        check(target != 0 && reset_of(3 - target) === 1'b1, "pulse with the other integrator released");
        check(target != 0 && trim_of(target) === measured, "code moved between store and pulse");
        measure = (measure == STORED) ? PULSED : IDLE;
      end

      // integrate in count 0
      if (shown == 2'd3 && cal && integ_en) begin
        check(measure == PULSED, "integration without a pulse");
        check(target != 0 && reset_of(target) === 1'b0, "integration with the integrator in reset");
        check(target != 0 && reset_of(3 - target) === 1'b1, "integration with the other integrator released");
        check(target != 0 && trim_of(target) === measured, "code moved during the pulse");
        measure = (measure == PULSED) ? INTEGRATED : IDLE;
      end

      // latch at count 1, decision held through count 2
      if (shown == 2'd0 && cal && measure == INTEGRATED) begin
        decisions++;
        measure = IDLE;
        fork
          begin
            #(RESOLVE - COUNT_DELAY - 0.2);
            dec = truth;
            #(PERIOD / 2.0 + LATCH_HOLD - RESOLVE);
            dec = ~truth;
          end
        join_none
      end
    end
  end

  // CASES
  task automatic hold_reset(input real periods);
    running = 1'b0;
    rst_n = 1'b0;
    #(periods * PERIOD);
    compare(RESET_OUTPUTS, "in reset");
  endtask

  task automatic run_case(input real ideal1, input real ideal2, input real release_offset);
    real release_time, cycles;
    int  mismatches = 0;

    ideal[1] = ideal1;
    ideal[2] = ideal2;
    plan_search();

    hold_reset(3.0);
    #(release_offset);
    rst_n = 1'b1;
    release_time = $realtime;
    trim_moved[1] = -1.0e9;
    trim_moved[2] = -1.0e9;
    measure = IDLE;
    decisions = 0;
    stores = 0;
    first_trial_edge = -1;
    edges = 0;
    running = 1'b1;

    fork
      wait (cal_done === 1'b1);
      #((MAX_CYCLES + 4.0) * PERIOD);
    join_any
    disable fork;
    cycles = ($realtime - release_time) / PERIOD;

    // a few conversion periods with every output steady
    #(4 * PERIOD);
    running = 1'b0;

    $display("case %7.2f %7.2f, release +%5.2f ns: code1 %0d code2 %0d cal_err %0d, cal_cycles = %0.2f",
             ideal1, ideal2, release_offset, code1, code2, cal_err, cycles);
    check(cal_done === 1'b1, "no cal_done");
    check(cycles <= MAX_CYCLES, $sformatf("calibration took %0.2f cycles", cycles));
    check(first_trial_edge >= 0 && first_trial_time - release_time <= 2.0 * PERIOD,
          "first trial later than two periods after the release");
    check(code1 === final_code[1], $sformatf("code1 %0d, expected %0d", code1, final_code[1]));
    check(code2 === final_code[2], $sformatf("code2 %0d, expected %0d", code2, final_code[2]));
    check(code1 == nearest(ideal1) && code2 == nearest(ideal2),
          $sformatf("codes %0d and %0d, nearest %0d and %0d", code1, code2, nearest(ideal1), nearest(ideal2)));
    check(cal_err === expected_err, $sformatf("cal_err %b, expected %b", cal_err, expected_err));
    check(decisions == TRIALS, $sformatf("%0d decisions, expected %0d", decisions, TRIALS));
    check(stores == TRIALS, $sformatf("%0d stores, expected %0d", stores, TRIALS));

    for (int index = 0; index < TRIALS && index < stores; index++)
      if (stored_code[index] !== trial_code[index] || stored_half[index] !== trial_half[index]
          || stored_target[index] != trial_target[index])
        mismatches++;
    check(mismatches == 0, $sformatf("%0d trials measured a code other than the search's", mismatches));
    if (mismatches != 0)
      for (int index = 0; index < TRIALS && index < stores; index++)
        $display("     trial %2d: INT%0d code %3d half %0d, expected INT%0d code %3d half %0d", index,
                 stored_target[index], stored_code[index], stored_half[index],
                 trial_target[index], trial_code[index], trial_half[index]);
  endtask

  // Reset pulled in the middle of a trial of the given integrator
  task automatic abort_case(input real periods, input int on_trial);
    ideal[1] = 77.3;
    ideal[2] = 150.6;
    plan_search();
    hold_reset(2.0);
    rst_n = 1'b1;
    #(periods * PERIOD);
    check(on_trial == 1 ? (cal1 === 1'b1 && cal2 === 1'b0) : (cal1 === 1'b0 && cal2 === 1'b1),
          $sformatf("INT%0d not on trial %0.1f periods into the search", on_trial, periods));
    rst_n = 1'b0;
    #(0.5);
    compare(RESET_OUTPUTS, $sformatf("reset %0.1f periods into the search", periods));
  endtask

  initial begin
    rst_n = 1'b0;
    #(1.0);
    compare(RESET_OUTPUTS, "at start");

    // rounding down and up, in the design range
    run_case(40.3, 128.7, 0.0);
    run_case(128.4, 200.6, 7.3);
    run_case(200.6, 40.3, 21.1);
    run_case(16.2, 238.7, 33.9);
    run_case(0.7, 254.2, 12.5);

    // end codes set cal_err
    run_case(-10.0, 128.2, 3.1);
    run_case(100.4, 300.0, 29.0);
    run_case(254.7, 0.3, 38.0);
    run_case(255.2, 100.2, 18.6);

    abort_case(12.0, 2);
    abort_case(30.0, 1);
    run_case(77.3, 150.6, 5.0);

    $display("SUMMARY %s: %0d checks, %0d failures", failures == 0 ? "PASS" : "FAIL", checks, failures);
    if (failures != 0) $fatal(1, "calibration logic bench failed");
    $finish;
  end

endmodule
